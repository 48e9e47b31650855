"""The logic bench (tests/logic/tb_raplock_ctrl.sv) in Icarus: every case must pass, except those
listed in tests/cases/logic_misses.txt, which are reported as misses and fail nothing."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")


def known_misses():
    path = os.path.join(ROOT, "tests", "cases", "logic_misses.txt")
    names = set()
    with open(path) as fh:
        for line in fh:
            line = line.split("#", 1)[0].strip()
            if line:
                names.add(line.split()[0])
    return names


@pytest.fixture(scope="module")
def cases():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the logic bench cannot run")
    os.makedirs(BUILD, exist_ok=True)
    vvp = os.path.join(BUILD, "tb_raplock_ctrl.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp,
                    os.path.join(ROOT, "rtl", "raplock_ctrl.sv"),
                    os.path.join(ROOT, "tests", "logic", "tb_raplock_ctrl.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True,
                         timeout=900).stdout
    with open(os.path.join(BUILD, "tb_raplock_ctrl.log"), "w") as fh:
        fh.write(out)
    res = {}
    for line in out.splitlines():
        mm = re.match(r"CASE (\S+) (PASS|FAIL)(.*)", line)
        if mm:
            res[mm.group(1)] = (mm.group(2), mm.group(3).strip())
    closing = re.search(r"^(\d+) passed, (\d+) failed$", out, re.M)
    assert closing, "the logic bench did not finish (no closing line)"
    assert int(closing.group(1)) + int(closing.group(2)) == len(res) > 0
    return res


def test_logic_cases(cases):
    misses = known_misses()
    failed = {k: v for k, v in cases.items() if v[0] == "FAIL" and k not in misses}
    listed = sorted(k for k, v in cases.items() if v[0] == "FAIL" and k in misses)
    for k in listed:
        print(f"listed miss: {k}: {cases[k][1]}")
    assert not failed, "\n".join(f"{k}: {v[1]}" for k, v in failed.items())


def test_listed_misses_exist(cases):
    # a listed miss names a case that the bench still runs
    assert known_misses() <= set(cases)


def test_review_cases_present(cases):
    for prefix in ("count_within_half_cycle", "count_odd_seen", "dead_stuck_low", "dead_stuck_high",
                   "dead_stop_window_", "refstop_state", "enblip_state", "search_c0_"):
        assert any(k.startswith(prefix) for k in cases), prefix
