# VDDD monitor release after power-down

At ss, VDDA 3.6 V, VDDD 1.08 V and -40 C, supply_ok rose 0.45 us after pd fell, a fifth of the wake-up limit. The logic supply switch closes within a few nanoseconds, so the delay was the monitor's own. Its sense transistor (w 0.15 um, l 6 um) had a DC trip of 1.02 V there, only 60 mV under VDDD, so it pulled the sense node down from VDDA with almost no overdrive.

We shortened the sense transistor to l = 4 um. The shifters testbench now switches VDDD on in 2 ns with VDDA up and times the release:

| corner, VDDA 3.6 V | DC trip of VDDD | release after the VDDD step |
|---|---|---|
| slow_cold, l = 6 um (before) | 1.02 V | 445 ns |
| slow_cold, l = 4 um | 0.97 V | 254 ns |
| fast_hot, l = 4 um | 0.70 V | 48 ns |

A shorter device (l = 2 um) released in 98 ns at slow_cold but tripped at 0.62 V at fast_hot, where the testbench requires the shifters to stay in their safe state up to 0.7 V of VDDD. A single hv nMOS threshold spreads by about 0.27 V over the corners, so 254 ns is what this sense scheme gives. The figures come from `signoff sim benches/blocks.toml shifters --corner CORNER --at vdd=3.6`, on the schematic.
