# ------------------------------------------------------------------------------
# demux_stimulus.py
# Decision stream sources of the demux_tran deck
# ------------------------------------------------------------------------------

import argparse
import re
import sys

import numpy as np

from sim import corners, prbs

DECK = corners.ROOT / "benches" / "demux_tran.sp"

# ------------------------------------------------------------------------------
# Timing, in ps
# ------------------------------------------------------------------------------

FIRST_CK_EDGE = 107.5
CK_PERIOD     = 125.0
ODD_DELAY     = 62.5
CHANGE        = 45.0
REOPEN        = 130.0
EDGE          = 15.0
BIT_PAIRS     = 176
LINE_WIDTH    = 78

SOURCES = [("Ve  e_src ", 0, True), ("Veb eb_src", 0, False), ("Vo  o_src ", 1, True), ("Vob ob_src", 1, False)]
BLOCK = re.compile(r"^Ve  e_src .*?^Vob ob_src .*?^\+ \) td=\{ck_delay\}$", re.M | re.S)


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------

def pattern(count):
    # PRBS7 with its all-ones seed sent first
    return np.concatenate([np.ones(7, dtype=np.int8), prbs.prbs7(count - 7)])


def stream_points(bits, first_edge, true=True):
    # Each bit shows 45 ps after its ck edge and its inverse from 130 ps, which
    # stands for the D latch reopening; edges are centred on those times.
    level = int(bits[0]) if true else 1 - int(bits[0])
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        edge = first_edge + index * CK_PERIOD
        bit = int(bit) if true else 1 - int(bit)
        for time, value in ((edge + CHANGE, bit), (edge + REOPEN, 1 - bit)):
            if value != level:
                points += [(time - EDGE / 2, level), (time + EDGE / 2, value)]
                level = value
    return points


def pwl_lines(points):
    words = [f"{time:.1f}p {'{vdd}' if value else '0'}" for time, value in points]
    lines, line = [], "+"
    for word in words:
        if len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def sources():
    bits = pattern(2 * BIT_PAIRS)
    blocks = []
    for name, phase, true in SOURCES:
        points = stream_points(bits[phase::2], FIRST_CK_EDGE + phase * ODD_DELAY, true)
        blocks.append("\n".join([f"{name} 0 pwl(", *pwl_lines(points), "+ ) td={ck_delay}"]))
    return "\n".join(blocks)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def rewrite(text):
    found = BLOCK.findall(text)
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} stream source blocks, not one")
    return BLOCK.sub(lambda match: sources(), text)


def main():
    parser = argparse.ArgumentParser(description="write the decision stream sources of demux_tran")
    parser.add_argument("--check", action="store_true", help="fail if the deck differs, write nothing")
    arguments = parser.parse_args()
    text = DECK.read_text()
    new = rewrite(text)
    if arguments.check:
        if new != text:
            print(f"{DECK.name}: stream sources differ from those of rxlane.demux_stimulus", file=sys.stderr)
            return 1
        return 0
    DECK.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
