# ------------------------------------------------------------------------------
# trim_sweep.py
# Threshold of one slicer over every trim code
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rxlane import corners, spice
from rxlane import threshold as measure

CODES = range(128)
OTHERS = 64
START = 20e-12
LEAD = 2


def bias_of(corner):
    return corners.corner(corner)["vdd"] / 2


def droop_time(corner):
    # data-side Cs against Rs plus the ladder, driver and gate resistance
    params = corners.corner(corner)["params"]
    return 0.5e-12 * params["cscale"] * (200e3 * params["rscale"] + 1.5e3)


def data_pwl(corner, low, high, cycles):
    """Source points that hold a ramp from low to high at the slicer input.

    The step and ramp are raised by their own droop through the AC coupling,
    so the input ramps at a steady rate even for a step of 180 mV.
    """
    bias, tau = bias_of(corner), droop_time(corner)
    span = (cycles + LEAD) * measure.PERIOD
    end = high + (high - low) * LEAD / cycles
    points = [(0.0, bias), (START, bias + low), (START + span, bias + end + 0.5 * (low + end) * span / tau)]
    return "[ " + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + " ]", START + span


def session_deck(corner, slicer, plan, others=OTHERS):
    """One ngspice session: an operating point and a ramp for each (code, low, high, cycles)."""
    vdd = corners.corner(corner)["vdd"]
    codes = {name: others for name in measure.SLICERS}
    codes[slicer] = plan[0][0]
    first, _ = data_pwl(corner, *plan[0][1:])
    source = "pwl(" + first.strip("[] ") + ")"
    lines = ["slicer threshold over the trim codes"]
    lines += measure.bank_netlist(codes, source)
    lines += ["", ".control"]
    probes = measure.probes()
    for index, (code, low, high, cycles) in enumerate(plan):
        for bit, value in enumerate(measure.code_bits(code)):
            lines.append(f"alter v{slicer}{bit} {vdd if value else 0}")
        values, stop = data_pwl(corner, low, high, cycles)
        lines.append(f"alter @vdata[pwl] = {values}")
        lines.append(f"tran 1p {stop + measure.PERIOD:.6g}")
        lines.append(f"wrdata run{index}.txt {probes}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_session(corner, seed, slicer, plan, folder):
    folder = Path(folder).resolve()
    body = session_deck(corner, slicer, plan)
    spice.run(measure.compose(body, corner, seed), folder, "sweep", minutes=120)
    vdd = corners.corner(corner)["vdd"]
    results = []
    for index, (code, low, high, cycles) in enumerate(plan):
        time, data = spice.read_wrdata(folder / f"run{index}.txt", len(measure.COLUMNS))
        waves = {name: data[:, column] for column, name in enumerate(measure.COLUMNS)}
        clock, decision = waves[measure.CLOCK_OF[slicer]], waves[f"{slicer}_q"]

        # the ramp as the source meant it, to place later windows
        _, stop = data_pwl(corner, low, high, cycles)
        end = high + (high - low) * LEAD / cycles
        meant = low + (end - low) * (time - START) / (stop - START)
        entry = {"code": code, "tap": waves[f"tap_{slicer}"][0] - waves["mid"][0]}
        try:
            entry["mid"] = measure.slicer_threshold(time, waves, slicer, vdd, "mid")
            entry["inn"] = measure.slicer_threshold(time, waves, slicer, vdd, "inn")
            entry["source"] = measure.threshold(*measure.sample(time, clock, decision, meant, vdd / 2))
        except measure.ThresholdError as error:
            entry["error"] = str(error)
        results.append(entry)
    return results


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(corner, seed, slicer, folder, codes=CODES, coarse_only=False,
          coarse_codes=(0, 16, 32, 48, 64, 80, 96, 112, 127),
          coarse_half=16e-3, coarse_cycles=64, fine_half=1.6e-3, fine_cycles=16):
    folder = Path(folder)
    codes = list(codes)
    step = corners.corner(corner)["vdd"] / 250

    # coarse ramps around the nominal tap
    plan = [(code, (code - 64) * step - coarse_half, (code - 64) * step + coarse_half, coarse_cycles)
            for code in coarse_codes]
    coarse = run_session(corner, seed, slicer, plan, folder / "coarse")
    failed = [entry for entry in coarse if "error" in entry]
    if failed:
        raise measure.ThresholdError(f"coarse ramp found no clean transition at code {failed[0]['code']}: "
                                     f"{failed[0]['error']}")
    if coarse_only:
        return coarse

    # in source terms the threshold moves smoothly with the code, because the
    # slicer's own offset follows its common mode slowly
    known = np.array([entry["code"] for entry in coarse])
    source = np.array([entry["source"] for entry in coarse])
    predicted = {code: float(np.interp(code, known, source)) for code in codes}

    # fine ramps, widened and repeated where the transition fell outside
    results, pending, half = {}, codes, fine_half
    for attempt in range(3):
        plan = [(code, predicted[code] - half, predicted[code] + half, fine_cycles) for code in pending]
        for entry in run_session(corner, seed, slicer, plan, folder / f"fine{attempt}"):
            if "error" not in entry:
                results[entry["code"]] = entry
        pending = [code for code in codes if code not in results]
        if not pending:
            break
        half *= 4
    if pending:
        raise measure.ThresholdError(f"no clean transition at codes {pending}")
    return [results[code] for code in codes]


def figures(results):
    """Figures of a sweep. Steps need adjacent codes, ends need codes 0 and 127."""
    found = {entry["code"]: entry["mid"] * 1e3 for entry in results}
    steps = [found[code + 1] - found[code] for code in sorted(found) if code + 1 in found]
    values = {}
    if steps:
        values.update(step_mv=max(steps), step_min_mv=min(steps))

    # mean step over eight codes, which divides the ramp quantization by eight
    spans = [(found[code + 8] - found[code]) / 8 for code in sorted(found) if code + 8 in found]
    if spans:
        values["step_mean8_mv"] = max(spans)
    if 127 in found:
        values["end_pos_mv"] = found[127]
    if 0 in found:
        values["end_neg_mv"] = found[0]
    if 0 in found and 127 in found:
        values["range_mv"] = min(abs(found[127]), abs(found[0]))
    if 64 in found:
        values.update(offset_mv=abs(found[64]), offset_signed_mv=found[64])
    return values


def main():
    parser = argparse.ArgumentParser(description="threshold of one slicer over all 128 trim codes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--slicer", default="ep", choices=measure.SLICERS)
    parser.add_argument("--codes", type=int, nargs=2, default=(0, 127), metavar=("FIRST", "LAST"))
    parser.add_argument("--coarse-only", action="store_true", help="nine codes at 0.5 mV per cycle")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.out or corners.ROOT / "build" / "runs" / "trim_sweep" / arguments.corner)
    try:
        results = sweep(arguments.corner, arguments.seed, arguments.slicer, folder,
                        range(arguments.codes[0], arguments.codes[1] + 1), arguments.coarse_only)
    except (spice.SimulationError, measure.ThresholdError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    table = folder / "thresholds.txt"
    with open(table, "w") as handle:
        handle.write("# code  threshold_to_mid_mv  threshold_to_inn_mv  tap_to_mid_mv\n")
        for entry in results:
            handle.write(f"{entry['code']:4d}  {entry['mid'] * 1e3:10.4f}  {entry['inn'] * 1e3:10.4f}  "
                         f"{entry['tap'] * 1e3:10.4f}\n")
    for name, value in figures(results).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
