device_char  one-device characterisation of sg13_lv_nmos and sg13_lv_pmos
* ----------------------------------------------------------------------------
* device_char.sp  Drain current and gate capacitance per micrometre
* ----------------------------------------------------------------------------
* The run folder's corner.inc loads the kit's process corner (mos_tt or mos_ss)
* and sets the csparam slow to match.
.include corner.inc

* ---------------------------------------------------------------- drive
* The PMOS takes the same drive below its grounded source.
vg      g       0       0.3
vgp     gp      0       -0.3
vd      d       0       0.15
vdp     dp      0       -0.15

* ---------------------------------------------------------------- devices
* Width 10 um keeps narrow-channel effects out of the per-um figures. Each
* device has zero-volt meters on gate and drain, named by its length in nm.
vgnl130    g    gnl130    0    ac 1
vgnl250    g    gnl250    0    ac 1
vgnl500    g    gnl500    0    ac 1
vgnl1000   g    gnl1000   0    ac 1
vdnl130    d    dnl130    0
vdnl250    d    dnl250    0
vdnl500    d    dnl500    0
vdnl1000   d    dnl1000   0
xnl130     dnl130   gnl130   0  0  sg13_lv_nmos  w=10u  l=0.13u  ng=1  m=1
xnl250     dnl250   gnl250   0  0  sg13_lv_nmos  w=10u  l=0.25u  ng=1  m=1
xnl500     dnl500   gnl500   0  0  sg13_lv_nmos  w=10u  l=0.5u   ng=1  m=1
xnl1000    dnl1000  gnl1000  0  0  sg13_lv_nmos  w=10u  l=1u     ng=1  m=1

vgpl130    gp   gpl130    0    ac 1
vgpl250    gp   gpl250    0    ac 1
vgpl500    gp   gpl500    0    ac 1
vgpl1000   gp   gpl1000   0    ac 1
vdpl130    dp   dpl130    0
vdpl250    dp   dpl250    0
vdpl500    dp   dpl500    0
vdpl1000   dp   dpl1000   0
xpl130     dpl130   gpl130   0  0  sg13_lv_pmos  w=10u  l=0.13u  ng=1  m=1
xpl250     dpl250   gpl250   0  0  sg13_lv_pmos  w=10u  l=0.25u  ng=1  m=1
xpl500     dpl500   gpl500   0  0  sg13_lv_pmos  w=10u  l=0.5u   ng=1  m=1
xpl1000    dpl1000  gpl1000  0  0  sg13_lv_pmos  w=10u  l=1u     ng=1  m=1

.control
set num_threads=1
let width_um = 10

* ngspice reads an underscore as part of a variable's name, so names are
* joined through $u.
set u = "_"
set process = tt
if slow = 1
  set process = ss
end

* ---------------------------------------------------------------- temperatures
let corner = 0
while corner < 2
  if corner = 0
    set cname = {$process}27c
    option temp=27
  end
  if corner = 1
    set cname = {$process}0c
    option temp=0
  end

* ---------------------------------------------------------------- current
* Vds 0.15 V and |Vgs| 0.20 to 0.45 V, printed as
* nmos_l500_ss0c_vgs300_id_na_per_um (length and gate drive in nm and mV)
  set unit = id_na_per_um
  alter vd  dc = 0.15
  alter vdp dc = -0.15

  dc vg 0.2 0.45 0.05
  set dev = nmos
  foreach l l130 l250 l500 l1000
    let row = i(vdn$l)/width_um*1e9
    let k = 0
    foreach vgs vgs200 vgs250 vgs300 vgs350 vgs400 vgs450
      let value = row[k]
      echo $dev$u$l$u$cname$u$vgs$u$unit = $&value
      let k = k + 1
    end
  end

  dc vgp -0.2 -0.45 -0.05
  set dev = pmos
  foreach l l130 l250 l500 l1000
    let row = -i(vdp$l)/width_um*1e9
    let k = 0
    foreach vgs vgs200 vgs250 vgs300 vgs350 vgs400 vgs450
      let value = row[k]
      echo $dev$u$l$u$cname$u$vgs$u$unit = $&value
      let k = k + 1
    end
  end

* ---------------------------------------------------------------- capacitance
* Cgg at |Vgs| 0.3 V and Vds 0 from the gate current at 1 GHz, printed as
* nmos_l500_ss0c_cgg_ff_per_um
  set unit = cgg_ff_per_um
  alter vd  dc = 0
  alter vdp dc = 0
  alter vg  dc = 0.3
  alter vgp dc = -0.3
  ac lin 1 1g 1g
  foreach l l130 l250 l500 l1000
    set dev = nmos
    let value = -imag(i(vgn$l))/(2*pi*1e9)/width_um*1e15
    echo $dev$u$l$u$cname$u$unit = $&value
    set dev = pmos
    let value = -imag(i(vgp$l))/(2*pi*1e9)/width_um*1e15
    echo $dev$u$l$u$cname$u$unit = $&value
  end

  let corner = corner + 1
end
quit
.endc
.end
