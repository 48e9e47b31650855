"""The ring cell's delay variance budget by device group, from the kit's mismatch and measured
sensitivities (DR-26).

    python3 -m raplock.variance                   the cells' netlists (cells/raplock_ring.spice and
                                                  cells/raplock_comb.spice)
    python3 -m raplock.variance --extracted DIR   the drawn ring and combiner, as Magic extracted them
                                                  (DIR/raplock_ring.spice and DIR/raplock_comb.spice,
                                                  e.g. a signoff run's netlists folder)
    python3 -m raplock.variance --read DIR        the budget from a finished run's folder

Each runs benches/blocks/ring_sens.sp (tt, 9 transients, about 12 minutes of one core) into
build/variance/schematic or build/variance/extracted, and prints the budget. Two more options:
--comb FILE takes the combiner's cell from FILE instead of cells/raplock_comb.spice (a candidate
size, or the committed one from git for a before-and-after pair), and --work DIR runs in DIR
instead of build/variance, so that two runs can go side by side (the deck's copy in DIR reads
its netlists from DIR and writes its records there).

Each device's threshold sigma is the kit's own: the model subcircuit's delvto evaluated with its
mismatch draw at one sigma and at zero, at the device's W, L and mult (for nfet_01v8 the kit
scales the draw by its short and narrow factors too). Devices are grouped by the nets on their
terminals, so renamed or extracted devices keep their group: starve P and N (gate on VBP, VBN),
switching P and N (gate on the previous cell's phase, a channel terminal on the cell's inner
node), latch (gate on a phase, channel between a phase and a rail), injection (gate on cell 0's
injection nets) and the rest (preset and tied-off devices, held off while the ring runs, so not
in the budget).

The sensitivities come from one deck: the ring biased by the dac at code 32 and loaded by the
combiner and the buffer, as benches/ring_alone.sp, free-running at tt. A DC source in series with
a gate shifts that device's threshold exactly; each run weakens one group by DV in every cell at
once (|Vt| up), and the ring period's change dT is that group's delay sensitivity: a device's
threshold error dVt changes the period by s dVt, s = dT / (N DV) for the group's N devices in
the ring, and that is the delay error of the crossing the device drives. Two more runs weaken
one combiner switch and one combiner unit and read how far each of the fourteen combiner output
edges moves.

The budget is of one CLK edge's error as the sub-period spread sees it. A cell's delay error
reaches the two sub-periods beside its edge about one to one (DR-26), so a ring device's error is
s dVt on the crossing it drives, averaged over the ring's 2 x 7 crossings: (1/14) of the sum of
(s sigma)^2 over the group's devices. A combiner device moves several output edges; its error is
counted through CLK's sub-periods (comb_metric), so that edges moved together count once. The
injection devices act on cell 0 alone, and only while locked; the free-running deck cannot see
them, so they are listed with their sigma and left out of the total.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from raplock import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "cells", "raplock_ring.spice")
COMB = os.path.join(ROOT, "cells", "raplock_comb.spice")
DECK = os.path.join(ROOT, "benches", "blocks", "ring_sens.sp")
OUT = os.path.join(ROOT, "build", "variance")
CELL = "raplock_ring_cell"
KIT_GLOBAL = "combined/continuous/models_global.spice"    # under $PDK_ROOT/sky130A/libs.tech
KIT_FET = "combined/continuous/models_fet.spice"
DV = 0.01                # V: the threshold step of every sensitivity run (benches/blocks/ring_sens.sp)
T_MEASURE = 180e-9       # 160 ns after PD falls: past the ring's start-up (111.5 ns at tt in CI, row 200 ns)

# group: (in the budget, deck parameter)
GROUPS = {
    "starve P": (True, "dv_sp"),
    "starve N": (True, "dv_sn"),
    "switching P": (True, "dv_mp"),
    "switching N": (True, "dv_mn"),
    "latch P": (True, "dv_lp"),
    "latch N": (True, "dv_ln"),
    "injection": (False, None),
    "other": (False, None),
}
RAILS = {"VDD", "VSS"}
# runs of the deck: the group or combiner device each weakens
RUNS = ("nom", "sp", "sn", "mp", "mn", "lp", "ln", "csw", "cu")


class VarianceError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    mult: float

    @property
    def polarity(self) -> str:
        if "pfet" in self.model:
            return "p"
        if "nfet" in self.model:
            return "n"
        raise VarianceError(f"{self.name}: {self.model} is not a MOSFET")


# ------------------------------------------------------------------------------ netlists

def logical_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined and comments ('*' lines, '$' tails) removed."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt_lines(text: str, name: str) -> list[str]:
    lines = logical_lines(text)
    start = [i for i, x in enumerate(lines) if x.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise VarianceError(f"subckt {name} found {len(start)} times, not once")
    body = []
    for x in lines[start[0] + 1:]:
        if x.lower().startswith(".ends"):
            return body
        body.append(x)
    raise VarianceError(f"subckt {name} has no .ends")


def parse_devices(text: str, name: str) -> list[Device]:
    """The kit MOSFETs (X lines calling sky130_fd_pr__?fet_*) of one subcircuit, with W, L and
    mult (m alone is parallel copies that share one draw, so it does not divide sigma)."""
    devs = []
    for x in subckt_lines(text, name):
        tok = x.split()
        if not tok[0].upper().startswith("X") or len(tok) < 6:
            continue
        model = tok[5]
        if not re.match(r"sky130_fd_pr__[np]fet_", model):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(tok[6:])))
        try:
            w, l = float(params["w"]), float(params["l"])
            mult = float(params.get("mult", "1"))
        except (KeyError, ValueError) as e:
            raise VarianceError(f"{tok[0]}: no numeric w, l or mult ({e})") from e
        devs.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], model, w, l, mult))
    if not devs:
        raise VarianceError(f"subckt {name} holds no kit MOSFET")
    return devs


def cell_instances(ring_text: str) -> list[dict[str, str]]:
    """Each ring cell instance of raplock_ring as a map from the cell's ports to the ring's nets."""
    head = [x for x in logical_lines(ring_text) if x.lower().split()[:2] == [".subckt", CELL]]
    if len(head) != 1:
        raise VarianceError(f"subckt {CELL} found {len(head)} times, not once")
    ports = head[0].split()[2:]
    out = []
    for x in subckt_lines(ring_text, "raplock_ring"):
        tok = x.split()
        if tok[0].upper().startswith("X") and tok[-1] == CELL:
            if len(tok) - 2 != len(ports):
                raise VarianceError(f"{tok[0]}: {len(tok) - 2} nets for {len(ports)} ports of {CELL}")
            out.append(dict(zip(ports, tok[1:-1])))
    if not out:
        raise VarianceError(f"raplock_ring holds no {CELL}")
    return out


def roles(maps: list[dict[str, str]]) -> dict[str, set[str]]:
    """The nets of each role over the given port maps (for the cell itself, the identity map)."""
    r: dict[str, set[str]] = {"VBP": set(), "VBN": set(), "phase": set(), "inj": set()}
    for mp in maps:
        r["VBP"].add(mp["VBP"])
        r["VBN"].add(mp["VBN"])
        r["phase"] |= {mp[k] for k in ("IP", "IN", "OP", "ON")}
        r["inj"] |= {mp[k] for k in ("GIP", "GIN", "GEN", "GJP", "GJN", "GENB")}
    r["inj"] -= RAILS
    return r


def group_of(dev: Device, nets: dict[str, set[str]]) -> str:
    """The device's group from the nets on its terminals (extraction may swap drain and source)."""
    channel = {dev.drain, dev.source}
    if dev.gate in nets["VBP"] and dev.polarity == "p":
        return "starve P"
    if dev.gate in nets["VBN"] and dev.polarity == "n":
        return "starve N"
    if dev.gate in nets["phase"]:
        inner = channel - nets["phase"] - RAILS
        if inner:
            return "switching P" if dev.polarity == "p" else "switching N"
        if channel & nets["phase"] and channel <= nets["phase"] | RAILS:
            return "latch P" if dev.polarity == "p" else "latch N"
        raise VarianceError(f"{dev.name}: gate on phase {dev.gate}, channel {sorted(channel)}: no group")
    if dev.gate in nets["inj"]:
        return "injection"
    return "other"


def schematic_ring(ring_text: str) -> tuple[list[tuple[Device, str]], int]:
    """The cell's devices with their groups, each counted once a cell, and the number of cells."""
    cells = len(cell_instances(ring_text))
    ident = {k: k for k in ("VBP", "VBN", "IP", "IN", "OP", "ON", "GIP", "GIN", "GEN", "GJP", "GJN", "GENB")}
    nets = roles([ident])
    devs = [(d, group_of(d, nets)) for d in parse_devices(ring_text, CELL)]
    return [(d, g) for _ in range(cells) for d, g in devs], cells


def extracted_ring(ext_text: str, ring_text: str) -> tuple[list[tuple[Device, str]], int]:
    """The extracted ring's devices (flat, as Magic writes raplock_ring) with their groups, the
    nets' roles taken from the schematic ring's instances of the cell."""
    maps = cell_instances(ring_text)
    nets = roles(maps)
    return [(d, group_of(d, nets)) for d in parse_devices(ext_text, "raplock_ring")], len(maps)


# ------------------------------------------------------------------------------ the kit

def kit_dir() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise VarianceError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.tech")


def matching_constants(text: str) -> dict[str, float]:
    """sw_mm_vth0_<model> = value (V um) from the kit's global parameters."""
    found = dict(re.findall(r"\bsw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", text))
    return {k: float(v) for k, v in found.items()}


def model_delvto(text: str, model: str) -> tuple[str, dict[str, str]]:
    """The delvto expression of a model's subcircuit and its local .param definitions."""
    lines = logical_lines(text)
    start = [i for i, x in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(model)}\s", x, re.IGNORECASE)]
    if len(start) != 1:
        raise VarianceError(f"the kit's subckt {model} found {len(start)} times, not once")
    params: dict[str, str] = {}
    delvto = None
    for x in lines[start[0] + 1:]:
        if x.lower().startswith(".ends"):
            break
        for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*')", x):
            v = v[1:-1]
            if k.lower() == "delvto":
                delvto = v
            elif x.lower().startswith(".param"):
                params[k] = v
    if delvto is None:
        raise VarianceError(f"the kit's subckt {model} has no delvto")
    return delvto, params


_TOKEN = re.compile(r"[A-Za-z_]\w*|\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?")


def evaluate(expr: str, values: dict[str, float], params: dict[str, str], depth: int = 0) -> float:
    """A kit expression with +, -, *, /, **, parentheses, sqrt and AGAUSS(0,1.0,1): names in
    values take those values, local params are expanded, every other name is 0 (the corner and
    Monte Carlo shifts, left out)."""
    if depth > 8:
        raise VarianceError("parameter expansion too deep")
    expr = re.sub(r"AGAUSS\s*\(\s*0\s*,\s*1(?:\.0)?\s*,\s*1\s*\)", "(__draw__)", expr, flags=re.IGNORECASE)

    def token(mt: re.Match) -> str:
        n = mt.group(0)
        if not (n[0].isalpha() or n[0] == "_"):
            return n                      # a number, exponent included
        if n == "sqrt":
            return n
        if n in values:
            return repr(values[n])
        if n in params:
            return "(" + repr(evaluate(params[n], values, params, depth + 1)) + ")"
        return "0.0"

    py = _TOKEN.sub(token, expr)
    if re.search(r"[^0-9eE.+\-*/() sqrt]", py.replace("sqrt", "")):
        raise VarianceError(f"unexpected text in the kit's expression: {expr}")
    return float(eval(py, {"__builtins__": {}}, {"sqrt": math.sqrt}))


class Kit:
    """Threshold sigma of a kit device, as the kit's own subcircuit draws it."""

    def __init__(self, global_text: str, fet_text: str):
        self.mm = matching_constants(global_text)
        self.fet = fet_text
        self._delvto: dict[str, tuple[str, dict[str, str]]] = {}

    @classmethod
    def load(cls) -> "Kit":
        d = kit_dir()
        with open(os.path.join(d, KIT_GLOBAL)) as fg, open(os.path.join(d, KIT_FET)) as ff:
            return cls(fg.read(), ff.read())

    def constant(self, model: str) -> float:
        if model not in self.mm:
            raise VarianceError(f"the kit gives no sw_mm_vth0_{model}")
        return self.mm[model]

    def sigma_vt(self, dev: Device) -> float:
        """One sigma of delvto (V) at the device's size: the expression with the draw at 1 less
        the same at 0."""
        if dev.model not in self._delvto:
            self._delvto[dev.model] = model_delvto(self.fet, dev.model)
        expr, params = self._delvto[dev.model]
        if f"sw_mm_vth0_{dev.model}" not in expr and not any(
                f"sw_mm_vth0_{dev.model}" in v for v in params.values()):
            raise VarianceError(f"{dev.model}'s delvto draws no sw_mm_vth0_{dev.model}")
        base = {"l": dev.l, "w": dev.w, "mult": dev.mult, "nf": 1.0,
                "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0,
                f"sw_mm_vth0_{dev.model}": self.constant(dev.model)}
        hi = evaluate(expr, dict(base, __draw__=1.0), params)
        lo = evaluate(expr, dict(base, __draw__=0.0), params)
        return abs(hi - lo)


# ------------------------------------------------------------------------------ the deck's netlists

def offset_netlist(text: str, subckt: str, offsets: dict[str, str]) -> str:
    """The netlist text with a DC source in series with the gate of each device named in offsets
    (device -> deck parameter) inside subckt: the source raises the gate of a pfet and lowers
    that of an nfet by the parameter, so a positive value weakens either (|Vt| up)."""
    out, inside = [], False
    done = set()
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1:2] == [subckt.lower()]:
            inside = True
        elif low.startswith(".ends"):
            inside = False
        tok = line.split()
        if inside and tok and tok[0] in offsets:
            if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
                raise VarianceError(f"{tok[0]}: a continued device line; write it on one line")
            name, gate, model = tok[0], tok[2], tok[5]
            sign = "" if "pfet" in model else "-"
            tok[2] = f"g_{name}"
            out.append(" ".join(tok))
            out.append(f"V{name}_dvt g_{name} {gate} {{{sign}{offsets[name]}}}")
            done.add(name)
        else:
            out.append(line)
        i += 1
    missing = set(offsets) - done
    if missing:
        raise VarianceError(f"no device {sorted(missing)} in subckt {subckt}")
    return "\n".join(out) + "\n"


def comb_devices(devs: list[Device]) -> tuple[Device, Device]:
    """The combiner's switch on phase A3 and the current unit under it."""
    sw = [d for d in devs if d.gate.upper() == "A3"]
    if len(sw) != 1:
        raise VarianceError(f"{len(sw)} combiner devices on A3, not one switch")
    unit = [d for d in devs if d.drain == sw[0].source]
    if len(unit) != 1:
        raise VarianceError(f"{len(unit)} devices under the A3 switch, not one unit")
    return sw[0], unit[0]


def write_netlists(out: str, ring_text: str, comb_text: str, ext_ring: str | None = None,
                   ext_comb: str | None = None) -> None:
    """The deck's ring and combiner with the gate offsets, from the cells or from the extraction."""
    if ext_ring is None:
        devs = parse_devices(ring_text, CELL)
        ident = {k: k for k in ("VBP", "VBN", "IP", "IN", "OP", "ON", "GIP", "GIN", "GEN", "GJP", "GJN", "GENB")}
        nets = roles([ident])
        subckt, text, src = CELL, ring_text, "cells/raplock_ring.spice"
    else:
        devs = parse_devices(ext_ring, "raplock_ring")
        nets = roles(cell_instances(ring_text))
        subckt, text, src = "raplock_ring", ext_ring, "the extracted raplock_ring"
    offsets = {}
    for d in devs:
        g = group_of(d, nets)
        if GROUPS[g][0]:
            offsets[d.name] = GROUPS[g][1]
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "raplock_ring_sens.spice"), "w") as fh:
        fh.write(f"* written by python3 -m raplock.variance from {src}: gate offsets\n")
        fh.write(offset_netlist(text, subckt, offsets))
    ctext = comb_text if ext_comb is None else ext_comb
    sw, unit = comb_devices(parse_devices(ctext, "raplock_comb"))
    with open(os.path.join(out, "raplock_comb_sens.spice"), "w") as fh:
        fh.write("* written by python3 -m raplock.variance: gate offsets on one switch and its unit\n")
        fh.write(offset_netlist(ctext, "raplock_comb", {sw.name: "dv_csw", unit.name: "dv_cu"}))


# ------------------------------------------------------------------------------ the runs' figures

def load(path: str) -> dict[str, np.ndarray]:
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    cols = {}
    for i, n in enumerate(names):
        cols[n.lower().replace("v(", "").replace(")", "").split(".")[-1]] = data[:, i]
    return cols


def ring_period(w: dict[str, np.ndarray], t0: float = T_MEASURE) -> float:
    """Mean period of P0 - N0's rising crossings after t0."""
    x = m.crossings(w["time"], w["p0"] - w["n0"], 0.0, "rise")
    x = x[x >= t0]
    if x.size < 4:
        raise VarianceError(f"{x.size} ring periods after {t0 * 1e9:.0f} ns: the ring does not run")
    return float((x[-1] - x[0]) / (x.size - 1))


def comb_edges(w: dict[str, np.ndarray], t0: float = T_MEASURE) -> np.ndarray:
    """The combiner's output crossings (OUTP - OUTN, both ways) as mean times after P0 - N0's
    rising crossing that starts each whole ring period after t0, in order: one per position."""
    t = w["time"]
    p0 = m.crossings(t, w["p0"] - w["n0"], 0.0, "rise")
    p0 = p0[p0 >= t0]
    x = m.crossings(t, w["outp"] - w["outn"], 0.0, "both")
    rows = []
    for a, b in zip(p0[:-1], p0[1:]):
        e = x[(x >= a) & (x < b)] - a
        rows.append(e)
    counts = {r.size for r in rows}
    if len(rows) < 3 or len(counts) != 1:
        raise VarianceError(f"the combiner gives {sorted(counts)} edges a ring period over {len(rows)} periods")
    return np.mean(np.stack(rows), axis=0)


def comb_metric(disp: np.ndarray) -> float:
    """A combiner device's squared edge error as the spread sees it, from the displacements of the
    combiner's output crossings in one ring period (both directions, in order): CLK's sub-periods
    run between crossings of one direction, so a displaced edge of d moves two of them by +d and
    -d and counts d^2, while a run of edges moved together moves only the two sub-periods at its
    ends. Half the sum of the squared sub-period changes, summed over the two directions: the
    seven A devices give CLK's seven edges what this device gives one direction, and the seven B
    devices what it gives the other, so this is one CLK edge's share from one device's draw."""
    disp = np.asarray(disp, dtype=float)
    if disp.size % 2:
        raise VarianceError(f"{disp.size} combiner crossings a ring period, not an even number")
    total = 0.0
    for k in (0, 1):
        d = disp[k::2]
        total += 0.5 * float(np.sum((np.roll(d, -1) - d) ** 2))
    return total


def sensitivities(d: str) -> dict[str, float]:
    """From a finished run: the nominal period and stage delay, each ring group's period change
    per volt (all cells), and each combiner device's summed squared edge displacement per volt^2."""
    w = {r: load(os.path.join(d, f"sens_{r}.dat")) for r in RUNS}
    t_nom = ring_period(w["nom"])
    out = {"period_s": t_nom, "crossing_delay_s": t_nom / 14.0}
    for g, (inbudget, par) in GROUPS.items():
        if inbudget:
            out[g] = (ring_period(w[par[3:]]) - t_nom) / DV
    e_nom = comb_edges(w["nom"])
    for name, run in (("comb switch", "csw"), ("comb unit", "cu")):
        e = comb_edges(w[run])
        if e.size != e_nom.size:
            raise VarianceError(f"run {run}: {e.size} combiner edges against {e_nom.size}")
        # the ring is the same (the combiner's load moves it by a fraction of a ps): compare the
        # edges against the ring's own period scaled
        scale = ring_period(w[run]) / t_nom
        disp = e - e_nom * scale
        out[name] = comb_metric(disp) / DV ** 2
        out[name + " max_ps_per_mv"] = float(np.max(np.abs(disp)) / DV * 1e12 * 1e-3)
    return out


# ------------------------------------------------------------------------------ the budget

@dataclass
class Row:
    group: str
    devices: list[str]             # the distinct names (a cell's, or the extraction's)
    sigma_vt_mv: list[float]
    s_ps_per_mv: float | None      # a device's delay change per mV of |Vt|, or None: not measured
    var_ps2: float | None          # its share of one crossing's delay variance


def budget(ring: list[tuple[Device, str]], cells: int, comb: list[Device], kit: Kit,
           sens: dict[str, float]) -> list[Row]:
    """Rows of the budget: one crossing's delay variance by group (ring groups from the period
    sensitivity, averaged over the ring's 2 x cells crossings; the combiner from its sub-period
    changes, comb_metric), in ps^2. ring holds every device of the ring with its group."""
    crossings = 2 * cells
    by: dict[str, list[Device]] = {}
    for d, g in ring:
        by.setdefault(g, []).append(d)
    rows = []
    for g, (inbudget, _) in GROUPS.items():
        devs = by.get(g, [])
        if not devs or g == "other":
            continue
        sig = [kit.sigma_vt(d) for d in devs]
        names = sorted(set(d.name for d in devs), key=lambda x: (len(x), x))
        if not inbudget:
            rows.append(Row(g, names, [x * 1e3 for x in sig], None, None))
            continue
        names = [f"{len(devs)} in the ring"] + names
        s = sens[g] / len(devs)                    # period change per volt of one device
        var = float(np.sum([(s * x) ** 2 for x in sig])) / crossings * 1e24
        rows.append(Row(g, names, [x * 1e3 for x in sig], s * 1e12 * 1e-3, var))
    sw, unit = comb_devices(comb)
    for name, dev in (("comb switch", sw), ("comb unit", unit)):
        sv = kit.sigma_vt(dev)
        # every switch (unit) of the fourteen alike, seven on each direction: one CLK edge's
        # share is one device's metric (seven devices' metrics over seven edges, both directions)
        var = sens[name] * sv ** 2 * 1e24
        rows.append(Row(name, [f"{dev.name} (one of 14)"], [sv * 1e3],
                        sens[name + " max_ps_per_mv"], var))
    return rows


def report(rows: list[Row], sens: dict[str, float]) -> str:
    total = sum(r.var_ps2 for r in rows if r.var_ps2 is not None)
    ring_total = sum(r.var_ps2 for r in rows if r.var_ps2 is not None and not r.group.startswith("comb"))
    lines = ["| group | devices | sigma Vt (mV) | delay per mV of one device (ps) "
             "| variance (ps^2) | share of the total | share of the ring cell |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        sig = ", ".join(f"{x:.2f}" for x in sorted(set(round(v, 2) for v in r.sigma_vt_mv)))
        shown = r.devices if len(r.devices) <= 5 else r.devices[:4] + ["..."]
        if r.var_ps2 is None:
            lines.append(f"| {r.group} | {', '.join(shown)} | {sig} | not measured | - | - | - |")
            continue
        ring_share = "-" if r.group.startswith("comb") else f"{100 * r.var_ps2 / ring_total:.1f}%"
        lines.append(f"| {r.group} | {', '.join(shown)} | {sig} | {r.s_ps_per_mv:.3f} | "
                     f"{r.var_ps2:.3g} | {100 * r.var_ps2 / total:.1f}% | {ring_share} |")
    d = sens["crossing_delay_s"] * 1e12
    lines += [
        "",
        f"ring period {sens['period_s'] * 1e9:.3f} ns, one crossing's delay {d:.1f} ps (a fourteenth)",
        f"one crossing's delay sigma, ring cell alone: {math.sqrt(ring_total):.2f} ps "
        f"({100 * math.sqrt(ring_total) / d:.2f}% of the delay)",
        f"one CLK edge's sigma, ring cell and combiner: {math.sqrt(total):.2f} ps",
        f"a cell's mean delay sigma (both crossings, independent): {math.sqrt(ring_total / 2):.2f} ps",
    ]
    return "\n".join(lines)


def deck_steps(text: str) -> dict[str, float]:
    """The non-zero threshold steps that the deck sets with alterparam, by parameter."""
    steps = {}
    for k, v in re.findall(r"^\s*alterparam\s+(dv_\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        if float(v) != 0.0:
            steps[k] = float(v)
    return steps


def check_deck(text: str) -> None:
    """Every run of the deck steps its group by DV, and every group and combiner device has a run."""
    steps = deck_steps(text)
    wanted = {GROUPS[g][1] for g in GROUPS if GROUPS[g][0]} | {"dv_csw", "dv_cu"}
    if set(steps) != wanted:
        raise VarianceError(f"the deck steps {sorted(steps)}, not {sorted(wanted)}")
    bad = {k: v for k, v in steps.items() if abs(v - DV) > 1e-12}
    if bad:
        raise VarianceError(f"the deck steps {bad}, not {DV} V as raplock.variance reads them")


def deck_in(text: str, work: str) -> str:
    """The deck's text with its build/variance paths (netlists read, records written) moved to
    work, a folder relative to the root."""
    work = work.rstrip("/")
    if work == "build/variance":
        return text
    moved = re.sub(r"\bbuild/variance/", work + "/", text)
    if "build/variance/" in moved or moved == text:
        raise VarianceError(f"the deck's paths could not be moved to {work}")
    return moved


def run_deck(ring_text: str, comb_text: str, ext_ring: str | None, ext_comb: str | None,
             out: str = OUT) -> None:
    """Writes the deck's netlists into out (build/variance by default) and runs the deck from the
    root, its copy in out when out is another folder."""
    write_netlists(out, ring_text, comb_text, ext_ring, ext_comb)
    if shutil.which("ngspice") is None:
        raise VarianceError("ngspice is not on the path")
    for r in RUNS:
        f = os.path.join(out, f"sens_{r}.dat")
        if os.path.exists(f):
            os.remove(f)
    deck = DECK
    if os.path.abspath(out) != os.path.abspath(OUT):
        with open(DECK) as fh:
            text = deck_in(fh.read(), os.path.relpath(out, ROOT))
        deck = os.path.join(out, "ring_sens.sp")
        with open(deck, "w") as fh:
            fh.write(text)
    log = os.path.join(out, "ring_sens.log")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", os.path.relpath(deck, ROOT)], cwd=ROOT,
                           stdout=fh, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        raise VarianceError(f"ngspice exited {p.returncode}; see {log}")
    with open(log) as fh:
        text = fh.read()
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise VarianceError(f"ngspice reported an error; see {log}")


def keep_run(dest: str, ring_text: str, sim_ring: str, sim_comb: str, out: str = OUT) -> None:
    """The run's records and the netlists it simulated, in one folder for --read."""
    os.makedirs(dest, exist_ok=True)
    for r in RUNS:
        shutil.move(os.path.join(out, f"sens_{r}.dat"), os.path.join(dest, f"sens_{r}.dat"))
    shutil.move(os.path.join(out, "ring_sens.log"), os.path.join(dest, "ring_sens.log"))
    for name, text in (("cells_ring.spice", ring_text), ("ring.spice", sim_ring), ("comb.spice", sim_comb)):
        with open(os.path.join(dest, name), "w") as fh:
            fh.write(text)


def read_run(d: str) -> tuple[list[Row], dict[str, float], str]:
    """The budget of a kept run: its sensitivities and the netlists it simulated."""
    with open(os.path.join(d, "cells_ring.spice")) as f1, open(os.path.join(d, "ring.spice")) as f2, \
            open(os.path.join(d, "comb.spice")) as f3:
        cells_ring, sim_ring, sim_comb = f1.read(), f2.read(), f3.read()
    if re.search(rf"^\.subckt\s+{CELL}\b", sim_ring, re.MULTILINE | re.IGNORECASE):
        ring, cells = schematic_ring(sim_ring)
        label = "schematic (cells/raplock_ring.spice, cells/raplock_comb.spice)"
    else:
        ring, cells = extracted_ring(sim_ring, cells_ring)
        label = "extracted (Magic, capacitance only)"
    sens = sensitivities(d)
    rows = budget(ring, cells, parse_devices(sim_comb, "raplock_comb"), Kit.load(), sens)
    return rows, sens, label


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m raplock.variance", description=__doc__.split("\n")[0])
    ap.add_argument("--extracted", metavar="DIR", help="a folder with Magic's raplock_ring.spice and raplock_comb.spice")
    ap.add_argument("--read", metavar="DIR", help="a kept run's folder")
    ap.add_argument("--comb", metavar="FILE", help="the combiner's cell from FILE, not cells/raplock_comb.spice")
    ap.add_argument("--work", metavar="DIR", help="run in DIR (under the root), not build/variance")
    args = ap.parse_args(argv[1:])
    try:
        with open(DECK) as fh:
            check_deck(fh.read())
        if args.read:
            d = args.read
        else:
            out = os.path.join(ROOT, args.work) if args.work else OUT
            with open(RING) as fr, open(args.comb or COMB) as fc:
                ring_text, comb_text = fr.read(), fc.read()
            ext_ring = ext_comb = None
            if args.extracted:
                with open(os.path.join(args.extracted, "raplock_ring.spice")) as fr, \
                        open(os.path.join(args.extracted, "raplock_comb.spice")) as fc:
                    ext_ring, ext_comb = fr.read(), fc.read()
            run_deck(ring_text, comb_text, ext_ring, ext_comb, out)
            d = os.path.join(out, "extracted" if args.extracted else "schematic")
            keep_run(d, ring_text, ext_ring or ring_text, ext_comb or comb_text, out)
        rows, sens, label = read_run(d)
    except (VarianceError, m.MeasureError, OSError) as e:
        print(f"error: variance: {e}")
        return 1
    print(f"netlists: {label}; run folder {os.path.relpath(d, ROOT)}; tt, 27 C, code 32, DV = {DV * 1e3:g} mV")
    print(report(rows, sens))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
