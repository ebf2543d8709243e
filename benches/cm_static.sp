Common mode of the filter nodes and tail and load headroom at fixed codes, whole circuit in run
.include cells/biquad.sp
.include cells/replica.sp
.include cells/kutra_doublet.sp
.param code=16
.include benches/static_common.inc

* INPUTS AT VCM
einp inp_source 0 vcm 0 1
rinp inp_source inp 100
einn inn_source 0 vcm 0 1
rinn inn_source inn 100

* Device currents and VDSAT need the schematic's device names (signoff sim --schematic).
.control
optran 1 1 1 100n 2u 0
foreach c 16 28 31
  alterparam code=$c
  reset
  op
  let node1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2 - v(vcm)
  let node2 = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
  let load = v(vdda) - v(xdut.xfilter.x1.dp) - @n.xdut.xfilter.x1.xmlp1.nsg13_hv_pmos[vdss]
  let mirror = v(vdda) - v(xdut.xfilter.x1.dp) - @n.xdut.xfilter.x1.xmcp.nsg13_hv_pmos[vdss]
  let tail = v(xdut.xfilter.x3.ta) - @n.xdut.xfilter.x3.xmta1.nsg13_hv_nmos[vdss]
  let cmfb_tail = @n.xdut.xfilter.x1.xmct.nsg13_hv_nmos[ids] / @n.xdut.xfilter.x1.xmta1.nsg13_hv_nmos[ids]
  let load_share = 16*@n.xdut.xfilter.x1.xmlp1.nsg13_hv_pmos[ids] / (8*@n.xdut.xfilter.x1.xmta1.nsg13_hv_nmos[ids])
  let node1 = node1*1e3
  let node2 = node2*1e3
  echo "node1_cm_code{$c}_mv = $&node1"
  echo "node2_cm_code{$c}_mv = $&node2"
  echo "load_margin_code{$c}_v = $&load"
  echo "mirror_margin_code{$c}_v = $&mirror"
  echo "g3_tail_margin_code{$c}_v = $&tail"
  echo "cmfb_tail_ratio_code{$c} = $&cmfb_tail"
  echo "load_share_code{$c} = $&load_share"
end
.endc
.end
