ramp_reclose: monitor rail turning back up just after the switch opens
* ----------------------------------------------------------------------------
* ramp_reclose.sp  Second closing 2 us after an opening
* ----------------------------------------------------------------------------
.include ../cells/monitor.spice

.param tturn = 1.2m
.param vturn = {1.3 - (tturn - 200u)*1.3k}

* rail: up, hold, down at 1.3 V/ms, back up at 1.3 V/ms from tturn
* The rail turns back at the slow ramp's rate, so the second closing reads
* the threshold and not the comparator delay.
vsrc  src     0  pwl(0 0 100u 1.3 200u 1.3 {tturn} {vturn} {tturn + (1.3 - vturn)/1.3k} 1.3)
rsrc  src     vstore  100

* monitor and load
xmon  vstore  pg  vload  0  monitor
cl    vload   0  0.5p
rl    vload   0  1meg

.control
set num_threads=1

* opening on the falling rail
* Without a first closing and opening there is no turn to make, and every
* figure is printed as 0, which the rows reject.
save v(vstore) v(vload)
tran 0.2u 1.2m
let half  = v(vload) - 0.5*v(vstore)
let up    = half gt 0
let live  = v(vstore) gt 0.05
let n     = length(up)
let rises = (up[1,n-1] gt up[0,n-2])*live[1,n-1]
let falls = (up[0,n-2] gt up[1,n-1])*live[1,n-1]
let first_closings = floor(mean(rises)*length(rises) + 0.5)
let first_openings = floor(mean(falls)*length(falls) + 0.5)
let closings   = first_closings
let vgap_v     = 0
let vreclose_v = 0
if first_closings > 0 & first_openings > 0
  meas tran t_live_s when v(vstore)=0.05 rise=1
  meas tran t_first_s when half=0 rise=1 from=$&t_live_s
  meas tran t_open_s when half=0 fall=1 from=$&t_first_s
  let t_back_s = t_open_s + 2u
  let t_stop_s = t_back_s + 320u
  set tback = "$&t_back_s"
  set tstop = "$&t_stop_s"

  * rail turned back 2 us after the opening
  alterparam tturn = $tback
  reset
  save v(vstore) v(vload) v(xmon.tap) v(xmon.vref)
  tran 0.2u $tstop

  * gap of the tap below vref at the turn, referred to the rail
  meas tran tap_back_v find v(xmon.tap) at=$tback
  meas tran vref_back_v find v(xmon.vref) at=$tback
  meas tran rail_back_v find v(vstore) at=$tback
  let vgap_v = rail_back_v*(vref_back_v - tap_back_v)/tap_back_v

  * Below 50 mV of rail both vload and vstore/2 sit near zero, so crossings
  * there are noise and are not counted.
  let half  = v(vload) - 0.5*v(vstore)
  let up    = half gt 0
  let live  = v(vstore) gt 0.05
  let n     = length(up)
  let rises = (up[1,n-1] gt up[0,n-2])*live[1,n-1]
  let closings = floor(mean(rises)*length(rises) + 0.5)
  if closings > 1
    meas tran t_reclose_s when half=0 rise=1 from=$tback
    meas tran vstore_reclose_v find v(vstore) at=$&t_reclose_s
    let vreclose_v = vstore_reclose_v
  end
end
echo "vgap_v = $&vgap_v"
echo "closings = $&closings"
echo "vreclose_v = $&vreclose_v"
.endc
.end
