"""Phase and gain margins of the regulator's loop, judged by the Nyquist criterion over every break.

The input is ngspice's `wrdata` of one or more breaks of the same closed loop, each as a pair of
columns: gain in dB and continuous phase in degrees (lag negative), under a header line written with
wr_singlescale and wr_vecnames: `frequency db_a ph_a db_b ph_b ...`. The first break is the main
loop (the feedback node); the others open local loops as well.

We count the encirclements N of -1 by each break's curve and the right-half-plane poles P of each
opened loop. All breaks see the same closed loop, so Z = P - N, its right-half-plane poles, must agree
between them. P is read from the phase where it can be: 0 for a break that starts on the positive real
axis and never leads past +45 deg while its gain is above 0 dB, and 1 for a break that starts on the
negative real axis and then leads (a local positive-feedback loop with a DC gain above 1, opened at
about its own pole). A break that leads further has right-half-plane poles we cannot count from a
sweep, and takes P = Z + N from a break that could be read. A break that starts on the negative real
axis and lags is a sign error and fails.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

REAL_AXIS_DEG = 30.0    # the lowest frequency must sit this close to the real axis
LEAD_LIMIT_DEG = 45.0   # lead beyond this above the reference, gain above 0 dB: a pole in the RHP
TURN_DEG = 20.0         # phase change that tells lead from lag at a negative-DC start


class LoopError(ValueError):
    pass


def read_sweep(path):
    """Frequency and a dict of loop name -> (dB, degrees) arrays, in the file's order."""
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


def wrap180(phase_deg):
    """Phase folded into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(phase_deg, float), 360.0)


def _crossings(logf, y, level):
    """(log-frequency, index before, fraction) where y crosses level."""
    out = []
    for i in range(len(y) - 1):
        a, b = y[i] - level, y[i + 1] - level
        if a == 0:
            out.append((logf[i], i, 0.0))
        elif a * b < 0:
            t = a / (a - b)
            out.append((logf[i] + t * (logf[i + 1] - logf[i]), i, t))
    return out


def reference(freq, gain_db, phase_deg):
    """The phase shifted to start at 0 or -180 deg, and the RHP poles it shows (0, 1 or None).

    None: the break leads past the limit with its gain above 0 dB, so its poles can't be counted."""
    gain_db = np.asarray(gain_db, float)
    phase = np.asarray(phase_deg, float)
    start = float(wrap180(phase[0]))
    if gain_db[0] <= 0:
        raise LoopError(f"loop gain at {freq[0]:g} Hz is {gain_db[0]:.1f} dB: no loop to judge")
    if abs(start) <= REAL_AXIS_DEG:
        phase = phase - (phase[0] - start)
        poles = 0
    elif abs(start) >= 180.0 - REAL_AXIS_DEG:
        phase = phase - phase[0] + (start if start < 0 else start - 360.0)
        turn = phase - phase[0]
        moved = np.flatnonzero(abs(turn) > TURN_DEG)
        if len(moved) == 0 or gain_db[moved[0]] <= 0:
            raise LoopError(f"the phase starts at {start:.1f} deg and never turns above 0 dB: "
                            "the loop gain's sign cannot be judged")
        if turn[moved[0]] < 0:
            raise LoopError(f"the phase starts at {start:.1f} deg and lags: the loop gain's sign "
                            "is wrong (probe or reference swapped)")
        poles = 1
    else:
        raise LoopError(f"phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, off the real axis: "
                        "start the sweep lower")
    if np.any((phase > LEAD_LIMIT_DEG) & (gain_db > 0)):
        poles = None
    return phase, poles


def encirclements(gain_db, phase_deg):
    """Counter-clockwise encirclements of -1 by the whole Nyquist curve (both frequency halves)."""
    t = 10 ** (np.asarray(gain_db, float) / 20) * np.exp(1j * np.radians(phase_deg))
    if abs(t[-1]) >= 1:
        raise LoopError("the loop gain is still above 0 dB at the top of the sweep")
    theta = np.unwrap(np.angle(1 + t))
    turns = (theta[-1] - theta[0]) / math.pi
    if abs(turns - round(turns)) > 0.25:
        raise LoopError(f"the curve does not close on the real axis ({turns:.2f} half turns)")
    return int(round(turns))


def margins(freq, gain_db, phase_deg, stable=True):
    """(worst phase margin, its frequency, gain margin, number of 0 dB crossings).

    Phase margin: the smallest angle between the curve and -1 at a 0 dB crossing. Gain margin: the
    smallest distance in dB from 0 dB where the curve crosses the negative real axis; inf if it
    never does inside the sweep. Both are negative for a closed loop that is unstable."""
    gain_db = np.asarray(gain_db, float)
    phase_deg = np.asarray(phase_deg, float)
    logf = np.log10(freq)
    cross = _crossings(logf, gain_db, 0.0)
    if not cross:
        raise LoopError("the loop gain never crosses 0 dB inside the sweep")
    sign = 1.0 if stable else -1.0
    worst_pm, worst_f = math.inf, None
    for lf, i, t in cross:
        phase = phase_deg[i] + t * (phase_deg[i + 1] - phase_deg[i])
        pm = 180.0 - abs(float(wrap180(phase)))
        if pm < worst_pm:
            worst_pm, worst_f = pm, 10 ** lf
    gm = math.inf
    low = math.floor((phase_deg.min() - 180.0) / 360.0)
    high = math.ceil((phase_deg.max() - 180.0) / 360.0)
    for k in range(low, high + 1):
        for lf, i, t in _crossings(logf, phase_deg, 180.0 + 360.0 * k):
            g = gain_db[i] + t * (gain_db[i + 1] - gain_db[i])
            gm = min(gm, abs(g))
    return sign * worst_pm, worst_f, sign * gm, len(cross)


def report(path):
    """Figures for every break, and pm_deg, the worst margin of the closed loop over all breaks."""
    freq, loops = read_sweep(path)
    return judge(freq, loops)


def judge(freq, loops):
    """report() on curves in memory: loops is a dict of name -> (dB, degrees) arrays over freq."""
    read = {}
    closed = None
    for name, (db, ph) in loops.items():
        phase, poles = reference(freq, db, ph)
        turns = encirclements(db, phase)
        read[name] = (db, phase, poles, turns)
        if poles is not None:
            z = poles - turns
            if closed is not None and z != closed:
                raise LoopError(f"the breaks disagree on the closed loop's RHP poles ({closed} and "
                                f"{z} at {name}): a probe is wrong")
            closed = z
    if closed is None:
        raise LoopError("no break can be judged: every one leads past "
                        f"{LEAD_LIMIT_DEG:g} deg with its gain above 0 dB")
    figures = {"rhp_closed": closed}
    worst, worst_f = math.inf, None
    for name, (db, phase, poles, turns) in read.items():
        figures[f"rhp_{name}"] = poles if poles is not None else closed + turns
        pm, f_pm, gm, n = margins(freq, db, phase, stable=(closed == 0))
        figures[f"pm_{name}_deg"] = pm
        figures[f"f_pm_{name}_hz"] = f_pm
        figures[f"crossings_{name}"] = n
        if math.isfinite(gm):
            figures[f"gm_{name}_db"] = gm
        if pm < worst:
            worst, worst_f = pm, f_pm
    figures["pm_deg"] = worst
    figures["f_pm_hz"] = worst_f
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
