.subckt ptat_bias en itail icm ibuf icmp vdda vssa

* ENABLE INVERTER
xmpinv enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmninv enb en vssa vssa sg13_hv_nmos w=0.5u l=0.5u

* DELTA-VBE CORE
* Q1 unit, 1 in the 1:8 pair
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K
xq1 nb nb vssa vssa npn13G2 Nx=1 selft=0
* Q8 bank, eight units around Q1 in common centroid
xq8a nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8b nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8c nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8d nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8e nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8f nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8g nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8h nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
* R_P, VT ln 8 across it at 10 uA
xrp ne8 vssa vssa rppd w=1u l=21.3u

* nMOS pair that holds the Q8 collector near VBE, so its VCE stays low at any VDDA
xmn1 ncg ncg nb vssa sg13_hv_nmos w=10u l=1u
xmn2 pg ncg nc8 vssa sg13_hv_nmos w=10u l=1u

* PMOS MIRROR, 10 UA UNIT
xmpa pg pg vdda vdda sg13_hv_pmos w=10u l=2u
xmpb ncg pg vdda vdda sg13_hv_pmos w=10u l=2u

* OUTPUT MIRRORS
xmtail1 itail pg vdda vdda sg13_hv_pmos w=10u l=2u
xmtail2 itail pg vdda vdda sg13_hv_pmos w=10u l=2u
xmcm icm pg vdda vdda sg13_hv_pmos w=10u l=2u
xmbuf1 ibuf pg vdda vdda sg13_hv_pmos w=10u l=2u
xmbuf2 ibuf pg vdda vdda sg13_hv_pmos w=10u l=2u
xmcmp1 icmp pg vdda vdda sg13_hv_pmos w=10u l=2u
xmcmp2 icmp pg vdda vdda sg13_hv_pmos w=10u l=2u

* START-UP LEG
* Sense follows a copy of the core current and releases the injector once the core runs.
xmsense sense pg vdda vdda sg13_hv_pmos w=10u l=2u
xmsdown sense en vssa vssa sg13_hv_nmos w=0.5u l=80u    ; 1 to 2 uA, well under the copy
xmsoff sense en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmkick ncg sense vdda vdda sg13_hv_pmos w=1u l=2u

* POWER-DOWN CLAMPS
xmpoff pg en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmoffb nb enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffg ncg enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffc nc8 enb vssa vssa sg13_hv_nmos w=1u l=0.5u

* WIRE LOAD
xcw1 pg vssa cap_cmim w=3u l=3u
xcw2 nb vssa cap_cmim w=3u l=3u
.ends
