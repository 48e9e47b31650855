"""Measurements of raplock's benches: crossings, locked period, sub-periods, spectrum, currents.

Every figure is taken over a window of whole reference periods that the record must hold in
full; a record that is shorter, or a window that is not a whole number of reference periods,
raises MeasureError and gives no figure.

The spectrum is computed without aliasing: for a rail-to-rail clock, as the exact Fourier series
of the edge train given by interpolated crossings; for any sampled waveform, as the exact Fourier
series of its piecewise-linear interpolant. Over a window of T = N reference periods the
harmonic k sits at k / T, so the carrier of raplock (7 / Tref) is harmonic 7 N and the reference
spurs at +/-32 MHz are harmonics 7 N +/- N.
"""

from __future__ import annotations

import numpy as np

F_REF = 32.0e6          # reference frequency (Hz)
MULT = 7                # output cycles per reference period
N_WINDOW = 16           # reference periods in a measurement window
REL_WHOLE = 1e-6        # tolerance on "a whole number of reference periods"
EDGE_GUARD = 0.05       # output periods: a clock edge this close to a window's end moves the window


class MeasureError(ValueError):
    """A record or window that cannot give the asked figure."""


# ----------------------------------------------------------------------------------- records

def check_window(t0: float, t1: float, tref: float, record: tuple[float, float] | None = None) -> int:
    """Number of reference periods in [t0, t1]; raise unless it is whole and inside the record."""
    if not t1 > t0:
        raise MeasureError(f"empty window: {t0:g} .. {t1:g} s")
    n = (t1 - t0) / tref
    if abs(n - round(n)) > REL_WHOLE * max(1.0, n):
        raise MeasureError(f"window of {n:.6f} reference periods is not a whole number of them")
    if record is not None:
        r0, r1 = record
        slack = 1e-6 * tref
        if t0 < r0 - slack or t1 > r1 + slack:
            raise MeasureError(
                f"record {r0 * 1e9:.3f} .. {r1 * 1e9:.3f} ns does not hold the window "
                f"{t0 * 1e9:.3f} .. {t1 * 1e9:.3f} ns (truncated record)")
    return int(round(n))


def last_window(t: np.ndarray, tref: float, n_ref: int = N_WINDOW) -> tuple[float, float]:
    """The last n_ref whole reference periods of a record that starts at t = 0 on a REF grid.

    The record must end on a whole number of reference periods."""
    t_end = float(t[-1])
    n_total = t_end / tref
    if abs(n_total - round(n_total)) > REL_WHOLE * max(1.0, n_total):
        raise MeasureError(f"record of {n_total:.6f} reference periods is not a whole number of them")
    t1 = round(n_total) * tref
    t0 = t1 - n_ref * tref
    check_window(t0, t1, tref, (float(t[0]), t_end))
    return t0, t1


def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str = "rise") -> np.ndarray:
    """Times at which v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("crossings need two equal one-dimensional arrays of two samples or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    above = v >= 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[~above[idx]]
    elif edge == "fall":
        idx = idx[above[idx]]
    elif edge != "both":
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    frac = np.where(v1 != v0, -v0 / np.where(v1 != v0, v1 - v0, 1.0), 0.0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def edges_in(e: np.ndarray, t0: float, t1: float) -> np.ndarray:
    e = np.asarray(e, dtype=float)
    return e[(e >= t0) & (e < t1)]


# ----------------------------------------------------------------------------------- period

def clock_window(e: np.ndarray, t0: float, t1: float, tref: float,
                 record: tuple[float, float] | None = None, mult: int = MULT) -> tuple[float, float]:
    """The window [t0, t1) in which a clock's edges are counted: as given, or half an output
    period earlier when one of the edges e lies within EDGE_GUARD output periods of either end.

    On a locked clock an edge that sits on the window's end is counted at both ends or at neither
    by a fraction of a picosecond of drift over the window, which gives mult * N +/- 1 edges (two
    of the 100 mismatch samples of the lock bench, notes/long-runs.md). Half an output period away
    the ends lie between edges. The window keeps its length and must lie inside the record."""
    check_window(t0, t1, tref, record)
    e = np.asarray(e, dtype=float)
    guard = EDGE_GUARD * tref / mult
    if np.any(np.abs(e - t0) < guard) or np.any(np.abs(e - t1) < guard):
        t0, t1 = t0 - 0.5 * tref / mult, t1 - 0.5 * tref / mult
        check_window(t0, t1, tref, record)
    return t0, t1


def count_edges(e: np.ndarray, t0: float, t1: float, tref: float,
                record: tuple[float, float] | None = None, mult: int = MULT) -> int:
    """Edges in the clock window of [t0, t1) (a window of whole reference periods)."""
    t0, t1 = clock_window(e, t0, t1, tref, record, mult)
    return int(edges_in(e, t0, t1).size)


def locked_period(rise: np.ndarray, t0: float, t1: float, tref: float,
                  record: tuple[float, float] | None = None, mult: int = MULT) -> float:
    """Mean output period over the window from intervals between edges at the same position in
    the pattern: each of the window's mult * N rising edges against the edge mult places before
    it, one reference period earlier (so the record must hold one period before the window).
    The window is the clock window of [t0, t1)."""
    n = check_window(t0, t1, tref, record)
    t0, t1 = clock_window(rise, t0, t1, tref, record, mult)
    if record is not None and t0 - tref < record[0] - 1e-6 * tref:
        raise MeasureError("the record must hold one reference period before the window")
    rise = np.sort(np.asarray(rise, dtype=float))
    inside = np.nonzero((rise >= t0) & (rise < t1))[0]
    if inside.size != mult * n:
        raise MeasureError(f"{inside.size} rising edges in {n} reference periods, not {mult * n}: not locked")
    first = inside[0]
    if first < mult:
        raise MeasureError("fewer than mult edges before the window")
    idx = inside
    intervals = rise[idx] - rise[idx - mult]
    return float(np.mean(intervals) / mult)


def period_error_pct(rise, t0, t1, tref, record=None, mult: int = MULT) -> float:
    """abs(mean period - Tref / mult) as % of Tref / mult."""
    p = locked_period(rise, t0, t1, tref, record, mult)
    return abs(p - tref / mult) / (tref / mult) * 100.0


def subperiods(rise: np.ndarray, t0: float, t1: float, tref: float,
               record: tuple[float, float] | None = None, mult: int = MULT) -> np.ndarray:
    """The mult sub-periods of a reference period, each the mean over the window's periods.

    Sub-period j ends at the j-th rising edge of each reference period in the window (counted
    from the window's first edge) and starts at the edge before it. The window is the clock
    window of [t0, t1)."""
    n = check_window(t0, t1, tref, record)
    t0, t1 = clock_window(rise, t0, t1, tref, record, mult)
    rise = np.sort(np.asarray(rise, dtype=float))
    inside = np.nonzero((rise >= t0) & (rise < t1))[0]
    if inside.size != mult * n:
        raise MeasureError(f"{inside.size} rising edges in {n} reference periods, not {mult * n}: not locked")
    if inside[0] < 1:
        raise MeasureError("no edge before the window to start the first sub-period")
    d = rise[inside] - rise[inside - 1]
    return d.reshape(n, mult).mean(axis=0)


def subperiod_spread_pct(rise, t0, t1, tref, record=None, mult: int = MULT) -> float:
    """(longest - shortest sub-period) as % of the output period Tref / mult."""
    s = subperiods(rise, t0, t1, tref, record, mult)
    return float((s.max() - s.min()) / (tref / mult) * 100.0)


def high_times(rise: np.ndarray, fall: np.ndarray, t0: float, t1: float, tref: float,
               record: tuple[float, float] | None = None, mult: int = MULT) -> np.ndarray:
    """The high time of every pulse whose rising edge lies in the clock window of [t0, t1) (the
    window of the sub-periods), from that edge to the next falling edge.

    Every pulse counts, one by one, so a runt or a notch (a pulse or a gap that crosses the
    threshold) gives a short high time rather than a count error; the sub-periods already say
    whether the clock is locked. Raises when no rising edge lies in the window or a pulse's
    falling edge is missing (a truncated record)."""
    t0, t1 = clock_window(rise, t0, t1, tref, record, mult)
    rise = np.sort(np.asarray(rise, dtype=float))
    fall = np.sort(np.asarray(fall, dtype=float))
    r = rise[(rise >= t0) & (rise < t1)]
    if r.size == 0:
        raise MeasureError("no rising edge in the window: no high time")
    idx = np.searchsorted(fall, r, side="right")
    if np.any(idx >= fall.size):
        raise MeasureError("a rising edge in the window has no falling edge after it (truncated record)")
    f = fall[idx]
    nxt = np.searchsorted(rise, r, side="right")
    later = nxt < rise.size
    if np.any(f[later] > rise[nxt[later]]):
        raise MeasureError("two rising edges without a falling edge between them")
    return f - r


def min_high_pct(rise, fall, t0, t1, tref, record=None, mult: int = MULT) -> float:
    """The shortest high time in the clock window of [t0, t1), as % of the output period
    Tref / mult."""
    h = high_times(rise, fall, t0, t1, tref, record, mult)
    return float(np.min(h) / (tref / mult) * 100.0)


def frequency(rise: np.ndarray, t0: float, t1: float) -> float:
    """Mean frequency from the first to the last rising edge in [t0, t1)."""
    e = edges_in(rise, t0, t1)
    if e.size < 3:
        raise MeasureError(f"{e.size} edges in the window: no frequency")
    return float((e.size - 1) / (e[-1] - e[0]))


def free_run_error_pct(rise, t0, t1, tref, record=None, mult: int = MULT) -> float:
    """abs(f - mult / Tref) as % of mult / Tref, over one window of whole reference periods."""
    check_window(t0, t1, tref, record)
    f = frequency(rise, t0, t1)
    f_target = mult / tref
    return abs(f - f_target) / f_target * 100.0


# ----------------------------------------------------------------------------------- spectrum

def fourier_edges(rise: np.ndarray, fall: np.ndarray, t0: float, period: float,
                  ks: np.ndarray) -> np.ndarray:
    """Exact Fourier coefficients c_k of a 0/1 wave, high from each rising to the next falling
    edge, over [t0, t0 + period]: c_k = 1/T * integral of x(t) exp(-j 2 pi k (t - t0) / T)."""
    rise = np.sort(np.asarray(rise, dtype=float))
    fall = np.sort(np.asarray(fall, dtype=float))
    t1 = t0 + period
    # Level at t0 from the last edge before it.
    r_before = rise[rise < t0]
    f_before = fall[fall < t0]
    if r_before.size == 0 and f_before.size == 0:
        raise MeasureError("no edge before the spectrum window: its starting level is unknown")
    high = r_before.size > 0 and (f_before.size == 0 or r_before[-1] > f_before[-1])
    ev = np.concatenate([rise[(rise >= t0) & (rise < t1)], fall[(fall >= t0) & (fall < t1)]])
    kind = np.concatenate([np.ones(np.sum((rise >= t0) & (rise < t1))),
                           -np.ones(np.sum((fall >= t0) & (fall < t1)))])
    order = np.argsort(ev, kind="stable")
    ev, kind = ev[order], kind[order]
    # High intervals [a, b) inside the window.
    starts, stops = [], []
    level = high
    a = t0 if high else None
    for t, k in zip(ev, kind):
        if k > 0 and not level:
            a, level = t, True
        elif k < 0 and level:
            starts.append(a)
            stops.append(t)
            level = False
    if level:
        starts.append(a)
        stops.append(t1)
    a = (np.asarray(starts) - t0)[None, :]
    b = (np.asarray(stops) - t0)[None, :]
    ks = np.asarray(ks, dtype=float)[:, None]
    w = 2.0 * np.pi * ks / period
    with np.errstate(divide="ignore", invalid="ignore"):
        c = (np.exp(-1j * w * a) - np.exp(-1j * w * b)) / (1j * w)
    c = np.where(ks == 0, (b - a) + 0j, c)
    return c.sum(axis=1) / period


def fourier_pwl(t: np.ndarray, v: np.ndarray, t0: float, period: float, ks: np.ndarray) -> np.ndarray:
    """Exact Fourier coefficients over [t0, t0 + period] of the piecewise-linear interpolant of
    samples (t, v); the record must hold the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t1 = t0 + period
    if t[0] > t0 + 1e-9 * period or t[-1] < t1 - 1e-9 * period:
        raise MeasureError("the record does not hold the spectrum window (truncated record)")
    # Clip the interpolant to the window.
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    keep = np.diff(tt) > 0
    ta, tb = tt[:-1][keep] - t0, tt[1:][keep] - t0
    va, vb = vv[:-1][keep], vv[1:][keep]
    ks = np.asarray(ks, dtype=float)
    out = np.empty(ks.size, dtype=complex)
    h = tb - ta
    s = (vb - va) / h
    for i, k in enumerate(ks):
        if k == 0:
            out[i] = np.sum(0.5 * (va + vb) * h) / period
            continue
        w = 2.0 * np.pi * k / period
        ea, eb = np.exp(-1j * w * ta), np.exp(-1j * w * tb)
        # integral of (va + s (t - ta)) exp(-j w t) dt over [ta, tb]
        term = (va * ea - vb * eb) / (1j * w) + s * (eb - ea) / (w * w)
        out[i] = np.sum(term) / period
    return out


def spur_dbc(coeffs: dict[int, complex], carrier: int, offsets: tuple[int, ...]) -> float:
    """Worse spur among carrier + offsets, as positive dB below the carrier."""
    c = abs(coeffs[carrier])
    if c == 0:
        raise MeasureError("no carrier")
    worst = 0.0
    for o in offsets:
        worst = max(worst, abs(coeffs[carrier + o]))
    if worst == 0:
        return float("inf")
    return float(20.0 * np.log10(c / worst))


def clock_spurs(rise, fall, t0: float, t1: float, tref: float, record=None,
                mult: int = MULT) -> dict[str, float]:
    """Spurs of a rail-to-rail clock at +/-1 and +/-2 reference frequencies from its carrier."""
    n = check_window(t0, t1, tref, record)
    carrier = mult * n
    ks = np.array([carrier - 2 * n, carrier - n, carrier, carrier + n, carrier + 2 * n])
    c = fourier_edges(rise, fall, t0, t1 - t0, ks)
    coeffs = dict(zip(ks.tolist(), c))
    return {
        "spur_dbc": spur_dbc(coeffs, carrier, (-n, n)),
        "spur64_dbc": spur_dbc(coeffs, carrier, (-2 * n, 2 * n)),
    }


# ----------------------------------------------------------------------------------- current

def mean_value(t: np.ndarray, x: np.ndarray, t0: float, t1: float, tref: float) -> float:
    """Time average of x over [t0, t1] (whole reference periods, inside the record), trapezoidal."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    check_window(t0, t1, tref, (float(t[0]), float(t[-1])))
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    xx = np.concatenate([[np.interp(t0, t, x)], x[inner], [np.interp(t1, t, x)]])
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


# ------------------------------------------------------------------------------ lock settling

def phase_deg(edge: float, ref_rise: np.ndarray, tref: float) -> float:
    """Phase of one edge against the last REF rising edge at or before it, in degrees of the
    reference period (0 to 360)."""
    before = ref_rise[ref_rise <= edge]
    if before.size == 0:
        raise MeasureError("no REF rising edge before the edge")
    return float((edge - before[-1]) / tref * 360.0)


def settle_periods(rise: np.ndarray, t_start: float, t_end: float, tref: float,
                   tol: float = 1e-3) -> float:
    """Reference periods from t_start until the ring is locked for good: the first rising edge
    of the injected phase after which every period (rising to rising, one per reference period
    when locked) up to t_end lies within tol of tref. Raises if it never settles in the record
    or the span holds fewer than four periods."""
    e = rise[(rise > t_start) & (rise <= t_end)]
    if e.size < 5:
        raise MeasureError(f"only {e.size} edges between {t_start * 1e9:.3f} and "
                           f"{t_end * 1e9:.3f} ns: too short to judge the settling")
    per = np.diff(e)
    bad = np.nonzero(np.abs(per - tref) > tol * tref)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if first >= per.size - 2:
        raise MeasureError("the period never settles within "
                           f"{tol * 100:g}% of the reference before {t_end * 1e9:.3f} ns")
    return float((e[first] - t_start) / tref)


# ------------------------------------------------------------------------------ stage delays

def stage_delays(t: np.ndarray, p: list[np.ndarray], n: list[np.ndarray], t0: float, t1: float,
                 tref: float) -> np.ndarray:
    """Mean delay of each ring cell over [t0, t1): from a crossing of the previous cell's P and N
    (cell 6 for cell 0) to the next crossing of the cell's own, both directions. A cell's crossing
    is where P_i - N_i changes sign. Raises unless every cell crosses in the window and each delay
    lies between zero and a seventh of the reference period (cells out of order otherwise)."""
    cells = len(p)
    if cells != len(n) or cells < 2:
        raise MeasureError("stage delays need as many P as N phases, two or more")
    check_window(t0, t1, tref, (float(t[0]), float(t[-1])))
    x = [crossings(t, p[i] - n[i], 0.0, "both") for i in range(cells)]
    out = np.empty(cells)
    for i in range(cells):
        own = x[i][(x[i] >= t0) & (x[i] < t1)]
        prev = x[(i - 1) % cells]
        idx = np.searchsorted(prev, own, side="left") - 1
        if own.size < 2 or np.any(idx < 0):
            raise MeasureError(f"cell {i}: {own.size} crossings in the window, or none of cell "
                               f"{(i - 1) % cells} before them")
        d = own - prev[idx]
        if np.any(d <= 0) or np.any(d >= tref / MULT):
            raise MeasureError(f"cell {i}: a delay of {np.max(d) * 1e9:.3f} ns from cell "
                               f"{(i - 1) % cells}: the cells do not cross in ring order")
        out[i] = float(np.mean(d))
    return out


def cell0_delay_pct(t, p, n, t0, t1, tref) -> float:
    """Cell 0's mean delay against the mean of the other cells' mean delays, in % (positive: cell 0
    slower)."""
    d = stage_delays(t, p, n, t0, t1, tref)
    return float((d[0] / np.mean(d[1:]) - 1.0) * 100.0)
