import argparse
import glob
import json
import math
import os
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

if __package__:
    from . import behaviour, differential, ladder, parameters
    from .measure import buffer_dc
    from .measure.rawfile import find_vector, read_raw
else:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import behaviour, differential, ladder, parameters
    from model.measure import buffer_dc
    from model.measure.rawfile import find_vector, read_raw

DRAWS = 1000
SEED = 7
LIMIT_DBC = -62.0

# a mismatch run of 16 samples, as the transistor rows take it
GROUP = 16

FIGURES = ("hd2_dbc", "hd3_dbc", "hd5_dbc", "thd_dbc")

# summing resistor of circuits/filter.spice, rppd w = 2 um, l = 46.155 um
SUM_LENGTH_UM = 46.155
SUM_WIDTH_UM = 2.0

SPREAD_KEYS = ("level", "a1", "a2", "a3", "samples", "residual", "residual_diff", "model_samples")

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


def sum_sigma():
    return ladder.body_sigma_percent(SUM_LENGTH_UM, SUM_WIDTH_UM) / 100


def run_draws(taps, middle, paths, filter, spread, count=DRAWS, seed=SEED):
    rng = np.random.default_rng(seed)
    results = {"full": [], "first": []}
    for drawn_taps in draw_taps(rng, np.asarray(taps, dtype=float), count):
        drawn = draw_paths(rng, paths, spread, sum_sigma())
        for name, chosen in (("full", drawn), ("first", second_factor_removed(drawn))):
            figures = behaviour.figures(drawn_taps, middle, chosen, filter)
            results[name].append([figures[figure] for figure in FIGURES])
    return {name: np.array(values) for name, values in results.items()}


def run_differential_draws(model, spread, count=DRAWS, seed=SEED):
    """Draws of beitone_diff: one ladder, and the arrays, buffers and summing resistors of each half on their own.

    The enables' arrivals are routed, so both halves keep them as they are.
    """
    rng = np.random.default_rng(seed)
    results = {"full": [], "first": []}
    for drawn_taps in draw_taps(rng, model.taps, count):
        positive = draw_paths(rng, model.positive.paths, spread, sum_sigma())
        negative = draw_paths(rng, model.negative.paths, spread, sum_sigma())
        for name, keep in (("full", list), ("first", second_factor_removed)):
            drawn = replace(model, taps=drawn_taps,
                            positive=differential.Half(keep(positive), model.positive.filter),
                            negative=differential.Half(keep(negative), model.negative.filter))
            figures = differential.figures(drawn)
            results[name].append([figures[figure] for figure in FIGURES])
    return {name: np.array(values) for name, values in results.items()}


def worst_of_groups(values, size=GROUP):
    """Worst of each run of size draws, as a mismatch run of that many samples would see it."""
    values = np.asarray(values, dtype=float)
    groups = values.size // size
    if groups == 0:
        raise DrawError(f"{values.size} draws, fewer than one group of {size}")
    return np.max(values[:groups * size].reshape(groups, size), axis=1)


def summary(values, limit=LIMIT_DBC):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DrawError("no finite draws to summarise")
    result = {
        "worst": float(np.max(values)),
        "median": float(np.median(values)),
        "share": float(np.mean(values <= limit)),
    }
    if values.size >= GROUP:
        worst = worst_of_groups(values)
        result.update({"worst_of_group": float(np.median(worst)), "groups": int(worst.size),
                       "group_share": float(np.mean(worst <= limit))})
    return result


# record

LIMITS = {"hd3_dbc": LIMIT_DBC, "hd5_dbc": LIMIT_DBC, "thd_dbc": -55.0}
LABELS = {"hd2_dbc": "HD2", "hd3_dbc": "HD3", "hd5_dbc": "HD5", "thd_dbc": "THD"}
COMBS = (("full", "(1 + z^-3)(1 + z^-5)"), ("first", "(1 + z^-3) alone"))


def plot(outputs, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = ("hd2_dbc", "hd3_dbc", "hd5_dbc")
    figure, axes = plt.subplots(len(outputs), len(shown), figsize=(10, 2.6 * len(outputs)), sharey=True,
                                squeeze=False)
    bins = np.arange(-160, -40, 2.0)
    for row, (label, results) in zip(axes, outputs.items()):
        for axis, figure_name in zip(row, shown):
            column = FIGURES.index(figure_name)
            for name, comb in COMBS:
                axis.hist(np.clip(results[name][:, column], bins[0], bins[-1]), bins, alpha=0.7, label=comb)
            if figure_name in LIMITS:
                axis.axvline(LIMITS[figure_name], color="black", linewidth=1)
            axis.set_xlabel(f"{LABELS[figure_name]} at {label} (dBc)")
            axis.grid(alpha=0.3)
        row[0].set_ylabel(f"draws of {len(results['full'])}")
    axes[0][0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Comment": f"generated by model/draws.py; {note}; do not edit"})


RULE = "============== ==================== ====== ========== ========== ============ ==============="


def table(outputs):
    lines = [RULE,
             "Output         Comb                 Figure Worst      Median     Worst of 16  Within its row",
             RULE]
    for label, results in outputs.items():
        for name, comb in COMBS:
            for column, figure in enumerate(FIGURES):
                s = summary(results[name][:, column], LIMITS.get(figure, LIMIT_DBC))
                share = f"{100 * s['share']:13.1f} %" if figure in LIMITS else f"{'':13}  "
                lines.append(f"{label:<14} {comb:<20} {LABELS[figure]:<6} {s['worst']:6.1f} dBc {s['median']:6.1f} dBc "
                             f"{s['worst_of_group']:6.1f} dBc   {share}")
    return lines + [RULE]


def record(outputs, spread, sources, seconds, path):
    count = len(next(iter(outputs.values()))["full"])
    lines = [
        ".. generated by model/draws.py (make yield); do not edit",
        "",
        f"{count} draws at tt from the nominal parameters of {sources}, random generator seeded with {SEED}. "
        "Each draw takes every ladder half-segment and every summing resistor from the kit's rppd mismatch terms, "
        "and the level, gain, second and third order terms of each buffer from the spread of "
        f"{spread['samples']} fixed-seed mismatch samples of the buffer's dc sweep (buffer_dc, tt). "
        "Each step of each column gets a random area with the rms that the switches' own mismatch added in "
        f"{spread['model_samples']} fixed-seed mismatch samples of each model bench "
        f"({1e12 * spread['residual']:.2f} mV ns for beitone, {1e12 * spread['residual_diff']:.2f} mV ns for "
        "beitone_diff), each step drawn on its own although a switch takes part in two. "
        "The two halves of beitone_diff share one ladder and draw their arrays, buffers and summing resistors "
        "on their own, and both keep the routed enable arrivals. "
        "The smooth settling terms of the columns and buffers, the buffer poles and the filters stay at their "
        "nominal values. "
        f"Worst of 16 is the median over {len(worst_of_groups(np.zeros(count)))} runs of 16 draws of each run's "
        "worst, and the last column gives the share of draws within -62 dBc for HD3 and HD5 and within "
        f"-55 dBc for THD. The run took {seconds:.1f} s of CPU time.",
        "",
    ]
    lines += table(outputs) + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# spread for the model bench's own draws

def write_spread(path, spread, run):
    record = {"notes": f"generated by model/draws.py from {run}; do not edit"}
    record.update({key: spread[key] for key in SPREAD_KEYS})
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def read_spread(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DrawError(f"{path}: no spread record ({error})") from None
    if not isinstance(record, dict):
        raise DrawError(f"{path}: not a spread record")
    spread = {}
    for key in SPREAD_KEYS:
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DrawError(f"{path}: {key} is not a spread: {value!r}")
        spread[key] = value
    return spread


def differential_spread(spread):
    return {**spread, "residual": spread["residual_diff"]}


def main():
    options = argparse.ArgumentParser(description="1000-draw yield of the behavioural models of beitone and beitone_diff")
    options.add_argument("parameters", help="parameters.json of beitone's model bench at tt without mismatch")
    options.add_argument("buffer_runs", help="folder of the buffer_dc bench's mismatch samples at tt")
    options.add_argument("--samples", nargs="+", required=True,
                         help="parameters.json of beitone's model bench runs at tt with mismatch")
    options.add_argument("--differential", required=True,
                         help="parameters.json of beitone_diff's model bench at tt without mismatch")
    options.add_argument("--differential-samples", nargs="+", required=True,
                         help="parameters.json of beitone_diff's model bench runs at tt with mismatch")
    options.add_argument("--run", required=True, help="the run that made the parameters, for the record")
    options.add_argument("--record", required=True, help="reStructuredText file for the result")
    options.add_argument("--plot", required=True, help="PNG file for the histograms")
    options.add_argument("--spread", required=True, help="JSON file of the spread, for the model benches' own draws")
    arguments = options.parse_args()

    start = time.process_time()
    taps, middle, paths, filter = parameters.read(arguments.parameters)
    model = parameters.read_differential(arguments.differential)
    spread = buffer_spread(read_buffer_samples(arguments.buffer_runs))
    spread["residual"] = residual_spread(paths, [parameters.read(path)[2] for path in arguments.samples])
    samples = [parameters.read_differential(path) for path in arguments.differential_samples]
    spread["residual_diff"] = residual_spread(model.positive.paths + model.negative.paths,
                                              [s.positive.paths + s.negative.paths for s in samples])
    spread["model_samples"] = min(len(arguments.samples), len(samples))
    outputs = {"out": run_draws(taps, middle, paths, filter, spread),
               "outp - outn": run_differential_draws(model, differential_spread(spread))}
    seconds = time.process_time() - start

    sources = f"{arguments.run} (extracted cores, model benches at tt without mismatch)"
    record(outputs, spread, sources, seconds, arguments.record)
    plot(outputs, arguments.plot, f"{DRAWS} draws, seed {SEED}")
    write_spread(arguments.spread, spread, arguments.run)
    print("\n".join(table(outputs)))
    print(f"cpu time {seconds:.1f} s, peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss // 1024} MB")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"draws: {error}")
