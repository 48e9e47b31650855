"""raplock's behavioural model: trim curve, injection lock, edge train, spurs and wake-up time.

Detuning d is the reference frequency against the ring's free-running frequency, minus one
(positive: REF faster than the ring). Times are in seconds unless a name says otherwise.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

from raplock import measure as m
from raplock import search as logic_search

TREF = 1.0 / m.F_REF
CELLS = 7
SPUR_MIN_DB = 18.0            # the spur row: 18 dB below the carrier
SETTLE_TOL = 1e-3             # locked: frequency within 0.1% of the reference
MODEL_PERIODS = m.N_WINDOW    # reference periods of a modelled edge train
DETUNE_CAP = 0.25             # the model is not trusted beyond 25% detuning
INJ_SHIFT_MAX = 0.003         # the inj_shift row's bound, part of the calibration residual


class ModelError(ValueError):
    """Parameters that cannot give a model figure."""


# ------------------------------------------------------------------------------ trim curve

@dataclass
class TrimCurve:
    """Free-running output frequency (7 x the ring's) against TRIM code: one quadratic through
    the measured codes of each half of the range, so the MSB carry between 31 and 32 is kept."""
    codes: np.ndarray
    freqs: np.ndarray
    lower: np.ndarray
    upper: np.ndarray

    def f(self, code) -> np.ndarray:
        code = np.asarray(code, dtype=float)
        return np.where(code < 32, np.polyval(self.lower, code), np.polyval(self.upper, code))

    def lsb(self, code: int) -> float:
        """Frequency step to the next code, relative to this code's frequency."""
        nxt = min(code + 1, 63)
        low = nxt - 1
        return float((self.f(nxt) - self.f(low)) / self.f(code))

    def nearest(self, f_target: float) -> int:
        codes = np.arange(64)
        return int(codes[np.argmin(np.abs(self.f(codes) - f_target))])

    def dnl_carry(self) -> float:
        """(f32 - f31) against the mean step over the range, minus one."""
        step = (self.f(63) - self.f(0)) / 63.0
        return float((self.f(32) - self.f(31)) / step - 1.0)


def fit_trim(codes, freqs) -> TrimCurve:
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.shape != freqs.shape or codes.ndim != 1:
        raise ModelError("codes and frequencies must be two equal lists")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ModelError("a measured frequency is missing or not positive")
    lo, hi = codes < 32, codes >= 32
    if np.sum(lo) < 3 or np.sum(hi) < 3:
        raise ModelError("the fit needs three codes in each half of the range (0..31, 32..63)")
    if np.any(np.diff(freqs[np.argsort(codes)]) <= 0):
        raise ModelError("the frequency does not rise with the code")
    lower = np.polyfit(codes[lo], freqs[lo], 2)
    upper = np.polyfit(codes[hi], freqs[hi], 2)
    return TrimCurve(codes, freqs, lower, upper)


# ------------------------------------------------------------------------------ Adler

def adler_strength(detunings, phases_deg) -> tuple[float, float]:
    """Injection strength K from the locked phase at several detunings, phase = phi_c + asin(d/K).

    Fitted as 1/K, so a phase that hardly moves gives a large K rather than a bad fit. Returns
    (K, phi_c in degrees); K is negative when the phase falls as d rises."""
    d = np.asarray(detunings, dtype=float)
    phi = np.radians(np.asarray(phases_deg, dtype=float))
    if d.size < 2 or d.shape != phi.shape or np.ptp(d) == 0:
        raise ModelError("the lock strength needs the locked phase at two detunings or more")
    order = np.argsort(d)
    d, phi = d[order], np.unwrap(phi[order])
    if not np.all(np.isfinite(phi)):
        raise ModelError("a locked phase is not a number")

    def residual(x):
        return x[0] + np.arcsin(np.clip(x[1] * d, -1.0, 1.0)) - phi

    bound = 1.0 / np.max(np.abs(d)) * (1 - 1e-9)
    g0 = np.clip(np.polyfit(d, phi, 1)[0], -bound / 2, bound / 2)
    fit = optimize.least_squares(residual, [np.mean(phi), g0], bounds=([-np.inf, -bound], [np.inf, bound]))
    g = float(fit.x[1])
    strength = np.inf if g == 0 else 1.0 / g
    return strength, float(np.degrees(fit.x[0]))


def adler_strength_from_beat(detuning: float, beat: float) -> float:
    """K of an unlocked run: the ring's mean frequency beats against REF at
    f0 sqrt(d^2 - K^2), with beat given relative to f0."""
    if abs(beat) > abs(detuning):
        raise ModelError(f"beat {beat:g} beyond the detuning {detuning:g}")
    return float(np.sqrt(detuning ** 2 - beat ** 2))


def adler_settle(detuning: float, strength: float, offset_rad: float, tol: float = SETTLE_TOL) -> float:
    """Reference periods from a phase offset_rad off the stable point until the ring's frequency
    stays within tol of the reference: dtheta/dn = 2 pi (d - K sin theta)."""
    k = abs(strength)
    if np.isinf(k):
        return 0.0
    if abs(detuning) >= k:
        raise ModelError(f"detuning {detuning:g} outside the lock range {k:g}")
    stable = np.arcsin(detuning / k)
    unstable = np.pi - stable

    # start inside the basin (unstable - 2 pi, unstable), which holds the stable point
    low = unstable - 2 * np.pi
    theta0 = low + (stable + offset_rad - low) % (2 * np.pi)
    if min(theta0 - low, unstable - theta0) < 1e-9:
        raise ModelError("the ring starts at the unstable point: no bound on the settling")

    side = 1.0 if theta0 < stable else -1.0
    end = np.arcsin(np.clip((detuning - side * tol) / k, -1.0, 1.0))
    if side * (end - theta0) <= 0:
        return 0.0
    periods, _ = integrate.quad(lambda th: 1.0 / (2 * np.pi * (detuning - k * np.sin(th))),
                                theta0, end, limit=200)
    return float(periods)


# ------------------------------------------------------------------------------ edge train

@dataclass
class RingPattern:
    """The output's fourteen edges a period, one at each of the ring's transitions, as intervals
    in fractions of the free-running period. base[i, 0] ends at the edge of cell i's rising
    transition (P_i rising), base[i, 1] at that of its falling one. Locked at detuning d the period changes by dT = 1/(1 + d) - 1: cell 0 takes
    rise_take dT at its rising and fall_take dT at its falling transition, and what is left is
    spread evenly over all fourteen."""
    base: np.ndarray
    rise_take: float
    fall_take: float

    @property
    def share(self) -> float:
        return self.rise_take / (self.rise_take + self.fall_take)

    def intervals(self, detuning: float) -> np.ndarray:
        correction = 1.0 / (1.0 + detuning) - 1.0
        rest = 1.0 - self.rise_take - self.fall_take
        pattern = np.array(self.base, dtype=float) + rest * correction / (2 * CELLS)
        pattern[0, 0] += self.rise_take * correction
        pattern[0, 1] += self.fall_take * correction
        return pattern


def transition_order() -> list[tuple[int, int]]:
    """(cell, direction) of the fourteen transitions from P0's rise: direction 0 rising, 1
    falling. Every cell inverts, so the wave alternates direction from cell to cell."""
    order = []
    for half in range(2):
        for cell in range(CELLS):
            order.append((cell, (cell + half) % 2))
    return order


def edge_train(pattern: np.ndarray, period: float, periods: int = MODEL_PERIODS + 2) -> tuple[np.ndarray, np.ndarray]:
    """CLK's rising and falling edges: one output edge at each ring transition, rising at P0's
    rise, for `periods` reference periods. The pattern is scaled to one reference period."""
    steps = np.array([pattern[c, k] for c, k in transition_order()])
    if np.any(steps <= 0):
        raise ModelError("a ring interval is not positive: cell 0 cannot take the correction")
    steps = steps / steps.sum() * period
    times = np.concatenate([[0.0], np.cumsum(steps[1:])])
    edges = (np.arange(periods)[:, None] * period + times[None, :]).ravel()
    return edges[0::2], edges[1::2]


def spurs(ring: RingPattern, detuning: float, tref: float = TREF) -> dict[str, float]:
    """Spurs of the locked edge train at +/-1 and +/-2 reference frequencies, in dB below the
    carrier, by measure.clock_spurs over MODEL_PERIODS periods."""
    period = tref
    rise, fall = edge_train(ring.intervals(detuning), period)
    t0 = period
    return m.clock_spurs(rise, fall, t0, t0 + MODEL_PERIODS * period, period)


def spread_pct(ring: RingPattern, detuning: float) -> float:
    """Longest minus shortest CLK sub-period (rising to rising), in % of the output period."""
    steps = np.array([ring.intervals(detuning)[c, k] for c, k in transition_order()])
    steps = steps / steps.sum()
    sub = steps[0::2] + np.roll(steps, 1)[0::2]
    return float(np.ptp(sub) * CELLS * 100.0)


def corrections_fit(detunings, rise_excess, fall_excess) -> tuple[float, float, float, float]:
    """Cell 0's rising and falling intervals against the other cells' mean (fractions of the
    free-running period) at several detunings, each fitted as linear in dT = 1/(1 + d) - 1.
    Returns (rise slope, fall slope, rise offset, fall offset). The slopes add to one when cell 0
    takes the whole correction; their ratio is its share at each edge."""
    d = np.asarray(detunings, dtype=float)
    rise = np.asarray(rise_excess, dtype=float)
    fall = np.asarray(fall_excess, dtype=float)
    if d.size < 2 or rise.shape != d.shape or fall.shape != d.shape or np.ptp(d) == 0:
        raise ModelError("the share needs cell 0's corrections at two detunings or more")
    correction = 1.0 / (1.0 + d) - 1.0
    slope_rise, offset_rise = np.polyfit(correction, rise, 1)
    slope_fall, offset_fall = np.polyfit(correction, fall, 1)
    if slope_rise + slope_fall <= 0:
        raise ModelError(f"cell 0's delay does not follow the correction (slopes {slope_rise:.3g}, "
                         f"{slope_fall:.3g})")
    return float(slope_rise), float(slope_fall), float(offset_rise), float(offset_fall)


def cell0_takes(detunings, ring_patterns) -> tuple[float, float]:
    """Cell 0's takes at its rising and falling transitions from the ring's measured locked
    patterns (seconds, 7 x 2, each summing to its reference period)."""
    scaled = [normalised(p, d) for d, p in zip(detunings, ring_patterns)]
    others = [np.mean(p[1:]) for p in scaled]
    rise_take, fall_take, _, _ = corrections_fit(
        detunings, [p[0, 0] - o for p, o in zip(scaled, others)],
        [p[0, 1] - o for p, o in zip(scaled, others)])
    return rise_take, fall_take


def ring_model(detunings, clock_patterns, rise_take: float, fall_take: float) -> RingPattern:
    """The model's edge train: the free-running pattern is the mean of the measured locked
    clock patterns (seconds, 7 x 2, in the ring's transition order) less the modelled
    correction of each."""
    ring = RingPattern(np.zeros((CELLS, 2)), rise_take, fall_take)
    base = [normalised(p, d) - (ring.intervals(d) - ring.base) for d, p in zip(detunings, clock_patterns)]
    if not base:
        raise ModelError("no measured pattern")
    ring.base = np.mean(base, axis=0)
    return ring


def normalised(pattern, detuning: float) -> np.ndarray:
    """A measured pattern in fractions of the free-running period."""
    p = np.array(pattern, dtype=float)
    if p.shape != (CELLS, 2) or np.any(p <= 0) or not np.all(np.isfinite(p)):
        raise ModelError("a pattern must hold fourteen positive intervals")
    return p / p.sum() / (1.0 + detuning)


# ------------------------------------------------------------------------------ detuning range

def spur_edge(ring: RingPattern, side: int, reach: float, limit_db: float = SPUR_MIN_DB) -> float:
    """Smallest detuning magnitude on one side (+1 or -1) at which the spur reaches limit_db
    below the carrier, or where cell 0 can no longer take the correction; reach if neither
    happens before it."""
    def margin(x):
        try:
            return spurs(ring, side * x)["spur_dbc"] - limit_db
        except ModelError:
            return -1.0

    if margin(0.0) <= 0:
        return 0.0
    grid = np.linspace(0.0, reach, int(np.ceil(reach / 0.0025)) + 1)
    values = [margin(x) for x in grid]
    for i in range(1, grid.size):
        if values[i] <= 0:
            return float(optimize.brentq(margin, grid[i - 1], grid[i], xtol=1e-6))
    return float(reach)


def detune_range(ring: RingPattern, strength: float) -> dict[str, float]:
    """Each side of the detuning range: the smaller of Adler's lock range and the spur's edge."""
    adler = min(abs(strength), DETUNE_CAP)
    low = spur_edge(ring, -1, adler)
    high = spur_edge(ring, +1, adler)
    return {"detune_low": low, "detune_high": high, "detune": min(low, high)}


# ------------------------------------------------------------------------------ wake-up time

RTL_PARAMETERS = ("START_WAIT", "SETTLE", "COUNT", "INJ_WAIT")


def rtl_parameters(text: str) -> dict[str, int]:
    """START_WAIT, SETTLE, COUNT, INJ_WAIT and SYNC from the source of raplock_ctrl."""
    found = {}
    for name in RTL_PARAMETERS:
        hit = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(hit) != 1:
            raise ModelError(f"parameter {name} found {len(hit)} times in the RTL, not once")
        found[name] = int(hit[0])
    hit = re.findall(r"\blocalparam\s+int\s+SYNC\s*=\s*(\d+)\s*;", text)
    if len(hit) != 1:
        raise ModelError(f"localparam SYNC found {len(hit)} times in the RTL, not once")
    found["SYNC"] = int(hit[0])
    bits = re.findall(r"output\s+logic\s*\[(\d+):0\]\s*trim\b", text)
    if len(bits) != 1:
        raise ModelError("the trim output's width is not in the RTL")
    found["BITS"] = int(bits[0]) + 1
    return found


def wake_steps(rtl: dict[str, int]) -> list[tuple[str, int]]:
    """The sequencer's steps in REF cycles, from EN to READY."""
    window = rtl["SETTLE"] + rtl["COUNT"] + rtl["SYNC"]
    return [
        ("EN synchronised", rtl["SYNC"] + 1),
        ("start-up wait", rtl["START_WAIT"] - rtl["SETTLE"]),
        ("SAR windows", rtl["BITS"] * window),
        ("neighbour window", window),
        ("ring preset", 1),
        ("injection wait", rtl["INJ_WAIT"]),
        ("OE to READY", rtl["SYNC"] + 1),
    ]


def wake_time(rtl: dict[str, int], settle_periods: float, tref: float = TREF) -> dict[str, float]:
    """EN to lock: READY as the sequencer counts it, or later when the injection settles after
    the injection wait. The preset is released at the end of the ring preset step."""
    steps = wake_steps(rtl)
    cycles = [n for _, n in steps]
    release = sum(cycles[:5])
    ready = sum(cycles)
    locked = release + settle_periods
    return {
        "ready_cycles": float(ready),
        "ready_s": ready * tref,
        "wake_s": max(ready, locked) * tref,
        "late_s": max(0.0, locked - (release + rtl["INJ_WAIT"])) * tref,
    }


def search_code(curve: TrimCurve, duty: float = 0.5) -> logic_search.Result:
    """The logic's own search (raplock/search.py: SAR and neighbour window on half-cycle counts)
    run on the fitted trim curve."""
    return logic_search.search([float(curve.f(c)) for c in range(64)], duty=duty)


def calibration_residual(curve: TrimCurve, rtl: dict[str, int], f_target: float) -> float:
    """Worst detuning that the search leaves: half an LSB at the chosen code, one half-cycle of
    the count and the injection shift's bound."""
    code = curve.nearest(f_target)
    half_cycle = 1.0 / (2 * m.MULT * rtl["COUNT"])
    return 0.5 * curve.lsb(code) + half_cycle + INJ_SHIFT_MAX
