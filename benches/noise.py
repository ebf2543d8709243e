#!/usr/bin/env python3
"""Wake-up with the logic acting, then differential output noise from 10 kHz to 100 MHz at the code found.

With --schematic the transconductor is its schematic in both runs, whatever signoff's netlist holds.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole_circuit  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true")
    schematic = parser.parse_args().schematic

    folder = Path(os.environ["SIGNOFF_DIR"])
    code, _ = whole_circuit.wake(folder, schematic)
    body = whole_circuit.static_lines(code) + whole_circuit.input_lines("dc 0 ac 1", "dc 0") + [
        ".control",
        whole_circuit.OPERATING_POINT,
        "noise v(outp,outn) vinp dec 20 10k 100meg",
        "setplot noise2",
        "let vn_out_uv = onoise_total * 1e6",
        'echo "noise_total_uv = $&vn_out_uv"',
        ".endc",
    ]
    log = whole_circuit.simulate(folder, "noise", "Output noise at the code found", body, schematic)
    found = re.findall(r"^noise_total_uv = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit("noise: no total in the log")
    print(f"code = {code}")
    print(f"vn_out_uv = {float(found[0]):.3f}")


if __name__ == "__main__":
    main()
