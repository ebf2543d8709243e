# VDDD monitor release after power-down

At ss, VDDA 3.6 V, VDDD 1.08 V and -40 C, supply_ok rose 0.45 us after pd fell, a fifth of the wake-up limit. The logic supply switch closes within a few nanoseconds, so the delay was the monitor's own. Its sense transistor (w 0.15 um, l 6 um) had a DC trip of 1.02 V there, only 60 mV under VDDD, so it pulled the 30 fF sense node down from VDDA with almost no overdrive.

The trip of a single hv nMOS moves by about 0.29 V between ss at -40 C and ff at 125 C, and the shifters testbench requires the monitor to hold the shifters safe until VDDD reaches 0.7 V on a VDDA-first ramp. A faster release needs a lower trip at ss, which lowers the trip at ff by about as much. The shifters testbench now also switches VDDD on in 2 ns with VDDA up and times the release. Runs of `signoff sim benches/blocks.toml shifters --corner CORNER`, schematic:

| sense transistor | release, ss, -40 C, 3.6 V | DC trip there | DC trip, ff, 125 C, 3.0 V | VDDA-first ramp |
|---|---|---|---|---|
| l = 6 um (before) | 445 ns | 1.02 V | 0.726 V | passes |
| l = 5 um (now) | 344 ns | 1.00 V | 0.701 V | passes |
| l = 4 um | 254 ns | 0.97 V | 0.674 V | fails at ff, 125 C, 3.0 V |
| l = 2 um | 98 ns (slow_cold, 3.0 V) | 0.89 V | 0.62 V (3.6 V) | fails at fast_hot |
| l = 6 um, sense capacitor halved | 372 ns | 1.01 V | none | vok rises with VDDA at fast_hot |

We took l = 5 um. The margin to the 0.7 V rule at ff, 125 C and 3.0 V is only 1 mV, so this is the limit of the scheme. A trip that does not move with temperature and process (a VBE-referenced comparator, for example) would release in tens of nanoseconds, and is listed as open work.

## VBE-referenced trip, not taken

We designed a monitor whose trip does not follow the MOS threshold: a delta-VBE core fed from VDDA (0.25 uA unit, enabled once VDDD passes the hold path), a reference of about 0.83 V made as a scaled sum of a VBE and a PTAT drop across rppd, and a pMOS comparator with a built-in lean of about 40 mV and 25 mV of hysteresis. It passed the shifters testbench at all nine corners, with the DC trip at 0.877 to 0.918 V, a release of 34 to 64 ns (63.6 ns at ss_cold_high_supply against 344 ns) and 1.8 to 3.9 uA of run current (`signoff sim benches/blocks.toml shifters --corner CORNER`, schematic, in a separate working copy).

With it, the whole circuit found no power-down operating point at fast_hot (`signoff sim signoff/doublet.toml supply_off --corner fast_hot`): gmin and source stepping failed and the transient stopped on a filter HBT. The core's ten HBTs sit with every terminal near vssa in power-down, the case described in the note on the power-down operating point. A variant without the clamps on the core's nodes gave 0.688 uA in supply_off, but then the shifters testbench stopped with a time step too small at two corners during the start-up kick. Every whole-circuit testbench starts in power-down, so the cell stays as above and the release stays on the pending list.
