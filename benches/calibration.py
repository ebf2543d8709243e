#!/usr/bin/env python3
"""Wake-up with the logic acting, then the filter's response at the code that the calibration found."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole_circuit  # noqa: E402
from doublet_meas import measure, rawfile  # noqa: E402


def response(folder, code):
    body = whole_circuit.static_lines(code) + whole_circuit.input_lines("dc 0 ac 0.5", "dc 0 ac 0.5 180") + [
        ".control",
        whole_circuit.OPERATING_POINT,
        "save v(outp) v(outn)",
        "ac dec 50 100k 200meg",
        "write response.raw",
        ".endc",
    ]
    whole_circuit.simulate(folder, "response", "Response at the code found", body)
    data = rawfile.vectors(folder / "response.raw", "ac")
    return measure.corner_frequency(data["frequency"].real, data["v(outp)"] - data["v(outn)"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, t_done = whole_circuit.wake(folder)
    corner = response(folder, code)
    print(f"code = {code}")
    print(f"t_cal_done_us = {t_done * 1e6:.4f}")
    print(f"fc_mhz = {corner / 1e6:.4f}")


if __name__ == "__main__":
    main()
