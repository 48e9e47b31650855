"""Tests of raplock.flow on hand-written flow outputs with known answers."""

import os
import shutil

import pytest

from raplock import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


# timing

def test_worst_slacks_known_answer():
    setup, hold = flow.worst_slacks(flow.read_slacks(case("flow_timing.log")))
    assert setup == pytest.approx(0.412)
    assert hold == pytest.approx(0.087)


def test_worst_slack_taken_from_either_corner_in_either_order():
    lines = case("flow_timing.log").splitlines()
    swapped = [line.replace(" slow ", " tmp ").replace(" fast ", " slow ").replace(" tmp ", " fast ")
               for line in lines]
    for text in ("\n".join(lines), "\n".join(reversed(lines)), "\n".join(swapped)):
        assert flow.worst_slacks(flow.read_slacks(text)) == pytest.approx((0.412, 0.087))


def test_negative_slack_kept_with_its_sign():
    text = case("flow_timing.log").replace("fast setup cnt_low _377_/D 1.8830",
                                           "fast setup cnt_low _377_/D -0.2500")
    setup, _ = flow.worst_slacks(flow.read_slacks(text))
    assert setup == pytest.approx(-0.25)


@pytest.mark.parametrize("drop", ["slack fast", "slack slow setup ref", "setup cnt_", "hold"])
def test_missing_corner_clock_or_check_fails(drop):
    text = "\n".join(line for line in case("flow_timing.log").splitlines() if drop not in line)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.read_slacks(text))


@pytest.mark.parametrize("line", ["slack slow setup ref _1_/D INF",
                                  "slack slow setup ref _1_/D nan",
                                  "slack slow setup ref 0.5",
                                  "slack typical setup ref _1_/D 0.5"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case("flow_timing.log") + line + "\n")


# route

def test_route_violations_known_answer():
    assert flow.route_violations(case("flow_route.json")) == 3


@pytest.mark.parametrize("text", ["{}", "{\"detailedroute__route__drc_errors\": -1}",
                                  "{\"detailedroute__route__drc_errors\": \"N/A\"}", "{not json"])
def test_route_violations_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# routed netlist

def test_flops_and_one_gate_with_oeq_pass():
    assert flow.unregistered(flow.read_netlist(case("flow_routed_good.v"))) == []


def test_decoded_and_tied_outputs_are_listed():
    offenders = flow.unregistered(flow.read_netlist(case("flow_routed_bad.v")))
    assert sorted(o.split()[0] for o in offenders) == ["inj_en", "oe", "pd", "trim[2]"]
    assert any("and3b_1" in o and o.startswith("pd ") for o in offenders)


def test_missing_output_fails():
    text = case("flow_routed_good.v").replace(" output pre;\n", "")
    with pytest.raises(flow.FlowError):
        flow.unregistered(flow.read_netlist(text))


def test_undriven_output_fails():
    text = case("flow_routed_good.v").replace(".Q(pre)", ".Q(pre_q)")
    with pytest.raises(flow.FlowError):
        flow.unregistered(flow.read_netlist(text))


def test_garbled_netlist_fails():
    with pytest.raises(flow.FlowError):
        flow.read_netlist("module raplock_ctrl (pd);\n output pd;\n")
    with pytest.raises(flow.FlowError):
        text = case("flow_routed_good.v").replace(" sky130_fd_sc_hd__inv_2 _15_ (.A(oe_q),",
                                                  " sky130_fd_sc_hd__inv_2 (.A(oe_q)) (")
        flow.unregistered(flow.read_netlist(text))


# the whole folder

def flow_folder(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "raplock_ctrl" / "base"
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_route.json"), logs / "5_2_route.json")
    shutil.copy(os.path.join(CASES, "flow_timing.log"), tmp_path / "timing.log")
    shutil.copy(os.path.join(CASES, "flow_routed_bad.v"), tmp_path / "raplock_ctrl_routed.v")
    return tmp_path


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["flow", str(flow_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 0.412\n" in out
    assert "hold_slack_ns = 0.087\n" in out
    assert "route_violations = 3\n" in out
    assert "unregistered_outputs = 4\n" in out


@pytest.mark.parametrize("missing", ["timing.log", "raplock_ctrl_routed.v",
                                     "logs/sky130hd/raplock_ctrl/base/5_2_route.json"])
def test_main_fails_on_missing_input(tmp_path, capsys, missing):
    folder = flow_folder(tmp_path)
    os.remove(folder / missing)
    assert flow.main(["flow", str(folder)]) == 1
    assert " = " not in capsys.readouterr().out
