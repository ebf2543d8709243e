# Comparator VCE at 3.3 V

## Cause

The first cut put the HBT collectors on resistor loads from a follower node, so the collectors moved with the preamplifier output. In the second cut the collectors sit under hv nMOS cascodes, but the first run still gave vce_max_v = 1.50 V at typical. The peak came when az fell. The wide threshold transmission gate (4 um and 8 um) coupled its gate edges onto rbp, which dipped by 0.35 V and pulled the reference pair's emitters down for about 0.3 ns. The lp and ln bias switches also kicked the cascode gate.

## Fix

We went back to 1 um and 2 um transmission gates and put 215 fF on the cascode gate. The peak at typical dropped to 1.29 V. The rbp dip is still about 0.2 V on each az edge, so a small capacitor on rbp is the next step if a corner comes close to 1.5 V.
