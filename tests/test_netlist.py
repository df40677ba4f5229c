import re
import pytest

from pathlib import Path

from dolma import netlist

CASES = Path(__file__).resolve().parent / "cases"


def known():
    return netlist.read_file(CASES / "netlist_known.spice")


def test_known_netlist_devices():
    cells = known()
    assert list(cells) == ["blk", "other"]
    blk = cells["blk"]
    assert blk.ports == ["vbat", "gnd", "in", "out"]
    names = [d.name for d in blk.devices]
    assert names == ["XM1", "XM2", "XR1", "XC1", "Cw0"]          # the commented XMNO is no device
    m1 = blk.devices[0]
    assert m1.nets == ["out", "in", "gnd", "gnd"] and m1.model == "sg13_hv_nmos"
    assert m1.params == {"w": "2.5u", "l": "0.45u"}              # the inline comment's w=99u is gone


def test_continuation_and_dollar_comment():
    m2 = known()["blk"].devices[1]
    assert m2.model == "sg13_hv_pmos"
    assert netlist.number(m2.params["w"]) == pytest.approx(12e-6)
    assert netlist.number(m2.params["pd"]) == pytest.approx(24.6e-6)
    assert "a" not in m2.params and len(m2.params) == 6


def test_resistor_and_parasitic():
    blk = known()["blk"]
    r1 = blk.devices[2]
    assert r1.nets == ["in", "mid", "gnd"] and r1.model == "rhigh"
    assert netlist.number(r1.params["l"]) == pytest.approx(184e-6)
    cw = blk.devices[4]
    assert cw.nets == ["out", "gnd"] and netlist.number(cw.params["value"]) == pytest.approx(1.8439e-15)


def test_lower_case_reading():
    cells = netlist.read((CASES / "netlist_known.spice").read_text(), lower=True)
    assert [d.name for d in cells["blk"].devices][:2] == ["xm1", "xm2"]


@pytest.mark.parametrize("text,value", [("12u", 12e-6), ("1.25meg", 1.25e6), ("-3.5e-3", -3.5e-3),
                                        (".5p", 0.5e-12), ("2K", 2e3), ("7", 7.0), ("1e3n", 1e-6)])
def test_numbers_with_scale_letters(text, value):
    assert netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2.3u", "12x", "u12", "", "12uF", "1e", "--1"])
def test_garbled_number_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text)


def test_garbled_netlists_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.read(".subckt a x\nXM1 x y gnd gnd sg13_hv_nmos w=1u l=1u\n")        # no .ends
    with pytest.raises(netlist.NetlistError):
        netlist.read("+ w=1u\n.subckt a x\n.ends a\n")                               # a stray '+'
    with pytest.raises(netlist.NetlistError):
        netlist.read(".subckt a x\nXM1 x w=1u y sg13_hv_nmos\n.ends a\n")            # net after a parameter
    with pytest.raises(netlist.NetlistError):
        netlist.subckt(known(), "dolma_ea")


def test_layout_reads_the_same_devices():
    import importlib.util
    root = Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("layout_ea", root / "scripts" / "layout_ea.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    ports, devices = layout.read_subckt(root / "spice" / "dolma_ea.spice")
    assert ports[:4] == ["vbat", "gnd", "vref", "fb"]
    names = [d[0] for d in devices]
    assert "XM1" in names and sum(bool(re.fullmatch(r"XKA\d+", n)) for n in names) == 10
    with pytest.raises(layout.LayoutError):
        layout.si("3.3.3u")
