#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNER_LIB = KIT / "models" / "cornerMOShv.lib"

W = 10.0  # um, table width
Z1 = 0.34  # um, source/drain length of a single finger (kit default)
DEVICES = {
    "nmos": {"cell": "sg13_hv_nmos", "sign": 1.0, "L": [0.45, 0.6, 1.0, 2.0, 4.0, 8.0]},
    "pmos": {"cell": "sg13_hv_pmos", "sign": -1.0, "L": [0.4, 0.6, 1.0, 2.0, 4.0, 8.0]},
}
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", -40.0), "ff": ("mos_ff", 85.0)}
VDS = [0.6, 1.2]
VGS_MAX = 2.0
VGS_STEP = 0.01
OP_VARS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss", "sid", "sfl"]
GMID_POINTS = [6.0, 10.0, 14.0, 18.0, 22.0]
NOISE_FREQS = [10.0, 1000.0]
COLUMNS = [
    "L_um", "vds", "vgs", "id", "gm", "gds", "gm_id", "id_w", "gm_gds", "cgg_w", "ft",
    "vth", "vdsat", "sid", "sfl",
]
NOISE_COLUMNS = ["L_um", "vds", "gm_id", "vgs", "vn10", "vn1k", "fc"]


def instances(dev):
    """(index, L, VDS) of every device on the table deck."""
    return [(i, L, v) for i, (L, v) in enumerate((L, v) for v in VDS for L in DEVICES[dev]["L"])]


def netlist(dev, corner):
    lib, temp = CORNERS[corner]
    cell, s = DEVICES[dev]["cell"], DEVICES[dev]["sign"]
    area = W * Z1
    perim = 2 * (W + Z1)
    lines = [
        f"* gm/ID table {dev} {corner}",
        f".lib {CORNER_LIB} {lib}",
        f".temp {temp}",
        ".options gmin=1e-15 reltol=1e-5 abstol=1e-15",
        f"vg g 0 dc {s * 0.8} ac 1",
    ]
    for i, L, v in instances(dev):
        lines += [
            f"vd{i} s{i} 0 {s * v}",
            f"ld{i} s{i} d{i} 1e12",  # DC short, open for .noise
            f"x{i} d{i} g 0 0 {cell} w={W}u l={L}u as={area:.4f}p ad={area:.4f}p "
            f"ps={perim:.4f}u pd={perim:.4f}u",
        ]
    return lines


def opvec(dev, i, var):
    return f"@n.x{i}.n{DEVICES[dev]['cell']}[{var}]"


def run_ngspice(run, name, lines):
    deck = run / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=env,
                         capture_output=True, text=True)
    (run / f"{name}.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        sys.exit(f"gmid: ngspice failed on {deck} (see {name}.log)")


def read_wrdata(path):
    """wrdata with wr_vecnames: a header of names, then one row a point."""
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"gmid: {path}: {len(names)} names but {data.shape[1]} columns")
    return names, data


def sweep(run, dev, corner):
    s = DEVICES[dev]["sign"]
    name = f"{dev}_{corner}_dc"
    vecs = [opvec(dev, i, v) for i, _, _ in instances(dev) for v in OP_VARS]
    lines = netlist(dev, corner) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vecs),
        f"dc vg 0 {s * VGS_MAX} {s * VGS_STEP}",
        f"wrdata {name}.dat " + " ".join(vecs),
        ".endc",
    ]
    run_ngspice(run, name, lines)
    names, data = read_wrdata(run / f"{name}.dat")
    col = {n: k for k, n in reversed(list(enumerate(names)))}
    vgs = np.abs(data[:, 0])
    rows = []
    for i, L, v in instances(dev):
        op = {var: np.abs(data[:, col[opvec(dev, i, var)]]) for var in OP_VARS}
        ids, gm, gds = op["ids"], op["gm"], op["gds"]
        cgg = op["cgg"] + op["cgsol"] + op["cgdol"]  # PSP cgg leaves out the overlaps
        for k in range(len(vgs)):
            if ids[k] <= 0 or gds[k] <= 0 or cgg[k] <= 0:
                continue
            rows.append([
                L, v, vgs[k], ids[k], gm[k], gds[k], gm[k] / ids[k], ids[k] / W,
                gm[k] / gds[k], cgg[k] / W, gm[k] / (2 * math.pi * cgg[k]),
                op["vth"][k], op["vdss"][k], op["sid"][k], op["sfl"][k],
            ])
    return np.array(rows)


def branch(table, L, vds):
    """Rows of one curve from the peak of gm/ID upwards (gm/ID falling with VGS)."""
    t = table[(table[:, 0] == L) & (table[:, 1] == vds)]
    t = t[np.argsort(t[:, 2])]
    k = int(np.argmax(t[:, 6]))
    return t[k:]


def at_gmid(table, L, vds, gm_id, column):
    b = branch(table, L, vds)
    g = b[:, 6][::-1]
    if gm_id < g[0] or gm_id > g[-1]:
        return float("nan")
    return float(np.interp(gm_id, g, b[:, COLUMNS.index(column)][::-1]))


def noise(run, dev, corner, table):
    """Gate-referred noise at 10 Hz and 1 kHz, from .noise at each gm/ID point."""
    s = DEVICES[dev]["sign"]
    name = f"{dev}_{corner}_noise"
    points = []
    for i, L, v in instances(dev):
        for g in GMID_POINTS:
            vgs = at_gmid(table, L, v, g, "vgs")
            if not math.isnan(vgs):
                points.append((i, L, v, g, vgs))
    out = run / f"{name}.dat"
    out.unlink(missing_ok=True)
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite"]
    for i, L, v, g, vgs in points:
        ctl += [
            f"alter vg dc = {s * vgs:.6f}",
            f"noise v(d{i}) vg lin 2 {NOISE_FREQS[0]} {NOISE_FREQS[1]}",
            "setplot noise1",
            f"wrdata {out.name} inoise_spectrum",
            "destroy all",
        ]
    run_ngspice(run, name, netlist(dev, corner) + ctl + [".endc"])
    d = np.loadtxt(out, ndmin=2)
    if d.shape != (2 * len(points), 2):
        sys.exit(f"gmid: {out}: {d.shape[0]} rows for {len(points)} noise points")
    rows = []
    for n, (i, L, v, g, vgs) in enumerate(points):
        vn10, vn1k = d[2 * n, 1], d[2 * n + 1, 1]
        # 1/f corner: flicker power (10 Hz, 1 kHz) over the channel's white noise sid/gm^2
        white = at_gmid(table, L, v, g, "sid") / at_gmid(table, L, v, g, "gm") ** 2
        f10, f1k = vn10 ** 2 - white, vn1k ** 2 - white
        fc = float("nan")
        if f10 > 0 and f1k > 0 and f10 > f1k:
            ef = math.log(f10 / f1k) / math.log(NOISE_FREQS[1] / NOISE_FREQS[0])
            fc = NOISE_FREQS[0] * (f10 / white) ** (1 / ef)
        rows.append([L, v, g, vgs, vn10, vn1k, fc])
    return np.array(rows)


def write_csv(path, header, rows, fmt="%.6g"):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        for r in rows:
            w.writerow([fmt % x for x in r])


def summary(tables, noises, corners):
    gs = GMID_POINTS
    head = lambda name: f" | {name:<12s}" + "".join(f"{g:>8g}" for g in gs)
    cells = lambda xs, f: " |             " + "".join(f % x for x in xs)
    out = [f"sg13_hv MOS at W = {W:g} um, VSB = 0; columns at gm/ID = "
           + ", ".join(f"{g:g}" for g in gs) + " 1/V (nan: out of reach)"]
    for corner in corners:
        for dev in DEVICES:
            key = (dev, corner)
            if key not in tables:
                continue
            t = tables[key]
            _, temp = CORNERS[corner]
            for vds in VDS:
                out.append(f"\n{DEVICES[dev]['cell']}  {corner} {temp:g} C  |VDS| = {vds} V")
                out.append("  L/um  vth/V" + head("ID/W uA/um") + head("VGS V")
                           + head("gm/gds") + head("ft MHz"))
                for L in DEVICES[dev]["L"]:
                    b = branch(t, L, vds)
                    vth = float(np.median(b[:, COLUMNS.index("vth")]))
                    idw = [at_gmid(t, L, vds, g, "id_w") * 1e6 for g in gs]
                    vgs = [at_gmid(t, L, vds, g, "vgs") for g in gs]
                    av = [at_gmid(t, L, vds, g, "gm_gds") for g in gs]
                    ft = [at_gmid(t, L, vds, g, "ft") / 1e6 for g in gs]
                    out.append(f"  {L:4g}  {vth:5.3f}" + cells(idw, " %7.3g") + cells(vgs, " %7.3f")
                               + cells(av, " %7.0f") + cells(ft, " %7.4g"))
                if key in noises and vds == VDS[0]:
                    n = noises[key]
                    out.append("  gate noise at W = 10 um: nV/rtHz at 10 Hz, at 1 kHz; "
                               "1/f corner kHz (flicker scales as 1/sqrt(W*L))")
                    out.append("  L/um       " + head("10 Hz") + head("1 kHz") + head("corner kHz"))
                    for L in DEVICES[dev]["L"]:
                        r = n[(n[:, 0] == L) & (n[:, 1] == vds)]
                        pick = lambda c: [r[r[:, 2] == g][0, c] if np.any(r[:, 2] == g)
                                          else float("nan") for g in gs]
                        out.append(f"  {L:4g}       " + cells(np.array(pick(4)) * 1e9, " %7.0f")
                                   + cells(np.array(pick(5)) * 1e9, " %7.0f")
                                   + cells(np.array(pick(6)) / 1e3, " %7.1f"))
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--no-noise", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    run = Path(a.out)
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", run / ".spiceinit")
    corners = [c for c in a.corners.split(",") if c]
    jobs = [(d, c) for c in corners for d in DEVICES]

    def one(job):
        dev, corner = job
        t = sweep(run, dev, corner)
        write_csv(run / f"{dev}_{corner}.csv", COLUMNS, t)
        n = None
        if not a.no_noise:
            n = noise(run, dev, corner, t)
            write_csv(run / f"{dev}_{corner}_noise.csv", NOISE_COLUMNS, n)
        return job, t, n

    tables, noises = {}, {}
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        for (dev, corner), t, n in pool.map(one, jobs):
            tables[(dev, corner)] = t
            if n is not None:
                noises[(dev, corner)] = n
    text = summary(tables, noises, corners)
    (run / "summary.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
