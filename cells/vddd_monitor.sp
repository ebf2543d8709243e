.subckt vddd_monitor vok vdda vddd vssa

* SENSE NODE
* The pull-up stack has its gates on vddd, so it weakens once vddd is up.
xpw1 vdda vddd pw1 vdda sg13_hv_pmos w=0.15u l=50u    $ minimum width keeps the channel charge low, about 50 nA
xpw2 pw1 vddd sense vdda sg13_hv_pmos w=0.15u l=50u
xcpw pw1 vssa cap_cmim w=2u l=2u                      $ wire load along the stack
xnd sense vddd vssa vssa sg13_hv_nmos w=0.15u l=5u     $ DC trip 0.70 V (ff, 125 C, 3.0 V) to 1.00 V (ss, -40 C)

* Sense is tied to vdda by a capacitor, so it follows a VDDA ramp while vddd is absent and the weak pull-up lags.
xcsense vdda sense cap_cmim w=3.6u l=3.6u             $ about 20 fF

* SCHMITT TRIGGER
* Strong pMOS and weak nMOS put both thresholds high, so a falling sense node trips after a short swing.
xps1 vdda sense ps vdda sg13_hv_pmos w=2u l=0.45u
xps2 ps sense trip vdda sg13_hv_pmos w=2u l=0.45u
xns2 trip sense ns vssa sg13_hv_nmos w=0.3u l=2u
xns1 ns sense vssa vssa sg13_hv_nmos w=0.3u l=2u
xpf ps trip vssa vdda sg13_hv_pmos w=0.3u l=0.45u      $ hysteresis feedback
xnf ns trip vdda vssa sg13_hv_nmos w=0.3u l=0.45u      $ hysteresis feedback

* OUTPUT BUFFER
xpb1 tripb trip vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xnb1 tripb trip vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xpb2 vok tripb vdda vdda sg13_hv_pmos w=2u l=0.45u      $ drives vok of 13 shifters
xnb2 vok tripb vssa vssa sg13_hv_nmos w=1u l=0.45u
xcwire vok vssa cap_cmim w=3.6u l=3.6u                    $ wire load, about 20 fF
.ends
