import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from logic.enable_delays import ENABLES, ReportError, figures, include_text, parse_report, read_report, read_route

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "enable_delay.sp"

NOMINAL = {"slow": 1.4, "typical": 0.9, "fast": 0.6}


def report_lines(arrivals=None, slacks=None, electrical=None, power=None):
    """A complete report: every derated arrival 5% off nominal, unless arrivals gives a line's value."""
    arrivals = arrivals or {}
    slacks = {("setup", "slow"): 2.5, ("hold", "slow"): 0.3, ("setup", "typical"): 3.3,
              ("hold", "typical"): 0.2, ("setup", "fast"): 3.8, ("hold", "fast"): 0.1, **(slacks or {})}
    electrical = {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0, **(electrical or {})}
    power = {"powerdown": 6.0e-5, "active": 6.0e-4, **(power or {})}

    lines = [f"slack {check} {corner} {value}" for (check, corner), value in slacks.items()]
    lines += [f"electrical {name} {count}" for name, count in electrical.items()]
    for corner in ("slow", "fast"):
        for index in range(ENABLES):
            for edge in ("rise", "fall"):
                for kind, scale in (("late", 1.05), ("early", 0.95)):
                    value = arrivals.get((corner, kind, edge, index), NOMINAL[corner] * scale)
                    lines.append(f"arrival {corner} {kind} {edge} tap_en[{index}] {value:.6f}")
    for corner in ("slow", "typical", "fast"):
        for index in range(ENABLES):
            for edge in ("rise", "fall"):
                value = arrivals.get((corner, "nominal", edge, index), NOMINAL[corner])
                lines.append(f"arrival {corner} nominal {edge} tap_en[{index}] {value:.6f}")
    lines += [f"power {case} typical {value}" for case, value in power.items()]
    return lines


def report(**changes):
    return parse_report("\n".join(report_lines(**changes)) + "\n")


ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


# figures

def test_known_answer():
    result = figures(report(electrical={"max_fanout": 3}, power={"powerdown": 1.2e-6, "active": 6.0e-4}),
                     {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1})
    assert result["violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(2.5)
    assert result["hold_slack_ns"] == pytest.approx(0.1)
    # 1.05 x 1.4 less 0.95 x 1.4 at slow, above the 0.06 ns of fast
    assert result["enable_spread_slow_ns"] == pytest.approx(0.14)
    assert result["enable_spread_fast_ns"] == pytest.approx(0.06)
    assert result["enable_spread_ns"] == pytest.approx(0.14)
    assert result["vddd_powerdown_ua"] == pytest.approx(1.0)
    assert result["vddd_active_ua"] == pytest.approx(500.0)


def test_spread_is_latest_late_less_earliest_early_over_both_edges():
    late_fall = report(arrivals={("fast", "late", "fall", 17): 0.95, ("fast", "early", "rise", 40): 0.50})
    assert figures(late_fall, ROUTE)["enable_spread_fast_ns"] == pytest.approx(0.45)

    # an early arrival that is late, or a late one that is early, moves nothing
    inside = report(arrivals={("fast", "early", "fall", 3): 0.62, ("fast", "late", "rise", 9): 0.58})
    assert figures(inside, ROUTE)["enable_spread_fast_ns"] == pytest.approx(0.06)


@pytest.mark.parametrize("worse, better", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(worse, better):
    result = figures(report(slacks={("setup", worse): -0.2, ("setup", better): 1.0,
                                    ("hold", worse): -0.05, ("hold", better): 0.4},
                            arrivals={(worse, "late", "rise", 63): NOMINAL[worse] + 0.5}), ROUTE)
    assert result["setup_slack_ns"] == pytest.approx(-0.2)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)
    assert result["enable_spread_ns"] == pytest.approx(0.5 + 0.05 * NOMINAL[worse])


def test_typical_slack_is_not_judged():
    result = figures(report(slacks={("setup", "typical"): -1.0, ("hold", "typical"): -1.0}), ROUTE)
    assert result["setup_slack_ns"] == pytest.approx(2.5)
    assert result["hold_slack_ns"] == pytest.approx(0.1)


# include

def model_delays(text, index):
    line = next(line for line in text.splitlines() if line.startswith(f".model en{index}_delay "))
    return [re.findall(r"(\d+\.\d+)n", part) for part in line.split("fall_delay=")]


def test_include_orders_slow_fast_typical_in_the_ternary():
    text = include_text(report(arrivals={("slow", "nominal", "rise", 5): 1.5, ("fast", "nominal", "rise", 5): 0.7,
                                         ("typical", "nominal", "rise", 5): 1.0,
                                         ("slow", "nominal", "fall", 5): 1.3}))
    rise, fall = model_delays(text, 5)
    assert rise == ["1.5000", "0.7000", "1.0000"]
    assert fall == ["1.3000", "0.6000", "0.9000"]
    assert text.startswith("* generated by logic/enable_delays.py")
    assert "aen5_delay tap_en5_d tap_en5_routed en5_delay" in text


def test_include_header_names_the_flow_it_came_from():
    base = include_text(report()).splitlines()
    assert base[0] == "* generated by logic/enable_delays.py from build/flow/sta.rpt of make flow, the routed sequencer of"
    assert base[1].startswith("* logic/flow; do not edit, copy build/flow/enable_delays.spice here")

    diff = include_text(report(), "logic/flow_diff", "build/flow_diff", "flow-diff").splitlines()
    assert diff[0] == ("* generated by logic/enable_delays.py from build/flow_diff/sta.rpt of make flow-diff, "
                       "the routed sequencer of")
    assert diff[1].startswith("* logic/flow_diff; do not edit, copy build/flow_diff/enable_delays.spice here")
    assert diff[2:] == base[2:]


@pytest.mark.parametrize("include, work, target", [("enable_delays.spice", "build/flow", "flow"),
                                                   ("enable_delays_diff.spice", "build/flow_diff", "flow-diff")])
def test_committed_includes_name_their_flow(include, work, target):
    text = (ROOT / "benches" / include).read_text()
    assert text.startswith(f"* generated by logic/enable_delays.py from {work}/sta.rpt of make {target},")
    assert text.count(".model en") == ENABLES


def test_ngspice_applies_the_delay_of_the_supply(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = include_text(report(arrivals={("slow", "nominal", "rise", 0): 1.5, ("slow", "nominal", "fall", 0): 1.2,
                                         ("fast", "nominal", "rise", 0): 0.7, ("fast", "nominal", "fall", 0): 0.5}))
    (tmp_path / "enable_delays.spice").write_text(text)
    shutil.copy(DECK, tmp_path)
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"^(\w+_ns) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(printed) == {"slow_rise_ns", "slow_fall_ns", "fast_rise_ns", "fast_fall_ns"}
    # the bridges and the time step add about 2 ps
    assert float(printed["slow_rise_ns"]) == pytest.approx(1.5015, abs=1e-3)
    assert float(printed["slow_fall_ns"]) == pytest.approx(1.2015, abs=1e-3)
    assert float(printed["fast_rise_ns"]) == pytest.approx(0.7015, abs=1e-3)
    assert float(printed["fast_fall_ns"]) == pytest.approx(0.5015, abs=1e-3)


# missing or garbled input

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_report(tmp_path / "sta.rpt")


def test_truncated_report_fails():
    lines = report_lines()
    with pytest.raises(ReportError, match="missing"):
        parse_report("\n".join(lines[:-40]))


@pytest.mark.parametrize("line", [
    "arrival slow late rise tap_en[5] 1.2x",
    "arrival slow late rise tap_en[64] 1.2",
    "arrival slow late rise bias_en 1.2",
    "arrival slow late rise tap_en[5] nan",
    "slack setup slow",
    "electrical max_fanout -1",
    "Signal 11 received",
])
def test_garbled_line_fails(line):
    with pytest.raises(ReportError):
        parse_report("\n".join(report_lines() + [line]))


def test_repeated_line_fails():
    lines = report_lines()
    with pytest.raises(ReportError, match="twice"):
        parse_report("\n".join(lines + [lines[20]]))


def test_route_metrics_must_hold_both_counts(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(ROUTE))
    assert read_route(path) == ROUTE

    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(ReportError):
        read_route(path)

    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(ReportError):
        read_route(path)

    with pytest.raises(ReportError):
        read_route(tmp_path / "none.json")


def test_command_line_fails_without_report(tmp_path):
    run = subprocess.run(["python3", str(ROOT / "logic" / "enable_delays.py"), "write",
                          "--report", str(tmp_path / "sta.rpt"), "--include", str(tmp_path / "include.spice")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "enable_delays:" in run.stderr
