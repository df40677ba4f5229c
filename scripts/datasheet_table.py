#!/usr/bin/env python3
"""Writes the generated tables of doc/datasheet.md and README.md from a signoff run.

`make datasheet` (VALUES = a run's spec/values.csv, default build/signoff/dolma/spec/values.csv;
EA_VALUES, PASS_VALUES, DRV_VALUES and DAC_VALUES = the drawn blocks' own runs', default
build/signoff/dolma_BLOCK/spec/values.csv) reads every row's value at every
corner, case and mismatch seed (columns row, where, value, unit, netlist), the rows' limits from the
configurations, and the pending list, and replaces the text between each block's two marker
comments, <!-- NAME: written by scripts/datasheet_table.py --> and <!-- NAME: end -->.

A table line names its row and which of the row's cases it takes: all of them, the bench's default
case (""), or those with a parameter set ("iload=0.001"); a case is the text after the corner in the
run's `where` ("tt iload=0.001", "tt sample 3"). Min and max are over every corner, case and seed of
the line. Typ is the value at tt in the line's nominal case: its one case at tt, or the case the line
names; a line over mismatch seeds has no Typ. A per-corner line gives each corner's value, or its
worst against the row's limit where the line takes several cases. Generated text: rerun the script,
do not edit the tables by hand. A missing row, value or file, or a garbled one, fails with no file
written.
"""
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
EXTRACTED = "transistors, amplifier, pass and DAC extracted"
# the drawn blocks' own configurations: a results line names their rows "ea:NAME", "pass:NAME"...
BLOCK_RUNS = {"ea": "dolma_ea", "pass": "dolma_pass", "drv": "dolma_drv", "dac": "dolma_dac"}
SCHEMATIC = "transistors, schematic"


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    """One line of a table: a row of a run, the cases it takes (None: all; "": the bench's default;
    "iload=0.001": those with that parameter), its words, and a scale for its unit."""

    row: str
    parameter: str
    conditions: str = ""
    source: str = EXTRACTED
    case: str | None = None
    typ: str | None = None
    unit: str | None = None
    scale: float = 1.0
    may_lack: bool = False         # a figure the bench may not find (signoff writes no value): "—"
    none_at: float | None = None   # a figure's stand-in for "none in the range": "none to" it


def L(row, parameter, conditions="", source=EXTRACTED, **kw):
    return Line(row, parameter, conditions, source, **kw)


# ---- the datasheet's characteristics: what the user sees; verification figures (the model's agreement,
# the latch's delay, the trim range) stand in the README's results alone
CHARACTERISTICS = [
    L("regulation", "Output voltage error", "10 mA, after calibration, no mismatch"),
    L("startup_peak", "Output peak, ramp to regulation", "10 mA"),
    L("noise_datasheet", "Output noise, 10 Hz to 100 kHz", "10 mA, 200 pF"),
    L("noise_light", "Output noise at light load, 10 Hz to 100 kHz", "0.1 mA, 200 pF"),
    L("offset_trimmed", "Input offset after calibration", "10 mA, 16 seeds a corner"),
    L("offset_trimmed_light", "Offset, code held at 0.1 mA", "16 seeds a corner"),
    L("offset_trimmed_heavy", "Offset, code held at 20 mA", "16 seeds a corner"),
    L("offset_trimmed_held", "Offset, code held at the other temperature end", "16 seeds a corner"),
    L("offset_untrimmed", "Input offset before calibration", "16 seeds a corner"),
    L("phase_margin", "Phase margin", "0.1, 1, 5 and 20 mA; Typ at 5 mA", typ="iload=0.005"),
    L("phase_margin_no_load", "Phase margin at no load", "divider and bleeder only"),
    L("psrr", "PSRR", "100 kHz, 20 mA", case=""),
    L("psrr_light", "PSRR at light load", "100 kHz, 0.1 and 1 mA; Typ at 1 mA", typ="iload=0.001"),
    L("dropout", "Dropout", "20 mA"),
    L("iq", "Quiescent current", "no load, regulating, tt"),
    L("iq_corners", "Quiescent current, every corner", "no load, regulating"),
    L("undershoot", "Undershoot", "0.1 to 20 mA in 1 us"),
    L("release_peak", "Output peak after release", "20 to 0.1 mA in 1 us", case=""),
    L("step_from_zero_low", "Output low, step from no load", "0 to 20 mA in 1 us"),
    L("step_from_zero_peak", "Output peak, step from no load and back", "0 to 20 mA in 1 us"),
    L("no_load_step_rebound", "Rebound against dip, small step from no load", "0 to 0.1 mA in 100 ns"),
    L("small_step_rebound", "Rebound against dip, small fast steps",
      "0 or 0.1 to 0.2 or 0.5 mA in 20 or 50 ns; Typ 0.1 to 0.5 mA in 20 ns",
      typ="istart=0.0001 ihigh=0.0005 edge=2e-08"),
    L("fast_edge_low", "Output low, fast edge", "0.1 to 5 mA in 20 ns"),
    L("fast_edge_peak", "Output peak, fast edge", "5 to 0.1 mA in 20 ns"),
    L("line_low", "Output low, battery droop and charger ramp",
      "0.5 V in 10 us, 1.6 to 3.3 V in 1 ms; 20 mA and no load; Typ droop at 20 mA",
      typ="iload=0.02 ramp=0"),
    L("line_peak", "Output peak, battery droop and charger ramp", "as above", typ="iload=0.02 ramp=0"),
    L("settle_stretch", "Calibration and settling to 1% after en", "1 MHz clock, 10 mA"),
    L("startup_pgood", "Output error from pgood on", "10 mA"),
    L("recal_low", "Output low during a recalibration", "no load"),
    L("recal_peak", "Output peak during a recalibration", "no load"),
]

# ---- per-corner tables of the datasheet: (row label, conditions, lines) ----
IQ = [
    L("iq_corners", "Quiescent current", "no load, calibrated and regulating", unit="µA"),
    L("off_current", "vbat current, disabled", "en low (run, pass_en low), ibias on", case="", unit="µA"),
    L("off_current_vdig_absent", "vbat current, disabled", "vdig absent from power-up, ibias on", unit="µA"),
    L("off_current_no_bias", "vbat current, disabled",
      "en low, ibias off with 20 MΩ from vbat into it, 10 to 20 µs after the ramp", unit="µA"),
    L("off_ibias", "ibias pin current, disabled", "en low, 2.5 µA source on", case="", unit="µA"),
    L("off_vdig", "vdig current, disabled", "en low", case="", unit="nA"),
]

PSRR_LOADS = (("iload=0.02", "20 mA"), ("iload=0.001", "1 mA"), ("iload=0.0001", "0.1 mA"))
# every psrr load is a resistor of 1.2 V over the current; the figures in the upper megahertz range
# hold for that load only (a current sink damps vout less), so their conditions name it
RESISTIVE = ", resistive load"
PSRR_FIGURES = (("psrr_1k", "1 kHz", ""), ("psrr_10k", "10 kHz", ""), ("psrr_100k", "100 kHz", ""),
                ("psrr_1m", "1 MHz", ""), ("psrr_10m", "10 MHz", RESISTIVE),
                ("psrr_least", "least, 10 Hz to 10 MHz", RESISTIVE))
PSRR = [L(row, "PSRR", f"{where}, {load}{kind}", case=case, unit="dB")
        for row, where, kind in PSRR_FIGURES for case, load in PSRR_LOADS] + [
    L("psrr_0db", "Lowest frequency of 0 dB rejection", load + RESISTIVE, case=case, unit="MHz",
      none_at=10.0)
    for case, load in PSRR_LOADS]

NOISE = [
    L("noise_1k", "Output noise density", "1 kHz, 10 mA", unit="nV/√Hz"),
    L("noise_10k", "Output noise density", "10 kHz, 10 mA", unit="nV/√Hz"),
    L("noise_100k", "Output noise density", "100 kHz, 10 mA", unit="nV/√Hz"),
    L("noise_1m", "Output noise density", "1 MHz, 10 mA", unit="nV/√Hz"),
    L("noise", "Output noise, 10 Hz to 100 kHz", "10 mA", case="", unit="µVrms"),
    L("noise_light", "Output noise, 10 Hz to 100 kHz", "0.1 mA", unit="µVrms"),
]

REFERENCE = [
    L("vref_gain", "Gain from vref to vout", "10 Hz, 10 mA", unit="V/V"),
    L("vref_noise_budget", "Reference noise that keeps vout within 60 µVrms",
      "white, 10 Hz to 100 kHz, 10 mA", unit="µVrms"),
    L("vref_noise_budget_stretch", "Reference noise that keeps vout within 30 µVrms",
      "as above", unit="µVrms"),
]

REGULATION = [
    L("load_regulation", "Load regulation, vout fall", "0 to 20 mA, corner's vbat", unit="mV"),
    L("line_regulation", "Line regulation, vout rise", "vbat 1.6 to 3.3 V, 10 mA", unit="mV"),
    L("line_regulation_no_load", "Line regulation, vout rise", "vbat 1.6 to 3.3 V, no load", unit="mV"),
    L("short_current", "Battery current into a short of vout (no limit in the macro)",
      "20 to 30 µs after it closes", unit="mA"),
]

# ---- the README's table of results: (label, rows, case); the worst at each corner against the limit
RESULTS = [
    ("output error after start-up and calibration, 10 mA", ["regulation_tt", "regulation"], None),
    ("output peak, ramp to regulation", ["startup_peak"], None),
    ("calibration and settling within 1% after en (stretch)", ["settle_stretch"], None),
    ("output noise, 10 Hz to 100 kHz, 10 mA", ["noise"], ""),
    ("output noise, 10 Hz to 100 kHz, 10 mA (stretch)", ["noise_stretch"], ""),
    ("output noise, 10 Hz to 100 kHz, 10 mA, the datasheet's maximum (project row)", ["noise_datasheet"], None),
    ("output noise, 10 Hz to 100 kHz, 0.1 mA (project row)", ["noise_light"], None),
    ("model against transistors, integrated noise", ["model_noise"], None),
    ("input offset after calibration, worst of 16 seeds", ["offset_trimmed"], None),
    ("input offset before trim, worst of 16 seeds", ["offset_untrimmed"], None),
    ("offset with the code held at 0.1 mA, at 20 mA, at the other temperature end (project rows)",
     ["offset_trimmed_light", "offset_trimmed_heavy", "offset_trimmed_held"], None),
    ("half the trim range, input-referred, 0.1 mA (project row)", ["trim_span_cold"], None),
    ("phase margin, worst of 0.1, 1, 5, 20 mA", ["phase_margin"], None),
    ("phase margin at no load (project row)", ["phase_margin_no_load"], None),
    ("PSRR at 100 kHz, 20 mA", ["psrr"], ""),
    ("PSRR at 100 kHz, 0.1 and 1 mA, worst (project row)", ["psrr_light"], None),
    ("dropout at 20 mA", ["dropout"], None),
    ("quiescent current, no load (limit at tt only)", ["iq"], None),
    ("quiescent current, no load, every corner (reported)", ["iq_corners"], None),
    ("undershoot, 0.1 to 20 mA in 1 µs", ["undershoot"], None),
    ("release peak, 20 to 0.1 mA in 1 µs, and at ss, -40 C, 3.3 V (project rows)",
     ["release_peak", "release_cold_high_rail"], None),
    ("step from no load, 0 to 20 mA in 1 µs: low (project row)", ["step_from_zero_low"], None),
    ("step from no load and back: peak (project row)", ["step_from_zero_peak"], None),
    ("fast edge, 0.1 to 5 mA in 20 ns: low (project row)", ["fast_edge_low"], None),
    ("fast edge, 5 to 0.1 mA in 20 ns: peak (project row)", ["fast_edge_peak"], None),
    ("rebound against the dip, small steps (project rows)", ["no_load_step_rebound", "small_step_rebound"], None),
    ("battery droop and charger ramp: low (project row)", ["line_low"], None),
    ("battery droop and charger ramp: peak (project row)", ["line_peak"], None),
    ("start-up with vdig late: error (project row)", ["startup_vdig_late"], None),
    ("start-up with vdig late: peak (project row)", ["startup_vdig_late_peak"], None),
    ("start-up with vdig absent: vout (project row)", ["startup_vdig_absent"], None),
    ("output error from pgood on (project row)", ["startup_pgood"], None),
    ("recalibration at no load: lowest vout (project row)", ["recal_low"], None),
    ("recalibration at no load: highest vout (project row)", ["recal_peak"], None),
    ("recalibration at no load: error (project row)", ["recal_regulation"], None),
    ("recalibration: pgood faults (project row)", ["recal_pgood"], None),
    ("recalibration: code shift from the start-up's, LSB (project row)", ["recal_code"], None),
    ("latch wrong decisions, corners and both crossings (project rows)",
     ["latch_decisions", "latch_cold_high_rail", "latch_hot_low_rail"], None),
    ("latch decision delay (project row)", ["latch_delay"], None),
    ("latch kickback per evaluation (stretch)", ["latch_kickback"], None),
    ("static current of a level shifter and of the latch (project rows)", ["lvlsh_static", "latch_static"], None),
    ("level shifter output with vdig absent (project row)", ["lvlsh_unpowered"], None),
    ("level shifter delays, corners and crossings (project rows)",
     ["lvlsh_rise", "lvlsh_fall", "lvlsh_cold_high_rail", "lvlsh_cold_high_rail_rise",
      "lvlsh_hot_low_rail"], None),
    ("input switch resistance (project row)", ["input_switch_resistance"], None),
    ("logic testbench failures (Icarus, no corner)", ["logic_bench"], None),
    ("unknown outputs after reset (Icarus, no corner)", ["logic_reset"], None),
    ("setup slack of the routed logic, slow and fast corners", ["flow_setup"], None),
    ("hold slack of the routed logic, slow and fast corners", ["flow_hold"], None),
    ("route and DRC violations of the routed logic", ["flow_route"], None),
    ("DAC alone, worst step against its LSB, 16 seeds (project row)", ["dac_linearity"], None),
    ("DAC alone, span from code 0 to 63 (reported)", ["dac_span"], None),
    ("amplifier gain at 1 Hz with its real load, extracted (dolma_ea.toml)", ["ea:ea_dc_gain"], None),
    ("pass on-resistance at 20 mA, gate at ground, vbat 1.45 V, extracted with its straps (dolma_pass.toml)",
     ["pass:pass_ron"], None),
    ("driver's net current from the gate at rest, extracted (dolma_drv.toml)", ["drv:drv_idle_gate"], None),
    ("DAC's worst step against its LSB, 16 seeds, extracted (dolma_dac.toml)", ["dac:dac_dnl"], None),
]


# ---- reading -----------------------------------------------------------------------------------

def limits(config):
    """Row name -> (min, max, unit) from a configuration and the files it includes."""
    found = {}
    data = tomllib.loads(Path(config).read_text())
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found.update(limits(ROOT / path))
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def case_params(text):
    """A case's text as a dict: "iload=0.001 ramp=0" -> {iload: 0.001, ramp: 0.0}; "sample 3" ->
    {sample: 3.0}; the default case "" -> {}."""
    words = text.split()
    if len(words) == 2 and words[0] == "sample":
        try:
            return {"sample": float(words[1])}
        except ValueError:
            raise TableError(f"case {text!r}: sample {words[1]!r} is not a number") from None
    found = {}
    for word in words:
        name, sep, value = word.partition("=")
        if not sep or not name:
            raise TableError(f"case {text!r}: {word!r} is not NAME=VALUE")
        try:
            found[name] = float(value)
        except ValueError:
            raise TableError(f"case {text!r}: {value!r} is not a number") from None
    return found


def values(path):
    """Row name -> list of (corner, case dict, value or None where the run measured nothing)."""
    path = Path(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header {reader.fieldnames} lacks row, where and value")
        found = {}
        for n, record in enumerate(reader, 2):
            if None in record or any(record[k] is None for k in ("row", "where", "value")):
                raise TableError(f"{path}:{n}: wrong number of columns")
            where = record["where"].split()
            if not record["row"] or not where:
                raise TableError(f"{path}:{n}: no row or no corner")
            text = record["value"].strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise TableError(f"{path}:{n}: value {text!r} is not a number") from None
            if value is not None and not math.isfinite(value):
                raise TableError(f"{path}:{n}: value {text!r} is not finite")
            found.setdefault(record["row"], []).append(
                (where[0], case_params(" ".join(where[1:])), value))
    if not found:
        raise TableError(f"{path}: no values")
    return found


def pending(path):
    """Rows listed in signoff/pending as dolma:spec:ROW."""
    rows = set()
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            key = line.split()[0] if line.split() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                rows.add(parts[2])
    return rows


class Run:
    """The values and limits of the regulator's run and of the drawn blocks' own runs (rows
    "ea:NAME", "pass:NAME", "drv:NAME", "dac:NAME"; blocks maps each to its (values, limits))."""

    def __init__(self, main_values, main_limits, ea_values=None, ea_limits=None, pending_rows=(),
                 blocks=None):
        self.sets = {"dolma": (main_values, main_limits), "ea": (ea_values or {}, ea_limits or {})}
        for name, (found, lims) in (blocks or {}).items():
            self.sets[name] = (found, lims)
        self.pending = set(pending_rows)

    def row(self, name, may_lack=False):
        run, _, row = name.rpartition(":")
        if (run or "dolma") not in self.sets:
            raise TableError(f"row {name}: no run {run}")
        found, lims = self.sets[run or "dolma"]
        if row not in lims:
            raise TableError(f"row {name} is in no configuration")
        if row not in found and not may_lack:
            raise TableError(f"row {name} has no value in the run")
        return found.get(row, []), lims[row]

    def select(self, name, case, may_lack=False):
        """(corner, case, value) of a row in the cases a line takes."""
        records, lims = self.row(name, may_lack)
        want = None if case is None else case_params(case)
        chosen = [r for r in records if want is None or _matches(r[1], want, exact=case == "")]
        if not chosen and not may_lack:
            raise TableError(f"row {name} has no value in case {case!r}")
        return chosen, lims


def _matches(params, want, exact):
    if exact:
        return params == want
    return all(k in params and math.isclose(params[k], v, rel_tol=1e-9, abs_tol=0) for k, v in want.items())


# ---- figures -----------------------------------------------------------------------------------

def worst(numbers, low, high):
    """The worst of several values against a limit: the least for a lone minimum, else the greatest
    (a maximum, a band, or a reported row)."""
    return min(numbers) if low is not None and high is None else max(numbers)


def typical(name, chosen, typ, low, high):
    """The value at tt in the nominal case: the one case at tt, or the case typ names (its worst where
    the bench prints the figure twice); None over mismatch seeds."""
    at_tt = [(case, v) for corner, case, v in chosen if corner == "tt" and v is not None]
    if typ is not None:
        want = case_params(typ)
        at_tt = [(case, v) for case, v in at_tt if _matches(case, want, exact=True)]
        if not at_tt:
            raise TableError(f"row {name}: no value at tt in its nominal case {typ!r}")
    if at_tt and all("sample" in case for case, _ in at_tt):
        return None
    cases = {tuple(sorted(case.items())) for case, _ in at_tt}
    if len(cases) > 1:
        raise TableError(f"row {name} has {len(cases)} cases at tt; its line must name the nominal one")
    return worst([v for _, v in at_tt], low, high) if at_tt else None


def number(value):
    """Four significant digits, no exponent from 0.001 to 99999."""
    if value is None:
        return "—"
    if value == 0:
        return "0"
    size = math.floor(math.log10(abs(value)))
    if size < -3 or size > 4:
        return f"{value:.3e}"
    return f"{value:.{max(0, 3 - size)}f}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return "reported"


def unit_text(unit):
    return {"uA": "µA", "uVrms": "µVrms", "us": "µs", "deg": "°", "nV/rtHz": "nV/√Hz"}.get(unit, unit)


# ---- tables ------------------------------------------------------------------------------------

def characteristics(run, table_lines=None):
    lines = ["| Parameter | Conditions | Min | Typ (tt, nominal case) | Max | Limit | Unit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for line in CHARACTERISTICS if table_lines is None else table_lines:
        chosen, (low, high, unit) = run.select(line.row, line.case)
        measured = [v for _, _, v in chosen if v is not None]
        if not measured:
            raise TableError(f"row {line.row} was measured nowhere")
        typ = typical(line.row, chosen, line.typ, low, high)
        lines.append(f"| {line.parameter} | {line.conditions} | {number(min(measured))} | {number(typ)} | "
                     f"{number(max(measured))} | {limit_text(low, high)} | {unit_text(line.unit or unit)} | "
                     f"{line.source} |")
    return "\n".join(lines)


def corner_values(run, line):
    """Each corner's value of a line (its worst where it takes several cases; None where a case
    measured nothing), and the row's limits."""
    chosen, (low, high, unit) = run.select(line.row, line.case, line.may_lack)
    out = {}
    for corner in CORNERS:
        here = [v for c, _, v in chosen if c == corner]
        if not here:
            out[corner] = None if line.may_lack else ""
        elif any(v is None for v in here):
            out[corner] = None
        else:
            out[corner] = worst(here, low, high) * line.scale
    return out, (low, high, unit)


def per_corner(run, table_lines, first="Parameter"):
    lines = [f"| {first} | Conditions | tt | slow_cold | fast_hot | Unit |", "|---|---|---|---|---|---|"]
    for line in table_lines:
        found, (_, _, unit) = corner_values(run, line)
        cells = " | ".join("" if found[c] == "" else
                           f"none to {line.none_at:g}" if line.none_at is not None and found[c] is not None
                           and found[c] >= line.none_at else number(found[c]) for c in CORNERS)
        lines.append(f"| {line.parameter} | {line.conditions} | {cells} | {line.unit or unit_text(unit)} |")
    return "\n".join(lines)


def results(run, table_lines=None):
    lines = ["| row | limit | tt | slow_cold | fast_hot | status |", "|---|---|---|---|---|---|"]
    for label, rows, case in RESULTS if table_lines is None else table_lines:
        bounds = {run.row(r)[1][:2] for r in rows}
        if len(bounds) != 1:
            raise TableError(f"results line {label!r} joins rows with different limits")
        low, high = bounds.pop()
        unit = run.row(rows[0])[1][2]
        per = {c: [] for c in CORNERS}
        missing = False
        for r in rows:
            chosen, _ = run.select(r, case)
            for corner, _, v in chosen:
                if v is None:
                    missing = True
                elif corner in per:
                    per[corner].append(v)
        cells = " | ".join(number(worst(per[c], low, high)) if per[c] else "" for c in CORNERS)
        every = [v for c in CORNERS for v in per[c]]
        if low is None and high is None:
            status = "reported"
        elif missing or not every:
            status = "not measured everywhere"
        elif all((low is None or v >= low) and (high is None or v <= high) for v in every):
            status = "met"
        else:
            status = "missed, pending" if any(r.split(":")[-1] in run.pending for r in rows) else "missed"
        limit = limit_text(low, high) + (f" {unit_text(unit)}" if unit and (low is not None or high is not None) else "")
        lines.append(f"| {label} | {limit} | {cells} | {status} |")
    return "\n".join(lines)


BLOCKS = {
    "characteristics": ("doc/datasheet.md", characteristics),
    "iq": ("doc/datasheet.md", lambda run: per_corner(run, IQ)),
    "psrr": ("doc/datasheet.md", lambda run: per_corner(run, PSRR)),
    "noise": ("doc/datasheet.md", lambda run: per_corner(run, NOISE)),
    "reference": ("doc/datasheet.md", lambda run: per_corner(run, REFERENCE)),
    "regulation": ("doc/datasheet.md", lambda run: per_corner(run, REGULATION)),
    "results": ("README.md", results),
}


def markers(name, writer="scripts/datasheet_table.py"):
    return f"<!-- {name}: written by {writer} -->", f"<!-- {name}: end -->"


def replace_block(text, name, body, writer="scripts/datasheet_table.py"):
    begin, end = markers(name, writer)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"block {name}: want one of each marker")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def write(run, root, only=None):
    """Every block (or those named in only) into its file under root; nothing is written unless
    every block could be made."""
    texts = {}
    for name, (path, make) in BLOCKS.items():
        if only is not None and name not in only:
            continue
        target = Path(root) / path
        if target not in texts:
            texts[target] = target.read_text()
        texts[target] = replace_block(texts[target], name, make(run))
    for target, text in texts.items():
        target.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default=ROOT / "build/signoff/dolma/spec/values.csv", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff/dolma.toml", type=Path)
    for block, cell in BLOCK_RUNS.items():
        parser.add_argument(f"--{block}-values", default=ROOT / f"build/signoff/{cell}/spec/values.csv",
                            type=Path)
        parser.add_argument(f"--{block}-config", default=ROOT / f"signoff/{cell}.toml", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff/pending", type=Path)
    parser.add_argument("--root", default=ROOT, type=Path, help="where the documents are")
    parser.add_argument("--only", help="these blocks, with commas between them: "
                        + ", ".join(BLOCKS) + " (the results block needs the drawn blocks' values)")
    args = parser.parse_args(argv)
    only = None if args.only is None else set(args.only.split(","))
    if only is not None and not only <= set(BLOCKS):
        print(f"datasheet_table: no block {', '.join(sorted(only - set(BLOCKS)))}", file=sys.stderr)
        return 2
    try:
        main_values = values(args.values)
        blocks = {}
        for block in BLOCK_RUNS:
            found = (values(getattr(args, f"{block}_values")) if only is None or "results" in only
                     else {})
            blocks[block] = (found, limits(getattr(args, f"{block}_config")))
        run = Run(main_values, limits(args.config), pending_rows=pending(args.pending), blocks=blocks)
        write(run, args.root, only)
    except (OSError, TableError, KeyError, tomllib.TOMLDecodeError, csv.Error) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
