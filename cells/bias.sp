* bias: the synthesizer's bias generator.
* Job: from vdd alone, make every block's bias current and reference voltage, and start by itself.
*  - core A, a beta-multiplier (constant gm, 10 uA a branch), feeds the currents whose job is a
*    gm: ib_cmp 10 uA and the 200 uA of the vb_div replica (it tracks the CML clock device); it
*    also biases the two OTAs below.
*  - core P, a bandgap cell (Kuijk): an OTA holds a = b, where a is one PNP and b is R0 over 24
*    PNPs, both fed through equal resistors Ra from vbg; so I = VT ln 24 / R0 (PTAT) and
*    vbg = Vbe + I Ra is flat in temperature (PTAT plus CTAT): vref, about 1.226 V.
*  - a second OTA forces vref onto a tap of a res_high_po string; the string current is then
*    vref / R(res_high_po), so ib_cp (5/8 of it) times R1 (also a res_high_po) is flat over
*    corners and temperature. The string's other taps give vth_hi, vmid and vth_lo as ratios of
*    vref; the loop holds the vref tap, so vmid's source resistance is only about 3 kOhm.
*  - ib_vco and ib_buf (92 uA at typical) set the oscillator's swing and the buffer's current,
*    which must not follow core A's 1/(mu R^2) (61 to 177 uA from ss -40 C to ff 125 C: the third
*    review, T1). Each is 8 units of vref / R (about 84 % of it) from a replica of the string's
*    lower part held at vref by its own OTA3, plus 2 small units of core P's PTAT branch current
*    (VT ln 24 / R0, about 16 %). res_high_po rises with temperature (tc1 0.51e-3): vref / R alone
*    fell 9 % from -40 to 125 C on top of the resistor's +-14 % corner spread; the PTAT share
*    cancels the temperature part, leaving the corner: ib_vco 88.2 / 75.7 / 102.9 / 100.5 / 77.7 uA
*    at tt / slow / fast / fast_hot / slow_cold, +-15.2 % about 89.3 uA, operating points into the
*    receivers' diodes. The replica keeps them off the string that holds vmid: the hold switch
*    may engage on a railed vctrl and pull vmid (the architecture, Budgets, "Hold engaging"), and
*    OTA2 then moves the string's PMOS gate pf; ib_cp still follows pf (the pump is off in hold).
* Ports: vdd, vss supply; pd power-down (1 = every current off); ib_vco, ib_buf, ib_cmp, ib_cp
*  currents sourced INTO the receiving block's diode-connected NMOS; vb_div gate bias of the CML
*  clock pairs; vmid 0.9 V (hold level of vctrl); vth_lo 0.45 V and vth_hi 1.35 V (window
*  comparator thresholds).
.subckt bias vdd vss pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi

* ---- power-down inverter ----
XMpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ logic inverter, speed irrelevant
XMni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1 $ logic inverter

* ---- core A: beta-multiplier, I = 2 / (un Cox (W/L)1 RA^2) (1 - 1/sqrt 4)^2 = 10 uA ----
XPA1 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 mult=1 m=1 $ diode; Vov ~0.2 V at 10 uA; L=1 keeps the gate load small for a fast start
XPA2 na pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 mult=1 m=1 $ mirror 1:1 into the 1x NMOS diode
XNA1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1 $ 1x, diode; Vov ~0.27 V, strong inversion so the beta law holds
XNA2 pa na ra vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 $ 4x: (1 - 1/sqrt 4)^2 = 1/4
XRA ra vss vss sky130_fd_pr__res_high_po w=1 l=38.1 mult=1 m=1 $ ~12.5 kOhm sets 10 uA
* start-up A: a copy of the core current holds sa high; with no current the long NMOS pulls sa low
* and XSAi pours current into na, which turns XNA2 on and pulls pa down.
XSAc sa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 mult=1 m=1 $ 10 uA copy: beats the 3 to 4 uA pull-down
XSAn sa pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 mult=1 m=1 $ weak pull-down, 3 to 4 uA, off in power-down
XSAi na sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 mult=1 m=1 $ injector, ~50 uA while sa is low; regular Vt so it is off at sa ~ vdd
XSAd sa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: sa high, no injection
XPDa1 pa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: PMOS gates to vdd
XPDa2 na pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: NMOS gates to vss

* ---- outputs of core A (unit: one 10 uA PMOS, same W/L as XPA1) ----
XOC ib_cmp pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 mult=1 m=1 $ 10 uA to the comparators
XOD vb_div pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 mult=20 m=20 $ 200 uA into the vb_div replica
XND vb_div vb_div vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 mult=1 m=1 $ replica of the CML clock device, 50 uA/um
XCD vb_div vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1 $ ~1.9 pF: decouples vb_div against the clock feed-through

* ---- core P: bandgap cell (Kuijk). XPT drives vbg; two equal resistors Ra from vbg to a (one
*      PNP) and to b (R0 over 24 PNPs); OTA1 holds a = b, so both branches carry the same
*      current I = VT ln 24 / R0 and vbg = Vbe + I Ra. No mirror sets the branch ratio: only Ra1/Ra2,
*      whose mismatch enters as VT x error; OTA1's offset enters x (1 + Ra/R0) ~ 7. ----
XPT vbg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 mult=2 m=2 $ 10 uA into the two branches; Vov ~0.25 V; L=2 keeps pg's pole high
XRA1 vbg a vss sky130_fd_pr__res_high_po w=1 l=305 mult=1 m=1 $ Ra ~100 kOhm: I Ra (PTAT) cancels dVbe/dT
XRA2 vbg b vss sky130_fd_pr__res_high_po w=1 l=305 mult=1 m=1 $ Ra, matched to XRA1; sets the 1:1 branch ratio
XR0 b qb vss sky130_fd_pr__res_high_po w=1 l=49.2 mult=1 m=1 $ R0 ~16.4 kOhm: VT ln 24 / 5 uA
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=1 $ 1x vertical PNP; the 3.4 um device keeps high injection and Re out at 5 uA
XQ2 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=24 m=24 $ 24x: Delta-Vbe = VT ln 24 = 82 mV; 24 not 8 cuts Ra/R0, the gain on OTA1's offset, from 9 to 6
* OTA1: PMOS pair (a, b sit at Vbe, 0.55 to 0.85 V); diode on the a side, so x rises when a
* rises (too little current), XM6 then pulls pg down and XPT gives more.
XT1 t1 pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 mult=1 m=1 $ tail 5 uA from core A (half a unit): lower gm puts the loop's crossing at 1.3 to 2.4 MHz, 59 to 67 deg margin
XI1 o1 a t1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 mult=1 m=1 $ input pair, lvt: headroom over a, b; 200 um2 since the offset is multiplied ~7 in vbg
XI2 x b t1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 mult=1 m=1 $ matched pair
XL1 o1 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 mult=1 m=1 $ load diode; W/L 1/2, Vov ~0.2 V: lower gm than the pair, so its mismatch adds little, and x stays below 0.9 V at 125 C
XL2 x o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 mult=1 m=1 $ load mirror; x = o1 at balance
XM6 pg x vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 mult=2 m=2 $ second stage: two of XL1, so 5 uA (twice XL1's 2.5 uA) at x = o1: no systematic offset
XPD pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 mult=1 m=1 $ diode: XPT mirrors XM6's current x2
XC1 x vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1 $ ~2 pF: dominant pole of the core loop at x
* start-up P: a copy of the core current holds sp high; with no current sp falls, spb rises and
* XSPx ties x to o1, the OTA's balanced level, so XM6 starts the core near its operating point
* (x would otherwise slew up from 0 V at 2.5 uA / 2 pF).
XSPc sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 mult=2 m=2 $ 10 uA copy of XPT: beats the 0.5 uA pull-down 20 times
XSPn sp na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 mult=1 m=1 $ weak pull-down, gate at na (~0.85 V): ~0.5 uA, so a dip of the core current during its settling does not re-trigger the start switch; off in power-down
XSPd sp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: sp high, start switch open
XSIp spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=1 m=1 $ inverter sp -> spb
XSIn spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 mult=1 m=1 $ inverter sp -> spb
XSPx x spb o1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ start switch: x = o1 while the core is off
XPDp1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: pg to vdd
XPDp2 x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: second stage off

* ---- OTA2: forces the string tap vfb to vref = vbg; output pf drives the string's PMOS ----
XN21 pf vbg t2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 mult=1 m=1 $ input pair, lvt for tail headroom; 64 um2 for ~1.5 mV offset
XN22 p2 vfb t2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 mult=1 m=1 $ matched pair
XP21 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 mult=1 m=1 $ load diode on the vfb side: vfb up -> pf up; W/L 6 at 5 uA like XMF's 12 at 10 uA, so p2 ~ pf
XP22 pf p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 mult=1 m=1 $ load mirror
XN2T t2 na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1 $ tail 10 uA from core A
XCC pf vth_hi sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1 $ ~2 pF Miller: loop crossing 2 to 4 MHz, 58 to 69 deg margin
XPDo pf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: pf to vdd

* ---- string: 80 uA through res_high_po_1p41 (the filter's R1 device: 230.6 Ohm/um x (l + 0.25) + 221 Ohm);
*      taps 1.35 V, vref, 0.9 V, 0.45 V. vmid sees 5.6k+5.6k in parallel with 4.1k to the held tap: 3 kOhm ----
XMF vth_hi pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 mult=8 m=8 $ 80 uA; Vov ~0.17 V fits Vds 0.36 V at vdd 1.71; L=2 halves the Vds error against XOP
XS1 vth_hi vfb vss sky130_fd_pr__res_high_po_1p41 l=5.39 mult=1 m=1 $ 1.35 V - vref at 80 uA
XS2 vfb vmid vss sky130_fd_pr__res_high_po_1p41 l=16.59 mult=1 m=1 $ vref - 0.9 V at 80 uA
XS3 vmid vth_lo vss sky130_fd_pr__res_high_po_1p41 l=23.18 mult=1 m=1 $ 0.45 V at 80 uA, 5.6 kOhm
XS4 vth_lo vss vss sky130_fd_pr__res_high_po_1p41 l=23.18 mult=1 m=1 $ 0.45 V at 80 uA
* ---- ib_vco and ib_buf: a replica string of their own. The hold switch may engage on a railed
*      vctrl and pull vmid (0.1 to 1.6 V for a few ns, C1's share for a microsecond); OTA2 then
*      moves pf to keep vfb at vref, and every current mirrored from pf follows (the oscillator's
*      tail moved +-38 % at once and 3 % a microsecond later when they came from pf). OTA3 forces
*      the same vref onto a copy of the string's lower part (XS2 + XS3 + XS4, no tap brought out),
*      fed by a copy of XMF (pv): the same vref / R as the string, on a node that nothing outside
*      the cell touches. ----
* OTA3 takes vref through an RC (vbg2): when the hold pulls vmid, vfb falls 0.2 V in a few ns and
* OTA2's pair (its gate-source capacitances: t2 follows vfb, vbg follows t2) pulls vbg itself 55 mV
* for about 20 ns; straight into OTA3 that moved ib_vco 1.7 to 2.0 %. The RC sits on OTA3's input,
* not OTA2's: there it delayed the string's start (vmid and ib_cp, the bias-ready path) past the end
* of the start bench at slow_cold, as did 1.9 pF on vbg (charged by XPT's 10 uA).
XRI vbg vbg2 vss sky130_fd_pr__res_high_po w=1 l=608 mult=1 m=1 $ ~200 kOhm: with XCI about 100 ns, five times the kick, well inside the start (1.4 to 3 us)
XCI vbg2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1 $ ~0.5 pF: small, so the core's start does not charge it through XRI
XN31 pv vbg2 t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 mult=1 m=1 $ as XN21: ~1.5 mV offset
XN32 p3 vfv t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 mult=1 m=1 $ matched pair
XP31 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 mult=1 m=1 $ load diode on the vfv side, as XP21
XP32 pv p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 mult=1 m=1 $ load mirror
XN3T t3 na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1 $ tail 10 uA from core A, as XN2T
XCC3 pv vfv sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1 $ ~2 pF Miller, as XCC: the 16 output units' gates add to pv, which only lowers the crossing
XMV vfv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 mult=8 m=8 $ copy of XMF, 80 uA; its drain at vref (Vds 0.5 to 0.7 V) against XMF's 0.36 to 0.54 V
XV2 vfv vr1 vss sky130_fd_pr__res_high_po_1p41 l=16.59 mult=1 m=1 $ copy of XS2
XV3 vr1 vr2 vss sky130_fd_pr__res_high_po_1p41 l=23.18 mult=1 m=1 $ copy of XS3
XV4 vr2 vss vss sky130_fd_pr__res_high_po_1p41 l=23.18 mult=1 m=1 $ copy of XS4: vfv = vref at the string's own vref / R
XPDv pv pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ power-down: pv to vdd
XOV ib_vco pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=2 mult=8 m=8 $ 74 uA at typical, vref / R; W 23 against XMV's 24 for its larger Vds (about 0.8 V into the receiver's diode)
XOVp ib_vco pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.88 l=1 mult=2 m=2 $ 14 uA at typical, PTAT / R: cancels res_high_po's temperature rise
XOB ib_buf pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=2 mult=8 m=8 $ as XOV, to the buffer
XOBp ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.88 l=1 mult=2 m=2 $ as XOVp
XOP ib_cp pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=2 mult=5 m=5 $ ib_cp 50 uA, 5/8 of the string; W 23 not 24 takes out the +4% of its larger Vds (into the pump's 0.8 V diode)
* ---- wire loads: the outputs run to their blocks across the floor plan (~300 um at ~0.1 fF/um) ----
Cw1 ib_vco vss 30f $ wire load
Cw2 ib_buf vss 30f $ wire load
Cw3 ib_cp vss 30f $ wire load
Cw4 ib_cmp vss 30f $ wire load
Cw5 vb_div vss 30f $ wire load
Cw6 vmid vss 30f $ wire load
Cw7 vth_lo vss 20f $ wire load
Cw8 vth_hi vss 20f $ wire load
.ends bias
