ref_start: reference start-up on a rail ramp to vdd
* ----------------------------------------------------------------------------
* ref_start.sp  Reference current and start-up leg after a rail ramp
* ----------------------------------------------------------------------------

* ------------------------------------------------------------------ rail
.param tramp = 10u
.param tsettle = 400u
.csparam tstop = {3*tramp + tsettle}
.csparam tmax  = {tramp/50}
.csparam tfrom = {3*tramp + 0.9*tsettle}

Vrail   rail    0       PWL(0 0 {tramp} {vdd})
Rrail   rail    vstore  100

* ------------------------------------------------------------------ reference and load
Xref    vstore  vref  ibias  ready  0  vref
xmload  ibias   ibias 0      0  sg13_lv_nmos w=0.5u l=10u ng=1 m=1

* ------------------------------------------------------------------ run
.control
set num_threads=1
save v(vref) @n.xmload.nsg13_lv_nmos[ids] @n.xref.xmsp.nsg13_lv_pmos[ids] @n.xref.xmsa.nsg13_lv_pmos[ids] @n.xref.xmsu.nsg13_lv_pmos[ids]
tran $&tmax $&tstop 0 $&tmax

* averages over the last tenth of the settling time
let istart = abs(@n.xref.xmsp.nsg13_lv_pmos[ids]) + abs(@n.xref.xmsa.nsg13_lv_pmos[ids]) + abs(@n.xref.xmsu.nsg13_lv_pmos[ids])
let iload  = @n.xmload.nsg13_lv_nmos[ids]
meas tran iref_a   avg iload   from=$&tfrom to=$&tstop
meas tran vref_v   avg v(vref) from=$&tfrom to=$&tstop
meas tran istart_a avg istart  from=$&tfrom to=$&tstop

let iref_na   = iref_a*1e9
let vref_mv   = vref_v*1e3
let istart_na = istart_a*1e9
echo "iref_na = $&iref_na"
echo "vref_mv = $&vref_mv"
echo "istart_na = $&istart_na"
.endc

.end
