"""The README's table of results from one sign-off run.

    python3 -m raplock.results [RUN]              RUN defaults to build/signoff/raplock
    python3 -m raplock.results --datasheet [RUN]  one column per corner, the worst margin, the source

Reads the run's spec/values.csv (row, where, value, unit, netlist) and the limits of the rows in
signoff/raplock.toml and the files it includes, and prints one markdown row per specification row:
its limit, its figure at each corner or mismatch sample, and the netlists that the run simulated.

values.csv names every figure of a kind-models run "schematic", also where a [[cell]] layout key
made the run simulate Magic's extraction; the netlist column here is read instead from the cells
file of each run folder (spec/BENCH/WHERE/cells.spice), where an extracted cell is headed
"* NAME, extracted by Magic".
"""
import csv
import glob
import os
import re
import sys
import tomllib

CONFIG = "signoff/raplock.toml"


CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold", "ss_hot"]

# benches whose figures are not a transistor netlist's
SOURCES = {"model": "model", "logic": "logic (Verilator, Icarus)", "flow": "OpenROAD flow"}


def load_rows(config: str) -> dict[str, dict]:
    """row name -> its table (min, max, unit, figure, stretch), from a configuration and its includes"""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    rows: dict[str, dict] = {}
    inc = cfg.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        rows.update(load_rows(path))
    for row in cfg.get("spec", []):
        rows[row["name"]] = row
    return rows


def margin(row: dict, values: list[float]) -> float:
    """The worst distance to the row's limits, in its unit; negative where a value misses."""
    if not values:
        raise ValueError(f"row {row['name']}: no figure")
    worst = []
    if "max" in row:
        worst.append(row["max"] - max(values))
    if "min" in row:
        worst.append(min(values) - row["min"])
    if not worst:
        raise ValueError(f"row {row['name']}: no limit")
    return min(worst)


def load_config(config: str) -> tuple[dict[str, str], dict[str, str]]:
    """row name -> limit text, and row name -> bench, from a configuration and its includes"""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    limits, benches = {}, {}
    inc = cfg.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        lim, ben = load_config(path)
        limits.update(lim)
        benches.update(ben)
    for row in cfg.get("spec", []):
        parts = []
        if "min" in row:
            parts.append(f">= {row['min']:g}")
        if "max" in row:
            parts.append(f"<= {row['max']:g}")
        limits[row["name"]] = " ".join(parts) + (f" {row['unit']}" if "unit" in row else "")
        benches[row["name"]] = row["figure"].split(".", 1)[0]
    return limits, benches


def run_folder(run: str, bench: str, where: str) -> str:
    """The run folder of one bench at one corner or sample; raises if there is none or several."""
    where = where.replace(" ", "_")
    exact = os.path.join(run, "spec", bench, where)
    if os.path.isdir(exact):
        return exact
    found = [d for d in glob.glob(os.path.join(run, "spec", bench, "**", ""), recursive=True)
             if os.path.basename(os.path.dirname(d)) == where]
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} run folders of bench {bench} at {where} under {run}/spec")
    return found[0]


def netlists(folder: str) -> str:
    """'extracted A, B; schematic C' from a run folder's cells file"""
    path = os.path.join(folder, "cells.spice")
    extracted, schematic = [], []
    with open(path) as fh:
        lines = fh.read().splitlines()
    for i, line in enumerate(lines):
        m = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if not m:
            continue
        name = m.group(1)
        head = lines[i - 1] if i > 0 else ""
        (extracted if re.match(rf"\*\s*{re.escape(name)}, extracted", head) else schematic).append(name)
    if not extracted and not schematic:
        raise ValueError(f"{path}: no subcircuit")
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(n.removeprefix("raplock_") for n in extracted))
    if schematic:
        parts.append("schematic " + ", ".join(n.removeprefix("raplock_") for n in schematic))
    return "; ".join(parts)


def main(run: str, config: str = CONFIG) -> None:
    limits, benches = load_config(config)
    rows: dict[str, list[str]] = {}
    kinds: dict[str, set[str]] = {}
    with open(os.path.join(run, "spec", "values.csv"), newline="") as f:
        for r in csv.DictReader(f):
            name = r["row"]
            where = r["where"]
            rows.setdefault(name, []).append(f"{where.replace('_sample_', ' sample ')}: {float(r['value']):.4g}")
            bench = benches[name]
            kinds.setdefault(name, set()).add(SOURCES[bench] if bench in SOURCES
                                              else netlists(run_folder(run, bench, where)))
    print("| row | limit | figure at each corner (or mismatch sample) | netlists |")
    print("|---|---|---|---|")
    for name, figs in rows.items():
        print(f"| {name} | {limits.get(name, '')} | {'; '.join(figs)} | {' / '.join(sorted(kinds[name]))} |")


def datasheet(run: str, config: str = CONFIG) -> None:
    limits, benches = load_config(config)
    table = load_rows(config)
    values: dict[str, dict[str, list[float]]] = {}
    sources: dict[str, set[str]] = {}
    with open(os.path.join(run, "spec", "values.csv"), newline="") as f:
        for r in csv.DictReader(f):
            name, where = r["row"], r["where"]
            corner = where.split(" sample ")[0].split("_sample_")[0]
            values.setdefault(name, {}).setdefault(corner, []).append(float(r["value"]))
            bench = benches[name]
            if bench in SOURCES:
                sources.setdefault(name, set()).add(SOURCES[bench])
            else:
                sources.setdefault(name, set()).add(netlists(run_folder(run, bench, where)))
    print("| row | limit | " + " | ".join(CORNERS) + " | worst margin | source |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, by_corner in values.items():
        cells = []
        for c in CORNERS:
            v = by_corner.get(c, [])
            if len(v) > 1:
                cells.append(f"{len(v)} samples, {min(v):.4g} to {max(v):.4g}")
            elif v:
                cells.append(f"{v[0]:.4g}")
            else:
                cells.append("")
        every = [x for v in by_corner.values() for x in v]
        row = table[name]
        mark = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{mark} | {limits.get(name, '')} | " + " | ".join(cells)
              + f" | {margin(row, every):.4g} {row.get('unit', '')} | {' / '.join(sorted(sources[name]))} |")


if __name__ == "__main__":
    args = sys.argv[1:]
    if args and args[0] == "--datasheet":
        datasheet(args[1] if len(args) > 1 else os.path.join("build", "signoff", "raplock"))
    else:
        main(args[0] if args else os.path.join("build", "signoff", "raplock"))
