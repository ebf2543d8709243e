Power-down from run: wake-up from power-down with en high and 30 mV held, then pd rises with the filter running
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.include benches/wakeup_common.inc
.include benches/held_input.inc
.include benches/stress_hbts.inc
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* PD AND EN
* pd falls at 100 ns and rises again at 1.8 us, about 0.4 us after cal_done, with en high throughout.
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.3n 0 1.8u 0 1.8003u {vddd})
rpd pd_source pd 50
ven en_source 0 {vddd}
ren en_source en 50

.save v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.ben) v(xdut.bhold)
.control
tran 0.2n 2.3u 0 2n
write power_down_run.raw
.endc
.end
