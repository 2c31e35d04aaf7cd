# ------------------------------------------------------------------------------
# test_model_blocks.py
# Block-run figures, response windows and the lane's model eye
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import blocks, eyes
from sim import prbs, slice_deck
from sim.corners import ROOT

UI = slice_deck.UI


# ------------------------------------------------------------------------------
# Figures read from a log
# ------------------------------------------------------------------------------

def test_a_missing_or_non_finite_figure_stops_the_model_by_name():
    with pytest.raises(blocks.BlockError, match="z_mid is missing"):
        blocks._figure({"f3": 1e9}, "z_mid", "front-end AC run")
    with pytest.raises(blocks.BlockError, match="noise_a = nan"):
        blocks._figure({"noise_a": math.nan}, "noise_a", "front-end AC run")
    assert blocks._figure({"f3": 5e9}, "f3", "run") == 5e9


def test_width_parameters_reach_the_front_end_instance():
    text = blocks._frontend_parameters({"fins": 125, "rf_tia": 1012.345, "rf_ch": 300.0})
    assert text == "fins=125 rf_tia=1012.35 rf_ch=300"
    lines = slice_deck.analog_slice(text, frontend_supply="vdd_fe", sense=True)
    assert any(line.startswith("Xfe pad data_fe ref vb vdd_fe vss frontend fins=125") for line in lines)
    assert "Vsense data_fe data 0" in lines
    # the lane's own operating-point deck keeps the plain instance
    assert "Xfe pad data ref vb vdd vss frontend" in slice_deck.analog_slice()


# ------------------------------------------------------------------------------
# Response windows
# ------------------------------------------------------------------------------

def test_window_takes_the_level_ahead_of_the_bit_away():
    time = np.arange(0.0, 4e-9, 1e-12)
    start = 1e-9
    signal = 0.3 + 0.1 * np.exp(-np.clip(time - start - 50e-12, 0, None) / 30e-12) * (time > start + 50e-12)
    grid, response = blocks.window(time, signal, start)
    assert grid[0] == pytest.approx(-blocks.BEFORE)
    assert np.interp(-1e-12, grid, response) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(51e-12, grid, response) == pytest.approx(0.1 * math.exp(-1 / 30), abs=1e-3)


def test_both_aggressor_pads_couple_alike():
    # the pulse runs drive the first pad alone and take its response for both
    lines = (ROOT / "channel" / "pd_package.sp").read_text().splitlines()
    elements = {fields[0]: fields[1:] for fields in map(str.split, lines) if fields and fields[0][0] in "LRCK"}
    for first in ("La1", "Ra1", "Ca1", "Cx1"):
        second = first.replace("1", "2")
        assert elements[second] == [field.replace("1", "2") if field[0] == "a" else field for field in elements[first]]
    assert elements["K1"] == ["Lv", "La1", "0.05"] and elements["K2"] == ["Lv", "La2", "0.05"]


# ------------------------------------------------------------------------------
# Model eye of the lane bench
# ------------------------------------------------------------------------------

def staircase(time, cursors, delay=90e-12):
    response = np.zeros_like(time)
    for index, value in cursors.items():
        response += value * np.clip(1 - np.abs(time - delay - index * UI) / UI, 0, None)
    return response


def test_model_eye_adds_the_aggressors_on_their_own_patterns():
    grid = np.arange(-4 * UI, 36 * UI, 0.5e-12)
    victim = staircase(grid, {-1: 0.005, 0: 0.150, 1: 0.040})
    quiet = np.zeros_like(grid)
    count = slice_deck.WARMUP_BITS + slice_deck.COUNTED_BITS
    bits = prbs.prbs7(count)
    aggressors = (prbs.prbs9(count, 0x0F3), prbs.prbs15(count, 0x1D2B))
    time = np.arange(0.0, slice_deck.LEAD_IN + count * UI + 2e-9, 0.5e-12)

    alone = {"pulses": {"victim": (grid, victim), "aggressors": [(grid, quiet), (grid, quiet)]}}
    assert eyes.model_eye(alone, bits, aggressors, time)["height"] == pytest.approx(0.145, abs=1e-3)

    # 10 mV edge lobes on the victim's samples spread it by 20 mV; the fitted
    # h1 takes up a little of the aggressor's pattern as well
    lobe = staircase(grid, {0: 0.01}, delay=90e-12) - staircase(grid, {0: 0.01}, delay=90e-12 + UI)
    coupled = {"pulses": {"victim": (grid, victim), "aggressors": [(grid, lobe), (grid, quiet)]}}
    closed = eyes.model_eye(coupled, bits, aggressors, time)["height"]
    assert closed == pytest.approx(0.145 - 0.020, abs=0.003)


def test_plots_need_exactly_one_model_record(tmp_path):
    from model import plots

    with pytest.raises(FileNotFoundError):
        plots.find_record(tmp_path)
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "model.json").write_text("{}")
    with pytest.raises(FileExistsError):
        plots.find_record(tmp_path)
