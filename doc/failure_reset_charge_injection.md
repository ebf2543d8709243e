# Replica reset switch dropped the ramp common mode

## Cause

The replica's reset switch is a 40 um hv nMOS across C_R. When rst falls, its channel charge (about 50 fC) lands on the two ramp nodes, which have only about 100 fF each to ground because C_R is floating. The ramp common mode stepped down by about 0.3 V at every reset release, the comparator's input emitters followed, and the preamplifier HBTs saw 1.59 V at fast_hot and 3.6 V (stress testbench).

## Fix

Two half-size dummy switches, each shorted on one ramp node and driven by the complement of rst, take back the charge.
