# ------------------------------------------------------------------------------
# test_slicer_trim.py
# Trim figures from bisected thresholds
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxlane import slicer_trim, threshold

VDD = 0.7
STEP = threshold.nominal_step(VDD)


def ideal(offsets, step=STEP, bump=None):
    """Bisected thresholds of an ideal DAC, with an optional extra step at one code."""
    found = {}
    for name, offset in zip(threshold.SLICERS, offsets):
        values = {code: offset + (code - 64) * step for code in slicer_trim.bisected_codes()}
        if bump and bump[0] == name:
            values = {code: value + (bump[2] if code > bump[1] else 0.0) for code, value in values.items()}
        found[name] = values
    return found


def test_known_range_and_step():
    values = slicer_trim.figures(ideal((1e-3, -2e-3, 0.5e-3, 0.0)), VDD)
    # smaller end: em at code 127, 63 steps less its 2 mV
    assert values["range_mv"] == pytest.approx((63 * STEP - 2e-3) * 1e3, abs=1e-6)
    assert values["step_mv"] == pytest.approx(STEP * 1e3, abs=1e-6)
    assert values["ep_t64_mv"] == pytest.approx(1.0, abs=1e-9)
    assert values["em_drift0_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["op_gain"] == pytest.approx(1.0, abs=1e-9)


def test_double_step_is_caught():
    values = slicer_trim.figures(ideal((0.0,) * 4, step=2 * STEP), VDD)
    assert values["step_mv"] == pytest.approx(2 * STEP * 1e3, abs=1e-6)
    assert values["ep_gain"] == pytest.approx(2.0, abs=1e-9)


def test_largest_step_found_in_either_slicer_order():
    # a 0.3 mV extra step between codes 63 and 64, on one slicer or another
    first = slicer_trim.figures(ideal((0.0,) * 4, bump=("em", 63, 0.3e-3)), VDD)
    second = slicer_trim.figures(ideal((0.0,) * 4, bump=("om", 63, 0.3e-3)), VDD)
    for values, slicer in ((first, "em"), (second, "om")):
        assert values["step_mv"] == pytest.approx((STEP + 0.3e-3) * 1e3, abs=1e-6)
        assert values["step_code"] == 63
        assert values["step_slicer"] == threshold.SLICERS.index(slicer)
        assert values["step_bisected_mv"] == pytest.approx(values["step_mv"], abs=1e-9)


def test_end_on_the_wrong_side_gives_a_negative_range():
    # codes counting down: code 0 lands at +174 mV
    values = slicer_trim.figures(ideal((0.0,) * 4, step=-STEP), VDD)
    assert values["range_mv"] < 0
    assert values["step_min_mv"] < 0


def test_missing_end_code_fails():
    found = ideal((0.0,) * 4)
    del found["op"][127]
    with pytest.raises(ValueError, match="127"):
        slicer_trim.figures(found, VDD)


def test_value_that_is_not_finite_fails():
    found = ideal((0.0,) * 4)
    found["ep"][31] = float("nan")
    with pytest.raises(ValueError):
        slicer_trim.figures(found, VDD)


def test_fill_draws_straight_lines():
    curve = slicer_trim.fill({0: -1.0, 10: 0.0, 127: 11.7})
    assert curve[5] == pytest.approx(-0.5)
    assert len(curve) == 128


def test_prediction_uses_the_nearest_code():
    measured = {64: 1e-3, 63: 1e-3 - STEP}
    value, width = slicer_trim.predict(measured, 65, STEP)
    assert value == pytest.approx(1e-3 + STEP)
    assert width == slicer_trim.NEAR_WIDTH
    assert slicer_trim.predict(measured, 79, STEP)[1] == slicer_trim.FAR_WIDTH


def test_search_order_starts_at_64_and_covers_the_pairs():
    order = slicer_trim.search_order(slicer_trim.bisected_codes())
    assert order[0] == 64 and {0, 1, 126, 127} <= set(order)
    assert len(order) == 2 * len(slicer_trim.PAIRS)


def test_branches_cover_every_code_once_in_four_runs():
    parts = slicer_trim.branches(slicer_trim.bisected_codes())
    assert len(parts) == 4
    codes = [code for part in parts for code in part]
    assert sorted(codes) == slicer_trim.bisected_codes()
    assert parts[0][0] == 64 and parts[2][0] == 63
    for part in parts:
        steps = [abs(code - part[0]) for code in part]
        assert steps == sorted(steps)
