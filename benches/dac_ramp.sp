Tail DAC, converter HBT VCE while VDDA ramps up and down

* SUPPLY RAMPS, EN TIED TO THE RAIL AND EN LOW
* The transient starts from zero on every node (uic), as the supply does.
* Up in 1 us from 0.2 us, down in 0.5 us from 1.7 us.
vramp vr 0 pwl(0 0 0.2u 0 1.2u {vdd} 1.7u {vdd} 2.2u 0)
xptatr vr itr icmr ibufr icmpr vr 0 ptat_bias
xdcmr icmr icmr 0 0 sg13_hv_nmos w=5u l=2u
xdbufr ibufr ibufr 0 0 sg13_hv_nmos w=5u l=1u
xdcmpr icmpr icmpr 0 0 sg13_hv_nmos w=5u l=2u
xdacr vr vr vr vr vr vr vr itr vtr vlr vr 0 tail_dac
ctr vtr 0 16p
clr vlr 0 5p
xdacp vr vr vr vr vr vr 0 itp vtp vlp vr 0 tail_dac
ritp vr itp 1g
ctp vtp 0 16p
clp vlp 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vr) v(xdacr.vc) v(xdacr.vb) v(xdacr.vx) v(xdacp.vc) v(xdacp.vb) v(xdacp.vx)
tran 1n 2.5u uic
let vce_ramp = vecmax(v(xdacr.vc))
let t = vecmax(v(xdacr.vb) - v(xdacr.vx))
if t > vce_ramp
  let vce_ramp = t
end
let t = vecmax(v(xdacp.vc))
if t > vce_ramp
  let vce_ramp = t
end
let t = vecmax(v(xdacp.vb) - v(xdacp.vx))
if t > vce_ramp
  let vce_ramp = t
end
echo "vce_ramp_v = $&vce_ramp"
.endc
.end
