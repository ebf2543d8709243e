.subckt level_up in out outb vok vdda vddd vssa

* INPUT PHASES
xpi1 inb in vddd vddd sg13_lv_pmos w=0.84u l=0.13u
xni1 inb in vssa vssa sg13_lv_nmos w=0.55u l=0.13u
xpi2 ind inb vddd vddd sg13_lv_pmos w=0.84u l=0.13u
xni2 ind inb vssa vssa sg13_lv_nmos w=0.55u l=0.13u

* CROSS-COUPLED STAGE
xnx setb ind vssa vssa sg13_hv_nmos w=4u l=0.45u     $ wide, gate sees only 1.08 V at slow_cold
xny set inb vssa vssa sg13_hv_nmos w=4u l=0.45u
xpx setb set vdda vdda sg13_hv_pmos w=0.4u l=0.45u   $ weak, so the pull-downs win
xpy set setb vdda vdda sg13_hv_pmos w=0.4u l=0.45u

* SAFE STATE
xpv vokb vok vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xnv vokb vok vssa vssa sg13_hv_nmos w=0.3u l=0.45u

* OUTPUT GATES
xpo1 po setb vdda vdda sg13_hv_pmos w=1.5u l=0.45u
xpo2 out vokb po vdda sg13_hv_pmos w=1.5u l=0.45u
xno1 out setb vssa vssa sg13_hv_nmos w=0.6u l=0.45u
xno2 out vokb vssa vssa sg13_hv_nmos w=0.6u l=0.45u

xpb1 outb set vdda vdda sg13_hv_pmos w=0.8u l=0.45u
xpb2 outb vok vdda vdda sg13_hv_pmos w=0.8u l=0.45u
xnb1 outb set nb vssa sg13_hv_nmos w=1.2u l=0.45u
xnb2 nb vok vssa vssa sg13_hv_nmos w=1.2u l=0.45u
.ends
