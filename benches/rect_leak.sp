rect_leak  rectifier drain on the held output after the RF stops
* ----------------------------------------------------------------------------
* rect_leak.sp  Current drawn from the held output after the RF stops
* ----------------------------------------------------------------------------
.param pin_dbm=-10
.param pdbm={pin_dbm}
.param vsrc={sqrt(8*50*1e-3*pwr(10, pdbm/10))}

* ---------------------------------------------------------------- source
* Full drive for 400 RF cycles from the preset, then a raised-cosine edge of
* 4 cycles down to zero. No ngspice source stops a sine, so the burst is a
* behavioural source of time. It sets no breakpoints: the error control
* takes the step under the RF, and the step grows after the edge.
.param ton=200n tedge=2n
.csparam ton={ton} tedge={tedge}
brf     src     0       v = {vsrc}*sin(2*pi*2e9*time)*(time < {ton} ? 1 :
+                           (time < {ton + tedge} ? 0.5*(1 + cos(pi*(time - {ton})/{tedge})) : 0))
rsrc    src     rf_in   50

* ---------------------------------------------------------------- circuit
* The core sits at xtop.xrect, as in the rect bench, so both share one
* preset.
.subckt rect_front rf_in vout vss
xmatch  rf_in   rfp     rfn     0       match
xrect   rfp     rfn     vout    vss     rect_core
.ends rect_front

xtop    rf_in   vout    0       rect_front

* ---------------------------------------------------------------- load
vhold   vout    0       {vdd}
chold   vout    0       2p

* ---------------------------------------------------------------- presets
.param preset_vout={vdd} preset_vrf={vsrc}
.include stack_preset.inc
.include rect_preset.inc

* Trapezoidal integration, as in the rect bench. At tt the drain read
* within 0.05% of a burst on a PWL grid of 10 ps breakpoints, in a fifth of
* its processor time (README section 4).
.options method=trap reltol=1e-4

.control
set num_threads=1
save vhold#branch

let period  = 0.5n
let toff    = ton + tedge

* ---------------------------------------------------------------- run
* The drain falls from microamperes over tens of microseconds, so the row
* reads the last microsecond, 5 us after the RF stops.
let tstop   = toff + 6u
let tmax    = 10n
tran 1n $&tstop 0 $&tmax

* ---------------------------------------------------------------- figures
* A failed measure keeps its old value, so every one starts at zero and a
* figure built on a zero or on a short run prints as failed.
let ion     = 0
let ileak1  = 0
let ileak   = 0
let tend    = time[length(time) - 1]
let tonlast = ton - 40*period
let t1from  = toff + 0.95u
let t1to    = toff + 1.05u
let tlfrom  = toff + 5u
meas tran ion    avg vhold#branch     from=$&tonlast to=$&ton
meas tran ileak1 avg vhold#branch     from=$&t1from  to=$&t1to
meas tran ileak  avg vhold#branch     from=$&tlfrom  to=$&tstop

let done    = tend ge (tstop - tmax)

if done and (ion ne 0)
  let ion_ua = ion*1e6
  echo "ion_ua = $&ion_ua"
else
  echo "ion_ua = failed"
end

* Drain counts positive, against the output current
if done and (ileak1 ne 0)
  let ileak_1us_na = -ileak1*1e9
  echo "ileak_1us_na = $&ileak_1us_na"
else
  echo "ileak_1us_na = failed"
end
if done and (ileak ne 0)
  let ileak_na = -ileak*1e9
  echo "ileak_na = $&ileak_na"
else
  echo "ileak_na = failed"
end
.endc
.end
