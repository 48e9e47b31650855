"""raplock.variance: the netlist parsing, the kit's threshold sigma, the deck's gate offsets and
the budget's arithmetic, on small texts with known answers (and on the kit, where it is installed)."""

import math
import os

import numpy as np
import pytest

from raplock import variance as v

CELL_TEXT = """* a cell
.subckt raplock_ring_cell VDD VSS VBP VBN IP IN OP ON GIP GIN GEN GJP GJN GENB
* P side
XSPP vpp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32   $ comment
+ as=2.32
XMPP OP IP vpp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMNP OP IP vnp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSNP vnp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2
XLNP OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=3.9
XIP OP GIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
CX OP VSS 2f
.ends raplock_ring_cell
.subckt other A
XSPP a VBP b b sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends other
.subckt raplock_ring VDD VSS VBP VBN INJP INJN P0 P1 N0 N1
X0 VDD VSS VBP VBN P1 N1 P0 N0 INJP INJN en injnb injpb enb raplock_ring_cell
X1 VDD VSS VBP VBN P0 N0 P1 N1 VSS VSS VSS VDD VDD VDD raplock_ring_cell
.ends raplock_ring
"""

IDENT = v.roles([{k: k for k in ("VBP", "VBN", "IP", "IN", "OP", "ON", "GIP", "GIN", "GEN", "GJP",
                                 "GJN", "GENB")}])

GLOBAL_TEXT = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
"""

# two subcircuits in the kit's two forms: the draw scaled with the corner shift (nfet) and the
# draw added after the scaled shift (pfet)
FET_TEXT = """
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 ad = 0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = 0.3*(sw_tox_lv_corner)
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.model nshort_model.0 nmos
+ lmin = 1.0e-06 vth0 = 0.5
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 ad = 0
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc)*(0.005*8/l+0.995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc}
.ends sky130_fd_pr__pfet_01v8_lvt
"""


def nfet_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


# ----------------------------------------------------------------------------- netlist

def test_parse_devices_joins_continuations_and_reads_sizes():
    devs = v.parse_devices(CELL_TEXT, "raplock_ring_cell")
    assert [d.name for d in devs] == ["XSPP", "XMPP", "XMNP", "XSNP", "XLNP", "XIP"]
    sp = devs[0]
    assert (sp.drain, sp.gate, sp.source, sp.bulk) == ("vpp", "VBP", "VDD", "VDD")
    assert sp.model == "sky130_fd_pr__pfet_01v8_lvt" and (sp.w, sp.l, sp.mult) == (8.0, 1.0, 1.0)
    assert devs[3].mult == 2.0
    assert [v.group_of(d, IDENT) for d in devs] == ["starve P", "switching P", "switching N",
                                                    "starve N", "latch N", "injection"]


def test_missing_subckt_or_unknown_role_fails():
    with pytest.raises(v.VarianceError, match="found 0 times"):
        v.parse_devices(CELL_TEXT, "raplock_missing")
    # gated by a phase with its channel between the rails: neither switch nor latch
    dev = v.Device("XQ", "VDD", "IP", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 1)
    with pytest.raises(v.VarianceError, match="no group"):
        v.group_of(dev, IDENT)
    assert v.group_of(v.Device("XT", "OP", "VDD", "x", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 1),
                      IDENT) == "other"


def test_extracted_ring_is_grouped_by_its_nets():
    # a flat extraction of the two-cell ring above: names and drain/source order are Magic's
    ext = """.subckt raplock_ring VDD VSS VBP VBN INJP INJN P0 P1 N0 N1
X0 x0_vpp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X1 VDD VBP x0_vpp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X2 P0 P1 x0_vpp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X3 x1_vnp P0 P1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 VSS N0 P0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=3.9
X5 P0 INJP x0_xip VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X6 P1 VSS x1_xip VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X7 x1_vnp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
.ends raplock_ring
"""
    ring, cells = v.extracted_ring(ext, CELL_TEXT)
    assert cells == 2
    assert [g for _, g in ring] == ["starve P", "starve P", "switching P", "switching N", "latch N",
                                    "injection", "other", "starve N"]


# ----------------------------------------------------------------------------- the kit

@pytest.mark.parametrize("w,l,mult", [(0.84, 0.15, 1), (4, 2, 1), (4, 2, 2), (0.55, 3.9, 1)])
def test_nfet_sigma_carries_the_kits_size_factors(w, l, mult):
    kit = v.Kit(GLOBAL_TEXT, FET_TEXT)
    d = v.Device("X", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", w, l, mult)
    expect = 3.356e-3 / math.sqrt(w * l * mult) * nfet_factor(w, l)
    assert kit.sigma_vt(d) == pytest.approx(expect, rel=1e-12)


def test_pfet_lvt_sigma_is_the_constant_over_root_area():
    kit = v.Kit(GLOBAL_TEXT, FET_TEXT)
    d = v.Device("X", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8_lvt", 8, 1, 1)
    assert kit.sigma_vt(d) == pytest.approx(10.89e-3 / math.sqrt(8), rel=1e-12)


def test_model_without_draw_fails():
    kit = v.Kit(GLOBAL_TEXT, FET_TEXT.replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*", "0*"))
    d = v.Device("X", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8_lvt", 8, 1, 1)
    with pytest.raises(v.VarianceError, match="draws no"):
        kit.sigma_vt(d)


def test_evaluate_keeps_numbers_with_exponents_and_zeroes_other_names():
    assert v.evaluate("3.356e-03*2+sw_other_01v8", {}, {}) == pytest.approx(6.712e-3)
    assert v.evaluate("a*sqrt(4)", {"a": 1.5}, {}) == pytest.approx(3.0)
    assert v.evaluate("p+1", {}, {"p": "2*q", "q": "3"}) == pytest.approx(7.0)
    with pytest.raises(v.VarianceError):
        v.evaluate("__import__('os')", {}, {})


@pytest.mark.skipif(not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")),
                    reason="the kit is not installed")
def test_the_kits_own_coefficients():
    kit = v.Kit.load()
    assert kit.constant("sky130_fd_pr__pfet_01v8_lvt") == pytest.approx(10.89e-3)
    assert kit.constant("sky130_fd_pr__pfet_01v8") == pytest.approx(5.856e-3)
    assert kit.constant("sky130_fd_pr__nfet_01v8") == pytest.approx(3.356e-3)
    lvt = v.Device("X", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8_lvt", 8, 1, 1)
    nf = v.Device("X", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", 4, 2, 1)
    assert kit.sigma_vt(lvt) == pytest.approx(10.89e-3 / math.sqrt(8), rel=1e-9)
    assert kit.sigma_vt(nf) == pytest.approx(3.356e-3 / math.sqrt(8) * nfet_factor(4, 2), rel=1e-9)


# ----------------------------------------------------------------------------- the deck

def test_offset_netlist_moves_the_gate_and_weakens_either_polarity():
    text = v.offset_netlist(CELL_TEXT.replace("\n+ as=2.32", " as=2.32"), "raplock_ring_cell",
                            {"XSPP": "dv_sp", "XMNP": "dv_mn"})
    lines = text.splitlines()
    i = next(k for k, x in enumerate(lines) if x.startswith("XSPP vpp"))
    assert lines[i].split()[2] == "g_XSPP"
    assert lines[i + 1] == "VXSPP_dvt g_XSPP VBP {dv_sp}"          # pfet gate raised
    j = next(k for k, x in enumerate(lines) if x.startswith("XMNP"))
    assert lines[j + 1] == "VXMNP_dvt g_XMNP IP {-dv_mn}"          # nfet gate lowered
    # the other subckt's XSPP is left alone
    assert "XSPP a VBP b b" in text


def test_offset_netlist_refuses_a_continued_line_or_a_missing_device():
    with pytest.raises(v.VarianceError, match="continued"):
        v.offset_netlist(CELL_TEXT, "raplock_ring_cell", {"XSPP": "dv_sp"})
    with pytest.raises(v.VarianceError, match="no device"):
        v.offset_netlist(CELL_TEXT, "raplock_ring_cell", {"XNONE": "dv_sp"})


def test_committed_deck_steps_every_group_by_dv():
    with open(v.DECK) as fh:
        v.check_deck(fh.read())
    with pytest.raises(v.VarianceError, match="not 0.01"):
        v.check_deck("alterparam dv_sp=0.02\n" + open(v.DECK).read().replace("dv_sp=0.01", ""))


def test_deck_in_moves_every_build_variance_path_to_the_work_folder():
    with open(v.DECK) as fh:
        text = fh.read()
    assert v.deck_in(text, "build/variance") == text
    moved = v.deck_in(text, "build/var_x/")
    assert "build/variance/" not in moved
    assert ".include build/var_x/raplock_ring_sens.spice" in moved
    assert ".include build/var_x/raplock_comb_sens.spice" in moved
    assert moved.count("wrdata build/var_x/sens_") == len(v.RUNS)
    v.check_deck(moved)
    with pytest.raises(v.VarianceError, match="could not be moved"):
        v.deck_in("* no paths here\n", "build/var_x")


# ----------------------------------------------------------------------------- figures

def pwl_square(t, edges, first_high, ramp=40e-12, hi=1.0, lo=-1.0):
    """A wave switching at each edge time (linear ramps of the given length centred on it)."""
    tt, vv = [t[0]], [hi if first_high else lo]
    level = first_high
    for e in edges:
        a, b = (hi, lo) if level else (lo, hi)
        tt += [e - ramp / 2, e + ramp / 2]
        vv += [a, b]
        level = not level
    tt.append(t[-1])
    vv.append(vv[-1])
    return np.interp(t, tt, vv)


def ring_record(period, t_end=420e-9, comb_shift=None):
    """P0 - N0 a square of the given period (rising at whole periods) and OUTP - OUTN crossing
    14 times a period, evenly, with an optional shift (s) of one edge position."""
    t = np.arange(0.0, t_end, 5e-12)
    n = int(t_end / period) + 1
    p_edges = np.sort(np.concatenate([np.arange(1, n) * period, np.arange(1, n) * period - period / 2]))
    p0 = 0.9 + 0.9 * pwl_square(t, p_edges, True)
    pos = (np.arange(14) + 0.5) / 14 * period
    if comb_shift is not None:
        k, dt = comb_shift
        pos[k] += dt
    c_edges = (np.arange(0, n)[:, None] * period + pos[None, :]).ravel()
    out = 0.3 * pwl_square(t, c_edges[c_edges < t_end - 1e-9], False)
    return {"time": t, "p0": p0, "n0": 1.8 - p0, "outp": out, "outn": np.zeros_like(t)}


def test_ring_period_and_comb_edges():
    w = ring_record(28.7e-9)
    assert v.ring_period(w) == pytest.approx(28.7e-9, rel=1e-6)
    e = v.comb_edges(w)
    assert e.size == 14
    assert np.allclose(np.diff(e), 28.7e-9 / 14, rtol=1e-3)
    e2 = v.comb_edges(ring_record(28.7e-9, comb_shift=(5, 30e-12)))
    d = e2 - e
    assert d[5] == pytest.approx(30e-12, abs=1e-13)
    assert np.max(np.abs(np.delete(d, 5))) < 1e-13


class FakeKit:
    def __init__(self, sigma):
        self.sigma = sigma

    def sigma_vt(self, dev):
        # the combiner's devices by name, the ring's by group
        return self.sigma[dev.name] if dev.name in self.sigma else self.sigma[v.group_of(dev, IDENT)]


def test_budget_arithmetic():
    text = CELL_TEXT.replace("XSNP vnp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2",
                             "XSNP vnp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2\n"
                             "XSNN vnn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2")
    ring, cells = v.schematic_ring(text)
    assert cells == 2 and len(ring) == 2 * 7
    comb = [v.Device("XMSA3", "OUTN", "A3", "sa3", "VSS", "sky130_fd_pr__nfet_01v8", 1, 0.15, 1),
            v.Device("XMUA3", "sa3", "vbn", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 4, 1, 1)]
    sigma = {"starve P": 4e-3, "switching P": 10e-3, "switching N": 20e-3, "starve N": 1e-3,
             "latch N": 3e-3, "injection": 16e-3, "XMSA3": 20e-3, "XMUA3": 2e-3}
    # period change per volt with the whole group stepped in both cells
    sens = {"period_s": 28e-9, "crossing_delay_s": 2e-9,
            "starve P": 2 * 1 * 10e-9,        # one starve pfet a cell: s = 10 ps/mV
            "starve N": 2 * 2 * 5e-9,         # two starve nfets a cell: s = 5 ps/mV each
            "switching P": 0.0, "switching N": 2 * 1 * 1e-9, "latch P": 0.0, "latch N": 2 * 1 * 2e-9,
            "comb switch": (3e-9) ** 2, "comb switch max_ps_per_mv": 3.0,
            "comb unit": 0.0, "comb unit max_ps_per_mv": 0.0}
    rows = {r.group: r for r in v.budget(ring, cells, comb, FakeKit(sigma), sens)}
    assert "preset" not in rows and "latch P" not in rows      # no device of that group here
    # over the ring's 2 x 2 crossings, the mean of the sum of (s sigma)^2
    assert rows["starve P"].s_ps_per_mv == pytest.approx(10.0)
    assert rows["starve P"].var_ps2 == pytest.approx(0.5 * (10e-9 * 4e-3) ** 2 * 1e24)
    assert rows["starve N"].var_ps2 == pytest.approx(1.0 * (5e-9 * 1e-3) ** 2 * 1e24)
    assert rows["switching P"].var_ps2 == 0.0
    assert rows["switching N"].var_ps2 == pytest.approx(0.5 * (1e-9 * 20e-3) ** 2 * 1e24)
    assert rows["latch N"].var_ps2 == pytest.approx(0.5 * (2e-9 * 3e-3) ** 2 * 1e24)
    assert rows["injection"].var_ps2 is None
    assert rows["comb switch"].var_ps2 == pytest.approx((3e-9 * 20e-3) ** 2 * 1e24)
    assert rows["starve N"].devices[0] == "4 in the ring"
    text = v.report(list(rows.values()), sens)
    total = sum(r.var_ps2 for r in rows.values() if r.var_ps2 is not None)
    ring_total = total - rows["comb switch"].var_ps2 - rows["comb unit"].var_ps2
    assert f"{100 * rows['starve P'].var_ps2 / total:.1f}%" in text
    assert f"ring cell alone: {math.sqrt(ring_total):.2f} ps" in text
    assert "| injection | XIP | 16.00 | not measured |" in text and "not measured" in text


def test_comb_metric_counts_sub_periods():
    # one edge displaced by d: two sub-periods of its direction move by +d and -d: d^2 for one
    # CLK edge (the seven A devices on one direction, the seven B devices on the other)
    d = np.zeros(14)
    d[4] = 3.0
    assert v.comb_metric(d) == pytest.approx(9.0)
    # one edge of each direction: both count
    d[7] = -2.0
    assert v.comb_metric(d) == pytest.approx(13.0)
    # a run of three edges of one direction moved together by d (a level shift): the same two
    # sub-periods, not three edges
    d = np.zeros(14)
    d[[2, 4, 6]] = 3.0
    assert v.comb_metric(d) == pytest.approx(9.0)
    # a displacement of every edge alike (a delay) moves no sub-period
    assert v.comb_metric(np.full(14, 5.0)) == pytest.approx(0.0)
    with pytest.raises(v.VarianceError):
        v.comb_metric(np.zeros(13))
