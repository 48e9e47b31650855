"""P/N balance of the drawn ring: each node's capacitance in an extracted netlist, P half against N half.

A ring cell's P half and N half are mirror images, so each node of the P half (P_i, x<i>_vnp, ...) has a
twin in the N half (N_i, x<i>_vnn, ...) that should carry the same load. This reads a capacitance-only
netlist as Magic writes it (build/extracted/raplock_ring.spice from `signoff extract`, or the pex netlist
under build/signoff/raplock_ring/) and gives, for every pair, the wiring capacitance (the sum of the
netlist's capacitors on the node, couplings included) and the drain junction area and perimeter of the
devices on it (ad/as, pd/ps), with their differences.

    python3 -m raplock.pnbalance NETLIST [--max FF]    prints the table; exit 1 if a |P - N| exceeds FF

A second table lists the netlist's coupling capacitors between the fourteen phase nodes (P_i, N_i):
P_i to N_i, each to its ring neighbours (i +- 1) and the largest other term, cell by cell.
"""
import argparse
import re
import sys
from collections import defaultdict

CELLS = 7
# the P half's inner nodes and their N twins, in the extracted names (instance X<i>, net n: x<i>_n)
INNER = [('vpp', 'vpn'), ('vnp', 'vnn'), ('xip', 'xin'), ('xjp', 'xjn')]

UNIT = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'a': 1e-18}


def value(text):
    """a SPICE number (1.2e-15, 1.2f, 3.4p) in SI units"""
    m = re.fullmatch(r'([-+0-9.eE]+)([a-zA-Z]*)', text)
    if not m:
        raise ValueError('not a number: %r' % text)
    v = float(m.group(1))
    suffix = m.group(2).lower()
    if suffix.startswith('meg'):
        return v * 1e6
    return v * UNIT.get(suffix[:1], 1.0)


def read(path):
    """(cap, junction): cap[node] in fF, the sum of the capacitors on it; junction[node] = [area um2,
    perimeter um] of the MOSFET sources and drains on it"""
    cap = defaultdict(float)
    junction = defaultdict(lambda: [0.0, 0.0])
    lines = []
    with open(path) as f:
        for raw in f:
            if raw.startswith('+') and lines:
                lines[-1] += ' ' + raw[1:].strip()
            else:
                lines.append(raw.strip())
    for line in lines:
        if not line or line[0] in '*.':
            continue
        words = line.split()
        kind = words[0][0].upper()
        if kind == 'C':
            a, b, v = words[1], words[2], value(words[3])
            cap[a] += v * 1e15
            cap[b] += v * 1e15
        elif kind in 'XM' and any('fet' in w for w in words):
            d, s = words[1], words[3]
            p = dict(w.split('=', 1) for w in words if '=' in w)
            for node, area, perim in ((d, 'ad', 'pd'), (s, 'as', 'ps')):
                junction[node][0] += value(p.get(area, '0'))
                junction[node][1] += value(p.get(perim, '0'))
    return cap, junction


def pairs():
    """(label, P-half node, N-half node) for every pair of the ring"""
    out = [('cell %d out' % i, 'P%d' % i, 'N%d' % i) for i in range(CELLS)]
    for p, n in INNER:
        out += [('cell %d %s/%s' % (i, p, n), 'x%d_%s' % (i, p), 'x%d_%s' % (i, n)) for i in range(CELLS)]
    return out


def table(path):
    """rows (label, p, n, C_p fF, C_n fF, dC fF, dA um2, dP um) over the pairs found in the netlist"""
    cap, junction = read(path)
    rows = []
    for label, p, n in pairs():
        if p not in cap and n not in cap:
            continue
        rows.append((label, p, n, cap[p], cap[n], cap[p] - cap[n],
                     junction[p][0] - junction[n][0], junction[p][1] - junction[n][1]))
    return rows


def couplings(path):
    """cc[(a, b)] in fF, a < b, the sum of the capacitors between two phase nodes"""
    phase = {'%s%d' % (s, i) for s in 'PN' for i in range(CELLS)}
    cc = defaultdict(float)
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) >= 4 and w[0][0] in 'Cc' and w[1] in phase and w[2] in phase and w[1] != w[2]:
                cc[tuple(sorted(w[1:3]))] += value(w[3]) * 1e15
    return cc


def coupling_table(path):
    cc = couplings(path)
    get = lambda a, b: cc.get(tuple(sorted((a, b))), 0.0)
    print('\n%-5s %8s %9s %9s %9s %9s %s' % ('cell', 'Pi-Ni', 'Pi-P(i+1)', 'Ni-N(i+1)', 'Pi-N(i+1)', 'Ni-P(i+1)',
                                             'largest other'))
    for i in range(CELLS):
        j = (i + 1) % CELLS
        near = {('P%d' % i, 'N%d' % i), ('P%d' % i, 'P%d' % j), ('N%d' % i, 'N%d' % j), ('P%d' % i, 'N%d' % j),
                ('N%d' % i, 'P%d' % j)}
        near = {tuple(sorted(k)) for k in near}
        other = max(((v, k) for k, v in cc.items() if k not in near and ('P%d' % i in k or 'N%d' % i in k)),
                    default=(0.0, ('-', '-')))
        print('%-5d %8.3f %9.3f %9.3f %9.3f %9.3f %.3f %s-%s' % (
            i, get('P%d' % i, 'N%d' % i), get('P%d' % i, 'P%d' % j), get('N%d' % i, 'N%d' % j),
            get('P%d' % i, 'N%d' % j), get('N%d' % i, 'P%d' % j), other[0], other[1][0], other[1][1]))
    total = {n: sum(v for k, v in cc.items() if n in k) for n in {x for k in cc for x in k}}
    if cc:
        print('phase-to-phase: largest %.3f fF, total per node %.2f to %.2f fF' % (
            max(cc.values()), min(total.values()), max(total.values())))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('netlist')
    ap.add_argument('--max', type=float, default=None, help='fail if a phase pair differs by more (fF)')
    a = ap.parse_args(argv)
    rows = table(a.netlist)
    print('%-16s %-8s %-8s %9s %9s %8s %8s %8s' % ('pair', 'P', 'N', 'C_P fF', 'C_N fF', 'dC fF', 'dAD um2', 'dPD um'))
    for label, p, n, cp, cn, dc, da, dp in rows:
        print('%-16s %-8s %-8s %9.3f %9.3f %+8.3f %+8.3f %+8.3f' % (label, p, n, cp, cn, dc, da, dp))
    out = [abs(r[5]) for r in rows if r[0].endswith('out')]
    inner = [abs(r[5]) for r in rows if not r[0].endswith('out')]
    print('phase pairs: largest |P - N| %.3f fF, mean %.3f fF' % (max(out), sum(out) / len(out)))
    if inner:
        print('inner pairs: largest |P - N| %.3f fF' % max(inner))
    coupling_table(a.netlist)
    if a.max is not None and max(out) > a.max:
        print('FAIL: a phase pair differs by more than %.3f fF' % a.max)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
