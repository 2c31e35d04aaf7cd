# ------------------------------------------------------------------------------
# test_corners.py
# Corner values as locked and as sign-off runs them
# ------------------------------------------------------------------------------

import pytest

from sim import corners


def test_locked_slow_corner():
    entry = corners.corner("ss", environment={})
    assert entry["vdd"] == pytest.approx(0.665)
    assert entry["temp"] == 85
    assert entry["params"]["rscale"] == pytest.approx(1.15)


def test_signoff_values_win_for_their_own_corner():
    environment = {"SIGNOFF_CORNER": "ff", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "85", "SIGNOFF_RSCALE": "1.15"}
    entry = corners.corner("ff", environment=environment)
    assert entry["vdd"] == pytest.approx(0.665)
    assert entry["temp"] == pytest.approx(85)
    assert entry["params"]["rscale"] == pytest.approx(1.15)
    assert entry["params"]["cscale"] == pytest.approx(0.85)


def test_signoff_values_leave_other_corners_alone():
    entry = corners.corner("tt", environment={"SIGNOFF_CORNER": "ff", "SIGNOFF_VDD": "0.665"})
    assert entry["vdd"] == pytest.approx(0.700)


def test_locked_table_is_not_changed_by_an_override():
    corners.corner("ff", environment={"SIGNOFF_CORNER": "ff", "SIGNOFF_RSCALE": "1.15"})
    assert corners.corner("ff", environment={})["params"]["rscale"] == pytest.approx(0.85)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.corner("nokit_corner", environment={})
