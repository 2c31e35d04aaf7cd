# ------------------------------------------------------------------------------
# test_threshold.py
# Threshold bisection: records, brackets and the control script
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from sim import bisect, corners, spice, threshold

VDD = 0.7
HIGH, LOW = 0.7, 0.0


def record(level, slicer="ep", previous=HIGH, output=HIGH, other=LOW, edge=0):
    phase = dict((name, clock) for name, _, clock in bisect.SLICERS)[slicer]
    names = [name for name, _, clock in bisect.SLICERS if clock == phase]
    outputs = {names[0]: output if names[0] == slicer else other, names[1]: output if names[1] == slicer else other}
    previous_states = {name: previous if name == slicer else LOW for name in names}
    return bisect.Decision(edge, slicer, phase, level, 1e-9, 1.08e-9, outputs, previous_states)


def fake_search(threshold_value, start, width, slicer="ep"):
    """Records of a bisection run against an ideal slicer, each test after a firm 1."""
    zero, one, records = None, None, []
    level, step = start, width
    for edge in range(60):
        if zero is not None and one is not None and one - zero <= bisect.RESOLUTION:
            break
        if edge == 0:
            level = start
        elif zero is not None and one is not None:
            level = 0.5 * (zero + one)
        elif one is not None:
            level, step = one - step, 2 * step
        else:
            level, step = zero + step, 2 * step
        decision = int(level > threshold_value)
        records.append(record(level, slicer, HIGH, HIGH if decision else LOW, edge=edge))
        if decision:
            one = level if one is None else min(one, level)
        else:
            zero = level if zero is None else max(zero, level)
    return records


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [3.7e-3, -5.2e-3, 0.013e-3, 171.3e-3])
def test_known_threshold(value):
    records = fake_search(value, 0.0, 2e-3)
    found = bisect.threshold(records, "ep", VDD)
    assert found == pytest.approx(value, abs=bisect.RESOLUTION / 2)


def test_factor_of_two_and_sign_are_caught():
    found = bisect.threshold(fake_search(4e-3, 0.0, 2e-3), "ep", VDD)
    for wrong in (2e-3, 8e-3, -4e-3):
        assert abs(found - wrong) > 1e-3


def test_order_of_records_does_not_matter():
    records = fake_search(-1.234e-3, 1e-3, 0.5e-3)
    assert bisect.threshold(records[::-1], "ep", VDD) == bisect.threshold(records, "ep", VDD)


def test_decision_after_a_zero_counts_as_zero():
    # the firm 1 failed, so the slicer lies above both levels
    records = [record(1e-3, previous=LOW, output=HIGH), record(0.99e-3, output=LOW), record(1.005e-3, output=HIGH)]
    assert bisect.counts(records[0], "ep", VDD) == 0
    assert bisect.bracket(records, "ep", VDD) == (1e-3, 1.005e-3)


def test_only_the_tested_slicer_counts():
    test = record(2e-3, slicer="ep", output=HIGH, other=HIGH)
    assert bisect.counts(test, "em", VDD) is None
    assert bisect.counts(test, "ep", VDD) == 1


def test_shared_record_counts_for_both_slicers_on_its_clock():
    test = record(2e-3, slicer="ep", output=HIGH, other=HIGH)
    test.previous["em"] = HIGH
    test.prior = 4e-3
    assert bisect.counts(test, "em", VDD) == 1
    assert bisect.counts(test, "ep", VDD) == 1
    assert bisect.counts(test, "op", VDD) is None


def test_shared_zero_after_a_failed_firm_edge_needs_a_firm_step_above():
    test = record(2e-3, slicer="ep", previous=LOW, output=HIGH)
    test.prior = 2e-3 + bisect.FIRM_STEP
    assert bisect.counts(test, "ep", VDD) == 0
    test.prior = 2e-3 + 0.2 * bisect.FIRM_STEP
    assert bisect.counts(test, "ep", VDD) is None


def test_zero_input_check_counts_a_one_only_after_a_one():
    names = ["op", "om"]
    check = bisect.Decision(0, None, 1, 0.0, 1e-9, 1.08e-9, dict(zip(names, (HIGH, LOW))), dict(zip(names, (LOW, LOW))))
    assert bisect.counts_at_zero(check, "op", VDD) is None
    assert bisect.counts_at_zero(check, "om", VDD) == 0


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_swapped_polarity_fails():
    records = [record(level, output=LOW if level > 1e-3 else HIGH) for level in (0.0, 0.5e-3, 1.5e-3, 2e-3)]
    with pytest.raises(bisect.SearchError, match="not below"):
        bisect.bracket(records, "ep", VDD)


def test_no_zero_or_no_one_fails():
    with pytest.raises(bisect.SearchError, match="no level decided 0"):
        bisect.bracket([record(1e-3, output=HIGH)], "ep", VDD)
    with pytest.raises(bisect.SearchError, match="no level decided 1"):
        bisect.bracket([record(1e-3, output=LOW)], "ep", VDD)


def test_wide_bracket_fails():
    records = [record(0.0, output=LOW), record(0.1e-3, output=HIGH)]
    with pytest.raises(bisect.SearchError, match="wider"):
        bisect.threshold(records, "ep", VDD)


def test_output_that_is_not_finite_fails():
    with pytest.raises(bisect.SearchError):
        bisect.counts(record(0.0, output=float("nan")), "ep", VDD)


LINE = ("search edge 3 slicer 2 phase 1 coarse 0.0012 fine 3.45e-06 tedge 1.2e-09 tstop 1.28e-09 "
        "pa 0.69 pb 0.001 qa 0.7 qb 0.002")


def test_record_line_is_read():
    [found] = bisect.read_log("noise\n" + LINE + "\nmore noise\n")
    assert found.slicer == "op" and found.phase == 1
    assert found.level == pytest.approx(0.0012 + 3.45e-6, abs=1e-12)
    assert found.outputs == {"op": 0.7, "om": 0.002}
    assert found.previous == {"op": 0.69, "om": 0.001}


def test_record_line_with_prior_is_read():
    [found] = bisect.read_log(LINE + " prior 0.00321")
    assert found.prior == pytest.approx(0.00321)
    assert bisect.read_log(LINE)[0].prior is None


@pytest.mark.parametrize("line", [LINE.replace("qb 0.002", "qb"), LINE.replace("qa 0.7", "qa nan"),
                                  LINE + " prior nan", LINE + " prior",
                                  LINE.replace("slicer 2", "slicer 0"), LINE.replace("phase 1", "phase 3")])
def test_garbled_record_fails(line):
    with pytest.raises(bisect.SearchError):
        bisect.read_log(line)


def test_log_without_records_fails():
    with pytest.raises(bisect.SearchError, match="no search record"):
        bisect.thresholds("ngspice said nothing\n", ["ep"], VDD)


def test_late_read_fails():
    late = bisect.Decision(0, "ep", 0, 0.0, 1e-9, 1e-9 + bisect.READ_DELAY + 20e-12, {"ep": HIGH}, {"ep": HIGH})
    with pytest.raises(bisect.SearchError, match="planned"):
        bisect.check_times([late])


def test_bad_search_requests_are_refused():
    with pytest.raises(ValueError):
        bisect.search_control({}, {}, VDD, 1e-9)
    with pytest.raises(ValueError):
        bisect.search_control({"xx": 0.0}, {"xx": 1e-3}, VDD, 1e-9)
    with pytest.raises(ValueError):
        bisect.search_control({"ep": 0.0}, {"ep": 0.0}, VDD, 1e-9)
    with pytest.raises(ValueError):
        threshold.code_bits(128)
    with pytest.raises(ValueError):
        bisect.search_control({"ep": 0.0}, {"ep": 1e-3}, VDD, 1e-9, movable=["ep"])
    with pytest.raises(ValueError):
        bisect.search_control({"ep": 0.0}, {"ep": 1e-3}, VDD, 1e-9, guide=threshold.output_difference())


def test_plain_search_is_unchanged_by_the_shared_options():
    lines = bisect.search_control({"ep": 0.0, "op": 1e-3}, {"ep": 2e-3, "op": 2e-3}, VDD, 1e-8, check_edges=2)
    assert not any("prior" in line or "bcheck" in line or "bgain" in line for line in lines)


# ------------------------------------------------------------------------------
# The control script against clocked ideal comparators
# ------------------------------------------------------------------------------

FAKE = {"ep": 3.7e-3, "em": -1.25e-3, "op": 0.4e-3, "om": -6.1e-3}


def fake_deck(values, stop, search=True, check_edges=0, **options):
    lines = ["ideal comparators under the search script", ".param vdd=0.7",
             "Vcoarse coarse 0 dc 0", "Vfine level coarse dc 0",
             f"Vck ck 0 pulse(0 0.7 {bisect.FIRST_EDGE - 7.5e-12:.6g} 15p 15p 47.5p 125p)",
             f"Vckb ckb 0 pulse(0 0.7 {bisect.FIRST_EDGE + 62.5e-12 - 7.5e-12:.6g} 15p 15p 47.5p 125p)",
             ".model sampler sw vt=0.35 vh=0 ron=100 roff=1e12"]
    for name, value in values.items():
        clock = "ck" if name in ("ep", "em") else "ckb"
        lines += [f"B{name} c{name} 0 v = v(level) > {value:.9g} ? 0.7 : 0",
                  f"S{name} c{name} {name}_q {clock} 0 sampler", f"C{name} {name}_q 0 10f",
                  f"R{name} {name}_q 0 1e12"]
    searched = values if search else {}
    if options.get("guide"):
        # a difference that grows with the distance from the threshold, 0.3 mV off it
        for name, value in values.items():
            lines.append(f"Bd{name} d{name} 0 v = 0.2 * tanh(200 * (v(level) - {value - 0.3e-3:.9g}))")
        options["guide"] = {name: f"v(d{name})[length(time) - 1]" for name in values}
    lines += [".control", *bisect.search_control({name: 0.0 for name in searched}, {name: 2e-3 for name in searched},
                                                 0.7, stop, tmax="5p", check_edges=check_edges, **options),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_control_script_finds_known_thresholds(tmp_path):
    log = spice.run(fake_deck(FAKE, bisect.run_length()), tmp_path, "fake")
    found, records = bisect.thresholds(log, list(FAKE), 0.7)
    for name, value in FAKE.items():
        assert found[name] == pytest.approx(value, abs=bisect.RESOLUTION / 2), name
    assert re.search(r"search finished after \d+ tests", log)


@pytest.mark.parametrize("guided", [False, True])
def test_shared_search_finds_known_thresholds(tmp_path, guided):
    options = {"shared": True, "guide": guided}
    log = spice.run(fake_deck(FAKE, bisect.run_length(), **options), tmp_path, "shared")
    found, records = bisect.thresholds(log, list(FAKE), 0.7)
    for name, value in FAKE.items():
        assert found[name] == pytest.approx(value, abs=bisect.RESOLUTION / 2), name
    assert all(record.prior is not None for record in records)


def test_slicer_failing_its_check_is_not_searched(tmp_path):
    # em and om decide 1 at zero, so with both movable only ep and op are searched
    log = spice.run(fake_deck(FAKE, bisect.run_length(check_edges=2), check_edges=2, shared=True,
                              movable=["em", "om", "op"]), tmp_path, "movable")
    records = bisect.read_log(log)
    assert {record.slicer for record in records} == {"ep", "op"}
    found, _ = bisect.thresholds(log, ["ep", "op"], 0.7)
    assert found["op"] == pytest.approx(FAKE["op"], abs=bisect.RESOLUTION / 2)


def test_calibration_check_reads_decisions_at_zero(tmp_path):
    # the latches start at 0, so a 1 counts from the second edge on
    log = spice.run(fake_deck(FAKE, bisect.run_length(check_edges=2), search=False, check_edges=2), tmp_path, "check")
    found = bisect.checks(log, 0.7)
    assert found == {"ep": [0, 0], "em": [1], "op": [0, 0], "om": [1]}


# ------------------------------------------------------------------------------
# Aimed search against clocked ideal comparators
# ------------------------------------------------------------------------------

def aimed_fake_deck(values, offset=0.3e-3, search=True, check=False, gains=None, learnt=None):
    """Ideal comparators whose output difference grows as exp(t / 2 ps) from their clock edge, like the
    slicers at tt, and crosses zero offset below the decision threshold."""
    lines = ["ideal comparators under the aimed search script", ".param vdd=0.7",
             "Vcoarse coarse 0 dc 0", "Vfine level coarse dc 0", "Vcal cal 0 dc 0", "Vcalb calb 0 dc 0.7",
             f"Vck ck 0 pulse(0 0.7 {bisect.FIRST_EDGE - 7.5e-12:.6g} 15p 15p 47.5p 125p)",
             f"Vckb ckb 0 pulse(0 0.7 {bisect.FIRST_EDGE + 62.5e-12 - 7.5e-12:.6g} 15p 15p 47.5p 125p)",
             ".model sampler sw vt=0.35 vh=0 ron=100 roff=1e12"]
    for name, value in values.items():
        clock, start = ("ck", bisect.FIRST_EDGE) if name in ("ep", "em") else ("ckb", bisect.FIRST_EDGE + 62.5e-12)
        since = f"(time - {start:.6g} - 125p * floor((time - {start:.6g}) / 125p))"
        lines += [f"B{name} c{name} 0 v = v(level) > {value:.9g} ? 0.7 : 0",
                  f"S{name} c{name} {name}_q {clock} 0 sampler", f"C{name} {name}_q 0 10f",
                  f"R{name} {name}_q 0 1e12",
                  f"Bd{name} d{name} 0 v = 0.35 * tanh(0.85 * exp(({since} - 5p) / 1.9p) / 0.35"
                  f" * (v(level) - {value - offset:.9g}))"]
    difference = {name: f"v(d{name})" for name in values}
    searched = values if search else {}
    lines += [".control", *bisect.aimed_control({name: 0.0 for name in searched}, {name: 2e-3 for name in searched},
                                                0.7, bisect.aim_length(), difference, tmax="1p", gains=gains,
                                                learnt=learnt, check=threshold.switch_to_calibration(0.7) if check else None),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset", [0.0, 0.3e-3])
def test_aimed_search_finds_known_thresholds(tmp_path, offset):
    log = spice.run(aimed_fake_deck(FAKE, offset), tmp_path, "aimed")
    found, records = bisect.thresholds(log, list(FAKE), 0.7)
    for name, value in FAKE.items():
        assert found[name] == pytest.approx(value, abs=bisect.RESOLUTION / 2), name
    assert all(record.prior is not None for record in records)
    assert len(records) < bisect.MAX_EDGES
    gains, learnt = bisect.probe_gains(log)
    assert len(gains) == len(bisect.AIM_PROBES) and any(learnt)


def test_aimed_search_takes_fewer_tests_than_bisection(tmp_path):
    # readings centred on the thresholds, against the same search without them
    aimed = bisect.read_log(spice.run(aimed_fake_deck(FAKE, 0.0), tmp_path, "aimed"))
    plain = bisect.read_log(spice.run(fake_deck(FAKE, bisect.run_length(), shared=True), tmp_path, "plain"))
    assert len(aimed) <= 0.6 * len(plain)


def test_aimed_check_at_the_end_reads_decisions_at_zero(tmp_path):
    log = spice.run(aimed_fake_deck(FAKE, search=False, check=True), tmp_path, "aimed_check")
    found = bisect.checks(log, 0.7)
    assert {name: values[0] for name, values in found.items()} == {"ep": 0, "em": 1, "op": 0, "om": 1}
    records = bisect.read_log(log, kind="check")
    assert all(record.level == 0 for record in records)


def test_learnt_gains_are_carried_into_the_next_run(tmp_path):
    first = spice.run(aimed_fake_deck(FAKE, 0.0), tmp_path, "first")
    gains, learnt = bisect.probe_gains(first)
    second = spice.run(aimed_fake_deck(FAKE, 0.0, gains=gains, learnt=learnt), tmp_path, "second")
    carried = bisect.probe_gains(second)[1]
    assert all(after >= before for before, after in zip(learnt, carried))
    assert "bgain[4] = " + f"{gains[4]:.12g}" in aimed_fake_deck(FAKE, gains=gains, learnt=learnt)


CASES = corners.ROOT / "tests" / "cases" / "offset"


def test_aimed_search_log_is_read():
    log = (CASES / "aimed_tt_seed1.log").read_text()
    found, records = bisect.thresholds(log, list(threshold.SLICERS), 0.7)
    known = {"ep": 2.27097e-3, "em": 1.29517e-3, "op": -1.40176e-3, "om": -0.35729e-3}
    for name, value in known.items():
        assert found[name] == pytest.approx(value, abs=1e-8), name
    assert len(records) == 11
    assert bisect.checks(log, 0.7) == {"ep": [0], "em": [0], "op": [1], "om": [1]}
    gains, learnt = bisect.probe_gains(log)
    assert gains[12] == pytest.approx(2780.74) and learnt[:5] == [0, 1, 0, 1, 1]


def test_aimed_search_log_cut_short_or_without_gains_fails():
    with pytest.raises(bisect.SearchError, match="garbled"):
        bisect.checks((CASES / "aimed_garbled_check.log").read_text(), 0.7)
    with pytest.raises(bisect.SearchError, match="gains"):
        bisect.probe_gains((CASES / "aimed_no_gains.log").read_text())


GAINS_LINE = "probe gains " + " ".join(["1.5"] * len(bisect.AIM_PROBES)) + " learnt " + " ".join(["0"] * len(bisect.AIM_PROBES))


@pytest.mark.parametrize("log", ["no gains here\n", GAINS_LINE.replace(" 1.5", "", 1),
                                 GAINS_LINE.replace("1.5", "-1.5", 1), GAINS_LINE.replace("1.5", "nan", 1)])
def test_missing_or_garbled_probe_gains_fail(log):
    with pytest.raises(bisect.SearchError):
        bisect.probe_gains(log)


def test_probe_gains_are_read():
    gains, learnt = bisect.probe_gains("noise\n" + GAINS_LINE.replace("learnt 0", "learnt 1") + "\n")
    assert gains == [1.5] * len(bisect.AIM_PROBES) and learnt[0] == 1 and sum(learnt) == 1


def test_bad_aimed_requests_are_refused():
    difference = threshold.output_waveforms()
    with pytest.raises(ValueError):
        bisect.aimed_control({}, {}, VDD, 1e-9, difference)
    with pytest.raises(ValueError):
        bisect.aimed_control({"xx": 0.0}, {"xx": 1e-3}, VDD, 1e-9, difference)
    with pytest.raises(ValueError):
        bisect.aimed_control({"ep": 0.0}, {"ep": 0.0}, VDD, 1e-9, difference)
    with pytest.raises(ValueError):
        bisect.aimed_control({"ep": 0.0}, {"ep": 1e-3}, VDD, 1e-9, {"ep": "v(x)"})
    with pytest.raises(ValueError):
        bisect.aimed_control({"ep": 0.0}, {"ep": 1e-3}, VDD, 1e-9, difference, gains=[1.0])


def test_aborted_run_is_retried_and_a_last_abort_fails(tmp_path, monkeypatch):
    calls = []

    def aborting(deck, folder, name="run", minutes=30):
        calls.append(name)
        raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(spice, "run", aborting)
    with pytest.raises(spice.SimulationError):
        threshold.run_aimed(tmp_path, "aborts", (64,) * 4, "ff", 1, (tmp_path / "h", tmp_path / "c"),
                            {"ep": 0.0}, {"ep": 1e-3})
    assert calls == ["aborts", "aborts_1p"]
    monkeypatch.setattr(threshold, "TIME_STEPS", {"ff": ("1.5p",)})
    with pytest.raises(spice.SimulationError):
        threshold.run_aimed(tmp_path, "once", (64,) * 4, "ff", 1, (tmp_path / "h", tmp_path / "c"),
                            {"ep": 0.0}, {"ep": 1e-3})


# ------------------------------------------------------------------------------
# Bank deck text
# ------------------------------------------------------------------------------

def test_bank_deck_places_the_bank_first_and_sets_codes():
    deck = threshold.search_deck((64, 64, 10, 127), "tt", {"ep": 0.0}, {"ep": 1e-3})
    instances = [line.split()[0] for line in deck.splitlines()[1:]
                 if line and line[0].upper() in "XNRCVBGS" and not line.startswith(".")]
    assert instances[0] == "Xbank"
    assert "Vop1    op1s 0 0.7" in deck and "Vop0    op0s 0 0" in deck
    assert deck.splitlines()[0] == "slicer bank threshold search"


def test_seed_comes_before_the_header(tmp_path):
    text = threshold.compose("title\nbody\n", 7, (tmp_path / "h.spice", tmp_path / "c.spice"))
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == ".option seed=7" and lines[2].startswith(".include")


def test_nominal_step_and_coupling_time():
    assert threshold.nominal_step(0.7) == pytest.approx(2.713e-3, abs=1e-6)
    assert threshold.coupling_time("ss") > threshold.coupling_time("tt") > threshold.coupling_time("ff")
    assert threshold.coupling_time("tt") == pytest.approx(126.4e-9, rel=0.01)
    assert threshold.coupling_time("tt", input_c=10.4e-15) == pytest.approx(127.6e-9, rel=0.001)


def test_aimed_deck_starts_the_clocks_early_and_solves_without_gmin_stepping():
    deck = threshold.aimed_deck((64, 63, 65, 64), "tt", {"ep": 0.0}, {"ep": 1e-3})
    assert deck.splitlines()[0] == "slicer bank aimed threshold search"
    clock = next(line for line in deck.splitlines() if line.startswith("Vck "))
    assert "pulse(0 {vdd} 1e-11 " in clock
    assert threshold.aimed_first_edge() == pytest.approx(142.5e-12)
    assert ".option gminsteps=0" in deck.splitlines()
    assert "Vem0    em0s 0 0.7" in deck and "Vem6    em6s 0 0" in deck


# ------------------------------------------------------------------------------
# Slicer input capacitance
# ------------------------------------------------------------------------------

def fake_bank(capacitance):
    """bank_netlist stand-in: each data input behind 0.5 pF with a known capacitance to ground."""
    def netlist(codes, corner, cal=False, first_edge=None, lead=None, input_c=None):
        lines = [".param vdd=0.7", "Vcoarse coarse  0 dc 0", "Vck ck 0 dc 0", "Xbank coarse bank"]
        lines += [".subckt bank drive"]
        for name in threshold.SLICERS:
            lines += [f"Cs{name} drive inp_{name} 0.5p", f"Cin{name} inp_{name} 0 {capacitance:g}",
                      f"Rin{name} inp_{name} 0 1e12", f"Vn{name} inn_{name} 0 dc 0"]
        return lines + [".ends bank"]
    return netlist


@pytest.mark.parametrize("capacitance", [5.4e-15, 10.8e-15])
def test_input_capacitance_known_answer(tmp_path, monkeypatch, capacitance):
    monkeypatch.setattr(threshold, "bank_netlist", fake_bank(capacitance))
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param rscale=1 cscale=1 cwire=0\n")
    cells.write_text("\n")
    found = threshold.input_capacitance("tt", (header, cells), tmp_path)
    assert found == pytest.approx(capacitance, rel=0.01)


def test_input_capacitance_without_its_readings_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30: "before0_ep = 0.02\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        threshold.input_capacitance("tt", (tmp_path / "h", tmp_path / "c"), tmp_path)


# ------------------------------------------------------------------------------
# Held trim DACs
# ------------------------------------------------------------------------------

def operating_point(codes, drop=0.0, shift=0.0):
    """Op log of ideal DACs on a 0.52 / 0.18 V ladder, each driver dropping drop volts, taps moved by shift."""
    high, low = 0.52, 0.18
    legs, _ = threshold.dac_legs()
    lines = [f"hi = {high!r}", f"lo = {low!r}", "mid = 0.35"]
    for name, code in zip(threshold.SLICERS, codes):
        bits = threshold.code_bits(code)
        upper = sum(1 / value for leg, value in legs.items() if leg == "dt" or not bits[int(leg[1:])])
        total = sum(1 / value for value in legs.values())
        tap = low + (high - low) * upper / total
        lines.append(f"tap_{name} = {tap + shift!r}")
        for leg in legs:
            on_low = leg != "dt" and bits[int(leg[1:])]
            lines.append(f"{name}_{leg} = {(low + drop if on_low else high - drop)!r}")
    return "\n".join(lines) + "\n"


def test_held_dacs_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30: operating_point((64, 1, 127, 96)))
    held = threshold.held_dacs((64, 1, 127, 96), "tt", 1, (tmp_path / "h", tmp_path / "c"), tmp_path, "op")
    assert held["ep"]["resistances"] == pytest.approx((100e3, 100e3), rel=1e-9)
    assert held["em"]["resistances"] == pytest.approx((6.4e6 / 127, 6.4e6), rel=1e-9)
    assert held["op"]["resistances"] == pytest.approx((6.4e6, 6.4e6 / 127), rel=1e-9)
    assert held["om"]["resistances"] == pytest.approx((200e3, 200e3 / 3), rel=1e-9)
    assert held["ep"]["tap"] == pytest.approx(0.35) and held["mid"] == 0.35


def test_held_dacs_take_the_driver_drop_into_the_legs(tmp_path, monkeypatch):
    # at code 64 every leg sees 0.17 V less the drop, so each resistance grows by 0.17 / (0.17 - drop)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30: operating_point((64,) * 4, 1.7e-3))
    held = threshold.held_dacs((64,) * 4, "tt", 1, (tmp_path / "h", tmp_path / "c"), tmp_path, "op")
    assert held["op"]["resistances"] == pytest.approx((101.0101e3, 101.0101e3), rel=1e-6)


def test_held_dacs_fail_without_a_leg_on_each_rail_or_a_node(tmp_path, monkeypatch):
    files = (tmp_path / "h", tmp_path / "c")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30: operating_point((0, 64, 64, 64)))
    with pytest.raises(spice.SimulationError, match="no leg"):
        threshold.held_dacs((0, 64, 64, 64), "tt", 1, files, tmp_path, "op")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30: "hi = 0.52\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        threshold.held_dacs((64,) * 4, "tt", 1, files, tmp_path, "op")


def test_held_bank_keeps_one_draw_for_each_dac_device():
    held = {name: {"resistances": (1e5 + index, 2e5 + index)} for index, name in enumerate(threshold.SLICERS)}
    lines = threshold.held_bank(held)
    dac = threshold.DAC.read_text()
    start = lines.index(".subckt held_dac hi lo out vss rhi=1 rlo=1")
    end = lines.index(".ends held_dac")
    assert sum(line.count("agauss(") for line in lines[start:end]) == dac.count("agauss(") == 15
    assert not any(line.split()[-1] == "trim_dac" for line in lines if line.startswith("X"))
    assert "Xdom hi lo tap_om vss held_dac rhi=100003 rlo=200003" in lines
    deck = threshold.aimed_deck((64,) * 4, "tt", {"ep": 0.0}, {"ep": 1e-3}, held=held)
    assert f".include {threshold.BANK}" not in deck and deck.count("held_dac rhi=") == 4


def start_log(taps, mid=0.35):
    rows = [f"xbank.mid {mid:.6f}"] + [f"xbank.tap_{name} {value:.6f}" for name, value in zip(threshold.SLICERS, taps)]
    return "Initial Transient Solution\n" + "\n".join(rows) + "\n"


def test_held_run_must_start_where_the_full_bank_did():
    held = {"mid": 0.35, **{name: {"tap": 0.34} for name in threshold.SLICERS}}
    threshold.check_held(start_log((0.340002,) * 4), held)
    with pytest.raises(spice.SimulationError, match="tap_op"):
        threshold.check_held(start_log((0.34, 0.34, 0.340005, 0.34)), held)
    with pytest.raises(spice.SimulationError, match="missing"):
        threshold.check_held("Initial Transient Solution\nxbank.mid 0.35\n", held)


def test_held_run_that_fails_runs_again_in_full(tmp_path, monkeypatch):
    calls = []

    def aborting(deck, folder, name="run", minutes=30):
        calls.append((name, "held_dac rhi=" in deck))
        raise spice.SimulationError("Transient op failed")
    held = {"mid": 0.35, **{name: {"tap": 0.35, "resistances": (1e5, 1e5)} for name in threshold.SLICERS}}
    monkeypatch.setattr(threshold, "held_dacs", lambda *arguments: held)
    monkeypatch.setattr(spice, "run", aborting)
    with pytest.raises(spice.SimulationError):
        threshold.run_aimed(tmp_path, "run", (64,) * 4, "tt", 1, (tmp_path / "h", tmp_path / "c"),
                            {"ep": 0.0}, {"ep": 1e-3}, hold=True)
    assert calls == [("run", True), ("run_1p", True), ("run_full", False), ("run_full_1p", False)]
    calls.clear()
    with pytest.raises(spice.SimulationError):
        threshold.run_aimed(tmp_path, "run", (64,) * 4, "tt", 1, (tmp_path / "h", tmp_path / "c"),
                            {"ep": 0.0}, {"ep": 1e-3})
    assert calls == [("run", False), ("run_1p", False)]


def test_held_run_that_starts_right_is_no_fallback(tmp_path, monkeypatch):
    held = {"mid": 0.35, **{name: {"tap": 0.34, "resistances": (1e5, 1e5)} for name in threshold.SLICERS}}
    monkeypatch.setattr(threshold, "held_dacs", lambda *arguments: held)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30: start_log((0.34,) * 4))
    monkeypatch.setattr(bisect, "probe_gains", lambda log: (None, None))
    monkeypatch.setattr(bisect, "thresholds", lambda log, names, vdd: ({"ep": 0.0}, []))
    result = threshold.run_aimed(tmp_path, "run", (64,) * 4, "tt", 1, (tmp_path / "h", tmp_path / "c"),
                                 {"ep": 0.0}, {"ep": 1e-3}, hold=True)
    assert result["fallback"] is False
