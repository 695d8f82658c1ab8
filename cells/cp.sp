* cp: switched charge pump of the Powlo synthesizer.
* Long-channel (L = 1 um) unit sources of 50 uA mirror ib_cp: one unit always on and 1, 2, 4 and 8
* units enabled by icp0..icp3, so Icp = 50 uA x (1 + code), 50 to 800 uA; code 12 (650 uA) is the
* design point. The sources never turn off: each side's current is steered by a pair of
* transmission gates (lvt NMOS, regular PMOS halves) either into vctrl or into a dump node that a
* rail-to-rail follower (an NMOS and a PMOS input pair in parallel) holds at vctrl, so the
* sources' drains start each pulse at vctrl and no charge is shared into the filter when a switch
* turns on. During a pulse the switched drains ride on vctrl's step on C2 and take their part of
* the charge back to dump when the switch turns back: on the real filter about 0.55 of the held
* charge slope stays at vctrl 0.9 V (0.52 to 0.65 over the corners; less toward 1.3 V), so code 12
* puts about 360 uA in effect on the filter. Every switch half has a half-size dummy beside it
* (source and drain on the node it leaves, gate on the complement), which takes back at each edge
* the half of the switch's channel charge that reaches that node. On a held vctrl that charge
* cancels between the edges; on the real filter vctrl moves during the pulse and the part that
* reaches vctrl moves with it, so only the dummies keep the offset in lock near the held one
* toward 1.3 V, where the PMOS halves carry the most charge. A slow matching loop trims the up
* current to the down current at the present vctrl, which also puts dump on vctrl. It senses only
* while both switches have been idle for a blanking time (about 3 ns), through a sample-and-hold
* on both of its inputs, so the loop's own phase error (one-sided pulses, when dump slews because
* the idle bank draws more than the follower gives) does not reach it; its authority is bounded
* by a steered trim current to -10 % to +20 to +30 % of the up current (the trim tail's 11 to
* 19 uA over the corners), wide enough that it stays off its ends over vctrl 0.5 to 1.3 V at every
* corner with mismatch (a railed trim leaves dump off vctrl, and the drains then share that
* difference into vctrl at every pulse).
* Headroom at vdd 1.71 V, vctrl 1.3 V: PMOS source Vdsat <= 0.25 V, its TG drop 50 mV at 400 uA
* (about 80 mV at 650 uA by scale, not simulated alone).
* Ports: vdd vss supply; up/upb (1/0 = source Icp into vctrl), dn/dnb (1/0 = sink Icp from vctrl);
*        ib_cp: 50 uA sourced by bias into this cell's diode NMOS; icp0..icp3 code, CMOS levels;
*        vctrl: the pump node (the filter's R1-C1 and C2).
.subckt cp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl

* ---------------- bias: vbn from ib_cp, vbp from one NMOS unit ----------------
XB1 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ NMOS unit diode, Vdsat 0.2 V at 50 uA, L = 1 um for output resistance
XB2 vbp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.6 as=2.6 pd=18.6 ps=18.6 $ 45 uA from the PMOS diode: 10 % under a unit; the trim pair (XTA) adds 0 to 11-19 uA (XTT), so the up current moves within -10 % to +20-30 %: vctrl 0.5 to 1.3 V needs about -5 % to +15 % (the PMOS bank loses Vsd at the top, the NMOS bank gains), and mismatch moves that by some 5 %
XB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ PMOS unit diode, Vdsat 0.2 V at 50 uA (0.24 V at slow); vbp measured 0.57 to 0.59 V at tt (Vsg 1.21 to 1.23 V)
Cdb1 ib_cp vss 20f $ wire load: vbn line along the NMOS bank
Cdb2 vbp vdd 20f $ wire load: vbp line along the PMOS bank

* ---------------- code decode: gate of each switched group to its bias or off ----------------
XI0P icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ code inverter, static
XI0N icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ code inverter, static
XI1P icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ code inverter
XI1N icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ code inverter
XI2P icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ code inverter
XI2N icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ code inverter
XI3P icp3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ code inverter
XI3N icp3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ code inverter
XG0A gn0 icp0 ib_cp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ pass vbn (0.8 V) when on: Vgs 0.9 V, static
XG0B gn0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ group gate to vss when off
XG0C gp0 icp0 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ pass vbp (about 0.58 V at tt) when on: NMOS, since a PMOS with its gate at vss would not pass it
XG0D gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ group gate to vdd when off
XG1A gn1 icp1 ib_cp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0A
XG1B gn1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0B
XG1C gp1 icp1 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0C
XG1D gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ as XG0D
XG2A gn2 icp2 ib_cp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0A
XG2B gn2 icp2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0B
XG2C gp2 icp2 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0C
XG2D gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ as XG0D
XG3A gn3 icp3 ib_cp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0A
XG3B gn3 icp3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0B
XG3C gp3 icp3 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ as XG0C
XG3D gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ as XG0D

* ---------------- sink bank (dn), units of 50 uA ----------------
XN0 sn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ always-on unit: Icp = 50 uA at code 0
XN1 sn gn0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ icp0: 1 unit
XN2 sn gn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 mult=2 m=2 $ icp1: 2 units
XN3 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 mult=4 m=4 $ icp2: 4 units
XN4 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 mult=8 m=8 $ icp3: 8 units

* ---------------- source bank (up), units of 50 uA ----------------
XP0 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ always-on unit, Vdsat 0.2 V
XP1 sp gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ icp0: 1 unit
XP2 sp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 mult=2 m=2 $ icp1: 2 units
XP3 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 mult=4 m=4 $ icp2: 4 units
XP4 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 mult=8 m=8 $ icp3: 8 units

* ---------------- steering switches (transmission gates: lvt NMOS, regular PMOS, same size both ways) ----------------
XSU1 vctrl up sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ up to vctrl, NMOS half: conducts at low vctrl
XSU2 vctrl upb sp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ up to vctrl, PMOS half: 50 mV at 1.3 V, 400 uA, slow (about 80 mV at 650 uA by scale)
XSU3 dump upb sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ idle to dump, matches XSU1
XSU4 dump up sp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ idle to dump, matches XSU2
XSD1 sn dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ vctrl to sink, NMOS half
XSD2 sn dnb vctrl vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ vctrl to sink, PMOS half: conducts at high vctrl
XSD3 sn dnb dump vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ idle from dump, matches XSD1
XSD4 sn dn dump vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ idle from dump, matches XSD2

* ---------------- dummy switches: half size, source and drain on one node, gate on the complement ----------------
* A switch half that turns on draws its channel charge from both of its ends and gives it back to
* both when it turns off; the dummy on the vctrl (or dump) side turns the other way at the same
* edge and gives (or takes) the half that reaches that node. The dump-side dummies keep dump as
* quiet as vctrl and make the gate loads on up and upb (dn and dnb) equal: each drives 18 um of
* NMOS and 72 um of PMOS gate.
XDM1 vctrl upb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 $ dummy of XSU1 (12 um) on vctrl, on upb: off as up turns XSU1 on
XDM2 vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ dummy of XSU2 (48 um) on vctrl, on up; the PMOS halves carry most of the charge near 1.3 V
XDM3 vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 $ dummy of XSD1 on vctrl, on dnb
XDM4 vctrl dn vctrl vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ dummy of XSD2 on vctrl, on dn
XDD1 dump up dump vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 $ dummy of XSU3 (12 um) on dump, on up
XDD2 dump upb dump vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ dummy of XSU4 (48 um) on dump, on upb
XDD3 dump dn dump vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 $ dummy of XSD3 on dump, on dn
XDD4 dump dnb dump vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ dummy of XSD4 on dump, on dnb

* ---------------- dump follower: NMOS-input and PMOS-input OTAs in parallel ----------------
* Each OTA: + input vctrl on its diode side, - input dump, output dump. The NMOS pair works
* above about 0.75 V, the PMOS pair below about 1.1 V; together they cover 0.45 to 1.35 V.
XF1 tn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=2 m=2 $ NMOS pair tail, two units: 100 uA; the matching loop leaves it only the switching transients
XF2 fna vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 $ NMOS pair, + input; lvt for a low input range
XF3 dump dump tn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 $ NMOS pair, - input
XF4 fna fna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 $ PMOS mirror load, diode side; lvt keeps fna near 1.2 V so the pair stays saturated at 1.3 V in
XF5 dump fna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 $ PMOS mirror load, output
XF6 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 mult=2 m=2 $ PMOS pair tail, two units: 100 uA
XF7 fpb vctrl tp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 $ PMOS pair, + input; lvt for a high input range
XF8 dump dump tp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 $ PMOS pair, - input
XF9 fpb fpb vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 $ NMOS mirror load, diode side; lvt keeps fpb near 0.5 V so the pair stays saturated at 0.5 V in
XF10 dump fpb vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 $ NMOS mirror load, output
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 $ 0.5 pF: holds dump through one-sided pulses

* ---------------- matching loop: Iup = Idn at the present vctrl, sensed only while idle ----------------
* Idle, both banks run through dump, so dump - vctrl measures Iup - Idn there (through the
* follower's 1/gm). During a one-sided pulse the idle bank draws the whole Icp from dump, the
* follower gives about 200 uA, and dump slews (and recovers about as long after); vctrl itself
* jumps on C2. So the sense reads dump and vctrl through two equal sample-and-hold switches (vcs,
* dms) that close only when up and dn have both been off for a blanking time: xo = up OR dn resets
* a timing node (tb) that a 7.5 uA copy of the PMOS unit current recharges; tb past the inverter's
* threshold closes the switches. While any pulse or its recovery lasts, the sense pairs hold the
* last idle difference. A rail-to-rail transconductor (a symmetrical OTA on an NMOS pair and one on
* a PMOS pair, 5 uA tails) integrates vcs - dms on Ct; vt steers a 11 to 19 uA tail between the
* PMOS diode and vdd (XTA, XTB against the NMOS diode's vbn, about 0.8 V), so the up current
* follows the down current within its bounds (-10 % to +20 to +30 %) and dump settles on vctrl.
* Unity gain near 0.15 MHz at code 12 (hand estimate, not simulated: the trim pair's gm as before,
* Ct twice). The sense still sees vctrl relax through R1 x C2 (6.5 ns, about a reference cycle)
* after every one-sided pulse: it is blind to the pulses, not to
* what they leave on vctrl (design notes, "Pump matching (review L1)").
XND1 xo upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ xo = NAND(upb, dnb) = up OR dn: minimum gates on upb, dnb
XND2 xo dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND pull-up
XND3 xo upb xnd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND series pair
XND4 xnd dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND series pair
XDU1 xdo up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ dummy NAND(up, dn), output unused: up and dn see the gate load that upb and dnb see
XDU2 xdo dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ dummy
XDU3 xdo up xdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ dummy
XDU4 xdd dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ dummy
XBC tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 $ 7.5 uA (0.15 of a PMOS unit) recharges tb: blanking = Ctb x 0.9 V / 7.5 uA, about 3 ns (3.0 ns at tt in a scratch transient)
XBR tb xo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ resets tb fast at a pulse's start, so the switches open before dump has moved far
XCB tb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=1 $ Ctb about 25 fF with the gates: sets the blanking time
XBI1 smpb tb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ tb's threshold inverter: smpb low once tb passes about 0.9 V
XBI2 smpb tb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ threshold inverter
XBI3 smp smpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ smp = not smpb
XBI4 smp smpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ smp = not smpb
XH1 vctrl smp vcs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 $ sample switch on vctrl, NMOS half; long, so the hold tracks with about 1.5 ns against the gates' 0.3 pF (hand estimate) and little of a pulse's first 150 ps gets through before it opens
XH2 vctrl smpb vcs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 $ PMOS half: conducts near 1.3 V
XH3 dump smp dms vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 $ sample switch on dump, the same as XH1: its charge injection is common to both inputs
XH4 dump smpb dms vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 $ the same as XH2
XT1 tsn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ NMOS pair tail, 1/10 unit: 5 uA
XS1 san vcs tsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 $ + input (vctrl held); lvt for the input range; 16 um2: its offset times 0.6 pF of drains is the static error's random part; its gate holds the sample
XS2 sbn dms tsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 $ - input (dump held)
XS3 san san vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ diode, vctrl side; L = 4 um: mirrors match and keep their current as vt moves
XS4 sbn sbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ diode, dump side
XS5 vt san vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ sources the vctrl-side current into vt
XS6 scn sbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ copies the dump-side current down
XS7 scn scn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ NMOS diode; L = 4 um as XS3
XS8 vt scn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ sinks the dump-side current from vt
XT2 tsp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 $ PMOS pair tail, 1/10 unit: 5 uA
XS9 sap vcs tsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 $ + input (vctrl held); lvt for the high input range; 32 um2 for a low offset
XS10 sbp dms tsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 $ - input (dump held)
XS11 sap sap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ diode, vctrl side
XS12 sbp sbp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ diode, dump side
XS13 vt sap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ sinks the vctrl-side current from vt
XS14 scp sbp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ copies the dump-side current up
XS15 scp scp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ PMOS diode
XS16 vt scp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ sources the dump-side current into vt
XCT vt vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 mult=1 $ Ct 3.9 pF: the loop's integrator, slow enough that the detector-and-pump bench's 1 us one-sided stretch moves vt about 16 mV at slow, with no ringing after it
XTT ttr ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 $ trim tail, 2/5 unit: 11 to 19 uA over the corners (narrow, below its ratio), the whole authority: about twice what vctrl 0.5 to 1.3 V needs at the nominal part
XTA vbp vt ttr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 $ trim into the PMOS diode as vt rises above vbn: more up current; half the W/L of the pair at half the tail, so its gm (the matching loop's gain) is as before and the doubled tail widens only its range
XTB vdd ib_cp ttr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 $ the other half of the trim to vdd; its gate at vbn sets vt's middle

* ---------------- wire loads ----------------
Cw1 vctrl vss 20f $ wire load: pump output to the filter
Cw2 sp vss 10f $ wire load: PMOS bank drains
Cw3 sn vss 10f $ wire load: NMOS bank drains
Cw4 dump vss 10f $ wire load: dump node
Cw5 tb vss 2f $ wire load: blanking node
.ends cp
