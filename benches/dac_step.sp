Tail DAC, SAR moves of eight codes and a full-scale step into the five-cell gate lines

vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vtd td 0 0.65
bvcm vcmb 0 v = temper < 27 ? 1.53 + (temper - 27) * 0.11 / 67 : 1.53 + (temper - 27) * 0.14 / 98

* CODE SEQUENCE, CAL HIGH UNTIL 1.5 US
* 16, 24 at 300 ns, 16 at 600 ns, 8 at 900 ns, 16 at 1200 ns, then cal low with 0 at 1500 ns,
* 31 at 1800 ns and 0 at 2100 ns.
vb0 b0 0 pwl(0 0 1800n 0 1800.2n {vdd} 2100n {vdd} 2100.2n 0)
vb1 b1 0 pwl(0 0 1800n 0 1800.2n {vdd} 2100n {vdd} 2100.2n 0)
vb2 b2 0 pwl(0 0 1800n 0 1800.2n {vdd} 2100n {vdd} 2100.2n 0)
vb3 b3 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0 900n 0 900.2n {vdd} 1200n {vdd} 1200.2n 0
+ 1800n 0 1800.2n {vdd} 2100n {vdd} 2100.2n 0)
vb4 b4 0 pwl(0 {vdd} 900n {vdd} 900.2n 0 1200n 0 1200.2n {vdd} 1500n {vdd} 1500.2n 0
+ 1800n 0 1800.2n {vdd} 2100n {vdd} 2100.2n 0)
vcal cal 0 pwl(0 {vdd} 1500n {vdd} 1500.2n 0)

* PTAT BIAS
xptat hi itail icm ibuf icmp vdda 0 ptat_bias
xdcm icm icm 0 0 sg13_hv_nmos w=5u l=2u
xdbuf ibuf ibuf 0 0 sg13_hv_nmos w=5u l=1u
xdcmp icmp icmp 0 0 sg13_hv_nmos w=5u l=2u

* DAC ON ITS OWN RAIL
vdacrail vdda_dac 0 {vdd}
xdac b0 b1 b2 b3 b4 cal hi itail vts vls vdda_dac 0 tail_dac

* GATE LOAD OF FIVE CELLS
* The cells switch their tails and loads in the drains, so every gate stays on its line in every mode.
* Nine tail units (eight and the CMFB tail) and fourteen load units per cell, less the measured pair.
.subckt cell_gates vt vl td vcm vdda
xtg td vt 0 0 sg13_hv_nmos w=440u l=1u ng=44
xlg vcm vl vdda vdda sg13_hv_pmos w=690u l=2u ng=69
.ends

* FIVE CELLS ON THE LINES
cwt vts 0 100f
cwl vls 0 100f
xgs vts vls td vcmb vdda cell_gates
vmts tdm td 0
xtm tdm vts 0 0 sg13_hv_nmos w=10u l=1u
vmls ldm vcmb 0
xlm ldm vls vdda vdda sg13_hv_pmos w=10u l=2u

* ENABLE FROM POWER-DOWN AT 100 NS, BIAS INCLUDED, CODE 16 WITH CAL HIGH
ven en 0 pwl(0 0 100n 0 100.2n {vdd})
xptatu en itu icmu ibufu icmpu vdda 0 ptat_bias
xdcmu icmu icmu 0 0 sg13_hv_nmos w=5u l=2u
xdbufu ibufu ibufu 0 0 sg13_hv_nmos w=5u l=1u
xdcmpu icmpu icmpu 0 0 sg13_hv_nmos w=5u l=2u
xdacu 0 0 0 0 hi hi en itu vtu vlu vdda 0 tail_dac
cwtu vtu 0 100f
cwlu vlu 0 100f
xgu vtu vlu td vcmb vdda cell_gates
vmtu tdu td 0
xtu tdu vtu 0 0 sg13_hv_nmos w=10u l=1u
vmlu ldu vcmb 0
xlu ldu vlu vdda vdda sg13_hv_pmos w=10u l=2u

* CAL FALLS AT CODE 16, NO CODE CHANGE, AT 1500 NS
vcalk calk 0 pwl(0 {vdd} 1500n {vdd} 1500.2n 0)
xptatk hi itk icmk ibufk icmpk vdda 0 ptat_bias
xdcmk icmk icmk 0 0 sg13_hv_nmos w=5u l=2u
xdbufk ibufk ibufk 0 0 sg13_hv_nmos w=5u l=1u
xdcmpk icmpk icmpk 0 0 sg13_hv_nmos w=5u l=2u
vdacrailk vdda_k 0 {vdd}
xdack 0 0 0 0 hi calk hi itk vtk vlk vdda_k 0 tail_dac
cwtk vtk 0 100f
cwlk vlk 0 100f
xgk vtk vlk td vcmb vdda cell_gates
vmtk tdk td 0
xtk tdk vtk 0 0 sg13_hv_nmos w=10u l=1u
vmlk ldk vcmb 0
xlk ldk vlk vdda vdda sg13_hv_pmos w=10u l=2u

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmts) i(vmls) i(vdacrail) i(vmtu) i(vmlu) i(vmtk) i(vmlk) i(vdacrailk)
tran 0.1n 2400n

* SUPPLY AT CODE 16
meas tran irail avg i(vdacrail) from=250n to=290n
let idac = -irail*1e6
echo "tail_dac_on_ua = $&idac"

* SUPPLY AT CODE 16 AFTER CAL FALLS
meas tran irailk avg i(vdacrailk) from=1750n to=1790n
let idacrun = -irailk*1e6
echo "tail_dac_run_ua = $&idacrun"

* STEP PER CODE
meas tran t16 find i(vmts) at=295n
meas tran t24 find i(vmts) at=595n
meas tran l16 find i(vmls) at=295n
meas tran l24 find i(vmls) at=595n
let ratio_t = (t24/t16)^(1/8)
let ratio_l = (l24/l16)^(1/8)
echo "tail_ratio_per_code = $&ratio_t"
echo "load_ratio_per_code = $&ratio_l"

* SETTLING TO A QUARTER LSB OF THE FINAL CODE
* Each move is judged from its edge to the last exit from the band around the value 295 ns later.
* A line that never enters the band reports the whole 300 ns window.
let settle = 0
let settle_sar = 0
foreach t0 300 600 900 1200 1500 1800 2100
  let tend = ($t0 + 295)*1e-9
  let tstart = ($t0 + 0.5)*1e-9
  meas tran tfin find i(vmts) at=$&tend
  meas tran lfin find i(vmls) at=$&tend
  let tband = 0.25*abs(tfin)*(ratio_t - 1)
  let lband = 0.25*abs(lfin)*(ratio_l - 1)
  let ht = abs(i(vmts) - tfin) - tband
  let hl = abs(i(vmls) - lfin) - lband
  foreach w ht hl
    let tcross = ($t0 + 300)*1e-9
    meas tran tcross when $w=0 fall=last from=$&tstart to=$&tend
    let s = tcross*1e9 - $t0
    echo "settle_{$t0}_{$w}_ns = $&s"
    if s > settle
      let settle = s
    end
    if $t0 < 1500
      if s > settle_sar
        let settle_sar = s
      end
    end
  end
end
echo "dac_settle_sar_ns = $&settle_sar"

* START-UP
* Both lines must reach a quarter LSB of their final value after en rises.
let start = 0
meas tran tufin find i(vmtu) at=2300n
meas tran lufin find i(vmlu) at=2300n
let hu = abs(i(vmtu) - tufin) - 0.25*abs(tufin)*(ratio_t - 1)
let hv = abs(i(vmlu) - lufin) - 0.25*abs(lufin)*(ratio_l - 1)
foreach w hu hv
  let tcross = 2300n
  meas tran tcross when $w=0 fall=last from=100.5n to=2300n
  let s = tcross*1e9 - 100
  echo "start_{$w}_ns = $&s"
  if s > start
    let start = s
  end
end
echo "dac_start_ns = $&start"

echo "dac_settle_ns = $&settle"

* CAL FALL
* The half unit comes back, so the final value sits half an LSB off the one before the edge. The
* kick is the largest excursion beyond both, in LSB.
let kick = 0
let kick_settle = 0
let cur_tail = i(vmtk)
let cur_load = i(vmlk)
let ratio_tail = ratio_t
let ratio_load = ratio_l
foreach w tail load
  meas tran kbefore find cur_{$w} at=1495n
  meas tran kfin find cur_{$w} at=1795n
  meas tran kmax max cur_{$w} from=1500.5n to=1795n
  meas tran kmin min cur_{$w} from=1500.5n to=1795n
  let lsb = abs(kfin)*(ratio_{$w} - 1)
  let top = kfin
  let bottom = kbefore
  if kbefore > kfin
    let top = kbefore
    let bottom = kfin
  end
  let k = (kmax - top)/lsb
  if (bottom - kmin)/lsb > k
    let k = (bottom - kmin)/lsb
  end
  echo "cal_fall_kick_{$w}_lsb = $&k"
  if k > kick
    let kick = k
  end
  let band = abs(cur_{$w} - kfin) - 0.25*lsb
  let tcross = 1800n
  meas tran tcross when band=0 fall=last from=1500.5n to=1795n
  let s = tcross*1e9 - 1500
  echo "cal_fall_settle_{$w}_ns = $&s"
  if s > kick_settle
    let kick_settle = s
  end
end
echo "cal_fall_kick_lsb = $&kick"
echo "cal_fall_settle_ns = $&kick_settle"
.endc
.end
