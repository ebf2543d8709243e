set pr $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# HELPERS

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Vias are painted last, because a wire painted later could split them.
set vias {}
proc via {type x y {s 0.3}} {
    lappend ::vias [list $type $x $y $s]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via via$n $x $y
        set m [expr {$n + 1}]
        rect m$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x y
    return [list $x $y]
}

proc portlabel {name layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# Names an inner net as in the schematic, so that testbenches can probe it.
proc netlabel {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# A row of enable switches: each gate pad at ygate, drain and source strips run to their
# tracks at ybase plus the offset that the array tracks gives each net.
proc switches {list x0 pitch ygate gateoff ybase tracks} {
    upvar #0 $tracks track
    set k 0
    foreach sw $list {
        lassign $sw cell dnet gnet snet
        set x [expr {$x0 + $pitch * $k}]
        set yc [expr {$ygate - [lindex $::pins($cell,G) 1]}]
        place $cell $x $yc
        foreach p {D S} net [list $dnet $snet] {
            lassign $::pins($cell,$p) px py
            set ty [expr {$ybase + $track($net)}]
            vwire m2 [expr {$x + $px}] [expr {$yc + $py}] $ty 0.2
            via via2 [expr {$x + $px}] $ty
        }
        vwire m2 $x [expr {$ygate + $gateoff}] [expr {$ybase + $track($gnet)}]
        via via2 $x [expr {$ybase + $track($gnet)}]
        incr k
    }
}

# Magic writes no EXTBlock for rppd, so it goes in as a mask hint around the body.
proc extblock {cell} {
    units internal
    load $cell
    select top cell
    select area pres,poly,polycont
    lassign [select bbox] x1 y1 x2 y2
    property MASKHINTS_EXTBLOCK "[expr {$x1 - 36}] [expr {$y1 - 36}] [expr {$x2 + 36}] [expr {$y2 + 36}]"
    select clear
    units microns
}

# DEVICE CELLS

set nunit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 1 nf 1]
set punit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 2 nf 1]
set nsw1 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.5 nf 1 topc 1 botc 0]
set psw1 [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 0.5 nf 1 topc 0 botc 1]
set pdrain [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.5 nf 1]
set remit [magic::gencell_makecell sg13g2::rppd w 4 l 30 bar 0]
set rsense [magic::gencell_makecell sg13g2::rppd w 0.5 l 30 nx 20 bar 0]
set csense [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6]
set ccomp [magic::gencell_makecell sg13g2::cap_cmim w 8 l 40]
extblock $remit
extblock $rsense
units microns
foreach cell [list $nsw1 $psw1] {
    foreach p {D S G} { set pins($cell,$p) [pin $cell $p] }
}

# The HBTs come from the kit's own npn13G2 cell, kept read-only so that its layers
# go out unchanged, because the GDS of Magic's npn generator fails the kit's deck.
gds readonly true
gds read $pr

load doublet_gm
units microns
box 0 0 0 0

# FLOORPLAN

set pitch 7.4           ;# HBT column pitch, pSD rings 0.7 apart
set xh0 5.0             ;# centre of column 0
set yh 15.0             ;# HBT origin
set yr [expr {$yh + 21.0}]
set yn 0.0              ;# tail row centre
set xn0 4.0
set npitch 2.22         ;# thick-oxide marker of the units abuts
set yp 60.5             ;# load row centre
set xp0 4.0
set ppitch 3.0          ;# pSD of the units overlaps
set xsw 73.0            ;# switch groups

# HBT buses below and above the array
array set bus {outn 10.7 outp 9.8 inp 8.9 inn 8.0 vssa 7.1 ea 53.0 eb 53.9}
set busx1 [expr {$xh0 - 3.5}]
set busx2 129.0

# Riser channel on Metal4
set risers {ea eb vdda cd vssa vcm outp outn en enb}
set i 0
foreach net $risers { set rx($net) [expr {60.0 + $i}]; incr i }

# HBT ARRAY

# One column of HBT and emitter resistor each, left to right:
#   qcp  dum  Ap Bn Ap Bn An Bp Bn Ap Bn Ap  dum  qcn
# Ap is pair A on inp (xq1-xq4), An pair A on inn (xq5), Bp pair B on inp (xq6)
# and Bn pair B on inn (xq7-xq10). Ap and Bn have their centroids exactly at the
# array centre. A single unit cannot sit on the centre, so An and Bp are placed
# on either side of it, half a pitch (3.7 um) off. Under a linear gradient both
# pairs then get the same input offset (half a pitch of gradient), which shifts
# the doublet as a whole and keeps its third-order cancellation. The dummies
# have every terminal on vssa and give the end units inner surroundings. LVS
# drops them as shorted devices, so the schematic has none.
set columns {
    {clamp outp outn}
    {dummy}
    {unit outn inp ea} {unit outp inn eb} {unit outn inp ea} {unit outp inn eb}
    {unit outp inn ea} {unit outn inp eb}
    {unit outp inn eb} {unit outn inp ea} {unit outp inn eb} {unit outn inp ea}
    {dummy}
    {clamp outn outp}
}

# emitters named e1 to e10 as xq1 to xq10: Ap, An, Bp, Bn
array set nextq {inp,ea 1 inn,ea 5 inp,eb 6 inn,eb 7}
set i 0
foreach column $columns {
    lassign $column kind cnet bnet enet
    set xc [expr {$xh0 + $pitch * $i}]
    place npn13G2 $xc $yh

    # collector out to the right, base straight down
    rect m1 [expr {$xc + 0.9}] [expr {$yh + 1.01}] [expr {$xc + 1.75}] [expr {$yh + 1.25}]
    via via1 [expr {$xc + 1.6}] [expr {$yh + 1.13}]
    if {$kind eq "clamp"} {
        # base tied to collector on the left, emitter down the middle
        rect m1 [expr {$xc - 1.75}] [expr {$yh - 1.26}] [expr {$xc - 1.45}] [expr {$yh + 1.25}]
        rect m1 [expr {$xc - 1.75}] [expr {$yh + 1.01}] [expr {$xc - 0.9}] [expr {$yh + 1.25}]
        rect m1 [expr {$xc - 1.75}] [expr {$yh - 1.26}] [expr {$xc - 0.9}] [expr {$yh - 1.02}]
        vwire m2 [expr {$xc + 1.6}] [expr {$yh + 1.13}] $bus($cnet)
        via via2 [expr {$xc + 1.6}] $bus($cnet)
        vwire m2 $xc $yh $bus($bnet)
        via via2 $xc $bus($bnet)
        incr i
        continue
    }
    if {$kind eq "dummy"} { set cnet vssa; set bnet vssa }
    rect m1 [expr {$xc - 0.15}] [expr {$yh - 1.9}] [expr {$xc + 0.15}] [expr {$yh - 1.02}]
    via via1 $xc [expr {$yh - 1.75}]
    vwire m2 [expr {$xc + 1.6}] [expr {$yh + 1.13}] $bus($cnet)
    via via2 [expr {$xc + 1.6}] $bus($cnet)
    vwire m2 $xc [expr {$yh - 1.75}] $bus($bnet)
    via via2 $xc $bus($bnet)

    # emitter resistor above, emitter to its lower head
    place $remit $xc $yr
    vwire m2 $xc $yh [expr {$yr - 15.24}] 1.0
    if {$kind eq "unit"} {
        netlabel e$nextq($bnet,$enet) m2 $xc [expr {$yh + 3.0}]
        incr nextq($bnet,$enet)
    }
    if {$kind eq "dummy"} {
        # both heads on the guard ring, and the ring down to the vssa bus
        rect m1 [expr {$xc - 0.15}] [expr {$yr + 15.2}] [expr {$xc + 0.15}] [expr {$yr + 16.0}]
        rect m1 [expr {$xc - 0.15}] [expr {$yr - 16.0}] [expr {$xc + 0.15}] [expr {$yr - 15.2}]
        rect m1 [expr {$xc - 1.75}] [expr {$yr - 16.14}] [expr {$xc - 1.45}] [expr {$yr - 15.84}]
        via via1 [expr {$xc - 1.6}] [expr {$yr - 15.99}]
        vwire m2 [expr {$xc - 1.6}] [expr {$yr - 15.99}] $bus(vssa)
        via via2 [expr {$xc - 1.6}] $bus(vssa)
    } else {
        vwire m2 $xc [expr {$yr + 15.24}] $bus($enet)
        via via2 $xc $bus($enet)
    }
    # guard rings chained on Metal1
    if {$i < 12} {
        rect m1 [expr {$xc + 2.5}] [expr {$yr - 1.0}] [expr {$xc + $pitch - 2.5}] [expr {$yr + 1.0}]
    }
    incr i
}

foreach net {outn outp inp inn vssa ea eb} {
    hwire m3 $bus($net) $busx1 $busx2
}

# TAIL ROW

# unit: cell-relative drain and source strips at -0.69 and +0.69, gates at +-5.22
# D S R D | A B B A C A B B A | W W W, where S and R are the CMFB pair (xmcs, xmcr),
# D are dummies with every terminal on vssa, C is the pair's tail xmct and W are
# the enable switches in the drains of A, B and C. Tails A and B have their
# centroid at C. Every tail gate sits on vtail for good.
array set ntrack {ta 3.6 ea 3.6 tb 2.7 eb 2.7 ct 1.8 vssa 0.9 cd 0.0 vdda -0.9 ctd -1.8}
set tails {
    {vssa vssa vssa dummy} {vdda ct cmx top} {cd ct vcm bottom} {vssa vssa vssa dummy}
    {ta vssa vtail top} {tb vssa vtail top} {tb vssa vtail top} {ta vssa vtail top}
    {ctd vssa vtail top}
    {ta vssa vtail top} {tb vssa vtail top} {tb vssa vtail top} {ta vssa vtail top}
    {ta ea en top} {tb eb en top} {ct ctd en top}
}
set k 0
foreach unit $tails {
    lassign $unit dnet snet gnet side
    set x [expr {$xn0 + $npitch * $k}]
    place $nunit $x $yn
    via via2 [expr {$x - 0.69}] [expr {$yn + $ntrack($dnet)}]
    via via2 [expr {$x + 0.69}] [expr {$yn + $ntrack($snet)}]
    if {$side eq "dummy"} {
        # gate pad joined to the source strip on Metal2
        rect m2 $x [expr {$yn - 5.365}] [expr {$x + 0.79}] [expr {$yn - 4.8}]
    } else {
        via via2 $x [expr {$side eq "top" ? $yn + 5.22 : $yn - 5.22}]
    }
    incr k
}
proc xtail {k} { return [expr {$::xn0 + $::npitch * $k}] }
hwire m3 [expr {$yn + $ntrack(ct)}] [expr {$xn0 - 0.69}] [expr {[xtail 15] - 0.69}]
foreach net {vdda cd} {
    hwire m3 [expr {$yn + $ntrack($net)}] [expr {$xn0 - 0.69}] $rx($net)
}
# the drain tracks are cut at their switch, tail side to the left
hwire m3 [expr {$yn + $ntrack(ta)}] [expr {$xn0 - 0.69}] [expr {[xtail 13] - 0.69}]
hwire m3 [expr {$yn + $ntrack(ea)}] [expr {[xtail 13] + 0.69}] $rx(ea)
hwire m3 [expr {$yn + $ntrack(tb)}] [expr {$xn0 - 0.69}] [expr {[xtail 14] - 0.69}]
hwire m3 [expr {$yn + $ntrack(eb)}] [expr {[xtail 14] + 0.69}] $rx(eb)
hwire m3 [expr {$yn + $ntrack(ctd)}] [expr {[xtail 8] - 0.69}] [expr {[xtail 15] + 0.69}]
set ytg [expr {$yn + 5.22}]
set yvcm [expr {$yn - 5.22}]
hwire m3 $ytg [xtail 4] [xtail 12]
hwire m3 $ytg [xtail 13] $rx(en)
hwire m3 $yvcm [expr {$xn0 + $npitch}] [expr {$xsw + 6.0}]

# substrate ties under the row
set ytap [expr {$yn - 7.0}]
rect psd -2.0 [expr {$ytap - 0.4}] [expr {$xsw + 7.0}] [expr {$ytap + 0.4}]
rect psc -1.8 [expr {$ytap - 0.15}] [expr {$xsw + 6.8}] [expr {$ytap + 0.15}]

# ENABLE SWITCHES, NMOS

# gate pads on top at ygs, drain and source strips run down to their tracks
set ygs [expr {$yn + 3.0}]
array set swn {enb 4.8 vssa 0.9 outp -1.8 outn -2.7 vcm -5.22}
set nswitches [list [list $nsw1 outp enb vcm] [list $nsw1 outn enb vcm]]
switches $nswitches $xsw 1.72 $ygs 0.15 $yn swn
set xswr [expr {$xsw + 1.72 + 0.8}]
hwire m3 [expr {$yn + $swn(vssa)}] [expr {$xn0 - 0.69}] $xswr
foreach net {outp outn enb} {
    hwire m3 [expr {$yn + $swn($net)}] $rx($net) $xswr
}

# LOAD ROW

# P N P N N P N P D N P P N N P P N, where P drives dp, N dn and D is xmcd.
# The P and N beside D are xmcp and xmcn. Both sets of eight have their centroid
# at D, and the seven fed-forward units of each side sit 1/7 of a pitch off it.
# Every load gate sits on vload for good, and two drain switches follow the row.
array set ptrack {dp 3.6 outp 3.6 dn 2.7 outn 2.7 vdda 0.9}
set loads {
    {dp vload} {dn vload} {dp vload} {dn vload} {dn vload} {dp vload} {dn vload} {dp cd}
    {cd cd}
    {dn cd} {dp vload} {dp vload} {dn vload} {dn vload} {dp vload} {dp vload} {dn vload}
}
set k 0
foreach unit $loads {
    lassign $unit dnet gnet
    set x [expr {$xp0 + $ppitch * $k}]
    place $punit $x $yp
    via via2 [expr {$x + 1.19}] [expr {$yp + $ptrack(vdda)}]
    if {$gnet eq "vload"} {
        via via2 $x [expr {$yp + 5.22}]
    } else {
        via via2 $x [expr {$yp - 5.22}]
    }
    if {$dnet eq "cd"} {
        # diode: drain strip joined to the lower gate pad
        rect m2 [expr {$x - 1.29}] [expr {$yp - 5.365}] [expr {$x - 0.6}] [expr {$yp - 4.8}]
    } else {
        via via2 [expr {$x - 1.19}] [expr {$yp + $ptrack($dnet)}]
    }
    incr k
}
set xpl [expr {$xp0 - 1.19}]
set xpd1 [expr {$xp0 + $ppitch * 16 + 2.6}]
set xpd2 [expr {$xpd1 + 2.2}]
foreach x [list $xpd1 $xpd2] net {dp dn} {
    place $pdrain $x $yp
    via via2 [expr {$x + 0.44}] [expr {$yp + $ptrack($net)}]
    via via2 [expr {$x - 0.44}] [expr {$yp + $ptrack($net)}]
    via via2 $x [expr {$yp + 5.22}]
    # the gate pads of this cell are under the Metal2 minimum area
    foreach dir {-1 1} {
        rect m2 [expr {$x - 0.12}] [expr {$yp + $dir * 5.07}] [expr {$x + 0.12}] [expr {$yp + $dir * 5.72}]
    }
}

# ENABLE SWITCHES, PMOS

# gate pads below at ygp, drain and source strips run up to their tracks
set ygp [expr {$yp - 3.0}]
array set swp {en -3.9 enb -4.8 vdda 0.9 outn 2.7 outp 3.6 vcm 4.5}
set pswitches [list [list $psw1 outp en vcm] [list $psw1 outn en vcm]]
switches $pswitches $xsw 2.0 $ygp -0.15 $yp swp
set xpsr [expr {$xsw + 2.0 + 0.8}]
hwire m3 [expr {$yp + $swp(vdda)}] $xpl $xpsr
hwire m3 [expr {$yp + $ptrack(dp)}] $xpl [expr {$xpd1 - 0.44}]
hwire m3 [expr {$yp + $ptrack(outp)}] [expr {$xpd1 + 0.44}] $xpsr
hwire m3 [expr {$yp + $ptrack(dn)}] $xpl [expr {$xpd2 - 0.44}]
hwire m3 [expr {$yp + $ptrack(outn)}] [expr {$xpd2 + 0.44}] $xpsr
set yvl [expr {$yp + 5.22}]
hwire m3 $yvl $xpl [expr {$xp0 + $ppitch * 16 + 0.5}]
hwire m3 $yvl $xpd1 $rx(enb)
hwire m3 [expr {$yp - 5.22}] $xp0 $rx(cd)
foreach net {vcm en enb} {
    hwire m3 [expr {$yp + $swp($net)}] $rx($net) $xpsr
}

# one n-well over loads and switches, tied along the top
set ytapn [expr {$yp + 7.5}]
rect nwell [expr {$xpl - 1.2}] [expr {$yp - 5.7}] [expr {$xpsr + 1.5}] [expr {$ytapn + 0.8}]
rect nsd [expr {$xpl - 0.5}] [expr {$ytapn - 0.4}] [expr {$xpsr + 0.8}] [expr {$ytapn + 0.4}]
rect nsc [expr {$xpl - 0.3}] [expr {$ytapn - 0.15}] [expr {$xpsr + 0.6}] [expr {$ytapn + 0.15}]

# RISERS

array set reach [list \
    ea [list [expr {$yn + $ntrack(ea)}] $bus(ea)] \
    eb [list [expr {$yn + $ntrack(eb)}] $bus(eb)] \
    vdda [list [expr {$yn + $ntrack(vdda)}] [expr {$yp + $swp(vdda)}] $ytapn] \
    cd [list [expr {$yn + $ntrack(cd)}] [expr {$yp - 5.22}]] \
    vssa [list [expr {$yn + $ntrack(vssa)}] $bus(vssa)] \
    vcm [list $yvcm [expr {$yp + $swp(vcm)}]] \
    outp [list [expr {$yn + $swn(outp)}] $bus(outp) [expr {$yp + $swp(outp)}]] \
    outn [list [expr {$yn + $swn(outn)}] $bus(outn) [expr {$yp + $swp(outn)}]] \
    en [list $ytg [expr {$yp + $swp(en)}]] \
    enb [list [expr {$yn + $swn(enb)}] [expr {$yp + $swp(enb)}] $yvl]]
foreach net $risers {
    set ys $reach($net)
    vwire m4 $rx($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y $ys { via via3 $rx($net) $y }
}
# the well and substrate taps join through stacks in the channel
stack $rx(vdda) $ytapn 1 3
stack $rx(vssa) $ytap 1 4
vwire m4 $rx(vssa) $ytap [expr {$yn + $ntrack(vssa)}] 0.4

# CM SENSE

# Each 600 um resistor is 20 straight segments of 30 um in series, which LVS
# merges. The generator's snake form extracts as no device at all.
set yrs [expr {$ytg - 15.24}]
set xrsp -37.0
set xrsn -14.0
foreach xr [list $xrsp $xrsn] {
    place $rsense $xr $yrs
    for {set s 0} {$s < 19} {incr s} {
        set xa [expr {$xr - 9.49 + 0.98 * $s}]
        set yj [expr {$s % 2 == 0 ? $yrs - 15.24 : $yrs + 15.24}]
        rect m2 $xa [expr {$yj - 0.185}] [expr {$xa + 1.34}] [expr {$yj + 0.185}]
    }
}
set xsenp [expr {$xrsp - 9.31}]
set xcmxp [expr {$xrsp + 9.31}]
set xcmxn [expr {$xrsn - 9.31}]
set xsenn [expr {$xrsn + 9.31}]
# the end pads alone are under the Metal2 minimum area
foreach x [list $xcmxp $xcmxn] {
    rect m2 [expr {$x - 0.25}] [expr {$ytg - 0.25}] [expr {$x + 0.25}] [expr {$ytg + 0.25}]
    via via2 $x $ytg
}
hwire m3 $ytg [expr {$xrsp + 3.3}] [expr {$xn0 + $npitch}]
# guard rings to the substrate tie strip
rect m1 [expr {$xrsp + 10.1}] [expr {$yrs - 1.0}] [expr {$xrsn - 10.1}] [expr {$yrs + 1.0}]
rect m1 [expr {$xrsn + 10.1}] [expr {$ytap - 0.25}] -1.5 [expr {$ytap + 0.25}]

# bypass caps above, top plate to the sense input, bottom plate to cmx
set ycs 14.0
foreach xr [list $xrsp $xrsn] xs [list $xsenp $xsenn] {
    place $csense $xr $ycs
    set xb [expr {$xr + 3.3}]
    via via4 $xb [expr {$ycs - 3.3}]
    vwire m4 $xb [expr {$ycs - 3.3}] $ytg
    via via3 $xb $ytg
    vwire m2 $xs [expr {$ytg}] [expr {$ytg + 2.2}]
    via via2 $xs [expr {$ytg + 2.2}]
    vwire m3 $xs [expr {$ytg + 2.2}] [expr {$ytg + 3.2}]
    via via3 $xs [expr {$ytg + 3.2}]
    vwire m4 $xs [expr {$ytg + 3.2}] [expr {$ytg + 4.8}]
    via via4 $xs [expr {$ytg + 4.8}]
    vwire m5 $xs [expr {$ytg + 4.8}] [expr {$ycs - 1.1}] 0.8
    via via5 $xs [expr {$ycs - 1.1}] 0.62
    rect m6 [expr {min($xs, $xr) - 0.9}] [expr {$ycs - 2.0}] [expr {max($xs, $xr) + 0.9}] [expr {$ycs - 0.2}]
}

# CM COMPENSATION CAPS

set ycc 22.0
foreach xcap {111.0 124.0} net {outp outn} {
    place $ccomp $xcap [expr {$ycc + 16.0}]   ;# centre 16 um up, so the 40 um cap keeps its bottom edge at the wiring
    set xt [expr {$xcap - 3.0}]
    via via3 $xt $bus($net)
    vwire m4 $xt $bus($net) [expr {$ycc - 9.0}]
    via via4 $xt [expr {$ycc - 9.0}]
    vwire m5 $xt [expr {$ycc - 9.0}] [expr {$ycc - 7.0}] 0.8
    via via5 $xt [expr {$ycc - 7.0}] 0.62
    rect m6 [expr {$xt - 0.9}] [expr {$ycc - 7.9}] [expr {$xt + 0.9}] [expr {$ycc - 3.5}]
    set xb [expr {$xcap + 4.2}]
    via via4 $xb [expr {$ycc - 4.2}]
    vwire m4 $xb [expr {$ycc - 4.2}] $bus(vssa)
    via via3 $xb $bus(vssa)
}

# VIAS

foreach v $vias {
    lassign $v type x y s
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# PORTS

set n 1
portlabel inp m3 [expr {$busx1 + 0.5}] $bus(inp) $n; incr n
portlabel inn m3 [expr {$busx1 + 0.5}] $bus(inn) $n; incr n
portlabel outp m3 [expr {$busx1 + 0.5}] $bus(outp) $n; incr n
portlabel outn m3 [expr {$busx1 + 0.5}] $bus(outn) $n; incr n
portlabel senp m2 $xsenp [expr {$ytg + 1.0}] $n; incr n
portlabel senn m2 $xsenn [expr {$ytg + 1.0}] $n; incr n
portlabel vcm m3 [expr {$xsw + 5.0}] $yvcm $n; incr n
portlabel vtail m3 [xtail 12] $ytg $n; incr n
portlabel vload m3 $xpl $yvl $n; incr n
portlabel en m3 [expr {$rx(en) - 1.0}] $ytg $n; incr n
portlabel enb m3 [expr {$xswr}] [expr {$yn + $swn(enb)}] $n; incr n
portlabel vdda m3 [expr {$xpl}] [expr {$yp + $swp(vdda)}] $n; incr n
portlabel vssa m3 [expr {$busx1 + 0.5}] $bus(vssa) $n; incr n

select top cell
gds write doublet_gm.gds
quit -noprompt
