import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dolma import op

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# ngspice 45 on the kit's sg13_hv devices at tt, 27 C: an NMOS (10/1 um) at VGS 0.8 V, VDS 0.6 V
# and a PMOS (10/1 um) at VSG 1.2 V whose drain a 100 kOhm pulls to 0.09 V from its source, as
# printed (typed in from that run)
PRINTED = """\
@n.x1.nsg13_hv_nmos[ids] = 1.790594e-05
@n.x1.nsg13_hv_nmos[vgs] = 8.000000e-01
@n.x1.nsg13_hv_nmos[vds] = 6.000000e-01
@n.x1.nsg13_hv_nmos[vdss] = 1.889721e-01
@n.x1.nsg13_hv_nmos[vgt] = 1.830409e-01
@n.x1.nsg13_hv_nmos[vsb] = -5.76920e-13
@n.xp.nsg13_hv_pmos[ids] = 1.909763e-05
@n.xp.nsg13_hv_pmos[vgs] = 1.200000e+00
@n.xp.nsg13_hv_pmos[vds] = 9.023734e-02
@n.xp.nsg13_hv_pmos[vdss] = 3.698440e-01
@n.xp.nsg13_hv_pmos[vgt] = 5.238988e-01
@n.xp.nsg13_hv_pmos[vsb] = -3.86358e-14
"""

DECK = """* one NMOS in saturation, one PMOS in triode, one NMOS off, one NMOS below threshold
.lib {kit}/models/cornerMOShv.lib mos_tt
vg g 0 0.8
vd d 0 0.6
x1 d g 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp dp g vb vb sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vb vb 0 2.0
rp dp 0 100k
xoff d 0 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vw w 0 0.5
xw d w 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vh h 0 3.5
xh h g 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.control
set num_threads=1
op
{prints}
.endc
.end
"""


HV = {"vgs": 3.0, "vgd": 3.0, "vgb": 3.0, "vds": 3.0, "vdb": 1.6, "vsb": 1.6}


def test_soa_terminal_voltages():
    p = {"ids": 1e-6, "vgs": 0.8, "vds": 2.5, "vdss": 0.2, "vgt": 0.2, "vsb": 0.0}
    t = op.terminal(p)
    assert t == {"vgs": 0.8, "vds": 2.5, "vsb": 0.0, "vgd": pytest.approx(1.7), "vgb": 0.8, "vdb": 2.5}
    assert op.soa(p, HV) == [("vdb", 2.5, 1.6)]
    assert op.soa({**p, "vds": 1.6005}, HV) == []  # within the 1 mV slack
    assert [n for n, _, _ in op.soa({**p, "vgs": 3.3, "vds": 0.1}, HV)] == ["vgs", "vgd", "vgb"]


def test_known_answer_as_printed():
    p = op.parse(PRINTED, expected=["x1", "xp"])
    assert op.region(p["x1"]) == "sat"
    assert op.margin(p["x1"]) == pytest.approx(0.6 - 0.1889721, abs=1e-6)
    assert op.region(p["xp"]) == "triode"
    assert op.margin(p["xp"]) == pytest.approx(0.09023734 - 0.369844, abs=1e-6)


def test_regions():
    base = {"ids": 1e-6, "vgs": 0.7, "vds": 0.5, "vdss": 0.1, "vgt": 0.05}
    assert op.region(base) == "sat"
    assert op.region({**base, "vgt": -0.05}) == "weak"
    assert op.region({**base, "vgt": -0.3}) == "off"
    assert op.region({**base, "vds": 0.05}) == "triode"
    assert op.margin({**base, "vds": 0.05}) == pytest.approx(-0.05)


def test_ngspice_known_answer(tmp_path):
    prints = "\n".join(f"print @n.{d}.nsg13_hv_{t}mos[{p}]" for d, t in
                       (("x1", "n"), ("xp", "p"), ("xoff", "n"), ("xw", "n"), ("xh", "n")) for p in op.PARAMS)
    (tmp_path / "t.cir").write_text(DECK.format(kit=KIT, prints=prints))
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    r = subprocess.run(["ngspice", "-b", "t.cir"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    p = op.parse(r.stdout, expected=["x1", "xp", "xoff", "xw", "xh"])
    assert p["x1"]["vds"] == pytest.approx(0.6, abs=1e-6)
    assert op.margin(p["x1"]) == pytest.approx(0.411, abs=0.01)
    assert op.region(p["x1"]) == "sat"
    # the PMOS carries 19.1 uA through 100 kOhm: its drain 1.91 V, 0.09 V under its source
    assert p["xp"]["ids"] * 1e5 == pytest.approx(2.0 - p["xp"]["vds"], rel=1e-3)
    assert op.region(p["xp"]) == "triode" and op.margin(p["xp"]) < -0.2
    assert op.region(p["xoff"]) == "off"
    assert op.region(p["xw"]) == "weak" and op.margin(p["xw"]) > 0.4
    # the kit's hv card: VDS_MAX 3.0 V, VDB_MAX 1.6 V; 3.5 V on a drain over a grounded body
    # exceeds both, 0.6 V exceeds neither
    assert op.soa(p["x1"], HV) == []
    assert {n: round(v, 3) for n, v, _ in op.soa(p["xh"], HV)} == {"vds": 3.5, "vdb": 3.5}


@pytest.mark.parametrize("text, message", [
    ("", "no device parameter lines"),
    ("vout_end = 1.2\n", "no device parameter lines"),
    (PRINTED.replace("1.889721e-01", "nan"), "not finite"),
    (PRINTED.replace("1.889721e-01", "0.18x"), "not a number"),
    (PRINTED.replace("@n.x1.nsg13_hv_nmos[vgt] = 1.830409e-01\n", ""), "no vgt"),
    (PRINTED + "@n.x1.nsg13_hv_nmos[vds] = 6.000000e-01\n", "printed twice"),
    (PRINTED + "@n.x1.nsg13_hv_nmos[gm] = 1e-4\n", "not one of"),
    (PRINTED.replace("@n.x1.nsg13_hv_nmos[ids] = 1.790594e-05", "@n.x1.nsg13_hv_nmos[ids] ="), "not a device"),
    (PRINTED.replace("@n.xp.nsg13_hv_pmos[ids] = 1.909763e-05",
                     "@n.xp.nsg13_hv_pmos[ids] = 1.909763e-05 1.9e-05"), "not a device"),
])
def test_garbled_fails(text, message):
    with pytest.raises(op.OpError, match=message):
        op.parse(text)


def test_devices_must_match_the_netlist():
    with pytest.raises(op.OpError, match="not printed"):
        op.parse(PRINTED, expected=["x1", "xp", "x2"])
    with pytest.raises(op.OpError, match="does not hold"):
        op.parse(PRINTED, expected=["x1"])
