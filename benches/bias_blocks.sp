Bias blocks: cm_ref, tail_dac and out_buffer, on and off

vdda vdda 0 {vdd}
vhi hi 0 {vdd}

* PTAT ALONE, ON ITS OWN RAIL
vptat vdda_p 0 {vdd}
xpr hi itr icmr ibufr icmpr vdda_p 0 ptat_bias
xdr1 itr itr 0 0 sg13_hv_nmos w=5u l=2u
xdr2 icmr icmr 0 0 sg13_hv_nmos w=5u l=2u
xdr3 ibufr ibufr 0 0 sg13_hv_nmos w=5u l=1u
xdr4 icmpr icmpr 0 0 sg13_hv_nmos w=5u l=2u

* CM_REF, EN EDGE AT 200 NS, HOLD SWITCHES CLOSED
* 5 pF pin, 10 pF hold switches and 0.5 pF of CMFB gates
vencm encm_in 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
xinvcm encm encm_in vdda vdda sg13_hv_pmos w=2u l=0.5u
xinvcmn encm encm_in 0 0 sg13_hv_nmos w=1u l=0.5u
xpc1 hi itc1 icm1 ibufc1 icmpc1 vdda 0 ptat_bias
xdc1 itc1 itc1 0 0 sg13_hv_nmos w=5u l=2u
xdc2 ibufc1 ibufc1 0 0 sg13_hv_nmos w=5u l=1u
xdc3 icmpc1 icmpc1 0 0 sg13_hv_nmos w=5u l=2u
vcmrail vdda_cm 0 {vdd}
vmicm icm1 icm1m 0
xcm1 encm icm1m vcm1 vdda_cm 0 cm_ref
ccm1 vcm1 0 15.5p

* CM_REF, STRING SINKING AND SOURCING 5 UA
xpc2 hi itc2 icm2 ibufc2 icmpc2 vdda 0 ptat_bias
xdc4 itc2 itc2 0 0 sg13_hv_nmos w=5u l=2u
xdc5 ibufc2 ibufc2 0 0 sg13_hv_nmos w=5u l=1u
xdc6 icmpc2 icmpc2 0 0 sg13_hv_nmos w=5u l=2u
xcm2 hi icm2 vcm2 vdda 0 cm_ref
ccm2 vcm2 0 15.5p
isink vcm2 0 5u
xpc3 hi itc3 icm3 ibufc3 icmpc3 vdda 0 ptat_bias
xdc7 itc3 itc3 0 0 sg13_hv_nmos w=5u l=2u
xdc8 ibufc3 ibufc3 0 0 sg13_hv_nmos w=5u l=1u
xdc9 icmpc3 icmpc3 0 0 sg13_hv_nmos w=5u l=2u
xcm3 hi icm3 vcm3 vdda 0 cm_ref
ccm3 vcm3 0 15.5p
isource 0 vcm3 5u

* TAIL_DAC AT CODES 0, 14 AND 31, UNIT DEVICES AT THEIR CELL BIAS
xpd0 hi itd0 icmd0 ibufd0 icmpd0 vdda 0 ptat_bias
xdd01 icmd0 icmd0 0 0 sg13_hv_nmos w=5u l=2u
xdd02 ibufd0 ibufd0 0 0 sg13_hv_nmos w=5u l=1u
xdd03 icmpd0 icmpd0 0 0 sg13_hv_nmos w=5u l=2u
xdac0 0 0 0 0 0 0 hi itd0 vtail0 vload0 vdda 0 tail_dac
ct0 vtail0 0 3p
cl0 vload0 0 3p
xut0 ut0 vtail0 0 0 sg13_hv_nmos w=10u l=1u
vut0 ut0 0 0.65
xul0 ul0 vload0 vdda vdda sg13_hv_pmos w=10u l=2u
vul0 ul0 0 1.53

xpd14 hi itd14 icmd14 ibufd14 icmpd14 vdda 0 ptat_bias
xdd141 icmd14 icmd14 0 0 sg13_hv_nmos w=5u l=2u
xdd142 ibufd14 ibufd14 0 0 sg13_hv_nmos w=5u l=1u
xdd143 icmpd14 icmpd14 0 0 sg13_hv_nmos w=5u l=2u
vdacrail vdda_dac 0 {vdd}
vmitail itd14 itd14m 0
xdac14 0 hi hi hi 0 0 hi itd14m vtail14 vload14 vdda_dac 0 tail_dac
ct14 vtail14 0 3p
cl14 vload14 0 3p
xut14 ut14 vtail14 0 0 sg13_hv_nmos w=10u l=1u
vut14 ut14 0 0.65
xul14 ul14 vload14 vdda vdda sg13_hv_pmos w=10u l=2u
vul14 ul14 0 1.53

xpd31 hi itd31 icmd31 ibufd31 icmpd31 vdda 0 ptat_bias
xdd311 icmd31 icmd31 0 0 sg13_hv_nmos w=5u l=2u
xdd312 ibufd31 ibufd31 0 0 sg13_hv_nmos w=5u l=1u
xdd313 icmpd31 icmpd31 0 0 sg13_hv_nmos w=5u l=2u
xdac31 hi hi hi hi hi 0 hi itd31 vtail31 vload31 vdda 0 tail_dac
ct31 vtail31 0 3p
cl31 vload31 0 3p
xut31 ut31 vtail31 0 0 sg13_hv_nmos w=10u l=1u
vut31 ut31 0 0.65
xul31 ul31 vload31 vdda vdda sg13_hv_pmos w=10u l=2u
vul31 ul31 0 1.53

* TAIL_DAC FULL-SCALE STEP, CODE 0 TO 31 AT 300 NS AND BACK AT 600 NS
vcode code_in 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 600n 0 600.2n {vdd})
xinvcode code code_in vdda vdda sg13_hv_pmos w=4u l=0.5u
xinvcoden code code_in 0 0 sg13_hv_nmos w=2u l=0.5u
xpds hi itds icmds ibufds icmpds vdda 0 ptat_bias
xdds1 icmds icmds 0 0 sg13_hv_nmos w=5u l=2u
xdds2 ibufds ibufds 0 0 sg13_hv_nmos w=5u l=1u
xdds3 icmpds icmpds 0 0 sg13_hv_nmos w=5u l=2u
xdacs code code code code code 0 hi itds vtails vloads vdda 0 tail_dac
cts vtails 0 3p
cls vloads 0 3p
xuts uts vtails 0 0 sg13_hv_nmos w=10u l=1u
vuts uts 0 0.65
xuls uls vloads vdda vdda sg13_hv_pmos w=10u l=2u
vuls uls 0 1.53

* OUT_BUFFER, INPUT COMMON MODE FROM CM_REF, 100 OHM PER SIDE
* Differential input steps to +0.5 V at 1.0 us and to -0.5 V at 1.5 us for the VCE check.
xpb hi itb icmb ibufb icmpb vdda 0 ptat_bias
xdb1 itb itb 0 0 sg13_hv_nmos w=5u l=2u
xdb2 icmb icmb 0 0 sg13_hv_nmos w=5u l=2u
xdb3 icmpb icmpb 0 0 sg13_hv_nmos w=5u l=2u
ecmp spc 0 vcm2 0 1
ecmn snc 0 vcm2 0 1
vsigp sp spc dc 0 ac 0.5 pwl(0 0 1u 0 1.0002u 0.25 1.5u 0.25 1.5002u -0.25)
vsign sn snc dc 0 ac -0.5 pwl(0 0 1u 0 1.0002u -0.25 1.5u -0.25 1.5002u 0.25)
rsp sp inp 100
rsn sn inn 100
vbufrail vdda_buf 0 {vdd}
vmibuf ibufb ibufbm 0
xbuf inp inn outp outn hi ibufbm vdda_buf 0 out_buffer
cop outp 0 4p
con outn 0 4p

* ALL FOUR CELLS OFF, OWN RAILS, FILTER NODES HELD AT VCM
voffp vdda_op 0 {vdd}
voffc vdda_oc 0 {vdd}
voffd vdda_od 0 {vdd}
voffb vdda_ob 0 {vdd}
xpoff 0 itoff icmoff ibufoff icmpoff vdda_op 0 ptat_bias
xdoff icmpoff icmpoff 0 0 sg13_hv_nmos w=5u l=2u
xcmoff 0 icmoff vcmoff vdda_oc 0 cm_ref
ccmoff vcmoff 0 15.5p
xdacoff hi hi hi hi hi 0 0 itoff vtailoff vloadoff vdda_od 0 tail_dac
ctoff vtailoff 0 3p
cloff vloadoff 0 3p
ehp hp 0 vcm2 0 1
ehn hn 0 vcm2 0 1
rhp hp inpoff 100
rhn hn innoff 100
xbufoff inpoff innoff outpoff outnoff 0 ibufoff vdda_ob 0 out_buffer
copoff outpoff 0 4p
conoff outnoff 0 4p

* STANDBY, PTAT ON, CONSUMERS OFF
xpsb hi itsb icmsb ibufsb icmpsb vdda 0 ptat_bias
xdsb icmpsb icmpsb 0 0 sg13_hv_nmos w=5u l=2u
vsbc vdda_sbc 0 {vdd}
vsbd vdda_sbd 0 {vdd}
vsbb vdda_sbb 0 {vdd}
vmsbc icmsb icmsbm 0
vmsbd itsb itsbm 0
vmsbb ibufsb ibufsbm 0
xcmsb 0 icmsbm vcmsb vdda_sbc 0 cm_ref
xdacsb 0 0 0 0 0 0 0 itsbm vtailsb vloadsb vdda_sbd 0 tail_dac
xbufsb hp hn outpsb outnsb 0 ibufsbm vdda_sbb 0 out_buffer

.option method=gear reltol=1e-4
.control
tran 0.2n 2u

* CM_REF
meas tran vcm_final find v(vcm1) at=2u
let hi1 = 1.01*vcm_final
let lo1 = 0.99*vcm_final
let tcmhi = 0
let tcmlo = 0
meas tran tcmhi when v(vcm1)=hi1 cross=last
meas tran tcmlo when v(vcm1)=lo1 cross=last
let tcm = tcmhi
if tcmlo > tcmhi
  let tcm = tcmlo
end
let vcm_settle = (tcm - 200n)*1e9
meas tran vcmsink find v(vcm2) at=2u
meas tran vcmsource find v(vcm3) at=2u
meas tran icm_rail avg i(vcmrail) from=1.8u to=2u
meas tran icm_in avg i(vmicm) from=1.8u to=2u
let dsink = (vcmsink - vcm_final)*1e3
let dsource = (vcmsource - vcm_final)*1e3
let icm_total = (icm_in - icm_rail)*1e6
echo "vcm_v = $&vcm_final"
echo "vcm_settle_ns = $&vcm_settle"
echo "vcm_shift_sink5u_mv = $&dsink"
echo "vcm_shift_source5u_mv = $&dsource"
echo "cm_ref_on_ua = $&icm_total"

* TAIL_DAC CODES
meas tran iu0 avg i(vut0) from=1.8u to=2u
meas tran iu14 avg i(vut14) from=1.8u to=2u
meas tran iu31 avg i(vut31) from=1.8u to=2u
meas tran il0 avg i(vul0) from=1.8u to=2u
meas tran il14 avg i(vul14) from=1.8u to=2u
meas tran il31 avg i(vul31) from=1.8u to=2u
let iee0 = -8*iu0*1e6
let iee14 = -8*iu14*1e6
let iee31 = -8*iu31*1e6
let iel0 = 16*il0*1e6
let iel14 = 16*il14*1e6
let iel31 = 16*il31*1e6
echo "i_ee_code0_ua = $&iee0"
echo "i_ee_code14_ua = $&iee14"
echo "i_ee_code31_ua = $&iee31"
echo "i_load16_code0_ua = $&iel0"
echo "i_load16_code14_ua = $&iel14"
echo "i_load16_code31_ua = $&iel31"
meas tran idac_rail avg i(vdacrail) from=1.8u to=2u
meas tran idac_in avg i(vmitail) from=1.8u to=2u
let idac_total = (idac_in - idac_rail)*1e6
let idac_beyond = idac_total - (iee14 - iee14/8)*0 - iee14/8 - iee14/8
echo "tail_dac_on_ua = $&idac_total"
echo "tail_dac_beyond_lines_ua = $&idac_beyond"

* TAIL_DAC STEP, QUARTER LSB AT THE FINAL CODE
meas tran iup find i(vuts) at=590n
meas tran idown find i(vuts) at=1.9u
let lsb = (iu31/iu0)^(1/31) - 1
let upband = 0.25*lsb*abs(iup)
let dnband = 0.25*lsb*abs(idown)
let uphi = iup + upband
let uplo = iup - upband
let dnhi = idown + dnband
let dnlo = idown - dnband
let tuh = 300n
let tul = 300n
let tdh = 600n
let tdl = 600n
meas tran tuh when i(vuts)=uphi cross=last from=300n to=590n
meas tran tul when i(vuts)=uplo cross=last from=300n to=590n
meas tran tdh when i(vuts)=dnhi cross=last from=600n to=1.9u
meas tran tdl when i(vuts)=dnlo cross=last from=600n to=1.9u
let tup = tuh
if tul > tuh
  let tup = tul
end
let tdn = tdh
if tdl > tdh
  let tdn = tdl
end
let settle_up = (tup - 300n)*1e9
let settle_dn = (tdn - 600n)*1e9
let dac_settle = settle_up
if settle_dn > settle_up
  let dac_settle = settle_dn
end
echo "dac_settle_up_ns = $&settle_up"
echo "dac_settle_down_ns = $&settle_dn"
echo "dac_settle_ns = $&dac_settle"

* OUT_BUFFER CURRENT
meas tran ibuf_rail avg i(vbufrail) from=0.8u to=1u
meas tran ibuf_in avg i(vmibuf) from=0.8u to=1u
let ibuf_total = (ibuf_in - ibuf_rail)*1e6
echo "out_buffer_on_ua = $&ibuf_total"
meas tran iptat_rail avg i(vptat) from=1.8u to=2u
let iptat_total = -iptat_rail*1e6
echo "ptat_bias_on_ua = $&iptat_total"

* OFF AND STANDBY CURRENTS
meas tran ioffp avg i(voffp) from=1.8u to=2u
meas tran ioffc avg i(voffc) from=1.8u to=2u
meas tran ioffd avg i(voffd) from=1.8u to=2u
meas tran ioffb avg i(voffb) from=1.8u to=2u
let i_off = -(ioffp + ioffc + ioffd + ioffb)*1e6
echo "i_off_ua = $&i_off"
meas tran isbc avg i(vsbc) from=1.8u to=2u
meas tran isbd avg i(vsbd) from=1.8u to=2u
meas tran isbb avg i(vsbb) from=1.8u to=2u
meas tran isbpc avg i(vmsbc) from=1.8u to=2u
meas tran isbpd avg i(vmsbd) from=1.8u to=2u
meas tran isbpb avg i(vmsbb) from=1.8u to=2u
let i_sb = (isbpc + isbpd + isbpb - isbc - isbd - isbb)*1e6
echo "i_standby_consumers_ua = $&i_sb"

* HBT VCE MAXIMA
let vce_max = 0
let vce_ptat = vecmax(v(xpc1.nb))
let t = vecmax(v(xpc1.nc8) - v(xpc1.ne8))
if t > vce_ptat
  let vce_ptat = t
end
let t = vecmax(v(xpoff.nc8) - v(xpoff.ne8))
if t > vce_ptat
  let vce_ptat = t
end
let vce_cm = vecmax(v(xcm1.rtop) - v(xcm1.nmid))
let t = vecmax(v(xcm1.ncol) - v(vcm1))
if t > vce_cm
  let vce_cm = t
end
let t = vecmax(v(xcm1.ncs))
if t > vce_cm
  let vce_cm = t
end
let t = vecmax(v(xcm1.nvb))
if t > vce_cm
  let vce_cm = t
end
let t = vecmax(v(xcm3.ncol) - v(vcm3))
if t > vce_cm
  let vce_cm = t
end
let t = vecmax(v(xcmsb.ncol) - v(vcmsb))
if t > vce_cm
  let vce_cm = t
end
let vce_buf = vecmax(v(xbuf.ncol) - v(outp))
let t = vecmax(v(xbuf.ncol) - v(outn))
if t > vce_buf
  let vce_buf = t
end
let t = vecmax(v(xbuf.nq) - v(xbuf.ecm))
if t > vce_buf
  let vce_buf = t
end
let t = vecmax(v(xbufoff.ncol) - v(outpoff))
if t > vce_buf
  let vce_buf = t
end
let t = vecmax(v(xbufsb.ncol) - v(outpsb))
if t > vce_buf
  let vce_buf = t
end
let vce_max = vce_ptat
if vce_cm > vce_max
  let vce_max = vce_cm
end
if vce_buf > vce_max
  let vce_max = vce_buf
end
echo "vce_ptat_v = $&vce_ptat"
echo "vce_cm_ref_v = $&vce_cm"
echo "vce_out_buffer_v = $&vce_buf"
echo "vce_max_v = $&vce_max"

* OUT_BUFFER AC
ac dec 40 100k 2g
let gdiff = db(v(outp) - v(outn))
meas ac gain_db find gdiff at=1meg
let g3 = gain_db - 3
meas ac pole when gdiff=g3
let pole_mhz = pole/1e6
let cin = abs(imag(i(vsigp)))/(2*pi*frequency*0.5)
meas ac cinp find cin at=10meg
let cin_ff = cinp*1e15
echo "buffer_gain_db = $&gain_db"
echo "buffer_pole_mhz = $&pole_mhz"
echo "buffer_cin_ff = $&cin_ff"
.endc
.end
