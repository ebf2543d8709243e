# Comparator VCE at 3.3 V

## Cause

The first cut put the HBT collectors on resistor loads from a follower node, so the collectors moved with the preamplifier output. In the second cut the collectors sit under hv nMOS cascodes, but the first run still gave vce_max_v = 1.50 V at typical. The peak came when az fell. The wide threshold transmission gate (4 um and 8 um) coupled its gate edges onto rbp, which dipped by 0.35 V and pulled the reference pair's emitters down for about 0.3 ns. The lp and ln bias switches also kicked the cascode gate.

## Fix

We went back to 1 um and 2 um transmission gates and put 215 fF on the cascode gate. The peak at typical dropped to 1.29 V. The rbp dip is still about 0.2 V on each az edge, so a small capacitor on rbp is the next step if a corner comes close to 1.5 V.

## Input HBT switched off at fast_hot

Once the tail DAC ran with the bias, the stress testbench at fast_hot and 3.6 V found its peak in the comparator again (1.68 V in xq2 at 5.51 us, extracted doublet_gm, `signoff sim signoff/doublet.toml stress --corner fast_hot`). A SAR trial far from the threshold switches the preamplifier fully, so xq2 carries no current and its emitter sits at tail_in, about 0.6 V under its level at balance. Its collector stays where the cascode holds it, at the cascode gate less one VGS. The cascode gate sat 88 kohm times the stack current above tail_in, which is 1.3 V at fast_hot, where the PTAT current is highest.

The stack resistors went from 88 to 65 kohm (l = 169 um to 125 um). The comparator testbench still decides every trial at both ends of the range, with these figures (`signoff sim benches/blocks.toml comparator --corner CORNER`, schematic):

| corner | vce_max_v | vos_mv | t_decide_ns |
|---|---|---|---|
| slow_cold | 0.743 | 0.381 | 6.99 |
| fast_hot | 1.036 | 0.158 | 6.96 |

The stress testbench at fast_hot then read 1.356 V over the whole circuit.
