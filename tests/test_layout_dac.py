import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_dac  # noqa: E402

SCHEMATIC = ROOT / "spice" / "dolma_dac.spice"


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def merged(cell, layer):
    return gdstk.boolean(layout_dac.polygons(cell, layer), [], "or")


# ---- LU.b reach ----

def test_tie_reach_far_corner():
    # N+ from x = 0 to 30, one tie ending at x = -3: the far end is 33 um away
    cell = gdstk.Cell("reach_one")
    box(cell, layout_dac.ACTIV, 0, 0, 30, 1)
    box(cell, layout_dac.ACTIV, -5, 0, -3, 1)
    box(cell, layout_dac.PSD, -5.1, -0.1, -2.9, 1.1)
    assert layout_dac.tie_reach(cell) == pytest.approx(33.0, abs=1e-6)


def test_tie_reach_between_two_ties_is_the_middle():
    # ties at both ends: every corner lies within 3 um, the middle 19 um from either
    cell = gdstk.Cell("reach_two")
    box(cell, layout_dac.ACTIV, 0, 0, 32, 1)
    for x0 in (-5, 35):
        box(cell, layout_dac.ACTIV, x0, 0, x0 + 2, 1)
        box(cell, layout_dac.PSD, x0 - 0.1, -0.1, x0 + 2.1, 1.1)
    assert layout_dac.tie_reach(cell) == pytest.approx(19.0, abs=layout_dac.SAMPLE)


def test_tie_reach_ignores_p_plus_and_wells():
    cell = gdstk.Cell("reach_wells")
    box(cell, layout_dac.ACTIV, 0, 0, 2, 1)
    box(cell, layout_dac.PSD, -0.1, -0.1, 2.1, 1.1)             # the tie itself
    box(cell, layout_dac.ACTIV, 50, 0, 60, 1)
    box(cell, layout_dac.NWELL, 49, -1, 61, 2)                  # in a well: not LU.b's
    box(cell, layout_dac.ACTIV, 5, 0, 6, 1)                     # N+ 3 um from the tie
    assert layout_dac.tie_reach(cell) == pytest.approx(4.0, abs=1e-6)


def test_tie_reach_without_a_tie_fails():
    cell = gdstk.Cell("no_tie")
    box(cell, layout_dac.ACTIV, 0, 0, 5, 1)
    with pytest.raises(layout_dac.LayoutError):
        layout_dac.tie_reach(cell)


# ---- space beside wide lines ----

def test_wide_metal2_space_known():
    cell = gdstk.Cell("m2")
    box(cell, layout_dac.METAL[2], 0, 0, 2, 20)                 # 2 um wide, 20 um run
    box(cell, layout_dac.METAL[2], 2.3, 0, 2.5, 3)              # 0.3 um beside it
    (space, need), (big, big_need) = layout_dac.wide_spaces(merged(cell, layout_dac.METAL[2]),
                                                            layout_dac.WIDE[2])
    assert space == pytest.approx(0.3, abs=1e-6) and need == 0.24
    assert math.isinf(big) and big_need == 0.6
    assert not layout_dac.failures(0.0, {2: [(space, need), (big, big_need)]})


def test_wide_metal2_space_too_close_fails():
    cell = gdstk.Cell("m2_close")
    box(cell, layout_dac.METAL[2], 0, 0, 2, 20)
    box(cell, layout_dac.METAL[2], 2.12, 5, 2.32, 8)            # 0.12 um: half of 0.24
    found = layout_dac.wide_spaces(merged(cell, layout_dac.METAL[2]), layout_dac.WIDE[2])
    assert found[0][0] == pytest.approx(0.12, abs=1e-6)
    assert layout_dac.failures(0.0, {2: found})


def test_ten_micron_class_needs_0_6():
    cell = gdstk.Cell("m3_plate")
    box(cell, layout_dac.METAL[3], 0, 0, 12, 12)
    box(cell, layout_dac.METAL[3], -0.6, 0, -0.4, 12)           # 0.4 um: enough for 0.24, not 0.6
    found = layout_dac.wide_spaces(merged(cell, layout_dac.METAL[3]), layout_dac.WIDE[3])
    assert [s for s, _ in found] == pytest.approx([0.4, 0.4], abs=1e-6)
    bad = layout_dac.failures(0.0, {3: found})
    assert len(bad) == 1 and "0.6" in bad[0]


def test_narrow_or_short_lines_are_not_judged():
    cell = gdstk.Cell("m1")
    box(cell, layout_dac.METAL[1], 0, 0, 0.25, 10)              # not wider than 0.3
    box(cell, layout_dac.METAL[1], 0.35, 0, 0.55, 10)
    box(cell, layout_dac.METAL[1], 5, 0, 5.5, 0.8)              # wide, but a run under 1 um
    box(cell, layout_dac.METAL[1], 5.6, 0, 5.8, 0.8)
    [(space, need)] = layout_dac.wide_spaces(merged(cell, layout_dac.METAL[1]), layout_dac.WIDE[1])
    assert math.isinf(space) and need == 0.22


def test_metal1_wide_line_beside_a_neighbour():
    cell = gdstk.Cell("m1_wide")
    box(cell, layout_dac.METAL[1], 0, 0, 0.6, 10)
    box(cell, layout_dac.METAL[1], 0.71, 0, 0.91, 10)           # 0.11 um: half of 0.22
    found = layout_dac.wide_spaces(merged(cell, layout_dac.METAL[1]), layout_dac.WIDE[1])
    assert found[0][0] == pytest.approx(0.11, abs=1e-6)
    assert layout_dac.failures(0.0, {1: found})


def test_reach_beyond_lu_b_fails():
    assert layout_dac.failures(20.5, {})
    assert not layout_dac.failures(19.5, {})


# ---- the schematic it reads ----

def test_missing_netlist_fails(tmp_path):
    assert layout_dac.main(["--netlist", str(tmp_path / "none.spice"),
                            "--gds", str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()


def test_garbled_netlist_fails(tmp_path):
    text = SCHEMATIC.read_text().replace("w=0.6u l=25u", "w=0.6x l=25u", 1)
    bad = tmp_path / "garbled.spice"
    bad.write_text(text)
    assert layout_dac.main(["--netlist", str(bad), "--gds", str(tmp_path / "out.gds")]) == 1


def test_dummy_count_must_match_the_ring(tmp_path):
    lines = [ln for ln in SCHEMATIC.read_text().splitlines() if not ln.startswith("XUX41 ")]
    short = tmp_path / "short.spice"
    short.write_text("\n".join(lines) + "\n")
    assert layout_dac.main(["--netlist", str(short), "--gds", str(tmp_path / "out.gds")]) == 1


def test_units_in_common_centroid():
    _, devices = layout_dac.read_subckt(SCHEMATIC)
    units, dummies, switches, resistor, cap = layout_dac.classify(devices)
    assert (len(units), len(dummies), len(switches)) == (70, 42, 14)
    placed, rows = layout_dac.assign(units)
    assert rows == 14 and len(placed) == 70
    assert sorted(u.name for u in placed.values()) == sorted(u.name for u in units)
    # every group but the two odd ones sits in pairs mirrored through the centre
    for (r, c), u in placed.items():
        if u.nets[0] in ("d0", "ibn"):
            continue
        assert placed[(rows - 1 - r, layout_dac.COLUMNS - 1 - c)].nets[0] == u.nets[0]
    assert layout_dac.centroid_error(placed, rows) <= 0.5 + 1e-9
    # the MSB reaches from the centre to the corners
    msb = [(r, c) for (r, c), u in placed.items() if u.nets[0] == "d5"]
    assert {0, 13} & {r for r, _ in msb} and {0, 4} & {c for _, c in msb}


def test_drawing_holds_every_device_of_the_schematic(tmp_path):
    gds = tmp_path / "dac.gds"
    (reach, spaces), (x0, y0, x1, y1), placed, rows = layout_dac.build(SCHEMATIC, gds)
    assert reach <= layout_dac.SUBSTRATE_TIE_REACH and not layout_dac.failures(reach, spaces)
    top = gdstk.read_gds(str(gds)).top_level()[0]
    names = [ref.cell.name for ref in top.references]
    _, devices = layout_dac.read_subckt(SCHEMATIC)
    mos = [d for d in devices if d.model == "sg13_hv_nmos"]
    assert sum(n.startswith("nmosHV") for n in names) == len(mos)
    assert sum(n.startswith("rppd") for n in names) == 1
    assert sum(n.startswith("cmim") for n in names) == 1
    labels = {lb.text for lb in top.labels}
    ports, _ = layout_dac.read_subckt(SCHEMATIC)
    assert labels == set(ports)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_reach_and_space_in_either_order(order):
    cell = gdstk.Cell(f"order{order[0]}")
    box(cell, layout_dac.ACTIV, -2, 0, 0, 1)
    box(cell, layout_dac.PSD, -2.1, -0.1, 0.1, 1.1)
    areas = [(2, 3), (10, 11)]                                  # N+ 3 and 11 um from the tie
    for k in order:
        box(cell, layout_dac.ACTIV, *areas[k][:1], 0, areas[k][1], 1)
    assert layout_dac.tie_reach(cell) == pytest.approx(11.0, abs=1e-6)

    metal = gdstk.Cell(f"order_m{order[0]}")
    box(metal, layout_dac.METAL[4], 0, 0, 1, 10)
    sides = [(1.5, 1.7), (-0.5, -0.3)]                          # 0.5 and 0.3 um beside it
    for k in order:
        box(metal, layout_dac.METAL[4], sides[k][0], 0, sides[k][1], 10)
    found = layout_dac.wide_spaces(merged(metal, layout_dac.METAL[4]), layout_dac.WIDE[4])
    assert found[0][0] == pytest.approx(0.3, abs=1e-6)
