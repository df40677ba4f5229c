"""Operating points of MOS devices read from ngspice's `print @n.PATH.nsg13_..[PARAM]` lines.

PSP reports vds, vgs, vdss (the saturation voltage) and vgt (vgs - vth) in the device's own sense,
so a PMOS reads as an NMOS would: every figure here is a magnitude for both types. The margin is
vds - vdss. A device is
  off     vgt below OFF_VGT (its current is leakage or a few nA)
  weak    vgt below 0, vds above vdss (weak inversion, saturated)
  sat     vgt at or above 0, vds above vdss
  triode  vds below vdss (a switch that is on, or a device squeezed out of saturation)
soa() names the terminal voltages beyond the model card's safe operating area (VGS_MAX and the
like, which the kit's cards give but only check with SWSOA on, and then at every Newton iterate).
Any line that names a device but not a number, a device missing one of PARAMS, a parameter printed
twice or no device at all is an error, never a blank row.
"""
import math
import re

PARAMS = ("ids", "vgs", "vds", "vdss", "vgt", "vsb")
SOA = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")  # the kit's PSP cards give a maximum for each
OFF_VGT = -0.2  # V: 0.2 V under threshold a device carries about a thousandth of its threshold current
LINE = re.compile(r"^@n\.(?P<path>[a-z0-9_.]+)\.nsg13_(?:hv|lv)_[np]mos\[(?P<param>[a-z]+)\]\s*=\s*(?P<value>\S+)$")


class OpError(ValueError):
    pass


def parse(text, expected=None):
    """{device path: {param: value}} from the printed lines. expected: the device paths that must
    all be there (and no other)."""
    found = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("@n."):
            continue
        m = LINE.match(line)
        if not m:
            raise OpError(f"line {n}: not a device parameter line: {line!r}")
        path, param, value = m.group("path", "param", "value")
        if param not in PARAMS:
            raise OpError(f"line {n}: parameter {param} is not one of {', '.join(PARAMS)}")
        try:
            x = float(value)
        except ValueError:
            raise OpError(f"line {n}: {path}[{param}] = {value!r} is not a number") from None
        if not math.isfinite(x):
            raise OpError(f"line {n}: {path}[{param}] = {value} is not finite")
        device = found.setdefault(path, {})
        if param in device:
            raise OpError(f"line {n}: {path}[{param}] printed twice")
        device[param] = x
    if not found:
        raise OpError("no device parameter lines")
    for path, device in found.items():
        missing = [p for p in PARAMS if p not in device]
        if missing:
            raise OpError(f"{path}: no {', '.join(missing)}")
    if expected is not None:
        want = {p.lower() for p in expected}
        if want - set(found):
            raise OpError(f"{len(want - set(found))} devices not printed, e.g. {sorted(want - set(found))[0]}")
        if set(found) - want:
            raise OpError(f"devices printed that the netlist does not hold: {sorted(set(found) - want)[0]}")
    return found


def region(p):
    """Region of one device's parameters (see the module's text)."""
    if p["vgt"] < OFF_VGT:
        return "off"
    if p["vds"] < p["vdss"]:
        return "triode"
    return "sat" if p["vgt"] >= 0 else "weak"


def margin(p):
    """|vds| - |vdsat| in V: negative in triode."""
    return abs(p["vds"]) - abs(p["vdss"])


def terminal(p):
    """The six terminal voltages that the cards bound, as magnitudes."""
    return {"vgs": abs(p["vgs"]), "vds": abs(p["vds"]), "vsb": abs(p["vsb"]),
            "vgd": abs(p["vgs"] - p["vds"]), "vgb": abs(p["vgs"] + p["vsb"]),
            "vdb": abs(p["vds"] + p["vsb"])}


def soa(p, limits, slack=1e-3):
    """[(name, volts, limit)] of the terminal voltages above their maximum (V) by more than slack."""
    v = terminal(p)
    return [(k, v[k], limits[k]) for k in SOA if v[k] > limits[k] + slack]
