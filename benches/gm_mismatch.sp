doublet_gm transconductance over mismatch
.option method=gear reltol=1e-4
.include benches/gm_mismatch_common.inc

xdut inp inn outp outn outp outn vcm vtail vload en enb vdut 0 doublet_gm
.end
