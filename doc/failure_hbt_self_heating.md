# HBT self-heating at zero current

The first whole-circuit wake-up bench stopped at its operating point in power-down with "Timestep too small ... trouble with xdut.xptat.xq1". Gmin and source stepping both failed. In power-down every npn13G2 sits with all terminals at vssa, and the kit's self-heating network (thermal node t with rth and cth) returns NaN at zero current. The same fault stopped the start-up bench at slow_cold.

Every npn13G2 is now instantiated with `selft=0`, which leaves the kit's VBIC model as it is and removes only the thermal network. The largest dissipation of one unit is in the output buffer, about 120 uA at a VCE near 1 V, and rth of an Nx=1 device is about 11 K/mW, so the error is about 1.3 K, small against the -40 to 125 C range. With the change the power-down operating point converges at every corner.
