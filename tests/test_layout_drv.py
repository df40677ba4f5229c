"""Tests of scripts/layout_drv.py: its two rule figures on small drawn cells, its channel packing, and its
netlist reading."""
import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import layout_drv as drv  # noqa: E402
from dolma import netlist  # noqa: E402

SCHEMATIC = ROOT / "spice" / "dolma_drv.spice"


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def shapes(cell, layer):
    return drv.merged(cell, layer)


# ---- LU.b reach ----

def test_tie_reach_is_the_far_corner():
    cell = gdstk.Cell("reach")
    rect(cell, drv.ACTIV, 0, 0, 1, 1)          # tie: P+ active
    rect(cell, drv.PSD, -0.2, -0.2, 1.2, 1.2)
    rect(cell, drv.ACTIV, 11, 0, 12, 1)        # N+ active, far corner 11 um from the tie
    assert drv.tie_reach(cell) == pytest.approx(11.0, abs=0.01)


def test_tie_reach_takes_the_nearer_of_two_ties():
    cell = gdstk.Cell("two_ties")
    for x in (0, 30):
        rect(cell, drv.ACTIV, x, 0, x + 1, 1)
        rect(cell, drv.PSD, x - 0.2, -0.2, x + 1.2, 1.2)
    rect(cell, drv.ACTIV, 5, 0, 25, 1)         # N+ between them; x = 15.5 lies 14.5 um from both
    assert drv.tie_reach(cell) == pytest.approx(14.5, abs=0.05)


def test_n_active_in_a_well_needs_no_tie():
    cell = gdstk.Cell("well")
    rect(cell, drv.ACTIV, 0, 0, 1, 1)
    rect(cell, drv.PSD, -0.2, -0.2, 1.2, 1.2)
    rect(cell, drv.ACTIV, 40, 0, 41, 1)
    rect(cell, drv.NWELL, 39, -1, 42, 2)
    assert drv.tie_reach(cell) == 0.0


def test_no_tie_is_out_of_reach():
    cell = gdstk.Cell("untied")
    rect(cell, drv.ACTIV, 0, 0, 1, 1)
    assert math.isinf(drv.tie_reach(cell))
    assert drv.report(drv.tie_reach(cell), {})


# ---- space beside wide lines ----

def test_space_beside_a_wide_metal2_line():
    cell = gdstk.Cell("m2")
    rect(cell, drv.METAL[2], 0, 0, 5, 1)       # 1 um wide
    rect(cell, drv.METAL[2], 1, 1.3, 4, 1.5)   # 0.3 um above it over a 3 um run
    rect(cell, drv.METAL[2], 0, -0.8, 0.5, -0.6)   # 0.6 um below, 0.5 um run: not this rule's
    assert drv.wide_space(shapes(cell, drv.METAL[2]), 0.39, 1.0) == pytest.approx(0.3, abs=1e-6)


def test_short_run_or_narrow_line_is_not_judged():
    cell = gdstk.Cell("short")
    rect(cell, drv.METAL[2], 0, 0, 5, 1)
    rect(cell, drv.METAL[2], 1, 1.1, 1.8, 1.3)     # 0.8 um run
    assert math.isinf(drv.wide_space(shapes(cell, drv.METAL[2]), 0.39, 1.0))
    narrow = gdstk.Cell("narrow")
    rect(narrow, drv.METAL[1], 0, 0, 5, 0.28)       # narrower than 0.3 um
    rect(narrow, drv.METAL[1], 0, 0.4, 5, 0.6)
    assert math.isinf(drv.wide_space(shapes(narrow, drv.METAL[1]), 0.3, 1.0))


def test_space_beside_a_wide_line_to_its_side():
    cell = gdstk.Cell("side")
    rect(cell, drv.METAL[1], 0, 0, 0.5, 6)         # 0.5 um wide, vertical
    rect(cell, drv.METAL[1], 0.7, 1, 0.9, 4)       # 0.2 um to its right over 3 um
    assert drv.wide_space(shapes(cell, drv.METAL[1]), 0.3, 1.0) == pytest.approx(0.2, abs=1e-6)


def test_plate_wider_than_10_um_needs_0_6():
    cell = gdstk.Cell("plate")
    rect(cell, drv.METAL[3], 0, 0, 12, 12)
    rect(cell, drv.METAL[3], 0, 12.5, 11, 12.7)    # 0.5 um over an 11 um run
    flat_spaces = drv.rule_figures(cell)[1]
    found, need = flat_spaces[3]
    assert (found, need) == (pytest.approx(0.5, abs=1e-6), 0.6)
    assert drv.report(0.0, {3: (found, need)})
    # the same neighbour over a 9 um run only needs 0.24
    short = gdstk.Cell("plate_short")
    rect(short, drv.METAL[3], 0, 0, 12, 12)
    rect(short, drv.METAL[3], 0, 12.5, 9, 12.7)
    found, need = drv.rule_figures(short)[1][3]
    assert (found, need) == (pytest.approx(0.5, abs=1e-6), 0.24)
    assert not drv.report(0.0, {3: (found, need)})


# ---- channel ----

def test_pack_shares_a_level_only_between_spans_apart():
    spans = {"a": (0, 10), "b": (12, 20), "c": (5, 15), "d": (30, 40)}
    # a margin of 1: b fits beside a; c meets both, so it takes a level of its own; d joins a and b
    assert drv.pack(spans, ["a", "b", "c", "d"], 1.0) == {"a": 0, "b": 0, "c": 1, "d": 0}
    # a margin of 3 keeps b off a's level, and the order matters: b first, then a beside it fails too
    assert drv.pack(spans, ["a", "b", "c", "d"], 3.0) == {"a": 0, "b": 1, "c": 2, "d": 0}
    assert drv.pack(spans, ["b", "a"], 3.0) == {"b": 0, "a": 1}


def test_pack_keeps_a_noisy_track_off_a_quiet_one_beside_it():
    spans = {"q": (0, 10), "n": (5, 15), "o": (0, 20), "b": (25, 45), "far": (30, 40)}
    assert drv.pack(spans, ["q", "n", "o"], 1.0) == {"q": 0, "n": 1, "o": 2}
    # n may not lie on the level next to q where their spans meet: o goes between them
    assert drv.pack(spans, ["q", "n", "o"], 1.0, ({"n"}, {"q"})) == {"q": 0, "n": 2, "o": 1}
    # a noisy track clear of the quiet one along the channel may lie next to it
    assert drv.pack(spans, ["q", "b", "far"], 1.0, ({"far"}, {"q"})) == {"q": 0, "b": 0, "far": 1}


def test_sensitive_tracks_on_top_the_first_highest():
    spans = {"vrep": (0, 100), "gnd": (0, 100), "ibias": (0, 50), "r1": (10, 40), "d1": (30, 45),
             "s2": (60, 80)}
    plan = drv.channel_plan(spans)
    low = max(plan[n] for n in ("vrep", "gnd", "ibias"))
    assert min(plan[n] for n in ("r1", "d1", "s2")) >= low + drv.SENSE_PITCH - 1e-9
    assert plan["r1"] == max(plan.values())                       # r1 nearest the islands
    assert plan["d1"] == pytest.approx(plan["r1"] - drv.SENSE_PITCH)  # d1 meets r1: one level down
    assert plan["s2"] == plan["r1"]                               # s2 is clear of r1: beside it
    assert plan["vrep"] == 0.0 and plan["gnd"] == pytest.approx(drv.PITCH)


# ---- netlist ----

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(drv.LayoutError):
        drv.read_cell(tmp_path / "none.spice")
    assert drv.main(["--netlist", str(tmp_path / "none.spice"), "--gds", str(tmp_path / "x.gds")]) == 1


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt dolma_drv vbat gnd gate\nXMPD gate w=5u r1 dgd gnd sg13_hv_nmos\n.ends\n")
    with pytest.raises(drv.LayoutError):
        drv.read_cell(bad)
    bad.write_text(".subckt dolma_drv vbat gnd gate\nXMPD gate r1 dgd gnd sg13_hv_nmos w=5q l=1u\n.ends\n")
    ports, devices = drv.read_cell(bad)
    with pytest.raises(drv.LayoutError):
        drv.mos_units(devices)
    bad.write_text(".subckt dolma_ea vbat gnd\n.ends\n")
    with pytest.raises(drv.LayoutError):
        drv.read_cell(bad)


def test_a_group_short_of_a_unit_fails(monkeypatch):
    # the replica's 48th unit drawn under another name: its group still names XMR48
    monkeypatch.setitem(drv.UNITS, "XMR", [f"XMR{k}" for k in range(1, 48)] + ["XMRX"])
    _, devices = drv.read_cell(SCHEMATIC)
    with pytest.raises(drv.LayoutError, match="XMR48"):
        drv.row_order(drv.mos_units(devices), drv.REPLICA_ROW)


def test_drawn_units_keep_the_schematic_sizes():
    cell = netlist.subckt(netlist.read_file(SCHEMATIC), "dolma_drv")
    devices = drv.drawn(cell.devices)
    replica = [d for d in devices if d.name.startswith("XMR")]
    assert len(replica) == 48
    assert sum(netlist.number(d.params["w"]) for d in replica) == pytest.approx(240e-6)
    pull_up = [d for d in devices if d.name in ("XMPU1", "XMPU2")]
    assert [netlist.number(d.params["w"]) for d in pull_up] == pytest.approx([10e-6, 10e-6])


def test_script_places_every_schematic_device(tmp_path):
    top, placed = drv.build(SCHEMATIC, tmp_path / "drv.gds")
    cell = netlist.subckt(netlist.read_file(SCHEMATIC), "dolma_drv")
    mos = [d for d in drv.drawn(cell.devices) if d.model in drv.MOS]
    fingers = {name: len(us) for name, us in drv.mos_units(mos).items()}
    assert sorted(placed) == sorted(n for n, k in fingers.items() for _ in range(k))
    assert sum(1 for d in cell.devices if d.model == "cap_cmim") == 4
    # the two output devices at the centre of the replica's 48 units
    replica = [n for n in placed if n in ("XMPD", "XMPS") or n.startswith("XMR")]
    assert replica[24:26] == ["XMPD", "XMPS"] and len(replica) == 50
    reach, spaces = drv.rule_figures(top)
    assert reach <= drv.TIE_REACH
    assert all(found >= need for found, need in spaces.values())


def test_a_width_off_the_grid_fails():
    device = netlist.Device("XM", ["d", "g", "s", "gnd"], "sg13_hv_nmos", {"w": "5.106u", "l": "1u"})
    with pytest.raises(drv.LayoutError, match="grid"):
        drv.mos_units([device])
