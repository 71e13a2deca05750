v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=rfp}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=rfn}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=rfp}
T {; C_a 3.0 pF, the best of a sweep of C_a and C_n on the extracted core at tt} 60 -310 0 0 0.2 0.2 {}
C {./cells/spiral_pi.sym} 0 -100 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} 0 -140 0 1 {name=l3 lab=rfp}
C {lab_pin.sym} 0 -60 0 1 {name=l4 lab=rfn}
C {lab_pin.sym} 30 -100 0 1 {name=l5 lab=gnd}
T {; bench model of the spiral, never drawn} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C2 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l6 lab=rfn}
C {lab_pin.sym} 0 130 0 1 {name=l7 lab=gnd}
T {; C_n 0.05 pF. The drawn core adds about 0.14 pF from each line to ground, which does most of the work of C_n} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=R1 w=0.5e-6 l=68e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l8 lab=rfn}
C {lab_pin.sym} 400 130 0 1 {name=l9 lab=gnd}
T {; 200 kohm DC path, about 60 nW of RF loss at -10 dBm} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l10 lab=rfp}
C {lab_pin.sym} 700 130 0 1 {name=l11 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l12 lab=rfn}
C {lab_pin.sym} 800 130 0 1 {name=l13 lab=gnd}
T {; wire estimate} 700 160 0 0 0.2 0.2 {}
