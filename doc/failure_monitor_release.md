# VDDD monitor release after power-down

The monitor compares vddd with a fixed fraction of VDDA instead of an nMOS threshold. Two rhigh resistors (xr1 against xr2 and xrh) set vref to 0.254 of VDDA, and a pMOS pair compares vref with vddd. When vddd is the higher, a second stage pulls the sense node down and vok rises. The ratio of two resistors of one type does not move with process or temperature, so what remains of the trip spread is the VDDA range and the comparator's offset. The trip is 0.78 V at VDDA 3.0 V and 0.93 V at 3.6 V, between the 0.7 V that the shifters testbench holds on a VDDA-first ramp and the 1.0 V at which it expects vok high.

In power-down the divider and the comparator bias are both switched off by nMOS with their gates on vddd, so the block draws leakage only. vref then rests at VDDA, which is the safe side of the comparator. The weak pMOS stack and the capacitor to vdda hold the sense node at VDDA as before, so vok stays low on a VDDA ramp with vddd absent.

The release is set by how fast the reference and the bias come up after the supply switch closes, because the comparator itself settles within about 10 ns:

- xc2 couples the falling switch node into vref and steps it from VDDA to about its final value. Through the divider alone vref needed about 100 ns to fall below 1.08 V at ss and -40 C. xc2 is sized against the 40 fF of resistor parasitics on vref. At ff_passives_wcs, where the wcs capacitors make the step largest, it lands vref at 0.80 V, above the 0.78 V trip, so a fast edge to a VDDD below the trip does not release vok (see the edge cases).
- xcb across the bias resistor kicks pbias down on the same edge, and the tail current is there within about 10 ns.
- The input pair's wells are on vdda rather than on tail, to keep the well capacitance off the node that must charge first.

xnh shorts xrh while vok is high, which lowers vref by about 20 mV. The falling trip on a 10 us ramp is 0.72 to 0.88 V (see the edge cases).

## Results

Runs of `signoff sim benches/blocks.toml shifters --corner CORNER -j 1 --out build/signoff/mon2_shifters_CORNER`, schematic. Every corner passed, the VDDA-first and VDDD-first ramps included (`failures = 0`).

| Corner | t_release_ns | vddd_trip_v | vok_a_low_v | i_monitor_ua |
|---|---|---|---|---|
| ss_cold_high_supply | 17.4 | 0.933 | 0.081 | 2.50 |
| typical | 17.2 | 0.858 | 0.068 | 3.20 |
| slow_cold | 17.6 | 0.786 | 0.080 | 1.97 |
| fast_hot | 19.2 | 0.935 | 0.047 | 5.89 |
| ff_hot_low_supply | 22.9 | 0.784 | 0.046 | 4.75 |
| tt_low_supply | 20.7 | 0.783 | 0.066 | 2.85 |
| tt_high_supply | 14.8 | 0.935 | 0.068 | 3.56 |
| ff_passives_wcs | 13.9 | 0.780 | 0.061 | 2.04 |
| ss_passives_bcs | 22.1 | 0.938 | 0.070 | 5.74 |
| ff_cold_high_supply | 11.0 | 0.933 | 0.066 | 3.14 |

The release at ss_cold_high_supply went from 344 ns to 17.4 ns. The lowest trip is 0.780 V (ff_passives_wcs), 80 mV above the 0.7 V rule, where the old cell had 1 mV at ff, 125 C and 3.0 V. The highest is 0.938 V, 62 mV under 1.0 V.

The run current grows from about 0.1 uA to 2.0 to 5.9 uA, most of it in the divider and the three bias branches. The divider current can be lowered by lengthening both resistors, but xc2 must then grow with their parasitics to keep the step.

The whole circuit was run on the same branch after `make build`, schematic apart from the extracted doublet_gm:

| Testbench | Command | Corner | Figure | Before |
|---|---|---|---|---|
| supply_off | `signoff sim signoff/doublet.toml supply_off --corner fast_hot -j 1 --out build/signoff/mon2_supply_off` | fast_hot | 0.707 uA, operating point found | 0.69 uA |
| wakeup | `signoff sim signoff/doublet.toml wakeup --corner slow_cold -j 1 --out build/signoff/mon2_wakeup` | slow_cold | t_wake_us 1.286, gain_db -0.212 | 1.55 us |

The block has no HBT, so the case of the note on the operating point in power-down does not arise. With vddd at 0 V the monitor alone draws 29 nA at fast_hot, against 15 nA for the old cell (monitor-only scratch deck, simulator shunts included). The enabled current at typical is 1.6325 mA (`signoff sim signoff/doublet.toml supply_on --corner typical -j 1 --out build/signoff/mon2_supply_on`, against the 1.7 mA limit), and the wake-up at fast_hot is 1.315 us (`signoff sim signoff/doublet.toml wakeup --corner fast_hot -j 1 --out build/signoff/mon2_wakeup_fh`, 1.35 us before).

## Edge cases

A monitor-only deck (scratch, schematic, not kept) ran two cases that the shifters testbench does not cover. In the first, vddd steps in 2 ns to 0.72 V, under the trip at 3.0 V. In the second, vddd falls from its corner value to 0 V in 10 us.

| Corner | vok peak after the step to 0.72 V | lowest vref after the step | falling trip |
|---|---|---|---|
| ff_passives_wcs | 2 uV | 0.766 V | 0.719 V |
| tt_low_supply | 3 uV | 0.770 V | 0.727 V |
| ff_hot_low_supply | 5 uV | 0.770 V | 0.732 V |
| slow_cold | 3 uV | 0.801 V | 0.728 V |
| ss_cold_high_supply | 2 uV | 1.002 V | 0.869 V |
| fast_hot | 4 uV | 0.924 V | 0.880 V |

When vddd drops to 0 V in 2 ns, vok falls within 55 to 136 ns (ss_cold_high_supply, fast_hot and slow_cold).

## Attempts

### Shorter sense transistor

The first cell pulled the sense node down from VDDA through a long hv nMOS with its gate on vddd, with almost no overdrive at ss and -40 C. The trip of a single hv nMOS moves by about 0.29 V between ss at -40 C and ff at 125 C, so a faster release needed a lower trip at ss, which lowered the trip at ff by about as much. Runs of the shifters testbench, schematic:

| sense transistor | release, ss, -40 C, 3.6 V | DC trip there | DC trip, ff, 125 C, 3.0 V | VDDA-first ramp |
|---|---|---|---|---|
| l = 6 um | 445 ns | 1.02 V | 0.726 V | passes |
| l = 5 um | 344 ns | 1.00 V | 0.701 V | passes |
| l = 4 um | 254 ns | 0.97 V | 0.674 V | fails at ff, 125 C, 3.0 V |
| l = 2 um | 98 ns (slow_cold, 3.0 V) | 0.89 V | 0.62 V (3.6 V) | fails at fast_hot |
| l = 6 um, sense capacitor halved | 372 ns | 1.01 V | none | vok rises with VDDA at fast_hot |

### VBE-referenced trip

A delta-VBE core fed from VDDA, a reference of about 0.83 V and a pMOS comparator gave a DC trip of 0.877 to 0.918 V and a release of 34 to 64 ns at all nine corners of the shifters testbench (branch monitor, commit 3fd8ede). With it the whole circuit found no power-down operating point at fast_hot in supply_off, because the core's ten HBTs sit with every terminal near vssa in power-down (note on the operating point in power-down). A variant without the clamps on the core's nodes gave 0.688 uA in supply_off, but the shifters testbench then stopped with a time step too small at two corners. This attempt showed that a trip independent of the MOS threshold releases quickly, and that the reference must hold no HBT.

### Divider reference, first cuts

The steps to the present cell were run in a monitor-only deck with the release step of the shifters testbench (scratch, schematic, ss_cold_high_supply):

- A 2.4 MOhm divider with 24 fF from vdda to vref and 68 fF from vref to the switch node, and the pair's wells on tail, released in 252 ns. The capacitors stepped vref to 1.73 V only, because the resistor parasitics on vref had not been counted, and vref then followed the divider's RC. The tail node also took about 70 ns to charge its well.
- A 1.7 MOhm divider without the vdda capacitor, with xc2 at 73 fF and the wells on vdda, landed vref at 0.99 V within 3 ns. pbias then came down on the bias resistor's own RC in about 40 ns, and the release was 49.8 ns.
- xcb across the bias resistor brought the release to 18.6 ns. The divider and the bias resistor were then lengthened to cut the run current at typical from 4.5 uA to 3.2 uA, with xc2 grown to match, and the ratio was trimmed to centre the trip between 0.7 V and 1.0 V.

## Mismatch

Ten mismatch samples (seeds 1 to 10) of the monitor-only scratch deck, with the kit's mismatch libraries at the two ends of the trip, schematic:

| Corner | trip on the VDDA-first ramp | sigma | release |
|---|---|---|---|
| ff_passives_wcs | 0.767 to 0.797 V | 8.4 mV | 13.7 to 14.4 ns |
| ss_passives_bcs | 0.925 to 0.953 V | 7.9 mV | 21.8 to 22.6 ns |

The lowest sample keeps 67 mV to the 0.7 V rule and the highest 47 mV to 1.0 V. The means sit about ten and seven sigma from those limits. The shifters testbench has no mismatch row, so these figures are not from signoff.

## Layout

The resistors add about 2 mm of rhigh at 0.5 um width, and xc2 about 70 um2 of MIM. The block has no layout yet.
