# Load reference loop of the exponential tail DAC

The load reference holds the drain of a load unit near VCM with a pMOS cascode and closes the loop through a pMOS follower to the load gate. Three faults were found in it and fixed.

- Body effect. With their wells on VDDA, the follower shifted by 1.66 V and the cascode by about 1.4 V. The loop node fell to 0.25 V at high codes, the reference sink left saturation and the loads carried 0.82 of their nominal share (dac_law testbench at typical). Both devices now sit in wells of their own, and the load ratio stays within 0.89 to 1.09 over the three corners and four crossings of dac_law.
- Kick into the converter. The cascode gate was first taken from the converter's common base vb. The load loop moves its drain by about 100 mV on a code step, and the coupling held vb outside a quarter LSB for 29 ns (dac_step at typical), where its own time constant is under 2 ns. The cascode gate now has a quiet diode of its own (vcb, 1 uA), and vb settles in 14 ns.
- Ringing. vlref undershot by 17 mV on a move of eight codes and settled in 40 to 63 ns, depending on the loop capacitor (dac_step at typical). A 25 um rppd in series with the loop capacitor adds a zero near the crossover, and vlref settles in 18 ns.
