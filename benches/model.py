#!/usr/bin/env python3
"""model: the Python model's parameters from block benches at this corner, and its figures.

Three ngspice decks, written into $SIGNOFF_DIR from $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

- model_ol.sp: the amplifier, pass, driver and 200 pF with the loop opened at fb for AC only (a
  1 GH choke closes it at DC, 1 F drives fb_ea from the input source). At each load of LOADS: an
  operating point (gm, gds, currents and capacitances of the devices the model names), the open-loop
  gain fb -> vout and the open-loop supply gain; at 10 mA, .noise with every device's share.
- model_unit.sp: one unit of the multiplier's copies and its sense bias device alone, each at the
  gate and drain voltages the regulator gives it at 10 mA, their drain-current noise by .noise.
- model_div.sp: the divider in dolma_pass alone with its tap's load, its AC ratio and .noise at fb;
  one instance of each capacitor (Cc, Cm, an output unit) and of the driver's and bleeder's 1 MOhm.
- model_reg.sp: the whole regulator's .noise at 10 mA, integrated 10 Hz to 100 kHz.

It fits the model's parameters (dolma/model.py), writes them to model_params.json, evaluates the
model and prints noise_error_db, model_noise_uvrms, transistor_noise_uvrms, model_pm_light_deg,
model_pm_heavy_deg, model_offset_sigma_mv and more. Any failed simulation or fit exits 1.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dolma import model, noise  # noqa: E402

LOADS = [0.0, 1e-4, 1e-3, 5e-3, 1e-2, 2e-2]   # A; 0 is the divider and bleeder alone
NOISE_LOAD = 1e-2
VOUT = 1.2
REGULATED = 0.15    # V: vout this close to 1.2 V at code 100000 (an untrimmed offset, times 1.2)
VALUE = re.compile(r"^\s*([A-Za-z0-9_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
# PSP's cgg leaves out the overlaps: cgsol and cgdol are read beside it
PASS_OP = ("gm", "gds", "ids", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol")
CORE = ("XCORE vbat vdig 0 vref ibias vout vbat 0 vbat 0 0 vbat 0\n"
        "+ vbat 0 0 0 0 0 0 vbat vbat vbat vbat vbat dec gate gate {fb_div} {fb_ea} dolma_core")


class BenchError(RuntimeError):
    pass


# ---- the netlist: devices of each block, named by their nets --------------------------------

def subckts(text):
    """Subcircuit name -> list of (instance, nets, model, params) from a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            out[current] = []
        elif key == ".ends":
            current = None
        elif current and key.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            out[current].append((key, [n.lower() for n in nets[:-1]], nets[-1].lower(), params))
    return out


def mos(cell):
    """MOS units of a block: instance -> (d, g, s, b, model, w, l)."""
    units = {}
    for name, nets, kind, params in cell:
        if kind in ("sg13_hv_nmos", "sg13_hv_pmos") and len(nets) == 4:
            units[name] = (*nets, kind, model.si(params["w"]), model.si(params["l"]))
    return units


def classify_ea(units):
    """Noise and mismatch group of each amplifier unit, read from its nets (extraction renames)."""
    group = {}
    for name, (d, g, s, b, kind, w, l) in units.items():
        if s == "tail" and g in ("inm", "vref"):
            group[name] = "pair_a" if g == "inm" else "pair_b"
        elif kind.endswith("nmos") and d == "sd" and g == "sa":
            group[name] = "sense_diode"
        elif kind.endswith("nmos") and d == "ka" and g == "sa":
            group[name] = "copies"
        elif kind.endswith("pmos") and d == "sa" and g == "vbs":
            group[name] = "sense_bias"
        elif kind.endswith("pmos") and g == "vbp" and d in ("trim_a", "trim_b"):
            group[name] = "top_a" if d == "trim_a" else "top_b"
        elif kind.endswith("pmos") and g == "arp" and d in ("trim_a", "trim_b"):
            group[name] = "return_a" if d == "trim_a" else "return_b"
        elif kind.endswith("nmos") and g == "dside" and s == "gnd":
            group[name] = "mirror_in" if d == "nd" else "mirror_out"
        elif kind.endswith("nmos") and g == "sbd" and s == "gnd":
            group[name] = "sink_diode" if d == "sbc" else "sink_copies"
        elif kind.endswith("pmos") and g == "vbs" and d == "sbd":
            group[name] = "sink_bias"
        elif s == "rtail" and g in ("vref", "vrd"):
            group[name] = "replica"
        elif "inm" in (d, s) and kind.endswith("pmos"):
            group[name] = "switch"
        elif kind.endswith("pmos") and g == "vbs" and d == "vc":
            group[name] = "cascode_line"
        else:
            group[name] = "other"
    return group


# noise term of each group (the multiplier's three are the model's own equation, not fitted)
NOISE_TERM = {
    "pair_a": "pair", "pair_b": "pair",
    "sense_diode": "multiplier", "copies": "multiplier", "sense_bias": "multiplier",
    "top_a": "loads", "top_b": "loads", "return_a": "loads", "return_b": "loads",
    "mirror_in": "mirrors", "mirror_out": "mirrors",
    "sink_diode": "sink", "sink_copies": "sink", "sink_bias": "sink",
    "switch": "switch",
}


def term_of(path, ea_groups):
    """Noise term of one device path from ngspice (xcore.BLOCK.INSTANCE)."""
    parts = path.split(".")
    if len(parts) < 3 or parts[0] != "xcore":
        return "other"
    block, inst = parts[1], parts[2]
    if block == "xea":
        return NOISE_TERM.get(ea_groups.get(inst, "other"), "bias")
    if block == "xpass":
        return "divider" if inst.startswith("xr") else "pass"
    if block == "xdrv":
        return "driver"
    if block == "xdac":
        return "dac"
    return "other"


# ---- decks ------------------------------------------------------------------------------------

def sources(vdd, vdig, vbat_ac=0, vref_ac=0):
    return [f"Vbat vbat 0 dc {vdd} ac {vbat_ac}", f"Vdig vdig 0 {vdig}", f"Vrefs vrefs 0 dc 1.0 ac {vref_ac}",
            "Rref vrefs vref 1k", "Ibias vbat ibias 2.5u", "Rbias vbat ibias 20meg"]


def rload(i):
    return VOUT / i if i > 0 else 1e12


def tag(i):
    return f"{i * 1e3:g}ma".replace(".", "p")


def echo(name, expr):
    return [f"let v_ = {expr}", f"echo \"{name} = $&v_\""]


def op_probes(t, ea_units, ea_groups, drv_units):
    """Echo lines of the operating point values the model reads, at load tag t."""
    lines = echo(f"{t}_vout", "v(vout)") + echo(f"{t}_vgate", "v(gate)")
    dev = "@n.xcore.xpass.xmpass.nsg13_hv_pmos"
    for q in PASS_OP:
        lines += echo(f"{t}_pass_{q}", f"{dev}[{q}]")
    for name in ("xmbl", "xmpd", "xmpu"):
        kind = drv_units[name][4]
        for q in ("gm", "gds", "ids", "cgg"):
            lines += echo(f"{t}_{name}_{q}", f"@n.xcore.xdrv.{name}.n{kind}[{q}]")
    for name, group in ea_groups.items():
        if group in ("other", "cascode_line"):
            continue
        kind = ea_units[name][4]
        for q in ("gm", "gds", "ids", "cgg", "cdd"):
            lines += echo(f"{t}_ea_{name}_{q}", f"@n.xcore.xea.{name}.n{kind}[{q}]")
    return lines


def deck_ol(header, netlist, top, vdd, vdig, ea_units, ea_groups, drv_units):
    lines = ["* model: open loop at fb for AC, closed at DC by a 1 GH choke", f".include {header}",
             f".include {netlist}", f".include {top}", f".param rload={rload(NOISE_LOAD)}",
             *sources(vdd, vdig), CORE.format(fb_div="fb_div", fb_ea="fb_ea"),
             "Lbrk fb_div fb_ea 1e9", "Cbrk fb_ea vin 1", "Vin vin 0 dc 0 ac 1",
             "Rload vout 0 {rload}", ".nodeset v(vout)=1.2",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "* noise at 10 mA first", "op",
             *echo("noise_vout", "v(vout)"), *echo("sa_v", "v(xcore.xea.sa)"),
             *echo("sd_v", "v(xcore.xea.sd)"), *echo("vbs_v", "v(xcore.xea.vbs)"),
             *echo("dac_unit_ids", "@n.xcore.xdac.xu0_0.nsg13_hv_nmos[ids]"),
             *echo("dac_unit_gm", "@n.xcore.xdac.xu0_0.nsg13_hv_nmos[gm]"),
             "noise v(vout) vin dec 25 1 1meg 1", "setplot previous", "set filetype=ascii",
             "write ol_noise.raw all", "set filetype=binary"]
    for i in LOADS:
        t = tag(i)
        lines += [f"* load {i * 1e3:g} mA", f"alterparam rload={rload(i)}", "reset", "op"]
        lines += op_probes(t, ea_units, ea_groups, drv_units)
        lines += ["alter vin acmag=1", "alter vbat acmag=0", "ac dec 20 1 1g",
                  f"wrdata ol_{t}.txt real(v(vout)) imag(v(vout))",
                  "alter vin acmag=0", "alter vbat acmag=1", "ac dec 20 1 1g",
                  f"wrdata sup_{t}.txt real(v(vout)) imag(v(vout)) real(v(gate)) imag(v(gate))",
                  "alter vbat acmag=0", "alter vin acmag=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_unit(header, netlist, unit_line, bias_line, bias):
    """One copy unit and one sense-bias unit at the regulator's 10 mA voltages; drain current
    read by a 1 Ohm current-controlled source (noiseless)."""
    return "\n".join([
        "* model: drain-current noise of a multiplier unit and of its sense bias", f".include {header}",
        f".include {netlist}",
        f"Vgu gu 0 dc {bias['vgs_u']:.6g} ac 1", f"Vdu du0 0 {bias['vds_u']:.6g}", "Vmu du du0 0",
        f"XU du gu 0 0 {unit_line}", "Hu ou 0 Vmu 1",
        f"Vsb sb 0 {bias['vbat']:.6g}", f"Vgb gb 0 dc {bias['vbat'] - bias['vsg_b']:.6g} ac 1",
        f"Vdb db0 0 {bias['vbat'] - bias['vsd_b']:.6g}", "Vmb db0 db 0",
        f"XB db gb sb sb {bias_line}", "Hb ob 0 Vmb 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
        *echo("unit_ids", "i(vmu)"), *echo("bias_ids", "i(vmb)"),
        "noise v(ou) vgu dec 25 1 1meg", "setplot previous", "wrdata unit_noise.txt onoise_spectrum",
        "noise v(ob) vgb dec 25 1 1meg", "setplot previous", "wrdata bias_noise.txt onoise_spectrum",
        ".endc", ".end"]) + "\n"


def deck_div(header, netlist, vdd):
    caps = {"cc": "w=18.3u l=18.3u", "cm": "w=62u l=62u", "cf": "w=57.7u l=57.7u", "cout": "w=81.65u l=81.65u"}
    lines = ["* model: divider alone with its tap's load; one unit of each capacitor and resistor",
             f".include {header}", f".include {netlist}", f"Vbat vbat 0 {vdd}",
             "XPASS vbat 0 vbat vout fb iadp vbat 0 dolma_pass", "Riadp iadp 0 1meg",
             "XW4 fb 0 cparasitic c=0.05p", "Vout vout 0 dc 1.2 ac 1"]
    for name, size in caps.items():
        lines += [f"V{name} n{name} 0 dc 0 ac 1", f"X{name} n{name} 0 cap_cmim {size}"]
    lines += ["Vr1m nr1m 0 1", "Xr1m nr1m 0 0 rhigh w=0.5u l=340u",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              *echo("div_fb", "v(fb)"), *echo("div_i", "-i(vout)"), *echo("r1m_i", "-i(vr1m)"),
              "ac lin 1 1meg 1meg"]
    for name in caps:
        lines += echo(f"cap_{name}", f"abs(imag(i(v{name})))/(2*pi*1e6)")
    lines += ["ac dec 20 1 1g", "wrdata div_ac.txt real(v(fb)) imag(v(fb))",
              "noise v(fb) vout dec 25 1 1meg", "setplot previous",
              "wrdata div_noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_reg(header, netlist, top, vdd, vdig):
    return "\n".join([
        "* model: the whole regulator's output noise at 10 mA", f".include {header}",
        f".include {netlist}", f".include {top}", *sources(vdd, vdig, vref_ac=1),
        CORE.format(fb_div="fb", fb_ea="fb"), f"Rload vout 0 {rload(NOISE_LOAD)}",
        ".nodeset v(vout)=1.2", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "op", *echo("reg_vout", "v(vout)"),
        "noise v(vout) vrefs dec 25 1 1meg", "setplot previous",
        "wrdata reg_noise.txt onoise_spectrum", ".endc", ".end"]) + "\n"


# ---- running and reading ------------------------------------------------------------------------

def run_deck(run, name, text):
    (run / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                            capture_output=True, text=True, timeout=900)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}.sp; see {run / (name + '.log')}")
    if re.search(r"^\s*(Error|error):", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice reported an error on {name}.sp; see {run / (name + '.log')}")
    return values(result.stdout, name)


def values(text, name):
    out = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                continue
            if not math.isfinite(v):
                raise BenchError(f"{name}: {m.group(1)} is not finite")
            out[m.group(1)] = v
    return out


def table(path, columns):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames): frequency then the named ones."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: unreadable: {e}") from None
    if rows.shape[1] != columns + 1 or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: {rows.shape} values, want frequency and {columns} columns")
    return rows


def raw_ascii(path):
    """Vectors of an ngspice ascii raw file (one real plot): name -> array."""
    text = Path(path).read_text().splitlines()
    names, k = [], 0
    nvars = npoints = None
    while k < len(text):
        line = text[k]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(nvars):
                names.append(text[k + 1 + j].split("\t")[2])
            k += nvars
        elif line.startswith("Values:"):
            k += 1
            break
        k += 1
    if not names or npoints is None:
        raise BenchError(f"{path}: not an ascii raw file")
    numbers = []
    for line in text[k:]:
        parts = line.split()
        if not parts:
            continue
        numbers.append(float(parts[-1]))
    data = np.array(numbers)
    if data.size != nvars * npoints:
        raise BenchError(f"{path}: {data.size} values, want {nvars * npoints}")
    data = data.reshape(npoints, nvars)
    return {name: data[:, j] for j, name in enumerate(names)}


def device_totals(vectors):
    """Each device's whole output noise density: the onoise_ vectors no shorter one heads."""
    names = sorted(n for n in vectors if n.startswith("onoise_n."))
    heads = set(names)
    totals = {}
    for n in names:
        parent = any(n.startswith(h) and len(n) > len(h) and n[len(h)] in "_ " for h in heads if h != n)
        if not parent:
            totals[n[len("onoise_n."):].rsplit(".", 1)[0]] = vectors[n]
    return totals


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as e:
        print(f"model: environment incomplete: {e}", file=sys.stderr)
        return 1
    top = ROOT / "spice" / "dolma.spice"
    try:
        params = measure(run, header, netlist, top, vdd, vdig, temp, corner)
        (run / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True))
        p = model.load_params(run / "model_params.json")
        figures = model.figures(p)
        f, v = table(run / "reg_noise.txt", 1).T
        figures["transistor_noise_uvrms"] = 1e6 * noise.integrate(f, v)
        figures["noise_error_db"] = abs(20 * math.log10(figures["model_noise_uvrms"]
                                                        / figures["transistor_noise_uvrms"]))
    except (BenchError, model.ModelError, noise.NoiseError, subprocess.TimeoutExpired) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def measure(run, header, netlist, top, vdd, vdig, temp, corner):
    text = Path(netlist).read_text()
    cells = subckts(text)
    for need in ("dolma_ea", "dolma_pass", "dolma_drv"):
        if need not in cells:
            raise BenchError(f"the netlist has no subcircuit {need}")
    ea_units = mos(cells["dolma_ea"])
    ea_groups = classify_ea(ea_units)
    drv_units = mos(cells["dolma_drv"])
    for g in ("pair_a", "pair_b", "sense_diode", "copies", "sense_bias", "top_a", "mirror_in"):
        if g not in ea_groups.values():
            raise BenchError(f"no device of the amplifier reads as {g}")
    lines = {name: (nets, kind, params) for name, nets, kind, params in cells["dolma_ea"]}

    ol = run_deck(run, "model_ol", deck_ol(header, netlist, top, vdd, vdig, ea_units, ea_groups,
                                           drv_units))
    div = run_deck(run, "model_div", deck_div(header, netlist, vdd))
    reg = run_deck(run, "model_reg", deck_reg(header, netlist, top, vdd, vdig))
    if abs(reg.get("reg_vout", 0) - VOUT) > REGULATED or abs(ol.get("noise_vout", 0) - VOUT) > REGULATED:
        raise BenchError("the regulator does not regulate at 10 mA")

    # operating point of each load, summed over each group's units
    loads = []
    for i in LOADS:
        t = tag(i)
        try:
            point = {"iload": i, "vout": ol[f"{t}_vout"], "vgate": ol[f"{t}_vgate"]}
            for q in PASS_OP:
                point[f"pass_{q}"] = ol[f"{t}_pass_{q}"]
            for name in ("xmbl", "xmpd", "xmpu"):
                for q in ("gm", "gds", "ids", "cgg"):
                    point[f"{name}_{q}"] = ol[f"{t}_{name}_{q}"]
            for group in sorted(set(ea_groups.values()) - {"other", "cascode_line"}):
                for q in ("gm", "gds", "ids", "cgg", "cdd"):
                    point[f"{group}_{q}"] = sum(ol[f"{t}_ea_{n}_{q}"] for n, g in ea_groups.items()
                                                if g == group)
        except KeyError as e:
            raise BenchError(f"model_ol printed no {e.args[0]}") from None
        if abs(point["vout"] - VOUT) > REGULATED:
            raise BenchError(f"vout is {point['vout']:.3f} V at {i * 1e3:g} mA in the open-loop bench")
        ol_ac = table(run / f"ol_{t}.txt", 2)
        sup = table(run / f"sup_{t}.txt", 4)
        point["ac_f"] = ol_ac[:, 0].tolist()
        point["ac_re"] = ol_ac[:, 1].tolist()
        point["ac_im"] = ol_ac[:, 2].tolist()
        point["gate_follow"] = float(abs(complex(sup[0, 3], sup[0, 4])))
        point["sup_f"] = sup[:, 0].tolist()
        point["sup_gate_re"] = sup[:, 3].tolist()
        point["sup_gate_im"] = sup[:, 4].tolist()
        loads.append(point)

    # the multiplier's units at the regulator's 10 mA voltages
    volts = ol_node_voltages(run)
    unit = next(n for n, g in ea_groups.items() if g == "copies")
    bias = next(n for n, g in ea_groups.items() if g == "sense_bias")
    u_nets, u_kind, u_params = lines[unit]
    b_nets, b_kind, b_params = lines[bias]
    geometry = lambda kind, p: kind + " " + " ".join(f"{k}={v}" for k, v in p.items())
    vb = {"vgs_u": volts["sa"], "vds_u": volts["sd"], "vbat": vdd,
          "vsg_b": vdd - volts["vbs"], "vsd_b": vdd - volts["sa"]}
    unit_run = run_deck(run, "model_unit", deck_unit(header, netlist, geometry(u_kind, u_params),
                                                     geometry(b_kind, b_params), vb))
    fu, su = table(run / "unit_noise.txt", 1).T
    fb_, sb = table(run / "bias_noise.txt", 1).T

    # noise of the open-loop bench: each device's share referred to fb by the open-loop gain
    vec = raw_ascii(run / "ol_noise.raw")
    f = vec.get("frequency")
    if f is None or "onoise_spectrum" not in vec or "inoise_spectrum" not in vec:
        raise BenchError("ol_noise.raw has no frequency or spectra")
    gain2 = (vec["onoise_spectrum"] / vec["inoise_spectrum"]) ** 2
    totals = device_totals(vec)
    terms = {}
    for path, density in totals.items():
        name = term_of(path, ea_groups)
        terms[name] = terms.get(name, 0) + density ** 2
    covered = sum(terms.values())
    if np.max(abs(covered / vec["onoise_spectrum"] ** 2 - 1)) > 0.02:
        raise BenchError("the devices' shares do not add up to the open-loop output noise")
    fitted = {}
    for name, power in terms.items():
        if name in ("multiplier", "divider"):
            continue
        fitted[name] = model.fit_noise(f, power / gain2)
    div_f, div_v = table(run / "div_noise.txt", 1).T
    div_ac = table(run / "div_ac.txt", 2)

    params = {
        "corner": corner, "vdd": vdd, "temp": temp, "vout": VOUT,
        "kx": 10, "loads": loads,
        "noise_terms": fitted,
        "multiplier": {"unit": model.fit_noise(fu, su ** 2), "bias": model.fit_noise(fb_, sb ** 2),
                       "unit_ids": unit_run["unit_ids"], "bias_ids": -unit_run["bias_ids"]},
        "divider": {**model.fit_noise(div_f, div_v ** 2), "beta": div["div_fb"] / 1.2,
                    "g": div["div_i"] / 1.2,
                    "ac_f": div_ac[:, 0].tolist(), "ac_re": div_ac[:, 1].tolist(),
                    "ac_im": div_ac[:, 2].tolist()},
        "caps": {"cc": div["cap_cc"], "cm": 2 * div["cap_cm"], "cf": 2 * div["cap_cf"],
                 "cout": 20 * div["cap_cout"]},
        "r1m": 1.0 / div["r1m_i"],
        "transistor_ol_noise": {"f": f.tolist(), "in": (vec["onoise_spectrum"] ** 2 / gain2).tolist()},
        "mismatch": model.kit_mismatch(header),
        "areas": areas(ea_units, ea_groups),
        "dac": {**dac_unit(cells.get("dolma_dac", [])), "unit_ids": abs(ol["dac_unit_ids"]),
                "unit_gm": ol["dac_unit_gm"]},
    }
    params["loop_fit"] = model.fit_loop(params)
    params["loop_fit"]["k_vbat"] = model.fit_supply(params)
    return params


def ol_node_voltages(run):
    """Node voltages of the amplifier at 10 mA, from the noise run's operating point in the log."""
    text = (run / "model_ol.log").read_text()
    out = {}
    for node in ("sa", "sd", "vbs"):
        m = re.findall(rf"^\s*{node}_v\s*=\s*(\S+)", text, re.M)
        if not m:
            raise BenchError(f"model_ol printed no {node}_v")
        out[node] = float(m[-1])
    return out


def areas(units, groups):
    """Gate area (um2) and unit count of each mismatch group."""
    out = {}
    for name, (d, g, s, b, kind, w, l) in units.items():
        group = groups[name]
        entry = out.setdefault(group, {"area": 0.0, "units": 0, "kind": kind})
        entry["area"] += w * l * 1e12
        entry["units"] += 1
    return out


def dac_unit(cell):
    for name, nets, kind, params in cell:
        if name.startswith("xu0_") and kind == "sg13_hv_nmos":
            return {"area": model.si(params["w"]) * model.si(params["l"]) * 1e12, "units": 63}
    raise BenchError("the netlist has no DAC unit XU0_0")


if __name__ == "__main__":
    sys.exit(main())
