# Degeneration trade of doublet_gm

Each of the ten unit HBTs of doublet_gm has its own rppd emitter resistor R_E, and the degeneration is k = (I_EE/10) R_E / VT. The landed cell has R_E of w=2u l=14.5u (1908.8 ohm at typical) at I_EE = 194 uA, which we call k = 1.46. Degeneration lowers the cell's Gm spread under the kit's HBT mismatch, but it also changes the doublet's linearity against a single pair. We measured both at five values of k and give the numbers here without choosing k. All figures are on the schematic.

## Method

- The study testbench `benches/gm_trade.sp` holds its own copies of the cell, `trade_doublet` and `trade_pair`. They are cells/doublet_gm.sp with R_E as a parameter, and the pair has the same ten units (5 + 5), the same resistors and one tail node. cells/doublet_gm.sp is not changed.
- R_E is scaled from the landed value, R_E = 1908.8 ohm x k / 1.46, with rppd w=2u taken as 35.0 ohm of heads plus 129.22 ohm/um. At k = 0 the resistors stay in place, shorted by 1 ohm.
- The tail current is programmed to 194 uA at 27 C (PTAT) as in `benches/gm_cell.sp`. The column "drop/VT" is the mean emitter resistor drop at balance divided by VT, as simulated.
- Gm is taken by .ac at 1 kHz with the outputs held at VCM and ideal inputs.
- The 1 % range is the smaller of the two input voltages where the incremental Gm of a DC sweep (50 uV steps, interpolated) first falls to 0.99 of its value at balance.
- HD3 is the static third harmonic of the differential output current for 30 mV peak differential input, from 32 operating points over one period and a DFT. With 64 points and reltol=1e-7 the results at k = 0 and 1.46 agreed to within 0.001 dB.
- The pair at the same Gm has its tail current found by a secant search so that its Gm equals the doublet's at 194 uA.
- For 480 uS the tail current was searched in two ways. With k held, R_E follows 1/I_EE. With R_E held, R_E keeps the value of its row, so k rises with the current.
- Noise is the input-referred density at 1 MHz from .noise, with the loads, tails and CMFB of the cell. The input source is ideal, so base current noise is not included.
- In every testbench the bias diodes of the testbench have mm_ok=0. The tail DAC feeds all five cells in the filter, so its own mismatch moves every Gm together and cancels in the corner.

## Mismatch of the landed cell

The testbench `benches/gm_mismatch.sp` biases one doublet_gm as gm_cell.sp does and prints its Gm at balance. `benches/gm_mismatch_hbt.sp` does the same with a copy of the cell in which every device but the HBTs has mm_ok=0. A device with mm_ok=0 draws no random number, so each is followed by a keeper of the same kind and size, tied to vssa, that takes its draws. We checked that all twelve HBTs (ten units and the two clamps) get exactly the same area factors in both testbenches at each of the ten seeds.

| mismatch in | Gm mean (uS) | Gm sigma (uS) | sigma/mean | offset sigma (mV) |
|---|---|---|---|---|
| every device | 481.9 | 4.01 | 0.83 % | 2.03 |
| HBTs only | 481.1 | 4.10 | 0.85 % | 1.95 |

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| every device (uS) | 476.34 | 483.19 | 486.42 | 484.15 | 486.99 | 475.71 | 482.92 | 481.97 | 477.58 | 483.47 |
| HBTs only (uS) | 478.32 | 479.35 | 484.47 | 485.47 | 486.34 | 474.14 | 484.39 | 479.65 | 476.58 | 481.90 |

The HBTs carry the whole spread. The other devices move single samples by up to 4 uS, but do not widen the spread over ten samples. Since the corner follows G2 G3 / (G4 G5), its sigma is about twice the cell's, about 1.7 % here.

## Gm and spread against k

Typical corner, I_EE = 194 uA. The spread is over the ten fixed-seed samples. At k = 1.46 the study copy gives the same ten samples as gm_mismatch.sp (481.9 uS mean, 4.005 uS sigma).

| k | drop/VT | Gm doublet (uS) | Gm pair (uS) | doublet/pair | doublet sigma/mean | pair sigma/mean |
|---|---|---|---|---|---|---|
| 0 | 0.001 | 1134.8 | 1770.6 | 0.641 | 4.29 % | 0.59 % |
| 0.6 | 0.585 | 729.4 | 1137.2 | 0.641 | 1.82 % | 0.37 % |
| 1.0 | 0.974 | 589.1 | 918.0 | 0.642 | 1.21 % | 0.30 % |
| 1.46 | 1.421 | 482.5 | 751.4 | 0.642 | 0.83 % | 0.25 % |
| 2.0 | 1.944 | 398.1 | 619.4 | 0.643 | 0.59 % | 0.21 % |

The doublet keeps 0.64 of the pair's Gm at every k. At k = 0 the ten samples give 4.3 %, close to the ideal-exponential estimate of 4.8 %.

## Linearity against k

Typical corner. The doublet and the first pair run at 194 uA. The last two columns are the pair at the doublet's Gm and its tail current.

| k | 1 % range doublet (mV) | 1 % range pair (mV) | HD3 doublet (dBc) | HD3 pair, 194 uA (dBc) | HD3 pair, same Gm (dBc) | pair tail, same Gm (uA) |
|---|---|---|---|---|---|---|
| 0 | 24.5 | 5.56 | -56.8 | -32.8 | -32.6 | 122.3 |
| 0.6 | 12.7 | 10.7 | -46.8 | -43.6 | -38.7 | 101.5 |
| 1.0 | 14.9 | 14.8 | -49.5 | -49.1 | -41.4 | 91.1 |
| 1.46 | 18.4 | 19.9 | -53.0 | -54.3 | -43.7 | 81.6 |
| 2.0 | 23.0 | 26.4 | -56.9 | -59.3 | -45.7 | 72.7 |

Slow_cold corner (ss, 3.0 V, -40 C, wcs), same programmed tail currents, which give 150.7 uA at -40 C.

| k | drop/VT | 1 % range doublet (mV) | 1 % range pair (mV) | HD3 doublet (dBc) | HD3 pair, 194 uA (dBc) | HD3 pair, same Gm (dBc) |
|---|---|---|---|---|---|---|
| 0 | 0.001 | 18.2 | 4.31 | -47.2 | -28.7 | -28.5 |
| 0.6 | 0.619 | 9.90 | 8.61 | -42.7 | -39.7 | -34.5 |
| 1.0 | 1.031 | 11.9 | 12.0 | -45.6 | -45.4 | -37.2 |
| 1.46 | 1.504 | 14.8 | 16.2 | -49.2 | -50.7 | -39.5 |
| 2.0 | 2.058 | 18.7 | 21.7 | -53.2 | -55.9 | -41.5 |

Mismatch also acts on the doublet's flat range. Over the ten samples at typical the 1 % range of the doublet spans 13.3 to 40.0 mV at k = 0 and 15.1 to 17.9 mV at k = 1.46, and its HD3 spans -85.7 to -49.6 dBc at k = 0 and -53.3 to -52.6 dBc at k = 1.46.

## Current and noise for 480 uS

Typical corner. The noise is the input-referred density at 1 MHz.

| k | I_EE, k held (uA) | noise, k held (nV/sqrt(Hz)) | I_EE, R_E held (uA) | noise, R_E held (nV/sqrt(Hz)) |
|---|---|---|---|---|
| 0 | 79.8 | 5.98 | 79.7 | 5.98 |
| 0.6 | 126.5 | 6.94 | 105.1 | 6.58 |
| 1.0 | 157.4 | 7.35 | 133.1 | 7.04 |
| 1.46 | 193.0 | 7.72 | 191.5 | 7.71 |
| 2.0 | 234.6 | 8.09 | 387.6 | 9.11 |

With k held, 4kT/Gm alone gives 5.87 nV/sqrt(Hz), so the cell's noise factor rises from 1.04 at k = 0 to 1.90 at k = 2.

## What the doublet gains at each k

- At k = 0 the doublet holds 1 % of Gm over 4.4 times the pair's range and is 24 dB lower in HD3 at either current. Its Gm spreads by 4.3 % per cell, and mismatch scatters the flat range itself.
- At k = 0.6 most of the doublet's flat top is gone. It is 2 mV wider and 3 dB lower in HD3 than the pair at the same current, and 8 dB lower than the pair at the same Gm.
- At k = 1.0 the doublet and the pair at the same current are equal within 0.4 dB and 0.2 mV. Against the pair at the same Gm the doublet is 8 dB lower.
- At k = 1.46 and 2.0 the pair at the same current is the more linear one, by 1.3 and 2.5 dB. The doublet stays 9 and 11 dB below the pair at the same Gm, which runs at 42 % and 37 % of the current.
- We read the dip at k = 0.6 as follows. The 4:1 ratio gives a flat sum of the two offset pairs only without degeneration, and R_E widens each pair's curve until the sum is no flatter than one pair.

A pair with a larger R_E at the same current and the same Gm as the doublet was not simulated.

## Runs

Every run is `signoff sim` on `benches/blocks.toml` with `-j 2`, on the schematic.

| testbench | corner | arguments | tables |
|---|---|---|---|
| gm_mismatch | typical | 10 samples (row gm_mismatch_sigma) | mismatch of the landed cell |
| gm_mismatch_hbt | typical | `--samples 10` | mismatch of the landed cell |
| gm_trade | typical | `--at k_deg=0,0.6,1,1.46,2` | Gm, linearity, current and noise |
| gm_trade | typical | `--samples 10 --at k_deg=0,0.6,1,1.46,2` | spread columns, sample spans |
| gm_trade | slow_cold | `--at k_deg=0,0.6,1,1.46,2` | slow_cold linearity |

The row gm_mismatch_sigma is a stretch row held to 0.012 (sigma/mean as a fraction), the 1.2 % per cell of the calibration budget, and it reads 0.0083.
