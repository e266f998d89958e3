#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# front_end.py    layout of the first integrator on sky130A
# ---------------------------------------------------------------------------
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------
LAYER = {
    "diff":  (65, 20), "tap":   (65, 44), "nwell": (64, 20), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44),
    "met4":  (71, 20), "capm":  (89, 44),
}
TEXT_MET3 = (70, 5)

GRID      = 0.005
SD        = 0.45     # source and drain strip
ISLAND    = 4.5      # diffusion to diffusion, room for well taps and risers
TALL      = 12       # fingers wider than this get a second well tap
BUS       = 0.8      # bus pitch in a row
TRUNK     = 1.2      # trunk pitch in the channel
UNIT      = 15.66    # Cs1 and Ci1 unit
GAP       = 4.0      # between units, holds one feed line 1.7 um clear of each capm (Magic asks 1.34)
PITCH     = UNIT + GAP
EXTEND    = 1.2      # dummy plate beyond its capm, holds the shorting vias
LINES     = (2.2, 3.3, 4.4, 5.5, 6.6)   # shields and plate lines beyond the ring, 0.5 um apart

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------
PORTS = ("VDD VSS VINP VINN VREFP VREFN VCM IB H HB CHOP CHOPB P1 P1B P1D P1DB "
         "P2 P2B P2D P2DB DP DN DPB DNB OUTP OUTN TP TN").split()

CLOCKS = {"H", "HB", "CHOP", "CHOPB", "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "DP", "DN", "DPB", "DNB"}
TWINS = [("BP", "BN"), ("TP", "TN"), ("HP", "HN"), ("VINP", "VINN"), ("SUMP", "SUMN"), ("GA", "GB"),
         ("FA", "FB"), ("OA", "OB"), ("OUTP", "OUTN"), ("GCA", "GCB"), ("BDA", "BDB"), ("BTA", "BTB"),
         ("PA", "PB"), ("RA1T", "RB1T"), ("RA1B", "RB1B"), ("RA2T", "RB2T"), ("RA2B", "RB2B")]

TWIN = {**dict(TWINS), **{negative: positive for positive, negative in TWINS}}

cell = gdstk.Cell("front_end")
mirror = None                    # axis of the island being drawn mirrored


def order(nets):
    """Buses or trunks in a mirrored order, so that each side of the converter
    sees the same neighbours, then the supplies and biases, then the clocks.
    """
    rank = {}
    for i, (positive, negative) in enumerate(TWINS):
        rank[positive], rank[negative] = i, 2 * len(TWINS) - i
    supplies = {"VDD": 2 * len(TWINS) + 1, "VSS": 2 * len(TWINS) + 1}
    last = 2 * len(TWINS) + 2
    signals = sorted((net for net in nets if net not in CLOCKS),
                     key=lambda net: (rank.get(net, supplies.get(net, last)), net))
    return signals, sorted(net for net in nets if net in CLOCKS)


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    if mirror is not None:
        x0, x1 = 2 * mirror - x0, 2 * mirror - x1
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Cuts centred in a box, as many as fit."""
    nx, ny = int((x1 - x0 - size) / pitch + 1e-6) + 1, int((y1 - y0 - size) / pitch + 1e-6) + 1
    assert nx > 0 and ny > 0, (layer, x0, y0, x1, y1)
    left = snap(x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2)
    bottom = snap(y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return bottom, bottom + (ny - 1) * pitch + size


def via(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
def strip(x, yd, w):
    """Contacts of one source or drain strip; returns the foot of its riser."""
    low, high = cuts("licon", 0.17, 0.34, x - 0.085, yd + 0.12, x + 0.085, yd + w - 0.12)
    box("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    foot, _ = cuts("mcon", 0.17, 0.36, x - 0.085, low, x + 0.085, high)
    return foot - 0.06


def bar(y, xs, strap):
    """Gate bar with a poly contact at every x, strapped in li (and met1)."""
    box("poly", min(xs) - 0.2, y, max(xs) + 0.2, y + 0.45)
    box("npc", min(xs) - 0.185, y + 0.04, max(xs) + 0.185, y + 0.41)
    box("li", min(xs) - 0.165, y + 0.06, max(xs) + 0.165, y + 0.39)
    for x in xs:
        box("licon", x - 0.085, y + 0.14, x + 0.085, y + 0.31)
    for x in (xs if strap else xs[:1]):
        box("mcon", x - 0.085, y + 0.14, x + 0.085, y + 0.31)
    if strap:
        box("met1", min(xs) - 0.145, y + 0.08, max(xs) + 0.145, y + 0.37)


def island(x0, y0, kind, w, l, sd, gates, body, stubs, flip=False, dummies=False):
    """One diffusion with its gates, bars, well tap and risers; returns its right edge.

    The first of two gate nets is contacted above the diffusion, the other
    (or the only one) below it, where a met1 strap runs the length of the bar.
    A flipped island is the mirror image of the unflipped one in the same
    footprint. Dummies are gates at both ends, tied with their outer strips
    to the end strip's net, the left one through a pad below the diffusion and
    the right one through a pad above it, clear of the two gate bars.
    """
    global mirror
    if dummies:
        sd, gates = [sd[0]] + sd + [sd[-1]], [None] + gates + [None]
    yd = y0 + 1.85
    x1 = x0 + len(sd) * SD + len(gates) * l
    mirror = (x0 + x1) / 2 - 0.65 if flip else None
    at = (lambda x: 2 * mirror - x) if flip else (lambda x: x)
    box("diff", x0, yd, x1, yd + w)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, yd - 0.125, x1 + 0.125, yd + w + 0.125)

    for i, net in enumerate(sd):
        x = x0 + i * (SD + l) + SD / 2
        stubs.append((net, at(x), strip(x, yd, w)))

    names = [net for net in dict.fromkeys(gates) if net]
    top = names[0] if len(names) == 2 else None
    tops, bottoms = [], []
    for i, net in enumerate(gates):
        x = x0 + SD + i * (SD + l)
        if net is None:
            continue
        if net == top:
            box("poly", x, yd - 0.13, x + l, yd + w + 0.85)
            tops.append(x + l / 2)
        else:
            box("poly", x, y0 + 1.0, x + l, yd + w + 0.13)
            bottoms.append(x + l / 2)

    # end dummies
    if dummies:
        for xs, xg, y, low, high, side in ((x0 + SD / 2, x0 + SD, y0 + 1.0, y0 + 1.0, yd + w + 0.13, -1),
                                           (x1 - SD / 2, x1 - SD - l, yd + w + 0.4, yd - 0.13, yd + w + 0.85, 1)):
            box("poly", xg, low, xg + l, high)
            box("poly", xs + 0.2 * side, y, xg + l / 2, y + 0.45)
            box("npc", xs - 0.185, y + 0.04, xs + 0.185, y + 0.41)
            box("licon", xs - 0.085, y + 0.14, xs + 0.085, y + 0.31)
            box("li", xs - 0.165, y + 0.06, xs + 0.165, y + 0.39)
            box("li", xs - 0.085, min(y + 0.2, yd + 0.3), xs + 0.085, max(y + 0.2, yd + w - 0.3))

    # gate contacts
    bar(y0 + 1.0, bottoms + [x1 + 1.0], strap=True)
    stubs.append((names[-1], at(x1 + 1.0), y0 + 1.08))
    if top:
        bar(yd + w + 0.4, [x0 - 1.0] + tops, strap=False)
        stubs.append((top, at(x0 - 1.0), yd + w + 0.48))

    # well taps, a second one above a tall diffusion keeps every diffusion within 15 um of a tap
    taps = [y0] + ([yd + w + 1.1] if w > TALL else [])
    for yt in taps:
        box("tap", x0 - 2.3, yt, x1 + 0.3, yt + 0.5)
        box("psdm" if kind == "n" else "nsdm", x0 - 2.425, yt - 0.125, x1 + 0.425, yt + 0.625)
        cuts("licon", 0.17, 0.5, x0 - 2.17, yt + 0.1, x1 + 0.17, yt + 0.4)
        box("li", x0 - 2.25, yt + 0.085, x1 + 0.25, yt + 0.415)
        box("mcon", x0 - 2.085, yt + 0.165, x0 - 1.915, yt + 0.335)
    stubs.append((body, at(x0 - 2.0), y0 + 0.105))
    if kind == "p":
        box("nwell", x0 - 2.5, y0 - 0.2, x1 + 0.5, taps[-1] + (0.7 if w > TALL else w + 2.05))
    mirror = None
    return x1 + (0.7 if flip and kind == "p" else 0.0)      # the mirrored well reaches further right


def units(pattern, parts, source):
    """Source and drain nets of two-finger units that share their sources."""
    sd = [source]
    for letter in pattern:
        sd += [parts[letter], source]
    return sd


# ---------------------------------------------------------------------------
# Rows, bottom to top: (kind, [(w, l, source and drain nets, gate nets, body)])
# ---------------------------------------------------------------------------
def pair(a, b, gate_a, gate_b, pattern, source):
    sd = units(pattern, {"A": a, "B": b}, source)
    return sd, [{"A": gate_a, "B": gate_b}[letter] for letter in pattern for _ in range(2)]


# Wide fingers keep the extracted netlist near the schematic's device count,
# since each finger is simulated as a transistor of its own.
input_sd, input_gates = pair("FA", "FB", "GA", "GB", "ABBA", "TAIL")
mirrored_sd, mirrored_gates = pair("FB", "FA", "GB", "GA", "ABBA", "TAIL")
sink_sd = units("ABBA" * 4, {"A": "FA", "B": "FB"}, "VSS")
bias_sd = units("AB", {"A": "NREF", "B": "VCP"}, "VSS")
load_sd = units("TTDEEDTT", {"T": "TAIL", "D": "PA", "E": "PB"}, "VDD")
mirror_sd = units("ABC", {"A": "IB", "B": "NREF", "C": "VCN"}, "VDD")

ROWS = [
    # PMOS cascodes and cascode bias
    ("p", [(12.5, 0.5, ["PA", "OA", "PA"], ["VCP"] * 2, "VDD"),
           (12.5, 0.5, ["PB", "OB", "PB"], ["VCP"] * 2, "VDD"),
           (12.5, 0.5, ["PB", "OB", "PB"], ["VCP"] * 2, "VDD"),
           (12.5, 0.5, ["PA", "OA", "PA"], ["VCP"] * 2, "VDD"),
           (5, 0.5, ["PCS", "VCP", "PCS"], ["VCP"] * 2, "VDD"),
           (2, 2, ["VDD", "PCS"], ["VCP"], "VDD")]),
    # current sources on IB
    ("p", [(12.5, 0.5, load_sd, ["IB"] * (len(load_sd) - 1), "VDD"),
           (5, 0.5, mirror_sd, ["IB"] * (len(mirror_sd) - 1), "VDD"),
           (4, 0.5, ["VDD", "BTA", "VDD", "BTB", "VDD"], ["IB"] * 4, "VDD")]),
    # input pair and boost inputs, each in its own well, the pair as an ABBA
    # island and its mirror image with the sides exchanged, dummies at the ends
    ("p", [(12.5, 0.3, input_sd, input_gates, "TAIL", {"dummies": True}),
           (12.5, 0.3, mirrored_sd, mirrored_gates, "TAIL", {"dummies": True, "flip": True}),
           (4, 1, ["BDA", "BTA", "GCA"], ["NCS", "FA"], "BTA"),
           (4, 1, ["BDB", "BTB", "GCB"], ["NCS", "FB"], "BTB")]),
    # NMOS bias and boost loads
    ("n", [(14, 1, bias_sd, ["NREF"] * 4, "VSS"),
           (10, 1, ["NCS", "VCN", "NCS"], ["VCN"] * 2, "VSS"),
           (3, 2, ["VSS", "NCS"], ["VCN"], "VSS"),
           (2, 2, ["BDA", "VSS", "GCA"], ["BDA"] * 2, "VSS"),
           (2, 2, ["BDB", "VSS", "GCB"], ["BDB"] * 2, "VSS")]),
    # NMOS cascodes
    ("n", [(25, 0.5, ["FA", "OA", "FA"], ["GCA"] * 2, "VSS"),
           (25, 0.5, ["FB", "OB", "FB"], ["GCB"] * 2, "VSS"),
           (25, 0.5, ["FB", "OB", "FB"], ["GCB"] * 2, "VSS"),
           (25, 0.5, ["FA", "OA", "FA"], ["GCA"] * 2, "VSS")]),
    # folding sinks
    ("n", [(17.5, 1, sink_sd, ["CMC"] * (len(sink_sd) - 1), "VSS")]),
    # CMFB switches
    ("n", [(1, 0.15, ["VCM", side + "1T", out, side + "2T", "VCM"], ["P1", "P2"] * 2, "VSS")
           for side, out in (("RA", "OA"), ("RB", "OB"))]
        + [(1, 0.15, ["NREF", side + "1B", "CMC", side + "2B", "NREF"], ["P1", "P2"] * 2, "VSS")
           for side in ("RA", "RB")]),
    # sampling, reference and chopper switches, the two sides drawn alike and
    # each sampled plate kept away from the risers of the clocks that release it.
    # Each chopper is an island and its mirror image with the sides exchanged,
    # so that every net owns one end strip and each clock meets both sides alike.
    ("n", [(8, 0.15, ["BP", "VREFN"], ["DN"], "VSS"),
           (8, 0.15, ["BN", "VREFN"], ["DP"], "VSS"),
           (4, 0.15, ["TP", "VSS"], ["P1"], "VSS"),
           (8, 0.15, ["SUMP", "TP"], ["P2"], "VSS"),
           (4, 0.15, ["TN", "VSS"], ["P1"], "VSS"),
           (8, 0.15, ["SUMN", "TN"], ["P2"], "VSS"),
           (4, 0.15, ["GA", "SUMP", "GB"], ["CHOP", "CHOPB"], "VSS"),
           (4, 0.15, ["GB", "SUMN", "GA"], ["CHOP", "CHOPB"], "VSS", {"flip": True}),
           (10, 0.15, ["OUTP", "OA", "OUTN"], ["CHOP", "CHOPB"], "VSS"),
           (10, 0.15, ["OUTN", "OB", "OUTP"], ["CHOP", "CHOPB"], "VSS", {"flip": True})]),
    # Hadamard and sampling gates, NMOS then PMOS halves
    ("n", [(20, 0.15, ["BP", "HP"], ["P1D"], "VSS"),
           (20, 0.15, ["VINP", "HP", "VINN"], ["H", "HB"], "VSS"),
           (20, 0.15, ["VINP", "HN", "VINN"], ["HB", "H"], "VSS"),
           (20, 0.15, ["BN", "HN"], ["P1D"], "VSS")]),
    ("p", [(20, 0.15, ["BP", "HP"], ["P1DB"], "VDD"),
           (20, 0.15, ["VINP", "HP", "VINN"], ["HB", "H"], "VDD"),
           (20, 0.15, ["VINP", "HN", "VINN"], ["H", "HB"], "VDD"),
           (20, 0.15, ["BN", "HN"], ["P1DB"], "VDD"),
           (16, 0.15, ["BP", "VREFP"], ["DPB"], "VDD"),
           (16, 0.15, ["BN", "VREFP"], ["DNB"], "VDD")]),
]

# ---------------------------------------------------------------------------
# Capacitors: (top plate, bottom plate) nets
# ---------------------------------------------------------------------------
CI = (("SUMP", "OUTP"), ("SUMN", "OUTN"))
CS = (("BP", "TP"), ("BN", "TN"))
SMALL = [(9.85, "GCA", "VSS"), (9.85, "GCB", "VSS"), (9.85, "OA", "CMC"), (9.85, "OB", "CMC"),
         (6.92, "RA1T", "RA1B"), (6.92, "RA2T", "RA2B"), (6.92, "RB1T", "RB1B"), (6.92, "RB2T", "RB2B")]


def top_vias(x, y, a):
    cuts("via3", 0.2, 1.0, x + 0.3, y + 0.3, x + a - 0.3, y + a - 0.3)


def small_cap(x, y, a, top, bottom, lines):
    """One capacitor with a feed line for each plate, both leaving to the left."""
    box("capm", x, y, x + a, y + a)
    box("met3", x - 1.7, y - 0.2, x + a + 0.2, y + a + 0.2)
    box("met4", x + 0.1, y + 0.1, x + a - 0.1, y + a - 0.1)
    top_vias(x, y, a)
    via("via3", x - 1.0, y + 0.3, 0.2)
    lines.append((bottom, y + 0.3, x - 0.7))
    lines.append((top, y + a - 0.6, x + 0.4))


def dummy(x, y, outward):
    """Ring unit with both plates tied, through vias beside its capm."""
    box("capm", x, y, x + UNIT, y + UNIT)
    dx, dy = outward
    sides = (max(0, -dx), max(0, -dy), max(0, dx), max(0, dy))
    grow3 = [0.2 + EXTEND * side for side in sides]
    grow4 = [-0.1 + (EXTEND + 0.1) * side for side in sides]
    box("met3", x - grow3[0], y - grow3[1], x + UNIT + grow3[2], y + UNIT + grow3[3])
    box("met4", x - grow4[0], y - grow4[1], x + UNIT + grow4[2], y + UNIT + grow4[3])
    top_vias(x, y, UNIT)
    if dx:
        edge = x - 0.8 if dx < 0 else x + UNIT + 0.8
        cuts("via3", 0.2, 1.0, edge - 0.1, y + 0.3, edge + 0.1, y + UNIT - 0.3)
    else:
        edge = y - 0.8 if dy < 0 else y + UNIT + 0.8
        cuts("via3", 0.2, 1.0, x + 0.3, edge - 0.1, x + UNIT - 0.3, edge + 0.1)


def array(x0, y0, rows, nets, lines):
    """Common-centroid array, columns P N N P, in a ring of dummies tied to VSS.

    Top plates leave upward and bottom plates downward, each through the gap
    beside its column, and the two columns of one side are joined above
    (met3) and below (met4) the ring.
    """
    columns = 6
    corner = lambda row, column: (x0 + column * PITCH, y0 + row * PITCH)
    gap = lambda column: x0 + column * PITCH - GAP / 2          # centre of the gap left of a column

    # ring
    for row in range(rows + 2):
        for column in range(columns):
            if 0 < row < rows + 1 and 0 < column < columns - 1:
                continue
            outward = (0, -1) if row == 0 else (0, 1) if row == rows + 1 else (-1 if column == 0 else 1, 0)
            dummy(*corner(row, column), outward)
    for column in range(columns - 1):
        xa = corner(0, column)[0] + UNIT
        yb, yt = corner(0, 0)[1] + UNIT / 2, corner(rows + 1, 0)[1] + UNIT / 2
        box("met4", xa - 0.5, yb - 1, xa + GAP + 0.5, yb + 1)
        box("met3", xa, yt - 1, xa + GAP, yt + 1)
    for row in range(rows + 1):
        ya = corner(row, 0)[1] + UNIT
        for column in (0, columns - 1):
            xc = corner(0, column)[0] + UNIT / 2
            box("met3", xc - 1, ya, xc + 1, ya + GAP)

    # active columns, each leaving through the gap on its outer side
    feed = {1: gap(1), 2: gap(2), 3: gap(4), 4: gap(5)}
    low, high = corner(1, 0)[1], corner(rows, 0)[1] + UNIT
    below, above = low - GAP / 2, high + GAP / 2
    for column in range(1, 5):
        x = corner(0, column)[0]
        for row in range(1, rows + 1):
            box("capm", x, corner(row, 0)[1], x + UNIT, corner(row, 0)[1] + UNIT)
            top_vias(x, corner(row, 0)[1], UNIT)
        box("met3", x - 0.2, below - 0.3, x + UNIT + 0.2, high + 0.2)
        box("met4", x + 0.1, low + 0.1, x + UNIT - 0.1, above + 0.3)
        inner = x + 0.5 if feed[column] < x else x + UNIT - 0.5
        box("met3", feed[column], below - 0.3, inner, below + 0.3)
        box("met4", feed[column], above - 0.3, inner, above + 0.3)

    # A shield runs up every gap to the ring, so that each plate edge faces
    # VSS at the same spacing, the edge columns' dummies included. Its met4
    # half stops short of the top plate feeds.
    for column in range(1, columns):
        x = gap(column)
        box("met3", x - 0.3, below + 0.8, x + 0.3, corner(rows + 1, 0)[1] + UNIT / 2)
        box("met4", x - 0.3, low, x + 0.3, above - 0.6)
        cuts("via3", 0.2, 1.0, x - 0.1, low + 0.3, x + 0.1, above - 0.9)

    # Feeds through the ring and the lines beyond it. Each line runs between
    # two shields at the same spacing all the way to its trunk, and the inner
    # and outer places alternate, P top plates inside above the ring and N
    # bottom plates inside below it.
    (top_p, bottom_p), (top_n, bottom_n) = nets
    feeds_p, feeds_n = (gap(1), gap(5)), (gap(2), gap(4))
    bottom_edge, top_edge = corner(0, 0)[1], corner(rows + 1, 0)[1] + UNIT
    start, end = x0 - 3.0, gap(5) + 0.3
    xv = corner(0, columns - 1)[0] + UNIT / 2
    first, inner, middle, outer, rim = LINES
    for net, xs, offset in ((top_p, feeds_p, inner), (top_n, feeds_n, outer)):
        y = top_edge + offset
        for x in xs:
            box("met4", x - 0.3, above - 0.3, x + 0.3, y + 0.3)
        box("met3", start - 0.3, y - 0.3, end, y + 0.3)
        for x in xs + (start,):
            via("via3", x, y, 0.2)
        lines.append((net, y, start))
    for net, xs, offset in ((bottom_n, feeds_n, inner), (bottom_p, feeds_p, outer)):
        y = bottom_edge - offset
        for x in xs:
            box("met3", x - 0.3, y - 0.3, x + 0.3, below + 0.3)
            via("via3", x, y, 0.2)
        box("met4", start - 0.3, y - 0.3, end, y + 0.3)
        lines.append((net, y, start))

    # shields, tied to the ring at the right corners
    box("met4", xv - 1, top_edge + 1.0, xv + 1, top_edge + rim + 0.3)
    box("met4", xv - 1, bottom_edge - rim - 0.3, xv + 1, bottom_edge - 1.0)
    for offset in (first, middle, rim):
        y = top_edge + offset
        box("met3", start - 0.3, y - 0.3, xv + 0.3, y + 0.3)
        via("via3", start, y, 0.2)
        via("via3", xv, y, 0.2)
        lines.append(("VSS", y, start))
        y = bottom_edge - offset
        box("met4", start - 0.3, y - 0.3, xv, y + 0.3)
        lines.append(("VSS", y, start))
    return top_edge + rim + 0.3


# ---------------------------------------------------------------------------
# Placement and wiring
# ---------------------------------------------------------------------------
def build():
    placed, y0, right = [], 2.0, 0.0
    for kind, islands in ROWS:
        stubs, x = [], 3.0
        for w, l, sd, gates, body, *options in islands:
            x = island(x, y0, kind, w, l, sd, gates, body, stubs, **(options[0] if options else {})) + ISLAND
        right = max(right, x)
        signals, clocks = order({net for net, _, _ in stubs})
        widest = max(w for w, *_ in islands)
        base = y0 + 1.85 + widest + (2.4 if widest > TALL else 1.6)
        # buses: supply shield, twins, supply shield, biases, supply shield, clocks
        supply = "VSS" if kind == "n" else "VDD"
        twins = [net for net in signals if net in TWIN]
        biases = [net for net in signals if net not in TWIN and net != supply]
        stack = [None] + twins + [supply] + biases + ([None] + clocks if clocks else [])
        buses = {net: base + BUS * i for i, net in enumerate(stack) if net}
        shields = [(supply, base + BUS * i) for i, net in enumerate(stack) if not net]
        if supply not in signals:
            shields.append((supply, buses.pop(supply)))
        # A stub runs on to the height of its twin's bus, and a bus spans its
        # twin's too, so that both sides see equal lengths beside their
        # neighbours.
        for net, x, foot in stubs:
            top = max(buses[net], buses.get(TWIN.get(net), 0.0))
            box("met1", x - 0.145, foot, x + 0.145, top + 0.2)
            via("via1", x, buses[net], 0.15)
        placed.append((stubs, buses, shields))
        y0 = max([*buses.values()] + [yb for _, yb in shields]) + 1.8

    # trunks for nets that leave their row
    lines = []
    counts = {}
    for stubs, buses, _ in placed:
        for net in buses:
            counts[net] = counts.get(net, 0) + 1
    cap_nets = {net for pair in CI + CS for net in pair} | {net for _, *pair in SMALL for net in pair} | {"VSS"}
    signals, clocks = order({net for net, count in counts.items() if count > 1} | cap_nets | set(PORTS))
    signals.remove("VSS")
    # Each twin pair's trunks sit side by side between VSS shield trunks, so
    # that both see the same neighbours and are crossed by the same buses.
    twins = [pair for pair in TWINS if pair[0] in signals and pair[1] in signals]
    slots = clocks + ["VSS"]
    for pair in twins:
        slots += [*pair, None]
    slots += [net for net in signals if not any(net in pair for pair in twins)]
    trunked = [net for net in slots if net]
    channel = right + 1.0
    trunk_x = {net: channel + 0.3 + TRUNK * i for i, net in enumerate(slots) if net}
    shield_x = [channel + 0.3 + TRUNK * i for i, net in enumerate(slots) if not net]
    column = channel + TRUNK * len(slots) + 6.0

    # capacitors right of the channel, Cs1 and the small ones between it and Ci1
    ci_x = column + 6 * PITCH + 10.0
    top = array(ci_x, 6.0, 11, CI, lines)
    cs_y = top - LINES[-1] - 0.3 - 5.0 - 3 * PITCH + GAP
    array(column + 4.0, cs_y, 1, CS, lines)
    y = cs_y - 3.8 - 3.5
    for a, top_net, bottom_net in SMALL:
        y -= a + 3.0
        small_cap(column + 4.0, y, a, top_net, bottom_net, lines)
    assert y > 6.0, "small capacitors run below the Ci1 array"

    # buses to trunks, lines to trunks
    reach = {net: [] for net in trunked}
    for stubs, buses, shields in placed:
        for net, yb in buses.items():
            xs = [x for name, x, _ in stubs if name in (net, TWIN.get(net))]
            end = max(trunk_x.get(name, max(xs)) for name in (net, TWIN.get(net, net)))
            box("met2", min(xs) - 0.3, yb - 0.2, end + 0.3, yb + 0.2)
            if net in trunk_x:
                via("via2", trunk_x[net], yb, 0.2)
                reach[net].append(yb)
        for net, yb in shields:
            taps = [trunk_x[net]] + (shield_x if net == "VSS" else [])
            box("met2", 0.5, yb - 0.2, max(taps) + 0.3, yb + 0.2)
            for x in taps:
                via("via2", x, yb, 0.2)
            reach[net].append(yb)
    for net, yl, start in lines:
        end = min(trunk_x[name] for name in (net, TWIN.get(net, net)))
        box("met4", end - 0.3, yl - 0.3, start + 0.3, yl + 0.3)
        via("via3", trunk_x[net], yl, 0.2)
        reach[net].append(yl)
    span = [y for ys in reach.values() for y in ys]
    for x in shield_x:
        box("met3", x - 0.3, min(span) - 0.3, x + 0.3, max(span) + 0.3)
    for net, ys in reach.items():
        x = trunk_x[net]
        ys = ys or [2.0, 4.0]           # a port that the circuit leaves unused
        box("met3", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        if net in PORTS:
            cell.add(gdstk.Label(net, (snap(x), snap((min(ys) + max(ys)) / 2)),
                                 layer=TEXT_MET3[0], texttype=TEXT_MET3[1]))


if __name__ == "__main__":
    build()
    library = gdstk.Library("front_end", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "front_end.gds")
