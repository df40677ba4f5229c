import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dolma import model, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def ea_groups(path):
    cells = netlist.read_file(path, lower=True)
    units = bench.mos(cells["dolma_ea"])
    return cells, units, bench.classify_ea(units)


def test_units_read_by_their_nets():
    _, units, groups = ea_groups(CASES / "model_ea_units.spice")
    assert "x20" not in units                       # a capacitor is no MOS unit
    assert units["x40"][5:] == pytest.approx((12e-6, 2e-6))   # continuation line read
    assert groups == {"x14": "pair_a", "x30": "pair_b", "x1": "copies", "x40": "sense_diode",
                      "x41": "sense_bias", "x6": "top_a", "x15": "top_b", "x7": "mirror_out",
                      "x29": "switch", "x25": "replica"}


def constants(text=None):
    path = CASES / "model_cells.spice"
    if text is not None:
        path = Path(text)
    cells, core = bench.read_cells(path, path)
    units = bench.mos(cells["dolma_ea"])
    return bench.constants(cells, core, units, bench.classify_ea(units))


def test_constants_read_from_the_netlist():
    k = constants()
    assert k["kx"] == pytest.approx(4.0)            # four copy units per sense diode
    assert k["copy_units"] == 4 and k["diode_units"] == 1
    assert k["sink_ratio"] == pytest.approx(2.0)
    assert k["caps"]["cm"]["units"] == 2            # both orders of the nets
    assert k["caps"]["cm"]["area_um2"] == pytest.approx(2 * 62.0 ** 2)
    assert k["caps"]["cout"]["units"] == 3
    assert k["caps"]["cb"]["unit_w"] == pytest.approx(55.0)
    assert k["resistors"]["rb"] == "rhigh w=0.5u l=340u"   # the inline comment is not read
    assert k["wires"] == {"gate": pytest.approx(0.3e-12), "vout": pytest.approx(1e-12),
                          "fb": pytest.approx(0.05e-12), "vref": 0.0, "ibias": 0.0}


def test_an_edit_to_the_cell_moves_kx(tmp_path):
    text = (CASES / "model_cells.spice").read_text().replace(
        "XMSA sd sa gnd gnd sg13_hv_nmos w=12u l=2u", "XMSA sd sa gnd gnd sg13_hv_nmos w=3u l=2u")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert constants(path)["kx"] == pytest.approx(16.0)      # a quarter-size diode: four times kx


def test_a_missing_capacitor_fails(tmp_path):
    text = (CASES / "model_cells.spice").read_text().replace("XCC vout sa cap_cmim w=18.3u l=18.3u\n", "")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        constants(path)


def test_a_garbled_size_fails(tmp_path):
    text = (CASES / "model_cells.spice").read_text().replace("XKA3 ka sa gnd gnd sg13_hv_nmos w=12u",
                                                            "XKA3 ka sa gnd gnd sg13_hv_nmos w=1.2.0u")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        constants(path)


def test_the_driver_cell_reads_past_its_comments():
    drv = netlist.read_file(ROOT / "spice" / "dolma_drv.spice", lower=True)["dolma_drv"]
    units = bench.mos(drv)
    assert units["xmbl"][:5] == ("vout", "xb", "gnd", "gnd", "sg13_hv_nmos")
    assert units["xmbl"][5:] == pytest.approx((56e-6, 4e-6))
    assert bench.resistor_between(drv, "ibias", "xb").startswith("rhigh w=0.5u l=")


def test_noise_term_of_each_path():
    groups = {"x14": "pair_a", "x40": "sense_diode", "x99": "other"}
    assert bench.term_of("xea.x14", groups) == "pair"
    assert bench.term_of("xea.x40", groups) == "multiplier"
    assert bench.term_of("xea.x99", groups) == "bias"
    assert bench.term_of("xdac.xu0_0", groups) == "dac"
    assert bench.term_of("rref", groups) == "reference"
    assert bench.pd_term_of("xpass.xmpass") == "pass"
    assert bench.pd_term_of("xpass.xr2a") == "pass_block"
    assert bench.pd_term_of("xdrv.xmpd") == "driver"


def test_device_totals_skip_their_parts():
    one = np.ones(3)
    vectors = {"onoise_n.xcore.xea.x14.nsg13_hv_nmos": 2 * one,
               "onoise_n.xcore.xea.x14.nsg13_hv_nmos_flicker": one,
               "onoise_n.xcore.xea.x14.nsg13_hv_nmos_idid": one,
               "onoise_n.xcore.xpass.xr1.nr1": 3 * one,
               "onoise_n.xcore.xpass.xr1.nr1_body thermal noise": one,
               "onoise_r.xcore.xc00.r1": 4 * one,
               "onoise_rref": 5 * one,
               "onoise_spectrum": one}
    totals = bench.device_totals(vectors)
    assert sorted(totals) == ["rref", "xcore.xc00", "xcore.xea.x14", "xcore.xpass.xr1"]
    assert totals["xcore.xpass.xr1"][0] == 3
    assert totals["rref"][0] == 5


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.table(tmp_path / "none.txt", 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency a b\n1 2 x\n")
    with pytest.raises(bench.BenchError):
        bench.table(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text("frequency a\n" + "".join(f"{k} 1 2\n" for k in range(1, 20)))
    with pytest.raises(bench.BenchError):
        bench.table(short, 1)


def test_complex_table_pairs_columns(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("frequency a b c d\n" + "".join(f"{k} {k} {-k} 2 0.5\n" for k in range(1, 12)))
    f, (a, b) = bench.complex_table(path, 2)
    assert a[2] == 3 - 3j and b[0] == 2 + 0.5j and f[-1] == 11


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "n.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n"
                   "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1\n\t2\n 1\t10\n")
    with pytest.raises(bench.BenchError):
        bench.raw_ascii(raw)


def test_decks_hold_what_they_claim():
    k = constants()
    k["blocks"] = "blocks_sch.spice"
    pd = bench.deck_pd("h.spice", "n.spice", 2.5, ["XIB ibias ibias 0 0 sg13_hv_nmos w=5u l=4u"], k)
    assert "Vmdg gate gd 0" in pd and "Vhold vout 0 dc 1.2 ac 0" in pd
    assert pd.count("meas dc vg_") == len(bench.LOADS)     # each load's gate from one DC sweep
    assert "set num_threads=1" in pd
    gates = {i: 1.5 for i in bench.LOADS}
    units = {"x1": ("sd", "sa", "gnd", "gnd", "sg13_hv_nmos", 1e-6, 1e-6),
             "x2": ("trim_a", "inm", "tail", "gnd", "sg13_hv_nmos", 1e-6, 1e-6),
             "x3": ("trim_b", "vref", "tail", "gnd", "sg13_hv_nmos", 1e-6, 1e-6)}
    ea = bench.deck_ea("h.spice", "n.spice", 2.5, 1.2, gates, units,
                       {"x1": "sense_diode", "x2": "pair_a", "x3": "pair_b"}, k)
    assert "Vmf fb fbe 0" in ea and "Veo eaout 0 dc 1.5 ac 0" in ea and "XDRV" not in ea
    assert "i(veo)/(2*(@n.xea.x2.nsg13_hv_nmos[gm])*(@n.xea.x3.nsg13_hv_nmos[gm])" in ea   # the pair's slope
    assert "noise v(no) vfb" in ea
    # the block decks take the pass, the driver and the DAC from the schematic copy
    assert ".include blocks_sch.spice" in pd and ".include blocks_sch.spice" in ea
    assert "dolma_pass_sch" in pd and "dolma_drv_sch" in pd and "dolma_dac_sch" in ea
    div = bench.deck_div("h.spice", "n.spice", 2.5, k)
    assert ".include blocks_sch.spice" in div and "dolma_pass_sch" in div


def test_incomplete_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_dac_units_read_by_their_nets():
    # an extraction's names: units found by gate ng and a bit's drain; a dummy, a reference diode and
    # a rounding unit are not bit units
    cell = netlist.subckt(netlist.read(
        ".subckt dolma_dac vbat gnd ibn trim_a trim_b\n"
        "X3 d5 ng gnd gnd sg13_hv_nmos w=0.6u l=25u\n"
        "X9 d0 ng gnd gnd sg13_hv_nmos w=0.6u l=25u\n"
        "X4 d5 ng gnd gnd sg13_hv_nmos w=0.6u l=25u\n"
        "X5 gnd gnd gnd gnd sg13_hv_nmos w=0.6u l=25u\n"
        "X6 ibn ibn gnd gnd sg13_hv_nmos w=0.6u l=25u\n"
        "X7 dh ng gnd gnd sg13_hv_nmos w=0.6u l=25u\n"
        ".ends dolma_dac\n", lower=True), "dolma_dac")
    geometry = bench.dac_geometry(cell)
    assert geometry == {"area": pytest.approx(15.0), "units": 3, "probe": "x9"}
    no_lsb = netlist.subckt(netlist.read(
        ".subckt dolma_dac gnd\nX3 d5 ng gnd gnd sg13_hv_nmos w=0.6u l=25u\n.ends dolma_dac\n",
        lower=True), "dolma_dac")
    with pytest.raises(bench.BenchError):
        bench.dac_geometry(no_lsb)


def test_schematic_blocks_are_renamed_copies(tmp_path):
    path, cells = bench.schematic_blocks(tmp_path)
    text = path.read_text()
    assert ".subckt dolma_pass_sch " in text and ".ends dolma_drv_sch" in text
    assert ".subckt dolma_pass " not in text
    assert any(d.name == "xmpass" for d in cells["dolma_pass"].devices)
    assert any(d.name == "xmbl" for d in cells["dolma_drv"].devices)


def test_schematic_blocks_fail_on_a_missing_cell(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    for cell in bench.SCHEMATIC_BLOCKS:
        (spice / f"{cell}.spice").write_text(f".subckt {cell} a\nR1 a 0 1\n.ends {cell}\n")
    (spice / "dolma_drv.spice").write_text(".subckt other a\nR1 a 0 1\n.ends other\n")
    with pytest.raises(bench.BenchError):
        bench.schematic_blocks(tmp_path, spice)


def test_pass_terms_read_by_their_nets():
    # an extraction with wire resistance: fingers either way round, nets named after their parent
    extracted = netlist.subckt(netlist.read(
        ".subckt dolma_pass vbat gnd gate vout fb iadp\n"
        "X0 vbat__l1 gate__l3 vout__l2 vbat__l0 sg13_hv_pmos w=20u l=0.45u\n"
        "X1 vout__l6 gate__l3 vbat__l7 vbat__l0 sg13_hv_pmos w=20u l=0.45u\n"
        "X92 iadp__l0 gate__l2 vbat__l9 vbat__l0 sg13_hv_pmos w=2u l=0.45u\n"
        "X31 fb__l5 vout__l56 gnd__l0 rppd l=77u w=1u\n"
        ".ends dolma_pass\n", lower=True), "dolma_pass")
    assert bench.pass_terms(extracted) == {"x0": "pass", "x1": "pass", "x92": "sense", "x31": "divider"}
    schematic = netlist.subckt(netlist.read_file(ROOT / "spice" / "dolma_pass.spice", lower=True),
                               "dolma_pass")
    terms = bench.pass_terms(schematic)
    assert terms["xmpass"] == "pass" and terms["xmsns"] == "sense" and terms["xr1"] == "divider"
    no_sense = netlist.subckt(netlist.read(
        ".subckt dolma_pass vbat vout fb\nX0 vout g vbat vbat sg13_hv_pmos w=1u l=1u\n"
        "X1 vout fb 0 rppd w=1u l=1u\n.ends dolma_pass\n", lower=True), "dolma_pass")
    with pytest.raises(bench.BenchError):
        bench.pass_terms(no_sense)
