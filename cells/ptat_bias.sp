.subckt ptat_bias en itail icm ibuf icmp vdda vssa

* ENABLE INVERTER
xmpinv enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmninv enb en vssa vssa sg13_hv_nmos w=0.5u l=0.5u

* DELTA-VBE CORE
* The kit's mismatch model draws one area factor per HBT instance (10 % sigma) whatever its Nx, so the
* 1:8 ratio is built from 16 and 128 single units, and its error falls with the count. The units form
* a 12 by 12 array of 3 by 3 tiles with a Q1 unit in the middle of each tile (common centroid).
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K

* Q1 group, 16 units
xq1_1 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_2 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_3 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_4 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_5 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_6 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_7 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_8 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_9 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_10 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_11 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_12 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_13 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_14 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_15 nb nb vssa vssa npn13G2 Nx=1 selft=0
xq1_16 nb nb vssa vssa npn13G2 Nx=1 selft=0

* Q8 group, 128 units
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
xq8_33 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_34 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_35 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_36 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_37 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_38 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_39 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_40 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_41 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_42 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_43 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_44 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_45 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_46 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_47 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_48 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_49 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_50 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_51 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_52 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_53 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_54 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_55 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_56 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_57 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_58 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_59 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_60 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_61 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_62 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_63 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_64 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_65 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_66 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_67 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_68 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_69 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_70 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_71 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_72 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_73 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_74 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_75 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_76 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_77 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_78 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_79 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_80 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_81 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_82 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_83 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_84 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_85 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_86 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_87 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_88 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_89 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_90 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_91 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_92 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_93 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_94 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_95 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_96 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_97 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_98 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_99 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_100 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_101 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_102 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_103 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_104 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_105 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_106 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_107 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_108 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_109 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_110 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_111 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_112 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_113 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_114 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_115 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_116 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_117 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_118 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_119 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_120 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_121 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_122 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_123 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_124 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_125 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_126 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_127 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0
xq8_128 nc8 nb ne8 vssa npn13G2 Nx=1 selft=0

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
* nb, nc8 and ne8 run across the whole 12 by 12 array.
xcw1 pg vssa cap_cmim w=3u l=3u
xcw2 nb vssa cap_cmim w=7u l=7u
xcw3 nc8 vssa cap_cmim w=7u l=7u
xcw4 ne8 vssa cap_cmim w=7u l=7u
.ends
