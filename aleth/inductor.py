# ----------------------------------------------------------------------------
# inductor.py  Pi-model extraction of a two-port spiral
# ----------------------------------------------------------------------------
# Formulas from B. C. Kim, Silicon-Based Integrated Inductors for Wireless
# Applications, Section II(A) for Q and self-resonance, Section II(B)
# (equations 3 and 4) for the pi model.
import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np
import skrf

ROW_NUMBERS = 9
MINIMUM_BAND_POINTS = 10


class InductorError(Exception):
    """A Touchstone file that cannot be read, or a sweep that cannot be extracted."""


@dataclasses.dataclass
class Spiral:
    ls: float
    rs: float
    cs: float
    cox1: float
    rsub1: float
    cox2: float
    rsub2: float
    f_eval: float
    q: float
    q_series: float
    q_peak: float
    f_q_peak: float
    f_srf: float

    def rows(self):
        return [
            ("ls",        self.ls * 1e9,        "nH"),
            ("rs",        self.rs,              "ohm"),
            ("cs",        self.cs * 1e12,       "pF"),
            ("cox1",      self.cox1 * 1e12,     "pF"),
            ("rsub1",     self.rsub1 * 1e-3,    "kohm"),
            ("cox2",      self.cox2 * 1e12,     "pF"),
            ("rsub2",     self.rsub2 * 1e-3,    "kohm"),
            ("f_eval",    self.f_eval * 1e-9,   "GHz"),
            ("q",         self.q,               ""),
            ("q_series",  self.q_series,        ""),
            ("q_peak",    self.q_peak,          ""),
            ("f_q_peak",  self.f_q_peak * 1e-9, "GHz"),
            ("f_srf",     self.f_srf * 1e-9,    "GHz"),
        ]


# ---------------------------------------------------------------- reading

def _check_rows(path):
    # Catch a garbled or cut row before scikit-rf, whose own messages name
    # neither the line nor the cause.
    text = path.read_text(errors="replace")
    if "[version]" in text.lower():
        return
    option_seen = False
    rows = 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option_seen = True
            continue
        fields = line.split()
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise InductorError(f"line {number} holds '{field}', which is not a number") from None
        if len(fields) != ROW_NUMBERS:
            raise InductorError(f"line {number} holds {len(fields)} numbers, a two-port row holds {ROW_NUMBERS}")
        rows += 1
    if not option_seen:
        raise InductorError("no option line (# ...)")
    if rows == 0:
        raise InductorError("no data rows")


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InductorError("no such file")
    ports = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not ports:
        raise InductorError(f"'{path.suffix}' is not a Touchstone extension (.s2p)")
    if int(ports.group(1)) != 2:
        raise InductorError(f"a {ports.group(1)}-port file, the spiral needs two ports")
    _check_rows(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise InductorError(f"scikit-rf cannot read it ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise InductorError(f"{network.nports} ports, a spiral needs two")
    frequency = network.f
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise InductorError("frequencies are not strictly increasing")
    if not np.all(np.isfinite(network.s)):
        raise InductorError("S-parameters hold a non-finite value")
    return network


# ---------------------------------------------------------------- quality factor

def quality(y):
    """Q = -Im(y11)/Re(y11), Kim equation 2."""
    y11 = y[:, 0, 0]
    return -y11.imag / y11.real


def self_resonance(frequency, q):
    """First zero crossing of Q from positive to negative, interpolated."""
    crossings = np.nonzero((q[:-1] > 0) & (q[1:] <= 0))[0]
    if len(crossings) == 0:
        raise InductorError(f"Q does not cross zero below {frequency[-1] * 1e-9:.4g} GHz, "
                            "so the sweep does not reach self-resonance")
    index = crossings[0]
    f1, f2 = frequency[index], frequency[index + 1]
    q1, q2 = q[index], q[index + 1]
    return f1 + (f2 - f1) * q1 / (q1 - q2)


def peak_quality(frequency, q):
    index = int(np.argmax(q))
    if index == 0 or index == len(q) - 1:
        return q[index], frequency[index]

    # parabola through the three points around the maximum, in log frequency
    x = np.log(frequency[index - 1:index + 2])
    a, b, c = np.polyfit(x, q[index - 1:index + 2], 2)
    if a >= 0:
        return q[index], frequency[index]
    vertex = -b / (2 * a)
    return c - b * b / (4 * a), math.exp(vertex)


# ---------------------------------------------------------------- pi model

def _solve(rows, target):
    """Least squares on complex rows, with every column scaled to unit norm."""
    matrix = np.vstack([rows.real, rows.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    return solution / scale


def series_branch(omega, y3):
    """Rs, Ls and Cs from Y3 = 1/(Rs + jwLs) + jwCs over a band.

    Multiplied out, Y3 (Rs + jwLs) - jw (Rs Cs) + w^2 (Ls Cs) = 1 is linear
    in Rs, Ls, Rs Cs and Ls Cs.
    """
    rows = np.column_stack([y3, 1j * omega * y3, -1j * omega, omega ** 2 + 0j])
    rs, ls, _, ls_cs = _solve(rows, np.ones_like(y3))
    return rs, ls, ls_cs / ls


def leg(omega, y_leg):
    """Rsub and Cox of a leg Y = 1/(Rsub + 1/(jwCox)) over a band.

    Kim equations 4.c to 4.f at each frequency, solved together as
    Y Rsub + (Y/jw)(1/Cox) = 1.
    """
    rows = np.column_stack([y_leg, y_leg / (1j * omega)])
    rsub, elastance = _solve(rows, np.ones_like(y_leg))
    return rsub, 1 / elastance


def extract(network, freq=2e9):
    frequency = network.f
    y = network.y
    if not frequency[0] <= freq <= frequency[-1]:
        raise InductorError(f"{freq * 1e-9:.4g} GHz lies outside the sweep "
                            f"({frequency[0] * 1e-9:.4g} to {frequency[-1] * 1e-9:.4g} GHz)")

    q = quality(y)
    f_srf = self_resonance(frequency, q)
    q_peak, f_q_peak = peak_quality(frequency[frequency < f_srf], q[frequency < f_srf])

    # Fit over the band below a third of self-resonance instead of reading
    # equation 4 at one frequency. One frequency gives two real equations,
    # too few to separate Cs from Ls, and 4.a and 4.b omit Cs, so at 2 GHz
    # they overstate Ls by 1.6 % and Rs by 3.2 % for the specification's
    # spiral. The band stays clear of a real spiral's distributed behaviour
    # near resonance.
    band = frequency <= f_srf / 3
    if np.count_nonzero(band) < MINIMUM_BAND_POINTS:
        raise InductorError(f"only {np.count_nonzero(band)} points below a third of self-resonance "
                            f"({f_srf / 3 * 1e-9:.4g} GHz), the fit needs {MINIMUM_BAND_POINTS}")
    omega = 2 * np.pi * frequency[band]
    y11, y12 = y[band, 0, 0], y[band, 0, 1]
    y21, y22 = y[band, 1, 0], y[band, 1, 1]

    # Equation 3.b as printed reads y21 + y12; 4.e shows the intended y22 + y21.
    rs, ls, cs = series_branch(omega, -y12)
    rsub1, cox1 = leg(omega, y11 + y12)
    rsub2, cox2 = leg(omega, y22 + y21)

    values = {"ls": ls, "rs": rs, "cs": cs, "cox1": cox1, "rsub1": rsub1, "cox2": cox2, "rsub2": rsub2}
    wrong = [name for name, value in values.items() if not (np.isfinite(value) and value > 0)]
    if wrong:
        raise InductorError("non-physical pi model (" + ", ".join(f"{name} = {values[name]:.4g}" for name in wrong) + ")")

    return Spiral(
        **values,
        f_eval=freq,
        q=float(np.interp(freq, frequency, q)),
        q_series=2 * np.pi * freq * ls / rs,
        q_peak=float(q_peak),
        f_q_peak=float(f_q_peak),
        f_srf=float(f_srf),
    )


# ---------------------------------------------------------------- command line

def table(spiral):
    lines = [f"{'name':<10} {'value':>10}  unit"]
    for name, value, unit in spiral.rows():
        lines.append(f"{name:<10} {value:>10.5g}  {unit}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aleth.inductor",
                                     description="Pi-model extraction of a two-port spiral from a Touchstone file")
    parser.add_argument("file", help="two-port Touchstone file (.s2p)")
    parser.add_argument("--freq", type=float, default=2e9, help="frequency of q and q_series in Hz (default 2e9)")
    args = parser.parse_args(argv)

    try:
        spiral = extract(read(args.file), args.freq)
    except InductorError as error:
        print(f"inductor: {args.file}: {error}", file=sys.stderr)
        return 1
    print(table(spiral))
    return 0


if __name__ == "__main__":
    sys.exit(main())
