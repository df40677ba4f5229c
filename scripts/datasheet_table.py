#!/usr/bin/env python3
"""Writes the electrical-characteristics table of doc/datasheet.md from a signoff run.

It reads spec/values.csv of `signoff run signoff/dolma.toml` (every row's value at every corner,
case and seed) and the rows' limits from the configuration, and replaces the text between the
datasheet's table markers. Min and max are over all corners, cases and seeds of a row; typical is
the row's worst at tt. Generated text: rerun this script, do not edit the table by hand.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- characteristics: written by scripts/datasheet_table.py -->"
END = "<!-- characteristics: end -->"
BENCH_SOURCE = "transistors, amplifier extracted"

# row, parameter, conditions, source
ROWS = [
    ("regulation", "Output voltage error", "10 mA, after calibration", BENCH_SOURCE),
    ("startup_peak", "Output peak, ramp to regulation", "10 mA", BENCH_SOURCE),
    ("noise", "Output noise, 10 Hz to 100 kHz", "10 mA, 200 pF", BENCH_SOURCE),
    ("noise_light", "Output noise at light load, 10 Hz to 100 kHz", "0.1 mA, 200 pF", BENCH_SOURCE),
    ("model_noise", "Model against transistors, integrated noise", "10 mA", "model and transistors"),
    ("offset_trimmed", "Input offset after calibration", "10 mA, 16 seeds a corner", BENCH_SOURCE),
    ("offset_trimmed_light", "Offset, code held at 0.1 mA", "16 seeds a corner", BENCH_SOURCE),
    ("offset_trimmed_heavy", "Offset, code held at 20 mA", "16 seeds a corner", BENCH_SOURCE),
    ("offset_trimmed_held", "Offset, code held at the other temperature end", "16 seeds a corner",
     BENCH_SOURCE),
    ("offset_untrimmed", "Input offset before calibration", "16 seeds a corner", BENCH_SOURCE),
    ("trim_span_cold", "Trim range, half of it, input-referred", "0.1 mA, slow_cold", BENCH_SOURCE),
    ("phase_margin", "Phase margin", "0.1, 1, 5 and 20 mA", BENCH_SOURCE),
    ("phase_margin_no_load", "Phase margin at no load", "divider and bleeder only", BENCH_SOURCE),
    ("psrr", "PSRR", "100 kHz, 20 mA", BENCH_SOURCE),
    ("psrr_light", "PSRR at light load", "100 kHz, 0.1 and 1 mA", BENCH_SOURCE),
    ("dropout", "Dropout", "20 mA", BENCH_SOURCE),
    ("iq", "Quiescent current", "no load, regulating", BENCH_SOURCE),
    ("iq_corners", "Quiescent current, every corner", "no load, regulating", BENCH_SOURCE),
    ("undershoot", "Undershoot", "0.1 to 20 mA in 1 us", BENCH_SOURCE),
    ("release_peak", "Output peak after release", "20 to 0.1 mA in 1 us", BENCH_SOURCE),
    ("step_from_zero_low", "Output low, step from no load", "0 to 20 mA in 1 us", BENCH_SOURCE),
    ("step_from_zero_peak", "Output peak, step from no load and back", "0 to 20 mA in 1 us",
     BENCH_SOURCE),
    ("no_load_step_rebound", "Rebound against dip, small step from no load", "0 to 0.1 mA in 100 ns",
     BENCH_SOURCE),
    ("small_step_rebound", "Rebound against dip, small fast steps", "0 or 0.1 to 0.2 or 0.5 mA in 20 or 50 ns",
     BENCH_SOURCE),
    ("fast_edge_low", "Output low, fast edge", "0.1 to 5 mA in 20 ns", BENCH_SOURCE),
    ("fast_edge_peak", "Output peak, fast edge", "5 to 0.1 mA in 20 ns", BENCH_SOURCE),
    ("line_low", "Output low, battery droop and charger ramp", "0.5 V in 10 us; 1.6 to 3.3 V in 1 ms",
     BENCH_SOURCE),
    ("line_peak", "Output peak, battery droop and charger ramp", "as above", BENCH_SOURCE),
    ("settle_stretch", "Calibration and settling to 1% after en", "1 MHz clock, 10 mA", BENCH_SOURCE),
    ("startup_pgood", "Output error from pgood on", "10 mA", BENCH_SOURCE),
    ("recal_low", "Output low during a recalibration", "no load", BENCH_SOURCE),
    ("recal_peak", "Output peak during a recalibration", "no load", BENCH_SOURCE),
    ("latch_delay", "Latch decision delay", "clk_h to dec", "transistors, schematic"),
]


def limits(config):
    """Row name -> (min, max, unit) from a configuration and the files it includes."""
    found = {}
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found.update(limits(ROOT / path))
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def values(path):
    """Row name -> list of (corner, value)."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            corner = record["where"].split()[0]
            found.setdefault(record["row"], []).append((corner, float(record["value"])))
    return found


def number(value):
    return f"{value:.5g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"≥ {number(low)}"
    if high is not None:
        return f"≤ {number(high)}"
    return "reported"


def table(run_values, run_limits):
    lines = ["| Parameter | Conditions | Min | Typ (tt) | Max | Limit | Unit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row, parameter, conditions, source in ROWS:
        if row not in run_limits:
            raise KeyError(f"row {row} is in no configuration")
        if row not in run_values:
            raise KeyError(f"row {row} has no value in the run")
        low, high, unit = run_limits[row]
        everything = [v for _, v in run_values[row]]
        at_tt = [v for corner, v in run_values[row] if corner == "tt"]
        worst_tt = (min(at_tt) if low is not None and high is None else max(at_tt)) if at_tt else None
        limit = limit_text(low, high)
        lines.append(f"| {parameter} | {conditions} | {number(min(everything))} | "
                     f"{number(worst_tt) if worst_tt is not None else ''} | {number(max(everything))} | "
                     f"{limit} | {unit} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default=ROOT / "build/signoff/dolma/spec/values.csv", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff/dolma.toml", type=Path)
    parser.add_argument("--datasheet", default=ROOT / "doc/datasheet.md", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.datasheet.read_text()
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        body = table(values(args.values), limits(args.config))
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
