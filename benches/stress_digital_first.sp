Highest npn13G2 collector-emitter voltage with VDDD ramped first, through power-down, standby, wake-up, run, overload and back
.param first=1
.include benches/stress_common.inc
.end
