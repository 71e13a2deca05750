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

N 120 300 40 300 {lab=ibias}
N 120 300 120 330 {lab=ibias}
N 40 300 40 360 {lab=ibias}
N 40 360 40 520 {lab=ibias}
N 40 520 40 600 {lab=ibias}
N 80 360 40 360 {lab=ibias}
N 80 520 40 520 {lab=ibias}
N 120 390 120 490 {lab=diode}
C {lab_pin.sym} 40 300 0 0 {name=l1 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 360 0 1 {name=l2 lab=gnd}
T {; stacked short devices leak little without ibias} 140 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 120 520 0 1 {name=l4 lab=gnd}

N 40 600 400 600 {lab=ibias}
N 400 600 840 600 {lab=ibias}
N 440 360 400 360 {lab=ibias}
N 440 520 400 520 {lab=ibias}
N 400 360 400 520 {lab=ibias}
N 400 520 400 600 {lab=ibias}
N 480 390 480 490 {lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 360 0 0 {name=M2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 360 0 1 {name=l5 lab=gnd}
T {; tail three times ibias} 500 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=M14 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 550 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 480 520 0 1 {name=l7 lab=gnd}

N 320 230 320 280 {lab=tail}
N 620 230 620 280 {lab=tail}
N 320 280 480 280 {lab=tail}
N 480 280 620 280 {lab=tail}
N 480 280 480 330 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=tap}
C {lab_pin.sym} 320 200 0 1 {name=l9 lab=gnd}
T {; 32 um2 for about 1 mV offset sigma} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 620 200 0 1 {name=l11 lab=gnd}

N 280 0 260 0 {lab=mirror}
N 260 0 260 60 {lab=mirror}
N 200 60 260 60 {lab=mirror}
N 260 60 320 60 {lab=mirror}
N 320 60 560 60 {lab=mirror}
N 560 0 560 60 {lab=mirror}
N 580 0 560 0 {lab=mirror}
N 320 30 320 60 {lab=mirror}
N 320 60 320 170 {lab=mirror}
N 200 60 200 70 {lab=mirror}
N 620 30 620 100 {lab=stage1}
N 620 100 620 170 {lab=stage1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=vstore}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=vstore}
T {; 8 um2 for matching, small for the mirror pole} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=vstore}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=vstore}
C {sg13g2_pr/cap_cpara.sym} 200 100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 130 0 1 {name=l16 lab=gnd}
T {; wire estimate} 120 140 0 0 0.2 0.2 {}

N 620 100 700 100 {lab=stage1}
N 700 100 760 100 {lab=stage1}
N 760 100 860 100 {lab=stage1}
N 700 100 700 130 {lab=stage1}
N 860 0 860 100 {lab=stage1}
N 860 100 860 200 {lab=stage1}
N 860 0 880 0 {lab=stage1}
N 860 200 880 200 {lab=stage1}
N 920 30 920 100 {lab=stage2}
N 920 100 920 170 {lab=stage2}
N 920 230 920 330 {lab=gate}
N 920 390 920 490 {lab=sink}
N 880 360 840 360 {lab=ibias}
N 880 520 840 520 {lab=ibias}
N 840 360 840 520 {lab=ibias}
N 840 520 840 600 {lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 700 160 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l17 lab=gnd}
T {; wire estimate} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l18 lab=vstore}
C {lab_pin.sym} 920 0 0 1 {name=l19 lab=vstore}
T {; short L keeps stage1 light, pulls stage2 up at a low rail} 860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 200 0 1 {name=l20 lab=gnd}
T {; blocks the sink while stage1 is low} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 360 0 1 {name=l21 lab=gnd}
T {; stacked and narrow so M9 wins without ibias} 940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 920 520 0 1 {name=l23 lab=gnd}

N 920 100 1020 100 {lab=stage2}
N 1020 100 1120 100 {lab=stage2}
N 1020 100 1020 130 {lab=stage2}
N 1120 30 1120 100 {lab=stage2}
N 1120 100 1240 100 {lab=stage2}
N 1240 0 1240 100 {lab=stage2}
N 1240 100 1240 200 {lab=stage2}
N 1240 0 1280 0 {lab=stage2}
N 1240 200 1280 200 {lab=stage2}
N 1320 30 1320 100 {lab=trip}
N 1320 100 1320 170 {lab=trip}
N 1320 100 1420 100 {lab=trip}
N 1420 100 1420 130 {lab=trip}
C {sg13g2_pr/cap_cpara.sym} 1020 160 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l24 lab=gnd}
T {; wire estimate} 1040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l25 lab=vstore}
C {lab_pin.sym} 1120 -30 0 1 {name=l26 lab=vstore}
C {lab_pin.sym} 1120 0 0 1 {name=l27 lab=vstore}
T {; leakage pull-up, trip rests low without ibias} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l28 lab=vstore}
C {lab_pin.sym} 1320 0 0 1 {name=l29 lab=vstore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 1320 200 0 1 {name=l31 lab=gnd}
T {; weak NMOS sets a high switching point. Its crossbar with M10 stays
near 1 uA while stage2 moves slowly, because more sags a rail fed
through 10 kohm and pulls the tap back below vref} 1340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 100 0 1 {name=l32 lab=trip}
C {sg13g2_pr/cap_cpara.sym} 1420 160 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l33 lab=gnd}
T {; wire estimate} 1440 170 0 0 0.2 0.2 {}

N 680 760 640 760 {lab=ready}
N 640 760 640 840 {lab=ready}
N 640 840 640 920 {lab=ready}
N 640 920 680 920 {lab=ready}
N 720 790 720 840 {lab=readyb}
N 720 840 720 890 {lab=readyb}
N 720 840 820 840 {lab=readyb}
N 820 840 940 840 {lab=readyb}
N 820 840 820 870 {lab=readyb}
N 940 840 940 760 {lab=readyb}
N 940 760 980 760 {lab=readyb}
N 760 100 760 660 {lab=stage1}
N 760 660 1020 660 {lab=stage1}
N 1020 660 1020 730 {lab=stage1}
C {lab_pin.sym} 640 840 0 0 {name=l34 lab=ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 760 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l35 lab=vstore}
C {lab_pin.sym} 720 760 0 1 {name=l36 lab=vstore}
T {; ready inverter, 2 um limits the crossbar current while ready rises} 500 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=M17 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 950 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 720 920 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 820 900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l39 lab=gnd}
T {; wire estimate} 840 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 1 {name=l40 lab=gnd}
C {lab_pin.sym} 1020 760 0 1 {name=l41 lab=gnd}
T {; holds trip low until the reference core runs, because vref lags the tap below about 0.65 V of rail. Driven from ready through the inverter, so a lag of ready behind a fast rail rise does not hold it} 1060 800 0 0 0.2 0.2 {}
