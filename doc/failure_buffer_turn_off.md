# Output buffer collector node jumped at turn-off

## Cause

In the stress testbench at fast_hot the collector node ncol of the output followers rose from 2.13 V to 2.55 V for about 1 ns when filter_en fell, while the emitters were still near 0.8 V, so the output HBTs saw 1.75 V. The input switches cut the bases directly on the enable edge, so the follower HBTs stopped conducting at once. The nMOS follower that makes ncol lost its load current, its VGS shrank and its source rose, and its large gate was bootstrapped up with it before the pull-down on the inverted enable could act.

## Fix

A first try widened the gate pull-down from 1 um to 8 um and lengthened the sink gate pull-down to 2 um. It only brought the peak down to 1.71 V (stress testbench, fast_hot), because the base cut still came first, and it was taken out again. The input switches now take their gate from a second inverter, so the bases are cut a gate delay after ncol starts to fall, and connected a gate delay after it has risen at turn-on. The buffer alone at fast_hot and 3.6 V, stepped off and on with a 0.33 V differential input held, then peaks at 1.18 V against 1.14 V in steady state (buffer_off block testbench, `make block BENCH=buffer_off CORNER=fast_hot`), and in the stress testbench the buffer is no longer the highest device.

## Filter start and turn-off with drain-switched cells

Once the filter cells were switched in their drains (note on HBT VCE at the filter start), the buffer became the highest device in the stress testbench. At the filter start its input switches connected bases at vssa to node 2 while the collector node was still low, and the saturated followers charged the 4 pF outputs from node 2, which fell by 0.6 V. The enable's second inverter now has a weak pMOS and a 7 x 7 um cap_cmim (xmpdel, xcdel), so the bases are connected over about 100 ns. Its nMOS is 2 um wide, so the bases are still cut right after the collector node starts to fall. With a 0.5 um nMOS the cut came late, the followers' collectors were pulled to vssa under live bases, and the stress testbench stopped at fast_hot with a time step too small.

When the filter turns off, node 2 falls by about 0.1 V faster than the outputs can follow, the followers lose their current and the collector node jumps by about 0.25 V, which gave 1.538 V at typical. The collector node now sits 0.2 V above the input common mode instead of 0.3 V (xrsh 160 um), and the first enable inverter has a high threshold, so the turn-off starts early on the en edge. The stress testbench then peaks at 1.335 V at typical and 1.333 V at slow_cold in the buffer (schematic). The buffer_off block testbench gives 1.16 V at typical and 1.04 V at fast_hot.
