.subckt vddd_monitor vok vdda vddd vssa

* TRIP REFERENCE
* vref is 0.254 of VDDA, set by a ratio of rhigh lengths, so the trip does not follow the MOS threshold.
* The divider is switched by vddd and draws nothing in power-down, when vref rests at VDDA.
xr1 vdda vref vssa rhigh w=0.5u l=595u                 ; 1.76 MOhm, sets the run current with xr2
xr2 vref nhys vssa rhigh w=0.5u l=196u
xrh nhys nsw vssa rhigh w=0.5u l=7u                     ; about 20 mV of hysteresis once vok is high
xnh nhys vok nsw vssa sg13_hv_nmos w=0.3u l=0.45u
xnsw nsw vddd vssa vssa sg13_hv_nmos w=4u l=0.45u       ; wide, so the drop stays in millivolts at ss and -40 C

* When nsw falls, xc2 steps vref from VDDA to about its final value instead of waiting on the divider's
* own RC of about 30 ns. It is sized against the 40 fF of resistor parasitics on vref.
xc2 vref nsw cap_cmim w=8.3u l=8.3u                     ; about 100 fF

* BIAS
xpbias pbias pbias vdda vdda sg13_hv_pmos w=1u l=2u
xrb pbias nbs vssa rhigh w=0.5u l=1200u                 ; about 0.6 uA at typical
xcb pbias nbs cap_cmim w=3.5u l=3.5u                    ; kicks pbias down on the vddd edge, past the resistor's own parasitics
xnbs nbs vddd vssa vssa sg13_hv_nmos w=1u l=0.45u

* COMPARATOR
* The input pair's wells are on vdda to keep their capacitance off tail, which must charge within nanoseconds.
xpt tail pbias vdda vdda sg13_hv_pmos w=1u l=2u
xpa det vref tail vdda sg13_hv_pmos w=2u l=1u           ; area for offset, 8 mV sigma of the trip with the divider
xpb mir vddd tail vdda sg13_hv_pmos w=2u l=1u
xnm mir mir vssa vssa sg13_hv_nmos w=0.5u l=2u
xnd det mir vssa vssa sg13_hv_nmos w=0.5u l=2u

* SENSE NODE
* xn2 is twice xnd and xp2 copies the tail, so the second stage trips where the inputs are equal.
xn2 sense det vssa vssa sg13_hv_nmos w=1u l=2u
xp2 sense pbias vdda vdda sg13_hv_pmos w=1u l=2u

* The stack holds sense at VDDA while vddd is absent and the comparator has no bias. Sense is also tied to
* vdda by xcsense, so it follows a VDDA ramp that the weak stack cannot.
xpw1 vdda vddd pw1 vdda sg13_hv_pmos w=0.15u l=50u      ; minimum width keeps the channel charge low, about 50 nA
xpw2 pw1 vddd sense vdda sg13_hv_pmos w=0.15u l=50u
xcpw pw1 vssa cap_cmim w=2u l=2u                        ; wire load along the stack
xcsense vdda sense cap_cmim w=3.6u l=3.6u               ; about 20 fF

* OUTPUT BUFFER
xpi1 sense1 sense vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xni1 sense1 sense vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpi2 vokb sense1 vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xni2 vokb sense1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpo vok vokb vdda vdda sg13_hv_pmos w=2u l=0.45u        ; drives vok of 13 shifters
xno vok vokb vssa vssa sg13_hv_nmos w=1u l=0.45u
xcwire vok vssa cap_cmim w=3.6u l=3.6u                  ; wire load, about 20 fF
.ends
