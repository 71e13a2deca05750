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
* Switch open, stage nodes at equal shares of the storage, and the replica
* rails, gates and coupling nodes at their steady offsets, as in the rect
* bench. The monitor starts from its operating point at the preset.
.param vstage={vpre/9}
.param vnb={1.28*vrf_pk} vpb={1.24*vrf_pk} vmid={0.15*vrf_pk} vua={0.67*vrf_pk} vla={0.52*vrf_pk}

.ic v(vstore)={vpre}  v(pg)=0  v(xtop.xmon.pgb)={vpre}
.ic v(xtop.xrect.n1)={1*vstage}
.ic v(xtop.xrect.n2)={2*vstage}
.ic v(xtop.xrect.n3)={3*vstage}
.ic v(xtop.xrect.n4)={4*vstage}
.ic v(xtop.xrect.n5)={5*vstage}
.ic v(xtop.xrect.n6)={6*vstage}
.ic v(xtop.xrect.n7)={7*vstage}
.ic v(xtop.xrect.n8)={8*vstage}

.ic v(xtop.xrect.x1.nbias)={0+vnb}  v(xtop.xrect.x1.gn1)={0+vnb}  v(xtop.xrect.x1.gn2)={0+vnb}  v(xtop.xrect.x1.ua)={0+vua}  v(xtop.xrect.x1.ub)={0+vua}
.ic v(xtop.xrect.x1.pbias)={1*vstage-vpb}  v(xtop.xrect.x1.gp1)={1*vstage-vpb}  v(xtop.xrect.x1.gp2)={1*vstage-vpb}  v(xtop.xrect.x1.la)={1*vstage-vla}  v(xtop.xrect.x1.lb)={1*vstage-vla}
.ic v(xtop.xrect.x1.a)={0.5*vstage+vmid}  v(xtop.xrect.x1.b)={0.5*vstage+vmid}
.ic v(xtop.xrect.x2.nbias)={1*vstage+vnb}  v(xtop.xrect.x2.gn1)={1*vstage+vnb}  v(xtop.xrect.x2.gn2)={1*vstage+vnb}  v(xtop.xrect.x2.ua)={1*vstage+vua}  v(xtop.xrect.x2.ub)={1*vstage+vua}
.ic v(xtop.xrect.x2.pbias)={2*vstage-vpb}  v(xtop.xrect.x2.gp1)={2*vstage-vpb}  v(xtop.xrect.x2.gp2)={2*vstage-vpb}  v(xtop.xrect.x2.la)={2*vstage-vla}  v(xtop.xrect.x2.lb)={2*vstage-vla}
.ic v(xtop.xrect.x2.a)={1.5*vstage+vmid}  v(xtop.xrect.x2.b)={1.5*vstage+vmid}
.ic v(xtop.xrect.x3.nbias)={2*vstage+vnb}  v(xtop.xrect.x3.gn1)={2*vstage+vnb}  v(xtop.xrect.x3.gn2)={2*vstage+vnb}  v(xtop.xrect.x3.ua)={2*vstage+vua}  v(xtop.xrect.x3.ub)={2*vstage+vua}
.ic v(xtop.xrect.x3.pbias)={3*vstage-vpb}  v(xtop.xrect.x3.gp1)={3*vstage-vpb}  v(xtop.xrect.x3.gp2)={3*vstage-vpb}  v(xtop.xrect.x3.la)={3*vstage-vla}  v(xtop.xrect.x3.lb)={3*vstage-vla}
.ic v(xtop.xrect.x3.a)={2.5*vstage+vmid}  v(xtop.xrect.x3.b)={2.5*vstage+vmid}
.ic v(xtop.xrect.x4.nbias)={3*vstage+vnb}  v(xtop.xrect.x4.gn1)={3*vstage+vnb}  v(xtop.xrect.x4.gn2)={3*vstage+vnb}  v(xtop.xrect.x4.ua)={3*vstage+vua}  v(xtop.xrect.x4.ub)={3*vstage+vua}
.ic v(xtop.xrect.x4.pbias)={4*vstage-vpb}  v(xtop.xrect.x4.gp1)={4*vstage-vpb}  v(xtop.xrect.x4.gp2)={4*vstage-vpb}  v(xtop.xrect.x4.la)={4*vstage-vla}  v(xtop.xrect.x4.lb)={4*vstage-vla}
.ic v(xtop.xrect.x4.a)={3.5*vstage+vmid}  v(xtop.xrect.x4.b)={3.5*vstage+vmid}
.ic v(xtop.xrect.x5.nbias)={4*vstage+vnb}  v(xtop.xrect.x5.gn1)={4*vstage+vnb}  v(xtop.xrect.x5.gn2)={4*vstage+vnb}  v(xtop.xrect.x5.ua)={4*vstage+vua}  v(xtop.xrect.x5.ub)={4*vstage+vua}
.ic v(xtop.xrect.x5.pbias)={5*vstage-vpb}  v(xtop.xrect.x5.gp1)={5*vstage-vpb}  v(xtop.xrect.x5.gp2)={5*vstage-vpb}  v(xtop.xrect.x5.la)={5*vstage-vla}  v(xtop.xrect.x5.lb)={5*vstage-vla}
.ic v(xtop.xrect.x5.a)={4.5*vstage+vmid}  v(xtop.xrect.x5.b)={4.5*vstage+vmid}
.ic v(xtop.xrect.x6.nbias)={5*vstage+vnb}  v(xtop.xrect.x6.gn1)={5*vstage+vnb}  v(xtop.xrect.x6.gn2)={5*vstage+vnb}  v(xtop.xrect.x6.ua)={5*vstage+vua}  v(xtop.xrect.x6.ub)={5*vstage+vua}
.ic v(xtop.xrect.x6.pbias)={6*vstage-vpb}  v(xtop.xrect.x6.gp1)={6*vstage-vpb}  v(xtop.xrect.x6.gp2)={6*vstage-vpb}  v(xtop.xrect.x6.la)={6*vstage-vla}  v(xtop.xrect.x6.lb)={6*vstage-vla}
.ic v(xtop.xrect.x6.a)={5.5*vstage+vmid}  v(xtop.xrect.x6.b)={5.5*vstage+vmid}
.ic v(xtop.xrect.x7.nbias)={6*vstage+vnb}  v(xtop.xrect.x7.gn1)={6*vstage+vnb}  v(xtop.xrect.x7.gn2)={6*vstage+vnb}  v(xtop.xrect.x7.ua)={6*vstage+vua}  v(xtop.xrect.x7.ub)={6*vstage+vua}
.ic v(xtop.xrect.x7.pbias)={7*vstage-vpb}  v(xtop.xrect.x7.gp1)={7*vstage-vpb}  v(xtop.xrect.x7.gp2)={7*vstage-vpb}  v(xtop.xrect.x7.la)={7*vstage-vla}  v(xtop.xrect.x7.lb)={7*vstage-vla}
.ic v(xtop.xrect.x7.a)={6.5*vstage+vmid}  v(xtop.xrect.x7.b)={6.5*vstage+vmid}
.ic v(xtop.xrect.x8.nbias)={7*vstage+vnb}  v(xtop.xrect.x8.gn1)={7*vstage+vnb}  v(xtop.xrect.x8.gn2)={7*vstage+vnb}  v(xtop.xrect.x8.ua)={7*vstage+vua}  v(xtop.xrect.x8.ub)={7*vstage+vua}
.ic v(xtop.xrect.x8.pbias)={8*vstage-vpb}  v(xtop.xrect.x8.gp1)={8*vstage-vpb}  v(xtop.xrect.x8.gp2)={8*vstage-vpb}  v(xtop.xrect.x8.la)={8*vstage-vla}  v(xtop.xrect.x8.lb)={8*vstage-vla}
.ic v(xtop.xrect.x8.a)={7.5*vstage+vmid}  v(xtop.xrect.x8.b)={7.5*vstage+vmid}
.ic v(xtop.xrect.x9.nbias)={8*vstage+vnb}  v(xtop.xrect.x9.gn1)={8*vstage+vnb}  v(xtop.xrect.x9.gn2)={8*vstage+vnb}  v(xtop.xrect.x9.ua)={8*vstage+vua}  v(xtop.xrect.x9.ub)={8*vstage+vua}
.ic v(xtop.xrect.x9.pbias)={9*vstage-vpb}  v(xtop.xrect.x9.gp1)={9*vstage-vpb}  v(xtop.xrect.x9.gp2)={9*vstage-vpb}  v(xtop.xrect.x9.la)={9*vstage-vla}  v(xtop.xrect.x9.lb)={9*vstage-vla}
.ic v(xtop.xrect.x9.a)={8.5*vstage+vmid}  v(xtop.xrect.x9.b)={8.5*vstage+vmid}

.options method=gear reltol=1e-4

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
