Highest npn13G2 collector-emitter voltage with VDDA ramped first, through power-down, standby, wake-up, run, overload and back
.param first=0
.include benches/stress_common.inc
.end
