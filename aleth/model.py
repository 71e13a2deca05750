# ----------------------------------------------------------------------------
# model.py  Describing-function model of the match and rectifier
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import interpolate, optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECT_BENCH = ROOT / "benches" / "rect.sp"
STACK  = ROOT / "benches" / "stack_preset.inc"
PRESET = ROOT / "benches" / "rect_preset.inc"

# ---------------------------------------------------------------- constants

FREQUENCY  = 2e9
OMEGA      = 2 * math.pi * FREQUENCY
SOURCE_OHM = 50.0
SIM_DBM    = -10.0
SIM_VOUT   = 1.0

# ---------------------------------------------------------------- match as designed
# The match is held here as designed and never read from the netlist, so a
# slip in its schematic shows up as an error against the transistor run.
# The kit scales the cmim area term and cparasitic with the corner, and
# keeps the perimeter term.

CMIM_AREA_F      = 1.5e-15     # per um^2
CMIM_PERIMETER_F = 0.04e-15    # per um
CAP_SCALE        = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
C_A_SIDE_UM      = 44.72
C_N_SIDE_UM      = 5.77
WIRING_F         = 5e-15       # estimate on rfp and on rfn
RHIGH_OHM        = 220.5e3     # w 0.5 u, l 68 u, operating point at res_typ and 27 C

# Spiral pi model, the specification's values
SPIRAL_LS    = 7.1e-9
SPIRAL_RS    = 6.3
SPIRAL_CS    = 0.014e-12
SPIRAL_COX1  = 0.15e-12
SPIRAL_RSUB1 = 2.0e3
SPIRAL_COX2  = 0.09e-12
SPIRAL_RSUB2 = 2.7e3

# ---------------------------------------------------------------- block runs
# Every gate rail of the core is set by a diode at a bias current from
# rect_bias, whose reference runs between the pump tiles above the output
# and below ground, and the lowest and highest stages carry auxiliary
# devices that conduct before the rails are up, so no node of the core
# waits on leakage. The preset only shortens the run: it starts the stage
# nodes at their shares and the pump tiles at steps that follow the source
# peak. The block runs scale the preset with their drive by the ratio that
# the rect bench's preset has at tt, -10 dBm and 1.0 V (a source peak of
# 0.200 V over a drive of 0.294 V), so the model sits in the bench's state
# there.
#
# A drive on rfp alone, with rfn held, carries half its amplitude as common
# mode, which the core does not rectify as it does the differential
# drive. The match gives a common mode of about 0.22 of the differential
# drive. Each run therefore drives rfp with A (1/2 + m) and rfn with
# A (-1/2 + m), where m is the common-mode ratio that the match gives with
# the core's admittance from a short probe run, and the second column
# comes from the mirror drive, rfp with A (-1/2 + m) and rfn with
# A (1/2 + m).

PRESET_SCALE = 0.681

# Trapezoidal integration at 10 ps, as in the rect bench.
STEP          = 10e-12
METHOD        = "trap"
WINDOW_CYCLES = 40
PROBE_CYCLES  = 160
SETTLE_BOUND  = 1.0           # percent, last window against the one before
SETTLE_FLOOR  = 5e-9          # amperes, below which a change is settled

# From the preset the rect bench at tt, -10 dBm and 1.0 V read 13.22,
# 13.40, 13.46 and 13.47 uA after 200, 400, 600 and 800 RF cycles on the
# extracted core, so 640 cycles lie within 0.1% of 800. At lower drive the
# output rises for longer (at -14 dBm it still moved 0.2% in the last
# window after 800 cycles), so a point that has not settled is run again
# for twice as long.
BLOCK_CYCLES = 640
LONG_CYCLES  = 1280

FIRST_CM_RATIO = complex(0.04, -0.18)

# The bench's drives bracket the operating point at tt (0.294 V), and the
# mirror column comes from the core's symmetry as in the grid, to keep the
# row's block runs to three. On the extracted core's table of 2026-12-27 a
# fourth drive at 0.25 V moved the model's output current by 0.001%.
BENCH_AMPS = [0.275, 0.3, 0.325]
GRID_VOLTS = [0.0, 0.4, 0.8, 1.0, 1.3]
GRID_AMPS  = [0.10, 0.13, 0.16, 0.19, 0.22, 0.25, 0.29, 0.35, 0.44]

OSDI_MODELS = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


class ModelError(Exception):
    """A point outside the table, or a solution that cannot be trusted."""


class SimulationError(Exception):
    """An ngspice run that failed or printed a figure that cannot be read."""


# ---------------------------------------------------------------- figures

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The last value printed under each name, every one finite."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise SimulationError(f"{name} not printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise SimulationError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {printed[name]} is not finite")
        figures[name] = value
    return figures


def fmt(value):
    return f"{value:.6g}"


# ---------------------------------------------------------------- match network

def cmim(side_um, cap_scale):
    area = side_um * side_um
    return CMIM_AREA_F * area * cap_scale + CMIM_PERIMETER_F * 4 * side_um


def cap_scale_of(corner_cap):
    if corner_cap not in CAP_SCALE:
        raise ModelError(f"unknown cap setting {corner_cap}")
    return CAP_SCALE[corner_cap]


def match_admittance(cap_scale):
    """Nodal admittance over rf_in, rfp and rfn, source resistor included."""
    y = np.zeros((3, 3), complex)

    def between(first, second, admittance):
        y[first, first] += admittance
        y[second, second] += admittance
        y[first, second] -= admittance
        y[second, first] -= admittance

    def to_ground(node, admittance):
        y[node, node] += admittance

    def leg(cox, rsub):
        return 1 / (rsub + 1 / (1j * OMEGA * cox))

    to_ground(0, 1 / SOURCE_OHM)
    between(0, 1, 1j * OMEGA * cmim(C_A_SIDE_UM, cap_scale))

    between(1, 2, 1 / (SPIRAL_RS + 1j * OMEGA * SPIRAL_LS) + 1j * OMEGA * SPIRAL_CS)
    to_ground(1, leg(SPIRAL_COX1, SPIRAL_RSUB1))
    to_ground(2, leg(SPIRAL_COX2, SPIRAL_RSUB2))

    to_ground(2, 1j * OMEGA * cmim(C_N_SIDE_UM, cap_scale))
    to_ground(2, 1 / RHIGH_OHM)
    to_ground(1, 1j * OMEGA * WIRING_F * cap_scale)
    to_ground(2, 1j * OMEGA * WIRING_F * cap_scale)
    return y


def solve_match(core, peak, cap_scale):
    """Phasors of rfp and rfn from a source of this peak, with the core's
    2x2 admittance as the load."""
    y = match_admittance(cap_scale)
    y[1:, 1:] += core
    nodes = np.linalg.solve(y, np.array([peak / SOURCE_OHM, 0, 0], complex))
    return nodes[1], nodes[2]


def common_mode_ratio(core, cap_scale):
    """Common mode over differential drive that the match gives; the
    network is linear once the core's admittance is fixed."""
    rfp, rfn = solve_match(core, 1.0, cap_scale)
    return (rfp + rfn) / 2 / (rfp - rfn)


def source_peak(pin_dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (pin_dbm / 10))


# ---------------------------------------------------------------- table

@dataclasses.dataclass
class Point:
    vout: float
    amp: float
    cm_ratio: complex = complex(math.nan, math.nan)
    iout: float = math.nan
    settle_pct: float = math.nan
    admittance: np.ndarray = None
    failure: str = ""

    @property
    def preset(self):
        return PRESET_SCALE * self.amp

    @property
    def ok(self):
        return not self.failure and self.admittance is not None and math.isfinite(self.iout)


def interpolator(abscissa, values):
    abscissa, values = np.asarray(abscissa, float), np.asarray(values)
    if np.iscomplexobj(values):
        real = interpolate.PchipInterpolator(abscissa, values.real, axis=0)
        imag = interpolate.PchipInterpolator(abscissa, values.imag, axis=0)
        return lambda at: real(at) + 1j * imag(at)
    return interpolate.PchipInterpolator(abscissa, values, axis=0)


class RectifierTable:
    """Core admittance and output current against drive and output voltage.
    Piecewise cubic Hermite along the drive, then along the output voltage
    through the rows that reach the drive. A failed point narrows its row,
    and nothing is extrapolated."""

    def __init__(self, points, corner="", cap="typ"):
        self.points = list(points)
        self.corner = corner
        self.cap = cap
        self._rows = None

    @property
    def failures(self):
        return [point for point in self.points if not point.ok]

    def _prepare(self):
        if self._rows is not None:
            return
        self.volts, self._rows, ranges = [], [], []
        for vout in sorted({point.vout for point in self.points}):
            row = sorted((point for point in self.points if point.ok and point.vout == vout),
                         key=lambda point: point.amp)
            if len(row) < 2:
                continue
            amps = [point.amp for point in row]
            values = [[point.iout, *point.admittance.ravel()] for point in row]
            self.volts.append(vout)
            self._rows.append(interpolator(amps, np.array(values, complex)))
            ranges.append((amps[0], amps[-1]))
        if not self.volts:
            raise ModelError("no output voltage with two good points")
        self._ranges = np.array(ranges)

    def amp_span(self):
        self._prepare()
        return float(self._ranges[:, 0].min()), float(self._ranges[:, 1].max())

    def values_along(self, amps, vout):
        """Output currents and 2x2 admittances at several drives, NaN where
        the rows that reach a drive do not span the output voltage."""
        self._prepare()
        amps = np.asarray(amps, float)
        volts = np.array(self.volts)
        found = np.full((len(amps), 5), np.nan, complex)
        reach = ((self._ranges[:, :1] - 1e-12 <= amps) & (amps <= self._ranges[:, 1:] + 1e-12)).T
        for rows in {tuple(mask) for mask in reach}:
            chosen = np.array(rows)
            if not chosen.any():
                continue
            spanned = volts[chosen]
            if len(spanned) == 1:
                if abs(vout - spanned[0]) > 1e-9:
                    continue
            elif not spanned[0] - 1e-9 <= vout <= spanned[-1] + 1e-9:
                continue
            where = np.nonzero((reach == chosen).all(axis=1))[0]
            at = amps[where]
            values = np.array([self._rows[index](np.clip(at, *self._ranges[index]))
                               for index in np.nonzero(chosen)[0]])
            if len(spanned) == 1:
                found[where] = values[0]
            else:
                found[where] = interpolator(spanned, values)(min(max(vout, spanned[0]), spanned[-1]))
        return found[:, 0].real, found[:, 1:].reshape(-1, 2, 2)

    def values(self, amp, vout):
        """Output current and 2x2 admittance at one drive and output voltage."""
        currents, admittances = self.values_along([amp], vout)
        if not math.isfinite(currents[0]):
            raise ModelError(f"drive {amp:.4f} V into {vout} V outside the table")
        return float(currents[0]), admittances[0]

    # ---- storage

    def save(self, path):
        rows = []
        for point in self.points:
            row = {"vout_v": point.vout, "amp_v": point.amp}
            if point.ok:
                row.update(
                    preset_v=point.preset,
                    cm_ratio=[point.cm_ratio.real, point.cm_ratio.imag],
                    iout_a=point.iout,
                    settle_pct=point.settle_pct,
                    admittance_s=[[[value.real, value.imag] for value in line] for line in point.admittance],
                )
            else:
                row["failure"] = point.failure or "no result"
            rows.append(row)
        text = json.dumps({"corner": self.corner, "cap": self.cap, "frequency_hz": FREQUENCY,
                           "points": rows}, indent=1)
        pathlib.Path(path).write_text(text + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(pathlib.Path(path).read_text())
            if float(data["frequency_hz"]) != FREQUENCY:
                raise ValueError(f"table at {data['frequency_hz']} Hz")
            points = []
            for row in data["points"]:
                point = Point(float(row["vout_v"]), float(row["amp_v"]))
                if "failure" in row:
                    point.failure = str(row["failure"])
                else:
                    if abs(float(row["preset_v"]) - point.preset) > 1e-9:
                        raise ValueError(f"preset {row['preset_v']} V at {point.amp} V of drive "
                                         f"is not {PRESET_SCALE} of the drive")
                    point.cm_ratio = complex(*row["cm_ratio"])
                    point.iout = float(row["iout_a"])
                    point.settle_pct = float(row["settle_pct"])
                    point.admittance = np.array([[complex(*value) for value in line]
                                                 for line in row["admittance_s"]])
                    if point.admittance.shape != (2, 2):
                        raise ValueError("admittance is not 2x2")
                    if not (math.isfinite(point.iout) and np.isfinite(point.admittance).all()):
                        raise ValueError(f"point at {point.amp} V is not finite")
                points.append(point)
            corner, cap = str(data["corner"]), str(data["cap"])
        except (OSError, KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
        return cls(points, corner, cap)


# ---------------------------------------------------------------- prediction

@dataclasses.dataclass
class Prediction:
    iout_a: float
    eff: float
    drive_v: float
    prect_w: float
    rfp: complex
    rfn: complex
    admittance: np.ndarray

    @property
    def differential_admittance(self):
        """Admittance that a balanced source between rfp and rfn would see."""
        y = self.admittance
        return (y[0, 0] - y[0, 1] - y[1, 0] + y[1, 1]) / 4

    @property
    def common_mode(self):
        return abs(self.rfp + self.rfn) / 2


def predict(table, pin_dbm, vout, corner_cap="typ"):
    cap_scale = cap_scale_of(corner_cap)
    peak = source_peak(pin_dbm)

    def mismatch(amp, admittance):
        rfp, rfn = solve_match(admittance, peak, cap_scale)
        return abs(rfp - rfn) - amp

    # Self-consistent drive: the match loaded by Y(A) must give back A
    low, high = table.amp_span()
    samples = np.linspace(low, high, 161)
    currents, admittances = table.values_along(samples, vout)
    valid = np.isfinite(currents)
    signs = np.array([np.sign(mismatch(amp, admittance)) if good else np.nan
                      for amp, admittance, good in zip(samples, admittances, valid)])
    exact = list(np.nonzero(signs == 0)[0])
    changes = list(np.nonzero(valid[:-1] & valid[1:] & (signs[:-1] * signs[1:] < 0))[0])
    covered = f"{samples[valid].min():.4f} to {samples[valid].max():.4f} V" if valid.any() else "none"
    if len(exact) + len(changes) == 0:
        raise ModelError(f"drive at {pin_dbm} dBm into {vout} V outside the table ({covered})")
    if len(exact) + len(changes) > 1:
        raise ModelError(f"several drives at {pin_dbm} dBm into {vout} V")
    if exact:
        drive = float(samples[exact[0]])
    else:
        drive = optimize.brentq(lambda amp: mismatch(amp, table.values(amp, vout)[1]),
                                samples[changes[0]], samples[changes[0] + 1], xtol=1e-12)

    iout, admittance = table.values(drive, vout)
    rfp, rfn = solve_match(admittance, peak, cap_scale)
    currents = admittance @ np.array([rfp, rfn])
    prect = 0.5 * (rfp * currents[0].conjugate() + rfn * currents[1].conjugate()).real
    available = peak ** 2 / (8 * SOURCE_OHM)
    return Prediction(iout, iout * vout / available, drive, prect, rfp, rfn, admittance)


# ---------------------------------------------------------------- decks

def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / (model + '.osdi')}" for model in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def sine(phasor):
    """ngspice sine source of this phasor, peak and phase in degrees."""
    return f"sin(0 {abs(phasor):.9g} {FREQUENCY:g} 0 0 {math.degrees(np.angle(phasor)) + 90:.6f})"


def block_deck(header, netlist, vout, rfp, rfn, preset, cycles):
    return f"""model block run
.include {header}
.param vout={vout:g} preset_vout={vout:g} preset_vrf={preset:.9g}
.include {netlist}

* ---------------------------------------------------------------- core
* The core sits at xtop.xrect, where the shared preset finds it.
.subckt block_front rfp rfn vout vss
xrect   rfp     rfn     vout    vss     rect_core
.ends block_front

xtop    rfp     rfn     vout    0       block_front

* ---------------------------------------------------------------- drive and load
vdrvp   rfp     0       {sine(rfp)}
vdrvn   rfn     0       {sine(rfn)}
vhold   vout    0       {{vout}}
chold   vout    0       2p

.include {STACK}
.include {PRESET}

.options method={METHOD} reltol=1e-4

.control
set num_threads=1
save vdrvp#branch vdrvn#branch vhold#branch

* ---------------------------------------------------------------- run
let period = {1 / FREQUENCY:g}
let tstop  = {cycles}*period
let tlast  = tstop - {WINDOW_CYCLES}*period
let tprev  = tstop - {2 * WINDOW_CYCLES}*period
let tmax   = {STEP:g}
tran {STEP:g} $&tstop 0 $&tmax

* ---------------------------------------------------------------- figures
* Fundamental phasors of the currents into the core, I = 2<i cos> - 2j<i sin>
let iout  = 0
let iprev = 0
let pcos  = 0
let psin  = 0
let ncos  = 0
let nsin  = 0
let omega = 2*pi*{FREQUENCY:g}
let ip    = -vdrvp#branch
let in    = -vdrvn#branch
let ipcos = ip*cos(omega*time)
let ipsin = ip*sin(omega*time)
let incos = in*cos(omega*time)
let insin = in*sin(omega*time)
let tend  = time[length(time) - 1]
meas tran iout  avg vhold#branch from=$&tlast to=$&tstop
meas tran iprev avg vhold#branch from=$&tprev to=$&tlast
meas tran pcos  avg ipcos        from=$&tlast to=$&tstop
meas tran psin  avg ipsin        from=$&tlast to=$&tstop
meas tran ncos  avg incos        from=$&tlast to=$&tstop
meas tran nsin  avg insin        from=$&tlast to=$&tstop

let done = tend ge (tstop - period)
let ok   = done and (iout ne 0) and (iprev ne 0) and (pcos ne 0) and (ncos ne 0)
if ok
  let iout_ua    = iout*1e6
  let settle_pct = (iout - iprev)/abs(iout)*100
  let ip_re_ua   = 2*pcos*1e6
  let ip_im_ua   = -2*psin*1e6
  let in_re_ua   = 2*ncos*1e6
  let in_im_ua   = -2*nsin*1e6
  echo "iout_ua = $&iout_ua"
  echo "settle_pct = $&settle_pct"
  echo "ip_re_ua = $&ip_re_ua"
  echo "ip_im_ua = $&ip_im_ua"
  echo "in_re_ua = $&in_re_ua"
  echo "in_im_ua = $&in_im_ua"
else
  echo "iout_ua = failed"
end
.endc
.end
"""


BLOCK_FIGURES = ["iout_ua", "settle_pct", "ip_re_ua", "ip_im_ua", "in_re_ua", "in_im_ua"]
RECT_FIGURES = ["iout_ua", "eff_pct", "vd_mv", "vcm_mv", "prect_uw", "settle_pct"]


def rect_deck(header, netlist):
    """The rect bench on the same netlist, at the model's operating point."""
    lines = RECT_BENCH.read_text().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {RECT_BENCH.parent / words[1]}"
        body.append(line)
    return "\n".join([
        "model rect run",
        f".include {header}",
        f".param vdd={SIM_VOUT:g} pin_dbm={SIM_DBM:g}",
        f".include {netlist}",
        *body,
    ]) + "\n"


# ---------------------------------------------------------------- runs

def jobs():
    text = os.environ.get("ALETH_JOBS", "4")
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"ALETH_JOBS = {text} is not a count") from None
    if count < 1:
        raise SimulationError(f"ALETH_JOBS = {count}")
    return count


def run_deck(folder, text, names):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    output = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{folder}: ngspice exit {status}")
    try:
        return read_figures(output, names)
    except SimulationError as error:
        raise SimulationError(f"{folder}: {error}") from None


def run_all(pool, tasks):
    """Results or errors of (key, folder, text, names) tasks, by key."""
    futures = {key: pool.submit(run_deck, folder, text, names) for key, folder, text, names in tasks}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (SimulationError, OSError) as error:
            results[key] = error
    return results


def point_name(point):
    return f"v{point.vout:.3f}_a{point.amp:.4f}".replace(".", "p")


def drive_phasors(amp, cm_ratio, mirror):
    rfp, rfn = amp * (0.5 + cm_ratio), amp * (-0.5 + cm_ratio)
    return (rfn, rfp) if mirror else (rfp, rfn)


def current_phasors(figures):
    return (complex(figures["ip_re_ua"], figures["ip_im_ua"]) * 1e-6,
            complex(figures["in_re_ua"], figures["in_im_ua"]) * 1e-6)


def admittance_of(drives, responses):
    """2x2 admittance from two drives and their current phasors; a single
    drive is completed by the core's mirror symmetry."""
    if len(drives) == 1:
        (rfp, rfn), (into_p, into_n) = drives[0], responses[0]
        drives = [drives[0], (rfn, rfp)]
        responses = [responses[0], (into_n, into_p)]
    voltages = np.array(drives, complex).T
    currents = np.array(responses, complex).T
    return currents @ np.linalg.inv(voltages)


def simulate(points, mirrors, cycles, label, setting, pool):
    """Run every point that has not failed, filling in its admittance,
    output current and settling, or its failure."""
    base = pathlib.Path(setting["dir"]) / setting["folder"]
    tasks = []
    for index, point in enumerate(points):
        if point.failure:
            continue
        for mirror in mirrors:
            rfp, rfn = drive_phasors(point.amp, point.cm_ratio, mirror)
            folder = base / f"{point_name(point)}_{label}{'_mirror' if mirror else ''}"
            text = block_deck(setting["header"], setting["netlist"], point.vout, rfp, rfn,
                              point.preset, cycles)
            tasks.append(((index, mirror), folder, text, BLOCK_FIGURES))
    results = run_all(pool, tasks)

    for index, point in enumerate(points):
        if point.failure:
            continue
        outcome = [results[(index, mirror)] for mirror in mirrors]
        errors = [str(item) for item in outcome if isinstance(item, Exception)]
        if errors:
            point.failure = "; ".join(errors)
            continue
        drives = [drive_phasors(point.amp, point.cm_ratio, mirror) for mirror in mirrors]
        point.admittance = admittance_of(drives, [current_phasors(figures) for figures in outcome])
        point.iout = float(np.mean([figures["iout_ua"] for figures in outcome])) * 1e-6
        point.settle_pct = max((figures["settle_pct"] for figures in outcome), key=abs)


def characterise(volts, amps, setting, pool, mirror_only):
    """Table of the core at every output voltage and drive. A short probe
    run gives each point the common-mode ratio of the match."""
    cap_scale = cap_scale_of(setting["cap"])
    points = [Point(vout, amp, FIRST_CM_RATIO) for vout in volts for amp in amps]
    simulate(points, [False], PROBE_CYCLES, "probe", setting, pool)
    for point in points:
        if not point.failure:
            point.cm_ratio = common_mode_ratio(point.admittance, cap_scale)
            point.admittance, point.iout = None, math.nan

    mirrors = [False] if mirror_only else [False, True]
    simulate(points, mirrors, BLOCK_CYCLES, "full", setting, pool)
    again = [point for point in points if point.ok and unsettled(point)]
    for point in again:
        point.admittance, point.iout = None, math.nan
    simulate(again, mirrors, LONG_CYCLES, "long", setting, pool)
    for point in again:
        if point.ok and unsettled(point):
            point.failure = f"unsettled, {point.settle_pct:.2f}% in the last window"
    return points


def unsettled(point):
    change = abs(point.settle_pct * point.iout) / 100
    return abs(point.settle_pct) > SETTLE_BOUND and change > SETTLE_FLOOR


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "corner": "SIGNOFF_CORNER", "cap": "SIGNOFF_CAP"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set")
        found[key] = value
    for key in ("header", "netlist"):
        if not pathlib.Path(found[key]).is_file():
            raise SimulationError(f"{names[key]} {found[key]} is missing")
    return found


# ---------------------------------------------------------------- bench

def error_pct(model, sim):
    if not sim > 0:
        raise ModelError(f"transistor output current {sim} is not positive")
    return abs(model - sim) / sim * 100


def report_failures(failures):
    for point in failures:
        print(f"block run at {point.amp} V into {point.vout} V failed: {point.failure}", file=sys.stderr)


def bench():
    setting = environment()
    setting["folder"] = "blocks"
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        rect = pool.submit(run_deck, pathlib.Path(setting["dir"]) / "rect",
                           rect_deck(setting["header"], setting["netlist"]), RECT_FIGURES)
        points = characterise([SIM_VOUT], BENCH_AMPS, setting, pool, True)
        concurrent.futures.wait([rect])
    table = RectifierTable(points, setting["corner"], setting["cap"])
    table.save(pathlib.Path(setting["dir"]) / "rect_table.json")
    report_failures(table.failures)
    if table.failures:
        raise SimulationError(f"{len(table.failures)} block runs failed")
    sim = rect.result()

    model = predict(table, SIM_DBM, SIM_VOUT, setting["cap"])
    admittance = model.differential_admittance
    figures = {
        "iout_err_pct":   error_pct(model.iout_a * 1e6, sim["iout_ua"]),
        "iout_model_ua":  model.iout_a * 1e6,
        "iout_sim_ua":    sim["iout_ua"],
        "vd_model_mv":    model.drive_v * 1e3,
        "vd_sim_mv":      sim["vd_mv"],
        "vcm_model_mv":   model.common_mode * 1e3,
        "vcm_sim_mv":     sim["vcm_mv"],
        "eff_model_pct":  model.eff * 100,
        "eff_sim_pct":    sim["eff_pct"],
        "prect_model_uw": model.prect_w * 1e6,
        "prect_sim_uw":   sim["prect_uw"],
        "gin_us":         admittance.real * 1e6,
        "cin_ff":         admittance.imag / OMEGA * 1e15,
        "settle_max_pct": max(abs(point.settle_pct) for point in table.points),
    }
    for name, value in figures.items():
        print(f"{name} = {fmt(value)}")


# ---------------------------------------------------------------- grid

def grid():
    # One drive a point, with the mirror column from the core's symmetry. On
    # the extracted core at tt, -10 dBm and 1.0 V the two drives gave output
    # currents within 0.3% and real input currents within 1.3%.
    setting = environment()
    setting["folder"] = "grid"
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        points = characterise(GRID_VOLTS, GRID_AMPS, setting, pool, True)
    failures = [point for point in points if not point.ok]
    report_failures(failures)
    print(f"grid_points = {len(points)}")
    print(f"failed_points = {len(failures)}")
    RectifierTable(points, setting["corner"], setting["cap"]).save(
        pathlib.Path(setting["dir"]) / "rect_table.json")
    if failures:
        raise SimulationError(f"{len(failures)} grid points failed")


# ---------------------------------------------------------------- sweeps

SWEEP_DBM   = [float(value) for value in range(-20, 1)]
SWEEP_VOLTS = [0.8, 1.0, 1.3]
TARGET_UA   = 1.0
CHARGE_DBM  = [-10.0, -14.0]
STORAGE_F   = [mantissa * 10.0 ** exponent for exponent in range(-11, -5)
               for mantissa in (1, 2, 5) if 20e-12 <= mantissa * 10.0 ** exponent <= 1.0001e-6]
CHARGE_STEPS = 200


MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]


def tables_under(directory, corners):
    """Table of each expected corner under a folder. A table that cannot be
    read, and a corner with no table, stand as their error, so the sweeps
    write that corner's figures as failed."""
    found = {}
    for path in sorted(pathlib.Path(directory).rglob("rect_table.json")):
        try:
            table = RectifierTable.load(path)
            corner = table.corner
        except ModelError as error:
            table, corner = error, path.parent.name
        if corner not in corners:
            raise ModelError(f"{path} holds corner {corner}, not one of {', '.join(corners)}")
        if corner in found:
            raise ModelError(f"two tables of corner {corner}: {found[corner][0]} and {path}")
        found[corner] = (path, table)
    for corner in corners:
        if corner not in found:
            found[corner] = (None, ModelError(f"no rect_table.json of corner {corner} under {directory}"))
    return {corner: found[corner] for corner in corners}


def input_for_current(table, target_a, vout):
    """Lowest input power of the sweep at which the model gives the target
    current, between the first two powers that bracket it."""
    if isinstance(table, ModelError):
        raise table

    def shortfall(pin_dbm):
        return predict(table, pin_dbm, vout, table.cap).iout_a - target_a

    previous = None
    for pin_dbm in SWEEP_DBM:
        current = shortfall(pin_dbm)
        if current >= 0:
            if previous is None:
                raise ModelError(f"{target_a * 1e6} uA already reached at {pin_dbm} dBm")
            return optimize.brentq(shortfall, previous, pin_dbm, xtol=1e-4)
        previous = pin_dbm
    raise ModelError(f"{target_a * 1e6} uA not reached by {SWEEP_DBM[-1]} dBm")


def power_sweep(directory, corners):
    directory = pathlib.Path(directory)
    rows, targets = [], []
    for corner, (path, table) in tables_under(directory, corners).items():
        for vout in SWEEP_VOLTS:
            for pin_dbm in SWEEP_DBM:
                try:
                    if isinstance(table, ModelError):
                        raise table
                    model = predict(table, pin_dbm, vout, table.cap)
                    rows.append([corner, pin_dbm, vout, fmt(model.iout_a * 1e6), fmt(model.eff * 100),
                                 fmt(model.drive_v * 1e3), "ok"])
                except ModelError as error:
                    rows.append([corner, pin_dbm, vout, "failed", "failed", "failed", str(error)])
        try:
            targets.append([corner, fmt(input_for_current(table, TARGET_UA * 1e-6, 1.0))])
        except ModelError as error:
            targets.append([corner, f"failed: {error}"])

    with open(directory / "power_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "pin_dbm", "vout_v", "iout_ua", "eff_pct", "drive_mv", "status"])
        writer.writerows(rows)
    with open(directory / "power_for_1ua.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "pin_dbm_for_1ua_into_1v"])
        writer.writerows(targets)

    print("Model figures, from the rectifier tables and the designed match")
    print(f"{'corner':8} {'pin_dbm':>8} {'vout_v':>7} {'iout_ua':>10} {'eff_pct':>8} {'drive_mv':>9}")
    for corner, pin_dbm, vout, iout, eff, drive, _ in rows:
        print(f"{corner:8} {pin_dbm:8.1f} {vout:7.2f} {iout:>10} {eff:>8} {drive:>9}")
    print()
    print(f"{'corner':8} {'pin_dbm for 1 uA into 1.0 V':>28}")
    for corner, value in targets:
        print(f"{corner:8} {value:>28}")
    return sum(row[-1] != "ok" for row in rows) + sum(value.startswith("failed") for _, value in targets)


def rise_per_farad(table, pin_dbm, monitor):
    """Integral of dV / (Iout(V) - Iq) from an empty rail to the rising
    threshold, or None where the net current is not positive on the way.
    The monitor draws its quiescent current from the start."""
    iq = monitor.iq_na * 1e-9
    volts = np.linspace(0.0, monitor.vrise_v, CHARGE_STEPS + 1)
    net = np.array([predict(table, pin_dbm, vout, table.cap).iout_a - iq for vout in volts])
    if (net <= 0).any():
        return None
    return float(np.trapezoid(1 / net, volts))


def charge_up(directory, monitor_pattern, corners, read_params=None):
    if read_params is None:
        from aleth.monitor import read_params

    directory = pathlib.Path(directory)
    rows = []
    for corner, (path, table) in tables_under(directory, corners).items():
        monitor_dir = pathlib.Path(monitor_pattern.format(corner=corner, dir=directory))
        try:
            params = read_params(monitor_dir, corner)
        except (OSError, ValueError) as error:
            params = ModelError(f"monitor parameters of {corner}: {error}")
        for pin_dbm in CHARGE_DBM:
            try:
                for problem in (table, params):
                    if isinstance(problem, ModelError):
                        raise problem
                per_farad = rise_per_farad(table, pin_dbm, params)
            except ModelError as error:
                per_farad = error
            for storage in STORAGE_F:
                if isinstance(per_farad, ModelError):
                    value = f"failed: {per_farad}"
                elif per_farad is None:
                    value = "never"
                else:
                    value = fmt((storage * per_farad + params.delay_us * 1e-6) * 1e6)
                rows.append([corner, pin_dbm, fmt(storage * 1e12), value])

    with open(directory / "charge_up.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "pin_dbm", "storage_pf", "t_pg_us_model"])
        writer.writerows(rows)
    print("Model figures, time from an empty rail to power-good")
    print(f"{'corner':8} {'pin_dbm':>8} {'storage_pf':>11} {'t_pg_us':>12}")
    for corner, pin_dbm, storage, value in rows:
        print(f"{corner:8} {pin_dbm:8.1f} {storage:>11} {value:>12}")
    return sum(row[-1].startswith("failed") for row in rows)


# ---------------------------------------------------------------- against the transistors

# Rows of the sign-off whose figure the model also gives: the rect bench's
# output current or efficiency at one input power and output voltage.
COMPARED_ROWS = {"rect_m10": "iout_ua", "rect_m14": "iout_ua", "rect_m16": "iout_ua",
                 "eff_0v8": "eff_pct", "eff_1v3": "eff_pct"}
WHERE = re.compile(r"^(\w+) pin_dbm=(-?[\d.]+) vdd=([\d.]+)$")


def sim_rows(values_csv):
    """The compared rows of a sign-off values.csv, as (row, corner, dBm, V, value)."""
    found = []
    try:
        handle = open(values_csv, newline="")
    except OSError as error:
        raise ModelError(f"{values_csv}: {error.strerror}") from None
    with handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in COMPARED_ROWS:
                continue
            where = WHERE.match(record.get("where", ""))
            if not where:
                raise ModelError(f"{values_csv}: row {record['row']} at '{record.get('where')}' is not read")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ModelError(f"{values_csv}: row {record['row']} has value {record.get('value')}") from None
            found.append((record["row"], where.group(1), float(where.group(2)), float(where.group(3)), value))
    if not found:
        raise ModelError(f"{values_csv} holds none of {', '.join(COMPARED_ROWS)}")
    return found


def compare(directory, values_csv, corners):
    """The model's figure beside each compared row of the sign-off. The two
    share the rect bench's stack preset only near tt, -10 dBm and 1.0 V: the
    bench scales its preset with the source peak, the block runs with the
    drive."""
    directory = pathlib.Path(directory)
    tables = tables_under(directory, corners)
    rows, elsewhere = [], 0
    for row, corner, pin_dbm, vout, sim in sim_rows(values_csv):
        if corner not in tables:
            elsewhere += 1
            continue
        table = tables[corner][1]
        try:
            if isinstance(table, ModelError):
                raise table
            model = predict(table, pin_dbm, vout, table.cap)
            value = model.iout_a * 1e6 if COMPARED_ROWS[row] == "iout_ua" else model.eff * 100
            rows.append([row, corner, pin_dbm, vout, fmt(sim), fmt(value), fmt(error_pct(value, sim))])
        except ModelError as error:
            rows.append([row, corner, pin_dbm, vout, fmt(sim), "failed", str(error)])
    with open(directory / "compare.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "corner", "pin_dbm", "vout_v", "transistors", "model", "error_pct"])
        writer.writerows(rows)
    print("Model against the transistor rows of the sign-off")
    print(f"{'row':10} {'corner':8} {'pin_dbm':>8} {'vout_v':>7} {'transistors':>12} {'model':>10} {'error_pct':>10}")
    for row, corner, pin_dbm, vout, sim, value, error in rows:
        print(f"{row:10} {corner:8} {pin_dbm:8.1f} {vout:7.2f} {sim:>12} {value:>10} {error:>10}")
    if elsewhere:
        print(f"{elsewhere} rows at corners other than {', '.join(corners)} left out")
    return sum(row[5] == "failed" for row in rows)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aleth.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    commands.add_parser("grid")
    sweep = commands.add_parser("power-sweep")
    sweep.add_argument("directory")
    charge = commands.add_parser("charge-up")
    charge.add_argument("directory")
    against = commands.add_parser("compare")
    against.add_argument("directory")
    against.add_argument("values", help="spec/values.csv of a sign-off run")
    for command in (sweep, charge, against):
        command.add_argument("--corners", default=",".join(MODEL_CORNERS),
                             help="corners whose figures are expected, with commas between them")
    charge.add_argument("--monitor", default="{dir}/monitor",
                        help="folder of the monitor benches, {dir} and {corner} expanded")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench()
        elif arguments.command == "grid":
            grid()
        elif arguments.command == "power-sweep":
            failed = power_sweep(arguments.directory, arguments.corners.split(","))
        elif arguments.command == "compare":
            failed = compare(arguments.directory, arguments.values, arguments.corners.split(","))
        else:
            failed = charge_up(arguments.directory, arguments.monitor, arguments.corners.split(","))
    except (ModelError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if arguments.command in ("power-sweep", "charge-up", "compare") and failed:
        print(f"model: {failed} figures failed, written as failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
