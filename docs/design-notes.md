# Powlo design notes

How these notes are kept:
- The interfaces and moved budgets; one section a block (bias to phase_check); the divider chain,
  the drawn blocks, the loop on transistors, the logic, the model, the planted faults, the bench
  practice. Each gives its choices and reasons (a size's reason stands beside its device in the
  cell), each design failure (cause, fix), every attempt at a missed limit (what changed, its
  figure, kept or reverted), and what is open. Every figure names its run (bench, corner, commit or
  CI run, date; all 2026, UTC); "scratch": a deck under build/, uncommitted, on signoff's corner
  header unless said.
- The signed-off figures are README's (CI run of 9d8f4d9, SIGNOFF PASS, 22 Dec 2026). A figure here
  is the one a choice rests on, and may be older; a later run's replaces it. The fourth review's
  work (22 Dec) is from bench runs named by commit and hour, before the CI run of its merge.
- In git (`git log -p docs/design-notes.md`): the history of runs, superseded figures, each bench
  rewrite's equivalence runs. Minutes: docs/cost.md; review items, tests, results and runs:
  docs/review.md; the logic's own document: docs/logic.md.
- Corners: tt (1.8 V, 27 C); slow (ss, 1.71 V, 125 C, high R and C); fast (ff, 1.89 V, -40 C, low
  R and C); fast_hot (ff, 1.89 V, 125 C, low R and C); slow_cold (ss, 1.71 V, -40 C, high R and C).

## Interfaces and moved budgets

### Interfaces between blocks

Supply `vdd` (1.8 V typical, 1.71 V slow, 1.89 V fast) and `vss`; digital controls CMOS, 1 = vdd.

| net | from | to | what it carries |
|---|---|---|---|
| `pd` | port | bias | power-down, active high; tied to vss in every deck |
| `ib_vco`, `ib_buf` | bias | vco, buf50 | planned 100 uA each, sourced into the receiver's diode-connected NMOS (x40 into the tail, x70 into the follower); since the third review (T1) from the bandgap core, since the fourth off a replica of the string: ib_vco 88.2 / 75.7 / 102.9 uA at tt / slow / fast (bias) |
| `ib_cp`; `ib_cmp` | bias | cp; window_comp | 50 uA at tt, k vbg / R(res_high_po), so that Icp x R1 (R1 also res_high_po) holds over corners and temperature; 10 uA |
| `vb_div` | bias | cmldiv_a, cmldiv_b | Vgs of a diode-connected nfet_01v8_lvt W 4 L 0.15 at 200 uA (50 uA/um), decoupled in bias, fed to the clock gates through res_high_po |
| `vmid`; `vth_lo`, `vth_hi` | bias | hold_switch; window_comp | 0.9 V, source resistance at most 5 kOhm; 0.45 V and 1.35 V |
| `tankp`, `tankn` | vco, coil | buf50, cmldiv_a | the tank; DC level vdd through the coil's centre tap `ct`; at least 400 mV differential peak in every band |
| `b0`..`b4` | logic | vco | band code; code 0 the highest band, each 1 adds capacitance |
| `vctrl`, `vtune` | cp, hold_switch; lpf | lpf; vco, window_comp | the pump node; 0.5 to 1.3 V, frequency rising with vtune (Kvco > 0) |
| `up`, `upb`, `dn`, `dnb` | pfd | cp, phase_check | up = 1 while ref leads fb: the pump sources into vctrl; dn = 1 sinks |
| `hold` | logic | pfd, hold_switch | 1 = pump off and vctrl held at vmid; set asynchronously when the reference stops (the logic, V1) |
| `icp0`..`icp3` | logic | cp | Icp = 50 uA x (1 + code); design code 12 (650 uA, about 400 uA of it on the filter: cp); code 7 was the first design point; changes only while hold is high (the logic) |
| `clk_logic`, `fb_half`; `win_lo`, `win_hi` | tspcdiv, clkbuf; window_comp | logic | ref/2 and fb/2, each a tspcdiv's q through clkbuf (static); 1 while vtune is below vth_lo, above vth_hi |
| `pe_clr`, `pe_wide` | logic, phase_check | phase_check, logic | pe_wide set by an up or dn pulse wider than the check's width; pe_clr clears it (review L7, third review T5) |
| `out`; divider nets | buf50; cmldiv_a, cmldiv_b, cml2cmos, tspcdiv x3 | pad | into 50 Ohm, AC-coupled off chip; CML outputs, each stage AC-coupling its input, CMOS from cml2cmos on, fb = f/32 |

Loop design point at typical, 4.8 GHz (fc 2.8 MHz, zero at fc/5, poles at 5 fc and 20 fc; Kvco 120
MHz/V, Icp 400 uA): cells/lpf.sp's header, with the filter as built (lpf).

### Budgets moved (the architecture, "Budgets"), with the reason

- **Band width (72 MHz a band).** Its reason (a 0.5 % step plus 25 % overshoot from mid-band stays
  0.1 V inside the window) concerns the lock bands (4.68 to 4.92 GHz); Kvco rises with f cubed, so
  the lowest bands are narrower: minimum 72.9 / 63.2 / 82.2 / 75.6 / 65.2 MHz, lock bands at least
  85.0 / 85.9 / 83.2 / 78.3 / 88.4 (tt / slow / fast / fast_hot / slow_cold, vco, CI run 0f92676).
- **Oscillator and buffer current (11 mA).** 11.8 mA at tt with the first bias (vco bench, 20 Dec);
  with the bias of the third review (T1) 10.46 mA at tt, 12.40 at fast, 8.88 at slow (vco bench,
  CI run of 0f92676). The power row (40 mW) holds.
- **Kvco 90 to 150 MHz/V at every lock point.** The model's local slopes miss it at fast_hot
  (87.4 MHz/V, band 29, 1.3 V) and slow_cold (152.3, band 4, 0.5 V) in the CI run of bc827f7; the
  vco bench's 0.4 V chords read 92.0 to 139.0 (commit 3f41c2e, 22 Dec 01:58 to 02:08); the
  bandwidth and phase-margin rows, which the budget serves, hold there.
- **Bias start (1 us).** Bias ready 2.9 to 3.0 us after pd release at slow_cold (bias); the logic's
  bias wait is 288 cycles of clk_logic (3.74 us).
- **pfd + cp power (1.5 mW).** 1.52 mW at tt at code 7 (pfdcp bench, 20 Dec 09:21); 2.005 mW at
  the design code 12 (pfdcp bench at tt, CI run of 0f92676). Not moved by any document; open.
- **Logic power (1.0 mW).** 1.118 mW at tt unrouted (CI run of 9d8f4d9), 2.451 mW routed (the
  logic): missed; the loop bench with the routed estimate has not run.
- The divider chain uses 3.9 mW of its 10.5 mW (chain bench at tt, 20 Dec 09:07, schematics).

## bias

Cell cells/bias.sp: its header states each part's job and reason, its devices their sizes' reasons.
Its figures come from benches/blocks.py (`measure(run)`), which the loop bench runs first.

### Choices

- **Core A**, a beta-multiplier with a current-sense start-up, gives ib_cmp, the 200 uA of the
  vb_div replica and the OTAs' tails. Constant-gm, so it moves with temperature (62 to 181 uA over
  the -40..125 C x process grid, scratch, 20 Dec): the oscillator's current no longer comes from it
  (T1, below). **Core P**, a Kuijk bandgap (24 PNPs, lvt 200 um2 OTA pair): vbg = 1.229 V at tt;
  1.2245 to 1.2296 V over -40..125 C at tt, slow and fast (scratch, 20 Dec).
- **The string**: OTA2 forces vbg onto a tap of a res_high_po_1p41 string (the filter's R1 device,
  80 uA), so ib_cp (5/8 of it) = k vbg / R and Icp x R1 holds. **vmid and the thresholds are
  absolute**: a divider of vdd would move vmid 45 mV with the +-5 % supply and the window with it,
  while the tuning range and the band plan are absolute voltages. Over the corners the taps move
  +-3 mV (vmid 0.8968 to 0.9009 V, -40..125 C, three processes, scratch, 20 Dec). Cost: 80 uA (0.14
  mW), needed anyway for vmid's 5 kOhm.
- **The oscillator's current (third review, T1)**: ib_vco and ib_buf are each 8 units of vref /
  R(res_high_po) plus 2 small units of core P's PTAT current; res_high_po rises about 9 % from -40
  to 125 C, and the PTAT share cancels that, leaving the resistor's corner. Operating points (third
  review: scratch, each corner's header, 21 Dec 19:33 to 20:41; replica: local runs of
  blocks.measure on the corner headers, commit 7a5458b, 22 Dec 20:05 to 20:15):

| corner | core A, before (uA) | vref / R only | 8 + 2 units | second mirror ib_vco / ib_buf | replica ib_vco / ib_buf | ib_cp |
|---|---|---|---|---|---|---|
| tt | 99.6 | 98.2 | 91.9 | 88.6 / 89.2 | 88.2 / 88.7 | 49.9 |
| slow | 99.9 | 82.2 | 79.8 | 76.4 / 77.0 | 75.7 / 76.3 | 41.8 |
| fast | 104.8 | 116.9 | 106.6 | 103.8 / 104.4 | 102.9 / 103.5 | 59.4 |
| fast_hot | 176.5 | 107.2 | 105.7 | 103.0 / 103.8 | 100.5 / 101.3 | 54.5 |
| slow_cold | 61.4 | 89.8 | 80.4 | 76.5 / 76.9 | 77.7 / 78.1 | 45.7 |
| spread | | +-17.4 % | +-14.3 % | +-15.2 % / +-15.1 % | +-15.2 % (ib_vco) | |

  T1 asks +-15 %: missed by 0.2 %. The resistor's corner alone is +-14.3 % (sheet 325 +45 / -48
  Ohm); the second mirror added about 1 % between ss and ff.
- **ib_vco and ib_buf off a replica of the string (fourth review, hold engaging).** Off pf (the
  string's PMOS gate) they followed the hold: engaging on a railed vctrl empties C2 into vmid, OTA2
  moves pf, and every current off pf follows (ib_vco -38.0 / +39.4 %, -3.2 / +3.1 % at 1 us; hold
  deck at tt on 227e4a7). Now a replica of the string's lower part, on a gate nothing outside the
  cell touches, is held at vref by OTA3 through 200 kOhm and 0.5 pF (failure 14); the second mirror
  is gone. vmid stays the string's tap; ib_cp still follows pf, for a pump that is off in hold. On
  the replica (hold deck, benches/looptran.py hold_disturbance, from vctrl at vdd and 0 V; same
  local runs): ib_vco and ib_buf at most 0.28 % (fast), under 0.01 % at 1 us; vmid +588 to +733 /
  -751 to -784 mV; ib_cp -48 to -57 / +52 to +77 %, back within 1 % after 1.08 (fast) to 1.96 us
  (slow). Loop bench at tt (7a5458b, 20:21): hold_hi_ibvco_pct 0.199, hold_lo_ibvco_pct -0.141.
- **Power-down**: gates to their off rails, start-ups off: 0.2 to 82 nA (blocks.measure, 20 Dec).

### Figures

blocks.measure at tt / slow / fast (a scratch configuration running benches/blocks.py, 20 Dec, the
first bias cell; with the replica, 7a5458b, 22 Dec 20:05 to 20:15, the same within 0.01 uA and 0.1
mV, bias_ma 0.666 / 0.609 / 0.751, 0.927 fast_hot, 0.520 slow_cold):

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| ib_cmp_ua | 10.18 | 10.28 | 10.68 | 10 |
| ib_cp_ua | 49.93 | 41.84 | 59.35 | 50 at tt; k/R by design |
| vb_div_v | 0.808 | 0.850 | 0.772 | Vgs of the replica |
| vmid_v; vth_lo_v; vth_hi_v | 0.9006; 0.4503; 1.3510 | 0.8978; 0.4489; 1.3457 | 0.8974; 0.4487; 1.3471 | +-0.03 V |
| vmid_rout_kohm | 3.01 | 3.60 | 2.52 | <= 5 |
| bias_start_ns (ib_vco to 90 %) | 192 | 237 | 154 | 1 us budget |
| bias_ma; bias_pd_ua | 0.600; 0.002 | 0.581; 0.082 | 0.649; 0.0002 | |
| blocks_mw (bias, window_comp, hold_switch) | 1.134 | 1.046 | 1.288 | 1.4 at tt |

Icp x R1 at the design code 12 (pfdcp bench, CI run of 0f92676; the same to 5 digits on 50e04a4):
7.566 / 7.584 / 7.579 V at -40 / 27 / 125 C at tt, 7.572 / 7.605 / 7.608 at slow, 7.540 / 7.560 /
7.560 at fast: +-0.45 %. ib_cp itself runs 41.8 to 59.4 uA (k/R by intent; the pump takes it).
Other checks (scratch decks, 20 Dec, first bias cell): start-up from 0 V with supply ramps of 10 ns
to 10 us at tt, slow, fast, ss -40 C, ff 125 C, and from pd with the supply up: every case ends at
the operating point. Loop gain: core P 1.7 / 1.3 / 2.4 MHz with 63 / 67 / 59 deg (tt / slow /
fast); the string loop 2.8 / 2.0 / 3.9 MHz with 64 / 69 / 58 deg. Mismatch (MC_MM_SWITCH = 1, tt,
30 seeds; no row): vbg sigma 0.88 %, Icp x R1 1.16 %, vmid 8.0 mV, vth_hi 12.3 mV, vth_lo 4.3 mV.
Current noise at tt: ib_vco 277 / 114 / 59 / 16 pA/rtHz at 10 kHz / 100 kHz / 1 MHz / 10 MHz;
ib_cp 21 / 17 / 17 / 5; the oscillator filters its tail gate for this (vco).

### Start-up and bias ready

Final cell (scratch transients, 21 Dec 20:41), at slow_cold from a 10 ns supply ramp: ib_vco at 90
% at 0.88 us (0.34 to 0.64 us elsewhere; 7.6 % overshoot at fast_hot); with the oscillator, buffer
and dividers the tail current at 90 % at 2.01 us (1.22 us at fast_hot), vb3 within 5 % at 1.92 us.
From pd release with the supply up (the model bench's bias deck at slow_cold, by hand; bands: ib_cp
2 %, vmid 5 mV, the oscillator's current 10 %): ib_cp 2.91 us, vmid 2.99 us, the oscillator's
current 1.70 us. Core P starts about 1.1 us after pd release; the rest is the filter's C1 charging
through the hold switch and pulling vmid, the string that also sets ib_cp; the logic's wait is set
from these. With the replica (same runs as above), bias ready 2013 / 2529 / 1585 / 1396 / 2981 ns
(tt / slow / fast / fast_hot / slow_cold; 1994 / 2499 / 1570 / 1384 / 2977 before); the model
bench's own fit at tt (loop bench, 20:21) 2005 ns.

### Design failures and fixes

1. **Self-biased PTAT core starved** (standard-Vt PMOS, Vsg 1.1 V: the NMOS in triode, 0.8 uA
   for 5): lvt PMOS and NMOS. 2. **Small PNP** (W0p68L0p68 at 5 uA: +2 to 13 mV on Delta-Vbe, Re 219
   Ohm, IKF 33 uA): W3p40L3p40. 3. **Model bin fails at ss -40 C** (pfet_01v8 W 0.42 L 20: "Pclm is
   not positive"): L 8 and L 16 only. 4. **Core A stuck at 2 uA at ss -40 C**: lvt PMOS.
5. **Start-up 1.2 us** (a 1 uA injector charging 7 pF of mirror gates): a current-sense start-up
   (~50 uA injector) and L 1 mirrors in core A: 150 to 240 ns. 6. **Corner spread of the PTAT
   core** (its two NMOS at different Vds, 50 mV on vref): an OTA holds the two nodes.
7. **ib_cp mirror 7 % high** (its PMOS Vds ~1 V against 0.45 V in the string; a cascode off a tap
   was worse, +-1.7 %: lvt Vth moves 0.2 V with temperature): L 2, W 23 for 24: +-0.7 %. 8. **vref
   mismatch sigma 10.8 %** with an OTA-held two-PMOS core (1.6 % current mismatch times Ra/R0 = 9):
   the Kuijk core, a larger OTA pair, low-gm loads, 24 PNPs (Ra/R0 6): 0.88 %.
9. **Limit cycle at fast** (~0.5 us; the start-up sensed "off" while the core settled): sense
   threshold 0.5 uA, and the start-up ties the OTA's output to its balanced level.
10. **Core P phase margin 42 to 53 deg**: OTA1 tail 5 uA, L 2 PMOS at pg, M6 two load devices: 59
    to 67 deg. 11. **vmid source resistance 4.8 kOhm at slow** with a 60 uA string: 80 uA: 3.6 kOhm.
12. **ib_vco from the string with L 1 mirrors** (T1): the ratio to ib_cp moved from 2.14 (slow) to
    2.66 (fast). Fix: L 2 mirrors (+-17.4 %, still the heat on top of the corner), then the PTAT
    units: three a side gave +-15.4 % with the top at fast_hot (too much PTAT), two +-14.3 %.
13. **16 units of gate on pf** (the string loop's output): the model bench at slow_cold stopped
    with "bias pd: ib_cp not settled" (commit 35ff0ed, 21 Dec 20:32): pf slews 0.5 V at the OTA's
    10 uA, bias ready moved 2.99 to 3.15 us, past the 3.12 us wait then in force. Fix: the second
    mirror (one string unit on pf, 46 um2): 2.91 / 2.99 us. With L 2 NMOS in it +-16.1 %; L 4 and
    1.5 PTAT units: +-15.2 %; L 1.5 output mirrors on pf instead: +-16.6 %.
14. **The replica's reference kicked** (local runs at tt and slow_cold, 22 Dec): when vfb falls 0.2
    V in a few ns, OTA2's pair pulls vbg through its gate-source capacitance (-55 mV for about 20 ns
    at tt). (1) Replica alone: ib_vco 1.68 %, ib_buf 1.98 %. (2) 50 kOhm, 1.9 pF on OTA2's input:
    0.28 %, but slow_cold's start from pd release not settled in the start bench's 4.1 us (1.9 pF
    more on vbg, charged by 10 uA); 1 pF the same. (3) The same RC on OTA3's input: still not
    settled (vmid). (4) Kept: 200 kOhm, 0.5 pF on OTA3's input: 0.18 %, ready 2981 ns.
15. **The hold deck from vctrl = vdd at fast_hot** stopped ("ib_cp not back within 1 % by 4 us"):
    the off switch's PMOS leaks into vmid (+6.4 mV), so ib_cp before hold was 2 % off. Fix in the
    bench: judged against the run's settled end; the offset printed (hold_hi_vmid_pre_mv).

### Open

- ib_vco's spread +-15.2 % against T1's +-15 % (above). ib_cp follows the hold (it comes from the
  string, which must hold vmid): back within 1 % 1.08 to 1.96 us after hold engages, around the
  band step's 1 us hold. The cell's DC solution depends on the solver's path in some decks (the
  pump bench saw its OTA output at 1.06 V where the steady state is 1.15 V: cp, failure 7).

## window_comp

Cell cells/window_comp.sp (its header: two Allstot comparators, weak-inversion pairs, NMOS pair on
the high side, PMOS lvt on the low). Load on vtune 23 to 48 fF. The logic ignores the comparators
for 3 us after a release (the design review, R6: Icp x R1 throws the pump node far from vmid).
blocks.measure (20 Dec): win_lo falls / rises at 0.4616 / 0.4390 V (tt), 0.4612 / 0.4368 (slow),
0.4581 / 0.4393 (fast); win_hi rises / falls at 1.3600 / 1.3420, 1.3552 / 1.3362, 1.3550 / 1.3393 V:
about 20 mV of hysteresis. Kick-back onto vtune 0.350 / 0.277 / 0.393 mV (at most 1).
Design failure: **comparator stuck, or 100 mV of hysteresis.** With standard-Vt PMOS loads the
high side's pair had no Vds at a 1.35 V input; with strong-inversion inputs a 1.3x cross-coupled
load gave +-50 mV. Fix: lvt loads and weak-inversion pairs, so the trip is n VT ln 1.4: 18 to 25 mV.

## hold_switch

Cell cells/hold_switch.sp: lvt transmission gate, NMOS W 4 L 0.15, PMOS W 8 L 0.35. Both sides stay
in 0.4 to 1.4 V, so when off the NMOS gate is at least 0.4 V below its source and the PMOS gate at
least 0.3 V above: only junctions leak. blocks.measure (20 Dec): Ron at most 0.959 / 1.329 / 0.650
kOhm (tt / slow / fast; limit 2), leakage 0.0010 / 0.0175 / 0.0011 nA at the corner's temperature
(limit 1 nA at 125 C). Hold engaged on the real filter (scratch, 20 Dec, from 0.4 or 1.4 V): no
ringing; vctrl within 1 mV of vmid after about 2.5 us (tau ~0.4 us). Engaging from a window edge
pulls vmid (hold deck at tt, 20 Dec 15:52: +312 / -376 mV for a few ns, then C1 drains through R1,
tau ~0.38 us): what follows from it is in bias.

### Open

- With vctrl at vdd and hold off, the switch's PMOS (lvt, Vgs = 0) leaks into vmid: +6.4 mV at
  fast_hot (hold deck, local run, 7a5458b, 22 Dec), moving ib_cp and the thresholds: the rule above
  fails with a railed vctrl. Not changed.

## pfd

Cell cells/pfd.sp (its header gives the stages). Each flip-flop's output stage is cleared by rst
whatever the clock does (one cleared only at its first stage keeps up high when the reset comes
while ref is already low). The final inverters (24/12 um) drive about 120 fF of pump switch gates.
The up pulse at zero phase error (reset_ps) is 297.4 / 380.7 / 229.7 ps (tt / slow / fast; pfdcp
bench, CI run of 0f92676), above the 150 ps minimum.

Design failure: **unequal pump edges.** The first output stage drove the pump gates from an
inverter on one side and through a transmission gate on the other: at slow up rose in 179 ps and
upb fell in 68 ps. Fix: equal final inverters after the TG and the inverter (66 / 47 ps); then the
complement inverter's PMOS 8 to 12 um and the TG 4/8 to 3/6 um, skews under 10 ps (zero-charge
offsets at tt +7.7 / +4.6 / +7.8 ps at vctrl 0.5 / 0.9 / 1.3 V, pfdcp bench `--samples 0`, 20 Dec).

## cp

Cell cells/cp.sp (its header states the structure, device comments each size's reason).

### Choices

- **Sources and steering** (the cell's header): 50 uA units (NMOS 10/1, PMOS 32/1 um), switched
  on by moving each group's gates between the bias line and the off rail (NMOS pass gates; a PMOS
  pass gate would not pass vbp = 0.5 V); the sources never turn off, their current steered by lvt
  transmission gates (12/0.15, 48/0.15 um: 50 mV at 400 uA and 1.3 V at slow, where the headroom
  is set) to vctrl or to dump, which a rail-to-rail follower (100 uA tails) holds at vctrl so that
  the banks' drains (about 0.4 / 0.2 pF) share no charge with the filter.
- **Dummy switches** (failure 17): a half-size dummy beside every switch half, source and drain on
  the node the switch leaves (vctrl or dump), gate on the complement, so the channel charge that a
  switch moves into vctrl at its edges is taken back at the same edges and the offset in lock stays
  near the held one; each of up, upb, dn, dnb drives 18 um of NMOS and 72 um of PMOS gate.
- **Matching loop** (review L1's attempt 1): idle, dump - vctrl is Iup - Idn through the follower's
  1/gm; sampled only after a 3.0 ns blanking (tt), integrated on Ct = 3.9 pF by two symmetrical
  OTAs (pairs 8/2 and 16/2 um, mirrors at L 4 um), steering a trim of 11 to 19 uA (XTT 4/1, pair
  2/1) over a base 10 % under a unit: the up current moves within -10 % to +20 to +30 %, wide
  enough that the trim stays off its ends over vctrl 0.5 to 1.3 V at every corner with mismatch
  (failure 17). Unity gain near 0.15 MHz at code 12 (hand estimate, not simulated).
- **Design code 12** (650 uA; the logic's reset value, every bench's PUMP_CODE), so that about 360
  uA reach the filter (the design review, L2, allows the default to move): the switched drains
  take their part of a pulse's charge back to dump (the cell's header); about C2 / (C2 + Cs) stays,
  whatever the code. The share on the filter at 0.9 V: 0.551 / 0.560 / 0.522 / 0.549 / 0.646, the
  offset in lock there -5.81 / -15.95 / +0.86 / -4.97 / -13.90 ps (tt / slow / fast / fast_hot /
  slow_cold; pfdcp, 24 Dec 01:11, failure 17). At code 7 the model's loop gain had been 1.6 times
  the transistors' (scratch, pfd + cp into the real filter, 20 Dec 15:32 to 15:58: slope 427 uA
  held against 256 uA on the filter).
- The pump's own capacitance on vctrl, idle, with the hold switch: the model measures it at each
  corner (cp_cout_ff, 280 to 352 fF with the dummies, model bench 24 Dec 00:40; 223 to 275 fF
  before them) and adds it to C2.

### The detector-and-pump bench (pfdcp)

One plain deck, benches/pfdcp.sp, on the fixture benches/fixtures/detector_pump.sp (bias, pfd, cp
at code 12, hold switch, lpf, the oscillator on its coil, sources, sinks and ammeter), each
measurement's circuit chosen by joints (1 mOhm on, 1 TOhm off; parameters on_*) with alterparam and
reset; benches/pfdcp_post.py fits the filter's AC. The deck's header states every measurement, its
circuit and options. One netlist, since a second one sourced from `.control` carries neither the
corner's models nor its parameters, `.if` on a parameter breaks the kit's files, and every circuit
side by side would simulate four times the devices in each transient. Choices, each from a failure:
- The zero-charge search starts cleared by .ic (the first cycle is the steady one: within 0.3 ps of
  2 and 3 cycles); runs a, b (at least 5 ps away), c (secant), d to j only if c misses (failure
  13); a zero on a negative slope is an error naming the polarity; a run whose ib_cp moved fails.
  Repeatable to about 0.1 fC of some 190 fC a pulse: 0.1 to 0.25 ps. `icp_ua` on the sink, the up
  current by the charge slope (failure 6).
- **The row in lock** (failure 17): the search runs on the real filter with the varactors on
  vtune and vctrl free (the hold switch off on it, as in lock), from the .ic at each vctrl: run a at
  the held zero (0 in a sample), run b by a 300 uA slope, then as the held search; the net charge
  of the first cycle (the steady one within 3.3 ps). Its worst magnitude is the row; the zeros are
  printed signed (offset_lock_0p5_ps and so on). The held search stays in the nominal run
  (static_phase_error_held_ps, the pump's own offset), which a sample leaves out, so a sample costs
  about what it did (18 to 31 s beside seven other processes, slow_cold, 23 Dec 23:05; 27 to 76 s
  beside some fifteen, 24 Dec 00:41). At fast_hot and slow_cold, where only this row is judged,
  the nominal run stops after the searches and the share ("nominal run - searches only": 149 and
  164 s beside some fifteen processes), so the bench's two added corners cost mainly their 30
  samples each. The balanced state and the recovery's reference take the zeros in lock.
- `lpf_*_mhz`: two zeros and three poles, since the varactors' 5 kOhm gate resistors add a doublet
  near 100 MHz; one zero and two poles missed the fit's 5 % at tt and slow (CI run of 29d1a66). The
  band search takes the range's end when 4.8 GHz lies outside every band at 0.9 V (code 31 at
  fast: 4.817 GHz, same run).
- The bank at code 0 in the filter, recovery and balanced runs: with a code on, no operating point
  with the .ic was found at fast (ngspice fell back to a transient from vctrl 0.54 V). A1 on vtune
  at fast, code 0 against 31: 381.88 / 180.86 / 1327.46 against 381.96 / 180.63 / 1327.24 uV
  (scratch, 22 Dec 02:21).
- **The phase checks' loads (fourth review)**: one on up and dn with pe_clr low (as in lock), one on
  upb and dnb, cleared, output open, as on the top level, both on vdd so that Vpc still reads pfd +
  cp alone; the latch cleared by .ic (failure 15). Rows rerun (ee5c8b6, 22 Dec 20:16 to 20:47;
  figures in the review table, fourth review): spur and nominal static error moved at most 0.03 dB
  and 0.1 ps; slow's worst of 30 samples 29.57 ps (another draw than the CI run's 28.28): met.
  pfdcp_power_mw 2.0088 at tt (2.0054).

### Design failures and fixes

1. **pfet_01v8_lvt at L 0.15 um** has no model bin: the switches' PMOS are pfet_01v8. 2. **Switch
   drop** 100 to 190 mV at 400 uA with 8/24 um gates: lvt NMOS 12, PMOS 48 um.
3. **Dump follower out of range**: regular-Vt mirror loads (Vsg 1.2 V) took the NMOS pair out of
   saturation at 1.3 V, dump 67 to 96 mV low: +140 ps at 1.3 V (tt). Lvt mirror loads: +51 ps.
4. **Follower error from the idle mismatch** (channel-length modulation: Iup - Idn about +-4 % at
   the range's ends, through ~0.5 kOhm into 0.6 pF of drains, 40 to 70 ps): the matching loop (then
   a trim of the PMOS diode): tt +29 / +8 / +12 ps.
5. **The bias cell's operating point** in decks starting in hold (or moving vctrl with `alter`):
   ib_cp drifted 60 to 50 uA for over 100 ns, the first cycles' charge wrong by up to 30 fC. In the
   bench: start cleared by .ic with hold = 0; a run whose ib_cp moves more than 2 mV fails.
6. **One-sided DC current**: with only up on, the idle sink pulls dump to the rail and the trim to
   its limit (430 against 356 uA at slow): Icp read on the sink, the up current by the charge slope.
7. **Random offset of the sense pairs**: 4/1 and 8/1 um pairs with 1 um mirrors spread 12 ps rms
   (30 samples, tt): 8/2 and 16/2 um pairs, mirrors at L 4 um: 6 to 7 ps rms.
8. **Idle tank under trap** stopped the balanced run: gear there. **A sample balanced at offset
   0** put run b 0.1 fs away (the secant was noise): run b at least 5 ps away. 10. **Power** 1.69 mW
   at code 7 with 150 uA follower tails: 100 uA once the matching loop carried the mismatch. 11. **A
   +-10 % trim about 50 uA railed at vctrl 1.3 V** (+15.8 ps): span -5 % to +15 %.
12. **The balanced deck stopped at tt** ("timestep too small" at the third edge, node vb4#branch)
    once the oscillator's tail gate had its RC (CI run of fcbbfc0, 20 Dec): abstol 1e-13, chgtol
    1e-16; A1 moved under 0.1 %.
13. **The search could not bracket the inverted loop's -150 ps** (the planted fault): the net
    charge is not one line over that span (655 uA near 0, 440 uA near the zero; scratch, 22 Dec
    05:58). Fix (35e411a): runs d to j; the clean design's runs are unchanged to the digit (pfdcp
    at tt, 22 Dec 06:08, against the CI run of bc827f7).
14. **The recovery deck drifted off its reference** (8 to 10 fC a cycle with fb at the held zero):
    fb returns to the filter's own zero. PWL edges at 7 digits (0.14 to 0.37 ps at slow): pulses.
15. **The phase check's latch bistable in the fixture** (pe_clr low): slow sample 8 stopped
    ("Timestep too small ... vb4#branch") at vctrl 1.3 V (pfdcp at slow, 22 Dec 19:13); signoff
    voided the row, but the deck printed static_phase_error_ps = 61.2954 from the cut transients.
    Fix: .ic v(xpc.q) = 0, as the logic leaves it after a pe_clr pulse: that deck then ends cleanly.
    Not enough: in the CI start of 916dd8d (22:40) tt sample 2 stopped the same way (vb4's branch,
    1.11 ns), so the loads were reverted (the fixture of 9d8f4d9) and the review point is open.

### Open

- The pump's own vctrl trend (nominal +7.6 ps at 0.5 V against -7.4 ps at 1.3 V at tt, scratch,
  22 Dec 06:14) comes from the switches at the range's ends; an offset in each sense OTA could
  centre it, not tried. At slow, vctrl 1.3 V, the nominal offset went from -8.8 ps (first pump) to
  -22.2 ps with the sample-and-hold sense; sample-and-hold, blanking, trim authority ruled out.
- The locked offset follows the acquisition's history at slow (the loop, review L1); pfd + cp power
  over its budget line (Budgets moved).
- The share of a pulse's charge that stays on the filter falls toward vctrl 1.3 V (0.27 at
  slow_cold, 0.46 at tt, against 0.59 and 0.52 at 0.9 V: the slope over -60 to 0 ps on the filter
  over the held one, scratch on failure 17's attempt 1, 23 Dec 22:45), while the model takes cp.share at vmid for
  every lock point: its loop gain at lock points near 1.3 V is higher than the transistors'. Not
  measured in a loop; not part of this work.

### The detector-and-pump bench on the drawn oscillator (23 Dec)

#### Design failure 16: the pfdcp bench stopped at tt on the extraction

**Seen.** In the CI start of b41eb41 (23 Dec, run folder spec/pfdcp/tt) every transient of the
zero-charge search at vctrl 1.3 V stopped at t = 1.125e-14 s ("Timestep too small ... trouble
with node vb4#branch"). The search found no zero at that point, so static_phase_error and
reference_spur had no figure at tt. slow and fast ended. The schematic ran clean before the
oscillator was drawn.

**Reproduced** (scratch, 23 Dec 07:45 to 08:47). Run alone from the CI start's deck, probe a at
1.3 V stops the same way in 3 s. It does so only with signoff's `set ngbehavior=hsa`: without it
the same deck runs to its end. The stop happens at one point only. With tstep 1 ps it happened at
1 of 46 vctrl values from 0.50 to 1.40 V (0.02 V apart, toff 0, tt), and that one was 1.30 V.
Six changes each let the 1.30 V run through: abstol 1e-13, gmin 1e-15, 1 Ohm in place of Vb4, no
.ic on vtune and vz, vtune tied to vc, or the filter joined to vf. The last two then stopped at
other points, so they are not fixes: 1.21 V and 1.22 V with vtune tied (2 of 21 from 1.20 to
1.40 V), and 1.29 V with the filter on vf.

**Cause.** The stop comes from the Newton test on the current of bank bit 4's source, at the first
steps of the transient. On the extraction that current is the sum of many small currents:
- The gate currents of 32 one-finger switches. The schematic has one switch with nf = 32.
- The wiring's coupling from b4 to its neighbours: vtune by 0.35 fF, and others. b0 to b3 couple
  to vtune by 0.3 to 1.4 fF.
- vtune's slide. In the operating point the .ic holds vtune at 1.3 V and supplies the current that
  vtune draws: 0.107 nA, which is ngspice's gmin across the 80 junctions of the 40 one-finger
  varactors. With gmin 1e-13 it is 0.0093 nA, so gmin sets it. At t = 0 the .ic lets go, and vtune
  slides at about 500 V/s.

At t = 0+ the bit sources' currents therefore step from exactly 0 (the operating point, capacitors
open) to 1e-13 to 1e-12 A. Even with vtune tied they ring by about ±1e-13 A over the first steps
(runs at abstol 1e-13, which pass). The test asks that a current move by less than reltol |i| +
abstol between iterations, about 1e-14 A here. A node's round-off is multiplied by C / h, so at
the first step of 0.01 ps (ngspice takes tstep / 100, with tstep 1 ps) the noise in those currents
reaches that bound. A failed step is cut by 8, which makes C / h larger still, and the step falls
to 1.25e-22 s. Whether the first step passes depends on the digits, which is why only 1.30 V at tt
was hit. Failures 12 and 15 stopped on the same branch (vb4#branch) at later steps.

The same circuit with the schematic vco in place of the extraction (scratch, 08:46) ends the
1.30 V run with tstep 1 ps. Its vtune draws 0.016 nA (6 varactors, 12 junctions: the same gmin law) against 0.107 nA. Over the
first 11 steps of a 5 ps run at abstol 1e-13 (steps from 0.5 fs), b4's current is 7e-15 A rms,
against 2.4e-13 A on the extraction: below abstol there, and 24 times above it on the
extraction.

**Fix** (fcb0e54). The search's transients use tstep 10 ps, so the first step is 0.1 ps and C / h
is ten times smaller. No measure reads the print points, tmax still holds every step at 100 ps or
less, and reltol, abstol and chgtol are unchanged. The check: 0 stops in 138 scratch runs (46
vctrl values 0.50 to 1.40 V at each of tt, slow and fast, on each corner's deck from the CI start),
against the 1 in 46 at tt with 1 ps. The other parts of the deck keep their steps: they run at
abstol 1e-13 or looser.

Fixes not taken, and why:
- A retry after a stop. signoff voids a run whose log holds "Timestep too small" (any ngspice
  error voids a run), so a retry cannot save the run: the stop must not happen at all.
- abstol 1e-13 in the search. It is a looser tolerance.
- A DC path on vtune (tied to vc, or the filter on vf). It is what the real circuit has at DC, but
  it only moved the stop to other vctrl values (above).

**Also** (6617b68): a search run that stops before its end (7.17 ns) is now an error ("pfdcp error:
search run ... stopped at ... s before its end"). Before this, the deck went on with a cut
transient's numbers, and only signoff's voiding kept a wrong figure out. That was the last item of
"cp", "Open" ("the deck does not check that a search transient reached its end"), so that item can
be closed. Checked on a scratch copy with tstep 1 ps at tt: both runs at 1.3 V print the error.

#### Runs (signoff sim signoff/powlo.toml pfdcp --corner C, 23 Dec 2026)

Nominal decks at fcb0e54, `--samples 0`, tt, slow and fast side by side from 07:58 to 08:14. 6617b68
adds only the end-of-run check, and the runs with samples below are at 6617b68. The commit after
it changes one comment of the deck.

| figure | tt | slow | fast |
|---|---|---|---|
| static_phase_error_ps, nominal (CI start of b41eb41) | 7.656 (none) | 13.553 (13.5423) | 8.924 (8.92521) |
| spur_dbc (CI start of b41eb41) | -72.145 (none) | -72.348 (-72.3547) | -72.297 (-72.3093) |
| zero-charge offsets at 0.5 / 0.9 / 1.3 V, ps | 7.656 / -4.316 / -7.284 | | |
| band_code, kvco_mhz_v | 19, 106.7 | 13, 113.8 | 25, 97.9 |
| offset_recovery_ps | 13.751 | 17.545 | 21.271 |
| pfdcp_power_mw | 2.0053 | 1.6418 | 2.4557 |

At tt the CI start's search ended its runs at 0.5 and 0.9 V, and this run's zeros at those points
are 0.0003 and 0.016 ps from the CI start's (7.65599 and -4.33201 ps). At slow and fast the
figures moved by at most 0.011 ps and 0.013 dB. The balanced runs start from the search's zeros,
so the spur moves with them. The search repeats to 0.1 to 0.25 ps (the design notes, "cp"), so
these moves are inside its noise.

With samples (at 6617b68, `signoff sim signoff/powlo.toml pfdcp --corner C -j 1`, tt, slow and
fast side by side from 08:15 to 08:44): every run ended, none with an error. The nominal figures
are the same to the digit as at fcb0e54.

| static_phase_error, 30 samples | tt | slow | fast |
|---|---|---|---|
| worst of 30 (this run) | 28.245 ps (sample 22) | 33.479 ps (sample 22) | 25.469 ps (sample 22) |
| worst of 30 (CI start of b41eb41) | 28.2475 ps | 33.4556 ps | 25.4672 ps |
| largest move of one sample against the CI start | 0.181 ps | 0.040 ps | 0.116 ps |
| signoff's row | met, limit 50 ps | met | met |

The CI start's tt samples ended, since a sample runs the search only, with its mismatch. Only the
nominal deck stopped.

The planted fault pump-matching-inverted (row static_phase_error) still applies, since cells/cp.sp
is untouched. On a scratch copy at tt (the final deck, the CI start's tt header, 08:45) the
nominal search with the patch gives static_phase_error_ps = 149.679: the zero at 0.5 V lies at
-149.68 ps, found by run d. It is still over 50 ps, for its reason. The fault's samples and its
other corners were not run.

#### The bench's time by part (the nominal decks above; the three ran side by side on the shared cores)

From the run logs' elapsed times, and from when each part's lines appeared in them:

| part | tt | slow | fast |
|---|---|---|---|
| zero-charge search (model load included) | 30 s | 24 s | 29 s |
| the filter's charge (3 runs) and the recovery deck (3.06 us) | 519 s | 489 s | 559 s |
| the oscillator's gain: 15 transients of 14 ns on the extraction | 169 s (19.5 %) | 175 s (20.9 %) | 193 s (20.6 %) |
| balanced state (3 runs of 94 ns) | 145 s | 145 s | 151 s |
| AC and DC | 6 s | 5 s | 7 s |
| whole nominal deck | 869 s | 838 s | 939 s |

The oscillator part takes about a fifth of the nominal deck: 11 to 13 s a transient. The recovery
deck takes more than half. Nothing that a row reads was cut.

#### Open

- The model bench's detector fit runs this same search (fit_vc = vmid), so its fit_* figures move
  by the search's noise too. It was not run here.
- Failure 15's stop, mid-run at 1.11 ns (the reference edge, where ngspice cuts its steps at a
  breakpoint), is the same branch test met at a later step. This fix does not reach it, and the
  phase checks' loads were not tried again here.


### The static phase error in lock (24 Dec): design failure 17

**Seen.** The row static_phase_error is now defined in lock, the pump driving its real filter
(the lock's limits file). The held search met it (worst of 30 samples 28.3 / 33.5 / 25.5 ps at tt
/ slow / fast), but with vctrl free on the filter the zero moved toward 1.3 V. The bench's new
measurement (benches/pfdcp.sp, its header; `signoff sim ... pfdcp --samples 0` on the pump of
d28090e, 23 Dec 22:40 to 24 Dec 00:10), offsets in lock at vctrl 0.5 / 0.9 / 1.3 V, nominal:

| corner | in lock (ps) | held (worst, ps) |
|---|---|---|
| tt | 16.53 / -9.27 / -46.41 | 7.62 |
| slow | 16.71 / -26.56 / -75.30 | 13.55 |
| fast | 16.38 / 1.58 / -32.97 | 8.95 |
| fast_hot | 16.30 / -15.39 / -53.72 | 9.75 |
| slow_cold | 12.80 / -14.87 / -52.10 | 11.24 |

So the nominal part missed 50 ps at slow, fast_hot and slow_cold before any mismatch.

**Cause** (scratch decks on signoff's corner headers, 23 Dec 22:30 to 23:20). Not the source's
headroom: at slow_cold, vctrl 1.3 V, the PMOS sources still had 0.14 V above Vdsat. Ammeters on
the up and dn switches' vctrl ends, over one cycle at the held zero (slow_cold, 1.3 V, -4.2 ps):
held, up 232.16 fC and dn -231.38 fC; on the filter, up 234.93 and dn -225.99 fC, a net +8.2 fC,
most of it at the switches' turn-on, where the switches' own charge dips vctrl by 10 mV on the
filter and not at all when held. The switch halves draw their channel charge from both ends as
they turn on and give it back as they turn off; on a held vctrl the part that reaches vctrl
cancels between the two edges, on the filter vctrl moves meanwhile and it does not. Near 1.3 V the
PMOS halves (48 um each, up and dn) carry nearly all of it and with the same sign, which is why
the zero ran away at the top of the range. Confirmed by putting half-size dummies on vctrl alone:
the zero in lock at 1.3 V fell from -46.8 to -8.3 ps at tt (held -8.6) and from -52.6 to -1.6 ps at
slow_cold (held -4.4); PMOS dummies alone overshot (+6.7 / +21.7 ps), so the NMOS halves' share
counts too; the dn PMOS halves at a third of their width left -38.0 ps (tt) and -23.5 ps (slow_cold).

**Attempts** (each at five corners; 30 samples by `signoff sim ... pfdcp --corner C`):
1. Half-size dummies on every switch half, on vctrl and on dump, gates on the complement (gate
   loads on up and upb equal). Nominal within 17.2 ps everywhere, in lock within 5 ps of held
   (scratch, 23 Dec 22:45). With 30 samples at slow_cold: 74.06 ps (sample 22, 1.3 V), 49.67
   (sample 25): missed. Cause: the matching loop's trim railed at 1.3 V at slow_cold (its 7.3 uA
   tail all on the up side, vt 0.41 V over vbn; dump 2.8 mV off vctrl nominal, 14 to 25 mV in
   samples), and the drains share that difference into vctrl at every pulse. Kept, with:
2. The trim's tail doubled (XTT 4/1) and the base 10 % under a unit (XB2 9/1): no corner or sample
   tried railed. Worst of 30: 30.3 / 40.0 / 24.7 / 26.8 / 38.6 ps (tt / slow / fast / fast_hot /
   slow_cold), spur -82.6 / -88.1 / -79.5 dBc. But the matching loop's gain rose with the pair's
   current: in the bench's 1 us one-sided stretch at slow vt rose 111 mV (31 before) and rang,
   offset_recovery 74.3 ps (24.2 before). Not kept as it stood.
3. The trim pair at half its W/L (2/1), so its gm is as before: recovery 35.2 ps at slow (vt still
   rose 83 mV), and the model's pump jitter came to 0.906 ps at tt and 1.097 at slow (model bench,
   24 Dec 00:40; 0.648 and 0.739 in the CI run of 9d8f4d9): the pump's output noise with both
   switches on, 1428 against 1078 pA/rtHz at 100 kHz (tt, .noise scratch as the model's). The
   noise that the sense integrates on Ct and the trim devices' own were not told apart.
4. Ct 1.9 to 3.9 pF (kept): vt moves 16 mV in the stretch, with no ringing (scratch at slow, 24 Dec
   00:10); the pump's output noise with both switches on at vctrl 0.9 V, 781 / 154 pA/rtHz at
   100 kHz / 1 MHz against 1078 / 173 before (tt; 549 / 141 against 736 / 149 at slow; .noise
   scratch as the model's). Larger trim devices at the same W/L (4/2, 8/2) raised the 10 kHz noise
   and were not kept.

**Result** (the kept cell, `signoff sim signoff/powlo.toml pfdcp --corner C -j 2`, 24 Dec 00:41 to
01:11, a loaded machine): static_phase_error worst of 30 samples 30.38 / 40.16 / 24.35 / 26.10 /
41.14 ps (tt / slow / fast / fast_hot / slow_cold; sample 22 at each, at 0.5 V at slow_cold);
nominal 10.01 / 15.95 / 11.00 / 9.62 / 13.90 ps, held 8.68 / 13.77 / 8.05 / 9.24 / 11.79 ps;
reference_spur -83.50 / -88.84 / -79.47 dBc (-61.33 / -61.00 / -62.36 before: the switches'
charge no longer ripples vtune); offset_recovery 13.91 / 3.39 / 10.78 ps (13.75 / 17.55 / 21.27
before); icp_share 0.551 / 0.560 / 0.522 / 0.549 / 0.646. The bench's own method: the first cycle
from the .ic stands for the locked one; cycles 1 and 2 put the zero within 3.3 ps of it at every
corner and vctrl (scratch, 23 Dec 22:48, attempt 1's cell), at three times a run's time.

**The other rows on the kept cell** (`signoff sim` on it, 24 Dec): model bench at five corners
(01:12 to 01:50): jitter 0.706 to 0.802 ps, bandwidth 2.0053 to 3.1642 MHz, phase margin 53.358
deg or more, lock 20.90 us, relock 1.818 us at most, no band change, reference stop 0.245 us at
most; L(1 MHz) -104.89 dBc/Hz at tt. Loop bench at tt, slow and fast (00:16 to 01:26): locked at
all three, model_agreement 11.96 / 7.24 / 15.18 %, locked_phase_error 8.71 / 27.14 / 13.90 ps,
power 28.18 mW at tt. pcheck at five corners (attempt 3's cell, whose pfd drive and loads are
the kept one's): 1.016 / 1.182 / 0.856 / 0.858 / 1.131 ns. The sign bench: loop_sign 1; with the
pump-polarity patch, "the loop sign is reversed". The bandwidth at fast_hot: 2.0053 MHz where the
CI run of 2f2856a read 2.08, since cp.share is now taken about the zero in lock; the old pump
under the new bench reads 1.9959 MHz there (model bench at fast_hot, 24 Dec 01:40: at the held
zero the slope on the filter was 404.8 uA, at the zero in lock 385.2, scratch), so the margin the
old figure showed was the held zero's. 0.27 % above the limit: thin.

**The share's held slope (24 Dec, after the CI run of 0ad8a4b).** That run read the row bandwidth
1.9993 MHz at fast_hot (limit at least 2; 2.0053 in the CI run of e88be9d), and every model row
moved a little (bandwidth at tt 2.279 to 2.329 MHz), though the oscillator's fitted curves were the
same to the last digit. Cause: cp.share, the filter's charge slope over the held one, took the held
slope from the held search's last two runs, a few ps apart about its zero, where the net charge is
a few fC: 694.98 uA in that run of e88be9d and 679.79 uA on 0ad8a4b at tt (fit_pfd's log), the
same devices written as fingers or with m; the filter's slope, a line over 40 ps, moved 0.2 %
(387.21 / 388.10 uA). Fix: the held slope too is a line, through fb at the held zero -+20 ps,
vctrl held, the held search's settings (two more short runs). On the two netlists (fit_pfd's deck
of each run rerun with it, 24 Dec 07:46): 666.05 / 667.41 uA at tt, 692.97 / 693.36 uA at
fast_hot; share 0.5811 / 0.5815 at tt and 0.5687 / 0.5663 at fast_hot. The line reads the held
slope 4 % under the secant (the held charge is steeper within a few ps of its zero than over 40 ps,
the span the filter's slope is taken on), so the share rises 3 to 4 % and with it every
bandwidth: the model at fast_hot on that run's parameters with cp.share 0.56628 read 2.0632 to
2.6633 MHz and phase margin 56.349 deg (1.9993 to 2.5809 MHz and 56.590 deg with its fitted 0.5465). The model's charge
slope on the filter is cp.share times the DC pump current: at tt 0.5815 x 649 uA = 377 uA against
the transistors' 388 uA on the filter, where the secant's share gave 362 uA. So the new figure is
the nearer one; the row's margin at fast_hot (about 3 %) comes from this measurement, not from a
change of the loop.

**Samples at every corner: signoff runs them at tt only.** The CI run of e88be9d (24 Dec 01:54)
judged the row's 30 samples at tt and no other corner: the locked row names no corners, and signoff
draws a row's samples at the typical corner then (its values.csv holds "tt sample 1" to "tt sample
30" and no nominal line for the row); it did not run the bench at fast_hot and slow_cold at all.
The specification asks mismatch at every corner, so the item stands on `signoff/pending`
(tool-static-phase-error-corners) and an own check stands in: `make spe-corners` runs
`signoff sim signoff/powlo.toml pfdcp --corner slow,fast,fast_hot,slow_cold -D
pfdcp_deck=pfdcp_lock` (benches/pfdcp_lock.sp sets lock_only, so the nominal run stops after its
searches and the share), and tools/spe_corners.py reads its values.csv: each corner must have all
30 samples, each within the row's limit read from the locked limits file. `make test` runs it at
nice 19 beside the synthesizer's run and fails if it does. Alone (24 Dec 06:18 to 06:23, beside one
oscillator bench): 5.4 minutes wall, 34.8 CPU-minutes; worst 40.15 / 24.35 / 26.10 / 41.17 ps,
sample 22 at each. The sim's own exit status is 1 there, since the bench's row reference_spur gets
no figure under pfdcp_lock; it is printed, and the script judges.

## lpf

Cell cells/lpf.sp: its header gives the design point and why C2 = 0.66 pF and R3 = 15 kOhm (the
network's interacting poles at 12.7 and 61 MHz, where the design point's values apart gave 10.5 and
76). 24.3 pF in all (limit 40). Re-sized for the drawn oscillator's vtune load on 23 Dec (R1 14.2
kOhm, C2 0.46 pF, R3 4.50 kOhm; below, "Phase margin and bandwidth on the drawn oscillator"). The zero and both poles are set by the same res_high_po and MIM, so
over the corners they move together, and the crossover moves only with Icp R1 Kvco (Icp R1 flat
within 1 %): a corner's x0.75 to x1.32 costs at most 6 deg; the detector's delay 3.4 deg at 2.8 MHz.

Measured with the varactors' load at vtune 0.9 V (pfdcp bench, two zeros and three poles, CI run
of 0f92676): zero 0.576 / 0.429 / 0.779 MHz, poles 12.04 / 9.24 / 15.32 and 55.6 / 43.3 / 71.1 MHz
(tt / slow / fast); with the varactors of attempt 3 (vco) 11.78 and 54.57 MHz at tt (pfdcp at tt,
22 Dec 02:30). Phase margin: the model's rows (53.09 deg worst, slow_cold, CI run of 9d8f4d9).
Open: the filter's AC run is of lpf and the varactors alone; the pump's load on vctrl is measured
apart (cp) and carried by the model.

### Phase margin and bandwidth on the drawn oscillator (23 Dec, after the CI start of b41eb41)

The drawing put 530 to 600 fF on vtune while the tank oscillates (the gate deck's R3 settling at
five corners: the varactors' channels and the drawn vtune line), against the 0.3 pF the filter was
sized for, and the lowest Kvco at a lock point fell to 81 MHz/V (fast_hot, band 22, vtune 1.3 V).
The project's CI run of that landing read phase margin 47.289 deg at slow_cold and 48.648 at slow,
and bandwidth 1.9052 MHz at fast_hot (limits 50 deg and 2 to 4 MHz). Sized on the model with that
run's fitted parameters (only lpf.r1, lpf.c2, lpf.r3 scaled; build/model/powlo_model on scratch
copies of each corner's model_params.txt), then checked on the model bench:

| attempt | filter (of the design point's R1 11.7 kOhm, C2 0.66 pF, R3 15 kOhm) | predicted | model bench | run |
|---|---|---|---|---|
| 0 | as landed | | bandwidth 1.9052 MHz at fast_hot; phase margin 48.648 (slow), 47.289 deg (slow_cold) | CI of b41eb41 |
| 1 | R1 x1.12, C2 x0.7, R3 x0.35 | bandwidth 2.11 to 3.72 MHz, phase margin 52.6 deg or more | fast_hot: **1.9719** to 2.5481 MHz, 57.37 deg | model bench at fast_hot, 23 Dec 07:58 to 08:44 |
| 2 (kept) | R1 x1.21 (14.2 kOhm), C2 x0.7 (0.46 pF), R3 x0.30 (4.50 kOhm) | 2.10 to 3.69 MHz, 52.2 deg or more | fast_hot 2.0944 to 2.6958 MHz, 57.223 deg; slow_cold 2.1812 to 3.2166 MHz, 54.261 deg | model benches, 08:48 to 09:05 and 09:10 to 09:31 |

- **Attempt 1's miss**: the smaller C2 keeps less of the pump's charge on the filter: the
  detector-and-pump fit's cp.share fell from 0.616 to 0.572 at fast_hot, a 7 % lower loop gain than
  the scaled parameters assumed. Rerun with that share scaled in, the model reproduced the bench to
  0.4 % (1.9787 against 1.9719 MHz), and attempt 2 was sized the same way.
- **Design failure (bench): the gate fit stopped on the smaller R3** ("gate fit: vtune's settling
  after the step not seen", loop bench at fast, 08:02): vtune's settling through R3 now has a
  tau near 2.6 ns, so over the old 2 to 20 ns window its late per-period means fell within the slow
  drift of the 300 ns run's last 50 ns and changed sign. Fix: the window is 2 to 10 ns; on a scratch
  rerun of that deck it read 566 fF at fast (542 fF in the CI start).
- **Design failure (bench): the bias start at slow_cold not settled** (model bench, 09:05: "bias pd:
  ib_cp not settled by the end of the run"): with R1 21 % larger, vmid charges C1 through the hold
  switch and R1 about 17 % slower, and ib_cp still moved 0.2 uA in the last 0.4 us of the 4.1 us
  run. Fix: the bias start decks run 1 us longer. bias_ready_ns at slow_cold 3207 (2998 before),
  inside the logic's bias wait (288 cycles, 3.94 us at 146.25 MHz).
- Loop bench at fast with attempt 1's filter (07:58 to 08:46): locked, locked_pe 4.14 ps, step
  error 17.99 % (19.62 in the CI start); the transistor decks 33.3 minutes.
- The reference spur: R3's pole with 0.6 pF sits where 15 kOhm and 0.3 pF put it; the pfdcp bench
  reads the filter as built (the CI run's figures in the README).

**In the CI run of 2f2856a** (23 Dec, 09:53 to 11:30; the refingered oscillator, this filter):
bandwidth 2.0849 to 3.2166 MHz over five corners (lowest fast_hot, highest slow_cold), phase margin
53.393 deg at worst (slow), jitter 0.6846 to 0.8409 ps, lock_time 20.8967 us at worst, relock 1.805
us at worst; loop: locked at tt, slow and fast, step error 14.71 / 12.32 / 17.57 %, locked_pe 8.85 /
28.06 / 16.49 ps; reference_spur -60.89 / -62.17 dBc at slow / fast (-67 before: R3 x0.30 and C2
x0.7 let more of the pump's ripple through; limit -40).
- **Design failure (bench): the pfdcp post script stopped at tt** ("lpf fit off by 0.001, or zeros
  ... not real and negative"): the filter's AC fit (two zeros, three poles up to 300 MHz) put a
  zero and a pole at 384.9 and 384.7 MHz on the positive real axis, a pair that cancels (the
  varactor gates' doublet lies above the fitted band with R3 at 4.5 kOhm), so reference_spur and
  the nominal run's figures at tt had no value. Fix (after 2f2856a): a zero and a pole within 1 %
  of each other are dropped as a cancelling pair, as the doublet's pole was; rerun on that run's
  tt, slow and fast data: exit 0, zero 0.476 / 0.353 / 0.644 MHz, poles 10.45 / 6.54 / 13.22 and
  166.6 / 112.6 / 219.2 MHz, fit 0.09 / 1.21 / 0.08 % (the run's spur at tt, -61.19 dBc, was in its
  log). Not rerun through signoff.
- **Design failure (bench): one mismatch sample stopped** (fast, sample 18: "Timestep too small"
  at 1.1 ns, vb4#branch, the reference edge): pfdcp failure 15's stop, not the first-step stop that
  the search's 0.1 ps first step mended; signoff then could not judge the planted pump-mismatch
  fault. Cause: bit 4's ideal source carries the summed gate and coupling currents of 32 switch
  fingers, whose noise at a breakpoint's small steps fails ngspice's current test. Fix (after
  2f2856a): the fixture's band bits reach the oscillator through 1 kOhm, about the logic's register
  drivers' output resistance. Sample 18 then ran (8.39 ps), samples 1, 7 and 25 moved 0.06 ps at
  most (scratch, on that run's decks); `signoff sim signoff/powlo.toml pfdcp` at tt, slow and fast
  (23 Dec 11:55 to 12:12): every nominal run and all 90 samples ended, static_phase_error 28.24 /
  33.46 / 25.46 ps worst, reference_spur -61.33 / -61.00 / -62.36 dBc; `make sign-bench` loop_sign
  1. Not yet through a whole CI run.

## The oscillator, the coil and buf50

Cells cells/vco.sp, top/coil.sp, cells/buf50.sp; bench benches/vco.sp with benches/vco_post.py on
the fixture benches/fixtures/oscillator.sp (vco on the coil, the bias cell with the receivers'
input sizes as loads, buf50 through 10 nF into 50 Ohm) with cmldiv_a's extraction on the tank.

### Choices

cells/vco.sp's header and device comments give each size's reason (the varactor groups' biases and
the device-voltage limit among them); the main ones:
- **Coil** 1.5 nH differential, series R 2.26 Ohm a half for Q = 10 at 4.8 GHz, 100 fF shunt an
  end (Q and shunt are estimates). With a fixed tail current the swing is (2/pi) I Rp, Rp = Q w L:
  1.5 nH gives Rp = 340 Ohm in the lowest band (1.0 nH gave 0.52 V); the tank then needs 1.20 to
  1.78 pF a side against about 0.45 pF of fixed loads; a fixed MIM (345 fF since attempt 3 below)
  sets code 0. **Pair** lvt 60/0.15 (gm/2 x Rp = 3.6 in the lowest band). **Tail** x40, its gate
  through an RC low-pass (66 kOhm, pole 290 to 430 kHz) against the bias cell's noise (failure 10).
- **Bank**: binary, 18.2 fF a side LSB to 291 fF MSB, lvt switches sized for Q = 25 (Ron 730 Ohm um
  measured); off plates at vpl = 0.56 vdd, so junctions stay reverse biased and no gate-to-plate
  voltage passes 1.95 V (review L3). Step about 28 MHz against bands 80 to 115 MHz wide.
- **Varactors**, three inversion-mode groups, channel on vtune, gates AC-coupled and biased from the
  ladder: group 1 lvt 17/0.5 um, 345 fF, 0.44 vdd; group 2 lvt 14/0.5, 250 fF, 0.72 vdd; group 3
  native 3.3 V (nfet_03v3_nvt 56/0.5, 272 fF) at 0.63 vdd, whose threshold near 0 V places the top
  step near vtune 1.2 V (an lvt group there needed a gate above vdd at ss -40 C; failures 4 to 7).
- **Supply (third review, T2)**: biases and vpl from one 10 uA vdd ladder, each tap through 100 kOhm
  onto 2 pF (0.8 MHz, below the loop's bandwidth); gate resistors 5 kOhm (the tank's common mode
  reaches a gate about 0.2x at 20 MHz instead of 0.35x, hand estimate).
- **buf50**: lvt follower 120/0.15 on tankp, x70 of ib_buf, a dummy of the same device on tankn
  (the halves peak within 4 mV, 48 mV without it). Pad swing +-0.29 V into 50 Ohm at code 16 with
  the first bias (vco bench at tt, 20 Dec); no bench prints it now (the datasheet notes it).

### Figures

Signed off in README's table. Kvco in the band nearest 4.8 GHz on 0.2 V steps from vtune 0.5 to 1.3
V (vco bench, commit 3f41c2e, 22 Dec 01:58 to 02:08): tt (band 15) 125, 116, 113, 109; slow (8) 127,
121, 113, 107; fast (23) 122, 109, 109, 112; fast_hot (22) 106, 111, 104, 98; slow_cold (9) 128,
124, 123, 115 MHz/V. vtune's input capacitance (AC at 1 MHz, code 16, largest of 0.5 / 0.9 / 1.3 V)
416 / 426 / 408 / 442 / 395 fF (tt / slow / fast / fast_hot / slow_cold, same runs); the filter's C3
counts it. The largest 1.8 V device is, at every corner, an on bank switch (band 31, vtune 1.3 V):
1.931 V at fast, 19 mV left. At the rails the largest lvt varactor is group 2 at vtune 0 (1.868 V at
fast); group 1 keeps 0.26 V at vtune = vdd at fast; group 3 at most 1.641 V (max_varactor_3v3_v).

### Design failures and fixes

1. **First cut at 9.4 GHz**: the bank sized for 1 nH, forgetting that the fixed loads were only
   0.57 pF a side against 1.8 pF: a fixed MIM, then 1.5 nH. 2. **Swing 0.52 V in the lowest band
   with 1 nH** (a wider pair changed nothing: it already switched its whole 4 mA): 1.5 nH (Rp 340
   Ohm): 0.85 V at tt. 3. **Bank switch Ron** from a hand value 2x too low: measured 730 Ohm um.
4. **Every group with a small coupling fraction** (a = 0.3): device voltage met (1.920 V at fast),
   but vtune's load 1087 fF against 405 (vco bench at tt, 21 Dec 19:34): the R3-C3 pole would fall
   from about 61 to 17 MHz. Dropped. 5. **Only group 3 lvt with a = 0.3** (36/0.5 at 0.88 vdd): Kvco
   66.9 to 158.2 MHz/V at slow_cold (21 Dec 19:41): at ss -40 C the lvt threshold with body effect
   is about 0.8 V at vtune 1.2 V.
6. **The varactors' body on vtune** (isolated p-well): Kvco 57 to 93 MHz/V at fast (the channel
   accumulates as vtune passes the gate). Reverted. 7. **All three groups native**: Kvco 43.5
   (fast_hot) to 170 MHz/V (slow_cold): the native threshold moves about 0.3 V across those corners.
   Dropped; lvt groups 1 and 2, native group 3. 8. **Group 3 at 0.9 vdd** (before it went native):
   Kvco's middle 155 MHz/V at tt. Reverted. 9. **Off plates at vdd**: 2.50 V gate to plate at fast
   (review L3): plates at vpl: 1.65 V.
10. **The oscillator's noise was the bias cell's**: L(1 MHz) free-running -86.5 dBc/Hz at tt, 30 dB
    over its white part; ib_vco's 62 pA/rtHz at 1 MHz, x40 into the tail, via pushing (-1.13 MHz/uA
    by a DC step, -1.07 from the ISF): jitter 1.583 ps at fast in the model (row 1.5). Fix: the tail
    gate's RC (99 kOhm, 4.0 pF then): jitter 0.565 / 0.618 / 0.594 ps (model bench, tt / slow /
    fast, 20 Dec 17:00). Dropped: a bypass NMOS across R (0.5 us faster, 3 % low at slow).
11. **Tail gate filter 99 kOhm with core P's slower current**: the tail at 90 % at 2.70 us at
    slow_cold: 66 kOhm (1.93 us). 12. **Varactor bias filter 200 kOhm on a 5 uA ladder**: vb3
    within 5 % at 3.45 us at slow_cold: 100 kOhm on 10 uA (1.92 us).
13. **Pushing fit with a straight line for the drift** left 128 kHz rms at slow_cold (the gate
    biases settle through their filter): a cubic (33 kHz rms). The old circuit's pushing was -113
    MHz/V (third review's rerun); now 7.2 to 33.0 MHz/V (CI run of 9d8f4d9).
14. **Kvco slope**: three equal groups at 0.56 / 0.78 / 1.0 vdd gave 110 to 131 MHz/V (ends 15 %
    under the middle): stagger 0.5 / 0.75 / 1.0 vdd with 17 / 14 / 17 um: +-5 % (first cell).

### The band width budget: attempts

The lowest bands at slow stay under 72 MHz (Budgets moved). (1) Three equal 14/0.5 groups on 0.56 /
0.78 / 1.0 vdd: 66.8 MHz at slow. (2) 17 / 14 / 17 on 0.5 / 0.75 / 1.0 vdd: 69.1 MHz (vco bench,
20 Dec). (3) Not taken: 4.5 % more varactor would reach 72 MHz but put Kvco at 149 MHz/V at slow's
top lock band, against 150. Since the third review's changes: 63.2 MHz at slow (CI run of 0f92676).

### The bandwidth at fast_hot (attempts 1 to 3)

Row model.bandwidth_mhz, 2 to 4 MHz at every lock point at five corners. Missed at fast_hot only.
- **Attempt 1**: the oscillator's current held within about +-15 % (bias, T1): 1.9732 MHz at band
  25, vtune 0.5 V, Kvco 89.5 MHz/V (model bench at fast_hot, commit 369666e, 21 Dec 20:53); on the
  extracted dividers 1.9914 MHz (band 24, 0.5 V, Kvco 90.5; CI run of 0f92676). Missed.
- **Where the lock points lie** (the model's AC equations on that run's parameters): fast_hot lowest
  at vtune 0.5 V (Kvco 90.5 to 99.3; the pump 7 % weaker there than at 1.3 V), then at 1.3 V (band
  28, 2.0623 MHz); slow_cold highest at 0.5 V (3.61 MHz, 52.8 deg): the lever must lift the slope at
  0.5 V at fast_hot alone. Scratch decks (the model's oscillator fit deck, 22 Dec 01:03 to 01:46),
  Kvco at 0.45 to 0.55 V, fast_hot band 24 / slow_cold band 4: as built 90.5 / 158.4; group 1's gate
  0.44 vdd 91.0 / 146.6; group 1 20 % wider 99.3 / 170.9; both 100.5 / 156.7; group 1 17 um at 0.44
  vdd with 345 fF coupling, group 3 56 um 96.5 / 152.3. Weighed and not taken: pump code 13 (x1.077
  everywhere: slow_cold would reach 3.85 MHz and 51.5 deg, estimate) and R1 up (moves the zero, spur
  and step comparison everywhere).
- **Attempt 2** (commit 899621b, reverted): group 1 20.4 um at 0.44 vdd, group 3 56 um, fixed MIM
  345 fF. Oscillator rows met at five corners; model at fast_hot 2.0700 MHz (22 Dec 01:12). At
  slow_cold 1.7486 MHz: the model's old pump-on-filter deck found no operating point on this cell
  and measured the pump from vtune 0.659 V, share 0.465 against 0.697 (a numerical fault: vctrl has
  no DC path while the pump idles; that deck is gone, the model).
- **Attempt 3** (commit 3f41c2e, kept): group 1 back to 17 um at 0.44 vdd, its coupling 345 fF (its
  share of the tank's capacitance rises 8 %), group 3 56 um, fixed MIM 345 fF. Oscillator rows met
  at five corners (22 Dec 01:58 to 02:08). Model (22 Dec 01:46 to 02:23): lowest bandwidth 2.2070 /
  2.2123 / 2.0703 / 2.0747 / 2.5434 MHz (tt / slow / fast / fast_hot / slow_cold), highest 3.4780
  (slow_cold), phase margin 53.17 deg at worst; fast_hot's floor now the 1.3 V end (band 28). On the
  joined tree 2.0556 MHz at fast_hot (cp.share 0.6153 against 0.6130); signed off 2.06 to 2.59 MHz
  there (CI run of 9d8f4d9). Met.

### The oscillator bench (vco)

One plain deck, a job list in `.control` (its header lists the steps); vco_post.py takes every
device's largest terminal voltage from the short runs' node voltages, checking every terminal was
written; pushing from a supply tone, each tank period fitted to a cubic plus the tone.

### The oscillator's own configuration (signoff/vco.toml, bench osc): the range on the drawing

Row range_margin (locked signoff/vco.limits.toml, at least 3 % at each end, five corners, on the
extraction): benches/osc.sp (its header gives the method: cmldiv_a's input network alone on the
tank), 2 to 3 minutes a corner. Since the drawing, `make test` runs it with drc, lvs and pex.

**Design failure: the range at fast.** On the schematic of the whole-specification landing the row
read 5.83 / 4.17 / **1.31** / **2.08** / 5.47 % (tt / slow / fast / fast_hot / slow_cold; osc at
b9f812e, 22 Dec): fast's low end (fmin 4.6188 GHz) against slow's high end. Cause: the kit's MIM
corners (+-11 %) slide the whole tuning curve (bank and fixed MIM are all MIM), and the bank's on to
off ratio was too small to cover both slid ends, so no fixed MIM served both. Fix: the bank x1.33
(LSB 23.9 fF a side to MSB 384 fF, square MIMs), each switch's W in proportion (Q 26), the fixed MIM
smaller. The varactors are untouched: Kvco at a given frequency depends on the tank's total
capacitance there and the varactors' slope, so the loop's Kvco budget stays where it was.

**Design failure: the range on the drawing.** The first extraction (layout/vco.tcl of 5961dcc, old
bank) read -1.80 / -5.08 / 0.96 / -0.15 / -3.97 % (signoff run signoff/vco.toml, 23 Dec 01:50 to
02:05): the drawing adds about 200 fF on tankp and on tankn against the schematic's 15 fF estimate
(the section "The oscillator drawn" below), and the range moved down 8.7 % at tt, the high end now
binding. Fix: the fixed MIM takes the wiring back. Trim law (scratch decks of the osc bench's two
range ends, 23 Dec 01:35, measured for +30 and +60 fF a side): (w + 0.15)^2 = 163.2 - Cadd / 4 for
the fixed MIM's w = l in um, Cadd the wiring a side above 15 fF; tt's ends hold within 0.04 %, and
the other corners gain 0.1 to 0.2 % for each 30 fF (the wiring is corner-free metal where the MIM
it replaces moves 11 %). What no trim takes back: capacitance on the bank's switch-side plates, which
adds to each off bit only and lowers the top of the range alone (2 % of each bank MIM there moved
slow's high end 4.69 to 4.24 %, scratch, 01:37).

| attempt | change | range_margin_pct tt / slow / fast / fast_hot / slow_cold | run |
|---|---|---|---|
| 0 | the landing's cell (LSB 18.2 fF, fixed MIM 12.94 um) | 5.83 / 4.17 / **1.31** / **2.08** / 5.47 (schematic) | osc, b9f812e, 22 Dec |
| 1 | bank x1.33, fixed MIM 12.54 um | 8.97 / 5.11 / 4.96 / 5.65 / 6.44 (schematic) | osc, 5b8f4e7, 23 Dec 00:57 to 01:08 |
| 2 | fixed MIM 12.63 um (4.8 GHz at vtune 0.9 V, tt) | 8.57 / 4.69 / 5.19 / 5.87 / 6.01 (schematic) | osc, 3c5f4a8, 01:28 to 01:37 |
| - | attempt 0's bank drawn (first extraction) | -1.80 / -5.08 / 0.96 / -0.15 / -3.97 | signoff run, 5961dcc, 01:50 to 02:05 |
| 3 (kept) | attempt 2's bank drawn, fixed MIM 10.0 um (206 fF) by the trim law | **6.92 / 4.26 / 4.26 / 5.08 / 5.67**: met | `signoff run signoff/vco.toml` (drc 0, lvs match), 23 Dec 03:14 to 03:23 |

Kept: fmin / fmax 4.2952 / 5.2602 (tt), 4.0961 / 5.1294 (slow), 4.4806 / 5.3622 (fast), 4.4420 /
5.3027 (fast_hot), 4.1281 / 5.1992 GHz (slow_cold): slow's high end and fast's low end balance.
Band plan at tt on the extraction: band 12, 4.7617 / 4.8080 / 4.8500 GHz at vtune 0.5 / 0.9 / 1.3 V
(4.8 GHz at 0.83 V; the vco bench at tt on the trimmed cell, 23 Dec 02:31 to 03:00); the lock moves
by half a step (34 MHz) at most as the fixed MIM moves. Not taken: a larger bank (LSB 26 fF): the
lowest band's swing and Q fall further and the plates' share grows.

The oscillator's other rows on the re-sized schematic (vco bench, 23 Dec 01:28 to 02:17, tt / slow /
fast / fast_hot / slow_cold): band_overlap 60.5 / 56.2 / 63.0 / 59.4 / 57.5 %, device_voltage
1.841 / 1.747 / 1.929 / 1.920 / 1.759 V, tank_swing 673 / 468 / 896 / 818 / 545 mV, pushing 18.9 /
31.4 / 8.2 / 7.3 / **38.4** MHz/V (40 the row; 33 before, not looked into). Model (fast_hot and
slow_cold, 01:39 to 01:58): bandwidth 2.0667 to 2.6359 and 2.5746 to 3.4953 MHz, phase margin 55.8
and 53.06 deg. On the extraction at tt (02:31 to 03:00): overlap 46.5 %, device voltage 1.826 V, swing
714 mV, pushing 20.5 MHz/V, Kvco 96.4 to 125.5 MHz/V, vtune's load 621 fF (416 on the schematic:
the drawing's vtune line, 107 fF of it to vss), drift 535.3 mV (the first tt figure: the extraction's
runs found their operating points without the transient fallback). The lowest band at slow is 56 MHz
wide on the schematic (63.2 before; the band width budget, not a row).

### Temperature after lock (the fourth review, V2): four attempts, row unmet

Row temperature_drift (at most 250 mV, tt, slow and fast): the vtune change that holds a lock's
frequency (vtune 0.9 V at one end) from -40 to 125 C and back, every band. The bench
(benches/vco.sp, step 6; its header gives the method) sets `option temp=` in `.control`, since
signoff's own temperature line would override it; its check diode (tt: 646.6 / 673.8 / 614.3 mV at
27 / -40 / 125 C) also tells tt, slow and fast apart. The 0.3 V grid's error (drift_interp_err_mv)
3.7 to 5.9 mV; 400 to 490 s a corner (218 s before). Step 7, at fast_hot only: Kvco at vdd 1.71 V
beside 1.89 V (a lesser point of the same review; printed, no row).
- Design failure (bench): from the previous run's end, the operating point at the other temperature
  failed Newton, gmin and source stepping (tt, -40 C, code 16; slow, code 0), and ngspice's
  transient operating point then never ended (15 minutes, killed). Fix: each drift run starts from
  the fresh circuit (`reset`, all set again); checked at slow (build/signoff/a4_slow, 21:08, 437 s).

The circuit tried: the three varactor gate biases as taps on one ladder whose foot is an lvt Vgs
multiplier (W 60 L 0.5, weak inversion, about 6 uA from vdd through 77 kOhm), so every tap falls
about 1.4e-3 of itself a degree (group 2's tap 1.42 / 1.30 / 1.12 V at -40 / 27 / 125 C, tt), faster
than the thresholds' 1 mV/C, which also takes back the tank's other drift; vpl on a plain vdd
divider (a falling plate bias raises the off switches' junction capacitance hot: 18 mV more drift,
tt band 15). Test decks at tt band 15 (vtune 0.5 to 1.3 V in 0.2 V steps, cold-to-hot /
hot-to-cold): fixed fractions of vdd over 0.4 V; multiplier W 20: 280 / 250 mV; W 60: 228 / 211;
W 60, vpl fixed: 210 / 197; group 3's bias fixed: 340 / 235.

| attempt | change | drift_mv tt / slow / fast | Kvco min fast_hot / max slow_cold (MHz/V) | run |
|---|---|---|---|---|
| 1 | multiplier ladder, group 3's tap 0.869 of group 2's | not measured (bench not built) | 87.4 / 136.2 | vco bench, 22 Dec 19:56 |
| 2 | group 3's tap 0.90 | tt hung (the failure above) / 222.7 / 190.8 | 84.3 / not run | vco bench, 20:04 |
| 3 | group 3's tap 0.81 (the top of the range at ff 125 C) | 198.3 / 201.0 / 172.5: met | 91.4 / 150.7 | vco bench, 20:29 (cell of 4a83138); slow 21:08 |
| 4 | attempt 3 with group 3's tap back on a 0.63 vdd divider | 313.4 / 310.1 / 290.0 | 65.0 / 157.7 | vco bench, 21:20 (branch h-vco4, not kept) |

Attempt 3 met the row and every oscillator row at five corners (device voltage 1.932 V at fast,
pushing 32.0 MHz/V at slow_cold), but the model's bandwidth at fast_hot fell to **1.9002 MHz**
(limit 2; 2.0556 before), at band 30, vtune 1.3 V, 4.681 GHz, local Kvco 79.8 MHz/V (model bench at
fast_hot, 22 Dec 20:52; tt 2.284, slow_cold 3.644 met). Cause: the biases follow the lvt threshold
in process as well as in temperature, so at ff 125 C they are lowest and group 3's step falls below
the top of the lock range, whose slope falls; at ss -40 C the same tracking makes the top steepest
(150.7 MHz/V). Attempt 4 took group 3 off the multiplier: the gap between group 2's falling step and
group 3's fixed one widened the spread (65.0 at fast_hot) and the drift returned over the limit. A
bias law with less process share is needed: a bandgap-referenced CTAT (a PNP's Vbe, whose process
spread is small) blended with a fixed share, or group 3 split in two steps; not tried.

Kept: the oscillator of the whole-specification landing (fixed fractions of vdd), so that the
bandwidth row stays met. The row stays unmet on signoff/pending: the kept oscillator drifts 445.9
mV at slow (band 0, from -40 C) and 420.6 mV at fast (band 16) (vco bench on main's cell, 22 Dec
21:28 to 21:40). At tt no figure: 48 drift runs (-40 C, codes 17 on) reach an operating point only
by ngspice's transient operating point (bounded to 2 ns; its default 10 us never ended), which leaves
the filtered biases unsettled, so the post script voids the figure (vco bench at tt, 22:32). The datasheet states this drift: a lock the search leaves near
vmid can cross vth_hi (or vth_lo) over the full swing, and the relock rule then steps the band.

#### The drift sweep's aimed step (23 Dec, after the CI start of b41eb41)

Runs of `signoff sim signoff/powlo.toml vco --corner X` on this machine, 23 Dec 2026, beside other
runs: bc9e38f (the sweep before this change) and 85db9a5 (the change). Wall times from the
command's start to its end; "elapsed" is ngspice's own (`rusage all`).

##### The change (benches/vco.sp step 6, benches/vco_post.py)

The figure's definition is unchanged (the architecture, Figures, vco.drift_mv): for each band the
frequency at vtune 0.9 V at one temperature, the vtune that gives it at the other by linear
interpolation between the two adjacent runs of a sweep that reaches it, the largest change over
both directions and every band. What changed is where the sweep's runs are placed.

- Before: every band at -40 and 125 C at 0.9 V, then 0.3 V steps from 0.9 V toward the other
  temperature's frequency until a run reached it. On the extraction the drift is 430 to 570 mV, so
  every band and direction took two steps (0.6 and 0.3 V, or 1.2 and 1.5 V): 200 transients at
  tt (the CI start of b41eb41: 101 analyses at -40 C and 101 at 125 C, each count with the
  temperature check's operating point).
- Now: after the two 0.9 V runs, one step aimed past the other temperature's frequency: the gap
  in frequency over the band's own chord Kvco (step 1's runs at 0.5 and 1.3 V, at the corner's own
  temperature), times 1.2, at least 0.05 V, to the nearest 10 mV, clamped to 0 V and vdd. Where
  that run falls short, 0.3 V steps on from it until one reaches the target (the old fallback).
  The band nearest 4.8 GHz keeps its 0.1 V steps from 0.9 V, now as a sweep of its own that ends
  at the first run past the target; it no longer runs on to the 0.3 V grid's end, since the
  coarse figure it is checked against is the aimed sweep's, run beside it.
- Kept: every settling check of a band run (frequency 0.05 %, swing 2 %), the sentinels of a
  failed measure, the `reset` and the full set of alters before each run, the lost-run and
  transient-operating-point rules that void the figure, the rail stop, and the "did not reach"
  check that fails the deck.
- drift.csv gains a column, `sweep`: start (the 0.9 V run), aim (the aimed step and any 0.3 V steps
  after it), fine (the 0.1 V steps). The post script interpolates each band on start + aim; the
  band nearest 4.8 GHz counts with its 0.1 V grid (start + fine), as before; drift_interp_err_mv is
  now the difference there between the aimed sweep's figure and the 0.1 V grid's, both
  directions. It fails on a header it does not know, an unknown sweep, a band and temperature
  without exactly one 0.9 V run, or a 0.1 V sweep not in exactly one band at both temperatures.
- The deck prints `vco: drift: N runs, M of them 0.3 V steps after an aimed step that fell short`.

Why the margin is 1.2. In the CI start of b41eb41 (tt, slow and fast on the extraction, every band,
both directions; read from its drift.csv and bands.csv) the step needed is 0.89 to 1.17 times the
chord's: 1.10 to 1.17 toward higher vtune (the curve flattens above 0.9 V), 0.89 to 1.01 toward
lower (it steepens below). 1.2 covers the largest with 3 % to spare, so the aimed run brackets the
target at once, and where the drift is largest (toward higher vtune, from a lock at -40 C) the
target sits near the bracket's far end, where a chord's error is least. A margin of 1.25 moved
more of the bracket past the target: the same data (the band nearest 4.8 GHz on a cubic through its
0.1 V points) put its error at up to 11 mV at slow against up to 8 mV with 1.2. Half-chords
(0.5 to 0.9 V or 0.9 to 1.3 V, with the 0.9 V frequency taken from the two temperatures' runs)
narrow the spread only to 0.94 to 1.13 on the same data: not used.

##### Runs

| run | commit, time | drift transients (analyses at -40 / 125 C) | fallback steps | drift_mv, band, from | near band, 0.1 V grid | drift_interp_err_mv | bench wall / elapsed |
|---|---|---|---|---|---|---|---|
| tt, CI start | b41eb41, 23 Dec from 04:09 | 200 (101 / 101) | - | 535.3, 16, -40 C | 525.8 (band 12) | 6.1 (0.3 V grid) | - / 1650.7 s |
| tt, this machine | bc9e38f, 07:46:43 to 08:11:58 | 200 (101 / 101) | - | 535.3, 16, -40 C | 525.8 (band 12) | 6.1 (0.3 V grid) | 1515 / 1510.1 s |
| tt | 85db9a5, 08:13:15 to 08:32:31 | 139 (70 / 71) | 0 | 534.3, 16, -40 C | 525.8 (band 12) | 2.4 (aimed) | 1156 / 1149.6 s |
| slow, CI start | b41eb41, 23 Dec from 04:09 | 200 (101 / 101 of 246) | - | 565.4, 0, -40 C | 523.8 (band 7) | 7.0 (0.3 V grid) | - / 1655.3 s |
| slow | 85db9a5, 08:15:20 to 08:34:06 | 139 (70 / 71 of 216) | 0 | 570.5, 0, -40 C | 523.8 (band 7) | 8.7 (aimed) | 1126 / 1121.7 s |
| fast, CI start | b41eb41, 23 Dec from 04:09 | 200 (101 of 249 / 101) | - | 540.9, 31, -40 C | 507.1 (band 18) | 10.0 (0.3 V grid) | - / 1604.4 s |
| fast | 85db9a5, 08:39:55 to 09:00:59 | 139 (70 of 218 / 71) | 0 | 541.2, 31, -40 C | 507.1 (band 18) | 5.2 (aimed) | 1264 / 1259.3 s |

(At slow every run but the drift's cold half is at 125 C, the corner's own temperature, and at
fast at -40 C; the drift's share is the count less the rest of the bench's, 145 and 148.)

- Every other figure of the bench is the same as before to the last digit printed (tt against
  bc9e38f on this machine; slow and fast against the CI start), but npts: 754288 to 616184 at tt,
  749760 to 611656 at slow, 756648 to 618536 at fast (18 % fewer time points).
- The drift transients fall from 200 to 139 a corner (30 %): 64 at 0.9 V, 64 aimed steps (none fell
  short at tt, slow or fast), 11 of 0.1 V (5 and 6). The bench's wall time at tt fell from 1515 to
  1156 s on this machine (24 %, both beside other runs, so a guide only); ngspice's elapsed time
  against the CI start's: 1149.6 / 1121.7 / 1259.3 s at tt / slow / fast against 1650.7 / 1655.3 /
  1604.4 s.
- The aimed step against the step needed (the final bracket's interpolated vtune): 1.04 to 1.31
  times at tt, 1.07 to 1.38 at slow, 1.02 to 1.25 at fast; never short.
- The interpolation's error over the aimed bracket: 2.4 mV at tt (6.1 on the 0.3 V grid), 8.7 mV
  at slow (7.0) and 5.2 mV at fast (10.0). At slow the larger error is toward lower vtune (band 7,
  from a lock at 125 C: 416.9 mV on the aimed bracket of 0.33 to 0.9 V against 425.7 on the 0.1 V
  grid), where the drift is smaller and the aimed step overshoots most (up to 1.38 times the step
  needed; 1.34 in band 7); toward higher vtune it is 6.1 mV (529.9 against 523.8). drift_mv moved
  from 535.3 to 534.3 mV at tt, 565.4 to 570.5 at slow and 540.9 to 541.2 at fast, the same band
  each; at slow band 0 at 125 C is now read on the aimed bracket of 0.9 to 1.51 V against the old
  1.2 to 1.5 V (a chord over a flattening curve reads high), within the error and on the side that
  overstates the drift. The error did not grow much, so no second, interpolated step was added: it
  would cost one more run a band and direction, the same count as the old sweep.

##### Checks made

- The new step 6 and the post script were first run on a scratch deck outside the project
  (an ideal source whose frequency follows vtune, the band code and the temperature, with the
  step's text copied from the deck): the aimed sweeps, the 0.1 V sweep and, with the margin set to
  0.45 in that copy, the 0.3 V fallback to the rail (128 fallback steps), each read by the post
  script. Not part of the project.
- The planted fault vco-bank-bit (its patch is on layout/vco.tcl and applies unchanged): the vco
  bench at tt on a copy of 85db9a5 outside the project, patched with `patch -p1` and rebuilt with
  `make gds` (08:44:38 to 09:04:44, 1206 s wall): band_overlap -225.39 % (at least 25): caught, for
  its reason; the post script ran to the end (drift 555.1 mV, band 24; error 3.4 mV), 139 drift
  transients, none short. Its slow, fast, fast_hot and slow_cold runs were not made.

##### Open

- fast_hot and slow_cold do not run the drift (unchanged); they were not rerun here.
- The fault check's time with the new sweep (the bank-bit fault reruns this bench at five corners)
  was not measured as a whole: its tt run (above) had 139 drift transients; its slow and fast runs
  were not made under the fault.
- The drift figure itself stays unmet (534.3 / 570.5 / 541.2 mV at tt / slow / fast, limit 250):
  the row's pending line is the integrator's to update with the new figures.

### Open

- The on bank switch's 1.931 V at fast (19 mV left); its gate takes vdd from the band code.
- Group 3 is a thick-oxide native device (drawn with its hvi and nvt layers, drc clean with the
  3.3 V rules); its rating is checked by no row.
- The coil's Q and shunt are estimates (range_margin's 3 % is the room for them). buf50's header states
  7.5 mA measured at tt with the first bias cell; ib_buf is now 89.2 uA at tt (scratch op, 21 Dec
  20:41), about 6.2 mA by the x70 mirror.

## cmldiv_a

Cell cells/cmldiv_a.sp, drawn by layout/cmldiv_a.tcl, own configuration signoff/cmldiv_a.toml
(row sensitivity, at most 200 mV from 3.9 to 6.0 GHz).

### Choices

Tail-less static CML master-slave /2 (cells/cmldiv_a.sp gives each size's reason): clock through
200 fF MIM a side, gates at vb_div through ~19 kOhm (corner 42 MHz); clock switches 8 um following
the vb_div replica (50 uA/um), tracking pairs 6 um, cross pairs 3 um (half the tracking pair: the
latch follows its input and runs on its own, so its sensitivity curve centres in the range), loads
3/0.15 um triode PMOS (~1 kOhm: loop gain above one, 0.6 V peak a side). **The drawing (third
review, T6, T7)**, in layout/cmldiv_a.tcl's header: one NMOS row of six mirrored pairs, every source
and drain a via1 column along its whole width under metal2 and metal3 straps, master and slave
sharing rows, no antiphase neighbours among the gate tracks, metal4 over the row (attempts below).

### Design failures and fixes

- **Latch feedback of the wrong sign** (a non-inverting ring latched): master tracking gates
  crossed. **Loads too strong** (PMOS 8 to 12 um: gain below one; 4 to 6 um: latches too strong
  against the tracking pairs): 3/0.15 um with cross pairs at half the tracking pairs.
- **vb_div below 0.65 V stops the dividers** (0.47 mA with a 0.6 V stub). The replica gives about
  0.8 V; the chain divides 3.8 to 6.2 GHz for vb_div 0.7 to 0.9 V at tt (scratch, 20 Dec).
- **T7: one via1 cut a terminal** in the first drawing (0.38 to 0.43 mA through each switch and
  load terminal against 0.29 mA a cut at 90 C) and 0.23 um metal1 stubs: the redrawing; worst use
  83 % of a rating at 125 C (Drawn blocks: layout practice).
- **Source resistance of the clock switches**: 18.4 to 18.9 Ohm in the first drawing; 11.8 to 11.9
  Ohm redrawn (of which 10.8 is Magic's terminal resistance; 21 Dec 19:46, kept over cmldiv_b's
  flow's 17.8 to 18.3 Ohm at 19:35).

### Redrawn: cmldiv_a (third review, T6, T7): sensitivity at slow, attempts

The first drawing gave 57.5 / 110 / 35 mV (tt / slow / fast, 21 Dec 13:00 to 13:36); the redrawing
for T7 first lost that. Cause throughout: the load nodes set the top frequency, and wide straps
carry capacitance in proportion to their length and their neighbours; cure: short straps, no
antiphase neighbours. Load-node wiring is the extracted capacitance on mp, mn, outp, outn (first
drawing 15.3 to 16.3 fF).
1. Straps up to nine metal3 rows, one net a row, gates joined at both ends (commit 89d7d32): 170 mV
   at tt, 1000 mV at slow (5.7 and 6.0 GHz did not divide; 21 Dec 19:31 to 19:35); 24.4 to 27.3 fF.
2. Master and slave sharing rows, facing straps of one net (ce0b304): 237.5 mV at slow; 21.2 to
   21.7 fF. 3. Switch-node rows under the NMOS row (95a8e40): 215 mV at slow; 19.5 to 20.9 fF.
4. The metal4 jumps over the row instead of at its ends, where mp ran 0.4 um beside mn for 20 um
   (6f0b6e4): 147.5 mV at slow (scratch); 18.5 to 19.8 fF.
5. The clock switches' top contacts left unwired (9b8e656): 132.5 mV at slow. Joining them to the
   clock tracks cost 5.5 fF on cp and cn, more than the gate resistance it saved: with lumped gate
   resistors (poly 48.2 Ohm/sq, /3 one end, /12 both) 192.5 mV joined, 177.5 unjoined at slow
   (scratch, 21 Dec 19:44 to 19:46).
Signed off: `signoff run signoff/cmldiv_a.toml` (9b8e656, 21 Dec 19:46 to 19:48, and again on
137f2c8): SIGNOFF PASS, drc 0, lvs match, pex 142.1 fF, 1697.1 um2, 57.5 / 132.5 / 35 mV. Kept in
every later CI run (README, 9d8f4d9).

### Open

- Gate resistance is not in the row (capacitance-only extraction): 45 mV at slow in the lumped
  estimate above; multi-finger clock switches would cut it (a schematic change, not made). Own check
  (a) took the vb_div replica at ff, 125 C; the bias cell itself there was not simulated with it.

## cmldiv_b

Cell cells/cmldiv_b.sp (the same circuit at half the widths, 100 fF coupling: its clock is
cmldiv_a's large output at 2.4 GHz), drawn by layout/cmldiv_b.tcl, own configuration
signoff/cmldiv_b.toml (row sensitivity at most 300 mV from 1.9 to 3.1 GHz).

### Redrawn: cmldiv_b (third review, T6, T7)

**The drawing** (layout/cmldiv_b.tcl's header gives its floor plan, straps and cut counts; 1007.8
um2): vss a 1.4 um metal2 track right above the switch row, carrying the port, each switch source
rising into it on its own strap with no cut between; every current-carrying stub lands on its track
with four via1 cuts; each clock-switch source has a second contact column (attempt 3 below).
**Currents against ratings (own check (a))**, sized from the extracted block (ff, 1.89 V, 125 C,
3.1 GHz: 0.289 mA in a switch, 0.898 mA in all); the first sizing, from the schematic's 0.232 mA,
fell short (three via1 cuts, 0.246 mA at 125 C). Largest use: a switch drain's four via1 cuts, 0.292
of 0.33 mA; vss track and vdd rail 0.902 of 1.11 mA (scratch, 21 Dec 19:57 and 22 Dec 01:13). vss
is joined on the metal2 track, at the port: one spine's eight cuts (0.66 mA) would not carry it.

**Sensitivity.** The worst lies at 1.9 GHz, the range's low end: the drawn latches run on their own
at 2.00 GHz (2.33 first drawing, 4.95 GHz on the bare schematic; scratch, 21 Dec 19:44), so the
extracted block is more sensitive there than its schematic. Signed off 50 / 65 / 57.5 mV (tt / slow
/ fast), pex 107.4 fF (`signoff run signoff/cmldiv_b.toml -j 1`, commit 9b6240a, 22 Dec 01:14 to
01:18; the same in the CI run of 9d8f4d9).

#### The clock switches' source resistance (third review, T6: under 20 Ohm): attempts

Magic's extraction with resistance (Drawn blocks: layout practice), each switch source to the vss
port. First drawing 127 to 138 Ohm (93.7 to 104.6 of it wiring: a 0.3 um track, one cut an end).
1. **The vss track and straps above** (commit 3397b51, 21 Dec): 23.31 to 23.45 Ohm, of which wiring
   2.34 to 2.48; the rest the 4 um single-finger source (one licon column, 185 Ohm a cut in Magic's
   technology file, plus the terminal's 4.35 Ohm). Lumped in series, the sensitivity stayed 57.5 /
   65 mV (tt / slow, scratch, 21 Dec 19:40 to 19:44). Missed by 3.3 Ohm.
2. **Switches w 5** (scratch patch, never committed; 21 Dec 19:46 to 20:10): the generator's device
   alone reads 19.04 Ohm at w 5, 22.17 as 2 x 2 fingers, 28.56 as 4 x 1 (fingers do not lengthen the
   contacted source). In the block the extraction switched to its ladder model of the source: 91.0
   to 91.2 Ohm; the slow sensitivity rose from 65 to 95 mV and cmldiv_a's load by 2.2 fF a side, for
   2.7 Ohm saved on an even-current reading. Reverted to w 4.
3. **A second contact column on each source's outer side** (commit 1be3c0a, 22 Dec 01:03 to 01:19;
   rings 0.36 um further out, `set_x_to_guard` 0.785; a source now 22 licon, 22 mcon, 24 via1
   cuts): the extraction keeps its lumped model, 16 contact resistors a node: **16.04 to 16.24 Ohm,
   met** (wiring 1.28 to 1.48); sensitivity, drc, lvs unchanged frequency for frequency. A third
   column would save 1 Ohm more: not taken. Device alone (22 Dec 01:04 to 01:12): a merged 0.51 um
   contact area reads as one resistor (21.16 Ohm; attempt 2's 20.25 was that drawing); 2 x 2 with
   second columns 22.05 (ladder).

## cml2cmos

Cell cells/cml2cmos.sp, drawn by layout/cml2cmos.tcl, own configuration signoff/cml2cmos.toml
(row sensitivity at most 300 mV, 0.9 to 1.6 GHz). 60 fF MIM into an inverter self-biased by a ~60
kOhm res_high_po, then a buffer inverter; inn drives an identical capacitor, inverter and a dummy
buffer (output outd, unloaded), so cmldiv_b sees equal loads. All eight transistors 0.84 / 1.68 um
(first inverters twice the minimum, below), the halves drawn as exact mirror images, rails 1.0 um of
metal1, every source reaching its rail in metal1 (no via in a supply path).

### Redrawn: cml2cmos (third review, T6, T7): sensitivity at slow, attempts

Cause: b must slew the buffer's gates plus its drawn wiring and junctions at 1.6 GHz; the minimum
first inverter had too little current at ss, 1.71 V, 125 C (192.5 mV on the schematic alone).
1. b drawn as short as it goes (21 Dec 13:00 to 13:36): 335 to 327.5 mV. Missed.
2a. A dummy buffer on bd alone, no wiring (netlist trial on attempt 1's extraction, 21 Dec 19:33):
   327.5 mV: the dummy matters for the inputs' symmetry, not for the row.
2. First inverters doubled, dummy buffer drawn, rails 1 um (`signoff run signoff/cml2cmos.toml`,
   commit 911549b, 21 Dec 19:34): SIGNOFF PASS, 110 / **140** / 72.5 mV, pex 31.3 fF, 501.6 um2.
   Met; signed off the same (CI run of 9d8f4d9).

Other figures (scratch, 21 Dec 19:28 to 19:35, extracted): 84.5 uA converting 1.2 GHz at tt (+26.9
over the first drawing); 252.4 uA at ff, 1.89 V, 125 C with no input, the largest (budget 0.6 mA).
Source to rail 118 / 137 Ohm (NMOS / PMOS), nearly all the pad's own contacts. Inputs' large-signal
admittance 78.8 against 78.5 uS (the first drawing 13 % apart). Open: outd is unloaded, so inn's
small-signal conductance stays 40 % under inp's at the self-biased point (57.7 against 34.8 uS;
large signal equal); 8 fF on outd would cost about 18 uA.

## tspcdiv

Cell cells/tspcdiv.sp (nine-transistor TSPC /2; its header gives its stages and start). Three in the
chain (f/8 to f/32), one as fb/2 for the logic. From each of the 8 states of (a, b, q), at 150 MHz,
1.6 and 2.4 GHz, at tt, slow, fast: 7 output periods in the last 14 input periods (scratch, 20 Dec).
Open: **the fb/2 divider's load alternates fb's period** by about +-5 ps (about 14 ps at ss, -40 C,
1.71 V, 4.93 GHz: the model's chain-fit failure): a sideband at fref/2, -70.8 / -66.7 / -71.0 dBc
(tt / slow / fast, CI run of 9d8f4d9) against -87.5 / -72.0 / -93.9 at fref; a buffer on fb before
the fb/2 divider would remove it (clkbuf buffers fb_half, not fb). The locked detector phase
alternates about 6 ps a cycle (-19.3 / -13.3 ps, loop bench at tt, 20 Dec 15:52; -10.3 / -16.3 at
7a5458b, 22 Dec 20:21); that run's sideband and the hand estimate (+-1.4 fC a cycle on C2) are in
the review table (fourth review, lesser); the datasheet names the sideband.

## clkbuf

Cell cells/clkbuf.sp (fourth review; its header gives why): clk_logic and fb_half were a tspcdiv's
dynamic q driving the clock tree; each now leaves through two static inverters (xbref after xtref,
xbfb after xtfb in top/powlo_analog.sp; ports unchanged; in the TSPC ammeter). First inverter the
tspcdiv's own output devices (3 fF on q, against the 7.4 fF of the clkbuf_16 it drove before);
second fan-out 4 into a design load of 50 fF. `make clkbuf-delay` (22 Dec 19:46) at 50 fF, tt, rise
/ fall: ref -> clk 0.229 / 0.189 ns, edges 0.130 / 0.078 ns, drive 1.07 / 0.69 kOhm; slow and fast
in constraint.sdc's comments, whose clock-source lines they set. The 40 ps duty shift is nothing
against fb_half's 11 ns. fit.py's and noise.py's chains carry it. Model bench at tt with it
(1bfbc3b, 20:04 to 20:21): div.delay_s 0.686 ns, every row met. Open: no buffer delay in the model.

## phase_check

Cell cells/phase_check.sp (ports vdd vss up dn pe_clr pe_wide), beside the pfd in
top/powlo_analog.sp (third review, T5: no transistor cell drove review L7's pe_wide); bench
`pcheck` (the pfd's own drive into the pump, the check and its dummy, bisection on the pulse width
to 6 ps; row phase_check_width, 0.8 to 1.25 ns).

### Choices

The cell's header gives the circuit (an RC timer onto an lvt gate, a ratio trip, a latch; width
Rt Ct ln 2 plus the gates' delay) and why its spread holds. Beside it:
- Ct is the gate of an lvt PMOS: gate oxide moves little (an nfet gate of 10 um2 at 1.8 V: 81.0 to
  82.4 fF over the five corners, against 180 to 234 fF for a 100 um2 MIM, which moves with the
  resistors; scratch AC deck); Rt's +-15 % process spread is what is left.
- The comparator's tail is a switch on en = x AND NOT pe_clr, so its 0.1 mA flows only while a pulse
  is timed. A second phase_check on upb and dnb, cleared for good, output open, gives the
  complements the same load, so each true/complement pair turns over together.

Signed off: width in the review table (T5; CI run of 9d8f4d9), margins 6.9 % at fast and 5.5 % at
slow. The narrowest stays above the widest relock pulse of the review's hand estimate (0.75 ns with
the reset pulse at its widest; the bench measured the reset pulse at up to 0.398 ns, slow_cold, 21
Dec 20:44). Power (scratch at tt, 21 Dec 20:54): 16.3 uA with 0.26 ns pulses every cycle, the dummy
20.2 uA: about 37 uA for the two at lock. The logic bench's pump-dead case runs at 0.855 and 1.181
ns (the logic); the model bench fits the width at its corner (fit.py, phase_check_width).

### Design failures and fixes (scratch decks, 21 Dec, ideal pulses unless said)

- **Comparator too slow**: a 10 uA tail from an own bias never set within a 1.5 ns pulse at slow:
  more current, only while timing. **Switched tail starved by its own bias** (its diode node pulled
  0.75 to 0.55 V as the switch closed: no set at slow): the tail is the switch alone.
- **Width 16 % longer hot than cold** with Ct a regular-threshold PMOS (1.260 ns slow, 1.085
  slow_cold): cold at ss its gate sat near threshold at the trip. An lvt PMOS: 1.311 against 1.313
  ns at slow and slow_cold (ideal drive).
- **A stronger pair made it worse** (extra gate on the timing node): reverted. **vref's decoupling
  was an off transistor** (vref dipped 25 to 60 mV as the tail switched on): a gate capacitor; Ct w
  3.05. **The dummy's pair drew 0.1 mA all the time** (upb, dnb high but for the pulses): its tail
  on en = x AND NOT pe_clr, pe_clr high; now resolving shorter pulses (0.801 ns at fast): Ct w 3.3.
  **The bench's pfd started half set** (dn pulses of 5.9 ns): .ic on its two states, as pfdcp.

## The divider chain

Chain: tank, cmldiv_a, cmldiv_b, cml2cmos, tspcdiv x3, fb (f/32). Benches (headers give their
settings): benches/chain.sp (row divider_chain, the oscillator fixture at three settings) and
benches/chain_sine.sp (the design review's R2 sweep, 3.8 to 6.2 GHz ideal sine), both on
benches/fixtures/divider_chain.sp, counted by benches/chain_count.py. Signed off: miscounts 0 at
tt, slow, fast on the extracted blocks (CI run of 9d8f4d9). Supply currents at tt extracted:
cmldiv_a 1.507, cmldiv_b 0.710, cml2cmos 0.061 mA (chain at tt, 21 Dec 20:10, the first drawings;
the redrawn cmldiv_a 1.506 mA, chain on a scratch configuration, 21 Dec 19:55).

### Design failures and fixes

- **Symmetric equilibrium in simulation** (an exactly symmetric deck never leaves the latches'
  symmetric state): a 20 aC kick (1 uA, 20 ps) into each CML stage's outp in every chain deck.
- **Endless transient operating point** (fast, codes 31 and 16, under ngbehavior=hsa): Newton,
  gmin and source stepping failed and ngspice's optran never ended with the tank. `itl1=1000
  gminsteps=50 srcsteps=50` cured fast but broke slow. Fix: `srcsteps=50` alone and `optran 1 1 1
  10p 1n 0`, so a failure ends the run instead of hanging it.
- **Start-up settling read as a miscount** (32.024 from a short first period): two fb edges
  skipped, an even number of fb periods counted (the fb/2 divider's load alternates the period).
- **The sweep as a plain deck costs more**: one deck cannot drop the bias cell (`.if` on a
  parameter breaks the kit's files, "Undefined parameter [rrdl]"), so it stays in the sweep on its
  own supply with vb_div held by a source at its operating point: about 1.55x the former script's
  cost a point (scratch, 21 Dec 20:20); figures within 1 % at three corners, counts to the digit (21
  Dec 20:08 to 20:29). The chain bench's wall time is longer than before: not met.

### Open

- The chain deck's operating point at fast fell back to ngspice's transient, as the loop's had
  (CI run of 495c45b); its filter nodes are set by .ic, the tail gate and vmid are not. Not changed.
- No .noise run of the chain was made; the model's jitter by source gives the dividers 0.128 ps at
  tt (CI run of 9d8f4d9) against the architecture's 0.35 ps for dividers, converter and detector.

## Drawn blocks: layout practice

cmldiv_a, cmldiv_b, cml2cmos and the oscillator (vco) are each drawn by layout/CELL.tcl: Magic placing the kit's
generators with `magic::gencell`, wired with explicit rectangles and vias. `make gds` builds the
GDS (a prerequisite of `make lock` and `make test`: signoff and a `layout` key build nothing);
`make layout` adds the PNGs. Every synthesizer bench simulates their Magic extraction (capacitance
only). Each has its own signoff/CELL.toml (drc, lvs, pex, row sensitivity) and deck
benches/sens_CELL.sp (its header gives the search): an exact count of four thresholds' crossings
plus a phase test, since free-running latches would pass a count.

**Currents against ratings (own check (a); signoff does not judge it).** Ratings: the kit's
technology LEF (sky130_fd_sc_hd, nominal), DCCURRENTDENSITY AVERAGE at Tj = 90 C (mcon 0.36, via1
0.29, via2 0.48 mA a cut; metal1, metal2 2.8 mA/um, metal3 6.8 mA/um), taken to 125 C by Black's law
at equal life (Ea 0.9 eV, current exponent 2: x0.282: mcon 0.102, via1 0.082, via2 0.136 mA a cut;
metal1/2 0.79, metal3 1.92 mA/um). The LEF rates no li1 or licon. Currents from a scratch deck on
the extracted block at ff, 1.89 V, 125 C (the corner of largest current at 125 C), a 0 V source in
each terminal, averages over 32 or more cycles; RMS stayed under the LEF's ACCURRENTDENSITY RMS (6.1
mA/um): the average binds. Largest uses: cmldiv_a 83 % (the shared vss strap of XS5 and XS6 and the
shared vdd strap of XL3 and XL4, 0.92 mA in 1.4 um of metal2; 21 Dec 19:51); cmldiv_b 0.292 of 0.33
mA (cmldiv_b); cml2cmos 35 %.

**Source resistance (own check (b)).** Magic's extraction with resistance on a flattened copy
(`extract do resistance`, `extract all`, `ext2sim labels on`, `ext2sim`, `extresist tolerance 1`,
`extresist all`, `ext2spice extresist on`), the network solved from each source terminal to the
port's node. Magic's technology file gives 185 Ohm a diffusion contact; with it the flow reproduces
the third review's figures for the first drawings (18 Ohm cmldiv_a, 127 to 138 Ohm cmldiv_b).

### Design failures met while drawing (cause, fix)

- Magic with -dnull sets no edit cell after `load`: `select top cell; edit` after it. A rerun drew
  over the previous .mag: the script deletes its .mag and .gds first.
- Guard rings of unequal-width devices overlapped in part (refused between subcells): groups of
  equal width 0.3 to 0.45 um apart, rings bridged by local interconnect or strapped to vss.
- A MIM top plate's via stack broke capm.11 and capm.2b_a: the via 1.9 um clear, its metal3 pad
  enlarged (met3.6). PMOS wells 0.6 um apart broke nwell.2a: one n-well under the four PMOS.
- Port labels on a generator's own shapes were not seen: labels on top-cell shapes. One-sided gate
  contacts shift a generator's drawing: placed by its FIXED_BBOX origin.
- A bent res_high_po extracted at 60.23 um against 64: six legs of 11.25 um on the 0.01 um grid. In
  the sensitivity deck a crossing at the window's edge gave 147.5 mV for 80 (cmldiv_b at slow):
  each run now `reset` and its window clear of the thresholds at both ends.
- **The bias-start decks on the extracted dividers** (the model's fits, 21 Dec 21:30): with no
  clock the drawn latches ran on their own during the 10 us ramp, so a picosecond step ran for
  microseconds (over 30 minutes). Fix: the dividers' input networks in their place (fixtures
  cmldiv_a_input.sp, cmldiv_b_input.sp): 2817 to 2888 points a deck (CI run of 29d1a66).

### Schematic against extracted, side by side

At tt, schematic (no wire loads) against extraction (scratch, 21 Dec; sensitivity: own config):

| block | supply current | input load a side | sensitivity, worst at tt | delay |
|---|---|---|---|---|
| cmldiv_a (4.8 GHz) | 1.40 / 1.60 mA | 20.2 / 32.5 fF | 50 / 57.5 mV (slow 72.5 / 132.5) | 35 / 60 ps |
| cmldiv_b (2.4 GHz) | 0.628 / 0.748 mA | 10.5 / 17.2 fF | 95 / 50 mV | 36.7 / 67.5 ps |
| cml2cmos (1.2 GHz) | 56.4 / 84.5 uA | 3.20 / 9.20 fF (large signal) | 50 / 110 mV | 94.1 / 149.5 ps rising |

Delay and input load come from the drawn wiring on the load and gate nodes (pex 142.1, 108.5, 31.3
fF) and cmldiv_a's capacitor top-plate exits (9.65 fF across each): a CML latch's delay is its load
resistance times that capacitance. The CML dividers' current, likely (not checked): with more
capacitance the pairs spend longer with both sides conducting, drawing more and swinging less
(cmldiv_a 1.46 to 1.24 V). cml2cmos compares the schematic before its redraw's circuit change (the
doubled first inverters and the dummy buffer are most of the +28 uA). cmldiv_b: its section.

The loop on the drawing, step_error_pct at tt / slow / fast: 11.00 / 8.36 / 11.41 % on schematics
with estimated wire loads (CI run of 9ad258b), 10.95 / 8.01 / 12.06 extracted with that oscillator
(loop bench, 21 Dec 19:24 to 20:59): the drawing left it where it was; the oscillator's repairs
moved it (model_agreement below; likely, not checked: vtune steps move charge through the
varactors' 5 kOhm gate resistors onto their 0.8 MHz bias filter, a slow part the model's static
f(vtune) lacks). Analog power at tt fell 27.41 to 25.80 mW with ib_vco from core P.

### The oscillator drawn (layout/vco.tcl)

Every device of cells/vco.sp from the kit's generators through `magic::gencell`, wired with
explicit rectangles and vias (the script's header gives the floor plan; its size table mirrors
cells/vco.sp, one line a device group). 112 x 341 um (vco.area_um2 38252 in the kept drawing's signoff run); 112 x 349 um (39106) since the bank switches' 6.8 um fingers (below).

**Choices.**

- **Floor plan**: the tank buses at x = +-53 um (metal4 under metal5, 6 um, via4 along their whole
  length) from the top edge, the coil's two ports, down to the pair; between each bus and the
  devices a channel of vertical metal2 lines (vss, vtune, vb1, vb2, vb3, vpl, and the band lines b0
  to b2 left, b3 and b4 right); rows from the top: the fixed MIM on the axis, the bank MSB first (the
  largest capacitors nearest the coil's ports), the three varactor groups, the pair, the tail; the
  bias block (ladder, filters, XRt, their MIMs) under the buses.
- **Symmetry**: every tank device left of the axis is on tankp and its mirror image right of it on
  tankn (MIMs placed mirrored, so the bottom plate's via3 strip faces the axis on both sides). Not
  mirrored: the bank switch (xp on its upper comb, xn on its lower: one device with alternate
  fingers), the bbar inverter (one a bit), the order of the pair's two tank tracks above and below
  it (full-width tracks of two nets cannot be mirror images; each is one track of each net).
- **Pair**: a cross-quad of half devices (W 30, nf 6 each): XM1_1 top left, XM2_1 top right, XM2_2
  bottom left, XM1_2 bottom right, so the left half is the right half's mirror image with tankp and
  tankn exchanged; sources to a middle bar (tail), drains outward to bars reaching two metal3 tracks
  each side (tankp, tankn) that run to the buses; gates on the outer sides, to the other net's track.
  lvs merges the halves (W 60, nf 12).
- **Tail**: two halves (W 80, nf 20) either side of the diode XMd at the axis; drains (even columns,
  the outermost included, so the gate drops on the outer sides run clear) up to a bar, via2 and
  via3 to a 5 um metal4 strap up the axis to the pair's middle bar; sources down to the vss line.
- **Bank row**: XCpk (top plate metal4 to the bus, bottom plate xpk), the plate resistors as three
  7 um segments in series each side (lvs merges series segments), the switch on the axis, the bbar
  inverter under it (its NMOS gate on the switch's gate drop, its PMOS in its own n-well at vpl, left
  of the switch ring's drop). Each row's lines (bb, b, vss, vpl) run under it, 1.5 um or more from
  any MIM. Room: each row is sized from the table for its MIM with 40 % more area and its switch
  with 40 % wider fingers; the fixed MIM's row for 50 % more area.
- **Varactor row**: the coupling MIM, its gate resistor, the varactor (gate spine toward the MIM,
  every source and drain on one bar, vtune); group 3 is nfet_03v3_nvt (the generator's hvi and nvt
  layers; drc clean with the 3.3 V rules).
- **Resistors**: straight res_high_po_0p35 segments, one generator cell each, joined by metal2: the
  ladder as 2 x 26.8, 17.2, 13.4, 23.0, 4 x 21.05 um (exact lengths, so the taps keep their
  fractions), filters 4 x 25, XRt 4 x 17.5, gate resistors 5. Their rings tie to vss through the
  substrate only.
- **MIMs over 30 um a side** (the generator's limit): XCt as four 22.35 um units, each filter as four
  15.5 um units (cells/vco.sp: m=4, same area; the perimeter term adds about 1 % to the filters).
  The bias MIMs' bottom plates are one metal3 slab on vss; each row's top plates rise in metal4 to a
  line over the row and a strap to band B (via4 on a top plate is refused over its via3 array).
- **Wire loads** (Cwp, Cwn, Cwt, Cwv) left cells/vco.sp: the extraction carries the wiring.

**Capacitance the drawing adds** (pex netlist of 5961dcc, build/signoff/vco/netlists/vco.spice)

| net | total | largest parts (fF) |
|---|---|---|
| tankp | 200.3 fF | vss 73.0, tankn 25.2, tail 24.2, gp1 16.2, xp4 13.7, gp3 12.9, gp2 11.9 |
| tankn | 201.8 fF | vss 77.9, tankp 25.2, tail 22.9, gn1 16.2, xn4 13.7, gn3 12.9, gn2 11.9 |
| gp1 / gn1 | 28.6 / 28.4 | tank 16.2, vss 8.0 / 8.5, vtune 3.5 |
| gp2 / gn2 | 22.7 / 22.7 | tank 11.9, vss 7.1, vtune 3.1 |
| gp3 / gn3 | 30.7 / 30.7 | tank 12.9, vss 9.1, vtune 8.0 |
| xp4 / xn4 (MSB switch nodes) | 52.0 / 51.4 | each other 23.4, tank 13.7, vss 10.1 / 8.8 |
| tail | 103.6 | vss 37.6, tankp 24.2, tankn 22.9, gt 18.7 |
| vtune | 156.3 | vss 107.0, vb1 12.6, gp3 / gn3 8.0 each |

Against the schematic's 15 fF a side: about 200 fF a side on the tank, of which about 75 fF to vss
(buses, the MIMs' metal4 bands over the channels, the tracks), 25 fF across the tank (counts twice
to the tank's virtual ground) and 24 fF to the tail (the pair's interleaved source and drain straps:
metal1 and metal2 0.16 um apart along every finger). On the switch nodes the same straps put 23 fF
between xp4 and xn4, which raises the off bank's capacitance. Where to cut next (not tried): the
straps inside the switches on metal1 only (a via at each finger's end), narrower top-plate bands,
buses without metal5 over the channels.

**Currents against ratings (own check (a); signoff does not judge it; as for the dividers, the third review, T7).**

Scratch deck build/scratch_cur/run.sp (23 Dec 01:51 to 01:53): the osc bench's fixtures on the
extraction of 5961dcc at ff, 1.89 V, 125 C (low R and C), 0 V sources at the coil's two ports, in the
fixed MIM's, the MSB's left MIM's and group 1's left coupling MIM's top plates; code 31 at vtune
0.5 V (4.339 GHz, the MSB on) and code 0 at 1.3 V (4.917 GHz, the largest swing: tankp 1.315 to
2.432 V); averages, RMS and peaks over 6 to 12 ns. Tail 4.07 mA (the ports' averages, 2.02 + 2.05
at code 31). Ratings at 125 C as in "Drawn blocks: layout practice" (the LEF's averages x0.282: via1
0.082, via2 0.136, via3 0.135, via4 0.70 mA a cut; metal1/2 0.79, metal3/4 1.92, metal5 2.87
mA/um); RMS: the LEF's ACCURRENTDENSITY RMS (metal1/2 6.1, metal3/4 14.9, metal5 22.34 mA/um at 90 C,
a heating limit, not derated).

Which rating: the bus, the pair's tracks and straps and the tail carry the tail's DC under the AC,
so the average binds them (electromigration) and the RMS is checked for heating; the capacitor
branches (fixed MIM, bank, varactor couplings) pass no DC, so their average is zero and only the RMS
applies: the LEF rates metal by RMS, vias only by average, so their cuts are listed, not rated.

| terminal / path | avg | peak | RMS | rating | use |
|---|---|---|---|---|---|
| coil port to tank bus (m4 + m5, 6 um) | 2.02 mA (code 31) | 24.6 mA (code 0) | 16.0 mA (code 0) | 28.7 mA avg; 223 mA RMS | 7.0 %; 7.2 % |
| pair track to bus (m3 1.0 um), one half device | 1.02 mA | | | 1.92 mA | 53 % |
| its via3 at the bus (28 cuts) | 1.02 mA | | | 3.78 mA | 27 % |
| its via2 on the drain bar (12 cuts) | 1.02 mA | | | 1.63 mA | 63 % |
| pair drain column (m1 0.29 + m2 0.32 in the device) | 0.34 mA | | | 0.48 mA | 71 % |
| pair drain strap beyond the device (m2 0.7 um) | 0.34 mA | | | 0.55 mA | 62 % |
| tail strap via3 arrays (36 cuts each end) | 4.07 mA | | | 4.86 mA | **84 %** (worst) |
| tail strap (m4 5 um) | 4.07 mA | | | 9.6 mA | 42 % |
| pair middle bar via2 (78 cuts) | 4.07 mA | | | 10.6 mA | 38 % |
| tail drain or source column (m1 + m2, 12 via1) | 0.20 mA | | | 0.48 mA; 0.98 mA | 42 %; 21 % |
| vss line to the port (m3 3.0 um, 01cd33e) | 4.07 mA | | | 5.76 mA | 71 % (1.4 um: 151 %, failure 8) |
| MSB MIM and switch track (m3 1.6 um), code 31 | 0 | 4.02 mA | 2.85 mA | 23.8 mA RMS | 12 % (2.07 mA, 9 %, in the first deck; 2.85 in the refingering's deck on the same extraction, below) |
| fixed MIM's bands (m4 12.3 um), code 0 | 0 | 10.75 mA | 7.44 mA | 184 mA RMS | 4 % |
| group 1 coupling MIM, code 31 | 0 | | 0.35 mA | | small |

**The tank wiring's series resistance and the swing it costs (hand estimate).**

From the drawing's squares and the LEF's sheet resistances (metal4 0.047, metal5 0.0285 Ohm/sq;
via3 3.41 Ohm a cut): the bus, metal4 under metal5 6 um wide, 3.0 mOhm/um; from the coil's port to
the fixed MIM 0.03 Ohm plus its band 0.17 (top plate) / 0.16 (bottom plate with its via3); to the
MSB 0.08 + band 0.05; to bit 0 0.29 + 0.29; to the varactor couplings 0.34 to 0.45 + 0.05; each bank
bit's switch-node tracks 0.49 (MSB) to 0.97 Ohm (LSB) a side, in series with its switch (9 to 146
Ohm); to the pair 0.48 Ohm of bus and 2.2 to 2.5 Ohm of its 1 um metal3 tracks (they carry the pair's
few mA, not the tank's circulating current). Weighting each branch by its share of the tank's
current (shares by capacitance, all bits on; the fixed MIM counts twice, it lies across the tank),
the wiring is 0.13 Ohm a side in series with the tank's capacitance (0.15 Ohm at code 0), 0.26 to
0.30 Ohm differential against the coil's 4.52 Ohm (wL/Q at Q 10): 6 to 7 % of the coil's loss. As a
parallel loss, (wL)^2/R = 7.9 kOhm against the coil's Rp of 452 Ohm: Rp falls to 428 Ohm, and the
swing, set by Rp at the tail's fixed current, by about 5 %. Checked by a scratch run
(build/scratch_swing/run.sp, 23 Dec 02:30): the osc bench's fixtures on the extraction of 5961dcc at
tt, code 0, vtune 1.3 V, with 0.149 Ohm added in series at each of the coil's ports: tankp's swing
1.0044 -> 0.9600 V peak to peak, 4.4 % less.

**Design failures met while drawing (cause, fix).**

1. **The left side's MIM bands across the whole cell** (drc: 88 errors): a sign flip on an already
   negative x (`$sg * ($CL + 0.3)`). Fix: `-$sg`. The gate track of the varactors had the same slip.
2. **via2 pads 0.48 um wide on 0.48 um-pitch drops** (met2.2): via2's metal2 pad 0.32 x 0.48 (the
   0.085 um end enclosure along the drop).
3. **via4 on a MIM's top plate** refused over the generator's via3 array ("can't overlap"): each
   unit's top plate rises in metal4 to a line over its row instead.
4. **Lines within 1.34 um of a MIM** (capm.11) and a 0.12 um notch between a switch-node track and
   its plate (met3.2): rows 1 um clear of the MIMs; the track's jog covers the plate's whole margin.
5. **lvs: b2 shorted to vss**: the bbar PMOS's gate drop fell on the switch ring's vss drop (bit 2).
   Fix: the PMOS left of the ring's drop (`min($xnm - 3.4, $x0 - 2.07)`).
6. **lvs: the tank on the substrate**: the local-interconnect bridge between the pair's upper and
   lower rings reached a gate contact, because the tail block had reset `hw`. Fix: the pair's own
   half width (`$mhw(...)`).
7. **MIMs over 30 um a side** (the generator's wmax): XCt and the four filters in four units each,
   `m=4` in cells/vco.sp (lvs needs it; same area).
8. **The tail's vss line at 151 % of its rating** (4.07 mA in 1.4 um of metal3 to the port): 3.0 um.
9. **The switch-node tracks 0.6 um tall**: 1.32 Ohm on the MSB against its switch's 9 Ohm: 1.6 um
   (0.49 Ohm).
10. **The range moved down 8.7 %** on the extraction (the capacitance table above): the fixed MIM
    trimmed by the law in "The oscillator's own configuration" (above): met at five corners.

**The planted fault vco-bank-bit.**

Drawn, every bench simulates the extraction, so the patch on cells/vco.sp would no longer reach a
simulation. Remade on layout/vco.tcl (bit 3's switch gate, and its inverter's NMOS gate on the same
drop, on the row's vss line) with `build = "make gds"` in its [[fault]]: the patched drawing is drc
clean in Magic and its extraction has all 16 fingers of bit 3's switch on vss (scratch, 02:12). On a
patched copy of commit 01cd33e (`make gds`, then `signoff sim signoff/powlo.toml vco --corner tt`, 23
Dec 02:15 to 02:42): band_overlap -154.25 % at tt (limit 25): caught there. The other four corners
and signoff's own faults check (which builds with `make gds` in its copy) not run.

**Open.**

- Wiring capacitance: the cuts listed under the capacitance table, not tried.
- The resistor rings tie to vss through the substrate only.

### The oscillator drawn: fewer fingers where the gate is DC (23 Dec, after the CI start of b41eb41)

The CI start of b41eb41 ran past CI's limit: every synthesizer bench holds the oscillator's
extraction, which splits each finger into its own device (279 instances against 73 in the
schematic; a 6 ns oscillator deck 2.21 s against 0.73 s). Where the gate carries no RF, wider
fingers were drawn. Runs on this machine, 23 Dec 2026 (UTC), beside other runs.

#### The change and its reason

Magic's extraction splits every finger into its own device. The drawn oscillator's cell had 279
device instances, 177 of them MOSFETs, against 73 in cells/vco.sp. Every synthesizer bench holds
this cell, and CI's spec check ran past its time. Where a device's gate carries no RF, fewer and
wider fingers were meant to cost nothing in the circuit.

- **Bank switches XS0 to XS4** (gates b0 to b4, DC). Fingers went from 3.4 um to 6.8 um, so nf is
  now 1 / 2 / 4 / 8 / 16 (was 2 / 4 / 8 / 16 / 32). Each bit keeps its W. ad and as are unchanged
  (0.145 W). pd and ps follow the old rule, 2.0 + 0.6 nf, except for XS0: one finger whose two
  columns are whole, so ad 1.97 and pd 14.2, which are also the extraction's values. This removes
  31 of the extraction's devices. Kept.
- **Tail XMt** (gate on the filtered DC node gt). It was tried at nf 8 (20 um fingers, commits
  299bbae to 12771ea) and then **put back** to nf 40 (4 um fingers) in d9eb91a. See design
  failure 1.
- **Others of the same kind**: none. The mirror diode XMd has one finger and the five bbar
  inverters one each. The pair XM1/XM2 and the varactors have RF gates and were left as they were.
- **Fixed MIM XCf** trimmed by the law in its comment: 10.0 -> 9.94 um with the nf-8 tail, then
  9.97 um with the tail back at nf 40. The bank rows are taller (below), so the tank's wiring
  grew by a few fF a side.

Layout (layout/vco.tcl):
- The size table now holds the switches' new nf.
- Bit 0's single finger puts its odd column (xn0) on the outer side, next to the gate drop. That
  bit gets narrow straps and its lower via2 pad moved 0.2 um away from the drop.
- The upper and lower via2 pads now span the last even and the last odd column, so an odd nf
  works.
- The plate resistors' chain now sits below the switch's lower track:
  `yb = min(ys - rplate/6 - 1, yl - 0.6)`. See design failure 2.
- The row heights come from the existing room rules. The longer fingers (hw 3.4 um) make bits 0
  to 2 about 2 um taller each.

**Cell size**: 112 x 349 um, vco.area_um2 39106 (signoff run of 02ea73b). It was 112 x 341 um,
38252. With the 20 um tail fingers it was 112 x 365 um, 40902.

#### Device counts and simulation time

| extraction | instances | MOSFETs | capacitors | speed deck: "Total analysis time" | f |
|---|---|---|---|---|---|
| before (2f6ce89; equal to /work/scratch/speed/ext_cells.spice) | 279 | 177 | 437 | 2.21 s (the session's figure); 2.28 to 2.51 s here in 9 of 10 runs (07:57 to 09:00), one 3.96 s | 5.0186 GHz |
| tail nf 8, switches 6.8 um (12771ea's layout with XCf 10.0, i.e. 299bbae) | 216 | 114 | 408 | 1.64 to 1.67 s, 4 runs 07:57 and 08:47 | 5.0087 GHz |
| **kept: tail nf 40, switches 6.8 um (02ea73b)** | **248** | **146** | **415** | **2.01, 2.05, 2.60, 2.08, 2.03, 2.14 s** (6 runs at 08:48 and 09:00, each after an old-deck run: 2.37, 2.42, 2.37, 3.96, 2.92, 2.28 s) | 5.0191 GHz |

Old and kept decks were run alternately at 08:48 and 09:00. The medians are 2.07 s against 2.40 s
and the fastest runs 2.01 s against 2.28 s, so the kept cell takes about 12 to 14 % less time than
the old one. The nf-8 tail would have taken about 30 %
less. The cost goes roughly with the MOSFET count, about 9 ms a device on this deck. What remains
is mostly the RF devices: 24 pair fingers and 40 varactor fingers, about 0.55 s. Merging parallel
fingers in the netlist (a scratch copy of the speed deck) reached 0.89 s; drawing cannot reach that
without changing the RF devices.

#### Switch straps' resistance against Ron (the bit's Q)

Each source or drain column carries metal1 0.29 um wide (0.431 Ohm/um at the LEF's 0.125 Ohm/sq)
in parallel with metal2 0.32 um (0.391 Ohm/um), so 0.205 Ohm/um. li1 is 75 Ohm/um and can be
ignored. Over a 6.8 um finger a column is R = 1.39 Ohm (1.55 Ohm for bit 0's 0.26 um metal2).

The channel feeds each column evenly along its length. An inner column carries two fingers, an
outer column one. The straps therefore add (4 nf - 2) R / (3 nf^2) in series with the switch.

| bit | Ron (730 Ohm um / W) | straps, 6.8 um fingers | share of Ron | share at 3.4 um (before) |
|---|---|---|---|---|
| 0 (nf 1) | 107 Ohm | 1.03 Ohm | 0.96 % | 0.32 % |
| 1 (nf 2) | 53.7 | 0.70 | 1.29 % | 0.38 % |
| 2 (nf 4) | 26.8 | 0.41 | 1.51 % | 0.41 % |
| 3 (nf 8) | 13.4 | 0.22 | 1.62 % | 0.42 % |
| 4 (nf 16) | 6.71 | 0.112 | 1.67 % | 0.42 % |

The straps alone lower the bit's Q by at most 1.3 %. No metal2 strap is needed beyond the one each
column already carries.

The kit's model also gives a 6.8 um lvt finger a different Ron a um than a 3.4 um one. Scratch
operating points (build/scratch_ratio/s_*.sp, 08:20 to 08:50; Vgs = vdd, Vds 10 mV, W 6.8 as 2 x
3.4 and 1 x 6.8) give Ron x W:

| corner | 3.4 um fingers | 6.8 um fingers |
|---|---|---|
| tt | 736 Ohm um | 724 |
| slow | 1125 | 1122 |
| fast | 531 | 513 |
| fast_hot | 827 | 851 (+2.9 %) |
| slow_cold | 672 | 648 |

With the straps, the MSB's Q changes by +0.4 / -1.0 / +2.2 / **-4.0** / +2.4 % (tt / slow / fast /
fast_hot / slow_cold), so Q at fast_hot is about 25. That is just within "a few per cent". The
oscillator bench at fast_hot (below) shows the swing unchanged.

#### Currents (the currents table's rows for the tail and the bank switches)

Scratch deck build/scratch_cur2/run_fin.sp (08:49): the osc bench's fixtures on the extraction of
02ea73b at fast_hot (ff, 1.89 V, 125 C, low R and C). It has 0 V sources at the coil's two ports
and in the MSB's left MIM's top plate. Code 31 was run at vtune 0.5 V (4.444 GHz) and code 0 at
1.3 V (5.303 GHz), each read over 6 to 12 ns. The same deck on the old extraction (run_old.sp)
gives the column "before".

| terminal / path | before (2f6ce89) | kept (02ea73b) | rating | use |
|---|---|---|---|---|
| tail (both ports' averages), code 31 / code 0 | 4.07 / 4.06 mA | 4.07 / 4.06 mA | | the tail is unchanged: its rows stand as they are (strap via3 arrays 84 %, columns 0.20 mA, 42 %) |
| MSB MIM, code 31, RMS / peak | 2.85 / 4.02 mA | 2.85 / 4.01 mA | | |
| MSB switch inner column (m1 0.29 + m2 0.32 um), RMS | 0.18 mA (nf 32) | 0.36 mA (nf 16) | 3.72 mA RMS | 4.8 % -> 9.6 % |
| MSB switch strap beyond the device (m2 0.6 um), RMS | 0.18 mA | 0.36 mA | 3.66 mA | 9.7 % |
| MSB switch bar (m2 + m3, 0.6 um each), at its track end | 2.85 mA | 2.85 mA | 12.6 mA | 23 % |
| MSB MIM and switch track (m3 1.6 um), RMS | 2.85 mA | 2.85 mA | 23.8 mA | 12 % |
| bit 0's one finger, either column (m1 0.29 + m2 0.26 um), RMS | 0.09 mA (nf 2, outer) | 0.18 mA | 3.36 mA | 5 % |

The switches carry no DC (average 0), so only the RMS applies. Their via1 and via2 cuts are listed,
not rated, as the table's rule says.

The design notes' row "MSB MIM and switch track" reads 2.07 mA RMS and 2.90 mA peak. This deck
reads 2.85 and 4.02 mA on the old extraction too, so the difference is in the decks, not in this
change. The row should take 2.85 mA, which is 12 % of 23.8 mA.

With the 20 um tail (not kept), an inner tail column would carry 1.02 mA, against 0.48 mA for the
old straps. The tried layout widened each inner column's metal1 and metal2 to 0.9 um and its
strap to 2.0 um from 0.35 um inside the device, for 72 % and 65 %. It had 120 via1 cuts a column
and 24 via2 cuts on each half's vss bar (63 %). All of that left with the tail.

#### range_margin (signoff run signoff/vco.toml, -j 2 or 3; drc 0, lvs match)

| commit (layout) | time | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|---|
| 2f6ce89 (before; the landing's figures) | | 6.92 | 4.26 | 4.26 | 5.08 | 5.67 |
| 299bbae (tail nf 8, switches 6.8 um, XCf 10.0) | 07:45 to 07:52 | 6.62 | 3.99 | 4.36 | 5.16 | 5.35 |
| 12771ea (XCf 9.94) | 07:58 to 08:05 | 6.83 | 4.21 | 4.23 | 5.04 | 5.58 |
| d9eb91a (tail back to nf 40, XCf 9.94) | 08:24 to 08:34 | 7.04 | 4.39 | 4.18 | 4.99 | 5.81 |
| **02ea73b (XCf 9.97, kept)** | 08:35 to 08:47 | **6.93** | **4.27** | **4.25** | **5.06** | **5.69** |

All runs ended SIGNOFF PASS. On 02ea73b, fmin / fmax are 4.2965 / 5.2611 GHz at tt, 4.0976 /
5.1303 at slow, 4.4812 / 5.3631 at fast, 4.4433 / 5.3035 at fast_hot and 4.1297 / 5.2001 at
slow_cold.

XCf's law ("w = l shrinks about 0.10 um for each 10 fF a side") held here: 0.03 um, about 3 fF a
side, moved slow by 0.12 points and fast by 0.07.

#### Kvco at fast_hot (signoff sim signoff/powlo.toml vco --corner fast_hot)

| figure | CI start of b41eb41 | tail nf 8 (12771ea), 08:05 to 08:14 | **kept (02ea73b)**, 08:47 to 08:56 |
|---|---|---|---|
| kvco_min_mhz_v / kvco_max_mhz_v | 86.87 / 111.85 | 86.90 / 111.02 | **86.88 / 112.02** |
| kvco_1v89_min_mhz_v | 90.96 | 91.08 | **90.99** |
| kvco_1v71_min / max (band 16) | 88.53 / 109.32 | 88.80 / 108.28 | **88.55 / 109.35** |
| kvco_fine, band 16, vtune 0.5 to 1.3 V (GHz) | 4.74434, 4.76452, 4.78555, 4.80508, 4.82327 (slopes 100.9, 105.2, 97.7, 91.0 MHz/V) | 4.7431, 4.76308, 4.78402, 4.80351, 4.82172 | **4.74386, 4.76406, 4.78510, 4.80462, 4.82282 (slopes 101.0, 105.2, 97.6, 91.0 MHz/V)** |
| min_swing_mv | 848.9 | 882.3 (+3.9 %) | 846.6 |
| ivdd_ma | 11.661 | 11.864 | 11.666 |
| max_device_v (band 1, vtune 1.89 V) | 1.919 | 1.921 | 1.919 |
| pushing_mhz_v | 8.3 | 9.6 | 8.7 |
| fmin / fmax (GHz) | 4.4265 / 5.2781 | 4.4289 / 5.2753 | 4.4278 / 5.2789 |
| points_per_s (the bench's own speed figure) | 462 | 617 | 574 (the machine's load differs between these runs) |

The kept cell's figures at fast_hot equal CI's within 0.3 % (Kvco), 0.3 % (swing) and 0.04 %
(supply current). The lowest Kvco at a lock point, which sets the loop's lowest bandwidth there,
is unchanged. The bench's rows range_low, range_high, band_overlap, device_voltage, tank_swing and
supply_pushing were met in both of this branch's runs. temperature_drift printed no value at
fast_hot, the same as CI, where the row is pending.

#### Design failures

1. **A tail of 20 um fingers raised the mirror's ratio by 4 to 7 %.** Fewer fingers do not
   hold a mirror's ratio.
   - Symptom: the scratch currents deck (08:06, extraction of 12771ea, fast_hot) read a tail of
     4.23 mA against 4.07 mA on the old extraction.
   - Cause: the kit's nfet_01v8 model changes bin at 7 um of width (`nshort_model.1`, wmin 7e-6),
     and its delvto has a 7/w term. A 20 um finger therefore has a different current per um than
     the diode's 4 um finger at the same bias.
   - Measured ratio (scratch operating points build/scratch_ratio/r_*.sp, 08:10; diode W 4 L 1 at
     89 uA, Vds 1.0 V; 40 x 4 um against 8 x 20 um):
     | corner | 40 x 4 um | 8 x 20 um |
     |---|---|---|
     | tt | 39.97 | 42.00 |
     | slow | 39.86 | 42.59 |
     | fast | 40.05 | 41.68 |
     | fast_hot | 39.96 | 41.64 |
     | slow_cold | 39.96 | 42.69 |
   - Other finger widths (w_*.sp, tt / fast_hot / slow_cold): 5 um gives 39.69 / 40.23 / 39.49;
     8, 10 and 16 um are all over 41.6. So only the diode's own 4 um holds the ratio at every
     corner.
   - At fast_hot the oscillator bench read 3.9 % more swing and 0.2 mA more supply current on the
     nf-8 tail (table above).
   - Fix: the tail is back to 40 fingers of 4 um (d9eb91a). The ratio to the diode is exact by
     construction again. The speed it would have saved (about 0.3 s of the deck's 2.3 s) is not
     taken. Trimming the tail's W would leave a corner spread of -1 to +1.6 % and break "keep
     every W and L", so it was not done.
2. **lvs: XRnk 14 um in place of 21 um** (signoff extract after the first build). The fingers are
   6.8 um, so the switch's lower track fell 0.2 um below the plate resistors' bottom contacts. The
   right side's metal2 drop from that track up to XRnk_3's top then crossed the chain's bottom
   joint and shorted one segment. Fix: the chain's bottom contacts sit at least 0.6 um below the
   track (`min(..., yl - 0.6)`).
3. **drc met2.2 at bit 0** (4 errors in the first build). With one finger, the odd column's strap
   and its via2 pad lay 0.02 um from the gate drop. Fix: narrow straps for that bit and its lower
   pad moved 0.2 um away from the drop.

#### The planted fault vco-bank-bit

The patch still applied, with an offset. Its hunk now names the drawing's new line 339 (b892b7b).
The patch is otherwise unchanged: bit 3's switch gate and its bbar NMOS gate land on vss.

Check: the patch on a copy of b892b7b (scratch), `make gds` (drc 0), then `signoff sim
signoff/powlo.toml vco --corner tt` there, 08:35 to 08:56 (20 min 21 s). Result: **caught**.
band_overlap read -230.8 % (limit at least 25; the CI run of 9d8f4d9 read -125.9 to -196.5 % at
the five corners). The other rows of that run were met, except temperature_drift, which is
pending anyway (556.4 mV at tt on the faulty copy).

#### Open

- The remaining extraction cost is in the RF devices (pair and varactors), which stay as they are
  (their gates carry the RF). Since 24 Dec the project's own extraction joins them (next section).
- cells/vco.sp's XCf comment now gives 4.27 % and 4.25 %, from the run of 02ea73b. Its "4.8 GHz at
  vtune 0.83 V at typical (band 12)" is the older bench's figure and was not rechecked here.

### The oscillator's own extraction: identical parallel devices joined (24 Dec)

Why: the CI run of e88be9d took 108 min 57 s on this machine and did not finish within CI's 120
minutes; every deck that holds the oscillator simulates its 146 one-finger MOSFETs (24 pair
fingers, 40 tail fingers, 40 varactor fingers, 32 bank switch fingers, each a BSIM4 instance), and
the cost goes with the MOSFET count (the table "Device counts and simulation time" above).

What: signoff's `extracted` key names the project's own netlist for a drawn cell, which signoff
matches against the schematic (lvs) and checks against its own extraction's capacitance (pex).
`make gds` now extracts the oscillator with layout/pex.tcl (Magic: the GDS read and flattened,
every capacitance, no wire resistance, as the sign-off's own extraction reads it) and
tools/pex_merge.py joins devices that are the same model with every parameter equal and the same
nets on every terminal (drain and source swapped with their ad/pd and as/ps) into one with m.
Such devices are exact copies in parallel: one with m = N carries N times each current and charge.

Checks (24 Dec, this machine):
- The flat extraction against the one signoff handed the benches in the CI run of e88be9d: the same
  248 devices with the same parameters, and the same capacitance between every pair of named nets
  (largest difference under 1e-13 fF; 2073.71 fF in all).
- Joined: 146 MOSFETs become 39 (126 devices in all). A deck of six band points (fit_osc0's first
  three bands at vtune 0.85 and 0.95 V, the model bench's deck from that CI run, with signoff's
  ngspice settings): the same crossing times, swing and vtune to the last printed digit, 23.2 s of
  CPU against 12.0 s.
- `signoff run signoff/vco.toml` (06:14 to 06:17): pex and lvs pass on the own netlist, drc 0,
  range_margin 6.93252 / 4.27358 / 4.24722 / 5.05748 / 5.69309 % (tt / slow / fast / fast_hot /
  slow_cold), the same five values as that CI run's vco configuration; its rows took 138 s against
  269 s.
- Mismatch samples draw once for a joined device where they drew once a finger, so a sample's
  figures move a little: static_phase_error's sample 22 at tt 30.401 ps against 30.385 ps (its deck
  from that CI run, 20.5 s of CPU against 13.6 s); the own check spe-corners (below) 40.15 / 24.35
  / 26.10 / 41.17 ps worst at slow / fast / fast_hot / slow_cold against 40.16 / 24.35 / 26.10 /
  41.14 ps on the finger-by-finger netlist (24 Dec 00:41 to 01:11).

Beside it in the same landing: the oscillator bench runs no drift sweep where the bands leave a
gap (an adjacent pair with no overlap between vtune 0.5 and 1.3 V: no band holds a lock across
it, the row band_overlap fails on its own, and the drift sweep's some 140 runs a corner would read
nothing). It matters only to the planted fault vco-bank-bit, whose five oscillator corners were
the faults check's tail (23 minutes in the CI run of e88be9d): at tt on the finger-by-finger
netlist (`signoff sim ... vco --corner tt` on a patched copy, 06:10 to 06:20) the deck printed
"vco: the bands leave a gap (worst overlap -230.787 %): no drift sweep", band_overlap read
-230.787 % (caught), and no drift_mv was printed.

## The loop on transistors

### Behavioural loop and mixed decks

behav/loop.sp (ideal detector, pump and filter; oscillator 14 MHz above 4.8 GHz at vmid): locked,
lock 1.46 us, vtune 0.7834 V (expected 0.7833; 20 Dec). Mixed decks (20 Dec, tt, transistor blocks
swapped in one at a time): all locked; phase error 3.5 ps with none, 24.6 with the cp, -31.9 ps with
pfd, cp, lpf, hold_switch, bias and window_comp. Failures: in XSPICE port lists `~` inverts a port
(use `NULL`); B-sources have no atan2 (five angle doublings); the lock window began a period late.

### The loop bench

benches/loop.py and benches/looptran.py: the band search at vmid, the model's fits, then two
transistor processes side by side (review L8): the cold lock (15 + 210 + 45 reference cycles,
1.8 us; the last 0.3 us for power, spur and two phase-error windows) and the step case (1.6 us;
the reference at fb's own rate in the hold, so the loop starts at its lock point; a 100 ps step
0.3 us after release), compared with the model (row model_agreement). Choices, each from a failure:
- **Every loop transient starts from the whole loop's DC operating point** (`op`, again from the
  last answer's nodes while ngspice's fallback stood in, at most three; then .nodeset). Cause: at
  fast the transient's own operating point fell back to a 1 ns transient that left C1, vmid and the
  tail gate far from DC: vmid 0.59 V at 0.18 us, the oscillator creeping 11 MHz over 1.5 us (held
  run, 21 Dec 03:20; CI run of 495c45b). With the fix fb held at 149.79 MHz (4.7934 GHz; the direct
  search 4.7943). An answer reached by gmin stepping starts one more plain `op`: gmin stepping had
  left the pump's smpb at 1.3 mV (0.62 uV by Newton) and the transients stopped at 40 fs (22 Dec
  06:14). No .nodeset on vdd (KLU stopped: "The needed element doesn't exist").
- **The step's reference high for 40 % of its period**: with 50 % its falling edges met fb's in
  lock and the fast step stopped on "timestep too small" at 1.0345547 us (CI run of e14686d).
  **PWL corners at full precision**: at 8 digits one interval in 40 was 6 ps + n x 4 ps, which
  ngspice's step doubling met only to within rounding; the slow step stopped at 1.0030207 us (CI run
  of 3a2f282; itl4, gear, rshunt, minbreak changed nothing): no interval is such a sum to 1e-18 s.
- **vtune read as its mean over five tank periods** (1.04 ns) before each edge: vtune carries the
  tank's ripple (about +-7 mV), which a point sample takes at a phase that moves with the loop.
  **KLU**: the same figures, 18 % faster on a held run alone (21 Dec), no speed under a whole run's
  load (CI run of e14686d). `locked_pe_ps` (row locked_phase_error, third review T3): the mean
  detector phase error over the cold lock's last 0.15 us (22 edges).
- **Power by block**, each block on its own 0 V source (top/powlo_analog.sp), over the cold lock's
  last 0.3 us, plus the logic's estimate at tt (the logic). At tt (`--out build/signoff/pwtt`, 22
  Dec 06:20 to 06:49): buf50 11.552, vco core and bank 6.430, cmldiv_a 2.926, cp 1.690, cmldiv_b
  1.325, bias 1.196, pfd and phase checks 0.378, cml2cmos 0.156, tspcdiv x5 0.082, window_comp 0.055
  mW; sum 25.790 = the supply's. Signed off 26.91 mW (25.79 + 1.12, CI run of 9d8f4d9).
- **Bench time**: the first bench (2.8 us, 0.9 M points at 215 points a second) passed signoff's
  60-minute limit at tt (20 Dec 08:12): hence the transient from the operating point, a shorter
  hold, two processes, the step from its lock point.

Observed: the hold is released at an arbitrary detector phase (at fast, 4.4 ns, then 0.3 us of
cycle slips with vtune at the rail, 20 Dec). Lock on transistors 0.868 us at tt, 0.735 at fast; at
slow vtune does not settle within 2 mV before the last window (CI run of 9d8f4d9).

### Model against transistors on the step (row model_agreement): attempts

1. Model and deck released alike (tt, 20 Dec 16:00): step_error_pct 90 (row 20). The transistors'
   settled offset moved -16.4 to +2 ps over the step: the matching loop follows vctrl's relaxation.
2. The pump's share on its filter in the model (cp.share) and the design code 12 (cp): 29.6 % at tt
   (20 Dec 21:07). From 130 to 400 ns after the step the sampled vtune sat up to 12 mV above the
   model's while the frequency was only 3.8 to 4.8 mV of Kvco above: a diagnostic run (tt, 00:32)
   showed the point sample 8.8 mV above the cycle mean: the tank's ripple on vtune.
3. vtune's mean sample (27.5 to 18.1 % on that diagnostic run), the pump's capacitance on vctrl in
   the model (11.4 %), the step from its lock point: 11.0 / 8.4 % at tt / slow (CI run of e14686d),
   11.41 % at fast (CI run of 3a2f282). Met. A per-pulse charge correction from the measured
   non-linearity brought the first dip onto the transistors' but not the rest (18.3 against 18.1 %):
   not adopted. Since the third review's oscillator: 17.93 / 16.06 / 15.45 % (CI run of 9d8f4d9).

### The model on the oscillator's varactor network (goal: step error at most 10 %)

model_agreement read 8.0 to 12.1 % before the third review's filtered varactor bias and 15.5 to
17.9 % after it. The filtered bias was the likely cause named; measured, it is the smallest of three.

**The cause, measured** (runs on 042f654 and 46069b6, 23 Dec 2026; scratch decks on the corner's netlist with the kit's .spiceinit).

The brief's candidate was the varactor gates relaxing through their 100 kOhm filters onto 2 pF.
Three causes were measured; that one is the smallest.

1. **The model's f(vtune) came from an ideal vtune source (the largest).** In the loop vtune is
   the filter's R3 node with only C3 and the window comparator's inputs on it, and the tank drives
   a ripple of about 35 mV pp onto it through the varactors. Scratch decks, band 15, tt, vtune or
   vctrl at 0.9 V, 20 to 60 ns after the kick: ideal source 4.807751 GHz; through the lpf cell
   4.804400 (3.4 MHz lower at the same mean vtune); with the window comparator on vtune 4.80477;
   with the comparator and cmldiv_b loading cmldiv_a 4.80398 (cmldiv_b's 0.8 MHz; the rest of the
   chain and reltol 1e-3 with KLU changed nothing, under 2 kHz). The transistor loop's own
   oscillator in its hold ran at 4.80351 GHz at vtune 0.9003 V (fb period 6.6618 ns; loop bench at
   tt on 042f654, 00:49). So the model's grid put the lock point 43 mV below the transistors'
   (model vtune 0.8612 V against 0.899 V at tt; 52 mV at slow, 15 mV at fast in the CI start of
   916dd8d): the model's step case, released at vmid, was still slewing to its own lock point at
   the step (0.856 V rising at 1 mV per 0.1 us), and its deviation carried a tail of +5.2 mV
   against its pre-step mean to the end of the watch (4.7 mV of error, 9 % of the 50.1 mV peak,
   from 0.4 us on).
2. **vtune's capacitance while the tank swings.** lpf.cvar was the vco cell's vtune input at
   1 MHz, not oscillating (305.2 fF at tt, band 16), without the window comparator. With the
   filter's input held, vtune's mean (a tank period at a time) settles through R3 alone after a
   40 mV step with tau 5.658 ns: 378 fF on vtune, 353.0 fF less the filter's own C3 (gate deck,
   band 15, tt, 01:52 run). On the model's tt parameters (the CI start of 916dd8d with the new
   grid): 305 fF 13.05 %, 330 fF 11.89 %, 356 fF 10.65 %, 380 fF 9.50 % (with the gates' block at
   0.038 / 0.6 us). The model's first dip was 5 mV deeper than the transistors' at the same
   detector phase error (cycles 2 to 4 after the step, phase errors within 3 ps).
3. **The varactor gates' bias network (the brief's candidate).** A vtune step in the fit's
   oscillator deck (ideal source, band 15, tt, 0.9 -> 0.86 V at 1 us, watched 1 us): f moved
   -4.40 MHz within 5 ns and a further -0.15 MHz over the next microsecond; vb3 moved -2.5 mV at
   once (6 % of the step), vb2 -0.8, vb1 -0.3 mV. Fitted f(t) = f_inf - A e^(-t/tau): a = 0.037,
   tau 550 ns over 0.3 us; 0.039, 610 ns over 0.95 us. The oscillator's start-up drift from its
   operating point is small (4.80785 GHz 3 ns after the kick, 4.80775 to 4.80779 from 20 ns to 1 us).
   In the transistor loop's own step (the tt step deck rerun to 0.72 us with the tank saved):
   f per 32 tank periods against vtune's mean over the same periods, residual to the new grid:
   -565 kHz before the step, -400 kHz at the dip (vtune -52 mV) and back by 180 ns: about 165 kHz
   (2.8 % of the dip's 5.9 MHz); with the block (0.038, 0.6 us) the residual stays within -535 to
   -642 kHz. So the block halves the oscillator's share of the error; the rest of that residual
   follows vtune's level (a slope 2.6 % below the grid's between 0.85 and 0.9 V), not time.

**The block and its fit.**

vco.h: with vs, vtune as the gates' filters follow it, a = `osc.gate_share`, tau =
`osc.gate_tau_s`:

    tau dvs/dt = vtune - vs
    f = F(band, vtune - a (vtune - vs))

F the static grid. A step moves f at once by (1 - a) of its static change; the rest follows with
tau. The phase integral takes vs exactly over each 0.5 mV piece of vtune; ac.h takes it as K(s) =
Kvco (1 + s (1 - a) tau) / (1 + s tau) in G(s) and in the noise transfers.

Fits (benches/fit.py):
- `osc_curves`: the oscillator with its loop loads (vtune through R3 from a held vctrl, the window
  comparator on vtune, its bias node on a copy of the fixture's stand-in diode so it draws the bias
  cell's ib_cmp; cmldiv_b on cmldiv_a). Each point's f against vtune's mean over the same window
  (up to 11 mV off the filter's input 3 ns after the start; checked within 30 mV), carried to the
  grid point along the band's measured curve. Same decks, same cost (band 15: 16 190 points, 14 to
  20 s). At tt band 15 moved -5.7 MHz at 0.45 V, -3.6 at 0.95 V, -1.9 at 1.35 V; the slope at
  0.85 to 0.95 V from 112.7 to 116.4 MHz/V. Read 3 ns after the kick, the corrected f sits about
  0.2 MHz above its value at 20 ns; the transistor loop's oscillator sits 0.57 MHz below the new
  grid (about 5 mV of vtune; cause not found).
- `gate_lag` (new deck `fit_gate`): the same oscillator, the filter's input stepped -40 mV from
  vmid at 20 ns, watched 0.3 us: 80 025 points, 77 to 82 s (tt, fast_hot, slow_cold), one process,
  in the fits' pool (model mode, the band nearest 4.8 GHz at vmid) and again beside the step band's
  grid when the step band differs (loop mode). tau from the gate bias nodes vb1..vb3 (means over
  windows of 12 tank periods, b_k + c_k e^(-t/tau), one tau for the three); f in the same windows
  against vtune's mean vm: f = c0 + c1 vm + c2 e^(-t/tau) by least squares from 5 ns after the
  step, K a = c2 / (v0 - v1), K = c1 + K a, a = K a / K. lpf.cvar = tau_v / R3 - C3 from vtune's
  settling (2 to 20 ns). At tt, band 15 (commit a21df3f's rule, scratch on the tt netlist): a =
  0.0860, tau = 2.10 us, K 127.4 MHz/V, rms 3.6 kHz over 117 windows; lpf.cvar 353.0 fF. At
  fast_hot, band 22: a 0.0196, tau 0.99 us, lpf.cvar 380.7 fF.

Design failures while fitting:
- **A first gate fit read tau = 64 ns** (f alone against time, from 20 ns after the step): vtune's
  mean was still settling through R3 (0.8 mV left at 20 ns), and f follows it. Fix: vm of each
  window as a regressor (c1 vm), fit from 5 ns.
- **tau from the frequency alone (46069b6, the tt loop bench's run)**: at tt 946 ns and a =
  0.0444 over 0.3 us, but at fast_hot the frequency's residual moved only from 13.50 to 13.44 kHz
  for tau 0.3 to 10 us (noise 13 kHz a window against tt's 3.6), and the fit stopped at the end of
  its range: the model bench would have failed there. Fix (a21df3f): tau from the gate nodes'
  own relaxation, a from the frequency with that tau. On the tt transistor step the two give
  10.06 and 10.09 % (the model's step recomputed on the 01:52 run's parameters with the new a, tau).
- **At slow_cold the gate nodes' tau reached the end of its range too** (3 us, band 9, scratch on
  the CI start's slow_cold netlist, 03:04): they relax far slower than the 0.3 us watch shows,
  which then fixes only a / tau; a fitted with tau at the end read 0.315 (K 197 MHz/V against the
  grid's 147), which would have cut the model's loop gain at its bandwidth by a third. Rule
  (commit after a21df3f): where tau lies at the long end the block is left out at that corner
  (osc.gate_share = 0, the oscillator as before) and the log says so; the short end still fails.
  Open: a watch that resolves slow_cold's tau, or tau from a cheaper deck of the gate network.
- **The oscillator decks' operating point at fast**: with vtune on the filter cell, the window
  comparator on it and cmldiv_b on cmldiv_a, gmin stepping failed at every point of band 24 and
  source stepping at 1.25 V; ngspice's transient op then ran for over 10 minutes (scratch fit at
  fast, 02:42). optran (1 ns) left vtune at 1.159 V for that point (the fit's settle check stopped
  it); 50 source steps failed already at 0.45 V. Operating points alone over the band's ten points
  (03:10): lpf and cmldiv_b, or lpf and comparator, or lpf alone converge at every point; all three
  fail at 1.25 V. Fix: the grid's decks without the comparator (at tt it raised f 0.37 MHz, away
  from the transistor loop's oscillator), the gate deck with it (it measures vtune's capacitance,
  at vmid only). The tt loop bench's 10.06 % ran with the comparator in the grid.
- **The relaxation is not one exponential**: the same deck watched 0.6 us reads a = 0.061, tau =
  1.38 us (0.3 us: 0.044, 946 ns; ideal source over 1 us: 0.039, 610 ns). Kept at 0.3 us: the
  part of a step's response the loop sees, at a quarter of the cost. On the tt step the two fits
  give 10.18 and 10.25 %.
- **The model's other figures use the block too** (bandwidth and phase margin through K(s)): a
  bandwidth about a lower at the loop's fc.

**Attempts (loop.step_error_pct, goal 10 %, row limit 20 %).**

| # | what changed | tt | slow | fast | run |
|---|---|---|---|---|---|
| 0 | baseline | 18.16 | (16.24) | (16.81) | loop bench tt, 042f654, 00:49 to 01:30; slow, fast: CI start of 916dd8d |
| 1 | grid through R3 with the comparator and cmldiv_b | 15.89 | | | model step on the CI start's tt parameters and transistor step, scratch |
| 2 | 1 + the gates' block (0.038, 0.6 us, ideal-source fit) | 13.05 | | | same |
| 3 | 2 + lpf.cvar oscillating (353 fF), block (0.0444, 946 ns) | 10.18 | | | same |
| 4 | the whole change, fitted by the bench (46069b6: comparator in the grid, tau from f) | **10.06** | 10.44 (est.) | | tt: loop bench, 46069b6, 23 Dec 01:52 to 02:35; slow: the new fits at that corner (46069b6's gate rule) put into the CI start's parameters, model step against its transistor step |
| 5 | tau from the gate nodes (a21df3f) | 10.09 | | | model step on attempt 4's tt parameters with the new a, tau, against the same transistor step |
| 6 | the final rule (091cd24): grid without the comparator, gate deck with it; a share below zero or tau unresolved leaves the block out | 10.70 | | 15.53 (est.; block left out: fitted share -0.061) | tt: the final fits on the tt netlist (scratch, 03:13) in attempt 4's parameters, same transistor step; fast: the same at fast on the CI start of 916dd8d |

At tt (attempt 4) the largest difference is still at cycle 14 after the step (0.093 us): model
-29.05 mV against -34.09 (5.0 mV); the model's dip is 3 to 4.6 mV deeper in cycles 2 to 6 and its
tail 0.76 mV above the transistors' at 1.2 us (the lock-point offset above). At slow the largest
difference moved to 0.47 us (the transistors' +6 mV hump at 0.3 to 0.6 us, which the pump's
matching loop makes: "Pump matching (review L1)"). Goal at tt missed by 0.06 %, the row met.

**Other rows of the model bench.**

Model bench at tt on 46069b6 (before attempts 5 and 6) (`signoff sim ... model --corner tt`, 23 Dec 02:36 to 02:43, alone
on the machine but for other helpers' runs) against the CI start of 916dd8d at tt (the same cells):
all its rows met at tt. bandwidth 2.2325 / 2.8404 -> 2.2367 / 2.7858 MHz (lowest still band 21 at
1.30 V), phase_margin 56.345 -> 55.246 deg, jitter 0.6906 -> 0.6933 ps, pn_1mhz -106.00 -> -105.84
dBc/Hz, lock_time 20.8967 -> 20.8967 us, relock 1.2041 -> 1.1648 us, ref_loss 0.2447 -> 0.2380 us;
Kvco at the lock points 96.28 to 134.74 -> 101.95 to 139.56 MHz/V (the grid through R3 is steeper at
the low end), the noise point's vtune 0.8305 -> 0.8645 V. Fits 5.3 minutes (7.0 with the noise)
alone; the gate deck 80 s of one process.

Model bench at fast on 39443e8 (the final fit rule; 23 Dec 03:18 to 03:26) against the CI start of
916dd8d at fast: every row met at fast. bandwidth 2.0821 / 2.6002 -> 2.1086 / 2.6093 MHz, phase
margin 55.742 -> 55.057 deg, jitter 0.6958 -> 0.7102 ps, pn_1mhz -102.86 -> -102.90 dBc/Hz,
lock_time 21.6465 -> 19.8774 us, relock 0.8313 -> 0.8468 us, ref_loss 0.2385 -> 0.2308 us. The
whole grid (18 bands) ran without an operating-point failure; the gate fit in band 23 read a share
of -0.0663 (block left out), tau 427 ns, lpf.cvar 355.1 fF, 86 s; fits 5.3 minutes, 7.4 with the
noise.
slow, fast_hot and slow_cold: the model bench was not run.

**On the drawn oscillator's extraction** (the model bench at five corners on the joined tree, 23 Dec
03:27 to 03:48, stopped once two had failed):
- **Design failure: the gate fit at fast** stopped the bench ("gate fit: K -7.5 MHz/V, share
  13.3197"): on the extraction the regression of f on vtune's mean and the lag could not tell the
  slow part from vtune's own settling. Fix (commit before b41eb41): a slope at or below zero, or a
  share of 0.5 or more, leaves the block out at that corner as a share below zero does, and the
  log gives the fitted slope and share.
- **Design failure: the oscillator's noise deck at slow_cold** ("RHS onoise.m.xvco.xm1... invalid"):
  it named the pair's devices XM1 and XM2, which the extraction splits into 24 one-finger devices
  with Magic's names. Fix (b41eb41): noise.py finds the pair in the corner's vco cell by its
  connections (gate on one tank node, drain and source on the other and the tail), each side's
  share the root sum of squares of its devices; a scratch run of the deck on that slow_cold
  netlist wrote both shares (04:15). The model bench was not rerun through to its end before the
  CI run of b41eb41.

**Open.**

- On the drawn oscillator's extraction the gates' block was left out at every loop corner in the CI
  start of b41eb41 (tau at the long end of its range at tt and slow; the regression unresolved at
  fast, slope -7.5 and -8.5 MHz/V in its two gate decks): step error 14.79 / 12.07 / 19.62 % (tt /
  slow / fast), the row met, the goal not. A deck that resolves the gates' slow tau (a longer watch
  of the gate network alone, without the tank) is the next step.
- The transistor loop's oscillator sits 0.57 MHz (about 5 mV) below the new grid at tt; the grid's
  3 ns reading is 0.2 MHz high of that; the rest not found.
- The gates' relaxation has a slower part than one exponential over 0.3 us shows.
- The first dip: 3 to 4.6 mV deeper in the model than on transistors at the same phase error with
  lpf.cvar at its oscillating value: the pump's charge in a 100 ps pulse (cp.share is fitted at 20 ps
  offsets) is the next candidate, not checked.
- slow and fast: estimates only (the bench's new fits at that corner on the CI start's other
  parameters); the loop bench was not run there. slow was estimated with 46069b6's gate rule only.
- At fast (band 24) the gate fit's share came out below zero (-0.061, rms 15.4 kHz a window): the
  block is left out there; at slow_cold tau was unresolved: left out too. The fast step's error,
  15.53 % estimated, is still dominated by the recovery at cycle 14 (as at tt before the change).
- The final fit rule (091cd24) was not run through the loop bench; besides the model bench at fast, only scratch runs of
  its decks (band 24 at fast, band 9 at slow_cold, band 22 at fast_hot, band 15 at tt), the
  model's step on them, and the model bench at fast (its whole grid converged). The model bench
  at tt, slow, fast_hot and slow_cold was not rerun with it.

### Pump matching (review L1)

The design review, L1: the matching loop integrates the PLL's own phase error (its tests: the review
table). Missed at slow after three attempts; pending.
- **Attempt 1 (kept)**: the sample-and-hold sense blind during pulses, the trim narrowed to -5 % /
  +15 % (cp). During a 1 us one-sided stretch the trim moved 19 mV where the old loop moved 0.51 V
  (pfdcp at tt, 20 Dec, code 7). But at slow the cold lock's windows sat at -44.46 / -42.81 ps
  against the filter's zero -25.2 ps, and the step process at -16.4 ps before its step and -35.6
  after (CI run of 495c45b): the locked offset follows the acquisition's history by up to 28 ps,
  because the sense still reads vctrl's relaxation after one-sided pulses (R1 x C2 = 7.7 ns).
- **Attempt 2 (reverted)**: the matching loop 5 times slower (1 uA tails). The recovery at code 12
  still read 10.2 to 13.7 ps off the undisturbed zero 0.5 to 2 us later, the step's late vtune tail
  stayed (+12 mV; pfdcp and loop at tt, 20 Dec 21:43); its settling (about 12 us by hand) not
  simulated: no gain shown.
- **Attempt 3 (reverted)**: the follower and the sense read vctrl through a 99 kOhm, 0.52 pF
  low-pass (52 ns). Recovery at slow 7.5 ps off 2 us later (18.8 before; pfdcp at slow, 21 Dec
  03:22), but the pump's share on the filter fell from 0.630 to 0.479 (the switched drains start
  each pulse at vctrl's mean and share charge in proportion to the lag), a quarter of the loop's
  gain (bandwidth under 2 MHz at slow), and one mismatch sample at slow stopped on a step.
- Now (the pump of failure 17 in "cp": dummies, a wider trim, Ct 3.9 pF): the recovery after the
  1 us stretch reads 13.91 / 3.39 / 10.78 ps off the zero in lock (tt / slow / fast; pfdcp, 24 Dec
  01:11; 13.75 / 17.55 / 21.27 before), vt moving 16 mV in the stretch at slow. The locked
  transistor loop: locked_pe_ps 8.71 / 27.14 / 13.90 ps, at slow -36.63 ps before the step
  process's step and -29.16 ps 1.1 us after it (loop bench, 24 Dec 01:26), against the zero in lock
  at 0.9 V of -5.81 / -15.95 / +0.86 ps: at slow 11.2 ps apart, over review L1's 10. Open: a sense
  blind to the relaxation needs another structure (for example the follower's output current over
  whole cycles); mismatch is not simulated in the locked loop.

### CI time (review L6)

Target 70 minutes (the numbering, as for L1, is these notes'). (1) The loop transient from the
bias's operating point, 2.0 us: 72 min 48 s (the first CI run, 20 Dec). (2) Cold lock and step in
two processes of at most 1.8 us, every other ngspice run at nice 19: 93 min 41 s (CI run of
495c45b). (3) The step 1.6 us from its lock point, KLU: 101 min 23 s (CI run of e14686d), the cold
processes the critical path. The same work took 69 min 41 s in the run of 9ad258b (the loop at 152
to 174 points a second against 113 to 114): the machine's speed alone moves the figure. 37 min 6 s
on five corners (CI run of 0f92676); 55 min 40 s with the planted faults (CI run of 9d8f4d9, -j 10;
pump-mismatch's 90 samples took 30 minutes on one core). 96 min 16 s on the drawn oscillator (CI
run of 2f2856a); 108 min 57 s with the static phase error in lock (CI run of e88be9d, past CI's 120
minutes there: not landed). (4) The oscillator's own extraction with identical parallel devices
joined, and no drift sweep where the bands leave a gap: 72 min 58 s (CI run of 0ad8a4b, SIGNOFF FAIL
on two errors mended since) and **69 min 35 s** (CI run of f058993, SIGNOFF OPEN): met, by 25 s,
so the review-L6 row was taken off `signoff/pending`. (5) The same work then took 83.9 minutes in
the submission's CI (b00fc6a, failed) and 73 min 33 s here (CI run of 3131edd, failed on the loop
at fast; spec check 62.6 minutes): over 70 again, so review-L6 is back on `signoff/pending`.
Minutes by bench: docs/cost.md.

### Open

- "Timestep too small" after a 1 ns supply edge (fourth review, lesser): local decks from
  looptran.py's functions (commit 6363251, 22 Dec 21:27 to 22:14): the current bias runs both
  cases; with the reviewed bias (5c076ea) the tt step stops at 151.0 ns, the ramp's end 0.7 fs
  before the reference's edge (ref_pulse's 8 digits), under KLU (trap, gear, itl4 100) and runs
  with the sparse solver from the same state: a KLU Newton failure at a breakpoint; the named
  device (pdb, the PNP) is a symptom. Near lock (+50 mV in 1 ns, 0.3 us after release): phase
  error peak deviation 33.5 ps, back within 5 ps in 80 ns; vtune 17.7 mV. Open: slow_cold not
  reproduced; KLU's cause untested. Proposed, unrun (each needs the loop's three corners): the
  sparse solver in the whole-loop decks, ref_pulse at full precision, edges between ref edges.

## The logic (pll_ctrl)

rtl/pll_ctrl.sv, as the architecture plans it ("Logic (pll_ctrl)"), with review L7's phase input
(pe_wide, pe_clr) from phase_check; its document is docs/logic.md. Bench `logic` (Verilator, a
behavioural loop whose tuning law spans the corners' bands): failures = 0 (CI run of 9d8f4d9; with
the fourth review's cases, `make -s logic-bench` at 0878597, 22 Dec 20:25). Yosys `synth -top
pll_ctrl`: 1564 cells, 260 flip-flops, no latch (commit 74f315f).

### Design failures and fixes

- **A dead pump could show lock**: with the phase checked over the 4 count windows only, the
  pump-dead case raised lock in 12 of 54 runs (the phase drifts 0.5 ns/us and stays under 1.0 ns
  for up to 4 us). Fix: the phase clean over 12 windows (5.0 us at 153.75 MHz), the first 8 inside
  the acquisition wait, so lock still comes 420 cycles after a release: 0 of 54; 0 of 108 with the
  measured widths (21 Dec 20:47) and with the reset pulse added like with like (22 Dec 19:58).
- **Override switched off while running gave the wrong band**: the search now starts from the value
  being written. **Bench writes lost** in the first two cycles after reset (the reset
  synchroniser): the bench writes from the third cycle. **The 8 us full-search timer clashed with a
  band step** (counted from the loss of lock, a one-code relock ended in a full search): counted
  afresh from each release, at most 2 band steps without lock.
- **The bias wait** (the architecture's 1 us budget): 110 cycles against a measured start of 2.0 us
  (tt) and 2.5 us (slow): the first window counted a half-started oscillator and the model locked at
  slow in 28.3 us. Fix: 240 cycles (24 % over slow's 2.52 us); then, with bias ready at 2.99 us at
  slow_cold (bias), 288 cycles (3.74 us, 25 % over), about 0.66 us more on every lock (`make -s
  logic-bench`, 21 Dec 21:27: failures 0).
- **Pump code 0 (attempt 1, met)**: with the pump's measured share on the filter (0.616 / 0.636 /
  0.569), code 0 locked with the detector's pulse at 52 / 39 / 22 ps when lock rose (the case asks
  under 20 ps), and at 146.25 MHz, fast, not within 60 us. Cause: at code 0 (31 uA on the filter)
  the unity-gain frequency is about 0.4 MHz, below the zero, and the phase settles 9 to 10 us after
  a release while lock rises at 5.6 us. Fix (74f315f): at code 0 the acquisition budget and the
  unlock timer are each 438 cycles (6.0 us) longer; 292 more was tried first (31 ps at fast). 144
  scratch runs (codes 0 to 15, three corners, three references): pulse at lock at most 4 ps.
- **The window-sum path at slow_cold** (below).

### Loss of reference (the fourth review, V1)

docs/logic.md, "Loss of reference", gives the mechanism signal by signal; here its choices and
their reasons (`make -s logic-bench`, 22 Dec, RTL of 0e1905c unless said).
- **A watchdog on fb_half**, since every sequencer register runs on clk = ref/2 and the oscillator
  keeps fb_half running. It watches `ctog`, toggling every 4 clk cycles: its levels (52.0 to 54.7
  ns) outlast any fb_half period (11.0 to about 16 ns), where a toggle every cycle would let a slow
  fb_half miss some. **WD_LIMIT = 16**: normal running gives at most 6 (54.7 / 11.0 + 2; 7 with a
  late synchroniser or after reset); the trip comes at most 19 fb_half periods after the last clk
  edge: 0.27 us at the slowest fb_half of a lock.
- **Asynchronous clear of the whole lock detector** and set of hold: lock falls and the pump stops
  with no clk edge (a watchdog that only masked lock failed: the model, reference stop). **Return**:
  a band-step hold in the same band (1 us at vmid), then release: lock about 7 us after the return;
  the stop changed neither oscillator nor reference, and a search would add up to 13 us. Not
  covered: fb_half stopped too (the oscillator dead).
- **The gap detector's wrap**: modulo-256 differences read a stop of a multiple of 256 fb_half
  cycles as small and could skew a search decision by 4 edges. Every stop over 19 fb_half cycles
  now trips the watchdog, whose return voids the search window (or restarts its wait) or ends the
  run in a hold; the gap detector keeps stops under 30 edges.
- **The pump code** takes the register only while hold is high: a write while running switched
  units onto the pump's bias under current (the review's estimate: vbp dips 0.4 V). Chosen over
  stating the hit: never measured, and the rule costs nothing (the logic's changes come at holds).
- **The bench's phase check, like with like**: the model's check trips at the width minus the reset
  pulse; the bench compared the bare phase error with the width. It now adds each corner's reset
  pulse (CI run of 9d8f4d9; phase_check, pfd): trips at 0.717 / 0.800 / 0.625 ns (tt / slow / fast).

Figures (19:58, 20:13): the review table, V1. Design failures: (1) **the bench's pump ran on while
hold rose between clk edges** (19:36: vtune 0.10 V on ref_stop's return): the bench idles detector
and pump whenever hold is high. (2) **Lint SYNCASYNCNET**: ref_gone was both an asynchronous set and
gone_lk's data; gone_lk loads where wdc goes 15 to 16. (3) **lock-sum** no longer caught by ref_stop
(planted faults). (4) **Yosys's slang refused hold_r** used before its declaration (20:15): the pump
code's flip-flop moved after the sequencer (0878597, same function).

### The logic's flow (pll_ctrl on sky130_fd_sc_hd)

`make flow`: the OpenROAD flow under $FLOW_HOME (sky130hd) with flow/pll_ctrl/config.mk,
constraint.sdc and post_cts.tcl into build/flow, afresh, 2 threads; `make flow-bench` (bench
`flow`) prints setup slack at slow and hold at fast, each from its own OpenSTA session on the routed
design with that corner's Liberty alone and the flow's SPEF, and the router's DRC count; a missing
or unparsed report fails the bench. Each constraint's reason is in constraint.sdc's comments
(clocks, clock sources, port budgets, drivers and loads, crossings). Choices beside them:
- **The crossings** (fb_half to clk, the Gray copies; clk to fb_half, the watchdog): set_max_delay
  5.5 ns with no hold check and no clock groups, which would remove the bound. The watchdog's
  asynchronous clear and set carry no clock relation; its release is timed as recovery and removal.
- **Corners**: slow ss_100C_1v60, fast ff_n40C_1v95 (the kit ships no ss 1.71 V 125 C nor ff 1.89 V
  -40 C); near 1.6 V the kit's ss cells are slower cold than hot, and ss_100C_1v60 is slower than
  the slow corner on both counts. Margins: hold 0.1 ns, setup 0.2 ns.
- **Synthesis** against the slow Liberty, no adder map, the kit's or3, or4, xor3, xnor3 and mux4
  unused (attempts below); CORE_UTILIZATION 45 %, density 0.60; SKIP_CTS_REPAIR_TIMING with the SDC
  read again after the tree (post_cts.tcl) and repair at both corners.

Setup at slow, attempts (22 Dec): (1) stock synthesis (tt Liberty, full-adder map): -8.05 ns, the
lock detector's window sum through eight fa_2 ripple carries of 0.77 ns each; (2) synthesis against
ss_100C_1v60, no adder map: -0.45 ns (or4_4, or3_4, mux4_2, xor3_2 the slowest cells); (3) those
cells unused: +0.54 ns, met (flow bench 06:16 to 06:22). SWAP_ARITH_OPERATORS with hierarchy gave
-3.63 ns unplaced: left. With the watchdog (flow bench, 22 Dec): at 0e1905c (19:49 to 19:57) setup
1.2685 ns, hold 0.1222, its own paths wide (gone_lk +7.32 ns, recovery +9.41, removal +0.19 at
ss_n40C_1v60); at 0878597 (20:26 to 20:33) setup 0.7791 (the register read, reg_addr[0] to
reg_rdata[2], one mux wider for address 5), hold 0.1410; with the clock-source lines, at the merge
of 848828a (20:40 to 20:49) setup 0.7773, hold 0.1397, DRC 0, 2487 cells, 19 365 um2.

Not run or not possible: the flow's `make lvs` fails as installed (KLayout stops on "Can't find a
value for a R, C or L device" in the platform's CDL); no row asks for it; a check would take Magic's
extraction of 6_final.gds against 6_final.v in netgen. The flow's power (2.3152 mW at tt, flow
bench, 22 Dec 07:24; 2.19 mW at the merge of 848828a) is OpenSTA's default activity at the fastest
clocks, not the power row's.

### The logic at slow_cold: the window-sum path split

slow_cold has no ss library in the kit; ss_n40C_1v60 and ss_n40C_1v76 bracket it. Main's flow (22
Dec 07:15) left -1.94 ns at ss_n40C_1v60 (+1.24 at 1v76): the window sum (Gray decode, two edge
differences, their sum, the window count, the error and its compare) in one 13.0 ns cycle.
Attempts, both left: ss_n40C_1v60 as a third repaired corner and synthesis corner (06:29): -2.02
ns there, slow -0.19; SETUP_SLACK_MARGIN 1.0 (06:54): -2.15 ns (repair cannot shorten the path).
- **Fix (commit 1f84cae, met)**: a register after dedge (`dedge_r`, `gap_r` beside it), so the
  decode and differences take one cycle and the counts the next. Each fb edge still lands in
  exactly one window; the windows start one cycle later, so lock rises 421 cycles after a release
  instead of 420 (lock_us 20.8967 at tt, 22 Dec 07:24). Flow (07:24): setup +1.2155 ns at slow, hold
  +0.1337 ns at fast, ss_n40C_1v60 +0.3041, ss_n40C_1v76 +1.2066, DRC 0, 2310 cells, 18 090 um2; the
  same in the CI run of 9d8f4d9. docs/logic.md, "Timing", gives the accounting.
- **Since the watchdog (not a row)**, ss_n40C_1v60: -0.0535 ns at 0e1905c (reg_wdata[0] to band[4]
  through the override's decode and the next state). Attempt 2, band's override from the decode
  alone: -0.2214 ns on another bus path (20:03 to 20:11), not kept: the bus's paths move by tenths
  of a ns between placements. -0.1296 at 0878597; -0.3353 with the clock-source lines. Open.

### The logic's power estimate

benches/logic_power.py (`make logic-power`; its header gives the method), since the fourth review
on the routed design: the logic's OpenROAD flow, Verilator activity over 4096 locked cycles at
153.75 MHz set on the routed nets by RTL name, OpenSTA with the tt Liberty and the flow's SPEF. The
loop bench runs it at tt only (the row's corner; three flows would add 2 threads for about 6
minutes each). Before: Yosys's netlist, no tree or wires, activity through a SAIF.
- **Failures**: the VCD read directly annotated only the 38 ports (0.832 mW, every register idle):
  activity by RTL name on the kept nets. power_tb's corner left a new field of the bench's Corner at
  zero, twice: the pump's share (no lock; bbbb5b6), the phase check's width and reset pulse (latch
  always set; adc7388). read_spef on 6_final.v missed the antenna cells: read 6_final.odb, fail on
  any 'not found'. `get_nets -of_objects` on an open output pin returns NULL (STA-2204): skipped.
  Dropped: the netlist in Verilator with the kit's cell models (their primitives race).
- Figures at tt: before place and route 1.630 mW (06:13), 1.118 with dedge_r (CI run of 9d8f4d9; a
  change of estimate, not a saving), 1.20132 with the watchdog (20:20); routed, on the merge of
  848828a (20:51 to 20:57): **2.451 mW** (internal 1.737, switching 0.714), 332 of 1957 nets from
  Verilator, 343 s (by hand, 20:36: 2.360, clock tree 0.985).

## The model

model/: event-driven C++17 around the Verilated pll_ctrl, one header a block; the filter advanced
exactly in its modes (against a 10 fs Runge-Kutta: 2e-13 V), the oscillator's phase integrated on
the exact vtune, fb edges by Newton's method. Fitted at each corner by benches/modelbench.py and
benches/fit.py; noise by benches/noise.py. Choices:
- The pump from the detector-and-pump bench's own deck (fit_vc = vmid): pfd.offset_s (the zero on
  the filter), pfd.reset_s, cp.share (filter slope over held slope; the pump currents are
  multiplied by it) and cp.cout (the idle pump's capacitance on vctrl, added to C2). The old
  pump-on-filter deck had no DC path to vctrl and, without an operating point, measured silently
  from the wrong vctrl (the varactors' attempt 2); the bench's deck checks its start.
- The oscillator: every band at 0.85 and 0.95 V, the whole grid (0.45 to 1.35 V) only in bands
  whose chord comes within 40 MHz of the lock window, and their neighbours (216 points against 320
  at tt; the chord's largest error 5.37 MHz, 21 Dec); the step case's band on the whole grid.
- The phase check's width from the pcheck deck (pc.width_s); the pump's noise takes the reset pulse
  from the fit; the area: the drawn blocks' GDS boxes plus an estimate (device areas x 3, the coil).

Design failures and fixes:
- **Reset in a two-state simulator** (the reset flip-flop starts at 0 in Verilator, so hold read 0):
  rst_n held low two clk cycles. **False lock-check failures** (the last reference edges had no fb
  edge yet): only cycles whose nearest fb edge is known are judged. **Pump current constant over an
  interval** (vctrl moves 0.6 V/ns in one-sided pulses: 0.7 mV of vtune error): linear in vctrl
  over each interval: 4 uV. **The step case started unlike the deck**: aligned at the release.
- **vtune steps settle slowly** (tau 18 ns through the ladder): one transient a point. **ngspice
  notes split result lines**: results echoed last. **A stop at exactly 60 ns** (cause not found):
  tstop 60.13 ns. **Pump operating points with the trim railed** (the integrator is open at DC):
  held at its idle value in the .noise decks. **ISF copies misaligned** (a false crossing at t =
  0): first 10 cycles skipped. **Pump noise in lock**: the sampled sum (sinc^2 fold about multiples
  of fref), 5.4 pA/rtHz at 1 MHz at tt against 19.8 by the duty-cycle rule (noise.py, 20 Dec).
- **The noise script's design code read before its module had `spice`** (a NameError found by an
  import check before any run): read from the module imported once. **The oscillator fixture's
  copies**: fit.py, noise.py and looptran.py wrote the oscillator with 10 pF output coupling and
  other stand-in diodes; all now include the fixture. Frequencies moved 0.011 to 0.014 %, L(1 MHz)
  0.26 dB, every model row within 0.4 % (model bench at tt, 22 Dec 01:37). noise.py's coil-less copy
  kept w 2 l 1 diodes after the fixture was mended (bc827f7 mends it).
- At slow_cold the noise deck did not end in 32 minutes before the oscillator's work was joined
  with the drawn dividers (its operating point failed); on the joined tree it converged by true gmin
  stepping and the model ran in 25.9 minutes (CI run of 0f92676). Why it stalled was not run down.
- **The chain fit counted 31 and 33** (fourth review): fit.chain_delay judged each fb interval by
  the tank crossings inside it; fb's period alternates by about 14 ps (6.482 / 6.496 ns at ss, -40
  C, 1.71 V, 4.93 GHz), so with an fb edge a few ps from a crossing it stopped ("fb does not divide
  by 32") although the chain divides. Fix (09ab2dd, fb_periods_ok): an interval is valid when it
  lasts 32 tank periods within a quarter. Checked on synthetic edges only (the review table).

### Reference stop (the fourth review, V1; row ref_loss_detect)

The four runs are the review table's (fourth review, V1 (b)): held low and held high differ in the
last edge and the return, and a watchdog may see clk either way; the figure prints only when all
four pass. The Verilated logic is evaluated at every fb edge and comparator change, so hold and lock
act at once. Stricter than the definition, on purpose: a run also fails if lock rises during the
stop. `powlo_model PARAMS refloss STOP_US [LEVEL CLK CSV]` runs it on any corner's parameters.
- **A stand-in watchdog that only masked lock** (outside the project, never committed): lock fell
  after 0.21 us but rose on the return's first clk edge with 40 to 41 failing cycles. Fix: the
  watchdog clears the lock detector (the logic); the check after the return, which found it, stays.
- Figures with and without the watchdog: the review table, fourth review, V1 (model bench at each
  corner, 3b2b94e, 22 Dec 19:47 to 20:14; the old logic 6b075a5, 19:21 to 19:27). Beside them:
  without the watchdog lock came back 5.8 us after the return; with it vtune fell to 0.020 to 0.034
  V before hold, and stops of 0.3 to 50 us at tt gave 0.2379 us each.

Open: the fit's "tank at 90 % swing" reads the oscillator's whole supply current, buf50's included
(a centre-tap ammeter is right: review L4). No plot of the stop's transient was made (`refloss ...
CSV` writes it); clkbuf's delays are not in the model; pump noise unscaled by cp.share (a bound).

## Planted faults

Patches under signoff/faults/, each a [[fault]] in signoff/powlo.toml. Runs by hand in patched
copies, 22 Dec (`--only faults` first reruns the whole clean specification, so it ran only on
scratch configurations). Signed off: every fault caught (CI run of 9d8f4d9; 15.4 minutes, -j 10).

### Planted faults: divider feedback, bank bit, lock sum

- **tspc-feedback** (tspcdiv's XN1 gate on vss in place of q, a cut wire whose gate charge leaked):
  fb stands at vdd, miscounts 3 at tt, slow, fast (row divider_chain, clean 0; 05:53 to 06:15).
- **vco-bank-bit** (bit 3's switch gate on vss): codes 15 and 16 leave 4.822 to 4.964 GHz
  uncovered; overlap_pct -155.79 / -196.53 / -125.92 / -142.87 / -192.93 % (clean 66.6 to 70.4, CI
  run of bc827f7). Bit 3's step is the widest inside the output range; bit 4's loss would fold codes
  and fail the range rows instead (reasoned, not simulated). Since the oscillator's own extraction
  (24 Dec) the patch wires the gate to vss in the schematic as well as in the drawing: in the CI run
  of 0ad8a4b signoff refused the patched copy's own netlist ("build/layout/vco.spice is not an
  extraction of this cell: in the layout, port vss also has 1 nfet_01v8 gate, 1 nfet_01v8_lvt gate;
  ... port b3 lacks ..."), which left no value and no catch (faults 4 of 5). With both views: a
  patched copy's `signoff sim signoff/powlo.toml vco --corner tt` (07:45 to 07:50) took the netlist,
  band_overlap -230.787 % (caught; the same figure as the drawing-only patch on the finger-by-finger
  netlist), no drift sweep, 1048 points a second (498 on that netlist).
- **lock-sum** (the running sum cleared only by reset): logic bench failures 2 (rule3_drop5,
  ref_stop). A first patch that only dropped the clears was not caught (the sum then stays bounded
  by itself). Remade on the watchdog's RTL: failures 1 (rule3_drop5, lock not back within 20 us, 5
  to 7 band changes); ref_stop no longer catches it, since the watchdog's clear also clears the sum
  (`make -s logic-bench`, 22 Dec 20:00 on 0e1905c and 20:33 on 0878597).

### Planted faults: the pump's matching loop and polarity

- **pump-mismatch** (the matching loop inverted): static_phase_error 249.765 ps at slow (90 samples
  88.5 to 249.8 ps, all outside 50; 06:17 to 06:47, -j 1), after the search's mend (cp, failure 13).
- **pump-polarity** (the pump's port list with up and dn swapped): no row catches it (the
  zero-charge offsets mirror about zero, about 7.6 ps, met; the search ends with an error, which is
  no catch; signoff refuses fails = "goals"). Caught by an own test, benches/sign.sp (`make
  sign-bench`; its header gives the method): clean +171.38 mV, 113 MHz/V; patched -121.876 mV, "the
  loop sign is reversed", exit 2 (06:17). A 1 ns lead first drove vctrl 475 mV past the pump's
  range in 10 cycles: 200 ps.
Both pump patches still apply on the detector-and-pump fixture (with and without its phase checks; `git apply
--check`, ee5c8b6); their catch there not rerun.

## Bench practice (ngspice and signoff)

- `*` starts a comment only at the line's start; device reasons follow `$ `. benches/spice.py fails
  any log line matching "error", and ngspice echoes the title: no "error" in titles. Each `meas`
  prints `name = value`, which signoff reads as a figure: every meas line ends `>> meas.log`. In
  `.control`: `<` and `>` redirect (use lt, gt, le, ge, and); `let` writes into the current plot,
  which each `tran` changes and `destroy all` removes (keep results as variables or in the const
  plot); `$&` takes a vector name only; `repeat $&n` is read when the block is read (use `while`);
  `reset` restores .options and source values (set them after each reset); `vector(1)` is a scalar;
  `rusage all` (not `rusage elapsed`); `save nointernals` (not `set nointernals`) drops the kit
  devices' internal nodes; a parameter's name is replaced in a source's value fields (name joints
  on_*); apostrophes in `echo` are dropped.
- signoff runs ngspice with the kit's `.spiceinit` (`set ngbehavior=hsa`, one thread, numdgt 10).
  Without it the kit's models read differently (frequencies 0.1 to 0.25 % low; fb's held period at
  fast 6.6905 against 6.6758 ns). Scratch runs set SPICE_USERINIT_DIR to a signoff run's spice
  folder; a 13.1 % step figure at fast (21 Dec) was such a mis-set run, not the bench's.
  A check that can't hold fails: each deck checks its start (vctrl at its .ic, ib_cp steady, every
  device terminal written) and stops with its reason. A pending row under which nothing fails
  fails the configuration (scratch clone, 21 Dec 21:53): the pending list is what the CI run fails.

### One netlist text per drawing; KLU's stop in the step case at fast (24 Dec)

The submission of b00fc6a failed in CI (exit 2 after 5031 s, 83.9 minutes). The part of its output
on record shows only the tail: spe-corners met with 40.17 / 24.35 / 26.12 / 41.16 ps, against 40.18
/ 24.36 / 26.12 / 41.15 ps in the CI run of f058993 here (the same benches); which check failed is
not in that part. Cause of the difference: Magic lists and numbers the oscillator's capacitors in a
different order each time it extracts (three extractions of one drawing, each a different text),
so each run's decks hold the same circuit in another order, and ngspice's sums and pivots move in
the last digits. Fix (3131edd): tools/pex_merge.py writes the capacitors sorted by their nets;
`make gds` twice from nothing gives the same netlist (same md5), and the three earlier
extractions merge to the same text.

The CI run of 3131edd here (`.ci/run` on a clean clone, empty HOME, 14:09 to 15:23, 73 min 33 s)
then failed on one bench: the loop at fast, whose step case stopped 18.96 ns in on "timestep too
small" (KLU, the bias's PNP named), so loop_locks, model_agreement and locked_phase_error had no
value at fast (SIGNOFF FAIL; every other row as before, faults 5 of 5). The deck reruns the same way
(KLU, to 60 ns: the same stop at 18.96 ns); without KLU it ran on to 60 ns. Whether the
submission's CI stopped on this same deck is not known. Mend (03c063a): benches/spice.py runs a
deck that holds `.options klu` and stops on "timestep too small" once more, whole, with the default
sparse solver; the figures come from that run, and the stopped run's log stays beside it
(NAME.klu.log). The design notes' earlier KLU stop (the loop section's "Open": a 1 ns supply edge)
is the same kind. In the CI run of a6fd5c7 (started 15:25) the step case at fast stopped at
18.96 ns under KLU again and its rerun went on with the sparse solver; the loop at tt and slow gave
the same figures as in the run of 3131edd. That run had not ended when this was written.

## The datasheet's generator

docs/datasheet.md is hand-written but for its tables, which tools/datasheet.py writes from one
whole run (`make datasheet RUN=... COMMIT=... DATE=...`). It marks each figure by the decks that
made it (extracted, schematic, model, derived), since signoff's values.csv says schematic for every
row, and prints "not in this run" for a figure a bench did not print.
