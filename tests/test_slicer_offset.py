# ------------------------------------------------------------------------------
# test_slicer_offset.py
# Calibration code and offset figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxlane import slicer_offset

STEP = 2.74e-3


@pytest.mark.parametrize("offset, code", [(1.648e-3, 64), (-0.008e-3, 65), (-5.289e-3, 66), (0.0, 65),
                                          (-2.74e-3, 66), (400e-3, 0), (-400e-3, 127)])
def test_first_code_above_zero(offset, code):
    assert slicer_offset.first_zero_code(offset, STEP) == code


def test_picked_code_leaves_less_than_a_step():
    for offset in np.linspace(-20e-3, 20e-3, 41):
        code = slicer_offset.first_zero_code(offset, STEP)
        after = offset + (code - 64) * STEP
        assert 0 < after <= STEP + 1e-12


def test_bad_step_is_refused():
    with pytest.raises(ValueError):
        slicer_offset.first_zero_code(1e-3, 0.0)


def test_worst_keeps_the_sign_in_either_order():
    assert slicer_offset.worst([1e-3, -3e-3, 2e-3]) == (3e-3, -3e-3)
    assert slicer_offset.worst([2e-3, -3e-3, 1e-3][::-1]) == (3e-3, -3e-3)
    assert slicer_offset.worst([-1e-3, 3e-3]) == (3e-3, 3e-3)


def test_known_figures():
    values = slicer_offset.figures([1e-3, -3e-3, 2e-3, 0.0], [0.5e-3, 2.5e-3, 1e-3, 0.2e-3])
    assert values["before_mv"] == pytest.approx(3.0)
    assert values["before_signed_mv"] == pytest.approx(-3.0)
    assert values["after_mv"] == pytest.approx(2.5)
    assert values["sigma_mv"] == pytest.approx(np.std([1, -3, 2, 0], ddof=1))
    assert values["slicers"] == 4


@pytest.mark.parametrize("before, after", [([], []), ([1e-3, 2e-3], [1e-3]), ([1e-3, np.nan], [1e-3, 1e-3]),
                                           ([1e-3], [1e-3])])
def test_missing_or_garbled_thresholds_fail(before, after):
    with pytest.raises(ValueError):
        slicer_offset.figures(before, after)


def test_check_without_a_counted_decision_fails():
    with pytest.raises(slicer_offset.CalibrationError):
        slicer_offset.decision({"ep": []}, "ep")
    assert slicer_offset.decision({"ep": [0, 1]}, "ep") == 0


# ------------------------------------------------------------------------------
# Calibration search against a fake bank
# ------------------------------------------------------------------------------

def fake_bank(thresholds_at_64, step, flip=(), searched=None):
    """run_search stand-in: threshold(c) = offset + (c - 64) step; a slicer in flip decides
    1 at its code 64 when the others sit below their picked codes, else 0."""
    runs = []

    def run_search(folder, name, codes, corner, seed, files, predictions, widths, cal=False, check_edges=0,
                   shared=False, movable=(), guided=False):
        runs.append(name)
        values = {slicer: thresholds_at_64[slicer] + (code - 64) * step
                  for slicer, code in zip(slicer_offset.threshold.SLICERS, codes)}
        check = {}
        for slicer, code in zip(slicer_offset.threshold.SLICERS, codes):
            if slicer in flip and code == 64:
                check[slicer] = [0 if "below" in name else 1]
            else:
                check[slicer] = [int(values[slicer] < 0)]
        kept = [slicer for slicer in predictions if not (slicer in movable and check[slicer][0] == 1)]
        if searched is not None and predictions:
            searched.append((name, kept))
        return {"check": check, "thresholds": {slicer: values[slicer] for slicer in kept}}
    return run_search, runs


def test_calibration_picks_the_first_code_above_zero(monkeypatch):
    offsets = {"ep": 1.3e-3, "em": -5.3e-3, "op": 0.2e-3, "om": 7.9e-3}
    run, runs = fake_bank(offsets, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_search", run)
    codes, after = slicer_offset.calibrate("tt", 1, None, None, offsets, STEP)
    assert codes == {"ep": 64, "em": 66, "op": 64, "om": 62}
    assert all(0 < value <= STEP for value in after.values())
    assert len(runs) == 2


def test_calibration_corrects_a_wrong_guess(monkeypatch):
    # the code-64 threshold handed over is 1.5 steps off for em
    true = {"ep": 1.3e-3, "em": -5.3e-3, "op": 0.2e-3, "om": 7.9e-3}
    guess = dict(true, em=-5.3e-3 + 1.5 * STEP)
    run, runs = fake_bank(true, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_search", run)
    codes, after = slicer_offset.calibrate("tt", 1, None, None, guess, STEP)
    assert codes["em"] == 66
    assert 0 < after["em"] <= STEP


def test_calibration_stops_a_slicer_that_flips(monkeypatch):
    offsets = {"ep": 1.3e-3, "em": -0.02e-3, "op": 0.2e-3, "om": 7.9e-3}
    run, runs = fake_bank(offsets, STEP, flip=("em",))
    monkeypatch.setattr(slicer_offset.threshold, "run_search", run)
    codes, after = slicer_offset.calibrate("tt", 1, None, None, offsets, STEP)
    assert codes["em"] == 65
    assert len(runs) <= 2 * slicer_offset.ATTEMPTS


def test_slicer_that_moves_up_needs_no_second_below_run(monkeypatch):
    # em starts one code low, fails its picked check and is not searched there
    true = {"ep": 1.3e-3, "em": -5.3e-3, "op": 0.2e-3, "om": 7.9e-3}
    guess = dict(true, em=-5.3e-3 + STEP)
    searched = []
    run, runs = fake_bank(true, STEP, searched=searched)
    monkeypatch.setattr(slicer_offset.threshold, "run_search", run)
    codes, after = slicer_offset.calibrate("tt", 1, None, None, guess, STEP)
    assert codes["em"] == 66 and 0 < after["em"] <= STEP
    assert runs == ["seed1_below0", "seed1_picked0", "seed1_picked1"]
    assert searched == [("seed1_picked0", ["ep", "op", "om"]), ("seed1_picked1", ["em"])]


def test_slicer_that_moves_down_gets_a_fresh_below_run(monkeypatch):
    true = {"ep": 1.3e-3, "em": -5.3e-3, "op": 0.2e-3, "om": 7.9e-3}
    guess = dict(true, em=-5.3e-3 - STEP)
    run, runs = fake_bank(true, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_search", run)
    codes, after = slicer_offset.calibrate("tt", 1, None, None, guess, STEP)
    assert codes["em"] == 66 and 0 < after["em"] <= STEP
    assert runs == ["seed1_below0", "seed1_picked0", "seed1_below1", "seed1_picked1"]


def test_start_widths_close_just_inside_the_resolution():
    for width in (slicer_offset.START_WIDTH, slicer_offset.AFTER_WIDTH):
        last = width
        while last > slicer_offset.bisect.RESOLUTION:
            last /= 2
        assert 0.99 * slicer_offset.bisect.RESOLUTION < last <= slicer_offset.bisect.RESOLUTION * (1 - 1e-6)
