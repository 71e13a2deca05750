* ----------------------------------------------------------------------------
* rect_preset.inc  Initial state of the rectifier's pump tiles
* ----------------------------------------------------------------------------
* The including bench sets preset_vout and preset_vrf (source peak), places
* the core at xtop.xrect and includes stack_preset.inc for the stage nodes.
* The pump stages above the output and below ground start at steps that
* follow the source peak, read from runs of the rect bench at every corner.
* Every gate rail starts at its operating point on these nodes, because the
* rails are biased from the stack and not from the RF.
.param vpump={0.82*preset_vrf}
.ic v(xtop.xrect.e1)={preset_vout + vpump}  v(xtop.xrect.e2)={preset_vout + 2*vpump}
.ic v(xtop.xrect.f1)={-vpump}  v(xtop.xrect.f2)={-2*vpump}
