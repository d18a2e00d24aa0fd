import numpy as np

if __package__:
    from .command import print_figures, raw_path, run
    from .rawfile import find_vector, read_raw
    from .spectrum import thd_dbc
else:
    from command import print_figures, raw_path, run
    from rawfile import find_vector, read_raw
    from spectrum import thd_dbc

STEPS = 30
TAPS = 16
ARRAYS = 4

# gate 0.3 V above its tap: the nmos at ff_hot passes about 1% of its on conductance there,
# at tt and ss_cold far less, so a gap measured at this level is the least at every corner
CONDUCTION_V = 0.3

# a comb sum that drifts by this share of its swing over the period reads as a ramp whose
# 2nd harmonic lies 70 dB under the fundamental
REPEAT_FRACTION = 0.001


class StepsError(ValueError):
    pass


def _crossings(t, v, level, rising):
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clock_edges(t, clock):
    low, high = np.min(clock), np.max(clock)
    if not high - low > 0:
        raise StepsError("the clock never switches")
    return _crossings(t, clock, (low + high) / 2, rising=True)


def _at(t, v, times):
    return np.interp(times, t, v)


def _conducting(t, gates, taps, times):
    return np.array([_at(t, gate - taps[j], times) >= CONDUCTION_V for j, gate in enumerate(gates)])


def first_period(t, clock, gates, taps):
    edges = clock_edges(t, clock)
    on = _conducting(t, gates, taps, edges)
    count = on.sum(axis=0)
    conducting = np.flatnonzero(count)
    if conducting.size == 0:
        raise StepsError("no switch of array 0 conducts at any clock edge")

    tap = np.argmax(on, axis=0)
    hold_end = None
    for i in range(conducting[0], edges.size):
        if count[i] != 1:
            raise StepsError(f"{count[i]} switches of array 0 conduct at {edges[i]:.4g} s, "
                             "so the ring state is ambiguous")
        if i > conducting[0] and tap[i] != tap[i - 1]:
            hold_end = i - 1
            break
    if hold_end is None:
        raise StepsError(f"array 0 stays on tap {tap[conducting[0]]} to the end of the record, "
                         "so the ring never leaves its hold")

    period = edges[hold_end:hold_end + STEPS + 1]
    if period.size < STEPS + 1:
        raise StepsError(f"the record ends {STEPS + 1 - period.size} clock edges before the ring's first "
                         f"period closes (hold ends at {edges[hold_end]:.4g} s)")
    return period


def _check_period(edges):
    if np.shape(edges) != (STEPS + 1,):
        raise StepsError(f"{np.size(edges)} clock edges, one period of {STEPS + 1} expected")


def comb_amplitudes(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (STEPS,):
        raise StepsError(f"{samples.size} samples, one a step of a period ({STEPS}) expected")
    spectrum = np.fft.rfft(samples) / STEPS
    amplitudes = 2 * np.abs(spectrum)
    amplitudes[0] = abs(spectrum[0].real)
    return amplitudes


def _check_steady(hold, period):
    swing = np.max(period) - np.min(period)
    if not swing > 0:
        raise StepsError("the comb sum does not step")
    drift = abs(period[-1] - hold)
    if drift > REPEAT_FRACTION * swing:
        raise StepsError(f"the comb sum ends the ring's first period {1e3 * drift:.3f} mV away from its level "
                         "at the end of the hold, so the run is not in steady state")


def comb_thd(t, columns, edges):
    _check_period(edges)
    total = sum(columns) / len(columns)
    samples = _at(t, total, edges)
    _check_steady(samples[0], samples[1:])
    return thd_dbc(comb_amplitudes(samples[1:]))


def _first_crossing(t, v, start, stop, rising):
    inside = (t > start) & (t < stop)
    window = np.flatnonzero(inside)
    if window.size == 0:
        return None
    first, last = max(window[0] - 1, 0), min(window[-1] + 1, t.size - 1)
    found = _crossings(t[first:last + 1], v[first:last + 1], CONDUCTION_V, rising)
    found = found[(found > start) & (found < stop)]
    return found[0] if found.size else None


def _switch_overs(t, gates, taps, edges):
    # one array: gates[j] is the nmos gate of tap j; edges[i] to edges[i + 1] is one step
    _check_period(edges)
    on = _conducting(t, gates, taps, edges)
    for i, count in enumerate(on.sum(axis=0)):
        if count != 1:
            raise StepsError(f"{count} switches conduct at {edges[i]:.4g} s, exactly one expected")
    tap = np.argmax(on, axis=0)

    gaps = []
    for i in range(STEPS):
        outgoing, incoming = tap[i], tap[i + 1]
        if outgoing == incoming:
            raise StepsError(f"the column stays on tap {outgoing} at the edge at {edges[i]:.4g} s")
        off = _first_crossing(t, gates[outgoing] - taps[outgoing], edges[i], edges[i + 1], rising=False)
        enter = _first_crossing(t, gates[incoming] - taps[incoming], edges[i], edges[i + 1], rising=True)
        if off is None or enter is None:
            raise StepsError(f"no switch-over found after the edge at {edges[i]:.4g} s")
        gaps.append((off, enter, edges[i]))
    return np.array(gaps)


def break_gaps(t, gates, taps, edges):
    overs = _switch_overs(t, gates, taps, edges)
    return overs[:, 1] - overs[:, 0]


def turn_on_delays(t, gates, taps, edges):
    overs = _switch_overs(t, gates, taps, edges)
    return overs[:, 1] - overs[:, 2]


def step_delays(t, column, edges):
    _check_period(edges)
    levels = _at(t, column, edges)
    delays = []
    for i in range(STEPS):
        if levels[i + 1] == levels[i]:
            raise StepsError(f"the column does not step at the edge at {edges[i]:.4g} s")
        inside = np.flatnonzero((t > edges[i]) & (t < edges[i + 1]))
        if inside.size == 0:
            raise StepsError(f"no time point in the step after {edges[i]:.4g} s")
        first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, t.size - 1)
        middle = (levels[i] + levels[i + 1]) / 2
        found = _crossings(t[first:last + 1], column[first:last + 1], middle, levels[i + 1] > levels[i])
        found = found[(found > edges[i]) & (found < edges[i + 1])]
        if found.size == 0:
            raise StepsError(f"the column never crosses mid-step after the edge at {edges[i]:.4g} s")

        # the last crossing, because the outgoing switch's charge can kick the column across a small step early
        delays.append(found[-1] - edges[i])
    return np.array(delays)


def _integral_at(t, v, times):
    # integral of the linear interpolation between time points, from t[0] to each of times
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    start = t[index]
    value = np.interp(times, t, v)
    return cumulative[index] + (times - start) * (v[index] + value) / 2


def step_means(t, column, edges):
    # a kick that dies within the step counts by its area
    _check_period(edges)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise StepsError("the record does not hold the whole period")
    integral = _integral_at(t, column, edges)
    return np.diff(integral) / np.diff(edges)


def differential(positive, negative):
    if len(positive) != len(negative) or not positive:
        raise StepsError(f"{len(positive)} positive and {len(negative)} negative columns, equal halves expected")
    return (sum(positive) - sum(negative)) / len(positive)


def differential_comb_thd(t, positive, negative, edges):
    _check_period(edges)
    samples = _at(t, differential(positive, negative), edges)
    _check_steady(samples[0], samples[1:])
    return thd_dbc(comb_amplitudes(samples[1:]))


def kicks_thd(t, positive, negative, edges):
    means = differential([step_means(t, column, edges) for column in positive],
                         [step_means(t, column, edges) for column in negative])
    return thd_dbc(comb_amplitudes(means))


def halves_ratio(t, positive, negative, edges):
    # 1 when the halves are antiphase; a negative array that reads its taps in forward order gives 0.71 to 0.83
    _check_period(edges)
    single = comb_amplitudes(_at(t, sum(positive) / len(positive), edges)[1:])[1]
    if not single > 0:
        raise StepsError("the positive comb sum has no fundamental")
    both = comb_amplitudes(_at(t, differential(positive, negative), edges)[1:])[1]
    return both / (2 * single)


def gate_vectors(vectors, array, name="xarray"):
    # an extracted core names the gate net xarray0_xgate5_gate
    return [find_vector(vectors, f"v(xcore.{name}{array}.xgate{j}.gate)", f"v(xcore.{name}{array}_xgate{j}_gate)")
            for j in range(TAPS)]


def tap_vectors(vectors):
    return [find_vector(vectors, f"v(xcore.tap{j})") for j in range(TAPS)]


def _time(vectors):
    t = find_vector(vectors, "time")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise StepsError("time is not increasing")
    return t


def _timing(t, arrays, edges):
    # arrays: (gates, taps seen by those gates, column) for each array
    gaps, spreads, switch_spreads = [], [], []
    for gates, taps, column in arrays:
        gaps.append(np.min(break_gaps(t, gates, taps, edges)))
        turn_on = turn_on_delays(t, gates, taps, edges)
        switch_spreads.append(np.max(turn_on) - np.min(turn_on))
        delays = step_delays(t, column, edges)
        spreads.append(np.max(delays) - np.min(delays))
    return {
        "break_ns": 1e9 * min(gaps),
        "step_spread_ns": 1e9 * max(spreads),
        "switch_spread_ns": 1e9 * max(switch_spreads),
    }


def differential_figures(vectors):
    t = _time(vectors)
    positive = [find_vector(vectors, f"v(colp{a})") for a in range(ARRAYS)]
    negative = [find_vector(vectors, f"v(coln{a})") for a in range(ARRAYS)]
    taps = tap_vectors(vectors)
    gates = [gate_vectors(vectors, a) for a in range(ARRAYS)]
    negative_gates = [gate_vectors(vectors, a, "xarrayn") for a in range(ARRAYS)]
    edges = first_period(t, find_vector(vectors, "v(clk)"), gates[0], taps)

    # gate j of a negative array sits on tap 15 - j
    arrays = [(gates[a], taps, positive[a]) for a in range(ARRAYS)]
    arrays += [(negative_gates[a], taps[::-1], negative[a]) for a in range(ARRAYS)]

    return {
        "comb_thd_dbc": differential_comb_thd(t, positive, negative, edges),
        "kicks_thd_dbc": kicks_thd(t, positive, negative, edges),
        "halves_ratio": halves_ratio(t, positive, negative, edges),
        **_timing(t, arrays, edges),
    }


def figures(vectors):
    if "v(colp0)" in vectors:
        return differential_figures(vectors)
    t = _time(vectors)
    columns = [find_vector(vectors, f"v(col{a})") for a in range(ARRAYS)]
    taps = tap_vectors(vectors)
    gates = [gate_vectors(vectors, a) for a in range(ARRAYS)]
    edges = first_period(t, find_vector(vectors, "v(clk)"), gates[0], taps)
    arrays = [(gates[a], taps, columns[a]) for a in range(ARRAYS)]
    return {"comb_thd_dbc": comb_thd(t, columns, edges), **_timing(t, arrays, edges)}


def main(arguments):
    path = raw_path(arguments, "core_steps.raw", StepsError)
    print_figures(figures(read_raw(path)), StepsError)


if __name__ == "__main__":
    run(main, "steps")
