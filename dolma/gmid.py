import csv
import os
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(os.environ.get("DOLMA_GMID", Path(__file__).resolve().parents[1] / "build" / "gmid"))
W_TABLE = 10.0  # um, width of the tabulated devices
LINEAR = {"vgs", "vth", "vdsat", "gm_id", "L_um", "vds"}  # interpolated linearly across L


def _device(device):
    d = device.lower().replace("sg13_hv_", "")
    if d not in ("nmos", "pmos"):
        raise ValueError(f"gmid: unknown device {device!r} (nmos, pmos)")
    return d


def _read(name):
    return _load(Path(TABLES) / name)


@lru_cache(maxsize=None)
def _load(path):
    if not path.is_file():
        raise FileNotFoundError(f"gmid: no table {path}; run `make gmid`")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    head, data = rows[0], np.array(rows[1:], dtype=float)
    return {h: data[:, k] for k, h in enumerate(head)}


def _curve(device, L, corner, vds):
    """One tabulated length: the rows from the peak of gm/ID upwards, gm/ID rising."""
    t = _read(f"{_device(device)}_{corner}.csv")
    m = np.isclose(t["L_um"], L) & np.isclose(t["vds"], vds)
    if not m.any():
        raise ValueError(f"gmid: no {device} curve at L = {L} um, VDS = {vds} V, {corner}")
    k = np.argsort(t["vgs"][m])
    c = {h: v[m][k] for h, v in t.items()}
    top = int(np.argmax(c["gm_id"]))
    return {h: v[top:][::-1] for h, v in c.items()}


def lengths(device, corner="tt"):
    return sorted(set(_read(f"{_device(device)}_{corner}.csv")["L_um"]))


def _at_length(device, L, gm_id, corner, what, vds):
    c = _curve(device, L, corner, vds)
    g = np.asarray(gm_id, dtype=float)
    if np.any(g < c["gm_id"][0]) or np.any(g > c["gm_id"][-1]):
        raise ValueError(f"gmid: gm/ID {gm_id} outside {c['gm_id'][0]:.2f}..{c['gm_id'][-1]:.2f} "
                         f"for {device} L = {L} um, {corner}")
    if what not in c:
        raise ValueError(f"gmid: no column {what!r} (one of {', '.join(c)})")
    return np.interp(g, c["gm_id"], c[what])


def lookup(device, L, gm_id, corner="tt", what="id_w", vds=0.6):
    """A column of the table at (L, gm/ID): id_w (A/um), gm_gds, ft (Hz), cgg_w (F/um),
    vgs, vth, vdsat (V), gds, gm, id (A at W = 10 um), sid, sfl.
    Between tabulated lengths the value is interpolated in log L (and in log value)."""
    Ls = np.array(lengths(device, corner))
    if L < Ls[0] * 0.999 or L > Ls[-1] * 1.001:
        raise ValueError(f"gmid: L = {L} um outside {Ls[0]}..{Ls[-1]} um")
    k = int(np.argmin(np.abs(Ls - L)))
    if np.isclose(Ls[k], L):
        return _at_length(device, Ls[k], gm_id, corner, what, vds)
    i = int(np.searchsorted(Ls, L))
    L0, L1 = Ls[i - 1], Ls[i]
    y0 = _at_length(device, L0, gm_id, corner, what, vds)
    y1 = _at_length(device, L1, gm_id, corner, what, vds)
    x = (np.log(L) - np.log(L0)) / (np.log(L1) - np.log(L0))
    if what in LINEAR:
        return y0 + x * (y1 - y0)
    return np.exp(np.log(y0) + x * (np.log(y1) - np.log(y0)))


def width(device, L, gm_id, current, corner="tt", vds=0.6):
    """W in um that carries current (A) at this gm/ID."""
    return current / lookup(device, L, gm_id, corner, "id_w", vds)


def noise(device, L, gm_id, corner="tt", what="vn10", vds=0.6, W=W_TABLE):
    """Gate-referred noise (V/rtHz) at 10 Hz (vn10) or 1 kHz (vn1k) at width W (um),
    or the 1/f corner fc (Hz); tabulated lengths only."""
    t = _read(f"{_device(device)}_{corner}_noise.csv")
    m = np.isclose(t["L_um"], L) & np.isclose(t["vds"], vds)
    if not m.any():
        raise ValueError(f"gmid: no noise points at L = {L} um (tabulated: {sorted(set(t['L_um']))})")
    g = t["gm_id"][m]
    k = np.argsort(g)
    if np.any(np.asarray(gm_id) < g[k][0]) or np.any(np.asarray(gm_id) > g[k][-1]):
        raise ValueError(f"gmid: gm/ID {gm_id} outside the noise points {g[k][0]}..{g[k][-1]}")
    y = np.interp(gm_id, g[k], t[what][m][k])
    if what == "fc":
        return y
    return y * np.sqrt(W_TABLE / W)  # at fixed gm/ID and L, white and flicker power go as 1/W
