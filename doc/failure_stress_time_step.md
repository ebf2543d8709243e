# Stress testbench with a larger time step

The stress testbench runs each supply order as a bench of its own (stress with VDDA first, stress_digital_first with VDDD first), so the two runs go in parallel. We also tried to shorten each run with a larger largest step and shorter dwells. Both attempts were taken out.

## Cause

- With a largest step of 2 ns, both supply orders stopped at typical with a time step too small at 2.312 us, in the PTAT core (xdut.xptat.xq1_1), during the first calibration.
- With a largest step of 1 ns, the run after the first calibration ending at 3.1 us instead of 3.5 us and an overload of 400 ns instead of 600 ns, the VDDA-first run read 1.2938 V at typical (1.2935 V before) and 1.2845 V at slow_cold (1.2943 V before). The run took 876 s and 916 s of CPU time against 1165 s and 1111 s.

The state at the end of the overload was the same in both slow_cold runs to 0.1 mV. The peak is in the output buffer follower (xdut.xbuffer.xqn1), 50 ns after en falls. Its VCE climbs for 3 ns and then falls by 1.7 V within 1 ns, so the sampled peak depends on where the steps land near that corner. Both runs took steps of about 0.5 ns there.

## Fix

The deck keeps ngspice's default largest step (0.5 ns) and leaves the sequence unchanged up to the end of the overload. Only the standby after the overload (200 ns instead of 300 ns) and the run after the last calibration (to 6.3 us instead of 6.8 us) are shorter. Any change before the overload ends, a step limit or an event time, can move vce_max by about 10 mV, so such a change needs both corners compared again.
