import numpy as np
import pytest

from model import behaviour, draws
from model.behaviour import Buffer, Filter, Path, Settling
from model.draws import DrawError

MIDDLE = 0.275
STILL = Settling(0, 0, 0, 0, 0, 0)


def cosine_taps():
    return MIDDLE - 0.109 * np.cos(np.pi * np.arange(behaviour.TAPS) / 15)


def paths(residual=0.0):
    return [Path(shift, STILL, np.full(behaviour.STEPS, residual), Buffer(MIDDLE, 1.0, 0.0, 0.0, 90e6), STILL, 0.25)
            for shift in behaviour.SHIFTS]


# worst, median and share

def test_summary_picks_the_worst_in_either_order():
    values = [-80.0, -61.0, -70.0, -90.0]
    for ordered in (values, values[::-1]):
        result = draws.summary(ordered)
        assert result["worst"] == -61.0
        assert result["median"] == pytest.approx(-75.0)
        assert result["share"] == pytest.approx(0.75)


def test_summary_counts_a_draw_at_the_limit_as_within():
    assert draws.summary([-62.0, -61.9])["share"] == pytest.approx(0.5)


def test_summary_refuses_no_draws_or_a_nan():
    with pytest.raises(DrawError):
        draws.summary([])
    with pytest.raises(DrawError):
        draws.summary([-70.0, float("nan")])


# spreads

def buffer_samples(count=8):
    rng = np.random.default_rng(1)
    return [{"offset_mv": rng.normal(0, 2), "amplitude_mv": 109.0, "gain_error_ppm": rng.normal(0, 200),
             "second_order_ppm": rng.normal(0, 60), "third_order_ppm": rng.normal(0, 20)} for _ in range(count)]


def test_buffer_spread_converts_to_polynomial_terms():
    samples = buffer_samples()
    spread = draws.buffer_spread(samples)
    assert spread["level"] == pytest.approx(1e-3 * np.std([s["offset_mv"] for s in samples], ddof=1))
    assert spread["a2"] == pytest.approx(1e-6 * np.std([s["second_order_ppm"] for s in samples], ddof=1) / 0.109)
    assert spread["a3"] == pytest.approx(1e-6 * np.std([s["third_order_ppm"] for s in samples], ddof=1) / 0.109**2)


def test_buffer_spread_refuses_few_or_incomplete_samples():
    with pytest.raises(DrawError):
        draws.buffer_spread(buffer_samples(7))
    samples = buffer_samples()
    del samples[3]["third_order_ppm"]
    with pytest.raises(DrawError):
        draws.buffer_spread(samples)


def test_no_buffer_samples_in_a_folder_fails(tmp_path):
    with pytest.raises(DrawError):
        draws.read_buffer_samples(tmp_path)


def test_residual_spread_is_the_rms_difference():
    nominal = paths()
    samples = [paths(1e-12), paths(-3e-12)]
    assert draws.residual_spread(nominal, samples) == pytest.approx(np.sqrt((1 + 9) / 2) * 1e-12)


def test_residual_spread_needs_two_samples():
    with pytest.raises(DrawError):
        draws.residual_spread(paths(), [paths(1e-12)])


# draws

def test_ladder_draws_without_spread_keep_the_taps(monkeypatch):
    monkeypatch.setattr(draws.ladder, "half_sigma_percent", lambda length: 0.0)
    taps = cosine_taps()
    drawn = draws.draw_taps(np.random.default_rng(2), taps, 5)
    assert drawn == pytest.approx(np.tile(taps, (5, 1)))


def test_ladder_draws_keep_their_ends_and_spread_in_between():
    taps = cosine_taps()
    drawn = draws.draw_taps(np.random.default_rng(2), taps, 2000)
    assert drawn[:, 0] == pytest.approx(taps[0]) and drawn[:, -1] == pytest.approx(taps[-1])
    # tap 8 is the share of segments 1 to 8 in the whole chain; each segment's sigma is that of
    # one half over the square root of two
    segments = np.diff(taps)
    sigma = np.array([draws.ladder.half_sigma_percent(draws.ladder.half_length_um(j)) / 100 / np.sqrt(2)
                      for j in range(1, 16)])
    share = np.sum(segments[:8]) / np.sum(segments)
    weight = (np.arange(1, 16) <= 8) - share
    expected = (taps[-1] - taps[0]) * np.sqrt(np.sum((weight * sigma * segments) ** 2)) / np.sum(segments)
    assert np.std(drawn[:, 8] - taps[8]) == pytest.approx(expected, rel=0.1)


def test_second_factor_removed_keeps_shifts_0_and_3_at_full_weight():
    kept = draws.second_factor_removed(paths())
    assert [p.shift for p in kept] == [0, 3]
    assert sum(p.weight for p in kept) == pytest.approx(1.0)


def test_draws_repeat_with_their_seed():
    spread = {"level": 1e-3, "a1": 1e-4, "a2": 1e-3, "a3": 1e-3, "residual": 1e-12}
    first = draws.run_draws(cosine_taps(), MIDDLE, paths(), Filter(4e-8, 3.6e-16), spread, count=20)
    second = draws.run_draws(cosine_taps(), MIDDLE, paths(), Filter(4e-8, 3.6e-16), spread, count=20)
    assert np.array_equal(first["full"], second["full"])
    # without the second factor the 3rd harmonic of the ladder's mismatch is no longer nulled
    hd3 = draws.FIGURES.index("hd3_dbc")
    assert np.median(first["first"][:, hd3]) > np.median(first["full"][:, hd3])
