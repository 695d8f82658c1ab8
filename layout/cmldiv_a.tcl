# cmldiv_a: layout of the first CML divide-by-2 (cells/cmldiv_a.sp), from the kit's device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmldiv_a.tcl
# writes build/layout/cmldiv_a.mag (with its device cells) and build/layout/cmldiv_a.gds.
#
# Floor plan (um, origin on the symmetry axis at the NMOS row's centre), bottom to top:
#   y -31 .. -4   coupling capacitors XCp (left) and XCn (right, mirrored), bias resistors outside them,
#                 vb_div (m2) joining the resistors' far ends, inp/inn leaving the bottom plates on m3
#   y -10 .. -6   gate tracks (m2): cp cn mp mn outp outn, one net a track
#   y  -5 .. 5    one NMOS row, master latch left, slave right, mirrored about x = 0; equal widths
#                 share guard-ring sides
#   y  5.4 .. 13  drain/source tracks (m2): vss (1.2 um) sme smh sse ssh mp mn outp outn
#   y  14 .. 19   PMOS loads in one n-well, gates to a vss line (m1)
#   y  20 .. 22   vdd rail (m2, 2 um)
# m1 runs vertically from each device terminal to its track (via1 there); m3 jumps join the gate
# tracks to the drain tracks of the same net. Nothing else crosses.

drc off
snap internal
load cmldiv_a
box 0 0 0 0

# ---- drawing helpers: a rectangle in um, and the vias with their metal pads ----
proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mc {x y} { sq viali $x $y 0.085; r metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}] }
proc v1 {x y} { sq metal1 $x $y 0.17; sq metal2 $x $y 0.17; sq via1 $x $y 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.24; sq metal3 $x $y 0.24; sq via2 $x $y 0.16 }
proc v3 {x y} { sq metal3 $x $y 0.3; sq metal4 $x $y 0.3; sq via3 $x $y 0.2 }
# place a generated device with its own origin (the device centre) at (cx, cy)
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

# ---- tracks: the y of each net's horizontal m2 ----
set P 1.58                   ;# NMOS pitch: two guard-ring halves, so neighbours share one ring side
array set up {vss 6.0 sme 7.4 smh 8.2 sse 9.0 ssh 9.8 mp 10.6 mn 11.4 outp 12.2 outn 13.0}
array set dn {cp -6.0 cn -6.8 mp -7.6 mn -8.4 outp -9.2 outn -10.0}
# x extent of each track, grown as terminals land on it
proc use {side net x} {
    global xs
    lappend xs($side,$net) $x
}

# ---- NMOS row: index, name, width, left diffusion net, right diffusion net, gate net ----
# Master (left) and slave (right) mirror each other about x = 0; each pair sits side by side in one
# orientation; the four clock switches take the middle, nearest the coupling capacitors below.
set nmos {
    {0  XM3 3 mn   smh mp}
    {1  XM4 3 mp   smh mn}
    {2  XM1 6 mn   sme outn}
    {3  XM2 6 mp   sme outp}
    {4  XM6 8 smh  vss cn}
    {5  XM5 8 sme  vss cp}
    {6  XS6 8 ssh  vss cp}
    {7  XS5 8 sse  vss cn}
    {8  XS1 6 outn sse mp}
    {9  XS2 6 outp sse mn}
    {10 XS3 3 outn ssh outp}
    {11 XS4 3 outp ssh outn}
}
# Equal widths share a ring side; where the width changes, rings of two heights would overlap in
# part, so the groups (3, 6, 8 um) stand 0.45 um further apart (taps 0.28 apart, diff/tap.3).
set G 0.45
proc xn {i} {
    global P G
    set g [expr {$i <= 1 ? -2 : $i <= 3 ? -1 : $i <= 7 ? 0 : $i <= 9 ? 1 : 2}]
    return [expr {($i - 5.5) * $P + $g * $G}]
}
foreach d $nmos {
    lassign $d i name w nl nr ng
    set x [xn $i]
    # device centred on the row; no top gate contact, so both diffusions leave upward on m1
    place nfet_01v8_lvt $name $x 0 w $w l 0.15 nf 1 topc 0
    foreach {net xx} [list $nl [expr {$x - 0.22}] $nr [expr {$x + 0.22}]] {
        set ty $up($net)
        r metal1 [expr {$xx-0.115}] 0 [expr {$xx+0.115}] $ty   ;# diffusion up to its track
        v1 $xx $ty
        use up $net $xx
    }
    # gate: bottom poly contact, down to its gate track
    set top [expr {-$w/2.0 - 0.005}]
    set ty $dn($ng)
    r metal1 [expr {$x-0.145}] $ty [expr {$x+0.145}] $top
    v1 $x $ty
    use dn $ng $x
}
# substrate: each group's shared ring side (on the axis for the 8 um group) tied up to the vss track
foreach {i w} {0 3 2 6 5 8 8 6 10 3} {
    set xr [expr {[xn $i] + $P/2}]
    set yr [expr {$w/2.0 + 0.2}]
    mc $xr $yr
    r metal1 [expr {$xr-0.145}] $yr [expr {$xr+0.145}] $up(vss)
    v1 $xr $up(vss)
    use up vss $xr
}

# ---- PMOS loads: one n-well, side by side, drains down to the master and slave outputs ----
# Offset 0.57 um from the NMOS grid, so their drain stubs fall between the NMOS stubs.
set yP 16.5
set pmos {{0 XL1 mp} {1 XL2 mn} {2 XL3 outp} {3 XL4 outn}}
foreach d $pmos {
    lassign $d j name net
    set x [expr {($j - 1.5) * $P + 0.57}]
    place pfet_01v8 $name $x $yP w 3 l 0.15 nf 1 botc 0      ;# gate contact on top only
    # drain (right) down to its track
    r metal1 [expr {$x+0.22-0.115}] $up($net) [expr {$x+0.22+0.115}] $yP
    v1 [expr {$x+0.22}] $up($net)
    use up $net [expr {$x+0.22}]
    # source (left) up to the vdd rail on m2, over the gate contact
    v1 [expr {$x-0.22}] [expr {$yP-0.18}]
    r metal2 [expr {$x-0.22-0.15}] [expr {$yP-0.18}] [expr {$x-0.22+0.15}] 20.0
    # gate up to the vss line
    r metal1 [expr {$x-0.145}] [expr {$yP+1.525}] [expr {$x+0.145}] 19.2
}
set xL0 [expr {-1.5 * $P + 0.57}]
set xL3 [expr {1.5 * $P + 0.57}]
# vss line over the PMOS gates (m1), taken down to the vss track by an m3 jump at x = -4
r metal1 -4.17 18.9 [expr {$xL3+0.145}] 19.5
v1 -4.0 19.2
v2 -4.0 19.2
r metal3 -4.2 $up(vss) -3.8 19.2
v2 -4.0 $up(vss)
use up vss -4.0
# n-well tap: the left ring side of XL1 to the vdd rail
set xt [expr {$xL0 - 0.79}]
mc $xt $yP
v1 $xt $yP
r metal2 [expr {$xt-0.15}] $yP [expr {$xt+0.15}] 20.0
# vdd rail: 2 um of m2 for the 1.7 mA of the fast corner
r metal2 -16.0 20.0 16.0 22.0

# ---- coupling capacitors and bias resistors, mirrored about x = 0 ----
set yC -17.0
place cap_mim_m3_1 XCp -7.0 $yC w 10 l 10     ;# cp on its top plate (m4), inp on its bottom plate (m3)
place cap_mim_m3_1 XCn 7.0 $yC w 10 l 10
select cell XCn
sideways                                       ;# mirror image of XCp about the axis: the clock paths match
select clear
place res_high_po_0p35 XRp -15.0 $yC l 20      ;# vb_div to cp, beside its capacitor
place res_high_po_0p35 XRn 15.0 $yC l 20
# top plates: short m4 exits up, via3 and m3 to the clock tracks
foreach {net x} {cp -8.0 cn 8.0} {
    # via3 1.4 um clear of the plates (capm.11: 1.34 um from the MIM to other m3)
    r metal4 [expr {$x-0.5}] [expr {$yC+4.0}] [expr {$x+0.5}] -9.6
    v3 $x -9.9
    r metal3 [expr {$x-0.25}] -9.9 [expr {$x+0.25}] $dn($net)
    v2 $x $dn($net)
    use dn $net $x
}
# resistors: the top end on its clock track, the bottom ends joined by vb_div
v1 -15.0 $dn(cp)
use dn cp -15.0
r metal1 -15.125 $dn(cp) -14.875 -7.0
v1 15.0 $dn(cn)
use dn cn 15.0
v1 -15.0 -28.0
v1 15.0 -28.0
r metal2 -15.17 -28.25 15.17 -27.75
# bottom plates to the cell's lower edge (the tank feed)
r metal3 -7.5 -31.0 -6.5 [expr {$yC-5.0}]
r metal3 6.5 -31.0 7.5 [expr {$yC-5.0}]

# ---- m3 jumps: gate tracks to drain tracks of the same net, outside the NMOS row ----
foreach {net x} {mp -10.6 mn -11.4 outp 10.6 outn 11.4} {
    r metal3 [expr {$x-0.2}] $dn($net) [expr {$x+0.2}] $up($net)
    v2 $x $dn($net)
    v2 $x $up($net)
    use dn $net $x
    use up $net $x
}

# ---- the tracks themselves ----
foreach key [array names xs] {
    lassign [split $key ,] side net
    set xl [tcl::mathfunc::min {*}$xs($key)]
    set xr [tcl::mathfunc::max {*}$xs($key)]
    if {$side eq "up"} { set y $up($net) } else { set y $dn($net) }
    set h [expr {$net eq "vss" && $side eq "up" ? 0.6 : 0.15}]
    r metal2 [expr {$xl-0.17}] [expr {$y-$h}] [expr {$xr+0.17}] [expr {$y+$h}]
}

# ---- labels: ports in the .subckt's order, then the inner nets by their schematic names ----
lbl vdd metal2 0 21.0 1
lbl vss metal2 -3.0 $up(vss) 2
lbl vb_div metal2 0 -28.0 3
lbl inp metal3 -7.0 -30.5 4
lbl inn metal3 7.0 -30.5 5
lbl outp metal2 9.5 $up(outp) 6
lbl outn metal2 10.3 $up(outn) 7
foreach net {sme smh sse ssh mp mn} {
    set xm [expr {([tcl::mathfunc::min {*}$xs(up,$net)] + [tcl::mathfunc::max {*}$xs(up,$net)]) / 2.0}]
    lbl $net metal2 $xm $up($net)
}
lbl cp metal2 -12.0 $dn(cp)
lbl cn metal2 12.0 $dn(cn)

# ---- write ----
select top cell
file mkdir build/layout
cd build/layout
save cmldiv_a
writeall force
gds write cmldiv_a.gds
drc on
drc check
drc catchup
drc count total
quit -noprompt
