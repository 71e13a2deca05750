ramp_fast: monitor on a 10 us rail ramp and a 1 ms fall
* ----------------------------------------------------------------------------
* ramp_fast.sp  Switch count on a 10 us rise and a 1 ms fall
* ----------------------------------------------------------------------------
.include ../cells/monitor.spice

* rail
vsrc  src     0  pwl(0 0 10u 1.3 210u 1.3 1.21m 0)
rsrc  src     vstore  100

* monitor and load
xmon  vstore  pg  vload  0  monitor
cl    vload   0  0.5p
rl    vload   0  1meg

.control
set num_threads=1
save v(vstore) v(vload)
tran 0.1u 1.21m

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

* first closing
* With no closing vclose_v is printed as 0, which the row rejects.
let vclose_v = 0
meas tran t_live_s when v(vstore)=0.05 rise=1
if closings > 0
  meas tran t_close_s when half=0 rise=1 from=$&t_live_s
  meas tran vstore_close_v find v(vstore) at=$&t_close_s
  let vclose_v = vstore_close_v
end
echo "vclose_v = $&vclose_v"
.endc
.end
