#!/usr/bin/env python3
"""make model-sweeps: the model's long records, parameters from a model bench run at each corner.

For each corner it runs `signoff sim signoff/dolma.toml model --corner C` (out folder under
build/model/C), reads the parameter file that run wrote, and sweeps the model: offset before and
after calibration over 10,000 seeds (fixed seed) and the yield against 1.5 mV, output noise from
1 Hz to 10 MHz, phase margin from 0 to 20 mA in 0.1 mA steps, PSRR from 10 Hz to 10 MHz. It writes
doc/plots/model_{noise,pm,psrr,offset}.png and doc/model.md.
"""
import argparse
import datetime
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dolma import model  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SEEDS = 10000
SEED = 20261224
LIMIT = 1.5e-3
LOADS = np.round(np.arange(0, 20.05, 0.1), 2) * 1e-3


def bench(corner):
    """The model bench at one corner; its printed figures and the parameter file it wrote."""
    out = ROOT / "build" / "model" / corner
    cmd = ["signoff", "sim", "signoff/dolma.toml", "model", "--corner", corner, "--out", str(out)]
    result = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    files = sorted(out.glob("**/model_params.json"))
    if result.returncode != 0 or len(files) != 1:
        raise SystemExit(f"model-sweeps: the model bench failed at {corner}:\n{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        for item in line.split(":", 1)[-1].split(","):
            if "=" in item:
                name, value = item.split("=", 1)
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return model.load_params(files[0]), figures


def sweep(p):
    f = np.logspace(0, 7, 351)
    density, _ = model.output_noise(p, f)
    pm = np.array([model.pm_at(p, i)[0] for i in LOADS])
    fp = np.logspace(1, 7, 241)
    psrr = {i: model.psrr_db(p, fp, i) for i in (1e-4, 1e-2, 2e-2)}
    mc = model.monte_carlo(p, SEEDS, SEED, LIMIT)
    return {"f": f, "density": density, "pm": pm, "fp": fp, "psrr": psrr, "mc": mc,
            "rms": model.output_rms(p), "rms_wide": model.output_rms(p, 1.0, 1e7)}


def plots(results, outdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    size = (6.4, 3.6)

    fig, ax = plt.subplots(figsize=size)
    for c, r in results.items():
        ax.loglog(r["f"], 1e9 * r["density"], label=c)
    ax.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)", title="Model: output noise at 10 mA")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(outdir / "model_noise.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=size)
    for c, r in results.items():
        ax.plot(1e3 * LOADS, r["pm"], label=c)
    ax.axhline(45, color="k", lw=0.8, ls="--")
    ax.set(xlabel="load (mA)", ylabel="phase margin (deg)",
           title="Model: worst margin of the fb and gate breaks")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(outdir / "model_pm.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=size)
    for c, r in results.items():
        ax.semilogx(r["fp"], r["psrr"][2e-2], label=f"{c}, 20 mA")
    ax.axhline(25, color="k", lw=0.8, ls="--")
    ax.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", title="Model: supply rejection at 20 mA")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(outdir / "model_psrr.png", dpi=100)
    plt.close(fig)

    fig, axes = plt.subplots(1, 2, figsize=size)
    bins_b = np.linspace(-8, 8, 81)
    bins_a = np.linspace(-1, 2, 61)
    for c, r in results.items():
        axes[0].hist(1e3 * r["mc"]["before"], bins=bins_b, histtype="step", label=c)
        axes[1].hist(1e3 * r["mc"]["after"], bins=bins_a, histtype="step", label=c)
    axes[0].set(xlabel="before trim (mV)", ylabel=f"seeds of {SEEDS}")
    axes[1].set(xlabel="after trim (mV)")
    axes[1].axvline(1.5, color="k", lw=0.8, ls="--")
    axes[1].axvline(-1.5, color="k", lw=0.8, ls="--")
    axes[0].legend(fontsize=7)
    fig.suptitle("Model: input offset over 10,000 seeds")
    fig.tight_layout()
    fig.savefig(outdir / "model_offset.png", dpi=100)
    plt.close(fig)


def source_state():
    """The commit, and whether tracked files differ from it, read before this run writes its own."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit, bool(dirty)


PREAMBLE = """
## How the model is built

dolma/model.py composes the regulator from its blocks, each measured alone by the model bench
(benches/model.py, `signoff sim signoff/dolma.toml model --corner C`) at that corner; nothing is fitted
to the whole regulator, whose .noise, loop and supply rejection the same bench runs only to compare.

| block bench (deck) | what it measures | where it enters the model |
|---|---|---|
| amplifier (model_ea): dolma_ea with the DAC, the latch and the pass's gate and load sense; vout and the gate held by sources, fb nulling the output current | at each load: the output current per volt on fb (G_m), on the gate (Y_o + s C_m), on vout and on vbat (Y_s); fb's input admittance; the operating point of every device; at 10 mA each device's short-circuit noise current at the output | G_m, Y_o, Y_s at node e; the pair, loads, mirrors, sink, bias, dac, reference and sense terms as currents at e |
| pass with driver (model_pd): dolma_pass and dolma_drv, vout and the gate held; a DC sweep of the gate sets each load | each block's current drawn from the gate and from vout per volt on the gate, on vout and on vbat (0 V meters on its pins); the pass and bleeder operating points and the no-load pass current | Y_P and Y_D at nodes g and o; the driver's noise current into the gate and into vout, the pass's drain noise into vout |
| multiplier unit (model_unit): one copy unit, the sense diode and the sense bias at the amplifier bench's 10 mA voltages | each one's drain-current noise | copies: n_u S_u at node A (to e through M); diode and bias at the sense node a |
| input switches (model_sw): both switches, fb and vref held, the pair's gate capacitance on inm | noise at inm referred to fb | a voltage at fb |
| divider (model_div): the divider in dolma_pass with its tap's wire; one unit of each capacitor size and each driver resistor the netlist names | the AC ratio beta, the tap's output impedance, .noise at fb; C_c, C_m, C_out (units times one unit), the driver's and bleeder's resistors | beta(f) loaded by the amplifier's input; a voltage at fb |
| whole regulator (model_reg, model_tr) | .noise at 10 mA with each device's share; the loop at 0.1 mA broken at fb and at the gate as benches/loop.sp; PSRR at 20 mA as benches/psrr.sp | comparison only |

The netlist gives k_x (W/L of the copies over the sense diode's), node B's sink ratio, each
capacitor's size and unit count, the driver's and bleeder's resistors and the core's wire estimates,
read by dolma/netlist.py from $SIGNOFF_NETLIST and spice/dolma.spice; the no-load pass current and
the voltage across the DAC replica's gates are measured at the operating point.

Loop, four nodes (e the amplifier's output, g the gate, o vout, a the multiplier's sense node; e and g
one net through a 0 V link whose current i_l the gate break opens), v_fb = beta v_o:

    e:  Y_o v_e + s C_m (v_e - v_o) - g_k M F v_a - i_l = G_m v_fb + Y_s v_b
    g:  (Y_P,gg + Y_D,gg + s C_wg) v_g + (Y_P,go + Y_D,go) v_o + i_l = -(Y_P,gb + Y_D,gb) v_b
    o:  (Y_P,og + Y_D,og) v_g + s C_m (v_o - v_e) + (Y_P,oo + Y_D,oo + G_L + s (C_out + C_wo)) v_o
            + s C_c (v_o - v_a) = -(Y_P,ob + Y_D,ob) v_b
    a:  -s C_c v_o + (g_s + s (C_d + C_c)) v_a = 0

with M = 1/(1 + s/w_m) the output mirror's pole, F = G_m / (g_d (1 + M)) the folding nodes' loss
and poles as the measured G_m shows them, g_k the copies' gm, g_s and C_d the sense diode's gm and
node capacitance. The fb break is -beta A; the gate break is the double injection of the loop bench,
(T_v T_i - 1)/(T_v + T_i + 2) at the link. Output noise is the sum over the terms of each term's
power times the squared closed-loop transfer from where it enters to vout.
"""


def report(results, benches, params, path, state):
    commit, dirty = state
    date = datetime.date.today().isoformat()
    cs = list(results)
    row = lambda name, fmt, get: f"| {name} | " + " | ".join(fmt.format(get(c)) for c in cs) + " |"
    lines = [
        "# The model's records",
        "",
        f"Written by `make model-sweeps` (scripts/model_sweeps.py) on commit {commit}"
        f"{' with uncommitted changes' if dirty else ''}, {date}. Every figure below is from the "
        "model, parameters from the model bench at each corner on the schematic blocks with the "
        "extracted amplifier, unless it names the transistors: those are the whole regulator's, "
        "run by the same bench (.noise at 10 mA; the loop at 0.1 mA as benches/loop.sp; PSRR at "
        "20 mA as benches/psrr.sp).",
        "",
        "| figure | " + " | ".join(cs) + " |",
        "|---|" + "---|" * len(cs),
        row("output noise 10 Hz to 100 kHz, 10 mA, model (uVrms)", "{:.2f}", lambda c: 1e6 * results[c]["rms"]),
        row("the same, transistors by .noise (uVrms)", "{:.2f}", lambda c: benches[c].get("transistor_noise_uvrms", math.nan)),
        row("model against transistors (dB, row model_noise)", "{:.3f}", lambda c: benches[c].get("noise_error_db", math.nan)),
        row("phase margin at 0.1 mA, model (deg, worst of both breaks)", "{:.1f}", lambda c: benches[c].get("model_pm_light_deg", math.nan)),
        row("the same, transistors (deg)", "{:.1f}", lambda c: benches[c].get("transistor_pm_light_deg", math.nan)),
        row("PSRR at 100 kHz, 20 mA, model (dB)", "{:.1f}", lambda c: benches[c].get("model_psrr_100k_db", math.nan)),
        row("the same, transistors (dB)", "{:.1f}", lambda c: benches[c].get("transistor_psrr_100k_db", math.nan)),
        row("loop gain at 0.1 mA, both breaks, 10 Hz to 100 MHz, model against transistors (dB rms)", "{:.2f}",
            lambda c: benches[c].get("model_loop_error_db", math.nan)),
        row("output noise 1 Hz to 10 MHz, model (uVrms)", "{:.2f}", lambda c: 1e6 * results[c]["rms_wide"]),
        row("phase margin, worst over 0 to 20 mA (deg)", "{:.1f}", lambda c: results[c]["pm"].min()),
        row("... at the load (mA)", "{:.1f}", lambda c: 1e3 * LOADS[np.argmin(results[c]["pm"])]),
        row("phase margin at 20 mA (deg)", "{:.1f}", lambda c: results[c]["pm"][-1]),
        row("PSRR, least from 10 Hz to 10 MHz, 20 mA (dB)", "{:.1f}", lambda c: results[c]["psrr"][2e-2].min()),
        row("k_x, read from the netlist", "{:.2f}", lambda c: params[c]["kx"]),
        row("pass current at no load (uA), measured", "{:.1f}", lambda c: 1e6 * params[c]["floor"]),
        row("offset before trim at calibration (adaptive tail off), sigma (mV)", "{:.2f}", lambda c: 1e3 * np.std(results[c]["mc"]["before"])),
        row("DAC step, input-referred (mV)", "{:.3f}", lambda c: 1e3 * model.lsb(params[c])),
        row("offset after trim, mean (mV)", "{:.3f}", lambda c: 1e3 * np.mean(results[c]["mc"]["after"])),
        row("offset after trim, largest of 10,000 (mV)", "{:.2f}", lambda c: 1e3 * np.max(abs(results[c]["mc"]["after"]))),
        row("yield against 1.5 mV after trim (%)", "{:.2f}", lambda c: 100 * results[c]["mc"]["yield"]),
        "",
        f"Offsets are {SEEDS} seeds of one numpy draw (seed {SEED}) at each corner: the offset before "
        "trim at the calibration operating point, then the SAR search with each DAC unit's own error "
        "and the step's scale error from the reference replica. The phase margin is the worst of the "
        "fb break and the gate break (double injection at the gate, as the loop bench) over every "
        "0 dB crossing, judged by dolma/loop.py, in 0.1 mA steps.",
        "",
        "Noise terms at the output, 10 Hz to 100 kHz, 10 mA (uVrms): the model's, and in brackets "
        "the transistors' (the whole regulator's .noise, each device's share summed by the same "
        "grouping):",
        "",
        "| term | " + " | ".join(cs) + " |",
        "|---|" + "---|" * len(cs),
    ]
    f = np.logspace(1, 5, 301)
    shares = {c: model.output_noise(params[c], f)[1] for c in cs}
    from dolma import noise

    def transistors(c, name):
        s = params[c].get("transistors", {}).get("terms", {}).get(name)
        return 1e6 * noise.integrate(f, np.sqrt(model.power(s, f))) if s else math.nan

    for name in sorted(shares[cs[0]], key=lambda n: -np.sum(shares[cs[0]][n])):
        lines.append(f"| {name} | " + " | ".join(
            f"{1e6 * noise.integrate(f, np.sqrt(shares[c][name] * np.ones_like(f))):.2f} "
            f"({transistors(c, name):.2f})" for c in cs) + " |")
    lines += ["", "![Model noise](plots/model_noise.png)", "![Model margin](plots/model_pm.png)",
              "![Model PSRR](plots/model_psrr.png)", "![Model offset](plots/model_offset.png)", "",
              *PREAMBLE.strip("\n").splitlines(), ""]
    path.write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args()
    state = source_state()
    results, benches, params = {}, {}, {}
    for c in a.corners.split(","):
        params[c], benches[c] = bench(c)
        results[c] = sweep(params[c])
    outdir = ROOT / "doc" / "plots"
    plots(results, outdir)
    report(results, benches, params, ROOT / "doc" / "model.md", state)
    print("model-sweeps: wrote doc/model.md and doc/plots/model_*.png")


if __name__ == "__main__":
    main()
