# ------------------------------------------------------------------------------
# bisect.py
# Slicer thresholds by bisection of held input levels
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

RESOLUTION = 0.02e-3
PERIOD     = 125e-12
FIRST_EDGE = 775e-12
READ_DELAY = 80e-12
HOLD_READ  = 5e-12
STOP_SLACK = 5e-12
MAX_EDGES  = 150
BIG_STEP   = 10e-3
FIRM_STEP  = 2e-3

# Guided searches read each slicer's regenerating outputs at two times after
# a test edge. Near the threshold the early difference grows about linearly
# with the level over a few mV and the later one over a few hundredths of a
# mV (tt, seed 1), so the next level can be aimed at the threshold. The gains
# are start values only, each slicer's own are taken from its readings.
PROBE_TIMES  = (15e-12, 20e-12)
PROBE_LIMITS = (0.3, 0.15)
PROBE_GAINS  = (120.0, 2000.0)
PROBE_ZERO   = -5e-3
MAX_AIMS     = 10

# slicer name, its latch output and its clock (0 for ck, 1 for ckb)
SLICERS = (("ep", "v(ep_q)", 0), ("em", "v(em_q)", 0), ("op", "v(op_q)", 1), ("om", "v(om_q)", 1))
NAMES = tuple(name for name, _, _ in SLICERS)


class SearchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------
# A slicer remembers its last decision: the SR latch loads the two slicer
# outputs differently in its two states, which moves the threshold by about
# 0.2 mV. Each tested level is therefore preceded, on the slicer's previous
# edge, by a level FIRM_STEP higher, and the threshold is the one after a firm
# 1. If that previous decision was a 0 the slicer lies above both levels, so
# the test counts as a 0 without its own decision.
#
# In a shared search a test counts for both slicers on its clock, since both
# decided on the firm edge and then on the level. The record carries the
# level of the firm edge (prior), and a 0 there counts as a 0 only when that
# level lay at least half a firm step above the test.

@dataclass
class Decision:
    edge: int
    slicer: str
    phase: int
    level: float
    edge_time: float
    stop_time: float
    outputs: dict = field(default_factory=dict)
    previous: dict = field(default_factory=dict)
    prior: float = None


def decided(output, vdd):
    if not np.isfinite(output):
        raise SearchError(f"latch output {output} is not finite")
    return int(output > vdd / 2)


def counts(record, name, vdd):
    """Outcome of a test for the slicer it was made for, else None.

    A shared record counts for every slicer on its clock.
    """
    if record.prior is None:
        if name != record.slicer:
            return None
        if not decided(record.previous[name], vdd):
            return 0
        return decided(record.outputs[name], vdd)
    if name not in record.outputs:
        return None
    if decided(record.previous[name], vdd):
        return decided(record.outputs[name], vdd)
    if record.prior - record.level >= FIRM_STEP / 2:
        return 0
    return None


def counts_at_zero(record, name, vdd):
    # a calibration check has no level to precede it: a decision counts if
    # the latch held 1 before the edge, or if it is a 0
    value = decided(record.outputs[name], vdd)
    if not decided(record.previous[name], vdd) and value:
        return None
    return value


def bracket(records, name, vdd):
    """Highest level that gave 0 and lowest level that gave 1 for one slicer.

    Every level below the threshold must give 0 and every level above it 1,
    so a 0 at or above a 1 means the decisions are not monotonic in the level.
    """
    zeros, ones = [], []
    for record in records:
        value = counts(record, name, vdd)
        if value is not None:
            (ones if value else zeros).append(record.level)
    if not zeros:
        raise SearchError(f"slicer {name}: no level decided 0")
    if not ones:
        raise SearchError(f"slicer {name}: no level decided 1")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise SearchError(f"slicer {name}: 0 at {low * 1e3:.4f} mV is not below 1 at {high * 1e3:.4f} mV")
    return low, high


def threshold(records, name, vdd, resolution=RESOLUTION):
    """Midpoint of the final bracket, which must be no wider than the resolution."""
    low, high = bracket(records, name, vdd)
    if high - low > resolution * (1 + 1e-6):
        raise SearchError(f"slicer {name}: bracket {(high - low) * 1e3:.4f} mV is wider than "
                          f"{resolution * 1e3:.4f} mV")
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)"
FIELDS = ("coarse", "fine", "tedge", "tstop", "pa", "pb", "qa", "qb")
VALUES = " ".join(f"{name} {NUMBER}" for name in FIELDS)
PATTERNS = {"search": re.compile(r"^search edge (\d+) slicer (\d+) phase (\d+) " + VALUES
                                 + rf"(?: prior {NUMBER})?\s*$", re.I),
            "check": re.compile(r"^check edge (\d+) phase (\d+) " + VALUES + r"\s*$", re.I)}


def read_log(log, kind="search"):
    """Decisions in the order the control script printed them, one line each.

    A line that starts like a record but does not parse, or holds a value
    that is not finite, fails.
    """
    pattern = PATTERNS[kind]
    records = []
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(kind + " edge"):
            continue
        match = pattern.match(line)
        if not match:
            raise SearchError(f"garbled record: {line!r}")
        groups = match.groups()
        prior = None
        if kind == "search":
            prior = None if groups[-1] is None else float(groups[-1])
            groups = groups[:-1]
            if prior is not None and not np.isfinite(prior):
                raise SearchError(f"edge {groups[0]}: prior level is {prior}")
        count = len(groups) - len(FIELDS)
        numbers = [int(group) for group in groups[:count]]
        values = dict(zip(FIELDS, (float(group) for group in groups[count:])))
        for name, value in values.items():
            if not np.isfinite(value):
                raise SearchError(f"edge {numbers[0]}: {name} is {value}")
        phase = numbers[-1]
        if phase not in (0, 1):
            raise SearchError(f"edge {numbers[0]}: phase {phase}")
        names = [name for name, _, clock in SLICERS if clock == phase]
        slicer = NAMES[numbers[1]] if kind == "search" and numbers[1] < len(NAMES) else None
        if kind == "search" and (slicer is None or slicer not in names):
            raise SearchError(f"edge {numbers[0]}: slicer {numbers[1]} does not decide on clock {phase}")
        records.append(Decision(numbers[0], slicer, phase, values["coarse"] + values["fine"], values["tedge"],
                                values["tstop"], dict(zip(names, (values["qa"], values["qb"]))),
                                dict(zip(names, (values["pa"], values["pb"]))), prior))
    return records


def check_times(records, read_delay=READ_DELAY, slack=STOP_SLACK):
    # a stop that lands late or early means the transient did not run as planned
    for record in records:
        late = record.stop_time - (record.edge_time + read_delay)
        if not 0 <= late <= slack:
            raise SearchError(f"edge {record.edge}: read {late * 1e12:.2f} ps after the planned time")


def thresholds(log, names, vdd, resolution=RESOLUTION):
    """Thresholds of the named slicers from a search log, each from its own records."""
    records = read_log(log)
    if not records:
        raise SearchError("the log holds no search record")
    check_times(records)
    return {name: threshold(records, name, vdd, resolution) for name in names}, records


def checks(log, vdd):
    """Counted decisions of a calibration check, by slicer, in edge order."""
    records = read_log(log, kind="check")
    if not records:
        raise SearchError("the log holds no calibration check")
    check_times(records)
    found = {name: [] for name in NAMES}
    for record in records:
        for name in record.outputs:
            value = counts_at_zero(record, name, vdd)
            if value is not None:
                found[name].append(value)
    return found


# ------------------------------------------------------------------------------
# Control script
# ------------------------------------------------------------------------------
# Control vectors start with b, so no node name can shadow them. echo prints
# six digits, which is exact for both parts of a level.

RECORD = " ".join(f"{name} $&b{name}" for name in FIELDS)


def vector(name, values):
    lines = [f"let {name} = vector({len(values)}) * 0"]
    lines += [f"let {name}[{index}] = {value:.12g}" for index, value in enumerate(values) if value != 0]
    return lines


def apply_level(name="blevel"):
    # alter takes six digits too, so the level goes out as a part on a
    # 0.1 mV grid and a remainder
    return [f"let bcoarse = floor({name} * 1e4) / 1e4",
            f"let bfine = {name} - bcoarse",
            "alter vcoarse dc = $&bcoarse",
            "alter vfine dc = $&bfine"]


def stop_at(time_name):
    return ["delete all", f"stop when time > ${'&'}{time_name}", "resume"]


def read_latches(phase, prefix):
    first, second = [probe for _, probe, clock in SLICERS if clock == phase]
    return [f"let b{prefix}a = {first}[length(time) - 1]", f"let b{prefix}b = {second}[length(time) - 1]"]


def read_edge(phase, tedge="btedge"):
    """Latch states just before the edge, then the decisions after it."""
    return [f"let bthold = {tedge} - bholdread", *stop_at("bthold"), *read_latches(phase, "p"),
            f"let btread = {tedge} + breaddelay", *stop_at("btread"), *read_latches(phase, "q"),
            "let btstop = time[length(time) - 1]"]


def search_control(predictions, widths, vdd, stop, tmax="2p", resolution=RESOLUTION,
                   check_edges=0, switch=None, max_edges=MAX_EDGES, first_edge=FIRST_EDGE,
                   period=PERIOD, read_delay=READ_DELAY, big_step=BIG_STEP, firm_step=FIRM_STEP,
                   shared=False, movable=(), guide=None):
    """ngspice control lines that bisect the thresholds of the slicers in predictions.

    predictions and widths map a slicer name to its expected threshold and to
    the half width of the first bracket around it, in volts of the data level.
    Each test takes two edges of the slicer's clock: firm_step above the
    level, then the level. A slicer keeps the edges until its bracket is
    closed, so the level moves in small steps, and the next slicer is the one
    with the widest open bracket on the clock used last. A level more than
    big_step from the last one waits one period more, so the data path settles.

    With check_edges, the first edges of both clocks are read at level zero
    (a calibration check), and switch then holds the lines that change the
    bench to normal operation before the search starts two periods later.
    A slicer in movable whose first counted check decision is a 1 is not
    searched.

    With shared, each test edge also counts for the other slicer on its clock,
    which saw the same firm edge and level. guide maps each slicer to the
    expression of its output difference, positive toward a 1, and the levels
    are then aimed from the readings (shared searches only). The brackets and
    the threshold still come from the decisions alone.
    """
    active = [1 if name in predictions else 0 for name in NAMES]
    if not any(active) and not check_edges:
        raise ValueError("nothing to search and nothing to check")
    for name in predictions:
        if name not in NAMES:
            raise ValueError(f"no slicer {name}")
        if not widths[name] > 0:
            raise ValueError(f"slicer {name}: bracket half width {widths[name]} is not positive")
    for name in movable:
        if name not in NAMES:
            raise ValueError(f"no slicer {name}")
    if movable and not check_edges:
        raise ValueError("a slicer can only be left out on a calibration check")
    if guide and (not shared or set(guide) != set(NAMES)):
        raise ValueError("a guided search is shared and reads every slicer")

    lines = ["set numdgt=12"]
    lines += vector("bact", active)
    lines += vector("bpred", [predictions.get(name, 0.0) for name in NAMES])
    lines += vector("bwide", [widths.get(name, 1e-3) for name in NAMES])
    lines += vector("bphase", [clock for _, _, clock in SLICERS])
    for name in ("bzlev", "bolev", "bhz", "bho", "bptest", "bdone"):
        lines += vector(name, [0.0] * len(NAMES))
    if movable:
        lines += vector("bcheck", [-1.0] * len(NAMES))
    if guide:
        for name in ("bgn", "bgl", "bgc", "bgf", "baims"):
            lines += vector(name, [0.0] * len(NAMES))
        lines += vector("bgap", [0.999 * resolution] * len(NAMES))
        lines += vector("bgainc", [PROBE_GAINS[0]] * len(NAMES))
        lines += vector("bgainf", [PROBE_GAINS[1]] * len(NAMES))
        lines += [f"let bprobec = {PROBE_TIMES[0]:.12g}", f"let bprobef = {PROBE_TIMES[1]:.12g}",
                  f"let blimc = {PROBE_LIMITS[0]:.12g}", f"let blimf = {PROBE_LIMITS[1]:.12g}",
                  f"let bzeroc = {PROBE_ZERO:.12g}", f"let bhalfres = {0.45 * resolution:.12g}",
                  f"let bclose = {0.999 * resolution:.12g}"]
    lines += [f"let bres = {resolution * (1 - 1e-6):.12g}", f"let bperiod = {period:.12g}",
              f"let bfirst = {first_edge:.12g}", f"let breaddelay = {read_delay:.12g}",
              f"let bholdread = {HOLD_READ:.12g}", f"let bbigstep = {big_step:.12g}",
              f"let bfirm = {firm_step:.12g}", f"let bhalf = {vdd / 2:.12g}",
              "let blastedge = -1", "let blastphase = -1", "let blastpick = -1", "let blastlevel = 0",
              "let bcount = 0", "let bstart = 1e-12", "stop when time > $&bstart",
              f"tran 1p {stop:.6g} 0 {tmax}"]

    # calibration check at level zero, then normal operation; the stops run
    # in time order, so both clocks' latch states are read before either edge
    if check_edges:
        lines += ["let bcoarse = 0", "let bfine = 0"]
        for edge in range(check_edges):
            for phase in (0, 1):
                lines += [f"let bt{phase} = bfirst + {edge} * bperiod + {phase} * bperiod / 2",
                          f"let bthold = bt{phase} - bholdread", *stop_at("bthold"),
                          *[line.replace("let bp", f"let bh{phase}") for line in read_latches(phase, "p")]]
            for phase in (0, 1):
                lines += [f"let btedge = bt{phase}", f"let btread = btedge + breaddelay", *stop_at("btread"),
                          *read_latches(phase, "q"), "let btstop = time[length(time) - 1]",
                          f"let bpa = bh{phase}a", f"let bpb = bh{phase}b",
                          f'echo "check edge {edge} phase {phase} {RECORD}"']
                if movable:
                    lines += first_check(phase)
        lines += [f"let btswitch = bfirst + {check_edges - 1} * bperiod + bperiod / 2 + breaddelay",
                  *stop_at("btswitch"), *(switch or []),
                  f"let blastedge = bfirst + {check_edges + 1} * bperiod", "let blastphase = 0"]
        for name in movable:
            index = NAMES.index(name)
            lines += [f"if bcheck[{index}] = 1", f"  let bact[{index}] = 0", "end"]

    lines += [f"while bcount < {max_edges}", *choose_slicer()]
    if guide:
        lines += ["  let bpredold = bptest[bpick]", "  let bwideold = bwide[bpick]", *choose_level(), *aim_level()]
    else:
        lines += choose_level()
    if shared:
        lines += shared_edges(guide)
        lines += ["end", 'echo "search finished after $&bcount tests"']
        return lines

    lines += [*firm_and_test_edges(),
              "  if bph = 0",
              *["    " + line for line in read_edge(0)],
              "  else",
              *["    " + line for line in read_edge(1)],
              "  end",
              f'  echo "search edge $&bcount slicer $&bpick phase $&bph {RECORD}"',

              # outcome for the chosen slicer
              "  let bout = 0",
              "  if bpick = 0 | bpick = 2",
              "    if bpa > bhalf & bqa > bhalf",
              "      let bout = 1",
              "    end",
              "  else",
              "    if bpb > bhalf & bqb > bhalf",
              "      let bout = 1",
              "    end",
              "  end",
              "  if bout = 1",
              "    if bho[bpick] = 0 | blevel < bolev[bpick]",
              "      let bolev[bpick] = blevel",
              "      let bho[bpick] = 1",
              "    end",
              "  else",
              "    if bhz[bpick] = 0 | blevel > bzlev[bpick]",
              "      let bzlev[bpick] = blevel",
              "      let bhz[bpick] = 1",
              "    end",
              "  end",
              "  if bhz[bpick] = 1 & bho[bpick] = 1",
              "    if bolev[bpick] - bzlev[bpick] <= bres",
              "      let bdone[bpick] = 1",
              "    end",
              "  end",
              "  let blastedge = btedge", "  let blastphase = bph", "  let blastpick = bpick",
              "  let blastlevel = blevel", "  let bcount = bcount + 1",
              "end",
              'echo "search finished after $&bcount tests"']
    return lines


def first_check(phase):
    # first counted check decision of each slicer on this clock
    lines = []
    for letter, index in zip("ab", [index for index, (_, _, clock) in enumerate(SLICERS) if clock == phase]):
        lines += [f"if bcheck[{index}] < 0",
                  f"  if bp{letter} > bhalf | bq{letter} <= bhalf",
                  f"    let bcheck[{index}] = 0",
                  f"    if bq{letter} > bhalf",
                  f"      let bcheck[{index}] = 1",
                  "    end",
                  "  end",
                  "end"]
    return lines


def choose_slicer():
    lines = ["  let bpick = -1", "  let bbest = -1"]
    for index in range(len(NAMES)):
        lines += [f"  if bact[{index}] = 1 & bdone[{index}] = 0",
                  "    let bkey = 1000",
                  f"    if bhz[{index}] = 1 & bho[{index}] = 1",
                  f"      let bkey = bolev[{index}] - bzlev[{index}]",
                  "    end",
                  f"    if bphase[{index}] = blastphase",
                  "      let bkey = bkey + 10000",
                  "    end",
                  f"    if blastpick = {index}",
                  "      let bkey = bkey + 100000",
                  "    end",
                  "    if bkey > bbest",
                  "      let bbest = bkey",
                  f"      let bpick = {index}",
                  "    end",
                  "  end"]
    return lines + ["  if bpick < 0", "    break", "  end"]


def choose_level():
    # the prediction, a widening step or the midpoint
    return ["  let binside = 1",
            "  if bhz[bpick] = 1 & bpred[bpick] <= bzlev[bpick]", "    let binside = 0", "  end",
            "  if bho[bpick] = 1 & bpred[bpick] >= bolev[bpick]", "    let binside = 0", "  end",
            "  if bptest[bpick] = 0 & binside = 1",
            "    let blevel = bpred[bpick]",
            "    let bptest[bpick] = 1",
            "  else",
            "    if bhz[bpick] = 1 & bho[bpick] = 1",
            "      let blevel = (bzlev[bpick] + bolev[bpick]) / 2",
            "    else",
            "      if bho[bpick] = 1",
            "        let blevel = bolev[bpick] - bwide[bpick]",
            "      else",
            "        let blevel = bzlev[bpick] + bwide[bpick]",
            "      end",
            "      let bwide[bpick] = 2 * bwide[bpick]",
            "    end",
            "  end"]


def firm_and_test_edges():
    """Loop lines that apply the firm level on one edge and the test level for the next."""
    return ["  let bph = bphase[bpick]",
            "  let bpre = blevel + bfirm",
            "  if blastphase < 0",
            "    let bt1 = bfirst + bph * bperiod / 2",
            "  else",
            "    if bph = blastphase",
            "      let bt1 = blastedge + bperiod",
            "    else",
            "      let bt1 = blastedge + 1.5 * bperiod",
            "    end",
            "    if abs(bpre - blastlevel) > bbigstep",
            "      let bt1 = bt1 + bperiod",
            "    end",
            "  end",
            *["  " + line for line in apply_level("bpre")],
            "  let btedge = bt1 + bperiod",
            "  let bt1read = bt1 + breaddelay",
            *["  " + line for line in stop_at("bt1read")],
            *["  " + line for line in apply_level("blevel")]]


def shared_edges(guide=None):
    """Loop body of a shared search after the slicer and level are chosen."""
    lines = [*firm_and_test_edges(),
             "  let brec = blevel",
             "  let bprior = bpre"]
    for phase in (0, 1):
        lines += ["  if bph = 0" if phase == 0 else "  else",
                  *["    " + line for line in (read_probed_edge(phase, guide) if guide else read_edge(phase))],
                  f'    echo "search edge $&bcount slicer $&bpick phase $&bph {RECORD} prior $&bprior"',
                  *["    " + line for line in update_slicers(phase, guide)]]
        if guide:
            lines += ["    " + line for line in learn_gains(phase)]
    return lines + ["  end",
                    "  let blastedge = btedge", "  let blastphase = bph", "  let blastpick = bpick",
                    "  let blastlevel = blevel", "  let bcount = bcount + 1"]


def read_probed_edge(phase, guide):
    """read_edge with each slicer's output difference read early and late in its regeneration."""
    names = [name for name, _, clock in SLICERS if clock == phase]
    lines = ["let bthold = btedge - bholdread", *stop_at("bthold"), *read_latches(phase, "p")]
    for kind in ("c", "f"):
        lines += [f"let btprobe = btedge + bprobe{kind}", *stop_at("btprobe")]
        lines += [f"let br{kind}{letter} = {guide[name]}" for letter, name in zip("ab", names)]
    return lines + ["let btread = btedge + breaddelay", *stop_at("btread"), *read_latches(phase, "q"),
                    "let btstop = time[length(time) - 1]"]


def learn_gains(phase):
    # each slicer's gains from two readings in range, then its readings kept
    lines = []
    for letter, index in zip("ab", [index for index, (_, _, clock) in enumerate(SLICERS) if clock == phase]):
        for kind in ("c", "f"):
            lines += [f"if bgn[{index}] = 1 & abs(brec - bgl[{index}]) > 1e-7",
                      f"  if abs(br{kind}{letter}) < blim{kind} & abs(bg{kind}[{index}]) < blim{kind}",
                      f"    let bgnew = (br{kind}{letter} - bg{kind}[{index}]) / (brec - bgl[{index}])",
                      f"    if bgnew > bgain{kind}[{index}] / 20 & bgnew < bgain{kind}[{index}] * 20",
                      f"      let bgain{kind}[{index}] = bgnew",
                      "    end",
                      "  end",
                      "end"]
        lines += [f"let bgn[{index}] = 1", f"let bgl[{index}] = brec",
                  f"let bgc[{index}] = brc{letter}", f"let bgf[{index}] = brf{letter}"]
    return lines


def aim_level():
    """Level aimed at the threshold from the slicer's last readings, inside its bracket.

    A late reading in range gives a fine estimate, and the test goes a little
    under half the resolution below it, so the next test on the other side
    can close the bracket. Otherwise an early reading in range gives the
    level itself. An aim within the resolution of a bracket end moves to
    just inside the resolution from that end, which closes the bracket if
    the decision goes the other way. When it lands on the same side again
    the next push doubles, so a biased estimate cannot creep along one end.
    Any aim outside the open bracket is dropped.
    """
    return ["  let baim = 0",
            f"  if bgn[bpick] = 1 & baims[bpick] < {MAX_AIMS}",
            "    if abs(bgf[bpick]) < blimf",
            "      let best = bgl[bpick] - bgf[bpick] / bgainf[bpick]",
            "      let baim = 2",
            "    else",
            "      if abs(bgc[bpick]) < blimc & bptest[bpick] = bpredold",
            "        let best = bgl[bpick] - (bgc[bpick] - bzeroc) / bgainc[bpick]",
            "        let baim = 1",
            "      end",
            "    end",
            "  end",
            "  if baim = 2",
            "    let baimed = best - bhalfres",
            "  end",
            "  if baim = 1",
            "    let baimed = best",
            "  end",
            "  let bpush = 0",
            "  let bgapused = bgap[bpick]",
            "  if baim > 0",
            "    if bhz[bpick] = 1",
            "      if baimed - bzlev[bpick] < bgapused",
            "        let baimed = bzlev[bpick] + bgapused",
            "        let bpush = 1",
            "      end",
            "    end",
            "    if bho[bpick] = 1",
            "      if bolev[bpick] - baimed < bgapused",
            "        let baimed = bolev[bpick] - bgapused",
            "        let bpush = 2",
            "      end",
            "    end",
            "  end",
            "  if baim > 0",
            "    if bhz[bpick] = 1",
            "      if baimed <= bzlev[bpick]",
            "        let baim = 0",
            "      end",
            "    end",
            "    if bho[bpick] = 1",
            "      if baimed >= bolev[bpick]",
            "        let baim = 0",
            "      end",
            "    end",
            "  end",
            "  if baim > 0",
            "    let blevel = baimed",
            "    let bptest[bpick] = 1",
            "    let baims[bpick] = baims[bpick] + 1",
            "    let bwide[bpick] = bwideold",
            "  end"]


def update_slicers(phase, guide=None):
    # outcome and latch state of both slicers on the clock just read
    lines = []
    for letter, index in zip("ab", [index for index, (_, _, clock) in enumerate(SLICERS) if clock == phase]):
        lines += ["let bval = -1",
                  f"if bp{letter} > bhalf",
                  "  let bval = 0",
                  f"  if bq{letter} > bhalf",
                  "    let bval = 1",
                  "  end",
                  "else",
                  "  if bprior - brec >= bfirm / 2",
                  "    let bval = 0",
                  "  end",
                  "end",
                  "if bval = 1",
                  f"  if bho[{index}] = 0 | brec < bolev[{index}]",
                  f"    let bolev[{index}] = brec",
                  f"    let bho[{index}] = 1",
                  "  end",
                  "end",
                  "if bval = 0",
                  f"  if bhz[{index}] = 0 | brec > bzlev[{index}]",
                  f"    let bzlev[{index}] = brec",
                  f"    let bhz[{index}] = 1",
                  "  end",
                  "end",
                  f"if bhz[{index}] = 1 & bho[{index}] = 1",
                  f"  if bolev[{index}] - bzlev[{index}] <= bres",
                  f"    let bdone[{index}] = 1",
                  "  end",
                  "end"]
        if guide:
            # an aim pushed off a bracket end that lands on the same side again doubles the push
            lines += [f"if bpick = {index}",
                      f"  let bgap[{index}] = bclose",
                      "  if bpush = 1 & bval = 0",
                      f"    let bgap[{index}] = 2 * bgapused",
                      "  end",
                      "  if bpush = 2 & bval = 1",
                      f"    let bgap[{index}] = 2 * bgapused",
                      "  end",
                      "end"]
    return lines


def run_length(max_edges=MAX_EDGES, check_edges=0, first_edge=FIRST_EDGE, period=PERIOD):
    # longest transient the search can need: every test a clock change and a settling wait
    return first_edge + (check_edges + 2) * period + (max_edges + 2) * 3.5 * period


# ------------------------------------------------------------------------------
# Aimed searches
# ------------------------------------------------------------------------------
# An aimed search reads the output difference of both slicers on the tested
# clock at probe times after each test edge, from the stored waveform, so
# the readings cost no stop. The latest probe whose reading still lies
# within AIM_RANGE of its zero gives an estimate of the threshold. Where the
# probe two earlier is in range too, the estimate comes from the difference
# of the two readings, because each slicer adds an offset of its own of up
# to about 20 mV to its output difference (tt, seed 2), which biased single
# readings by up to a third of the distance. The gains grow about twofold a
# probe and move with the corner by up to sevenfold (ss reads at 20 ps what
# tt reads at 15 ps). Each is therefore learnt from two readings of one
# slicer at two levels after a 1, and a probe not yet learnt moves with the
# one learnt last. An estimate from learnt gains is taken as good to a tenth
# of its distance from the tested level, otherwise to a half. The starting
# gains and zeros were read from tt, seed 1, E+ at code 64. The brackets and
# thresholds still come from the decisions alone.
#
# As in every search here, each test takes a firm edge and a test edge, so
# every slicer's previous decision was taken at the test level plus the firm
# step. A slicer's threshold moves with the decision of the other clock's
# slicers on the edge before, whose reset kick lands on its own edge: O+ of
# seed 18 at ff lay 0.16 mV lower when E- decided 1 there than when it
# decided 0. So that edge stays as it was.

AIM_PROBES = tuple(step * 1.25e-12 for step in range(4, 25))
AIM_GAINS  = (0.85, 2.75, 4.8, 7.2, 11.7, 21.4, 38.1, 80.5, 157.0, 289.0, 633.0, 1180.0, 2390.0, 4910.0, 8300.0,
              15300.0, 23400.0, 32900.0, 42200.0, 50900.0, 57200.0)
AIM_ZEROS  = (-0.3e-3, -1.3e-3, -2.5e-3, -4.3e-3, -5.7e-3, -6.4e-3, -6.8e-3, -6.8e-3, -7.1e-3, -7.7e-3, -9.5e-3,
              -12e-3, -15e-3, -15e-3, -13e-3, -8.5e-3, -5e-3, -2.3e-3, -0.7e-3, 0.4e-3, 0.8e-3)
AIM_RANGE      = 0.07
AIM_SPREAD     = (0.5, 0.1)
AIM_ZERO_ERROR = 20e-3
AIM_FLOOR      = 0.002e-3
AIM_LEARN      = 1e-3
AIM_REACH      = 20e-3
MAX_AIMED      = 12

# After the search the bench switches to calibration at level zero. The
# input difference before the first edge 45 ps after the switch sat within
# 6 uV of its final value (tt, seed 1), and within 0.3 uV after 107 ps.
CHECK_SETTLE = 100e-12
CHECK_EDGES  = 2

GAINS = re.compile(r"^probe gains((?:\s+" + NUMBER + r")+)\s+learnt((?:\s+[01])+)\s*$", re.M | re.I)


def aim_length(max_edges=MAX_EDGES, first_edge=FIRST_EDGE, period=PERIOD):
    # every test a clock change and a settling wait, then the check
    return first_edge + (max_edges + 2) * 3.5 * period + CHECK_SETTLE + (CHECK_EDGES + 2) * period


def aimed_control(predictions, widths, vdd, stop, difference, tmax="2p", resolution=RESOLUTION,
                  max_edges=MAX_EDGES, first_edge=FIRST_EDGE, period=PERIOD, read_delay=READ_DELAY,
                  big_step=BIG_STEP, firm_step=FIRM_STEP, gains=None, learnt=None, check=None):
    """ngspice control lines of an aimed, shared search, with an optional calibration check at its end.

    predictions and widths are as in search_control. difference maps each
    slicer to an ngspice expression of its output difference, positive
    toward a 1. gains and learnt carry the probe gains from an earlier run.
    check, when given, holds the lines that switch the bench to calibration.
    """
    if not predictions and not check:
        raise ValueError("nothing to search and nothing to check")
    for name in predictions:
        if name not in NAMES:
            raise ValueError(f"no slicer {name}")
        if not widths[name] > 0:
            raise ValueError(f"slicer {name}: bracket half width {widths[name]} is not positive")
    if set(difference) != set(NAMES):
        raise ValueError("an aimed search reads every slicer")
    gains = list(AIM_GAINS if gains is None else gains)
    learnt = list([0] * len(AIM_PROBES) if learnt is None else learnt)
    if len(gains) != len(AIM_PROBES) or len(learnt) != len(AIM_PROBES) or not all(gain > 0 for gain in gains):
        raise ValueError(f"probe gains {gains} do not fit {len(AIM_PROBES)} probes")

    probes = len(AIM_PROBES)
    lines = ["set numdgt=12"]
    lines += vector("bact", [1 if name in predictions else 0 for name in NAMES])
    lines += vector("bpred", [predictions.get(name, 0.0) for name in NAMES])
    lines += vector("bwide", [widths.get(name, 1e-3) for name in NAMES])
    lines += vector("bphase", [clock for _, _, clock in SLICERS])
    for name in ("bzlev", "bolev", "bhz", "bho", "bptest", "bdone", "best", "bhas", "bunc", "baims"):
        lines += vector(name, [0.0] * len(NAMES))
    lines += vector("bprev", [-1.0] * len(NAMES))
    lines += vector("bpt", AIM_PROBES) + vector("bgain", gains) + vector("bgain0", gains)
    lines += vector("bzero", AIM_ZEROS) + vector("blearnt", learnt)
    for name in ("bgr", "bgl", "bgv"):
        lines += vector(name, [0.0] * (len(NAMES) * probes))
    lines += ["let bscale = 1"]
    lines += [f"let bres = {resolution * (1 - 1e-6):.12g}", f"let bclose = {0.45 * resolution:.12g}",
              f"let bfull = {0.999 * resolution:.12g}", f"let bperiod = {period:.12g}",
              f"let bfirst = {first_edge:.12g}", f"let breaddelay = {read_delay:.12g}",
              f"let bholdread = {HOLD_READ:.12g}", f"let bbigstep = {big_step:.12g}",
              f"let bfirm = {firm_step:.12g}", f"let bhalf = {vdd / 2:.12g}", f"let brange = {AIM_RANGE:.12g}",
              f"let bspread0 = {AIM_SPREAD[0]:.12g}", f"let bspread1 = {AIM_SPREAD[1]:.12g}",
              f"let bzerr = {AIM_ZERO_ERROR:.12g}",
              f"let bfloor = {AIM_FLOOR:.12g}", f"let blearn = {AIM_LEARN:.12g}", f"let breach = {AIM_REACH:.12g}",
              "let blastedge = -1", "let blastphase = -1", "let blastpick = -1", "let blastlevel = 0",
              "let bcount = 0", "let bstart = 1e-12", "stop when time > $&bstart",
              f"tran 1p {stop:.6g} 0 {tmax}"]

    lines += [f"while bcount < {max_edges}", *choose_slicer(), *aim_or_bisect(), *firm_and_test_edges(),
              "  let brec = blevel", "  let bprior = bpre",
              "  let btread = btedge + breaddelay", *["  " + line for line in stop_at("btread")],
              "  let btstop = time[length(time) - 1]", "  let bthold = btedge - bholdread"]
    for phase in (0, 1):
        lines += ["  if bph = 0" if phase == 0 else "  else"]
        lines += ["    " + line for line in read_aimed_edge(phase)]
        lines += [f'    echo "search edge $&bcount slicer $&bpick phase $&bph {RECORD} prior $&bprior"']
        lines += ["    " + line for line in update_slicers(phase)]
        for letter, index in zip("ab", [index for index, (_, _, clock) in enumerate(SLICERS) if clock == phase]):
            lines += ["    " + line.replace("{difference}", difference[NAMES[index]])
                      for line in estimate(letter, index, probes)]
    lines += ["  end",
              "  let blastedge = btedge", "  let blastphase = bph", "  let blastpick = bpick",
              "  let blastlevel = blevel", "  let bcount = bcount + 1",
              "end",
              'echo "search finished after $&bcount tests"']
    if check:
        lines += end_check(check)
    for index in range(probes):
        lines += [f"let bgo{index} = bgain0[{index}] * bscale", f"let blo{index} = blearnt[{index}]",
                  f"if blo{index} = 1", f"  let bgo{index} = bgain[{index}]", "end"]
    lines += ['echo "probe gains ' + " ".join(f"$&bgo{index}" for index in range(probes))
              + " learnt " + " ".join(f"$&blo{index}" for index in range(probes)) + '"']
    return lines


def read_aimed_edge(phase):
    """Decisions at the read and latch states before the edge, the latter from the stored waveform."""
    lines = [*read_latches(phase, "q")]
    for letter, (_, probe, _) in zip("ab", [slicer for slicer in SLICERS if slicer[2] == phase]):
        lines += [f"let bp{letter} = -1", f"meas tran bp{letter} find {probe} at=$&bthold"]
    return lines


def read_probe(letter):
    # reading of probe bj, kept with whether it lies in range
    return ["let btp = btedge + bpt[bj]",
            "let brd = 1e3",
            f"meas tran brd find bdiff{letter} at=$&btp",
            "let bcur[bj] = brd",
            "let bhave[bj] = 1",
            "let binr[bj] = 0",
            "if abs(brd - bzero[bj]) < brange",
            "  let binr[bj] = 1",
            "end"]


def learn_at(letter, index, probes):
    # Gain of probe bj from this reading and the slicer's last one there at another level, then this one kept.
    # Only readings after a 1 count, since the latch state moves a slicer's output difference.
    slot = f"{index * probes} + bj"
    return ["if bj >= 0",
            f"  if bhave[bj] = 1 & binr[bj] = 1 & bp{letter} > bhalf",
            f"    let bslot = {slot}",
            "    if bgv[bslot] = 1",
            "      if abs(brec - bgl[bslot]) > 1e-9 & abs(bcur[bj] - bgr[bslot]) > blearn",
            "        let bgnew = (bcur[bj] - bgr[bslot]) / (brec - bgl[bslot])",
            "        let bgold = bgain0[bj] * bscale",
            "        if blearnt[bj] = 1",
            "          let bgold = bgain[bj]",
            "        end",
            "        if bgnew > bgold / 50 & bgnew < bgold * 50",
            "          let bgain[bj] = bgnew",
            "          let blearnt[bj] = 1",
            "          let bscale = bgnew / bgain0[bj]",
            "        end",
            "      end",
            "    end",
            "    let bgr[bslot] = bcur[bj]",
            "    let bgl[bslot] = brec",
            "    let bgv[bslot] = 1",
            "  end",
            "end"]


def estimate(letter, index, probes):
    """Probe readings of one slicer after a test edge, the gains they teach, and its new estimate.

    The latest probe still in range is found by bisection over the probe
    times, since a reading only grows with time. The probe two earlier and
    the one of the slicer's last estimate are read as well, for the offset
    and for the gains.
    """
    lines = [f"let bdiff{letter} = {{difference}}",
             f"let bhave = vector({probes}) * 0", f"let binr = vector({probes}) * 0", f"let bcur = vector({probes}) * 0",
             "let blo = -1", f"let bhi = {probes}",
             "while bhi - blo > 1",
             "  let bj = floor((blo + bhi) / 2)",
             *["  " + line for line in read_probe(letter)],
             "  if binr[bj] = 1",
             "    let blo = bj",
             "  else",
             "    let bhi = bj",
             "  end",
             "end",
             "let bfound = blo",
             "let bearly = bfound - 2",
             "let bj = bearly",
             "if bj >= 0",
             "  if bhave[bj] = 0",
             *["    " + line for line in read_probe(letter)],
             "  end",
             "end",
             f"let bj = bprev[{index}]",
             "if bj >= 0",
             "  if bhave[bj] = 0",
             *["    " + line for line in read_probe(letter)],
             "  end",
             "end",
             *learn_at(letter, index, probes),
             "let bj = bfound", *learn_at(letter, index, probes),
             "let bj = bearly", *learn_at(letter, index, probes),

             # one reading against its zero, or two readings two probes apart
             "if bfound >= 0",
             "  let bgf = bgain0[bfound] * bscale",
             "  let bspread = bspread0",
             "  if blearnt[bfound] = 1",
             "    let bgf = bgain[bfound]",
             "    let bspread = bspread1",
             "  end",
             f"  let best[{index}] = brec - (bcur[bfound] - bzero[bfound]) / bgf",
             "  if bearly >= 0",
             "    if binr[bearly] = 1",
             "      let bge = bgain0[bearly] * bscale",
             "      if blearnt[bearly] = 1",
             "        let bge = bgain[bearly]",
             "      else",
             "        let bspread = bspread0",
             "      end",
             "      let bdv = (bcur[bfound] - bzero[bfound] - bcur[bearly] + bzero[bearly]) / (bgf - bge)",
             f"      let best[{index}] = brec - bdv",
             "    end",
             "  end",
             f"  let bunc[{index}] = bspread * abs(brec - best[{index}]) + bzerr / bgf + bfloor",
             f"  let bhas[{index}] = 1",
             f"  if abs(brec - best[{index}]) > breach",
             f"    let bhas[{index}] = 0",
             "  end",
             f"  let bprev[{index}] = bfound",
             "end",
             f"let bshowe = best[{index}]",
             f"let bshowu = bunc[{index}]",
             f'echo "estimate slicer {index} level $&brec probe $&bfound threshold $&bshowe within $&bshowu"']
    return lines


def aim_or_bisect():
    """Level of the next test: aimed from the estimate, else the prediction, a widening step or the midpoint.

    A slicer not yet tested starts at its prediction unless its estimate is
    better than the prediction's half width. An estimate good to a
    resolution aims one resolution inside a bracket end when that level lies
    on the other side of the estimate, which closes the bracket when the
    decision goes as expected and otherwise moves the end by a resolution.
    Otherwise the aim lies just above the estimate, or just below it when a
    1 already lies there, so that a good estimate needs one more test to
    close. An aim outside the open bracket, or past MAX_AIMED aims, falls
    back to bisection.
    """
    return ["  let baim = 0",
            f"  if bhas[bpick] = 1 & baims[bpick] < {MAX_AIMED}",
            "    let baim = 1",
            "    if bptest[bpick] = 0 & bunc[bpick] >= bwide[bpick]",
            "      let baim = 0",
            "    end",
            "  end",
            "  if baim = 1",
            "    let bev = best[bpick]",
            "    let buv = bunc[bpick]",
            "    let bdonepick = 0",
            "    if bho[bpick] = 1 & buv < bres",
            "      if bolev[bpick] - bfull < bev",
            "        let baimed = bolev[bpick] - bfull",
            "        let bdonepick = 1",
            "      end",
            "    end",
            "    if bdonepick = 0 & bhz[bpick] = 1 & buv < bres",
            "      if bzlev[bpick] + bfull > bev",
            "        let baimed = bzlev[bpick] + bfull",
            "        let bdonepick = 1",
            "      end",
            "    end",
            "    if bdonepick = 0",
            "      let baimed = bev + bclose",
            "      if bho[bpick] = 1",
            "        if bolev[bpick] <= baimed",
            "          let baimed = bev - bclose",
            "        end",
            "      end",
            "    end",
            "    if bhz[bpick] = 1",
            "      if baimed <= bzlev[bpick]",
            "        let baim = 0",
            "      end",
            "    end",
            "    if bho[bpick] = 1",
            "      if baimed >= bolev[bpick]",
            "        let baim = 0",
            "      end",
            "    end",
            "  end",
            "  if baim = 1",
            "    let blevel = baimed",
            "    let bptest[bpick] = 1",
            "    let baims[bpick] = baims[bpick] + 1",
            "  else",
            *["  " + line for line in choose_level()],
            "  end"]


def end_check(switch):
    """Switch to calibration at level zero, then an edge of each clock once it has settled.

    A decision counts if it is a 0 or if the latch held a 1 before it. A
    second edge of each clock follows only when a first one did not count.
    """
    lines = ["let blevel = 0", *apply_level("blevel"), *switch,
             "let bnow = time[length(time) - 1]",
             f"let bn = floor((bnow + {CHECK_SETTLE:.12g} - bfirst) / (bperiod / 2)) + 1",
             "if bn < 0",
             "  let bn = 0",
             "end",
             "let bmissing = 0"]
    for edge in range(CHECK_EDGES):
        body = []
        for step in range(2):
            body += [f"let btedge = bfirst + (bn + {2 * edge + step}) * bperiod / 2",
                     f"let bph = bn + {step} - 2 * floor((bn + {step}) / 2)",
                     "let btread = btedge + breaddelay", *stop_at("btread"),
                     "let btstop = time[length(time) - 1]", "let bthold = btedge - bholdread"]
            for phase in (0, 1):
                body += ["if bph = 0" if phase == 0 else "else"]
                body += ["  " + line for line in read_latches(phase, "q")]
                for letter, (_, probe, _) in zip("ab", [slicer for slicer in SLICERS if slicer[2] == phase]):
                    body += [f"  let bp{letter} = -1", f"  meas tran bp{letter} find {probe} at=$&bthold",
                             f"  if bq{letter} > bhalf & bp{letter} <= bhalf", "    let bmissing = 1", "  end"]
            body += ["end", f'echo "check edge {edge} phase $&bph {RECORD}"']
        if edge:
            lines += ["if bmissing = 1", "  let bmissing = 0", *["  " + line for line in body], "end"]
        else:
            lines += body
    return lines


def probe_gains(log):
    """Probe gains and the flags of those learnt, from the end of an aimed search log."""
    found = GAINS.findall(log)
    if not found:
        raise SearchError("the log holds no probe gains")
    gains = [float(value) for value in found[-1][0].split()]
    learnt = [int(value) for value in found[-1][-1].split()]
    if len(gains) != len(AIM_PROBES) or len(learnt) != len(AIM_PROBES):
        raise SearchError(f"{len(gains)} probe gains, expected {len(AIM_PROBES)}")
    if not all(np.isfinite(gain) and gain > 0 for gain in gains):
        raise SearchError(f"probe gains {gains} are not all positive")
    return gains, learnt
