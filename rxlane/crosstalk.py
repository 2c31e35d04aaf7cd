# ------------------------------------------------------------------------------
# crosstalk.py
# Aggressor crosstalk at the Cherry-Hooper output
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sim import corners, prbs, spice, stimulus
from sim.cpu import child_seconds

UI           = 62.5e-12
LEAD_IN      = 0.5e-9
WARM_UP_BITS = 8
SWING        = 60e-6
PHASES       = 4
GRID         = 0.25e-12

# The peak is a 30 GHz ringing, which a 2 ps step reads 3 % low and 0.5 ps
# only 0.6 % higher than 1 ps. Five runs of a whole PRBS7 period would take
# 2.5 CPU minutes, so 64 bits of it are counted.
STEP         = 1e-12
COUNTED_BITS = 64

ASSEMBLIES = ["slicer_bank", "frontend"]
CHANNEL    = ["vcsel_fibre", "pd_package"]


class CrosstalkError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _wave(name, time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise CrosstalkError(f"{name}: time and values must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise CrosstalkError(f"{name}: NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise CrosstalkError(f"{name}: time runs backwards")
    return time, wave


def _window(name, time, start, stop):
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise CrosstalkError(f"{name}: window {start:g} to {stop:g} s is empty")
    if time[0] > start or time[-1] < stop:
        raise CrosstalkError(f"{name}: the run covers {time[0]:g} to {time[-1]:g} s, not the window "
                             f"{start:g} to {stop:g} s")


def swing(time, wave, start, stop):
    # peak to peak over the window
    time, wave = _wave("victim", time, wave)
    _window("victim", time, start, stop)
    grid = np.arange(start, stop, GRID)
    values = np.interp(grid, time, wave)
    result = float(values.max() - values.min())
    if not result > 0:
        raise CrosstalkError("victim: no swing in the window")
    return result


def peak_difference(quiet, switching, start, stop):
    # largest magnitude of switching less quiet, both taken on one uniform grid
    quiet_time, quiet_wave = _wave("quiet run", *quiet)
    switching_time, switching_wave = _wave("switching run", *switching)
    _window("quiet run", quiet_time, start, stop)
    _window("switching run", switching_time, start, stop)
    grid = np.arange(start, stop, GRID)
    difference = np.interp(grid, switching_time, switching_wave) - np.interp(grid, quiet_time, quiet_wave)
    index = int(np.argmax(np.abs(difference)))
    return float(abs(difference[index])), float(grid[index])


def percent(peak, victim_swing):
    if not (np.isfinite(peak) and np.isfinite(victim_swing)) or peak < 0 or not victim_swing > 0:
        raise CrosstalkError(f"peak {peak!r} against swing {victim_swing!r}")
    return 100 * peak / victim_swing


def worst_phase(differences):
    # phase (s) and peak difference of the largest entry
    if not differences:
        raise CrosstalkError("no aggressor phase was run")
    for phase, value in differences.items():
        if not (np.isfinite(phase) and np.isfinite(value)) or value < 0:
            raise CrosstalkError(f"phase {phase:g} s has peak difference {value!r}")
    phase = max(differences, key=lambda key: differences[key])
    return phase, differences[phase]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(title, header, netlist, power, aggressors, stop):
    includes = [corners.ROOT / "circuits" / "assembly" / f"{name}.sp" for name in ASSEMBLIES]
    includes += [corners.ROOT / "channel" / f"{name}.sp" for name in CHANNEL]
    lines = [f"crosstalk {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [".param mismatch=1", "",
              "* supplies, the bank on its own",
              "Vdd vdd 0 {vdd}",
              "Vdd_bank vdd_bank 0 {vdd}", "",
              "* optical channel and aggressor pads",
              f"Vpower power 0 {power}",
              "Xfibre power power_rx 0 vcsel_fibre",
              "Xpd power_rx pad agg1 agg2 0 pd_package",
              f"Vagg1 agg1 0 {aggressors[0]}",
              f"Vagg2 agg2 0 {aggressors[1]}", "",
              # The bank comes first, as in the slice, so both draw the lane's
              # mismatch. Its clocks are held low, because clocked slicers would
              # add the same kickback to every run.
              "* slicer bank at code 64 and front end",
              "Xbank data ref 0 vdd_bank 0 0",
              "+ 0 0 0 0 0 0 vdd_bank 0 0 0 0 0 0 vdd_bank",
              "+ 0 0 0 0 0 0 vdd_bank 0 0 0 0 0 0 vdd_bank",
              "+ ep_q ep_qb em_q em_qb op_q op_qb om_q om_qb vdd_bank 0 slicer_bank",
              "Xfe pad data ref vb vdd 0 frontend", "",
              f".tran {STEP:.1e} {stop:.4e}",
              ".control", "run", "wrdata data.txt v(data)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_data(path):
    try:
        time, columns = spice.read_wrdata(path, 1)
    except ValueError as error:
        raise CrosstalkError(f"{path}: {error}") from error
    return _wave(str(path), time, columns[:, 0])


def run_case(folder, name, deck):
    spice.run(deck, folder / name, "crosstalk")
    return read_data(folder / name / "data.txt")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def setting():
    # sign-off supplies the corner, the header and the cells
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CrosstalkError("run under signoff: " + ", ".join(missing) + " not set")
    return {name: os.environ[name] for name in names}


def main():
    argparse.ArgumentParser(description="aggressor crosstalk at the Cherry-Hooper output").parse_args()
    environment = setting()
    # the supply comes from sign-off, which may move it off the corner's own
    vdd = float(environment["SIGNOFF_VDD"])
    folder = Path(environment["SIGNOFF_DIR"]).resolve()

    count = WARM_UP_BITS + COUNTED_BITS
    victim = stimulus.optical_pwl(prbs.prbs7(count), SWING, lead_in=LEAD_IN, start="average")
    patterns = prbs.aggressor_patterns(count + 2)
    start = LEAD_IN + WARM_UP_BITS * UI
    stop = LEAD_IN + count * UI
    end = stop + 2 * UI
    deck = lambda title, aggressors: deck_text(title, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                               victim, aggressors, end)

    quiet = stimulus.dc_pwl(vdd / 2)
    reference = run_case(folder, "quiet", deck("both aggressors quiet", [quiet, quiet]))
    victim_swing = swing(*reference, start, stop)
    print(f"swing_mv = {victim_swing * 1e3:.3f}")

    differences = {}
    for index in range(PHASES):
        phase = index * UI / PHASES
        aggressors = [stimulus.aggressor_pwl(pattern, vdd / 2, lead_in=LEAD_IN, skew=phase) for pattern in patterns]
        waves = run_case(folder, f"phase{index}", deck(f"aggressors {phase * 1e12:.2f} ps late", aggressors))
        differences[phase], at = peak_difference(reference, waves, start, stop)
        print(f"peak_mv_{index} = {differences[phase] * 1e3:.3f}")
        print(f"peak_at_ns_{index} = {at * 1e9:.4f}")

    phase, peak = worst_phase(differences)
    print(f"worst_phase_ps = {phase * 1e12:.2f}")
    print(f"peak_mv = {peak * 1e3:.3f}")
    print(f"xtalk_pct = {percent(peak, victim_swing):.3f}")
    print(f"cpu_s = {child_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, CrosstalkError, KeyError, OSError) as error:
        print(f"crosstalk bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
