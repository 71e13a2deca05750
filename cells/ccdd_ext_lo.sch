v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ccdd_ext_lo.sch  All-NMOS pump stage stacked below ground
----------------------------------------------------------------------------} -1300 -880 0 0 0.3 0.3 {}
C {iopin.sym} -1260 -760 0 0 {name=p1 lab=rfp}
C {iopin.sym} -1260 -720 0 0 {name=p2 lab=rfn}
C {iopin.sym} -1260 -680 0 0 {name=p3 lab=vlo}
C {iopin.sym} -1260 -640 0 0 {name=p4 lab=vhi}
C {iopin.sym} -1260 -600 0 0 {name=p5 lab=rl}
C {ipin.sym} -1260 -560 0 0 {name=p6 lab=rh}
C {iopin.sym} -1260 -520 0 0 {name=p7 lab=gnd}
T {Branch a on the left, branch b mirrored on the right. All NMOS, so
that every rail the stage needs lies inside the stack with the RF off.
The peak devices M3, M4 sit on rh, the rail of the near node vhi,
which the stage above makes. The clamps M1, M2 sit on rl, which MN
makes one diode above the far node vlo.} -1300 -480 0 0 0.2 0.2 {}

N -800 -260 -800 -400 {lab=rh}
N -800 -400 800 -400 {lab=rh}
N 800 -400 800 -260 {lab=rh}
C {lab_pin.sym} -800 -400 0 0 {name=l1 lab=rh}
T {; rh, the NMOS rail of the near node, comes from the stage above} -300 -450 0 0 0.2 0.2 {}

N -380 -200 -580 -200 {lab=gh1}
N -580 -200 -800 -200 {lab=gh1}
C {sg13g2_pr/cap_cmim.sym} -580 -230 2 0 {name=C5 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -260 0 0 {name=l2 lab=rfp}
C {sg13g2_pr/rhigh.sym} -800 -230 2 1 {name=R3 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; C3 to C6 60 fF gate couplers, small because the
stage carries only the rail currents, about 0.2 uA} -760 -350 0 0 0.2 0.2 {}
N -340 -170 -340 0 {lab=a}
N -340 0 -340 170 {lab=a}
N -340 0 -240 0 {lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -200 2 1 {name=M3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -230 0 1 {name=l3 lab=vhi}
C {lab_pin.sym} -340 -200 0 1 {name=l4 lab=vlo}
T {; M3, M4 NMOS peak devices to vhi, their p-well at vlo} -200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -30 2 0 {name=C1 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 -60 0 0 {name=l5 lab=rfp}
T {; C1, C2 200 fF branch couplers, for the rail currents alone} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 200 0 0 {name=M1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 230 0 1 {name=l6 lab=vlo}
C {lab_pin.sym} -340 200 0 1 {name=l7 lab=vlo}
T {; M1 to M4 NMOS 1.5u/0.5u, small because the stage
carries only the rail currents, about 0.2 uA} -200 290 0 0 0.2 0.2 {}
N -380 200 -580 200 {lab=gl1}
N -580 200 -800 200 {lab=gl1}
C {sg13g2_pr/cap_cmim.sym} -580 230 0 1 {name=C3 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 260 0 0 {name=l8 lab=rfn}
C {sg13g2_pr/rhigh.sym} -800 230 0 0 {name=R1 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; R1 to R4 rhigh 0.5u x 101u, 300 kohm, as in the stage:
about 60 ns on a gate with its coupler} -760 310 0 0 0.2 0.2 {}

N 380 -200 580 -200 {lab=gh2}
N 580 -200 800 -200 {lab=gh2}
C {sg13g2_pr/cap_cmim.sym} 580 -230 2 1 {name=C6 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -260 0 1 {name=l9 lab=rfn}
C {sg13g2_pr/rhigh.sym} 800 -230 2 0 {name=R4 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 340 -170 340 0 {lab=b}
N 340 0 340 170 {lab=b}
N 340 0 240 0 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 2 0 {name=M4 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l10 lab=vhi}
C {lab_pin.sym} 340 -200 0 0 {name=l11 lab=vlo}
C {sg13g2_pr/cap_cmim.sym} 240 -30 2 1 {name=C2 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -60 0 1 {name=l12 lab=rfn}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 1 {name=M2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l13 lab=vlo}
C {lab_pin.sym} 340 200 0 0 {name=l14 lab=vlo}
N 380 200 580 200 {lab=gl2}
N 580 200 800 200 {lab=gl2}
C {sg13g2_pr/cap_cmim.sym} 580 230 0 0 {name=C4 model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l15 lab=rfp}
C {sg13g2_pr/rhigh.sym} 800 230 0 1 {name=R2 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}

N -800 260 -800 400 {lab=rl}
N -800 400 -60 400 {lab=rl}
N -60 400 20 400 {lab=rl}
N 20 400 800 400 {lab=rl}
N 800 400 800 260 {lab=rl}
N 20 450 20 400 {lab=rl}
N -20 480 -60 480 {lab=rl}
N -60 480 -60 400 {lab=rl}
C {lab_pin.sym} -800 400 0 0 {name=l16 lab=rl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l17 lab=vlo}
C {lab_pin.sym} 20 480 0 1 {name=l18 lab=vlo}
T {; MN 0.5u/0.5u: rl sits one NMOS diode of the length of M1 and M2 above vlo,
so its offset follows the threshold of the corner. About 25 nA from the bias block} -300 570 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -30 0 0 {name=C7 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l19 lab=vhi}
C {lab_pin.sym} 1000 0 0 0 {name=l20 lab=vlo}
T {; 300 fF hold capacitor, for the
rail currents alone} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1000 160 0 0 {name=D1 model=isolbox l=8e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 1 {name=l21 lab=vlo}
C {lab_pin.sym} 1000 160 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 1000 220 0 1 {name=l23 lab=gnd}
T {; isolbox: the p-well of M1 to M4 and MN
at vlo, its n-well ring at gnd} 1100 140 0 0 0.2 0.2 {}
