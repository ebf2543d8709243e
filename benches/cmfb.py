#!/usr/bin/env python3
"""Common-mode loop gain of both cells on one node of the biquad, at the code that a wake-up finds.

The loop is broken at the CM sense inputs of the two cells on node 1 (first biquad) and on node 2
(second biquad) together. Both biquads are fed from the real ptat_bias, cm_ref and tail_dac.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole_circuit  # noqa: E402

CONTROL = Path(__file__).resolve().parent / "cmfb_loop.inc"


def bias_lines(code):
    bits = [f"vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5)]
    return [
        "* SUPPLY",
        "vdd vdda 0 {vdd}",
        "",
        "* STATIC LOGIC LEVELS AT THE CODE FOUND",
        "ven en 0 {vdd}",
        "venb enb 0 0",
        "vcal cal 0 0",
        *bits,
        "",
        "* BIAS, COMMON MODE AND TRIM",
        "xptat en itail icm ibuf icmp vdda 0 ptat_bias",
        "xcm en icm vcm vdda 0 cm_ref",
        "xdac b0 b1 b2 b3 b4 cal en itail vtail vload vdda 0 tail_dac",
        "cvcm vcm 0 5p",
        "cwvtail vtail 0 100f",
        "cwvload vload 0 100f",
        "",
    ]


def capacitor_sides():
    """The C1 and C2 halves of the biquad, so that the loop copies in cmfb_loop.inc follow biquad.sp."""
    text = (whole_circuit.ROOT / "cells" / "biquad.sp").read_text()
    sides = {}
    for name in ("xc1a", "xc2a"):
        found = re.search(rf"^{name} \S+ \S+ cap_cmim w=(\S+) l=\1\b", text, re.MULTILINE)
        if not found:
            raise SystemExit(f"cmfb: no square {name} in cells/biquad.sp")
        sides[name] = found.group(1)
    return [f".param c1_side={sides['xc1a']} c2_side={sides['xc2a']}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, _ = whole_circuit.wake(folder)
    body = bias_lines(code) + capacitor_sides() + [f'.include "{CONTROL}"']
    log = whole_circuit.simulate(folder, "cmfb", "Common-mode loops at the code found", body)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    if "pm_deg" not in figures:
        raise SystemExit("cmfb: no phase margin in the log")
    print(f"code = {code}")
    for name in ("pm_deg", "pm_node1_deg", "pm_node2_deg", "ugf_node1_mhz", "ugf_node2_mhz"):
        print(f"{name} = {float(figures[name]):.3f}")


if __name__ == "__main__":
    main()
