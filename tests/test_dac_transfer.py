# ------------------------------------------------------------------------------
# test_dac_transfer.py
# Trim DAC transfer figures, deck and log reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from sim import spice, threshold, trim_dac

VDD = 0.7
STEP = threshold.nominal_step(VDD)
RATIO = 0.99
WEIGHTS = (1, 2, 4, 8, 16, 32, 64)
SLICERS = trim_dac.SLICERS


def dac_value(code, weights=WEIGHTS):
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def ideal_taps(weights=WEIGHTS, jump=None, mid=0.35):
    """Taps of an ideal DAC whose threshold step is STEP, with an optional extra threshold jump."""
    lsb = STEP * RATIO
    taps = np.array([mid + (64 - dac_value(code, weights)) * lsb for code in range(128)])
    if jump:
        taps[jump[0] + 1:] -= jump[1] * RATIO
    return taps


def ideal(changed=None, **change):
    """Transfer of four ideal DACs, one of them (changed) built with change."""
    taps = {name: ideal_taps(**(change if name == changed else {})) for name in SLICERS}
    return trim_dac.Transfer(taps=taps, mids={name: np.full(128, 0.35) for name in SLICERS},
                             ratio={name: RATIO for name in SLICERS},
                             input_c={name: 2e-15 for name in SLICERS})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_ideal_dac_gives_the_nominal_step():
    transfer = ideal()
    values = trim_dac.figures(transfer, VDD)
    assert values["step_mv"] == pytest.approx(STEP * 1e3, rel=1e-9)
    assert values["min_step_mv"] == pytest.approx(STEP * 1e3, rel=1e-9)
    assert values["monotonic"] == 1
    assert values["gain"] == pytest.approx(1.0, rel=1e-9)
    assert values["ep_input_c_ff"] == pytest.approx(2.0)


def test_threshold_rises_with_code_and_is_zero_at_64():
    curve = ideal().thresholds("em")
    assert curve[64] == 0.0
    assert curve[127] == pytest.approx(63 * STEP, rel=1e-9)
    assert curve[0] == pytest.approx(-64 * STEP, rel=1e-9)


def test_ratio_divides_the_tap_move():
    transfer = ideal()
    transfer.ratio["op"] = RATIO / 2
    assert transfer.thresholds("op")[127] == pytest.approx(2 * 63 * STEP, rel=1e-9)
    assert trim_dac.figures(transfer, VDD)["step_mv"] == pytest.approx(2 * STEP * 1e3, rel=1e-9)


def test_mid_tap_move_counts_against_the_tap():
    transfer = ideal()
    transfer.mids["ep"] = 0.35 + np.arange(128) * 1e-6
    assert transfer.thresholds("ep")[127] == pytest.approx(63 * STEP + 63e-6 / RATIO, rel=1e-9)


def test_swapped_legs_two_and_three_are_caught():
    # bit 2 weighs 8 and bit 3 weighs 4: code 7 is 11 steps and code 8 is 4
    values = trim_dac.figures(ideal("om", weights=(1, 2, 8, 4, 16, 32, 64)), VDD)
    assert values["monotonic"] == 0
    assert values["step_mv"] == pytest.approx(7 * STEP * 1e3, rel=1e-9)
    assert values["step_code"] % 16 == 7
    assert values["step_slicer"] == SLICERS.index("om")
    assert values["min_step_mv"] == pytest.approx(-7 * STEP * 1e3, rel=1e-9)


def test_lone_step_between_47_and_48():
    # one 5 mV step where the others are 2.7 mV
    values = trim_dac.figures(ideal("ep", jump=(47, 5e-3 - STEP)), VDD)
    assert values["step_mv"] == pytest.approx(5.0, rel=1e-9)
    assert values["step_code"] == 47
    assert values["monotonic"] == 1


def test_largest_step_found_in_either_slicer_order():
    for first, second in (("em", "op"), ("op", "em")):
        transfer = ideal()
        transfer.taps[first] = ideal_taps(jump=(20, 1e-3))
        transfer.taps[second] = ideal_taps(jump=(90, 0.5e-3))
        values = trim_dac.figures(transfer, VDD)
        assert values["step_mv"] == pytest.approx((STEP + 1e-3) * 1e3, rel=1e-9)
        assert (values["step_slicer"], values["step_code"]) == (SLICERS.index(first), 20)


def test_smallest_step_found_in_either_slicer_order():
    for first, second in (("ep", "om"), ("om", "ep")):
        transfer = ideal()
        transfer.taps[first] = ideal_taps(jump=(30, -2e-3))
        transfer.taps[second] = ideal_taps(jump=(100, -1e-3))
        values = trim_dac.figures(transfer, VDD)
        assert values["min_step_mv"] == pytest.approx((STEP - 2e-3) * 1e3, rel=1e-9)
        assert (values["min_step_slicer"], values["min_step_code"]) == (SLICERS.index(first), 30)


def test_step_near_is_a_local_mean():
    transfer = ideal("ep", jump=(47, 5e-3))
    assert transfer.step_near("ep", 10) == pytest.approx(STEP, rel=1e-9)
    assert transfer.step_near("ep", 47) == pytest.approx(STEP + 5e-3 / 8, rel=1e-9)
    assert transfer.step_near("ep", 127) == pytest.approx(STEP, rel=1e-9)
    with pytest.raises(trim_dac.TransferError):
        transfer.step_near("ep", 128)


def test_missing_code_fails():
    transfer = ideal()
    transfer.taps["op"] = transfer.taps["op"][:127]
    with pytest.raises(trim_dac.TransferError, match="127 codes"):
        trim_dac.figures(transfer, VDD)


def test_tap_that_is_not_finite_fails():
    transfer = ideal()
    transfer.taps["em"][33] = np.nan
    with pytest.raises(trim_dac.TransferError, match="code 33"):
        trim_dac.figures(transfer, VDD)


def test_ratio_that_is_not_positive_fails():
    transfer = ideal()
    transfer.ratio["om"] = float("nan")
    with pytest.raises(trim_dac.TransferError):
        transfer.thresholds("om")


# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

def test_points_sweep_each_dac_with_the_others_held():
    planned = trim_dac.points()
    assert len(planned) == 4 * 128
    assert planned[5] == ("ep005", {"ep": 5, "em": 64, "op": 64, "om": 64})
    assert planned[-1] == ("om127", {"ep": 64, "em": 64, "op": 64, "om": 127})
    together = trim_dac.points(alone=("ep",), together=True)
    assert len(together) == 2 * 128
    assert together[-1] == ("all127", {name: 127 for name in SLICERS})
    with pytest.raises(trim_dac.TransferError):
        trim_dac.points(alone=("xx",))


def fake_bank(devices, nodes):
    return {**{f"mismatch{index}": 1e-3 * (index + 1) for index in range(len(devices))},
            **{f"start{index}": 0.35 for index in range(len(nodes))}}


def test_dc_copy_keeps_the_ladder_the_dacs_the_couplings_and_the_slicers():
    copy = trim_dac.dc_copy()
    assert copy[0].startswith(f".subckt {trim_dac.COPY} data ref cal_en cal_enb ck ckb ep0")
    assert copy[-1] == f".ends {trim_dac.COPY}"
    cells = [line.split()[-1] for line in copy[1:-1] if line[0] == "X"]
    assert cells == ["trim_dac"] * 4 + ["strongarm"] * 4
    assert sum(line[0] == "R" for line in copy) == 4 + 8
    assert not any(line[0] == "C" or line.split()[-1] in ("cal_switch", "sr_latch") for line in copy[1:-1])


def test_copied_parts_name_every_transistor_and_the_slicer_nodes():
    devices, nodes = trim_dac.copied_parts()
    assert len(devices) == 4 * 15 + 4 * 20 and len(set(devices)) == len(devices)
    assert "n.xbank.xdom.npt" in devices and "n.xbank.xsop.nxyb" in devices
    assert "xbank.xsem.tail" in nodes and "xbank.xsem.ptl" in nodes and "xbank.mid" in nodes
    assert not any(node.startswith("xbank.xd") for node in nodes)


def test_internal_nodes_leave_out_ports_and_ground():
    lines = ["Rl0 d0 out 1k", "Nn1 d0 g 0 vss nmos_slvt nfin=1", "Xa d0 e f cell"]
    assert trim_dac.internal_nodes(["out", "g", "vss"], lines) == ["d0", "e", "f"]
    with pytest.raises(trim_dac.TransferError, match="Lx"):
        trim_dac.internal_nodes([], ["Lx a b 1n"])


def test_bank_deck_reads_draws_nodes_and_the_coupling():
    devices, nodes = trim_dac.copied_parts()
    text = trim_dac.bank_deck("tt")
    assert text.count("\nop\n") == 1
    assert f"let mismatch0 = @{devices[0]}[delvtrand]" in text
    assert f"let start{len(nodes) - 1} = v({nodes[-1]})" in text
    assert "print bank_tap_ep bank_tap_em bank_tap_op bank_tap_om bank_mid" in text
    assert "alter vfine ac = 1" in text and "alter @vck[pulse] = [ 0.7 0.7" in text
    assert "noopiter gminsteps=3 reltol=1e-06" in text
    assert "ac lin" not in trim_dac.bank_deck("tt", couple=False)


def test_copy_deck_runs_every_planned_point_with_the_banks_draws():
    devices, nodes = trim_dac.copied_parts()
    text = trim_dac.copy_deck("tt", trim_dac.points(), fake_bank(devices, nodes))
    assert text.count("\nop\n") == 4 * 128
    assert "print ep000_tap_ep ep000_tap_em ep000_tap_op ep000_tap_om ep000_mid" in text
    assert "print om127_tap_ep" in text
    assert text.count("alter @n.") == len(devices)
    assert f"alter @{devices[1]}[delvtrand] = 0.002\n" in text
    assert text.count(".nodeset ") == 1 and f"v({nodes[0]})=0.35" in text
    assert f"Xbank data ref cal_en cal_enb 0 0 ep0" in text and "ac lin" not in text
    assert "gminsteps=0 reltol=1e-06" in text


def test_copy_deck_sets_only_the_bits_that_move():
    devices, nodes = trim_dac.copied_parts()
    planned = [("a", {"ep": 3, "em": 64, "op": 64, "om": 64}), ("b", {"ep": 3, "em": 65, "op": 64, "om": 64})]
    body = trim_dac.copy_deck("tt", planned, fake_bank(devices, nodes)).split(".control")[1]
    assert body.count("alter vep") == 7 and body.count("alter vem") == 7
    assert body.index("alter vem0 dc = 0.7") > body.index("print a_tap_ep")


def test_code_lines_set_the_bits():
    lines = trim_dac.set_code("em", 5, VDD)
    assert lines == ["alter vem0 dc = 0.7", "alter vem1 dc = 0", "alter vem2 dc = 0.7", "alter vem3 dc = 0",
                     "alter vem4 dc = 0", "alter vem5 dc = 0", "alter vem6 dc = 0"]


def fake_log(skip=None):
    """Printed points of four ideal DACs, alone and together, with one point left out."""
    taps = {name: ideal_taps() for name in SLICERS}
    lines = []
    for label in (*SLICERS, "all"):
        for code in range(128):
            for node in trim_dac.NODES:
                name = f"{label}{code:03d}_{node}"
                if name == skip:
                    continue
                slicer = node[len("tap_"):]
                value = 0.35 if node == "mid" else taps[slicer][code if label in (slicer, "all") else 64]
                lines.append(f"{name} = {value:.10e}")
    lines += [f"low_{name} = 1.004" for name in SLICERS] + [f"high_{name} = 1.008" for name in SLICERS]
    return "\n".join(lines) + "\n"


def read(log, corner="tt", **options):
    return trim_dac.parse(spice.values(log), corner, **options)


def test_log_is_read_into_a_transfer():
    transfer = read(fake_log(), together=True)
    assert transfer.ratio["ep"] == pytest.approx(1 / 1.004)
    assert transfer.input_c["om"] == pytest.approx(0.5e-12 * 0.004)
    assert transfer.input_c_high["op"] == pytest.approx(0.5e-12 * 0.008)
    assert transfer.held_shift["em"] == 0.0
    assert transfer.thresholds("op", together=True)[127] == pytest.approx(63 * STEP * RATIO * 1.004, rel=1e-9)


def test_input_capacitance_follows_cscale():
    assert read(fake_log(), "ss").input_c["ep"] == pytest.approx(0.5e-12 * 1.15 * 0.004)


def test_missing_point_in_the_log_fails():
    with pytest.raises(trim_dac.TransferError, match="em017_tap_em"):
        read(fake_log(skip="em017_tap_em"))


def test_garbled_point_in_the_log_fails():
    log = fake_log().replace("op064_mid = 3.5000000000e-01", "op064_mid = 3.5000000000e-01x")
    with pytest.raises(trim_dac.TransferError, match="op064_mid"):
        read(log)


def test_coupling_below_one_fails():
    with pytest.raises(trim_dac.TransferError, match="low_om"):
        read(fake_log().replace("low_om = 1.004", "low_om = 0.996"))


def test_alone_sweep_that_was_not_run_fails():
    transfer = read(fake_log(), alone=("em",))
    assert transfer.thresholds("em")[0] < 0
    with pytest.raises(trim_dac.TransferError, match="ep alone"):
        transfer.thresholds("ep")


# ------------------------------------------------------------------------------
# Failed operating points
# ------------------------------------------------------------------------------

FAILURE_LOG = (Path(__file__).parent / "cases" / "trim" / "op_failure.log").read_text()
NEIGHBOURS = [(f"om{code:03d}", {"ep": 64, "em": 64, "op": 64, "om": code}) for code in (42, 43, 44)]


def test_failed_operating_point_is_picked_for_a_second_run():
    # an ff log: om043 ended in NaN, its neighbours printed
    missing, found = trim_dac.failed_points(RuntimeError("aborted"), FAILURE_LOG, NEIGHBOURS)
    assert [label for label, _ in missing] == ["om043"]
    assert found["om044_tap_om"] == pytest.approx(0.42359947509)


def test_other_error_in_the_log_is_not_retried():
    log = FAILURE_LOG + "Error: no such device or model name vom7\n"
    with pytest.raises(RuntimeError, match="aborted"):
        trim_dac.failed_points(RuntimeError("aborted"), log, NEIGHBOURS)


# ------------------------------------------------------------------------------
# Middle step
# ------------------------------------------------------------------------------

def middle_values(steps, drive_ratio=1 / RATIO):
    """Printed values of the middle-step run: taps falling by each slicer's step times the ratio."""
    found = {f"low_{name}": drive_ratio for name in SLICERS}
    for code in range(60, 69):
        found[f"mid{code:03d}_mid"] = 0.35
        for name, step in zip(SLICERS, steps):
            found[f"mid{code:03d}_tap_{name}"] = 0.35 - (code - 64) * step / drive_ratio
    return found


def test_middle_step_is_the_mean_over_the_four_slicers(monkeypatch):
    steps = (2.6e-3, 2.7e-3, 2.8e-3, 2.9e-3)
    monkeypatch.setattr(trim_dac, "measure", lambda *arguments, **options: middle_values(steps))
    assert trim_dac.middle_step("tt", 1, None, None) == pytest.approx(2.75e-3)


def test_middle_step_refuses_a_missing_tap_or_a_falling_transfer(monkeypatch):
    found = middle_values((2.7e-3,) * 4)
    del found["mid068_tap_om"]
    monkeypatch.setattr(trim_dac, "measure", lambda *arguments, **options: found)
    with pytest.raises(trim_dac.TransferError, match="om"):
        trim_dac.middle_step("tt", 1, None, None)
    monkeypatch.setattr(trim_dac, "measure", lambda *arguments, **options: middle_values((-2.7e-3,) * 4))
    with pytest.raises(trim_dac.TransferError, match="not positive"):
        trim_dac.middle_step("tt", 1, None, None)


# ------------------------------------------------------------------------------
# DC copy against the bank
# ------------------------------------------------------------------------------

def fake_runs(monkeypatch, shift):
    """Bank and copy logs whose taps at code 64 lie shift apart."""
    bank = [f"bank_{node} = 0.35" for node in trim_dac.NODES] + [f"low_{name} = 1.004" for name in SLICERS]
    copy = [f"held_{node} = {0.35 + shift:.12f}" for node in trim_dac.NODES] + ["ep000_tap_ep = 0.52"]
    logs = iter(["\n".join(bank) + "\n", "\n".join(copy) + "\n"])
    monkeypatch.setattr(trim_dac, "bank_deck", lambda *arguments, **options: "bank\n")
    monkeypatch.setattr(trim_dac, "copy_deck", lambda *arguments, **options: "copy\n")
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: next(logs))


def test_copy_within_the_tolerance_is_taken_with_the_banks_coupling(monkeypatch):
    fake_runs(monkeypatch, 0.5e-6)
    found = trim_dac.measure("tt", 1, ("header", "cells"), "folder", [])
    assert found["ep000_tap_ep"] == 0.52 and found["low_om"] == 1.004


def test_copy_that_misses_the_bank_fails(monkeypatch):
    fake_runs(monkeypatch, 2e-6)
    with pytest.raises(trim_dac.TransferError, match="tap_ep at code 64"):
        trim_dac.measure("tt", 1, ("header", "cells"), "folder", [])


def test_copy_gives_the_banks_own_tap_at_code_0(tmp_path):
    # the whole bank's operating point gave 0.5212662043 V (tt, seed 1, 8b16644)
    files = threshold.default_files("tt", tmp_path)
    planned = [("ep000", {"ep": 0, "em": 64, "op": 64, "om": 64})]
    found = trim_dac.measure("tt", 1, files, tmp_path, planned, couple=False, name="copy_check")
    assert found["ep000_tap_ep"] == pytest.approx(0.5212662043, abs=1e-8)


def test_copy_deck_refuses_a_bank_run_without_its_draws():
    devices, nodes = trim_dac.copied_parts()
    bank = fake_bank(devices, nodes)
    del bank["mismatch7"]
    with pytest.raises(trim_dac.TransferError, match="mismatch7"):
        trim_dac.copy_deck("tt", trim_dac.points(), bank)
