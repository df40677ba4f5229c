#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dolma.loop import main  # noqa: E402

if __name__ == "__main__":
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    sys.exit(main([str(Path(run) / "loop_gain.txt")]))
