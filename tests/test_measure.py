"""Tests of raplock.measure on synthetic records with known answers."""

import numpy as np
import pytest
from scipy.special import jv

from raplock import measure as m

TREF = 1.0 / 32.0e6
N = 16


def square_edges(f, duty, t_start, t_stop, phase=0.0):
    """Rising and falling edges of a 0/1 square wave of frequency f and duty cycle duty."""
    period = 1.0 / f
    k = np.arange(np.floor((t_start - phase) / period) - 1, np.ceil((t_stop - phase) / period) + 1)
    rise = phase + k * period
    fall = rise + duty * period
    keep_r = (rise >= t_start) & (rise <= t_stop)
    keep_f = (fall >= t_start) & (fall <= t_stop)
    return rise[keep_r], fall[keep_f]


def pm_edges(fc, fm, beta, t_start, t_stop, phi=0.3):
    """Edges of the 0/1 wave that is high where sin(theta) > 0, theta = wc t + beta sin(wm t + phi):
    rising where theta = 2 pi m, falling where theta = pi + 2 pi m (solved by Newton)."""
    wc, wm = 2 * np.pi * fc, 2 * np.pi * fm
    n = np.arange(np.floor(wc * t_start / np.pi) - 4, np.ceil(wc * t_stop / np.pi) + 4)
    target = n * np.pi
    t = target / wc
    for _ in range(60):
        g = wc * t + beta * np.sin(wm * t + phi) - target
        t = t - g / (wc + beta * wm * np.cos(wm * t + phi))
    rising = (n % 2) == 0
    keep = (t >= t_start) & (t <= t_stop)
    return t[rising & keep], t[~rising & keep]


# ----------------------------------------------------------------------------- spectrum

@pytest.mark.parametrize("duty", [0.50, 0.55])
def test_square_wave_harmonics_are_analytic(duty):
    # A 32 MHz square wave: its 7th harmonic is the "carrier", the 6th and 8th the +/-32 MHz
    # spurs and the 5th and 9th the +/-64 MHz ones; |c_k| = |sin(pi k D)| / (pi k).
    t0 = 20 * TREF
    rise, fall = square_edges(32.0e6, duty, 0.0, t0 + (N + 2) * TREF, phase=0.37 * TREF)
    s = m.clock_spurs(rise, fall, t0, t0 + N * TREF, TREF)

    def level(k):
        return abs(np.sin(np.pi * k * duty)) / (np.pi * k)

    if duty == 0.50:
        # Even harmonics vanish: the spurs at 6 and 8 are nil; 5 and 9 remain.
        assert s["spur_dbc"] > 200
    else:
        expect = 20 * np.log10(level(7) / max(level(6), level(8)))
        assert s["spur_dbc"] == pytest.approx(expect, abs=1e-6)
    expect64 = 20 * np.log10(level(7) / max(level(5), level(9)))
    assert s["spur64_dbc"] == pytest.approx(expect64, abs=1e-6)


@pytest.mark.parametrize("target_dbc", [18.0, 25.0, 40.0])
def test_phase_modulated_clock_spur_level(target_dbc):
    # 224 MHz phase-modulated at 32 MHz: sidebands J1(beta) / J0(beta) below the carrier.
    lo, hi = 1e-6, 1.0
    for _ in range(100):
        beta = 0.5 * (lo + hi)
        if 20 * np.log10(jv(0, beta) / jv(1, beta)) > target_dbc:
            lo = beta
        else:
            hi = beta
    t0 = 10 * TREF
    rise, fall = pm_edges(224.0e6, 32.0e6, beta, 0.0, t0 + (N + 2) * TREF)
    s = m.clock_spurs(rise, fall, t0, t0 + N * TREF, TREF)
    assert s["spur_dbc"] == pytest.approx(target_dbc, abs=0.01)
    # the +/-64 MHz sidebands: J2 / J0
    assert s["spur64_dbc"] == pytest.approx(20 * np.log10(jv(0, beta) / jv(2, beta)), abs=0.05)


def test_sampled_waveform_spectrum_has_no_aliasing():
    # A sampled record on an uneven time grid: carrier 224 MHz, -20 dBc at 256 MHz,
    # -30 dBc at 192 MHz, plus a large 7th harmonic of the carrier that an FFT on a coarse grid
    # would fold onto the spur bins.
    rng = np.random.default_rng(7)
    t0 = 3 * TREF
    t_end = t0 + N * TREF + TREF
    t = np.sort(np.concatenate([[0.0, t_end], rng.uniform(0.0, t_end, 60000)]))
    v = (np.cos(2 * np.pi * 224e6 * t) + 0.1 * np.cos(2 * np.pi * 256e6 * t + 0.4)
         + 10 ** (-30 / 20) * np.cos(2 * np.pi * 192e6 * t - 1.1)
         + 0.3 * np.cos(2 * np.pi * 7 * 224e6 * t))
    ks = np.array([96, 112, 128])
    c = m.fourier_pwl(t, v, t0, N * TREF, ks)
    lv = 20 * np.log10(np.abs(c) / np.abs(c[1]))
    assert lv[2] == pytest.approx(-20.0, abs=0.1)
    assert lv[0] == pytest.approx(-30.0, abs=0.2)


def test_edges_and_pwl_agree_on_a_sharp_square_wave():
    t0 = 4 * TREF
    rise, fall = pm_edges(224.0e6, 32.0e6, 0.1, 0.0, t0 + (N + 2) * TREF)
    # the same wave sampled with 2 ps edges, finely around each edge
    tt, vv = [0.0], [0.0]
    for r in np.sort(np.concatenate([rise, fall])):
        up = r in set(rise)
        tt += [r - 1e-12, r + 1e-12]
        vv += [0.0, 1.0] if up else [1.0, 0.0]
    tt.append(t0 + (N + 2) * TREF)
    vv.append(vv[-1])
    ks = np.array([96, 112, 128])
    ce = m.fourier_edges(rise, fall, t0, N * TREF, ks)
    cp = m.fourier_pwl(np.array(tt), np.array(vv), t0, N * TREF, ks)
    assert np.allclose(np.abs(ce), np.abs(cp), rtol=1e-3)


# ----------------------------------------------------------------------------- period

@pytest.mark.parametrize("order", ["given", "reversed"])
def test_unequal_subperiods_in_both_orders(order):
    frac = np.array([1.05, 1.00, 0.99, 0.97, 1.01, 0.98, 1.00])
    frac = frac / frac.sum()
    if order == "reversed":
        frac = frac[::-1]
    sub = frac * TREF
    t_first = 2.3e-9
    steps = np.tile(sub, 20)
    rise = t_first + np.concatenate([[0.0], np.cumsum(steps)])
    fall = rise[:-1] + 0.5 * steps
    # the window opens a quarter sub-period before a rising edge, which closes sub-period 0
    t0 = t_first + 2 * TREF - 0.25 * sub[-1]
    t1 = t0 + N * TREF
    got = m.subperiods(rise, t0, t1, TREF)
    assert np.allclose(got, sub, rtol=1e-9)
    spread = (sub.max() - sub.min()) / (TREF / 7) * 100
    assert m.subperiod_spread_pct(rise, t0, t1, TREF) == pytest.approx(spread, rel=1e-9)
    assert m.period_error_pct(rise, t0, t1, TREF) == pytest.approx(0.0, abs=1e-9)
    assert m.count_edges(rise, t0, t1, TREF) == 112
    assert m.count_edges(fall, t0, t1, TREF) == 112


def test_period_error_of_a_detuned_clock():
    f = 224.0e6 * 1.001
    rise, _ = square_edges(f, 0.5, 0.0, 30 * TREF, phase=0.1e-9)
    t0, t1 = 10 * TREF, 26 * TREF
    # 0.1% fast: the record holds 112 or 113 edges; take the period from the edges present
    edges = m.edges_in(rise, t0, t1).size
    if edges == 112:
        assert m.period_error_pct(rise, t0, t1, TREF) == pytest.approx(100 * (1 - 1 / 1.001), rel=1e-6)
    else:
        with pytest.raises(m.MeasureError):
            m.period_error_pct(rise, t0, t1, TREF)
    assert m.free_run_error_pct(rise, t0, t1, TREF) == pytest.approx(0.1, rel=1e-6)


def test_crossings_of_a_sampled_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 224e6 * t)
    r = m.crossings(t, v, 0.9, "rise")
    f = m.crossings(t, v, 0.9, "fall")
    period = 1 / 224e6
    assert np.allclose(np.diff(r), period, rtol=1e-4)
    assert np.allclose(f - r[: f.size], period / 2, rtol=1e-3)


def test_mean_current():
    t = np.linspace(0, 20 * TREF, 4001)
    i = 0.5e-3 + 0.1e-3 * np.sin(2 * np.pi * 32e6 * t)
    assert m.mean_value(t, i, 4 * TREF, 20 * TREF, TREF) == pytest.approx(0.5e-3, rel=1e-4)


# ----------------------------------------------------------------------------- bad records

def test_truncated_record_fails():
    rise, fall = square_edges(224e6, 0.5, 0.0, 12 * TREF)
    with pytest.raises(m.MeasureError, match="truncated"):
        m.clock_spurs(rise, fall, 0.0, N * TREF, TREF, record=(0.0, 12 * TREF))
    with pytest.raises(m.MeasureError, match="truncated"):
        m.locked_period(rise, 2 * TREF, 18 * TREF, TREF, record=(0.0, 12 * TREF))
    t = np.linspace(0, 12 * TREF, 1000)
    with pytest.raises(m.MeasureError, match="truncated"):
        m.fourier_pwl(t, np.sin(t), 0.0, N * TREF, np.array([112]))
    with pytest.raises(m.MeasureError, match="truncated"):
        m.mean_value(t, np.ones_like(t), 0.0, N * TREF, TREF)


def test_window_not_whole_reference_periods_fails():
    rise, fall = square_edges(224e6, 0.5, 0.0, 40 * TREF)
    with pytest.raises(m.MeasureError, match="whole number"):
        m.clock_spurs(rise, fall, 2 * TREF, 2 * TREF + 15.5 * TREF, TREF)
    with pytest.raises(m.MeasureError, match="whole number"):
        m.subperiod_spread_pct(rise, 2 * TREF, 2 * TREF + 16.25 * TREF, TREF)
    t = np.linspace(0, 20.3 * TREF, 1000)
    with pytest.raises(m.MeasureError, match="whole number"):
        m.last_window(t, TREF)


def test_missing_edge_is_not_locked():
    rise, fall = square_edges(224e6, 0.5, 0.0, 30 * TREF, phase=0.2e-9)
    rise = np.delete(rise, 150)
    with pytest.raises(m.MeasureError, match="not locked"):
        m.locked_period(rise, 10 * TREF, 26 * TREF, TREF)


def test_no_edge_before_spectrum_window_fails():
    rise, fall = square_edges(224e6, 0.5, 5 * TREF, 30 * TREF)
    with pytest.raises(m.MeasureError, match="starting level"):
        m.fourier_edges(rise, fall, 0.0, N * TREF, np.array([112]))


# ---- lock settling after the ring preset is released (design review case 1, DR-14)

def test_settle_periods_exponential_approach():
    tref = 1.0 / m.F_REF
    # period error decays by half each reference period from 5%: within 0.1% after 6 periods
    err = 0.05 * 0.5 ** np.arange(40)
    rise = 1e-9 + np.concatenate([[0.0], np.cumsum(tref * (1 + err))])
    n = m.settle_periods(rise, 0.0, rise[-1], tref)
    first_ok = int(np.nonzero(err <= 1e-3)[0][0])      # period index 6
    assert n == pytest.approx((rise[first_ok] - 0.0) / tref)


def test_settle_periods_never_settles_fails():
    tref = 1.0 / m.F_REF
    rise = np.cumsum(np.full(30, tref * 1.01))
    with pytest.raises(m.MeasureError):
        m.settle_periods(rise, 0.0, rise[-1], tref)


def test_settle_periods_short_record_fails():
    tref = 1.0 / m.F_REF
    rise = np.arange(3) * tref
    with pytest.raises(m.MeasureError):
        m.settle_periods(rise, -1e-9, rise[-1], tref)


def test_phase_deg():
    tref = 1.0 / m.F_REF
    ref = np.arange(10) * tref
    assert m.phase_deg(3 * tref + tref / 4, ref, tref) == pytest.approx(90.0)


# ---- an edge on the window's end (lock bench, mismatch samples 58 and 70 of the 100-sample run)

def edge_on_window_end(drift):
    """A locked clock whose first edge in the window sits 0.1 ps after its start and whose period
    is short by the fraction drift, so that the edge 112 periods on lands just before the end."""
    tout = TREF / 7 * (1 - drift)
    t0, t1 = 10 * TREF, 26 * TREF
    rise = t0 + 0.1e-12 + (np.arange(-30, 150) * tout)
    return rise, t0, t1


def test_edge_on_window_end_is_counted_once():
    rise, t0, t1 = edge_on_window_end(1e-6)
    assert m.edges_in(rise, t0, t1).size == 113   # the plain count takes the edge at both ends
    assert m.count_edges(rise, t0, t1, TREF) == 112
    assert m.subperiod_spread_pct(rise, t0, t1, TREF) == pytest.approx(0.0, abs=1e-6)
    assert m.period_error_pct(rise, t0, t1, TREF) == pytest.approx(1e-4, rel=1e-3)


def test_clock_window_moves_only_near_an_edge():
    rise, fall = square_edges(224e6, 0.5, 0.0, 30 * TREF, phase=1.1e-9)
    assert m.clock_window(rise, 10 * TREF, 26 * TREF, TREF) == (10 * TREF, 26 * TREF)
    rise, t0, t1 = edge_on_window_end(1e-6)
    a, b = m.clock_window(rise, t0, t1, TREF)
    assert a == pytest.approx(t0 - TREF / 14) and b - a == pytest.approx(t1 - t0)


def test_edge_on_window_end_of_an_unlocked_clock_still_fails():
    rise, t0, t1 = edge_on_window_end(0.02)   # 2% fast: 114 or more edges in the window
    with pytest.raises(m.MeasureError, match="not locked"):
        m.subperiods(rise, t0, t1, TREF)


def test_moved_window_outside_the_record_fails():
    rise, t0, t1 = edge_on_window_end(1e-6)
    with pytest.raises(m.MeasureError, match="truncated record"):
        m.count_edges(rise, t0, t1, TREF, record=(t0, t1 + 1e-9))


# ---- CLK's shortest high time in the spread's window (clk_min_high, DR-24)

def locked_train(subs, highs, periods=30, t_first=2.3e-9):
    """Rising and falling edges of a locked clock: per reference period, the seven sub-periods
    and the seven high times given as fractions of TREF / 7."""
    s = np.asarray(subs, dtype=float) / 7 * TREF
    h = np.asarray(highs, dtype=float) / 7 * TREF
    rise = t_first + np.concatenate([[0.0], np.cumsum(np.tile(s, periods))])[:-1]
    fall = rise + np.tile(h, periods)
    return rise, fall


def test_min_high_of_unequal_pulses():
    subs = [1.05, 1.00, 0.99, 0.97, 1.01, 0.98, 1.00]
    highs = [0.52, 0.49, 0.47, 0.46, 0.50, 0.48, 0.51]
    rise, fall = locked_train(subs, highs)
    t0, t1 = 10 * TREF + 1e-9, 26 * TREF + 1e-9
    h = m.high_times(rise, fall, t0, t1, TREF)
    assert h.size == 112
    assert m.min_high_pct(rise, fall, t0, t1, TREF) == pytest.approx(46.0, rel=1e-9)


def test_one_short_pulse_in_the_window_sets_the_figure():
    rise, fall = locked_train([1.0] * 7, [0.5] * 7)
    t0, t1 = 10 * TREF + 1e-9, 26 * TREF + 1e-9
    k = int(np.nonzero(rise > 17 * TREF)[0][0])
    fall[k] = rise[k] + 0.12 * TREF / 7
    assert m.min_high_pct(rise, fall, t0, t1, TREF) == pytest.approx(12.0, rel=1e-9)
    # the same pulse outside the window is not counted
    rise, fall = locked_train([1.0] * 7, [0.5] * 7)
    k = int(np.nonzero(rise > 5 * TREF)[0][0])
    fall[k] = rise[k] + 0.12 * TREF / 7
    assert m.min_high_pct(rise, fall, t0, t1, TREF) == pytest.approx(50.0, rel=1e-9)


def test_a_runt_pulse_gives_a_figure_where_the_spread_gives_none():
    # an extra 30 ps pulse in the middle of a low phase: 113 rising edges, so no sub-periods,
    # but the high-time figure reads the runt
    rise, fall = locked_train([1.0] * 7, [0.5] * 7)
    t0, t1 = 10 * TREF + 1e-9, 26 * TREF + 1e-9
    k = int(np.nonzero(rise > 17 * TREF)[0][0])
    mid = fall[k] + 0.25 * TREF / 7
    rise = np.sort(np.append(rise, mid))
    fall = np.sort(np.append(fall, mid + 30e-12))
    with pytest.raises(m.MeasureError, match="not locked"):
        m.subperiods(rise, t0, t1, TREF)
    assert m.min_high_pct(rise, fall, t0, t1, TREF) == pytest.approx(30e-12 / (TREF / 7) * 100, rel=1e-9)


def test_a_notch_splits_a_pulse():
    # a 40 ps gap in the middle of one high phase: two pulses, each shorter than half a period
    rise, fall = locked_train([1.0] * 7, [0.5] * 7)
    t0, t1 = 10 * TREF + 1e-9, 26 * TREF + 1e-9
    tout = TREF / 7
    k = int(np.nonzero(rise > 17 * TREF)[0][0])
    a = rise[k] + 0.3 * tout
    fall = np.sort(np.append(fall, a))
    rise = np.sort(np.append(rise, a + 40e-12))
    assert m.min_high_pct(rise, fall, t0, t1, TREF) == pytest.approx(
        (0.2 * tout - 40e-12) / tout * 100, rel=1e-9)


def test_min_high_uses_the_spread_window():
    # an edge on the window's start moves the window half a period earlier, as for the spread:
    # still 112 pulses, none counted twice
    rise, t0, t1 = edge_on_window_end(1e-6)
    fall = rise + 0.5 * TREF / 7
    assert m.high_times(rise, fall, t0, t1, TREF).size == 112


def test_min_high_missing_fall_or_edge_fails():
    rise, fall = locked_train([1.0] * 7, [0.5] * 7)
    t0, t1 = 10 * TREF + 1e-9, 26 * TREF + 1e-9
    with pytest.raises(m.MeasureError, match="truncated"):
        m.min_high_pct(rise, fall[fall < 20 * TREF], t0, t1, TREF)
    with pytest.raises(m.MeasureError, match="no rising edge"):
        m.min_high_pct(rise[rise < 5 * TREF], fall, t0, t1, TREF)
