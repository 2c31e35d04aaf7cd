# ------------------------------------------------------------------------------
# test_model_slice.py
# Bit-level slice model: thresholds, DFE, noise and parameters
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model import slice as slice_model
from sim import prbs

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def flat(victim=None, noise_ua=0.0, offsets=None, **changes):
    parameters = {"corner": "tt", "vdd": 0.7, "ui": 62.5e-12,
                  "victim": victim or [0.0] * 16, "aggressors": [[0.0] * 16, [0.0] * 16],
                  "z_mid": 3000.0, "step": 2.7e-3,
                  "offsets": offsets or {"ep": 0.0, "em": 0.0, "op": 0.0, "om": 0.0},
                  "tau": 125e-9, "noise_ua": noise_ua, "pause_ps": 746.0, "seed": 3}
    parameters.update(changes)
    return parameters


def bits_of(word):
    return [(word >> bit) & 1 for bit in range(8)]


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_threshold_at_a_code():
    model = slice_model.Slice(flat(offsets={"ep": 5e-3, "em": -4e-3, "op": 0.0, "om": 1e-3}))
    assert model.threshold_of("ep", 70) == pytest.approx(5e-3 + 6 * 2.7e-3)
    assert model.threshold_of("em", 0) == pytest.approx(-4e-3 - 64 * 2.7e-3)
    assert model.threshold_of("om", 64) == pytest.approx(1e-3)


def test_code_step_settles_with_tau_from_where_it_stood():
    model = slice_model.Slice(flat())
    model.set_codes(0.0, (0, 64, 64, 64))
    start, target = 0.0, -64 * 2.7e-3
    assert model.thresholds(125e-9)[0] == pytest.approx(target + (start - target) * math.exp(-1))

    # a second change half way starts from the level reached, not from the old target
    reached = model.thresholds(125e-9)[0]
    model.set_codes(125e-9, (64, 64, 64, 64))
    assert model.thresholds(250e-9)[0] == pytest.approx(reached * math.exp(-1))
    assert model.thresholds(1.0)[0] == 0.0


def test_settling_tau_from_jump_and_residual():
    assert slice_model.settling_tau(-165.0, 0.0349) == pytest.approx(1.4e-6 / math.log(165.0 / 0.0349))
    with pytest.raises(slice_model.SliceError):
        slice_model.settling_tau(165.0, 0.0)
    with pytest.raises(slice_model.SliceError):
        slice_model.settling_tau(0.01, 0.02)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_previous_decided_bit_selects_the_slicer():
    # zero input: E+ decides 0, E- 1, O+ 1, O- 0, so from a previous 0 the
    # bits run 1 1 0 0 and repeat
    model = slice_model.Slice(flat())
    model.set_codes(0.0, (70, 60, 60, 70))
    word = model.byte(1e-3, (70, 60, 60, 70), 0)
    assert bits_of(word) == [1, 1, 0, 0, 1, 1, 0, 0]
    assert model.previous == 0


def test_clean_data_is_decoded_at_the_ideal_codes():
    victim = [0.0] * 16
    victim[3], victim[4], victim[5] = 0.10, 0.04, 0.005
    model = slice_model.Slice(flat(victim=victim, noise_ua=0.5))
    codes = tuple(model.ideal_codes()[name] for name in slice_model.SLICERS)
    model.set_codes(-1e-3, codes)
    received = []
    for cycle in range(64):
        received += bits_of(model.byte(cycle * 500e-12, codes, 0))
    assert received == [model.sent(index) for index in range(len(received))]


def test_ideal_codes_known_answer():
    victim = [0.0] * 16
    victim[3], victim[4] = 0.10, 0.04
    model = slice_model.Slice(flat(victim=victim, step=1e-3))
    mean = 64 / 127
    plus, minus = 0.10 * (0.5 - mean) + 0.04 * (1 - mean), 0.10 * (0.5 - mean) - 0.04 * mean
    assert model.ideal_thresholds()["ep"] == pytest.approx(plus)
    assert model.ideal_codes() == {"ep": 64 + round(plus / 1e-3), "em": 64 + round(minus / 1e-3),
                                   "op": 64 + round(plus / 1e-3), "om": 64 + round(minus / 1e-3)}


def test_noise_rms():
    model = slice_model.Slice(flat(noise_ua=1.5, z_mid=3000.0))
    model.byte(0.0, (64,) * 4, 1)
    assert np.std(model.noise) == pytest.approx(4.5e-3, rel=0.02)

    # at a threshold one sigma up, about 16 % ones
    ones = 0
    codes = (64 + 5, 64 + 5, 64, 64)
    model = slice_model.Slice(flat(noise_ua=1.5, step=0.9e-3, offsets={"ep": 0.0, "em": 0.0, "op": -1.0, "om": -1.0}))
    model.set_codes(0.0, codes)
    for cycle in range(2000):
        ones += sum(bits_of(model.byte(cycle * 500e-12 + 1e-3, codes, 1))[0::2])
    assert ones / 8000 == pytest.approx(0.1587, abs=0.015)


def test_calibration_drops_data_and_aggressors():
    victim = [0.0] * 16
    victim[3] = 0.2
    model = slice_model.Slice(flat(victim=victim, aggressors=[[0.05] * 16, [0.05] * 16],
                                   offsets={"ep": -1e-3, "em": -1e-3, "op": 1e-3, "om": 1e-3}))
    words = {model.byte(cycle * 500e-12, (64,) * 4, 1) for cycle in range(50)}
    assert words == {0b01010101}


def test_pause_skips_whole_bit_pairs():
    model = slice_model.Slice(flat())
    model.byte(0.0, (64,) * 4, 0)
    assert model.pause() == 746.0
    # 746 ps low against 250 ps: 496 ps, four bit pairs
    assert model.position == 16
    model = slice_model.Slice(flat(pause_ps=1000.0))
    model.pause()
    assert model.position == 12


def test_pause_run_takes_the_divider_deck_cut_to_one_request():
    deck = slice_model.DIVIDER_DECK.read_text()
    for line in slice_model.PAUSE_CUTS:
        assert deck.count(line) == 1


def test_pause_run_sets_its_own_analysis_line(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return "next_rise = 2.79e-09\npause_ps_0 = 745.8\n"

    monkeypatch.setattr(slice_model.spice, "run", run)
    assert slice_model.pause_run("tt", tmp_path / "run") == 745.8
    analysis = [line for line in decks[0].splitlines() if line.startswith(".tran")]
    assert analysis == [slice_model.PAUSE_TRAN]
    assert "while request lt 1" in decks[0]


def test_pause_run_refuses_a_walk_cut_short(tmp_path, monkeypatch):
    # a restart beyond the run's end fails its meas and ends the walk early
    monkeypatch.setattr(slice_model.spice, "run", lambda deck, folder, name: "next_rise = 1.29e-09\npause_ps_0 = 254\n")
    with pytest.raises(slice_model.SliceError, match="walk ended"):
        slice_model.pause_run("tt", tmp_path / "run")


def test_pause_run_refuses_a_deck_without_its_cut(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text(slice_model.DIVIDER_DECK.read_text().replace("while request lt 8", "while request lt 4"))
    monkeypatch.setattr(slice_model, "DIVIDER_DECK", deck)
    with pytest.raises(slice_model.SliceError, match="while request lt 8"):
        slice_model.pause_run("tt", tmp_path / "run")


def test_injected_errors_flip_the_output_only():
    victim = [0.0] * 16
    victim[3], victim[4] = 0.10, 0.04
    model = slice_model.Slice(flat(victim=victim))
    codes = tuple(model.ideal_codes()[name] for name in slice_model.SLICERS)
    model.set_codes(-1e-3, codes)
    model.inject([3, 8, 9])
    received = []
    for cycle in range(4):
        received += bits_of(model.byte(cycle * 500e-12, codes, 0))
    sent = [model.sent(index) for index in range(32)]
    assert [index for index in range(32) if received[index] != sent[index]] == [3, 8, 9]


def test_aggressor_terms_are_their_own_prbs():
    aggressor = [0.0] * 16
    aggressor[3] = 0.01
    model = slice_model.Slice(flat(aggressors=[aggressor, [0.0] * 16]))
    first, _ = prbs.aggressor_patterns(511)
    assert model.first[:20] == pytest.approx(list(0.01 * (first[:20] - first.mean())))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"tau": None}, {"tau": "125n"}, {"tau": -1.0}, {"step": float("nan")}, {"victim": [0.0] * 15},
    {"offsets": {"ep": 0.0, "em": 0.0, "op": 0.0}}, {"aggressors": [[0.0] * 16]}, {"seed": 1.5},
    {"corner": ""}, {"noise_ua": -0.1}, {"tua": 1.0}])
def test_garbled_or_missing_parameter_raises(change):
    parameters = flat()
    for name, value in change.items():
        if value is None:
            del parameters[name]
        else:
            parameters[name] = value
    with pytest.raises(slice_model.SliceError):
        slice_model.Slice(parameters)


def test_codes_out_of_range_raise():
    model = slice_model.Slice(flat())
    with pytest.raises(slice_model.SliceError):
        model.byte(0.0, (64, 64, 64, 128), 0)


def test_written_file_names_its_generator_and_loads(tmp_path):
    path = tmp_path / "slice.json"
    slice_model.write(path, flat(), "python3 -m model.slice --corner tt --out slice.json")
    assert "generated by `python3 -m model.slice" in "\n".join(path.read_text().splitlines()[:2])
    assert slice_model.load(path)["tau"] == 125e-9
    path.write_text("{")
    with pytest.raises(slice_model.SliceError):
        slice_model.load(path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_generated_cases_load(corner):
    path = CASES / f"slice_{corner}.json"
    lines = path.read_text().splitlines()
    assert "generated by `python3 -m model.slice --corner " + corner in "\n".join(lines[:2])
    parameters = slice_model.load(path)
    assert parameters["corner"] == corner
    model = slice_model.Slice(parameters)
    assert all(0 < code < 127 for code in model.ideal_codes().values())
