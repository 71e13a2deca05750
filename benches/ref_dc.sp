* ref_dc  Reference at a held supply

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
Xref    vstore  vref  ibias  0  vref
xmload  ibias   ibias 0      0  sg13_lv_nmos w=0.5u l=10u ng=1 m=1

* ------------------------------------------------------------------ run
.control
set num_threads=1
save v(vref) @n.xmload.nsg13_lv_nmos[ids]
tran 1u $&tstop 0 10u

let iload = @n.xmload.nsg13_lv_nmos[ids]
meas tran iref_avg avg iload   from=$&tfrom to=$&tstop
meas tran vref_avg avg v(vref) from=$&tfrom to=$&tstop

let iref_na = iref_avg*1e9
let vref_mv = vref_avg*1e3
echo "vref_mv = $&vref_mv"
echo "iref_na = $&iref_na"
.endc

.end
