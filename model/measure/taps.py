import numpy as np

if __package__:
    from .command import print_figures, raw_path, run
    from .rawfile import find_vector, read_raw
    from .spectrum import hd_dbc, thd_dbc
else:
    from command import print_figures, raw_path, run
    from rawfile import find_vector, read_raw
    from spectrum import hd_dbc, thd_dbc

STEPS = 30
TAPS = 16
SHIFTS = (0, 3, 5, 8)


class TapsError(ValueError):
    pass


def tap_of_step(step):
    step %= STEPS
    return min(step, STEPS - step)


def comb_sequence(taps, shifts=SHIFTS):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise TapsError(f"{taps.size} tap levels, {TAPS} expected")
    if not np.all(np.isfinite(taps)):
        raise TapsError("a tap level is not finite")
    return np.array([sum(taps[tap_of_step(k + shift)] for shift in shifts) for k in range(STEPS)])


def amplitudes(sequence):
    spectrum = np.fft.rfft(sequence) / STEPS
    result = 2 * np.abs(spectrum)
    result[0] = abs(spectrum[0].real)
    return result


def figures(taps, shifts=SHIFTS):
    levels = amplitudes(comb_sequence(taps, shifts))
    return {
        "taps_thd_dbc": thd_dbc(levels),
        "taps_hd3_dbc": hd_dbc(levels, 3),
        "taps_hd7_dbc": hd_dbc(levels, 7),
    }


def read_taps(path):
    vectors = read_raw(path)
    taps = []
    for j in range(TAPS):
        vector = find_vector(vectors, f"v(xcore.tap{j})", f"xcore.tap{j}")
        if vector.size != 1:
            raise TapsError(f"tap {j} has {vector.size} points, one operating point expected")
        taps.append(vector[0])
    return taps


def main(arguments):
    path = raw_path(arguments, "core_taps.raw", TapsError)
    print_figures(figures(read_taps(path)), TapsError)


if __name__ == "__main__":
    run(main, "taps")
