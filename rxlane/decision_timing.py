# ------------------------------------------------------------------------------
# decision_timing.py
# Decision loop timing at the first demux stage
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sim import corners, spice
from sim.cpu import cpu_seconds
from sim.measure import crossings

DECK = corners.ROOT / "benches" / "r1_decision_timing.sp"

# ------------------------------------------------------------------------------
# Timing and levels
# ------------------------------------------------------------------------------

UNIT_INTERVAL = 62.5e-12
PERIOD        = 125e-12
START         = 250e-12
EDGE          = 15e-12
DATA_EDGE     = 20e-12
STEP          = 0.25e-12

H1            = 0.040
FULL_SWING    = 0.150
OVERDRIVE     = 0.005

RAMP_FROM     = -0.100
RAMP_STEP     = 1.5625e-3
RAMP_REACH    = 0.030

WARM_UP_BITS  = 8
SAMPLE_DELAY  = 125e-12

CASES = [(0.47, 3e-12), (0.47, -3e-12), (0.53, 3e-12), (0.53, -3e-12)]


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def full_sample(bit):
    return FULL_SWING if bit else -FULL_SWING


def weak_sample(triplet, level):
    # "slow" puts the middle sample 5 mV past the threshold of the slicer that
    # the select uses, "near" puts it 5 mV from zero
    rising = triplet == (0, 1, 1)
    if level == "slow":
        return -H1 + OVERDRIVE if rising else H1 - OVERDRIVE
    return -OVERDRIVE if rising else OVERDRIVE


def pattern():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    cases = [(triplet, level, parity) for triplet in ((0, 1, 1), (1, 0, 0))
             for level in ("slow", "near") for parity in (0, 1)]
    samples = [full_sample(bit) for bit in bits]

    for index, (triplet, level, parity) in enumerate(cases):
        # middle bit on the wanted phase
        if len(bits) % 2 != parity:
            bits.append(1 - triplet[0])
            samples.append(full_sample(bits[-1]))

        # The bit before the triplet repeats its first bit, so the slicer that
        # the select uses last decided the other way and the weak decision must
        # move its SR latch. The bit after the triplet on the middle bit's phase
        # equals the middle bit every other case, so the change at the latch's
        # reopening is then a glitch.
        after = triplet[1] if index % 2 == 0 else 1 - triplet[1]
        for position, bit in enumerate((triplet[0],) + triplet + (after,)):
            bits.append(bit)
            samples.append(weak_sample(triplet, level) if position == 2 else full_sample(bit))

    # each phase toggles after the last case, so every hold has an end
    for bit in (1, 1, 0, 0, 1, 1, 0, 0):
        bits.append(bit)
        samples.append(full_sample(bit))

    check_decisions(bits, samples)
    return bits, samples


def check_decisions(bits, samples):
    # the slicer that the previous bit picks must return the bit sent
    for index in range(1, len(bits)):
        threshold = H1 if bits[index - 1] else -H1
        if int(samples[index] > threshold) != bits[index]:
            raise ValueError(f"bit {index}: sample {samples[index]} is not decided as {bits[index]}")


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def sample_time(index):
    # expression for the slicer clock edge of bit index
    pair = index // 2
    if index % 2 == 0:
        return f"start+{pair}*period"
    return f"start+{pair}*period+duty*period+skew"


def data_source(samples):
    # each level is held between the midpoints of adjacent sampling edges
    points = [f"0 {samples[0]:.4f}"]
    for index in range(1, len(samples)):
        if samples[index] == samples[index - 1]:
            continue
        middle = f"0.5*({sample_time(index - 1)}+{sample_time(index)})"
        points.append(f"{{{middle}-data_edge/2}} {samples[index - 1]:.4f}")
        points.append(f"{{{middle}+data_edge/2}} {samples[index]:.4f}")
    body = "\n".join(f"+ {point}" for point in points)
    return f"Vdata data_source mid pwl(\n{body}\n+ )"


def ramp_points():
    # One clock period of the ramp climbs one step of a fixed grid from
    # RAMP_FROM. Only the stretches within RAMP_REACH of -h1 and +h1 are run,
    # each on the grid, with one period of steeper climb between them, so every
    # slicer edge near a threshold sees the level it would see on one long ramp.
    points, period = [], 0
    for centre in (-H1, H1):
        first = int(np.floor(round((centre - RAMP_REACH - RAMP_FROM) / RAMP_STEP, 6)))
        last = int(np.ceil(round((centre + RAMP_REACH - RAMP_FROM) / RAMP_STEP, 6)))
        if points:
            period += 1
        points.append((period, RAMP_FROM + first * RAMP_STEP))
        period += last - first
        points.append((period, RAMP_FROM + last * RAMP_STEP))
    return points


def ramp_source():
    points = [f"0 {ramp_points()[0][1]:.7f}"]
    points += [f"{{start+{period}*period}} {level:.7f}" for period, level in ramp_points()]
    return f"Vdata data_source mid pwl({' '.join(points)})"


def ramp_stop_time():
    return START + (ramp_points()[-1][0] + 2) * PERIOD


def stop_time(bits):
    return START + (len(bits) // 2 + 3) * PERIOD


PROBES = ["v(ck)", "v(ckb)", "v(e)", "v(o)", "v(clk_even0)", "v(clk_even1)", "v(clk_odd0)", "v(clk_odd1)",
          "v(q_even0)", "v(q_even1)", "v(q_odd0)", "v(q_odd1)", "v(xdecision.even_d)", "v(xdecision.odd_d)",
          "v(ep_q)", "v(em_q)", "v(op_q)", "v(om_q)", "vdd_decision#branch"]

RAMP_PROBES = ["v(ck)", "v(ckb)", "v(data_source)", "v(tap_ep)", "v(tap_em)", "v(tap_op)", "v(tap_om)",
               "v(ep_q)", "v(em_q)", "v(op_q)", "v(om_q)"]


def name(probe):
    return probe.split("#")[0] if "#" in probe else probe[2:-1]


SETTINGS = {"duty": "0.5", "skew": "0", "phase_even": "90p", "phase_odd": "90p",
            "trim_ep": "0", "trim_em": "0", "trim_op": "0", "trim_om": "0"}


def setting_values(settings):
    unknown = set(settings) - set(SETTINGS)
    if unknown:
        raise ValueError(f"no deck parameter {', '.join(sorted(unknown))}")
    values = dict(SETTINGS)
    for key, value in settings.items():
        if not np.isfinite(value):
            raise ValueError(f"{key} = {value!r} is not a number")
        values[key] = f"{value:.6g}"
    return values


# The offset run leaves these out, because the ramp reads the SR latches only.
DEMUX_CLOCKS = """* ------------------------------------------------------------------------------
* 4 GHz demux clocks
* ------------------------------------------------------------------------------
* The odd clocks follow the nominal ckb edge, not the skewed one.

Vclk_even0 clk_even0_source 0 pulse(0 {vdd} {start+phase_even-edge/2} {edge} {edge} {period-edge} {2*period})
Vclk_even1 clk_even1_source 0 pulse(0 {vdd} {start+period+phase_even-edge/2} {edge} {edge} {period-edge} {2*period})
Vclk_odd0  clk_odd0_source  0 pulse(0 {vdd} {start+period/2+phase_odd-edge/2} {edge} {edge} {period-edge} {2*period})
Vclk_odd1  clk_odd1_source  0 pulse(0 {vdd} {start+3*period/2+phase_odd-edge/2} {edge} {edge} {period-edge} {2*period})
Rclk_even0 clk_even0_source clk_even0 100
Rclk_even1 clk_even1_source clk_even1 100
Rclk_odd0  clk_odd0_source  clk_odd0  100
Rclk_odd1  clk_odd1_source  clk_odd1  100

"""

DECISION = """
Xdecision ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb ck ckb e eb o ob vdd_decision 0 decision

* ------------------------------------------------------------------------------
* First demux stage
* ------------------------------------------------------------------------------

Xdff_even0 e clk_even0 q_even0 qb_even0 vdd 0 dff
Xdff_even1 e clk_even1 q_even1 qb_even1 vdd 0 dff
Xdff_odd0  o clk_odd0  q_odd0  qb_odd0  vdd 0 dff
Xdff_odd1  o clk_odd1  q_odd1  qb_odd1  vdd 0 dff

* second stage inputs
Cnext_even0 q_even0 0 {0.5f*cscale}
Cnext_even1 q_even1 0 {0.5f*cscale}
Cnext_odd0  q_odd0  0 {0.5f*cscale}
Cnext_odd1  q_odd1  0 {0.5f*cscale}
"""


def deck_text(bits, samples, ramp=False, settings=None, head=(), assembly="circuits/assembly/decision.sp"):
    # without a head (header and cells) the text is the committed deck
    stop = ramp_stop_time() if ramp else stop_time(bits)
    probes = RAMP_PROBES if ramp else PROBES
    demux_clocks = "" if ramp else DEMUX_CLOCKS
    decision = "" if ramp else DECISION
    values = setting_values(settings or {})
    includes = "".join(f".include {path}\n" for path in (*head, assembly))
    return f"""r1_decision_timing decision loop timing at the first demux stage
* ------------------------------------------------------------------------------
* r1_decision_timing.sp
* Decision loop timing at the first demux stage
* ------------------------------------------------------------------------------
* Generated by rxlane.decision_timing, which also trims, runs and measures it.

{includes}
.param mismatch=1
.param h1={H1:g} period={PERIOD:.4g} start={START:.4g} edge={EDGE:.4g} data_edge={DATA_EDGE:.4g}
.param duty={values["duty"]} skew={values["skew"]} phase_even={values["phase_even"]} phase_odd={values["phase_odd"]}
.param trim_ep={values["trim_ep"]} trim_em={values["trim_em"]} trim_op={values["trim_op"]} trim_om={values["trim_om"]}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The SR latches and the decision assembly have their own source, so that their
* power is read alone.

Vdd          vdd          0   {{vdd}}
Vdd_decision vdd_decision 0   {{vdd}}
Vmid         mid          0   {{vdd/2}}

* ------------------------------------------------------------------------------
* 8 GHz clocks
* ------------------------------------------------------------------------------
* ckb is the complement of ck delayed by skew, so duty moves the odd edge.

Vck  ck_source  0 pulse(0 {{vdd}} {{start-edge/2}} {{edge}} {{edge}} {{duty*period-edge}} {{period}})
Vckb ckb_source 0 pulse({{vdd}} 0 {{start+skew-edge/2}} {{edge}} {{edge}} {{duty*period-edge}} {{period}})
Rck  ck_source  ck  100
Rckb ckb_source ckb 100

{demux_clocks}* ------------------------------------------------------------------------------
* Slicer inputs
* ------------------------------------------------------------------------------
* The data source is stiff, so that each level settles at the slicers before
* their edge and a weak bit keeps its 5 mV. Input settling and kickback through
* the Cherry-Hooper's output impedance are left to the lane run. Each reference
* side sits on its tap through Rs and holds kickback on Cs.

{ramp_source() if ramp else data_source(samples)}
Rdata data_source inp 100

Vtap_ep tap_ep mid {{h1+trim_ep}}
Vtap_em tap_em mid {{-h1+trim_em}}
Vtap_op tap_op mid {{h1+trim_op}}
Vtap_om tap_om mid {{-h1+trim_om}}
Rs_ep   tap_ep inn_ep {{200k*rscale}}
Rs_em   tap_em inn_em {{200k*rscale}}
Rs_op   tap_op inn_op {{200k*rscale}}
Rs_om   tap_om inn_om {{200k*rscale}}
Cs_ep   inn_ep 0      {{0.5p*cscale}}
Cs_em   inn_em 0      {{0.5p*cscale}}
Cs_op   inn_op 0      {{0.5p*cscale}}
Cs_om   inn_om 0      {{0.5p*cscale}}

* ------------------------------------------------------------------------------
* Slicers, SR latches and decision path
* ------------------------------------------------------------------------------
* Keep this order. Mismatch is drawn as the instances expand, so the offset
* run, which stops after the SR latches, draws the same slicers as the timing
* runs.

Xslicer_ep inp inn_ep ck  set_ep reset_ep vdd 0 strongarm
Xslicer_em inp inn_em ck  set_em reset_em vdd 0 strongarm
Xslicer_op inp inn_op ckb set_op reset_op vdd 0 strongarm
Xslicer_om inp inn_om ckb set_om reset_om vdd 0 strongarm
Xlatch_ep  set_ep reset_ep ep_q ep_qb vdd_decision 0 sr_latch
Xlatch_em  set_em reset_em em_q em_qb vdd_decision 0 sr_latch
Xlatch_op  set_op reset_op op_q op_qb vdd_decision 0 sr_latch
Xlatch_om  set_om reset_om om_q om_qb vdd_decision 0 sr_latch
{decision}
.control
tran {STEP:.4g} {stop:.6g} 0 1p
linearize {" ".join(probes)}
wrdata wave.txt {" ".join(probes)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Waveform measurement
# ------------------------------------------------------------------------------

def read_waves(path, names):
    time, columns = spice.read_wrdata(path, len(names))
    if len(time) < 100 or not np.all(np.isfinite(columns)):
        raise spice.SimulationError(f"{path}: short or garbled waveform")
    return time, dict(zip(names, columns.T))


def window_margins(edges, changes):
    # setup from the last change before each edge, hold to the first after it
    setups, holds = [], []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before) == 0 or len(after) == 0:
            raise ValueError(f"no data change on both sides of the edge at {edge * 1e12:.1f} ps")
        setups.append(edge - before[-1])
        holds.append(after[0] - edge)
    return np.array(setups), np.array(holds)


def slicer_decisions(time, waves, bits, vdd, duty, skew):
    # the bit that the slicers and the select rule give, from the SR latches
    half = vdd / 2
    decided = list(bits[:WARM_UP_BITS])
    for index in range(WARM_UP_BITS, len(bits)):
        pair = index // 2
        if index % 2 == 0:
            edge, names = START + pair * PERIOD, ("ep", "em")
        else:
            edge, names = START + pair * PERIOD + duty * PERIOD + skew, ("op", "om")
        chosen = names[0] if decided[-1] else names[1]
        decided.append(int(np.interp(edge + 0.9 * PERIOD, time, waves[f"{chosen}_q"]) > half))
    return decided


def measure(time, waves, bits, vdd, duty, skew):
    half = vdd / 2
    decided = slicer_decisions(time, waves, bits, vdd, duty, skew)
    report = {"errors": 0, "decision_errors": 0, "capture_errors": 0, "bits": 0, "setup": [], "hold": [], "latch_setup": [], "latch_hold": [], "decision": [], "hold_end": []}
    streams = {0: ("e", "clk_even", "q_even", "ck", "xdecision.even_d"),
               1: ("o", "clk_odd", "q_odd", "ckb", "xdecision.odd_d")}

    for parity, (data, clock, output, latch_clock, latch_input) in streams.items():
        changes = crossings(time, waves[data], half)
        latch_changes = crossings(time, waves[latch_input], half)
        closings = crossings(time, waves[latch_clock], half, -1)
        indices = [index for index in range(WARM_UP_BITS, len(bits) - 6) if index % 2 == parity]

        for index in indices:
            pair = index // 2
            flop = pair % 2
            nominal = START + pair * PERIOD + parity * UNIT_INTERVAL

            # sampling edge of the flop that takes this bit
            edges = crossings(time, waves[f"{clock}{flop}"], half, +1)
            edges = edges[np.abs(edges - nominal - PERIOD * 0.5) < PERIOD * 0.75]
            if len(edges) != 1:
                raise ValueError(f"bit {index}: {len(edges)} sampling edges found")
            setup, hold = window_margins(edges, changes)
            report["setup"].append(setup[0])
            report["hold"].append(hold[0])
            report["hold_end"].append(edges[0] + hold[0] - nominal)

            # captured value
            captured = np.interp(edges[0] + SAMPLE_DELAY, time, waves[f"{output}{flop}"]) > half
            report["bits"] += 1
            report["errors"] += int(captured != bits[index])
            report["decision_errors"] += int(decided[index] != bits[index])
            report["capture_errors"] += int(captured != decided[index])

            # latch closing one UI after the slicer edge
            if parity == 0:
                slicer_edge = START + pair * PERIOD
                closing = slicer_edge + duty * PERIOD
            else:
                slicer_edge = START + pair * PERIOD + duty * PERIOD + skew
                closing = START + (pair + 1) * PERIOD + skew
            found = closings[np.abs(closings - closing) < 20e-12]
            if len(found) != 1:
                raise ValueError(f"bit {index}: latch closing edge not found")
            setup, hold = window_margins(found, np.concatenate([latch_changes, [np.inf]]))
            report["latch_setup"].append(setup[0])
            report["decision"].append(found[0] - setup[0] - slicer_edge)
            report["latch_hold"].append(hold[0])
    return report


# ------------------------------------------------------------------------------
# Slicer offsets
# ------------------------------------------------------------------------------

def ramp_thresholds(time, waves, vdd):
    # Source voltages, not slicer pins, so that kickback at the edge is part of
    # the offset that the taps take out.
    half = vdd / 2
    thresholds = {}
    for name, clock in (("ep", "ck"), ("em", "ck"), ("op", "ckb"), ("om", "ckb")):
        edges = crossings(time, waves[clock], half, +1)
        edges = edges[(edges > START - 1e-12) & (edges < time[-1] - PERIOD)]
        inputs = np.interp(edges, time, waves["data_source"] - waves[f"tap_{name}"])
        decisions = np.interp(edges + PERIOD * 0.9, time, waves[f"{name}_q"]) > half
        flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
        if len(flips) != 1 or decisions[0] or not decisions[-1]:
            raise ValueError(f"slicer {name}: no single clean 0 to 1 transition over the ramp")
        thresholds[name] = 0.5 * (inputs[flips[0]] + inputs[flips[0] + 1])
    return thresholds


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary(results):
    # worst of every case: least margins, longest decision, summed counts
    if not results:
        raise ValueError("no timing case was run")
    for result in results:
        for key in ("setup", "hold", "hold_end", "latch_setup", "latch_hold", "decision"):
            values = np.asarray(result[key], dtype=float)
            if values.size == 0 or np.any(np.isnan(values)):
                raise ValueError(f"case duty {result.get('duty')} skew {result.get('skew')}: no {key} values")
    least = lambda key: min(min(result[key]) for result in results)
    figures = {"setup_ps": least("setup") * 1e12,
               "hold_ps": least("hold") * 1e12,
               "window_end_ps": least("hold_end") * 1e12,
               "decision_ps": max(max(result["decision"]) for result in results) * 1e12,
               "latch_setup_ps": least("latch_setup") * 1e12,
               "latch_hold_ps": least("latch_hold") * 1e12}
    for key, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{key} is {value}")
    counts = ("bits", "errors", "decision_errors", "capture_errors")
    return figures | {key: sum(result[key] for result in results) for key in counts}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Setting:
    def __init__(self, corner, vdd, folder, header, netlist):
        self.corner = corner
        self.vdd = vdd
        self.folder = Path(folder).resolve()
        self.head = (Path(header).resolve(), Path(netlist).resolve())


def from_environment():
    # sign-off supplies the corner, its supply, the header and the cells
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError("run under signoff: " + ", ".join(missing) + " not set")
    return Setting(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def run(setting, case, bits, samples, settings, ramp=False):
    folder = setting.folder / case
    deck = deck_text(bits, samples, ramp, settings, setting.head,
                     corners.ROOT / "circuits" / "assembly" / "decision.sp")
    spice.run(deck, folder, "r1_decision_timing")
    probes = RAMP_PROBES if ramp else PROBES
    return read_waves(folder / "wave.txt", [name(probe) for probe in probes])


def run_corner(setting, bits, samples, log):
    # offsets at the lane seed, trimmed out on the taps
    time, waves = run(setting, "offsets", bits, samples, {}, ramp=True)
    offsets = ramp_thresholds(time, waves, setting.vdd)
    trims = {f"trim_{name}": -offset for name, offset in offsets.items()}
    log("slicer offsets " + " ".join(f"{name} {offset * 1e3:+.2f} mV" for name, offset in offsets.items()))

    # sampling phases centred on the nominal-clock windows
    settings = dict(trims, duty=0.5, skew=0, phase_even=90e-12, phase_odd=90e-12)
    time, waves = run(setting, "centre", bits, samples, settings)
    report = measure(time, waves, bits, setting.vdd, 0.5, 0)
    power = -np.mean(waves["vdd_decision"][time > START + 2 * PERIOD]) * setting.vdd
    log(f"SR latches, muxes and D latches draw {power * 1e6:.0f} uW at 50 % duty")
    shift = 0.5 * (min(report["hold"]) - min(report["setup"]))
    settings["phase_even"] = settings["phase_odd"] = 90e-12 + shift
    log(f"sampling phase {settings['phase_even'] * 1e12:.1f} ps after the slicer edge")

    results = []
    for duty, skew in CASES:
        settings.update(duty=duty, skew=skew)
        folder = f"duty{round(duty * 100)}_skew{skew * 1e12:+.0f}"
        time, waves = run(setting, folder, bits, samples, settings)
        report = measure(time, waves, bits, setting.vdd, duty, skew)
        report.update(duty=duty, skew=skew)
        results.append(report)
        log(f"duty {duty:.2f} skew {skew * 1e12:+.0f} ps: setup {min(report['setup']) * 1e12:.1f} ps, "
            f"hold {min(report['hold']) * 1e12:.1f} ps (window ends {min(report['hold_end']) * 1e12:.1f} ps "
            f"after the nominal slicer edge), decision {max(report['decision']) * 1e12:.1f} ps, "
            f"latch setup {min(report['latch_setup']) * 1e12:.1f} ps, "
            f"latch hold {min(report['latch_hold']) * 1e12:.1f} ps, errors {report['errors']} of {report['bits']} "
            f"({report['decision_errors']} decided wrong by the slicers, {report['capture_errors']} captured "
            f"unlike the decision)")
    return offsets, settings["phase_even"], power, results


def main():
    parser = argparse.ArgumentParser(description="decision loop timing at the first demux stage")
    parser.add_argument("--write-deck", action="store_true", help="rewrite the committed deck and stop")
    arguments = parser.parse_args()

    bits, samples = pattern()
    if arguments.write_deck:
        DECK.write_text(deck_text(bits, samples))
        return 0

    setting = from_environment()
    say = lambda text: print(f"decision_timing {setting.corner}: {text}", flush=True)
    offsets, phase, power, results = run_corner(setting, bits, samples, say)

    for name, offset in offsets.items():
        print(f"offset_{name}_mv = {abs(offset) * 1e3:.3f}")
    print(f"sample_phase_ps = {phase * 1e12:.2f}")
    print(f"decision_power_uw = {power * 1e6:.1f}")
    for key, value in summary(results).items():
        print(f"{key} = {value:.2f}" if key.endswith("_ps") else f"{key} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"decision_timing stopped: {error}", file=sys.stderr)
        sys.exit(1)
