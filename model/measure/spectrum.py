import math
import os

import numpy as np

if __package__:
    from .command import print_figures, raw_path, run
    from .rawfile import find_vector, read_raw
else:
    from command import print_figures, raw_path, run
    from rawfile import find_vector, read_raw

PERIOD = 500e-9
HIGHEST_ORDER = 32

# 4096 points put 122 ps between samples, finer than the simulator's own step, so the
# resampling adds no aliasing: only content near the 4064th harmonic could fold onto the 32nd
POINTS = 4096

SETTLED_BAND = 0.01
# power-down release in benches/tone.sp
DEFAULT_RELEASE = 20e-9


class SpectrumError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SpectrumError("time and voltage must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpectrumError("non-finite time or voltage")
    if np.any(np.diff(t) < 0):
        raise SpectrumError("time is not increasing")
    return t, v


def _covers(t, start, step):
    return t[0] <= start + 1e-3 * step


def harmonic_amplitudes(t, v, period=PERIOD, end=None):
    t, v = _checked(t, v)
    end = t[-1] if end is None else end
    step = period / POINTS
    start = end - period
    if not _covers(t, start, step) or end > t[-1]:
        raise SpectrumError(f"the record ({t[0]:.4g} s to {t[-1]:.4g} s) does not hold "
                            f"the period {start:.4g} s to {end:.4g} s")

    samples = np.interp(start + step * np.arange(POINTS), t, v)
    spectrum = np.fft.rfft(samples) / POINTS

    amplitudes = 2 * np.abs(spectrum[:HIGHEST_ORDER + 1])
    amplitudes[0] = abs(spectrum[0].real)
    return amplitudes


def _fundamental(amplitudes):
    if not amplitudes[1] > 0:
        raise SpectrumError("no fundamental in the period")
    return amplitudes[1]


def hd_dbc(amplitudes, order):
    return 20 * math.log10(amplitudes[order] / _fundamental(amplitudes))


def thd_dbc(amplitudes):
    power = np.sum(np.square(amplitudes[2:12]))
    return 10 * math.log10(power / _fundamental(amplitudes) ** 2)


def spur_dbc(amplitudes):
    return 20 * math.log10(np.max(amplitudes[28:33]) / _fundamental(amplitudes))


def fundamental_mv(amplitudes):
    return 1e3 * amplitudes[1]


def fundamental_track(t, v, t_release, period=PERIOD):
    t, v = _checked(t, v)
    step = period / POINTS
    end = t[-1]
    if end < t_release + period:
        raise SpectrumError(f"the record ends at {end:.4g} s, before one period "
                            f"after release at {t_release:.4g} s")
    if not _covers(t, t_release, step):
        raise SpectrumError(f"the record starts at {t[0]:.4g} s, after release "
                            f"at {t_release:.4g} s")

    # window ends on a grid anchored at the end of the record, so the last window is
    # exactly the period that harmonic_amplitudes takes
    windows = int(math.floor((end - t_release - period) / step + 1e-6)) + 1
    count = POINTS + windows - 1
    times = end - step * np.arange(count, 0, -1)
    samples = np.interp(times, t, v)
    samples -= samples.mean()

    # sliding single-bin DFT from a running sum: each window's phase reference moves
    # with it, which leaves the magnitude unchanged
    rotated = samples * np.exp(-2j * np.pi * np.arange(count) / POINTS)
    running = np.concatenate(([0], np.cumsum(rotated)))
    sums = running[POINTS:] - running[:windows]

    ends = times[POINTS - 1:] + step
    return ends, 2 * np.abs(sums) / POINTS


def wakeup_us(t, v, t_release, period=PERIOD):
    ends, amplitudes = fundamental_track(t, v, t_release, period)
    settled = amplitudes[-1]
    if not settled > 0:
        raise SpectrumError("no fundamental in the last period")

    outside = np.flatnonzero(np.abs(amplitudes - settled) > SETTLED_BAND * settled)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return 1e6 * (ends[first] - t_release)


def figures(t, v, t_release):
    amplitudes = harmonic_amplitudes(t, v)
    return {
        "thd_dbc": thd_dbc(amplitudes),
        "hd2_dbc": hd_dbc(amplitudes, 2),
        "hd3_dbc": hd_dbc(amplitudes, 3),
        "hd5_dbc": hd_dbc(amplitudes, 5),
        "spur_dbc": spur_dbc(amplitudes),
        "fundamental_mv": fundamental_mv(amplitudes),
        "wakeup_us": wakeup_us(t, v, t_release),
    }


def differential_figures(t, positive, negative, t_release):
    t, positive = _checked(t, positive)
    t, negative = _checked(t, negative)
    difference = positive - negative
    amplitudes = harmonic_amplitudes(t, difference)
    common = harmonic_amplitudes(t, (positive + negative) / 2)
    return {
        "thd_dbc": thd_dbc(amplitudes),
        "hd2_dbc": hd_dbc(amplitudes, 2),
        "hd3_dbc": hd_dbc(amplitudes, 3),
        "hd5_dbc": hd_dbc(amplitudes, 5),
        "hd7_dbc": hd_dbc(amplitudes, 7),
        "spur_dbc": spur_dbc(amplitudes),
        "fundamental_mv": fundamental_mv(amplitudes),
        "cm_fundamental_mv": fundamental_mv(common),
        "wakeup_us": wakeup_us(t, difference, t_release),
    }


def _release():
    text = os.environ.get("BEITONE_RELEASE_S")
    if text is None:
        return DEFAULT_RELEASE
    try:
        value = float(text)
    except ValueError:
        raise SpectrumError(f"BEITONE_RELEASE_S is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SpectrumError(f"BEITONE_RELEASE_S is not finite: {text!r}")
    return value


def _default_raw():
    # tone_diff writes a raw file of its own name
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and os.path.exists(os.path.join(folder, "tone_diff.raw")):
        return "tone_diff.raw"
    return "tone.raw"


def main(arguments):
    vectors = read_raw(raw_path(arguments, _default_raw(), SpectrumError))
    t = find_vector(vectors, "time")
    if "v(outp)" in vectors or "outp" in vectors:
        positive = find_vector(vectors, "v(outp)", "outp")
        negative = find_vector(vectors, "v(outn)", "outn")
        print_figures(differential_figures(t, positive, negative, _release()), SpectrumError)
        return
    v = find_vector(vectors, "v(out)", "out")
    print_figures(figures(t, v, _release()), SpectrumError)


if __name__ == "__main__":
    run(main, "spectrum")
