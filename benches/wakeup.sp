Wake-up from power-down with 30 mV held at the input, whole circuit with the logic acting
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.include benches/wakeup_common.inc
.include benches/wakeup_release.inc
.include benches/held_input.inc
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

.control
save v(outp) v(outn) v(inp) v(inn) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
tran 0.2n 3u 0 2n
write wakeup.raw
.endc
.end
