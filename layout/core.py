"""raplock core layout: the leaf cells raplock_ring and raplock_comb on sky130A, drawn with klayout.db.

Run:  $PYTHON_EXE layout/core.py [outdir] [pngdir]   (make layout)
Writes outdir/raplock_ring.gds, outdir/raplock_comb.gds and, for a look at the abutment,
outdir/raplock_core.gds (both cells placed; nothing is drawn in it). With pngdir, one PNG per cell.

Floor plan. raplock_ring, bottom to top: VSS strip, N row 1 (the bias devices), band T1, N row 2 (the
nfets on the phase nodes), band T2 (four met2 rows, the phase nodes' own), P row 2, band T3, P row 1
(the injection pull-ups and their switches around the zone, the starve pfets outside), VDD strip; its
seven cells sit in the folded order 0 6 1 5 2 4 3 at a pitch set by the sizes (15.6 um at the committed
ones), each drawn by one function, its P half and N half mirror images about the cell's zone. The
phase wires P0..P6 and N0..N6 are the met3 connectors of the cell outputs, straight up to pins on the
ring's top edge; the ring wires run on met4 rows over the cells, P_i's and N_i's on rows mirrored about
the band's empty middle row, over the same x, their input connectors equally long, so that the two
nodes of a cell carry the same wiring (python3 -m raplock.pnbalance on the extraction, make balance); VSS shields (a met3 wire at each zone centre, a met4 wire between every two rows) keep the
phases' wires from coupling to each other. raplock_comb keeps one NMOS row, met2
rows above it and a PMOS row, with its poly resistors above: its slice for phase i stands right above
ring cell i, its A/B inputs on met3 from pins on its bottom edge at the same x, so the two cells meet
by abutment (raplock_core.gds shows it). Every device terminal rises (or falls) on a met1 stub to its
net's met2 row.
"""
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------------------------
# Device sizes (um): the one table to edit for a resize. (kind, w, l); kind n, p, plvt, phvt.
# Ring cell devices carry their cell-subcircuit names; the comb's cross pair is drawn as two
# fingers each (w/2), ABBA, and the loads come with two dummy resistors. A ring resize is RING_CELL
# alone (and the same sizes in cells/raplock_ring.spice, which LVS compares): the starve devices SP
# and SN are folded into fingers, or SN stood upright, by plan(), and the cell pitch and the rows'
# heights follow; MP or MN may become lvt (plvt) or wider. Tried: SP plvt w 4..16 l 1..4, SN w 2..8
# l 2..8, MP plvt 1.68/0.35, MN w 1.68 (notes/layout-ring-redraw.md).
RING_CELL = {   # one entry a mirrored pair: SP = XSPP and XSPN, ..., J = XJP and XJN, F = XFP and XFN
    'SP': ('plvt', 8, 1), 'MP': ('plvt', 1.68, 0.35), 'MN': ('n', 0.84, 0.15), 'SN': ('n', 4, 2),
    'LN': ('n', 0.55, 3.9), 'LP': ('p', 0.55, 1.3), 'RN': ('n', 0.42, 0.15), 'RP': ('p', 0.84, 0.15),
    'I': ('n', 0.42, 0.5), 'E': ('n', 0.84, 0.15),
    'J': ('plvt', 2, 0.5), 'F': ('plvt', 1.68, 0.35),               # injection pull-up (w 1 to 3 fits), its switch
}
RING_TOP = {
    'PDN': ('n', 0.42, 0.15), 'PDP': ('p', 0.84, 0.15), 'PRN': ('n', 0.42, 0.15), 'PRP': ('p', 0.84, 0.15),
    'ENN': ('n', 0.42, 0.15), 'ENP': ('p', 0.84, 0.15), 'SN1': ('n', 0.84, 0.15), 'SN2': ('n', 0.84, 0.15),
    'SP1': ('p', 0.84, 0.15), 'SP2': ('p', 0.84, 0.15), 'SBN': ('n', 0.42, 0.15), 'SBP': ('p', 0.84, 0.15),
    'EEN': ('n', 0.42, 0.15), 'EEP': ('p', 0.84, 0.15), 'IPN': ('n', 0.42, 0.15), 'IPP': ('p', 0.84, 0.15),
    'INN': ('n', 0.42, 0.15), 'INP': ('p', 0.84, 0.15),
}
COMB = {
    'MI1N': ('n', 0.42, 0.15), 'MI1P': ('p', 0.84, 0.15), 'MI2N': ('n', 0.42, 0.15), 'MI2P': ('p', 0.84, 0.15),
    'MR1': ('phvt', 1, 0.15), 'MREF': ('n', 1.4, 1.5), 'MOFF': ('n', 0.42, 0.15),
    'MS': ('n', 1, 0.4), 'MU': ('n', 4, 1.5),                # switch and current unit, 7 a side, long for matching
    'MX': ('n', 0.5, 0.15), 'MXT': ('n', 2.8, 1.5),          # cross pair finger (2 a device), tail (l as MU)
}
RES = {'RREF': (0.35, 62), 'RL': (0.69, 10)}                 # res_high_po (w, l); RL also the dummies

# ---------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the rules the drawing keeps (sky130A, um)
L = {'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20), 'licon': (66, 44),
     'li': (67, 20), 'mcon': (67, 44), 'met1': (68, 20), 'via': (68, 44), 'met2': (69, 20),
     'via2': (69, 44), 'met3': (70, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'npc': (95, 20),
     'lvtn': (125, 44), 'hvtp': (78, 44), 'rpm': (86, 20), 'polyres': (66, 13), 'bound': (235, 4),
     'met1pin': (68, 16), 'met1txt': (68, 5), 'met2pin': (69, 16), 'met2txt': (69, 5),
     'met3pin': (70, 16), 'met3txt': (70, 5), 'via3': (70, 44), 'met4': (71, 20)}
EXT = 0.65     # diffusion beyond the gate on each side; S/D contact column 0.3 in from the edge
GAP = 0.3      # diffusion to diffusion between devices (1.1 around lvt/hvt)
TRK = 0.6      # met2 track pitch (track 0.3 wide)
MTRK = 1.2     # pitch of a Block's middle rows
ZONE = 3.0     # half width of a combiner slice's device-free zone (its input connectors)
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
    def finish(self, width, height, extend=None, nwell_y1=None):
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
        if nwell_y1 is None:
            nwell_y1 = yp - max(y2 - y1 for x1, x2, y1, y2, n in self.dev if not n) - 1.0
        box(c, 'nwell', 0, nwell_y1, width, yp + 1.4)
        box(c, 'bound', 0, 0, width, height)
        return c


# ---------------------------------------------------------------------------------------------
# raplock_ring, compact: a cell pitch CW of 15.6 um at the committed sizes, the wiring of a phase node
# held near the schematic's 12 fF estimate (notes/layout-ring-wire-load.md). A cell, bottom to top:
#   VSS strip | N row 1: the bias devices SN (fingers, or upright for a long l), E (sources on the
#   strip) | band T1 (their nets)
#   | N row 2: MN, RN, I, the nfets on the phase node, gates contacted above | band T2
#   | P row 2: MP, LP, RP, gates contacted below | band T3
#   | P row 1: the injection stack J, F in the middle, SP (SP_NF fingers) outside | VDD strip
# A substrate tap under T1 and a well tap in P row 2 at each zone centre keep a tall cell's
# diffusions within 15 um of a tap.
# The latch nfet LN (l=3.9) stands upright between N row 2 and the zone. A phase node's drains and
# gates reach one short met2 row of T2 from both sides (N row 2 from below, P row 2 from above), so
# the node holds a few um of met2, one met3 connector in the zone (the phase wire, straight up to its
# pin on the top edge) and one met4 ring wire. The injection pull-up J, its switch F and their mirror
# images are one diffusion across the zone in P row 1 (OP | J | xjp | F | VDD | F | xjn | J | ON), with
# no contact on xjp/xjn and VDD at the zone centre; J's drain reaches the phase wire above it by a
# met2 jog of 0.7 um, so the pull-ups add no row and no connector to a phase node. Rows of a cell's
# own nets hold the P net left of the zone and its N twin right of it; the global rows between (s,
# VSS3, sb, VDD3) shield them.
FOLD = [0, 6, 1, 5, 2, 4, 3]                 # cells left to right
POS = {cell: p for p, cell in enumerate(FOLD)}
T1 = ['VBN', 'VSS1', 'en', 'vnp', 'xip', 'INJN', 'INJP', 's', 'VSS2']
T2 = ['L0', 'L1', 'L2', 'L3']
T3 = ['VDD2', 'sb', 'vpp', 'VBP', 'EB', 'JP', 'JN']   # EB, JP, JN: enb, injnb, injpb to cell 0's stack
ROW = {'OP': 'L0', 'ON': 'L0', 'IP': 'L1', 'IN': 'L1', 'OPX': 'L2', 'ONX': 'L3', 'vnp': 'vnp', 'vnn': 'vnp',
       'xip': 'xip', 'xin': 'xip', 'vpp': 'vpp', 'vpn': 'vpp'}
Z = 1.2        # half width of the zone: phase connectors (met3), rail stubs at its centre, LN's gate contacts
DX_O, DX_I = 1.15, 2.6   # a cell's output connector (the phase wire) and its input connector, from the zone centre
DX_S = (DX_O + DX_I) / 2  # room for a VSS shield between them (met3, 0.4 wide, 0.325 from each)
SIDE_SHIELDS = False      # drawn, they cost 0.2% too much of ring_f_code32 at ff_hot (25.55 MHz, at least 25.6)
# drain diffusion past the gate of the devices on a phase node (its junction): 0.3 where the gate is
# contacted on the other side or far off (l=1.3), 0.5 where the drain's stub runs 0.425 beside the gate's
DEXT = {'MN': 0.5, 'MP': 0.5, 'LP': 0.3, 'RN': 0.3, 'I': 0.3, 'RP': 0.3}
W4 = 0.34      # met4 ring wire width
# met4 rows of the ring wires, bottom to top, the middle one left empty: wires that share a row do not
# overlap, and wires that overlap on neighbouring rows switch nearly together (P_i beside N_(i+1) or
# P_(i+2)), never in antiphase (P_i beside N_i or P_(i+1)). N_i lies on the mirror row of P_i's (row
# 10 - k) and over the same x as P_i, so that each P wire's neighbours are its twin's neighbours'
# twins, over the same lengths: of the assignments that keep these rules (searched once over the
# committed geometry), the one with the least P/N difference in the extraction, which held at the
# trial sizes too (notes/layout-ring-redraw.md)
RING_ROWS = [['P0', 'N4'], ['P3'], ['N5'], ['N2', 'P6'], ['P1'], [], ['N1'], ['P2', 'N6'], ['P5'], ['N3'], ['N0', 'P4']]
# the P half from the zone outwards, a row each: (pair, S, G, D, flip, gate away from T2); the N half is
# its mirror image. The preset and injection gates are contacted away from T2, so that only the
# phase nodes' four rows lie between N row 2 and P row 2.
ROW_N2 = [('MN', 'vnp', 'IP', 'OP', 0, 0), ('RN', 'VSS', 'GSP', 'OP', 0, 1), ('I', 'xip', 'GIP', 'OP', 0, 1)]
ROW_N1 = [('SN', 'VSS', 'VBN', 'vnp', 0, 0), ('E', 'VSS', 'GEN', 'xip', 0, 0)]
ROW_P2 = [('MP', 'vpp', 'IP', 'OP', 0, 0), ('LP', 'VDD', 'ONX', 'OP', 0, 0), ('RP', 'VDD', 'GRP', 'OP', 1, 1)]
JS = 0.45      # half width of the stack's VDD source at the zone centre (F's gate stub 0.265 from the rail stub)
JX = 0.6       # xjp between F and J, no contact; a wider J or F steps back 0.3 from its gate
JU = JS + RING_CELL['F'][2] + JX + RING_CELL['J'][2] + 0.3    # the stack's half width (J's drain 0.3 past its gate)
MIRROR = {'IP': 'IN', 'OP': 'ON', 'OPX': 'ONX', 'vnp': 'vnn', 'vpp': 'vpn', 'xip': 'xin', 'GSP': 'GSN', 'GRP': 'GRN', 'GIP': 'GIN'}
MIRROR.update({v: k for k, v in MIRROR.items()})
CW_MIN = 15.6  # the smallest cell pitch: half 1.2 + 6.15 of devices at the committed sizes, 0.45 to the next cell's
EDGE = 0.45    # a cell's outermost diffusion to its own edge: neighbours' diffusions 0.9 apart, lvtn 0.4 apart
N_START = 0.85 # the N rows' first device from the zone's edge (LN stands in between)


def wdf(l, nf):
    """x extent of nf fingers of gate length l in one diffusion, neighbours sharing a contact column"""
    return nf * (2 * EXT + l) - (nf - 1) * 0.6


def row_half(devs, start):
    """a row's reach from the zone centre (devices from the zone outwards, GAP apart, lvt ones padded
    0.4 on each side but the zone's when first)"""
    off = start
    for k, dp in enumerate(devs):
        kind, w, l = RING_CELL[dp]
        pad = 0.4 if kind == 'plvt' else 0
        off += (pad if k else 0) + 2 * EXT + l + pad + GAP
    return Z + off - GAP


def plan():
    """the starve devices' shapes and the cell pitch, from RING_CELL alone.
    SN (N row 1, sources on the VSS strip): nf horizontal fingers of w/nf, or one finger standing upright
    (channel along y, source at the strip, drain under T1, gate contacted on the zone side), for long l.
    SP (P row 1, outside the injection stack): nf fingers of w/nf, neighbours sharing a contact column.
    Of the shapes that fit, the one with the least phase wire (two pitches of ring wire plus the
    height of the P rows, which the phase connectors climb); the pitch is the widest row's, rounded up
    to 0.1 um, never under CW_MIN."""
    _, wsn, lsn = RING_CELL['SN']
    _, wsp, lsp = RING_CELL['SP']
    _, we, le = RING_CELL['E']
    base = max(row_half([r[0] for r in ROW_N2], N_START), row_half([r[0] for r in ROW_P2], 0.0))
    best = None
    sn_shapes = [('h', nf) for nf in (1, 2)] + [('u', 1)]
    for sn in sn_shapes:
        sn_x = wdf(lsn, sn[1]) if sn[0] == 'h' else wsn
        sn_h = wsn / sn[1] if sn[0] == 'h' else lsn + 2 * EXT
        hn1 = Z + N_START + sn_x + GAP + 2 * EXT + le
        for nf in (1, 2, 3, 4):
            hp1 = JU + 0.7 + wdf(lsp, nf)
            half = max(base, hn1, hp1)
            cw = max(CW_MIN, round(-(-(2 * (half + EDGE)) // 0.1) * 0.1, 1))
            hp = max(wsp / nf, RING_CELL['J'][1], RING_CELL['F'][1])
            cost = (2 * cw + hp, sn_h)
            if best is None or cost < best[0]:
                best = (cost, sn, sn_h, nf, hp, cw)
    _, sn, sn_h, nf, hp, cw = best
    return sn, sn_h, nf, hp, cw


SN_SHAPE, H_N1, SP_NF, H_P1, CW = plan()
# heights (um)
Y_T1 = Y_NB + max(H_N1, RING_CELL['E'][1]) + 1.3                       # first T1 row
Y_T2N = Y_T1 + (len(T1) - 1) * TRK + 0.56 + max(RING_CELL[r[0]][1] for r in ROW_N2)   # top of N row 2 (top-aligned)
Y_T2 = Y_T2N + 0.55                            # L0 level with the gate contacts: short drain stubs
Y_P2 = Y_T2 + (len(T2) - 1) * TRK + 0.55     # bottom of P row 2
Y_T3 = Y_P2 + max(RING_CELL[p][1] for p in ('MP', 'LP', 'RP')) + 0.9
Y_P1 = Y_T3 + (len(T3) - 1) * TRK + 1.0      # bottom of P row 1
Y_PT = Y_P1 + H_P1                           # its top: the VDD strip


def cell_nets(i):
    """the global nets on the cell's tie-off and injection gates (raplock_ring's X0..X6)"""
    g = {'GEN': 'VSS', 'GIP': 'VSS', 'GIN': 'VSS'}
    if i == 0:
        g = {'GEN': 'en', 'GIP': 'INJP', 'GIN': 'INJN'}
    if i % 2 == 0:
        g.update(GSP='s', GRP='VDD', GSN='VSS', GRN='sb')
    else:
        g.update(GSP='VSS', GRP='sb', GSN='s', GRN='VDD')
    g.update({'GJP': ('JP', 'g'), 'GJN': ('JN', 'g'), 'GENB': ('EB', 'g')} if i == 0 else
             {'GJP': ('VDD2', 'g'), 'GJN': ('VDD2', 'g'), 'GENB': ('VDD2', 'g')})
    return g


class Ring(Block):
    """raplock_ring: rows of devices at given heights, met2 rows between them (T1, T2, T3)"""

    def __init__(self):
        self.c = ly.create_cell('raplock_ring')
        self.tracks, self.dev, self.vias = {}, [], {}
        self.y = {}
        for rows, y0 in ((T1, Y_T1), (T2, Y_T2), (T3, Y_T3)):
            for k, r in enumerate(rows):
                self.y[r] = round(y0 + k * TRK, 3)
        self.ypt = Y_PT

    def stub(self, x, y0, net, nmos=None):
        """met1 from a contact at (x, y0) up or down to the net's row"""
        row, seg = net
        yt = self.y[row]
        if yt > y0:
            box(self.c, 'met1', x - 0.13, y0 - 0.145, x + 0.13, yt + 0.16)
        else:
            box(self.c, 'met1', x - 0.13, yt - 0.16, x + 0.13, y0 + 0.145)
        vias = self.vias.setdefault((row, seg), [])
        near = [v for v in vias if abs(v - x) < 0.35]              # a stub from the other side lands close by:
        if near:                                                    # share its via (via.2), the met1 joined
            box(self.c, 'met1', min(x, near[0]) - 0.13, yt - 0.16, max(x, near[0]) + 0.13, yt + 0.16)
        else:
            sq(self.c, 'via', x, yt, 0.15)
            vias.append(x)
        self.tracks.setdefault((row, seg), []).append(x)

    def gate(self, xg, yc, g, pad):
        c = self.c
        if pad:
            sq(c, 'poly', xg, yc, 0.33)
        sq(c, 'licon', xg, yc, 0.17)
        sq(c, 'npc', xg, yc, 0.37)
        box(c, 'li', xg - 0.085, yc - 0.17, xg + 0.085, yc + 0.17)
        sq(c, 'mcon', xg, yc, 0.17)
        self.stub(xg, yc, g)

    def fet2(self, x, kind, w, l, s, g, d, y1, flip=False, gflip=False, dext=None):
        """one finger, S left and D right (swapped when flip), diffusion from y1; an nfet's gate is
        contacted above, a pfet's below (the other side when gflip); a net ('VSS'/'VDD', 'strip')
        goes on li to its strip. dext: the drain's diffusion ends dext past the gate, its contacts
        0.15 in from the edge"""
        c, nmos = self.c, kind == 'n'
        gup = nmos != gflip
        x1, x2 = x, x + 2 * EXT + l
        xg = (x1 + x2) / 2
        xs, xd = (x2 - 0.3, x1 + 0.3) if flip else (x1 + 0.3, x2 - 0.3)
        if dext and flip:
            x1, xd = xg - l / 2 - dext, xg - l / 2 - dext + 0.15
        elif dext:
            x2, xd = xg + l / 2 + dext, xg + l / 2 + dext - 0.15
        y2 = y1 + w
        box(c, 'diff', x1, y1, x2, y2)
        box(c, 'poly', xg - l / 2, y1 - 0.13 if gup else y1 - 0.68, xg + l / 2, y2 + 0.68 if gup else y2 + 0.13)
        self.gate(xg, y2 + 0.515 if gup else y1 - 0.515, g, l < 0.33)
        n = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
        yl = (y1 + y2) / 2 - (n - 1) * 0.17
        for xc, net in ((xs, s), (xd, d)):
            for k in range(n):
                sq(c, 'licon', xc, yl + k * 0.34, 0.17)
            lo, hi = yl - 0.165, yl + (n - 1) * 0.34 + 0.165
            if net[1] == 'strip':
                box(c, 'li', xc - 0.085, 0.5 if nmos else lo, xc + 0.085, hi if nmos else self.ypt + 1.1)
            else:
                box(c, 'li', xc - 0.085, lo, xc + 0.085, hi)
                ym = yl + (n - 1) * 0.34 if self.y[net[0]] > yl else yl   # the contact nearest the row
                sq(c, 'mcon', xc, ym, 0.17)
                self.stub(xc, ym, net)
        if kind == 'plvt':
            box(c, 'lvtn', x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        self.dev.append((x, x + 2 * EXT + l, y1, y2, nmos))            # implants over the full size
        return x2

    def upright(self, xa, w, l, ytop, s, g, d, side):
        """an nfet standing upright (channel along y): diffusion xa..xa+w, source below, drain above,
        the gate contacted beside it (side +1: right, -1: left), near its top"""
        c = self.c
        yb = ytop - 0.45 - l - EXT                       # drain end 0.45 (contact 0.065 from the gate)
        box(c, 'diff', xa, yb, xa + w, ytop)
        box(c, 'poly', xa - 0.13, yb + EXT, xa + w + 0.13, ytop - 0.45)
        xc = xa + w + 0.515 if side > 0 else xa - 0.515
        yc = ytop - 0.45 - 0.165
        box(c, 'poly', min(xa + w / 2, xc), yc - 0.165, max(xa + w / 2, xc), yc + 0.165)
        self.gate(xc, yc, g, True)
        for yy, net in ((yb + 0.3, s), (ytop - 0.3, d)):
            sq(c, 'licon', xa + w / 2, yy, 0.17)
            box(c, 'li', xa + w / 2 - 0.085, yy - 0.165, xa + w / 2 + 0.085, yy + 0.165)
            sq(c, 'mcon', xa + w / 2, yy, 0.17)
            self.stub(xa + w / 2, yy, net)
        self.dev.append((xa, xa + w, Y_NB, ytop, True))           # its implant joins N row 1's

    def upright_sn(self, xa, w, l, s, g, d, side):
        """a long nfet standing upright in N row 1 (channel along y): diffusion xa..xa+w from Y_NB, its
        source row at the bottom on li to the VSS strip, its drain row at the top, the gate contacted
        beside it (side +1: right, -1: left), near its top, all stubs up to band T1"""
        c = self.c
        yb, yt = Y_NB, Y_NB + l + 2 * EXT
        box(c, 'diff', xa, yb, xa + w, yt)
        box(c, 'poly', xa - 0.13, yb + EXT, xa + w + 0.13, yt - EXT)
        xc = xa + w + 0.515 if side > 0 else xa - 0.515
        yc = yt - EXT - 0.165
        box(c, 'poly', min(xa + w / 2, xc), yc - 0.165, max(xa + w / 2, xc), yc + 0.165)
        self.gate(xc, yc, g, True)
        n = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)          # contacts along x, 0.34 pitch
        xl = xa + w / 2 - (n - 1) * 0.17
        for yy in (yb + 0.3, yt - 0.3):
            for k in range(n):
                sq(c, 'licon', xl + k * 0.34, yy, 0.17)
            box(c, 'li', xl - 0.165, yy - 0.085, xl + (n - 1) * 0.34 + 0.165, yy + 0.085)
        assert s[1] == 'strip'
        box(c, 'li', xl - 0.165, 0.5, xl + (n - 1) * 0.34 + 0.165, yb + 0.385)
        xd = xa + w - 0.3 if side > 0 else xa + 0.3               # the drain's stub on the zone side
        xd = min(max(xd, xl), xl + (n - 1) * 0.34)
        sq(c, 'mcon', xd, yt - 0.3, 0.17)
        self.stub(xd, yt - 0.3, d)
        self.dev.append((xa, xa + w, yb, yt, True))

    def injstack(self, xz, g):
        """P row 1 around the zone centre xz: OP | J | xjp | F | VDD | F | xjn | J | ON on one diffusion
        from Y_P1; where J and F differ in width the diffusion steps 0.3 from each gate. The gates are
        contacted below (g: GJP, GJN, GENB to their rows); J's drain reaches the phase wire (met3 at
        xz -+ DX_O, drawn with the ring wires) through a met2 jog"""
        c = self.c
        _, wj, lj = RING_CELL['J']
        _, wf, lf = RING_CELL['F']
        y1 = Y_P1
        ustep = JS + lf + JX / 2
        box(c, 'diff', xz - ustep, y1, xz + ustep, y1 + wf)
        for sgn in (-1, 1):
            box(c, 'diff', xz + sgn * ustep, y1, xz + sgn * JU, y1 + wj)
        if RING_CELL['J'][0] == 'plvt' or RING_CELL['F'][0] == 'plvt':   # one diffusion: both lvt
            # J and F share a diffusion, so one kind; the implant reaches the starve pfets' own
            # (their diffusion 0.7 out, implant 0.25 beyond it) so that no 0.38 lvtn gap is left
            assert RING_CELL['J'][0] == RING_CELL['F'][0] == RING_CELL['SP'][0], 'P row 1: one kind'
            box(c, 'lvtn', xz - JU - 0.5, y1 - 0.25, xz + JU + 0.5, y1 + max(wj, wf) + 0.25)
        n = max(1, int((wf - 0.29) / 0.34 + 1e-6) + 1)       # VDD source at the centre, on li to the strip
        yl = y1 + wf / 2 - (n - 1) * 0.17
        for k in range(n):
            sq(c, 'licon', xz, yl + k * 0.34, 0.17)
        box(c, 'li', xz - 0.085, yl - 0.165, xz + 0.085, self.ypt + 1.1)
        for sgn, gj, ge in ((-1, 'GJP', 'GENB'), (1, 'GJN', 'GENB')):
            for u, w, l, gn in ((JS + lf / 2, wf, lf, ge), (JS + lf + JX + lj / 2, wj, lj, gj)):
                xg = xz + sgn * u
                box(c, 'poly', xg - l / 2, y1 - 0.68, xg + l / 2, y1 + w + 0.13)
                self.gate(xg, y1 - 0.515, g[gn], l < 0.33)
            # J's drain, 0.15 in from the edge: two contacts at its top, not a column (the pull-up's
            # current needs no more, and each contact's li is wiring on the phase node: 0.14 fF less)
            xd = xz + sgn * (JU - 0.15)
            yl = y1 + wj - 0.3 - 0.34
            for k in range(2):
                sq(c, 'licon', xd, yl + k * 0.34, 0.17)
            yt, yv = yl + 0.34, yl
            box(c, 'li', xd - 0.085, yl - 0.165, xd + 0.085, yt + 0.165)
            sq(c, 'mcon', xd, yt, 0.17)
            box(c, 'met1', xd - 0.13, yv - 0.16, xd + 0.13, yt + 0.145)
            sq(c, 'via', xd, yv, 0.15)
            xo = xz + sgn * DX_O
            box(c, 'met2', min(xd, xo) - 0.2, yv - 0.17, max(xd, xo) + 0.2, yv + 0.17)
            sq(c, 'via2', xo, yv, 0.2)
        self.dev.append((xz - JU, xz + JU, y1, y1 + max(wj, wf), False))   # one implant over the stack

    def railstubs(self, x, seg='g'):
        """at a zone centre: VSS strip up to VSS2 (vias on VSS1, VSS2), VDD2 up to the VDD strip"""
        c = self.c
        box(c, 'met1', x - 0.13, 0.4, x + 0.13, self.y['VSS2'] + 0.16)
        box(c, 'met1', x - 0.13, self.y['VDD2'] - 0.16, x + 0.13, self.ypt + 1.2)
        for r in ('VSS1', 'VSS2', 'VDD2'):
            sq(c, 'via', x, self.y[r], 0.15)
            self.tracks.setdefault((r, seg), []).append(x)
            self.vias.setdefault((r, seg), []).append(x)
        # a substrate tap under T1 and a well tap in P row 2 on these stubs, so that no diffusion of a
        # tall cell lies 15 um or more from a tap (LU.2, LU.3)
        for y, sd, extra in ((Y_T1 - 0.7, 'psdm', None), (Y_P2 + 0.35, 'nsdm', self.y['VDD2'])):
            box(c, 'tap', x - 0.205, y - 0.205, x + 0.205, y + 0.205)
            box(c, sd, x - 0.33, y - 0.33, x + 0.33, y + 0.33)
            sq(c, 'licon', x, y, 0.17)
            box(c, 'li', x - 0.085, y - 0.17, x + 0.085, y + 0.17)
            sq(c, 'mcon', x, y, 0.17)
            if extra:
                box(c, 'met1', x - 0.13, y - 0.145, x + 0.13, extra)


def ring_cell(b, i, xz):
    """ring cell i with its zone centred at xz; the N half the mirror image of the P half"""
    g = cell_nets(i)

    def net(n, where):
        n = g.get(n, n)
        if n in ROW:
            return (ROW[n], (i, n))
        if n == 'VSS':
            return {'n1': ('VSS', 'strip'), 'n1g': ('VSS1', 'g'), 'n2': ('VSS2', 'g'), 'n2g': ('VSS2', 'g'),
                    'ln': ('VSS1', 'g')}[where]
        if n == 'VDD':
            return {'p1': ('VDD', 'strip'), 'p2': ('VDD2', 'g'), 'p2g': ('VDD2', 'g')}[where]
        return (n, 'g')

    m = lambda n: MIRROR.get(n, n)

    def fingers(x2, dp, nf, s, gg, d, where, y1, fl=0, gf=0):
        """dp as nf fingers of w/nf on one diffusion ending at x2 (P half), neighbours sharing a contact
        column, the outer finger's source outside; and its mirror image"""
        kind, w, l = RING_CELL[dp]
        wd = 2 * EXT + l
        x0 = x2 - wdf(l, nf)
        for k in range(nf):
            x = x0 + k * (wd - 0.6)
            f = bool(fl) != (k % 2 == 1)
            b.fet2(x, kind, w / nf, l, net(s, where), net(gg, where + 'g'), net(d, where), y1, flip=f, gflip=bool(gf),
                   dext=DEXT.get(dp))
            b.fet2(2 * xz - x - wd, kind, w / nf, l, net(m(s), where), net(m(gg), where + 'g'), net(m(d), where), y1,
                   flip=not f, gflip=bool(gf), dext=DEXT.get(dp))

    for devs, where, start, y1top in ((ROW_N2, 'n2', N_START, None), (ROW_N1, 'n1', N_START, Y_NB),
                                      (ROW_P2, 'p2', 0.0, Y_P2)):
        off = start
        for k, (dp, s, gg, d, fl, gf) in enumerate(devs):
            kind, w, l = RING_CELL[dp]
            pad = 0.4 if kind == 'plvt' else 0
            pin_ = pad if k else 0                       # no pad on the zone's side of a row's first device
            x2 = xz - Z - off - pin_
            y1 = Y_T2N - w if y1top is None else y1top
            if dp == 'SN' and SN_SHAPE[0] == 'u':        # upright: source on the strip, drain up to T1
                b.upright_sn(x2 - w, w, l, net(s, where), net(gg, where + 'g'), net(d, where), +1)
                b.upright_sn(2 * xz - x2, w, l, net(m(s), where), net(m(gg), where + 'g'), net(m(d), where), -1)
                wd = w
            elif dp == 'SN':
                fingers(x2, dp, SN_SHAPE[1], s, gg, d, where, y1, fl, gf)
                wd = wdf(l, SN_SHAPE[1])
            else:
                fingers(x2, dp, 1, s, gg, d, where, y1, fl, gf)
                wd = 2 * EXT + l
            off += pin_ + wd + GAP + pad
    kind, w, l = RING_CELL['LN']                 # the latch nfets, upright beside the zone, drains under MP's
    b.upright(xz - Z - 0.3 - w / 2, w, l, Y_T2N, net('VSS', 'ln'), net('ONX', 'n2g'), net('OP', 'n2'), +1)
    b.upright(xz + Z + 0.3 - w / 2, w, l, Y_T2N, net('VSS', 'ln'), net('OPX', 'n2g'), net('ON', 'n2'), -1)
    # P row 1: the injection stack across the zone, then SP outside it on each side: SP_NF fingers of
    # w/SP_NF on one diffusion (two at the committed sizes, their drain vpp shared), 0.7 from the stack
    # (lvtn 0.45 from its diffusion)
    b.injstack(xz, g)
    fingers(xz - JU - 0.7, 'SP', SP_NF, 'VDD', 'VBP', 'vpp', 'p1', Y_P1)
    b.railstubs(xz)


TOP_ROWS = {'PD': 'L0', 'PRE': 'L1', 'INJ_EN': 'L2', 'pdb': 'L3', 'preb': 'vnp', 'enb': 'xip', 'xs': 'VSS1'}


def draw_ring():
    b = Ring()
    # input inverters, nand and inverters (raplock_ring's own devices), left of cell 0's place: the
    # nfets, then the pfets, so that their stubs never meet and a net's N and P terminals share a row
    # (the pull-up gates' inverters after them, in the free halves of the two rows)
    def tn(n, strip):
        if n in ('VSS', 'VDD'):
            return (n, 'strip')
        return (TOP_ROWS[n], 'top') if n in TOP_ROWS else (n, 'g')

    x = 0.8
    xt = {}
    for name, d, gg, s in (('PDN', 'pdb', 'PD', 'VSS'), ('PRN', 'preb', 'PRE', 'VSS'), ('ENN', 'enb', 'INJ_EN', 'VSS'),
                           ('SN1', 's', 'pdb', 'xs'), ('SN2', 'xs', 'preb', 'VSS'), ('SBN', 'sb', 's', 'VSS'),
                           ('EEN', 'en', 'enb', 'VSS')):
        k, w, l = RING_TOP[name]
        xt[name] = x
        x = b.fet2(x, k, w, l, tn(s, 1), tn(gg, 1), tn(d, 1), Y_NB) + GAP
    xn = x
    for name, d, gg, s in (('PDP', 'pdb', 'PD', 'VDD'), ('PRP', 'preb', 'PRE', 'VDD'), ('ENP', 'enb', 'INJ_EN', 'VDD'),
                           ('SP1', 's', 'pdb', 'VDD'), ('SP2', 's', 'preb', 'VDD'), ('SBP', 'sb', 's', 'VDD'),
                           ('EEP', 'en', 'enb', 'VDD')):
        k, w, l = RING_TOP[name]
        xt[name] = x
        x = b.fet2(x, k, w, l, tn(s, 1), tn(gg, 1), tn(d, 1), Y_PT - w) + GAP
    # injpb = not INJP (to JN: N0's pull-up gate), injnb = not INJN (to JP: P0's), in the rows' free
    # halves, so that cell 0's place (and raplock_comb) stays where it was: the nfets in N row 1 under
    # PDP and PRP, each stub 0.45 from theirs (between a pfet's drain stub and the next one's gate stub);
    # the pfets in P row 1 over SN1 to SBN, their gate stubs down to T1 0.5 um or more from the nfet
    # stubs that rise past it (SN1's drain, SBN's gate). The drains reach JN and JP, which run on to cell 0.
    pitch = 2 * EXT + 0.15 + GAP
    for k, (name, d, gg) in enumerate((('IPN', 'JN', 'INJP'), ('INN', 'JP', 'INJN'))):
        kk, w, l = RING_TOP[name]
        assert xt['PDP'] + 0.875 >= xn                       # GAP past EEN
        b.fet2(xt['PDP'] + 0.875 + k * pitch, kk, w, l, tn('VSS', 1), (gg, 'g'), (d, 'g'), Y_NB)
    for k, (name, d, gg) in enumerate((('IPP', 'JN', 'INJP'), ('INP', 'JP', 'INJN'))):
        kk, w, l = RING_TOP[name]
        b.fet2(xt['SN2'] - 0.8 + k * pitch, kk, w, l, tn('VDD', 1), (gg, 'g'), (d, 'g'), Y_PT - w)
    x0 = max(x + 0.6, comb_extras_width())                                     # cell 0's place starts here
    xz = {i: x0 + POS[i] * CW + CW / 2 for i in range(7)}
    for i in range(7):
        ring_cell(b, i, xz[i])
    # enb (its 'top' row, band T1) up to its band T3 row for cell 0's injection stack: a met3 jumper
    # in the gap before cell 0 (where INJP's and INJN's were, before their inverters)
    xj = x0 - 0.5 - 0.8 * 2
    b.conn(xj, b.y['xip'] - 0.2, b.y['EB'] + 0.2, [tn('enb', 1), ('EB', 'g')])
    # phase wires: OP/ON straight up (met3) to pins P_i/N_i on the top edge. Ring wires on met4, every
    # one as long as the longest, on the rows of RING_ROWS spread over the band above T2
    height = Y_PT + 1.6
    c = b.c
    wires = []
    for i in range(7):
        j = (i + 1) % 7
        for side, (o, n_in, dx_o, dx_i) in enumerate((('OP', 'IP', -DX_O, -DX_I), ('ON', 'IN', DX_O, DX_I))):
            xo, xi = xz[i] + dx_o, xz[j] + dx_i
            b.conn(xo, b.y['L0'] - 0.2, height, [('L0', (i, o)), (ROW[o + 'X'], (i, o + 'X'))])
            pin(c, 'met3', ('P%d' if side == 0 else 'N%d') % i, xo - 0.2, height - 0.5, xo + 0.2, height)
            lo, hi = min(xo, xi) - 0.2, max(xo, xi) + 0.2
            wires.append((lo, hi, side, i, xo, xi, j, n_in, ('P%d' if side == 0 else 'N%d') % i))
    # twins span the same x (the union of the two): P_a meets N_b over the same length as N_a meets P_b;
    # every union as long as the longest (two pitches and both connectors), padded towards the ring's inside
    span = {}
    for w in wires:
        e = span.setdefault(w[3], [w[0], w[1]])
        e[0], e[1] = min(e[0], w[0]), max(e[1], w[1])
    longest = max(hi - lo for lo, hi in span.values())
    for e in span.values():
        short = longest - (e[1] - e[0])
        if e[1] + short < x0 + 7 * CW:
            e[1] += short
        else:
            e[0] -= short
    wires = [(span[w[3]][0], span[w[3]][1]) + w[2:] for w in wires]
    rows = [[w for w in wires if w[8] in names] for names in RING_ROWS]
    for r in rows:                                       # wires that share a row do not overlap
        r.sort()
        assert all(u[1] + 0.6 < v[0] for u, v in zip(r, r[1:])), r
    last = len(RING_ROWS) - 1
    rk = {n: k for k, names in enumerate(RING_ROWS) for n in names}
    assert all(rk['N%d' % i] == last - rk['P%d' % i] for i in range(7)), 'twins on mirror rows'
    OV_TOL = 4.0                                         # wire ends may meet over a few um
    ph = {('P%d' if s else 'N%d') % i: (8 * i + (0 if s else 7)) % 14 for i in range(7) for s in (1, 0)}
    for r, q in zip(rows, rows[1:]):                     # overlapping neighbours within 2/14 of a period
        for u in r:
            for v in q:
                d = abs(ph[u[8]] - ph[v[8]]) % 14
                assert min(u[1], v[1]) - max(u[0], v[0]) <= OV_TOL or min(d, 14 - d) <= 2, (u[8], v[8])
    y4a, y4b = b.y['L1'] + 0.6, height - 0.6
    p4 = (y4b - y4a) / (len(rows) - 1)
    rowy = {w[8]: round(y4a + k * p4, 2) for k, r in enumerate(rows) for w in r}
    for k, r in enumerate(rows):
        y4 = round(y4a + k * p4, 2)
        for lo, hi, side, i, xo, xi, j, n_in, name in r:
            # the input connector climbs as high as its twin's (P_i's and N_i's the same length)
            ytop = max(rowy['P%d' % i], rowy['N%d' % i])
            b.conn(xi, b.y['L1'] - 0.2, ytop + 0.2, [('L1', (j, n_in))])
            box(c, 'met4', lo, y4 - W4 / 2, hi, y4 + W4 / 2)
            sq(c, 'via3', xo, y4, 0.2)
            sq(c, 'via3', xi, y4, 0.2)
    # shields: a VSS met4 wire between every two rows of ring wires, and VSS met3 wires in each zone, at
    # its centre (between P_i's and N_i's connectors) and between each output connector and the input
    # connector beside it, tied to the met4 ones by via3 where they cross and to VSS2 at the centre.
    # Without them half a phase node's load was coupling to other phases, unequal from cell to cell
    # (P1-N1 3.6 fF, P3-N3 2.5 fF; notes/layout-ring-redraw.md)
    ysh = [round(y4a + (k + 0.5) * p4, 2) for k in range(len(rows) - 1)]
    xl, xr = min(w[0] for w in wires), max(w[1] for w in wires)
    for y in ysh:
        box(c, 'met4', xl, y - W4 / 2, xr, y + W4 / 2)
    for i in range(7):
        b.conn(xz[i], b.y['VSS2'] - 0.2, height - 0.6, [('VSS2', 'g')])
        for x in [xz[i] - DX_S, xz[i] + DX_S] if SIDE_SHIELDS else []:
            b.conn(x, b.y['L0'] - 0.2, height - 0.6, [])      # tied by the met4 shields' via3
        for x in [xz[i] - DX_S, xz[i], xz[i] + DX_S] if SIDE_SHIELDS else [xz[i]]:
            for y in ysh:
                sq(c, 'via3', x, y, 0.2)
    print('ring wires on %d met4 rows, %.2f um apart, VSS shields between' % (len(rows), p4))
    width = x0 + 7 * CW + 0.4
    ext = {}
    for r, seg in (('VBN', 'g'), ('INJP', 'g'), ('INJN', 'g'), ('VBP', 'g'), ('L0', 'top'), ('L1', 'top'), ('L2', 'top')):
        ext[(r, seg)] = (0.2, max(b.tracks[(r, seg)]) + 0.25)
    c = b.finish(width, height, ext, nwell_y1=Y_P2 - 0.4)
    for name, r in (('VBN', 'VBN'), ('INJP', 'INJP'), ('INJN', 'INJN'), ('VBP', 'VBP'), ('PD', 'L0'), ('PRE', 'L1'),
                    ('INJ_EN', 'L2')):
        pin(c, 'met2', name, 0.2, b.y[r] - 0.15, 0.8, b.y[r] + 0.15)
    return c, xz, height, width, x0


# ---------------------------------------------------------------------------------------------
# raplock_comb
COMB_NROWS = ['L0', 'L1', 'L2', 'L3', 'OUTN', 'e0', 'e1', 'OUTP', 'e2', 'vbn', 'sx']   # e0..e2 left empty: the
# outputs 1.8 um apart and 1.2 um from vbn; the inputs (ring phases) on the lowest rows, their connectors short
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
    # RLN's output at its right head, RLP's at its left, so that the two drops stand 13 um apart; the
    # other heads on VDD: a bar on the left (dummy, RLN) and one on the right (RLP, top dummy)
    xb = xr + ll + 2.45                                       # VDD bar, right
    for k, what in enumerate(('dummy', 'OUTN', 'OUTP', 'dummy')):
        h = resistor(c, xr, yr + k * 1.6, wl, ll)
        if what == 'dummy':                                   # both ends on VDD: a shorted dummy
            box(c, 'met1', h[0][0], h[0][1] - 0.145, h[1][0], h[0][1] + 0.145)
        if what == 'OUTN':
            stack(c, h[1][0] + 0.5, h[1][1])
            drops.append((h[1][0] + 0.5, h[1][1], what))
        if what == 'OUTP':
            stack(c, h[0][0] - 0.5, h[0][1])
            drops.append((h[0][0] - 0.5, h[0][1], what))
        if k >= 2:
            box(c, 'met1', h[1][0], h[1][1] - 0.145, xb + 0.4, h[1][1] + 0.145)
    box(c, 'met1', xv, b.ypt + 0.4, xv + 0.4, yr + 1.6 + wl / 2 + 0.145)
    box(c, 'met1', xb, b.ypt + 0.4, xb + 0.4, yr + 3 * 1.6 + wl / 2 + 0.145)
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
