"""Figures of raplock's benches from the waveforms they write (run after each deck).

    python3 -m raplock.post wake [DIR]      reads DIR/wake.dat
    python3 -m raplock.post startup [DIR]   reads DIR/startup_*.dat

DIR defaults to $SIGNOFF_DIR. Each figure is printed as "name = number"; a record that cannot
give a figure raises MeasureError, prints the reason and exits non-zero (no figure, never a zero).
"""

from __future__ import annotations

import os
import sys

import numpy as np

from raplock import measure as m

TREF = 1.0 / m.F_REF


def load(path: str) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise m.MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    cols = {}
    for i, n in enumerate(names):
        key = n.lower().replace("v(", "").replace(")", "")
        key = key.split(".")[-1]          # v(xdut.p0) -> p0: the benches probe one instance
        cols[key] = data[:, i]
    # ngspice repeats time points at breakpoints; keep time non-decreasing as written
    return cols


def logic_edges(t, v, vdd, edge="rise"):
    return m.crossings(t, v, 0.5 * vdd, edge)


def wake(d: str) -> dict[str, float]:
    w = load(os.path.join(d, "wake.dat"))
    t = w["time"]
    vdd = float(np.max(w["ref"]))
    half = 0.5 * vdd
    t_en = 50e-9                         # EN rises at 50 ns in benches/wake.sp
    ref_r = m.crossings(t, w["ref"], half, "rise")
    clk_r = m.crossings(t, w["clk"], half, "rise")
    clk_f = m.crossings(t, w["clk"], half, "fall")
    cnt_r = m.crossings(t, w["cnt"], half, "rise")
    ready_r = logic_edges(t, w["ready"], vdd)
    oe_r = logic_edges(t, w["oe"], vdd)
    pre_r = logic_edges(t, w["pre"], vdd)
    inj_r = logic_edges(t, w["inj_en"], vdd)
    fig: dict[str, float] = {}
    # the wake-up's outcome is read just before EN falls in the tail (EN low clears the logic)
    en_f = logic_edges(t, w["en"], vdd, "fall")
    t_tail = float(en_f[0]) if en_f.size else float(t[-1])
    i_tail = max(int(np.searchsorted(t, t_tail - 1e-9)) - 1, 0)
    fig["cal_ok"] = float(w["cal_ok"][i_tail] > half)

    # trim code against time
    bits = np.stack([w[f"t{i}"] > half for i in range(6)])
    code = (bits * (1 << np.arange(6))[:, None]).sum(axis=0)
    final_code = int(code[i_tail])
    fig["trim_code"] = final_code

    if ready_r.size == 0:
        raise m.MeasureError("READY never rose: no locked figure (trim code %d, CAL_OK %d)"
                             % (final_code, fig["cal_ok"]))
    t_ready = float(ready_r[0])
    fig["ready_us"] = (t_ready - t_en) * 1e6

    # the last 16 reference periods of the record, on REF's own grid
    ref_grid = ref_r[ref_r > t_ready]
    if ref_grid.size < 18:
        raise m.MeasureError(f"only {ref_grid.size} REF periods after READY; need 18 (truncated record)")
    t1 = float(ref_grid[-1])
    t0 = t1 - m.N_WINDOW * TREF
    if t0 - TREF < t_ready:
        raise m.MeasureError("READY rose inside the last 17 reference periods (truncated record)")
    record = (float(t[0]), float(t[-1]))
    fig["out_cycles"] = m.count_edges(clk_r, t0, t1, TREF, record)
    try:
        fig["period_error_pct"] = m.period_error_pct(clk_r, t0, t1, TREF, record)
        fig["subperiod_spread_pct"] = m.subperiod_spread_pct(clk_r, t0, t1, TREF, record)
    except m.MeasureError as e:
        print(f"note: not locked, no period figures: {e}")
    spurs = m.clock_spurs(clk_r, clk_f, t0, t1, TREF, record)
    fig.update(spurs)
    fig["locked_current_ma"] = m.mean_value(t, w["ivdd"], t0, t1, TREF) * 1e3

    # first CLK high time after OE rises, against the output period
    if oe_r.size == 0:
        raise m.MeasureError("OE never rose")
    r_after = clk_r[clk_r > oe_r[0]]
    if r_after.size == 0:
        raise m.MeasureError("no CLK edge after OE")
    f_after = clk_f[clk_f > r_after[0]]
    fig["first_pulse_pct"] = (f_after[0] - r_after[0]) / (TREF / m.MULT) * 100.0
    # CNT must be held low once the gate is open (DR-5): rising edges after READY
    fig["cnt_edges_after_ready"] = int(np.sum((cnt_r > t_ready) & (cnt_r <= t1)))

    # Locking from the preset (design review case 1, DR-14): PRE holds the ring and releases it
    # on a REF edge with injection on, so the ring restarts at a known phase. Printed: P0's first
    # rising edge after the release against REF (restart phase), P0's phase in the last 16
    # reference periods (locked phase), and the reference periods from the release until every
    # P0 period stays within 0.1% of the reference period, up to OE (the injection wait).
    pre_f = logic_edges(t, w["pre"], vdd, "fall")
    p0_r = m.crossings(t, w["p0"], half, "rise")
    if pre_f.size == 0:
        raise m.MeasureError("PRE never fell")
    t_rel = float(pre_f[0])
    first = p0_r[p0_r > t_rel]
    if first.size == 0:
        raise m.MeasureError("P0 never rose after PRE")
    fig["restart_phase_deg"] = m.phase_deg(float(first[0]), ref_r, TREF)
    last = p0_r[(p0_r >= t0) & (p0_r < t1)]
    if last.size == 0:
        raise m.MeasureError("no P0 edge in the last window")
    fig["locked_phase_deg"] = float(np.mean([m.phase_deg(float(x), ref_r, TREF) for x in last]))
    fig["lock_settle_ref"] = m.settle_periods(p0_r, t_rel, float(oe_r[0]), TREF)

    # Free-running error at the chosen code, before injection: the last count window in which
    # TRIM held that code. A window's count ends 2 REF periods before TRIM leaves its code (or
    # before PRE rises, at the neighbour window's close) and lasts 16 periods.
    if pre_r.size == 0 or inj_r.size == 0:
        raise m.MeasureError("the search never ended (no PRE or INJ_EN)")
    t_close = float(pre_r[0])
    changes = np.nonzero(np.diff(code) != 0)[0]
    change_t = t[changes + 1]
    change_t = change_t[change_t < t_close - 1e-9]
    bounds = np.concatenate([change_t, [t_close]])
    chosen = final_code
    found = None
    for k in range(bounds.size - 1, -1, -1):
        t_end = bounds[k]
        t_start = bounds[k - 1] if k > 0 else 0.0
        mid = np.searchsorted(t, 0.5 * (t_start + t_end))
        if int(code[min(mid, code.size - 1)]) == chosen:
            found = t_end
            break
    if found is None:
        raise m.MeasureError(f"no count window at the chosen code {chosen}")
    # the REF edge that clocked the change: the last REF rising edge before it
    e_close = ref_r[ref_r <= found][-1]
    w1 = e_close - 2 * TREF
    w0 = w1 - m.N_WINDOW * TREF
    fig["free_run_error_pct"] = m.free_run_error_pct(cnt_r, w0, w1, TREF, record)
    f_free = m.frequency(cnt_r, w0, w1)
    fig["free_run_mhz"] = f_free / 1e6

    # The power-down tail (DR-6, DR-15): REF stopped high after t1, IBIAS off, then EN falls with
    # no clock; the supply current 480 to 500 ns after EN falls.
    if en_f.size == 0 or en_f[0] < t1:
        raise m.MeasureError("EN never fell after the figures' window (no power-down tail)")
    t_sl = float(en_f[0]) + 500e-9
    if t[-1] < t_sl:
        raise m.MeasureError("the record ends before the sleep current's time (truncated record)")
    a, b = t_sl - 20e-9, t_sl
    inner = (t > a) & (t < b)
    ts = np.concatenate([[a], t[inner], [b]])
    xs = np.concatenate([[np.interp(a, t, w["ivdd"])], w["ivdd"][inner], [np.interp(b, t, w["ivdd"])]])
    fig["sleep_current_ua"] = float(np.sum(0.5 * (xs[1:] + xs[:-1]) * np.diff(ts)) / (b - a)) * 1e6
    if not np.any(w["pd"][t >= t_sl - 20e-9] > half):
        print("note: PD is not high 500 ns after EN fell")
    return fig


def startup_one(path: str) -> float:
    """Time from PD falling until the ring runs in its fundamental mode (each P output rising
    once a period in the order P0, P2, P4, P6, P1, P3, P5; N0 opposite P0) with its period within
    1% of the final one, and stays so to the end of the record."""
    w = load(path)
    t = w["time"]
    vdd = float(np.max(w["p0"]))
    half = 0.5 * vdd
    t_pd = m.crossings(t, w["pd"], half, "fall")
    if t_pd.size == 0:
        t_pd = np.array([0.0])        # PD low from the start (the equal-node start)
    t_pd = float(t_pd[0])
    order = [0, 2, 4, 6, 1, 3, 5]
    r = {i: m.crossings(t, w[f"p{i}"], half, "rise") for i in range(7)}
    n0f = m.crossings(t, w["n0"], half, "fall")
    p0 = r[0][r[0] > t_pd]
    if p0.size < 6:
        raise m.MeasureError(f"{path}: {p0.size} P0 periods: the ring did not run")
    periods = np.diff(p0)
    final = float(np.mean(periods[-3:]))
    good = np.ones(periods.size, dtype=bool)
    for k in range(periods.size):
        a, b = p0[k], p0[k + 1]
        ok = abs(periods[k] - final) <= 0.01 * final
        # each P rises exactly once in the period, in order
        times = []
        for i in order:
            e = r[i][(r[i] >= a) & (r[i] < b)]
            if e.size != 1:
                ok = False
                break
            times.append(e[0])
        if ok and np.any(np.diff(times) <= 0):
            ok = False
        # N0 falls once, near P0's rise (opposite phase), within one stage delay
        nf = n0f[(n0f >= a - final / 14) & (n0f < a + final / 14)]
        if nf.size != 1:
            ok = False
        good[k] = ok
    # the first period from which every later one is good
    bad = np.nonzero(~good)[0]
    first_good = 0 if bad.size == 0 else int(bad[-1]) + 1
    if first_good >= periods.size - 2:
        raise m.MeasureError(f"{path}: no settled fundamental mode by the end of the record")
    return (p0[first_good] - t_pd) * 1e9


def startup(d: str) -> dict[str, float]:
    fig = {}
    worst = 0.0
    for name in ("code0", "code63", "equal"):
        s = startup_one(os.path.join(d, f"startup_{name}.dat"))
        fig[f"start_{name}_ns"] = s
        worst = max(worst, s)
    fig["start_ns"] = worst
    return fig


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[1] not in ("wake", "startup"):
        print(__doc__)
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = {"wake": wake, "startup": startup}[argv[1]](d)
    except (m.MeasureError, OSError, ValueError, KeyError) as e:
        print(f"error: {argv[1]}: {e}")
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
