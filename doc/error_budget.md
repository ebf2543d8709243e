# Calibration error budget over mismatch

The corner after calibration follows G2 G3 / (G4 G5), so each of the four cells adds its own Gm error, and the replica's threshold, its reference string and the code's quantization add theirs. We list each source's sigma on the corner at typical, from runs with the mismatch confined to that source, and compare their sum with the spread of the whole circuit over the ten fixed-seed samples of the fc_mismatch row.

| source | run | sigma of the source | sigma on the corner |
|---|---|---|---|
| Gm of the four filter cells and the replica's G5 | gm_mismatch block testbench, ten samples of one doublet_gm at 202 uA, schematic | 0.74 % per cell | 1.48 % (four independent cells) |
| comparator threshold after auto-zero | comparator_mismatch block testbench, ten samples, schematic | 0.42 mV at V_TH = 200 mV | 0.21 % |
| quantization of the code | step of 2.4 % per code at typical (trim_step and dac_law testbenches), uniform over one step | 2.4 %/sqrt(12) | 0.69 % |
| replica string, C_R and switches | first circuit, calibration testbench with every other device at mm_ok=0 | | 0.9 % (includes quantization, not rerun) |
| ptat_bias, tail_dac and cm_ref | first circuit, same method | | 0.5 % (not rerun) |
| sum in quadrature | | | 1.9 % |

The tail DAC's own mismatch moves every cell and the replica together, so it shifts the code and not the corner. Over ten samples of the dac_law testbench, with the PTAT bias drawing too, the code for a given I_EE spreads by 1.03 codes sigma at typical (see the tail DAC law note).

The whole circuit over the ten samples gave a sigma of 1.0 % on the schematic (attempt 2 in the fc_mismatch runs note) and 1.6 % on the extracted cell (attempt 3). Both are below the 1.9 % sum, which counts the quantization twice (it is part of the replica figure of the first circuit) and uses the first circuit's figures for the string and the bias blocks. The cells' Gm remains the largest source. A lower sigma needs more degeneration, which costs trim range and current (see the degeneration trade note).
