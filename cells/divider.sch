v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
divider.sch  Storage divider with switched hysteresis
----------------------------------------------------------------------------} -240 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vstore}
C {opin.sym} -200 -260 0 0 {name=p2 lab=tap}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=pg}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=pgb}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=s1}
T {; 3.57 Mohm unit, 17 near 60 Mohm, top two are h} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=hyst}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=hyst}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=s3}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R4 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=s3}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=s4}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R5 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=s4}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=s5}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R6 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=s5}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=s6}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R7 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=s6}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=s7}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=R8 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l15 lab=s7}
C {lab_pin.sym} 300 230 0 1 {name=l16 lab=s8}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R9 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l17 lab=s8}
C {lab_pin.sym} 600 230 0 1 {name=l18 lab=s9}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=R10 w=0.5e-6 l=107.69e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l19 lab=s9}
C {lab_pin.sym} 900 230 0 1 {name=l20 lab=tap}
T {; trims k_r with R17} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R11 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l21 lab=tap}
C {lab_pin.sym} 1200 230 0 1 {name=l22 lab=s11}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=R12 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l23 lab=s11}
C {lab_pin.sym} 1500 230 0 1 {name=l24 lab=s12}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R13 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 lab=s12}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=s13}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=R14 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l27 lab=s13}
C {lab_pin.sym} 300 430 0 1 {name=l28 lab=s14}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=R15 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l29 lab=s14}
C {lab_pin.sym} 600 430 0 1 {name=l30 lab=s15}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=R16 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l31 lab=s15}
C {lab_pin.sym} 900 430 0 1 {name=l32 lab=s16}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R17 w=0.5e-6 l=132.31e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l33 lab=s16}
C {lab_pin.sym} 1200 430 0 1 {name=l34 lab=gnd}
T {; trims k_r with R10} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l35 lab=hyst}
C {lab_pin.sym} 1480 400 0 0 {name=l36 lab=pgb}
C {lab_pin.sym} 1520 370 0 1 {name=l37 lab=vstore}
C {lab_pin.sym} 1520 400 0 1 {name=l38 lab=vstore}
T {; ron 0.3% and leakage 0.4% of the segment at ff_hot} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=51.87e-6 l=51.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l39 lab=tap}
C {lab_pin.sym} 0 630 0 1 {name=l40 lab=vstore}
T {; top plates on tap, keeps bottom-plate load off it} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C2 model=cap_cmim w=51.87e-6 l=51.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l41 lab=tap}
C {lab_pin.sym} 300 630 0 1 {name=l42 lab=vstore}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3 model=cap_cmim w=26.76e-6 l=26.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l43 lab=tap}
C {lab_pin.sym} 600 630 0 1 {name=l44 lab=pg}
T {; steps tap as the switch steps the string ratio} 660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C4 model=cap_cmim w=44.82e-6 l=44.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l45 lab=tap}
C {lab_pin.sym} 900 630 0 1 {name=l46 lab=gnd}
T {; total about ten times the string capacitance} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C5 model=cap_cmim w=44.82e-6 l=44.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l47 lab=tap}
C {lab_pin.sym} 1200 630 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C6 model=cap_cmim w=44.82e-6 l=44.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l49 lab=tap}
C {lab_pin.sym} 1500 630 0 1 {name=l50 lab=gnd}
T {; ratio 4% above k_r cancels the string lag on 1 ms ramps} 1560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C90 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l51 lab=hyst}
C {lab_pin.sym} 0 830 0 1 {name=l52 lab=gnd}
T {; wire estimate} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C91 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l53 lab=tap}
C {lab_pin.sym} 300 830 0 1 {name=l54 lab=gnd}
T {; wire estimate} 360 790 0 0 0.2 0.2 {}
