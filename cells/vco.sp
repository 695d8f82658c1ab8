* vco: the synthesizer's 4.8 GHz LC oscillator core (the coil is top/coil.sp, centre tap to vdd).
* Cross-coupled NMOS pair over an NMOS tail mirror (x40 of ib_vco: 3.5 mA at typical, 3.1 to 4.2 mA
* over the five corners, since ib_vco is a bandgap current over res_high_po, 76 to 104 uA) whose
* gate is filtered by an RC after the diode; three pairs of AC-coupled inversion-mode MOS varactors
* on staggered gate bias, their channels on vtune, so the frequency rises with vtune; a 5-bit
* binary MIM bank with differential NMOS switches (b = 1 switches its capacitance in; code 0 is
* the highest band); a fixed MIM across the tank. Every varactor gate bias and the off plates'
* bias come from one vdd ladder through RC filters (pole 0.8 MHz, below the loop's bandwidth), so
* a supply tone above the loop's bandwidth does not reach them (the third review, T2).
* Tank: L = 1.5 nH differential; about 1.2 to 1.9 pF a side (devices, MIMs and the drawing's wiring) for 5.24 to 4.28 GHz at typical.
* Ports: vdd vss; vtune (0.5 to 1.3 V in lock, 0 to vdd in acquisition, from the filter); ib_vco
*        (about 89 uA sourced in by bias); b0..b4 (band code, CMOS levels, b0 the LSB); tankp
*        tankn (the tank, DC level vdd)
.subckt vco vdd vss vtune ib_vco b0 b1 b2 b3 b4 tankp tankn

* ---- negative resistance: cross-coupled pair and tail mirror ----
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=8.7 pd=20 ps=20   $ gm 21 mS at 2 mA: gm/2 x Rp = 3.6 in the lowest band (Rp 340 Ohm diff); lvt keeps the tail node near 1 V
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=8.7 pd=20 ps=20   $ matches XM1
XMd ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ mirror diode, Vov 0.43 V at 89 uA; L = 1 um against flicker noise in the tail
XMt tail gt vss vss sky130_fd_pr__nfet_01v8 W=160 L=1 nf=40 ad=23 as=23 pd=60 ps=60   $ tail, x40 of XMd: 3.5 mA at typical; 40 fingers of the diode's 4 um, so the ratio is 40 at every corner (eight 20 um fingers gave 41.6 to 42.7 at the five corners: the kit's nfet_01v8 model changes bin at 7 um of width); Vdsat 0.35 V, and its Vds (about 1 V) near the diode's holds the ratio; gate on the filtered node gt
* Tail gate filter. Unfiltered, the bias cell's noise on ib_vco and the diode's own reach the tail
* x40, and through the oscillator's pushing by its current they would set L(1 MHz) near
* -86.5 dBc/Hz (with the earlier constant-gm ib_vco), 1/f^3 up to about 3 MHz, inside the loop's
* 2 to 4 MHz region. R from the diode to the tail's gate and a MIM on the gate: no DC current flows
* in R but the tail's gate leakage, so the mirror ratio holds. Pole: R x (MIM + XMt's gate, about
* 5.5 pF) = 0.37 us, 430 kHz at typical (the transfer from ib_vco to the tail falls 2.5x at 1 MHz,
* 7x at 3 MHz), about x1.3 at slow and slow_cold (res_high_po and MIM corners). The pole is as low
* as the start allows: the bias cell's ib_vco (core P) reaches 90 % 0.88 us after a 10 ns supply
* ramp at slow_cold, and the tail current then 90 % at 2.01 us and 97 % at 2.54 us (slow_cold;
* 1.22 us to 90 % at fast_hot), inside the logic's bias wait (240 cycles, 3.12 us at most). A
* 99 kOhm R (0.55 us) gave 2.70 us to 90 % at slow_cold.
* R's own noise, 4kTR = 33 nV/rtHz on the gate, is 14 pA/rtHz referred to ib_vco (the diode's
* 1/gm, about 2.3 kOhm), filtered by the same pole.
XRt ib_vco gt vss sky130_fd_pr__res_high_po w=0.35 l=70   $ 66 kOhm: with 4 pF of MIM a 0.37 us pole; 99 kOhm started the tail too late at slow_cold
XCt gt vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=4   $ 4.0 pF (2000 um2, four units: the kit's MIM is at most 30 um a side): with XMt's gate the pole's C; larger would slow the start past the bias wait

* ---- varactors: gates AC-coupled from the tank, channel (S/D) on vtune, body vss ----
* Each group's C falls from its inverted value to about a quarter (lvt; about 0.4, native) as vtune
* rises past its gate bias less the device's threshold (with body effect, about 0.55 V for lvt at
* vtune 0.9 V and typical, and about -0.15 V for the native 3.3 V device). A fraction a of the
* tank's swing, a = Cc / (Cc + Cvar), about 0.75 here, reaches each gate on top of its bias, so
* at vtune 0 a gate sees its bias plus a x the tank's single-ended peak (up to 0.7 V at fast,
* code 0), and at vtune = vdd, vdd less its bias plus the same. Both must stay under 1.95 V (the
* kit's 1.8 V model range; the third review, T4). So no lvt gate may sit above about 0.73 vdd:
* group 1 (lvt) at 0.44 vdd and group 2 (lvt) at 0.72 vdd. The top step, near vtune 1.2 V, would
* need an lvt gate at vdd (2.41 V at vtune 0, fast: T4) and, at ss -40 C (threshold highest, vdd
* lowest), above vdd itself; group 3 is therefore a native 3.3 V device (nfet_03v3_nvt, thick
* oxide, threshold near 0): its step sits at about its bias plus 0.1 V, so 0.63 vdd (1.13 V at
* typical) places it, and its gate stays within 1.75 V of its channel everywhere. Thick oxide has
* about 0.4 x the lvt's capacitance a um2, so group 3 is 3 x wider for the same step.
* The ends of the lock range set the loop's lowest bandwidth (the loop's budget: Kvco 90 to
* 150 MHz/V at every lock point). At ff 125 C the slope at vtune 0.5 V fell to 90.5 MHz/V at
* 4.70 GHz (bandwidth 1.99 MHz), while at ss -40 C the same point is the steepest of all
* (158 MHz/V, bandwidth 3.61 MHz against 4). Group 1 therefore couples more of its swing (345 fF,
* a = 0.83 against 0.78: its share of the tank's C, Cc^2 / (Cc + Cvar)^2, rises 8 %), which lifts
* the slope at 0.5 V at every corner, and its gate sits 0.03 vdd lower, which takes back at
* ss -40 C (where group 1's step lies below 0.5 V) what the coupling added there: scratch decks of
* the model's oscillator fit, band 24 at fast_hot 0.45 to 0.55 V: 90.5 -> 96.5 MHz/V; band 4 at
* slow_cold: 158.4 -> 152.3. Group 3 is 8 % wider, for the top end (vtune 1.25 to 1.35 V in the
* lowest lock band: 91.3 -> 95.9 MHz/V at tt, 95.3 -> 100.8 at slow_cold, 87.5 -> 88.1 at
* fast_hot, the model's fits before and after). Group 1 20 % wider instead of
* its coupling (100.1 at fast_hot, 156.3 at slow_cold) did as well in the oscillator, but the
* detector-and-pump deck of the model's fit, whose varactor load is this cell, then found no
* operating point at slow_cold (gmin and source stepping failed) and started from vtune 0.66 V
* instead of its 0.90 V (the design notes, "The bandwidth at fast_hot"); the gate alone lower
* left fast_hot at 91.0.
* Kvco in the band nearest 4.8 GHz, on 0.2 V steps over vtune 0.5 to 1.3 V (the oscillator bench,
* 4.75 to 4.87 GHz, 23 Dec 2026): 126, 116, 113, 110 MHz/V (tt, band 12); 130, 124, 116, 110 (slow,
* 6); 122, 109, 109, 112 (fast, 18); 107, 111, 104, 98 (fast_hot, 17); 130, 126, 127, 117 (slow_cold, 7).
XVp1 vtune gp1 vtune vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.5 nf=4 ad=2.5 as=2.5 pd=6 ps=6   $ 71 fF inverted, 18 fF depleted; step near vtune 0.3 V at typical
XVn1 vtune gn1 vtune vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.5 nf=4 ad=2.5 as=2.5 pd=6 ps=6   $ matches XVp1
XVp2 vtune gp2 vtune vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5 nf=4 ad=2.0 as=2.0 pd=5.5 ps=5.5   $ 59 fF inverted; step near vtune 0.75 V, smaller so the middle is not steeper than the ends
XVn2 vtune gn2 vtune vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5 nf=4 ad=2.0 as=2.0 pd=5.5 ps=5.5   $ 59 fF inverted; step near vtune 0.75 V, smaller so the middle is not steeper than the ends
XVp3 vtune gp3 vtune vss sky130_fd_pr__nfet_03v3_nvt W=56 L=0.5 nf=12 ad=8.1 as=8.1 pd=19.4 ps=19.4   $ native 3.3 V, about 95 fF inverted, 36 fF depleted; step near vtune 1.2 V; 8 % wider than 52 um for the slope at vtune 1.3 V
XVn3 vtune gn3 vtune vss sky130_fd_pr__nfet_03v3_nvt W=56 L=0.5 nf=12 ad=8.1 as=8.1 pd=19.4 ps=19.4   $ matches XVp3
XCvp1 tankp gp1 sky130_fd_pr__cap_mim_m3_1 w=13 l=13   $ 345 fF coupling, 4.9x the varactor: a = 0.83, for the slope at vtune 0.5 V at ff 125 C (250 fF, a = 0.78, before)
XCvn1 tankn gn1 sky130_fd_pr__cap_mim_m3_1 w=13 l=13   $ matches XCvp1
XCvp2 tankp gp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 250 fF: a = 0.81
XCvn2 tankn gn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 250 fF: a = 0.81
XCvp3 tankp gp3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5   $ 272 fF: a = 0.74
XCvn3 tankn gn3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5   $ 272 fF: a = 0.74
XRvp1 gp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm gate bias, no DC current: the tank's common mode at 20 MHz reaches the gate through Cc + Cvar (20 kOhm) only 0.2 x; 4 % of the tank's loss
XRvn1 gn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm gate bias, no DC current: the tank's common mode at 20 MHz reaches the gate through Cc + Cvar (20 kOhm) only 0.2 x; 4 % of the tank's loss
XRvp2 gp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm gate bias, no DC current: the tank's common mode at 20 MHz reaches the gate through Cc + Cvar (20 kOhm) only 0.2 x; 4 % of the tank's loss
XRvn2 gn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm gate bias, no DC current: the tank's common mode at 20 MHz reaches the gate through Cc + Cvar (20 kOhm) only 0.2 x; 4 % of the tank's loss
XRvp3 gp3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm gate bias, no DC current: the tank's common mode at 20 MHz reaches the gate through Cc + Cvar (20 kOhm) only 0.2 x; 4 % of the tank's loss
XRvn3 gn3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ 5 kOhm gate bias, no DC current: the tank's common mode at 20 MHz reaches the gate through Cc + Cvar (20 kOhm) only 0.2 x; 4 % of the tank's loss
* Bias ladder from vdd, 10 uA: taps t2 = 0.72, t3 = 0.63, tp = 0.56 (the off plates' vpl, about 1.0 V)
* and t1 = 0.44 x vdd (0.47 before the slope at vtune 0.5 V was set; above). Each tap reaches its node through a 100 kOhm res_high_po onto 2 pF of MIM:
* pole 0.8 MHz at typical (0.6 MHz at slow), below the loop's 2 to 4 MHz bandwidth, so a supply
* tone at 20 MHz reaches the varactor gates and plates 25x attenuated. No DC current flows in the
* filter or gate resistors (gates and the bbar inverters draw none). Start: vb3 within 5 % 1.92 us
* after a 10 ns supply ramp at slow_cold (99 % at 3.17 us), within the logic's bias wait.
XRl2 vdd t2 vss sky130_fd_pr__res_high_po w=0.35 l=53.6   $ 0.28 of the ladder's 180 kOhm
XRl3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=17.2   $ 0.09
XRlp t3 tp vss sky130_fd_pr__res_high_po w=0.35 l=13.4   $ 0.07
XRl1 tp t1 vss sky130_fd_pr__res_high_po w=0.35 l=23.0   $ 0.12
XRl0 t1 vss vss sky130_fd_pr__res_high_po w=0.35 l=84.2   $ 0.44: with XRl1, the 0.56 of tp as before; 10 uA in all
XRf3 t3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 100 kOhm filter: with XCf3 a 0.8 MHz pole
XRf2 t2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ as XRf3
XRfp tp vpl vss sky130_fd_pr__res_high_po w=0.35 l=100   $ as XRf3
XRf1 t1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ as XRf3
XCf3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4   $ 2 pF filter (961 um2 in four units: the kit's MIM is at most 30 um a side)
XCf2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4   $ 2 pF filter (961 um2 in four units: the kit's MIM is at most 30 um a side)
XCfp vpl vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4   $ 2 pF filter (961 um2 in four units: the kit's MIM is at most 30 um a side); also holds vpl against the plates' ripple
XCf1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4   $ 2 pF filter (961 um2 in four units: the kit's MIM is at most 30 um a side)

* ---- fixed tank capacitance: with the devices, the bank's off state and the loads it sets code 0 ----
XCf tankp tankn sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97   $ 205 fF differential: the drawing's wiring adds about 200 fF on tankp and on tankn (25 fF between them), so the fixed MIM gives back what 12.63 um (327 fF) held on the schematic's 15 fF estimate; on the extraction it balances fast's low end against slow's high end (4.27 % and 4.25 %, the oscillator configuration's run of 02ea73b, 23 Dec 2026; 10.0 um before the switches took 6.8 um fingers, whose rows added about 3 fF a side) and puts 4.8 GHz at vtune 0.83 V at typical (band 12). Trim law: w = l shrinks about 0.10 um for each 10 fF a side added on tankp and tankn, (w + 0.15)^2 = 163.2 - Cadd/4 (Cadd in fF a side above 15)

* ---- 5-bit binary bank: a MIM each side, a differential NMOS switch, plates biased by bbar ----
* Bit k on (b = 1): bbar = 0 holds both plates at vss through the resistors and the switch joins
* the two MIMs across the tank. Off: bbar = vpl (0.56 vdd, about 1.0 V), so the plates swing
* about 1.0 V with most of the tank's swing: in the oscillator bench (code 0, the largest swing)
* they stay above 0.42 V, so the junctions stay reverse biased, and the off switch sees at most
* 1.65 V gate to plate and 1.21 V plate to plate at fast (plates at vdd gave 2.5 V). An on switch
* has vdd on its gate and its plates dip about 40 mV below vss: 1.929 V at fast, the largest of any
* 1.8 V device in the oscillator bench (vtune 0 to vdd, every band).
* Switch Ron 730 Ohm um (lvt, Vgs = vdd): each bit's Q = 2/(w C Ron) = 26 at 4.8 GHz (W in
* proportion to the bit's C, as the range's margin needs a larger bank: below). Fingers 6.8 um
* (3.4 before): the gate is DC, and half the fingers halve the switches' devices in the extraction.
* Each column's strap (metal1 0.29 um and metal2 0.32 um, 0.205 Ohm/um) adds (4 nf - 2) R / (3 nf^2)
* in series, R the column's 1.39 Ohm: 1.0 to 1.7 % of Ron (0.3 to 0.4 % at 3.4 um). The model's Ron
* of a 6.8 um finger is -3.6 to +2.9 % of a 3.4 um one's over the five corners (+2.9 % at ff 125 C),
* so the MSB's Q moves +2.4 to -4.0 % (25 at ff 125 C).
* The bank is the range: at fast (MIMs 11 % low) the lowest band must reach 4.50 GHz and at slow
* (MIMs 11 % high, ss at 125 C) the highest 5.11 GHz for 3.8 % at each end, room for the drawing's
* trim. The bank of 559 fF a side (LSB 17.8 fF) left 1.3 % at fast's low end with 4.2 % at slow's
* high end, since the fixed MIM cannot serve both; 744 fF a side (LSB 23.9 fF, x1.33) against a
* fixed MIM 16 fF smaller gives 5.19 % at fast and 4.69 % at slow on the schematic (the oscillator configuration's
* bench, 23 Dec 2026). Code 0 to 31 spans 5.24 to 4.28 GHz at typical on the extraction; the LSB steps about
* 34 MHz against bands about 93 MHz wide (vtune 0.5 to 1.3 V, band 12, typical), and at most 0.45
* of a band at any corner (the oscillator bench).
XCp0 tankp xp0 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31   $ LSB, 23.9 fF a side (20.2 to 28.2 over the MIM corners)
XCn0 tankn xn0 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31   $ matches XCp0
XS0 xp0 b0 xn0 vss sky130_fd_pr__nfet_01v8_lvt W=6.8 L=0.15 nf=1 ad=1.97 as=1.97 pd=14.2 ps=14.2   $ Ron 107 Ohm: Q 26; one finger, its two columns whole (ad, pd); pd and ps of the others as before (the fingers' ends)
XRp0 xp0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ 20 kOhm plate bias: loads the tank less than 1 %
XRn0 xn0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ 20 kOhm plate bias
XIp0 bb0 b0 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter from vpl: drives only the bias resistors; lvt, its well at vpl, so 1.0 V of drive turns it on
XIn0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp1 tankp xp1 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75   $ 48.0 fF a side, 2 LSB
XCn1 tankn xn1 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75   $ matches XCp1
XS1 xp1 b1 xn1 vss sky130_fd_pr__nfet_01v8_lvt W=13.6 L=0.15 nf=2 ad=1.97 as=1.97 pd=3.2 ps=3.2   $ Ron 54 Ohm: Q 26
XRp1 xp1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn1 xn1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp1 bb1 b1 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp2 tankp xp2 sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78   $ 96.0 fF a side, 4 LSB
XCn2 tankn xn2 sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78   $ matches XCp2
XS2 xp2 b2 xn2 vss sky130_fd_pr__nfet_01v8_lvt W=27.2 L=0.15 nf=4 ad=3.94 as=3.94 pd=4.4 ps=4.4   $ Ron 27 Ohm: Q 26
XRp2 xp2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn2 xn2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp2 bb2 b2 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp3 tankp xp3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65   $ 192 fF a side, 8 LSB
XCn3 tankn xn3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65   $ matches XCp3
XS3 xp3 b3 xn3 vss sky130_fd_pr__nfet_01v8_lvt W=54.4 L=0.15 nf=8 ad=7.89 as=7.89 pd=6.8 ps=6.8   $ Ron 13 Ohm: Q 26
XRp3 xp3 bb3 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn3 xn3 bb3 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp3 bb3 b3 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp4 tankp xp4 sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71   $ MSB, 384 fF a side, 16 LSB
XCn4 tankn xn4 sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71   $ matches XCp4
XS4 xp4 b4 xn4 vss sky130_fd_pr__nfet_01v8_lvt W=108.8 L=0.15 nf=16 ad=15.78 as=15.78 pd=11.6 ps=11.6   $ Ron 6.7 Ohm: Q 26
XRp4 xp4 bb4 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn4 xn4 bb4 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp4 bb4 b4 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter

.ends
