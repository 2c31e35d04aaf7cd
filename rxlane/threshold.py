# ------------------------------------------------------------------------------
# threshold.py
# Slicer threshold from decisions under a slow ramp
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from rxlane import corners, spice

PERIOD = 125e-12
SLICERS = ("ep", "em", "op", "om")
CLOCK_OF = {"ep": "ck", "em": "ck", "op": "ckb", "om": "ckb"}
COLUMNS = ("ck", "ckb", "inp", "mid", "inn_ep", "inn_em", "inn_op", "inn_om", "ep_q", "em_q", "op_q", "om_q",
           "tap_ep", "tap_em", "tap_op", "tap_om")


class ThresholdError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def threshold(decisions, inputs):
    """Input at which the decisions change from 0 to 1, midway between the two samples that bracket it."""
    decisions = np.asarray(decisions)
    inputs = np.asarray(inputs, dtype=float)
    if decisions.ndim != 1 or inputs.ndim != 1:
        raise ThresholdError("decisions and inputs must be one-dimensional")
    if len(decisions) != len(inputs):
        raise ThresholdError(f"{len(decisions)} decisions against {len(inputs)} inputs")
    if len(inputs) < 2:
        raise ThresholdError("fewer than two samples")
    if not np.all(np.isfinite(inputs)):
        raise ThresholdError("inputs hold a value that is not finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ThresholdError("decisions must be 0 or 1")

    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ThresholdError("inputs are not a monotonic ramp")

    # order by input, so a falling ramp reads like a rising one
    order = np.argsort(inputs)
    ordered = decisions[order].astype(int)
    changes = np.flatnonzero(np.diff(ordered))
    if len(changes) == 0:
        raise ThresholdError("no transition: every decision is %d" % ordered[0])
    if len(changes) > 1:
        raise ThresholdError(f"{len(changes)} transitions, not one clean transition")
    index = changes[0]
    if ordered[index] != 0:
        raise ThresholdError("decisions fall from 1 to 0 as the input rises")
    return 0.5 * (inputs[order][index] + inputs[order][index + 1])


def crossings(time, wave, level):
    """Times where wave rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ThresholdError("time and waveform must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ThresholdError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ThresholdError("time does not increase")
    below = wave < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, clock, decision, difference, level, delay=100e-12, period=PERIOD):
    """Decision and input of one slicer at each rising edge of its clock.

    The input is the mean over one clock period centred on the edge. Slicer
    kickback is periodic and, with no DC path through Cs, has zero mean over a
    period, so the mean keeps the slow ramp and drops the kickback. The decision
    is read a delay after the edge, when the SR latch has settled.
    """
    edges = crossings(time, clock, level)
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if difference.shape != time.shape or decision.shape != time.shape:
        raise ThresholdError("waveforms differ in length")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(decision))):
        raise ThresholdError("waveform holds a value that is not finite")
    edges = edges[(edges - period / 2 >= time[0]) & (edges + max(delay, period / 2) <= time[-1])]
    if len(edges) == 0:
        raise ThresholdError("no clock edge a half period inside the waveform")

    # running integral, so each period mean is a difference of two reads
    area = np.concatenate([[0.0], np.cumsum(0.5 * (difference[1:] + difference[:-1]) * np.diff(time))])
    inputs = (np.interp(edges + period / 2, time, area) - np.interp(edges - period / 2, time, area)) / period
    decisions = (np.interp(edges + delay, time, decision) > level).astype(int)
    return decisions, inputs


# ------------------------------------------------------------------------------
# Bank deck
# ------------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= int(code) <= 127 or int(code) != code:
        raise ValueError(f"trim code {code} is not an integer from 0 to 127")
    return [(int(code) >> bit) & 1 for bit in range(7)]


def ramp_points(windows, start=20e-12, jump=10e-12):
    """PWL points of the data ramp: a slow rise through each window in turn.

    Each window is (low, high, cycles) in volts about the data bias and sweeps
    low to high over that many clock periods. Each point also carries the
    time integral of the ramp so far, which offsets the droop of the AC coupling.
    """
    if not windows:
        raise ValueError("no ramp window")
    points, now, area, last = [(0.0, 0.0, 0.0)], start, 0.0, 0.0
    for low, high, cycles in windows:
        if high <= low or cycles < 2:
            raise ValueError(f"window ({low}, {high}, {cycles}) does not rise over two cycles or more")
        area += 0.5 * (last + low) * (start if len(points) == 1 else jump)
        points.append((now, low, area))
        now += cycles * PERIOD
        area += 0.5 * (low + high) * cycles * PERIOD
        points.append((now, high, area))
        last = high
        now += jump
    return points, now - jump


# droop time of the data-side coupling, Cs against Rs, ladder and driver
DROOP = "(0.5p*cscale*(200k*rscale+1.5k))"


def pwl_text(points, bias):
    return "pwl(" + " ".join(f"{time:.6g} {{{bias}+({value:.9g})+({area:.9g})/{DROOP}}}"
                             for time, value, area in points) + ")"


def bank_netlist(codes, data_source):
    """Slicer bank placed first, then the sources of a lane-like bench."""
    codes = dict(zip(SLICERS, codes)) if not isinstance(codes, dict) else codes
    pins = " ".join(f"{slicer}{bit}" for slicer in SLICERS for bit in range(7))
    outputs = " ".join(f"{slicer}_q {slicer}_qb" for slicer in SLICERS)
    lines = [".include circuits/assembly/slicer_bank.sp",
             "",
             "* bank first, so its mismatch draws match the lane's",
             f"Xbank data ref cal_en cal_enb ck ckb {pins} {outputs} vdd 0 slicer_bank",
             "",
             ".param mismatch=1",
             "Vdd     vdd   0 {vdd}",
             "",
             "* data and reference through the driver's output resistance",
             f"Vdata   datas 0 {data_source}",
             "Rdata   datas data 1k",
             "Vref    refs  0 {vdd/2}",
             "Rref    refs  ref  1k",
             "Vcal    cal_en  0 0",
             "Vcalb   cal_enb 0 {vdd}",
             "",
             "* 8 GHz clocks, 15 ps edges",
             "Vck     cks   0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)",
             "Rck     cks   ck  100",
             "Vckb    ckbs  0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)",
             "Rckb    ckbs  ckb 100",
             "",
             "* trim codes"]
    for slicer in SLICERS:
        for bit, value in enumerate(code_bits(codes[slicer])):
            lines.append(f"V{slicer}{bit}    {slicer}{bit} 0 {'{vdd}' if value else '0'}")
    lines += ["", "* next-stage load on each decision"]
    for slicer in SLICERS:
        lines.append(f"Nlp{slicer} l{slicer} {slicer}_q vdd vdd pmos_slvt nfin=3 l=20n")
        lines.append(f"Nln{slicer} l{slicer} {slicer}_q 0   0   nmos_slvt nfin=3 l=20n")
    return lines


def probes():
    names = {"ck": "v(ck)", "ckb": "v(ckb)", "inp": "v(xbank.inp)", "mid": "v(xbank.mid)"}
    names.update({f"inn_{slicer}": f"v(xbank.inn_{slicer})" for slicer in SLICERS})
    names.update({f"{slicer}_q": f"v({slicer}_q)" for slicer in SLICERS})
    names.update({f"tap_{slicer}": f"v(xbank.tap_{slicer})" for slicer in SLICERS})
    return " ".join(names[column] for column in COLUMNS)


def bank_threshold_deck(codes, ramp, output="bank.txt", step="1p"):
    """Deck body (no header, no cells) that ramps the data input of the slicer bank.

    codes gives the trim code of ep, em, op and om. ramp is a list of windows
    (low, high, cycles) in volts about the data bias, swept upward in turn.
    The title line comes first, as the runner and the sign-off command expect.
    """
    points, stop = ramp_points(ramp)
    lines = ["slicer bank thresholds under a slow data ramp"]
    lines += bank_netlist(codes, pwl_text(points, "vdd/2"))
    lines += ["",
              ".control",
              f"tran {step} {stop + 2 * PERIOD:.6g}",
              f"wrdata {output} {probes()}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def compose(body, corner, seed=1, files=None):
    # title, then header and leaf cells as sign-off supplies them, then the body;
    # files names a header and a cell netlist already written, as sign-off gives them
    title, rest = body.split("\n", 1)
    if files is not None:
        header, netlist = files
        # ngspice keeps the first seed it reads, so this line comes before the header's
        return "\n".join([title, f".option seed={seed}", f".include {header}", f".include {netlist}", rest])
    return "\n".join([title, corners.header(corner, seed), corners.cells_netlist(), rest])


def read_bank(path):
    time, data = spice.read_wrdata(path, len(COLUMNS))
    return time, {name: data[:, index] for index, name in enumerate(COLUMNS)}


def slicer_threshold(time, waves, slicer, vdd, reference="inn"):
    """Threshold of one slicer, as inp - inn or as the data level about mid.

    The run is far shorter than Rs Cs, so the period mean of each input still
    carries the mean of its kickback, which would vanish in steady state. The
    differential mean at the flip is free of it, and adding the DC tap offset
    (tap - mid at the operating point) gives the steady-state threshold about mid.
    """
    decisions, inputs = sample(time, waves[CLOCK_OF[slicer]], waves[f"{slicer}_q"],
                               waves["inp"] - waves[f"inn_{slicer}"], vdd / 2)
    value = threshold(decisions, inputs)
    if reference == "mid":
        value += waves[f"tap_{slicer}"][0] - waves["mid"][0]
    elif reference != "inn":
        raise ValueError(f"reference {reference} is neither inn nor mid")
    return value


def bank_thresholds(path, vdd, reference="inn"):
    """Threshold of each slicer from a bank run."""
    time, waves = read_bank(path)
    return {slicer: slicer_threshold(time, waves, slicer, vdd, reference) for slicer in SLICERS}


def run_bank(corner, seed, codes, ramp, folder, reference="inn", files=None):
    # absolute, because the runner starts ngspice inside the folder
    folder = Path(folder).resolve()
    spice.run(compose(bank_threshold_deck(codes, ramp), corner, seed, files), folder, "bank")
    return bank_thresholds(folder / "bank.txt", corners.corner(corner)["vdd"], reference)


def bank_offsets(corner, seed, folder, span=0.03, coarse=1e-3, fine=0.2e-3, files=None):
    """Offsets of the four slicers at code 64 about mid: a coarse ramp, then a fine window around each.

    Within about 0.1 mV of its threshold a slicer can alternate between
    decisions, so a fine window that fails is repeated once at twice the step.
    """
    folder = Path(folder)
    codes = (64, 64, 64, 64)
    cycles = int(round(2 * span / coarse))
    rough = run_bank(corner, seed, codes, [(-span, span, cycles)], folder / "coarse", files=files)

    # windows of two coarse steps, merged where they overlap
    merged = []
    for centre in sorted(rough.values()):
        low, high = centre - coarse, centre + coarse
        if merged and low <= merged[-1][1]:
            merged[-1][1] = high
        else:
            merged.append([low, high])

    for attempt, resolution in enumerate((fine, 2 * fine)):
        windows = [(low, high, max(2, int(round((high - low) / resolution)))) for low, high in merged]
        try:
            return run_bank(corner, seed, codes, windows, folder / f"fine{attempt}", reference="mid", files=files)
        except ThresholdError:
            if attempt:
                raise


# ------------------------------------------------------------------------------
# Offset spread
# ------------------------------------------------------------------------------

def main():
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="offsets of the four slicers at code 64 over mismatch seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, nargs=2, default=(1, 10), metavar=("FIRST", "LAST"))
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.out or corners.ROOT / "build" / "runs" / "bank_offsets" / arguments.corner)

    found = []
    print("seed      ep_mv      em_mv      op_mv      om_mv")
    for seed in range(arguments.seeds[0], arguments.seeds[1] + 1):
        try:
            offsets = bank_offsets(arguments.corner, seed, folder / f"seed{seed}")
        except (spice.SimulationError, ThresholdError) as error:
            print(f"seed {seed} failed: {error}", file=sys.stderr)
            return 1
        row = [offsets[slicer] * 1e3 for slicer in SLICERS]
        found.append(row)
        print(f"{seed:4d}" + "".join(f"{value:11.3f}" for value in row), flush=True)
    values = np.array(found)
    print(f"sigma_mv = {np.std(values, ddof=1):.3f}")
    print(f"mean_mv = {np.mean(values):.3f}")
    print(f"worst_mv = {np.max(np.abs(values)):.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
