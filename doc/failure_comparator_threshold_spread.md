# Comparator threshold not held by the auto-zero

## Cause

Mismatch confined to the comparator spread the calibrated code from 7 to 13. The comparator_mismatch testbench (the real trial sequence, G5 modelled as a current into C_R, bisection on the ramp end) measured the threshold error over ten fixed-seed samples at typical. We got a sigma of 5.64 mV with a mean of 3.64 mV, from -7.5 to 13.7 mV.

The comparator_probe testbench, run on the same seeds, splits each sample into what reaches the latch input when the ramp ends exactly at V_TH (referred to the input by the measured gain) and the rest:

- The preamplifier residue had a sigma of 1.82 mV. The auto-zero stored the offset with both pairs at zero differential input, but at the decision both pairs carry 200 mV. There their transconductances differ through the emitter resistors, the tails and the HBT areas, and that difference was never stored.
- The rest had a sigma of 4.34 mV. The gain from the input to the latch was only 4.5 to 4.8, so the StrongARM's own offset of about 20 mV came through almost whole.
- Most of the 3.6 mV mean was lag. The latch was clocked on the strobe pin edge while the preamplifier still trailed the 2.5 mV/ns ramp.

## Fix

- During auto-zero an input switch puts the signal pair on refp and refn, like the reference pair. The stored value then holds both pairs at their decision point. The switch breaks before it makes, and only after the shorting switch has opened.
- A third resistively loaded nMOS stage is placed ahead of the series capacitors, the first-stage loads went from 12 to 16 kohm and the third-stage loads are 30 kohm. The gain to the latch is now 20 to 25.
- The StrongARM devices have four times the first cut's area.
- Two slow inverters delay the latch clock by about 6 ns, so the preamplifier has settled on the held ramp.
- The latch inputs are biased from the third stage's common source through nMOS switches. In the first version with these changes they were biased from vcas through pMOS switches. At fast_hot they then rose above VDDA while the preamplifier swung at the start of the ramp, and the switches' drain junctions drained the capacitors. That version gave -4.80 mV at fast_hot without mismatch, and the comparator testbench made three wrong decisions there.

## Results

| run | sigma (mV) | mean (mV) |
|---|---|---|
| first cut, 10 samples at typical | 5.64 | 3.64 |
| switch to refp and refn, third stage, larger latch, 10 samples at typical | 1.00 | 0.24 |
| higher first- and third-stage gain, 10 samples at typical | 0.81 | 0.28 |
| final cell, 10 samples at typical | 0.42 | 0.50 |
| final cell, slow_cold, one run without mismatch | | 0.55 |
| final cell, fast_hot, one run without mismatch | | 0.33 |

In the final cell the probe gives a preamplifier residue with a sigma of 0.03 mV and a mean of 0.54 mV, so the auto-zero now holds the preamplifier and the mean is left over from lag and the input switch. The spread comes from the latch side (sigma 0.41 mV), and seed 4 is the largest at -0.61 mV. In the versions biased from vcas that seed gave -1.5 to -2 mV, and the bias change alone brought it to -0.61 mV, so most of its error came from the same junctions.

At 0.42 mV the comparator's share of the corner spread is about 0.2 %, with a mean shift of about 0.25 %.
