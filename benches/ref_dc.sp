ref_dc: reference at a held supply
* ----------------------------------------------------------------------------
* ref_dc.sp  Reference current and voltage at the corner supply
* ----------------------------------------------------------------------------

* ------------------------------------------------------------------ rail
* The rail is ramped rather than solved as an operating point, which can
* leave the core in its zero-current state.
.param tramp = 10u
.param thold = 1m
.csparam tstop = {tramp + thold}
.csparam tfrom = {tramp + 0.9*thold}

Vrail   rail    0       PWL(0 0 {tramp} {vdd})
Rrail   rail    vstore  100

* ------------------------------------------------------------------ reference and load
Xref    vstore  vref  ibias  ready  0  vref
xmload  ibias   ibias 0      0  sg13_lv_nmos w=0.5u l=10u ng=1 m=1

* ------------------------------------------------------------------ run
.control
set num_threads=1
save v(vref) @n.xmload.nsg13_lv_nmos[ids]
tran 1u $&tstop 0 10u

let iload = @n.xmload.nsg13_lv_nmos[ids]
meas tran iref_a avg iload   from=$&tfrom to=$&tstop
meas tran vref_v avg v(vref) from=$&tfrom to=$&tstop

let iref_na = iref_a*1e9
let vref_mv = vref_v*1e3
echo "vref_mv = $&vref_mv"
echo "iref_na = $&iref_na"
.endc

.end
