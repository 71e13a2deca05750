v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
comp.sch  Nanoampere comparator on the storage rail
----------------------------------------------------------------------------} -240 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vstore}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=tap}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=ibias}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=ready}
C {opin.sym} -200 -140 0 0 {name=p5 lab=trip}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=diode}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {; stacked short devices leak little without ibias} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=diode}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=gnd}
T {; tail three times ibias} 900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M14 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=foot}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=tap}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=gnd}
T {; 32 um2 for about 1 mV offset sigma} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M4 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 860 170 0 1 {name=l27 lab=vstore}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=vstore}
T {; 8 um2 for matching, small for the mirror pole} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l29 lab=stage1}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 1280 170 0 1 {name=l31 lab=vstore}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=vstore}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=stage2}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=vstore}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vstore}
T {; short L keeps stage1 light, pulls stage2 up at a low rail} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l37 lab=stage2}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=gate}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=gnd}
T {; blocks the sink while stage1 is low} 480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=gate}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=sink}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=gnd}
T {; stacked and narrow so M9 wins without ibias} 900 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l45 lab=sink}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=stage2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vstore}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vstore}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vstore}
T {; leakage pull-up, trip rests low without ibias} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l69 lab=readyb}
C {lab_pin.sym} 1240 800 0 0 {name=l70 lab=ready}
C {lab_pin.sym} 1280 770 0 1 {name=l71 lab=vstore}
C {lab_pin.sym} 1280 800 0 1 {name=l72 lab=vstore}
T {; ready inverter, 2 um limits the crossbar current while ready rises} 1320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=M17 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l73 lab=readyb}
C {lab_pin.sym} 1240 1000 0 0 {name=l74 lab=ready}
C {lab_pin.sym} 1280 1030 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 1280 1000 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l77 lab=stage1}
C {lab_pin.sym} 820 1000 0 0 {name=l78 lab=readyb}
C {lab_pin.sym} 860 1030 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 860 1000 0 1 {name=l80 lab=gnd}
T {; holds trip low until the reference core runs, because vref lags the tap below about 0.65 V of rail. Driven from ready through the inverter, so a lag of ready behind a fast rail rise does not hold it} 900 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1000 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l81 lab=readyb}
C {lab_pin.sym} 420 1030 0 1 {name=l82 lab=gnd}
T {; wire estimate} 480 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l53 lab=trip}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=stage2}
C {lab_pin.sym} 440 570 0 1 {name=l55 lab=vstore}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=vstore}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l57 lab=trip}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=stage2}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=gnd}
T {; weak NMOS sets a high switching point} 900 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 1260 630 0 1 {name=l62 lab=gnd}
T {; wire estimate} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l63 lab=stage1}
C {lab_pin.sym} 0 830 0 1 {name=l64 lab=gnd}
T {; wire estimate} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=stage2}
C {lab_pin.sym} 420 830 0 1 {name=l66 lab=gnd}
T {; wire estimate} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l67 lab=trip}
C {lab_pin.sym} 840 830 0 1 {name=l68 lab=gnd}
T {; wire estimate} 900 790 0 0 0.2 0.2 {}
