hyst_switch: hysteresis switch on-resistance and leakage at the falling threshold
* ----------------------------------------------------------------------------
* hyst_switch.sp  Hysteresis PMOS against its divider segment
* ----------------------------------------------------------------------------
* The divider is driven alone so that pgb can be forced; inside the monitor
* the load switch drives it.

.param vfall = 0.94
.param gate  = 0

* rail and switch gate
vsrc  vstore  0  {vfall}
vpg   pg      0  {vfall*(1-gate)}
vpgb  pgb     0  {vfall*gate}

xdiv  vstore  tap  pg  pgb  0  divider

.control
set num_threads=1

* The switch current is taken at the hyst node as the string current below
* it less the segment current above it, so that junction and gate leakage
* of the PMOS count with its channel.

* switch on
op
let iseg = abs(@n.xdiv.xr2.nr1[ibody])
let isw  = abs(@n.xdiv.xr3.nr1[ibody]) - iseg
let ron_pct = 100*iseg/isw
echo "ron_pct = $&ron_pct"

* switch off
alterparam gate = 1
reset
op
let iseg = abs(@n.xdiv.xr2.nr1[ibody])
let isw  = abs(@n.xdiv.xr3.nr1[ibody]) - iseg
let leak_pct = 100*isw/iseg
echo "leak_pct = $&leak_pct"
.endc
.end
