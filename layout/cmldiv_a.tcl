# cmldiv_a: layout of the first CML divide-by-2 (cells/cmldiv_a.sp), from the kit's device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmldiv_a.tcl
# writes build/layout/cmldiv_a.mag (with its device cells) and build/layout/cmldiv_a.gds.
#
# Drawn for its current at 125 C (ff, 1.89 V, extracted: 1.79 mA in all, 0.58 mA at most in one
# terminal).
# Every source and drain carries a column of via1 cuts along its whole width under a metal2 strap;
# the straps run straight up or down to horizontal metal3 tracks and land there on via2 arrays. Ratings
# (the kit's technology LEF at 90 C, taken to 125 C by x0.282): via1 0.082 mA a cut, via2 0.136 mA
# a cut, metal2 0.79 mA/um, metal3 1.92 mA/um.
#
# Floor plan (um, origin on the symmetry axis at the NMOS row's centre), bottom to top:
#   y -35 .. -10  coupling capacitors XCp (left) and XCn (right, mirrored), bias resistors outside
#                 them, vb_div (m2) joining the resistors' far ends, inp/inn leaving on m3
#   y -13 .. -9   gate tracks (m2): cp cn mp outp mn outn; m4 jumps over the row join mp mn
#                 outp outn to their drain rows
#   y -8.4 .. -5.3 metal3 rows of the switch nodes, 1.4 um: smh | ssh; sme | sse
#   y  -4 .. 4    one NMOS row of six mirrored pairs, master left, slave right, mirror images about
#                 x = 0; each pair shares its inner terminal (one wide strap) and its guard-ring
#                 side; the four clock switches take the middle, their vss straps tie the rings
#   y 5.6 .. 10.4 metal3 rows, 1.4 um: vss; mn | outn; mp | outp
#   y 10.7 .. 15.9 PMOS loads, two mirrored pairs in one n-well, vdd straps up, drains down
#   y 16.2 .. 18.2 vdd rail (m3, 2 um)
# Gates are wired from their bottom contacts (the generator's top contacts stay unwired): joining
# the clock switches' top contacts to their clock tracks, tried, cost more in wiring on cp and cn
# than it saved in gate resistance (the design notes, "Redrawn: cmldiv_a").

file mkdir build/layout
cd build/layout
file delete -force cmldiv_a.mag cmldiv_a.gds
load cmldiv_a
select top cell
edit
drc off
snap internal
box 0 0 0 0

# ---- drawing helpers: a rectangle in um (corners in any order), vias with their metal pads ----
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    set a [expr {min($x1,$x2)}]; set b [expr {min($y1,$y2)}]
    set c [expr {max($x1,$x2)}]; set d [expr {max($y1,$y2)}]
    box [q $a]um [q $b]um [q $c]um [q $d]um
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq metal1 $x $y 0.17; sq metal2 $x $y 0.17; sq via1 $x $y 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.24; sq metal3 $x $y 0.24; sq via2 $x $y 0.16 }
proc v3 {x y} { sq metal3 $x $y 0.3; sq metal4 $x $y 0.3; sq via3 $x $y 0.2 }
# a column of via1 cuts along a source or drain (x, from y1 to y2): metal1 widened to 0.29 um
# (0.055 um around the cuts), the via area 0.26 um wide; Magic fills it with 0.15 um cuts at 0.32 um
proc col1 {x y1 y2} {
    r metal1 [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2
    r via1 [expr {$x-0.13}] [expr {$y1+0.03}] [expr {$x+0.13}] [expr {$y2-0.03}]
}
# a via2 array where a metal2 strap (x1..x2) lands on a metal3 track (y1..y2), 0.1 um inside both
proc arr2 {x1 x2 y1 y2} {
    r via2 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}
# place a generated device with its centre at (cx, cy)
proc place {gen name cx cy args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$gen $name $args
    select cell $name
    set b [box values]
    set dx [expr {round($cx/0.005) - ([lindex $b 0] + [lindex $b 2])/2}]
    set dy [expr {round($cy/0.005) - ([lindex $b 1] + [lindex $b 3])/2}]
    move $dx $dy
    select clear
}
proc lbl {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port > 0} { port make $port }
}
proc um {v} { return [format %.3fum $v] }

# ---- metal3 tracks: y from, y to (um) ----
# The master's net and its mirror image in the slave share a row (sme | sse and so on). The switch
# nodes run under the NMOS row, vss and the load nodes over it, so that the load nodes' straps
# (the latches' outputs, where capacitance costs the most) reach from the NMOS to the PMOS over
# three rows only. vss carries the whole block (1.79 mA at ff, 125 C) between the two switch pairs
# (1.4 um of m3: 2.7 mA); a switch node up to 0.58 mA (XS5's drain): 1.4 um rows give three rows of
# via2 (6 cuts, 0.81 mA) under a 0.92 um strap; a load node 0.46 mA (its PMOS: 6 cuts), 0.29 mA at
# most from one NMOS drain (3 cuts, 0.41 mA, under a 0.6 um strap).
array set tk {
    sme  {-6.7 -5.3}  sse  {-6.7 -5.3}
    smh  {-8.4 -7.0}  ssh  {-8.4 -7.0}
    vss  {5.6 7.0}
    mn   {7.3 8.7}    outn {7.3 8.7}
    mp   {9.0 10.4}   outp {9.0 10.4}
}
# x extent of each metal3 track, grown as straps land on it
proc use {net x1 x2} {
    global xs
    lappend xs($net) $x1 $x2
}
# a strap over a device's column (ylo..yhi) and on up or down to its net's track, with its via2
# array there
proc strap {net x1 x2 ylo yhi} {
    global tk
    lassign $tk($net) t1 t2
    r metal2 $x1 [expr {min($ylo,$t1)}] $x2 [expr {max($yhi,$t2)}]
    arr2 $x1 $x2 $t1 $t2
    use $net $x1 $x2
}

# ---- NMOS row: six pairs; each pair: left device, right device; left outer net, shared inner
# net, right outer net; gates of the left and right device; width ----
set P 1.58                ;# device pitch in a pair: the two share one guard-ring side
set Q 3.93                ;# pair pitch: rings 0.6 um apart, room for 1 um outer straps
# outer strap: from 0.13 um inside its column to e outside it; 0.92 um for a switch node (two via2
# columns), 0.6 um for a load node (its current is half a switch's, and it keeps its capacitance low)
proc ext {net} { return [expr {[lsearch {sme smh sse ssh} $net] >= 0 ? 0.79 : 0.47}] }
# pairs 0 and 1 (4 and 5) face each other with the same net (mn, outn), not two nets in antiphase
set pairs {
    {XM4 XM3 mp   smh mn   mn   mp   3}
    {XM1 XM2 mn   sme mp   outn outp 6}
    {XM6 XM5 smh  vss sme  cn   cp   8}
    {XS5 XS6 sse  vss ssh  cn   cp   8}
    {XS2 XS1 outp sse outn mn   mp   6}
    {XS3 XS4 outn ssh outp outp outn 3}
}
# gate tracks below the switch-node rows (m2, 0.3 um): their y
array set gt {cp -9.0 cn -9.8 mp -10.6 outp -11.4 mn -12.2 outn -13.0}   ;# no two nets in antiphase side by side
proc gtuse {net x} {
    global gx
    lappend gx($net) $x
}
set k 0
foreach p $pairs {
    lassign $p nl nr ol in or gl gr w
    set X [expr {($k - 2.5) * $Q}]
    set hw [expr {$w / 2.0}]
    foreach {name xd g} [list $nl [expr {$X - $P/2}] $gl $nr [expr {$X + $P/2}] $gr] {
        place nfet_01v8_lvt $name $xd 0 w $w l 0.15 nf 1 topc 1 botc 1
        r metal1 [expr {$xd-0.145}] [expr {$hw+0.16}] [expr {$xd+0.145}] [expr {$hw+0.48}]  ;# top contact pad to the minimum m1 area
        col1 [expr {$xd - 0.22}] -$hw $hw
        col1 [expr {$xd + 0.22}] -$hw $hw
        # bottom gate contact down to its gate track
        set yb [expr {-$hw - 0.16}]
        r metal1 [expr {$xd-0.145}] $gt($g) [expr {$xd+0.145}] $yb
        v1 $xd $gt($g)
        gtuse $g $xd
    }
    # straps: the shared inner one (both inner columns and the ring side between) and the outer two
    strap $in [expr {$X - 0.7}] [expr {$X + 0.7}] -$hw $hw
    strap $ol [expr {$X - $P/2 - 0.22 - [ext $ol]}] [expr {$X - $P/2 - 0.09}] -$hw $hw
    strap $or [expr {$X + $P/2 + 0.09}] [expr {$X + $P/2 + 0.22 + [ext $or]}] -$hw $hw
    # the shared ring side under a vss strap: a column of mcon and via1 ties the rings to vss
    if {$in eq "vss"} {
        set yt [expr {$hw - 0.2}]
        r viali [expr {$X-0.085}] -$yt [expr {$X+0.085}] $yt
        r metal1 [expr {$X-0.16}] [expr {-$yt-0.06}] [expr {$X+0.16}] [expr {$yt+0.06}]
        r via1 [expr {$X-0.13}] -$yt [expr {$X+0.13}] $yt
    }
    # the rings of neighbouring pairs joined by local interconnect across the 0.6 um gap
    if {$k < 5} {
        r locali [expr {$X + $P/2 + 0.705}] -1.0 [expr {$X + $Q - $P/2 - 0.705}] 1.0
    }
    incr k
}
# ---- PMOS loads: two mirrored pairs in one n-well; drains (outer) down to their tracks, the shared
# sources (inner) up to the vdd rail; gates (top contacts) on one metal1 line to vss ----
set yP 13.3
set XA -2.2
set eP 0.8                ;# PMOS outer strap: 0.93 um, two via2 columns
set vdd1 16.2
set vdd2 18.2
foreach {XP nl nr ol or} [list $XA XL1 XL2 mp mn [expr {-$XA}] XL3 XL4 outp outn] {
    foreach {name xd} [list $nl [expr {$XP - $P/2}] $nr [expr {$XP + $P/2}]] {
        place pfet_01v8 $name $xd $yP w 3 l 0.15 nf 1 topc 1 botc 1
        r metal1 [expr {$xd-0.145}] [expr {$yP-2.02}] [expr {$xd+0.145}] [expr {$yP-1.705}]  ;# bottom contact pad to the minimum m1 area
        col1 [expr {$xd - 0.22}] [expr {$yP-1.5}] [expr {$yP+1.5}]
        col1 [expr {$xd + 0.22}] [expr {$yP-1.5}] [expr {$yP+1.5}]
    }
    strap $ol [expr {$XP - $P/2 - 0.22 - $eP}] [expr {$XP - $P/2 - 0.09}] [expr {$yP-1.5}] [expr {$yP+1.5}]
    strap $or [expr {$XP + $P/2 + 0.09}] [expr {$XP + $P/2 + 0.22 + $eP}] [expr {$yP-1.5}] [expr {$yP+1.5}]
    # shared source strap up to the vdd rail, its via2 array there
    r metal2 [expr {$XP-0.7}] [expr {$yP-1.5}] [expr {$XP+0.7}] $vdd2
    arr2 [expr {$XP-0.7}] [expr {$XP+0.7}] $vdd1 $vdd2
    # the shared n-well ring side tied to the vdd strap
    r viali [expr {$XP-0.085}] [expr {$yP-1.3}] [expr {$XP+0.085}] [expr {$yP+1.3}]
    r metal1 [expr {$XP-0.16}] [expr {$yP-1.36}] [expr {$XP+0.16}] [expr {$yP+1.36}]
    r via1 [expr {$XP-0.13}] [expr {$yP-1.3}] [expr {$XP+0.13}] [expr {$yP+1.3}]
}
# one n-well under both pairs
r nwell [expr {$XA - $P/2 - 1.055}] [expr {$yP-2.595}] [expr {-$XA + $P/2 + 1.055}] [expr {$yP+2.595}]
# gates: a metal1 line over the four top contacts, to vss by a stack and a metal4 drop at x = 0
set yg [expr {$yP + 1.82}]
r metal1 [expr {$XA - $P/2 - 0.145}] [expr {$yg-0.115}] [expr {-$XA + $P/2 + 0.145}] [expr {$yg+0.115}]
v1 0 $yg
v2 0 $yg
v3 0 $yg
r metal4 -0.3 6.3 0.3 $yg
v3 0 6.3
# vdd rail (m3, 2 um: 3.8 mA at 125 C)
r metal3 -13.6 $vdd1 13.6 $vdd2

# ---- coupling capacitors and bias resistors, mirrored about x = 0 ----
set yC -21.0
place cap_mim_m3_1 XCp -7.0 $yC w 10 l 10     ;# cp on its top plate (m4), inp on its bottom plate (m3)
place cap_mim_m3_1 XCn 7.0 $yC w 10 l 10
select cell XCn
sideways                                       ;# mirror image of XCp about the axis: the clock paths match
select clear
place res_high_po_0p35 XRp -15.0 $yC l 20      ;# vb_div to cp, beside its capacitor
place res_high_po_0p35 XRn 15.0 $yC l 20
# top plates: short m4 exits up, via3 and m3 to the clock tracks
foreach {net x} {cp -8.0 cn 8.0} {
    # via3 1.9 um clear of the plates (capm.11: 1.34 um from the MIM to other m3)
    r metal4 [expr {$x-0.5}] [expr {$yC+4.0}] [expr {$x+0.5}] [expr {$yC+7.2}]
    v3 $x [expr {$yC+6.9}]
    r metal3 [expr {$x-0.25}] [expr {$yC+6.9}] [expr {$x+0.25}] $gt($net)
    v2 $x $gt($net)
    gtuse $net $x
}
# resistors: the top end up to its clock track, the bottom ends joined by vb_div
v1 -15.0 $gt(cp)
gtuse cp -15.0
r metal1 -15.125 $gt(cp) -14.875 [expr {$yC+10.0}]
v1 15.0 $gt(cn)
gtuse cn 15.0
set yb [expr {$yC - 11.0}]
v1 -15.0 $yb
v1 15.0 $yb
r metal2 -15.17 [expr {$yb-0.25}] 15.17 [expr {$yb+0.25}]
# bottom plates to the cell's lower edge (the tank feed)
r metal3 -7.5 [expr {$yC-14.0}] -6.5 [expr {$yC-5.0}]
r metal3 6.5 [expr {$yC-14.0}] 7.5 [expr {$yC-5.0}]

# ---- metal4 jumps: gate tracks up to the drain rows of the same net, within the span of both;
# mn and outn over the vss straps, mp and outp in the gaps beside the switch pairs, so that no two
# nets in antiphase run side by side ----
foreach {net x} [list mp [expr {-0.5*$Q - 2.235}] mn [expr {-0.5*$Q}] outp [expr {0.5*$Q + 2.235}] outn [expr {0.5*$Q}]] {
    v2 $x $gt($net)
    v3 $x $gt($net)
    gtuse $net $x
    lassign $tk($net) t1 t2
    set ym [expr {($t1 + $t2) / 2.0}]
    r metal4 [expr {$x-0.3}] $gt($net) [expr {$x+0.3}] $ym
    v3 $x $ym
    use $net [expr {$x-0.3}] [expr {$x+0.3}]
}
use vss -0.3 0.3

# ---- the tracks themselves ----
foreach net [array names xs] {
    lassign $tk($net) t1 t2
    set xl [tcl::mathfunc::min {*}$xs($net)]
    set xr [tcl::mathfunc::max {*}$xs($net)]
    r metal3 $xl $t1 $xr $t2
}
foreach net [array names gx] {
    set xl [tcl::mathfunc::min {*}$gx($net)]
    set xr [tcl::mathfunc::max {*}$gx($net)]
    r metal2 [expr {$xl-0.17}] [expr {$gt($net)-0.15}] [expr {$xr+0.17}] [expr {$gt($net)+0.15}]
}

# ---- labels: ports in the .subckt's order, then the inner nets by their schematic names ----
lbl vdd metal3 0 [expr {($vdd1 + $vdd2) / 2.0}] 1
lbl vss metal3 1.5 6.3 2
lbl vb_div metal2 0 $yb 3
lbl inp metal3 -7.0 [expr {$yC-13.5}] 4
lbl inn metal3 7.0 [expr {$yC-13.5}] 5
lbl outp metal3 10.0 9.7 6
lbl outn metal3 6.0 8.0 7
foreach net {sme smh sse ssh mp mn} {
    lassign $tk($net) t1 t2
    set xm [expr {([tcl::mathfunc::min {*}$xs($net)] + [tcl::mathfunc::max {*}$xs($net)]) / 2.0}]
    lbl $net metal3 $xm [expr {($t1 + $t2) / 2.0}]
}
lbl cp metal2 -12.0 $gt(cp)
lbl cn metal2 12.0 $gt(cn)

# ---- write ----
select top cell
save cmldiv_a
writeall force
gds write cmldiv_a.gds
drc on
drc check
drc catchup
drc count total
quit -noprompt
