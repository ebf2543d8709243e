# Common mode of the filter at ss, wcs, 125 C and 3.0 V

At ss MOS with wcs passives, 125 C and VDDA 3.0 V the calibration ran to code 31 and the corner ended at 17.3 MHz (`signoff sim benches/blocks.toml calibration --corner ss_hot_low_supply_wcs`, schematic). The cm_static testbench holds the whole circuit in run at codes 16, 28 and 31 and reads the operating point (`signoff sim benches/blocks.toml cm_static --corner ss_hot_low_supply_wcs --schematic`).

| Figure | Code 16 before | Code 28 before | Code 31 before | Code 16 now | Code 28 now | Code 31 now |
|---|---|---|---|---|---|---|
| node 1 CM minus VCM (mV) | -74.6 | -227.2 | -594.9 | -35.8 | -75.7 | -95.1 |
| node 2 CM minus VCM (mV) | -77.5 | -179.2 | 107.3 | -41.2 | -73.0 | -82.5 |
| CMFB tail over a tail unit | 0.874 | 0.831 | 0.816 | 0.986 | 0.985 | 0.983 |
| load unit over half a tail unit | 0.980 | 0.935 | 0.904 | 0.984 | 0.971 | 0.965 |
| load VSD above VDSAT (V) | 0.671 | 0.346 | 0.286 | 0.652 | 0.292 | 0.183 |
| CMFB mirror VSD above VDSAT (V) | 0.650 | 0.248 | 0.111 | 0.636 | 0.246 | 0.124 |
| G3 tail VDS above VDSAT (V) | 0.471 | 0.098 | -0.211 | 0.505 | 0.223 | 0.131 |

"Before" is the cell and tail DAC of the previous commit, run with the same testbench.

## Cause

The CMFB must make up whatever the fed-forward loads leave short of the tails. At code 28 the loads carried 6.5 % less than their share, and the CMFB pair's own tail carried 17 % less than a tail unit. Two faults lay behind this.

- The CMFB tail (xmct) was switched in its source. At ss and 125 C the switch drop took 13 to 18 % of its current, so the CMFB had less authority than the tails it balances.
- The load reference's sink sat under an nMOS cascode whose drain is the loop node nx. nx is one follower VSG under vlref, and vlref falls as the load units need more VSG. At code 31 nx sat at 0.45 V, the cascode was in triode and the sink had 0.4 V of VDS. The sink then carried 7.5 % less than a quarter of the vtref diode, and the load units 10 % less than their share.

A copy of the load drain switch in the load reference, an eighth of its width, was tried first. It moved vlref by 1 mV at code 16, because the load units' VSD is not what limits the copy at this crossing. It was taken out again.

## Fix

- The CMFB tail is switched in its drain like the other tails, so its gate and source see vtail and vssa as the tail units do. The layout swaps the two devices' nets and passes DRC and LVS.
- The load reference follower (xmlfol) is ten times wider, which lowers its VSG and lifts nx by about 0.35 V. A wider sink cascode (16 and 48 um) was also tried. It held the sink better, but its gate loads vcg, the converter's cascode gate, and vload then took 37 to 45 ns to settle an eight-code move at typical, so the cascode stays at 6 um.
- The wider follower slowed vload as well (30.6 to 40.0 ns at typical). The loop capacitor went from 12 by 12 to 8 by 8 um, and vload now settles an eight-code move in 27 to 33 ns at typical, 31 to 35 ns at slow_cold, 29 to 32 ns at fast_hot and 33 to 36 ns at ff, -40 C, 3.6 V (`signoff sim benches/blocks.toml dac_step`, schematic). vtail settles in 17 to 22 ns there.

The calibration at slow_cold and fast_hot finds the codes of the previous commit again (26 with 19.95 MHz, 8 with 20.28 MHz, and 9 with 20.63 MHz at fast_hot and 3.0 V, extracted cell, `signoff sim signoff/doublet.toml calibration --corner CORNER --samples 0`).

## What is still open

With the fix the calibration at this crossing still runs to code 31, and the corner there is 21.07 MHz. The filter works at that code, but the replica reads its Gm too low. A wake-up at the crossing with the ramp saved (schematic, with the 48 um sink cascode of the trials above, which has the same common mode within 60 mV) shows the held ramp at 122.6 mV against a threshold of 129.5 mV at code 31. The ramp grows by only 0.7 % a code at the top of the law, where the emitter resistors set most of Gm. At typical the ramp crosses the threshold between codes 15 and 16 as designed. So the replica and the filter disagree by about 10 % at this crossing and agree within 1.5 % at slow_cold, which differs from it only in temperature.

Part of this is the chopper swap. The ramp loses about 20 % of its first half at the swap at typical and about 26 % at the crossing, because the caps and junctions that the swap moves grow at 125 C. A chopper sequence that moves no capacitance at the swap would remove that share. A straight, crossed, straight sequence would not, because it counts the loss twice. Centring the trim law alone cannot help either, because the top codes add little Gm there.
