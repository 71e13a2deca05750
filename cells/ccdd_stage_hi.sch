v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ccdd_stage_hi.sch  Upper CCDD stage, PMOS clamp pair on the rail below
----------------------------------------------------------------------------} -1300 -880 0 0 0.3 0.3 {}
C {iopin.sym} -1260 -760 0 0 {name=p1 lab=rfp}
C {iopin.sym} -1260 -720 0 0 {name=p2 lab=rfn}
C {iopin.sym} -1260 -680 0 0 {name=p3 lab=vlo}
C {iopin.sym} -1260 -640 0 0 {name=p4 lab=vhi}
C {iopin.sym} -1260 -600 0 0 {name=p5 lab=nb}
C {iopin.sym} -1260 -560 0 0 {name=p6 lab=pb}
C {iopin.sym} -1260 -520 0 0 {name=p7 lab=gnd}
C {ipin.sym} -1260 -480 0 0 {name=p8 lab=ax}
T {Branch a on the left, branch b mirrored on the right. Each branch
node is pumped from vlo to vhi by an NMOS clamp and a PMOS peak
device. Their gates take the opposite line through a capacitor and
sit on the rails nb and pb through a resistor.
A PMOS clamp beside each NMOS one sits on ax, the PMOS rail
of the stage below.} -1300 -440 0 0 0.2 0.2 {}

N -800 -260 -800 -400 {lab=pb}
N -800 -400 -60 -400 {lab=pb}
N -60 -400 20 -400 {lab=pb}
N 20 -400 800 -400 {lab=pb}
N 800 -400 800 -260 {lab=pb}
N 20 -450 20 -400 {lab=pb}
N -20 -480 -60 -480 {lab=pb}
N -60 -480 -60 -400 {lab=pb}
C {lab_pin.sym} -800 -400 0 0 {name=l1 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l2 lab=vhi}
C {lab_pin.sym} 20 -480 0 1 {name=l3 lab=vhi}
T {; MP 0.5u/0.13u: pb sits one PMOS diode of the length of M3 and M4 below vhi,
so its offset follows the threshold of the corner. About 25 nA from the bias block} -300 -620 0 0 0.2 0.2 {}

N -380 -200 -580 -200 {lab=gp1}
N -580 -200 -800 -200 {lab=gp1}
C {sg13g2_pr/cap_cmim.sym} -580 -230 2 0 {name=C5 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -260 0 0 {name=l4 lab=rfn}
C {sg13g2_pr/rhigh.sym} -800 -230 2 1 {name=R3 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; C3 to C6 200 fF, about four times the gate. 400 fF gave
8% more current but doubles the charge that a rail must move} -760 -350 0 0 0.2 0.2 {}
N -340 -170 -340 0 {lab=a}
N -340 0 -340 70 {lab=a}
N -340 70 -340 170 {lab=a}
N -340 0 -240 0 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -200 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -230 0 1 {name=l5 lab=vhi}
C {lab_pin.sym} -340 -200 0 1 {name=l6 lab=vhi}
T {; M3, M4 20u/0.13u ng=4. 24u passed less at ff and 70 C
for the line capacitance it adds} -200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -30 2 0 {name=C1 model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 -60 0 0 {name=l7 lab=rfp}
T {; C1, C2 600 fF, about ten times the load of the branch node} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 200 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 230 0 1 {name=l8 lab=vlo}
C {lab_pin.sym} -340 200 0 1 {name=l9 lab=vlo}
T {; M1, M2 6u/0.5u ng=2. L 0.5u gives the most current
per fF of gate at ss and 0 C} -200 290 0 0 0.2 0.2 {}
N -380 200 -580 200 {lab=gn1}
N -580 200 -800 200 {lab=gn1}
C {sg13g2_pr/cap_cmim.sym} -580 230 0 1 {name=C3 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 260 0 0 {name=l10 lab=rfn}
C {sg13g2_pr/rhigh.sym} -800 230 0 0 {name=R1 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {; R1 to R4 rhigh 0.5u x 101u, 300 kohm: about 60 ns on a gate with its
coupler. 600 kohm lost 10% through the resistor's own capacitance} -760 310 0 0 0.2 0.2 {}

N 380 -200 580 -200 {lab=gp2}
N 580 -200 800 -200 {lab=gp2}
C {sg13g2_pr/cap_cmim.sym} 580 -230 2 1 {name=C6 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -260 0 1 {name=l11 lab=rfp}
C {sg13g2_pr/rhigh.sym} 800 -230 2 0 {name=R4 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 340 -170 340 0 {lab=b}
N 340 0 340 70 {lab=b}
N 340 70 340 170 {lab=b}
N 340 0 240 0 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 1 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l12 lab=vhi}
C {lab_pin.sym} 340 -200 0 0 {name=l13 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 240 -30 2 1 {name=C2 model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -60 0 1 {name=l14 lab=rfn}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 1 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l15 lab=vlo}
C {lab_pin.sym} 340 200 0 0 {name=l16 lab=vlo}
N 380 200 580 200 {lab=gn2}
N 580 200 800 200 {lab=gn2}
C {sg13g2_pr/cap_cmim.sym} 580 230 0 0 {name=C4 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l17 lab=rfp}
C {sg13g2_pr/rhigh.sym} 800 230 0 1 {name=R2 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}

N -420 70 -340 70 {lab=a}
N -460 40 -580 40 {lab=ga}
N -580 40 -800 40 {lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 40 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 10 0 1 {name=l26 lab=vlo}
C {lab_pin.sym} -420 40 0 1 {name=l27 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} -580 70 0 1 {name=C8 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 100 0 0 {name=l28 lab=rfp}
C {sg13g2_pr/rhigh.sym} -800 10 2 1 {name=R5 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -20 0 0 {name=l29 lab=ax}
T {; M5, M6 PMOS 6u/0.13u: clamps on ax, the PMOS rail of the stage
below, which exists with the RF off. They carry the stage while its own
NMOS rail, which needs a node above the output, is still starved.
C8, C9 100 fF from the same line, R5, R6 as R1 to R4} -1300 10 0 0 0.2 0.2 {}
N 340 70 420 70 {lab=b}
N 460 40 580 40 {lab=gb}
N 580 40 800 40 {lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 40 0 1 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l30 lab=vlo}
C {lab_pin.sym} 420 40 0 0 {name=l31 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 580 70 0 0 {name=C9 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 100 0 1 {name=l32 lab=rfn}
C {sg13g2_pr/rhigh.sym} 800 10 2 0 {name=R6 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -20 0 1 {name=l33 lab=ax}

N -800 260 -800 400 {lab=nb}
N -800 400 -60 400 {lab=nb}
N -60 400 20 400 {lab=nb}
N 20 400 800 400 {lab=nb}
N 800 400 800 260 {lab=nb}
N 20 450 20 400 {lab=nb}
N -20 480 -60 480 {lab=nb}
N -60 480 -60 400 {lab=nb}
C {lab_pin.sym} -800 400 0 0 {name=l18 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=vlo}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vlo}
T {; MN 0.5u/0.5u: nb sits one NMOS diode of the length of M1 and M2 above vlo,
so its offset follows the threshold of the corner. About 25 nA from the bias block} -300 570 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -30 0 0 {name=C7 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l21 lab=vhi}
C {lab_pin.sym} 1000 0 0 0 {name=l22 lab=vlo}
T {; 500 fF stage reservoir, about
6 mV of ripple at 12 uA} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1000 160 0 0 {name=D1 model=isolbox l=8e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 1 {name=l23 lab=vlo}
C {lab_pin.sym} 1000 160 0 1 {name=l24 lab=vhi}
C {lab_pin.sym} 1000 220 0 1 {name=l25 lab=gnd}
T {; isolbox: the p-well of M1, M2 and MN
at vlo, its n-well ring at vhi} 1100 140 0 0 0.2 0.2 {}
