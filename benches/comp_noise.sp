comp_noise: rail-referred noise of the monitor at its rising trip
* ----------------------------------------------------------------------------
* comp_noise.sp  Monitor noise at the rising trip, referred to the rail
* ----------------------------------------------------------------------------
* The blocks are driven alone so that the hysteresis switch can be held
* open at the trip. Inside the monitor the load switch drives pg and pgb.

vrail   vstore  0       1.1     ac 1
vpg     pg      0       0
vpgb    pgb     vstore  0

xref    vstore  vref    ibias   ready   0       vref
xdiv    vstore  tap     pg      pgb     0       divider
xcmp    vstore  tap     vref    ibias   ready   trip    0       comp

* Every operating point below is solved from scratch, and the reference can
* settle in its zero-current state. These guesses, read at the rising trip
* at tt, steer it into its working state.
.nodeset v(xref.pg)=0.82 v(xref.g)=0.07 v(xref.gs)=0.07 v(xref.a)=0.24 v(xref.x)=0.06
.nodeset v(xref.s1)=0.12 v(xref.s2)=0.27 v(xref.s3)=0.40 v(xref.a1)=0.11 v(xref.a2)=0.24
.nodeset v(xref.a3)=0.38 v(vref)=0.46 v(ibias)=0.30

* KLU gives wrong .noise results, so the sparse solver is named.
.options sparse

.control
set num_threads=1

* Vectors made before the first analysis live in the constant plot, so they
* keep their values across the analyses below.
let vtrip_v = 0
let vref_mv = 0
let gain = 0
let div2 = 0
let power = 0

* ---------------------------------------------------------------- static trip
* The noise is taken at the first stage's output (net5) with the rail at the
* static trip, found to 0.5 mV by the sweep. net5 is the comparator's
* high-impedance node and stays linear there, while trip switches within a
* fraction of a millivolt of rail, too steeply for one operating point to
* hold it. Later stages add their noise divided by the first stage's gain.
dc vrail 0.9 1.3 0.5m
let half = v(trip) - 0.5*v(vstore)
meas dc vsweep_v when half=0 rise=1
let vtrip_v = vsweep_v
alter vrail dc = $&vtrip_v
op
let vref_mv = v(vref)*1e3

* ---------------------------------------------------------------- noise
* Noise from 1 Hz to 1 GHz, well past the comparator's bandwidth. One point
* per device summary gives each device's spectrum. The analysis leaves its
* integrated plot current, and its spectra one before. The output and
* rail-referred spectra are written to noise_spectrum.txt for the chatter
* estimate, which filters them by the later stages.
noise v(xcmp.net5) vrail dec 20 1 1g 1
set integrated = $curplot
setplot previous
let f     = frequency
let count = length(f)
let width = f[1,count-1] - f[0,count-2]
let gain  = onoise_spectrum[0]/inoise_spectrum[0]
let sout  = onoise_spectrum*onoise_spectrum
let power = mean(0.5*width*(sout[1,count-1] + sout[0,count-2]))*length(width)
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* The integrated plot names each device's total with a trailing blank, which
* no expression can reach, so the divider's share is integrated here.
foreach seg 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let sdiv = onoise_n.xdiv.xr{$seg}.nr1*onoise_n.xdiv.xr{$seg}.nr1
  let div2 = div2 + mean(0.5*width*(sdiv[1,count-1] + sdiv[0,count-2]))*length(width)
end

setplot $integrated
let vn_rail_uv    = 1e6*onoise_total/gain
let vn_div_uv     = 1e6*sqrt(div2)/gain
let div_share_pct = 100*div2/power
echo "vtrip_v = $&vtrip_v"
echo "vref_mv = $&vref_mv"
echo "gain = $&gain"
echo "vn_rail_uv = $&vn_rail_uv"
echo "vn_div_uv = $&vn_div_uv"
echo "div_share_pct = $&div_share_pct"
.endc

.end
