# Operating point in power-down

Every whole-circuit testbench starts in settled power-down, where most npn13G2 devices have all terminals at vssa. After the self-heating fix (see the HBT self-heating note) three more failures were met, each in the operating point before the transient:

- A comparator SR latch with no defined state when off sat on its metastable point in the operating point, drew 121 uA from VDDA and stopped the transient at 3.9 ns. The latch is now parked by an nMOS on q while the block is off.
- At fast_hot the replica's idle ratio string left the matrix singular in gmin and source stepping.
- At slow_cold the PTAT core's diode (xptat.xq1), clamped to vssa, stopped gmin and source stepping with the default gmin of 1e-12 S.

The last two are numerical, so the fix is in the simulator options of the sign-off configuration: `rshunt=1e10 gmin=1e-14`. We tried 1e12 ohm, which was enough at fast_hot but not at slow_cold in the wake-up testbench, and gmin of 1e-13 and 1e-15, which failed there too. A 10 Gohm shunt adds at most 0.36 nA per node at 3.6 V. It loads no node of the design by more than 0.01 % (the highest node impedance is the integrating node at about 0.6 Mohm), and it is counted in the power-down current, so that figure errs high.
