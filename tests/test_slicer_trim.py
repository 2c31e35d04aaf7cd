# ------------------------------------------------------------------------------
# test_slicer_trim.py
# Trim figures from bisected thresholds and the DC transfer
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxlane import slicer_trim
from sim import threshold, trim_dac

VDD = 0.7
STEP = threshold.nominal_step(VDD)
RATIO = 0.99
COUPLING_C = 0.5e-12
WEIGHTS = (1, 2, 4, 8, 16, 32, 64)
SLICERS = threshold.SLICERS


def ideal_taps(weights=WEIGHTS, step=None, mid=0.35):
    """Taps of an ideal DAC whose threshold step is STEP, one step optionally set to step = (code, volts)."""
    lsb = STEP * RATIO
    value = np.array([sum(w for bit, w in enumerate(weights) if (code >> bit) & 1) for code in range(128)])
    taps = mid + (64 - value) * lsb
    if step:
        taps[step[0] + 1:] -= (step[1] - STEP) * RATIO
    return taps


def transfer(changed=None, alone=None, **change):
    """Four ideal DACs, one of them (changed) built with change, swept together and alone."""
    taps = {name: ideal_taps(**(change if name == changed else {})) for name in SLICERS}
    result = trim_dac.Transfer(taps={name: (alone or {}).get(name, taps[name]) for name in SLICERS},
                               mids={name: np.full(128, 0.35) for name in SLICERS},
                               ratio={name: RATIO for name in SLICERS},
                               input_c={name: 2e-15 for name in SLICERS})
    result.together_taps = taps
    result.together_mid = np.full(128, 0.35)
    return result


def bisected(source, offsets=(0.0,) * 4, scale=1.0, drift=None):
    """Bisected thresholds that follow the transfer, with offsets, a scale and an optional drift at one code."""
    found = {}
    for name, offset in zip(SLICERS, offsets):
        curve = source.thresholds(name, together=True)
        found[name] = {code: offset + scale * curve[code] for code in slicer_trim.BISECTED}
        if drift and drift[0] == name:
            found[name][drift[1]] += drift[2]
    return found


def figures(source, **options):
    return slicer_trim.figures(bisected(source, **options), source, VDD, COUPLING_C)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_known_range_and_step():
    values = figures(transfer(), offsets=(1e-3, -2e-3, 0.5e-3, 0.0))
    # smaller end: em at code 127, 63 steps less its 2 mV
    assert values["range_mv"] == pytest.approx((63 * STEP - 2e-3) * 1e3, abs=1e-6)
    assert values["step_mv"] == pytest.approx(STEP * 1e3, rel=1e-6)
    assert values["monotonic"] == 1
    assert values["ep_t64_mv"] == pytest.approx(1.0, abs=1e-9)
    assert values["op_gain"] == pytest.approx(1.0, rel=1e-9)
    assert values["em_ratio"] == pytest.approx(RATIO, rel=1e-9)
    assert values["residual_mv"] == pytest.approx(0.0, abs=1e-9)


def test_lone_jump_between_bisected_codes_is_caught():
    # one 5 mV step at 47 to 48, between the bisected codes 31 and 63
    values = figures(transfer("ep", step=(47, 5e-3)))
    assert values["step_mv"] == pytest.approx(5.0, rel=1e-6)
    assert values["step_code"] == 47
    assert values["step_slicer"] == SLICERS.index("ep")
    assert values["monotonic"] == 1


def test_swapped_legs_two_and_three_are_caught():
    # bit 2 weighs 8 and bit 3 weighs 4: code 7 is 11 steps and code 8 is 4
    values = figures(transfer("op", weights=(1, 2, 8, 4, 16, 32, 64)))
    assert values["monotonic"] == 0
    assert values["step_mv"] == pytest.approx(7 * STEP * 1e3, rel=1e-6)
    assert values["step_mv"] == pytest.approx(19.0, abs=0.1)
    assert values["min_step_mv"] == pytest.approx(-7 * STEP * 1e3, rel=1e-6)
    assert values["step_code"] % 16 == 7
    assert values["step_slicer"] == SLICERS.index("op")


def test_fit_scale_gives_the_ratio_the_decisions_see():
    values = figures(transfer(), scale=1.02)
    assert values["om_ratio"] == pytest.approx(RATIO / 1.02, rel=1e-9)
    assert values["om_input_c_ff"] == pytest.approx(COUPLING_C * (1.02 / RATIO - 1) * 1e15, rel=1e-9)
    assert values["step_mv"] == pytest.approx(1.02 * STEP * 1e3, rel=1e-6)
    assert values["om_gain"] == pytest.approx(1.02, rel=1e-9)


def test_drift_at_one_code_shows_as_a_residual():
    values = figures(transfer(), drift=("em", 111, 0.2e-3))
    assert values["em_residual_code"] == 111
    assert values["em_residual_mv"] > 0.15
    assert values["residual_mv"] == pytest.approx(values["em_residual_mv"])
    assert values["ep_residual_mv"] == pytest.approx(0.0, abs=1e-9)


def test_drift_between_bisected_codes_is_drawn_as_a_line():
    # 0.32 mV more at code 111, less what the fit takes up, spreads over the
    # 16 steps from 95 and the 15 steps to 126
    values = figures(transfer(), drift=("op", 111, 0.32e-3))
    assert (STEP + 0.016e-3) * 1e3 < values["step_mv"] < (STEP + 0.021e-3) * 1e3
    assert values["step_slicer"] == SLICERS.index("op")
    assert 95 <= values["step_code"] < 111
    assert values["min_step_mv"] < STEP * 1e3 - 0.015


def test_largest_step_found_in_either_slicer_order():
    for first, second in (("em", "om"), ("om", "em")):
        source = transfer()
        source.together_taps[first] = ideal_taps(step=(20, STEP + 1e-3))
        source.together_taps[second] = ideal_taps(step=(90, STEP + 0.5e-3))
        values = figures(source)
        assert values["step_mv"] == pytest.approx((STEP + 1e-3) * 1e3, rel=1e-4)
        assert (values["step_slicer"], values["step_code"]) == (SLICERS.index(first), 20)


def pair(name, code, step):
    """Tap - mid at code and code + 1 of an ideal DAC alone, whose step there is step."""
    taps = ideal_taps()
    lower = taps[code] - 0.35
    return name, code, lower, lower - step * RATIO


def test_ladder_loading_pair_takes_the_fit():
    source = transfer()
    values = slicer_trim.figures(bisected(source, scale=1.02), source, VDD, COUPLING_C, pair("em", 40, STEP))
    assert values["step_alone_mv"] == pytest.approx(1.02 * STEP * 1e3, rel=1e-6)
    assert (values["step_alone_code"], values["step_alone_slicer"]) == (40, SLICERS.index("em"))
    assert values["step_together_mv"] == pytest.approx(1.02 * STEP * 1e3, rel=1e-6)


def test_larger_step_of_the_pair_counts():
    # the pair carries a step the together sweep does not
    source = transfer()
    values = slicer_trim.figures(bisected(source), source, VDD, COUPLING_C, pair("op", 100, STEP + 1e-3))
    assert values["step_together_mv"] == pytest.approx(STEP * 1e3, rel=1e-6)
    assert values["step_alone_mv"] == pytest.approx((STEP + 1e-3) * 1e3, rel=1e-6)
    assert values["step_mv"] == values["step_alone_mv"]
    assert (values["step_slicer"], values["step_code"]) == (SLICERS.index("op"), 100)


def test_falling_pair_step_is_not_monotonic():
    source = transfer()
    values = slicer_trim.figures(bisected(source), source, VDD, COUPLING_C, pair("ep", 7, -2 * STEP))
    assert values["monotonic"] == 0
    assert values["min_step_mv"] == pytest.approx(-2 * STEP * 1e3, rel=1e-6)


def test_end_on_the_wrong_side_gives_a_negative_range():
    values = figures(transfer(), offsets=(0.0, 0.0, 0.2, 0.0))
    assert values["range_mv"] < 0


def test_missing_end_code_fails():
    source = transfer()
    found = bisected(source)
    del found["op"][127]
    with pytest.raises(ValueError, match="127"):
        slicer_trim.figures(found, source, VDD, COUPLING_C)


def test_missing_transfer_code_fails():
    source = transfer()
    source.together_taps["em"] = source.together_taps["em"][1:]
    with pytest.raises(ValueError, match="127 codes"):
        slicer_trim.figures(bisected(transfer()), source, VDD, COUPLING_C)


def test_tap_that_is_not_finite_fails():
    source = transfer()
    found = bisected(source)
    source.taps["om"][90] = np.inf
    with pytest.raises(ValueError, match="code 90"):
        slicer_trim.figures(found, source, VDD, COUPLING_C)


def test_bisected_value_that_is_not_finite_fails():
    source = transfer()
    found = bisected(source)
    found["ep"][31] = float("nan")
    with pytest.raises(ValueError):
        slicer_trim.figures(found, source, VDD, COUPLING_C)


def test_thresholds_falling_with_the_transfer_fail():
    with pytest.raises(ValueError, match="fall"):
        figures(transfer(), scale=-1.0)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def test_prediction_follows_the_transfer():
    curve = transfer("ep", step=(47, 5e-3)).thresholds("ep", together=True)
    assert slicer_trim.predict({}, 95, curve) == (pytest.approx(curve[95]), slicer_trim.START_WIDTH)

    # one code known: moved onto it, the bracket grows with the distance
    value, width = slicer_trim.predict({64: 1e-3}, 31, curve)
    assert value == pytest.approx(1e-3 + curve[31] - curve[64])
    assert width == pytest.approx(slicer_trim.RATIO_DOUBT * abs(curve[31] - curve[64]))

    # two codes known: scaled by their fit
    measured = {64: 1e-3, 127: 1e-3 + 1.1 * (curve[127] - curve[64])}
    value, width = slicer_trim.predict(measured, 111, curve)
    assert value == pytest.approx(measured[127] + 1.1 * (curve[111] - curve[127]))
    assert width == pytest.approx(slicer_trim.RATIO_DOUBT * 1.1 * abs(curve[111] - curve[127]))


def test_prediction_follows_a_cubic_bow():
    curve = transfer().thresholds("ep", together=True)

    def bowed(code):
        x = curve[code]
        return 0.5e-3 + 1.012 * x + 20e-3 * x ** 2 - 30e-3 * x ** 3

    measured = {code: bowed(code) for code in (64, 127, 0, 95)}
    for code, width in ((31, slicer_trim.FAR_WIDTH), (126, slicer_trim.NEAR_WIDTH)):
        value, found_width = slicer_trim.predict(measured, code, curve)
        assert value == pytest.approx(bowed(code), abs=1e-9)
        assert found_width == width


def test_order_takes_every_bisected_code_once_and_adjacent_pairs_late():
    assert sorted(slicer_trim.ORDER) == list(slicer_trim.BISECTED)
    assert slicer_trim.ORDER[0] == 64
    for pair in ((0, 1), (126, 127)):
        assert min(slicer_trim.ORDER.index(code) for code in pair) >= 3
    assert {0, 1, 3, 7, 15, 31, 63, 64, 95, 111, 126, 127} <= set(slicer_trim.ORDER)


def test_fit_needs_two_codes():
    with pytest.raises(ValueError):
        slicer_trim.fit({64: 0.0}, np.arange(128.0))
