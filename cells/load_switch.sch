v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
load_switch.sch  Load switch and its slew-limited driver
----------------------------------------------------------------------------} -240 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vstore}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=trip}
C {opin.sym} -200 -220 0 0 {name=p3 lab=pg}
C {opin.sym} -200 -180 0 0 {name=p4 lab=pgb}
C {opin.sym} -200 -140 0 0 {name=p5 lab=vload}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=gnd}
T {The switch closes only after pg has stepped the tap. Every inverter has long devices because trip and pg move
slowly, and a crossbar current of a few microamperes sags a rail fed through 10 kohm below the falling threshold.} -240 -60 0 0 0.2 0.2 {}

N -60 0 -20 0 {lab=trip}
N -60 0 -60 80 {lab=trip}
N -60 80 -60 160 {lab=trip}
N -60 160 -20 160 {lab=trip}
N 20 30 20 80 {lab=pgb}
N 20 80 20 130 {lab=pgb}
N 20 80 120 80 {lab=pgb}
N 120 80 240 80 {lab=pgb}
N 120 80 120 250 {lab=pgb}
C {lab_pin.sym} -60 80 0 0 {name=l1 lab=trip}
C {lab_pin.sym} 120 80 3 0 {name=l2 lab=pgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vstore}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vstore}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=gnd}
T {; crossbar below 1 uA at ff_hot while trip crosses} -120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 280 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l7 lab=gnd}
T {; wire estimate} 140 290 0 0 0.2 0.2 {}

N 240 0 280 0 {lab=pgb}
N 240 0 240 80 {lab=pgb}
N 240 80 240 160 {lab=pgb}
N 240 160 280 160 {lab=pgb}
N 320 30 320 80 {lab=pg}
N 320 80 320 130 {lab=pg}
N 320 80 420 80 {lab=pg}
N 420 80 540 80 {lab=pg}
N 420 80 420 250 {lab=pg}
C {lab_pin.sym} 420 80 3 0 {name=l8 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vstore}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vstore}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 320 160 0 1 {name=l12 lab=gnd}
T {; pg rises over about 0.3 us, so the 1 pF step capacitor draws at most 2.4 uA} 180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 280 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l13 lab=gnd}
T {; wire estimate} 440 290 0 0 0.2 0.2 {}

N 540 0 580 0 {lab=pg}
N 540 0 540 80 {lab=pg}
N 540 80 540 160 {lab=pg}
N 540 160 580 160 {lab=pg}
N 620 30 620 80 {lab=gate}
N 620 80 620 130 {lab=gate}
N 620 80 720 80 {lab=gate}
N 720 80 840 80 {lab=gate}
N 720 80 720 250 {lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=vstore}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=vstore}
T {; opens the switch at once} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 620 160 0 1 {name=l17 lab=gnd}
T {; weak pull-down, with CM holds the inrush near 5 uA} 480 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 280 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l18 lab=gnd}
T {; wire estimate} 650 330 0 0 0.2 0.2 {}

N 840 80 860 80 {lab=gate}
N 860 80 860 0 {lab=gate}
N 860 0 880 0 {lab=gate}
N 840 80 840 130 {lab=gate}
N 840 190 840 220 {lab=vload}
N 840 220 920 220 {lab=vload}
N 920 30 920 220 {lab=vload}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l19 lab=vstore}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vstore}
T {; 5 mV drop at 1.2 uA, long L limits conduction at a low rail} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 160 0 0 {name=CM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {; Miller capacitor, vload slews at the M7 current over CM} 860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 220 0 1 {name=l21 lab=vload}
