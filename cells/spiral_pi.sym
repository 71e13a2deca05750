v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist spiral_pi"
template="name=L1
spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 10 0 30 0 {}
A 4 0 -22.5 7.5 270 180 {}
A 4 0 -7.5 7.5 270 180 {}
A 4 0 7.5 7.5 270 180 {}
A 4 0 22.5 7.5 270 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=p1 dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=p2 dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=gnd dir=inout}
T {@name} 15 -35 0 0 0.2 0.2 {}
T {spiral_pi} 15 10 0 0 0.2 0.2 {}
