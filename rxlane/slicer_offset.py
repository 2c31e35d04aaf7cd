# ------------------------------------------------------------------------------
# slicer_offset.py
# Slicer offsets over mismatch seeds, before and after calibration
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sim import bisect, corners, spice, threshold, trim_dac
from sim.calibration import CalibrationError, nearer_code
from sim.cpu import cpu_seconds

SEEDS = tuple(range(1, 21))

# Seeds are independent, so they run in a few processes of one ngspice thread
# each; the bench would otherwise be the longest in the sign-off run.
WORKERS = 4
ATTEMPTS = 5

# First half widths of 128 and 16 resolution steps, a little narrower, so
# the last halving lands just inside the resolution and not one halving
# beyond it. A threshold away from code 64 can lie up to 0.4 mV from its
# prediction (STEP_ERROR), and the bracket then widens from 0.32 mV.
START_WIDTH = 128 * bisect.RESOLUTION * 0.999
AFTER_WIDTH = 16 * bisect.RESOLUTION * 0.999

LOWEST, HIGHEST = 0, 127

# Corners whose searches hold the trim DACs (threshold.held_dacs). At ss the
# held bank moved the aimed levels by a microvolt, the code-64 thresholds then
# moved by up to 0.018 mV with the order of the tests, and seed 6 met a shared
# decision 0.058 mV out of order and failed, so ss keeps the full bank.
HELD_CORNERS = ("tt", "ff")


# ------------------------------------------------------------------------------
# Calibration rule
# ------------------------------------------------------------------------------
# The kept code follows the sequencer's rule (nearer_code). A threshold not
# bisected is predicted from the nearest bisected code of the same slicer and
# the DC transfer of the four DACs together, which the bench runs once at its
# corner. The bench bisects the code that the prediction keeps, and the other
# code of the pair as well where the two distances from zero lie within
# STEP_ERROR of each other, so a prediction never decides a close pair.
#
# One step predicted from the DC transfer missed the bisected one by up to
# 0.17 mV at tt, 0.24 mV at ss and 0.39 mV at ff (80 pairs each, the final
# clean-clone CI run of the bench before).

STEP_ERROR = 0.4e-3
SWEEP      = range(52, 77)


@dataclass
class Slicer:
    """What one slicer's calibration knows: bisected thresholds, the DC transfer and decisions at zero."""
    name: str
    curve: np.ndarray
    thresholds: dict = field(default_factory=dict)
    decisions: dict = field(default_factory=dict)

    def predicted(self, code):
        """Threshold at code: bisected where known, else from the nearest bisected code along the DC transfer."""
        if code in self.thresholds:
            return self.thresholds[code]
        if not self.thresholds:
            raise CalibrationError(f"slicer {self.name}: no threshold to predict from")
        if not LOWEST <= code <= HIGHEST or not np.isfinite(self.curve[code]):
            raise CalibrationError(f"slicer {self.name}: code {code} lies outside the swept codes")
        nearest = min(self.thresholds, key=lambda each: (abs(each - code), each))
        return self.thresholds[nearest] + self.curve[code] - self.curve[nearest]

    def flip(self):
        """Lowest code whose threshold lies above zero: bisected where known, predicted elsewhere."""
        codes = sorted(self.thresholds)
        values = [self.thresholds[code] for code in codes]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CalibrationError(f"slicer {self.name}: thresholds do not rise with the code: "
                                   + ", ".join(f"{code} {value * 1e3:+.4f} mV" for code, value in zip(codes, values)))
        code = min(HIGHEST, max(LOWEST + 1, codes[0]))
        while code > LOWEST + 1 and self.predicted(code - 1) > 0:
            code -= 1
        while code < HIGHEST and self.predicted(code) <= 0:
            code += 1
        if self.predicted(code - 1) > 0 or self.predicted(code) <= 0:
            raise CalibrationError(f"slicer {self.name}: zero lies outside the trim range")
        return code

    def nearer(self):
        # code of the pair nearer zero, and how far apart the two distances lie
        high = self.flip()
        low_distance, high_distance = -self.predicted(high - 1), self.predicted(high)
        return (high - 1 if low_distance <= high_distance else high), abs(high_distance - low_distance)

    def needs(self):
        """Codes still to bisect: the nearer code of the pair, then the other one where the pair is close."""
        high = self.flip()
        code, gap = self.nearer()
        if code not in self.thresholds:
            return [code]
        other = high if code == high - 1 else high - 1
        if other not in self.thresholds and gap <= STEP_ERROR:
            return [other]
        return []

    def kept(self):
        high = self.flip()
        if high - 1 in self.thresholds and high in self.thresholds:
            return nearer_code((high - 1, self.thresholds[high - 1]), (high, self.thresholds[high]))
        if self.needs():
            raise CalibrationError(f"slicer {self.name}: the pair {high - 1}, {high} is still open")
        return self.nearer()[0]


def next_run(slicers):
    """Code of each slicer in the next run and the slicers to bisect there, or None when all are settled.

    A slicer with nothing left sits at the code it would keep.
    """
    needs = {slicer.name: slicer.needs() for slicer in slicers}
    if not any(needs.values()):
        return None
    codes, searched = {}, []
    for slicer in slicers:
        if needs[slicer.name]:
            codes[slicer.name] = needs[slicer.name][0]
            searched.append(slicer.name)
        else:
            codes[slicer.name] = slicer.kept()
    return codes, searched


def decision(check, name):
    # the first decision that counts at zero input
    if not check.get(name):
        raise CalibrationError(f"slicer {name}: no decision counted in the calibration check")
    return check[name][0]


def disagreements(slicers):
    """Codes whose check at zero in calibration and threshold in operation give opposite signs."""
    found = []
    for slicer in slicers:
        for code, value in slicer.decisions.items():
            if code in slicer.thresholds and value != int(slicer.thresholds[code] < 0):
                found.append((slicer.name, code, slicer.thresholds[code]))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    corner: str
    files: tuple
    folder: Path
    curves: dict
    input_c: float


def dc_curves(corner, files, folder, seed=SEEDS[0]):
    """DC threshold of each slicer at the swept codes less the one at code 64, in volts; NaN elsewhere.

    The four DACs move together, since a swept DAC moves a held slicer's
    threshold through the shared ladder by well under a microvolt.
    """
    planned = [(f"all{code:03d}", {name: code for name in threshold.SLICERS}) for code in SWEEP]
    found = trim_dac.measure(corner, seed, files, folder, planned, name="dac_sweep")
    curves = {}
    for name in threshold.SLICERS:
        keys = [f"low_{name}"] + [f"all{code:03d}_{node}" for code in SWEEP for node in (f"tap_{name}", "mid")]
        missing = [key for key in keys if key not in found or not np.isfinite(found[key])]
        if missing:
            raise CalibrationError(f"DC sweep: {', '.join(missing[:3])} missing")
        bias = np.array([found[f"all{code:03d}_tap_{name}"] - found[f"all{code:03d}_mid"] for code in SWEEP])
        curve = np.full(HIGHEST + 1, np.nan)
        curve[SWEEP.start:SWEEP.stop] = (bias[64 - SWEEP.start] - bias) * found[f"low_{name}"]
        if not np.all(np.diff(curve[SWEEP.start:SWEEP.stop]) > 0):
            raise CalibrationError(f"DC sweep: slicer {name} does not rise with the code")
        curves[name] = curve
    return curves


# The operating point of each run must hold every data input at its tap and
# every tap where the DC transfer puts its code, within AT_CODE and 1 % of
# its distance from code 64, because the couplings take about 126 ns to
# follow a code change.
AT_TAP  = 5e-6
AT_CODE = 0.2e-3


def check_start(log, codes, curves):
    """Fail unless the run started with each data input at its tap and each tap at its code."""
    start = log.split("Initial Transient Solution", 1)[-1]
    found = {name: float(value) for name, value in threshold.START_NODE.findall(start)}
    if "Initial Transient Solution" not in log or "xbank.mid" not in found:
        raise CalibrationError("the run printed no operating point of the bank")
    for name, code in zip(threshold.SLICERS, codes):
        tap, data = found.get(f"xbank.tap_{name}"), found.get(f"xbank.inp_{name}")
        if tap is None or data is None:
            raise CalibrationError(f"slicer {name}: tap or data input missing from the operating point")
        if abs(data - tap) > AT_TAP:
            raise CalibrationError(f"slicer {name}: data input {(data - tap) * 1e3:+.4f} mV from its tap at the start")
        if abs(found["xbank.mid"] - tap - curves[name][code]) > AT_CODE + 0.01 * abs(curves[name][code]):
            raise CalibrationError(f"slicer {name}: tap {(found['xbank.mid'] - tap) * 1e3:+.3f} mV from the mid tap, "
                                   f"not where code {code} puts it")


def calibrate(setting, seed, offsets, gains, learnt):
    """Bisected thresholds and a zero-input check at the kept codes, run by run until every pair is settled.

    Each run sets every slicer to the code it still needs, or else to its
    kept code, and bisects the slicers that need one. The first run ends
    with the check in calibration.
    """
    slicers = [Slicer(name, setting.curves[name], {64: offsets[name]}) for name in threshold.SLICERS]
    runs, tests, full = 0, 0, 0
    for attempt in range(ATTEMPTS):
        planned = next_run(slicers)
        if planned is None:
            return slicers, runs, tests, full
        codes, searched = planned
        by_name = {slicer.name: slicer for slicer in slicers}
        predictions = {name: by_name[name].predicted(codes[name]) for name in searched}
        check = not attempt
        result = threshold.run_aimed(setting.folder, f"seed{seed}_run{attempt}",
                                     tuple(codes[name] for name in threshold.SLICERS), setting.corner, seed,
                                     setting.files, predictions, {name: AFTER_WIDTH for name in searched},
                                     gains=gains, learnt=learnt, check=check, input_c=setting.input_c,
                                     hold=setting.corner in HELD_CORNERS)
        check_start(result["log"], tuple(codes[name] for name in threshold.SLICERS), setting.curves)
        runs, tests, full = runs + 1, tests + len(result["records"]), full + result["fallback"]
        gains, learnt = result["gains"], result["learnt"]
        for slicer in slicers:
            code = codes[slicer.name]
            if slicer.name in result["thresholds"]:
                slicer.thresholds[code] = result["thresholds"][slicer.name]
            if check:
                slicer.decisions.setdefault(code, decision(result["check"], slicer.name))
    if next_run(slicers) is None:
        return slicers, runs, tests, full
    raise CalibrationError(f"seed {seed}: a code pair is still open after {ATTEMPTS} runs")


def search_code64(setting, seed, gains=None, learnt=None):
    result = threshold.run_aimed(setting.folder, f"seed{seed}_code64", (64, 64, 64, 64), setting.corner, seed,
                                 setting.files, {name: 0.0 for name in threshold.SLICERS},
                                 {name: START_WIDTH for name in threshold.SLICERS}, gains=gains, learnt=learnt,
                                 input_c=setting.input_c, hold=setting.corner in HELD_CORNERS)
    check_start(result["log"], (64, 64, 64, 64), setting.curves)
    return result


def run_seed(setting, seed, gains, learnt, first=None):
    """Code-64 thresholds, then the kept codes and any close pair.

    first, when given, is the seed's code-64 search already run.
    """
    first = first or search_code64(setting, seed, gains, learnt)
    offsets = first["thresholds"]
    slicers, runs, tests, full = calibrate(setting, seed, offsets, first["gains"], first["learnt"])
    return offsets, slicers, runs + 1, tests + len(first["records"]), full + first["fallback"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(values):
    """Largest magnitude and its signed value, so a value that meets a limit only by its sign shows."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("offsets missing or not finite")
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), values[index]


def figures(before, after):
    """before and after hold one threshold per slicer and seed, in volts; figures in mV."""
    if len(before) != len(after):
        raise ValueError(f"{len(before)} thresholds before trim against {len(after)} after")
    if len(before) < 2:
        raise ValueError("a spread needs two thresholds or more")
    before_mv, before_signed = worst(before)
    after_mv, after_signed = worst(after)
    return {"before_mv": before_mv * 1e3, "before_signed_mv": before_signed * 1e3,
            "after_mv": after_mv * 1e3, "after_signed_mv": after_signed * 1e3,
            "sigma_mv": float(np.std(before, ddof=1)) * 1e3, "mean_mv": float(np.mean(before)) * 1e3,
            "after_sigma_mv": float(np.std(after, ddof=1)) * 1e3, "slicers": len(before)}


def seed_line(seed, offsets, slicers, runs, tests):
    # code-64 threshold, the pair with its thresholds (* where predicted), and the kept code
    parts = []
    for slicer in slicers:
        high = slicer.flip()
        pair = "  ".join(f"{code:3d} {slicer.predicted(code) * 1e3:+6.3f}{' ' if code in slicer.thresholds else '*'}"
                         for code in (high - 1, high))
        parts.append(f"{slicer.name} {offsets[slicer.name] * 1e3:+7.3f} | {pair} > {slicer.kept():3d}")
    return f"seed {seed:2d}: " + "  ".join(parts) + f"  ({runs} runs, {tests} tests)"


def gain(slicers, nominal):
    """Mean threshold step over the codes from 64 to each kept code, over the nominal step."""
    steps = [(slicer.thresholds[slicer.kept()] - slicer.thresholds[64]) / (slicer.kept() - 64)
             for slicer in slicers if slicer.kept() != 64]
    if not steps:
        raise ValueError("no slicer left code 64, so no step was measured")
    return float(np.mean(steps)) / nominal


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def setting(arguments):
    if "SIGNOFF_CORNER" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]),
                (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])))
    folder = Path(arguments.out or corners.ROOT / "build" / "slicer_offset" / arguments.corner)
    return arguments.corner, folder, threshold.default_files(arguments.corner, folder)


def main():
    parser = argparse.ArgumentParser(description="slicer offsets over mismatch seeds, before and after calibration")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, nargs=2, default=(SEEDS[0], SEEDS[-1]), metavar=("FIRST", "LAST"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("SLICER_OFFSET_WORKERS", WORKERS)),
                        help="seeds run side by side (default SLICER_OFFSET_WORKERS or 4)")
    arguments = parser.parse_args()
    corner, folder, files = setting(arguments)
    vdd = corners.corner(corner)["vdd"]
    nominal = threshold.nominal_step(vdd)
    print(f"slicer_offset {corner}: thresholds bisected to {bisect.RESOLUTION * 1e3:.2f} mV, "
          f"seeds {arguments.seeds[0]} to {arguments.seeds[1]}", flush=True)
    seeds = range(arguments.seeds[0], arguments.seeds[1] + 1)
    try:
        input_c = threshold.input_capacitance(corner, files, folder)
        bench = Setting(corner, files, Path(folder), dc_curves(corner, files, folder), input_c)
        print(f"slicer_offset {corner}: slicer input {input_c * 1e15:.2f} fF in the droop of held levels", flush=True)
        print(f"slicer_offset {corner}: pair thresholds marked * are predicted from the DC transfer", flush=True)

        # The probe gains move with the corner, so the code-64 search of the
        # first seed runs alone from the tt gains and hands the gains it
        # learnt to every other seed. It is the same search whichever seeds
        # run, so each seed's result does not depend on the others.
        first = search_code64(bench, SEEDS[0])
        gains, learnt = first["gains"], first["learnt"]

        # the pool is closed before cpu_seconds, so its workers' time is counted
        with ProcessPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
            runs = [pool.submit(run_seed, bench, seed, gains, learnt, first if seed == SEEDS[0] else None)
                    for seed in seeds]
            results = [run.result() for run in runs]
        before, after, everyone, disagreeing = [], [], [], []
        for seed, (offsets, slicers, count, tests, full) in zip(seeds, results):
            print(seed_line(seed, offsets, slicers, count, tests), flush=True)
            if full:
                print(f"seed {seed:2d}: {full} run(s) with the full bank, where the held DACs did not start as it did",
                      flush=True)
            everyone += slicers
            for slicer in slicers:
                before.append(offsets[slicer.name])
                after.append(slicer.thresholds[slicer.kept()])
            for name, code, value in disagreements(slicers):
                disagreeing.append(abs(value))
                print(f"seed {seed:2d}: {name} at code {code} decides at zero in calibration against its "
                      f"threshold {value * 1e3:+.4f} mV in operation", flush=True)
        values = figures(before, after)
        values["gain"] = gain(everyone, nominal)
        values["input_c_ff"] = input_c * 1e15
        values["check_disagreements"] = len(disagreeing)
        if disagreeing:
            values["check_disagreement_mv"] = max(disagreeing) * 1e3
    except (spice.SimulationError, bisect.SearchError, CalibrationError, trim_dac.TransferError,
            ValueError) as error:
        print(f"slicer_offset failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
