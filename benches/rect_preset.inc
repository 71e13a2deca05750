* ----------------------------------------------------------------------------
* rect_preset.inc  Initial state of the rectifier stack
* ----------------------------------------------------------------------------
* The including bench sets preset_vout and preset_vrf (source peak) and
* places the core at xtop.xrect. Stage nodes start at equal shares of
* preset_vout. Replica rails, gates and coupling nodes start at their steady
* offsets, which follow the drive and were read from long runs at ss_cold,
* the slowest corner to settle. The branch nodes sit midway between the
* stage rails. The NMOS gate rail is offset from the stage's
* low rail and the PMOS gate rail from the low rail of the stage as well,
* which is one stage below the PMOS source.
.param vstage={preset_vout/9}
.param vnb={1.28*preset_vrf} vpb={1.24*preset_vrf}
.param vua={0.67*preset_vrf} vla={0.52*preset_vrf}

* ---------------------------------------------------------------- stack
.ic v(xtop.xrect.n1)={1*vstage}
.ic v(xtop.xrect.n2)={2*vstage}
.ic v(xtop.xrect.n3)={3*vstage}
.ic v(xtop.xrect.n4)={4*vstage}
.ic v(xtop.xrect.n5)={5*vstage}
.ic v(xtop.xrect.n6)={6*vstage}
.ic v(xtop.xrect.n7)={7*vstage}
.ic v(xtop.xrect.n8)={8*vstage}

* ---------------------------------------------------------------- stages
.ic v(xtop.xrect.x1.nbias)={0*vstage+vnb}  v(xtop.xrect.x1.gn1)={0*vstage+vnb}  v(xtop.xrect.x1.gn2)={0*vstage+vnb}  v(xtop.xrect.x1.ua)={0*vstage+vua}  v(xtop.xrect.x1.ub)={0*vstage+vua}
.ic v(xtop.xrect.x1.pbias)={0*vstage-vpb}  v(xtop.xrect.x1.gp1)={0*vstage-vpb}  v(xtop.xrect.x1.gp2)={0*vstage-vpb}  v(xtop.xrect.x1.la)={0*vstage-vla}  v(xtop.xrect.x1.lb)={0*vstage-vla}
.ic v(xtop.xrect.x1.a)={0.5*vstage}  v(xtop.xrect.x1.b)={0.5*vstage}
.ic v(xtop.xrect.x2.nbias)={1*vstage+vnb}  v(xtop.xrect.x2.gn1)={1*vstage+vnb}  v(xtop.xrect.x2.gn2)={1*vstage+vnb}  v(xtop.xrect.x2.ua)={1*vstage+vua}  v(xtop.xrect.x2.ub)={1*vstage+vua}
.ic v(xtop.xrect.x2.pbias)={1*vstage-vpb}  v(xtop.xrect.x2.gp1)={1*vstage-vpb}  v(xtop.xrect.x2.gp2)={1*vstage-vpb}  v(xtop.xrect.x2.la)={1*vstage-vla}  v(xtop.xrect.x2.lb)={1*vstage-vla}
.ic v(xtop.xrect.x2.a)={1.5*vstage}  v(xtop.xrect.x2.b)={1.5*vstage}
.ic v(xtop.xrect.x3.nbias)={2*vstage+vnb}  v(xtop.xrect.x3.gn1)={2*vstage+vnb}  v(xtop.xrect.x3.gn2)={2*vstage+vnb}  v(xtop.xrect.x3.ua)={2*vstage+vua}  v(xtop.xrect.x3.ub)={2*vstage+vua}
.ic v(xtop.xrect.x3.pbias)={2*vstage-vpb}  v(xtop.xrect.x3.gp1)={2*vstage-vpb}  v(xtop.xrect.x3.gp2)={2*vstage-vpb}  v(xtop.xrect.x3.la)={2*vstage-vla}  v(xtop.xrect.x3.lb)={2*vstage-vla}
.ic v(xtop.xrect.x3.a)={2.5*vstage}  v(xtop.xrect.x3.b)={2.5*vstage}
.ic v(xtop.xrect.x4.nbias)={3*vstage+vnb}  v(xtop.xrect.x4.gn1)={3*vstage+vnb}  v(xtop.xrect.x4.gn2)={3*vstage+vnb}  v(xtop.xrect.x4.ua)={3*vstage+vua}  v(xtop.xrect.x4.ub)={3*vstage+vua}
.ic v(xtop.xrect.x4.pbias)={3*vstage-vpb}  v(xtop.xrect.x4.gp1)={3*vstage-vpb}  v(xtop.xrect.x4.gp2)={3*vstage-vpb}  v(xtop.xrect.x4.la)={3*vstage-vla}  v(xtop.xrect.x4.lb)={3*vstage-vla}
.ic v(xtop.xrect.x4.a)={3.5*vstage}  v(xtop.xrect.x4.b)={3.5*vstage}
.ic v(xtop.xrect.x5.nbias)={4*vstage+vnb}  v(xtop.xrect.x5.gn1)={4*vstage+vnb}  v(xtop.xrect.x5.gn2)={4*vstage+vnb}  v(xtop.xrect.x5.ua)={4*vstage+vua}  v(xtop.xrect.x5.ub)={4*vstage+vua}
.ic v(xtop.xrect.x5.pbias)={4*vstage-vpb}  v(xtop.xrect.x5.gp1)={4*vstage-vpb}  v(xtop.xrect.x5.gp2)={4*vstage-vpb}  v(xtop.xrect.x5.la)={4*vstage-vla}  v(xtop.xrect.x5.lb)={4*vstage-vla}
.ic v(xtop.xrect.x5.a)={4.5*vstage}  v(xtop.xrect.x5.b)={4.5*vstage}
.ic v(xtop.xrect.x6.nbias)={5*vstage+vnb}  v(xtop.xrect.x6.gn1)={5*vstage+vnb}  v(xtop.xrect.x6.gn2)={5*vstage+vnb}  v(xtop.xrect.x6.ua)={5*vstage+vua}  v(xtop.xrect.x6.ub)={5*vstage+vua}
.ic v(xtop.xrect.x6.pbias)={5*vstage-vpb}  v(xtop.xrect.x6.gp1)={5*vstage-vpb}  v(xtop.xrect.x6.gp2)={5*vstage-vpb}  v(xtop.xrect.x6.la)={5*vstage-vla}  v(xtop.xrect.x6.lb)={5*vstage-vla}
.ic v(xtop.xrect.x6.a)={5.5*vstage}  v(xtop.xrect.x6.b)={5.5*vstage}
.ic v(xtop.xrect.x7.nbias)={6*vstage+vnb}  v(xtop.xrect.x7.gn1)={6*vstage+vnb}  v(xtop.xrect.x7.gn2)={6*vstage+vnb}  v(xtop.xrect.x7.ua)={6*vstage+vua}  v(xtop.xrect.x7.ub)={6*vstage+vua}
.ic v(xtop.xrect.x7.pbias)={6*vstage-vpb}  v(xtop.xrect.x7.gp1)={6*vstage-vpb}  v(xtop.xrect.x7.gp2)={6*vstage-vpb}  v(xtop.xrect.x7.la)={6*vstage-vla}  v(xtop.xrect.x7.lb)={6*vstage-vla}
.ic v(xtop.xrect.x7.a)={6.5*vstage}  v(xtop.xrect.x7.b)={6.5*vstage}
.ic v(xtop.xrect.x8.nbias)={7*vstage+vnb}  v(xtop.xrect.x8.gn1)={7*vstage+vnb}  v(xtop.xrect.x8.gn2)={7*vstage+vnb}  v(xtop.xrect.x8.ua)={7*vstage+vua}  v(xtop.xrect.x8.ub)={7*vstage+vua}
.ic v(xtop.xrect.x8.pbias)={7*vstage-vpb}  v(xtop.xrect.x8.gp1)={7*vstage-vpb}  v(xtop.xrect.x8.gp2)={7*vstage-vpb}  v(xtop.xrect.x8.la)={7*vstage-vla}  v(xtop.xrect.x8.lb)={7*vstage-vla}
.ic v(xtop.xrect.x8.a)={7.5*vstage}  v(xtop.xrect.x8.b)={7.5*vstage}
.ic v(xtop.xrect.x9.nbias)={8*vstage+vnb}  v(xtop.xrect.x9.gn1)={8*vstage+vnb}  v(xtop.xrect.x9.gn2)={8*vstage+vnb}  v(xtop.xrect.x9.ua)={8*vstage+vua}  v(xtop.xrect.x9.ub)={8*vstage+vua}
.ic v(xtop.xrect.x9.pbias)={8*vstage-vpb}  v(xtop.xrect.x9.gp1)={8*vstage-vpb}  v(xtop.xrect.x9.gp2)={8*vstage-vpb}  v(xtop.xrect.x9.la)={8*vstage-vla}  v(xtop.xrect.x9.lb)={8*vstage-vla}
.ic v(xtop.xrect.x9.a)={8.5*vstage}  v(xtop.xrect.x9.b)={8.5*vstage}
