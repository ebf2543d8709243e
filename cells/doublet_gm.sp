.subckt doublet_gm inp inn outp outn senp senn vcm vtail vload en enb vdda vssa

* PAIR A, 4:1
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K
xq1 outn inp e1 vssa npn13G2 Nx=1 selft=0 ; unit HBT, I_EE/10 at balance
xq2 outn inp e2 vssa npn13G2 Nx=1 selft=0
xq3 outn inp e3 vssa npn13G2 Nx=1 selft=0
xq4 outn inp e4 vssa npn13G2 Nx=1 selft=0
xq5 outp inn e5 vssa npn13G2 Nx=1 selft=0
xr1 e1 ea vssa rppd w=4u l=30u ; R_E, k about 1.6 at I_EE/10, twice the area of the first cut for matching
xr2 e2 ea vssa rppd w=4u l=30u
xr3 e3 ea vssa rppd w=4u l=30u
xr4 e4 ea vssa rppd w=4u l=30u
xr5 e5 ea vssa rppd w=4u l=30u

* PAIR B, 1:4
xq6 outn inp e6 vssa npn13G2 Nx=1 selft=0
xq7 outp inn e7 vssa npn13G2 Nx=1 selft=0
xq8 outp inn e8 vssa npn13G2 Nx=1 selft=0
xq9 outp inn e9 vssa npn13G2 Nx=1 selft=0
xq10 outp inn e10 vssa npn13G2 Nx=1 selft=0
xr6 e6 eb vssa rppd w=4u l=30u
xr7 e7 eb vssa rppd w=4u l=30u
xr8 e8 eb vssa rppd w=4u l=30u
xr9 e9 eb vssa rppd w=4u l=30u
xr10 e10 eb vssa rppd w=4u l=30u

* TAILS
xmta1 ta vtail vssa vssa sg13_hv_nmos w=10u l=1u ; tail unit, I_EE/8
xmta2 ta vtail vssa vssa sg13_hv_nmos w=10u l=1u
xmta3 ta vtail vssa vssa sg13_hv_nmos w=10u l=1u
xmta4 ta vtail vssa vssa sg13_hv_nmos w=10u l=1u
xmtb1 tb vtail vssa vssa sg13_hv_nmos w=10u l=1u
xmtb2 tb vtail vssa vssa sg13_hv_nmos w=10u l=1u
xmtb3 tb vtail vssa vssa sg13_hv_nmos w=10u l=1u
xmtb4 tb vtail vssa vssa sg13_hv_nmos w=10u l=1u

* FED-FORWARD LOADS
xmlp1 dp vload vdda vdda sg13_hv_pmos w=10u l=2u ; load unit, I_EE/16
xmlp2 dp vload vdda vdda sg13_hv_pmos w=10u l=2u
xmlp3 dp vload vdda vdda sg13_hv_pmos w=10u l=2u
xmlp4 dp vload vdda vdda sg13_hv_pmos w=10u l=2u
xmlp5 dp vload vdda vdda sg13_hv_pmos w=10u l=2u
xmlp6 dp vload vdda vdda sg13_hv_pmos w=10u l=2u
xmlp7 dp vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln1 dn vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln2 dn vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln3 dn vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln4 dn vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln5 dn vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln6 dn vload vdda vdda sg13_hv_pmos w=10u l=2u
xmln7 dn vload vdda vdda sg13_hv_pmos w=10u l=2u

* CM SENSE
xrsp senp cmx vssa rppd w=0.5u l=600u ; 2 x 312k, keeps Gm/go near 300
xrsn senn cmx vssa rppd w=0.5u l=600u
xcsp senp cmx cap_cmim w=6u l=6u ; bypass for the CM loop
xcsn senn cmx cap_cmim w=6u l=6u

* CMFB
xmct ctd vtail vssa vssa sg13_hv_nmos w=10u l=1u ; tail unit, I_EE/8
xmcs vdda cmx ct vssa sg13_hv_nmos w=10u l=1u ; tail unit, narrow for CM loop margin at ff and -40 C
xmcr cd vcm ct vssa sg13_hv_nmos w=10u l=1u
xmcd cd cd vdda vdda sg13_hv_pmos w=10u l=2u ; load unit, I_EE/16 at balance
xmcp dp cd vdda vdda sg13_hv_pmos w=10u l=2u ; 1:1, I_EE/16 per side
xmcn dn cd vdda vdda sg13_hv_pmos w=10u l=2u

* CM LOOP COMPENSATION
xccp outp vssa cap_cmim w=8u l=40u ; sets the CM crossover below the mirror pole, which falls with the code
xccn outn vssa cap_cmim w=8u l=40u

* OUTPUT CLAMP
xqcp outp outp outn vssa npn13G2 Nx=1 selft=0 ; one VBE of differential swing
xqcn outn outn outp vssa npn13G2 Nx=1 selft=0

* ENABLE SWITCHES
* Tails and loads are switched in their drains and their gates stay on vtail and vload. Switched
* gates dumped their charge on both lines at every start, the loads lagged the tails, and the
* integrating nodes fell and overshot until G3 saw 1.6 V.
xmsa ea en ta vssa sg13_hv_nmos w=10u l=1u ; tail unit, 0.05 to 0.12 V of drop at the calibrated codes
xmsb eb en tb vssa sg13_hv_nmos w=10u l=1u
xmsc ct en ctd vssa sg13_hv_nmos w=10u l=1u ; in the drain too, in the source it took 13 to 18 % of the CMFB tail at ss and 125 C
xmsp outp enb dp vdda sg13_hv_pmos w=10u l=0.5u ; 0.27 V of drop at typical, up to 0.55 V at code 31
xmsn outn enb dn vdda sg13_hv_pmos w=10u l=0.5u
xmonp outp enb vcm vssa sg13_hv_nmos w=1u l=0.5u ; small, it loads the integrating node
xmopp outp en vcm vdda sg13_hv_pmos w=1u l=0.5u
xmonn outn enb vcm vssa sg13_hv_nmos w=1u l=0.5u
xmopn outn en vcm vdda sg13_hv_pmos w=1u l=0.5u
.ends
