# ------------------------------------------------------------------------------
# slicer_offset.py
# Slicer offsets over mismatch seeds, before and after calibration
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import bisect, corners, spice, threshold

SEEDS = tuple(range(1, 21))

# Seeds are independent, so they run in a few processes of one ngspice thread
# each; the bench would otherwise be the longest in the sign-off run.
WORKERS = 4
ATTEMPTS = 6

# First half widths of 128 and 4 resolution steps, a little narrower, so the
# last halving lands just inside the resolution and not one halving beyond it.
START_WIDTH = 128 * bisect.RESOLUTION * 0.999
AFTER_WIDTH = 4 * bisect.RESOLUTION * 0.999

# threshold step over nominal near code 64, from slicer_trim at tt
GAIN = 1.01


class CalibrationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Calibration search
# ------------------------------------------------------------------------------

def first_zero_code(offset, step):
    """Lowest code whose threshold lies above zero, from the offset at code 64."""
    if not step > 0:
        raise ValueError(f"step {step} is not positive")
    return min(127, max(0, 64 + math.floor(-offset / step) + 1))


def decision(check, name):
    # the first decision that counts at zero input
    if not check.get(name):
        raise CalibrationError(f"slicer {name}: no decision counted in the calibration check")
    return check[name][0]


def calibrate(corner, seed, files, folder, offsets, step):
    """Codes where each slicer's decision on a zero signal turns from 1 to 0, and the thresholds there.

    In calibration the data side is driven from the reference, so the input
    is zero. The code below the picked one must give a 1 and the picked code
    a 0. A slicer that fails either check moves by one code and is checked
    and searched again, and the others keep their result. A slicer whose
    threshold lies within a few hundredths of a millivolt of zero can decide
    either way with the neighbours at other codes, so once it would return
    to a code it left it stays at the higher of the two.

    A slicer that moved up has already been checked at the code below its
    new one, in the picked run before. The below run is left out when no
    pending slicer needs a fresh check, and the last decision at that code
    is used. A slicer that fails its picked check is not searched.
    """
    codes = {name: first_zero_code(offsets[name], step) for name in threshold.SLICERS}
    visited = {name: {codes[name]} for name in threshold.SLICERS}
    locked, settled, known = set(), {}, {}

    def move(name, change):
        target = codes[name] + change
        if target in visited[name]:
            codes[name] = max(target, codes[name])
            locked.add(name)
        else:
            codes[name] = target
            visited[name].add(target)

    for attempt in range(ATTEMPTS):
        pending = [name for name in threshold.SLICERS if name not in settled]
        checked = [name for name in pending if name not in locked and codes[name] > 0]
        below = tuple(max(0, codes[name] - 1) for name in threshold.SLICERS)
        if any((name, codes[name] - 1) not in known for name in checked):
            check = threshold.run_search(folder, f"seed{seed}_below{attempt}", below, corner, seed, files,
                                         {}, {}, cal=True, check_edges=2)["check"]
            known.update(((name, code), check[name][0]) for name, code in zip(threshold.SLICERS, below)
                         if check.get(name))
        else:
            check = {name: [known[name, codes[name] - 1]] for name in checked}
        ready = []
        for name in pending:
            if name in checked and decision(check, name) == 0:
                move(name, -1)
                if name not in locked:
                    continue
            ready.append(name)
        if not ready:
            continue

        predictions = {name: offsets[name] + (codes[name] - 64) * step for name in ready}
        movable = [name for name in ready if name not in locked and codes[name] < 127]
        result = threshold.run_search(folder, f"seed{seed}_picked{attempt}",
                                      tuple(codes[name] for name in threshold.SLICERS), corner, seed, files,
                                      predictions, {name: AFTER_WIDTH for name in ready},
                                      cal=True, check_edges=2, shared=True, movable=movable, guided=True)
        known.update(((name, codes[name]), result["check"][name][0]) for name in threshold.SLICERS
                     if result["check"].get(name))
        for name in ready:
            if name in movable and decision(result["check"], name) == 1:
                move(name, 1)
            else:
                settled[name] = result["thresholds"][name]
        if len(settled) == len(threshold.SLICERS):
            return codes, settled
    raise CalibrationError(f"seed {seed}: no code pair settled after {ATTEMPTS} attempts")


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


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_seed(corner, seed, files, folder, step):
    """Code-64 thresholds, picked codes and trimmed thresholds of one seed."""
    offsets = threshold.run_search(folder, f"seed{seed}_code64", (64, 64, 64, 64), corner, seed, files,
                                   {name: 0.0 for name in threshold.SLICERS},
                                   {name: START_WIDTH for name in threshold.SLICERS}, shared=True,
                                   guided=True)["thresholds"]
    codes, trimmed = calibrate(corner, seed, files, folder, offsets, step)
    return offsets, codes, trimmed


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
    step = threshold.nominal_step(vdd) * GAIN
    before, after = [], []
    print(f"slicer_offset {corner}: thresholds bisected to {bisect.RESOLUTION * 1e3:.2f} mV, "
          f"seeds {arguments.seeds[0]} to {arguments.seeds[1]}", flush=True)
    seeds = range(arguments.seeds[0], arguments.seeds[1] + 1)
    try:
        # the pool is closed before cpu_seconds, so its workers' time is counted
        with ProcessPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
            runs = [pool.submit(run_seed, corner, seed, files, folder, step) for seed in seeds]
            results = [run.result() for run in runs]
        for seed, (offsets, codes, trimmed) in zip(seeds, results):
            before += [offsets[name] for name in threshold.SLICERS]
            after += [trimmed[name] for name in threshold.SLICERS]
            print(f"seed {seed:2d}: " + "  ".join(
                f"{name} {offsets[name] * 1e3:+7.3f} mV, code {codes[name]:3d}, {trimmed[name] * 1e3:+6.3f} mV"
                for name in threshold.SLICERS), flush=True)
        values = figures(before, after)
    except (spice.SimulationError, bisect.SearchError, CalibrationError, ValueError) as error:
        print(f"slicer_offset failed: {error}", file=sys.stderr)
        print(f"cpu_s = {threshold.cpu_seconds():.1f}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {threshold.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
