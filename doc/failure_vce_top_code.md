# VCE above 1.5 V at code 31 in overload

## Cause

At the top trim code (I_EE = 2.22 x 194 uA), slow_cold, VDDA = 3.6 V, a 0.3 V differential overload and the input common mode at VCM - 0.1 V, the off HBT of pair B reaches VCE = 1.55 V. The single on unit of that pair carries the whole half tail (about 120 uA), so its R_E drops about 0.25 V and pulls the common emitter down. The output clamp adds one VBE of swing (0.87 V differential), and the common mode rises by 61 mV because the fed-forward loads deliver more than 7/8 of I_EE at large VSD and the CMFB must absorb the difference.

The run was made on a copy of the gm_cell deck with both bias currents scaled by 2.22. At nominal I_EE the same case gives 1.41 V.

## Status

Not fixed. Tried on the same copy:

| change | vce_max_v |
|---|---|
| as drawn (CMFB pair 20u/1u, clamp Nx=1) | 1.550 |
| clamp Nx=8 | 1.526 |
| clamp on the base-collector junction | 1.549 |
| CMFB pair 40u/1u | 1.534 |
| CMFB pair 80u/1u | 1.523 |

Candidates are a lower clamp voltage than one VBE, a cascode on the fed-forward loads so that their current does not follow VSD, or a trim range that stops short of 2.22 at cold. Each one needs the CMFB phase margin to be run again.
