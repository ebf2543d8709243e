Power-down current from both supplies, logic as standard-cell transistors with the clock running
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.include build/logic/sar_ctrl_cells.sp

vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0

* CLOCK, PD AND EN
vclk clk_source 0 pulse(0 {vddd} 5n 200p 200p 9.8n 20n)
rclk clk_source clk 50
vpd pd_source 0 {vddd}
rpd pd_source pd 50
ven en_source 0 {vddd}
ren en_source en 50

* LOGIC ON STANDARD CELLS
* The controller runs from vddl, the IP's switched copy of VDDD.
xlogic clk pd en supply_ok cmp code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe cal_done
+ vddl vssd sar_ctrl
ccal_done cal_done 0 5f

* DEVICE UNDER TEST
xdut inp inn outp outn vcm vref pd code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe
+ cmp supply_ok vdda vssa vddd vddl vssd kutra_doublet

* INPUTS AT REST, REFERENCE AND LOADS
rinp inp 0 100
rinn inn 0 100
vvref vref_source 0 1.2
rvref vref_source vref 100
cvcm vcm 0 5p
coutp outp 0 4p
coutn outn 0 4p

.control
save i(vdda) i(vddd)
tran 0.1n 400n
meas tran ia avg i(vdda) from=200n to=400n
meas tran id avg i(vddd) from=200n to=400n
let i_total_ua = -(ia + id) * 1e6
echo "i_total_ua = $&i_total_ua"
.endc
.end
