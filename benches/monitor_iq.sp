monitor_iq: monitor quiescent current with the load switch closed
* ----------------------------------------------------------------------------
* monitor_iq.sp  Quiescent current after a rail ramp to vdd
* ----------------------------------------------------------------------------
.include ../cells/monitor.spice

* rail
vsrc  src     0  pwl(0 0 100u {vdd})
rsrc  src     vstore  100

* monitor and load
xmon  vstore  pg  vload  0  monitor
cl    vload   0  0.5p
rl    vload   0  1meg

.control
set num_threads=1
save v(vstore) v(vload) v(pg) i(vsrc)
tran 0.5u 2m

* The divider's capacitive copy settles to the resistive ratio with a time
* constant near 0.3 ms, so the average starts 1.5 ms after the ramp.
let iq = -i(vsrc) - v(vload)/1meg
meas tran iq_a avg iq from=1.6m to=2m
meas tran vstore_end_v find v(vstore) at=2m
meas tran pg_end_v find v(pg) at=2m
let iq_na = iq_a*1e9
let pg = pg_end_v gt 0.5*vstore_end_v
echo "iq_na = $&iq_na"
echo "pg = $&pg"
.endc
.end
