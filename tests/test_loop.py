import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dolma.loop import LoopError, margins, read_sweep, report  # noqa: E402

FREQ = np.logspace(-1, 9, 801)


def two_pole(a0, p1, p2, freq=FREQ):
    s = 2j * np.pi * freq
    t = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    return 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))


def exact_pm(a0, p1, p2):
    # |T| = 1 solved numerically on a fine grid, then the phase there
    f = np.logspace(2, 10, 200001)
    db, ph = two_pole(a0, p1, p2, f)
    i = np.argmin(abs(db))
    return 180 + ph[i]


def write(path, loops):
    names = " ".join(f"db_{n} ph_{n}" for n in loops)
    lines = [f"frequency {names}"]
    for k, f in enumerate(FREQ):
        cols = " ".join(f"{db[k]:.8e} {ph[k]:.8e}" for db, ph in loops.values())
        lines.append(f" {f:.8e} {cols} ")
    path.write_text("\n".join(lines) + "\n")


def test_known_two_pole_margin(tmp_path):
    db, ph = two_pole(1e4, 100.0, 2e6)
    pm, f, gm, n = margins(FREQ, db, ph)
    assert n == 1
    assert pm == pytest.approx(exact_pm(1e4, 100.0, 2e6), abs=0.3)
    assert 60 < pm < 70              # about 90 - atan(0.9 MHz / 2 MHz)
    assert math.isinf(gm)


def test_worst_of_two_loops_in_both_orders(tmp_path):
    good = two_pole(1e4, 100.0, 1e7)
    poor = two_pole(1e4, 100.0, 1e6)
    for order in (("a", good, "b", poor), ("a", poor, "b", good)):
        path = tmp_path / "loop.txt"
        write(path, {order[0]: order[1], order[2]: order[3]})
        figures = report(path)
        assert figures["pm_deg"] == pytest.approx(exact_pm(1e4, 100.0, 1e6), abs=0.3)
        assert figures["pm_deg"] == min(figures["pm_a_deg"], figures["pm_b_deg"])


def test_every_crossing_counts():
    # a resonant pair above the first crossing lifts the gain over 0 dB twice more
    s = 2j * np.pi * FREQ
    w0, zeta = 2 * np.pi * 2e7, 0.02
    t = 1e3 / (1 + s / (2 * np.pi * 1e3)) / (1 + 2 * zeta * s / w0 + (s / w0) ** 2)
    db, ph = 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))
    pm, f, gm, n = margins(FREQ, db, ph, stable=False)
    assert n == 3
    assert pm < 0                    # the crossings at the peak are past -180 degrees
    assert f > 1e7


def test_gain_margin_three_poles():
    s = 2j * np.pi * FREQ
    t = 100 / (1 + s / (2 * np.pi * 1e5)) ** 3
    db, ph = 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))
    pm, f, gm, n = margins(FREQ, db, ph, stable=False)
    # phase -180 at w = sqrt(3) * p, where |T| = 100 / 8
    assert gm == pytest.approx(-20 * math.log10(100 / 8), abs=0.05)
    t = 5 / (1 + s / (2 * np.pi * 1e5)) ** 3
    db, ph = 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))
    pm, f, gm, n = margins(FREQ, db, ph)
    assert gm == pytest.approx(20 * math.log10(8 / 5), abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no such"):
        read_sweep(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, {"f": two_pole(1e4, 100.0, 2e6)})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(LoopError, match="not a number"):
        read_sweep(path)
    path.write_text("frequency db_f ph_f\n 1e2 40 \n 1e3 20 -90\n")
    with pytest.raises(LoopError, match="columns"):
        read_sweep(path)


def test_cli_exits_nonzero_on_missing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dolma.loop", str(tmp_path / "x.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such" in result.stderr


def test_reading_that_needs_wrapping(tmp_path):
    # the same loop with its phase written 360 deg up, as a continuous phase can come out
    db, ph = two_pole(1e4, 100.0, 2e6)
    path = tmp_path / "loop.txt"
    write(path, {"f": (db, ph + 360)})
    figures = report(path)
    assert figures["pm_deg"] == pytest.approx(exact_pm(1e4, 100.0, 2e6), abs=0.3)
    assert figures["rhp_closed"] == 0


def rhp_at_dc(k, p1, p2, freq=FREQ):
    """A local positive-feedback loop left closed: K / ((s/p1 - 1)(1 + s/p2)), stable closed."""
    s = 2j * np.pi * freq
    t = k / ((s / (2 * np.pi * p1) - 1) * (1 + s / (2 * np.pi * p2)))
    return 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))


def distance_margin(t_db, t_ph):
    i = np.argmin(abs(t_db))
    return 180 - abs((t_ph[i] + 180) % 360 - 180)


def test_rhp_pole_at_dc_is_judged(tmp_path):
    # starts at -180 deg and leads: one RHP pole, one encirclement, a stable closed loop
    f = np.logspace(0, 9, 900001)
    exact = distance_margin(*rhp_at_dc(1e4, 40.0, 2e6, f))
    path = tmp_path / "loop.txt"
    write(path, {"f": rhp_at_dc(1e4, 40.0, 2e6)})
    figures = report(path)
    assert figures["rhp_f"] == 1 and figures["rhp_closed"] == 0
    assert figures["pm_deg"] == pytest.approx(exact, abs=0.3)
    assert 75 < figures["pm_deg"] < 85


def test_rhp_poles_counted_from_the_other_break(tmp_path):
    # the second break leads past +180 deg above 0 dB (two RHP poles, as Cm closes around a gate
    # probe); the first break is clean, so the closed loop is stable and the second is judged
    s = 2j * np.pi * FREQ
    t = 1e4 * (1 + s / (2 * np.pi * 100)) / (1 - s / (2 * np.pi * 10)) ** 2 / (1 + s / (2 * np.pi * 1e8))
    lead = 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))
    clean = two_pole(1e4, 100.0, 1e7)
    path = tmp_path / "loop.txt"
    write(path, {"f": clean, "g": lead})
    figures = report(path)
    assert figures["rhp_g"] == 2 and figures["rhp_closed"] == 0
    assert figures["pm_g_deg"] == pytest.approx(distance_margin(*lead), abs=0.5)
    assert 80 < figures["pm_g_deg"] < 100
    assert figures["pm_deg"] == min(figures["pm_f_deg"], figures["pm_g_deg"])
    write(path, {"g": lead})
    with pytest.raises(LoopError, match="no break can be judged"):
        report(path)


def test_sign_swapped_probe_fails(tmp_path):
    good = two_pole(1e4, 100.0, 1e7)
    db, ph = two_pole(1e4, 100.0, 1e6)
    path = tmp_path / "loop.txt"
    for loops in ({"f": (db, ph - 180), "g": good}, {"f": good, "g": (db, ph + 180)}):
        write(path, loops)
        with pytest.raises(LoopError, match="sign is wrong"):
            report(path)


def test_unstable_closed_loop_reads_negative(tmp_path):
    # K / (1 + s/p)^3 with K = 100: -180 deg at sqrt(3) p where |T| = 12.5, unstable
    s = 2j * np.pi * FREQ
    t = 100 / (1 + s / (2 * np.pi * 1e5)) ** 3
    path = tmp_path / "loop.txt"
    write(path, {"f": (20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t))))})
    figures = report(path)
    assert figures["rhp_closed"] == 2
    assert figures["pm_deg"] < 0


def test_ambiguous_start_fails(tmp_path):
    db, ph = two_pole(1e4, 100.0, 1e6)
    path = tmp_path / "loop.txt"
    write(path, {"f": (db, ph - 100)})
    with pytest.raises(LoopError, match="start the sweep lower"):
        report(path)
