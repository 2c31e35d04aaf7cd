# ------------------------------------------------------------------------------
# test_speculative.py
# Realised thresholds and pair disagreements of the lane
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import eyes
from sim import measure, slice_deck
from test_lane import VDD, square

UI = slice_deck.UI
PERIOD = 2 * UI
HOLD = 0.8 * PERIOD


# ------------------------------------------------------------------------------
# Window mean and realised threshold
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp_on_an_uneven_grid():
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 400), np.linspace(2e-9, 3e-9, 900)]))
    ramp = time / 10e-9
    assert measure.window_mean(time, ramp, 2e-9, 6e-9) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("threshold", [0.045, -0.045, 0.0123])
def test_realised_threshold_of_a_settled_coupling(threshold):
    # the pair is the signal less a held difference equal to the threshold
    time = np.arange(0, 20e-9, 0.5e-12)
    bits = (np.sin(2 * np.pi * time / 1.3e-9) > 0).astype(float)
    rest = 0.012
    signal = rest + 0.08 * (2 * bits - 1) + 0.003 * np.sin(2 * np.pi * time / 0.17e-9)
    pair = signal - rest - threshold
    found = measure.realised_threshold(time, signal, pair, 3e-9, 19e-9, rest)
    assert found == pytest.approx(threshold, abs=1e-6)


def test_realised_threshold_ignores_the_signal_mean():
    # an unbalanced pattern moves the pair's mean but not the threshold
    time = np.arange(0, 10e-9, 0.5e-12)
    signal = np.where(np.mod(time, 1e-9) < 0.8e-9, 0.05, -0.05)
    pair = signal - 0.02
    assert measure.realised_threshold(time, signal, pair, 1e-9, 9e-9, 0.0) == pytest.approx(0.02, abs=1e-6)
    assert np.mean(pair) != pytest.approx(-0.02, abs=1e-3)


def test_unsettled_coupling_reads_far_from_its_code():
    # a coupling still at code 64's bias holds no threshold at all
    time = np.arange(0, 10e-9, 0.5e-12)
    signal = 0.08 * np.sign(np.sin(2 * np.pi * time / 1e-9))
    settled = measure.realised_threshold(time, signal, signal - 0.045, 1e-9, 9e-9, 0.0)
    unsettled = measure.realised_threshold(time, signal, signal - 0.002, 1e-9, 9e-9, 0.0)
    step = 0.7 / 258
    assert abs(settled - 0.045) / step < 0.25
    assert abs(unsettled - 0.045) / step > 10


@pytest.mark.parametrize("case", ["none", "nan", "short", "outside", "text"])
def test_realised_threshold_refuses_bad_input(case):
    time = np.arange(0, 10e-9, 0.5e-12)
    arguments = {"times": time, "signal": np.zeros_like(time), "pair": np.zeros_like(time), "start": 1e-9,
                 "stop": 9e-9, "signal_at_rest": 0.0}
    if case == "none":
        arguments["pair"] = None
    elif case == "nan":
        arguments["signal"] = np.where(time > 5e-9, np.nan, 0.0)
    elif case == "short":
        arguments["pair"] = np.zeros(time.size - 1)
    elif case == "outside":
        arguments["stop"] = 11e-9
    elif case == "text":
        arguments["pair"] = ["0"] * time.size
    with pytest.raises(measure.MeasurementError):
        measure.realised_threshold(**arguments)


# ------------------------------------------------------------------------------
# Crossings and disagreements
# ------------------------------------------------------------------------------

def test_crossings_find_both_edges_and_keep_their_direction():
    time = np.arange(0, 1e-9, 0.25e-12)
    clock = square(time, PERIOD, 30e-12)
    rising = measure.crossings(time, clock, VDD / 2, +1)
    falling = measure.crossings(time, clock, VDD / 2, -1)
    assert rising[0] == pytest.approx(37.5e-12, abs=0.3e-12)
    assert falling[0] == pytest.approx(37.5e-12 + UI, abs=0.3e-12)
    assert measure.crossings(time, clock, VDD / 2).size == rising.size + falling.size


def latched(time, edges, decisions, delay=30e-12):
    # a latch output that takes each decision delay after its edge
    output = np.full(time.size, VDD * decisions[0])
    for edge, decision in zip(edges, decisions):
        output[time >= edge + delay] = VDD * decision
    return output


def lane_like(disagree_even, disagree_odd, bits=40, seed=3):
    time = np.arange(0, (bits + 4) * UI, 0.25e-12)
    clock = square(time, PERIOD, 0.0)
    rising = measure.crossings(time, clock, VDD / 2, +1)
    falling = measure.crossings(time, clock, VDD / 2, -1)
    generator = np.random.default_rng(seed)
    outputs = {}
    for phase, edges, apart in (("even", rising, disagree_even), ("odd", falling, disagree_odd)):
        plus = generator.integers(0, 2, edges.size)
        minus = plus.copy()
        minus[apart] = 1 - minus[apart]
        outputs[phase] = (latched(time, edges, plus), latched(time, edges, minus))
    instants = 7.5e-12 + UI * np.arange(2, bits)
    return time, clock, outputs, instants


def test_disagreements_are_counted_on_each_phase():
    # bits 2 to 39: even edges 1 to 19 and odd edges 1 to 19 decide them
    time, clock, outputs, instants = lane_like([3, 8, 9], [5])
    counts, decided = measure.pair_disagreements(time, clock, {key: value[0] for key, value in outputs.items()},
                                                 {key: value[1] for key, value in outputs.items()}, instants, VDD,
                                                 HOLD)
    assert counts == {"even": 3, "odd": 1}
    assert decided == {"even": 19, "odd": 19}


def test_disagreements_follow_the_phases_in_both_orders():
    time, clock, outputs, instants = lane_like([4], [2, 6, 7, 11])
    first = {key: value[0] for key, value in outputs.items()}
    second = {key: value[1] for key, value in outputs.items()}
    counts, _ = measure.pair_disagreements(time, clock, first, second, instants, VDD, HOLD)
    assert counts == {"even": 1, "odd": 4}
    swapped, _ = measure.pair_disagreements(time, clock, second, first, instants, VDD, HOLD)
    assert swapped == counts


def test_agreeing_pairs_count_none():
    time, clock, outputs, instants = lane_like([], [])
    counts, _ = measure.pair_disagreements(time, clock, {key: value[0] for key, value in outputs.items()},
                                           {key: value[1] for key, value in outputs.items()}, instants, VDD, HOLD)
    assert counts == {"even": 0, "odd": 0}


@pytest.mark.parametrize("case", ["flat clock", "short output", "late bit", "nan"])
def test_disagreements_refuse_bad_input(case):
    time, clock, outputs, instants = lane_like([1], [1])
    first = {key: value[0] for key, value in outputs.items()}
    second = {key: value[1] for key, value in outputs.items()}
    if case == "flat clock":
        clock = np.zeros_like(clock)
    elif case == "short output":
        first["odd"] = first["odd"][:-5]
    elif case == "late bit":
        instants = np.append(instants, time[-1] + 1e-9)
    elif case == "nan":
        second["even"] = np.where(time > 1e-9, np.nan, second["even"])
    with pytest.raises(measure.MeasurementError):
        measure.pair_disagreements(time, clock, first, second, instants, VDD, HOLD)


# ------------------------------------------------------------------------------
# Model's own eye
# ------------------------------------------------------------------------------

def test_budget_eye_is_the_peak_distortion_eye_less_bench_crosstalk():
    time = np.arange(-4 * UI, 36 * UI, 0.5e-12)
    victim = np.zeros_like(time)
    for index, value in {0: 0.10, 1: 0.04, 2: -0.01, -1: 0.005}.items():
        victim += value * np.clip(1 - np.abs(time - 90e-12 - index * UI) / UI, 0, None)
    aggressor = 0.002 * np.clip(1 - np.abs(time - 90e-12) / UI, 0, None)
    design = {"pulses": {"victim": (time, victim), "aggressors": [(time, aggressor), (time, 0.5 * aggressor)]}}
    assert eyes.budget_eye(design, 90e-12) == pytest.approx(0.10 - 0.01 - 0.005 - 0.003, abs=1e-5)
