PTAT bias start-up after an enable edge and after VDDA ramps

* CASE A, SUPPLY SETTLED, EN EDGE AT 100 NS
va vdda_a 0 {vdd}
vena ena_in 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xinva ena ena_in vdda_a vdda_a sg13_hv_pmos w=2u l=0.5u
xinvan ena ena_in 0 0 sg13_hv_nmos w=1u l=0.5u
xpa ena ita icma ibufa icmpa vdda_a 0 ptat_bias
vmeas1 ita itad 0
xdta itad itad 0 0 sg13_hv_nmos w=5u l=2u
xcma ena icma vcma vdda_a 0 cm_ref
ccma vcma 0 15p
xdba ibufa ibufa 0 0 sg13_hv_nmos w=5u l=1u
xdca icmpa icmpa 0 0 sg13_hv_nmos w=5u l=2u

* CASE B, EN TIED HIGH, VDDA RAMPS FROM 100 NS TO 1.1 US
vb vdda_b 0 pwl(0 0 100n 0 1.1u {vdd})
xinvb enb 0 vdda_b vdda_b sg13_hv_pmos w=2u l=0.5u
xinvbn enb 0 0 0 sg13_hv_nmos w=1u l=0.5u
xpb enb itb icmb ibufb icmpb vdda_b 0 ptat_bias
vmeas2 itb itbd 0
xdtb itbd itbd 0 0 sg13_hv_nmos w=5u l=2u
xcmb enb icmb vcmb vdda_b 0 cm_ref
ccmb vcmb 0 15p
xdbb ibufb ibufb 0 0 sg13_hv_nmos w=5u l=1u
xdcb icmpb icmpb 0 0 sg13_hv_nmos w=5u l=2u

* CASE C, VDDA RAMPS, EN RISES 200 NS AFTER VDDA IS UP
vc vdda_c 0 pwl(0 0 100n 0 1.1u {vdd})
venc enc_in 0 pwl(0 {vdd} 1.3u {vdd} 1.3002u 0)
xinvc enc enc_in vdda_c vdda_c sg13_hv_pmos w=2u l=0.5u
xinvcn enc enc_in 0 0 sg13_hv_nmos w=1u l=0.5u
xpc enc itc icmc ibufc icmpc vdda_c 0 ptat_bias
vmeas3 itc itcd 0
xdtc itcd itcd 0 0 sg13_hv_nmos w=5u l=2u
xcmc enc icmc vcmc vdda_c 0 cm_ref
ccmc vcmc 0 15p
xdbc ibufc ibufc 0 0 sg13_hv_nmos w=5u l=1u
xdcc icmpc icmpc 0 0 sg13_hv_nmos w=5u l=2u

* The operating point with VDDA at 0 V fails at slow_cold (HBT self-heating), so the transient starts from zero.
.option method=gear reltol=1e-4
.control
save i(vmeas1) i(vmeas2) i(vmeas3) v(vdda_b) v(enc)
tran 0.5n 2.5u 0 0.5n uic

* SETTLING PER CASE
* The trigger is the en edge in cases 1 and 3 and VDDA at 90 % in case 2.
compose trigger values 100n 1u 1.3u
let tstart = 0
foreach k 1 2 3
  meas tran ifinal find i(vmeas$k) at=2.5u
  let hi = 1.01*ifinal
  let lo = 0.99*ifinal
  let thi = 0
  let tlo = 0
  meas tran thi when i(vmeas$k)=hi cross=last
  meas tran tlo when i(vmeas$k)=lo cross=last
  let tlast = thi
  if tlo > thi
    let tlast = tlo
  end
  let tcase = (tlast - trigger[$k - 1])*1e9
  if tcase < 0
    let tcase = 0
  end
  if ifinal < 5u
    let tcase = (2.5u - trigger[$k - 1])*1e9
    echo "start-up failed in case $k: no PTAT current by the end of the window, so the time is a lower bound"
  end
  let iua = ifinal*1e6
  echo "t_start_case{$k}_ns = $&tcase"
  echo "i_final_case{$k}_ua = $&iua"
  if tcase > tstart
    let tstart = tcase
  end
end
echo "t_start_ns = $&tstart"
.endc
.end
