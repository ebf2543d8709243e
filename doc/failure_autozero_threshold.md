# Comparator auto-zero stored the threshold

## Cause

In the first comparator, the reference pair stayed on refp and refn during auto-zero. The stored value on the output-series capacitors was then the preamplifier's response to V_TH plus its offset, so after auto-zero the latch compared the ramp against zero instead of against V_TH. At typical, every one of the six trials gave the wrong decision.

## Fix

A pair of transmission gates now puts both bases of the reference pair on refn while az is high and returns the first base to refp when az falls. The string sees only the base current of one HBT during the switch, and the differential input of the reference pair is exactly zero while the offset is stored.
