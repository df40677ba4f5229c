import json
import math
from pathlib import Path

import numpy as np
import pytest

from dolma import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F = np.logspace(-2, 9, 2201)


def synthetic():
    """A small parameter set: one white pair term, a known multiplier unit, no other noise."""
    point = {key: 1e-6 for key in model.OP_KEYS}
    point.update({"pair_a_gm": 1e-4, "pair_a_ids": 5e-6, "pair_b_gm": 1e-4, "pair_b_ids": 5e-6,
                  "sense_diode_gm": 2e-5, "pass_gm": 0.05, "pass_gds": 4e-4, "mirror_in_gm": 8e-5,
                  "mirror_in_cgg": 1e-13, "mirror_out_cgg": 1e-13, "mirror_in_cdd": 1e-14,
                  "pass_cgg": 4e-12, "pass_cgs": 3e-12, "pass_cgd": -1e-14, "pass_cgsol": 1e-12,
                  "pass_cgdol": 1e-12, "gate_follow": 0.5,
                  "ac_f": [1.0] * 10, "ac_re": [1.0] * 10, "ac_im": [0.0] * 10})
    loads = [dict(point, iload=0.0), dict(point, iload=0.02)]
    return {
        "vout": 1.2, "kx": 10, "loads": loads,
        "noise_terms": {"pair": {"white": 1e-16, "corner": 0.0}},
        "multiplier": {"unit": {"white": 0.0, "corner": 0.0}, "bias": {"white": 0.0, "corner": 0.0}},
        "divider": {"white": 0.0, "corner": 0.0, "beta": 1 / 1.2, "g": 1e-5},
        "caps": {"cc": 0.5e-12, "cm": 11.5e-12, "cf": 10e-12, "cout": 200e-12},
        "r1m": 1e6,
        "mismatch": {"nmos": {"avt": 7e-3, "abeta": 0.0}, "pmos": {"avt": 4.5e-3, "abeta": 0.0}},
        "areas": {"pair_a": {"area": 100.0, "units": 10, "kind": "sg13_hv_nmos"},
                  "pair_b": {"area": 100.0, "units": 10, "kind": "sg13_hv_nmos"}},
        "dac": {"area": 15.0, "units": 63, "unit_ids": 5e-8, "unit_gm": 1e-6},
        "loop_fit": {"g_out": 1e-8, "c_extra": 5e-12, "g_drv": 1e-5},
    }


# ---- phase margin ----------------------------------------------------------------------------

def test_single_pole_margin_is_90():
    t = 1e4 / (1 + 1j * F / 10.0)
    pm, fc = model.phase_margin(F, t)
    assert pm == pytest.approx(90.0, abs=0.2)
    assert fc == pytest.approx(1e5, rel=0.01)


def test_second_pole_at_crossing_is_45():
    p1, p2 = 10.0, 1e5
    a0 = math.sqrt(2) * p2 / p1
    t = a0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    pm, fc = model.phase_margin(F, t)
    assert pm == pytest.approx(45.0, abs=0.3)
    assert fc == pytest.approx(p2, rel=0.02)
    # the second pole at twice the crossing reads near 63 deg, not 45
    t2 = (a0 / 2 * 1.0) / ((1 + 1j * F / p1) * (1 + 1j * F / (2 * p2)))
    assert model.phase_margin(F, t2)[0] > 55


def _three_crossings(first, last):
    """0 dB crossed three times (down, up, down), phase -180+first at the first, -180+last at the third."""
    x = np.linspace(0, 4, 4001)
    f = 10 ** x
    gain_db = np.where(x < 1.5, 20 * (1 - x), np.where(x < 2.5, 20 * (x - 2), 20 * (3 - x)))
    phase = np.where(x < 0.5, 0.0, np.where(x < 2.25, first - 180.0, last - 180.0))
    return f, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first,last", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_crossing_in_both_orders(first, last):
    f, t = _three_crossings(first, last)
    pm, fc = model.phase_margin(f, t)
    assert pm == pytest.approx(30.0, abs=0.5)
    assert fc == pytest.approx(10.0 if first < last else 1000.0, rel=0.05)


def test_negative_loop_gain_fails():
    with pytest.raises(model.ModelError):
        model.phase_margin(F, -1e4 / (1 + 1j * F / 10.0))


def test_no_crossing_fails():
    with pytest.raises(model.ModelError):
        model.phase_margin(F, np.full(F.shape, 10.0 + 0j))


# ---- noise -------------------------------------------------------------------------------------

def test_white_through_known_gain(monkeypatch):
    p = synthetic()
    monkeypatch.setattr(model, "closed_transfer", lambda p, f, load: np.full(np.shape(f), 1.2 + 0j))
    want = 1.2 * math.sqrt(1e-16 * (1e5 - 10))
    assert model.output_rms(p) == pytest.approx(want, rel=0.002)


def test_multiplier_term_counts_kx_squared(monkeypatch):
    p = synthetic()
    p["noise_terms"]["pair"]["white"] = 0.0
    p["multiplier"]["unit"] = {"white": 1e-25, "corner": 0.0}
    p["multiplier"]["bias"] = {"white": 4e-26, "corner": 0.0}
    s = model.input_noise(p, np.array([1e3]))["multiplier"][0]
    assert s == pytest.approx((100 * (1e-25 + 4e-26) + 10 * 1e-25) / 1e-4 ** 2, rel=1e-9)


def test_fit_noise_known_corner():
    f = np.logspace(0, 6, 151)
    fit = model.fit_noise(f, 1e-16 * (1 + 2e3 / f))
    assert fit["white"] == pytest.approx(1e-16, rel=0.01)
    assert fit["corner"] == pytest.approx(2e3, rel=0.01)


def test_closed_loop_in_band_is_one_over_beta():
    p = synthetic()
    h = model.closed_transfer(p, np.array([10.0]), 0.01)[0]
    assert abs(h) == pytest.approx(1.2, rel=0.01)
    assert h.real < 0      # fb up takes vout down


# ---- offset and trim ---------------------------------------------------------------------------

def test_pair_offset_known_sigma():
    p = synthetic()
    # 7 mV um over 10 um on each side, two sides: 0.99 mV
    assert model.offset_sigma(p) == pytest.approx(math.sqrt(2) * 0.7e-3, rel=1e-6)
    p["mismatch"]["nmos"]["abeta"] = 0.01       # (I/gm) A_beta = 0.5 mV um more, in quadrature
    assert model.offset_sigma(p) == pytest.approx(math.sqrt(2) * math.hypot(0.7e-3, 0.05e-3), rel=1e-6)


def test_monte_carlo_draws_the_sigma():
    p = synthetic()
    mc = model.monte_carlo(p, 20000, seed=7)
    assert np.std(mc["before"]) == pytest.approx(math.sqrt(2) * 0.7e-3, rel=0.03)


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
    assert model.load_params(path)["kx"] == 10


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "none.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.load_params(CASES / "model_params_garbled.json")


@pytest.mark.parametrize("edit", ["drop_caps", "nan_gm", "text_white", "negative_corner", "no_dac_step"])
def test_incomplete_parameters_fail(tmp_path, edit):
    p = synthetic()
    if edit == "drop_caps":
        del p["caps"]
    elif edit == "nan_gm":
        p["loads"][0]["pass_gm"] = float("nan")
    elif edit == "no_dac_step":
        del p["dac"]["unit_ids"]
    elif edit == "text_white":
        p["noise_terms"]["pair"]["white"] = "1e-16"
    else:
        p["noise_terms"]["pair"]["corner"] = -1.0
    path = tmp_path / "p.json"
    path.write_text(json.dumps(p))
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_supply_fit_finds_a_known_share():
    p = synthetic()
    f = np.logspace(0, 7, 71)
    want = dict(p["loop_fit"], k_vbat=0.6)
    for q in p["loads"]:
        e = model.elements(p, model.point(p, q["iload"]), want)
        y, _, b_sup = model.node_system(e, 2j * np.pi * f)
        g = np.linalg.solve(y, b_sup[..., None])[..., 0][..., 0]
        q.update(sup_f=f.tolist(), sup_gate_re=g.real.tolist(), sup_gate_im=g.imag.tolist())
    assert model.fit_supply(p) == pytest.approx(0.6, abs=0.01)
    del p["loads"][0]["sup_f"]
    with pytest.raises(model.ModelError):
        model.fit_supply(p)
