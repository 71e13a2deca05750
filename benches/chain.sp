ALETH whole circuit closing the load switch on RF
* ----------------------------------------------------------------------------
* chain.sp  Whole circuit from a storage preset below threshold
* ----------------------------------------------------------------------------
.include ../cells/aleth_top.spice

.param pin_dbm = -10
.param rf_on   = 0
.param vpre    = 0
.param rhold   = 100
.param vhold0  = 0
.param vhold1  = 1.3
.param thold   = 1m
.param vrf_pk  = {rf_on * sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* ---------------------------------------------------------------- source
vrf     rfsrc   0       sin(0 {vrf_pk} 2g)
rrf     rfsrc   rf_in   50

* ---------------------------------------------------------------- storage
* The bench holds the storage through rhold. It ramps the rail for the
* threshold, holds the preset with the RF off, and lets go with the RF on.
cstore  vstore  0       20p
vhold   hsrc    0       pwl(0 {vhold0} {thold} {vhold1} 10m {vhold1})
rhold   hsrc    vstore  {rhold}

* ---------------------------------------------------------------- load
cload   vload   0       0.5p
rload   vload   0       1meg

xtop    rf_in   vstore  pg      vload   0       aleth_top

* ---------------------------------------------------------------- presets
* Switch open, storage at the preset and every stage node at its share of
* it. The rest of the rectifier and the monitor start at their operating
* point there with the RF off.
.param preset_vout={vpre}
.ic v(vstore)={vpre}  v(pg)=0  v(xtop.xmon.pgb)={vpre}
.include stack_preset.inc

* Trapezoidal integration, as in the rect bench. At tt the RF-on run at a
* 20 ps step gave power-good and the closing within 0.45% of a 10 ps
* step, in two thirds of its processor time (README section 4).
.options method=trap reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------- threshold
* Rail from 0 to 1.3 V in 1 ms with the RF off. Below 50 mV of rail pg and
* half the rail both sit near zero, so a crossing there is not counted.
save v(vstore) v(pg)
tran 100n 1.1m 0 0.2u
let pg_half = v(pg) - 0.5*v(vstore)
let t_rise_s = 0
meas tran t_live_s when v(vstore)=0.05 rise=1
meas tran t_rise_s when pg_half=0 rise=1 from=$&t_live_s
if t_rise_s > 0
  meas tran vrise_v find v(vstore) at=t_rise_s
else
  let vrise_v = 0
end
let preset = vrise_v - 0.03
echo "vrise_v = $&vrise_v"

* ---------------------------------------------------------------- rf on
alterparam vpre   = $&preset
alterparam rf_on  = 1
alterparam rhold  = 1e15
alterparam vhold0 = $&preset
alterparam vhold1 = $&preset
reset
save v(vstore) v(pg) v(vload)
tran 20p 2u
let pg_half   = v(pg) - 0.5*v(vstore)
let load_half = v(vload) - 0.5*v(vstore)
let t_pg_s    = 1
let t_close_s = 1
meas tran t_pg_s    when pg_half=0   rise=1
meas tran t_close_s when load_half=0 rise=1
meas tran vstore_peak_v max v(vstore)
let up       = load_half gt 0
let count    = length(up)
let rises    = up[1,count-1] gt up[0,count-2]
let closings = floor(mean(rises)*length(rises) + 0.5)
let t_pg_us    = t_pg_s*1e6
let t_close_us = t_close_s*1e6
echo "t_pg_us = $&t_pg_us"
echo "t_close_us = $&t_close_us"
echo "closings = $&closings"
echo "vstore_peak_v = $&vstore_peak_v"

* ---------------------------------------------------------------- rf off
* Same preset with the storage held, so only the monitor can close.
alterparam rf_on = 0
alterparam rhold = 100
reset
save v(vstore) v(vload)
tran 10n 2u
let load_half = v(vload) - 0.5*v(vstore)
let up        = load_half gt 0
let count     = length(up)
let rises     = up[1,count-1] gt up[0,count-2]
let closings_rf_off = floor(mean(rises)*length(rises) + 0.5)
echo "closings_rf_off = $&closings_rf_off"
.endc

.end
