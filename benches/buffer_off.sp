out_buffer turn-on and turn-off with a 0.33 V differential input held

* SUPPLY AND INPUTS
* Inputs one VBE above the overload outputs of the whole circuit at fast_hot.
vdd vdda 0 {vdd}
vssa vssa 0 0
vinp inp 0 {vdd/2 + 0.07}
vinn inn 0 {vdd/2 - 0.26}
ven en 0 pwl(0 {vdd} 100n {vdd} 100.3n 0 200n 0 200.3n {vdd})
iibuf vdda ibuf 20u

* DEVICE UNDER TEST
xb inp inn outp outn en ibuf vdda vssa out_buffer
coutp outp 0 4p
coutn outn 0 4p

.control
tran 5p 300n
let vcep = v(xb.ncol) - v(outp)
let vcen = v(xb.ncol) - v(outn)
meas tran vce_on find vcen at=99n
meas tran vce_p max vcep from=90n to=300n
meas tran vce_n max vcen from=90n to=300n
echo "vce_on_v = $&vce_on"
echo "vce_max_v = $&vce_n"
echo "vce_max_p_v = $&vce_p"
.endc
.end
