# ------------------------------------------------------------------------------
# dac_transfer.py
# Trim DAC outputs at every code against the threshold
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from sim import corners, spice, threshold, trim_dac
from sim.cpu import cpu_seconds
from sim.trim_dac import CODES, HELD_CODE, SLICERS

SEED = 1


def setting(arguments):
    # inside sign-off the corner, its files and the seed come from the environment,
    # and the seed is empty when a row has no samples
    if "SIGNOFF_CORNER" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]),
                (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])),
                int(os.environ.get("SIGNOFF_SEED") or SEED))
    folder = Path(arguments.out or corners.ROOT / "build" / "dac_transfer" / arguments.corner)
    return arguments.corner, folder, threshold.default_files(arguments.corner, folder), SEED


def write_table(path, transfer):
    lines = ["# code  " + "  ".join(f"{name}_tap_v  {name}_mid_v  {name}_threshold_mv" for name in SLICERS)]
    curves = {name: transfer.thresholds(name) for name in SLICERS}
    for code in range(CODES):
        lines.append(f"{code:5d}  " + "  ".join(
            f"{transfer.taps[name][code]:.10f}  {transfer.mids[name][code]:.10f}  {curves[name][code] * 1e3:10.5f}"
            for name in SLICERS))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="trim DAC outputs at every code, referred to the threshold")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    corner, folder, files, seed = setting(arguments)
    vdd = corners.corner(corner)["vdd"]
    print(f"dac_transfer {corner}: each DAC at every code with the others at {HELD_CODE}, seed {seed}", flush=True)
    try:
        transfer = trim_dac.run(corner, seed, files, folder)
        values = trim_dac.figures(transfer, vdd)
        write_table(Path(folder) / "dac_transfer.txt", transfer)
    except (spice.SimulationError, trim_dac.TransferError, KeyError) as error:
        print(f"dac_transfer failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
