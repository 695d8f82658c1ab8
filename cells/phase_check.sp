* phase_check: tells the logic that the detector's pulses have grown wide (review L7, third review T5).
* Job: a latch set when up or dn stays high longer than its width (0.8 to 1.25 ns at every corner,
*  row phase_check_width), cleared while pe_clr is high (the clear wins); pe_wide is the latch.
* How: x = up OR dn opens a timer. While x is high, the timing node tn charges from vdd through a
*  poly resistor Rt onto a MOS capacitor Ct; while x is low, tn is held at vss. A comparator trips
*  when tn passes vref = vdd/2 from a divider of two equal resistors, and its trip sets the latch.
*  So the width is Rt x Ct x ln 2 (about 0.75 ns at tt) plus the gates' and the comparator's delay.
* Bias: the cell has no bias port; its timing current is its own, (vdd - tn) / Rt, set by a resistor
*  and not by any transistor's strength; the divider's 3.5 uA is its only static current.
* Why the spread holds, by design: the trip point is a ratio of like resistors, so vdd and the
*  devices' thresholds drop out of ln(vdd / (vdd - vref)); Ct is the gate of an lvt PMOS whose
*  channel sits at vdd (no body effect) and stays in strong inversion over the ramp (Vsg >= 0.85 V,
*  well over an lvt threshold), so its capacitance follows the gate oxide, about +-1 % over the
*  kit's corners and flat in temperature, where a MIM capacitor moves +-13 % together with the
*  resistors; a regular-threshold PMOS there, nearer moderate inversion when cold, made the width
*  16 % longer hot than cold at ss (the design notes, "phase_check", design failures). Rt is res_xhigh_po: +-15 % over the process
*  corners and flat in temperature, the spread that is left. The comparator's and the gates' delay,
*  about a fifth of the width, spreads as an inverter chain does and adds a few per cent.
* Power: 3.5 uA static (the divider); the comparator's pair draws about 0.1 mA only while a pulse
*  is being timed (its tail is a switch), so about 16 uA on average at lock (tt, scratch deck).
* Load on up and dn: one NOR input each, equal (a 1 um PMOS and a 0.42 um NMOS gate).
* Ports: vdd vss supply; up dn from the pfd (CMOS); pe_clr from pll_ctrl (CMOS, 1 = clear);
*  pe_wide to pll_ctrl (CMOS, 1 = a wide pulse was seen since the last clear).
.subckt phase_check vdd vss up dn pe_clr pe_wide

* ---------------- x = up OR dn, buffered: xb low while a pulse lasts ----------------
XN1 xn1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NOR(up, dn) series pull-up; small, loads up lightly
XN2 xb0 dn xn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NOR series pull-up; dn sees the same gate as up
XN3 xb0 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ NOR pull-down on up
XN4 xb0 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ NOR pull-down on dn, the same as XN3
XB1 x xb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ buffer inverter: x = up OR dn
XB2 x xb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ buffer inverter
XB3 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 $ drives the timer's switch and clamp gates, about 8 fF
XB4 xb x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ drives the timer's switch and clamp gates

* ---------------- timer: tn rises through Rt onto Ct while x is high ----------------
XS1 ts xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ switch to vdd while x is high: about 0.4 kOhm, 2 % of Rt, so its spread hardly shows
XRT ts tn vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 mult=1 m=1 $ Rt about 22 kOhm (18.6 to 25.1 over the corners): Rt Ct ln 2 sets most of the width; res_xhigh_po, flat in temperature
XCT vdd tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=2 mult=1 m=1 $ Ct about 55 fF: lvt PMOS gate, channel at vdd, in strong inversion while tn < vdd/2 (Vsg >= 0.85 V); w sets the width (3.05 um gave 1.106 ns at slow, 0.801 at fast)
XCL tn xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ clamps tn to vss between pulses; empties Ct in about 50 ps

* ---------------- reference vref = vdd/2 ----------------
XRD1 vdd vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 mult=1 m=1 $ about 250 kOhm: 3.5 uA through the divider
XRD2 vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 mult=1 m=1 $ equal to XRD1: vref/vdd is a ratio of like resistors
XCR vss vref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=1 m=1 $ about 60 fF on vref against the pair's kick (gate at vdd/2, inverted)

* ---------------- comparator: tn against vref; co falls when tn > vref ----------------
* A differential pair whose tail is a switch, on only while en = x AND NOT pe_clr (a pulse is being
* timed and the latch may be set): the pair's current, about 0.1 mA, flows only for a pulse's length
* (about 16 uA for the whole cell on average at lock), and no bias has to settle when it starts.
* The trip is where the two halves carry equal currents, tn = vref, whatever that current is; the
* mirror's two sides sit at about equal Vds there. While en is low, co is held high. pe_clr in en
* lets the top level's dummy (on upb and dnb, which are high most of the time, its pe_clr tied
* high) keep its pair off: without it the dummy's pair drew its 0.1 mA all the time.
XE1 e1 xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ en = NOR(xb, pe_clr), series pull-up
XE2 en pe_clr e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ en's series pull-up
XE3 en xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ en's pull-down, xb
XE4 en pe_clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ en's pull-down, pe_clr
XMS ct en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ tail switch: on only while a pulse is timed
XM1 co tn ct vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=1 m=1 $ input pair, tn side; L 0.3 um for matching
XM2 cd vref ct vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=1 m=1 $ input pair, vref side, matched to XM1
XML1 cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 mult=1 m=1 $ mirror load, diode on the vref side
XML2 co cd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 mult=1 m=1 $ mirror load, output: co high while tn < vref
XMP co en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ holds co high while the tail is off
XI1 s co vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ s = not co: the set pulse
XI2 s co vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ set inverter

* ---------------- latch: q = NOR(pe_clr, qb), qb = NOR(s, q); pe_clr wins ----------------
XL1 l1 pe_clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ q's NOR, series pull-up
XL2 q qb l1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ q's NOR, series pull-up
XL3 q pe_clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ clear: q low while pe_clr is high
XL4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ q's NOR pull-down
XL5 l2 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ qb's NOR, series pull-up
XL6 qb q l2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ qb's NOR, series pull-up
XL7 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ set: qb low while s is high
XL8 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ qb's NOR pull-down
XO1 qo q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ output buffer off the latch
XO2 qo q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ output buffer
XO3 pe_wide qo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ output inverter: pe_wide = q, drives the logic's synchroniser
XO4 pe_wide qo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ output inverter

* ---------------- wire loads ----------------
Cw1 tn vss 2f $ wire load: timing node
Cw2 pe_wide vss 5f $ wire load: to the logic
.ends phase_check
