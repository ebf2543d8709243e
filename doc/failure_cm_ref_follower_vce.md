# cm_ref follower VCE during wake-up

The first cm_ref fed the collectors of its vcm follower from a diode-connected hv pMOS on VDDA. In steady state the follower VCE stayed near 0.9 V, but at the en edge the collector node rose to VDDA minus one VSG within a few nanoseconds while vcm was still near 0 V on its 15.5 pF load. The bias_blocks bench read 2.33 V of VCE at typical, above the 1.5 V limit.

The collector is now driven by a wide hv nMOS follower whose gate sits on the reference stack, 0.34 V (at 27 C) above the follower base. The collector then tracks the base as vcm charges, and the largest VCE in cm_ref drops to one VBE. The cost is that the follower runs in soft saturation (VCE of about 0.2 to 0.3 V) because of the nMOS body effect, and the icm pin sits about 0.34 V higher, which leaves less headroom for the ptat_bias output at 3.0 V and 125 C. A better fix is listed as open work in the bias note.
