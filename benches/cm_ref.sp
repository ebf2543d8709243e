cm_ref alone: follower VCE, VCM, pin step response and turn-on

.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
xptat hi itail icm ibuf icmp vdda 0 ptat_bias
xdt itail itail 0 0 sg13_hv_nmos w=5u l=2u
xdb ibuf ibuf 0 0 sg13_hv_nmos w=5u l=1u
xdc icmp icmp 0 0 sg13_hv_nmos w=5u l=2u

* CM_REF, EN EDGE AT 200 NS
* 5 pF pin and 0.5 pF of CMFB gates; +-5 uA steps into the pin at 1.2 us and 1.8 us.
ven en_in 0 pwl(0 0 200n 0 200.2n {vdd})
ren en_in en 100
xcm en icm vcm vdda 0 cm_ref
cpin vcm 0 5.5p
istep 0 vcm pwl(0 0 1.2u 0 1.201u 5u 1.8u 5u 1.801u -5u)

.control
save v(vdda) v(icm) v(vcm) v(en) v(xcm.ncol) v(xcm.rtop) v(xcm.ncs) v(xcm.nvb) v(xcm.ngc) v(xcm.nsup)
tran 0.2n 2.4u

meas tran vcm_v find v(vcm) at=1.15u
let vce_f = v(xcm.ncol) - v(vcm)
meas tran vce_follower_min_v min vce_f from=0.5u to=2.4u
let vce_s = v(xcm.ncs)
meas tran vce_follower_peak_v max vce_f from=0 to=2.4u
meas tran vce_sink_peak_v max vce_s from=0 to=2.4u
meas tran ngc_v find v(xcm.ngc) at=1.15u
meas tran icm_v find v(icm) at=1.15u
let icm_headroom = v(vdda)[0] - icm_v

let t_on_hi = 0
let t_on_lo = 0
let t_up_hi = 0
let t_up_lo = 0
let hi = 1.01*vcm_v
let lo = 0.99*vcm_v
meas tran t_on_hi when v(vcm)=hi cross=last from=0 to=1.15u
meas tran t_on_lo when v(vcm)=lo cross=last from=0 to=1.15u
let t_on = t_on_hi
if t_on_lo > t_on_hi
  let t_on = t_on_lo
end
let t_on_ns = (t_on - 200n)*1e9

meas tran vcm_up find v(vcm) at=1.75u
meas tran vcm_down find v(vcm) at=2.35u
let up_mv = (vcm_up - vcm_v)*1e3
let down_mv = (vcm_down - vcm_v)*1e3
let band_up_hi = vcm_up + 1m
let band_up_lo = vcm_up - 1m
meas tran t_up_hi when v(vcm)=band_up_hi cross=last from=1.2u to=1.75u
meas tran t_up_lo when v(vcm)=band_up_lo cross=last from=1.2u to=1.75u
let t_up = t_up_hi
if t_up_lo > t_up_hi
  let t_up = t_up_lo
end
let settle_up_ns = (t_up - 1.2u)*1e9

echo "vcm_v = $&vcm_v"
echo "vce_follower_min_v = $&vce_follower_min_v"
echo "vce_follower_peak_v = $&vce_follower_peak_v"
echo "vce_sink_peak_v = $&vce_sink_peak_v"
echo "t_on_ns = $&t_on_ns"
echo "icm_headroom_v = $&icm_headroom"
echo "vcm_shift_source5u_mv = $&up_mv"
echo "vcm_shift_sink5u_mv = $&down_mv"
echo "settle_step_ns = $&settle_up_ns"
.endc
.end
