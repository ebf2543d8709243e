level shifters and VDDD monitor

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* UP-SHIFTER DELAY
vstim stim 0 pwl(0 0 10n 0 10.2n {vddd} 30n {vddd} 30.2n 0 50n 0 50.2n {vddd} 70n {vddd} 70.2n 0)
rstim stim stim_r 100
xbuf in_up stim_r vddd 0 sg13g2_buf_1
xmon vok vdda vddd 0 vddd_monitor
xup in_up out_up outb_up vok vdda vddd 0 level_up
xload_up 0 out_up 0 vdda 0 vdda load_inverter
xloadb_up 0 outb_up 0 vdda 0 vdda load_inverter

* DOWN-SHIFTER DELAY
vdown down_src 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
rdown down_src in_down 100
xdown in_down out_down vdda vddd 0 level_down
xload_down load_down out_down vddd 0 sg13g2_buf_1

* VDDA FIRST
vdda_a vdda_a 0 pwl(0 0 1u 0 3u {vdd})
vddd_a vddd_a 0 pwl(0 0 4u 0 14u {vddd})
xmon_a vok_a vdda_a vddd_a 0 vddd_monitor
xbuf_a in_a vddd_a vddd_a 0 sg13g2_buf_1
xup_a in_a out_a outb_a vok_a vdda_a vddd_a 0 level_up

* VDDD FIRST
vddd_b vddd_b 0 pwl(0 0 1u 0 3u {vddd})
vdda_b vdda_b 0 pwl(0 0 4u 0 14u {vdd})
xmon_b vok_b vdda_b vddd_b 0 vddd_monitor
xbuf_b in_b vddd_b vddd_b 0 sg13g2_buf_1
xup_b in_b out_b outb_b vok_b vdda_b vddd_b 0 level_up

* VDDD SWITCHED ON WITH VDDA UP
* The IP's logic supply switch closes in a few nanoseconds when pd falls.
vdda_r vdda_r 0 {vdd}
vddd_r vddd_r 0 pwl(0 0 200n 0 202n {vddd})
xmon_r vok_r vdda_r vddd_r 0 vddd_monitor

* STATIC CURRENT
* Eleven up-shifters, two down-shifters and the monitor on their own supplies, every input low.
vdda_s vdda_s 0 {vdd}
vddd_s vddd_s 0 {vddd}
xmon_s vok_s vdda_s vddd_s 0 vddd_monitor
xup_s1 0 us_o1 us_b1 vok_s vdda_s vddd_s 0 level_up
xup_s2 0 us_o2 us_b2 vok_s vdda_s vddd_s 0 level_up
xup_s3 0 us_o3 us_b3 vok_s vdda_s vddd_s 0 level_up
xup_s4 0 us_o4 us_b4 vok_s vdda_s vddd_s 0 level_up
xup_s5 0 us_o5 us_b5 vok_s vdda_s vddd_s 0 level_up
xup_s6 0 us_o6 us_b6 vok_s vdda_s vddd_s 0 level_up
xup_s7 0 us_o7 us_b7 vok_s vdda_s vddd_s 0 level_up
xup_s8 0 us_o8 us_b8 vok_s vdda_s vddd_s 0 level_up
xup_s9 0 us_o9 us_b9 vok_s vdda_s vddd_s 0 level_up
xup_s10 0 us_o10 us_b10 vok_s vdda_s vddd_s 0 level_up
xup_s11 0 us_o11 us_b11 vok_s vdda_s vddd_s 0 level_up
xdown_s1 0 ds_o1 vdda_s vddd_s 0 level_down
xdown_s2 0 ds_o2 vdda_s vddd_s 0 level_down

* MONITOR ALONE
vdda_m vdda_m 0 {vdd}
vddd_m vddd_m 0 {vddd}
xmon_m vok_m vdda_m vddd_m 0 vddd_monitor

* A gate of the next stage (tail DAC switch) plus wire.
.subckt load_inverter out in vss vdd vssb vddb
xp out in vdd vddb sg13_hv_pmos w=1u l=0.45u
xn out in vss vssb sg13_hv_nmos w=0.5u l=0.45u
xc in vss cap_cmim w=3.6u l=3.6u
.ends

.control
save v(vdda) v(vddd) v(stim_r) v(in_up) v(out_up) v(outb_up) v(in_down) v(out_down) v(vok)
+ v(vdda_a) v(vddd_a) v(vok_a) v(out_a) v(outb_a) v(vdda_b) v(vddd_b) v(vok_b) v(out_b)
+ i(vdda_s) i(vddd_s) i(vdda_m) i(vddd_m) v(vdda_r) v(vok_r)
set failures = 0

* DELAYS
tran 5p 90n
meas tran vdd_v find v(vdda) at=1n
meas tran vddd_v find v(vddd) at=1n
let vha = vdd_v/2
let vhd = vddd_v/2
meas tran tr_up trig v(in_up) val=vhd rise=1 targ v(out_up) val=vha rise=1
meas tran tf_up trig v(in_up) val=vhd fall=1 targ v(out_up) val=vha fall=1
meas tran trb_up trig v(in_up) val=vhd fall=1 targ v(outb_up) val=vha rise=1
meas tran tfb_up trig v(in_up) val=vhd rise=1 targ v(outb_up) val=vha fall=1
meas tran tr_down trig v(in_down) val=vha rise=1 targ v(out_down) val=vhd rise=1
meas tran tf_down trig v(in_down) val=vha fall=1 targ v(out_down) val=vhd fall=1
meas tran ia_s avg i(vdda_s) from=80n to=90n
meas tran id_s avg i(vddd_s) from=80n to=90n
meas tran ia_m avg i(vdda_m) from=80n to=90n
meas tran id_m avg i(vddd_m) from=80n to=90n
if tr_up > 0 & tf_up > 0 & trb_up > 0 & tfb_up > 0
  let tpd_rise_ns = tr_up*1e9
  let tpd_fall_ns = tf_up*1e9
  let tpdb_rise_ns = trb_up*1e9
  let tpdb_fall_ns = tfb_up*1e9
  echo "tpd_rise_ns = $&tpd_rise_ns"
  echo "tpd_fall_ns = $&tpd_fall_ns"
  echo "tpd_outb_rise_ns = $&tpdb_rise_ns"
  echo "tpd_outb_fall_ns = $&tpdb_fall_ns"
else
  let count = $failures + 1
  set failures = "$&count"
  echo "up-shifter delay not measured"
end
if tr_down > 0 & tf_down > 0
  let tpd_down_rise_ns = tr_down*1e9
  let tpd_down_fall_ns = tf_down*1e9
  echo "tpd_down_rise_ns = $&tpd_down_rise_ns"
  echo "tpd_down_fall_ns = $&tpd_down_fall_ns"
else
  let count = $failures + 1
  set failures = "$&count"
  echo "down-shifter delay not measured"
end
let i_static_ua = -(ia_s + id_s)*1e6
let i_monitor_ua = -(ia_m + id_m)*1e6
echo "i_static_ua = $&i_static_ua"
echo "i_monitor_ua = $&i_monitor_ua"

* RELEASE AFTER THE SWITCH CLOSES
tran 0.2n 1.2u
meas tran vdd_r find v(vdda_r) at=1n
let half_r = vdd_r/2
meas tran t_release when v(vok_r)=half_r rise=1
if t_release > 200n
  let release_ns = (t_release - 200n)*1e9
  echo "t_release_ns = $&release_ns"
else
  let count = $failures + 1
  set failures = "$&count"
  echo "monitor release not measured"
end

* SUPPLY RAMPS
tran 10n 20u
meas tran vdd_v find v(vdda) at=1n
meas tran t_a07 when v(vddd_a)=0.7 rise=1
meas tran t_a10 when v(vddd_a)=1.0 rise=1
meas tran t_b07 when v(vddd_b)=0.7 rise=1
meas tran t_b10 when v(vddd_b)=1.0 rise=1
meas tran t_bup when v(vdda_b)=2.9 rise=1
if t_a07 > 0 & t_a10 > 0 & t_b07 > 0 & t_b10 > 0 & t_bup > 0
  meas tran vok_a_low max v(vok_a) from=0 to=t_a07
  meas tran vok_a_high min v(vok_a) from=t_a10 to=20u
  meas tran out_a_low max v(out_a) from=0 to=t_a07
  meas tran outb_a_min min v(outb_a) from=t_a10 to=20u
  meas tran vok_b_low max v(vok_b) from=0 to=t_b07
  meas tran vok_b_high min v(vok_b) from=15u to=20u
  meas tran out_b_low max v(out_b) from=0 to=t_b07
  meas tran vdda_a_end find v(vdda_a) at=20u
  meas tran trip_a find v(vddd_a) when v(vok_a)=1.5 rise=1
  echo "vok_a_low_v = $&vok_a_low"
  echo "vok_a_high_v = $&vok_a_high"
  echo "vok_b_low_v = $&vok_b_low"
  echo "vok_b_high_v = $&vok_b_high"
  echo "vddd_trip_v = $&trip_a"
  echo "safe_out_max_v = $&out_a_low"
  if vok_a_low > 0.3 | vok_b_low > 0.3 | out_a_low > 0.5 | out_b_low > 0.5
    let count = $failures + 1
  set failures = "$&count"
  end
  if vok_a_high < vdd_v - 0.3 | vok_b_high < vdd_v - 0.3
    let count = $failures + 1
  set failures = "$&count"
  end
else
  let count = $failures + 1
  set failures = "$&count"
  echo "supply ramps not measured"
end
echo "failures = $failures"
.endc
.end
