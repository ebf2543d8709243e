Doublet against a single pair of the doublet_gm units, over emitter degeneration k_deg
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* EMITTER RESISTOR FOR K_DEG
* rppd w=2u at typical is 35.0 ohm of heads plus 129.22 ohm/um, so l=14.5u gives the landed
* 1908.8 ohm (k_deg = 1.46) and R_E is scaled from it. At k_deg = 0 each resistor stays in
* place, shorted by 1 ohm (k_deg below 0.001), so every sample still draws the same mismatch numbers.
.param re_len = {k_deg > 0 ? (1908.8 * k_deg / 1.46 - 35.0) / 129.22 * 1u : 14.5u}
.param re_short = {k_deg > 0 ? 1e12 : 1}

* R_E that holds k_deg at a tail current iee_k
.param iee_k = 194u
.param re_len_k = {k_deg > 0 ? (1908.8 * k_deg / 1.46 * 194u / iee_k - 35.0) / 129.22 * 1u : 14.5u}

* STUDY COPIES OF DOUBLET_GM
.subckt trade_doublet inp inn outp outn senp senn vcm vtail vload en enb vdda vssa lre=14.5u rshort=1e12

* PAIR A, 4:1
xq1 outn inp e1 vssa npn13G2 Nx=1 selft=0
xq2 outn inp e2 vssa npn13G2 Nx=1 selft=0
xq3 outn inp e3 vssa npn13G2 Nx=1 selft=0
xq4 outn inp e4 vssa npn13G2 Nx=1 selft=0
xq5 outp inn e5 vssa npn13G2 Nx=1 selft=0
xr1 e1 ea vssa rppd w=2u l={lre}
rs1 e1 ea {rshort}
xr2 e2 ea vssa rppd w=2u l={lre}
rs2 e2 ea {rshort}
xr3 e3 ea vssa rppd w=2u l={lre}
rs3 e3 ea {rshort}
xr4 e4 ea vssa rppd w=2u l={lre}
rs4 e4 ea {rshort}
xr5 e5 ea vssa rppd w=2u l={lre}
rs5 e5 ea {rshort}

* PAIR B, 1:4
xq6 outn inp e6 vssa npn13G2 Nx=1 selft=0
xq7 outp inn e7 vssa npn13G2 Nx=1 selft=0
xq8 outp inn e8 vssa npn13G2 Nx=1 selft=0
xq9 outp inn e9 vssa npn13G2 Nx=1 selft=0
xq10 outp inn e10 vssa npn13G2 Nx=1 selft=0
xr6 e6 eb vssa rppd w=2u l={lre}
rs6 e6 eb {rshort}
xr7 e7 eb vssa rppd w=2u l={lre}
rs7 e7 eb {rshort}
xr8 e8 eb vssa rppd w=2u l={lre}
rs8 e8 eb {rshort}
xr9 e9 eb vssa rppd w=2u l={lre}
rs9 e9 eb {rshort}
xr10 e10 eb vssa rppd w=2u l={lre}
rs10 e10 eb {rshort}

* TAIL
xmta1 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmta2 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmta3 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmta4 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb1 eb tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb2 eb tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb3 eb tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb4 eb tg vssa vssa sg13_hv_nmos w=10u l=1u
cwe ea eb 15f

* FED-FORWARD LOADS
xmlp1 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp2 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp3 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp4 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp5 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp6 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp7 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln1 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln2 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln3 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln4 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln5 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln6 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln7 outn lg vdda vdda sg13_hv_pmos w=10u l=2u

* CM SENSE
xrsp senp cmx vssa rppd w=0.5u l=600u
xrsn senn cmx vssa rppd w=0.5u l=600u
xcsp senp cmx cap_cmim w=6u l=6u
xcsn senn cmx cap_cmim w=6u l=6u

* CMFB
xmct ct tg vssa vssa sg13_hv_nmos w=10u l=1u
xmcs vdda cmx ct vssa sg13_hv_nmos w=20u l=1u
xmcr cd vcm ct vssa sg13_hv_nmos w=20u l=1u
xmcd cd cd vdda vdda sg13_hv_pmos w=10u l=2u
xmcp outp cd vdda vdda sg13_hv_pmos w=10u l=2u
xmcn outn cd vdda vdda sg13_hv_pmos w=10u l=2u

* CM LOOP COMPENSATION
xccp outp vssa cap_cmim w=8u l=8u
xccn outn vssa cap_cmim w=8u l=8u

* OUTPUT CLAMP
xqcp outp outp outn vssa npn13G2 Nx=1 selft=0
xqcn outn outn outp vssa npn13G2 Nx=1 selft=0

* ENABLE SWITCHES
xmst tg en vtail vssa sg13_hv_nmos w=2u l=0.5u
xmpt tg enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmsl lg enb vload vdda sg13_hv_pmos w=2u l=0.5u
xmpl lg en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmpc cd en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmonp outp enb vcm vssa sg13_hv_nmos w=1u l=0.5u
xmopp outp en vcm vdda sg13_hv_pmos w=1u l=0.5u
xmonn outn enb vcm vssa sg13_hv_nmos w=1u l=0.5u
xmopn outn en vcm vdda sg13_hv_pmos w=1u l=0.5u
ctg tg vssa 20f
clg lg vdda 20f
.ends

.subckt trade_pair inp inn outp outn senp senn vcm vtail vload en enb vdda vssa lre=14.5u rshort=1e12

* PAIR, 5:5
xq1 outn inp e1 vssa npn13G2 Nx=1 selft=0
xq2 outn inp e2 vssa npn13G2 Nx=1 selft=0
xq3 outn inp e3 vssa npn13G2 Nx=1 selft=0
xq4 outn inp e4 vssa npn13G2 Nx=1 selft=0
xq5 outn inp e5 vssa npn13G2 Nx=1 selft=0
xq6 outp inn e6 vssa npn13G2 Nx=1 selft=0
xq7 outp inn e7 vssa npn13G2 Nx=1 selft=0
xq8 outp inn e8 vssa npn13G2 Nx=1 selft=0
xq9 outp inn e9 vssa npn13G2 Nx=1 selft=0
xq10 outp inn e10 vssa npn13G2 Nx=1 selft=0
xr1 e1 ea vssa rppd w=2u l={lre}
rs1 e1 ea {rshort}
xr2 e2 ea vssa rppd w=2u l={lre}
rs2 e2 ea {rshort}
xr3 e3 ea vssa rppd w=2u l={lre}
rs3 e3 ea {rshort}
xr4 e4 ea vssa rppd w=2u l={lre}
rs4 e4 ea {rshort}
xr5 e5 ea vssa rppd w=2u l={lre}
rs5 e5 ea {rshort}
xr6 e6 ea vssa rppd w=2u l={lre}
rs6 e6 ea {rshort}
xr7 e7 ea vssa rppd w=2u l={lre}
rs7 e7 ea {rshort}
xr8 e8 ea vssa rppd w=2u l={lre}
rs8 e8 ea {rshort}
xr9 e9 ea vssa rppd w=2u l={lre}
rs9 e9 ea {rshort}
xr10 e10 ea vssa rppd w=2u l={lre}
rs10 e10 ea {rshort}

* TAIL
xmta1 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmta2 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmta3 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmta4 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb1 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb2 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb3 ea tg vssa vssa sg13_hv_nmos w=10u l=1u
xmtb4 ea tg vssa vssa sg13_hv_nmos w=10u l=1u

* FED-FORWARD LOADS
xmlp1 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp2 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp3 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp4 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp5 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp6 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmlp7 outp lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln1 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln2 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln3 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln4 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln5 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln6 outn lg vdda vdda sg13_hv_pmos w=10u l=2u
xmln7 outn lg vdda vdda sg13_hv_pmos w=10u l=2u

* CM SENSE
xrsp senp cmx vssa rppd w=0.5u l=600u
xrsn senn cmx vssa rppd w=0.5u l=600u
xcsp senp cmx cap_cmim w=6u l=6u
xcsn senn cmx cap_cmim w=6u l=6u

* CMFB
xmct ct tg vssa vssa sg13_hv_nmos w=10u l=1u
xmcs vdda cmx ct vssa sg13_hv_nmos w=20u l=1u
xmcr cd vcm ct vssa sg13_hv_nmos w=20u l=1u
xmcd cd cd vdda vdda sg13_hv_pmos w=10u l=2u
xmcp outp cd vdda vdda sg13_hv_pmos w=10u l=2u
xmcn outn cd vdda vdda sg13_hv_pmos w=10u l=2u

* CM LOOP COMPENSATION
xccp outp vssa cap_cmim w=8u l=8u
xccn outn vssa cap_cmim w=8u l=8u

* OUTPUT CLAMP
xqcp outp outp outn vssa npn13G2 Nx=1 selft=0
xqcn outn outn outp vssa npn13G2 Nx=1 selft=0

* ENABLE SWITCHES
xmst tg en vtail vssa sg13_hv_nmos w=2u l=0.5u
xmpt tg enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmsl lg enb vload vdda sg13_hv_pmos w=2u l=0.5u
xmpl lg en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmpc cd en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmonp outp enb vcm vssa sg13_hv_nmos w=1u l=0.5u
xmopp outp en vcm vdda sg13_hv_pmos w=1u l=0.5u
xmonn outn enb vcm vssa sg13_hv_nmos w=1u l=0.5u
xmopn outn en vcm vdda sg13_hv_pmos w=1u l=0.5u
ctg tg vssa 20f
clg lg vdda 20f
.ends

* SUPPLY AND REFERENCES
vdd vdda 0 {vdd}
bvcm vcmt 0 v = temper < 27 ? 1.53 + (temper - 27) * 0.11 / 67 : 1.53 + (temper - 27) * 0.14 / 98
vcm vcm vcmt 0
ven en 0 {vdd}
venb enb 0 0
bvt vt 0 v = 1.380649e-23 * (temper + 273.15) / 1.602177e-19

* DIFFERENTIAL INPUT
* A swept index n drives a 30 mV peak sine through the DC sweep for the static HD3.
vidx idx 0 0
bsine ds 0 v = 0.03 * sin(2 * pi * v(idx) / 32)
vdif d ds dc 0 ac 1
eip inp vcm d 0 0.5
ein inn vcm d 0 -0.5

* CELLS WITH HELD OUTPUTS
* Each cell has its own bias set. vsetN gives I_EE in amperes at 27 C, PTAT as in gm_cell.sp.
xdbl inp inn op1 on1 op1 on1 vcm vtail1 vload1 en enb vdda 0 trade_doublet lre={re_len} rshort={re_short}
vop1 op1 vcm 0
von1 on1 vcm 0
vset1 set1 0 194u
bitail1 vdda vtail1 i = v(set1) / 8 * (temper + 273.15) / 300.15
biload1 vload1 0 i = v(set1) / 16 * (temper + 273.15) / 300.15
xmtd1 vtail1 vtail1 0 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xmld1 vload1 vload1 vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0

xpair inp inn op2 on2 op2 on2 vcm vtail2 vload2 en enb vdda 0 trade_pair lre={re_len} rshort={re_short}
vop2 op2 vcm 0
von2 on2 vcm 0
vset2 set2 0 194u
bitail2 vdda vtail2 i = v(set2) / 8 * (temper + 273.15) / 300.15
biload2 vload2 0 i = v(set2) / 16 * (temper + 273.15) / 300.15
xmtd2 vtail2 vtail2 0 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xmld2 vload2 vload2 vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0

* single pair at the doublet's Gm
xpairg inp inn op3 on3 op3 on3 vcm vtail3 vload3 en enb vdda 0 trade_pair lre={re_len} rshort={re_short}
vop3 op3 vcm 0
von3 on3 vcm 0
vset3 set3 0 124u
bitail3 vdda vtail3 i = v(set3) / 8 * (temper + 273.15) / 300.15
biload3 vload3 0 i = v(set3) / 16 * (temper + 273.15) / 300.15
xmtd3 vtail3 vtail3 0 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xmld3 vload3 vload3 vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0

* doublet at 480 uS with R_E of this k_deg, its output current read as a voltage for .noise
xdbl480 inp inn op4 on4 op4 on4 vcm vtail4 vload4 en enb vdda 0 trade_doublet lre={re_len} rshort={re_short}
vop4 op4 vcm 0
von4 on4 vcm 0
hop np4 0 vop4 1k
hon nn4 0 von4 1k
vset4 set4 0 194u
bitail4 vdda vtail4 i = v(set4) / 8 * (temper + 273.15) / 300.15
biload4 vload4 0 i = v(set4) / 16 * (temper + 273.15) / 300.15
xmtd4 vtail4 vtail4 0 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xmld4 vload4 vload4 vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0

* doublet at 480 uS with R_E scaled to hold k_deg
xdblk inp inn op5 on5 op5 on5 vcm vtail5 vload5 en enb vdda 0 trade_doublet lre={re_len_k} rshort={re_short}
vop5 op5 vcm 0
von5 on5 vcm 0
hop5 np5 0 vop5 1k
hon5 nn5 0 von5 1k
vset5 set5 0 {iee_k}
bitail5 vdda vtail5 i = v(set5) / 8 * (temper + 273.15) / 300.15
biload5 vload5 0 i = v(set5) / 16 * (temper + 273.15) / 300.15
xmtd5 vtail5 vtail5 0 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xmld5 vload5 vload5 vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0

.control
set num_threads=1
set numdgt=10

* DEGENERATION AT BALANCE
op
let drop = 0
foreach unit 1 2 3 4 5
  let drop = drop + v(xdbl.e$unit) - v(xdbl.ea)
end
foreach unit 6 7 8 9 10
  let drop = drop + v(xdbl.e$unit) - v(xdbl.eb)
end
let kmeas = drop / 10 / v(vt)
set k_meas = "$&kmeas"

* GM AT BALANCE
ac lin 1 1k 1k
let gm = real(i(vop1) - i(von1)) / 2
set gm_doublet = "$&gm"
let gm = real(i(vop2) - i(von2)) / 2
set gm_pair = "$&gm"
let gm = real(i(vop3) - i(von3)) / 2
set gm_pairg = "$&gm"
let gm = real(i(vop4) - i(von4)) / 2
set gm_480 = "$&gm"

* TAIL CURRENTS FOR THE TARGETS
* Secant search on I_EE, eight steps at most, from the 124 uA and 194 uA starts.
set i3_old = 124e-6
set g3_old = $gm_pairg
set i4_old = 194e-6
set g4_old = $gm_480
let inew = 124e-6 * $gm_doublet / $gm_pairg
set i3 = "$&inew"
let inew = 194e-6 * 480e-6 / $gm_480
set i4 = "$&inew"
repeat 8
  alter vset3 dc = $i3
  alter vset4 dc = $i4
  ac lin 1 1k 1k
  let g3 = real(i(vop3) - i(von3)) / 2
  let g4 = real(i(vop4) - i(von4)) / 2
  let inew = $i3
  if abs(g3 - $g3_old) > 1e-12
    let inew = $i3 + ($gm_doublet - g3) * ($i3 - $i3_old) / (g3 - $g3_old)
  end
  set i3_old = $i3
  set g3_old = "$&g3"
  set i3 = "$&inew"
  let inew = $i4
  if abs(g4 - $g4_old) > 1e-12
    let inew = $i4 + (480e-6 - g4) * ($i4 - $i4_old) / (g4 - $g4_old)
  end
  set i4_old = $i4
  set g4_old = "$&g4"
  set i4 = "$&inew"
end
alter vset3 dc = $i3
alter vset4 dc = $i4
ac lin 1 1k 1k
let g3 = real(i(vop3) - i(von3)) / 2
let g4 = real(i(vop4) - i(von4)) / 2
set gm_pairg = "$&g3"
set gm_480 = "$&g4"

* NOISE AT 480 US
noise v(np4, nn4) vdif lin 1 1meg 1meg
let vn = inoise_spectrum * 1e9
set noise_480 = "$&vn"
destroy all

* RANGE FOR A 1 % GM DROP
* First point on each side below 0.99 of Gm at balance, interpolated with the point before
dc vdif -0.08 0.08 50u
let vd = v(d)
let count = length(vd)
let mid = (count - 1) / 2
let index = vector(count)
let above = index gt mid
let below = index lt mid
foreach cell 1 2
  let id = i(vop$cell) - i(von$cell)
  let gm = deriv(id) / 2
  let limit = 0.99 * gm[mid]
  let low = gm lt limit
  let jup = vecmin(index + count * (1 - low * above))
  let jdn = vecmax(index - count * (1 - low * below))
  let vup = vd[jup - 1] + (vd[jup] - vd[jup - 1]) * (gm[jup - 1] - limit) / (gm[jup - 1] - gm[jup])
  let vdn = vd[jdn + 1] + (vd[jdn] - vd[jdn + 1]) * (gm[jdn + 1] - limit) / (gm[jdn + 1] - gm[jdn])
  let range = vup
  if -vdn < vup
    let range = -vdn
  end
  let range = range * 1e3
  set range_$cell = "$&range"
end
destroy all

* STATIC HD3 AT 30 MV PEAK
dc vidx 0 31 1
let phase = 2 * pi * v(idx) / 32
foreach cell 1 2 3
  let id = i(vop$cell) - i(von$cell)
  let h1 = sqrt(mean(id * sin(phase))^2 + mean(id * cos(phase))^2)
  let h3 = sqrt(mean(id * sin(3 * phase))^2 + mean(id * cos(3 * phase))^2)
  let hd3 = 20 * log10(h3 / h1)
  set hd3_$cell = "$&hd3"
end

* 480 US WITH K_DEG HELD
* At constant k_deg, Gm is close to proportional to I_EE, so two steps from the Gm at 194 uA
* are enough. reset drops the alter of vset3 and vset4, so this part comes last.
let iee = 194e-6 * 480e-6 / $gm_doublet
set i5 = "$&iee"
alterparam iee_k = $i5
reset
ac lin 1 1k 1k
let g5 = real(i(vop5) - i(von5)) / 2
let iee = $i5 * 480e-6 / g5
set i5 = "$&iee"
alterparam iee_k = $i5
reset
op
let drop = 0
foreach unit 1 2 3 4 5
  let drop = drop + v(xdblk.e$unit) - v(xdblk.ea)
end
foreach unit 6 7 8 9 10
  let drop = drop + v(xdblk.e$unit) - v(xdblk.eb)
end
let kmeas = drop / 10 / v(vt)
set k_meas_k = "$&kmeas"
ac lin 1 1k 1k
let g5 = real(i(vop5) - i(von5)) / 2
set gm_k = "$&g5"
noise v(np5, nn5) vdif lin 1 1meg 1meg
let vn = inoise_spectrum * 1e9
set noise_k = "$&vn"

let gmus = $gm_doublet * 1e6
echo "gm_doublet_us = $&gmus"
let gmus = $gm_pair * 1e6
echo "gm_pair_us = $&gmus"
let ratio = $gm_doublet / $gm_pair
echo "gm_ratio = $&ratio"
echo "k_meas = $k_meas"
echo "range_doublet_mv = $range_1"
echo "range_pair_mv = $range_2"
echo "hd3_doublet_dbc = $hd3_1"
echo "hd3_pair_dbc = $hd3_2"
echo "hd3_pair_same_gm_dbc = $hd3_3"
let iee = $i3 * 1e6
echo "i_pair_same_gm_ua = $&iee"
let gmus = $gm_pairg * 1e6
echo "gm_pair_same_gm_us = $&gmus"
let iee = $i4 * 1e6
echo "i_ee_480_ua = $&iee"
let gmus = $gm_480 * 1e6
echo "gm_480_us = $&gmus"
echo "noise_480_nv = $noise_480"
let iee = $i5 * 1e6
echo "i_ee_480_k_ua = $&iee"
let gmus = $gm_k * 1e6
echo "gm_480_k_us = $&gmus"
echo "k_meas_480_k = $k_meas_k"
echo "noise_480_k_nv = $noise_k"
.endc
.end
