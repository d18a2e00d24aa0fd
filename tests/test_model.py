import json
import math
import subprocess
from pathlib import Path as FilePath

import numpy as np
import pytest

from model import behaviour, ladder, parameters
from model.behaviour import Buffer, Filter, ModelError, Path, Settling
from model.measure.rawfile import find_vector, read_raw

ROOT = FilePath(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATED = ROOT / "build" / "tests"

MIDDLE = 0.275
SPAN = 0.218


def cosine_taps(distortion=None):
    theta = np.pi * np.arange(behaviour.TAPS) / 15
    taps = MIDDLE - SPAN / 2 * np.cos(theta)
    for order, amplitude in (distortion or {}).items():
        taps += amplitude * np.cos(order * theta)
    return taps


STILL = Settling(0, 0, 0, 0, 0, 0)


def ideal_paths(shifts=behaviour.SHIFTS, a2=0.0, settling=STILL, buffer_settling=STILL):
    return [Path(shift, settling, np.zeros(behaviour.STEPS), Buffer(MIDDLE, 1.0, a2, 0.0, 1e15), buffer_settling,
                 1 / len(shifts)) for shift in shifts]


# no filter and no buffer pole: both are unity at every harmonic
FLAT = Filter(1e-30, 1e-60)


def output(taps, paths, filter=FLAT):
    return behaviour.amplitudes(behaviour.output_harmonics(taps, MIDDLE, paths, filter))


def dbc(levels, order):
    return 20 * math.log10(levels[order] / levels[1])


# ladder

def test_ladder_without_mismatch_gives_cosine_steps():
    segments = [ladder.segment_ohm(j) for j in range(1, 16)]
    taps = behaviour.ladder_taps(segments, MIDDLE - SPAN / 2, MIDDLE + SPAN / 2)
    assert taps == pytest.approx(cosine_taps(), abs=1e-12)


def test_ladder_follows_a_longer_segment():
    segments = [ladder.segment_ohm(j) for j in range(1, 16)]
    segments[6] *= 1.01
    taps = behaviour.ladder_taps(segments, 0.0, 1.0)
    assert taps[7] - taps[6] == pytest.approx(segments[6] / sum(segments))
    assert taps[0] == 0.0 and taps[-1] == 1.0


def test_ladder_refuses_a_missing_or_negative_segment():
    with pytest.raises(ModelError):
        behaviour.ladder_taps([1.0] * 14, 0.0, 1.0)
    with pytest.raises(ModelError):
        behaviour.ladder_taps([1.0] * 14 + [-1.0], 0.0, 1.0)


# column staircase and its harmonics

def test_staircase_harmonics_match_a_fine_fft():
    rng = np.random.default_rng(3)
    levels = MIDDLE + 0.1 * rng.standard_normal(behaviour.STEPS)
    areas = 1e-11 * rng.standard_normal(behaviour.STEPS)

    # the same waveform sampled finely, each area as a pulse of one sample at the start of its step
    per_step = 512
    dt = behaviour.STEP_S / per_step
    wave = np.repeat(levels, per_step)
    wave[::per_step] += areas / dt
    spectrum = np.fft.rfft(wave) / wave.size
    # a sample stands for the interval that it starts, so the fine record is shifted by half a sample
    orders = np.arange(12)
    fine = spectrum[orders] * np.exp(-1j * np.pi * orders / wave.size) * np.sinc(orders / wave.size)

    model = behaviour.staircase_harmonics(levels, areas)[:12]
    assert np.abs(model[1:] - fine[1:]) == pytest.approx(0, abs=2e-3 * np.abs(model[1]))


def test_area_impulse_scales_with_the_area():
    levels = np.full(behaviour.STEPS, MIDDLE)
    one = np.zeros(behaviour.STEPS)
    one[4] = 1e-12
    first = behaviour.staircase_harmonics(levels, one)
    second = behaviour.staircase_harmonics(levels, 2 * one)
    assert abs(second[3]) == pytest.approx(2 * abs(first[3]))
    assert abs(first[3]) == pytest.approx(1e-12 / behaviour.PERIOD_S)


# buffer polynomial

def test_second_order_term_gives_the_hd2_of_its_equation():
    a2 = 0.05
    levels = output(cosine_taps(), ideal_paths(a2=a2))

    # a2 u^2 with u = A cos puts a2 A^2 / 2 at twice the frequency; the comb and the hold weigh
    # each order by their own gain
    amplitude = SPAN / 2
    comb = [abs(sum(np.exp(-2j * np.pi * order * s / 30) for s in behaviour.SHIFTS)) for order in (1, 2)]
    hold = [np.sinc(order / 30) for order in (1, 2)]
    expected = 20 * math.log10(a2 * amplitude / 2 * comb[1] * hold[1] / (comb[0] * hold[0]))
    assert dbc(levels, 2) == pytest.approx(expected, abs=0.01)


def test_doubling_the_second_order_term_adds_six_db():
    once = dbc(output(cosine_taps(), ideal_paths(a2=0.02)), 2)
    twice = dbc(output(cosine_taps(), ideal_paths(a2=0.04)), 2)
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.01)


# comb

LADDER_ERRORS = {3: 1e-4, 5: 1e-4, 9: 1e-4, 7: 1e-4}


def test_comb_nulls_the_third_fifth_and_ninth():
    levels = output(cosine_taps(LADDER_ERRORS), ideal_paths())
    for order in (3, 5, 9):
        assert dbc(levels, order) < -200
    assert dbc(levels, 7) > -70


def test_wrong_shift_brings_the_nulled_orders_back():
    levels = output(cosine_taps(LADDER_ERRORS), ideal_paths(shifts=(0, 3, 4, 8)))
    for order in (3, 5, 9):
        assert dbc(levels, order) > -90


def test_without_the_second_factor_the_third_returns():
    levels = output(cosine_taps(LADDER_ERRORS), ideal_paths(shifts=(0, 3)))
    assert dbc(levels, 5) < -200
    assert dbc(levels, 3) > -70


def test_comb_keeps_its_share_of_the_fundamental():
    levels = output(cosine_taps(), ideal_paths())
    assert levels[1] == pytest.approx(SPAN / 2 * 0.8236 * np.sinc(1 / 30), rel=1e-3)


# settling

def test_settling_area_of_a_lag_alone():
    levels = behaviour.column_levels(cosine_taps(), 0)
    lag = Settling(1e-9, 0, 0, 0, 0, 0)
    areas = behaviour.settling_areas(levels, lag, MIDDLE)
    assert areas == pytest.approx(-(levels - np.roll(levels, 1)) * 1e-9)


def test_a_lag_that_follows_the_level_makes_hd2():
    still = dbc(output(cosine_taps(), ideal_paths()), 2)
    lagging = dbc(output(cosine_taps(), ideal_paths(settling=Settling(1.5e-9, 5e-9, 0, 0, 0, 0))), 2)
    assert still < -200 < -100 < lagging


def test_buffer_settling_adds_to_the_column_area():
    lag = Settling(1.5e-9, 5e-9, 0, 0, 0, 0)
    in_column = output(cosine_taps(), ideal_paths(settling=lag))
    in_buffer = output(cosine_taps(), ideal_paths(buffer_settling=lag))
    assert in_buffer == pytest.approx(in_column, rel=1e-12)


def test_residual_area_of_one_step_moves_every_order():
    paths = ideal_paths()
    paths[1].residual[7] = 1e-12
    levels = output(cosine_taps(), paths)
    # one impulse of 1 mV ns in a quarter of the sum, over a 500 ns period, at every order
    assert levels[9] == pytest.approx(2 * 0.25 * 1e-12 / behaviour.PERIOD_S, rel=1e-6)


def test_model_order_rotates_measured_steps():
    taps = cosine_taps()
    for shift in behaviour.SHIFTS:
        expected = behaviour.column_levels(taps, shift)
        measured = np.roll(expected, 11)
        order = parameters.model_order(measured, taps, shift)
        assert measured[order] == pytest.approx(expected)


def test_model_order_refuses_foreign_steps():
    # levels drawn at random over the span fit no rotation of the taps much better than another
    foreign = np.random.default_rng(4).uniform(MIDDLE - SPAN / 2, MIDDLE + SPAN / 2, behaviour.STEPS)
    with pytest.raises(ModelError):
        parameters.model_order(foreign, cosine_taps(), 5)


def test_model_order_keeps_a_disturbed_column():
    taps = cosine_taps()
    measured = np.roll(behaviour.column_levels(taps, 5), 4) + 1.5e-3
    order = parameters.model_order(measured, taps, 5)
    assert measured[order] - 1.5e-3 == pytest.approx(behaviour.column_levels(taps, 5))


def test_buffer_own_areas_of_a_buffer_that_only_lags():
    # a buffer with a pole and unit gain, whose output area is its column's plus the pole's lag
    levels = behaviour.column_levels(cosine_taps(), 5)
    areas = behaviour.settling_areas(levels, Settling(1e-9, 0, 0, -2e-12, 0, 0), MIDDLE)
    buffer = Buffer(MIDDLE, 1.0, 0.0, 0.0, 90e6)
    lag = 1 / (2 * np.pi * 90e6)
    output_areas = areas - (levels - np.roll(levels, 1)) * lag
    own = parameters.buffer_own_areas(levels, areas, levels, output_areas, buffer, MIDDLE)
    assert own == pytest.approx(0, abs=1e-20)


def test_settling_residual_is_what_the_fit_leaves():
    levels = behaviour.column_levels(cosine_taps(), 3)
    settling = Settling(1.5e-9, 2e-9, 0, -3e-12, 0, 0)
    bump = np.zeros(behaviour.STEPS)
    bump[4] = 5e-13
    areas = behaviour.settling_areas(levels, settling, MIDDLE) + bump
    assert parameters.settling_residual(levels, areas, settling, MIDDLE) == pytest.approx(bump, abs=1e-22)


def test_fit_settling_recovers_its_terms():
    truth = Settling(1.5e-9, 2e-9, 3e-8, -3e-12, 4e-12, 5e-11)
    for shift in (0, 8):
        levels = behaviour.column_levels(cosine_taps(), shift)
        areas = behaviour.settling_areas(levels, truth, MIDDLE)
        fitted = parameters.fit_settling(levels, areas, MIDDLE)
        assert list(vars(fitted).values()) == pytest.approx(list(vars(truth).values()), rel=1e-6)


def test_step_areas_of_a_delayed_exponential_step():
    # each step starts 0.5 ns after its edge, as a switch does
    edges = np.arange(behaviour.STEPS + 1) * behaviour.STEP_S
    t = np.linspace(0, edges[-1], 200001)
    levels = behaviour.column_levels(cosine_taps(), 0)
    tau, delay = 0.4e-9, 0.5e-9
    start = np.floor((t - delay) / behaviour.STEP_S).astype(int) % behaviour.STEPS
    since = (t - delay) % behaviour.STEP_S
    previous = np.roll(levels, 1)[start]
    column = levels[start] + (previous - levels[start]) * np.exp(-since / tau)
    held, areas = parameters.step_areas(t, column, edges)
    assert held == pytest.approx(levels, abs=1e-9)
    assert areas == pytest.approx((np.roll(levels, 1) - levels) * (tau + delay), rel=5e-3, abs=1e-16)


def test_step_areas_needs_the_whole_period():
    t = np.linspace(0, 400e-9, 1001)
    edges = np.arange(behaviour.STEPS + 1) * behaviour.STEP_S
    with pytest.raises(ModelError):
        parameters.step_areas(t, np.zeros_like(t), edges)


# buffer, weights and filter fits

def test_fit_buffer_recovers_its_polynomial():
    inputs = behaviour.column_levels(cosine_taps(), 3)
    u = inputs - MIDDLE
    outputs = 0.2751 + 0.998 * u + 0.03 * u**2 - 0.4 * u**3
    fitted = parameters.fit_buffer(inputs, outputs, MIDDLE, 90e6)
    assert (fitted.level, fitted.a1, fitted.a2, fitted.a3) == pytest.approx((0.2751, 0.998, 0.03, -0.4))


def test_fit_weights_recovers_the_shares():
    rng = np.random.default_rng(5)
    buffers = MIDDLE + 0.1 * rng.standard_normal((4, 30))
    truth = np.array([0.26, 0.24, 0.251, 0.249])
    assert parameters.fit_weights(buffers, truth @ buffers) == pytest.approx(truth)


def test_fit_filter_recovers_both_terms():
    frequencies = np.geomspace(1e6, 64e6, 40)
    s = 2j * np.pi * frequencies
    truth = Filter(3.9e-8, 3.6e-16)
    response = 1 / (1 + s * truth.b1 + s**2 * truth.b2)
    fitted = parameters.fit_filter(frequencies, response)
    assert (fitted.b1, fitted.b2) == pytest.approx((truth.b1, truth.b2))


def test_fit_filter_refuses_a_rising_response():
    frequencies = np.geomspace(1e6, 64e6, 40)
    with pytest.raises(ModelError):
        parameters.fit_filter(frequencies, 1 + 2j * np.pi * frequencies * 1e-8)


@pytest.fixture(scope="module")
def rc_ac():
    GENERATED.mkdir(parents=True, exist_ok=True)
    subprocess.run(["ngspice", "-b", str(CASES / "rc_ac.sp")], cwd=GENERATED,
                   check=True, capture_output=True, timeout=60)
    return read_raw(GENERATED / "rc_ac.raw")


def test_fit_pole_of_an_rc_from_an_ac_raw_file(rc_ac):
    frequency = np.real(find_vector(rc_ac, "frequency"))
    ratio = find_vector(rc_ac, "v(out)") / find_vector(rc_ac, "v(in)")
    # 1 kOhm and 1.77 pF
    pole = 1 / (2 * np.pi * 1e3 * 1.77e-12)
    assert parameters.fit_pole(frequency, ratio, 2e6) == pytest.approx(pole, rel=2e-3)
    # a gain error leaves the pole
    assert parameters.fit_pole(frequency, 0.5 * ratio, 2e6) == pytest.approx(pole, rel=2e-3)


def test_fit_pole_refuses_a_lead_or_a_sweep_that_misses_dc():
    frequencies = np.geomspace(1e4, 100e6, 81)
    with pytest.raises(ModelError):
        parameters.fit_pole(frequencies, 1 + 2j * np.pi * frequencies * 1e-9, 2e6)
    with pytest.raises(ModelError):
        parameters.fit_pole(frequencies[40:], 1 / (1 + 1j * frequencies[40:] / 90e6), 2e6)


# parameter file

def sample_record(tmp_path):
    path = tmp_path / "parameters.json"
    paths = ideal_paths(settling=Settling(1.5e-9, 1e-9, 0, -3e-12, 0, 0))
    parameters.write(path, cosine_taps(), MIDDLE, paths, Filter(3.9e-8, 3.6e-16), {"view": "test"})
    return path


def test_parameter_file_round_trip(tmp_path):
    taps, middle, paths, filter = parameters.read(sample_record(tmp_path))
    assert taps == pytest.approx(cosine_taps())
    assert [p.shift for p in paths] == list(behaviour.SHIFTS)
    assert filter.b2 == pytest.approx(3.6e-16)
    assert behaviour.figures(taps, middle, paths, filter)["thd_dbc"] < -60


def edit(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return path


BROKEN = {
    "not json": lambda path: path.write_text("{taps_v: [") and path,
    "no taps": lambda path: edit(path, lambda r: r.pop("taps_v")),
    "fifteen taps": lambda path: edit(path, lambda r: r["taps_v"].pop()),
    "a tap as text": lambda path: edit(path, lambda r: r["taps_v"].__setitem__(3, "0.2")),
    "no filter": lambda path: edit(path, lambda r: r.pop("filter")),
    "three paths": lambda path: edit(path, lambda r: r["paths"].pop()),
    "wrong shift": lambda path: edit(path, lambda r: r["paths"][2].__setitem__("shift", 4)),
    "missing pole": lambda path: edit(path, lambda r: r["paths"][1]["buffer"].pop("pole_hz")),
    "short residual": lambda path: edit(path, lambda r: r["paths"][3]["residual"].pop()),
    "no buffer settling": lambda path: edit(path, lambda r: r["paths"][0].pop("buffer_settling")),
    "extra term": lambda path: edit(path, lambda r: r["paths"][0]["settling"].__setitem__("tau4", 1.0)),
    "not a number": lambda path: path.write_text(path.read_text().replace('"a2": 0.0', '"a2": NaN', 1)) and path,
}


@pytest.mark.parametrize("breakage", BROKEN.values(), ids=BROKEN.keys())
def test_garbled_parameter_file_fails(breakage, tmp_path):
    with pytest.raises(ModelError):
        parameters.read(breakage(sample_record(tmp_path)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        parameters.read(tmp_path / "absent.json")


# model bench plumbing

RESISTOR_DECK = "divider\nv1 1 0 1\nr1 1 0 1k\n.control\nop\n.endc\n.end\n"


def test_simulate_fails_when_any_deck_fails(tmp_path):
    from model import bench
    bench.simulate({"good": RESISTOR_DECK, "other": RESISTOR_DECK}, tmp_path)
    with pytest.raises(bench.BenchError, match="broken"):
        bench.simulate({"good": RESISTOR_DECK, "broken": RESISTOR_DECK.replace("r1 1 0 1k", "x1 1 0 absent")},
                       tmp_path)


def test_assemble_refuses_a_missing_include(tmp_path, monkeypatch):
    from model import bench
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include benches/macro.spice\n.end\n")
    text = bench.assemble(deck)
    assert text.splitlines()[:3] == ["title", f".include {tmp_path / 'header.spice'}",
                                     f".include {tmp_path / 'cells.spice'}"]
    assert "xbeitone vdda 0 refh refl out bias_en" in text
    deck.write_text("title\n.include benches/absent.spice\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.assemble(deck)


def test_each_ring_state_enables_one_tap_in_each_array():
    from model import bench
    for state in range(behaviour.STEPS):
        enables = bench.enables_of_state(state)
        assert sorted(e // behaviour.TAPS for e in enables) == [0, 1, 2, 3]
    assert bench.enables_of_state(0) == {0, 16 + 3, 32 + 5, 48 + 8}
    assert bench.enables_of_state(14) == {14, 16 + 13, 32 + 11, 48 + 8}
