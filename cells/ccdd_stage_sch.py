#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ccdd_stage_sch.py  Types out the CCDD stage schematic
# ----------------------------------------------------------------------------
# Writes ccdd_stage.sch to standard output, after checking that no wire
# touches a pin of another net and that every pin is reached.
import sys, itertools

SIZES = dict(
    M1=dict(w='6u', l='0.5u', ng=2), M2=dict(w='6u', l='0.5u', ng=2),
    M3=dict(w='20u', l='0.13u', ng=4), M4=dict(w='20u', l='0.13u', ng=4),
)

PR = 'sg13g2_pr/'
out = []
pins = []      # (x, y, net, owner)
wires = []     # (x1, y1, x2, y2, net)
labs = []

out.append('v {xschem version=3.4.6 file_version=1.2}')
for k in 'GKVSE':
    out.append(k + ' {}')


def pin_offsets(sym, rot):
    base = {
        'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
        'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
        'cap': {'c0': (0, -30), 'c1': (0, 30)},
        'res': {'P': (0, -30), 'M': (0, 30)},
        'iso': {'isosub': (0, -60), 'nwell': (0, 0), 'sub': (0, 60)},
    }[sym]
    res = {}
    for k, (dx, dy) in base.items():
        if rot == 0:
            res[k] = (dx, dy)
        elif rot == 1:      # xschem rotation 1: (x, y) -> (-y, x)
            res[k] = (-dy, dx)
        elif rot == 2:
            res[k] = (-dx, -dy)
        elif rot == 3:
            res[k] = (dy, -dx)
    return res


def mirror_x(offs):
    return {k: (-dx, dy) for k, (dx, dy) in offs.items()}


def inst(kind, name, x, y, nets, attrs, rot=0, flip=0, note=None, note_at=None):
    symfile = {'nmos': PR + 'sg13_lv_nmos.sym', 'pmos': PR + 'sg13_lv_pmos.sym',
               'cap': PR + 'cap_cmim.sym',
               'res': PR + 'rhigh.sym', 'iso': PR + 'isolbox.sym'}[kind]
    offs = pin_offsets(kind, rot)
    if flip:
        offs = mirror_x(offs)
    out.append('C {%s} %d %d %d %d {name=%s %s}' % (symfile, x, y, rot, flip, name, attrs))
    for p, net in nets.items():
        dx, dy = offs[p]
        pins.append((x + dx, y + dy, net, name))
    if note:
        nx, ny = note_at if note_at else (x + 60, y - 10)
        out.append('T {; %s} %d %d 0 0 0.2 0.2 {}' % (note, nx, ny))
    return {p: (x + offs[p][0], y + offs[p][1]) for p in nets}


def nmos(name, x, y, d, g, s, b, flip=0, note=None, note_at=None, sz=None):
    sz = sz or SIZES.get(name)
    a = 'l=%s w=%s ng=%d m=1 model=sg13_lv_nmos spiceprefix=X' % (sz['l'], sz['w'], sz['ng'])
    return inst('nmos', name, x, y, dict(D=d, G=g, S=s, B=b), a, flip=flip, note=note, note_at=note_at)


def pmos(name, x, y, d, g, s, b, flip=0, note=None, note_at=None, sz=None):
    sz = sz or SIZES.get(name)
    a = 'l=%s w=%s ng=%d m=1 model=sg13_lv_pmos spiceprefix=X' % (sz['l'], sz['w'], sz['ng'])
    return inst('pmos', name, x, y, dict(D=d, G=g, S=s, B=b), a, flip=flip, note=note, note_at=note_at)


def cap(name, x, y, top, bot, side, rot=0, note=None, note_at=None):
    a = 'model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X' % (side, side)
    return inst('cap', name, x, y, dict(c0=top, c1=bot), a, rot=rot, note=note, note_at=note_at)


def res(name, x, y, top, bot, rot=0, note=None, note_at=None):
    a = 'w=0.5e-6 l=101e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1'
    return inst('res', name, x, y, dict(P=top, M=bot), a, rot=rot, note=note, note_at=note_at)


def iso(name, x, y, p, n, l, w, note=None, note_at=None):
    a = 'model=isolbox l=%s w=%s spiceprefix=X' % (l, w)
    return inst('iso', name, x, y, dict(isosub=p, nwell=n, sub='gnd'), a, note=note, note_at=note_at)


nlab = [0]


def lab(pt, net, left=False):
    nlab[0] += 1
    x, y = pt
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 0 if left else 1, nlab[0], net))
    labs.append((x, y, net))


def tag(pt, net):
    nlab[0] += 1
    x, y = pt
    out.append('C {lab_wire.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, nlab[0], net))
    labs.append((x, y, net))


def wire(net, *pts):
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        assert x1 == x2 or y1 == y2, (net, pts)
        out.append('N %d %d %d %d {lab=%s}' % (x1, y1, x2, y2, net))
        wires.append((x1, y1, x2, y2, net))


def text(s, x, y):
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))


# ------------------------------------------------------------ stage
text('; typed by ccdd_stage_sch.py', -300, -1040)
# ports
for i, (p, n) in enumerate((('rfp', -600), ('rfn', -560), ('vlo', -520), ('vhi', -480), ('gnd', -440))):
    out.append('C {iopin.sym} -500 %d 0 0 {name=p%d lab=%s}' % (n, i + 1, p))

# ------------------------------------------------------------ main stage
text('; Differential-drive stage. Each branch node is pumped from vlo to vhi by one NMOS and one PMOS, whose gates take the opposite line through a capacitor', -300, -1000)

# branch a
m3 = pmos('M3', 0, -100, 'a', 'gp1', 'vhi', 'vhi',
          note='20u at 0.13u. 15u, 30u and 0.25u passed less at ss, 0 C and -14 dBm or at ff, 70 C and -10 dBm', note_at=(-420, -290))
lab(m3['S'], 'vhi'); lab(m3['B'], 'vhi')
m1 = nmos('M1', 0, 100, 'a', 'gn1', 'vlo', 'vlo',
          note='L 0.5u gives the most current per fF at ss and 0 C', note_at=(-420, 280))
lab(m1['S'], 'vlo'); lab(m1['B'], 'vlo')
wire('a', m3['D'], (20, 0), m1['D'])
c1 = cap('C1', 120, -30, 'rfp', 'a', '20', note='600 fF, ten times the load of node a', note_at=(60, -90))
lab(c1['c0'], 'rfp')
wire('a', (20, 0), c1['c1'])

c5 = cap('C5', -100, -130, 'rfn', 'gp1', '16.3', note='400 fF, 94% of the line swing reaches the gate', note_at=(-420, -250))
lab(c5['c0'], 'rfn', left=True)
r3 = res('R3', -180, -130, 'gp1', 'pbias', rot=2)
wire('gp1', m3['G'], c5['c1'], r3['P'])

c3 = cap('C3', -100, 70, 'rfn', 'gn1', '16.3')
lab(c3['c0'], 'rfn', left=True)
r1 = res('R1', -180, 130, 'gn1', 'nbias', note='300 kohm, 130 ns on the gate node, 1.3 uW of RF loss in all', note_at=(-420, 250))
wire('gn1', m1['G'], c3['c1'], r1['P'])

# branch b
m4 = pmos('M4', 600, -100, 'b', 'gp2', 'vhi', 'vhi', flip=1)
lab(m4['S'], 'vhi', left=True); lab(m4['B'], 'vhi', left=True)
m2 = nmos('M2', 600, 100, 'b', 'gn2', 'vlo', 'vlo', flip=1)
lab(m2['S'], 'vlo', left=True); lab(m2['B'], 'vlo', left=True)
wire('b', m4['D'], (580, 0), m2['D'])
c2 = cap('C2', 480, -30, 'rfn', 'b', '20')
lab(c2['c0'], 'rfn', left=True)
wire('b', (580, 0), c2['c1'])

c6 = cap('C6', 700, -130, 'rfp', 'gp2', '16.3')
lab(c6['c0'], 'rfp')
r4 = res('R4', 780, -130, 'gp2', 'pbias', rot=2)
wire('gp2', m4['G'], c6['c1'], r4['P'])

c4 = cap('C4', 700, 70, 'rfp', 'gn2', '16.3')
lab(c4['c0'], 'rfp')
r2 = res('R2', 780, 130, 'gn2', 'nbias')
wire('gn2', m2['G'], c4['c1'], r2['P'])

# gate rails
wire('nbias', r1['M'], (-180, 220), (240, 220), (780, 220), r2['M'])
wire('pbias', r3['M'], (-180, -220), (240, -220), (780, -220), r4['M'])

# wells, reservoir and line loads
d1 = iso('D1', 300, 360, 'vlo', 'vhi', '8e-6', '12e-6', note='encloses M1, M2, M21 and M22', note_at=(360, 350))
lab(d1['isosub'], 'vlo'); lab(d1['nwell'], 'vhi'); lab((300, 420), 'gnd')
c7 = cap('C7', 300, -330, 'vhi', 'vlo', '18.3', note='0.5 pF, 6 mV ripple at 12 uA', note_at=(360, -340))
lab(c7['c0'], 'vhi'); lab(c7['c1'], 'vlo')

# ------------------------------------------------------------ NMOS gate rail
text('; Unloaded replica stage. nbias sits one open-circuit stage voltage above vlo', -300, 440)
c21 = cap('C21', 0, 500, 'rfp', 'ua', '6', note='50 fF, the replica loads ua with a few fF', note_at=(-420, 490))
lab(c21['c0'], 'rfp')
c22 = cap('C22', 600, 500, 'rfn', 'ub', '6')
lab(c22['c0'], 'rfn')
m23 = pmos('M23', 150, 600, 'ua', 'ub', 'nbias', 'nbias', sz=dict(w='2u', l='0.25u', ng=1))
m21 = nmos('M21', 150, 760, 'ua', 'ub', 'vlo', 'vlo', sz=dict(w='1u', l='0.5u', ng=1),
           note='unloaded, so 1 um passes its leakage', note_at=(-420, 770))
lab(m21['S'], 'vlo'); lab(m21['B'], 'vlo')
m24 = pmos('M24', 450, 600, 'ub', 'ua', 'nbias', 'nbias', flip=1, sz=dict(w='2u', l='0.25u', ng=1))
m22 = nmos('M22', 450, 760, 'ub', 'ua', 'vlo', 'vlo', flip=1, sz=dict(w='1u', l='0.5u', ng=1))
lab(m22['S'], 'vlo', left=True); lab(m22['B'], 'vlo', left=True)
wire('ua', m23['D'], (170, 680), m21['D'])
wire('ub', m24['D'], (430, 710), m22['D'])
wire('ua', c21['c1'], (0, 680), (170, 680), (280, 680), (280, 650), (500, 650))
wire('ua', m24['G'], (500, 600), (500, 650), (500, 760), m22['G'])
wire('ub', c22['c1'], (600, 710), (430, 710), (100, 710))
wire('ub', m23['G'], (100, 600), (100, 710), (100, 760), m21['G'])
wire('nbias', m23['B'], m23['S'], (170, 540), (240, 540), (300, 540), (430, 540), m24['S'], m24['B'])
c23 = cap('C23', 300, 570, 'nbias', 'vlo', '6', note='50 fF, holds the bias against gate coupling', note_at=(660, 560))
lab(c23['c1'], 'vlo')
wire('nbias', (240, 220), (240, 540))

# ------------------------------------------------------------ PMOS gate rail
text('; Replica stage clamped between pbias and vlo, so pbias sits one stage voltage plus one open-circuit', -300, -1060)
text('; stage voltage below vhi. The PMOS, the weaker device at ss and 0 C, gets the stage voltage as static bias', -300, -1030)
c31 = cap('C31', 0, -880, 'rfp', 'la', '6')
lab(c31['c0'], 'rfp')
c32 = cap('C32', 600, -880, 'rfn', 'lb', '6')
lab(c32['c0'], 'rfn')
m33 = pmos('M33', 150, -760, 'la', 'lb', 'vlo', 'vhi', sz=dict(w='2u', l='0.25u', ng=1))
lab(m33['S'], 'vlo'); lab(m33['B'], 'vhi')
m31 = nmos('M31', 150, -600, 'la', 'lb', 'pbias', 'pbias', sz=dict(w='1u', l='0.5u', ng=1))
m34 = pmos('M34', 450, -760, 'lb', 'la', 'vlo', 'vhi', flip=1, sz=dict(w='2u', l='0.25u', ng=1))
lab(m34['S'], 'vlo', left=True); lab(m34['B'], 'vhi', left=True)
m32 = nmos('M32', 450, -600, 'lb', 'la', 'pbias', 'pbias', flip=1, sz=dict(w='1u', l='0.5u', ng=1))
wire('la', m33['D'], (170, -680), m31['D'])
wire('lb', m34['D'], (430, -650), m32['D'])
wire('la', c31['c1'], (0, -680), (170, -680), (280, -680), (280, -710), (500, -710))
wire('la', m34['G'], (500, -760), (500, -710), (500, -600), m32['G'])
wire('lb', c32['c1'], (600, -650), (430, -650), (100, -650))
wire('lb', m33['G'], (100, -760), (100, -650), (100, -600), m31['G'])
wire('pbias', m31['B'], m31['S'], (170, -540), (240, -540), (300, -540), (430, -540), m32['S'], m32['B'])
wire('pbias', (430, -540), (640, -540))
c33 = cap('C33', 300, -570, 'vhi', 'pbias', '6')
lab(c33['c0'], 'vhi')
d31 = iso('D31', 640, -480, 'pbias', 'vhi', '6e-6', '6.5e-6', note='own well for M31 and M32 at pbias', note_at=(700, -490))
lab(d31['nwell'], 'vhi'); lab((640, -420), 'gnd')
wire('pbias', (240, -220), (240, -540))

# net names
for pt, net in (((20, 0), 'a'), ((580, 0), 'b'), ((-100, 100), 'gn1'), ((-100, -100), 'gp1'),
                ((700, 100), 'gn2'), ((700, -100), 'gp2'), ((240, 220), 'nbias'), ((240, -220), 'pbias'),
                ((170, 680), 'ua'), ((430, 710), 'ub'), ((170, -680), 'la'), ((430, -650), 'lb')):
    tag(pt, net)


# ------------------------------------------------------------ geometry check
def on_seg(px, py, w):
    x1, y1, x2, y2, _ = w
    if x1 == x2 == px:
        return min(y1, y2) <= py <= max(y1, y2)
    if y1 == y2 == py:
        return min(x1, x2) <= px <= max(x1, x2)
    return False

errors = []
points = [(x, y, n, o) for x, y, n, o in pins] + [(x, y, n, 'lab') for x, y, n in labs]
for w in wires:
    for x, y, n, o in points:
        if on_seg(x, y, w) and n != w[4]:
            errors.append('wire %s touches %s pin of %s (%s) at %d,%d' % (w[4], n, o, o, x, y))
    for v in wires:
        if v is w or v[4] == w[4]:
            continue
        for (x, y) in ((v[0], v[1]), (v[2], v[3])):
            if on_seg(x, y, w):
                errors.append('wire %s end on wire %s at %d,%d' % (v[4], w[4], x, y))
# every pin must be reached by a wire or a label
for x, y, n, o in pins:
    hit = any(on_seg(x, y, w) for w in wires) or any((x, y) == (lx, ly) for lx, ly, _ in labs)
    if not hit:
        errors.append('pin %s of %s at %d,%d not connected' % (n, o, x, y))
for x1, y1, n1, o1 in points:
    for x2, y2, n2, o2 in points:
        if (x1, y1) == (x2, y2) and n1 != n2:
            errors.append('pins %s/%s of %s/%s coincide' % (n1, n2, o1, o2))
if errors:
    sys.stderr.write('\n'.join(sorted(set(errors))) + '\n')
    sys.exit(1)
print('\n'.join(out))
