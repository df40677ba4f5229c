import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dolma import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
K = 1.380649e-23


def wrdata(path, f, v, header=False):
    with open(path, "w") as fh:
        if header:
            fh.write(" frequency       onoise_spectrum\n")
        for a, b in zip(f, v):
            fh.write(f" {a:.8e}  {b:.8e} \n")
    return path


def uvrms(out):
    name, value = out.strip().split(" = ")
    assert name == "vout_noise_uvrms"
    return float(value)


# known spectra

def test_white():
    x = noise.vrms(CASES / "noise_white.txt")
    assert x == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=0.005)
    assert x * 1e6 == pytest.approx(31.62, rel=0.005)


def test_doubled_bandwidth():
    one = noise.vrms(CASES / "noise_white_wide.txt", 10, 1e5)
    two = noise.vrms(CASES / "noise_white_wide.txt", 10, 10 + 2 * (1e5 - 10))
    assert one == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-6)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-6)


def test_band_edges_between_points():
    # 1/f power with edges off the grid: K ln(fmax/fmin) exactly
    x = noise.vrms(CASES / "noise_flicker.txt", 13.7, 7.3e4)
    assert x == pytest.approx(1e-6 * math.sqrt(math.log(7.3e4 / 13.7)), rel=1e-5)


def test_flicker():
    x = noise.vrms(CASES / "noise_flicker.txt")
    assert x == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=0.005)


def test_header_accepted(tmp_path):
    f = np.logspace(1, 5, 9)
    p = wrdata(tmp_path / "s.txt", f, np.full_like(f, 100e-9), header=True)
    assert noise.vrms(p) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-6)


# spectra with no power, or with a point that is no positive finite density: an analysis that
# failed, never a quiet circuit

def test_all_zero_file_fails(tmp_path):
    f = np.logspace(1, 5, 9)
    p = wrdata(tmp_path / "s.txt", f, np.zeros_like(f))
    with pytest.raises(noise.NoiseError, match="zero noise density"):
        noise.vrms(p)


def test_partly_zero_file_fails(tmp_path):
    f = np.logspace(1, 5, 9)
    v = np.full_like(f, 100e-9)
    v[4:] = 0.0
    p = wrdata(tmp_path / "s.txt", f, v)
    with pytest.raises(noise.NoiseError, match="zero noise density"):
        noise.vrms(p)


F9 = np.logspace(1, 5, 9)


@pytest.mark.parametrize("v", [
    np.zeros(9),                                     # all zero
    np.where(np.arange(9) == 3, 0.0, 1e-7),          # one zero
    np.where(np.arange(9) == 5, -1e-7, 1e-7),        # a negative point
    np.where(np.arange(9) == 0, np.nan, 1e-7),       # a NaN at the band's lower edge
    np.where(np.arange(9) == 8, np.inf, 1e-7),       # an infinite point
    np.full(9, 1e-170),                              # a density whose power underflows to zero
])
def test_integrate_refuses(v):
    with pytest.raises(noise.NoiseError):
        noise.integrate(F9, v)


@pytest.mark.parametrize("f", [
    np.array([10.0, 1e3, 1e3, 1e5]),                 # not rising
    np.array([10.0, np.nan, 1e4, 1e5]),              # a NaN frequency
    np.array([0.0, 10.0, 1e4, 1e5]),                 # zero frequency
])
def test_integrate_refuses_frequencies(f):
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full(len(f), 1e-7))


def test_integrate_refuses_shapes():
    with pytest.raises(noise.NoiseError):
        noise.integrate(F9, np.full(8, 1e-7))
    with pytest.raises(noise.NoiseError):
        noise.integrate([10.0], [1e-7])


def test_integrate_known_answers():
    # white: 100 nV/rtHz over 10 Hz..100 kHz; 1/f power K/f: sqrt(K ln(1e4)), K = 1e-12 V^2
    assert noise.integrate(F9, np.full(9, 100e-9)) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    assert noise.integrate(F9, 1e-6 / np.sqrt(F9)) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)
    # a 1/f^2 power over a white floor: each integrated exactly, the powers add
    white, k2 = 30e-9, 1e-8
    v = np.sqrt(white ** 2 + k2 / F9 ** 2)
    fine = np.logspace(1, 5, 2001)
    exact = math.sqrt(white ** 2 * (1e5 - 10) + k2 * (1 / 10 - 1 / 1e5))
    assert noise.integrate(fine, np.sqrt(white ** 2 + k2 / fine ** 2)) == pytest.approx(exact, rel=1e-4)
    assert noise.integrate(F9, v) == pytest.approx(exact, rel=0.05)


# files that must fail

def test_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such spectrum file"):
        noise.vrms(tmp_path / "absent.txt")


def test_garbled_file():
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.vrms(CASES / "noise_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("", "0 spectrum points"),
    ("\n\n", "0 spectrum points"),
    (" 1.0e+01  1.0e-07 \n", "1 spectrum points"),
    (" 1.0e+01  1.0e-07 \n 1.0e+05 \n", "1 columns"),
    (" 1.0e+01  1.0e-07  1.0e+01  1.0e-07 \n 1.0e+05  1.0e-07  1.0e+05  1.0e-07 \n", "4 columns"),
    (" 1.0e+01  nan \n 1.0e+05  1.0e-07 \n", "not finite"),
    (" 1.0e+01  1.0e-07 \n 1.0e+05  inf \n", "not finite"),
    (" 1.0e+01  -1.0e-07 \n 1.0e+05  1.0e-07 \n", "negative noise density"),
    (" 1.0e+01  0.0e+00 \n 1.0e+05  0.0e+00 \n", "zero noise density"),
    (" 1.0e+01  1.0e-07 \n 1.0e+03  0.0e+00 \n 1.0e+05  1.0e-07 \n", "zero noise density"),
    (" 1.0e+01  1.0e-07 \n 1.0e+01  1.0e-07 \n 1.0e+05  1.0e-07 \n", "does not rise"),
    (" 1.0e+05  1.0e-07 \n 1.0e+01  1.0e-07 \n", "does not rise"),
    (" 0.0e+00  1.0e-07 \n 1.0e+05  1.0e-07 \n", "not positive"),
    (" frequency  onoise_spectrum  inoise_spectrum\n 1.0e+01  1.0e-07 \n", "header names 3"),
    ("\x00\xff\xfe garbage", "unreadable"),
])
def test_bad_file(tmp_path, text, message):
    p = tmp_path / "s.txt"
    p.write_text(text, encoding="latin-1")
    with pytest.raises(noise.NoiseError, match=message):
        noise.vrms(p)


@pytest.mark.parametrize("fmin, fmax", [(10, 1e5), (10, 4e4), (30, 1e5)])
def test_band_not_covered(tmp_path, fmin, fmax):
    p = wrdata(tmp_path / "s.txt", [20.0, 5e4], [1e-7, 1e-7])
    with pytest.raises(noise.NoiseError, match="does not cover the band"):
        noise.vrms(p, fmin, fmax)


# command line and post script

def run(args, env=None):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    e.update(env or {})
    return subprocess.run([sys.executable, *args], cwd=ROOT, env=e, capture_output=True, text=True)


def test_cli():
    r = run(["-m", "dolma.noise", str(CASES / "noise_white.txt")])
    assert r.returncode == 0, r.stderr
    assert uvrms(r.stdout) == pytest.approx(31.62, rel=0.005)
    r = run(["-m", "dolma.noise", str(CASES / "noise_white_wide.txt"), "--fmin", "10", "--fmax", "199990"])
    assert r.returncode == 0, r.stderr
    assert uvrms(r.stdout) == pytest.approx(31.62 * math.sqrt(2), rel=0.005)


def test_cli_fails_on_zero_spectrum(tmp_path):
    p = wrdata(tmp_path / "s.txt", F9, np.zeros(9))
    r = run(["-m", "dolma.noise", str(p)])
    assert r.returncode != 0
    assert r.stdout == ""
    assert "zero noise density" in r.stderr


@pytest.mark.parametrize("case, message", [("absent.txt", "no such spectrum file"),
                                           ("noise_garbled.txt", "not a number")])
def test_cli_fails(case, message):
    r = run(["-m", "dolma.noise", str(CASES / case)])
    assert r.returncode != 0
    assert r.stdout == ""
    assert message in r.stderr


def test_post_script(tmp_path):
    shutil.copy(CASES / "noise_white.txt", tmp_path / "noise_spectrum.txt")
    r = run(["benches/post.py", "noise", "noise_spectrum.txt"], {"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert uvrms(r.stdout) == pytest.approx(31.62, rel=0.005)


def test_post_script_fails(tmp_path):
    r = run(["benches/post.py", "noise", "noise_spectrum.txt"])
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr
    r = run(["benches/post.py", "noise", "noise_spectrum.txt"], {"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0 and "no such spectrum file" in r.stderr
    shutil.copy(CASES / "noise_garbled.txt", tmp_path / "noise_spectrum.txt")
    r = run(["benches/post.py", "noise", "noise_spectrum.txt"], {"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0 and "not a number" in r.stderr
    assert r.stdout == ""


# the format ngspice writes

RC_DECK = """* resistor noise through an RC
vin in 0 dc 0 ac 1
r1 in out {r}
c1 out 0 {c}
.control
set num_threads=1
noise v(out) vin dec 50 10 100k
print onoise_total
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
"""


def test_ngspice_rc(tmp_path):
    r, c, temp = 10e3, 1e-9, 300.15  # ngspice's default 27 C
    (tmp_path / "rc.cir").write_text(RC_DECK.format(r=r, c=c))
    out = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    f, v = noise.read_spectrum(tmp_path / "noise_spectrum.txt")
    assert len(f) == 201
    assert f[0] == pytest.approx(10) and f[-1] == pytest.approx(1e5)
    assert v[0] == pytest.approx(math.sqrt(4 * K * temp * r), rel=1e-3)
    fc = 1 / (2 * math.pi * r * c)
    exact = math.sqrt(4 * K * temp * r * fc * (math.atan(1e5 / fc) - math.atan(10 / fc)))
    x = noise.vrms(tmp_path / "noise_spectrum.txt")
    assert x == pytest.approx(exact, rel=1e-3)
    total = [ln for ln in out.stdout.splitlines() if ln.startswith("onoise_total")]
    assert x == pytest.approx(float(total[0].split("=")[1]), rel=1e-4)
    assert x < math.sqrt(K * temp / c)
