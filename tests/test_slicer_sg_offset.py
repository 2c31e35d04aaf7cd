# ------------------------------------------------------------------------------
# test_slicer_sg_offset.py
# Offset bench of the SG13G2 slicer against a known input offset
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def copy_project(folder):
    for part in ("signoff", "circuits/sg13g2", "benches/sg13g2"):
        shutil.copytree(ROOT / part, folder / part)


def offset_line(folder):
    result = subprocess.run(
        ["signoff", "sim", "signoff/slicer_sg13g2.toml", "offset", "--schematic", "--corner", "tt",
         "--samples", "0", "-j", "1", "--out", "build/offset"],
        cwd=folder, capture_output=True, text=True, timeout=600)
    line = next(line for line in result.stdout.splitlines() if line.startswith("offset tt"))
    return result.returncode, line


def offset_figures(folder):
    status, line = offset_line(folder)
    assert status == 0, line
    names = ("threshold_mv", "after_mv", "code", "flipped")
    return {name: float(re.search(rf"\b{name}=(-?[0-9.e+-]+)(?:,|$)", line).group(1)) for name in names}


def test_offset_follows_an_added_input(tmp_path):
    # 3 mV more on the data side in the tested period moves the threshold
    # down by 3 mV and the calibrated code up by one step of about 2.7 mV
    plain = tmp_path / "plain"
    shifted = tmp_path / "shifted"
    copy_project(plain)
    copy_project(shifted)
    deck = shifted / "benches" / "sg13g2" / "offset.sp"
    text = deck.read_text()
    assert text.count("+ {start+period} {level+input/2}) ac 1") == 1
    assert text.count("+ {start+period} {level-input/2})") == 1
    text = text.replace("+ {start+period} {level+input/2}) ac 1", "+ {start+period} {level+input/2+1.5m}) ac 1")
    text = text.replace("+ {start+period} {level-input/2})", "+ {start+period} {level-input/2-1.5m})")
    deck.write_text(text)

    before = offset_figures(plain)
    after = offset_figures(shifted)
    assert before["flipped"] == 1 and after["flipped"] == 1
    assert abs(before["threshold_mv"]) < 1.5
    assert after["threshold_mv"] - before["threshold_mv"] == pytest.approx(-3.0, abs=0.2)
    assert after["code"] == before["code"] + 1
    assert after["after_mv"] < 1.4


def test_search_ending_at_its_edge_prints_no_figures(tmp_path):
    # a window of 5 to 29 mV at code 64 holds no threshold, so every
    # decision is 0 and the search ends at its lower edge
    copy_project(tmp_path)
    deck = tmp_path / "benches" / "sg13g2" / "offset.sp"
    text = deck.read_text()
    assert text.count("let low = -24m\nlet high = 24m\n") == 1
    deck.write_text(text.replace("let low = -24m\nlet high = 24m\n", "let low = 5m\nlet high = 29m\n"))
    _, line = offset_line(tmp_path)
    assert "clipped=1" in line
    assert "after_mv=" not in line and "before_mv=" not in line
