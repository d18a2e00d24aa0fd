import math
import sys
from pathlib import Path

import numpy as np

if __package__:
    from ..parameters import fit_buffer
    from .command import print_figures, raw_path, run
    from .rawfile import find_vector, read_raw
else:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from model.measure.command import print_figures, raw_path, run
    from model.measure.rawfile import find_vector, read_raw
    from model.parameters import fit_buffer


class BufferError(ValueError):
    pass


def figures(column, output):
    """Offset and polynomial of one buffer about the middle of its sweep, and the orders they give."""
    column = np.asarray(column, dtype=float)
    if column.size < 8 or np.any(np.diff(column) <= 0):
        raise BufferError("the sweep needs eight or more rising column levels")
    middle = (column[0] + column[-1]) / 2
    amplitude = (column[-1] - column[0]) / 2
    buffer = fit_buffer(column, output, middle, math.inf)

    # terms at the edge of the span in ppm of it, and a cosine of the whole span through them
    return {
        "offset_mv": 1e3 * (buffer.level - middle),
        "amplitude_mv": 1e3 * amplitude,
        "gain_error_ppm": 1e6 * (buffer.a1 - 1),
        "second_order_ppm": 1e6 * buffer.a2 * amplitude,
        "third_order_ppm": 1e6 * buffer.a3 * amplitude**2,
        "hd2_dbc": 20 * math.log10(abs(buffer.a2) * amplitude / 2 / buffer.a1),
        "hd3_dbc": 20 * math.log10(abs(buffer.a3) * amplitude**2 / 4 / buffer.a1),
    }


def main(arguments):
    vectors = read_raw(raw_path(arguments, "buffer_dc.raw", BufferError))
    column = find_vector(vectors, "v(column)", "column")
    output = find_vector(vectors, "v(buf0)", "buf0")
    print_figures(figures(column, output), BufferError)


if __name__ == "__main__":
    run(main, "buffer_dc")
