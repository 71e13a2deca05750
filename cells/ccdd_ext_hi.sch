v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ccdd_ext_hi.sch  All-PMOS pump stage stacked above the output
----------------------------------------------------------------------------} -1300 -880 0 0 0.3 0.3 {}
C {iopin.sym} -1260 -760 0 0 {name=p1 lab=rfp}
C {iopin.sym} -1260 -720 0 0 {name=p2 lab=rfn}
C {iopin.sym} -1260 -680 0 0 {name=p3 lab=vlo}
C {iopin.sym} -1260 -640 0 0 {name=p4 lab=vhi}
C {ipin.sym} -1260 -600 0 0 {name=p5 lab=rl}
C {iopin.sym} -1260 -560 0 0 {name=p6 lab=rh}
C {iopin.sym} -1260 -520 0 0 {name=p7 lab=gnd}
T {Branch a on the left, branch b mirrored on the right. All PMOS, so
that every rail the stage needs lies inside the stack with the RF off.
The clamps M1, M2 sit on rl, the rail of the near node vlo, which the
stage below makes. The peak devices M3, M4 sit on rh, which MP makes
one diode below the far node vhi.} -1300 -480 0 0 0.2 0.2 {}

N -800 -260 -800 -400 {lab=rh}
N -800 -400 -60 -400 {lab=rh}
N -60 -400 20 -400 {lab=rh}
N 20 -400 800 -400 {lab=rh}
N 800 -400 800 -260 {lab=rh}
N 20 -450 20 -400 {lab=rh}
N -20 -480 -60 -480 {lab=rh}
N -60 -480 -60 -400 {lab=rh}
C {lab_pin.sym} -800 -400 0 0 {name=l1 lab=rh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l2 lab=vhi}
C {lab_pin.sym} 20 -480 0 1 {name=l3 lab=vhi}
T {; MP 0.5u/0.13u: rh sits one PMOS diode of the length of M3 and M4 below vhi,
so its offset follows the threshold of the corner. About 25 nA from the bias block} -300 -620 0 0 0.2 0.2 {}

N -380 -200 -580 -200 {lab=gh1}
N -580 -200 -800 -200 {lab=gh1}
C {sg13g2_pr/cap_cmim.sym} -580 -230 2 0 {name=C5 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -260 0 0 {name=l4 lab=rfn}
C {sg13g2_pr/rhigh.sym} -800 -230 2 1 {name=R3 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; C3 to C6 60 fF gate couplers, small because the
stage carries only the rail currents, about 0.2 uA} -760 -350 0 0 0.2 0.2 {}
N -340 -170 -340 0 {lab=a}
N -340 0 -340 170 {lab=a}
N -340 0 -240 0 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -200 0 0 {name=M3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -230 0 1 {name=l5 lab=vhi}
C {lab_pin.sym} -340 -200 0 1 {name=l6 lab=vhi}
T {; M1 to M4 PMOS 5u/0.13u, small because the stage
carries only the rail currents, about 0.2 uA} -200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -30 2 0 {name=C1 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 -60 0 0 {name=l7 lab=rfp}
T {; C1, C2 200 fF branch couplers, for the rail currents alone} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 200 2 1 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 230 0 1 {name=l8 lab=vlo}
C {lab_pin.sym} -340 200 0 1 {name=l9 lab=vhi}
T {; M1, M2 PMOS clamps from vlo, their wells at vhi} -200 290 0 0 0.2 0.2 {}
N -380 200 -580 200 {lab=gl1}
N -580 200 -800 200 {lab=gl1}
C {sg13g2_pr/cap_cmim.sym} -580 230 0 1 {name=C3 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 260 0 0 {name=l10 lab=rfp}
C {sg13g2_pr/rhigh.sym} -800 230 0 0 {name=R1 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; R1 to R4 rhigh 0.5u x 101u, 300 kohm, as in the stage:
about 60 ns on a gate with its coupler} -760 310 0 0 0.2 0.2 {}

N 380 -200 580 -200 {lab=gh2}
N 580 -200 800 -200 {lab=gh2}
C {sg13g2_pr/cap_cmim.sym} 580 -230 2 1 {name=C6 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -260 0 1 {name=l11 lab=rfp}
C {sg13g2_pr/rhigh.sym} 800 -230 2 0 {name=R4 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 340 -170 340 0 {lab=b}
N 340 0 340 170 {lab=b}
N 340 0 240 0 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 1 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l12 lab=vhi}
C {lab_pin.sym} 340 -200 0 0 {name=l13 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 240 -30 2 1 {name=C2 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -60 0 1 {name=l14 lab=rfn}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 2 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l15 lab=vlo}
C {lab_pin.sym} 340 200 0 0 {name=l16 lab=vhi}
N 380 200 580 200 {lab=gl2}
N 580 200 800 200 {lab=gl2}
C {sg13g2_pr/cap_cmim.sym} 580 230 0 0 {name=C4 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l17 lab=rfn}
C {sg13g2_pr/rhigh.sym} 800 230 0 1 {name=R2 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}

N -800 260 -800 400 {lab=rl}
N -800 400 800 400 {lab=rl}
N 800 400 800 260 {lab=rl}
C {lab_pin.sym} -800 400 0 0 {name=l18 lab=rl}
T {; rl, the PMOS rail of the near node, comes from the stage below} -300 430 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -30 0 0 {name=C7 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l19 lab=vhi}
C {lab_pin.sym} 1000 0 0 0 {name=l20 lab=vlo}
T {; 300 fF hold capacitor, for the
rail currents alone} 1100 -50 0 0 0.2 0.2 {}
