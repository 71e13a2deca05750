# ----------------------------------------------------------------------------
# test_model.py  Rectifier model arithmetic, error figure and failed runs
# ----------------------------------------------------------------------------
import csv
import dataclasses
import json
import math
import os
import pathlib
import stat

import numpy as np
import pytest

from aleth import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

OMEGA = 2 * math.pi * 2e9

# Linear load: 1 kohm across the lines and 0.3 pF from each line to ground
LOAD = np.array([[1e-3, -1e-3], [-1e-3, 1e-3]]) + 1j * OMEGA * 0.3e-12 * np.eye(2)
CURRENT_PER_VOLT = 40e-6


@dataclasses.dataclass
class StandInMonitor:
    vrise_v: float
    vfall_v: float
    iq_na: float
    delay_us: float


# ---------------------------------------------------------------- hand solution

def hand_solution(load, pin_dbm, cap_scale):
    """rfp and rfn from Kirchhoff's current law at rf_in, rfp and rfn,
    written out element by element with the designed values."""
    peak = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    c_a = 1.5e-15 * 44.72 ** 2 * cap_scale + 0.04e-15 * 4 * 44.72
    c_n = 1.5e-15 * 5.77 ** 2 * cap_scale + 0.04e-15 * 4 * 5.77
    wiring = 5e-15 * cap_scale
    y_a = 1j * OMEGA * c_a
    y_spiral = 1 / (6.3 + 1j * OMEGA * 7.1e-9) + 1j * OMEGA * 0.014e-12
    y_leg_p = 1 / (2.0e3 + 1 / (1j * OMEGA * 0.15e-12))
    y_leg_n = 1 / (2.7e3 + 1 / (1j * OMEGA * 0.09e-12))
    y_n = 1j * OMEGA * (c_n + wiring) + 1 / 220.5e3

    # unknowns rf_in, rfp, rfn; the source enters as peak / 50 at rf_in
    equations = np.array([
        [1 / 50 + y_a, -y_a, 0],
        [-y_a, y_a + y_spiral + y_leg_p + 1j * OMEGA * wiring + load[0, 0], -y_spiral + load[0, 1]],
        [0, -y_spiral + load[1, 0], y_spiral + y_leg_n + y_n + load[1, 1]],
    ])
    rf_in, rfp, rfn = np.linalg.solve(equations, [peak / 50, 0, 0])
    return peak, rfp, rfn


def linear_table(volts, amps, current=lambda amp, vout: CURRENT_PER_VOLT * amp):
    points = [model.Point(vout, amp, complex(0.05, -0.2), current(amp, vout), 0.1, LOAD.copy())
              for vout in volts for amp in amps]
    return model.RectifierTable(points, "tt", "typ")


def bracket(pin_dbm=-10.0, cap_scale=1.0, scale=1.0):
    """Drives around the one that the linear load takes at this power."""
    _, rfp, rfn = hand_solution(LOAD, pin_dbm, cap_scale)
    drive = abs(rfp - rfn) * scale
    return [drive * 0.9, drive, drive * 1.1]


# ---------------------------------------------------------------- known answer

@pytest.mark.parametrize("corner_cap, cap_scale", [("typ", 1.0), ("wcs", 1.1), ("bcs", 0.9)])
def test_linear_load_matches_hand_solution(corner_cap, cap_scale):
    table = linear_table([1.0], bracket(-10.0, cap_scale))
    peak, rfp, rfn = hand_solution(LOAD, -10.0, cap_scale)
    drive = abs(rfp - rfn)
    currents = LOAD @ np.array([rfp, rfn])
    prect = 0.5 * (rfp * currents[0].conjugate() + rfn * currents[1].conjugate()).real

    found = model.predict(table, -10.0, 1.0, corner_cap)
    assert found.drive_v == pytest.approx(drive, rel=1e-6)
    assert found.iout_a == pytest.approx(CURRENT_PER_VOLT * drive, rel=1e-6)
    assert found.eff == pytest.approx(CURRENT_PER_VOLT * drive * 1.0 / (peak ** 2 / 400), rel=1e-6)
    assert found.prect_w == pytest.approx(prect, rel=1e-6)
    assert found.rfp == pytest.approx(rfp, rel=1e-6)
    assert found.rfn == pytest.approx(rfn, rel=1e-6)


def test_table_survives_a_round_trip(tmp_path):
    table = linear_table([1.0], bracket())
    table.save(tmp_path / "rect_table.json")
    again = model.RectifierTable.load(tmp_path / "rect_table.json")
    assert model.predict(again, -10.0, 1.0).iout_a == pytest.approx(
        model.predict(table, -10.0, 1.0).iout_a, rel=1e-12)


# ---------------------------------------------------------------- outside the table

def test_points_outside_the_table_raise():
    table = linear_table([1.0], bracket())
    with pytest.raises(model.ModelError):
        model.predict(table, -14.0, 1.0)
    with pytest.raises(model.ModelError):
        model.predict(table, -10.0, 1.3)


def test_drive_outside_the_node_raises():
    narrow = linear_table([1.0], bracket(scale=1.5))
    with pytest.raises(model.ModelError, match="outside the table"):
        model.predict(narrow, -10.0, 1.0)


def test_table_with_a_foreign_preset_is_refused(tmp_path):
    table = linear_table([1.0], bracket())
    table.save(tmp_path / "rect_table.json")
    data = json.loads((tmp_path / "rect_table.json").read_text())
    data["points"][0]["preset_v"] *= 1.05
    (tmp_path / "rect_table.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="preset"):
        model.RectifierTable.load(tmp_path / "rect_table.json")


# ---------------------------------------------------------------- error figure

def bench_figures(monkeypatch, tmp_path, capsys, scale):
    """Run the bench on the linear table against a transistor figure that
    the model reads at the given scale of."""
    table = linear_table([1.0], bracket())
    sim_ua = model.predict(table, -10.0, 1.0).iout_a * 1e6 / scale
    rect = {"iout_ua": sim_ua, "eff_pct": 10.0, "vd_mv": 250.0, "vcm_mv": 40.0,
            "prect_uw": 30.0, "settle_pct": 0.0}
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_CAP": "typ"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(model, "characterise", lambda *arguments: table.points)
    monkeypatch.setattr(model, "run_deck", lambda folder, text, names: rect)
    model.bench()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_model_off_either_way_misses_the_bound(monkeypatch, tmp_path, capsys, scale):
    printed = bench_figures(monkeypatch, tmp_path, capsys, scale)
    assert printed["iout_err_pct"] == pytest.approx(15.0, rel=1e-4)
    assert printed["iout_err_pct"] > 10.0
    assert (tmp_path / "rect_table.json").is_file()


def test_error_needs_a_positive_transistor_figure():
    with pytest.raises(model.ModelError):
        model.error_pct(10.0, 0.0)
    with pytest.raises(model.ModelError):
        model.error_pct(10.0, -3.0)


# ---------------------------------------------------------------- failed runs

def stub_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "stub"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_garbled_figures_are_refused():
    text = (CASES / "model_garbled.txt").read_text()
    assert model.read_figures(text, ["vd_mv"]) == {"vd_mv": 263.354}
    for name in ["iout_ua", "eff_pct", "prect_uw", "vcm_mv", "io_diff_pct"]:
        with pytest.raises(model.SimulationError):
            model.read_figures(text, [name])


@pytest.mark.parametrize("body", [
    "exit 0",
    f"cat {CASES / 'model_garbled.txt'}",
    "echo 'iout_ua = 14.9'; exit 1",
])
def test_failed_run_raises(tmp_path, monkeypatch, body):
    stub_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(model.SimulationError):
        model.run_deck(tmp_path / "run", "title\n.end\n", model.RECT_FIGURES)


def test_bench_exits_non_zero_on_a_failed_simulation(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, f"cat {CASES / 'model_garbled.txt'}")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": tmp_path / "out", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_CAP": "typ", "ALETH_JOBS": "2"}.items():
        monkeypatch.setenv(name, str(value))
    assert model.main(["bench"]) == 1


# ---------------------------------------------------------------- sweeps

def sloped(amp, vout):
    return CURRENT_PER_VOLT * amp * (1 - 0.5 * vout)


def test_rise_time_integral():
    table = linear_table([0.0, 1.2], bracket(), sloped)
    drive = bracket(-10.0)[1]
    monitor = StandInMonitor(vrise_v=1.1, vfall_v=0.97, iq_na=50.0, delay_us=0.5)

    # I(V) - Iq = a - b V between the two nodes
    a = CURRENT_PER_VOLT * drive - 50e-9
    b = CURRENT_PER_VOLT * drive * 0.5
    expected = math.log(a / (a - b * 1.1)) / b
    assert model.rise_per_farad(table, -10.0, monitor) == pytest.approx(expected, rel=1e-4)

    starved = StandInMonitor(vrise_v=1.1, vfall_v=0.97, iq_na=1e9 * a, delay_us=0.5)
    assert model.rise_per_farad(table, -10.0, starved) is None


def test_charge_up_writes_never_and_failed(tmp_path, capsys):
    table = linear_table([0.0, 1.2], bracket(), sloped)
    table.save(tmp_path / "rect_table.json")
    starved = StandInMonitor(vrise_v=1.1, vfall_v=0.97, iq_na=1e6, delay_us=0.5)
    failed = model.charge_up(tmp_path, "{dir}", ["tt"], lambda directory, corner: starved)
    rows = list(csv.DictReader(open(tmp_path / "charge_up.csv")))
    assert len(rows) == 2 * len(model.STORAGE_F)
    assert {row["t_pg_us_model"] for row in rows if row["pin_dbm"] == "-10.0"} == {"never"}
    assert all(row["t_pg_us_model"].startswith("failed") for row in rows if row["pin_dbm"] == "-14.0")
    assert failed == len(model.STORAGE_F)
    assert "Model figures" in capsys.readouterr().out


def test_power_sweep_keeps_failed_points(tmp_path):
    table = linear_table([0.8, 1.3], bracket())
    table.save(tmp_path / "rect_table.json")
    failed = model.power_sweep(tmp_path, ["tt"])
    rows = list(csv.DictReader(open(tmp_path / "power_sweep.csv")))
    assert len(rows) == len(model.SWEEP_DBM) * len(model.SWEEP_VOLTS)
    good = [row for row in rows if row["status"] == "ok"]
    assert {(row["pin_dbm"], row["vout_v"]) for row in good} == {("-10.0", "0.8"), ("-10.0", "1.0"),
                                                                 ("-10.0", "1.3")}
    assert all(row["iout_ua"] == "failed" for row in rows if row["status"] != "ok")
    assert failed == len(rows) - len(good) + 1


# ---------------------------------------------------------------- decks and columns

def test_two_drives_and_the_mirror_give_the_admittance():
    asymmetric = np.array([[1.0 + 2j, -0.4 + 0.1j], [-0.5 + 0.2j, 1.1 + 1.9j]]) * 1e-3
    drives = [(0.1 + 0.02j, -0.1 + 0.03j), (-0.1 + 0.03j, 0.1 + 0.02j)]
    responses = [tuple(asymmetric @ np.array(drive)) for drive in drives]
    assert model.admittance_of(drives, responses) == pytest.approx(asymmetric, rel=1e-12)

    symmetric = np.array([[1.0 + 2j, -0.4 + 0.1j], [-0.4 + 0.1j, 1.0 + 2j]]) * 1e-3
    response = tuple(symmetric @ np.array(drives[0]))
    assert model.admittance_of(drives[:1], [response]) == pytest.approx(symmetric, rel=1e-12)


def test_rect_deck_is_the_bench_at_the_operating_point():
    lines = model.rect_deck("/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".param vdd=1 pin_dbm=-10",
                          ".include /run/cells.spice"]
    assert f".include {ROOT / 'benches' / 'stack_preset.inc'}" in lines
    assert f".include {ROOT / 'benches' / 'rect_preset.inc'}" in lines
    body = (ROOT / "benches" / "rect.sp").read_text().splitlines()[1:]
    assert len(lines) == 4 + len(body)


def test_settling_bound():
    def point(iout, settle_pct):
        return model.Point(1.0, 0.25, 0j, iout, settle_pct, LOAD.copy())
    assert model.unsettled(point(10e-6, 1.5))
    assert model.unsettled(point(10e-6, -1.5))
    assert not model.unsettled(point(10e-6, 0.9))
    assert not model.unsettled(point(40e-9, 6.5))
    assert model.unsettled(point(400e-9, 6.5))


def test_unreadable_table_is_written_as_failed(tmp_path):
    table = linear_table([0.8, 1.3], bracket())
    (tmp_path / "tt").mkdir()
    table.save(tmp_path / "tt" / "rect_table.json")
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "rect_table.json").write_text('{"corner": "ss_cold", "points": [')
    model.power_sweep(tmp_path, ["tt", "ss_cold"])
    rows = list(csv.DictReader(open(tmp_path / "power_sweep.csv")))
    cold = [row for row in rows if row["corner"] == "ss_cold"]
    assert len(cold) == len(model.SWEEP_DBM) * len(model.SWEEP_VOLTS)
    assert all(row["status"] != "ok" and row["iout_ua"] == "failed" for row in cold)


def test_a_corner_without_a_table_is_written_as_failed(tmp_path):
    linear_table([0.8, 1.3], bracket()).save(tmp_path / "rect_table.json")
    every = len(model.SWEEP_DBM) * len(model.SWEEP_VOLTS)
    failed = model.power_sweep(tmp_path, ["tt", "ff_hot"])
    rows = list(csv.DictReader(open(tmp_path / "power_sweep.csv")))
    hot = [row for row in rows if row["corner"] == "ff_hot"]
    assert len(hot) == every
    assert all(row["iout_ua"] == "failed" and "no rect_table.json of corner ff_hot" in row["status"]
               for row in hot)
    targets = list(csv.DictReader(open(tmp_path / "power_for_1ua.csv")))
    assert [row["corner"] for row in targets] == ["tt", "ff_hot"]
    assert targets[1]["pin_dbm_for_1ua_into_1v"].startswith("failed")
    assert failed >= every + 1

    monitor = StandInMonitor(vrise_v=1.1, vfall_v=0.97, iq_na=50.0, delay_us=0.5)
    model.charge_up(tmp_path, "{dir}", ["tt", "ff_hot"], lambda directory, corner: monitor)
    rows = list(csv.DictReader(open(tmp_path / "charge_up.csv")))
    hot = [row for row in rows if row["corner"] == "ff_hot"]
    assert len(hot) == len(model.CHARGE_DBM) * len(model.STORAGE_F)
    assert all(row["t_pg_us_model"].startswith("failed") for row in hot)


def test_a_table_of_an_unexpected_corner_is_refused(tmp_path):
    linear_table([0.8, 1.3], bracket()).save(tmp_path / "rect_table.json")
    with pytest.raises(model.ModelError, match="not one of ss_cold"):
        model.power_sweep(tmp_path, ["ss_cold"])


def test_a_short_row_is_left_out_only_where_it_falls_short():
    short = [amp * 0.8 for amp in bracket()]
    table = linear_table([0.8, 1.3], bracket())
    table = model.RectifierTable(table.points + linear_table([0.0], short).points, "tt", "typ")
    assert model.predict(table, -10.0, 1.0).drive_v == pytest.approx(bracket()[1], rel=1e-6)
    with pytest.raises(model.ModelError, match="outside the table"):
        model.predict(table, -10.0, 0.4)


# ---------------------------------------------------------------- against the sign-off rows

def test_compare_sets_the_model_beside_each_row(tmp_path):
    table = linear_table([0.8, 1.0, 1.3], bracket())
    table.save(tmp_path / "rect_table.json")
    expected = model.predict(table, -10.0, 1.0).iout_a * 1e6
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      f"rect_m10,tt pin_dbm=-10 vdd=1.0,{expected * 1.25},uA,schematic\n"
                      "rect_m14,tt pin_dbm=-14 vdd=1.0,2.0,uA,schematic\n"
                      "vrise,tt,1.1,V,schematic\n")
    failed = model.compare(tmp_path, values, ["tt"])
    rows = list(csv.DictReader(open(tmp_path / "compare.csv")))
    assert [row["row"] for row in rows] == ["rect_m10", "rect_m14"]
    assert float(rows[0]["model"]) == pytest.approx(expected, rel=1e-4)
    assert float(rows[0]["error_pct"]) == pytest.approx(20.0, rel=1e-3)
    assert rows[1]["model"] == "failed" and "outside the table" in rows[1]["error_pct"]
    assert failed == 1


def test_compare_refuses_a_row_it_cannot_read(tmp_path):
    linear_table([0.8, 1.3], bracket()).save(tmp_path / "rect_table.json")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nrect_m10,tt at -10 dBm,14.9,uA,schematic\n")
    with pytest.raises(model.ModelError, match="is not read"):
        model.compare(tmp_path, values, ["tt"])
    values.write_text("row,where,value,unit,netlist\nvrise,tt,1.1,V,schematic\n")
    with pytest.raises(model.ModelError, match="holds none of"):
        model.compare(tmp_path, values, ["tt"])
    with pytest.raises(model.ModelError, match="No such file"):
        model.compare(tmp_path, tmp_path / "missing.csv", ["tt"])
