** divider of known string, for the monitor tests
XR1 vstore net1 gnd rhigh w=1e-6 l=100e-6 m=1 b=0
XR2 net1 tap gnd rhigh w=1e-6 l=100e-6 m=1 b=0
XR3 tap net2 gnd rhigh w=1e-6 l=100e-6 m=1 b=0
XR4 gnd net2 gnd rhigh w=1e-6 l=300e-6 m=1 b=0
XM1 net1 pgb vstore vstore sg13_lv_pmos w=2u l=2u ng=1 m=1
XC1 tap gnd cap_cmim w=10e-6 l=10e-6 m=1
.end
