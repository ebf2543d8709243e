.subckt level_down in out vdda vddd vssa

* THICK-OXIDE INPUT STAGE
* Both devices run from vddd, so the gate takes the full VDDA swing while the drain never exceeds vddd.
xph mid in vddd vddd sg13_hv_pmos w=2u l=0.45u    $ wide, only vddd of gate drive at slow_cold
xnh mid in vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* CORE OUTPUT
xpo out mid vddd vddd sg13_lv_pmos w=1.12u l=0.13u
xno out mid vssa vssa sg13_lv_nmos w=0.74u l=0.13u
.ends
