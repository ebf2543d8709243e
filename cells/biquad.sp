.subckt biquad inp inn outp outn vcm vtail vload en enb vdda vssa

* INTEGRATORS
x1 inp inn n1p n1n n1p n1n vcm vtail vload en enb vdda vssa doublet_gm
x2 outn outp n1p n1n n1p n1n vcm vtail vload en enb vdda vssa doublet_gm
x3 n1p n1n outp outn outp outn vcm vtail vload en enb vdda vssa doublet_gm
x4 outn outp outp outn outp outn vcm vtail vload en enb vdda vssa doublet_gm

* NODE 1
xc1a n1p n1n cap_cmim w=41.34u l=41.34u ; C1 half, plates swapped in pairs
xc1b n1n n1p cap_cmim w=41.34u l=41.34u
cw1p n1p vssa 20f ; wire load
cw1n n1n vssa 20f ; wire load

* NODE 2
xc2a outp outn cap_cmim w=28.28u l=28.28u ; C2 half
xc2b outn outp cap_cmim w=28.28u l=28.28u
cw2p outp vssa 20f ; wire load
cw2n outn vssa 20f ; wire load
.ends
