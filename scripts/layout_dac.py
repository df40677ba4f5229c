#!/usr/bin/env python3
"""Draws dolma_dac from spice/dolma_dac.spice: build/gds/dolma_dac.gds and doc/plots/dolma_dac_layout.png.

The 70 current units (63 bit units, the reference diode's five and the two rounding units) stand in a
5 x 14 array in common centroid, ringed by dummy units. Rows come in pairs that face one routing
channel, with a substrate tie strip between the pairs; each pair carries one bit's two switches at
its right end. A channel holds one Metal3 track a net, reached by Metal2 straps from the lower row
and Metal4 straps from the upper one, and Metal4 spines right of the switches join the channels.
The filter resistor and capacitor stand right of the spines, wired through a channel under the
array.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from dolma import netlist  # noqa: E402
from layout_ea import Kit  # noqa: E402

# layers (layer, datatype) of SG13G2
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {3: (30, 2), 4: (50, 2)}
LABEL = {3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1, TOPMETAL2, POLYRES = (125, 0), (126, 0), (134, 0), (128, 0)

# drawing rules we keep to (um); the kit's deck is the check
VIA_SIZE = 0.19         # V1.a to V3.a
VIA_PAD_W = 0.31        # metal around a via; a lone pad is 0.52 tall for the minimum area
VIA_PAD_H = 0.52
STRAP = 0.2             # Metal2 and Metal4 straps, Metal3 tracks, Metal4 spines
TRACK_PITCH = 0.6       # a square via pad beside the next track keeps 0.29 (M3.b 0.21)
SPINE_PITCH = 0.8       # the same for Metal4, with room for a lone pad
UNIT_GAP = 1.0          # active to active between units in a row
GATE_REACH = 1.0        # poly from the active edge to the gate contact's centre
CHANNEL_GAP = 1.0       # gate contact to the first track
POLY_PAD = 0.36         # a 0.16 contact with 0.1 of poly round it
CONT_SIZE = 0.16
TIE_WIRE = 0.2          # Metal1 from a grounded source or drain column to the tie strip
TAP_HEIGHT = 0.78       # the kit's ptap1 with one row of contacts
TAP_SPACE = 1.2         # tie strip to the nearest active of a row
TGO_MARGIN = 0.62       # thick-oxide marker around a row's devices, 0.58 short of the tie strip
SWITCH_GAP = 2.0        # end dummy to the switch column
SPINE_GAP = 3.0         # switch column to the first spine
EDGE_GAP = 2.0          # last spine to the pins at the right edge
RC_GAP = 3.0            # between the filter resistor, the capacitor and the spines
TM1_WIDTH = 2.0         # TopMetal1 from the top plate to its TopVia1 landing
COLUMNS = 5             # active units a row; the rows follow from the unit count

# the two rules we measure ourselves
SUBSTRATE_TIE_REACH = 20.0   # LU.b: N+ outside a well to a substrate tie
WIDE = {  # level: (wider than, run above, space), then the 10 um class
    1: [(0.3, 1.0, 0.22)],
    2: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    3: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    4: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    5: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "top2": [(5.0, 50.0, 5.0)],
}
LEVEL_LAYER = {1: METAL[1], 2: METAL[2], 3: METAL[3], 4: METAL[4], 5: METAL[5], "top2": TOPMETAL2}
NEAR = 5.0              # neighbours of a wide line looked at within this distance
SAMPLE = 0.25           # grid on which N+ areas are sampled for the tie reach (a corner alone
                        # misses the middle of a long area between two ties)


class LayoutError(RuntimeError):
    pass


# ---- netlist ----

def si(value):
    try:
        return netlist.number(value)
    except netlist.NetlistError as e:
        raise LayoutError(str(e)) from None


def read_subckt(path, name="dolma_dac"):
    """Ports and devices of one subcircuit: (ports, [Device])."""
    try:
        cell = netlist.subckt(netlist.read_file(path), name)
    except (netlist.NetlistError, OSError) as e:
        raise LayoutError(f"{path}: {e}") from None
    return cell.ports, list(cell.devices)


class Unit:
    """One MOS device of the array or a switch, with its drawn size and its place."""

    def __init__(self, device):
        self.name = device.name
        self.nets = list(device.nets)
        self.model = device.model
        self.w = round(si(device.params["w"]) * 1e6, 3)
        self.l = round(si(device.params["l"]) * 1e6, 3)
        if int(device.params.get("ng", 1)) != 1:
            raise LayoutError(f"{self.name}: one finger a device is drawn")
        self.x = None

    @property
    def dummy(self):
        return set(self.nets) == {"gnd"}

    @property
    def width(self):
        return self.l + 0.68


def classify(devices):
    """Splits the schematic into current units, dummies, switches, the resistor and the capacitor."""
    mos = [Unit(d) for d in devices if d.model == "sg13_hv_nmos"]
    others = [d for d in devices if d.model != "sg13_hv_nmos"]
    resistors = [d for d in others if d.model == "rppd"]
    caps = [d for d in others if d.model == "cap_cmim"]
    if len(resistors) != 1 or len(caps) != 1 or len(others) != 2:
        raise LayoutError("want exactly one rppd and one cap_cmim beside the MOS devices, found "
                          + ", ".join(f"{d.name} ({d.model})" for d in others))
    dummies = [u for u in mos if u.dummy]
    rest = [u for u in mos if not u.dummy]
    if not dummies:
        raise LayoutError("no dummy units (all four terminals on gnd) in the schematic")
    size = (dummies[0].w, dummies[0].l)
    units = [u for u in rest if (u.w, u.l) == size]
    switches = [u for u in rest if (u.w, u.l) != size]
    if any((u.w, u.l) != size for u in dummies):
        raise LayoutError("dummies of more than one size")
    for u in units:
        if u.nets[2] != "gnd" or u.nets[3] != "gnd":
            raise LayoutError(f"{u.name}: a current unit has its source and body on gnd")
    for s in switches:
        if s.nets[3] != "gnd":
            raise LayoutError(f"{s.name}: a switch has its body on gnd")
    drains = {u.nets[0] for u in units}
    for s in switches:
        if s.nets[2] not in drains:
            raise LayoutError(f"{s.name}: its source {s.nets[2]} is no unit group's drain")
    return units, dummies, switches, resistors[0], caps[0]


# ---- common centroid ----

def assign(units, columns=COLUMNS, pitch=(26.68, 7.0)):
    """Places the units on a rows x columns grid in common centroid.

    Every group (the units sharing a drain) takes cells in pairs mirrored through the array's
    centre. The cell pairs are dealt from the centre outwards, each to the group furthest behind
    its share, so that every group spans the array's radius. Groups with an odd count leave one
    unit each; these are paired with each other on the innermost cells.
    Returns {(row, column): unit} and the number of rows."""
    n = len(units)
    rows = n // columns
    if rows * columns != n or rows % 2:
        raise LayoutError(f"{n} units do not fill an even number of rows of {columns}")
    groups = {}
    for u in units:
        groups.setdefault(u.nets[0], []).append(u)
    singles = [g for g, us in sorted(groups.items()) if len(us) % 2]
    if len(singles) % 2:
        raise LayoutError(f"an odd number of groups with an odd count: {', '.join(singles)}")

    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def radius(cell):
        dy = (cell[0] - (rows - 1) / 2) * pitch[1]
        dx = (cell[1] - (columns - 1) / 2) * pitch[0]
        return math.hypot(dx, dy), cell

    cells = sorted(((r, c) for r in range(rows) for c in range(columns)), key=radius)
    pairs, seen = [], set()
    for cell in cells:
        if cell not in seen:
            pairs.append((cell, mirror(cell)))
            seen |= {cell, mirror(cell)}
    left = {g: list(us) for g, us in groups.items()}
    placed = {}
    k = 0
    for first, second in zip(singles[::2], singles[1::2]):
        a, b = pairs[k]
        placed[a], placed[b] = left[first].pop(), left[second].pop()
        k += 1
    share = {g: len(us) // 2 for g, us in left.items()}
    total = sum(share.values())
    dealt = {g: 0 for g in share}
    for step, (a, b) in enumerate(pairs[k:], start=1):
        group = max((g for g in share if dealt[g] < share[g]),
                    key=lambda g: (share[g] * step / total - dealt[g], -share[g], g))
        placed[a], placed[b] = left[group].pop(), left[group].pop()
        dealt[group] += 1
    return placed, rows


def centroid_error(placed, rows, columns=COLUMNS):
    """Largest distance, in cells, of any group's centroid from the array's centre."""
    sums = {}
    for (r, c), u in placed.items():
        s = sums.setdefault(u.nets[0], [0.0, 0.0, 0])
        s[0] += r
        s[1] += c
        s[2] += 1
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    return max(math.hypot(sr / n - centre[0], sc / n - centre[1]) for sr, sc, n in sums.values())


# ---- drawing helpers ----

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y, lone=True):
    """Via from Metal<level> to Metal<level+1>, with its two pads (square where both join a line)."""
    h = VIA_SIZE / 2
    pw, ph = VIA_PAD_W / 2, (VIA_PAD_H if lone else VIA_PAD_W) / 2
    rect(cell, VIA[level], x - h, y - h, x + h, y + h)
    rect(cell, METAL[level], x - pw, y - ph, x + pw, y + ph)
    rect(cell, METAL[level + 1], x - pw, y - ph, x + pw, y + ph)


def draw_unit(top, kit, unit, y_base, flip, tap_y):
    """Places one device with its gate contact. y_base is the active edge on the tie side; the gate
    and the straps face away from the tie strip, whose Metal1 centre is tap_y. Grounded source and
    drain columns run straight to the strip on Metal1; a dummy's gate joins its drain there too.
    Returns [(net, x, y)] of the terminals that need a strap."""
    sign = -1 if flip else 1
    cell = kit.cell("nmosHV", w=f"{unit.w}u", l=f"{unit.l}u", ng=1)
    top.add(gdstk.Reference(cell, (unit.x, y_base), x_reflection=flip))
    edge = y_base + sign * unit.w
    yg = edge + sign * GATE_REACH
    source_col, drain_col = unit.x + 0.15, unit.x + unit.l + 0.53
    xs, xd = source_col - 0.2, drain_col + 0.2
    xg = unit.x + 0.34 + unit.l / 2

    # gate: poly out to a contact with its Metal1 pad
    rect(top, GATPOLY, unit.x + 0.34, edge, unit.x + 0.34 + unit.l, yg)
    p = POLY_PAD / 2
    rect(top, GATPOLY, xg - p, yg - p, xg + p, yg + p)
    c = CONT_SIZE / 2
    rect(top, CONT, xg - c, yg - c, xg + c, yg + c)
    rect(top, METAL[1], xg - 0.155, yg - 0.155, xg + 0.155, yg + 0.155)

    d, g, s = unit.nets[:3]
    straps = []
    for net, col, xv in ((s, source_col, xs), (d, drain_col, xd)):
        if net == "gnd":
            t = TIE_WIRE / 2
            reach = yg if unit.dummy and col == drain_col else y_base + sign * unit.w / 2
            rect(top, METAL[1], col - t, tap_y, col + t, reach)
        else:
            rect(top, METAL[1], col - 0.08, edge - sign * 0.3, col + 0.08, edge + sign * 0.35)
            rect(top, METAL[1], min(col, xv) - 0.145, edge + sign * 0.2, max(col, xv) + 0.145,
                 edge + sign * 0.49)
            straps.append((net, xv, edge + sign * 0.345))
    if unit.dummy:
        rect(top, METAL[1], xg, yg - 0.1, drain_col + TIE_WIRE / 2, yg + 0.1)
    elif g == "gnd":
        raise LayoutError(f"{unit.name}: only dummies have a grounded gate")
    else:
        straps.append((g, xg, yg))
    return straps


def tap_strip(top, kit, x0, x1, y):
    """A substrate tie strip (the kit's ptap1) from x0 to x1, its lower edge at y."""
    cell = kit.cell("ptap1", w=f"{round(x1 - x0, 2)}u", l=f"{TAP_HEIGHT}u")
    top.add(gdstk.Reference(cell, (x0, y)))
    return y + TAP_HEIGHT / 2


# ---- the block ----

def build(netlist_path, out_gds, out_png=None):
    ports, devices = read_subckt(netlist_path)
    units, dummies, switches, resistor, cap = classify(devices)
    placed, rows = assign(units)
    pairs = rows // 2

    # one pair of switches (same source) a pair of rows, the widest group first
    by_source = {}
    for s in switches:
        by_source.setdefault(s.nets[2], []).append(s)
    groups = sorted(by_source.items(), key=lambda kv: (-sum(u.nets[0] == kv[0] for u in units), kv[0]))
    if len(groups) != pairs or any(len(ss) != 2 for _, ss in groups):
        raise LayoutError(f"{len(groups)} switch pairs for {pairs} pairs of rows")

    # dummies: both ends of every row, and a row above and below
    ring = 2 * rows + 2 * (COLUMNS + 2)
    if len(dummies) != ring:
        raise LayoutError(f"the schematic has {len(dummies)} dummies, the ring needs {ring}")
    spare = iter(dummies)

    library = gdstk.Library("dolma", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("dolma_dac")
    library.add(top)

    pitch = dummies[0].width + UNIT_GAP
    row_end = (COLUMNS + 2) * pitch - UNIT_GAP
    x_switch = row_end + SWITCH_GAP
    switch_width = max(s.width for s in switches)

    # tracks a pair's channel needs; every channel is as tall as the fullest, so the rows stay
    # mirrored through the centre
    channel_nets = []
    for p in range(pairs):
        nets = set()
        for r in (2 * p, 2 * p + 1):
            for c in range(COLUMNS):
                u = placed[(r, c)]
                nets |= {u.nets[0], u.nets[1]}
        for s in groups[p][1]:
            nets |= {s.nets[0], s.nets[1], s.nets[2]}
        channel_nets.append(sorted(nets))
    tracks_per_channel = max(len(n) for n in channel_nets)
    w_unit = dummies[0].w
    w_max = max([w_unit] + [s.w for s in switches])

    # spines: nets on more than one track; the rest end in a pin at the right edge
    rc_nets = sorted({resistor.nets[0], resistor.nets[1], cap.nets[0], cap.nets[1]})
    count = {}
    for net in [n for nets in channel_nets for n in nets] + rc_nets:
        count[net] = count.get(net, 0) + 1
    spine_nets = ["gnd"] + sorted(n for n, k in count.items() if k > 1 and n != "gnd")
    x_spines = x_switch + switch_width + SPINE_GAP
    spine_x = {net: x_spines + k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    x_edge = x_spines + (len(spine_nets) - 1) * SPINE_PITCH + EDGE_GAP

    straps = []      # (net, x, y, strap metal, level it starts on, channel)
    track_y = []     # (net, y, channel)
    taps = []        # Metal1 centre of every tie strip
    tgo = []         # thick-oxide areas, one a row

    def tie(y):
        """A tie strip from the array's left end under the switches to the gnd spine."""
        taps.append(tap_strip(top, kit, -1.5, spine_x["gnd"] + 0.6, y))
        for level in (1, 2, 3):
            via(top, level, spine_x["gnd"], taps[-1])
        return taps[-1]

    def row(cells_x, y_base, flip, tap_y):
        """Draws one row; cells_x is [(unit, x)]. Returns the row's straps."""
        out = []
        for u, x in cells_x:
            u.x = x
            out += draw_unit(top, kit, u, y_base, flip, tap_y)
        sign = -1 if flip else 1
        reach = max(u.w for u, _ in cells_x) + GATE_REACH + POLY_PAD / 2
        x1 = max(x + u.width for u, x in cells_x)
        tgo.append((cells_x[0][1] - TGO_MARGIN, y_base - sign * TGO_MARGIN, x1 + TGO_MARGIN,
                    y_base + sign * (reach + TGO_MARGIN)))
        return out

    def dummy_row(y_base, flip, tap_y):
        row([(next(spare), k * pitch) for k in range(COLUMNS + 2)], y_base, flip, tap_y)

    def unit_row(r, switch):
        return ([(next(spare), 0.0)] + [(placed[(r, c)], (c + 1) * pitch) for c in range(COLUMNS)]
                + [(next(spare), (COLUMNS + 1) * pitch), (switch, x_switch)])

    # bottom dummy row, gates facing down, under the first tie strip
    tie(w_unit + TAP_SPACE)
    dummy_row(w_unit, True, taps[-1])
    bottom_gates = -GATE_REACH

    # pairs of rows facing their channel
    y = taps[-1] + TAP_HEIGHT / 2 + TAP_SPACE
    for p in range(pairs):
        sw_lower, sw_upper = groups[p][1]
        straps += [(n, x, yy, 2, 1, p) for n, x, yy in row(unit_row(2 * p, sw_lower), y, False,
                                                              taps[-1])]
        first = y + w_max + GATE_REACH + CHANNEL_GAP
        for k, net in enumerate(channel_nets[p]):
            track_y.append((net, first + k * TRACK_PITCH, p))
        last = first + (tracks_per_channel - 1) * TRACK_PITCH
        y_upper = last + CHANNEL_GAP + GATE_REACH + w_max    # active edge on the tie side
        tie(y_upper + TAP_SPACE)
        straps += [(n, x, yy, 4, 1, p) for n, x, yy in row(unit_row(2 * p + 1, sw_upper), y_upper,
                                                            True, taps[-1])]
        y = taps[-1] + TAP_HEIGHT / 2 + TAP_SPACE

    # top dummy row, gates facing up
    dummy_row(y, False, taps[-1])
    if next(spare, None) is not None:
        raise LayoutError("dummies left over")
    for x0, y0, x1, y1 in tgo:
        rect(top, TGO, x0, y0, x1, y1)

    # filter resistor and capacitor right of the spines; their channel runs under the array
    rc_first = bottom_gates - CHANNEL_GAP - POLY_PAD
    for k, net in enumerate(rc_nets):
        track_y.append((net, rc_first - k * TRACK_PITCH, "rc"))
    rc_base = rc_first + 1.5

    # resistor with both ends facing down to the channel (odd bends only)
    bends = int(resistor.params.get("b", 0))
    if bends % 2 == 0:
        raise LayoutError(f"{resistor.name}: an even number of bends puts its ends on opposite sides")
    if resistor.nets[2] != "gnd":
        raise LayoutError(f"{resistor.name}: its body must be the substrate (gnd)")
    rw, rl = si(resistor.params["w"]) * 1e6, si(resistor.params["l"]) * 1e6
    rcell = kit.cell("rppd", w=f"{rw}u", l=f"{rl}u", b=bends)
    (rx0, _), (rx1, _) = rcell.bounding_box()
    x_res = x_edge + RC_GAP - rx0
    top.add(gdstk.Reference(rcell, (x_res, rc_base)))
    for net, xt in ((resistor.nets[0], x_res + 0.25), (resistor.nets[1], x_res + rx1 - 0.45)):
        straps.append((net, xt, rc_base - 0.305, 2, 1, "rc"))

    # capacitor: bottom plate by a via on its lower margin, top plate (first net) over TopMetal1
    # to a landing right of it
    cw, cl = si(cap.params["w"]) * 1e6, si(cap.params["l"]) * 1e6
    ccell = kit.cell("cmim", w=f"{cw}u", l=f"{cl}u")
    x_cap = x_res + rx1 + RC_GAP + 0.6
    top.add(gdstk.Reference(ccell, (x_cap, rc_base)))
    plus, minus = cap.nets[:2]
    xb, yb = x_cap + 1.0, rc_base - 0.3
    via(top, 4, xb, yb)
    straps.append((minus, xb, yb, 4, 4, "rc"))
    x_land = x_cap + cw + 3.0
    ym = rc_base + cl / 2
    rect(top, TOPMETAL1, x_cap + cw - 1.0, ym - TM1_WIDTH / 2, x_land + 1.0, ym + TM1_WIDTH / 2)
    rect(top, TOPVIA1, x_land - 0.21, ym - 0.21, x_land + 0.21, ym + 0.21)
    rect(top, METAL[5], x_land - 0.8, ym - 0.8, x_land + 0.8, ym + 0.8)
    via(top, 4, x_land, ym)
    straps.append((plus, x_land, ym, 4, 4, "rc"))

    # straps: Metal2 or Metal4 from a terminal (with vias up from the level it starts on) to its
    # net's track in the channel it faces
    span = {}
    tracks_of = {(net, channel): yt for net, yt, channel in track_y}
    for net, xs, ys, metal, start, channel in straps:
        yt = tracks_of.get((net, channel))
        if yt is None:
            raise LayoutError(f"no track of {net} in channel {channel}")
        rect(top, METAL[metal], xs - STRAP / 2, min(ys, yt), xs + STRAP / 2, max(ys, yt))
        for below in range(start, metal):
            via(top, below, xs, ys)
        via(top, metal if metal == 2 else metal - 1, xs, yt, lone=False)
        lo, hi = span.get((net, yt), (xs, xs))
        span[(net, yt)] = (min(lo, xs), max(hi, xs))

    # tracks out to their spine, or to the right edge for a port on one track
    missing = [p for p in ports if p not in {net for net, _, _ in track_y}]
    if missing:
        raise LayoutError(f"ports with nothing to connect: {', '.join(missing)}")
    spine_span = {}
    for (net, yt), (lo, hi) in span.items():
        x0, x1 = lo - 0.5, hi + 0.5
        if net in spine_x:
            x = spine_x[net]
            via(top, 3, x, yt, lone=False)
            x0, x1 = min(x0, x - 0.5), max(x1, x + 0.5)
            a, b = spine_span.get(net, (yt, yt))
            spine_span[net] = (min(a, yt), max(b, yt))
        elif net in ports:
            x1 = x_edge
            rect(top, PIN[3], x_edge - 0.4, yt - STRAP / 2, x_edge, yt + STRAP / 2)
            top.add(gdstk.Label(net, (x_edge - 0.2, yt), layer=LABEL[3][0], texttype=LABEL[3][1]))
        rect(top, METAL[3], x0, yt - STRAP / 2, x1, yt + STRAP / 2)
    a, b = spine_span.get("gnd", (taps[0], taps[0]))
    spine_span["gnd"] = (min(a, min(taps)), max(b, max(taps)))
    for net, (a, b) in spine_span.items():
        x = spine_x[net]
        rect(top, METAL[4], x - STRAP / 2, a - 0.3, x + STRAP / 2, b + 0.3)
        if net in ports:
            rect(top, PIN[4], x - STRAP / 2, b - 0.1, x + STRAP / 2, b + 0.3)
            top.add(gdstk.Label(net, (x, b + 0.1), layer=LABEL[4][0], texttype=LABEL[4][1]))

    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_gds))
    figures = rule_figures(top)
    if out_png:
        plot(top, out_png)
    (x0, y0), (x1, y1) = top.bounding_box()
    return figures, (x0, y0, x1, y1), placed, rows


# ---- the two rules we measure ourselves ----

def polygons(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def _segments(polys):
    starts, ends = [], []
    for p in polys:
        q = np.asarray(p.points)
        starts.append(q)
        ends.append(np.roll(q, -1, axis=0))
    return np.concatenate(starts), np.concatenate(ends)


def distance(points, polys):
    """Distance of each point to the nearest of the polygons (0 inside one)."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    if not polys:
        return np.full(len(points), math.inf)
    a, b = _segments(polys)
    d = b - a
    best = np.full(len(points), math.inf)
    for start in range(0, len(points), 2048):
        pts = points[start:start + 2048]
        rel = pts[:, None, :] - a[None, :, :]
        t = np.clip((rel * d[None]).sum(2) / np.maximum((d * d).sum(1), 1e-18)[None], 0, 1)
        near = a[None] + t[..., None] * d[None]
        best[start:start + 2048] = np.hypot(*(near - pts[:, None, :]).transpose(2, 0, 1)).min(1)
    inside = np.zeros(len(points), dtype=bool)
    for p in polys:
        inside |= np.asarray(gdstk.inside(points, p), dtype=bool)
    best[inside] = 0.0
    return best


def tie_reach(flat):
    """Largest distance from any point of an N+ area outside the wells to a substrate tie (LU.b),
    sampled on a SAMPLE grid and at every vertex."""
    activ = gdstk.boolean(polygons(flat, ACTIV), [], "or")
    nwell = gdstk.boolean(polygons(flat, NWELL), [], "or")
    psd = gdstk.boolean(polygons(flat, PSD), [], "or")
    nplus = gdstk.boolean(gdstk.boolean(activ, nwell, "not"), psd, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not nplus:
        return 0.0
    if not ties:
        raise LayoutError("N+ areas and no substrate tie")
    worst = 0.0
    for poly in nplus:
        (x0, y0), (x1, y1) = poly.bounding_box()
        xs = np.arange(x0, x1 + SAMPLE / 2, SAMPLE)
        ys = np.arange(y0, y1 + SAMPLE / 2, SAMPLE)
        grid = np.array([(x, y) for x in xs for y in ys])
        grid = grid[np.asarray(gdstk.inside(grid, poly), dtype=bool)] if len(grid) else grid
        pts = np.concatenate([np.asarray(poly.points), grid]) if len(grid) else np.asarray(poly.points)
        worst = max(worst, float(distance(pts, ties).max()))
    return worst


def _opened(poly, width):
    """The parts of a polygon wider than width (a morphological opening)."""
    e = width / 2 + 1e-4
    shrunk = gdstk.offset(poly, -e, join="miter")
    return gdstk.offset(shrunk, e, join="miter") if shrunk else []


def wide_spaces(merged, classes):
    """For each class (wider than, run above, space) the smallest space between a line of that
    class and any other shape within NEAR, as [(space found, space needed)], inf when none."""
    out = []
    for width, run, need in classes:
        best = math.inf
        for poly in merged:
            for piece in _opened(poly, width):
                (px0, py0), (px1, py1) = piece.bounding_box()
                if max(px1 - px0, py1 - py0) <= run:
                    continue
                for other in merged:
                    if other is poly:
                        continue
                    (ox0, oy0), (ox1, oy1) = other.bounding_box()
                    if (ox0 > px1 + NEAR or ox1 < px0 - NEAR or oy0 > py1 + NEAR or oy1 < py0 - NEAR):
                        continue
                    best = min(best, float(distance(other.points, [piece]).min()),
                               float(distance(piece.points, [other]).min()))
        out.append((best, need))
    return out


def rule_figures(top):
    """LU.b reach, and per metal level the space beside its wide lines against what is needed."""
    flat = top.copy("flat")
    flat.flatten()
    reach = tie_reach(flat)
    spaces = {}
    for level, classes in WIDE.items():
        merged = gdstk.boolean(polygons(flat, LEVEL_LAYER[level]), [], "or")
        spaces[level] = wide_spaces(merged, classes)
    return reach, spaces


def failures(reach, spaces):
    out = []
    if reach > SUBSTRATE_TIE_REACH:
        out.append(f"an N+ area lies {reach:.2f} um from a substrate tie (LU.b: {SUBSTRATE_TIE_REACH:g})")
    for level, found in spaces.items():
        for space, need in found:
            if space < need - 1e-6:
                out.append(f"metal {level}: {space:.3f} um beside a wide line, {need:g} needed")
    return out


def plot(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    flat = top.copy("plot")
    flat.flatten()
    fig, ax = plt.subplots(figsize=(7, 5.5), dpi=100)
    for layer, colour in ((ACTIV, "#5aa05a"), (GATPOLY, "#c03030"), (METAL[1], "#4060c0"),
                          (METAL[2], "#a050c0"), (METAL[3], "#d09020"), (METAL[4], "#20a0a0"),
                          (METAL[5], "#808080"), (TOPMETAL1, "#303030"), (POLYRES, "#e060e0")):
        polys = [p.points for p in polygons(flat, layer)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none", alpha=0.55))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("dolma_dac as drawn by scripts/layout_dac.py")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "spice/dolma_dac.spice"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/dolma_dac.gds"))
    parser.add_argument("--png", default=None)
    args = parser.parse_args(argv)
    try:
        (reach, spaces), box, placed, rows = build(args.netlist, args.gds, args.png)
    except LayoutError as e:
        print(f"layout_dac: {e}", file=sys.stderr)
        return 1
    x0, y0, x1, y1 = box
    print(f"dolma_dac: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2; "
          f"{len(placed)} units on {rows} rows, centroids within {centroid_error(placed, rows):.3f} cells")
    print(f"substrate_tie_reach_um = {reach:.3f}   (LU.b: at most {SUBSTRATE_TIE_REACH:g})")
    for level, found in spaces.items():
        name = "topmetal2" if level == "top2" else f"metal{level}"
        for (space, need), (width, run, _) in zip(found, WIDE[level]):
            shown = f"none within {NEAR:g}" if math.isinf(space) else f"{space:.3f}"
            print(f"{name}_wide_space_um = {shown}   (wider than {width:g}, run above {run:g}: "
                  f"at least {need:g})")
    bad = failures(reach, spaces)
    for line in bad:
        print(f"layout_dac: {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
