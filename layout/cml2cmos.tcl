# cml2cmos layout: the CML-to-CMOS converter of cells/cml2cmos.sp, drawn from the kit's device
# generators and wired by hand. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cml2cmos.tcl
# writes build/layout/cml2cmos.mag (with its device cells beside it) and build/layout/cml2cmos.gds.
#
# Floorplan (um, cell centred on x = 0, the axis of symmetry; the two halves are mirror images):
#   x < 0: the matched load on inn (XCn, XRn, XN1d, XP1d and the dummy buffer XN2d, XP2d, whose
#   output outd is a strap of its own); x > 0: the signal path on inp (XCp, XRp, XN1, XP1, then the
#   buffer XN2, XP2 driving out).
#   y -6.0            MIM coupling capacitors, under the rows, inputs at the bottom edge
#   y -1.725 .. -0.725  vss rail (met1, 1 um)   y 0.21  NMOS row     y 4.08  PMOS row
#   y  5.46 ..  6.46    vdd rail (met1, 1 um)
#   x +-1.3 first inverters, x +-3.9 buffers, x +-8.48 the feedback resistors, contacts at the bottom.
# b and bd (the first inverters' outputs) carry most of the block's speed: the buffer gates, the
# drains and the resistor end are all on them, so their wires are the shortest (4.2 um to the
# resistor), the same on both sides; a is behind a 60 fF capacitor, where 1 fF of wire costs under
# 2 % of the swing.
# Current (design notes, "Drawn blocks: layout practice"; the full table is in their history):
# at most 0.36 mA from vdd (ff, 1.89 V, 125 C, no input,
# all four inverters at their trip points; 0.14 mA converting 1.6 GHz). A 1 um met1 rail carries
# 0.79 mA at 125 C (the kit's 2.8 mA/um at 90 C, derated), and every source reaches its rail in met1
# (no via in any supply path); each drain pad has the generator's 2 (NMOS) or 4 (PMOS) mcon cuts.

file mkdir build/layout
cd build/layout
file delete -force cml2cmos.mag cml2cmos.gds   ;# start from an empty cell every run
load cml2cmos -force
snap internal
select top cell
# all coordinates below are in um; magic's internal unit here is 5 nm
proc um {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# one cut of each via, with metal enclosing it on every side by the larger rule
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2contact [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m3contact [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc mcon {x y} {
    rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# place a kit generator with its origin (the device's centre) at (cx, cy); flip = 1 mirrors it
# left to right. gencell puts the cell's FIXED_BBOX corner at the box, so the origin is known.
proc place {gen name cx cy flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set cn [lindex [lindex [lindex [what -list] 2] 0] 1]
    set fb [cellname property $cn FIXED_BBOX]
    set ox [expr {-[lindex $fb 0]}]
    set oy [expr {-[lindex $fb 1]}]
    if {$flip} {
        set bb [box values]
        sideways
        set ox [expr {[lindex $bb 0] + [lindex $bb 2] - $ox}]
    }
    move e [expr {([um $cx] - $ox) / 200.0}]um
    move n [expr {([um $cy] - $oy) / 200.0}]um
    select clear
}

# ---- devices ----
# NMOS: gate contact on top only (toward the PMOS), guard ring's metal on the bottom (to vss).
# PMOS: gate contact on the bottom only (toward the NMOS), n-tap ring's metal on top (to vdd).
set nopt {l 0.15 nf 1 topc 1 botc 0 viagb 100}
set popt {l 0.15 nf 1 topc 0 botc 1 viagt 100}
# all eight transistors are 0.84 / 1.68 um, so every NMOS sits at y 0.21 and every PMOS at 4.08 (their
# ring metal on the rails). The two halves are mirror images about x = 0: first inverters 1.3 um
# either side of the axis, buffers 3.9 um, so a and ad, b and bd see the same drawing.
place sky130_fd_pr__nfet_01v8 XN1d -1.3 0.21 0 w 0.84 {*}$nopt  ;# dummy-side NMOS, mirror of XN1
place sky130_fd_pr__nfet_01v8 XN1   1.3 0.21 0 w 0.84 {*}$nopt  ;# signal-side NMOS of the self-biased inverter
place sky130_fd_pr__pfet_01v8 XP1d -1.3 4.08 0 w 1.68 {*}$popt  ;# dummy-side PMOS over its NMOS
place sky130_fd_pr__pfet_01v8 XP1   1.3 4.08 0 w 1.68 {*}$popt  ;# signal-side PMOS over its NMOS
# the buffers next to the first inverters, so b and bd stay short
place sky130_fd_pr__nfet_01v8 XN2d -3.9 0.21 0 w 0.84 {*}$nopt ;# dummy buffer NMOS, mirror of XN2, drives outd
place sky130_fd_pr__nfet_01v8 XN2   3.9 0.21 0 w 0.84 {*}$nopt ;# buffer NMOS, drives out
place sky130_fd_pr__pfet_01v8 XP2d -3.9 4.08 0 w 1.68 {*}$popt ;# dummy buffer PMOS, mirror of XP2
place sky130_fd_pr__pfet_01v8 XP2   3.9 4.08 0 w 1.68 {*}$popt ;# buffer PMOS, drives out
# coupling capacitors under the rows, mirrored about the axis; top plates (a, ad) face the axis and
# the inverter gates just above them, bottom plates (the CML inputs) take the inputs at the bottom edge
place sky130_fd_pr__cap_mim_m3_1 XCp  4.5 -6.0 0 w 5.5 l 5.5 bconnect 0 ;# inp -> a
place sky130_fd_pr__cap_mim_m3_1 XCn -4.5 -6.0 1 w 5.5 l 5.5 bconnect 0 ;# inn -> ad, mirror of XCp
# feedback resistors folded in six legs, both contacts at the bottom, right beside the buffer; legs of
# 11.25 um because magic extracts each bend short, so 64 um as the schematic. Their own p-tap
# ring (metal on the vss rail) ties the body to vss
place sky130_fd_pr__res_high_po_0p35 XRp  8.48 5.45 0 l 11.25 nx 6 snake 1 viagb 100 ;# b (inner leg) - a (outer leg)
place sky130_fd_pr__res_high_po_0p35 XRn -8.48 5.45 1 l 11.25 nx 6 snake 1 viagb 100 ;# bd - ad, mirror of XRp

# ---- supply rails ----
# device metal (every NMOS w 0.84 at y 0.21, every PMOS w 1.68 at y 4.08): NMOS pads y -0.365 ..
# 0.475, gate contact from 0.635, ring metal -0.955 .. -0.725; PMOS pads 3.42 .. 5.10, gate contact
# up to 3.215, ring metal 5.46 .. 5.69. Rails of 1.0 um of met1 (each rail's current against its
# rating at 125 C: design notes, "cml2cmos" and "Drawn blocks: layout practice"), each over
# its devices' ring metal, so every
# source reaches its rail through 0.36 um of its own pad's met1 and the ring's contacts.
rect metal1 -11.3 -1.725 11.3 -0.725  ;# vss: the width of the cell, over the NMOS and resistor ring metal
rect metal1  -5.0  5.46  5.0  6.46    ;# vdd: over the PMOS n-tap ring metal

# ---- each half: s = +1 the signal side (x > 0), -1 the dummy side; the halves are mirror images ----
foreach {s} {1 -1} {
    # first inverter (XN1/XP1, XN1d/XP1d) at x = 1.3 s, buffer (XN2/XP2, XN2d/XP2d) at 3.9 s; each
    # source is its device's inner pad (toward the axis), each drain its outer pad
    foreach {cx dstrap} [list [expr {$s*1.3}] 1.2 [expr {$s*3.9}] 0.75] {
        # NMOS source pad down to its ring metal and the vss rail, PMOS source pad up to the vdd rail
        rect metal1 [expr {$cx - $s*0.335}] -0.725 [expr {$cx - $s*0.105}] -0.365
        rect metal1 [expr {$cx - $s*0.335}] 5.10 [expr {$cx - $s*0.105}] 5.46
        # drains joined by a strap on the outer side; the first inverter's runs 0.75 um clear of its
        # gate strap, so that the Miller capacitance from b to a stays small
        rect metal1 [expr {$cx + $s*0.105}] -0.365 [expr {$cx + $s*$dstrap}] 0.475
        rect metal1 [expr {$cx + $s*0.105}] 3.42 [expr {$cx + $s*$dstrap}] 5.10
        rect metal1 [expr {$cx + $s*($dstrap - 0.3)}] -0.365 [expr {$cx + $s*$dstrap}] 5.10
        # gate strap from the NMOS gate contact to the PMOS gate contact
        rect metal1 [expr {$cx - 0.145}] 0.635 [expr {$cx + 0.145}] 3.215
    }
}
# one n-well under all eight PMOS (separate wells would need 1.27 um between them)
rect nwell -4.955 2.32 4.955 5.84

# ---- node a / ad: gate strap, coupling capacitor top plate, resistor outer leg ----
foreach {s} {1 -1} {
    set gx [expr {$s * 1.3}]
    via1 $gx 1.0                                       ;# gate strap to the a line
    rect metal2 [expr {$gx - $s*0.16}] 0.85 [expr {$s*10.72}] 1.15 ;# a line to the resistor
    rect metal2 [expr {$gx - 0.15}] -1.85 [expr {$gx + 0.15}] 1.15 ;# a down across the vss rail
    via2 $gx -1.6                                      ;# 1.4 um from the MIM (capm.11: 1.34)
    via3 $gx -1.6
    rect metal4 [expr {$gx - 0.25}] -3.8 [expr {$gx + 0.25}] -1.35
    rect metal4 [expr {$gx - 0.25}] -3.8 [expr {$s*2.6}] -3.3     ;# onto the top plate
    # resistor outer leg contact (x 10.38 .. 10.73 from the axis, y -0.405 .. 1.755)
    set rx [expr {$s * 10.555}]
    rect metal1 [expr {$rx - 0.165}] 0.44 [expr {$rx + 0.165}] 1.16
    mcon $rx 0.6
    via1 $rx 1.0
}
# ---- node b / bd: drain strap, buffer gate, resistor inner leg (the same on both sides) ----
foreach {s} {1 -1} {
    set dx [expr {$s * 2.35}]
    via1 $dx 1.6
    rect metal2 [expr {$dx - $s*0.16}] 1.45 [expr {$s*6.565}] 1.75 ;# b line to the resistor
    via1 [expr {$s * 3.9}] 1.6                     ;# b onto the buffer gate strap
    set rx [expr {$s * 6.405}]
    rect metal1 [expr {$rx - 0.165}] 1.05 [expr {$rx + 0.165}] 1.76
    mcon $rx 1.2
    via1 $rx 1.6
}

# ---- inputs: met3 tabs on the bottom plates, at the bottom edge ----
rect metal3  4.0 -9.95  5.0 -8.85
rect metal3 -5.0 -9.95 -4.0 -8.85

# ---- labels: ports in the .subckt's order, then the inner nets ----
proc portlabel {name layer x1 y1 x2 y2 idx} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
}
portlabel vdd metal1 0.0 5.52 0.5 5.92 1
portlabel vss metal1 0.0 -1.25 0.5 -0.85 2
portlabel inp metal3 4.1 -9.9 4.9 -9.5 3
portlabel inn metal3 -4.9 -9.9 -4.1 -9.5 4
portlabel out metal1 4.4 2.0 4.6 2.3 5
foreach {n layer x y} {a metal2 8.0 1.0 ad metal2 -8.0 1.0 b metal2 5.5 1.6 bd metal2 -5.5 1.6 outd metal1 -4.5 2.15} {
    box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $n c $layer
}

select top cell
drc check
drc catchup
puts "cml2cmos: magic drc count [drc count total]"
writeall force
gds write cml2cmos.gds
puts "cml2cmos: wrote build/layout/cml2cmos.mag and cml2cmos.gds"
quit -noprompt
