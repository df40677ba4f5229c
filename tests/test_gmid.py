import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dolma import gmid

ROOT = Path(__file__).resolve().parents[1]
KT_Q = 1.380649e-23 * 300.15 / 1.602176634e-19  # thermal voltage at 27 C, V

# Known answers from ngspice 45 on the kit's own sg13_hv devices, typed in from a deck apart from
# scripts/gmid.py: one device at W = 10 um and one at W = 20 um, L = 1 um, single finger
# (as/ad = W * 0.34 um), .lib cornerMOShv.lib mos_tt, .temp 27, |VDS| = 0.6 V, VSB = 0, a DC sweep
# of VGS in 1 mV steps, then .op and .noise (lin 2 10 1000, the drain open to AC through 1e12 H)
# at the VGS where gm/ID = 14 on the strong side of its peak:
#                           nmos          pmos
#   |VGS| at gm/ID 14       0.7017 V      0.7102 V
#   ID at W = 10 um         5.8268 uA     1.6740 uA
#   gm at W = 10 um         81.575 uS     23.434 uS
#   ID at W = 20 um         11.513 uA     3.3363 uA
#   gm at W = 20 um         161.37 uS     46.649 uS
#   gate noise, 10 Hz, W = 10 um    2047.0 nV/rtHz   2141.9 nV/rtHz
#   gate noise, 1 kHz, W = 10 um    205.09 nV/rtHz   153.02 nV/rtHz
#   gate noise, 10 Hz, W = 20 um    1444.1 nV/rtHz   1515.3 nV/rtHz
#   peak gm/ID of the sweep         28.86 1/V (VGS 0.443 V)   25.14 1/V (0.451 V)
KNOWN = {
    "nmos": {"vgs": 0.7017, "id10": 5.8268e-6, "gm10": 81.575e-6, "id20": 11.513e-6, "gm20": 161.37e-6,
             "vn10": 2047.0e-9, "vn1k": 205.09e-9, "vn10_w20": 1444.1e-9, "peak": 28.86},
    "pmos": {"vgs": 0.7102, "id10": 1.6740e-6, "gm10": 23.434e-6, "id20": 3.3363e-6, "gm20": 46.649e-6,
             "vn10": 2141.9e-9, "vn1k": 153.02e-9, "vn10_w20": 1515.3e-9, "peak": 25.14},
}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    r = subprocess.run([sys.executable, "scripts/gmid.py", "--out", str(out), "--corners", "tt"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    old, gmid.TABLES = gmid.TABLES, out
    yield out
    gmid.TABLES = old


# the tables against the kit's devices: a factor of 2 anywhere in ID/W, gm, gm/ID or the noise
# scaling fails these

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_known_operating_point(tables, device):
    k = KNOWN[device]
    assert gmid.lookup(device, 1, 14, what="vgs") == pytest.approx(k["vgs"], abs=0.003)
    assert gmid.lookup(device, 1, 14) == pytest.approx(k["id10"] / 10, rel=0.02)  # A/um
    assert gmid.lookup(device, 1, 14, what="id") == pytest.approx(k["id10"], rel=0.02)
    assert gmid.lookup(device, 1, 14, what="gm") == pytest.approx(k["gm10"], rel=0.02)
    # W for a current: 10 um carries id10 and 20 um carries id20 at the same gm/ID
    assert gmid.width(device, 1, 14, k["id10"]) == pytest.approx(10, rel=0.02)
    assert gmid.width(device, 1, 14, k["id20"]) == pytest.approx(20, rel=0.02)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_known_noise(tables, device):
    k = KNOWN[device]
    assert gmid.noise(device, 1, 14) == pytest.approx(k["vn10"], rel=0.03)
    assert gmid.noise(device, 1, 14, what="vn1k") == pytest.approx(k["vn1k"], rel=0.03)
    assert gmid.noise(device, 1, 14, W=20) == pytest.approx(k["vn10_w20"], rel=0.03)
    assert gmid.noise(device, 1, 14, W=40) == pytest.approx(k["vn10_w20"] / np.sqrt(2), rel=0.03)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_known_answers_are_physical(device):
    # the typed numbers themselves: at equal ID/W, twice the width carries twice the current and
    # twice the drain noise power, and its input-referred flicker power halves with the area
    k = KNOWN[device]
    assert k["id20"] / k["id10"] == pytest.approx(2, rel=0.02)
    assert (k["gm20"] * k["vn10_w20"]) ** 2 / (k["gm10"] * k["vn10"]) ** 2 == pytest.approx(2, rel=0.03)
    assert (k["vn10_w20"] / k["vn10"]) ** 2 == pytest.approx(0.5, rel=0.03)
    # flicker: the 10 Hz density is about 10 times the 1 kHz one (power as 1/f) for the NMOS
    if device == "nmos":
        assert k["vn10"] / k["vn1k"] == pytest.approx(10, rel=0.05)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_weak_inversion_gm_id(tables, device):
    # the peak of gm/ID is 1/(n kT/q), with n between 1 and 1.6 for a bulk device, and the kit's
    # own sweep put it at 28.9 (NMOS) and 25.1 (PMOS) 1/V at L = 1 um
    peak = max(gmid._curve(device, 1, "tt", 0.6)["gm_id"])
    assert 1 / (1.6 * KT_Q) < peak < 1 / KT_Q
    assert peak == pytest.approx(KNOWN[device]["peak"], rel=0.02)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_is_the_slope_of_id(tables, device):
    for L in gmid.lengths(device):
        c = gmid._curve(device, L, "tt", 0.6)
        k = np.argsort(c["vgs"])
        v, i, gm = c["vgs"][k], c["id"][k], c["gm"][k]
        slope = np.gradient(i, v)
        strong = gm / i < 12
        assert np.allclose(slope[strong][1:-1], gm[strong][1:-1], rtol=0.01)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_trends(tables, device):
    Ls = gmid.lengths(device)
    idw = [gmid.lookup(device, L, 14) for L in Ls]
    av = [gmid.lookup(device, L, 14, what="gm_gds") for L in Ls]
    ft = [gmid.lookup(device, L, 14, what="ft") for L in Ls]
    assert np.all(np.diff(idw) < 0) and np.all(np.diff(ft) < 0) and np.all(np.diff(av) > 0)
    g = np.array([6, 10, 14, 18])
    assert np.all(np.diff(gmid.lookup(device, 1, g)) < 0)


def test_between_lengths(tables):
    a, b = gmid.lookup("nmos", 1, 14), gmid.lookup("nmos", 2, 14)
    m = gmid.lookup("nmos", 1.5, 14)
    assert min(a, b) < m < max(a, b)
    assert gmid.width("nmos", 1, 14, 10e-6) == pytest.approx(10e-6 / a)


def test_out_of_range(tables):
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("nmos", 20, 14)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("pmos", 1, 40)
    with pytest.raises(ValueError, match="unknown device"):
        gmid.lookup("npn", 1, 14)
