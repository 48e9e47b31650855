"""Tests of raplock.model and the model bench's measurements on cases with closed forms."""

import os

import numpy as np
import pytest

from raplock import measure as m
from raplock import model
from raplock import model_bench as mb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TREF = 1.0 / 32.0e6
EVEN = np.full((7, 2), 1.0 / 14.0)


# ----------------------------------------------------------------------------- Adler

@pytest.mark.parametrize("strength", [0.06, -0.06, 0.2])
def test_lock_strength_from_locked_phases(strength):
    d = np.array([0.025, 0.0, -0.025])
    phases = 191.0 + np.degrees(np.arcsin(d / strength))
    k, centre = model.adler_strength(d, phases)
    assert k == pytest.approx(strength, rel=1e-6)
    assert centre == pytest.approx(191.0, abs=1e-6)


def test_lock_strength_across_the_phase_wrap():
    d = np.array([-0.025, 0.0, 0.025])
    phases = (355.0 + np.degrees(np.arcsin(d / 0.05))) % 360.0
    k, _ = model.adler_strength(d, phases)
    assert k == pytest.approx(0.05, rel=1e-6)


def test_lock_strength_of_a_pinned_phase_is_large():
    k, _ = model.adler_strength([-0.025, 0.025], [191.0, 191.0])
    assert abs(k) > 1e6


def test_lock_strength_needs_two_detunings():
    with pytest.raises(model.ModelError):
        model.adler_strength([0.025], [191.0])
    with pytest.raises(model.ModelError):
        model.adler_strength([0.01, 0.01], [10.0, 12.0])
    with pytest.raises(model.ModelError):
        model.adler_strength([0.0, 0.01], [10.0, float("nan")])


def test_lock_strength_from_beat():
    assert model.adler_strength_from_beat(0.08, np.sqrt(0.08 ** 2 - 0.05 ** 2)) == pytest.approx(0.05)
    with pytest.raises(model.ModelError):
        model.adler_strength_from_beat(0.03, 0.04)


def settle_closed_form(d, k, offset, tol=1e-3):
    """Adler's equation dtheta/dn = 2 pi (d - K sin theta) solved with u = tan(theta / 2):
    (u - u+)/(u - u-) grows as exp(2 pi beta n), beta = sqrt(K^2 - d^2)."""
    beta = np.sqrt(k * k - d * d)
    stable = np.arcsin(d / k)
    theta0 = stable + offset
    side = 1.0 if offset < 0 else -1.0
    end = np.arcsin((d - side * tol) / k)
    if d == 0:
        return np.log(np.tan(abs(theta0) / 2) / np.tan(abs(end) / 2)) / (2 * np.pi * k)
    up, um = (k + beta) / d, (k - beta) / d

    def ratio(th):
        u = np.tan(th / 2)
        return (u - up) / (u - um)

    return np.log(ratio(end) / ratio(theta0)) / (2 * np.pi * beta)


@pytest.mark.parametrize("d,offset", [(0.0, 1.0), (0.0, -1.0), (0.02, 1.5), (0.02, -1.5), (-0.03, 0.7)])
def test_adler_settling_matches_closed_form(d, offset):
    got = model.adler_settle(d, 0.05, offset)
    assert got == pytest.approx(settle_closed_form(d, 0.05, offset), rel=1e-6)


def test_adler_settling_is_longer_from_the_far_side():
    # the two offsets give unequal times; the bench takes the worse
    ahead = model.adler_settle(0.02, 0.05, 1.5)
    behind = model.adler_settle(0.02, 0.05, -1.5)
    assert ahead != pytest.approx(behind, rel=0.05)
    assert model.adler_settle(0.0, 0.05, 1e-4) == 0.0


def test_adler_settling_fails_outside_the_range_and_at_the_unstable_point():
    with pytest.raises(model.ModelError):
        model.adler_settle(0.06, 0.05, 0.5)
    with pytest.raises(model.ModelError):
        model.adler_settle(0.0, 0.05, np.pi)


# ----------------------------------------------------------------------------- edge train

def alternating_sum(x, first, last):
    """sum of (-1)^j x^j for j = first .. last"""
    return ((-x) ** first - (-x) ** (last + 1)) / (1 + x)


def ideal_coefficient(k, share, d):
    """c_k of the ideal locked train over one reference period, as geometric sums: fourteen
    transitions D = T0/14 apart, cell 0 stretched by share * dT before its rise (edge 0) and by
    (1 - share) * dT before its fall (edge 7); edges rise at even j."""
    t0 = 1.0
    dt = t0 / (1 + d) - t0
    period = t0 + dt
    step = t0 / 14
    w = 2 * np.pi * k / period
    x = np.exp(-1j * w * step)
    first = alternating_sum(x, 0, 6)
    second = np.exp(-1j * w * (1 - share) * dt) * alternating_sum(x, 7, 13)
    return (first + second) / (1j * w * period)


def ideal_spurs(share, d):
    c = {k: abs(ideal_coefficient(k, share, d)) for k in (5, 6, 7, 8, 9)}
    return (20 * np.log10(c[7] / max(c[6], c[8])), 20 * np.log10(c[7] / max(c[5], c[9])))


@pytest.mark.parametrize("d", [0.013, -0.013, 0.025])
def test_spur_vanishes_at_half_share(d):
    s = model.spurs(model.RingPattern(EVEN, 0.5, 0.5), d)
    assert s["spur_dbc"] > 200
    assert s["spur64_dbc"] == pytest.approx(ideal_spurs(0.5, d)[1], abs=1e-6)


@pytest.mark.parametrize("share", [1.0, 0.0, 0.55])
@pytest.mark.parametrize("d", [0.013, -0.025])
def test_spur_of_ideal_train(share, d):
    s = model.spurs(model.RingPattern(EVEN, share, 1 - share), d)
    spur, spur64 = ideal_spurs(share, d)
    assert s["spur_dbc"] == pytest.approx(spur, abs=1e-6)
    assert s["spur64_dbc"] == pytest.approx(spur64, abs=1e-6)


def test_spur_at_full_share_near_first_order():
    # 20 log10(7 |2a - 1| d) at a = 1, d = 1.3%: -20.8 dBc to first order
    s = model.spurs(model.RingPattern(EVEN, 1.0, 0.0), 0.013)
    assert s["spur_dbc"] == pytest.approx(20.0, abs=0.3)


def test_spread_of_ideal_train():
    ring = model.RingPattern(EVEN, 0.55, 0.45)
    assert model.spread_pct(ring, 0.013) == pytest.approx(7 * 0.55 * 1.3, rel=1e-9)
    assert model.spread_pct(ring, -0.013) == pytest.approx(7 * 0.55 * 1.3, rel=1e-9)


def test_edge_train_refuses_a_negative_interval():
    with pytest.raises(model.ModelError):
        model.spurs(model.RingPattern(EVEN, 1.0, 0.0), 0.2)


def synthetic_patterns(base, rise_take, fall_take, detunings):
    ring = model.RingPattern(base, rise_take, fall_take)
    return [ring.intervals(d) * TREF * (1 + d) for d in detunings]


def test_ring_model_recovers_takes_and_base():
    base = EVEN.copy()
    base[1:, 0] *= 1.02
    base[1:, 1] *= 0.98
    base[0] = [0.075, 0.068]
    base /= base.sum()
    d = [0.0, -0.025, 0.025]
    patterns = synthetic_patterns(base, 0.6, 0.3, d)
    rise_take, fall_take = model.cell0_takes(d, patterns)
    assert rise_take == pytest.approx(0.6, rel=1e-6)
    assert fall_take == pytest.approx(0.3, rel=1e-6)
    ring = model.ring_model(d, patterns, rise_take, fall_take)
    assert ring.share == pytest.approx(2 / 3, rel=1e-6)
    assert np.allclose(ring.base, base, rtol=1e-6)


def test_ring_model_refuses_garbled_patterns():
    with pytest.raises(model.ModelError):
        model.ring_model([0.0, 0.02], [EVEN[:6], EVEN], 0.5, 0.5)
    with pytest.raises(model.ModelError):
        model.cell0_takes([0.0], [EVEN])
    with pytest.raises(model.ModelError):
        model.ring_model([], [], 0.5, 0.5)


def test_detune_range_takes_each_side_and_adler():
    base = EVEN.copy()
    base[0] = [1 / 14 + 0.002, 1 / 14 - 0.002]
    base /= base.sum()
    ring = model.RingPattern(base, 0.8, 0.2)
    span = model.detune_range(ring, 0.2)
    # the static skew adds to the correction on one side and cancels on the other
    assert span["detune_low"] != pytest.approx(span["detune_high"], rel=0.05)
    assert span["detune"] == min(span["detune_low"], span["detune_high"])
    for side, key in ((-1, "detune_low"), (1, "detune_high")):
        edge = span[key]
        assert model.spurs(ring, side * edge)["spur_dbc"] == pytest.approx(18.0, abs=1e-3)
    assert model.detune_range(ring, 0.01)["detune"] == pytest.approx(0.01)


# ----------------------------------------------------------------------------- trim curve

def test_trim_fit_keeps_the_carry():
    codes = [0, 16, 31, 32, 48, 63]

    def truth(c):
        return 170e6 + 1.7e6 * c + 2e3 * c * c + (0.4e6 if c >= 32 else 0.0)

    curve = model.fit_trim(codes, [truth(c) for c in codes])
    assert float(curve.f(20)) == pytest.approx(truth(20), rel=1e-12)
    assert float(curve.f(40)) == pytest.approx(truth(40), rel=1e-12)
    assert curve.nearest(truth(26) + 0.1e6) == 26
    assert curve.lsb(26) == pytest.approx((truth(27) - truth(26)) / truth(26), rel=1e-9)


def test_trim_fit_refuses_bad_points():
    with pytest.raises(model.ModelError):
        model.fit_trim([0, 16, 31, 32, 63], [1, 2, 3, 4, 5])
    with pytest.raises(model.ModelError):
        model.fit_trim([0, 16, 31, 32, 48, 63], [1, 2, 3, 2.5, 5, 6])
    with pytest.raises(model.ModelError):
        model.fit_trim([0, 16, 31, 32, 48, 63], [1, 2, float("nan"), 4, 5, 6])


# ----------------------------------------------------------------------------- wake-up time

def rtl_text():
    with open(os.path.join(ROOT, "rtl", "raplock_ctrl.sv")) as fh:
        return fh.read()


def test_wake_time_counts_the_rtl_cycles():
    rtl = model.rtl_parameters(rtl_text())
    window = rtl["SETTLE"] + rtl["COUNT"] + rtl["SYNC"]
    cycles = 3 + (rtl["START_WAIT"] - rtl["SETTLE"]) + 7 * window + 1 + rtl["INJ_WAIT"] + 3
    wake = model.wake_time(rtl, 2.0)
    assert wake["ready_cycles"] == cycles
    assert wake["wake_s"] == pytest.approx(cycles * TREF)
    assert wake["late_s"] == 0.0


def test_wake_time_waits_for_a_slow_lock():
    rtl = model.rtl_parameters(rtl_text())
    wake = model.wake_time(rtl, rtl["INJ_WAIT"] + 10.0)
    quick = model.wake_time(rtl, 0.0)
    assert wake["late_s"] == pytest.approx(10 * TREF)
    assert wake["wake_s"] == pytest.approx(quick["wake_s"] + (10 - 3) * TREF)


def test_wake_time_of_the_plan():
    # 169 REF cycles with START_WAIT 8, SETTLE 2, COUNT 16, INJ_WAIT 16
    text = ("parameter int START_WAIT = 8, parameter int SETTLE = 2, parameter int COUNT = 16,\n"
            "parameter int INJ_WAIT = 16)\noutput logic [5:0] trim,\nlocalparam int SYNC = 2;\n")
    assert model.wake_time(model.rtl_parameters(text), 0.0)["ready_cycles"] == 169


def test_garbled_rtl_fails():
    text = rtl_text()
    with pytest.raises(model.ModelError):
        model.rtl_parameters(text.replace("INJ_WAIT   =", "INJ_HOLD   ="))
    with pytest.raises(model.ModelError):
        model.rtl_parameters(text.replace("localparam int SYNC    = 2;", ""))
    with pytest.raises(model.ModelError):
        model.rtl_parameters("")


# ----------------------------------------------------------------------------- bench records

def ring_waveforms(pattern, period, periods, vdd=1.8, slope=50e-12, step=10e-12):
    """P and N of seven ideal cells whose transitions follow pattern (seconds, 7 x 2), with
    linear edges of the given length centred on each transition."""
    steps = np.array([pattern[c, k] for c, k in model.transition_order()])
    times = np.concatenate([[0.0], np.cumsum(steps[1:])])
    t = np.arange(0.0, periods * period, step)
    p = []
    for cell in range(7):
        points_t, points_v = [], []
        for j, (c, k) in enumerate(model.transition_order()):
            if c != cell:
                continue
            for r in range(-1, periods + 1):
                centre = times[j] + r * period
                before, after = (0.0, vdd) if k == 0 else (vdd, 0.0)
                points_t += [centre - slope / 2, centre + slope / 2]
                points_v += [before, after]
        order = np.argsort(points_t)
        p.append(np.interp(t, np.array(points_t)[order], np.array(points_v)[order]))
    n = [vdd - x for x in p]
    return t, p, n


def test_ring_pattern_measures_each_transition():
    pattern = EVEN.copy() * TREF
    pattern[0] += [0.08e-9, -0.05e-9]
    pattern[3, 1] += 0.1e-9
    pattern[5, 0] -= 0.1e-9
    pattern *= TREF / pattern.sum()
    t, p, n = ring_waveforms(pattern, TREF, 6)
    got = mb.ring_pattern(t, p, n, 2 * TREF, 5 * TREF, TREF)
    assert np.allclose(got, pattern, atol=2e-12)


def test_ring_pattern_refuses_disorder_and_truncation():
    t, p, n = ring_waveforms(EVEN * TREF, TREF, 6)
    with pytest.raises(m.MeasureError):
        mb.ring_pattern(t, [p[0], p[2], p[1]] + p[3:], [n[0], n[2], n[1]] + n[3:], 2 * TREF, 5 * TREF, TREF)
    with pytest.raises(m.MeasureError):
        mb.ring_pattern(t, p, n, 2 * TREF, 8 * TREF, TREF)


def clock_edges(pattern, period, periods, delay=1e-9):
    """CLK edges one delay after each ring transition of pattern, rising at even transitions."""
    steps = np.array([pattern[c, k] for c, k in model.transition_order()])
    times = np.concatenate([[0.0], np.cumsum(steps[1:])])
    edges = (np.arange(periods)[:, None] * period + times[None, :]).ravel() + delay
    return edges[0::2], edges[1::2], np.arange(periods) * period


def test_clock_pattern_follows_the_ring_order():
    pattern = EVEN.copy() * TREF
    pattern[0] += [0.3e-9, -0.1e-9]
    pattern[4, 1] += 0.2e-9
    pattern *= TREF / pattern.sum()
    rise, fall, p0 = clock_edges(pattern, TREF, 8)
    got = mb.clock_pattern(rise, fall, p0, 2 * TREF, 6 * TREF, TREF)
    assert np.allclose(got, pattern, atol=1e-15)


def test_clock_pattern_refuses_a_late_or_missing_edge():
    rise, fall, p0 = clock_edges(EVEN * TREF, TREF, 8, delay=3e-9)
    with pytest.raises(m.MeasureError):
        mb.clock_pattern(rise, fall, p0, 2 * TREF, 6 * TREF, TREF)
    rise, fall, p0 = clock_edges(EVEN * TREF, TREF, 8)
    with pytest.raises(m.MeasureError):
        mb.clock_pattern(np.delete(rise, 20), fall, p0, 2 * TREF, 6 * TREF, TREF)


def test_lock_schedule_windows_are_whole_periods():
    schedule = mb.lock_schedule(224e6)
    edges = np.array(schedule["edges"])
    assert np.all(np.diff(edges) > 0)
    for seg, spec in zip(schedule["segments"], mb.SEGMENTS):
        assert seg["period"] == pytest.approx(7 / (224e6 * (1 + spec.detuning)))
        assert m.check_window(seg["t0"], seg["t1"], seg["period"]) == spec.window
        assert seg["t0"] - seg["release"] == pytest.approx(spec.settle * seg["period"])
    assert schedule["segments"][0]["release"] >= mb.RELEASE_AFTER


def test_garbled_trim_record_fails():
    with pytest.raises(m.MeasureError):
        mb.trim_points(mb.load(os.path.join(CASES, "model_trim_garbled.dat")))


def test_missing_run_folder_fails(tmp_path, capsys):
    assert mb.main(["model_bench", "--post", str(tmp_path / "none")]) == 1
    assert "error: model:" in capsys.readouterr().out


# ----------------------------------------------------------------------------- the search

def linear_curve(f26=223.7e6, lsb=1.42e6):
    codes = [0, 16, 31, 32, 48, 63]
    return model.fit_trim(codes, [f26 + (c - 26) * lsb for c in codes])


def test_search_lands_on_the_nearest_code():
    curve = linear_curve()
    found = model.search_code(curve)
    assert found.cal_ok
    assert found.code == curve.nearest(224e6) == 26
    assert model.search_code(linear_curve(f26=226.5e6)).code == 24


def test_wake_time_is_the_searchs_ready_cycle_plus_ens_phase():
    # the model counts from EN, the search from the first REF edge after it (up to one cycle)
    rtl = model.rtl_parameters(rtl_text())
    found = model.search_code(linear_curve())
    assert model.wake_time(rtl, 0.0)["ready_cycles"] == found.ready_cycle + 1


def test_search_off_the_range_fails_cal_ok():
    assert not model.search_code(linear_curve(f26=150e6)).cal_ok
