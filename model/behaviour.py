from dataclasses import dataclass

import numpy as np

from .measure.spectrum import HIGHEST_ORDER, fundamental_mv, hd_dbc, spur_dbc, thd_dbc

STEPS = 30
TAPS = 16
SHIFTS = (0, 3, 5, 8)
CLOCK_HZ = 60e6
STEP_S = 1 / CLOCK_HZ
PERIOD_S = STEPS * STEP_S
FUNDAMENTAL_HZ = 1 / PERIOD_S
ORDERS = np.arange(HIGHEST_ORDER + 1)


class ModelError(ValueError):
    pass


@dataclass
class Settling:
    """Area of a step's error, in V s: the lag of the switch or buffer and the kick of a switch's charge.

    area = -step (tau + tau_slope v + tau_step |step|) + kick + kick_slope v + kick_curve v^2,
    with v the new level less the middle of the ladder span.
    """
    tau: float
    tau_slope: float
    tau_step: float
    kick: float
    kick_slope: float
    kick_curve: float


@dataclass
class Buffer:
    """Unity-gain buffer: y = level + a1 u + a2 u^2 + a3 u^3 with u = x - middle, and one pole."""
    level: float
    a1: float
    a2: float
    a3: float
    pole_hz: float


@dataclass
class Path:
    """One array, its column and its buffer.

    residual holds the part of each step's column area that the smooth settling terms leave,
    from each switch's own mismatch and the kicks between arrays. buffer_settling is the buffer's
    own step error beyond its pole, from its input pair's large-signal response to the kicks.
    """
    shift: int
    settling: Settling
    residual: np.ndarray
    buffer: Buffer
    buffer_settling: Settling
    weight: float


@dataclass
class Filter:
    """Two-pole low-pass from the sum of the buffers to out: 1 / (1 + s b1 + s^2 b2)."""
    b1: float
    b2: float


def tap_of_step(step):
    step %= STEPS
    return min(step, STEPS - step)


def ladder_taps(segments, bottom, top):
    """Tap voltages of a chain of segment resistances between the bottom and top tap levels."""
    segments = np.asarray(segments, dtype=float)
    if segments.shape != (TAPS - 1,) or not np.all(segments > 0):
        raise ModelError(f"{TAPS - 1} positive segment resistances expected")
    share = np.concatenate(([0.0], np.cumsum(segments))) / np.sum(segments)
    return bottom + (top - bottom) * share


def column_levels(taps, shift):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise ModelError(f"{taps.size} tap levels, {TAPS} expected")
    return np.array([taps[tap_of_step(k + shift)] for k in range(STEPS)])


def settling_areas(levels, settling, middle):
    step = levels - np.roll(levels, 1)
    v = levels - middle
    lag = settling.tau + settling.tau_slope * v + settling.tau_step * np.abs(step)
    kick = settling.kick + settling.kick_slope * v + settling.kick_curve * v**2
    return -step * lag + kick


def arrival_areas(levels, arrival):
    """Area of each step whose switch turns on arrival seconds late, one arrival a step."""
    return -(levels - np.roll(levels, 1)) * arrival


def buffer_levels(levels, buffer, middle):
    u = levels - middle
    output = buffer.level + buffer.a1 * u + buffer.a2 * u**2 + buffer.a3 * u**3
    slope = buffer.a1 + 2 * buffer.a2 * u + 3 * buffer.a3 * u**2
    return output, slope


def staircase_harmonics(levels, areas):
    """Complex Fourier coefficients of held levels plus one area impulse at the start of each step."""
    k = np.arange(STEPS)
    phase = np.exp(-2j * np.pi * np.outer(ORDERS, k) / STEPS)
    omega = 2 * np.pi * ORDERS * FUNDAMENTAL_HZ
    hold = np.full(ORDERS.size, STEP_S, dtype=complex)
    nonzero = ORDERS > 0
    hold[nonzero] = (1 - np.exp(-1j * omega[nonzero] * STEP_S)) / (1j * omega[nonzero])
    return (phase @ levels * hold + phase @ areas) / PERIOD_S


def pole(pole_hz):
    return 1 / (1 + 1j * ORDERS * FUNDAMENTAL_HZ / pole_hz)


def filter_response(filter):
    s = 2j * np.pi * ORDERS * FUNDAMENTAL_HZ
    return 1 / (1 + s * filter.b1 + s**2 * filter.b2)


def path_harmonics(taps, path, middle, arrival=0.0):
    levels = column_levels(taps, path.shift)
    areas = settling_areas(levels, path.settling, middle) + path.residual + arrival_areas(levels, arrival)
    output, slope = buffer_levels(levels, path.buffer, middle)
    own = settling_areas(levels, path.buffer_settling, middle)
    return staircase_harmonics(output, areas * slope + own) * pole(path.buffer.pole_hz)


def output_harmonics(taps, middle, paths, filter):
    total = sum(path.weight * path_harmonics(taps, path, middle) for path in paths)
    return total * filter_response(filter)


def amplitudes(harmonics):
    result = 2 * np.abs(harmonics)
    result[0] = abs(harmonics[0].real)
    return result


def figures(taps, middle, paths, filter):
    return spectrum_figures(amplitudes(output_harmonics(taps, middle, paths, filter)))


def spectrum_figures(levels):
    return {
        "thd_dbc": thd_dbc(levels),
        "hd2_dbc": hd_dbc(levels, 2),
        "hd3_dbc": hd_dbc(levels, 3),
        "hd5_dbc": hd_dbc(levels, 5),
        "spur_dbc": spur_dbc(levels),
        "fundamental_mv": fundamental_mv(levels),
    }

