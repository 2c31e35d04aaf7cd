# ------------------------------------------------------------------------------
# slicer_trim.py
# Thresholds of the lane's four slicers over the trim codes
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import bisect, corners, spice, threshold

SEED = 1
CODES = 128

# first code of each bisected pair, so that each pair gives one step directly
PAIRS = (0, 15, 31, 63, 95, 111, 126)
DRIFT_CODES = (0, 32, 96, 127)
END_CODES = (0, 64, 127)

# half widths of the first bracket: next to a bisected code, and further out
NEAR_WIDTH = 0.08e-3
FAR_WIDTH = 0.3e-3
START_WIDTH = 2e-3


# ------------------------------------------------------------------------------
# Codes and figures
# ------------------------------------------------------------------------------

def bisected_codes():
    return sorted({code for first in PAIRS for code in (first, first + 1)})


def search_order(codes, start=64):
    # outward from the start, so each prediction leans on a nearby result
    return sorted(codes, key=lambda code: (abs(code - start), code))


def fill(measured):
    """Thresholds at every code: the bisected ones, and straight lines between them."""
    codes = sorted(measured)
    if not codes or codes[0] != 0 or codes[-1] != CODES - 1:
        raise ValueError("codes 0 and 127 must be bisected")
    values = np.array([measured[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a bisected threshold is not finite")
    return np.interp(np.arange(CODES), codes, values)


def mean_step(measured):
    codes = np.array(sorted(measured), dtype=float)
    if len(codes) < 2:
        raise ValueError("a step needs two bisected codes")
    values = np.array([measured[code] for code in sorted(measured)])
    return float(np.polyfit(codes, values, 1)[0])


def predict(measured, code, fallback_step):
    """Expected threshold at code: the nearest bisected code moved along a fit of all of them.

    The fit is a parabola once three codes are known, because the ladder
    loading and the slicer input capacitance bend the curve at its ends.
    """
    nearest = min(measured, key=lambda known: (abs(known - code), known))
    width = NEAR_WIDTH if abs(nearest - code) == 1 else FAR_WIDTH
    if len(measured) < 2:
        return measured[nearest] + (code - nearest) * fallback_step, width
    codes = np.array(sorted(measured), dtype=float)
    values = np.array([measured[known] for known in sorted(measured)])
    fit = np.poly1d(np.polyfit(codes, values, min(2, len(codes) - 1)))
    return measured[nearest] + fit(code) - fit(nearest), width


def figures(measured, vdd):
    """Printed figures from the bisected thresholds of each slicer (volts in, mV out).

    range_mv is the smaller end of the range over the four slicers, counted
    from zero in the direction the end must lie, so an end on the wrong side
    of zero is negative. step_mv is the largest step between neighbouring
    codes, over the bisected pairs and the straight lines between them.
    """
    nominal = threshold.nominal_step(vdd)
    values, steps = {}, []
    ends, largest, smallest, pair_steps = [], None, None, []
    for name in threshold.SLICERS:
        found = measured[name]
        curve = fill(found)
        ends += [-curve[0], curve[-1]]
        step = np.diff(curve)
        index = int(np.argmax(step))
        if largest is None or step[index] > largest[0]:
            largest = (step[index], index, name)
        smallest = step.min() if smallest is None else min(smallest, step.min())
        pair_steps += [found[first + 1] - found[first] for first in PAIRS if first in found and first + 1 in found]
        for code in END_CODES:
            values[f"{name}_t{code}_mv"] = curve[code] * 1e3
        for code in DRIFT_CODES:
            ideal = (code - 64) * nominal + curve[64]
            values[f"{name}_drift{code}_mv"] = (curve[code] - ideal) * 1e3
        values[f"{name}_gain"] = mean_step(found) / nominal
    values["range_mv"] = min(ends) * 1e3
    values["step_mv"] = largest[0] * 1e3
    values["step_code"] = largest[1]
    values["step_slicer"] = threshold.SLICERS.index(largest[2])
    values["step_min_mv"] = smallest * 1e3
    values["step_bisected_mv"] = max(pair_steps) * 1e3
    values["nominal_step_mv"] = nominal * 1e3
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def branch(corner, files, folder, seed, codes):
    """Thresholds of the four slicers, together, at codes taken in order, each search from the last results."""
    vdd = corners.corner(corner)["vdd"]
    fallback = threshold.nominal_step(vdd) * 1.01
    measured = {name: {} for name in threshold.SLICERS}
    for code in codes:
        if not measured["ep"]:
            predictions = {name: (code - 64) * fallback for name in threshold.SLICERS}
            widths = {name: START_WIDTH for name in threshold.SLICERS}
        else:
            guesses = {name: predict(measured[name], code, fallback) for name in threshold.SLICERS}
            predictions = {name: guess[0] for name, guess in guesses.items()}
            widths = {name: guess[1] for name, guess in guesses.items()}
        result = threshold.run_search(folder, f"code{code}", (code,) * 4, corner, seed, files, predictions, widths)
        for name in threshold.SLICERS:
            measured[name][code] = result["thresholds"][name]
    return measured


def branches(codes):
    """Four runs of codes: above and below the middle, each split into a near and a far part.

    Each part is searched outward from its own first code, so a far part
    starts from the nominal line with the wide bracket.
    """
    upper = search_order([code for code in codes if code >= 64])
    lower = search_order([code for code in codes if code < 64])
    return [part for half in (upper, lower) for part in (half[:len(half) // 2], half[len(half) // 2:]) if part]


def sweep(corner, files, folder, seed=SEED):
    """Bisected thresholds by slicer and code, four runs side by side."""
    parts = branches(bisected_codes())
    with ProcessPoolExecutor(max_workers=len(parts)) as pool:
        runs = [pool.submit(branch, corner, files, folder, seed, codes) for codes in parts]
        found = [run.result() for run in runs]
    return {name: {code: value for part in found for code, value in part[name].items()} for name in threshold.SLICERS}


def alone(corner, files, folder, measured, code, seed=SEED):
    """E+ swept alone (the others at 64) at code and code + 1, for the ladder-loading check."""
    values = {}
    for each in (code, code + 1):
        prediction = measured["ep"][each]
        result = threshold.run_search(folder, f"alone{each}", (each, 64, 64, 64), corner, seed, files,
                                      {"ep": prediction}, {"ep": FAR_WIDTH})
        values[each] = result["thresholds"]["ep"]
    return values[code + 1] - values[code]


def setting(arguments):
    # inside sign-off, the corner and its files come from the environment
    if "SIGNOFF_CORNER" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]),
                (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])))
    folder = Path(arguments.out or corners.ROOT / "build" / "slicer_trim" / arguments.corner)
    return arguments.corner, folder, threshold.default_files(arguments.corner, folder)


def write_table(path, measured):
    lines = ["# code  " + "  ".join(f"{name}_mv" for name in threshold.SLICERS)]
    for code in bisected_codes():
        lines.append(f"{code:5d}  " + "  ".join(f"{measured[name][code] * 1e3:10.4f}" for name in threshold.SLICERS))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="thresholds of the lane's four slicers over the trim codes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    corner, folder, files = setting(arguments)
    vdd = corners.corner(corner)["vdd"]
    print(f"slicer_trim {corner}: codes bisected to {bisect.RESOLUTION * 1e3:.2f} mV, four slicers together: "
          + " ".join(str(code) for code in bisected_codes()), flush=True)
    print("slicer_trim: the thresholds between bisected codes lie on straight lines between them", flush=True)
    try:
        measured = sweep(corner, files, folder)
        values = figures(measured, vdd)
        code = int(values["step_code"])
        first = max(pair for pair in PAIRS if pair <= code)
        values["step_alone_code"] = first
        values["step_alone_mv"] = alone(corner, files, folder, measured, first) * 1e3
        values["step_together_mv"] = (measured["ep"][first + 1] - measured["ep"][first]) * 1e3
    except (spice.SimulationError, bisect.SearchError, ValueError) as error:
        print(f"slicer_trim failed: {error}", file=sys.stderr)
        print(f"cpu_s = {threshold.cpu_seconds():.1f}")
        return 1
    write_table(folder / "thresholds.txt", measured)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {threshold.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
