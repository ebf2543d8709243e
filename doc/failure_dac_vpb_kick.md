# DAC switch charge on vpb

With the drivers made faster, a full-scale code step showed vtref overshooting by about 50 mV and returning over some 200 ns, far slower than the drivers. The off DAC sources had their drains floating up to VDDA, and every code change swung those drains by about 2.3 V. The charge coupled through the gate-drain capacitance of the 4 um long sources into vpb, which is held only by a 5 uA diode, so the whole array current moved by up to 25 %.

Every switched source now has a second pMOS switch that steers its current to vssa when the bit is off, so its drain moves by only a few hundred millivolts, and vpb carries about 1 pF to VDDA. The array current was cut to a quarter of the first cut (half units of I_U/64 into a quarter-size tail reference), which keeps the steered current near 7 uA at code 9. vtref now settles within about 10 ns of the edge at typical and within about 30 ns at slow_cold.
