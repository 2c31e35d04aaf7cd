# ------------------------------------------------------------------------------
# test_trim_search.py
# Aimed searches at many codes in one ngspice
# ------------------------------------------------------------------------------

import pytest

from sim import bisect, spice, threshold, trim_search

VDD = 0.7

# thresholds at code 0; bit 0 of each slicer's code adds a millivolt
FAKE = {"ep": 0.8e-3, "em": -0.6e-3, "op": 1.7e-3, "om": -1.2e-3}
BIT_STEP = 1e-3


def fake_deck():
    """Ideal comparators, clocked like the aimed searches, whose thresholds follow bit 0 of their codes."""
    first = threshold.aimed_first_edge(trim_search.LEAD)
    lines = ["ideal comparators under searches at two codes", f".param vdd={VDD}",
             "Vcoarse coarse 0 dc 0", "Vfine level coarse dc 0",
             f"Vck ck 0 pulse(0 0.7 {first - 7.5e-12:.6g} 15p 15p 47.5p 125p)",
             f"Vckb ckb 0 pulse(0 0.7 {first + 62.5e-12 - 7.5e-12:.6g} 15p 15p 47.5p 125p)",
             ".model sampler sw vt=0.35 vh=0 ron=100 roff=1e12"]
    for name, value in FAKE.items():
        lines += [f"V{name}{bit} {name}{bit} 0 dc 0" for bit in range(7)]
        clock, start = ("ck", first) if name in ("ep", "em") else ("ckb", first + 62.5e-12)
        since = f"(time - {start:.6g} - 125p * floor((time - {start:.6g}) / 125p))"
        level = f"({value:.9g} + {BIT_STEP:g} * v({name}0) / {VDD})"
        lines += [f"B{name} c{name} 0 v = v(level) > {level} ? 0.7 : 0",
                  f"S{name} c{name} {name}_q {clock} 0 sampler", f"C{name} {name}_q 0 10f",
                  f"R{name} {name}_q 0 1e12",
                  f"Bsp_{name} xbank.sp_{name} 0 v = 0",
                  f"Bsn_{name} xbank.sn_{name} 0 v = 0.35 * tanh(0.85 * exp(({since} - 5p) / 1.9p) / 0.35"
                  f" * (v(level) - {level}))"]
    return "\n".join(lines + [".end"]) + "\n"


def test_session_reads_back_each_step(tmp_path):
    deck = "rc\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 3k\n.end\n"
    with trim_search.Session(deck, tmp_path, "rc") as session:
        assert spice.values(session.run(["op", "let vb = v(b)", "print vb"]))["vb"] == pytest.approx(0.75)
        assert spice.values(session.run(["alter v1 dc = 2", "op", "let vb = v(b)", "print vb"]))["vb"] == \
            pytest.approx(1.5)
    assert "session step 2 done" in (tmp_path / "rc.log").read_text()


def test_session_step_with_an_error_fails(tmp_path):
    deck = "rc\nV1 a 0 dc 1\nR1 a 0 1k\n.end\n"
    with trim_search.Session(deck, tmp_path, "rc") as session:
        with pytest.raises(spice.SimulationError):
            session.run(["op", "nosuchcommand"])


def test_code_lines_reset_before_the_codes():
    lines = trim_search.code_lines(5, "tt", {"ep": 0.0}, {"ep": 1e-3}, None, None, "2p")
    reset, first_code = lines.index("reset"), lines.index("alter vep0 dc = 0.7")
    assert reset < first_code
    assert "alter vom1 dc = 0" in lines and "alter vom2 dc = 0.7" in lines
    assert any(line.startswith("tran ") and line.endswith(" 2p") for line in lines)


def test_searches_at_two_codes_in_one_session(tmp_path):
    predictions = {name: 0.0 for name in FAKE}
    widths = {name: 2e-3 for name in FAKE}
    with trim_search.Session(fake_deck(), tmp_path, "fake") as session:
        for code in (0, 1, 0):
            log = session.run(trim_search.code_lines(code, "tt", predictions, widths, None, None, "1p"))
            found, _ = bisect.thresholds(log, list(FAKE), VDD)
            for name, value in FAKE.items():
                assert found[name] == pytest.approx(value + code * BIT_STEP, abs=bisect.RESOLUTION / 2), name


def test_one_slicer_a_run_tests_early(tmp_path):
    # each slicer alone after a reset, so its tests start again at the first edge
    with trim_search.Session(fake_deck(), tmp_path, "fake") as session:
        for name, value in FAKE.items():
            log = session.run(trim_search.code_lines(1, "tt", {name: value}, {name: 0.1e-3}, None, None, "1p"))
            found, records = bisect.thresholds(log, [name], VDD)
            assert found[name] == pytest.approx(value + BIT_STEP, abs=bisect.RESOLUTION / 2)
            assert {record.slicer for record in records} == {name}
            assert max(record.edge_time for record in records) < 1.5e-9
