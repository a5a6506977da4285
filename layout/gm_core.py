# ----------------------------------------------------------------------------
# gm_core.py  layout of the gm_core transconductor core
# ----------------------------------------------------------------------------
import math
import sys

import gdstk

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w, l, nf as in cells/tcell.spice, cells/cmfb.spice and cells/gm_core.spice
SIZES = {
    "msrc":  (182,  4,    10),
    "mp2":   (800,  1.0,  80),
    "mn2":   (560,  0.7,  56),
    "msnk":  (320,  8,    16),
    "mn1":   (34,   5.1,  4),
    "mp1":   (800,  1.33, 50),
    "mfix":  (42,   6,    7),
    "mtrm":  (3,    1.5,  3),
    "mcas":  (10,   0.5,  2),
    "mtref": (12,   6,    2),
    "mtcas": (2,    0.5,  1),
    "mtd":   (4,    2,    1),
    "mtail": (12,   2,    3),
    "mtop":  (14,   2,    4),
    "min":   (30,   0.5,  6),
    "moff":  (3.2,  2,    1),
    "msd":   (4,    0.5,  1),
    "mcp":   (12,   0.5,  3),
    "msb":   (8,    0.5,  2),
    "mtrd":  (3,    1.5,  3),
    "mkt":   (40,   8,    2),
    "mk":    (2.5,  1,    1),
    "mkd":   (10,   2,    1),
    "mkc1":  (10,   2,    1),
    "mkr1":  (32,   8,    2),
    "mkq":   (1.25, 0.5,  1),
    "mdn":   (25,   0.5,  5),
    "mlt":   (45,   4,    3),
    "ml":    (40,   0.5,  10),
    "mld":   (10,   2,    1),
    "mlc1":  (10,   2,    1),
    "mlr1":  (31.5, 4,    3),
    "mlq":   (5,    0.5,  1),
    "mup":   (30,   0.5,  15),
}
RG_L       = 3.0      # gate resistors, res_high_po_0p35
RCM_L      = 1000     # sense resistors, res_high_po_0p35
RCM_SEGS   = 20       # segments of each sense resistor, even
CAP_W      = 14       # sense capacitors, cap_mim_m3_1
CAP_L      = 14

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# name: (type, lvt, drain, gate, source, bulk, size)
DEVICES = {
    "msrca": ("p", 0, "za",   "bp",   "vdd",  "vdd", "msrc"),
    "mp2a":  ("p", 1, "ya",   "ya",   "za",   "za",  "mp2"),
    "mn2a":  ("n", 1, "ya",   "ya",   "xa",   "vss", "mn2"),
    "msnka": ("n", 0, "xa",   "bn",   "vss",  "vss", "msnk"),
    "mn1a":  ("n", 1, "outn", "ga",   "xa",   "vss", "mn1"),
    "mp1a":  ("p", 1, "vss",  "vcb",  "za",   "za",  "mp1"),
    "msrcb": ("p", 0, "zb",   "bp",   "vdd",  "vdd", "msrc"),
    "mp2b":  ("p", 1, "yb",   "yb",   "zb",   "zb",  "mp2"),
    "mn2b":  ("n", 1, "yb",   "yb",   "xb",   "vss", "mn2"),
    "msnkb": ("n", 0, "xb",   "bn",   "vss",  "vss", "msnk"),
    "mn1b":  ("n", 1, "outp", "gb",   "xb",   "vss", "mn1"),
    "mp1b":  ("p", 1, "vss",  "vcb",  "zb",   "zb",  "mp1"),
    "mfixa": ("p", 0, "ca",   "bl",   "vdd",  "vdd", "mfix"),
    "mtrma": ("p", 0, "ca",   "trim", "vdd",  "vdd", "mtrm"),
    "mcasa": ("p", 0, "outn", "bc",   "ca",   "vdd", "mcas"),
    "mfixb": ("p", 0, "cb",   "bl",   "vdd",  "vdd", "mfix"),
    "mtrmb": ("p", 0, "cb",   "trim", "vdd",  "vdd", "mtrm"),
    "mcasb": ("p", 0, "outp", "bc",   "cb",   "vdd", "mcas"),
    "mtref": ("p", 0, "tc",   "bl",   "vdd",  "vdd", "mtref"),
    "mtcas": ("p", 0, "tg",   "bc",   "tc",   "vdd", "mtcas"),
    "mtd":   ("n", 0, "tg",   "tg",   "vss",  "vss", "mtd"),
    "mtail": ("n", 0, "tail", "tg",   "vss",  "vss", "mtail"),
    "mtop":  ("n", 0, "trim", "tg",   "vss",  "vss", "mtop"),
    "min1":  ("n", 1, "sd",   "cm",   "tail", "vss", "min"),
    "min2":  ("n", 1, "sb",   "vcm",  "tail", "vss", "min"),
    "moff":  ("p", 0, "sd",   "bl",   "vdd",  "vdd", "moff"),
    "msd":   ("p", 1, "sd",   "sd",   "vdd",  "vdd", "msd"),
    "mcp":   ("p", 1, "trim", "sd",   "vdd",  "vdd", "mcp"),
    "msb":   ("p", 1, "sb",   "sb",   "vdd",  "vdd", "msb"),
    "mtrd":  ("p", 0, "trim", "trim", "vdd",  "vdd", "mtrd"),
    "mkt":   ("n", 0, "kt",   "bn",   "vss",  "vss", "mkt"),
    "mk1":   ("n", 1, "kd1",  "cm",   "kt",   "vss", "mk"),
    "mk2":   ("n", 1, "kd2",  "vcm",  "kt",   "vss", "mk"),
    "mkd1":  ("p", 0, "kd1",  "kd1",  "vdd",  "vdd", "mkd"),
    "mkd2":  ("p", 0, "kd2",  "kd2",  "vdd",  "vdd", "mkd"),
    "mkc1":  ("p", 0, "qa",   "kd1",  "vdd",  "vdd", "mkc1"),
    "mkr1":  ("n", 0, "qa",   "bn",   "vss",  "vss", "mkr1"),
    "mkq":   ("n", 0, "qa",   "qa",   "vss",  "vss", "mkq"),
    "mdnp":  ("n", 0, "outp", "qa",   "vss",  "vss", "mdn"),
    "mdnn":  ("n", 0, "outn", "qa",   "vss",  "vss", "mdn"),
    "mlt":   ("p", 0, "lt",   "bp",   "vdd",  "vdd", "mlt"),
    "ml1":   ("p", 1, "ld1",  "cm",   "lt",   "lt",  "ml"),
    "ml2":   ("p", 1, "ld2",  "vcm",  "lt",   "lt",  "ml"),
    "mld1":  ("n", 0, "ld1",  "ld1",  "vss",  "vss", "mld"),
    "mld2":  ("n", 0, "ld2",  "ld2",  "vss",  "vss", "mld"),
    "mlc1":  ("n", 0, "qd",   "ld1",  "vss",  "vss", "mlc1"),
    "mlr1":  ("p", 0, "qd",   "bp",   "vdd",  "vdd", "mlr1"),
    "mlq":   ("p", 0, "qd",   "qd",   "vdd",  "vdd", "mlq"),
    "mupp":  ("p", 0, "outp", "qd",   "vdd",  "vdd", "mup"),
    "mupn":  ("p", 0, "outn", "qd",   "vdd",  "vdd", "mup"),
}
PORTS = "inp inn outp outn vcb vcm bn bp bl bc vdd vss".split()

# ----------------------------------------------------------------------------
# Layers and rules (sky130A Magic tech file and KLayout deck)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1":  (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3":  (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm":  (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres":(66, 13),
}
GRID       = 0.005
SD         = 0.29     # source/drain strip, licon 0.17 plus 0.06 to each gate
PIECE_GAP  = 1.5      # diffusion to diffusion between pieces
TRACK      = 0.5      # channel track pitch, met2
TRACK_W    = 0.32
SPINE      = 1.0      # met3 spine pitch
SPINE_W    = 0.4
JUMPER     = 3.0      # least met4 jumper pitch
RING_W     = 0.41     # guard ring tap width
RING_GAP   = 0.8      # content to ring
BAND_GAP   = 2.5      # ring to ring between bands
RES_PITCH  = 1.0
RES_W      = 0.35
RES_HEAD   = 2.16     # licon 2.0 plus 0.08 each end

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("gm_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=number, datatype=datatype))


def square(layer, cx, cy, size):
    rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def spread(start, stop, size, pitch):
    """Centres of contacts of one size that fit between start and stop."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


# ----------------------------------------------------------------------------
# MOS piece
# ----------------------------------------------------------------------------
# Diffusion from (x, y), fingers upward, gates tied by a poly bar below with
# one contact left of the diffusion. Returns the met1 terminals as
# (x, y_bottom, net), each to be run up into the channel, and the extent.
def mos(x, y, kind, lvt, wf, l, nf, drain, gate, source):
    width = (nf + 1) * SD + nf * l
    rect("diff", x, y, x + width, y + wf)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + wf + 0.125)
    if lvt:
        rect("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + wf + 0.18)
    terminals = []

    for index in range(nf + 1):
        cx = x + index * (SD + l) + SD / 2
        rows = spread(y + 0.06, y + wf - 0.06, 0.17, 0.34)
        for cy in rows:
            square("licon", cx, cy, 0.17)
        rect("li", cx - 0.085, rows[0] - 0.165, cx + 0.085, rows[-1] + 0.165)
        contacts = spread(rows[0] - 0.165, rows[-1] + 0.165, 0.17, 0.36)
        for cy in contacts:
            square("mcon", cx, cy, 0.17)
        terminals.append((cx, contacts[0] - 0.145, source if index % 2 == 0 else drain))

    for index in range(nf):
        gx = x + SD + index * (SD + l)
        rect("poly", gx, y - 0.3, gx + l, y + wf + 0.15)
    rect("poly", x - 0.9, y - 0.7, x + width - SD, y - 0.3)
    square("licon", x - 0.6, y - 0.5, 0.17)
    rect("npc", x - 0.785, y - 0.685, x - 0.415, y - 0.315)
    rect("li", x - 0.765, y - 0.6, x - 0.435, y - 0.4)
    square("mcon", x - 0.6, y - 0.5, 0.17)
    terminals.append((x - 0.6, y - 0.645, gate))
    return terminals, (x - 0.9, y - 0.7, x + width + 0.18, y + wf + 0.18)


# ----------------------------------------------------------------------------
# Poly resistor array
# ----------------------------------------------------------------------------
# Vertical res_high_po segments at RES_PITCH, chains given by the letters of
# pattern. Each chain runs in series from its first segment's top, with
# adjacent segments joined on met1 and wider joins on met2. An even segment
# count leaves both ends of a chain at the top.
def resistors(x, y, length, pattern, chains):
    body0 = y + RES_HEAD
    body1 = body0 + length
    yt = body1 + RES_HEAD
    for index in range(len(pattern)):
        px = x + index * RES_PITCH
        rect("poly", px, y, px + RES_W, yt)
        rect("polyres", px, body0, px + RES_W, body1)
        for h0 in (y, body1):
            rect("licon", px + 0.08, h0 + 0.08, px + 0.27, h0 + 2.08)
            rect("li", px, h0, px + RES_W, h0 + RES_HEAD)
            for cy in spread(h0 + 0.1, h0 + RES_HEAD - 0.1, 0.17, 0.36):
                square("mcon", px + RES_W / 2, cy, 0.17)
            rect("m1", px, h0, px + RES_W, h0 + RES_HEAD)
    x1 = x + (len(pattern) - 1) * RES_PITCH + RES_W
    for layer in ("rpm", "psdm", "npc"):
        rect(layer, x - 0.3, y - 0.3, x1 + 0.3, yt + 0.3)

    terminals = []
    for letter, (first, last) in chains.items():
        places = [index for index, char in enumerate(pattern) if char == letter]
        for step in range(len(places) - 1):
            a, b = places[step], places[step + 1]
            h0 = y if step % 2 == 0 else body1
            xa, xb = x + a * RES_PITCH, x + b * RES_PITCH
            if b == a + 1:
                rect("m1", xa, h0 + 0.8, xb + RES_W, h0 + 1.36)
            else:
                rect("m2", xa, h0 + 0.7, xb + RES_W, h0 + 1.46)
                for px in (xa, xb):
                    square("via1", px + RES_W / 2, h0 + 1.08, 0.15)
        terminals.append((x + places[0] * RES_PITCH + RES_W / 2, yt - 0.2, first))
        terminals.append((x + places[-1] * RES_PITCH + RES_W / 2, yt - 0.2, last))
    return terminals, (x - 0.3, y - 0.3, x1 + 0.3, yt + 0.3)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def split(pattern, names):
    """Pieces of the devices named by the letters, fingers shared evenly."""
    pieces = []
    for letter, name in names.items():
        count = pattern.count(letter)
        nf = SIZES[DEVICES[name][6]][2]
        shares = [nf // count + (1 if index < nf % count else 0) for index in range(count)]
        names[letter] = (name, shares)
    used = {letter: 0 for letter in names}
    for letter in pattern:
        name, shares = names[letter]
        if shares[used[letter]]:
            pieces.append((name, shares[used[letter]]))
        used[letter] += 1
    return pieces


def dummy(name, net):
    return ("dummy", name, net)


def whole(*names):
    return [(name, SIZES[DEVICES[name][6]][2]) for name in names]


# Each band is one guard ring, its tap type and net (the well net for PMOS),
# with its rows bottom to top. The P1 and P2 wells of the two halves stack
# za, zb, za so that both halves share one centroid. The CMFB devices take the
# top row of the NMOS band and the bottom row of the PMOS band, at the same x,
# so that the jumpers of trim, sd, sb and tg cross only the gap between the
# bands. The cascodes and trim loads of the tcell keep the left end of their
# row, nearest the spines.
RCM_PATTERN = "ABBA" * (RCM_SEGS // 2)
BANDS = [
    ("ptap", "vss", [
        [("res", RCM_PATTERN, {"A": ("outp", "cm"), "B": ("outn", "cm")}, RCM_L / RCM_SEGS),
         ("res", "AABB", {"A": ("inp", "ga"), "B": ("inn", "gb")}, RG_L / 2)],
    ]),
    ("ptap", "vss", [
        split("ABBA", {"A": "mdnp", "B": "mdnn"}) + whole("mld1", "mld2", "mlc1"),
        [dummy("mn1a", "vss")] + split("ABBA", {"A": "mn1a", "B": "mn1b"}) + [dummy("mn1a", "vss")],
        [dummy("mn2a", "vss")] + split("ABBA", {"A": "mn2a", "B": "mn2b"}) + [dummy("mn2a", "vss")],
        split("ABBA", {"A": "msnka", "B": "msnkb"}),
        whole("mkr1", "mkq", "mkt", "mk2", "mk1") + split("ABBA", {"A": "min1", "B": "min2"})
        + split("ABBA", {"A": "mtail", "B": "mtop"}) + whole("mtd"),
    ]),
    ("ntap", "vdd", [
        split("ABBA", {"A": "mcasa", "B": "mcasb"}) + split("AB", {"A": "mtrma", "B": "mtrmb"})
        + whole("mtrd", "mcp", "msd", "moff", "msb", "mtcas", "mtref"),
        split("ABBA", {"A": "msrca", "B": "msrcb"}),
        split("ABBAABBA", {"A": "mfixa", "B": "mfixb"}),
        whole("mkd1", "mkd2", "mkc1", "mlt", "mlr1", "mlq"),
        split("AB", {"A": "mupp", "B": "mupn"}),
    ]),
    ("ntap", "lt", [
        split("ABBA", {"A": "ml1", "B": "ml2"}),
    ]),
]


def zwell(side, halves):
    """One well of P2 and P1, holding the given halves (0, 1) of each."""
    z = "z" + side
    rows = []
    for name in ("mp2" + side, "mp1" + side):
        nf = SIZES[DEVICES[name][6]][2]
        shares = (nf // 2, nf - nf // 2)
        rows.append([dummy(name, z)] + [(name, shares[half]) for half in halves] + [dummy(name, z)])
    return ("ntap", z, rows)


BANDS += [zwell("a", (0,)), zwell("b", (0, 1)), zwell("a", (1,))]

# ----------------------------------------------------------------------------
# Track order
# ----------------------------------------------------------------------------
# Channel tracks put each half-a net and its half-b partner at mirrored places
# about the shared nets, with the quiet bias and supply nets at the outer ends.
# Partner spines stand side by side, so that their tracks have the same length,
# with a quiet spine on each side of the pair. In alphabetical order the sense
# tap cm ran beside ga across the resistor row, and its 14 fF turned the
# differential signal into common mode.
#
# The CMFB nets that cross bands take a met4 jumper over their own devices in
# place of a spine, and the lowest tracks of each channel. Tracks out to the
# far-left spines carried about 100 fF on each, all of it in the CMFB loop.
JUMPERED = ["trim", "sd", "tg", "sb"]
PARTNER = {"outn": "outp", "ca": "cb", "inp": "inn", "ga": "gb", "xa": "xb", "ya": "yb", "za": "zb"}
QUIET = ["vss", "bn", "bl", "vcb", "vcm", "bc", "bp", "vdd"]


def mirrored(nets):
    nets = set(nets)
    low = [net for net in JUMPERED if net in nets]
    pairs = [(a, b) for a, b in PARTNER.items() if a in nets and b in nets]
    paired = {net for pair in pairs for net in pair}
    quiet = [net for net in QUIET if net in nets]
    shared = sorted(nets - paired - set(quiet) - set(low))
    middle = quiet[0::2] + shared + quiet[1::2][::-1]
    return low + [a for a, _ in reversed(pairs)] + middle + [b for _, b in pairs]


def spine_order(nets):
    nets = set(nets)
    pairs = [(a, b) for a, b in PARTNER.items() if a in nets and b in nets]
    paired = {net for pair in pairs for net in pair}
    quiet = [net for net in QUIET if net in nets]
    shared = sorted(nets - paired - set(quiet))
    order = []
    for a, b in pairs:
        if quiet:
            order.append(quiet.pop(0))
        order += [a, b]
    return order + quiet + shared


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Every row is centred on one vertical axis, which puts the za wells, split
# above and below the zb well, on the zb well's centroid in x as well.
def piece_width(piece):
    if piece[0] == "res":
        return 0.6 + (len(piece[1]) - 1) * RES_PITCH + RES_W
    if piece[0] == "dummy":
        l, nf = SIZES[DEVICES[piece[1]][6]][1], 1
    else:
        l, nf = SIZES[DEVICES[piece[0]][6]][1], piece[1]
    return 0.9 + (nf + 1) * SD + nf * l + 0.18


def row_width(row):
    return sum(piece_width(piece) for piece in row) + (len(row) - 1) * (PIECE_GAP - 0.6)


axis = max(row_width(row) for _, _, rows in BANDS for row in rows) / 2
connections = []      # (net, x, y) on met2, to be joined at the net's spine
labels = {}
bands_out = []
rings = []            # guard ring extents, bottom band first

band_y = 0.0
for ring, well, rows in BANDS:
    row_y = band_y + RING_W + RING_GAP + 0.7
    extent = [math.inf, math.inf, -math.inf, -math.inf]
    channels = []
    straps = []
    for row in rows:
        if channels:
            straps.append(row_y - 1.6)
        x = snap(axis - row_width(row) / 2)
        terminals = []
        heights = []
        for piece in row:
            if piece[0] == "res":
                _, pattern, chains, length = piece
                found, box = resistors(x + 0.3, row_y, length, pattern, chains)
            elif piece[0] == "dummy":
                _, name, net = piece
                kind, lvt, _, _, _, _, size = DEVICES[name]
                w, l, nf = SIZES[size]
                found, box = mos(x + 0.9, row_y, kind, lvt, snap(w / nf), l, 1, net, net, net)
            else:
                name, fingers = piece
                kind, lvt, drain, gate, source, bulk, size = DEVICES[name]
                assert bulk == well or (kind == "n" and well == "vss"), name
                w, l, nf = SIZES[size]
                found, box = mos(x + 0.9, row_y, kind, lvt, snap(w / nf), l, fingers, drain, gate, source)
            terminals += found
            extent = [min(extent[0], box[0]), min(extent[1], box[1]),
                      max(extent[2], box[2]), max(extent[3], box[3])]
            x = box[2] + PIECE_GAP - 0.9 + 0.3
            heights.append(box[3])

        # channel above the row
        nets = mirrored({net for _, _, net in terminals})
        base = max(heights) + 0.5
        track_y = {net: base + TRACK / 2 + index * TRACK for index, net in enumerate(nets)}
        for tx, ty, net in terminals:
            rect("m1", tx - 0.115, ty, tx + 0.115, track_y[net] + 0.16)
            square("m1", tx, track_y[net], 0.32)
            square("via1", tx, track_y[net], 0.15)
        channels.append((track_y, terminals))
        top_y = base + len(nets) * TRACK
        extent[3] = max(extent[3], top_y)
        row_y = top_y + 2.2

    # guard ring
    x0 = extent[0] - RING_GAP - RING_W
    y0 = band_y
    x1 = extent[2] + RING_GAP + RING_W
    y1 = extent[3] + RING_GAP + RING_W
    implant = "psdm" if ring == "ptap" else "nsdm"
    for rx0, ry0, rx1, ry1 in ((x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                               (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)):
        rect("tap", rx0, ry0, rx1, ry1)
        rect(implant, rx0 - 0.125, ry0 - 0.125, rx1 + 0.125, ry1 + 0.125)
        rect("li", rx0, ry0, rx1, ry1)
        rect("m1", rx0, ry0, rx1, ry1)
        horizontal = rx1 - rx0 > ry1 - ry0
        cy0 = (ry0 + ry1) / 2
        cx0 = (rx0 + rx1) / 2
        along = spread(rx0 + 0.5, rx1 - 0.5, 0.17, 0.5) if horizontal else spread(ry0 + 0.5, ry1 - 0.5, 0.17, 0.5)
        for position in along:
            cx, cy = (position, cy0) if horizontal else (cx0, position)
            square("licon", cx, cy, 0.17)
            square("mcon", cx, cy, 0.17)

    # Straps between rows keep every diffusion within 15 um of a tap (LU.2, LU.3).
    for sy in straps:
        rect("tap", x0, sy, x1, sy + RING_W)
        rect(implant, x0 - 0.125, sy - 0.125, x1 + 0.125, sy + RING_W + 0.125)
        rect("li", x0, sy, x1, sy + RING_W)
        for cx in spread(x0 + 0.5, x1 - 0.5, 0.17, 0.5):
            square("licon", cx, sy + RING_W / 2, 0.17)
    if ring == "ntap":
        rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    square("via1", x0 + RING_W / 2, y0 + RING_W / 2, 0.15)
    connections.append((well, x0 + RING_W / 2, y0 + RING_W / 2))

    bands_out.append(channels)
    rings.append((x0, y0, x1, y1))
    band_y = y1 + BAND_GAP

# ----------------------------------------------------------------------------
# Sense capacitors
# ----------------------------------------------------------------------------
# One met3 plate under both capm; each top plate leaves on met4, one upward
# and one downward, so that they never cross. The plate stands left of the
# resistor band, beside the sense resistors, so that the spines of cm, outp and
# outn stop at the highest of their devices. Above the top band the plate
# added about 10 fF of spine to cm and to each output.
cap_x = 2.0
gap = 1.5
cap_y = snap((rings[0][1] + rings[0][3] - CAP_L - 1.0) / 2)
plate = (cap_x - 2.0, cap_y, cap_x + 2 * CAP_W + gap + 1.0, cap_y + CAP_L + 1.0)
assert plate[2] + 5.0 < rings[0][0] and plate[3] + 3.0 < rings[1][1], "sense capacitors overlap a band"
rect("m3", *plate)
cap_wires = []
for index, net in enumerate(("outp", "outn")):
    cx0 = cap_x + 0.5 + index * (CAP_W + gap)
    cy0 = cap_y + 0.5
    rect("capm", cx0, cy0, cx0 + CAP_W, cy0 + CAP_L)
    rect("m4", cx0, cy0, cx0 + CAP_W, cy0 + CAP_L)
    for vx in spread(cx0 + 0.3, cx0 + CAP_W - 0.3, 0.2, 0.8):
        for vy in spread(cy0 + 0.3, cy0 + CAP_L - 0.3, 0.2, 0.8):
            square("via3", vx, vy, 0.2)
    if index == 0:
        wire_y = plate[3] + 1.5
        rect("m4", cx0 + 3, cy0 + CAP_L - 1, cx0 + 4, wire_y + 0.5)
    else:
        wire_y = plate[1] - 1.5
        rect("m4", cx0 + 3, wire_y - 0.5, cx0 + 4, cy0 + 1)
    cap_wires.append((net, cx0 + 4, wire_y))
for vy in spread(plate[1] + 3, plate[3] - 3, 0.2, 0.5):
    square("via2", plate[0] + 0.5, vy, 0.2)
rect("m2", plate[0] + 0.35, plate[1] + 2.8, plate[0] + 0.65, plate[3] - 2.8)
connections.append(("cm", plate[0] + 0.5, (plate[1] + plate[3]) / 2))

# ----------------------------------------------------------------------------
# Spines and jumpers
# ----------------------------------------------------------------------------
# Every net that leaves a channel, and every port, gets one vertical met3
# spine left of the bands. Channel tracks run left to their spine on met2.
# A jumpered net joins its tracks with a vertical met4 jumper at its devices
# instead. The jumpers are on met4 because on met3 each one took 1 to 2 fF
# from the wide poly gates of the source and load rows that it crosses.
points = {}
for channels in bands_out:
    for track_y, terminals in channels:
        for net, y in track_y.items():
            xs = [tx for tx, _, n in terminals if n == net]
            points.setdefault(net, []).append(("track", min(xs), max(xs), y))
for net, x, y in connections:
    points.setdefault(net, []).append(("point", x, x, y))
for net, x, y in cap_wires:
    points.setdefault(net, []).append(("m4", x, x, y))


def track_length(items, x):
    return sum(max(xb, x) - min(xa, x) for _, xa, xb, _ in items)


# Each jumper takes the free place, on the 0.5 um grid, with the least met2
# in its tracks, and the middle of the best stretch on a tie.
jumper_x = {}
for net in JUMPERED:
    items = points[net]
    assert all(what == "track" for what, _, _, _ in items) and len(items) > 1, net
    start = snap(min(xa for _, xa, _, _ in items) - 20)
    stop = max(xb for _, _, xb, _ in items) + 20
    places = [start + TRACK * step for step in range(int((stop - start) / TRACK) + 1)]
    free = [x for x in places if all(abs(x - other) >= JUMPER for other in jumper_x.values())]
    least = min(track_length(items, x) for x in free)
    best = [x for x in free if track_length(items, x) < least + 1e-6]
    jumper_x[net] = min(best, key=lambda x: abs(x - (best[0] + best[-1]) / 2))

spined = spine_order(net for net in points
                     if net not in jumper_x and (len(points[net]) > 1 or net in PORTS))
spine_left = -3.0 - len(spined) * SPINE
spine_x = {net: spine_left + index * SPINE for index, net in enumerate(spined)}

for net, items in points.items():
    if net in jumper_x:
        jx = jumper_x[net]
        ys = [y for _, _, _, y in items]
        for _, xa, xb, y in items:
            rect("m2", min(jx - 0.2, xa - 0.16), y - TRACK_W / 2, max(jx + 0.2, xb + 0.16), y + TRACK_W / 2)
            square("via2", jx, y, 0.2)
            rect("m3", jx - 0.2, y - 0.35, jx + 0.2, y + 0.35)
            square("via3", jx, y, 0.2)
        rect("m4", jx - SPINE_W / 2, min(ys) - 0.4, jx + SPINE_W / 2, max(ys) + 0.4)
        continue
    if net not in spine_x:
        for _, xa, xb, y in items:
            rect("m2", xa - 0.16, y - TRACK_W / 2, xb + 0.16, y + TRACK_W / 2)
        continue
    sx = spine_x[net]
    ys = []
    for what, xa, xb, y in items:
        ys.append(y)
        if what == "m4":
            rect("m4", sx - 0.5, y - 0.5, xb, y + 0.5)
            square("via3", sx, y, 0.2)
        else:
            rect("m2", sx - 0.2, y - TRACK_W / 2, xb + 0.16, y + TRACK_W / 2)
            square("via2", sx, y, 0.2)
    rect("m3", sx - SPINE_W / 2, min(ys) - 0.4, sx + SPINE_W / 2, max(ys) + 0.4)
    if net in PORTS:
        top.add(gdstk.Label(net, (snap(sx), snap((min(ys) + max(ys)) / 2)), layer=70, texttype=5))

missing = [net for net in PORTS if net not in spine_x]
if missing:
    sys.exit(f"ports without a spine: {missing}")

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_core.gds"
lib.write_gds(out)
