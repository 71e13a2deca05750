# ----------------------------------------------------------------------------
# test_layout.py  Drawn core against its schematic, isolboxes and feeds
# ----------------------------------------------------------------------------
# signoff cannot read an isolbox in the schematic, so its LVS does not run on
# the core. These checks stand in for the parts that its pex comparison of
# the merged netlist leaves out: the isolbox sizes and nets, and the coupling
# caps on each feed, with a planted feed fault in the layout script.
import collections
import pathlib
import re
import shutil
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "layout" / "rect_core.spice"
CORE      = ROOT / "cells" / "rect_core.spice"
LEAVES    = ["ccdd_stage", "ccdd_stage_lo", "ccdd_stage_hi", "ccdd_ext_hi", "ccdd_ext_lo", "rect_bias"]
FEEDS     = ("rfp", "rfn")
FAULT     = ROOT / "tests" / "faults" / "plain_landing.patch"


# ---------------------------------------------------------------- netlists

def cards(path):
    """Lines of a netlist with continuations joined."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def split(card):
    words = card.split()
    nets = [word for word in words[1:] if "=" not in word]
    sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], sizes


def leaf(name):
    """Ports and devices of a leaf netlist that xschem wrote."""
    ports, devices = None, []
    for card in cards(ROOT / "build" / "cells" / f"{name}.spice"):
        header = re.match(r"^\**\.subckt\s+\S+\s+(.*)", card, re.I)
        if header:
            ports = header[1].split()
        elif card[:1].lower() == "x":
            devices.append(split(card))
    return ports, devices


def schematic():
    """The core's devices flattened to its own nets, as (nets, model, sizes)."""
    leaves = {name: leaf(name) for name in LEAVES}
    flat, inside = [], False
    for card in cards(CORE):
        if card.lower().startswith(".subckt rect_core"):
            inside = True
        elif card.lower().startswith(".ends"):
            inside = False
        elif inside and card[:1].lower() == "x":
            instance, nets, model, _ = split(card)
            ports, devices = leaves[model]
            outer = dict(zip(ports, nets))
            for _, inner, kind, sizes in devices:
                flat.append(([outer.get(net, f"{instance}.{net}") for net in inner], kind, sizes))
    return flat


def drawn(path=EXTRACTED):
    return [split(card)[1:] for card in cards(path) if card[:1].lower() == "x"]


def microns(text):
    text = text.lower()
    if text.endswith("u"):
        return round(float(text[:-1]), 3)
    return round(float(text)*1e6, 3)


def isolboxes(devices):
    return collections.Counter(
        (*nets, microns(sizes["l"]), microns(sizes["w"])) for nets, model, sizes in devices if model == "isolbox")


def feed_plates(devices):
    """For each feed, its cap_cmim plates as (plate, area in um2)."""
    plates = {feed: collections.Counter() for feed in FEEDS}
    for nets, model, sizes in devices:
        if model == "cap_cmim":
            area = round(microns(sizes["w"]) * microns(sizes["l"]), 1)
            for role, net in zip(("top", "bottom"), nets):
                if net in FEEDS:
                    plates[net][(role, area)] += 1
    return plates


def build_layout(root):
    subprocess.run(["make", "-s", "-C", str(root), f"PYTHON_EXE={sys.executable}",
                    "build/layout/rect_core.spice"], check=True, stdout=subprocess.DEVNULL)
    return root / "build" / "layout" / "rect_core.spice"


# ---------------------------------------------------------------- isolboxes

def test_isolboxes_match_schematic():
    # every isolbox of the stages, the ccdd_ext_lo tiles and the bias, with
    # its well, ring and bulk net and its drawn l and w
    wanted = isolboxes(schematic())
    assert sum(wanted.values()) == 12
    assert isolboxes(drawn()) == wanted


# ---------------------------------------------------------------- feeds

def test_feeds_carry_equal_bottom_plates():
    plates = feed_plates(drawn())
    counts = [sum(plates[feed].values()) for feed in FEEDS]
    assert counts[0] == counts[1] > 0
    assert not any(role == "top" for feed in FEEDS for role, _ in plates[feed])


def test_feed_plates_match_schematic():
    assert feed_plates(drawn()) == feed_plates(schematic())


def test_planted_feed_fault_is_seen(tmp_path):
    # planted case: the layout patch that leaves the landings of the plain
    # stages apart from their branch couplers
    for item in ("layout", "cells"):
        shutil.copytree(ROOT / item, tmp_path / item)
    for item in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / item, tmp_path / item)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "venv").symlink_to(ROOT / "build" / "venv")

    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    plates = feed_plates(drawn(build_layout(tmp_path)))
    assert plates != feed_plates(schematic())
