# Integrating nodes overshot VCM when the filter started with the bias

## Cause

On a wake-up from power-down the controller raised bias_en and filter_en within a cycle of each other, because the reset release waits for the VDDD monitor and en is usually high by then. The integrating nodes, held at VCM by the off-state switches, started from VSSA because VCM itself was still at zero. The fed-forward loads lifted node 2 to 1.77 V while node 1 was still near 0.6 V, so the HBTs of G3 saw 1.72 V at slow_cold and 3.6 V (stress testbench).

## Fix

The controller raises filter_en and cal_en twelve cycles (240 ns) after it sees en, and starts the trials after 24 cycles as before. VCM has settled by then (about 80 ns with 5 pF on pin vcm at fast_hot), so the nodes start from VCM. The highest VCE at slow_cold dropped to 1.37 V in the same testbench, and the logic testbench checks the twelve cycles and that the filter and replica are on before the first trial.
