# Tail DAC settling within two reset cycles

A full-scale code step (0 to 31 with cal rising, and back) must settle both gate lines to a quarter LSB within 40 ns. With the line loads of five cells in the dac_step bench (45 tail gates and 70 load gates behind their series switches, roughly 2 pF on vtail and 5 pF on vload as estimated from the slew rates), the first cut took about 100 ns.

Three causes were found and two were removed:

- The 30 uA five-transistor drivers slewed at their tail current. Both drivers are now current-mirror OTAs with an adaptive tail, which raises the slew current about fourfold during a step and returns to 8 uA at rest.
- The DAC array kicked its own bias. See the note on DAC switch charge on vpb. A second kick of the same kind came from the 49 um driver tail sources, whose drains swing on every step, so those now hang on their own diode vpt.
- vload settles at the small-signal rate of its driver. With 16 uA in each output device the driver has about 0.45 mS into 5 pF, a time constant of about 11 ns, so the last 20 mV take some 35 ns. Reaching 40 ns needs about twice the output current, which the current budget of the IP does not allow.

vtail now meets a quarter LSB at 40 ns at typical and fast_hot and misses it slightly at slow_cold (0.33 LSB, 41 ns). There the last millivolts settle with a time constant of about 7 ns, set by the quiescent Gm of the vtail driver. A wider cascode on its source side and a larger adaptive gain (0.85) were tried in a copy of the slow_cold deck and changed nothing. vload stays 2 to 6 LSB off at 40 ns. An error on vload should only move the common mode of each cell, which its CMFB corrects, but the filter was not run with the logic to confirm what a trial sees.
