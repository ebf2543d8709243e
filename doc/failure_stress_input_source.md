# Stress testbench drove inn to minus VCM

## Cause

The stress testbench made its inputs with voltage-controlled sources written as `einp inp_source 0 vcm diff 1` and `einn inn_source 0 vcm diff -1`. The control pair of such a source is a difference, so inp sat at VCM less the half input and inn at minus VCM plus the half input, about -1.5 V. The filter ran in hard overload through every mode, and the first full sign-off run read vce_max_v of 1.58 to 1.75 V from it (node 1 of the biquad sat 0.24 to 0.45 V apart with a 30 mV input).

## Fix

The inputs are behavioural sources, `v(vcm) + v(diff)` and `v(vcm) - v(diff)`, the same construction the other whole-circuit testbenches use with a fixed offset. The VCE figures of the earlier runs, and the conclusions drawn from them about the filter cells during calibration, are withdrawn.
