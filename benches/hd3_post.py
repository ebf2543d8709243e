#!/usr/bin/env python3
"""HD3 of the differential output from a coherent FFT over the last four periods."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from doublet_meas import measure, rawfile  # noqa: E402


def main():
    data = rawfile.vectors(Path(os.environ["SIGNOFF_DIR"]) / "hd3.raw", "tran")
    out = data["v(outp)"].real - data["v(outn)"].real
    print(f"hd3_dbc = {measure.harmonic_dbc(data['time'].real, out, 2e6, harmonic=3, periods=4):.3f}")
    print(f"hd2_dbc = {measure.harmonic_dbc(data['time'].real, out, 2e6, harmonic=2, periods=4):.3f}")


if __name__ == "__main__":
    main()
