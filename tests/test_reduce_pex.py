import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import reduce_pex as rp  # noqa: E402

# two fingers of a PMOS between the meshes of vbat and vout, turned either way, a sense device on
# a far piece of vbat, a shorted dummy, capacitors on pieces
CELL = """* test cell
.subckt blk vbat gate vout gnd
X0 vout__a gate__a vbat__a vbat__b sg13_hv_pmos w=20u l=0.45u as=3.8p ad=3.8p ps=20.38u pd=20.38u
X1 vbat__c gate__a vout__b vbat__b sg13_hv_pmos w=20u l=0.45u as=3.8p ad=3.8p ps=20.38u pd=20.38u
X2 sns gate__a vbat__c vbat__b sg13_hv_pmos w=2u l=0.45u
X3 gnd gnd gnd gnd sg13_hv_nmos w=1u l=1u
R0 vbat vbat__a 1
R1 vbat vbat__c 3
R2 vout vout__a 2
R3 vout__a vout__b 2
R4 gate gate__a 10
C0 vout__b gnd 1f
C1 vout__a gnd 2f
C2 gate__a vout__a 0.5f
.ends blk
"""


def reduced(text=CELL):
    out, counts = rp.reduce(text)
    _, ports, devices, resistors, capacitors = rp.read(out)
    return ports, {d[0]: d for d in devices}, {r[0]: r for r in resistors}, capacitors, counts


def test_effective_resistance_known_answers():
    # equal shares of 1 A: taps through 1 and 3 Ohm read 0.5 and 1.5 V, mean 1.0
    r, volts = rp.effective([("p", "a", 1.0), ("p", "b", 3.0)], "p", ["a", "b"])
    assert r == pytest.approx(1.0)
    # a chain p -1- a -1- b with taps at a and b: 1.0 and 1.5 V, mean 1.25
    r, volts = rp.effective([("p", "a", 1.0), ("a", "b", 1.0)], "p", ["a", "b"])
    assert r == pytest.approx(1.25) and volts["b"] == pytest.approx(1.5)


def test_fingers_merge_with_their_mesh():
    ports, devices, resistors, capacitors, counts = reduced()
    assert ports == ["vbat", "gate", "vout", "gnd"]
    assert counts["merged"] == 2
    merged = [d for name, d in devices.items() if name.startswith("X0m")]
    assert len(merged) == 1
    _, nets, model, params = merged[0]
    assert params["w"] == "4e-05" and params["ng"] == "2"          # 40 um in two fingers
    assert rp.number(params["as"]) == pytest.approx(7.6e-12)
    assert sorted(nets[::2]) == ["vbat__merged", "vout__merged"]
    assert resistors["Rvbat_mesh"][3] == pytest.approx(1.0)       # 0.5 A through 1 and 3 Ohm
    assert resistors["Rvout_mesh"][3] == pytest.approx(2.5)       # a chain: 2 V and 3 V, mean 2.5
    assert resistors["Rgate_mesh"][3] == pytest.approx(10.0)
    # another device's terminals join the port nodes, though its source piece drops 1.5 V
    assert devices["X2"][1] == ["sns", "gate", "vbat", "vbat"]
    # the bodies' piece, on no resistor, joins the port node
    assert merged[0][1][3] == "vbat"


def test_dummies_dropped_and_capacitors_moved():
    _, devices, _, capacitors, _ = reduced()
    assert "X3" not in devices
    caps = {(a, b): c for _, a, b, c in capacitors}
    # vout__a (2 V) and vout__b (3 V) both join vout__merged (above 1.25 V): 1 fF + 2 fF
    assert caps[("gnd", "vout__merged")] == pytest.approx(3e-15)
    assert caps[("gate__merged", "vout__merged")] == pytest.approx(0.5e-15)


def test_garbled_or_broken_input_fails():
    with pytest.raises(rp.ReduceError):
        rp.reduce(CELL.replace(".ends blk\n", ""))                 # no .ends
    with pytest.raises(rp.ReduceError):
        rp.reduce(CELL.replace("R0 vbat vbat__a 1", "R0 vbat vbat__a 1x"))   # not a number
    with pytest.raises(rp.ReduceError):
        rp.reduce(CELL.replace("R0 vbat vbat__a 1", "R0 vbat vout__a 1"))    # joins two nets
    with pytest.raises(rp.ReduceError):
        rp.reduce(CELL.replace("R1 vbat vbat__c 3\n", ""))          # a finger's piece unreached


def test_lumped_nets_keep_no_mesh():
    out, counts = rp.reduce(CELL, lump=True)
    _, _, devices, resistors, capacitors = rp.read(out)
    assert not resistors and counts["merged"] == 2
    merged = [d for d in devices if d[0].startswith("X0m")][0]
    assert sorted(merged[1][::2]) == ["vbat", "vout"] and merged[1][1] == "gate"
    caps = {(a, b): c for _, a, b, c in capacitors}
    assert caps[("gnd", "vout")] == pytest.approx(3e-15)


def test_main_writes_nothing_on_a_missing_file(tmp_path):
    out = tmp_path / "out.spice"
    assert rp.main([str(tmp_path / "missing.spice"), "-o", str(out)]) == 1
    assert not out.exists()
