rect  match and CCDD rectifier core, output held at vdd
* ----------------------------------------------------------------------------
* rect.sp  Output current and efficiency of match and rectifier
* ----------------------------------------------------------------------------
.param pin_dbm=-10
.param pdbm={pin_dbm}
.param vsrc={sqrt(8*50*1e-3*pwr(10, pdbm/10))}

* ---------------------------------------------------------------- source
vrf     src     0       sin(0 {vsrc} 2g)
rsrc    src     rf_in   50

* ---------------------------------------------------------------- circuit
xmatch  rf_in   rfp     rfn     0       match
xrect   rfp     rfn     vout    0       rect_core

* ---------------------------------------------------------------- load
vhold   vout    0       {vdd}
chold   vout    0       2p

* ---------------------------------------------------------------- presets
* Stage nodes at equal shares of vdd. Replica rails, gates and coupling nodes
* sit at their steady offsets from the stage rails, which follow the drive
* (vsrc) and were read from long runs at ss_cold, the slowest corner to settle.
.param vstage={vdd/9}
.param vnb={1.28*vsrc} vpb={1.24*vsrc} vmid={0.15*vsrc} vua={0.67*vsrc} vla={0.52*vsrc}

.ic v(xrect.n1)={1*vstage}
.ic v(xrect.n2)={2*vstage}
.ic v(xrect.n3)={3*vstage}
.ic v(xrect.n4)={4*vstage}
.ic v(xrect.n5)={5*vstage}
.ic v(xrect.n6)={6*vstage}
.ic v(xrect.n7)={7*vstage}
.ic v(xrect.n8)={8*vstage}

.ic v(xrect.x1.nbias)={0+vnb}  v(xrect.x1.gn1)={0+vnb}  v(xrect.x1.gn2)={0+vnb}  v(xrect.x1.ua)={0+vua}  v(xrect.x1.ub)={0+vua}
.ic v(xrect.x1.pbias)={1*vstage-vpb}  v(xrect.x1.gp1)={1*vstage-vpb}  v(xrect.x1.gp2)={1*vstage-vpb}  v(xrect.x1.la)={1*vstage-vla}  v(xrect.x1.lb)={1*vstage-vla}
.ic v(xrect.x1.a)={0.5*vstage+vmid}  v(xrect.x1.b)={0.5*vstage+vmid}
.ic v(xrect.x2.nbias)={1*vstage+vnb}  v(xrect.x2.gn1)={1*vstage+vnb}  v(xrect.x2.gn2)={1*vstage+vnb}  v(xrect.x2.ua)={1*vstage+vua}  v(xrect.x2.ub)={1*vstage+vua}
.ic v(xrect.x2.pbias)={2*vstage-vpb}  v(xrect.x2.gp1)={2*vstage-vpb}  v(xrect.x2.gp2)={2*vstage-vpb}  v(xrect.x2.la)={2*vstage-vla}  v(xrect.x2.lb)={2*vstage-vla}
.ic v(xrect.x2.a)={1.5*vstage+vmid}  v(xrect.x2.b)={1.5*vstage+vmid}
.ic v(xrect.x3.nbias)={2*vstage+vnb}  v(xrect.x3.gn1)={2*vstage+vnb}  v(xrect.x3.gn2)={2*vstage+vnb}  v(xrect.x3.ua)={2*vstage+vua}  v(xrect.x3.ub)={2*vstage+vua}
.ic v(xrect.x3.pbias)={3*vstage-vpb}  v(xrect.x3.gp1)={3*vstage-vpb}  v(xrect.x3.gp2)={3*vstage-vpb}  v(xrect.x3.la)={3*vstage-vla}  v(xrect.x3.lb)={3*vstage-vla}
.ic v(xrect.x3.a)={2.5*vstage+vmid}  v(xrect.x3.b)={2.5*vstage+vmid}
.ic v(xrect.x4.nbias)={3*vstage+vnb}  v(xrect.x4.gn1)={3*vstage+vnb}  v(xrect.x4.gn2)={3*vstage+vnb}  v(xrect.x4.ua)={3*vstage+vua}  v(xrect.x4.ub)={3*vstage+vua}
.ic v(xrect.x4.pbias)={4*vstage-vpb}  v(xrect.x4.gp1)={4*vstage-vpb}  v(xrect.x4.gp2)={4*vstage-vpb}  v(xrect.x4.la)={4*vstage-vla}  v(xrect.x4.lb)={4*vstage-vla}
.ic v(xrect.x4.a)={3.5*vstage+vmid}  v(xrect.x4.b)={3.5*vstage+vmid}
.ic v(xrect.x5.nbias)={4*vstage+vnb}  v(xrect.x5.gn1)={4*vstage+vnb}  v(xrect.x5.gn2)={4*vstage+vnb}  v(xrect.x5.ua)={4*vstage+vua}  v(xrect.x5.ub)={4*vstage+vua}
.ic v(xrect.x5.pbias)={5*vstage-vpb}  v(xrect.x5.gp1)={5*vstage-vpb}  v(xrect.x5.gp2)={5*vstage-vpb}  v(xrect.x5.la)={5*vstage-vla}  v(xrect.x5.lb)={5*vstage-vla}
.ic v(xrect.x5.a)={4.5*vstage+vmid}  v(xrect.x5.b)={4.5*vstage+vmid}
.ic v(xrect.x6.nbias)={5*vstage+vnb}  v(xrect.x6.gn1)={5*vstage+vnb}  v(xrect.x6.gn2)={5*vstage+vnb}  v(xrect.x6.ua)={5*vstage+vua}  v(xrect.x6.ub)={5*vstage+vua}
.ic v(xrect.x6.pbias)={6*vstage-vpb}  v(xrect.x6.gp1)={6*vstage-vpb}  v(xrect.x6.gp2)={6*vstage-vpb}  v(xrect.x6.la)={6*vstage-vla}  v(xrect.x6.lb)={6*vstage-vla}
.ic v(xrect.x6.a)={5.5*vstage+vmid}  v(xrect.x6.b)={5.5*vstage+vmid}
.ic v(xrect.x7.nbias)={6*vstage+vnb}  v(xrect.x7.gn1)={6*vstage+vnb}  v(xrect.x7.gn2)={6*vstage+vnb}  v(xrect.x7.ua)={6*vstage+vua}  v(xrect.x7.ub)={6*vstage+vua}
.ic v(xrect.x7.pbias)={7*vstage-vpb}  v(xrect.x7.gp1)={7*vstage-vpb}  v(xrect.x7.gp2)={7*vstage-vpb}  v(xrect.x7.la)={7*vstage-vla}  v(xrect.x7.lb)={7*vstage-vla}
.ic v(xrect.x7.a)={6.5*vstage+vmid}  v(xrect.x7.b)={6.5*vstage+vmid}
.ic v(xrect.x8.nbias)={7*vstage+vnb}  v(xrect.x8.gn1)={7*vstage+vnb}  v(xrect.x8.gn2)={7*vstage+vnb}  v(xrect.x8.ua)={7*vstage+vua}  v(xrect.x8.ub)={7*vstage+vua}
.ic v(xrect.x8.pbias)={8*vstage-vpb}  v(xrect.x8.gp1)={8*vstage-vpb}  v(xrect.x8.gp2)={8*vstage-vpb}  v(xrect.x8.la)={8*vstage-vla}  v(xrect.x8.lb)={8*vstage-vla}
.ic v(xrect.x8.a)={7.5*vstage+vmid}  v(xrect.x8.b)={7.5*vstage+vmid}
.ic v(xrect.x9.nbias)={8*vstage+vnb}  v(xrect.x9.gn1)={8*vstage+vnb}  v(xrect.x9.gn2)={8*vstage+vnb}  v(xrect.x9.ua)={8*vstage+vua}  v(xrect.x9.ub)={8*vstage+vua}
.ic v(xrect.x9.pbias)={9*vstage-vpb}  v(xrect.x9.gp1)={9*vstage-vpb}  v(xrect.x9.gp2)={9*vstage-vpb}  v(xrect.x9.la)={9*vstage-vla}  v(xrect.x9.lb)={9*vstage-vla}
.ic v(xrect.x9.a)={8.5*vstage+vmid}  v(xrect.x9.b)={8.5*vstage+vmid}

* Current from vss, the only DC path into the stack, so it must equal iout
* once every stage and coupling node has settled.
.probe i(xrect,4)

.options method=gear reltol=1e-4

.control
set num_threads=1
save vhold#branch xrect:vss#branch vout src rfp rfn

* ---------------------------------------------------------------- run
* 1200 RF cycles. The figures come from the last 40, and settle_pct compares
* them with the 40 before. After 400 cycles the output current at tt and
* -10 dBm still read 3% high, with the input current 2% below it.
let period = 0.5n
let tstop  = 1200*period
let tlast  = tstop - 40*period
let tprev  = tstop - 80*period
tran 5p $&tstop

* ---------------------------------------------------------------- figures
* A failed measure keeps its old value, so every one starts at zero and a
* figure built on a zero or on a short run prints as failed.
let iout   = 0
let iprev  = 0
let iin    = 0
let vsrcpk = 0
let vdmax  = 0
let vdmin  = 0
let vcmmax = 0
let vcmmin = 0
let tend   = time[length(time) - 1]
let vdiff  = v(rfp) - v(rfn)
let vcm    = (v(rfp) + v(rfn))/2
meas tran iout   avg vhold#branch     from=$&tlast to=$&tstop
meas tran iprev  avg vhold#branch     from=$&tprev to=$&tlast
meas tran iin    avg xrect:vss#branch from=$&tlast to=$&tstop
meas tran vsrcpk max v(src)           from=$&tlast to=$&tstop
meas tran vdmax  max vdiff            from=$&tlast to=$&tstop
meas tran vdmin  min vdiff            from=$&tlast to=$&tstop
meas tran vcmmax max vcm              from=$&tlast to=$&tstop
meas tran vcmmin min vcm              from=$&tlast to=$&tstop

let done  = tend ge (tstop - period)
let okcur = done and (iout ne 0) and (iprev ne 0) and (iin ne 0)
let okpwr = okcur and (vsrcpk gt 0)
let okv   = done and (vdmax ne 0) and (vcmmax ne 0)

* Available power from the open-circuit peak, the held voltage from vout
if okcur
  let iout_ua     = iout*1e6
  let iin_ua      = iin*1e6
  let settle_pct  = (iout - iprev)/iout*100
  let io_diff_pct = (iin - iout)/iout*100
  echo "iout_ua = $&iout_ua"
  echo "iin_ua = $&iin_ua"
  echo "settle_pct = $&settle_pct"
  echo "io_diff_pct = $&io_diff_pct"
else
  echo "iout_ua = failed"
  echo "iin_ua = failed"
  echo "settle_pct = failed"
  echo "io_diff_pct = failed"
end
if okpwr
  let pavail  = vsrcpk^2/(8*50)
  let eff_pct = iout*v(vout)[0]/pavail*100
  echo "eff_pct = $&eff_pct"
else
  echo "eff_pct = failed"
end
if okv
  let vd_mv  = (vdmax - vdmin)/2*1000
  let vcm_mv = (vcmmax - vcmmin)/2*1000
  echo "vd_mv = $&vd_mv"
  echo "vcm_mv = $&vcm_mv"
else
  echo "vd_mv = failed"
  echo "vcm_mv = failed"
end
.endc
.end
