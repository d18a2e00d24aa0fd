import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python"), str(ROOT)]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
from model import ladder  # noqa: E402

OUT = ROOT / "build" / "layout"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
GRID = 0.005
CUT = 0.19

# via arrays larger than 3 by 3 need 0.29 between cuts
CUT_PITCH = 0.48

# ladder row
# rppd bodies side by side fail between 0.40 and 0.80 um apart, so they are 1 um apart
WIDTH = ladder.WIDTH_UM
PITCH = WIDTH + 1.0

# The straps carry the ladder current, and each segment's compensation holds only at the extracted
# sheet resistance, so the wire in series with a segment is short, wide and on several metals in
# parallel. Metal 1 runs on past each head for twelve rows of via1 beside the contact bar, the columns
# under the heads are metals 2 to 5, and the straps and mids are metals 3 to 5, so that the metal 2
# stubs and read-outs can pass under the straps.
HEAD_EXT = 5.8
COLUMN = PITCH - 2.0
COLUMN_METALS = (2, 3, 4, 5)
STRAP_METALS = MID_METALS = (3, 4, 5)
GAP = 1.0

# metal 2 would add the most capacitance to the mid nets, which raises the tone's HD2 at ss_cold,
# while the coupling between neighbouring mids lowers it, so they sit at the wide-metal space
MID_GAP = 0.6

# Metals 2 to 5 spread alike over the corners. The mid widths were sized on the rc extraction
# (layout/wire_ohm.py), and wider mids would add capacitance to the mid nets, which raises the tone's
# HD2 at ss_cold.
MID_WIDTH = {0: 7.4, 1: 9.45, 2: 12.7, 3: 16.0, 4: 6.9, 5: 12.75, 6: 7.95, 7: 8.7,
             8: 7.1, 9: 9.65, 10: 8.75, 11: 9.25, 12: 8.85, 13: 11.95, 14: 12.05}

CHAIN_TRACK = 9.0

# the end straps carry the ladder current to the end resistors alone, where wire only adds to the 5%
# ends, so they are narrow to keep short the metal 2 of the chain columns that pass under them
END_TRACK = 2.0

# mirrored pair of row positions (14 - k, 15 + k) for each segment. Neighbouring segments take
# neighbouring pairs, so the current crosses the row between taps in short straps. The long wire
# inside a segment then grows with the segment's own resistance, and the pairs of segments j and
# 16 - j alternate in which one is the outer, which keeps the second harmonic of the wires low.
PAIR = {1: 0, 2: 3, 3: 4, 4: 7, 5: 8, 6: 11, 7: 12, 8: 14, 9: 13, 10: 10, 11: 9, 12: 6, 13: 5, 14: 2, 15: 1}
END_BOTTOM, END_TOP = -1, 30
DUMMIES = (-2, 31)

# tap bus and switch row
TAPS = 16
ARRAY_GAP = 2.0

# arrays left to right: column, taps read in reverse order, first enable. The twins of core_diff
# sit side by side, so the strip that joins two gates on one enable has the same length everywhere.
# The tap bus of core_diff spans twice the row, and lines of 0.9 um keep its far column's bus
# resistance (about 40 ohm) below that of core's 0.3 um lines over half the length.
CORES = {
    "core": dict(arrays=[(f"col{a}", False, TAPS * a) for a in range(4)], bus_width=0.3, bus_pitch=0.7),
    "core_diff": dict(arrays=[(f"col{side}{a}", side == "n", TAPS * a) for a in range(4) for side in "pn"],
                      bus_width=0.9, bus_pitch=1.2),
}

# enable joins below the row, one metal 3 track for each cell position
JOIN_TOP = 0.8
JOIN_PITCH = 0.6
JOIN_WIDTH = 0.3

# switch cell: name, kind, w, l, left, gate and right terminal, row, placed left to right in each row.
# The pass pmos sits in the bottom row beside the pass nmos, in a well finger, and turns its column
# side to the nmos, so the two share one stack up to the column. The delay capacitor is a pmos
# with source and drain on vdda.
SWITCH_CELL = [
    ("nsw", "nmos", "0.6u", "0.25u", "tap", "gate", "col", "bottom"),
    ("psw", "pmos", "0.15u", "0.13u", "col", "gate_b", "tap", "bottom"),
    ("inv1n", "nmos", "0.15u", "0.13u", "vssa", "en", "gate_b", "bottom"),
    ("inv2n", "nmos", "0.3u", "0.13u", "vssa", "gate_b", "gate", "bottom"),
    ("inv1p", "pmos", "3u", "0.13u", "vdda", "en", "gate_b", "top"),
    ("delay", "pmos", "2u", "2.5u", "vdda", "gate_b", "vdda", "top"),
    ("inv2p", "pmos", "0.3u", "0.3u", "vdda", "gate_b", "gate", "top"),
]
TRACK = 0.29
TRACK_PITCH = 0.52
RAIL = 0.6
COL_METAL = 4
NTAP_RAIL = 1.2

layout = db.Layout()
layout.dbu = 0.001


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, spec, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    cell.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"PCell {name} {params} gave no geometry")
    return cell


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))


def shapes_of(cell, spec):
    return sorted((shape.dbox for shape in cell.shapes(layer(spec)).each() if shape.is_box()),
                  key=lambda box: (box.left, box.bottom))


def cut_array(cell, level, box, inset=0.06):
    nx = max(1, int((box.width() - 2 * inset - CUT) / CUT_PITCH) + 1)
    ny = max(1, int((box.height() - 2 * inset - CUT) / CUT_PITCH) + 1)
    x0 = box.center().x - ((nx - 1) * CUT_PITCH + CUT) / 2
    y0 = box.center().y - ((ny - 1) * CUT_PITCH + CUT) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * CUT_PITCH), snap(y0 + j * CUT_PITCH)
            rect(cell, VIA[level], x, y, x + CUT, y + CUT)


def via_stack(cell, x, y, low, high):
    for level in range(low, high + 1):
        # a pad that joins only two vias would be under the minimum metal area, so it is made taller
        half_x = 0.105 if level == 1 else 0.15 if low < level < high else 0.145
        half_y = 0.25 if low < level < high or level == 1 else 0.145
        rect(cell, METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(low, high):
        rect(cell, VIA[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def label(cell, level, name, x1, y1, x2, y2):
    rect(cell, METAL[level], x1, y1, x2, y2)
    rect(cell, (METAL[level][0], 2), x1, y1, x2, y2)
    cell.shapes(layout.layer(METAL[level][0], 25)).insert(
        db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


# ladder

def chain():
    positions, straps, mids = {}, [], []
    previous = END_BOTTOM
    for j in range(1, ladder.SEGMENTS + 1):
        k = PAIR[j]
        pair = (14 - k, 15 + k)
        entry = min(pair, key=lambda p: abs(p - previous))
        exit_ = pair[1] if entry == pair[0] else pair[0]
        positions[entry] = ("half", j)
        positions[exit_] = ("half", j)
        straps.append((f"tap{j - 1}", previous, entry))
        mids.append((f"mid{j}", k, pair))
        previous = exit_
    straps.append((f"tap{ladder.SEGMENTS}", previous, END_TOP))
    positions[END_BOTTOM] = ("end", 0)
    positions[END_TOP] = ("end", 0)
    for p in DUMMIES:
        positions[p] = ("dummy", 0)
    return positions, straps, mids


def resistor_length(kind, j):
    return ladder.half_length_um(j) if kind == "half" else ladder.end_length_um()


def strap_kind(name, a, b):
    # adjacent halves share one plate right under their heads; the end straps take the track
    # nearest the row, so taps 0 and 15 are read close under their heads
    if name in ("tap0", f"tap{ladder.SEGMENTS}"):
        return "end"
    return "plate" if abs(a - b) == 1 else "chain"


def strap_tracks(straps):
    tracks, ends = {}, []
    for name, a, b in sorted(straps, key=lambda strap: min(strap[1:])):
        if strap_kind(name, a, b) != "chain":
            continue
        low, high = min(a, b), max(a, b)
        for t, end in enumerate(ends):
            if low > end:
                ends[t] = high
                break
        else:
            t = len(ends)
            ends.append(high)
        tracks[name] = t
    return tracks


def sense_position(name, a, b):
    # taps 0 and 15 are read right under the head of their segment, so the long strap to the end
    # resistor adds to the end resistor alone; every other tap halfway along its strap
    if name == "tap0":
        return b
    if name == f"tap{ladder.SEGMENTS}":
        return a
    low, high = min(a, b), max(a, b)
    return low + 0.5 + ((high - low - 1) // 2)


def stack(cell, metals, x1, y1, x2, y2):
    for level in metals:
        rect(cell, METAL[level], x1, y1, x2, y2)


def via_block(cell, metals, box):
    for level in range(min(metals), max(metals)):
        cut_array(cell, level, box)


def head_vias(top, head, x, downward):
    """Metal 1 past the head, and via1 to via4 arrays over it."""
    if downward:
        zone = db.DBox(x - COLUMN / 2, head.bottom - HEAD_EXT, x + COLUMN / 2, head.bottom)
        rect(top, METAL[1], head.left, zone.bottom, head.right, head.top)
    else:
        zone = db.DBox(x - COLUMN / 2, head.top, x + COLUMN / 2, head.top + HEAD_EXT)
        rect(top, METAL[1], head.left, head.bottom, head.right, zone.top)
    rect(top, METAL[2], zone.left, zone.bottom, zone.right, zone.top)
    cut_array(top, 1, zone)
    via_block(top, COLUMN_METALS, zone)


def draw_ladder(top, x_of, floor_y, bus_y, bus_width, bus_ends):
    positions, straps, mids = chain()
    tracks = strap_tracks(straps)
    senses = [sense_position(*strap) for strap in straps]
    if len(set(senses)) != len(senses):
        raise RuntimeError(f"two taps are read at one place: {senses}")
    longest = max(resistor_length(*positions[p]) for p in positions)

    # strap tracks from the bus up: the chain tracks, the end track, then the heads' columns
    chain_count = max(tracks.values()) + 1
    track_y = {t: floor_y + (chain_count - 1 - t) * (CHAIN_TRACK + GAP) for t in range(chain_count)}
    end_y = floor_y + chain_count * (CHAIN_TRACK + GAP)
    zone_bottom = end_y + END_TRACK + GAP
    centre_y = zone_bottom + 0.5 + HEAD_EXT + 0.43 + longest / 2
    heads = {}

    # resistors, bodies centred on one line
    for p, (kind, j) in sorted(positions.items()):
        length = resistor_length(kind, j)
        cell = pcell("rppd", w=f"{WIDTH}u", l=f"{length:.3f}u", b="0")
        x = snap(x_of(p) - WIDTH / 2)
        y = snap(centre_y - length / 2)
        place(top, cell, x, y)
        m1 = shapes_of(cell, METAL[1])
        heads[p] = [db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y) for box in m1]

    # straps below the row, each tap read out to its bus line
    def track_of(name, a, b):
        kind = strap_kind(name, a, b)
        if kind == "plate":
            return zone_bottom, zone_bottom
        if kind == "end":
            return end_y, end_y + END_TRACK
        bottom = track_y[tracks[name]]
        return bottom, bottom + CHAIN_TRACK

    def span(a, b):
        return min(x_of(a), x_of(b)) - COLUMN / 2, max(x_of(a), x_of(b)) + COLUMN / 2

    for name, a, b in straps:
        kind = strap_kind(name, a, b)
        left, right = span(a, b)
        bottom, top_y = track_of(name, a, b)
        if kind == "plate":
            stack(top, COLUMN_METALS, left, zone_bottom, right, min(heads[p][0].top for p in (a, b)))
        else:
            stack(top, STRAP_METALS, left, bottom, right, top_y)
        for p in (a, b):
            head = heads[p][0]
            x = x_of(p)
            head_vias(top, head, x, downward=True)

            # a column keeps all four metals down to its own track unless another strap crosses
            # its way; then metal 2 alone passes under that strap
            crossed = kind != "plate" and any(
                other != name and strap_kind(other, c, d) != "plate"
                and span(c, d)[0] < x < span(c, d)[1] and track_of(other, c, d)[0] > bottom
                for other, c, d in straps)
            if crossed:
                stack(top, STRAP_METALS, x - COLUMN / 2, zone_bottom, x + COLUMN / 2, head.top)
                rect(top, METAL[2], x - COLUMN / 2, bottom, x + COLUMN / 2, head.top)
                via_block(top, COLUMN_METALS, db.DBox(x - COLUMN / 2, bottom, x + COLUMN / 2, top_y))
            else:
                stack(top, COLUMN_METALS, x - COLUMN / 2, bottom, x + COLUMN / 2, head.top)
        x = x_of(sense_position(name, a, b))
        tap = int(name[3:])
        if kind == "chain":
            rect(top, METAL[2], x - 0.25, bus_y(tap) - bus_width / 2, x + 0.25, top_y)
            cut_array(top, 2, db.DBox(x - 0.25, bottom, x + 0.25, top_y))
        else:
            rect(top, METAL[2], x - 0.25, bus_y(tap) - bus_width / 2, x + 0.25, bottom + 0.5)
        via_stack(top, x, bus_y(tap), 2, 3)
        bus_ends[tap].append(x)

    # mids above the row, pair k on track k, the inner pairs below the outer ones
    mid_base = centre_y + longest / 2 + 0.43 + HEAD_EXT + GAP
    y_bottom = mid_base
    for name, k, (a, b) in sorted(mids, key=lambda mid: mid[1]):
        y_top = y_bottom + MID_WIDTH[k]
        stack(top, MID_METALS, x_of(a) - COLUMN / 2, y_bottom, x_of(b) + COLUMN / 2, y_top)
        for p in (a, b):
            head = heads[p][1]
            head_vias(top, head, x_of(p), downward=False)
            stack(top, MID_METALS, x_of(p) - COLUMN / 2, head.bottom, x_of(p) + COLUMN / 2, y_top)
        y_bottom = y_top + MID_GAP

    # dummies, heads tied to a substrate tap outside the row
    for p in DUMMIES:
        low, high = heads[p]
        outward = -1 if p < 0 else 1
        edge = x_of(p) + outward * (WIDTH / 2 + 1.0)
        tie = pcell("ptap1", w="0.78u", l=f"{high.top - low.bottom:.3f}u")
        tie_x = edge if outward > 0 else edge - 0.78
        place(top, tie, tie_x, low.bottom)
        for head in (low, high):
            rect(top, METAL[1], min(head.left, tie_x + 0.08), head.bottom,
                 max(head.right, tie_x + 0.7), head.top)

    # end switch above the bottom end resistor, on with bias_en
    head = heads[END_BOTTOM][1]
    switch = pcell("nmos", w="10u", l="0.13u", ng="1")
    activ = switch.dbbox_per_layer(layer(ACTIV))
    poly = switch.dbbox_per_layer(layer(GATPOLY))
    strips = shapes_of(switch, METAL[1])
    sx, sy = snap(x_of(END_BOTTOM) - activ.width() / 2), snap(head.top + 2.0)
    place(top, switch, sx, sy)
    source, drain = strips[0].moved(db.DVector(sx, sy)), strips[-1].moved(db.DVector(sx, sy))
    rect(top, METAL[1], drain.left, head.bottom, drain.right, drain.top)
    label(top, 1, "refl", source.left, source.bottom, source.right, source.top)
    gate_y = sy + activ.top + 0.35
    rect(top, GATPOLY, sx + poly.left, sy + poly.top - 0.05, sx + poly.right, gate_y + 0.15)
    rect(top, GATPOLY, sx + poly.center().x - 0.15, gate_y - 0.15, sx + poly.center().x + 0.15, gate_y + 0.15)
    gx = sx + poly.center().x
    rect(top, CONT, gx - 0.08, gate_y - 0.08, gx + 0.08, gate_y + 0.08)
    label(top, 1, "bias_en", gx - 0.08, gate_y - 0.13, gx + 0.08, gate_y + 0.5)
    tie = pcell("ptap1", w="0.78u", l="4u")
    place(top, tie, sx - 2.0, sy + 3.0)

    # refh on the top end resistor
    head = heads[END_TOP][1]
    x = x_of(END_TOP)
    rect(top, METAL[2], x - COLUMN / 2, head.bottom, x + COLUMN / 2, head.top + 2.0)
    cut_array(top, 1, db.DBox(x - COLUMN / 2, head.bottom, x + COLUMN / 2, head.top), inset=0.05)
    label(top, 2, "refh", x - 1.0, head.top + 1.0, x + 1.0, head.top + 2.0)
    return y_bottom


# switch cell

def free_x(taken, candidates, low, high, keep_off=(), distance=0.6):
    for x in list(candidates) + [low + 0.05 * i for i in range(int((high - low) / 0.05) + 1)]:
        if (low <= x <= high and all(abs(x - other) >= CUT_PITCH for other in taken)
                and all(abs(x - other) >= distance for other in keep_off)):
            return snap(x)
    raise RuntimeError("no free place for a vertical wire in the switch cell")


def draw_switch_cell():
    cell = layout.create_cell("switch_gate")

    # both rows filled left to right, each gate pad right of its drain; the 0.5 gap between
    # devices also spans the cell boundary, since the width sets the column length
    devices = []
    cursor = {"bottom": 0.25, "top": 0.25}
    for name, kind, w, l, source, gate, drain, row in SWITCH_CELL:
        rail = "vssa" if row == "bottom" else "vdda"
        if {source, gate, drain} & ({"vssa", "vdda"} - {rail}) or (kind, row) == ("nmos", "top"):
            raise ValueError(f"{name}: a device reaches only the rail of its own row, and nmos sit in the bottom row")
        island = (kind, row) == ("pmos", "bottom")
        cursor[row] += 0.15 if island else 0
        device = pcell(kind, w=w, l=l, ng="1")
        activ = device.dbbox_per_layer(layer(ACTIV))
        devices.append(dict(name=name, kind=kind, row=row, island=island, cell=device, activ=activ,
                            x=cursor[row] - activ.left, nets=(source, gate, drain), rail=rail))
        cursor[row] += activ.width() + 0.5 + (0.15 if island else 0)
    width = snap(max(cursor.values()) - 0.25)

    # every net gets a metal 2 track reached from the bottom row and one reached from the top row,
    # joined on metal 3, so a wire from one row never meets a wire from the other
    def nets_of(row):
        found = [net for d in devices if d["row"] == row for net in d["nets"]]
        return [net for net in dict.fromkeys(found) if net not in ("vssa", "vdda", "col")]

    lower = ["en"] + [net for net in nets_of("bottom") if net != "en"]
    upper = [net for net in nets_of("top") if net != "tap"] + ["tap"]
    nmos_bottom = RAIL + 0.6
    nmos_top = nmos_bottom + max(d["activ"].height() for d in devices if d["row"] == "bottom")
    channel = nmos_top + 0.4 + 0.3
    lower_y = {net: snap(channel + TRACK / 2 + i * TRACK_PITCH) for i, net in enumerate(lower)}
    upper_base = channel + len(lower) * TRACK_PITCH + 0.3
    upper_y = {net: snap(upper_base + TRACK / 2 + i * TRACK_PITCH) for i, net in enumerate(upper)}
    pmos_bottom = snap(upper_base + len(upper) * TRACK_PITCH + 0.3 + 0.4)
    pmos_top = pmos_bottom + max(d["activ"].height() for d in devices if d["row"] == "top")
    height = snap(pmos_top + 0.6 + 1.0 + 0.1)

    ends = {("lower", net): [] for net in lower}
    ends.update({("upper", net): [] for net in upper})
    col_strips, other_strips = [], []
    for d in devices:
        upward = d["row"] == "bottom"
        side, track_y = ("lower", lower_y) if upward else ("upper", upper_y)
        y = nmos_bottom if upward else pmos_bottom
        x = snap(d["x"])
        shift = db.DVector(x, y - d["activ"].bottom)
        place(cell, d["cell"], shift.x, shift.y)
        activ = d["activ"].moved(shift)
        poly = d["cell"].dbbox_per_layer(layer(GATPOLY)).moved(shift)
        strips = shapes_of(d["cell"], METAL[1])
        source, gate, drain = d["nets"]

        # source and drain to their rail, the column or a track
        for strip, net in ((strips[0], source), (strips[-1], drain)):
            strip = strip.moved(shift)
            cx, cy = strip.center().x, snap(strip.center().y)
            if upward and net != "col":
                other_strips.append(cx)
            if net == d["rail"]:
                rail_y = RAIL / 2 if upward else height - NTAP_RAIL / 2
                rect(cell, METAL[1], strip.left, cy, strip.right, rail_y)
            elif net == "col":
                if not upward:
                    raise ValueError("the column is drawn in the bottom row only")
                col_strips.append(strip)
            else:
                edge = strip.top - 0.1 if upward else strip.bottom + 0.1
                rect(cell, METAL[1], strip.left, edge, strip.right, track_y[net])
                via_stack(cell, cx, track_y[net], 1, 2)
                ends[(side, net)].append(cx)

        # gate contact beside the drain, on a poly jog clear of the active area
        xc = activ.right + 0.25
        yc = activ.top + 0.25 if upward else activ.bottom - 0.25
        if upward:
            rect(cell, GATPOLY, poly.left, poly.top - 0.01, poly.right, yc + 0.15)
        else:
            rect(cell, GATPOLY, poly.left, poly.bottom + 0.01, poly.right, yc - 0.15)
        rect(cell, GATPOLY, poly.left, yc - 0.15, xc + 0.15, yc + 0.15)
        rect(cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        rect(cell, METAL[1], xc - 0.08, yc - 0.13 if upward else yc + 0.13, xc + 0.08, track_y[gate])
        via_stack(cell, xc, track_y[gate], 1, 2)
        ends[(side, gate)].append(xc)

    # the column drains face each other and share one stack up to the column metal
    low, high = col_strips[0].center().x, col_strips[-1].center().x
    if any(low < x < high for x in other_strips):
        raise ValueError("another source or drain lies between the column drains")
    col_y = snap((max(strip.bottom for strip in col_strips) + min(strip.top for strip in col_strips)) / 2)
    col_x = snap((low + high) / 2)
    rect(cell, METAL[1], col_strips[0].left, col_y - 0.1, col_strips[-1].right, col_y + 0.1)
    via_stack(cell, col_x, col_y, 1, COL_METAL)
    col_xs = [low, col_x, high]

    # joins between the two tracks of a net
    joins = []
    for net in lower:
        if net in upper:
            x = free_x(joins, ends[("lower", net)] + ends[("upper", net)], 0.3, width - 0.3,
                       keep_off=col_xs)
            joins.append(x)
            ends[("lower", net)].append(x)
            ends[("upper", net)].append(x)
            rect(cell, METAL[3], x - 0.1, lower_y[net], x + 0.1, upper_y[net])
            via_stack(cell, x, lower_y[net], 2, 3)
            via_stack(cell, x, upper_y[net], 2, 3)

    # enable down to the bottom edge and tap up to the top edge, clear of the column
    en_x = free_x([], ends[("lower", "en")], 0.3, width - 0.3, keep_off=col_xs)
    tap_x = free_x([], ends[("upper", "tap")], 0.3, width - 0.3)
    ends[("lower", "en")].append(en_x)
    ends[("upper", "tap")].append(tap_x)
    rect(cell, METAL[2], en_x - 0.15, 0, en_x + 0.15, lower_y["en"])
    rect(cell, METAL[2], tap_x - 0.15, upper_y["tap"], tap_x + 0.15, height)

    # tracks
    for (side, net), xs in ends.items():
        if not xs:
            raise ValueError(f"switch cell net {net} has no device on the {side} side")
        y = (lower_y if side == "lower" else upper_y)[net]
        left, right = min(xs) - 0.25, max(max(xs) + 0.25, min(xs) + 0.55)
        rect(cell, METAL[2], left, y - TRACK / 2, right, y + TRACK / 2)

    # rails, and one implant and well over the pmos row, since the devices are closer than the implant spacing;
    # a pmos in the bottom row gets a well finger up to the row's well
    rect(cell, PSD, 0, pmos_bottom - 0.3, width, pmos_top + 0.3)
    for d in devices:
        if d["island"]:
            left, right = snap(d["x"]) + d["activ"].left - 0.31, snap(d["x"]) + d["activ"].right + 0.31
            rect(cell, NWELL, left, nmos_bottom - 0.31, right, pmos_bottom - 0.6)
    rect(cell, METAL[1], 0, 0, width, RAIL)
    rect(cell, METAL[1], 0, height - NTAP_RAIL, width, height)
    rect(cell, NWELL, 0, pmos_bottom - 0.6, width, height + 0.3)
    return cell, dict(width=width, height=height, en_x=en_x, tap_x=tap_x, col_x=col_x, col_y=col_y,
                      well_bottom=pmos_bottom - 0.6)


def join_enable(top, first_x, x, j):
    y = -(JOIN_TOP + j * JOIN_PITCH)
    for end in (first_x, x):
        rect(top, METAL[2], end - 0.15, y - 0.145, end + 0.15, 0.2)
        via_stack(top, end, y, 2, 3)
    rect(top, METAL[3], first_x, y - JOIN_WIDTH / 2, x, y + JOIN_WIDTH / 2)


def draw_switch_row(top, cell, pins, arrays, bus_y, bus_ends):
    width, height = pins["width"], pins["height"]
    span = TAPS * width + ARRAY_GAP
    row_width = len(arrays) * span - ARRAY_GAP
    enable_x = {}
    for a, (column, reverse, first_enable) in enumerate(arrays):
        for j in range(TAPS):
            x = snap(a * span + j * width)
            place(top, cell, x, 0)
            en_x = x + pins["en_x"]
            enable = first_enable + j
            if enable in enable_x:
                join_enable(top, enable_x[enable], en_x, j)
            else:
                enable_x[enable] = en_x
                label(top, 2, f"en{enable}", en_x - 0.15, 0, en_x + 0.15, 0.4)
            tap = TAPS - 1 - j if reverse else j
            tap_x = x + pins["tap_x"]
            via_stack(top, tap_x, height - 0.2, 2, 4)
            rect(top, METAL[4], tap_x - 0.15, height - 0.2, tap_x + 0.15, bus_y(tap))
            via_stack(top, tap_x, bus_y(tap), 3, 4)
            bus_ends[tap].append(tap_x)

        # column line from the first stack of the array to the last, no further
        first, col_y = snap(a * span) + pins["col_x"], pins["col_y"]
        last = first + (TAPS - 1) * width
        rect(top, METAL[COL_METAL], first - 0.15, col_y - 0.15, last + 0.15, col_y + 0.15)
        label(top, COL_METAL, column, first - 0.15, col_y - 0.15, first + 0.35, col_y + 0.15)

    # rails, well and ties along the whole row; the end pmos wells reach 0.06 past the row, and a
    # well with such a step leaves a notch in the buried layer that the deck derives (NBL.b)
    rect(top, METAL[1], 0, 0, row_width, RAIL)
    rect(top, METAL[1], 0, height - NTAP_RAIL, row_width, height)
    rect(top, NWELL, -0.31, pins["well_bottom"], row_width + 0.31, height + 0.3)
    place(top, pcell("ptap1", w=f"{snap(row_width - 0.6):.3f}u", l="0.5u"), 0.3, 0.05)
    place(top, pcell("ntap1", w=f"{snap(row_width - 0.6):.3f}u", l="1u"), 0.3, height - 1.1)
    label(top, 1, "vssa", 0.1, 0.1, 0.5, RAIL - 0.1)
    label(top, 1, "vdda", 0.1, height - NTAP_RAIL + 0.1, 0.5, height - 0.1)
    return row_width


def draw_core(name, cell, pins, arrays, bus_width, bus_pitch):
    top = layout.create_cell(name)
    bus_ends = {tap: [] for tap in range(TAPS)}

    def bus_y(tap):
        return snap(pins["height"] + 2.0 + tap * bus_pitch)

    row_width = draw_switch_row(top, cell, pins, arrays, bus_y, bus_ends)
    floor_y = bus_y(TAPS - 1) + bus_width / 2 + 2.0
    ladder_width = (DUMMIES[1] - DUMMIES[0] + 1) * PITCH
    offset = snap((row_width - ladder_width) / 2)

    def x_of(p):
        return offset + (p - DUMMIES[0]) * PITCH + PITCH / 2

    draw_ladder(top, x_of, floor_y, bus_y, bus_width, bus_ends)

    # tap bus
    for tap, xs in bus_ends.items():
        y = bus_y(tap)
        rect(top, METAL[3], min(xs) - 0.3, y - bus_width / 2, max(xs) + 0.3, y + bus_width / 2)
        label(top, 3, f"tap{tap}", min(xs) - 0.3, y - bus_width / 2, min(xs) + 0.3, y + bus_width / 2)
    return top


def main():
    cell, pins = draw_switch_cell()
    OUT.mkdir(parents=True, exist_ok=True)
    for name, options in CORES.items():
        top = draw_core(name, cell, pins, **options)
        selection = db.SaveLayoutOptions()
        selection.clear_cells()
        selection.add_cell(top.cell_index())
        layout.write(str(OUT / f"{name}.gds"), selection)


if __name__ == "__main__":
    main()
