# Second-cut tail DAC does not start from power-down

The second tail_dac (current-mirror OTA drivers with adaptive tails, a 1 pF decoupled pMOS reference and a common-gate load reference) settled a full-scale step on vtail in 24 to 41 ns in its own testbench, which starts with the DAC already enabled. In the whole circuit the DAC is enabled from power-down at the start of every wake-up, and there its lines stayed off: vtail sat at 0.1 V and vload at VDDA for about 1.3 us after filter_en rose (calibration testbench at typical, with its decoupling capacitors cut to a tenth as a trial). Every trial then saw a dead replica, the comparator never tripped and the code ran to 31 (fc 25.4 MHz at typical, 30.1 MHz at fast_hot).

The adaptive-tail drivers have a zero-current state that nothing pulls them out of, and the reference nodes charge from 2 to 5 uA. We went back to the first-cut DAC, whose drivers start within the bias wait but settle a full-scale step in about 100 ns. The settling row of the design review (R8) stays open, and the next DAC needs a start-up path and a testbench that enables it from power-down.

## Exponential DAC from power-down

Since the DAC's en is tied to the bias enable, it starts together with the PTAT bias on every wake-up from power-down, and the first SAR trial begins about 520 ns after pd falls (40 ns of synchroniser and 480 ns of bias wait). The dac_step testbench enables a second DAC and its own ptat_bias from power-down at the same instant, with 16 pF on vtail and 10 pF on vload, and reports the time until both lines are within a quarter LSB of their final value. The exponential DAC needed 500 to 820 ns.

A scratch run at typical showed where the time went:

- The PTAT current arrives about 75 ns after en (90 ns at slow_cold).
- vpb, which carries the gates of every trim source (about 3 pF), came off VDDA on the 20 uA of its diode and took another 150 to 300 ns. The converter and the vtail driver tail wait for it.
- vtail then slewed on the 60 uA driver tail into 16 pF and settled on the follower's own time constant of about 30 ns.

We made two changes:

- While sns is low, an 80 uA copy of itail pulls vpb down beside the 20 uA diode. sns is a pMOS copy from vpb (1 uA at the final vpb) against a 0.5 uA sink, clamped low in power-down. It rises when vpb comes near its final value, and the 80 uA path opens. The 0.5 uA of the sense leg is taken off the load reference follower bias (9.5 uA instead of 10 uA), so the run current does not grow.
- The cal boost of the drivers (see the note on DAC settling) runs from a 10 uA copy of itail, so it is there as soon as the PTAT current is, and it raises the current that charges vtail from 60 uA to 150 uA at typical.

The start path of the first cut stays. The DAC's only input is the itail current of ptat_bias, whose own start-up leg removes the zero-current state, and the followers have fixed tails from vpb and ndi, with no adaptive tail that could rest at zero.

| Corner | Start from en (ns) | vtail (ns) | vload (ns) | Before (ns) |
|---|---|---|---|---|
| typical | 307 | 303 | 307 | 630 |
| slow_cold | 394 | 394 | 378 | 817 |
| fast_hot | 237 | 237 | 234 | 502 |

Runs: `signoff sim benches/blocks.toml dac_step --corner CORNER -j 1 --out build/signoff/step_CORNER`, schematic, figures `dac_start_ns`, `start_hu_ns` and `start_hv_ns`.

Note that cal is high from the start in this testbench. In the whole circuit cal rises 240 ns after en (FILTER_WAIT of sar_ctrl), so the boost helps only from then on. A scratch copy of the start-up section with cal rising 240 ns after en settled in 405 ns at typical and 488 ns at slow_cold, which is within the 520 ns to the first trial but above 400 ns at both corners. The wakeup and stress testbenches, where the slow DAC start had raised vce_max, were not rerun.

The new devices add leakage in power-down. At fast_hot the DAC draws 0.105 uA with en low, against 0.086 uA for the previous netlist (`signoff sim benches/blocks.toml dac_law --corner fast_hot -j 1 --out build/signoff/law_fh`, `tail_dac_off_ua`, the previous figure from the same testbench run by hand). Note that dac_law leaves cal high in its power-down point. A scratch run with sns clamped to VDDA instead of vssa left the figure unchanged, so the extra 19 nA does not come from the start sink and was not traced further.
