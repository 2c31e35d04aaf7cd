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

def curve(step=STEP):
    # DC transfer of a straight DAC, NaN outside the swept codes
    values = np.full(128, np.nan)
    codes = np.arange(slicer_offset.SWEEP.start, slicer_offset.SWEEP.stop)
    values[codes] = (codes - 64) * step
    return values


CURVE = curve()


@pytest.mark.parametrize("offset, flip", [(1.648e-3, 64), (-0.008e-3, 65), (-5.289e-3, 66), (0.0, 65),
                                          (-2.74e-3, 66), (8.1e-3, 62)])
def test_flip_from_the_code_64_threshold(offset, flip):
    assert Slicer("ep", CURVE, {64: offset}).flip() == flip


def test_prediction_follows_the_curve_from_the_nearest_bisected_code():
    slicer = Slicer("ep", CURVE, {64: -4.0e-3, 65: -1.2e-3})
    assert slicer.predicted(66) == pytest.approx(-1.2e-3 + STEP)
    assert slicer.predicted(62) == pytest.approx(-4.0e-3 - 2 * STEP)
    assert slicer.flip() == 66


def test_measured_threshold_moves_the_flip():
    # the prediction from code 64 puts the flip at 65; the bisected 65 lies below zero
    slicer = Slicer("ep", CURVE, {64: -2.70e-3, 65: -0.05e-3})
    assert slicer.flip() == 66
    assert slicer.needs() == [] and slicer.kept() == 65


def test_needs_the_nearer_code_then_the_other_of_a_close_pair():
    assert Slicer("ep", CURVE, {64: -1.0e-3}).needs() == []
    assert Slicer("ep", CURVE, {64: -2.0e-3}).needs() == [65]
    assert Slicer("ep", CURVE, {64: 5.0e-3}).needs() == [62]
    close = Slicer("ep", CURVE, {64: -1.30e-3})
    assert close.needs() == [65]
    with pytest.raises(slicer_offset.CalibrationError, match="open"):
        close.kept()
    close.thresholds[65] = 1.25e-3
    assert close.needs() == [] and close.kept() == 65


def test_falling_thresholds_fail():
    with pytest.raises(slicer_offset.CalibrationError, match="rise"):
        Slicer("ep", CURVE, {64: 1.0e-3, 65: 0.5e-3}).flip()


def test_zero_outside_the_trim_range_fails():
    with pytest.raises(slicer_offset.CalibrationError, match="range"):
        Slicer("ep", np.arange(128) * STEP - 64 * STEP, {64: 400e-3}).flip()


def test_zero_outside_the_swept_codes_fails():
    with pytest.raises(slicer_offset.CalibrationError, match="swept"):
        Slicer("ep", CURVE, {64: 80e-3}).flip()


def test_next_run_bisects_what_is_missing_and_parks_the_settled():
    slicers = [Slicer("ep", CURVE, {64: -1.0e-3}), Slicer("em", CURVE, {64: 2.0e-3}),
               Slicer("op", CURVE, {64: -1.3e-3}), Slicer("om", CURVE, {64: -6.0e-3})]
    codes, searched = slicer_offset.next_run(slicers)
    assert codes == {"ep": 64, "em": 63, "op": 65, "om": 66}
    assert searched == ["em", "op", "om"]


def test_disagreement_is_found():
    slicer = Slicer("ep", CURVE, {64: -1.0e-3, 65: 0.02e-3}, {64: 1, 65: 1})
    assert slicer_offset.disagreements([slicer]) == [("ep", 65, 0.02e-3)]


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def sweep_values(ratio=0.99, step=2.7e-3):
    found = {f"low_{name}": 1 / ratio for name in NAMES}
    for code in slicer_offset.SWEEP:
        found[f"all{code:03d}_mid"] = 0.35
        for name in NAMES:
            found[f"all{code:03d}_tap_{name}"] = 0.35 - (code - 64) * step * ratio
    return found


def test_dc_curves_refer_the_taps_to_the_threshold(monkeypatch):
    monkeypatch.setattr(slicer_offset.trim_dac, "measure", lambda *arguments, **options: sweep_values())
    curves = slicer_offset.dc_curves("tt", None, None)
    for name in NAMES:
        assert curves[name][64] == 0.0
        assert curves[name][66] == pytest.approx(5.4e-3)
        assert np.isnan(curves[name][slicer_offset.SWEEP.start - 1])


def test_dc_sweep_with_a_missing_point_fails(monkeypatch):
    found = sweep_values()
    del found["all070_tap_om"]
    monkeypatch.setattr(slicer_offset.trim_dac, "measure", lambda *arguments, **options: found)
    with pytest.raises(slicer_offset.CalibrationError, match="all070_tap_om"):
        slicer_offset.dc_curves("tt", None, None)


# ------------------------------------------------------------------------------
# Operating point of a run
# ------------------------------------------------------------------------------

def start_log(codes, moved=None, step=STEP):
    # initial transient solution as ngspice prints it, the taps at their codes
    lines = ["Initial Transient Solution", "--------------------------", "", "Node    Voltage", "----    -------",
             "xbank.mid                                 0.35"]
    for name, code in zip(NAMES, codes):
        tap = 0.35 - (code - 64) * step
        lines += [f"xbank.tap_{name}    {tap:.6g}", f"xbank.inp_{name}    {tap + (moved or {}).get(name, 0.0):.6g}"]
    return "\n".join(lines) + "\n"


def test_start_at_the_codes_passes():
    curves = {name: CURVE for name in NAMES}
    slicer_offset.check_start(start_log((64, 66, 61, 64)), (64, 66, 61, 64), curves)


def test_start_at_other_codes_or_off_the_tap_fails():
    curves = {name: CURVE for name in NAMES}
    with pytest.raises(slicer_offset.CalibrationError, match="code 65"):
        slicer_offset.check_start(start_log((64, 64, 64, 64)), (65, 64, 64, 64), curves)
    with pytest.raises(slicer_offset.CalibrationError, match="from its tap"):
        slicer_offset.check_start(start_log((64,) * 4, moved={"op": 0.1e-3}), (64,) * 4, curves)
    with pytest.raises(slicer_offset.CalibrationError, match="no operating point"):
        slicer_offset.check_start("search finished after 3 tests\n", (64,) * 4, curves)


# ------------------------------------------------------------------------------
# Calibration against a fake bank
# ------------------------------------------------------------------------------

def fake_bank(offsets, step, calibration=None, tap_step=None):
    """run_aimed stand-in: threshold(c) = offset + (c - 64) step; decisions at zero from the threshold,
    moved by calibration (slicer to volts) as the calibration path would; taps tap_step a code apart."""
    calibration = calibration or {}
    runs = []

    def run_aimed(folder, name, codes, corner, seed, files, predictions, widths, gains=None, learnt=None,
                  check=False, input_c=None, lead=None, hold=False):
        at = dict(zip(NAMES, codes))
        values = {slicer: offsets[slicer] + (at[slicer] - 64) * step for slicer in NAMES}
        runs.append((name, at, sorted(predictions), check))
        result = {"thresholds": {slicer: values[slicer] for slicer in predictions}, "log": start_log(codes, step=tap_step or step),
                  "records": [None] * (3 * len(predictions)), "gains": gains, "learnt": learnt,
                  "fallback": False}
        if check:
            result["check"] = {slicer: [int(values[slicer] + calibration.get(slicer, 0.0) < 0)] for slicer in NAMES}
        return result
    return run_aimed, runs


def setting(step=STEP):
    return slicer_offset.Setting("tt", None, None, {name: curve(step) for name in NAMES}, 5.4e-15)


def test_calibration_keeps_the_nearer_code(monkeypatch):
    offsets = {"ep": 1.3e-3, "em": -5.3e-3, "op": 0.2e-3, "om": 7.9e-3}
    run, runs = fake_bank(offsets, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    slicers, count, tests, full = slicer_offset.calibrate(setting(), 1, offsets, None, None)
    kept = {slicer.name: slicer.kept() for slicer in slicers}
    assert kept == {"ep": 64, "em": 66, "op": 64, "om": 61} and full == 0
    for slicer in slicers:
        after = slicer.thresholds[kept[slicer.name]]
        assert abs(after) <= STEP / 2
        assert after == pytest.approx(offsets[slicer.name] + (kept[slicer.name] - 64) * STEP)

    # ep's pair is close, so its other code is bisected too; op stays at 64
    assert runs == [("seed1_run0", {"ep": 63, "em": 66, "op": 64, "om": 61}, ["em", "ep", "om"], True)]
    assert count == 1
    assert not slicer_offset.disagreements(slicers)


def test_close_pair_is_bisected_with_the_others_at_their_kept_codes(monkeypatch):
    # om's codes 65 and 66 lie 0.02 mV from equal distance, so the third run bisects 66
    offsets = {"ep": 0.2e-3, "em": -5.3e-3, "op": 3.0e-3, "om": -4.1e-3}
    run, runs = fake_bank(offsets, STEP)
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    slicers, count, tests, full = slicer_offset.calibrate(setting(), 1, offsets, None, None)
    assert runs[0][1:] == ({"ep": 64, "em": 66, "op": 63, "om": 65}, ["em", "om", "op"], True)
    assert runs[1][1:] == ({"ep": 64, "em": 66, "op": 63, "om": 66}, ["om"], False)
    assert count == 2
    assert {slicer.name: slicer.kept() for slicer in slicers}["om"] == 65


def test_calibration_with_a_step_off_by_a_fifth(monkeypatch):
    # the DC transfer is wrong, so the first prediction misses the flip for em and om
    true = {"ep": 1.3e-3, "em": -6.6e-3, "op": 0.2e-3, "om": 7.0e-3}
    run, runs = fake_bank(true, STEP, tap_step=STEP * 1.2)
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    slicers, count, tests, full = slicer_offset.calibrate(setting(STEP * 1.2), 1, true, None, None)
    for slicer in slicers:
        code = slicer.kept()
        assert abs(true[slicer.name] + (code - 64) * STEP) <= STEP / 2
    assert count <= slicer_offset.ATTEMPTS
    assert [check for *_, check in runs] == [True] + [False] * (len(runs) - 1)


def test_calibration_check_against_the_sign_is_reported(monkeypatch):
    # em's threshold at code 66 lies 0.01 mV above zero, and calibration sees it 0.03 mV lower
    offsets = {"ep": 1.3e-3, "em": -2 * STEP + 0.01e-3, "op": 0.2e-3, "om": 7.9e-3}
    run, runs = fake_bank(offsets, STEP, calibration={"em": -0.03e-3})
    monkeypatch.setattr(slicer_offset.threshold, "run_aimed", run)
    slicers, count, tests, full = slicer_offset.calibrate(setting(), 1, offsets, None, None)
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
    slicers = [Slicer(name, CURVE, {64: -1.0e-3}) for name in NAMES]
    line = slicer_offset.seed_line(3, {name: -1.0e-3 for name in NAMES}, slicers, 2, 20)
    assert line.startswith("seed  3: ep  -1.000 |  64 -1.000    65 +1.740* >  64")
    assert line.endswith("(2 runs, 20 tests)")


def test_gain_over_the_codes_to_the_kept_one():
    slicers = [Slicer("ep", CURVE, {64: -4.0e-3, 65: -1.3e-3, 66: 1.5e-3}), Slicer("em", CURVE, {64: 0.5e-3}),
               Slicer("op", CURVE, {64: 3.0e-3, 63: 0.2e-3})]
    # ep keeps 65 (a 2.7 mV step), em stays at 64 and is left out, op keeps 63 (2.8 mV)
    assert slicer_offset.gain(slicers, 2.8e-3) == pytest.approx((2.7e-3 + 2.8e-3) / 2 / 2.8e-3)


def test_gain_without_a_moved_slicer_fails():
    with pytest.raises(ValueError):
        slicer_offset.gain([Slicer("ep", CURVE, {64: 0.5e-3})], 2.8e-3)


def test_start_widths_close_just_inside_the_resolution():
    for width in (slicer_offset.START_WIDTH, slicer_offset.AFTER_WIDTH):
        last = width
        while last > slicer_offset.bisect.RESOLUTION:
            last /= 2
        assert 0.99 * slicer_offset.bisect.RESOLUTION < last <= slicer_offset.bisect.RESOLUTION * (1 - 1e-6)
