#!/usr/bin/env python3
"""Highest VCE of every npn13G2 listed in the stress bench's include, over both supply orders."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from doublet_meas import measure, rawfile  # noqa: E402

RUNS = ["stress_analog_first.raw", "stress_digital_first.raw"]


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
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = []
    for run in RUNS:
        data = rawfile.vectors(folder / run, "tran")
        for name, collector, emitter in listed:
            def node(net):
                if net == "0":
                    return 0.0
                key = f"v({net})"
                if key not in data:
                    raise SystemExit(f"{run}: {key} was not saved")
                return data[key].real
            vce = node(collector) - node(emitter)
            worst.append((float(np.max(vce)), name, run))
    peak = measure.worst([value for value, _, _ in worst], "max")
    value, name, run = max(worst)
    print(f"vce_max_v = {peak:.4f}")
    print(f"note: highest VCE at {name} in {run}")


if __name__ == "__main__":
    main()
