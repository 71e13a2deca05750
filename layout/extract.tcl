# ----------------------------------------------------------------------------
# extract.tcl  Magic capacitance extraction of the flat core
# ----------------------------------------------------------------------------
gds readonly true
gds read rect_core.gds
load rect_core
select top cell
flatten rect_flat
load rect_flat

extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o rect_flat.spice
quit -noprompt
