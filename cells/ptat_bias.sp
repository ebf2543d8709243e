.subckt ptat_bias en itail icm ibuf icmp vdda vssa

* ENABLE INVERTER
xmpinv enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmninv enb en vssa vssa sg13_hv_nmos w=0.5u l=0.5u

* DELTA-VBE CORE
* The kit's mismatch model draws one area factor per HBT instance (10 % sigma) whatever its Nx, so the
* 1:8 ratio is built from 4 and 32 single units, and its error falls with the count. The units form
* a 6 by 6 array of 3 by 3 tiles with a Q1 unit in the middle of each tile (common centroid). With 16
* and 128 units the whole circuit found no operating point at fast_hot.
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K

* Q1 group, 4 units
xq1_1 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_2 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_3 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_4 nb nb vssa vssa npn13G2 Nx=1 selft=0

* Q8 group, 32 units
xq8_1 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_2 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_3 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_4 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_5 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_6 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_7 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_8 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_9 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_10 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_11 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_12 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_13 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_14 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_15 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_16 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_17 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_18 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_19 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_20 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_21 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_22 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_23 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_24 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_25 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_26 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_27 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_28 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_29 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_30 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_31 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_32 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0

* R_P, VT ln 8 across it at 10 uA
xrp ne8 vssa vssa rppd w=2u l=42.45u    ; large area, because its own mismatch moves I_P directly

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
* nb, nc8 and ne8 run across the whole 6 by 6 array.
xcw1 pg vssa cap_cmim w=3u l=3u
xcw2 nb vssa cap_cmim w=5u l=5u
xcw3 nc8 vssa cap_cmim w=5u l=5u
xcw4 ne8 vssa cap_cmim w=5u l=5u
.ends
