"""The wake-up timeline of the README and the datasheet (DR-34): one table, the same in both,
counted from EN, whose steps are the sequencer's as the model reads them from rtl/raplock_ctrl.sv
(raplock.model.wake_steps) and whose total is the search's READY cycle plus the wait for the
first REF edge (raplock/search.py counts from that edge)."""

import re
from pathlib import Path

from raplock import model
from raplock import search

ROOT = Path(__file__).resolve().parents[1]
HEAD = "| step | REF cycles | time |"


def table(path: Path) -> list[tuple[str, int, float]]:
    lines = path.read_text().splitlines()
    starts = [i for i, x in enumerate(lines) if x.strip() == HEAD]
    assert len(starts) == 1, f"{path.name}: {len(starts)} timeline tables"
    rows = []
    for x in lines[starts[0] + 2:]:
        if not x.startswith("|"):
            break
        step, cycles, time = [c.strip() for c in x.strip("|").split("|")]
        rows.append((step, int(cycles), float(re.match(r"([\d.]+) us", time).group(1))))
    return rows


def test_readme_and_datasheet_give_one_timeline():
    assert table(ROOT / "README.md") == table(ROOT / "doc" / "datasheet.md")


def test_timeline_is_the_rtls():
    rows = table(ROOT / "doc" / "datasheet.md")
    steps = rows[:-1]
    total = rows[-1]
    assert total[0] == "total"
    rtl = model.rtl_parameters((ROOT / "rtl" / "raplock_ctrl.sv").read_text())
    assert [n for _, n, _ in steps] == [n for _, n in model.wake_steps(rtl)]
    assert total[1] == sum(n for _, n, _ in steps) == 169
    for _, n, us in rows:
        assert abs(us - n * 0.03125) < 0.0051     # rounded to 10 ns
    # the search counts from the first REF edge after EN; EN comes up to one cycle before it
    tl = search.timeline()
    assert steps[0][1] == tl["pd_fall"] + 1
    found = search.search([200e6 + 1e6 * c for c in range(64)])
    assert found.cal_ok and total[1] == found.ready_cycle + 1
