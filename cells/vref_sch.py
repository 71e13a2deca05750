# Writes cells/vref.sch from the device table below.
# ----------------------------------------------------------------------------
# vref_sch.py  Types out the reference schematic
# ----------------------------------------------------------------------------
from pathlib import Path

KIT = "sg13g2_pr/"
HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------- devices
# name, type, drain, gate, source, bulk, w, l, ng, reason
DEVICES = [
    # pmos mirror
    ("MP1",   "p", "g",     "pg",     "vstore", "vstore", "2u",    "20u",  1, "unit, matched to MP2 and MP3"),
    ("MP2",   "p", "pg",    "pg",     "vstore", "vstore", "2u",    "20u",  1, "mirror diode, 40 um^2 holds the core current to 3%"),
    ("MP3",   "p", "a",     "pg",     "vstore", "vstore", "2u",    "20u",  1, "unit into the self-cascode"),
    ("MPB",   "p", "ibias", "pg",     "vstore", "vstore", "5u",    "10u",  5, "five unit fingers give 5 nA"),

    # sink bias
    # The stage sinks take their gate from the PMOS side so that on a slow ramp
    # they cannot run ahead of the half-unit sources and pull s1 to s3 down.
    ("MPS",   "p", "gs",    "pg",     "vstore", "vstore", "2u",    "20u",  1, "unit copy, 40 um^2 because every sink shares it"),
    ("MGS",   "n", "gs",    "gs",     "gnd",    "gnd",    "2u",    "20u",  1, "sink diode, 40 um^2 like MPS"),

    # self-cascode core
    ("M3",    "n", "g",     "g",      "gnd",    "gnd",    "2u",    "20u",  1, "weak-inversion diode of the PTAT pair, 40 um^2 for VX"),
    ("M4",    "n", "pg",    "g",      "x",      "gnd",    "12u",   "20u",  6, "six M3 fingers, VX = UT ln 6"),
    ("M2",    "n", "a",     "a",      "x",      "gnd",    "0.15u", "137u", 1, "saturated half, IC near 5"),
    ("M1",    "n", "x",     "a",      "gnd",    "gnd",    "0.15u", "137u", 1, "triode half, IC 14 forward, 5 reverse"),

    # start-up leg
    ("MSP",   "p", "g",     "ready",  "vstore", "vstore", "0.15u", "10u",  1, "kicks M3 until ready rises"),
    ("MSA",   "p", "a",     "ready",  "vstore", "vstore", "0.15u", "40u",  1, "weak kick holds x low"),
    ("MSU",   "p", "ready", "pg",     "vstore", "vstore", "1u",    "10u",  1, "unit copy pulls ready to vstore"),
    ("MSD",   "p", "gnd",   "vstore", "ready",  "vstore", "0.15u", "20u",  1, "empties ready when the rail falls"),

    # ptat stages
    ("MPD1",  "p", "a1",    "pg",     "vstore", "vstore", "1u",    "20u",  1, "half-unit copy"),
    ("MD1",   "n", "a1",    "a1",     "gnd",    "gnd",    "0.4u",  "40u",  1, "dense diode, 40 um length balances ss and ff"),
    ("MF1",   "n", "vstore", "a1",    "s1",     "gnd",    "8u",    "4u",   8, "sparse follower, 200x MD1, body effect cancels MD2"),
    ("MS1",   "n", "s1",    "gs",     "gnd",    "gnd",    "2u",    "20u",  1, "copy of MGS sinks two half units"),
    ("MPD2",  "p", "a2",    "pg",     "vstore", "vstore", "1u",    "20u",  1, "half-unit copy"),
    ("MD2",   "n", "a2",    "a2",     "s1",     "gnd",    "0.4u",  "40u",  1, "dense diode, body effect cancels MF1"),
    ("MF2",   "n", "vstore", "a2",    "s2",     "s2",     "8u",    "4u",   8, "sparse follower, 200x MD2"),
    ("MS2",   "n", "s2",    "gs",     "gnd",    "gnd",    "2u",    "20u",  1, "copy of MGS sinks two half units"),
    ("MPD3",  "p", "a3",    "pg",     "vstore", "vstore", "1u",    "20u",  1, "half-unit copy"),
    ("MD3",   "n", "a3",    "a3",     "s2",     "s2",     "0.4u",  "40u",  1, "dense diode, 40 um length balances ss and ff"),
    ("MF3",   "n", "vstore", "a3",    "s3",     "s3",     "8u",    "4u",   8, "sparse follower, 200x MD3"),
    ("MS3",   "n", "s3",    "gs",     "gnd",    "gnd",    "2u",    "20u",  1, "copy of MGS sinks two half units"),

    # output device
    ("MPT",   "p", "vref",  "pg",     "vstore", "vstore", "1u",    "20u",  1, "half-unit copy"),
    ("MT",    "n", "vref",  "vref",   "s3",     "vref",   "1u",    "20u",  1, "gate-bulk tie gives the VT/n term"),
]

# ---------------------------------------------------------------- wells
# Each n-isolation is tied to its own p-well rather than to vstore. Tied to
# vstore, its junction injected about 0.1 nA into the well node on a 1.3 V/ms
# ramp and moved vref by 20 to 40 mV. The first stage sits in the substrate,
# because a well on s1, only 0.12 V above ground, sometimes stalled the
# transient on a timestep at the comparator edge.
# name, p-well node, n-isolation node, w, l, reason
WELLS = [
    ("DI2", "s2",   "s2",   "10u", "10u", "holds MF2 and MD3"),
    ("DI3", "s3",   "s3",   "10u", "10u", "holds MF3"),
    ("DI4", "vref", "vref", "5u",  "25u", "holds MT"),
]

# The stage nodes run between well boxes, so they carry 10 fF. With 1 fF the
# transient stalled on a timestep in the s1 well junction at the comparator
# edge.
WIRES = [("g", "1f"), ("pg", "1f"), ("a", "1f"), ("x", "1f"), ("ready", "1f"), ("vref", "1f"),
         ("gs", "1f"), ("s1", "10f"), ("s2", "10f"), ("s3", "10f")]

PORTS = [("iopin", "vstore"), ("opin", "vref"), ("opin", "ibias"), ("opin", "ready"), ("iopin", "gnd")]

BANNER = ("----------------------------------------------------------------------------\n"
          "vref.sch  Self-cascode nanoampere reference, generated\n"
          "----------------------------------------------------------------------------")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def add(self, text):
        self.lines.append(text)

    def label(self, x, y, net, flip):
        self.labels += 1
        self.add(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.add(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")


def build():
    sheet = Sheet()
    sheet.add(f"T {{{BANNER}}} -240 -420 0 0 0.3 0.3 {{}}")
    sheet.add("T {Generated by vref_sch.py, edit the table there} -240 -330 0 0 0.2 0.2 {}")
    for index, (kind, net) in enumerate(PORTS):
        sheet.add(f"C {{{kind}.sym}} -200 {-280 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # devices
    for index, (name, kind, drain, gate, source, bulk, w, l, ng, reason) in enumerate(DEVICES):
        x, y = (index % 5) * 320, (index // 5) * 200
        symbol = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        sheet.add(f"C {{{KIT}{symbol}.sym}} {x} {y} 0 0 "
                  f"{{name={name} l={l} w={w} ng={ng} m=1 model={symbol} spiceprefix=X}}")
        top, bottom = (source, drain) if kind == "p" else (drain, source)
        sheet.label(x + 20, y - 30, top, 1)
        sheet.label(x - 20, y, gate, 0)
        sheet.label(x + 20, y + 30, bottom, 1)
        sheet.label(x + 20, y, bulk, 1)
        sheet.note(x + 60, y - 20, f"; {reason}")

    # isolation wells
    base = (len(DEVICES) // 5 + 1) * 200 + 100
    for index, (name, well, isolation, w, l, reason) in enumerate(WELLS):
        x = index * 320
        sheet.add(f"C {{{KIT}isolbox.sym}} {x} {base} 0 0 "
                  f"{{name={name} model=isolbox l={l} w={w} spiceprefix=X}}")
        sheet.label(x, base - 60, well, 1)
        sheet.label(x, base, isolation, 1)
        sheet.label(x, base + 60, "gnd", 1)
        sheet.note(x + 40, base - 20, f"; {reason}")

    # start-up capacitor
    y = base + 250
    sheet.add(f"C {{{KIT}cap_cmim.sym}} 0 {y} 0 0 {{name=CS model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}}")
    sheet.label(0, y - 30, "ready", 1)
    sheet.label(0, y + 30, "gnd", 1)
    sheet.note(40, y - 20, "; delays ready until vref has settled")

    # wire loads
    for index, (net, value) in enumerate(WIRES):
        x = 320 + index * 200
        sheet.add(f"C {{{KIT}cap_cpara.sym}} {x} {y} 0 0 {{name=CW{index + 1} model=cparasitic C={value} spiceprefix=X}}")
        sheet.label(x, y - 30, net, 1)
        sheet.label(x, y + 30, "gnd", 1)
        sheet.note(x + 30, y - 20, "wire estimate")

    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    (HERE / "vref.sch").write_text(build())
