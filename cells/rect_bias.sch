v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
rect_bias.sch  Mirror bias of the stage gate rails
----------------------------------------------------------------------------} -1540 -1040 0 0 0.3 0.3 {}
T {The reference branch on the left, its copies beside it, and one output row per source
rail: vtop, vss, vout, vbot. Column k of the output rows holds the two rails of stage k,
columns 10 and 11 the rails of the stages above the output and below ground.} -1540 -960 0 0 0.2 0.2 {}
C {iopin.sym} -1500 -860 0 0 {name=p1 lab=vtop}
C {iopin.sym} -1500 -820 0 0 {name=p2 lab=vout}
C {iopin.sym} -1500 -780 0 0 {name=p3 lab=vss}
C {iopin.sym} -1500 -740 0 0 {name=p4 lab=vbot}
C {opin.sym} -1500 -700 0 0 {name=p5 lab=n1}
C {opin.sym} -1500 -660 0 0 {name=p6 lab=n2}
C {opin.sym} -1500 -620 0 0 {name=p7 lab=n3}
C {opin.sym} -1500 -580 0 0 {name=p8 lab=n4}
C {opin.sym} -1500 -540 0 0 {name=p9 lab=n5}
C {opin.sym} -1500 -500 0 0 {name=p10 lab=n6}
C {opin.sym} -1500 -460 0 0 {name=p11 lab=n7}
C {opin.sym} -1500 -420 0 0 {name=p12 lab=n8}
C {opin.sym} -1500 -380 0 0 {name=p13 lab=n9}
C {opin.sym} -1500 -340 0 0 {name=p14 lab=p1}
C {opin.sym} -1500 -300 0 0 {name=p15 lab=p2}
C {opin.sym} -1500 -260 0 0 {name=p16 lab=p3}
C {opin.sym} -1500 -220 0 0 {name=p17 lab=p4}
C {opin.sym} -1500 -180 0 0 {name=p18 lab=p5}
C {opin.sym} -1500 -140 0 0 {name=p19 lab=p6}
C {opin.sym} -1500 -100 0 0 {name=p20 lab=p7}
C {opin.sym} -1500 -60 0 0 {name=p21 lab=p8}
C {opin.sym} -1500 -20 0 0 {name=p22 lab=p9}
C {opin.sym} -1500 20 0 0 {name=p23 lab=nl1}
C {opin.sym} -1500 60 0 0 {name=p24 lab=nl2}
C {opin.sym} -1500 100 0 0 {name=p25 lab=ph1}
C {opin.sym} -1500 140 0 0 {name=p26 lab=ph2}

N -980 -690 -980 -660 {lab=gtop}
N -980 -660 -1060 -660 {lab=gtop}
N -1060 -660 -1060 -720 {lab=gtop}
N -1020 -720 -1060 -720 {lab=gtop}
N -1060 -720 -1060 -800 {lab=gtop}
N -980 -660 -980 -640 {lab=gtop}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -720 0 0 {name=MR1 l=2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -750 0 1 {name=l1 lab=vtop}
C {lab_pin.sym} -980 -720 0 1 {name=l2 lab=vtop}
C {sg13g2_pr/rhigh.sym} -980 -610 0 0 {name=RR1 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -580 -980 -560 {lab=r1}
C {sg13g2_pr/rhigh.sym} -980 -530 0 0 {name=RR2 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -500 -980 -480 {lab=r2}
C {sg13g2_pr/rhigh.sym} -980 -450 0 0 {name=RR3 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -420 -980 -400 {lab=r3}
C {sg13g2_pr/rhigh.sym} -980 -370 0 0 {name=RR4 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -340 -980 -320 {lab=r4}
C {sg13g2_pr/rhigh.sym} -980 -290 0 0 {name=RR5 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -260 -980 -240 {lab=r5}
C {sg13g2_pr/rhigh.sym} -980 -210 0 0 {name=RR6 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -180 -980 -160 {lab=r6}
C {sg13g2_pr/rhigh.sym} -980 -130 0 0 {name=RR7 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -100 -980 -80 {lab=r7}
C {sg13g2_pr/rhigh.sym} -980 -50 0 0 {name=RR8 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 -20 -980 0 {lab=r8}
C {sg13g2_pr/rhigh.sym} -980 30 0 0 {name=RR9 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 60 -980 80 {lab=r9}
C {sg13g2_pr/rhigh.sym} -980 110 0 0 {name=RR10 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 140 -980 160 {lab=r10}
C {sg13g2_pr/rhigh.sym} -980 190 0 0 {name=RR11 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 220 -980 240 {lab=r11}
C {sg13g2_pr/rhigh.sym} -980 270 0 0 {name=RR12 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 300 -980 320 {lab=r12}
C {sg13g2_pr/rhigh.sym} -980 350 0 0 {name=RR13 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 380 -980 400 {lab=r13}
C {sg13g2_pr/rhigh.sym} -980 430 0 0 {name=RR14 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 460 -980 480 {lab=r14}
C {sg13g2_pr/rhigh.sym} -980 510 0 0 {name=RR15 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 540 -980 560 {lab=r15}
C {sg13g2_pr/rhigh.sym} -980 590 0 0 {name=RR16 w=0.5e-6 l=421e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -980 620 -980 660 {lab=gbot}
N -980 660 -980 690 {lab=gbot}
N -980 660 -1060 660 {lab=gbot}
N -1060 660 -1060 720 {lab=gbot}
N -1020 720 -1060 720 {lab=gbot}
N -1060 720 -1060 800 {lab=gbot}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 720 0 0 {name=MR2 l=2u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 750 0 1 {name=l3 lab=vbot}
C {lab_pin.sym} -980 720 0 1 {name=l4 lab=vbot}
T {; MR1, RR1 to RR16, MR2: the reference. 20 Mohm of rhigh, in 16 segments
of 0.5u x 421u, sets about 50 nA between the diodes MR1 at vtop and MR2
at vbot, both 1u/2u} -840 -150 0 0 0.2 0.2 {}

N -680 -690 -680 -340 {lab=ggnd}
N -680 -340 -680 -310 {lab=ggnd}
N -680 -340 -760 -340 {lab=ggnd}
N -760 -340 -760 -280 {lab=ggnd}
N -720 -280 -760 -280 {lab=ggnd}
N -760 -280 -760 -200 {lab=ggnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -720 0 0 {name=MR3 l=2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -750 0 1 {name=l5 lab=vtop}
C {lab_pin.sym} -680 -720 0 1 {name=l6 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -280 0 0 {name=MR4 l=2u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -680 -280 0 1 {name=l8 lab=vss}
N -680 690 -680 340 {lab=gout}
N -680 340 -680 310 {lab=gout}
N -680 340 -760 340 {lab=gout}
N -760 340 -760 280 {lab=gout}
N -720 280 -760 280 {lab=gout}
N -760 280 -760 200 {lab=gout}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 280 0 0 {name=MR6 l=2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 250 0 1 {name=l9 lab=vout}
C {lab_pin.sym} -680 280 0 1 {name=l10 lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 720 0 0 {name=MR5 l=2u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 750 0 1 {name=l11 lab=vbot}
C {lab_pin.sym} -680 720 0 1 {name=l12 lab=vbot}
T {; the copies, 1u/2u: MR3 carries the reference onto the NMOS
diode MR4 at vss, MR5 onto the PMOS diode MR6 at vout} -840 40 0 0 0.2 0.2 {}
T {; outputs MN1 to MN11 and MP1 to MP11 0.5u/2u carry half the reference,
about 25 nA a rail. L = 2 um for output resistance} -300 -60 0 0 0.2 0.2 {}

N -1060 -800 -720 -800 {lab=gtop}
N -720 -800 540 -800 {lab=gtop}
N 540 -800 700 -800 {lab=gtop}
N 700 -800 860 -800 {lab=gtop}
N -720 -720 -720 -800 {lab=gtop}
N 540 -720 540 -800 {lab=gtop}
N 700 -720 700 -800 {lab=gtop}
N 860 -720 860 -800 {lab=gtop}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -720 0 0 {name=MN7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -750 0 1 {name=l13 lab=vtop}
C {lab_pin.sym} 580 -720 0 1 {name=l14 lab=vtop}
N 580 -690 580 -650 {lab=n7}
C {lab_pin.sym} 580 -650 0 1 {name=l15 lab=n7}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -720 0 0 {name=MN8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -750 0 1 {name=l16 lab=vtop}
C {lab_pin.sym} 740 -720 0 1 {name=l17 lab=vtop}
N 740 -690 740 -650 {lab=n8}
C {lab_pin.sym} 740 -650 0 1 {name=l18 lab=n8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -720 0 0 {name=MN9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -750 0 1 {name=l19 lab=vtop}
C {lab_pin.sym} 900 -720 0 1 {name=l20 lab=vtop}
N 900 -690 900 -650 {lab=n9}
C {lab_pin.sym} 900 -650 0 1 {name=l21 lab=n9}
T {; NMOS rails of stages 7 to 9, from vtop} 540 -600 0 0 0.2 0.2 {}

N -760 -200 220 -200 {lab=ggnd}
N 220 -200 380 -200 {lab=ggnd}
N 380 -200 540 -200 {lab=ggnd}
N 540 -200 700 -200 {lab=ggnd}
N 700 -200 860 -200 {lab=ggnd}
N 860 -200 1020 -200 {lab=ggnd}
N 1020 -200 1180 -200 {lab=ggnd}
N 220 -280 220 -200 {lab=ggnd}
N 380 -280 380 -200 {lab=ggnd}
N 540 -280 540 -200 {lab=ggnd}
N 700 -280 700 -200 {lab=ggnd}
N 860 -280 860 -200 {lab=ggnd}
N 1020 -280 1020 -200 {lab=ggnd}
N 1180 -280 1180 -200 {lab=ggnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -280 0 0 {name=MP5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -310 260 -350 {lab=p5}
C {lab_pin.sym} 260 -350 0 1 {name=l22 lab=p5}
C {lab_pin.sym} 260 -280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 260 -250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MP6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -310 420 -350 {lab=p6}
C {lab_pin.sym} 420 -350 0 1 {name=l25 lab=p6}
C {lab_pin.sym} 420 -280 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -280 0 0 {name=MP7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -310 580 -350 {lab=p7}
C {lab_pin.sym} 580 -350 0 1 {name=l28 lab=p7}
C {lab_pin.sym} 580 -280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 580 -250 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -280 0 0 {name=MP8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -310 740 -350 {lab=p8}
C {lab_pin.sym} 740 -350 0 1 {name=l31 lab=p8}
C {lab_pin.sym} 740 -280 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 740 -250 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -280 0 0 {name=MP9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -310 900 -350 {lab=p9}
C {lab_pin.sym} 900 -350 0 1 {name=l34 lab=p9}
C {lab_pin.sym} 900 -280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 900 -250 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -280 0 0 {name=MP10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 -310 1060 -350 {lab=ph1}
C {lab_pin.sym} 1060 -350 0 1 {name=l37 lab=ph1}
C {lab_pin.sym} 1060 -280 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1060 -250 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MP11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -310 1220 -350 {lab=ph2}
C {lab_pin.sym} 1220 -350 0 1 {name=l40 lab=ph2}
C {lab_pin.sym} 1220 -280 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l42 lab=vss}
T {; PMOS rails of stages 5 to 9 and of the stages above the output, into vss} 220 -420 0 0 0.2 0.2 {}

N -760 200 -420 200 {lab=gout}
N -420 200 -260 200 {lab=gout}
N -260 200 -100 200 {lab=gout}
N -100 200 60 200 {lab=gout}
N 60 200 220 200 {lab=gout}
N 220 200 380 200 {lab=gout}
N 380 200 1020 200 {lab=gout}
N 1020 200 1180 200 {lab=gout}
N -420 280 -420 200 {lab=gout}
N -260 280 -260 200 {lab=gout}
N -100 280 -100 200 {lab=gout}
N 60 280 60 200 {lab=gout}
N 220 280 220 200 {lab=gout}
N 380 280 380 200 {lab=gout}
N 1020 280 1020 200 {lab=gout}
N 1180 280 1180 200 {lab=gout}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 280 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 250 0 1 {name=l43 lab=vout}
C {lab_pin.sym} -380 280 0 1 {name=l44 lab=vout}
N -380 310 -380 350 {lab=n1}
C {lab_pin.sym} -380 350 0 1 {name=l45 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 280 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 250 0 1 {name=l46 lab=vout}
C {lab_pin.sym} -220 280 0 1 {name=l47 lab=vout}
N -220 310 -220 350 {lab=n2}
C {lab_pin.sym} -220 350 0 1 {name=l48 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 280 0 0 {name=MN3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 250 0 1 {name=l49 lab=vout}
C {lab_pin.sym} -60 280 0 1 {name=l50 lab=vout}
N -60 310 -60 350 {lab=n3}
C {lab_pin.sym} -60 350 0 1 {name=l51 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 280 0 0 {name=MN4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 250 0 1 {name=l52 lab=vout}
C {lab_pin.sym} 100 280 0 1 {name=l53 lab=vout}
N 100 310 100 350 {lab=n4}
C {lab_pin.sym} 100 350 0 1 {name=l54 lab=n4}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 280 0 0 {name=MN5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 1 {name=l55 lab=vout}
C {lab_pin.sym} 260 280 0 1 {name=l56 lab=vout}
N 260 310 260 350 {lab=n5}
C {lab_pin.sym} 260 350 0 1 {name=l57 lab=n5}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=MN6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l58 lab=vout}
C {lab_pin.sym} 420 280 0 1 {name=l59 lab=vout}
N 420 310 420 350 {lab=n6}
C {lab_pin.sym} 420 350 0 1 {name=l60 lab=n6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 280 0 0 {name=MN10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l61 lab=vout}
C {lab_pin.sym} 1060 280 0 1 {name=l62 lab=vout}
N 1060 310 1060 350 {lab=nl1}
C {lab_pin.sym} 1060 350 0 1 {name=l63 lab=nl1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 280 0 0 {name=MN11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l64 lab=vout}
C {lab_pin.sym} 1220 280 0 1 {name=l65 lab=vout}
N 1220 310 1220 350 {lab=nl2}
C {lab_pin.sym} 1220 350 0 1 {name=l66 lab=nl2}
T {; NMOS rails of stages 1 to 6 and of the stages below ground, from vout} -420 400 0 0 0.2 0.2 {}

N -1060 800 -720 800 {lab=gbot}
N -720 800 -420 800 {lab=gbot}
N -420 800 -260 800 {lab=gbot}
N -260 800 -100 800 {lab=gbot}
N -100 800 60 800 {lab=gbot}
N -720 720 -720 800 {lab=gbot}
N -420 720 -420 800 {lab=gbot}
N -260 720 -260 800 {lab=gbot}
N -100 720 -100 800 {lab=gbot}
N 60 720 60 800 {lab=gbot}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 720 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 690 -380 650 {lab=p1}
C {lab_pin.sym} -380 650 0 1 {name=l67 lab=p1}
C {lab_pin.sym} -380 720 0 1 {name=l68 lab=vbot}
C {lab_pin.sym} -380 750 0 1 {name=l69 lab=vbot}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 720 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 690 -220 650 {lab=p2}
C {lab_pin.sym} -220 650 0 1 {name=l70 lab=p2}
C {lab_pin.sym} -220 720 0 1 {name=l71 lab=vbot}
C {lab_pin.sym} -220 750 0 1 {name=l72 lab=vbot}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 720 0 0 {name=MP3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -60 690 -60 650 {lab=p3}
C {lab_pin.sym} -60 650 0 1 {name=l73 lab=p3}
C {lab_pin.sym} -60 720 0 1 {name=l74 lab=vbot}
C {lab_pin.sym} -60 750 0 1 {name=l75 lab=vbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 720 0 0 {name=MP4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 690 100 650 {lab=p4}
C {lab_pin.sym} 100 650 0 1 {name=l76 lab=p4}
C {lab_pin.sym} 100 720 0 1 {name=l77 lab=vbot}
C {lab_pin.sym} 100 750 0 1 {name=l78 lab=vbot}
T {; PMOS rails of stages 1 to 4, into vbot} -420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 320 720 0 0 {name=D1 model=isolbox l=10e-6 w=20e-6 spiceprefix=X}
C {lab_pin.sym} 320 660 0 1 {name=l79 lab=vbot}
C {lab_pin.sym} 320 720 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l81 lab=vss}
T {; isolbox: the vbot devices MR2, MR5 and MP1 to MP4
sit in their own p-well at vbot, its n-well ring at vss} 400 700 0 0 0.2 0.2 {}
