# cm_ref follower VCE during wake-up

The first cm_ref fed the collectors of its vcm follower from a diode-connected hv pMOS on VDDA. In steady state the follower VCE stayed near 0.9 V, but at the en edge the collector node rose to VDDA minus one VSG within a few nanoseconds while vcm was still near 0 V on its 15.5 pF load. The bias_blocks bench read 2.33 V of VCE at typical, above the 1.5 V limit.

The collector is now driven by a wide hv nMOS follower whose gate sits on the reference stack, 0.34 V (at 27 C) above the follower base. The collector then tracks the base as vcm charges, and the largest VCE in cm_ref drops to one VBE. The cost is that the follower runs in soft saturation (VCE of about 0.2 to 0.3 V) because of the nMOS body effect, and the icm pin sits about 0.34 V higher, which leaves less headroom for the ptat_bias output at 3.0 V and 125 C. A better fix is listed as open work in the bias note.

## Follower saturated

The soft saturation was deeper than that note said. The follower ran with VCE of 0.044 V at slow_cold, 0.103 V at typical and 0.168 V at fast_hot, because the body effect of the collector nMOS (source about 1.5 V above the substrate) raised its VGS to about 1.1 V at -40 C. Raising its gate further is not possible, since the ptat_bias mirror that feeds icm has only 0.50 V left at 3.0 V and -40 C.

The collector nMOS now sits in an isolated p-well (n-ring on VDDA, its junction modelled by the kit's dpwdnw diode) with its bulk on its source, and is twice as wide. The cm_ref testbench (cm_ref alone, fed by ptat_bias, 5.5 pF on vcm, +-5 uA steps into the pin) gave, on the schematic, with the kit's isolbox model before its substrate junction was left out (see the note on the extracted operating point):

| corner | follower VCE before | after | VCM after | pin shift for +5 / -5 uA | settling to 1 mV after the step | turn-on to 1 % after en |
|---|---|---|---|---|---|---|
| slow_cold, 3.0 V | 0.044 V | 0.338 V | 1.425 V | +9.7 / -6.9 mV | 65 ns | 54 ns |
| typical, 3.3 V | 0.103 V | 0.438 V | 1.538 V | +8.4 / -6.6 mV | 55 ns | 73 ns |
| fast_hot, 3.6 V | 0.168 V | 0.565 V | 1.707 V | +7.2 / -6.2 mV | 48 ns | 70 ns |

VCM moved by 4 mV at slow_cold, as the follower left saturation. The highest VCE of any HBT in the block is 0.79 V (the sink at fast_hot). The turn-on stays well inside the twelve cycles (240 ns) after which the filter starts.
