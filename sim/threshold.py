# ------------------------------------------------------------------------------
# threshold.py
# Slicer bank testbench and threshold searches
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from sim import bisect, corners, spice

SLICERS = bisect.NAMES
BANK = corners.ROOT / "circuits" / "assembly" / "slicer_bank.sp"

# data and reference sources, the Cherry-Hooper output resistance at ss rounded up
SOURCE_RESISTANCE = 100.0

START_NODE = re.compile(r"^(xbank\.(?:inp|tap)_\w+|xbank\.mid)\s+([-+0-9.eE]+)\s*$", re.M)

# coupling time constant of each data side: Rs and the DAC output resistance
# against Cs and the slicer input. The searches take the slicer input from
# input_capacitance at their corner; 5.4 fF, read once at tt, stands only in
# the decks that measure it and in the DC runs, where no level droops.
COUPLING_R = 250e3
COUPLING_C = 0.5e-12
INPUT_C    = 5.4e-15

# the clocks run this many periods before the first decision that counts,
# because the slicers' mean kickback settles on Cs over about four
CLOCK_LEAD = 5

# Aimed searches start the clocks 10 ps into the run and give them one
# period: with the data and reference both behind 100 Ohm, each slicer's
# input difference before its second edge sat within 2 uV of its value
# 24 edges on (tt and ff, seed 1), and the code-64 thresholds of seed 2 at
# ff moved by 0.3 uV with five periods instead.
AIMED_START = 10e-12
AIMED_LEAD  = 1


# ------------------------------------------------------------------------------
# Codes and steps
# ------------------------------------------------------------------------------

def code_bits(code):
    if int(code) != code or not 0 <= int(code) <= 127:
        raise ValueError(f"trim code {code} is not an integer from 0 to 127")
    return [(int(code) >> bit) & 1 for bit in range(7)]


def nominal_step(vdd):
    # ladder span 128/258 vdd over 128 codes
    return vdd / 258


def coupling_time(corner, input_c=INPUT_C):
    params = corners.corner(corner)["params"]
    return COUPLING_R * params["rscale"] * (COUPLING_C * params["cscale"] + input_c)


# ------------------------------------------------------------------------------
# Bank deck
# ------------------------------------------------------------------------------

def bank_netlist(codes, corner, cal=False, first_edge=bisect.FIRST_EDGE, lead=CLOCK_LEAD, input_c=INPUT_C,
                 held=None):
    """Slicer bank placed first, then the sources of a lane-like testbench.

    The data level is held by a source that adds its own droop through the
    AC coupling (the integral of the level over the coupling time), so the
    level at the slicer input stays flat for the length of a search. With
    held (from held_dacs), the four trim DACs are their linear equivalents.
    """
    vdd = corners.corner(corner)["vdd"]
    codes = dict(zip(SLICERS, codes)) if not isinstance(codes, dict) else dict(codes)
    pins = " ".join(f"{name}{bit}" for name in SLICERS for bit in range(7))
    outputs = " ".join(f"{name}_q {name}_qb" for name in SLICERS)
    period = bisect.PERIOD
    start = first_edge - lead * period - 7.5e-12
    if start < 0:
        raise ValueError(f"first edge at {first_edge * 1e12:.1f} ps leaves no room for the clock lead-in")
    lines = ([f".include {BANK}"] if held is None else held_bank(held)) + [
             "",
             "* bank first, so its mismatch draws match the lane's",
             f"Xbank data ref cal_en cal_enb ck ckb {pins} {outputs} vdd 0 slicer_bank",
             "",
             ".param mismatch=1",
             ".option klu",
             "Vdd     vdd     0 {vdd}",
             "",
             "* held data level with its droop added",
             "Vcoarse coarse  0 dc 0",
             "Vfine   level   coarse dc 0",
             f"Gdroop  0 droop level 0 {1 / coupling_time(corner, input_c):.9g}",
             "Cdroop  droop   0 1",
             "Rdroop  droop   0 1e15",
             "Bdata   source  0 v = {vdd/2} + v(level) + v(droop)",
             f"Rdata   source  data {SOURCE_RESISTANCE:g}",
             "",
             "* reference, the replica Cherry-Hooper's output like the data's",
             "Vref    refsrc  0 {vdd/2}",
             f"Rref    refsrc  ref {SOURCE_RESISTANCE:g}",
             "",
             "* calibration select",
             f"Vcal    calsrc  0 dc {vdd if cal else 0:g}",
             "Rcal    calsrc  cal_en 1k",
             f"Vcalb   calbsrc 0 dc {0 if cal else vdd:g}",
             "Rcalb   calbsrc cal_enb 1k",
             "",
             "* 8 GHz clocks, 15 ps edges, both low at the operating point",
             f"Vck     cksrc   0 pulse(0 {{vdd}} {start:.6g} 15p 15p 47.5p {period:.6g})",
             "Rck     cksrc   ck 100",
             f"Vckb    ckbsrc  0 pulse(0 {{vdd}} {start + period / 2:.6g} 15p 15p 47.5p {period:.6g})",
             "Rckb    ckbsrc  ckb 100",
             "",
             "* trim codes"]
    for name in SLICERS:
        for bit, value in enumerate(code_bits(codes[name])):
            lines.append(f"V{name}{bit}    {name}{bit}s 0 {vdd if value else 0:g}")
            lines.append(f"R{name}{bit}    {name}{bit}s {name}{bit} 1k")
    lines += ["", "* next-stage load on each decision, latches started in a held state"]
    for name in SLICERS:
        lines.append(f"Nlp{name} l{name} {name}_q vdd vdd pmos_slvt nfin=3 l=20n")
        lines.append(f"Nln{name} l{name} {name}_q 0   0   nmos_slvt nfin=3 l=20n")
    lines.append(".nodeset " + " ".join(f"v({name}_q)=0 v({name}_qb)={vdd:g}" for name in SLICERS))
    return lines


def output_difference():
    # slicer outputs in the bank, the difference positive toward a decided 1
    last = "[length(time) - 1]"
    return {name: f"v(xbank.sn_{name}){last} - v(xbank.sp_{name}){last}" for name in SLICERS}


def output_waveforms():
    # whole output differences, for readings at times already passed
    return {name: f"v(xbank.sn_{name}) - v(xbank.sp_{name})" for name in SLICERS}


def switch_to_data(vdd):
    # cal_en falls and cal_enb rises through their 1 kOhm
    return [f"alter vcal dc = 0", f"alter vcalb dc = {vdd:g}"]


def switch_to_calibration(vdd):
    return [f"alter vcal dc = {vdd:g}", "alter vcalb dc = 0"]


def compose(body, seed, files):
    # title, then the seed ahead of the header, which would set its own, then cells
    header, netlist = files
    title, rest = body.split("\n", 1)
    return "\n".join([title, f".option seed={seed}", f".include {header}", f".include {netlist}", rest])


def default_files(corner, folder):
    # outside sign-off, the same header and cell netlist that sign-off writes
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(corners.header(corner))
    netlist.write_text(corners.cells_netlist())
    return header, netlist


# ------------------------------------------------------------------------------
# Held trim DACs
# ------------------------------------------------------------------------------
# The DACs are static for a whole search, and their 60 devices are about a
# third of the bank's device evaluation. A search may therefore hold each DAC
# as the two resistors from hi and from lo to its tap that give the tap
# voltage of the full bank's operating point (same seed, corner and codes)
# and the DAC's output resistance, legs and on-devices together. The held
# DAC keeps one mismatch draw for each device, so every later draw, and with
# it each slicer's offset, stays the same.
#
# The held taps started within 0.14 uV of the full bank's at tt and 0.8 uV at
# ff, where the drivers' leakage is left out. The slicer input differences
# stayed within 0.3 uV between edges, and the code-64 thresholds of the same
# search moved by 0.2 uV at most (seed 1 at tt, seed 3 at ff).

DAC = corners.ROOT / "circuits" / "trim_dac.sp"
LEG = re.compile(r"^R\w+\s+(d\w+)\s+out\s+\{([0-9.]+)(meg|k)?\*rscale\}", re.M | re.I)
DAC_LINE = re.compile(r"^(X\w+)\s+((?:\S+\s+){7})(\S+)\s+(\S+)\s+tap_(\w+)\s+(\S+)\s+(\S+)\s+trim_dac\s*$", re.M)

# a held tap must start within this of the full bank's
HELD_AT = 3e-6


def dac_legs():
    """Each leg's driver node and resistance before rscale, and the mismatch draws of one DAC."""
    text = DAC.read_text()
    scale = {"meg": 1e6, "k": 1e3, None: 1.0}
    legs = {node: float(value) * scale[unit.lower() if unit else None] for node, value, unit in LEG.findall(text)}
    if len(legs) != 8:
        raise spice.SimulationError(f"{DAC.name}: {len(legs)} legs found, not 8")
    return legs, text.count("agauss(")


def held_bank(held):
    """Bank subcircuit with each trim DAC held at the resistances in held."""
    _, draws = dac_legs()
    found = []

    def hold(match):
        instance, _, high, low, name, _, ground = match.groups()
        found.append(name)
        upper, lower = held[name]["resistances"]
        return f"{instance} {high} {low} tap_{name} {ground} held_dac rhi={upper:.12g} rlo={lower:.12g}"

    bank = DAC_LINE.sub(hold, BANK.read_text())
    if sorted(found) != sorted(SLICERS):
        raise spice.SimulationError(f"{BANK.name}: trim DACs found for {', '.join(found) or 'no slicer'}")
    lines = [".subckt held_dac hi lo out vss rhi=1 rlo=1",
             *(f"Rdraw{index} draw vss {{1e12 + mismatch*agauss(0, 15m, 1)}}" for index in range(draws)),
             "Rhi  hi  out {rhi}",
             "Rlo  out lo  {rlo}",
             "Cw1  out vss {cwire}",
             ".ends held_dac"]
    return lines + bank.splitlines()


def held_dacs(codes, corner, seed, files, folder, name, input_c=INPUT_C, lead=AIMED_LEAD):
    """Operating point of the full bank at codes, and each DAC's two resistances from it.

    The point comes from the first time point of a transient of the aimed
    search's own netlist, because an op analysis of the same bank may end
    elsewhere within its tolerance (12 uV at the taps, seed 3 at ff).
    """
    params = corners.corner(corner)["params"]
    legs, _ = dac_legs()
    codes = dict(zip(SLICERS, codes)) if not isinstance(codes, dict) else dict(codes)
    nodes = {"hi": "xbank.hi", "lo": "xbank.lo", "mid": "xbank.mid"}
    for slicer in SLICERS:
        nodes[f"tap_{slicer}"] = f"xbank.tap_{slicer}"
        nodes.update({f"{slicer}_{leg}": f"xbank.xd{slicer}.{leg}" for leg in legs})
    lines = aimed_netlist(codes, corner, input_c, lead, "slicer bank operating point for held DACs")
    lines += [".control", f"tran 1p {AIMED_START / 2:g}"]
    lines += [f"let {key} = v({node})[0]" for key, node in nodes.items()]
    lines += [f"print {' '.join(nodes)}", "quit", ".endc", ".end"]
    found = spice.values(spice.run(compose("\n".join(lines) + "\n", seed, files), Path(folder).resolve(), name))
    missing = [key for key in nodes if key not in found]
    if missing:
        raise spice.SimulationError(f"held DACs: {', '.join(missing[:3])} missing from the operating point")

    # each leg from its rail, through its driver, from the driver node's voltage
    held = {"mid": found["mid"]}
    high, low = found["hi"], found["lo"]
    for slicer in SLICERS:
        tap = found[f"tap_{slicer}"]
        if not any(code_bits(codes[slicer])):
            raise spice.SimulationError(f"held DACs: slicer {slicer} at code 0 has no leg on lo")
        conductance = 0.0
        for leg, resistance in legs.items():
            rail = low if leg[1:].isdigit() and code_bits(codes[slicer])[int(leg[1:])] else high
            conductance += (found[f"{slicer}_{leg}"] - tap) / (resistance * params["rscale"] * (rail - tap))
        upper = (tap - low) / (high - low) * conductance
        if not 0 < upper < conductance:
            raise spice.SimulationError(f"held DACs: slicer {slicer} at code {codes[slicer]} has no leg on one rail")
        held[slicer] = {"tap": tap, "resistances": (1 / upper, 1 / (conductance - upper))}
    return held


def check_held(log, held):
    """Fail unless the run started with every tap and the mid tap where the full bank put them."""
    found = {name: float(value) for name, value in START_NODE.findall(log.split("Initial Transient Solution", 1)[-1])}
    expected = {"xbank.mid": held["mid"], **{f"xbank.tap_{name}": held[name]["tap"] for name in SLICERS}}
    for node, value in expected.items():
        if node not in found:
            raise spice.SimulationError(f"held DACs: {node} missing from the run's operating point")
        if abs(found[node] - value) > HELD_AT:
            raise spice.SimulationError(f"held DACs: {node} starts {(found[node] - value) * 1e6:+.2f} uV "
                                        f"from the full bank")


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def search_deck(codes, corner, predictions, widths, cal=False, check_edges=0, tmax="2p",
                title="slicer bank threshold search", shared=False, movable=(), guided=False, input_c=INPUT_C):
    vdd = corners.corner(corner)["vdd"]
    switch = switch_to_data(vdd) if (cal and check_edges and predictions) else None
    stop = bisect.run_length(check_edges=check_edges)
    lines = [title] + bank_netlist(codes, corner, cal=cal, input_c=input_c)
    lines += ["", ".control"]
    if predictions:
        lines += bisect.search_control(predictions, widths, vdd, stop, tmax=tmax, check_edges=check_edges,
                                       switch=switch, shared=shared, movable=movable,
                                       guide=output_difference() if guided else None)
    else:
        lines += bisect.search_control({}, {}, vdd, stop, tmax=tmax, check_edges=check_edges)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# longest time step of the searches; ngspice stops with "timestep too small"
# on some near-metastable decisions at 2 ps, often at ff and never at tt or
# ss in the runs made, so ff starts lower
TIME_STEPS = {"ff": ("1.5p", "1p")}
DEFAULT_STEPS = ("2p", "1p")


def run_stepped(folder, name, corner, seed, files, deck_at):
    """Log of the deck that deck_at(tmax) writes, run again with each shorter step of the corner after an abort."""
    folder = Path(folder).resolve()
    steps = TIME_STEPS.get(corner, DEFAULT_STEPS)
    for attempt, tmax in enumerate(steps):
        try:
            return spice.run(compose(deck_at(tmax), seed, files), folder, name if not attempt else f"{name}_{tmax}")
        except spice.SimulationError:
            if attempt == len(steps) - 1:
                raise


def run_search(folder, name, codes, corner, seed, files, predictions, widths, cal=False, check_edges=0,
               shared=False, movable=(), guided=False, input_c=INPUT_C):
    """One transient at one code setting. A run that ngspice aborts is repeated once with a shorter step.

    A slicer in movable whose check gives a 1 first is not searched and has no threshold.
    """
    vdd = corners.corner(corner)["vdd"]
    log = run_stepped(folder, name, corner, seed, files, lambda tmax: search_deck(
        codes, corner, predictions, widths, cal=cal, check_edges=check_edges, tmax=tmax, shared=shared,
        movable=movable, guided=guided, input_c=input_c))
    result = {"log": log}
    if check_edges:
        result["check"] = bisect.checks(log, vdd)
    if predictions:
        names = [slicer for slicer in predictions
                 if not (slicer in movable and result["check"].get(slicer) and result["check"][slicer][0] == 1)]
        result["thresholds"], result["records"] = {}, []
        if names:
            result["thresholds"], result["records"] = bisect.thresholds(log, names, vdd)
    return result


def aimed_first_edge(lead=AIMED_LEAD):
    return AIMED_START + 7.5e-12 + lead * bisect.PERIOD


def aimed_netlist(codes, corner, input_c=INPUT_C, lead=AIMED_LEAD, title="slicer bank aimed threshold search",
                  held=None):
    lines = [title] + bank_netlist(codes, corner, first_edge=aimed_first_edge(lead), lead=lead, input_c=input_c,
                                   held=held)

    # The operating point converged in a third of the iterations without gmin
    # stepping (source stepping takes over when Newton alone fails).
    return lines + ["", ".option gminsteps=0", ""]


def aimed_deck(codes, corner, predictions, widths, gains=None, learnt=None, check=False, tmax="2p",
               input_c=INPUT_C, lead=AIMED_LEAD, title="slicer bank aimed threshold search", held=None):
    vdd = corners.corner(corner)["vdd"]
    first_edge = aimed_first_edge(lead)
    lines = aimed_netlist(codes, corner, input_c, lead, title, held) + [".control"]
    lines += bisect.aimed_control(predictions, widths, vdd, bisect.aim_length(first_edge=first_edge),
                                  output_waveforms(), tmax=tmax, first_edge=first_edge, gains=gains, learnt=learnt,
                                  check=switch_to_calibration(vdd) if check else None)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_aimed(folder, name, codes, corner, seed, files, predictions, widths, gains=None, learnt=None, check=False,
              input_c=INPUT_C, lead=AIMED_LEAD, hold=False):
    """One aimed search at one code setting, in operation from its operating point.

    With check, the bench then switches to calibration at level zero and
    reads each slicer's decision there. With hold, the trim DACs are held
    at the full bank's operating point. A run that ngspice aborts is
    repeated once with a shorter step.
    """
    vdd = corners.corner(corner)["vdd"]

    def attempt(held, label):
        log = run_stepped(folder, label, corner, seed, files, lambda tmax: aimed_deck(
            codes, corner, predictions, widths, gains, learnt, check, tmax, input_c, lead, held=held))
        if held:
            check_held(log, held)
        return log

    # A held bank whose operating point fails or starts away from the full
    # bank's runs again in full (once at ss in the runs made).
    fallback = False
    if hold:
        try:
            log = attempt(held_dacs(codes, corner, seed, files, folder, f"{name}_op", input_c, lead), name)
        except spice.SimulationError:
            fallback = True
    if not hold or fallback:
        log = attempt(None, f"{name}_full" if fallback else name)
    result = {"log": log, "thresholds": {}, "records": [], "fallback": fallback}
    if predictions:
        result["thresholds"], result["records"] = bisect.thresholds(log, list(predictions), vdd)
    if check:
        result["check"] = bisect.checks(log, vdd)
    result["gains"], result["learnt"] = bisect.probe_gains(log)
    return result


# Input capacitance from the loss of a data step at the slicer inputs, read
# just before each slicer's edges with the clocks running. Both levels lie
# above every code-64 threshold, so the decisions stay the same across the
# step.
STEP_LEVELS = (20e-3, 40e-3)
STEP_AT     = 6 * bisect.PERIOD


def input_capacitance(corner, files, folder, seed=1):
    """Mean slicer input capacitance at code 64, from the step of each data input over the step of the data."""
    folder = Path(folder).resolve()
    params = corners.corner(corner)["params"]
    first, second = STEP_LEVELS
    start = AIMED_START + STEP_AT
    period = bisect.PERIOD
    lines = ["slicer input capacitance from a data step"]
    lines += [line if not line.startswith("Vcoarse") else
              f"Vcoarse coarse  0 pwl(0 0 1p {first:.6g} {start:.6g} {first:.6g} {start + 1e-12:.6g} {second:.6g})"
              for line in bank_netlist((64,) * 4, corner, first_edge=aimed_first_edge(), lead=AIMED_LEAD)]
    lines += ["", ".control", f"tran 0.5p {start + 4 * period:.6g} 0 {TIME_STEPS.get(corner, DEFAULT_STEPS)[0]}"]

    # two edges of each slicer's clock before the step, two more after it has settled
    reads = {}
    for name, _, clock in bisect.SLICERS:
        edges = AIMED_START + 7.5e-12 + clock * period / 2 + period * np.arange(40)
        before = [edge for edge in edges if edge < start][-2:]
        after = [edge for edge in edges if edge > start + 2 * period][:2]
        lines.append(f"let input_{name} = v(xbank.inp_{name}) - v(xbank.inn_{name})")
        for label, times in (("before", before), ("after", after)):
            for index, edge in enumerate(times):
                key = f"{label}{index}_{name}"
                reads.setdefault(name, {}).setdefault(label, []).append(key)
                lines.append(f"meas tran {key} find input_{name} at={edge - bisect.HOLD_READ:.6g}")
    lines += ["quit", ".endc", ".end"]
    log = spice.run(compose("\n".join(lines) + "\n", seed, files), folder, "input_capacitance")
    found = spice.values(log)
    capacitances = []
    for name in SLICERS:
        keys = reads[name]["before"] + reads[name]["after"]
        missing = [key for key in keys if key not in found]
        if missing or len(keys) != 4:
            raise spice.SimulationError(f"input capacitance: {', '.join(missing) or 'edges'} missing in the log")
        step = np.mean([found[key] for key in reads[name]["after"]]) - np.mean([found[key] for key in reads[name]["before"]])
        ratio = step / (second - first)
        if not 0.9 < ratio < 1:
            raise spice.SimulationError(f"input capacitance: slicer {name} takes {ratio:.5f} of a data step")
        capacitances.append(COUPLING_C * params["cscale"] * (1 / ratio - 1))
    return float(np.mean(capacitances))


def bank_offsets(corner, seed, folder, files=None, width=2e-3):
    """Thresholds of the four slicers at code 64, referred to the data level, in volts.

    The search starts from zero with a bracket that doubles until it holds
    the threshold, and then halves it to the resolution.
    """
    folder = Path(folder)
    files = files or default_files(corner, folder)
    input_c = input_capacitance(corner, files, folder, seed)
    result = run_search(folder, "offsets", (64, 64, 64, 64), corner, seed, files,
                        {name: 0.0 for name in SLICERS}, {name: width for name in SLICERS}, input_c=input_c)
    return result["thresholds"]
