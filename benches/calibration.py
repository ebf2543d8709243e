#!/usr/bin/env python3
"""Wake-up with the logic acting, then the filter's response at the code that the calibration found."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from doublet_meas import measure, rawfile  # noqa: E402

RELEASE = 100e-9
PARENTS = ["cells/biquad.sp", "cells/replica.sp", "cells/kutra_doublet.sp"]
LEAVES = ["doublet_gm", "out_buffer", "ptat_bias", "cm_ref", "tail_dac", "comparator", "level_up", "level_down", "vddd_monitor"]


def leaf_includes():
    """The leaf cells that signoff's netlist does not define come from their schematics.

    signoff writes only the bench's cell (doublet_gm, extracted once it is drawn) into $SIGNOFF_NETLIST.
    """
    given = set()
    for line in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            given.add(words[1].lower())
    if "doublet_gm" not in given:
        raise SystemExit("signoff's netlist lacks doublet_gm")
    return [f'.include "{ROOT / "cells" / (leaf + ".sp")}"' for leaf in LEAVES if leaf not in given]


def run(folder, name, body):
    header = [f"{name} of the calibration bench",
              f'.include "{os.environ["SIGNOFF_HEADER"]}"',
              f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    header += leaf_includes()
    header += [f'.include "{ROOT / parent}"' for parent in PARENTS]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(header + body + [".end"]) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "Timestep too small" in text:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"{name}: ngspice failed, see {log}")
    return text


def wake(folder):
    body = [
        f'.include "{ROOT / "benches/wakeup_common.inc"}"',
        f'.model sar d_cosim simulation="{ROOT / "build/cosim/sar_cosim.so"}"',
        "vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)",
        "rpd pd_source pd 50",
        "ven en_source 0 {vddd}",
        "ren en_source en 50",
        "einp inp_source 0 vcm 0 1",
        "rinp inp_source inp 100",
        "einn inn_source 0 vcm 0 1",
        "rinn inn_source inn 100",
        ".control",
        "save v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0)",
        "tran 0.2n 1.8u",
        "write wake.raw",
        ".endc",
    ]
    run(folder, "wake", body)
    data = rawfile.vectors(folder / "wake.raw", "tran")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if data["v(cal_done)"].real[-1] < vddd / 2:
        raise SystemExit("calibration did not finish within the transient")
    return sum((1 << bit) for bit in range(5) if data[f"v(code{bit})"].real[-1] > vddd / 2)


def response(folder, code):
    body = [
        f".param code={code}",
        f'.include "{ROOT / "benches/static_common.inc"}"',
        "einp inp_source 0 vcm 0 1",
        "vinp inp_drive inp_source dc 0 ac 0.5",
        "rinp inp_drive inp 100",
        "einn inn_source 0 vcm 0 1",
        "vinn inn_drive inn_source dc 0 ac 0.5 180",
        "rinn inn_drive inn 100",
        ".control",
        "save v(outp) v(outn)",
        "ac dec 50 100k 200meg",
        "write response.raw",
        ".endc",
    ]
    run(folder, "response", body)
    data = rawfile.vectors(folder / "response.raw", "ac")
    return measure.corner_frequency(data["frequency"].real, data["v(outp)"] - data["v(outn)"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = wake(folder)
    corner = response(folder, code)
    print(f"code = {code}")
    print(f"fc_mhz = {corner / 1e6:.4f}")


if __name__ == "__main__":
    main()
