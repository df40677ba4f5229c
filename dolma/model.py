"""The model of DOLMA: output noise, input offset before and after trim, loop gain, margin and PSRR.

Loop (small signal, three nodes: the gate g, vout o and the multiplier's sense node a):

    g:  (G_o + s(C_g + C_m + C_gd)) v_g - (s(C_m + C_gd) + g_d H_d) v_o - k_x g_s M v_a
            = g_1 (1 + M)/2 v_fb + (a_0 G_o + s (C_gs + k_b C_x + C_f)) v_bat
    o:  (g_p - s(C_m + C_gd)) v_g + (G_L + g_ds + G_div + G_b + s(C_L + C_m + C_gd + C_c)) v_o
            - s C_c v_a = (g_p + g_ds) v_bat
    a:  -s C_c v_o + (g_s + s(C_d + C_c)) v_a = 0

with g_1 the input pair's gm (each side), C_x the gate's capacitance beyond the pass (fitted), k_b
its share returned to vbat (fitted to the open-loop supply gain at the gate), C_f the supply
feed-forward capacitor, whose current s C_f v_bat reaches the gate through node B's sink cascode and
the output cascode (their pole, near 4 MHz, left out), M = 1/(1 + s/w_m) the output mirror's pole on the A side,
k_x = 10 copies of the sense diode's current (g_s, node capacitance C_d) into folding node A, the
pass's g_p and g_ds at the load, the driver's path g_d H_d (H = s tau/(1 + s tau), its 1 MOhm
coupling) and the bleeder's G_b = g_ds,b + g_m,b alpha H_b. The open-loop gain is A = v_o/v_fb,
the loop gain T = -beta A with beta the divider's ratio, and the phase margin is the worst over
every 0 dB crossing of T. PSRR is -20 log |v_o/v_bat| with the loop closed.

Noise, referred to fb, each term white S_w and flicker corner f_c: S(f) = S_w (1 + f_c/f). The pair,
loads, mirrors, node B's sink, the input switch, bias lines, DAC, pass and driver are fitted from the
open-loop bench; the multiplier's is its equation with one unit's drain-current noise S_u and the
sense bias's S_b (the sense diode is a unit of its copies):

    S_mult = (k_x^2 (S_u + S_b) + k_x S_u) / g_1^2

and the divider's is its .noise at fb. At vout: v_out^2(f) = |A/(1 + T)|^2 sum S(f).

Offset (Pelgrom, sigma): a group of units of total gate area W L, current I and gm carries a current
error sigma_I^2 = (g_m A_VT)^2/(W L) + (I A_beta)^2/(W L); each node-A or -B current error is
referred to the input by g_1, the multiplier's sense diode and bias by k_x, node B's sink by its
copy ratio 2. After trim: the SAR keeps each bit while the offset less the DAC's level is positive;
the DAC's level is LSB (c - 31.5) from 63 units with their own errors, LSB = 2 I_unit / g_1, so an
ideal search leaves a residual uniform in [0, LSB), half an LSB on average.

Figures: model_noise_uvrms (10 Hz to 100 kHz, 10 mA), model_pm_light_deg and model_pm_heavy_deg
(0.1 and 20 mA), model_pm_noload_deg, model_psrr_100k_db (20 mA), model_offset_sigma_mv (before
trim), model_lsb_mv, model_loop_fit_db (rms misfit of the open-loop gain, dB).
"""
import json
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from dolma import noise

KX = 10
FMIN, FMAX = 10.0, 1e5
LIGHT, HEAVY = 1e-4, 2e-2
NOISE_LOAD = 1e-2
FLOOR = 34e-6          # pass current at no load: 10 uA divider and 24 uA bleeder
C_BLEED_UM2 = 55.0 ** 2   # the bleeder's coupling capacitor, 55 um square
C_DRV_UM2 = 32.0 ** 2     # the driver's input coupling, 32 um square
C_OUT_UM2 = 81.65 ** 2    # one output capacitor unit
WIRE_OUT = 1e-12          # vout wire estimate
WIRE_GATE = 0.3e-12       # gate wire estimate
VREF_REPLICA = 1.0 / 43   # the DAC reference replica's input, vref/43
BITS = 6
OP_KEYS = ["pass_gm", "pass_gds", "pass_cgg", "pass_cgs", "pass_cgd", "pass_cdd", "pass_cgsol",
           "pass_cgdol", "xmbl_gm",
           "xmbl_gds", "xmbl_cgg", "pair_a_gm", "pair_a_ids", "sense_diode_gm", "sense_diode_cgg",
           "copies_cgg", "sense_bias_cdd", "mirror_in_gm", "mirror_in_cgg", "mirror_out_cgg",
           "mirror_in_cdd", "gate_follow"]


class ModelError(ValueError):
    pass


def si(text):
    """A SPICE number with its scale letter: '12u' -> 1.2e-05."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not m:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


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


def check_params(p, where="parameters"):
    if not isinstance(p, dict):
        raise ModelError(f"{where}: not a table of parameters")
    for key in ("kx", "loads", "noise_terms", "multiplier", "divider", "caps", "r1m", "mismatch",
                "areas", "dac", "loop_fit", "vout"):
        if key not in p:
            raise ModelError(f"{where}: no {key}")
    if not isinstance(p["loads"], list) or len(p["loads"]) < 2:
        raise ModelError(f"{where}: loads must list at least two operating points")
    for point in p["loads"]:
        for key in ["iload"] + OP_KEYS:
            _number(point.get(key), f"{where}: load {point.get('iload')!r} {key}")
        for key in ("ac_f", "ac_re", "ac_im"):
            if not isinstance(point.get(key), list) or len(point[key]) < 10:
                raise ModelError(f"{where}: load {point['iload']!r} has no {key}")
    for name, term in list(p["noise_terms"].items()) + [("divider", p["divider"]),
                                                        ("unit", p["multiplier"].get("unit", {})),
                                                        ("bias", p["multiplier"].get("bias", {}))]:
        for key in ("white", "corner"):
            if _number(term.get(key), f"{where}: noise term {name} {key}") < 0:
                raise ModelError(f"{where}: noise term {name} has a negative {key}")
    for key in ("cc", "cm", "cout"):
        if _number(p["caps"].get(key), f"{where}: caps {key}") <= 0:
            raise ModelError(f"{where}: capacitor {key} is not positive")
    if _number(p["caps"].get("cf"), f"{where}: caps cf") < 0:
        raise ModelError(f"{where}: capacitor cf is negative")
    for key in ("g_out", "c_extra", "g_drv"):
        _number(p["loop_fit"].get(key), f"{where}: loop_fit {key}")
    for key in ("beta", "g"):
        _number(p["divider"].get(key), f"{where}: divider {key}")
    for key in ("unit_ids", "unit_gm", "area"):
        if _number(p["dac"].get(key), f"{where}: dac {key}") <= 0:
            raise ModelError(f"{where}: dac {key} is not positive")
    for group, a in p["areas"].items():
        if not isinstance(a, dict) or _number(a.get("area"), f"{where}: area of {group}") <= 0:
            raise ModelError(f"{where}: the area of {group} is not positive")
    _number(p["kx"], f"{where}: kx")
    _number(p["r1m"], f"{where}: r1m")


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


# ---- noise -------------------------------------------------------------------------------------

def fit_noise(f, power, fmin=FMIN, fmax=FMAX):
    """White level and flicker corner of S(f) = S_w (1 + f_c/f), fitted to power over the band with
    equal weight on each point's relative error."""
    f = np.asarray(f, float)
    power = np.asarray(power, float)
    band = (f >= fmin * (1 - 1e-6)) & (f <= fmax * (1 + 1e-6)) & (power > 0)
    if band.sum() < 3:
        raise ModelError("too few noise points in the band to fit")
    a = np.column_stack([1 / power[band], 1 / (f[band] * power[band])])
    (white, flicker), _ = nnls(a, np.ones(band.sum()))
    if white <= 0 and flicker <= 0:
        raise ModelError("noise fit found no white or flicker level")
    if white <= 0:
        white = flicker / fmax * 1e-3    # flicker alone: a white level far below the band
    return {"white": float(white), "corner": float(flicker / white)}


def term_power(term, f):
    return term["white"] * (1 + term["corner"] / np.asarray(f, float))


def input_noise(p, f, load=NOISE_LOAD):
    """Each term's power referred to fb (V^2/Hz) at frequencies f: a dict of arrays."""
    pt = point(p, load)
    g1 = pt["pair_a_gm"]
    kx = p["kx"]
    su = term_power(p["multiplier"]["unit"], f)
    sb = term_power(p["multiplier"]["bias"], f)
    out = {name: term_power(term, f) for name, term in p["noise_terms"].items()}
    out["multiplier"] = (kx ** 2 * (su + sb) + kx * su) / g1 ** 2
    out["divider"] = term_power(p["divider"], f)
    return out


def output_noise(p, f, load=NOISE_LOAD):
    """Output noise density (V/rtHz) at f, and each term's power at the output."""
    f = np.asarray(f, float)
    h = closed_transfer(p, f, load)
    terms = {name: s * abs(h) ** 2 for name, s in input_noise(p, f, load).items()}
    return np.sqrt(sum(terms.values())), terms


def output_rms(p, fmin=FMIN, fmax=FMAX, load=NOISE_LOAD):
    f = np.logspace(math.log10(fmin), math.log10(fmax), 301)
    v, _ = output_noise(p, f, load)
    return noise.integrate(f, v, fmin, fmax)


# ---- loop --------------------------------------------------------------------------------------

def point(p, iload):
    """Operating point quantities at any load, interpolated over the bench's loads in log(I)."""
    loads = sorted(p["loads"], key=lambda q: q["iload"])
    x = [math.log(q["iload"] + FLOOR) for q in loads]
    xi = math.log(max(iload, 0.0) + FLOOR)
    out = {key: float(np.interp(xi, x, [q[key] for q in loads])) for key in OP_KEYS}
    out["iload"] = iload
    return out


def beta(p, f):
    """The divider's ratio at f, complex, from its AC run (its DC value beyond the run)."""
    d = p["divider"]
    if "ac_f" not in d:
        return np.full(np.shape(f), d["beta"], complex)
    lf = np.log10(d["ac_f"])
    x = np.log10(np.asarray(f, float))
    re_ = np.interp(x, lf, d["ac_re"])
    im_ = np.interp(x, lf, d["ac_im"])
    return re_ + 1j * im_


def elements(p, pt, fit=None):
    """The loop's element values at one operating point."""
    fit = fit or p["loop_fit"]
    caps = p["caps"]
    density = caps["cout"] / 20 / C_OUT_UM2
    c_bleed = density * C_BLEED_UM2
    c_drv = density * C_DRV_UM2
    return {
        "g1": pt["pair_a_gm"], "gs": pt["sense_diode_gm"], "kx": p["kx"],
        "cd": pt["sense_diode_cgg"] + pt["copies_cgg"] + pt["sense_bias_cdd"],
        "wm": pt["mirror_in_gm"] / (pt["mirror_in_cgg"] + pt["mirror_out_cgg"] + pt["mirror_in_cdd"]),
        "go": fit["g_out"], "cg": pt["pass_cgg"] + pt["pass_cgsol"] + WIRE_GATE + fit["c_extra"],
        "cgs": pt["pass_cgs"] + pt["pass_cgsol"], "cgd": max(-pt["pass_cgd"], 0.0) + pt["pass_cgdol"],
        "cm": caps["cm"], "cc": caps["cc"], "cf": caps["cf"],
        "gp": pt["pass_gm"], "gds": pt["pass_gds"], "gl": pt["iload"] / p["vout"],
        "gdiv": p["divider"]["g"], "cl": caps["cout"] + WIRE_OUT + pt["pass_cdd"],
        "gmb": pt["xmbl_gm"], "gdsb": pt["xmbl_gds"], "alpha_b": c_bleed / (c_bleed + pt["xmbl_cgg"]),
        "tau_b": p["r1m"] * (c_bleed + pt["xmbl_cgg"]), "gd": fit["g_drv"], "tau_d": p["r1m"] * c_drv,
        "a0": pt["gate_follow"], "cx_vbat": fit.get("k_vbat", 0.0) * fit["c_extra"],
    }


def node_system(e, s):
    """Y (n, 3, 3), and the input columns of v_fb and v_bat (n, 3), at complex frequencies s."""
    s = np.asarray(s, complex)
    m = 1 / (1 + s / e["wm"])
    hd = s * e["tau_d"] / (1 + s * e["tau_d"])
    hb = s * e["tau_b"] / (1 + s * e["tau_b"])
    gb = e["gdsb"] + e["gmb"] * e["alpha_b"] * hb
    y = np.zeros(s.shape + (3, 3), complex)
    y[..., 0, 0] = e["go"] + s * (e["cg"] + e["cm"] + e["cgd"])
    y[..., 0, 1] = -s * (e["cm"] + e["cgd"]) - e["gd"] * hd
    y[..., 0, 2] = -e["kx"] * e["gs"] * m
    y[..., 1, 0] = e["gp"] - s * (e["cm"] + e["cgd"])
    y[..., 1, 1] = e["gl"] + e["gds"] + e["gdiv"] + gb + s * (e["cl"] + e["cm"] + e["cgd"] + e["cc"])
    y[..., 1, 2] = -s * e["cc"]
    y[..., 2, 1] = -s * e["cc"]
    y[..., 2, 2] = e["gs"] + s * (e["cd"] + e["cc"])
    b_fb = np.zeros(s.shape + (3,), complex)
    b_fb[..., 0] = e["g1"] * (1 + m) / 2
    b_sup = np.zeros(s.shape + (3,), complex)
    b_sup[..., 0] = e["a0"] * e["go"] + s * (e["cgs"] + e["cx_vbat"] + e["cf"])
    b_sup[..., 1] = e["gp"] + e["gds"]
    return y, b_fb, b_sup


def _solve(y, b):
    return np.linalg.solve(y, b[..., None])[..., 0]


def open_loop(p, f, load, fit=None):
    """Open-loop gain fb -> vout."""
    e = elements(p, point(p, load), fit)
    y, b_fb, _ = node_system(e, 2j * np.pi * np.asarray(f, float))
    return _solve(y, b_fb)[..., 1]


def loop_gain(p, f, load):
    return -beta(p, f) * open_loop(p, f, load)


def _closed(p, f, load):
    e = elements(p, point(p, load))
    y, b_fb, b_sup = node_system(e, 2j * np.pi * np.asarray(f, float))
    y = y.copy()
    y[..., :, 1] -= b_fb * beta(p, f)[..., None]
    return y, b_fb, b_sup


def closed_transfer(p, f, load):
    """vout per volt of noise at fb with the loop closed: A/(1 + T)."""
    y, b_fb, _ = _closed(p, f, load)
    return _solve(y, b_fb)[..., 1]


def loop_gain_gate(p, f, load):
    """Loop gain broken at the pass's gm (the gate probe): the amplifier, multiplier, Cm and driver
    loops stay closed around it, so it shows their peaking as well."""
    y, b_fb, _ = _closed(p, f, load)
    e = elements(p, point(p, load))
    y[..., 1, 0] -= e["gp"]
    drive = np.zeros(y.shape[:-1], complex)
    drive[..., 1] = -e["gp"]
    return -_solve(y, drive)[..., 0]


def psrr_db(p, f, load):
    y, _, b_sup = _closed(p, f, load)
    return -20 * np.log10(abs(_solve(y, b_sup)[..., 1]))


def wrap180(deg):
    return 180.0 - np.mod(180.0 - np.asarray(deg, float), 360.0)


def phase_margin(f, t):
    """Worst phase margin (deg) over every 0 dB crossing of the loop gain t at f, and its frequency.
    The phase is taken continuous from the lowest frequency, where t must be positive and real."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    mag = 20 * np.log10(abs(t))
    if mag[0] <= 0:
        raise ModelError("loop gain is below 0 dB at the lowest frequency")
    if abs(np.degrees(np.angle(t[0]))) > 30:
        raise ModelError("loop gain is not positive at the lowest frequency (sign)")
    phase = np.degrees(np.unwrap(np.angle(t)))
    worst, where = math.inf, None
    for k in np.flatnonzero(np.sign(mag[:-1]) != np.sign(mag[1:])):
        a = mag[k] / (mag[k] - mag[k + 1])
        ph = phase[k] + a * (phase[k + 1] - phase[k])
        pm = 180.0 - abs(float(wrap180(ph)))
        if pm < worst:
            worst, where = pm, float(10 ** (np.log10(f[k]) + a * np.log10(f[k + 1] / f[k])))
    if where is None:
        raise ModelError("loop gain never crosses 0 dB")
    return worst, where


def pm_at(p, load):
    """Worst margin of the two breaks, at fb and at the pass's gm, and its frequency."""
    f = np.logspace(-3, 9, 2401)     # from below the dominant pole (near 0.3 Hz)
    return min(phase_margin(f, loop_gain(p, f, load)), phase_margin(f, loop_gain_gate(p, f, load)))


def fit_loop(p):
    """g_out, c_extra and g_drv fitted to the open-loop gain of every load (10 Hz to 100 MHz);
    'misfit_db' is the rms of the complex log error in dB."""
    data = []
    for q in p["loads"]:
        f = np.asarray(q["ac_f"])
        keep = (f >= 10) & (f <= 1e8)
        a = np.asarray(q["ac_re"])[keep] + 1j * np.asarray(q["ac_im"])[keep]
        data.append((q["iload"], f[keep], a))
    pt = point(p, NOISE_LOAD)
    a10 = abs(next(a for i, _, a in data if i == NOISE_LOAD)[0])
    g_load = NOISE_LOAD / p["vout"] + pt["pass_gds"] + p["divider"]["g"]
    go0 = pt["pair_a_gm"] * pt["pass_gm"] / (a10 * g_load)

    def unpack(x):
        return {"g_out": go0 * math.exp(x[0]), "c_extra": 1e-12 * math.exp(x[1]),
                "g_drv": 1e-6 * math.exp(x[2])}

    def residual(x):
        fit = unpack(x)
        r = []
        for load, f, a in data:
            ratio = open_loop(p, f, load, fit) / a
            r.append(np.log(abs(ratio)))
            r.append(np.angle(ratio))
        return np.concatenate(r)

    sol = least_squares(residual, [0.0, 0.0, 1.0], bounds=([-5, -6, -6], [5, 4, 6]))
    if not sol.success:
        raise ModelError(f"loop fit failed: {sol.message}")
    fit = unpack(sol.x)
    fit["misfit_db"] = float(20 / math.log(10) * math.sqrt(np.mean(sol.fun ** 2)))
    return fit


def fit_supply(p):
    """k_b, the share of the gate's extra capacitance returned to vbat, fitted to 1 - v_g/v_bat of
    the open-loop supply gain at every load from 100 Hz to 10 MHz."""
    data = []
    for q in p["loads"]:
        if "sup_f" not in q:
            raise ModelError(f"load {q['iload']!r} has no open-loop supply gain")
        f = np.asarray(q["sup_f"])
        keep = (f >= 1e2) & (f <= 1e7)
        g = np.asarray(q["sup_gate_re"])[keep] + 1j * np.asarray(q["sup_gate_im"])[keep]
        data.append((q["iload"], f[keep], g))

    def residual(x):
        fit = dict(p["loop_fit"], k_vbat=float(x[0]))
        r = []
        for load, f, g in data:
            e = elements(p, point(p, load), fit)
            y, _, b_sup = node_system(e, 2j * np.pi * f)
            # what reaches vout is the pass's gm times 1 - v_g/v_bat: fit that, not v_g itself
            r.append(abs(np.log((1 - _solve(y, b_sup)[..., 0]) / (1 - g))))
        return np.concatenate(r)

    sol = least_squares(residual, [0.5], bounds=([0.0], [1.0]))
    if not sol.success:
        raise ModelError(f"supply fit failed: {sol.message}")
    return float(sol.x[0])


# ---- offset --------------------------------------------------------------------------------------

def current_sigma(p, pt, group):
    """sigma of a group's current (A) from its units' mismatch (Pelgrom)."""
    a = p["areas"][group]
    mm = p["mismatch"]["pmos" if a["kind"].endswith("pmos") else "nmos"]
    gm, ids = abs(pt[f"{group}_gm"]), abs(pt[f"{group}_ids"])
    return math.sqrt(((gm * mm["avt"]) ** 2 + (ids * mm["abeta"]) ** 2) / a["area"])


def offset_terms(p, load=NOISE_LOAD):
    """Input-referred sigma (V) of each mismatch term at a load's operating point."""
    pt = dict(point(p, load))
    loads = sorted(p["loads"], key=lambda q: q["iload"])
    x = [math.log(q["iload"] + FLOOR) for q in loads]
    xi = math.log(load + FLOOR)
    for group in p["areas"]:
        for q in ("gm", "ids"):
            key = f"{group}_{q}"
            if key in loads[0]:
                pt[key] = float(np.interp(xi, x, [r[key] for r in loads]))
    g1 = pt["pair_a_gm"]
    kx = p["kx"]
    sig = lambda g: current_sigma(p, pt, g) if f"{g}_gm" in pt and g in p["areas"] else 0.0
    terms = {
        "pair": math.hypot(sig("pair_a"), sig("pair_b")) / g1,
        "loads": math.sqrt(sum(sig(g) ** 2 for g in ("top_a", "top_b", "return_a", "return_b"))) / g1,
        "mirrors": math.hypot(sig("mirror_in"), sig("mirror_out")) / g1,
        "multiplier": math.sqrt(kx ** 2 * (sig("sense_diode") ** 2 + sig("sense_bias") ** 2)
                                + sig("copies") ** 2) / g1,
        "sink": math.sqrt(4 * (sig("sink_bias") ** 2 + sig("sink_diode") ** 2)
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
    """Relative error of the DAC's step from its reference replica's offset against vref/43."""
    a = p["areas"].get("replica")
    if not a:
        return 0.0
    return p["mismatch"]["nmos"]["avt"] * math.sqrt(2 / a["area"]) / VREF_REPLICA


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
    out = {
        "model_noise_uvrms": 1e6 * output_rms(p),
        "model_pm_light_deg": pm_at(p, LIGHT)[0],
        "model_pm_heavy_deg": pm_at(p, HEAVY)[0],
        "model_pm_noload_deg": pm_at(p, 0.0)[0],
        "model_pm_worst_deg": min(pm_at(p, i)[0] for i in (LIGHT, 1e-3, 5e-3, HEAVY)),
        "model_psrr_100k_db": float(psrr_db(p, np.array([1e5]), HEAVY)[0]),
        "model_offset_sigma_mv": 1e3 * offset_sigma(p),
        "model_lsb_mv": 1e3 * lsb(p),
        "model_loop_fit_db": p["loop_fit"].get("misfit_db", float("nan")),
    }
    return out
