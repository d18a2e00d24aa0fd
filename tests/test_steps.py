import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.measure.rawfile import RawFileError
from model.measure.steps import (
    CONDUCTION_V,
    StepsError,
    break_gaps,
    clock_edges,
    comb_thd,
    differential,
    figures,
    first_period,
    halves_ratio,
    step_delays,
    step_means,
    turn_on_delays,
)

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1 / 60e6
RAMP = 100e-12
LATTICE = 5e-12
SHIFTS = (0, 3, 5, 8)
VDD = 1.2
STEPS = 30

# no switch conducts before edge 2, the hold on state 0 ends at edge 5, the first period closes at
# edge 35 and the ring runs on to the end of the record
ENABLE = 2
RELEASE = 5
EDGES = 40
FIRST = range(RELEASE, RELEASE + STEPS)
LATER = RELEASE + STEPS


def on_lattice(time):
    return round(time / LATTICE) * LATTICE


def clock_knots():
    clock = [(0.0, 0.0)]
    for start in clock_starts():
        clock += [(start, 0.0), (start + 200e-12, VDD),
                  (on_lattice(start + PERIOD / 2), VDD), (on_lattice(start + PERIOD / 2) + 200e-12, 0.0)]
    return clock


def tap_of(state):
    state %= 30
    return min(state, 30 - state)


def tap_levels(hd2_dbc=None):
    j = np.arange(16)
    levels = 0.275 - 0.109 * np.cos(np.pi * j / 15)
    if hd2_dbc is not None:
        levels += 0.109 * 10 ** (hd2_dbc / 20) * np.cos(2 * np.pi * j / 15)
    return levels


def clock_starts():
    return [on_lattice(PERIOD / 2 + n * PERIOD) for n in range(EDGES)]


def edge_times():
    # the clock crosses half its swing halfway up its 0.2 ns ramp
    return [start + 100e-12 for start in clock_starts()]


class Record:
    """A run of the core with piecewise-linear waveforms whose corners all lie on the time grid,
    so every crossing that the measure interpolates has an exact answer."""

    def __init__(self, hd2_dbc=None, release=RELEASE):
        self.levels = tap_levels(hd2_dbc)
        self.release = release
        self.off = {}
        self.on = {}
        self.delay = {}
        self.hold_offset = {}

    def timing(self, array, edge):
        return (self.off.get((array, edge), 0.4e-9), self.on.get((array, edge), 0.9e-9),
                self.delay.get((array, edge), 1.2e-9))

    def tap(self, array, edge):
        return tap_of(max(edge - self.release, 0) + SHIFTS[array])

    def level(self, array, edge):
        return self.levels[self.tap(array, edge)]

    def expected_turn_on(self, array, edge):
        _, on, _ = self.timing(array, edge)
        start = edge_times()[edge]
        return on_lattice(start + on) + RAMP * (self.level(array, edge + 1) + CONDUCTION_V) / VDD - start

    def expected_gap(self, array, edge):
        off, on, _ = self.timing(array, edge)
        start = edge_times()[edge]
        leaves = on_lattice(start + off) + RAMP * (1 - (self.level(array, edge) + CONDUCTION_V) / VDD)
        enters = on_lattice(start + on) + RAMP * (self.level(array, edge + 1) + CONDUCTION_V) / VDD
        return enters - leaves

    def vectors(self):
        edges = edge_times()
        end = clock_starts()[-1] + PERIOD / 2
        knots = {}

        knots["v(clk)"] = clock_knots()

        for j in range(16):
            knots[f"v(xcore.tap{j})"] = [(0.0, self.levels[j])]

        for a in range(4):
            gates = {j: [(0.0, 0.0)] for j in range(16)}
            enable = on_lattice(edges[ENABLE - 1] + 0.9e-9)
            gates[self.tap(a, 0)] += [(enable, 0.0), (enable + RAMP, VDD)]
            held = self.level(a, 0) + self.hold_offset.get(a, 0.0)
            column = [(0.0, held)]
            for n in range(self.release, EDGES):
                off, on, delay = self.timing(a, n)
                leave, enter = on_lattice(edges[n] + off), on_lattice(edges[n] + on)
                gates[self.tap(a, n)] += [(leave, VDD), (leave + RAMP, 0.0)]
                gates[self.tap(a, n + 1)] += [(enter, 0.0), (enter + RAMP, VDD)]
                middle = on_lattice(edges[n] + delay)
                column += [(middle - RAMP / 2, column[-1][1]), (middle + RAMP / 2, self.level(a, n + 1))]
            for j in range(16):
                knots[f"v(xcore.xarray{a}.xgate{j}.gate)"] = sorted(gates[j])
            knots[f"v(col{a})"] = column

        grid = sorted({0.0, end, *np.arange(0.0, end, 1e-9), *(t for points in knots.values() for t, _ in points)})
        time = np.array(grid)
        vectors = {"time": time}
        for name, points in knots.items():
            points = np.array(points + [(end, points[-1][1])])
            vectors[name] = np.interp(time, points[:, 0], points[:, 1])
        return vectors


def array_signals(vectors, array):
    t = vectors["time"]
    gates = [vectors[f"v(xcore.xarray{array}.xgate{j}.gate)"] for j in range(16)]
    taps = [vectors[f"v(xcore.tap{j})"] for j in range(16)]
    return t, gates, taps


def comb_ratio():
    def gain(order):
        return abs(sum(np.exp(2j * np.pi * order * shift / 30) for shift in SHIFTS))
    return gain(2) / gain(1)


# clock and period

def test_edges_are_rising_half_swing_crossings():
    vectors = Record().vectors()
    edges = clock_edges(vectors["time"], vectors["v(clk)"])
    np.testing.assert_allclose(edges, edge_times(), rtol=0, atol=1e-15)


def test_flat_clock_raises():
    vectors = Record().vectors()
    with pytest.raises(StepsError):
        clock_edges(vectors["time"], np.full_like(vectors["time"], 0.6))


def period_of(vectors):
    t, gates, taps = array_signals(vectors, 0)
    return first_period(t, vectors["v(clk)"], gates, taps)


@pytest.mark.parametrize("release", [RELEASE, 8])
def test_period_starts_at_the_edge_that_ends_the_hold(release):
    edges = period_of(Record(release=release).vectors())
    np.testing.assert_allclose(edges, edge_times()[release:release + STEPS + 1], rtol=0, atol=1e-15)


def test_record_cut_before_the_period_closes_raises():
    vectors = Record().vectors()
    closing = edge_times()[RELEASE + STEPS]
    for end, closes in ((closing - 10e-12, False), (closing + 0.2e-9, True)):
        keep = vectors["time"] < end
        cut = {name: vector[keep] for name, vector in vectors.items()}
        if closes:
            assert period_of(cut)[-1] == pytest.approx(closing, abs=1e-15)
        else:
            with pytest.raises(StepsError, match="before the ring's first period closes"):
                period_of(cut)


def test_record_without_a_switch_over_raises():
    with pytest.raises(StepsError, match="never leaves its hold"):
        period_of(Record(release=EDGES).vectors())


def test_record_without_a_conducting_switch_raises():
    vectors = Record().vectors()
    for j in range(16):
        vectors[f"v(xcore.xarray0.xgate{j}.gate)"] = np.zeros_like(vectors["time"])
    with pytest.raises(StepsError, match="no switch"):
        period_of(vectors)


def second_switch_in_hold(record):
    vectors = record.vectors()
    held = vectors["time"] < edge_times()[RELEASE - 1]
    vectors["v(xcore.xarray0.xgate7.gate)"][held] = VDD
    return vectors


def late_turn_off(record):
    record.off[(0, RELEASE)] = 17.0e-9
    return record.vectors()


@pytest.mark.parametrize("ambiguous", [second_switch_in_hold, late_turn_off], ids=["in the hold", "after it"])
def test_ambiguous_ring_state_raises(ambiguous):
    with pytest.raises(StepsError, match="ambiguous"):
        period_of(ambiguous(Record()))


def test_each_measure_takes_one_period():
    vectors = Record().vectors()
    t, gates, taps = array_signals(vectors, 1)
    edges = clock_edges(t, vectors["v(clk)"])
    columns = [vectors[f"v(col{a})"] for a in range(4)]
    for wrong in (edges[RELEASE:RELEASE + STEPS], edges[RELEASE:RELEASE + STEPS + 2]):
        for measure in (lambda: comb_thd(t, columns, wrong), lambda: break_gaps(t, gates, taps, wrong),
                        lambda: turn_on_delays(t, gates, taps, wrong), lambda: step_delays(t, columns[1], wrong)):
            with pytest.raises(StepsError, match="one period"):
                measure()


# comb thd

def comb_swing(record):
    return np.ptp([sum(record.level(a, n) for a in range(4)) / 4 for n in FIRST])


def test_comb_thd_of_known_second_harmonic():
    vectors = Record(hd2_dbc=-50.0).vectors()
    t = vectors["time"]
    columns = [vectors[f"v(col{a})"] for a in range(4)]

    assert 20 * math.log10(comb_ratio()) == pytest.approx(-6.18, abs=0.01)
    assert comb_thd(t, columns, period_of(vectors)) == pytest.approx(-56.18, abs=0.01)


def test_comb_thd_of_pure_cosine_is_far_down():
    vectors = Record().vectors()
    t = vectors["time"]
    assert comb_thd(t, [vectors[f"v(col{a})"] for a in range(4)], period_of(vectors)) < -200


@pytest.mark.parametrize("drift", [0.7e-3, -0.7e-3, 1.4e-3, -1.4e-3])
def test_comb_thd_needs_the_hold_level_again(drift):
    # one column of four held off its level moves the comb sum by a quarter of the offset
    record = Record()
    record.hold_offset[2] = 4 * drift * comb_swing(record)
    vectors = record.vectors()
    t = vectors["time"]
    columns = [vectors[f"v(col{a})"] for a in range(4)]
    if abs(drift) < 1e-3:
        assert comb_thd(t, columns, period_of(vectors)) < -200
    else:
        with pytest.raises(StepsError, match="steady"):
            comb_thd(t, columns, period_of(vectors))


# break before make

def test_gaps_of_one_array():
    record = Record()
    vectors = record.vectors()
    t, gates, taps = array_signals(vectors, 2)
    gaps = break_gaps(t, gates, taps, period_of(vectors))

    expected = [record.expected_gap(2, n) for n in FIRST]
    np.testing.assert_allclose(gaps, expected, rtol=0, atol=1e-15)

    # 0.5 ns between the ramps, less the parts of the ramps above the threshold
    assert min(expected) == pytest.approx(0.5e-9 - RAMP * (1 - 2 * (0.166 + CONDUCTION_V) / VDD), abs=3e-12)


@pytest.mark.parametrize("array, edge", [(0, RELEASE), (3, RELEASE + STEPS - 1)])
def test_break_takes_least_gap(array, edge):
    record = Record()
    record.on[(array, edge)] = 0.6e-9
    record.on[(3 - array, LATER)] = 0.45e-9
    result = figures(record.vectors())

    assert result["break_ns"] == pytest.approx(1e9 * record.expected_gap(array, edge), abs=1e-6)
    # 0.2 ns between the ramps, plus 0.1 ns times the summed thresholds over the swing
    assert 0.17 < result["break_ns"] < 0.22


def test_overlap_reads_negative():
    record = Record()
    record.on[(1, RELEASE + 10)] = 0.2e-9
    result = figures(record.vectors())

    assert result["break_ns"] < 0
    assert result["break_ns"] == pytest.approx(1e9 * record.expected_gap(1, RELEASE + 10), abs=1e-6)


def test_two_conducting_switches_raise():
    record = Record()
    record.off[(1, RELEASE + 15)] = 17.0e-9
    with pytest.raises(StepsError):
        figures(record.vectors())


# step timing

def test_delays_from_clock_edge():
    record = Record()
    for n in range(EDGES):
        record.delay[(0, n)] = 1.0e-9 + 0.02e-9 * record.tap(0, n + 1)
    vectors = record.vectors()
    delays = step_delays(vectors["time"], vectors["v(col0)"], period_of(vectors))

    expected = [on_lattice(edge_times()[n] + 1.0e-9 + 0.02e-9 * record.tap(0, n + 1)) - edge_times()[n] for n in FIRST]
    np.testing.assert_allclose(delays, expected, rtol=0, atol=1e-15)
    assert max(delays) - min(delays) == pytest.approx(0.3e-9, abs=6e-12)


def test_last_crossing_counts():
    record = Record()
    vectors = record.vectors()
    t = vectors["time"]
    column = vectors["v(col1)"].copy()
    edges = period_of(vectors)

    # a kick across mid-step ahead of the real step leaves the delay unchanged
    before, after = np.interp([edges[0], edges[1]], t, column)
    kick = (t > edges[0] + 0.45e-9) & (t < edges[0] + 0.55e-9)
    assert kick.any() and after > before
    column[kick] = after + 0.5 * (after - before)
    delays = step_delays(t, column, edges)

    assert delays[0] == pytest.approx(on_lattice(edge_times()[RELEASE] + 1.2e-9) - edge_times()[RELEASE], abs=1e-15)


@pytest.mark.parametrize("worst", [0, 3])
def test_spread_takes_worst_column(worst):
    record = Record()
    for n in range(EDGES):
        for a in range(4):
            slope = 0.03e-9 if a == worst else 0.01e-9
            record.delay[(a, n)] = 1.0e-9 + slope * record.tap(a, n + 1)
    result = figures(record.vectors())

    assert result["step_spread_ns"] == pytest.approx(0.45, abs=0.006)


def test_turn_on_delays_from_clock_edge():
    record = Record()
    late, early = RELEASE + 7, RELEASE + 19
    record.on[(1, late)] = 1.3e-9
    record.on[(1, early)] = 0.7e-9
    vectors = record.vectors()
    t, gates, taps = array_signals(vectors, 1)
    delays = turn_on_delays(t, gates, taps, period_of(vectors))

    expected = [record.expected_turn_on(1, n) for n in FIRST]
    np.testing.assert_allclose(delays, expected, rtol=0, atol=1e-15)

    # the turn-on instant rides up the ramp with the incoming tap, 0.1 ns over the whole swing
    rise = record.level(1, late + 1) - record.level(1, early + 1)
    assert max(delays) - min(delays) == pytest.approx(0.6e-9 + RAMP * rise / VDD, abs=1e-15)


@pytest.mark.parametrize("worst", [0, 3])
def test_switch_spread_takes_worst_column(worst):
    record = Record()
    record.on[(worst, RELEASE + 12)] = 1.4e-9
    record.on[(3 - worst, RELEASE + 13)] = 1.1e-9
    result = figures(record.vectors())

    delays = [record.expected_turn_on(worst, n) for n in FIRST]
    assert result["switch_spread_ns"] == pytest.approx(1e9 * (max(delays) - min(delays)), abs=1e-6)
    assert 0.5 < result["switch_spread_ns"] < 0.6


def test_extracted_gate_names_are_read():
    record = Record()
    record.on[(2, RELEASE + 17)] = 0.7e-9
    vectors = record.vectors()
    schematic = figures(vectors)
    extracted = {name.replace(".xgate", "_xgate").replace(".gate)", "_gate)"): value
                 for name, value in vectors.items()}
    assert "v(xcore.xarray2_xgate7_gate)" in extracted
    assert figures(extracted) == schematic


def test_a_column_that_does_not_step_raises():
    vectors = Record().vectors()
    t = vectors["time"]
    with pytest.raises(StepsError):
        step_delays(t, np.full_like(t, 0.2), period_of(vectors))


def test_missing_gate_raises():
    vectors = Record().vectors()
    del vectors["v(xcore.xarray2.xgate7.gate)"]
    with pytest.raises(RawFileError):
        figures(vectors)


# model bench

def test_model_bench_takes_the_same_period(tmp_path):
    from model import bench

    record = Record()
    for n in range(EDGES):
        record.delay[(3, n)] = 1.0e-9 + 0.02e-9 * record.tap(3, n + 1)
    vectors = record.vectors()
    for a in range(4):
        vectors[f"v(buf{a})"] = vectors[f"v(col{a})"] + 0.01
    write_raw(tmp_path / "core_steps.raw", vectors)
    records = bench.step_records(tmp_path)

    # each step's area is its jump times the time from its edge to mid-ramp
    for a, ((levels, areas), (outputs, output_areas)) in enumerate(records):
        expected = [record.level(a, n + 1) for n in FIRST]
        held = [record.level(a, n) for n in FIRST]
        lag = [on_lattice(edge_times()[n] + record.timing(a, n)[2]) - edge_times()[n] for n in FIRST]
        np.testing.assert_allclose(levels, expected, rtol=0, atol=1e-15)
        np.testing.assert_allclose(outputs, np.array(expected) + 0.01, rtol=0, atol=1e-12)
        np.testing.assert_allclose(areas, (np.array(held) - expected) * lag, rtol=1e-9, atol=1e-24)
        np.testing.assert_allclose(output_areas, areas, rtol=1e-6, atol=1e-21)


def test_model_bench_saves_the_gates_of_an_extracted_core(tmp_path, monkeypatch):
    from model import bench

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    for netlist, names in (("* extracted by Magic\n", ("v(xcore.xarray3_xgate15_gate)", "xgate15.gate")),
                           ("* schematic\n", ("v(xcore.xarray3.xgate15.gate)", "xgate15_gate"))):
        path = tmp_path / "cells.spice"
        path.write_text(netlist)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        text = bench.steps_deck(path)
        saved, absent = names
        assert saved in text and absent not in text
        assert text.count("xgate") == 64


# command line

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: core steps case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines += ["Binary:"]
    data = np.stack([vectors[name] for name in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    return path


def run(arguments=(), **environment):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(environment)
    return subprocess.run([sys.executable, "model/measure/steps.py", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_cli_in_signoff_dir(tmp_path):
    record = Record(hd2_dbc=-50.0)
    record.on[(2, RELEASE + 17)] = 0.7e-9
    write_raw(tmp_path / "core_steps.raw", record.vectors())
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr

    figures_printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals
        figures_printed[name] = float(value)

    assert list(figures_printed) == ["comb_thd_dbc", "break_ns", "step_spread_ns", "switch_spread_ns"]
    assert figures_printed["comb_thd_dbc"] == pytest.approx(-56.18, abs=0.01)
    assert figures_printed["break_ns"] == pytest.approx(1e9 * record.expected_gap(2, RELEASE + 17), abs=1e-4)
    assert figures_printed["step_spread_ns"] == pytest.approx(0.0, abs=1e-4)
    delays = [record.expected_turn_on(2, n) for n in FIRST]
    assert figures_printed["switch_spread_ns"] == pytest.approx(1e9 * (max(delays) - min(delays)), abs=1e-4)


def test_cli_without_signoff_dir_fails():
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def truncated(folder):
    path = write_raw(folder / "whole.raw", Record().vectors())
    broken = folder / "truncated.raw"
    broken.write_bytes(path.read_bytes()[:-800])
    return broken


def garbled(folder):
    path = write_raw(folder / "whole.raw", Record().vectors())
    broken = folder / "garbled.raw"
    broken.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    return broken


def no_clock(folder):
    vectors = Record().vectors()
    del vectors["v(clk)"]
    return write_raw(folder / "no_clock.raw", vectors)


@pytest.mark.parametrize("breakage", [truncated, garbled, no_clock, lambda folder: folder / "absent.raw"],
                         ids=["truncated", "garbled", "no clock", "no file"])
def test_cli_broken_input_fails(breakage, tmp_path):
    result = run([breakage(tmp_path)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("steps: ")


# eight-array core

KICK_AT = 3e-9
KICK_WIDTH = 0.4e-9

# the clock's edges lie on the 5 ps lattice, so the steps differ in length by up to 5 ps; a column
# that settles soon after its edge keeps that from its step means (below -140 dBc)
LAG = 0.05e-9
HALVES = ("p", "n")


class DiffRecord:
    """A run of the eight-array core: positive array a reads tap t of its state, its negative twin
    on the same enable reads tap 15 - t, and any column may carry a triangular kick of known area
    inside each step."""

    def __init__(self, hd2_dbc=None, forward=()):
        self.levels = tap_levels(hd2_dbc)
        self.forward = set(forward)
        self.on = {}
        self.kick = {}
        self.step = {}

    def gate(self, array, edge):
        return tap_of(max(edge - RELEASE, 0) + SHIFTS[array])

    def tap(self, half, array, edge):
        gate = self.gate(array, edge)
        return gate if half == "p" or array in self.forward else 15 - gate

    def level(self, half, array, edge):
        return self.levels[self.tap(half, array, edge)] + self.step.get((half, array, edge), 0.0)

    def turn_on(self, half, array, edge):
        return self.on.get((half, array, edge), 0.9e-9)

    def expected_gap(self, half, array, edge):
        start = edge_times()[edge]
        leaves = on_lattice(start + 0.4e-9) + RAMP * (1 - (self.levels[self.tap(half, array, edge)] + CONDUCTION_V) / VDD)
        enters = (on_lattice(start + self.turn_on(half, array, edge))
                  + RAMP * (self.levels[self.tap(half, array, edge + 1)] + CONDUCTION_V) / VDD)
        return enters - leaves

    def vectors(self):
        edges = edge_times()
        end = clock_starts()[-1] + PERIOD / 2
        knots = {}

        knots["v(clk)"] = clock_knots()
        for j in range(16):
            knots[f"v(xcore.tap{j})"] = [(0.0, self.levels[j])]

        for half in HALVES:
            name = "xarray" if half == "p" else "xarrayn"
            for a in range(4):
                gates = {j: [(0.0, 0.0)] for j in range(16)}
                enable = on_lattice(edges[ENABLE - 1] + 0.9e-9)
                gates[self.gate(a, 0)] += [(enable, 0.0), (enable + RAMP, VDD)]
                column = [(0.0, self.level(half, a, 0))]
                for n in range(RELEASE, EDGES):
                    leave = on_lattice(edges[n] + 0.4e-9)
                    enter = on_lattice(edges[n] + self.turn_on(half, a, n))
                    gates[self.gate(a, n)] += [(leave, VDD), (leave + RAMP, 0.0)]
                    gates[self.gate(a, n + 1)] += [(enter, 0.0), (enter + RAMP, VDD)]
                    middle = on_lattice(edges[n] + LAG)
                    new = self.level(half, a, n + 1)
                    column += [(middle - RAMP / 2, column[-1][1]), (middle + RAMP / 2, new)]
                    area = self.kick.get((half, a, n), 0.0)
                    if area:
                        rise = on_lattice(edges[n] + KICK_AT)
                        column += [(rise, new), (rise + KICK_WIDTH / 2, new + 2 * area / KICK_WIDTH),
                                   (rise + KICK_WIDTH, new)]
                for j in range(16):
                    knots[f"v(xcore.{name}{a}.xgate{j}.gate)"] = sorted(gates[j])
                knots[f"v(col{half}{a})"] = column

        grid = sorted({0.0, end, *np.arange(0.0, end, 1e-9), *(t for points in knots.values() for t, _ in points)})
        time = np.array(grid)
        vectors = {"time": time}
        for name, points in knots.items():
            points = np.array(points + [(end, points[-1][1])])
            vectors[name] = np.interp(time, points[:, 0], points[:, 1])
        return vectors


def step_gain(order):
    # each column's step mean holds the old level for LAG
    share = LAG / PERIOD
    return abs(1 - share + share * np.exp(-2j * np.pi * order / STEPS))


def comb_gain(order):
    return abs(sum(np.exp(2j * np.pi * order * shift / STEPS) for shift in SHIFTS)) / 4


AMPLITUDE = 0.109


def test_antiphase_halves_read_clean():
    result = figures(DiffRecord().vectors())

    assert list(result) == ["comb_thd_dbc", "kicks_thd_dbc", "halves_ratio", "break_ns",
                            "step_spread_ns", "switch_spread_ns"]
    assert result["comb_thd_dbc"] < -200
    assert result["kicks_thd_dbc"] < -130
    assert result["halves_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_even_tap_error_cancels_in_the_difference():
    record = DiffRecord(hd2_dbc=-50.0)
    vectors = record.vectors()
    t = vectors["time"]
    positive = [vectors[f"v(colp{a})"] for a in range(4)]

    # the positive comb alone keeps it
    assert comb_thd(t, positive, period_of(vectors)) == pytest.approx(-56.18, abs=0.01)
    assert figures(vectors)["comb_thd_dbc"] < -200


def third_harmonic_kicks(record, half, hd3_dbc):
    # the same kick on every column of one half at a step, so the comb does not null it
    fundamental = 2 * AMPLITUDE * comb_gain(1) * step_gain(1)
    size = fundamental * 10 ** (hd3_dbc / 20) * PERIOD
    for n in range(EDGES):
        for a in range(4):
            record.kick[(half, a, n)] = size * np.cos(2 * np.pi * 3 * (n - RELEASE) / STEPS)


@pytest.mark.parametrize("half", HALVES)
def test_kick_area_reads_in_the_step_means(half):
    record = DiffRecord()
    third_harmonic_kicks(record, half, -60.0)
    result = figures(record.vectors())

    assert result["kicks_thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    # dead by the step's end, so the step-end figure does not see it
    assert result["comb_thd_dbc"] < -200
    assert result["halves_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_kicks_of_twice_the_area_read_6_db_higher():
    readings = []
    for hd3 in (-66.0, -66.0 + 20 * math.log10(2)):
        record = DiffRecord()
        third_harmonic_kicks(record, "n", hd3)
        readings.append(figures(record.vectors())["kicks_thd_dbc"])
    assert readings[1] - readings[0] == pytest.approx(6.02, abs=0.01)


def test_kicks_of_both_halves_in_phase_cancel():
    record = DiffRecord()
    third_harmonic_kicks(record, "p", -60.0)
    third_harmonic_kicks(record, "n", -60.0)
    assert figures(record.vectors())["kicks_thd_dbc"] < -130


@pytest.mark.parametrize("hd3_dbc", [-60.0, -50.0])
def test_step_end_third_harmonic_of_one_half(hd3_dbc):
    record = DiffRecord()
    fundamental = 2 * AMPLITUDE * comb_gain(1)
    for n in range(EDGES):
        for a in range(4):
            state = max(n - RELEASE, 0)
            record.step[("p", a, n)] = fundamental * 10 ** (hd3_dbc / 20) * np.cos(2 * np.pi * 3 * state / STEPS)
    result = figures(record.vectors())

    assert result["comb_thd_dbc"] == pytest.approx(hd3_dbc, abs=0.01)
    assert result["kicks_thd_dbc"] == pytest.approx(hd3_dbc, abs=0.05)


def forward_ratio(array):
    positive = sum(np.exp(2j * np.pi * shift / STEPS) for shift in SHIFTS)
    return abs(positive - np.exp(2j * np.pi * SHIFTS[array] / STEPS)) / abs(positive)


@pytest.mark.parametrize("array", range(4))
def test_negative_array_read_forward_fails_the_ratio(array):
    result = figures(DiffRecord(forward=[array]).vectors())

    assert result["halves_ratio"] == pytest.approx(forward_ratio(array), abs=1e-9)
    assert 0.70 < result["halves_ratio"] < 0.83


def test_forward_ratios_span_the_known_range():
    ratios = [forward_ratio(a) for a in range(4)]
    assert min(ratios) == pytest.approx(0.706, abs=0.001)
    assert max(ratios) == pytest.approx(0.828, abs=0.001)


def test_swapped_halves_read_the_same_figures():
    vectors = DiffRecord().vectors()
    swapped = dict(vectors)
    for a in range(4):
        swapped[f"v(colp{a})"], swapped[f"v(coln{a})"] = vectors[f"v(coln{a})"], vectors[f"v(colp{a})"]
    # the first period is found from array 0's gates, which both halves share
    t = vectors["time"]
    edges = period_of(vectors)
    positive = [swapped[f"v(colp{a})"] for a in range(4)]
    negative = [swapped[f"v(coln{a})"] for a in range(4)]
    assert halves_ratio(t, positive, negative, edges) == pytest.approx(1.0, abs=1e-9)
    same = [vectors[f"v(colp{a})"] for a in range(4)]
    assert halves_ratio(t, same, same, edges) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("early, late", [(("n", 2), ("p", 1)), (("p", 1), ("n", 2))])
def test_break_takes_least_gap_of_eight_columns(early, late):
    record = DiffRecord()
    record.on[(*early, RELEASE + 9)] = 0.6e-9
    record.on[(*late, RELEASE + 20)] = 0.7e-9
    result = figures(record.vectors())

    assert result["break_ns"] == pytest.approx(1e9 * record.expected_gap(*early, RELEASE + 9), abs=1e-6)
    assert 0.17 < result["break_ns"] < 0.22


def test_overlap_of_a_negative_column_reads_negative():
    record = DiffRecord()
    record.on[("n", 2, RELEASE + 11)] = 0.2e-9
    result = figures(record.vectors())

    assert result["break_ns"] < 0
    assert result["break_ns"] == pytest.approx(1e9 * record.expected_gap("n", 2, RELEASE + 11), abs=1e-6)


def test_negative_gate_is_read_against_its_reversed_tap():
    # gate 0 of a negative array carries tap 15, the top of the ladder
    record = DiffRecord()
    edge = next(n for n in FIRST if record.gate(3, n + 1) == 0)
    record.on[("n", 3, edge)] = 0.6e-9
    result = figures(record.vectors())

    assert record.tap("n", 3, edge + 1) == 15
    assert result["break_ns"] == pytest.approx(1e9 * record.expected_gap("n", 3, edge), abs=1e-6)


def test_step_means_of_a_known_column():
    record = DiffRecord()
    record.kick[("p", 0, RELEASE + 4)] = 2e-12
    vectors = record.vectors()
    edges = period_of(vectors)
    means = step_means(vectors["time"], vectors["v(colp0)"], edges)

    old = np.array([record.level("p", 0, n) for n in FIRST])
    new = np.array([record.level("p", 0, n + 1) for n in FIRST])
    lengths = np.diff(edges)
    expected = new + (old - new) * LAG / lengths
    expected[4] += 2e-12 / lengths[4]
    np.testing.assert_allclose(means, expected, rtol=0, atol=1e-12)


def test_step_means_need_the_whole_period():
    vectors = DiffRecord().vectors()
    edges = period_of(vectors)
    keep = vectors["time"] < edges[-1] - 1e-9
    with pytest.raises(StepsError, match="whole period"):
        step_means(vectors["time"][keep], vectors["v(colp0)"][keep], edges)


def test_unequal_halves_raise():
    with pytest.raises(StepsError, match="equal halves"):
        differential([np.zeros(3)] * 4, [np.zeros(3)] * 3)


@pytest.mark.parametrize("name", ["v(coln2)", "v(xcore.xarrayn1.xgate4.gate)"])
def test_missing_negative_vector_raises(name):
    vectors = DiffRecord().vectors()
    del vectors[name]
    with pytest.raises(RawFileError):
        figures(vectors)


def test_extracted_negative_gate_names_are_read():
    record = DiffRecord()
    record.on[("n", 1, RELEASE + 5)] = 0.65e-9
    vectors = record.vectors()
    extracted = {name.replace(".xgate", "_xgate").replace(".gate)", "_gate)"): value
                 for name, value in vectors.items()}
    assert "v(xcore.xarrayn1_xgate5_gate)" in extracted
    assert figures(extracted) == figures(vectors)


def test_cli_reads_the_eight_array_raw(tmp_path):
    record = DiffRecord()
    third_harmonic_kicks(record, "n", -60.0)
    write_raw(tmp_path / "core_steps.raw", record.vectors())
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["comb_thd_dbc", "kicks_thd_dbc", "halves_ratio", "break_ns",
                             "step_spread_ns", "switch_spread_ns"]
    assert float(printed["kicks_thd_dbc"]) == pytest.approx(-60.0, abs=0.01)
    assert float(printed["halves_ratio"]) == pytest.approx(1.0, abs=1e-4)


def test_cli_garbled_eight_array_raw_fails(tmp_path):
    path = write_raw(tmp_path / "whole.raw", DiffRecord().vectors())
    (tmp_path / "core_steps.raw").write_bytes(path.read_bytes().replace(b"Variables:", b"Varables:", 1))
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("steps: ")
