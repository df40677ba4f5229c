#!/usr/bin/env python3
"""Antenna rules of the kit's KLayout deck (rule_decks/antenna.drc through run_drc.py
--antenna_only) on every drawn cell, build/gds/*.gds, one cell a file.

signoff runs no antenna rules on a drawn block; this stands in. It first runs the deck on a gate
it draws itself with 1000 um2 of GatPoly on field against 0.5 um2 of gate (rule Ant.a), and
stops if the deck does not report it, so a deck that ran no rule never reads as a clean cell.
Prints `CELL: N antenna violations` for each cell and exits non-zero if any cell has one, if
there is no drawn cell, or if the deck cannot run or leaves no readable report.
"""
import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RUN_DRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


class AntennaError(RuntimeError):
    pass


def count(lyrdb):
    """(violations, rules) of a KLayout report database: its items and its categories."""
    if not lyrdb.is_file():
        raise AntennaError(f"{lyrdb}: no report")
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise AntennaError(f"{lyrdb}: unreadable: {e}") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{lyrdb}: no categories or items")
    rules = [c.findtext("name") for c in categories.iter("category")]
    return len(items.findall("item")), rules


def run(gds, work):
    """Violations of one GDS; work holds the deck's log and report."""
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.lyrdb"):
        old.unlink()
    cmd = [sys.executable, str(RUN_DRC), f"--path={gds}", "--antenna_only", f"--run_dir={work}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (work / "run.log").write_text(r.stdout + r.stderr)
    if "Completed running Antenna checks" not in r.stdout + r.stderr:
        raise AntennaError(f"{gds}: the antenna deck did not complete (exit {r.returncode}), "
                           f"see {work / 'run.log'}")
    reports = sorted(work.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{gds}: {len(reports)} antenna reports in {work}, want one")
    n, rules = count(reports[0])
    if not any(rule.startswith("Ant.a") for rule in rules) or len(rules) < 10:
        raise AntennaError(f"{reports[0]}: {len(rules)} rules reported, not the antenna deck's")
    return n


def planted(path):
    """A gate of 1 x 0.5 um on Activ, its GatPoly 100 x 10 um on field: ratio 2000."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("antenna_planted")
    um = lambda *xy: db.Box(*(round(v * 1000) for v in xy))
    top.shapes(ly.layer(1, 0)).insert(um(0, 0, 1, 1))
    top.shapes(ly.layer(5, 0)).insert(um(0.25, -0.5, 0.75, 1.5))
    top.shapes(ly.layer(5, 0)).insert(um(0.25, 1.5, 100.25, 11.5))
    ly.write(str(path))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="*", help="default: build/gds/*.gds")
    ap.add_argument("--work", default=str(ROOT / "build" / "antenna"))
    a = ap.parse_args(argv)
    work = Path(a.work)
    cells = [Path(g) for g in a.gds] or sorted((ROOT / "build" / "gds").glob("*.gds"))
    try:
        if not RUN_DRC.is_file():
            raise AntennaError(f"no {RUN_DRC}")
        if not cells:
            raise AntennaError("no drawn cell in build/gds (make layout)")
        (work / "planted").mkdir(parents=True, exist_ok=True)
        probe = work / "planted" / "antenna_planted.gds"
        planted(probe)
        n = run(probe, work / "planted")
        if n == 0:
            raise AntennaError("the deck reports nothing on a gate with a GatPoly ratio of 2000")
        print(f"planted gate (GatPoly ratio 2000): {n} antenna violations, as it must")
        bad = 0
        for gds in cells:
            if not gds.is_file():
                raise AntennaError(f"{gds}: no such file")
            n = run(gds, work / gds.stem)
            print(f"{gds.stem}: {n} antenna violations")
            bad += n
    except AntennaError as e:
        print(f"antenna: {e}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
