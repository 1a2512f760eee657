import collections
import math
import os
import sys

import gdstk

# LAYERS
# GDS numbers from the kit's Magic technology (cifinput calma lines) and its KLayout layer properties
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
DIODE, CAPM = (81, 23), (89, 44)
LABEL = 5  # text datatype on every metal

METALS = [LI, MET1, MET2, MET3, MET4, MET5]
CUTS = {  # cut between a metal and the one above: layer, size, space, enclosure below, enclosure above
    LI: (MCON, 170, 190, 0, 60),
    MET1: (VIA1, 150, 170, 85, 85),
    MET2: (VIA2, 200, 200, 85, 65),
    MET3: (VIA3, 200, 200, 90, 65),
    MET4: (VIA4, 800, 800, 190, 310),
}

top = gdstk.Cell("umbgate_core")
tally = collections.Counter()  # gate contacts by (gate net, layer)


# DRAWING
# Every coordinate is in nm on the 5 nm grid.

def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def fit(low, high, size, space):
    """How many cuts fit between low and high, and where the first starts."""
    n = (high - low - size) // (size + space) + 1
    return n, low + (high - low - n * size - (n - 1) * space) // 10 * 5


def cuts(layer, x0, y0, x1, y1, size, space):
    """Cuts centred in a window, as many as fit."""
    (nx, sx), (ny, sy) = fit(x0, x1, size, space), fit(y0, y1, size, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a {layer} cut in {x0} {y0} {x1} {y1}")
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(layer, x, y, x + size, y + size)
    return nx * ny


def stack(x0, y0, x1, y1, low, high):
    """The same rectangle on every metal from low to high, joined by cut arrays."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        layer, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        cuts(layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def label(metal, text, x, y):
    shapes = [p for p in top.polygons if (p.layer, p.datatype) == metal]
    assert any(gdstk.inside([(x / 1000, y / 1000)], shapes)), f"the label {text} lies on no {metal} shape"
    top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=metal[0], texttype=LABEL))


def mim(x0, y0, side):
    """A square cap_mim_m3_1: capm on its own met3, the top plate tied to met4 through a via3 grid."""
    box(CAPM, x0, y0, x0 + side, y0 + side)
    box(MET3, x0 - 140, y0 - 140, x0 + side + 140, y0 + side + 140)
    box(MET4, x0 + 200, y0 + 200, x0 + side - 200, y0 + side - 200)
    cuts(VIA3, x0 + 300, y0 + 300, x0 + side - 300, y0 + side - 300, 200, 1000)


# MOS ROWS
# Vertical gate fingers on one diffusion, a licon column on every source and drain with li, met1 and met2
# above it, and each run of fingers on one gate joined by a contacted poly bar below and above the
# diffusion. A finger whose gate is None is a dummy tied to the diffusion on both its sides.
SD = 290  # source or drain width between fingers


def column(cx, y0, y1, upper=None):
    """li, met1 and met2 over one licon column from y0 to y1 (the licon window). Given upper (low, high,
    short), via1 and met2 lie only within low to high, and met1 and the mcons too if short."""
    n = (y1 - y0 - 170) // 340 + 1
    span = n * 340 - 170
    start = y0 + (y1 - y0 - span) // 10 * 5
    for i in range(n):
        box(LICON, cx - 85, start + i * 340, cx + 85, start + i * 340 + 170)
    low, high = start - 80, start + span + 80
    box(LI, cx - 85, low, cx + 85, high)
    m2_low, m2_high = (max(low, upper[0]), min(high, upper[1])) if upper else (low, high)
    m1_low, m1_high = (m2_low, m2_high) if upper and upper[2] else (low, high)
    mcons = cuts(MCON, cx - 85, m1_low + 80, cx + 85, m1_high - 80, 170, 190)
    box(MET1, cx - 130, m1_low + 20, cx + 130, m1_high - 20)
    vias = cuts(VIA1, cx - 75, m2_low + 105, cx + 75, m2_high - 105, 150, 170)
    box(MET2, cx - 140, m2_low + 20, cx + 140, m2_high - 20)
    return n, mcons, vias, low, high, [start + i * 340 + 85 for i in range(n)]


def mos_row(x0, y0, w, l, diffs, gates, pmos=False, bars=(True, True), uppers=None):
    """Returns the source and drain columns as (net, x), the gate strips on met1 and met2 as (net, x0, x1, y0, y1),
    the right end of the diffusion and the mcon and via1 counts of one column."""
    n = len(gates)
    pitch = l + SD
    x1 = x0 + n * pitch + SD
    gap = 160 if pmos else 110  # a p+ diffusion keeps 0.235 um from a poly licon
    box(DIFF, x0, y0, x1, y0 + w)
    box(PSDM if pmos else NSDM, x0 - 125, y0 - gap - 330, x1 + 125, y0 + w + gap + 330)
    columns = []
    for i, net in enumerate(diffs):
        cx = x0 + SD // 2 + i * pitch
        _, mcons, vias, li_low, _, _ = column(cx, y0 + 60, y0 + w - 60, uppers[net] if uppers else None)
        columns.append((net, cx))
    strips = []
    for i, gate in enumerate(gates):
        gx = x0 + SD + i * pitch
        box(POLY, gx, y0 - (gap if bars[0] or gate is None else 130), gx + l, y0 + w + (gap if gate and bars[1] else 130))
    for side, (bar_low, bar_high) in enumerate(((y0 - gap - 330, y0 - gap), (y0 + w + gap, y0 + w + gap + 330))):
        for i, gate in enumerate(gates):
            gx = x0 + SD + i * pitch
            if gate is None and side == 0:
                grow = (270 - l) // 2
                box(POLY, gx - grow, bar_low, gx + l + grow, bar_high)
                centre = gx + l // 2
                box(LICON, centre - 85, bar_low + 80, centre + 85, bar_high - 80)
                box(LI, columns[i][1] - 85, bar_low + 80, columns[i + 1][1] + 85, li_low + 170)
        if not bars[side]:
            continue
        box(NPC, x0, bar_low - 20, x1, bar_high + 20)
        i = 0
        while i < n:
            j = i
            while j + 1 < n and gates[j + 1] == gates[i]:
                j += 1
            if gates[i] is not None:
                sx0, sx1 = x0 + SD + i * pitch, x0 + SD + j * pitch + l
                if sx1 - sx0 < 270:
                    grow = (270 - (sx1 - sx0)) // 2
                    sx0, sx1 = sx0 - grow, sx1 + grow
                box(POLY, sx0, bar_low, sx1, bar_high)
                left = 190 if i > 0 and gates[i - 1] is None else 50
                right = 190 if j < n - 1 and gates[j + 1] is None else 50
                count = (sx1 - right - sx0 - left - 170) // 340 + 1
                span = count * 340 - 170
                start = sx0 + left + (sx1 - right - sx0 - left - span) // 10 * 5
                for k in range(count):
                    box(LICON, start + k * 340, bar_low + 80, start + k * 340 + 170, bar_high - 80)
                box(LI, start - 80, bar_low + 80, start + span + 80, bar_high - 80)
                tally[gates[i], LICON] += count
                tally[gates[i], MCON] += cuts(MCON, start - 20, bar_low + 80, start + span + 20, bar_high - 80, 170, 190)
                box(MET1, start - 80, bar_low + 35, start + span + 80, bar_high - 35)
                cuts(VIA1, start + 5, bar_low + 90, start + span - 5, bar_high - 90, 150, 170)
                box(MET2, start - 80, bar_low + 35, start + span + 80, bar_high - 35)
                strips.append((gates[i], start - 80, start + span + 80, bar_low + 35, bar_high - 35))
            i = j + 1
    return columns, strips, x1, (mcons, vias)


def ring(x0, y0, x1, y1, width=410, ntype=False):
    """A tap ring with a licon row, li and met1 all round; (x0, y0, x1, y1) is its outer edge."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    count = 0
    for bx0, by0, bx1, by1 in sides:
        box(TAP, bx0, by0, bx1, by1)
        box(NSDM if ntype else PSDM, bx0 - 125, by0 - 125, bx1 + 125, by1 + 125)
        box(LI, bx0, by0, bx1, by1)
        box(MET1, bx0, by0, bx1, by1)
    margin = (width - 170) // 2
    for bx0, by0, bx1, by1 in sides[:2]:
        count += cuts(LICON, bx0 + width + 130, by0 + margin, bx1 - width - 130, by1 - margin, 170, 170)
        cuts(MCON, bx0 + width + 130, by0 + margin, bx1 - width - 130, by1 - margin, 170, 190)
    for bx0, by0, bx1, by1 in sides[2:]:
        count += cuts(LICON, bx0 + margin, by0 + 120, bx1 - margin, by1 - 120, 170, 170)
        cuts(MCON, bx0 + margin, by0 + 120, bx1 - margin, by1 - 120, 170, 190)
    return count


# WIRES
PAD = {LI: 400, MET1: 400, MET2: 400, MET3: 500, MET4: 500, MET5: 1600}  # met3 and met4 for their least area


def via(x, y, low, high):
    """A via stack centred on (x, y) from metal low to metal high, on pads just large enough."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        half = 800 if high == MET5 and metal == MET4 else PAD[metal] // 2
        box(metal, x - half, y - half, x + half, y + half)
    for metal in levels[:-1]:
        layer, size, space, _, _ = CUTS[metal]
        box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def hwire(metal, x0, x1, y, width):
    box(metal, x0, y - width // 2, x1, y + width // 2)


def vwire(metal, x, y0, y1, width):
    box(metal, x - width // 2, y0, x + width // 2, y1)


# POLY RESISTORS
# A straight res_high_po segment as the kit's own cell draws it: a 0.19 x 2.0 um licon in each head,
# which ends at the poly.res marker, so that the marker's length is the device's l.
HEAD = 2080


def resistor(x0, y0, w, l):
    """A vertical segment from (x0, y0); returns the met1 heads (low, high) as rectangles."""
    y1 = y0 + l + 2 * HEAD
    box(POLY, x0, y0, x0 + w, y1)
    box(POLYRES, x0, y0 + HEAD, x0 + w, y1 - HEAD)
    box(RPM, x0 - 460, y0 - 200, x0 + w + 460, y1 + 200)
    box(PSDM, x0 - 500, y0 - 240, x0 + w + 500, y1 + 240)
    box(NPC, x0 - 95, y0 - 95, x0 + w + 95, y1 + 95)
    heads = []
    for low, high in ((y0, y0 + HEAD + 80), (y1 - HEAD - 80, y1)):
        cx = x0 + w // 2
        box(LICON, cx - 95, low + 80, cx + 95, high - 80)
        box(LI, x0, low, x0 + w, high)
        cuts(MCON, x0, low + 90, x0 + w, high - 90, 170, 190)
        box(MET1, x0 + min(50, (w - 230) // 2), low + 30, x0 + w - min(50, (w - 230) // 2), high - 30)
        heads.append((x0 + min(50, (w - 230) // 2), low + 30, x0 + w - min(50, (w - 230) // 2), high - 30))
    return heads


# PAD DIODES
# Stripes of 20 x 0.25 um, each between two tie stripes 0.27 um away; the outer tie stripes and two bars
# close the ladder into a ring. Only li and met1 follow a diode stripe, and its met1 runs out at both
# ends into a pad bus, so no metal of the pad runs beside or over a tie strap. A tie stripe carries li,
# a two-cut via stack every 2.0 um and a met3 strap; met4 and met5 fingers cross the ladder from the
# straps to the tie spine, over the pad's met1 alone. The tie stays one licon column wide, because Magic
# links a diode to its ties through the well over their centre spacing, and a tie wide enough for two
# columns costs more there than its licons save.
STRIPE, TIE_GAP, LENGTH = 250, 270, 20000
PAD_METAL, TIE_PITCH, BUS, BUS_GAP = 230, 2000, 1400, 150
TIE_FINGERS, TIE_FINGER = 5, 1600


def licon_column(cx, y0, y1):
    """A licon column from y0 to y1 with li over it and an mcon row; returns the cut counts."""
    n = (y1 - y0 - 170) // 340 + 1
    span = n * 340 - 170
    start = y0 + (y1 - y0 - span) // 10 * 5
    for i in range(n):
        box(LICON, cx - 85, start + i * 340, cx + 85, start + i * 340 + 170)
    box(LI, cx - 85, start - 80, cx + 85, start + span + 80)
    return n, cuts(MCON, cx - 85, start, cx + 85, start + span, 170, 190), [start + i * 340 + 85 for i in range(n)]


def diodes(x0, y0, count, pad, tie, nwell):
    """p+ stripes in an n-well (nwell true) or n+ stripes in the substrate. Returns counts and spines."""
    step = STRIPE + TIE_GAP
    x1 = x0 + 2 * count * step + STRIPE
    own, other = (PSDM, NSDM) if nwell else (NSDM, PSDM)
    buses = ((y0 - BUS_GAP - BUS, y0 - BUS_GAP), (y0 + LENGTH + BUS_GAP, y0 + LENGTH + BUS_GAP + BUS))
    spine_pad = (x0 - 3500, x0 - 500)
    spine_tie = (x1 + 350, x1 + 3350)
    fingers = [y0 + (2 * k + 1) * LENGTH // (2 * TIE_FINGERS) // 10 * 10 - TIE_FINGER // 2 for k in range(TIE_FINGERS)]
    found = dict.fromkeys(("diode_licons", "tie_licons", "diode_mcons", "tie_stacks", "tie_via3", "tie_via4"), 0)
    last = x0
    for j in range(2 * count + 1):
        p = x0 + j * step
        cx = p + STRIPE // 2
        if j % 2:
            box(DIFF, p, y0, p + STRIPE, y0 + LENGTH)
            box(DIODE, p, y0, p + STRIPE, y0 + LENGTH)
            box(own, p - 135, y0 - 135, p + STRIPE + 135, y0 + LENGTH + 135)
            licons, mcons, _ = licon_column(cx, y0 + 60, y0 + LENGTH - 60)
            found["diode_licons"] += licons
            found["diode_mcons"] += mcons
            box(MET1, cx - PAD_METAL // 2, buses[0][0], cx + PAD_METAL // 2, buses[1][1])
            last = cx + PAD_METAL // 2
            continue
        box(TAP, p, y0 - 520, p + STRIPE, y0 + LENGTH + 520)
        box(other, p - 135, y0 - 645, p + STRIPE + 135, y0 + LENGTH + 645)
        n = (y0 + LENGTH - 60 - (y0 - 400) - 170) // 340 + 1
        span = n * 340 - 170
        start = y0 - 400 + (LENGTH + 340 - span) // 10 * 5
        for i in range(n):
            box(LICON, cx - 85, start + i * 340, cx + 85, start + i * 340 + 170)
            found["tie_licons"] += y0 <= start + i * 340 + 85 <= y0 + LENGTH  # facing the diodes only
        box(LI, cx - 85, start - 80, cx + 85, start + span + 80)

        # via stacks of two cuts a level up to the met3 strap
        stacks = (LENGTH - 800) // TIE_PITCH + 1
        for y in range(y0 + (LENGTH - (stacks - 1) * TIE_PITCH) // 2, y0 + LENGTH, TIE_PITCH):
            for dy in (-180, 180):
                box(MCON, cx - 85, y + dy - 85, cx + 85, y + dy + 85)
            box(MET1, cx - 130, y - 325, cx + 130, y + 325)
            for dy in (-160, 160):
                box(VIA1, cx - 75, y + dy - 75, cx + 75, y + dy + 75)
            box(MET2, cx - 140, y - 385, cx + 140, y + 385)
            for dy in (-200, 200):
                box(VIA2, cx - 100, y + dy - 100, cx + 100, y + dy + 100)
            found["tie_stacks"] += 1
        box(MET3, cx - 165, y0 + 150, cx + 165, y0 + LENGTH - 150)
        for fy in fingers:
            found["tie_via3"] += cuts(VIA3, cx - 100, fy + 65, cx + 100, fy + TIE_FINGER - 65, 200, 200)
    for low, high in ((y0 - 520, y0 - 270), (y0 + LENGTH + 270, y0 + LENGTH + 520)):
        box(TAP, x0, low, x1, high)
    box(other, x0 - 135, y0 - 645, x1 + 135, y0 - 135)
    box(other, x0 - 135, y0 + LENGTH + 135, x1 + 135, y0 + LENGTH + 645)
    if nwell:
        box(NWELL, x0 - 180, y0 - 700, x1 + 180, y0 + LENGTH + 700)

    # pad buses at both stripe ends into the pad spine, tie fingers into the tie spine
    for low, high in buses:
        stack(spine_pad[1], low, last, high, MET1, MET4)
    stack(spine_pad[0], buses[0][0], spine_pad[1], buses[1][1], MET1, MET4)
    stack(spine_pad[0], y0, spine_pad[1], y0 + LENGTH, MET4, MET5)
    for fy in fingers:
        box(MET4, x0 - 100, fy, spine_tie[1], fy + TIE_FINGER)
        box(MET5, x0 + 1100, fy, spine_tie[1], fy + TIE_FINGER)
        found["tie_via4"] += cuts(VIA4, x0 + 1410, fy + 310, spine_tie[0] - 500, fy + TIE_FINGER - 310, 800, 800)
    stack(spine_tie[0], y0, spine_tie[1], y0 + LENGTH, MET3, MET5)
    found.update(box=(spine_pad[0], buses[0][0], spine_tie[1], buses[1][1]), spines={pad: spine_pad, tie: spine_tie},
                 bus=(last - spine_pad[1], spine_pad[1] - spine_pad[0]), x1=x1, count=count, nwell=nwell)
    return found


# RAIL CLAMP
# Two groups of three rows of 150 fingers (900 x 5 um at L 0.15), the rows of a group sharing their gate
# bars, with a substrate tie between the groups to keep every drain within 15 um of a tap. Each row
# carries a VDD bar and a VSS bar on met3. Met4 straps cross the rows: the VSS ones are tied to a met5
# plane over the clamp and the VDD ones run up into the VDD bus above it.
def clamp(x0, y0):
    rows, fingers, w, l = 6, 150, 5000, 150
    pitch, split = w + 550, w + 1890
    diffs = ["VSS" if i % 2 == 0 else "VDD" for i in range(fingers + 1)]
    strips, bars = [], {"VDD": [], "VSS": []}
    counts = {net: {"mcon": 0, "via1": 0, "via2": 0, "via3": 0, "via4": 0} for net in bars}
    places = [y0 + r * pitch + (r >= 3) * (split - pitch) for r in range(rows)]
    for r, ry in enumerate(places):
        columns, row_strips, x1, per_column = mos_row(x0, ry, w, l, diffs, ["clamp_gate"] * fingers, bars=(r in (0, 3), True))
        strips += row_strips
        spans = {"VDD": (ry + 200, ry + 2300), "VSS": (ry + 2700, ry + 4800)}
        for net, cx in columns:
            low, high = spans[net]
            counts[net]["mcon"] += per_column[0]
            counts[net]["via1"] += per_column[1]
            counts[net]["via2"] += cuts(VIA2, cx - 100, low + 65, cx + 100, high - 65, 200, 200)
        for net, (low, high) in spans.items():
            box(MET3, x0 - 100, low, x1 + 100, high)
            bars[net].append((low, high))
    y1 = places[-1] + w

    # gate straps at both row ends
    for sx0, sx1 in ((x0 - 1300, x0 - 300), (x1 + 300, x1 + 1300)):
        for _, _, _, low, high in strips:
            box(MET1, min(sx0, x0), low, max(sx1, x1), high)
            box(MET1, sx0, low - 100, sx1, high + 100)
            cuts(VIA1, sx0 + 85, low - 15, sx1 - 85, high + 15, 150, 170)
        box(MET2, sx0, y0 - 600, sx1, y1 + 600)

    # met4 straps, VSS plane and VDD bus
    bus = (y1 + 1800, y1 + 7800)
    straps = {"VDD": [], "VSS": []}
    for k in range((x1 - x0) // 2000):
        net = "VDD" if k % 2 else "VSS"
        sx0 = x0 + k * 2000 + 200
        straps[net].append(sx0)
        box(MET4, sx0, y0, sx0 + 1600, bus[1] if net == "VDD" else y1)
        for low, high in bars[net]:
            counts[net]["via3"] += cuts(VIA3, sx0 + 90, low + 90, sx0 + 1510, high - 90, 200, 200)
        if net == "VSS":
            counts[net]["via4"] += cuts(VIA4, sx0 + 190, y0 + 190, sx0 + 1410, y1 - 190, 800, 800)
    left, right = x0 - 1850, x1 + 1850
    stack(left, bus[0], right, bus[1], MET4, MET5)
    box(MET5, left, y0 - 2410, right, y1)

    # guard ring, tied up to the VSS plane along its bottom side
    ring(left, y0 - 1210, right, y1 + 1210)
    tie = places[2] + w + 740
    box(TAP, left, tie, right, tie + 410)
    box(PSDM, left, tie - 125, right, tie + 535)
    box(LI, left, tie, right, tie + 410)
    box(MET1, left, tie, right, tie + 410)
    cuts(LICON, left + 540, tie + 120, right - 540, tie + 290, 170, 170)
    cuts(MCON, left + 540, tie + 120, right - 540, tie + 290, 170, 190)
    for k in range((x1 - x0) // 6000):
        px = x0 + k * 6000
        stack(px, y0 - 2410, px + 1600, y0 - 800, MET1, MET5)
    return {"box": (left, y0 - 2410, right, bus[1]), "bus": bus, "gate": (x0 - 800, x1 + 300), "straps": straps,
            "counts": counts, "rows": (y0, y1), "x": (x0, x1), "plane": (right - left, y1 - y0 + 2410)}


# LNA DEVICES
# Every M1 island is drawn as Md is: 8 gate fingers with a dummy at each end. Five rows hold two M1
# islands in each half and a centre island between them, Md and Mr in rows 1 and 3 and dummies in rows
# 0, 2 and 4. M2 is two rows of two 20-finger islands with Mdc and Mrc between them. Every island has
# its sources at both ends. A drain bar and a source bar on met3 cross each island 0.5 um apart, each
# over met2 of its own columns only, and run on across the gap between the two islands of a half; met4
# straps tie them through the arrays. The gate bus lies below the source bus, clear of every source
# strap.
SHORT = ("x", "rd", "rep", "DRAIN")  # met1 only under its own bar, li along the rest
FINGERS, ROWS = 8, 5
WIDTH = (FINGERS + 2) * 540 + 290  # one island, dummies included


def island(x0, y0, l, fingers, drain, source, gate):
    if gate is None:
        diffs, gates = [source] * (fingers + 3), [None] * (fingers + 2)
    else:
        diffs = [source] + [source if i % 2 == 0 else drain for i in range(fingers + 1)] + [source]
        gates = [None] + [gate] * fingers + [None]
    # The bars stop 0.25 um inside the diffusion, because at its edge they overhang the gate strips
    # beside them; that overhang alone put 4 fF from M1's gate onto the cascode node.
    spans = {drain: (y0 + 250, y0 + 750), source: (y0 + 1250, y0 + 1750)}
    uppers = {net: (low, high, net in SHORT) for net, (low, high) in spans.items()}
    columns, strips, x1, _ = mos_row(x0, y0, 2000, l, diffs, gates, uppers=uppers)
    for net, cx in columns:
        low, high = spans[net]
        cuts(VIA2, cx - 100, low + 105, cx + 100, high - 105, 200, 200)
    for low, high in spans.values():
        box(MET3, x0 - 100, low, x1 + 100, high)
    return {"x0": x0, "x1": x1, "strips": strips, "bars": spans}


def strap(x0, x1, y0, y1, bars):
    """A met4 strap tied through via3 to the met3 bars (low, high) that it crosses."""
    box(MET4, x0, y0, x1, y1)
    return sum(cuts(VIA3, x0 + 90, low + 90, x1 - 90, high - 90, 200, 200) for low, high in bars)


def lna(x0, y0):
    row, gap = 3480, 2000
    half = 2 * WIDTH + gap
    cx0 = x0 + half + gap
    rx0 = cx0 + WIDTH + gap
    rx1 = rx0 + half

    # M1 ARRAY
    m1 = []
    centre_nets = [("VSS", "VSS", None), ("rd", "VSS", "IREF"), ("VSS", "VSS", None), ("rep", "VSS", "MRG"), ("VSS", "VSS", None)]
    for r in range(ROWS):
        ry = y0 + r * row
        left = [island(x0 + k * (WIDTH + gap), ry, 250, FINGERS, "x", "SOURCE", "GATE") for k in range(2)]
        middle = island(cx0, ry, 250, FINGERS, *centre_nets[r])
        right = [island(rx0 + k * (WIDTH + gap), ry, 250, FINGERS, "x", "SOURCE", "GATE") for k in range(2)]
        for pair in (left, right):
            for low, high in pair[0]["bars"].values():
                box(MET3, pair[0]["x1"], low, pair[1]["x0"], high)
        m1.append((left, middle, right))
    m1_top = y0 + (ROWS - 1) * row + 2000

    # M2 ARRAY
    m2y = m1_top + 2400
    mx0 = cx0 + WIDTH - (6 * 440 + 290)
    m2 = []
    for r, (drain, source) in enumerate((("IREF", "rd"), ("TEST", "rep"))):
        ry = m2y + r * row
        left = island(x0, ry, 150, 20, "DRAIN", "x", "CASG")
        middle = island(mx0, ry, 150, 4, drain, source, "VCAS")
        right = island(rx0, ry, 150, 20, "DRAIN", "x", "CASG")
        m2.append((left, middle, right))
    m2_top = m2y + row + 2000

    # met4 straps over the M1 and M2 islands: x on the side of each half towards the centre, SOURCE and
    # DRAIN on the outer side, so that no two of them run side by side
    source_bus = (y0 - 4800, y0 - 1000)
    gate_bus = (y0 - 8000, y0 - 5300)
    drain_bus = (m2_top + 3000, m2_top + 6500)
    straps = {x0: ((x0 + 7200, x0 + 9800), (x0 + 200, x0 + 4800), (x0 + 200, x0 + 4800)),
              rx0: ((rx0 + 200, rx0 + 2800), (rx1 - 4800, rx1 - 200), (rx0 + 5200, rx0 + 9800))}
    for base, ((xs0, xs1), (ss0, ss1), (ds0, ds1)) in straps.items():
        side = 0 if base == x0 else 2
        bars = [rows[side][0]["bars"] for rows in m1]
        strap(xs0, xs1, y0, m2y + row + 2000, [b["x"] for b in bars] + [rows[side]["bars"]["x"] for rows in m2])
        strap(ss0, ss1, source_bus[0], m1_top, [b["SOURCE"] for b in bars])
        cuts(VIA4, ss0 + 190, source_bus[0] + 190, ss1 - 190, source_bus[1] - 190, 800, 800)
        strap(ds0, ds1, m2y, drain_bus[1], [rows[side]["bars"]["DRAIN"] for rows in m2])
        cuts(VIA4, ds0 + 190, drain_bus[0] + 190, ds1 - 190, drain_bus[1] - 190, 800, 800)
    box(MET5, x0, source_bus[0], rx1, source_bus[1])

    # the two halves of x joined on met5 over the top M1 row
    x_bar = (m1_top - 2400, m1_top)
    (left_x, _), (_, right_x) = straps[x0][0], straps[rx0][0]
    box(MET5, left_x, x_bar[0], right_x, x_bar[1])
    for xs0, xs1 in (straps[x0][0], straps[rx0][0]):
        cuts(VIA4, xs0 + 190, x_bar[0] + 190, xs1 - 190, x_bar[1] - 190, 800, 800)
    box(MET5, x0 - 1500, drain_bus[0], rx1 + 1500, drain_bus[1])

    # centre column straps: Md and Mr drains up to Mdc and Mrc, TEST up
    ring_low = gate_bus[0] - 1500
    top = drain_bus[1] + 900
    strap(cx0 + 3400, cx0 + 4200, y0 + row, m2y + 2000, [m1[1][1]["bars"]["rd"], m2[0][1]["bars"]["rd"]])
    strap(cx0 + 4600, cx0 + 5400, y0 + 3 * row, m2y + row + 2000, [m1[3][1]["bars"]["rep"], m2[1][1]["bars"]["rep"]])
    strap(cx0 + 3400, cx0 + 4200, m2y + row, top, [m2[1][1]["bars"]["TEST"]])

    # VSS trunk of the centre column, out over the left gap and up past the ring to the MIM field's
    # met3. The centre islands' source bars grow into the space above them for more via3.
    trunk = (cx0 - 1700, y0, cx0 + 3000, top + 2700)
    box(MET4, *trunk)
    trunk_cuts = {}
    for r in range(ROWS):
        low, high = m1[r][1]["bars"]["VSS"]
        high += 750
        box(MET3, cx0 - 100, low, m1[r][1]["x1"] + 100, high)
        trunk_cuts[r] = cuts(VIA3, cx0 - 10, low + 90, trunk[2] - 90, high - 90, 200, 200)
    tie = (cx0 - 200, drain_bus[1] + 300, trunk[2], trunk[3])
    stack(*tie, MET3, MET4)

    # M1 gate: strips out to met3 straps at both ends, joined by the gate bus below the array. The
    # inner island of each half reaches its end on met2 alone across the gap's tap stripe, merging
    # with the outer island's strip.
    ends = (x0 - 1500, rx1 + 1500)
    feed = {"strips": [], "via2": 0}
    for r in range(ROWS):
        for side, pair in ((0, m1[r][0]), (1, m1[r][2][::-1])):
            end = ends[side]
            outer, inner = pair
            for (_, sx0, sx1, low, high), (_, ix0, ix1, _, _) in zip(outer["strips"], inner["strips"]):
                mid = (low + high) // 2
                box(MET1, min(sx0, end), low, max(sx1, end), high)
                box(MET2, min(ix0, end), low, max(ix1, end), high)
                box(MET2, end - 800, mid - 350, end + 800, mid + 350)
                feed["via2"] += cuts(VIA2, end - 715, mid - 265, end + 715, mid + 265, 200, 200)
                outside = sx0 - end if side == 0 else end - sx1
                feed["strips"].append((outside, sx1 - sx0, abs(ix0 - sx0) - (sx1 - sx0)))
    for end in ends:
        stack(end - 800, gate_bus[0], end + 800, m1_top + 440, MET3, MET4)
    box(MET3, ends[0] - 800, gate_bus[0], ends[1] + 800, gate_bus[1])
    feed.update(strap=(m1_top + 440 - gate_bus[1], 1600), bus=(ends[1] - ends[0], gate_bus[1] - gate_bus[0]))  # straps on met3 and met4

    # Md gate (IREF) into the left gap, Mr gate (MRG) into the right gap
    iref_x, mrg_x, vcas_x = cx0 - gap // 2, rx0 - gap // 2, rx0 - gap + 800
    for r, x in ((1, iref_x), (3, mrg_x)):
        for _, sx0, sx1, low, high in m1[r][1]["strips"]:
            box(MET2, min(sx0, x), low, max(sx1, x), high)
            via(x, (low + high) // 2, MET2, MET3)
    vwire(MET3, iref_x, y0 + row - 500, top, 800)
    box(MET3, iref_x - 400, m2y, mx0 - 100, m2y + 850)
    vwire(MET3, mrg_x, y0 - 350, y0 + 3 * row + 2500, 800)
    via(mrg_x, y0 - 350, MET2, MET3)
    vwire(MET2, mrg_x, gate_bus[0] - 700, y0 - 350, 400)
    via(mrg_x, gate_bus[0] - 700, MET2, MET3)
    vwire(MET3, mrg_x, ring_low + 400, gate_bus[0] - 700, 800)

    # Mdc and Mrc gates (VCAS) into the right gap
    for r in range(2):
        for _, sx0, sx1, low, high in m2[r][1]["strips"]:
            box(MET2, min(sx0, vcas_x), low, max(sx1, vcas_x), high)
            via(vcas_x, (low + high) // 2, MET2, MET3)
    vwire(MET3, vcas_x, m2y - 500, top, 800)

    # M2 gate: strips out to met3 straps, joined by a met2 bus above the array
    m2x1 = m2[0][2]["x1"]
    ends2 = (x0 - 1100, m2x1 + 1100)
    for r in range(2):
        for side, island_ in ((0, m2[r][0]), (1, m2[r][2])):
            for _, sx0, sx1, low, high in island_["strips"]:
                box(MET1, min(sx0, ends2[side]), low, max(sx1, ends2[side]), high)
                box(MET2, min(sx0, ends2[side]), low, max(sx1, ends2[side]), high)
                via(ends2[side], (low + high) // 2, MET2, MET3)
    casg_y = m2_top + 1500
    for end in ends2:
        vwire(MET3, end, m2y - 700, casg_y + 200, 800)
        via(end, casg_y, MET2, MET3)
    hwire(MET2, ends2[0], ends2[1], casg_y, 600)

    # substrate ties: a ring round both arrays and a stripe down each gap
    left, right = x0 - 3100, rx1 + 3100
    ring(left, ring_low, right, top)
    # The stripes between the two islands of a half stop below the M2 array, whose islands span them,
    # and carry li alone, so the gate strips and bars that cross them meet no met1.
    for x in (cx0 - gap // 2, rx0 - gap // 2):
        box(TAP, x - 200, ring_low, x + 200, top)
        box(PSDM, x - 325, ring_low, x + 325, top)
        box(LI, x - 200, ring_low, x + 200, top)
        box(MET1, x - 200, ring_low, x + 200, top)
        cuts(LICON, x - 85, ring_low + 530, x + 85, top - 530, 170, 170)
        cuts(MCON, x - 85, ring_low + 530, x + 85, top - 530, 170, 190)
    for x in (x0 + WIDTH + gap // 2, rx0 + WIDTH + gap // 2):
        box(TAP, x - 200, ring_low, x + 200, m1_top + 1200)
        box(PSDM, x - 325, ring_low, x + 325, m1_top + 1325)
        box(LI, x - 200, ring_low, x + 200, m1_top + 1200)
        cuts(LICON, x - 85, ring_low + 530, x + 85, m1_top + 670, 170, 170)
    return {"box": (left, ring_low, right, top), "gate_bus": gate_bus, "source_bus": source_bus, "drain_bus": drain_bus,
            "cascode": ((left_x + right_x) // 2, sum(x_bar) // 2), "rep_drain": (cx0 + 5000, y0 + 3 * row + 3000),
            "casg": (ends2[0], casg_y), "iref_x": iref_x, "mrg_x": mrg_x, "vcas_x": vcas_x, "test_x": cx0 + 3800, "ends": ends,
            "feed": feed, "trunk": trunk, "tie": tie, "md_cuts": trunk_cuts[1],
            "md_bar": sum(m1[1][1]["bars"]["VSS"]) // 2, "pillar": (cx0 - 200, vcas_x - 800)}


# VCAS BRANCH, RB AND CB
# Beside the mirror on the side away from the trigger: Mvc and Mv over Rb and Rv in a substrate ring,
# Mpo and Mpd as one pfet row in an n-well above it, Cb beside the resistors. VCAS arrives on met3 at
# the left, IREF on met4 at the right, and VDD leaves upwards on met5.
def vcas_branch(x0, y0, gate_y):
    """(x0, y0) is the lower left corner of the substrate ring."""
    ring(x0, y0, x0 + 30000, y0 + 26000)
    vcas_x, ny, py = x0 + 1200, y0 + 22000, y0 + 31000

    # Rb from the gate to BIASSW, Rv from cas_foot to VSS
    rb = resistor(x0 + 1600, y0 + 1500, 350, 15000)
    rv = resistor(x0 + 3900, y0 + 1500, 350, 10000)
    via(x0 + 1775, y0 + 2500, MET1, MET3)
    hwire(MET3, x0 - 2500, x0 + 2025, gate_y, 800)
    vwire(MET3, x0 + 1775, min(gate_y, y0 + 2500) - 250, max(gate_y, y0 + 2500) + 250, 500)
    box(MET1, rv[0][0], y0, rv[0][2], rv[0][3])

    # Cb, its bottom plate tied down to the ring
    cb = (x0 + 8000, y0 + 1500)
    mim(*cb, 20000)
    box(MET3, cb[0] + 19000, y0, cb[0] + 20140, cb[1] + 2000)
    stack(cb[0] + 19000, y0, cb[0] + 20140, y0 + 1100, MET1, MET3)
    biassw = (x0 + 1775, rb[1][3] - 300)
    via(*biassw, MET1, MET4)
    hwire(MET4, biassw[0] - 250, cb[0] + 1000, biassw[1], 800)

    # Mvc: gate and drain on VCAS, source down to Rv
    mvc, mvc_strips, mvc_x1, _ = mos_row(x0 + 2500, ny, 2000, 150, ["VCAS", "cas_foot"], ["VCAS"])
    drain, foot = mvc[0][1], mvc[1][1]
    box(MET2, drain - 140, ny - 405, drain + 140, ny + 5)
    cuts(VIA2, drain - 100, ny + 1215, drain + 100, ny + 1935, 200, 200)
    box(MET3, vcas_x - 400, ny + 1150, drain + 200, ny + 2000)
    cuts(VIA2, foot - 100, ny + 65, foot + 100, ny + 785, 200, 200)
    box(MET3, foot - 200, ny, foot + 200, ny + 850)
    vwire(MET3, foot, y0 + 14100, ny + 850, 400)
    via(foot, y0 + 14300, MET1, MET3)
    box(MET1, foot - 200, y0 + 14100, rv[1][2], y0 + 14500)

    # Mv: sources to the ring, drain to sense, gate from IREF on its top strip
    mv, mv_strips, mv_x1, _ = mos_row(x0 + 5000, ny, 2000, 250, ["VSS", "sense", "VSS"], ["IREF", "IREF"])
    for net, cx in mv:
        if net == "VSS":
            cuts(VIA2, cx - 100, ny + 65, cx + 100, ny + 785, 200, 200)
    box(MET3, mv[0][1] - 200, ny, mv[2][1] + 200, ny + 850)
    box(MET1, mv[2][1], ny + 800, x0 + 30000, ny + 1200)
    iref_x = x0 + 26000
    _, sx0, sx1, low, high = mv_strips[-1]
    box(MET2, sx0, low, iref_x + 200, high)
    via(iref_x, (low + high) // 2, MET2, MET4)

    # Mpo and Mpd as one pfet row in an n-well
    diffs = ["VDD"] + [net for net in ["VCAS"] * 4 + ["sense"] * 4 for net in (net, "VDD")]
    pfets, p_strips, p_x1, _ = mos_row(x0 + 2500, py, 4000, 1000, diffs, ["sense"] * 16, pmos=True)
    middle = pfets[8][1]
    for net, cx in pfets:
        low, high = (py + 2200, py + 3900) if net == "VDD" else (py + 100, py + 1800)
        cuts(VIA2, cx - 100, low + 65, cx + 100, high - 65, 200, 200)
    sense_x = p_x1 + 1000
    box(MET3, vcas_x - 400, py + 100, middle - 300, py + 1800)
    box(MET3, middle + 300, py + 100, sense_x + 400, py + 1800)
    box(MET3, x0 + 2400, py + 2200, p_x1 + 100, py + 3900)
    for _, sx0, sx1, low, high in p_strips:
        box(MET2, sx1, low, sense_x + 200, high)
        via(sense_x, (low + high) // 2, MET2, MET3)
    vwire(MET3, sense_x, ny + 1150, py + 4600, 800)
    cuts(VIA2, mv[1][1] - 100, ny + 1215, mv[1][1] + 100, ny + 1935, 200, 200)
    box(MET3, mv[1][1] - 200, ny + 1150, sense_x + 400, ny + 2000)
    nring = (x0 + 500, py - 2700, p_x1 + 2500, py + 6700)
    ring(*nring, ntype=True)
    box(NWELL, nring[0] - 180, nring[1] - 180, nring[2] + 180, nring[3] + 180)

    # VDD up on met5 from the source bar and the n-well ring
    vdd_x = (x0 + 2500 + middle) // 10 * 5
    stack(vdd_x - 800, py + 2200, vdd_x + 800, py + 3900, MET3, MET5)
    stack(vdd_x - 800, nring[3] - 1600, vdd_x + 800, nring[3], MET1, MET5)
    return {"box": (x0, y0, nring[2] + 180, nring[3] + 180), "vdd_x": vdd_x, "vdd_y": py + 2200,
            "biassw": biassw, "vcas_x": vcas_x, "iref_x": iref_x, "mv_bar": (mv[0][1] - 200, ny, mv[2][1] + 200, ny + 850),
            "cb_met3": (cb[0] - 140, cb[1] - 140, cb[0] + 20140, cb[1] + 20140)}


# RAIL TRIGGER
# As rail_trigger.sp stands: six chains of straight res_high_po segments joined in metal (the clamp
# gate pull-down, the hold timer, the RC detector, the detector's narrow pull-down, n4's pull-up and
# the release delay to n4d, left to right), the stages in one row below them, Xc3 on their right and
# the two timing plates in the MIM field above. Xc4 and Xcl sit in the corner left of the field, above
# the diodes, and n4 and n4d reach them on met5. The stages run from the clamp gate on the left to the
# release PMOS on the right, each output wire shared with the stage on its left. A finger taller than
# the row reaches into the other row, the nwell stepping round it.
LVTN = (125, 44)  # low-Vt implant, from the kit's Magic cifinput and KLayout layer properties
SEGMENT, NARROW = (690, 19800), (350, 17725)
CHAINS = [  # start, end, segments, direction, segment, starts at the bottom
    ("GATE", "VSS", 5, 1, SEGMENT, True),
    ("VDD", "hold", 15, -1, SEGMENT, False),
    ("VDD", "rc", 13, 1, SEGMENT, False),
    ("n1", "VSS", 3, 1, NARROW, True),
    ("VDD", "n4", 5, 1, SEGMENT, True),
    ("n4", "n4d", 5, 1, SEGMENT, False),
]
STAGES = [  # input, output, nfet (fingers, w, l) or None, pfet (fingers, w, l, low Vt) or None; left to right
    ("n4", "GATE", (6, 5000, 150), (40, 5000, 250, False)),  # Xn5, Xp5
    ("n3", "n4", (1, 8000, 150), (1, 4000, 350, True)),  # Xn4, Xp4
    ("hold", "n3", (1, 8000, 150), (1, 2000, 250, False)),  # Xn3, Xp3
    ("f", "hold", (10, 4000, 150), None),  # Xn2
    ("n1b", "f", (1, 2000, 150), (1, 8000, 250, False)),  # Xn8, Xp8
    ("n1", "n1b", (1, 2000, 150), (1, 1000, 350, True)),  # Xn7, Xp7
    ("rc", "n1", None, (1, 8000, 500, True)),  # Xp1
    ("n4d", "rc", None, (1, 8000, 350, True)),  # Xp9
]
EXTRA = ("f", "n4", (6, 4000, 150))  # Xn6: gate, drain, nfet; under Xp5 at the right end of its stage
ROW = 5000  # the tallest finger that keeps to its own row


def chains(x0, y0):
    """The segments at a 1.4 um pitch; returns the centre of each chain's free heads by net, as (x, y, low)."""
    ends, k, right = {}, 0, x0
    centre = lambda head: ((head[0] + head[2]) // 2, (head[1] + head[3]) // 2)
    for start, end, count, direction, (w, l), start_low in CHAINS:
        places = [x0 + (k + i) * 1400 for i in range(count)][::direction]
        heads = [resistor(x, y0, w, l) for x in places]
        right = max(right, max(places) + w)
        for i in range(count - 1):
            side = 0 if (i % 2 == 0) != start_low else 1
            a, b = sorted((heads[i][side], heads[i + 1][side]))
            box(MET1, a[0], a[1], b[2], a[3])
        end_low = start_low == (count % 2 == 0)
        ends.setdefault(start, []).append((*centre(heads[0][0 if start_low else 1]), start_low))
        ends.setdefault(end, []).append((*centre(heads[-1][0 if end_low else 1]), end_low))
        k += count

    # one implant box over the band, because narrow segments leave gaps between their own
    height = max(l for *_, (_, l), _ in CHAINS) + 2 * HEAD
    box(RPM, x0 - 460, y0 - 200, right + 460, y0 + height + 200)
    box(PSDM, x0 - 500, y0 - 240, right + 500, y0 + height + 240)
    return ends


def stage_row(x0, vss_rail, vdd_rail, ny, py):
    """Returns the x of each wire between stages by net, the right end of the row, the nwell's keep-outs
    round tall nfets and its extensions under tall pfets, and the met4 end of the extra nfet's gate."""
    wires, x = {}, x0
    keep, grow = [], []
    extra = None
    for net_in, net_out, nfet, pfet in STAGES:
        devices = []
        n_top = n_x1 = None
        if nfet:
            fingers, w, l = nfet
            diffs = ["VSS" if i % 2 == 0 else net_out for i in range(fingers + 1)]
            columns, strips, n_x1, _ = mos_row(x, ny, w, l, diffs, [net_in] * fingers, bars=(False, True))
            devices.append((columns, strips, n_x1, ny, w))
            n_top = ny + w
            if w > ROW:
                keep.append((x - 400, n_x1 + 400, n_top + 400))
        if pfet:
            fingers, w, l, low_vt = pfet
            px, p_y = x, py + ROW - w if w > ROW else py
            if n_top is not None:
                p_y = max(p_y, n_top + 1300)
                if p_y + w > py + ROW + 300:
                    # beside the tall nfet, its bottom bar level with the nfet's top bar
                    px, p_y = n_x1 + 700, n_top + 800
            assert p_y + w <= py + ROW + 300, (net_out, p_y, w)
            diffs = ["VDD" if i % 2 == 0 else net_out for i in range(fingers + 1)]
            columns, strips, p_x1, _ = mos_row(px, p_y, w, l, diffs, [net_in] * fingers, pmos=True, bars=(True, False))
            devices.append((columns, strips, p_x1, p_y, w))
            if low_vt:
                box(LVTN, px - 250, p_y - 250, p_x1 + 250, p_y + w + 250)
            if p_y < py:
                grow.append((px - 1000, p_y - 1000, p_x1 + 1000))
        span = max(device[2] for device in devices) - x
        out_x, in_x = x - 900, x + span + 900
        wires[net_out], wires[net_in] = out_x, in_x
        taken = []

        # the extra nfet at the right end of the stage that takes its drain in
        gate, drain, (fingers, w, l) = EXTRA
        if drain == net_in:
            ex0 = x + span - fingers * (l + SD) - SD
            diffs = ["VSS" if i % 2 == 0 else drain for i in range(fingers + 1)]
            columns, strips, e_x1, _ = mos_row(ex0, ny, w, l, diffs, [gate] * fingers, bars=(False, True))
            for net, cx in columns:
                if net == "VSS":
                    box(MET1, cx - 130, vss_rail[0], cx + 130, ny + 200)
                else:
                    cuts(VIA2, cx - 100, ny + 250, cx + 100, ny + w - 250, 200, 200)
            box(MET3, ex0 - 100, ny + 100, in_x + 400, ny + w - 100)
            (_, sx0, _, low, high), = strips
            extra = (ex0 - 800, (low + high) // 2)
            box(MET2, extra[0], low, sx0, high)
            via(*extra, MET2, MET4)

        for columns, strips, x1, y0, w in devices:
            for net, cx in columns:
                if net == "VSS":
                    box(MET1, cx - 130, vss_rail[0], cx + 130, y0 + 200)
                elif net == "VDD":
                    box(MET1, cx - 130, y0 + w - 200, cx + 130, vdd_rail[1])
                else:
                    cuts(VIA2, cx - 100, y0 + 250, cx + 100, y0 + w - 250, 200, 200)
            box(MET3, out_x - 400, y0 + 100, x1 + 100, y0 + w - 100)
            for _, sx0, sx1, low, high in strips:
                box(MET2, sx0, low, in_x + 200, high)
                if all(abs((low + high) // 2 - y) > 400 for y in taken):  # strips that overlap share a via
                    via(in_x, (low + high) // 2, MET2, MET3)
                    taken.append((low + high) // 2)
        x += span + 1800
    for net, wx in wires.items():
        vwire(MET3, wx, ny, py + ROW, 800)
    return wires, x - 1800, keep, grow, extra


TRIGGER_WIDTH = 76000


def trigger(x0, strap_x, field_rc, hold_x):
    """x0 is the left edge; strap_x is the clamp's gate strap, field_rc the bottom of the rc plate's met4."""
    rail, nrail = (1790, 2200), (16500, 16910)
    ny, py, ry = 3000, 10500, 21700
    s0 = x0 + 1600

    # stage row between a substrate rail below and an n-well rail above
    wires, s1, keep, grow, extra = stage_row(s0, rail, nrail, ny, py)
    well = gdstk.boolean(gdstk.rectangle((s0 - 1500, py - 1000), (s1 + 1500, 17100)),
                         [gdstk.rectangle((a, low), (b, py - 1000)) for a, low, b in grow], "or")
    well = gdstk.boolean(well, [gdstk.rectangle((a, ny - 1000), (b, high)) for a, b, high in keep], "not")
    for polygon in well:
        assert all(round(v) % 5 == 0 for v in polygon.points.flatten())
        top.add(gdstk.Polygon(polygon.points / 1000, layer=NWELL[0], datatype=NWELL[1]))
    for layer, grow_by in ((TAP, 0), (NSDM, 125), (LI, 0), (MET1, 0)):
        box(layer, s0 - 1300 - grow_by, nrail[0] - grow_by, s1 + 1300 + grow_by, nrail[1] + grow_by)
    cuts(LICON, s0 - 1200, nrail[0] + 120, s1 + 1200, nrail[1] - 120, 170, 170)
    cuts(MCON, s0 - 1200, nrail[0] + 120, s1 + 1200, nrail[1] - 120, 170, 190)

    for layer, grow_by in ((TAP, 0), (PSDM, 125), (LI, 0), (MET1, 0)):
        box(layer, x0 - grow_by, rail[0] - grow_by, x0 + TRIGGER_WIDTH + grow_by, rail[1] + grow_by)
    cuts(LICON, x0 + 200, rail[0] + 120, x0 + TRIGGER_WIDTH - 200, rail[1] - 120, 170, 170)
    cuts(MCON, x0 + 200, rail[0] + 120, x0 + TRIGGER_WIDTH - 200, rail[1] - 120, 170, 190)

    # Xn6's gate on met4 across to f
    hwire(MET4, extra[0], wires["f"], extra[1], 500)
    via(wires["f"], extra[1], MET3, MET4)

    # segments above the row; the routing below takes each free head on the side named here
    ends = chains(x0 + 500, ry)
    sides = {"GATE": [True], "VSS": [False, False], "VDD": [False, False, True], "hold": [True], "rc": [True],
             "n1": [True], "n4": [False, False], "n4d": [True]}
    assert {net: [end[2] for end in found] for net, found in ends.items()} == sides, "a chain end moved"
    (gate_x, gate_y, _), = ends["GATE"]
    via(gate_x, gate_y, MET1, MET3)
    vwire(MET3, wires["GATE"], py + 4000, gate_y + 250, 800)
    for vss_x, vss_y, _ in ends["VSS"]:
        via(vss_x, vss_y, MET1, MET3)
        vwire(MET3, vss_x, vss_y, 47700, 500)
    (a_x, vdd_y, _), (b_x, _, _), (up_x, up_y, _) = ends["VDD"]
    box(MET1, min(a_x, b_x), vdd_y - 500, max(a_x, b_x), vdd_y + 500)
    vdd_x = (a_x + b_x) // 10 * 5
    via(vdd_x, vdd_y, MET1, MET5)

    # the clamp gate leaves on met2 to the clamp's gate strap
    via(wires["GATE"], 10000, MET2, MET3)
    hwire(MET2, strap_x, wires["GATE"], 10000, 600)

    # rc to the detector PMOS and up to its plate, on met2 below the segments and met4 over them
    (rc_x, rc_y, _), = ends["rc"]
    via(rc_x, rc_y, MET1, MET4)
    vwire(MET2, rc_x, 19500, rc_y, 400)
    hwire(MET2, wires["rc"], rc_x, 19500, 400)
    vwire(MET3, wires["rc"], py + 4000, 19750, 800)
    via(wires["rc"], 19500, MET2, MET3)
    vwire(MET4, rc_x, rc_y, field_rc + 400, 800)

    # n1 up to the pull-down, on met2 under the rc wire
    (n1_x, n1_y, _), = ends["n1"]
    via(n1_x, n1_y, MET1, MET3)
    vwire(MET3, wires["n1"], py + 4000, 18750, 800)
    via(wires["n1"], 18500, MET2, MET3)
    hwire(MET2, wires["n1"], n1_x, 18500, 400)
    via(n1_x, 18500, MET2, MET3)
    vwire(MET3, n1_x, 18500, n1_y, 500)

    # hold along met4 under the segments, then straight up into the field gap
    (hold_x0, hold_y0, _), = ends["hold"]
    via(hold_x0, hold_y0, MET1, MET4)
    vwire(MET4, hold_x0, 20800, hold_y0, 500)
    hwire(MET4, hold_x0 - 250, hold_x + 400, 20800, 800)
    vwire(MET3, wires["hold"], py + 4000, 21200, 800)
    via(wires["hold"], 20800, MET3, MET4)
    vwire(MET4, hold_x, 20800, 46000, 800)

    # n4 across the row on met4 to the top of its two chains, and up on met5 towards Xc4. The via
    # stays low on the heads, clear of the field's VDD met4 above.
    (n4_a, n4_y, _), (n4_b, _, _) = ends["n4"]
    n4_x = (n4_a + n4_b) // 10 * 5
    box(MET1, n4_a, n4_y - 1000, n4_b, n4_y)
    via(n4_x, n4_y - 500, MET1, MET4)
    via(wires["n4"], 13000, MET3, MET4)
    hwire(MET4, wires["n4"], n4_x + 250, 13000, 800)
    vwire(MET4, n4_x, 13000, n4_y - 500, 500)
    via(n4_x, 42000, MET4, MET5)
    low_run, high_run = (47000, 48600), (51600, 53200)
    vwire(MET5, n4_x, 41200, low_run[1], 1600)

    # n4d back to the gate of Xp9 on met3, and up on met5 towards Xcl
    (n4d_x, n4d_y, _), = ends["n4d"]
    via(n4d_x, n4d_y, MET1, MET5)
    vwire(MET3, wires["n4d"], py + 4000, 20250, 800)
    hwire(MET3, wires["n4d"] - 400, n4d_x + 250, 20000, 500)
    vwire(MET3, n4d_x, 20000, n4d_y, 500)
    vwire(MET5, n4d_x, n4d_y, high_run[1], 1600)

    # Xc3 (n3) on the right, beyond the row
    c3 = (x0 + 52500, 2400)
    mim(*c3, 8000)
    vwire(MET3, wires["n3"], 1000, ny + 1000, 800)
    via(wires["n3"], 1000, MET3, MET4)
    hwire(MET4, wires["n3"], c3[0] + 500, 1000, 800)
    vwire(MET4, c3[0] + 500, 1000, c3[1] + 1000, 800)

    # VDD: the n-well rail up to the bus on met5, and along to Xc3's bottom plate and n4's pull-up
    for sx in (s0 + 5000, s0 + 15000):
        stack(sx - 800, 15900, sx + 800, 17500, MET1, MET5)
        vwire(MET5, sx, 15900, 40000, 1600)
    box(MET1, s1, nrail[0], up_x + 200, nrail[1])
    vwire(MET1, up_x, nrail[0], up_y, 400)
    via(x0 + 50500, 16700, MET1, MET3)
    vwire(MET3, x0 + 50500, 5600, 16950, 500)
    box(MET3, x0 + 50250, 5600, c3[0], 6400)
    return {"box": (x0, 0, x0 + TRIGGER_WIDTH, 46400), "rc": (rc_x, (rc_y + field_rc) // 2),
            "n4": (n4_x, low_run), "n4d": (n4d_x, high_run)}


def start_plates(x1, y0, sheet_x, trig):
    """Xc4 with Xcl above it, their right edges at x1 and their bottom plates joined to the field's met3
    sheet at sheet_x. trig is what trigger() returns; its n4 and n4d give each met5 riser as (x, (low, high)
    of its run)."""
    c4, cl = (x1 - 25000, y0), (x1 - 22000, y0 + 25840)
    mim(*c4, 25000)
    mim(*cl, 22000)
    box(MET3, c4[0] - 140, y0 - 500, sheet_x + 500, cl[1] + 22140)

    # n4 on the lower run onto Xc4, n4d on the upper run and up across Xc4 onto Xcl. Each via4 lands
    # just outside its plate, because Magic cuts a plate's via3 contact short where a via4 comes near.
    (n4_x, (low, high)), (n4d_x, upper) = trig["n4"], trig["n4d"]
    land = x1 - 4000
    box(MET5, land - 800, low, n4_x + 800, high)
    via(land, y0 - 400, MET4, MET5)
    land = cl[0] - 1500
    box(MET5, land - 800, upper[0], n4d_x + 800, upper[1])
    vwire(MET5, land, upper[0], cl[1] + 2000, 1600)
    via(land, cl[1] + 1200, MET4, MET5)
    hwire(MET4, land, cl[0] + 1000, cl[1] + 1200, 800)


# MIM FIELD
# Two rows of 40 x 40 um plates over one met3 sheet, which is the bottom plate of all and VSS. The
# eight decap plates share a met4 sheet (VDD) in two groups joined along the top. The trigger's two
# timing plates sit in the middle column, with a wider gap on their right for the hold wire.
SIDE, MIM_GAP = 40000, 1200


def field(x0, y0, columns, trigger_column):
    places, x = [], x0
    for k in range(columns):
        places.append(x)
        x += SIDE + MIM_GAP + (2200 if k == trigger_column else 0)
    x1, y1 = places[-1] + SIDE, y0 + 2 * SIDE + MIM_GAP
    for x in places:
        for y in (y0, y0 + SIDE + MIM_GAP):
            mim(x, y, SIDE)
    box(MET3, x0 - 500, y0 - 500, x1 + 500, y1 + 500)
    left = places[:trigger_column]
    right = places[trigger_column + 1:]
    for group in (left, right):
        box(MET4, group[0] + 200, y0 + 200, group[-1] + SIDE - 200, y1 + 2300)
    box(MET4, x0 + 200, y1 + 700, x1 - 200, y1 + 2300)
    trigger = places[trigger_column]
    hold_x, hold_y = trigger + SIDE + 1400, y0 + SIDE + MIM_GAP + 20000
    box(MET4, trigger + SIDE - 400, hold_y - 400, hold_x + 400, hold_y + 400)
    vwire(MET4, hold_x, y0 - 2400, hold_y, 800)
    return {"rc": y0 + 200, "hold_x": hold_x, "right": (right[0] + 200, right[-1] + SIDE - 200),
            "sheet": (x0 - 500, y0 - 500, x1 + 500, y1 + 500)}


# SERIES RESISTANCE
# From the drawn geometry, with the kit's Magic extraction figures: ohm a contact and ohm a square.
CONTACT = {"p+": 585, "n+": 185, "poly": 152, MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41, VIA4: 0.38}
SHEET = {"li": 12.8, "poly": 48.2, "nwell": 950, "pwell": 4400, MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047, MET5: 0.029}
WELL_HIGH = {"nwell": 1350, "pwell": 4400}  # the kit's Magic style ngspice(hrhc)


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def collected(rho, length, width):
    """A wire that collects current evenly along its length and delivers it at one end."""
    return rho * length / width / 3


def diode_side(found, side):
    """The pad side from the diode mcons through the stripe met1 and the buses to the spine's centre label,
    or the tie side from the tie licons' li through the via stacks, straps and fingers to the tie spine's."""
    if side == "diode":
        stripe = SHEET[MET1] * (LENGTH + 2 * BUS_GAP + BUS) / PAD_METAL / 12 / found["count"]
        sheet = parallel(SHEET[MET1], SHEET[MET2], SHEET[MET3], SHEET[MET4])
        bus_length, spine_width = found["bus"]
        bus = collected(sheet, bus_length, BUS) / 2
        spine_length = LENGTH + 2 * (BUS_GAP + BUS)
        spine = parallel(sheet, SHEET[MET5]) * spine_length / 2 / spine_width / 2
        return CONTACT[MCON] / found["diode_mcons"] + stripe + bus + spine
    stacks = found["tie_stacks"]
    li = SHEET["li"] * TIE_PITCH / 2 / 170 / 3 / 2 / stacks
    cuts_ = (CONTACT[MCON] + CONTACT[VIA1] + CONTACT[VIA2]) / (2 * stacks) + CONTACT[VIA3] / found["tie_via3"] + CONTACT[VIA4] / found["tie_via4"]
    strap = SHEET[MET3] * LENGTH / TIE_FINGERS / 2 / 330 / 3 / 2 / TIE_FINGERS / (found["count"] + 1)
    width = found["box"][2] - found["spines"][list(found["spines"])[0]][1]
    finger = collected(parallel(SHEET[MET4], SHEET[MET5]), width, TIE_FINGER) / TIE_FINGERS
    spine = parallel(SHEET[MET3], SHEET[MET4], SHEET[MET5]) * LENGTH / 3000 / 12
    return li + cuts_ + strap + finger + spine


def well_spreading(found, sheet):
    """The well between each stripe and its two ties, 0.27 um across, over the stripe's length."""
    return sheet["nwell" if found["nwell"] else "pwell"] * TIE_GAP / (2 * found["count"] * LENGTH)


def diode_group(found):
    """Diode contacts, the well between diode and tie, tie contacts facing the diodes, and the pad's wiring."""
    p_type = found["nwell"]
    return (CONTACT["p+" if p_type else "n+"] / found["diode_licons"] + well_spreading(found, SHEET)
            + CONTACT["n+" if p_type else "p+"] / found["tie_licons"] + diode_side(found, "diode"))


def clamp_side(found, net):
    """Clamp drain or source contacts above the licons, up to the met4 straps."""
    counts = found["counts"][net]
    return CONTACT[MCON] / counts["mcon"] + CONTACT[VIA1] / counts["via1"] + CONTACT[VIA2] / counts["via2"] + CONTACT[VIA3] / counts["via3"]


def lna_ground(ln, cl, field_sheet, drop, pillar):
    """Md's source bar up the trunk and pillar into the field's met3, across it to the drop onto the clamp's
    top VSS bar, and through the clamp's straps and plane to the VSS label."""
    bar_cuts, tie = ln["md_cuts"], ln["tie"]
    tie_cuts = fit(tie[0] + 90, tie[2] - 90, 200, 200)[0] * fit(tie[1] + 90, tie[3] - 90, 200, 200)[0]
    trunk_width = ln["trunk"][2] - ln["trunk"][0]
    tie_low, tie_high = ln["tie"][1], ln["tie"][3]
    trunk = SHEET[MET4] * (tie_low + (tie_high - tie_low) / 3 - ln["md_bar"]) / trunk_width
    rise = SHEET[MET3] * (field_sheet[1] - (tie_low + tie_high) / 2) / (pillar[2] - pillar[0])
    # across the sheet, with the spreading out of the pillar at its bottom edge
    height = field_sheet[3] - field_sheet[1]
    across = SHEET[MET3] * ((pillar[0] + pillar[2]) / 2 - drop[2]) / height
    spread = SHEET[MET3] / math.pi * math.log(height / (pillar[2] - pillar[0]))
    down = SHEET[MET3] * (drop[3] - drop[1]) / (drop[2] - drop[0])
    counts = cl["counts"]["VSS"]
    clamp_ = CONTACT[VIA3] / (counts["via3"] / 6) + CONTACT[VIA4] / counts["via4"] + collected(SHEET[MET5], *cl["plane"])
    return CONTACT[VIA3] / bar_cuts + trunk + CONTACT[VIA3] / tie_cuts + rise + across + spread + down + clamp_


def report(dp, dn, cl, ln, bar_length, ground):
    straps = len(cl["straps"]["VDD"])
    strap_length = (cl["bus"][0] - cl["rows"][0]) / 1000
    bus = parallel(SHEET[MET4], SHEET[MET5]) * (cl["box"][2] - cl["box"][0]) / (cl["bus"][1] - cl["bus"][0]) / 12
    vdd = clamp_side(cl, "VDD") + collected(SHEET[MET4], strap_length, 1.6) / straps + bus
    plane = collected(SHEET[MET5], cl["plane"][0], cl["plane"][1])
    vss_clamp = clamp_side(cl, "VSS") + CONTACT[VIA4] / cl["counts"]["VSS"]["via4"] + plane
    vss_ties = diode_side(dn, "tie") + SHEET[MET5] * bar_length / LENGTH
    feed = ln["feed"]
    # each strip carries two islands: the outer one in full, the gap on met2 and the inner one, taken by
    # the mean square of its current
    strip = parallel(SHEET[MET1] / 0.26, SHEET[MET2] / 0.26)
    strips = parallel(*((strip * (outside + 2 * length / 3) + SHEET[MET2] / 0.26 * crossing / 4) / 1000
                        for outside, length, crossing in feed["strips"]))
    gate = (SHEET["poly"] * (2 / 0.25) / 12 / 160 + CONTACT["poly"] / tally["GATE", LICON] + CONTACT[MCON] / tally["GATE", MCON]
            + strips + CONTACT[VIA2] / feed["via2"] + parallel(SHEET[MET3], SHEET[MET4]) * feed["strap"][0] / feed["strap"][1] / 2 / 2
            + SHEET[MET3] * feed["bus"][0] / feed["bus"][1] / 4)
    for name, value in (("dp_series_ohm", diode_group(dp)), ("dn_series_ohm", diode_group(dn)),
                        ("vdd_esd_bus_ohm", diode_side(dp, "tie")), ("vdd_bus_ohm", vdd),
                        ("vss_bus_ohm", max(vss_clamp, vss_ties)), ("m1_gate_ohm", gate), ("lna_vss_ohm", ground),
                        ("dp_well_high_ohm", well_spreading(dp, WELL_HIGH)), ("dn_well_high_ohm", well_spreading(dn, WELL_HIGH))):
        print(f"{name} = {value:.3f}")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/umbgate_core.gds"

    # PROTECTION
    # the pad is on the left: diodes at the edge, the clamp behind them, the trigger behind the clamp
    dn = diodes(4000, 1550, 21, "PAD_N", "VSS", False)
    dp = diodes(4000, 24950, 28, "PAD_P", "VDD_ESD", True)
    cl = clamp(dp["spines"]["VDD_ESD"][1] + 3450, 3000)
    c_left, c_low, c_right, c_top = cl["box"]
    shift = c_right - 71750  # everything behind the clamp moves with its right edge
    box(MET5, dn["spines"]["VSS"][0], 1500, c_left + 100, 21500)

    # MIM FIELD
    # Its met3 runs down onto the clamp's top VSS bar and its met4 onto the VDD bus.
    fy = 48000
    mf = field(4000 + shift, fy, 5, 2)
    drop = (c_left + 1750, c_top - 9950, c_right - 1750, fy)
    box(MET3, *drop)
    box(MET4, c_left, cl["bus"][1] - 200, c_right, fy + 200)

    # TRIGGER
    tr = trigger(73500 + shift, cl["gate"][1], mf["rc"], mf["hold_x"])
    box(MET5, c_right - 100, cl["bus"][0], tr["box"][0] + 45000, cl["bus"][1])

    # Xc4 and Xcl in the free corner above the diodes, their met4 clear of the clamp's met4 to the field
    start_plates(c_left - 320, fy, mf["sheet"][0], tr)

    # LNA, MIRROR AND VCAS BRANCH
    ln = lna(155300 + shift, 9500)
    l_left, l_low, l_right, l_high = ln["box"]
    ex = vcas_branch(l_right + 1500, l_low, sum(ln["gate_bus"]) // 2)

    # VCAS and IREF over the top of the LNA ring, VDD up into the decap's met4
    vcas_y, iref_y = l_high + 1500, l_high + 3500
    vwire(MET3, ln["vcas_x"], l_high - 1000, vcas_y + 400, 800)
    hwire(MET3, ln["vcas_x"] - 400, ex["vcas_x"] + 400, vcas_y, 800)
    vwire(MET3, ex["vcas_x"], ex["box"][1] + 22000 + 1150, vcas_y + 400, 800)
    vwire(MET3, ln["iref_x"], l_high - 1000, iref_y, 800)
    via(ln["iref_x"], iref_y, MET3, MET4)
    hwire(MET4, ln["iref_x"] - 250, ex["iref_x"] + 400, iref_y, 800)
    vwire(MET4, ex["iref_x"], ex["box"][1] + 24000, iref_y + 400, 800)
    box(MET4, mf["right"][0], fy - 3000, mf["right"][1], fy + 200)
    vwire(MET5, ex["vdd_x"], ex["vdd_y"], fy - 1000, 1600)
    stack(ex["vdd_x"] - 800, fy - 2800, ex["vdd_x"] + 800, fy - 1000, MET4, MET5)

    # VSS rings joined in met1 along the bottom
    box(MET1, c_right - 400, c_low + 1200, l_left + 400, c_low + 1610)
    box(MET1, l_right - 400, l_low, l_right + 1900, l_low + 410)

    # LNA ground up into the MIM field's met3: the trunk's pillar, and the ring's top edge on both
    # sides of the IREF wire
    pillar = (ln["pillar"][0], ln["tie"][1], ln["pillar"][1], fy)
    box(MET3, *pillar)
    stack(pillar[0], l_high - 410, pillar[2], l_high + 800, MET1, MET3)
    plate = (l_left, l_high - 410, ln["iref_x"] - 800, fy)
    box(MET3, *plate)
    stack(plate[0], l_high - 410, plate[2], l_high + 800, MET1, MET3)

    # VCAS branch ground: Mv's source bar down into Cb's bottom plate, the plate and the ring's top right
    # corner up a met3 column into a band that joins the field's met3. Both join the plate's own met3,
    # because unrelated met3 keeps 1.34 um from a MIM.
    e_left, e_low = ex["box"][:2]
    cb_met3 = ex["cb_met3"]
    column = (cb_met3[2] - 140, e_low + 20000, e_left + 30000, vcas_y + 1000)
    box(MET3, *column)
    stack(column[0] + 700, e_low + 20000, column[2], e_low + 26000, MET1, MET3)
    mv_bar = ex["mv_bar"]
    box(MET3, mv_bar[2] - 200, mv_bar[1], cb_met3[0] + 1200, mv_bar[3])
    box(MET3, cb_met3[0], cb_met3[3] - 200, cb_met3[0] + 1200, mv_bar[3])
    box(MET3, e_left + 2000, vcas_y + 1000, column[2], fy)

    # PORTS
    label(MET5, "PAD_P", 2000, 34950)
    label(MET5, "PAD_N", 2000, 11550)
    label(MET5, "VDD_ESD", sum(dp["spines"]["VDD_ESD"]) // 2, 34950)
    label(MET5, "VDD", (c_left + c_right) // 2, sum(cl["bus"]) // 2)
    label(MET5, "VSS", c_left + 1000, 11500)
    label(MET2, "clamp_gate", cl["gate"][0], 20000)
    label(MET4, "rc", *tr["rc"])
    label(MET5, "cascode", *ln["cascode"])
    label(MET4, "rep_drain", *ln["rep_drain"])
    label(MET3, "GATE", sum(ln["ends"]) // 2, sum(ln["gate_bus"]) // 2)
    label(MET5, "SOURCE", ln["ends"][0] + 2500, sum(ln["source_bus"]) // 2)
    label(MET5, "DRAIN", ln["ends"][0], sum(ln["drain_bus"]) // 2)
    label(MET2, "CASG", *ln["casg"])
    label(MET4, "TEST", ln["test_x"], l_high - 1000)
    label(MET3, "MRG", ln["mrg_x"], l_low + 600)
    label(MET3, "IREF", ln["iref_x"], iref_y - 600)
    label(MET3, "VCAS", ln["vcas_x"], vcas_y)
    label(MET4, "BIASSW", *ex["biassw"])

    report(dp, dn, cl, ln, c_left - dn["spines"]["VSS"][1], lna_ground(ln, cl, mf["sheet"], drop, pillar))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)


main()
