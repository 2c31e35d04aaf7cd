# ------------------------------------------------------------------------------
# test_r12_settling.py
# Code-step settling bench: deck text and figures
# ------------------------------------------------------------------------------

import pytest

from rxlane import trim_settling
from sim import corners, settling_deck, spice


def test_deck_keeps_its_title_and_names_the_bank_by_path():
    body = settling_deck.body()
    assert body.splitlines()[0] == "trim code settling through Rs and Cs"
    assert f".include {corners.ROOT / 'circuits'}/assembly/slicer_bank.sp" in body


def fake_run(log):
    def run(deck, folder, name, minutes=30):
        return log
    return run


def test_figures_are_printed(monkeypatch, capsys, tmp_path):
    log = "jump_mv = -165.36\nresidual_mv = 0.029\nstep_mv = -2.5837\n"
    monkeypatch.setattr(spice, "run", fake_run(log))
    monkeypatch.setattr("sys.argv", ["r12", "--corner", "ss", "--out", str(tmp_path)])
    assert trim_settling.main() == 0
    printed = capsys.readouterr().out
    assert "residual_mv = 0.0290" in printed
    # a quarter step less the residual
    assert "margin_mv = 0.6169" in printed


def test_missing_figure_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("jump_mv = -165.36\nstep_mv = -2.58\n"))
    monkeypatch.setattr("sys.argv", ["r12", "--corner", "ss", "--out", str(tmp_path)])
    assert trim_settling.main() == 1
    assert "residual_mv" in capsys.readouterr().err
