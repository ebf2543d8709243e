#!/usr/bin/env python3
"""Wake-up with the logic acting, then the corner at the code found and at its two neighbours."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import whole_circuit  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, _ = whole_circuit.wake(folder)
    corners = {}
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour <= 31:
            run = folder / f"code{neighbour}"
            run.mkdir(exist_ok=True)
            corners[neighbour] = calibration.response(run, neighbour)
    print(f"code = {code}")
    print(f"fc_mhz = {corners[code] / 1e6:.4f}")
    steps = [100 * (corners[high] / corners[high - 1] - 1) for high in (code, code + 1) if high - 1 in corners and high in corners]
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"codes_below = {code}")
    print(f"codes_above = {31 - code}")


if __name__ == "__main__":
    main()
