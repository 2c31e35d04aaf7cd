# ------------------------------------------------------------------------------
# test_model_link.py
# VCSEL power, reference point and the least-energy pick
# ------------------------------------------------------------------------------

import math

import pytest

from model import link


def test_vcsel_at_the_reference_point_by_hand():
    transmitter = link.Transmitter()
    # 0.78 W/A x (4 - 0.8) mA = 2.496 mW launched, 12.6 dB down is 137.2 uW,
    # times 0.8 A/W is 109.7 uA of mean photocurrent
    assert transmitter.optical_power(4e-3) == pytest.approx(2.496e-3)
    assert transmitter.mean_photocurrent(4e-3) == pytest.approx(109.7e-6, rel=1e-3)
    # 60 uApp about that mean: 139.7 / 79.7 is 2.44 dB
    assert transmitter.reference_extinction_db() == pytest.approx(2.437, abs=0.005)
    # 4 mA at 2.0 V
    assert transmitter.power(60e-6) == pytest.approx(8e-3)


def test_bias_above_threshold_scales_with_the_swing():
    transmitter = link.Transmitter()
    # half the swing keeps 0.8 mA and half of the 3.2 mA above it
    assert transmitter.bias_for(30e-6) == pytest.approx(2.4e-3)
    assert transmitter.power(30e-6) == pytest.approx(4.8e-3)
    assert math.isinf(transmitter.power(math.inf))


def test_transmitter_rejects_bad_figures():
    with pytest.raises(link.LinkError):
        link.Transmitter(reference_bias=0.5e-3)
    with pytest.raises(link.LinkError):
        link.Transmitter(slope_efficiency=float("nan"))
    with pytest.raises(link.LinkError):
        link.Transmitter().bias_for(0.0)


def test_energy_per_bit():
    assert link.energy_per_bit(5e-3, 8e-3, 16e9) == pytest.approx(0.8125e-12)
    with pytest.raises(link.LinkError):
        link.receiver_power(-1e-3, 1e-3)


# ------------------------------------------------------------------------------
# Least energy
# ------------------------------------------------------------------------------

POINTS = [
    {"ci_cd": 0.2, "energy": 0.70e-12, "meets": False},
    {"ci_cd": 0.3, "energy": 0.74e-12, "meets": True},
    {"ci_cd": 0.4, "energy": 0.72e-12, "meets": True},
    {"ci_cd": 0.5, "energy": 0.80e-12, "meets": True},
]


@pytest.mark.parametrize("order", [1, -1])
def test_least_energy_among_points_that_meet_the_rows(order):
    best, edge, any_meets = link.least_energy(POINTS[::order])
    assert best["ci_cd"] == 0.4
    assert not edge and any_meets


@pytest.mark.parametrize("order", [1, -1])
def test_least_energy_on_the_edge_is_flagged(order):
    points = [dict(point, meets=True) for point in POINTS]
    best, edge, _ = link.least_energy(points[::order])
    assert best["ci_cd"] == 0.2 and edge


def test_no_point_meeting_the_rows_still_gives_the_least_energy():
    points = [dict(point, meets=False) for point in POINTS]
    best, edge, any_meets = link.least_energy(points)
    assert best["ci_cd"] == 0.2 and edge and not any_meets


def test_least_energy_rejects_an_empty_or_garbled_sweep():
    with pytest.raises(link.LinkError):
        link.least_energy([])
    with pytest.raises(link.LinkError):
        link.least_energy([{"ci_cd": float("nan"), "energy": 1e-12, "meets": True}])
