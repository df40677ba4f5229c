#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dolma.noise import FMAX, FMIN, NoiseError, vrms  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        x = vrms(Path(run) / "noise_spectrum.txt", FMIN, FMAX)
    except NoiseError as e:
        print(f"noise_post: {e}", file=sys.stderr)
        return 1
    print(f"vout_noise_uvrms = {x * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
