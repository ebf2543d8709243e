Tail DAC law, I_EE at every code from a tail unit at its operating point

vdda vdda 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
bvcm vcmt 0 v = temper < 27 ? 1.53 + (temper - 27) * 0.11 / 67 : 1.53 + (temper - 27) * 0.14 / 98

* PTAT BIAS, OTHER OUTPUTS INTO THEIR DIODES
xptat en itail icm ibuf icmp vdda 0 ptat_bias
xdcm icm icm 0 0 sg13_hv_nmos w=5u l=2u
xdbuf ibuf ibuf 0 0 sg13_hv_nmos w=5u l=1u
xdcmp icmp icmp 0 0 sg13_hv_nmos w=5u l=2u

* DAC, ONE TAIL AND ONE LOAD UNIT ON HELD DRAINS
vdacrail vdda_dac 0 {vdd}
xdac b0 b1 b2 b3 b4 cal en itail vtail vload vdda_dac 0 tail_dac
ctail vtail 0 16p
cload vload 0 5p
vut ut 0 0.65
xut ut vtail 0 0 sg13_hv_nmos w=10u l=1u
vul ul vcmt 0
xul ul vload vdda vdda sg13_hv_pmos w=10u l=2u

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vdd = v(vdda)
set vdd = "$&vdd"
set ratio_max = 0
set ratio_min = 10
set vce_max = 0
set load_max = 0
set load_min = 10
set prev = 0
let code = 0
set code = 0

* ALL CODES, CAL LOW
while $code < 32
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alter vb0 dc = $&bit0*$vdd
  alter vb1 dc = $&bit1*$vdd
  alter vb2 dc = $&bit2*$vdd
  alter vb3 dc = $&bit3*$vdd
  alter vb4 dc = $&bit4*$vdd
  op
  let iee = -i(vut)*8e6
  echo "i_ee_code{$code}_ua = $&iee"
  if $code = 0
    set iee0 = "$&iee"
  end
  if $code = 31
    set iee31 = "$&iee"
  end
  if $code = 13
    let idac = -i(vdacrail)*1e6
    set idac = "$&idac"
    let dref = (v(xdac.nd) - v(vcmt))*1e3
    set dref = "$&dref"
  end
  let load = i(vul)*16e6/iee
  if load > $load_max
    set load_max = "$&load"
  end
  if load < $load_min
    set load_min = "$&load"
  end
  let vce = v(xdac.vc)
  if vce > $vce_max
    set vce_max = "$&vce"
  end
  let vce = v(xdac.vb) - v(xdac.vx)
  if vce > $vce_max
    set vce_max = "$&vce"
  end
  if $code > 0
    let ratio = iee/$prev
    if ratio > $ratio_max
      set ratio_max = "$&ratio"
    end
    if ratio < $ratio_min
      set ratio_min = "$&ratio"
    end
  end
  set prev = "$&iee"
  let next = $code + 1
  set code = "$&next"
end

* CAL HIGH AT CODES 0, 13 AND 31
alter vcal dc = $vdd
foreach c 0 13 31
  let bit0 = $c - 2*floor($c/2)
  let bit1 = floor($c/2) - 2*floor($c/4)
  let bit2 = floor($c/4) - 2*floor($c/8)
  let bit3 = floor($c/8) - 2*floor($c/16)
  let bit4 = floor($c/16)
  alter vb0 dc = $&bit0*$vdd
  alter vb1 dc = $&bit1*$vdd
  alter vb2 dc = $&bit2*$vdd
  alter vb3 dc = $&bit3*$vdd
  alter vb4 dc = $&bit4*$vdd
  op
  let ical = -i(vut)*8e6
  echo "i_ee_cal_code{$c}_ua = $&ical"
  let vce = v(xdac.vc)
  if vce > $vce_max
    set vce_max = "$&vce"
  end
end

* POWER-DOWN
alter ven dc = 0
op
let ioff = -i(vdacrail)*1e6
let vce_off = v(xdac.vc)
let t = v(xdac.vb) - v(xdac.vx)
if t > vce_off
  let vce_off = t
end
let vce_max = $vce_max
if vce_off > vce_max
  let vce_max = vce_off
end

let step = ln($iee31/$iee0)/31
echo "i_ee_code0_ua = $iee0"
echo "i_ee_code31_ua = $iee31"
echo "ratio_max = $ratio_max"
echo "ratio_min = $ratio_min"
echo "ln_step_per_code = $&step"
echo "load_ratio_max = $load_max"
echo "load_ratio_min = $load_min"
echo "load_ref_drain_minus_vcm_mv = $dref"
echo "tail_dac_on_code13_ua = $idac"
echo "tail_dac_off_ua = $&ioff"
echo "vce_off_v = $&vce_off"
echo "vce_max_v = $&vce_max"
.endc
.end
