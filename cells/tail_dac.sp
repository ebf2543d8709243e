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
xmsw ndi en itail vssa sg13_hv_nmos w=4u l=0.5u
xmdi ndi ndi vssa vssa sg13_hv_nmos w=5u l=2u
xmnpb vpb ndi vssa vssa sg13_hv_nmos w=5u l=2u      ; 20 uA, pulls vpb down fast at enable
xmpb vpb vpb vdda vdda sg13_hv_pmos w=40u l=4u ng=40 ; 20 uA, twenty units I_U of 1 uA

* TRIM SOURCES
xmref vcg vpb vdda vdda sg13_hv_pmos w=28.8u l=8u ng=14 ; I_REF, also the permanent part of V_X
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
xrx vx vssa vssa rppd w=2u l=12.1u

* EXPONENTIAL CONVERTER
* The reference group takes I_REF as a diode with its emitters on V_X. The output group shares the
* bases with its emitters on vssa, so I_OUT = I_REF (8/16) exp(V_X / VT). The sixteen and eight units
* are interleaved in common centroid. Eight output units keep vb light and I_REF high for settling.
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
xqo1 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo2 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo3 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo4 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo5 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo6 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo7 vc vb vssa vssa npn13G2 Nx=1 selft=0
xqo8 vc vb vssa vssa npn13G2 Nx=1 selft=0
xmcas npt vcg vc vssa sg13_hv_nmos w=20u l=1u      ; holds the output VCE near VBE at any VDDA

* TURNAROUND, I_EE/16
xmpt npt npt vdda vdda sg13_hv_pmos w=50u l=2u       ; 100 um2 for matching
xmpt1 vtref npt vdda vdda sg13_hv_pmos w=50u l=2u
xmtref vtref vtref vssa vssa sg13_hv_nmos w=5u l=1u  ; half a tail unit, I_EE/16

* LOAD REFERENCE
* The cascode holds the drain of the load unit near VCM, so it copies the loads at their own VSD
* instead of at VSG. The follower shifts the loop node up by one VSG to the load gate.
xmlsink ns vtref vssa vssa sg13_hv_nmos w=5u l=1u    ; I_EE/16
xmlscas nx vcg ns vssa sg13_hv_nmos w=6u l=1u        ; holds the sink near the VDS of the tails
xmlref nd vlref vdda vdda sg13_hv_pmos w=10u l=2u    ; load unit, I_EE/16
xmlcas nx vcb nd nd sg13_hv_pmos w=20u l=1u          ; own well
xmlfol vssa nx vlref vlref sg13_hv_pmos w=4u l=1u    ; own well
xmlfb vlref vpb vdda vdda sg13_hv_pmos w=19u l=4u ng=19 ; 9.5 uA, pays for the 0.5 uA of the vpb start sense
xcx nx nxc cap_cmim w=12u l=12u                      ; dominant pole of the reference loop
xrz nxc vssa vssa rppd w=0.5u l=25u                   ; zero near the crossover, for damping

* CASCODE BIAS
* A quiet node of its own, because the load reference loop kicks whatever drives this gate.
xmcb vcb vpb vdda vdda sg13_hv_pmos w=2u l=4u ng=2   ; 1 uA
xmcbd vcb vcb vssa vssa sg13_hv_nmos w=10u l=1u
xccb vcb vssa cap_cmim w=6u l=6u

* VTAIL DRIVER
xmtt ntt vpb vdda vdda sg13_hv_pmos w=60u l=2u       ; 60 uA tail, short to keep vpb light
xmta nta vtref ntt vdda sg13_hv_pmos w=60u l=1u
xmtb vtail vtail ntt vdda sg13_hv_pmos w=60u l=1u
xmtla nta nta vssa vssa sg13_hv_nmos w=8u l=2u
xmtlb vtail nta vssa vssa sg13_hv_nmos w=8u l=2u

* VLOAD DRIVER
xmlt nlt ndi vssa vssa sg13_hv_nmos w=22.5u l=2u     ; 90 uA tail, the load line carries about 10 pF
xmla nla vlref nlt vssa sg13_hv_nmos w=100u l=0.7u
xmlb vload vload nlt vssa sg13_hv_nmos w=100u l=0.7u
xmlla nla nla vdda vdda sg13_hv_pmos w=24u l=2u
xmllb vload nla vdda vdda sg13_hv_pmos w=24u l=2u

* VPB START
* Until vpb has come down to where the sense copy outruns its 0.5 uA sink, sns stays low and an 80 uA
* sink helps the 20 uA diode pull vpb off VDDA. The trim sources load vpb with about 3 pF.
xmps sns vpb vdda vdda sg13_hv_pmos w=2u l=4u ng=2   ; 1 uA at the final vpb, twice the sink
xmns sns ndi vssa vssa sg13_hv_nmos w=0.5u l=8u      ; 0.5 uA, the only run current of the start path
xmoffsns sns enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmbs nbs sns vpb vdda sg13_hv_pmos w=4u l=0.5u
xmbn nbs ndi vssa vssa sg13_hv_nmos w=20u l=2u       ; 80 uA while sns is low

* CAL BOOST
* While cal is high, the vtail pair gets 180 uA more tail and the vload pair 120 uA, and the extra
* current of each side is taken out again before the mirror. The mirrors keep their run currents, so
* the systematic offset of each follower, and with it the code that the calibration finds, moves by
* 0.1 LSB at most when cal falls. The line is switched at a 10 uA mirror, not at vpb or ndi, so no trim
* source sees an edge of cal. The fall of cal still drops the vtail pair's source node by about 150 mV,
* which couples into vtref and kicks vtail by some 3.5 LSB for about 30 ns.
xmcs ncs ndi vssa vssa sg13_hv_nmos w=2.5u l=2u      ; 10 uA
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
xmoffpc vpc cal vdda vdda sg13_hv_pmos w=1u l=0.5u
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
