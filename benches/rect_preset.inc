* ----------------------------------------------------------------------------
* rect_preset.inc  Initial state of the rectifier stack
* ----------------------------------------------------------------------------
* The including bench sets preset_vout and preset_vrf (source peak) and
* places the core at xtop.xrect. The stage nodes start at equal shares of
* preset_vout. The pump stages above the output and below ground start at
* steps that follow the source peak, read from runs of the rect bench at
* every corner. Every gate rail starts at its operating point on these
* nodes, because the rails are biased from the stack and not from the RF.
.param vshare={preset_vout/9}
.param vpump={0.82*preset_vrf}

* stack
.ic v(xtop.xrect.n1)={1*vshare}  v(xtop.xrect.n2)={2*vshare}  v(xtop.xrect.n3)={3*vshare}
.ic v(xtop.xrect.n4)={4*vshare}  v(xtop.xrect.n5)={5*vshare}  v(xtop.xrect.n6)={6*vshare}
.ic v(xtop.xrect.n7)={7*vshare}  v(xtop.xrect.n8)={8*vshare}

* pump stages
.ic v(xtop.xrect.e1)={preset_vout + vpump}  v(xtop.xrect.e2)={preset_vout + 2*vpump}
.ic v(xtop.xrect.f1)={-vpump}  v(xtop.xrect.f2)={-2*vpump}
