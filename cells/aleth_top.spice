* ----------------------------------------------------------------------------
* aleth_top.spice  Harvester top level: match, rectifier, monitor
* ----------------------------------------------------------------------------
.include monitor.spice

.subckt aleth_top rf_in vstore pg vload gnd
xmatch  rf_in  rfp    rfn    gnd    match
xrect   rfp    rfn    vstore gnd    rect_core
xmon    vstore pg     vload  gnd    monitor
.ends aleth_top
