comparator threshold error after auto-zero

.option method=gear reltol=1e-4 rshunt=1e12
.param vth=0.2 dsearch=0 cramp=3.4p cwire=20f tramp=79.8n

* SUPPLIES AND COMMON MODE
vdda vdda 0 {vdd}
bvcm vcm 0 v = temper < 27 ? 1.53 + (temper - 27)*0.00164 : 1.53 + (temper - 27)*0.00143
bicmp vdda icmp i = temper < 27 ? 20u + (temper - 27)*0.0896u : 20u + (temper - 27)*0.0918u

* REFERENCE STRING
* Taps as ideal sources behind the 5 kohm of the string, so base current counts as error.
bthp thp 0 v = v(vcm) + {vth}/2
bthn thn 0 v = v(vcm) - {vth}/2
rthp thp refp 5k
rthn thn refn 5k

* REPLICA RAMP
* G5 as a current into C_R with its reset switch and common-mode loop. The charge that the
* comparator draws from or kicks into C_R then shows up in the threshold error.
vwin win 0 pwl(0 0 40.2n 0 40.21n 1 119.99n 1 120n 0)
bramp rampn rampp i = v(win)*{(cramp + cwire/2)*(vth + dsearch)/tramp}
cramp rampp rampn {cramp}
cwp rampp 0 {cwire}
cwn rampn 0 {cwire}
brst rampp rampn i = v(az)/{vdd}*(v(rampp) - v(rampn))/300
bcmp 0 rampp i = 1m*(v(vcm) - (v(rampp) + v(rampn))/2)
bcmn 0 rampn i = 1m*(v(vcm) - (v(rampp) + v(rampn))/2)

* CONTROLS
vaz az_src 0 pulse(0 {vdd} 0 200p 200p 40n 140n)
vstrobe strobe_src 0 pulse(0 {vdd} 120n 200p 200p 20n 140n)
raz az_src az 100
rstrobe strobe_src strobe 100
ven en 0 {vdd}

xcmp rampp rampn refp refn az strobe en out icmp vdda 0 comparator

.control
save v(out) v(vdda)
set low = -32e-3
set high = 32e-3

* BISECTION ON THE RAMP END
* Every step is a fresh trial from the auto-zero, so the previous decision cannot bias it.
foreach step 1 2 3 4 5 6 7 8 9 10 11
  let mid = ($low + $high)/2
  set midv = "$&mid"
  alterparam dsearch = $midv
  reset
  tran 20p 134n
  meas tran vdd_s find v(vdda) at=1n
  meas tran vout_s find v(out) at=134n
  if vout_s gt vdd_s/2
    set high = $midv
  else
    set low = $midv
  end
end

* A flip outside the range is printed as the range end
let error = ($low + $high)/2*1e3
echo "vth_error_mv = $&error"
.endc
.end
