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

from sim import bisect, corners, spice, threshold
from sim.calibration import CalibrationError, nearer_code
from sim.cpu import cpu_seconds

SEEDS = tuple(range(1, 21))

# Seeds are independent, so they run in a few processes of one ngspice thread
# each; the bench would otherwise be the longest in the sign-off run.
WORKERS = 4
ATTEMPTS = 5

# First half widths of 128 and 16 resolution steps, a little narrower, so
# the last halving lands just inside the resolution and not one halving
# beyond it. A threshold at a pair code lay up to 0.25 mV from its
# prediction, because the decisions of the other clock's slicers on the edge
# before a test move it by up to 0.16 mV.
START_WIDTH = 128 * bisect.RESOLUTION * 0.999
AFTER_WIDTH = 16 * bisect.RESOLUTION * 0.999

LOWEST, HIGHEST = 0, 127


# ------------------------------------------------------------------------------
# Calibration rule
# ------------------------------------------------------------------------------
# The kept code follows the sequencer's rule (nearer_code). The bench takes
# the flip from the thresholds in operation and reads each slicer's decision
# at zero in calibration at both codes as well. The two views differ through
# the other slicers' decisions around each edge, by up to 0.24 mV in the runs
# made (ss, seed 5, E- at code 64), so a slicer whose threshold lies that
# close to zero can decide against its sign. Such a code is printed, and it
# is the kept one under either view.

@dataclass
class Slicer:
    """What one slicer's calibration knows: thresholds in operation and decisions at zero in calibration."""
    name: str
    step: float
    thresholds: dict = field(default_factory=dict)
    decisions: dict = field(default_factory=dict)

    def predicted(self, code):
        """Threshold at code, from the nearest bisected code along the measured or the given step."""
        if code in self.thresholds:
            return self.thresholds[code]
        if not self.thresholds:
            raise CalibrationError(f"slicer {self.name}: no threshold to predict from")
        known = sorted(self.thresholds, key=lambda each: (abs(each - code), each))
        step = self.step
        if len(known) > 1:
            first, second = sorted(known[:2])
            step = (self.thresholds[second] - self.thresholds[first]) / (second - first)
        return self.thresholds[known[0]] + (code - known[0]) * step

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

    def needs(self):
        """Codes of the pair still to bisect, then those still to check, nearer predicted zero first."""
        code = self.flip()
        pair = sorted((code - 1, code), key=lambda each: (abs(self.predicted(each)), each))
        return ([each for each in pair if each not in self.thresholds]
                + [each for each in pair if each in self.thresholds and each not in self.decisions])

    def kept(self):
        code = self.flip()
        return nearer_code((code - 1, self.thresholds[code - 1]), (code, self.thresholds[code]))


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
            if codes[slicer.name] not in slicer.thresholds:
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
    step: float
    input_c: float


def calibrate(setting, seed, offsets, gains, learnt):
    """Bisected thresholds and zero-input checks around each slicer's flip, run by run until every pair is known.

    Each run sets every slicer to one code of its pair, bisects the slicers
    whose threshold there is still unknown in operation, and ends with the
    check in calibration.
    """
    slicers = [Slicer(name, setting.step, {64: offsets[name]}) for name in threshold.SLICERS]
    runs, tests = 0, 0
    for attempt in range(ATTEMPTS):
        planned = next_run(slicers)
        if planned is None:
            return slicers, runs, tests
        codes, searched = planned
        by_name = {slicer.name: slicer for slicer in slicers}
        predictions = {name: by_name[name].predicted(codes[name]) for name in searched}
        result = threshold.run_aimed(setting.folder, f"seed{seed}_run{attempt}",
                                     tuple(codes[name] for name in threshold.SLICERS), setting.corner, seed,
                                     setting.files, predictions, {name: AFTER_WIDTH for name in searched},
                                     gains=gains, learnt=learnt, check=True, input_c=setting.input_c)
        runs, tests = runs + 1, tests + len(result["records"])
        gains, learnt = result["gains"], result["learnt"]
        for slicer in slicers:
            code = codes[slicer.name]
            if slicer.name in result["thresholds"]:
                slicer.thresholds[code] = result["thresholds"][slicer.name]
            slicer.decisions.setdefault(code, decision(result["check"], slicer.name))
    if next_run(slicers) is None:
        return slicers, runs, tests
    raise CalibrationError(f"seed {seed}: a code pair is still open after {ATTEMPTS} runs")


def search_code64(setting, seed, gains=None, learnt=None):
    return threshold.run_aimed(setting.folder, f"seed{seed}_code64", (64, 64, 64, 64), setting.corner, seed,
                               setting.files, {name: 0.0 for name in threshold.SLICERS},
                               {name: START_WIDTH for name in threshold.SLICERS}, gains=gains, learnt=learnt,
                               input_c=setting.input_c)


def run_seed(setting, seed, gains, learnt, first=None):
    """Code-64 thresholds, then the pair around each slicer's flip and the kept code.

    first, when given, is the seed's code-64 search already run.
    """
    first = first or search_code64(setting, seed, gains, learnt)
    offsets = first["thresholds"]
    slicers, runs, tests = calibrate(setting, seed, offsets, first["gains"], first["learnt"])
    return offsets, slicers, runs + 1, tests + len(first["records"])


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
    # code-64 threshold, the pair with its thresholds, and the kept code
    parts = []
    for slicer in slicers:
        high = slicer.flip()
        parts.append(f"{slicer.name} {offsets[slicer.name] * 1e3:+7.3f} | {high - 1:3d} "
                     f"{slicer.thresholds[high - 1] * 1e3:+6.3f} {high:3d} {slicer.thresholds[high] * 1e3:+6.3f} "
                     f"> {slicer.kept():3d}")
    return f"seed {seed:2d}: " + "  ".join(parts) + f"  ({runs} runs, {tests} tests)"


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
        bench = Setting(corner, files, Path(folder), nominal, input_c)
        print(f"slicer_offset {corner}: slicer input {input_c * 1e15:.2f} fF in the droop of held levels", flush=True)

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
        before, after, steps, disagreeing = [], [], [], []
        for seed, (offsets, slicers, count, tests) in zip(seeds, results):
            print(seed_line(seed, offsets, slicers, count, tests), flush=True)
            for slicer in slicers:
                high = slicer.flip()
                before.append(offsets[slicer.name])
                after.append(slicer.thresholds[slicer.kept()])
                steps.append(slicer.thresholds[high] - slicer.thresholds[high - 1])
            for name, code, value in disagreements(slicers):
                disagreeing.append(abs(value))
                print(f"seed {seed:2d}: {name} at code {code} decides at zero in calibration against its "
                      f"threshold {value * 1e3:+.4f} mV in operation", flush=True)
        values = figures(before, after)
        values["gain"] = float(np.mean(steps)) / nominal
        values["input_c_ff"] = input_c * 1e15
        values["check_disagreements"] = len(disagreeing)
        if disagreeing:
            values["check_disagreement_mv"] = max(disagreeing) * 1e3
    except (spice.SimulationError, bisect.SearchError, CalibrationError, ValueError) as error:
        print(f"slicer_offset failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
