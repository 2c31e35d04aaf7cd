# ------------------------------------------------------------------------------
# test_threshold.py
# Slicer threshold measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxlane import threshold as measure

PERIOD = measure.PERIOD
VDD = 0.7


def ramp(low, high, count):
    return np.linspace(low, high, count)


def ideal_slicer(inputs, offset):
    return (inputs > offset).astype(int)


def waveforms(offset, low=-0.02, high=0.02, cycles=80, kick=0.02):
    """Clock, ramped difference with kickback spikes, and a latch output that flips at offset."""
    time = np.arange(0, (cycles + 1) * PERIOD, 0.5e-12)
    phase = np.mod(time - 50e-12, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    difference = low + (high - low) * time / time[-1]

    # kickback: a short spike after each clock edge with zero mean over a period
    spike = np.where(phase < 10e-12, -kick, 0.0) + np.where((phase >= 10e-12) & (phase < 20e-12), kick, 0.0)
    difference = difference + spike

    # latch output follows the decision taken at the last rising edge
    edges = 50e-12 + PERIOD * np.arange(cycles + 1)
    decision = np.zeros_like(time)
    for edge in edges:
        value = low + (high - low) * edge / time[-1]
        decision[time >= edge + 20e-12] = VDD if value > offset else 0.0
    return time, clock, decision, difference


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [3.7e-3, -5.2e-3])
def test_known_threshold_of_a_ramp(offset):
    inputs = ramp(-0.02, 0.02, 401)
    found = measure.threshold(ideal_slicer(inputs, offset), inputs)
    assert found == pytest.approx(offset, abs=0.1e-3)


def test_factor_of_two_and_sign_are_caught():
    inputs = ramp(-0.02, 0.02, 401)
    found = measure.threshold(ideal_slicer(inputs, 4e-3), inputs)
    assert abs(found - 2e-3) > 1e-3
    assert abs(found - 8e-3) > 1e-3
    assert abs(found + 4e-3) > 1e-3


def test_falling_ramp_gives_the_same_threshold():
    inputs = ramp(0.02, -0.02, 401)
    assert measure.threshold(ideal_slicer(inputs, 1.5e-3), inputs) == pytest.approx(1.5e-3, abs=0.1e-3)


def test_threshold_from_waveforms_ignores_kickback():
    time, clock, decision, difference = waveforms(6e-3)
    decisions, inputs = measure.sample(time, clock, decision, difference, VDD / 2)
    assert measure.threshold(decisions, inputs) == pytest.approx(6e-3, abs=0.4e-3)


def test_swapped_polarity_fails():
    inputs = ramp(-0.02, 0.02, 401)
    with pytest.raises(measure.ThresholdError, match="fall"):
        measure.threshold(1 - ideal_slicer(inputs, 4e-3), inputs)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_empty_input_fails():
    with pytest.raises(measure.ThresholdError):
        measure.threshold([], [])


def test_unequal_lengths_fail():
    with pytest.raises(measure.ThresholdError):
        measure.threshold([0, 0, 1], [0.0, 0.1])


def test_not_a_number_fails():
    with pytest.raises(measure.ThresholdError):
        measure.threshold([0, 0, 1, 1], [0.0, 0.1, np.nan, 0.3])


def test_decisions_other_than_zero_and_one_fail():
    with pytest.raises(measure.ThresholdError):
        measure.threshold([0, 0, 0.5, 1], [0.0, 0.1, 0.2, 0.3])


def test_input_that_is_no_ramp_fails():
    with pytest.raises(measure.ThresholdError, match="monotonic"):
        measure.threshold([0, 1, 0, 1], [0.0, 0.2, 0.1, 0.3])


def test_no_transition_fails():
    with pytest.raises(measure.ThresholdError, match="no transition"):
        measure.threshold([0, 0, 0, 0], [0.0, 0.1, 0.2, 0.3])


def test_chattering_decisions_fail():
    with pytest.raises(measure.ThresholdError, match="transitions"):
        measure.threshold([0, 1, 0, 1, 1], [0.0, 0.1, 0.2, 0.3, 0.4])


def test_waveform_without_clock_edges_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.ThresholdError, match="clock edge"):
        measure.sample(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), VDD / 2)


def test_truncated_waveform_fails():
    time, clock, decision, difference = waveforms(6e-3)
    with pytest.raises(measure.ThresholdError):
        measure.sample(time, clock, decision[:-10], difference, VDD / 2)


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "bank.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(Exception):
        measure.bank_thresholds(path, VDD)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.bank_thresholds(tmp_path / "absent.txt", VDD)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_bank_deck_places_the_bank_first():
    deck = measure.bank_threshold_deck((64, 64, 10, 127), [(-0.01, 0.01, 20)])
    instances = [line.split()[0] for line in deck.splitlines()
                 if line and line[0].upper() in "XNRCV"]
    assert instances[0] == "Xbank"
    assert "Vop1    op1 0 {vdd}" in deck and "Vop0    op0 0 0" in deck


def test_bad_code_and_empty_ramp_are_refused():
    with pytest.raises(ValueError):
        measure.bank_threshold_deck((64, 64, 64, 128), [(-0.01, 0.01, 20)])
    with pytest.raises(ValueError):
        measure.bank_threshold_deck((64, 64, 64, 64), [])
