Differential output noise from 10 kHz to 100 MHz, filter at the nominal code with the buffer into 2 pF
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.param code=9
.include benches/static_common.inc

einp inp_source 0 vcm 0 1
vinp inp_drive inp_source dc 0 ac 1
rinp inp_drive inp 100
einn inn_source 0 vcm 0 1
rinn inn_source inn 100

.control
noise v(outp,outn) vinp dec 20 10k 100meg
setplot noise2
let vn_out_uv = onoise_total * 1e6
echo "vn_out_uv = $&vn_out_uv"
.endc
.end
