* ----------------------------------------------------------------------------
* rect_core.spice  Nine-stage CCDD rectifier
* ----------------------------------------------------------------------------
* The ground port is named vss because ngspice joins every node named gnd to
* node 0, which would hide the port from the benches that meter it.
.subckt rect_core rfp rfn vout vss

* stack
x1       rfp rfn vss   n1    vss  ccdd_stage
x2       rfp rfn n1    n2    vss  ccdd_stage
x3       rfp rfn n2    n3    vss  ccdd_stage
x4       rfp rfn n3    n4    vss  ccdd_stage
x5       rfp rfn n4    n5    vss  ccdd_stage
x6       rfp rfn n5    n6    vss  ccdd_stage
x7       rfp rfn n6    n7    vss  ccdd_stage
x8       rfp rfn n7    n8    vss  ccdd_stage
x9       rfp rfn n8    vout  vss  ccdd_stage

.ends rect_core
