# Comparator bias shunted to VSSA when off

## Cause

The comparator parked its nMOS mirrors with a switch (xnboff) from the icmp pin to VSSA. The ptat_bias output stays on in run and standby, so whenever the comparator was off its whole PTAT current went through that switch, 20 uA at typical and 30 uA at fast_hot. The old comparator testbench did not show it, because its off instance had no bias source on icmp.

In the same cell, the pMOS sources of the cascode-gate stacks (xpcg1, xpcg2, 4 um by 1 um) left saturation at fast_hot during calibration, with VDS of 0.347 V against VDSAT of 0.405 V. The stack current is PTAT (about 15 uA per stack at 125 C), so the 104 kohm stack resistor lifted the cascode gate to within a few tenths of a volt of VDDA at 3.6 V.

## Fix

- An nMOS series switch (xnsw) now sits between icmp and the reference diode, as in tail_dac and out_buffer. When en is low the ptat_bias output floats up to VDDA and no current flows, and the diode node is pulled to VSSA.
- The stack resistors went from 104 kohm to 88 kohm and the stack pMOS sources (with their diode) from 4 um to 40 um wide. The comparator_probe testbench at fast_hot now gives VDS of 0.433 V against VDSAT of 0.192 V on xpcg1. The drop, and with it the HBT VCE at balance, is 0.16 V lower at typical.

The comparator testbench now feeds its off instance from a PTAT source that stops at VDDA, so a shunt of the bias would show in i_off_ua. It reads 0.00075 uA at typical and 0.0085 uA at fast_hot.
