.subckt kutra_doublet inp inn outp outn vcm vref pd code4 code3 code2 code1 code0 bias_en filter_en cal_en rst chop strobe
+ cmp supply_ok vdda vssa vddd vddl vssd

* LOGIC SUPPLY SWITCH
* The controller's flops leak about 70 nA each at ff and 125 C, so the whole VDDD side of the IP and the
* controller (on vddl) are switched off in power-down. The monitor watches vddl, so the controller stays in
* reset until vddl is above about a quarter of VDDA again (VDDA is not checked).
xheader vddl pd vddd vddd sg13_hv_pmos w=120u l=0.45u ng=12   ; thick oxide, off leakage in pA
xdecap vddl vssd cap_cmim w=36u l=36u                          ; 2 pF, the controller's switching charge

* SUPPLY MONITOR AND DOWN-SHIFTERS
xmon vok vdda vddl vssa vddd_monitor
xdnok vok supply_ok vdda vddl vssa level_down
xdncmp cmpa cmp vdda vddl vssa level_down

* INTERFACE BUFFERS AND UP-SHIFTERS
xbc0 c0d code0 vddl vssd sg13g2_buf_1
xbc1 c1d code1 vddl vssd sg13g2_buf_1
xbc2 c2d code2 vddl vssd sg13g2_buf_1
xbc3 c3d code3 vddl vssd sg13g2_buf_1
xbc4 c4d code4 vddl vssd sg13g2_buf_1
xbbias biasd bias_en vddl vssd sg13g2_buf_1
xbfilt filtd filter_en vddl vssd sg13g2_buf_1
xbcal cald cal_en vddl vssd sg13g2_buf_1
xbrst rstd rst vddl vssd sg13g2_buf_1
xbchop chopd chop vddl vssd sg13g2_buf_1
xbstr strd strobe vddl vssd sg13g2_buf_1
xuc0 c0d b0 b0n vok vdda vddl vssa level_up
xuc1 c1d b1 b1n vok vdda vddl vssa level_up
xuc2 c2d b2 b2n vok vdda vddl vssa level_up
xuc3 c3d b3 b3n vok vdda vddl vssa level_up
xuc4 c4d b4 b4n vok vdda vddl vssa level_up
xubias biasd ben benn vok vdda vddl vssa level_up
xufilt filtd fen fenn vok vdda vddl vssa level_up
xucal cald cen cenn vok vdda vddl vssa level_up
xurst rstd rsta rstan vok vdda vddl vssa level_up
xuchop chopd chopa chopan vok vdda vddl vssa level_up
xustr strd stra stran vok vdda vddl vssa level_up

* BIAS, COMMON MODE AND TRIM
* The tail DAC runs with the bias, in standby too, so V_TAIL and V_LOAD have settled before the filter
* and the replica start. Each cell switches its own gate lines, so a live line lifts no idle cell.
xptat bhold itail icm ibuf icmp vdda vssa ptat_bias
xcm bhold icm vcm vdda vssa cm_ref
xdac b0 b1 b2 b3 b4 cen bhold itail vtail vload vdda vssa tail_dac

* SIGNAL PATH
* The loads' drain switches get a slow falling enb, so they close after the tails' switches and
* their drain charge spreads over about 20 ns. Turn-off stays fast.
xpfs fennslow fen vdda vdda sg13_hv_pmos w=1u l=0.5u
xnfs fennslow fen vssa vssa sg13_hv_nmos w=0.3u l=6u
xfilter inp inn n2p n2n vcm vtail vload fen fennslow vdda vssa biquad
xbuffer n2p n2n outp outn fen ibuf vdda vssa out_buffer

* CALIBRATION
xreplica vcm vref vtail vload cen cenn rsta rstan chopa chopan stra rampp rampn thp thn vdda vssa replica
xcmp rampp rampn thp thn rsta stra cen cmpa icmp vdda vssa comparator

* WIRE LOAD
cwvtail vtail vssa 100f
cwvload vload vssa 100f
cwvcm vcm vssa 100f

* BIAS HOLD
* pd resets bias_en and filter_en together, and fen, with its many gates, falls last. The bias is
* therefore held for 35 to 90 ns at 3.6 V after ben falls, so the filter is off with its nodes on
* VCM before V_TAIL, V_LOAD and VCM go. bhold follows ben through the resistor at DC, so the
* operating points see the same enable as without the hold.
* Keep these devices last, so the mismatch draws of every device above stay as they were.
xpib benb ben vdda vdda sg13_hv_pmos w=1u l=0.5u
xnib benb ben vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xpup bhold benb vdda vdda sg13_hv_pmos w=2u l=0.5u ; fast turn-on
xrh bhold ben vssa rhigh w=0.5u l=100u ; 270 kohm, sets the hold with xch and the enable gates
xch bhold vssa cap_cmim w=7u l=7u
.ends kutra_doublet
