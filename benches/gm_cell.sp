doublet_gm transconductance, output conductance, current and VCE

.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vddut vdda vdut 0
* VCM(T) of the CM reference and a PTAT I_EE of 202 uA at 27 C
bvcm vcmt 0 v = temper < 27 ? 1.53 + (temper - 27) * 0.11 / 67 : 1.53 + (temper - 27) * 0.14 / 98
vcm vcm vcmt 0
ven en 0 {vdd}
venb enb 0 0
bitail vdda vtail i = 202u / 8 * (temper + 273.15) / 300.15
xmtd vtail vtail 0 0 sg13_hv_nmos w=10u l=1u
biload vload 0 i = 202u / 16 * (temper + 273.15) / 300.15
xmld vload vload vdda vdda sg13_hv_pmos w=10u l=2u

* DUT WITH HELD OUTPUTS
vip sp vcm dc 0 ac 0.5
vin sn vcm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100
xdut inp inn outp outn outp outn vcm vtail vload en enb vdut 0 doublet_gm
vop outp vcm dc 0 ac 0
von outn vcm dc 0 ac 0

* OVERLOAD COPY WITH FREE OUTPUTS
vovp op2 vcm dc 0.05
vovn on2 vcm dc -0.25
rop op2 inp2 100
ron on2 inn2 100
xovl inp2 inn2 outp2 outn2 outp2 outn2 vcm vtail vload en enb vdda 0 doublet_gm
cint outp2 outn2 1p
clp outp2 0 50f
cln outn2 0 50f

.control
set num_threads=1

* SMALL SIGNAL
ac lin 1 1k 1k
let gm = real((i(vop) - i(von)) / (2 * (v(inp) - v(inn))))
set gm = "$&gm"
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
alter @von[acphase] = 180
ac lin 1 1k 1k
let go = -real((i(vop) - i(von)) / (2 * (v(outp) - v(outn))))
let gm_over_go = $gm / go
set gm_over_go = "$&gm_over_go"
ac lin 1 10meg 10meg
let cout = -imag((i(vop) - i(von)) / (2 * (v(outp) - v(outn)))) / (2 * pi * 10e6) * 1e15
set c_out_ff = "$&cout"
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
ac lin 1 10meg 10meg
let cin = -imag((i(vip) - i(vin)) / (2 * (v(inp) - v(inn)))) / (2 * pi * 10e6) * 1e15
set c_in_ff = "$&cin"

* LARGE SIGNAL AT 20 MV
alter vip dc = 0.01
alter vin dc = -0.01
op
let vd = v(inp) - v(inn)
let id = i(vop) - i(von)
set vdpos = "$&vd"
set idpos = "$&id"
alter vip dc = -0.01
alter vin dc = 0.01
op
let gm_ls = ($idpos - (i(vop) - i(von))) / (2 * ($vdpos - (v(inp) - v(inn))))
let err = (gm_ls / $gm - 1) * 100
set gm_err_20mv_pct = "$&err"

* ON, BALANCED
alter vip dc = 0
alter vin dc = 0
op
let icell = i(vddut) * 1e6
set i_cell_ua = "$&icell"
let vcmo = ((v(outp2) + v(outn2)) / 2 - v(vcm)) * 1e3
set vcm_free_mv = "$&vcmo"
let vod = v(outp2) - v(outn2)
set vod_overload_v = "$&vod"
let vmax = 0
foreach k 1 2 3 4 6
  let vce = v(outn) - v(xdut.e$k)
  if vce > vmax
    let vmax = vce
  end
  let vce = v(outn2) - v(xovl.e$k)
  if vce > vmax
    let vmax = vce
  end
end
foreach k 5 7 8 9 10
  let vce = v(outp) - v(xdut.e$k)
  if vce > vmax
    let vmax = vce
  end
  let vce = v(outp2) - v(xovl.e$k)
  if vce > vmax
    let vmax = vce
  end
end
set vce_on = "$&vmax"

* OVERLOAD, OTHER SIGN
alter vovp dc = -0.25
alter vovn dc = 0.05
op
let vod = v(outp2) - v(outn2)
set vod_overload_neg_v = "$&vod"
let vmax = 0
foreach k 1 2 3 4 6
  let vce = v(outn2) - v(xovl.e$k)
  if vce > vmax
    let vmax = vce
  end
end
foreach k 5 7 8 9 10
  let vce = v(outp2) - v(xovl.e$k)
  if vce > vmax
    let vmax = vce
  end
end
set vce_overload = "$&vmax"

* STANDBY
let vddv = v(vdda)
alter ven dc = 0
alter venb dc = $&vddv
op
let ioff = i(vddut) * 1e6
set i_off_ua = "$&ioff"
let vmax = 0
foreach k 1 2 3 4 6
  let vce = v(outn) - v(xdut.e$k)
  if vce > vmax
    let vmax = vce
  end
end
foreach k 5 7 8 9 10
  let vce = v(outp) - v(xdut.e$k)
  if vce > vmax
    let vmax = vce
  end
end
set vce_off = "$&vmax"

* POWER-DOWN, VCM AT VSSA
let vcmval = -v(vcm)
alter vcm dc = $&vcmval
op
let ipd = i(vddut) * 1e6
set i_pd_ua = "$&ipd"
let vmax = 0
foreach k 1 2 3 4 6
  let vce = v(outn) - v(xdut.e$k)
  if vce > vmax
    let vmax = vce
  end
end
foreach k 5 7 8 9 10
  let vce = v(outp) - v(xdut.e$k)
  if vce > vmax
    let vmax = vce
  end
end
set vce_pd = "$&vmax"

let vmax = $vce_on
foreach vce $vce_overload $vce_off $vce_pd
  if $vce > vmax
    let vmax = $vce
  end
end
let gmus = $gm * 1e6

echo "gm_us = $&gmus"
echo "gm_err_20mv_pct = $gm_err_20mv_pct"
echo "gm_over_go = $gm_over_go"
echo "c_out_ff = $c_out_ff"
echo "c_in_ff = $c_in_ff"
echo "i_cell_ua = $i_cell_ua"
echo "i_off_ua = $i_off_ua"
echo "i_pd_ua = $i_pd_ua"
echo "vce_on_v = $vce_on"
echo "vce_overload_v = $vce_overload"
echo "vce_off_v = $vce_off"
echo "vce_pd_v = $vce_pd"
echo "vce_max_v = $&vmax"
echo "vod_overload_v = $vod_overload_v"
echo "vod_overload_neg_v = $vod_overload_neg_v"
echo "vcm_free_mv = $vcm_free_mv"
.endc
.end
