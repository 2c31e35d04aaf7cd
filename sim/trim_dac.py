# ------------------------------------------------------------------------------
# trim_dac.py
# Trim DAC DC transfer, referred to the threshold
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sim import bisect, corners, spice, threshold

CODES     = 128
HELD_CODE = 64
SLICERS   = bisect.NAMES

# step_near averages the eight steps within four codes either side, so one
# odd step moves it by an eighth of its excess
STEP_WINDOW = 4

# The coupling's pass band runs from about 1 MHz (Rs against Cs) to several
# hundred MHz (the data source against the four Cs). The ratio is taken
# against the drive node, so the source drops out.
PROBE_FREQUENCY = 100e6

NODES = ("tap_ep", "tap_em", "tap_op", "tap_om", "mid")

# The bank itself is solved only at code 64, for its draws, its slicers'
# nodes and the coupling. Every other point is an operating point of its DC
# copy (the DC_CELLS and the resistors), which holds no latch or switch and
# converges from those nodes in about 14 Newton iterations, where the bank
# took about 90. The default reltol left taps 30 uV apart between two solver
# orders at ff, and 1e-6 brings them within 1 uV.
COPY       = "slicer_bank_dc"
DC_CELLS   = ("trim_dac", "strongarm")
STARTED    = ("strongarm",)
BANK_ORDER = "noopiter gminsteps=3"
COPY_ORDER = "gminsteps=0"
FALLBACK   = "noopiter gminsteps=1"
RELTOL     = 1e-6

# the copy's point at code 64 against the bank's, a tenth of the resolution
CHECK          = "held"
COPY_TOLERANCE = 1e-6

# the lines ngspice writes when an operating point fails
OP_FAILURES = [re.compile(pattern) for pattern in (
    r"Error: Transient op failed, timestep too small",
    r"Error: The operating point could not be simulated successfully\.",
    r"doAnalyses: OP:\s+Timestep too small; trouble with node \"[\w.#]+\"",
    r"op simulation\(s\) aborted",
    r"Error: RHS \"v\(xbank\.\w+\)\" invalid")]


class TransferError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def checked(values, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise TransferError(f"{what}: {values.size} codes, expected {CODES}")
    if not np.all(np.isfinite(values)):
        raise TransferError(f"{what}: a value is not finite at code {int(np.argmin(np.isfinite(values)))}")
    return values


@dataclass
class Transfer:
    """DAC outputs of each slicer at every code, the others held at 64, and the data side's coupling.

    The slicer compares the data side, biased at its tap, with the reference
    side, biased at the ladder's mid tap, so a threshold follows tap - mid.
    """
    taps: dict
    mids: dict
    ratio: dict
    input_c: dict
    input_c_high: dict = field(default_factory=dict)
    held_shift: dict = field(default_factory=dict)
    together_taps: dict = None
    together_mid: np.ndarray = None

    def bias(self, slicer, together=False):
        if together:
            if self.together_taps is None or self.together_mid is None:
                raise TransferError("no sweep with the four DACs together")
            return (checked(self.together_taps[slicer], f"{slicer} tap, together")
                    - checked(self.together_mid, "mid tap, together"))
        if slicer not in self.taps or slicer not in self.mids:
            raise TransferError(f"no sweep of {slicer} alone")
        return checked(self.taps[slicer], f"{slicer} tap") - checked(self.mids[slicer], f"mid tap, {slicer} swept")

    def thresholds(self, slicer, together=False):
        """Threshold at every code less the one at code 64, in volts of the data level."""
        ratio = self.ratio[slicer]
        if not (np.isfinite(ratio) and ratio > 0):
            raise TransferError(f"{slicer}: coupling ratio {ratio} is not a positive number")
        bias = self.bias(slicer, together)
        return (bias[HELD_CODE] - bias) / ratio

    def step_near(self, slicer, code, together=False):
        """Mean threshold step over the codes within STEP_WINDOW of code, in volts."""
        if int(code) != code or not 0 <= code < CODES:
            raise TransferError(f"code {code} is not an integer from 0 to {CODES - 1}")
        values = self.thresholds(slicer, together)
        low, high = max(0, int(code) - STEP_WINDOW), min(CODES - 1, int(code) + STEP_WINDOW)
        return float((values[high] - values[low]) / (high - low))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def step_figures(curves, nominal):
    """Step figures of threshold curves (slicer to 128 volts), in mV.

    step_mv is the largest step in magnitude over every slicer, and its code
    is the lower code of the pair. min_step_mv keeps its sign, so a step
    that goes the wrong way shows as negative.
    """
    if not curves:
        raise TransferError("no threshold curves")
    largest, smallest, gains = None, None, []
    for name, curve in curves.items():
        step = np.diff(checked(curve, f"{name} threshold"))
        index = int(np.argmax(np.abs(step)))
        if largest is None or abs(step[index]) > largest[0]:
            largest = (abs(step[index]), index, name)
        lowest = int(np.argmin(step))
        if smallest is None or step[lowest] < smallest[0]:
            smallest = (step[lowest], lowest, name)
        gains.append(float(np.mean(step)) / nominal)
    monotonic = all(np.all(np.diff(curve) > 0) for curve in curves.values())
    return {"step_mv": largest[0] * 1e3, "step_code": largest[1], "step_slicer": SLICERS.index(largest[2]),
            "min_step_mv": smallest[0] * 1e3, "min_step_code": smallest[1],
            "min_step_slicer": SLICERS.index(smallest[2]), "monotonic": int(monotonic),
            "gain": float(np.mean(gains))}


def figures(transfer, vdd):
    """Printed figures of a transfer, in mV, fF and fractions."""
    nominal = threshold.nominal_step(vdd)
    curves = {name: transfer.thresholds(name) for name in SLICERS}
    values = step_figures(curves, nominal)
    for name in SLICERS:
        values[f"{name}_gain"] = float(np.mean(np.diff(curves[name]))) / nominal
        values[f"{name}_ratio"] = transfer.ratio[name]
        values[f"{name}_input_c_ff"] = transfer.input_c[name] * 1e15
    for name in SLICERS:
        if name in transfer.input_c_high:
            values[f"{name}_input_c_high_ff"] = transfer.input_c_high[name] * 1e15
    if transfer.held_shift:
        values["held_shift_mv"] = max(transfer.held_shift.values()) * 1e3
    values["nominal_step_mv"] = nominal * 1e3
    return values


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def points(alone=SLICERS, together=False):
    """Labels and codes of the operating points: each DAC in alone swept with the others held."""
    planned = []
    for name in alone:
        if name not in SLICERS:
            raise TransferError(f"no slicer {name}")
        planned += [(f"{name}{code:03d}", {**{other: HELD_CODE for other in SLICERS}, name: code})
                    for code in range(CODES)]
    if together:
        planned += [(f"all{code:03d}", {name: code for name in SLICERS}) for code in range(CODES)]
    return planned


def set_code(name, code, vdd):
    return [f"alter v{name}{bit} dc = {vdd if value else 0:g}"
            for bit, value in enumerate(threshold.code_bits(code))]


def read_point(label):
    names = [f"{label}_{node}" for node in NODES]
    return ([f"let {vector} = v(xbank.{node})" for vector, node in zip(names, NODES)]
            + ["print " + " ".join(names), "destroy all"])


def coupling(label):
    # drive over slicer input is 1 + Cin/Cs in its real part, and the path
    # through Rs adds to the imaginary part alone
    names = [f"{label}_{name}" for name in SLICERS]
    lines = [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    lines += [f"let {vector} = real(v(xbank.drive) / v(xbank.inp_{name}))" for vector, name in zip(names, SLICERS)]
    return lines + ["print " + " ".join(names), "destroy all"]


def netlist_lines(path):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(path, name):
    """Port names and element lines of one subcircuit in a netlist."""
    lines = netlist_lines(path)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if not heads:
        raise TransferError(f"{path}: no subcircuit {name}")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[heads[0]].split()[2:], body
        body.append(line)
    raise TransferError(f"{path}: subcircuit {name} has no .ends")


def dc_copy():
    """The bank's subcircuit less its switches, latches and capacitors, which carry no DC to a tap."""
    ports, body = subcircuit(threshold.BANK, "slicer_bank")
    kept = [line for line in body
            if line[0] in "Rr" or (line[0] in "Xx" and line.split()[-1].lower() in DC_CELLS)]
    return [f".subckt {COPY} " + " ".join(ports), *kept, f".ends {COPY}"]


def internal_nodes(ports, lines):
    """Nodes of element lines that are not ports or ground, in order."""
    nodes = []
    for line in lines:
        tokens = line.lower().split()
        kind = tokens[0][0]
        if kind == "n":
            terminals = tokens[1:5]
        elif kind in "rc":
            terminals = tokens[1:3]
        elif kind == "x":
            terminals = tokens[1:-1]
        else:
            raise TransferError(f"the DC copy takes no {line.split()[0]}")
        nodes += [node for node in terminals if node not in ports and node != "0" and node not in nodes]
    return nodes


def copied_parts():
    """Transistors and nodes of the DC copy, by their names in the deck."""
    copy = dc_copy()
    ports = copy[0].lower().split()[2:]
    devices, nodes = [], [f"xbank.{node}" for node in internal_nodes(ports, copy[1:-1])]
    for line in copy[1:-1]:
        tokens = line.lower().split()
        if tokens[0][0] != "x":
            continue
        inner, body = subcircuit(corners.ROOT / "circuits" / f"{tokens[-1]}.sp", tokens[-1])
        if any(element[0] in "Xx" for element in body):
            raise TransferError(f"{tokens[-1]}: the DC copy takes no subcircuit within a cell")
        devices += [f"n.xbank.{tokens[0]}.{element.split()[0].lower()}" for element in body if element[0] in "Nn"]
        if tokens[-1] in STARTED:
            nodes += [f"xbank.{tokens[0]}.{node}" for node in internal_nodes(inner, body)]
    return devices, nodes


def options(order):
    return ["", "* operating point order and tolerance", f".option {order} reltol={RELTOL:g}", "", ".control"]


def bank_deck(corner, couple=True):
    """The bank at code 64: its draws, its slicers' nodes and taps, then the coupling with the clocks low and high."""
    vdd = corners.corner(corner)["vdd"]
    devices, nodes = copied_parts()
    lines = ["slicer bank trim DACs at code 64"] + threshold.bank_netlist((HELD_CODE,) * 4, corner)

    # Newton from the start values meets a singular matrix in the bank, so
    # its operating point skips it and tries three gmin steps, then source
    # stepping, the fewest iterations of the orders tried.
    lines += options(BANK_ORDER)
    lines += [f"let mismatch{index} = @{device}[delvtrand]" for index, device in enumerate(devices)]
    lines += ["print " + " ".join(f"mismatch{index}" for index in range(len(devices)))]
    lines += ["op"] + [f"let start{index} = v({node})" for index, node in enumerate(nodes)]
    lines += ["print " + " ".join(f"start{index}" for index in range(len(nodes)))] + read_point("bank")
    if couple:
        lines += ["alter vfine ac = 1"] + coupling("low")
        lines += [f"alter @vck[pulse] = [ {vdd:g} {vdd:g} 0 1p 1p 1n 2n ]",
                  f"alter @vckb[pulse] = [ {vdd:g} {vdd:g} 0 1p 1p 1n 2n ]"] + coupling("high")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_deck(corner, planned, bank, order=COPY_ORDER):
    """Operating points of the DC copy at the planned codes, with the bank's draws and its slicers' nodes."""
    vdd = corners.corner(corner)["vdd"]
    devices, nodes = copied_parts()
    pins = " ".join(f"{name}{bit}" for name in SLICERS for bit in range(7))
    outputs = " ".join(f"{name}_q {name}_qb" for name in SLICERS)
    lines = ["slicer bank DC copy at the planned codes", *dc_copy(), "",
             "* clocks low, as at the bank's operating point",
             f"Xbank data ref cal_en cal_enb 0 0 {pins} {outputs} vdd 0 {COPY}", "",
             ".param mismatch=1", ".option klu", "Vdd     vdd     0 {vdd}", "", "* trim codes"]
    for name in SLICERS:
        for bit, value in enumerate(threshold.code_bits(HELD_CODE)):
            lines.append(f"V{name}{bit}    {name}{bit}s 0 {vdd if value else 0:g}")
            lines.append(f"R{name}{bit}    {name}{bit}s {name}{bit} 1k")

    def printed(key):
        if key not in bank:
            raise TransferError(f"the bank's run printed no {key}")
        return bank[key]

    # With the clocks low a slicer's tail and internal nodes float on
    # leakage, and Newton from zero meets a singular matrix there, so the
    # copy's nodes start where the bank's operating point put them.
    lines += ["", ".nodeset " + " ".join(f"v({node})={printed(f'start{index}'):.9g}"
                                         for index, node in enumerate(nodes))]
    lines += options(order)

    # The copy draws its own mismatch, so every transistor takes the bank's draw.
    lines += [f"alter @{device}[delvtrand] = {printed(f'mismatch{index}'):.10g}" for index, device in enumerate(devices)]

    # The ladder is shared: the held DACs at 64 load hi and lo as in a lane
    # trimmed near mid-range, and their own taps show the swept DAC's pull.
    state = {name: HELD_CODE for name in SLICERS}
    for label, codes in planned:
        for name in SLICERS:
            if codes[name] != state[name]:
                lines += set_code(name, codes[name], vdd)
        state = dict(codes)
        lines += ["op"] + read_point(label)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def failed_points(error, log, planned):
    """Points an aborted run left out, provided every error in its log is an operating point that failed."""
    for match in spice.FAILURE.finditer(log):
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())].strip()
        if not any(pattern.fullmatch(line) for pattern in OP_FAILURES):
            raise error
    found = spice.values(log)
    missing = [(label, codes) for label, codes in planned if any(f"{label}_{node}" not in found for node in NODES)]
    return missing, found


def parse(found, corner, alone=SLICERS, together=False):
    """Transfer from the printed points; a point that is missing or not finite fails."""
    cscale = corners.corner(corner)["params"]["cscale"]
    capacitance = threshold.COUPLING_C * cscale

    def read(name):
        if name not in found:
            raise TransferError(f"the run printed no {name}")
        value = found[name]
        if not np.isfinite(value):
            raise TransferError(f"{name} = {value} is not finite")
        return value

    def sweep(label):
        return {node: np.array([read(f"{label}{code:03d}_{node}") for code in range(CODES)]) for node in NODES}

    low = {name: read(f"low_{name}") for name in SLICERS}
    high = {name: read(f"high_{name}") for name in SLICERS}
    for state, readings in (("low", low), ("high", high)):
        for name, value in readings.items():
            if not value > 1:
                raise TransferError(f"{state}_{name}: drive over slicer input {value} is not above 1")
    ratio = {name: 1 / low[name] for name in SLICERS}

    # held shift: the largest threshold move of a held slicer while this one sweeps
    taps, mids, held = {}, {}, {}
    for name in alone:
        points = sweep(name)
        taps[name], mids[name] = points[f"tap_{name}"], points["mid"]
        held[name] = max(float(np.ptp(points[f"tap_{other}"] - points["mid"])) / ratio[other]
                         for other in SLICERS if other != name)
    transfer = Transfer(taps=taps, mids=mids, ratio=ratio,
                        input_c={name: capacitance * (low[name] - 1) for name in SLICERS},
                        input_c_high={name: capacitance * (high[name] - 1) for name in SLICERS},
                        held_shift=held)
    if together:
        points = sweep("all")
        transfer.together_taps = {name: points[f"tap_{name}"] for name in SLICERS}
        transfer.together_mid = points["mid"]
    return transfer


def copy_points(corner, seed, files, folder, planned, bank, name):
    """Printed points of the DC copy, with the points of an aborted run taken again."""
    try:
        log = spice.run(threshold.compose(copy_deck(corner, planned, bank), seed, files), folder, name)
        return spice.values(log)
    except spice.SimulationError as error:
        log = (Path(folder) / f"{name}.log").read_text()
        missing, found = failed_points(error, log, planned)
        if not missing:
            raise

    # Operating points of the whole bank ended in NaN on every node now and
    # then (one of 640 at ss and one of 512 at ff). A point that does so is
    # run again alone with ngspice's slower dynamic gmin stepping.
    again = spice.run(threshold.compose(copy_deck(corner, missing, bank, FALLBACK), seed, files), folder,
                      f"{name}_again")
    found.update(spice.values(again))
    print(f"{name}: {len(missing)} of {len(planned)} operating points run again with {FALLBACK}", flush=True)
    return found


def measure(corner, seed, files, folder, planned, couple=True, name="dac_transfer"):
    """Printed values of the planned points, from the DC copy, and the bank's coupling."""
    bank = spice.values(spice.run(threshold.compose(bank_deck(corner, couple), seed, files), folder, name))
    held = {slicer: HELD_CODE for slicer in SLICERS}
    found = copy_points(corner, seed, files, folder, [(CHECK, held), *planned], bank, f"{name}_copy")

    # the copy must give the bank's own taps and mid tap at code 64
    for node in NODES:
        copied, own = found.get(f"{CHECK}_{node}", np.nan), bank.get(f"bank_{node}", np.nan)
        if not abs(copied - own) <= COPY_TOLERANCE:
            raise TransferError(f"{node} at code {HELD_CODE}: DC copy {copied!r} V, bank {own!r} V")
    found.update({key: value for key, value in bank.items() if key.startswith(("low_", "high_"))})
    return found


def run(corner, seed, files, folder, together=False, alone=SLICERS):
    """Trim DAC transfer of the four slicers at corner: DC taps at every code and the coupling ratio."""
    found = measure(corner, seed, files, folder, points(alone, together))
    return parse(found, corner, alone, together)


def middle_step(corner, seed, files, folder):
    """Mean threshold step of the four slicers over the STEP_WINDOW codes either side of 64, all at one code."""
    codes = range(HELD_CODE - STEP_WINDOW, HELD_CODE + STEP_WINDOW + 1)
    planned = [(f"mid{code:03d}", {name: code for name in SLICERS}) for code in codes]
    found = measure(corner, seed, files, folder, planned, name="middle_step")
    steps = []
    for name in SLICERS:
        ratio = found.get(f"low_{name}")
        ends = [found.get(f"mid{code:03d}_tap_{name}", np.nan) - found.get(f"mid{code:03d}_mid", np.nan)
                for code in (codes[0], codes[-1])]
        if ratio is None or not np.all(np.isfinite([ratio, *ends])) or not ratio > 1:
            raise TransferError(f"{name}: the middle-step run gave no tap, mid tap or coupling")
        steps.append((ends[0] - ends[1]) * ratio / (codes[-1] - codes[0]))
    step = float(np.mean(steps))
    if not step > 0:
        raise TransferError(f"the middle step {step * 1e3:.4f} mV is not positive")
    return step
