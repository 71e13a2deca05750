# ----------------------------------------------------------------------------
# rect_core.py  Nine-stage CCDD rectifier core layout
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
STAGES = 9

# ---------------------------------------------------------------- stage devices
# Left half of a stage, in stage coordinates (um, x < 0). The right half is
# its mirror image with the nets of MIRROR swapped. Every terminal reaches
# the row of its net by a Metal3 stub at its own x.
# MOS: kind, w, l, ng, origin, nets and stub x of drain, gate, source.
MOS = {
    "M1":  ("nmos", 6.0,  0.5,  2, (-2.36, -11.30), ("a",  "gn1", "vlo"),   (-6.00, -2.10,  0.00)),
    "M21": ("nmos", 1.0,  0.5,  1, (-2.36,  -6.20), ("ua", "ub",  "vlo"),   (-4.40, -2.90,  0.00)),
    "M31": ("nmos", 1.0,  0.5,  1, (-1.36, -20.75), ("la", "lb",  "pbias"), (-6.60, -10.6, -8.60)),
    "M3":  ("pmos", 20.0, 0.13, 4, (-16.0,  -7.00), ("a",  "gp1", "vhi"),   (-15.2, -13.6, -16.8)),
    "M23": ("pmos", 2.0,  0.25, 1, (-10.0,  -4.00), ("ua", "ub",  "nbias"), (-9.00, -7.40, -10.6)),
    "M33": ("pmos", 2.0,  0.25, 1, (-16.0, -21.00), ("la", "lb",  "vlo"),   (-14.6, -13.8, -17.4)),
}

# Coupling caps. The large ones stand in two columns beside the devices,
# each under its feed, which runs over the column on TopMetal2 and lands on
# every top plate. No feed wire reaches down to a row.
# w = l, origin of the MIM, feed, bottom plate net, tab y and stub x.
CAPS = {
    "C31": (6.0,  (-25.5,  -22.0), "rfp", "la",  -21.0, -19.3),
    "C21": (6.0,  (-25.5,  -10.0), "rfp", "ua",  -5.00, -18.3),
    "C1":  (20.0, (-54.5,  -19.0), "rfp", "a",     0.5, -33.3),
    "C3":  (16.3, (-76.3,   -8.7), "rfn", "gn1", -8.20, -58.7),
    "C5":  (16.3, (-76.3,  -27.0), "rfn", "gp1", -11.5, -57.7),
}
FEED_X = {"rfp": -37.5, "rfn": -68.15}

# The replica caps sit in the device band, close to their pairs, and take
# their feed from a TopMetal2 spur (x, y of its ends and of the branch).
SPUR_CAPS = ("C21", "C31")
SPUR      = (-22.5, (-20.5, -6.5), -13.0)

# The high-ohmic resistors are folded, each with its ends next to the rows
# of its nets. The legs are sized so that Magic, which counts 1.18 um a
# bend, reads 101 um in all.
RHIGH = {
    # origin, bends, leg length, ends (net, x, y from origin)
    "R1": ((-30.5, -16.0), 4, 19.26,  (("gn1", 0.25, -0.28), ("nbias", 2.97, 20.68))),
    "R3": ((-26.0, -21.7), 3, 24.365, (("pbias", 0.25, -0.28), ("gp1", 2.29, -0.28))),
}
RHIGH_W = 0.5

# Centre of a stage, drawn once: isolboxes and the single caps.
# D31 is drawn 6 x 6.5 um, larger than the schematic's 4 x 4 um, whose inner
# well cannot hold M31, M32 and their tie within the nBuLay enclosure.
ISOLBOX = {
    # interior origin, l, w, stub x of the ring
    "D1":  ((-2.95, -12.10), 8.0, 12.0, 3.60),
    "D31": ((-1.95, -21.50), 6.0,  6.5, 11.6),
}
CENTRE_CAPS = {
    # w = l, origin, nets of top and bottom plate, stub x of top and bottom,
    # edge of the bottom plate tab
    "C23": (6.0,  (-9.0,   -16.0), ("nbias", "vlo"),   (-10.6, -1.2), "upper"),
    "C33": (6.0,  (3.5,    -16.0), ("vhi",   "pbias"), (11.6,  8.6), "lower"),
    "C7":  (18.3, (-101.0, -27.0), ("vhi",   "vlo"),   (-80.0, -102.4), "upper"),
}
# Well ties: PCell, origin, net, stub x. Half entries are mirrored too.
TAPS_HALF = [
    ("ntap1", (-16.0, -9.20), "vhi",   -16.8),
    ("ntap1", (-10.0, -6.20), "nbias", -10.6),
    ("ptap1", (-6.50, -4.00), "gnd",   -5.40),
]
TAPS_CENTRE = [
    ("ptap1", (-0.50, -3.85), "vlo",   0.00),
    ("ptap1", (-0.50, -18.75), "pbias", -8.60),
    ("ptap1", (-12.3, -22.5), "gnd",   -11.8),
]
# N-wells around the PMOS and their ties (x0, y0, x1, y1). M33 shares the
# well and the tie of M3.
NWELLS_HALF = [(-16.31, -21.7, -13.35, -1.50), (-10.45, -6.50, -8.75, -1.40)]

MIRROR = {"rfp": "rfn", "a": "b", "gn1": "gn2", "gp1": "gp2", "ua": "ub", "la": "lb"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# Channel rows: above the devices, across the band just below D1 for the
# switch gates, and below the devices for the PMOS rail replica. Nets of one
# half share a row with their twin. A replica row beside the branch row
# faces the branch of its own phase over most of its length.
ROWS = [("nbias",), ("ua",), ("a", "b"), ("ub",), ("vlo",), ("vhi",), ("gnd",)]
GATE_ROWS = [("gn1", "gn2"), ("gp1", "gp2")]
LOWER_ROWS = [("la",), ("pbias",), ("lb",)]
ROW_Y0, GATE_Y0, LOWER_Y0, ROW_PITCH, ROW_W = 0.6, -12.7, -24.5, 1.5, 0.3
ROW_Y = {net: ROW_Y0 + row * ROW_PITCH for row, nets in enumerate(ROWS) for net in nets}
ROW_Y.update({net: GATE_Y0 - row * ROW_PITCH for row, nets in enumerate(GATE_ROWS) for net in nets})
ROW_Y.update({net: LOWER_Y0 - row * ROW_PITCH for row, nets in enumerate(LOWER_ROWS) for net in nets})
TILE_H = 38.5

# Rails: the stage rails join tile to tile on a Metal4 jumper at the left
# edge, the substrate ties on a Metal4 strap through the stack.
X_JUMP, X_VSS = -104.5, -12.8
STRAP_W = 1.0

# Feed pairs below the stack: rfp on TopMetal2, rfn on TopMetal1, which
# passes under the rfp bar where the two cross.
FEED_W, BAR_RFP, BAR_RFN = 2.0, -35.0, -40.0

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


def box(name, x0, y0, x1, y1, trans):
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
def via_stack(x, y, low, high, trans):
    """Square pads and one via from metal low to metal high."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    for index in range(order.index(low), order.index(high) + 1):
        box(order[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2, trans)
        if index < order.index(high):
            box(f"via{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)


def topvia2(x, y):
    box("topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45, pya.DTrans())
    box("tm1", x - 0.95, y - 0.95, x + 0.95, y + 0.95, pya.DTrans())


class Stubs:
    """Feet of the Metal3 stubs of one stage, by net, in stage coordinates."""

    def __init__(self):
        self.feet = {}

    def add(self, net, x, y, trans):
        point = trans * pya.DPoint(x, y)
        self.feet.setdefault(net, []).append((point.x, point.y))


# ---------------------------------------------------------------- devices
def mos(kind, w, l, ng, origin, nets, stub_x, trans, stubs):
    x0, y0 = origin
    wf, pitch = w / ng, l + 0.38
    pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, trans * pya.DTrans(x0, y0))
    stripes = [x0 + 0.07 + k * pitch for k in range(ng + 1)]
    gates = [x0 + 0.34 + k * pitch for k in range(ng)]
    drain, gate, source = nets
    d_x, g_x, s_x = stub_x

    # gate bar
    centre = (gates[0] + gates[-1] + l) / 2
    for gx in gates:
        box("poly", gx, y0 - 0.85, gx + l, y0 - 0.18, trans)
    box("poly", min(gates[0], centre - 0.15), y0 - 0.85, max(gates[-1] + l, centre + 0.15), y0 - 0.55, trans)
    box("cont", centre - 0.08, y0 - 0.78, centre + 0.08, y0 - 0.62, trans)
    box("m1", centre - 0.2, y0 - 0.9, centre + 0.2, y0 - 0.5, trans)
    box("via1", centre - 0.095, y0 - 0.795, centre + 0.095, y0 - 0.605, trans)
    box("m2", min(centre, g_x) - 0.2, y0 - 0.9, max(centre, g_x) + 0.2, y0 - 0.5, trans)
    via_stack(g_x, y0 - 0.7, "m2", "m3", trans)
    stubs.add(gate, g_x, y0 - 0.7, trans)

    # source bar
    sources = stripes[0::2]
    first = sources[0] + 0.08
    for sx in sources:
        box("m1", sx, y0 + wf, sx + 0.16, y0 + wf + 0.75, trans)
    box("m1", min(sources[0], first - 0.2), y0 + wf + 0.35, max(sources[-1] + 0.16, first + 0.2), y0 + wf + 0.75, trans)
    box("via1", first - 0.095, y0 + wf + 0.455, first + 0.095, y0 + wf + 0.645, trans)
    box("m2", min(first, s_x) - 0.2, y0 + wf + 0.35, max(first, s_x) + 0.2, y0 + wf + 0.75, trans)
    via_stack(s_x, y0 + wf + 0.55, "m2", "m3", trans)
    stubs.add(source, s_x, y0 + wf + 0.55, trans)

    # drain bar
    drains = [sx + 0.08 for sx in stripes[1::2]]
    middle = y0 + wf / 2
    for dx in drains:
        box("m1", dx - 0.145, middle - 0.2, dx + 0.145, middle + 0.2, trans)
        box("via1", dx - 0.095, middle - 0.095, dx + 0.095, middle + 0.095, trans)
    box("m2", min(drains[0], d_x) - 0.2, middle - 0.2, max(drains[-1], d_x) + 0.2, middle + 0.2, trans)
    via_stack(d_x, middle, "m2", "m3", trans)
    stubs.add(drain, d_x, middle, trans)


def feed_cap(w, origin, feed_x, bottom_net, tab_y, stub_x, trans, stubs, landings):
    """MIM whose top plate is a feed: the feed lands on it from above, the
    bottom plate leaves by a Metal5 tab on the side facing the devices."""
    x0, y0 = origin
    pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, trans * pya.DTrans(x0, y0))

    # bottom plate tab
    box("m5", x0 + w, tab_y - 0.4, stub_x + 0.4, tab_y + 0.4, trans)
    via_stack(stub_x, tab_y, "m3", "m5", trans)
    stubs.add(bottom_net, stub_x, tab_y, trans)

    # feed landings, one per 6 um of plate
    count = max(1, int(w // 6))
    pitch = w / count
    for k in range(count):
        point = trans * pya.DPoint(feed_x, round(y0 + (k + 0.5) * pitch, 2))
        landings.append(point)


def spur(trans):
    x, (low, high), branch = SPUR
    feed_x = FEED_X[CAPS[SPUR_CAPS[0]][2]]
    box("tm2", x - FEED_W / 2, low - 1.0, x + FEED_W / 2, high + 1.0, trans)
    box("tm2", feed_x, branch - FEED_W / 2, x, branch + FEED_W / 2, trans)


def cmim(w, origin, nets, stub_x, edge, trans, stubs):
    x0, y0 = origin
    pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, trans * pya.DTrans(x0, y0))
    top_net, bottom_net = nets
    top_x, bottom_x = stub_x

    # bottom plate tab on Metal5, along the upper or lower edge
    tab_y = y0 + w + 0.1 if edge == "upper" else y0 - 0.1
    box("m5", min(bottom_x - 0.4, x0 - 0.6), tab_y - 0.5, max(bottom_x + 0.4, x0), tab_y + 0.5, trans)
    via_stack(bottom_x, tab_y, "m3", "m5", trans)
    stubs.add(bottom_net, bottom_x, tab_y, trans)

    # top plate through TopVia1 to a Metal5 island beside the plate
    island_y = y0 + w - 1.3
    box("tm1", min(top_x - 0.9, x0 + 0.48), island_y - 0.82, max(top_x + 0.9, x0 + w - 0.48), island_y + 0.82, trans)
    box("topvia1", top_x - 0.21, island_y - 0.21, top_x + 0.21, island_y + 0.21, trans)
    box("m5", top_x - 0.6, island_y - 0.6, top_x + 0.6, island_y + 0.6, trans)
    via_stack(top_x, island_y, "m3", "m5", trans)
    stubs.add(top_net, top_x, island_y, trans)


def rhigh(origin, bends, leg, ends, trans, stubs):
    x0, y0 = origin
    pcell("rhigh", {"w": f"{RHIGH_W}u", "l": f"{leg}u", "b": bends}, trans * pya.DTrans(x0, y0))
    for net, x, y in ends:
        via_stack(x0 + x, y0 + y, "m1", "m3", trans)
        stubs.add(net, x0 + x, y0 + y, trans)


def tap(name, origin, net, stub_x, trans, stubs):
    x0, y0 = origin
    pcell(name, {"w": "1u", "l": "1u"}, trans * pya.DTrans(x0, y0))
    centre = y0 + 0.5
    via_stack(x0 + 0.5, centre, "m1", "m2", trans)
    box("m2", min(x0 + 0.5, stub_x) - 0.2, centre - 0.2, max(x0 + 0.5, stub_x) + 0.2, centre + 0.2, trans)
    via_stack(stub_x, centre, "m2", "m3", trans)
    stubs.add(net, stub_x, centre, trans)


def isolbox(origin, l, w, ring_x, trans, stubs):
    x0, y0 = origin
    pcell("isolbox", {"l": f"{l}u", "w": f"{w}u", "cont_ring": "O"}, trans * pya.DTrans(x0, y0))
    ring_y = y0 + w - 2 * 1.05 + 0.54
    inner_right = x0 + l - 2 * 1.05
    via_stack(inner_right + 0.3, ring_y, "m1", "m2", trans)
    box("m2", inner_right + 0.1, ring_y - 0.2, ring_x + 0.2, ring_y + 0.2, trans)
    via_stack(ring_x, ring_y, "m2", "m3", trans)
    stubs.add("vhi", ring_x, ring_y, trans)


# ---------------------------------------------------------------- stage
def stage(index, y_base, landings, columns):
    stubs = Stubs()
    here = pya.DTrans(0, y_base)
    halves = [(here, {}), (here * pya.DTrans(pya.DTrans.M90), MIRROR)]
    for trans, swap in halves:
        def net(name):
            return swap.get(name, name)
        for kind, w, l, ng, origin, nets, stub_x in MOS.values():
            mos(kind, w, l, ng, origin, [net(n) for n in nets], stub_x, trans, stubs)
        for name, (w, origin, feed, bottom, tab_y, stub_x) in CAPS.items():
            feed_x = SPUR[0] if name in SPUR_CAPS else FEED_X[feed]
            feed_cap(w, origin, feed_x, net(bottom), tab_y, stub_x, trans, stubs, landings)
        spur(trans)
        for feed, x in FEED_X.items():
            columns[net(feed)].add(round((trans * pya.DPoint(x, 0)).x, 3))
        for origin, bends, leg, ends in RHIGH.values():
            rhigh(origin, bends, leg, [(net(n), x, y) for n, x, y in ends], trans, stubs)
        for name, origin, tie_net, stub_x in TAPS_HALF:
            tap(name, origin, net(tie_net), stub_x, trans, stubs)
        for x0, y0, x1, y1 in NWELLS_HALF:
            box("nwell", x0, y0, x1, y1, trans)
    for origin, l, w, ring_x in ISOLBOX.values():
        isolbox(origin, l, w, ring_x, here, stubs)
    for w, origin, nets, stub_x, edge in CENTRE_CAPS.values():
        cmim(w, origin, nets, stub_x, edge, here, stubs)
    for name, origin, tie_net, stub_x in TAPS_CENTRE:
        tap(name, origin, tie_net, stub_x, here, stubs)

    # channel
    ends = {"vhi": [X_JUMP], "vlo": [X_VSS] if index == 0 else [X_JUMP], "gnd": [X_VSS]}
    names = {"gnd": "vss", "vlo": "vss" if index == 0 else f"n{index}",
             "vhi": "vout" if index == STAGES - 1 else f"n{index + 1}"}
    for net, feet in stubs.feet.items():
        y = y_base + ROW_Y[net]
        for x, foot in feet:
            # a short stub is drawn as wide as its pads, to leave no notch
            half = 0.15 if abs(y - foot) > 1.0 else 0.2
            box("m3", x - half, foot, x + half, y, pya.DTrans())
            via_stack(x, y, "m2", "m3", pya.DTrans())
        xs = [x for x, _ in feet] + ends.get(net, [])
        box("m2", min(xs) - 0.2, y - ROW_W / 2, max(xs) + 0.2, y + ROW_W / 2, pya.DTrans())
        for x in ends.get(net, []):
            via_stack(x, y, "m2", "m4", pya.DTrans())
        label("m2", names.get(net, f"x{index + 1}_{net}"), min(xs), y)
    return {net: y_base + ROW_Y[net] for net in ("vlo", "vhi", "gnd")}


# ---------------------------------------------------------------- core
landings, columns = [], {"rfp": set(), "rfn": set()}
rails = [stage(index, index * TILE_H, landings, columns) for index in range(STAGES)]
top_y = (STAGES - 1) * TILE_H + 15.0

# stage rails and substrate
for lower, upper in zip(rails, rails[1:]):
    box("m4", X_JUMP - 0.3, lower["vhi"] - 0.2, X_JUMP + 0.3, upper["vlo"] + 0.2, pya.DTrans())
box("m4", X_JUMP - STRAP_W / 2, rails[-1]["vhi"] - 0.2, X_JUMP + STRAP_W / 2, top_y, pya.DTrans())
box("m4", X_VSS - STRAP_W / 2, rails[0]["vlo"] - 0.2, X_VSS + STRAP_W / 2, top_y, pya.DTrans())

# feeds
for point in landings:
    topvia2(point.x, point.y)
for feed, bar_y in (("rfp", BAR_RFP), ("rfn", BAR_RFN)):
    lines = sorted(columns[feed])
    for x in lines:
        if feed == "rfn":
            box("tm1", x - 1.0, bar_y - 1.0, x + 1.0, BAR_RFP + 4.0, pya.DTrans())
            topvia2(x, BAR_RFP + 4.0)
            low = BAR_RFP + 3.0
        else:
            low = bar_y - 1.0
        box("tm2", x - FEED_W / 2, low, x + FEED_W / 2, top_y, pya.DTrans())
    bar = "tm2" if feed == "rfp" else "tm1"
    box(bar, min(lines) - 1.0, bar_y - 1.0, max(lines) + 1.0, bar_y + 1.0, pya.DTrans())
    label(bar, feed, (min(lines) + max(lines)) / 2, bar_y)

# port labels
label("m4", "vss", X_VSS, top_y - 1.0)
label("m4", "vout", X_JUMP, top_y - 1.0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT.relative_to(ROOT)}")
