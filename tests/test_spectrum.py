import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.measure.rawfile import RawFileError, find_vector, read_raw
from model.measure.spectrum import (
    SpectrumError,
    differential_figures,
    fundamental_mv,
    fundamental_track,
    harmonic_amplitudes,
    hd_dbc,
    spur_dbc,
    thd_dbc,
    wakeup_us,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATED = ROOT / "build" / "tests"
BINARY = GENERATED / "rc_tone_binary.raw"
ASCII = GENERATED / "rc_tone_ascii.raw"

PERIOD = 500e-9
OMEGA = 2 * np.pi / PERIOD
AMPLITUDE = 0.084
CENTRE = 0.275


def uneven_grid(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def tone(t, harmonics=None):
    v = CENTRE + AMPLITUDE * np.sin(OMEGA * t)
    for order, dbc in (harmonics or {}).items():
        v += AMPLITUDE * 10 ** (dbc / 20) * np.sin(order * OMEGA * t + 0.7 * order)
    return v


def switched_cosine(t, t_on):
    return np.where(t >= t_on, AMPLITUDE * np.cos(OMEGA * (t - t_on)), 0.0)


# harmonic levels

def test_hd3_and_hd5_levels():
    t = uneven_grid(1e-6, 0.5e-9)
    amplitudes = harmonic_amplitudes(t, tone(t, {3: -60.0, 5: -71.0}))

    assert hd_dbc(amplitudes, 3) == pytest.approx(-60.0, abs=0.1)
    assert hd_dbc(amplitudes, 5) == pytest.approx(-71.0, abs=0.1)


def test_fundamental_on_uneven_grid():
    t = uneven_grid(1e-6, 1e-9)
    amplitudes = harmonic_amplitudes(t, tone(t, {3: -40.0}))

    assert fundamental_mv(amplitudes) == pytest.approx(84.0, rel=1e-3)


def test_only_last_period_counts():
    t = uneven_grid(1.5e-6, 1e-9)
    v = tone(t) + np.where(t < 1e-6, AMPLITUDE * np.sin(OMEGA * t), 0.0)
    amplitudes = harmonic_amplitudes(t, v)

    assert fundamental_mv(amplitudes) == pytest.approx(84.0, rel=1e-3)


def test_thd_sums_2nd_to_11th():
    t = uneven_grid(1e-6, 0.2e-9)
    amplitudes = harmonic_amplitudes(t, tone(t, {2: -50.0, 11: -53.0, 12: -40.0, 13: -40.0}))
    expected = 10 * math.log10(10 ** -5.0 + 10 ** -5.3)

    assert expected == pytest.approx(-48.24, abs=0.01)
    assert thd_dbc(amplitudes) == pytest.approx(expected, abs=0.05)


# worst pick, both orders

@pytest.mark.parametrize("levels", [
    {28: -52.0, 29: -55.0, 30: -58.0, 31: -61.0, 32: -64.0},
    {28: -64.0, 29: -61.0, 30: -58.0, 31: -55.0, 32: -52.0},
])
def test_spur_takes_largest_of_28th_to_32nd(levels):
    t = uneven_grid(1e-6, 0.1e-9)
    harmonics = {**levels, 27: -40.0, 33: -40.0}
    amplitudes = harmonic_amplitudes(t, tone(t, harmonics))

    assert spur_dbc(amplitudes) == pytest.approx(-52.0, abs=0.1)


# wake-up

def test_wakeup_of_switched_tone():
    t = uneven_grid(2.2e-6, 1e-9)
    v = CENTRE + switched_cosine(t, 700e-9)

    # a window that misses only the first 2.5 ns of a cosine already lies within 1%
    assert wakeup_us(t, v, 100e-9) == pytest.approx(1.1, abs=0.003)


def test_wakeup_ignores_turn_on_step():
    t = uneven_grid(2.2e-6, 1e-9)
    step = np.where(t >= 350e-9, CENTRE * (1 - np.exp(-(t - 350e-9) / 28e-9)), 0.0)
    v = step + switched_cosine(t, 900e-9)

    ends, amplitudes = fundamental_track(t, v, 100e-9)
    early = ends < 900e-9
    settled = amplitudes[-1]
    assert np.any(np.abs(amplitudes[early] - settled) <= 0.01 * settled)

    assert wakeup_us(t, v, 100e-9) == pytest.approx(1.3, abs=0.003)


def test_wakeup_grid_is_fine():
    t = uneven_grid(2.2e-6, 1e-9)
    ends, _ = fundamental_track(t, tone(t), 100e-9)

    assert ends[0] >= 600e-9
    assert ends[-1] == pytest.approx(2.2e-6, abs=1e-15)
    assert np.max(np.diff(ends)) <= 1e-9


def test_record_too_short_raises():
    t = uneven_grid(550e-9, 1e-9)
    with pytest.raises(SpectrumError):
        wakeup_us(t, tone(t), 100e-9)

    t = uneven_grid(450e-9, 1e-9)
    with pytest.raises(SpectrumError):
        harmonic_amplitudes(t, tone(t))


def test_record_after_release_raises():
    t = uneven_grid(2.2e-6, 1e-9)
    keep = t > 150e-9
    with pytest.raises(SpectrumError):
        wakeup_us(t[keep], tone(t[keep]), 100e-9)


def test_non_finite_samples_raise():
    t = uneven_grid(1e-6, 1e-9)
    v = tone(t)
    v[len(v) // 2] = np.nan
    with pytest.raises(SpectrumError):
        harmonic_amplitudes(t, v)


# raw files

# the cases are written by ngspice itself at the start of the session, so the reader is
# tested on the real format without a waveform in the repository
@pytest.fixture(scope="session", autouse=True)
def raw_cases():
    GENERATED.mkdir(parents=True, exist_ok=True)
    for path in (BINARY, ASCII):
        path.unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", str(CASES / "rc_tone.sp")], cwd=GENERATED,
                   check=True, capture_output=True, timeout=120)
    assert BINARY.is_file() and ASCII.is_file()

def edited(source, old, new, folder):
    data = source.read_bytes()
    assert data.count(old) == 1
    path = folder / source.name
    path.write_bytes(data.replace(old, new))
    return path


def test_binary_and_ascii_cases_agree():
    binary = read_raw(BINARY)
    text = read_raw(ASCII)

    assert list(binary) == ["time", "v(out)"]
    assert list(text) == ["time", "v(out)"]
    assert binary["time"].size == 1520
    assert binary["time"][-1] == pytest.approx(1.5e-6)
    np.testing.assert_allclose(binary["time"], text["time"], rtol=1e-14, atol=0)
    np.testing.assert_allclose(binary["v(out)"], text["v(out)"], rtol=1e-14, atol=0)


def test_missing_vector_raises():
    vectors = read_raw(BINARY)
    assert find_vector(vectors, "v(out)", "out") is vectors["v(out)"]
    with pytest.raises(RawFileError):
        find_vector(vectors, "v(in)", "in")


def truncated_data(folder):
    path = folder / "truncated.raw"
    path.write_bytes(BINARY.read_bytes()[:-100])
    return path


def truncated_header(folder):
    path = folder / "truncated.raw"
    path.write_bytes(BINARY.read_bytes()[:150])
    return path


def not_a_number(folder):
    data = bytearray(BINARY.read_bytes())
    data[-8:] = np.array([np.nan]).tobytes()
    path = folder / "nan.raw"
    path.write_bytes(bytes(data))
    return path


BROKEN_BINARY = {
    "truncated data": truncated_data,
    "truncated header": truncated_header,
    "not a number": not_a_number,
    "more points declared": lambda folder: edited(BINARY, b"Points: 1520", b"Points: 1521", folder),
    "fewer points declared": lambda folder: edited(BINARY, b"Points: 1520", b"Points: 1519", folder),
    "unreadable count": lambda folder: edited(BINARY, b"Points: 1520", b"Points: 15x0", folder),
    "variable count": lambda folder: edited(BINARY, b"Variables: 2", b"Variables: 3", folder),
    "no data marker": lambda folder: edited(BINARY, b"Binary:", b"Binery:", folder),
    "complex data": lambda folder: edited(BINARY, b"Flags: real", b"Flags: complex", folder),
    "no variable list": lambda folder: edited(BINARY, b"Variables:\n", b"", folder),
    "garbled variable": lambda folder: edited(BINARY, b"\t1\tv(out)", b"\t7\tv(out)", folder),
    "junk in header": lambda folder: edited(BINARY, b"Transient Analysis", b"\xff\xfe" * 9, folder),
}

BROKEN_ASCII = {
    "unreadable value": lambda folder: edited(ASCII, b" 7\t", b" 7\tabc", folder),
    "not a number": lambda folder: edited(ASCII, b" 1519\t1.5", b" 1519\tnan", folder),
    "point misnumbered": lambda folder: edited(ASCII, b"\n 12\t", b"\n 21\t", folder),
    "more points declared": lambda folder: edited(ASCII, b"Points: 1520", b"Points: 1521", folder),
    "truncated": lambda folder: edited(ASCII, ASCII.read_bytes().rsplit(b" 1519\t", 1)[1], b"", folder),
}


@pytest.mark.parametrize("breakage", BROKEN_BINARY.values(), ids=BROKEN_BINARY.keys())
def test_broken_binary_raises(breakage, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(breakage(tmp_path))


@pytest.mark.parametrize("breakage", BROKEN_ASCII.values(), ids=BROKEN_ASCII.keys())
def test_broken_ascii_raises(breakage, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(breakage(tmp_path))


# command line

def run(arguments=(), **environment):
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "BEITONE_RELEASE_S")}
    env.update(environment)
    return subprocess.run([sys.executable, "model/measure/spectrum.py", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parsed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals
        figures[name] = float(value)
    return figures


def test_cli_in_signoff_dir(tmp_path):
    (tmp_path / "tone.raw").write_bytes(BINARY.read_bytes())
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr

    figures = parsed(result.stdout)
    assert list(figures) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "hd5_dbc", "spur_dbc",
                             "fundamental_mv", "wakeup_us"]

    # the 1 kohm and 2 pF of the case pass 0.99968 at 2 MHz and 0.99717 at 6 MHz
    assert figures["fundamental_mv"] == pytest.approx(84 * 0.99968, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-60.02, abs=0.1)
    assert figures["thd_dbc"] == pytest.approx(-60.02, abs=0.1)
    assert figures["hd2_dbc"] < -100
    assert figures["hd5_dbc"] < -100
    assert figures["spur_dbc"] < -100
    # the window ending at 0.9 us is the first that holds the cosine alone, and the default release is 20 ns
    assert figures["wakeup_us"] == pytest.approx(0.88, abs=0.005)


def test_cli_release_and_node_name(tmp_path):
    path = edited(ASCII, b"\tv(out)\t", b"\tout\t", tmp_path)
    result = run([path], BEITONE_RELEASE_S="200e-9")
    assert result.returncode == 0, result.stderr
    assert parsed(result.stdout)["wakeup_us"] == pytest.approx(0.7, abs=0.005)


def test_cli_without_signoff_dir_fails():
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("environment", [
    {"BEITONE_RELEASE_S": "soon"},
    {"BEITONE_RELEASE_S": "1.2e-6"},
])
def test_cli_bad_release_fails(environment):
    result = run([BINARY], **environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


@pytest.mark.parametrize("breakage", [
    BROKEN_BINARY["truncated data"],
    BROKEN_BINARY["junk in header"],
    BROKEN_BINARY["more points declared"],
    BROKEN_ASCII["unreadable value"],
    BROKEN_ASCII["truncated"],
    lambda folder: edited(BINARY, b"\tv(out)\t", b"\tv(in)\t", folder),
    lambda folder: folder / "absent.raw",
], ids=["truncated", "garbled", "point count", "bad ascii", "truncated ascii",
        "no output vector", "no file"])
def test_cli_broken_input_fails(breakage, tmp_path):
    result = run([breakage(tmp_path)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("spectrum: ")


# pseudo-differential output

def halves(t, harmonics=None, negative_gain=1.0, common=0.0):
    """outp and outn about the common level: odd orders change sign between the halves, even
    orders do not, as half a period's delay makes them; harmonics maps an order to its dBc in
    each half."""
    positive = np.full_like(t, CENTRE) + common * np.sin(OMEGA * t)
    negative = np.full_like(t, CENTRE) + common * np.sin(OMEGA * t)
    positive += AMPLITUDE * np.sin(OMEGA * t)
    negative -= negative_gain * AMPLITUDE * np.sin(OMEGA * t)
    for order, dbc in (harmonics or {}).items():
        wave = AMPLITUDE * 10 ** (dbc / 20) * np.sin(order * OMEGA * t + 0.7 * order)
        positive += wave
        negative += wave * (-1) ** order
    return positive, negative


def test_difference_keeps_odd_and_cancels_even_orders():
    t = uneven_grid(1e-6, 0.2e-9)
    positive, negative = halves(t, {2: -50.0, 3: -60.0, 5: -66.0, 7: -70.0, 4: -55.0})
    result = differential_figures(t, positive, negative, 20e-9)

    assert result["fundamental_mv"] == pytest.approx(168.0, rel=1e-3)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result["hd5_dbc"] == pytest.approx(-66.0, abs=0.1)
    assert result["hd7_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert result["hd2_dbc"] < -100
    expected = 10 * math.log10(10 ** -6.0 + 10 ** -6.6 + 10 ** -7.0)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.05)
    assert result["cm_fundamental_mv"] < 1e-6


def test_unequal_halves_leave_even_orders_and_common_mode():
    t = uneven_grid(1e-6, 0.2e-9)
    positive, negative = halves(t, negative_gain=0.9)
    negative += AMPLITUDE * 1e-3 * np.sin(2 * OMEGA * t)
    result = differential_figures(t, positive, negative, 20e-9)

    # 1.9 times the single amplitude in the difference, 0.05 times in the common mode
    assert result["fundamental_mv"] == pytest.approx(1.9 * 84.0, rel=1e-3)
    assert result["cm_fundamental_mv"] == pytest.approx(0.05 * 84.0, rel=1e-3)
    assert result["hd2_dbc"] == pytest.approx(-60.0 - 20 * math.log10(1.9), abs=0.1)


def test_common_mode_fundamental_is_not_in_the_difference():
    t = uneven_grid(1e-6, 0.2e-9)
    positive, negative = halves(t, common=0.01)
    result = differential_figures(t, positive, negative, 20e-9)

    assert result["cm_fundamental_mv"] == pytest.approx(10.0, rel=1e-3)
    assert result["fundamental_mv"] == pytest.approx(168.0, rel=1e-3)


def test_swapped_halves_read_the_same():
    t = uneven_grid(1e-6, 0.2e-9)
    positive, negative = halves(t, {3: -60.0, 7: -72.0}, negative_gain=0.95)
    forward = differential_figures(t, positive, negative, 20e-9)
    swapped = differential_figures(t, negative, positive, 20e-9)

    for name in forward:
        assert swapped[name] == pytest.approx(forward[name], abs=1e-9)


@pytest.mark.parametrize("orders", [(28, 32), (32, 28)])
def test_differential_spur_takes_largest(orders):
    t = uneven_grid(1e-6, 0.1e-9)
    positive, negative = halves(t)
    larger, smaller = orders
    # on outp alone, so each reads 6 dB lower against the doubled fundamental
    positive += AMPLITUDE * 10 ** (-46.0 / 20) * np.sin(larger * OMEGA * t)
    positive += AMPLITUDE * 10 ** (-52.0 / 20) * np.sin(smaller * OMEGA * t)
    result = differential_figures(t, positive, negative, 20e-9)

    assert result["spur_dbc"] == pytest.approx(-46.0 - 20 * math.log10(2), abs=0.1)


def test_differential_wakeup():
    t = uneven_grid(2.2e-6, 1e-9)
    positive = CENTRE + switched_cosine(t, 700e-9)
    negative = CENTRE - switched_cosine(t, 700e-9)

    assert differential_figures(t, positive, negative, 100e-9)["wakeup_us"] == pytest.approx(1.1, abs=0.003)


def test_differential_halves_of_unequal_length_raise():
    t = uneven_grid(1e-6, 0.2e-9)
    positive, negative = halves(t)
    with pytest.raises(SpectrumError):
        differential_figures(t, positive, negative[:-1], 20e-9)


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: tone_diff case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines += ["Binary:"]
    data = np.stack([vectors[name] for name in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    return path


def differential_case(folder, name="tone_diff.raw"):
    t = uneven_grid(1.02e-6, 0.2e-9)
    positive, negative = halves(t, {3: -60.0, 2: -50.0})
    return write_raw(folder / name, {"time": t, "v(outp)": positive, "v(outn)": negative})


def test_cli_differential_in_signoff_dir(tmp_path):
    differential_case(tmp_path)
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr

    figures = parsed(result.stdout)
    assert list(figures) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "hd5_dbc", "hd7_dbc", "spur_dbc",
                             "fundamental_mv", "cm_fundamental_mv", "wakeup_us"]
    assert figures["fundamental_mv"] == pytest.approx(168.0, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd2_dbc"] < -100


def test_cli_single_ended_raw_beside_is_not_read(tmp_path):
    differential_case(tmp_path)
    (tmp_path / "tone.raw").write_bytes(BINARY.read_bytes())
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "cm_fundamental_mv" in parsed(result.stdout)


def without_outn(folder):
    t = uneven_grid(1.02e-6, 0.2e-9)
    positive, _ = halves(t)
    return write_raw(folder / "tone_diff.raw", {"time": t, "v(outp)": positive})


def garbled_differential(folder):
    path = differential_case(folder, "whole.raw")
    broken = folder / "tone_diff.raw"
    broken.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    return broken


def truncated_differential(folder):
    path = differential_case(folder, "whole.raw")
    broken = folder / "tone_diff.raw"
    broken.write_bytes(path.read_bytes()[:-24])
    return broken


@pytest.mark.parametrize("breakage", [without_outn, garbled_differential, truncated_differential],
                         ids=["no outn", "garbled", "truncated"])
def test_cli_broken_differential_input_fails(breakage, tmp_path):
    breakage(tmp_path)
    result = run(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("spectrum: ")
