"""The calibration search of rtl/raplock_ctrl.sv on a ring given by its frequency at each code.

Times are in REF periods from the first rising edge of REF after EN rises (cycle 0).
"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "raplock_ctrl.sv")
F_REF = 32e6
CODES = 64
SAR_BITS = 6
COUNTER_MOD = 256

PARAMETERS = ("START_WAIT", "SETTLE", "COUNT", "INJ_WAIT", "TARGET", "CAL_TOL", "NB_TOL", "SYNC")


class SearchError(ValueError):
    pass


def rtl_parameters(path: str = RTL) -> dict[str, int]:
    """The sequencer's parameters and the synchroniser depth, as the RTL declares them."""
    with open(path) as fh:
        text = fh.read()
    text = re.sub(r"//[^\n]*", "", text)
    found = dict(re.findall(r"\b(?:local)?param(?:eter)?\s+int\s+(\w+)\s*=\s*(\d+)\s*[,;)]", text))
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise SearchError(f"{path}: no value for {', '.join(missing)}")
    return {name: int(found[name]) for name in PARAMETERS}


def timeline(params: dict[str, int] | None = None) -> dict[str, object]:
    """REF cycles of each step of a wake-up whose search lands (READY depends on the gate)."""
    p = params or rtl_parameters()
    window = p["SETTLE"] + p["COUNT"] + p["SYNC"]
    leave_off = p["SYNC"]
    first = leave_off + p["START_WAIT"] - p["SETTLE"]
    starts = [first + w * window for w in range(SAR_BITS + 1)]
    decide = starts[-1] + window
    return {
        "pd_fall": leave_off,
        "window_starts": starts,
        "count_from": [s + p["SETTLE"] for s in starts],
        "count_to": [s + p["SETTLE"] + p["COUNT"] for s in starts],
        "decide": decide,
        "pre_rise": decide,
        "pre_fall": decide + 1,
        "oe_rise": decide + 1 + p["INJ_WAIT"],
    }


@dataclass
class Ring:
    """CNT as a phase that runs at f(code) / F_REF cycles per REF period."""
    ratios: np.ndarray
    duty: float
    start: float
    phase0: float
    anchors: list = field(default_factory=list)

    def __post_init__(self):
        self.anchors = [(self.start, self.phase0, self.ratios[1 << (SAR_BITS - 1)])]

    def set_code(self, time: float, code: int):
        self.anchors.append((time, self.phase(time), self.ratios[code]))

    def phase(self, time: float) -> float:
        if time <= self.start:
            return self.phase0
        t0, p0, rate = [a for a in self.anchors if a[0] <= time][-1]
        return p0 + rate * (time - t0)

    def edges_before(self, time: float) -> tuple[int, int]:
        """Rising and falling edges of CNT from the ring's start up to the sample at time."""
        ph = self.phase(time)
        rising = math.ceil(ph) - math.ceil(self.phase0)
        falling = math.ceil(ph - self.duty) - math.ceil(self.phase0 - self.duty)
        return rising, falling

    def rising_after(self, time: float, nth: int) -> float:
        """Time of the nth rising edge after time, with the code of that moment held."""
        t0, p0, rate = [a for a in self.anchors if a[0] <= time][-1]
        if rate <= 0:
            return math.inf
        ph = self.phase(time)
        target = math.floor(ph) + nth
        return t0 + (target - p0) / rate


@dataclass
class Result:
    code: int
    cal_ok: bool
    ready_cycle: int | None
    counts: list[int]
    codes: list[int]
    steps: dict[str, object]


def _error(count: int, target: int) -> int:
    return abs(count - target)


def search(f_of_code, duty: float = 0.5, cnt_phase: float = 0.25, params: dict | None = None,
           f_ref: float = F_REF) -> Result:
    """Run the RTL's search on a ring whose CNT frequency (Hz) is f_of_code[code] or
    f_of_code(code), with CNT high for the fraction duty of each cycle."""
    p = params or rtl_parameters()
    if callable(f_of_code):
        freqs = np.array([float(f_of_code(c)) for c in range(CODES)])
    else:
        freqs = np.asarray(f_of_code, dtype=float)
    if freqs.shape != (CODES,) or not np.all(np.isfinite(freqs)) or np.any(freqs < 0):
        raise SearchError(f"need {CODES} finite, non-negative frequencies")
    if not 0.0 < duty < 1.0:
        raise SearchError(f"duty {duty} is not between 0 and 1")
    steps = timeline(p)
    ring = Ring(freqs / f_ref, duty, float(steps["pd_fall"]), float(cnt_phase))
    target = p["TARGET"]

    def window(w: int) -> int:
        r0, f0 = ring.edges_before(steps["count_from"][w])
        r1, f1 = ring.edges_before(steps["count_to"][w])
        return (r1 - r0) % COUNTER_MOD + (f1 - f0) % COUNTER_MOD

    # six SAR steps
    code = 1 << (SAR_BITS - 1)
    low = high = None
    counts, codes = [], []
    for w, bit in enumerate(range(SAR_BITS - 1, -1, -1)):
        count = window(w)
        counts.append(count)
        codes.append(code)
        if count > target:
            high = (count, code)
            code &= ~(1 << bit)
        else:
            low = (count, code)
        if bit:
            code |= 1 << (bit - 1)
            ring.set_code(steps["window_starts"][w + 1], code)

    # neighbour window
    top = CODES - 1
    above = code if code == top else code + 1
    low_known = low is not None and low[1] == code
    high_known = high is not None and high[1] == above and code != top
    neighbour = above if low_known and not high_known and code != top else code
    ring.set_code(steps["window_starts"][SAR_BITS], neighbour)
    count = window(SAR_BITS)
    counts.append(count)
    codes.append(neighbour)

    # nearer count wins, ties to the lower code
    if neighbour == code:
        count_c, count_above, above_known = count, high[0] if high else 0, high_known
    else:
        count_c, count_above, above_known = low[0], count, True
    take_above = above_known and _error(count_above, target) < _error(count_c, target)
    chosen = above if take_above else code
    chosen_count = count_above if take_above else count_c
    cal_ok = (_error(chosen_count, target) <= p["CAL_TOL"]
              and _error(count, target) <= p["NB_TOL"])
    ring.set_code(steps["decide"], chosen)

    # gate opens on the third ungated rising edge after OE, then OEQ crosses into REF
    ready = None
    if cal_ok:
        opened = ring.rising_after(float(steps["oe_rise"]), 3)
        if math.isfinite(opened):
            ready = math.floor(opened) + 1 + p["SYNC"]
    steps = dict(steps, ready=ready)
    return Result(chosen, cal_ok, ready, counts, codes, steps)
