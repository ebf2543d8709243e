.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.include benches/stress_hbts.inc
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=200p t_fall=200p

* SUPPLY ORDER
* The deck sets first: 0 ramps VDDA first, 1 ramps VDDD first.
.param analog_start={first*600n} digital_start={(1-first)*600n}
vdda vdda 0 pwl(0 0 {analog_start} 0 {analog_start+400n} {vdd})
vssa vssa 0 0
vddd vddd 0 pwl(0 0 {digital_start} 0 {digital_start+400n} {vddd})
vssd vssd 0 0

* SEQUENCE
* Power-down to 1.2 us, standby to 1.5 us, wake-up and run at 30 mV to 3.5 us,
* 300 mV overload to 4.1 us, standby to 4.3 us, power-down with en rising at 4.5 us,
* then a wake-up from power-down with en already high at 4.7 us, calibrated by 6.0 us, run to the end.
* The highest VCE comes 50 ns after en falls at the end of the overload, at a sharp corner whose
* sampled peak moves by up to 10 mV with the time steps around it. Keep the steps and events up
* to there unchanged, and shorten only the dwells after it.
epd pd_source 0 vddd 0 1
vpdgate pd_gate 0 pwl(0 1 1.2u 1 1.2002u 0 4.3u 0 4.3002u 1 4.7u 1 4.7002u 0)
bpd pd_drive 0 v = v(pd_source) * v(pd_gate)
rpd pd_drive pd 50
ven en_drive 0 pwl(0 0 1.5u 0 1.5002u {vddd} 4.1u {vddd} 4.1002u 0 4.5u 0 4.5002u {vddd})
ren en_drive en 50
vclk clk_source 0 pulse(0 {vddd} 5n 200p 200p 9.8n 20n)
rclk clk_source clk 50

* LOGIC
* d_cosim drives its outputs at the final VDDD level during the ramp. The buffers and the monitor see the real ramp.
abridge_in [clk pd en supply_ok cmp] [dclk dpd den dsupply_ok dcmp] to_logic
alogic [dclk dpd den dsupply_ok dcmp] [dc4 dc3 dc2 dc1 dc0 dbias dfilt dcal drst dchop dstrobe ddone] sar
abridge_out [dc4 dc3 dc2 dc1 dc0 dbias dfilt dcal drst dchop dstrobe ddone]
+ [code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe cal_done] from_logic

* DEVICE UNDER TEST
xdut inp inn outp outn vcm vref pd code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe
+ cmp supply_ok vdda vssa vddd vddl vssd kutra_doublet

* INPUT: 30 MV, 300 MV FROM 3.5 US, 30 MV AGAIN FROM 4.3 US
vdiff diff 0 pwl(0 15m 3.5u 15m 3.52u 150m 4.3u 150m 4.32u 15m)
binp inp_source 0 v = v(vcm) + v(diff)
rinp inp_source inp 100
binn inn_source 0 v = v(vcm) - v(diff)
rinn inn_source inn 100

* REFERENCE AND LOADS
vvref vref_source 0 pwl(0 0 {analog_start} 0 {analog_start+400n} 1.2)
rvref vref_source vref 100
cvcm vcm 0 5p
coutp outp 0 4p
coutn outn 0 4p

.control
tran 0.5n 6.3u
write stress.raw
.endc
