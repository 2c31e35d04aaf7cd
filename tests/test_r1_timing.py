# ------------------------------------------------------------------------------
# test_r1_timing.py
# Decision loop timing measurements on synthetic waveforms
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from rxlane import decision_timing as r1
from rxlane.decision_timing import PERIOD, START, UNIT_INTERVAL
from sim import corners, spice

VDD         = 0.7
STEP        = 0.25e-12
RAMP        = 2e-12
DATA_DELAY  = 40e-12
LATCH_DELAY = 30e-12
SLICER      = 20e-12
PHASE       = 90e-12
FLOP        = 15e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def levels(time, changes, initial):
    # rail-to-rail wave with 2 ps linear edges centred on each change time
    points, level = [(0.0, initial)], initial
    for moment, value in sorted(changes):
        if value != level:
            points += [(moment - RAMP / 2, level), (moment + RAMP / 2, value)]
            level = value
    times, values = zip(*points)
    return np.interp(time, times, values) * VDD


def slicer_edge(pair, parity, duty, skew):
    return START + pair * PERIOD + parity * (duty * PERIOD + skew)


def timing_waves(bits, duty=0.5, skew=0.0, flipped=(), weak=(), misjudged=()):
    # an ideal loop: SR latches 20 ps, D latch input 30 ps and output 40 ps after
    # the slicer edge, flip-flops 90 ps after the nominal edge and 15 ps to q
    # On a weak bit the slicer that the previous bit does not pick decides the
    # other way, and on a misjudged bit the slicer that it picks does.
    time = np.arange(0, r1.stop_time(bits), STEP)
    pairs = range(len(bits) // 2 + 4)
    waves = {
        "ck": levels(time, [(START + p * PERIOD, 1) for p in pairs] +
                     [(START + p * PERIOD + duty * PERIOD, 0) for p in pairs], 0),
        "ckb": levels(time, [(START + p * PERIOD + skew, 0) for p in pairs] +
                      [(START + p * PERIOD + duty * PERIOD + skew, 1) for p in pairs], 1),
    }
    for parity, (data, clock, output, latch, names) in enumerate(
            (("e", "clk_even", "q_even", "xdecision.even_d", ("ep", "em")),
             ("o", "clk_odd", "q_odd", "xdecision.odd_d", ("op", "om")))):
        stream = bits[parity::2]
        edges = [slicer_edge(pair, parity, duty, skew) for pair in range(len(stream))]
        waves[data] = levels(time, [(edge + DATA_DELAY, bit) for edge, bit in zip(edges, stream)], stream[0])
        waves[latch] = levels(time, [(edge + LATCH_DELAY, bit) for edge, bit in zip(edges, stream)], stream[0])
        for name in names:
            decided = []
            for pair, (edge, bit) in enumerate(zip(edges, stream)):
                index = 2 * pair + parity
                picked = index > 0 and name == names[1 - bits[index - 1]]
                wrong = index in (misjudged if picked else weak)
                decided.append((edge + SLICER, bit ^ int(wrong)))
            waves[f"{name}_q"] = levels(time, decided, stream[0])

        # demux flip-flops on the nominal clocks, one of two pairs each
        for flop in (0, 1):
            rises = [START + pair * PERIOD + parity * UNIT_INTERVAL + PHASE for pair in pairs if pair % 2 == flop]
            waves[f"{clock}{flop}"] = levels(time, [(rise, 1) for rise in rises] +
                                             [(rise + PERIOD, 0) for rise in rises], 0)
            captured = [(START + pair * PERIOD + parity * UNIT_INTERVAL + PHASE + FLOP,
                         stream[pair] ^ int(2 * pair + parity in flipped))
                        for pair in range(len(stream)) if pair % 2 == flop]
            waves[f"{output}{flop}"] = levels(time, captured, 0)
    return time, waves


@pytest.fixture(scope="module")
def bits():
    return r1.pattern()[0]


# ------------------------------------------------------------------------------
# Crossings and margins
# ------------------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    wave = np.array([0.0, 0.7, 0.7, 0.0])
    assert r1.crossings(time, wave, 0.35, +1) == pytest.approx([5e-12])
    assert r1.crossings(time, wave, 0.35, -1) == pytest.approx([25e-12])
    assert r1.crossings(time, wave, 0.35) == pytest.approx([5e-12, 25e-12])


def test_window_margins_known_answer():
    setups, holds = r1.window_margins(np.array([100e-12]), np.array([20e-12, 60e-12, 130e-12, 200e-12]))
    assert setups == pytest.approx([40e-12])
    assert holds == pytest.approx([30e-12])


def test_window_without_a_later_change_fails():
    with pytest.raises(ValueError):
        r1.window_margins(np.array([100e-12]), np.array([20e-12, 60e-12]))


# ------------------------------------------------------------------------------
# Timing of an ideal loop
# ------------------------------------------------------------------------------

def test_ideal_loop_at_even_duty(bits):
    time, waves = timing_waves(bits)
    report = r1.measure(time, waves, bits, VDD, 0.5, 0.0)
    assert report["errors"] == report["decision_errors"] == report["capture_errors"] == 0
    assert report["bits"] == len(range(r1.WARM_UP_BITS, len(bits) - 6))
    assert min(report["setup"]) == pytest.approx(PHASE - DATA_DELAY, abs=0.1e-12)
    assert min(report["hold"]) == pytest.approx(PERIOD + DATA_DELAY - PHASE, abs=0.1e-12)
    assert min(report["hold_end"]) == pytest.approx(PERIOD + DATA_DELAY, abs=0.1e-12)
    assert max(report["decision"]) == pytest.approx(LATCH_DELAY, abs=0.1e-12)
    assert min(report["latch_setup"]) == pytest.approx(UNIT_INTERVAL - LATCH_DELAY, abs=0.1e-12)
    assert min(report["latch_hold"]) == pytest.approx(PERIOD - UNIT_INTERVAL + LATCH_DELAY, abs=0.1e-12)


def test_late_odd_edge_takes_odd_setup(bits):
    # duty 53 % and ckb 3 ps late move the odd decisions 6.75 ps against fixed clocks
    late = 0.03 * PERIOD + 3e-12
    time, waves = timing_waves(bits, duty=0.53, skew=3e-12)
    report = r1.measure(time, waves, bits, VDD, 0.53, 3e-12)
    assert report["errors"] == 0
    assert min(report["setup"]) == pytest.approx(PHASE - DATA_DELAY - late, abs=0.1e-12)
    assert min(report["hold"]) == pytest.approx(PERIOD + DATA_DELAY - PHASE, abs=0.1e-12)
    assert min(report["latch_setup"]) == pytest.approx(UNIT_INTERVAL - LATCH_DELAY - 0.03 * PERIOD, abs=0.1e-12)


def test_wrong_capture_is_counted(bits):
    time, waves = timing_waves(bits, flipped=(21,))
    report = r1.measure(time, waves, bits, VDD, 0.5, 0.0)
    assert report["errors"] == 1
    assert report["capture_errors"] == 1
    assert report["decision_errors"] == 0


def test_slicers_that_disagree_follow_the_previous_bit(bits):
    # the other slicer is wrong on every bit from 8 on, so only the select rule
    # of the measurement keeps the count at zero
    weak = range(r1.WARM_UP_BITS, len(bits))
    time, waves = timing_waves(bits, weak=weak)
    report = r1.measure(time, waves, bits, VDD, 0.5, 0.0)
    assert report["decision_errors"] == report["errors"] == 0


def test_picked_slicer_that_decides_wrong_is_counted(bits):
    # bits 20 and 25 decided wrong by the picked slicer but captured as sent
    # count against the decision and the capture, not as errors
    time, waves = timing_waves(bits, misjudged=(20, 25))
    report = r1.measure(time, waves, bits, VDD, 0.5, 0.0)
    assert report["decision_errors"] == 2
    assert report["capture_errors"] == 2
    assert report["errors"] == 0


def test_missing_sampling_clock_fails(bits):
    time, waves = timing_waves(bits)
    waves["clk_odd1"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        r1.measure(time, waves, bits, VDD, 0.5, 0.0)


# ------------------------------------------------------------------------------
# Slicer offsets from the ramp
# ------------------------------------------------------------------------------

def ramp_waves(offsets, span=0.1, periods=120, windowed=False):
    time = np.arange(0, START + periods * PERIOD, STEP)
    data = -span + 2 * span * np.clip((time - START) / ((periods - 2) * PERIOD), 0, 1)
    if windowed:
        moments, values = zip(*r1.ramp_points())
        data = np.interp(time, START + PERIOD * np.array(moments), values)
    waves = {"data_source": data,
             "ck": levels(time, [(START + p * PERIOD, 1) for p in range(periods)] +
                          [(START + (p + 0.5) * PERIOD, 0) for p in range(periods)], 0),
             "ckb": levels(time, [(START + p * PERIOD, 0) for p in range(periods)] +
                           [(START + (p + 0.5) * PERIOD, 1) for p in range(periods)], 1)}
    for name, offset in offsets.items():
        tap = 0.04 if name.endswith("p") else -0.04
        waves[f"tap_{name}"] = np.full(time.size, tap)
        edges = START + (PERIOD / 2 if name.startswith("o") else 0) + PERIOD * np.arange(periods)
        decisions = np.interp(edges, time, data - tap) > offset
        waves[f"{name}_q"] = levels(time, [(edge + SLICER, int(bit)) for edge, bit in zip(edges, decisions)], 0)
    return time, waves


def test_ramp_thresholds_keep_their_sign():
    offsets = {"ep": 3e-3, "em": -4e-3, "op": 0.0, "om": 6e-3}
    time, waves = ramp_waves(offsets)
    found = r1.ramp_thresholds(time, waves, VDD)
    resolution = 0.2 / 118
    for name, offset in offsets.items():
        assert found[name] == pytest.approx(offset, abs=resolution)


def test_ramp_that_never_flips_fails():
    time, waves = ramp_waves({"ep": 0.0, "em": 0.0, "op": 0.0, "om": 0.5})
    with pytest.raises(ValueError):
        r1.ramp_thresholds(time, waves, VDD)


def test_ramp_runs_two_stretches_of_the_long_ramp_grid():
    # -100 mV plus 1.5625 mV a period: steps 19 to 58 and 70 to 109 hold
    # -70 to -10 mV and 10 to 70 mV, one period of climb between them
    points = r1.ramp_points()
    assert [period for period, _ in points] == [0, 39, 40, 79]
    steps = [(level - r1.RAMP_FROM) / r1.RAMP_STEP for _, level in points]
    assert steps == pytest.approx([19, 58, 70, 109])
    for (first, low), (last, high), centre in ((points[0], points[1], -r1.H1), (points[2], points[3], r1.H1)):
        assert (high - low) / (last - first) == pytest.approx(r1.RAMP_STEP)
        assert low <= centre - r1.RAMP_REACH and high >= centre + r1.RAMP_REACH
    assert r1.ramp_stop_time() == pytest.approx(START + 81 * PERIOD)


def test_windowed_ramp_finds_offsets_up_to_its_reach():
    offsets = {"ep": 25e-3, "em": -27e-3, "op": -12e-3, "om": 3e-3}
    time, waves = ramp_waves(offsets, periods=82, windowed=True)
    found = r1.ramp_thresholds(time, waves, VDD)
    for name, offset in offsets.items():
        assert found[name] == pytest.approx(offset, abs=r1.RAMP_STEP)


def test_offset_beyond_the_reach_of_the_ramp_fails():
    time, waves = ramp_waves({"ep": 0.0, "em": 0.0, "op": 35e-3, "om": 0.0}, periods=82, windowed=True)
    with pytest.raises(ValueError):
        r1.ramp_thresholds(time, waves, VDD)


# ------------------------------------------------------------------------------
# Worst of the cases
# ------------------------------------------------------------------------------

def case(setup, hold, decision, errors=0):
    return {"setup": [setup, 60e-12], "hold": [hold, 60e-12], "hold_end": [hold + 90e-12, 150e-12],
            "latch_setup": [20e-12], "latch_hold": [40e-12], "decision": [decision, 10e-12], "bits": 42,
            "errors": errors, "decision_errors": 0, "capture_errors": errors}


def test_summary_picks_the_worst_in_either_order():
    first, second = case(36e-12, 41e-12, 30e-12), case(39e-12, 37e-12, 44e-12, errors=1)
    for results in ([first, second], [second, first]):
        figures = r1.summary(results)
        assert figures["setup_ps"] == pytest.approx(36.0)
        assert figures["hold_ps"] == pytest.approx(37.0)
        assert figures["window_end_ps"] == pytest.approx(127.0)
        assert figures["decision_ps"] == pytest.approx(44.0)
        assert figures["bits"] == 84
        assert figures["errors"] == 1


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        r1.summary([])
    with pytest.raises(ValueError):
        r1.summary([case(np.nan, 40e-12, 30e-12)])


# ------------------------------------------------------------------------------
# Deck, pattern and inputs
# ------------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one(bits):
    samples = r1.pattern()[1]
    assert r1.DECK.read_text() == r1.deck_text(bits, samples)


def test_run_deck_carries_settings_and_header(bits):
    samples = r1.pattern()[1]
    deck = r1.deck_text(bits, samples, settings={"trim_ep": -2.5e-3, "duty": 0.53}, head=("h.spice", "c.spice"))
    lines = deck.splitlines()
    assert lines.index(".include h.spice") < lines.index(".include c.spice") < lines.index(
        ".include circuits/assembly/decision.sp")
    assert ".param duty=0.53 skew=0 phase_even=90p phase_odd=90p" in lines
    assert ".param trim_ep=-0.0025 trim_em=0 trim_op=0 trim_om=0" in lines


def test_unknown_or_garbled_setting_fails(bits):
    samples = r1.pattern()[1]
    with pytest.raises(ValueError):
        r1.deck_text(bits, samples, settings={"dutty": 0.5})
    with pytest.raises(ValueError):
        r1.deck_text(bits, samples, settings={"skew": float("nan")})


def test_offset_deck_stops_after_the_sr_latches(bits):
    samples = r1.pattern()[1]
    instances = lambda text: [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    ramp = instances(r1.deck_text(bits, samples, ramp=True))
    timing = instances(r1.deck_text(bits, samples))
    assert ramp == timing[:len(ramp)]
    assert ramp[-1] == "Xlatch_om"
    assert {"Xdecision", "Xdff_odd1"} <= set(timing) - set(ramp)


def mismatch_draws(bits, samples, ramp, folder, seed=1):
    devices = [("xslicer_ep", "ninp"), ("xslicer_op", "ninn"), ("xslicer_om", "npip"), ("xlatch_om", "nnq")]
    header, cells = folder / f"header_{seed}.spice", folder / "cells.spice"
    header.write_text(corners.header("tt", seed))
    cells.write_text(corners.cells_netlist())
    deck = r1.deck_text(bits, samples, ramp=ramp, head=(header, cells),
                        assembly=corners.ROOT / "circuits" / "assembly" / "decision.sp")
    shows = [f"show n.{instance}.{device} : delvtrand" for instance, device in devices]
    deck = "\n".join([deck.split(".control")[0], ".control", *shows, "quit", ".endc", ".end", ""])
    log = spice.run(deck, folder, f"draws_{int(ramp)}_{seed}", minutes=2)
    values = [float(value) for value in re.findall(r"delvtrand\s+(\S+)", log)]
    assert len(values) == len(devices)
    return values


def test_offset_and_timing_decks_draw_the_same_slicers(bits, tmp_path):
    samples = r1.pattern()[1]
    ramp = mismatch_draws(bits, samples, True, tmp_path)
    assert ramp == mismatch_draws(bits, samples, False, tmp_path)
    assert len(set(ramp)) == len(ramp) and all(value != 0 for value in ramp)
    assert ramp != mismatch_draws(bits, samples, True, tmp_path, seed=2)


def test_pattern_decides_as_sent():
    bits, samples = r1.pattern()
    r1.check_decisions(bits, samples)
    samples[12] = -samples[12]
    with pytest.raises(ValueError):
        r1.check_decisions(bits, samples)


def test_missing_or_garbled_waveform_fails(tmp_path):
    names = ["ck", "e"]
    with pytest.raises(OSError):
        r1.read_waves(tmp_path / "wave.txt", names)
    path = tmp_path / "wave.txt"
    rows = [f"{index * 1e-12:.3e} {0.1:.3e} {index * 1e-12:.3e} {0.2:.3e}" for index in range(200)]
    rows[50] = rows[50].replace("2.000e-01", "nan")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(spice.SimulationError):
        r1.read_waves(path, names)
    path.write_text("\n".join(rows[:20]).replace("nan", "0.2") + "\n")
    with pytest.raises(spice.SimulationError):
        r1.read_waves(path, names)


def test_outside_signoff_the_driver_refuses(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ValueError):
        r1.from_environment()
