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

* BIAS MIRRORS
xnb icmp icmp vssa vssa sg13_hv_nmos w=4u l=1u             $ 20 uA reference diode
xnboff icmp enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u      $ parks the nMOS mirrors when off
xnm1 pbias icmp vssa vssa sg13_hv_nmos w=2u l=1u           $ 10 uA into the pMOS diode
xpb pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u
xpboff pbias en vdda vdda sg13_hv_pmos w=0.5u l=0.45u      $ parks the pMOS mirrors when off

* CASCODE GATE
* The gate sits a fixed drop above the tails, so the HBT collectors follow the input
* common mode and VCE stays near 0.9 V at every temperature. One stack feeds each tail
* to keep the two pairs at equal current.
xpcg1 vcas pbias vdda vdda sg13_hv_pmos w=4u l=1u          $ 10 uA down each stack
xpcg2 vcas pbias vdda vdda sg13_hv_pmos w=4u l=1u
xncd1 vcas vcas cas_in vssa sg13_hv_nmos w=2u l=0.45u      $ a fifth of the cascode, same density
xncd2 vcas vcas cas_ref vssa sg13_hv_nmos w=2u l=0.45u
xrcs1 cas_in tail_in vssa rppd w=0.5u l=200u               $ 104 kohm, 1.04 V at 10 uA
xrcs2 cas_ref tail_ref vssa rppd w=0.5u l=200u
xncoff vcas enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u      $ cascodes hard off in standby
xccas vcas vssa cap_cmim w=12u l=12u                        $ 215 fF, holds the cascode gate against switch kicks

* THRESHOLD SWITCH
* During auto-zero both reference bases sit on refn, so only the offset is stored and not V_TH.
* It flips only after the auto-zero switches have opened, because the preamplifier output
* moves by hundreds of millivolts as soon as V_TH appears.
xnsr1 refp azddb rbp vssa sg13_hv_nmos w=1u l=0.45u
xpsr1 refp azdd rbp vdda sg13_hv_pmos w=2u l=0.45u
xnsr2 refn azdd rbp vssa sg13_hv_nmos w=1u l=0.45u
xpsr2 refn azddb rbp vdda sg13_hv_pmos w=2u l=0.45u
xnsr3 refn vdda rbn vssa sg13_hv_nmos w=1u l=0.45u        $ always on, same base-current drop as refp
xpsr3 refn vssa rbn vdda sg13_hv_pmos w=2u l=0.45u

* PREAMPLIFIER
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K
xq1 cp inp e1 vssa npn13G2 Nx=1 selft=0                    $ unit HBT, 25 uA at balance
xq2 cn inn e2 vssa npn13G2 Nx=1 selft=0
xq3 cn rbp e3 vssa npn13G2 Nx=1 selft=0
xq4 cp rbn e4 vssa npn13G2 Nx=1 selft=0
xre1 e1 tail_in vssa rppd w=0.5u l=13.5u                   $ 7 kohm, I_EE R_E = 0.35 V for a 300 mV range
xre2 e2 tail_in vssa rppd w=0.5u l=13.5u
xre3 e3 tail_ref vssa rppd w=0.5u l=13.5u
xre4 e4 tail_ref vssa rppd w=0.5u l=13.5u
xnt1 tail_in icmp vssa vssa sg13_hv_nmos w=12u l=1u        $ 60 uA, 50 uA for the pair and 10 uA for its stack
xnt2 tail_ref icmp vssa vssa sg13_hv_nmos w=12u l=1u
xnc1 d1p vcas cp vssa sg13_hv_nmos w=10u l=0.45u           $ cascode, holds VCE while d1p swings
xnc2 d1n vcas cn vssa sg13_hv_nmos w=10u l=0.45u
xrl1 vdda d1p vssa rppd w=0.5u l=23u                       $ 12 kohm, low enough to keep the cascode saturated at full switch
xrl2 vdda d1n vssa rppd w=0.5u l=23u

* SECOND STAGE
xnp1 d2n d1p s2 vssa sg13_hv_nmos w=4u l=0.45u
xnp2 d2p d1n s2 vssa sg13_hv_nmos w=4u l=0.45u
xnt3 s2 icmp vssa vssa sg13_hv_nmos w=8u l=1u              $ 40 uA
xrl3 vdda d2p vssa rppd w=0.5u l=38u                       $ 20 kohm
xrl4 vdda d2n vssa rppd w=0.5u l=38u
xcw_d2p d2p vssa cap_cmim w=3u l=3u                        $ wire load
xcw_d2n d2n vssa cap_cmim w=3u l=3u                        $ wire load

* AUTO-ZERO
* The bias switches open first and the shorting switch a gate delay later, so their
* charge lands on both latch inputs alike.
xcazp d2p lp cap_cmim w=8u l=8u                            $ 100 fF against about 5 fF of latch gate
xcazn d2n ln cap_cmim w=8u l=8u
xsazp lp azb vcas vdda sg13_hv_pmos w=1u l=0.45u
xsazn ln azb vcas vdda sg13_hv_pmos w=1u l=0.45u
xsazs lp azdb ln vdda sg13_hv_pmos w=1u l=0.45u

* STRONGARM LATCH
xntl sa_tail strobe vssa vssa sg13_hv_nmos w=4u l=0.45u
xnin1 sx1 lp sa_tail vssa sg13_hv_nmos w=4u l=0.45u
xnin2 sx2 ln sa_tail vssa sg13_hv_nmos w=4u l=0.45u
xnx1 so1 so2 sx1 vssa sg13_hv_nmos w=2u l=0.45u
xnx2 so2 so1 sx2 vssa sg13_hv_nmos w=2u l=0.45u
xpx1 so1 so2 vdda vdda sg13_hv_pmos w=2u l=0.45u
xpx2 so2 so1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xpr1 so1 strobe vdda vdda sg13_hv_pmos w=1u l=0.45u
xpr2 so2 strobe vdda vdda sg13_hv_pmos w=1u l=0.45u
xpr3 sx1 strobe vdda vdda sg13_hv_pmos w=1u l=0.45u
xpr4 sx2 strobe vdda vdda sg13_hv_pmos w=1u l=0.45u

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
