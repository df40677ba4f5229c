#!/usr/bin/env python3
"""Post script of a bench: python3 benches/post.py MODULE[:FUNCTION] FILE runs dolma.MODULE's main (or
FUNCTION) on $SIGNOFF_DIR/FILE."""
import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("post: usage: post.py MODULE[:FUNCTION] FILE", file=sys.stderr)
        sys.exit(2)
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    name, _, function = sys.argv[1].partition(":")
    module = importlib.import_module(f"dolma.{name}")
    sys.exit(getattr(module, function or "main")([str(Path(run) / sys.argv[2])]))
