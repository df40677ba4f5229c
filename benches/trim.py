#!/usr/bin/env python3
"""trim: the offset search on the transistors, one mismatch sample a run.

The SAR runs inside one ngspice session, so the sample keeps its draw: for each bit a short
transient in calibration (reset cmp to dside, integrate, clock the latch) decides keep or clear.
Then operating points in regulation give |v(inm) - v(vref)| at code 100000 and, with the code
found, at 10 mA, 0.1 mA and 20 mA, and at 10 mA with the chip taken to the other end of the
temperature range. Last, the offset at codes 0 and 63 at 0.1 mA, where the tail is the fixed one
that calibration uses, gives the DAC's span.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BITS = 6
STEP_US = 1.0          # one controller clock
COLD, HOT = -40.0, 85.0
LOADS = {"after": 120, "light": 12e3, "heavy": 60}     # 10, 0.1 and 20 mA at 1.2 V
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class TrimError(RuntimeError):
    pass


def held_temperatures(temp):
    """Where a code found at temp is held: the far end of -40 to 85 C, or both ends from 27 C."""
    if temp >= HOT - 10:
        return [COLD]
    if temp <= COLD + 10:
        return [HOT]
    return [COLD, HOT]


def offset_op(name):
    """Deck lines: an operating point, then the input offset printed under name."""
    return ["op", "let offset = v(xcore.xea.inm) - v(vref)", f"echo \"{name} = $&offset\""]


# Convergence aids for a sample whose deck printed no figure of an operating point, tried in turn
# on the same netlist and seed (the mismatch draw and the search are the same; only ngspice's path
# to the operating point changes). With the drawn blocks, 2 to 5 of 16 seeds at tt stopped on
# "timestep too small" at an operating point in regulation, each aid alone rescuing some of them.
AIDS = [
    [],
    [".option pivrel=1e-2"],
    [".option pivrel=1e-2", ".nodeset v(vout)=1.2 v(gate)={gate} v(xcore.xdrv.vrep)=0.36 "
     "v(xcore.xdrv.r1)=0.36 v(xcore.xdrv.r2)=0.34"],
]


def deck(header, netlist, top, vdd, vdig, temp, aids=()):
    """The ngspice deck for one sample: dolma_core in calibration, the SAR in .control."""
    t_rst = STEP_US
    t_clk = 2 * STEP_US
    t_end = 3 * STEP_US
    bits = " ".join(f"b{b}={1 if b == BITS - 1 else 0}" for b in range(BITS))
    lines = [
        "* trim search of one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        *[aid.format(gate=f"{vdd - 0.9:.3g}") for aid in aids],
        f".param {bits} run=0 rload={LOADS['after']}",
        f"Vbat vbat 0 {vdd}",
        f"Vdig vdig 0 {vdig}",
        "Vrefs vrefs 0 1.0",
        "Rref vrefs vref 1k",
        "Ibias vbat ibias 2.5u",
        "Rbias vbat ibias 20meg",
        "Rload vout 0 {rload}",
        "* controls at vbat level, as the level shifters give them",
        f"Vrun run_h 0 {{run*{vdd}}}",
        f"Vrunb run_hb 0 {{(1-run)*{vdd}}}",
        f"Vrst rst_h 0 pwl(0 {vdd} {t_rst}u {vdd} {t_rst + 0.005}u 0)",
        f"Vrstb rst_hb 0 pwl(0 0 {t_rst}u 0 {t_rst + 0.005}u {vdd})",
        f"Vclk clk_h 0 pwl(0 0 {t_clk}u 0 {t_clk + 0.005}u {vdd} {t_end}u {vdd})",
    ]
    for b in range(BITS):
        lines += [f"Vb{b} b{b}h 0 {{b{b}*{vdd}}}", f"Vb{b}b b{b}hb 0 {{(1-b{b})*{vdd}}}"]
    lines += [
        "XCORE vbat vdig 0 vref ibias vout run_h run_hb run_h run_hb rst_h rst_hb clk_h",
        "+ b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb dec gate gate fb fb dolma_core",
        ".control",
        "set num_threads=1",
        "* offset before trim, code 100000",
        "alterparam run=1",
        "reset",
        *offset_op("offset_before_v"),
        "alterparam run=0",
    ]
    for b in reversed(range(BITS)):
        # the trial bit set on top of the bits kept so far (kept bits are already in the params)
        t_read = t_end - 0.05
        lines += [
            f"* bit {b}",
            f"alterparam b{b}=1",
            "reset",
            f"tran 5n {t_end}u",
            "let t_done = time[length(time) - 1]",
            # A transient that stops on 'timestep too small' at the latch edge (one seed in twenty
            # at tt) is run again with a finer step, then with the clock's edge at 2 ns in place of
            # 5 ns (one seed at fast_hot failed at the same instant whatever the step). A failed
            # measure deletes its vector, so the end of the time axis is tested, not dec.
            f"if t_done < {t_read}u",
            f"  tran 2n {t_end}u",
            "  let t_done = time[length(time) - 1]",
            "end",
            f"if t_done < {t_read}u",
            f"  alter @vclk[pwl] = [ 0 0 {t_clk}u 0 {t_clk + 0.002}u {vdd} {t_end}u {vdd} ]",
            f"  tran 5n {t_end}u",
            "  let t_done = time[length(time) - 1]",
            "end",
            f"let dec{b} = -1",
            f"if t_done >= {t_read}u",
            f"  meas tran dec{b} find v(dec) at={t_read}u",
            "end",
            f"echo \"dec{b} = $&dec{b}\"",
            f"if dec{b} < {vdig / 2}",
            f"  alterparam b{b}=0",
            "end",
        ]
    lines += ["* the code found, in regulation", "alterparam run=1"]
    for name in ("after", "light", "heavy"):
        lines += [f"alterparam rload={LOADS[name]}", "reset", *offset_op(f"offset_{name}_v")]
    # reset puts the deck's own temperature back, so every held temperature comes after the last
    # reset that keeps the code, and the span (which changes the code) comes last
    lines += ["* the code held at the other temperatures, 10 mA", f"alterparam rload={LOADS['after']}", "reset"]
    for held in held_temperatures(temp):
        lines += [f"option temp={held}", *offset_op(f"offset_held_{_tag(held)}_v")]
    lines += ["* span: codes 0 and 63 at 0.1 mA", f"alterparam rload={LOADS['light']}"]
    for code in (0, (1 << BITS) - 1):
        lines += [f"alterparam b{b}={(code >> b) & 1}" for b in range(BITS)]
        lines += ["reset", *offset_op(f"span_code{code}_v")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def parse(text, vdig, temp):
    """Figures from what the deck printed: offsets in mV, the code found and the DAC's span."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TrimError(f"unreadable value in line: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise TrimError(f"unreadable value in line: {line.strip()!r}")
            values[match.group(1)] = value
    held = [f"offset_held_{_tag(t)}_v" for t in held_temperatures(temp)]
    needed = (["offset_before_v", "offset_after_v", "offset_light_v", "offset_heavy_v"] + held
              + ["span_code0_v", "span_code63_v"] + [f"dec{b}" for b in range(BITS)])
    missing = [name for name in needed if name not in values]
    if missing:
        raise TrimError("ngspice printed no " + ", ".join(missing))
    failed = [f"dec{b}" for b in range(BITS) if values[f"dec{b}"] < -0.5]
    if failed:
        raise TrimError("the latch transient failed twice for " + ", ".join(failed))
    code = sum(1 << b for b in range(BITS) if values[f"dec{b}"] >= vdig / 2)
    low, high = values["span_code0_v"], values["span_code63_v"]
    figures = {
        "offset_before_mv": 1e3 * abs(values["offset_before_v"]),
        "offset_after_mv": 1e3 * abs(values["offset_after_v"]),
        "offset_light_mv": 1e3 * abs(values["offset_light_v"]),
        "offset_heavy_mv": 1e3 * abs(values["offset_heavy_v"]),
    }
    for name in held:
        figures[name[:-2] + "_mv"] = 1e3 * abs(values[name])
    figures["offset_held_mv"] = max(1e3 * abs(values[name]) for name in held)
    figures["trim_code"] = code
    figures["span_code0_mv"] = 1e3 * low
    figures["span_code63_mv"] = 1e3 * high
    # half the DAC's full range, input-referred; code 0 must sit above code 63
    figures["trim_span_mv"] = 1e3 * (low - high) / 2
    return figures


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        print(f"trim: environment incomplete: {e}", file=sys.stderr)
        return 1
    top = Path(__file__).resolve().parents[1] / "spice" / "dolma.spice"
    env = dict(os.environ, PDK="ihp-sg13g2")
    for attempt, aids in enumerate(AIDS, 1):
        name = "trim" if attempt == 1 else f"trim_aid{attempt - 1}"
        (run / f"{name}.sp").write_text(deck(header, netlist, top, vdd, vdig, temp, aids))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                                capture_output=True, text=True, timeout=1800)
        (run / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"trim: ngspice exited {result.returncode}; see {run / f'{name}.log'}", file=sys.stderr)
            return 1
        try:
            figures = parse(result.stdout, vdig, temp)
            break
        except TrimError as e:
            print(f"trim: {e}; see {run / f'{name}.log'}", file=sys.stderr)
            if attempt == len(AIDS):
                return 1
    # which deck gave the figures: 1 with no aid, else the aid's number plus one
    figures["trim_attempt"] = attempt
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
