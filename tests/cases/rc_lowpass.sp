RC low-pass with a known corner, simulated by the raw-file tests
* R = 1 kohm, C = 1 nF, so the -3 dB corner is 1/(2 pi R C) = 159.155 kHz.
vin in 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set filetype=binary
ac dec 20 1k 100meg
write rc_lowpass.raw v(out)
.endc
.end
