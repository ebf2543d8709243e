# fc_mismatch runs

The row fc_mismatch asks that ten fixed-seed mismatch samples at typical all calibrate to 19 to 21 MHz. Every run below is the calibration testbench in a full `signoff run`, on the schematic, with the same seeds.

| run | design | corner frequencies of the ten samples | outside |
|---|---|---|---|
| 1 | first integration, C_R 48.4 um square | 19.4 to 22.8 MHz | above 21 MHz |
| 2 | revised tail DAC, C_R 47.6 um square | 18.89 to 20.91 MHz | one below 19 MHz |
| 3 | reset dummies in the replica, filter started after VCM | 19.32 to 21.16 MHz, mean 20.25 MHz, sigma 0.65 MHz | two above 21 MHz |

The spread is larger than the plan's 2.4 % budget. Run 3 gives a sigma of 3.2 %, and its mean sits 1.2 % above 20 MHz. The corner follows G2 G3 / (G4 G5), so the HBT area mismatch of four cells adds up, and the code's quantization adds about 0.6 % (1 sigma). Runs 2 and 3 were not aimed at the spread. The levers are a mean set back to 20 MHz through C_R, and a larger degeneration k, traded against the enabled current (1.54 mA against 1.7 mA) and the noise (102 uV against 150 uV at fast_hot). The row stays on the pending list until the mismatch work closes it.
