import os
import re
import subprocess
import sys
from pathlib import Path as FilePath

import numpy as np

if __package__:
    from . import behaviour, parameters
    from .measure.command import print_figures, run
    from .measure.rawfile import find_vector, read_raw
    from .measure.spectrum import DEFAULT_RELEASE, figures as tone_figures
    from .measure.steps import first_period, gate_vectors, tap_vectors
else:
    sys.path.insert(0, str(FilePath(__file__).resolve().parents[1]))
    from model import behaviour, parameters
    from model.measure.command import print_figures, run
    from model.measure.rawfile import find_vector, read_raw
    from model.measure.spectrum import DEFAULT_RELEASE, figures as tone_figures
    from model.measure.steps import first_period, gate_vectors, tap_vectors

ROOT = FilePath(__file__).resolve().parents[1]
STATES = ROOT / "benches" / "model_states.spice"
STEPS_DECK = ROOT / "benches" / "core_steps.sp"
TONE_DECK = ROOT / "benches" / "tone.sp"

# the ac sweep starts near dc and covers the harmonics up to the 32nd (64 MHz)
AC_START_HZ = 10e3
AC_STOP_HZ = 100e6

# rms noise is taken over the adc's band of interest, well past the filter's two poles
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
GATE = re.compile(r"v\(xcore\.xarray(n?\d+)\.xgate(\d+)\.gate\)")


class BenchError(ValueError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


# decks

def _inline(path, seen):
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            name = match.group(1)
            found = next((p for p in (path.parent / name, ROOT / name) if p.is_file()), None)
            if found is None:
                raise BenchError(f"{path}: no file {name}")
            lines.append(f"* {line.strip()}")
            lines.extend(_inline(found.resolve(), seen | {path}))
        else:
            lines.append(line)
    return lines


def assemble(deck, body_lines=()):
    """The deck with the corner's header and netlist ahead of its own copies of the cells.

    ngspice keeps the first definition of a subcircuit and ignores later ones, so the netlist
    given by signoff stands for every cell, and the project's own files only add what it lacks.
    """
    lines = _inline(FilePath(deck).resolve(), frozenset())
    title, rest = lines[0], lines[1:]
    text = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    text += [line.replace("$ROOT", str(ROOT)) for line in rest if line.strip().lower() != ".end"]
    text += list(body_lines) + [".end"]
    return "\n".join(text) + "\n"


def steps_deck(netlist, deck=STEPS_DECK):
    # ngspice drops a .save of a node that does not exist without a word, and an extracted core
    # has flat gate nets, so the saved names follow the view
    text = assemble(deck)
    if view(netlist) == "extracted core":
        text = GATE.sub(r"v(xcore.xarray\1_xgate\2_gate)", text)
    return text


def simulate(decks, folder):
    """Run each deck in its own ngspice, all at once, and fail on any error of any of them."""
    runs = []
    for name, text in decks.items():
        (folder / f"{name}.cir").write_text(text)
        log = open(folder / f"{name}.log", "w")
        runs.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    failures = []
    for name, log, process in runs:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        print(f"{name}: {usage.ru_utime + usage.ru_stime:.1f} s of cpu time")
        output = (folder / f"{name}.log").read_text(errors="replace")
        errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if process.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit status {process.returncode}"
            failures.append(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    if failures:
        raise BenchError("; ".join(failures))


# operating points of every ring state, ac response and noise

def enables_of_state(state):
    return {a * behaviour.TAPS + behaviour.tap_of_step(state + shift)
            for a, shift in enumerate(behaviour.SHIFTS)}


def enable_sources():
    return [f"ven{enable} en{enable} 0 0" for enable in range(len(behaviour.SHIFTS) * behaviour.TAPS)]


def states_control(vddd, columns=("col",), buffers=("buf",), outputs=("v(out)",)):
    ac_nodes = ([f"v(xbeitone.{name}{a})" for name in columns for a in range(4)]
                + [f"v(xbeitone.{name}{a})" for name in buffers for a in range(4)] + list(outputs))
    nodes = [f"v(xbeitone.xcore.tap{j})" for j in range(behaviour.TAPS)] + ac_nodes

    # each operating point falls back to gmin stepping, which takes about 3.8 s a state on klu against 5.4 s
    lines = enable_sources() + [".options klu", ".control", "set num_threads=1", "set filetype=binary"]
    on = set()
    for state in range(behaviour.STEPS):
        wanted = enables_of_state(state)
        for enable in sorted(on - wanted):
            lines.append(f"alter ven{enable} dc = 0")
        for enable in sorted(wanted - on):
            lines.append(f"alter ven{enable} dc = {vddd}")
        on = wanted
        lines += ["op", f"write state{state}.raw {' '.join(nodes)}"]

    # ac with the ring in its last state, both references moving together
    lines += ["alter @vrefh[acmag] = 1", "alter @vrefl[acmag] = 1",
              f"ac dec 20 {AC_START_HZ:g} {AC_STOP_HZ:g}", f"write ac.raw {' '.join(ac_nodes)}", ".endc"]
    return lines


def noise_control(vddd, output="v(out)"):
    """Noise at the ring's last state, on the default solver, since klu breaks .noise."""
    lines = enable_sources() + [".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"alter ven{enable} dc = {vddd}" for enable in sorted(enables_of_state(behaviour.STEPS - 1))]
    lines += ["alter @vrefh[acmag] = 1", "alter @vrefl[acmag] = 1",
              f"noise {output} vrefh dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}", "write noise.raw onoise_total",
              ".endc"]
    return lines


def read_states(folder):
    states = []
    for state in range(behaviour.STEPS):
        vectors = read_raw(folder / f"state{state}.raw")
        states.append({name: float(vector[0]) for name, vector in vectors.items()})
    return states


def static_parameters(states):
    def series(name):
        return np.array([s[name] for s in states])

    taps = np.array([states[0][f"v(xbeitone.xcore.tap{j})"] for j in range(behaviour.TAPS)])
    columns = [series(f"v(xbeitone.col{a})") for a in range(4)]
    buffers = [series(f"v(xbeitone.buf{a})") for a in range(4)]
    for a, shift in enumerate(behaviour.SHIFTS):
        expected = behaviour.column_levels(taps, shift)
        worst = np.max(np.abs(columns[a] - expected))
        if worst > 1e-3:
            raise BenchError(f"column {a} is {1e3 * worst:.2f} mV off its tap in some ring state")

        # a buffer far from its column in every state points to the bias's dead state, not a poor buffer
        if np.min(np.abs(buffers[a] - columns[a])) > 0.1:
            raise BenchError(f"buffer {a} is over 100 mV from its column in every ring state")
    weights = parameters.fit_weights(buffers, series("v(out)"))
    return taps, columns, buffers, weights


def dynamic_parameters(folder, weights, column="col", buffer="buf", output="out"):
    """Each buffer's pole and the filter of one output, from the ac run."""
    vectors = read_raw(folder / "ac.raw")
    frequency = np.real(find_vector(vectors, "frequency"))
    poles = []
    for a in range(4):
        ratio = find_vector(vectors, f"v(xbeitone.{buffer}{a})") / find_vector(vectors, f"v(xbeitone.{column}{a})")
        poles.append(parameters.fit_pole(frequency, ratio, behaviour.FUNDAMENTAL_HZ))
    total = sum(w * find_vector(vectors, f"v(xbeitone.{buffer}{a})") for a, w in enumerate(weights))
    return poles, parameters.fit_filter(frequency, find_vector(vectors, f"v({output})") / total)


def output_noise_uv(folder):
    total = find_vector(read_raw(folder / "noise.raw"), "onoise_total", "v(onoise_total)")
    if total.size != 1 or not total[0] > 0:
        raise BenchError("the noise analysis gave no integrated output noise")
    return 1e6 * float(total[0])


# settling of each column and buffer, from the core's own step bench

def step_records(folder):
    vectors = read_raw(folder / "core_steps.raw")
    t = find_vector(vectors, "time")
    edges = first_period(t, find_vector(vectors, "v(clk)"), gate_vectors(vectors, 0), tap_vectors(vectors))
    records = []
    for a in range(4):
        column = parameters.step_areas(t, find_vector(vectors, f"v(col{a})"), edges)
        buffer = parameters.step_areas(t, find_vector(vectors, f"v(buf{a})"), edges)
        records.append((column, buffer))
    return records


def path_parameters(shift, record, taps, middle, buffer, weight, arrival=0.0):
    (levels, areas), (outputs, output_areas) = record
    order = parameters.model_order(levels, taps, shift)
    levels, areas, outputs, output_areas = levels[order], areas[order], outputs[order], output_areas[order]

    # the enables' own lateness is a term of its own, so the fit takes it out first
    switched = areas - behaviour.arrival_areas(levels, arrival)
    settling = parameters.fit_settling(levels, switched, middle)
    residual = parameters.settling_residual(levels, switched, settling, middle)
    own = parameters.buffer_own_areas(levels, areas, outputs, output_areas, buffer, middle)
    return behaviour.Path(shift, settling, residual, buffer, parameters.fit_settling(levels, own, middle), weight)


def view(netlist):
    return "extracted core" if "extracted by Magic" in FilePath(netlist).read_text() else "schematic core"


def main(arguments):
    if arguments:
        raise BenchError("usage: model/bench.py (run by signoff, which sets SIGNOFF_DIR)")
    folder = FilePath(environment("SIGNOFF_DIR"))
    vddd = float(environment("SIGNOFF_VDDD"))

    # the runs share no result, so they run side by side, one thread each
    simulate({"states": assemble(STATES, states_control(vddd)),
              "noise": assemble(STATES, noise_control(vddd)),
              "core_steps": steps_deck(environment("SIGNOFF_NETLIST")),
              "tone": assemble(TONE_DECK)}, folder)

    taps, columns, buffers, weights = static_parameters(read_states(folder))
    middle = (taps[0] + taps[-1]) / 2
    poles, filter = dynamic_parameters(folder, weights)
    noise_uv = output_noise_uv(folder)
    records = step_records(folder)

    paths = []
    for a, shift in enumerate(behaviour.SHIFTS):
        buffer = parameters.fit_buffer(columns[a], buffers[a], middle, poles[a])
        paths.append(path_parameters(shift, records[a], taps, middle, buffer, weights[a]))
    parameters.write(folder / "parameters.json", taps, middle, paths, filter,
                     {"corner": environment("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED", ""),
                      "view": view(environment("SIGNOFF_NETLIST"))})
    model = behaviour.figures(*parameters.read(folder / "parameters.json"))

    tone = read_raw(folder / "tone.raw")
    circuit = tone_figures(find_vector(tone, "time"), find_vector(tone, "v(out)"), DEFAULT_RELEASE)

    print(f"model figures from model/behaviour.py with parameters of this corner and seed; "
          f"circuit figures from the whole circuit, {view(environment('SIGNOFF_NETLIST'))}; "
          f"noise from .noise at one ring state, an estimate")
    names = ("thd_dbc", "hd2_dbc", "hd3_dbc", "hd5_dbc", "spur_dbc", "fundamental_mv")
    figures = {f"model_{name}": model[name] for name in names}
    figures.update({f"circuit_{name}": circuit[name] for name in names + ("wakeup_us",)})
    figures["thd_error_db"] = abs(model["thd_dbc"] - circuit["thd_dbc"])
    figures["noise_uv"] = noise_uv
    print_figures(figures, BenchError)


if __name__ == "__main__":
    run(main, "model")
