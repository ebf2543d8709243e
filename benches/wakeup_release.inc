* Power-down settled, en already high; pd falls at 100 ns.
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
rpd pd_source pd 50
ven en_source 0 {vddd}
ren en_source en 50
