"""Tests of what scripts/layout_pass.py measures and reads."""
import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import layout_pass as lp  # noqa: E402


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def merged(cell, layer):
    return gdstk.boolean(lp.polygons(cell, layer), [], "or")


# ---- LU.b reach ----

def reach_of(cell):
    return lp.substrate_tie_reach(merged(cell, lp.ACTIV), merged(cell, lp.NWELL),
                                  merged(cell, lp.PSD))


def test_reach_known_answer():
    cell = gdstk.Cell("reach")
    box(cell, lp.ACTIV, 0, 0, 1, 1)                 # N+ outside any well
    box(cell, lp.ACTIV, 11, 0, 12, 1)               # substrate tie
    box(cell, lp.PSD, 10.9, -0.1, 12.1, 1.1)
    # the far corner of the N+ square lies 11 um from the tie's edge
    assert reach_of(cell) == pytest.approx(11.0, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reach_takes_the_farthest_n_plus(order):
    cell = gdstk.Cell("reach2")
    areas = [(5, 0, 6, 1), (-15, 0, -14, 1)]        # 7 um and 27 um from the tie
    for k in order:
        box(cell, lp.ACTIV, *areas[k])
    box(cell, lp.ACTIV, 12, 0, 13, 1)
    box(cell, lp.PSD, 11.9, -0.1, 13.1, 1.1)
    assert reach_of(cell) == pytest.approx(27.0, rel=1e-3)


def test_n_plus_inside_a_well_is_not_counted():
    cell = gdstk.Cell("reach3")
    box(cell, lp.ACTIV, 0, 0, 1, 1)
    box(cell, lp.NWELL, -1, -1, 2, 2)
    box(cell, lp.ACTIV, 40, 0, 41, 1)
    box(cell, lp.PSD, 39.9, -0.1, 41.1, 1.1)
    assert reach_of(cell) == 0.0


def test_n_plus_with_no_tie_fails():
    cell = gdstk.Cell("reach4")
    box(cell, lp.ACTIV, 0, 0, 1, 1)
    with pytest.raises(lp.LayoutError):
        reach_of(cell)


# ---- the space beside wide lines ----

def test_wide_space_known_answer():
    cell = gdstk.Cell("wide")
    box(cell, lp.METAL[2], 0, 0, 5, 1)              # 1 um wide: a wide Metal2 line
    box(cell, lp.METAL[2], 0, 1.3, 5, 1.5)          # 0.3 um above it
    assert lp.wide_space(merged(cell, lp.METAL[2]), 0.39) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wide_space_takes_the_nearest_neighbour(order):
    cell = gdstk.Cell("wide2")
    box(cell, lp.METAL[3], 0, 0, 5, 1)
    neighbours = [(0, 1.5, 5, 1.7), (0, -0.45, 5, -0.25)]    # 0.5 um above, 0.25 um below
    for k in order:
        box(cell, lp.METAL[3], *neighbours[k])
    assert lp.wide_space(merged(cell, lp.METAL[3]), 0.39) == pytest.approx(0.25, abs=1e-6)


def test_narrow_lines_have_no_wide_space():
    cell = gdstk.Cell("wide3")
    box(cell, lp.METAL[2], 0, 0, 5, 0.3)
    box(cell, lp.METAL[2], 0, 0.5, 5, 0.8)
    assert math.isinf(lp.wide_space(merged(cell, lp.METAL[2]), 0.39))


def test_topmetal2_rule_and_report():
    cell = gdstk.Cell("wide4")
    box(cell, lp.METAL[7], 0, 0, 6, 60)             # wider than 5 um over 60 um
    box(cell, lp.METAL[7], 9, 0, 11, 60)            # 3 um beside it: short of TM2.bR's 5 um
    spaces = lp.wide_spaces(cell)
    assert spaces["topmetal2"] == (pytest.approx(3.0, abs=1e-6), 5.0)
    bad = lp.report(0.0, spaces, {}, ((0, 0), (11, 60)))
    assert "topmetal2_wide_space_um" in bad


def test_report_flags_a_current_above_its_rule():
    em = {"topmetal2_trunk": (17.0, None, 16.0, "mA/um"), "via1_column": (0.1, None, 0.4, "mA a via")}
    bad = lp.report(0.0, {}, em, ((0, 0), (1, 1)))
    assert bad == ["current_topmetal2_trunk"]
    assert lp.report(21.0, {}, {}, ((0, 0), (1, 1))) == ["substrate_tie_reach_um"]


# ---- the schematic it reads ----

SCHEMATIC = ROOT / "spice/dolma_pass.spice"


def test_reads_the_schematics_devices():
    ports, devices, resistors = lp.read_cell(SCHEMATIC)
    assert ports == ["vbat", "gnd", "gate", "vout", "fb", "iadp", "pass_h", "pass_hb"]
    assert int(devices["XMPASS"].params["ng"]) == sum(
        n for row in lp.ROWS for n in row if n != "sense")
    chain, dummies = lp.divider_order(resistors)
    assert [r.name for r, _ in chain] == ["XR1", "XR2A", "XR2B", "XR2C", "XR2D", "XR2E"]
    assert [node for _, node in chain] == ["fb", "r2a", "r2b", "r2c", "r2d", "gnd"]
    assert len(dummies) == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(lp.LayoutError):
        lp.read_cell(tmp_path / "none.spice")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SCHEMATIC.read_text().replace(".ends dolma_pass", ""))
    with pytest.raises(lp.LayoutError):
        lp.read_cell(garbled)


def test_finger_count_other_than_the_rows_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.read_text().replace("w=3000u l=0.45u ng=150", "w=2960u l=0.45u ng=148"))
    with pytest.raises(lp.LayoutError, match="fingers"):
        lp.build(other, tmp_path / "other.gds")


def test_divider_with_a_missing_unit_fails(tmp_path):
    other = tmp_path / "cut.spice"
    other.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                               if not line.startswith("XR2C")) + "\n")
    _, _, resistors = lp.read_cell(other)
    with pytest.raises(lp.LayoutError):
        lp.divider_order(resistors)


def test_drawing_holds_the_schematics_transistors(tmp_path):
    reach, spaces, em, _ = lp.build(SCHEMATIC, tmp_path / "pass.gds")
    library = gdstk.read_gds(str(tmp_path / "pass.gds"))
    top = next(c for c in library.top_level() if c.name == "dolma_pass")
    top.flatten()
    gates = gdstk.boolean(lp.polygons(top, lp.GATPOLY), lp.polygons(top, lp.ACTIV), "and")
    # every finger stands upright: its channel width is its height
    widths = [round(g.bounding_box()[1][1] - g.bounding_box()[0][1], 2) for g in gates]
    # 150 pass fingers of 20 um, the 2 um sense device, S2 (4 um) and the discharge switch (1 um)
    assert widths.count(20.0) == 150
    assert sorted(w for w in widths if w != 20.0) == [1.0, 2.0, 4.0]
    assert reach <= lp.SUBSTRATE_TIE_REACH
    assert all(value <= limit for value, _, limit, _ in em.values())
