"""Tests of raplock.post's codestep figures on synthetic records with known answers."""

import numpy as np
import pytest

from raplock import measure as m
from raplock import post

VDD = 1.8
T_PD, T_STEPS, T_INJ, T_END = 20e-9, (320e-9, 520e-9, 720e-9), 920e-9, 1100e-9
LSB = 2.0                       # MHz of CNT
CNT_MHZ = {31: 224.0, 32: 224.0 + LSB, 0: 224.0 - 31 * LSB, 63: 224.0 + 32 * LSB}
TAU = 4e-9
P_POSITION = (0, 4, 1, 5, 2, 6, 3)     # P0, P2, P4, P6, P1, P3, P5 rise in this order


def ramp(t, t0, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - t0) / 0.2e-9, 0.0, 1.0)


def write_codestep(path, shift_pct, inj_column=True, inj_rises=True):
    t = np.arange(0.0, T_END + 1e-15, 10e-12)
    codes = (31, 32, 0, 63)
    # ring frequency: exponential approach to each hold's value, stopped until PD falls
    f_ring = np.zeros_like(t)
    bounds = (T_PD,) + T_STEPS + (T_INJ, T_END)
    targets = [CNT_MHZ[c] * 1e6 / m.MULT for c in codes]
    targets.append(targets[-1] * (1.0 + shift_pct / 100.0))
    prev = targets[0]
    for k, f in enumerate(targets):
        sel = (t >= bounds[k]) & (t < bounds[k + 1] + 1e-15)
        f_ring[sel] = f + (prev - f) * np.exp(-(t[sel] - bounds[k]) / TAU)
        prev = f
    theta = 0.1 + 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f_ring[1:] + f_ring[:-1]) * np.diff(t))])

    def square(x):
        return VDD * (0.5 + 0.5 * np.clip(30.0 * np.sin(x), -1.0, 1.0))

    cols = {"time": t, "v(pd)": ramp(t, T_PD, VDD, 0.0)}
    if inj_column:
        cols["v(inj_en)"] = ramp(t, T_INJ, 0.0, VDD) if inj_rises else np.zeros_like(t)
    trim = np.full(t.shape, codes[0])
    for k, ts in enumerate(T_STEPS):
        trim[t >= ts] = codes[k + 1]
    for i in range(6):
        bit = ((trim >> i) & 1) * VDD
        cols[f"v(t{i})"] = bit.astype(float)
    for i in range(7):
        cols[f"v(p{i})"] = square(theta - 2 * np.pi * P_POSITION[i] / m.MULT)
    cols["v(cnt)"] = square(m.MULT * theta)
    cols["idac"] = np.full(t.shape, 180e-6)
    with open(path, "w") as fh:
        fh.write(" ".join(cols) + "\n")
        np.savetxt(fh, np.column_stack(list(cols.values())), fmt="%.12e")


@pytest.mark.parametrize("shift_pct", [-0.2, 0.15])
def test_codestep_injection_shift_signed(tmp_path, shift_pct):
    write_codestep(tmp_path / "codestep.dat", shift_pct)
    fig = post.codestep(str(tmp_path))
    assert fig["inj_shift_pct"] == pytest.approx(shift_pct, abs=0.005)
    assert fig["f63"] == pytest.approx(CNT_MHZ[63], rel=1e-4)
    assert fig["span_low_lsb"] == pytest.approx(31.0, abs=0.05)
    assert fig["span_high_lsb"] == pytest.approx(32.0, abs=0.05)
    assert fig["dnl_carry_abs_lsb"] < 0.01
    assert 10.0 < fig["settle_ns"] < 62.5
    assert fig["inj_settle_ns"] < 62.5


def test_codestep_without_injection_edge_fails(tmp_path):
    write_codestep(tmp_path / "codestep.dat", -0.2, inj_rises=False)
    with pytest.raises(m.MeasureError):
        post.codestep(str(tmp_path))


def test_codestep_without_injection_column_fails(tmp_path, capsys):
    write_codestep(tmp_path / "codestep.dat", -0.2, inj_column=False)
    assert post.main(["post", "codestep", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_codestep_missing_record_fails(tmp_path, capsys):
    assert post.main(["post", "codestep", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out
