"""Figures of the routed sequencer, and the whole-circuit include of its enables' arrivals."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ENABLES = 64
CORNERS = ("slow", "typical", "fast")
SIGNOFF_CORNERS = ("slow", "fast")
EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
POWER_CASES = ("powerdown", "active")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# the typical liberty is characterised at 1.2 V
TYPICAL_SUPPLY = 1.2

# numparam picks a corner halfway between the liberty supplies of 1.08, 1.2 and 1.32 V
SLOW_BELOW = 1.14
FAST_ABOVE = 1.26

GENERATOR = "logic/enable_delays.py"


class ReportError(ValueError):
    pass


@dataclass
class StaReport:
    slack: dict = field(default_factory=dict)
    electrical: dict = field(default_factory=dict)
    arrival: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def _count(text, where):
    if not text.isdigit():
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def _enable_index(name, where):
    match = re.fullmatch(r"tap_en\[(\d+)\]", name)
    if not match or int(match.group(1)) >= ENABLES:
        raise ReportError(f"{where}: '{name}' is not a tap enable")
    return int(match.group(1))


def _store(table, key, value, where):
    if key in table:
        raise ReportError(f"{where}: {' '.join(map(str, key))} given twice")
    table[key] = value


def _require(table, keys, what):
    missing = [key for key in keys if key not in table]
    if missing:
        shown = ", ".join(" ".join(map(str, key)) for key in missing[:4])
        raise ReportError(f"{len(missing)} {what} missing from the report, first {shown}")


def parse_report(text):
    report = StaReport()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"line {number}"
        if not words:
            continue
        if words[0] == "slack" and len(words) == 4 and words[1] in CHECKS and words[2] in CORNERS:
            _store(report.slack, (words[1], words[2]), _number(words[3], where), where)
        elif words[0] == "electrical" and len(words) == 3 and words[1] in ELECTRICAL:
            _store(report.electrical, (words[1],), _count(words[2], where), where)
        elif (words[0] == "arrival" and len(words) == 6 and words[1] in CORNERS
              and words[2] in ("late", "early", "nominal") and words[3] in EDGES):
            key = (words[1], words[2], words[3], _enable_index(words[4], where))
            _store(report.arrival, key, _number(words[5], where), where)
        elif words[0] == "power" and len(words) == 4 and words[1] in POWER_CASES and words[2] == "typical":
            _store(report.power, (words[1],), _number(words[3], where), where)
        else:
            raise ReportError(f"{where}: cannot read '{line.strip()}'")

    _require(report.slack, [(check, corner) for check in CHECKS for corner in CORNERS], "slacks")
    _require(report.electrical, [(name,) for name in ELECTRICAL], "electrical counts")
    _require(report.arrival, [(corner, kind, edge, index) for corner in SIGNOFF_CORNERS
                              for kind in ("late", "early") for edge in EDGES for index in range(ENABLES)],
             "derated arrivals")
    _require(report.arrival, [(corner, "nominal", edge, index) for corner in CORNERS
                              for edge in EDGES for index in range(ENABLES)], "nominal arrivals")
    _require(report.power, [(case,) for case in POWER_CASES], "power figures")
    return report


def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read the timing report: {error}") from None
    return parse_report(text)


def read_route(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read the route metrics: {error}") from None
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} is missing or not a count")
        counts[key] = value
    return counts


def enable_spread(report, corner):
    """Latest late arrival less earliest early arrival over every enable and both edges."""
    late = [report.arrival[(corner, "late", edge, index)] for edge in EDGES for index in range(ENABLES)]
    early = [report.arrival[(corner, "early", edge, index)] for edge in EDGES for index in range(ENABLES)]
    return max(late) - min(early)


def figures(report, route):
    spreads = {corner: enable_spread(report, corner) for corner in SIGNOFF_CORNERS}
    electrical = sum(report.electrical.values())
    results = {
        "violations": route["detailedroute__route__drc_errors"]
        + route["detailedroute__antenna__violating__nets"] + electrical,
        "route_drc_errors": route["detailedroute__route__drc_errors"],
        "antenna_violations": route["detailedroute__antenna__violating__nets"],
        "electrical_violations": electrical,
        "setup_slack_ns": min(report.slack[("setup", corner)] for corner in SIGNOFF_CORNERS),
        "hold_slack_ns": min(report.slack[("hold", corner)] for corner in SIGNOFF_CORNERS),
        "enable_spread_ns": max(spreads.values()),
    }
    for corner in CORNERS:
        results[f"setup_slack_{corner}_ns"] = report.slack[("setup", corner)]
        results[f"hold_slack_{corner}_ns"] = report.slack[("hold", corner)]
    for corner in SIGNOFF_CORNERS:
        results[f"enable_spread_{corner}_ns"] = spreads[corner]
    results["vddd_powerdown_ua"] = report.power[("powerdown",)] / TYPICAL_SUPPLY * 1e6
    results["vddd_active_ua"] = report.power[("active",)] / TYPICAL_SUPPLY * 1e6
    return results


def _ternary(report, edge, index):
    slow, typical, fast = (report.arrival[(corner, "nominal", edge, index)] for corner in CORNERS)
    return f"{{vddd < {SLOW_BELOW} ? {slow:.4f}n : vddd > {FAST_ABOVE} ? {fast:.4f}n : {typical:.4f}n}}"


def include_text(report, flow="logic/flow", work="build/flow", target="flow"):
    lines = [
        f"* generated by {GENERATOR} from {work}/sta.rpt of make {target}, the routed sequencer of",
        f"* {flow}; do not edit, copy {work}/enable_delays.spice here after a change of the flow",
        "* each tap enable's routed arrival after the clock edge at clk, without the derate, at the liberty corner",
        "* whose supply matches {vddd}: slow at 1.08 V and 125 C, typical at 1.2 V and 25 C, fast at 1.32 V and -40 C",
    ]
    for index in range(ENABLES):
        lines.append("")
        lines.append(f"aen{index}_delay tap_en{index}_d tap_en{index}_routed en{index}_delay")
        lines.append(f".model en{index}_delay d_buffer rise_delay={_ternary(report, 'rise', index)}"
                     f" fall_delay={_ternary(report, 'fall', index)} input_load=1f")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("action", choices=("figures", "write"))
    parser.add_argument("--report", required=True, help="report of logic/flow/sta.tcl")
    parser.add_argument("--route", help="5_2_route.json of the flow, for figures")
    parser.add_argument("--include", help="the include to write")
    parser.add_argument("--flow", default="logic/flow", help="the flow's configuration folder, for the include's header")
    parser.add_argument("--work", default="build/flow", help="the flow's work folder, for the include's header")
    parser.add_argument("--target", default="flow", help="the make target of the flow, for the include's header")
    options = parser.parse_args(arguments)
    report = read_report(options.report)

    if options.action == "figures":
        if not options.route:
            raise ReportError("figures need --route")
        for name, value in figures(report, read_route(options.route)).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
        return 0

    if not options.include:
        raise ReportError("write needs --include")
    Path(options.include).write_text(include_text(report, options.flow, options.work, options.target))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ReportError as error:
        print(f"enable_delays: {error}", file=sys.stderr)
        sys.exit(1)
