import argparse
import math
import sys
from pathlib import Path

import numpy as np

FMIN = 10.0
FMAX = 1e5
EDGE_TOL = 1e-6  # relative slack at the band edges (printed frequencies)


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """(f, v) in Hz and V/rtHz from ngspice's `setplot noise1`, `wrdata FILE onoise_spectrum`:
    rows of `frequency value`, with a header `frequency onoise_spectrum` under wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such spectrum file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise NoiseError(f"{path}: unreadable: {e}") from None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not rows and fields[0].lower() == "frequency":
            if len(fields) != 2:
                raise NoiseError(f"{path}:{n}: header names {len(fields)} columns, want "
                                 "frequency and one spectrum")
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path}:{n}: {len(fields)} columns, want frequency and density")
        try:
            f, v = float(fields[0]), float(fields[1])
        except ValueError:
            raise NoiseError(f"{path}:{n}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(f) and math.isfinite(v)):
            raise NoiseError(f"{path}:{n}: not finite: {line.strip()!r}")
        if f <= 0:
            raise NoiseError(f"{path}:{n}: frequency {f:g} Hz is not positive")
        if v < 0:
            raise NoiseError(f"{path}:{n}: negative noise density {v:g} V/rtHz")
        if v == 0:
            raise NoiseError(f"{path}:{n}: zero noise density at {f:g} Hz: no noise source "
                             "reached the output")
        if rows and f <= rows[-1][0]:
            raise NoiseError(f"{path}:{n}: frequency {f:g} Hz does not rise "
                             f"(after {rows[-1][0]:g} Hz)")
        rows.append((f, v))
    if len(rows) < 2:
        raise NoiseError(f"{path}: {len(rows)} spectrum points, need at least 2")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def _segment(f0, f1, p0, p1):
    """Integral of power between two points, the power a power law of f between them
    (exact for white and 1/f^a)."""
    lr = math.log(f1 / f0)
    x = (math.log(p1 / p0) / lr + 1) * lr  # (b + 1) ln(f1/f0), P ~ f^b
    g = 1.0 if abs(x) < 1e-12 else math.expm1(x) / x
    return p0 * f0 * lr * g


def _at(f, p, fx):
    """Power at fx on the same power law."""
    k = int(np.clip(np.searchsorted(f, fx) - 1, 0, len(f) - 2))
    f0, f1, p0, p1 = f[k], f[k + 1], p[k], p[k + 1]
    return p0 * (p1 / p0) ** (math.log(fx / f0) / math.log(f1 / f0))


def integrate(f, v, fmin=FMIN, fmax=FMAX):
    """RMS noise in V of density v (V/rtHz) at f (Hz), from fmin to fmax. Every point must be a
    positive finite density at a positive, rising frequency: a spectrum with a zero, negative or
    undefined point is a failed analysis, never a quiet circuit."""
    f = np.asarray(f, dtype=float)
    v = np.asarray(v, dtype=float)
    if f.ndim != 1 or f.shape != v.shape or len(f) < 2:
        raise NoiseError(f"need frequencies and densities of one length, 2 points or more; "
                         f"got {f.shape} and {v.shape}")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise NoiseError("frequencies must be positive, finite and rising")
    bad = ~(np.isfinite(v) & (v > 0))
    if bad.any():
        k = int(np.argmax(bad))
        raise NoiseError(f"noise density {v[k]:g} V/rtHz at {f[k]:g} Hz is not a positive finite "
                         f"number ({int(bad.sum())} such points)")
    p = v ** 2
    if not np.all(p > 0):
        raise NoiseError("noise density underflows to zero power")
    if not 0 < fmin < fmax:
        raise NoiseError(f"band {fmin:g}..{fmax:g} Hz is empty")
    if f[0] > fmin * (1 + EDGE_TOL) or f[-1] < fmax * (1 - EDGE_TOL):
        raise NoiseError(f"spectrum {f[0]:g}..{f[-1]:g} Hz does not cover the band "
                         f"{fmin:g}..{fmax:g} Hz")
    inside = (f > fmin) & (f < fmax)
    fb = np.concatenate(([fmin], f[inside], [fmax]))
    pb = np.concatenate(([_at(f, p, fmin)], p[inside], [_at(f, p, fmax)]))
    total = sum(_segment(fb[k], fb[k + 1], pb[k], pb[k + 1]) for k in range(len(fb) - 1))
    if not (math.isfinite(total) and total > 0):
        raise NoiseError(f"integrated power {total:g} V^2 is not a positive finite number")
    return math.sqrt(total)


def vrms(path, fmin=FMIN, fmax=FMAX):
    f, v = read_spectrum(path)
    try:
        return integrate(f, v, fmin, fmax)
    except NoiseError as e:
        raise NoiseError(f"{path}: {e}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m dolma.noise",
                                 description="integrated output noise of an ngspice wrdata spectrum")
    ap.add_argument("spectrum")
    ap.add_argument("--fmin", type=float, default=FMIN)
    ap.add_argument("--fmax", type=float, default=FMAX)
    a = ap.parse_args(argv)
    try:
        x = vrms(a.spectrum, a.fmin, a.fmax)
    except NoiseError as e:
        print(f"noise: {e}", file=sys.stderr)
        return 1
    print(f"vout_noise_uvrms = {x * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---- spot densities and the reference's share, for the noise bench's post ----------------------

SPOTS_HZ = (1e3, 1e4, 1e5, 1e6)
SPOT_NAMES = ("1k", "10k", "100k", "1m")
BUDGETS_UVRMS = (("max", 60.0), ("stretch", 30.0))   # the specification's row and its stretch figure
GAIN_FILE = "noise_gain.txt"                          # |vout/vref| beside the spectrum, same format


def spot_density(f, v, fx):
    """Density in V/rtHz at fx, on the power law between the two points around it (as integrate
    takes it); fx must lie within the spectrum."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(v, dtype=float) ** 2
    if fx < f[0] * (1 - EDGE_TOL) or fx > f[-1] * (1 + EDGE_TOL):
        raise NoiseError(f"spot {fx:g} Hz lies outside the spectrum {f[0]:g}..{f[-1]:g} Hz")
    return math.sqrt(_at(f, p, min(max(fx, f[0]), f[-1])))


def reference_budget(total, f, gain, budget, fmin=FMIN, fmax=FMAX):
    """Largest rms noise at vref, white over fmin..fmax, that keeps vout within budget (V rms) beside
    the regulator's own total: sqrt(budget^2 - total^2) over the band's rms gain from vref to vout.
    Zero where the regulator alone reaches the budget."""
    band_gain = integrate(f, gain, fmin, fmax) / math.sqrt(fmax - fmin)
    if band_gain <= 0:
        raise NoiseError("gain from vref to vout is zero over the band")
    if total >= budget:
        return 0.0
    return math.sqrt(budget ** 2 - total ** 2) / band_gain


def post(argv=None):
    """The noise bench's figures: integrated noise, spot densities in nV/rtHz, the gain from vref to
    vout at FMIN, and the reference noise each budget leaves (read from GAIN_FILE beside the spectrum)."""
    ap = argparse.ArgumentParser(prog="post.py noise:post",
                                 description="noise figures of an ngspice wrdata spectrum and gain")
    ap.add_argument("spectrum")
    a = ap.parse_args(argv)
    gain_path = Path(a.spectrum).with_name(GAIN_FILE)
    try:
        f, v = read_spectrum(a.spectrum)
        total = integrate(f, v)
        spots = [spot_density(f, v, fx) for fx in SPOTS_HZ]
        fg, g = read_spectrum(gain_path)
        gain = spot_density(fg, g, FMIN)
        left = [reference_budget(total, fg, g, b * 1e-6) for _, b in BUDGETS_UVRMS]
    except NoiseError as e:
        print(f"noise: {e}", file=sys.stderr)
        return 1
    print(f"vout_noise_uvrms = {total * 1e6:.6g}")
    for name, x in zip(SPOT_NAMES, spots):
        print(f"noise_{name}_nv = {x * 1e9:.6g}")
    print(f"vref_gain = {gain:.6g}")
    for (name, _), x in zip(BUDGETS_UVRMS, left):
        print(f"vref_noise_{name}_uvrms = {x * 1e6:.6g}")
    return 0
