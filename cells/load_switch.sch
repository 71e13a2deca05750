v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
load_switch.sch  Load switch and its driver
----------------------------------------------------------------------------} -240 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vstore}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=trip}
C {opin.sym} -200 -220 0 0 {name=p3 lab=pg}
C {opin.sym} -200 -180 0 0 {name=p4 lab=pgb}
C {opin.sym} -200 -140 0 0 {name=p5 lab=vload}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pgb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trip}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vstore}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vstore}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=pgb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=trip}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=pgb}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vstore}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vstore}
T {; drives the 1 pF step capacitor} 900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=pgb}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l17 lab=vload}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=pgb}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=vstore}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vstore}
T {; 5 mV drop at 1.2 uA, long L limits conduction at a low rail} 480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l21 lab=pgb}
C {lab_pin.sym} 840 230 0 1 {name=l22 lab=gnd}
T {; wire estimate} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l23 lab=pg}
C {lab_pin.sym} 0 430 0 1 {name=l24 lab=gnd}
T {; wire estimate} 60 390 0 0 0.2 0.2 {}
