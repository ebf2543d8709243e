Third harmonic for 30 mV peak differential at 2 MHz, filter with buffer, bias and DAC at the nominal code
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.param code=9
.include benches/static_common.inc

einp inp_source 0 vcm 0 1
vinp inp_drive inp_source sin(0 15m 2meg)
rinp inp_drive inp 100
einn inn_source 0 vcm 0 1
vinn inn_drive inn_source sin(0 -15m 2meg)
rinn inn_drive inn 100

.control
save v(outp) v(outn)
tran 0.5n 2.5u 0 0.5n
write hd3.raw
.endc
.end
