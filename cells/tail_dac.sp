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
xmnpb vpb ndi vssa vssa sg13_hv_nmos w=5u l=2u      ; 20 uA into the pMOS reference
xmpb vpb vpb vdda vdda sg13_hv_pmos w=30.6u l=4u    ; 20 uA, 29.7 half units plus 3 % for the copies

* DAC CURRENT SOURCES
* A half unit is I_U/16 (0.674 uA), one sixteenth of an LSB of I_EE referred to the tail unit.
xmbase nbase vpb vdda vdda sg13_hv_pmos w=17u l=4u   ; 17 half units, base of 9 I_U less the cal half
xmhalf nhalf vpb vdda vdda sg13_hv_pmos w=1u l=4u    ; half unit, off during trials
xmc0 nc0 vpb vdda vdda sg13_hv_pmos w=2u l=4u
xmc1 nc1 vpb vdda vdda sg13_hv_pmos w=4u l=4u
xmc2 nc2 vpb vdda vdda sg13_hv_pmos w=8u l=4u
xmc3 nc3 vpb vdda vdda sg13_hv_pmos w=16u l=4u
xmc4 nc4 vpb vdda vdda sg13_hv_pmos w=32u l=4u

* DAC SWITCHES
* An off source is steered to vssa, not left to float up to vdda, so its drain swings little
* and kicks no charge into vpb when the code changes.
xmsbase vtref enb nbase vdda sg13_hv_pmos w=2u l=0.5u
xmshalf vtref cal nhalf vdda sg13_hv_pmos w=2u l=0.5u
xmdhalf vssa ncal nhalf vdda sg13_hv_pmos w=2u l=0.5u
xms0 vtref nb0 nc0 vdda sg13_hv_pmos w=2u l=0.5u
xmd0 vssa b0 nc0 vdda sg13_hv_pmos w=2u l=0.5u
xms1 vtref nb1 nc1 vdda sg13_hv_pmos w=2u l=0.5u
xmd1 vssa b1 nc1 vdda sg13_hv_pmos w=2u l=0.5u
xms2 vtref nb2 nc2 vdda sg13_hv_pmos w=2u l=0.5u
xmd2 vssa b2 nc2 vdda sg13_hv_pmos w=2u l=0.5u
xms3 vtref nb3 nc3 vdda sg13_hv_pmos w=2u l=0.5u
xmd3 vssa b3 nc3 vdda sg13_hv_pmos w=2u l=0.5u
xms4 vtref nb4 nc4 vdda sg13_hv_pmos w=4u l=0.5u
xmd4 vssa b4 nc4 vdda sg13_hv_pmos w=4u l=0.5u

* REFERENCE UNITS
xmtref vtref vtref vssa vssa sg13_hv_nmos w=10u l=1u    ; tail unit, I_EE/8
xmlcopy vlref vtref vssa vssa sg13_hv_nmos w=8.9u l=1u  ; 11 % under a tail unit: the load diodes run at VSG, about 0.7 V less VSD than the loads
xmlref1 vlref vlref vdda vdda sg13_hv_pmos w=10u l=2u   ; load unit, I_EE/16
xmlref2 vlref vlref vdda vdda sg13_hv_pmos w=10u l=2u   ; load unit, I_EE/16

* VTAIL DRIVER
xmtt ntt vpb vdda vdda sg13_hv_pmos w=89.04u l=4u    ; 60 uA tail
xmta nta vtref ntt vdda sg13_hv_pmos w=20u l=1u
xmtb vtail vtail ntt vdda sg13_hv_pmos w=20u l=1u
xmtla nta nta vssa vssa sg13_hv_nmos w=8u l=2u
xmtlb vtail nta vssa vssa sg13_hv_nmos w=8u l=2u

* VLOAD DRIVER
xmlt nlt ndi vssa vssa sg13_hv_nmos w=22.5u l=2u     ; 90 uA tail, the load line carries about 5 pF
xmla nla vlref nlt vssa sg13_hv_nmos w=20u l=1u
xmlb vload vload nlt vssa sg13_hv_nmos w=20u l=1u
xmlla nla nla vdda vdda sg13_hv_pmos w=24u l=2u
xmllb vload nla vdda vdda sg13_hv_pmos w=24u l=2u

* POWER-DOWN CLAMPS
xmoffdi ndi enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffpb vpb en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmofftr vtref enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmofflr vlref en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmofft vtail enb vssa vssa sg13_hv_nmos w=2u l=0.5u
xmoffl vload en vdda vdda sg13_hv_pmos w=4u l=0.5u

* WIRE LOAD
xcw1 vtref vssa cap_cmim w=3u l=3u
xcw2 vlref vssa cap_cmim w=3u l=3u
.ends
