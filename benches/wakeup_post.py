#!/usr/bin/env python3
"""Wake-up time, DC gain, enabled current and found code from the wake-up transient.

With --current the record is the supply_on deck's, which stops a fixed time after cal_done, so only
the current, the calibration time and the code are read from it.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from doublet_meas import measure, rawfile  # noqa: E402

RELEASE = 100e-9      # pd falls
INPUT_DIFF = 0.030    # held at the source
CURRENT_WINDOW = 400e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--current", action="store_true")
    current_only = parser.parse_args().current

    raw = "supply_on.raw" if current_only else "wakeup.raw"
    data = rawfile.vectors(Path(os.environ["SIGNOFF_DIR"]) / raw, "tran")
    time = data["time"].real
    vddd = float(os.environ["SIGNOFF_VDDD"])

    done = np.nonzero((data["v(cal_done)"].real > vddd / 2) & (time > RELEASE))[0]
    if done.size == 0:
        raise SystemExit("calibration never finished")
    t_done = time[done[0]]

    window = time >= time[-1] - CURRENT_WINDOW
    current = -(np.trapezoid(data["i(vdda)"].real[window], time[window])
                + np.trapezoid(data["i(vddd)"].real[window], time[window])) / (time[window][-1] - time[window][0])

    code = sum((1 << bit) for bit in range(5) if data[f"v(code{bit})"].real[-1] > vddd / 2)

    if not current_only:
        out = data["v(outp)"].real - data["v(outn)"].real
        t_settle = RELEASE + measure.settling_time(time, out, RELEASE, 0.01)
        final = out[time >= time[-1] - 100e-9].mean()
        gain_db = 20 * np.log10(abs(final) / INPUT_DIFF) if final > 0 else -99.0
        print(f"t_wake_us = {(max(t_done, t_settle) - RELEASE) * 1e6:.4f}")
        print(f"gain_db = {gain_db:.4f}")
    print(f"t_cal_done_us = {(t_done - RELEASE) * 1e6:.4f}")
    print(f"i_total_ma = {current * 1e3:.4f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
