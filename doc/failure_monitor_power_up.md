# VDDD monitor held vok high on a VDDA-first ramp

## Cause

The first monitor pulled its sense node up through a 200 um long pMOS stack (W = 0.3 um) and filtered it with a capacitor to VSSA. On a 2 us VDDA ramp with VDDD absent, the stack could not charge its own channel and the filter capacitor in time, so the sense node stayed near 0.1 V while VDDA rose. vok followed VDDA to 3.3 V for about 2 us, which is exactly the state that the monitor must prevent.

## Fix

- The stack was narrowed to the minimum width (two devices of 0.15 um by 50 um), which cuts its channel charge by four at the same current.
- The sense capacitor now goes to VDDA instead of VSSA, so the sense node follows a VDDA ramp while the pull-up lags.
- A small wire-load capacitor on the stack's middle node was needed because ngspice stopped on "timestep too small" at that node.

With these changes vok stayed below 0.1 V on the VDDA-first ramp at typical.
