#!/usr/bin/env python3
"""Reduces a drawn block's extraction for the macro's benches: the same circuit with fewer devices.

Magic (through `signoff extract`) writes a flat netlist with one MOS a finger and, with wire
resistance, a resistor mesh on every net, each piece of a net named after it (vout__label2xt75).
The macro's benches simulate every drawn block at every step of every transient, and the pass
device's 150 fingers on their own mesh nodes cost more time than the whole rest of the regulator.
This script keeps what the extraction adds to the schematic and drops what only costs time:

- Fingers alike (model, L and finger width) on the same nets, counting a net's pieces as the net,
  become one device of their summed W, NG and junction areas: the schematic's device, whose
  mismatch the kit draws from its whole area, as the fingers' sum would have it.
- Where those fingers sit on a resistor mesh, each of their terminals gets one internal node,
  joined to the net's port node by the mesh's effective resistance: the mean voltage of the
  fingers' terminals when the fingers draw equal shares of a current through the mesh to the
  port, over that current (the power-equivalent resistance of equal shares).
- Every other device's terminal joins the port node: a small device inside the array (the pass's
  load sense) then misses the array's drop of a few mV, and an operating point with that drop
  between its source and the amplifier's bias failed to converge on some mismatch seeds.
- A net's other pieces merge into one node, its resistors dropped (they carry no current that the
  benches read: gates, taps and bodies).
- Every capacitance to a piece moves to the internal node if the fingers' current drops that piece
  by more than half the mesh's effective drop, else to the port node; parallel ones add up.
- A device with every terminal on one net (a shorted dummy) is dropped, as LVS drops it.

With --lump, no mesh is kept: every piece joins its net's port node and the fingers merge there.
The macro's benches take the pass so: with its straps' 0.18 Ohm on each side kept, the trim bench's
operating points in regulation failed to converge on 2 to 5 of 16 mismatch seeds at tt, whatever
the pivot threshold; the pass's own configuration judges the straps with wire resistance.

The output is a subcircuit of the same name and ports. Generated file: rerun the script.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dolma import netlist  # noqa: E402

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "as", "ad", "ps", "pd")


class ReduceError(RuntimeError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (3.8p -> 3.8e-12), read by dolma/netlist.py."""
    try:
        return netlist.number(text)
    except netlist.NetlistError as e:
        raise ReduceError(str(e)) from None


def parent(net):
    return net.split("__")[0]


def read(text):
    """(name, ports, devices, resistors, capacitors) of the one subcircuit of a flat netlist.
    A device is [name, nets, model, {param: text}]; a resistor or capacitor (name, a, b, value)."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [l for l in lines if l.lower().startswith(".subckt")]
    if len(heads) != 1 or not any(l.lower().startswith(".ends") for l in lines):
        raise ReduceError(f"want one .subckt with its .ends, found {len(heads)}")
    name, *ports = heads[0].split()[1:]
    devices, resistors, capacitors = [], [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nets = []
            params = {}
            model = None
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                elif params:
                    raise ReduceError(f"{words[0]}: a net after a parameter")
                else:
                    nets.append(word)
            if len(nets) < 2:
                raise ReduceError(f"{words[0]}: no model")
            model = nets.pop().lower()
            devices.append([words[0], nets, model, params])
        elif kind in "RC":
            if len(words) != 4:
                raise ReduceError(f"{words[0]}: want two nets and a value")
            element = (words[0], words[1], words[2], number(words[3]))
            (resistors if kind == "R" else capacitors).append(element)
        elif not line.startswith("."):
            raise ReduceError(f"cannot read {words[0]}")
    return name, ports, devices, resistors, capacitors


def finger_groups(devices):
    """Groups of MOS fingers alike on the same nets (d and s in either order): key -> [device]."""
    groups = defaultdict(list)
    for device in devices:
        name, nets, model, params = device
        if model not in MOS or len(nets) != 4:
            continue
        d, g, s, b = (parent(n) for n in nets)
        key = (model, params.get("l"), params.get("w"), tuple(sorted((d, s))), g, b)
        groups[key].append(device)
    return {k: v for k, v in groups.items() if len(v) > 1}


def effective(mesh, port, taps):
    """Voltages of a resistor mesh's nodes when each tap draws 1/len(taps) A to the port node
    (port at 0 V): (the taps' mean voltage, {node: voltage})."""
    nodes = sorted({n for a, b, _ in mesh for n in (a, b)} | set(taps) | {port})
    index = {n: k for k, n in enumerate(nodes)}
    size = len(nodes)
    g = np.zeros((size, size))
    for a, b, r in mesh:
        if r <= 0:
            raise ReduceError(f"a resistor of {r} Ohm between {a} and {b}")
        i, j = index[a], index[b]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    current = np.zeros(size)
    for tap in taps:
        current[index[tap]] -= 1 / len(taps)
    keep = [k for k in range(size) if k != index[port]]
    try:
        v = np.linalg.solve(g[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise ReduceError(f"the mesh of {port} does not reach every tap") from None
    volts = dict.fromkeys(nodes, 0.0)
    for k, value in zip(keep, v):
        volts[nodes[k]] = -value
    if not np.all(np.isfinite(v)):
        raise ReduceError(f"the mesh of {port} does not reach every tap")
    return float(np.mean([volts[t] for t in taps])), volts


def reduce(text, source="Magic's extraction", lump=False):
    name, ports, devices, resistors, capacitors = read(text)
    mesh_of = defaultdict(list)
    for rname, a, b, value in resistors:
        if b == "0" or a == "0":
            continue          # a floating piece's tie to ground (Rfloat), kept as it is
        if parent(a) != parent(b):
            raise ReduceError(f"{rname} joins two nets, {a} and {b}")
        if not lump:
            mesh_of[parent(a)].append((a, b, value))

    # every piece of a net joins the net's node, unless a merged group's mesh places it inside
    join = {}
    out_devices, out_resistors = [], []
    merged = set()
    for (model, l, w, _, g, b), group in finger_groups(devices).items():
        first = group[0]
        d_net, s_net = parent(first[1][0]), parent(first[1][2])
        internal = {}
        for side in (0, 1, 2):
            net = parent(first[1][side])
            if net in internal:
                continue
            taps = [dev[1][side if side in (1, 3) else (0 if parent(dev[1][0]) == net else 2)]
                    for dev in group]
            mesh = mesh_of.get(net, [])
            if not mesh or all(t == net for t in taps):
                internal[net] = net
                continue
            if net not in ports:
                raise ReduceError(f"a merged group's net {net} is no port: no node to refer its mesh to")
            r, volts = effective(mesh, net, taps)
            inner = f"{net}__merged"
            internal[net] = inner
            out_resistors.append((f"R{net}_mesh", net, inner, r))
            for node, v in volts.items():
                if node != net and v > r / 2:
                    join[node] = inner
        params = dict(first[3])
        for key in SUMMED:
            if key in params:
                params[key] = f"{sum(number(dev[3][key]) for dev in group):.6g}"
        params["ng"] = str(sum(int(dev[3].get("ng", 1)) for dev in group))
        body = first[1][3]           # no current: the node its piece joins, as any other piece
        nets = [internal[d_net], internal[parent(first[1][1])], internal[s_net],
                join.get(body, parent(body))]
        out_devices.append([f"X{first[0].lstrip('Xx')}m{len(group)}", nets, model, params])
        merged |= {dev[0] for dev in group}

    def node(piece):
        if piece == "0":
            return "0"
        return join.get(piece, parent(piece))

    for device in devices:
        if device[0] in merged:
            continue
        nets = ["0" if n == "0" else parent(n) for n in device[1]]
        if len(set(nets)) == 1:
            continue          # a shorted dummy
        out_devices.append([device[0], nets, device[2], device[3]])
    for rname, a, b, value in resistors:
        if a == "0" or b == "0":
            out_resistors.append((rname, node(a), node(b), value))
    caps = defaultdict(float)
    for _, a, b, value in capacitors:
        a, b = sorted((node(a), node(b)))
        if a != b:
            caps[(a, b)] += value
    how = "every net lumped at its port" if lump else "the merged fingers' meshes as one resistance a side"
    lines = [f"* {name}: {source}, reduced by scripts/reduce_pex.py, {how} (generated file: rerun the script)",
             f".subckt {name} {' '.join(ports)}"]
    for dname, nets, model, params in out_devices:
        lines.append(f"{dname} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items()))
    for rname, a, b, value in out_resistors:
        lines.append(f"{rname} {a} {b} {value:.6g}")
    for k, ((a, b), value) in enumerate(sorted(caps.items())):
        lines.append(f"Cr{k} {a} {b} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", {"devices": len(out_devices), "resistors": len(out_resistors),
                                     "capacitors": len(caps), "merged": len(merged)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", type=Path)
    parser.add_argument("-o", "--out", type=Path, required=True)
    parser.add_argument("--lump", action="store_true", help="no mesh: every piece at its net's port")
    args = parser.parse_args(argv)
    try:
        text, counts = reduce(args.extraction.read_text(), f"extracted by Magic ({args.extraction.name})",
                              lump=args.lump)
    except (OSError, ReduceError) as e:
        print(f"reduce_pex: {e}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"reduce_pex: {args.out}: {counts['devices']} devices ({counts['merged']} fingers merged), "
          f"{counts['resistors']} resistors, {counts['capacitors']} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
