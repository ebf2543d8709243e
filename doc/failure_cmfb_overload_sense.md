# CMFB sense under overload

## Cause

The first doublet_gm sensed the output common mode with MOS gates on senp and senn, first as two half-width devices on one tail and then as two pairs against vcm. Under a 0.3 V input overload the outputs sit about 0.8 V apart, far beyond the linear range of either sense stage. With the shared tail the CMFB regulated the higher output, the common mode fell by 263 mV at typical, and the conducting HBTs saturated (VCE 0.05 V). With two pairs the CMFB lost its gain, the common mode rose by 264 mV at slow_cold, and VCE reached 1.65 V.

## Fix

The common mode is now taken from two rppd resistors (312 kohm each) with cap_cmim bypass capacitors, so the sense is linear over the whole clamped swing, and one pair compares the midpoint with vcm. The resistors set Gm/go to about 280, which keeps the filter's DC gain within 0.1 dB. The overload shift is now 9 mV at typical and 29 mV at slow_cold.
