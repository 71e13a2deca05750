ramp_slow: monitor on a 1 ms rail ramp up and down
* ----------------------------------------------------------------------------
* ramp_slow.sp  Thresholds and switch count on a 1 ms ramp
* ----------------------------------------------------------------------------
.include ../cells/monitor.spice

* rail
vsrc  src     0  pwl(0 0 1m 1.3 2m 0)
rsrc  src     vstore  100

* monitor and load
xmon  vstore  pg  vload  0  monitor
cl    vload   0  0.5p
rl    vload   0  1meg

* The step is capped at 0.5 us, which moves no threshold by more than
* 0.06 mV against a 50 ns cap in the 93 runs of the rows. With the
* configuration's reltol of 1e-4 two mismatch samples (tt 4 with a 0.2 us
* cap, ff_hot 13 with 0.5 us) stopped with a time step too small in an
* isolbox diode of vref at a switch edge; 1e-5 carries both, and the 93
* runs take a tenth of the processor time of the 50 ns cap.
.options method=gear reltol=1e-5

.control
set num_threads=1
save v(vstore) v(vload)
tran 0.2u 2m 0 500n

* switch events
* Below 50 mV of rail both vload and vstore/2 sit near zero, so crossings
* there are noise and are not counted.
let half  = v(vload) - 0.5*v(vstore)
let up    = half gt 0
let live  = v(vstore) gt 0.05
let n     = length(up)
let now   = up[1,n-1]
let was   = up[0,n-2]
let valid = live[1,n-1]
let rises = (now gt was)*valid
let falls = (was gt now)*valid
let closings = floor(mean(rises)*length(rises) + 0.5)
let openings = floor(mean(falls)*length(falls) + 0.5)
echo "closings = $&closings"
echo "openings = $&openings"

* thresholds
* With no event a figure is printed as 0, which every row rejects.
let vclose_v = 0
let vopen_v  = 0
let vhyst_v  = 0
meas tran t_live_s when v(vstore)=0.05 rise=1
if closings > 0
  meas tran t_close_s when half=0 rise=1 from=$&t_live_s
  meas tran vstore_close_v find v(vstore) at=$&t_close_s
  let vclose_v = vstore_close_v
end
if openings > 0
  meas tran t_open_s when half=0 fall=last
  meas tran vstore_open_v find v(vstore) at=$&t_open_s
  let vopen_v = vstore_open_v
end
if closings > 0 & openings > 0
  let vhyst_v = vclose_v - vopen_v
end
echo "vclose_v = $&vclose_v"
echo "vrise_v = $&vclose_v"
echo "vhyst_v = $&vhyst_v"
.endc
.end
