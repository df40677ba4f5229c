#!/usr/bin/env python3
"""Operating-point report of the whole regulator: every MOS device's region and its margin
|vds| - |vdsat| at 10 mA and at no load, at each corner of the specification, printed as a table
and written to doc/op_report.md.

The decks are plain ngspice: the kit's corner libraries as signoff's bench headers load them
(cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT, cornerDIO), the corners' rail, vdig and
temperature from signoff/dolma.limits.toml, the [spice] options of signoff/dolma.toml, every block as
its schematic (spice/*.spice), and the static regulation fixture of the benches (benches/regulate.inc:
run and pass_en high, code 100000). A transient of 8 us takes the fixture's latch clock pulse at
1 us, so the latch is read decided, not at its metastable operating point, and ramps the 10 mA load
in from 2 to 3 us (the fixture's operating point does not converge with it in place); the devices
are read at its end, vout averaged over its last microsecond. dolma/op.py reads what ngspice prints.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dolma import netlist, op  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
TOP = "dolma"
TOP_INSTANCE = "xdut"  # benches/regulate.inc: XDUT ... dolma
LOADS = {"10 mA": 1e-2, "no load": None}
T_LOAD = ("2u", "3u")  # the load ramps in over 1 us, after the latch's clock pulse
T_END = "8u"


class ReportError(RuntimeError):
    pass


# ---- netlist ------------------------------------------------------------------------------------

def subcircuits(files):
    """{name: [(instance, model, params)]} of the X instances of every .subckt in the files, in
    lower case (dolma/netlist.py reads them)."""
    subs = {}
    for path in files:
        try:
            cells = netlist.read_file(path, lower=True)
        except netlist.NetlistError as e:
            raise ReportError(str(e)) from None
        for name, cell in cells.items():
            subs[name] = [(d.name, d.model, d.params) for d in cell.devices if d.name.startswith("x")]
    return subs


def mos_devices(subs, top=TOP, prefix=TOP_INSTANCE):
    """[(path, model, w, l)] of every MOS under the top, paths as ngspice names them."""
    if top not in subs:
        raise ReportError(f"no subcircuit {top}")
    out = []
    for inst, model, params in subs[top]:
        path = f"{prefix}.{inst}"
        if model in MOS_MODELS:
            out.append((path, model, params.get("w", "?"), params.get("l", "?")))
        elif model in subs:
            out.extend(mos_devices(subs, model, path))
    return out


def soa_limits(model):
    """{vgs: V, ...} from the kit's PSP card of the model: VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX,
    VDB_MAX, VSB_MAX."""
    kind = model.split("_")[1]  # hv or lv
    card = f"sg13g2_{kind}_{model.split('_')[2]}_psp"
    text = (KIT / "models" / f"sg13g2_mos{kind}_parm.lib").read_text()
    m = re.search(rf"^\.model\s+{card}\s.*?(?=^\.model|\Z)", text, re.M | re.S)
    if not m:
        raise ReportError(f"no card {card} in the kit")
    out = {}
    for name in op.SOA:
        v = re.search(rf"\b{name.upper()}_MAX\s*=\s*([0-9.eE+-]+)", m.group(0))
        if not v:
            raise ReportError(f"card {card} has no {name.upper()}_MAX")
        out[name] = float(v.group(1))
    return out


# ---- decks --------------------------------------------------------------------------------------

def corners():
    """The specification's corners, in its order."""
    data = tomllib.loads((ROOT / "signoff" / "dolma.limits.toml").read_text())
    out = []
    for c in data.get("corner", []):
        out.append({"name": c["name"], "process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                    "res": c.get("res", "typ"), "cap": c.get("cap", "typ"), "hbt": c.get("hbt", "typ"),
                    "params": c.get("params", {})})
    if not out:
        raise ReportError("no [[corner]] in signoff/dolma.limits.toml")
    return out


def spice_options():
    data = tomllib.loads((ROOT / "signoff" / "dolma.toml").read_text())
    return data.get("spice", {}).get("options", "")


def header(c):
    p = c["process"]
    lines = [f"* op report at {c['name']}: {p}, {c['vdd']} V, {c['temp']} C",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{p}",
             f".lib {KIT}/models/cornerMOShv.lib mos_{p}",
             f".lib {KIT}/models/cornerRES.lib res_{c['res']}",
             f".lib {KIT}/models/cornerCAP.lib cap_{c['cap']}",
             f".lib {KIT}/models/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {KIT}/models/cornerDIO.lib dio_{p}",
             f".option seed=1 {spice_options()}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c["params"].items()]
    return lines


def fixture():
    text = (ROOT / "benches" / "regulate.inc").read_text()
    text = text.replace("$PDK_ROOT", str(PDK_ROOT)).replace("$ROOT", str(ROOT))
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and m.group(1).startswith(str(ROOT)):
            out += Path(m.group(1)).read_text().splitlines()  # the bench's own sources, inlined
        else:
            out.append(line)
    return out


def deck(c, iload, devices, cells):
    lines = header(c) + [f".include {f}" for f in cells]
    lines += [".param vbat_ac=0 vref_ac=0 vbat_sweep=0"] + fixture()
    if iload is not None:
        # the fixture's operating point does not converge with the load in place, so it ramps in
        lines.append(f"Iload vout 0 pwl(0 0 {T_LOAD[0]} 0 {T_LOAD[1]} {iload})")
    lines += [".control", "set num_threads=1", f"tran 10n {T_END} 0 50n",
              f"meas tran vout_end avg v(vout) from={int(T_END[:-1]) - 1}u to={T_END}"]
    for path, model, _, _ in devices:
        for p in op.PARAMS:
            lines.append(f"print @n.{path}.n{model}[{p}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_one(work, c, load, iload, devices, cells):
    name = f"{c['name']}_{'noload' if iload is None else 'i' + format(iload, 'g')}"
    run = work / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", run / ".spiceinit")
    (run / "run.sp").write_text(deck(c, iload, devices, cells))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, capture_output=True, text=True,
                       timeout=1800)
    (run / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*Error", r.stdout + r.stderr, re.M):
        raise ReportError(f"ngspice failed at {name}, see {run / 'run.log'}")
    m = re.search(r"^vout_end\s*=\s*(\S+)", r.stdout, re.M)
    if not m:
        raise ReportError(f"no vout_end at {name}, see {run / 'run.log'}")
    points = op.parse(r.stdout, expected=[d[0] for d in devices])
    return (c["name"], load), float(m.group(1)), points


# ---- report -------------------------------------------------------------------------------------

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def table(devices, results, conditions, limits):
    head = ["device", "W/L"] + [f"{c} {l}" for c, l in conditions]
    rows = []
    for path, model, w, l in devices:
        cells = []
        for key in conditions:
            p = results[key][1][path]
            mark = " SOA" if op.soa(p, limits[model]) else ""
            cells.append(f"{op.region(p)} {op.margin(p):+.3f}{mark}")
        rows.append([path.removeprefix(TOP_INSTANCE + "."), f"{model[5:]} {w}/{l}"] + cells)
    return head, rows


def markdown(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def plain(head, rows):
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    fmt = lambda r: "  ".join(str(x).ljust(w) for x, w in zip(r, widths)).rstrip()
    return [fmt(head)] + [fmt(r) for r in rows]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "op_report"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "op_report.md"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    work = Path(a.work)
    cells = sorted(str(p.resolve()) for p in (ROOT / "spice").glob("*.spice"))
    try:
        devices = mos_devices(subcircuits(cells))
        if not devices:
            raise ReportError("no MOS device under dolma")
        limits = {model: soa_limits(model) for model in {d[1] for d in devices}}
        jobs = [(c, load, iload) for c in corners() for load, iload in LOADS.items()]
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            done = list(pool.map(lambda j: run_one(work, j[0], j[1], j[2], devices, cells), jobs))
    except (ReportError, op.OpError, OSError, subprocess.SubprocessError, KeyError) as e:
        print(f"op-report: {e}", file=sys.stderr)
        return 1
    results = {key: (vout, points) for key, vout, points in done}
    conditions = [key for key, _, _ in done]
    head, rows = table(devices, results, conditions, limits)

    summary, beyond = [], {}
    for key in conditions:
        regions = [op.region(results[key][1][d[0]]) for d in devices]
        counts = ", ".join(f"{regions.count(r)} {r}" for r in ("sat", "weak", "triode", "off"))
        over = [(d[0], op.soa(results[key][1][d[0]], limits[d[1]])) for d in devices]
        over = [(path, x) for path, x in over if x]
        summary.append(f"- {key[0]}, {key[1]}: vout {results[key][0]:.4f} V; {counts}; "
                       f"{len(over)} beyond the card's safe operating area")
        for path, x in over:
            cell = beyond.setdefault(path, {}).setdefault(key[0], {})
            for n, v, lim in x:
                cell[n] = (max(v, cell.get(n, (0, lim))[0]), lim)
    names = list(dict.fromkeys(c for c, _ in conditions))
    soa_rows = []
    for path, by_corner in beyond.items():
        soa_rows.append([path.removeprefix(TOP_INSTANCE + ".")] + [
            ", ".join(f"{n} {v:.2f} > {lim:g}" for n, (v, lim) in by_corner.get(c, {}).items()) or "-"
            for c in names])
    cards = "; ".join(f"{m}: " + ", ".join(f"{k} {v:g}" for k, v in limits[m].items())
                      for m in sorted(limits))

    lines = [
        "# Operating points of the regulator",
        "",
        f"Generated by scripts/op_report.py (`make op-report`) from {commit()}; do not edit, "
        "run it again.",
        "",
        "Every MOS device of dolma (all blocks as schematics) in the benches' static regulation "
        "fixture (run and pass_en high, trim code 100000), read at the end of an 8 us transient, at "
        "10 mA (a current ramped in from 2 to 3 us) and at no load (the divider and the bleeder only), at each corner "
        "of the specification with the kit's corner libraries. Each cell gives the region and "
        "|vds| - |vdsat| in V: off (vgs - vth below -0.2 V), weak (below threshold, saturated), "
        "sat (above threshold, saturated), triode (vds below vdsat: a closed switch, or a "
        "device out of saturation).",
        "",
        "",
        "SOA marks a device whose terminal voltages exceed the maxima of the kit's PSP model card "
        f"(V, magnitudes; {cards}). The cards hold these maxima but check them only with the "
        "model parameter SWSOA set, and then at every Newton iterate, so no bench log shows them; "
        "here they are taken from the settled operating point.",
        "",
    ] + summary + [""] + markdown(head, rows) + [""]
    if soa_rows:
        lines += ["## Beyond the safe operating area of the model cards", "",
                  "The worst of 10 mA and no load at each corner, in V.", ""]
        lines += markdown(["device"] + names, soa_rows) + [""]
    Path(a.out).write_text("\n".join(lines))
    print("\n".join(plain(head, rows)))
    print()
    print("\n".join(summary))
    if soa_rows:
        print()
        print("\n".join(plain(["beyond the card's SOA"] + names, soa_rows)))
    print(f"op-report: {len(devices)} devices at {len(conditions)} points, written to {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
