# Comparator decides wrongly within 10 mV of V_TH

## Cause

The first cut decided only the +/-100 mV trials correctly. Three faults added up to about 10 mV input-referred:

- The SR latch loaded the two StrongARM outputs with NAND inputs whose capacitance depends on the held state. The output that kept the previous decision was favoured, so the latch had about 30 mV of hysteresis at its input, which the preamplifier gain of 4 could not cover.
- The threshold switch moved the reference base from refn to refp on the same edge that opened the auto-zero switches. The preamplifier output started to swing while the switches were still closing, and about 40 mV was stored on the series capacitors.
- The input pair's tail also carried the collector-node bias, so the two pairs ran at different currents and their gains differed by a few percent at V_TH.

## Fix

- Equal inverters now buffer the StrongARM outputs, and a NOR latch behind them holds out.
- A chain of five inverters orders the release: bias switches first, then the shorting switch, then the threshold switch.
- Each pair has its own tail with its own cascode-bias stack, and the refn base sees an always-on dummy of the threshold transmission gate.

With these changes the typical run gives the correct decision in all 18 trials, at V_TH of 150, 200 and 250 mV.

## Remaining error

The decision point still sits 1.4 to 1.7 mV above V_TH (vos_mv at typical and slow_cold), and at slow_cold with V_TH = 250 mV the +2 mV trial is decided low. The error is mostly lag. The ramp rises at V_TH/80 ns, up to 3.1 mV/ns, and the two gain stages and the series capacitors trail it by roughly 0.5 ns when the strobe rises. The next step is to delay the StrongARM clock inside the cell by about 1 ns, or to widen the preamplifier bandwidth, and then to check the effect against a ramp that keeps rising after the strobe edge as it does in the replica.
