"""The logic bench: rtl/raplock_ctrl.sv in Verilator against raplock.search on seeded random
rings, then the Icarus reset test.

    python3 -m raplock.logic_bench [DIR]    works in DIR (default $SIGNOFF_DIR, else build/logic)

Prints failures, cases and reset_unknowns as "name = number". A missing tool, a failed compile or
a result that cannot be read exits non-zero and prints no figure.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys

import numpy as np

from raplock import search

ROOT = search.ROOT
SEED = 20261223
CASES = 300
RTL = os.path.join(ROOT, "rtl", "raplock_ctrl.sv")
BENCH_CPP = os.path.join(ROOT, "tests", "logic", "logic_bench.cpp")
RESET_TB = os.path.join(ROOT, "tests", "logic", "tb_raplock_reset.sv")
NOMINAL = 7.0


class BenchError(RuntimeError):
    pass


def make_cases(seed: int = SEED, count: int = CASES) -> list[dict]:
    """Rings with a bent frequency curve, a step at the MSB carry and some DNL; every 25th case
    has a dead CNT and every 25th, offset, a curve beyond the trim range."""
    rng = np.random.default_rng(seed)
    codes = np.arange(search.CODES)
    x = codes / (search.CODES - 1)
    cases = []
    for i in range(count):
        duty = rng.uniform(0.40, 0.60)
        phase = rng.uniform(0.0, 1.0)
        en_lead = rng.uniform(0.02, 0.98)
        low_cycles = int(rng.integers(2, 9))
        span = rng.uniform(0.40, 0.60)
        bend = rng.uniform(-0.5, 0.5)
        centre = rng.uniform(-2.0, 65.0)
        if i % 25 == 12:
            centre = rng.uniform(-30.0, -8.0) if rng.random() < 0.5 else rng.uniform(71.0, 93.0)
        lsb = span / (search.CODES - 1)

        def shape(u):
            return u + bend * u * (u - 1.0)

        curve = 1.0 + span * (shape(x) - shape(centre / (search.CODES - 1)))
        curve[search.CODES // 2:] += rng.uniform(-1.0, 1.0) * lsb
        curve += rng.normal(0.0, 0.1 * lsb, search.CODES)
        ratios = NOMINAL * curve
        if i % 25 == 5:
            ratios = np.zeros(search.CODES)
        cases.append({"id": i, "duty": duty, "phase": phase, "en_lead": en_lead,
                      "low_cycles": low_cycles, "ratios": ratios})
    return cases


def write_cases(path: str, cases: list[dict], horizon: int):
    with open(path, "w") as fh:
        fh.write(f"cases {len(cases)} {horizon}\n")
        for c in cases:
            fh.write(f"case {c['id']} {c['duty']!r} {c['phase']!r} {c['en_lead']!r} {c['low_cycles']}\n")
            fh.write(" ".join(repr(float(r)) for r in c["ratios"]) + "\n")


RESULT = re.compile(
    r"result (\d+) code (\d+) cal_ok ([01]) ready (-?[\d.]+) pd_fall (-?[\d.]+) pre (-?[\d.]+) "
    r"oe (-?[\d.]+) down ([01]) trims((?: -?[\d.e+-]+:\d+)+)$")


def read_results(path: str, count: int) -> dict[int, dict]:
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines or lines[-1] != f"end {count}":
        raise BenchError(f"{path}: no closing line for {count} cases")
    results = {}
    for line in lines[:-1]:
        mm = RESULT.match(line)
        if not mm:
            raise BenchError(f"{path}: cannot read {line!r}")
        trims = []
        for item in mm.group(9).split():
            cycle, code = item.rsplit(":", 1)
            trims.append((float(cycle), int(code)))

        def cycle_or_none(text):
            value = float(text)
            return None if value < 0 else value

        results[int(mm.group(1))] = {
            "code": int(mm.group(2)), "cal_ok": mm.group(3) == "1",
            "ready": cycle_or_none(mm.group(4)), "pd_fall": cycle_or_none(mm.group(5)),
            "pre": cycle_or_none(mm.group(6)), "oe": cycle_or_none(mm.group(7)),
            "down": mm.group(8) == "1", "trims": trims,
        }
    if sorted(results) != list(range(count)):
        raise BenchError(f"{path}: {len(results)} results for {count} cases")
    return results


def trim_at(trims: list[tuple[float, int]], cycle: float) -> int | None:
    """TRIM in force just before the REF edge at cycle."""
    value = None
    for when, code in trims:
        if when < cycle:
            value = code
    return value


def compare(expected: search.Result, got: dict) -> list[str]:
    steps = expected.steps
    wanted = {
        "code": expected.code,
        "cal_ok": expected.cal_ok,
        "ready": expected.ready_cycle,
        "pd_fall": steps["pd_fall"],
        "pre": steps["pre_rise"] if expected.cal_ok else None,
        "oe": steps["oe_rise"] if expected.cal_ok else None,
        "down": True,
    }
    wrong = [f"{key} {got[key]} against {value}" for key, value in wanted.items()
             if got[key] != value]
    for w, (start, code) in enumerate(zip(steps["count_from"], expected.codes)):
        seen = trim_at(got["trims"], start)
        if seen != code:
            wrong.append(f"window {w} trim {seen} against {code}")
    return wrong


def run(command: list[str], log: str, timeout: int, cwd: str | None = None) -> str:
    tool = command[0]
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    with open(log, "w") as fh:
        fh.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed ({done.returncode}), see {log}")
    return done.stdout


def verilator_bench(work: str) -> int:
    params = search.rtl_parameters(RTL)
    horizon = search.timeline(params)["oe_rise"] + 24
    cases = make_cases()
    cases_path = os.path.join(work, "logic_cases.txt")
    results_path = os.path.join(work, "logic_results.txt")
    write_cases(cases_path, cases, horizon)

    objects = os.path.join(work, "verilator")
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module",
         "raplock_ctrl", "-Mdir", objects, "-o", "logic_bench", RTL, BENCH_CPP],
        os.path.join(work, "verilator_build.log"), timeout=600)
    binary = os.path.join(objects, "logic_bench")
    run([binary, cases_path, results_path], os.path.join(work, "logic_bench.log"), timeout=600)
    results = read_results(results_path, len(cases))

    failures = 0
    for case in cases:
        expected = search.search(case["ratios"] * search.F_REF, case["duty"], case["phase"],
                                 params)
        wrong = compare(expected, results[case["id"]])
        if wrong:
            failures += 1
            if failures <= 10:
                print(f"case {case['id']}: " + "; ".join(wrong))
    landed = sum(1 for case in cases if results[case["id"]]["cal_ok"])
    print(f"cases = {len(cases)}")
    print(f"cases_landed = {landed}")
    print(f"failures = {failures}")
    return failures


def reset_test(work: str) -> int:
    vvp = os.path.join(work, "tb_raplock_reset.vvp")
    run(["iverilog", "-g2012", "-o", vvp, RTL, RESET_TB],
        os.path.join(work, "iverilog_reset.log"), timeout=120)
    out = run(["vvp", "-n", vvp], os.path.join(work, "tb_raplock_reset.log"), timeout=600)
    found = re.findall(r"^reset_unknowns = (\d+)$", out, re.M)
    steps = re.findall(r"^reset steps (\d+),", out, re.M)
    if len(found) != 1 or not steps or int(steps[0]) == 0:
        raise BenchError("the reset test did not finish")
    print(f"reset_unknowns = {found[0]}")
    return int(found[0])


def main(argv: list[str]) -> int:
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR",
                                                        os.path.join(ROOT, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    try:
        verilator_bench(work)
        reset_test(work)
    except (BenchError, search.SearchError, OSError, subprocess.TimeoutExpired) as exc:
        print(f"logic bench error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
