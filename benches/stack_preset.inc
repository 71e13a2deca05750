* ----------------------------------------------------------------------------
* stack_preset.inc  Stack nodes of the rectifier at their shares
* ----------------------------------------------------------------------------
* The including bench sets preset_vout and places the core at xtop.xrect.
* The chain bench presets only these nodes, so every other node of the core
* starts at its operating point with the RF off; the rect benches add the
* pump tiles from rect_preset.inc.
.param vshare={preset_vout/9}
.ic v(xtop.xrect.n1)={1*vshare}  v(xtop.xrect.n2)={2*vshare}  v(xtop.xrect.n3)={3*vshare}
.ic v(xtop.xrect.n4)={4*vshare}  v(xtop.xrect.n5)={5*vshare}  v(xtop.xrect.n6)={6*vshare}
.ic v(xtop.xrect.n7)={7*vshare}  v(xtop.xrect.n8)={8*vshare}
