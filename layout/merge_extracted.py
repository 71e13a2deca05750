# ----------------------------------------------------------------------------
# merge_extracted.py  Magic wiring netlist with the isolboxes added
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import klayout.db as db

PORTS     = "rfp rfn vout vss"
SUBSTRATE = "vss"

# Metal1 to Metal4 with their vias, and the label layers of Metal2 and
# Metal4 with the index in WIRING of the metal that each names
WIRING = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]
LABELS = [((10, 25), 2), ((50, 25), 6)]

# Centre line of an isolbox's contact ring, inside its outer edge (um)
RING_INSET = 0.51


def wiring(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*pair), f"w{n}") for n, pair in enumerate(WIRING)]
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    for layer in layers:
        l2n.connect(layer)
    for number, (pair, metal) in enumerate(LABELS):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*pair), f"labels{number}"))
    l2n.extract_netlist()
    return layout, top, l2n, layers[0]


def net_at(l2n, metal1, point):
    net = l2n.probe_net(metal1, point)
    if net is None or not net.name:
        sys.exit(f"no labelled net on Metal1 at {point}")
    return net.name


def isolboxes(gds):
    """One line for each isolbox. Its well is the net of the tie inside it,
    its ring the net of the ring's Metal1, its bulk the substrate. The GDS
    keeps no PCell parameters, so l and w are read from the outer N-well."""
    layout, top, l2n, metal1 = wiring(gds)
    boxes, ties = [], []
    for instance in top.each_inst():
        name = instance.cell.basic_name()
        if name == "isolbox":
            boxes.append(instance)
        elif name == "ptap1":
            ties.append(instance.dbbox())
    if not boxes:
        sys.exit(f"{gds}: no isolbox")

    lines = []
    for number, instance in enumerate(boxes):
        outer = instance.dbbox()
        inside = [tie for tie in ties if outer.contains(tie.center())]
        if len(inside) != 1:
            sys.exit(f"{gds}: the isolbox at {outer} holds {len(inside)} ties")
        well = net_at(l2n, metal1, inside[0].center())
        ring = net_at(l2n, metal1, db.DPoint(outer.left + RING_INSET, outer.center().y))
        lines.append(f"XD{number} {well} {ring} {SUBSTRATE} isolbox l={outer.width():.4g}u w={outer.height():.4g}u")
    return lines


def resistor_bodies(ext):
    """Nodes that Magic gives the poly of each resistor, from its .ext file.
    The body sits over the substrate, whose capacitance the kit's resistor
    model already carries, so the body joins the substrate here."""
    bodies = set()
    for line in pathlib.Path(ext).read_text().splitlines():
        if line.startswith("device rsubckt rhigh"):
            bodies.add(re.findall(r'"([^"]*)"', line)[1])
    return bodies


def hierarchical(node):
    """x3_gn1 as x3.gn1, the name a bench reaches through the stage."""
    return re.sub(r"^(x\d+|xe\d+|xf\d+|xbias)_", r"\1.", node)


def main(magic_netlist, gds, target):
    text = pathlib.Path(magic_netlist).read_text()
    body = re.search(r"^\.subckt \S+.*?\n(.*?)^\.ends", text, re.S | re.M)
    if body is None:
        sys.exit(f"{magic_netlist}: no subcircuit")
    lines = [line for line in body[1].splitlines() if line.strip()]

    lines += isolboxes(gds)

    # Resistor bodies join the substrate. Any other node of capacitors alone
    # means a broken wire.
    wired, loose = set(PORTS.split()), set()
    for line in lines:
        words = [word for word in line.split()[1:] if "=" not in word]
        if line.startswith("C"):
            loose.update(words[:2])
        else:
            wired.update(words[:-1])
    bodies = resistor_bodies(pathlib.Path(magic_netlist).with_suffix(".ext"))
    floating = loose - wired - bodies
    if floating:
        sys.exit(f"{magic_netlist}: nodes without a device: {' '.join(sorted(floating))}")

    merged = []
    for line in lines:
        words = [SUBSTRATE if word in bodies else hierarchical(word) for word in line.split()]
        if words[0].startswith("C") and words[1] == words[2]:
            continue
        merged.append(" ".join(words))

    header = f"* rect_core, Magic capacitance extraction with the isolboxes, by {pathlib.Path(__file__).name}"
    lines = [header, f".subckt rect_core {PORTS}", *merged, ".ends rect_core", ""]
    pathlib.Path(target).write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_extracted.py MAGIC_NETLIST GDS OUTPUT")
    main(*sys.argv[1:])
