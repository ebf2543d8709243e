.subckt cm_ref en icm vcm vdda vssa

* ENABLE INVERTER
xmpinv enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmninv enb en vssa vssa sg13_hv_nmos w=0.5u l=0.5u

* INPUT SWITCH
* A pMOS passes icm because its node sits about 2.3 V up, where an nMOS would barely conduct.
xmsw ngc enb icm vdda sg13_hv_pmos w=4u l=0.5u
xrx ngc rtop vssa rppd w=1u l=130u    ; about 0.34 V above the stack for the collector follower

* REFERENCE STACK, VBE + 0.8 V (T/300 K) ON NMID
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K
xqu rtop rtop nmid vssa npn13G2 Nx=1 selft=0    ; level shift, cancels the follower VBE
xrcm1 nmid nr1 vssa rppd w=1u l=79.3u   ; R_CM, 14.9 R_P in four pieces
xrcm2 nr1 nr2 vssa rppd w=1u l=79.3u
xrcm3 nr2 nr3 vssa rppd w=1u l=79.3u
xrcm4 nr3 nvb vssa rppd w=1u l=79.3u
xqd nvb nvb vssa vssa npn13G2 Nx=1 selft=0      ; reference diode at icm

* FOLLOWER
* Two units at half the sink each match the current density of xqu.
xqf1 ncol rtop vcm vssa npn13G2 Nx=1 selft=0
xqf2 ncol rtop vcm vssa npn13G2 Nx=1 selft=0
* The collector follows the base stack, so VCE stays near VBE while vcm is still charging.
* Its nMOS sits in an isolated p-well tied to its source: with the substrate as bulk its VGS
* rose to about 1.1 V at -40 C and the followers saturated.
xmcol nsup ngc ncol ncol sg13_hv_nmos w=80u l=0.5u ng=4    ; wide, VGS near threshold
* The well's n-ring sits on vdda. Its junctions (about 30 fF, reverse biased) are not modelled:
* the kit's isolbox model stopped the power-down operating point in two of ten mismatch samples.
xmsup nsup enb vdda vdda sg13_hv_pmos w=10u l=0.5u

* SINK, 2 x ICM
xqs1 ncs nvb vssa vssa npn13G2 Nx=1 selft=0
xqs2 ncs nvb vssa vssa npn13G2 Nx=1 selft=0
xmcas vcm nmid ncs vssa sg13_hv_nmos w=10u l=1u    ; cascode, VCM would exceed 1.5 V VCE hot

* POWER-DOWN CLAMPS
xmoffv vcm enb vssa vssa sg13_hv_nmos w=2u l=0.5u
xmofft rtop enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffg ngc enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffb nvb enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffc ncol enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffs ncs enb vssa vssa sg13_hv_nmos w=1u l=0.5u

* WIRE LOAD
xcw1 rtop vssa cap_cmim w=3u l=3u
.ends
