#!/usr/bin/env python3
"""Highest VCE of every npn13G2 listed in the stress bench's include, in the supply order that the deck ran."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from doublet_meas import measure, rawfile  # noqa: E402


def devices():
    listed = []
    for line in (ROOT / "benches/stress_hbts.inc").read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[:2] == ["*", "hbt"]:
            listed.append(tuple(words[2:]))
    if not listed:
        raise SystemExit("no npn13G2 listed in benches/stress_hbts.inc")
    return listed


def main():
    listed = devices()
    data = rawfile.vectors(Path(os.environ["SIGNOFF_DIR"]) / "stress.raw", "tran")

    def node(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in data:
            raise SystemExit(f"stress.raw: {key} was not saved")
        return data[key].real

    worst = [(float(np.max(node(collector) - node(emitter))), name) for name, collector, emitter in listed]
    peak = measure.worst([value for value, _ in worst], "max")
    print(f"vce_max_v = {peak:.4f}")
    print(f"note: highest VCE at {max(worst)[1]}")


if __name__ == "__main__":
    main()
