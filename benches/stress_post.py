#!/usr/bin/env python3
"""Highest VCE of every npn13G2 listed in the stress bench's include, from the raw file that the deck wrote."""

import argparse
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
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--pd-edge", type=float, help="time of a pd edge from run (s)")
    args = parser.parse_args()

    listed = devices()
    data = rawfile.vectors(Path(os.environ["SIGNOFF_DIR"]) / args.raw, "tran")
    time = data["time"].real

    def node(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in data:
            raise SystemExit(f"{args.raw}: {key} was not saved")
        return data[key].real

    # A pd edge from run: cal_done must have risen before it. The bias hold runs from ben to bhold.
    if args.pd_edge is not None:
        half = float(os.environ["SIGNOFF_VDDD"]) / 2
        before = time < args.pd_edge
        if not (before & (node("cal_done") > half)).any():
            raise SystemExit(f"cal_done did not rise before the pd edge at {args.pd_edge * 1e6:.3g} us")
        last = np.nonzero(before)[0][-1]
        code = sum((1 << bit) for bit in range(5) if node(f"code{bit}")[last] > half)
        level = float(os.environ["SIGNOFF_VDD"]) / 2
        falls = [measure.crossing(time, node(net), level, args.pd_edge, "fall") for net in ("xdut.ben", "xdut.bhold")]
        print(f"code = {code}")
        print(f"bias_hold_ns = {(falls[1] - falls[0]) * 1e9:.2f}")

    worst = []
    for name, collector, emitter in listed:
        vce = node(collector) - node(emitter)
        worst.append((float(np.max(vce)), float(time[np.argmax(vce)]), name))
    peak = measure.worst([value for value, _, _ in worst], "max")
    _, at, name = max(worst)
    print(f"vce_max_v = {peak:.4f}")
    print(f"note: highest VCE at {name}, {at * 1e6:.4f} us")


if __name__ == "__main__":
    main()
