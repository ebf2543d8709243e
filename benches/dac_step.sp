Tail DAC, static codes and full-scale code steps into the five-cell gate lines

vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vtd td 0 0.7
bvcm vcmb 0 v = 1.53 + 0.00146*(temper - 27)

* INPUT CURRENT
* Ideal PTAT stand-in, 20 uA at 300 K, in place of the ptat_bias output.
bit0 vdda it0 i = 20u*(temper + 273.15)/300.15
bit9 vdda_d9 it9 i = 20u*(temper + 273.15)/300.15
bit31 vdda it31 i = 20u*(temper + 273.15)/300.15
bits vdda its i = 20u*(temper + 273.15)/300.15

* STATIC CODES 0, 9, 31, ONE TAIL AND ONE LOAD UNIT EACH
xdac0 0 0 0 0 0 0 hi it0 vt0 vl0 vdda 0 tail_dac
vmt0 td0 td 0
xut0 td0 vt0 0 0 sg13_hv_nmos w=10u l=1u
vml0 ld0 vcmb 0
xul0 ld0 vl0 vdda vdda sg13_hv_pmos w=10u l=2u
ct0 vt0 0 1p
cl0 vl0 0 2.5p

vdacrail vdda_d9 0 {vdd}
xdac9 hi 0 0 hi 0 0 hi it9 vt9 vl9 vdda_d9 0 tail_dac
vmt9 td9 td 0
xut9 td9 vt9 0 0 sg13_hv_nmos w=10u l=1u
vml9 ld9 vcmb 0
xul9 ld9 vl9 vdda vdda sg13_hv_pmos w=10u l=2u
ct9 vt9 0 1p
cl9 vl9 0 2.5p

xdac31 hi hi hi hi hi 0 hi it31 vt31 vl31 vdda 0 tail_dac
vmt31 td31 td 0
xut31 td31 vt31 0 0 sg13_hv_nmos w=10u l=1u
vml31 ld31 vcmb 0
xul31 ld31 vl31 vdda vdda sg13_hv_pmos w=10u l=2u
ct31 vt31 0 1p
cl31 vl31 0 2.5p

* FULL-SCALE STEP
* Code 0 to 31 with cal rising at 300 ns, back to 0 with cal falling at 600 ns.
vcode code 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
xdacs code code code code code code hi its vts vls vdda 0 tail_dac

* FIVE CELLS ON THE LINES, SERIES SWITCH, 9 TAIL AND 14 LOAD GATES EACH
* Cell 1 has one tail and one load unit measured on its own.
cwt vts 0 100f
cwl vls 0 100f
xst1 tg1 hi vts 0 sg13_hv_nmos w=2u l=0.5u
xtg1 td tg1 0 0 sg13_hv_nmos w=80u l=1u ng=8
vmts tdm td 0
xtm tdm tg1 0 0 sg13_hv_nmos w=10u l=1u
xsl1 lg1 0 vls vdda sg13_hv_pmos w=2u l=0.5u
xlg1 vcmb lg1 vdda vdda sg13_hv_pmos w=130u l=2u ng=13
vmls ldm vcmb 0
xlm ldm lg1 vdda vdda sg13_hv_pmos w=10u l=2u
xst2 tg2 hi vts 0 sg13_hv_nmos w=2u l=0.5u
xtg2 td tg2 0 0 sg13_hv_nmos w=90u l=1u ng=9
xsl2 lg2 0 vls vdda sg13_hv_pmos w=2u l=0.5u
xlg2 vcmb lg2 vdda vdda sg13_hv_pmos w=140u l=2u ng=14
xst3 tg3 hi vts 0 sg13_hv_nmos w=2u l=0.5u
xtg3 td tg3 0 0 sg13_hv_nmos w=90u l=1u ng=9
xsl3 lg3 0 vls vdda sg13_hv_pmos w=2u l=0.5u
xlg3 vcmb lg3 vdda vdda sg13_hv_pmos w=140u l=2u ng=14
xst4 tg4 hi vts 0 sg13_hv_nmos w=2u l=0.5u
xtg4 td tg4 0 0 sg13_hv_nmos w=90u l=1u ng=9
xsl4 lg4 0 vls vdda sg13_hv_pmos w=2u l=0.5u
xlg4 vcmb lg4 vdda vdda sg13_hv_pmos w=140u l=2u ng=14
xst5 tg5 hi vts 0 sg13_hv_nmos w=2u l=0.5u
xtg5 td tg5 0 0 sg13_hv_nmos w=90u l=1u ng=9
xsl5 lg5 0 vls vdda sg13_hv_pmos w=2u l=0.5u
xlg5 vcmb lg5 vdda vdda sg13_hv_pmos w=140u l=2u ng=14

* OFF
voffd vdda_off 0 {vdd}
ritoff vdda_off itoff 1g
xdacoff hi hi hi hi hi 0 0 itoff vtoff vloff vdda_off 0 tail_dac
ctoff vtoff 0 1p
cloff vloff 0 2.5p

.option method=gear reltol=1e-4
.control
save i(vmt0) i(vmt9) i(vmt31) i(vml0) i(vml9) i(vml31) i(vmts) i(vmls) i(vdacrail) i(voffd) v(vts) v(vls) v(vcmb)
tran 0.1n 900n

* STATIC CODES
foreach c 0 9 31
  meas tran it$c avg i(vmt$c) from=250n to=290n
  meas tran il$c avg i(vml$c) from=250n to=290n
  let iee = -it$c*8e6
  let ratio = -il$c/(it$c/2)
  echo "i_ee_code{$c}_ua = $&iee"
  echo "load_ratio_code{$c} = $&ratio"
end

* SUPPLY
* Line currents are the quarter-unit tail reference (I_EE/32) and the load reference (9/64 I_EE).
meas tran irail9 avg i(vdacrail) from=250n to=290n
let idac_on = -irail9*1e6
let lines = -it9*1e6*1.375
let beyond = idac_on - lines
echo "tail_dac_on_ua = $&idac_on"
echo "tail_dac_beyond_lines_ua = $&beyond"
meas tran ioff avg i(voffd) from=250n to=290n
let i_off = -ioff*1e6
echo "tail_dac_off_ua = $&i_off"

* STEP SETTLING
meas tran tlo find i(vmts) at=295n
meas tran thi find i(vmts) at=595n
meas tran tend find i(vmts) at=895n
meas tran llo find i(vmls) at=295n
meas tran lhi find i(vmls) at=595n
meas tran lend find i(vmls) at=895n
let tlsb = abs(thi - tlo)/30.5
let llsb = abs(lhi - llo)/30.5
meas tran tup40 find i(vmts) at=340n
meas tran tdn40 find i(vmts) at=640n
meas tran lup40 find i(vmls) at=340n
meas tran ldn40 find i(vmls) at=640n
let e1 = abs(tup40 - thi)/tlsb
let e2 = abs(tdn40 - tend)/tlsb
let e3 = abs(lup40 - lhi)/llsb
let e4 = abs(ldn40 - lend)/llsb
echo "vtail_err40_up_lsb = $&e1"
echo "vtail_err40_down_lsb = $&e2"
echo "vload_err40_up_lsb = $&e3"
echo "vload_err40_down_lsb = $&e4"
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end
echo "dac_err40_lsb = $&worst"

* last exit from the quarter-LSB band, per line and direction
let settle = 0
let tcross = 0
let bt = 0.25*tlsb
let bl = 0.25*llsb
let ht = abs(i(vmts) - thi) - bt
let hl = abs(i(vmls) - lhi) - bl
let dt = abs(i(vmts) - tend) - bt
let dl = abs(i(vmls) - lend) - bl
foreach w ht hl
  let tcross = 300n
  meas tran tcross when $w=0 fall=last from=300.5n to=595n
  let s = (tcross - 300n)*1e9
  echo "settle_up_{$w}_ns = $&s"
  if s > settle
    let settle = s
  end
end
foreach w dt dl
  let tcross = 600n
  meas tran tcross when $w=0 fall=last from=600.5n to=895n
  let s = (tcross - 600n)*1e9
  echo "settle_down_{$w}_ns = $&s"
  if s > settle
    let settle = s
  end
end
echo "dac_settle_ns = $&settle"
.endc
.end
