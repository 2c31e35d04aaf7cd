# ------------------------------------------------------------------------------
# test_prbs.py
# PRBS generators and the PWL sources built on them
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from sim import prbs, stimulus

UI = 62.5e-12


def pwl_points(text):
    assert text.startswith("PWL(") and text.endswith(")")
    tokens = text[4:-1].replace("+", " ").split()
    times = np.array([float(token[:-1]) * 1e-12 for token in tokens[0::2]])
    assert all(token.endswith("p") for token in tokens[0::2])
    return times, np.array([float(token) for token in tokens[1::2]])


# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("generator, order, taps", [
    (prbs.prbs7, 7, (7, 6)),
    (prbs.prbs9, 9, (9, 5)),
    (prbs.prbs15, 15, (15, 14)),
])
def test_maximal_length_and_recurrence(generator, order, taps):
    period = 2 ** order - 1
    bits = generator(period + 2 * order).astype(int)
    first, second = taps
    assert np.array_equal(bits[order:], bits[order - first:-first] ^ bits[order - second:-second])
    assert np.array_equal(bits[period:], bits[:2 * order])
    assert bits[:period].sum() == 2 ** (order - 1)

    # no shorter period
    windows = {tuple(bits[index:index + order]) for index in range(period)}
    assert len(windows) == period


def test_prbs7_start_state_rotates_the_sequence():
    reference = np.tile(prbs.prbs7(127), 2)
    offsets = set()
    for state in range(1, 128):
        bits = prbs.prbs7(127, state)
        matches = [shift for shift in range(127) if np.array_equal(reference[shift:shift + 127], bits)]
        assert len(matches) == 1
        offsets.add(matches[0])
    assert len(offsets) == 127


def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-7] ^ b[n-6] run by hand from seven 1s
    history = [1] * 7
    for _ in range(20):
        history.append(history[-7] ^ history[-6])
    assert prbs.prbs7(20).tolist() == history[7:]


@pytest.mark.parametrize("state", [0, 128, -1, 1.5, True, "7f"])
def test_bad_start_state_raises(state):
    with pytest.raises((ValueError, TypeError)):
        prbs.prbs7(10, state)


def test_bad_count_raises():
    with pytest.raises(ValueError):
        prbs.prbs7(-1)


def test_aggressor_patterns_are_fixed_and_unrelated():
    first, second = prbs.aggressor_patterns(2000)
    again = prbs.aggressor_patterns(2000)
    assert np.array_equal(first, again[0]) and np.array_equal(second, again[1])

    # small correlation at every lag between any two lanes
    lanes = [2.0 * prbs.prbs7(2000) - 1, 2.0 * first - 1, 2.0 * second - 1]
    for one, other in [(0, 1), (0, 2), (1, 2)]:
        worst = max(abs(np.dot(lanes[one][:1500], lanes[other][lag:lag + 1500])) / 1500 for lag in range(500))
        assert worst < 0.15


def test_aggressors_switch_from_the_start():
    for pattern in prbs.aggressor_patterns(46):
        runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[2], pattern, [2]]))))
        assert runs.max() <= 5


# ------------------------------------------------------------------------------
# Optical and aggressor sources
# ------------------------------------------------------------------------------

def test_optical_levels_at_60_uapp():
    low, high = stimulus.optical_levels(60e-6)
    assert low == pytest.approx(25e-6, rel=1e-12)
    assert high == pytest.approx(100e-6, rel=1e-12)
    assert 0.8 * (high - low) == pytest.approx(60e-6, rel=1e-12)


def test_optical_pwl_levels_edges_and_lead_in():
    bits = prbs.prbs7(40)
    source = stimulus.optical_pwl(bits, 60e-6, lead_in=0.5e-9)
    times, values = pwl_points(source.text)
    assert np.all(np.diff(times) > 0)
    assert f"{source}" == source.text
    assert np.array_equal(source.bits, bits)
    assert np.allclose(source.times, 0.5e-9 + UI * np.arange(40), rtol=0, atol=1e-18)

    # average power through its lead-in, then 25 uW and 100 uW at the bit centres
    assert np.interp([0.0, 0.49e-9], times, values) == pytest.approx([62.5e-6, 62.5e-6], rel=1e-9)
    centres = np.interp(source.times + UI / 2, times, values)
    assert np.allclose(centres, np.where(bits == 1, 100e-6, 25e-6), rtol=1e-9)

    # each 10 ps edge is centred on its bit boundary
    rising = int(np.nonzero((bits[1:] == 1) & (bits[:-1] == 0))[0][0]) + 1
    boundary = source.times[rising]
    assert np.interp([boundary - 5e-12, boundary, boundary + 5e-12], times, values) \
        == pytest.approx([25e-6, 62.5e-6, 100e-6], rel=1e-9)


def test_optical_pwl_starts_at_the_zero_level_on_request():
    source = stimulus.optical_pwl([0, 0, 1, 0], 60e-6, lead_in=0.2e-9, start="zero")
    times, values = pwl_points(source.text)
    assert values[0] == pytest.approx(25e-6)
    assert np.interp(0.2e-9 + 2.5 * UI, times, values) == pytest.approx(100e-6)


def test_aggressor_pwl_swing_edges_and_skew():
    bits = prbs.prbs9(30)
    source = stimulus.aggressor_pwl(bits, 0.35, lead_in=0.5e-9, skew=20e-12)
    times, values = pwl_points(source.text)
    assert values[0] == pytest.approx(0.35)
    assert np.allclose(source.times, 0.52e-9 + UI * np.arange(30), rtol=0, atol=1e-18)
    centres = np.interp(source.times + UI / 2, times, values)
    assert np.allclose(centres, np.where(bits == 1, 0.365, 0.335), rtol=1e-9)

    # 15 ps from level to level
    change = int(np.nonzero(bits[1:] != bits[:-1])[0][0]) + 1
    edge = [time for time in times if abs(time - source.times[change]) <= 7.5e-12 + 1e-18]
    assert edge[-1] - edge[0] == pytest.approx(15e-12, rel=1e-6)


@pytest.mark.parametrize("bits, options", [
    ([], {}),
    ([0, 1, 2], {}),
    ([[0, 1], [1, 0]], {}),
    ([0, 1], {"edge": UI}),
    ([0, 1], {"edge": 0.0}),
    ([0, 1], {"lead_in": 4e-12}),
    ([0, 1], {"start": "middle"}),
    ([0, 1], {"swing": -60e-6}),
], ids=["empty", "two", "nested", "edge of one UI", "no edge", "short lead-in", "bad start", "negative swing"])
def test_bad_stimulus_raises(bits, options):
    with pytest.raises(ValueError):
        stimulus.optical_pwl(bits, **options)

