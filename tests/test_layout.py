# ----------------------------------------------------------------------------
# test_layout.py  Drawn core against its schematic, isolboxes and feeds
# ----------------------------------------------------------------------------
# signoff cannot read an isolbox in the schematic, so its LVS does not run on
# the core. These checks stand in for the parts that its pex comparison of
# the merged netlist leaves out: the isolbox sizes and nets, and a planted
# feed swap in the layout script.
import collections
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "layout" / "rect_core.spice"
STAGE = ROOT / "build" / "cells" / "ccdd_stage.spice"
STAGES = 9


def devices(path, model):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if nets and nets[-1] == model:
            sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found.append((nets[:-1], sizes))
    return found


def microns(text):
    text = text.lower()
    if text.endswith("u"):
        return round(float(text[:-1]), 3)
    return round(float(text)*1e6, 3)


def isolbox_sizes(path):
    return collections.Counter(
        (microns(sizes["l"]), microns(sizes["w"])) for _, sizes in devices(path, "isolbox"))


def feed_plates(path):
    return collections.Counter(nets[0] for nets, _ in devices(path, "cap_cmim") if nets[0] in ("rfp", "rfn"))


def build_layout(root):
    subprocess.run(["make", "-s", "-C", str(root), f"PYTHON_EXE={sys.executable}",
                    "build/layout/rect_core.spice"], check=True, stdout=subprocess.DEVNULL)
    return root / "build" / "layout" / "rect_core.spice"


# ---------------------------------------------------------------- isolboxes

def test_isolbox_sizes_match_schematic():
    stage = isolbox_sizes(STAGE)
    drawn = isolbox_sizes(EXTRACTED)
    assert sum(stage.values()) == 2
    assert drawn == collections.Counter({size: count*STAGES for size, count in stage.items()})


def test_isolbox_wells_on_their_own_rails():
    # every p-well sits on a stage's low rail or its PMOS gate rail, and
    # every ring on a stage's high rail
    lows = {"vss"} | {f"n{k}" for k in range(1, STAGES)}
    highs = {f"n{k}" for k in range(1, STAGES)} | {"vout"}
    for (well, ring, bulk), _ in devices(EXTRACTED, "isolbox"):
        assert bulk == "vss"
        assert ring in highs
        assert well in lows or well.endswith(".pbias")


# ---------------------------------------------------------------- feeds

def test_feeds_carry_equal_plates():
    plates = feed_plates(EXTRACTED)
    assert plates["rfp"] == plates["rfn"] > 0


def test_mirror_feed_fault_is_seen(tmp_path):
    # planted case: the layout patch that drops the feed swap of the mirror
    for item in ("layout", "cells"):
        shutil.copytree(ROOT / item, tmp_path / item)
    for item in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / item, tmp_path / item)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "venv").symlink_to(ROOT / "build" / "venv")

    patch = ROOT / "tests" / "faults" / "mirror_feed.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    plates = feed_plates(build_layout(tmp_path))
    assert plates["rfp"] != plates["rfn"]
