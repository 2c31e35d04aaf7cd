# ------------------------------------------------------------------------------
# test_supply.py
# Worst slicer and its peak in the supply deck
# ------------------------------------------------------------------------------

import math

import pytest

from sim import corners, spice

DECK = corners.ROOT / "benches" / "supply.sp"
SLICERS = ["ep", "em", "op", "om"]
COMMON = 3.0
QUALITY = 3
PEAKS = [1e9, 10 ** 9.5, 10 ** 9.8, 1e10]
# The sweep's points are 2.3 % apart, so a peak between two of them reads
# up to 0.25 % low at this quality and its frequency within half a step.
GAIN_TOLERANCE = 3e-3
PEAK_TOLERANCE = 0.012


def deck_controls():
    # the committed deck's own control block, unchanged
    lines = DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    return lines[start:stop + 1]


def resonant_deck(gains, peaks, negative="inn_om"):
    """Each slicer pair carries a series RLC resonance from vdd at its own gain and frequency.

    Both sides of every pair also follow vdd by COMMON, so a side taken alone
    reads more than the pair. The resonance reaches its gain exactly at its
    frequency. negative renames O-'s reference side, to leave it out.
    """
    bank = []
    for name, gain, peak in zip(SLICERS, gains, peaks):
        inductance = 1e-9
        capacitance = 1 / ((2 * math.pi * peak) ** 2 * inductance)
        resistance = 2 * math.pi * peak * inductance / QUALITY
        reference = f"inn_{name}" if name != "om" else negative
        bank += [f"V{name}  vdd   s_{name}  0",
                 f"L{name}  s_{name}  c_{name}  {inductance:g}",
                 f"C{name}  c_{name}  r_{name}  {capacitance:.9e}",
                 f"R{name}  r_{name}  vss  {resistance:.9e}",
                 f"Ec{name} {reference}  vss  vdd  vss  {COMMON}",
                 f"Ep{name} inp_{name}  m_{name}  r_{name}  vss  {gain}",
                 f"Em{name} m_{name}  vss  vdd  vss  {COMMON}"]
    return "\n".join([
        "supply deck on resonators",
        ".subckt known_bank vdd vss",
        *bank,
        ".ends known_bank",
        ".subckt known_frontend vdd vss",
        "Rtia  vdd  tia_out  1k",
        "Rtia2 tia_out vss  1k",
        ".ends known_frontend",
        "Vdd   vdd  0  dc 0.7 ac 1",
        "Rvb   vdd  vb  1k",
        "Rvb2  vb   0   1k",
        "Xbank vdd 0 known_bank",
        "Xfe   vdd 0 known_frontend",
        *deck_controls(),
        ".end",
        "",
    ])


def run(deck, folder):
    return spice.values(spice.run(deck, folder, "supply", minutes=2))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("worst", range(4))
def test_the_worst_slicer_and_its_peak_are_found_wherever_it_sits(tmp_path, worst):
    gains = [0.2, 0.5, 0.3, 0.4]
    gains[worst], gains[1] = gains[1], gains[worst]
    found = run(resonant_deck(gains, PEAKS), tmp_path)
    for name, gain in zip(SLICERS, gains):
        assert found[f"gain_{name}"] == pytest.approx(gain, rel=GAIN_TOLERANCE)
    assert found["gain_vv"] == pytest.approx(0.5, rel=GAIN_TOLERANCE)
    assert found["peak_ghz"] == pytest.approx(PEAKS[worst] / 1e9, rel=PEAK_TOLERANCE)


@pytest.mark.parametrize("order", [(0.9, 0.7), (0.7, 0.9)])
def test_two_close_slicers_in_both_orders(tmp_path, order):
    gains = [order[0], order[1], 0.1, 0.1]
    found = run(resonant_deck(gains, PEAKS), tmp_path)
    assert found["gain_vv"] == pytest.approx(0.9, rel=GAIN_TOLERANCE)
    assert found["peak_ghz"] == pytest.approx(PEAKS[gains.index(0.9)] / 1e9, rel=PEAK_TOLERANCE)


def test_the_operating_point_is_printed(tmp_path):
    found = run(resonant_deck([0.2, 0.5, 0.3, 0.4], PEAKS), tmp_path)
    assert found["tia_out_v"] == pytest.approx(0.35)
    assert found["replica_v"] == pytest.approx(0.35)


def test_the_driven_supply_feeds_front_end_and_bank():
    statements = []
    for line in DECK.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    sources = [line.split() for line in statements if line[0] in "VvIi"]
    driven = [words for words in sources if "ac" in (word.lower() for word in words)]
    assert len(driven) == 1 and driven[0][1] == "vdd"
    instances = {line.split()[0].lower(): line.split() for line in statements if line[0] in "Xx"}
    assert instances["xfe"][-1] == "frontend" and instances["xfe"][5] == "vdd"
    assert instances["xbank"][-1] == "slicer_bank" and instances["xbank"][-3] == "vdd"


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_a_missing_reference_side_stops_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(resonant_deck([0.2, 0.5, 0.3, 0.4], PEAKS, negative="other"), tmp_path)
