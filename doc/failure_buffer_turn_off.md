# Output buffer collector node jumped at turn-off

## Cause

In the stress testbench at fast_hot the collector node ncol of the output followers rose from 2.13 V to 2.55 V for about 1 ns when filter_en fell, while the emitters were still near 0.8 V, so the output HBTs saw 1.75 V. The input switches cut the bases directly on the enable edge, so the follower HBTs stopped conducting at once. The nMOS follower that makes ncol lost its load current, its VGS shrank and its source rose, and its large gate was bootstrapped up with it before the pull-down on the inverted enable could act.

## Fix

A first try widened the gate pull-down from 1 um to 8 um and lengthened the sink gate pull-down to 2 um. It only brought the peak down to 1.71 V (stress testbench, fast_hot), because the base cut still came first, and it was taken out again. The input switches now take their gate from a second inverter, so the bases are cut a gate delay after ncol starts to fall, and connected a gate delay after it has risen at turn-on. The buffer alone at fast_hot and 3.6 V, stepped off and on with a 0.33 V differential input held, then peaks at 1.18 V against 1.14 V in steady state (buffer_off block testbench, `make block BENCH=buffer_off CORNER=fast_hot`), and in the stress testbench the buffer is no longer the highest device.
