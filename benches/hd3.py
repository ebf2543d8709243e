#!/usr/bin/env python3
"""Wake-up with the logic acting, then HD3 for 30 mV peak differential at 2 MHz at the code found."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole_circuit  # noqa: E402
from doublet_meas import measure, rawfile  # noqa: E402

FUNDAMENTAL = 2e6
PEAK = 0.030


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, _ = whole_circuit.wake(folder)
    body = whole_circuit.static_lines(code) + whole_circuit.input_lines(
        f"sin(0 {PEAK / 2:g} {FUNDAMENTAL:g})", f"sin(0 {-PEAK / 2:g} {FUNDAMENTAL:g})") + [
        ".control",
        whole_circuit.OPERATING_POINT,
        "save v(outp) v(outn)",
        "tran 0.5n 2.5u 0 2n",
        "write hd3.raw",
        ".endc",
    ]
    whole_circuit.simulate(folder, "hd3", "Sine at the code found", body)
    data = rawfile.vectors(folder / "hd3.raw", "tran")
    time = data["time"].real
    out = data["v(outp)"].real - data["v(outn)"].real
    print(f"code = {code}")
    print(f"hd3_dbc = {measure.harmonic_dbc(time, out, FUNDAMENTAL, harmonic=3, periods=4):.3f}")
    print(f"hd2_dbc = {measure.harmonic_dbc(time, out, FUNDAMENTAL, harmonic=2, periods=4):.3f}")


if __name__ == "__main__":
    main()
