trip_sens: rising threshold sensitivity to each transistor's mismatch parameters
* ----------------------------------------------------------------------------
* trip_sens.sp  Rising threshold shift per device parameter on the 1 ms ramp
* ----------------------------------------------------------------------------
* The threshold is read on the rising half of the ramp_slow rail, once at
* nominal and once per device parameter. Operating points of the reference
* are not used, because they can land in its zero-current state.
.include ../cells/monitor.spice

* rail
vsrc  src     0  pwl(0 0 1m 1.3)
rsrc  src     vstore  100

* monitor and load
xmon  vstore  pg  vload  0  monitor
cl    vload   0  0.5p
rl    vload   0  1meg

.control
set num_threads=1

* Vectors made before the first analysis live in the constant plot, so they
* keep their values across the analyses below.
let vrise_v  = 0
let t_live_s = 0
let shift    = 0
let s_vt     = 0
let s_beta   = 0
let s_w      = 0
let s_l      = 0
let w0       = 0
let w1       = 0
let l0       = 0
let l1       = 0

* ---------------------------------------------------------------- nominal
* Each run stops soon after the closing, and a run whose crossing is not
* found leaves its crossing at 0, which shows as a shift of the whole
* threshold. The step is capped at 50 ns, because with 0.2 us two of the
* shifted runs stopped on a time step in a well diode of vref.
save v(vstore) v(pg)
tran 0.2u 0.95m 0 50n
let pg_half = v(pg) - 0.5*v(vstore)
meas tran t_live when v(vstore)=0.05 rise=1
let t_live_s = t_live
let crossing = 0
meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
let vrise_v = crossing
echo "vrise_v = $&vrise_v"

* ---------------------------------------------------------------- devices
* Each parameter is moved by 2 mV of threshold, 2 % of current factor, 4 nm
* of width or 2 nm of length, about its kit sigma or more, and the shift is
* printed per unit: mV of rail per mV, per % and per nm.
set nref = ( xm1 xm2 xm3 xm4 xmgs xmd1 xmf1 xms1 xmd2 xmf2 xms2 xmd3 xmf3 xms3 xmt )
set pref = ( xmp1 xmp2 xmp3 xmpb xmps xmsp xmsa xmsu xmsd xmpd1 xmpd2 xmpd3 xmpt )
set ncmp = ( xm1 xm2 xm3 xm4 xm8 xm11 xm12 xm13 xm14 xm15 xm17 xm18 )
set pcmp = ( xm5 xm6 xm7 xm9 xm10 xm16 )

foreach block ref cmp
  strcmp differ $block ref
  if $differ = 0
    set devices = ( $nref )
  else
    set devices = ( $ncmp )
  end
  foreach dev $devices
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[delvto] = 2e-3
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_vt = shift/2e-3
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[delvto] = 0

    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[factuo] = 1.02
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_beta = shift*1e3/2
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[factuo] = 1

    let w0 = @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[w]
    let w1 = w0 + 4e-9
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[w] = $&w1
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_w = shift*1e3/4
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[w] = $&w0

    let l0 = @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[l]
    let l1 = l0 + 2e-9
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[l] = $&l1
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_l = shift*1e3/2
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_nmos[l] = $&l0

    echo "sens_{$block}_{$dev}_vt = $&s_vt"
    echo "sens_{$block}_{$dev}_beta_mv_per_pct = $&s_beta"
    echo "sens_{$block}_{$dev}_w_mv_per_nm = $&s_w"
    echo "sens_{$block}_{$dev}_l_mv_per_nm = $&s_l"
  end
  if $differ = 0
    set devices = ( $pref )
  else
    set devices = ( $pcmp )
  end
  foreach dev $devices
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[delvto] = 2e-3
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_vt = shift/2e-3
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[delvto] = 0

    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[factuo] = 1.02
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_beta = shift*1e3/2
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[factuo] = 1

    let w0 = @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[w]
    let w1 = w0 + 4e-9
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[w] = $&w1
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_w = shift*1e3/4
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[w] = $&w0

    let l0 = @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[l]
    let l1 = l0 + 2e-9
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[l] = $&l1
    tran 0.2u 0.95m 0 50n
    let pg_half = v(pg) - 0.5*v(vstore)
    let crossing = 0
    meas tran crossing find v(vstore) when pg_half=0 rise=1 from=$&t_live_s
    let shift = crossing - vrise_v
    let s_l = shift*1e3/2
    alter @n.xmon.x{$block}.{$dev}.nsg13_lv_pmos[l] = $&l0

    echo "sens_{$block}_{$dev}_vt = $&s_vt"
    echo "sens_{$block}_{$dev}_beta_mv_per_pct = $&s_beta"
    echo "sens_{$block}_{$dev}_w_mv_per_nm = $&s_w"
    echo "sens_{$block}_{$dev}_l_mv_per_nm = $&s_l"
  end
end
.endc

.end
