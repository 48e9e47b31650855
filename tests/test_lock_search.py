"""The lock deck's own search (benches/lock.sp), run by ngspice on synthetic rings: the block that
picks the next code is taken from the deck as it stands and fed frequencies f(code)."""

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "lock.sp")
TARGET = 224e6



def decision_block() -> str:
    text = open(DECK).read()
    a = text.index("  * a measured pair that brackets the target")
    b = text.index("  if done eq 0\n    let ts = tb")
    return text[a:b]


def ring(f26, base, carry=0.0):
    """f(code) of a ring whose frequency is proportional to code + base, f26 at code 26, with a
    step of carry (relative) at the MSB."""
    codes = np.arange(64)
    return f26 * (codes + base) / (26 + base) * (1 + carry * (codes >= 32))


def run_search(tmp_path, f):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the deck's search cannot run")
    table = " ".join(f"{x:.9e}" for x in f)
    deck = f"""* search harness
V1 a 0 0
R1 a 0 1k
.control
let ftarget = {TARGET:.9e}
let ring = vector(64)
compose ring values {table}
let fm = vector(64)*0
let nmax = 8
let nw = 0
let trial = 26
let done = 0
while done eq 0
  let fm[trial] = ring[trial]
  let nw = nw + 1
  echo window $&trial
{decision_block()}  if done eq 0
    let trial = next
  end
end
echo pair $&lo
.endc
.end
"""
    path = tmp_path / "search.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    log = out.stdout + out.stderr
    errors = [x for x in log.splitlines() if x.startswith("Error") and "empty netlist" not in x]
    assert not errors, log
    windows = [int(x) for x in re.findall(r"^window (\d+)", log, re.M)]
    pair = re.findall(r"^pair (\d+)", log, re.M)
    assert pair, log
    return windows, int(pair[0])


@pytest.mark.parametrize("f26,base,carry,most", [
    (224.0e6, 92, 0.0, 2),
    (225.0e6, 92, 0.0, 2),
    # a ring with base 92: the deck's one-code step assumed the tt ring's base of 127 from the CI
    # run of 4ceaa24 (notes/lock-bench.md) and 157 now, so this case takes a fourth window; kept
    # as a listed miss
    pytest.param(214.0e6, 92, 0.0, 3, marks=pytest.mark.xfail(
        strict=True, reason="one window more than 3 on a base-92 ring with the deck's base of 157")),
    # the ring the deck assumed until the shielded ring and the 113-unit base (code + 127)
    (214.0e6, 127, 0.0, 3),
    pytest.param(236.0e6, 127, 0.0, 3, marks=pytest.mark.xfail(
        strict=True, reason="one window more than 3 from above on a base-127 ring since the deck "
                            "assumes code + 157 (notes/spread-extracted.md)")),
    (224.5e6, 127, 0.01, 3),
    (214.0e6, 157, 0.0, 3),      # the ring the deck assumes now, from either side
    (236.0e6, 157, 0.0, 3),
    (224.5e6, 157, 0.01, 3),
    (190.0e6, 40, 0.0, 4),       # a steeper ring than the deck assumes
    (200.0e6, 150, 0.0, 4),      # a flatter one
    (260.0e6, 60, 0.0, 4),
    (221.0e6, 92, 0.02, 4),      # a 2% step at the carry
])
def test_search_lands_on_the_bracketing_pair(tmp_path, f26, base, carry, most):
    f = ring(f26, base, carry)
    windows, lo = run_search(tmp_path, f)
    expect = int(np.nonzero((f[:-1] <= TARGET) & (f[1:] > TARGET))[0][0])
    assert lo == expect
    assert lo in windows and lo + 1 in windows
    assert len(windows) <= most
    assert len(set(windows)) == len(windows)


@pytest.mark.parametrize("f26,end", [(150.0e6, 62), (320.0e6, 0)])
def test_search_stops_at_an_end_of_the_range(tmp_path, f26, end):
    windows, lo = run_search(tmp_path, ring(f26, 92))
    assert lo == end
    assert (63 if end == 62 else 0) in windows
    assert len(windows) <= 3
