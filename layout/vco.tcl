# vco: layout of the LC oscillator core (cells/vco.sp), from the kit's device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# writes build/layout/vco.mag (with its device cells) and build/layout/vco.gds.
# The coil stays a pi model (top/coil.sp): tankp and tankn end at the cell's top edge, the coil's two
# ports. Every device of cells/vco.sp is drawn; a device the schematic gives as m units, or a long
# resistor, is drawn as that many units or as straight segments in series (lvs merges them).
#
# Floor plan (um; x = 0 the tank's axis, y = 0 the top edge, rows downward):
#   tank buses   tankp at x = -XB, tankn at +XB, metal4 under metal5 (BW wide), from the top edge
#                (the coil's ports) down to the pair; every tank device is left of the axis on tankp
#                and its mirror image right of it on tankn
#   channels     between each bus and the devices, vertical metal2 lines: vss, vtune, vb1, vb2, vb3,
#                vpl (mirrored on both sides) and the band lines b0..b2 (left), b3, b4 (right)
#   rows         the fixed MIM XCf (on the axis: top plate to tankp, bottom plate to tankn); the
#                bank, MSB first (the largest capacitors nearest the coil's ports); the three
#                varactor groups; the cross-coupled pair, a cross-quad; the tail (two halves either
#                side of its diode)
#   bias block   under the buses: the ladder and filter resistors, XRt, and the MIMs of the filters
#                and of the tail's gate (XCf1..3, XCfp, XCt) in units of at most 30 um a side
# Bank row k (left half; the right half is its mirror image): XCpk, its top plate (metal4) on tankp,
# its bottom plate (metal3) on xpk; XRpk (plate bias, straight segments) beside it; the switch XSk on
# the axis, xpk on its upper comb, xnk on its lower; under it the bbar inverter (XIpk in its own
# n-well at vpl, XInk).
# Varactor row j: XCvpj (top plate tankp, bottom plate gpj), XRvpj (gpj to vbj), XVpj (gate gpj, every
# source and drain on vtune); group 3 is the thick-oxide native device (its own hvi and nvt layers).
# Sizes: the table below mirrors cells/vco.sp; the rows are sized from it with room for each bank
# MIM and switch to grow by 40 % in area and the fixed MIM by 50 %, so a size change is one line.

file mkdir build/layout
cd build/layout
file delete -force vco.mag vco.gds
load vco
select top cell
edit
drc off
snap internal
box 0 0 0 0

# ---- sizes (um), as in cells/vco.sp ----
# bank bit: MIM w l (each side), switch W nf
array set bank {
    0 {3.31  3.31    6.8  1}
    1 {4.75  4.75   13.6  2}
    2 {6.78  6.78   27.2  4}
    3 {9.65  9.65   54.4  8}
    4 {13.71 13.71 108.8 16}
}
set cf {9.97 9.97}                ;# XCf, fixed MIM w l (tankp top plate, tankn bottom plate)
# varactor group: coupling MIM w l, device generator, W nf L, gate resistor l
array set var {
    1 {13   13   nfet_01v8_lvt 17 4  0.5 5}
    2 {11   11   nfet_01v8_lvt 14 4  0.5 5}
    3 {11.5 11.5 nfet_03v3_nvt 56 12 0.5 5}
}
set pair {60 12 0.15}                ;# XM1, XM2: W nf L (drawn as two halves each, a cross-quad)
set tail {160 40 1}                  ;# XMt: W nf L (two halves; 4 um fingers, the diode's own: see cells/vco.sp)
set diode {4 1 1}                    ;# XMd
set inv_p {1 1 0.35}                 ;# XIpk (pfet_01v8_lvt)
set inv_n {0.5 1 0.15}               ;# XInk (nfet_01v8)
set rplate 21                        ;# XRpk, XRnk: l (0.35 wide res_high_po)
# bias: resistor name, nodes, l; the MIMs: unit w l, units
set ladder {XRl2 53.6 XRl3 17.2 XRlp 13.4 XRl1 23.0 XRl0 84.2}
set filt_r 100                       ;# XRf3 XRf2 XRfp XRf1
set rt 70                            ;# XRt
set filt_c {15.5 15.5 4}             ;# XCf3 XCf2 XCfp XCf1 (31 x 31 in cells/vco.sp: four units)
set ct {22.35 22.35 4}               ;# XCt (44.7 x 44.7: four units)

# ---- floor plan constants ----
set XB 53.0                          ;# tank bus centre
set BW 6.0                           ;# tank bus width (metal4 and metal5)
set CH0 47.5                         ;# first channel line (vss), lines 1 um apart toward the axis

# ---- drawing helpers: rectangles in um, vias with their metal pads ----
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    set a [expr {min($x1,$x2)}]; set b [expr {min($y1,$y2)}]
    set c [expr {max($x1,$x2)}]; set d [expr {max($y1,$y2)}]
    box [q $a]um [q $b]um [q $c]um [q $d]um
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { r metal2 [expr {$x-0.16}] [expr {$y-0.24}] [expr {$x+0.16}] [expr {$y+0.24}]; sq metal3 $x $y 0.24; sq via2 $x $y 0.16 }
proc v3 {x y} { sq metal3 $x $y 0.24; sq metal4 $x $y 0.3; sq via3 $x $y 0.2 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v23 {x y} { v2 $x $y; v3 $x $y }
# via arrays over a rectangle (Magic fills the area with cuts)
proc a1 {x1 y1 x2 y2} { r metal1 $x1 $y1 $x2 $y2; r metal2 $x1 $y1 $x2 $y2; r via1 [expr {min($x1,$x2)+0.03}] [expr {min($y1,$y2)+0.03}] [expr {max($x1,$x2)-0.03}] [expr {max($y1,$y2)-0.03}] }
proc a2 {x1 y1 x2 y2} { r metal2 $x1 $y1 $x2 $y2; r metal3 $x1 $y1 $x2 $y2; r via2 [expr {min($x1,$x2)+0.09}] [expr {min($y1,$y2)+0.09}] [expr {max($x1,$x2)-0.09}] [expr {max($y1,$y2)-0.09}] }
proc a3 {x1 y1 x2 y2} { r metal3 $x1 $y1 $x2 $y2; r metal4 $x1 $y1 $x2 $y2; r via3 [expr {min($x1,$x2)+0.1}] [expr {min($y1,$y2)+0.1}] [expr {max($x1,$x2)-0.1}] [expr {max($y1,$y2)-0.1}] }
proc a4 {x1 y1 x2 y2} { r metal4 $x1 $y1 $x2 $y2; r metal5 $x1 $y1 $x2 $y2; r via4 [expr {min($x1,$x2)+0.31}] [expr {min($y1,$y2)+0.31}] [expr {max($x1,$x2)-0.31}] [expr {max($y1,$y2)-0.31}] }
proc lbl {name layer x y {port 0}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
    if {$port > 0} { port make $port }
}
# place a generated device with its bounding box centred at (cx, cy); flip 1 mirrors it about x
proc place {gen name cx cy flip args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$gen $name $args
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set dx [expr {round($cx/0.005) - ([lindex $b 0] + [lindex $b 2])/2}]
    set dy [expr {round($cy/0.005) - ([lindex $b 1] + [lindex $b 3])/2}]
    move $dx $dy
    select clear
}

# ---- MOS: a generated device at (cx, cy), nf fingers of wf, its terminals brought to metal2 ----
# Every source and drain gets a via1 column along its whole width under a 0.32 um metal2 strap;
# the gate pads are joined by metal1 lines along the top and bottom and a metal1 spine on side gs
# (l or r), a via1 at its middle (the gate's metal2 pad); the guard ring's other side carries the
# generator's metal1 and a via1 column under a metal2 strip (the ring's tie). Columns: even index
# the generator's first terminal, odd the other. Sets mcol($name) (x of each column), mhw($name)
# (half width), mgate($name) (x y of the gate via), mring($name) (x of the ring strip).
proc pitch {l nf} { return [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}] }
proc mos {gen name cx cy wf nf l gs} {
    global mcol mhw mgate mring mw
    set hv [expr {[string match *03v3* $gen]}]
    set p [pitch $l $nf]
    set sw [expr {$p < 0.48 ? 0.13 : 0.16}]   ;# strap half width: 0.26 um at the 0.44 um pitch
    set mw($name) $sw
    set side [expr {$gs eq "r" ? "viagl" : "viagr"}]
    place $gen $name $cx $cy 0 w $wf l $l nf $nf $side 100
    set hw [expr {$wf / 2.0}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $p}]
        lappend cols $x
        r metal1 [expr {$x-0.145}] [expr {$cy-$hw}] [expr {$x+0.145}] [expr {$cy+$hw}]
        r via1 [expr {$x-0.13}] [expr {$cy-$hw+0.03}] [expr {$x+0.13}] [expr {$cy+$hw-0.03}]
        r metal2 [expr {$x-$sw}] [expr {$cy-$hw}] [expr {$x+$sw}] [expr {$cy+$hw}]
    }
    set x0 [lindex $cols 0]; set xn [lindex $cols end]
    # gate lines and spine
    set ph [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set ya [expr {$hw + 0.16}]; set yb [expr {$hw + 0.435}]
    if {$gs eq "r"} {
        set xl [expr {$x0 + $p/2.0 - $ph}]; set xs1 [expr {$xn + 0.32}]; set xs2 [expr {$xn + 0.64}]
        set xr $xs2
    } else {
        set xr [expr {$xn - $p/2.0 + $ph}]; set xs1 [expr {$x0 - 0.64}]; set xs2 [expr {$x0 - 0.32}]
        set xl $xs1
    }
    r metal1 $xl [expr {$cy+$ya}] $xr [expr {$cy+$yb}]
    r metal1 $xl [expr {$cy-$yb}] $xr [expr {$cy-$ya}]
    r metal1 $xs1 [expr {$cy-$yb}] $xs2 [expr {$cy+$yb}]
    set xg [expr {($xs1 + $xs2) / 2.0}]
    v1 $xg $cy
    # ring tie on the other side
    set ro [expr {$hv ? 0.67 : 0.57}]
    set xr0 [expr {$gs eq "r" ? $x0 - $ro : $xn + $ro}]
    r metal1 [expr {$xr0-0.145}] [expr {$cy-$hw}] [expr {$xr0+0.145}] [expr {$cy+$hw}]
    r via1 [expr {$xr0-0.13}] [expr {$cy-$hw+0.03}] [expr {$xr0+0.13}] [expr {$cy+$hw-0.03}]
    r metal2 [expr {$xr0-0.16}] [expr {$cy-$hw}] [expr {$xr0+0.16}] [expr {$cy+$hw}]
    set mcol($name) $cols
    set mhw($name) $hw
    set mgate($name) [list $xg $cy]
    set mring($name) $xr0
}
# comb: the even columns' straps run to a metal2 bar at y = ye (height h), the odd ones to y = yo;
# a bar spans its columns. ye or yo "" leaves those straps at the device.
proc comb {name cy ye yo h {wx 0}} {
    global mcol mhw mw
    set hw $mhw($name)
    set sw $mw($name)
    set xw [expr {max($sw, $wx / 2.0)}]   ;# strap half width beyond the device (0.3 um out)
    foreach {par yt} [list 0 $ye 1 $yo] {
        if {$yt eq ""} continue
        set xs {}
        set i 0
        foreach x $mcol($name) {
            if {$i % 2 == $par} {
                lappend xs $x
                if {$yt > $cy} {
                    r metal2 [expr {$x-$sw}] [expr {$cy+$hw-0.1}] [expr {$x+$sw}] [expr {$yt+$h/2.0}]
                    r metal2 [expr {$x-$xw}] [expr {$cy+$hw+0.3}] [expr {$x+$xw}] [expr {$yt+$h/2.0}]
                } else {
                    r metal2 [expr {$x-$sw}] [expr {$yt-$h/2.0}] [expr {$x+$sw}] [expr {$cy-$hw+0.1}]
                    r metal2 [expr {$x-$xw}] [expr {$yt-$h/2.0}] [expr {$x+$xw}] [expr {$cy-$hw-0.3}]
                }
            }
            incr i
        }
        r metal2 [expr {[lindex $xs 0]-$xw}] [expr {$yt-$h/2.0}] [expr {[lindex $xs end]+$xw}] [expr {$yt+$h/2.0}]
    }
}

# ---- MIM: capm centred at (cx, cy); flip 1 puts its bottom plate's metal4 strip on the left ----
# The generator draws the metal3 bottom plate 0.2 um around capm and a via3 column to a metal4 strip
# 1.16 to 1.64 um right of capm; the top plate is metal4 over capm.
proc mim {name cx cy w l flip} {
    set off [expr {$flip ? -0.73 : 0.73}]
    place cap_mim_m3_1 $name [expr {$cx + $off}] $cy $flip w $w l $l
}
# ---- resistors: straight 0.35 um res_high_po segments, one generator cell each, side by side at the
# x of xs, their bottom contacts on one line y = yb; consecutive segments are joined in series by
# metal2, alternately at the top and bottom contacts (lvs merges series segments of one device).
# names and lens give each segment's instance name and length. Sets rtop(name) and rbot(name) to
# each segment's contact positions {x y} (a via1 with metal2 pad on each).
proc chain {names xs yb lens} {
    global rtop rbot
    foreach nm $names x $xs ls $lens {
        place res_high_po_0p35 $nm $x [expr {$yb + $ls / 2.0 + 1.0}] 0 l $ls
        set yt [expr {$yb + $ls + 2.0}]
        v1 $x $yb
        v1 $x $yt
        set rtop($nm) [list $x $yt]
        set rbot($nm) [list $x $yb]
    }
    for {set i 0} {$i < [llength $names] - 1} {incr i} {
        set a [lindex $names $i]; set b [lindex $names [expr {$i+1}]]
        if {$i % 2 == 0} {
            lassign $rtop($a) xa ya; lassign $rtop($b) xb yb2
            set y [expr {max($ya, $yb2)}]
            r metal2 $xa [expr {$ya-0.16}] [expr {$xa+0.16*($xb>$xa?1:-1)}] [expr {$y+0.16}]
            r metal2 $xb [expr {$yb2-0.16}] [expr {$xb-0.16*($xb>$xa?1:-1)}] [expr {$y+0.16}]
            r metal2 $xa [expr {$y-0.16}] $xb [expr {$y+0.16}]
        } else {
            lassign $rbot($a) xa ya; lassign $rbot($b) xb yb2
            r metal2 $xa [expr {$ya-0.16}] $xb [expr {$ya+0.16}]
        }
    }
}

# ---- nets on lines: a horizontal metal3 line (hl) or a vertical metal2 drop (dr); a via2 (tp) ----
proc hl {y x1 x2 {h 0.48}} { r metal3 $x1 [expr {$y-$h/2.0}] $x2 [expr {$y+$h/2.0}] }
proc dr {x y1 y2 {w 0.32}} { r metal2 [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc tp {x y} { v2 $x $y }
# channel lines (vertical metal2 beside the buses): x of each net on each side, and the y where
# rows tap them; drawn at the end over the span of their taps
set chnets(l) {vss vtune vb1 vb2 vb3 vpl b0 b1 b2}
set chnets(r) {vss vtune vb1 vb2 vb3 vpl b3 b4}
foreach sd {l r} sg {-1 1} {
    set i 0
    foreach n $chnets($sd) { set chx($sd,$n) [expr {$sg * ($CH0 - $i)}]; set chy($sd,$n) {}; incr i }
}
# a line at y from x to the channel of net n on side sd, tapped there
proc tochan {sd n y x {h 0.48}} {
    global chx chy
    hl $y $x $chx($sd,$n) $h
    tp $chx($sd,$n) $y
    lappend chy($sd,$n) $y
}
set YB1 0.0                            ;# the tank buses run from the top edge down to YB2
set Xbi [expr {$XB - $BW / 2.0}]      ;# bus inner edge
set CL -37.5                           ;# capm left edge of every left-side tank MIM
# a track (metal3, height h, at y) from x to a tank bus (side sd), with a via3 array onto the bus
proc tobus {sd y x h} {
    global XB BW
    set sg [expr {$sd eq "l" ? -1 : 1}]
    set xo [expr {$sg * ($XB + $BW / 2.0)}]
    hl $y $x $xo $h
    a3 [expr {$sg * ($XB - $BW / 2.0 + 0.2)}] [expr {$y-$h/2.0}] [expr {$xo - $sg * 0.2}] [expr {$y+$h/2.0}]
}

set y -1.5
# ---- the fixed MIM XCf on the axis: top plate (metal4) to tankp, bottom plate to tankn ----
lassign $cf w l
set s [expr {sqrt(1.5 * $w * $l)}]     ;# room for 50 % more area
set yc [expr {$y - $s / 2.0 - 0.2}]
mim XCf 0 $yc $w $l 0
set cl [expr {-$w / 2.0}]; set cr [expr {$w / 2.0}]
r metal4 [expr {$cl + 0.3}] [expr {$yc - $l/2.0 + 0.3}] -$Xbi [expr {$yc + $l/2.0 - 0.3}]
# bottom plate: the generator's metal4 strip (via3 column) and a via3 array on the plate's metal3
# extended right, both on a metal4 band to the tankn bus
r metal4 [expr {$cr + 1.16}] [expr {$yc - $l/2.0 - 0.14}] $Xbi [expr {$yc + $l/2.0 + 0.14}]
r metal3 [expr {$cr + 1.5}] [expr {$yc - $l/2.0 - 0.2}] [expr {$cr + 6.0}] [expr {$yc + $l/2.0 + 0.2}]
a3 [expr {$cr + 2.2}] [expr {$yc - $l/2.0}] [expr {$cr + 6.0}] [expr {$yc + $l/2.0}]
set y [expr {$yc - $s / 2.0 - 2.5}]

# ---- the bank, MSB first ----
set RP 2.2
foreach k {4 3 2 1 0} {
    lassign $bank($k) w l W nf
    set wf [expr {double($W) / $nf}]
    set hw [expr {$wf / 2.0}]
    set s [expr {sqrt(1.4 * $w * $l)}]                 ;# MIM room: 40 % more area
    set hwr [expr {sqrt(1.4) * $hw}]                   ;# switch room: 40 % wider fingers
    set up [expr {max($s / 2.0 + 1.0, max(6.3, $hwr + 2.6))}]
    set ys [expr {$y - $up}]
    # the two MIMs, mirror images; the switch on the axis
    set cxl [expr {$CL + $w / 2.0}]
    mim XCp$k $cxl $ys $w $l 0
    mim XCn$k [expr {-$cxl}] $ys $w $l 1
    set crl [expr {$CL + $w}]
    foreach sg {-1 1} {
        # top plates: metal4 bands to the buses
        r metal4 [expr {-$sg * ($CL + 0.3)}] [expr {$ys - $l/2.0 + 0.3}] [expr {$sg * $Xbi}] [expr {$ys + $l/2.0 - 0.3}]
    }
    mos nfet_01v8_lvt XS$k 0 $ys $wf $nf 0.15 r
    set yu [expr {$ys + $hw + 1.3}]
    set yl [expr {$ys - $hw - 1.3}]
    # (one finger, bit 0: its odd column is the outer one beside the gate drop, so narrow straps
    # and the lower via2 pad shifted 0.2 um away from the drop)
    set d1 [expr {$nf % 2 ? 0.2 : 0}]
    comb XS$k $ys $yu $yl 0.6 [expr {$nf % 2 ? 0 : 0.6}]
    set c $mcol(XS$k)
    set x0 [lindex $c 0]; set xn [lindex $c end]
    # xp: upper bar to a metal3 track, left to the MIM's plate; xn: lower bar, right
    set xe1 [lindex $c [expr {$nf % 2 ? "end-1" : "end"}]]          ;# the last even column
    set xo1 [lindex $c [expr {$nf % 2 ? "end" : "end-1"}]]          ;# the last odd column
    a2 [expr {$x0 - 0.3}] [expr {$yu - 0.3}] [expr {$xe1 + 0.3}] [expr {$yu + 0.3}]
    a2 [expr {[lindex $c 1] - 0.3 - $d1}] [expr {$yl - 0.3}] [expr {$xo1 + 0.3 - $d1}] [expr {$yl + 0.3}]
    # (tracks 1.6 um tall: the MSB's 16.8 um track is 10.5 squares, 0.49 Ohm, against its switch's 9)
    set xj [expr {$crl + 0.9}]
    hl $yu $xj $x0 1.6
    r metal3 [expr {$crl + 0.2}] $ys [expr {$crl + 1.66}] [expr {$yu + 0.8}]
    hl $yl [expr {-$xj}] [lindex $c 1] 1.6
    r metal3 [expr {-$crl - 1.66}] [expr {$yl - 0.8}] [expr {-$crl - 0.2}] $ys
    # plate resistors: three 7 um segments each side, the inner one's top end on xp (xn)
    set nl {}; set nr {}
    foreach i {1 2 3} { lappend nl XRp${k}_$i; lappend nr XRn${k}_$i }
    set lens [list [expr {$rplate/3.0}] [expr {$rplate/3.0}] [expr {$rplate/3.0}]]
    # (centred on the switch, but below its lower track: the right side's drop from that track up
    # to XRnk's top passes no other contact of the chain)
    set yb [expr {min($ys - $rplate/6.0 - 1.0, $yl - 0.6)}]
    chain $nl {-20.5 -18.3 -16.1} $yb $lens
    chain $nr {20.5 18.3 16.1} $yb $lens
    lassign $rtop(XRp${k}_3) xa ya
    dr $xa $yu $ya; tp $xa $yu
    lassign $rtop(XRn${k}_3) xa ya
    dr $xa $yl $ya; tp $xa $yl
    # the bbar inverter under the switch: its NMOS gate under the switch's gate, the PMOS to the left
    lassign $mgate(XS$k) xg yg
    set yi [expr {$yl - 2.4}]
    set xnm [expr {$xg - 0.70}]
    set xpm [expr {min($xnm - 3.4, $x0 - 2.07)}]   ;# its drops clear of the switch ring's drop
    lassign $inv_n wn nfn ln
    lassign $inv_p wp nfp lp
    mos nfet_01v8 XIn$k $xnm $yi $wn $nfn $ln r
    mos pfet_01v8_lvt XIp$k $xpm $yi $wp $nfp $lp l
    # band lines under the row: bb, b, vss, vpl
    set yband [expr {min($yi - 1.9, $ys - $s / 2.0 - 1.7)}]
    set ybb $yband
    set yb_ [expr {$yband - 0.9}]
    set yvs [expr {$yband - 1.8}]
    set yvp [expr {$yband - 2.7}]
    # drops
    dr $xg $yg $yb_; tp $xg $yb_                                        ;# switch and NMOS gates: b
    lassign $mgate(XIp$k) xq yq; dr $xq $yq $yb_; tp $xq $yb_            ;# PMOS gate: b
    dr [expr {$x0 - 0.57}] $ys $yvs; tp [expr {$x0 - 0.57}] $yvs         ;# switch's ring: vss
    set cn $mcol(XIn$k); set cp $mcol(XIp$k)
    dr $mring(XIn$k) $yi $yvs; tp $mring(XIn$k) $yvs                     ;# NMOS ring: vss
    dr [lindex $cn 0] $yi $ybb 0.26; tp [lindex $cn 0] $ybb              ;# NMOS drain: bb
    dr [lindex $cn 1] $yi $yvs 0.26; tp [lindex $cn 1] $yvs              ;# NMOS source: vss
    dr [lindex $cp 0] $yi $yvp; tp [lindex $cp 0] $yvp                   ;# PMOS source: vpl
    dr [lindex $cp 1] $yi $ybb; tp [lindex $cp 1] $ybb                   ;# PMOS drain: bb
    dr $mring(XIp$k) $yi $yvp; tp $mring(XIp$k) $yvp                     ;# PMOS n-well: vpl
    lassign $rbot(XRp${k}_1) xa ya; dr $xa $ya $ybb; tp $xa $ybb
    lassign $rbot(XRn${k}_1) xa ya; dr $xa $ya $ybb; tp $xa $ybb
    hl $ybb -20.5 20.5
    set bsd [expr {$k <= 2 ? "l" : "r"}]
    tochan $bsd b$k $yb_ [expr {$bsd eq "l" ? $xg : $xq}]
    tochan l vss $yvs 0
    tochan r vss $yvs 0
    tochan l vpl $yvp $mring(XIp$k)
    set y [expr {$yvp - 1.2}]
    puts "row: bank bit $k, switch at y $ys, band $ybb to $yvp"
}

# ---- varactor groups ----
foreach j {1 2 3} {
    lassign $var($j) w l gen W nf L rv
    set wf [expr {double($W) / $nf}]
    set hw [expr {$wf / 2.0}]
    set up [expr {max($l / 2.0 + 1.0, max($rv / 2.0 + 2.8, $hw + 1.2))}]
    set yv [expr {$y - $up}]
    set cxl [expr {$CL + $w / 2.0}]
    mim XCvp$j $cxl $yv $w $l 0
    mim XCvn$j [expr {-$cxl}] $yv $w $l 1
    set crl [expr {$CL + $w}]
    foreach sg {-1 1} sd {l r} {
        r metal4 [expr {-$sg * ($CL + 0.3)}] [expr {$yv - $l/2.0 + 0.3}] [expr {$sg * $Xbi}] [expr {$yv + $l/2.0 - 0.3}]
    }
    set xv [expr {$j == 3 ? 10.0 : 9.0}]
    mos $gen XVp$j -$xv $yv $wf $nf $L l
    mos $gen XVn$j $xv $yv $wf $nf $L r
    chain [list XRvp$j] {-22.0} [expr {$yv - $rv/2.0 - 1.0}] [list $rv]
    chain [list XRvn$j] {22.0} [expr {$yv - $rv/2.0 - 1.0}] [list $rv]
    set ybar [expr {$yv - $hw - 1.3}]
    set yband [expr {min($ybar - 1.2, $yv - $l / 2.0 - 1.7)}]
    set ybd [expr {min($yband, $yv - $rv/2.0 - 1.5)}]
    set yvt $ybd; set yvs [expr {$ybd - 0.9}]; set yvb [expr {$ybd - 1.8}]
    foreach d [list XVp$j XVn$j] sg {-1 1} sd {l r} {
        comb $d $yv $ybar $ybar 0.6
        set c $mcol($d)
        set xm [expr {([lindex $c 0] + [lindex $c end]) / 2.0}]
        dr $xm $ybar $yvt 1.0; tp $xm $yvt                              ;# sources and drains: vtune
        dr $mring($d) $yv $yvs; tp $mring($d) $yvs                      ;# ring: vss
        # the gate: a metal3 track from the coupling MIM's plate, over the gate resistor's top
        lassign $mgate($d) xg yg
        tp $xg $yg
        hl $yg [expr {-$sg * ($crl + 1.0)}] $xg 0.5
        set rn [expr {$sg < 0 ? "XRvp$j" : "XRvn$j"}]
        lassign $rtop($rn) xa ya; dr $xa $yg $ya; tp $xa $yg
        lassign $rbot($rn) xa ya; dr $xa $ya $yvb; tp $xa $yvb
        tochan $sd vtune $yvt $xm
        tochan $sd vss $yvs $mring($d)
        tochan $sd vb$j $yvb $xa
    }
    set y [expr {$yvb - 1.2}]
    puts "row: varactor group $j at y $yv, band $yvt to $yvb"
    set yvs_last $yvs
}

# ---- the cross-coupled pair: a cross-quad of half devices (W/2, nf/2 each) ----
# XM1_1 top left, XM2_1 top right, XM2_2 bottom left, XM1_2 bottom right: the left half is the right
# half's mirror image with tankp and tankn exchanged. Sources to a middle bar (tail), drains outward
# to bars that reach two metal3 tracks each side (tankp, tankn) running to the buses; gates on the
# outer sides, up or down to the track of the other net.
lassign $pair W nf L
set nfh [expr {$nf / 2}]
set wf [expr {double($W) / $nf}]
set hw [expr {$wf / 2.0}]
set xq 3.6
set ypa [expr {$y - 0.8}]              ;# upper tracks: tankp, tankn
set ypb [expr {$y - 2.2}]
set yT [expr {$ypb - 0.5 - 0.4 - 1.3 - $hw}]
set yM [expr {$yT - $hw - 2.0}]
set yB [expr {$yM - 2.0 - $hw}]
set ypc [expr {$yB - $hw - 2.1}]       ;# lower tracks: tankn, tankp
set ypd [expr {$ypc - 1.4}]
mos nfet_01v8_lvt XM1_1 -$xq $yT $wf $nfh $L l
mos nfet_01v8_lvt XM2_1 $xq $yT $wf $nfh $L r
mos nfet_01v8_lvt XM2_2 -$xq $yB $wf $nfh $L l
mos nfet_01v8_lvt XM1_2 $xq $yB $wf $nfh $L r
foreach d {XM1_1 XM2_1} { comb $d $yT $yM [expr {$yT + $hw + 2.0}] 1.4 0.7 }
foreach d {XM2_2 XM1_2} { comb $d $yB $yM [expr {$yB - $hw - 2.0}] 1.4 0.7 }
# drain bars on to both tracks of their side, a via2 array on their own net's track only
foreach {d net} {XM1_1 p XM2_1 n XM2_2 n XM1_2 p} {
    set c $mcol($d)
    set x1 [expr {[lindex $c 1] - 0.35}]; set x2 [expr {[lindex $c end-1] + 0.35}]
    if {[string match *_1 $d]} {
        r metal2 $x1 [expr {$yT + $hw + 1.3}] $x2 [expr {$ypa + 0.5}]
        set yt [expr {$net eq "p" ? $ypa : $ypb}]
    } else {
        r metal2 $x1 [expr {$ypd - 0.5}] $x2 [expr {$yB - $hw - 1.3}]
        set yt [expr {$net eq "p" ? $ypd : $ypc}]
    }
    a2 $x1 [expr {$yt - 0.5}] $x2 [expr {$yt + 0.5}]
}
# gates: XM1 on tankn, XM2 on tankp
foreach {d yt} [list XM1_1 $ypb XM2_1 $ypa XM2_2 $ypd XM1_2 $ypc] {
    lassign $mgate($d) xg yg
    if {$yt > $yg} { dr $xg $yg [expr {$yt + 0.3}] } else { dr $xg [expr {$yt - 0.3}] $yg }
    tp $xg $yt
}
set xgl [lindex $mgate(XM1_1) 0]; set xgr [lindex $mgate(XM2_1) 0]
tobus l $ypa [expr {$xgr + 0.3}] 1.0
tobus r $ypb [expr {$xgl - 0.3}] 1.0
tobus r $ypc [expr {$xgl - 0.3}] 1.0
tobus l $ypd [expr {$xgr + 0.3}] 1.0
set YB2 [expr {$ypd - 0.5}]
# the tail node: the middle bar (metal2) joined across, via2 to a metal3 bar, via3 to a metal4
# strap down the axis to the tail
set xs1 [expr {[lindex $mcol(XM1_1) 0] - 0.35}]
r metal2 $xs1 [expr {$yM - 0.7}] [expr {-$xs1}] [expr {$yM + 0.7}]
a2 $xs1 [expr {$yM - 0.7}] [expr {-$xs1}] [expr {$yM + 0.7}]
a3 -2.5 [expr {$yM - 0.7}] 2.5 [expr {$yM + 0.7}]
set y [expr {$ypd - 1.4}]

# ---- the tail: two halves either side of the diode XMd; drains (even columns, outermost too)
# up to a bar under the tail strap, sources down to the vss bar; gates (gt) on the outer sides ----
lassign $tail W nf L
set nfh [expr {$nf / 2}]
set wf [expr {double($W) / $nf}]
set hw [expr {$wf / 2.0}]
set p [pitch $L $nfh]
set xt [expr {3.6 + $nfh * $p / 2.0}]
set ytc [expr {$y - 2.7 - $hw}]
mos nfet_01v8 XMt_1 -$xt $ytc $wf $nfh $L l
mos nfet_01v8 XMt_2 $xt $ytc $wf $nfh $L r
set ytd [expr {$ytc + $hw + 2.0}]
set yts [expr {$ytc - $hw - 2.0}]
foreach d {XMt_1 XMt_2} { comb $d $ytc $ytd $yts 1.4 0.7 }
set xe [expr {[lindex $mcol(XMt_2) end] + 0.35}]
a2 -$xe [expr {$ytd - 0.7}] $xe [expr {$ytd + 0.7}]
r metal2 -$xe [expr {$ytd - 0.7}] $xe [expr {$ytd + 0.7}]
r metal4 -2.5 [expr {$ytd - 0.7}] 2.5 [expr {$yM + 0.7}]
a3 -2.5 [expr {$ytd - 0.7}] 2.5 [expr {$ytd + 0.7}]
# vss bar: metal2 and metal3 across, out to both channels and the left edge (the vss port)
set xo [expr {$XB + $BW / 2.0}]
foreach d {XMt_1 XMt_2} sg {-1 1} {
    set c $mcol($d)
    a2 [expr {[lindex $c 1] - 0.35}] [expr {$yts - 0.7}] [expr {[lindex $c end-1] + 0.35}] [expr {$yts + 0.7}]
}
# the line 3.0 um tall (its lower 1.4 um on the bar, the rest over the tail's lower edge): the tail's
# 4.1 mA (ff, 1.89 V, 125 C) reaches the port over it, 71 % of 5.8 mA at 125 C
r metal3 -$xo [expr {$yts - 0.7}] $xo [expr {$yts + 2.3}]
foreach sd {l r} { tp $chx($sd,vss) $yts; lappend chy($sd,vss) $yts }
set yvssport $yts
puts "tail: vss bar at y $yts; pair tracks $ypa $ypb $ypc $ypd"
# the diode at the axis: drain and gate ib_vco, source vss
lassign $diode W nf L
set wd [expr {double($W) / $nf}]
mos nfet_01v8 XMd 0 $ytc $wd $nf $L r
set y [expr {$yts - 1.2}]

# ---- bias block: band A (ib_vco, gt), the resistor row, band B (every bias node), the MIMs ----
set yA1 [expr {$y - 0.5}]              ;# gt
set yA2 [expr {$y - 1.4}]              ;# ib_vco
set cdd $mcol(XMd)
dr [lindex $cdd 0] $ytc $yA2; tp [lindex $cdd 0] $yA2
lassign $mgate(XMd) xg yg; dr $xg $yg $yA2; tp $xg $yA2
dr [lindex $cdd 1] $ytc $yts; tp [lindex $cdd 1] $yts
dr $mring(XMd) $ytc $yts; tp $mring(XMd) $yts
foreach d {XMt_1 XMt_2} { lassign $mgate($d) xg yg; dr $xg $yg $yA1; tp $xg $yA1 }
set xgt [lindex $mgate(XMt_2) 0]
hl $yA1 -36.0 $xgt
hl $yA2 -35.0 $xg
# the resistor row: XRt, XRf1, XRfp, the ladder, XRf2, XRf3 (segments 2.2 um apart)
set rl {}
set ladn {}; set ladl {}
foreach {nm lt} $ladder {
    set n [expr {int(ceil($lt / 27.0))}]
    for {set i 1} {$i <= $n} {incr i} {
        lappend ladn [expr {$n > 1 ? "${nm}_$i" : $nm}]
        lappend ladl [expr {$lt / $n}]
    }
}
proc segs {nm lt n} {
    set r {}
    for {set i 1} {$i <= $n} {incr i} { lappend r ${nm}_$i }
    return $r
}
set groups [list [segs XRt $rt 4] [expr {$rt / 4.0}] \
                 [segs XRf1 $filt_r 4] [expr {$filt_r / 4.0}] \
                 [segs XRfp $filt_r 4] [expr {$filt_r / 4.0}] \
                 $ladn $ladl \
                 [segs XRf2 $filt_r 4] [expr {$filt_r / 4.0}] \
                 [segs XRf3 $filt_r 4] [expr {$filt_r / 4.0}]]
set nseg 0
foreach {names lens} $groups { incr nseg [llength $names] }
set x [expr {-($nseg - 1) * $RP / 2.0}]
set ymaxl 0
foreach {names lens} $groups { foreach l [lrange $lens 0 0] { set ymaxl [expr {max($ymaxl, $l)}] } }
set ymaxl 27.0
set yrb [expr {$yA2 - 2.0 - $ymaxl - 2.0 - 2.2}]   ;# the row's bottom contacts
foreach {names lens} $groups {
    set xs {}
    if {[llength $lens] == 1} { set ll {}; foreach n $names { lappend ll $lens } } else { set ll $lens }
    foreach n $names { lappend xs $x; set x [expr {$x + $RP}] }
    chain $names $xs $yrb $ll
}
# band B under the row
set bnets {vdd t2 t3 tp t1 vb1 vb2 vb3 vpl ib_vco gt vss}
set i 0
foreach n $bnets { set ybB($n) [expr {$yrb - 1.2 - 0.9 * $i}]; incr i }
proc bdrop {n x y} {
    global ybB bx
    dr $x [expr {$ybB($n) - 0.2}] $y; tp $x $ybB($n)
    lappend bx($n) $x
}
# ends of each chain: first segment's bottom, last segment's bottom (four segments)
foreach {nm a b} {XRt ib_vco gt XRf1 t1 vb1 XRfp tp vpl XRf2 t2 vb2 XRf3 t3 vb3} {
    lassign $rbot(${nm}_1) xa ya; bdrop $a $xa $ya
    lassign $rbot(${nm}_4) xa ya; bdrop $b $xa $ya
}
# the ladder: vdd at the first segment's bottom; taps at its joints; vss at the last segment's top
lassign $rbot([lindex $ladn 0]) xa ya; bdrop vdd $xa $ya
set jt {}
for {set i 0} {$i < [llength $ladn] - 1} {incr i} {
    set a [lindex $ladn $i]; set b [lindex $ladn [expr {$i+1}]]
    foreach {nm net} {XRl2 t2 XRl3 t3 XRlp tp XRl1 t1} {
        if {[string match ${nm}* $a] && ![string match ${nm}* $b]} {
            if {$i % 2 == 1} {
                lassign $rbot($a) xa ya; bdrop $net [expr {$xa + $RP / 2.0}] $ya
            } else {
                # a top joint: down the gap between the two segments
                lassign $rtop($a) xa ya; lassign $rtop($b) xb yb2
                set yj [expr {max($ya, $yb2)}]
                bdrop $net [expr {$xa + $RP / 2.0}] $yj
            }
        }
    }
}
lassign $rtop([lindex $ladn end]) xa ya
r metal2 $xa [expr {$ya - 0.16}] [expr {$xa + $RP / 2.0}] [expr {$ya + 0.16}]
bdrop vss [expr {$xa + $RP / 2.0}] $ya
# band A's nets join band B's at the left: metal4 straps
foreach {n ya xs} [list gt $yA1 -36.0 ib_vco $yA2 -35.0] {
    v3 $xs $ya; v3 $xs $ybB($n)
    r metal4 [expr {$xs - 0.3}] $ybB($n) [expr {$xs + 0.3}] $ya
    lappend bx($n) $xs
}

# ---- ring ties of the pair and the tail ----
# the pair's upper rings up to the last varactor row's vss line (joined across the axis there);
# the lower rings to the upper ones by local interconnect across the gap between the rows
hl $yvs_last -5.0 5.0
foreach d {XM1_1 XM2_1} { dr $mring($d) $yT $yvs_last; tp $mring($d) $yvs_last }
foreach {a b} {XM1_1 XM2_2 XM2_1 XM1_2} {
    set xc [expr {([lindex $mcol($a) 0] + [lindex $mcol($a) end]) / 2.0}]
    set hwp $mhw($a)
    r locali [expr {$xc - 0.3}] [expr {$yB + $hwp + 0.75}] [expr {$xc + 0.3}] [expr {$yT - $hwp - 0.75}]
}
foreach d {XMt_1 XMt_2} { dr $mring($d) $ytc $yts; tp $mring($d) $yts }

# ---- the bias MIMs under band B: a row of four units a net (vb1, vb2, vb3, vpl), then XCt's four
# units (gt). Their bottom plates are one metal3 slab, vss, touching band B's vss line; each unit's
# top plate rises in metal4 to a metal4 line over its row, which runs left to a metal4 strap up to
# its band B line (via3 there, clear of every MIM); a lower row's strap lies further left ----
lassign $filt_c fw fl fn
lassign $ct tw tl tn
set yg0 [expr {$ybB(vss) - 0.2}]
set rows [list vb1 XCf1 $fw $fl -38.5 vb2 XCf2 $fw $fl -39.5 vb3 XCf3 $fw $fl -40.5 vpl XCfp $fw $fl -41.5 gt XCt $tw $tl -52.0]
set yc $yg0
set slab_x 0
foreach {net nm w l xs} $rows {
    set pw [expr {$w + 2.6}]
    set ytop [expr {$yc - 0.2 - 0.8}]                ;# the row's metal4 line
    set yc [expr {$yc - 0.2 - 2.4 - $l / 2.0}]
    set x1 [expr {-($pw * 4 - 2.6) / 2.0}]
    for {set i 0} {$i < 4} {incr i} {
        set cx [expr {$x1 + $w / 2.0 + $i * $pw}]
        mim ${nm}_[expr {$i + 1}] $cx $yc $w $l 0
        r metal4 [expr {$cx - $w/2.0 + 0.5}] [expr {$yc + $l/2.0 - 1.0}] [expr {$cx + $w/2.0 - 0.5}] [expr {$ytop + 0.3}]
        set xr [expr {$cx + $w / 2.0 + 1.8}]
    }
    set slab_x [expr {max($slab_x, $xr)}]
    r metal4 [expr {$xs - 0.3}] [expr {$ytop - 0.3}] [expr {$x1 + 3 * $pw + $w - 0.5}] [expr {$ytop + 0.3}]
    r metal4 [expr {$xs - 0.3}] [expr {$ytop - 0.3}] [expr {$xs + 0.3}] $ybB($net)
    v3 $xs $ybB($net)
    lappend bx($net) $xs
    set yc [expr {$yc - $l / 2.0}]
}
set ygl [expr {$yc - 0.4}]
r metal3 -$slab_x $ygl $slab_x $yg0
set ybot [expr {$ygl - 2.0}]

# ---- band B's lines, each over the span of its drops, straps and channel taps ----
foreach n {vb1 vb2 vb3 vpl vss} {
    foreach sd {l r} {
        if {[info exists chx($sd,$n)] && !($n eq "vpl" && $sd eq "r")} {
            tp $chx($sd,$n) $ybB($n); lappend chy($sd,$n) $ybB($n); lappend bx($n) $chx($sd,$n)
        }
    }
}
set xo [expr {$XB + $BW / 2.0}]
lappend bx(vdd) -$xo
lappend bx(ib_vco) $xo
foreach n $bnets {
    hl $ybB($n) [tcl::mathfunc::min {*}$bx($n)] [tcl::mathfunc::max {*}$bx($n)]
}

# ---- channels: vertical metal2 over their taps; vtune and the band lines on to the bottom edge ----
foreach sd {l r} {
    foreach n $chnets($sd) {
        if {$n eq "vpl" && $sd eq "r"} continue
        if {[llength $chy($sd,$n)] == 0} continue
        if {$n eq "vtune" || [string match b? $n]} { lappend chy($sd,$n) $ybot }
        dr $chx($sd,$n) [expr {[tcl::mathfunc::min {*}$chy($sd,$n)] - 0.3}] [expr {[tcl::mathfunc::max {*}$chy($sd,$n)] + 0.3}] 0.4
    }
}
# vtune: both channels joined at the bottom edge (the port)
set yvtp [expr {$ybot + 0.5}]
hl $yvtp $chx(l,vtune) $chx(r,vtune) 0.6
tp $chx(l,vtune) $yvtp; tp $chx(r,vtune) $yvtp

# ---- the tank buses: metal4 under metal5, via4 along their whole length ----
foreach sg {-1 1} {
    a4 [expr {$sg * ($XB - $BW / 2.0)}] $YB2 [expr {$sg * ($XB + $BW / 2.0)}] $YB1
}

# ---- labels: ports in the .subckt's order ----
lbl vdd metal3 [expr {-$xo + 0.5}] $ybB(vdd) 1
lbl vss metal3 [expr {-$xo + 0.5}] $yvssport 2
lbl vtune metal3 0 $yvtp 3
lbl ib_vco metal3 [expr {$xo - 0.5}] $ybB(ib_vco) 4
set pn 5
foreach k {0 1 2 3 4} {
    set sd [expr {$k <= 2 ? "l" : "r"}]
    lbl b$k metal2 $chx($sd,b$k) [expr {$ybot + 0.1}] $pn
    incr pn
}
lbl tankp metal5 -$XB -0.5 10
lbl tankn metal5 $XB -0.5 11
# inner nets by their schematic names
foreach n {t2 t3 tp t1 vb1 vb2 vb3 vpl gt} { lbl $n metal3 [expr {[tcl::mathfunc::min {*}$bx($n)] + 0.3}] $ybB($n) }
lbl tail metal4 0 [expr {$yM}]

# ---- write ----
select top cell
save vco
writeall force
gds write vco.gds
drc on
drc check
drc catchup
drc count total
quit -noprompt
