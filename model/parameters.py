import json
import math

import numpy as np

from . import differential
from .behaviour import (SHIFTS, STEPS, TAPS, Buffer, Filter, ModelError, Path, Settling, buffer_levels,
                        column_levels, settling_areas)

ARRAYS = len(SHIFTS)


# fits from block benches

def step_areas(t, column, edges):
    """Held level and error area of each step between successive edges of one period."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (STEPS + 1,) or np.any(np.diff(edges) <= 0):
        raise ModelError(f"{STEPS + 1} rising edge times expected for one period")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ModelError("the record does not hold the whole period")
    levels = np.empty(STEPS)
    areas = np.empty(STEPS)
    for k in range(STEPS):
        inside = (t > edges[k]) & (t < edges[k + 1])
        times = np.concatenate(([edges[k]], t[inside], [edges[k + 1]]))
        values = np.interp(times, t, column)
        levels[k] = values[-1]
        areas[k] = np.trapezoid(values - levels[k], times)
    return levels, areas


def fit_settling(levels, areas, middle):
    levels = np.asarray(levels, dtype=float)
    step = levels - np.roll(levels, 1)
    v = levels - middle
    terms = np.column_stack([-step, -step * v, -step * np.abs(step), np.ones(STEPS), v, v**2])
    coefficients, _, rank, _ = np.linalg.lstsq(terms, np.asarray(areas, dtype=float), rcond=None)
    if rank < terms.shape[1]:
        raise ModelError("the steps do not determine the settling terms")
    return Settling(*map(float, coefficients))


def model_order(levels, taps, shift):
    """Rotation that puts a period of measured step levels in the model's order for this shift.

    Any other rotation misses by a whole step of the ladder somewhere, so the best one must fit
    four times better than the next; a column that a faulty buffer disturbs still finds its order.
    """
    expected = column_levels(taps, shift)
    misfit = np.array([np.max(np.abs(np.roll(levels, -r) - expected)) for r in range(STEPS)])
    best, second = np.argsort(misfit)[:2]
    if not misfit[best] < 0.25 * misfit[second]:
        raise ModelError(f"the measured steps fit no rotation of the taps of shift {shift} "
                         f"({1e3 * misfit[best]:.2f} mV off at best, {1e3 * misfit[second]:.2f} mV next)")
    return (np.arange(STEPS) + best) % STEPS


def settling_residual(levels, areas, settling, middle):
    return np.asarray(areas, dtype=float) - settling_areas(np.asarray(levels, dtype=float), settling, middle)


def buffer_own_areas(levels, areas, outputs, output_areas, buffer, middle):
    """The buffer's step areas less its column's through its gain and less the lag of its pole."""
    _, slope = buffer_levels(np.asarray(levels, dtype=float), buffer, middle)
    lag = 1 / (2 * np.pi * buffer.pole_hz)
    step = np.asarray(outputs) - np.roll(outputs, 1)
    return np.asarray(output_areas) - slope * np.asarray(areas) + step * lag


def fit_buffer(inputs, outputs, middle, pole_hz):
    inputs = np.asarray(inputs, dtype=float)
    if np.unique(np.round(inputs, 6)).size < 4:
        raise ModelError("a cubic needs at least four distinct input levels")
    a3, a2, a1, level = np.polyfit(inputs - middle, np.asarray(outputs, dtype=float), 3)
    return Buffer(float(level), float(a1), float(a2), float(a3), float(pole_hz))


def fit_weights(buffers, out):
    """Share of each buffer in the sum node, from the operating points of every ring state."""
    buffers = np.asarray(buffers, dtype=float)
    weights, _, rank, _ = np.linalg.lstsq(buffers.T, np.asarray(out, dtype=float), rcond=None)
    if rank < buffers.shape[0]:
        raise ModelError("the ring states do not separate the buffers")
    return [float(w) for w in weights]


def fit_pole(frequencies, response, at_hz):
    """Pole of 1 / (1 + j f / pole) with the phase lag of the response at at_hz, relative to its lowest frequency.

    A buffer whose loop has little margin, or whose gain is off, still gives the lag that sets its
    share of each harmonic's phase, where a fit over a band would not.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response)
    if not frequencies[0] <= 0.01 * at_hz <= 100 * at_hz <= 100 * frequencies[-1]:
        raise ModelError(f"the response must run from below {0.01 * at_hz:g} Hz to {at_hz:g} Hz or more")
    # a pole's lag is nearly linear in frequency well below it, so the lag is interpolated in frequency
    lag = np.interp(at_hz, frequencies, -np.unwrap(np.angle(response / response[0])))
    if not 0 < lag < np.pi / 2:
        raise ModelError(f"the response lags by {np.degrees(lag):.1f} degrees at {at_hz:g} Hz, not like a pole")
    return float((at_hz - frequencies[0]) / np.tan(lag))


def fit_filter(frequencies, response):
    """b1 and b2 of 1 / (1 + s b1 + s^2 b2), by least squares on 1 / response - 1."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    excess = 1 / np.asarray(response) - 1
    b1 = np.sum(omega * excess.imag) / np.sum(omega**2)
    b2 = -np.sum(omega**2 * excess.real) / np.sum(omega**4)
    if not (b1 > 0 and b2 > 0):
        raise ModelError("the response is not a two-pole low-pass")
    return Filter(float(b1), float(b2))


# parameter file

def _path_records(paths):
    return [{"shift": p.shift, "weight": p.weight, "settling": vars(p.settling),
             "residual": [float(x) for x in p.residual], "buffer": vars(p.buffer),
             "buffer_settling": vars(p.buffer_settling)} for p in paths]


def write(path, taps, middle, paths, filter, notes):
    record = {
        "taps_v": [float(v) for v in taps],
        "middle_v": float(middle),
        "paths": _path_records(paths),
        "filter": vars(filter),
        "notes": notes,
    }
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def write_differential(path, model, notes):
    record = {
        "taps_v": [float(v) for v in model.taps],
        "middle_v": float(model.middle),
        "positive": {"paths": _path_records(model.positive.paths), "filter": vars(model.positive.filter)},
        "negative": {"paths": _path_records(model.negative.paths), "filter": vars(model.negative.filter)},
        "arrival_s": [[float(x) for x in row] for row in model.arrival],
        "notes": notes,
    }
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _fields(record, cls, where):
    names = list(cls.__dataclass_fields__)
    if not isinstance(record, dict) or sorted(record) != sorted(names):
        raise ModelError(f"{where} must hold exactly {', '.join(names)}")
    return cls(**{name: _number(record[name], f"{where}.{name}") for name in names})


def _record(path, keys):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path}: not a parameter file")
    for key in keys:
        if key not in record:
            raise ModelError(f"{path}: no {key}")
    return record


def _taps(path, record):
    taps = record["taps_v"]
    if not isinstance(taps, list) or len(taps) != TAPS:
        raise ModelError(f"{path}: {TAPS} tap levels expected")
    return np.array([_number(v, f"taps_v[{j}]") for j, v in enumerate(taps)]), _number(record["middle_v"], "middle_v")


def _paths(path, entries, where="paths"):
    paths = []
    if not isinstance(entries, list) or len(entries) != ARRAYS:
        raise ModelError(f"{path}: {ARRAYS} {where} expected")
    for a, entry in enumerate(entries):
        name = f"{where}[{a}]"
        if not isinstance(entry, dict) or entry.get("shift") != SHIFTS[a]:
            raise ModelError(f"{path}: {name} must have the shift {SHIFTS[a]}")
        residual = entry.get("residual")
        if not isinstance(residual, list) or len(residual) != STEPS:
            raise ModelError(f"{path}: {name} needs {STEPS} residual areas")
        paths.append(Path(SHIFTS[a],
                          _fields(entry.get("settling"), Settling, f"{name}.settling"),
                          np.array([_number(x, f"{name}.residual[{k}]") for k, x in enumerate(residual)]),
                          _fields(entry.get("buffer"), Buffer, f"{name}.buffer"),
                          _fields(entry.get("buffer_settling"), Settling, f"{name}.buffer_settling"),
                          _number(entry.get("weight"), f"{name}.weight")))
    return paths


def read(path):
    record = _record(path, ("taps_v", "middle_v", "paths", "filter"))
    taps, middle = _taps(path, record)
    return taps, middle, _paths(path, record["paths"]), _fields(record["filter"], Filter, "filter")


def read_differential(path):
    record = _record(path, ("taps_v", "middle_v", "positive", "negative", "arrival_s"))
    taps, middle = _taps(path, record)
    halves = []
    for name in ("positive", "negative"):
        entry = record[name]
        if not isinstance(entry, dict) or "paths" not in entry or "filter" not in entry:
            raise ModelError(f"{path}: {name} must hold paths and filter")
        halves.append(differential.Half(_paths(path, entry["paths"], f"{name}.paths"),
                                        _fields(entry["filter"], Filter, f"{name}.filter")))
    arrival = record["arrival_s"]
    if not isinstance(arrival, list) or len(arrival) != ARRAYS or any(
            not isinstance(row, list) or len(row) != STEPS for row in arrival):
        raise ModelError(f"{path}: arrival_s must hold {STEPS} arrivals for each of {ARRAYS} arrays")
    arrival = np.array([[_number(x, f"arrival_s[{a}][{k}]") for k, x in enumerate(row)]
                        for a, row in enumerate(arrival)])
    return differential.Differential(taps, middle, *halves, arrival)
