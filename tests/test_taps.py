import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.measure.rawfile import RawFileError
from model.measure.taps import TapsError, comb_sequence, figures, read_taps, tap_of_step

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "core_taps_op.sp"
GENERATED = ROOT / "build" / "tests" / "taps"

LOW = 0.166
SPAN = 0.218
J = np.arange(16)


def cosine_taps(extra_order=None, extra_volts=0.0):
    taps = LOW + SPAN * (1 - np.cos(np.pi * J / 15)) / 2
    if extra_order:
        taps = taps + extra_volts * np.cos(extra_order * np.pi * J / 15)
    return taps


def comb_gain(order, shifts=(0, 3, 5, 8)):
    return abs(sum(np.exp(-2j * np.pi * order * shift / 30) for shift in shifts))


# sequence

def test_ring_visits_taps_up_and_down():
    assert [tap_of_step(k) for k in range(31)] == list(range(16)) + list(range(14, -1, -1))


def test_ideal_ladder_has_no_distortion():
    assert figures(cosine_taps())["taps_thd_dbc"] < -200


def test_seventh_order_tap_error_passes_comb_at_its_gain():
    # a tap pattern cos(7 pi j / 15) is exactly the 7th harmonic of the stepped wave
    volts = 0.25e-3
    expected = 20 * math.log10(volts / (SPAN / 2) * comb_gain(7) / comb_gain(1))
    assert expected == pytest.approx(-56.97, abs=0.01)

    result = figures(cosine_taps(7, volts))
    assert result["taps_hd7_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["taps_thd_dbc"] == pytest.approx(expected, abs=0.01)

    doubled = figures(cosine_taps(7, 2 * volts))
    assert doubled["taps_hd7_dbc"] - result["taps_hd7_dbc"] == pytest.approx(6.02, abs=0.01)


def test_comb_nulls_third_order_and_wrong_shift_brings_it_back():
    taps = cosine_taps(3, 1e-3)
    assert figures(taps)["taps_hd3_dbc"] < -200

    wrong = figures(taps, shifts=(0, 3, 4, 8))["taps_hd3_dbc"]
    expected = 20 * math.log10(1e-3 / (SPAN / 2) * comb_gain(3, (0, 3, 4, 8)) / comb_gain(1, (0, 3, 4, 8)))
    assert wrong == pytest.approx(expected, abs=0.01)
    assert wrong > -60


def test_sequence_reads_array_shifts_forward():
    taps = cosine_taps()
    sequence = comb_sequence(taps, shifts=(3,))
    assert sequence[0] == pytest.approx(taps[3])
    assert sequence[14] == pytest.approx(taps[13])


def test_wrong_tap_count_fails():
    with pytest.raises(TapsError):
        comb_sequence(np.zeros(15))
    with pytest.raises(TapsError):
        comb_sequence(np.full(16, np.nan))


# raw files written by ngspice at test time

@pytest.fixture(scope="module")
def tap_raw():
    GENERATED.mkdir(parents=True, exist_ok=True)
    path = GENERATED / "core_taps.raw"
    path.unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", str(CASE)], cwd=GENERATED, check=True, capture_output=True, timeout=120)
    assert path.is_file()
    return path


def test_operating_point_case_reads_as_ideal(tap_raw):
    taps = read_taps(tap_raw)
    np.testing.assert_allclose(taps, cosine_taps(), atol=1e-9)
    assert figures(taps)["taps_thd_dbc"] < -200


def test_truncated_raw_fails(tap_raw, tmp_path):
    path = tmp_path / "core_taps.raw"
    path.write_bytes(tap_raw.read_bytes()[:-20])
    with pytest.raises(RawFileError):
        read_taps(path)


def test_missing_tap_fails(tap_raw, tmp_path):
    data = tap_raw.read_bytes()
    assert data.count(b"v(xcore.tap9)\t") == 1
    path = tmp_path / "core_taps.raw"
    path.write_bytes(data.replace(b"v(xcore.tap9)\t", b"v(xcore.tapx)\t"))
    with pytest.raises(RawFileError):
        read_taps(path)


def test_command_line_fails_without_file(tmp_path):
    result = subprocess.run(["python3", str(ROOT / "model" / "measure" / "taps.py"), str(tmp_path / "none.raw")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "taps:" in result.stderr
