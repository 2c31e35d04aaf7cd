# ------------------------------------------------------------------------------
# test_frontend_noise.py
# Noise integration of the front-end deck on resistors
# ------------------------------------------------------------------------------

import math
import re

import pytest

from sim import corners, spice

DECK = corners.ROOT / "benches" / "frontend_noise.sp"
BOLTZMANN = 1.380649e-23
TEMP = 27.0
START, STOP = 1e6, 16e9
MIDBAND = 1e9

RESISTOR = 1e3
POLE = 40e9
CAPACITOR = 1 / (2 * math.pi * RESISTOR * POLE)
SUPPLY, SUPPLY_LOAD = 0.7, 7e3
TIA_GAIN = 0.25


def deck_controls():
    # the committed deck's own options and control block, unchanged
    lines = DECK.read_text().splitlines()
    options = [line for line in lines if line.lower().startswith(".option")]
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    return options, lines[start:stop + 1]


def resistor_deck(reference_noisy=False, reference_signal=0.0, photocurrent_gain=0.8, pair="inp_ep inn_ep"):
    """Photocurrent into R parallel C, standing in for the front end and the bank.

    The data side of the pair is the resistor's node. The reference side is
    another equal R parallel C without light, noiseless unless asked, less a
    share of the data side's signal. Ideal controlled sources keep their own
    noise out, and the names are those that the deck probes.
    """
    options, controls = deck_controls()
    positive, negative = pair.split()
    noisy = "" if reference_noisy else " noisy=0"
    return "\n".join([
        "frontend_noise integration on resistors",
        *options,
        f".temp {TEMP}",
        "",
        ".subckt known_frontend pd data ref vdd vss",
        f"Rmain   pd       vss  {RESISTOR:g}",
        f"Cmain   pd       vss  {CAPACITOR:.6e}",
        f"Etia    tia_out  vss  pd  vss  {TIA_GAIN}",
        "Edata   data     vss  pd  vss  1",
        f"Rrep    rep_in   vss  {RESISTOR:g}{noisy}",
        f"Crep    rep_in   vss  {CAPACITOR:.6e}",
        "Erep    ref      mix  rep_in  vss  1",
        f"Emix    mix      vss  pd  vss  {reference_signal}",
        f"Rload   vdd      vss  {SUPPLY_LOAD:g}",
        ".ends known_frontend",
        "",
        ".subckt known_bank data ref vss",
        f"Ep      {positive}   vss  data  vss  1",
        f"En      {negative}   vss  ref   vss  1",
        ".ends known_bank",
        "",
        f"Vdd     vdd    0  {SUPPLY}",
        "Vpower  power  0  dc 62.5u ac 1.25",
        f"Gpd     0      pd power 0 {photocurrent_gain}",
        "Xbank   data ref 0 known_bank",
        "Xfe     pd data ref vdd 0 known_frontend",
        "",
        *controls,
        ".end",
        "",
    ])


def run(deck, folder):
    return spice.values(spice.run(deck, folder, "noise", minutes=2))


def one_pole(frequency):
    return RESISTOR / math.sqrt(1 + (frequency / POLE) ** 2)


def resistor_noise_power():
    # 4kTR through R parallel C, integrated from START to STOP
    spread = math.atan(STOP / POLE) - math.atan(START / POLE)
    return 4 * BOLTZMANN * (TEMP + 273.15) * RESISTOR * POLE * spread


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_the_deck_holds_the_integration_it_is_tested_for():
    _, controls = deck_controls()
    text = "\n".join(controls)
    assert re.search(r"^noise v\(xbank\.inp_ep, xbank\.inn_ep\) vpower dec \d+ 1meg 16g$", text, re.M)
    assert "let noise_ua = onoise_total/ac1.z_mid_ohm*1e6" in text


def test_one_resistor_gives_its_own_noise_current(tmp_path):
    found = run(resistor_deck(), tmp_path)

    # flat 4kT/R over the band, less about 2.4 % of amplitude for the 40 GHz pole
    flat = math.sqrt(4 * BOLTZMANN * (TEMP + 273.15) / RESISTOR * (STOP - START)) * 1e6
    expected = math.sqrt(resistor_noise_power()) / one_pole(MIDBAND) * 1e6
    assert expected == pytest.approx(flat, rel=0.03)
    assert found["noise_ua"] == pytest.approx(expected, rel=0.01)

    # the other printed figures
    assert found["z_mid_kohm"] == pytest.approx(one_pole(MIDBAND) / 1e3, rel=1e-3)
    assert found["z_tia_kohm"] == pytest.approx(TIA_GAIN * one_pole(MIDBAND) / 1e3, rel=1e-3)
    f3 = POLE * math.sqrt(1 + 2 * (MIDBAND / POLE) ** 2)
    assert found["f3_ghz"] == pytest.approx(f3 / 1e9, rel=0.01)
    assert found["p_frontend_mw"] == pytest.approx(SUPPLY**2 / SUPPLY_LOAD * 1e3, rel=1e-6)


def test_both_sides_of_the_pair_count_with_their_signs(tmp_path):
    # The reference side adds an equal resistor's noise and takes a quarter of
    # the signal away, so the pair carries 0.75 of the transimpedance and
    # 0.75^2 + 1 of one resistor's noise power. Either side alone, or the sum
    # of the two, gives 1.0, 4.1 or 1.3 times one resistor's figure.
    found = run(resistor_deck(reference_noisy=True, reference_signal=0.25), tmp_path)
    one = math.sqrt(resistor_noise_power()) / one_pole(MIDBAND) * 1e6
    assert found["noise_ua"] == pytest.approx(one * math.sqrt(0.75**2 + 1) / 0.75, rel=0.01)
    assert found["z_mid_kohm"] == pytest.approx(0.75 * one_pole(MIDBAND) / 1e3, rel=1e-3)


# ------------------------------------------------------------------------------
# Missing or garbled figures
# ------------------------------------------------------------------------------

def test_a_pair_without_its_reference_node_stops_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(resistor_deck(pair="inp_ep other"), tmp_path)


def test_a_pair_that_never_sees_the_light_prints_no_noise_figure(tmp_path):
    # zero transimpedance must not turn into a small or zero noise figure
    try:
        found = run(resistor_deck(photocurrent_gain=0.0), tmp_path)
    except spice.SimulationError:
        return
    assert "noise_ua" not in found
