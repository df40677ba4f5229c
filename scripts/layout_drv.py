#!/usr/bin/env python3
"""Draws dolma_drv from spice/dolma_drv.spice: build/gds/dolma_drv.gds and doc/plots/dolma_drv_layout.png.

Each MOS unit is one of the kit's PCells, made through the klayout module and placed with gdstk. The
replica row (48 units flanking XMPD and XMPS, then the other NMOS) stands on a substrate tie strip
under a routing channel of Metal3 tracks; over the channel hang, from left to right, Rds and Rdd, the
fold mirror in its n-well, the NMOS island (bias sinks, the park switches, XMCN), centred over XMPD
and XMPS, and the other PMOS in a second n-well; R1 and R2 stand over the NMOS island, Cs1 over the
fold mirror, Cs2 and the other capacitors right of the second n-well. So the devices on the driver's
high-impedance nodes (r1, d1, s1, r2, pu, s2) stand together, and their tracks, on top of the channel
and spaced, stay short: Metal2 straps come up from the replica row, Metal4 straps down from the
islands, and the sources on a rail go on Metal1 to the far-side tie instead. Every matched group is
interdigitated or in common centroid, with a dummy at both ends.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from dolma import netlist  # noqa: E402
from layout_ea import Kit  # noqa: E402

CELL = "dolma_drv"

# SG13G2 layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {3: (30, 2)}
TEXT = {3: (30, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1, TOPMETAL2 = (125, 0), (126, 0), (134, 0)
EXTBLOCK = (111, 0)       # the kit's resistor marker, shown in the plot

# drawing rules kept here (um); the kit's KLayout deck is the check
CUT = 0.19              # the via size from Via1 to Via4
PAD = 0.31              # metal around a via, enclosing it on every side
PAD_LONE = 0.52         # a lone via pad is made this tall, for the minimum metal area
LINE = 0.2              # straps and tracks, at the Metal2 to Metal4 minimum width
PITCH = 0.6             # track pitch: line plus space with pads
GAP = 1.0               # active to active between units, room for the straps' pads
GATE_REACH = 1.0        # poly from the active edge to the gate contact's centre, contact clear of active
CONTACT = 0.16          # the contact size
POLY_PAD = 0.36         # poly around the gate contact
M1_PAD = 0.31           # Metal1 over the gate contact
TAP = {"p": 0.78, "n": 1.0}   # ntap1 is 1 um wide: a narrower one breaks NBL.a
TAP_SPACE = 1.2         # tie strip to the row's active
WELL_OVER = 0.62        # NWell and ThickGateOx beyond the active they hold
CAP_GAP = 6.0           # MIM to the n-well and to each other
RES_GAP = 3.0           # resistor to resistor and to the NMOS row, clear of their implants
TM1 = 2.0               # TopMetal1 lead from a MIM's top plate, above its minimum width
LEAD = 1.64             # TopMetal1 lead from Cs1's and Cs2's top plates: TM1.a, no wider (its own fF)
M5_LANDING = 1.0        # Metal5 under the lead's TopVia1: TV1.c (0.1) with room
TM1_LEAD = 2.0          # a right-hand MIM's lead, its centre above the plate's lower edge
RES_END = 0.305         # a bent resistor's end contacts from its cell origin, on the open side
RES_END_IN = 0.45       # and in from the cell's side
RES_BOTTOM = 0.65       # the cell's lower edge below its origin
RES_RISE = 1.0          # a resistor over the NMOS island: above the island's tie
WELL_SPACE = 2.0        # NMOS island active to the n-well: NW.d1 (0.62), and its tie's end NW.f1 (0.62)
CLEAR = 1.0             # gate contacts to the channel's top track, room for a MIM lead's landing
JOINT_CLEAR = 2.0       # the Metal5 joint of two bottom plates above the resistors' tops
CAP_RISE = 2.0          # a MIM over an island: above the island's top tie
SENSE_PITCH = 1.8       # between the sensitive tracks: 1.6 um of space, under a third of the coupling at 0.4
SENSE_MARGIN = 4.0      # tracks on one level: ends this far apart if sensitive
LOW_MARGIN = 2.0        # and if not (1 um of Metal3 between the ends)
LANDING = 1.1           # a lead's landing or a lone strap this far in from a unit's edge, clear of its straps
MAX_FINGER = 15.0       # NMOS fingers no wider, so the row's far edge stays within LU.b of its tie

# the two rules measured here as well
TIE_REACH = 20.0        # LU.b: N+ outside an n-well within this of a substrate tie
WIDE = {1: (0.3, 1.0, 0.22), 2: (0.39, 1.0, 0.24), 3: (0.39, 1.0, 0.24), 4: (0.39, 1.0, 0.24),
        5: (0.39, 1.0, 0.24), "TM2": (5.0, 50.0, 5.0)}    # (wider than, run above, space)
WIDEST = (10.0, 10.0, 0.6)   # Metal2 to Metal5 where width and run pass 10 um
NEAR = 6.0              # neighbours looked at within this distance of a wide line
EDGE_STEP = 0.5         # LU.b: N+ edges sampled this often

# matched groups; each gets a dummy at both ends
GROUPS = {
    "replica": ("n", [f"XMR{k}" for k in range(1, 25)] + ["XMPD", "XMPS"]
                + [f"XMR{k}" for k in range(25, 49)]),
    # XMS2 and XMS4 (r1) about XMS1, whose current the fold copies into r1; XMB1 and XMS3 (r2) about
    # the same centre, since XMB1 feeds the vbpd diode that XMB5 copies into r2
    "bias sinks": ("n", ["XMB1", "XMS2", "XMS1", "XMS4", "XMS3"]),
    "fold mirror": ("p", ["XMM2", "XMM1", "XMM3"]),
    "pull-up mirror": ("p", ["XMPU1", "XMPUD1", "XMPUD2", "XMPU2"]),
    # XMB5A and XMB5B (s2) beside XMB3, the diode's units XMB2A and XMB2B outside them
    "vbpd sources": ("p", ["XMB2A", "XMB5A", "XMB3", "XMB5B", "XMB2B"]),
}
# The rows in placing order; "*" is every other MOS of the row's kind, not named in another row. The
# replica row faces up under the channel; the fold mirror's n-well, the NMOS island and the second
# n-well hang down over it, so that the devices on r1, d1, s1, r2, pu and s2 stand together just above
# XMPD and XMPS, the replica's centre.
REPLICA_ROW = ("n", ["replica", "*"])
NMOS_ISLAND = ("n", ["XMCN", "XPK1", "bias sinks", "XPK2"])
FOLD_WELL = ("p", ["XMB4", "fold mirror"])
PMOS_WELL = ("p", ["pull-up mirror", "vbpd sources", "*", "XMCP"])
# Rds and Rdd left of the fold mirror (nearest first); R1 and R2 stand over the NMOS island, their
# r1 and r2 ends right over the drains of XPK1 and XPK2 (R1 mirrored); vrep goes down by XMB1
SIDE_RESISTORS = ["XRDS", "XRDD"]
OVER_RESISTORS = [("XR1", "XPK1", True), ("XR2", "XPK2", False)]
VREP_DOWN = "XMB1"
# the sensitive nets' tracks: the top of the channel, the first nearest the islands, spaced apart
SENSITIVE = ["r1", "d1", "pu", "r2", "s1", "s2"]
# tracks at the bottom of the channel, nearest the replica's 156 straps; dgd and dgs, with XMPD's
# and XMPS's drain, low as well, so that the straps beside r1's and r2's end early
LOW_TRACKS = ["vrep", "gnd", "dgd", "gate", "dgs"]
# vout's track never lies beside a bias line's along the same stretch: with it beside vcn's (12.8 fF
# from vout on XMCN's gate), the load_step bench gave 143.1 mV of undershoot at fast_hot, 139.0 without
NOISY = ["vout"]
QUIET = ["vcn", "vbpd", "ibias", "b1c"]
MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
RESISTORS = ("rhigh", "rppd")
RAIL = {"n": "gnd", "p": "vbat"}


class LayoutError(RuntimeError):
    pass


def number(text):
    try:
        return netlist.number(text)
    except netlist.NetlistError as e:
        raise LayoutError(str(e)) from None


# How the schematic's wide devices are drawn: as equal units with these names (LVS merges them
# again). The schematic keeps one device each, so that the regulator's benches simulate the driver
# with the same devices as before it was drawn.
UNITS = {"XMR": [f"XMR{k}" for k in range(1, 49)], "XMB2": ["XMB2A", "XMB2B"],
         "XMB5": ["XMB5A", "XMB5B"], "XMPUD": ["XMPUD1", "XMPUD2"], "XMPU": ["XMPU1", "XMPU2"]}


def drawn(devices):
    """The schematic's devices as the script draws them: UNITS split into equal units."""
    out = []
    for d in devices:
        if d.name in UNITS:
            names = UNITS[d.name]
            w = number(d.params["w"]) / len(names)
            out += [netlist.Device(n, d.nets, d.model, {**d.params, "w": f"{w * 1e6:.6g}u"})
                    for n in names]
        else:
            out.append(d)
    return out


def read_cell(path, name=CELL):
    """(ports, devices) of the block as drawn (see drawn()); devices are netlist.Device with X names."""
    try:
        cell = netlist.subckt(netlist.read_file(path), name)
    except netlist.NetlistError as e:
        raise LayoutError(str(e)) from None
    devices = drawn([d for d in cell.devices if d.name[0] in "Xx"])
    if not devices:
        raise LayoutError(f"{path}: {name} has no devices")
    unknown = [d.name for d in devices if d.model not in MOS and d.model not in RESISTORS
               and d.model != "cap_cmim"]
    if unknown:
        raise LayoutError(f"no drawing for {', '.join(unknown)}")
    return cell.ports, devices


# ---- devices as placed units ----

class Unit:
    """One MOS finger: its device, size, nets (d, g, s, b) and x once placed."""

    def __init__(self, name, kind, w, l, nets):
        self.name, self.kind, self.w, self.l, self.nets = name, kind, w, l, nets
        self.x = None

    @property
    def width(self):
        return self.l + 0.68

    def columns(self):
        # the PCell's source column on the left, drain on the right, gate between
        return self.x + 0.15, self.x + 0.34 + self.l / 2, self.x + self.l + 0.53


def mos_units(devices):
    """Device name -> its fingers; NMOS wider than MAX_FINGER is cut into equal 10 nm fingers."""
    units = {}
    for d in devices:
        if d.model not in MOS:
            continue
        kind = MOS[d.model]
        total = round(number(d.params["w"]) * 1e9)
        fingers = int(d.params.get("ng", 1))
        if kind == "n":
            fingers = max(fingers, math.ceil(total / 1e3 / MAX_FINGER))
        if total % 10:
            raise LayoutError(f"{d.name}: w = {total} nm is off the 10 nm grid")
        while total % (10 * fingers):
            fingers += 1
        w = round(total / fingers / 1e3, 3)
        l = round(number(d.params["l"]) * 1e6, 3)
        units[d.name] = [Unit(d.name, kind, w, l, list(d.nets[:4])) for _ in range(fingers)]
    return units


def group_units(units, label):
    """A matched group's units between two dummies of their size."""
    kind, names = GROUPS[label]
    missing = [n for n in names if n not in units]
    if missing:
        raise LayoutError(f"{label}: the schematic has no {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise LayoutError(f"{label}: a device listed twice")
    seq = [u for n in names for u in units[n]]
    if any(u.kind != kind for u in seq):
        raise LayoutError(f"{label}: not all {'NMOS' if kind == 'n' else 'PMOS'}")
    sizes = {(u.w, u.l) for u in seq}
    if len(sizes) != 1:
        raise LayoutError(f"{label}: units of unequal size {sorted(sizes)}")
    rail = RAIL[kind]
    return ([Unit("dummy", kind, seq[0].w, seq[0].l, [rail] * 4)] + seq
            + [Unit("dummy", kind, seq[-1].w, seq[-1].l, [rail] * 4)])


def named(plans):
    """Every device that a row plan names, through its groups."""
    out = set()
    for _, entries in plans:
        for e in entries:
            out |= set(GROUPS[e][1]) if e in GROUPS else {e}
    return out


def row_order(units, plan, others=()):
    """A row's units by its plan: groups between dummies, named devices, and for "*" every device of
    the row's kind that neither this plan nor the other rows' plans name, in netlist order."""
    kind, entries = plan
    taken = named([plan, *others])
    row = []
    for e in entries:
        if e in GROUPS:
            row += group_units(units, e)
        elif e == "*":
            row += [u for n, us in units.items() if n not in taken and us[0].kind == kind for u in us]
        elif e not in units:
            raise LayoutError(f"the schematic has no {e}")
        else:
            row += units[e]
    if any(u.kind != kind for u in row):
        raise LayoutError(f"a {'PMOS' if kind == 'p' else 'NMOS'} row holds a device of the other kind")
    return row


def place_row(units, x0):
    x = x0
    for u in units:
        u.x = x
        x += u.width + GAP
    return x - GAP


# ---- drawing ----

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, level, x, y, lone=True):
    """Via from Metal<level> up one, with its pad on both metals."""
    h, pw = CUT / 2, PAD / 2
    ph = (PAD_LONE if lone else PAD) / 2
    box(cell, VIA[level], x - h, y - h, x + h, y + h)
    for metal in (level, level + 1):
        box(cell, METAL[metal], x - pw, y - ph, x + pw, y + ph)


def place_mos(top, kit, unit, edge, down, tie_at=None, rail=None):
    """One finger whose gate-side edge of active lies at y = edge: standing up from edge - w, or
    hanging down from edge + w when down. Returns its strap points; a source or drain on rail goes
    instead on Metal1 straight to the tie strip at y = tie_at, on the far side."""
    pcell = "nmosHV" if unit.kind == "n" else "pmosHV"
    cell = kit.cell(pcell, w=f"{unit.w}u", l=f"{unit.l}u", ng=1)
    s = -1 if down else 1
    base = edge - s * unit.w
    top.add(gdstk.Reference(cell, (unit.x, base), x_reflection=down))
    xs, xg, xd = unit.columns()
    points = []
    # source and drain: the column's Metal1 out past the active, then sideways to the via
    d, g, src = unit.nets[:3]
    for col, xv, net in ((xs, xs - 0.2, src), (xd, xd + 0.2, d)):
        if tie_at is not None and net == rail:
            box(top, METAL[1], col - 0.08, base + s * 0.3, col + 0.08, tie_at)
            points.append(None)
            continue
        box(top, METAL[1], col - 0.08, edge - s * 0.3, col + 0.08, edge + s * 0.35)
        box(top, METAL[1], min(col, xv) - 0.145, edge + s * 0.2, max(col, xv) + 0.145, edge + s * 0.49)
        points.append((xv, edge + s * 0.345))
    # gate: poly out to a contact and a Metal1 pad
    yg = edge + s * GATE_REACH
    box(top, GATPOLY, unit.x + 0.34, edge, unit.x + 0.34 + unit.l, yg)
    box(top, GATPOLY, xg - POLY_PAD / 2, yg - POLY_PAD / 2, xg + POLY_PAD / 2, yg + POLY_PAD / 2)
    box(top, CONT, xg - CONTACT / 2, yg - CONTACT / 2, xg + CONTACT / 2, yg + CONTACT / 2)
    box(top, METAL[1], xg - M1_PAD / 2, yg - M1_PAD / 2, xg + M1_PAD / 2, yg + M1_PAD / 2)
    if tie_at is not None and g == rail == src:
        # a dummy's gate: Metal1 over to its source column, which goes to the tie
        box(top, METAL[1], xs - 0.08, yg - M1_PAD / 2, xg, yg + M1_PAD / 2)
        box(top, METAL[1], xs - 0.08, min(yg, edge - s * 0.3), xs + 0.08, max(yg, edge - s * 0.3))
        return [(net, *pt) for net, pt in ((src, points[0]), (d, points[1])) if pt is not None]
    out = [(g, xg, yg)]
    out += [(net, *pt) for net, pt in ((src, points[0]), (d, points[1])) if pt is not None]
    return out


def tie(top, kit, kind, x0, x1, y):
    pcell = "ptap1" if kind == "p" else "ntap1"
    cell = kit.cell(pcell, w=f"{round(x1 - x0, 2)}u", l=f"{TAP[kind]}u")
    top.add(gdstk.Reference(cell, (x0, y)))


def resistor_cell(kit, d):
    bends = int(d.params.get("b", 0))
    if bends % 2 == 0:
        raise LayoutError(f"{d.name}: an even number of bends puts its ends on opposite sides")
    if d.nets[2] != "gnd":
        raise LayoutError(f"{d.name}: its body must be the substrate (gnd)")
    w, l = number(d.params["w"]) * 1e6, number(d.params["l"]) * 1e6
    return kit.cell(d.model, w=f"{w:.6g}u", l=f"{l:.6g}u", b=bends)


def resistor_width(kit, d):
    (x0, _), (x1, _) = resistor_cell(kit, d).bounding_box()
    return x1 - x0


def resistor_ends(kit, d, x, y, down, mirror):
    """The two end contacts (node, x, y) of a bent resistor drawn by resistor() at (x, y): both on
    the side facing the channel, below the body when it stands up from y, above it when it hangs
    down from y; the first node's on the left, or on the right when mirrored."""
    (cx0, _), (cx1, _) = resistor_cell(kit, d).bounding_box()
    ye = y + RES_END if down else y - RES_END
    left, right = x + cx0 + RES_END_IN, x + cx1 - RES_END_IN
    a, b = d.nets[:2]
    return [(a, right, ye), (b, left, ye)] if mirror else [(a, left, ye), (b, right, ye)]


def resistor(top, kit, d, x, y, down, mirror=False):
    """A bent resistor over [x + cx0, x + cx1] of its cell, standing up from y or hanging down from
    it, mirrored left to right when asked. Returns its width and its ends (resistor_ends)."""
    cell = resistor_cell(kit, d)
    (cx0, _), (cx1, _) = cell.bounding_box()
    if mirror:
        top.add(gdstk.Reference(cell, (x + cx0 + cx1, y), rotation=math.pi, x_reflection=not down))
    else:
        top.add(gdstk.Reference(cell, (x, y), x_reflection=down))
    return cx1 - cx0, resistor_ends(kit, d, x, y, down, mirror)


def drop(top, x, y_from, y_to, column_top):
    """Metal2 from a resistor's end contact at (x, y_from) down to a drain column at x, whose Metal1
    is drawn on from column_top to the via at y_to."""
    cut(top, 1, x, y_from)
    box(top, METAL[2], x - LINE / 2, min(y_from, y_to), x + LINE / 2, max(y_from, y_to))
    cut(top, 1, x, y_to)
    box(top, METAL[1], x - 0.08, min(column_top, y_to), x + 0.08, max(column_top, y_to))


def pack(spans, order, margin, apart=((), ())):
    """Left-edge channel packing: each net, in order, on the first level where its span, widened by
    margin, meets no other's, and where no net of the other set of apart (noisy, quiet) overlaps it
    on a level next to it. Returns net -> level."""
    noisy, quiet = (set(a) for a in apart)
    levels, out = [], {}

    def meets(net, lo, hi, others, gap):
        return any(hi + gap > a and lo - gap < b for a, b, _ in others)

    for net in order:
        lo, hi = spans[net]
        foes = quiet if net in noisy else noisy if net in quiet else set()
        k = 0
        while net not in out:
            if k == len(levels):
                levels.append([])
            near = [o for j in (k - 1, k + 1) if 0 <= j < len(levels) for o in levels[j] if o[2] in foes]
            if not meets(net, lo, hi, levels[k], margin) and not meets(net, lo, hi, near, 0.0):
                levels[k].append((lo, hi, net))
                out[net] = k
            k += 1
    return out


def channel_plan(spans):
    """Track offsets above the channel's foot: the others packed at PITCH from the foot (vrep and
    gnd first), then the sensitive nets packed at SENSE_PITCH, the first of them on the top level."""
    low = ([n for n in LOW_TRACKS if n in spans]
           + sorted(n for n in spans if n not in LOW_TRACKS and n not in SENSITIVE))
    low_level = pack(spans, low, LOW_MARGIN, (NOISY, QUIET))
    high_level = pack(spans, [n for n in SENSITIVE if n in spans], SENSE_MARGIN)
    n_low = max(low_level.values(), default=-1) + 1
    n_high = max(high_level.values(), default=-1) + 1
    base = (n_low - 1) * PITCH + SENSE_PITCH
    plan = {n: k * PITCH for n, k in low_level.items()}
    plan.update({n: base + (n_high - 1 - k) * SENSE_PITCH for n, k in high_level.items()})
    return plan


def build(schematic, out_gds, out_png=None):
    ports, devices = read_cell(schematic)
    library = gdstk.Library("dolma", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    # first pass for the tracks' spans, which no track's height changes; then the drawing
    draft = gdstk.Cell(CELL)
    library.add(draft)
    _, spans = draw(draft, kit, ports, devices, None)
    library.remove(draft)
    top = gdstk.Cell(CELL)
    library.add(top)
    placed, _ = draw(top, kit, ports, devices, channel_plan(spans))
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_gds))
    if out_png:
        plot(top, out_png)
    return top, placed


def draw(top, kit, ports, devices, plan):
    """Draws the block into top with the tracks at plan's offsets (each its own when plan is None);
    returns the placed MOS names and each net's span along the channel."""
    by_name = {d.name: d for d in devices}
    units = mos_units(devices)
    straps = []     # (net, x, y, strap metal, metal it starts on)
    upper = SIDE_RESISTORS + [name for name, _, _ in OVER_RESISTORS]
    missing = [n for n in upper if n not in by_name or by_name[n].model not in RESISTORS]
    if missing:
        raise LayoutError(f"the schematic has no resistor {', '.join(missing)}")

    # replica row: every unit's gate-side edge at n_edge, on the substrate tie strip
    nrow = row_order(units, REPLICA_ROW, [NMOS_ISLAND])
    n_end = place_row(nrow, 0.0)
    n_edge = max(u.w for u in nrow)
    for u in nrow:
        straps += [(net, xx, yy, 2, 1) for net, xx, yy in place_mos(top, kit, u, n_edge, False)]
    box(top, TGO, -WELL_OVER, -WELL_OVER, n_end + WELL_OVER, n_edge + GATE_REACH + WELL_OVER)
    tie_y = -TAP_SPACE - TAP["p"]
    tie(top, kit, "p", -1.5, n_end + 1.0, tie_y)
    straps.append(("gnd", -1.1, tie_y + TAP["p"] / 2, 2, 1))
    centre = sum(u.x + u.width / 2 for u in nrow if u.name in ("XMPD", "XMPS")) / 2

    # the other resistors beside the replica row, hanging so that both ends face the channel
    x = n_end + RES_GAP
    res_top = n_edge + GATE_REACH + 1.0
    for d in (d for d in devices if d.model in RESISTORS and d.name not in upper):
        width, ends = resistor(top, kit, d, x, res_top, True)
        straps += [(net, xx, yy, 2, 1) for net, xx, yy in ends]
        x += width + RES_GAP

    # channel: one Metal3 track a net; the sensitive ones on top, nearest the islands
    nets = ({s[0] for s in straps} | {n for us in units.values() for n in us[0].nets}
            | {n for d in devices for n in d.nets} | set(ports))
    channel = n_edge + GATE_REACH + 1.0
    if plan is None:
        plan = {net: k * PITCH for k, net in enumerate(sorted(nets))}
    if set(plan) != nets:
        raise LayoutError(f"no track for {', '.join(sorted(nets - set(plan)))}")
    track = {net: channel + dy for net, dy in plan.items()}
    channel_top = max(track.values())

    # the islands over the channel, hanging down, every gate-side edge at p_edge: the NMOS island
    # centred (XMS1) over XMPD and XMPS, the fold mirror's n-well left of it, the other PMOS right
    p_edge = channel_top + CLEAR + GATE_REACH
    n_bottom = p_edge - GATE_REACH - WELL_OVER
    island = row_order(units, NMOS_ISLAND)
    fold = row_order(units, FOLD_WELL)
    well = row_order(units, PMOS_WELL, [REPLICA_ROW, NMOS_ISLAND, FOLD_WELL])
    bodies = {u.nets[3] for u in fold + well}
    if bodies != {"vbat"}:
        raise LayoutError(f"PMOS bodies {sorted(bodies)}: n-wells on vbat are drawn")
    place_row(island, 0.0)
    mid = [u for u in island if u.name == GROUPS["bias sinks"][1][2]][0]
    b_left = centre - (mid.x + mid.width / 2)
    b_end = place_row(island, b_left)
    b_height = max(u.w for u in island)
    b_tie = p_edge + b_height + TAP_SPACE
    for u in island:
        straps += [(net, xx, yy, 4, 1) for net, xx, yy
                   in place_mos(top, kit, u, p_edge, True, b_tie + TAP["p"] / 2, "gnd")]
    tie(top, kit, "p", b_left - 1.0, b_end + 0.5, b_tie)
    right_dummy = [u for u in island if u.name == "dummy"][-1]
    straps.append(("gnd", right_dummy.x + LANDING, b_tie + TAP["p"] / 2, 4, 1))
    box(top, TGO, b_left - WELL_OVER, n_bottom, b_end + WELL_OVER, p_edge + b_height + WELL_OVER)

    def pmos_well(units_, left):
        """A PMOS row from x = left in its n-well on vbat, its tie on the far side; (end, tie y)."""
        end = place_row(units_, left)
        height = max(u.w for u in units_)
        high = p_edge + height + TAP_SPACE
        for u in units_:
            straps.extend((net, xx, yy, 4, 1) for net, xx, yy
                          in place_mos(top, kit, u, p_edge, True, high + TAP["n"] / 2, "vbat"))
        tie(top, kit, "n", left - 1.5, end, high)
        straps.append(("vbat", left - 1.1, high + TAP["n"] / 2, 4, 1))
        box(top, NWELL, left - 2.2, n_bottom, end + WELL_OVER, high + TAP["n"] + WELL_OVER)
        box(top, PSD, left - 0.3, p_edge - 0.4, end + 0.3, p_edge + height + 0.4)
        box(top, TGO, left - 2.2, n_bottom, end + WELL_OVER, p_edge + height + WELL_OVER)
        return end, high

    f_width = sum(u.width for u in fold) + GAP * (len(fold) - 1)
    f_left = b_left - WELL_SPACE - WELL_OVER - f_width
    f_end, f_high = pmos_well(fold, f_left)
    p_left = b_end + WELL_SPACE + 2.2
    p_end, high = pmos_well(well, p_left)

    # Rdd and Rds left of the fold mirror, standing on their ends, dgd and dgs on the right
    x = f_left - 2.2 - RES_GAP
    for name in SIDE_RESISTORS:
        d = by_name[name]
        x -= resistor_width(kit, d)
        _, ends = resistor(top, kit, d, x, p_edge, False, mirror=True)
        straps += [(net, xx, yy, 4, 1) for net, xx, yy in ends]
        x -= RES_GAP

    # R1 and R2 stand over the NMOS island; each one's end on r1 or r2 drops on Metal2 onto the
    # drain of XPK1 or XPK2 below it, their vrep ends are joined on Metal3 and go down once
    y_r = b_tie + TAP["p"] + RES_RISE + RES_BOTTOM
    vrep_ends = []
    for name, host, mirror in OVER_RESISTORS:
        d, unit = by_name[name], units[host][0]
        node, xd = unit.nets[0], unit.columns()[2]
        offset = {n: xx for n, xx, _ in resistor_ends(kit, d, 0.0, 0.0, False, mirror)}
        if node not in offset:
            raise LayoutError(f"{name}: no end on {host}'s drain {node}")
        _, ends = resistor(top, kit, d, xd - offset[node], y_r, False, mirror)
        (xe, ye), = [(xx, yy) for n, xx, yy in ends if n == node]
        drop(top, xe, ye, p_edge + unit.w + 0.4, p_edge + unit.w - 0.3)
        vrep_ends += [(n, xx, yy) for n, xx, yy in ends if n != node]
    if len({n for n, _, _ in vrep_ends}) != 1:
        raise LayoutError("R1 and R2: their far ends on different nets")
    far = vrep_ends[0][0]
    xs_far = [x for _, x, _ in vrep_ends]
    y_link = vrep_ends[0][2]
    down_at = units[VREP_DOWN][0].x + LANDING
    for x in xs_far:
        cut(top, 1, x, y_link)
        cut(top, 2, x, y_link)
    box(top, METAL[3], min(xs_far + [down_at]) - PAD / 2, y_link - PAD_LONE / 2,
        max(xs_far + [down_at]) + PAD / 2, y_link + PAD_LONE / 2)
    straps.append((far, down_at, y_link, 4, 3))

    # Cs1 over the fold mirror, its top plate (s1) led down on TopMetal1 to a landing beside XMCN,
    # its bottom plate (vout) taken down on the left; Cs2 right of the other n-well, its top plate
    # led to a landing just past the last unit; the other two after it, in the schematic's order
    caps = {d.name: d for d in devices if d.model == "cap_cmim"}
    if "XCS1" not in caps or "XCS2" not in caps:
        raise LayoutError("the schematic has no XCS1 or no XCS2")
    landing_y = p_edge - GATE_REACH

    def lead(xl, y1, x1):
        """TopMetal1 from a landing at (xl, landing_y) up to y1 and across to x1, then down."""
        h = LEAD / 2
        box(top, TOPMETAL1, xl - h, landing_y - h, xl + h, y1 + h)
        box(top, TOPMETAL1, min(xl, x1) - h, y1 - h, max(xl, x1) + h, y1 + h)
        box(top, TOPVIA1, xl - 0.21, landing_y - 0.21, xl + 0.21, landing_y + 0.21)
        box(top, METAL[5], xl - M5_LANDING / 2, landing_y - M5_LANDING / 2,
            xl + M5_LANDING / 2, landing_y + M5_LANDING / 2)
        cut(top, 4, xl, landing_y)

    d = caps.pop("XCS1")
    plus, minus = d.nets[:2]
    w, l = number(d.params["w"]) * 1e6, number(d.params["l"]) * 1e6
    # its bottom plate joins Cs2's on Metal5 over the resistors' tops, so vout keeps off the
    # channel's middle
    res_high = y_r + max(resistor_cell(kit, by_name[n]).bounding_box()[1][1] for n, _, _ in OVER_RESISTORS)
    y_joint = res_high + JOINT_CLEAR
    xl = b_left - LANDING
    y0 = max(f_high + TAP["n"] + CAP_RISE, y_joint + TM1 + 0.6 - l)
    x0 = xl + 1.0 - w
    top.add(gdstk.Reference(kit.cell("cmim", w=f"{w:.6g}u", l=f"{l:.6g}u"), (x0, y0)))
    lead(xl, y0 + 1.0, xl)
    straps.append((plus, xl, landing_y, 4, 4))
    joint = (minus, x0 + w, y_joint)

    x = p_end + LANDING + 0.2
    y0 = channel_top + 4.0
    for k, d in enumerate([caps.pop("XCS2")] + list(caps.values())):
        plus, minus = d.nets[:2]
        w, l = number(d.params["w"]) * 1e6, number(d.params["l"]) * 1e6
        cell = kit.cell("cmim", w=f"{w:.6g}u", l=f"{l:.6g}u")
        if k == 0:
            # s2: the landing just past the n-well's last unit, the cap beside it
            xl = x
            x = xl + 2.0 + WELL_OVER
            lead(xl, y0 + TM1_LEAD, x + 1.0)
            straps.append((plus, xl, landing_y, 4, 4))
            top.add(gdstk.Reference(cell, (x, y0)))
            if minus != joint[0] or not y0 - 0.6 <= joint[2] <= y0 + l + 0.6 - TM1:
                raise LayoutError("Cs1's and Cs2's bottom plates cannot be joined")
            box(top, METAL[5], joint[1], joint[2], x + 0.5, joint[2] + TM1)
            xt = x + w + 3.0
            box(top, METAL[5], x + w, y0 + TM1_LEAD - TM1 / 2, xt + 0.8, y0 + TM1_LEAD + TM1 / 2)
            cut(top, 4, xt, y0 + TM1_LEAD)
            straps.append((minus, xt, y0 + TM1_LEAD, 4, 4))
            x = xt + CAP_GAP
            continue
        top.add(gdstk.Reference(cell, (x, y0)))
        cut(top, 4, x + 1.0, y0 - 0.3)
        straps.append((minus, x + 1.0, y0 - 0.3, 4, 4))
        xt, yt = x + w + 3.0, y0 + TM1_LEAD
        box(top, TOPMETAL1, x + w - 1.0, yt - TM1 / 2, xt + 1.0, yt + TM1 / 2)
        box(top, TOPVIA1, xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
        box(top, METAL[5], xt - 0.8, yt - 0.8, xt + 0.8, yt + 0.8)
        cut(top, 4, xt, yt)
        straps.append((plus, xt, yt, 4, 4))
        x = xt + CAP_GAP

    # straps down or up to the tracks, and the tracks
    reach, pads = {}, {}
    for net, xs, ys, metal, start in straps:
        yt = track[net]
        box(top, METAL[metal], xs - LINE / 2, min(ys, yt), xs + LINE / 2, max(ys, yt))
        for level in range(start, metal):
            cut(top, level, xs, ys)
        cut(top, 2 if metal == 2 else 3, xs, yt, lone=False)
        lo, hi = reach.get(net, (xs, xs))
        reach[net] = (min(lo, xs), max(hi, xs))
        pads.setdefault(net, []).append(xs)
    # pads on one track closer than a pad and a space: filled, no notch (M3.b)
    for net, xs in pads.items():
        xs = sorted(xs)
        for a, b in zip(xs, xs[1:]):
            if 0 < b - a < PAD + 0.3:
                box(top, METAL[3], a, track[net] - PAD / 2, b, track[net] + PAD / 2)
    for net in ports:
        # a port that no device uses (run_h) still gets its piece of track and its pin
        reach.setdefault(net, (-1.0, -1.0))
    for net, (lo, hi) in reach.items():
        box(top, METAL[3], lo - 0.5, track[net] - LINE / 2, hi + 0.5, track[net] + LINE / 2)
    for net in ports:
        lo, yt = reach[net][0], track[net]
        box(top, PIN[3], lo - 0.5, yt - LINE / 2, lo - 0.1, yt + LINE / 2)
        top.add(gdstk.Label(net, (lo - 0.3, yt), layer=TEXT[3][0], texttype=TEXT[3][1]))

    placed = [u.name for u in nrow + island + fold + well if u.name != "dummy"]
    return placed, reach


# ---- the two rules measured here ----

def merged(cell, layer):
    return gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def distance(point, polygons):
    """Distance from a point to the nearest of the polygons (0 inside one)."""
    best = math.inf
    for p in polygons:
        if p.contain(point):
            return 0.0
        q = p.points
        d = np.roll(q, -1, axis=0) - q
        t = np.clip(((point - q) * d).sum(1) / np.maximum((d * d).sum(1), 1e-12), 0, 1)
        best = min(best, float(np.hypot(*(q + d * t[:, None] - point).T).min()))
    return best


def edge_points(polygon, step=EDGE_STEP):
    q = polygon.points
    out = []
    for a, b in zip(q, np.roll(q, -1, axis=0)):
        n = max(1, math.ceil(np.hypot(*(b - a)) / step))
        out += [a + (b - a) * k / n for k in range(n)]
    return out


def tie_reach(cell):
    """Farthest point of N+ outside an n-well from a substrate tie (P+ outside an n-well), in um."""
    activ, well, psd = merged(cell, ACTIV), merged(cell, NWELL), merged(cell, PSD)
    nplus = gdstk.boolean(gdstk.boolean(activ, well, "not"), psd, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), well, "not")
    if not nplus:
        return 0.0
    if not ties:
        return math.inf
    return max(distance(p, ties) for poly in nplus for p in edge_points(poly))


def _edges(polygon):
    q = polygon.points
    return [(a, b) for a, b in zip(q, np.roll(q, -1, axis=0))]


def _facing(edges_a, edges_b, run):
    """Smallest gap between parallel edges of a and b whose projections overlap by more than run."""
    best = math.inf
    for a0, a1 in edges_a:
        for b0, b1 in edges_b:
            for axis in (0, 1):
                other = 1 - axis
                if abs(a0[other] - a1[other]) > 1e-9 or abs(b0[other] - b1[other]) > 1e-9:
                    continue   # both must run along this axis
                lo = max(min(a0[axis], a1[axis]), min(b0[axis], b1[axis]))
                hi = min(max(a0[axis], a1[axis]), max(b0[axis], b1[axis]))
                if hi - lo > run:
                    best = min(best, abs(a0[other] - b0[other]))
    return best


def wide_space(polygons, width, run, near=NEAR):
    """Smallest space from a part of a line wider than width to another shape, over a parallel run
    longer than run. The wide parts are what survives shrinking by width/2 and growing back."""
    best = math.inf
    for k, poly in enumerate(polygons):
        core = gdstk.offset(poly, -width / 2 - 1e-4)
        if not core:
            continue
        wide = gdstk.offset(core, width / 2 + 1e-4)
        edges = [e for w in wide for e in _edges(w)]
        (x0, y0), (x1, y1) = poly.bounding_box()
        for j, other in enumerate(polygons):
            if j == k:
                continue
            (u0, v0), (u1, v1) = other.bounding_box()
            if u0 > x1 + near or u1 < x0 - near or v0 > y1 + near or v1 < y0 - near:
                continue
            best = min(best, _facing(edges, _edges(other), run))
    return best


def rule_figures(top):
    """LU.b reach and, for each metal, (space found, space needed) beside its wide lines."""
    flat = top.copy(top.name + "_flat")
    flat.flatten()
    spaces = {}
    for level, (width, run, need) in WIDE.items():
        layer = TOPMETAL2 if level == "TM2" else METAL[level]
        shapes = merged(flat, layer)
        found = wide_space(shapes, width, run)
        spaces[level] = (found, need)
        if level != 1 and level != "TM2":
            widest = wide_space(shapes, WIDEST[0], WIDEST[1])
            if widest < WIDEST[2]:
                spaces[level] = (widest, WIDEST[2])
    return tie_reach(flat), spaces


def plot(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    flat = top.copy(top.name + "_plot")
    flat.flatten()
    fig, ax = plt.subplots(figsize=(9, 4), dpi=100)
    for layer, colour in ((NWELL, "#d8e8d0"), (EXTBLOCK, "#f0c8c8"), (ACTIV, "#5aa05a"), (GATPOLY, "#c03030"),
                          (METAL[1], "#4060c0"), (METAL[2], "#a050c0"), (METAL[3], "#d09020"),
                          (METAL[4], "#20a0a0"), (METAL[5], "#808080"), (TOPMETAL1, "#303030")):
        polys = [p.points for p in flat.get_polygons(layer=layer[0], datatype=layer[1])]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none", alpha=0.55))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("dolma_drv as drawn by scripts/layout_drv.py")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def report(reach, spaces):
    """Prints the figures; returns the rules that are out."""
    out = []
    print(f"substrate_tie_reach_um = {reach:.3f}   (LU.b: at most {TIE_REACH:g})")
    if reach > TIE_REACH:
        out.append("an N+ area lies beyond the substrate-tie reach (LU.b)")
    for level, (found, need) in spaces.items():
        name = "topmetal2" if level == "TM2" else f"metal{level}"
        shown = "none" if math.isinf(found) else f"{found:.3f}"
        print(f"{name}_wide_space_um = {shown}   (at least {need:g})")
        if found < need:
            out.append(f"{name}: {found:.3f} um beside a wide line, {need:g} needed")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "spice/dolma_drv.spice"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/dolma_drv.gds"))
    parser.add_argument("--png", default=None)
    args = parser.parse_args(argv)
    try:
        top, _ = build(args.netlist, args.gds, args.png)
    except LayoutError as e:
        print(f"layout_drv: {e}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"bounding_box_um = {x1 - x0:.2f} x {y1 - y0:.2f}")
    out = report(*rule_figures(top))
    for line in out:
        print(f"layout_drv: {line}", file=sys.stderr)
    return 1 if out else 0


if __name__ == "__main__":
    sys.exit(main())
