.subckt replica vcm vref vtail vload en enb rst rstb chop chopb strobe rampp rampn thp thn vdda vssa

* REFERENCE CURRENT
* Only the string's ratio sets the ramp threshold, so I_REF needs no precision.
xrref vref nref vssa rppd w=1u l=70u                  ; R_REF, about 18 uA from 1.2 V
xmref nref nref nrefs vssa sg13_hv_nmos w=4u l=2u     ; I_REF diode
xmrefen nrefs en vssa vssa sg13_hv_nmos w=4u l=0.45u  ; enable, matched in the sink legs
xmsink thn nref nsinks vssa sg13_hv_nmos w=4u l=2u    ; string sink
xmsinken nsinks en vssa vssa sg13_hv_nmos w=4u l=0.45u
xmcopy ncopy nref ncopys vssa sg13_hv_nmos w=4u l=2u  ; feeds the top mirror
xmcopyen ncopys en vssa vssa sg13_hv_nmos w=4u l=0.45u
xmpdiode ncopy ncopy vdda vdda sg13_hv_pmos w=8u l=2u
xmsource thp ncopy vdda vdda sg13_hv_pmos w=8u l=2u   ; string source
xmpoff ncopy en vdda vdda sg13_hv_pmos w=1u l=0.45u   ; off: mirror gate to vdda

* RATIO STRING, MIDPOINT ON VCM
* Twenty equal units: V_TH spans eighteen, V_R two, so V_TH/V_R = 9 + 1.
xrt1 thp t1 vssa rppd w=2u l=3.7u
xrt2 t1 t2 vssa rppd w=2u l=3.7u
xrt3 t2 t3 vssa rppd w=2u l=3.7u
xrt4 t3 t4 vssa rppd w=2u l=3.7u
xrt5 t4 t5 vssa rppd w=2u l=3.7u
xrt6 t5 t6 vssa rppd w=2u l=3.7u
xrt7 t6 t7 vssa rppd w=2u l=3.7u
xrt8 t7 t8 vssa rppd w=2u l=3.7u
xrt9 t8 vrp vssa rppd w=2u l=3.7u
xrrp vrp vcm vssa rppd w=2u l=3.7u
xrrn vcm vrn vssa rppd w=2u l=3.7u
xrb9 vrn b8 vssa rppd w=2u l=3.7u
xrb8 b8 b7 vssa rppd w=2u l=3.7u
xrb7 b7 b6 vssa rppd w=2u l=3.7u
xrb6 b6 b5 vssa rppd w=2u l=3.7u
xrb5 b5 b4 vssa rppd w=2u l=3.7u
xrb4 b4 b3 vssa rppd w=2u l=3.7u
xrb3 b3 b2 vssa rppd w=2u l=3.7u
xrb2 b2 b1 vssa rppd w=2u l=3.7u
xrb1 b1 thn vssa rppd w=2u l=3.7u

* INPUT CHOPPER
xmi1 vrp chopb g5p vssa sg13_hv_nmos w=2u l=0.45u
xmi2 vrn chopb g5n vssa sg13_hv_nmos w=2u l=0.45u
xmi3 vrn chop g5p vssa sg13_hv_nmos w=2u l=0.45u
xmi4 vrp chop g5n vssa sg13_hv_nmos w=2u l=0.45u

* REPLICA TRANSCONDUCTOR
xg5 g5p g5n o5p o5n o5p o5n vcm vtail vload en enb vdda vssa doublet_gm

* HOLD GATES
* Both output paths open while strobe is high, so the comparator judges a held ramp. chop stays
* high through strobe, and the two paths go through equal NOR gates so the mid-window swap stays
* symmetric.
xpsa1 psa strobe vdda vdda sg13_hv_pmos w=2u l=0.45u
xpsa2 straight chop psa vdda sg13_hv_pmos w=2u l=0.45u
xnsa1 straight chop vssa vssa sg13_hv_nmos w=1u l=0.45u
xnsa2 straight strobe vssa vssa sg13_hv_nmos w=1u l=0.45u
xpcr1 pcr strobe vdda vdda sg13_hv_pmos w=2u l=0.45u
xpcr2 cross chopb pcr vdda sg13_hv_pmos w=2u l=0.45u
xncr1 cross chopb vssa vssa sg13_hv_nmos w=1u l=0.45u
xncr2 cross strobe vssa vssa sg13_hv_nmos w=1u l=0.45u

* OUTPUT CHOPPER
* Swapped together with the input, so the signal keeps its sign and G5's offset reverses.
xmo1 o5p straight rampp vssa sg13_hv_nmos w=8u l=0.45u
xmo2 o5n straight rampn vssa sg13_hv_nmos w=8u l=0.45u
xmo3 o5p cross rampn vssa sg13_hv_nmos w=8u l=0.45u
xmo4 o5n cross rampp vssa sg13_hv_nmos w=8u l=0.45u

* INTEGRATING CAPACITOR AND RESET
xcr rampp rampn cap_cmim w=45.04u l=45.04u                ; C_R, set for a mean of 20 MHz over ten mismatch samples
xmrst rampp rst rampn vssa sg13_hv_nmos w=40u l=0.45u ; low on-resistance: G5 drives it during reset
* Half-size dummies take back the reset switch's channel charge when it opens. Without them the
* ramp common mode dropped by about 0.3 V at each release and the comparator HBTs saw 1.59 V.
xmdp rampp rstb rampp vssa sg13_hv_nmos w=20u l=0.45u
xmdn rampn rstb rampn vssa sg13_hv_nmos w=20u l=0.45u

* WIRE LOAD
cwp rampp vssa 20f
cwn rampn vssa 20f
cwg5p g5p vssa 10f
cwg5n g5n vssa 10f
.ends replica
