"""Phase and gain margins from a loop-gain sweep, taken at every crossing.

The input is ngspice's `wrdata` of one or more loops, each as a pair of columns: gain in dB and
phase in degrees (continuous, starting near 0 at the lowest frequency, lag negative), under a
header line written with wr_singlescale and wr_vecnames: `frequency db_a ph_a db_b ph_b ...`.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

MAX_START_PHASE = 60.0    # |phase| at the lowest frequency of a loop that opens cleanly
INVERTED_PHASE = 150.0    # |phase| there of a break that leaves a positive-feedback loop closed


class LoopError(ValueError):
    pass


def read_sweep(path):
    """Frequency and a dict of loop name -> (dB, degrees) arrays."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such loop-gain file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path}: {len(lines)} lines, need a header and at least 2 points")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency" or len(header) < 3 or len(header) % 2 != 1:
        raise LoopError(f"{path}: header {lines[0]!r} is not frequency and (dB, phase) pairs")
    rows = []
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise LoopError(f"{path}:{n}: {len(fields)} columns, header names {len(header)}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise LoopError(f"{path}:{n}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise LoopError(f"{path}:{n}: not finite: {' '.join(fields)!r}")
        rows.append(values)
    data = np.array(rows)
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    loops = {}
    for k in range(1, len(header), 2):
        name = header[k][3:] if header[k].startswith("db_") else header[k]
        loops[name] = (data[:, k], data[:, k + 1])
    return freq, loops


def _crossings(logf, y, level):
    """Interpolated log-frequencies where y crosses level, with the index before each."""
    out = []
    for i in range(len(y) - 1):
        a, b = y[i] - level, y[i + 1] - level
        if a == 0:
            out.append((logf[i], i, 0.0))
        elif a * b < 0:
            t = a / (a - b)
            out.append((logf[i] + t * (logf[i + 1] - logf[i]), i, t))
    return out


def margins(freq, gain_db, phase_deg):
    """(worst phase margin, frequency of it, gain margin, number of 0 dB crossings).

    Phase margin is 180 + phase at each downward or upward 0 dB crossing; the worst is returned.
    Gain margin is -gain at each crossing of -180 + k*360 degrees below; inf if the phase never
    gets there inside the sweep."""
    gain_db = np.asarray(gain_db, float)
    phase_deg = np.asarray(phase_deg, float)
    if abs(phase_deg[0]) > MAX_START_PHASE:
        raise LoopError(f"phase at {freq[0]:g} Hz is {phase_deg[0]:.1f} deg: start the sweep lower, "
                        "or the loop gain's sign or reference is wrong")
    if gain_db[0] <= 0:
        raise LoopError(f"loop gain at {freq[0]:g} Hz is {gain_db[0]:.1f} dB: no loop to judge")
    logf = np.log10(freq)
    cross = _crossings(logf, gain_db, 0.0)
    if not cross:
        raise LoopError("the loop gain never crosses 0 dB inside the sweep")
    worst_pm, worst_f = math.inf, None
    for lf, i, t in cross:
        phase = phase_deg[i] + t * (phase_deg[i + 1] - phase_deg[i])
        pm = 180.0 + phase
        if pm < worst_pm:
            worst_pm, worst_f = pm, 10 ** lf
    gm = math.inf
    for k in range(0, 4):
        for lf, i, t in _crossings(logf, phase_deg, -180.0 - 360.0 * k):
            g = gain_db[i] + t * (gain_db[i + 1] - gain_db[i])
            gm = min(gm, -g)
    return worst_pm, worst_f, gm, len(cross)


def opens_cleanly(phase_deg):
    """False where the break leaves a local positive-feedback loop closed: the opened system then
    has a right-half-plane pole, its DC loop gain is negative, and its margins mean nothing.
    A break that opens every loop (the pass gate here) always opens cleanly."""
    start = abs(phase_deg[0])
    if start > INVERTED_PHASE:
        return False
    if start > MAX_START_PHASE:
        raise LoopError(f"phase at the lowest frequency is {phase_deg[0]:.1f} deg: neither a clean "
                        "opening nor an inverted one; start the sweep lower")
    return True


def report(path):
    """Figures for every loop in the file, and pm_deg, the worst of those that open cleanly."""
    freq, loops = read_sweep(path)
    figures = {}
    worst = math.inf
    for name, (db, ph) in loops.items():
        clean = opens_cleanly(ph)
        figures[f"rhp_{name}"] = 0 if clean else 1
        if not clean:
            continue
        pm, f_pm, gm, n = margins(freq, db, ph)
        figures[f"pm_{name}_deg"] = pm
        figures[f"f_pm_{name}_hz"] = f_pm
        figures[f"crossings_{name}"] = n
        if math.isfinite(gm):
            figures[f"gm_{name}_db"] = gm
        worst = min(worst, pm)
    if not math.isfinite(worst):
        raise LoopError("no break in the file opens cleanly")
    figures["pm_deg"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        figures = report(args.file)
    except LoopError as e:
        print(f"loop: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
