.subckt biquad inp inn outp outn vcm vtail vload en enb vdda vssa

* INTEGRATORS
x1 inp inn n1p n1n n1p n1n vcm vtail vload en enb vdda vssa doublet_gm
x2 outn outp n1p n1n n1p n1n vcm vtail vload en enb vdda vssa doublet_gm
x3 n1p n1n outp outn outp outn vcm vtail vload en enb vdda vssa doublet_gm
x4 outn outp outp outn outp outn vcm vtail vload en enb vdda vssa doublet_gm

* NODE 1
xc1a n1p n1n cap_cmim w=39.76u l=39.76u ; C1 half, plates swapped in pairs, less what the cells' CM caps add
xc1b n1n n1p cap_cmim w=39.76u l=39.76u
cw1p n1p vssa 20f ; wire load
cw1n n1n vssa 20f ; wire load

* NODE 2
xc2a outp outn cap_cmim w=25.92u l=25.92u ; C2 half, less what the cells' CM caps add
xc2b outn outp cap_cmim w=25.92u l=25.92u
cw2p outp vssa 20f ; wire load
cw2n outn vssa 20f ; wire load
.ends
