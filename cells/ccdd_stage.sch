v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vlo}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vhi}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l101 lab=rfp}
C {lab_pin.sym} 0 -470 0 1 {name=l102 lab=a}
T {; 600 fF, ten times the load of node a} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -380 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -410 0 1 {name=l103 lab=rfn}
C {lab_pin.sym} 0 -350 0 1 {name=l104 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l105 lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l106 lab=gn1}
C {lab_pin.sym} 20 -170 0 1 {name=l107 lab=vlo}
C {lab_pin.sym} 20 -200 0 1 {name=l108 lab=vlo}
T {; L 0.5u gives the most current per fF at ss and 0 C} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l109 lab=b}
C {lab_pin.sym} -20 -80 0 0 {name=l110 lab=gn2}
C {lab_pin.sym} 20 -50 0 1 {name=l111 lab=vlo}
C {lab_pin.sym} 20 -80 0 1 {name=l112 lab=vlo}
C {sg13g2_pr/isolbox.sym} 0 100 0 0 {name=D1 model=isolbox l=8e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 0 40 0 1 {name=l113 lab=vlo}
C {lab_pin.sym} 0 100 0 1 {name=l114 lab=vhi}
C {lab_pin.sym} 0 160 0 1 {name=l115 lab=gnd}
T {; encloses M1, M2, M21 and M22} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l116 lab=vhi}
C {lab_pin.sym} 480 -200 0 0 {name=l117 lab=gp1}
C {lab_pin.sym} 520 -170 0 1 {name=l118 lab=a}
C {lab_pin.sym} 520 -200 0 1 {name=l119 lab=vhi}
T {; 20u at 0.13u, 0.25u at equal capacitance passed 20% less in the stack} 570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l120 lab=vhi}
C {lab_pin.sym} 480 -80 0 0 {name=l121 lab=gp2}
C {lab_pin.sym} 520 -50 0 1 {name=l122 lab=b}
C {lab_pin.sym} 520 -80 0 1 {name=l123 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 500 -500 0 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l124 lab=rfn}
C {lab_pin.sym} 500 -470 0 1 {name=l125 lab=gn1}
T {; 400 fF, 94% of the line swing reaches the gate} 560 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -500 0 0 {name=C4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l126 lab=rfp}
C {lab_pin.sym} 620 -470 0 1 {name=l127 lab=gn2}
C {sg13g2_pr/cap_cmim.sym} 740 -500 0 0 {name=C5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -530 0 1 {name=l128 lab=rfn}
C {lab_pin.sym} 740 -470 0 1 {name=l129 lab=gp1}
C {sg13g2_pr/cap_cmim.sym} 860 -500 0 0 {name=C6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l130 lab=rfp}
C {lab_pin.sym} 860 -470 0 1 {name=l131 lab=gp2}
C {sg13g2_pr/rhigh.sym} 1000 -200 0 0 {name=R1 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l132 lab=gn1}
C {lab_pin.sym} 1000 -170 0 1 {name=l133 lab=nbias}
T {; 300 kohm, 130 ns on the gate node, 1.3 uW of RF loss in all} 1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 -200 0 0 {name=R2 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 1 {name=l134 lab=gn2}
C {lab_pin.sym} 1120 -170 0 1 {name=l135 lab=nbias}
C {sg13g2_pr/rhigh.sym} 1240 -200 0 0 {name=R3 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -230 0 1 {name=l136 lab=gp1}
C {lab_pin.sym} 1240 -170 0 1 {name=l137 lab=pbias}
C {sg13g2_pr/rhigh.sym} 1360 -200 0 0 {name=R4 w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -230 0 1 {name=l138 lab=gp2}
C {lab_pin.sym} 1360 -170 0 1 {name=l139 lab=pbias}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C7 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l140 lab=vhi}
C {lab_pin.sym} 1000 130 0 1 {name=l141 lab=vlo}
T {; 0.5 pF, 6 mV ripple at 12 uA} 1060 90 0 0 0.2 0.2 {}
T {; Unloaded replica stages hold each gate rail one open-circuit stage voltage from the device source, so a stage keeps its bias when its share of the stack falls} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C21 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l142 lab=rfp}
C {lab_pin.sym} 0 530 0 1 {name=l143 lab=ua}
T {; 50 fF, the replica loads ua with a few fF} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 500 0 0 {name=C22 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l144 lab=rfn}
C {lab_pin.sym} 120 530 0 1 {name=l145 lab=ub}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l146 lab=ua}
C {lab_pin.sym} -20 700 0 0 {name=l147 lab=ub}
C {lab_pin.sym} 20 730 0 1 {name=l148 lab=vlo}
C {lab_pin.sym} 20 700 0 1 {name=l149 lab=vlo}
T {; unloaded, so 1 um passes its leakage} 70 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l150 lab=ub}
C {lab_pin.sym} -20 820 0 0 {name=l151 lab=ua}
C {lab_pin.sym} 20 850 0 1 {name=l152 lab=vlo}
C {lab_pin.sym} 20 820 0 1 {name=l153 lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M23 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l154 lab=nbias}
C {lab_pin.sym} 480 700 0 0 {name=l155 lab=ub}
C {lab_pin.sym} 520 730 0 1 {name=l156 lab=ua}
C {lab_pin.sym} 520 700 0 1 {name=l157 lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 820 0 0 {name=M24 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l158 lab=nbias}
C {lab_pin.sym} 480 820 0 0 {name=l159 lab=ua}
C {lab_pin.sym} 520 850 0 1 {name=l160 lab=ub}
C {lab_pin.sym} 520 820 0 1 {name=l161 lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C23 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l162 lab=nbias}
C {lab_pin.sym} 1000 730 0 1 {name=l163 lab=vlo}
T {; 50 fF, holds the bias against gate coupling} 1060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C31 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l164 lab=rfp}
C {lab_pin.sym} 0 1130 0 1 {name=l165 lab=la}
C {sg13g2_pr/cap_cmim.sym} 120 1100 0 0 {name=C32 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l166 lab=rfn}
C {lab_pin.sym} 120 1130 0 1 {name=l167 lab=lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l168 lab=la}
C {lab_pin.sym} -20 1300 0 0 {name=l169 lab=lb}
C {lab_pin.sym} 20 1330 0 1 {name=l170 lab=pbias}
C {lab_pin.sym} 20 1300 0 1 {name=l171 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l172 lab=lb}
C {lab_pin.sym} -20 1420 0 0 {name=l173 lab=la}
C {lab_pin.sym} 20 1450 0 1 {name=l174 lab=pbias}
C {lab_pin.sym} 20 1420 0 1 {name=l175 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=M33 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l176 lab=vhi}
C {lab_pin.sym} 480 1300 0 0 {name=l177 lab=lb}
C {lab_pin.sym} 520 1330 0 1 {name=l178 lab=la}
C {lab_pin.sym} 520 1300 0 1 {name=l179 lab=vhi}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1420 0 0 {name=M34 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1390 0 1 {name=l180 lab=vhi}
C {lab_pin.sym} 480 1420 0 0 {name=l181 lab=la}
C {lab_pin.sym} 520 1450 0 1 {name=l182 lab=lb}
C {lab_pin.sym} 520 1420 0 1 {name=l183 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 1000 1300 0 0 {name=C33 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l184 lab=vhi}
C {lab_pin.sym} 1000 1330 0 1 {name=l185 lab=pbias}
C {sg13g2_pr/isolbox.sym} 1000 1600 0 0 {name=D31 model=isolbox l=4e-6 w=4e-6 spiceprefix=X}
C {lab_pin.sym} 1000 1540 0 1 {name=l186 lab=pbias}
C {lab_pin.sym} 1000 1600 0 1 {name=l187 lab=vhi}
C {lab_pin.sym} 1000 1660 0 1 {name=l188 lab=gnd}
T {; own well for M31 and M32 at pbias} 1060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 100 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l189 lab=rfp}
C {lab_pin.sym} 1300 130 0 1 {name=l190 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l191 lab=rfn}
C {lab_pin.sym} 1400 130 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l193 lab=a}
C {lab_pin.sym} 1500 130 0 1 {name=l194 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 100 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l195 lab=b}
C {lab_pin.sym} 1600 130 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1700 100 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l197 lab=gn1}
C {lab_pin.sym} 1700 130 0 1 {name=l198 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 100 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l199 lab=gn2}
C {lab_pin.sym} 1800 130 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 100 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l201 lab=gp1}
C {lab_pin.sym} 1900 130 0 1 {name=l202 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 100 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l203 lab=gp2}
C {lab_pin.sym} 2000 130 0 1 {name=l204 lab=gnd}
T {; wire estimate} 1300 160 0 0 0.2 0.2 {}
