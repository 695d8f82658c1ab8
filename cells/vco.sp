* vco: the synthesizer's 4.8 GHz LC oscillator core (the coil is top/coil.sp, centre tap to vdd).
* Cross-coupled NMOS pair over an NMOS tail mirror (x40 of ib_vco: 4 mA, 7.2 mW) whose gate is
* filtered by an RC after the diode (the bias cell's and the diode's noise cut above 0.3 MHz); three pairs of
* AC-coupled inversion-mode MOS varactors on staggered gate bias, their channels on vtune, so the
* frequency rises with vtune; a 5-bit binary MIM bank with differential NMOS switches (b = 1
* switches its capacitance in; code 0 is the highest band); a fixed MIM across the tank.
* Tank: L = 1.5 nH differential; 1.20 to 1.78 pF a side for 5.30 to 4.36 GHz at typical.
* Ports: vdd vss; vtune (0.5 to 1.3 V, from the filter); ib_vco (100 uA sourced in by bias);
*        b0..b4 (band code, CMOS levels, b0 the LSB); tankp tankn (the tank, DC level vdd)
.subckt vco vdd vss vtune ib_vco b0 b1 b2 b3 b4 tankp tankn

* ---- negative resistance: cross-coupled pair and tail mirror ----
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=8.7 pd=20 ps=20   $ gm 21 mS at 2 mA: gm/2 x Rp = 3.6 in the lowest band (Rp 340 Ohm diff); lvt keeps the tail node near 1 V
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=8.7 pd=20 ps=20   $ matches XM1
XMd ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ mirror diode, Vov 0.45 V at 100 uA; L = 1 um against flicker noise in the tail
XMt tail gt vss vss sky130_fd_pr__nfet_01v8 W=160 L=1 nf=40 ad=23 as=23 pd=60 ps=60   $ tail, x40 of XMd: 4.1 mA; Vdsat 0.36 V, and its Vds (0.98 V) near the diode's (1.04 V) holds the ratio; gate on the filtered node gt
* Tail gate filter. Unfiltered, the bias cell's noise on ib_vco (its core A devices, 62 pA/rtHz at
* 1 MHz) and the diode's own reach the tail x40, and through the oscillator's pushing (-1.1 MHz/uA)
* they set L(1 MHz) near -86.5 dBc/Hz, 1/f^3 up to about 3 MHz, inside the loop's 2 to 4 MHz region.
* R from the diode to the tail's gate and a MIM on the gate: no DC current flows in R but the
* tail's gate leakage (2.7 mV across R at slow, 125 C: tail -0.8 %), so the mirror ratio holds.
* Pole: R x (MIM + XMt's gate, about 1.5 pF) = 0.55 us, 290 kHz at typical (the transfer from
* ib_vco to the tail falls 3.6x at 1 MHz, 10x at 3 MHz), about x1.32 at slow (the architecture's
* res_high_po and MIM corners). The pole is as low as the start allows: the swing follows the tail
* current (V = (2/pi) I Rp), and the tail comes within 10 % of its current 1.9 us (typical) and
* 2.2 us (slow) after pd release, the bias cell's own start included: under the 2.5 us of the
* bias cell's other outputs at slow, and the logic's bias wait (240 cycles, 3.12 us at most).
* R's own noise, 4kTR = 40 nV/rtHz on the gate, is 18 pA/rtHz referred to ib_vco (the diode's
* 1/gm, 2.3 kOhm): below the bias cell's, and filtered by the same pole above 290 kHz.
XRt ib_vco gt vss sky130_fd_pr__res_high_po w=0.35 l=70   $ 99 kOhm: with 4 pF of MIM a 0.55 us pole; larger R would raise its noise and the gate-leakage drop
XCt gt vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7   $ 4.0 pF (2000 um2): with XMt's gate the pole's C; larger would slow the start past the bias wait

* ---- varactors: gates AC-coupled from the tank, channel (S/D) on vtune, body vss ----
* Each group's C falls from Cox*W*L (inverted) to about a quarter as vtune rises past its gate
* bias less Vth (about 0.45 V, lvt). Gate bias 0.50, 0.75 and 1.0 x vdd (0.9, 1.35, 1.8 V) puts
* the three steps near vtune 0.45, 0.9 and 1.35 V; smeared by the tank's swing they add to a
* slope within +-8 % over vtune 0.5 to 1.3 V (the two outer groups a little larger to lift
* the ends). Kvco about 125 MHz/V at 4.8 GHz (90 to 150 wanted).
XVp1 vtune gp1 vtune vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.5 nf=4 ad=2.5 as=2.5 pd=6 ps=6   $ V1
XVn1 vtune gn1 vtune vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.5 nf=4 ad=2.5 as=2.5 pd=6 ps=6   $ V1
XVp2 vtune gp2 vtune vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5 nf=4 ad=2.0 as=2.0 pd=5.5 ps=5.5   $ V2
XVn2 vtune gn2 vtune vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5 nf=4 ad=2.0 as=2.0 pd=5.5 ps=5.5   $ V2
XVp3 vtune gp3 vtune vss sky130_fd_pr__nfet_03v3_nvt W=52 L=0.5 nf=12 ad=7.5 as=7.5 pd=18 ps=18   $ V3
XVn3 vtune gn3 vtune vss sky130_fd_pr__nfet_03v3_nvt W=52 L=0.5 nf=12 ad=7.5 as=7.5 pd=18 ps=18   $ V3
XCvp1 tankp gp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ C1
XCvn1 tankn gn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ C1
XCvp2 tankp gp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ C2
XCvn2 tankn gn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ C2
XCvp3 tankp gp3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5   $ C3
XCvn3 tankn gn3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5   $ C3
XRvp1 gp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ RG
XRvn1 gn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ RG
XRvp2 gp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ RG
XRvn2 gn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ RG
XRvp3 gp3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ RG
XRvn3 gn3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=5   $ RG
* ladder 5 uA
XRl2 vdd t2 vss sky130_fd_pr__res_high_po w=0.35 l=53.6   $ L
XRl3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=17.2   $ L
XRlp t3 tp vss sky130_fd_pr__res_high_po w=0.35 l=13.4   $ L
XRl1 tp t1 vss sky130_fd_pr__res_high_po w=0.35 l=17.2   $ L
XRl0 t1 vss vss sky130_fd_pr__res_high_po w=0.35 l=90   $ L
XRf3 t3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ F
XRf2 t2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ F
XRfp tp vpl vss sky130_fd_pr__res_high_po w=0.35 l=100   $ F
XRf1 t1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ F
XCf3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ F
XCf2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ F
XCfp vpl vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ F
XCf1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ F

* ---- fixed tank capacitance: with the devices, the bank's off state and the loads it sets code 0 ----
XCf tankp tankn sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0   $ 360 fF differential: code 0 reaches 5.28 GHz at vtune 1.3 V (typical)

* ---- 5-bit binary bank: a MIM each side, a differential NMOS switch, plates biased by bbar ----
* Bit k on (b = 1): bbar = 0 holds both plates at vss through the resistors and the switch joins
* the two MIMs across the tank. Off: bbar = vpl (0.56 vdd, about 1.0 V), so the plates swing
* about 1.0 V with most of the tank's swing: in the oscillator bench (code 0, the largest swing)
* they stay above 0.42 V, so the junctions stay reverse biased, and the off switch sees at most
* 1.65 V gate to plate and 1.21 V plate to plate at fast (plates at vdd gave 2.5 V). An on switch
* has vdd on its gate and its plates dip 45 mV below vss: 1.94 V at fast, the oscillator's largest.
* Switch Ron 730 Ohm um (lvt, Vgs = vdd): each bit's Q = 2/(w C Ron) = 25 at 4.8 GHz.
* The bank's 515 fF a side spans 4.36 to 5.30 GHz with the varactors; the LSB (18 fF) steps about
* 28 MHz against bands about 95 MHz wide.
XCp0 tankp xp0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=2.67   $ LSB, 18.2 fF a side
XCn0 tankn xn0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=2.67   $ matches XCp0
XS0 xp0 b0 xn0 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.7 as=0.7 pd=3.2 ps=3.2   $ Ron 146 Ohm: Q 25
XRp0 xp0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ 20 kOhm plate bias: loads the tank less than 1 %
XRn0 xn0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ 20 kOhm plate bias
XIp0 bb0 b0 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter from vpl: drives only the bias resistors; lvt, its well at vpl, so 1.0 V of drive turns it on
XIn0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp1 tankp xp1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=3.87   $ 36.4 fF a side, 2 LSB
XCn1 tankn xn1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=3.87   $ matches XCp1
XS1 xp1 b1 xn1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=4 ad=1.4 as=1.4 pd=4.4 ps=4.4   $ Ron 73 Ohm: Q 25
XRp1 xp1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn1 xn1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp1 bb1 b1 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp2 tankp xp2 sky130_fd_pr__cap_mim_m3_1 w=6.0 l=5.7   $ 72.8 fF a side, 4 LSB
XCn2 tankn xn2 sky130_fd_pr__cap_mim_m3_1 w=6.0 l=5.7   $ matches XCp2
XS2 xp2 b2 xn2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=8 ad=2.9 as=2.9 pd=6.8 ps=6.8   $ Ron 36 Ohm: Q 25
XRp2 xp2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn2 xn2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp2 bb2 b2 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp3 tankp xp3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.19   $ 146 fF a side, 8 LSB
XCn3 tankn xn3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.19   $ matches XCp3
XS3 xp3 b3 xn3 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=16 ad=5.8 as=5.8 pd=11.6 ps=11.6   $ Ron 18 Ohm: Q 25
XRp3 xp3 bb3 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn3 xn3 bb3 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp3 bb3 b3 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter
XCp4 tankp xp4 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=11.66   $ MSB, 291 fF a side, 16 LSB
XCn4 tankn xn4 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=11.66   $ matches XCp4
XS4 xp4 b4 xn4 vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=32 ad=11.6 as=11.6 pd=21.2 ps=21.2   $ Ron 9 Ohm: Q 25
XRp4 xp4 bb4 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XRn4 xn4 bb4 vss sky130_fd_pr__res_high_po w=0.35 l=21   $ plate bias
XIp4 bb4 b4 vpl vpl sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ bbar inverter
XIn4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ bbar inverter

* ---- wire loads ----
Cwp tankp vss 15f   $ wire load
Cwn tankn vss 15f   $ wire load
Cwt tail vss 10f    $ wire load
Cwv vtune vss 10f   $ wire load
.ends
