* ----------------------------------------------------------------------------
* monitor.spice  Storage-rail monitor with its load switch
* ----------------------------------------------------------------------------
.subckt monitor vstore pg vload gnd

xref  vstore vref   ibias ready gnd            vref
xdiv  vstore tap    pg    pgb   gnd            divider
xcmp  vstore tap    vref  ibias ready trip gnd comp
xsw   vstore trip   pg    pgb   vload gnd      load_switch

.ends
