# cmldiv_b layout: the second CML divide-by-2 (cells/cmldiv_b.sp), drawn from the kit's device
# generators and wired by hand with explicit paths and vias.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmldiv_b.tcl
# writes build/layout/cmldiv_b.mag (with its device cells) and build/layout/cmldiv_b.gds.
#
# Floor plan (um, origin on the symmetry axis, y up):
#   MIM coupling caps XCp | XCn at the bottom, the clock tracks cp | cn just above them;
#   four device rows mirrored about x = 0, every device in the same orientation with its own
#   guard ring (substrate or n-well taps beside every device), neighbours' rings shared:
#     R1 clock switches  XM5 XS6 | XM6 XS5     (cp gates left, cn gates right; 2.3 um pitch)
#     R2 master latch    XM3 XM1 | XM2 XM4     (mn drains left, mp drains right, sme on the axis)
#     R3 slave latch     XS3 XS1 | XS2 XS4     (outn drains left, outp drains right, sse on the axis)
#     R4 triode loads    XL4 XL2 | XL1 XL3     (under the vdd rail)
#   Every transistor has its gate contact below and its source/drain strips rising into the
#   channel above. Each strip is strapped in metal1 and metal2 over its full length with a column
#   of via1 cuts (the kit's generator gives the contacts and mcon column under it). Channels hold
#   horizontal metal2 tracks, metal3 verticals in the margins join a net's tracks (left: sme ssh
#   mn outn, right: sse smh mp outp).
#   vss (third review, T6 and T7): a 1.4 um metal2 track right above the switch row carries the
#   port; the four switch sources rise into it on their own 0.65 um metal2 straps (no cut between
#   strip and track), and it ends on both 1 um metal1 spines (outer edges) through eight via1
#   cuts each. The level above joins vss on this track.
#   Each switch source has two contact columns: the generator's, and one drawn 0.36 um further out
#   where no gate neighbours it (the switches' rings moved out 0.36 um a side for it). By Magic's
#   extraction with resistance each source is 16.0 to 16.2 Ohm from the vss port (23.3 to 23.5 with
#   the one column), 1.3 to 1.5 of it drawn wiring (design notes, cmldiv_b, "The clock
#   switches' source resistance (third review, T6: under 20 Ohm): attempts").
#
# Current ratings used for the sizes (the kit's technology LEF, sky130_fd_sc_hd__nom.tlef, Tj =
# 90 C: metal1/metal2 2.8 mA/um, mcon 0.36 mA, via1 0.29 mA, via2 0.48 mA a cut), taken to 125 C
# by Black's law (Ea 0.9 eV, current exponent 2: x 0.28): metal1/metal2 0.79 mA/um, via1 0.082 mA,
# via2 0.136 mA. Largest average currents of the extracted block (ff, 1.89 V, 125 C, 3.1 GHz
# in): 0.29 mA in a clock switch, 0.23 mA in a load, 0.90 mA in all. Hence: current stubs 0.5 um
# of metal1, four via1 cuts (0.33 mA) onto 1.3 um tracks, three via2 cuts (0.41 mA) to the
# 0.4 um metal3 verticals; vss track and vdd rail 1.4 um (1.1 mA).

file mkdir build/layout
cd build/layout
file delete -force cmldiv_b.mag cmldiv_b.gds
load cmldiv_b
select top cell
edit
snap internal

# ---- small drawing helpers: a rectangle in um, and via stacks with their metal pads ----
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    set a [expr {min($x1,$x2)}]; set b [expr {min($y1,$y2)}]
    set c [expr {max($x1,$x2)}]; set d [expr {max($y1,$y2)}]
    box [q $a]um [q $b]um [q $c]um [q $d]um
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mc {x y} { sq li $x $y 0.085; sq mcon $x $y 0.085; rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}] }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.2; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.22; sq via3 $x $y 0.16 }
proc hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# A column of n via1 cuts (0.15 um, pitch 0.32) from y1 to y2 on x, with its metal1 and metal2
# 0.29 wide. Magic draws a contact as its area (cut plus 0.055 um each side) and writes the cuts
# into the GDS: n cuts are an area 0.26 wide and 0.32 n - 0.06 tall.
proc v1col {x y1 y2} {
    set n [expr {int(floor(($y2 - $y1) / 0.32 + 1e-6))}]
    if {$n < 1} { set n 1 }
    set ym [expr {($y1 + $y2) / 2.0}]
    set h [expr {(0.32 * $n - 0.06) / 2.0}]
    vw m1 $x $y1 $y2 0.29
    vw m2 $x $y1 $y2 0.29
    rect via1 [expr {$x - 0.13}] [expr {$ym - $h}] [expr {$x + 0.13}] [expr {$ym + $h}]
    return $n
}
# four via1 cuts in a column at (x, y): a current-carrying stub onto its 1.3 um track
proc v1x4 {x y} { v1col $x [expr {$y - 0.64}] [expr {$y + 0.64}] }
# three via2 cuts in a column at (x, y): a 1.3 um track onto its metal3 vertical (area 0.28 x 1.08)
proc v2x3 {x y} {
    rect m2 [expr {$x-0.25}] [expr {$y-0.6}] [expr {$x+0.25}] [expr {$y+0.6}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.6}] [expr {$x+0.2}] [expr {$y+0.6}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.54}] [expr {$x+0.14}] [expr {$y+0.54}]
}
proc lbl {name layer x y {port 0}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
    if {$port > 0} { port make $port }
}
# place a generator with its origin at (x, y); hx, hy: half its fixed bounding box
proc dev {gen name hx hy x y args} {
    box [q [expr {$x-$hx}]]um [q [expr {$y-$hy}]]um [q [expr {$x-$hx}]]um [q [expr {$y-$hy}]]um
    eval magic::gencell sky130::$gen $name $args
}
set N sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8
set FET {l 0.15 nf 1 topc 0 botc 1}

# Columns of the device array, mirrored about x = 0: outer, inner | inner, outer. Rows of equal
# devices share guard-ring sides (1.58 um pitch); in the latch rows the outer cross pair (w 1.5)
# is shorter than the tracking pair (w 3), and rings of unequal height may not overlap, so it
# stands 0.3 um apart, its ring bridged in local interconnect.
set xc {-2.37 -0.79 0.79 2.37}
set xo {-2.84 -0.79 0.79 2.84}
# The clock switches' rings stand 0.36 um further out on both sides (set_x_to_guard 0.785 against
# the generator's 0.425), for a second contact column on each source (third review, T6): 2.3 um pitch.
set xs1 {-3.45 -1.15 1.15 3.45}
# Metal3 verticals (left | right) and vss spines (metal1, 1 um wide).
array set xv {sme -3.9 ssh -4.7 mn -5.5 outn -6.3 sse 3.9 smh 4.7 mp 5.5 outp 6.3}
set xsp 7.2
set xres 8.6

# Per-device geometry from the generators (origin-relative): gate pad bottom, source/drain strip
# top and bottom, guard-ring top.
array set gpad {n4 -2.235 n3 -1.735 n15 -0.985 p15 -1.005}
array set sdtop {n4 2.155 n3 1.655 n15 0.905 p15 0.93}
array set sdbot {n4 -1.845 n3 -1.345 n15 -0.595 p15 -0.57}
array set ringtop {n4 2.715 n3 2.215 n15 1.465 p15 1.49}
array set hy {n4 2.63 n3 2.13 n15 1.38 p15 1.405}
array set wid {n4 4 n3 3 n15 1.5 p15 1.5}
array set hx {n4 1.15 n3 0.79 n15 0.79 p15 0.79}
array set more {n4 {set_x_to_guard 0.785} n3 {} n15 {} p15 {}}

# One transistor, placed with its gate pad bottom at yg: the gate in metal1 down to the via on
# its track yG (no DC current: one cut); each source/drain strip (left, right) strapped in
# metal1 and metal2 over its length with a via1 column, then, by its spec:
#   Y         a metal1 stub up to its 1.3 um track at Y, four via1 cuts there; the stub is 0.5 um
#             wide, widened away from the device's other strip (0.15 um from it, as the strips)
#   "drain Y" the same (a clock switch's drain)
#   "vss Y"   a second contact column 0.36 um further out (diffusion, licon, li, mcon, and a
#             metal1 + via1 column as on the generator's), then the metal2 strap over both columns
#             (0.65 um) carried on up into the vss track at Y (a clock switch's source)
#   "ring Y"  tied by a tap contact to the n-well ring's top bar and carried on in metal1 up to
#             the vdd rail at Y (a load's source)
# The net names in the call are the schematic's, for the reader. Returns the origin y.
proc fet {name kind x yg gnet yG lnet lspec rnet rspec} {
    global gpad sdtop sdbot hy hx wid ringtop more N P FET
    set y [expr {$yg - $gpad($kind)}]
    set gen [expr {$kind eq "p15" ? $P : $N}]
    eval dev $gen $name $hx($kind) $hy($kind) $x $y w $wid($kind) $FET $more($kind)
    vw m1 $x [expr {$yG - 0.16}] [expr {$yg + 0.1}] 0.29
    v1 $x $yG
    foreach side {-1 1} spec [list $lspec $rspec] {
        set xs [expr {$x + $side * 0.22}]
        set yb [expr {$y + $sdbot($kind)}]
        set yt [expr {$y + $sdtop($kind)}]
        v1col $xs $yb $yt
        set what [lindex $spec 0]
        set to [lindex $spec end]
        switch -- $what {
            ring {
                mc $xs [expr {$y + $ringtop($kind) - 0.085}]
                rect m1 [expr {$xs - $side * 0.145}] [expr {$yt - 0.1}] [expr {$xs + $side * 0.355}] $to
            }
            vss {
                set xk [expr {$xs + $side * 0.36}]
                rect ndiff $xs $yb [expr {$xk + $side * 0.145}] $yt
                rect ndc [expr {$xk - 0.085}] [expr {$yb + 0.06}] [expr {$xk + 0.085}] [expr {$yt - 0.06}]
                rect mcon [expr {$xk - 0.085}] [expr {$yb + 0.06}] [expr {$xk + 0.085}] [expr {$yt - 0.06}]
                rect li $xs [expr {$yb - 0.02}] [expr {$xk + $side * 0.085}] [expr {$yt + 0.02}]
                rect m1 $xs $yb $xk $yt
                v1col $xk $yb $yt
                rect m2 [expr {$xs - $side * 0.145}] $yb [expr {$xk + $side * 0.145}] $to
            }
            default {
                rect m1 [expr {$xs - $side * 0.145}] [expr {$yt - 0.1}] [expr {$xs + $side * 0.355}] [expr {$to + 0.64}]
                v1x4 $xs $to
            }
        }
    }
    return $y
}

# ---- channels: metal2 tracks stacked upward from a row's ring top, 0.25 um apart; each entry a
# name and a width (1.3 um for a track that carries current, 0.3 um for a gate track, 1.4 um
# for vss). Returns the list of centres and sets ::ctop to the channel's top edge.
proc chan {ybot widths} {
    set ys {}
    set y [expr {$ybot + 0.25}]
    foreach w $widths {
        lappend ys [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + 0.25}]
    }
    set ::ctop [expr {$y - 0.25}]
    return $ys
}

# ---- R1: clock switches, w 4. Gates on cp (left pair) and cn (right pair); sources, each with
# two contact columns, up into the vss track; drains to the tail tracks. Same orientation,
# mirrored positions.
set y_clk 0.0                       ;# cp | cn, right above the coupling capacitors
set g1 1.065
set y1 [expr {$g1 - $gpad(n4)}]
# C1: vss | sme,sse | ssh,smh (R1 drains); outn,outp | mp | mn (R2 gates)
set yC1 [chan [expr {$y1 + $ringtop(n4)}] {1.4 1.3 1.3 0.3 0.3 0.3}]
set y_vss [lindex $yC1 0]
set g2 [expr {$ctop + 0.3}]
fet XM5 n4 [lindex $xs1 0] $g1 cp $y_clk  vss [list vss $y_vss]  sme [list drain [lindex $yC1 1]]  ;# master track switch: outer left, nearest its tail's vertical
fet XS6 n4 [lindex $xs1 1] $g1 cp $y_clk  vss [list vss $y_vss]  ssh [list drain [lindex $yC1 2]]  ;# slave hold switch, also clocked by cp: inner left
fet XM6 n4 [lindex $xs1 2] $g1 cn $y_clk  smh [list drain [lindex $yC1 2]]  vss [list vss $y_vss]  ;# master hold switch: mirror of XS6
fet XS5 n4 [lindex $xs1 3] $g1 cn $y_clk  sse [list drain [lindex $yC1 1]]  vss [list vss $y_vss]  ;# slave track switch: mirror of XM5

# ---- R2: master latch, tracking pair (w 3) inside, cross pair (w 1.5) outside ----
set y2i [expr {$g2 - $gpad(n3)}]
# C2: mn,mp | sme | smh (R2 strips); mp | mn | outp | outn (R3 gates)
set yC2 [chan [expr {$y2i + $ringtop(n3)}] {1.3 1.3 1.3 0.3 0.3 0.3 0.3}]
set g3 [expr {$ctop + 0.3}]
set y2o [fet XM3 n15 [lindex $xo 0] $g2 mp [lindex $yC1 4]  smh [lindex $yC2 2] mn [lindex $yC2 0]]  ;# cross pair, left: drain mn beside XM1's
fet XM1 n3 [lindex $xo 1] $g2 outn [lindex $yC1 3] mn [lindex $yC2 0] sme [lindex $yC2 1]             ;# tracking pair, left: shares sme with XM2 at the axis
fet XM2 n3 [lindex $xo 2] $g2 outp [lindex $yC1 3] sme [lindex $yC2 1] mp [lindex $yC2 0]             ;# tracking pair, right: mirror of XM1
fet XM4 n15 [lindex $xo 3] $g2 mn [lindex $yC1 5]  mp [lindex $yC2 0] smh [lindex $yC2 2]            ;# cross pair, right: mirror of XM3

# ---- R3: slave latch, same arrangement ----
set y3i [expr {$g3 - $gpad(n3)}]
# C3: outn,outp | sse | ssh (R3 strips); vss (R4 gates)
set yC3 [chan [expr {$y3i + $ringtop(n3)}] {1.3 1.3 1.3 0.3}]
set g4 [expr {$ctop + 0.3}]
set y3o [fet XS3 n15 [lindex $xo 0] $g3 outp [lindex $yC2 5] ssh [lindex $yC3 2] outn [lindex $yC3 0]] ;# cross pair, left
fet XS1 n3 [lindex $xo 1] $g3 mp [lindex $yC2 3] outn [lindex $yC3 0] sse [lindex $yC3 1]              ;# tracking pair, left
fet XS2 n3 [lindex $xo 2] $g3 mn [lindex $yC2 4] sse [lindex $yC3 1] outp [lindex $yC3 0]              ;# tracking pair, right: mirror of XS1
fet XS4 n15 [lindex $xo 3] $g3 outn [lindex $yC2 6] outp [lindex $yC3 0] ssh [lindex $yC3 2]           ;# cross pair, right: mirror of XS3

# ---- R4: triode loads, gates on the vss track, sources on their n-well ring and the vdd rail ----
set y4 [expr {$g4 - $gpad(p15)}]
# C4: outn,outp | mn,mp (R4 drains); then the vdd rail, 1.4 um of metal1 (0.89 mA at most, 1.1 rated)
set yC4 [chan [expr {$y4 + $ringtop(p15)}] {1.3 1.3}]
set y_vdd [expr {$ctop + 0.25 + 0.7}]
set y_vb [expr {$y_vdd + 1.4}]
set vrail [list ring [expr {$y_vdd - 0.6}]]
fet XL4 p15 [lindex $xc 0] $g4 vss [lindex $yC3 3] vdd $vrail outn [lindex $yC4 0]  ;# load of outn, outer left
fet XL2 p15 [lindex $xc 1] $g4 vss [lindex $yC3 3] vdd $vrail mn [lindex $yC4 1]    ;# load of mn, inner left
fet XL1 p15 [lindex $xc 2] $g4 vss [lindex $yC3 3] mp [lindex $yC4 1] vdd $vrail    ;# load of mp: mirror of XL2
fet XL3 p15 [lindex $xc 3] $g4 vss [lindex $yC3 3] outp [lindex $yC4 0] vdd $vrail  ;# load of outp: mirror of XL4

# ---- metal2 tracks: each from its stubs to its net's metal3 vertical (three via2 cuts there on a
# 1.3 um track, one on a gate track) ----
proc track {net y x1 x2 {w 0.3}} {
    global xv
    set a [expr {min($x1,$x2) - 0.16}]; set b [expr {max($x1,$x2) + 0.16}]
    if {[info exists xv($net)]} {
        set a [expr {min($a, $xv($net) - 0.25)}]; set b [expr {max($b, $xv($net) + 0.25)}]
        if {$w >= 1.0} { v2x3 $xv($net) $y } else { v2 $xv($net) $y }
    }
    hw m2 $a $b $y $w
}
set t {}
foreach {net i x1 x2} {sme 1 -3.23 -3.23  sse 1 3.23 3.23  ssh 2 -0.93 -0.93  smh 2 0.93 0.93} { lappend t $net [lindex $yC1 $i] $x1 $x2 1.3 }
foreach {net i x1 x2} {outn 3 -0.79 -0.79  outp 3 0.79 0.79  mp 4 -2.84 -2.84  mn 5 2.84 2.84} { lappend t $net [lindex $yC1 $i] $x1 $x2 0.3 }
foreach {net i x1 x2} {mn 0 -2.62 -1.01  mp 0 1.01 2.62  sme 1 -0.57 0.57  smh 2 -3.06 3.06} { lappend t $net [lindex $yC2 $i] $x1 $x2 1.3 }
foreach {net i x1 x2} {mp 3 -0.79 -0.79  mn 4 0.79 0.79  outp 5 -2.84 -2.84  outn 6 2.84 2.84} { lappend t $net [lindex $yC2 $i] $x1 $x2 0.3 }
foreach {net i x1 x2} {outn 0 -2.62 -1.01  outp 0 1.01 2.62  sse 1 -0.57 0.57  ssh 2 -3.06 3.06} { lappend t $net [lindex $yC3 $i] $x1 $x2 1.3 }
foreach {net i x1 x2} {outn 0 -2.15 -2.15  outp 0 2.15 2.15  mn 1 -0.57 -0.57  mp 1 0.57 0.57} { lappend t $net [lindex $yC4 $i] $x1 $x2 1.3 }
foreach {net y x1 x2 w} $t { track $net $y $x1 $x2 $w }

# ---- metal3 verticals in the margins, one a net, joining its tracks (0.4 um: 0.77 mA rated) ----
foreach {net a b} [list \
    sme [lindex $yC1 1] [lindex $yC2 1]   ssh [lindex $yC1 2] [lindex $yC3 2] \
    mn [lindex $yC1 5] [lindex $yC4 1]    outn [lindex $yC1 3] [lindex $yC4 0] \
    sse [lindex $yC1 1] [lindex $yC3 1]   smh [lindex $yC1 2] [lindex $yC2 2] \
    mp [lindex $yC1 4] [lindex $yC4 1]    outp [lindex $yC1 3] [lindex $yC4 0]] {
    vw m3 $xv($net) [expr {$a - 0.6}] [expr {$b + 0.6}] 0.4
}

# ---- vss: the metal2 track over the switch row, ending on both metal1 spines (1 um wide) through
# eight via1 cuts each; the loads' gate track; the guard rings of each row tied to the spines at
# their outer sides (rings of neighbours overlap, so a row is one tap) ----
hw m2 [expr {-$xsp - 0.5}] [expr {$xsp + 0.5}] $y_vss 1.4
foreach s {-1 1} {
    vw m1 [expr {$s * $xsp}] [expr {$y1 - 2.0}] [expr {[lindex $yC3 3] + 0.5}] 1.0
    rect via1 [expr {$s * $xsp - 0.29}] [expr {$y_vss - 0.61}] [expr {$s * $xsp + 0.29}] [expr {$y_vss + 0.61}]  ;# 2 x 4 cuts
    foreach yr [list $y1 $y2o $y3o] xr [list [expr {$s * 4.6}] [expr {$s * 3.63}] [expr {$s * 3.63}]] {
        mc $xr $yr
        hw m1 [expr {$s * $xsp}] $xr $yr 0.3
    }
    # local-interconnect bridges from the cross pairs' rings to the tracking pairs' rings
    foreach yr [list $y2o $y3o] { hw li [expr {$s * 2.1}] [expr {$s * 1.53}] $yr 0.3 }
    v1 [expr {$s * $xsp}] [lindex $yC3 3]
}
hw m2 [expr {-$xsp - 0.16}] [expr {$xsp + 0.16}] [lindex $yC3 3] 0.3

# ---- vdd rail over the loads ----
hw m1 -3.6 3.6 $y_vdd 1.4

# ---- clock: coupling capacitors under the array, one a side, their top plates (cp, cn) lifted
# in metal4 to a via stack on the clock track right above them: the shortest path to the gates ----
set ycap -6.0
dev sky130_fd_pr__cap_mim_m3_1 XCp 4.43 3.70 -5.0 $ycap w 7 l 7   ;# 100 fF, bottom plate (inp) on metal3, left
dev sky130_fd_pr__cap_mim_m3_1 XCn 4.43 3.70  5.0 $ycap w 7 l 7   ;# mirror position, same orientation (inn)
foreach xs {-5.73 4.27} {
    vw m4 $xs [expr {$ycap + 2.8}] 0.25 0.6
    v3 $xs $y_clk
    v2 $xs $y_clk
}
track cp $y_clk -8.6 -1.15
track cn $y_clk 1.15 8.6

# ---- gate bias resistors outside the vss spines: bottom end on the clock net, top end on vb_div;
# their guard rings tied to the spines ----
set yres [expr {$y_vb - 11.0}]
foreach s {-1 1} name {XRp XRn} {
    set xr [expr {$s * $xres}]
    dev sky130_fd_pr__res_high_po_0p35 $name 0.74 12.645 $xr $yres l 20   ;# ~19 kOhm bias feed
    v1 $xr [expr {$yres - 11.0}]
    vw m2 $xr [expr {$y_clk - 0.15}] [expr {$yres - 10.84}] 0.32
    v1 $xr $y_vb
    mc [expr {$s * 7.86}] $yres
    hw m1 [expr {$s * $xsp}] [expr {$s * 7.86}] $yres 0.3
}
hw m2 [expr {-$xres - 0.16}] [expr {$xres + 0.16}] $y_vb 0.3

# ---- labels: the ports in the .subckt's order, then the inner nets with the schematic's names ----
lbl vdd    m1 0.0 $y_vdd 1
lbl vss    m2 0.0 $y_vss 2
lbl vb_div m2 0.0 $y_vb 3
# inp and inn on the capacitors' metal4 bottom-plate straps (drawn again in the top cell)
foreach xs {-0.83 9.17} { vw m4 $xs [expr {$ycap - 3.0}] [expr {$ycap + 3.0}] 0.48 }
lbl inp    m4 -0.83 $ycap 4
lbl inn    m4 9.17 $ycap 5
lbl outp   m3 $xv(outp) [lindex $yC3 2] 6
lbl outn   m3 $xv(outn) [lindex $yC3 2] 7
lbl cp  m2 -4.0 $y_clk
lbl cn  m2  6.5 $y_clk
foreach net {sme ssh mn sse smh mp} { lbl $net m3 $xv($net) [expr {([lindex $yC1 5] + [lindex $yC2 0]) / 2.0}] }
puts "ROWS y1 $y1 y2 $y2i y3 $y3i y4 $y4 vss $y_vss vdd $y_vdd vb $y_vb"

# Magic's own DRC, printed for the designer (signoff runs the kit's decks on the GDS)
select top cell
drc check
drc catchup
puts "DRCCOUNT [drc list count total]"
foreach {why boxes} [drc listall why] { foreach b $boxes { puts "DRCERR $why :: [lmap v $b {expr {$v*0.005}}]" } }
save cmldiv_b
writeall force
gds write cmldiv_b.gds
quit -noprompt
