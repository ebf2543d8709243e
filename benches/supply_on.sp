Current from both supplies once calibrated, after a wake-up from power-down with 30 mV held at the input
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.include benches/wakeup_common.inc
.include benches/wakeup_release.inc
.include benches/held_input.inc
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
.csparam done_level={vddd/2}

* The current settles within 300 ns of cal_done. The run goes on 800 ns past it, and the post
* averages the last 400 ns.
.control
save v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
stop when v(cal_done) > $&done_level
tran 0.2n 5u 0 2n
let settled = time[length(time)-1] + 800n
delete all
stop when time > $&settled
resume
write supply_on.raw
.endc
.end
