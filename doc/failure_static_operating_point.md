# Operating point of the static whole-circuit decks

The calibration, hd3, noise and cmfb testbenches wake the circuit and then run a static deck with the logic levels held at the code found. With the divider-referenced VDDD monitor and the matched PTAT core together, the response deck of the calibration testbench found no operating point at typical and at fast_hot. Gmin stepping, source stepping and ngspice's default transient fallback all failed, although the same deck converged with either block in its earlier form. The replica and the comparator are off in that deck, so many of their HBTs sit near zero current.

## First fix, taken out

We added `optran 0 0 0 100n 1u 0` to the static decks. It skips the usual steps and goes straight to a 1 us transient. The decks then ran, but the first AC run of cell_cmfb at typical found no unity-gain crossing, so the transient had left it at another point than the usual steps find.

## Fix

The static decks now use `optran 1 1 1 100n 2u 0` (benches/whole_circuit.py and cmfb_loop.inc): the usual op iteration, gmin stepping and source stepping come first, and a 2 us transient is the last fallback. cell_cmfb then gives the same margin as without any optran line (56.5 degrees at typical, by hand in a scratch copy), and the response deck at typical converges. The design review lists this as W5.
