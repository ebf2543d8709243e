ptat_bias output currents over mismatch

.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
vdda vdda 0 {vdd}
ven en 0 {vdd}

* OUTPUTS HELD AT THEIR LOADS' NODE VOLTAGES
* Values from the typical operating point with tail_dac, cm_ref, out_buffer and comparator attached.
* The sources stand in for those loads, so no other block's mismatch enters the figures.
xptat en itail icm ibuf icmp vdda 0 ptat_bias
vtail itail 0 1.02
vcm icm 0 2.62
vbuf ibuf 0 0.90
vcmp icmp 0 0.94

.control
op
let itail_ua = i(vtail)*1e6
let icm_ua = i(vcm)*1e6
let ibuf_ua = i(vbuf)*1e6
let icmp_ua = i(vcmp)*1e6
let ptat_ua = -i(vdda)*1e6 - itail_ua - icm_ua - ibuf_ua - icmp_ua
let vce_q8 = v(xptat.nc8) - v(xptat.ne8)
echo "itail_ua = $&itail_ua"
echo "icm_ua = $&icm_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "icmp_ua = $&icmp_ua"
echo "ptat_core_ua = $&ptat_ua"
echo "vce_q8_v = $&vce_q8"
.endc
.end
