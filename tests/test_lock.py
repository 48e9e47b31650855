"""The lock bench's figures (raplock.post lock) and cell 0's delay on synthetic records."""

import os

import numpy as np
import pytest

from raplock import measure as m
from raplock import post

TREF = 1.0 / 32.0e6
VDD = 1.8
RAMP = 0.2e-9
STEP = 50e-12


def wave(t, rises, falls, low_first=True):
    """0/VDD wave with linear RAMP edges centred on the given times."""
    pts = [(float(r), +1) for r in rises] + [(float(f), -1) for f in falls]
    pts.sort()
    tt, vv = [t[0]], [0.0 if low_first else VDD]
    for e, s in pts:
        a, b = (0.0, VDD) if s > 0 else (VDD, 0.0)
        tt += [e - RAMP / 2, e + RAMP / 2]
        vv += [a, b]
    tt.append(t[-1])
    vv.append(vv[-1])
    return np.interp(t, tt, vv)


def level(t, changes, initial=0.0):
    """A logic level that steps (RAMP edge starting at each time) to each given value."""
    tt, vv = [t[0]], [initial]
    for a, v in changes:
        tt += [a, a + RAMP]
        vv += [vv[-1], v]
    tt.append(t[-1])
    vv.append(vv[-1])
    return np.interp(t, tt, vv)


def square(f, a, b, phase=0.3e-9):
    r = np.arange(a + phase, b, 1.0 / f)
    return r, r + 0.5 / f


def ring_crossings(a, b, d0_ratio):
    """Crossing times of each cell, locked at TREF: cell 0's delay d0_ratio times the others'."""
    d = TREF / (2 * (6 + d0_ratio))
    x0 = np.arange(a, b, TREF / 2)
    out = [x0]
    for i in range(1, 7):
        out.append(x0 + i * d)
    return out


def write_record(path, free, windows, locked_clk, d0_ratio=1.1, end_early=False, highs=None):
    """free: {code: MHz}, one 8-period search window per code in the given order; windows: the
    two locked codes (lo, hi); locked_clk: per locked window, the seven sub-periods as fractions
    of TREF / 7 (their sum is 7) or None for a ring that is not locked; highs: per locked window,
    the seven CLK high times as fractions of TREF / 7, or None for half of each sub-period."""
    search = list(free.items())
    tb = 220e-9 + len(search) * (8 * TREF + 40e-9) - 40e-9
    start = 5e-9 + np.ceil((tb + 1e-9 - 5e-9) / TREF) * TREF + 0.6e-9
    t_end = start + 67 * TREF + 1e-9
    t = np.arange(0.0, t_end + STEP / 2, STEP)
    ref_r = 5e-9 + np.arange(0, int(t_end / TREF) + 1) * TREF
    ref = wave(t, ref_r + 0.25e-9, ref_r + TREF / 2 + 0.25e-9)
    cnt_r, cnt_f, code_steps, rows = [], [], [], []
    ta = 220e-9
    for k, (c, f_mhz) in enumerate(search):
        tb = ta + 8 * TREF
        r, f = square(f_mhz * 1e6, ta - 40e-9, tb + 1e-9)
        cnt_r.append(r)
        cnt_f.append(f)
        code_steps.append((0.0 if k == 0 else ta - 40e-9, c))
        rows.append((c, ta, tb, 0))
        ta = tb + 40e-9
    lo, hi = windows
    t_rel = start + TREF
    t_oe = t_rel + 16 * TREF
    t_step = t_oe + 18 * TREF
    code_steps += [(start, lo), (t_step, hi)]
    w_lo = (start - 0.6e-9 + 19 * TREF, start - 0.6e-9 + 35 * TREF)
    w_hi = (start - 0.6e-9 + 51 * TREF, start - 0.6e-9 + 67 * TREF)
    rows += [(lo, *w_lo, 1), (hi, *w_hi, 2)]

    clk_r, clk_f = [], []
    p0_r = []
    cells = [[] for _ in range(7)]
    for k_w, ((a, b), sub) in enumerate(zip((w_lo, w_hi), locked_clk)):
        w0, w1 = a - 3 * TREF, b + TREF
        if sub is None:
            per = TREF / 7 * 1.02
            r = np.arange(w0 + 0.1e-9, w1, per)
            clk_r.append(r)
            clk_f.append(r + per / 2)
            x = np.arange(w0, w1, TREF / 2 * 1.02)
            for i in range(7):
                cells[i].append(x + i * TREF / 14 * 1.02)
            continue
        s = np.asarray(sub) / 7 * TREF
        n = int(np.ceil((w1 - w0) / TREF))
        r = w0 + 0.1e-9 + np.concatenate([[0.0], np.cumsum(np.tile(s, n))])
        clk_r.append(r)
        if highs is None or highs[k_w] is None:
            h = 0.5 * s
        else:
            h = np.asarray(highs[k_w]) / 7 * TREF
        clk_f.append(r[:-1] + np.tile(h, n))
        for i, x in enumerate(ring_crossings(w0, w1, d0_ratio)):
            cells[i].append(x)
    cols = {"time": t, "ref": ref}
    cnt_r = np.concatenate(cnt_r)
    cnt_f = np.concatenate(cnt_f)
    cols["cnt"] = wave(t, cnt_r, cnt_f)
    cols["clk"] = wave(t, np.concatenate(clk_r), np.concatenate(clk_f))
    cols["pre"] = level(t, [(start, VDD), (t_rel, 0.0)])
    cols["inj_en"] = level(t, [(start, VDD)])
    cols["oe"] = level(t, [(t_oe, VDD)])
    for i in range(6):
        cols[f"t{i}"] = level(t, [(a, VDD * ((c >> i) & 1)) for a, c in code_steps])
    for i in range(7):
        x = np.sort(np.concatenate(cells[i]))
        # even cells rise on their first crossing, odd ones fall
        first_up = i % 2 == 0
        up, down = (x[0::2], x[1::2]) if first_up else (x[1::2], x[0::2])
        cols[f"p{i}"] = wave(t, up, down, low_first=first_up)
        cols[f"n{i}"] = VDD - cols[f"p{i}"]
    if end_early:
        keep = t < w_hi[0]
        cols = {k: v[keep] for k, v in cols.items()}
    names = ["time", "v(ref)", "v(cnt)", "v(clk)", "v(pre)", "v(inj_en)", "v(oe)"]
    names += [f"v(t{i})" for i in range(6)]
    names += [f"v(xdut.p{i})" for i in range(7)] + [f"v(xdut.n{i})" for i in range(7)]
    keys = [n.replace("v(", "").replace(")", "").split(".")[-1] for n in names]
    data = np.column_stack([cols[k] for k in keys])
    with open(os.path.join(path, "lock.dat"), "w") as fh:
        fh.write(" ".join(names) + "\n")
        np.savetxt(fh, data, fmt="%.12e")
    with open(os.path.join(path, "lock_windows.dat"), "w") as fh:
        fh.write("window window code t0 t1 kind\n")
        for k, (c, a, b, kind) in enumerate(rows):
            fh.write(f"{k} {k} {c} {a:.12e} {b:.12e} {kind}\n")


SPREAD_4 = [1.00, 1.00, 1.02, 0.98, 1.00, 1.00, 1.00]
SPREAD_6 = [1.00, 1.03, 0.97, 1.00, 1.00, 1.00, 1.00]


def run_post(path, capsys):
    rc = post.main(["post", "lock", str(path)])
    out = capsys.readouterr().out
    figs = {}
    for line in out.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k] = float(v)
    return rc, out, figs


@pytest.mark.parametrize("order", ["lo worse", "hi worse"])
def test_bracketing_pair_gives_the_worse_figures(tmp_path, capsys, order):
    subs = (SPREAD_6, SPREAD_4) if order == "lo worse" else (SPREAD_4, SPREAD_6)
    write_record(tmp_path, {26: 222.0, 28: 226.5, 27: 224.6}, (26, 27), subs)
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 0, out
    assert f["code_lo"] == 26 and f["code_hi"] == 27
    assert f["search_windows"] == 3
    assert f["f_lo_mhz"] == pytest.approx(222.0, rel=1e-6)
    assert f["f_hi_mhz"] == pytest.approx(224.6, rel=1e-6)
    assert f["free_run_error_lo_pct"] == pytest.approx(2.0 / 224 * 100, rel=1e-4)
    assert f["free_run_error_hi_pct"] == pytest.approx(0.6 / 224 * 100, rel=1e-4)
    lo_s, hi_s = (6.0, 4.0) if order == "lo worse" else (4.0, 6.0)
    assert f["subperiod_spread_lo_pct"] == pytest.approx(lo_s, abs=1e-3)
    assert f["subperiod_spread_hi_pct"] == pytest.approx(hi_s, abs=1e-3)
    assert f["subperiod_spread_pct"] == pytest.approx(6.0, abs=1e-3)
    assert f["period_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["spur_dbc"] == pytest.approx(min(f["spur_lo_dbc"], f["spur_hi_dbc"]))
    assert f["spur_lo_dbc"] != pytest.approx(f["spur_hi_dbc"], abs=0.1)
    assert f["cell0_delay_pct"] == pytest.approx(10.0, abs=1e-3)
    # half of each sub-period high: the shortest high time is half the shortest sub-period (0.97)
    assert f["clk_min_high_lo_pct"] == pytest.approx(50 * min(subs[0]), abs=1e-3)
    assert f["clk_min_high_hi_pct"] == pytest.approx(50 * min(subs[1]), abs=1e-3)
    assert f["clk_min_high_pct"] == pytest.approx(48.5, abs=1e-3)


@pytest.mark.parametrize("which", [0, 1])
def test_a_short_pulse_sets_the_min_high_time(tmp_path, capsys, which):
    # one position's pulse high for 0.30 of a period in one locked window: the spread is unchanged
    # (it reads rising edges only) and the shortest high time is that pulse, at either code
    short = [0.5, 0.5, 0.5, 0.30, 0.5, 0.5, 0.5]
    highs = [None, None]
    highs[which] = short
    write_record(tmp_path, {26: 222.0, 27: 224.6}, (26, 27), (SPREAD_4, SPREAD_4), highs=highs)
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 0, out
    name = ("lo", "hi")[which]
    other = ("hi", "lo")[which]
    assert f[f"clk_min_high_{name}_pct"] == pytest.approx(30.0, abs=1e-3)
    assert f[f"clk_min_high_{other}_pct"] == pytest.approx(49.0, abs=1e-3)
    assert f["clk_min_high_pct"] == pytest.approx(30.0, abs=1e-3)
    assert f["subperiod_spread_pct"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("free,pair,why", [
    ({26: 224.5, 27: 226.0}, (26, 27), "do not bracket"),
    ({26: 222.0, 27: 223.9}, (26, 27), "do not bracket"),
    ({62: 210.0, 63: 220.0}, (62, 63), "code 63"),
    ({0: 230.0}, (0, 1), "code 0"),
    ({26: 222.0}, (26, 27), "no free-running window"),
])
def test_a_pair_that_does_not_bracket_fails(tmp_path, capsys, free, pair, why):
    write_record(tmp_path, free, pair, (SPREAD_4, SPREAD_4))
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 1
    assert out.startswith("error:") and why in out
    assert not f


@pytest.mark.parametrize("which", [0, 1])
def test_an_unlocked_window_fails(tmp_path, capsys, which):
    subs = [SPREAD_4, SPREAD_4]
    subs[which] = None
    write_record(tmp_path, {26: 222.0, 27: 224.6}, (26, 27), subs)
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 1 and "not locked" in out and not f


def test_missing_or_truncated_records_fail(tmp_path, capsys):
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 1 and out.startswith("error:") and not f
    write_record(tmp_path, {26: 222.0, 27: 224.6}, (26, 27), (SPREAD_4, SPREAD_4), end_early=True)
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 1 and "truncated" in out and not f
    write_record(tmp_path, {26: 222.0, 27: 224.6}, (26, 27), (SPREAD_4, SPREAD_4))
    with open(tmp_path / "lock_windows.dat") as fh:
        lines = fh.readlines()
    with open(tmp_path / "lock_windows.dat", "w") as fh:
        fh.writelines(lines[:-1] + ["3 3 27 1.5e-06\n"])
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 1 and out.startswith("error:") and not f


def test_window_code_must_match_trim(tmp_path, capsys):
    write_record(tmp_path, {26: 222.0, 27: 224.6}, (26, 27), (SPREAD_4, SPREAD_4))
    p = tmp_path / "lock_windows.dat"
    text = p.read_text().splitlines()
    k, k2, c, a, b, kind = text[1].split()
    text[1] = " ".join([k, k2, "25", a, b, kind])
    p.write_text("\n".join(text) + "\n")
    rc, out, f = run_post(tmp_path, capsys)
    assert rc == 1 and "TRIM" in out and not f


@pytest.mark.parametrize("ratio,expect", [(1.1, 10.0), (0.8, -20.0)])
def test_cell0_delay_known_answer(ratio, expect):
    t = np.arange(0.0, 20 * TREF, 20e-12)
    cells = ring_crossings(0.0, 20 * TREF, ratio)
    p, n = [], []
    for i, x in enumerate(cells):
        up, down = (x[0::2], x[1::2]) if i % 2 == 0 else (x[1::2], x[0::2])
        p.append(wave(t, up, down, low_first=i % 2 == 0))
        n.append(VDD - p[-1])
    d = m.stage_delays(t, p, n, 2 * TREF, 18 * TREF, TREF)
    base = TREF / (2 * (6 + ratio))
    assert np.allclose(d[1:], base, rtol=1e-6)
    assert d[0] == pytest.approx(ratio * base, rel=1e-6)
    assert m.cell0_delay_pct(t, p, n, 2 * TREF, 18 * TREF, TREF) == pytest.approx(expect, abs=1e-3)
    # P and N exchanged in one cell: its crossings still fall in order, the answer stands
    n2 = list(n)
    n2[3], p2 = p[3], list(p)
    p2[3] = n[3]
    assert m.cell0_delay_pct(t, p2, n2, 2 * TREF, 18 * TREF, TREF) == pytest.approx(expect, abs=1e-3)
    # cells out of ring order
    with pytest.raises(m.MeasureError):
        m.stage_delays(t, [p[0], p[2], p[1]] + p[3:], [n[0], n[2], n[1]] + n[3:],
                       2 * TREF, 18 * TREF, TREF)
