* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vddut vdda vdut 0
bvcm vcmt 0 v = temper < 27 ? 1.53 + (temper - 27) * 0.11 / 67 : 1.53 + (temper - 27) * 0.14 / 98
vcm vcm vcmt 0
ven en 0 {vdd}
venb enb 0 0
bitail vdda vtail i = 202u / 8 * (temper + 273.15) / 300.15
biload vload 0 i = 202u / 16 * (temper + 273.15) / 300.15

* The bias diodes take mm_ok=0. In the filter the tail DAC feeds all five cells, so its own
* mismatch moves every Gm together and drops out of the corner.
xmtd vtail vtail 0 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xmld vload vload vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0

* INPUTS AND HELD OUTPUTS
vip sp vcm dc 0 ac 0.5
vin sn vcm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100
vop outp vcm dc 0 ac 0
von outn vcm dc 0 ac 0

.control
set num_threads=1

* SMALL SIGNAL
ac lin 1 1k 1k
let gm = real((i(vop) - i(von)) / (2 * (v(inp) - v(inn)))) * 1e6
set gm_us = "$&gm"
echo "gm_us = $gm_us"

* OFFSET
op
let vos = (i(vop) - i(von)) / 2 / ($gm_us * 1e-6) * 1e3
echo "vos_mv = $&vos"
.endc
