"""The model of DOLMA: output noise, input offset before and after trim, loop gain, margin and PSRR.

Every parameter comes from block benches at one corner (benches/model.py): operating points, the
admittances each block presents at its pins with the other pins held, each device's noise, and the
netlist's own counts and sizes. Nothing is fitted to the whole regulator.

Loop (small signal). Nodes: e, the amplifier's output; g, the pass gate; o, vout; a, the multiplier's
sense node. e and g are one net, joined by a 0 V link whose current i_l flows from g to e (the gate
break opens it as benches/loop.sp does). With s = j 2 pi f and v_fb = beta(f) v_o + v_n:

    e:  Y_o v_e - Y_n v_g + s C_m (v_e - v_o) - g_k M F v_a - i_l = G_m v_fb + Y_s v_b
    g:  (Y_P,gg + Y_D,gg + s C_wg) v_g + (Y_P,go + Y_D,go) v_o + i_l = -(Y_P,gb + Y_D,gb) v_b
    o:  (Y_P,og + Y_D,og) v_g + s C_m (v_o - v_e) + (Y_P,oo + Y_D,oo + G_L + s (C_out + C_wo)) v_o
            + s C_c (v_o - v_a) = -(Y_P,ob + Y_D,ob) v_b
    a:  -s C_c v_o + (g_s + s (C_d + C_c)) v_a = 0
    link: v_g - v_e = 0

The amplifier: G_m, its output current per volt on fb, is the amplifier bench's measured table; the
element form g_d (1 + M), with g_d = g_a g_b/(g_a + g_b) the pair's differential slope (g_1/2 at
balance, g_1 each side's gm) and M = 1/(1 + s/w_m) the output mirror's pole on the A side (w_m = gm/C
of its diode), reads 8% above it in band at tt, and F = G_m / (g_d (1 + M)) is taken as the folding
nodes' loss and poles on the copies' path too. The
multiplier's copies g_k (their gm; k_x = W/L of the copies over the sense diode's, 10 copy units a
diode) are driven by the sense node, whose diode g_s and node capacitance C_d (diode, copies and bias)
sit under C_c; C_c and C_m are read from the netlist (units times one unit's measured capacitance).
Y_o is the amplifier's output admittance less s C_m, Y_n its output current per volt on the gate
through the pass's load sense and the adaptive tail, Y_s its supply current per volt on vbat, all
measured by the amplifier bench with fb, vout, the gate and its own output held. The pass block
(Y_P: the pass, its load sense, clamp and the divider's load on vout) and the driver (Y_D: detectors,
replica, output devices and the bleeder) are each the current the block draws from the gate and from
vout per volt on the gate, on vout and on vbat, measured by the pass bench with both held. C_out is
the output array (units times one unit), C_wg and C_wo the core's wire estimates, G_L the load, and
beta(f) the divider's AC ratio with its tap's wire, times Z_in/(Z_in + Z_div): its output impedance
(divider bench) into the amplifier's fb pin (amplifier bench).

Each load's admittances are tables over frequency; between the bench's loads the model interpolates
in log(I + I_floor), I_floor the pass current at no load (measured by the pass bench).

Margins: the fb break is T_f = -beta A with A = v_o/v_fb; the gate break is Middlebrook's double
injection at the link, T_g = (T_v T_i - 1)/(T_v + T_i + 2) with T_v = -v_e/v_g for a voltage in the
link and T_i = i_l/(1 - i_l) for a unit current into g, as the transistor bench computes it. The phase
margin is the worst over every 0 dB crossing of both. PSRR is -20 log |v_o/v_b| with the loop closed.

Noise. Every term is a power spectrum taken where it enters, and reaches vout through its own closed
loop transfer (each term's sources are independent):
    at e (A^2/Hz): the amplifier's devices as short-circuit currents at its output (its output held
        in the amplifier bench), grouped into pair, loads, mirrors, sink, bias, dac, reference (the
        bench's 1 kOhm reference source) and sense (the pass's load sense, through the adaptive
        tail); the copies, n_u S_u at node A, reach e through M F;
    at a (A^2/Hz): the sense diode's and the sense bias's drain-current noise (unit bench);
    at g and o (A^2/Hz): the driver's short-circuit noise current into the gate and into vout and
        the pass's drain noise into vout (pass bench);
    at fb (V^2/Hz): the divider's (its bench) and the input switches' (their bench).
v_out^2(f) = sum over terms of S(f) |H(f)|^2.

Offset (Pelgrom, sigma): a group of units of total gate area W L, current I and gm carries a current
error sigma_I^2 = (g_m A_VT)^2/(W L) + (I A_beta)^2/(W L); each node-A or -B current error is
referred to the input by g_1, the multiplier's sense diode and bias by k_x, node B's sink by its
copy ratio k_b (both W/L ratios from the netlist). After trim: the SAR keeps each bit while the offset
less the DAC's level is positive; the DAC's level is LSB (c - 31.5) from 63 units with their own
errors, LSB = 2 I_unit / g_1; the step's scale error is the replica pair's offset over the voltage
across its gates (measured at the op).

Figures: model_noise_uvrms (10 Hz to 100 kHz, 10 mA), model_pm_light_deg and model_pm_heavy_deg
(0.1 and 20 mA), model_pm_noload_deg, model_psrr_100k_db (20 mA), model_offset_sigma_mv (before
trim), model_lsb_mv.
"""
import json
import math
import re
from pathlib import Path

import numpy as np

from dolma import loop, noise

FMIN, FMAX = 10.0, 1e5
LIGHT, HEAVY = 1e-4, 2e-2
NOISE_LOAD = 1e-2
BITS = 6
OP_KEYS = ["pass_gm", "pass_gds", "pair_a_gm", "pair_a_ids", "pair_b_gm", "sense_diode_gm", "sense_diode_cgg",
           "copies_gm", "copies_cgg", "sense_bias_cdd", "mirror_in_gm", "mirror_in_cgg",
           "mirror_out_cgg", "mirror_in_cdd", "xmbl_gm", "xmbl_gds"]
EA_TABLES = ("y_out", "y_sense", "gm", "y_vout", "y_sup", "y_in")
PD_TABLES = tuple(f"{b}_{n}{r}" for b in ("pass", "drv") for n in "go" for r in "gob")
GATE_TERMS = ("pair", "loads", "mirrors", "sink", "bias", "dac", "reference")


class ModelError(ValueError):
    pass


# ---- parameters --------------------------------------------------------------------------------

def load_params(path):
    """The parameter file a model bench wrote; a missing or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        p = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ModelError(f"{path}: unreadable: {e}") from None
    check_params(p, path)
    return p


def _number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ModelError(f"{where}: {x!r} is not a finite number")
    return x


def _positive(x, where):
    if _number(x, where) <= 0:
        raise ModelError(f"{where}: {x!r} is not positive")
    return x


def _array(table, key, where, n=None):
    a = table.get(key) if isinstance(table, dict) else None
    if not isinstance(a, list) or len(a) < 10 or (n is not None and len(a) != n):
        raise ModelError(f"{where}: no table {key}")
    for x in a:
        _number(x, f"{where} {key}")
    return a


def _check_spectrum(s, where):
    f = _array(s, "f", where)
    power = _array(s, "s", where, len(f))
    if any(x <= 0 for x in f) or any(b <= a for a, b in zip(f, f[1:])):
        raise ModelError(f"{where}: frequencies must be positive and rising")
    if any(x < 0 for x in power):
        raise ModelError(f"{where}: a negative noise power")


def _check_admittances(t, keys, where):
    f = _array(t, "f", where)
    for key in keys:
        _array(t, f"{key}_re", where, len(f))
        _array(t, f"{key}_im", where, len(f))


def check_params(p, where="parameters"):
    if not isinstance(p, dict):
        raise ModelError(f"{where}: not a table of parameters")
    for key in ("kx", "sink_ratio", "copy_units", "loads", "noise", "caps", "wires", "floor",
                "replica_dv", "divider", "mismatch", "areas", "dac", "vout"):
        if key not in p:
            raise ModelError(f"{where}: no {key}")
    for key in ("kx", "sink_ratio", "copy_units", "floor", "replica_dv", "vout"):
        _positive(p[key], f"{where}: {key}")
    if not isinstance(p["loads"], list) or len(p["loads"]) < 2:
        raise ModelError(f"{where}: loads must list at least two operating points")
    for q in p["loads"]:
        here = f"{where}: load {q.get('iload')!r}"
        for key in ["iload"] + OP_KEYS:
            _number(q.get(key), f"{here} {key}")
        _check_admittances(q.get("ea"), EA_TABLES, f"{here} amplifier")
        _check_admittances(q.get("pd"), PD_TABLES, f"{here} pass and driver")
    for key in ("cc", "cm", "cout"):
        c = p["caps"].get(key)
        if not isinstance(c, dict):
            raise ModelError(f"{where}: no capacitor {key}")
        _positive(c.get("c"), f"{where}: capacitor {key}")
    for key in ("gate", "vout"):
        if _number(p["wires"].get(key), f"{where}: wire {key}") < 0:
            raise ModelError(f"{where}: wire {key} is negative")
    n = p["noise"]
    for node, names in (("gate", GATE_TERMS), ("vout", ("pass", "driver")), ("fb", ("divider", "switch"))):
        if not isinstance(n.get(node), dict):
            raise ModelError(f"{where}: no noise at {node}")
        for name in names:
            if name not in n[node]:
                raise ModelError(f"{where}: no noise term {name} at {node}")
        for name, s in n[node].items():
            _check_spectrum(s, f"{where}: noise term {name}")
    for name in ("unit", "diode", "bias"):
        _check_spectrum(n.get(name), f"{where}: noise of the multiplier's {name}")
    _check_admittances(p["divider"], ("ratio", "z"), f"{where}: divider")
    for key in ("beta", "g"):
        _number(p["divider"].get(key), f"{where}: divider {key}")
    for key in ("unit_ids", "unit_gm", "area"):
        _positive(p["dac"].get(key), f"{where}: dac {key}")
    for group, a in p["areas"].items():
        if not isinstance(a, dict):
            raise ModelError(f"{where}: the area of {group} is not a table")
        _positive(a.get("area"), f"{where}: area of {group}")


def kit_mismatch(header):
    """Pelgrom coefficients of the hv devices from the kit's mismatch library beside the header's
    MOS library: A_VT in V um and A_beta in um, for nmos and pmos."""
    text = Path(header).read_text()
    m = re.search(r"^\.lib\s+(\S*cornerMOShv\.lib)", text, re.M | re.I)
    if not m:
        raise ModelError(f"{header}: no hv MOS library")
    lib = Path(m.group(1)).parent / "sg13g2_moshv_mismatch.lib"
    if not lib.is_file():
        raise ModelError(f"{lib}: no mismatch library")
    out = {}
    body = lib.read_text()
    for kind in ("nmos", "pmos"):
        v = {}
        for q in ("delvto", "factuo"):
            mm = re.search(rf"sg13g2_hv_{kind}_{q}_mm\s*=\s*(\S+)", body)
            if not mm:
                raise ModelError(f"{lib}: no {kind} {q}")
            v[q] = float(mm.group(1))
        out[kind] = {"avt": v["delvto"], "abeta": v["factuo"]}
    return out


# ---- tables --------------------------------------------------------------------------------------

def _x(p, iload):
    return math.log(max(iload, 0.0) + p["floor"])


def _neighbours(p, iload):
    """The two bench loads around iload and the weight of the upper one (log(I + floor))."""
    loads = sorted(p["loads"], key=lambda q: q["iload"])
    x = [_x(p, q["iload"]) for q in loads]
    xi = min(max(_x(p, iload), x[0]), x[-1])
    k = int(np.clip(np.searchsorted(x, xi) - 1, 0, len(x) - 2))
    w = (xi - x[k]) / (x[k + 1] - x[k])
    return loads[k], loads[k + 1], w


def point(p, iload):
    """Operating point quantities at any load, interpolated over the bench's loads."""
    lo, hi, w = _neighbours(p, iload)
    out = {key: (1 - w) * lo[key] + w * hi[key] for key in lo if key not in ("ea", "pd")
           and isinstance(lo[key], (int, float)) and key in hi}
    out["iload"] = iload
    return out


def _table(t, key, f):
    """A complex table at frequencies f: log-frequency interpolation inside, and below its lowest
    point a conductance and a capacitance (Re constant, Im in proportion to f)."""
    tf = np.asarray(t["f"], float)
    y = np.asarray(t[f"{key}_re"], float) + 1j * np.asarray(t[f"{key}_im"], float)
    f = np.asarray(f, float)
    lf = np.log10(np.clip(f, tf[0], tf[-1]))
    out = np.interp(lf, np.log10(tf), y.real) + 1j * np.interp(lf, np.log10(tf), y.imag)
    below = f < tf[0]
    out[below] = y[0].real + 1j * y[0].imag * f[below] / tf[0]
    return out


def block(p, iload, kind, key, f):
    """A block's admittance table (kind 'ea' or 'pd') at any load and frequencies f."""
    lo, hi, w = _neighbours(p, iload)
    return (1 - w) * _table(lo[kind], key, f) + w * _table(hi[kind], key, f)


def power(s, f):
    """A noise spectrum at frequencies f: log-log interpolation, its end values beyond its range."""
    sf = np.asarray(s["f"], float)
    sp = np.maximum(np.asarray(s["s"], float), 1e-60)
    lf = np.log10(np.clip(np.asarray(f, float), sf[0], sf[-1]))
    return 10 ** np.interp(lf, np.log10(sf), np.log10(sp))


def beta(p, f, load=NOISE_LOAD):
    """The divider's ratio at f with the amplifier's input on its tap: beta Z_in/(Z_in + Z_div),
    beta and Z_div (its output impedance) from the divider bench, Y_in = 1/Z_in from the amplifier's."""
    return _table(p["divider"], "ratio", f) * input_share(p, f, load)


def input_share(p, f, load=NOISE_LOAD):
    """The share of the divider's open-circuit voltage that reaches the amplifier's input."""
    return 1 / (1 + _table(p["divider"], "z", f) * block(p, load, "ea", "y_in", f))


# ---- loop --------------------------------------------------------------------------------------

E, G, O, A, L = range(5)     # unknowns: v_e, v_g, v_o, v_a and the link current i_l


def elements(p, iload, f):
    """The loop's element values and block admittances at one load, on frequencies f."""
    pt = point(p, iload)
    f = np.asarray(f, float)
    caps = p["caps"]
    y = {key: block(p, iload, "pd", key, f) for key in PD_TABLES}
    return {
        "g1": pt["pair_a_gm"], "gs": pt["sense_diode_gm"], "gk": pt["copies_gm"],
        "gd": pt["pair_a_gm"] * pt["pair_b_gm"] / (pt["pair_a_gm"] + pt["pair_b_gm"]),
        "cd": pt["sense_diode_cgg"] + pt["copies_cgg"] + pt["sense_bias_cdd"],
        "wm": pt["mirror_in_gm"] / (pt["mirror_in_cgg"] + pt["mirror_out_cgg"] + pt["mirror_in_cdd"]),
        "cm": caps["cm"]["c"], "cc": caps["cc"]["c"], "cout": caps["cout"]["c"],
        "cwg": p["wires"]["gate"], "cwo": p["wires"]["vout"], "gl": iload / p["vout"],
        "gm": block(p, iload, "ea", "gm", f),
        "y_o": block(p, iload, "ea", "y_out", f) - 2j * np.pi * f * caps["cm"]["c"],
        "y_s": block(p, iload, "ea", "y_sup", f),
        "y_sense": block(p, iload, "ea", "y_sense", f),
        **y,
    }


def node_system(e, f, closed=True, beta_f=None):
    """The nodal system Y x = b at frequencies f: Y (n, 5, 5); the input columns of v_fb and v_b.
    closed: v_fb = beta v_o folded into Y."""
    s = 2j * np.pi * np.asarray(f, float)
    m = 1 / (1 + s / e["wm"])
    gm = e["gm"]
    fold = m * gm / (e["gd"] * (1 + m))         # node A's current to e: M times the folding loss
    y = np.zeros(s.shape + (5, 5), complex)
    y[..., E, E] = e["y_o"] + s * e["cm"]
    y[..., E, G] = -e["y_sense"]
    y[..., E, O] = -s * e["cm"]
    y[..., E, A] = -e["gk"] * fold
    y[..., E, L] = -1
    y[..., G, G] = e["pass_gg"] + e["drv_gg"] + s * e["cwg"]
    y[..., G, O] = e["pass_go"] + e["drv_go"]
    y[..., G, L] = 1
    y[..., O, G] = e["pass_og"] + e["drv_og"]
    y[..., O, E] = -s * e["cm"]
    y[..., O, O] = (e["pass_oo"] + e["drv_oo"] + e["gl"] + s * (e["cout"] + e["cwo"] + e["cm"] + e["cc"]))
    y[..., O, A] = -s * e["cc"]
    y[..., A, O] = -s * e["cc"]
    y[..., A, A] = e["gs"] + s * (e["cd"] + e["cc"])
    y[..., L, G] = 1
    y[..., L, E] = -1
    b_fb = np.zeros(s.shape + (5,), complex)
    b_fb[..., E] = gm
    if closed:
        y[..., E, O] -= gm * beta_f
    b_sup = np.zeros(s.shape + (5,), complex)
    b_sup[..., E] = e["y_s"]
    b_sup[..., G] = -(e["pass_gb"] + e["drv_gb"])
    b_sup[..., O] = -(e["pass_ob"] + e["drv_ob"])
    return y, b_fb, b_sup, fold


def _solve(y, b):
    return np.linalg.solve(y, b[..., None])[..., 0]


def system(p, f, load, closed=True):
    f = np.asarray(f, float)
    e = elements(p, load, f)
    return node_system(e, f, closed, beta(p, f, load) if closed else None)


def open_loop(p, f, load):
    """Open-loop gain fb -> vout."""
    y, b_fb, _, _ = system(p, f, load, closed=False)
    return _solve(y, b_fb)[..., O]


def loop_gain(p, f, load):
    """The fb break: -beta A."""
    return -beta(p, f, load) * open_loop(p, f, load)


def loop_gain_gate(p, f, load):
    """The gate break as the transistor bench takes it: Middlebrook's double injection at the link."""
    y, _, _, _ = system(p, f, load)
    bv = np.zeros(y.shape[:-1], complex)
    bv[..., L] = 1                                   # 1 V in the link, gate side positive
    xv = _solve(y, bv)
    tv = -xv[..., E] / xv[..., G]
    bi = np.zeros(y.shape[:-1], complex)
    bi[..., G] = 1                                   # 1 A into the gate
    il = _solve(y, bi)[..., L]
    ti = il / (1 - il)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain_pass(p, f, load):
    """The return ratio of the pass's gm (the loop opened at the pass's controlled current, the
    amplifier, multiplier, Cm and driver loops closed around it): for the comparison only."""
    y, _, _, _ = system(p, f, load)
    gp = point(p, load)["pass_gm"]
    y = y.copy()
    y[..., O, G] -= gp
    drive = np.zeros(y.shape[:-1], complex)
    drive[..., O] = -gp
    return -_solve(y, drive)[..., G]


def psrr_db(p, f, load):
    y, _, b_sup, _ = system(p, f, load)
    return -20 * np.log10(abs(_solve(y, b_sup)[..., O]))


def closed_transfer(p, f, load):
    """vout per volt at fb with the loop closed: A/(1 + T)."""
    y, b_fb, _, _ = system(p, f, load)
    return _solve(y, b_fb)[..., O]


MARGIN_F = np.logspace(-3, 9, 1201)     # from below the dominant pole (near 0.3 Hz)


def curves(f, breaks):
    """(dB, continuous degrees) of each break's complex loop gain, as the loop bench writes them."""
    return {name: (20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))) for name, t in breaks.items()}


def judge(f, breaks, where="the model's loop"):
    """The loop bench's reading (dolma/loop.py, Nyquist over every break) of complex loop gains at
    f: pm_deg is the worst margin of the closed loop, f_pm_hz its frequency."""
    try:
        return loop.judge(f, curves(f, breaks))
    except loop.LoopError as e:
        raise ModelError(f"{where}: {e}") from None


def margins(p, load, f=MARGIN_F):
    """judge() of the model's fb and gate breaks at a load."""
    return judge(f, {"f": loop_gain(p, f, load), "g": loop_gain_gate(p, f, load)},
                 f"the model's loop at {load * 1e3:g} mA")


def pm_at(p, load):
    """Worst margin of the two breaks, at fb and at the gate, and its frequency."""
    m = margins(p, load)
    return m["pm_deg"], m["f_pm_hz"]


def loop_error_db(p, fmin=10.0, fmax=1e8):
    """rms complex-log difference (dB) of the model's two breaks against the transistors' at 0.1 mA,
    from fmin to fmax: an agreement figure, nothing is fitted to it."""
    t = p.get("transistors", {}).get("loop_light")
    if not t:
        raise ModelError("no transistor loop gain to compare with")
    f = np.asarray(t["f"], float)
    keep = (f >= fmin) & (f <= fmax)
    f = f[keep]
    r = []
    for name, model_t in (("f", loop_gain(p, f, LIGHT)), ("g", loop_gain_gate(p, f, LIGHT))):
        db = np.asarray(t[f"{name}_db"], float)[keep]
        ph = np.radians(np.asarray(t[f"{name}_deg"], float)[keep])
        ratio = model_t / (10 ** (db / 20) * np.exp(1j * ph))
        r += [np.log(abs(ratio)), np.angle(ratio)]
    return float(20 / math.log(10) * math.sqrt(np.mean(np.concatenate(r) ** 2)))


# ---- noise -------------------------------------------------------------------------------------

def noise_terms(p, f, load=NOISE_LOAD):
    """Each term's power at vout (V^2/Hz) at frequencies f: a dict of arrays."""
    f = np.asarray(f, float)
    y, b_fb, _, m = system(p, f, load)
    n = p["noise"]

    def through(node, scale=1.0):
        b = np.zeros(y.shape[:-1], complex)
        b[..., node] = scale
        return abs(_solve(y, b)[..., O]) ** 2

    at_e, at_g, at_o, at_a = through(E), through(G), through(O), through(A)
    at_fb = abs(_solve(y, b_fb)[..., O]) ** 2
    out = {name: power(s, f) * at_e for name, s in n["gate"].items() if not name.endswith("_pd")}
    out["driver"] = (power(n["gate"]["driver_pd"], f) * at_g if "driver_pd" in n["gate"] else 0.0) \
        + power(n["vout"]["driver"], f) * at_o
    out["pass"] = power(n["vout"]["pass"], f) * at_o
    out["divider"] = power(n["fb"]["divider"], f) * abs(input_share(p, f, load)) ** 2 * at_fb
    out["switch"] = power(n["fb"]["switch"], f) * at_fb
    out["multiplier"] = (p["copy_units"] * power(n["unit"], f) * abs(m) ** 2 * at_e
                         + (power(n["diode"], f) + power(n["bias"], f)) * at_a)
    return out


def output_noise(p, f, load=NOISE_LOAD):
    """Output noise density (V/rtHz) at f, and each term's power at the output."""
    terms = noise_terms(p, f, load)
    return np.sqrt(sum(terms.values())), terms


def output_rms(p, fmin=FMIN, fmax=FMAX, load=NOISE_LOAD):
    f = np.logspace(math.log10(fmin), math.log10(fmax), 301)
    v, _ = output_noise(p, f, load)
    return noise.integrate(f, v, fmin, fmax)


def term_rms(p, fmin=FMIN, fmax=FMAX, load=NOISE_LOAD):
    """Each term's integrated output noise (V rms)."""
    f = np.logspace(math.log10(fmin), math.log10(fmax), 301)
    _, terms = output_noise(p, f, load)
    return {name: noise.integrate(f, np.sqrt(s * np.ones_like(f)), fmin, fmax) for name, s in terms.items()}


# ---- offset --------------------------------------------------------------------------------------

def current_sigma(p, pt, group):
    """sigma of a group's current (A) from its units' mismatch (Pelgrom)."""
    a = p["areas"][group]
    mm = p["mismatch"]["pmos" if a["kind"].endswith("pmos") else "nmos"]
    gm, ids = abs(pt[f"{group}_gm"]), abs(pt[f"{group}_ids"])
    return math.sqrt(((gm * mm["avt"]) ** 2 + (ids * mm["abeta"]) ** 2) / a["area"])


def offset_terms(p, load=NOISE_LOAD):
    """Input-referred sigma (V) of each mismatch term at a load's operating point."""
    pt = point(p, load)
    g1 = pt["pair_a_gm"]
    kx = p["kx"]
    sig = lambda g: current_sigma(p, pt, g) if f"{g}_gm" in pt and g in p["areas"] else 0.0
    terms = {
        "pair": math.hypot(sig("pair_a"), sig("pair_b")) / g1,
        "loads": math.sqrt(sum(sig(g) ** 2 for g in ("top_a", "top_b", "return_a", "return_b"))) / g1,
        "mirrors": math.hypot(sig("mirror_in"), sig("mirror_out")) / g1,
        "multiplier": math.sqrt(kx ** 2 * (sig("sense_diode") ** 2 + sig("sense_bias") ** 2)
                                + sig("copies") ** 2) / g1,
        "sink": math.sqrt(p["sink_ratio"] ** 2 * (sig("sink_bias") ** 2 + sig("sink_diode") ** 2)
                          + sig("sink_copies") ** 2) / g1,
    }
    return terms


def offset_sigma(p, load=NOISE_LOAD):
    return math.sqrt(sum(v ** 2 for v in offset_terms(p, load).values()))


def dac_levels(codes, lsb, unit_error):
    """Input-referred DAC level (V) of each code: 63 units, bit b owns 2**b of them, each unit
    +-LSB/2 (1 + its error) as it sinks from A or B. unit_error: (..., 63)."""
    owner = np.repeat(np.arange(BITS), 2 ** np.arange(BITS))           # bit of each unit
    on = (np.asarray(codes)[..., None] >> owner) & 1
    return lsb / 2 * np.sum((2 * on - 1) * (1 + unit_error), axis=-1)


def sar(offset, lsb, unit_error):
    """The code an ideal comparator's search finds, and the residual offset - level(code)."""
    offset = np.asarray(offset, float)
    code = np.zeros(offset.shape, int)
    for b in reversed(range(BITS)):
        trial = code | (1 << b)
        keep = offset - dac_levels(trial, lsb, unit_error) > 0
        code = np.where(keep, trial, code)
    return code, offset - dac_levels(code, lsb, unit_error)


def lsb(p, load=0.0):
    """DAC step referred to the input at calibration (the adaptive tail off): 2 I_unit / g_1."""
    return 2 * p["dac"]["unit_ids"] / point(p, load)["pair_a_gm"]


def dac_unit_sigma(p):
    mm = p["mismatch"]["nmos"]
    d = p["dac"]
    return math.sqrt((d["unit_gm"] / d["unit_ids"] * mm["avt"]) ** 2 + mm["abeta"] ** 2) / math.sqrt(d["area"])


def step_scale_sigma(p):
    """Relative error of the DAC's step from its reference replica's offset against the voltage
    across its gates (vref less the replica's tap, measured at the op)."""
    a = p["areas"].get("replica")
    if not a:
        return 0.0
    return p["mismatch"]["nmos"]["avt"] * math.sqrt(2 / a["area"]) / p["replica_dv"]


def monte_carlo(p, n, seed, limit=1.5e-3):
    """Offset before and after trim over n seeds (numpy draw); the yield against limit."""
    rng = np.random.default_rng(seed)
    sigma = offset_sigma(p, 0.0)
    before = sigma * rng.standard_normal(n)
    step = lsb(p) * (1 + step_scale_sigma(p) * rng.standard_normal(n))
    units = dac_unit_sigma(p) * rng.standard_normal((n, 2 ** BITS - 1))
    code, after = sar(before, step, units)
    return {"before": before, "after": after, "code": code,
            "yield": float(np.mean(abs(after) <= limit))}


# ---- figures -------------------------------------------------------------------------------------

def figures(p):
    pm = {i: pm_at(p, i)[0] for i in (0.0, LIGHT, 1e-3, 5e-3, HEAVY)}
    out = {
        "model_noise_uvrms": 1e6 * output_rms(p),
        "model_pm_light_deg": pm[LIGHT],
        "model_pm_heavy_deg": pm[HEAVY],
        "model_pm_noload_deg": pm[0.0],
        "model_pm_worst_deg": min(pm[i] for i in (LIGHT, 1e-3, 5e-3, HEAVY)),
        "model_psrr_100k_db": float(psrr_db(p, np.array([1e5]), HEAVY)[0]),
        "model_offset_sigma_mv": 1e3 * offset_sigma(p),
        "model_lsb_mv": 1e3 * lsb(p),
        "model_kx": p["kx"],
        "model_floor_ua": 1e6 * p["floor"],
    }
    return out
