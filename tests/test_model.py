import json
import math
from pathlib import Path

import numpy as np
import pytest

from dolma import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F = np.logspace(-2, 9, 2201)
TF = np.logspace(-2, 9, 221)          # the bench's AC grid

G1, GP, GDS, GO, CG, CO, CM, CL, GDIV = 1e-4, 0.05, 4e-4, 1e-8, 5e-12, 0.5e-12, 11.5e-12, 200e-12, 1e-5
GS, GK, CC, CD = 2e-5, 2e-4, 0.5e-12, 0.8e-12
BETA = 1 / 1.2


def table(**columns):
    """A block's admittance table on the bench's grid from functions of s."""
    s = 2j * np.pi * TF
    out = {"f": TF.tolist()}
    for name, fn in columns.items():
        y = np.broadcast_to(np.asarray(fn(s), complex), TF.shape)
        out[f"{name}_re"] = y.real.tolist()
        out[f"{name}_im"] = y.imag.tolist()
    return out


def white(level):
    return {"f": np.logspace(0, 7, 11).tolist(), "s": [level] * 11}


def synthetic(cm=CM, cc=CC, gk=GK):
    """An ideal amplifier (gm g1, output G_o + s C_o, no supply current), an ideal pass (gm, gds,
    C_g to ground), no driver, the multiplier as elements; every noise term zero."""
    zero = lambda s: 0 * s
    point = {key: 1e-6 for key in model.OP_KEYS}
    point.update({"pair_a_gm": G1, "pair_a_ids": 5e-6, "pair_b_gm": G1, "pair_b_ids": 5e-6,
                  "sense_diode_gm": GS, "sense_diode_cgg": CD, "copies_gm": gk, "copies_cgg": 0.0,
                  "sense_bias_cdd": 0.0, "pass_gm": GP, "pass_gds": GDS,
                  "mirror_in_gm": 1e3, "mirror_in_cgg": 1e-13, "mirror_out_cgg": 1e-13,
                  "mirror_in_cdd": 1e-14})
    point["ea"] = table(y_out=lambda s: GO + s * (CO + cm), y_sense=zero, gm=lambda s: G1 + 0 * s, y_vout=zero,
                        y_sup=zero, y_in=zero)
    point["pd"] = table(pass_gg=lambda s: s * CG, pass_go=zero, pass_gb=lambda s: -s * CG,
                        pass_og=lambda s: GP + 0 * s, pass_oo=lambda s: GDS + GDIV + 0 * s,
                        pass_ob=lambda s: -(GP + GDS) + 0 * s,
                        drv_gg=zero, drv_go=zero, drv_gb=zero, drv_og=zero, drv_oo=zero, drv_ob=zero)
    loads = [dict(point, iload=0.0), dict(point, iload=0.02)]
    return {
        "vout": 1.2, "kx": GK / GS, "sink_ratio": 2.0, "copy_units": 10, "loads": loads,
        "floor": 40e-6, "replica_dv": 1 / 43,
        "noise": {"gate": {name: white(0.0) for name in model.GATE_TERMS},
                  "vout": {"pass": white(0.0), "driver": white(0.0)},
                  "fb": {"divider": white(0.0), "switch": white(0.0)},
                  "unit": white(0.0), "diode": white(0.0), "bias": white(0.0)},
        "divider": {"beta": BETA, "g": GDIV, **table(ratio=lambda s: BETA + 0 * s, z=lambda s: 0 * s)},
        "caps": {"cc": {"c": cc}, "cm": {"c": cm}, "cout": {"c": CL}},
        "wires": {"gate": 0.0, "vout": 0.0},
        "mismatch": {"nmos": {"avt": 7e-3, "abeta": 0.0}, "pmos": {"avt": 4.5e-3, "abeta": 0.0}},
        "areas": {"pair_a": {"area": 100.0, "units": 10, "kind": "sg13_hv_nmos"},
                  "pair_b": {"area": 100.0, "units": 10, "kind": "sg13_hv_nmos"}},
        "dac": {"area": 15.0, "units": 63, "unit_ids": 5e-8, "unit_gm": 1e-6},
    }


def two_pole(f, load):
    """The fb break of synthetic(cm=0, cc=0, gk=0) by hand: beta g1 gp / (Y_gate Y_out)."""
    s = 2j * np.pi * f
    return BETA * G1 * GP / ((GO + s * (CO + CG)) * (GDS + GDIV + load / 1.2 + s * CL))


# ---- phase margin ----------------------------------------------------------------------------

def margin(t):
    """The worst margin and its frequency as the model reads its breaks (model.judge)."""
    m = model.judge(F, {"f": t})
    return m["pm_deg"], m["f_pm_hz"]


def test_single_pole_margin_is_90():
    t = 1e4 / (1 + 1j * F / 10.0)
    pm, fc = margin(t)
    assert pm == pytest.approx(90.0, abs=0.2)
    assert fc == pytest.approx(1e5, rel=0.01)


def test_second_pole_at_crossing_is_45():
    p1, p2 = 10.0, 1e5
    a0 = math.sqrt(2) * p2 / p1
    t = a0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    pm, fc = margin(t)
    assert pm == pytest.approx(45.0, abs=0.3)
    assert fc == pytest.approx(p2, rel=0.02)
    t2 = (a0 / 2 * 1.0) / ((1 + 1j * F / p1) * (1 + 1j * F / (2 * p2)))
    assert margin(t2)[0] > 55


def test_negative_loop_gain_fails():
    with pytest.raises(model.ModelError):
        margin(-1e4 / (1 + 1j * F / 10.0))


def test_no_crossing_fails():
    with pytest.raises(model.ModelError):
        margin(np.full(F.shape, 10.0 + 0j))


# ---- loop ----------------------------------------------------------------------------------------

def test_fb_break_is_the_two_pole_loop():
    p = synthetic(cm=0.0, cc=0.0, gk=0.0)
    f = np.logspace(0, 8, 81)
    for load in (0.0, 0.02):
        t = model.loop_gain(p, f, load)
        assert np.allclose(t, two_pole(f, load), rtol=1e-6)
        assert t[0].real > 0                      # negative feedback reads as a positive loop gain


def test_gate_break_of_a_single_loop_equals_the_fb_break():
    # one loop, every block unilateral: the double injection at the gate reads the same loop gain
    p = synthetic(cm=0.0, cc=0.0, gk=0.0)
    f = np.logspace(0, 8, 81)
    assert np.allclose(model.loop_gain_gate(p, f, 0.02), model.loop_gain(p, f, 0.02), rtol=1e-6)


def test_margins_read_both_breaks():
    p = synthetic()
    m = model.margins(p, 0.02)
    assert 0 < m["pm_deg"] <= min(m["pm_f_deg"], m["pm_g_deg"]) + 1e-9
    assert model.pm_at(p, 0.02)[0] == pytest.approx(m["pm_deg"])


def test_closed_loop_in_band_is_one_over_beta():
    p = synthetic()
    h = model.closed_transfer(p, np.array([10.0]), 0.01)[0]
    assert abs(h) == pytest.approx(1 / BETA, rel=0.01)
    assert h.real < 0      # fb up takes vout down


def test_psrr_through_the_pass_alone():
    # supply only through the pass's gm and gds: v_o/v_b = (gp + gds) / (the closed loop's vout
    # conductance, gp g1 beta / G_o at low frequency)
    p = synthetic()
    r = model.psrr_db(p, np.array([0.01]), 0.02)[0]
    want = -20 * math.log10((GP + GDS) / (GDS + GDIV + 0.02 / 1.2 + GP * G1 * BETA / GO))
    assert r == pytest.approx(want, abs=0.05)


# ---- noise -------------------------------------------------------------------------------------

def only(p, where, name, level):
    p = json.loads(json.dumps(p))
    if where in ("unit", "diode", "bias"):
        p["noise"][where] = white(level)
    else:
        p["noise"][where][name] = white(level)
    return p


def low_f_density(p):
    return model.output_noise(p, np.array([10.0]))[0][0]


def test_fb_term_reaches_vout_over_beta():
    p = only(synthetic(), "fb", "switch", 1e-16)
    assert low_f_density(p) == pytest.approx(1e-8 / BETA, rel=0.01)
    want = 1e-8 / BETA * math.sqrt(1e5 - 10)
    assert model.output_rms(only(synthetic(cm=0.0, cc=0.0, gk=0.0), "fb", "switch", 1e-16)) \
        == pytest.approx(want, rel=0.02)


def test_gate_current_is_referred_by_gm():
    p = only(synthetic(), "gate", "pair", 1e-24)          # 1 pA/rtHz at the amplifier's output
    assert low_f_density(p) == pytest.approx(1e-12 / (G1 * BETA), rel=0.01)


def test_multiplier_units_count_and_kx():
    base = synthetic()
    copies = low_f_density(only(base, "unit", None, 1e-26))      # ten units at node A
    assert copies == pytest.approx(math.sqrt(10 * 1e-26) / (G1 * BETA), rel=0.01)
    diode = low_f_density(only(base, "diode", None, 1e-26))       # at the sense node, times g_k/g_s
    assert diode == pytest.approx((GK / GS) * 1e-13 / (G1 * BETA), rel=0.01)


def test_vout_current_is_suppressed_by_the_loop():
    p = only(synthetic(), "vout", "pass", 1e-20)
    g_closed = GDS + GDIV + 0.01 / 1.2 + GP * G1 * BETA / GO
    assert low_f_density(p) == pytest.approx(1e-10 / g_closed, rel=0.02)


def test_terms_add_in_power():
    p = only(only(synthetic(), "fb", "switch", 1e-16), "fb", "divider", 3e-16)
    assert low_f_density(p) == pytest.approx(2e-8 / BETA, rel=0.01)


def test_spectrum_interpolates_log_log():
    s = {"f": [1.0, 100.0], "s": [1e-14, 1e-16]}
    assert model.power(s, np.array([10.0]))[0] == pytest.approx(1e-15, rel=1e-6)


# ---- offset and trim ---------------------------------------------------------------------------

def test_pair_offset_known_sigma():
    p = synthetic()
    assert model.offset_sigma(p) == pytest.approx(math.sqrt(2) * 0.7e-3, rel=1e-6)
    p["mismatch"]["nmos"]["abeta"] = 0.01
    assert model.offset_sigma(p) == pytest.approx(math.sqrt(2) * math.hypot(0.7e-3, 0.05e-3), rel=1e-6)


def test_monte_carlo_draws_the_sigma():
    p = synthetic()
    mc = model.monte_carlo(p, 20000, seed=7)
    assert np.std(mc["before"]) == pytest.approx(math.sqrt(2) * 0.7e-3, rel=0.03)


def test_step_scale_follows_the_replica_voltage():
    p = synthetic()
    p["areas"]["replica"] = {"area": 224.0, "units": 4, "kind": "sg13_hv_nmos"}
    one = model.step_scale_sigma(p)
    p["replica_dv"] /= 2
    assert model.step_scale_sigma(p) == pytest.approx(2 * one)


def test_ideal_search_known_codes():
    lsb = 1e-3
    ideal = np.zeros(63)
    for offset, code, residual in [(0.3e-3, 31, 0.8e-3), (-0.3e-3, 31, 0.2e-3), (-0.7e-3, 30, 0.8e-3),
                                   (5.2e-3, 36, 0.7e-3), (-40e-3, 0, -8.5e-3)]:
        c, r = model.sar(np.array([offset]), lsb, ideal)
        assert c[0] == code
        assert r[0] == pytest.approx(residual, abs=1e-9)


def test_ideal_search_residual_uniform_half_lsb():
    lsb = 1e-3
    rng = np.random.default_rng(3)
    offset = rng.uniform(-20e-3, 20e-3, 20000)
    _, r = model.sar(offset, lsb, np.zeros((offset.size, 63)))
    assert r.min() >= 0 and r.max() < lsb
    assert np.mean(r) == pytest.approx(lsb / 2, rel=0.02)
    assert np.std(r) == pytest.approx(lsb / math.sqrt(12), rel=0.02)


# ---- the parameter file ------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(synthetic()))
    assert model.load_params(path)["kx"] == pytest.approx(10.0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "none.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.load_params(CASES / "model_params_garbled.json")


@pytest.mark.parametrize("edit", ["drop_caps", "nan_gm", "text_power", "negative_power", "no_dac_step",
                                  "no_gate_term", "short_table", "no_floor", "zero_kx"])
def test_incomplete_parameters_fail(tmp_path, edit):
    p = synthetic()
    if edit == "drop_caps":
        del p["caps"]
    elif edit == "nan_gm":
        p["loads"][0]["pass_gm"] = float("nan")
    elif edit == "no_dac_step":
        del p["dac"]["unit_ids"]
    elif edit == "text_power":
        p["noise"]["gate"]["pair"]["s"][0] = "1e-16"
    elif edit == "negative_power":
        p["noise"]["fb"]["divider"]["s"][0] = -1.0
    elif edit == "no_gate_term":
        del p["noise"]["gate"]["loads"]
    elif edit == "short_table":
        p["loads"][1]["pd"]["pass_og_re"] = p["loads"][1]["pd"]["pass_og_re"][:-1]
    elif edit == "no_floor":
        del p["floor"]
    else:
        p["kx"] = 0
    path = tmp_path / "p.json"
    path.write_text(json.dumps(p))
    with pytest.raises(model.ModelError):
        model.load_params(path)
