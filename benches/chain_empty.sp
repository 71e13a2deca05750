ALETH whole circuit charging an empty storage on RF
* ----------------------------------------------------------------------------
* chain_empty.sp  Whole circuit from an empty storage to the closing
* ----------------------------------------------------------------------------
.include ../cells/aleth_top.spice

.param pin_dbm  = -10
.param vrf_pk   = {sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
.param ncycles  = 240000
.param nafter   = 4000
.param nlap     = 20000
.param gates    = 0
.param vstart   = 0
.csparam tstop  = {ncycles / 2e9}
.csparam tafter = {nafter / 2e9}
.csparam tlap   = {nlap / 2e9}
.csparam start  = {vstart}

* ---------------------------------------------------------------- source
vrf     rfsrc   0       sin(0 {vrf_pk} 2g)
rrf     rfsrc   rf_in   50

* ---------------------------------------------------------------- storage and load
cstore  vstore  0       20p
cload   vload   0       0.5p
rload   vload   0       1meg

xtop    rf_in   vstore  pg      vload   0       aleth_top

* ---------------------------------------------------------------- start
* The storage starts at vstart and the stage nodes at their shares of it,
* and the monitor and the rest of the core at their operating point there.
* With gates = 0 the pump tiles beyond the ends of the stack start at those
* ends, and with gates = 1 at the steps that the rect bench presets at
* this power.
.param preset_vout={vstart} preset_vrf={gates*vrf_pk}
.ic v(vstore)={vstart}  v(pg)=0  v(xtop.xmon.pgb)={vstart}
.include stack_preset.inc
.include rect_preset.inc

* Trapezoidal integration at a 20 ps step, as in the chain bench. Output
* is kept on a 1 ns grid, because a run of 10^5 RF cycles would otherwise
* hold gigabytes of points.
.options method=trap reltol=1e-4 interp

.control
set num_threads=1

* ---------------------------------------------------------------- charge-up
* The run pauses every nlap RF cycles to print its progress, and stops
* nafter RF cycles after the load rail passes 1.0 V, which follows the
* closing, or after ncycles.
save v(vstore) v(pg) v(vload)
let tnext  = tlap
let closed = 0
let done   = 0
stop when time > $&tnext
stop when v(vload) > 1.0
tran 1n $&tstop 0 20p
while done < 1
  let count = length(time)
  let tnow  = time[count-1]
  let vlast = v(vstore)
  let llast = v(vload)
  let vnow  = vlast[count-1]
  let lnow  = llast[count-1]
  echo "progress at $&tnow s: vstore $&vnow V, vload $&lnow V"
  if lnow > 1.0
    let closed = 1
    let done   = 1
  else
    if tnow > tstop - 1n
      let done = 1
    else
      delete all
      let tnext = tnext + tlap
      stop when time > $&tnext
      stop when v(vload) > 1.0
      resume
    end
  end
end
if closed > 0
  delete all
  let tmore = tnow + tafter
  stop when time > $&tmore
  resume
end

* ---------------------------------------------------------------- events
* Below 50 mV of rail pg, vload and half the rail all sit near zero, so a
* crossing there is not counted.
let pg_half   = v(pg) - 0.5*v(vstore)
let load_half = v(vload) - 0.5*v(vstore)
let t_live_s = 0
if start < 0.05
  meas tran t_live_s when v(vstore)=0.05 rise=1
end
meas tran t_pg_s    when pg_half=0   rise=1 from=$&t_live_s
meas tran t_close_s when load_half=0 rise=1 from=$&t_live_s
meas tran vstore_pg_v    find v(vstore) at=$&t_pg_s
meas tran vstore_close_v find v(vstore) at=$&t_close_s
meas tran vstore_peak_v  max  v(vstore)

let up       = load_half gt 0
let live     = v(vstore) gt 0.05
let count    = length(up)
let rises    = (up[1,count-1] gt up[0,count-2])*live[1,count-1]
let closings = floor(mean(rises)*length(rises) + 0.5)
let count    = length(time)
let t_pg_us    = t_pg_s*1e6
let t_close_us = t_close_s*1e6
let t_end_us   = time[count-1]*1e6
echo "t_pg_us = $&t_pg_us"
echo "t_close_us = $&t_close_us"
echo "closings = $&closings"
echo "vstore_pg_v = $&vstore_pg_v"
echo "vstore_close_v = $&vstore_close_v"
echo "vstore_peak_v = $&vstore_peak_v"
echo "t_end_us = $&t_end_us"
.endc

.end
