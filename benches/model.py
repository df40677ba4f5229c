#!/usr/bin/env python3
"""model: the Python model's parameters from block benches at this corner, and its figures.

Every deck is written into $SIGNOFF_DIR from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (spice/dolma.spice
for the core's output capacitor, wires and the two transistor decks), one ngspice thread each. The
block decks take the amplifier as $SIGNOFF_NETLIST gives it (its extraction) and the pass, the driver
and the DAC as their schematics, copied under the names dolma_pass_sch, dolma_drv_sch and
dolma_dac_sch (blocks_sch.spice): the model reads those blocks' devices by name (the pass, its load
sense, the bleeder, a DAC unit), which their extractions split into fingers and rename. The two
whole-regulator decks simulate every drawn block as extracted, so the comparison includes their
wiring.

- model_pd.sp, the pass with the driver: dolma_pass and dolma_drv with vout held at 1.2 V and the
  gate held by sources; one DC sweep of the gate finds, at each load of LOADS, the voltage at which
  the vout source takes just the load current (the pass current less the divider's and the
  bleeder's). A 0 V meter on each block pin. At each load: the pass's and the bleeder's operating
  point, then the current each block draws from the gate and from vout per volt on the gate, on vout
  and on vbat; at 10 mA, the short-circuit noise current of every device into the gate and into vout.
- model_ea.sp, the amplifier with its real load: dolma_ea with the DAC and the latch as in the core
  and the pass's gate and load sense on the gate; vout, the gate and the amplifier's output held by
  sources (the last two where model_pd put the gate), fb a source moved until the amplifier's output
  current is nulled. At each load: the operating point of every amplifier device the model names,
  then its output current per volt on fb, on its output, on the gate (the load sense's path), on
  vout and on vbat, and its fb pin's admittance; at 10 mA, each device's share of its short-circuit
  output noise current.
- model_unit.sp: one unit of the multiplier's copies, its sense diode and its sense bias alone, at
  the voltages model_ea found at 10 mA, each device's drain-current noise.
- model_sw.sp: the input switches alone, fb and vref held, the pair's gate capacitance on inm: the
  noise at inm referred to fb.
- model_div.sp: the divider in dolma_pass with its tap's wire (AC ratio, .noise at fb); one instance
  of each capacitor size and each resistor the model reads from the netlist.
- model_reg.sp: the whole regulator's .noise at 10 mA, with every device's share.
- model_tr.sp: the whole regulator's loop gain at 0.1 mA broken at fb and at the gate as
  benches/loop.sp breaks it, and its supply rejection at 20 mA as benches/psrr.sp runs it.

It writes model_params.json, evaluates dolma/model.py and prints noise_error_db, model_noise_uvrms,
transistor_noise_uvrms, the margin and PSRR pairs (model_pm_light_deg, transistor_pm_light_deg,
pm_light_error_deg, model_psrr_100k_db, transistor_psrr_100k_db, psrr_error_db) and more; a pair
whose whole-regulator point does not regulate is left out (said on stderr), the noise is not. Any
failed simulation, missing value or garbled file exits 1.
"""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dolma import loop, model, netlist, noise  # noqa: E402

LOADS = [0.0, 1e-4, 1e-3, 5e-3, 1e-2, 2e-2]   # A
NOISE_LOAD = 1e-2
VOUT = 1.2
REGULATED = 0.15    # V: vout this close to 1.2 V in the whole-regulator decks
NULLED = 20e-9      # A: the amplifier's output current into its held output, at most
NEWTON = 4          # steps of fb that null it from 1 V at the first load (a node-A imbalance of
                    # 6 uA, a sense diode off its unit, takes four), one fewer from the last load's
VALUE = re.compile(r"^\s*([A-Za-z0-9_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
# PSP's cgg leaves out the overlaps: cgsol and cgdol are read beside it
PASS_OP = ("gm", "gds", "ids", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol")
EA_OP = ("gm", "gds", "ids", "cgg", "cdd")
AC = "ac dec 20 0.01 1g"
NOISE = "dec 20 1 10meg 1"
CORE = ("XCORE vbat vdig 0 vref ibias vout vbat 0 vbat 0 0 vbat 0\n"
        "+ vbat 0 0 0 0 0 0 vbat vbat vbat vbat vbat dec {ea_out} {gate} {fb_div} {fb_ea} dolma_core")
PARALLEL = 2        # decks at once, one ngspice thread each


class BenchError(RuntimeError):
    pass


# ---- the netlist: devices of each block, named by their nets --------------------------------

def mos(cell):
    """MOS units of a block: instance -> (d, g, s, b, model, w, l)."""
    units = {}
    for d in cell.devices:
        if d.model in ("sg13_hv_nmos", "sg13_hv_pmos") and len(d.nets) == 4:
            units[d.name] = (*d.nets, d.model, netlist.number(d.params["w"]),
                             netlist.number(d.params["l"]))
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
        elif kind.endswith("nmos") and d == g == "ibias" and s == "gnd":
            group[name] = "ibias_diode"
        else:
            group[name] = "other"
    return group


# noise term of each amplifier group; the multiplier's units and the switches have benches of their
# own, so their shares in the amplifier bench are only the closure check's
NOISE_TERM = {
    "pair_a": "pair", "pair_b": "pair",
    "sense_diode": "multiplier", "copies": "multiplier", "sense_bias": "multiplier",
    "top_a": "loads", "top_b": "loads", "return_a": "loads", "return_b": "loads",
    "mirror_in": "mirrors", "mirror_out": "mirrors",
    "sink_diode": "sink", "sink_copies": "sink", "sink_bias": "sink",
    "switch": "switch",
}


def term_of(path, ea_groups):
    """Noise term of one device path of the amplifier bench (BLOCK.INSTANCE, lower case)."""
    parts = path.split(".")
    block = parts[0]
    if block == "xea" and len(parts) >= 2:
        return NOISE_TERM.get(ea_groups.get(parts[1], "other"), "bias")
    if block == "xdac":
        return "dac"
    if block == "rref":
        return "reference"
    if block == "rbias":
        return "bias"
    if block == "xpass":
        return "sense" if len(parts) > 1 and parts[1] == "xmsns" else "other"
    return "other"


def pd_term_of(path):
    """Noise term of one device path of the pass bench: the driver, the pass, or neither."""
    parts = path.split(".")
    if parts[0] == "xdrv":
        return "driver"
    if parts[0] == "xpass":
        return "pass" if len(parts) > 1 and parts[1] == "xmpass" else "pass_block"
    return "other"


def caps_between(cell, a, b):
    """cap_cmim instances of a cell between nets a and b: (units, total area in um2, sizes)."""
    sizes = []
    for d in cell.devices:
        if d.model == "cap_cmim" and sorted(d.nets[:2]) == sorted([a, b]):
            sizes.append((netlist.number(d.params["w"]) * 1e6, netlist.number(d.params["l"]) * 1e6))
    if not sizes:
        raise BenchError(f"{cell.name} has no capacitor between {a} and {b}")
    return {"units": len(sizes), "area_um2": sum(w * l for w, l in sizes),
            "unit_w": sizes[0][0], "unit_l": sizes[0][1]}


def resistor_between(cell, a, b):
    """The one kit resistor of a cell between nets a and b: its model line."""
    found = [d for d in cell.devices if d.model in ("rhigh", "rppd", "rsil")
             and sorted(d.nets[:2]) == sorted([a, b])]
    if len(found) != 1:
        raise BenchError(f"{cell.name}: {len(found)} resistors between {a} and {b}, want one")
    d = found[0]
    return d.model + " " + " ".join(f"{k}={v}" for k, v in d.params.items())


def wire(cell, net):
    """Capacitance (F) of the estimated wire load cparasitic on a net of the core, 0 if none."""
    total = 0.0
    for d in cell.devices:
        if d.model == "cparasitic" and net in d.nets[:2]:
            total += netlist.number(d.params["c"])
    return total


def read_cells(netlist_path, top):
    cells = netlist.read_file(netlist_path, lower=True)
    core = netlist.read_file(top, lower=True)
    for need in ("dolma_ea", "dolma_pass", "dolma_drv", "dolma_dac"):
        netlist.subckt(cells, need)
    netlist.subckt(core, "dolma_core")
    return cells, core


SCHEMATIC_BLOCKS = ("dolma_pass", "dolma_drv", "dolma_dac")


def schematic_blocks(run, spice=ROOT / "spice"):
    """The pass, the driver and the DAC as their schematics, each renamed CELL_sch, written to
    run/blocks_sch.spice: (its path, the cells read from it under their own names)."""
    text = []
    for cell in SCHEMATIC_BLOCKS:
        source = (Path(spice) / f"{cell}.spice").read_text()
        renamed, n = re.subn(rf"^(\.(?:subckt|ends)\s+){cell}\b", rf"\g<1>{cell}_sch", source,
                             flags=re.IGNORECASE | re.MULTILINE)
        if n != 2:
            raise BenchError(f"{cell}.spice: want one .subckt and one .ends {cell}, found {n} lines")
        text.append(renamed)
    path = Path(run) / "blocks_sch.spice"
    path.write_text("\n".join(text))
    read = netlist.read_file(path, lower=True)
    return path, {cell: netlist.subckt(read, f"{cell}_sch") for cell in SCHEMATIC_BLOCKS}


def constants(cells, core, ea_units, ea_groups):
    """What the model reads from the netlist: the multiplier's ratio, the capacitors, the driver's
    and bleeder's resistors, the core's wire estimates."""
    ea, drv, top = cells["dolma_ea"], cells["dolma_drv"], core["dolma_core"]
    ratio = lambda group: sum(w / l for n, (*_, w, l) in ea_units.items() if ea_groups[n] == group)
    count = lambda group: sum(1 for g in ea_groups.values() if g == group)
    for group in ("sense_diode", "copies", "sink_diode", "sink_copies"):
        if not ratio(group):
            raise BenchError(f"the amplifier has no {group}")
    return {
        "kx": ratio("copies") / ratio("sense_diode"),
        "sink_ratio": ratio("sink_copies") / ratio("sink_diode"),
        "copy_units": count("copies"), "diode_units": count("sense_diode"),
        "caps": {"cc": caps_between(ea, "vout", "sa"), "cm": caps_between(ea, "vout", "out"),
                 "cf": caps_between(ea, "kb", "vbat"), "cout": caps_between(top, "vout", "gnd"),
                 "cb": caps_between(drv, "vout", "xb"), "cs1": caps_between(drv, "vout", "s1"),
                 "cs2": caps_between(drv, "vout", "s2")},
        "resistors": {"rb": resistor_between(drv, "ibias", "xb"), "r1": resistor_between(drv, "vrep", "r1"),
                      "r2": resistor_between(drv, "vrep", "r2")},
        "wires": {"gate": wire(top, "gate"), "vout": wire(top, "vout"), "fb": wire(top, "fb_div"),
                  "vref": wire(top, "vref"), "ibias": wire(top, "ibias")},
        "dac": dac_geometry(cells["dolma_dac"]),
    }


def lines_of(cell, names, prefix):
    """Instance lines of a cell's devices, renamed with a prefix, nets as in the cell."""
    out = []
    for d in cell.devices:
        if d.name in names:
            params = " ".join(f"{k}={v}" for k, v in d.params.items())
            out.append(f"X{prefix}_{d.name} {' '.join(d.nets)} {d.model} {params}")
    return out


# ---- decks ------------------------------------------------------------------------------------

def head(title, header, netlist_path, *more):
    return [f"* model: {title}", f".include {header}", f".include {netlist_path}",
            *[f".include {m}" for m in more]]


def control():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def sources(vdd, vdig, vbat_ac=0, vref_ac=0):
    return [f"Vbat vbat 0 dc {vdd} ac {vbat_ac}", f"Vdig vdig 0 {vdig}",
            f"Vrefs vrefs 0 dc 1.0 ac {vref_ac}", "Rref vrefs vref 1k", "Ibias vbat ibias 2.5u",
            "Rbias vbat ibias 20meg"]


def rload(i):
    return VOUT / i if i > 0 else 1e12


def tag(i):
    return f"{i * 1e3:g}ma".replace(".", "p")


def echo(name, expr):
    return [f"let v_ = {expr}", f"echo \"{name} = $&v_\""]


def cplx(*names):
    return " ".join(f"real({n}) imag({n})" for n in names)


def deck_pd(header, netlist_path, vdd, ibias_lines, k):
    """The pass with the driver, vout and the gate held by sources. A DC sweep of the gate finds, for
    each load, the gate voltage at which the vout source takes just the load current. Meters:
    Vmpg/Vmpo on the pass block's gate and vout pins, Vmdg/Vmdo on the driver's; each reads the
    current its block draws from the net."""
    lines = head("the pass and the gate driver, vout and the gate held", header, netlist_path,
                 k["blocks"])
    lines += [f"Vbat vbat 0 dc {vdd} ac 0", "Ibias vbat ibias 2.5u", "Rbias vbat ibias 20meg",
              *ibias_lines, f"Cwi ibias 0 {k['wires']['ibias']:.6g}",
              "XPASS vbat 0 gp vop fb iadp vbat 0 dolma_pass_sch", f"Cwf fb 0 {k['wires']['fb']:.6g}",
              "Viadp iadp 0 0.7", "XDRV vbat 0 vod gd ibias vbat 0 dolma_drv_sch",
              "Vmpg gate gp 0", "Vmpo vout vop 0", "Vmdg gate gd 0", "Vmdo vout vod 0",
              f"Cwg gate 0 {k['wires']['gate']:.6g}",
              "Vhold vout 0 dc 1.2 ac 0", f"Vgate gate 0 dc {vdd - 1.0:.4g} ac 0",
              "Hg ng 0 Vgate 1", "Hv nv 0 Vhold 1", *control(),
              "* the gate at which the vout source takes each load: the pass current less the block's own",
              f"dc vgate 0 {vdd} 1m"]
    for i in LOADS:
        lines += [f"meas dc vg_{tag(i)} when i(vhold)={i:g}", f"set vgs_{tag(i)} = $&vg_{tag(i)}"]
    meters = "i(vmpg) i(vmpo) i(vmdg) i(vmdo) v(gate) v(vout)"
    for i in LOADS:
        t = tag(i)
        lines += [f"* load {i * 1e3:g} mA", f"alter vgate dc = $vgs_{t}", "op",
                  *echo(f"{t}_vgate", "v(gate)"), *echo(f"{t}_ihold", "i(vhold)"),
                  *echo(f"{t}_ipass", "@n.xpass.xmpass.nsg13_hv_pmos[ids]")]
        for q in PASS_OP:
            lines += echo(f"{t}_pass_{q}", f"@n.xpass.xmpass.nsg13_hv_pmos[{q}]")
        for q in ("gm", "gds", "ids", "cgg"):
            lines += echo(f"{t}_xmbl_{q}", f"@n.xdrv.xmbl.nsg13_hv_nmos[{q}]")
        for run, src in (("g", "vgate"), ("o", "vhold"), ("b", "vbat")):
            lines += [f"alter {src} acmag=1", AC,
                      f"wrdata pd_{t}_{run}.txt {cplx(*meters.split())}", f"alter {src} acmag=0"]
        if i == NOISE_LOAD:
            lines += ["alter vgate acmag=1", f"noise v(ng) vgate {NOISE}", "setplot previous",
                      "set filetype=ascii", "write pd_noise_gate.raw all", "set filetype=binary",
                      "alter vgate acmag=0", "alter vhold acmag=1", f"noise v(nv) vhold {NOISE}",
                      "setplot previous", "set filetype=ascii", "write pd_noise_vout.raw all",
                      "set filetype=binary", "alter vhold acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ea_probes(t, ea_units, ea_groups):
    lines = []
    for name, group in ea_groups.items():
        if group in ("other", "cascode_line"):
            continue
        kind = ea_units[name][4]
        for q in EA_OP:
            lines += echo(f"{t}_ea_{name}_{q}", f"@n.xea.{name}.n{kind}[{q}]")
    for node in ("sa", "sd", "ka", "vbs", "vrd", "inm"):
        lines += echo(f"{t}_v_{node}", f"v(xea.{node})")
    lines += echo(f"{t}_v_vref", "v(vref)") + echo(f"{t}_v_fb", "v(fb)") + echo(f"{t}_vgate", "v(gate)")
    lines += echo(f"{t}_iadp", "@n.xpass.xmsns.nsg13_hv_pmos[ids]")
    for q in PASS_OP:
        lines += echo(f"{t}_pass_{q}", f"@n.xpass.xmpass.nsg13_hv_pmos[{q}]")
    return lines


def deck_ea(header, netlist_path, vdd, vdig, gates, ea_units, ea_groups, k):
    """The amplifier with the DAC, the latch and the pass's gate and load sense. vout, the gate and the
    amplifier's output are held by sources, the last two at the voltage the pass bench found for the
    gate at each load, each with its own source so that the load sense's path (gate to the adaptive
    tail) reads apart from the output's own admittance. fb is a source, moved by the amplifier's
    output current over the pair's slope until Veo takes no current. Veo reads the current the amplifier
    delivers, Vmf the current its fb pin draws."""
    gm = {side: "(" + " + ".join(f"@n.xea.{n}.n{ea_units[n][4]}[gm]" for n, g in ea_groups.items()
                                 if g == f"pair_{side}") + ")" for side in "ab"}
    # the pair's differential slope, 2 g_a g_b/(g_a + g_b): g_1 at balance, and right off it
    slope = f"2*{gm['a']}*{gm['b']}/({gm['a']} + {gm['b']})"
    lines = head("the amplifier with its real load, vout and the gate held", header, netlist_path,
                 k["blocks"])
    lines += [*sources(vdd, vdig),
              f"Cwr vref 0 {k['wires']['vref']:.6g}", f"Cwi ibias 0 {k['wires']['ibias']:.6g}",
              "XEA vbat 0 vref fbe vout ibias iadp vbat 0 0 vbat eaout cmp dside trim_a trim_b idac dolma_ea",
              "Vmf fb fbe 0",
              "XDAC vbat 0 idac vbat 0 vbat 0 0 0 0 0 0 vbat vbat vbat vbat vbat trim_a trim_b dolma_dac_sch",
              "XLATCH vbat vdig 0 dside cmp 0 dec dolma_latch",
              f"Veo eaout 0 dc {gates[NOISE_LOAD]:.6g} ac 0", "XPASS vbat 0 gate vout fbd iadp vbat 0 dolma_pass_sch",
              f"Cwg gate 0 {k['wires']['gate']:.6g}", f"Cwf fbd 0 {k['wires']['fb']:.6g}",
              "Vhold vout 0 dc 1.2 ac 0", f"Vgate gate 0 dc {gates[NOISE_LOAD]:.6g} ac 0",
              "Vfb fb 0 dc 1.0 ac 0", "Hn no 0 Veo 1", *control()]
    for i in LOADS:
        t = tag(i)
        lines += [f"* load {i * 1e3:g} mA", f"alter vgate dc = {gates[i]:.6g}",
                  f"alter veo dc = {gates[i]:.6g}", "op",
                  "* fb where the amplifier's output current is nulled: Newton steps on the pair's slope",
                  f"repeat {NEWTON if i == LOADS[0] else NEWTON - 1}",
                  f"let fb_ = v(fb) - i(veo)/({slope})", "alter vfb dc = $&fb_", "op", "end"]
        lines += echo(f"{t}_iout", "i(veo)")
        lines += ea_probes(t, ea_units, ea_groups)
        if i == NOISE_LOAD:
            probe = f"@n.xdac.{k['dac']['probe']}.nsg13_hv_nmos"
            lines += [*echo("dac_unit_ids", f"{probe}[ids]"), *echo("dac_unit_gm", f"{probe}[gm]")]
        for run, src in (("fb", "vfb"), ("e", "veo"), ("g", "vgate"), ("o", "vhold"), ("b", "vbat")):
            lines += [f"alter {src} acmag=1", AC,
                      f"wrdata ea_{t}_{run}.txt {cplx('i(veo)', 'i(vmf)')}", f"alter {src} acmag=0"]
        if i == NOISE_LOAD:
            lines += ["alter vfb acmag=1", f"noise v(no) vfb {NOISE}", "setplot previous",
                      "set filetype=ascii", "write ea_noise.raw all", "set filetype=binary",
                      "alter vfb acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_unit(header, netlist_path, unit, diode, bias, v, vdd):
    """A copy unit, the sense diode and the sense bias at the amplifier's 10 mA voltages; each one's
    drain current read by a 1 Ohm current-controlled source (noiseless)."""
    return "\n".join([
        *head("drain-current noise of a multiplier unit, its sense diode and its sense bias",
              header, netlist_path),
        f"Vsa sa 0 dc {v['sa']:.6g} ac 1", f"Vka ka0 0 {v['ka']:.6g}", "Vmu ka0 ka 0",
        f"Vsd sd0 0 {v['sd']:.6g}", "Vmd sd0 sd 0", f"Vsb vbat 0 {vdd}",
        f"Vbs vbs 0 dc {v['vbs']:.6g} ac 1", f"Vsa2 sab 0 {v['sa']:.6g}", "Vmb sab0 sab 0",
        *unit,
        *diode, *[ln.replace(" sa vbs ", " sab0 vbs ") for ln in bias],
        "Hu ou 0 Vmu 1", "Hd od 0 Vmd 1", "Hb ob 0 Vmb 1",
        *control(), "op",
        *echo("unit_ids", "i(vmu)"), *echo("diode_ids", "i(vmd)"), *echo("bias_ids", "i(vmb)"),
        f"noise v(ou) vsa {NOISE}", "setplot previous", "wrdata unit_noise.txt onoise_spectrum",
        f"noise v(od) vsa {NOISE}", "setplot previous", "wrdata diode_noise.txt onoise_spectrum",
        f"noise v(ob) vbs {NOISE}", "setplot previous", "wrdata bias_noise.txt onoise_spectrum",
        ".endc", ".end"]) + "\n"


def deck_sw(header, netlist_path, switch_lines, v, c_in, vdd):
    """The input switches alone: fb and vref held, the pair's gate capacitance on inm."""
    return "\n".join([
        *head("the input switches, fb and vref held", header, netlist_path),
        f"Vfb fb 0 dc {v['fb']:.6g} ac 1", f"Vref vref 0 {v['vref']:.6g}",
        f"Vrh run_h 0 {vdd}", "Vrl run_hb 0 0", f"Vbat vbat 0 {vdd}",
        *switch_lines, f"Cin inm 0 {c_in:.6g}", *control(), "op", *echo("sw_inm", "v(inm)"),
        f"noise v(inm) vfb {NOISE}", "setplot previous", "wrdata sw_noise.txt inoise_spectrum",
        ".endc", ".end"]) + "\n"


def deck_div(header, netlist_path, vdd, k):
    """The divider alone with its tap's wire; one instance of each capacitor size and resistor."""
    lines = [*head("divider alone; one unit of each capacitor and resistor", header, netlist_path,
                   k["blocks"]),
             f"Vbat vbat 0 {vdd}", "XPASS vbat 0 vbat vout fb iadp vbat 0 dolma_pass_sch",
             "Riadp iadp 0 1meg", f"Cwf fb 0 {k['wires']['fb']:.6g}", "Vout vout 0 dc 1.2 ac 1",
             "Iz 0 fb dc 0 ac 0"]
    for name, c in k["caps"].items():
        lines += [f"V{name} n{name} 0 dc 0 ac 1",
                  f"X{name} n{name} 0 cap_cmim w={c['unit_w']:.6g}u l={c['unit_l']:.6g}u"]
    for name, line in k["resistors"].items():
        lines += [f"V{name} r{name} 0 1", f"X{name} r{name} 0 0 {line}"]
    lines += [*control(), "op", *echo("div_fb", "v(fb)"), *echo("div_i", "-i(vout)")]
    for name in k["resistors"]:
        lines += echo(f"res_{name}", f"1/(-i(v{name}))")
    lines += ["ac lin 1 1meg 1meg"]
    for name in k["caps"]:
        lines += echo(f"cap_{name}", f"abs(imag(i(v{name})))/(2*pi*1e6)")
    lines += [AC, "wrdata div_ac.txt real(v(fb)) imag(v(fb))",
              "alter vout acmag=0", "alter iz acmag=1", AC, "wrdata div_z.txt real(v(fb)) imag(v(fb))",
              "alter iz acmag=0", "alter vout acmag=1",
              f"noise v(fb) vout {NOISE}", "setplot previous",
              "wrdata div_noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_reg(header, netlist_path, top, vdd, vdig):
    return "\n".join([
        *head("the whole regulator's output noise at 10 mA", header, netlist_path, top),
        *sources(vdd, vdig, vref_ac=1),
        CORE.format(ea_out="gate", gate="gate", fb_div="fb", fb_ea="fb"),
        f"Rload vout 0 {rload(NOISE_LOAD)}", ".nodeset v(vout)=1.2", *control(), "op",
        *echo("reg_vout", "v(vout)"), f"noise v(vout) vrefs {NOISE}", "setplot previous",
        "wrdata reg_noise.txt onoise_spectrum", "set filetype=ascii", "write reg_noise.raw all",
        ".endc", ".end"]) + "\n"


def deck_tr(header, netlist_path, top, vdd, vdig):
    """The whole regulator: loop gain at 0.1 mA with the double injection of benches/loop.sp at fb
    and at the gate, then supply rejection at 20 mA as benches/psrr.sp."""
    return "\n".join([
        *head("the whole regulator's loop at 0.1 mA and supply rejection at 20 mA", header,
              netlist_path, top),
        f".param rload={rload(model.LIGHT)}", *sources(vdd, vdig),
        CORE.format(ea_out="ea_out", gate="gate", fb_div="fb_div", fb_ea="fb_ea"),
        "Rload vout 0 {rload}", ".nodeset v(vout)=1.2",
        "Vf fb_ea fb_div dc 0 ac 0", "If 0 fb_ea dc 0 ac 0",
        "Vg gate ea_out dc 0 ac 0", "Ig 0 gate dc 0 ac 0", *control(), "op",
        *echo("light_vout", "v(vout)"),
        "alter vf acmag=1", "ac dec 30 0.01 1g", "let tv_f = -v(fb_div)/v(fb_ea)", "alter vf acmag=0",
        "alter if acmag=1", "ac dec 30 0.01 1g", "let ti_f = i(vf)/(1 - i(vf))", "alter if acmag=0",
        "alter vg acmag=1", "ac dec 30 0.01 1g", "let tv_g = -v(ea_out)/v(gate)", "alter vg acmag=0",
        "alter ig acmag=1", "ac dec 30 0.01 1g", "let ti_g = i(vg)/(1 - i(vg))", "alter ig acmag=0",
        "let t_f = (ac1.tv_f*ac2.ti_f - 1)/(ac1.tv_f + ac2.ti_f + 2)",
        "let t_g = (ac3.tv_g*ac4.ti_g - 1)/(ac3.tv_g + ac4.ti_g + 2)",
        "let db_f = db(t_f)", "let ph_f = 180/pi*cph(t_f)", "let db_g = db(t_g)",
        "let ph_g = 180/pi*cph(t_g)", "wrdata tr_loop.txt db_f ph_f db_g ph_g",
        f"alterparam rload={rload(model.HEAVY)}", "reset", "op", *echo("heavy_vout", "v(vout)"),
        "alter vbat acmag=1", "ac dec 20 10 10meg", "let rej = -db(v(vout)/v(vbat))",
        "wrdata tr_psrr.txt rej", ".endc", ".end"]) + "\n"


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


def run_decks(run, decks):
    """Several decks side by side, PARALLEL at once: name -> printed values."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {name: pool.submit(run_deck, run, name, text) for name, text in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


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


def need(printed, key, deck):
    if key not in printed:
        raise BenchError(f"{deck} printed no {key}")
    return printed[key]


def table(path, columns):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames): frequency then the named ones."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: unreadable: {e}") from None
    if rows.shape[1] != columns + 1 or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: {rows.shape} values, want frequency and {columns} columns")
    return rows


def complex_table(path, n):
    """Frequency and n complex columns of a wrdata file of real and imaginary pairs."""
    rows = table(path, 2 * n)
    return rows[:, 0], [rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k in range(n)]


def raw_ascii(path):
    """Vectors of an ngspice ascii raw file (one real plot): name -> array."""
    try:
        text = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise BenchError(f"{path}: unreadable: {e}") from None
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
        try:
            numbers.append(float(parts[-1]))
        except ValueError:
            raise BenchError(f"{path}: not a number: {line.strip()!r}") from None
    data = np.array(numbers)
    if data.size != nvars * npoints:
        raise BenchError(f"{path}: {data.size} values, want {nvars * npoints}")
    data = data.reshape(npoints, nvars)
    return {name: data[:, j] for j, name in enumerate(names)}


def device_totals(vectors):
    """Each device's whole output noise density: the onoise_ vectors no shorter one heads."""
    names = sorted(n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"
                   and not n.startswith("onoise_total"))
    heads = set(names)
    totals = {}
    for n in names:
        parent = any(n.startswith(h) and len(n) > len(h) and n[len(h)] in "_ " for h in heads if h != n)
        if not parent:
            # ngspice names an element inside instances TYPE.X1.X2.ELEMENT (TYPE its first letter):
            # the device is the instance path X1.X2; an element of the deck itself is its own name
            parts = n[len("onoise_"):].split(".")
            totals[".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]] = vectors[n]
    return totals


def shares(path, term):
    """Noise power (per Hz, at the noise run's output) of each term of a raw file; the frequency
    and the total output noise power. The terms must add up to the total."""
    vec = raw_ascii(path)
    if "frequency" not in vec or "onoise_spectrum" not in vec:
        raise BenchError(f"{path}: no frequency or output spectrum")
    terms = {}
    for device, density in device_totals(vec).items():
        name = term(device)
        terms[name] = terms.get(name, 0) + density ** 2
    total = vec["onoise_spectrum"] ** 2
    if np.max(abs(sum(terms.values()) / total - 1)) > 0.02:
        raise BenchError(f"{path}: the devices' shares do not add up to the output noise")
    return vec["frequency"], terms, total


def spectrum(f, power):
    return {"f": [float(x) for x in f], "s": [float(x) for x in power]}


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as e:
        print(f"model: environment incomplete: {e}", file=sys.stderr)
        return 1
    top = ROOT / "spice" / "dolma.spice"
    try:
        params, transistors = measure(run, header, netlist_path, top, vdd, vdig, temp, corner)
        (run / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True))
        p = model.load_params(run / "model_params.json")
        figures = model.figures(p)
        figures.update(transistors)
        figures["noise_error_db"] = abs(20 * math.log10(figures["model_noise_uvrms"]
                                                        / figures["transistor_noise_uvrms"]))
        if "transistor_pm_light_deg" in figures:
            figures["pm_light_error_deg"] = figures["model_pm_light_deg"] - figures["transistor_pm_light_deg"]
            figures["model_loop_error_db"] = model.loop_error_db(p)
        if "transistor_psrr_100k_db" in figures:
            figures["psrr_error_db"] = figures["model_psrr_100k_db"] - figures["transistor_psrr_100k_db"]
    except (BenchError, model.ModelError, netlist.NetlistError, noise.NoiseError, loop.LoopError,
            subprocess.TimeoutExpired) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def measure(run, header, netlist_path, top, vdd, vdig, temp, corner):
    cells, core = read_cells(netlist_path, top)
    drawn_pass = pass_terms(cells["dolma_pass"])       # as the whole regulator simulates it
    blocks, schematics = schematic_blocks(run)
    cells.update(schematics)
    ea_units = mos(cells["dolma_ea"])
    ea_groups = classify_ea(ea_units)
    for g in ("pair_a", "pair_b", "sense_diode", "copies", "sense_bias", "top_a", "mirror_in",
              "switch", "ibias_diode", "replica"):
        if g not in ea_groups.values():
            raise BenchError(f"no device of the amplifier reads as {g}")
    k = constants(cells, core, ea_units, ea_groups)
    k["blocks"], k["pass_terms"] = str(blocks), drawn_pass
    names = lambda group: {n for n, g in ea_groups.items() if g == group}
    ibias_lines = lines_of(cells["dolma_ea"], names("ibias_diode"), "ib")

    # the pass bench first (it sets each load's gate), then everything else side by side
    pd = run_deck(run, "model_pd", deck_pd(header, netlist_path, vdd, ibias_lines, k))
    gates = {i: need(pd, f"{tag(i)}_vgate", "model_pd") for i in LOADS}
    for i in LOADS:
        if abs(need(pd, f"{tag(i)}_ihold", "model_pd") - i) > 1e-6 + 1e-3 * i:
            raise BenchError(f"model_pd: the vout source takes {pd[tag(i) + '_ihold']:.4g} A at "
                             f"{i * 1e3:g} mA")
    decks = {"model_ea": deck_ea(header, netlist_path, vdd, vdig, gates, ea_units, ea_groups, k),
             "model_div": deck_div(header, netlist_path, vdd, k),
             "model_reg": deck_reg(header, netlist_path, top, vdd, vdig),
             "model_tr": deck_tr(header, netlist_path, top, vdd, vdig)}
    out = run_decks(run, decks)
    ea, div, reg, tr = out["model_ea"], out["model_div"], out["model_reg"], out["model_tr"]
    if abs(need(reg, "reg_vout", "model_reg") - VOUT) > REGULATED:
        raise BenchError(f"the regulator does not regulate at 10 mA (vout {reg['reg_vout']:.3f} V)")
    # the transistors' loop and rejection are compared only where the regulator regulates
    regulates = {}
    for key in ("light_vout", "heavy_vout"):
        regulates[key] = abs(need(tr, key, "model_tr") - VOUT) <= REGULATED
        if not regulates[key]:
            print(f"model: the regulator does not regulate in model_tr ({key} = {tr[key]:.3f} V): "
                  "no transistor figure there", file=sys.stderr)

    # unit and switch benches at the amplifier's 10 mA voltages
    t = tag(NOISE_LOAD)
    v = {n: need(ea, f"{t}_v_{n}", "model_ea") for n in ("sa", "sd", "ka", "vbs", "fb", "vref")}
    unit = sorted(names("copies"))[0]
    unit_lines = lines_of(cells["dolma_ea"], {unit}, "u")
    diode_lines = lines_of(cells["dolma_ea"], names("sense_diode"), "d")
    bias_lines = lines_of(cells["dolma_ea"], names("sense_bias"), "b")
    switch_lines = lines_of(cells["dolma_ea"], names("switch"), "s")
    c_in = sum(need(ea, f"{t}_ea_{n}_cgg", "model_ea") for n in names("pair_a"))
    out = run_decks(run, {"model_unit": deck_unit(header, netlist_path, unit_lines, diode_lines,
                                                  bias_lines, v, vdd),
                          "model_sw": deck_sw(header, netlist_path, switch_lines, v, c_in, vdd)})
    unit_run = out["model_unit"]

    loads = []
    for i in LOADS:
        loads.append(load_point(run, i, pd, ea, ea_groups))

    # noise: the amplifier's devices as short-circuit currents at the gate, the pass bench's at the
    # gate and vout
    f_ea, ea_terms, ea_total = shares(run / "ea_noise.raw", lambda d: term_of(d, ea_groups))
    gate_terms = {name: spectrum(f_ea, s) for name, s in ea_terms.items()
                  if name not in ("multiplier", "switch", "other")}
    closure = {name: spectrum(f_ea, s) for name, s in ea_terms.items()}
    closure["total"] = spectrum(f_ea, ea_total)
    f_g, pd_gate, _ = shares(run / "pd_noise_gate.raw", pd_term_of)
    f_o, pd_vout, _ = shares(run / "pd_noise_vout.raw", pd_term_of)
    fu, su = table(run / "unit_noise.txt", 1).T
    fd, sd = table(run / "diode_noise.txt", 1).T
    fbn, sbn = table(run / "bias_noise.txt", 1).T
    fs, ss = table(run / "sw_noise.txt", 1).T
    div_f, div_v = table(run / "div_noise.txt", 1).T
    div_ac = table(run / "div_ac.txt", 2)
    div_z = table(run / "div_z.txt", 2)
    if not np.allclose(div_z[:, 0], div_ac[:, 0]):
        raise BenchError("div_z.txt and div_ac.txt have different frequencies")

    for key in ["div_fb", "div_i"] + [f"cap_{n}" for n in k["caps"]] + [f"res_{n}" for n in k["resistors"]]:
        need(div, key, "model_div")
    # the bench measures one unit of each size: the whole capacitor scales with its area
    caps = {n: {**c, "c": div[f"cap_{n}"] * c["area_um2"] / (c["unit_w"] * c["unit_l"])}
            for n, c in k["caps"].items()}
    dac_unit = {n: v for n, v in k["dac"].items() if n != "probe"}
    params = {
        "corner": corner, "vdd": vdd, "temp": temp, "vout": VOUT,
        "kx": k["kx"], "sink_ratio": k["sink_ratio"], "copy_units": k["copy_units"],
        "diode_units": k["diode_units"],
        "caps": caps, "resistors": {n: div[f"res_{n}"] for n in k["resistors"]},
        "wires": k["wires"],
        "floor": need(pd, "0ma_ipass", "model_pd"),
        "replica_dv": v["vref"] - need(ea, f"{t}_v_vrd", "model_ea"),
        "loads": loads,
        "noise": {
            "gate": {**gate_terms, **{f"{n}_pd": spectrum(f_g, s) for n, s in pd_gate.items()
                                      if n == "driver"}},
            "vout": {n: spectrum(f_o, s) for n, s in pd_vout.items() if n in ("pass", "driver")},
            "fb": {"divider": spectrum(div_f, div_v ** 2), "switch": spectrum(fs, ss ** 2)},
            "unit": spectrum(fu, su ** 2), "diode": spectrum(fd, sd ** 2), "bias": spectrum(fbn, sbn ** 2),
            "ea_closure": closure,
        },
        "multiplier": {key: need(unit_run, key, "model_unit") for key in ("unit_ids", "diode_ids", "bias_ids")},
        "divider": {"beta": div["div_fb"] / VOUT, "g": div["div_i"] / VOUT, "f": div_ac[:, 0].tolist(),
                    "ratio_re": div_ac[:, 1].tolist(), "ratio_im": div_ac[:, 2].tolist(),
                    "z_re": div_z[:, 1].tolist(), "z_im": div_z[:, 2].tolist()},
        "mismatch": model.kit_mismatch(header),
        "areas": areas(ea_units, ea_groups),
        "dac": {**dac_unit, "unit_ids": abs(need(ea, "dac_unit_ids", "model_ea")),
                "unit_gm": need(ea, "dac_unit_gm", "model_ea")},
    }

    # the transistors' own figures
    f_reg, v_reg = table(run / "reg_noise.txt", 1).T
    reg_terms = reg_shares(run / "reg_noise.raw", ea_groups, k["pass_terms"])
    params["transistors"] = {"noise": spectrum(f_reg, v_reg ** 2),
                             "terms": {n: spectrum(f, s) for n, (f, s) in reg_terms.items()}}
    transistors = {"transistor_noise_uvrms": 1e6 * noise.integrate(f_reg, v_reg)}
    if regulates["light_vout"]:
        freq, loops = loop.read_sweep(run / "tr_loop.txt")
        params["transistors"]["loop_light"] = {
            "f": freq.tolist(), **{f"{n}_db": db.tolist() for n, (db, _) in loops.items()},
            **{f"{n}_deg": ph.tolist() for n, (_, ph) in loops.items()}}
        transistors["transistor_pm_light_deg"] = loop.judge(freq, loops)["pm_deg"]
    if regulates["heavy_vout"]:
        rej = table(run / "tr_psrr.txt", 1)
        params["transistors"]["psrr_heavy"] = {"f": rej[:, 0].tolist(), "db": rej[:, 1].tolist()}
        transistors["transistor_psrr_100k_db"] = float(np.interp(5.0, np.log10(rej[:, 0]), rej[:, 1]))
    return params, transistors


def pass_terms(cell):
    """Noise term of each device of dolma_pass as the whole regulator simulates it, read from its
    nets, so that an extraction's fingers and names read as the schematic's: a resistor is the
    divider's, the PMOS on iadp the load sense, the rest the pass. A net of an extraction with wire
    resistance is named after its parent net (vout__label2xt75)."""
    base = lambda net: net.split("__")[0]
    terms = {}
    for d in cell.devices:
        if d.model in ("rppd", "rhigh", "rsil"):
            terms[d.name.lower()] = "divider"
        elif d.model == "sg13_hv_pmos" and "iadp" in (base(d.nets[0]), base(d.nets[2])):
            terms[d.name.lower()] = "sense"
        else:
            terms[d.name.lower()] = "pass"
    if "sense" not in terms.values() or "divider" not in terms.values():
        raise BenchError(f"{cell.name}: no load sense or no divider read from its nets")
    return terms


def reg_shares(path, ea_groups, pass_term):
    """The whole regulator's noise at vout by the model's terms, for the comparison table only."""
    def term(d):
        parts = d.split(".")
        if parts[0] in ("rref", "rbias"):
            return {"rref": "reference", "rbias": "bias"}[parts[0]]
        if parts[0] != "xcore" or len(parts) < 2:
            return "other"
        block = parts[1]
        if block == "xea" and len(parts) >= 3:
            return NOISE_TERM.get(ea_groups.get(parts[2], "other"), "bias")
        if block == "xpass":
            return pass_term.get(parts[2], "pass") if len(parts) >= 3 else "pass"
        return {"xdrv": "driver", "xdac": "dac"}.get(block, "other")
    f, terms, _ = shares(path, term)
    return {n: (f, s) for n, s in terms.items()}


def load_point(run, i, pd, ea, ea_groups):
    """One load's operating point and block admittances."""
    t = tag(i)
    if abs(need(ea, f"{t}_iout", "model_ea")) > NULLED:
        raise BenchError(f"model_ea: the amplifier still puts {ea[t + '_iout']:.3g} A into the gate "
                         f"source at {i * 1e3:g} mA")
    point = {"iload": i, "vgate": pd[f"{t}_vgate"], "iadp": need(ea, f"{t}_iadp", "model_ea")}
    for q in PASS_OP:
        point[f"pass_{q}"] = need(pd, f"{t}_pass_{q}", "model_pd")
    for q in ("gm", "gds", "ids", "cgg"):
        point[f"xmbl_{q}"] = need(pd, f"{t}_xmbl_{q}", "model_pd")
    for group in sorted(set(ea_groups.values()) - {"other", "cascode_line"}):
        for q in EA_OP:
            point[f"{group}_{q}"] = sum(need(ea, f"{t}_ea_{n}_{q}", "model_ea")
                                        for n, g in ea_groups.items() if g == group)

    # the amplifier: its output current per volt on fb, on the gate, on vout, on vbat (all held)
    f, (gm, y_in) = complex_table(run / f"ea_{t}_fb.txt", 2)
    _, (io_e, _) = complex_table(run / f"ea_{t}_e.txt", 2)
    _, (io_g, _) = complex_table(run / f"ea_{t}_g.txt", 2)
    _, (io_o, _) = complex_table(run / f"ea_{t}_o.txt", 2)
    _, (io_b, _) = complex_table(run / f"ea_{t}_b.txt", 2)
    point["ea"] = {"f": f.tolist()}
    for name, y in (("y_out", -io_e), ("y_sense", io_g), ("gm", gm), ("y_vout", io_o), ("y_sup", io_b),
                    ("y_in", y_in)):
        point["ea"][f"{name}_re"] = np.real(y).tolist()
        point["ea"][f"{name}_im"] = np.imag(y).tolist()

    # the pass and the driver: the current each draws from the gate and vout per volt on each
    pdt = {}
    for run_name in ("g", "o", "b"):
        fp, cols = complex_table(run / f"pd_{t}_{run_name}.txt", 6)
        pdt[run_name] = cols
    drive = {"g": pdt["g"][4], "o": pdt["o"][5], "b": None}
    point["pd"] = {"f": fp.tolist()}
    for block, (cg, co) in (("pass", (0, 1)), ("drv", (2, 3))):
        for run_name in ("g", "o", "b"):
            scale = drive[run_name] if drive[run_name] is not None else 1.0
            for node, col in (("g", cg), ("o", co)):
                y = pdt[run_name][col] / scale
                point["pd"][f"{block}_{node}{run_name}_re"] = np.real(y).tolist()
                point["pd"][f"{block}_{node}{run_name}_im"] = np.imag(y).tolist()
    return point


def areas(units, groups):
    """Gate area (um2) and unit count of each mismatch group."""
    out = {}
    for name, (d, g, s, b, kind, w, l) in units.items():
        group = groups[name]
        entry = out.setdefault(group, {"area": 0.0, "units": 0, "kind": kind})
        entry["area"] += w * l * 1e12
        entry["units"] += 1
    return out


def dac_geometry(cell):
    """The DAC's bit units, read from their nets so that an extraction's renamed devices read alike:
    NMOS with the filtered gate ng and a bit's drain d0 to d5. The unit probed is one of bit 0."""
    units = [d for d in cell.devices if d.model == "sg13_hv_nmos" and len(d.nets) == 4
             and d.nets[1] == "ng" and re.fullmatch(r"d[0-5]", d.nets[0])]
    lsb = [d for d in units if d.nets[0] == "d0"]
    if not lsb:
        raise BenchError("the DAC has no bit unit with gate ng and drain d0")
    first = lsb[0]
    return {"area": netlist.number(first.params["w"]) * netlist.number(first.params["l"]) * 1e12,
            "units": len(units), "probe": first.name.lower()}


if __name__ == "__main__":
    sys.exit(main())
