# ==============================================================================
# ota_core.py   drawn two-stage amplifier core
# ==============================================================================

import os
import sys
from collections import defaultdict

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# A name ending in A and B stands for both halves, which are drawn alike.
# A finger is W / fingers wide. Every finger of a device wider than 7 um is
# kept at 7 um or more, because the kit's models are binned on the finger's
# width and the schematic was simulated in the widest bin.
#   device      type   W       L      fingers
DEVICES = {
    "XM1A/B": ("n",   64.0,   1.5,   8),
    "XM0":    ("n",   40.0,   2.0,   4),
    "XM2A/B": ("p",   88.0,   2.0,   8),
    "XM3A/B": ("p",   48.0,   0.5,   4),
    "XM4A/B": ("n",   24.0,   0.5,   2),
    "XM5A/B": ("n",   24.0,   4.0,   2),
    "XMPA/B": ("p",  120.0,   0.25, 12),
    "XMSA/B": ("p",   10.0,   0.25,  1),
    "XMCA/B": ("n",   16.0,   0.5,   2),
    "XMTA/B": ("n",    4.0,   0.5,   1),
    "XMMA/B": ("n",    4.0,   0.5,   1),
    "XMDA/B": ("n",   25.0,   0.5,   2),
    "XMRA/B": ("n",   16.0,   1.0,   1),
    "XMKA/B": ("p",    1.0,   0.35,  1),
    "XMQA/B": ("p",    2.0,   2.0,   1),
}

CC_UNITS = 4
CC_SIDE  = 15.7

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
    "met2.label": (69, 5), "met3.label": (70, 5),
}

SD        = 0.30   # source or drain strip between gates
CUT       = 0.17   # licon and mcon
ENDCAP    = 0.13
BAR_GAP   = 0.35   # diffusion to the first gate bar
BAR       = 0.45
LEVEL     = 0.90   # pitch of gate bar levels
IMPLANT   = 0.125
STRAP     = 0.26   # met1 over a source or drain
ROW_GAP   = 1.0
RING      = 0.50
TRUNK     = 0.50
TRUNK_GAP = 0.60
RAIL      = 2.0

MIRROR = {}
for left, right in [("o1p", "o1n"), ("foldp", "foldn"), ("sinkp", "sinkn"), ("outp", "outn"),
                    ("gatep", "gaten"), ("trip", "trin"), ("nullp", "nulln"), ("vip", "vin")]:
    MIRROR[left], MIRROR[right] = right, left


def mirror(net):
    return MIRROR.get(net, net)


def snap(value):
    return round(value * 200) / 200


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota_core")
index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(index[layer]).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def column(low, high, size, pitch):
    """Centres of as many cuts of this size and pitch as fit between low and high."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + i * pitch) for i in range(count)]


# ------------------------------------------------------------------------------
# Wiring bookkeeping
# ------------------------------------------------------------------------------

# Every source, drain and gate bar lands on a met2 track of its row; the
# tracks then run to the net's met3 trunk or to the edge of the core.
TRACKS = {}                 # row -> net -> [(y, width)] relative to the row's base
ROW_BASE = {}
SPANS = defaultdict(list)   # (row, net, y, width) -> x positions


def track_ys(row, net, low, high):
    found = []
    for y, width in TRACKS[row].get(net, []):
        y += ROW_BASE[row]
        if low + 0.16 <= y <= high - 0.16:
            found.append((y, width))
    return found


def strap(row, net, x, low, high, what):
    """li, mcon and met1 over one column of contacts, with a via to each track of its net."""
    li_low, li_high = contacts(x, low, high)
    cuts = column(li_low, li_high, CUT, 0.36)
    # The strap is narrower than m1.5's 0.06 um enclosure across the cut, so
    # it must reach that far past the end cuts
    met1_low = min(low, li_low, cuts[0] - CUT / 2 - 0.06)
    met1_high = max(high, li_high, cuts[-1] + CUT / 2 + 0.06)
    rect("met1", x - STRAP / 2, met1_low, x + STRAP / 2, met1_high)
    for y in cuts:
        square("mcon", x, y, CUT)
    found = track_ys(row, net, low, high)
    if not found:
        sys.exit(f"ota_core.py: {what} on {net} in row {row} meets no track of its net")
    for y, width in found:
        square("via", x, y, 0.15)
        SPANS[(row, net, y, width)].append(x)


def contacts(x, low, high):
    """licon column on diffusion, covered by li."""
    ys = column(low + 0.06, high - 0.06, CUT, 0.34)
    for y in ys:
        square("licon", x, y, CUT)
    low, high = ys[0] - CUT / 2 - 0.08, ys[-1] + CUT / 2 + 0.08
    rect("li", x - CUT / 2, low, x + CUT / 2, high)
    return low, high


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

ROW_HEIGHT = {}


def bar_y(base, height, side, level):
    if side == "bottom":
        return base - BAR_GAP - level * LEVEL - BAR / 2
    return base + height + BAR_GAP + level * LEVEL + BAR / 2


def mos(row, kind, x0, wf, length, gates, terms, sides):
    """One diffusion island: gates[i] is a net or "tie" (dummy tied to its outer terminal).
    sides maps a gate net to (side, level); ties sit on the top side at level 0."""
    base, height = ROW_BASE[row], ROW_HEIGHT[row]
    pitch = length + SD
    width = len(gates) * length + (len(gates) + 1) * SD
    terms_x = [snap(x0 + SD / 2 + i * pitch) for i in range(len(terms))]
    rect("diff", x0, base, x0 + width, base + wf)
    rect("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, base - IMPLANT, x0 + width + IMPLANT, base + wf + IMPLANT)

    for i, net in enumerate(terms):
        strap(row, net, terms_x[i], base, base + wf, f"terminal {i} at x={terms_x[i]:.2f}")

    groups = defaultdict(list)
    for i, net in enumerate(gates):
        groups[("tie", i) if net == "tie" else net].append(i)

    for key, fingers in groups.items():
        side, level = ("top", 0) if key[0] == "tie" else sides[key]
        centre = bar_y(base, height, side, level)
        centres = [snap(x0 + SD + i * pitch + length / 2) for i in fingers]
        extra = max(0.0, (0.33 - length) / 2)
        poly_x1 = x0 + SD + fingers[0] * pitch - extra
        poly_x2 = x0 + SD + fingers[-1] * pitch + length + extra
        rect("poly", poly_x1, centre - BAR / 2, poly_x2, centre + BAR / 2)
        for x in centres:
            square("licon", x, centre, CUT)
        rect("npc", poly_x1 - 0.1, centre - 0.2, poly_x2 + 0.1, centre + 0.2)
        if key[0] == "tie":
            i = fingers[0]
            outer = terms_x[0] if i == 0 else terms_x[-1]
            rect("li", min(outer, centres[0]) - CUT / 2, centre - 0.165, max(outer, centres[0]) + CUT / 2, centre + 0.165)
            rect("li", outer - CUT / 2, base + wf - 0.2, outer + CUT / 2, centre)
            continue
        low, high = centres[0] - 0.2, centres[-1] + 0.2
        rect("li", low + 0.035, centre - 0.165, high - 0.035, centre + 0.165)
        rect("met1", low, centre - 0.175, high, centre + 0.175)
        for x in centres:
            square("mcon", x, centre, CUT)
            square("via", x, centre, 0.15)
        rect("met2", low, centre - 0.2, high, centre + 0.2)
        SPANS[(row, key, centre, 0.4)] += [centres[0], centres[-1]]

    for i, net in enumerate(gates):
        side, level = ("top", 0) if net == "tie" else sides[net]
        gx = x0 + SD + i * pitch
        y1 = bar_y(base, height, "bottom", level) - BAR / 2 if side == "bottom" else base - ENDCAP
        y2 = bar_y(base, height, "top", level) + BAR / 2 if side == "top" else base + wf + ENDCAP
        rect("poly", gx, y1, gx + length, y2)
    return width


def tap(row, kind, x, wf, net):
    """A vertical strip of well or substrate tap at a row's end."""
    base = ROW_BASE[row]
    rect("tap", x - 0.25, base, x + 0.25, base + wf)
    rect("nsdm" if kind == "n" else "psdm", x - 0.25 - IMPLANT, base - IMPLANT, x + 0.25 + IMPLANT, base + wf + IMPLANT)
    rect("li", x - 0.25, base, x + 0.25, base + wf)
    strap(row, net, x, base, base + wf, "tap")


def strip(kind, x1, x2, y1, y2):
    """Horizontal or vertical tap with its contacts, li and met1."""
    rect("tap", x1, y1, x2, y2)
    rect("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    rect("li", x1, y1, x2, y2)
    rect("met1", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        cuts = [(x, (y1 + y2) / 2) for x in column(x1 + 0.25, x2 - 0.25, CUT, 0.5)]
    else:
        cuts = [((x1 + x2) / 2, y) for y in column(y1 + 0.25, y2 - 0.25, CUT, 0.5)]
    for x, y in cuts:
        square("licon", x, y, CUT)
        square("mcon", x, y, CUT)


def size(device):
    kind, w, length, fingers = DEVICES[device]
    return kind, snap(w / fingers), length, fingers


for device in ("XM1A/B", "XM2A/B", "XM4A/B", "XM5A/B", "XMDA/B", "XMCA/B", "XM0"):
    if DEVICES[device][3] % 2:
        sys.exit(f"ota_core.py: {device} is drawn in pairs of fingers and needs an even count")


def island_width(fingers, length):
    return fingers * length + (fingers + 1) * SD


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# A row holds a centre group, which is drawn once and is its own mirror image
# with A and B exchanged, and side devices, drawn on the left and mirrored
# with their nets exchanged. Items are listed from the centre outwards.

def interleave(pattern, a, b, rail, dummies):
    """Two-finger units sharing the rail between them: pattern like "ABAB"."""
    gates, terms = [], [rail]
    if dummies:
        gates, terms = ["tie"], [rail, rail]
    for unit in pattern:
        net = a if unit == "A" else b
        gates += [net[0], net[0]]
        terms += [net[1], rail]
    if dummies:
        gates.append("tie")
        terms.append(rail)
    return gates, terms


def units(count, gate, drain, source):
    gates, terms = [], [source]
    for _ in range(count):
        gates += [gate, gate]
        terms += [drain, source]
    return gates, terms


def side_device(device, drain, source, gate, drain_first=True):
    kind, wf, length, fingers = size(device)
    if fingers == 1:
        terms = [drain, source] if drain_first else [source, drain]
        return kind, wf, length, [gate], terms
    gates, terms = units(fingers // 2, gate, drain, source)
    return kind, wf, length, gates, terms


def row_devices(name):
    """(centre items, side items): each item is (kind, wf, length, gates, terms, sides)."""
    if name == "P1":
        kind, wf, length, fingers = size("XM2A/B")
        gates, terms = interleave("AB" * (fingers // 2), ("vbp", "foldp"), ("vbp", "foldn"), "vdd", True)
        centre = [(kind, wf, length, gates, terms, {"vbp": ("bottom", 0)})]
        sides = [side_device("XM3A/B", "o1p", "foldp", "vbpc") + ({"vbpc": ("top", 0)},)]
        return centre, sides, ("n", "vdd")
    if name in ("N1a", "N1b"):
        # Cross-coupled pair in two rows, each the other's mirror image, of
        # pairs of fingers sharing a drain. Both row ends are tail, so the
        # dummies load the common source and not the folding nodes.
        kind, wf, length, fingers = size("XM1A/B")
        first, second = ("A", "B") if name == "N1a" else ("B", "A")
        letters = ((first * 2 + second * 2) * fingers)[:fingers]
        net = {"A": ("vip", "foldp"), "B": ("vin", "foldn")}
        gates = ["tie"] + [net[letter][0] for letter in letters] + ["tie"]
        terms = ["tail"]
        for strip in range(1, fingers + 2):
            terms.append("tail" if strip % 2 else net[letters[strip - 1]][1])
        terms.append("tail")
        return [(kind, wf, length, gates, terms, {"vip": ("bottom", 0), "vin": ("top", 0)})], [], None
    if name == "N0":
        kind, wf, length, fingers = size("XM0")
        gates, terms = units(fingers // 2, "vbn", "tail", "tails")
        return [(kind, wf, length, gates, terms, {"vbn": ("bottom", 0)})], [], None
    if name == "N2":
        kind, wf, length, fingers = size("XM4A/B")
        items = []
        for unit in "AB" * (fingers // 2):
            drain, source = ("o1p", "sinkp") if unit == "A" else ("o1n", "sinkn")
            items.append((kind, wf, length, ["vbnc", "vbnc"], [source, drain, source], {"vbnc": ("bottom", 0)}))
        return items, [], None
    if name == "N3":
        kind, wf, length, fingers = size("XM5A/B")
        gates, terms = interleave("AB" * (fingers // 2), ("vc1", "sinkp"), ("vc1", "sinkn"), "vss", True)
        return [(kind, wf, length, gates, terms, {"vc1": ("bottom", 0)})], [], None
    if name == "N4":
        kind, wf, length, fingers = size("XMDA/B")
        gates, terms = interleave("AB" * (fingers // 2), ("vc2", "outp"), ("vc2", "outn"), "vss", True)
        centre = [(kind, wf, length, gates, terms, {"vc2": ("top", 0)})]
        sides = [
            side_device("XMMA/B", "outp", "vss", "gatep", drain_first=False) + ({"gatep": ("bottom", 0)},),
            side_device("XMTA/B", "trip", "vss", "gatep", drain_first=False) + ({"gatep": ("bottom", 0)},),
            side_device("XMCA/B", "gatep", "trip", "vtri") + ({"vtri": ("top", 1)},),
            side_device("XMRA/B", "o1p", "nullp", "vrz") + ({"vrz": ("bottom", 1)},),
        ]
        return centre, sides, None
    if name == "P2":
        kind, wf, length, fingers = size("XMPA/B")
        gates, terms = ["o1p"] * fingers + ["o1n"] * fingers, ["vdd"]
        for i in range(fingers):
            terms.append("outp" if i % 2 == 0 else "vdd")
        for i in range(fingers):
            terms.append("outn" if i % 2 == 0 else "vdd")
        centre = [(kind, wf, length, gates, terms, {"o1p": ("bottom", 0), "o1n": ("bottom", 0)})]
        sides = [
            side_device("XMSA/B", "gatep", "vdd", "o1n") + ({"o1n": ("top", 0)},),
            side_device("XMKA/B", "o1p", "vdd", "bias_en", drain_first=False) + ({"bias_en": ("top", 1)},),
            side_device("XMQA/B", "nullp", "o1p", "lowb", drain_first=False) + ({"lowb": ("top", 2)},),
        ]
        return centre, sides, ("n", "vdd")
    raise KeyError(name)


def tracks_for(name):
    """Track heights over each row's diffusion: net -> [(y, width)], left-side nets."""
    if name == "P1":
        return {"vdd": [(0.45, 0.5), (5.0, 0.5)], "foldp": [(1.5, 0.4)], "foldn": [(2.3, 0.4)],
                "o1p": [(3.5, 0.4)], "o1n": [(6.5, 0.4)]}
    if name in ("N1a", "N1b"):
        return {"foldp": [(1.2, 0.4)], "foldn": [(2.0, 0.4)], "tail": [(4.0, 0.6)]}
    if name == "N0":
        wf = size("XM0")[1]
        return {"tails": [(0.5, 0.5)], "tail": [(wf - 0.5, 0.5)]}
    if name == "N2":
        return {"sinkp": [(0.5, 0.4)], "sinkn": [(1.3, 0.4)], "o1p": [(2.5, 0.4)], "o1n": [(3.3, 0.4)]}
    if name == "N3":
        return {"vss": [(0.5, 0.6)], "sinkp": [(1.5, 0.4)], "sinkn": [(2.3, 0.4)]}
    if name == "N4":
        return {"vss": [(0.5, 0.8), (7.0, 0.8), (11.6, 0.8)], "trip": [(1.35, 0.4)],
                "outp": [(2.1, 0.5), (8.2, 0.5)], "outn": [(2.9, 0.5), (9.0, 0.5)],
                "gatep": [(3.6, 0.4)], "o1p": [(4.6, 0.4)], "nullp": [(5.4, 0.4)]}
    if name == "P2":
        return {"vdd": [(0.28, 0.36), (4.5, 0.6), (8.9, 0.6)], "o1p": [(0.76, 0.32)],
                "outp": [(2.6, 0.6), (6.6, 0.6)], "gatep": [(3.5, 0.4)], "nullp": [(1.4, 0.4)]}
    raise KeyError(name)


# Where each row's track of a net goes: "L" to the left trunk or edge, "R" to
# the right, "LR" across, "M" out to the Miller capacitor's bottom plate, ""
# nowhere beyond its own devices. Listed for the left-side nets; the right
# side's mirror nets go the mirrored way.
ENDS = {
    "P1": {"vdd": "LR", "foldp": "L", "o1p": "LR", "vbp": "L", "vbpc": "LR"},
    "N1a": {"tail": "LR", "foldp": "L", "foldn": "R", "vip": "L", "vin": "R"},
    "N1b": {"tail": "LR", "foldp": "L", "foldn": "R", "vip": "L", "vin": "R"},
    "N0": {"tails": "L", "tail": "LR", "vbn": "L"},
    "N2": {"sinkp": "L", "o1p": "L", "vbnc": "L"},
    "N3": {"vss": "LR", "sinkp": "L", "vc1": "L"},
    "N4": {"vss": "LR", "trip": "", "outp": "L", "gatep": "L", "o1p": "L", "nullp": "LM",
           "vc2": "L", "vtri": "LR", "vrz": "LR"},
    "P2": {"vdd": "LR", "o1p": "L", "outp": "L", "gatep": "L", "o1n": "L", "bias_en": "LR", "nullp": "L",
           "lowb": "LR"},
}

ROWS = ["P1", "N1a", "N1b", "N0", "N2", "N3", "N4", "P2"]
# The vdd rail runs between the two o1 trunks to keep their coupling low.
TRUNKS = ["vss", "o1p", "vdd", "o1n", "foldp", "tail", "vip", "sinkp", "outp", "gatep", "nullp"]
PORT_EDGE = ["vbp", "vbpc", "vbn", "tails", "vbnc", "vc1", "vc2", "vtri", "vrz", "lowb", "bias_en"]


def flip(way):
    return way.translate(str.maketrans("LR", "RL"))


def ends(row, net, low):
    """Direction of a track; a copy wholly right of centre takes its mirror's way."""
    table = ENDS[row]
    if low > 0 and mirror(net) != net:
        return flip(table.get(mirror(net), ""))
    if net in table:
        return table[net]
    return flip(table.get(mirror(net), ""))


def mirrored_tracks(row):
    listed = tracks_for(row)
    found = dict(listed)
    for net, spots in listed.items():
        if mirror(net) not in listed:
            found[mirror(net)] = spots
    return found


def row_extent(row):
    """Reach of a row below its base and above it, gate bars included."""
    centre, sides, _ = row_devices(row)
    height = max(item[1] for item in centre + sides)
    reach = {"bottom": [0.2], "top": [0.2]}
    for kind, wf, length, gates, terms, bar_sides in centre + sides:
        for gate in set(gates):
            side, level = ("top", 0) if gate == "tie" else bar_sides[gate]
            reach[side].append(BAR_GAP + level * LEVEL + BAR)
    return max(reach["bottom"]), height + max(reach["top"]), height


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

WELL_STRIP = {"P1": ("top", "bottom"), "P2": ("bottom",)}
ISLAND_GAP = 0.6
SIDE_GAP   = 1.2
TAP_GAP    = 1.0

placed = {}


def place_row(row):
    centre, sides, well = row_devices(row)
    widths = [island_width(len(item[3]), item[2]) for item in centre]
    total = sum(widths) + ISLAND_GAP * (len(widths) - 1)
    x = snap(-total / 2)
    for item, width in zip(centre, widths):
        kind, wf, length, gates, terms, bar_sides = item
        mos(row, kind, x, wf, length, gates, terms, bar_sides)
        x = snap(x + width + ISLAND_GAP)
    edge = snap(total / 2)
    for item in sides:
        kind, wf, length, gates, terms, bar_sides = item
        width = island_width(len(gates), length)
        left = snap(-(edge + SIDE_GAP + width))
        mos(row, kind, left, wf, length, gates, terms, bar_sides)
        right_sides = {mirror(net): value for net, value in bar_sides.items()}
        mos(row, kind, -(left + width), wf, length, [mirror(g) for g in reversed(gates)],
            [mirror(t) for t in reversed(terms)], right_sides)
        edge = snap(edge + SIDE_GAP + width)
    height = max(item[1] for item in centre + sides)
    if well:
        # The end taps alone leave the middle of a wide row too far from its
        # well tap for the latch-up rule, so a strip runs along the row.
        tap_x = snap(edge + TAP_GAP)
        for x in (-tap_x, tap_x):
            tap(row, well[0], x, height, well[1])
        edge = tap_x + 0.25
        base = ROW_BASE[row]
        below, above, _ = row_extent(row)
        low, high = base, base + height
        if "top" in WELL_STRIP[row]:
            high = base + above + 1.1
            for x in (-tap_x, tap_x):
                strip(well[0], x - 0.25, x + 0.25, base + height, high - 0.5)
            strip(well[0], -edge, edge, high - 0.5, high)
        if "bottom" in WELL_STRIP[row]:
            low = base - below - 1.1
            for x in (-tap_x, tap_x):
                strip(well[0], x - 0.25, x + 0.25, low + 0.5, base)
            strip(well[0], -edge, edge, low, low + 0.5)
        rect("nwell", -edge - 0.5, low - 0.5, edge + 0.5, high + 0.5)
    placed[row] = (edge, height)


# Rows from the top down. The ring needs room between the n-wells and the
# NMOS rows, and a p-tap strip between NMOS rows keeps every NMOS within the
# latch-up distance of a substrate tap.
SUBSTRATE_STRIPS = []
cursor = 0.0
previous = None
for row in ROWS:
    TRACKS[row] = mirrored_tracks(row)
    below, above, height = row_extent(row)
    strips = WELL_STRIP.get(row, ())
    above += 1.6 if "top" in strips else 0.0
    below += 1.6 if "bottom" in strips else 0.0
    if row in ("N1a", "P2"):
        cursor -= 3.5
    elif row.startswith("N") and previous and previous.startswith("N"):
        SUBSTRATE_STRIPS.append(snap(cursor - 1.0))
        cursor -= 2.0
    else:
        cursor -= ROW_GAP
    ROW_BASE[row] = snap(cursor - above)
    ROW_HEIGHT[row] = height
    cursor = ROW_BASE[row] - below
    previous = row

for row in ROWS:
    place_row(row)

core_half = max(edge for edge, height in placed.values())

# ------------------------------------------------------------------------------
# p-tap ring around the NMOS rows
# ------------------------------------------------------------------------------

ring_in = snap(core_half + 1.0)
ring_top = snap(ROW_BASE["N1a"] + row_extent("N1a")[1] + 1.2)
ring_bottom = snap(ROW_BASE["N4"] - row_extent("N4")[0] - 1.2)
ring_out = ring_in + RING
strip("p", -ring_out, ring_out, ring_bottom - RING, ring_bottom)
strip("p", -ring_out, ring_out, ring_top, ring_top + RING)
for x in (-ring_out, ring_in):
    strip("p", x, x + RING, ring_bottom, ring_top)
for y in SUBSTRATE_STRIPS:
    strip("p", -ring_in, ring_in, y - RING / 2, y + RING / 2)
ring_x = ring_in + RING / 2

# ------------------------------------------------------------------------------
# Trunks and tracks
# ------------------------------------------------------------------------------

trunk_x, trunk_w = {}, {}
x = ring_out + 1.2
for net in TRUNKS:
    width = RAIL if net in ("vdd", "vss") else TRUNK
    trunk_x[net] = snap(x + width / 2)
    trunk_w[net] = width
    x += width + TRUNK_GAP
edge_x = snap(x + 0.6)


def trunk_at(net, side):
    """(x, width) of the trunk of net on side "L" or "R"; the right side mirrors the left."""
    if side == "L":
        return (-trunk_x[net], trunk_w[net]) if net in trunk_x else None
    return (trunk_x[mirror(net)], trunk_w[mirror(net)]) if mirror(net) in trunk_x else None


trunk_rows = defaultdict(list)
mim_x = snap(edge_x + 2.0)

PORTS = ["vdd", "vss", "outp", "outn", "o1p", "o1n", "vip", "vin"] + PORT_EDGE

for (row, net, y, width), xs in sorted(SPANS.items(), key=str):
    low, high = min(xs) - 0.2, max(xs) + 0.2
    way = ends(row, net, min(xs))
    labelled = False
    for side in way.replace("M", ""):
        trunk = trunk_at(net, side)
        sign = -1 if side == "L" else 1
        if trunk is None:
            reach = sign * edge_x
            if net in PORTS and not labelled:
                label("met2", net, reach - sign * 0.2, y)
                labelled = True
        else:
            at, breadth = trunk
            reach = at + sign * (breadth / 2 + 0.1)
            for dx in column(at - breadth / 2 + 0.1, at + breadth / 2 - 0.1, 0.2, 0.4):
                square("via2", dx, y, 0.2)
            trunk_rows[(net, side)].append(y)
        low, high = min(low, reach), max(high, reach)
    if "M" in way:
        sign = -1 if net.endswith("p") else 1
        low, high = min(low, sign * (mim_x + 0.5)), max(high, sign * (mim_x + 0.5))
        square("via2", sign * (mim_x + 0.2), y, 0.2)
    rect("met2", low, y - width / 2, high, y + width / 2)
    if net == "vss" and row.startswith("N"):
        for rx in (-ring_x, ring_x):
            square("via", rx, y, 0.15)

for (net, side), ys in trunk_rows.items():
    at, breadth = trunk_at(net, side)
    rect("met3", at - breadth / 2, min(ys) - 0.5, at + breadth / 2, max(ys) + 0.5)
    if net in PORTS:
        label("met3", net, at, max(ys) + 0.3)

# ------------------------------------------------------------------------------
# Miller capacitors at the outer edges
# ------------------------------------------------------------------------------

CAPM_GAP = 1.2
stack = CC_UNITS * CC_SIDE + (CC_UNITS - 1) * CAPM_GAP
# The stack is centred on the output stage's NMOS row, where its plates
# meet the output trunk and Rz.
mim_bottom = snap(ROW_BASE["N4"] + ROW_HEIGHT["N4"] / 2 - stack / 2)
plate_in = mim_x + 1.0
outp_y = ROW_BASE["N4"] + TRACKS["N4"]["outp"][0][0]
nullp_y = ROW_BASE["N4"] + TRACKS["N4"]["nullp"][0][0]

for sign, top_net in ((-1, "outp"), (1, "outn")):
    x1, x2 = sign * plate_in, sign * (plate_in + CC_SIDE)
    rect("met3", x1 - sign * 0.3, mim_bottom - 0.3, x2 + sign * 0.3, mim_bottom + stack + 0.3)
    rect("met3", sign * mim_x, nullp_y - 0.4, x1, nullp_y + 0.4)
    for unit in range(CC_UNITS):
        y1 = mim_bottom + unit * (CC_SIDE + CAPM_GAP)
        rect("capm", x1, y1, x2, y1 + CC_SIDE)
        for vx in column(min(x1, x2) + 0.5, max(x1, x2) - 0.5, 0.6, 3.2):
            rect("met4", vx - 0.3, y1 + 0.3, vx + 0.3, y1 + CC_SIDE - 0.3)
            for vy in column(y1 + 0.5, y1 + CC_SIDE - 0.5, 0.2, 0.8):
                square("via3", vx, vy, 0.2)
        rect("met4", x1, y1 + 0.3, x2, y1 + 0.9)
    # met4 only as strips over the via3 columns and a spine, because the
    # extraction adds met4 over the bottom plate to Cc even where capm lies
    # between them.
    rect("met4", x1, mim_bottom, x1 - sign * 1.0, mim_bottom + stack)
    trunk = trunk_at(top_net, "L" if sign < 0 else "R")[0]
    rect("met4", trunk - sign * 0.25, outp_y - 0.5, x1, outp_y + 0.5)
    square("via3", trunk, outp_y, 0.2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Close the small gaps between neighbouring implants, wells and npc pieces,
# which would otherwise break their spacing rules.
for name in ("nsdm", "psdm", "npc", "nwell"):
    shapes = top.shapes(index[name])
    merged = db.Region(shapes).sized(200).sized(-200)
    shapes.clear()
    shapes.insert(merged)

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_core.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
