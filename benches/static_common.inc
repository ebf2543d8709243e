* Whole circuit with the logic's outputs held at fixed levels: the filter running at the code given by .param code.
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0

* LOGIC LEVELS
vcode0 code0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vpd pd 0 0
vbias bias_en 0 {vddd}
vfilter filter_en 0 {vddd}
vcal cal_en 0 0
vrst rst 0 0
vchop chop 0 0
vstrobe strobe 0 0
rcmp cmp 0 1meg
rsupply_ok supply_ok 0 1meg

* DEVICE UNDER TEST
xdut inp inn outp outn vcm vref pd code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe
+ cmp supply_ok vdda vssa vddd vddl vssd kutra_doublet

* REFERENCE AND LOADS
vvref vref_source 0 1.2
rvref vref_source vref 100
cvcm vcm 0 5p
coutp outp 0 4p
coutn outn 0 4p
