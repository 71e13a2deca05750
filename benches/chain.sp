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
* Switch open, stage nodes at their tt share of the storage and the gates at
* their bias rails, as in the rect bench.
.ic v(vstore)={vpre}  v(pg)=0  v(xtop.xmon.pgb)={vpre}
.ic v(xtop.xrect.n1)={0.171*vpre}  v(xtop.xrect.n2)={0.321*vpre}  v(xtop.xrect.n3)={0.461*vpre}
.ic v(xtop.xrect.n4)={0.598*vpre}  v(xtop.xrect.n5)={0.732*vpre}  v(xtop.xrect.n6)={0.863*vpre}
.ic v(xtop.xrect.nneg)={-0.25*vpre}  v(xtop.xrect.npos)={1.25*vpre}
.ic v(xtop.xrect.xgen_lo.gn1)=0             v(xtop.xrect.xgen_lo.gn2)=0             v(xtop.xrect.xgen_lo.a)={-0.125*vpre}
.ic v(xtop.xrect.xgen_lo.gp1)={-0.25*vpre}  v(xtop.xrect.xgen_lo.gp2)={-0.25*vpre}  v(xtop.xrect.xgen_lo.b)={-0.125*vpre}
.ic v(xtop.xrect.xgen_hi.gn1)={1.25*vpre}   v(xtop.xrect.xgen_hi.gn2)={1.25*vpre}   v(xtop.xrect.xgen_hi.a)={1.125*vpre}
.ic v(xtop.xrect.xgen_hi.gp1)={vpre}        v(xtop.xrect.xgen_hi.gp2)={vpre}        v(xtop.xrect.xgen_hi.b)={1.125*vpre}
.ic v(xtop.xrect.x1.gn1)={0.321*vpre}       v(xtop.xrect.x1.gn2)={0.321*vpre}       v(xtop.xrect.x1.a)={0.086*vpre}
.ic v(xtop.xrect.x1.gp1)={-0.25*vpre}       v(xtop.xrect.x1.gp2)={-0.25*vpre}       v(xtop.xrect.x1.b)={0.086*vpre}
.ic v(xtop.xrect.x2.gn1)={0.461*vpre}       v(xtop.xrect.x2.gn2)={0.461*vpre}       v(xtop.xrect.x2.a)={0.246*vpre}
.ic v(xtop.xrect.x2.gp1)=0                  v(xtop.xrect.x2.gp2)=0                  v(xtop.xrect.x2.b)={0.246*vpre}
.ic v(xtop.xrect.x3.gn1)={0.598*vpre}       v(xtop.xrect.x3.gn2)={0.598*vpre}       v(xtop.xrect.x3.a)={0.391*vpre}
.ic v(xtop.xrect.x3.gp1)={0.171*vpre}       v(xtop.xrect.x3.gp2)={0.171*vpre}       v(xtop.xrect.x3.b)={0.391*vpre}
.ic v(xtop.xrect.x4.gn1)={0.732*vpre}       v(xtop.xrect.x4.gn2)={0.732*vpre}       v(xtop.xrect.x4.a)={0.529*vpre}
.ic v(xtop.xrect.x4.gp1)={0.321*vpre}       v(xtop.xrect.x4.gp2)={0.321*vpre}       v(xtop.xrect.x4.b)={0.529*vpre}
.ic v(xtop.xrect.x5.gn1)={0.863*vpre}       v(xtop.xrect.x5.gn2)={0.863*vpre}       v(xtop.xrect.x5.a)={0.665*vpre}
.ic v(xtop.xrect.x5.gp1)={0.461*vpre}       v(xtop.xrect.x5.gp2)={0.461*vpre}       v(xtop.xrect.x5.b)={0.665*vpre}
.ic v(xtop.xrect.x6.gn1)={vpre}             v(xtop.xrect.x6.gn2)={vpre}             v(xtop.xrect.x6.a)={0.797*vpre}
.ic v(xtop.xrect.x6.gp1)={0.598*vpre}       v(xtop.xrect.x6.gp2)={0.598*vpre}       v(xtop.xrect.x6.b)={0.797*vpre}
.ic v(xtop.xrect.x7.gn1)={1.25*vpre}        v(xtop.xrect.x7.gn2)={1.25*vpre}        v(xtop.xrect.x7.a)={0.931*vpre}
.ic v(xtop.xrect.x7.gp1)={0.732*vpre}       v(xtop.xrect.x7.gp2)={0.732*vpre}       v(xtop.xrect.x7.b)={0.931*vpre}

.options method=gear reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------- threshold
* Rail from 0 to 1.3 V in 1 ms with the RF off.
save v(vstore) v(pg)
tran 100n 1.1m 0 1u
let pg_half = v(pg) - 0.5*v(vstore)
meas tran t_rise_s when pg_half=0 rise=1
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
tran 5p 2u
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
