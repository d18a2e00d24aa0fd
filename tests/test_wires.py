import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.measure.rawfile import find_vector, read_raw
from model.measure.taps import figures as tap_figures
from model.measure.wires import (WiresError, deck_text, scale_wires, simulate, spice_number,
                                 worse_extreme)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "measure" / "wires.py"
HEADER = CASES / "wires_header.spice"

# wires_ladder.spice: the wire resistors by segment, top and bottom ends apart
END_WIRE = 20.0
SEGMENT_WIRES = {2: 5.0, 8: 10.0}
LADDER = 1500.0
REFL, REFH = 0.15, 0.40


def run_script(tmp_path, netlist, deck, header=HEADER):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run(["python3", str(SCRIPT), str(deck)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def ladder_taps(scale, compensated):
    """Tap levels of the case ladder with its wire scaled, its segments shortened for compensated times the wire."""
    segments = []
    for j in range(1, 16):
        ideal = LADDER * (math.cos(math.pi * (j - 1) / 15) - math.cos(math.pi * j / 15)) / 2
        wire = SEGMENT_WIRES.get(j, 0.0)
        segments.append(ideal - compensated * wire + scale * wire)
    current = (REFH - REFL) / (sum(segments) + 2 * scale * END_WIRE)
    taps = [REFL + current * scale * END_WIRE]
    for segment in segments:
        taps.append(taps[-1] + current * segment)
    return np.array(taps)


# values and scaling

@pytest.mark.parametrize("text, value", [("71.2328", 71.2328), ("1k", 1e3), ("2.5Meg", 2.5e6), ("10m", 0.01),
                                         ("3ohm", 3.0), ("1e3", 1e3), (".5", 0.5)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "{r}", "", "1kx"])
def test_garbled_number_fails(text):
    with pytest.raises(WiresError):
        spice_number(text)


def test_divider_wire_is_scaled_and_kit_resistor_kept():
    scaled, count = scale_wires((CASES / "wires_divider.spice").read_text(), 2.2)
    assert count == 1
    assert "Rw0 top mid 220" in scaled
    assert "X0 mid bottom fixed r=900" in scaled


def test_continued_resistor_is_scaled():
    scaled, count = scale_wires("* wire\nRw5 a\n+ b 1k\nC1 a 0 1f\n", 0.55)
    assert count == 1
    assert "Rw5 a b 550" in scaled
    assert "C1 a 0 1f" in scaled


@pytest.mark.parametrize("scale, mid", [(0.55, 900 / 955), (1.0, 0.9), (2.2, 900 / 1120)])
def test_divider_reads_its_known_answer(tmp_path, scale, mid):
    scaled, _ = scale_wires((CASES / "wires_divider.spice").read_text(), scale)
    (tmp_path / "cells.spice").write_text(scaled)
    raw = simulate(deck_text(CASES / "wires_divider.sp", HEADER, tmp_path / "cells.spice"), tmp_path / "run")
    vectors = read_raw(raw)
    assert find_vector(vectors, "v(mid)", "mid")[0] == pytest.approx(mid, abs=1e-6)


def test_netlist_without_wire_fails():
    with pytest.raises(WiresError, match="no wire resistor"):
        scale_wires((CASES / "wires_none.spice").read_text(), 2.2)


@pytest.mark.parametrize("line", ["Rw0 a b", "Rw0 a b xyz", "Rw0 a b -5", "Rw0 a b 0"])
def test_garbled_resistor_fails(line):
    with pytest.raises(WiresError):
        scale_wires(f"Rw1 a c 5\n{line}\n", 2.2)


def test_scale_must_be_positive():
    with pytest.raises(WiresError):
        scale_wires("Rw0 a b 5\n", 0)


def test_leading_continuation_fails():
    with pytest.raises(WiresError):
        scale_wires("+ a b 5\nRw0 a b 5\n", 2.2)


# the worse extreme

@pytest.mark.parametrize("low, high, worse", [(-70.0, -77.0, "low"), (-77.0, -70.0, "high")])
def test_worse_extreme_is_the_higher_thd_in_either_order(low, high, worse):
    assert worse_extreme({"nominal": -60.0, "low": low, "high": high}) == (worse, -70.0)


# the command on case ladders

@pytest.mark.parametrize("netlist, compensated, worse", [("wires_ladder.spice", 1.0, 2.2),
                                                         ("wires_ladder_long.spice", 2.0, 0.55)])
def test_ladder_figures_match_the_known_taps(tmp_path, netlist, compensated, worse):
    run = run_script(tmp_path, CASES / netlist, CASES / "wires_ladder.sp")
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    assert figures["wires_resistors"] == 4

    expected = {name: tap_figures(ladder_taps(scale, compensated))["taps_thd_dbc"]
                for name, scale in (("wires_low_thd_dbc", 0.55), ("wires_high_thd_dbc", 2.2))}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01)
    assert figures["wires_worst_thd_dbc"] == pytest.approx(max(expected.values()), abs=0.01)
    assert f"worse extreme is {worse}" in run.stdout

    if compensated == 1.0:
        assert figures["wires_thd_dbc"] < -120
        # 1.2 times the wire against 0.45 times it
        assert figures["wires_high_thd_dbc"] - figures["wires_low_thd_dbc"] == pytest.approx(
            20 * math.log10(1.2 / 0.45), abs=0.3)
    else:
        assert figures["wires_thd_dbc"] == pytest.approx(
            tap_figures(ladder_taps(1.0, compensated))["taps_thd_dbc"], abs=0.01)


def test_command_fails_on_netlist_without_wire(tmp_path):
    run = run_script(tmp_path, CASES / "wires_none.spice", CASES / "wires_divider.sp")
    assert run.returncode == 1
    assert "no wire resistor" in run.stderr
    assert " = " not in run.stdout


def test_command_fails_when_simulation_fails(tmp_path):
    # the ladder deck instantiates core, which the divider netlist does not define
    run = run_script(tmp_path, CASES / "wires_divider.spice", CASES / "wires_ladder.sp")
    assert run.returncode == 1
    assert "ngspice failed" in run.stderr


def test_command_fails_without_taps(tmp_path):
    run = run_script(tmp_path, CASES / "wires_divider.spice", CASES / "wires_divider.sp")
    assert run.returncode == 1
    assert "wires:" in run.stderr


def test_command_fails_on_missing_netlist(tmp_path):
    run = run_script(tmp_path, tmp_path / "none.spice", CASES / "wires_ladder.sp")
    assert run.returncode == 1
    assert "wires:" in run.stderr


def test_command_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run(["python3", str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 1
    assert "SIGNOFF_DIR is not set" in run.stderr
