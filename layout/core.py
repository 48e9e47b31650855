"""raplock core layout: the leaf cells raplock_ring and raplock_comb on sky130A, drawn with klayout.db.

Run:  $PYTHON_EXE layout/core.py [outdir] [pngdir]   (make layout)
Writes outdir/raplock_ring.gds, outdir/raplock_comb.gds and, for a look at the abutment,
outdir/raplock_core.gds (both cells placed; nothing is drawn in it). With pngdir, one PNG per cell.

Floor plan of both cells (bottom to top): VSS rail on a p-tap strip, NMOS row (gates contacted above
the diffusion), N channel (one met2 track a net), middle band (the ring's fourteen ring wires), P
channel, PMOS row (gates contacted below), VDD rail on an n-tap strip; the combiner adds its poly
resistors above. Every device terminal rises on a met1 stub to its net's track (via1); a net with
NMOS and PMOS terminals joins its N and P tracks with a met3 connector (via2) in a device-free zone.
The ring's seven cells sit in the folded order 0 6 1 5 2 4 3; each cell is drawn by one function,
identically, its P half and N half mirror images about the cell's zone. The phase wires P0..P6 and
N0..N6 are the met3 connectors of the cell outputs, straight up to pins on the ring's top edge; the
combiner's slice for phase i stands right above ring cell i, its A/B inputs on met3 from pins on its
bottom edge at the same x, so the two cells meet by abutment (raplock_core.gds shows it).
"""
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------------------------
# Device sizes (um): the one table to edit for a resize. (kind, w, l); kind n, p, plvt, phvt.
# Ring cell devices carry their cell-subcircuit names; the comb's cross pair is drawn as two
# fingers each (w/2), ABBA, and the loads come with two dummy resistors.
RING_CELL = {   # one entry a mirrored pair: SP = XSPP and XSPN, ...
    'SP': ('plvt', 8, 1), 'MP': ('p', 1.68, 0.15), 'MN': ('n', 0.84, 0.15), 'SN': ('n', 4, 2),
    'LN': ('n', 0.55, 3.9), 'LP': ('p', 0.55, 1.3), 'RN': ('n', 0.42, 0.15), 'RP': ('p', 0.84, 0.15),
    'I': ('n', 0.42, 0.5), 'E': ('n', 0.84, 0.15),
}
RING_TOP = {
    'PDN': ('n', 0.42, 0.15), 'PDP': ('p', 0.84, 0.15), 'PRN': ('n', 0.42, 0.15), 'PRP': ('p', 0.84, 0.15),
    'ENN': ('n', 0.42, 0.15), 'ENP': ('p', 0.84, 0.15), 'SN1': ('n', 0.84, 0.15), 'SN2': ('n', 0.84, 0.15),
    'SP1': ('p', 0.84, 0.15), 'SP2': ('p', 0.84, 0.15), 'SBN': ('n', 0.42, 0.15), 'SBP': ('p', 0.84, 0.15),
    'EEN': ('n', 0.42, 0.15), 'EEP': ('p', 0.84, 0.15),
}
COMB = {
    'MI1N': ('n', 0.42, 0.15), 'MI1P': ('p', 0.84, 0.15), 'MI2N': ('n', 0.42, 0.15), 'MI2P': ('p', 0.84, 0.15),
    'MR1': ('phvt', 1, 0.15), 'MREF': ('n', 1.4, 1), 'MOFF': ('n', 0.42, 0.15),
    'MS': ('n', 1, 0.15), 'MU': ('n', 4, 1),                 # switch and current unit, 7 a side
    'MX': ('n', 0.5, 0.15), 'MXT': ('n', 2.8, 1),            # cross pair finger (2 a device), tail
}
RES = {'RREF': (0.35, 62), 'RL': (0.69, 10)}                 # res_high_po (w, l); RL also the dummies

# ---------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the rules the drawing keeps (sky130A, um)
L = {'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20), 'licon': (66, 44),
     'li': (67, 20), 'mcon': (67, 44), 'met1': (68, 20), 'via': (68, 44), 'met2': (69, 20),
     'via2': (69, 44), 'met3': (70, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'npc': (95, 20),
     'lvtn': (125, 44), 'hvtp': (78, 44), 'rpm': (86, 20), 'polyres': (66, 13), 'bound': (235, 4),
     'met1pin': (68, 16), 'met1txt': (68, 5), 'met2pin': (69, 16), 'met2txt': (69, 5),
     'met3pin': (70, 16), 'met3txt': (70, 5)}
EXT = 0.65     # diffusion beyond the gate on each side; S/D contact column 0.3 in from the edge
GAP = 0.3      # diffusion to diffusion between devices (1.1 around lvt/hvt)
TRK = 0.6      # met2 track pitch (track 0.3 wide)
MTRK = 1.2     # ring wire pitch in the middle band: twice, against the coupling between phases
ZONE = 3.0     # half width of a cell's device-free zone (connectors, rail stubs)
DX_O, DX_I = 2.4, 1.0   # connectors of a cell's output (phase wire) and input, each side of the zone centre
Y_NB = 1.6     # NMOS diffusion bottom

ly = db.Layout()
ly.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*L[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sq(cell, layer, x, y, s):
    box(cell, layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def pin(cell, metal, name, x1, y1, x2, y2):
    box(cell, metal + 'pin', x1, y1, x2, y2)
    cell.shapes(ly.layer(*L[metal + 'txt'])).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


class Block:
    """One leaf cell: rows, tracks (met2, one row a net), stubs (met1) and connectors (met3)."""

    def __init__(self, name, nrows, mrows, prows, wn, wp):
        self.c = ly.create_cell(name)
        self.tracks = {}                                        # (row name, segment) -> [x, ...]
        yn0 = Y_NB + wn + 1.3                                   # first N track, above the NMOS gates
        self.y = {}
        y = yn0
        for r in nrows + mrows + prows:
            self.y[r] = y
            y += MTRK if r in mrows else TRK
        self.ypt = y - TRK + 1.3 + wp                           # PMOS diffusion top
        self.nrows, self.prows = set(nrows), set(prows)
        self.dev = []                                           # (x1, x2, kind) for implants

    # -- one MOSFET, one finger: S left, D right (swapped when flip); returns its right edge
    def fet(self, x, kind, w, l, s, g, d, flip=False):
        c, nmos = self.c, kind == 'n'
        x1, x2 = x, x + 2 * EXT + l
        xg = (x1 + x2) / 2
        y1, y2 = (Y_NB, Y_NB + w) if nmos else (self.ypt - w, self.ypt)
        box(c, 'diff', x1, y1, x2, y2)
        sgn = 1 if nmos else -1                                 # gate contact above (n) / below (p)
        ye = y2 if nmos else y1
        box(c, 'poly', xg - l / 2, y1 - 0.13 if nmos else y1 - 0.68, xg + l / 2, y2 + 0.68 if nmos else y2 + 0.13)
        yc = ye + sgn * 0.515                                   # gate contact centre
        if l < 0.33:
            sq(c, 'poly', xg, yc, 0.33)
        sq(c, 'licon', xg, yc, 0.17)
        sq(c, 'npc', xg, yc, 0.37)
        box(c, 'li', xg - 0.085, yc - 0.17, xg + 0.085, yc + 0.17)
        sq(c, 'mcon', xg, yc, 0.17)
        self.stub(xg, yc, g, nmos)
        n = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)           # S/D contacts, 0.34 pitch
        yl = (y1 + y2) / 2 - (n - 1) * 0.17
        for xc, net in ((x1 + 0.3, d if flip else s), (x2 - 0.3, s if flip else d)):
            for k in range(n):
                sq(c, 'licon', xc, yl + k * 0.34, 0.17)
            lo, hi = yl - 0.165, yl + (n - 1) * 0.34 + 0.165
            rail = 'VSS' if nmos else 'VDD'
            if net[0] == rail:                                     # to the tap strip on li
                box(c, 'li', xc - 0.085, 0.5 if nmos else lo, xc + 0.085, hi if nmos else self.ypt + 1.1)
            else:
                box(c, 'li', xc - 0.085, lo, xc + 0.085, hi)
                ym = yl + (n - 1) * 0.34 if nmos else yl
                sq(c, 'mcon', xc, ym, 0.17)
                self.stub(xc, ym, net, nmos)
        imp = 'lvtn' if kind == 'plvt' else 'hvtp' if kind == 'phvt' else None
        if imp:
            box(c, imp, x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        self.dev.append((x1, x2, y1, y2, nmos))
        return x2

    # -- met1 stub from a contact at (x, y0) to the net's track (up from NMOS, down from PMOS)
    def stub(self, x, y0, net, nmos):
        row, seg = net
        yt = self.y[row]
        assert row in (self.nrows if nmos else self.prows), net
        box(self.c, 'met1', x - 0.13, y0 - 0.145 * (1 if nmos else -1), x + 0.13, yt + 0.16 * (1 if nmos else -1))
        sq(self.c, 'via', x, yt, 0.15)
        self.tracks.setdefault((row, seg), []).append(x)

    # -- met3 connector at x from y1 to y2, with via2 on each listed track
    def conn(self, x, y1, y2, taps):
        box(self.c, 'met3', x - 0.2, y1, x + 0.2, y2)
        for row, seg in taps:
            sq(self.c, 'via2', x, self.y[row], 0.2)
            self.tracks.setdefault((row, seg), []).append(x)

    # -- rail stub at a zone centre: the VSS track down to the VSS rail, the VDD track up to VDD
    def railstub(self, x, rail, seg='g'):
        yt = self.y[rail]
        if rail == 'VSS':
            box(self.c, 'met1', x - 0.13, 0.4, x + 0.13, yt + 0.16)
        else:
            box(self.c, 'met1', x - 0.13, yt - 0.16, x + 0.13, self.ypt + 1.2)
        sq(self.c, 'via', x, yt, 0.15)
        self.tracks.setdefault((rail, seg), []).append(x)

    # -- tracks, implants, taps, rails, well and boundary; returns the cell
    def finish(self, width, height, extend=None, rings=()):
        c = self.c
        for (row, seg), xs in self.tracks.items():
            x1, x2 = min(xs) - 0.25, max(xs) + 0.25
            if extend and (row, seg) in extend:
                x1, x2 = min(x1, extend[(row, seg)][0]), max(x2, extend[(row, seg)][1])
            box(c, 'met2', x1, self.y[row] - 0.15, x2, self.y[row] + 0.15)
        for x1, x2, y1, y2, nmos in self.dev:                    # implants, each device its own
            box(c, 'nsdm' if nmos else 'psdm', x1 - GAP / 2, y1 - 0.125, x2 + GAP / 2, y2 + 0.125)
        yp = self.ypt
        for y0, sd in ((0, 'psdm'), (yp, 'nsdm')):              # tap strips and rails
            box(c, 'tap', 0.3, y0 + 0.55, width - 0.3, y0 + 1.05)
            box(c, sd, 0.175, y0 + 0.425, width - 0.175, y0 + 1.175)
            box(c, 'li', 0.3, y0 + 0.5, width - 0.3, y0 + 1.1)
            box(c, 'met1', 0.2, y0 + 0.4, width - 0.2, y0 + 1.2)
            x = 0.6
            while x < width - 0.6:
                sq(c, 'licon', x, y0 + 0.8, 0.17)
                sq(c, 'mcon', x, y0 + 0.8, 0.17)
                x += 0.5
        pin(c, 'met1', 'VSS', 0.2, 0.4, 1.2, 1.2)
        pin(c, 'met1', 'VDD', 0.2, yp + 0.4, 1.2, yp + 1.2)
        wp = max(y2 - y1 for x1, x2, y1, y2, n in self.dev if not n)
        box(c, 'nwell', 0, yp - wp - 1.0, width, yp + 1.4)
        box(c, 'bound', 0, 0, width, height)
        return c


# ---------------------------------------------------------------------------------------------
# raplock_ring
FOLD = [0, 6, 1, 5, 2, 4, 3]                 # cells left to right
POS = {cell: p for p, cell in enumerate(FOLD)}
RN_LOCAL = ['L%d' % i for i in range(8)]
RP_LOCAL = ['Q%d' % i for i in range(8)]
# a cell's own rows lie next to its devices (short stubs on the phase nodes), the quiet global rows
# beyond them; the P half's net and its N twin share a row, left and right of the zone, so both
# halves see the same wiring. OPX/ONX: the latch's cross gates reach over the zone on two rows.
RING_NROWS = RN_LOCAL + ['VSS', 'VBN', 's', 'en', 'INJP', 'INJN']
RING_MROWS = ['R%d' % i for i in range(14)]  # ring wires P0..P6 (R0..R6), N0..N6 (R7..R13)
RING_PROWS = ['VDD', 'VBP', 'sb'] + RP_LOCAL[::-1]
CELL_N = {'OP': 'L0', 'ON': 'L0', 'IP': 'L1', 'IN': 'L1', 'OPX': 'L2', 'ONX': 'L3', 'vnp': 'L4', 'vnn': 'L4',
          'xip': 'L5', 'xin': 'L5'}
CELL_P = {'OP': 'Q0', 'ON': 'Q0', 'IP': 'Q1', 'IN': 'Q1', 'OPX': 'Q2', 'ONX': 'Q3', 'vpp': 'Q4', 'vpn': 'Q4'}
# the P half from the zone outwards; the N half is its mirror image
HALF_N = [('MN', 'vnp', 'IP', 'OP'), ('LN', 'VSS', 'ONX', 'OP'), ('RN', 'VSS', 'GSP', 'OP'),
          ('I', 'xip', 'GIP', 'OP'), ('E', 'VSS', 'GEN', 'xip'), ('SN', 'VSS', 'VBN', 'vnp')]   # (pair, S, G, D)
HALF_P = [('MP', 'vpp', 'IP', 'OP'), ('LP', 'VDD', 'ONX', 'OP'), ('RP', 'VDD', 'GRP', 'OP'), ('SP', 'VDD', 'VBP', 'vpp')]
MIRROR = {'IP': 'IN', 'OP': 'ON', 'OPX': 'ONX', 'vnp': 'vnn', 'vpp': 'vpn', 'xip': 'xin', 'GSP': 'GSN', 'GRP': 'GRN', 'GIP': 'GIN'}
MIRROR.update({v: k for k, v in MIRROR.items()})


def half_width(devs, table):
    w = 0
    for dp, *_ in devs:
        k, _, l = table[dp]
        w += 2 * EXT + l + GAP + (0.8 if k in ('plvt', 'phvt') else 0)
    return w


CW = 2 * (ZONE + max(half_width(HALF_N, RING_CELL), half_width(HALF_P, RING_CELL))) + 0.6   # cell pitch


def cell_nets(i):
    """the global nets on the cell's tie-off and injection gates (raplock_ring's X0..X6)"""
    g = {'GEN': 'VSS', 'GIP': 'VSS', 'GIN': 'VSS'}
    if i == 0:
        g = {'GEN': 'en', 'GIP': 'INJP', 'GIN': 'INJN'}
    if i % 2 == 0:
        g.update(GSP='s', GRP='VDD', GSN='VSS', GRN='sb')
    else:
        g.update(GSP='VSS', GRP='sb', GSN='s', GRN='VDD')
    return g


def ring_cell(b, i, xz):
    """ring cell i with its zone centred at xz; both halves, mirrored"""
    g = cell_nets(i)

    def net(n, nmos):
        if n in g:
            n = g[n]
        local = CELL_N if nmos else CELL_P
        return (local[n], (i, n)) if n in local else (n, 'g')

    for devs, table in ((HALF_N, RING_CELL), (HALF_P, RING_CELL)):
        xl, xr = xz - ZONE, xz + ZONE
        for dp, s, gg, d in devs:
            kind, w, l = table[dp]
            pad = 0.4 if kind in ('plvt', 'phvt') else 0
            nm = kind == 'n'
            wd = 2 * EXT + l
            # P half, left of the zone: S left, D right (towards the zone)
            b.fet(xl - pad - wd, kind, w, l, net(s, nm), net(gg, nm), net(d, nm))
            # N half, the mirror image right of the zone
            m = lambda n: MIRROR.get(n, n)
            b.fet(xr + pad, kind, w, l, net(m(s), nm), net(m(gg), nm), net(m(d), nm), flip=True)
            xl -= wd + GAP + 2 * pad
            xr += wd + GAP + 2 * pad
    b.railstub(xz, 'VSS')
    b.railstub(xz, 'VDD')


def draw_ring():
    b = Block('raplock_ring', RING_NROWS, RING_MROWS, RING_PROWS,
              max(v[1] for v in RING_CELL.values() if v[0] == 'n'),
              max(v[1] for v in RING_CELL.values() if v[0] != 'n'))
    # input inverters, nand and inverters (raplock_ring's own devices), left of cell 0's place
    top_n = {'PD': 'L0', 'PRE': 'L1', 'INJ_EN': 'L2', 'pdb': 'L3', 'preb': 'L4', 'enb': 'L5', 'xs': 'L6', 'sb': 'L7'}
    top_p = {'PD': 'Q0', 'PRE': 'Q1', 'INJ_EN': 'Q2', 'pdb': 'Q3', 'preb': 'Q4', 'enb': 'Q5', 's': 'Q6', 'en': 'Q7'}

    def tn(n, nmos):
        local = top_n if nmos else top_p
        return (local[n], 'top') if n in local else (n, 'g')

    xn = xp = 0.8
    for name, d, gg, s in (('PDN', 'pdb', 'PD', 'VSS'), ('PRN', 'preb', 'PRE', 'VSS'), ('ENN', 'enb', 'INJ_EN', 'VSS'),
                           ('SN1', 's', 'pdb', 'xs'), ('SN2', 'xs', 'preb', 'VSS'), ('SBN', 'sb', 's', 'VSS'),
                           ('EEN', 'en', 'enb', 'VSS')):
        k, w, l = RING_TOP[name]
        xn = b.fet(xn, k, w, l, tn(s, True), tn(gg, True), tn(d, True)) + GAP
    for name, d, gg, s in (('PDP', 'pdb', 'PD', 'VDD'), ('PRP', 'preb', 'PRE', 'VDD'), ('ENP', 'enb', 'INJ_EN', 'VDD'),
                           ('SP1', 's', 'pdb', 'VDD'), ('SP2', 's', 'preb', 'VDD'), ('SBP', 'sb', 's', 'VDD'),
                           ('EEP', 'en', 'enb', 'VDD')):
        k, w, l = RING_TOP[name]
        xp = b.fet(xp, k, w, l, tn(s, False), tn(gg, False), tn(d, False)) + GAP
    xc = max(xn, xp) + 0.6
    for n in ('PD', 'PRE', 'INJ_EN', 'pdb', 'preb', 'enb', 's', 'sb', 'en'):     # N track to P track
        b.conn(xc, b.y[tn(n, True)[0]] - 0.2, b.y[tn(n, False)[0]] + 0.2, [tn(n, True), tn(n, False)])
        xc += 0.8
    x0 = max(xc + 0.4, comb_extras_width())                                    # cell 0's place starts here
    xz = {i: x0 + POS[i] * CW + CW / 2 for i in range(7)}
    for i in range(7):
        ring_cell(b, i, xz[i])
    # phase wires and ring wires: OP/ON straight up to the top edge (pins P_i/N_i), IP/IN joined
    height = b.ypt + 1.6
    ext = {}
    seglen = 2 * CW + 2 * (DX_O - DX_I)
    for i in range(7):
        j = (i + 1) % 7
        for side, (o, n_in, dx_o, dx_i, r) in enumerate((('OP', 'IP', -DX_O, -DX_I, 'R%d' % i),
                                                         ('ON', 'IN', DX_O, DX_I, 'R%d' % (7 + i)))):
            xo, xi = xz[i] + dx_o, xz[j] + dx_i
            x = o + 'X'                                # the cross-gate row of the same node
            b.conn(xo, b.y[CELL_N[o]] - 0.2, height, [(CELL_N[o], (i, o)), (CELL_N[x], (i, x)), (r, 'g'),
                                                      (CELL_P[o], (i, o)), (CELL_P[x], (i, x))])
            pin(b.c, 'met3', ('P%d' if side == 0 else 'N%d') % i, xo - 0.2, height - 0.5, xo + 0.2, height)
            b.conn(xi, b.y[CELL_N[n_in]] - 0.2, b.y[CELL_P[n_in]] + 0.2,
                   [(CELL_N[n_in], (j, n_in)), (r, 'g'), (CELL_P[n_in], (j, n_in))])
            lo, hi = min(xo, xi) - 0.25, max(xo, xi) + 0.25   # every ring wire as long as the longest
            short = seglen + 0.5 - (hi - lo)
            if hi + short < x0 + 7 * CW:
                hi += short
            else:
                lo -= short
            ext[(r, 'g')] = (lo, hi)
    width = x0 + 7 * CW + 0.4
    for r, segs in (('VBN', 'g'), ('INJP', 'g'), ('INJN', 'g'), ('VBP', 'g'), ('L0', 'top'), ('L1', 'top'), ('L2', 'top')):
        lo, hi = ext.get((r, segs), (0.2, max(b.tracks[(r, segs)]) + 0.25))
        ext[(r, segs)] = (0.2, hi)
    c = b.finish(width, height, ext)
    for name, r in (('VBN', 'VBN'), ('INJP', 'INJP'), ('INJN', 'INJN'), ('VBP', 'VBP'), ('PD', 'L0'), ('PRE', 'L1'),
                    ('INJ_EN', 'L2')):
        pin(c, 'met2', name, 0.2, b.y[r] - 0.15, 0.8, b.y[r] + 0.15)
    return c, xz, height, width, x0


# ---------------------------------------------------------------------------------------------
# raplock_comb
COMB_NROWS = ['L0', 'L1', 'L2', 'L3', 'OUTN', 'OUTP', 'sx', 'vbn']
COMB_PROWS = ['Q0', 'Q1', 'Q2', 'Q3']


def resistor(c, x, y, w, l):
    """res_high_po of width w, body l (the polyres marker), heads 2.16 long with one 2.0 um contact;
    returns the two head contact centres"""
    box(c, 'poly', x - 2.16, y, x + l + 2.16, y + w)
    box(c, 'polyres', x, y, x + l, y + w)
    box(c, 'psdm', x - 2.27, y - 0.11, x + l + 2.27, y + w + 0.11)
    box(c, 'npc', x - 2.26, y - 0.1, x + l + 2.26, y + w + 0.1)
    heads = []
    for xa in (x - 2.08, x + l + 0.08):
        box(c, 'licon', xa, y + w / 2 - 0.095, xa + 2.0, y + w / 2 + 0.095)
        box(c, 'li', xa - 0.08, y + w / 2 - 0.175, xa + 2.08, y + w / 2 + 0.175)
        for k in range(5):
            sq(c, 'mcon', xa + 0.2 + k * 0.4, y + w / 2, 0.17)
        box(c, 'met1', xa - 0.05, y + w / 2 - 0.145, xa + 2.05, y + w / 2 + 0.145)
        heads.append((xa + 1.0, y + w / 2))
    return heads


def stack(c, x, y):
    """met1 to met3 at (x, y): via1, met2 pad, via2"""
    sq(c, 'via', x, y, 0.15)
    box(c, 'met2', x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sq(c, 'via2', x, y, 0.2)


COMB_EXTRAS_N = ['MI1N', 'MI2N', 'MOFF', 'MREF', 'MXT', 'MX', 'MX', 'MX', 'MX']


def comb_extras_width():
    return 0.8 + sum(2 * EXT + COMB[n][2] + GAP for n in COMB_EXTRAS_N) + 0.6 + 3 * 0.8 + 0.4


def draw_comb(xz, width):
    wn = max(COMB['MU'][1], COMB['MREF'][1], COMB['MXT'][1])
    b = Block('raplock_comb', COMB_NROWS, [], COMB_PROWS, wn, COMB['MR1'][1])
    top_n = {'PD': 'L0', 'pdb': 'L1', 'pdi': 'L2'}
    top_p = {'PD': 'Q0', 'pdb': 'Q1', 'pdi': 'Q2', 'nr': 'Q3'}

    def tn(n, nmos):
        local = top_n if nmos else top_p
        return (local[n], 'top') if n in local else (n, 'g')

    x = 0.8
    devs = [('MI1N', 'pdb', 'PD', 'VSS'), ('MI2N', 'pdi', 'pdb', 'VSS'), ('MOFF', 'vbn', 'pdi', 'VSS'),
            ('MREF', 'vbn', 'vbn', 'VSS'), ('MXT', 'sx', 'vbn', 'VSS'),
            ('MX', 'OUTP', 'OUTN', 'sx'), ('MX', 'OUTN', 'OUTP', 'sx'),        # cross pair ABBA: X1 X2
            ('MX', 'OUTN', 'OUTP', 'sx'), ('MX', 'OUTP', 'OUTN', 'sx')]        # X2 X1
    for k, (name, d, gg, s) in enumerate(devs):
        kind, w, l = COMB[name]
        x = b.fet(x, kind, w, l, tn(s, True), tn(gg, True), tn(d, True), flip=k in (6, 8)) + GAP
    xn = x
    x = 0.8
    for name, d, gg, s in (('MI1P', 'pdb', 'PD', 'VDD'), ('MI2P', 'pdi', 'pdb', 'VDD'), ('MR1', 'nr', 'pdi', 'VDD')):
        kind, w, l = COMB[name]
        x = b.fet(x, kind, w, l, tn(s, False), tn(gg, False), tn(d, False)) + GAP + (0.8 if kind == 'phvt' else 0)
    xc = max(xn, x) + 0.6
    for n in ('PD', 'pdb', 'pdi'):
        b.conn(xc, b.y[tn(n, True)[0]] - 0.2, b.y[tn(n, False)[0]] + 0.2, [tn(n, True), tn(n, False)])
        xc += 0.8
    assert xc < min(xz.values()) - CW / 2, 'comb extras wider than the ring extras'
    # slices: switch and unit per phase, right above ring cell i; side A (P phases) left of the zone
    kS, wS, lS = COMB['MS']
    kU, wU, lU = COMB['MU']
    for i in range(7):
        z = xz[i]
        dS, dU = 2 * EXT + lS, 2 * EXT + lU
        b.fet(z - ZONE - dS, kS, wS, lS, ('L2', i), ('L0', i), ('OUTN', 'g'))
        b.fet(z - ZONE - dS - GAP - dU, kU, wU, lU, ('VSS', 'g'), ('vbn', 'g'), ('L2', i))
        b.fet(z + ZONE, kS, wS, lS, ('L3', i), ('L1', i), ('OUTP', 'g'), flip=True)
        b.fet(z + ZONE + dS + GAP, kU, wU, lU, ('VSS', 'g'), ('vbn', 'g'), ('L3', i), flip=True)
        for dx, row, nm in ((-DX_O, 'L0', 'A%d'), (DX_O, 'L1', 'B%d')):
            b.conn(z + dx, 0, b.y[row] + 0.2, [(row, i)])
            pin(b.c, 'met3', nm % i, z + dx - 0.2, 0, z + dx + 0.2, 0.5)
    # resistors above the VDD rail: dummy, RLN, RLP, dummy (one pitch apart), then RREF
    c = b.c
    wl, ll = RES['RL']
    wr, lr = RES['RREF']
    yr = b.ypt + 2.4
    xr = min(xz.values()) - CW / 2 + 3.0
    xv = xr - 2.08 - 0.05                                     # VDD bar, left heads
    drops = []
    for k, what in enumerate(('dummy', 'OUTN', 'OUTP', 'dummy')):
        h = resistor(c, xr, yr + k * 1.6, wl, ll)
        box(c, 'met1', xv, h[0][1] - 0.145, xv + 0.4, h[0][1] + 0.145)
        if what == 'dummy':                                   # both ends on VDD: a shorted dummy
            box(c, 'met1', h[0][0], h[0][1] - 0.145, h[1][0], h[0][1] + 0.145)
        else:
            xd = h[1][0] + (0.5 if what == 'OUTN' else -0.5)
            stack(c, xd, h[1][1])
            drops.append((xd, h[1][1], what))
    box(c, 'met1', xv, b.ypt + 0.4, xv + 0.4, yr + 3 * 1.6 + wl / 2 + 0.145)
    yref = yr + 4 * 1.6 + 0.4
    h = resistor(c, xr, yref, wr, lr)
    stack(c, h[0][0] + 0.5, h[0][1])
    drops.append((h[0][0] + 0.5, h[0][1], 'Q3'))             # nr, to MR1's drain
    stack(c, h[1][0], h[1][1])
    drops.append((h[1][0], h[1][1], 'vbn'))
    for xd, yd, row in drops:
        seg = 'top' if row == 'Q3' else 'g'
        b.conn(xd, b.y[row] - 0.2, yd + 0.2, [(row, seg)])
    box(c, 'rpm', xr - 2.36, yr - 0.2, xr + lr + 2.36, yref + wr + 0.2)   # one marker over all five
    height = yref + wr + 1.0
    ext = {('L0', 'top'): (0.2, max(b.tracks[('L0', 'top')]) + 0.25),
           ('OUTP', 'g'): (min(b.tracks[('OUTP', 'g')]) - 0.25, width - 0.2),
           ('OUTN', 'g'): (min(b.tracks[('OUTN', 'g')]) - 0.25, width - 0.2)}
    c = b.finish(width, height, ext)
    pin(c, 'met2', 'PD', 0.2, b.y['L0'] - 0.15, 0.8, b.y['L0'] + 0.15)
    pin(c, 'met2', 'OUTP', width - 0.8, b.y['OUTP'] - 0.15, width - 0.2, b.y['OUTP'] + 0.15)
    pin(c, 'met2', 'OUTN', width - 0.8, b.y['OUTN'] - 0.15, width - 0.2, b.y['OUTN'] + 0.15)
    return c, height


def png(cell, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(path)
    lyp = os.path.expandvars('$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp')
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path.replace('.gds', '.png'), 900, 360)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout'
    os.makedirs(out, exist_ok=True)
    ring, xz, hring, width, x0 = draw_ring()
    comb, hcomb = draw_comb(xz, width)
    for c in (ring, comb):
        one = db.Layout()
        one.dbu = ly.dbu
        one.create_cell(c.name).copy_tree(c)
        one.write(os.path.join(out, c.name + '.gds'))
    core = ly.create_cell('raplock_core')                     # the two leaves abutted, for a look
    core.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(0, 0)))
    core.insert(db.DCellInstArray(comb.cell_index(), db.DTrans(0, hring)))
    one = db.Layout()
    one.dbu = ly.dbu
    one.create_cell('raplock_core').copy_tree(core)
    one.write(os.path.join(out, 'raplock_core.gds'))
    print('raplock_ring %.2f x %.2f um, raplock_comb %.2f x %.2f um, cell pitch %.2f um'
          % (width, hring, width, hcomb, CW))
    if len(sys.argv) > 2:
        for n in ('raplock_ring', 'raplock_comb'):
            png(n, os.path.join(out, n + '.gds'))
            os.replace(os.path.join(out, n + '.png'), os.path.join(sys.argv[2], n + '.png'))


if __name__ == '__main__':
    main()
