"""Tests of raplock.pnbalance on a small extracted netlist with known sums."""

from raplock import pnbalance

NETLIST = """* raplock_ring, extracted by Magic
.subckt raplock_ring VDD VSS P0 N0
X0 P0 P6 x0_vnp VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=2.68 as=0.546 ps=2.98 w=0.84 l=0.15
X1 N0 N6 x0_vnn VSS sky130_fd_pr__nfet_01v8 ad=0.40 pd=2.60 as=0.546 ps=2.98 w=0.84 l=0.15
C0 P0 VSS 2e-15
C1 N0 VSS 1.5e-15
C2 P0 N0 0.5f
C3 N0 VDD
+ 0.25e-15
C4 x0_vnp VSS 1e-15
C5 x0_vnn VSS 1.1e-15
.ends raplock_ring
"""


def test_sums_and_pairs(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(NETLIST)
    cap, junction = pnbalance.read(path)
    assert abs(cap["P0"] - 2.5) < 1e-9          # 2 to VSS and 0.5 to N0
    assert abs(cap["N0"] - 2.25) < 1e-9         # 1.5, 0.5 and 0.25 (a continued line)
    assert abs(junction["P0"][0] - 0.42) < 1e-9 and abs(junction["N0"][1] - 2.60) < 1e-9
    rows = {r[0]: r for r in pnbalance.table(path)}
    assert abs(rows["cell 0 out"][5] - 0.25) < 1e-9
    assert abs(rows["cell 0 out"][6] - 0.02) < 1e-9
    assert abs(rows["cell 0 vnp/vnn"][5] + 0.1) < 1e-9
    assert "cell 1 out" not in rows


def test_limit(tmp_path, capsys):
    path = tmp_path / "ring.spice"
    path.write_text(NETLIST)
    assert pnbalance.main([str(path), "--max", "0.5"]) == 0
    assert pnbalance.main([str(path), "--max", "0.2"]) == 1
    assert "largest |P - N| 0.250 fF" in capsys.readouterr().out


def test_values():
    assert abs(pnbalance.value("1.5f") - 1.5e-15) < 1e-27
    assert pnbalance.value("2e-15") == 2e-15
    assert abs(pnbalance.value("3p") - 3e-12) < 1e-24
