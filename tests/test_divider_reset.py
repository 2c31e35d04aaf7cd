# ------------------------------------------------------------------------------
# test_divider_reset.py
# Divider-reset measurement on synthetic clocks
# ------------------------------------------------------------------------------

import pytest

from sim import corners, spice

DECK = corners.ROOT / "benches" / "r3_divider_reset.sp"

VDD        = 0.7
EDGE       = 10e-12
CK_PERIOD  = 125e-12
CK_FIRST   = 124e-12
CK_HIGH    = 60e-12
PERIOD     = 4 * CK_PERIOD
HIGH       = 260e-12
LOW        = PERIOD - HIGH
PHASE      = 65e-12
SLOT       = 1
END        = 25.5e-9
REQUESTS   = [1e-9 + request * 3.065e-9 for request in range(8)]


# ------------------------------------------------------------------------------
# Synthetic clocks
# ------------------------------------------------------------------------------

def measurement_lines():
    # the committed deck's own analysis and control block, unchanged
    lines = DECK.read_text().splitlines()
    analysis = [line for line in lines if line.lower().startswith(".tran")]
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    assert len(analysis) == 1
    return analysis + lines[start:stop + 1]


def pwl(name, node, pulses):
    # rail-to-rail pulses with linear edges, so each crossing sits mid-edge
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    body = "\n".join(f"+ {moment:.6e} {level:g}" for moment, level in points)
    return f"{name} {node} 0 pwl(\n{body}\n+ )"


def ck_pulses():
    count = int((END - CK_FIRST) / CK_PERIOD) + 1
    return [(CK_FIRST + n * CK_PERIOD, CK_FIRST + n * CK_PERIOD + CK_HIGH) for n in range(count)]


def clk_2g_pulses(shifts=None, runts=None, dips=None):
    """clk_2g as ck/4, with the first high phase after each request left out.

    shifts moves the restart after a request and the pulses up to the next
    request. runts cuts the restart pulse to the given width. dips pulls the
    pulse after the restart low for the given width in its middle.
    """
    shifts, runts, dips = shifts or {}, runts or {}, dips or {}
    first = CK_FIRST + SLOT * CK_PERIOD + PHASE
    count = int((END - first) / PERIOD) + 1
    rises = [first + n * PERIOD for n in range(count)]
    dropped = [next(n for n, rise in enumerate(rises) if rise > request) for request in REQUESTS]

    pulses = []
    for n, rise in enumerate(rises):
        if n in dropped:
            continue
        before = [request for request, index in enumerate(dropped) if index < n]
        request = before[-1] if before else None
        rise += shifts.get(request, 0.0)
        if request in runts and n == dropped[request] + 1:
            pulses.append((rise, rise + runts[request]))
        elif request in dips and n == dropped[request] + 2:
            width = dips[request]
            middle = rise + HIGH / 2
            pulses += [(rise, middle - width / 2), (middle + width / 2, rise + HIGH)]
        else:
            pulses.append((rise, rise + HIGH))
    return [pulse for pulse in pulses if pulse[0] + EDGE < END]


def clock_deck(clk_2g, ck_node="ck"):
    return "\n".join([
        "divider reset measurement on synthetic clocks",
        f"Vdd vdd 0 {VDD}",
        pwl("Vck", ck_node, ck_pulses()),
        pwl("Vclk", "clk_2g", clk_2g),
        *measurement_lines(),
        ".end",
        "",
    ])


def run(deck, folder, minutes=2):
    return spice.values(spice.run(deck, folder, "divider_reset", minutes=minutes))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_the_deck_measures_clk_2g_against_ck():
    text = "\n".join(measurement_lines())
    assert "meas tran offset_edge when v(clk_2g)=$&half rise=1 td=$&start" in text
    assert "meas tran ck_edge when v(ck)=$&half rise=1 td=$&before" in text
    for figure in ("restart_equal", "high_min_ps", "low_min_ps"):
        assert f'echo "{figure} = ' in text


def test_requests_and_the_walk_share_one_spacing():
    # the source's period, the walk's request times and the run's end agree
    text = DECK.read_text()
    source = next(line for line in text.splitlines() if line.startswith("Vrst"))
    delay, rise, fall, width, period = source.split("pulse(")[1].rstrip(")").split()[2:]
    assert (delay, rise, fall, width) == ("1n", "15p", "15p", "1.985n")
    assert float(period.rstrip("n")) * 1e-9 == pytest.approx(REQUESTS[1] - REQUESTS[0])
    assert "let request_time = 1n + request*3.065n" in text
    analysis = next(line for line in text.splitlines() if line.startswith(".tran"))
    assert analysis.split() == [".tran", "2p", "25.5n"]
    assert END >= REQUESTS[-1] + 2.4e-9 + PERIOD


def test_clean_clocks_give_their_phases(tmp_path):
    found = run(clock_deck(clk_2g_pulses()), tmp_path)
    assert found["high_min_ps"] == pytest.approx(HIGH * 1e12, abs=0.5)
    assert found["low_min_ps"] == pytest.approx(LOW * 1e12, abs=0.5)
    assert found["restart_equal"] == 1
    for request in range(8):
        assert found[f"restart_ps_{request}"] == pytest.approx(PHASE * 1e12, abs=0.5)
        assert found[f"restart_cycle_{request}"] == SLOT
        assert found[f"pause_ps_{request}"] == pytest.approx((PERIOD + LOW) * 1e12, abs=0.5)


@pytest.mark.parametrize("which", [0, 5])
def test_runt_after_one_request_sets_the_high_phase(tmp_path, which):
    found = run(clock_deck(clk_2g_pulses(runts={which: 70e-12})), tmp_path)
    assert found["high_min_ps"] == pytest.approx(70, abs=1)
    assert found[f"high_min_ps_{which}"] == pytest.approx(70, abs=1)
    assert found["low_min_ps"] == pytest.approx(LOW * 1e12, abs=0.5)
    assert found["restart_equal"] == 1
    others = [found[f"high_min_ps_{other}"] for other in range(8) if other != which]
    assert others == pytest.approx([HIGH * 1e12] * 7, abs=0.5)


@pytest.mark.parametrize("which", [2, 7])
def test_dip_after_one_request_sets_the_low_phase(tmp_path, which):
    # a 50 ps dip in the middle of a 260 ps high leaves two 105 ps highs
    found = run(clock_deck(clk_2g_pulses(dips={which: 50e-12})), tmp_path)
    assert found["low_min_ps"] == pytest.approx(50, abs=1)
    assert found[f"low_min_ps_{which}"] == pytest.approx(50, abs=1)
    assert found["high_min_ps"] == pytest.approx(105, abs=1)
    assert found["restart_equal"] == 1


@pytest.mark.parametrize("which, shift", [(0, CK_PERIOD), (6, CK_PERIOD), (3, 10e-12)])
def test_restart_in_another_phase_clears_the_flag(tmp_path, which, shift):
    # one ck cycle moves the restart to another of the four slots, 10 ps moves
    # its phase to ck
    found = run(clock_deck(clk_2g_pulses(shifts={which: shift})), tmp_path)
    assert found["restart_equal"] == 0
    assert found[f"restart_ps_{which}"] == pytest.approx((PHASE + shift % CK_PERIOD) * 1e12, abs=0.5)
    slot = (SLOT + round(shift / CK_PERIOD)) % 4
    assert found[f"restart_cycle_{which}"] == slot
    assert found["high_min_ps"] == pytest.approx(HIGH * 1e12, abs=0.5)


# ------------------------------------------------------------------------------
# Missing or garbled clocks
# ------------------------------------------------------------------------------

def test_a_clk_2g_that_never_toggles_stops_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(clock_deck([]), tmp_path)


def test_a_clk_2g_stuck_high_after_a_request_stops_the_run(tmp_path):
    # the walk's guard ends this run, which would otherwise never finish
    pulses = [pulse for pulse in clk_2g_pulses() if pulse[0] < REQUESTS[4]]
    pulses[-1] = (pulses[-1][0], END + 1e-9)
    with pytest.raises(spice.SimulationError) as stopped:
        run(clock_deck(pulses), tmp_path, minutes=0.5)
    assert "ran past" not in str(stopped.value)


def test_a_missing_ck_stops_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(clock_deck(clk_2g_pulses(), ck_node="ck_other"), tmp_path)
