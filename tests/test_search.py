import os

import numpy as np
import pytest

from raplock import logic_bench, search

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F_REF = search.F_REF


def linear(centre, lsb=0.008):
    """CNT frequency in Hz, 224 MHz at the fractional code centre, lsb of 224 MHz a code."""
    return 224e6 * (1.0 + lsb * (np.arange(search.CODES) - centre))


def exact_counts(centre, step):
    """Every code gives a whole number of half-cycles in a window: 224 + step * (code - centre)."""
    return (224.0 + step * (np.arange(search.CODES) - centre)) / 32.0 * F_REF


# parameters and timeline

def test_parameters_from_rtl():
    p = search.rtl_parameters()
    assert p["TARGET"] == 2 * 7 * p["COUNT"]
    assert p["CAL_TOL"] < p["NB_TOL"]


def test_parameter_missing_fails():
    with pytest.raises(search.SearchError, match="COUNT"):
        search.rtl_parameters(os.path.join(CASES, "ctrl_no_count.sv"))


def test_parameter_file_missing_fails():
    with pytest.raises(OSError):
        search.rtl_parameters(os.path.join(CASES, "no_such_ctrl.sv"))


def test_timeline():
    p = {"START_WAIT": 8, "SETTLE": 2, "COUNT": 16, "INJ_WAIT": 16, "TARGET": 224,
         "CAL_TOL": 3, "NB_TOL": 8, "SYNC": 2}
    steps = search.timeline(p)
    assert steps["window_starts"] == [8, 28, 48, 68, 88, 108, 128]
    assert steps["count_from"][0] == 10 and steps["count_to"][0] == 26
    assert steps["decide"] == 148 and steps["oe_rise"] == 165
    longer = search.timeline(dict(p, COUNT=32))
    assert longer["decide"] == 148 + 7 * 16


# counts

def test_counts_whole_half_cycles():
    result = search.search(exact_counts(32.0, 3.0), duty=0.43, cnt_phase=0.61)
    expected = [224 + 3 * (code - 32) for code in result.codes]
    assert result.counts == expected


def test_counts_within_one_half_cycle():
    freqs = linear(21.37)
    for duty in (0.4, 0.5, 0.6):
        for phase in (0.05, 0.37, 0.81):
            result = search.search(freqs, duty=duty, cnt_phase=phase)
            for code, count in zip(result.codes, result.counts):
                assert abs(count - 32.0 * freqs[code] / F_REF) <= 1.0


def test_odd_counts_occur():
    result = search.search(exact_counts(32.0, 3.0) + 0.5 / 32.0 * F_REF, duty=0.45,
                           cnt_phase=0.3)
    assert any(count % 2 for count in result.counts)


# search

@pytest.mark.parametrize("centre", [2.3, 17.0, 31.4, 40.3, 61.2])
def test_linear_lands_on_nearest(centre):
    for phase in (0.11, 0.52, 0.93):
        result = search.search(linear(centre), duty=0.5, cnt_phase=phase)
        assert result.code == round(centre)
        assert result.cal_ok
        assert result.ready_cycle == 168


def test_tie_goes_to_lower_code():
    result = search.search(exact_counts(40.5, 4.0), duty=0.5, cnt_phase=0.2)
    assert result.counts[-1] in (222, 226)
    assert result.code == 40
    assert result.cal_ok


def test_nearer_count_wins_either_way():
    below = search.search(exact_counts(40.4, 5.0), cnt_phase=0.2)
    above = search.search(exact_counts(40.6, 5.0), cnt_phase=0.2)
    assert (below.code, above.code) == (40, 41)


def test_dead_cnt_never_lands():
    # every window reads 0, below target, so every bit stays set
    for duty, phase in ((0.5, 0.2), (0.5, 0.7)):
        result = search.search(np.zeros(search.CODES), duty=duty, cnt_phase=phase)
        assert result.counts == [0] * 7
        assert result.code == 63
        assert not result.cal_ok
        assert result.ready_cycle is None


@pytest.mark.parametrize("centre, code", [(-12.0, 0), (80.0, 63)])
def test_beyond_range_fails(centre, code):
    result = search.search(linear(centre), cnt_phase=0.4)
    assert result.code == code
    assert not result.cal_ok
    assert result.ready_cycle is None


def test_carry_step_followed():
    freqs = linear(31.7)
    freqs[32:] += 0.03 * 224e6
    result = search.search(freqs, cnt_phase=0.4)
    errors = np.abs(freqs / F_REF * 32.0 - 224.0)
    assert errors[result.code] <= errors.min() + 1.0


def test_bad_input_fails():
    with pytest.raises(search.SearchError):
        search.search(linear(32.0)[:63])
    bad = linear(32.0)
    bad[5] = np.nan
    with pytest.raises(search.SearchError):
        search.search(bad)
    with pytest.raises(search.SearchError):
        search.search(linear(32.0), duty=0.0)


def test_callable_curve():
    result = search.search(lambda code: 224e6 * (92.0 + code) / (92.0 + 32.0), cnt_phase=0.3)
    assert result.codes == [32, 48, 40, 36, 34, 33, 32]
    assert result.code == 32


# the bench's results

def test_results_read_and_compared():
    results = logic_bench.read_results(os.path.join(CASES, "logic_results_good.txt"), 2)
    linear_ring = search.search(lambda code: 224e6 * (92.0 + code) / (92.0 + 32.0), cnt_phase=0.3)
    dead_ring = search.search(np.zeros(search.CODES), cnt_phase=0.3)
    assert logic_bench.compare(linear_ring, results[0]) == []
    assert logic_bench.compare(dead_ring, results[1]) == []
    assert logic_bench.compare(linear_ring, results[1])
    assert logic_bench.compare(dead_ring, results[0])


def test_results_one_code_off_caught():
    results = logic_bench.read_results(os.path.join(CASES, "logic_results_good.txt"), 2)
    ring = search.search(linear(33.0), cnt_phase=0.3)
    assert any(item.startswith("code") for item in logic_bench.compare(ring, results[0]))


@pytest.mark.parametrize("name", ["logic_results_garbled.txt", "logic_results_cut.txt",
                                  "no_such_results.txt"])
def test_bad_results_fail(name):
    with pytest.raises((logic_bench.BenchError, OSError)):
        logic_bench.read_results(os.path.join(CASES, name), 2)


def test_cases_seeded():
    first = logic_bench.make_cases(count=30)
    again = logic_bench.make_cases(count=30)
    assert all(np.array_equal(a["ratios"], b["ratios"]) for a, b in zip(first, again))
    duties = [c["duty"] for c in first]
    assert 0.4 <= min(duties) and max(duties) <= 0.6
    assert any(not np.any(c["ratios"]) for c in first)


def test_missing_tool_or_failed_step_fails(tmp_path):
    log = str(tmp_path / "step.log")
    with pytest.raises(logic_bench.BenchError, match="not installed"):
        logic_bench.run(["no_such_simulator"], log, timeout=10)
    with pytest.raises(logic_bench.BenchError, match="failed"):
        logic_bench.run(["false"], log, timeout=10)
