spiral_sp  two-port S-parameters of the spiral model
* ----------------------------------------------------------------------------
* spiral_sp.sp  S-parameter sweep of the spiral pi model
* ----------------------------------------------------------------------------
* Run from a folder under build/, which receives spiral.s2p. The include is
* resolved from this file's own folder.
.include ../models/spiral_pi.spice

* ---------------------------------------------------------------- ports
vport1  p1      0       dc 0 ac 1 portnum 1 z0 50
vport2  p2      0       dc 0 ac 1 portnum 2 z0 50

* ---------------------------------------------------------------- spiral
xspiral p1      p2      0       spiral_pi

* wrs2p takes its reference impedance from Rbase
.csparam Rbase=50

* ---------------------------------------------------------------- sweep
* 20 MHz steps up to 40 GHz, past both self-resonances (near 16 GHz), with
* 2 GHz on the grid
.control
set num_threads=1
sp lin 2000 20meg 40g
wrs2p spiral.s2p
.endc

.end
