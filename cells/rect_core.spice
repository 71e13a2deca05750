* ----------------------------------------------------------------------------
* rect_core.spice  Nine-stage CCDD rectifier with threshold-following rails
* ----------------------------------------------------------------------------
* The ground port is named vss because ngspice joins every node named gnd to
* node 0, which would hide the port from the benches that meter it.
.subckt rect_core rfp rfn vout vss

* stack
x1       rfp rfn vss   n1    nb1   pb1   vss  nb2   ccdd_stage_lo
x2       rfp rfn n1    n2    nb2   pb2   vss  nb3   ccdd_stage_lo
x3       rfp rfn n2    n3    nb3   pb3   vss  nb4   ccdd_stage_lo
x4       rfp rfn n3    n4    nb4   pb4   vss  nb5   ccdd_stage_lo
x5       rfp rfn n4    n5    nb5   pb5   vss        ccdd_stage
x6       rfp rfn n5    n6    nb6   pb6   vss        ccdd_stage
x7       rfp rfn n6    n7    nb7   pb7   vss  pb6   ccdd_stage_hi
x8       rfp rfn n7    n8    nb8   pb8   vss  pb7   ccdd_stage_hi
x9       rfp rfn n8    vout  nb9   pb9   vss  pb8   ccdd_stage_hi

* above the output
xe1      rfp rfn vout  e1    pb9   pe1   vss        ccdd_ext_hi
xe2      rfp rfn e1    e2    pe1   pe2   vss        ccdd_ext_hi

* below ground
xf1      rfp rfn f1    vss   nf1   nb1   vss        ccdd_ext_lo
xf2      rfp rfn f2    f1    nf2   nf1   vss        ccdd_ext_lo

* bias
xbias    e2   vout vss f2
+        nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9
+        pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9
+        nf1 nf2 pe1 pe2
+        rect_bias

.ends rect_core
