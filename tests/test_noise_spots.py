import math

import numpy as np
import pytest

from dolma import noise


def wrdata(path, f, v):
    with open(path, "w") as fh:
        for a, b in zip(f, v):
            fh.write(f" {a:.8e}  {b:.8e} \n")
    return path


F = np.logspace(0, 6, 151)          # 1 Hz to 1 MHz, 25 points a decade, as the noise bench writes


def figures(out):
    found = {}
    for line in out.strip().splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# known answers

def test_spot_white():
    assert noise.spot_density(F, np.full_like(F, 100e-9), 1e3) == pytest.approx(100e-9, rel=1e-12)


def test_spot_flicker_between_points():
    # 1/f power: density K/sqrt(f) is exact on the power law between any two points
    v = 1e-6 / np.sqrt(F)
    for fx in (1e3, 1.37e4, 1e5, 1e6):
        assert noise.spot_density(F, v, fx) == pytest.approx(1e-6 / math.sqrt(fx), rel=1e-9)


def test_spot_outside_fails():
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.spot_density(F, np.full_like(F, 1e-9), 2e6)


def test_reference_budget_flat_gain():
    # flat gain 1.2: the reference may add sqrt(60^2 - 26.7^2) uVrms at vout, over 1.2 at vref
    left = noise.reference_budget(26.7e-6, F, np.full_like(F, 1.2), 60e-6)
    assert left == pytest.approx(math.sqrt(60 ** 2 - 26.7 ** 2) / 1.2 * 1e-6, rel=1e-9)
    assert noise.reference_budget(31e-6, F, np.full_like(F, 1.2), 30e-6) == 0.0


def test_reference_budget_band_gain():
    # gain 2 over the lower half of the band's power and 0.5 above does not average to 2
    g = np.where(F < 5e4, 2.0, 0.5)
    left = noise.reference_budget(0.0, F, g, 60e-6)
    band = noise.integrate(F, g) / math.sqrt(noise.FMAX - noise.FMIN)
    assert left == pytest.approx(60e-6 / band, rel=1e-12)
    assert band < 2.0


def test_post_prints_every_figure(tmp_path, capsys):
    spectrum = wrdata(tmp_path / "noise_spectrum.txt", F, np.full_like(F, 100e-9))
    wrdata(tmp_path / "noise_gain.txt", F, np.full_like(F, 1.2))
    assert noise.post([str(spectrum)]) == 0
    got = figures(capsys.readouterr().out)
    total = 100e-9 * math.sqrt(1e5 - 10)
    assert got["vout_noise_uvrms"] == pytest.approx(total * 1e6, rel=1e-5)
    for name in ("noise_1k_nv", "noise_10k_nv", "noise_100k_nv", "noise_1m_nv"):
        assert got[name] == pytest.approx(100.0, rel=1e-5)
    assert got["vref_gain"] == pytest.approx(1.2, rel=1e-5)
    assert got["vref_noise_max_uvrms"] == pytest.approx(
        math.sqrt(60 ** 2 - (total * 1e6) ** 2) / 1.2, rel=1e-5)
    assert got["vref_noise_stretch_uvrms"] == 0.0      # 31.6 uVrms already exceeds 30


# garbled and missing input

def test_post_garbled_gain_fails(tmp_path, capsys):
    spectrum = wrdata(tmp_path / "noise_spectrum.txt", F, np.full_like(F, 100e-9))
    (tmp_path / "noise_gain.txt").write_text(" 1.0 1.2\n 10.0 one\n")
    assert noise.post([str(spectrum)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_post_missing_gain_fails(tmp_path, capsys):
    spectrum = wrdata(tmp_path / "noise_spectrum.txt", F, np.full_like(F, 100e-9))
    assert noise.post([str(spectrum)]) == 1
    assert "no such spectrum file" in capsys.readouterr().err


def test_post_short_spectrum_fails(tmp_path, capsys):
    # a spectrum that stops at 100 kHz has no 1 MHz spot
    f = F[F <= 1e5]
    spectrum = wrdata(tmp_path / "noise_spectrum.txt", f, np.full_like(f, 100e-9))
    wrdata(tmp_path / "noise_gain.txt", F, np.full_like(F, 1.2))
    assert noise.post([str(spectrum)]) == 1
    assert "outside" in capsys.readouterr().err


def test_bench_post_calls_the_named_function(tmp_path):
    import os
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    wrdata(tmp_path / "noise_spectrum.txt", F, np.full_like(F, 100e-9))
    wrdata(tmp_path / "noise_gain.txt", F, np.full_like(F, 1.2))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(root / "benches" / "post.py"), "noise:post", "noise_spectrum.txt"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "noise_1m_nv = 100" in done.stdout
    plain = subprocess.run([sys.executable, str(root / "benches" / "post.py"), "noise", "noise_spectrum.txt"],
                           env=env, capture_output=True, text=True)
    assert plain.returncode == 0 and plain.stdout.strip().startswith("vout_noise_uvrms = ")
    assert "noise_1m_nv" not in plain.stdout
