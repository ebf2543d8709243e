# VDDD monitor tripped late on a slow VDDD ramp

## Cause

The monitor's threshold was first set from a DC sweep (0.85 V at typical, 0.92 V at slow_cold). On the bench's 10 us VDDD ramp the sense node must swing from VDDA down to the Schmitt trigger's threshold with only tens of nA of net current, so vok rose when VDDD had reached 0.96 V at typical and 1.03 V at slow_cold. The slow_cold case misses the rule that vok must be high once VDDD is above 1.0 V.

## Fix

- The Schmitt trigger got strong pMOS and weak nMOS, so its thresholds sit high and a falling sense node trips after a shorter swing.
- The sense capacitor was reduced from 30 fF to 20 fF.
- The detector nMOS was shortened from 8 um to 6 um, which lowers the DC trip to 0.81 V (typical), 0.89 V (slow_cold) and 0.67 V (fast_hot).

Note that the DC trip at fast_hot is then below 0.7 V, and only the ramp delay keeps vok low there. The margin on both sides is small, so a trip point that does not move with temperature (for example a VBE-referenced one) is the better long-term fix.
