"""Figures of the stock flow run on raplock_ctrl (flow/run.sh).

    python3 -m raplock.flow DIR

DIR is the flow's work folder: timing.log from flow/timing.tcl, raplock_ctrl_routed.v and the
ORFS logs. Prints setup_slack_ns, hold_slack_ns, route_violations and unregistered_outputs as
"name = number"; a missing or garbled input raises FlowError and exits non-zero.
"""

from __future__ import annotations

import glob
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field

CORNERS = ("slow", "fast")
REF_CLOCK = "ref"
CNT_CLOCKS = ("cnt_high", "cnt_low")
DRC_METRIC = "detailedroute__route__drc_errors"

# outputs into the analog blocks (DR-16) and the one input allowed beside a flop
ANALOG_CONTROLS = ("pd", "pre", "inj_en", "oe") + tuple(f"trim[{bit}]" for bit in range(6))
GATE_INPUT = "oeq"

CELL_PREFIX = "sky130_fd_sc_hd__"
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB", "KAPWR"}
FLOP = re.compile(r"s?e?df")
PASS_THROUGH = ("buf", "inv", "clkbuf", "clkinv", "clkdlybuf", "dlygate", "dlymetal")


class FlowError(Exception):
    pass


# timing

@dataclass
class Slack:
    corner: str
    check: str
    clock: str
    endpoint: str
    value: float


def read_slacks(text: str) -> list[Slack]:
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("slack "):
            continue
        words = line.split()
        if len(words) != 6:
            raise FlowError(f"timing line {number}: expected 6 fields: {line!r}")
        _, corner, check, clock, endpoint, value = words
        if corner not in CORNERS or check not in ("setup", "hold"):
            raise FlowError(f"timing line {number}: unknown corner or check: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"timing line {number}: slack is not a number: {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"timing line {number}: slack is not finite: {line!r}")
        rows.append(Slack(corner, check, clock, endpoint, slack))
    return rows


def worst_slacks(rows: list[Slack]) -> tuple[float, float]:
    """Worst setup and hold slack over both corners and every clock.

    Every corner must time setup into REF and into CNT, and hold somewhere, so that an SDC or
    a flow that constrains nothing cannot pass.
    """
    for corner in CORNERS:
        setup_clocks = {r.clock for r in rows if r.corner == corner and r.check == "setup"}
        if REF_CLOCK not in setup_clocks:
            raise FlowError(f"{corner}: no setup path into clock {REF_CLOCK}")
        if not setup_clocks & set(CNT_CLOCKS):
            raise FlowError(f"{corner}: no setup path into {' or '.join(CNT_CLOCKS)}")
        if not any(r.corner == corner and r.check == "hold" for r in rows):
            raise FlowError(f"{corner}: no hold path")
    setup = min(r.value for r in rows if r.check == "setup")
    hold = min(r.value for r in rows if r.check == "hold")
    return setup, hold


def route_violations(text: str) -> int:
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as e:
        raise FlowError(f"route metrics: {e}") from None
    if DRC_METRIC not in metrics:
        raise FlowError(f"route metrics: no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: {DRC_METRIC} is {count!r}")
    return count


# routed netlist

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str] = field(default_factory=dict)

    @property
    def base(self) -> str:
        cell = self.cell.removeprefix(CELL_PREFIX)
        return re.sub(r"_\d+$", "", cell)

    def outputs(self) -> dict[str, str]:
        return {p: n for p, n in self.pins.items() if p in OUTPUT_PINS}

    def inputs(self) -> dict[str, str]:
        return {p: n for p, n in self.pins.items()
                if p not in OUTPUT_PINS and p not in POWER_PINS}


@dataclass
class Netlist:
    inputs: set[str]
    outputs: set[str]
    instances: list[Instance]
    assigns: dict[str, str]


def _net(text: str) -> str:
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].strip()
    return text


def _ports(declaration: str) -> list[str]:
    match = re.match(r"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$", declaration, re.S)
    if not match:
        raise FlowError(f"netlist: unread declaration {declaration[:60]!r}")
    _, high, low, names = match.groups()
    names = [_net(n) for n in names.split(",")]
    if high is None:
        return names
    high, low = int(high), int(low)
    step = 1 if high >= low else -1
    return [f"{n}[{bit}]" for n in names for bit in range(low, high + step, step)]


def read_netlist(text: str) -> Netlist:
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(r"\bmodule\s+\S+\s*\(.*?\)\s*;(.*)\bendmodule\b", text, re.S)
    if not match:
        raise FlowError("netlist: no module")
    inputs, outputs, instances, assigns = set(), set(), [], {}
    for statement in match.group(1).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword == "input":
            inputs.update(_ports(statement))
        elif keyword == "output":
            outputs.update(_ports(statement))
        elif keyword in ("wire", "inout"):
            continue
        elif keyword == "assign":
            found = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", statement, re.S)
            if not found:
                raise FlowError(f"netlist: unread assign {statement[:60]!r}")
            assigns[_net(found.group(1))] = _net(found.group(2))
        else:
            found = re.match(r"(\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", statement, re.S)
            if not found:
                raise FlowError(f"netlist: unread statement {statement[:60]!r}")
            cell, name, body = found.groups()
            connection = r"\.(\w+)\s*\(([^()]*)\)"
            if re.sub(connection, "", body).replace(",", "").strip():
                raise FlowError(f"netlist: unread connections of {name}")
            pins = {}
            for pin, net in re.findall(connection, body):
                if net.strip():
                    pins[pin] = _net(net)
            instances.append(Instance(cell, _net(name), pins))
    return Netlist(inputs, outputs, instances, assigns)


def _is_flop(instance: Instance) -> bool:
    return FLOP.match(instance.base) is not None


def _is_pass_through(instance: Instance) -> bool:
    return instance.base.startswith(PASS_THROUGH) and len(instance.inputs()) == 1


class _Drivers:
    def __init__(self, netlist: Netlist):
        self.netlist = netlist
        self.by_net: dict[str, tuple[Instance, str]] = {}
        for instance in netlist.instances:
            for pin, net in instance.outputs().items():
                if net in self.by_net:
                    raise FlowError(f"netlist: net {net} has two drivers")
                self.by_net[net] = (instance, pin)

    def source(self, net: str) -> tuple[str, Instance | None, str]:
        """Follow assigns, buffers and inverters back from a net.

        Returns the kind ("cell", "port" or "constant"), the first driver that is neither a
        buffer nor an inverter, and the net reached.
        """
        seen = set()
        while True:
            if net in seen:
                raise FlowError(f"netlist: loop through {net}")
            seen.add(net)
            if net in self.netlist.assigns:
                net = self.netlist.assigns[net]
                continue
            if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+|\d+", net):
                return "constant", None, net
            if net in self.by_net:
                instance, _ = self.by_net[net]
                if _is_pass_through(instance):
                    net = next(iter(instance.inputs().values()))
                    continue
                return "cell", instance, net
            if net in self.netlist.inputs:
                return "port", None, net
            raise FlowError(f"netlist: net {net} has no driver")


def unregistered(netlist: Netlist, outputs=ANALOG_CONTROLS, gate_input=GATE_INPUT) -> list[str]:
    """Outputs whose driver is neither a flop nor one gate fed by one flop and gate_input.

    Buffers and inverters that the flow adds are looked through. Each entry names the output
    and its driver.
    """
    drivers = _Drivers(netlist)
    offenders = []
    for output in outputs:
        if output not in netlist.outputs:
            raise FlowError(f"netlist: no output {output}")
        kind, instance, net = drivers.source(output)
        if kind != "cell":
            offenders.append(f"{output} from {kind} {net}")
            continue
        if _is_flop(instance):
            continue
        sources = []
        for net in instance.inputs().values():
            input_kind, driver, start = drivers.source(net)
            if input_kind == "cell" and _is_flop(driver):
                sources.append("flop")
            elif input_kind == "port" and start == gate_input:
                sources.append(gate_input)
            else:
                sources.append("other")
        if sorted(sources) != sorted(["flop", gate_input]):
            offenders.append(f"{output} from {instance.cell} {instance.name} "
                             f"(inputs: {', '.join(sources)})")
    return offenders


# figures

def figures(folder: str) -> tuple[dict[str, float], list[str]]:
    timing = os.path.join(folder, "timing.log")
    netlist_path = os.path.join(folder, "raplock_ctrl_routed.v")
    metrics = glob.glob(os.path.join(folder, "logs", "*", "*", "*", "5_2_route.json"))
    for path in (timing, netlist_path):
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")
    if len(metrics) != 1:
        raise FlowError(f"expected one 5_2_route.json under {folder}/logs, found {len(metrics)}")

    with open(timing) as fh:
        setup, hold = worst_slacks(read_slacks(fh.read()))
    with open(metrics[0]) as fh:
        violations = route_violations(fh.read())
    with open(netlist_path) as fh:
        offenders = unregistered(read_netlist(fh.read()))
    values = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        "unregistered_outputs": len(offenders),
    }
    return values, offenders


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__)
        return 2
    try:
        values, offenders = figures(argv[1])
    except (FlowError, OSError) as e:
        print(f"error: {e}")
        return 1
    for offender in offenders:
        print(f"note: unregistered output {offender}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
