# ----------------------------------------------------------------------------
# test_monitor.py  Monitor parameters, spread and chatter arithmetic
# ----------------------------------------------------------------------------
import math
import pathlib
import shutil

import pytest

from aleth import monitor
from aleth.monitor import MonitorError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- parameters

def test_params_from_saved_output():
    params = monitor.read_params(CASES / "monitor_summary")
    assert params.vrise_v == pytest.approx(1.1)
    assert params.vfall_v == pytest.approx(1.1 - 0.17806)
    assert params.iq_na == pytest.approx(49.738)
    assert params.delay_us == pytest.approx(0.75)


def test_params_from_run_logs_skip_samples(tmp_path):
    # Written here, because the project ignores *.log files.
    logs = {
        "ramp_slow/spec/ramp_slow/tt": "ramp_slow: monitor on a 1 ms rail ramp up and down\n"
                                       "closings = 1\nvrise_v = 1.101\nvhyst_v = 0.175\n",
        "ramp_slow/spec/ramp_slow/tt_sample_3": "vrise_v = 1.2\nvhyst_v = 0.1\n",
        "monitor_iq/spec/monitor_iq/tt_vdd_1.2": "iq_na = 51.5\npg = 1\n",
        "comp_delay/spec/comp_delay/tt": "pg_held_mv = 0.02\ndelay_us = 0.8\nclose_delay_us = 1.0\n",
    }
    for folder, text in logs.items():
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "run.log").write_text(text)
    params = monitor.read_params(tmp_path)
    assert params.vrise_v == pytest.approx(1.101)
    assert params.vfall_v == pytest.approx(0.926)
    assert params.iq_na == pytest.approx(51.5)
    assert params.delay_us == pytest.approx(0.8)


def test_mismatch_line_is_a_spread():
    figures = monitor.read_figures(CASES / "monitor_summary", "ramp_slow", mismatch=True)
    assert figures["vrise_v"] == monitor.Spread(1.0796, 1.1365, 0.0151)
    assert figures["closings"] == 1.0


def test_missing_bench_raises():
    with pytest.raises(MonitorError, match="comp_delay"):
        monitor.read_params(CASES / "monitor_missing")


def test_garbled_figure_raises():
    with pytest.raises(MonitorError, match="vhyst_v"):
        monitor.read_params(CASES / "monitor_garbled")


def test_failed_run_raises():
    with pytest.raises(MonitorError, match="did not give figures"):
        monitor.read_params(CASES / "monitor_failed")


def test_missing_figure_raises(tmp_path):
    for name in ("ramp_slow", "monitor_iq", "comp_delay"):
        shutil.copy(CASES / "monitor_summary" / f"{name}.txt", tmp_path)
    text = (tmp_path / "monitor_iq.txt").read_text().replace("iq_na=49.738, ", "")
    (tmp_path / "monitor_iq.txt").write_text(text)
    with pytest.raises(MonitorError, match="iq_na"):
        monitor.read_params(tmp_path)


def test_zero_threshold_raises(tmp_path):
    for name in ("ramp_slow", "monitor_iq", "comp_delay"):
        shutil.copy(CASES / "monitor_summary" / f"{name}.txt", tmp_path)
    text = (tmp_path / "ramp_slow.txt").read_text().replace("vrise_v=1.1,", "vrise_v=0,")
    (tmp_path / "ramp_slow.txt").write_text(text)
    with pytest.raises(MonitorError, match="vrise_v"):
        monitor.read_params(tmp_path)


def test_two_corners_need_a_name(tmp_path):
    text = (CASES / "monitor_summary" / "monitor_iq.txt").read_text()
    (tmp_path / "monitor_iq.txt").write_text(text + text.replace(" tt ", " ff_hot "))
    with pytest.raises(MonitorError, match="corner"):
        monitor.read_figures(tmp_path, "monitor_iq")
    assert monitor.read_figures(tmp_path, "monitor_iq", corner="ff_hot")["iq_na"] == pytest.approx(49.738)


# ---------------------------------------------------------------- spread

def test_transistor_terms_by_hand():
    # 16 um^2 gives 1 mV, 0.2 %, 4 nm and 2 nm of one-sigma mismatch.
    coefficients = {"nmos": {"delvto": 0.004, "factuo": 0.008, "dw": 4e-9, "dl": 2e-9}}
    devices = [{"name": "xm3", "kind": "nmos", "w": 2e-6, "l": 8e-6, "m": 1}]
    sensitivities = {
        "sens_cmp_xm3_vt": 2.0,
        "sens_cmp_xm3_beta_mv_per_pct": 5.0,
        "sens_cmp_xm3_w_mv_per_nm": 0.25,
        "sens_cmp_xm3_l_mv_per_nm": -1.0,
    }
    terms = monitor.mos_terms("cmp", devices, sensitivities, coefficients)
    assert [term.mv for term in terms] == pytest.approx([2.0, 1.0, 1.0, 2.0])
    assert monitor.rss(term.mv for term in terms) == pytest.approx(math.sqrt(10.0))


def test_transistor_without_crossing_raises():
    # A crossing that trip_sens did not find reads as the whole threshold.
    coefficients = {"nmos": {"delvto": 0.004, "factuo": 0.008, "dw": 4e-9, "dl": 2e-9}}
    devices = [{"name": "xm3", "kind": "nmos", "w": 2e-6, "l": 8e-6, "m": 1}]
    sensitivities = {
        "sens_cmp_xm3_vt": -550.0,
        "sens_cmp_xm3_beta_mv_per_pct": 5.0,
        "sens_cmp_xm3_w_mv_per_nm": 0.25,
        "sens_cmp_xm3_l_mv_per_nm": -1.0,
    }
    with pytest.raises(MonitorError, match="no crossing"):
        monitor.mos_terms("cmp", devices, sensitivities, coefficients, vrise_v=1.1)


def test_transistor_without_sensitivity_raises():
    coefficients = {"nmos": {"delvto": 0.004, "factuo": 0.008, "dw": 4e-9, "dl": 2e-9}}
    devices = [{"name": "xm3", "kind": "nmos", "w": 2e-6, "l": 8e-6, "m": 1}]
    with pytest.raises(MonitorError, match="sens_cmp_xm3_vt"):
        monitor.mos_terms("cmp", devices, {}, coefficients)


def test_divider_terms_by_hand():
    # Three 100 um segments and one of 300 um, the tap after the second.
    # Upper slopes are r/R = 1/6 each, lower ones r/R - r/R_lower, which is
    # 1/6 - 1/4 and 1/2 - 3/4. Sheet mismatch 10 %um over 100 um^2 is 1 %,
    # and over 300 um^2 it is 1/sqrt(3) %.
    kit = {"kappa": 2.0, "ps": 0.0, "smm_rsh": 10.0, "smm_w": 0.0, "smm_l": 0.0, "xw": 0.0, "weff_offset": 0.0}
    upper, lower = monitor.divider_string(CASES / "monitor_divider.spice")
    assert [segment["name"] for segment in upper] == ["xr1", "xr2"]
    assert [segment["name"] for segment in lower] == ["xr3", "xr4"]
    terms = monitor.divider_terms(upper, lower, 1.0, kit)
    expected = [1e3 / 6 * 0.01, 1e3 / 6 * 0.01, 1e3 / 12 * 0.01, 1e3 / 4 * 0.01 / math.sqrt(3)]
    assert [term.mv for term in terms] == pytest.approx(expected)
    assert [term.sensitivity for term in terms] == pytest.approx([1 / 6, 1 / 6, -1 / 12, -1 / 4])


def test_kit_mismatch_is_read():
    coefficients = monitor.mos_mismatch()
    assert coefficients["nmos"]["delvto"] > 0 and coefficients["pmos"]["factuo"] > 0
    assert monitor.rhigh_mismatch()["smm_rsh"] > 0


# ---------------------------------------------------------------- chatter

def test_extra_crossings_by_hand():
    # A ramp sqrt(2) times the noise slope rms: (1/sqrt 2) sqrt(2/pi) e^-1 - erfc(1)
    slope = 3.0
    expected = (1 / math.sqrt(2)) * math.sqrt(2 / math.pi) * math.exp(-1) - math.erfc(1)
    value = monitor.log10_extra_crossings(math.sqrt(2) * slope, slope)
    assert value == pytest.approx(math.log10(expected), abs=1e-9)


def test_extra_crossings_continuous_at_series():
    below = monitor.log10_extra_crossings(7.999 * math.sqrt(2), 1.0)
    above = monitor.log10_extra_crossings(8.001 * math.sqrt(2), 1.0)
    assert above < below
    assert above == pytest.approx(below, abs=0.02)


def test_reopen_rate_by_hand():
    # 100 kHz, 0.1 mV rms, 1 mV margin: 5 - 50 / ln 10
    assert monitor.log10_reopen_rate(1e5, 1e-4, 1e-3) == pytest.approx(5 - 50 / math.log(10))


@pytest.mark.parametrize("share", [0.0, float("nan"), None])
def test_silent_divider_rejected(share):
    with pytest.raises(MonitorError, match="no noise"):
        monitor.check_divider_share(share)


@pytest.mark.parametrize("text", ["div_share_pct=0", "div_share_pct=nan"])
def test_chatter_rejects_silent_divider(tmp_path, text):
    for name in ("ramp_slow", "monitor_iq", "comp_delay"):
        shutil.copy(CASES / "monitor_summary" / f"{name}.txt", tmp_path)
    noise = (CASES / "monitor_summary" / "comp_noise.txt").read_text().replace("div_share_pct=25", text)
    (tmp_path / "comp_noise.txt").write_text(noise)
    with pytest.raises(MonitorError):
        monitor.chatter(tmp_path)


def test_decision_noise_by_hand():
    # A white density d0 through two poles at fc: d0^2 fc pi/4, and for the
    # slope (2 pi)^2 d0^2 fc^3 pi/4.
    frequency, density = monitor.read_spectrum(CASES / "monitor_summary")
    corner = 1e5
    rms, slope = monitor.decision_noise(frequency, density, corner)
    assert rms == pytest.approx(1e-5 * math.sqrt(corner * math.pi / 4), rel=0.02)
    assert slope == pytest.approx(2 * math.pi * 1e-5 * math.sqrt(corner ** 3 * math.pi / 4), rel=0.02)


def test_chatter_from_saved_output():
    result = monitor.chatter(CASES / "monitor_summary")
    assert result.vhyst_v == pytest.approx(0.17806)
    assert result.corner_khz == pytest.approx(1e3 / (2 * math.pi * 0.75))
    assert [ramp for ramp, _ in result.crossings] == list(monitor.RAMPS_V_PER_S)
    assert result.crossings[0][1] > result.crossings[-1][1]
    rate = result.cross_rate_khz * 1e3
    expected = math.log10(rate) - 0.17806 ** 2 / (2 * (result.vn_decision_uv * 1e-6) ** 2) / math.log(10)
    assert result.log10_reopen == pytest.approx(expected)
    assert monitor.log10_extra_crossings(result.slowest_v_per_s, result.slope_v_per_s) == pytest.approx(-2.0, abs=1e-6)


def test_garbled_spectrum_raises(tmp_path):
    shutil.copytree(CASES / "monitor_summary", tmp_path / "case")
    path = tmp_path / "case" / "comp_noise" / "spec" / "comp_noise" / "tt" / "noise_spectrum.txt"
    path.write_text(path.read_text().replace("1.000000e-05", "nan", 1))
    with pytest.raises(MonitorError, match="garbled"):
        monitor.chatter(tmp_path / "case")


def test_missing_spectrum_raises(tmp_path):
    for name in ("ramp_slow", "monitor_iq", "comp_delay", "comp_noise"):
        shutil.copy(CASES / "monitor_summary" / f"{name}.txt", tmp_path)
    with pytest.raises(MonitorError, match="noise spectra"):
        monitor.chatter(tmp_path)


def test_chatter_rejects_reference_off(tmp_path):
    for name in ("ramp_slow", "monitor_iq", "comp_delay"):
        shutil.copy(CASES / "monitor_summary" / f"{name}.txt", tmp_path)
    noise = (CASES / "monitor_summary" / "comp_noise.txt").read_text().replace("vref_mv=460.5", "vref_mv=0.8")
    (tmp_path / "comp_noise.txt").write_text(noise)
    with pytest.raises(MonitorError, match="vref_mv"):
        monitor.chatter(tmp_path)
