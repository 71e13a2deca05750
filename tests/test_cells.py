# ----------------------------------------------------------------------------
# test_cells.py  Cells and levels built from kit devices only
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

KIT_DEVICES = {
    "sg13_lv_nmos", "sg13_lv_pmos", "isolbox",
    "cap_cmim", "cparasitic", "rhigh", "rppd",
}


def netlists(root):
    return sorted((root / "build" / "cells").glob("*.spice")) + sorted((root / "cells").glob("*.spice"))


def statements(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def foreign_elements(paths):
    """Element lines that are not a kit device or a project subcircuit."""
    # xschem writes its .subckt line as a comment, so a leaf cell is known by
    # its file name. The spiral is the specification's bench model.
    defined = {path.stem for path in paths} | {"spiral_pi"}
    for path in paths:
        for line in statements(path):
            if line.lower().startswith(".subckt"):
                defined.add(line.split()[1].lower())

    allowed = KIT_DEVICES | defined
    found = []
    for path in paths:
        for line in statements(path):
            if line.startswith("."):
                continue
            words = [word for word in line.split() if "=" not in word]
            if not line[0] in "xX" or words[-1].lower() not in allowed:
                found.append(f"{path.name}: {line}")
    return found


def test_netlists_present():
    built = {path.stem for path in (ROOT / "build" / "cells").glob("*.spice")}
    assert {"match", "ccdd_stage", "ccdd_stage_lo", "ccdd_stage_hi", "ccdd_ext_hi", "ccdd_ext_lo",
            "rect_bias", "vref", "divider", "comp", "load_switch"} <= built


def test_kit_devices_only():
    assert foreign_elements(netlists(ROOT)) == []


# planted case
# A copy of the project with an ideal amplifier patched into the monitor
# must be refused.

def test_ideal_amplifier_refused(tmp_path):
    for folder in ("cells", "build/cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = CASES / "ideal_amplifier.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)

    found = foreign_elements(netlists(tmp_path))
    assert len(found) == 1
    assert "ebuffer" in found[0]
