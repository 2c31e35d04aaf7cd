# ------------------------------------------------------------------------------
# spice.py
# ngspice runs in their own folders
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sim.corners import ROOT

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                     r"^Undefined parameter|Too (few|many) parameters for subcircuit|No such file or directory|"
                     r"Unknown model type", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|targ|trig|with)\b.*)?\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def spice_environment(folder):
    # outside sign-off, write the same start-up file that it writes
    if "SPICE_USERINIT_DIR" in os.environ:
        return dict(os.environ)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"], "asap7", "models", "osdi", "bsimcmg.osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {osdi}", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")


def run(deck, folder, name="run", minutes=30):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = spice_environment(folder / "spiceinit")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {minutes} min") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    # ASAP7 aborts with exit code 0, so the log decides
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {reason} (see {folder / (name + '.log')})")
    return log


def values(log):
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def read_wrdata(path, columns):
    # wrdata writes one x,y pair per vector; keep x once
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]
