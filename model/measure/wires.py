import os
import re
import subprocess
import sys
from pathlib import Path

if __package__:
    from .command import print_figures, run
    from .taps import figures as tap_figures, read_taps
else:
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from command import print_figures, run
    from taps import figures as tap_figures, read_taps

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_DECK = "benches/core_taps.sp"

# Magic's extraction takes each metal's typical sheet resistance at 27 C. The metals lie within
# 0.6 to 1.65 of it over the corners, vias and contacts within 0.55 to 2.2, and the netlist does
# not tell them apart, so every wire resistor takes the wider range.
NOMINAL = 1.0
EXTREMES = {"low": 0.55, "high": 2.2}

RAW = "core_taps.raw"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(ohms?)?", re.IGNORECASE)


class WiresError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise WiresError(f"'{text}' is not a resistance")
    return float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]


def logical_lines(text):
    """The netlist's lines with each continuation joined to the last element above it."""
    lines = []
    last = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if last is None:
                raise WiresError(f"line {number}: continuation with nothing to continue")
            lines[last] = (lines[last][0], lines[last][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
            if line.strip() and not line.lstrip().startswith("*"):
                last = len(lines) - 1
    return lines


def scale_wires(text, scale):
    """The netlist with every plain R element scaled, and the number scaled.

    Wire resistors are the R elements; the kit's resistors are X instances of its subcircuits
    and stay as they are.
    """
    if not scale > 0:
        raise WiresError(f"scale {scale} is not positive")
    lines = []
    count = 0
    for number, line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "Rr":
            if len(words) < 4:
                raise WiresError(f"line {number}: cannot read '{line.strip()}'")
            value = spice_number(words[3])
            if not value > 0:
                raise WiresError(f"line {number}: resistance {words[3]} is not positive")
            words[3] = f"{value * scale:.10g}"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count == 0:
        raise WiresError("the netlist holds no wire resistor (R element), so nothing was scaled; "
                         "a capacitance-only extraction cannot show the wire's spread")
    return "\n".join(lines) + "\n", count


def deck_text(deck, header, netlist):
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise WiresError(f"{deck} is empty")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + [".end"]) + "\n"


def simulate(text, folder):
    """Run one deck in its own folder, failing on any ngspice error; the folder's raw file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if process.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {process.returncode}"
        raise WiresError(f"ngspice failed ({reason}); see {folder / 'run.log'}")
    return folder / RAW


def worse_extreme(results):
    """The extreme whose comb THD is higher, and that figure."""
    name = max(EXTREMES, key=lambda extreme: results[extreme])
    return name, results[name]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WiresError(f"{name} is not set; the wire-spread bench runs under signoff")
    return value


def main(arguments):
    if len(arguments) > 1:
        raise WiresError("usage: model/measure/wires.py [DECK]")
    deck = Path(arguments[0] if arguments else DEFAULT_DECK)
    if not deck.is_absolute():
        deck = ROOT / deck
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    text = Path(environment("SIGNOFF_NETLIST")).read_text()

    results = {}
    count = None
    for name, scale in {"nominal": NOMINAL, **EXTREMES}.items():
        scaled, count = scale_wires(text, scale)
        run_folder = folder / f"wires_{scale}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "cells.spice").write_text(scaled)
        raw = simulate(deck_text(deck, header, run_folder / "cells.spice"), run_folder)
        results[name] = tap_figures(read_taps(raw))["taps_thd_dbc"]

    worse, value = worse_extreme(results)
    print(f"comb THD of the tap levels with every wire resistor ({count}) scaled by {NOMINAL}, "
          f"{EXTREMES['low']} and {EXTREMES['high']}; the worse extreme is {EXTREMES[worse]}")
    print_figures({
        "wires_thd_dbc": results["nominal"],
        "wires_low_thd_dbc": results["low"],
        "wires_high_thd_dbc": results["high"],
        "wires_worst_thd_dbc": value,
        "wires_resistors": count,
    }, WiresError)


if __name__ == "__main__":
    run(main, "wires")
