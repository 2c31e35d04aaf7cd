# ------------------------------------------------------------------------------
# slicer_sg.py
# Layout of the SG13G2 slicer from kit cells
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("slicer_sg.py needs the klayout module: run it with $PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "sg13g2" / "slicer_sg.sp"
GDS = ROOT / "build" / "layout" / "slicer_sg.gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
KIT_KLAYOUT = KIT / "libs.tech" / "klayout"

# resistor  w     l
RESISTORS = {
    "Rmt":  ("1u", "0.9u"),
    "Rmlp": ("1u", "0.65u"),
    "Rmln": ("1u", "0.65u"),
    "Rst":  ("1u", "0.9u"),
    "Rslp": ("1u", "0.9u"),
    "Rsln": ("1u", "0.9u"),
    "Rfp":  ("1u", "5u"),
    "Rfn":  ("1u", "5u"),
}

# layer     GDS
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
M4 = (50, 0)
VIAS = [(19, 0), (29, 0), (49, 0)]
METALS = [M1, M2, M3, M4]
PIN, LABEL = 2, 25

# column centres, outward offsets of vias on the pin strips and of the
# vertical lines in a column (um)
INNER, OUTER, FOLLOWER = 5.0, 12.2, 19.4
STRIP_IN, STRIP_OUT = -0.6, 0.6

# Tail stubs and cross spines keep 1.5 um clear of the collector spine. At
# 0.3 um the extraction gave 8.8 fF between mn and mp, and 2 fF at 1.5 um.
TAIL, CROSS = -1.8, 1.8
RISER = 0.6

# Rows C, T and R are placed so that the tail stubs from the clock collectors,
# up to row T and down to row R, come out equal.
ROW_D, ROW_T, ROW_C, ROW_R = 17.68, 9.98, 0.0, -7.7

# pin strip centres of the kit's npn13G2, and rppd contacts beyond the body
C_Y, B_Y, E_Y = 1.14, -1.13, 0.0
CONTACT, CONTACT_WIDTH = 0.28, 0.96

# crossings on Metal4 and rails on Metal1
CROSS_Y = {"mn": 2.0, "mp": 3.4, "sp": -3.9, "sn": -5.3, "inp": 12.6, "inn": 14.0}
SLAVE_CROSS_TOP = max(CROSS_Y["sp"], CROSS_Y["sn"])
VSS_Y, VCC_Y, RAIL = 5.2, 25.1, 0.6
LOAD_BODY, TAIL_BODY, VSS_BODY = 22.9, 1.9, 5.95
TAPS = [2.5, 5.0, 8.6, 12.2, 15.8, 21.5]

VIA, LINE, LANE = 0.19, 0.3, 0.2

# each half's nets, written for the left half
MIRROR = {"inp": "inn", "mn": "mp", "sn": "sp", "outp": "outn", "ck": "ckb"}
MIRROR.update({b: a for a, b in MIRROR.items()})

# left device, right device, column, row
PAIRS = [
    ("Qdmn", "Qdmp", INNER, ROW_D), ("Qmtp", "Qmtn", INNER, ROW_T),
    ("Qmct", "Qmcr", INNER, ROW_C), ("Qmrp", "Qmrn", INNER, ROW_R),
    ("Qdsp", "Qdsn", OUTER, ROW_D), ("Qstn", "Qstp", OUTER, ROW_T),
    ("Qscr", "Qsct", OUTER, ROW_C), ("Qsrn", "Qsrp", OUTER, ROW_R),
    ("Qfp",  "Qfn",  FOLLOWER, ROW_D),
]

# left load, right load, column, left net
LOADS = [("Rmln", "Rmlp", INNER, "mn"), ("Rslp", "Rsln", OUTER, "sp")]


# ------------------------------------------------------------------------------
# Tables against the schematic
# ------------------------------------------------------------------------------

def check_schematic():
    text = SCHEMATIC.read_text()
    sizes = {found[1]: (found[2], found[3])
             for found in re.finditer(r"^X(R\w+)\s.*\brppd\s+w=(\S+)\s+l=(\S+)", text, re.M)}
    if sizes != RESISTORS:
        sys.exit(f"slicer_sg.py: resistor table differs from {SCHEMATIC.name}: {sizes}")
    transistors = set(re.findall(r"^X(Q\w+)\s.*\bnpn13G2\b", text, re.M))
    placed = {name for pair in PAIRS for name in pair[:2]}
    if transistors != placed:
        sys.exit(f"slicer_sg.py: placed {sorted(placed ^ transistors)} differently from {SCHEMATIC.name}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slicer_sg")
        self.lengths = defaultdict(float)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, net, layer, points, width=LINE):
        edge = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - edge, min(y0, y1) - edge, max(x0, x1) + edge, max(y0, y1) + edge)
            self.lengths[net, layer] += abs(x1 - x0) + abs(y1 - y0)

    def stack(self, net, x, y, low, high, narrow=False):
        """Vias from metal low to metal high (1 to 4), each with its landing pads."""
        edge = VIA / 2
        for level in range(low, high):
            self.box(VIAS[level - 1], x - edge, y - edge, x + edge, y + edge)
            self.lengths[net, VIAS[level - 1]] += 1
            for metal in (level, level + 1):
                if metal == 2:
                    # Landings on a pin strip stay 0.2 um tall to clear the
                    # emitter plate, and run long for the area rule unless a
                    # wire joins them.
                    reach = 0.145 if narrow else 0.37
                    self.box(M2, x - reach, y - 0.1, x + reach, y + 0.1)
                elif metal == 3:
                    self.box(M3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
                elif metal == 4:
                    self.box(M4, x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def label(self, text, layer, x, y):
        self.box((layer[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(text, x, y))

    def place(self, cell, x, y, mirrored=False, centre=0.0):
        trans = db.DTrans(db.DTrans.M90, x + centre, y) if mirrored else db.DTrans(x - centre, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def kit_cells(layout):
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    tap = layout.create_cell("ptap1")
    tap.copy_tree(kit.cell("ptap1"))
    sys.path += [str(KIT_KLAYOUT / "python"), str(KIT_KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    resistors = {}
    for name, (width, length) in RESISTORS.items():
        # the kit's PCells take sizes as strings with units
        cell = layout.create_cell("rppd", "SG13_dev", {"w": width, "l": length, "b": "0"})
        if cell is None:
            sys.exit("slicer_sg.py: the kit's rppd PCell is not available")
        resistors[name] = (cell, um(width), um(length))
    return npn, tap, resistors


def um(value):
    return float(value.rstrip("u"))


def jog(drawing, net, strip, line, y):
    """From a pin strip along its Metal2 lane to a Metal3 line."""
    drawing.stack(net, strip, y, 1, 2, narrow=True)
    drawing.wire(net, M2, [(strip, y), (line, y)], LANE)
    drawing.stack(net, line, y, 2, 3, narrow=True)


# ------------------------------------------------------------------------------
# One half, drawn for the left and mirrored with its nets swapped
# ------------------------------------------------------------------------------

def half(drawing, side, npn, resistors):
    net_of = (lambda net: net) if side < 0 else (lambda net: MIRROR.get(net, net))
    at = lambda column, offset=0.0: side * (column + offset)

    # devices
    for _, _, column, row in PAIRS:
        drawing.place(npn, at(column), row, mirrored=side < 0)

    # master collectors and cross-coupled bases
    for row in (ROW_R, ROW_T, ROW_D):
        drawing.stack(net_of("mn"), at(INNER), row + C_Y, 1, 3)
    drawing.wire(net_of("mn"), M3, [(at(INNER), ROW_R + C_Y), (at(INNER), LOAD_BODY - CONTACT)])
    jog(drawing, net_of("mp"), at(INNER, STRIP_OUT), at(INNER, CROSS), ROW_R + B_Y)
    drawing.wire(net_of("mp"), M3, [(at(INNER, CROSS), ROW_R + B_Y), (at(INNER, CROSS), ROW_D + B_Y)])

    # master input and its kickback dummy
    drawing.stack(net_of("inp"), at(INNER, STRIP_IN), ROW_T + B_Y, 1, 2, narrow=True)
    drawing.wire(net_of("inp"), M2, [(at(INNER, STRIP_IN), ROW_T + B_Y), (side * RISER, ROW_T + B_Y)], LANE)
    drawing.stack(net_of("inp"), side * RISER, ROW_T + B_Y, 2, 3, narrow=True)
    jog(drawing, net_of("inn"), at(INNER, STRIP_IN), at(INNER, TAIL), ROW_D + B_Y)
    drawing.wire(net_of("inn"), M2, [(at(INNER, STRIP_IN), ROW_D + B_Y), (at(INNER, STRIP_IN), ROW_D + E_Y)], LANE)

    # slave input bases from the master collectors
    drawing.stack(net_of("mn"), at(INNER), ROW_T + B_Y, 2, 3, narrow=True)
    drawing.wire(net_of("mn"), M2, [(at(INNER), ROW_T + B_Y), (at(OUTER, STRIP_IN), ROW_T + B_Y)], LANE)
    drawing.stack(net_of("mn"), at(OUTER, STRIP_IN), ROW_T + B_Y, 1, 2, narrow=True)

    # slave kickback dummy
    drawing.stack(net_of("mp"), at(INNER, CROSS), ROW_D + B_Y, 2, 3, narrow=True)
    drawing.wire(net_of("mp"), M2, [(at(INNER, CROSS), ROW_D + B_Y), (at(OUTER, STRIP_IN), ROW_D + B_Y)], LANE)
    drawing.stack(net_of("mp"), at(OUTER, STRIP_IN), ROW_D + B_Y, 1, 2, narrow=True)
    drawing.wire(net_of("mp"), M2, [(at(OUTER, STRIP_IN), ROW_D + B_Y), (at(OUTER, STRIP_IN), ROW_D + E_Y)], LANE)

    # clock bases
    drawing.stack(net_of("ck"), at(INNER, STRIP_OUT), ROW_C + B_Y, 1, 2, narrow=True)
    drawing.wire(net_of("ck"), M2, [(at(INNER, STRIP_OUT), ROW_C + B_Y), (at(OUTER, STRIP_IN), ROW_C + B_Y)], LANE)
    drawing.stack(net_of("ck"), at(OUTER, STRIP_IN), ROW_C + B_Y, 1, 2, narrow=True)

    # slave collectors and cross-coupled bases
    for row in (ROW_R, ROW_T, ROW_D):
        drawing.stack(net_of("sp"), at(OUTER), row + C_Y, 1, 3)
    drawing.wire(net_of("sp"), M3, [(at(OUTER), ROW_R + C_Y), (at(OUTER), LOAD_BODY - CONTACT)])
    jog(drawing, net_of("sn"), at(OUTER, STRIP_OUT), at(OUTER, CROSS), ROW_R + B_Y)
    drawing.wire(net_of("sn"), M3, [(at(OUTER, CROSS), ROW_R + B_Y), (at(OUTER, CROSS), SLAVE_CROSS_TOP)])

    # slave tail stacks up to the Metal4 straps
    for net, row in (("st", ROW_T), ("sr", ROW_R)):
        drawing.wire(net, M2, [(at(OUTER), row + E_Y), (at(OUTER, TAIL), row + E_Y)], 0.4)
        drawing.stack(net, at(OUTER, TAIL), row + E_Y, 2, 4)
    drawing.stack("stail", at(OUTER, STRIP_OUT), ROW_C + E_Y, 2, 4)

    # Each clock collector reaches its pair's emitters on Metal3: the left
    # ones run up, the right ones down, over equal lengths.
    master, slave = ("mt", "sr") if side < 0 else ("mr", "st")
    up, down = (ROW_T, ROW_R) if side < 0 else (ROW_R, ROW_T)
    jog(drawing, master, at(INNER, STRIP_IN), at(INNER, TAIL), ROW_C + C_Y)
    drawing.wire(master, M3, [(at(INNER, TAIL), ROW_C + C_Y), (at(INNER, TAIL), up + E_Y)])
    drawing.stack(master, at(INNER, TAIL), up + E_Y, 2, 3)
    jog(drawing, slave, at(OUTER, STRIP_IN), at(OUTER, TAIL), ROW_C + C_Y)
    drawing.wire(slave, M3, [(at(OUTER, TAIL), ROW_C + C_Y), (at(OUTER, TAIL), down + E_Y)])

    # follower
    drawing.stack(net_of("sp"), at(OUTER), ROW_D + B_Y, 2, 3, narrow=True)
    drawing.wire(net_of("sp"), M2, [(at(OUTER), ROW_D + B_Y), (at(FOLLOWER, STRIP_IN), ROW_D + B_Y)], LANE)
    drawing.stack(net_of("sp"), at(FOLLOWER, STRIP_IN), ROW_D + B_Y, 1, 2, narrow=True)
    drawing.stack("vcc", at(FOLLOWER), ROW_D + C_Y, 1, 3)
    drawing.wire("vcc", M3, [(at(FOLLOWER), ROW_D + C_Y), (at(FOLLOWER), VCC_Y)])
    drawing.stack("vcc", at(FOLLOWER), VCC_Y, 1, 3)
    drawing.stack(net_of("outp"), at(FOLLOWER), ROW_D + E_Y, 2, 3)

    # loads
    for left, right, column, net in LOADS:
        cell, width, length = resistors[left if side < 0 else right]
        drawing.place(cell, at(column), LOAD_BODY, mirrored=side < 0, centre=width / 2)
        drawing.stack(net_of(net), at(column), LOAD_BODY - CONTACT, 1, 3)
        drawing.wire("vcc", M1, [(at(column), LOAD_BODY + length + CONTACT), (at(column), VCC_Y)], CONTACT_WIDTH)

    # follower resistor
    cell, width, length = resistors["Rfp" if side < 0 else "Rfn"]
    drawing.place(cell, at(FOLLOWER), VSS_BODY, mirrored=side < 0, centre=width / 2)
    top = VSS_BODY + length + CONTACT
    drawing.wire(net_of("outp"), M3, [(at(FOLLOWER), ROW_D + E_Y), (at(FOLLOWER), top)])
    drawing.stack(net_of("outp"), at(FOLLOWER), top, 1, 3)
    drawing.wire("vss", M1, [(at(FOLLOWER), VSS_Y), (at(FOLLOWER), VSS_BODY - CONTACT)], CONTACT_WIDTH)

    # labels on this half
    drawing.label(net_of("inp"), M3, side * RISER, ROW_T + B_Y + 1.0)
    drawing.label(net_of("ck"), M2, (at(INNER, CROSS) + at(OUTER, TAIL)) / 2, ROW_C + B_Y)
    drawing.label(net_of("outp"), M3, at(FOLLOWER), ROW_D - 2.0)


# ------------------------------------------------------------------------------
# Straps across the axis, tail resistors, rails and taps
# ------------------------------------------------------------------------------

def across(drawing, tap, resistors):
    # master tails on Metal2 between the emitter plates
    for net, row in (("mt", ROW_T), ("mr", ROW_R), ("mtail", ROW_C)):
        drawing.wire(net, M2, [(-INNER, row + E_Y), (INNER, row + E_Y)], 0.4)

    # slave tails on Metal4, clear of the master's Metal2 straps
    for net, row, offset in (("st", ROW_T, TAIL), ("sr", ROW_R, TAIL), ("stail", ROW_C, STRIP_OUT)):
        drawing.wire(net, M4, [(-(OUTER + offset), row + E_Y), (OUTER + offset, row + E_Y)])

    # cross-coupled collectors, from one half's spine to the other half's bases
    for net, column, spine in (("mn", INNER, -1), ("mp", INNER, 1), ("sp", OUTER, -1), ("sn", OUTER, 1)):
        y = CROSS_Y[net]
        start, end = spine * column, -spine * (column + CROSS)
        drawing.wire(net, M4, [(start, y), (end, y)])
        drawing.stack(net, start, y, 3, 4)
        drawing.stack(net, end, y, 3, 4)

    # inputs to the opposite half's kickback dummy
    for net, side in (("inp", -1), ("inn", 1)):
        y, start, end = CROSS_Y[net], side * RISER, -side * (INNER + TAIL)
        drawing.wire(net, M3, [(start, ROW_T + B_Y), (start, y)])
        drawing.stack(net, start, y, 3, 4)
        drawing.wire(net, M4, [(start, y), (end, y)])
        drawing.stack(net, end, y, 3, 4)
        drawing.wire(net, M3, [(end, y), (end, ROW_D + B_Y)])

    # tail resistors on the axis
    cell, width, length = resistors["Rmt"]
    drawing.place(cell, 0.0, TAIL_BODY, centre=width / 2)
    drawing.stack("mtail", 0.0, TAIL_BODY - CONTACT, 1, 2)
    drawing.wire("mtail", M2, [(0.0, ROW_C + E_Y), (0.0, TAIL_BODY - CONTACT)])
    drawing.wire("vss", M1, [(0.0, TAIL_BODY + length + CONTACT), (0.0, VSS_Y)])
    cell, width, length = resistors["Rst"]
    drawing.place(cell, 0.0, VSS_BODY, centre=width / 2)
    drawing.wire("vss", M1, [(0.0, VSS_Y), (0.0, VSS_BODY - CONTACT)], CONTACT_WIDTH)
    drawing.stack("stail", 0.0, ROW_C + E_Y, 3, 4)
    drawing.wire("stail", M3, [(0.0, ROW_C + E_Y), (0.0, VSS_BODY + length + CONTACT)])
    drawing.stack("stail", 0.0, VSS_BODY + length + CONTACT, 1, 3)

    # rails and substrate ties
    edge = FOLLOWER + 2.5
    drawing.wire("vss", M1, [(-edge, VSS_Y), (edge, VSS_Y)], RAIL)
    drawing.wire("vcc", M1, [(-edge, VCC_Y), (edge, VCC_Y)], RAIL)
    for x in TAPS:
        for s in (-1, 1):
            drawing.place(tap, s * x - 0.39, VSS_Y - 0.39)

    drawing.label("vss", M1, -edge + 0.5, VSS_Y)
    drawing.label("vcc", M1, -edge + 0.5, VCC_Y)


# ------------------------------------------------------------------------------
# Equal halves
# ------------------------------------------------------------------------------

def check_halves(drawing):
    pairs = [("inp", "inn"), ("mn", "mp"), ("sn", "sp"), ("outp", "outn"), ("ck", "ckb"), ("mt", "mr"), ("st", "sr")]
    layers = METALS + VIAS
    for a, b in pairs:
        one = [round(drawing.lengths[a, layer], 3) for layer in layers]
        two = [round(drawing.lengths[b, layer], 3) for layer in layers]
        if one != two:
            sys.exit(f"slicer_sg.py: {a} and {b} are wired unequally: {one} against {two}")


def build(out):
    check_schematic()
    drawing = Drawing()
    npn, tap, resistors = kit_cells(drawing.layout)
    for side in (-1, 1):
        half(drawing, side, npn, resistors)
    across(drawing, tap, resistors)
    check_halves(drawing)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    size = drawing.top.dbbox()
    print(f"{out}: {size.width():.2f} x {size.height():.2f} um")


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def picture(gds, png, pixels=800):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(KIT_KLAYOUT / "tech" / "sg13g2.lyp"))
    for node in view.each_layer():
        # the kit cells' own notes would hide the port labels
        if (node.source_layer, node.source_datatype) in ((63, 0), (51, 0)):
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), pixels, int(pixels * box.height() / box.width()), 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description="layout of the SG13G2 slicer")
    parser.add_argument("--out", default=str(GDS), help="GDS to write")
    parser.add_argument("--png", help="draw the GDS given by --out into this picture instead")
    arguments = parser.parse_args()
    if arguments.png:
        picture(Path(arguments.out), Path(arguments.png))
    else:
        build(Path(arguments.out))


if __name__ == "__main__":
    main()
