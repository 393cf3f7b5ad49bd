"""Figures of a routed sar_ctrl from the reports that flow/run_flow.sh leaves in its folder."""

import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECK_KEYS = ("cells", "cell_area_um2", "die_area_um2", "unrouted_nets", "antenna_nets")

SLACK = re.compile(r"^[ \t]*(\S+)[ \t]+slack \((MET|VIOLATED)\)[ \t]*$", re.M)
ENDPOINT = re.compile(r"^Endpoint: (\S+)\s*\(([^)]*)\)", re.M)
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$", re.M)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowReportError(ValueError):
    """A report is missing, garbled or belongs to another check or corner."""


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from None


def worst_slack(text, delay, corner):
    """Least slack of an OpenSTA report_checks report of one path delay (max or min) at one corner."""
    first = text.split("\n", 1)[0].split()
    if len(first) != 2 or first[0] != "library" or f"_{corner}_" not in first[1]:
        raise FlowReportError(f"the report does not name a library of the {corner} corner")
    path_types = PATH_TYPE.findall(text)
    if not path_types:
        raise FlowReportError("the report holds no path")
    if set(path_types) != {delay}:
        raise FlowReportError(f"the report holds {', '.join(sorted(set(path_types)))} paths, {delay} expected")
    slacks = []
    for value, state in SLACK.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"slack {value} is not a number") from None
        if not math.isfinite(slack) or (slack < 0) != (state == "VIOLATED"):
            raise FlowReportError(f"slack {value} does not agree with its state {state}")
        slacks.append(slack)
    if len(slacks) != len(path_types):
        raise FlowReportError(f"{len(path_types)} paths but {len(slacks)} slacks")
    return min(slacks)


def drc_violations(text):
    """Violations in a detailed router DRC report, where an empty report means none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0:
        raise FlowReportError("the DRC report is not empty and lists no violation")
    return count


def block_checks(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in CHECK_KEYS:
            raise FlowReportError(f"unexpected line in the checks report: {line!r}")
        try:
            values[words[0]] = float(words[1]) if words[0].endswith("_um2") else int(words[1])
        except ValueError:
            raise FlowReportError(f"{words[0]} = {words[1]} is not a number") from None
    missing = [key for key in CHECK_KEYS if key not in values]
    if missing:
        raise FlowReportError(f"the checks report has no {', '.join(missing)}")
    if values["cells"] <= 0 or values["cell_area_um2"] <= 0:
        raise FlowReportError("the checks report counts no cell")
    return values


def power_parts_w(text, log):
    """Internal, switching, leakage and total power of an OpenSTA report_power table, read with VCD activity."""
    annotated = re.search(r"^Annotated (\d+) pin activities", log, re.M)
    if not annotated or int(annotated.group(1)) == 0:
        raise FlowReportError("the power run annotated no activity from the VCD")
    if "Power (Watts)" not in text:
        raise FlowReportError("the power report gives no unit")
    row = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text, re.M)
    if not row:
        raise FlowReportError("the power report has no total")
    internal, switching, leakage, total = (float(value) for value in row.groups())
    if total <= 0 or leakage <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.01):
        raise FlowReportError("the power total is not the sum of its parts")
    return internal, switching, leakage, total


def total_power_w(text, log):
    """Total power of an OpenSTA report_power table, read with VCD activity."""
    return power_parts_w(text, log)[3]


def corner_power_w(text, log, corner):
    """Total power of a report that names a library of the given corner on its first line."""
    first = text.split("\n", 1)[0].split()
    if len(first) != 2 or first[0] != "library" or f"_{corner}_" not in first[1]:
        raise FlowReportError(f"the power report does not name a library of the {corner} corner")
    return total_power_w(text, log)


# CLOCK DOMAINS
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+|[\w\[\]]+)\s*=\s*(\\\S+|[\w\[\]]+)\s*;", re.M)
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "GCLK")


def is_flip_flop(cell):
    return cell.startswith(("sg13g2_df", "sg13g2_sdf"))


def is_clock_gate(cell):
    return cell.startswith(("sg13g2_lgcp", "sg13g2_slgcp"))


def is_clock_buffer(cell):
    return cell.startswith(("sg13g2_buf_", "sg13g2_inv_"))


def domain_name(instance):
    return re.sub(r"[\W_]+", "_", instance.removesuffix("_latch_and")).strip("_")


def clock_domains(netlist, clock="clk"):
    """Flip-flops of each clock domain of a routed netlist: the free clock and each clock gate's output."""
    if not re.search(r"^\s*module\s+\w+", netlist, re.M) or not re.search(r"^\s*endmodule\b", netlist, re.M):
        raise FlowReportError("the netlist is not a whole module")
    instances = {}
    drivers = {}
    for cell, name, body in INSTANCE.findall(netlist):
        name = name.lstrip("\\")
        pins = {pin: net.strip() for pin, net in PIN.findall(body)}
        instances[name] = (cell, pins)
        for pin in OUTPUT_PINS:
            if pin in pins:
                drivers[pins[pin]] = name
    for target, source in ASSIGN.findall(netlist):
        drivers[target] = ("assign", source)
    gates = sorted(name for name, (cell, _) in instances.items() if is_clock_gate(cell))
    counts = {clock: 0, **{domain_name(gate): 0 for gate in gates}}

    def root(net, path):
        for _ in range(100):
            if net == clock and net not in drivers:
                return clock
            driver = drivers.get(net)
            if isinstance(driver, tuple):
                net = driver[1]
                continue
            if driver is None:
                raise FlowReportError(f"{path} is clocked from {net}, which nothing drives")
            cell, pins = instances[driver]
            if is_clock_gate(cell):
                return domain_name(driver)
            if not is_clock_buffer(cell) or "A" not in pins:
                raise FlowReportError(f"{path} is clocked through {driver} ({cell}), neither a buffer nor a clock gate")
            net = pins["A"]
        raise FlowReportError(f"the clock of {path} loops")

    flops = 0
    for name, (cell, pins) in instances.items():
        if not is_flip_flop(cell):
            continue
        if "CLK" not in pins:
            raise FlowReportError(f"flip-flop {name} has no clock pin")
        counts[root(pins["CLK"], name)] += 1
        flops += 1
    for gate in gates:
        clock_pin = instances[gate][1].get("CLK")
        if clock_pin is None:
            raise FlowReportError(f"clock gate {gate} has no clock pin")
        root(clock_pin, gate)
    if flops == 0:
        raise FlowReportError("the netlist holds no flip-flop")
    return counts, [domain_name(gate) for gate in gates]


def gate_slacks(text, delay, corner, gates):
    """Worst slack over the clock-gating checks of a report that must hold one path to every gate."""
    slack = worst_slack(text, delay, corner)
    endpoints = ENDPOINT.findall(text)
    if any("clock gating-check" not in kind for _, kind in endpoints):
        raise FlowReportError("the clock-gating report holds a path that is not a clock-gating check")
    found = sorted(domain_name(name) for name, _ in endpoints)
    if found != sorted(gates):
        raise FlowReportError(f"the clock-gating report covers {', '.join(found) or 'no gate'}, not every gate")
    return slack


def figures(folder):
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(read(os.path.join(folder, f"timing_{corner}.setup")), "max", corner)
        result[f"hold_slack_{corner}_ns"] = worst_slack(read(os.path.join(folder, f"timing_{corner}.hold")), "min", corner)

    checks = block_checks(read(os.path.join(folder, "checks.rpt")))
    drc = drc_violations(read(os.path.join(folder, "route_drc.rpt")))
    result["violations"] = drc + checks["antenna_nets"] + checks["unrouted_nets"]
    result["routing_drc"] = drc
    result["antenna_nets"] = checks["antenna_nets"]
    result["unrouted_nets"] = checks["unrouted_nets"]
    result["cells"] = checks["cells"]
    result["area_um2"] = checks["cell_area_um2"]
    result["die_area_um2"] = checks["die_area_um2"]

    domains, gates = clock_domains(read(os.path.join(folder, "sar_ctrl_routed.v")))
    for corner in CORNERS:
        for kind, delay in (("setup", "max"), ("hold", "min")):
            text = read(os.path.join(folder, f"timing_{corner}.icg_{kind}"))
            result[f"icg_{kind}_slack_{corner}_ns"] = gate_slacks(text, delay, corner, gates)

    power = total_power_w(read(os.path.join(folder, "power.rpt")), read(os.path.join(folder, "power.log")))
    _, _, leakage, standby = power_parts_w(read(os.path.join(folder, "power_standby.rpt")),
                                           read(os.path.join(folder, "power_standby.log")))
    result["logic_power_uw"] = power * 1e6
    for corner in CORNERS:
        text = read(os.path.join(folder, f"power_{corner}.rpt"))
        result[f"logic_power_{corner}_uw"] = corner_power_w(text, read(os.path.join(folder, f"power_{corner}.log")), corner) * 1e6
    result["flip_flops"] = sum(domains.values())
    result["clock_gates"] = len(gates)
    for domain, count in domains.items():
        result[f"flip_flops_{domain}"] = count
    result["standby_power_uw"] = standby * 1e6
    result["leakage_uw"] = leakage * 1e6
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
