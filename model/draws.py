import argparse
import glob
import math
import os
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

if __package__:
    from . import behaviour, ladder, parameters
    from .measure import buffer_dc
    from .measure.rawfile import find_vector, read_raw
else:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import behaviour, ladder, parameters
    from model.measure import buffer_dc
    from model.measure.rawfile import find_vector, read_raw

DRAWS = 1000
SEED = 7
LIMIT_DBC = -62.0

# summing resistor of circuits/filter.spice, rppd w = 2 um, l = 46.155 um
SUM_LENGTH_UM = 46.155
SUM_WIDTH_UM = 2.0

BUFFER_FIGURES = ("offset_mv", "amplitude_mv", "gain_error_ppm", "second_order_ppm", "third_order_ppm")


class DrawError(ValueError):
    pass


# spreads

def buffer_spread(samples):
    """Standard deviation of each buffer term over the samples of the buffer's dc sweep."""
    if len(samples) < 8:
        raise DrawError(f"{len(samples)} buffer samples, eight or more needed")
    for figures in samples:
        missing = [name for name in BUFFER_FIGURES if name not in figures]
        if missing:
            raise DrawError(f"a buffer sample lacks {', '.join(missing)}")

    def sigma(figure):
        return float(np.std([s[figure] for s in samples], ddof=1))

    amplitude = float(np.mean([s["amplitude_mv"] for s in samples])) * 1e-3
    return {
        "level": 1e-3 * sigma("offset_mv"),
        "a1": 1e-6 * sigma("gain_error_ppm"),
        "a2": 1e-6 * sigma("second_order_ppm") / amplitude,
        "a3": 1e-6 * sigma("third_order_ppm") / amplitude**2,
        "samples": len(samples),
    }


def read_buffer_samples(folder):
    """The buffer's figures in every sample folder that signoff wrote for the buffer_dc bench."""
    raws = sorted(glob.glob(os.path.join(folder, "*sample*", "buffer_dc.raw")))
    if not raws:
        raise DrawError(f"{folder}: no sample of the buffer_dc bench")
    samples = []
    for raw in raws:
        vectors = read_raw(raw)
        samples.append(buffer_dc.figures(find_vector(vectors, "v(column)"), find_vector(vectors, "v(buf0)")))
    return samples


# draws

def draw_taps(rng, taps, count):
    """Tap levels of count ladders: each segment is two halves that vary on their own."""
    nominal = np.diff(taps)
    sigmas = np.array([ladder.half_sigma_percent(ladder.half_length_um(j)) / 100
                       for j in range(1, behaviour.TAPS)])
    halves = rng.standard_normal((count, 2, behaviour.TAPS - 1))
    segments = nominal * (1 + sigmas * halves.mean(axis=1))
    share = np.concatenate((np.zeros((count, 1)), np.cumsum(segments, axis=1)), axis=1)
    return taps[0] + (taps[-1] - taps[0]) * share / share[:, -1:]


def residual_spread(nominal, samples):
    """Rms step area that the switches' own mismatch adds, from mismatch samples of the model bench."""
    if len(samples) < 2:
        raise DrawError(f"{len(samples)} mismatch samples of the model bench, two or more needed")
    differences = [sample.residual - path.residual for paths in samples for sample, path in zip(paths, nominal)]
    return float(np.sqrt(np.mean(np.square(differences))))


def draw_paths(rng, paths, spread, sum_sigma):
    conductance = np.array([p.weight for p in paths]) / (1 + sum_sigma * rng.standard_normal(len(paths)))
    weights = conductance * sum(p.weight for p in paths) / conductance.sum()
    drawn = []
    for path, weight in zip(paths, weights):
        buffer = replace(path.buffer, **{term: getattr(path.buffer, term) + spread[term] * rng.standard_normal()
                                         for term in ("level", "a1", "a2", "a3")})
        residual = path.residual + spread["residual"] * rng.standard_normal(behaviour.STEPS)
        drawn.append(replace(path, buffer=buffer, residual=residual, weight=float(weight)))
    return drawn


def second_factor_removed(paths):
    """The comb (1 + z^-3) alone: the arrays of shift 0 and 3, equally weighted."""
    kept = [p for p in paths if p.shift in (0, 3)]
    total = sum(p.weight for p in kept)
    return [replace(p, weight=p.weight * sum(q.weight for q in paths) / total) for p in kept]


def run_draws(taps, middle, paths, filter, spread, count=DRAWS, seed=SEED):
    rng = np.random.default_rng(seed)
    sum_sigma = ladder.body_sigma_percent(SUM_LENGTH_UM, SUM_WIDTH_UM) / 100
    results = {"full": [], "first": []}
    for drawn_taps in draw_taps(rng, np.asarray(taps, dtype=float), count):
        drawn = draw_paths(rng, paths, spread, sum_sigma)
        for name, chosen in (("full", drawn), ("first", second_factor_removed(drawn))):
            figures = behaviour.figures(drawn_taps, middle, chosen, filter)
            results[name].append((figures["hd3_dbc"], figures["hd5_dbc"]))
    return {name: np.array(values) for name, values in results.items()}


def summary(values, limit=LIMIT_DBC):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DrawError("no finite draws to summarise")
    return {
        "worst": float(np.max(values)),
        "median": float(np.median(values)),
        "share": float(np.mean(values <= limit)),
    }


# record

def plot(results, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    bins = np.arange(-160, -40, 2.0)
    for axis, (column, order) in zip(axes, ((0, "HD3"), (1, "HD5"))):
        axis.hist(np.clip(results["full"][:, column], bins[0], bins[-1]), bins, alpha=0.7,
                  label="(1 + z^-3)(1 + z^-5)")
        axis.hist(np.clip(results["first"][:, column], bins[0], bins[-1]), bins, alpha=0.7, label="(1 + z^-3) alone")
        axis.axvline(LIMIT_DBC, color="black", linewidth=1)
        axis.set_xlabel(f"{order} at out (dBc)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"draws of {len(results['full'])}")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Comment": f"generated by model/draws.py; {note}; do not edit"})


RULE = "========================== ===== ========== ========== ==============="


def record(results, spread, source, seconds, path):
    lines = [
        ".. generated by model/draws.py (make yield); do not edit",
        "",
        f"{len(results['full'])} draws at tt from the nominal parameters of {source}, random generator seeded with {SEED}. "
        "Each draw takes every ladder half-segment and every summing resistor from the kit's rppd mismatch terms, "
        "and the level, gain, second and third order terms of each buffer from the spread of "
        f"{spread['samples']} fixed-seed mismatch samples of the buffer's dc sweep (buffer_dc, tt). "
        "Each step of each column gets a random area with the rms that the switches' own mismatch added in "
        f"{spread['model_samples']} fixed-seed mismatch samples of the model bench "
        f"({1e12 * spread['residual']:.2f} mV ns), each step drawn on its own although a switch takes part in two. "
        "The smooth settling terms of the columns and buffers, the buffer poles and the filter stay at their "
        "nominal values. "
        f"The run took {seconds:.1f} s of CPU time.",
        "",
        RULE,
        "Comb                       Order Worst      Median     At most -62 dBc",
        RULE,
    ]
    for name, label in (("full", "(1 + z^-3)(1 + z^-5)"), ("first", "(1 + z^-3) alone")):
        for column, order in ((0, "HD3"), (1, "HD5")):
            s = summary(results[name][:, column])
            lines.append(f"{label:<26} {order:<5} {s['worst']:6.1f} dBc {s['median']:6.1f} dBc "
                         f"{100 * s['share']:13.1f} %")
    lines += [RULE, ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    options = argparse.ArgumentParser(description="1000-draw yield of HD3 and HD5 from the behavioural model")
    options.add_argument("parameters", help="parameters.json of a model bench run at tt without mismatch")
    options.add_argument("--samples", nargs="+", required=True,
                         help="parameters.json of model bench runs at tt with mismatch")
    options.add_argument("buffer_runs", help="folder of the buffer_dc bench's mismatch samples at tt")
    options.add_argument("--run", required=True, help="the run that made the parameters, for the record")
    options.add_argument("--record", required=True, help="reStructuredText file for the result")
    options.add_argument("--plot", required=True, help="PNG file for the histograms")
    arguments = options.parse_args()

    start = time.process_time()
    taps, middle, paths, filter = parameters.read(arguments.parameters)
    spread = buffer_spread(read_buffer_samples(arguments.buffer_runs))
    samples = [parameters.read(path)[2] for path in arguments.samples]
    spread["residual"] = residual_spread(paths, samples)
    spread["model_samples"] = len(samples)
    results = run_draws(taps, middle, paths, filter, spread)
    seconds = time.process_time() - start

    source = f"{arguments.run} (extracted core, model bench at tt without mismatch)"
    record(results, spread, source, seconds, arguments.record)
    plot(results, arguments.plot, f"{DRAWS} draws, seed {SEED}")
    for name in ("full", "first"):
        for column, order in ((0, "hd3"), (1, "hd5")):
            s = summary(results[name][:, column])
            print(f"{name} {order}: worst {s['worst']:.1f} dBc, median {s['median']:.1f} dBc, "
                  f"{100 * s['share']:.1f} % at or below {LIMIT_DBC:g} dBc")
    print(f"cpu time {seconds:.1f} s, peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss // 1024} MB")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"draws: {error}")
