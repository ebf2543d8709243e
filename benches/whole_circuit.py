"""Whole-circuit runs shared by the command testbenches: a wake-up with the logic acting, then the circuit at the code found."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from doublet_meas import rawfile  # noqa: E402

RELEASE = 100e-9       # pd falls
WAKE_LIMIT = 2.0e-6    # wake-up limit after the pd edge
PARENTS = ["cells/biquad.sp", "cells/replica.sp", "cells/kutra_doublet.sp"]
LEAVES = ["doublet_gm", "out_buffer", "ptat_bias", "cm_ref", "tail_dac", "comparator", "level_up", "level_down",
          "vddd_monitor"]


def netlist_lines(schematic):
    """Include lines for every cell.

    signoff writes only the testbench's own cell (doublet_gm, extracted once it is drawn) into
    $SIGNOFF_NETLIST, so the other leaves come from their schematics. With schematic set, doublet_gm
    comes from its schematic too and signoff's netlist is left out.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    given = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            given.add(words[1].lower())
    if "doublet_gm" not in given:
        raise SystemExit("signoff's netlist lacks doublet_gm")
    lines = []
    if schematic:
        given = set()
    else:
        lines.append(f'.include "{netlist}"')
    lines += [f'.include "{ROOT / "cells" / (leaf + ".sp")}"' for leaf in LEAVES if leaf not in given]
    lines += [f'.include "{ROOT / parent}"' for parent in PARENTS]
    return lines


# The run operating point at a held code (replica and comparator off) has stopped gmin and source
# stepping at typical and fast_hot. The static decks keep the usual steps and fall back on a 2 us
# transient, which the default transient fallback did not pass there.
OPERATING_POINT = "optran 1 1 1 100n 2u 0"


class SimulationError(Exception):
    pass


def run_deck(folder, name, title, body, schematic=False, options=()):
    """Write and run one deck in folder; raise SimulationError on any ngspice error."""
    header = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', *options] + netlist_lines(schematic)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(header + body + [".end"]) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "Timestep too small" in text:
        raise SimulationError(text)
    return text


def simulate(folder, name, title, body, schematic=False):
    """run_deck that fails the testbench on any ngspice error."""
    try:
        return run_deck(folder, name, title, body, schematic)
    except SimulationError as error:
        sys.stderr.write(str(error)[-3000:])
        raise SystemExit(f"{name}: ngspice failed, see {folder / (name + '.log')}")


def wake(folder, schematic=False):
    """Power-down, then pd released with en high and the input at VCM; returns the code at cal_done.

    The transient covers the wake-up limit and stops as cal_done reaches 90 %. The code pins come
    from the same bridge edge as cal_done, so they have settled as far by then.
    """
    vddd = float(os.environ["SIGNOFF_VDDD"])
    stop = RELEASE + WAKE_LIMIT + 0.3e-6
    # The breakpoints of the 50 MHz clock set most steps, so a largest step above 2 ns saves no time.
    body = [
        f'.include "{ROOT / "benches/wakeup_common.inc"}"',
        f'.model sar d_cosim simulation="{ROOT / "build/cosim/sar_cosim.so"}"',
        f"vpd pd_source 0 pwl(0 {{vddd}} {RELEASE:.4g} {{vddd}} {RELEASE + 0.2e-9:.6g} 0)",
        "rpd pd_source pd 50",
        "ven en_source 0 {vddd}",
        "ren en_source en 50",
        "einp inp_source 0 vcm 0 1",
        "rinp inp_source inp 100",
        "einn inn_source 0 vcm 0 1",
        "rinn inn_source inn 100",
        ".control",
        "save v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0)",
        f"stop when v(cal_done) > {0.9 * vddd:.4g}",
        f"tran 0.2n {stop:.4g} 0 2n",
        "write wake.raw",
        ".endc",
    ]
    # The power-down operating point, with most HBTs at zero current, stops gmin and source stepping
    # in some mismatch samples at the configured gmin of 1e-14 S and in others at the default 1e-12 S.
    # A deck that stops in its initial point is run once more at the other gmin, and both logs are kept.
    try:
        run_deck(folder, "wake", "Wake-up of the whole circuit", body, schematic)
    except SimulationError as error:
        if "initial timepoint" not in str(error):
            sys.stderr.write(str(error)[-3000:])
            raise SystemExit(f"wake: ngspice failed, see {folder / 'wake.log'}")
        sys.stderr.write("wake: the power-down operating point failed at gmin 1e-14 S, run again at 1e-12 S\n")
        (folder / "wake.log").rename(folder / "wake_gmin_1e-14.log")
        try:
            run_deck(folder, "wake", "Wake-up of the whole circuit", body, schematic, [".option gmin=1e-12"])
        except SimulationError as again:
            sys.stderr.write(str(again)[-3000:])
            raise SystemExit(f"wake: ngspice failed at both gmin values, see {folder / 'wake.log'}")
    data = rawfile.vectors(folder / "wake.raw", "tran")
    time = data["time"].real
    done = data["v(cal_done)"].real > vddd / 2
    if not done.any():
        raise SystemExit(f"calibration did not finish within {(stop - RELEASE) * 1e6:.2f} us of the pd edge")
    t_done = time[done.argmax()] - RELEASE
    code = sum((1 << bit) for bit in range(5) if data[f"v(code{bit})"].real[-1] > vddd / 2)
    return code, t_done


def input_lines(positive, negative):
    """The preceding stage on pin vcm, each side through 100 ohm, with the given source values."""
    return [
        "einp inp_source 0 vcm 0 1",
        f"vinp inp_drive inp_source {positive}",
        "rinp inp_drive inp 100",
        "einn inn_source 0 vcm 0 1",
        f"vinn inn_drive inn_source {negative}",
        "rinn inn_drive inn 100",
    ]


def static_lines(code):
    """The whole circuit in run at a fixed code, logic levels held."""
    return [f".param code={code}", f'.include "{ROOT / "benches/static_common.inc"}"']
