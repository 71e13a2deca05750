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
* The core sits at xtop.xrect, as in the chain bench, so both share one
* preset. The zero-volt sources meter the RF current into each line.
.subckt rect_front rf_in vout vss
xmatch  rf_in   rfp_m   rfn_m   0       match
vrfp    rfp_m   rfp     0
vrfn    rfn_m   rfn     0
xrect   rfp     rfn     vout    vss     rect_core
.ends rect_front

xtop    rf_in   vout    vss     rect_front

* Current from ground into the first stage, the only DC path into the
* stack, so it must equal iout once every stage and coupling node has
* settled.
vin     0       vss     0

* ---------------------------------------------------------------- load
vhold   vout    0       {vdd}
chold   vout    0       2p

* ---------------------------------------------------------------- presets
.param preset_scale=1
.param preset_vout={vdd} preset_vrf={preset_scale*vsrc}
.include stack_preset.inc
.include rect_preset.inc

* Trapezoidal integration at a 10 ps step: gear's numerical damping at
* 2 GHz takes current out of the match's resonance, and at tt, -10 dBm
* and 1.0 V gear at 5 ps read 0.30% under trapezoidal at 2.5 ps, where
* trapezoidal at 10 ps reads 0.16% under (README section 4).
.options method=trap reltol=1e-4

.control
set num_threads=1
save vhold#branch vin#branch v.xtop.vrfp#branch v.xtop.vrfn#branch vout src xtop.rfp xtop.rfn

* ---------------------------------------------------------------- run
* 800 RF cycles. The figures come from the last 40, and settle_pct compares
* them with the 40 before. From the preset the output current at tt,
* -10 dBm and 1.0 V read 13.22, 13.40, 13.46 and 13.47 uA after 200, 400,
* 600 and 800 cycles on the extracted core (gear at 5 ps), with the input
* current within 0.2% of it from 400 cycles on. At -14 dBm the input
* current still rises after 800 cycles.
let period = 0.5n
let tstop  = 800*period
let tlast  = tstop - 40*period
let tprev  = tstop - 80*period
let tmax   = 10p
tran 10p $&tstop 0 $&tmax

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
let prect  = 0
let tend   = time[length(time) - 1]
let vdiff  = v(xtop.rfp) - v(xtop.rfn)
let vcm    = (v(xtop.rfp) + v(xtop.rfn))/2
let prf    = v(xtop.rfp)*v.xtop.vrfp#branch + v(xtop.rfn)*v.xtop.vrfn#branch
meas tran iout   avg vhold#branch     from=$&tlast to=$&tstop
meas tran iprev  avg vhold#branch     from=$&tprev to=$&tlast
meas tran iin    avg vin#branch       from=$&tlast to=$&tstop
meas tran vsrcpk max v(src)           from=$&tlast to=$&tstop
meas tran vdmax  max vdiff            from=$&tlast to=$&tstop
meas tran vdmin  min vdiff            from=$&tlast to=$&tstop
meas tran vcmmax max vcm              from=$&tlast to=$&tstop
meas tran vcmmin min vcm              from=$&tlast to=$&tstop
meas tran prect  avg prf              from=$&tlast to=$&tstop

let done  = tend ge (tstop - period)
let okcur = done and (iout ne 0) and (iprev ne 0) and (iin ne 0)
let okpwr = okcur and (vsrcpk gt 0)
let okv   = done and (vdmax ne 0) and (vcmmax ne 0)
let okrf  = okpwr and (prect gt 0)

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

* RF power into the core, split into match and rectifier efficiency
if okrf
  let prect_uw      = prect*1e6
  let eff_match_pct = prect/pavail*100
  let eff_rect_pct  = iout*v(vout)[0]/prect*100
  echo "prect_uw = $&prect_uw"
  echo "eff_match_pct = $&eff_match_pct"
  echo "eff_rect_pct = $&eff_rect_pct"
else
  echo "prect_uw = failed"
  echo "eff_match_pct = failed"
  echo "eff_rect_pct = failed"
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
