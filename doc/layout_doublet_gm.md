# Layout of doublet_gm

The cell is drawn by `layout/doublet_gm.tcl`, a Magic script that places the kit's generated MOS, rppd and cap_cmim cells and the kit's own npn13G2 cell and wires them by hand. `make layout` writes build/layout/doublet_gm.gds, and `make layout-png` redraws layout/doublet_gm.png from it.

![doublet_gm](../layout/doublet_gm.png)

## Floorplan

We placed the fourteen HBT columns in the middle, each HBT with its 4 um by 30 um emitter resistor directly above it. The tail row sits below the array and the load row, in one n-well, above it. The drain switches of the tails and loads end their rows, and the output hold switches sit at the right-hand end, behind a channel of Metal4 risers that carries the nets shared between rows. Each drain track is cut at its switch, so the switch joins the two halves. The CM sense resistors and their bypass capacitors are on the left, and the two compensation capacitors on the right.

| group | placement | matching |
|---|---|---|
| HBTs and emitter resistors | qcp, dummy, Ap Bn Ap Bn An Bp Bn Ap Bn Ap, dummy, qcn at 7.4 um | Ap and Bn centred exactly, An and Bp half a pitch either side |
| tails | D S R D, A B B A C A B B A, W W W at 2.22 um | A, B and C share one centroid, the CMFB pair S and R sit side by side between dummies, W are the drain switches of A and B and the source switch of C |
| loads | P N P N N P N P D N P P N N P P N at 3.0 um, then the two drain switches | the eight units of each side centred on the diode xmcd |

Ap is pair A on inp, An pair A on inn, Bp pair B on inp and Bn pair B on inn. Two single units cannot both sit on the centre of the array. With An and Bp placed symmetrically about it, a linear gradient gives both pairs the same input offset of half a pitch of gradient. The doublet is then shifted as a whole and keeps its third-order cancellation.

The two dummy HBTs with their resistors and the two dummy nMOS beside the CMFB pair have every terminal on vssa. LVS drops them as shorted devices, so the schematic needs no dummy. Every N+ area lies within 20 um of a tied substrate contact through the guard rings of the emitter resistors and a tie strip under the tail row.

## Kit workarounds

- Magic writes rppd without EXTBlock. The script adds it to each resistor cell as a mask hint (MASKHINTS_EXTBLOCK), 0.18 um around the poly, so the layer comes out of Magic itself.
- The rppd generator's snake form is extracted as no device. Each 600 um sense resistor is therefore 20 straight segments of 30 um in series, which LVS merges into one. The 38 extra heads add about 0.85 % to the simulated resistance (rz = 35 ohm um per head).
- The tie strips need their diffusion drawn 0.8 um wide around a 0.3 um contact row. A contact row alone failed Cnt.c and Cnt.g2 on every contact.
- At a pitch of 7.0 um the pSD rings of the HBT cells were 0.3 um apart and failed pSD.b (0.31 um). The pitch is 7.4 um.

## Results

All figures come from the extracted cell in signoff/doublet_gm.toml, from one `signoff run signoff/doublet_gm.toml` of the committed cell (verdict SIGNOFF PASS).

| check or figure | result |
|---|---|
| DRC, kit decks | 0 errors |
| LVS | match |
| area | 16766 um2 |
| wiring capacitance | 771.2 fF |
| cell_cmfb phase margin, typical (code 16) | 57.0 deg |
| cell_cmfb phase margin, slow_cold (code 26) | 60.7 deg |
| cell_cmfb phase margin, fast_hot (code 8) | 54.1 deg |

The testbenches simulate signoff's extraction with selft=0 put back on each HBT, as in the schematic (tools/extracted_selft.py).
