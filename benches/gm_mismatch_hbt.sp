doublet_gm transconductance over mismatch of its HBTs alone
.option method=gear reltol=1e-4

* Copy of cells/doublet_gm.sp with mm_ok=0 on every device but the HBTs. A device with mm_ok=0
* draws no random number, so each one is followed by a keeper of the same kind and size, tied to
* vssa, that takes its draws. The HBTs then get exactly the area factors of gm_mismatch.sp at
* the same seed.
.subckt doublet_gm_hbt inp inn outp outn senp senn vcm vtail vload en enb vdda vssa

* PAIR A, 4:1
xq1 outn inp e1 vssa npn13G2 Nx=1 selft=0 ; unit HBT, I_EE/10 at balance
xq2 outn inp e2 vssa npn13G2 Nx=1 selft=0
xq3 outn inp e3 vssa npn13G2 Nx=1 selft=0
xq4 outn inp e4 vssa npn13G2 Nx=1 selft=0
xq5 outp inn e5 vssa npn13G2 Nx=1 selft=0
xr1 e1 ea vssa rppd w=2u l=14.5u mm_ok=0
xkr1 vssa vssa vssa rppd w=2u l=14.5u
xr2 e2 ea vssa rppd w=2u l=14.5u mm_ok=0
xkr2 vssa vssa vssa rppd w=2u l=14.5u
xr3 e3 ea vssa rppd w=2u l=14.5u mm_ok=0
xkr3 vssa vssa vssa rppd w=2u l=14.5u
xr4 e4 ea vssa rppd w=2u l=14.5u mm_ok=0
xkr4 vssa vssa vssa rppd w=2u l=14.5u
xr5 e5 ea vssa rppd w=2u l=14.5u mm_ok=0
xkr5 vssa vssa vssa rppd w=2u l=14.5u

* PAIR B, 1:4
xq6 outn inp e6 vssa npn13G2 Nx=1 selft=0
xq7 outp inn e7 vssa npn13G2 Nx=1 selft=0
xq8 outp inn e8 vssa npn13G2 Nx=1 selft=0
xq9 outp inn e9 vssa npn13G2 Nx=1 selft=0
xq10 outp inn e10 vssa npn13G2 Nx=1 selft=0
xr6 e6 eb vssa rppd w=2u l=14.5u mm_ok=0
xkr6 vssa vssa vssa rppd w=2u l=14.5u
xr7 e7 eb vssa rppd w=2u l=14.5u mm_ok=0
xkr7 vssa vssa vssa rppd w=2u l=14.5u
xr8 e8 eb vssa rppd w=2u l=14.5u mm_ok=0
xkr8 vssa vssa vssa rppd w=2u l=14.5u
xr9 e9 eb vssa rppd w=2u l=14.5u mm_ok=0
xkr9 vssa vssa vssa rppd w=2u l=14.5u
xr10 e10 eb vssa rppd w=2u l=14.5u mm_ok=0
xkr10 vssa vssa vssa rppd w=2u l=14.5u

* TAIL
xmta1 ea tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmta1 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmta2 ea tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmta2 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmta3 ea tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmta3 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmta4 ea tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmta4 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmtb1 eb tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmtb1 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmtb2 eb tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmtb2 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmtb3 eb tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmtb3 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmtb4 eb tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmtb4 vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
cwe ea eb 15f ; wire load

* FED-FORWARD LOADS
xmlp1 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp1 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmlp2 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp2 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmlp3 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp3 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmlp4 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp4 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmlp5 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp5 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmlp6 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp6 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmlp7 outp lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmlp7 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln1 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln1 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln2 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln2 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln3 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln3 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln4 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln4 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln5 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln5 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln6 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln6 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmln7 outn lg vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmln7 vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u

* CM SENSE
xrsp senp cmx vssa rppd w=0.5u l=600u mm_ok=0
xkrsp vssa vssa vssa rppd w=0.5u l=600u
xrsn senn cmx vssa rppd w=0.5u l=600u mm_ok=0
xkrsn vssa vssa vssa rppd w=0.5u l=600u
xcsp senp cmx cap_cmim w=6u l=6u mm_ok=0
xkcsp vssa vssa cap_cmim w=6u l=6u
xcsn senn cmx cap_cmim w=6u l=6u mm_ok=0
xkcsn vssa vssa cap_cmim w=6u l=6u

* CMFB
xmct ct tg vssa vssa sg13_hv_nmos w=10u l=1u mm_ok=0
xkmct vssa vssa vssa vssa sg13_hv_nmos w=10u l=1u
xmcs vdda cmx ct vssa sg13_hv_nmos w=20u l=1u mm_ok=0
xkmcs vssa vssa vssa vssa sg13_hv_nmos w=20u l=1u
xmcr cd vcm ct vssa sg13_hv_nmos w=20u l=1u mm_ok=0
xkmcr vssa vssa vssa vssa sg13_hv_nmos w=20u l=1u
xmcd cd cd vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmcd vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmcp outp cd vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmcp vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u
xmcn outn cd vdda vdda sg13_hv_pmos w=10u l=2u mm_ok=0
xkmcn vssa vssa vssa vssa sg13_hv_pmos w=10u l=2u

* CM LOOP COMPENSATION
xccp outp vssa cap_cmim w=8u l=8u mm_ok=0
xkccp vssa vssa cap_cmim w=8u l=8u
xccn outn vssa cap_cmim w=8u l=8u mm_ok=0
xkccn vssa vssa cap_cmim w=8u l=8u

* OUTPUT CLAMP
xqcp outp outp outn vssa npn13G2 Nx=1 selft=0 ; one VBE of differential swing
xqcn outn outn outp vssa npn13G2 Nx=1 selft=0

* ENABLE SWITCHES
xmst tg en vtail vssa sg13_hv_nmos w=2u l=0.5u mm_ok=0
xkmst vssa vssa vssa vssa sg13_hv_nmos w=2u l=0.5u
xmpt tg enb vssa vssa sg13_hv_nmos w=1u l=0.5u mm_ok=0
xkmpt vssa vssa vssa vssa sg13_hv_nmos w=1u l=0.5u
xmsl lg enb vload vdda sg13_hv_pmos w=2u l=0.5u mm_ok=0
xkmsl vssa vssa vssa vssa sg13_hv_pmos w=2u l=0.5u
xmpl lg en vdda vdda sg13_hv_pmos w=1u l=0.5u mm_ok=0
xkmpl vssa vssa vssa vssa sg13_hv_pmos w=1u l=0.5u
xmpc cd en vdda vdda sg13_hv_pmos w=1u l=0.5u mm_ok=0
xkmpc vssa vssa vssa vssa sg13_hv_pmos w=1u l=0.5u
xmonp outp enb vcm vssa sg13_hv_nmos w=1u l=0.5u mm_ok=0
xkmonp vssa vssa vssa vssa sg13_hv_nmos w=1u l=0.5u
xmopp outp en vcm vdda sg13_hv_pmos w=1u l=0.5u mm_ok=0
xkmopp vssa vssa vssa vssa sg13_hv_pmos w=1u l=0.5u
xmonn outn enb vcm vssa sg13_hv_nmos w=1u l=0.5u mm_ok=0
xkmonn vssa vssa vssa vssa sg13_hv_nmos w=1u l=0.5u
xmopn outn en vcm vdda sg13_hv_pmos w=1u l=0.5u mm_ok=0
xkmopn vssa vssa vssa vssa sg13_hv_pmos w=1u l=0.5u
ctg tg vssa 20f ; wire load
clg lg vdda 20f ; wire load
.ends

.include benches/gm_mismatch_common.inc

xdut inp inn outp outn outp outn vcm vtail vload en enb vdut 0 doublet_gm_hbt
.end
