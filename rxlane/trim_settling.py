# ------------------------------------------------------------------------------
# trim_settling.py
# Trim code settling after the calibration wait
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from sim import corners, settling_deck, spice, threshold
from sim.cpu import cpu_seconds

FIGURES = ("jump_mv", "residual_mv", "step_mv")


def main():
    parser = argparse.ArgumentParser(description="trim DAC step from code 0 to 64 and the residual after 1.4 us")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    if "SIGNOFF_CORNER" in os.environ:
        corner, folder = os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"])
        files = (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    else:
        corner = arguments.corner
        folder = Path(arguments.out or corners.ROOT / "build" / "r12" / corner)
        files = threshold.default_files(corner, folder)
    try:
        log = spice.run(threshold.compose(settling_deck.body(), 1, files), folder, "r12")
        values = spice.values(log)
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise spice.SimulationError(f"r12 printed no {', '.join(missing)}")
    except spice.SimulationError as error:
        print(f"trim_settling failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    quarter = values["step_mv"] / 4
    for name in FIGURES:
        print(f"{name} = {values[name]:.4f}")
    print(f"margin_mv = {abs(quarter) - values['residual_mv']:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
