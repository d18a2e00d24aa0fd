import math

SEGMENTS = 15

# The head contacts, 4.5 ohm um over w a head and four heads a segment, are extracted as wire and
# spread with it, which adds a constant to every segment. At 16.5 um, one and a half times the width
# that the mismatch of segment 1 needs, that constant is a smaller share of the end segments.
WIDTH_UM = 16.5
SPAN_OHM = 6600.0
END_FRACTION = 0.05
GRID_UM = 0.005

# rppd at w = 16.5 um and 27 C, fitted to ngspice op runs of the kit model (res_typ) for l = 1 to 32 um
BODY_OHM_PER_UM = 15.746
HEADS_OHM = 4.242

# wire in series with each segment between the read-out points of its two taps (head vias, columns,
# straps, mids and head contacts), in ohm, as layout/wire_ohm.py solves it at dc from the rc extraction
# of the core drawn with these lengths (signoff extract, parasitics = "rc"). Magic uses the typical
# values of the kit's ihp-sg13g2-extract.tech (110 mohm/sq on metal 1, 88 on metals 2 to 5, 9 ohm a via
# cut, 15 ohm a contact). A drawing with the lengths from these figures gives them again within 0.001 ohm.
WIRE_OHM = {
    1: 1.710, 2: 2.115, 3: 2.553, 4: 2.882, 5: 3.235, 6: 3.397, 7: 3.536, 8: 3.492,
    9: 3.421, 10: 3.369, 11: 3.124, 12: 2.854, 13: 2.453, 14: 2.087, 15: 1.738,
}

# the extraction counts the head contacts, and the kit model then takes them off each head
# (rqrc = 4.5 ohm um over w, with postsim set, in resistors_mod.lib), so they are no wire here
HEAD_CONTACT_OHM = 4.5 / WIDTH_UM

# local mismatch of rppd (smm_rsh in %um, smm_w and smm_l in um^1.5), from the kit's resistor library
MISMATCH_RSH = 1.5
MISMATCH_W = 0.01
MISMATCH_L = 0.01


def segment_ohm(j, span=SPAN_OHM):
    return span * (math.cos(math.pi * (j - 1) / SEGMENTS) - math.cos(math.pi * j / SEGMENTS)) / 2


def end_ohm(span=SPAN_OHM):
    return END_FRACTION * span


def length_um(ohm):
    raw = (ohm - HEADS_OHM) / BODY_OHM_PER_UM
    if raw <= 0:
        raise ValueError(f"{ohm} ohm is below the two heads of one rppd")
    return round(raw / GRID_UM) * GRID_UM


def wire_ohm(j):
    return WIRE_OHM[j] - 4 * HEAD_CONTACT_OHM


# every segment is two equal rppd in series, each with its own two heads, and each half is
# shortened by half the wire of its segment
def half_length_um(j):
    return length_um((segment_ohm(j) - wire_ohm(j)) / 2)


def end_length_um():
    return length_um(end_ohm())


def body_sigma_percent(length, width):
    rsh = MISMATCH_RSH / math.sqrt(length * width)
    across = 100 * MISMATCH_W / math.sqrt(length) / width
    along = 100 * MISMATCH_L / math.sqrt(width) / length
    return math.sqrt(rsh**2 + across**2 + along**2)


def half_sigma_percent(length):
    # the heads carry no mismatch in the kit model, so only the body share of a half varies
    body = length * BODY_OHM_PER_UM
    return body_sigma_percent(length, WIDTH_UM) * body / (body + HEADS_OHM)


def segment_sigma_percent(j):
    return half_sigma_percent(half_length_um(j)) / math.sqrt(2)


def tap_fraction(j):
    return (1 - math.cos(math.pi * j / SEGMENTS)) / 2


if __name__ == "__main__":
    for j in range(1, SEGMENTS + 1):
        half = half_length_um(j)
        print(f"segment {j:2d}  {segment_ohm(j):8.2f} ohm  wire {wire_ohm(j):6.3f} ohm"
              f"  two halves of l = {half:.3f} um"
              f"  sigma {segment_sigma_percent(j):.3f} %")
    print(f"end        {end_ohm():8.2f} ohm  l = {end_length_um():.3f} um")
