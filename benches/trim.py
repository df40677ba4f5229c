#!/usr/bin/env python3
"""trim: the offset search on the transistors, one mismatch sample a run.

The SAR runs inside one ngspice session, so the sample keeps its draw: for each bit a short
transient in calibration (reset cmp to dside, integrate, clock the latch) decides keep or clear.
Then two operating points in regulation at 10 mA give |v(inm) - v(vref)| at code 100000 and at
the code found. Prints offset_before_mv, offset_after_mv and trim_code.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

BITS = 6
STEP_US = 1.0          # one controller clock
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class TrimError(RuntimeError):
    pass


def deck(header, netlist, top, vdd, vdig):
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
        f".param {bits} run=0",
        f"Vbat vbat 0 {vdd}",
        f"Vdig vdig 0 {vdig}",
        "Vrefs vrefs 0 1.0",
        "Rref vrefs vref 1k",
        "Ibias vbat ibias 2.5u",
        "Rbias vbat ibias 20meg",
        "Rload vout 0 120",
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
        "XCORE vbat vdig 0 vref ibias vout run_h run_hb rst_h rst_hb clk_h",
        "+ b5h b4h b3h b2h b1h b0h b5hb b4hb b3hb b2hb b1hb b0hb dec gate gate fb fb dolma_core",
        ".control",
        "set num_threads=1",
        "* offset before trim, code 100000",
        "alterparam run=1",
        "reset",
        "op",
        "let before = v(xcore.xea.inm) - v(vref)",
        "echo \"offset_before_v = $&before\"",
        "alterparam run=0",
    ]
    for b in reversed(range(BITS)):
        # the trial bit set on top of the bits kept so far (kept bits are already in the params)
        lines += [
            f"* bit {b}",
            f"alterparam b{b}=1",
            "reset",
            f"tran 5n {t_end}u",
            f"meas tran dec{b} find v(dec) at={t_end - 0.05}u",
            f"echo \"dec{b} = $&dec{b}\"",
            f"if dec{b} < {vdig / 2}",
            f"  alterparam b{b}=0",
            "end",
        ]
    lines += [
        "* offset after trim",
        "alterparam run=1",
        "reset",
        "op",
        "let after = v(xcore.xea.inm) - v(vref)",
        "echo \"offset_after_v = $&after\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, vdig):
    """Values the deck printed: the offsets in V and each bit's latch output, as floats."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TrimError(f"unreadable value in line: {line.strip()!r}") from None
    needed = ["offset_before_v", "offset_after_v"] + [f"dec{b}" for b in range(BITS)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise TrimError("ngspice printed no " + ", ".join(missing))
    code = sum(1 << b for b in range(BITS) if values[f"dec{b}"] >= vdig / 2)
    return {
        "offset_before_mv": 1e3 * abs(values["offset_before_v"]),
        "offset_after_mv": 1e3 * abs(values["offset_after_v"]),
        "trim_code": code,
    }


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except (KeyError, ValueError) as e:
        print(f"trim: environment incomplete: {e}", file=sys.stderr)
        return 1
    top = Path(__file__).resolve().parents[1] / "spice" / "dolma.spice"
    (run / "trim.sp").write_text(deck(header, netlist, top, vdd, vdig))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run, env=env,
                            capture_output=True, text=True, timeout=1800)
    (run / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"trim: ngspice exited {result.returncode}; see {run / 'trim.log'}", file=sys.stderr)
        return 1
    try:
        figures = parse(result.stdout, vdig)
    except TrimError as e:
        print(f"trim: {e}; see {run / 'trim.log'}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
