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
