# ------------------------------------------------------------------------------
# test_slicer_offset.py
# Calibration rule, code pairs and offset figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxlane import slicer_offset

STEP = 2.74e-3
NAMES = slicer_offset.threshold.SLICERS
Slicer = slicer_offset.Slicer


# ------------------------------------------------------------------------------
# Nearer of two codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, kept", [((63, -0.3e-3), (64, 2.4e-3), 63),
                                             ((63, -2.4e-3), (64, 0.3e-3), 64),
                                             ((70, -1.0e-3), (71, 1.7e-3), 70),
                                             ((70, -1.7e-3), (71, 1.0e-3), 71)])
def test_nearer_code_in_both_orders(low, high, kept):
    assert slicer_offset.nearer_code(low, high) == kept


def test_tie_keeps_the_lower_code():
    assert slicer_offset.nearer_code((64, -1.37e-3), (65, 1.37e-3)) == 64


def test_threshold_at_zero_belongs_to_the_lower_code():
    assert slicer_offset.nearer_code((63, 0.0), (64, 2.7e-3)) == 63


@pytest.mark.parametrize("low, high", [((63, -0.3e-3), (65, 2.4e-3)), ((64, -0.3e-3), (63, 2.4e-3)),
                                       ((63, 0.1e-3), (64, 2.8e-3)), ((63, -2.8e-3), (64, -0.1e-3)),
                                       ((63, -2.7e-3), (64, 0.0)), ((63, np.nan), (64, 2.7e-3))])
def test_pair_that_does_not_straddle_zero_or_is_garbled_fails(low, high):
    with pytest.raises(slicer_offset.CalibrationError):
        slicer_offset.nearer_code(low, high)


# ------------------------------------------------------------------------------
# Flip, prediction and the codes still needed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, flip", [(1.648e-3, 64), (-0.008e-3, 65), (-5.289e-3, 66), (0.0, 65),
                                          (-2.74e-3, 66), (8.1e-3, 62)])
def test_flip_from_the_code_64_threshold(offset, flip):
    assert Slicer("ep", STEP, {64: offset}).flip() == flip


def test_measured_step_replaces_the_given_one():
    slicer = Slicer("ep", STEP, {64: -4.0e-3, 65: -1.2e-3})
    assert slicer.predicted(66) == pytest.approx(1.6e-3)
    assert slicer.predicted(62) == pytest.approx(-9.6e-3)
    assert slicer.flip() == 66


def test_measured_threshold_moves_the_flip():
    # the prediction from code 64 puts the flip at 65; the bisected 65 lies below zero
    slicer = Slicer("ep", STEP, {64: -2.70e-3, 65: -0.05e-3})
    assert slicer.flip() == 66
    assert slicer.needs() == [66, 65]


def test_needs_list_searches_then_checks_nearer_zero_first():
    assert Slicer("ep", STEP, {64: -1.0e-3}).needs() == [65, 64]
    assert Slicer("ep", STEP, {64: -2.0e-3}).needs() == [65, 64]
    assert Slicer("ep", STEP, {64: 5.0e-3}).needs() == [62, 63]
    settled = Slicer("ep", STEP, {64: -1.0e-3, 65: 1.7e-3}, {64: 1, 65: 0})
    assert settled.needs() == [] and settled.kept() == 64


def test_falling_thresholds_fail():
    with pytest.raises(slicer_offset.CalibrationError, match="rise"):
        Slicer("ep", STEP, {64: 1.0e-3, 65: 0.5e-3}).flip()


def test_zero_outside_the_trim_range_fails():
    with pytest.raises(slicer_offset.CalibrationError, match="range"):
        Slicer("ep", STEP, {64: 400e-3}).flip()


def test_next_run_bisects_what_is_missing_and_parks_the_settled():
    slicers = [Slicer("ep", STEP, {64: -1.0e-3, 65: 1.7e-3}, {64: 1, 65: 0}),
               Slicer("em", STEP, {64: 2.0e-3}), Slicer("op", STEP, {64: -0.5e-3, 65: 2.2e-3}, {65: 0}),
               Slicer("om", STEP, {64: -6.0e-3})]
    codes, searched = slicer_offset.next_run(slicers)
    assert codes == {"ep": 64, "em": 63, "op": 64, "om": 66}
    assert searched == ["em", "om"]


def test_disagreement_is_found():
    slicer = Slicer("ep", STEP, {64: -1.0e-3, 65: 0.02e-3}, {64: 1, 65: 1})
    assert slicer_offset.disagreements([slicer]) == [("ep", 65, 0.02e-3)]


# ------------------------------------------------------------------------------
# Calibration against a fake bank
# ------------------------------------------------------------------------------

def fake_bank(offsets, step, calibration=None):
    """run_aimed stand-in: threshold(c) = offset + (c - 64) step; decisions at zero from the threshold,
    moved by calibration (slicer to volts) as the calibration path would."""
    calibration = calibration or {}
    runs = []

    def run_aimed(folder, name, codes, corner, seed, files, predictions, widths, gains=None, learnt=None,
                  check=False, input_c=None, lead=None):
        at = dict(zip(NAMES, codes))
        values = {slicer: offsets[slicer] + (at[slicer] - 64) * step for slicer in NAMES}
        runs.append((name, at, sorted(predictions)))
        result = {"thresholds": {slicer: values[slicer] for slicer in predictions},
                  "records": [None] * (3 * len(predictions)), "gains": gains, "learnt": learnt}
        if check:
            result["check"] = {slicer: [int(values[slicer] + calibration.get(slicer, 0.0) < 0)] for slicer in NAMES}
        return result
    return run_aimed, runs


SETTING = slicer_offset.Setting("tt", None, None, STEP, 5.4e-15)


def test_calibration_keeps_the_nearer_code(monkeypatch):
    offsets = {"ep": 1.3e-3, "em": -5.3e-3, "op": 0.2e-3, "om": 7.9e-3}
    run, runs = fake_bank(offsets, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    slicers, count, tests = slicer_offset.calibrate(SETTING, 1, offsets, None, None)
    kept = {slicer.name: slicer.kept() for slicer in slicers}
    assert kept == {"ep": 64, "em": 66, "op": 64, "om": 61}
    for slicer in slicers:
        after = slicer.thresholds[kept[slicer.name]]
        assert abs(after) <= STEP / 2
        assert after == pytest.approx(offsets[slicer.name] + (kept[slicer.name] - 64) * STEP)
    assert count == len(runs) == 2
    assert not slicer_offset.disagreements(slicers)


def test_calibration_with_a_step_off_by_a_fifth(monkeypatch):
    # the given step is wrong, so the first prediction misses the flip for em and om
    true = {"ep": 1.3e-3, "em": -6.6e-3, "op": 0.2e-3, "om": 7.0e-3}
    run, runs = fake_bank(true, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    setting = slicer_offset.Setting("tt", None, None, STEP * 1.2, 5.4e-15)
    slicers, count, tests = slicer_offset.calibrate(setting, 1, true, None, None)
    for slicer in slicers:
        code = slicer.kept()
        assert abs(true[slicer.name] + (code - 64) * STEP) <= STEP / 2
    assert count <= slicer_offset.ATTEMPTS


def test_calibration_check_against_the_sign_is_reported(monkeypatch):
    # em's threshold at code 66 lies 0.01 mV above zero, and calibration sees it 0.03 mV lower
    offsets = {"ep": 1.3e-3, "em": -2 * STEP + 0.01e-3, "op": 0.2e-3, "om": 7.9e-3}
    run, runs = fake_bank(offsets, STEP, calibration={"em": -0.03e-3})
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    slicers, count, tests = slicer_offset.calibrate(SETTING, 1, offsets, None, None)
    found = slicer_offset.disagreements(slicers)
    assert [(name, code) for name, code, _ in found] == [("em", 66)]
    assert {slicer.name: slicer.kept() for slicer in slicers}["em"] == 66


def test_check_without_a_counted_decision_fails():
    with pytest.raises(slicer_offset.CalibrationError):
        slicer_offset.decision({"ep": []}, "ep")
    assert slicer_offset.decision({"ep": [0, 1]}, "ep") == 0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_worst_keeps_the_sign_in_either_order():
    assert slicer_offset.worst([1e-3, -3e-3, 2e-3]) == (3e-3, -3e-3)
    assert slicer_offset.worst([2e-3, -3e-3, 1e-3][::-1]) == (3e-3, -3e-3)
    assert slicer_offset.worst([-1e-3, 3e-3]) == (3e-3, 3e-3)


def test_known_figures():
    values = slicer_offset.figures([1e-3, -3e-3, 2e-3, 0.0], [0.5e-3, 1.25e-3, -1e-3, 0.2e-3])
    assert values["before_mv"] == pytest.approx(3.0)
    assert values["before_signed_mv"] == pytest.approx(-3.0)
    assert values["after_mv"] == pytest.approx(1.25)
    assert values["sigma_mv"] == pytest.approx(np.std([1, -3, 2, 0], ddof=1))
    assert values["slicers"] == 4


@pytest.mark.parametrize("before, after", [([], []), ([1e-3, 2e-3], [1e-3]), ([1e-3, np.nan], [1e-3, 1e-3]),
                                           ([1e-3], [1e-3])])
def test_missing_or_garbled_thresholds_fail(before, after):
    with pytest.raises(ValueError):
        slicer_offset.figures(before, after)


def test_seed_line_holds_the_pair_and_the_kept_code():
    slicers = [Slicer(name, STEP, {64: -1.0e-3, 65: 1.7e-3}, {64: 1, 65: 0}) for name in NAMES]
    line = slicer_offset.seed_line(3, {name: -1.0e-3 for name in NAMES}, slicers, 3, 30)
    assert line.startswith("seed  3: ep  -1.000 |  64 -1.000  65 +1.700 >  64")
    assert line.endswith("(3 runs, 30 tests)")


def test_start_widths_close_just_inside_the_resolution():
    for width in (slicer_offset.START_WIDTH, slicer_offset.AFTER_WIDTH):
        last = width
        while last > slicer_offset.bisect.RESOLUTION:
            last /= 2
        assert 0.99 * slicer_offset.bisect.RESOLUTION < last <= slicer_offset.bisect.RESOLUTION * (1 - 1e-6)
