# ------------------------------------------------------------------------------
# corners.py
# Corner headers read from the locked limits
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx_lane.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name, environment=None):
    table = corners()
    if name not in table:
        raise KeyError(f"no corner {name} in {LIMITS.name}")
    entry = dict(table[name], params=dict(table[name].get("params", {})))

    # Under sign-off the environment carries the corner as run, which an
    # --at sweep moves off the locked values, so its supply, temperature and
    # parameters win.
    environment = os.environ if environment is None else environment
    if environment.get("SIGNOFF_CORNER") == name:
        for key in ("vdd", "temp"):
            if f"SIGNOFF_{key.upper()}" in environment:
                entry[key] = float(environment[f"SIGNOFF_{key.upper()}"])
        for key in entry["params"]:
            if f"SIGNOFF_{key.upper()}" in environment:
                entry["params"][key] = float(environment[f"SIGNOFF_{key.upper()}"])
    return entry


def header(name, seed=1):
    # same lines and order as the sign-off header, so a deck runs alike in both
    entry = corner(name)
    models = Path(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", f"7nm_{entry['process'].upper()}.pm")
    lines = [f".include {models}", f".option seed={seed}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_cells():
    return sorted(path.stem for path in (ROOT / "circuits").glob("*.sp"))


def cells_netlist(names=None):
    names = leaf_cells() if names is None else names
    return "".join(f'.include "{ROOT / "circuits" / (name + ".sp")}"\n' for name in names)
