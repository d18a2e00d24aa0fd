import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ladder  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "core.spice"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# taps read out on a dead-end branch must agree to this, in ohm per ampere
READ_OUT_SPREAD = 1e-6


class WireError(ValueError):
    pass


def value_of(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise WireError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def base_name(node):
    return node.split("__")[0]


def read_netlist(path):
    """Wire resistors, rppd terminals and the nodes of other devices, from an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing, run signoff extract first")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    wires, resistors, device_nodes = [], [], set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise WireError(f"cannot read {line!r}")
            ohm = value_of(words[3])
            if ohm <= 0:
                raise WireError(f"{words[0]} has {ohm} ohm")
            wires.append((words[1], words[2], ohm))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise WireError(f"cannot read {line!r}")
            nodes, model = nodes[:-1], nodes[-1]
            if model == "rppd":
                resistors.append((words[0], nodes[0], nodes[1]))
            else:
                device_nodes.update(nodes)
        elif kind == "C":
            continue
        else:
            raise WireError(f"unexpected element {words[0]}")
    if not wires:
        raise WireError(f"{path} holds no wire resistor; extract with parasitics = \"rc\"")
    return wires, resistors, device_nodes


def components(wires, nodes):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in wires:
        parent[root(a)] = root(b)
    return {node: root(node) for node in nodes}


def solve(wires, members, source, sink):
    """Node voltages of one wire network with 1 A from source to sink, sink at 0 V."""
    index = {node: i for i, node in enumerate(sorted(members))}
    size = len(index)
    matrix = np.zeros((size, size))
    for a, b, ohm in wires:
        if a in index:
            i, j = index[a], index[b]
            matrix[i, i] += 1 / ohm
            matrix[j, j] += 1 / ohm
            matrix[i, j] -= 1 / ohm
            matrix[j, i] -= 1 / ohm
    current = np.zeros(size)
    current[index[source]] = 1.0
    keep = [i for i in range(size) if i != index[sink]]
    volts = np.zeros(size)
    volts[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return {node: volts[i] for node, i in index.items()}


def segment_parts(path, segments=ladder.SEGMENTS):
    """Wire below, inside and above each segment between the read-out points of its two taps, in ohm."""
    wires, resistors, device_nodes = read_netlist(path)
    nodes = {node for a, b, _ in wires for node in (a, b)}
    nodes |= {node for _, a, b in resistors for node in (a, b)} | device_nodes
    net = components(wires, nodes)

    # taps by their labels
    tap_net = {}
    for node in nodes:
        match = re.fullmatch(r"tap(\d+)", base_name(node))
        if match:
            tap = int(match.group(1))
            if tap_net.setdefault(tap, net[node]) != net[node]:
                raise WireError(f"tap {tap} is in two pieces")
    if sorted(tap_net) != list(range(segments + 1)):
        raise WireError(f"taps {sorted(tap_net)} found, 0 to {segments} expected")
    if len(set(tap_net.values())) != len(tap_net):
        raise WireError("two taps are one net")

    # resistors that carry the ladder current, by the nets they join
    links = {}
    for name, a, b in resistors:
        if net[a] != net[b]:
            links.setdefault(net[a], []).append((name, a, b))
            links.setdefault(net[b], []).append((name, b, a))
    members = {}
    for node in nodes:
        members.setdefault(net[node], set()).add(node)

    def ends(here):
        found = links.get(here, [])
        if len(found) != 2:
            raise WireError(f"{sorted(members[here])[0]} joins {len(found)} resistors, 2 expected")
        return found

    def toward(here, there):
        """The end of net here on the resistor to net there, and its other end."""
        (_, first, first_far), (_, second, second_far) = ends(here)
        if [net[first_far], net[second_far]].count(there) != 1:
            raise WireError(f"{sorted(members[here])[0]} does not lead to {sorted(members[there])[0]} once")
        return (first, second) if net[first_far] == there else (second, first)

    def share(tap, mid):
        """Drop from the end towards the segment to the read-out point, the ladder current flowing through."""
        source, sink = toward(tap_net[tap], mid)
        volts = solve(wires, members[tap_net[tap]], source, sink)
        points = sorted(node for node in members[tap_net[tap]] if node in device_nodes)
        if not points:
            raise WireError(f"tap {tap} reaches no switch")
        levels = [volts[point] for point in points]
        if max(levels) - min(levels) > READ_OUT_SPREAD:
            raise WireError(f"tap {tap} carries current past its read-out point")
        return volts[source] - levels[0]

    result = {}
    for j in range(1, segments + 1):
        below, above = tap_net[j - 1], tap_net[j]
        mids = {net[far] for _, _, far in links.get(below, [])
                if net[far] not in tap_net.values()
                and any(net[other] == above for _, _, other in links.get(net[far], []))}
        if len(mids) != 1:
            raise WireError(f"segment {j}: {len(mids)} mid nets between its taps")
        mid = mids.pop()
        source, sink = toward(mid, above)
        middle = solve(wires, members[mid], source, sink)[source]
        result[j] = (share(j - 1, mid), middle, share(j, mid))
    return result


def segment_wires(path, segments=ladder.SEGMENTS):
    """Wire in series with each segment between the read-out points of its two taps, in ohm."""
    return {j: sum(parts) for j, parts in segment_parts(path, segments).items()}


def main(arguments):
    if len(arguments) > 1:
        raise WireError("usage: wire_ohm.py [EXTRACTED_NETLIST]")
    path = arguments[0] if arguments else NETLIST
    parts = segment_parts(path)
    contacts = 4 * ladder.HEAD_CONTACT_OHM
    print("segment  below  middle  above  wire ohm  less head contacts")
    for j, (below, middle, above) in parts.items():
        ohm = below + middle + above
        print(f"{j:7d}  {below:5.3f}  {middle:6.3f}  {above:5.3f}  {ohm:8.3f}  {ohm - contacts:18.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"wire_ohm: {error}", file=sys.stderr)
        sys.exit(1)
