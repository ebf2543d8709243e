.subckt out_buffer inp inn outp outn en ibuf vdda vssa

* ENABLE INVERTER
xmpinv enb en vdda vdda sg13_hv_pmos w=4u l=0.5u     ; high threshold, so turn-off starts early on en
xmninv enb en vssa vssa sg13_hv_nmos w=0.3u l=2u
xmpdel endel enb vdda vdda sg13_hv_pmos w=0.3u l=10u ; weak, the input switches close over about 100 ns
xcdel endel vssa cap_cmim w=7u l=7u
xmndel endel enb vssa vssa sg13_hv_nmos w=2u l=0.5u       ; strong, so the bases are still cut right after ncol starts to fall

* IBUF INPUT
* The series switch lets the ptat_bias output float up while the buffer is off, so no current flows.
xmsw ndb en ibuf vssa sg13_hv_nmos w=4u l=0.5u
xmdb ndb ndb vssa vssa sg13_hv_nmos w=5u l=1u

* CURRENT SINKS, 6 X IBUF PER SIDE
xmsp1 outp ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsp2 outp ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsp3 outp ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsp4 outp ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsp5 outp ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsp6 outp ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsn1 outn ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsn2 outn ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsn3 outn ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsn4 outn ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsn5 outn ndb vssa vssa sg13_hv_nmos w=5u l=1u
xmsn6 outn ndb vssa vssa sg13_hv_nmos w=5u l=1u

* INPUT SWITCHES
* The bases are cut from the filter nodes when off, because those are held at VCM in standby
* and would otherwise forward-bias the base-emitter junctions into the output clamps.
* They switch one inverter after the collector node, so ncol falls before the followers lose
* their current at turn-off and rises before they draw it at turn-on.
xmip bp endel inp vssa sg13_hv_nmos w=12u l=0.45u
xmin bn endel inn vssa sg13_hv_nmos w=12u l=0.45u

* FOLLOWERS
* selft=0 on every HBT: the kit's self-heating node gives NaN at zero current, and no unit heats by more than about 1 K
xqp1 ncol bp outp vssa npn13G2 Nx=1 selft=0    ; two units per side, base and emitter resistance halved for the 4 pF pole
xqp2 ncol bp outp vssa npn13G2 Nx=1 selft=0
xqn1 ncol bn outn vssa npn13G2 Nx=1 selft=0
xqn2 ncol bn outn vssa npn13G2 Nx=1 selft=0

* COLLECTOR NODE, INPUT COMMON MODE + 0.2 V
* The lift leaves room for the collector node to jump by about 0.25 V when the filter turns off and
* the inputs fall faster than the 4 pF outputs can follow.
xravp outp ecm vssa rppd w=1u l=77u    ; 20 kohm averaging pair
xravn outn ecm vssa rppd w=1u l=77u
xmst npst ndb vssa vssa sg13_hv_nmos w=5u l=4u    ; about 5 uA for the stack
xmpst npst npst vdda vdda sg13_hv_pmos w=10u l=2u
xmps ng npst vdda vdda sg13_hv_pmos w=10u l=2u
xmng ng ng na vssa sg13_hv_nmos w=2u l=0.5u        ; 5 uA, 1/48 of the follower below
xrsh na nq vssa rppd w=1u l=160u                   ; about 0.2 V lift at 5 uA
xqr nq nq ecm vssa npn13G2 Nx=1 selft=0                    ; restores the follower VBE, within VT ln 24
xmfol vdda ng ncol vssa sg13_hv_nmos w=96u l=0.5u ng=8

* POWER-DOWN CLAMPS
xmoffd ndb enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffs npst en vdda vdda sg13_hv_pmos w=2u l=0.5u
xmoffg ng enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffc ncol enb vssa vssa sg13_hv_nmos w=2u l=0.5u
xmoffbp bp enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffbn bn enb vssa vssa sg13_hv_nmos w=1u l=0.5u
xmoffop outp enb vssa vssa sg13_hv_nmos w=2u l=0.5u
xmoffon outn enb vssa vssa sg13_hv_nmos w=2u l=0.5u

* WIRE LOAD
xcw1 ncol vssa cap_cmim w=3u l=3u
.ends
