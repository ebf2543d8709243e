* The preceding stage sits on pin vcm and holds 30 mV differential.
einp inp_source 0 vcm 0 1
vinp inp_drive inp_source 15m
rinp inp_drive inp 100
einn inn_source 0 vcm 0 1
vinn inn_drive inn_source -15m
rinn inn_drive inn 100
