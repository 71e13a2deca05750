# ----------------------------------------------------------------------------
# monitor.py  Monitor parameters, threshold spread and chatter estimate
# ----------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

from scipy import special

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"

# Rail ramps at which the chatter estimate is tabulated, in V/s. The fastest
# is the 1 ms bench ramp to 1.3 V.
RAMPS_V_PER_S = (0.01, 0.1, 1.0, 10.0, 100.0, 1300.0)

# Expected largest standard normal deviate in 30 samples
LARGEST_OF_30 = 2.043


class MonitorError(ValueError):
    pass


@dataclass(frozen=True)
class MonitorParams:
    vrise_v: float
    vfall_v: float
    iq_na: float
    delay_us: float


@dataclass(frozen=True)
class Spread:
    low: float
    high: float
    sigma: float | None


# ============================================================================
# Bench outputs
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"^({NUMBER})\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?$")
SUMMARY = re.compile(r"^(\w+) (\w+)((?: [^:]*)?): (.*)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_value(text, where):
    if re.fullmatch(NUMBER, text):
        value = float(text)
    else:
        match = SPREAD.match(text)
        if not match:
            raise MonitorError(f"{where}: '{text}' is not a number")
        sigma = float(match.group(3)) if match.group(3) else None
        value = Spread(float(match.group(1)), float(match.group(2)), sigma)
    numbers = [value] if isinstance(value, float) else [value.low, value.high]
    if not all(math.isfinite(number) for number in numbers):
        raise MonitorError(f"{where}: '{text}' is not finite")
    return value


def summary_lines(path, bench):
    """Lines of a saved signoff sim output that belong to one bench."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench:
            lines.append((f"{path}:{number}", match))
    return lines


def figures_from_summary(path, bench, corner, mismatch):
    chosen = []
    for where, match in summary_lines(path, bench):
        extra = match.group(3).split()
        if corner is not None and match.group(2) != corner:
            continue
        if ("mismatch" in extra) != mismatch:
            continue
        chosen.append((where, match))
    if not chosen:
        kind = "mismatch" if mismatch else "nominal"
        raise MonitorError(f"{path}: no {kind} line of {bench}" + (f" at {corner}" if corner else ""))
    corners = {match.group(2) for _, match in chosen}
    if len(corners) > 1:
        raise MonitorError(f"{path}: {bench} ran at {', '.join(sorted(corners))}, so a corner must be named")
    if len(chosen) > 1:
        raise MonitorError(f"{path}: {bench} has {len(chosen)} lines at {corners.pop()}")

    where, match = chosen[0]
    figures = {}
    for item in match.group(4).split(", "):
        name, equals, text = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise MonitorError(f"{where}: {bench} did not give figures: {match.group(4)}")
        if re.search(r" and \d+ more$", text):
            raise MonitorError(f"{where}: signoff sim shortened the figures of {bench}, so its run.log is needed")
        figures[name] = parse_value(text, f"{where} {name}")
    return figures


def figures_from_run_log(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = parse_value(match.group(2), f"{path}:{number} {match.group(1)}")
    return figures


def run_logs(directory, bench, corner, name="run.log"):
    """Files that signoff sim's run of one bench left in its run folder."""
    found = []
    for path in sorted((directory / bench).glob(f"**/spec/{bench}/*/{name}")):
        name = path.parent.name
        if "_sample_" in name:
            continue
        if corner is None or name == corner or name.startswith(corner + "_"):
            found.append(path)
    return found


def read_figures(directory, bench, corner=None, mismatch=False):
    """Figures of one bench, from the run.log that signoff sim left under
    DIR/BENCH, or else from DIR/BENCH.txt, signoff sim's own output, which
    alone holds the mismatch figures and shortens a long list."""
    directory = pathlib.Path(directory)
    summary = directory / f"{bench}.txt"
    if not mismatch:
        logs = run_logs(directory, bench, corner)
        if len(logs) > 1:
            raise MonitorError(f"{len(logs)} run.log files of {bench} under {directory / bench}, so a corner must be named")
        if logs:
            return figures_from_run_log(logs[0])
    if not summary.is_file():
        raise MonitorError(f"neither {summary} nor a run.log of {bench} under {directory / bench}")
    return figures_from_summary(summary, bench, corner, mismatch)


def figure(figures, name, bench, low=None):
    if name not in figures:
        raise MonitorError(f"{bench} gave no {name}")
    value = figures[name]
    if not isinstance(value, float):
        raise MonitorError(f"{bench} gave a spread for {name} where one value was expected")
    if low is not None and not value > low:
        raise MonitorError(f"{bench} gave {name} = {value}, which must exceed {low}")
    return value


# ============================================================================
# Parameters
# ============================================================================

def read_params(directory, corner=None):
    """Rising and falling thresholds, quiescent current and decision delay
    from the monitor benches run at one corner."""
    ramp = read_figures(directory, "ramp_slow", corner)
    iq = read_figures(directory, "monitor_iq", corner)
    step = read_figures(directory, "comp_delay", corner)

    # ramp_slow prints 0 for a threshold that it did not see.
    vrise = figure(ramp, "vrise_v", "ramp_slow", low=0.0)
    vhyst = figure(ramp, "vhyst_v", "ramp_slow", low=0.0)
    if vhyst >= vrise:
        raise MonitorError(f"ramp_slow gave vhyst_v = {vhyst} at or above vrise_v = {vrise}")

    # A preset that already closed would give no delay at all.
    held = figure(step, "pg_held_mv", "comp_delay")
    if held > 100.0:
        raise MonitorError(f"comp_delay: pg was at {held} mV before the step, so the preset had closed")

    return MonitorParams(
        vrise_v=vrise,
        vfall_v=vrise - vhyst,
        iq_na=figure(iq, "iq_na", "monitor_iq", low=0.0),
        delay_us=figure(step, "delay_us", "comp_delay", low=0.0),
    )


# ============================================================================
# Kit mismatch
# ============================================================================

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MonitorError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def models_dir(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MonitorError("PDK_ROOT is not set")
    return pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def mos_mismatch(pdk_root=None):
    """One-sigma mismatch of the lv devices: threshold (V um), current
    factor (um), width and length (m), keyed by nmos and pmos."""
    path = models_dir(pdk_root) / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    coefficients = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if not match:
                raise MonitorError(f"{path}: no {kind} {name} mismatch")
            values[name] = spice_number(match.group(1))
        coefficients[kind] = values
    return coefficients


def rhigh_mismatch(pdk_root=None):
    """Geometry and local variation of the rhigh model (r3_cmc)."""
    path = models_dir(pdk_root) / "resistors_mod_mismatch.lib"
    text = path.read_text()
    match = re.search(r"^\.subckt rhigh\b(.*?)^\.ends rhigh", text, re.M | re.S)
    if not match:
        raise MonitorError(f"{path}: no rhigh subcircuit")
    body = match.group(1)
    values = {}
    for name in ("kappa", "ps", "smm_rsh", "smm_w", "smm_l", "xw"):
        found = re.search(rf"^\+?\s*{name}\s*=\s*({NUMBER})", body, re.M)
        if not found:
            raise MonitorError(f"{path}: rhigh has no {name}")
        values[name] = float(found.group(1))
    found = re.search(rf"^\+?\s*weff\s*=\s*w\s*([-+]\s*{NUMBER})", body, re.M)
    if not found:
        raise MonitorError(f"{path}: rhigh has no weff offset")
    values["weff_offset"] = float(found.group(1).replace(" ", ""))
    return values


# ============================================================================
# Netlists
# ============================================================================

def elements(path):
    """Element lines of a netlist as (name, nodes, model, parameters)."""
    found = []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip()[0] in "*.+":
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found.append((plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower(), parameters))
    return found


def transistors(path):
    devices = []
    for name, _nodes, model, parameters in elements(path):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append({
                "name": name,
                "kind": model[-4:],
                "w": spice_number(parameters["w"]),
                "l": spice_number(parameters["l"]),
                "m": int(parameters.get("m", "1")),
            })
    return devices


def divider_string(path, top="vstore", tap="tap", bottom="gnd"):
    """rhigh segments from the rail to the tap and from the tap to ground."""
    segments = {}
    for name, nodes, model, parameters in elements(path):
        if model == "rhigh":
            segments[name] = {
                "nodes": nodes[:2],
                "w": spice_number(parameters["w"]),
                "l": spice_number(parameters["l"]),
                "b": int(parameters.get("b", "0")),
                "m": int(parameters.get("m", "1")),
            }

    used = set()

    def walk(start, stop):
        chain, node = [], start
        while node != stop:
            steps = [name for name, seg in segments.items() if node in seg["nodes"] and name not in used]
            if len(steps) != 1:
                raise MonitorError(f"{path}: the rhigh string branches or ends at {node}")
            name = steps[0]
            used.add(name)
            chain.append(name)
            a, b = segments[name]["nodes"]
            node = b if a == node else a
        return chain

    upper = walk(top, tap)
    lower = walk(tap, bottom)
    if len(upper) + len(lower) != len(segments):
        raise MonitorError(f"{path}: rhigh segments outside the string")
    return [segments[name] | {"name": name} for name in upper], [segments[name] | {"name": name} for name in lower]


# ============================================================================
# Threshold spread
# ============================================================================

@dataclass(frozen=True)
class Term:
    block: str
    device: str
    parameter: str
    sigma: float
    unit: str
    sensitivity: float
    mv: float


# Parameter steps of trip_sens, in the units of its sensitivities
STEPS = {"vt": 2.0, "beta_mv_per_pct": 2.0, "w_mv_per_nm": 4.0, "l_mv_per_nm": 2.0}


def mos_terms(block, devices, sensitivities, coefficients, vrise_v=None):
    """Rail shift in mV of each device's one-sigma mismatch, by parameter.
    trip_sens prints a crossing it did not find as a shift of the whole
    threshold, which is refused when vrise_v is given."""
    terms = []
    for device in devices:
        kit = coefficients[device["kind"]]
        area_um2 = device["m"] * device["w"] * device["l"] * 1e12
        sigmas = {
            "vt": (1e3 * kit["delvto"] / math.sqrt(area_um2), "mV"),
            "beta_mv_per_pct": (100 * kit["factuo"] / math.sqrt(area_um2), "%"),
            "w_mv_per_nm": (kit["dw"] * 1e9, "nm"),
            "l_mv_per_nm": (kit["dl"] * 1e9, "nm"),
        }
        for parameter, (sigma, unit) in sigmas.items():
            key = f"sens_{block}_{device['name']}_{parameter}"
            if key not in sensitivities:
                raise MonitorError(f"trip_sens gave no {key}")
            slope = sensitivities[key]
            if vrise_v is not None and abs(slope * STEPS[parameter]) > 500.0 * vrise_v:
                raise MonitorError(f"trip_sens found no crossing for {key} = {slope}")
            terms.append(Term(block, device["name"], parameter.split("_")[0], sigma, unit, slope, abs(slope * sigma)))
    return terms


def rhigh_segment(segment, kit):
    """Relative resistance and relative one-sigma mismatch of one segment."""
    weff = segment["w"] + kit["weff_offset"]
    leff = (segment["b"] + 1) * segment["l"] + (2 / kit["kappa"] * weff + kit["ps"]) * segment["b"]
    wid, length = weff * 1e6, leff * 1e6
    width_model = wid + kit["xw"]
    sheet = 0.01 * kit["smm_rsh"] / math.sqrt(segment["m"] * length * wid)
    width = kit["smm_w"] / math.sqrt(segment["m"] * length) / width_model
    along = kit["smm_l"] / math.sqrt(segment["m"] * wid) / length
    return length / width_model / segment["m"], math.sqrt(sheet ** 2 + width ** 2 + along ** 2)


def divider_terms(upper, lower, vrise_v, kit):
    """Rail shift in mV of each segment's one-sigma mismatch. The rising
    threshold is the tap's trip times (R_upper + R_lower) / R_lower."""
    upper_r = [rhigh_segment(segment, kit) for segment in upper]
    lower_r = [rhigh_segment(segment, kit) for segment in lower]
    r_upper = sum(r for r, _ in upper_r)
    r_lower = sum(r for r, _ in lower_r)
    total = r_upper + r_lower
    terms = []
    for segment, (r, sigma) in zip(upper, upper_r):
        slope = r / total
        terms.append(Term("div", segment["name"], "r", 100 * sigma, "%", slope, 1e3 * vrise_v * abs(slope) * sigma))
    for segment, (r, sigma) in zip(lower, lower_r):
        slope = r / total - r / r_lower
        terms.append(Term("div", segment["name"], "r", 100 * sigma, "%", slope, 1e3 * vrise_v * abs(slope) * sigma))
    return terms


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def spread(directory, corner=None, pdk_root=None, cells=CELLS):
    """Propagated one-sigma spread of the rising threshold, by block."""
    sensitivities = read_figures(directory, "trip_sens", corner)
    vtrip = figure(sensitivities, "vrise_v", "trip_sens", low=0.0)
    coefficients = mos_mismatch(pdk_root)
    cells = pathlib.Path(cells)
    terms = mos_terms("ref", transistors(cells / "vref.spice"), sensitivities, coefficients, vtrip)
    terms += mos_terms("cmp", transistors(cells / "comp.spice"), sensitivities, coefficients, vtrip)
    upper, lower = divider_string(cells / "divider.spice")
    terms += divider_terms(upper, lower, vtrip, rhigh_mismatch(pdk_root))
    blocks = {block: rss(term.mv for term in terms if term.block == block) for block in ("ref", "cmp", "div")}
    return vtrip, terms, blocks, rss(term.mv for term in terms)


# ============================================================================
# Chatter
# ============================================================================

def check_divider_share(share_pct):
    """The rhigh string must make noise, or the r3_cmc noise is not in the
    result and the total is too low."""
    if not isinstance(share_pct, float) or not math.isfinite(share_pct) or share_pct <= 0.0:
        raise MonitorError(f"divider noise share is {share_pct}, so the rhigh string made no noise")
    return share_pct


def log10_extra_crossings(ramp_v_per_s, slope_rms_v_per_s):
    """log10 of the expected extra decision crossings while the rail ramps
    through the trip, by Rice's formula for a ramp plus Gaussian noise whose
    derivative has the given rms. One crossing is the closing itself."""
    if ramp_v_per_s <= 0 or slope_rms_v_per_s <= 0:
        raise MonitorError("ramp rate and noise slope must be positive")
    x = ramp_v_per_s / (math.sqrt(2.0) * slope_rms_v_per_s)
    # extra = exp(-x^2) * (1/(x sqrt(pi)) - erfcx(x)), whose bracket loses
    # its digits to cancellation at large x, where its series is used.
    if x < 8.0:
        bracket = 1.0 / (x * math.sqrt(math.pi)) - special.erfcx(x)
    else:
        bracket = (1.0 - 1.5 / x ** 2 + 3.75 / x ** 4) / (2.0 * math.sqrt(math.pi) * x ** 3)
    return -x * x / math.log(10.0) + math.log10(bracket)


def log10_reopen_rate(cross_rate_hz, noise_rms_v, margin_v):
    """log10 of the rate (1/s) at which noise alone reaches the falling
    threshold from a rail held at the rising one (Rice)."""
    if cross_rate_hz <= 0 or noise_rms_v <= 0 or margin_v <= 0:
        raise MonitorError("crossing rate, noise and margin must be positive")
    return math.log10(cross_rate_hz) - margin_v ** 2 / (2 * noise_rms_v ** 2) / math.log(10.0)


def ramp_for_extra_crossings(slope_rms_v_per_s, log10_target=-2.0):
    """Slowest rail ramp (V/s) whose expected extra crossings stay below
    10^log10_target."""
    low, high = slope_rms_v_per_s * 1e-6, slope_rms_v_per_s * 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if log10_extra_crossings(middle, slope_rms_v_per_s) > log10_target:
            low = middle
        else:
            high = middle
    return high


def read_spectrum(directory, corner=None):
    """Frequency and noise density (V/sqrt(Hz)) at the first stage's output,
    referred to the rail through the gain at the lowest frequency, from what
    comp_noise wrote with wrdata beside its run.log."""
    paths = run_logs(pathlib.Path(directory), "comp_noise", corner, "noise_spectrum.txt")
    if len(paths) != 1:
        raise MonitorError(f"{len(paths)} noise spectra of comp_noise under "
                           f"{pathlib.Path(directory) / 'comp_noise'}, one expected")
    path = paths[0]
    frequency, density = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4:
            raise MonitorError(f"{path}:{number}: four columns expected")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values) or values[0] != values[2]:
            raise MonitorError(f"{path}:{number}: garbled line")
        frequency.append(values[0])
        density.append((values[1], values[3]))
    if len(frequency) < 10 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MonitorError(f"{path}: too few or unordered frequencies")
    if not density[0][0] > 0 or not density[0][1] > 0:
        raise MonitorError(f"{path}: no gain at the lowest frequency")
    gain = density[0][0] / density[0][1]
    return frequency, [output / gain for output, _ in density]


def decision_noise(frequency, density, corner_hz):
    """rms (V) and rms slope (V/s) of a rail-referred noise density after a
    critically damped two-pole filter at corner_hz, which stands for the
    comparator's later stages."""
    if corner_hz <= 0:
        raise MonitorError("decision bandwidth must be positive")
    power, slope = 0.0, 0.0
    for (f0, d0), (f1, d1) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        weights = [d * d / (1 + (f / corner_hz) ** 2) ** 2 for f, d in ((f0, d0), (f1, d1))]
        power += 0.5 * (f1 - f0) * (weights[0] + weights[1])
        slope += 0.5 * (f1 - f0) * ((2 * math.pi * f0) ** 2 * weights[0] + (2 * math.pi * f1) ** 2 * weights[1])
    return math.sqrt(power), math.sqrt(slope)


@dataclass(frozen=True)
class Chatter:
    vn_rail_uv: float
    vn_div_uv: float
    div_share_pct: float
    corner_khz: float
    vn_decision_uv: float
    slope_v_per_s: float
    cross_rate_khz: float
    vhyst_v: float
    crossings: list
    slowest_v_per_s: float
    log10_reopen: float


def chatter(directory, corner=None):
    noise = read_figures(directory, "comp_noise", corner)
    check_divider_share(noise.get("div_share_pct"))
    # A reference near 0 V or near the rail is not in its working state.
    vref = figure(noise, "vref_mv", "comp_noise", low=100.0)
    if vref > 600.0 * figure(noise, "vtrip_v", "comp_noise", low=0.0):
        raise MonitorError(f"comp_noise: vref_mv = {vref} is not the reference's working state")

    # comp_noise stops at the first stage. The later stages are taken as two
    # poles at 1/(2 pi delay), from the decision delay on comp_delay's step.
    params = read_params(directory, corner)
    corner_hz = 1.0 / (2 * math.pi * params.delay_us * 1e-6)
    vn, slope = decision_noise(*read_spectrum(directory, corner), corner_hz)
    rate = slope / (2 * math.pi * vn)
    vhyst = params.vrise_v - params.vfall_v
    return Chatter(
        vn_rail_uv=figure(noise, "vn_rail_uv", "comp_noise", low=0.0),
        vn_div_uv=figure(noise, "vn_div_uv", "comp_noise", low=0.0),
        div_share_pct=noise["div_share_pct"],
        corner_khz=corner_hz * 1e-3,
        vn_decision_uv=vn * 1e6,
        slope_v_per_s=slope,
        cross_rate_khz=rate * 1e-3,
        vhyst_v=vhyst,
        crossings=[(ramp, log10_extra_crossings(ramp, slope)) for ramp in RAMPS_V_PER_S],
        slowest_v_per_s=ramp_for_extra_crossings(slope),
        log10_reopen=log10_reopen_rate(rate, vn, vhyst),
    )


# ============================================================================
# Tables
# ============================================================================

def print_params(directory, corner):
    params = read_params(directory, corner)
    print("Monitor parameters (from the block benches)")
    print(f"  {'vrise_v':<10} {params.vrise_v:10.4f}  rising threshold, 1 ms ramp")
    print(f"  {'vfall_v':<10} {params.vfall_v:10.4f}  falling threshold, 1 ms ramp")
    print(f"  {'iq_na':<10} {params.iq_na:10.2f}  quiescent current at the bench rail")
    print(f"  {'delay_us':<10} {params.delay_us:10.3f}  rising threshold to power-good, 50 mV step")


def sample_mean(directory, bench, corner, name):
    """Mean of one figure over the mismatch samples' run.log files, or None
    when signoff sim left none."""
    directory = pathlib.Path(directory)
    values = []
    for path in sorted((directory / bench).glob(f"**/spec/{bench}/*_sample_*/run.log")):
        if corner is None or path.parent.name.startswith(corner + "_sample_"):
            figures = figures_from_run_log(path)
            if name not in figures:
                raise MonitorError(f"{path} gives no {name}")
            values.append(figures[name])
    return sum(values) / len(values) if values else None


def print_spread(directory, corner, count):
    vtrip, terms, blocks, total = spread(directory, corner)
    names = {"ref": "reference", "cmp": "comparator", "div": "divider"}
    print(f"Rising threshold spread from mismatch (model figure, threshold {vtrip:.4f} V on the 1 ms ramp)")
    print(f"  {'block':<12} {'device':<8} {'param':<6} {'sigma':>12} {'mV of rail':>11}")
    for term in sorted(terms, key=lambda term: -term.mv)[:count]:
        print(f"  {names[term.block]:<12} {term.device:<8} {term.parameter:<6} "
              f"{term.sigma:9.4f} {term.unit:<2} {term.mv:11.3f}")
    for block, value in blocks.items():
        print(f"  {names[block]:<12} {'all':<8} {'':<6} {'':>12} {value:11.3f}")
    print(f"  {'total':<12} {'':<8} {'':<6} {'':>12} {total:11.3f}")

    try:
        mc = read_figures(directory, "ramp_slow", corner, mismatch=True)
        nominal = figure(read_figures(directory, "ramp_slow", corner), "vrise_v", "ramp_slow", low=0.0)
    except MonitorError as error:
        print(f"  no mismatch samples to compare: {error}")
        return
    samples = mc.get("vrise_v")
    if not isinstance(samples, Spread) or samples.sigma is None:
        raise MonitorError(f"ramp_slow mismatch gave no spread of vrise_v: {samples}")
    reach = LARGEST_OF_30 * total * 1e-3
    print("Against the mismatch samples of ramp_slow")
    print(f"  {'':<22} {'model':>10} {'samples':>10}")
    mean = sample_mean(directory, "ramp_slow", corner, "vrise_v")
    if mean is not None:
        print(f"  {'mean, V':<22} {nominal:10.4f} {mean:10.4f}")
    print(f"  {'sigma, mV':<22} {total:10.2f} {samples.sigma * 1e3:10.2f}")
    print(f"  {'lowest of 30, V':<22} {nominal - reach:10.4f} {samples.low:10.4f}")
    print(f"  {'highest of 30, V':<22} {nominal + reach:10.4f} {samples.high:10.4f}")


def print_chatter(directory, corner):
    result = chatter(directory, corner)
    print("Chatter estimate (from .noise at the static trip, never a simulation)")
    rows = [
        ("rail-referred noise at net5, 1 Hz to 1 GHz, uV rms", f"{result.vn_rail_uv:10.1f}"),
        ("divider share of it, uV rms", f"{result.vn_div_uv:10.1f}"),
        ("divider share of the noise power, %", f"{result.div_share_pct:10.3f}"),
        ("decision bandwidth 1/(2 pi delay), kHz", f"{result.corner_khz:10.1f}"),
        ("rail-referred noise after it, uV rms", f"{result.vn_decision_uv:10.1f}"),
        ("noise slope after it, V/s rms", f"{result.slope_v_per_s:10.1f}"),
        ("noise crossing rate, kHz", f"{result.cross_rate_khz:10.1f}"),
        ("hysteresis, V", f"{result.vhyst_v:10.4f}"),
    ]
    for label, value in rows:
        print(f"  {label:<50} {value}")
    print("  Extra decision crossings per rising pass, before the hysteresis engages (estimate)")
    print(f"  {'ramp, V/s':>12} {'log10 extra crossings':>24}")
    for ramp_rate, value in result.crossings:
        print(f"  {ramp_rate:12g} {value:24.1f}")
    print(f"  Ramp below which the extra crossings exceed 0.01 (estimate): {result.slowest_v_per_s:.4g} V/s")
    print(f"  Reopening by noise after a closing, log10 of events per second (estimate): {result.log10_reopen:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aleth.monitor")
    parser.add_argument("table", choices=("params", "spread", "chatter"))
    parser.add_argument("directory", type=pathlib.Path)
    parser.add_argument("--corner")
    parser.add_argument("--terms", type=int, default=12, help="largest spread terms shown")
    args = parser.parse_args(argv)
    try:
        if args.table == "params":
            print_params(args.directory, args.corner)
        elif args.table == "spread":
            print_spread(args.directory, args.corner, args.terms)
        else:
            print_chatter(args.directory, args.corner)
    except (MonitorError, OSError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
