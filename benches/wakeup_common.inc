* Shared set-up of the whole-circuit benches: supplies, clock, logic through d_cosim, pins and loads.
* The deck itself gives the d_cosim model line, because signoff fills in $ROOT only there.
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=200p t_fall=200p

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0

* CLOCK, 50 MHZ THROUGH 50 OHM
vclk clk_source 0 pulse(0 {vddd} 5n 200p 200p 9.8n 20n)
rclk clk_source clk 50
cclk clk 0 5f

* LOGIC
abridge_in [clk pd en supply_ok cmp] [dclk dpd den dsupply_ok dcmp] to_logic
alogic [dclk dpd den dsupply_ok dcmp] [dc4 dc3 dc2 dc1 dc0 dbias dfilt dcal drst dchop dstrobe ddone] sar
abridge_out [dc4 dc3 dc2 dc1 dc0 dbias dfilt dcal drst dchop dstrobe ddone]
+ [code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe cal_done] from_logic

* DEVICE UNDER TEST
xdut inp inn outp outn vcm vref pd code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe
+ cmp supply_ok vdda vssa vddd vddl vssd kutra_doublet

* REFERENCE AND LOADS
vvref vref_source 0 1.2
rvref vref_source vref 100
cvcm vcm 0 5p
coutp outp 0 4p
coutn outn 0 4p
