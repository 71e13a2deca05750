v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {; typed by ccdd_stage_sch.py} -300 -1040 0 0 0.2 0.2 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=rfp}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=rfn}
C {iopin.sym} -500 -520 0 0 {name=p3 lab=vlo}
C {iopin.sym} -500 -480 0 0 {name=p4 lab=vhi}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=gnd}
T {; Differential-drive stage. Each branch node is pumped from vlo to vhi by one NMOS and one PMOS, whose gates take the opposite line through a capacitor} -300 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {; 20u at 0.13u. 15u, 30u and 0.25u passed less at ss, 0 C and -14 dBm or at ff, 70 C and -10 dBm} -420 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vhi}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {; L 0.5u gives the most current per fF at ss and 0 C} -420 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vlo}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vlo}
N 20 -70 20 0 {lab=a}
N 20 0 20 70 {lab=a}
C {sg13g2_pr/cap_cmim.sym} 120 -30 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {; 600 fF, ten times the load of node a} 60 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -60 0 1 {name=l5 lab=rfp}
N 20 0 120 0 {lab=a}
C {sg13g2_pr/cap_cmim.sym} -100 -130 0 0 {name=C5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {; 400 fF, 94% of the line swing reaches the gate} -420 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -160 0 0 {name=l6 lab=rfn}
C {sg13g2_pr/rhigh.sym} -180 -130 2 0 {name=R3 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N -20 -100 -100 -100 {lab=gp1}
N -100 -100 -180 -100 {lab=gp1}
C {sg13g2_pr/cap_cmim.sym} -100 70 0 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 40 0 0 {name=l7 lab=rfn}
C {sg13g2_pr/rhigh.sym} -180 130 0 0 {name=R1 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; 300 kohm, 130 ns on the gate node, 1.3 uW of RF loss in all} -420 250 0 0 0.2 0.2 {}
N -20 100 -100 100 {lab=gn1}
N -100 100 -180 100 {lab=gn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 1 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l8 lab=vhi}
C {lab_pin.sym} 580 -100 0 0 {name=l9 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 1 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l10 lab=vlo}
C {lab_pin.sym} 580 100 0 0 {name=l11 lab=vlo}
N 580 -70 580 0 {lab=b}
N 580 0 580 70 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 480 -30 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l12 lab=rfn}
N 580 0 480 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 700 -130 0 0 {name=C6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -160 0 1 {name=l13 lab=rfp}
C {sg13g2_pr/rhigh.sym} 780 -130 2 0 {name=R4 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 620 -100 700 -100 {lab=gp2}
N 700 -100 780 -100 {lab=gp2}
C {sg13g2_pr/cap_cmim.sym} 700 70 0 0 {name=C4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 40 0 1 {name=l14 lab=rfp}
C {sg13g2_pr/rhigh.sym} 780 130 0 0 {name=R2 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 620 100 700 100 {lab=gn2}
N 700 100 780 100 {lab=gn2}
N -180 160 -180 220 {lab=nbias}
N -180 220 240 220 {lab=nbias}
N 240 220 780 220 {lab=nbias}
N 780 220 780 160 {lab=nbias}
N -180 -160 -180 -220 {lab=pbias}
N -180 -220 240 -220 {lab=pbias}
N 240 -220 780 -220 {lab=pbias}
N 780 -220 780 -160 {lab=pbias}
C {sg13g2_pr/isolbox.sym} 300 360 0 0 {name=D1 model=isolbox l=8e-6 w=12e-6 spiceprefix=X}
T {; encloses M1, M2, M21 and M22} 360 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 300 0 1 {name=l15 lab=vlo}
C {lab_pin.sym} 300 360 0 1 {name=l16 lab=vhi}
C {lab_pin.sym} 300 420 0 1 {name=l17 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 -330 0 0 {name=C7 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {; 0.5 pF, 6 mV ripple at 12 uA} 360 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -360 0 1 {name=l18 lab=vhi}
C {lab_pin.sym} 300 -300 0 1 {name=l19 lab=vlo}
T {; Unloaded replica stage. nbias sits one open-circuit stage voltage above vlo} -300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C21 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {; 50 fF, the replica loads ua with a few fF} -420 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 1 {name=l20 lab=rfp}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C22 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l21 lab=rfn}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=M23 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 760 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {; unloaded, so 1 um passes its leakage} -420 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 790 0 1 {name=l22 lab=vlo}
C {lab_pin.sym} 170 760 0 1 {name=l23 lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 600 0 1 {name=M24 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 760 0 1 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 790 0 0 {name=l24 lab=vlo}
C {lab_pin.sym} 430 760 0 0 {name=l25 lab=vlo}
N 170 630 170 680 {lab=ua}
N 170 680 170 730 {lab=ua}
N 430 630 430 710 {lab=ub}
N 430 710 430 730 {lab=ub}
N 0 530 0 680 {lab=ua}
N 0 680 170 680 {lab=ua}
N 170 680 280 680 {lab=ua}
N 280 680 280 650 {lab=ua}
N 280 650 500 650 {lab=ua}
N 470 600 500 600 {lab=ua}
N 500 600 500 650 {lab=ua}
N 500 650 500 760 {lab=ua}
N 500 760 470 760 {lab=ua}
N 600 530 600 710 {lab=ub}
N 600 710 430 710 {lab=ub}
N 430 710 100 710 {lab=ub}
N 130 600 100 600 {lab=ub}
N 100 600 100 710 {lab=ub}
N 100 710 100 760 {lab=ub}
N 100 760 130 760 {lab=ub}
N 170 600 170 570 {lab=nbias}
N 170 570 170 540 {lab=nbias}
N 170 540 240 540 {lab=nbias}
N 240 540 300 540 {lab=nbias}
N 300 540 430 540 {lab=nbias}
N 430 540 430 570 {lab=nbias}
N 430 570 430 600 {lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 300 570 0 0 {name=C23 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {; 50 fF, holds the bias against gate coupling} 660 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 600 0 1 {name=l26 lab=vlo}
N 240 220 240 540 {lab=nbias}
T {; Replica stage clamped between pbias and vlo, so pbias sits one stage voltage plus one open-circuit} -300 -1060 0 0 0.2 0.2 {}
T {; stage voltage below vhi. The PMOS, the weaker device at ss and 0 C, gets the stage voltage as static bias} -300 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -880 0 0 {name=C31 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -910 0 1 {name=l27 lab=rfp}
C {sg13g2_pr/cap_cmim.sym} 600 -880 0 0 {name=C32 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -910 0 1 {name=l28 lab=rfn}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -760 0 0 {name=M33 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -790 0 1 {name=l29 lab=vlo}
C {lab_pin.sym} 170 -760 0 1 {name=l30 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -600 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -760 0 1 {name=M34 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -790 0 0 {name=l31 lab=vlo}
C {lab_pin.sym} 430 -760 0 0 {name=l32 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -600 0 1 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 -730 170 -680 {lab=la}
N 170 -680 170 -630 {lab=la}
N 430 -730 430 -650 {lab=lb}
N 430 -650 430 -630 {lab=lb}
N 0 -850 0 -680 {lab=la}
N 0 -680 170 -680 {lab=la}
N 170 -680 280 -680 {lab=la}
N 280 -680 280 -710 {lab=la}
N 280 -710 500 -710 {lab=la}
N 470 -760 500 -760 {lab=la}
N 500 -760 500 -710 {lab=la}
N 500 -710 500 -600 {lab=la}
N 500 -600 470 -600 {lab=la}
N 600 -850 600 -650 {lab=lb}
N 600 -650 430 -650 {lab=lb}
N 430 -650 100 -650 {lab=lb}
N 130 -760 100 -760 {lab=lb}
N 100 -760 100 -650 {lab=lb}
N 100 -650 100 -600 {lab=lb}
N 100 -600 130 -600 {lab=lb}
N 170 -600 170 -570 {lab=pbias}
N 170 -570 170 -540 {lab=pbias}
N 170 -540 240 -540 {lab=pbias}
N 240 -540 300 -540 {lab=pbias}
N 300 -540 430 -540 {lab=pbias}
N 430 -540 430 -570 {lab=pbias}
N 430 -570 430 -600 {lab=pbias}
N 430 -540 640 -540 {lab=pbias}
C {sg13g2_pr/cap_cmim.sym} 300 -570 0 0 {name=C33 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -600 0 1 {name=l33 lab=vhi}
C {sg13g2_pr/isolbox.sym} 640 -480 0 0 {name=D31 model=isolbox l=6e-6 w=6.5e-6 spiceprefix=X}
T {; own well for M31 and M32 at pbias} 700 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -480 0 1 {name=l34 lab=vhi}
C {lab_pin.sym} 640 -420 0 1 {name=l35 lab=gnd}
N 240 -220 240 -540 {lab=pbias}
C {lab_wire.sym} 20 0 0 0 {name=l36 lab=a}
C {lab_wire.sym} 580 0 0 0 {name=l37 lab=b}
C {lab_wire.sym} -100 100 0 0 {name=l38 lab=gn1}
C {lab_wire.sym} -100 -100 0 0 {name=l39 lab=gp1}
C {lab_wire.sym} 700 100 0 0 {name=l40 lab=gn2}
C {lab_wire.sym} 700 -100 0 0 {name=l41 lab=gp2}
C {lab_wire.sym} 240 220 0 0 {name=l42 lab=nbias}
C {lab_wire.sym} 240 -220 0 0 {name=l43 lab=pbias}
C {lab_wire.sym} 170 680 0 0 {name=l44 lab=ua}
C {lab_wire.sym} 430 710 0 0 {name=l45 lab=ub}
C {lab_wire.sym} 170 -680 0 0 {name=l46 lab=la}
C {lab_wire.sym} 430 -650 0 0 {name=l47 lab=lb}
