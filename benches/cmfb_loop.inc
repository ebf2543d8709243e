.option method=gear reltol=1e-4

* Starting point for the fast_hot operating point of the eight cells
.nodeset v(a1p)=1.55 v(a1n)=1.55 v(a2p)=1.55 v(a2n)=1.55 v(as1p)=1.55 v(as1n)=1.55
.nodeset v(b1p)=1.55 v(b1n)=1.55 v(b2p)=1.55 v(b2n)=1.55 v(bs2p)=1.55 v(bs2n)=1.55

* INPUT AT VCM
rip vcm inp 100
rin vcm inn 100

* BIQUAD A, NODE 1 SENSE BROKEN
xa1 inp inn a1p a1n as1p as1n vcm vtail vload en enb vdda 0 doublet_gm
xa2 a2n a2p a1p a1n as1p as1n vcm vtail vload en enb vdda 0 doublet_gm
xa3 a1p a1n a2p a2n a2p a2n vcm vtail vload en enb vdda 0 doublet_gm
xa4 a2n a2p a2p a2n a2p a2n vcm vtail vload en enb vdda 0 doublet_gm
xca1a a1p a1n cap_cmim w={c1_side} l={c1_side}
xca1b a1n a1p cap_cmim w={c1_side} l={c1_side}
xca2a a2p a2n cap_cmim w={c2_side} l={c2_side}
xca2b a2n a2p cap_cmim w={c2_side} l={c2_side}
cwa1p a1p 0 20f
cwa1n a1n 0 20f
cwa2p a2p 0 20f
cwa2n a2n 0 20f
cbufap a2p 0 50f
cbufan a2n 0 50f
lap a1p as1p 100
lan a1n as1n 100
cinjap ainj as1p 1m
cinjan ainj as1n 1m
vinja ainj 0 dc 0 ac 1

* BIQUAD B, NODE 2 SENSE BROKEN
xb1 inp inn b1p b1n b1p b1n vcm vtail vload en enb vdda 0 doublet_gm
xb2 b2n b2p b1p b1n b1p b1n vcm vtail vload en enb vdda 0 doublet_gm
xb3 b1p b1n b2p b2n bs2p bs2n vcm vtail vload en enb vdda 0 doublet_gm
xb4 b2n b2p b2p b2n bs2p bs2n vcm vtail vload en enb vdda 0 doublet_gm
xcb1a b1p b1n cap_cmim w={c1_side} l={c1_side}
xcb1b b1n b1p cap_cmim w={c1_side} l={c1_side}
xcb2a b2p b2n cap_cmim w={c2_side} l={c2_side}
xcb2b b2n b2p cap_cmim w={c2_side} l={c2_side}
cwb1p b1p 0 20f
cwb1n b1n 0 20f
cwb2p b2p 0 20f
cwb2n b2n 0 20f
cbufbp b2p 0 50f
cbufbn b2n 0 50f
lbp b2p bs2p 100
lbn b2n bs2n 100
cinjbp binj bs2p 1m
cinjbn binj bs2n 1m
vinjb binj 0 dc 0 ac 0

* As in the other static decks, a 2 us transient is the last fallback for the operating point.
.control
set num_threads=1
optran 1 1 1 100n 2u 0

* NODE 1
ac dec 40 100k 3g
let t = -(v(a1p) + v(a1n)) / (2 * v(as1p))
let tdb = db(t)
let tph = 180 + cph(t) * 180 / pi
let tdc = tdb[0]
set t1dc = "$&tdc"
let ugf1 = -1
let ph1 = -1000
meas ac ugf1 when tdb=0 fall=1
meas ac ph1 find tph at=ugf1
set ugf1 = "$&ugf1"
set ph1 = "$&ph1"

* NODE 2
alter @vinja[acmag] = 0
alter @vinjb[acmag] = 1
ac dec 40 100k 3g
let t = -(v(b2p) + v(b2n)) / (2 * v(bs2p))
let tdb = db(t)
let tph = 180 + cph(t) * 180 / pi
let tdc = tdb[0]
set t2dc = "$&tdc"
let ugf2 = -1
let ph2 = -1000
meas ac ugf2 when tdb=0 fall=1
meas ac ph2 find tph at=ugf2
set ugf2 = "$&ugf2"
set ph2 = "$&ph2"

if $ugf1 > 0 and $ugf2 > 0 and $ph1 > -1000 and $ph2 > -1000
  let pm = $ph1
  if $ph2 < $ph1
    let pm = $ph2
  end
  let f1 = $ugf1 / 1e6
  let f2 = $ugf2 / 1e6
  echo "pm_deg = $&pm"
  echo "pm_node1_deg = $ph1"
  echo "pm_node2_deg = $ph2"
  echo "ugf_node1_mhz = $&f1"
  echo "ugf_node2_mhz = $&f2"
  echo "t_100k_node1_db = $t1dc"
  echo "t_100k_node2_db = $t2dc"
else
  echo "cmfb: a unity-gain crossing was not found"
end
.endc
.end
