#!/usr/bin/env python3
"""Draws doc/plots/*.png from the runs that `make plots` leaves in build/signoff (typical corner,
and PSRR at the three corners); `python3 scripts/plots.py psrr` draws that one alone.

Generated files: the PNGs in doc/plots are written by this script; rerun it, do not edit them."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"


def table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, k] for k, name in enumerate(names)}


def loop_plot():
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for load, style in (("0.0001", "-"), ("0.02", "--")):
        t = table(RUNS / "dolma.sim.loop" / "spec" / "loop" / f"tt_iload_{load}" / "loop_gain.txt")
        f = t["frequency"]
        for probe, color in (("f", "C0"), ("g", "C1")):
            label = f"{'fb' if probe == 'f' else 'gate'}, {float(load) * 1e3:g} mA"
            mag.semilogx(f, t[f"db_{probe}"], style, color=color, label=label)
            phase.semilogx(f, t[f"ph_{probe}"], style, color=color)
    mag.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180, color="grey", lw=0.5)
    mag.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.set_ylim(-60, 100)
    phase.set_ylim(-270, 30)
    mag.legend(fontsize=7)
    mag.set_title("Loop gain at tt, extracted amplifier (loop bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "loop_gain_tt.png", dpi=90)


def noise_plot():
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for load in ("0.0001", "0.01", "0.02"):
        path = RUNS / "dolma.sim.noise" / "spec" / "noise" / f"tt_iload_{load}" / "noise_spectrum.txt"
        data = np.loadtxt(path)
        ax.loglog(data[:, 0], data[:, 1] * 1e9, label=f"{float(load) * 1e3:g} mA")
    ax.axvspan(10, 1e5, color="grey", alpha=0.1)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.legend(fontsize=7)
    ax.set_title("Output noise, tt, extracted amplifier (noise bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "noise_tt.png", dpi=90)


def psrr_plot(runs=RUNS):
    """PSRR against frequency at 0.1, 1 and 20 mA, one panel a corner, 10 Hz to 10 MHz."""
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.0), sharey=True)
    for ax, corner in zip(axes, ("tt", "slow_cold", "fast_hot")):
        for load in ("0.0001", "0.001", "0.02"):
            t = table(runs / "dolma.sim.psrr" / "spec" / "psrr" / f"{corner}_iload_{load}" / "psrr_sweep.txt")
            keep = t["frequency"] <= 1e7 * (1 + 1e-9)
            ax.semilogx(t["frequency"][keep], t["rej"][keep], label=f"{float(load) * 1e3:g} mA")
        ax.axvline(1e5, color="grey", lw=0.5)
        ax.axhline(0, color="grey", lw=0.5)
        ax.set_xlabel("frequency (Hz)")
        ax.set_title(corner, fontsize=9)
    axes[0].set_ylabel("PSRR (dB)")
    axes[0].legend(fontsize=7)
    fig.suptitle("Supply rejection, extracted amplifier (psrr bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "psrr_corners.png", dpi=80)


def load_step_plot():
    t = table(RUNS / "dolma.sim.load_step" / "spec" / "load_step" / "tt" / "load_step_wave.txt")
    time = t["time"] * 1e6
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(time, t["v(vout)"])
    ax.axhline(1.08, color="grey", lw=0.5)
    ax.axhline(1.32, color="grey", lw=0.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("vout (V)")
    ax.set_title("0.1 to 20 mA in 1 us at 5 us, back at 30 us, tt, extracted amplifier (load_step bench)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "load_step_tt.png", dpi=90)


def recal_plot():
    t = table(RUNS / "dolma.sim.recal" / "spec" / "recal" / "tt" / "recal_wave.txt")
    time = t["time"] * 1e6
    fig, (out, logic) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                     gridspec_kw={"height_ratios": [2, 1]})
    out.plot(time, t["v(vout)"])
    out.set_ylim(1.05, 1.35)
    out.axhline(1.08, color="grey", lw=0.5)
    out.axhline(1.32, color="grey", lw=0.5)
    out.set_ylabel("vout (V)")
    for name, offset in (("v(run)", 0.0), ("v(pass_en)", 1.5), ("v(pgood)", 3.0)):
        logic.plot(time, t[name] + offset, label=name[2:-1])
    logic.set_yticks([])
    logic.legend(fontsize=7, loc="upper left")
    logic.set_xlabel("time (us)")
    out.set_title("Start-up and a recalibration at 100 us, no load, tt, extracted amplifier (recal bench)",
                  fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "recal_tt.png", dpi=90)


def startup_plot():
    t = table(RUNS / "dolma.sim.startup" / "spec" / "startup" / "tt" / "startup_wave.txt")
    time = t["time"] * 1e6
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(time, t["v(vbat)"], label="vbat")
    ax.plot(time, t["v(xdut.gate)"], label="pass gate")
    ax.plot(time, t["v(vout)"], label="vout")
    ax.plot(time, t["v(run)"], label="run")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.legend(fontsize=7, loc="center right")
    ax.set_title("Start-up: ramp, calibration, release, 120 Ohm load, tt, extracted amplifier", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "startup_tt.png", dpi=90)


PLOTS = {"loop": loop_plot, "noise": noise_plot, "psrr": psrr_plot, "load_step": load_step_plot,
         "startup": startup_plot, "recal": recal_plot}


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        print(f"plots: no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for name in names or PLOTS:
            PLOTS[name]()
    except (OSError, KeyError, ValueError) as e:
        print(f"plots: {e}; run `make plots` for the runs it reads", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
