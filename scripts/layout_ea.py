#!/usr/bin/env python3
"""Draws dolma_ea from spice/dolma_ea.spice: build/gds/dolma_ea.gds and doc/plots/dolma_ea_layout.png.

Every MOS finger is a unit from the kit's PCells, made through the klayout module one at a time and
placed with gdstk. NMOS units stand in one row, PMOS units in a row above it (one n-well island for
each body net), the capacitors to the right. Between the rows runs a channel with one Metal3 track
a net; each terminal reaches its track by a straight strap, Metal2 from below and Metal4 from above.
The input pair and the top current sources are interleaved and the multiplier's sense diode sits
in the middle of its ten copies, each group with a dummy at both ends.
"""
import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dolma import netlist  # noqa: E402

# layers (layer, datatype) of SG13G2
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# drawing rules we keep to (um); the kit's deck is the check
VIA_SIZE = 0.19
VIA_PAD_W = 0.31        # metal around a via; a lone pad is 0.52 tall for the minimum area
VIA_PAD_H = 0.52
STRAP = 0.2             # Metal2 and Metal4 straps, Metal3 tracks
TRACK_PITCH = 0.6
UNIT_GAP = 1.0          # active to active between units in a row
GATE_REACH = 1.0        # poly from the active edge to the gate contact's centre
CONT_SIZE = 0.16
POLY_PAD = 0.36
TAP_HEIGHT = {"p": 0.78, "n": 1.0}   # an ntap1 narrower than 1 um breaks NBL.a
TAP_SPACE = 1.2         # tap strip to the nearest active of the row
ISLAND_GAP = 6.0        # n-well islands of different bodies: NW.b1, NBL.c and NBL.d
CAP_GAP = 6.0
TM1_WIDTH = 2.0
SUBSTRATE_TIE_REACH = 20.0   # LU.b
MAX_NMOS_FINGER = 15.0
MIM_MAX_AREA = 5625.0
WIDE_M1, WIDE_MX = 0.3, 0.39
NEAR = 5.0              # neighbours of a wide line looked at within this distance

MATCHED = [
    # (units of the first, units of the second, pattern): the input pair in ABBA order, the top
    # current sources interdigitated, the sense diode between its copies
    ("pair", ["XM1"], ["XM2"], "abba"),
    ("sources", ["XMP1"], ["XMP2"], "abab"),
    ("mirror", ["XMSA"], [r"XKA\d+"], "centre"),
]


class LayoutError(RuntimeError):
    pass


# ---- netlist ----

def si(value):
    try:
        return netlist.number(value)
    except netlist.NetlistError as e:
        raise LayoutError(str(e)) from None


def read_subckt(path, name="dolma_ea"):
    """Ports and devices of one subcircuit: (ports, [(name, nets, model, params)])."""
    try:
        cell = netlist.subckt(netlist.read_file(path), name)
    except netlist.NetlistError as e:
        raise LayoutError(f"{path}: {e}") from None
    return cell.ports, [d for d in cell.devices if d.name[0] in "Xx"]


# ---- kit cells through klayout, one at a time ----

class Kit:
    def __init__(self, library):
        base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
        import klayout.db as kdb
        sys.modules.setdefault("pya", kdb)
        # The kit's PCell library writes and removes fixed names under the temporary folder as it
        # loads, so two layouts drawn at once (planted faults run side by side) delete each other's
        # files. Each run gets a folder of its own while the library loads; the process's own
        # temporary folder comes back afterwards, since this one goes with the Kit.
        self.tmp = tempfile.TemporaryDirectory()
        before, tempfile.tempdir = tempfile.tempdir, self.tmp.name
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = before
        self.kdb = kdb
        self.library = library
        self.cells = {}

    def cell(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        layout = self.kdb.Layout()
        layout.dbu = 0.001
        made = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        if made is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        name = f"{pcell}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        flat = layout.create_cell(name)
        flat.copy_tree(made)
        path = Path(self.tmp.name) / f"{name}.gds"
        flat.write(str(path))
        read = gdstk.read_gds(str(path))
        cell = next(c for c in read.cells if c.name == name)
        cell.flatten()
        for ref in list(cell.references):
            cell.remove(ref)
        self.library.add(cell)
        self.cells[key] = cell
        return cell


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


class Unit:
    """One MOS finger placed in a row: its terminals' x and the y where their straps start."""

    def __init__(self, device, finger, kind, w, l, nets, body):
        self.device, self.finger, self.kind = device, finger, kind
        self.w, self.l, self.nets, self.body = w, l, nets, body
        self.width = l + 0.68
        self.x = None

    def terminals(self):
        # drain column on the right, source on the left (the PCell's order), gate in the middle
        d, g, s = self.nets[:3]
        return [(s, self.x + 0.15 - 0.2), (g, self.x + 0.34 + self.l / 2),
                (d, self.x + self.l + 0.53 + 0.2)]


def split_units(devices, kinds):
    units = {}
    for name, nets, model, params in devices:
        if model not in kinds:
            continue
        # NMOS fingers no wider than the tie strip's reach allows; LVS merges them again
        ng = int(params.get("ng", 1))
        total = round(si(params["w"]) * 1e9)          # nm
        if kinds[model] == "n":
            ng = max(ng, math.ceil(total / 1e3 / MAX_NMOS_FINGER))
            while total % (10 * ng):                    # fingers on the 10 nm grid
                ng += 1
        w = total / ng / 1e3
        l = si(params["l"]) * 1e6
        units[name] = [Unit(name, k, kinds[model], round(w, 3), round(l, 3), nets, nets[3])
                       for k in range(ng)]
    return units


def dummy(kind, like, rail):
    return Unit("dummy", 0, kind, like.w, like.l, [rail, rail, rail, rail], rail)


def order_row(units, kind, rail):
    """Units of one row in placing order: matched groups first, then the rest in netlist order."""
    placed, row = set(), []
    for _, first, second, pattern in MATCHED:
        a = [u for n, us in units.items() if any(re.fullmatch(p, n) for p in first) for u in us]
        b = [u for n, us in units.items() if any(re.fullmatch(p, n) for p in second) for u in us]
        if not a or not b or a[0].kind != kind:
            continue
        if pattern == "abba":
            seq, ia, ib = [], iter(a), iter(b)
            for k in range(len(a) + len(b)):
                seq.append(next(ia) if k % 4 in (0, 3) else next(ib))
        elif pattern == "abab":
            seq = [u for pair in zip(a, b) for u in pair]
        else:
            half = len(b) // 2
            seq = b[:half] + a + b[half:]
        if len(seq) != len(a) + len(b):
            raise LayoutError(f"matched group {first} {second} does not interleave")
        row += [dummy(kind, seq[0], rail)] + seq + [dummy(kind, seq[-1], rail)]
        placed |= {u.device for u in seq}
    for name, us in units.items():
        if name not in placed and us[0].kind == kind:
            row += us
    return row


def draw_unit(top, kit, unit, y_base, flip):
    """Places one finger with its gate contact; returns [(net, x, y_start)] for the straps."""
    model = "nmosHV" if unit.kind == "n" else "pmosHV"
    cell = kit.cell(model, w=f"{unit.w}u", l=f"{unit.l}u", ng=1)
    sign = -1 if flip else 1
    top.add(gdstk.Reference(cell, (unit.x, y_base), x_reflection=flip))
    edge = y_base + sign * unit.w
    xs, xg, xd = (x for _, x in unit.terminals())
    # source and drain: Metal1 from the column's end out to the via
    for col, xv in ((unit.x + 0.15, xs), (unit.x + unit.l + 0.53, xd)):
        rect(top, METAL[1], col - 0.08, edge - sign * 0.3, col + 0.08, edge + sign * 0.35)
        rect(top, METAL[1], min(col, xv) - 0.145, edge + sign * 0.2, max(col, xv) + 0.145,
             edge + sign * 0.49)
    # gate: poly up to a contact, Metal1 pad
    yg = edge + sign * GATE_REACH
    gx0, gx1 = unit.x + 0.34, unit.x + 0.34 + unit.l
    rect(top, GATPOLY, gx0, edge, gx1, yg)
    p = POLY_PAD / 2
    rect(top, GATPOLY, xg - p, yg - p, xg + p, yg + p)
    c = CONT_SIZE / 2
    rect(top, CONT, xg - c, yg - c, xg + c, yg + c)
    rect(top, METAL[1], xg - 0.155, yg - 0.155, xg + 0.155, yg + 0.155)
    d, g, s = unit.nets[:3]
    return [(s, xs, edge + sign * 0.345), (g, xg, yg), (d, xd, edge + sign * 0.345)]


def tap_strip(top, kit, kind, x0, x1, y):
    """A kit tap cell from x0 to x1 at height y."""
    pcell = "ptap1" if kind == "p" else "ntap1"
    length = x1 - x0
    cell = kit.cell(pcell, w=f"{round(length, 2)}u", l=f"{TAP_HEIGHT[kind]}u")
    top.add(gdstk.Reference(cell, (x0, y)))


def build(netlist, out_gds, out_png=None):
    ports, devices = read_subckt(netlist)
    library = gdstk.Library("dolma", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("dolma_ea")
    library.add(top)

    units = split_units(devices, {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"})
    caps = [(n, nets, si(p["w"]) * 1e6, si(p["l"]) * 1e6)
            for n, nets, model, p in devices if model == "cap_cmim"]
    resistors = [(n, nets, model, p) for n, nets, model, p in devices if model in ("rhigh", "rppd")]
    large = [n for n, _, w, l in caps if w * l > MIM_MAX_AREA]
    if large:
        raise LayoutError(f"{', '.join(large)}: a MIM device above {MIM_MAX_AREA:g} um2 (MIM.g); "
                          "split it in the schematic")
    others = [n for n, _, model, _ in devices if model not in ("sg13_hv_nmos", "sg13_hv_pmos",
                                                                  "cap_cmim", "rhigh", "rppd")]
    if others:
        raise LayoutError(f"no drawing for {', '.join(others)}")

    straps = []          # (net, x, y_start, strap level, level it starts on)

    # NMOS row, bottom-aligned at y = 0, substrate tie strip beneath
    nrow = order_row(units, "n", "gnd")
    x = 0.0
    for u in nrow:
        u.x = x
        x += u.width + UNIT_GAP
    n_end = x - UNIT_GAP
    n_height = max(u.w for u in nrow)
    for u in nrow:
        straps += [(net, xx, yy, 2, 1) for net, xx, yy in draw_unit(top, kit, u, 0.0, False)]
    rect(top, TGO, -0.62, -0.62, n_end + 0.62, n_height + GATE_REACH + 0.62)
    tap_y = -TAP_SPACE - TAP_HEIGHT["p"]
    tap_strip(top, kit, "p", -1.5, n_end + 1.0, tap_y)
    straps.append(("gnd", -1.1, tap_y + TAP_HEIGHT["p"] / 2, 2, 1))

    # resistors right of the NMOS row, flipped so that both ends face the channel (odd bends only)
    x = n_end + 3.0
    res_top = n_height + GATE_REACH + 1.0
    for name, (end_a, end_b, body), model, params in resistors:
        bends = int(params.get("b", 0))
        if bends % 2 == 0:
            raise LayoutError(f"{name}: an even number of bends puts its ends on opposite sides")
        if body != "gnd":
            raise LayoutError(f"{name}: its body must be the substrate (gnd)")
        w, l = si(params["w"]) * 1e6, si(params["l"]) * 1e6
        cell = kit.cell(model, w=f"{w}u", l=f"{l}u", b=bends)
        top.add(gdstk.Reference(cell, (x, res_top), x_reflection=True))
        (cx0, _), (cx1, _) = cell.bounding_box()
        for net, xt in ((end_a, x + 0.25), (end_b, x + cx1 - 0.25 - 0.2)):
            straps.append((net, xt, res_top + 0.305, 2, 1))
        x += cx1 - cx0 + 3.0
    n_end = max(n_end, x - 3.0)

    # channel above the NMOS row: one Metal3 track a net
    nets = sorted({s[0] for s in straps} | {n for u in units.values() for n in u[0].nets}
                  | {n for _, ns, _, _ in caps for n in ns} | set(ports))
    channel_y0 = n_height + GATE_REACH + 3.0
    track_y = {net: channel_y0 + k * TRACK_PITCH for k, net in enumerate(nets)}
    channel_y1 = channel_y0 + len(nets) * TRACK_PITCH

    # PMOS row above the channel, flipped so its terminals face down; one n-well a body net
    prow = order_row(units, "p", "vbat")
    bodies = []
    for u in prow:
        if u.body not in bodies:
            bodies.append(u.body)
    x = 0.0
    p_height = max(u.w for u in prow)
    p_base = channel_y1 + GATE_REACH + 4.5 + p_height
    wells = []
    for body in bodies:
        start = x
        for u in (u for u in prow if u.body == body):
            u.x = x
            x += u.width + UNIT_GAP
            straps += [(net, xx, yy, 4, 1) for net, xx, yy in draw_unit(top, kit, u, p_base, True)]
        end = x - UNIT_GAP
        # n-well ties above and below the row, so every P+ area lies within LU.a's 20 um
        ty = p_base + TAP_SPACE
        tap_strip(top, kit, "n", start - 1.5, end, ty)
        by = p_base - p_height - GATE_REACH - 1.0 - TAP_HEIGHT["n"]
        tap_strip(top, kit, "n", start - 1.5, end, by)
        straps.append((body, start - 1.1, by + TAP_HEIGHT["n"] / 2, 4, 1))
        low = by - 0.62
        rect(top, NWELL, start - 2.2, low, end + 0.62, ty + TAP_HEIGHT["n"] + 0.62)
        rect(top, TGO, start - 2.2, low, end + 0.62, p_base + 0.62)
        rect(top, PSD, start - 0.3, p_base - p_height - 0.4, end + 0.3, p_base + 0.4)
        straps.append((body, start - 1.1, ty + TAP_HEIGHT["n"] / 2, 4, 1))
        wells.append((start, end))
        x = end + ISLAND_GAP
    rows_end = max(n_end, x - ISLAND_GAP)

    # capacitors to the right: top plate (first net) up on TopMetal1, bottom plate on Metal5
    x = rows_end + CAP_GAP
    for name, (plus, minus), w, l in caps:
        cell = kit.cell("cmim", w=f"{w}u", l=f"{l}u")
        y0 = channel_y1 + 4.0
        top.add(gdstk.Reference(cell, (x, y0)))
        # bottom plate: via stack Metal5 down to Metal4 at its lower edge
        xb = x + 1.0
        yb = y0 - 0.3
        via(top, 4, xb, yb)
        straps.append((minus, xb, yb, 4, 4))
        # top plate: TopMetal1 out to the right, TopVia1 to a Metal5 island, down to Metal4
        xt = x + w + 3.0
        rect(top, TOPMETAL1, x + w - 1.0, y0 + l / 2 - TM1_WIDTH / 2, xt + 1.0,
             y0 + l / 2 + TM1_WIDTH / 2)
        rect(top, TOPVIA1, xt - 0.21, y0 + l / 2 - 0.21, xt + 0.21, y0 + l / 2 + 0.21)
        rect(top, METAL[5], xt - 0.8, y0 + l / 2 - 0.8, xt + 0.8, y0 + l / 2 + 0.8)
        via(top, 4, xt, y0 + l / 2)
        straps.append((plus, xt, y0 + l / 2, 4, 4))
        x = xt + CAP_GAP

    # straps and tracks
    span = {}
    for net, xs, ys, level, start in straps:
        yt = track_y[net]
        rect(top, METAL[level], xs - STRAP / 2, min(ys, yt), xs + STRAP / 2, max(ys, yt))
        for below in range(start, level):
            via(top, below, xs, ys)
        via(top, 2 if level == 2 else 3, xs, yt, lone=False)
        lo, hi = span.get(net, (xs, xs))
        span[net] = (min(lo, xs), max(hi, xs))
    for net, (lo, hi) in span.items():
        yt = track_y[net]
        rect(top, METAL[3], lo - 0.5, yt - STRAP / 2, hi + 0.5, yt + STRAP / 2)
    missing = [p for p in ports if p not in span]
    if missing:
        raise LayoutError(f"ports with nothing to connect: {', '.join(missing)}")
    for net in ports:
        lo, _ = span[net]
        yt = track_y[net]
        rect(top, PIN[3], lo - 0.5, yt - STRAP / 2, lo - 0.1, yt + STRAP / 2)
        top.add(gdstk.Label(net, (lo - 0.3, yt), layer=LABEL[3][0], texttype=LABEL[3][1]))

    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_gds))
    figures = rule_figures(top)
    if out_png:
        plot(top, out_png)
    return figures


# ---- the two rules we measure ourselves ----

def polygons(cell, layer):
    return [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def rule_figures(top):
    """LU.b reach from N+ outside wells to a substrate tie, and the space beside wide lines."""
    flat = top.copy("flat")
    flat.flatten()
    activ = gdstk.boolean(polygons(flat, ACTIV), [], "or")
    nwell = gdstk.boolean(polygons(flat, NWELL), [], "or")
    psd = gdstk.boolean(polygons(flat, PSD), [], "or")
    nplus = gdstk.boolean(gdstk.boolean(activ, nwell, "not"), psd, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not ties:
        raise LayoutError("no substrate tie")
    reach = 0.0
    for poly in nplus:
        for corner in poly.points:
            reach = max(reach, _distance_to_polygons(corner, ties))
    spaces = {}
    for level in (1, 2, 3, 4, 5):
        limit = WIDE_M1 if level == 1 else WIDE_MX
        merged = gdstk.boolean(polygons(flat, METAL[level]), [], "or")
        spaces[level] = _wide_space(merged, limit)
    return reach, spaces


def _distance_to_polygons(point, polys):
    for p in polys:
        if p.contain(point):
            return 0.0
    best = math.inf
    for p in polys:
        q = p.points
        r = np.roll(q, -1, axis=0)
        d = r - q
        t = np.clip(((point - q) * d).sum(1) / np.maximum((d * d).sum(1), 1e-12), 0, 1)
        near = q + d * t[:, None]
        best = min(best, float(np.min(np.hypot(*(near - point).T))))
    return best


def _wide_space(merged, limit):
    """Smallest gap between a piece wider than limit and any other piece on the layer."""
    wide = []
    for poly in merged:
        shrunk = gdstk.offset(poly, -limit / 2 - 1e-4)
        if shrunk:
            wide.append(poly)
    best = math.inf
    for w in wide:
        box = w.bounding_box()
        for other in merged:
            if other is w:
                continue
            ob = other.bounding_box()
            if (ob[0][0] > box[1][0] + NEAR or ob[1][0] < box[0][0] - NEAR or
                    ob[0][1] > box[1][1] + NEAR or ob[1][1] < box[0][1] - NEAR):
                continue
            for corner in other.points:
                best = min(best, _distance_to_polygons(corner, [w]))
            for corner in w.points:
                best = min(best, _distance_to_polygons(corner, [other]))
    return best


def plot(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    flat = top.copy("plot")
    flat.flatten()
    fig, ax = plt.subplots(figsize=(9, 5), dpi=110)
    for layer, colour in ((NWELL, "#d8e8d0"), (ACTIV, "#5aa05a"), (GATPOLY, "#c03030"),
                          (METAL[1], "#4060c0"), (METAL[2], "#a050c0"), (METAL[3], "#d09020"),
                          (METAL[4], "#20a0a0"), (METAL[5], "#808080"), (TOPMETAL1, "#303030")):
        polys = [p.points for p in polygons(flat, layer)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none",
                                             alpha=0.55))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("dolma_ea as drawn by scripts/layout_ea.py")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "spice/dolma_ea.spice"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/dolma_ea.gds"))
    parser.add_argument("--png", default=None)
    args = parser.parse_args(argv)
    try:
        reach, spaces = build(args.netlist, args.gds, args.png)
    except LayoutError as e:
        print(f"layout_ea: {e}", file=sys.stderr)
        return 1
    print(f"substrate_tie_reach_um = {reach:.3f}   (LU.b: at most {SUBSTRATE_TIE_REACH:g})")
    for level, space in spaces.items():
        shown = f"none within {NEAR:g}" if math.isinf(space) else f"{space:.3f}"
        print(f"metal{level}_wide_space_um = {shown}")
    if reach > SUBSTRATE_TIE_REACH:
        print("layout_ea: an N+ area lies beyond the substrate-tie reach", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
