* ----------------------------------------------------------------------------
* spiral_second.spice  Smaller spiral for the extraction tests
* ----------------------------------------------------------------------------
* Same subcircuit name as the specification's spiral, so the S-parameter
* bench takes it in its place. Every value differs from that spiral, and the
* legs are more unequal.

.subckt spiral_pi p1 p2 gnd

* series branch
ls    p1    mid   3.2n
rs    mid   p2    4.1
cs    p1    p2    0.02p

* substrate legs
cox1  p1    sub1  0.2p
rsub1 sub1  gnd   1.2k
cox2  p2    sub2  0.07p
rsub2 sub2  gnd   3.5k

.ends spiral_pi
