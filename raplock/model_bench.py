"""The model's command bench: block benches at one corner, the model's parameters from them,
and its figures.

    python3 -m raplock.model_bench          in signoff, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
                                            $SIGNOFF_NETLIST and $SIGNOFF_VDD set
    python3 -m raplock.model_bench --post DIR   the figures again from the waveforms in DIR

Every figure is printed as "name = number". A simulation that fails, or a record that cannot
give a figure the model needs, prints the reason and exits non-zero.
"""

from __future__ import annotations

import json
import os
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from raplock import measure as m
from raplock import model
from raplock.post import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = m.MULT * m.F_REF

PD_FALL = 20e-9

# codes in the order run and how long each is held; the first hold starts at PD's fall
TRIM_CODES = (31, 32, 16, 0, 48, 63)
TRIM_HOLDS = (190e-9, 90e-9, 110e-9, 120e-9, 90e-9, 90e-9)

# The ring periods of a hold are taken from 125 ns after PD falls (start-up 111 to 119 ns) or
# 35 ns after a step (settled within 0.1% in about 30 ns). The slow codes are held longer, so
# that every phase gives a whole period at ff_cold, where code 0 runs a 45 ns ring period.
START_SETTLE = 125e-9
STEP_SETTLE = 35e-9
EDGE = 0.2e-9                 # logic inputs
LAG = 0.6e-9                  # a logic output after its REF edge, as in the lock bench
REF_EDGE = 0.5e-9
REF_START = 5e-9
RELEASE_AFTER = 110e-9        # the first release waits for the dac and ring to start under PRE


@dataclass
class Segment:
    detuning: float
    settle: int               # reference periods from the release to the window
    window: int               # reference periods of figures


SEGMENTS = (Segment(0.0, 4, 6), Segment(-0.025, 5, m.N_WINDOW), Segment(+0.025, 5, m.N_WINDOW))
AGREEMENT = (1, 2)            # the segments whose transistor spur the model must match


class BenchError(RuntimeError):
    """A simulation that failed or left no record."""


# ------------------------------------------------------------------------------ decks

def pwl(points: list[tuple[float, float]]) -> str:
    body = " ".join(f"{t:.9e} {v:.6g}" for t, v in points)
    words = body.split(" ")
    lines, line = [], []
    for i in range(0, len(words), 2):
        line.append(f"{words[i]} {words[i + 1]}")
        if len(line) == 6:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + "\n+ ".join(lines) + ")"


def step_source(times: list[float], levels: list[float], vdd: float) -> list[tuple[float, float]]:
    """A logic level from time zero, changed at each time with a 0.2 ns edge."""
    points = [(0.0, levels[0] * vdd)]
    for t, level, before in zip(times, levels[1:], levels[:-1]):
        points += [(t, before * vdd), (t + EDGE, level * vdd)]
    return points


def trim_deck(header: str, netlist: str, vdd: float) -> tuple[str, float]:
    bounds = trim_bounds()
    starts = bounds[1:-1]
    t_end = bounds[-1]
    bits = []
    for b in range(6):
        levels = [(c >> b) & 1 for c in TRIM_CODES]
        bits.append(f"VT{b} t{b}s 0 {pwl(step_source(starts, levels, vdd))}\nRT{b} t{b}s t{b} 200")
    deck = f"""* model_trim: dac, ring, comb and buf free-running, TRIM stepped through {", ".join(map(str, TRIM_CODES))}
.include {header}
.include {netlist}

* supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
RBIAS vdd ibias 10meg

* logic inputs
VPD pds 0 pwl(0 {vdd} {PD_FALL:.4e} {vdd} {PD_FALL + EDGE:.4e} 0)
RPD pds pd 200
RPRE pre 0 200
ROE oe 0 200
RINJ inj_en 0 200
RINJP injp 0 200
RINJN injn 0 200
{chr(10).join(bits)}

* blocks, wired as in cells/raplock.spice
Xdac  vdd 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac
Xring vdd 0 pd pre vbp vbn injp injn inj_en p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring
Xcomb vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
Xbuf  vdd 0 pd oe outp outn clk cnt oeq raplock_buf

* wire estimates between blocks
CwINJP injp 0 2f
CwINJN injn 0 2f
CwVBP vbp 0 2f
CwVBN vbn 0 2f
CwOUTP outp 0 2f
CwOUTN outn 0 2f

* loads
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options klu bypass=1
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6)
.control
set num_threads=1
tran 1n {t_end:.6e} uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_trim.dat v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6)
.endc
.end
"""
    return deck, t_end


def lock_schedule(f_ring: float) -> dict:
    """REF's rising edges and the release, window and end of each segment. REF runs at the
    segment's detuning from the ring's free-running frequency f_ring (x7); PRE rises one period
    before each release, as the logic's preset step does."""
    edges = [REF_START]
    period = 7.0 / (f_ring * (1.0 + SEGMENTS[0].detuning))
    while edges[-1] < RELEASE_AFTER:
        edges.append(edges[-1] + period)
    plan = []
    for i, seg in enumerate(SEGMENTS):
        period = 7.0 / (f_ring * (1.0 + seg.detuning))
        if i > 0:
            pre = edges[-1]
            edges.append(edges[-1] + period)
        else:
            pre = None
        release = edges[-1]
        for _ in range(seg.settle + seg.window):
            edges.append(edges[-1] + period)
        t1 = edges[-1]
        t0 = t1 - seg.window * period
        plan.append({"detuning": seg.detuning, "period": period, "pre": pre, "release": release,
                     "t0": t0, "t1": t1})
    return {"edges": edges, "segments": plan, "end": edges[-1] + 1e-9}


def ref_points(edges: list[float], vdd: float) -> list[tuple[float, float]]:
    points = [(0.0, 0.0)]
    for e, nxt in zip(edges[:-1], edges[1:]):
        half = 0.5 * (nxt - e)
        points += [(e, 0.0), (e + REF_EDGE, vdd), (e + half, vdd), (e + half + REF_EDGE, 0.0)]
    points.append((edges[-1], 0.0))
    points.append((edges[-1] + REF_EDGE, vdd))
    return points


def lock_deck(header: str, netlist: str, vdd: float, code: int, schedule: dict) -> str:
    times, levels = [], [1]
    for seg in schedule["segments"]:
        if seg["pre"] is not None:
            times.append(seg["pre"] + LAG)
            levels.append(1)
        times.append(seg["release"] + LAG)
        levels.append(0)
    pre = step_source(times, levels, vdd)
    trim = "\n".join(f"VT{b} t{b} 0 {vdd * ((code >> b) & 1)}" for b in range(6))
    top = os.path.join(ROOT, "cells", "raplock.spice")
    return f"""* model_lock: raplock at code {code}, locked from PRE's release with REF detuned by {", ".join(f"{s.detuning * 100:+g}%" for s in SEGMENTS)}
.include {header}
.include {netlist}
.include {top}

* supplies and bias
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
IBIAS vbs ibias dc 10u
RBIAS vbs ibias 10meg

* REF through 500 ohm, its period stepped at each segment
VREF refsrc 0 {pwl(ref_points(schedule["edges"], vdd))}
RREF refsrc ref 500

* logic inputs through 200 ohm; TRIM is static
VPD pds 0 pwl(0 {vdd} {PD_FALL:.4e} {vdd} {PD_FALL + EDGE:.4e} 0)
VPRE pres 0 {pwl(pre)}
VINJ injs 0 pwl(0 0 {PD_FALL:.4e} 0 {PD_FALL + EDGE:.4e} {vdd})
VOE oes 0 pwl(0 0 {PD_FALL:.4e} 0 {PD_FALL + EDGE:.4e} {vdd})
RPD pds pd 200
RPRE pres pre 200
RINJ injs inj_en 200
ROE oes oe 200
{trim}

XDUT vdd 0 ibias ref pd pre inj_en oe t0 t1 t2 t3 t4 t5 clk cnt oeq raplock

* loads
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options klu bypass=1
.save v(ref) v(pre) v(clk) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6)
.control
set num_threads=1
* uic: no operating point, as in the wake bench; PD high from time zero presets the ring
tran 1n {schedule["end"]:.6e} uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_lock.dat v(ref) v(pre) v(clk) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
+ v(xdut.p5) v(xdut.p6) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6)
.endc
.end
"""


def run_deck(directory: str, name: str, text: str) -> float:
    """Run one deck in directory; returns its CPU time in seconds."""
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(deck, "w") as fh:
        fh.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=directory, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, errors="replace") as fh:
        text_log = fh.read()
    bad = [ln for ln in text_log.splitlines()
           if ln.lower().startswith("error") or "timestep too small" in ln.lower()
           or "simulation(s) aborted" in ln.lower()]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice exited {rc}" + (f": {bad[0].strip()}" if bad else ""))
    if not os.path.exists(os.path.join(directory, f"{name}.dat")):
        raise BenchError(f"{name}: no waveforms written")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ------------------------------------------------------------------------------ measurements

def ring_frequency(t, phases: list[np.ndarray], half: float, a: float, b: float) -> float:
    """7 x the ring's frequency from every P phase's whole periods (rising to rising) in [a, b]."""
    lengths = []
    for v in phases:
        r = m.crossings(t, v, half, "rise")
        r = r[(r >= a) & (r <= b)]
        lengths.extend(np.diff(r))
    if len(lengths) < 3:
        raise m.MeasureError(f"{len(lengths)} ring periods in {a * 1e9:.1f} .. {b * 1e9:.1f} ns: "
                             "the ring does not run")
    return m.MULT / float(np.mean(lengths))


def trim_bounds() -> list[float]:
    """PD's fall, each code step and the end of the trim deck."""
    return [float(x) for x in PD_FALL + np.concatenate([[0.0], np.cumsum(TRIM_HOLDS)])]


def trim_points(w: dict[str, np.ndarray]) -> dict[int, float]:
    t = w["time"]
    half = 0.5 * float(np.max(w["t0"]))
    if not half > 0:
        raise m.MeasureError("TRIM never high: the record is not the trim deck's")
    code = sum(((w[f"t{b}"] > half).astype(int) << b) for b in range(6))
    bounds = trim_bounds()
    if t[-1] < bounds[-1] - 1e-12:
        raise m.MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, before the last hold "
                             f"({bounds[-1] * 1e9:.1f} ns)")
    phases = [w[f"p{i}"] for i in range(model.CELLS)]
    out = {}
    for i, c in enumerate(TRIM_CODES):
        a = bounds[i] + (START_SETTLE if i == 0 else STEP_SETTLE)
        b = bounds[i + 1]
        sel = (t >= a) & (t <= b)
        if not np.all(code[sel] == c):
            raise m.MeasureError(f"TRIM is not {c} in {a * 1e9:.1f} .. {b * 1e9:.1f} ns")
        out[c] = ring_frequency(t, phases, half, a, b)
    return out


def ring_pattern(t, p: list[np.ndarray], n: list[np.ndarray], t0: float, t1: float,
                 tref: float) -> np.ndarray:
    """Mean interval before each of the ring's fourteen transitions in [t0, t1): row i is cell
    i, column 0 its rising transition (P_i - N_i rising through zero) and column 1 its falling
    one. Raises unless the cells cross in ring order, once each way every reference period."""
    cells = len(p)
    periods = m.check_window(t0, t1, tref, (float(t[0]), float(t[-1])))
    events = []
    for i in range(cells):
        for k, edge in enumerate(("rise", "fall")):
            for x in m.crossings(t, p[i] - n[i], 0.0, edge):
                events.append((x, i, k))
    events.sort()
    times = np.array([e[0] for e in events])
    first = int(np.searchsorted(times, t0))
    last = int(np.searchsorted(times, t1))
    if first < 1:
        raise m.MeasureError("no ring transition before the window")
    sums = np.zeros((cells, 2))
    counts = np.zeros((cells, 2), dtype=int)
    for j in range(first, last):
        _, i, k = events[j]
        _, i0, k0 = events[j - 1]
        if i != (i0 + 1) % cells or k == k0:
            raise m.MeasureError(f"cell {i} crosses after cell {i0} at {times[j] * 1e9:.3f} ns: "
                                 "the cells are out of ring order")
        sums[i, k] += times[j] - times[j - 1]
        counts[i, k] += 1
    if np.any(np.abs(counts - periods) > 1):
        raise m.MeasureError(f"{counts.min()} to {counts.max()} transitions of a cell in "
                             f"{periods} reference periods: not locked")
    return sums / counts


def clock_pattern(clk_rise: np.ndarray, clk_fall: np.ndarray, p0_cross: np.ndarray, t0: float,
                  t1: float, tref: float) -> np.ndarray:
    """Mean interval before each of CLK's fourteen edges a reference period, in the ring's
    transition order: edge 0 is the CLK rise that follows P0's rising crossing (within a stage
    delay), edge 7 the fall that follows P0's falling one."""
    times = np.concatenate([clk_rise, clk_fall])
    kinds = np.concatenate([np.zeros(clk_rise.size, dtype=int), np.ones(clk_fall.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise m.MeasureError("CLK's rising and falling edges do not alternate")
    periods = m.check_window(t0, t1, tref)
    starts = p0_cross[(p0_cross >= t0) & (p0_cross < t1)]
    sums = np.zeros(2 * model.CELLS)
    count = 0
    for x in starts:
        a = int(np.searchsorted(times, x))
        if a < 1 or a + 2 * model.CELLS > times.size or times[a + 2 * model.CELLS - 1] >= t1:
            continue
        if kinds[a] != 0 or times[a] - x > tref / (2 * model.CELLS):
            raise m.MeasureError(f"no CLK rise within a stage delay of P0's rise at {x * 1e9:.3f} ns")
        sums += times[a:a + 2 * model.CELLS] - times[a - 1:a + 2 * model.CELLS - 1]
        count += 1
    if count < periods - 2:
        raise m.MeasureError(f"{count} CLK periods after P0's rises in {periods} reference periods")
    steps = sums / count
    pattern = np.zeros((model.CELLS, 2))
    for j, (cell, k) in enumerate(model.transition_order()):
        pattern[cell, k] = steps[j]
    return pattern


def circular_mean_deg(phases) -> float:
    z = np.mean(np.exp(1j * np.radians(phases)))
    return float(np.degrees(np.angle(z)) % 360.0)


def wrap_deg(x: float) -> float:
    return float((x + 180.0) % 360.0 - 180.0)


def lock_segments(w: dict[str, np.ndarray], schedule: dict, f_ring: float) -> list[dict]:
    """Each segment's figures: locked or not, the locked and restart phases of P0, the
    transistor's settling, spur and spread, and the ring's pattern."""
    t = w["time"]
    vdd = float(np.max(w["ref"]))
    half = 0.5 * vdd
    record = (float(t[0]), float(t[-1]))
    ref_r = m.crossings(t, w["ref"], half, "rise")
    pre_f = m.crossings(t, w["pre"], half, "fall")
    p0_r = m.crossings(t, w["p0"], half, "rise")
    p0_x = m.crossings(t, w["p0"] - w["n0"], 0.0, "rise")
    clk_r = m.crossings(t, w["clk"], half, "rise")
    clk_f = m.crossings(t, w["clk"], half, "fall")
    p = [w[f"p{i}"] for i in range(model.CELLS)]
    n = [w[f"n{i}"] for i in range(model.CELLS)]
    if pre_f.size != len(schedule["segments"]):
        raise m.MeasureError(f"PRE fell {pre_f.size} times, not {len(schedule['segments'])}")
    out = []
    for seg, released in zip(schedule["segments"], pre_f):
        period, t0, t1 = seg["period"], seg["t0"], seg["t1"]
        m.check_window(t0, t1, period, record)
        ref_seg = ref_r[(ref_r > t0 - 0.5 * period) & (ref_r < t1 + 0.5 * period)]
        if ref_seg.size < 2 or abs(np.mean(np.diff(ref_seg)) - period) > 1e-4 * period:
            raise m.MeasureError(f"REF's period in {t0 * 1e9:.1f} .. {t1 * 1e9:.1f} ns is not the "
                                 f"scheduled {period * 1e9:.4f} ns")
        d = seg["detuning"]
        fig = {"detuning": d, "period": period}
        e = p0_r[(p0_r >= t0) & (p0_r < t1)]
        per = np.diff(e)
        fig["locked"] = bool(per.size >= seg_window(seg) - 2
                             and np.all(np.abs(per - period) <= model.SETTLE_TOL * period))
        first = p0_r[p0_r > released]
        if first.size == 0:
            raise m.MeasureError(f"P0 never rose after the release at {released * 1e9:.1f} ns")
        fig["restart_deg"] = m.phase_deg(float(first[0]), ref_r, period)
        if not fig["locked"]:
            if e.size < 3:
                raise m.MeasureError(f"P0 stopped in {t0 * 1e9:.1f} .. {t1 * 1e9:.1f} ns")
            f_p0 = (e.size - 1) / (e[-1] - e[0])
            fig["beat"] = (1.0 / period - f_p0) / (f_ring / m.MULT)
            out.append(fig)
            continue
        fig["locked_deg"] = circular_mean_deg([m.phase_deg(float(x), ref_r, period) for x in e])
        fig["settle_ref"] = m.settle_periods(p0_r, float(released), t1, period)
        fig["spur_dbc"] = m.clock_spurs(clk_r, clk_f, t0, t1, period, record)["spur_dbc"]
        fig["spread_pct"] = m.subperiod_spread_pct(clk_r, t0, t1, period, record)
        fig["pattern"] = ring_pattern(t, p, n, t0, t1, period)
        fig["clock"] = clock_pattern(clk_r, clk_f, p0_x, t0, t1, period)
        out.append(fig)
    return out


def seg_window(seg: dict) -> int:
    return int(round((seg["t1"] - seg["t0"]) / seg["period"]))


# ------------------------------------------------------------------------------ the model

def figures(curve: model.TrimCurve, code: int, f_ring: float, segments: list[dict],
            rtl: dict[str, int], corner: str) -> dict[str, float]:
    fig: dict[str, float] = {}
    for c, f in zip(curve.codes, curve.freqs):
        fig[f"f{int(c)}_mhz"] = f / 1e6
    fig["code"] = code
    fig["f_code_mhz"] = f_ring / 1e6
    fig["code_error_pct"] = (f_ring / F_TARGET - 1.0) * 100.0
    if abs(fig["code_error_pct"]) > 100 * curve.lsb(code):
        print(f"note: code {code} runs {fig['code_error_pct']:+.2f}% from 224 MHz: the trim range "
              "does not reach the target")
    fig["lsb_pct"] = curve.lsb(code) * 100.0
    fig["dnl_carry_lsb"] = curve.dnl_carry()

    locked = [s for s in segments if s["locked"]]
    for s in segments:
        tag = segment_tag(s["detuning"])
        fig[f"restart_{tag}_deg"] = s["restart_deg"]
        if s["locked"]:
            fig[f"locked_{tag}_deg"] = s["locked_deg"]
            fig[f"settle_{tag}_ref"] = s["settle_ref"]
            fig[f"spur_{tag}_dbc"] = s["spur_dbc"]
            fig[f"spread_{tag}_pct"] = s["spread_pct"]
        else:
            print(f"note: not locked at {s['detuning'] * 100:+g}% detuning (beat {s['beat'] * 100:.3f}%)")

    # injection strength: the locked phases, or an unlocked run's beat
    if len(locked) >= 2:
        strength, _ = model.adler_strength([s["detuning"] for s in locked], [s["locked_deg"] for s in locked])
    else:
        raise model.ModelError(f"{len(locked)} locked runs: no lock strength and no share")
    for s in segments:
        if not s["locked"]:
            strength = np.sign(strength) * min(abs(strength),
                                               model.adler_strength_from_beat(s["detuning"], s["beat"]))
    fig["adler_pct"] = min(abs(strength), 10.0) * 100.0
    if abs(strength) > 10.0:
        print(f"note: the locked phase hardly moves with the detuning; Adler's range is printed "
              f"as 1000% (fitted {abs(strength) * 100:.4g}%)")

    # cell 0's corrections and the edge train
    detunings = [s["detuning"] for s in locked]
    takes = model.cell0_takes(detunings, [s["pattern"] for s in locked])
    ring = model.ring_model(detunings, [s["clock"] for s in locked], *takes)
    fig["share"] = ring.share
    fig["rise_take"] = ring.rise_take
    fig["fall_take"] = ring.fall_take
    for s in locked:
        p = s["pattern"] / s["pattern"].sum()
        others = np.mean(p[1:])
        tag = segment_tag(s["detuning"])
        fig[f"cell0_rise_{tag}_pct"] = (p[0, 0] / others - 1.0) * 100.0
        fig[f"cell0_fall_{tag}_pct"] = (p[0, 1] / others - 1.0) * 100.0

    # detuning range, the spur after calibration, the settling and the wake-up
    span = model.detune_range(ring, strength)
    fig["detune_low_pct"] = span["detune_low"] * 100.0
    fig["detune_high_pct"] = span["detune_high"] * 100.0
    fig["detune_pct"] = span["detune"] * 100.0
    residual = model.calibration_residual(curve, rtl, F_TARGET)
    fig["residual_pct"] = residual * 100.0
    after = [model.spurs(ring, side * residual) for side in (-1, 1)]
    fig["spur_dbc"] = min(s["spur_dbc"] for s in after)
    fig["spur64_dbc"] = min(s["spur64_dbc"] for s in after)
    fig["spread_pct"] = max(model.spread_pct(ring, side * residual) for side in (-1, 1))

    sign = 1.0 if strength > 0 else -1.0
    worst = max(locked, key=lambda s: abs(wrap_deg(s["restart_deg"] - s["locked_deg"])))
    offset = np.radians(sign * wrap_deg(worst["restart_deg"] - worst["locked_deg"]))
    fig["restart_offset_deg"] = wrap_deg(worst["restart_deg"] - worst["locked_deg"])
    settle = max(model.adler_settle(side * residual, strength, offset) for side in (-1, 1))
    fig["settle_ref"] = settle
    wake = model.wake_time(rtl, settle)
    fig["wake_us"] = wake["wake_s"] * 1e6
    fig["lock_after_oe_ns"] = wake["late_s"] * 1e9

    # against the transistors
    errors = []
    for i in AGREEMENT:
        s = segments[i]
        if not s["locked"]:
            continue
        tag = segment_tag(s["detuning"])
        predicted = model.spurs(ring, s["detuning"])["spur_dbc"]
        fig[f"model_spur_{tag}_dbc"] = predicted
        errors.append(abs(predicted - s["spur_dbc"]))
    if len(errors) == len(AGREEMENT):
        fig["spur_error_db"] = max(errors)
    elif corner == "tt":
        print("note: no spur_error_db: a detuned run did not lock")
    return fig


def segment_tag(detuning: float) -> str:
    if detuning == 0:
        return "d0"
    return ("p" if detuning > 0 else "m") + f"{abs(detuning) * 1000:g}".replace(".", "p")


def measure_and_model(directory: str, corner: str) -> dict[str, float]:
    trim = trim_points(load(os.path.join(directory, "model_trim.dat")))
    curve = model.fit_trim(list(trim), list(trim.values()))
    with open(os.path.join(directory, "model_lock.json")) as fh:
        setup = json.load(fh)
    rtl = model.rtl_parameters(open(os.path.join(ROOT, "rtl", "raplock_ctrl.sv")).read())
    segments = lock_segments(load(os.path.join(directory, "model_lock.dat")), setup["schedule"],
                             setup["f_ring"])
    fig = figures(curve, setup["code"], setup["f_ring"], segments, rtl, corner)
    found = model.search_code(curve)
    fig["search_code"] = found.code
    fig["search_cal_ok"] = float(found.cal_ok)
    return fig


def main(argv: list[str]) -> int:
    try:
        if len(argv) > 2 and argv[1] == "--post":
            fig = measure_and_model(argv[2], os.environ.get("SIGNOFF_CORNER", "tt"))
        else:
            directory = os.path.abspath(os.environ["SIGNOFF_DIR"])
            header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
            netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ.get("SIGNOFF_CORNER", "")
            deck, _ = trim_deck(header, netlist, vdd)
            cpu_trim = run_deck(directory, "model_trim", deck)
            trim = trim_points(load(os.path.join(directory, "model_trim.dat")))
            curve = model.fit_trim(list(trim), list(trim.values()))
            found = model.search_code(curve)
            code = found.code if found.cal_ok else curve.nearest(F_TARGET)
            f_ring = float(curve.f(code))
            schedule = lock_schedule(f_ring)
            with open(os.path.join(directory, "model_lock.json"), "w") as fh:
                json.dump({"code": code, "f_ring": f_ring, "schedule": schedule}, fh, indent=1)
            cpu_lock = run_deck(directory, "model_lock", lock_deck(header, netlist, vdd, code, schedule))
            fig = measure_and_model(directory, corner)
            fig["trim_cpu_s"] = cpu_trim
            fig["lock_cpu_s"] = cpu_lock
    except (BenchError, m.MeasureError, model.ModelError, OSError, KeyError, ValueError) as e:
        print(f"error: model: {e}")
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
