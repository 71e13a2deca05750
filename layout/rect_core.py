# ----------------------------------------------------------------------------
# rect_core.py  Nine-stage CCDD rectifier core with its bias
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT   = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/rect_core.gds"

# ---------------------------------------------------------------- stack
# Tiles from the bottom, with the nets that their rails and bias rows take
STACK = [
    ("xf2", "ext_lo", {"vlo": "f2",   "vhi": "f1",   "rl": "nf2", "rh": "nf1", "gnd": "vss"}),
    ("xf1", "ext_lo", {"vlo": "f1",   "vhi": "vss",  "rl": "nf1", "rh": "nb1", "gnd": "vss"}),
    ("x1",  "lo",     {"vlo": "vss",  "vhi": "n1",   "nb": "nb1", "pb": "pb1", "ax": "nb2"}),
    ("x2",  "lo",     {"vlo": "n1",   "vhi": "n2",   "nb": "nb2", "pb": "pb2", "ax": "nb3"}),
    ("x3",  "lo",     {"vlo": "n2",   "vhi": "n3",   "nb": "nb3", "pb": "pb3", "ax": "nb4"}),
    ("x4",  "lo",     {"vlo": "n3",   "vhi": "n4",   "nb": "nb4", "pb": "pb4", "ax": "nb5"}),
    ("x5",  "plain",  {"vlo": "n4",   "vhi": "n5",   "nb": "nb5", "pb": "pb5"}),
    ("x6",  "plain",  {"vlo": "n5",   "vhi": "n6",   "nb": "nb6", "pb": "pb6"}),
    ("x7",  "hi",     {"vlo": "n6",   "vhi": "n7",   "nb": "nb7", "pb": "pb7", "ax": "pb6"}),
    ("x8",  "hi",     {"vlo": "n7",   "vhi": "n8",   "nb": "nb8", "pb": "pb8", "ax": "pb7"}),
    ("x9",  "hi",     {"vlo": "n8",   "vhi": "vout", "nb": "nb9", "pb": "pb9", "ax": "pb8"}),
    ("xe1", "ext_hi", {"vlo": "vout", "vhi": "e1",   "rl": "pb9", "rh": "pe1"}),
    ("xe2", "ext_hi", {"vlo": "e1",   "vhi": "e2",   "rl": "pe1", "rh": "pe2"}),
]

# Bias rows shared by two tiles, joined by a Metal4 jumper at the right
# edge: (tile, row) below and (tile, row) above.
JUMPERS = [
    (("xf2", "rh"), ("xf1", "rl")), (("xf1", "rh"), ("x1", "nb")),
    (("x1", "ax"), ("x2", "nb")), (("x2", "ax"), ("x3", "nb")),
    (("x3", "ax"), ("x4", "nb")), (("x4", "ax"), ("x5", "nb")),
    (("x6", "pb"), ("x7", "ax")), (("x7", "pb"), ("x8", "ax")),
    (("x8", "pb"), ("x9", "ax")), (("x9", "pb"), ("xe1", "rl")),
    (("xe1", "rh"), ("xe2", "rl")),
]

MIRROR = {"rfp": "rfn", "a": "b", "gn1": "gn2", "gp1": "gp2", "ga": "gb",
          "gl1": "gl2", "gh1": "gh2"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# ---------------------------------------------------------------- stage tile
# Left half of a stage in tile coordinates (um, x < 0, y from the tile's
# lower edge). The right half is its mirror image with the nets of MIRROR
# swapped. Every terminal reaches the row of its net by a Metal3 stub at
# its own x. The _lo and _hi kinds add M5, C8 and R5 to the plain stage.
# MOS: kind, w, l, ng, origin, nets and stub x of drain, gate and source,
# flipped to put the gate above. A source without a stub is joined to the
# tie that its bar touches.
STAGE_MOS = {
    "M1": ("nmos", 6.0,  0.5,  2, (-2.36,  9.20), ("a", "gn1", "vlo"), (-1.33, -1.33,  None),  False),
    "M3": ("pmos", 20.0, 0.13, 4, (-8.69, 21.00), ("a", "gp1", "vhi"), (-6.60, -7.52,  -9.30), True),
}
LO_MOS = {
    "M5": ("nmos", 2.0,  0.5,  1, (-2.36, 14.05), ("a", "ga",  "vhi"), (-1.33, -2.60,  -2.60), False),
}
HI_MOS = {
    "M5": ("pmos", 6.0,  0.13, 1, (-7.93, 12.00), ("a", "ga",  "vlo"), (-6.60, -7.525, -9.30), False),
}
STAGE_CENTRE_MOS = {
    "MN": ("nmos", 0.5,  0.5,  1, (-0.59,  13.90), ("nb", "nb", "vlo"), (0.60, 0.60, None), True),
    "MP": ("pmos", 0.5,  0.13, 1, (-0.405, 23.00), ("pb", "pb", "vhi"), (0.45, 0.45, None), True),
}

# Coupling caps stand in two columns, each under its feed, which runs over
# the column on TopMetal2. Their bottom plates are the feed's, so that the
# plate's parasitic loads the line and not the node. A top plate leaves on
# TopMetal1 for a Metal5 island beside the column. The rfp column holds C1
# and C8, the rfn column C3 and C5.
# w = l, MIM origin, top plate net, island.
STAGE_CAPS = {
    "C1": (20.0,  (-46.60, 11.05), "a",   (-24.60, 27.80)),
    "C3": (11.55, (-62.15,  5.60), "gn1", (-48.60,  6.50)),
    "C5": (11.55, (-62.15, 18.60), "gp1", (-48.60, 29.00)),
}
ADDED_CAPS = {
    "C8": (8.16,  (-34.76,  2.10), "ga",  (-24.60,  5.80)),
}
# Feed landings under the feed's column, TopVia2 over TopVia1 on a Metal5
# tab (feed, y, tab). Each TopMetal1 pad keeps 1.64 um from the top plates.
STAGE_LANDINGS = [
    ("rfp", 6.20, (-37.46, 5.60, -33.50, 6.80)),
    ("rfn", 3.05, (-56.975, 2.64, -55.775, 5.10)),
]
# Metal5 that closes a column between its plates. In the plain stage, which
# has no C8, a strip leads the rfp landing up to C1.
STAGE_PLATES = [(-62.75, 5.00, -50.00, 30.75)]
ADDED_PLATES = [(-35.36, 1.50, -26.00, 11.00)]
PLAIN_PLATES = [(-37.46, 5.60, -36.64, 11.00)]
FEED_X = {"rfp": -37.05, "rfn": -56.375}

# High-ohmic resistors fold beside the devices with both ends next to the
# rows of their nets. Six legs of 15.85 um read 101 um in Magic, which
# counts 1.18 um a bend. R3 is flipped to bring its ends to the upper rows.
# origin, bends, leg, flipped, nets of the two ends.
STAGE_RHIGH = {
    "R1": ((-18.62,  7.60), 5, 15.85, False, ("gn1", "nb")),
    "R3": ((-23.34, 26.10), 5, 15.85, True,  ("gp1", "pb")),
}
ADDED_RHIGH = {
    "R5": ((-13.90,  7.60), 5, 15.85, False, ("ga", "ax")),
}

# interior origin, l, w, stub x of the ring
STAGE_ISOLBOX = ((-2.95, 8.40), 8.0, 12.0, 3.60)
# Rail cap beyond the feed columns: w = l, MIM origin, top and bottom net,
# x of the leads that drop onto the rail rows
STAGE_RAIL_CAP = (18.26, (-83.11, 2.10), ("vhi", "vlo"), -82.0)
# Well ties: PCell, origin, net, stub x (None: joined to a source bar)
STAGE_TAPS_HALF = [("ntap1", (-8.02, 19.00), "vhi", None)]
STAGE_TAPS_CENTRE = [("ptap1", (-0.50, 12.55), "vlo", 0.00), ("ntap1", (-0.50, 21.00), "vhi", -0.45)]
# N-wells. The PMOS strip is kept 2.96 um wide, so that the DRC deck
# derives no nBuLay of its own under it.
STAGE_NWELLS_HALF = [(-9.00, 18.69, -6.04, 26.31)]
HI_NWELLS_HALF = [(-9.00, 11.69, -6.04, 26.31)]
STAGE_NWELLS_CENTRE = [(-1.48, 20.76, 1.48, 24.40)]
# Metal1 that joins a tie to the source bar beside it
STAGE_JOINS_HALF = [(-7.70, 19.90, -7.40, 20.30)]
STAGE_JOINS_CENTRE = [(-0.40, 21.90, -0.10, 22.30), (-0.80, 12.55, 0.80, 13.55)]

# Rows: tile y of each net. Nets of one half share a row with their twin.
# The jumpers at the left edge run from vhi up to the next vlo, those at the
# right edge from ax up to the next nb and from pb up to the next ax.
STAGE_ROWS = {
    "vlo": 1.0, "nb": 2.2, "ax": 3.4, "gn1": 4.6, "gn2": 4.6, "ga": 5.8, "gb": 5.8,
    "a": 27.8, "b": 27.8, "gp1": 29.0, "gp2": 29.0, "pb": 30.2, "vhi": 31.4,
}
STAGE_H = 33.0

# ---------------------------------------------------------------- end tiles
# ccdd_ext_hi: both PMOS side by side in the strip, MP as in the stage
EXT_HI_MOS = {
    "M1": ("pmos", 5.0, 0.13, 1, (-8.69, 9.00), ("a", "gl1", "vlo"), (-6.50, -8.285, -9.30), False),
    "M3": ("pmos", 5.0, 0.13, 1, (-7.16, 9.00), ("a", "gh1", "vhi"), (-6.50, -7.30,  -5.70), True),
}
EXT_HI_CENTRE_MOS = {
    "MP": ("pmos", 0.5, 0.13, 1, (-0.405, 14.00), ("rh", "rh", "vhi"), (0.45, 0.45, None), True),
}
EXT_HI_CAPS = {
    "C1": (11.55, (-38.15,  9.97), "a",   (-24.60, 18.70)),
    "C3": (6.32,  (-32.92,  2.10), "gl1", (-24.60,  3.40)),
    "C5": (6.32,  (-56.92, 14.50), "gh1", (-48.60, 19.90)),
}
EXT_HI_LANDINGS = [
    ("rfp", 5.26, (-37.46, 4.66, -33.50, 5.86)),
    ("rfn", 11.90, (-56.975, 11.49, -55.775, 14.00)),
]
# Eight legs of 11.59 um read 101 um
EXT_HI_RHIGH = {
    "R1": ((-15.16,  7.00), 7, 11.59, False, ("gl1", "rl")),
    "R3": ((-21.26, 17.50), 7, 11.59, True,  ("gh1", "rh")),
}
EXT_RAIL_CAP = (14.14, (-78.99, 2.10), ("vhi", "vlo"), -78.0)
EXT_HI_TAPS_HALF = [("ntap1", (-8.02, 15.60), "vhi", -5.70)]
EXT_HI_TAPS_CENTRE = [("ntap1", (-0.50, 12.00), "vhi", -0.45)]
EXT_HI_NWELLS_HALF = [(-9.00, 8.69, -6.04, 17.00)]
EXT_HI_NWELLS_CENTRE = [(-1.48, 11.76, 1.48, 15.40)]
EXT_HI_JOINS_CENTRE = [(-0.40, 12.90, -0.10, 13.30)]
EXT_HI_ROWS = {
    "vlo": 1.0, "rl": 2.2, "gl1": 3.4, "gl2": 3.4,
    "a": 18.7, "b": 18.7, "gh1": 19.9, "gh2": 19.9, "rh": 21.1, "vhi": 22.3,
}

# ccdd_ext_lo: the stage's isolbox with the four NMOS in the slots of M1 and
# M5, its ring on the substrate
EXT_LO_MOS = {
    "M1": ("nmos", 1.5, 0.5, 1, (-2.36,  9.20), ("a", "gl1", "vlo"), (-1.33, -1.77, -3.20), False),
    "M3": ("nmos", 1.5, 0.5, 1, (-2.36, 12.60), ("a", "gh1", "vhi"), (-1.33, -2.60, -2.60), False),
}
EXT_LO_CENTRE_MOS = {
    "MN": ("nmos", 0.5, 0.5, 1, (-0.59, 12.40), ("rl", "rl", "vlo"), (0.60, 0.60, None), True),
}
EXT_LO_CAPS = {
    "C1": (11.55, (-38.15,  9.97), "a",   (-24.60, 19.90)),
    "C3": (6.32,  (-56.92,  5.60), "gl1", (-48.60,  6.50)),
    "C5": (6.32,  (-32.92,  2.10), "gh1", (-24.60,  5.80)),
}
EXT_LO_LANDINGS = [
    ("rfp", 5.26, (-37.46, 4.66, -33.50, 5.86)),
    ("rfn", 3.00, (-56.975, 2.59, -55.775, 5.10)),
]
EXT_PLATES = [(-33.52, 1.50, -26.00, 9.60)]
EXT_LO_RHIGH = {
    "R1": ((-21.26, 7.00), 7, 11.59, False, ("gl1", "rl")),
    "R3": ((-15.16, 7.00), 7, 11.59, False, ("gh1", "rh")),
}
EXT_LO_TAPS_CENTRE = [("ptap1", (-0.50, 11.05), "vlo", 0.00)]
EXT_LO_JOINS_CENTRE = [(-0.64, 11.05, 0.64, 12.05)]
EXT_LO_ROWS = {
    "vlo": 1.0, "rl": 2.2, "rh": 3.4, "gl1": 4.6, "gl2": 4.6, "gh1": 5.8, "gh2": 5.8,
    "a": 19.9, "b": 19.9, "gnd": 21.1, "vhi": 22.3,
}
EXT_H = 23.5

# ---------------------------------------------------------------- edges
# x of the left rail jumpers, the right bias jumpers and the vss strap
X_JUMP, X_BIAS_JUMP, X_VSS = -85.5, 64.6, 66.4
STRAP_W, ROW_W = 1.0, 0.3
# Substrate ties under the vss strap, one a tile in its device band
TIE_Y = {"ext_lo": 12.0, "ext_hi": 12.0, "lo": 15.0, "plain": 15.0, "hi": 15.0}

# ---------------------------------------------------------------- bias
# Beside the stack: the PMOS mirrors in n-well strips next to it (vout
# below, vtop above), the NMOS mirrors outside them (the isolbox at vbot
# below, the substrate devices above), and the 20 Mohm reference outermost.
# Every output sits on the row of its rail, so that its drain is the end of
# that row. Supplies and gates run up the block on Metal4.
BIAS_X = {"pmos": 69.06, "nmos": 76.50, "isolated": 76.14}
# Drain contact of a 2 um device from its origin
DRAIN_X = 2.53
LINE_X = {
    "vout": 68.0, "gout": 73.0, "gtop": 73.0, "e2": 74.0,
    "vss": 75.5, "ggnd": 81.5, "f2": 80.5, "gbot": 82.2,
}
# Output devices: name, kind, gate, source, output (tile, row)
BIAS_OUTPUTS = [
    ("MN11", "pmos", "gout", "vout", ("xf2", "rl")),
    ("MN10", "pmos", "gout", "vout", ("xf1", "rl")),
    ("MN1",  "pmos", "gout", "vout", ("x1", "nb")),
    ("MN2",  "pmos", "gout", "vout", ("x2", "nb")),
    ("MN3",  "pmos", "gout", "vout", ("x3", "nb")),
    ("MN4",  "pmos", "gout", "vout", ("x4", "nb")),
    ("MN5",  "pmos", "gout", "vout", ("x5", "nb")),
    ("MN6",  "pmos", "gout", "vout", ("x6", "nb")),
    ("MN7",  "pmos", "gtop", "e2",   ("x7", "nb")),
    ("MN8",  "pmos", "gtop", "e2",   ("x8", "nb")),
    ("MN9",  "pmos", "gtop", "e2",   ("x9", "nb")),
    ("MP5",  "nmos", "ggnd", "vss",  ("x5", "pb")),
    ("MP6",  "nmos", "ggnd", "vss",  ("x6", "pb")),
    ("MP7",  "nmos", "ggnd", "vss",  ("x7", "pb")),
    ("MP8",  "nmos", "ggnd", "vss",  ("x8", "pb")),
    ("MP9",  "nmos", "ggnd", "vss",  ("x9", "pb")),
    ("MP10", "nmos", "ggnd", "vss",  ("xe1", "rh")),
    ("MP11", "nmos", "ggnd", "vss",  ("xe2", "rh")),
]
# Reference devices: name, kind, y, drain, gate, source (w = 1 um)
BIAS_REFERENCE = [
    ("MR6", "pmos",  121.60, "gout", "gout", "vout"),
    ("MR1", "pmos",  254.50, "gtop", "gtop", "e2"),
    ("MR3", "pmos",  262.50, "ggnd", "gtop", "e2"),
    ("MR4", "nmos",  262.50, "ggnd", "ggnd", "vss"),
]
# The isolbox at vbot with its ring on the substrate (interior origin, l,
# w). Its reference devices (name, w, y, drain) and its outputs (name, y,
# output, x of the Metal3 lead to the row)
BIAS_BOX = ((75.55, 112.00), 10.0, 20.0)
BIAS_BOX_REFERENCE = [("MR2", 1.0, 118.70, "gbot"), ("MR5", 1.0, 121.60, "gout")]
BIAS_BOX_OUTPUTS = [
    ("MP1", 113.50, ("x1", "pb"), 74.3),
    ("MP2", 116.10, ("x2", "pb"), 74.9),
    ("MP3", 124.50, ("x3", "pb"), 75.5),
    ("MP4", 127.10, ("x4", "pb"), 76.1),
]
BIAS_BOX_TIE = (80.00, 128.30)
BIAS_BOX_RING_Y = 120.0
# The PMOS strips are 4 um wide, so that the nBuLay that the DRC deck
# derives under them holds the ties' own.
BIAS_WELLS = [(68.40, -0.50, 72.40, 216.50, "vout"), (68.40, 244.00, 72.40, 325.00, "e2")]
BIAS_NTAPS = {"vout": [12.0, 35.5, 62.0, 95.0, 128.0, 161.0, 194.0], "e2": [250.2, 270.0, 296.0, 322.0]}
# Link from the vss strap to the substrate devices' line
BIAS_VSS_LINK_Y = 230.0
# f2 leaves the bottom tile at the bias jumper and runs under the stack
BIAS_F2_Y = -2.0
# Reference chain: 16 segments of 19 legs of 21.04 um, 421 um each in
# Magic, stacked with every other one mirrored so that each joins the next
# straight above it.
CHAIN_ORIGIN, CHAIN_PITCH, CHAIN_SEGMENTS = (86.0, 4.30), 23.60, 16
CHAIN_BENDS, CHAIN_LEG, CHAIN_WIDTH, CHAIN_TOP = 18, 21.04, 12.74, 22.67

# ---------------------------------------------------------------- feeds
# Below the stack rfp joins its two columns on TopMetal2, rfn on TopMetal1,
# which passes under the rfp bar.
FEED_W, BAR_RFP, BAR_RFN = 2.0, -6.0, -10.0

# ---------------------------------------------------------------- layers
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
}
LABEL = 25

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rect_core")
variants = {}


def layer(name):
    return layout.layer(*L[name])


def box(name, x0, y0, x1, y1, trans=pya.DTrans()):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(trans)
    top.shapes(layer(name)).insert(shape)


def label(name, text, x, y):
    top.shapes(layout.layer(L[name][0], LABEL)).insert(pya.DText(text, x, y))


def pcell(name, params, trans):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(variants[key].cell_index(), trans))


# ---------------------------------------------------------------- vias
def via_stack(x, y, low, high, trans=pya.DTrans()):
    """Square pads and one via from metal low to metal high."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    for index in range(order.index(low), order.index(high) + 1):
        box(order[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2, trans)
        if index < order.index(high):
            box(f"via{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)


def topvia1(x, y, trans=pya.DTrans()):
    box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, trans)
    box("m5", x - 0.6, y - 0.6, x + 0.6, y + 0.6, trans)


def topvia2(x, y):
    box("topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box("tm1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)


class Stubs:
    """Feet of the Metal3 stubs of one tile, by net, in layout coordinates."""

    def __init__(self):
        self.feet = {}

    def add(self, net, x, y, trans=pya.DTrans()):
        point = trans * pya.DPoint(x, y)
        self.feet.setdefault(net, []).append((point.x, point.y))


# ---------------------------------------------------------------- devices
def mos(kind, w, l, ng, origin, nets, stub_x, flip, trans, stubs):
    x0, y0 = origin
    wf, pitch = w / ng, l + 0.38
    here = trans * pya.DTrans(x0, y0)
    if flip:
        here = here * pya.DTrans(0, wf) * pya.DTrans(pya.DTrans.M0)
    pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, here)
    stripes = [0.07 + k * pitch for k in range(ng + 1)]
    gates = [0.34 + k * pitch for k in range(ng)]
    drain, gate, source = nets
    d_x, g_x, s_x = (None if x is None else x - x0 for x in stub_x)

    # gate bar
    centre = (gates[0] + gates[-1] + l) / 2
    for gx in gates:
        box("poly", gx, -0.85, gx + l, -0.18, here)
    box("poly", min(gates[0], centre - 0.15), -0.85, max(gates[-1] + l, centre + 0.15), -0.55, here)
    box("cont", centre - 0.08, -0.78, centre + 0.08, -0.62, here)
    box("m1", centre - 0.2, -0.9, centre + 0.2, -0.5, here)
    box("via1", centre - 0.095, -0.795, centre + 0.095, -0.605, here)
    box("m2", min(centre, g_x) - 0.2, -0.9, max(centre, g_x) + 0.2, -0.5, here)
    via_stack(g_x, -0.7, "m2", "m3", here)
    stubs.add(gate, g_x, -0.7, here)

    # source bar
    sources = stripes[0::2]
    first = sources[0] + 0.08
    for sx in sources:
        box("m1", sx, wf, sx + 0.16, wf + 0.75, here)
    box("m1", min(sources[0], first - 0.2), wf + 0.35, max(sources[-1] + 0.16, first + 0.2), wf + 0.75, here)
    if s_x is not None:
        box("via1", first - 0.095, wf + 0.455, first + 0.095, wf + 0.645, here)
        box("m2", min(first, s_x) - 0.2, wf + 0.35, max(first, s_x) + 0.2, wf + 0.75, here)
        via_stack(s_x, wf + 0.55, "m2", "m3", here)
        stubs.add(source, s_x, wf + 0.55, here)

    # drain bar
    drains = [sx + 0.08 for sx in stripes[1::2]]
    middle = wf / 2
    for dx in drains:
        box("m1", dx - 0.145, middle - 0.2, dx + 0.145, middle + 0.2, here)
        box("via1", dx - 0.095, middle - 0.095, dx + 0.095, middle + 0.095, here)
    box("m2", min(drains[0], d_x) - 0.2, middle - 0.2, max(drains[-1], d_x) + 0.2, middle + 0.2, here)
    via_stack(d_x, middle, "m2", "m3", here)
    stubs.add(drain, d_x, middle, here)


def feed_cap(w, origin, top_net, island, trans, stubs):
    """MIM on a feed column. Its top plate leaves on TopMetal1 for a Metal5
    island beside the column."""
    x0, y0 = origin
    pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, trans * pya.DTrans(x0, y0))
    island_x, island_y = island
    inner = x0 + w / 2
    box("tm1", min(inner, island_x - 0.9), island_y - 0.82, max(inner, island_x + 0.9), island_y + 0.82, trans)
    topvia1(island_x, island_y, trans)
    via_stack(island_x, island_y, "m3", "m5", trans)
    stubs.add(top_net, island_x, island_y, trans)


def rail_cap(w, origin, nets, lead_x, rows, trans, stubs):
    """MIM between the rails. The top plate leads up to its row on
    TopMetal1, the bottom plate down to its row on Metal5."""
    x0, y0 = origin
    pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, trans * pya.DTrans(x0, y0))
    top_net, bottom_net = nets
    upper, lower = rows[top_net], rows[bottom_net]
    box("tm1", lead_x - 0.82, y0 + w / 2, lead_x + 0.82, upper + 0.82, trans)
    topvia1(lead_x, upper, trans)
    via_stack(lead_x, upper, "m3", "m5", trans)
    stubs.add(top_net, lead_x, upper, trans)
    box("m5", lead_x - 0.6, lower - 0.2, lead_x + 0.6, y0, trans)
    via_stack(lead_x, lower, "m3", "m5", trans)
    stubs.add(bottom_net, lead_x, lower, trans)


def rhigh(origin, bends, leg, flip, nets, trans, stubs):
    x0, y0 = origin
    here = trans * pya.DTrans(x0, y0)
    if flip:
        here = here * pya.DTrans(pya.DTrans.M0)
    pcell("rhigh", {"w": "0.5u", "l": f"{leg}u", "b": bends}, here)
    ends = [0.25, bends * 0.68 + 0.25]
    for net, x in zip(nets, ends):
        via_stack(x, -0.28, "m1", "m3", here)
        stubs.add(net, x, -0.28, here)


def tap(name, origin, net, stub_x, trans, stubs):
    x0, y0 = origin
    pcell(name, {"w": "1u", "l": "1u"}, trans * pya.DTrans(x0, y0))
    if stub_x is None:
        return
    centre = y0 + 0.5
    via_stack(x0 + 0.5, centre, "m1", "m2", trans)
    box("m2", min(x0 + 0.5, stub_x) - 0.2, centre - 0.2, max(x0 + 0.5, stub_x) + 0.2, centre + 0.2, trans)
    via_stack(stub_x, centre, "m2", "m3", trans)
    stubs.add(net, stub_x, centre, trans)


def isolbox(origin, l, w, trans=pya.DTrans()):
    x0, y0 = origin
    pcell("isolbox", {"l": f"{l}u", "w": f"{w}u", "cont_ring": "O"}, trans * pya.DTrans(x0, y0))


def ring_stub(origin, l, w, ring_x, net, trans, stubs):
    """The ring's upper side led by Metal2 to a stub at ring_x."""
    x0, y0 = origin
    ring_y = y0 + w - 2 * 1.05 + 0.54
    inner_right = x0 + l - 2 * 1.05
    via_stack(inner_right + 0.3, ring_y, "m1", "m2", trans)
    box("m2", inner_right + 0.1, ring_y - 0.2, ring_x + 0.2, ring_y + 0.2, trans)
    via_stack(ring_x, ring_y, "m2", "m3", trans)
    stubs.add(net, ring_x, ring_y, trans)


# ---------------------------------------------------------------- tiles
def kind_tables(kind):
    if kind in ("lo", "plain", "hi"):
        mos_half, caps = dict(STAGE_MOS), dict(STAGE_CAPS)
        rhigh_half, plates = dict(STAGE_RHIGH), list(STAGE_PLATES)
        if kind != "plain":
            mos_half.update(LO_MOS if kind == "lo" else HI_MOS)
            caps.update(ADDED_CAPS)
            rhigh_half.update(ADDED_RHIGH)
            plates += ADDED_PLATES
        else:
            plates += PLAIN_PLATES
        return {
            "mos": mos_half, "mos_centre": STAGE_CENTRE_MOS, "caps": caps,
            "landings": STAGE_LANDINGS, "plates": plates, "rhigh": rhigh_half,
            "isolbox": STAGE_ISOLBOX, "ring": "vhi", "rail_cap": STAGE_RAIL_CAP,
            "taps_half": STAGE_TAPS_HALF, "taps_centre": STAGE_TAPS_CENTRE,
            "nwells_half": HI_NWELLS_HALF if kind == "hi" else STAGE_NWELLS_HALF,
            "nwells_centre": STAGE_NWELLS_CENTRE, "joins_half": STAGE_JOINS_HALF,
            "joins_centre": STAGE_JOINS_CENTRE, "rows": STAGE_ROWS, "height": STAGE_H,
        }
    if kind == "ext_hi":
        return {
            "mos": EXT_HI_MOS, "mos_centre": EXT_HI_CENTRE_MOS, "caps": EXT_HI_CAPS,
            "landings": EXT_HI_LANDINGS, "plates": EXT_PLATES, "rhigh": EXT_HI_RHIGH,
            "isolbox": None, "ring": None, "rail_cap": EXT_RAIL_CAP,
            "taps_half": EXT_HI_TAPS_HALF, "taps_centre": EXT_HI_TAPS_CENTRE,
            "nwells_half": EXT_HI_NWELLS_HALF, "nwells_centre": EXT_HI_NWELLS_CENTRE,
            "joins_half": [], "joins_centre": EXT_HI_JOINS_CENTRE, "rows": EXT_HI_ROWS,
            "height": EXT_H,
        }
    return {
        "mos": EXT_LO_MOS, "mos_centre": EXT_LO_CENTRE_MOS, "caps": EXT_LO_CAPS,
        "landings": EXT_LO_LANDINGS, "plates": EXT_PLATES, "rhigh": EXT_LO_RHIGH,
        "isolbox": STAGE_ISOLBOX, "ring": "gnd", "rail_cap": EXT_RAIL_CAP,
        "taps_half": [], "taps_centre": EXT_LO_TAPS_CENTRE, "nwells_half": [],
        "nwells_centre": [], "joins_half": [], "joins_centre": EXT_LO_JOINS_CENTRE,
        "rows": EXT_LO_ROWS, "height": EXT_H,
    }


def tile(tables, y_base, stubs, landings, columns):
    here = pya.DTrans(0, y_base)
    rows = tables["rows"]
    halves = [(here, {}), (here * pya.DTrans(pya.DTrans.M90), MIRROR)]
    for trans, swap in halves:
        def net(local):
            return swap.get(local, local)
        for kind, w, l, ng, origin, ends, stub_x, flip in tables["mos"].values():
            mos(kind, w, l, ng, origin, [net(n) for n in ends], stub_x, flip, trans, stubs)
        for w, origin, top_net, island in tables["caps"].values():
            feed_cap(w, origin, net(top_net), island, trans, stubs)
        for feed, y, tab in tables["landings"]:
            box("m5", *tab, trans)
            landings.append(trans * pya.DPoint(FEED_X[feed], y))
        for plate in tables["plates"]:
            box("m5", *plate, trans)
        for feed, x in FEED_X.items():
            columns[net(feed)].add(round((trans * pya.DPoint(x, 0)).x, 3))
        for origin, bends, leg, flip, ends in tables["rhigh"].values():
            rhigh(origin, bends, leg, flip, [net(n) for n in ends], trans, stubs)
        for kind, origin, tie_net, stub_x in tables["taps_half"]:
            tap(kind, origin, net(tie_net), stub_x, trans, stubs)
        for well in tables["nwells_half"]:
            box("nwell", *well, trans)
        for join in tables["joins_half"]:
            box("m1", *join, trans)
    for kind, w, l, ng, origin, ends, stub_x, flip in tables["mos_centre"].values():
        mos(kind, w, l, ng, origin, ends, stub_x, flip, here, stubs)
    if tables["isolbox"]:
        origin, l, w, ring_x = tables["isolbox"]
        isolbox(origin, l, w, here)
        ring_stub(origin, l, w, ring_x, tables["ring"], here, stubs)
    w, origin, cap_nets, lead_x = tables["rail_cap"]
    rail_cap(w, origin, cap_nets, lead_x, rows, here, stubs)
    for kind, origin, tie_net, stub_x in tables["taps_centre"]:
        tap(kind, origin, tie_net, stub_x, here, stubs)
    for well in tables["nwells_centre"]:
        box("nwell", *well, here)
    for join in tables["joins_centre"]:
        box("m1", *join, here)


def channel(name, nets, rows, y_base, stubs, ends):
    """Stubs down or up to the rows, and the rows across their feet."""
    for local, feet in stubs.feet.items():
        y = y_base + rows[local]
        for x, foot in feet:
            # a short stub is drawn as wide as its pads, to leave no notch
            half = 0.15 if abs(y - foot) > 1.0 else 0.2
            box("m3", x - half, foot, x + half, y)
            via_stack(x, y, "m2", "m3")
        xs = [x for x, _ in feet] + ends.get(local, [])
        box("m2", min(xs) - 0.2, y - ROW_W / 2, max(xs) + 0.2, y + ROW_W / 2)
        label("m2", nets.get(local, f"{name}_{local}"), min(xs), y)


def jumper(x, low, high, width=0.6):
    via_stack(x, low, "m2", "m4")
    via_stack(x, high, "m2", "m4")
    box("m4", x - width / 2, low - 0.2, x + width / 2, high + 0.2)


# ---------------------------------------------------------------- stack
stubs = {name: Stubs() for name, _, _ in STACK}
bases, tables, y_base = {}, {}, 0.0
for name, kind, _ in STACK:
    bases[name], tables[name] = y_base, kind_tables(kind)
    y_base += tables[name]["height"]
top_y = y_base


def row_y(name, local):
    return bases[name] + tables[name]["rows"][local]


ends = {name: {} for name, _, _ in STACK}


def extend(name, local, x):
    ends[name].setdefault(local, []).append(x)


# ---------------------------------------------------------------- bias
lines = {}


def to_line(net, x, y):
    via_stack(x, y, "m3", "m4")
    lines.setdefault(net, []).append(y)


def bias_mos(kind, w, x0, y0, drain, gate, source, drain_x=None):
    """One bias device with its gate and source on their lines. Its drain
    goes to its own line, or stops at drain_x, where its foot is returned."""
    feet = Stubs()
    d_x = LINE_X[drain] if drain_x is None else drain_x
    mos(kind, w, 2.0, 1, (x0, y0), ("drain", "gate", "source"), (d_x, LINE_X[gate], LINE_X[source]),
        False, pya.DTrans(), feet)
    for role, net in (("gate", gate), ("source", source)) + ((("drain", drain),) if drain_x is None else ()):
        for x, y in feet.feet[role]:
            to_line(net, x, y)
    return feet.feet["drain"][0]


def substrate_tie(y):
    """Tie on the left of a substrate NMOS, joined to its source bar at y."""
    tap("ptap1", (74.90, y - 0.50), "vss", None, pya.DTrans(), None)
    box("m1", 75.70, y - 0.20, 76.55, y + 0.20)


# outputs, each drain the end of its rail's row
for name, kind, gate, source, (owner, local) in BIAS_OUTPUTS:
    y = row_y(owner, local)
    x, foot = bias_mos(kind, 0.5, BIAS_X[kind], y - 0.25, None, gate, source, BIAS_X[kind] + DRAIN_X)
    stubs[owner].add(local, x, foot)
    if kind == "nmos":
        substrate_tie(y + 0.80)

for name, kind, y0, drain, gate, source in BIAS_REFERENCE:
    bias_mos(kind, 1.0, BIAS_X[kind], y0, drain, gate, source)
    if kind == "nmos":
        substrate_tie(y0 + 1.55)

# isolbox at vbot, its outputs led to their rows on Metal3
origin, length, width = BIAS_BOX
isolbox(origin, length, width)
for name, w, y0, drain in BIAS_BOX_REFERENCE:
    bias_mos("nmos", w, BIAS_X["isolated"], y0, drain, "gbot", "f2")
for name, y0, (owner, local), lead_x in BIAS_BOX_OUTPUTS:
    x, foot = bias_mos("nmos", 0.5, BIAS_X["isolated"], y0, None, "gbot", "f2", lead_x)
    y = row_y(owner, local)
    box("m3", x - 0.15, min(foot, y), x + 0.15, max(foot, y))
    stubs[owner].add(local, x, y)
tap("ptap1", BIAS_BOX_TIE, "f2", None, pya.DTrans(), None)
via_stack(BIAS_BOX_TIE[0] + 0.5, BIAS_BOX_TIE[1] + 0.5, "m1", "m4")
lines["f2"].append(BIAS_BOX_TIE[1] + 0.5)
ring_x = origin[0] - 0.54
via_stack(ring_x, BIAS_BOX_RING_Y, "m1", "m2")
box("m2", X_VSS - 0.2, BIAS_BOX_RING_Y - 0.2, ring_x + 0.2, BIAS_BOX_RING_Y + 0.2)
via_stack(X_VSS, BIAS_BOX_RING_Y, "m2", "m4")

# wells and their ties
for x0, y0, x1, y1, net in BIAS_WELLS:
    box("nwell", x0, y0, x1, y1)
    for y in BIAS_NTAPS[net]:
        tap("ntap1", ((x0 + x1) / 2 - 0.5, y), net, None, pya.DTrans(), None)
        via_stack((x0 + x1) / 2, y + 0.5, "m1", "m2")
        box("m2", min(LINE_X[net], (x0 + x1) / 2) - 0.2, y + 0.3, max(LINE_X[net], (x0 + x1) / 2) + 0.2, y + 0.7)
        via_stack(LINE_X[net], y + 0.5, "m2", "m4")
        lines[net].append(y + 0.5)

# reference chain
x0, y0 = CHAIN_ORIGIN
for segment in range(CHAIN_SEGMENTS):
    base = y0 + segment * CHAIN_PITCH
    here = pya.DTrans(x0, base)
    if segment % 2:
        here = pya.DTrans(x0 + CHAIN_WIDTH, base) * pya.DTrans(pya.DTrans.M90)
    pcell("rhigh", {"w": "0.5u", "l": f"{CHAIN_LEG}u", "b": CHAIN_BENDS}, here)
    start = here * pya.DPoint(0.25, -0.28)
    end = here * pya.DPoint(CHAIN_BENDS * 0.68 + 0.25, CHAIN_TOP)
    if segment == 0:
        via_stack(start.x, start.y, "m1", "m2")
        box("m2", LINE_X["gbot"] - 0.2, start.y - 0.2, start.x + 0.2, start.y + 0.2)
        via_stack(LINE_X["gbot"], start.y, "m2", "m4")
        lines["gbot"].append(start.y)
    if segment < CHAIN_SEGMENTS - 1:
        box("m1", end.x - 0.23, end.y - 0.13, end.x + 0.23, end.y + CHAIN_PITCH - CHAIN_TOP - 0.15)
    else:
        via_stack(end.x, end.y, "m1", "m2")
        box("m2", LINE_X["gtop"] - 0.2, end.y - 0.2, end.x + 0.2, end.y + 0.2)
        via_stack(LINE_X["gtop"], end.y, "m2", "m4")
        lines["gtop"].append(end.y)

# supplies into the block
extend("x9", "vhi", LINE_X["vout"])
via_stack(LINE_X["vout"], row_y("x9", "vhi"), "m2", "m4")
lines["vout"].append(row_y("x9", "vhi"))
extend("xe2", "vhi", LINE_X["e2"])
via_stack(LINE_X["e2"], row_y("xe2", "vhi"), "m2", "m4")
lines["e2"].append(row_y("xe2", "vhi"))
extend("xf2", "vlo", X_BIAS_JUMP)
via_stack(X_BIAS_JUMP, row_y("xf2", "vlo"), "m2", "m4")
box("m4", X_BIAS_JUMP - 0.3, BIAS_F2_Y - 0.2, X_BIAS_JUMP + 0.3, row_y("xf2", "vlo") + 0.2)
via_stack(X_BIAS_JUMP, BIAS_F2_Y, "m2", "m4")
box("m2", X_BIAS_JUMP - 0.2, BIAS_F2_Y - 0.2, LINE_X["f2"] + 0.2, BIAS_F2_Y + 0.2)
via_stack(LINE_X["f2"], BIAS_F2_Y, "m2", "m4")
lines["f2"].append(BIAS_F2_Y)
box("m2", X_VSS - 0.2, BIAS_VSS_LINK_Y - 0.2, LINE_X["vss"] + 0.2, BIAS_VSS_LINK_Y + 0.2)
via_stack(X_VSS, BIAS_VSS_LINK_Y, "m2", "m4")
via_stack(LINE_X["vss"], BIAS_VSS_LINK_Y, "m2", "m4")
lines["vss"].append(BIAS_VSS_LINK_Y)

# Metal4 lines, gout and gtop on one x over spans that do not meet
for net, ys in lines.items():
    x = LINE_X[net]
    box("m4", x - 0.3, min(ys) - 0.2, x + 0.3, max(ys) + 0.2)
    label("m4", net if net in ("vout", "e2", "f2", "vss") else f"xbias_{net}", x, (min(ys) + max(ys)) / 2)

# ---------------------------------------------------------------- tiles
landings, columns = [], {"rfp": set(), "rfn": set()}
for name, _, _ in STACK:
    tile(tables[name], bases[name], stubs[name], landings, columns)

# rail jumpers at the left edge
for (lower, _, _), (upper, _, _) in zip(STACK, STACK[1:]):
    extend(lower, "vhi", X_JUMP)
    extend(upper, "vlo", X_JUMP)
    jumper(X_JUMP, row_y(lower, "vhi"), row_y(upper, "vlo"))

# bias jumpers at the right edge
for (low_tile, low_row), (high_tile, high_row) in JUMPERS:
    extend(low_tile, low_row, X_BIAS_JUMP)
    extend(high_tile, high_row, X_BIAS_JUMP)
    jumper(X_BIAS_JUMP, row_y(low_tile, low_row), row_y(high_tile, high_row))

# vss strap with a substrate tie in every tile
for name, kind, nets in STACK:
    y = bases[name] + TIE_Y[kind]
    tap("ptap1", (X_VSS - 0.5, y - 0.5), "vss", None, pya.DTrans(), None)
    via_stack(X_VSS, y, "m1", "m4")
    for local, net in nets.items():
        if net == "vss" and local in ("gnd", "vlo"):
            extend(name, local, X_VSS)
            via_stack(X_VSS, row_y(name, local), "m2", "m4")
box("m4", X_VSS - STRAP_W / 2, BIAS_F2_Y + 1.0, X_VSS + STRAP_W / 2, top_y)

for name, _, nets in STACK:
    channel(name, nets, tables[name]["rows"], bases[name], stubs[name], ends[name])

# ---------------------------------------------------------------- feeds
for point in landings:
    box("topvia1", point.x - 0.21, point.y - 0.21, point.x + 0.21, point.y + 0.21)
    topvia2(point.x, point.y)
for feed, bar_y in (("rfp", BAR_RFP), ("rfn", BAR_RFN)):
    xs = sorted(columns[feed])
    for x in xs:
        if feed == "rfn":
            box("tm1", x - 1.0, bar_y - 1.0, x + 1.0, BAR_RFP + 4.0)
            topvia2(x, BAR_RFP + 4.0)
            low = BAR_RFP + 3.0
        else:
            low = bar_y - 1.0
        box("tm2", x - FEED_W / 2, low, x + FEED_W / 2, top_y)
    bar = "tm2" if feed == "rfp" else "tm1"
    box(bar, min(xs) - 1.0, bar_y - 1.0, max(xs) + 1.0, bar_y + 1.0)
    label(bar, feed, (min(xs) + max(xs)) / 2, bar_y)

# ---------------------------------------------------------------- ports
label("m4", "vss", X_VSS, top_y - 1.0)
label("m4", "vout", LINE_X["vout"], row_y("x9", "vhi") - 1.0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT.relative_to(ROOT)}")
