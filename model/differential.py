from dataclasses import dataclass

import numpy as np

from .behaviour import (SHIFTS, STEPS, Filter, ModelError, amplitudes, filter_response, path_harmonics,
                        spectrum_figures, tap_of_step)
from .measure.spectrum import fundamental_mv, thd_dbc


@dataclass
class Half:
    """Four paths of one half, each array, column and buffer, and the half's own filter."""
    paths: list
    filter: Filter


@dataclass
class Differential:
    """beitone_diff: one ladder read by two halves.

    The negative arrays take the taps in reverse order, so they read the ladder upside down. Twins
    switch on one enable, so arrival[a][k], the lateness of the enable that array a turns on at
    step k, is the same for both halves.
    """
    taps: np.ndarray
    middle: float
    positive: Half
    negative: Half
    arrival: np.ndarray


def enable_of_step(array, step):
    return 16 * array + tap_of_step(step + SHIFTS[array])


def arrivals(rise_delays):
    """Lateness of each array's enable at each step, from the 64 routed rise delays, against their mean."""
    rise_delays = np.asarray(rise_delays, dtype=float)
    if rise_delays.shape != (64,) or not np.all(np.isfinite(rise_delays)):
        raise ModelError(f"{rise_delays.size} enable delays, 64 expected")
    late = rise_delays - rise_delays.mean()
    return np.array([[late[enable_of_step(a, k)] for k in range(STEPS)] for a in range(len(SHIFTS))])


def half_harmonics(taps, middle, half, arrival):
    total = sum(path.weight * path_harmonics(taps, path, middle, arrival[SHIFTS.index(path.shift)])
                for path in half.paths)
    return total * filter_response(half.filter)


def output_harmonics(model):
    outp = half_harmonics(model.taps, model.middle, model.positive, model.arrival)
    outn = half_harmonics(model.taps[::-1], model.middle, model.negative, model.arrival)
    return outp, outn


def figures(model):
    outp, outn = output_harmonics(model)
    levels = amplitudes(outp - outn)
    common = amplitudes((outp + outn) / 2)
    return {**spectrum_figures(levels), "cm_fundamental_mv": fundamental_mv(common),
            "outp_thd_dbc": thd_dbc(amplitudes(outp))}
