# ----------------------------------------------------------------------------
# test_inductor.py  Pi-model extraction from the spiral S-parameter bench
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "spiral_sp.sp"
sys.path.insert(0, str(ROOT))

from aleth import inductor  # noqa: E402

SPECIFICATION = {
    "ls":    7.1e-9,
    "rs":    6.3,
    "cs":    0.014e-12,
    "cox1":  0.15e-12,
    "rsub1": 2.0e3,
    "cox2":  0.09e-12,
    "rsub2": 2.7e3,
}

SECOND = {
    "ls":    3.2e-9,
    "rs":    4.1,
    "cs":    0.02e-12,
    "cox1":  0.2e-12,
    "rsub1": 1.2e3,
    "cox2":  0.07e-12,
    "rsub2": 3.5e3,
}

ELEMENTS = list(SPECIFICATION)


def swapped(values):
    return {**values, "cox1": values["cox2"], "rsub1": values["rsub2"],
            "cox2": values["cox1"], "rsub2": values["rsub1"]}


# ---------------------------------------------------------------- pi model

def y11(values, frequency):
    omega = 2 * math.pi * frequency
    series = 1 / (values["rs"] + 1j * omega * values["ls"]) + 1j * omega * values["cs"]
    leg = 1 / (values["rsub1"] + 1 / (1j * omega * values["cox1"]))
    return series + leg


def model_q(values, frequency):
    y = y11(values, frequency)
    return -y.imag / y.real


def model_srf(values):
    return brentq(lambda frequency: y11(values, frequency).imag, 1e9, 40e9, xtol=1e3)


# ---------------------------------------------------------------- bench runs

def simulate(folder, model=None, swap=False):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    deck = BENCH
    if model is not None or swap:
        text = BENCH.read_text()
        if model is not None:
            text, count = re.subn(r"^\.include .*$", f".include {model}", text, flags=re.M)
            assert count == 1, "bench has no single .include line"
        if swap:
            text, count = re.subn(r"^(xspiral\s+)p1(\s+)p2\b", r"\1p2\2p1", text, flags=re.M)
            assert count == 1, "bench has no xspiral p1 p2 line"
        deck = folder / BENCH.name
        deck.write_text(text)

    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    touchstone = folder / "spiral.s2p"
    assert touchstone.is_file(), "bench wrote no spiral.s2p"
    return touchstone


@pytest.fixture(scope="module")
def specification_file(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("specification"))


@pytest.fixture(scope="module")
def swapped_file(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("swapped"), model=ROOT / "models" / "spiral_pi.spice", swap=True)


@pytest.fixture(scope="module")
def second_file(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("second"), model=CASES / "spiral_second.spice")


def extract(path):
    return inductor.extract(inductor.read(path))


def assert_recovered(spiral, values):
    for name in ELEMENTS:
        assert getattr(spiral, name) == pytest.approx(values[name], rel=0.01), name
    assert spiral.q == pytest.approx(model_q(values, 2e9), rel=0.01)
    assert spiral.f_srf == pytest.approx(model_srf(values), rel=0.01)


# ---------------------------------------------------------------- specification spiral

@pytest.mark.parametrize("name", ELEMENTS)
def test_specification_element(specification_file, name):
    assert getattr(extract(specification_file), name) == pytest.approx(SPECIFICATION[name], rel=0.01)


def test_specification_q(specification_file):
    spiral = extract(specification_file)
    q_model = model_q(SPECIFICATION, 2e9)
    q_series_model = 2 * math.pi * 2e9 * SPECIFICATION["ls"] / SPECIFICATION["rs"]
    print(f"q = {spiral.q:.3f} (pi model {q_model:.3f}), "
          f"q_series = {spiral.q_series:.3f} (pi model {q_series_model:.3f})")
    assert spiral.q == pytest.approx(q_model, rel=0.01)
    assert spiral.q_series == pytest.approx(q_series_model, rel=0.01)

    # The specification's Q near 14 at 2 GHz is the series Q, w Ls/Rs. Q of
    # y11 is lower (near 8.7) because the port-1 leg loads it.
    assert spiral.q_series == pytest.approx(14, abs=0.5)


def test_specification_self_resonance(specification_file):
    spiral = extract(specification_file)
    assert spiral.f_srf == pytest.approx(model_srf(SPECIFICATION), rel=0.01)
    assert spiral.f_q_peak < spiral.f_srf
    assert spiral.q_peak >= spiral.q


def test_command_line_table(specification_file):
    result = subprocess.run([sys.executable, "-m", "aleth.inductor", str(specification_file)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines()[1:]:
        fields = line.split()
        rows[fields[0]] = float(fields[1])
    assert set(rows) == {"ls", "rs", "cs", "cox1", "rsub1", "cox2", "rsub2",
                         "f_eval", "q", "q_series", "q_peak", "f_q_peak", "f_srf"}
    assert rows["ls"] == pytest.approx(7.1, rel=0.01)
    assert rows["rsub2"] == pytest.approx(2.7, rel=0.01)
    assert rows["f_srf"] == pytest.approx(model_srf(SPECIFICATION) * 1e-9, rel=0.01)


# ---------------------------------------------------------------- other spirals

def test_swapped_ports(swapped_file):
    assert_recovered(extract(swapped_file), swapped(SPECIFICATION))


def test_second_spiral(second_file):
    assert_recovered(extract(second_file), SECOND)


# ---------------------------------------------------------------- bad files

@pytest.mark.parametrize("name, cause", [
    ("spiral_garbled.s2p",   "not a number"),
    ("spiral_truncated.s2p", "holds 4 numbers"),
    ("spiral_oneport.s1p",   "1-port"),
    ("spiral_short.s2p",     "self-resonance"),
    ("spiral_missing.s2p",   "no such file"),
])
def test_bad_file_rejected(name, cause):
    path = CASES / name
    result = subprocess.run([sys.executable, "-m", "aleth.inductor", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert str(path) in lines[0]
    assert cause in lines[0]
