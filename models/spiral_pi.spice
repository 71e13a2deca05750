* ----------------------------------------------------------------------------
* spiral_pi.spice  Pi equivalent of the matching spiral
* ----------------------------------------------------------------------------
* Bench model only, never drawn. Values from Yamaguchi et al., Equivalent
* circuit analysis of RF integrated inductors with/without ferromagnetic
* material, Section 2 (air-core spiral).

.subckt spiral_pi p1 p2 gnd

* series branch
ls    p1    mid   7.1n
rs    mid   p2    6.3
cs    p1    p2    0.014p

* substrate legs
cox1  p1    sub1  0.15p
rsub1 sub1  gnd   2.0k
cox2  p2    sub2  0.09p
rsub2 sub2  gnd   2.7k

.ends spiral_pi
