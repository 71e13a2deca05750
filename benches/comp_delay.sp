comp_delay: monitor decision time after the storage steps past its rising threshold
* ----------------------------------------------------------------------------
* comp_delay.sp  Time from the rising threshold to power-good and closing
* ----------------------------------------------------------------------------
.include ../cells/monitor.spice

.param vpre   = 0
.param vstep  = 0
.param rhold  = 100
.param vhold0 = 0
.param vhold1 = 1.3
.param thold  = 1m
.param tstep  = 2m

* ---------------------------------------------------------------- storage
* The first run ramps the rail through rhold for the threshold. The second
* holds the storage 30 mV below it and at 2 us steps the source to 50 mV
* above it through 5 kohm, a 0.1 us time constant with the 20 pF storage.
cstore  vstore  0       20p
vhold   hsrc    0       pwl(0 {vhold0} {thold} {vhold1} {tstep} {vhold1} {tstep+1n} {vstep} 10m {vstep})
rhold   hsrc    vstore  {rhold}

* ---------------------------------------------------------------- monitor and load
xmon    vstore  pg      vload   0       monitor
cload   vload   0       0.5p
rload   vload   0       1meg

.ic v(vstore)={vpre}  v(pg)=0  v(xmon.pgb)={vpre}

.control
set num_threads=1

* The threshold is kept in the constant plot, made before the first
* analysis, because the second run needs it.
let vrise_v = 0

* ---------------------------------------------------------------- threshold
* Same ramp and crossing as the chain bench, with the RF off.
save v(vstore) v(pg)
tran 100n 1.1m 0 0.2u
let pg_half = v(pg) - 0.5*v(vstore)
meas tran t_live_s when v(vstore)=0.05 rise=1
meas tran t_rise_s when pg_half=0 rise=1 from=$&t_live_s
meas tran vrise_found find v(vstore) at=$&t_rise_s
let vrise_v = vrise_found
let preset = vrise_v - 0.03
let target = vrise_v + 0.05
echo "vrise_v = $&vrise_v"

* ---------------------------------------------------------------- step
alterparam vpre   = $&preset
alterparam vstep  = $&target
alterparam rhold  = 5k
alterparam vhold0 = $&preset
alterparam vhold1 = $&preset
alterparam thold  = 1u
alterparam tstep  = 2u
reset
save v(vstore) v(pg) v(vload)
tran 2n 30u 0 10n
let pg_half   = v(pg) - 0.5*v(vstore)
let load_half = v(vload) - 0.5*v(vstore)
meas tran vstore_held_v find v(vstore) at=1.9u
meas tran pg_held_v     find v(pg)     at=1.9u
meas tran t_cross_s when v(vstore)=$&vrise_v rise=1 from=2u
meas tran t_pg_s    when pg_half=0   rise=1 from=2u
meas tran t_close_s when load_half=0 rise=1 from=2u
let delay_us       = (t_pg_s - t_cross_s)*1e6
let close_delay_us = (t_close_s - t_cross_s)*1e6
let pg_held_mv     = pg_held_v*1e3
echo "vstore_held_v = $&vstore_held_v"
echo "pg_held_mv = $&pg_held_mv"
echo "delay_us = $&delay_us"
echo "close_delay_us = $&close_delay_us"
.endc

.end
