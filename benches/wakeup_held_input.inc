* Power-down settled, en already high; pd falls at 100 ns.
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
rpd pd_source pd 50
ven en_source 0 {vddd}
ren en_source en 50

* The preceding stage sits on pin vcm and holds 30 mV differential.
einp inp_source 0 vcm 0 1
vinp inp_drive inp_source 15m
rinp inp_drive inp 100
einn inn_source 0 vcm 0 1
vinn inn_drive inn_source -15m
rinn inn_drive inn 100
