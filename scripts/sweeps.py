#!/usr/bin/env python3
"""The datasheet's long sweeps, too long for CI: runs them through `signoff sim` and writes their
tables into doc/datasheet.md between marker comments, with the commit they ran on.

    python3 scripts/sweeps.py cload        # make cload-sweep: loop bench, capacitance added at vout
    python3 scripts/sweeps.py tolerances   # make tolerances: vref, ibias and the clock off nominal
    python3 scripts/sweeps.py seeds        # make calibration-seeds: the start-up on 16 mismatch seeds

cload runs the loop bench at no load, 0.1, 1, 5 and 20 mA with each capacitance of CEXT added at vout
and gives, for each load and corner, the largest one up to which every step keeps the phase margin
at least 45 degrees (the specification's row). tolerances runs the start-up bench (calibration,
regulation, settling) with vref, ibias and the controller's clock at each end of TOLERANCES, and the
loop bench at no load, 0.1 and 20 mA with vref and ibias off nominal. seeds runs the whole start-up
(calibration by dolma_ctrl, regulation into 120 Ohm) on SEEDS fixed mismatch seeds at each corner and
gives the spread of vout after calibration. Runs go to build/sweeps/.
Generated text: rerun the script, do not edit the tables by hand.
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from datasheet_table import number, replace_block, values  # noqa: E402

CONFIG = "signoff/dolma.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
PM_MIN = 45.0
LOADS = (1e-9, 1e-4, 1e-3, 5e-3, 2e-2)
CEXT = (0, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9)
# an on-chip bandgap untrimmed (vref), a resistor-set bias current (ibias), an RC oscillator (clock)
TOLERANCES = (("vref_v", (0.95, 1.05), "vref ±5%", "V", 1.0),
              ("ibias_a", (1.875e-6, 3.125e-6), "ibias ±25%", "µA", 1e6),
              ("fclk", (0.5e6, 2e6), "clock 0.5 and 2 MHz", "MHz", 1e-6))
TOL_LOADS = (1e-9, 1e-4, 2e-2)
SEEDS = 16
# the start-up bench's own vdig cases, pinned to the default so that a sweep adds no case of them
# (--at combines with every row's `at`, and replaces only the parameters it names)
STARTUP_PINS = (("vdig_delay", (0,)), ("vdig_on", (1,)))


class SweepError(RuntimeError):
    pass


def run_commit(outs):
    """The commit the runs were made on: the one they recorded (--reuse), else this tree's."""
    if not REUSE:
        return commit()
    missing = [str(o) for o in outs if not o.with_suffix(".commit").is_file()]
    if missing:
        raise SweepError(f"--reuse: no commit recorded beside {', '.join(missing)}")
    found = []
    for o in outs:
        name = o.with_suffix(".commit").read_text().strip()
        if name not in found:
            found.append(name)
    same = all(subprocess.run(["git", "diff", "--quiet", found[0], other, "--", "spice", "benches", "signoff",
                               "rtl"], cwd=ROOT).returncode == 0 for other in found[1:])
    if len(found) > 1 and same:
        return f"{found[0]} (runs also on {', '.join(found[1:])}, with the same circuits and benches)"
    return " and ".join(found)


def commit():
    """The commit the sweep runs on, with "uncommitted changes" where the circuits, benches,
    configuration or logic differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "signoff", "rtl"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head}, uncommitted changes" if dirty else head


SWEEPS = ROOT / "build" / "sweeps"
REUSE = False   # --reuse: read the runs already in build/sweeps, with the commit each recorded


def sim(bench, corner, out, ats, cores, samples=None):
    if REUSE:
        values = out / "spec" / "values.csv"
        if not values.is_file():
            raise SweepError(f"--reuse: no run in {out}")
        return values
    (out.parent).mkdir(parents=True, exist_ok=True)
    out.with_suffix(".commit").write_text(commit() + "\n")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    for name, values in ats:
        command += ["--at", f"{name}=" + ",".join(f"{v:g}" for v in values)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise SweepError(f"{' '.join(command)} left no {values} (exit {done.returncode})")
    return values


def read(path, row):
    """[(case parameters, value or None)] of one row of a run's values.csv, read by the table
    writer's reader (a garbled or empty file fails)."""
    return [(case, value) for _, case, value in values(path).get(row, [])]


def pick(found, **want):
    """The values of the cases that hold every parameter of want."""
    return [v for case, v in found if all(k in case and math.isclose(case[k], x) for k, x in want.items())]


def one(found, worst=max, **want):
    """The value of the one case that holds want (the worst, where a bench prints its figure twice)."""
    values = pick(found, **want)
    if not values or None in values:
        raise SweepError(f"no value in the case {want}")
    return worst(values)


def largest_stable(margins):
    """The largest capacitance up to which every step keeps PM_MIN, from {cext: pm}; None if the
    first one already misses."""
    best = None
    for cext in sorted(margins):
        pm = margins[cext]
        if pm is None or pm < PM_MIN:
            break
        best = cext
    return best


def step_text(c):
    return f"{c * 1e12:g} pF" if c < 1e-9 else f"{c * 1e9:g} nF"


def cap_text(c):
    if c is None:
        return "none"
    if c == CEXT[-1]:
        return f"≥ {c * 1e9:g} nF"
    return f"{c * 1e12:g} pF" if c < 1e-9 else f"{c * 1e9:g} nF"


def cload(cores, corners):
    """Yields the table after each corner."""
    run = run_commit([SWEEPS / f"cload_{corner}" for corner in corners])
    found = {}
    head = [f"Loop bench with capacitance added at vout (`make cload-sweep`, commit {run}; amplifier "
            f"extracted, other blocks schematic): the largest added capacitance up to which every step "
            f"of {', '.join(step_text(c) for c in CEXT[1:])} keeps the phase margin at least "
            f"{PM_MIN:g}°, and the margin there.", ""]
    for k, corner in enumerate(corners):
        values = sim("loop", corner, SWEEPS / f"cload_{corner}",
                     [("iload", LOADS), ("cext", CEXT)], cores)
        pm = read(values, "phase_margin")
        for load in LOADS:
            margins = {c: one(pm, min, cext=c, iload=load) for c in CEXT}
            found[corner, load] = (largest_stable(margins), margins)
        done = corners[:k + 1]
        lines = head + ["| Load | " + " | ".join(done) + " |", "|---" * (len(done) + 1) + "|"]
        for load in LOADS:
            cells = []
            for c in done:
                best, margins = found[c, load]
                cells.append(cap_text(best) + ("" if best is None else f", {number(margins[best])}°"))
            name = "no load" if load < 1e-6 else f"{load * 1e3:g} mA"
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        yield "cload", "\n".join(lines)


def tolerances(cores, corners):
    """Yields the table after each tolerance."""
    run = run_commit([SWEEPS / f"{bench}_{name}_{corner}" for name, *_ in TOLERANCES for corner in corners
                      for bench in (("startup", "loop") if name != "fclk" else ("startup",))])
    lines = [f"Start-up and loop benches with vref, ibias and the clock off nominal (`make tolerances`, "
             f"commit {run}; amplifier extracted, other blocks schematic). The output error is against "
             f"1.2 times vref; the margin is the least of no load, 0.1 and 20 mA.", "",
             "| Off nominal | Corner | Output error, mV | Settling after en, µs | Error from pgood on, mV "
             "| Peak, V | Phase margin, ° |", "|---|---|---|---|---|---|---|"]
    for name, ends, label, unit, scale in TOLERANCES:
        for corner in corners:
            out = SWEEPS / f"startup_{name}_{corner}"
            values = sim("startup", corner, out, [*STARTUP_PINS, (name, ends)], cores)
            rows = {row: read(values, row) for row in ("regulation", "settle_stretch", "startup_pgood",
                                                          "startup_peak")}
            margin = {}
            if name != "fclk":
                loop = sim("loop", corner, SWEEPS / f"loop_{name}_{corner}",
                           [("iload", TOL_LOADS), (name, ends)], cores)
                pm = read(loop, "phase_margin")
                for end in ends:
                    here = pick(pm, **{name: end})
                    margin[end] = None if len(here) != len(TOL_LOADS) or None in here else min(here)
            for end in ends:
                cells = [number(one(rows[r], **{name: end})) for r in ("regulation", "settle_stretch",
                                                                       "startup_pgood", "startup_peak")]
                cells.append(number(margin[end]) if name != "fclk" else "(no bearing)")
                lines.append(f"| {label.split()[0]} {end * scale:g} {unit} ({label}) | {corner} | "
                             + " | ".join(cells) + " |")
        yield "tolerances", "\n".join(lines)


def seeds(cores, corners):
    """Yields the table after each corner."""
    run = run_commit([SWEEPS / f"seeds_{corner}" for corner in corners])
    lines = [f"The whole start-up (supply ramp, calibration by dolma_ctrl under d_cosim, regulation into "
             f"120 Ω) on {SEEDS} fixed mismatch seeds at each corner (`make calibration-seeds`, commit "
             f"{run}; amplifier extracted, other blocks schematic). The error includes the trim's residue, "
             f"the divider's ratio error and the amplifier's finite gain.", "",
             "| Corner | vout after calibration, V | \\|vout − 1.2 V\\|, mV | Peak on the way up, V "
             "| Settling after en, µs | Error from pgood on, mV | Trim code |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        values = sim("startup", corner, SWEEPS / f"seeds_{corner}", STARTUP_PINS, cores, SEEDS)
        # the seeds' figures stand in each sample's run.log (values.csv holds the rows' nominal case)
        runs = sorted(values.parent.glob(f"startup/{corner}_*_sample_*/run.log"))
        if len(runs) != SEEDS:
            raise SweepError(f"{values.parent}: {len(runs)} seeds' runs, want {SEEDS}")
        figures = [printed(r) for r in runs]
        cells = []
        shown = {"vout_avg": "{:.4f}", "vout_peak_v": "{:.4f}", "trim_code": "{:.0f}"}
        for name in ("vout_avg", "vout_error_mv", "vout_peak_v", "settle_us", "pgood_error_mv", "trim_code"):
            found = [f.get(name) for f in figures]
            if None in found:
                raise SweepError(f"{values.parent}: {name} missing from {found.count(None)} seeds' runs")
            text = shown[name].format if name in shown else number
            cells.append(f"{text(min(found))} to {text(max(found))}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        yield "accuracy", "\n".join(lines)


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def printed(path):
    """The figures a run printed as name = number (the first of each name); a number that does not
    read fails."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) not in found:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", choices=("cload", "tolerances", "seeds"))
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--datasheet", default=ROOT / "doc" / "datasheet.md", type=Path)
    parser.add_argument("--reuse", action="store_true",
                        help="write the table from the runs already in build/sweeps, with their commit")
    args = parser.parse_args(argv)
    global REUSE
    REUSE = args.reuse
    corners = tuple(args.corners.split(","))
    try:
        make = {"cload": cload, "tolerances": tolerances, "seeds": seeds}[args.sweep]
        for name, body in make(args.j, corners):
            text = args.datasheet.read_text()
            args.datasheet.write_text(replace_block(text, name, body, "scripts/sweeps.py"))
            print(body, flush=True)
    except (OSError, SweepError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
