#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider_sch.py  Types out the storage divider schematic
# ----------------------------------------------------------------------------
# Writes divider.sch to standard output.

# trimmed sizes
r10, r17 = "88.36e-6", "151.64e-6"
wup, wpg, wgnd = "52.45e-6", "27.06e-6", "44.30e-6"

out = []
a = out.append
a("v {xschem version=3.4.6 file_version=1.2}")
a("G {}"); a("K {}"); a("V {}"); a("S {}"); a("E {}")
a("T {----------------------------------------------------------------------------\n"
  "divider.sch  Storage divider with switched hysteresis\n"
  "----------------------------------------------------------------------------} -440 -420 0 0 0.3 0.3 {}")
a("T {; typed by divider_sch.py} -440 -340 0 0 0.2 0.2 {}")
# ports
for i, (sym, lab) in enumerate([("iopin", "vstore"), ("opin", "tap"), ("ipin", "pg"),
                                ("ipin", "pgb"), ("iopin", "gnd")]):
    a(f"C {{{sym}.sym}} -400 {-300 + 40 * i} 0 0 {{name=p{i + 1} lab={lab}}}")

# string, R1 at the top, 100 apart
nets = ["vstore"] + [f"net{i}" for i in range(1, 10)] + ["tap"] + [f"net{i}" for i in range(10, 16)] + ["gnd"]
lengths = ["120e-6"] * 17
lengths[9] = r10
lengths[16] = r17
notes = {1: "; 3.57 Mohm unit, 17 near 60 Mohm, top two are h",
         10: "; trims k_r with R17", 17: "; trims k_r with R10"}
for i in range(1, 18):
    y = (i - 1) * 100
    a(f"C {{sg13g2_pr/rhigh.sym}} 0 {y} 0 0 {{name=R{i} w=0.5e-6 l={lengths[i - 1]} model=rhigh body=gnd spiceprefix=X b=9 m=1}}")
    if i in notes:
        a(f"T {{{notes[i]}}} -290 {y - 10} 0 0 0.2 0.2 {{}}")
# wires between string segments, split where a branch leaves
for i in range(1, 17):
    y0, y1 = (i - 1) * 100 + 30, i * 100 - 30
    net = nets[i]
    if i in (2, 10):
        ym = (y0 + y1) // 2
        a(f"N 0 {y0} 0 {ym} {{lab={net}}}")
        a(f"N 0 {ym} 0 {y1} {{lab={net}}}")
    else:
        a(f"N 0 {y0} 0 {y1} {{lab={net}}}")
# rails at the string ends
a("N 0 -30 0 -80 {lab=vstore}")
a("C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vstore}")
a("N 0 1630 0 1680 {lab=gnd}")
a("C {lab_pin.sym} 0 1680 0 0 {name=l2 lab=gnd}")

# hysteresis switch across R1 and R2
a("C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}")
a("T {; ron 0.3% and leakage 0.4% of the segment at ff_hot} 820 90 0 0 0.2 0.2 {}")
a("N 0 -80 720 -80 {lab=vstore}")
a("N 720 -80 720 70 {lab=vstore}")
a("N 720 -80 780 -80 {lab=vstore}")
a("N 780 -80 780 100 {lab=vstore}")
a("N 720 100 780 100 {lab=vstore}")
a("N 0 150 500 150 {lab=net2}")
a("N 500 150 720 150 {lab=net2}")
a("N 720 130 720 150 {lab=net2}")
a("N 640 100 680 100 {lab=pgb}")
a("C {lab_pin.sym} 640 100 0 0 {name=l3 lab=pgb}")
a("C {sg13g2_pr/cap_cpara.sym} 500 210 0 0 {name=C90 model=cparasitic C=5f spiceprefix=X}")
a("T {; wire estimate} 530 200 0 0 0.2 0.2 {}")
a("N 500 150 500 180 {lab=net2}")
a("N 500 240 500 270 {lab=gnd}")
a("C {lab_pin.sym} 500 270 0 0 {name=l4 lab=gnd}")

# capacitive copy on the tap
caps = [("C1", 500, wup, "vstore"), ("C2", 750, wup, "vstore"), ("C3", 1050, wpg, "pg"),
        ("C4", 1350, wgnd, "gnd"), ("C5", 1600, wgnd, "gnd"), ("C6", 1850, wgnd, "gnd")]
ybus, ycap, yrail = 950, 1010, 1080
xs = [0] + [c[1] for c in caps] + [2150]
for x0, x1 in zip(xs, xs[1:]):
    a(f"N {x0} {ybus} {x1} {ybus} {{lab=tap}}")
a(f"N 2150 {ybus} 2300 {ybus} {{lab=tap}}")
a(f"C {{lab_pin.sym}} 2300 {ybus} 0 1 {{name=l5 lab=tap}}")
for name, x, w, bottom in caps:
    a(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {ycap} 0 0 {{name={name} model=cap_cmim w={w} l={w} m=1 spiceprefix=X}}")
    a(f"N {x} {ybus} {x} {ycap - 30} {{lab=tap}}")
    a(f"N {x} {ycap + 30} {x} {yrail} {{lab={bottom}}}")
a(f"N 500 {yrail} 750 {yrail} {{lab=vstore}}")
a(f"C {{lab_pin.sym}} 500 {yrail} 0 0 {{name=l6 lab=vstore}}")
a(f"C {{lab_pin.sym}} 1050 {yrail} 0 0 {{name=l7 lab=pg}}")
a(f"N 1350 {yrail} 1600 {yrail} {{lab=gnd}}")
a(f"N 1600 {yrail} 1850 {yrail} {{lab=gnd}}")
a(f"N 1850 {yrail} 2150 {yrail} {{lab=gnd}}")
a(f"C {{sg13g2_pr/cap_cpara.sym}} 2150 {ycap} 0 0 {{name=C91 model=cparasitic C=10f spiceprefix=X}}")
a(f"N 2150 {ybus} 2150 {ycap - 30} {{lab=tap}}")
a(f"N 2150 {ycap + 30} 2150 {yrail} {{lab=gnd}}")
a(f"N 2150 {yrail} 2300 {yrail} {{lab=gnd}}")
a(f"C {{lab_pin.sym}} 2300 {yrail} 0 1 {{name=l8 lab=gnd}}")
a(f"T {{; top plates on tap, keeps bottom-plate load off it}} 500 1110 0 0 0.2 0.2 {{}}")
a(f"T {{; steps tap as the switch steps the string ratio}} 1050 1140 0 0 0.2 0.2 {{}}")
a(f"T {{; total about ten times the string capacitance}} 1350 1110 0 0 0.2 0.2 {{}}")
a(f"T {{; ratio 4% above k_r cancels the string lag on 1 ms ramps}} 1350 1140 0 0 0.2 0.2 {{}}")
a(f"T {{; wire estimate}} 2180 1000 0 0 0.2 0.2 {{}}")
print("\n".join(out))
