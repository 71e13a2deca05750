v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
divider.sch  Storage divider with switched hysteresis
----------------------------------------------------------------------------} -440 -420 0 0 0.3 0.3 {}
T {; typed by divider_sch.py} -440 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vstore}
C {opin.sym} -400 -260 0 0 {name=p2 lab=tap}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=pgb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
T {; 3.57 Mohm unit, 17 near 60 Mohm, top two are h} -290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R4 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R5 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R6 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R7 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R8 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R9 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R10 w=0.5e-6 l=88.36e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
T {; trims k_r with R17} -290 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R11 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=R12 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R13 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R14 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=R15 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=R16 w=0.5e-6 l=120e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=R17 w=0.5e-6 l=151.64e-6 model=rhigh body=gnd spiceprefix=X b=9 m=1}
T {; trims k_r with R10} -290 1590 0 0 0.2 0.2 {}
N 0 30 0 70 {lab=net1}
N 0 130 0 150 {lab=net2}
N 0 150 0 170 {lab=net2}
N 0 230 0 270 {lab=net3}
N 0 330 0 370 {lab=net4}
N 0 430 0 470 {lab=net5}
N 0 530 0 570 {lab=net6}
N 0 630 0 670 {lab=net7}
N 0 730 0 770 {lab=net8}
N 0 830 0 870 {lab=net9}
N 0 930 0 950 {lab=tap}
N 0 950 0 970 {lab=tap}
N 0 1030 0 1070 {lab=net10}
N 0 1130 0 1170 {lab=net11}
N 0 1230 0 1270 {lab=net12}
N 0 1330 0 1370 {lab=net13}
N 0 1430 0 1470 {lab=net14}
N 0 1530 0 1570 {lab=net15}
N 0 -30 0 -80 {lab=vstore}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vstore}
N 0 1630 0 1680 {lab=gnd}
C {lab_pin.sym} 0 1680 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {; ron 0.3% and leakage 0.4% of the segment at ff_hot} 820 90 0 0 0.2 0.2 {}
N 0 -80 720 -80 {lab=vstore}
N 720 -80 720 70 {lab=vstore}
N 720 -80 780 -80 {lab=vstore}
N 780 -80 780 100 {lab=vstore}
N 720 100 780 100 {lab=vstore}
N 0 150 500 150 {lab=net2}
N 500 150 720 150 {lab=net2}
N 720 130 720 150 {lab=net2}
N 640 100 680 100 {lab=pgb}
C {lab_pin.sym} 640 100 0 0 {name=l3 lab=pgb}
C {sg13g2_pr/cap_cpara.sym} 500 210 0 0 {name=C90 model=cparasitic C=5f spiceprefix=X}
T {; wire estimate} 530 200 0 0 0.2 0.2 {}
N 500 150 500 180 {lab=net2}
N 500 240 500 270 {lab=gnd}
C {lab_pin.sym} 500 270 0 0 {name=l4 lab=gnd}
N 0 950 500 950 {lab=tap}
N 500 950 750 950 {lab=tap}
N 750 950 1050 950 {lab=tap}
N 1050 950 1350 950 {lab=tap}
N 1350 950 1600 950 {lab=tap}
N 1600 950 1850 950 {lab=tap}
N 1850 950 2150 950 {lab=tap}
N 2150 950 2300 950 {lab=tap}
C {lab_pin.sym} 2300 950 0 1 {name=l5 lab=tap}
C {sg13g2_pr/cap_cmim.sym} 500 1010 0 0 {name=C1 model=cap_cmim w=52.45e-6 l=52.45e-6 m=1 spiceprefix=X}
N 500 950 500 980 {lab=tap}
N 500 1040 500 1080 {lab=vstore}
C {sg13g2_pr/cap_cmim.sym} 750 1010 0 0 {name=C2 model=cap_cmim w=52.45e-6 l=52.45e-6 m=1 spiceprefix=X}
N 750 950 750 980 {lab=tap}
N 750 1040 750 1080 {lab=vstore}
C {sg13g2_pr/cap_cmim.sym} 1050 1010 0 0 {name=C3 model=cap_cmim w=27.06e-6 l=27.06e-6 m=1 spiceprefix=X}
N 1050 950 1050 980 {lab=tap}
N 1050 1040 1050 1080 {lab=pg}
C {sg13g2_pr/cap_cmim.sym} 1350 1010 0 0 {name=C4 model=cap_cmim w=44.30e-6 l=44.30e-6 m=1 spiceprefix=X}
N 1350 950 1350 980 {lab=tap}
N 1350 1040 1350 1080 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1600 1010 0 0 {name=C5 model=cap_cmim w=44.30e-6 l=44.30e-6 m=1 spiceprefix=X}
N 1600 950 1600 980 {lab=tap}
N 1600 1040 1600 1080 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1850 1010 0 0 {name=C6 model=cap_cmim w=44.30e-6 l=44.30e-6 m=1 spiceprefix=X}
N 1850 950 1850 980 {lab=tap}
N 1850 1040 1850 1080 {lab=gnd}
N 500 1080 750 1080 {lab=vstore}
C {lab_pin.sym} 500 1080 0 0 {name=l6 lab=vstore}
C {lab_pin.sym} 1050 1080 0 0 {name=l7 lab=pg}
N 1350 1080 1600 1080 {lab=gnd}
N 1600 1080 1850 1080 {lab=gnd}
N 1850 1080 2150 1080 {lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2150 1010 0 0 {name=C91 model=cparasitic C=10f spiceprefix=X}
N 2150 950 2150 980 {lab=tap}
N 2150 1040 2150 1080 {lab=gnd}
N 2150 1080 2300 1080 {lab=gnd}
C {lab_pin.sym} 2300 1080 0 1 {name=l8 lab=gnd}
T {; top plates on tap, keeps bottom-plate load off it} 500 1110 0 0 0.2 0.2 {}
T {; steps tap as the switch steps the string ratio} 1050 1140 0 0 0.2 0.2 {}
T {; total about ten times the string capacitance} 1350 1110 0 0 0.2 0.2 {}
T {; ratio 4% above k_r cancels the string lag on 1 ms ramps} 1350 1140 0 0 0.2 0.2 {}
T {; wire estimate} 2180 1000 0 0 0.2 0.2 {}
