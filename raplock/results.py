"""The README's table of results from one sign-off run.

    python3 -m raplock.results [build/signoff/raplock/spec/values.csv]

Reads the run's values.csv (row, where, value, unit, netlist) and the limits of the rows in
signoff/raplock.toml and the files it includes, and prints one markdown row per specification row:
its limit and its figure at each corner or mismatch sample, with the netlist the run names.
"""
import csv
import os
import sys
import tomllib


def limits(config: str) -> dict[str, str]:
    """row name -> limit text, from a configuration and its includes"""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    out = {}
    inc = cfg.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        out.update(limits(path))
    for row in cfg.get("spec", []):
        parts = []
        if "min" in row:
            parts.append(f">= {row['min']:g}")
        if "max" in row:
            parts.append(f"<= {row['max']:g}")
        out[row["name"]] = " ".join(parts) + (f" {row['unit']}" if "unit" in row else "")
    return out


def main(path: str, config: str = "signoff/raplock.toml") -> None:
    lim = limits(config)
    rows: dict[str, list[str]] = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            where = r["where"].replace("_sample_", " sample ")
            rows.setdefault(r["row"], []).append(f"{where}: {float(r['value']):.4g}")
    print("| row | limit | figure at each corner (or mismatch sample) |")
    print("|---|---|---|")
    for name, figs in rows.items():
        print(f"| {name} | {lim.get(name, '')} | {'; '.join(figs)} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "raplock", "spec", "values.csv"))
