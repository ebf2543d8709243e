.subckt comparator inp inn refp refn az strobe en out icmp vdda vssa

* CONTROL INVERTERS
xpen enb en vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xnen enb en vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpaz azb az vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xnaz azb az vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpaz2 azd azb vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xnaz2 azd azb vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpaz3 azdb azd vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xnaz3 azdb azd vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpaz4 azdd azdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xnaz4 azdd azdb vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpaz5 azddb azdd vdda vdda sg13_hv_pmos w=1u l=0.45u
xnaz5 azddb azdd vssa vssa sg13_hv_nmos w=0.6u l=0.45u
xpaz6 azt azddb vdda vdda sg13_hv_pmos w=1u l=0.45u
xnaz6 azt azddb vssa vssa sg13_hv_nmos w=0.6u l=0.45u
xpaz7 aztb azt vdda vdda sg13_hv_pmos w=1u l=0.45u
xnaz7 aztb azt vssa vssa sg13_hv_nmos w=0.6u l=0.45u

* STROBE DELAY
* The latch fires about 6 ns after strobe rises, once the preamplifier has caught up with the
* held ramp. At the pin edge the preamplifier still trails a 2.5 mV/ns ramp by about 8 mV.
xpst1 std1 strobe vdda vdda sg13_hv_pmos w=0.5u l=2u
xnst1 std1 strobe vssa vssa sg13_hv_nmos w=0.5u l=2u
xcst1 std1 vssa cap_cmim w=5u l=5u
xpst2 std2 std1 vdda vdda sg13_hv_pmos w=0.5u l=2u
xnst2 std2 std1 vssa vssa sg13_hv_nmos w=0.5u l=2u
xcst2 std2 vssa cap_cmim w=5u l=5u
xpst3 std3 std2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xnst3 std3 std2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xpst4 clk std3 vdda vdda sg13_hv_pmos w=4u l=0.45u
xnst4 clk std3 vssa vssa sg13_hv_nmos w=2u l=0.45u

* BIAS MIRRORS
* The series switch lets the ptat_bias output float up while the comparator is off, so no current flows.
xnsw nbias en icmp vssa sg13_hv_nmos w=4u l=0.5u
xnb nbias nbias vssa vssa sg13_hv_nmos w=4u l=1u           $ 20 uA reference diode
xnboff nbias enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u     $ parks the nMOS mirrors when off
xnm1 pbias nbias vssa vssa sg13_hv_nmos w=2u l=1u          $ 10 uA into the pMOS diode
xpb pbias pbias vdda vdda sg13_hv_pmos w=40u l=1u          $ wide, for a low VDSAT in the stack sources
xpboff pbias en vdda vdda sg13_hv_pmos w=0.5u l=0.45u      $ parks the pMOS mirrors when off

* CASCODE GATE
* The gate sits a fixed drop above the tails, so the HBT collectors follow the input
* common mode. The drop is PTAT, so VCE runs from about 0.5 V cold to 0.9 V hot, and the
* stack stays low enough for its pMOS source at 3.6 V. One stack feeds each tail to keep
* the two pairs at equal current.
xpcg1 vcas pbias vdda vdda sg13_hv_pmos w=40u l=1u         $ 10 uA down each stack, 15 uA at fast_hot
xpcg2 vcas pbias vdda vdda sg13_hv_pmos w=40u l=1u
xncd1 vcas vcas cas_in vssa sg13_hv_nmos w=2u l=0.45u      $ a fifth of the cascode, same density
xncd2 vcas vcas cas_ref vssa sg13_hv_nmos w=2u l=0.45u
xrcs1 cas_in tail_in vssa rppd w=0.5u l=125u               $ 65 kohm, 0.65 V at 10 uA and 0.96 V at fast_hot, so an input HBT switched off stays under 1.5 V
xrcs2 cas_ref tail_ref vssa rppd w=0.5u l=125u
xncoff vcas enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u      $ cascodes hard off in standby
xccas vcas vssa cap_cmim w=12u l=12u                        $ 215 fF, holds the cascode gate against switch kicks

* INPUT SWITCH
* During auto-zero the signal pair sits on refp and refn like the reference pair, so the stored
* value holds both pairs at their decision point and their gain mismatch at V_TH cancels. The
* switch moves only after the shorting switch has opened, and breaks before it makes.
xnsp1 refp azdd b1 vssa sg13_hv_nmos w=1u l=0.45u
xpsp1 refp azddb b1 vdda sg13_hv_pmos w=2u l=0.45u
xnsn1 refn azdd b2 vssa sg13_hv_nmos w=1u l=0.45u
xpsn1 refn azddb b2 vdda sg13_hv_pmos w=2u l=0.45u
xnsp2 inp aztb b1 vssa sg13_hv_nmos w=1u l=0.45u
xpsp2 inp azt b1 vdda sg13_hv_pmos w=2u l=0.45u
xnsn2 inn aztb b2 vssa sg13_hv_nmos w=1u l=0.45u
xpsn2 inn azt b2 vdda sg13_hv_pmos w=2u l=0.45u

* PREAMPLIFIER
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K
xq1 cp b1 e1 vssa npn13G2 Nx=1 selft=0                    $ unit HBT, 25 uA at balance
xq2 cn b2 e2 vssa npn13G2 Nx=1 selft=0
xq3 cn refp e3 vssa npn13G2 Nx=1 selft=0
xq4 cp refn e4 vssa npn13G2 Nx=1 selft=0
xre1 e1 tail_in vssa rppd w=0.5u l=13.5u                   $ 7 kohm, I_EE R_E = 0.35 V for a 300 mV range
xre2 e2 tail_in vssa rppd w=0.5u l=13.5u
xre3 e3 tail_ref vssa rppd w=0.5u l=13.5u
xre4 e4 tail_ref vssa rppd w=0.5u l=13.5u
xnt1 tail_in nbias vssa vssa sg13_hv_nmos w=12u l=1u        $ 60 uA, 50 uA for the pair and 10 uA for its stack
xnt2 tail_ref nbias vssa vssa sg13_hv_nmos w=12u l=1u
xnc1 d1p vcas cp vssa sg13_hv_nmos w=10u l=0.45u           $ cascode, holds VCE while d1p swings
xnc2 d1n vcas cn vssa sg13_hv_nmos w=10u l=0.45u
xrl1 vdda d1p vssa rppd w=0.5u l=30.5u                     $ 16 kohm, low enough to keep the cascode saturated at full switch
xrl2 vdda d1n vssa rppd w=0.5u l=30.5u

* SECOND STAGE
xnp1 d2n d1p s2 vssa sg13_hv_nmos w=8u l=0.9u           $ long, so the offset it adds stays well inside the third stage's range
xnp2 d2p d1n s2 vssa sg13_hv_nmos w=8u l=0.9u
xnt3 s2 nbias vssa vssa sg13_hv_nmos w=8u l=1u              $ 40 uA
xrl3 vdda d2p vssa rppd w=0.5u l=38u                       $ 20 kohm
xrl4 vdda d2n vssa rppd w=0.5u l=38u
xcw_d2p d2p vssa cap_cmim w=3u l=3u                        $ wire load
xcw_d2n d2n vssa cap_cmim w=3u l=3u                        $ wire load

* THIRD STAGE
* The gain ahead of the latch went from 4.7 to about 23, because the StrongARM has about
* 20 mV of offset of its own that the auto-zero cannot reach.
xnp3 d3n d2p s3 vssa sg13_hv_nmos w=8u l=0.9u
xnp4 d3p d2n s3 vssa sg13_hv_nmos w=8u l=0.9u
xnt4 s3 nbias vssa vssa sg13_hv_nmos w=8u l=1u             $ 40 uA
xrl5 vdda d3p vssa rppd w=0.5u l=57u                       $ 30 kohm
xrl6 vdda d3n vssa rppd w=0.5u l=57u
xcw_d3p d3p vssa cap_cmim w=3u l=3u                        $ wire load
xcw_d3n d3n vssa cap_cmim w=3u l=3u                        $ wire load

* AUTO-ZERO
* The bias switches open first and the shorting switch a gate delay later, so their
* charge lands on both latch inputs alike. The latch inputs are biased from the third
* stage's common source, well below VDDA. Biased from vcas through pMOS switches, they rose
* above VDDA at fast_hot while the preamplifier swung at the start of the ramp, and the drain
* junctions of the switches drained the capacitors (4.8 mV of threshold error).
xcazp d3p lp cap_cmim w=8u l=8u                            $ 100 fF against about 15 fF of latch gate
xcazn d3n ln cap_cmim w=8u l=8u
xsazp lp azd s3 vssa sg13_hv_nmos w=1u l=0.45u
xsazn ln azd s3 vssa sg13_hv_nmos w=1u l=0.45u
xsazs lp azdb ln vdda sg13_hv_pmos w=1u l=0.45u

* STRONGARM LATCH
xntl sa_tail clk vssa vssa sg13_hv_nmos w=4u l=0.45u
xnin1 sx1 lp sa_tail vssa sg13_hv_nmos w=8u l=0.9u           $ four times the first cut's area
xnin2 sx2 ln sa_tail vssa sg13_hv_nmos w=8u l=0.9u
xnx1 so1 so2 sx1 vssa sg13_hv_nmos w=4u l=0.9u
xnx2 so2 so1 sx2 vssa sg13_hv_nmos w=4u l=0.9u
xpx1 so1 so2 vdda vdda sg13_hv_pmos w=4u l=0.9u
xpx2 so2 so1 vdda vdda sg13_hv_pmos w=4u l=0.9u
xpr1 so1 clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xpr2 so2 clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xpr3 sx1 clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xpr4 sx2 clk vdda vdda sg13_hv_pmos w=1u l=0.45u

* SR LATCH
* Equal inverters buffer the StrongARM outputs. Loading them with the NAND latch directly
* gave a state-dependent load and about 10 mV of hysteresis.
xpa1 a1 so1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xna1 a1 so1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xpa2 a2 so2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xna2 a2 so2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xpq1 pq a1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xpq2 q qb pq vdda sg13_hv_pmos w=2u l=0.45u
xnq1 q a1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xnq2 q qb vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xpqb1 pqb a2 vdda vdda sg13_hv_pmos w=2u l=0.45u
xpqb2 qb q pqb vdda sg13_hv_pmos w=2u l=0.45u
xnqb1 qb a2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xnqb2 qb q vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xnqoff q enb vssa vssa sg13_hv_nmos w=1u l=0.45u            $ parks the latch when off, so no operating point sits on its metastable point

* OUTPUT
xpo1 po qb vdda vdda sg13_hv_pmos w=2u l=0.45u
xpo2 out enb po vdda sg13_hv_pmos w=2u l=0.45u
xno1 out qb vssa vssa sg13_hv_nmos w=1u l=0.45u
xno2 out enb vssa vssa sg13_hv_nmos w=1u l=0.45u
.ends
