import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dolma import gmid

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    r = subprocess.run([sys.executable, "scripts/gmid.py", "--out", str(out), "--corners", "tt"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    old, gmid.TABLES = gmid.TABLES, out
    yield out
    gmid.TABLES = old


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
