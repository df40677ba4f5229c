#!/usr/bin/env python3
"""Draws dolma_pass from its schematic: build/gds/dolma_pass.gds and doc/plots/dolma_pass_layout.png."""
import argparse
import math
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
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 6: (126, 2), 7: (134, 2)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 6: (126, 25), 7: (134, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPVIA2 = (125, 0), (133, 0)
POLYRES = (128, 0)
TOPMETAL1, TOPMETAL2 = 6, 7

# drawing rules we keep to (um); the kit's deck is the check
GRID = 0.005            # every shape on the 5 nm drawing grid; vias centred on it keep their size
VIA_SIZE = 0.19
VIA_PITCH = 0.41        # V1.b 0.22 along a single column of vias
PAD_W, PAD_H = 0.31, 0.52   # a lone via pad: endcap 0.05 and Mn.d's 0.144 um2
COLUMN = 0.29           # Metal1 and Metal2 over a source or drain column, wide enough for Via1
TV1_SIZE, TV2_SIZE = 0.42, 0.90
TV2_PITCH = 1.96        # TV2.b 1.06
TV2_ENCLOSURE = 0.5     # TV2.c and TV2.d
CONT_SIZE = 0.16
GATE_EXT, GATE_BAR = 0.4, 0.4        # poly from the active edge to the gate bar, and the bar
GATE_ZONE = 1.1         # active edge to the bus on the gate side
DRAIN_ZONE = 0.6        # active edge to the bus on the other side
BUS = 2.4               # Metal2 to Metal5 bus under each TopMetal1 strip
STACK_PITCH = 0.5       # Via2 to Via4 arrays in each bus: Vn.b1 0.29 in arrays above 3 x 3
STACK_ROWS = (-0.75, -0.25, 0.25, 0.75)
TV1_PITCH = 0.84        # TV1.b 0.42
TV1_ROWS = (-0.42, 0.42)
SEGMENT_GAP = 1.0       # active to active between the pieces of a row
LANE_GATE = 1.0         # row edge to the centre of the side gate bus
GATE_BUS_W = 0.5
LANE_TAP = 2.2          # row edge to the n-well tie strip
TAP_W = 1.0             # an ntap1 narrower than 1 um breaks NBL.a
WELL_MARGIN = 0.62      # NW.c1, TGO.a
TM1_GAP = 2.4           # TM1.b 1.64
TM2_GAP = 6.0           # TM2.bR: 5 um beside lines wider than 5 um over a run above 50 um
RES_PITCH = 2.0
SENSE_DROP = 5.0        # the vout trunk's sense point below the bottom TopMetal1 strip
RES_GAP = 7.0           # row edge to the first resistor, outside the n-well and its oxide
SUBSTRATE_TIE_REACH = 20.0   # LU.b
NEAR = 6.0              # neighbours of a wide line looked at within this distance

# rows of the pass array from the bottom, fingers each; "sense" is the load-sense device
ROWS = [[39], [18, "sense", 18], [38], [37]]

# wide-line rules we measure: (level, name, wider than, space)
WIDE_RULES = [
    (1, "metal1", 0.3, 0.22),
    (2, "metal2", 0.39, 0.24), (3, "metal3", 0.39, 0.24),
    (4, "metal4", 0.39, 0.24), (5, "metal5", 0.39, 0.24),
    (2, "metal2_10um", 10.0, 0.6), (3, "metal3_10um", 10.0, 0.6),
    (4, "metal4_10um", 10.0, 0.6), (5, "metal5_10um", 10.0, 0.6),
    (7, "topmetal2", 5.0, 5.0),
]

# SG13G2 Process Specification (Rev. 1.2), section 2.15 Maximum Current Densities, for 11 years at
# 105 C (above our 85 C): mA per um of width, or mA for a line of 0.36 um (Metal1) or 0.3 um (Metal2 to 5)
# and narrower, or mA per contact or via
EM_LINE = {1: (0.36, 1.0), 2: (0.6, 2.0), 3: (0.6, 2.0), 4: (0.6, 2.0), 5: (0.6, 2.0),
           6: (None, 15.0), 7: (None, 16.0)}
EM_NARROW = {1: 0.36, 2: 0.3, 3: 0.3, 4: 0.3, 5: 0.3}
EM_VIA = {"contact": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4,
          "topvia1": 1.4, "topvia2": 10.0}
LOAD_MA = 20.0


class LayoutError(RuntimeError):
    pass


# ---- netlist ----

def si(value):
    try:
        return netlist.number(value)
    except netlist.NetlistError as e:
        raise LayoutError(str(e)) from None


def read_cell(path, name="dolma_pass"):
    """Ports and devices of dolma_pass, checked against what the drawing knows how to place."""
    try:
        cell = netlist.subckt(netlist.read_file(path), name)
    except (OSError, netlist.NetlistError) as e:
        raise LayoutError(f"{path}: {e}") from None
    devices = {d.name.upper(): d for d in cell.devices}
    for name in ("XMPASS", "XMSNS", "XS2", "XSDIS"):
        if name not in devices:
            raise LayoutError(f"{path}: no {name}")
    resistors = [d for d in cell.devices if d.model == "rppd"]
    others = [d.name for d in cell.devices
              if d.model not in ("rppd",) and d.name.upper() not in ("XMPASS", "XMSNS", "XS2", "XSDIS")]
    if others:
        raise LayoutError(f"no drawing for {', '.join(others)}")
    return cell.ports, devices, resistors


def divider_order(resistors):
    """The divider's units from vout to gnd, and the shorted dummies (both ends on gnd)."""
    dummies = [r for r in resistors if r.nets[0] == r.nets[1]]
    chain, node, left = [], "vout", [r for r in resistors if r not in dummies]
    while left:
        step = [r for r in left if node in r.nets[:2]]
        if len(step) != 1:
            raise LayoutError(f"the divider does not run as one chain at {node}")
        r = step[0]
        left.remove(r)
        node = r.nets[1] if r.nets[0] == node else r.nets[0]
        chain.append((r, node))
    if node != "gnd":
        raise LayoutError("the divider does not end on gnd")
    sizes = {(r.params["w"], r.params["l"]) for r in resistors}
    if len(sizes) != 1 or len(dummies) != 2:
        raise LayoutError("the divider needs equal units and one dummy at each end")
    return chain, dummies


# ---- drawing helpers ----

def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, level, x, y, pads=True):
    x, y = snap(x), snap(y)
    square(cell, VIA[level], x, y, VIA_SIZE)
    if pads:
        for m in (level, level + 1):
            rect(cell, METAL[m], x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


def stack(cell, x, y, low, high):
    for level in range(low, high):
        via(cell, level, x, y)


def pin(cell, level, net, x0, y0, x1, y1):
    rect(cell, METAL[level], x0, y0, x1, y1)
    rect(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[level][0],
                         texttype=LABEL[level][1]))


def columns(pcell):
    """Centres of a MOS PCell's source and drain columns (its Metal1 strips), left to right."""
    xs = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                 for p in pcell.polygons if (p.layer, p.datatype) == METAL[1]})
    return xs


def gates(pcell):
    """(x0, x1) of a MOS PCell's poly fingers."""
    return sorted((round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                  for p in pcell.polygons if (p.layer, p.datatype) == GATPOLY)


def active_box(pcell):
    boxes = [p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == ACTIV]
    return max(boxes, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


def contacts_in_column(pcell, x):
    return sum(1 for p in pcell.polygons if (p.layer, p.datatype) == CONT
               and abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - x) < 0.1)


# ---- the pass array ----

class Row:
    def __init__(self, index, y0, height):
        self.index, self.y0, self.y1 = index, y0, y0 + height
        self.gate_top = index % 2 == 0      # rows mirror, so neighbours share a bus
        self.columns = []                   # (x, net, y0, y1) of every source or drain column
        self.gates = []                     # (x0, x1, y0, y1) of every poly finger
        self.x0 = self.x1 = None


def build(netlist_path, out_gds, out_png=None):
    ports, devices, resistors = read_cell(netlist_path)
    chain, dummies = divider_order(resistors)
    xpass, xsns, xs2, xsdis = (devices[n] for n in ("XMPASS", "XMSNS", "XS2", "XSDIS"))
    fingers = int(xpass.params.get("ng", 1))
    finger_w = round(si(xpass.params["w"]) * 1e6 / fingers, 3)
    pass_l = round(si(xpass.params["l"]) * 1e6, 3)
    if sum(n for row in ROWS for n in row if n != "sense") != fingers:
        raise LayoutError(f"the rows hold {sum(n for r in ROWS for n in r if n != 'sense')} "
                          f"fingers, XMPASS has {fingers}")
    if xpass.nets[2] != "vbat" or xpass.nets[0] != "vout" or xsns.nets[1:3] != xpass.nets[1:3]:
        raise LayoutError("XMPASS and XMSNS must share gate and source (vbat), XMPASS drain vout")

    library = gdstk.Library("dolma", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("dolma_pass")
    library.add(top)

    # rows, mirrored: vout bus, row 0 (gate above), vbat bus, row 1 (gate below), vout bus, ...
    buses = []          # (net, y0) of each bus, bottom to top
    rows = []
    y = 0.0
    buses.append(["vout", y])
    y += BUS + DRAIN_ZONE
    for k in range(len(ROWS)):
        row = Row(k, y, finger_w)
        rows.append(row)
        y = row.y1 + (GATE_ZONE if row.gate_top else DRAIN_ZONE)
        buses.append(["vbat" if row.gate_top else "vout", y])
        if k < len(ROWS) - 1:
            y += BUS + (GATE_ZONE if row.gate_top else DRAIN_ZONE)
    if buses[-1][0] != "vout":
        raise LayoutError("the array must end on a vout bus")

    em = {}             # strap: (current, its rule's figure, limit, unit)
    finger_ma = LOAD_MA / fingers
    bus_ma = {k: 0.0 for k in range(len(buses))}

    # place the rows, each centred on x = 0
    pass_cells = {n: kit.cell("pmosHV", w=f"{round(n * finger_w, 3)}u", l=f"{pass_l}u", ng=n)
                  for row in ROWS for n in row if n != "sense"}
    sns_w, sns_l = si(xsns.params["w"]) * 1e6, si(xsns.params["l"]) * 1e6
    sense_cell = kit.cell("pmosHV", w=f"{round(sns_w, 3)}u", l=f"{round(sns_l, 3)}u", ng=1)
    sense_at = None
    for row, plan in zip(rows, ROWS):
        widths = []
        for piece in plan:
            cell = sense_cell if piece == "sense" else pass_cells[piece]
            (ax0, _), (ax1, _) = active_box(cell)
            widths.append(ax1 - ax0)
        total = sum(widths) + SEGMENT_GAP * (len(plan) - 1)
        x = snap(-total / 2)
        row.x0, row.x1 = x, x + total
        for piece, width in zip(plan, widths):
            cell = sense_cell if piece == "sense" else pass_cells[piece]
            # the sense device sits against the gate bar, so its poly reaches the same bar
            ys = row.y0 if (piece != "sense" or not row.gate_top) else row.y1 - sns_w
            top.add(gdstk.Reference(cell, (x, ys)))
            cols = columns(cell)
            for k, cx in enumerate(cols):
                if piece == "sense":
                    net = "vbat" if k == 0 else "iadp"
                else:
                    net = "vbat" if k % 2 == 0 else "vout"
                row.columns.append((x + cx, net, ys, ys + (sns_w if piece == "sense" else finger_w)))
            row.gates += [(x + g0, x + g1, ys, ys + (sns_w if piece == "sense" else finger_w))
                          for g0, g1 in gates(cell)]
            if piece == "sense":
                sense_at = (x, ys, cols)
            x += width + SEGMENT_GAP
    xl = min(r.x0 for r in rows)
    xr = max(r.x1 for r in rows)
    bus_x0, bus_x1 = xl - 0.2, xr + 0.2

    # source and drain columns: Metal1 widened for Via1, a Via1 column, Metal2 on to the bus
    cnt_per_col = contacts_in_column(pass_cells[ROWS[0][0]], columns(pass_cells[ROWS[0][0]])[1])
    via1_per_col = 0
    for row in rows:
        below, above = row.index, row.index + 1       # bus indices beside the row
        for cx, net, cy0, cy1 in row.columns:
            rect(top, METAL[1], cx - COLUMN / 2, cy0, cx + COLUMN / 2, cy1)
            n = int((cy1 - cy0 - 0.5 - VIA_SIZE) / VIA_PITCH) + 1
            ystart = (cy0 + cy1) / 2 - (n - 1) * VIA_PITCH / 2
            for i in range(n):
                via(top, 1, cx, ystart + i * VIA_PITCH, pads=False)
            if net == "iadp":
                rect(top, METAL[2], cx - COLUMN / 2, cy0, cx + COLUMN / 2, cy1)
                continue
            via1_per_col = max(via1_per_col, n) if cy1 - cy0 > 5 else via1_per_col
            target = below if buses[below][0] == net else above
            if buses[target][0] != net:
                raise LayoutError(f"row {row.index}: no {net} bus beside it")
            by0 = buses[target][1]
            if target == below:
                rect(top, METAL[2], cx - COLUMN / 2, by0 + BUS / 2, cx + COLUMN / 2, cy1)
            else:
                rect(top, METAL[2], cx - COLUMN / 2, cy0, cx + COLUMN / 2, by0 + BUS / 2)
    # every finger's current leaves its row by one source column and one drain column
    for row, plan in zip(rows, ROWS):
        n = sum(p for p in plan if p != "sense")
        for k in (row.index, row.index + 1):
            bus_ma[k] += n * finger_ma
    col_ma = 2 * finger_ma        # an inner column serves the fingers on both its sides
    if COLUMN > min(EM_NARROW[1], EM_NARROW[2]):
        raise LayoutError("the columns are wider than the narrow-line current rule covers")
    em["contact"] = (col_ma / cnt_per_col, None, EM_VIA["contact"], "mA a contact")
    em["metal1_column"] = (col_ma, COLUMN, EM_LINE[1][0], "mA")
    em["via1_column"] = (col_ma / via1_per_col, None, EM_VIA["via1"], "mA a via")
    em["metal2_column"] = (col_ma, COLUMN, EM_LINE[2][0], "mA")

    # gate bars: poly from every finger to a bar, contacts, Metal1 over it to the side gate buses
    gx_left, gx_right = xl - LANE_GATE, xr + LANE_GATE
    gate_bars = []
    for row in rows:
        sign = 1 if row.gate_top else -1
        edge = row.y1 if row.gate_top else row.y0
        for g0, g1, gy0, gy1 in row.gates:
            start = gy1 if row.gate_top else gy0
            rect(top, GATPOLY, g0, start, g1, edge + sign * (GATE_EXT + GATE_BAR))
        ya, yb = edge + sign * GATE_EXT, edge + sign * (GATE_EXT + GATE_BAR)
        x0 = min(g[0] for g in row.gates)
        x1 = max(g[1] for g in row.gates)
        rect(top, GATPOLY, x0, ya, x1, yb)
        yc = (ya + yb) / 2
        for g0, g1, _, _ in row.gates:
            square(top, CONT, (g0 + g1) / 2, yc, CONT_SIZE)
        rect(top, METAL[1], gx_left - GATE_BUS_W / 2, yc - 0.15, gx_right + GATE_BUS_W / 2, yc + 0.15)
        gate_bars.append(yc)

    # the sense device's drain: Via1 to Via2 at the middle of its column, iadp on Metal3 to the left
    sx, sy, scols = sense_at
    dx = sx + scols[1]
    dy = sy + sns_w / 2
    via(top, 2, dx, dy)
    iadp_x = xl - LANE_TAP - TAP_W - 1.2
    rect(top, METAL[3], iadp_x, dy - 0.15, dx + PAD_W / 2, dy + 0.15)
    pin(top, 3, "iadp", iadp_x, dy - 0.15, iadp_x + 0.6, dy + 0.15)

    # buses: Metal2 to Metal5 with via stacks, TopVia1 to a TopMetal1 strip
    stacks_x = list(np.arange(bus_x0 + 0.4, bus_x1 - 0.3, STACK_PITCH))
    tv1_x = list(np.arange(bus_x0 + 0.7, bus_x1 - 0.6, TV1_PITCH))
    tm1 = []
    for k, (net, by0) in enumerate(buses):
        x0, x1 = bus_x0, bus_x1
        if net == "vbat":
            # vbat's Metal2 runs out over both n-well tie strips
            x0, x1 = xl - LANE_TAP - TAP_W, xr + LANE_TAP + TAP_W
        rect(top, METAL[2], x0, by0, x1, by0 + BUS)
        for level in (3, 4, 5):
            rect(top, METAL[level], bus_x0, by0, bus_x1, by0 + BUS)
        yc = by0 + BUS / 2
        for sx_ in stacks_x:
            for dyy in STACK_ROWS:
                for level in (2, 3, 4):
                    via(top, level, sx_, yc + dyy, pads=False)
        for tx_ in tv1_x:
            for dyy in TV1_ROWS:
                square(top, TOPVIA1, tx_, yc + dyy, TV1_SIZE)
        # TopMetal1 strip reaching halfway to the neighbouring strips
        lo = by0 - (0.0 if k == 0 else (by0 - (buses[k - 1][1] + BUS)) / 2 - TM1_GAP / 2)
        hi = by0 + BUS + (0.0 if k == len(buses) - 1 else
                          (buses[k + 1][1] - by0 - BUS) / 2 - TM1_GAP / 2)
        rect(top, METAL[TOPMETAL1], bus_x0, lo, bus_x1, hi)
        tm1.append((net, lo, hi))
    n_stacks = len(stacks_x)
    worst_bus = max(bus_ma.values())
    # a bus's whole current along its four levels, though the via arrays every 0.5 um take it up
    # to TopMetal1 close to where it enters; TopMetal1 is taken to carry all of it
    em["metal2_to_5_bus"] = (worst_bus / 4 / BUS, BUS, EM_LINE[2][1], "mA/um")
    em["via2_to_4_bus"] = (worst_bus / (len(STACK_ROWS) * n_stacks), None, EM_VIA["via2"],
                           "mA a via")
    em["topvia1_bus"] = (worst_bus / (len(TV1_ROWS) * len(tv1_x)), None, EM_VIA["topvia1"],
                         "mA a via")
    em["topmetal1_strip"] = (worst_bus / min(hi - lo for _, lo, hi in tm1), None,
                             EM_LINE[6][1], "mA/um")

    # TopMetal2 trunks, vbat on the left, vout on the right, TopVia2 where each crosses its strips
    width = bus_x1 - bus_x0
    trunk = (width - TM2_GAP) / 2
    trunks = {"vbat": (bus_x0, bus_x0 + trunk), "vout": (bus_x1 - trunk, bus_x1)}
    y_lo, y_hi = tm1[0][1], tm1[-1][2]
    tv2_min = math.inf
    for net, (t0, t1) in trunks.items():
        if net == "vbat":
            pin(top, TOPMETAL2, net, t0, y_lo, t1, y_hi)
        else:
            rect(top, METAL[TOPMETAL2], t0, y_lo, t1, y_hi)
            rect(top, PIN[TOPMETAL2], t0, y_lo, t1, y_hi)
        for k, (snet, lo, hi) in enumerate(tm1):
            if snet != net:
                continue
            nx = int((t1 - t0 - 2 * TV2_ENCLOSURE - TV2_SIZE) / TV2_PITCH) + 1
            ny = int((hi - lo - 2 * TV2_ENCLOSURE - TV2_SIZE) / TV2_PITCH) + 1
            cx, cy = (t0 + t1) / 2, (lo + hi) / 2
            for i in range(nx):
                for j in range(ny):
                    square(top, TOPVIA2, cx + (i - (nx - 1) / 2) * TV2_PITCH,
                           cy + (j - (ny - 1) / 2) * TV2_PITCH, TV2_SIZE)
            tv2_min = min(tv2_min, nx * ny / max(bus_ma[k], 1e-12))
    em["topvia2_trunk"] = (1 / tv2_min, None, EM_VIA["topvia2"], "mA a via")
    em["topmetal2_trunk"] = (LOAD_MA / trunk, None, EM_LINE[7][1], "mA/um")

    # side lanes: gate buses and n-well tie strips; Via1 from the ties up to the vbat buses
    y_gate_line = -1.25
    for gx in (gx_left, gx_right):
        rect(top, METAL[1], gx - GATE_BUS_W / 2, y_gate_line - 0.25, gx + GATE_BUS_W / 2,
             max(gate_bars) + 0.15)
    rect(top, METAL[1], gx_left - GATE_BUS_W / 2, y_gate_line - 0.25, gx_right + GATE_BUS_W / 2,
         y_gate_line + 0.25)
    pin(top, 1, "gate", -0.5, y_gate_line - 0.25, 0.5, y_gate_line + 0.25)
    tap_lo = -7.0
    tap_hi = buses[-1][1] + BUS
    tap_cell = kit.cell("ntap1", w=f"{TAP_W}u", l=f"{round(tap_hi - tap_lo, 2)}u")
    taps = (xl - LANE_TAP - TAP_W, xr + LANE_TAP)
    for tx in taps:
        top.add(gdstk.Reference(tap_cell, (tx, tap_lo)))
        for net, by0 in buses:
            if net == "vbat":
                for dyy in (-0.6, 0.0, 0.6):
                    via(top, 1, tx + TAP_W / 2, by0 + BUS / 2 + dyy, pads=False)

    # S2 below the array, in the same n-well: drain to the gate line, source to the left tie
    s2_w, s2_l = si(xs2.params["w"]) * 1e6, si(xs2.params["l"]) * 1e6
    s2 = kit.cell("pmosHV", w=f"{round(s2_w, 3)}u", l=f"{round(s2_l, 3)}u", ng=1)
    s2x, s2y = xl + 1.0, y_gate_line - 0.25 - 1.2 - s2_w
    top.add(gdstk.Reference(s2, (s2x, s2y)))
    c_s, c_d = (s2x + c for c in columns(s2))
    rect(top, METAL[1], c_d - 0.08, s2y + s2_w - 0.3, c_d + 0.08, y_gate_line)
    rect(top, METAL[1], taps[0] + 0.3, s2y + s2_w / 2 - 0.15, c_s + 0.08, s2y + s2_w / 2 + 0.15)
    (g0, g1), = gates(s2)
    yg = s2y - 0.9
    rect(top, GATPOLY, s2x + g0, yg, s2x + g1, s2y)
    square(top, GATPOLY, s2x + (g0 + g1) / 2, yg, 0.36)
    square(top, CONT, s2x + (g0 + g1) / 2, yg, CONT_SIZE)
    pin(top, 1, "pass_h", s2x + (g0 + g1) / 2 - 0.155, yg - 0.155, s2x + (g0 + g1) / 2 + 0.155,
        yg + 0.155)
    well_lo = yg - 0.6
    well = (taps[0] - WELL_MARGIN, well_lo, taps[1] + TAP_W + WELL_MARGIN, tap_hi + WELL_MARGIN)
    rect(top, NWELL, *well)
    rect(top, TGO, *well)

    # the divider, right of the array: dummy, units from vout to gnd, dummy
    res_w, res_l = si(resistors[0].params["w"]) * 1e6, si(resistors[0].params["l"]) * 1e6
    rcell = kit.cell("rppd", w=f"{res_w}u", l=f"{res_l}u", b=0)
    pads = sorted({(round(p.bounding_box()[0][1], 3), round(p.bounding_box()[1][1], 3))
                   for p in rcell.polygons if (p.layer, p.datatype) == METAL[1]})
    low_pad, high_pad = pads[0], pads[-1]
    bus_a_mid = buses[0][1] + BUS / 2
    ry = bus_a_mid - (low_pad[0] + low_pad[1]) / 2
    y_low = bus_a_mid
    y_high = ry + (high_pad[0] + high_pad[1]) / 2
    rx0 = well[2] + RES_GAP - WELL_MARGIN
    units = [dummies[0]] + [r for r, _ in chain] + [dummies[1]]
    ends = {}           # (unit index, "low"/"high") -> net
    node = "vout"
    for i, (r, after) in enumerate(chain, start=1):
        # vout enters at the bottom of the first unit; ends alternate down the chain
        low, high = (node, after) if i % 2 == 1 else (after, node)
        ends[(i, "low")], ends[(i, "high")] = low, high
        node = after
    for i in (0, len(units) - 1):
        ends[(i, "low")] = ends[(i, "high")] = "gnd"
    xs = []
    for i, r in enumerate(units):
        x = rx0 + i * RES_PITCH
        xs.append(x + res_w / 2)
        top.add(gdstk.Reference(rcell, (x, ry)))
    for side, yy in (("low", y_low), ("high", y_high)):
        for i in range(len(units) - 1):
            if ends[(i, side)] == ends[(i + 1, side)]:
                rect(top, METAL[1], xs[i], yy - 0.15, xs[i + 1], yy + 0.15)
    # dummies: Metal2 from the top end down to a gnd line below the divider
    y_gnd = y_low - 1.2
    for i in (0, len(units) - 1):
        via(top, 1, xs[i], y_high)
        via(top, 1, xs[i], y_low)
        rect(top, METAL[2], xs[i] - 0.2, y_gnd - 0.19, xs[i] + 0.2, y_high)
    rect(top, METAL[2], xs[0] - 0.2, y_gnd - 0.19, xs[-1] + 0.2, y_gnd + 0.19)
    # vout sensed where the port is: the vout trunk runs on below the array to a via stack of its
    # own, and a Metal4 line carrying only the divider's current goes from there to the first unit,
    # so no load current flows between the port and the divider (at 20 mA the straps' drop would
    # move vout/fb by about 0.15%)
    t0, t1 = trunks["vout"]
    sense_x, sense_y = snap((t0 + t1) / 2), y_lo - SENSE_DROP
    rect(top, METAL[TOPMETAL2], t0, sense_y - 1.5, t1, y_lo)
    rect(top, PIN[TOPMETAL2], t0, sense_y - 1.5, t1, y_lo)
    square(top, TOPVIA2, sense_x, sense_y, TV2_SIZE)
    square(top, METAL[TOPMETAL1], sense_x, sense_y, 3.0)
    square(top, TOPVIA1, sense_x, sense_y, TV1_SIZE)
    square(top, METAL[5], sense_x, sense_y, 1.0)
    via(top, 4, sense_x, sense_y)
    rect(top, METAL[4], sense_x, sense_y - 0.15, xs[1] + 0.15, sense_y + 0.15)
    rect(top, METAL[4], xs[1] - 0.15, sense_y - 0.15, xs[1] + 0.15, y_low)
    stack(top, xs[1], y_low, 1, 4)
    top.add(gdstk.Label("vout", (sense_x, sense_y), layer=LABEL[TOPMETAL2][0],
                        texttype=LABEL[TOPMETAL2][1]))
    fb_pos = [i for i in range(len(units) - 1) if ends[(i, "high")] == "fb" == ends[(i + 1, "high")]]
    if not fb_pos:
        raise LayoutError("fb is not at the top of the divider")
    fx = (xs[fb_pos[0]] + xs[fb_pos[0] + 1]) / 2
    pin(top, 1, "fb", fx - 0.3, y_high - 0.15, fx + 0.3, y_high + 0.15)

    # discharge switch below the divider, a substrate tie under it
    d_w, d_l = si(xsdis.params["w"]) * 1e6, si(xsdis.params["l"]) * 1e6
    dis = kit.cell("nmosHV", w=f"{round(d_w, 3)}u", l=f"{round(d_l, 3)}u", ng=1)
    (da0, _), (da1, _) = active_box(dis)
    ddx = xs[1] + 0.5
    ddy = y_gnd - 0.19 - 2.0 - d_w
    top.add(gdstk.Reference(dis, (ddx, ddy)))
    d_s, d_d = (ddx + c for c in columns(dis))
    (dg0, dg1), = gates(dis)
    # drain: up to the vout line on Metal3
    # drain: Metal3 from the bottom vout bus, which carries the discharge current
    stack(top, d_d, ddy + d_w / 2, 1, 3)
    rect(top, METAL[3], bus_x1 - 1.0, ddy + d_w / 2 - 0.25, bus_x1 - 0.5, buses[0][1] + 0.5)
    rect(top, METAL[3], bus_x1 - 1.0, ddy + d_w / 2 - 0.25, d_d + 0.15, ddy + d_w / 2 + 0.25)
    # gate: poly up to a contact above the active
    ygd = ddy + d_w + 0.7
    rect(top, GATPOLY, ddx + dg0, ddy + d_w, ddx + dg1, ygd + 0.18)
    square(top, CONT, ddx + (dg0 + dg1) / 2, ygd, CONT_SIZE)
    pin(top, 1, "pass_hb", ddx + (dg0 + dg1) / 2 - 0.155, ygd - 0.155,
        ddx + (dg0 + dg1) / 2 + 0.155, ygd + 0.155)
    rect(top, TGO, ddx + da0 - 0.62, ddy - 0.62, ddx + da1 + 0.62, ygd + 0.5)
    # substrate tie under the switch, the source down to it, the gnd line down to it
    ptap_y = ddy - 1.2 - 0.78
    ptap_x0, ptap_x1 = xs[0] - 1.0, xs[-1] + 0.5
    pcell = kit.cell("ptap1", w=f"{round(ptap_x1 - ptap_x0, 2)}u", l="0.78u")
    top.add(gdstk.Reference(pcell, (ptap_x0, ptap_y)))
    rect(top, METAL[1], d_s - 0.08, ptap_y + 0.5, d_s + 0.08, ddy + 0.3)
    via(top, 1, xs[0], ptap_y + 0.39)
    rect(top, METAL[2], xs[0] - 0.2, ptap_y + 0.2, xs[0] + 0.2, y_gnd)
    pin(top, 1, "gnd", xs[-1] - 0.4, ptap_y + 0.24, xs[-1], ptap_y + 0.54)

    missing = [p for p in ports if p not in ("vbat", "vout", "gate", "iadp", "pass_h", "pass_hb",
                                            "fb", "gnd")]
    if missing:
        raise LayoutError(f"ports with no drawing: {', '.join(missing)}")

    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_gds))
    reach, spaces = rule_figures(top)
    if out_png:
        plot(top, out_png)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    return reach, spaces, em, ((bx0, by0), (bx1, by1))


# ---- the rules we measure ourselves ----

def polygons(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def rule_figures(top):
    """LU.b reach from N+ outside wells to a substrate tie, and the space beside wide lines."""
    flat = top.copy("flat")
    flat.flatten()
    activ = gdstk.boolean(polygons(flat, ACTIV), [], "or")
    nwell = gdstk.boolean(polygons(flat, NWELL), [], "or")
    psd = gdstk.boolean(polygons(flat, PSD), [], "or")
    return substrate_tie_reach(activ, nwell, psd), wide_spaces(flat)


def substrate_tie_reach(activ, nwell, psd):
    """Largest distance from any point of N+ outside a well to the nearest substrate tie (P+ outside
    a well); 0 when there is no N+."""
    nplus = gdstk.boolean(gdstk.boolean(activ, nwell, "not"), psd, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if nplus and not ties:
        raise LayoutError("N+ outside a well with no substrate tie")
    reach = 0.0
    for poly in nplus:
        for corner in poly.points:
            reach = max(reach, distance(corner[None, :], ties))
    return reach


def wide_spaces(flat):
    """{name: (space, required)}: the smallest gap between a line wider than the rule's width and any
    other shape on its layer, the run length not considered (so never larger than the rule's)."""
    merged = {}
    out = {}
    for level, name, wider, need in WIDE_RULES:
        if level not in merged:
            merged[level] = gdstk.boolean(polygons(flat, METAL[level]), [], "or")
        out[name] = (wide_space(merged[level], wider), need)
    return out


def wide_space(merged, wider):
    wide = [p for p in merged if gdstk.offset(p, -wider / 2 - 1e-4)]
    best = math.inf
    for w in wide:
        (wx0, wy0), (wx1, wy1) = w.bounding_box()
        for other in merged:
            if other is w:
                continue
            (ox0, oy0), (ox1, oy1) = other.bounding_box()
            if ox0 > wx1 + NEAR or ox1 < wx0 - NEAR or oy0 > wy1 + NEAR or oy1 < wy0 - NEAR:
                continue
            best = min(best, distance(other.points, [w]), distance(w.points, [other]))
    return best


def distance(points, polys):
    """Smallest distance from any of points (n x 2) to the edges of polys; 0 if one lies inside."""
    points = np.asarray(points, dtype=float)
    best = math.inf
    for p in polys:
        if p.contain_any(*[tuple(q) for q in points]):
            return 0.0
        q = p.points
        r = np.roll(q, -1, axis=0)
        d = r - q
        rel = points[:, None, :] - q[None, :, :]
        t = np.clip((rel * d[None]).sum(2) / np.maximum((d * d).sum(1), 1e-12)[None], 0, 1)
        near = q[None] + d[None] * t[..., None]
        best = min(best, float(np.min(np.hypot(*(near - points[:, None, :]).transpose(2, 0, 1)))))
    return best


def plot(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    flat = top.copy("plot")
    flat.flatten()
    fig, ax = plt.subplots(figsize=(6.5, 8), dpi=100)
    for layer, colour, name in ((NWELL, "#d8e8d0", "NWell"), (ACTIV, "#5aa05a", "Activ"),
                                (GATPOLY, "#c03030", "GatPoly"), (POLYRES, "#e07070", "rppd"),
                                (METAL[1], "#4060c0", "Metal1"), (METAL[2], "#a050c0", "Metal2"),
                                (METAL[3], "#d09020", "Metal3")):
        polys = [p.points for p in polygons(flat, layer)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none",
                                             alpha=0.5, label=name))
    # the top metals as outlines, so the array stays visible under them
    for layer, colour, name in ((METAL[6], "#303030", "TopMetal1"), (METAL[7], "#c00000", "TopMetal2")):
        polys = [p.points for p in polygons(flat, layer)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor="none", edgecolor=colour,
                                             linewidth=1.0, label=name))
    ax.legend(loc="upper right", fontsize=7)
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("dolma_pass as drawn by scripts/layout_pass.py")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def report(reach, spaces, em, box):
    """Prints the figures; returns the names of those out of their rule."""
    bad = []
    print(f"substrate_tie_reach_um = {reach:.3f}   (LU.b: at most {SUBSTRATE_TIE_REACH:g})")
    if reach > SUBSTRATE_TIE_REACH:
        bad.append("substrate_tie_reach_um")
    for name, (space, need) in spaces.items():
        shown = f"none within {NEAR:g}" if math.isinf(space) else f"{space:.3f}"
        print(f"{name}_wide_space_um = {shown}   (at least {need:g})")
        if space < need - 1e-6:
            bad.append(f"{name}_wide_space_um")
    for name, (value, _, limit, unit) in em.items():
        print(f"current_{name} = {value:.3f} {unit}   (at most {limit:g}, 20 mA)")
        if value > limit:
            bad.append(f"current_{name}")
    (x0, y0), (x1, y1) = box
    print(f"bounding_box_um = ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.0f}")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "spice/dolma_pass.spice"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/dolma_pass.gds"))
    parser.add_argument("--png", default=None)
    args = parser.parse_args(argv)
    try:
        figures = build(args.netlist, args.gds, args.png)
    except LayoutError as e:
        print(f"layout_pass: {e}", file=sys.stderr)
        return 1
    bad = report(*figures)
    if bad:
        print(f"layout_pass: out of rule: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
