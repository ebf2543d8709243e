# Power-down operating point of the extracted cell over mismatch

With doublet_gm extracted, the first ten-sample calibration run lost two samples in the operating point before the wake-up transient. Every HBT of the IP sits at zero current in power-down, and the operating point stopped gmin and source stepping.

- In samples 3 and 4 the solver stopped on the kit's isolbox model, which cm_ref used for the isolated p-well of its collector follower. Its n-well to substrate junction sits across the supply. We kept only the p-well junction (dpwdnw).
- signoff's extracted netlist writes each npn13G2 with nx alone, so the kit's self-heating (selft=1) was on in the extracted cell. Its thermal node gives NaN at zero current, which is why the schematic turns it off on every HBT. `make extracted` now copies signoff's extraction with selft=0 added to every npn13G2 (tools/extracted_selft.py), and both configurations simulate that copy. signoff still matches it against the schematic (check pex).
- Samples 8 and 10 then stopped on the PTAT core's diode at the configured gmin of 1e-14 S, and converged at the default 1e-12 S, where an earlier slow_cold wake-up had failed (see the power-down operating point note). The whole-circuit command testbenches now run a wake-up that stops in its initial point once more at 1e-12 S and keep both logs. A run that fails at both values still fails the testbench.
