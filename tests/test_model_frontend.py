# ------------------------------------------------------------------------------
# test_model_frontend.py
# TIA equations, nodal front end, bandwidth and R_F choice
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model import frontend
from model.card import read_card

CASES = Path(__file__).resolve().parent / "cases"

# inverter figures per um of the reference's 65 nm kit (its Table 1)
GM, CGS, CGD, CDB, RDS = 1.45e-3, 1.39e-15, 0.37e-15, 0.45e-15, 4.31e3


def reference_tia():
    # C_I = C_D = 200 fF, next stage loads with C_I
    a0 = GM * RDS
    width = 200e-15 / (CGS + CGD * (1 + a0))
    return dict(gm=GM * width, rds=RDS / width, cgs=CGS * width, cgd=CGD * width,
                co=CDB * width + 200e-15, cd=200e-15)


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def test_equation_one_meets_the_references_minimum_noise_point():
    # its minimum-noise TIA: 8 GHz at R_F = 397 Ohm, 330 Ohm of gain, 0.91 uA rms
    tia = reference_tia()
    frequency = np.logspace(8, 11.5, 3000)
    response = frontend.tia_transimpedance(frequency, rf=397, **tia)
    f3 = frontend.bandwidth(frequency, response, reference=1e8)
    assert f3 == pytest.approx(8e9, rel=0.02)
    assert abs(frontend.tia_dc(tia["gm"], tia["rds"], 397)) == pytest.approx(330, rel=0.01)
    _, quality = frontend.tia_poles(rf=397, **tia)
    noise = frontend.tia_noise_current(tia["gm"], 397, 0.75, 300, tia["cd"] + tia["cgs"] + tia["cgd"], f3, quality)
    assert noise == pytest.approx(0.91e-6, rel=0.05)


def test_equation_one_matches_a_nodal_solution():
    tia = reference_tia()
    frequency = np.array([1e8, 3e9, 2e10])
    s = 2j * np.pi * frequency
    rf = 500.0
    # input and output nodes, current into the input
    g = 1 / rf
    matrix = np.zeros((3, 2, 2), dtype=complex)
    matrix[:, 0, 0] = s * (tia["cd"] + tia["cgs"] + tia["cgd"]) + g
    matrix[:, 0, 1] = -s * tia["cgd"] - g
    matrix[:, 1, 0] = tia["gm"] - s * tia["cgd"] - g
    matrix[:, 1, 1] = 1 / tia["rds"] + s * (tia["co"] + tia["cgd"]) + g
    nodal = np.linalg.solve(matrix, np.array([1.0, 0.0])[None, :, None].repeat(3, 0))[:, 1, 0]
    assert frontend.tia_transimpedance(frequency, rf=rf, **tia) == pytest.approx(nodal, rel=1e-9)


def test_rho_of_known_pole_pairs():
    assert frontend.rho(1 / math.sqrt(2)) == pytest.approx(1.0)
    assert frontend.rho(0.5) == pytest.approx(math.sqrt(math.sqrt(2) - 1))
    with pytest.raises(frontend.FrontEndError):
        frontend.rho(0.0)


def test_input_capacitance():
    assert frontend.input_capacitance(1e-15, 0.5e-15, 9) == pytest.approx(6e-15)


# ------------------------------------------------------------------------------
# Bandwidth and R_F
# ------------------------------------------------------------------------------

def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(7, 11, 2000)
    response = 1 / (1 + 1j * frequency / 5e9)
    assert frontend.bandwidth(frequency, response, reference=1e7) == pytest.approx(5e9, rel=0.005)


def test_bandwidth_needs_a_fall_and_finite_values():
    frequency = np.logspace(7, 9, 100)
    with pytest.raises(frontend.FrontEndError):
        frontend.bandwidth(frequency, np.ones(100), reference=1e7)
    response = 1 / (1 + 1j * frequency / 1e8)
    response[5] = np.nan
    with pytest.raises(frontend.FrontEndError):
        frontend.bandwidth(frequency, response, reference=1e7)


def test_choose_rf_of_an_rc_pole():
    capacitance = 100e-15

    def figure(rf):
        return 1 / (2 * math.pi * rf * capacitance)

    assert frontend.choose_rf(figure, 5e9) == pytest.approx(1 / (2 * math.pi * 5e9 * capacitance), abs=0.1)


def test_choose_rf_takes_the_highest_crossing_of_a_dip():
    # wide below 100 Ohm, a dip under the target to 150 Ohm, then an RC pole
    capacitance = 100e-15
    solved = []

    def figure(rf):
        solved.append(rf)
        if rf < 100:
            raise frontend.FrontEndError("no 3 dB point")
        if rf < 150:
            return 1e9
        return 1 / (2 * math.pi * rf * capacitance)

    assert frontend.choose_rf(figure, 5e9) == pytest.approx(1 / (2 * math.pi * 5e9 * capacitance), abs=0.1)
    assert min(solved) > 250


def test_choose_rf_out_of_reach_raises():
    with pytest.raises(frontend.FrontEndError):
        frontend.choose_rf(lambda rf: 1e9, 5e9)
    with pytest.raises(frontend.FrontEndError):
        frontend.choose_rf(lambda rf: 1e12, 5e9)


# ------------------------------------------------------------------------------
# Nodal front end
# ------------------------------------------------------------------------------

def test_front_end_of_the_lane_reads_as_its_simulation():
    # schematic at tt: 3.47 kOhm and 9.32 GHz with 20 fF of load, 0.99 uA rms
    card, _ = read_card(CASES / "inverter_tt.card")
    chain = frontend.FrontEnd(card, 104, 900, 350, frontend.Network(c_load=20e-15))
    figures = frontend.front_end_figures(chain)
    assert figures["z_mid"] == pytest.approx(3.47e3, rel=0.05)
    assert figures["f3"] == pytest.approx(9.32e9, rel=0.15)
    assert figures["noise"] == pytest.approx(0.99e-6, rel=0.1)
    assert chain.supply_current() == pytest.approx(6 * 104 * card.per_fin("current"))


def test_amplifier_gain_rises_with_its_resistor():
    card, _ = read_card(CASES / "inverter_tt.card")
    low = abs(frontend.FrontEnd(card, 104, 900, 300).amplifier_gain([1e9])[0])
    high = abs(frontend.FrontEnd(card, 104, 900, 600).amplifier_gain([1e9])[0])
    assert 2 < low < high < 12


def test_light_raises_the_output():
    card, _ = read_card(CASES / "inverter_tt.card")
    z = frontend.FrontEnd(card, 104, 900, 350).transimpedance([1e9])[0]
    assert z.real > 0


def test_front_end_rejects_a_bad_size():
    card, _ = read_card(CASES / "inverter_tt.card")
    with pytest.raises(frontend.FrontEndError):
        frontend.FrontEnd(card, 0, 900, 350)
    with pytest.raises(frontend.FrontEndError):
        frontend.Network(c_pad=float("nan"))


# ------------------------------------------------------------------------------
# Pulse from a transfer function
# ------------------------------------------------------------------------------

def test_pulse_through_a_single_pole():
    # a 1 V bit of sharp edges through tau: peaks at 1 - exp(-UI/tau) at the bit's end
    ui, tau = 62.5e-12, 20e-12
    time, pulse = frontend.pulse_from_response(lambda f: 1 / (1 + 2j * math.pi * f * tau), ui, 0.5e-12, 1.0,
                                               step=0.25e-12, length=2e-9)
    assert np.interp(ui, time, pulse) == pytest.approx(1 - math.exp(-ui / tau), abs=0.01)
    assert np.interp(ui + 2 * tau, time, pulse) == pytest.approx((1 - math.exp(-ui / tau)) * math.exp(-2), abs=0.01)
    assert abs(np.interp(-0.1e-9, time, pulse)) < 1e-3
