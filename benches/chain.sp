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
.param vrf_pk  = {rf_on * sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}

* rf source
vrf     rfsrc   0       sin(0 {vrf_pk} 2g)
rrf     rfsrc   rf_in   50

* storage and its bench hold
cstore  vstore  0       20p
vhold   hsrc    0       pwl(0 {vhold0} {thold} {vhold1} 10m {vhold1})
rhold   hsrc    vstore  {rhold}

* load rail
cload   vload   0       0.5p
rload   vload   0       1meg

xtop    rf_in   vstore  pg      vload   0       aleth_top

* preset: storage below threshold, switch open, stages at their share
.ic v(vstore)={vpre} v(pg)=0 v(xtop.xmon.pgb)={vpre}
+   v(xtop.xrect.n1)={vpre*1/7} v(xtop.xrect.n2)={vpre*2/7} v(xtop.xrect.n3)={vpre*3/7}
+   v(xtop.xrect.n4)={vpre*4/7} v(xtop.xrect.n5)={vpre*5/7} v(xtop.xrect.n6)={vpre*6/7}

.control
set num_threads=1
save v(vstore) v(pg) v(vload)

* threshold on the 1 ms ramp, rf off
tran 100n 1.1m
let pg_half = v(pg) - 0.5*v(vstore)
meas tran t_rise_s when pg_half=0 rise=1
meas tran vrise_v find v(vstore) at=t_rise_s
let preset = vrise_v - 0.03

* rf on from the preset
alterparam vpre   = $&preset
alterparam rf_on  = 1
alterparam rhold  = 1e15
alterparam vhold0 = $&preset
alterparam vhold1 = $&preset
reset
save v(vstore) v(pg) v(vload)
tran 2p 2u 0 2p
let pg_half   = v(pg) - 0.5*v(vstore)
let load_half = v(vload) - 0.5*v(vstore)
meas tran t_pg_s when pg_half=0 rise=1
meas tran t_close_s when load_half=0 rise=1
meas tran vstore_peak_v max v(vstore)
let up      = load_half gt 0
let count   = length(up)
let rises   = up[1,count-1] gt up[0,count-2]
let closings = floor(mean(rises)*length(rises) + 0.5)
let t_pg_us    = t_pg_s*1e6
let t_close_us = t_close_s*1e6
print t_pg_us t_close_us closings

* same preset, rf off, storage held
alterparam rf_on  = 0
alterparam rhold  = 100
reset
save v(vstore) v(pg) v(vload)
tran 10n 2u
let load_half = v(vload) - 0.5*v(vstore)
let up      = load_half gt 0
let count   = length(up)
let rises   = up[1,count-1] gt up[0,count-2]
let closings_rf_off = floor(mean(rises)*length(rises) + 0.5)
print closings_rf_off
.endc

.end
