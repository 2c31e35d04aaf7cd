# ------------------------------------------------------------------------------
# test_slicer_layout.py
# Layout script of the SG13G2 slicer: its own checks
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def copy_project(folder):
    (folder / "layout").mkdir()
    (folder / "circuits" / "sg13g2").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "slicer_sg.py", folder / "layout")
    shutil.copy(ROOT / "circuits" / "sg13g2" / "slicer_sg.sp", folder / "circuits" / "sg13g2")
    return folder / "layout" / "slicer_sg.py", folder / "circuits" / "sg13g2" / "slicer_sg.sp"


def draw(script, folder):
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT,
                       KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run([PYTHON_EXE, str(script), "--out", str(folder / "slicer_sg.gds")],
                          capture_output=True, text=True, env=environment, timeout=300)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_layout_is_drawn(tmp_path):
    script, _ = copy_project(tmp_path)
    result = draw(script, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "45.50 x 36.61 um" in result.stdout
    assert (tmp_path / "slicer_sg.gds").stat().st_size > 10000


# file edited, text replaced, replacement, what the script must say
STOPS = [
    ("schematic", "XRmt   mtail vss  vss   rppd w=1u l=0.9u", "XRmt   mtail vss  vss   rppd w=1u l=1.1u",
     "resistor table differs"),
    ("schematic", "XQfn   vcc   sn   outn  vss npn13G2 Nx=1\n", "", "Qfn"),
    # one half's input lane 5 nm longer than the other's
    ("script", "(side * RISER, ROW_T + B_Y)], LANE)", "(side * RISER + 0.005 * (side > 0), ROW_T + B_Y)], LANE)",
     "inp and inn are wired unequally"),
]


@pytest.mark.parametrize("edited, old, new, message", STOPS, ids=["resistor", "transistor", "halves"])
def test_slip_stops_the_script(tmp_path, edited, old, new, message):
    script, schematic = copy_project(tmp_path)
    edit(script if edited == "script" else schematic, old, new)
    result = draw(script, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "slicer_sg.gds").exists()
