"""Figures of raplock's benches from the waveforms they write (run after each deck).

    python3 -m raplock.post wake [DIR]      reads DIR/wake.dat
    python3 -m raplock.post startup [DIR]   reads DIR/startup_*.dat
    python3 -m raplock.post codestep [DIR]  reads DIR/codestep.dat
    python3 -m raplock.post lock [DIR]      reads DIR/lock.dat and DIR/lock_windows.dat
    python3 -m raplock.post detune [DIR]    reads DIR/detune.dat and DIR/detune_window.dat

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
    # CLK's shortest high time in the spread's window (DR-24), every pulse one by one
    try:
        fig["clk_min_high_pct"] = m.min_high_pct(clk_r, clk_f, t0, t1, TREF, record)
    except m.MeasureError as e:
        print(f"note: no CLK high-time figure: {e}")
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


# ------------------------------------------------------------------------------ codestep

CODES = (31, 32, 0, 63)          # the codes of benches/codestep.sp, in order (PD falls at code 31)
F_TARGET_MHZ = m.MULT * m.F_REF / 1e6
SETTLE_TOL = 1e-3                # a period is settled within 0.1% of its final value
FINAL_SPAN = 130e-9              # the final period: mean over the last 130 ns of a hold


def ring_periods(rises: list[np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Every full ring period of the seven P phases (P_i rising to P_i rising), as start times and
    lengths sorted by start: seven samples a period, so the sub-period spread does not enter."""
    starts = np.concatenate([r[:-1] for r in rises])
    lengths = np.concatenate([np.diff(r) for r in rises])
    order = np.argsort(starts, kind="stable")
    return starts[order], lengths[order]


def final_period(starts, lengths, a: float, b: float) -> float:
    """Mean ring period over the periods lying wholly in the last FINAL_SPAN before b (after a)."""
    t0 = max(a, b - FINAL_SPAN)
    sel = (starts >= t0) & (starts + lengths <= b)
    if np.sum(sel) < m.MULT:
        raise m.MeasureError(f"{int(np.sum(sel))} ring periods in the last {FINAL_SPAN * 1e9:.0f} ns "
                             f"before {b * 1e9:.1f} ns: the ring does not run")
    return float(np.mean(lengths[sel]))


def settle_time(starts, lengths, t_step: float, t_end: float, final: float) -> float:
    """From the TRIM step to the start of the first ring period after which every period (of
    any phase, starting after the step and ending in the hold) lies within SETTLE_TOL of final."""
    sel = (starts >= t_step) & (starts + lengths <= t_end)
    st, ln = starts[sel], lengths[sel]
    if st.size < 2 * m.MULT:
        raise m.MeasureError(f"{st.size} ring periods after the step at {t_step * 1e9:.1f} ns")
    bad = np.nonzero(np.abs(ln - final) > SETTLE_TOL * final)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if first >= st.size or st[first] > t_end - FINAL_SPAN:
        raise m.MeasureError(f"the period at {t_step * 1e9:.1f} ns does not settle within "
                             f"{SETTLE_TOL * 100:g}% before the last {FINAL_SPAN * 1e9:.0f} ns of the hold")
    return float(st[first] - t_step)


def cnt_figures(cr: np.ndarray, cf: np.ndarray, ring_period: float, a: float, b: float) -> tuple[float, float]:
    """CNT's frequency and duty over whole ring periods (7 CNT cycles each) in the last FINAL_SPAN
    of a hold [a, b]; raises unless CNT gives seven rising edges each ring period there."""
    t0 = max(a, b - FINAL_SPAN)
    e = cr[(cr >= t0) & (cr < b)]
    n_ring = int((b - t0) / ring_period)
    if e.size < m.MULT * n_ring - 1 or e.size > m.MULT * (n_ring + 1) + 1 or n_ring < 1:
        raise m.MeasureError(f"{e.size} CNT rising edges in {(b - t0) * 1e9:.1f} ns "
                             f"({n_ring} ring periods): no clock on CNT")
    n = ((e.size - 1) // m.MULT) * m.MULT
    if n < m.MULT:
        raise m.MeasureError("less than one ring period of CNT edges")
    r0, r1 = float(e[0]), float(e[n])
    f = n / (r1 - r0)
    if abs(f * ring_period - m.MULT) > 0.01 * m.MULT:
        raise m.MeasureError(f"CNT at {f / 1e6:.2f} MHz is not seven times the ring's "
                             f"{1e-6 / ring_period:.3f} MHz")
    # high time: each rising edge in [r0, r1) to the next falling edge
    rises = e[:n]
    idx = np.searchsorted(cf, rises, side="right")
    if np.any(idx >= cf.size):
        raise m.MeasureError("a CNT rising edge without its falling edge")
    falls = cf[idx]
    nxt = e[1:n + 1]
    if np.any(falls >= nxt):
        raise m.MeasureError("CNT misses a falling edge between two rising edges")
    duty = float(np.sum(falls - rises) / (r1 - r0))
    return f, duty


def codestep(d: str) -> dict[str, float]:
    w = load(os.path.join(d, "codestep.dat"))
    t = w["time"]
    vdd = float(np.max(w["t0"]))
    half = 0.5 * vdd
    t_pd = m.crossings(t, w["pd"], half, "fall")
    if t_pd.size != 1:
        raise m.MeasureError(f"PD fell {t_pd.size} times, not once")
    t_inj = m.crossings(t, w["inj_en"], half, "both")
    if t_inj.size != 1 or w["inj_en"][-1] < half:
        raise m.MeasureError(f"INJ_EN switched {t_inj.size} times, not once from low to high")
    # the TRIM steps: every bit's crossings, gathered within 1 ns
    ch = np.sort(np.concatenate([m.crossings(t, w[f"t{i}"], half, "both") for i in range(6)]))
    steps = []
    for x in ch:
        if not steps or x - steps[-1] > 1e-9:
            steps.append(float(x))
    if len(steps) != len(CODES) - 1:
        raise m.MeasureError(f"{len(steps)} TRIM steps, not {len(CODES) - 1}")
    if t_inj[0] <= steps[-1]:
        raise m.MeasureError("INJ_EN rose before the last TRIM step")
    bounds = [float(t_pd[0])] + steps + [float(t_inj[0]), float(t[-1])]
    bits = np.stack([w[f"t{i}"] > half for i in range(6)])
    code = (bits * (1 << np.arange(6))[:, None]).sum(axis=0)
    for k, c in enumerate(CODES + CODES[-1:]):
        mid = np.searchsorted(t, 0.5 * (bounds[k] + bounds[k + 1]))
        if int(code[mid]) != c:
            raise m.MeasureError(f"hold {k} runs code {int(code[mid])}, not {c}")

    rises = [m.crossings(t, w[f"p{i}"], half, "rise") for i in range(7)]
    starts, lengths = ring_periods(rises)
    cr = m.crossings(t, w["cnt"], half, "rise")
    cf = m.crossings(t, w["cnt"], half, "fall")
    fig: dict[str, float] = {}
    errors: list[str] = []
    finals = {}
    f_cnt = {}
    for k, c in enumerate(CODES):
        a, b = bounds[k], bounds[k + 1]
        finals[c] = final_period(starts, lengths, a, b)
        fig[f"fring{c}_x7_mhz"] = m.MULT / finals[c] / 1e6
        sel = (t >= b - FINAL_SPAN) & (t <= b)
        fig[f"idac{c}_ua"] = float(np.trapezoid(w["idac"][sel], t[sel]) / (t[sel][-1] - t[sel][0])) * 1e6
        try:
            f, duty = cnt_figures(cr, cf, finals[c], a, b)
            f_cnt[c] = f / 1e6
            fig[f"f{c}"] = f / 1e6
            if c in (0, 63):
                fig[f"cnt_duty{c}_pct"] = duty * 100.0
        except m.MeasureError as e:
            errors.append(f"code {c}: {e}")
    worst = None
    for k in range(1, len(CODES)):
        name = f"settle_{CODES[k - 1]}_{CODES[k]}_ns"
        try:
            s = settle_time(starts, lengths, bounds[k], bounds[k + 1], finals[CODES[k]]) * 1e9
        except m.MeasureError as e:
            errors.append(f"step {CODES[k - 1]} -> {CODES[k]}: {e}")
            worst = float("nan")
            continue
        fig[name] = s
        if worst is None or s > worst:
            worst = s
    if worst is not None and np.isfinite(worst):
        fig["settle_ns"] = worst
    # span, LSB and the MSB carry from the ring (7 x its frequency), printed whatever CNT does
    fr = {c: fig[f"fring{c}_x7_mhz"] for c in CODES}
    lsb_r = (fr[63] - fr[0]) / 63.0
    fig["lsb_ring_mhz"] = lsb_r
    fig["dnl_carry_ring_lsb"] = (fr[32] - fr[31]) / lsb_r - 1.0
    # the rows' figures from CNT, as the counters see it
    if all(c in f_cnt for c in CODES):
        lsb = (f_cnt[63] - f_cnt[0]) / 63.0
        fig["lsb_mhz"] = lsb
        fig["span_low_lsb"] = (F_TARGET_MHZ - f_cnt[0]) / lsb
        fig["span_high_lsb"] = (f_cnt[63] - F_TARGET_MHZ) / lsb
        dnl = (f_cnt[32] - f_cnt[31]) / lsb - 1.0
        fig["dnl_carry_lsb"] = dnl
        fig["dnl_carry_abs_lsb"] = abs(dnl)
    try:
        fig.update(inj_shift(starts, lengths, cr, cf, bounds[-2], bounds[-1], f_cnt.get(63)))
    except m.MeasureError as e:
        errors.append(f"injection shift: {e}")
    # a missing figure fails its row; a printed "error:" would void the whole run's figures
    for e in errors:
        print(f"note: codestep: no figure: {e}")
    return fig


def inj_shift(starts, lengths, cr, cf, a: float, b: float, f_low_mhz: float | None) -> dict[str, float]:
    """CNT's frequency change when INJ_EN rises at a (INJP and INJN low), against the hold before,
    signed, once the ring has settled within SETTLE_TOL after the switch."""
    if f_low_mhz is None:
        raise m.MeasureError("no CNT frequency with INJ_EN low")
    final = final_period(starts, lengths, a, b)
    fig = {"inj_settle_ns": settle_time(starts, lengths, a, b, final) * 1e9}
    f, _ = cnt_figures(cr, cf, final, a, b)
    fig["f63_inj"] = f / 1e6
    fig["inj_shift_pct"] = (f / 1e6 - f_low_mhz) / f_low_mhz * 100.0
    return fig


# ------------------------------------------------------------------------------ lock

SEARCH_MIN_REF = 8               # a search window holds at least 8 reference periods
LOCK_TOL = 1e-3                  # locked: every P0 period within 0.1% of the reference


def code_trace(w: dict[str, np.ndarray], half: float) -> np.ndarray:
    bits = np.stack([w[f"t{i}"] > half for i in range(6)])
    return (bits * (1 << np.arange(6))[:, None]).sum(axis=0)


def held(t, trace, t0: float, t1: float, value: int, what: str) -> None:
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise m.MeasureError(f"no sample of {what} in {t0 * 1e9:.2f} .. {t1 * 1e9:.2f} ns")
    got = np.unique(trace[sel])
    if got.size != 1 or int(got[0]) != value:
        raise m.MeasureError(f"{what} is {got.tolist()} in {t0 * 1e9:.2f} .. {t1 * 1e9:.2f} ns, "
                             f"not {value}")


def lock(d: str) -> dict[str, float]:
    """Figures of benches/lock.sp. The deck's windows (lock_windows.dat): kind 0 a free-running
    search window at one code, kind 1 the locked figures at code c, kind 2 at c + 1.

    The pair is proved from the record: CNT's frequency in the search windows at c and c + 1
    (measure.frequency) must lie at or below and above 224 MHz, so code 63 below the target, or
    code 0 above it, fails. Locked means 112 CLK rising edges in each 16-period window and every P0
    period there within 0.1% of the reference period, with TRIM, INJ_EN and OE as the deck claims.

    clk_min_high_pct is CLK's shortest high time in either locked window (the spread's clock
    window), against the output period, in %: the worse of the two codes.

    cell0_delay_pct is the mean delay from a crossing of P6 and N6 to the next crossing of P0 and
    N0, against the mean of the other six cells' delays (each from its previous cell's crossing),
    in %, over the locked window whose spread is the worse; positive when cell 0 is the slower."""
    w = load(os.path.join(d, "lock.dat"))
    win = load(os.path.join(d, "lock_windows.dat"))
    t = w["time"]
    vdd = float(np.max(w["ref"]))
    half = 0.5 * vdd
    record = (float(t[0]), float(t[-1]))
    trace = code_trace(w, half)
    kind = np.rint(win["kind"]).astype(int)
    codes = np.rint(win["code"]).astype(int)
    t0s, t1s = win["t0"], win["t1"]
    if np.sum(kind == 1) != 1 or np.sum(kind == 2) != 1:
        raise m.MeasureError("the windows file does not hold exactly one locked window at each code")
    if np.any((kind < 0) | (kind > 2)):
        raise m.MeasureError(f"unknown window kinds {sorted(set(kind.tolist()))}")
    target = m.MULT * m.F_REF
    cnt_r = m.crossings(t, w["cnt"], half, "rise")
    fig: dict[str, float] = {}

    # free-running search
    free: dict[int, tuple[float, float, float]] = {}
    for c, a, b in zip(codes[kind == 0], t0s[kind == 0], t1s[kind == 0]):
        if m.check_window(a, b, TREF, record) < SEARCH_MIN_REF:
            raise m.MeasureError(f"the search window at code {c} is shorter than {SEARCH_MIN_REF} periods")
        held(t, trace, a, b, int(c), "TRIM")
        free[int(c)] = (m.frequency(cnt_r, a, b), float(a), float(b))
    if not free:
        raise m.MeasureError("no search window")
    fig["search_windows"] = len(free)
    lo = int(codes[kind == 1][0])
    hi = int(codes[kind == 2][0])
    if hi != lo + 1:
        raise m.MeasureError(f"locked at codes {lo} and {hi}, not two neighbours")
    if 63 in free and free[63][0] <= target:
        raise m.MeasureError(f"code 63 runs at {free[63][0] / 1e6:.3f} MHz, at or below 224 MHz: "
                             "the trim range does not reach the target")
    if 0 in free and free[0][0] > target:
        raise m.MeasureError(f"code 0 runs at {free[0][0] / 1e6:.3f} MHz, above 224 MHz: "
                             "the trim range does not reach the target")
    for c in (lo, hi):
        if c not in free:
            raise m.MeasureError(f"code {c} has no free-running window: the pair is not proved")
    if not (free[lo][0] <= target < free[hi][0]):
        raise m.MeasureError(f"codes {lo} and {hi} run at {free[lo][0] / 1e6:.3f} and "
                             f"{free[hi][0] / 1e6:.3f} MHz: they do not bracket 224 MHz")
    fig["code_lo"] = lo
    fig["code_hi"] = hi
    for name, c in (("lo", lo), ("hi", hi)):
        f, a, b = free[c]
        fig[f"f_{name}_mhz"] = f / 1e6
        fig[f"free_run_error_{name}_pct"] = m.free_run_error_pct(cnt_r, a, b, TREF, record)

    # locked at each code
    ref_r = m.crossings(t, w["ref"], half, "rise")
    clk_r = m.crossings(t, w["clk"], half, "rise")
    clk_f = m.crossings(t, w["clk"], half, "fall")
    p0_r = m.crossings(t, w["p0"], half, "rise")
    p = [w[f"p{i}"] for i in range(7)]
    n = [w[f"n{i}"] for i in range(7)]
    spread, perr, spur, cell0, high = {}, {}, {}, {}, {}
    for k, name, c in ((1, "lo", lo), (2, "hi", hi)):
        a = float(t0s[kind == k][0])
        b = float(t1s[kind == k][0])
        if m.check_window(a, b, TREF, record) != m.N_WINDOW:
            raise m.MeasureError(f"the locked window at code {c} is not {m.N_WINDOW} periods")
        held(t, trace, a, b, c, "TRIM")
        for sig in ("inj_en", "oe"):
            sel = (t >= a) & (t <= b)
            if np.any(w[sig][sel] < half):
                raise m.MeasureError(f"{sig.upper()} is not high in the locked window at code {c}")
        e = p0_r[(p0_r >= a) & (p0_r < b)]
        per = np.diff(e)
        if per.size < m.N_WINDOW - 2 or np.any(np.abs(per - TREF) > LOCK_TOL * TREF):
            raise m.MeasureError(f"not locked at code {c}: P0 periods "
                                 f"{per.min() * 1e9 if per.size else 0:.3f} to "
                                 f"{per.max() * 1e9 if per.size else 0:.3f} ns")
        spread[name] = m.subperiod_spread_pct(clk_r, a, b, TREF, record)
        perr[name] = m.period_error_pct(clk_r, a, b, TREF, record)
        spur[name] = m.clock_spurs(clk_r, clk_f, a, b, TREF, record)["spur_dbc"]
        cell0[name] = m.cell0_delay_pct(t, p, n, a, b, TREF)
        high[name] = m.min_high_pct(clk_r, clk_f, a, b, TREF, record)
        fig[f"subperiod_spread_{name}_pct"] = spread[name]
        fig[f"period_error_{name}_pct"] = perr[name]
        fig[f"spur_{name}_dbc"] = spur[name]
        fig[f"cell0_delay_{name}_pct"] = cell0[name]
        fig[f"clk_min_high_{name}_pct"] = high[name]
        fig[f"locked_phase_{name}_deg"] = float(np.mean([m.phase_deg(float(x), ref_r, TREF) for x in e]))
    worse = "lo" if spread["lo"] >= spread["hi"] else "hi"
    fig["subperiod_spread_pct"] = spread[worse]
    fig["period_error_pct"] = max(perr.values())
    fig["spur_dbc"] = min(spur.values())
    fig["cell0_delay_pct"] = cell0[worse]
    fig["clk_min_high_pct"] = min(high.values())
    return fig


# ------------------------------------------------------------------------------ detune

def detune(d: str) -> dict[str, float]:
    """Figures of benches/detune.sp: the ring at one code locked to a REF whose period the deck set
    from the measured free-running frequency. Locked means every P0 period in the 16-period
    window within 0.1% of REF's period; an unlocked run prints locked = 0 and no spectrum."""
    w = load(os.path.join(d, "detune.dat"))
    win = load(os.path.join(d, "detune_window.dat"))
    f_free = float(win["f_free"][0])
    tref = float(win["tref_locked"][0])
    a, b = float(win["t0"][0]), float(win["t1"][0])
    t = w["time"]
    half = 0.5 * float(np.max(w["ref"]))
    record = (float(t[0]), float(t[-1]))
    if m.check_window(a, b, tref, record) != m.N_WINDOW:
        raise m.MeasureError(f"the locked window is not {m.N_WINDOW} reference periods")
    fig = {"f_free_mhz": f_free / 1e6,
           "detune_set_pct": (m.MULT / tref / f_free - 1.0) * 100.0}
    sel = (t >= a) & (t <= b)
    if np.any(w["oe"][sel] < half) or np.any(w["inj_en"][sel] < half):
        raise m.MeasureError("OE or INJ_EN is not high in the locked window")
    p0 = m.crossings(t, w["p0"], half, "rise")
    per = np.diff(p0[(p0 >= a) & (p0 < b)])
    locked = per.size >= m.N_WINDOW - 2 and bool(np.all(np.abs(per - tref) <= LOCK_TOL * tref))
    fig["locked"] = float(locked)
    if not locked:
        return fig
    ref_r = m.crossings(t, w["ref"], half, "rise")
    clk_r = m.crossings(t, w["clk"], half, "rise")
    clk_f = m.crossings(t, w["clk"], half, "fall")
    fig.update(m.clock_spurs(clk_r, clk_f, a, b, tref, record))
    fig["subperiod_spread_pct"] = m.subperiod_spread_pct(clk_r, a, b, tref, record)
    fig["period_error_pct"] = m.period_error_pct(clk_r, a, b, tref, record)
    fig["locked_phase_deg"] = float(np.mean([m.phase_deg(float(x), ref_r, tref)
                                             for x in p0[(p0 >= a) & (p0 < b)]]))
    return fig


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[1] not in ("wake", "startup", "codestep", "lock", "detune"):
        print(__doc__)
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = {"wake": wake, "startup": startup, "codestep": codestep, "lock": lock,
               "detune": detune}[argv[1]](d)
    except (m.MeasureError, OSError, ValueError, KeyError) as e:
        print(f"error: {argv[1]}: {e}")
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
