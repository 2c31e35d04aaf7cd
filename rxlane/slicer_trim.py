# ------------------------------------------------------------------------------
# slicer_trim.py
# Thresholds of the four slicers over the trim codes
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sim import bisect, corners, spice, threshold, trim_dac, trim_search
from sim.cpu import cpu_seconds

SEED  = 1
CODES = 128

# bisected codes: the ends and both sides of the longer carries
BISECTED = (0, 1, 3, 7, 15, 31, 63, 64, 95, 111, 126, 127)

# Search order: the three codes that shape the prediction first, and both
# codes of each adjacent pair after them, so the pair's two searches take
# about as many tests.
ORDER = (64, 95, 31, 111, 15, 127, 126, 0, 1, 3, 7, 63)
END_CODES = (0, 64, 127)

# half widths of the first bracket: next to a bisected code, further out,
# and with nothing bisected yet
NEAR_WIDTH  = 0.08e-3
FAR_WIDTH   = 0.3e-3
START_WIDTH = 2e-3

# The DC transfer is referred to the threshold by the coupling ratio taken
# with the clocks low, while a decision sees the slicer input as it starts to
# evaluate. The ratio that the bisections gave lay 1.0 to 1.5 % below it at
# tt, ss and ff, so a move from one or two bisected codes is trusted to 3 %.
RATIO_DOUBT = 0.03

# The bisected thresholds bow away from the DC transfer by up to 0.9 mV, the
# same for the four slicers. On the thresholds of the previous clean-clone CI
# run, a cubic in the transfer through the codes before each one predicted it
# within 0.4 mV once 64, 95 and 31 were known.
BOW_DEGREE = 3


# ------------------------------------------------------------------------------
# Fit and prediction
# ------------------------------------------------------------------------------

def fit(measured, curve):
    """Offset and scale that carry the DC transfer curve onto the bisected thresholds, by least squares."""
    codes = sorted(measured)
    if len(codes) < 2:
        raise ValueError("a fit needs two bisected codes")
    found = np.array([measured[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(found)):
        raise ValueError("a bisected threshold is not finite")
    base = np.asarray(curve, dtype=float)[codes]
    if np.ptp(base) <= 0:
        raise ValueError("the transfer does not move over the bisected codes")
    scale, offset = np.polyfit(base, found, 1)
    return float(offset), float(scale)


def predict(measured, code, curve):
    """Expected threshold at code and the half width of its first bracket.

    The transfer curve gives the shape. With one code bisected it is moved
    onto that code, and with more the move from the nearest one follows a
    polynomial in the transfer through them all, up to a cubic.
    """
    curve = np.asarray(curve, dtype=float)
    if not measured:
        return float(curve[code]), START_WIDTH
    nearest = min(measured, key=lambda known: (abs(known - code), known))
    distance = float(curve[code] - curve[nearest])
    if len(measured) < 3:
        if len(measured) == 2:
            distance *= fit(measured, curve)[1]
        return measured[nearest] + distance, max(NEAR_WIDTH, RATIO_DOUBT * abs(distance))
    codes = sorted(measured)
    shape = np.polyfit(curve[codes], [measured[known] for known in codes], min(len(codes) - 1, BOW_DEGREE))
    move = float(np.polyval(shape, curve[code]) - np.polyval(shape, curve[nearest]))
    width = NEAR_WIDTH if abs(nearest - code) == 1 else FAR_WIDTH
    return measured[nearest] + move, width


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(measured, transfer, vdd, coupling_c, pair=None):
    """Printed figures from the bisected thresholds and the DC transfer of each slicer (volts in, mV out).

    Each slicer's transfer, taken with the four DACs at one code, is fitted
    to its bisected thresholds, which were searched the same way. The fit's
    scale gives the coupling ratio that the decisions see, and its residuals
    the slicer's own drift with code. The threshold at every code is the
    fitted transfer plus the residuals drawn as straight lines between the
    bisected codes, so it passes through every bisected threshold. pair,
    when given, holds a slicer's tap - mid at a code and the next with the
    other DACs at 64, as (slicer, code, lower, upper) in volts, and takes
    the same fit and drift. step_mv is the largest step in magnitude of
    either.

    range_mv is the smaller end of the range over the four slicers, counted
    from zero in the direction the end must lie, so an end on the wrong side
    of zero is negative.
    """
    nominal = threshold.nominal_step(vdd)
    values, together, ends, worst, scales, drifts = {}, {}, [], {}, {}, {}
    for name in threshold.SLICERS:
        found = measured[name]
        for code in (0, CODES - 1):
            if code not in found:
                raise ValueError(f"slicer {name}: code {code} must be bisected")
        base = transfer.thresholds(name, together=True)
        offset, scale = fit(found, base)
        if not scale > 0:
            raise ValueError(f"slicer {name}: thresholds fall as the transfer rises (scale {scale:.4f})")
        codes = sorted(found)
        residuals = {code: found[code] - offset - scale * base[code] for code in codes}
        drift = np.interp(np.arange(CODES), codes, [residuals[code] for code in codes])
        together[name] = offset + scale * base + drift
        scales[name], drifts[name] = scale, drift
        worst[name] = max(residuals.items(), key=lambda item: (abs(item[1]), -item[0]))
        ends += [-found[0], found[CODES - 1]]
        ratio = transfer.ratio[name] / scale
        for code in END_CODES:
            if code in found:
                values[f"{name}_t{code}_mv"] = found[code] * 1e3
        values[f"{name}_gain"] = float(np.mean(np.diff(together[name]))) / nominal
        values[f"{name}_ratio"] = ratio
        values[f"{name}_input_c_ff"] = coupling_c * (1 / ratio - 1) * 1e15
        values[f"{name}_residual_mv"] = abs(worst[name][1]) * 1e3
        values[f"{name}_residual_code"] = worst[name][0]

    steps = {"together": trim_dac.step_figures(together, nominal)}
    if pair:
        name, code, lower, upper = pair
        step = scales[name] * (lower - upper) / transfer.ratio[name] + drifts[name][code + 1] - drifts[name][code]
        steps["pair"] = {"step_mv": abs(step) * 1e3, "step_code": code, "step_slicer": threshold.SLICERS.index(name),
                         "min_step_mv": step * 1e3, "monotonic": int(step > 0)}
    larger = max(steps, key=lambda setting: steps[setting]["step_mv"])
    values["range_mv"] = min(ends) * 1e3
    values["step_mv"] = steps[larger]["step_mv"]
    values["step_code"] = steps[larger]["step_code"]
    values["step_slicer"] = steps[larger]["step_slicer"]
    values["step_together_mv"] = steps["together"]["step_mv"]
    if pair:
        values["step_alone_mv"] = steps["pair"]["step_mv"]
        values["step_alone_code"] = pair[1]
        values["step_alone_slicer"] = threshold.SLICERS.index(pair[0])
    values["min_step_mv"] = min(figure["min_step_mv"] for figure in steps.values())
    values["monotonic"] = min(figure["monotonic"] for figure in steps.values())
    values["residual_mv"] = max(abs(value) for _, value in worst.values()) * 1e3
    if transfer.held_shift:
        values["held_shift_mv"] = max(transfer.held_shift.values()) * 1e3
    values["nominal_step_mv"] = nominal * 1e3
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sweep(corner, files, folder, seed, curves, input_c):
    """Bisected thresholds by slicer and code, every code in one ngspice, each predicted from those before it.

    Each slicer is searched in a run of its own. The droop term raises the
    data node by the level over the coupling time every nanosecond, and a
    high code's threshold rises with that node (section 5.8 of the slicer
    note), so every search keeps its tests within the first nanosecond.
    """
    measured = {name: {} for name in threshold.SLICERS}
    with trim_search.Searches(corner, seed, files, folder, input_c) as searches:
        for code in ORDER:
            for name in threshold.SLICERS:
                guess, width = predict(measured[name], code, curves[name])
                measured[name][code] = searches.search(code, {name: guess}, {name: width})[name]
        tests = sum(searches.tests.values())
    print(f"slicer_trim {corner}: {tests} tests over {len(ORDER)} codes", flush=True)
    return measured


def alone_pair(corner, seed, files, folder, name, code):
    """Tap - mid of one slicer at code and code + 1 with the others at 64, by DC runs."""
    held = {other: trim_dac.HELD_CODE for other in threshold.SLICERS}
    planned = [(f"alone{each:03d}", {**held, name: each}) for each in (code, code + 1)]
    found = trim_dac.measure(corner, seed, files, folder, planned, couple=False, name="dac_alone")
    try:
        lower, upper = (found[f"{label}_tap_{name}"] - found[f"{label}_mid"] for label, _ in planned)
    except KeyError as error:
        raise trim_dac.TransferError(f"the ladder-loading run printed no {error}") from error
    return name, code, lower, upper


def setting(arguments):
    # inside sign-off the corner, its files and the seed come from the environment,
    # and the seed is empty when a row has no samples
    if "SIGNOFF_CORNER" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]),
                (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])),
                int(os.environ.get("SIGNOFF_SEED") or SEED))
    folder = Path(arguments.out or corners.ROOT / "build" / "slicer_trim" / arguments.corner)
    return arguments.corner, folder, threshold.default_files(arguments.corner, folder), SEED


def write_tables(folder, measured, transfer):
    lines = ["# code  " + "  ".join(f"{name}_mv" for name in threshold.SLICERS)]
    for code in BISECTED:
        lines.append(f"{code:5d}  " + "  ".join(f"{measured[name][code] * 1e3:10.4f}" for name in threshold.SLICERS))
    (Path(folder) / "thresholds.txt").write_text("\n".join(lines) + "\n")

    # DC transfer at the clocks-low ratio, relative to code 64
    curves = {name: transfer.thresholds(name, together=True) for name in threshold.SLICERS}
    lines = ["# code  " + "  ".join(f"{name}_mv" for name in curves)]
    for code in range(CODES):
        lines.append(f"{code:5d}  " + "  ".join(f"{curve[code] * 1e3:10.5f}" for curve in curves.values()))
    (Path(folder) / "transfer.txt").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="thresholds of the lane's four slicers over the trim codes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    corner, folder, files, seed = setting(arguments)
    entry = corners.corner(corner)
    coupling_c = threshold.COUPLING_C * entry["params"]["cscale"]
    print(f"slicer_trim {corner}: codes bisected to {bisect.RESOLUTION * 1e3:.2f} mV, four slicers together: "
          + " ".join(str(code) for code in BISECTED), flush=True)
    print("slicer_trim: every code from the DC transfer, fitted to the bisected thresholds", flush=True)
    try:
        transfer = trim_dac.run(corner, seed, files, folder, together=True, alone=())
        curves = {name: transfer.thresholds(name, together=True) for name in threshold.SLICERS}
        input_c = threshold.input_capacitance(corner, files, folder, seed)
        print(f"slicer_trim {corner}: slicer input {input_c * 1e15:.2f} fF in the droop of held levels", flush=True)
        measured = sweep(corner, files, folder, seed, curves, input_c)
        values = figures(measured, transfer, entry["vdd"], coupling_c)

        # ladder-loading check: the largest step again with the other DACs at 64
        pair = alone_pair(corner, seed, files, folder, threshold.SLICERS[values["step_slicer"]], values["step_code"])
        values = figures(measured, transfer, entry["vdd"], coupling_c, pair)
        write_tables(folder, measured, transfer)
    except (spice.SimulationError, bisect.SearchError, ValueError) as error:
        print(f"slicer_trim failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
