.subckt tail_dac b0 b1 b2 b3 b4 cal en itail vtail vload vdda vssa

* ENABLE AND BIT INVERTERS
xmpinv enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmninv enb en vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xmpi0 nb0 b0 vdda vdda sg13_hv_pmos w=1u l=0.5u
xmni0 nb0 b0 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xmpi1 nb1 b1 vdda vdda sg13_hv_pmos w=1u l=0.5u
xmni1 nb1 b1 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xmpi2 nb2 b2 vdda vdda sg13_hv_pmos w=1u l=0.5u
xmni2 nb2 b2 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xmpi3 nb3 b3 vdda vdda sg13_hv_pmos w=1u l=0.5u
xmni3 nb3 b3 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xmpi4 nb4 b4 vdda vdda sg13_hv_pmos w=1u l=0.5u
xmni4 nb4 b4 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xmpic ncal cal vdda vdda sg13_hv_pmos w=1u l=0.5u
xmnic ncal cal vssa vssa sg13_hv_nmos w=0.5u l=0.5u

* ITAIL INPUT
* The series switch lets the ptat_bias output float up while the DAC is off, so no current flows.
* The diode is long because an error in I_U scales both I_REF and the exponent. The bias copies of ndi
* are sized to its W/L but not matched to it, so their currents may differ from the comments by 10 %.
xmsw ndi en itail vssa sg13_hv_nmos w=4u l=0.5u
xmdi ndi ndi vssa vssa sg13_hv_nmos w=4u l=8u      ; strong inversion, longer costs start time
xmnpb vpb ndi vssa vssa sg13_hv_nmos w=4u l=8u     ; 20 uA
xmpb vpb vpb vdda vdda sg13_hv_pmos w=40u l=4u ng=40 ; 20 uA, twenty units I_U of 1 uA

* TRIM SOURCES
xmref vcg vpb vdda vdda sg13_hv_pmos w=45.2u l=8u ng=22 ; I_REF, about 10.4 uA, also the permanent part of V_X
xmhalf nhalf vpb vdda vdda sg13_hv_pmos w=1u l=4u   ; half unit, off during trials
xmc0 nc0 vpb vdda vdda sg13_hv_pmos w=2u l=4u ng=2
xmc1 nc1 vpb vdda vdda sg13_hv_pmos w=4u l=4u ng=4
xmc2 nc2 vpb vdda vdda sg13_hv_pmos w=8u l=4u ng=8
xmc3 nc3 vpb vdda vdda sg13_hv_pmos w=16u l=4u ng=16
xmc4 nc4 vpb vdda vdda sg13_hv_pmos w=32u l=4u ng=32

* TRIM SWITCHES
* An off source is steered to vssa, not left to float up to vdda, so its drain swings little
* and kicks no charge into vpb when the code changes.
xmshalf vx cal nhalf vdda sg13_hv_pmos w=2u l=0.5u
xmdhalf vssa ncal nhalf vdda sg13_hv_pmos w=2u l=0.5u
xms0 vx nb0 nc0 vdda sg13_hv_pmos w=2u l=0.5u
xmd0 vssa b0 nc0 vdda sg13_hv_pmos w=2u l=0.5u
xms1 vx nb1 nc1 vdda sg13_hv_pmos w=2u l=0.5u
xmd1 vssa b1 nc1 vdda sg13_hv_pmos w=2u l=0.5u
xms2 vx nb2 nc2 vdda sg13_hv_pmos w=2u l=0.5u
xmd2 vssa b2 nc2 vdda sg13_hv_pmos w=2u l=0.5u
xms3 vx nb3 nc3 vdda sg13_hv_pmos w=2u l=0.5u
xmd3 vssa b3 nc3 vdda sg13_hv_pmos w=2u l=0.5u
xms4 vx nb4 nc4 vdda sg13_hv_pmos w=4u l=0.5u
xmd4 vssa b4 nc4 vdda sg13_hv_pmos w=4u l=0.5u

* R_X
* I_U R_X / VT is ln 8 times R_X / R_P of ptat_bias scaled by I_U / 10 uA, so the step per code holds
* over temperature and the rppd corner. Tuned for r near 1.063 in the dac_law testbench.
xrx vx vssa vssa rppd w=2u l=12.64u

* EXPONENTIAL CONVERTER
* The reference group takes I_REF as a diode with its emitters on V_X. The output group shares the
* bases with its emitters on vssa, so I_OUT = I_REF exp(V_X / VT) = I_EE/4. The two groups of 48 units
* are interleaved in common centroid. Every unit draws its own area mismatch of 10 %, so the count sets
* the matching (2 % for 48 and 48). I_REF was raised with the count to keep vb fast.
xmdref vcg vcg vb vssa sg13_hv_nmos w=2u l=1u      ; one VGS over the bases, gate of the cascode
xqr1 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr2 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr3 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr4 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr5 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr6 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr7 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr8 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr9 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr10 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr11 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr12 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr13 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr14 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr15 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr16 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr17 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr18 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr19 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr20 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr21 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr22 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr23 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr24 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr25 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr26 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr27 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr28 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr29 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr30 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr31 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr32 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr33 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr34 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr35 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr36 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr37 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr38 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr39 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr40 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr41 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr42 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr43 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr44 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr45 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr46 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr47 vb vb vx vssa npn13G2 Nx=1 selft=0
xqr48 vb vb vx vssa npn13G2 Nx=1 selft=0
xqo1 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo2 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo3 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo4 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo5 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo6 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo7 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo8 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo9 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo10 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo11 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo12 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo13 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo14 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo15 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo16 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo17 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo18 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo19 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo20 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo21 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo22 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo23 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo24 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo25 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo26 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo27 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo28 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo29 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo30 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo31 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo32 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo33 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo34 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo35 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo36 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo37 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo38 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo39 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo40 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo41 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo42 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo43 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo44 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo45 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo46 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo47 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo48 vc vb vssa vssa npn13G2 Nx=1 selft=0
xmcas npt vcg vc vssa sg13_hv_nmos w=20u l=1u      ; holds the output VCE near VBE at any VDDA

* TURNAROUND, I_EE/4
xmpt npt npt vdda vdda sg13_hv_pmos w=50u l=2u       ; 100 um2 for matching
xmpt1 vtref npt vdda vdda sg13_hv_pmos w=50u l=2u
xmtref vtref vtref vssa vssa sg13_hv_nmos w=20u l=1u ng=2 ; two tail units, matched to the cell tails

* LOAD REFERENCE
* The cascode holds the drain of the load unit near VCM, so it copies the loads at their own VSD
* instead of at VSG. The follower shifts the loop node up by one VSG to the load gate.
xmlsink ns vtref vssa vssa sg13_hv_nmos w=5u l=1u    ; I_EE/16, a quarter of xmtref
xmlscas nx vcg ns vssa sg13_hv_nmos w=6u l=1u        ; holds the sink near the VDS of the tails
xmlref nd vlref vdda vdda sg13_hv_pmos w=10u l=2u    ; load unit, I_EE/16
xmlcas nx vcb nd nd sg13_hv_pmos w=20u l=1u          ; own well
xmlfol vssa nx vlref vlref sg13_hv_pmos w=40u l=1u ng=4 ; own well, wide so nx keeps the sink cascode saturated
xmlfb vlref vpb vdda vdda sg13_hv_pmos w=19u l=4u ng=19 ; 9.5 uA, pays for the 0.5 uA of the vpb start sense
xcx nx nxc cap_cmim w=8u l=8u                        ; dominant pole of the reference loop
xrz nxc vssa vssa rppd w=0.5u l=15u                   ; damping zero, a longer one leaves a slow tail

* CASCODE BIAS
* A quiet node of its own, because the load reference loop kicks whatever drives this gate.
xmcb vcb vpb vdda vdda sg13_hv_pmos w=2u l=4u ng=2   ; 1 uA
xmcbd vcb vcb vssa vssa sg13_hv_nmos w=10u l=1u
xccb vcb vssa cap_cmim w=6u l=6u

* VTAIL DRIVER
* The follower's offset goes straight into the tail current, so the pair is wide and the mirror long.
xmtt ntt vpb vdda vdda sg13_hv_pmos w=40u l=2u       ; 40 uA tail, short to keep vpb light
xmta nta vtref ntt vdda sg13_hv_pmos w=100u l=1u
xmtb vtail vtail ntt vdda sg13_hv_pmos w=100u l=1u
xmtla nta nta vssa vssa sg13_hv_nmos w=12u l=6u     ; wide, so nta sits near vtail and the offset moves little with cal
xmtlb vtail nta vssa vssa sg13_hv_nmos w=12u l=6u

* VLOAD DRIVER
xmlt nlt ndi vssa vssa sg13_hv_nmos w=3u l=2u        ; 60 uA tail
xmla nla vlref nlt vssa sg13_hv_nmos w=40u l=0.5u    ; small, a larger gate kicks vlref and rings the loop
xmlb vload vload nlt vssa sg13_hv_nmos w=40u l=0.5u
xmlla nla nla vdda vdda sg13_hv_pmos w=24u l=2u
xmllb vload nla vdda vdda sg13_hv_pmos w=24u l=2u

* VPB START
* Until vpb has come down to where the sense copy outruns its 0.5 uA sink, sns stays low and an 80 uA
* sink helps the 20 uA diode pull vpb off VDDA. The trim sources load vpb with about 3 pF.
xmps sns vpb vdda vdda sg13_hv_pmos w=2u l=4u ng=2   ; 1 uA at the final vpb, twice the sink
xmns sns ndi vssa vssa sg13_hv_nmos w=0.5u l=40u     ; 0.5 uA, the only run current of the start path
xmoffsns sns enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmbs nbs sns vpb vdda sg13_hv_pmos w=4u l=0.5u
xmbn nbs ndi vssa vssa sg13_hv_nmos w=4u l=2u        ; 80 uA while sns is low

* CAL BOOST
* While cal is high, the vtail pair gets 180 uA more tail and the vload pair 120 uA, and the extra
* current of each side is taken out again before the mirror. The mirrors keep their run currents, so
* the systematic offset of each follower, and with it the code that the calibration finds, moves by
* 0.1 LSB at most when cal falls. The line is switched at a 10 uA mirror, not at vpb or ndi, so no trim
* source sees an edge of cal. The vpc pull-up is strong, so the extra tail stops together with the
* sinks on nta and vtail. A weak one left the sinks off first, and nta and vtail kicked by nearly 5 LSB.
xmcs ncs ndi vssa vssa sg13_hv_nmos w=1u l=4u        ; 10 uA
xmcsw vpc cal ncs vssa sg13_hv_nmos w=2u l=0.5u
xmcd vpc vpc vdda vdda sg13_hv_pmos w=4u l=2u
xmcn vnc vpc vdda vdda sg13_hv_pmos w=4u l=2u
xmcnd vnc vnc vssa vssa sg13_hv_nmos w=2.5u l=2u
xmtt2 ntt vpc vdda vdda sg13_hv_pmos w=72u l=2u      ; 180 uA
xmtsa nta vnc vssa vssa sg13_hv_nmos w=22.5u l=2u    ; 90 uA
xmtsb vtail vnc vssa vssa sg13_hv_nmos w=22.5u l=2u  ; 90 uA
xmlt2 nlt vnc vssa vssa sg13_hv_nmos w=30u l=2u      ; 120 uA
xmlsa nla vpc vdda vdda sg13_hv_pmos w=24u l=2u      ; 60 uA
xmlsb vload vpc vdda vdda sg13_hv_pmos w=24u l=2u    ; 60 uA
xmoffpc vpc cal vdda vdda sg13_hv_pmos w=8u l=0.5u     ; vpc carries about 1 pF of gates
xmoffpe vpc en vdda vdda sg13_hv_pmos w=1u l=0.5u
xmoffnc vnc ncal vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffne vnc enb vssa vssa sg13_hv_nmos w=1u l=0.5u

* POWER-DOWN CLAMPS
xmoffdi ndi enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffpb vpb en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmoffcg vcg enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffvb vb enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffvc vc enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffpt npt en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmofftr vtref enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffnx nx en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmoffcb vcb enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmofflr vlref en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmofft vtail enb vssa vssa sg13_hv_nmos w=2u l=0.5u
xmoffl vload en vdda vdda sg13_hv_pmos w=4u l=0.5u

* WIRE LOAD
xcw1 vtref vssa cap_cmim w=3u l=3u
xcw2 vlref vssa cap_cmim w=3u l=3u
.ends
