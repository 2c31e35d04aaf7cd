# ------------------------------------------------------------------------------
# stimulus.py
# PWL sources for the optical input and aggressor pads
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

UI               = 62.5e-12
RESPONSIVITY     = 0.8
EXTINCTION_RATIO = 4.0
AGGRESSOR_SWING  = 30e-3
AGGRESSOR_EDGE   = 15e-12
LEAD_IN          = 0.5e-9
POINTS_PER_LINE  = 6

# The VCSEL and fibre model carries the optical bandwidth, so the optical edge
# is kept short. A 10 ps ramp adds only 0.1 dB of loss at 8 GHz.
OPTICAL_EDGE     = 10e-12


class Pwl(NamedTuple):
    text: str
    bits: np.ndarray
    times: np.ndarray

    # the source value goes straight into a deck line, as in f"Vpower power 0 {pwl}"
    def __str__(self):
        return self.text


def optical_levels(swing=60e-6, responsivity=RESPONSIVITY, extinction_ratio=EXTINCTION_RATIO):
    # 6 dB extinction is taken as a ratio of 4, so 60 uApp gives 25 uW and 100 uW
    if not swing > 0 or not responsivity > 0 or not extinction_ratio > 1:
        raise ValueError("swing and responsivity must be positive and the extinction ratio above 1")
    span = swing / responsivity
    low = span / (extinction_ratio - 1)
    return low, low + span


def optical_pwl(bits, swing=60e-6, lead_in=LEAD_IN, start="average", edge=OPTICAL_EDGE, ui=UI,
                responsivity=RESPONSIVITY, extinction_ratio=EXTINCTION_RATIO):
    low, high = optical_levels(swing, responsivity, extinction_ratio)
    initial = {"average": (low + high) / 2, "zero": low, "one": high}
    if start not in initial:
        raise ValueError(f"lead-in level {start!r} is not one of {sorted(initial)}")
    return nrz_pwl(bits, low, high, lead_in, initial[start], edge, ui)


def aggressor_pwl(bits, level, lead_in=LEAD_IN, swing=AGGRESSOR_SWING, edge=AGGRESSOR_EDGE, ui=UI, skew=0.0):
    # skew moves the aggressor's bit edges against the victim's, lead-in included
    return nrz_pwl(bits, level - swing / 2, level + swing / 2, lead_in + skew, level, edge, ui)


def dc_pwl(level):
    return f"PWL(0 {level:.6g})"


def nrz_pwl(bits, low, high, first_bit_time, initial, edge, ui=UI):
    # linear 0 to 100 % edges centred on the bit boundaries, so each bit's
    # start time is the middle of its leading edge
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("the bit list must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bit list holds values other than 0 and 1")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge:g} s must be positive and shorter than the UI")
    if not first_bit_time > edge / 2:
        raise ValueError("a lead-in must be longer than half an edge")

    bits = bits.astype(np.int8)
    levels = np.where(bits == 1, high, low)
    times = first_bit_time + ui * np.arange(bits.size)
    points = [(0.0, initial)]
    previous = initial
    for time, level in zip(times, levels):
        if level != previous:
            points += [(time - edge / 2, previous), (time + edge / 2, level)]
            previous = level
    points.append((times[-1] + ui, previous))
    return Pwl(pwl_text(points), bits, times)


def pwl_text(points):
    pairs = [f"{time * 1e12:.3f}p {value:.6g}" for time, value in points]
    lines = ["+ " + "  ".join(pairs[index:index + POINTS_PER_LINE]) for index in range(0, len(pairs), POINTS_PER_LINE)]
    return "PWL(\n" + "\n".join(lines) + " )"
