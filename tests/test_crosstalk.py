# ------------------------------------------------------------------------------
# test_crosstalk.py
# Crosstalk measurement against waves with known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxlane import crosstalk
from rxlane.crosstalk import CrosstalkError
from sim import spice

START = 1e-9
STOP  = 3e-9


def square(time, amplitude=0.1, period=250e-12):
    # +-amplitude square wave with 10 ps linear edges
    phase = np.mod(time, period) / period
    ramp = np.clip((np.abs(phase - 0.5) * period - period / 4) / 10e-12, -0.5, 0.5)
    return 0.35 + 2 * amplitude * ramp


def sine(time, amplitude=0.1, period=250e-12):
    return 0.35 + amplitude * np.sin(2 * np.pi * time / period)


def bump(time, centre, height, width=8e-12):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

def test_swing_is_peak_to_peak():
    time = np.arange(0, 4e-9, 1e-12)
    assert crosstalk.swing(time, square(time), START, STOP) == pytest.approx(0.2, abs=1e-6)


def test_swing_ignores_what_lies_outside_the_window():
    time = np.arange(0, 4e-9, 1e-12)
    wave = square(time) + bump(time, 0.5e-9, 0.5) + bump(time, 3.5e-9, -0.5)
    assert crosstalk.swing(time, wave, START, STOP) == pytest.approx(0.2, abs=1e-6)


def test_flat_victim_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(CrosstalkError):
        crosstalk.swing(time, np.full(time.size, 0.35), START, STOP)


# ------------------------------------------------------------------------------
# Peak difference
# ------------------------------------------------------------------------------

def test_peak_difference_takes_the_larger_magnitude_and_its_time():
    # +3 mV at 1.5 ns and -5 mV at 2.5 ns on runs with different time steps
    quiet_time = np.arange(0, 4e-9, 1e-12)
    switching_time = np.arange(0, 4e-9, 0.7e-12)
    quiet = (quiet_time, sine(quiet_time))
    wave = sine(switching_time) + bump(switching_time, 1.5e-9, 3e-3) + bump(switching_time, 2.5e-9, -5e-3)
    peak, at = crosstalk.peak_difference(quiet, (switching_time, wave), START, STOP)
    assert peak == pytest.approx(5e-3, rel=0.02)
    assert at == pytest.approx(2.5e-9, abs=1e-12)


def test_peak_difference_with_the_bumps_swapped():
    time = np.arange(0, 4e-9, 1e-12)
    wave = square(time) + bump(time, 1.5e-9, -5e-3) + bump(time, 2.5e-9, 3e-3)
    peak, at = crosstalk.peak_difference((time, square(time)), (time, wave), START, STOP)
    assert peak == pytest.approx(5e-3, rel=0.02)
    assert at == pytest.approx(1.5e-9, abs=1e-12)


def test_equal_runs_give_zero():
    time = np.arange(0, 4e-9, 1e-12)
    peak, _ = crosstalk.peak_difference((time, square(time)), (time, square(time)), START, STOP)
    assert peak == 0


def test_run_short_of_the_window_fails():
    time = np.arange(0, 4e-9, 1e-12)
    short = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(CrosstalkError):
        crosstalk.peak_difference((time, square(time)), (short, square(short)), START, STOP)


def test_nan_sample_fails():
    time = np.arange(0, 4e-9, 1e-12)
    wave = square(time)
    wave[2000] = np.nan
    with pytest.raises(CrosstalkError):
        crosstalk.peak_difference((time, square(time)), (time, wave), START, STOP)


def test_unequal_lengths_fail():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(CrosstalkError):
        crosstalk.peak_difference((time, square(time)), (time, square(time)[:-5]), START, STOP)


# ------------------------------------------------------------------------------
# Worst phase and percent
# ------------------------------------------------------------------------------

def test_worst_phase_in_both_orders():
    assert crosstalk.worst_phase({0.0: 2e-3, 15.625e-12: 7e-3}) == (15.625e-12, 7e-3)
    assert crosstalk.worst_phase({15.625e-12: 2e-3, 0.0: 7e-3}) == (0.0, 7e-3)


def test_worst_phase_needs_a_finite_entry():
    with pytest.raises(CrosstalkError):
        crosstalk.worst_phase({})
    with pytest.raises(CrosstalkError):
        crosstalk.worst_phase({0.0: 1e-3, 31.25e-12: np.nan})


def test_percent_of_swing():
    assert crosstalk.percent(21.5e-3, 215e-3) == pytest.approx(10.0)
    with pytest.raises(CrosstalkError):
        crosstalk.percent(1e-3, 0.0)


# ------------------------------------------------------------------------------
# Files and set-up
# ------------------------------------------------------------------------------

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(OSError):
        crosstalk.read_data(tmp_path / "data.txt")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 0.35\n 1e-12 nan\n 2e-12 0.36\n")
    with pytest.raises(CrosstalkError):
        crosstalk.read_data(path)
    path.write_text(" 0.0 0.35 0.1\n 1e-12 0.35 0.1\n")
    with pytest.raises((CrosstalkError, spice.SimulationError)):
        crosstalk.read_data(path)
    path.write_text("time v(data)\nabc def\n")
    with pytest.raises(CrosstalkError):
        crosstalk.read_data(path)


def test_outside_signoff_the_bench_refuses(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CrosstalkError):
        crosstalk.setting()


def test_deck_follows_the_corner_parameters():
    deck = crosstalk.deck_text("quiet", "header.spice", "cells.spice", "PWL(0 62.5u)", ["PWL(0 0.35)"] * 2, 1e-9)
    assert deck.startswith("crosstalk quiet\n")
    assert "Vdd vdd 0 {vdd}" in deck and "Vdd_bank vdd_bank 0 {vdd}" in deck
    assert deck.index("Xbank") < deck.index("Xfe")
    assert deck.rstrip().endswith(".end")
