* cp: switched charge pump of the Powlo synthesizer.
* Long-channel (L = 1 um) unit sources of 50 uA mirror ib_cp: one unit always on and 1, 2, 4 and 8
* units enabled by icp0..icp3, so Icp = 50 uA x (1 + code), 50 to 800 uA; code 7 (400 uA) is the
* design point. The sources never turn off: each side's current is steered by a pair of
* transmission gates (lvt NMOS, regular PMOS halves) either into vctrl or into a dump node that a rail-to-rail follower (an NMOS
* and a PMOS input pair in parallel) holds at vctrl, so the sources' drains stay at vctrl and no
* charge is shared into the filter when the switches turn over. A slow matching loop trims the up
* current to the down current at the present vctrl, which also puts dump on vctrl.
* Headroom at vdd 1.71 V, vctrl 1.3 V: PMOS source Vdsat <= 0.25 V, its TG drop under 50 mV.
* Ports: vdd vss supply; up/upb (1/0 = source Icp into vctrl), dn/dnb (1/0 = sink Icp from vctrl);
*        ib_cp: 50 uA sourced by bias into this cell's diode NMOS; icp0..icp3 code, CMOS levels;
*        vctrl: the pump node (the filter's R1-C1 and C2).
.subckt cp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl

* ---------------- bias: vbn from ib_cp, vbp from one NMOS unit ----------------
XB1 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ NMOS unit diode, Vdsat 0.2 V at 50 uA, L = 1 um for output resistance
XB2 vbp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=1 ad=2.7 as=2.7 pd=19.4 ps=19.4 $ 47 uA from the PMOS diode: 6 % under a unit; the trim (XTR) adds what the matching loop asks
XB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ PMOS unit diode, Vdsat 0.2 V at 50 uA (0.24 V at slow)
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
XG0C gp0 icp0 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ pass vbp (0.5 V) when on: NMOS, since a PMOS would not pass it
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
XSU2 vctrl upb sp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ up to vctrl, PMOS half: 50 mV at 1.3 V, 400 uA, slow
XSU3 dump upb sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ idle to dump, matches XSU1
XSU4 dump up sp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ idle to dump, matches XSU2
XSD1 sn dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ vctrl to sink, NMOS half
XSD2 sn dnb vctrl vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ vctrl to sink, PMOS half: conducts at high vctrl
XSD3 sn dnb dump vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ idle from dump, matches XSD1
XSD4 sn dn dump vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=14 as=14 pd=96.6 ps=96.6 $ idle from dump, matches XSD2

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

* ---------------- matching loop: Iup = Idn at the present vctrl ----------------
* Idle, both banks run through dump, so dump - vctrl measures Iup - Idn there (through the
* follower's 1/gm). A rail-to-rail transconductor (a symmetrical OTA on an NMOS pair and one on a
* PMOS pair, 5 uA tails) integrates dump - vctrl on Ct; vt sets a trim current XTR that adds to
* the PMOS diode's current, so the up current follows the down current at every vctrl and dump
* settles on vctrl. Unity gain near 0.2 MHz at code 7 (hand estimate); trim -6 % of Iup at vt = 0.
XT1 tsn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ NMOS pair tail, 1/10 unit: 5 uA
XS1 san vctrl tsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 $ + input; lvt for the input range; 16 um2: its offset times 0.6 pF of drains is the static error's random part
XS2 sbn dump tsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 $ - input
XS3 san san vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ diode, vctrl side; L = 4 um: mirrors match and keep their current as vt moves
XS4 sbn sbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ diode, dump side
XS5 vt san vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ sources the vctrl-side current into vt
XS6 scn sbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ copies the dump-side current down
XS7 scn scn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ NMOS diode; L = 4 um as XS3
XS8 vt scn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ sinks the dump-side current from vt
XT2 tsp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 $ PMOS pair tail, 1/10 unit: 5 uA
XS9 sap vctrl tsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 $ + input; lvt for the high input range; 32 um2 for a low offset
XS10 sbp dump tsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 $ - input
XS11 sap sap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ diode, vctrl side
XS12 sbp sbp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ diode, dump side
XS13 vt sap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ sinks the vctrl-side current from vt
XS14 scp sbp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 $ copies the dump-side current up
XS15 scp scp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ PMOS diode
XS16 vt scp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 $ sources the dump-side current into vt
XCT vt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1 $ Ct 1.9 pF: the loop's integrator
XTR vbp vt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 $ trim: about 5 uA at vt 1 V, so vt sits mid-rail where both OTAs swing; long to bound it

* ---------------- wire loads ----------------
Cw1 vctrl vss 20f $ wire load: pump output to the filter
Cw2 sp vss 10f $ wire load: PMOS bank drains
Cw3 sn vss 10f $ wire load: NMOS bank drains
Cw4 dump vss 10f $ wire load: dump node
.ends cp
