import json
import math

import numpy as np
import pytest

from model import behaviour, differential, draws, parameters
from model.behaviour import Buffer, Filter, ModelError, Path, Settling
from model.bench import BenchError
from model.bench_diff import rise_delays

MIDDLE = 0.275
SPAN = 0.218
STILL = Settling(0, 0, 0, 0, 0, 0)
FLAT = Filter(1e-30, 1e-60)


def cosine_taps():
    return MIDDLE - SPAN / 2 * np.cos(np.pi * np.arange(behaviour.TAPS) / 15)


def half(a2=0.0, settling=STILL):
    return differential.Half([Path(shift, settling, np.zeros(behaviour.STEPS), Buffer(MIDDLE, 1.0, a2, 0.0, 1e15),
                                   STILL, 0.25) for shift in behaviour.SHIFTS], FLAT)


def model(positive=None, negative=None, arrival=None, taps=None):
    return differential.Differential(cosine_taps() if taps is None else taps, MIDDLE, positive or half(),
                                     negative or half(), np.zeros((4, behaviour.STEPS)) if arrival is None else arrival)


def levels(harmonics):
    return behaviour.amplitudes(harmonics)


# the two halves

def test_the_negative_half_is_the_antiphase_of_the_positive():
    outp, outn = differential.output_harmonics(model())
    assert outn[1] == pytest.approx(-outp[1])
    figures = differential.figures(model())
    # the comb keeps 0.82 of the fundamental, and the difference doubles it
    single = levels(outp)[1]
    assert figures["fundamental_mv"] == pytest.approx(2e3 * single)
    assert 2e3 * SPAN / 2 * 0.80 < figures["fundamental_mv"] < 2e3 * SPAN / 2 * 0.84
    assert figures["cm_fundamental_mv"] < 1e-9


def test_equal_buffer_curvature_cancels_in_the_difference():
    bent = model(half(a2=0.2), half(a2=0.2))
    outp, _ = differential.output_harmonics(bent)
    assert 20 * math.log10(levels(outp)[2] / levels(outp)[1]) > -60
    assert differential.figures(bent)["hd2_dbc"] < -200


def test_unequal_buffer_curvature_survives_the_difference():
    # only the positive half bends: the difference keeps half of outp's second harmonic over twice the fundamental
    bent = model(half(a2=0.2), half())
    outp, _ = differential.output_harmonics(bent)
    single = 20 * math.log10(levels(outp)[2] / levels(outp)[1])
    assert differential.figures(bent)["hd2_dbc"] == pytest.approx(single - 20 * math.log10(2), abs=0.1)


def test_a_late_enable_reaches_both_halves():
    arrival = np.zeros((4, behaviour.STEPS))
    arrival[0, 7] = 0.5e-9
    late = model(arrival=arrival)
    outp, outn = differential.output_harmonics(late)
    on_time_p, on_time_n = differential.output_harmonics(model())
    assert not np.allclose(outp, on_time_p) and not np.allclose(outn, on_time_n)
    # a late switch is no longer antiphase between the halves, so the difference gains even harmonics
    assert differential.figures(late)["hd2_dbc"] > -150


def test_arrivals_follow_the_enable_of_each_step():
    delays = np.full(64, 1.2e-9)
    delays[16 + 5] += 0.3e-9
    late = differential.arrivals(delays)
    # array 1 reads tap 5 at the steps where step + 3 is 5 or 25
    assert np.flatnonzero(late[1] > 0).tolist() == [2, 22]
    assert late[1, 2] == pytest.approx(0.3e-9 * 63 / 64)
    assert np.all(late[0] < 0) and np.all(late[2:] < 0)


def test_arrivals_need_64_finite_delays():
    with pytest.raises(ModelError):
        differential.arrivals(np.ones(63))
    delays = np.ones(64)
    delays[3] = np.nan
    with pytest.raises(ModelError):
        differential.arrivals(delays)


# parameter file

def test_parameter_file_keeps_the_model(tmp_path):
    arrival = np.linspace(-1e-10, 1e-10, 4 * behaviour.STEPS).reshape(4, behaviour.STEPS)
    written = model(half(a2=0.1), half(a2=-0.05), arrival)
    parameters.write_differential(tmp_path / "p.json", written, {"corner": "tt"})
    read = parameters.read_differential(tmp_path / "p.json")
    assert read.arrival == pytest.approx(arrival)
    assert differential.figures(read) == pytest.approx(differential.figures(written))


def test_parameter_file_without_arrivals_fails(tmp_path):
    parameters.write_differential(tmp_path / "p.json", model(), {})
    record = json.loads((tmp_path / "p.json").read_text())
    del record["arrival_s"]
    (tmp_path / "q.json").write_text(json.dumps(record))
    with pytest.raises(ModelError):
        parameters.read_differential(tmp_path / "q.json")
    record = json.loads((tmp_path / "p.json").read_text())
    record["arrival_s"][2] = record["arrival_s"][2][:-1]
    (tmp_path / "r.json").write_text(json.dumps(record))
    with pytest.raises(ModelError):
        parameters.read_differential(tmp_path / "r.json")


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "p.json").write_text('{"taps_v": [0.1, 0.2')
    with pytest.raises(ModelError):
        parameters.read_differential(tmp_path / "p.json")


# routed enable delays

def delay_line(enable, slow, fast, typical):
    return (f".model en{enable}_delay d_buffer rise_delay={{vddd < 1.14 ? {slow}n : vddd > 1.26 ? {fast}n : {typical}n}} "
            f"fall_delay={{vddd < 1.14 ? 1.8n : vddd > 1.26 ? 0.8n : 1.1n}} input_load=1f")


def delay_text(count=64):
    return "\n".join(["* routed arrivals", ""] + [delay_line(e, 1.8 + e / 1000, 0.8, 1.2) for e in range(count)])


def test_rise_delays_pick_the_liberty_corner_of_vddd():
    assert rise_delays(delay_text(), 1.08)[10] == pytest.approx(1.81e-9)
    assert rise_delays(delay_text(), 1.32) == pytest.approx(np.full(64, 0.8e-9))
    assert rise_delays(delay_text(), 1.2) == pytest.approx(np.full(64, 1.2e-9))


def test_rise_delays_refuse_a_missing_or_unread_enable():
    with pytest.raises(BenchError):
        rise_delays(delay_text(63), 1.2)
    garbled = delay_text().replace("rise_delay={vddd < 1.14 ? 1.805n", "rise_delay={1.805n", 1)
    with pytest.raises(BenchError):
        rise_delays(garbled, 1.2)


# draws of the difference

SPREAD = {"level": 1e-3, "a1": 1e-4, "a2": 1e-2, "a3": 1e-3, "residual": 1e-13}


def test_differential_draws_repeat_with_their_seed():
    first = draws.run_differential_draws(model(), SPREAD, count=20)
    second = draws.run_differential_draws(model(), SPREAD, count=20)
    assert np.array_equal(first["full"], second["full"])


def test_drawn_halves_bend_on_their_own():
    result = draws.run_differential_draws(model(), SPREAD, count=20)
    hd2 = draws.FIGURES.index("hd2_dbc")
    # equal halves would cancel every even harmonic
    assert np.all(result["full"][:, hd2] > -150)


def test_worst_of_groups_picks_each_group_worst_in_either_order():
    values = np.array([-80.0] * 15 + [-61.0] + [-90.0] * 16)
    assert draws.worst_of_groups(values).tolist() == [-61.0, -90.0]
    assert draws.worst_of_groups(values[::-1]).tolist() == [-90.0, -61.0]
    with pytest.raises(draws.DrawError):
        draws.worst_of_groups(np.zeros(15))


def test_spread_record_round_trip_and_garbled(tmp_path):
    spread = {**SPREAD, "samples": 16, "residual_diff": 2e-13, "model_samples": 2}
    draws.write_spread(tmp_path / "s.json", spread, "a test run")
    assert draws.read_spread(tmp_path / "s.json") == pytest.approx({key: spread[key] for key in draws.SPREAD_KEYS})
    record = json.loads((tmp_path / "s.json").read_text())
    record["a2"] = "wide"
    (tmp_path / "t.json").write_text(json.dumps(record))
    with pytest.raises(draws.DrawError):
        draws.read_spread(tmp_path / "t.json")
    with pytest.raises(draws.DrawError):
        draws.read_spread(tmp_path / "missing.json")
