comparator decisions, delay, offset, VCE and current

.option method=gear reltol=1e-4 rshunt=1e12
.param vth=0.2 search=0 dsearch=0

* SUPPLIES AND COMMON MODE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
bvcm vcm 0 v = temper < 27 ? 1.53 + (temper - 27)*0.00164 : 1.53 + (temper - 27)*0.00143

* REFERENCE STRING
* Taps of the string as ideal sources behind their 5 kohm source impedance.
bthp thp 0 v = v(vcm) + {vth}/2
bthn thn 0 v = v(vcm) - {vth}/2
rthp thp refp 5k
rthn thn refn 5k

* TRIALS
* Six trials of 140 ns with ramp ends at V_TH + 2, -2, +10, -10, +100 and -100 mV.
* The ramp stops at the strobe edge. In the search runs only the first trial is simulated,
* with its end at V_TH + dsearch.
vfrac frac 0 pwl(0 0 40n 0 120n 1 140n 1 140.2n 0 180n 0 260n 1 280n 1 280.2n 0 320n 0 400n 1 420n 1 420.2n 0
+ 460n 0 540n 1 560n 1 560.2n 0 600n 0 680n 1 700n 1 700.2n 0 740n 0 820n 1 840n 1)
vdelta delta 0 pwl(0 2m 140n 2m 140.2n -2m 280n -2m 280.2n 10m 420n 10m 420.2n -10m 560n -10m 560.2n 100m
+ 700n 100m 700.2n -100m 840n -100m)
bend dend 0 v = {search}*{dsearch} + (1 - {search})*v(delta)
bdp dp 0 v = v(vcm) + 0.5*v(frac)*(v(refp) - v(refn) + v(dend))
bdn dn 0 v = v(vcm) - 0.5*v(frac)*(v(refp) - v(refn) + v(dend))
rdp dp inp 100
rdn dn inn 100
vaz az_src 0 pulse(0 {vdd} 0 200p 200p 40n 140n)
vstrobe strobe_src 0 pulse(0 {vdd} 120n 200p 200p 20n 140n)
raz az_src az 100
rstrobe strobe_src strobe 100
ven en 0 {vdd}
* PTAT bias of the bias cell: 14 uA at -40 C, 20 uA at 27 C, 29 uA at 125 C
bicmp vdda icmp i = temper < 27 ? 20u + (temper - 27)*0.0896u : 20u + (temper - 27)*0.0918u
xcmp inp inn refp refn az strobe en out icmp vdda 0 comparator
xload out load_down vdda vddd 0 level_down

* OFF STATE
* Standby: inputs held at VCM, supply live. The PTAT current comes from a source that stops
* at VDDA like the pMOS mirror of ptat_bias, so a shunt of the bias to VSSA shows in i_off_ua.
vdda_off vdda_off 0 {vdd}
bicmp_off vdda_off icmp_off i = (temper < 27 ? 20u + (temper - 27)*0.0896u : 20u + (temper - 27)*0.0918u)*tanh(max(v(vdda_off) - v(icmp_off), 0)/0.1)
xcmp_off vcm vcm vcm vcm 0 0 0 out_off icmp_off vdda_off 0 comparator

.control
save v(out) v(vdda) i(vdda) i(vdda_off) v(refp) v(refn) v(out_off)
+ v(xcmp.cp) v(xcmp.cn) v(xcmp.e1) v(xcmp.e2) v(xcmp.e3) v(xcmp.e4)
+ v(xcmp_off.cp) v(xcmp_off.cn) v(xcmp_off.e1) v(xcmp_off.e2) v(xcmp_off.e3) v(xcmp_off.e4)
set failures = 0
set tmax = 0
set vcemax = 0

* DECISIONS AT THREE THRESHOLDS
foreach threshold 0.2 0.15 0.25
  alterparam vth = $threshold
  alterparam search = 0
  reset
  tran 20p 840n
  meas tran vdd_v find v(vdda) at=1n
  meas tran vrefp find v(refp) at=100n
  meas tran vrefn find v(refn) at=100n
  let vth_mv = (vrefp - vrefn)*1e3
  echo "vth_mv = $&vth_mv"
  let vh = vdd_v/2
  foreach k 0 1 2 3 4 5
    let expect = 1 - $k + 2*floor($k/2)
    let tend = 140n*$k + 139n
    let tstrobe = 140n*$k + 120.1n
    let tstop = tstrobe + 19n
    meas tran vout find v(out) at=$&tend
    let decided = vout gt vh
    if decided ne expect
      let count = $failures + 1
      set failures = "$&count"
      echo "wrong decision: vth $&vth_mv mV, trial $k"
    end
    let tcross = 0
    meas tran tcross when v(out)=$&vh cross=1 from=$&tstrobe to=$&tstop
    if tcross gt tstrobe
      let delay = (tcross - tstrobe)*1e9
      if delay gt $tmax
        set tmax = "$&delay"
      end
    end
  end
  let vce1 = v(xcmp.cp) - v(xcmp.e1)
  let vce2 = v(xcmp.cn) - v(xcmp.e2)
  let vce3 = v(xcmp.cn) - v(xcmp.e3)
  let vce4 = v(xcmp.cp) - v(xcmp.e4)
  let vce5 = v(xcmp_off.cp) - v(xcmp_off.e1)
  let vce6 = v(xcmp_off.cn) - v(xcmp_off.e2)
  let vce7 = v(xcmp_off.cn) - v(xcmp_off.e3)
  let vce8 = v(xcmp_off.cp) - v(xcmp_off.e4)
  foreach name vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8
    let peak = vecmax($name)
    if peak gt $vcemax
      set vcemax = "$&peak"
    end
  end
  if $threshold eq 0.2
    meas tran ion avg i(vdda) from=0 to=840n
    meas tran ioff avg i(vdda_off) from=0 to=840n
    let i_on = -ion*1e6
    let i_off = -ioff*1e6
    set i_on_ua = "$&i_on"
    set i_off_ua = "$&i_off"
    meas tran off_max max v(out_off) from=0 to=840n
    set out_off_max = "$&off_max"
  end
end
echo "t_decide_ns = $tmax"
echo "vce_max_v = $vcemax"
echo "i_on_ua = $i_on_ua"
echo "i_off_ua = $i_off_ua"
echo "out_off_max_v = $out_off_max"

* OFFSET SEARCH
* Bisection over separate single trials at the middle threshold, each starting from auto-zero.
alterparam vth = 0.2
alterparam search = 1
set low = -6e-3
set high = 6e-3
foreach step 1 2 3 4 5 6 7 8 9 10
  let mid = ($low + $high)/2
  set midv = "$&mid"
  alterparam dsearch = $midv
  reset
  tran 20p 139n
  meas tran vdd_s find v(vdda) at=1n
  meas tran vout_s find v(out) at=139n
  if vout_s gt vdd_s/2
    set high = $midv
  else
    set low = $midv
  end
end
let vos_mv = ($low + $high)/2*1e3
echo "vos_mv = $&vos_mv"
echo "failures = $failures"
.endc
.end
