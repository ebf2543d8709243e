biquad small-signal response

.include cells/biquad.sp
.option method=gear reltol=1e-4

* The fast_hot operating point fails from a cold start without these, because HBT self-heating returns NaN.
.nodeset v(outp)=1.55 v(outn)=1.55 v(xbq.n1p)=1.55 v(xbq.n1n)=1.55

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vddut vdda vdut 0
bvcm vcm 0 v = temper < 27 ? 1.53 + (temper - 27) * 0.11 / 67 : 1.53 + (temper - 27) * 0.14 / 98
ven en 0 {vdd}
venb enb 0 0
bitail vdda vtail i = 202u / 8 * (temper + 273.15) / 300.15
xmtd vtail vtail 0 0 sg13_hv_nmos w=10u l=1u
biload vload 0 i = 202u / 16 * (temper + 273.15) / 300.15
xmld vload vload vdda vdda sg13_hv_pmos w=10u l=2u

* SOURCE, 100 OHM PER SIDE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* DUT AND BUFFER INPUT
xbq inp inn outp outn vcm vtail vload en enb vdut 0 biquad
cbufp outp 0 50f
cbufn outn 0 50f

.control
set num_threads=1
op
let ibq = i(vddut) * 1e6
set i_biquad_ua = "$&ibq"
let vocm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let vn1cm = ((v(xbq.n1p) + v(xbq.n1n)) / 2 - v(vcm)) * 1e3
let vod = (v(outp) - v(outn)) * 1e3
set vocm = "$&vocm"
set vn1cm = "$&vn1cm"
set vod = "$&vod"

ac dec 100 100k 1g
let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
let hdb = db(h)
let g0 = hdb[0]
let g3 = g0 - 3
let fc = -1
meas ac fc when hdb=g3 fall=1
let hmax = vecmax(hdb)
let qpk = hmax - g0
if fc > 0
  let fcm = fc / 1e6
  echo "fc_mhz = $&fcm"
else
  echo "biquad_ac: no -3 dB crossing"
end
echo "gain_db = $&g0"
echo "q_peak_db = $&qpk"
echo "i_biquad_ua = $i_biquad_ua"
echo "out_cm_offset_mv = $vocm"
echo "node1_cm_offset_mv = $vn1cm"
echo "out_dc_offset_mv = $vod"
.endc
.end
