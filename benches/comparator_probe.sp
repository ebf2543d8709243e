comparator preamplifier residue after auto-zero

.option method=gear reltol=1e-4 rshunt=1e12
.param vth=0.2 dsearch=0 cramp=3.4p cwire=20f tramp=79.8n

* SUPPLIES AND COMMON MODE
vdda vdda 0 {vdd}
bvcm vcm 0 v = temper < 27 ? 1.53 + (temper - 27)*0.00164 : 1.53 + (temper - 27)*0.00143
bicmp vdda icmp i = temper < 27 ? 20u + (temper - 27)*0.0896u : 20u + (temper - 27)*0.0918u

* REFERENCE STRING
* Taps as ideal sources behind the 5 kohm of the string, so base current counts as error.
bthp thp 0 v = v(vcm) + {vth}/2
bthn thn 0 v = v(vcm) - {vth}/2
rthp thp refp 5k
rthn thn refn 5k

* REPLICA RAMP
* G5 as a current into C_R with its reset switch and common-mode loop. The charge that the
* comparator draws from or kicks into C_R then shows up in the threshold error.
vwin win 0 pwl(0 0 40.2n 0 40.21n 1 119.99n 1 120n 0)
bramp rampn rampp i = v(win)*{(cramp + cwire/2)*(vth + dsearch)/tramp}
cramp rampp rampn {cramp}
cwp rampp 0 {cwire}
cwn rampn 0 {cwire}
brst rampp rampn i = v(az)/{vdd}*(v(rampp) - v(rampn))/300
bcmp 0 rampp i = 1m*(v(vcm) - (v(rampp) + v(rampn))/2)
bcmn 0 rampn i = 1m*(v(vcm) - (v(rampp) + v(rampn))/2)

* CONTROLS
vaz az_src 0 pulse(0 {vdd} 0 200p 200p 40n 140n)
vstrobe strobe_src 0 pulse(0 {vdd} 120n 200p 200p 20n 140n)
raz az_src az 100
rstrobe strobe_src strobe 100
ven en 0 {vdd}

xcmp rampp rampn refp refn az strobe en out icmp vdda 0 comparator

.control
save v(xcmp.clk) v(xcmp.vcas) v(xcmp.cas_in) v(xcmp.tail_in) v(xcmp.e1) v(xcmp.cp) v(xcmp.b1) v(xcmp.pbias) v(xcmp.d1p) v(xcmp.d1n) v(xcmp.d2p) v(xcmp.d2n) v(xcmp.lp) v(xcmp.ln) v(rampp) v(rampn)

* LATCH INPUT JUST BEFORE THE LATCH FIRES, AT THREE RAMP ENDS
alterparam dsearch = -5e-3
reset
tran 20p 135n
meas tran tfire when v(xcmp.clk)=1.5 rise=1
let tlook = tfire - 0.1n
meas tran l_low_p find v(xcmp.lp) at=$&tlook
meas tran l_low_n find v(xcmp.ln) at=$&tlook
let l_low = l_low_p - l_low_n
set l_low = "$&l_low"
meas tran d1_low_p find v(xcmp.d1p) at=$&tlook
meas tran d1_low_n find v(xcmp.d1n) at=$&tlook
let d1_low = d1_low_p - d1_low_n
set d1_low = "$&d1_low"
meas tran d2_low_p find v(xcmp.d2p) at=$&tlook
meas tran d2_low_n find v(xcmp.d2n) at=$&tlook
let d2_low = d2_low_p - d2_low_n
set d2_low = "$&d2_low"

alterparam dsearch = 5e-3
reset
tran 20p 135n
meas tran tfire when v(xcmp.clk)=1.5 rise=1
let tlook = tfire - 0.1n
meas tran l_high_p find v(xcmp.lp) at=$&tlook
meas tran l_high_n find v(xcmp.ln) at=$&tlook
let l_high = l_high_p - l_high_n
set l_high = "$&l_high"
meas tran d1_high_p find v(xcmp.d1p) at=$&tlook
meas tran d1_high_n find v(xcmp.d1n) at=$&tlook
let d1_high = d1_high_p - d1_high_n
set d1_high = "$&d1_high"
meas tran d2_high_p find v(xcmp.d2p) at=$&tlook
meas tran d2_high_n find v(xcmp.d2n) at=$&tlook
let d2_high = d2_high_p - d2_high_n
set d2_high = "$&d2_high"

alterparam dsearch = 0
reset
tran 20p 135n
meas tran tfire when v(xcmp.clk)=1.5 rise=1
let tlook = tfire - 0.1n
meas tran l_mid_p find v(xcmp.lp) at=$&tlook
meas tran l_mid_n find v(xcmp.ln) at=$&tlook
let l_mid = l_mid_p - l_mid_n
meas tran r_mid_p find v(rampp) at=119.9n
meas tran r_mid_n find v(rampn) at=119.9n
let r_mid = r_mid_p - r_mid_n
meas tran d1_az_p find v(xcmp.d1p) at=39.9n
meas tran d1_az_n find v(xcmp.d1n) at=39.9n
let d1_az = d1_az_p - d1_az_n
meas tran d2_az_p find v(xcmp.d2p) at=39.9n
meas tran d2_az_n find v(xcmp.d2n) at=39.9n
let d2_az = d2_az_p - d2_az_n
meas tran l_az_p find v(xcmp.lp) at=39.9n
meas tran l_az_n find v(xcmp.ln) at=39.9n
let l_az = l_az_p - l_az_n
meas tran vcas_end find v(xcmp.vcas) at=119.9n
meas tran casin_end find v(xcmp.cas_in) at=119.9n
meas tran tail_end find v(xcmp.tail_in) at=119.9n
meas tran e1_end find v(xcmp.e1) at=119.9n
meas tran cp_end find v(xcmp.cp) at=119.9n
meas tran pbias_end find v(xcmp.pbias) at=119.9n
meas tran l_release_p find v(xcmp.lp) at=42n
meas tran l_release_n find v(xcmp.ln) at=42n
let l_release = l_release_p - l_release_n

let gain_total = ($l_high - $l_low)/10e-3
let gain_first = ($d1_high - $d1_low)/10e-3
let gain_second = ($d2_high - $d2_low)/($d1_high - $d1_low)
let residue = -l_mid/gain_total*1e3
let ramp_error = (r_mid - 0.2)*1e3
let d1az = d1_az*1e3
let d2az = d2_az*1e3
let laz = l_az*1e3
let lrel = l_release*1e3
echo "gain_total = $&gain_total"
echo "gain_first = $&gain_first"
echo "gain_second = $&gain_second"
echo "residue_mv = $&residue"
echo "ramp_error_mv = $&ramp_error"
echo "d1_az_mv = $&d1az"
echo "d2_az_mv = $&d2az"
echo "latch_az_mv = $&laz"
echo "latch_release_mv = $&lrel"

* CASCODE-GATE SOURCES AT THE END OF THE TRIAL
let vds_cg = -@n.xcmp.xpcg1.nsg13_hv_pmos[vds]
let vdsat_cg = -@n.xcmp.xpcg1.nsg13_hv_pmos[vdss]
echo "vds_cascode_source_v = $&vds_cg"
echo "vdsat_cascode_source_v = $&vdsat_cg"
let ids_cg = @n.xcmp.xpcg1.nsg13_hv_pmos[ids]
echo "ids_cascode_source = $&ids_cg"
.endc
.end
