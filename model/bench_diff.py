import os
import re
import sys
from pathlib import Path as FilePath

import numpy as np

if __package__:
    from . import behaviour, differential, draws, parameters
    from .bench import (BenchError, assemble, dynamic_parameters, environment, noise_control, output_noise_uv, path_parameters,
                        read_states, simulate, states_control, steps_deck, view)
    from .measure.command import print_figures, run
    from .measure.rawfile import find_vector, read_raw
    from .measure.spectrum import DEFAULT_RELEASE, differential_figures
    from .measure.steps import first_period, gate_vectors, tap_vectors
else:
    sys.path.insert(0, str(FilePath(__file__).resolve().parents[1]))
    from model import behaviour, differential, draws, parameters
    from model.bench import (BenchError, assemble, dynamic_parameters, environment, noise_control, output_noise_uv, path_parameters,
                             read_states, simulate, states_control, steps_deck, view)
    from model.measure.command import print_figures, run
    from model.measure.rawfile import find_vector, read_raw
    from model.measure.spectrum import DEFAULT_RELEASE, differential_figures
    from model.measure.steps import first_period, gate_vectors, tap_vectors

ROOT = FilePath(__file__).resolve().parents[1]
STATES = ROOT / "benches" / "model_states_diff.spice"
STEPS_DECK = ROOT / "benches" / "core_diff_steps.sp"
TONE_DECK = ROOT / "benches" / "tone_diff.sp"
DELAYS = ROOT / "benches" / "enable_delays_diff.spice"
SPREAD = ROOT / "model" / "spread.json"

HALVES = (("positive", "p"), ("negative", "n"))

# one clause a liberty corner, as the deck's ternary picks it from {vddd}
DELAY = re.compile(r"^\.model en(\d+)_delay d_buffer rise_delay=\{vddd < ([\d.]+) \? ([\d.]+)n : "
                   r"vddd > ([\d.]+) \? ([\d.]+)n : ([\d.]+)n\}")


# routed enable arrivals

def rise_delays(text, vddd):
    """Each tap enable's routed rise delay at the liberty corner that the deck picks for vddd."""
    delays = {}
    for line in text.splitlines():
        match = DELAY.match(line)
        if not match:
            if line.startswith(".model en"):
                raise BenchError(f"unread enable delay: {line}")
            continue
        enable, low, slow, high, fast, typical = match.groups()
        if int(enable) in delays:
            raise BenchError(f"enable {enable} has two delays")
        if vddd < float(low):
            chosen = slow
        elif vddd > float(high):
            chosen = fast
        else:
            chosen = typical
        delays[int(enable)] = 1e-9 * float(chosen)
    if sorted(delays) != list(range(64)):
        raise BenchError(f"{len(delays)} enable delays, 64 expected")
    return np.array([delays[e] for e in range(64)])


# operating points of every ring state

def static_parameters(states):
    def series(name):
        return np.array([s[name] for s in states])

    taps = np.array([states[0][f"v(xbeitone.xcore.tap{j})"] for j in range(behaviour.TAPS)])
    halves = {}
    for name, letter in HALVES:
        seen = taps if name == "positive" else taps[::-1]
        columns = [series(f"v(xbeitone.col{letter}{a})") for a in range(4)]
        buffers = [series(f"v(xbeitone.buf{letter}{a})") for a in range(4)]
        for a, shift in enumerate(behaviour.SHIFTS):
            worst = np.max(np.abs(columns[a] - behaviour.column_levels(seen, shift)))
            if worst > 1e-3:
                raise BenchError(f"{name} column {a} is {1e3 * worst:.2f} mV off its tap in some ring state")
            if np.min(np.abs(buffers[a] - columns[a])) > 0.1:
                raise BenchError(f"{name} buffer {a} is over 100 mV from its column in every ring state")
        weights = parameters.fit_weights(buffers, series(f"v(out{letter})"))
        halves[name] = (seen, columns, buffers, weights)
    return taps, halves


# settling of each column and buffer, from core_diff's step bench

def step_records(folder, letter):
    vectors = read_raw(folder / "core_steps.raw")
    t = find_vector(vectors, "time")
    edges = first_period(t, find_vector(vectors, "v(clk)"), gate_vectors(vectors, 0), tap_vectors(vectors))
    return [(parameters.step_areas(t, find_vector(vectors, f"v(col{letter}{a})"), edges),
             parameters.step_areas(t, find_vector(vectors, f"v(buf{letter}{a})"), edges)) for a in range(4)]


def fit(folder, vddd):
    taps, halves = static_parameters(read_states(folder))
    middle = (taps[0] + taps[-1]) / 2
    arrival = differential.arrivals(rise_delays(DELAYS.read_text(), vddd))

    fitted = {}
    for name, letter in HALVES:
        seen, columns, buffers, weights = halves[name]
        poles, filter = dynamic_parameters(folder, weights, f"col{letter}", f"buf{letter}", f"out{letter}")
        records = step_records(folder, letter)
        paths = []
        for a, shift in enumerate(behaviour.SHIFTS):
            buffer = parameters.fit_buffer(columns[a], buffers[a], middle, poles[a])
            paths.append(path_parameters(shift, records[a], seen, middle, buffer, weights[a], arrival[a]))
        fitted[name] = differential.Half(paths, filter)
    return differential.Differential(taps, middle, fitted["positive"], fitted["negative"], arrival)


def main(arguments):
    if arguments:
        raise BenchError("usage: model/bench_diff.py (run by signoff, which sets SIGNOFF_DIR)")
    folder = FilePath(environment("SIGNOFF_DIR"))
    vddd = float(environment("SIGNOFF_VDDD"))
    netlist = environment("SIGNOFF_NETLIST")

    # the runs share no result, so they run side by side, one thread each
    control = states_control(vddd, columns=("colp", "coln"), buffers=("bufp", "bufn"), outputs=("v(outp)", "v(outn)"))
    simulate({"states": assemble(STATES, control),
              "noise": assemble(STATES, noise_control(vddd, "v(outp,outn)")),
              "core_steps": steps_deck(netlist, STEPS_DECK),
              "tone_diff": assemble(TONE_DECK)}, folder)

    noise_uv = output_noise_uv(folder)
    parameters.write_differential(folder / "parameters.json", fit(folder, vddd),
                                  {"corner": environment("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED", ""),
                                   "view": view(netlist)})
    fitted = parameters.read_differential(folder / "parameters.json")
    model = differential.figures(fitted)

    # a mismatch run of 16 drawn about this seed's own parameters, so each draw carries the seed's
    # mismatch and a drawn one on top
    spread = draws.differential_spread(draws.read_spread(SPREAD))
    drawn = draws.run_differential_draws(fitted, spread, count=draws.GROUP)["full"]
    worst = {figure: float(np.max(drawn[:, column])) for column, figure in enumerate(draws.FIGURES)}

    tone = read_raw(folder / "tone_diff.raw")
    circuit = differential_figures(find_vector(tone, "time"), find_vector(tone, "v(outp)"),
                                   find_vector(tone, "v(outn)"), DEFAULT_RELEASE)

    print(f"model figures from model/differential.py with parameters of this corner and seed; "
          f"circuit figures from the whole circuit, {view(netlist)}, outp - outn; "
          f"noise of outp - outn from .noise at one ring state, an estimate; worst of 16 model draws "
          f"with the spread of {SPREAD.relative_to(ROOT)}")
    names = ("thd_dbc", "hd2_dbc", "hd3_dbc", "hd5_dbc", "spur_dbc", "fundamental_mv")
    figures = {f"model_{name}": model[name] for name in names}
    figures.update({f"circuit_{name}": circuit[name] for name in names + ("wakeup_us",)})
    figures.update({f"model_worst16_{figure}": value for figure, value in worst.items()})
    figures["thd_error_db"] = abs(model["thd_dbc"] - circuit["thd_dbc"])
    figures["noise_uv"] = noise_uv
    print_figures(figures, BenchError)


if __name__ == "__main__":
    run(main, "model_diff")
