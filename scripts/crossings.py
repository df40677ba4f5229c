#!/usr/bin/env python3
"""Runs each block's shortest bench and the whole start-up at the crossings, then writes doc/crossings.md."""
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/dolma_crossings.toml"
CORNERS = ["ss_cold_high_rail", "ff_hot_low_rail", "ss_fast_passives", "ff_slow_passives"]
# shortest bench of each block: shifter, latch, amplifier switches, pass, driver; then the whole top
BENCHES = ["lvlsh", "latch", "switches", "dropout", "load_step", "startup"]


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            capture_output=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           text=True, capture_output=True).stdout.strip()
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "6", "--out", "build/crossings"]
    result = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    output = result.stdout + result.stderr
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/crossings.log").write_text(output)
    lines = [line for line in output.splitlines() if line.strip()]
    today = datetime.date.today().isoformat()
    text = [
        "# Crossings",
        "",
        "Written by `make crossings` (scripts/crossings.py); do not edit by hand. Each block's shortest",
        "bench and the whole start-up bench ran on the schematic (the amplifier's layout where the",
        "configuration gives one) at the crossings of crossings/dolma_crossings.toml:",
        "",
        "| corner | devices | rail | temperature | resistors and capacitors | vdig |",
        "|---|---|---|---|---|---|",
        "| ss_cold_high_rail | ss | 3.3 V | -40 C | slow | 1.08 V |",
        "| ff_hot_low_rail | ff | 1.6 V | 85 C | fast | 1.32 V |",
        "| ss_fast_passives | ss | 1.6 V | -40 C | fast | 1.08 V |",
        "| ff_slow_passives | ff | 3.3 V | 85 C | slow | 1.32 V |",
        "",
        f"Run on {today} on commit {commit}{' with uncommitted changes' if dirty else ''}; "
        f"`signoff sim` exited {result.returncode}. Its output, as printed:",
        "",
        "```",
        *lines,
        "```",
        "",
    ]
    (ROOT / "doc/crossings.md").write_text("\n".join(text))
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
