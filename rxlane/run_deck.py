# ------------------------------------------------------------------------------
# run_deck.py
# Run one bench deck at one corner
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from rxlane import corners, spice


def compose(deck_path, corner, seed=1, settings=()):
    # title, then header and cells as sign-off supplies them, then the deck body
    title, *body = Path(deck_path).read_text().splitlines()
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    overrides = [f".param {setting}" for setting in settings]
    return "\n".join([title, corners.header(corner, seed), corners.cells_netlist(), *body, *overrides, ".end"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--set", action="append", default=[], help="name=value, a .param after the deck's own")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()

    name = Path(arguments.deck).stem
    folder = Path(arguments.out or corners.ROOT / "build" / "runs" / name / arguments.corner)
    deck = compose(arguments.deck, arguments.corner, arguments.seed, arguments.set)
    try:
        log = spice.run(deck, folder, name)
    except spice.SimulationError as error:
        print(f"run failed: {error}", file=sys.stderr)
        return 1
    for key, value in spice.values(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
