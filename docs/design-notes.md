# Powlo design notes

Choices made below the plan of the architecture ("Blocks and ports", "Budgets"), and each design
failure met, with its cause and fix. A figure names the run that made it.

## Interfaces between blocks (first cut)

Supply `vdd` (1.8 V typical, 1.71 V slow, 1.89 V fast) and `vss` (0 V). Digital controls are CMOS
levels, 1 = vdd.

| net | from | to | what it carries |
|---|---|---|---|
| `pd` | port | bias | power-down, active high; tied to vss in every deck |
| `ib_vco` | bias | vco | 100 uA sourced by bias (PMOS mirror output) into the oscillator's diode-connected NMOS; the tail mirrors it x40 (4 mA) |
| `ib_cp` | bias | cp | 50 uA sourced into the pump's diode-connected NMOS; set by a temperature-flat voltage over a res_high_po, so that Icp x R1 (R1 also res_high_po) holds over corners and temperature |
| `ib_buf` | bias | buf50 | 100 uA sourced into the buffer's diode-connected NMOS; the follower's source mirrors it x70 (7 mA) |
| `ib_cmp` | bias | window_comp | 10 uA sourced into the comparators' diode-connected NMOS |
| `vb_div` | bias | cmldiv_a, cmldiv_b | gate bias of the CML clock pairs: Vgs of a diode-connected nfet_01v8_lvt, W = 4 um, L = 0.15 um, carrying 200 uA (50 uA per um of width); decoupled in bias, fed to the clock gates through res_high_po |
| `vmid` | bias | hold_switch | 0.9 V, source resistance at most 5 kOhm |
| `vth_lo`, `vth_hi` | bias | window_comp | 0.45 V and 1.35 V |
| `tankp`, `tankn` | vco, coil | buf50, cmldiv_a | the tank; DC level vdd through the coil's centre tap `ct`; at least 400 mV differential peak in every band |
| `b0`..`b4` | source (logic later) | vco | band code; code 0 is the highest band, each 1 adds capacitance |
| `vtune` | lpf | vco, window_comp | oscillator control, 0.5 to 1.3 V; frequency rises with vtune (Kvco > 0) |
| `vctrl` | cp, hold_switch | lpf | the pump node |
| `up`, `upb`, `dn`, `dnb` | pfd | cp | up = 1 while ref leads fb: the pump sources current into vctrl; dn = 1 sinks it |
| `hold` | source (logic later) | pfd, hold_switch | 1 = pump off and vctrl held at vmid |
| `icp0`..`icp3` | source (logic later) | cp | Icp = 50 uA x (1 + code); code 7 (400 uA) is the design point |
| `win_lo`, `win_hi` | window_comp | logic | 1 while vtune is below vth_lo, above vth_hi |
| `out` | buf50 | pad | into 50 Ohm, AC-coupled off chip |
| divider nets | cmldiv_a to cmldiv_b to cml2cmos to tspcdiv x3 | | CML outputs, each stage AC-coupling its own input; CMOS from cml2cmos on; fb = f/32 |

Loop design point at typical, 4.8 GHz (fc 2.8 MHz, zero at fc/5, poles at 5 fc and 20 fc):
Kvco 120 MHz/V, Icp 400 uA, so R1 = 2 pi fc N / (Icp Kvco) = 11.7 kOhm, C1 = 24 pF, C2 = 1 pF,
R3 C3 = 2.8 ns (C3 counts the varactors' load on vtune).

## Budgets moved (the architecture, "Budgets"), with the reason

- **Band width.** The plan asks each band to be at least 72 MHz wide, so that a 0.5% step plus
  25% overshoot from mid-band stays 0.1 V inside the window. At slow the lowest band (near
  4.16 GHz) is 69.1 MHz wide, because Kvco rises with f cubed and the bands differ 1.8x across
  the range; every band that holds a lock point (4.68 to 4.92 GHz) is at least 89 MHz wide at
  every corner (vco bench). The budget is read as applying to the bands that hold a lock point,
  which is what its reason needs. Two attempts are recorded in the oscillator's notes below;
  more varactor would reach 72 MHz but put Kvco near 149 MHz/V at slow, at the 150 MHz/V edge.
- **Oscillator and buffer current.** 11.8 mA at typical against 11 mA (7.2 + 12.6 mW); the bias
  cell gives 100 to 107 uA where the plan has 100 uA. The whole loop draws 26.9 mW at typical
  against the 40 mW row, so the margin holds.

## Whole loop on transistors

- **The loop bench did not fit its time.** The first whole-loop bench ramped up from a 0.3 us
  hold and ran 2.8 us of transient: it passed signoff's 60-minute limit at typical on the loaded
  machine (about 215 points a second, 0.9 M points). Cause: a 230-device deck at 4 ps steps costs
  about 4 ms a point. Fix: the transient starts from the bias's operating point, so the hold
  lasts 0.1 us (only the oscillator and dividers start), the loop has 1.4 us to lock and 0.5 us
  in lock: 2.0 us, 0.5 M points, 57 to 61 minutes a corner in the CI run (cost table). Listing
  the bench first in the configuration did not make it start first: the runs follow the
  specification's row order, so the loop starts about 12 minutes in and the whole run took
  72 min 48 s, over the 70-minute target. Still open: cut the transient before the model's
  bench is added.
- **Divider start and operating point in the loop deck.** The chain's fixes (a 20 aC kick into
  each tail-less latch, `srcsteps=50` and a bounded `optran`) were missing from the first loop
  deck; both were added before the three-corner run.
- **Acquisition at fast.** The hold is released at an arbitrary detector phase: at fast the
  detector first saw the reference lead by about 4.4 ns, so the pump drove vtune to the rail for
  0.3 us of cycle slips before the loop turned; it locked 1.31 us after release. This is the
  case of the design review's R6 (Icp x R1 of about 4.7 V throws the pump node far from vmid): the
  logic must ignore the comparator for 3 us after a release, as planned.
- **Static phase error in the loop at slow.** The locked loop at slow settles at about -47 ps of
  detector phase error, against 12.5 ps (nominal) in the detector and pump bench at 0.9 V. The
  pump's matching loop recovers slowly (about 1 us) after a long one-sided stretch during
  acquisition and was still settling at the end of the run. Open: the detector and pump bench
  judges the row; the model will show the settled value.

## Blocks: choices, design failures and fixes

Each block's notes as written while designing it; every figure names the command that made it
(a `signoff sim` of the block's bench at that corner, on 20 Dec 2026, unless it says a scratch
deck).

### Bias, window comparator and hold switch
Cells: `cells/bias.sp`, `cells/window_comp.sp`, `cells/hold_switch.sp`. Bench module:
`benches/blocks.py` (`measure(run)`; runs alone as `python3 benches/blocks.py` under signoff).

#### What was built

- **bias**. Two cores.
  - Core A, a beta-multiplier (1x/4x NMOS, 12.5 kOhm res_high_po, 10 uA a branch, lvt PMOS
    mirrors) with a current-sense start-up. It gives ib_vco and ib_buf (100 uA), ib_cmp (10 uA),
    the 200 uA of the vb_div replica (nfet_01v8_lvt W 4 L 0.15 diode, 1.9 pF MIM) and the
    tails of the two OTAs. Its current is constant-gm: it tracks 1/R and mobility, so it moves
    with temperature (62 to 181 uA over the whole -40..125 C x process grid) but stays at 100 to
    106 uA at the three sign-off corners, where slow is hot and fast is cold.
  - Core P, a Kuijk bandgap: one PMOS feeds vbg; equal 100 kOhm resistors go to one vertical PNP
    (a) and to 16.4 kOhm over 24 PNPs (b); a PMOS-input OTA (lvt, 200 um2 pair) holds a = b
    through a second NMOS stage. I = VT ln 24 / R0 and vbg = Vbe + I Ra = 1.229 V at tt; 1.2245
    to 1.2296 V over -40..125 C at all three corners.
  - OTA2 forces vbg onto a tap of a res_high_po_1p41 string (the filter's R1 device) carrying
    80 uA: taps vth_hi 1.35 V, vref, vmid 0.9 V, vth_lo 0.45 V. ib_cp is 5/8 of the string
    current, so ib_cp = k vbg / R(res_high_po) and ib_cp x R1 holds over corners and
    temperature. vmid's source resistance is 3 kOhm because the loop holds the tap above it.
  - Power-down: pd = 1 pulls every PMOS gate to vdd and every NMOS gate to vss and disables both
    start-ups; supply current then 0.2 nA to 82 nA.
- **window_comp**: two Allstot comparators (diode loads with 1.4x cross-coupled loads beside them,
  weak-inversion input pairs), a mirror stage to a single end and CMOS inverters. High side NMOS
  pair (inputs near 1.35 V), low side PMOS lvt pair (inputs near 0.45 V). Load on vtune 23 to
  48 fF.
- **hold_switch**: lvt transmission gate, NMOS W 4 L 0.15, PMOS W 8 L 0.35. Both sides stay in
  0.4..1.4 V, so when off the NMOS gate is at least 0.4 V below its source and the PMOS gate at
  least 0.3 V above: only junctions leak.

##### vmid and the thresholds: what was chosen and why

They are taps of a string whose top tap is held at the bandgap voltage, not a divider of vdd. A
divider of vdd moves 45 mV at vmid with the +-5% supply and moves the window with it; the
oscillator's tuning range (0.5 to 1.3 V) and the band plan are absolute voltages, so absolute
thresholds keep the window where the bands are. Over the corners the taps move +-3 mV (vmid
0.8968 to 0.9009 V over -40..125 C at all three processes). The cost is 80 uA through the string
(0.14 mW), needed anyway for vmid's 5 kOhm limit.

#### Figures

Command (a scratch configuration whose `loop` bench ran `python3 benches/blocks.py`, deleted
afterwards):
`cd /work/main && signoff sim signoff/scratch_blocks.toml loop --corner tt` (and `slow`, `fast`),
which runs `python3 benches/blocks.py`.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| ib_vco_ua | 99.61 | 99.91 | 104.82 | 100 |
| ib_buf_ua | 100.80 | 101.62 | 105.84 | 100 |
| ib_cmp_ua | 10.18 | 10.28 | 10.68 | 10 (into the real window_comp) |
| ib_cp_ua | 49.93 | 41.84 | 59.35 | 50 at tt; k/R by design |
| icp_r1_v (8 x ib_cp x R1) | 4.665 | 4.681 | 4.632 | flat +-5% |
| vb_div_v | 0.808 | 0.850 | 0.772 | Vgs of the replica |
| vmid_v | 0.9006 | 0.8978 | 0.8974 | 0.9 +-0.03 |
| vth_lo_v | 0.4503 | 0.4489 | 0.4487 | 0.45 +-0.03 |
| vth_hi_v | 1.3510 | 1.3457 | 1.3471 | 1.35 +-0.03 |
| vmid_rout_kohm | 3.01 | 3.60 | 2.52 | <= 5 |
| bias_start_ns (to 90% of ib_vco) | 192 | 237 | 154 | 1 us budget |
| bias_ma | 0.600 | 0.581 | 0.649 | |
| bias_pd_ua | 0.002 | 0.082 | 0.0002 | |
| blocks_mw (bias + window_comp + hold_switch) | 1.134 | 1.046 | 1.288 | 1.4 at typical |
| win_lo_fall_v / win_lo_rise_v | 0.4616 / 0.4390 | 0.4612 / 0.4368 | 0.4581 / 0.4393 | ~20 mV hysteresis |
| win_hi_rise_v / win_hi_fall_v | 1.3600 / 1.3420 | 1.3552 / 1.3362 | 1.3550 / 1.3393 | ~20 mV hysteresis |
| win_kick_mv | 0.350 | 0.277 | 0.393 | <= 1 |
| hold_ron_max_kohm | 0.959 | 1.329 | 0.650 | <= 2 |
| hold_leak_na (corner temperature) | 0.0010 | 0.0175 | 0.0011 | <= 1 at 125 C |

Bench cost per corner: about 9 s of signoff wall time; ngspice: operating points 1 s, start-up
transient 1.3 to 1.6 s (1514 points, ~1000 points/s), window transient 4.4 to 5.5 s (4640
points, ~950 points/s), hold switch 0.5 s.

##### Icp x R1 flatness (ideal x8 pump mirror, R1 = res_high_po_1p41 l 49.5 um, 11.7 kOhm)

Scratch operating points (bias into the pump's own diode, nfet W 10 L 1), each corner's process
and supply, temperature forced:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt (1.80 V) | 4.657 V | 4.665 V | 4.650 V |
| slow (ss, R high, 1.71 V) | 4.684 V | 4.695 V | 4.680 V |
| fast (ff, R low, 1.89 V) | 4.632 V | 4.642 V | 4.638 V |

Spread 4.632 to 4.695 V: +-0.68% about 4.663 V. At tt 27 C the supply alone (1.71 to 1.89 V)
moves it 4.70 to 4.66 V. ib_cp itself runs 41.8 to 59.4 uA over these points: that is the
intent (ib_cp ~ 1/R), and the pump must take it.

##### Other checks (scratch decks, not in blocks.py)

- Start-up from 0 V with supply ramps of 10 ns, 100 ns, 1 us and 10 us at tt, slow, fast, and at
  ss -40 C and ff 125 C; and release of pd with the supply up: every case ends at the operating
  point. From the 100 ns ramp, ib_cp first reaches 90% of its final value at 0.46 / 0.58 / 0.73 us
  (fast / tt / slow), vmid 0.88 V at 0.52 / 0.67 / 0.85 us.
- Loop gain: core P crosses at 1.7 / 1.3 / 2.4 MHz with 63 / 67 / 59 deg margin (tt/slow/fast);
  the string loop (OTA2) crosses at 2.8 / 2.0 / 3.9 MHz with 64 / 69 / 58 deg.
- Hold engaged on the real filter values (C2 1 pF, R1 11.7k + C1 24 pF) precharged to 0.4 or
  1.4 V: no ringing; vctrl is within 1 mV of vmid after about 2.5 us (tau ~0.4 us, set by
  R1 C1 plus vmid's 3 kOhm and Ron). vth_hi and vth_lo dip up to 50 mV during that transient
  (the comparators are ignored during hold).
- Mismatch (kit MC_MM_SWITCH = 1, tt, 30 seeds): vbg sigma 0.88%, Icp x R1 sigma 1.16%,
  vmid sigma 8.0 mV, vth_hi sigma 12.3 mV, vth_lo sigma 4.3 mV.
- Output current noise at tt (into the receivers' diodes): ib_vco 277 / 114 / 59 / 16 pA/rtHz
  at 10 kHz / 100 kHz / 1 MHz / 10 MHz; ib_cp 21 / 17 / 17 / 5 pA/rtHz.

#### Design failures and fixes

1. **Inline comments.** `* reason` after a device line is a parse error in ngspice ("unknown
   parameter (*)"). Fix: `$ reason`.
2. **Self-biased PTAT core starved.** With standard-Vt PMOS (Vsg 1.1 V) the PTAT core's NMOS sat
   in triode (Vds 20 mV) and settled at 0.8 uA instead of 5. Fix: lvt PMOS and NMOS in the core.
3. **Small PNP.** The W0p68L0p68 PNP at 5 uA (Re 219 Ohm, IKF 33 uA) added 2 to 13 mV to
   Delta-Vbe, growing with temperature. Fix: the W3p40L3p40 device.
4. **Model bin fails at ss -40 C.** pfet_01v8 W 0.42 L 20 stops the simulation ("Pclm is not
   positive"). Fix: L 8 and L 16 devices only.
5. **Core A stuck at 2 uA at ss -40 C** (standard-Vt PMOS diode plus the 4x NMOS and RA above
   1.71 V). Fix: lvt PMOS.
6. **Start-up took 1.2 us**: a 1 uA weak injector charging 7 pF of mirror gates. Fix: a
   current-sense start-up (a copy of the core current against a weak pull-down, ~50 uA injector)
   and L 1 mirrors in core A: ib_vco at 90% in 150 to 240 ns.
7. **Corner spread of the self-biased PTAT core**: its two NMOS saw different Vds, a 1 to 4 mV
   offset that moved with supply and corner, 50 mV on vref. Fix: an OTA holds the two nodes.
8. **ib_cp mirror 7% high**: its PMOS has Vds ~1 V against 0.45 V for the string's PMOS. A
   cascode with its gate on a string tap was worse (lvt Vth moves 0.2 V with temperature, so the
   mirrored Vds moved; Icp x R1 +-1.7%). Fix: L 2 for both PMOS and W 23 for 24: +-0.7%.
9. **Mismatch: vref sigma 10.8%** with the OTA-held two-PMOS core: a 1.6% current mismatch
   across Ra (0.49 V) is an 8 mV offset, times Ra/R0 = 9. Fix: the Kuijk core (the branch ratio
   is set by the two Ra), a larger OTA pair and low-gm loads: 1.6%, then 1.2%; Delta-Vbe from
   24 PNPs instead of 8 lowers Ra/R0 to 6: 0.88%.
10. **Limit cycle at the fast corner** (period ~0.5 us): as the core current dipped while
    settling, the start-up sensed "off" again and re-injected. Fix: the sense threshold is
    0.5 uA (pull-down gate on na, not vdd), and instead of pulling pg the start-up ties the OTA's
    output x to its balanced level o1, so the core starts near its operating point.
11. **Core P phase margin 42 to 53 deg** (crossing 1.4 to 2.4 MHz against poles at pg and vbg
    near 5 MHz). Fix: OTA1 tail 5 uA, L 2 PMOS at pg; M6 two of the load device so that x = o1
    at balance (no systematic offset): 59 to 67 deg.
12. **vmid source resistance 4.8 kOhm at slow** (60 uA string). Fix: 80 uA: 3.6 kOhm.
13. **Comparator stuck / 100 mV hysteresis.** With standard-Vt PMOS loads the high side's pair
    had no Vds at a 1.35 V input; with strong-inversion inputs a 1.3x cross-coupled load gave
    +-50 mV. Fix: lvt loads; weak-inversion input pairs, so the trip point is n VT ln(1.4):
    18 to 25 mV of hysteresis.

#### Open

- ib_vco and ib_buf are constant-gm currents: at the sign-off corners 100 to 106 uA, but 62 uA at
  ss -40 C and 181 uA at ff 125 C (not sign-off corners). The oscillator and buffer owners should
  know; a bandgap-referenced ib_vco (~1/R, like ib_cp: 84 to 119 uA at the sign-off corners) is
  the alternative.
- Bias noise is not yet in the jitter budget: ib_vco carries 59 pA/rtHz at 1 MHz (x40 into the
  tail). An RC on the output mirror gates (for example 100 kOhm and 5 pF, 300 kHz) would cut it
  at the cost of ~0.5 us more start-up; not done until the model says it matters.
- The hold transient: vctrl needs about 2.5 us to come within 1 mV of vmid from a rail; the band
  search's first windows start earlier if hold and the 1 us bias wait begin together.
- Mismatch is from scratch runs (kit mismatch switch), not a signoff row.

### Detector, pump and filter
Figures name the run that made them. `signoff sim signoff/powlo.toml pfdcp --corner X` runs the
bench; the nominal run (SIGNOFF_SEED empty) prints every figure, each mismatch sample only
`static_phase_error_ps` and `points_per_s`.

#### pfd (cells/pfd.sp)

Two dynamic D flip-flops (D = 1) clocked by ref and fb, each three stages: a precharge stage
cleared by rst, a static NAND(n1, clock) whose fall is the output edge, and an output stage that
holds while the clock is low and is cleared by rst whatever the clock does (a flip-flop cleared
only at its first stage keeps up high when the reset arrives while ref is already low).
rst = delayed(qu AND qd) OR hold: a NAND, two inverters of L = 0.25 um and a NAND whose second
input is hold inverted. The up pulse at zero phase error (the pump's overlap, `reset_ps`) is
300 ps at typical, 386 ps at slow and about 230 ps at fast, above the 150 ps minimum at every corner.

Output stage: from a = not q, the true path runs through an always-on transmission gate and the
complement path through an inverter, each into an equal final inverter (24/12 um) that drives
about 120 fF of pump switch gates. The first version let the transmission gate drive the pump
gates itself: see failure 5.

#### cp (cells/cp.sp)

- Sources: unit of 50 uA, NMOS 10/1 um and PMOS 32/1 um (Vdsat 0.20 V typical, 0.24 V slow at
  50 uA), one unit always on and 1, 2, 4, 8 units on icp0..icp3 by switching the group's gates
  between the bias line and the off rail (static NMOS pass gates; a PMOS pass gate would not pass
  vbp = 0.5 V). Icp = 50 uA x (1 + code).
- Steering: each bank's current goes through a transmission gate (lvt NMOS 12/0.15 um, PMOS
  48/0.15 um) either to vctrl or to a dump node; the sources never turn off. The PMOS half carries
  the current near 1.3 V, the lvt NMOS half near 0.5 V; drop 50 mV at 400 uA and 1.3 V at slow.
- Dump follower: an NMOS-pair and a PMOS-pair five-transistor OTA in parallel (100 uA tails,
  lvt pairs and lvt mirror loads) hold dump at vctrl from 0.45 to 1.35 V, so the banks' drains
  (about 0.4 pF on the PMOS side, 0.2 pF on the NMOS side) do not share charge with the filter.
- Matching loop: idle, both banks run through dump, so dump - vctrl is Iup - Idn through the
  follower's 1/gm. Two symmetrical OTAs (lvt NMOS pair 8/2 um and PMOS pair 16/2 um, mirrors at
  L = 4 um, 5 uA tails) integrate dump - vctrl
  on Ct = 1.9 pF; vt drives a long NMOS (0.42/2 um) that adds 0 to about 9 uA to the PMOS diode's
  47 uA. The loop sets Iup = Idn at the present vctrl (channel-length modulation no longer shows)
  and puts dump on vctrl to within the sense pair's offset (idle DC at tt: dump - vctrl +0.5,
  -1.2, -2.3 mV at 0.5, 0.9, 1.3 V, vt 0.76 to 1.25 V). Unity gain about 0.2 MHz at code 7 by
  hand estimate (scales with the code), not simulated. Trim authority: -6 % of Iup at vt = 0; at
  vt = vdd the 0.42/2 um trim may add some 30 uA (+60 %, hand estimate). After a long one-sided
  stretch (frequency acquisition) vt sits at a rail and needs about 1 us to come back.
- Supply current of pfd + cp, balanced at vctrl 0.9 V: `pfdcp_power_mw` in the nominal run.

#### lpf (cells/lpf.sp)

R1 = 11.7 kOhm (res_high_po_1p41, l = 49.5 um; 11.68 kOhm measured at 27 C), C1 = 23.6 pF
(13 x cap_mim_m3_1 30 x 30 um), C2 = 0.66 pF (18 x 18 um), R3 = 15 kOhm (l = 63.8 um); C3 is the
oscillator's varactor load. Total 24.3 pF (limit 40 pF).

C2 and R3 differ from the design point's C2 = 1 pF, R3 C3 = 2.8 ns: those place the poles at
5 fc and 20 fc as if they did not interact; the real network (C2, R3 and C3 are coupled) then has
its poles at 10.5 and 76 MHz. C2 = 0.66 pF and R3 = 15 kOhm put them at 12.7 and 61 MHz with
C3 = 0.3 pF. Measured by the bench's AC run with the real varactor load at vtune 0.9 V
(`lpf_zero_mhz`, `lpf_pole2_mhz`, `lpf_pole3_mhz`): tt 0.573 / 12.4 / 68.5 MHz; slow 0.426 / 9.27 /
51.5 MHz (RC x1.32 at slow: res and cap high, 125 C).

Phase margin, open loop Icp Kvco Z(s) H3(s) / (s N) with the detector's half-period delay
(3.3 ns), filter as built (C3 = 0.27 pF fits the measured poles), Icp 400 uA, N = 32:

| case | fc (MHz) | PM (deg) |
|---|---|---|
| tt, Kvco 119 MHz/V (measured at vtune 0.9 V) | 2.67 | 60.9 |
| tt, loop gain x0.75 / x1.25 | 2.06 / 3.30 | 61.2 / 59.2 |
| slow, RC x1.32, gain x1.29 (R1 up with Icp not yet down: pessimistic) | 3.32 | 56.4 |
| slow, RC x1.32, gain x1.44 | 3.64 | 54.6 |
| fast, RC x0.75, gain x0.87 | 2.41 | 60.0 |
| fast, RC x0.75, gain x0.65 / x1.08 | 1.87 / 2.96 | 58.1 / 60.4 |

How the spacing keeps 50 deg: the zero and both poles are set by the same res_high_po and
cap_mim_m3_1, so at slow and fast they all move together by the same factor, and the loop's
crossover moves only with Icp R1 Kvco (Icp R1 flat within 1 %, `icp_r1_v_*`). With the zero a
decade of phase below fc and the poles 4.7x and 25x above, a crossover that moves by the corner's
factor (x0.75 to x1.32) relative to the poles costs at most 6 deg (the slow case at +44 % gain);
the detector's delay costs 3.4 deg at 2.8 MHz.

#### Bench (benches/pfdcp.py)

- `static_phase_error_ps`: one ngspice process; pfd + cp + hold_switch (hold = 0, as leakage)
  + the real bias; vctrl held by a source; ref and fb at 150 MHz with 100 ps edges. The
  detector's state nodes start cleared (.ic), so the pump starts idle and the first cycle is the
  steady one (checked against 2 and 3 settling cycles and a 5 ps step: within 0.3 ps). At each
  vctrl, a run at offset 0 and one a pump-current estimate away (at least 5 ps); a third at their secant zero
  when the second neither brackets the zero nor lands within 3 ps of it. The net charge is
  linear in the offset on each side of 0, so the last secant is an interpolation on one side.
  Each run checks that ib_cp did not move (see failure 7).
- `kvco_mhz_v`: real vco, top/coil.sp, bias; 14 ns transients, frequency from 30 zero crossings;
  band nearest 4.8 GHz at vtune 0.9 V by a coarse map (codes 0, 8, 16, 24, 31) and the four codes
  around the interpolated crossing; slope from vtune +-0.05 V at 0.5, 0.9 and 1.3 V.
- `spur_dbc`: pfd + cp at each vctrl's zero-charge offset into lpf and the vco (ib_vco at vss,
  coil, band of the Kvco run), filter nodes started at the vctrl point; DFT at fref of the last six
  cycles of vtune and vctrl after removing the linear drift.
- `icp_ua`, `icp_r1_v_m40/_27/_125`: DC, the sink's current at vctrl 0.9 V (the up current is
  trimmed to it by the matching loop in operation; with the sink idle that loop sits at its
  limit, so the up current is not measured this way) times R1, the filter's own XR1 device read
  from $SIGNOFF_NETLIST and instanced alone; temperature changed inside the deck.
- `lpf_*_mhz`: AC of lpf with the varactor load, biased at 0.9 V through 1 GOhm; rational fit
  (K + b s) / (s (1 + a1 s + a2 s^2)) up to 300 MHz, failing above a 5 % misfit.

#### Results

Command: `signoff sim signoff/powlo.toml pfdcp --corner tt,slow,fast -j 2` (30 mismatch samples a
corner, seeds 1..30), 09:21 UTC, cells and bench as in this note.

| figure | tt | slow | fast |
|---|---|---|---|
| static_phase_error_ps, nominal (at vctrl 0.5 / 0.9 / 1.3 V) | 14.6 (+14.6 / +1.1 / -5.5) | 12.5 (+12.5 / -4.9 / -9.2) | 16.4 (+16.4 / +3.4 / -4.5) |
| static_phase_error_ps, 30 samples: worst (rms) | 31.7 (6.7) | 36.6 (7.3) | 29.7 (6.0) |
| spur_dbc (limit -40) | -64.3 | -63.4 | -65.7 |
| a1_vtune_uv / a1_vctrl_uv (worst, at 1.3 V) | 1406 / 3514 | 1491 / 4473 | 1316 / 2945 |
| kvco_mhz_v at 0.9 V (0.5 / 1.3 V), band code | 119 (99 / 130.5), 21 | 135 (96.5 / 136.8), 12 | 110.1 (97.8 / 118), 30 |
| icp_ua (sink, code 7) / icp_slope_ua | 400.6 / 432 | 335.8 / 363 | 476.5 / 490 |
| icp_r1_v at -40 / 27 / 125 C | 4.667 / 4.679 / 4.674 | 4.674 / 4.694 / 4.696 | 4.649 / 4.661 / 4.662 |
| reset_ps (pump overlap at zero error) | 303 | 384 | 230 |
| lpf zero / pole2 / pole3 (MHz) | 0.572 / 12.05 / 68.5 | 0.426 / 9.27 / 51.5 | 0.777 / 15.3 / 89.1 |
| pfdcp_power_mw (pfd + cp, balanced, 0.9 V) | 1.52 | 1.25 | 1.85 |

Rows: reference_spur met at every corner (worst -63.4 dBc, slow); static_phase_error met at every
corner with mismatch (worst 36.6 ps, slow sample 21; limit 50 ps).

Cost (this machine, shared with four other designs' simulations): the zero-charge deck is 3500 to 4100 points in 14 to
20 s, 200 to 310 points a second; a mismatch sample takes about 20 s, a nominal run about 4.5 min
(oscillator runs for Kvco 50 s, balanced runs 90 s, DC and AC 3 s). One corner with its 30 samples
is about 15 CPU-minutes; the three corners took 23 minutes of wall time on 2 cores.

#### Open

- The pump's own vctrl trend (+15 ps at 0.5 V to -5 to -9 ps at 1.3 V, nominal) is the switches'
  dynamics at the ends of the range; it could be centred by a deliberate offset in each sense OTA
  (the NMOS pair works only high, the PMOS pair only low), not tried.
- pfd + cp power 1.52 mW at tt against a 1.5 mW budget line (1.85 mW at fast).
- The matching loop needs about 1 us to come back after a long one-sided stretch, with up to
  +60 % of up current meanwhile (hand estimate); the whole-loop lock transient should show whether
  it slows acquisition; a narrower trim (L = 6 um) bounds it at the cost of vt sitting high.
- The pump loads vctrl with its follower's and sense OTAs' input gates (not measured here; the
  filter's AC run is of lpf alone).
- In the balanced run at 1.3 V, vtune drifts about 20 mV over the 14 cycles (the varactors'
  coupling network settling from its start); the drift is removed before the DFT.
- The bias cell's operating point depends on the solver's path in some decks (failure 7).


#### Design failures and fixes

1. **Inline comments.** `* reason` after a device is not a comment in ngspice (the deck stops:
   empty netlist). Fix: `$ reason`.
2. **pfet_01v8_lvt at L = 0.15 um.** No model bin below L = 0.35 um ("could not find a valid
   modelname"). Fix: the switches' PMOS halves are pfet_01v8 at 0.15 um.
3. **Switch drop.** 8/24 um transmission gates dropped 100 to 190 mV at 400 uA (worst near
   vctrl 0.9 V, where neither half has much overdrive). Fix: lvt NMOS 12 um, PMOS 48 um: 50 mV at
   1.3 V at slow, where the headroom is set.
4. **Dump follower out of range.** The NMOS-pair OTA had regular-Vt PMOS mirror loads: at L = 1 um
   their Vsg is 1.2 V, so the mirror node sat at 0.6 V and the pair left saturation with its input
   at 1.3 V; dump ran 67 to 96 mV below vctrl and the banks' drains shared that charge with the
   filter: zero-charge offset +140 ps at 1.3 V (tt). Fix: lvt mirror loads on both OTAs: +51 ps.
5. **Follower error from the idle mismatch.** Channel-length modulation makes Iup - Idn about
   +-4 % at the ends of the vctrl range; idle, that current flows through the follower, whose
   1/gm (about 0.5 kOhm) left dump 10 to 30 mV off vctrl; times about 0.6 pF of drain capacitance
   that is 40 to 70 ps (slow: -48 / -14 / +65 ps at vctrl 0.5 / 0.9 / 1.3 V). With an ideal
   follower (VCVS) the same deck gave +9 / -9 / +31 ps, so the follower was most of it. Fix: the
   matching loop (integrating dump - vctrl into a trim of the PMOS diode), which zeroes the idle
   mismatch itself: tt +29 / +8 / +12 ps.
6. **Unequal pump edges.** The first output stage drove the pump gates from an inverter on one side
   and through a transmission gate on the other: at slow, up rose in 179 ps (10-90 %) and upb
   fell in 68 ps. Fix: equal final inverters after the TG and the inverter (66 / 47 ps). The
   remaining skew (up 26 ps ahead of upb at turn-on, 4 ps at turn-off) still gave +29 ps at 0.5 V:
   the complement inverter's PMOS went from 8 to 12 um and the TG from 4/8 to 3/6 um (skews under
   10 ps): tt +7.7 / +4.6 / +7.8 ps, slow +4.5 / +0.8 / +10.9 ps, fast +9.2 / +3.9 / +1.8 ps
   (nominal, `--samples 0`).
7. **Operating point of the bias cell.** In decks that start the detector in hold = 1 (and in one
   that moved vctrl with `alter` instead of `alterparam`), ngspice's operating point put the bias
   cell's OTA output (xbias.pf) at 1.06 V where its steady state is 1.15 V; ib_cp then drifted
   for over 100 ns (60 to 50 uA) and the first cycles' charge was wrong by up to 30 fC. Its own
   deck and the cleared-detector start find the right point. Fix in the bench: start with the
   detector cleared by .ic and hold = 0, and fail a run whose ib_cp moves more than 2 mV
   (a check that can't hold fails). Passed on to the bias cell's owner: the cell's DC solution
   depends on the solver's path.
8. **A bench title with the word "error".** benches/spice.py fails any log line matching "error";
   ngspice echoes the title. Fix: "zero-charge offset" in the title.
9. **One-sided DC current with the matching loop.** With only up on, the idle sink pulls dump to
   the rail and the matching loop's trim to its limit, so a DC "up current" is not the operating
   one (430 vs 356 uA at slow). Fix: Icp is measured on the sink, and the up current through the
   zero-charge runs' charge slope (`icp_slope_ua`).
10. **Random offset of the matching loop's sense pairs.** With 4/1 um and 8/1 um pairs and 1 um
   mirrors, 30-sample runs at tt spread by about 12 ps rms, the same at all three vctrl points
   (sample 10: +31.6 / +31.0 / +31.2 ps): the sense offset sets dump - vctrl, which the drains'
   0.6 pF turn into charge. Fix: pairs 8/2 and 16/2 um, mirrors at L = 4 um: sample 10 moved
   to +24.6 / +3.3 / -10.2 ps, sample 5 from +28.2 / +22.4 / +18.0 to +13.3 / -1.8 / -10.5 ps;
   over 30 samples the worst figure now spreads by 6 to 7 ps rms (see Results). The more accurate loop also showed the switches' own
   trend, which the old systematic offset had partly hidden: nominal tt +17.3 / +0.7 / -8.0,
   slow +15.2 / -5.2 / -11.1, fast +18.8 / +3.0 / -7.6 ps (`--samples 0`).
11. **Idle tank under trap.** The balanced run with the oscillator's load (tail off, coil on)
   stopped at tt with "timestep too small" (trap ringing in the idle tank). Fix: gear in that
   deck only.
12. **A sample balanced at offset 0.** tt sample 8 had 0.04 fC at offset 0 at vctrl 0.9 V, so the
   second run sat 0.1 fs away and the secant was noise: the search failed and the row with it.
   Fix: the second run is at least 5 ps from the first.
13. **Power over budget.** pfd + cp drew 1.69 mW at tt (`pfdcp_power_mw`, balanced at 0.9 V;
   budget 1.5 mW) with 150 uA follower tails, sized when the follower still carried the idle
   mismatch. With the matching loop it carries only switching transients: tails 100 uA each.

### Oscillator, coil and 50-Ohm buffer
Files: `cells/vco.sp`, `top/coil.sp`, `cells/buf50.sp`, `benches/vco.sp` and `benches/vco_post.py`
(before 22 Dec 2026 `benches/vco.py`). Interfaces as in
"Interfaces between blocks" above: ib_vco and ib_buf 100 uA sourced into our
diode-connected NMOS, tank DC level vdd through the coil's centre tap, code 0 the highest band,
frequency rising with vtune.

#### Choices

- **Coil** (`top/coil.sp`): 1.5 nH differential (two 0.75 nH halves), series R 2.26 Ohm a half for
  Q = 10 at 4.8 GHz, 100 fF shunt an end. The tail current is fixed (4 mA), so the swing is
  V = (2/pi) I Rp with Rp = Q w L: 1.5 nH gives Rp = 340 Ohm (pair off, AC, tt) in the lowest
  band and 0.85 V there; 1.0 nH gave 0.52 V (see failures). The tank then needs 1.20 to 1.78 pF a
  side, well above the fixed loads (about 0.45 pF a side), so a fixed 360 fF MIM sets code 0.
- **Pair**: nfet_01v8_lvt 60/0.15, gm 21 mS at 2.05 mA (op, tt); gm/2 x Rp = 3.6 in the lowest band.
  lvt keeps the tail node at 0.98 V (tail Vdsat 0.36 V).
- **Tail**: 160/1 against a 4/1 diode, x40: 4.1 mA at tt with the bias cell's ib_vco.
- **Bank**: binary, 18.2 fF a side LSB to 291 fF MSB (515 fF a side in all), each bit two MIMs
  and a differential nfet_01v8_lvt switch sized for Q = 25 (Ron 730 Ohm um measured at Vgs = vdd,
  W = 5 um LSB to 80 um MSB); off, the plates sit at vdd through 20 kOhm res_high_po from a
  per-bit inverter (bbar), so the junctions are reverse biased and the off C is about 1/8 of the
  MIM. Step about 28 MHz against bands 80 to 115 MHz wide: overlap near 70 % everywhere.
- **Varactors**: three pairs of nfet_01v8_lvt inversion-mode varactors (channel on vtune, body
  vss), gates AC-coupled through 250 fF MIMs and biased through 10 kOhm at 0.50, 0.75 and
  1.0 x vdd (res_high_po ladder, 20 uA). Outer groups 17/0.5, middle 14/0.5: the slope in the
  band nearest 4.8 GHz stays within +-5 % over vtune 0.5 to 1.3 V at tt (126, 132, 131,
  121 MHz/V on 0.2 V steps, band 14).
- **Buffer**: nfet_01v8_lvt follower 120/0.15 on tankp, x70 mirror of ib_buf (7.5 mA at tt with
  the bias cell, which gives about 107 uA), pad swing +-0.29 V into 50 Ohm (-0.8 dBm) at code 16.
  The dummy on tankn is the same device with drain and source at vdd: 82 fF against the
  follower's 80 fF (AC at 4.8 GHz); in the transient the two tank halves peak within 4 mV of
  each other (48 mV with no dummy).
- Largest voltage across any device at tt: about 1.3 V (tank 1.23 to 2.25 V a side, tail 0.98 V).

#### Measured (signoff sim signoff/powlo.toml vco --corner X; schematic, stub-free bias and divider cells as in the tree)

| figure | tt | slow | fast | wanted |
|---|---|---|---|---|
| fmin_ghz | 4.3687 | 4.1558 | 4.5815 | <= 4.68 (row) |
| fmax_ghz | 5.2624 | 5.0585 | 5.4502 | >= 4.92 (row) |
| overlap_pct | 73 | 69.8 | 72.2 | >= 25 (row) |
| margin_low_pct / margin_high_pct | 6.65 / 6.96 | 11.2 / 2.81 | 2.1 / 10.78 | >= 0.5 (R4) |
| kvco_min / max, MHz/V | 114.8 / 140.8 | 114.7 / 142.9 | 110.6 / 132.6 | 90 to 150 |
| swing_min_mv | 848 | 709 | 1008 | >= 400 |
| band_width_min_mhz (all bands) | 79.5 | 69.1 | 87.9 | >= 72 (budget) |
| band_width_lock_min_mhz (bands holding a lock point) | 93.5 | 94.4 | 89.0 | >= 72 |
| step_ratio_max | 0.276 | 0.31 | 0.282 | <= 0.75 |
| ivdd_ma (vco + buf50) | 11.78 | 11.53 | 12.63 | 11 (budget) |
| vtune_cap_ff (max of 0.5/0.9/1.3 V) | 405 | 409 | 404 | |

vtune's small-signal input capacitance (AC at 1 MHz at the operating point, code 16):
405 / 271 / 149 fF at vtune 0.5 / 0.9 / 1.3 V (tt); 409 / 271 / 151 (slow); 404 / 277 / 161
(fast). The filter's C3 counts it (at most 0.41 pF).

Bench cost: one corner is 2 x 48 transients of 12.5 ns at 4 ps (about 3100 points each) on two
ngspice processes, then 5 more and an AC run: about 300 k points. Measured on this shared
machine (load 6 to 7): tt 691 points a second a process, 4.3 min wall; slow 663, 4.3 min;
fast 568, 5.0 min.

#### Design failures and fixes

1. **Inline comments.** `R1 a 0 1k * reason` is an error in ngspice (a `*` only starts a comment at
   the line's start). Fix: device reasons follow `$ ` (ngspice's end-of-line comment).
2. **First cut at 9.4 GHz.** Sized the bank for 1 nH but forgot that the fixed loads (pair, coil,
   divider, buffer, varactors' minimum, bank off) were only 0.57 pF a side against the 1.8 pF the
   tank needed. Fix: a fixed MIM across the tank; then L raised to 1.5 nH (below), which leaves
   only 0.18 pF differential of fixed MIM.
3. **Swing 0.52 V in the lowest band (1 nH).** A wider pair (2x, 5x, lvt) changed nothing: the
   pair already switched its whole 4 mA (fundamental 4.8 mA differential measured), and
   V = (2/pi) I Rp with Rp = 220 Ohm at 4.4 GHz. Fix: L = 1.5 nH (Rp 340 Ohm): 0.85 V at tt,
   0.71 V at slow.
4. **Bank switch Ron.** The first cut took NMOS Ron from a hand value 2x too low; measured
   730 Ohm um (lvt, Vgs = vdd) and resized every switch for Q = 25.
5. **Kvco slope.** Three equal varactor groups at 0.56/0.78/1.0 x vdd gave 110, 131, 131,
   117 MHz/V on 0.2 V steps (ends 15 % under the middle). Making the outer groups larger
   (16/10/16) barely moved the ends; widening the stagger to 0.5/0.75/1.0 x vdd with 17/14/17
   gave 123, 130, 128, 118 MHz/V (+-5 %).
6. **Bench time.** 22 + 40 periods in 16 ns took 5.7 minutes a corner; 14 + 32 periods in
   12.5 ns (settling checks still 10x inside their 0.05 % and 2 % limits) takes 4.3.

#### Open

- **Band width at slow (budget, not a row): unmet in the lowest bands.** At slow the lowest band
  (4.16 GHz) is 69.1 MHz wide against 72. Kvco goes as f^3, so across the 4.16 to 5.06 GHz range
  the widths differ 1.8x; the bands that hold a lock point are all wider than 90 MHz. Attempts:
  (1) three equal 14/0.5 groups on 0.56/0.78/1.0 x vdd: 66.8 MHz at slow (Kvco 113 to 133);
  (2) 17/14/17 on 0.5/0.75/1.0 x vdd: 69.1 MHz at slow (Kvco 115 to 143);
  (3) not taken: 4.5 % more varactor would reach 72 MHz but put Kvco at 149 MHz/V at slow's top
  lock band, against the 150 MHz/V limit. The budget is read as "each band that holds a lock point"
  ("Budgets moved" above).
- **Supply current** 11.8 mA at tt against 11 mA budgeted (vco 7.2 + buf50 12.6 mW): the bias
  cell delivers about 105 to 107 uA rather than 100 uA, and the x70 buffer mirror follows it.
- The divider load is the current `cells/cmldiv_a.sp` (200 fF MIM into its clock gates); a change
  there moves the band edges a little (fixed MIM XCf can absorb it).
- The coil's parasitic shunt (100 fF an end) and Q are estimates; the kit's MIM model has no
  bottom-plate parasitic, so the drawn bank will add some fixed C (margin 2.8 % at slow's top).

#### Over the whole operating range (third review, T1, T2, T4)

What changed (cells/bias.sp, cells/vco.sp, benches/vco.py; the ports are as before):

- **T1, the oscillator's current.** ib_vco and ib_buf no longer come from core A (1/(mu R^2),
  61 to 177 uA over the five corners). Each is 8 units of core P's string current (vref over
  res_high_po_1p41, the current that sets ib_cp), copied through a second mirror (one string unit
  into an NMOS diode, x8 into a PMOS diode, 8-unit copies off that node), plus 2 small units of
  core P's PTAT branch current (VT ln 24 / R0). res_high_po rises about 9 % from -40 to 125 C
  (tc1 0.51e-3), so vref / R alone fell with heat on top of the resistor's +-14 % corner spread;
  the PTAT share cancels the heat, and what is left is the resistor's corner. vb_div stays on
  core A.
- **T4, the varactors.** Groups 1 and 2 stay lvt (17/0.5 and 14/0.5, 250 fF coupling) with their
  gates at 0.47 and 0.72 vdd (0.50 and 0.75 before). Group 3, whose gate sat at vdd (2.41 V gate to
  channel at vtune 0, fast, code 0), is now a native 3.3 V device (nfet_03v3_nvt 52/0.5, 272 fF
  coupling) at 0.63 vdd: its threshold is near 0 V, so it places the top step near vtune 1.2 V with
  its gate near 1.1 V. The fixed MIM went from 360 to 348 fF (band 15 at 4.81 GHz, vtune 0.9 V, tt).
- **T2, the supply.** The three gate biases and the off plates' vpl come from one 10 uA vdd ladder
  (taps 0.72 / 0.63 / 0.56 / 0.47 vdd), each tap through 100 kOhm of res_high_po onto 2 pF of MIM
  (pole 0.8 MHz, below the loop's bandwidth; 25x down at 20 MHz). No DC current flows in the filter
  or gate resistors. The gate resistors went from 10 to 5 kOhm, so the tank's common mode (vdd
  through the coil's centre tap) reaches a gate through its coupling capacitor about 0.2 x at 20 MHz
  instead of about 0.35 x (a hand estimate: the resistor against the coupling and varactor
  capacitance; the pushing itself is measured, below). The tail's gate filter went from 99 to
  66 kOhm (below).
- **The bench** prints max_device_v over vtune 0, 0.5, 1.3 V and vdd in every band (short runs of
  5.5 ns at the rails: 14 periods to settle, 6 read, swing settled within 2 %), min_swing_mv (every
  band at 0.5 and 1.3 V), pushing_mhz_v (a 10 mV peak sine at 20 MHz on both supplies of the deck,
  the band nearest 4.8 GHz at vtune 0.9 V held, 3 ns then 3 periods of the tone at 4 ps; the period
  of every tank cycle fitted to a cubic in time plus a sine and a cosine at 20 MHz), and, beside
  them, max_varactor_3v3_v (group 3's gate to channel; not a row, since the row covers the 1.8 V
  devices, but held to 1.95 V all the same). vtune 0.9 V is now run only in the bands that hold a
  lock point (11 to 15 of 32); 16 periods are averaged after 14 (32 before), runs are 9 ns
  (12.5 before).

Bias operating points (scratch decks: the bias cell into the receivers' diodes, each corner's
header as signoff writes it, `ngspice -b`, 21 Dec 2026, 19:33 to 20:41):

| corner | core A, before (uA) | vref / R only, on pf (uA) | 8 + 2 units on pf (uA) | final ib_vco / ib_buf (uA) | ib_cp (uA) |
|---|---|---|---|---|---|
| tt | 99.6 | 98.2 | 91.9 | 88.6 / 89.2 | 49.9 |
| slow (ss, 125 C, R high) | 99.9 | 82.2 | 79.8 | 76.4 / 77.0 | 41.8 |
| fast (ff, -40 C, R low) | 104.8 | 116.9 | 106.6 | 103.8 / 104.4 | 59.4 |
| fast_hot (ff, 125 C, R low) | 176.5 (review) | 107.2 | 105.7 | 103.0 / 103.8 | 54.5 |
| slow_cold (ss, -40 C, R high) | 61.4 (review) | 89.8 | 80.4 | 76.5 / 76.9 | 45.7 |
| spread about the centre | | +-17.4 % | +-14.3 % | +-15.2 % / +-15.1 % | |

The final column misses the +-15 % of the brief by 0.2 %: the resistor's corner alone is +-14.3 %
(its sheet 325 +45 / -48 Ohm), and the second mirror adds about 1 % between ss and ff.

Start-up (scratch transients, 21 Dec 2026, 20:41, final bias cell). From a 10 ns supply ramp, the
bias cell alone: ib_vco at 90 % at 0.88 us at slow_cold (0.34 to 0.64 us elsewhere; 7.6 %
overshoot at fast_hot, settled by 0.36 us). Bias, oscillator, buffer and divider (the tank at
rest, 1 ns steps): the oscillator's supply current (the tail) at 90 % at 2.01 us and 97 % at
2.54 us at slow_cold, 90 % at 1.22 us at fast_hot; vb3 within 5 % at 1.92 us and 99 % at 3.17 us
at slow_cold. From pd release with the supply up (the model bench's own bias deck at slow_cold,
rerun by hand with this cell; bands as that bench's: ib_cp 2 %, vmid 5 mV, the oscillator's
current 10 %): ib_cp 2.91 us, vmid 2.99 us, the oscillator's current 1.70 us (2.92, 2.99 and
1.12 us with the old cell): within the logic's bias wait (240 cycles of clk_logic, 3.12 us at the
highest reference), with 0.13 us left, as before. Core P itself starts about 1.1 us after pd
release at slow_cold (the old cell's too); that, not the oscillator, sets the margin. The swing
follows the tail within tens of ns (not run on the whole 3 us with the tank oscillating: that deck
needed about 16 minutes a corner).

Oscillator bench, final circuit (`signoff sim signoff/powlo.toml vco --corner X`, commits 6532bd0
and 369666e (the same circuit; comments only between them), 21 Dec 2026, tt 20:42, slow 20:44,
fast 20:46, fast_hot 20:48, slow_cold 20:50, one corner at a time):

| figure | tt | slow | fast | fast_hot | slow_cold | row |
|---|---|---|---|---|---|---|
| fmin_ghz | 4.3937 | 4.1768 | 4.6056 | 4.5704 | 4.2004 | <= 4.68 |
| fmax_ghz | 5.3018 | 5.1074 | 5.4741 | 5.4071 | 5.17 | >= 4.92 |
| overlap_pct | 69.4 | 66.9 | 70.6 | 67.4 | 66.9 | >= 25 |
| max_device_v (V) | 1.852 | 1.757 | 1.932 | 1.924 | 1.774 | <= 1.95 |
| min_swing_mv | 743 | 528 | 980 | 915 | 590 | >= 400 |
| pushing_mhz_v | 12.1 | 17.2 | 7.7 | 6.9 | 18.8 | <= 40 |
| max_varactor_3v3_v (V) | 1.525 | 1.4 | 1.655 | 1.64 | 1.403 | (1.95, by design) |
| largest lvt varactor (V) | 1.722 | 1.581 | 1.873 | 1.856 | 1.584 | |
| kvco_min / max (MHz/V) | 98.8 / 135.2 | 98.9 / 138.8 | 98.1 / 129.7 | 94.3 / 118.2 | 103.3 / 145.4 | 90 to 150 |
| band_width_min / lock bands (MHz) | 73.2 / 85.5 | 63.6 / 86.5 | 82.7 / 82.7 | 76 / 77.9 | 65.3 / 88.9 | 72 (budget) |
| step_ratio_max | 0.314 | 0.339 | 0.302 | 0.333 | 0.339 | <= 0.75 |
| margin_low / high (%) | 6.12 / 7.76 | 10.75 / 3.81 | 1.59 / 11.26 | 2.34 / 9.9 | 10.25 / 5.08 | |
| ivdd_ma (vco + buf50) | 10.46 | 8.88 | 12.4 | 11.92 | 9.16 | |
| vtune_cap_ff | 411 | 420 | 405 | 438 | 384 | (405 before) |
| pushing band; deviation at 20 MHz; fit residual | 15; 121.2 kHz; 48.5 kHz rms | 8; 171.8 kHz; 38.4 kHz rms | 24; 76.6 kHz; 129.5 kHz rms | 22; 68.7 kHz; 86.8 kHz rms | 9; 187.6 kHz; 34.9 kHz rms | |
| points, process-seconds, wall | 303 k, 219 s, 2 min 2 s | 301 k, 196 s, 1 min 51 s | 313 k, 258 s, 2 min 24 s | 311 k, 202 s, 1 min 53 s | 301 k, 218 s, 2 min 7 s | |

Kvco in the band nearest 4.8 GHz on 0.2 V steps from vtune 0.5 to 1.3 V (kvco_fine.csv of the
same runs): tt (band 15) 129, 122, 114, 106; slow (8) 130, 126, 114, 104; fast (24) 123, 114, 109,
107; fast_hot (22) 104, 114, 108, 99; slow_cold (9) 137, 126, 119, 110 MHz/V.

The largest 1.8 V device voltage is, at every corner, an on bank switch (gate at vdd, plates
dipping below vss), as before; it is unchanged by this work: 1.932 V at fast leaves 18 mV. At the
rails the largest is group 2's lvt varactor at vtune 0 (1.873 V at fast, band 0: 77 mV left);
group 3, at vdd before, saw 2.41 V there. The same bench on the first bias version (direct
mirrors on pf, commit 6a84f2a, 20:02 to 20:14) gave the same rows met: max_device_v 1.854 /
1.759 / 1.931 / 1.925 / 1.778 V, min_swing_mv 771 / 553 / 1003 / 938 / 620, pushing 11.7 / 17.1 /
5.8 / 6.0 / 18.2 MHz/V (tt / slow / fast / fast_hot / slow_cold).

Bench cost. Before, on the old circuit and bench (`signoff sim signoff/powlo.toml vco --corner
tt`, commit f7ce022, 21 Dec 2026, 19:23): 2 min 7 s wall, 1370 points a second, about 300 k
points (96 runs of 12.5 ns and 5 more). After (the table): 2 min 2 s wall at tt at 1385 points a
second (20:42, a like load), 1 min 51 s to 2 min 24 s at the five corners, 301 to 313 k points.
The first version of the new bench (vtune 0.9 V in every band, 4 tone periods) took 368 k points
and 4 min 19 s at tt (19:47, heavier load). In simulated time a process: 464 ns, then at most
153 ns (before: 600, then 62.5).

Design failures and attempts:

1. **ib_vco from the string with L 1 mirrors** (w 12 l 1, to spare core P's output node a large
   gate): the ratio to ib_cp moved from 2.14 (slow) to 2.66 (fast), ib_vco 89.6 to 158 uA. Fix:
   L 2 mirrors as XOP (82.2 to 116.9 uA, +-17.4 %: still past 15 %, the heat on top of the corner).
2. **Three PTAT units** a side (w 2.5 l 1): 84.6 to 115.4 uA, +-15.4 %, now highest at fast_hot
   (too much PTAT). Two units: +-14.3 %.
3. **16 units of gate on pf** (the string loop's output, 1350 um2 against 614 before): the model
   bench at slow_cold (`signoff sim signoff/powlo.toml model --corner slow_cold`, 20:32, on commit
   35ff0ed, the circuit of 6a84f2a) stopped with "bias pd: ib_cp not settled by the end of the run": after pd release the
   string current started about 0.3 us later (pf slews 0.5 V at the OTA's 10 uA), and bias ready
   moved from 2.99 to 3.15 us, past the 3.12 us wait (the same deck by hand: ib_cp settled to 1.13
   of its allowed band in the last 0.4 us, against 0.75 before). The larger pf also lowered the
   loop's second pole (about 29 to 13 MHz, a hand estimate). Fix: a second mirror (one string
   unit onto pf, 46 um2): 2.91 / 2.99 us, 0.74 of the band. With L 2 NMOS in it the spread was
   +-16.1 % (the chain's ratio drifted with temperature); L 4 and 1.5 PTAT units: +-15.2 %. L 1.5
   output mirrors on pf instead (less gate): +-16.6 %.
4. **Every varactor group with a small coupling fraction** (a = 0.3: lvt groups 3.3x wider, 122 fF
   coupling; gates at 0.45 / 0.68 / 0.91 vdd): device voltage 1.920 V at fast, but vtune's input
   capacitance 1087 fF (tt bench, 19:34) against 405: the filter's R3-C3 pole would fall from about
   61 to 17 MHz. Dropped.
5. **Only group 3 lvt with a = 0.3** (36/0.5 at 0.88 vdd): the whole bench at slow_cold (19:41)
   gave max_device_v 1.782 V, pushing 19.2 MHz/V, but Kvco 66.9 to 158.2 MHz/V: at ss -40 C the lvt
   threshold with body effect is about 0.8 V at vtune 1.2 V, so the top step needs a gate near
   2.0 V, above vdd (1.71 V) and, with any swing, past 1.95 V at vtune 0. No lvt bias serves.
6. **The varactors' body on vtune** (an isolated p-well, no body effect): Kvco fell to 57 to
   93 MHz/V at fast on 0.2 V steps: the channel then accumulates as vtune passes the gate. Reverted.
7. **All three groups native** (100/52/62 um at 0.2 / 0.42 / 0.64 vdd): Kvco on 0.2 V steps ran
   from 43.5 (fast_hot, vtune 0.3 to 0.5 V) to 170 MHz/V (slow_cold): the native threshold moves
   about 0.3 V from fast_hot to slow_cold, and group 1 cannot sit low enough (at vtune = vdd its
   gate must stay within 1.95 V). Dropped: lvt groups 1 and 2, native group 3 (final).
8. **Varactor bias filter 200 kOhm on a 5 uA ladder**: vb3 within 5 % only at 3.45 us at
   slow_cold, after the bias wait. Fix: 100 kOhm on a 10 uA ladder (1.92 us).
9. **Tail gate filter 99 kOhm with the slower core P current**: the tail at 90 % at 2.70 us at
   slow_cold. Fix: 66 kOhm (1.93 us), the pole 290 to 430 kHz.
10. **The pushing fit with a straight line for the drift** left 128 kHz rms at slow_cold (the
   varactor gates' average settles through their bias filter for a microsecond after the start):
   a cubic takes it out (33 kHz rms at slow_cold; 154 kHz rms at fast, where the deviation itself
   is 58 kHz; 718 periods give the deviation to about +-8 kHz there).
11. **The first pushing runs**, with all gate resistors at 5 kOhm and every bias filtered: 21.7
    MHz/V at tt (attempt 3's varactors) and 19.2 at slow_cold (attempt 4's). The review's rerun
    of the old circuit: -113 MHz/V (both supplies 1.80 to 1.82 V, DC), -32 MHz/V with the ladder
    on a fixed 1.8 V.

The loop model on the new oscillator (`signoff sim signoff/powlo.toml model --corner X`):

| figure | fast_hot, first bias (6a84f2a, 20:17) | fast_hot, final (369666e, 20:53) | row |
|---|---|---|---|
| bandwidth_mhz (lowest, highest) | 1.9675, 2.6312 | 1.9732, 2.6429 | 2 to 4: missed |
| lowest bandwidth at | band 25, vtune 0.5 V, 4.685 GHz, Kvco 89.3 MHz/V | band 25, vtune 0.5 V, 4.6875 GHz, Kvco 89.5 MHz/V | |
| phase_margin_deg | 55.838 | 55.852 | >= 50 |
| jitter_ps (vco share) | 0.7119 (0.389) | 0.7211 (0.403) | <= 1.5 |
| lock_us | 19.24 | 21.01 | <= 25 |
| relock_us, band changes | 0.9262, 0 | 0.9256, 0 | <= 2.5, 0 |
| pn_1mhz_dbc_hz | -102.91 | -102.63 | <= -100 (stretch) |
| bias_ready_ns | 1407 | 1384 | |

At slow_cold the first bias version stopped in the model bench's bias fit (attempt 3 below);
the final circuit's run there (started 20:58) passed that bias fit and the oscillator fits, but its
noise deck noise_chain_tran ran 32 minutes on one process without ending (5 minutes in all for the
whole bench at fast_hot) and was stopped at 21:36 for this session's end: no slow_cold model
figure, a run not finished, not a pass.
tt was not run on the final circuit (it could not finish before this session's end).

The bandwidth row at fast_hot is missed by 1.3 %: the model's own Kvco at its lowest lock point
(band 25, vtune 0.5 V) is 89.5 MHz/V, under the band plan's 90; the oscillator bench's smallest
at fast_hot (0.4 V chords at the lock points, 0.2 V steps in band 22) is 94.3 MHz/V: the slope
falls towards vtune 0.5 V at fast_hot, where the lvt steps sit highest (threshold lowest). Next
attempt, not run: group 1's gate lower (0.44 vdd; at vtune = vdd it has 0.35 V to spare) or 10 %
wider, to lift the slope at 0.5 V at fast_hot; slow_cold's top chord (145.4 MHz/V) bounds how far.

Open:
- The on bank switch's 1.932 V at fast (18 mV left) is the old design's (review L3); its gate
  takes vdd from the band code. The band width at slow and slow_cold in the lowest bands (63.6 and
  65.3 MHz) stays under the 72 MHz budget, as before (bands holding a lock point: 77.9 MHz or more).
- Kvco at fast_hot's lowest lock point: 94.3 MHz/V at least on the bench, 89.5 MHz/V in the
  model's fit, and the bandwidth row missed there (above).
- Group 3 is a thick-oxide native device: it needs its own layer and the 3.3 V device rules in a
  drawing, and its model's 3.3 V rating is not checked by any row (printed as max_varactor_3v3_v).

### Divider chain
Chain: tank -> cmldiv_a (/2) -> cmldiv_b (/2) -> cml2cmos -> tspcdiv x3 -> fb (f/32).

#### Design

- **cmldiv_a**: tail-less static CML master-slave /2 (the reference's divider), nfet_01v8_lvt
  pairs, pfet_01v8 triode loads with the gate at vss. Clock through 200 fF MIM a side, gates
  biased at vb_div through ~19 kOhm res_high_po (bias corner 42 MHz). Clock switches W = 8 um
  (each a class-AB current switch whose quiescent current follows the vb_div replica, 50 uA/um),
  tracking pairs 6 um, cross pairs 3 um (half the tracking pair: the latch follows its input and
  the stage self-oscillates near 3 GHz, i.e. the centre of its sensitivity curve sits near 6 GHz
  in), loads 3/0.15 um (~1 kOhm: loop gain above one, 0.6 V peak a side).
- **cmldiv_b**: the same circuit at half the widths (100 fF coupling): its clock is cmldiv_a's
  large output at 2.4 GHz, so half the current keeps the same swing and margin.
- **cml2cmos**: 60 fF MIM into a minimum inverter self-biased by a ~60 kOhm res_high_po, then a
  2x buffer inverter. inn drives an identical capacitor and self-biased inverter (output unused),
  so cmldiv_b's outputs are equally loaded.
- **tspcdiv**: nine-transistor positive-edge TSPC flip-flop with q fed back as data; PMOS stack of
  stage 1 at 1.68 um, the rest 0.84 (N) / 1.26 (P) um.

#### Measured (signoff sim signoff/powlo.toml chain --corner X)

| corner | miscounts | sine range (GHz) | sine_fails | chain mA | a | b | c2c | tspc x3 |
|---|---|---|---|---|---|---|---|---|
| tt   | 0 | 3.8 to 6.2 | 0 | 2.18 | 1.43 | 0.65 | 0.057 | 0.042 |
| slow | 0 | 3.8 to 6.2 | 0 | 1.85 | 1.22 | 0.54 | 0.051 | 0.041 |
| fast | 0 | 3.8 to 6.2 | 0 | 2.57 | 1.71 | 0.75 | 0.064 | 0.043 |

Oscillator settings seen by the bench at 09:07 UTC (tank frequency; code 31 at 0 V, code 16 at
0.9 V, code 0 at vdd): tt 4.34 / 4.75 / 5.31 GHz; slow 4.13 / 4.55 / 5.10; fast 4.57 / 4.97 / 5.51.
Bench cost: 222 k points a corner, 720 to 770 points/s, 2.5 to 2.8 min wall a corner on two
ngspice processes (about 300 process-seconds).
Power of the chain at tt: 3.9 mW against a budget of 10.5 mW (5.4 + 3.6 + 1.1 + 3/5 of 0.7).

Other checks (scratch decks, not in the bench):
- cmldiv_a input load 26 to 28 fF a side (4 to 6 GHz, three corners, wire loads included), loss
  7.5 to 9.4 kOhm a side; cmldiv_b 14 fF a side at 2.4 GHz.
- vb_div window at tt: the chain divides 3.8 to 6.2 GHz with vb_div from 0.7 to 0.9 V; it fails
  at 0.6 V (too little current, loop gain below one) and at 1.0 V (3.8 GHz fails). The bias cell
  gives 0.808 (tt), 0.850 (slow) and 0.772 V (fast).
- tspcdiv from each of the 8 states of (a, b, q), at 150 MHz, 1.6 and 2.4 GHz, at tt, slow and
  fast: 7 output periods in the last 14 input periods each time.

#### Design failures and fixes

- **Latch feedback of the wrong sign** (first scratch netlist): master tracking pair driven by the
  slave output uninverted, a non-inverting ring: the flip-flop latched. Fix: master tracking gates
  crossed (mn's device on outn, mp's on outp).
- **Loads too strong** (PMOS 8 to 12 um): the latch's gain fell below one and the stage sat at its
  symmetric point with any clock; 4 to 6 um left the latches too strong against the tracking
  pairs at some settings. Fix: loads 3/0.15 um with cross pairs at half the tracking pairs.
- **vb_div below 0.65 V stops the dividers**: with the bias stub's 0.6 V the chain drew 0.47 mA in
  cmldiv_a and did not divide. The interface's replica (lvt 4/0.15 um at 200 uA) gives about
  0.8 V, and the bias cell now does; the window is 0.7 to 0.9 V at tt.
- **Symmetric equilibrium in simulation**: an exactly symmetric deck never leaves the tail-less
  latches' symmetric state (noise and mismatch do in silicon). Fix in the benches: a 1 uA, 20 ps
  kick (20 aC) into each CML stage's outp. Any deck with this chain (loop) needs the same, or an
  asymmetric .ic on the CML outputs.
- **Endless transient operating point** (chain bench, fast, code 31 and 16, under signoff's
  ngbehavior=hsa): Newton, gmin and source stepping failed with default limits, and ngspice fell
  back to its transient operating point (optran, by default 10 us at 100 ns steps), which with the
  5 GHz tank never ended. `itl1=1000 gminsteps=50 srcsteps=50` cured fast but broke slow.
  Fix: `srcsteps=50` alone (the operating point converges at all three settings and corners, in
  1 to 2 s), and `optran 1 1 1 10p 1n 0` in the decks so that the last resort is bounded to 1 ns
  and a failure ends the run instead of hanging it.
- **Bench too slow** (8 min at tt): the bias cell doubles the cost of a time point of the small
  chain deck, and the window was longer than needed. Fix: the sine sweep holds vb_div at the bias
  cell's operating point (a short op run first); the oscillator deck keeps the real bias cell;
  window of 4 fb periods after 2 start-up edges (the chain divides from its first fb edge).
- **Start-up settling mistaken for a miscount**: counting from the first fb edge at fast, code 31,
  gave 32.024 (0.07 %) from a short first period. Fix: skip two fb edges; count an even number of
  fb periods, since the fb/2 divider's load alternates fb's period by +-0.03 tank periods.

#### Open

- The fb/2 tspcdiv's state-dependent load makes fb's period alternate by about +-5 ps (+-0.03
  tank periods at 5.5 GHz): phase modulation at fref/2 at the detector. Estimate, not simulated:
  4.7 mrad at the detector, x32 at the output, through the closed loop at 75 MHz (fc 2.8 MHz,
  poles 14 and 56 MHz: about x0.005) is under 1 mrad, a spur near -68 dBc at +-75 MHz. A buffer
  on fb before the fb/2 divider would remove it if the loop bench shows otherwise.
- Divider phase noise has not been measured (.noise on the chain); its jitter budget is 0.35 ps
  together with converter and detector. The chain uses 3.9 mW of its 10.5 mW: current can be
  added to cmldiv_a if its noise needs it.

### Behavioural loop, top level and transistor swaps
#### Behavioural loop (behav/loop.sp)

`ngspice -b behav/loop.sp` from the project root (about 15 s, 0.6 M points, one thread). Ideal
XSPICE detector (reset through 150 ps), ideal 400 uA pump, filter at the design values (R1 11.7k,
C1 24p, C2 1p, R3 9.33k into 0.3 pF), ideal hold switch, phase-integrating oscillator with an ideal
/32 at 4.814 GHz + 120 MHz/V (vtune - 0.9), i.e. 14 MHz (half a band step) above 4.8 GHz at vmid.
Hold released at 0.1 us. Result: locked = 1, final_ppm = 0 (fb over the last 60 cycles),
phase_error_ps = -2, lock_time_us = 1.46 (vtune within 2 mV of its final value, continuous
waveform), vtune_final_v = 0.7834 (expected 0.9 - 14/120 = 0.7833).

#### Mixed decks: swapping the transistor blocks in one at a time

Method: benches/loop.py run in a scratch folder with SIGNOFF_NETLIST made of the chosen cells/*.sp
and the stand-ins of behav/ for the rest (same names and ports), tt header, top/coil.sp real.
The behavioural vco drives the tank from the same phase integrator (sin 32 theta), 4.814 GHz at
code 16, 28 MHz a code, Kvco 120 MHz/V, 0.3 pF on vtune; its band search picks code 16 (17 with the real bias: vmid 0.9006 V puts codes 16 and 17
14.1 and 13.9 MHz either side of 4.8 GHz).

| transistors | locked | final ppm | phase error mean / max (ps) | lock time (us) | vtune (V) | spur out (dBc) | points, pts/s |
|---|---|---|---|---|---|---|---|
| none (all stand-ins) | 1 | -0.05 | 3.5 / 3.5 | 0.54 | 0.7833 | -130 | 0.90 M, 3900 |
| pfd | 1 | -0.05 | 8.1 / 11.5 | 0.60 | 0.7834 | -99.8 | 0.90 M, 1020 |
| cp | 1 | -0.05 | 24.6 / 27.2 | 0.96 | 0.7833 | -95.4 | 0.91 M, 1010 |
| pfd, cp, lpf, hold_switch, bias, window_comp | 1 | -8.2 | -31.9 / 34.5 | 0.77 | 1.017 | -78.1 | 0.89 M, 374 (machine loaded) |

(The lock time of the bench samples vtune once a reference cycle, just before the reference edge,
so it is not the same number as behav/loop.sp's, which reads the continuous waveform; the two
runs also release hold at different detector phases.)

#### Design failures met and fixed

- Behavioural detector never pumped: in XSPICE port lists `~` inverts a port, it is not a null
  connection, so `d_dff ... ~ drst` held the set input active. Fix: `NULL` for the unused set.
- ngspice B-sources have no atan2: the behavioural tank phase (32 x the divided phasor's angle)
  is made by five angle doublings, cos 2a = (c^2 - s^2)/r^2, sin 2a = 2cs/r^2, continuous.
- The band search in one ngspice run lost its vectors: `let` writes into the current plot, and
  each `tran` makes a new one. Fix: keep the search's vectors in the const plot (`setplot const`,
  copy from tran1, `destroy tran1` before the next run).
- The behavioural deck first printed 17000 ppm in lock: the window's start edge was one period
  late (td = tfl - 59.5 T finds the 59th edge back). Fix: td = tfl - 60.5 T.
- blocks.measure takes the spice module (it calls run.run, run.need), not spice.run.

#### Whole transistor loop (benches/loop.py, all twelve cells)

`cd /work/main && signoff sim signoff/powlo.toml loop --corner tt` at 08:12 (all cells real, none
marked STUB): blocks.measure printed its figures (ib_vco 99.6 uA, ib_cp 49.9 uA, vmid 0.9006 V,
icp_r1 4.66 V, hold Ron 0.96 kOhm, ...), the band search chose band 15 (4.7909 GHz at vmid, tank
1.04 V peak differential; band 14 is 4.8166 GHz), then the whole-loop transient ran past the
bench's 60-minute limit and signoff stopped it: no loop figures. Cause: about 215 points a second
for the whole transistor deck on the shared machine (six other ngspice runs at the time), against
about 0.9 M points for 2.8 us at a 4 ps step: about 70 minutes. KLU (`.options klu`) measured only
4 % faster on the same deck. Open: shorten the transient (HOLD_CYCLES 45 to 15: the bias is at its
operating point from t = 0 and the oscillator starts within 5 ns; LOCK_CYCLES 300 to 200 once the
transistor lock time is known), or raise the bench's minutes.

Shortened diagnostic of the same deck (scratch, not the bench): hold released at 0.1 us, stop at
1.15 us, final window 0.95 to 1.15 us (30 cycles), analysed by benches/loop.py's own analyse():
the whole transistor loop acquires. Detector phase error 2.0 ns at the release, vtune driven to
1.55 V and back, then -410 ps at 0.47 us, -157 ps at 0.80 us, -56 ps at 1.13 us, still settling;
vtune 1.02 V. In that window: final_ppm -188, phase error mean -70 ps, max 91 ps (the bench's
locked test would read 1, but vtune had not settled within 2 mV, so no lock time), power 27.7 mW
(analog top at tt, logic not included), output spur -76.8 dBc, 0.29 M points.
Open: the full 2.8 us run, to see the settled static phase error and lock time.

## Logic, model and corners

Runs named here are `signoff sim signoff/powlo.toml BENCH --corner X` on 20 Dec 2026, in the
working tree of this issue as it stood at that hour (the cells named with each); the whole-run
figures are those of the CI run in README's results table.

### The logic (rtl/pll_ctrl.sv, bench `logic`)

Built as the architecture plans it ("Logic (pll_ctrl)"), with the phase check of review L7 as a
new input pair (pe_wide from an analog latch beside the detector, pe_clr back); its document is
docs/logic.md. Yosys `synth -top pll_ctrl`: 1551 cells, 259 flip-flops, no latch. The bench
(Verilator, a behavioural loop whose tuning law spans the three corners' bands of the first
landing's CI run) runs 15 cases in about 25 s; `failures = 0`.

Design failures met and fixed:
- **A dead pump could show lock.** With the phase check over the 4 count windows only, the
  pump-dead case raised lock in 12 of 54 runs, all at 0.05% band residual: the phase drifts
  0.5 ns/us and stays under the 1.0 ns set width for up to 4 us, longer than the 4 windows
  (1.75 us). Fix: the phase must be clean over 12 windows (5.0 us at 153.75 MHz), the first 8
  inside the 292-cycle acquisition wait, so lock still comes 420 cycles after a release; 0 of 54.
- **Override switched off while running gave the wrong band.** The new search started from the
  old override value and kept band 19 where 22 was right. Fix: the search starts from the value
  being written.
- **Bench writes lost.** Writes in the first two cycles after reset are dropped (the reset
  synchroniser holds the logic two cycles longer), so the pump-code and pump-dead set-ups did
  nothing. Fix: the bench writes from the third cycle; docs/logic.md states it.
- **The 8 us full-search timer clashed with a band step.** Counted from the loss of lock, a
  genuine one-code relock (1 us out of range, 1 us hold, 420 cycles) ended in a full search.
  Fix: counted afresh from each hold release, with at most 2 band steps without lock.
- **The bias wait was a guess.** 110 cycles (1.5 us) against a measured start of 2.0 us (tt) and
  2.5 us (slow) from pd release (model bench, bias_ready_ns): the first search window counted a
  half-started oscillator, and at slow the model's search kept a code two off and locked in
  28.3 us (row: 25). Fix: 240 cycles, 24% over the slowest; the model then locks at slow in
  20.2 us. The start is long because the filter's C1 charges through the hold switch and pulls
  vmid, the string that also sets ib_cp (the lesser point of the review, measured below).

### The loop model (model/, bench `model`)

Event-driven C++17 around the Verilated pll_ctrl, one header a block; the filter advanced exactly
in its modes (against a 10 fs Runge-Kutta: 2e-13 V), the oscillator's phase integrated on the
filter's exact vtune, fb edges found by Newton's method. Fitted at each corner by
benches/modelbench.py and benches/fit.py; noise sources by benches/noise.py.

Design failures met and fixed:
- **Reset in a two-state simulator.** The logic's internal reset flip-flop starts at 0 in
  Verilator, so its falling edge never came and hold read 0 from the start. Fix: the model holds
  rst_n low over two clk cycles (not a hardware fault).
- **False lock-check failures.** The last reference edges of a run had no fb edge yet and were
  paired with the previous one (−Tref phase errors). Fix: only cycles whose nearest fb edge is
  known are judged.
- **Pump current constant over an interval.** vctrl moves about 0.6 V/ns during one-sided
  pulses: 0.7 mV of vtune error. Fix: the current is made linear in vctrl over each interval,
  which the exact advance takes: 4 uV.
- **Step case not started as the transistor deck starts.** The model first put its first fb edge
  on the first reference edge at 1 ns, the transistor deck on the first reference edge a quarter
  period after the release. Fix: the model's step case aligns at the release, as the deck does.

Fitting (benches/fit.py):
- **Notes split result lines.** ngspice's notes ("Starting dynamic gmin stepping") land inside
  lines printed to stdout. Fix: results kept in variables and echoed after the last analysis.
- **vtune steps settle slowly.** Inside one transient the frequency settles with τ ≈ 18 ns after a
  vtune step (the varactor gate-bias ladder vb1, vb2 has no decoupling): a staircase would shift
  the curve by about 3 MHz. Fix: one transient a point, each from its own operating point.
- **A transient stopped at exactly tstop.** The chain deck stopped with "timestep too small" at
  exactly 60 ns; cause not found; tstop = 60.13 ns.
- **Runs outside signoff differ.** signoff's .spiceinit sets ngbehavior=hsa; a plain run does not
  read it. Fix: scratch drivers run with HOME at the run's spice folder.

Noise (benches/noise.py):
- **The oscillator's noise is the bias cell's.** L(1 MHz) free-running −86.5 dBc/Hz at tt, 30 dB
  over its white part (−115.8; Leeson with F = 2: −120.4). The bias cell's noise on ib_vco
  (62 pA/rtHz at 1 MHz) goes x40 into the tail and is turned into phase by the oscillator's
  pushing, −1.13 MHz/uA measured by a DC step against −1.07 from the ISF. In the model this
  gives jitter 1.355 / 1.288 / 1.583 ps (tt / slow / fast; row 1.5: missed at fast). Fix
  (cells/vco.sp): an RC low-pass after the diode XMd on the tail's gate, 99 kOhm res_high_po and
  a 4.0 pF MIM, pole 290 kHz at tt (the transfer from ib_vco to the tail falls 3.6x at 1 MHz and
  10x at 3 MHz), as low as the start allows: the tail comes within 10% of its current 1.86 /
  2.19 / 1.50 us after pd release (tt / slow / fast) and 2.38 us after the 10 ns supply ramp at
  slow, under the logic's 3.12 us wait. Model benches at the three corners with the filter
  (build/g/model_*, 17:00): free-running L(1 MHz) −97.0 / −99.6 / −93.9 dBc/Hz, jitter 0.565 /
  0.618 / 0.594 ps, closed-loop L(1 MHz) −105.1 / −105.9 / −102.5 dBc/Hz; vco bench at tt moved
  less than 0.5% (fmin 4.3697, fmax 5.2523 GHz, Kvco 114.3 to 140.7 MHz/V, max_device_v 1.869 V).
  Tried and dropped: a bypass NMOS across R to speed the start (0.5 us gained, tail current 3%
  low at slow). Open: the fit's "tank at 90% swing" reads the oscillator's whole supply current
  (buf50's 7.5 mA included), so it prints 1.28 / 1.48 us where the tail alone takes 1.86 / 2.19 us
  (tt / slow); bias_ready_ns is still set by vmid (2.52 us at slow), but an ammeter on the coil's
  centre tap is the right measure, and the start margin at slow is thin (2.38 us against 2.5).
- **Pump operating points with the trim railed.** The matching loop's integrator is open at DC;
  its node railed at 1.8 V (523 uA up against 405). Fix: held at its idle value in the .noise
  decks.
- **ISF copies misaligned.** The operating point sits on tankp − tankn = 0, a false crossing at
  t = 0. Fix: the first 10 cycles are skipped.
- **Pump noise in lock.** Splitting the both-on spectrum into white and flicker at 100 MHz was
  wrong (it falls there by bandwidth); replaced by the sampled sum (sinc² fold about multiples of
  fref): 5.4 pA/rtHz at 1 MHz at tt, against 19.8 by the plain duty-cycle rule (printed beside).

### Pump matching (review L1, cells/cp.sp)

The sense now reads dump and vctrl through two equal sample-and-hold switches that close only
after up and dn have both been idle for a blanking time (3.0 ns at tt), set by a 7.5 uA copy of
the PMOS unit into a small capacitor; the trim steers a 10 uA tail into the PMOS diode, so the up
current moves only −5% to +15%. pfdcp at tt / slow / fast (30 samples): static phase error worst
24.0 / 35.8 / 24.9 ps (row 50), spur −62.5 / −61.8 / −70.7 dBc. The recovery deck (1 us of ref
1 ns ahead, then balanced) gives the offset 0.5, 1 and 2 us later −11.3 / −12.7 / −15.7 ps at tt
against −3.8 to −4.7 ps with vctrl held (same deck without the stretch: already 2.4 to 3.6 ps
apart); during the stretch the trim moved 19 mV (tt) where the old loop moved 0.51 V.

Design failures met and fixed:
- **A ±10% trim about 50 uA railed at vctrl 1.3 V** (dump 11 mV below vctrl, +15.8 ps). Fix: span
  −5% to +15% (XB2 at 47.5 uA), as vctrl 0.5 to 1.3 V needs about +5%.
- **A node named cp in cmldiv_a was taken for an instance of the cell cp** in the bench's parser.
  Fix: the model is the last token of an X line.
- **An ideal sink sized from the zero-charge slope drove vctrl to 0 V** in the recovery deck:
  one-sided charge is not linear in the offset (the idle bank's drain slews with dump). Fix: 1 kOhm
  to 0.9 V on the filter input in that deck.

Open: at slow, vctrl 1.3 V, the nominal offset went from −8.8 ps (old pump) to −22.2 ps; isolating
runs rule out the sample-and-hold, the blanking source and the trim's authority; the old single
trim device gives −11.7 ps; the cause is dynamic and not found. The sense still reads the
follower's lag while vctrl relaxes after pulses (R1 × C2 = 7.7 ns): in the transistor loop's step
case the settled phase offset moves by about 18 ps after the 100 ps step (below).

### Device voltage (review L3, cells/vco.sp)

Off bank plates now sit at a ladder tap vpl = 0.56 vdd (about 1.0 V) through the bbar inverters,
whose PMOS is an lvt device with source and well at vpl. vco bench (every band at vtune 0.5 and
1.3 V, 45 devices of vco, buf50 and cmldiv_a): max_device_v 1.867 / 1.789 / 1.937 V (tt / slow /
fast; row 1.95; the same bench on the old cell: 2.237 V tt, 2.498 V fast). The worst device is
an ON bank switch (band 31, vtune 1.3 V), gate at vdd and plates 45 mV below vss: 13 mV of margin
at fast. Bands, Kvco (110.7 to 143.1 MHz/V), swing (709 mV smallest, slow) and overlap (70.2%
worst) moved less than 0.5%.

Design failures met and fixed:
- **Off plates at vdd**: 2.50 V gate to plate at fast. Fix: plates at vpl; now 1.65 V.
- **Varactor group 3 moved to 0.9 vdd raised Kvco's middle to 155 MHz/V** at tt (budget 150;
  0.95 vdd gave 143, still too high at slow). Reverted: group 3 at vdd sees 1.88 V at vtune 0.5 V
  at fast; below vtune 0.43 V it would pass 1.95 V.
- **ngspice's stderr split a long echo line** and cut one device out of the log. Fix: the pair
  values go to a file.

### Whole loop in two processes (reviews L6, L8)

The loop bench now runs the cold lock (15 + 210 + 45 reference cycles, 1.8 us; the last 0.3 us
for power, spur and two phase-error windows) and the step case (edges put together at release
from a 0.1 us held run's fit of fb's edges, the reference delayed 100 ps at 0.698 us, watched to
1.898 us) side by side. At tt (20 Dec 2026, 15:52, cells with the new pump and oscillator):
locked, 26.96 mW, lock 0.92 us, phase error −16.40 ps (windows −16.36 / −16.43), spur −85.2 dBc;
step: peak vtune deviation −34.6 mV; cold 46.5 min at 162 points a second, step 51.0 min.

- **The locked detector phase alternates 6 ps from cycle to cycle** (−19.3 / −13.3 ps), a sideband
  at fref/2 of −72.5 dBc (at fref −85.2). Not simulated further; a likely cause is the fb/2
  divider loading fb differently in its two states. Open.
- **Hold engaging from a window edge** moves vmid by +312 / −376 mV for a few ns and ib_cp by
  −26.7 / +30.6%, back within 1% after 1.2 us (the hold switch empties C2 through vmid's 3 kOhm;
  then C1 drains through R1, τ ≈ 0.38 us). The logic's band step holds 1 us (STEP_HOLD), and the
  search's first count comes after that; a buffered vmid, or the hold level off the ib_cp string,
  would remove it. Open.

### Model against transistors on the step (row model_agreement)

Attempt 1 (model and deck released alike, same band 14 and corner tt, transistor step of the run
above against the model fitted at tt by the model bench at 16:00): step_error_pct 90 (row 20).
The transistors' vtune falls to −34.6 mV at cycle 8 and returns with a +10 mV tail that lasts over
1 us; the model falls to −52.7 mV at cycle 4 and returns within about 0.3 us. The transistors'
settled phase offset moves from −16.4 ps before the step to about +2 ps after it, which only a
moving pump balance explains: the matching loop still follows vctrl's relaxation after the
one-sided pulses (above); the model has no matching loop. Open: model the trim, or make the pump's
sense blind to the relaxation too, then compare again.

### The pump on its filter, and the design code (attempt 2 on model_agreement; review L2)

Given the transistor loop's own phase error, cycle by cycle, as the detector's input, the fitted
filter with an ideal 427 uA pump gives vtune −25.9, −42.4, −53.5 mV over the first three cycles
after the step where the transistor deck shows −10.9, −17.7, −22.2 mV (loop bench at tt, 15:52):
the pump leaves less than half its charge on the filter. Scratch decks of pfd + cp into the real
filter with the varactors' load (the recovery deck's fixture, 3 cycles a run, tt cells of 15:32
to 15:58) give the net charge a cycle against the offset:

| | vctrl held by a source | on the real filter |
|---|---|---|
| slope about the zero, tt, code 7 | 427 uA | 256 uA (0.60) |
| slope, slow / fast, code 7 | | 232 / 281 uA |
| slope, tt, code 12 | 694 uA (by code) | 418 uA (0.60) |
| charge at −100 ps, tt, code 7 | −33.0 fC | −20 fC |
| zero-charge offset, tt, code 7 | −2.6 ps | −9.5 ps |

Cause: a bank's drain is switched onto vctrl with the pulse, rides on vctrl's step on C2 and,
when the switch turns back to dump, takes its part of the charge with it (the follower then
restores it from dump): about C2 / (C2 + Cs) stays, Cs the switched drains and switch junctions,
some 0.4 pF against C2's 0.66 pF. The share does not depend on the code. The held deck, which the
model's pump tables and the detector's fit came from, cannot see it, so the model's loop gain was
1.6 times the transistors': with the measured share the lock points' bandwidth at code 7 would be
1.52 to 1.99 MHz at tt (row: at least 2).

Fixes:
- **Model.** The fit (benches/fit.py, detector) runs the pump on its real filter at three offsets
  20 ps apart about the held zero (the detector and pump bench's filter charge deck) and writes
  cp.share, the filter slope over the held slope, and pfd.offset_s, the zero on the filter; the
  model's pump (model/cp.h) multiplies its currents by cp.share. Model bench at tt with this
  (21:07): cp.share 0.617, offset −10.88 ps against −4.96 ps held.
- **Design code 12** (650 uA, rtl/pll_ctrl.sv's reset value, benches/spice.py PUMP_CODE for every
  bench), so that about 400 uA reach the filter as it was designed for (review L2 allows the
  default code to move). Model benches at code 12 (21:07 tt, 21:16 slow and fast): bandwidth
  2.35 to 3.12 / 2.26 to 3.19 / 2.19 to 2.82 MHz, phase margin at least 58.99 / 56.77 / 58.22 deg,
  jitter 0.662 / 0.736 / 0.706 ps (the pump's share 0.536 / 0.641 / 0.474 ps: its noise current is
  not multiplied by cp.share, a bound), L(1 MHz) −104.39 / −104.58 / −101.63 dBc/Hz (row −100),
  lock 19.72 / 21.53 / 21.53 us, relock 1.194 / 1.525 / 0.864 us with no band change. pfdcp at tt
  (21:10, 30 samples): static phase error worst 23.6 ps (nominal 7.2), spur −62.24 dBc, Icp
  649.4 uA; power in the loop deck 27.38 mW. The logic bench passes all 15 cases at code 12.
- **The recovery deck drifted off its own reference.** With fb back at the held zero after the
  stretch, the pump on the filter still put 8 to 10 fC a cycle on it and vctrl climbed 0.2 V in
  2 us, so the reading mixed the trim's displacement with vctrl's move. Fix: fb returns to the
  filter's own zero (offset_filter_ps), and the reference is that zero moved with vctrl as the
  held zero moves.
- **The noise script's design code was read before its module had `spice`.** benches/noise.py
  takes `spice` as an argument, so `spice.PUMP_CODE` at import failed (a NameError the model
  bench would have met after its fits; found by an import check before any run). Fix: the code
  is read from the module imported once at the top.
- **The loop mode's grid.** The model's step case ran on the band choice's two-point chord
  (0.85 and 0.95 V). The loop bench now fits the chosen band again on the whole grid (its own
  osc.vt.B in the parameter file; model/vco.h takes a band's own grid), 25 s.

Tried and reverted: the matching loop made 5 times slower (its transconductor's tails 1 uA
instead of 5 uA), so that it would follow the step's transients less. The runs of 21:07 to 21:43
named in this section had it. The recovery deck at code 12 (pfdcp at tt, 21:43, fb returning to
the filter's own zero) moved the trim 38 mV during the stretch and read the offset 10.2 to
13.7 ps off the undisturbed zero 0.5 to 2 us later, and the step's late vtune tail below stayed
(+12 mV): no gain shown, and its settling (about 12 us by hand) not simulated, so the 5 uA tails
are back; the CI run measures the pump as committed.

Loop bench at tt with the pump at code 12 and the model with cp.share (21:07, the slower matching
loop above; its step case still on the two-point chord): locked, lock 1.00 us, power 27.38 mW, phase windows −17.40 / −17.19 ps,
step peak −51.2 mV at 45 ns, **step_error_pct 29.6** (attempt 1: 90; the same transistor run
against the model on the whole grid of band 14: 30.7). The phase error after the step now agrees
within about 5 ps of its 100 ps all the way; vtune does not: from about 130 ns to 400 ns after the
step the transistors' vtune sits up to 12 mV above the model's while their frequency (read from
the slope of the phase error) is only 3.8 to 4.8 mV of Kvco above it. So about 7 mV of the
sampled vtune there buys no frequency. The first guess, the oscillator's tail drifting through
its gate filter, was tested after the CI run and is not it (the last part of this chapter): the
sampled vtune's place within the cycle moves.

### The earlier CI run of this issue (commit fcbbfc0) and what it showed

The CI run of commit fcbbfc0 (17:08, clean clone, empty HOME) ended SIGNOFF FAIL after 100
minutes. Two causes, both fixed since and the fixes checked bench by bench, not yet by a whole run:
- **The pfdcp bench's balanced deck stopped at tt** ("timestep too small" at 14.43 ns, the third
  reference edge, node vb4#branch) once the oscillator's tail gate had its RC filter: the run at
  vctrl 0.9 V failed alone too, deterministically. With abstol 1e-13 and chgtol 1e-16 (from 1e-14
  and 1e-17; gear and reltol 1e-4 kept) all three corners run, and A1 on vtune moved under 0.1%
  at slow and fast (1812 against 1813 uV, 744 against 744 uV). The pfdcp bench at tt with the fix
  (18:32, 30 samples): static phase error worst 24.0 ps, spur −62.57 dBc.
- **The loop bench timed out** at its 100-minute limit at every corner with both transistor
  processes still running: signoff started eight commands at once, the two-process benches made
  about 16 ngspice processes on 8 cores for an hour, and the loop's 1.8 us transients (46.5 and
  51.0 min on a lightly loaded machine) ran at well under half speed. Fix: every other ngspice run
  at nice 19 (benches/spice.py), the loop's at normal priority, time-outs of the waiting benches
  110 min (docs/cost.md gives the count behind the 70 to 75 minutes expected; not measured yet).

Also found in that run's folders:
- **The loop mode's oscillator grid is 0.85 and 0.95 V only**, and the loop at slow locks near
  1.0 V in band 7 (the model's pick; the direct search picks 6): the model's step case there runs
  on a chord extrapolated past the grid. Open: a grid covering the locked vtune (0.75 to 1.15 V)
  before the step comparison is judged at slow.

### The CI run of commit 495c45b (22:18, pump at code 12)

SIGNOFF OPEN after 93 min 41 s (docs/cost.md); every row measured at tt, slow and fast; all met
but model_agreement (pending). Figures are in README's results table. What it showed beyond the
rows:
- **model_agreement 27.5 / 28.0 / 101.1 % (tt / slow / fast).** At tt and slow as at 21:07 (the
  late excess of the sampled vtune, below). At fast the step process was not locked when its step
  came (0.6 us after release: 142 ppm, 87 ps, vtune still moving), so its comparison means
  nothing there; the cold lock at fast shows why: after 0.4 us of cycle slips vtune creeps from
  0.85 V (0.72 us) to 0.95 V (1.7 us) while the phase error decays from +47 ps to 0 ps, about
  11 MHz of slow drift that the loop follows. Not diagnosed (open).
- **L1 at slow: unmet.** The cold lock's two windows agree (−44.46 / −42.81 ps), but the step
  process sat at −16.4 ps before its step and −35.6 ps after it, and the filter's zero at 0.9 V
  is −25.2 ps: the locked offset depends on the acquisition's history by up to 28 ps, the
  matching loop's sense still reading vctrl's relaxation after one-sided pulses.
- **Lock time on transistors** is printed only at tt (1.03 us): at slow and fast vtune had not
  settled within 2 mV by the run's end.
- **A diagnostic run after the CI run** (the loop bench's step deck at tt, cells of 495c45b, the
  same reference delay, watched 0.4 us after the step, with the oscillator's tail gate, the trim,
  the bias lines and the tank saved; 00:32): (a) the frequency read from the tank's zero crossings
  a reference cycle at a time and vtune averaged over the same cycle agree with the local Kvco
  within 0.1 MHz before and after the step; (b) vtune sampled as the row samples it (a twentieth
  of a cycle before the reference edge) sits up to 8.8 mV above that cycle mean from 100 to 250 ns
  after the step, against its place before the step. So the late excess is in the shape of vtune
  within a cycle, not in the oscillator. The first suspect is the matching loop's sense: from
  about 3 ns after each pulse to the next, its sample switch hangs the sense pairs' gates (about
  0.3 pF, cells/cp.sp) on vctrl beside C2's 0.66 pF, and they hold the previous cycle's vctrl;
  the model has no such load. (c) The tail gate node starts 1.1 mV above its settled value and
  relaxes with 0.56 us, which moves the frequency about 0.2 MHz over the first microsecond at tt:
  small there; the 11 MHz creep at fast was not diagnosed. Attempt 3 on model_agreement starts
  from (b): either give the model that sampled load or take the sense's load off vctrl.

### Third attempts (21 Dec 2026): model_agreement, review L1, review L6, and the fast corner's creep

Runs named here: `signoff sim signoff/powlo.toml BENCH --corner X` on 21 Dec 2026 in a scratch
worktree of this issue's tree at that hour, and scratch decks on the CI run of 495c45b's folders.

**The creep at fast was the transient's operating point.** A held run of the loop deck at fast
(hold = 1 for 0.8 us, internal nodes saved, 03:20) showed vmid at 0.79 V at 30 ns, falling to
0.59 V at 0.18 us and back to 0.89 V only by 0.8 us, the filter's C1 node with it, and the
oscillator's tail gate 80 mV under the diode's node, still rising after 0.8 us (its 0.55 us
filter); the tank's swing grew from 0.77 to 1.06 V and fb's rate moved by 17 MHz of the
oscillator. The transient's own operating point had failed gmin and source stepping at fast
(CI run of 495c45b: loop_cold, loop_step and loop_step_held at fast; also chain_osc, pfdcp's
balanced and filter charge decks at fast) and fallen back to ngspice's 1 ns transient, which
settles the fast nodes and leaves the slow ones (C1 through R1, 0.28 us; the tail gate, 0.55 us;
vmid, which the hold switch ties to vctrl) far from DC. `op` on the same deck converges by source
stepping at one setting and fails at another (a PWL hold source against a DC one); `op` again
from the fallback's nodes, with the latches resolved, converges by gmin stepping to vmid 0.8974 V,
C1 0.8974 V, tail gate 1.0103 V = the diode's node. Fix (benches/looptran.py, op_nodesets): the
loop bench finds the whole loop's DC operating point by `op`, again from the last answer's nodes
while the fallback stood in (at most three), and starts every loop transient from it by
.nodeset; a transient whose own operating point still falls back says so in the bench's log.
With it the held run at fast gives fb at 149.79 MHz (4.7934 GHz; the band search's direct
oscillator run 4.7943 GHz), against 150.20 MHz before.
Not changed: the chain and pfdcp decks at fast that fell back the same way (their filter nodes
are set by .ic; the oscillator's tail gate and vmid are not); open.

**model_agreement, attempt 3.** Three findings on the diagnostic step run at tt (00:32, cells of
495c45b) and the CI run's model parameters; the model runs in a second, so each was tried on the
stored transistor samples first:
- *The tank's ripple on vtune.* vtune carries the tank's swing through the varactors, about
  +-7 mV within a reference cycle while vctrl is flat to 0.4 mV; a point sample a twentieth of a
  cycle before the edge takes it at a phase that moves with the loop's phase (the 100 ps step
  moves it by half a tank period), which was the "sampled vtune above the cycle mean" of the
  diagnostic. The loop bench now reads vtune as its mean over five tank periods (1.04 ns) centred
  at the same instant. On the diagnostic run: step_error_pct 27.5 % with point samples, 18.1 %
  with the mean (0.4 us watched).
- *The pump's own capacitance on vctrl.* The idle pump and the hold switch put 223 to 275 fF on
  vctrl from 3 to 300 MHz (an AC run at each corner, 21 Dec 2026: the follower's inputs, the sense
  gates through their sample switches, the switches' junctions), a third of C2, and the model's
  filter was fitted from the filter cell alone. The fit now measures it (cp.cout, the mean over
  3 to 300 MHz, 250 / 248 / 258 fF at tt / slow / fast) and the model adds it to C2 (lpf.h,
  ac.h). On the diagnostic run: 11.4 % with the mean samples. The model bench's figures with it
  (the CI run's parameters plus the fit's first form, 233 to 243 fF and a small RC branch): phase margin 56.4 / 53.7 / 56.3 deg (59.1 / 56.5 /
  58.2 without), bandwidth 2.28 to 3.01 / 2.24 to 3.14 / 2.14 to 2.75 MHz, jitter 0.774 /
  0.853 / 0.787 ps: every row still met.
- *The step case now starts at its lock point.* Its reference runs at fb's own rate in the hold
  (149.4 to 150.0 MHz, within the reference's range) instead of 150 MHz, so vtune need not move
  from vmid after release (at slow it had to move 0.15 V, and at fast the step came before the
  loop had settled: 101 %); the model's step case gets the same reference, period and first
  edge (powlo_model ... step FREF BAND TREL TSTEP TEND CSV TREF1). The step comes 0.3 us after
  release, not 0.6 us.
- Tried and not adopted: the pump's charge on the filter is not linear in a one-sided pulse
  (scratch deck at tt, 9 offsets: 0.78 of the line's charge 110 ps below the zero, 0.98 above
  it); a charge correction at each pulse's end from that table brought the model's first dip
  onto the transistors' (-40.2 against -39.8 mV) but not the rest (29.6 % point, 18.3 % mean,
  against 27.5 / 18.1 % without), so the model keeps one share.

**Review L1, attempt 3 (reverted).** The follower's and the sense's input moved from vctrl to
vlp, vctrl through a 99 kOhm, 0.52 pF lowpass (52 ns), so that neither reads vctrl's relaxation
after a pulse. pfdcp at slow (03:22): the recovery deck's offset 2 us after the stretch came to
7.5 ps off the undisturbed zero (18.8 ps before), but the pump's share of a pulse's charge on the
filter fell from 0.630 to 0.479 (tt, scratch deck: 0.608 to 0.45): with dump on vlp, the switched
drains start each pulse at vctrl's mean, not at vctrl, and share charge with vctrl in proportion
to the lag whenever vctrl moves, some 0.4 pF / T, an 8 kOhm load from vctrl to vlp at the loop's
frequencies. That cuts the loop's gain by a quarter (bandwidth under 2 MHz at slow) and one of
the 30 mismatch samples at slow stopped on a time step. Reverted; the follower must keep dump on
vctrl itself, and a sense blind to the relaxation needs another structure (for example sensing
the follower's output current over whole cycles); open.

Loop benches with the three changes above (the step at its lock point, vtune's mean, the step
band on the whole grid as before), the model with the pump's capacitance, 03:34 to 04:58 (the
fast corner from 03:45 with the operating point fix; all three beside each other and a pfdcp
bench): step_error_pct 11.0 % at tt (the transistor samples of that run against the model as
committed, cp.cout 251 fF: the run itself used a first form of the fit, 239 fF and one RC
branch), 8.6 % at slow (that run's own figure); at fast no figure: the step transient stopped at 1.035 us on "timestep too small" at an internal node of the matching loop's XS14 (the default solver; the same cells ran 1.9 us at fast in the CI run of 495c45b), while the cold lock there locked in 0.74 us with no creep (windows -6.31 / -6.40 ps, vtune 0.944 V). The CI run below, with KLU, is the fast corner's measurement.

**Review L6, attempt 3.** Two changes shorten the critical path: the step process now runs
1.6 us, not 1.9 (the step 0.3 us after release, from its lock point), and every loop transient
uses ngspice's KLU solver (`.options klu`; a held run at tt: the same 5053 time points in
42.1 s against 51.3 s with the default solver). The loop's operating point adds one or two `op`
runs (17 to 22 s at fast). The CI run below measures the whole.

### The CI run of commit e14686d (21 Dec 2026, 05:12): SIGNOFF FAIL at the fast step

One whole `.ci/run` on a clean clone of e14686d with an empty HOME: SIGNOFF FAIL after 101 min
23 s (758 CPU-minutes), because the loop bench at fast exited 1, so that its rows loop_locks and
model_agreement gave no value there. Every other row measured and met at every corner.
- **model_agreement: 11.0 % at tt, 8.4 % at slow** (row 20 %; 27.5 and 28.0 % in the CI run of
  495c45b), the deviations of this run's step at tt in docs/img/lock_tt.png. **At fast: no
  figure.** The step transient stopped at 1.03455 us, 0.634 us after its step, on "timestep too
  small" (trouble at the pump's vicp3 branch; with the default solver at 04:58 the same deck
  stopped at the same time, trouble at an internal node of the matching loop's XS14). The last
  point accepted is the reference's falling edge's first PWL corner (1.0345547 us), while fb is
  falling through vdd/2 within the same few picoseconds; the loop was locked (vctrl 0.8939 V,
  phase error within 10 ps). The same cells ran 1.9 us at fast in the CI run of 495c45b with a
  150 MHz pulse source for the reference. Not diagnosed: a scratch run of the same deck with the
  reference's falling edges 0.1 period earlier (40 % duty, the detector and the ref/2 divider use
  rising edges only) started at 06:39; it ran through (the last part of this chapter).
- **The creep at fast is gone**: from the DC operating point (op 2 at fast, op 1 at tt and slow)
  the cold lock at fast locks in 0.74 us (lock time on transistors now printed at every corner:
  0.71 / 1.28 / 0.74 us), its windows -6.31 / -6.40 ps, where the run of 495c45b had +6.35 /
  +2.74 ps while it crept.
- **Review L1 at slow, unchanged**: windows -44.46 / -42.81 ps against the zero on the filter
  -25.2 ps; the step process, from its lock point, at -39.7 ps before its step and -27.1 ps
  1.1 us after it.
- **Review L6, attempt 3 not met**: 101 min 23 s (93 min 41 s before). KLU gave the same figures
  as the default solver (tt and slow against the scratch runs of 03:34, to the printed digits)
  but no speed under the whole run's load: 93.5 to 103 points a second in the loop's
  processes, against 100 to 111 before; the cold processes, 1.8 us as before, ran 73 to 81
  minutes and stayed the critical path, and the model bench's fits ran 78 to 83 minutes beside
  them. A scratch deck (the run above) shared the machine for the run's last 19 minutes.
- The model's rows with the pump's capacitance in C2 (cp.cout 251 / 249 / 258 fF): phase margin
  56.54 / 53.67 / 56.37 deg, bandwidth 2.28 to 3.02 / 2.25 to 3.16 / 2.15 to 2.75 MHz, jitter
  0.773 / 0.854 / 0.787 ps, L(1 MHz) -103.89 dBc/Hz at tt: all met.

**The fast step transient, fixed after the CI run (not yet by a whole run).** The scratch copy of
the CI run's fast step deck with the reference high for 40 % of its period (its falling edges
0.1 period before fb's; the detector and the ref/2 divider take rising edges only) ran the whole
1.6 us without a time-step failure (06:39 to 07:25). The loop bench now writes the step case's
reference so (benches/looptran.py, step_deck; the deck it writes for that run is the scratch
deck's, checked point by point to 0.1 ps). On that run: step_error_pct 13.1 % at fast (the CI
run's fitted model). But its step came before the loop had settled: the release's first detector
edges were 239 ps apart (0.4 ps at tt and slow), so vtune was still moving (6.6 mV over the last
0.1 us before the step, step_locked_before = 0). The cause was the scratch run's environment, not the
loop: it ran ngspice without signoff's `.spiceinit` (the run folder's spice/ folder, with
`ngbehavior=hsa`, one thread, `numdgt=10`), while the reference's phase came from the bench's held
run, made with it. Without that file fb's period in the hold at fast is 6.6905 ns, with it
6.6758 ns (0.2 %). Rerun with `SPICE_USERINIT_DIR` set to a bench run's spice/ folder (21 Dec,
09:16 to 09:20, the first 150 ns of the bench's fast step deck and its held deck): held and step
fb edges the same, reference and fb rising edges 1 to 5 ps apart at the release (103.228 and
103.229 ns). So the 13.1 % and the 239 ps above are figures of a mis-set scratch run, not of the
bench; scratch decks are run here only with `SPICE_USERINIT_DIR` set so. The CI run of commit
3a2f282 (the 40 % reference) failed on a row not on the pending list; the run below names it.

### The CI run of commit 3a2f282 (21 Dec 2026, 09:37): SIGNOFF FAIL at the slow step

One whole `.ci/run` on a clean clone of 3a2f282 with an empty HOME: SIGNOFF FAIL after 96 min 9 s.
Every row that ran gave the figures of the run of e14686d to the printed digits (the circuits are
the same), but for the power at fast, a corner the row does not judge: 31.26 mW against 31.18. **The fast step, fixed above, ran through**: step_error_pct **11.41 %** at fast (row
20 %), the step process locked before its step (step_locked_before = 1, release edges 0.8 ps
apart, phase error -4.9 ps before the step); tt 11.00 %. The cold lock at fast locked in
0.735 us. **The slow step stopped instead**: "timestep too small" at 1.00302 us, so the loop bench
exited 1 at slow and loop_locks and model_agreement gave no value there (the cold lock at slow had
locked, 1.275 us).

Cause, found on scratch copies of the slow step deck run with the bench's `.spiceinit`
(`SPICE_USERINIT_DIR`), 10:52 to 12:02: the deck stops at the same time with itl4 = 50, with
gear, with rshunt = 1e12 and with minbreak = 1e-13 or 1e-14, so it is no matter of the circuit's
convergence. 1.0030207 us is the first corner of a reference falling edge, 2.578 ns after the
last corner of the rising edge before it. After a corner ngspice takes 0.4, 0.8, 1.6 and 3.2 ps
(a tenth of the step before, then doubling) and then its 4 ps maximum: 6 ps + 643 × 4 ps =
2.578 ns, and a run ending at 1.003 us showed the time points on that 4 ps grid (1.0029967 us,
24 ps before the corner). The grid met the corner only to within rounding, and the sliver left
was a step that no iteration converged on. The PWL corners were written to 8 digits (0.1 ps near
1 us), so one interval in 40 can be such a sum: at slow 63 of the deck's 956 intervals were, and
1.0030207 us is the first of them after the release; the fast and tt decks of this run had none.
The fast deck of the run of e14686d, its 50 % reference rebuilt from this run's fast delay and
period, has 13 such intervals, the first ending at 1.0345547 us: the corner where that deck
stopped.

Fix: the step deck's reference corners are written at full precision (benches/looptran.py,
ref_pwl); none of the three decks' intervals is then such a sum to within 1e-18 s. The cold and
held decks' pulse source has intervals of 100 ps and 3.2333 ns, neither such a sum. The corners
move by under 0.05 ps. Measured by the run below.

### The CI run of commit 9ad258b (21 Dec 2026, 12:04): SIGNOFF OPEN

One whole `.ci/run` on a clean clone with an empty HOME: SIGNOFF OPEN after 69 min 41 s; every
row measured at tt, slow and fast, and only rows on `signoff/pending` unmet (the flow's three).
All three step processes ran their whole 1.6 us (the closest of their reference intervals to the
6 ps + 4k ps pattern was 0.03 ps off, at slow). **model_agreement 11.00 / 8.36 / 11.41 %** at
tt / slow / fast (row 20 %), loop_locks 1 at every corner; every other figure as in the run of
3a2f282. The whole run took 69.7 minutes against 96.2 for the same work in the run before it (the
loop's processes at 152 to 174 points a second against 113 to 114 at fast): review L6 stays
pending, since the machine's speed alone moves the figure across the target (docs/cost.md).

### The phase check on transistors (third review, T5)

Review L7 gave pll_ctrl a phase input, pe_wide; the third review (T5) found that no transistor
cell drove it. cells/phase_check.sp (ports `vdd vss up dn pe_clr pe_wide`) now sits beside the pfd
in top/powlo_analog.sp, whose ports gain `pe_clr` (in) and `pe_wide` (out); the transistor-loop
decks (benches/looptran.py) drive pe_clr low and leave pe_wide open.

**Circuit.** x = up OR dn (a NOR and two inverters) opens a timer: while x is high the timing node
charges from vdd through Rt (res_xhigh_po, about 22 kOhm) onto Ct (the gate of an lvt PMOS, w 3.3
l 2 um, about 55 fF, its channel at vdd); while x is low an NMOS holds it at vss. A differential
pair compares the node with vref = vdd/2 from two equal res_xhigh_po (3.5 uA, the cell's only
static current); the pair's tail is a switch on en = x AND NOT pe_clr, so its 0.1 mA or so flows
only while a pulse is timed. Its trip sets a NOR latch (pe_wide); pe_clr high holds the latch clear
and wins over a set.
The width is Rt Ct ln 2 (about 0.75 ns at tt) plus the gates' and the comparator's delay.

**Why the spread holds.** The trip is a ratio of like resistors, so vdd and the thresholds drop out
of ln(vdd / (vdd - vref)); Ct follows the gate oxide (an nfet_01v8 gate of 10 um2 at 1.8 V measured
81.0 to 82.4 fF over the five corners, scratch AC deck on the kit's corner files, against 180 to
234 fF for a 100 um2 MIM capacitor, which moves with the resistors); Rt is flat in temperature and moves
+-15 % with the process (18.6 to 25.1 kOhm over the corners for l 3 um, the same scratch deck).
That resistor spread is what is left, with a few per cent from the gates.

**Width at the five corners** (`signoff sim signoff/powlo.toml pcheck --corner X`, 21 Dec 2026,
the cell as committed, Ct w 3.3 um; bench pcheck: the pfd's own drive into the pump, the phase
check and its dummy, bisection on tau to 6 ps; the larger of the up and dn widths):

| corner | width_ns (up / dn) | widest not setting, up | reset pulse (ns) | run |
|---|---|---|---|---|
| tt | **1.0145** (1.0145 / 1.0107) | 1.0083 | 0.300 | 20:37 to 20:39 |
| slow | **1.1809** (1.1809 / 1.1709) | 1.1746 | 0.387 | 20:39 to 20:41 |
| fast | **0.8549** (0.8549 / 0.8505) | 0.8488 | 0.227 | 20:41 to 20:42 |
| fast_hot | **0.8586** (0.8586 / 0.8498) | 0.8523 | 0.251 | 20:42 to 20:44 |
| slow_cold | **1.1301** (1.1301 / 1.1278) | 1.1238 | 0.398 | 20:44 to 20:45 |

Row 0.8 to 1.25 ns: margins 6.9 % at fast and 5.5 % at slow (slow over fast 1.38, against the
resistor's 1.35 alone). Every try's clear brought the latch
(set at the start) low, and the widest try set it and the narrowest did not (clr_ok, set_ok 1 at
every corner). The narrowest width stays above the widest relock pulse of the review's hand
estimate (0.75 ns with the reset pulse at its widest; the bench measured the reset pulse at up to
0.398 ns, slow_cold).

**Power** (scratch deck build/scr/pw_tt.sp, the cell as committed, ideal pulses at 150 MHz, tt,
20:54): 3.5 uA static; 16.3 uA on average with 0.26 ns pulses on up and dn every cycle (as at
lock); 31.6 uA with a 1.5 ns up pulse every cycle; the dummy on complements pulsing low for 0.26 ns,
20.2 uA (its timer empties and refills Ct every cycle; its pair stays off). About 37 uA for the two
at lock.

**The logic and the model.** The logic bench's pump-dead case runs at 0.855 ns (fast) and 1.181 ns
(slow): 108 runs, lock high in 0, `failures = 0` (`make -s logic-bench`, 20:47); with 1.181 ns the
phase stays under the width for up to 4.7 us at a 0.05 % residual, inside the twelve windows'
5.0 us (docs/logic.md). The model bench now runs the same deck at its corner and writes pc.width_s
from it (benches/fit.py, phase_check_width; 86 s of one process among its fits), and prints the
width it used: `signoff sim signoff/powlo.toml model --corner tt` (20:47 to 20:53) took
pc_width_ns 1.0145 (up 1.0145, dn 1.0107) and gave lock_us 19.721, relock_us 1.1939,
relock_band_changes 0, bandwidth 2.2833 MHz, phase margin 56.544 deg, jitter 0.7734 ps, as with
the stated 1.0 ns (README's tt column: 19.72 and 1.194 us).

**Design failures met, with cause and fix** (scratch decks under build/, the kit's corner files
as signoff writes them; ideal pulses on up unless said):
- *Comparator too slow.* A pair with a 10 uA tail from an own bias (vdd through res_xhigh_po into
  an NMOS diode) took 0.57 ns from the node's crossing to the set at tt and never set within a
  1.5 ns pulse at slow. Fix: more current, but only while timing (below).
- *Switched tail starved by its own bias.* An 80 uA tail (8:1 from that diode) behind a switch on x:
  the tail's gate capacitance pulled the 10 uA diode node from 0.75 to 0.55 V as the switch closed,
  and it took nanoseconds to come back: no set at slow. Fix: the tail is the switch alone; the trip
  is still where both halves carry the same current, tn = vref, whatever that current is.
- *Width 16 % longer hot than cold.* With Ct a regular-threshold PMOS (w 4 l 2): 1.048 (tt, dn),
  1.260 (slow), 0.882 (fast), 0.960 (fast_hot), 1.085 ns (slow_cold) with the pfd's drive. At
  slow_cold the gate sits only 0.85 V from the channel at the trip, not far above the threshold of
  a cold ss device, so Ct shrinks cold and grows hot. Fix: an lvt PMOS: the node's time to vref (ideal drive) became
  1.311 ns at slow and 1.313 at slow_cold (0.98 and 0.97 at fast and fast_hot), flat.
- *A stronger pair made it worse.* Pair w 2, mirror w 4: the extra gate on the timing node, not in
  strong inversion, widened the spread (time to set, largest over smallest of the four outer
  corners: 1.45 against 1.40). Reverted to w 1 / 2.
- *vref's decoupling device was an off transistor.* Written drain on vref and gate at vss, it held
  nothing: vref dipped 25 to 60 mV as the pair's tail switched on, so the comparator tripped early
  (scratch, Ct w 3.2: 1.185 ns at slow). Wired as a gate capacitor, the first signoff runs gave
  1.0458 / 1.2248 / 0.8818 ns at tt / slow / fast (19:53 to 20:00, 2 % under the row's top at slow).
  Fix: Ct w 3.2 to 3.05 um: 1.0083 / 1.1809 / 0.8488 / 0.8586 / 1.1301 ns at tt / slow / fast /
  fast_hot / slow_cold (20:00 to 20:11).
- *The dummy's pair drew 0.1 mA all the time.* upb and dnb are high but for the pulses, so the
  dummy's x stayed high and its tail switch on. Fix: the tail (and co's hold) on en = x AND NOT
  pe_clr, the dummy's pe_clr tied high. The pair now also stays on until a gate after the clamp
  closes, where it used to be cut a gate before, so it resolves a shorter pulse: 0.952 / 1.106 /
  0.801 ns at tt / slow / fast (20:30 to 20:37, 0.1 % over the row's bottom at fast). Fix: Ct w
  3.3 um, the table above.
- *The bench's pfd started on the wrong side.* From its operating point both flip-flops sat half
  set, the first reference edge cleared them, and the detector then read fb as leading by the
  period less tau: dn pulses of 5.9 ns. Fix: the pfd starts idle (.ic on its two states), as in the
  detector and pump bench.
- *ngspice control-language slips in the bench*: `if $side = up` compared a saved vector named up,
  and `let` results lived in the run's plot and were gone after the next run. Fix: loop over
  numbers, and keep results as variables.

Load on the detector: the NOR gives up and dn equal gates (a 1 um PMOS and a 0.42 um NMOS each). A
second phase_check on upb and dnb, cleared for good and its output left open, gives the
complements the same load, as the pump's dummy NAND does, so each true/complement pair still
turns over together; it costs its divider's 3.5 uA and its timer's refills (power above). Not run
here: the whole transistor loop (`loop` bench) with the two cells added, and the model bench at
any corner but tt.

## Drawn blocks, first drawings (issue 3/4 of the plan, begun 21 Dec 2026)

cmldiv_a, cmldiv_b and cml2cmos are drawn by layout/CELL.tcl (Magic, the kit's generators placed
with `magic::gencell`, wired with explicit rectangles and vias; `make layout` builds them into
build/layout and draws docs/img/layout_CELL.png). Each has its configuration signoff/CELL.toml
(the locked row `sensitivity`) and its deck benches/sens_CELL.sp: a sine in antiphase at each
frequency of the row's range, one run at 500 mV, then six bisection steps between 20 and 500 mV
(7.5 mV), a pass being exactly 64 crossings of each of four thresholds in a 64-output-cycle window
(cmldiv_a adds a half-window phase test, since its latches run on their own near 1.9 GHz and a
count alone would pass an unlocked output). The neighbour's input is a fixture written once in
benches/fixtures/ (cmldiv_b's and cml2cmos's input networks as their schematics have them, the
whole tspcdiv for cml2cmos's load); vb_div comes from a replica fixture (200 uA ideal into the
diode-connected nfet_01v8_lvt, so it follows the corner's threshold but not the bias cell's
current spread). The input common mode of cmldiv_b and cml2cmos is taken as 1.4 V (both are
AC-coupled, so it sets only their capacitors' bottom plates).

Runs (21 Dec 2026, 13:00 to 13:36; `signoff run signoff/CELL.toml` on a tree with the schematic's
wire-load capacitors deleted, which lvs needs; the drawings rebuilt by `make layout` and drc, lvs
and pex run again at 13:34 with the same result):

| block | drc | lvs | pex wiring | area | sensitivity tt / slow / fast | row | verdict |
|---|---|---|---|---|---|---|---|
| cmldiv_a | 0 | match | 123.8 fF | 1696 um2 | 57.5 / 110 / 35 mV | <= 200 | SIGNOFF PASS |
| cmldiv_b | 0 | match | 79.9 fF | 797.5 um2 | 65 / 80 / 65 mV | <= 300 | SIGNOFF PASS |
| cml2cmos | 0 | match | 26.6 fF | 501.6 um2 | 200 / 327.5 / 117.5 mV | <= 300 | SIGNOFF FAIL (slow) |

Not yet done: the wire loads leave the schematics and the layout keys enter signoff/powlo.toml in
one change, measured by a whole run on the extracted blocks; the three configurations are not
yet run by `make test`.

**cml2cmos misses its row at slow** (327.5 mV at 1.6 GHz; 192.5 mV on the schematic alone).
Cause: the first inverter's output b drives the buffer through about 3.2 fF of wiring plus the
drawn drain junctions. Attempt 1, the layout: b drawn as short as it goes, 335 to 327.5 mV.
A netlist trial on the extracted block with XN1/XP1 (and their matched copies) doubled to
0.84 / 1.68 um gave 140 mV at slow, 1.6 GHz, for about 40 uA more: the next attempt, a change of
the schematic to be measured with the whole chain.

Design failures met while drawing (cause, fix):
- Magic with -dnull sets no edit cell after `load`, so the first gencell left an unplaced
  instance: `select top cell; edit` after `load`.
- A rerun read the previous run's .mag and drew over it: the script deletes its .mag and .gds
  first.
- Guard rings of devices of unequal width overlapped in part, which Magic refuses between
  subcells: groups of equal width stand 0.3 to 0.45 um apart, their rings bridged by local
  interconnect or strapped to vss.
- A MIM top plate's via stack broke capm.11 and capm.2b_a (1.34 and 1.2 um to the plate): the via
  moved 1.9 um clear and its metal3 pad enlarged (met3.6).
- Port labels on a generator's own shapes were not seen: labels on top-cell shapes (a metal4 strap
  over the bottom plate).
- One-sided gate contacts shift a generator's drawing off its origin: placed by the cell's
  FIXED_BBOX origin.
- PMOS wells 0.6 um apart broke nwell.2a: one n-well under the four PMOS.
- A bent res_high_po extracted at 60.23 um against the schematic's 64: six legs of 11.25 um
  (extracts 63.99 um), each on the 0.01 um grid (an off-grid leg gave slivers).
- Bench: `let` vectors stay in the plot that was current, which `tran` changes: thresholds held in
  `set` variables; each run `reset` and its window placed clear of the thresholds at both ends (a
  crossing at the window's edge had given 147.5 mV for 80 at slow, 5.4 GHz).

Read in the extractions: cmldiv_b's mp, mn, outp and outn carry 10 to 11.5 fF each (2 to 4 fF
estimated), cmldiv_a's top-plate exit adds 9.65 fF across each 200 fF capacitor, and cmldiv_a
extracted runs on its own near 1.89 GHz at tt (its schematic's comment says near 3 GHz for the
bare schematic; not yet measured again on the schematic).

First look at the chain on the extracted blocks (a scratch worktree of fe7c53d with the wire loads
deleted and the three layout keys in signoff/powlo.toml; `signoff sim signoff/powlo.toml chain
--corner tt`, 13:34 to 13:41), against the chain at tt in the CI run of 9ad258b (schematic with
wire loads): miscounts 0 and 0; the ideal-sine sweep divides by 32 from 3.8 to 6.2 GHz in both;
supply current cmldiv_a 1.507 against 1.426 mA (+5.7 %), cmldiv_b 0.710 against 0.651 mA
(+9.1 %), cml2cmos 0.061 against 0.057 mA, the dividers together 2.320 against 2.176 mA. Slow,
fast and every other bench on the extracted blocks not run yet.

### Redrawn: cmldiv_a (third review, T6, T7)

The third review's T7 found one via1 cut (0.15 um) on each terminal stub of the first drawing, about
0.38 mA (tt) to 0.43 mA (fast) through each clock switch and load terminal against the kit's
0.29 mA a cut at 90 C, and 0.23 um metal1 stubs at 1.3 to 1.9 mA/um; its lesser point, the NMOS
gates contacted at one end only. layout/cmldiv_a.tcl is redrawn (still one script placing the
kit's generators with explicit rectangles and vias), and cells/cmldiv_a.sp has lost its estimated
wire-load capacitors (lvs compares it with the drawing; the extraction carries the wiring).
All runs below on 21 Dec 2026; "scratch" decks lived under build/ and are not committed.

**The drawing.** One NMOS row of six mirrored pairs (master left, slave right, mirror images about
the axis; the clock switches in the middle, the tracking pairs beside them, the cross pairs
outside); the two devices of a pair share their inner terminal and a guard-ring side, the rings of
neighbouring pairs are joined by local interconnect, and the rings are tied to vss by columns of
mcon and via1 under the two vss straps (taps beside the devices). Every source and drain has a
via1 column along its whole width (9, 18 and 25 cuts on the 3, 6 and 8 um devices) under a metal2
strap (1.4 um where a pair shares it, 0.92 um on a switch node, 0.6 um on a load node) that runs
straight to a metal3 row and lands on a via2 array (3 to 12 cuts). A master net and its slave image
share one row (sme | sse, smh | ssh, mn | outn, mp | outp). The switch-node rows lie under the
NMOS row, vss and the load-node rows over it, then the PMOS loads (two mirrored pairs in one
n-well, shared vdd straps up to a 2 um metal3 vdd rail, their n-well rings tied under those straps,
gates on one metal1 line to vss by a metal4 drop). The gate tracks (metal2) lie under the
switch-node rows in the order cp cn mp outp mn outn (no two nets in antiphase side by side);
metal4 jumps join mp mn outp outn to their drain rows over the row, mn and outn over the vss
straps, mp and outp in the gaps beside the switch pairs. The coupling capacitors and bias
resistors stay below as in the first drawing.

**(a) Current against rating at 125 C.** Corner of largest current at 125 C: ff, 1.89 V, 125 C
(the fastest devices at the highest supply; on the schematic 1.59 mA, against 1.40 mA at tt,
1.8 V, 125 C, run 19:28; ss at 125 C not run; the extracted block 1.79 mA). Currents:
a scratch deck with a 0 V source in series with every source and drain of the extracted block
(transistors given their schematic names), the sens bench's fixtures (cmldiv_b's input, the vb_div
replica), a 4.8 GHz sine of 0.5 V peak a side about vdd, averages over the last 32 output cycles
of 64 (run 19:51 to 19:52). Ratings: the kit's technology LEF (sky130_fd_sc_hd, nominal),
DCCURRENTDENSITY AVERAGE of layers mcon, via, via2, met1 to met3, given at Tj = 90 C: mcon
0.36 mA, via1 0.29 mA, via2 0.48 mA a cut; metal1 and metal2 2.8 mA/um, metal3 6.8 mA/um.
Taken to 125 C by Black's equation for the same lifetime, J125/J90 = exp(-(Ea/(n k))(1/363 K - 1/398
K)) with Ea = 0.9 eV and n = 2: x0.282 (Ea = 0.7 eV would give x0.374; the lower is used). So at 125
C: mcon 0.102, via1 0.082, via2 0.136 mA a cut; metal2 0.79 mA/um, metal3 1.92 mA/um. Cuts counted
in build/layout/cmldiv_a.gds (KLayout, scratch). A shared strap and its via2 array carry both
devices' currents. The LEF gives no rating for local interconnect and licon; the generator's columns
of licon and mcon along each terminal are its own.

| device | terminal | net | I avg (mA) | mcon (rating mA) | via1 cuts (rating mA) | m2 strap um (rating mA) | via2 cuts at its row (rating mA) | worst use |
|---|---|---|---|---|---|---|---|---|
| XM4 | drain | mp | 0.164 | 8 (0.81) | 9 (0.74) | 0.60 (0.47) | 3 (0.41) | 40 % |
| XM4 | source | smh | 0.164 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XM3: 0.328 | 9 (1.22) | 30 % |
| XM3 | source | smh | 0.165 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XM4: 0.328 | 9 (1.22) | 30 % |
| XM3 | drain | mn | 0.165 | 8 (0.81) | 9 (0.74) | 0.60 (0.47) | 3 (0.41) | 41 % |
| XM1 | drain | mn | 0.273 | 16 (1.62) | 18 (1.47) | 0.60 (0.47) | 3 (0.41) | 67 % |
| XM1 | source | sme | 0.273 | 16 (1.62) | 18 (1.47) | 1.40 (1.11) shared with XM2: 0.545 | 9 (1.22) | 49 % |
| XM2 | source | sme | 0.271 | 16 (1.62) | 18 (1.47) | 1.40 (1.11) shared with XM1: 0.545 | 9 (1.22) | 49 % |
| XM2 | drain | mp | 0.271 | 16 (1.62) | 18 (1.47) | 0.60 (0.47) | 3 (0.41) | 67 % |
| XM6 | drain | smh | 0.329 | 22 (2.23) | 25 (2.04) | 0.92 (0.73) | 6 (0.81) | 45 % |
| XM6 | source | vss | 0.329 | 22 (2.23) | 25 (2.04) | 1.40 (1.11) shared with XM5: 0.873 | 9 (1.22) | 79 % |
| XM5 | source | vss | 0.544 | 22 (2.23) | 25 (2.04) | 1.40 (1.11) shared with XM6: 0.873 | 9 (1.22) | 79 % |
| XM5 | drain | sme | 0.545 | 22 (2.23) | 25 (2.04) | 0.92 (0.73) | 6 (0.81) | 75 % |
| XS5 | drain | sse | 0.583 | 22 (2.23) | 25 (2.04) | 0.92 (0.73) | 6 (0.81) | 80 % |
| XS5 | source | vss | 0.583 | 22 (2.23) | 25 (2.04) | 1.40 (1.11) shared with XS6: 0.921 | 9 (1.22) | 83 % |
| XS6 | source | vss | 0.339 | 22 (2.23) | 25 (2.04) | 1.40 (1.11) shared with XS5: 0.921 | 9 (1.22) | 83 % |
| XS6 | drain | ssh | 0.339 | 22 (2.23) | 25 (2.04) | 0.92 (0.73) | 6 (0.81) | 47 % |
| XS2 | drain | outp | 0.290 | 16 (1.62) | 18 (1.47) | 0.60 (0.47) | 3 (0.41) | 71 % |
| XS2 | source | sse | 0.290 | 16 (1.62) | 18 (1.47) | 1.40 (1.11) shared with XS1: 0.583 | 9 (1.22) | 53 % |
| XS1 | source | sse | 0.292 | 16 (1.62) | 18 (1.47) | 1.40 (1.11) shared with XS2: 0.583 | 9 (1.22) | 53 % |
| XS1 | drain | outn | 0.292 | 16 (1.62) | 18 (1.47) | 0.60 (0.47) | 3 (0.41) | 72 % |
| XS3 | drain | outn | 0.169 | 8 (0.81) | 9 (0.74) | 0.60 (0.47) | 3 (0.41) | 42 % |
| XS3 | source | ssh | 0.169 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XS4: 0.339 | 9 (1.22) | 31 % |
| XS4 | source | ssh | 0.169 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XS3: 0.339 | 9 (1.22) | 31 % |
| XS4 | drain | outp | 0.169 | 8 (0.81) | 9 (0.74) | 0.60 (0.47) | 3 (0.41) | 42 % |
| XL1 | drain | mp | 0.435 | 8 (0.81) | 9 (0.74) | 0.93 (0.73) | 6 (0.81) | 59 % |
| XL1 | source | vdd | 0.435 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XL2: 0.873 | 12 (1.62) | 79 % |
| XL2 | source | vdd | 0.438 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XL1: 0.873 | 12 (1.62) | 79 % |
| XL2 | drain | mn | 0.438 | 8 (0.81) | 9 (0.74) | 0.93 (0.73) | 6 (0.81) | 60 % |
| XL3 | drain | outp | 0.459 | 8 (0.81) | 9 (0.74) | 0.93 (0.73) | 6 (0.81) | 63 % |
| XL3 | source | vdd | 0.459 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XL4: 0.921 | 12 (1.62) | 83 % |
| XL4 | source | vdd | 0.461 | 8 (0.81) | 9 (0.74) | 1.40 (1.11) shared with XL3: 0.921 | 12 (1.62) | 83 % |
| XL4 | drain | outn | 0.461 | 8 (0.81) | 9 (0.74) | 0.93 (0.73) | 6 (0.81) | 63 % |

Rails and rows (metal3): vss row 1.4 um (2.69 mA) against the block's 1.79 mA (67 %); vdd rail
2 um (3.84 mA) against 1.79 mA (47 %); switch-node rows 1.4 um against at most 0.58 mA; load-node
rows 1.4 um against at most 0.46 mA. Metal1 in each column carries only the current between
neighbouring cuts (at most 0.58 mA / 25 on an 8 um switch). Worst use of any rating: 83 %, the
shared vss strap of XS5 and XS6 and the shared vdd strap of XL3 and XL4 (0.92 mA in 1.4 um of
metal2). In the first drawing the same terminals had one via1 cut each (0.29 mA at 90 C). RMS
currents (same run) are at most 0.82 mA (XS5's source), so 0.82 plus 0.46 mA at most in a shared
1.4 um strap, against the LEF's ACCURRENTDENSITY RMS of 6.1 mA/um for metal1 and metal2 (8.5 mA
in 1.4 um): the average rating is the one that binds.

**(b) Clock switches' sources to vss** (Magic's extraction with resistance, scratch: the drawing
flattened, `extract do resistance`, `extract all`, `ext2sim labels on`, `ext2sim`, `extresist
tolerance 1`, `extresist all`, `ext2spice extresist on`; the resistor network solved for the
resistance from each source terminal to the node of the vss label, other terminals open):
XM5 11.88, XM6 11.88, XS5 11.78, XS6 11.78 Ohm (run 19:46), under 20 Ohm; of each, 10.82 Ohm is
the lumped resistance Magic gives between the device terminal and its metal. The first drawing by
the same flow (its script from commit f7ce022, run 19:31): 18.38 to 18.87 Ohm (terminal part
18.29 Ohm), as the review's 18 Ohm.

**Gates at both ends (the review's lesser point), measured.** The capacitance-only extraction has
no gate resistance, so it was added as a lumped resistor in series with each gate: poly 48.2
Ohm/sq over W/L squares, divided by 3 for a contact at one end and by 12 for both ends (a
distributed line's equivalent). On the first drawing's extraction at tt (sens deck, scratch,
19:26 to 19:28): 65 mV with all gates at one end, 50 mV with all at both, 57.5 mV with none. The
redrawing first joined the clock switches' top contacts to their clock tracks (metal1 down the
gaps beside the switch pairs): that cost 5.5 fF of wiring on cp and on cn (23.1 against 17.6 fF).
At slow, on the near-final drawing (sens deck on its extraction, scratch, 19:44 to 19:46): with
the top contacts joined and the gate resistors (switches /12, others /3) 192.5 mV; without them
and all gates /3, 177.5 mV; without any gate resistor 147.5 and 132.5 mV. Joining the top contacts
costs more on cp and cn than it saves, so the drawing wires the gates from their bottom contacts
(the generator's top contacts stay, unwired). What gate resistance costs (7.5 mV at tt on the
first drawing, 45 mV at slow on this one, in this lumped estimate) is not in the sensitivity row
(capacitance-only extraction); multi-finger clock switches would cut it, a change of the
schematic not made here.

**Sensitivity row: the attempts** (the first drawing gave 57.5 mV at tt with the wire loads
deleted, `signoff sim signoff/cmldiv_a.toml sens --corner tt`, 19:24 to 19:25). Wiring of the load
nodes below: the sum of the extracted capacitors on each of mp, mn, outp and outn (Magic,
capacitance only, scratch); the first drawing had 15.3 to 16.3 fF.
1. Straps up to nine metal3 rows above the row, one net a row, PMOS above them, gates joined at
   both ends (commit 89d7d32, lvs run about 19:30):
   drc 0, lvs match; 170 mV at tt (`signoff sim ... --corner tt`, 19:31 to 19:32) and 1000 mV
   at slow (5.7 and 6.0 GHz did not divide at 500 mV; 19:33 to 19:35). Load nodes 24.4 to 27.3 fF:
   straps 15 to 19 um long, mn beside mp and outp beside outn over their whole length (8.4 and
   8.9 fF between them, counted twice since they swing in antiphase).
2. Master and slave nets sharing rows (five rows, not nine), the pairs at the row's ends mirrored
   so that the straps facing each other carry the same net (commit ce0b304): 237.5 mV at slow
   (19:36 to 19:37); load nodes 21.2 to 21.7 fF.
3. Switch-node rows moved under the NMOS row, so that the load nodes span only vss and their own
   rows between NMOS and PMOS (commit 95a8e40): 215 mV at slow (19:39 to 19:41); 19.5 to 20.9 fF.
4. The metal4 jumps from the gate tracks moved from the row's ends (where mp ran 0.4 um beside mn
   for 20 um) to over the row, antiphase jumps 2.2 um apart (commit 6f0b6e4): 147.5 mV at slow
   (scratch, the sens deck on the extraction, 19:42 to 19:44); 18.5 to 19.8 fF.
5. The clock switches' top contacts left unwired (above; commit 9b8e656): 132.5 mV at slow
   (scratch, 19:42 to 19:44, and the sign-off run below).
The cause throughout: the latches' load nodes set the divider's top frequency, and wide straps
carry capacitance in proportion to their length and to the neighbours they run beside, so the
cure was short straps and no antiphase neighbours rather than narrower metal.

**Sign-off** (`signoff run signoff/cmldiv_a.toml`, commit 9b8e656 with the PNG of 9274bda, 19:46 to
19:48): SIGNOFF PASS. drc 0 (the kit's KLayout deck and Magic's full rules), lvs match, pex wiring
142.1 fF (first drawing 123.8 fF), area 1697.1 um2 (1696). Run again on commit 137f2c8
(only the schematic's header comments changed since), 19:52 to 19:54: the same verdict and figures.
Sensitivity (3.9 to 6.0 GHz):

| corner | 3.9 | 4.2 | 4.5 | 4.8 | 5.1 | 5.4 | 5.7 | 6.0 GHz | worst | first drawing |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27.5 | 27.5 | 27.5 | 27.5 | 27.5 | 35 | 42.5 | 57.5 | 57.5 mV | 57.5 |
| slow | 27.5 | 27.5 | 42.5 | 50 | 65 | 87.5 | 110 | 132.5 | 132.5 mV | 110 |
| fast | 27.5 | 27.5 | 27.5 | 27.5 | 27.5 | 27.5 | 27.5 | 35 | 35 mV | 35 |

**Schematic against extracted, at tt** (scratch deck at tt, 1.8 V, 27 C, the sens bench's fixtures,
4.8 GHz sine of 0.5 V peak a side about vdd, the last 64 input cycles of a 13.3 ns run, 19:48;
the sensitivity of the schematic by the sens deck with the schematic in place of the extraction,
scratch, 19:49 to 19:51):

| figure | schematic (no wire loads) | extracted drawing |
|---|---|---|
| supply current | 1.40 mA | 1.60 mA |
| input load, inp / inn | 20.2 / 20.5 fF, 75 / 80 uS | 32.5 / 32.5 fF, 48 / 53 uS |
| sensitivity, worst over 3.9 to 6.0 GHz | 50 mV (at 3.9 GHz) | 57.5 mV (at 6.0 GHz) (sign-off run) |
| sensitivity at slow | 72.5 mV (at 3.9 GHz) | 132.5 mV (at 6.0 GHz) (sign-off run) |
| delay, input crossing (v(inp) - v(inn) falling through 0) to output crossing | 35 ps | 60 ps |
| output swing, differential peak | 1.46 V | 1.24 V |

The extracted block draws 14 % more and its outputs swing 15 % less (a likely cause, not
checked: with more capacitance its pairs spend longer between their states with both sides
conducting). Its input load (32.5 fF) stays under the 40 fF
budget; the tank sees it through the coupling capacitors' top-plate exits (9.65 fF across each
capacitor, as in the first drawing).

**The chain on the redrawn block** (scratch: a copy of signoff/powlo.toml under build/ with
cmldiv_a's layout key, the other blocks on their schematics with their wire loads; `signoff sim
COPY chain --corner X`, 19:55 to 20:01): miscounts 0 and the sine sweep dividing from 3.8 to 6.2
GHz at tt, slow and fast; cmldiv_a draws 1.506 / 1.248 / 1.829 mA (tt / slow / fast; the first
drawing's extraction 1.507 mA at tt). The fast corner is at -40 C, where the ratings are far above
those at 125 C; the table above takes the sens bench's vb_div replica at ff, 125 C, and the bias
cell itself at ff, 125 C was not simulated with it.

Not done here: the layout key of cmldiv_a in signoff/powlo.toml and the whole loop on the extracted
block (the loop's and CI's work); with the wire loads gone, the synthesizer's benches simulate this
schematic with no wiring until that key is in.

### Redrawn: cml2cmos (third review, T6, T7)

What changed (commits on this issue's branch, 21 Dec 2026):
- **Schematic** (cells/cml2cmos.sp): the estimated wire loads are gone (the extraction carries the
  wiring); the first inverters XN1/XP1 and their matched copies XN1d/XP1d doubled to 0.84 / 1.68 um
  (the attempt the first drawing's notes named); a **dummy buffer** XN2d/XP2d on bd, the same sizes
  as the buffer XN2/XP2, its output outd left as a matched dummy inside the block (the third
  review's lesser point: the dummy side had no buffer). Ports unchanged.
- **Layout** (layout/cml2cmos.tcl): all eight transistors are now 0.84 / 1.68 um, so the two halves
  are exact mirror images about the cell's axis: first inverters at +-1.3 um, buffers at +-3.9 um,
  each source on its device's inner pad, each drain on its outer pad, b and bd drawn alike (4.2 um
  of met2 to the resistor, one via1 onto the buffer gate). Rails widened to 1.0 um of met1 (0.52
  to 0.57 um before). Every source reaches its rail in met1 (no via in any supply path). Area
  unchanged (the capacitors and resistors set it).
- **Fixture** benches/fixtures/cml2cmos_input.sp (cmldiv_b's load) follows the schematic: doubled
  first inverters, dummy buffer in place of the 1 fF that stood for the missing buffer gate.

#### Sign-off of the block
`signoff run signoff/cml2cmos.toml` (21 Dec 2026, 19:34 to 19:35, commit 911549b): **SIGNOFF PASS**,
lock, drc, lvs, pex and spec passed; area 501.62 um2, wiring 31.3 fF (26.6 fF on the first
drawing); sensitivity **110 / 140 / 72.5 mV at tt / slow / fast** (row <= 300 mV, worst at slow,
1.6 GHz); repeated on commit 5f22889 (19:38 to 19:39, comments changed only): the same verdict
and figures. The same figures came from `signoff sim signoff/cml2cmos.toml sens --corner X` at
19:25 (tt), 19:26 (slow) and 19:27 (fast) on commit 6ea1e3e (same geometry). Sensitivity at slow
by frequency: 57.5, 65, 72.5, 87.5, 95, 110, 125, 140 mV from 0.9 to 1.6 GHz.

#### Attempts on the row at slow (the first drawing's miss, 327.5 mV)
| attempt | change | sensitivity at slow | run |
|---|---|---|---|
| 1 (first drawing) | b drawn as short as it goes | 335 to 327.5 mV | the design notes, "Drawn blocks, first drawings" |
| check | the first drawing's extraction again (Magic, same rules as signoff's extraction, the scratch sensitivity deck at slow) | 327.5 mV | scratch deck, 19:31 |
| 2a (netlist trial) | attempt 1's extraction plus a dummy buffer on bd, no wiring | 327.5 mV: the dummy buffer alone does not move the row | scratch deck, 19:33 |
| 2 (drawn) | first inverters doubled to 0.84 / 1.68 um, dummy buffer drawn, rails 1 um | **140 mV** | signoff run above |

Cause of the miss, seen again: b must slew the buffer's gates plus its drawn wiring and drain
junctions at 1.6 GHz; the minimum-width first inverter had too little current for that at ss,
1.71 V, 125 C. Doubling it halves b's time constant; the dummy buffer matters for the inputs'
symmetry, not for the row.

#### Schematic against extracted (scratch decks: signoff's corner header, the schematic or the extraction of 6ea1e3e, the first tspcdiv as load on its own supply)
Input 0.6 V peak a side at 1.2 GHz about 1.4 V; current averaged over input cycles 16 to 48; delay
from inp crossing 1.4 V to out crossing vdd/2, rising and falling; input load as the fundamental
of each input's current over its voltage (large signal), and as the small-signal admittance at the
self-biased point (AC, one input driven). Runs 21 Dec 2026, 19:28 to 19:33.

| tt (1.8 V, 27 C) | schematic | extracted |
|---|---|---|
| supply current, converting 1.2 GHz | 56.4 uA | 84.5 uA |
| supply current, no input (all four inverters at their trip points) | 87.0 uA | 87.0 uA |
| input load, large signal, inp / inn | 3.20 / 3.17 fF, 38.6 / 38.6 uS | 9.20 / 9.15 fF, 37.3 / 37.4 uS |
| input load, small signal, inp / inn | 0.31 / -1.09 fF, 86.8 / 68.9 uS | 7.27 / 7.15 fF, 57.7 / 34.8 uS |
| sensitivity (row's definition) | 50 mV | 110 mV |
| delay, out rising / falling | 94.1 / 102.3 ps | 149.5 / 159.5 ps |
| swing at a (fundamental, share of the input's) | 95.3 % | 90.1 % |

At slow: sensitivity 57.5 (schematic) against 140 mV (extracted), delay 124.8 / 124.8 against
188.6 / 191.6 ps, 53.8 against 81.6 uA converting; at fast: sensitivity 35 against 72.5 mV, delay
65.9 / 75.9 against 113.2 / 124.3 ps, 64.1 against 91.7 uA. The extraction's junctions and wiring
cost about 1.5 times the schematic's delay and twice its sensitivity; the row keeps 160 mV of
margin at slow.

**The inputs' balance** (the review's lesser point). The first drawing, extracted the same way,
at tt: inp 6.90 fF / 29.4 uS against inn 7.64 fF / 36.2 uS in large signal (|Y| 59.8 against 68.0
uS, 13 % apart), 6.28 fF / 31.4 uS against 5.18 fF / 60.9 uS in small signal (the review read 7.09
against 5.75 fF, 25.8 against 60.3 uS on the pex netlist). Redrawn: 9.20 against 9.15 fF and 37.3
against 37.4 uS in large signal (|Y| 78.8 against 78.5 uS, 0.4 % apart); the capacitance is matched
in small signal too (7.27 against 7.15 fF) but the conductance is not (57.7 against 34.8 uS), since
only out carries the tspcdiv's gates, which damp the buffer's Miller feedback at the self-biased
point. A netlist trial with 8 fF on outd (19:28) gave 7.66 fF / 53.0 uS on inn (closer in
conductance, farther in capacitance) for 17.7 uA more: not drawn, because cmldiv_b drives the
converter in large signal, where the two inputs are already equal. cmldiv_b (its first drawing,
in this tree) with the new fixture as load: 80 mV at slow, as with the old fixture
(`signoff sim signoff/cmldiv_b.toml sens --corner slow`, 19:36).

#### The converter's added current (for the chain's and the loop's power)
The same scratch deck on the first drawing's extraction and on the redrawn one (19:33):
- tt, converting 1.2 GHz at 0.6 V: 57.6 uA before, **84.5 uA** now (**+26.9 uA**, +0.048 mW at 1.8 V).
- tt, no input: 44.6 uA before, 87.0 uA now (+42.4 uA).
- ff, 1.89 V, 125 C, converting 1.6 GHz at 0.75 V: 93.6 uA before, 139.1 uA now (+45.5 uA);
  no input 132.8 before, 252.4 uA now.
The chain bench measures the converter on the whole chain; that figure comes with the whole run
on the extracted blocks (not run here). Budget 0.6 mA: met at every point above.

#### Currents against ratings at 125 C (own check; signoff does not judge it)
Ratings: the kit's technology LEF (sky130_fd_sc_hd, nominal) gives average currents at Tj = 90 C:
mcon 0.36 mA a cut, via1 0.29, via2 and via3 0.48 mA a cut; met1 and met2 2.8 mA/um (RMS 6.1 mA/um),
met3 and met4 6.8 mA/um (RMS 14.9). Taken to 125 C by Black's law at equal life with Ea = 0.9 eV and
current exponent 2: a factor exp(-(Ea/2k)(1/363.15 K - 1/398.15 K)) = 0.28, so mcon 0.10 mA a cut,
via1 0.082, via2/via3 0.135 mA a cut, met1/met2 0.79 mA/um. RMS limits (self-heating) are used as
the LEF gives them. The LEF gives no li1 or licon rating; the li1 in each pad is the generator's own
0.17 um x 0.72 um (NMOS) or 1.56 um (PMOS) strip over its licon column.
Currents: scratch deck at the corner of largest current at 125 C, ff, 1.89 V, 125 C (its quiescent
current, 252.4 uA, is twice that at ff, -40 C, 125.6 uA), extracted netlist, 1.6 GHz at 0.75 V a
side, averages and RMS over input cycles 16 to 48 (19:29); the no-input operating point of the same
deck (19:33), where every inverter sits at its trip point, is the larger average for every supply
terminal; b's via onto the buffer gates measured with a 0 V source in a copy of the extraction
(19:35).

| terminal (each side) | drawn path | rating at 125 C (avg) | avg converting | avg, no input | RMS converting (rating) |
|---|---|---|---|---|---|
| XN1, XN1d source (vss) | pad of 2 licon, 2 mcon; met1 0.23 um wide, 0.36 um long, onto the ring metal under the vss rail | 0.18 mA (met1 0.23 um; 2 mcon 0.20) | 46.6 uA | 63.1 uA | 75.7 / 76.9 uA (1.40 mA) |
| XN1, XN1d drain (b, bd) | pad of 2 licon, 2 mcon; drain strap met1 0.30 um | 0.18 mA | 46.6 uA | 63.1 uA | 75.7 / 76.9 uA |
| XP1, XP1d source (vdd) | pad of 5 licon, 4 mcon; met1 0.23 um, 0.36 um long, onto the n-tap ring metal under the vdd rail | 0.18 mA (4 mcon 0.40) | 46.6 uA | 63.1 uA | 67.5 / 68.2 uA (1.40 mA) |
| XP1, XP1d drain | pad of 5 licon, 4 mcon; drain strap met1 0.30 um | 0.18 mA | 46.6 uA | 63.1 uA | 67.5 / 68.2 uA |
| XN2 / XN2d source and drain | as XN1; drain onto the out (outd) strap, met1 0.30 um | 0.18 mA | 32.6 / 15.5 uA | 63.1 uA | 79.5 / 42.5 uA |
| XP2 / XP2d source and drain | as XP1; drain onto the out (outd) strap | 0.18 mA | 34.4 / 17.4 uA | 63.1 uA | 75.8 / 40.5 uA |
| out (strap to the port, into the tspcdiv) | met1 0.30 um | 0.24 mA | 0.001 uA (capacitive) | 0 | 67.6 uA, peak 184 uA (1.83 mA) |
| b onto the buffer gates | one via1 cut | 0.082 mA | 0.001 uA (capacitive) | 0 | 27.5 uA, peak 54.6 uA |
| b, a resistor ends; a's via1, via2, via3 to the top plate | one cut each | 0.082 to 0.135 mA | no DC path (a feeds only gates) | 0 | under b's |
| vdd rail | met1 1.0 um | 0.79 mA | 139.0 uA | 252.4 uA | 180.4 uA (6.1 mA) |
| vss rail | met1 1.0 um | 0.79 mA | 139.0 uA (the same return) | 252.4 uA | not measured apart; about vdd's (6.1 mA) |

The largest use of a rating is a first inverter's source or drain with no input: 63.1 uA against
0.18 mA (35 %). The block's current is small: no terminal needs more than the generator's own
cuts, and no via carries supply current.

#### Resistance of each source to its rail (own check)
Magic's extraction with resistance (a flattened copy of the drawing: `extract do resistance`,
`ext2sim`, `extresist all`, `ext2spice extresist on`; the network then reduced between each
device terminal and the port; 19:28): XN1, XN1d 118.4 Ohm to vss, XN2, XN2d 118.8 Ohm; XP1, XP1d
137.1 Ohm to vdd, XP2, XP2d 137.4 Ohm. Of each, 118.3 Ohm (NMOS) or 137.0 Ohm (PMOS) is one
element from the device terminal to its own pad, i.e. the pad's contacts and diffusion (Magic's
rules give 185 Ohm a licon on n-diffusion; two of them on a 0.84 um NMOS); the metal from the pad
to the port is 0.13 to 0.47 Ohm. The block has no clock switch (the 20 Ohm aim is for those): at
the largest average source current, 63.1 uA, 118 Ohm is 7.5 mV, against the kilo-ohms of a
0.84 um channel, and it is the device's own, not the wiring's.

#### Open
- The converter on the whole chain and loop (its layout key in the synthesizer's configuration,
  the chain's current) waits for the whole run on the extracted blocks.
- outd is unloaded: the small-signal conductance of inn stays 40 % under inp's at the self-biased
  point (large signal equal); a load on outd would cost about 18 uA.

### Redrawn: cmldiv_b (third review, T6, T7)

All runs on 21 Dec 2026 (machine time, UTC), in a tree with cells/cmldiv_b.sp free of its
estimated wire loads (they left it in this change; lvs needs that).

**What changed in the drawing** (layout/cmldiv_b.tcl; same floor plan, rows and clock path):
- vss (T6): a 1.4 um metal2 track right above the switch row carries the vss port; each switch
  source rises into it on its own 0.5 um metal2 strap over a via1 column along the whole source
  strip (12 cuts), with no cut between strap and track; the track ends on both metal1 spines
  (now 1 um wide) through 2 x 4 via1 cuts each. The right half's return no longer crosses a
  0.3 um track with one cut at each end (T7): the loads' gate track is now only a gate track.
- Every source/drain strip of every transistor is strapped in metal1 (0.29 um) and metal2 over
  its length with a via1 column (12 / 9 / 4 cuts for w 4 / 3 / 1.5); each current-carrying stub
  is 0.5 um of metal1 (widened away from its device's other strip, 0.15 um from it) and lands on
  its 1.3 um metal2 track with four via1 cuts; each such track meets its 0.4 um metal3 vertical
  with three via2 cuts; gate tracks (no average current) keep 0.3 um and one cut.
- vdd rail 1.4 um of metal1. Block 1007.8 um2 (797.5 before), wiring 108.5 fF (79.9 before).

**Bench** (benches/sens_cmldiv_b.sp): each run now starts from the deck as written (`reset`) and
the pass needs the phase test of cmldiv_a's deck (the window placed clear of the thresholds at
both ends; its second half repeats its first within 10 % rms). One bisection a frequency as
before. On the first drawing the mended deck gives the first drawing's figures unchanged
(`signoff sim signoff/cmldiv_b.toml sens --corner X`, 19:24 to 19:27):

| drawing, deck | tt | slow | fast |
|---|---|---|---|
| first drawing, old deck (13:00 to 13:36, "Drawn blocks, first drawings") | 65 | 80 | 65 mV |
| first drawing, mended deck (19:24 to 19:27) | 65 | 80 | 65 mV |
| redrawn, attempt 1 (commit 0eba25b; 19:29 to 19:35, `signoff sim`) | 57.5 | 72.5 | 65 mV |
| redrawn, final (commit 3397b51, geometry of 5daf042; `signoff run signoff/cmldiv_b.toml`, 19:37 to 19:39) | 57.5 | 65 | 65 mV |

Per frequency, final (1.9, 2.1 ... 3.1 GHz): tt 57.5 50 42.5 42.5 35 27.5 27.5; slow 65 57.5
42.5 35 27.5 27.5 27.5; fast 65 57.5 50 50 42.5 42.5 35 mV. The worst stays at 1.9 GHz, the low
end: the latches on their own (scratch deck, tt, inputs held at 1.4 V, 20 output periods; 19:44)
run at 2.00 GHz redrawn (2.33 GHz first drawing, 4.95 GHz on the bare schematic), so the input
that suits them best lies near 4 GHz, above the range.

**Judgement**: `signoff run signoff/cmldiv_b.toml`, 19:37:18 to 19:39:30: SIGNOFF PASS; drc
passed (kit deck and Magic), lvs matched, pex 108.5 fF, sensitivity 57.5 / 65 / 65 mV at tt /
slow / fast (row <= 300 mV), lock passed.

**Attempts** (sizes against the currents):
1. Sized from the schematic's currents (ff, 1.89 V, 125 C, 3.1 GHz: 0.232 mA in a clock switch,
   0.76 mA in all): 0.29 um stubs, three via1 cuts on 1 um tracks, two via2 cuts, vss track
   1.2 um. The extracted block then drew more (0.289 mA in a switch, 0.898 mA in all, below):
   three via1 cuts (0.246 mA at 125 C) and two via2 cuts (0.27 mA) fell short.
2. Sized from the extracted block's currents: the drawing above. Every terminal and rail within
   its rating (table below).

**Own check (a): each drawn terminal and rail against its rating at 125 C.** Currents: scratch
deck on the extracted block (final drawing; `signoff extract`), ff models, 1.89 V, 125 C,
res/cap low, input 0.6 V peak a side (cmldiv_a's output) at 3.1 GHz (the larger of 2.4 and
3.1 GHz), cml2cmos's input as load, averages over input cycles 32 to 96 (19:35). Ratings: the
kit's technology LEF (sky130_fd_sc_hd__nom.tlef: DCCURRENTDENSITY AVERAGE at Tj = 90 C: metal1 and
metal2 2.8 mA/um, metal3 6.8 mA/um, mcon 0.36, via1 0.29, via2 0.48 mA a cut), taken to 125 C by
Black's law with Ea 0.9 eV and current exponent 2 (factor exp(-0.9 eV / 2k x (1/363 K - 1/398 K))
= 0.28; the kit gives no derating of its own): metal1/metal2 0.79 mA/um, metal3 1.92 mA/um,
mcon 0.102, via1 0.082, via2 0.136 mA a cut. Contact counts from the drawn pitch; licon has no
rating in the LEF, and each strip has as many licon as mcon cuts.

| terminal or rail | average current (mA) | drawn | rating at 125 C (mA) |
|---|---|---|---|
| clock switch source (XM5, XS5 / XS6, XM6) | 0.287, 0.289 / 0.169, 0.154 | strip: 11 mcon, 12 via1, metal1 0.29 + metal2 0.29; strap 0.5 um metal2 into the vss track | mcon 1.12, via1 0.98, strap 0.40 |
| clock switch drain (same devices) | same | strip as above; 0.5 um metal1 stub; 4 via1 on its track | stub 0.40, cuts 0.33 |
| tail tracks sme, sse, smh, ssh | <= 0.289 | 1.3 um metal2, 3 via2, 0.4 um metal3 | 1.03, 0.41, 0.77 |
| tracking pairs XM1, XM2, XS1, XS2 (source, drain) | <= 0.147 | strip: 8 mcon, 9 via1; 0.5 um stub, 4 via1 | 0.33 |
| cross pairs XM3, XM4, XS3, XS4 | <= 0.096 | strip: 4 mcon, 4 via1; 0.5 um stub, 4 via1 | 0.33 (mcon 0.41) |
| loads XL1 to XL4, drain | <= 0.231 | strip: 4 mcon, 4 via1; 0.5 um stub, 4 via1 | 0.33 (mcon 0.41, stub 0.40) |
| loads, source to the vdd rail | <= 0.231 | strip: 4 mcon; 0.5 um metal1 stub into the rail | 0.40 (mcon 0.41) |
| mn, mp, outn, outp tracks | <= 0.231 | 1.3 um metal2, 3 via2 | 1.03, 0.41 |
| vss track (port at its centre) | 0.898 in all, about 0.45 each half | 1.4 um metal2 | 1.11 |
| vss spines | taps only, with vss joined on the track | 1 um metal1, 8 via1 each | 0.79; 0.66 a spine |
| vdd rail | 0.898 | 1.4 um metal1 | 1.11 |

Gate terminals carry no average current (one cut each). If the level above took vss from one
spine alone, its eight cuts (0.66 mA) would not carry the block's 0.898 mA: vss is joined on the
metal2 track, where the port is labelled.

**Own check (b): each clock switch's source to the vss port, Magic's extraction with resistance**
(scratch: the GDS flattened, `extract do resistance`, `extract all`, `ext2sim`, `extresist
tolerance 1`, `extresist all`, `ext2spice extresist on`; the vss network solved for the DC
resistance from each switch's source terminal to the port's node; 19:35):

| drawing | XM5 | XS6 | XM6 | XS5 | of which wiring |
|---|---|---|---|---|---|
| first drawing (same flow) | 129.7 | 127.3 | 130.5 | 137.7 Ohm | 93.7 to 104.6 Ohm |
| redrawn, final | 23.45 | 23.31 | 23.31 | 23.45 Ohm | 2.34 to 2.48 Ohm |
| cmldiv_a as drawn (w 8 switches, same flow) | 17.8 to 18.3 Ohm | | | | 0.09 to 0.58 Ohm |

"Of which wiring": the same network with the diffusion contacts (185 Ohm each in Magic's
technology file) and the device terminal's own resistor shorted. The flow gives the review's
figures for the first drawing (127 to 138 Ohm) and cmldiv_a (18 Ohm). **Under 20 Ohm is missed
by 3.3 to 3.5 Ohm.** The drawn metal and cuts are 2.3 to 2.5 Ohm; the rest, about 21 Ohm, is the
4 um single-finger source itself: one licon column (9 contact tiles of 185 Ohm in Magic's model)
plus the terminal's spreading resistor (4.35 Ohm). No wiring removes it: a second contact column
needs a wider source diffusion than the generator's guard ring leaves, and a wider switch
changes the circuit (current, and the load cmldiv_a's deck takes from its fixture). Its effect,
measured: the sensitivity deck on the final extraction with these four resistors in series with
the switch sources (scratch copies of the signoff run's decks and netlist, ngspice alone): tt
57.5 mV (19:40 to 19:41), slow 65 mV (19:42 to 19:44), as without them. The same lumped
resistors on the first drawing's extraction give 80 mV at slow (19:42 to 19:44), against the
review's 95 mV with the whole ring network: series resistors leave out the ring shared by the
four sources. In the redrawn block the shared part is the metal2 track, within the 2.3 to 2.5 Ohm
of wiring. At 0.289 mA, 23.45 Ohm lifts a source by 6.8 mV (the first drawing's 52 to 59 mV, by
the review).

**Schematic against extracted, at tt** (scratch deck, tt, 1.8 V, 27 C, 2.4 GHz at 0.6 V peak a
side, cml2cmos's input as load; averages and the input current's fundamental over input cycles
64 to 96; 19:36; sensitivity from `signoff sim signoff/cmldiv_b.toml sens --corner tt
--schematic`, 19:39 to 19:41, and the signoff run above):

| | schematic (no wire loads) | redrawn, extracted | first drawing, extracted |
|---|---|---|---|
| supply current | 0.624 mA | 0.745 mA | 0.720 mA |
| input load, a side | 10.6 fF, 45 uS | 17.3 fF, 43 uS | 16.5 fF, 44 to 45 uS |
| sensitivity (worst, 1.9 to 3.1 GHz) | 95 mV | 57.5 mV | 65 mV |
| delay, inp - inn falling through 0 to outp - outn through 0 | 34.1 ps | 65.7 ps (63.8 to 67.5) | 59.8 ps |

Every output crossing follows a falling input crossing (the slave is transparent while cn is
high). The drawn block draws 19 % more than its bare schematic and loads cmldiv_a with 6.7 fF
more a side. Its sensitivity is better than the schematic's: the drawn capacitance brings the
latches' own oscillation down (4.95 to 2.00 GHz, above) toward the range, whose worst is at its
low end.

**Attempt 2 on the clock switches' source resistance (under 20 Ohm, third review T6)**, 21 Dec
2026, 19:45 to 20:10. The load in the bench changed first: cml2cmos's new input (first inverters
0.84 / 1.68 um, a dummy buffer on bd) replaced the fixture (commit "fixture from the converter's
redraw"); every figure below is on that load.

*Options, on the generator's device alone* (scratch: one `sky130_fd_pr__nfet_01v8_lvt` from
`magic::gencell`, l 0.15, every source strip strapped by a via1 column to a metal2 bar carrying
the label; the flow of own check (b); resistance from the device's source terminal(s), tied, to
the label; 19:46 to 19:53):

| switch | w 4, nf 1 (as drawn) | 2 x 2 | 4 x 1 | w 4, nf 1, second contact column | 4.5 | 5 | 2 x 2.5 | 2 x 3 | 6 |
|---|---|---|---|---|---|---|---|---|---|
| Ohm | 23.56 | 22.17 | 28.56 | 20.25 | 20.50 | 19.04 | 18.64 | 16.22 | 16.22 |

Cause: Magic's technology file gives 185 Ohm a diffusion contact cut, and one column of cuts sits
on every 0.34 um of source strip. Splitting w 4 into fingers does not lengthen the contacted
source: two fingers (source, drain, source) have two 2 um strips, 4 um as before (1.4 Ohm less, from
the ends of the columns); four fingers have 3 um of source and are worse. A second column (source
diffusion widened 0.34 um away from the gate, contact 0.51 wide; the test ignores the guard ring,
which would have to move out) gave 3.3 Ohm. At this device, under 20 Ohm needs about 5 um of
contacted source.

*Attempt 2 drawn: the four clock switches w 5 (nf 1)*, the drain tracks 1.6 um with five via1
cuts, the rest of the drawing as before (scratch patch, never committed). Magic drc 0; `signoff
run signoff/cmldiv_b.toml --only drc,lvs,pex --out build/signoff/w5_checks` (19:58): drc, lvs,
pex pass, wiring 111.0 fF, block 1038.4 um2. Figures:

| | w 4 (kept) | w 5 (attempt 2) | run |
|---|---|---|---|
| source to the vss port, own check (b)'s flow | 23.31 to 23.45 Ohm | 91.0 to 91.2 Ohm | Magic, 19:54 (w 4 again, same GDS) and 19:50 |
| the same network, the channel's current spread evenly over the source contacts, terminal resistor left out | 18.96 to 19.10 Ohm | 16.27 to 16.41 Ohm | same extractions |
| sensitivity tt / slow / fast | 50 / 65 / 57.5 mV | 57.5 / 95 / 50 mV | w 4: the judgement below; w 5: `signoff sim signoff/cmldiv_b.toml sens --corner X --out build/signoff/w5_X`, 19:58 to 20:03 |
| block current, largest switch current (ff, 1.89 V, 125 C, 3.1 GHz) | 0.902, 0.292 mA | 0.930, 0.309 mA | scratch deck of own check (a), 19:57 to 20:02 |
| at tt, 2.4 GHz: supply current; input load a side; delay | 0.748 mA; 17.2 to 17.3 fF, 42.8 to 43.2 uS; 67.5 ps | 0.767 mA; 19.4 fF, 42.8 to 43.3 uS; 63.2 ps | scratch deck of the comparison below, 20:03 |

Why 91 Ohm: with w 5 the extraction models each switch source as every other transistor of the
block in both drawings (w 3 and 1.5: their terminals sit on two 70.3 Ohm half-steps): a point at
the middle of a ladder along the source strip, 140.7 Ohm of diffusion a 0.34 um step (0.29 um
wide) with one 185 Ohm cut at each node, as if the channel's current entered at one point. With
w 4 it gave the switches instead one 4.35 Ohm terminal resistor into a node holding all the
cuts. The second row puts both on the same footing (current in at the contacts, evenly): w 5 is
2.7 Ohm lower, about 20 Ohm with its spreading under the contacts (120 Ohm a square x 0.145 um /
5 um = 3.5 Ohm; an estimate, not measured). Kept w 4: by the review's flow w 5 reads 91 Ohm, its
slow sensitivity rises from 65 to 95 mV, it loads cmldiv_a with 2.2 fF more a side, and the
2.7 Ohm it saves is 0.8 mV at 0.3 mA. **Under 20 Ohm stays missed: best figure 23.31 to 23.45
Ohm** (w 4, as drawn; wiring 2.34 to 2.48 Ohm of it). The schematic is unchanged, so the block's
input load is too (the new converter load moves it by under 0.05 fF, below).

*Judgement on the new load* (the kept drawing): `signoff run signoff/cmldiv_b.toml`, 19:53:42 to
19:57:34: SIGNOFF PASS; drc passed, lvs matched, pex 108.5 fF, area 1007.8 um2, sensitivity
50 / 65 / 57.5 mV at tt / slow / fast (row <= 300 mV). Per frequency (1.9, 2.1 ... 3.1 GHz): tt 50
50 42.5 35 35 27.5 27.5; slow 65 50 42.5 27.5 27.5 27.5 27.5; fast 57.5 57.5 50 50 42.5 35 35 mV.
On the old load it was 57.5 / 65 / 65 mV (19:37 to 19:39, above).
The committed state (commit cbcff12: the same drawing and circuit, comments changed) judged again,
`signoff run signoff/cmldiv_b.toml`, 20:05:43 to 20:08:18: SIGNOFF PASS, the same figures.

*Own check (a) on the new load* (the same scratch deck and averages as above, 19:57 to 19:58):
3.1 GHz, block 0.902 mA, clock switches 0.286 / 0.170 / 0.154 / 0.292 mA (XM5, XS6, XM6, XS5),
tracking pairs <= 0.147, cross pairs <= 0.095, loads <= 0.234 mA; 2.4 GHz, block 0.866 mA. Every
terminal and rail stays within its rating at 125 C in the table of own check (a) (largest: a
switch drain's four via1 cuts, 0.292 of 0.33 mA; vss track and vdd rail 0.902 of 1.11 mA).

*Schematic against extracted at tt on the new load* (the same scratch deck, 20:03 to 20:04):
supply current 0.628 mA schematic, 0.748 mA extracted; input load a side 10.5 to 10.6 fF and
45.3 to 45.4 uS schematic, 17.2 to 17.3 fF and 42.8 to 43.2 uS extracted (17.2 to 17.3 fF on the
old load); delay 36.7 ps schematic, 67.5 ps extracted (65.6 to 69.4); sensitivity (worst, 1.9 to
3.1 GHz) 95 mV schematic (`signoff sim signoff/cmldiv_b.toml sens --corner tt --schematic`, 20:04 to
20:05), 50 mV extracted (the judgement above).

**Attempt 3 on the clock switches' source resistance (under 20 Ohm, third review T6)**, 22 Dec
2026, 01:03 to 01:19. The circuit is kept: each switch w 4, nf 1, the same schematic. Only the
drawing of the four switch sources changes (layout/cmldiv_b.tcl, commit 1be3c0a).

*What changed*: each switch source gets a second contact column on its outer side, where no gate
neighbours it. The diffusion is widened 0.36 um away from the gate, and the new column has its own
licon and mcon column (11 cuts each, as on the generator's column) and its own metal1 strap with a
via1 column (12 cuts). Local interconnect and metal1 join it to the generator's column, and the
metal2 strap, now 0.65 um wide (0.5 before), covers both columns and runs up into the vss track as
before. To make room, the switches' rings stand 0.36 um further out on both sides. This uses the
generator's own parameter `set_x_to_guard` (0.785, against its 0.425). The switch row's pitch goes
from 1.58 to 2.3 um, and its rings are tied to the spines at their new outer sides. The drains,
their stubs and the tail tracks move with their devices. The block's outline and area (1007.8 um2),
the other rows, the mirroring (XM5 | XS5, XS6 | XM6) and every tap stay as they were. A source now
has 22 licon, 22 mcon and 24 via1 cuts (11, 11 and 12 before). Magic drc 0 (`make gds`).

*Options on the generator's device alone* (attempt 2's scratch rebuilt: one w 4
`sky130_fd_pr__nfet_01v8_lvt` from `magic::gencell`, l 0.15, each source strip strapped by a
via1 column to a metal2 bar carrying the label; the flow of own check (b); 01:04 to 01:12):

| drawing | Ohm | the extraction's model of the source |
|---|---|---|
| w 4, nf 1, as drawn before | 23.40 | lumped: one terminal resistor (4.35 Ohm) into a node that holds the cuts (9 of 185 Ohm and one 86.5 Ohm path) |
| 2 x 2 (nf 2, both outer strips on vss, the two gates' pads joined below) | 45.35 | ladder, as w 5 in attempt 2 |
| 2 x 2, a second column on each outer source | 22.05 | ladder |
| w 4, nf 1, a second column drawn as its own licon and mcon column at 0.36 um pitch | 15.92 | lumped, 16 cuts of 185 Ohm at the node |
| the same with a third column | 14.90 | lumped, 25 cuts |
| w 4, nf 1, the second column drawn as one 0.51 um contact area with the first (attempt 2's option) | 21.16 | one 17.9 Ohm contact resistor |

This scratch reads the device as drawn before at 23.40 Ohm, against attempt 2's 23.56 (the
straps differ slightly). With two fingers the extraction falls into the ladder model that w 5
met in attempt 2. Plain 2 x 2 reads 45.35 Ohm here (22.17 in attempt 2's scratch), and second
columns on its outer sources bring it only to 22.05 Ohm. The single finger keeps the lumped
model, and there a separate column adds its cuts in parallel: 15.92 Ohm. A merged 0.51 um contact
area is read as one resistor of about 10 cuts (21.16 Ohm). Attempt 2's 20.25 Ohm was that kind
of drawing. A third column saves 1 Ohm more for another 0.36 um of ring on each side: not taken.
These are the figures of Magic's model, whose 185 Ohm a cut sets most of them. That is the flow
the review named.

*Own check (b) on the block* (the flow of own check (b) above, rebuilt as a scratch script that
solves the vss network from each source terminal to the port's node. On the kept drawing it gives
23.31 to 23.45 Ohm again (01:03). Here it ran on the GDS of commit 1be3c0a at 01:11, and gave the
same figures on the pre-commit GDS of identical geometry at 01:05):

| | XM5 | XS6 | XM6 | XS5 |
|---|---|---|---|---|
| source to the vss port, attempt 3 | 16.24 | 16.04 | 16.04 | 16.24 Ohm |
| of which wiring (contacts and the terminal resistor shorted) | 1.48 | 1.28 | 1.28 | 1.48 Ohm |
| the same network, terminal resistor left out (attempt 2's second row) | 11.89 | 11.69 | 11.69 | 11.89 Ohm |
| as drawn before (the table of own check (b) above) | 23.45 | 23.31 | 23.31 | 23.45 Ohm |

**Under 20 Ohm is met: 16.04 to 16.24 Ohm, 3.8 Ohm of margin.** The extraction keeps its lumped
model on all four sources, with 16 contact resistors at each source's node. At 0.292 mA,
16.24 Ohm lifts a source by 4.7 mV (6.8 mV before).

*Judgement*: `signoff run signoff/cmldiv_b.toml -j 1` (one ngspice process at a time),
01:05:41 to 01:09:06: SIGNOFF PASS. drc passed (the kit's deck and Magic), lvs matched, pex
107.4 fF (108.5 before), area 1007.8 um2, sensitivity 50 / 65 / 57.5 mV at tt / slow / fast (row
<= 300 mV). Per frequency (1.9, 2.1 ... 3.1 GHz): tt 50 50 42.5 35 35 27.5 27.5; slow 65 50 42.5
27.5 27.5 27.5 27.5; fast 57.5 57.5 50 50 42.5 35 35 mV. These are the kept drawing's figures
frequency for frequency (19:53 to 19:57 above). The extra source diffusion sits at vss on a vss
body, so its junction does not load the circuit. The committed state (commit 9b6240a, GDS rebuilt
by `make gds`, Magic drc 0) was judged again with `signoff run signoff/cmldiv_b.toml -j 1`,
01:14:35 to 01:18:35: SIGNOFF PASS with the same figures (pex 107.4 fF, sensitivity 50 / 65 /
57.5 mV).

*Divider chain on the new drawing*: `signoff sim signoff/powlo.toml chain --corner tt --out
build/signoff/chain_tt`, 01:11:01 to 01:12:44: miscounts 0 (row divider_chain, at most 0),
66123 points. The run simulates the three drawn blocks' extraction (cmldiv_b's as redrawn here).
The circuit is unchanged, so the chain was not run at slow or fast. An earlier start at
01:10:09 ended with no value because `make layout` was rewriting the GDS at the same moment; it
was rerun as above.

*Own check (a) on the changed terminal* (the switch sources' cuts and strap changed). Scratch deck
on the extraction of this signoff run (its fast corner's netlist): ff models, res/cap low, 1.89 V,
125 C, 0.6 V peak a side, cml2cmos's input as load, a 0 V source in each drain, averages over
input cycles 32 to 96; 01:13. At 3.1 GHz the switch currents are 0.286 / 0.169 / 0.154 / 0.292 mA
(XM5, XS6, XM6, XS5) and the block draws 0.901 mA (the four loads). The same deck on the kept
drawing's extraction (the CI run of 0f92676) gives 0.286 / 0.170 / 0.154 / 0.292 mA. At 2.4 GHz
the block draws 0.865 mA. Each source's new rating at 125 C: mcon 22 x 0.102 = 2.24 mA, via1 24 x
0.082 = 1.97 mA, the 0.65 um metal2 strap 0.51 mA (0.40 before), all above 0.292 mA. No other
terminal's cuts or track widths changed; the switches' tail tracks only moved and got shorter with
their drains. The drains keep 11 mcon and 12 via1 cuts, a 0.5 um stub and four via1 cuts on their
track, as in the table of own check (a), and the largest figure there stays a switch drain's four
via1 cuts, 0.292 of 0.33 mA.

### The divider-chain bench as a plain deck

The chain bench was a Python script that wrote three decks (the bias cell's operating point, the
oscillator at three settings, the ideal-sine sweep), ran the last two side by side and counted the
waveforms itself; the oscillator's fixture was written out in it again. It is now two plain
ngspice decks that signoff runs, with the fixtures written once and included:

- benches/fixtures/oscillator.sp: the oscillator as it sits in the synthesizer (vco on the coil,
  centre tap at the oscillator's supply; the bias cell with the pump's and comparators' diode
  loads; buf50 through 10 nF into 50 Ohm), a subcircuit for the oscillator and model benches too.
- benches/fixtures/divider_chain.sp: cmldiv_a, cmldiv_b, cml2cmos, three tspcdiv, fb's loads (the
  fb/2 tspcdiv and 5 fF), each stage on its own supply port, and the two 20 aC start kicks.
- benches/chain.sp (bench `chain`, row divider_chain): the three oscillator settings in a
  `.control` loop, the same stimulus, step, stop time and kicks as before.
- benches/chain_sine.sp (bench `chain_sine`): the design review's R2 sweep, 3.8 to 6.2 GHz in a
  `.control` loop; the supply currents at 4.8 GHz are averaged in the deck.
- benches/chain_count.py, the post script of both: the interpolated crossing counts and the
  per-period check over the window (arithmetic the control language lacks: finding crossings and
  interpolating between them), the contiguous range, and points_per_s.

The two parts need two processes to keep the old wall time, and a deck is one process, so they
are two benches; the sine figures are now chain_sine.* (no locked row reads them; the row
divider_chain reads chain.miscounts as before). The `SIGNOFF_SEED` switch is gone: no row of the
chain has samples.

Attempt at keeping the sine sweep as cheap as before: the old bench ran the bias cell's
operating point in its own short process and held vb_div at that value in the sweep. One deck
cannot do that without the bias cell in every transient: a `.if` on a parameter (set to take the
bias cell out, then `alterparam` and `reset`) makes ngspice evaluate the kit's parameters in
file order, and the kit's resistor and capacitor models use parameters that its later files
define (`Undefined parameter [rrdl]`, fatal; scratch deck under build/, 20:18). So the bias cell
stays in the sweep on its own supply, with vb_div on its own node and an ideal source set to its
operating point: the same vb_div (0.808086 V at tt, as before) at about 1.55 times the cost of a
point (one 4.8 GHz point, scratch decks, 20:20: 15.2 s with the bias cell, 9.8 s without, the
same 12026 time points and 40934 iterations). The chain bench's wall time is therefore set by the
sine deck and is longer than before (below): not met.

Equivalence, `signoff sim signoff/powlo.toml chain --corner X` with benches/chain.py (old; commit
e0e475c's configuration) against `signoff sim signoff/powlo.toml chain --corner X` and
`... chain_sine --corner X` with the decks (new), the same cells (schematics), 21 Dec 2026, on a
machine shared with other runs (load 6 to 8 on 8 cores):

| figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| chain.miscounts | 0 | 0 | 0 | 0 | 0 | 0 |
| sine_fmin_ghz | 3.8 | 3.8 | 3.8 | 3.8 | 3.8 | 3.8 |
| sine_fmax_ghz | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 |
| sine_fails | 0 | 0 | 0 | 0 | 0 | 0 |
| idd_div_ma | 2.130 | 2.1301 | 1.811 | 1.8113 | 2.519 | 2.5188 |
| idd_cmldiv_a_ma | 1.394 | 1.3935 | 1.187 | 1.1870 | 1.677 | 1.6772 |
| idd_cmldiv_b_ma | 0.635 | 0.63467 | 0.529 | 0.5291 | 0.730 | 0.73036 |
| idd_cml2cmos_ma | 0.061 | 0.061251 | 0.056 | 0.056009 | 0.068 | 0.067732 |
| idd_tspc3_ma | 0.041 | 0.040627 | 0.039 | 0.039196 | 0.044 | 0.043555 |
| vb_div (V) | 0.8081 (log) | 0.80809 | 0.8504 (log) | 0.85042 | 0.7719 (log) | 0.77189 |
| wall time a corner | 103 s | 120 s + 213 s side by side | 110 s | 130 s + 204 s | 142 s | 131 s + 215 s |

Runs: old tt 20:08:57 to 20:10:40, old slow 20:10:40 to 20:12:30, old fast 20:19:47 to 20:22:10
(the old configuration put back for that run); new chain tt 20:14:55 to 20:16:55, chain_sine tt
20:16:06 to 20:19:39, chain slow 20:22:47 to 20:24:57, chain_sine slow 20:22:47 to 20:26:10,
chain fast 20:25:49 to 20:28:00, chain_sine fast 20:26:13 to 20:29:48 (and an earlier chain fast,
20:12:30 to 20:14:31, miscounts 0, the same 66123 time points).
Every figure is within 1 %, the counts equal. The old bench printed the currents to 1 uA, so the
small ones differ from the new by their rounding alone (idd_tspc3_ma 0.044 against 0.043555 is
1.0 %, and 0.043555 rounds to 0.044). The counting itself gives the same numbers: the ratios and
worst single-period errors of the three oscillator settings at slow (31.99819 / 31.99929 /
31.99882; 0.00117 / 0.00089 / 0.00101) and fast (31.99970 / 31.99990 / 31.99982; 0.00102 /
0.00083 / 0.00091) are those of the old bench's log to the last digit, and so are the sine
ratios at fast (13 points) and slow (3.8 to 5.0 GHz, the part of the old log that was kept) to
within 1e-5 (the sine points' step and stop time are now computed in the deck, not rounded to five
digits). The oscillator deck took the same 66123 to 66126 time
points as before; the sine deck 156340 (the old sine deck's share of its 222464).

Speed (not met): the oscillator deck runs in 120 to 131 s a corner, as before (the old one ran
inside the 103 to 142 s of the whole old bench); the sine deck, with the bias cell now in each
transient, in 204 to 215 s, so a corner takes about 3.5 minutes on two processes against 1.7 to
2.4 before (the same load, 6 to 8 on 8 cores), and 335 to 346 process-seconds against about
275 (old fast: 274). Also, signoff starts a deck's ngspice at the ordinary priority, where
benches/spice.py started every ngspice run but the loop's at nice 19; the chain decks now share
the processor evenly with the loop bench's processes in a whole run.

benches/chain.py is removed; nothing imported it.

### The loop on the extracted blocks (issue 3/4)

**What changed.** cmldiv_a, cmldiv_b and cml2cmos lose the lines their schematics marked as wire
loads (the `Cw_*` capacitors whose comment reads "wire load": 12, 12 and 7 lines, cml2cmos's
`Cw_bd` among them) and get their `layout` keys in `signoff/powlo.toml`, so every bench of the
synthesizer simulates their Magic extraction: the netlist signoff hands over (`cells.spice` of
each run folder) now opens "cmldiv_a, extracted by Magic", and the same for cmldiv_b and
cml2cmos, with the extracted devices and coupling capacitances in place of the schematic
(checked in the loop and chain runs below). `make gds` builds the three GDS files without their
plots (`make layout` adds the plots); `make test` builds them, then runs each drawn block's own
configuration and the synthesizer's, and fails if any ends SIGNOFF FAIL or ERROR; `make lock`
builds them too. `.ci/run` checks for Magic, netgen, KLayout and the kit's rc, technology, DRC and
GDS files, and stops before any simulation if one is missing (`make gds` passes with an empty HOME).
`signoff run signoff/powlo.toml --only lock` reads the configuration: PASS, 2 of 2 items (21 Dec
2026, 19:25).

**The locked loop's own phase error (the third review, T3).** The loop bench prints
`locked_pe_ps`: the magnitude of the mean detector phase error (fb edge minus ref edge) over the
cold lock's reference edges in its last 0.15 us (22 edges; `locked_pe_edges`), for the row
locked_phase_error. The existing figures (the two windows of review L1, phase_error_ps over the
last 0.3 us) are unchanged.

**The loop at tt on the extracted blocks** (`signoff sim signoff/powlo.toml loop --corner tt`,
21 Dec 2026, 19:24:26 to 19:57:30: 33.1 minutes wall, 60.0 CPU-minutes by `time`; the machine
shared with the other helpers' runs, load 4 to 15), against the tt figures of the CI run of
9ad258b (schematics with estimated wire loads):

| figure | extracted dividers (this run) | CI run of 9ad258b |
|---|---|---|
| loop.locked | 1 | 1 |
| locked_pe_ps (row locked_phase_error, at most 50 ps) | 24.48 | not printed (windows below) |
| locked phase error, two windows of 0.15 us (ps) | -25.12 / -24.62 | -16.93 / -16.69 |
| power_mw (analog deck) | 27.80 | 27.41 |
| step_error_pct (row 20 %) | 10.95 | 11.00 |
| band, model's search; direct search | 14; 14 (4.7941 GHz at vmid) | 14; 14 |
| lock time after release (us) | 0.855 | 0.71 |
| vtune locked (V) | 0.950 | |
| output sideband at fref / fref/2 (dBc) | -79.2 / -68.1 | -83.3 / -68.2 |
| step case: peak vtune deviation (mV); phase error before / 1.1 us after (ps) | -48.9; -19.3 / -16.6 | -48.9; -19.4 / -16.7 |
| minutes: fits; cold; step (points a second) | 1.82; 30.8 (244.9); 30.2 (233.9) | cold 46.4, step 42.3 (152 to 174, under the whole run's load) |

The dividers' extraction moves the cold lock's offset by 8 ps (-16.8 to -24.9 ps) while the step
process, which locks at fb's own rate near vmid, sits where it sat (-19.3 against -19.4 ps): the
change follows the cold lock's point on the tuning curve (vtune 0.950 V here, the extracted
cmldiv_a loading the tank a little more), where the pump's zero-charge offset is another; not
measured further. The row holds at tt (24.5 ps against 50).

**The loop at slow on the extracted blocks** (`signoff sim signoff/powlo.toml loop --corner slow`,
20:29:39 to 20:52:29: 22.8 minutes wall, 42.7 CPU-minutes; load 3 to 6), against slow in the CI
run of 9ad258b: locked 1 (1); the model's band search and the direct search both band 6 (7 and 6;
4.8023 GHz at vmid); **locked_pe_ps 29.82** (row 50), windows -37.74 / -30.11 ps (-44.46 /
-42.81), vtune 0.892 V; power 25.17 mW (24.98); lock time 1.275 us (1.28); step_error_pct 8.01 %
(8.36); step case -39.7 ps before its step and -27.1 ps 1.1 us after (-39.5 / -27.0); output
sidebands -87.0 / -75.9 dBc (-75.4 / -72.6). Minutes: fits 2.07, cold 20.3 (371.6 points a
second), step 18.7 (395.3). So at slow the offset fell rather than grew: the cold lock now sits
in band 6 near vmid, where the step case sits too. But its two windows are 7.6 ps apart (1.6 ps
in the schematic run), so the locked loop's offset is still moving 1.8 us after release at slow:
the row's figure depends on where the window falls (review L1, pending, asks within 5 ps).

**The loop at fast on the extracted blocks** (`signoff sim signoff/powlo.toml loop --corner fast`,
20:59:44 to 21:17:58: 18.2 minutes wall, 34.7 CPU-minutes; load about 3), against fast in the CI
run of 9ad258b: locked 1 (1); band 22 by both searches (23 and 23; 4.8079 GHz at vmid);
**locked_pe_ps 1.21** (row 50), windows +1.16 / +1.08 ps (-6.31 / -6.40), vtune 0.837 V; power
31.76 mW (31.26); lock time 0.668 us (0.74); step_error_pct 12.06 % (11.41); step case -4.9 ps
before its step and -2.0 ps after (-4.9 / -2.1); output sidebands -96.3 / -68.8 dBc (-85.5 /
-67.3). Minutes: fits 1.56, cold 16.3 (462.3 points a second), step 15.5 (460.8). Every loop row
(lock_typical, loop_locks, model_agreement, power, locked_phase_error) is met at tt, slow and fast
on the extracted blocks in these three single-bench runs; no whole run has been made on them.

The divider chain on the extracted blocks (`signoff sim signoff/powlo.toml chain --corner tt`,
20:10:21 to 20:12:19, 2.0 minutes wall, 3.7 CPU-minutes): miscounts 0, the ideal sine divides by
32 from 3.8 to 6.2 GHz, supply currents cmldiv_a 1.507, cmldiv_b 0.710, cml2cmos 0.061 mA, as in
the drawings' first look above.

**The model bench's work** (review L6 with five corners: the model's rows now hold at fast_hot and
slow_cold too). Two cuts, no row cut:
- The oscillator's tuning curves: every band at 0.85 and 0.95 V first (as the loop bench's band
  choice), then the rest of the grid (0.45 to 1.35 V in 0.1 V steps) only in the bands whose
  chord through those two points, carried to 0.45 and 1.35 V, comes within 40 MHz of the lock
  window 4.68 to 4.92 GHz, and in their two neighbours; the other bands keep their two points
  (their own grid `osc.vt.B` in the parameter file), all the model asks of them (its band search
  reads f at vmid; its lock points need f within the window). At tt: bands 5 to 23 on the whole
  grid, 216 points against 320. The largest error of the chord at 0.45 and 1.35 V on the whole-grid
  bands is printed (`fit_chord_err_mhz`): 5.37 MHz at tt, against the 40 MHz margin.
- The pump's noise takes the detector's reset pulse from the fit's own `pfd.reset_s` (the up
  pulse at the pump's zero-charge offset, vctrl = vmid, where the locked loop sits: 297.4 ps)
  instead of a transient of its own with coincident edges (299.3 ps; 8206 points, about 100
  CPU-seconds). `benches/noise.py` run alone still measures it.

Measured at tt on the extracted blocks, `signoff sim signoff/powlo.toml model --corner tt`, each
alone of this worktree's runs (other helpers' runs on the machine, load 5 to 7): before, the tree
of commit 6fdc362 in a scratch copy (20:18:54 to 20:28:14: 9.3 minutes wall, 16.8 CPU-minutes by
`time`; fits 5.94 minutes, 9.11 with the noise); after, commit b1468df (20:02:47 to 20:09:01: 6.2
minutes wall, 11.2 CPU-minutes; fits 3.48, 5.99 with the noise). Both at nice 19 with their two
processes, as in CI. The work by count: oscillator time points 519,262 to 350,121 (-33 %), one
noise transient fewer; wall and CPU-minutes -33 %. (A first "before" run with its pools cut to one
process, beside the loop bench, 19:25:52 to 19:57:54, took 32.0 minutes and 15.1 CPU-minutes
under load 8 to 15, with the same figures.) Every model row's figure:

| figure (row) | before | after |
|---|---|---|
| jitter_ps (jitter, jitter_stretch) | 0.7753 | 0.7718 |
| bandwidth_mhz, 45 lock points (bandwidth) | 2.27 to 3.00 | 2.27 to 3.00 |
| phase_margin_deg (phase_margin) | 56.61 | 56.61 |
| lock_us (lock_time) | 19.72 | 19.72 |
| relock_us (relock_time) | 1.194 | 1.194 |
| relock_band_changes (relock_keeps_band) | 0 | 0 |
| pn_1mhz_dbc_hz (phase_noise_1mhz) | -103.79 | -103.81 |
| area_mm2 (area) | 0.197, estimated | 0.197: drawn 0.00300 + estimated 0.194 |

**Area.** `model.area_mm2` now adds the drawn blocks' layout bounding boxes, read by the model
bench from build/layout/CELL.gds (a small GDSII reader in benches/fit.py: cmldiv_a 1696.0,
cmldiv_b 797.5, cml2cmos 501.6 um2, equal to KLayout's bounding boxes and signoff's lvs areas),
to the estimate of every other block (device areas times 3, plus the coil), printed apart as
`area_estimated_mm2` (0.194 mm2) beside `area_drawn_mm2` (0.00300 mm2; the estimate had given the
three 0.00287 mm2).

**The drawn blocks' own configurations in CI.** Each alone on this tree (`signoff run
signoff/CELL.toml`, 21 Dec 2026, 20:14:20 to 20:18:31, three ngspice processes each, one a
corner; other helpers' runs on the machine): cmldiv_a SIGNOFF PASS in 1.56 minutes wall (4.4
CPU-minutes; sensitivity check 92 s), cmldiv_b SIGNOFF PASS in 1.64 (4.4), cml2cmos SIGNOFF FAIL in
1.00 (2.7): sensitivity 327.5 mV at slow against 300 (the drawing's figure, unchanged; 117.5 to
327.5 mV over the corners). drc 0, lvs matched, pex passed for all three. `make test` runs the
three at once (11.4 CPU-minutes in all, the longest 1.6 minutes alone: about 2 minutes on eight
cores, estimated, not run so here), then the synthesizer's: run one after another they would add
4.2 minutes to the critical path; beside the synthesizer's run they would take three of the
loop's cores at nice 0 during its fits.

**The whole run's minutes with five corners (a plan by count, not a measurement).** The loop's six
transistor processes hold six cores: 42 to 48 minutes each in the CI run of 9ad258b (152 to 174
points a second under the whole run's load; 234 to 245 in the loop run above, with a lighter
machine), after 2 to 4 minutes of fits. On the two cores they leave, at nice 19 (CPU-minutes; tt
measured here, other corners taken equal): model 5 x 11.2 = 56; chain 3 x 3.7 = 11; vco 5 x about
17 = 85 (the first CI run's 2 x 8.4 minutes a corner, before the oscillator's own cut); pfdcp 3 x
about 20 = 60 (the first CI run's 9 minutes of nominal decks and 30 samples of 0.2 to 0.4 a
corner); pcheck 5 short runs; logic 0.3: about 215 CPU-minutes, of which
about 100 fit beside a 50-minute loop. The rest, about 115, runs on eight cores after it; signoff
starts the commands in the locked rows' order (loop, model, vco, chain, pfdcp, pcheck), so the
detector-and-pump bench, about 10 to 20 minutes of serial decks, starts last, near the loop's end,
and sets the run's end as in the run of 9ad258b: about 2 + 50 + 20 = 72 minutes at that run's
machine speed, under the 100-minute limit and near the 70-minute target; at the speed of the run
of 495c45b (loop processes at 100 to 111 points a second) the loop alone takes 80 to 88.

Design failures met (cause, fix):
- A `layout` key alone does not put a block's extraction into `make lock` or `make test`: both
  need the GDS first, which nothing built (signoff builds nothing). Fix: `make gds`, a
  prerequisite of both.

### Integration: the repairs and the drawn blocks together (21 Dec 2026)

The oscillator over five corners, the phase check, the three redrawn blocks and the loop on their
extractions were built side by side on separate branches and joined on main (commits up to
29d1a66). What the joined tree met that no branch had:

- **The bias wait at slow_cold.** The logic waited 240 clk_logic cycles (3.12 us at the highest
  reference), set from slow's 2.52 us with 24 % margin; bias ready from pd release at slow_cold is
  2.99 us (ib_cp 2.91 us, vmid 2.99 us; the oscillator's subsection above), 4 % inside it. Fix:
  BIAS_WAIT 288 cycles (3.74 us), 25 % over slow_cold, about 0.66 us more on every lock time;
  `make -s logic-bench` failures = 0 after it (21:27).
- **The bias-start decks on the extracted dividers.** The model bench at slow_cold on the joined
  tree (`signoff sim signoff/powlo.toml model --corner slow_cold`, started 21:30) spent over 30
  minutes in its 10 us supply-ramp deck, and the first whole run of the joined tree (started
  22:00, stopped at 22:10) found the loop bench at tt held 7 minutes in the same deck while its
  transistor processes waited. Cause: the deck carried cmldiv_a and cmldiv_b only for their load on
  vb_div and the tank, with no clock; the drawn latches run on their own with no clock (about 2 GHz,
  the blocks' subsections above), and on the extractions' small asymmetries they started during
  the slow ramp, which set a time step of picoseconds over microseconds. A first guess, the tank
  starting (a 50 Ohm damper across it), changed nothing (scratch copy at slow_cold, still running
  after 10 minutes); the same deck without the two dividers ran in 4 s (2888 points; the tank's
  differential swing from 7 to 8 us had been 0.53 mV peak to peak, the latches' kick-back, with
  the dividers in). Fix: the dividers' input networks in their place (the coupling capacitors, the
  bias resistors to vb_div and the clock switches' gates: benches/fixtures/cmldiv_a_input.sp, and
  cmldiv_b_input.sp, which the sensitivity decks already used), so vb_div and the tank carry the
  same load; the whole run of 29d1a66 ran every bias deck in 2817 to 2888 points.
- **The bandwidth row at fast_hot on the extracted dividers.** The model bench at fast_hot on the
  joined tree (`signoff sim signoff/powlo.toml model --corner fast_hot --out
  build/signoff/model_fh`, 21:30 to 21:36): 1.9914 MHz at band 24, vtune 0.5 V (Kvco 90.5 MHz/V),
  against 1.9732 MHz on the dividers' schematics (20:53); every other model row met there (jitter
  0.7336 ps, phase margin 55.90 deg, lock 20.36 us, relock 0.930 us, no band change). Unmet,
  pending with its one attempt.
- **The oscillator bench on the extracted cmldiv_a** (`signoff sim signoff/powlo.toml vco --corner
  fast --out build/signoff/vco_fast`, 21:52): 43 devices of 1.8 V read in vco, buf50 and the
  extracted cmldiv_a (and the two native varactors apart); range 4.5971 to 5.4587 GHz, overlap
  70.6 %, device voltage 1.931 V, swing 979 mV, pushing 8.7 MHz/V: within 0.5 % of the branch's run
  on the dividers' schematics (4.6056, 5.4741, 70.6, 1.932, 980, 7.7) but for the pushing (8.7
  against 7.7 MHz/V; the fit gives the deviation at fast to about +-8 kHz, +-0.8 MHz/V, the
  oscillator's subsection above).
- **The divider-chain deck on the extracted blocks** (`signoff sim signoff/powlo.toml chain
  --corner tt --out build/signoff/chain_tt`, 21:52): miscounts 0, 66123 points at 851 a second.
- **The model at slow_cold.** On the oscillator's branch (the dividers' schematics) the model
  bench's noise deck at slow_cold did not end in 32 minutes (above): its operating point failed
  every gmin and source stepping, and ngspice fell back to a transient operating point. On the
  joined tree the same deck's operating point converged by true gmin stepping (a scratch op run,
  21:40), and the model bench at slow_cold ran in 25.9 minutes in the CI run of 0f92676 with
  every row met there. Why the branch's deck stalled was not run down further.
- **A pending row under which nothing fails fails the configuration** (seen on a scratch clone
  with a made-up row for cmldiv_a's met sensitivity row, 21:53: "nothing fails under the pending
  row ...: remove the row", SIGNOFF FAIL): the list is kept to what the CI run fails.
- **The first whole run of the joined tree** (CI run of 29d1a66: `.ci/run` on a clean clone with
  an empty HOME, 22:20 to 22:59, 39 min 2 s, SIGNOFF FAIL): every row measured but one; the
  detector-and-pump bench ended with an error at all three corners, so reference_spur had no
  value (its 30 mismatch samples a corner, which judge static_phase_error, all ran: 20.3 / 28.3
  / 18.9 ps worst). Two causes, both the repaired oscillator's: (1) its AC fit of the filter
  with the varactors' load, one zero and two poles up to 300 MHz, was 6.4 % off at tt and slow
  (its own bound 5 %): the varactors' gates now reach their filtered bias through 5 kOhm, which
  adds a pole-zero doublet near 100 MHz (zero 108.6 / pole 126.5 MHz at tt). Fix: the fit takes
  two zeros and three poles and reports the filter's zero and two poles apart from the doublet
  (0.15 % and 0.29 % on that run's AC data; the filter's zero 0.576 MHz, poles 12.04 and
  55.6 MHz at tt). (2) At fast, 4.8 GHz lay below the bench's unloaded oscillator at vtune 0.9 V
  in every band (code 31: 4.817 GHz), and the band search stopped: the band nearest 4.8 GHz is
  now taken at the range's end. The other benches' figures of that run are those of the run of
  0f92676 after the fix (the fix touched only benches/pfdcp.py; figures compared below).

### Schematic against extracted, side by side (issue 3/4)

Each drawn block alone at tt, its schematic with no wire loads against its Magic extraction
(capacitance only), from the blocks' own subsections above (scratch decks of 21 Dec 2026 on
signoff's tt header with the block's sensitivity fixtures; sensitivity from the block's own
configuration, `signoff run signoff/CELL.toml`, and from its deck with the schematic in place of
the extraction):

| block | figure | schematic | extracted | moved | run |
|---|---|---|---|---|---|
| cmldiv_a | supply current, 4.8 GHz | 1.40 mA | 1.60 mA | +14 % | scratch 19:48 |
| cmldiv_a | input load, inp / inn | 20.2 / 20.5 fF | 32.5 / 32.5 fF | +60 % | scratch 19:48 |
| cmldiv_a | sensitivity, worst (tt; slow) | 50 mV; 72.5 mV | 57.5 mV; 132.5 mV | +15 %; +83 % | scratch 19:49 to 19:51; signoff run 19:46 |
| cmldiv_a | delay, input to output crossing | 35 ps | 60 ps | +71 % | scratch 19:48 |
| cmldiv_b | supply current, 2.4 GHz | 0.628 mA | 0.748 mA | +19 % | scratch 20:03 |
| cmldiv_b | input load, a side | 10.5 to 10.6 fF | 17.2 to 17.3 fF | +63 % | scratch 20:03 |
| cmldiv_b | sensitivity, worst (tt) | 95 mV | 50 mV | -47 % | signoff sim --schematic 20:04; signoff run 20:05 |
| cmldiv_b | delay | 36.7 ps | 67.5 ps | +84 % | scratch 20:03 |
| cml2cmos | supply current, converting 1.2 GHz | 56.4 uA | 84.5 uA | +50 % | scratch 19:33 |
| cml2cmos | input load, large signal, inp / inn | 3.20 / 3.17 fF | 9.20 / 9.15 fF | x 2.9 | scratch 19:28 to 19:33 |
| cml2cmos | sensitivity, worst (tt) | 50 mV | 110 mV | x 2.2 | scratch 19:28 to 19:33; signoff run 19:38 |
| cml2cmos | delay, rise / fall | 94.1 / 102.3 ps | 149.5 / 159.5 ps | +59 % / +56 % | scratch 19:28 to 19:33 |

Causes of what moved more than 10 %, as far as they were checked:
- Delay and input load of all three: the drawn wiring's capacitance on the load and gate nodes,
  which the schematics without wire loads do not carry (pex wiring 142.1, 108.5 and 31.3 fF), and
  on cmldiv_a's input the coupling capacitors' top-plate exits (9.65 fF across each); the CML
  latches' delay is their load resistance times that capacitance, so it grows about as the node
  capacitance does (cmldiv_b's load nodes carry 10 to 11.5 fF of wiring each).
- Supply current of the two CML dividers: a likely cause, not checked: with more capacitance the
  latch pairs spend longer between their states with both sides conducting, so the tail-less
  stages draw more and swing less (cmldiv_a's output swing fell from 1.46 to 1.24 V).
- cml2cmos's current and sensitivity compare the schematic before the redraw's circuit change
  with the redrawn block: the first inverters were doubled (0.84 / 1.68 um) and a dummy buffer
  drawn on bd, which is most of the +28 uA; its sensitivity at tt rose with the wiring on node b
  (the design notes of its redraw), and its slow-corner miss of the first drawing (327.5 mV) is
  met on the redrawn block (140 mV).
- cmldiv_b's sensitivity fell on the extracted block: its latches free-run at 2.00 GHz extracted
  against 4.95 GHz on the schematic, nearer its 1.9 to 3.1 GHz input range, and a latch that runs
  on its own near its input frequency locks to a smaller input (measured figures; the mechanism
  is the usual one for such dividers, not simulated apart).

The loop on the extracted blocks, at its three corners, in three runs that tell the drawing and
the oscillator's repairs apart: (A) the CI run of 9ad258b (schematics with estimated wire loads,
the oscillator before the third review); (B) the loop bench on the extracted blocks with that
oscillator (`signoff sim signoff/powlo.toml loop --corner X` of the loop's branch: tt 19:24, slow
20:29, fast 20:59; the subsection "The loop on the extracted blocks" above); (C) the CI run of
29d1a66 (the extracted redrawn blocks, the repaired oscillator, the phase check, started 22:20).

| figure (loop bench) | tt A / B / C | slow A / B / C | fast A / B / C |
|---|---|---|---|
| band (model's search; direct search) | 14;14 / 14;14 / 15;15 | 7;6 / 6;6 / 8;7 | 23;23 / 22;22 / 23;23 |
| lock time after release (us) | 0.71 / 0.855 / 0.895 | 1.28 / 1.275 / not settled within 2 mV before the last window | 0.74 / 0.668 / 0.735 |
| power, analog deck (mW) | 27.41 / 27.80 / 25.80 | 24.98 / 25.17 / 20.89 | 31.26 / 31.76 / 31.88 |
| step_error_pct (row 20) | 11.00 / 10.95 / 17.58 | 8.36 / 8.01 / 15.89 | 11.41 / 12.06 / 14.65 |
| locked phase error, two windows (ps) | -16.93, -16.69 / -25.12, -24.62 / -18.95, -18.72 | -44.46, -42.81 / -37.74, -30.11 / -33.32, -38.30 | -6.31, -6.40 / +1.16, +1.08 / +1.58, +1.41 |
| locked_pe_ps (row 50) | not printed / 24.48 / 18.58 | not printed / 29.82 / 38.33 | not printed / 1.21 / 1.54 |

What moved more than 10 %, and its cause as far as it was checked:
- step_error_pct rose from 8 to 12 % to 15 to 18 % between B and C, not between A and B: the
  drawing left it where it was, the oscillator's repairs moved it. A likely cause, not checked:
  the varactor gates' bias is now filtered at 0.8 MHz (100 kOhm onto 2 pF, T2), and a step of
  vtune moves charge through the gates' 5 kOhm resistors onto that node, so the frequency follows
  vtune with a slow part inside the loop's bandwidth that the model's static f(vtune) does not
  have. The row (20 %) holds at all three corners.
- Power fell 6 % at tt and 17 % at slow: the oscillator's and buffer's current now comes from
  core P (ib_vco 88.6 / 76.4 / 103.8 uA at tt / slow / fast, against about 100 uA before).
- The locked phase error: the drawing moved it at tt (-16.8 to -24.9 ps), the repaired
  oscillator's lock point moved it back (-18.8 ps); at slow the windows are 5 ps apart and vtune
  had not settled within 2 mV before the last window in C: the locked loop's offset still follows
  its acquisition (review L1, pending). Mismatch is not simulated in the locked loop.
- Lock time at tt +26 % (A to C): the extraction's share (0.71 to 0.855 us in B); not analysed
  further.

### The oscillator bench as a plain deck

The oscillator bench was a Python script (benches/vco.py) that wrote five decks, with the
oscillator written out in each: two band decks side by side (codes 0 to 15 and 16 to 31), the
deck of 0.9 V in the lock bands and the fine grid, the capacitance deck and the pushing deck; the
fine grid and the pushing ran again when the band nearest 4.8 GHz at 0.9 V was not the one first
guessed from the 0.5 / 1.3 V midpoints. It is now one plain ngspice deck that signoff runs, with a post script
for what the control language lacks:

- benches/vco.sp (bench `vco`: `deck`, `post`, the same `cell` list and `minutes`): the
  oscillator fixture (benches/fixtures/oscillator.sp) with cmldiv_a added on the tank, the same
  supplies, kick, options, stop times, steps, windows and settled checks as before. The runs are
  a job list in `.control` (band code, vtune, short run or not) and one loop over it; the jobs of
  the second and third steps are added to the list when known: 0.9 V in every band holding a lock
  point, then 0.7 and 1.1 V in the band nearest 4.8 GHz at 0.9 V. That band is now chosen at
  0.9 V directly: the script's second pass always ended there too (its guess from the midpoints
  was rerun when wrong, as at slow in the CI run of 0f92676: band 8, not 7), so only the wasted
  runs are gone. vtune's capacitance (AC at 1 MHz, code 16) and the pushing run follow. Every
  figure but the post script's six is computed in the deck (vectors, loops, `if`), and bands.csv and
  kvco_fine.csv are written there (tools/plots.py reads bands.csv as before).
- Device voltage: at vtune 0, 0.5, 1.3 V and vdd in every band the deck writes the run's settled
  window (`cutout` from the first counted zero crossing to the last: the run's own time points)
  with every node voltage, as a binary raw file a run (`save nointernals`: the kit devices'
  internal body nodes, 300 of 420 vectors, are left out). benches/vco_post.py reads the device
  list from the deck as signoff ran it (run.sp, its instances, through the fixture: xosc.xvco...)
  and the cells signoff supplied (cells.spice: cmldiv_a's extraction), checks that every device
  terminal is among the written nodes, takes each node pair's extremes, prints max_device_v,
  max_device_band, max_device_vtune and max_varactor_3v3_v, writes device_v.csv and removes the
  windows (about 70 MB a corner).
- Supply pushing: the deck writes push.txt; the post script's fit is the script's, unchanged.
- points_per_s: the deck's time points over the process's elapsed time ('rusage all'); it was the
  points over the sum of the two processes' wall seconds. Not comparable across the change.

Equivalence: `signoff sim signoff/powlo.toml vco --corner X --out build/signoff/vco_X` with the
deck (22 Dec 2026: fast and fast_hot 01:17:41 to 01:23:20, slow_cold 01:22:44 to 01:27:10, tt
01:23:56 to 01:27:44, slow 01:27:48 to 01:31:19; two of these runs at once beside other runs on
the machine, load 5 to 7 on 8 cores), against the CI run of 0f92676 (benches/vco.py, the same
circuits: the extracted cmldiv_a; 21 Dec 2026, 23:26 to 23:34):

| figure (old / new) | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|
| fmin_ghz | 4.3864 / 4.3864 | 4.1702 / 4.1702 | 4.5971 / 4.5971 | 4.5621 / 4.5621 | 4.1926 / 4.1926 |
| fmax_ghz | 5.2868 / 5.2868 | 5.0922 / 5.0922 | 5.4587 / 5.4587 | 5.3924 / 5.3924 | 5.1530 / 5.153 |
| overlap_pct | 69.5 / 69.47 | 67.0 / 66.968 | 70.6 / 70.614 | 67.4 / 67.429 | 67.1 / 67.141 |
| max_device_v | 1.851 / 1.851 | 1.755 / 1.755 | 1.931 / 1.931 | 1.924 / 1.924 | 1.771 / 1.771 |
| min_swing_mv | 746 / 745.69 | 532 / 531.59 | 979 / 979.49 | 915 / 914.79 | 593 / 593.47 |
| pushing_mhz_v | 15.7 / 15.7 | 25.1 / 25.1 | 8.7 / 8.7 | 7.2 / 7.2 | 32.8 / 32.8 |
| max_device_band | 31 / 31 | 11 / 11 | 31 / 31 | 31 / 31 | 31 / 31 |
| max_device_vtune | 1.30 / 1.3 | 1.30 / 1.3 | 1.30 / 1.3 | 1.30 / 1.3 | 1.30 / 1.3 |
| max_varactor_3v3_v | 1.526 / 1.526 | 1.402 / 1.402 | 1.655 / 1.655 | 1.640 / 1.64 | 1.405 / 1.405 |
| pushing_band | 15 / 15 | 8 / 8 | 23 / 23 | 21 / 21 | 9 / 9 |
| kvco_min_mhz_v | 98.3 / 98.354 | 98.2 / 98.154 | 98.7 / 98.714 | 94.8 / 94.751 | 102.9 / 102.89 |
| kvco_max_mhz_v | 136.0 / 136 | 139.8 / 139.79 | 130.4 / 130.4 | 117.5 / 117.47 | 144.0 / 144.04 |
| swing_min_mv | 746 / 745.69 | 532 / 531.59 | 979 / 979.49 | 915 / 914.79 | 593 / 593.47 |
| band_width_min_mhz | 72.9 / 72.929 | 63.2 / 63.238 | 82.2 / 82.164 | 75.6 / 75.56 | 65.2 / 65.197 |
| band_width_lock_min_mhz | 85.0 / 84.969 | 85.9 / 85.894 | 83.2 / 83.189 | 78.3 / 78.341 | 88.4 / 88.444 |
| step_ratio_max | 0.313 / 0.31327 | 0.338 / 0.33829 | 0.302 / 0.30188 | 0.333 / 0.33281 | 0.337 / 0.33687 |
| margin_low_pct | 6.27 / 6.2725 | 10.89 / 10.893 | 1.77 / 1.7721 | 2.52 / 2.5181 | 10.42 / 10.415 |
| margin_high_pct | 7.46 / 7.455 | 3.50 / 3.5008 | 10.95 / 10.949 | 9.60 / 9.601 | 4.74 / 4.7359 |
| ivdd_ma | 10.46 / 10.463 | 8.88 / 8.8809 | 12.40 / 12.404 | 11.92 / 11.921 | 9.15 / 9.1512 |
| vtune_cap_ff | 411 / 410.51 | 420 / 419.52 | 405 / 404.76 | 438 / 438.06 | 384 / 384.05 |
| points_per_s | 523 / 1353 | 672 / 1453 | 536 / 933 | 686 / 1194 | 719 / 1144 |

Every figure is the script's within its printed rounding (the largest difference, 0.12 %, is
vtune_cap_ff 411 against 410.51 and margin_low_pct 1.77 against 1.7721 at fast: the script printed
three and two digits); the pushing figure, a fit with about +-0.8 MHz/V of uncertainty at fast, is
the same to its printed digit at every corner, and so are the fit's own numbers in the log (tt:
720 periods, 157.3 kHz peak, residual 100.4 kHz rms, drift 117.2 kHz, as in the CI run). The
deck's time points equal the script's at tt, fast, fast_hot and slow_cold (306063, 313173,
308773, 301488); at slow 303752 against 346544, the script's second fine grid and pushing run.
bands.csv and kvco_fine.csv agree within 4e-6 (the script's five decimals); device_v.csv has the
same 126 rows within 0.1 mV, and the band and vtune beside a device's largest value differ only
where that value is the same to 0.1 mV at several points (the tail and mirror diode, and devices
across the rails at exactly vdd), at fast and fast_hot.

Minutes a corner: the script, in the CI run (two processes side by side, nice 19, the whole run's
load): 5.2 / 4.9 / 5.1 / 4.0 / 3.9 minutes wall at tt / slow / fast / fast_hot / slow_cold (its own
count: 309, 291, 306, 241, 235 s; 586, 516, 584, 450, 419 process-seconds; the run folders' file
times agree). The deck, one process: 3.8 / 3.5 / 5.6 / 4.3 / 4.4 minutes wall (ngspice's elapsed
226, 209, 336, 259, 263 s), well inside the bench's 110 minutes and under the script's
process-seconds at every corner; in a whole CI run it is one process a corner where the script
took two, at the ordinary priority where the script's ngspice ran at nice 19 (as for the chain
decks).

The deck as committed last (f22229a: a shorter title and header comments) ran again at tt
(`--out build/signoff/vco_tt_final`, 01:59:10 to 02:02:56, 3.8 minutes): every figure and file as
in the tt run above.

benches/vco.py is removed; nothing imported it (benches/pfdcp.py writes its own short oscillator
decks).

Failures met (cause, fix):
- A scratch copy of the deck outside signoff gave every frequency 0.1 to 0.25 % low (band 0 at
  0.5 V: 5.15588 against 5.16803 GHz), and so did the CI run's own deck run again by hand. Cause:
  signoff runs ngspice with the kit's `set ngbehavior=hsa` (a .spiceinit of its own); without it
  the kit's models read differently. Fix: scratch runs with SPICE_USERINIT_DIR naming a folder
  whose .spiceinit holds that line; the CI run's deck then gave its numbers to the last digit.
- `if a > b` and `let x = a*(a <= b)` in `.control` wrote files and gave wrong values: `<` and `>`
  are redirections there. Fix: lt, gt, le, ge, and, or.
- Each `meas` prints `name = value`, which signoff reads as a figure of the bench (ta, tb, ...
  appeared beside the figures, as ranges over the runs). Fix: every meas line ends `>> meas.log`.
- `set nointernals` leaves the kit devices' internal nodes in the saved vectors (2.8 MB a band
  window); `save nointernals` drops them (0.75 MB).

**The oscillator fixture written once.** Three more benches wrote the oscillator out again; each
now instantiates benches/fixtures/oscillator.sp (ports and contents unchanged) and adds what it
needs around its ports:
- benches/fit.py, `osc_fixture` (the model's tuning curves, `osc_curves`, and the divider-chain
  deck, `chain_delay`): the fixture with both supplies on one source and cmldiv_a on the tank,
  its tank kick and the divider's 20 aC kick as before.
- benches/noise.py, `fixture` (the band probes, the pushing check and the two ISF decks): the
  fixture and cmldiv_a inside the local subcircuit `oscfix` that lets one circuit hold two copies;
  the 0-V source between vdd and the coil's centre tap now feeds the fixture's oscillator supply
  (vco, coil and buffer), so the tail current is read as the coil's own current (its two
  inductors), the same quantity.
- benches/looptran.py, `osc_deck` (the loop bench's band search at vtune = vmid): the fixture
  with its vtune port on the bias cell's own vmid (`xosc.vmid`, the node inside the fixture).
Where these differed from the fixture: the buffer's coupling capacitor was 10 pF (all three), the
fixture's is 10 nF (the oscillator bench's, which the rows judge); fit.py's stand-in diodes for
the pump's and comparators' bias inputs were W 10 / L 1 and W 2 / L 2, the fixture's are both
W 2 / L 1; looptran.py had 10 kOhm and 50 kOhm resistors there and its own power-down source at 0.
Left as they were, since they are not this oscillator: fit.py's `_bias_receivers` (the bias cell
with its real receivers, the pump, filter, hold switch and comparators, and power-down switched:
the fixture's bias cell has power-down tied low and stand-in diodes), fit.py's `filter_ac` (the
oscillator not running, its vtune input as the filter's load, with the same bias cell feeding the
pump and the hold switch's vmid, both inside the fixture), and noise.py's `osc_noise_deck` (the
oscillator without its coil, the tank held by sources: the fixture holds the coil). The detector
and pump bench's short oscillator decks are that bench's (converted elsewhere).

Each affected sub-deck before (the tree of 829c5a6) and after, at tt on the CI run of 0f92676's
header and cells (model bench folder), run by hand through the benches' own functions
(scratch driver under build/, SPICE_USERINIT_DIR as above; 22 Dec 2026, 01:27 to 01:38):

| sub-deck | figure | before | after |
|---|---|---|---|
| fit.osc_curves, bands 14 / 15 / 16 | f at vtune 0.85 V (GHz) | 4.822066 / 4.796585 / 4.768054 | 4.822725 / 4.797237 / 4.768622 |
| | f at vtune 0.95 V (GHz) | 4.833642 / 4.808116 / 4.779448 | 4.834324 / 4.808733 / 4.779981 |
| | smallest swing (V); time points | 0.8806; 9714 | 0.8781; 9714 |
| fit.chain_delay, band 15, 0.9 V | div.delay_s (ps) | 685.83 | 685.86 |
| | first valid fb edge (ns); chain's f (GHz) | 11.3097; 4.801652 | 11.3085; 4.802318 |
| noise probe, band 15 | f0 (GHz); V_d (V); I_tail (mA) | 4.802295; 0.910787; 3.580160 | 4.802951; 0.908330; 3.580170 |
| noise pushing check, +-2 uA on ib_vco | df/di (MHz/uA) | -0.957 | -0.934 |
| noise ISF, small kick, band 15 | f0 at 200 steps (GHz); V_d (V) | 4.807352; 0.910227 | 4.808017; 0.907766 |
| | phase steps: rms; largest; smallest (mrad) | 5.236; 8.070; -8.216 | 5.246; 8.076; -8.218 |
| looptran band search, tt | band; f at vmid (GHz); tank peak (V) | 15; 4.799600; 0.9105 | 15; 4.800134; 0.9079 |

Not the same to the digit: every oscillator frequency is 0.011 to 0.014 % higher and the swing
0.27 to 0.29 % lower, the pushing check's df/di 2.4 % smaller. Cause, checked: the coupling
capacitor alone. The old tuning-curve deck with only its capacitor set to 10 nF gives the new
frequencies to the last digit, with only its diodes set to the fixture's it gives the old ones;
the old pushing decks with only the capacitor changed give the new ones to the last digit.
The tail current reads the same through the coil (3.58016 against 3.58017 mA). The ISF's phase
steps move by at most 0.13 mrad (the kicks land 0.005 rad later in the cycle with the shorter
period); the old ISF deck with only its capacitor at 10 nF and its kicks placed from the new
probe's f0 gives the new phase steps within 6e-8 rad (scratch run, 01:58 to 02:03). The loop bench's band search keeps band 15, which straddles 4.8 GHz at tt (4.7996 GHz
before, 4.8001 after), so its search path changed (15 now kept by the binary search, with 14 and
16 as neighbours) and its result did not.

The model bench at tt on the new tree (`signoff sim signoff/powlo.toml model --corner tt --out
build/signoff/model_tt`, 22 Dec 2026, 01:37:26 to 01:43:09, 5.7 minutes wall; and again after the
noise-current deck below, `--out build/signoff/model_tt2`, 01:49:37 to 01:55:57, 6.3 minutes: every
figure the same but the minutes and vco_in_white_pa_rthz 13.7202 against 13.7203), against the CI
run of 0f92676 at tt:

| figure (row) | CI run of 0f92676 | new tree |
|---|---|---|
| jitter_ps (jitter, jitter_stretch) | 0.7168 | 0.7144 |
| bandwidth_mhz, 45 lock points (bandwidth) | 2.1098 to 2.9097 | 2.1101 to 2.9145 |
| phase_margin_deg (phase_margin) | 56.416 | 56.399 |
| lock_us (lock_time) | 20.8831 | 20.8831 |
| relock_us (relock_time) | 1.2054 | 1.2053 |
| relock_band_changes (relock_keeps_band) | 0 | 0 |
| pn_1mhz_dbc_hz (phase_noise_1mhz) | -104.93 | -105.06 |
| area_mm2 (area) | 0.217 | 0.217 |
| vco_f0_ghz; vco_swing_mv (noise band 15) | 4.80735; 910.227 | 4.80802; 907.766 |
| isf_gamma_rms; isf_gamma_dc | 0.696452; -0.0676592 | 0.695941; -0.0701314 |
| vco_tail_gamma_dc | -3.51554 | -3.40023 |
| vco_pn_1mhz_dbc_hz (its slow part) | -100.041 (-100.18) | -100.296 (-100.444) |
| jitter_vco_ps | 0.2686 | 0.2612 |
| vco_push_mhz_ua (the pushing check) | -0.956696 | -0.933528 |
| bw_max_kvco_mhz_v (band 10, 0.7 V) | 136.94 | 137.19 |

Every model row holds as before, within 0.4 % (the jitter) and 0.13 dB (the phase noise at 1 MHz);
the fitted pump, filter, detector, bias start, area and band choices are the same to the digit. What
moved is the oscillator's own noise: the ISF's mean (isf_gamma_dc, a small difference of large
parts over the cycle) moved 3.7 % and the tail's slow noise with it, so the oscillator's phase
noise at 1 MHz fell 0.26 dB and its jitter share 2.8 %: the coupling capacitor's change in the
waveform (swing -0.27 %), as above. The noise-current deck (the fixture without its coil, which
keeps its own copy) was then given the fixture's 10 nF as well: its numbers are the same within
0.03 % with either capacitor (the run's noise_osc deck both ways, 01:51: the tail transfer ht at
all 16 bias points to six digits, the noise spectra within 0.03 %), so the model figures stayed.

`duplicates --repo benches` after the change: 3 pairs, none of them the oscillator
(modelbench.py 120-126 ~ 136-142, noise.py 265-270 ~ 881-886 and pfdcp.py 212-218 ~ 452-458, all
alike by shape only); before it, 6 (among them fit.py 79-89 ~ vco.py 298-307, the oscillator
written twice, and vco.py against itself). The tool reads no .sp deck. The oscillator is still
written out in fit.py `_bias_receivers` and `filter_ac`, noise.py `osc_noise_deck` (reasons above)
and in the detector and pump bench's decks.

### The detector-and-pump bench as a plain deck

The pfdcp bench was a Python script that wrote seven decks (the zero-charge search, the pump's
charge on its filter, the recovery after a stretch, three oscillator decks, the balanced state,
and a DC and AC deck), ran the recovery in a second process beside the others, and wrote the
oscillator with its coil out again in four of them. It is now one plain ngspice deck that signoff
runs, with one post script:

- benches/fixtures/detector_pump.sp: the bench's circuit, each part once: the bias cell, pfd and
  cp (code 12) on their measured supply, the hold switch, the ammeter Vm on the pump's output,
  the held source, lpf, the oscillator (vco on top/coil.sp), ref and fb, the recovery's sink, the
  filter's AC drive and R1's DC current. How the parts are joined for each measurement is set by
  parameters (on_held, on_filt, on_hold, on_osc, on_short, on_hin, on_acb, on_r1i, on_rec: a
  joint is 1 mOhm when on, 1 TOhm when off), changed with alterparam and reset.
- benches/pfdcp.sp (bench `pfdcp`, `deck =`, its `cell` list and 110 minutes kept): the same
  measurements in `.control`, with the same stop times, steps, tolerances and search steps: the
  secant search on the net charge (alterparam of fb's delay), the filter's line through three
  charges, the recovery's readings and their reference (the interpolation between the three
  held points), the band search (interpolated code, the codes around it, the nearest),
  the oscillator's slopes, the balanced state's fref line (a line removed, a DFT as means over
  the 6 cycles: `mean()` on the linearized vectors), the spur, the DC currents and R1 at three
  temperatures (the corner's own read from a B source's `temper`). A mismatch sample's header
  sets MC_MM_SWITCH = 1; the deck reads it from a source's DC value (`@vmc[dc]`) and stops after
  the search, as before.
- benches/pfdcp_post.py: the filter's AC fit (two zeros, three poles: a least-squares solve and
  the roots, which the control language lacks) and points_per_s (the search's time points over
  the elapsed time at its end, from `rusage all`); it fails the run on a "pfdcp error" line or a
  missing figure.
- benches/fit.py's `detector`: runs benches/pfdcp.sp as it stands through a wrapper (this
  corner's header and cells, `.include` of the deck, `.param fit_vc = vmid` after it): the deck
  then searches at vmid alone, measures ref's edge to up's, and fits the filter's zero from vmid,
  printing fit_* figures. The search's arithmetic is in the deck alone; nothing imports
  benches/pfdcp.py, which is removed.

Why one circuit with joints, not one circuit a measurement: a deck is one netlist. A second
netlist loaded from `.control` (`source`) carries neither the corner's models nor its parameters
(scratch deck, 22 Dec 01:05: "can't find model", "Undefined parameter"), and `.if` on a parameter
breaks the kit's files (the chain bench's notes). Every measurement's circuit side by side in one
netlist would simulate all of them in each transient, about four times the devices of the
recovery's (the longest run, 373 s in the CI run of 0f92676).

Changes to the work, each needed and checked:
- The recovery's ref and fb are pulse sources (fb: 150 pulses 1 ns after ref, then, in series, the
  return to the filter's zero) where the script wrote PWL sources with their edge times printed
  to 7 digits, which is 1 ps from 1 to 3 us: the script's fb edges after the stretch sat on
  average 0.11 ps (tt) and 0.15 ps (slow) off their offset, in a pattern that repeats every three
  cycles (T = 6666.667 ps); the pulses are exact.
- The oscillator's bank has code 0 in the filter's charge, the recovery and the balanced state
  (the script: code 16 in the first two, the band nearest 4.8 GHz, 31 at fast, in the last). With
  a code on, no operating point with the .ic was found at fast in this circuit (with fb made of
  two pulse sources; an earlier version with a B source found the filter's) by any of
  ngspice's homotopies (dynamic and true gmin stepping, source stepping; also gminsteps 20, 50,
  100, srcsteps 20 to 100, itl1 500, rshunt 1e10 to 1e15), and ngspice fell back to a transient
  without the .ic: vctrl started at 0.54 V in the filter's runs (offset_filter 15.8 ps against
  2.08) and at 0.02 to 0.3 V in the balanced ones (A1 on vtune 64 mV). The script's own balanced
  deck found its operating point at fast only by source stepping, and any one of the joints at
  1 mOhm or 1 TOhm added to that deck alone (the pump's inputs, the oscillator's ib_vco, the hold
  switch, the tank's ties) made source stepping fail there too (scratch decks, 22 Dec 02:00 to
  02:10); with code 0 every one of these operating points is found at once. The bank sits on the
  tank, which is tied to vdd in the first two and held there by the coil at fref in the last:
  at fast, A1 on vtune with code 0 against code 31 (scratch runs of the balanced part, 22 Dec
  02:21, and 01:50 on the earlier version): 381.88 / 180.86 / 1327.46 uV against 381.96 /
  180.63 / 1327.24 uV at 0.5 / 0.9 / 1.3 V, and the filter's charges with code 0 equal those of
  the earlier run with code 16 that converged (-1.93973e-14 and 1.7115e-14 C). Each of these
  runs now checks that it starts at vctrl = vc and fails the bench otherwise.
- The search measures the pump's current through Vm (the script: through the held source, the
  same current; the filter, open, hangs beside the held source here). The hold switch is on vctrl
  in the search and the balanced state, off (open) in the filter's and the recovery's runs, as
  before. The filter's charge and the recovery keep the tank tied to vdd (now through 1 mOhm, the
  coil beside it).
- The model's detector fit: the filter's charge starts at round(vmid, 4) (0.9006 V at tt) where
  the script started it at vmid (0.900585 V).

Failures met:
- `Iac 0 lin dc 0 ac 1` with a parameter named dc: "unknown parameter". Cause: a parameter's name
  is replaced in a source's value fields. Fix: the joints' parameters are named on_*.
- `let x = a > b` wrote a file named b. Cause: `>` and `<` redirect in a command. Fix: gt, lt,
  ge, le and `and` in `let` (`>` stays in `if`).
- `$&v[1]`, `$&expr`: "no such variable". Cause: `$&` takes a vector's name only. Fix: `let`
  first.
- `repeat $&n` inside a block ran once ("Undefined number"). Cause: the count is read when the
  block is read. Fix: `while`.
- Options lost: `reset` restores the deck's .options and the sources' values (an `option
  method=gear` before reset gave trap's result on an LC deck). Fix: options and alters after each
  reset.
- `vector(1)` is a scalar and cannot be indexed (the fit's single vctrl). Fix: vectors of 3.
- A measure named vcs shadowed the search's vctrl list, and vectors made while a transient's plot
  was current vanished with it. Fix: another name; bookkeeping after `destroy all`.
- `rusage elapsed` prints nothing. Fix: `rusage all`.
- The filter's charge window first ended one cycle early (the slope came out half). Fix: 20.5 ns,
  as the script.
- A B source that switched fb from the stretch to the return stopped the balanced run at fast and
  0.9 V ("timestep too small" on its branch at 64.3 ns). Fix: two pulse sources in series, the
  first limited to 150 pulses.
- Scratch runs outside signoff gave another oscillator (5.478 against 5.494 GHz at code 0, tt).
  Cause: signoff's start-up file (`set ngbehavior=hsa`, numdgt 10) was missing. Fix: scratch runs
  with SPICE_USERINIT_DIR set to a signoff run's spice folder.

Numerical resolution of the zero-charge search. A cycle's net charge is a few fC out of about
190 fC that each pulse moves; at the search's trap and reltol 1e-4 it is repeatable to about
0.1 fC, 0.1 to 0.25 ps of offset, and any change to the netlist that moves the time steps moves
it by that much. On the script's own deck (scratch runs, 22 Dec 01:58 to 02:02, its logs
reproduced to the digit): four 1 mOhm resistors between pfd and cp moved tt's offset at 1.3 V
from -7.218 to -7.301 ps (1.1 %) and tt sample 18's worst from 12.170 to 12.119 ps; the run
order of the three vctrl and an unconnected B source moved nothing. Between two versions of this
deck that differ only in how fb is made (a B source, then two pulse sources), sample 1 went from
8.753 to 8.629 ps and sample 18 from 11.944 to 12.126 ps. So single samples and offsets read
within about 0.25 ps of the script's, and those under about 20 ps can differ by more than 1 %;
none was tuned.

Equivalence. Before: the CI run of 0f92676 (21 Dec 2026, the pfdcp bench from 23:31 to 23:39 at
tt, slow and fast; benches/pfdcp.py, the same circuits). After: `signoff sim signoff/powlo.toml
pfdcp --corner X --samples 0 -j 1 --out build/signoff/X5` on commit 50e04a4, 22 Dec 2026: tt 02:35
to 02:43 and fast 02:35 to 02:44 side by side, slow 02:44 to 02:51; the 30 samples at tt from
`signoff sim signoff/powlo.toml pfdcp --corner tt -j 1 --out build/signoff/t3` (02:06 to 02:23,
commit d32d87c: the same fixture and search as 50e04a4, whose later changes touch only the
filter's, the recovery's and the balanced runs; its nominal search gave the tt run's 7.6311 ps).
Each machine shared with the other helpers' runs (load 4 to 9 on 8 cores). Figures more than 1 % off
are marked:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| static_phase_error_ps | 7.64949 | 7.6311 | 13.5436 | 13.5514 | 8.93599 | 8.93208 |
| reset_ps | 297.401 | 297.376 | 380.733 | 380.735 | 229.731 | 229.729 |
| icp_slope_ua | 690.859 | 685.258 | 570.541 | 570.624 | 802.588 | 796.866 |
| offset_filter_ps | -10.1072 | -10.0826 | -25.1882 | -25.216 | 2.08385 | 2.08753 |
| icp_share | 0.614631 | 0.619577 | 0.631461 | 0.631377 | 0.568893 | 0.572748 |
| band_code | 22 | 22 | 14 | 14 | 31 | 31 |
| kvco_mhz_v | 103 | 103.3 | 104.5 | 104.5 | 102.8 | 102.5 |
| kvco_0p5_mhz_v | 111.4 | 111.1 | 107.4 | 107.4 | 108.5 | 108.3 |
| kvco_1p3_mhz_v | 94.1 | 94.3 | 101.6 | 101.5 | 93 | 92.8 |
| spur_dbc | -67.1077 | -67.1111 | -66.6547 | -66.6627 | -67.714 | -67.731 |
| a1_vtune_uv | 1406.52 | 1402.99 | 1372.44 | 1372.52 | 1327.21 | 1327.46 |
| a1_vctrl_uv | 4535.94 | 4525.31 | 5389.27 | 5389.59 | 3684.01 | 3685.08 |
| pfdcp_power_mw | 2.00536 | 2.00536 | 1.64182 | 1.64181 | 2.45568 | 2.45568 |
| icp_ua | 649.438 | 649.438 | 544.033 | 544.033 | 772.911 | 772.911 |
| icp_r1_v_m40 | 7.56631 | 7.56631 | 7.57166 | 7.57166 | 7.54044 | 7.54044 |
| icp_r1_v_27 | 7.5842 | 7.5842 | 7.60483 | 7.60483 | 7.55989 | 7.55988 |
| icp_r1_v_125 | 7.57857 | 7.57856 | 7.60819 | 7.60819 | 7.55983 | 7.55983 |
| lpf_zero_mhz | 0.575938 | 0.575938 | 0.428637 | 0.428637 | 0.779468 | 0.779468 |
| lpf_pole2_mhz | 12.0424 | 12.0424 | 9.24158 | 9.24186 | 15.3214 | 15.3216 |
| lpf_pole3_mhz | 55.6375 | 55.6376 | 43.3029 | 43.304 | 71.1402 | 71.1406 |
| offset_after_0p5us_ps | -19.8786 | -19.7479 | -9.27522 | -9.41548 (-1.5 %) | -10.3011 | -10.4027 |
| offset_after_1us_ps | -21.5473 | -21.3426 | -7.43097 | -7.71218 (-3.8 %) | -14.0434 | -14.222 (-1.3 %) |
| offset_after_2us_ps | -25.2473 | -25.0502 | -5.8962 | -6.23239 (-5.7 %) | -23.2748 | -23.5597 (-1.2 %) |
| offset_ref_0p5us_ps | -10.7601 | -10.7464 | -25.3063 | -25.3363 | -0.0457446 | -0.0523863 (-14.5 %) |
| offset_ref_1us_ps | -10.8643 | -10.8511 | -25.2467 | -25.2764 | -0.53916 | -0.553041 (-2.6 %) |
| offset_ref_2us_ps | -11.1226 | -11.1113 | -24.6449 | -24.7183 | -1.96558 | -1.99769 (-1.6 %) |
| offset_recovery_ps | 14.1247 | 13.9389 (-1.3 %) | 18.7487 | 18.4859 (-1.4 %) | 21.3092 | 21.562 (+1.2 %) |
| points_per_s | 271.461 | 310.149 (+14.3 %) | 297.049 | 356.467 (+20.0 %) | 233.464 | 278.754 (+19.4 %) |

What is more than 1 % off, and why:
- points_per_s: a speed, set by the machine's load (the same deck gave 271.6 and 310.1 at tt in
  two runs of this session).
- The offset_after readings and offset_recovery_ps (0.1 to 0.35 ps): the script's PWL edges.
  Its own slow recovery deck, run again (scratch, 22 Dec 02:52 to 02:58: the CI run's readings to
  the digit) and with the same edges written to 13 digits, gives -9.414 / -7.734 / -6.261 ps at
  0.5 / 1 / 2 us with the script's own o_f and slope, against -9.275 / -7.431 / -5.896 rounded,
  and -9.415 / -7.712 / -6.232 from this deck: the rounding is the whole difference at slow (0.14
  to 0.37 ps), this deck and the exact edges agree within 0.03 ps. offset_ref at fast differs by
  0.007 to 0.03 ps on values near zero.
- Nothing else: every other figure is within 0.9 %, most within 0.3 %; band, Icp, Icp x R1, the
  supply and the filter's zero and poles to 5 digits.

The mismatch samples at tt (row static_phase_error, 30 samples; the row's figure is the worst):
20.2665 ps (sample 3) against 20.2737 (-0.04 %). Single samples: 27 of 30 within 1 %; sample 1
8.629 against 8.854 ps (-2.5 %), sample 8 17.456 against 17.267 (+1.1 %), sample 9 11.658
against 11.526 (+1.1 %): the search's resolution (above), 0.13 to 0.22 ps.

The model's detector figures (fit.py's `detector` alone at tt on the CI run's model header and
cells, vmid 0.900585 V, 22 Dec 02:44, commit 50e04a4; before: commit 829c5a6's fit.py and
pfdcp.py, which gave the CI run's model parameters to the digit): pfd.reset_s 297.344 ps
(297.359), pfd.offset_s -10.152 ps (-10.143), pfd.delay_s 229.622 ps (229.627), cp.share 0.6153
(0.6130): all within 0.4 %. The whole model bench was not run.

Speed, the nominal run a corner in one process (the script: about 6.7 minutes in two, 9 to 10
process-minutes): tt 8.0, fast 8.7, slow 7.2 minutes wall (ngspice's own elapsed time 478 s at
tt, of which the search 16 s and the recovery about 286 s), with another of this session's runs
beside it; a sample 14 to 21 s (median 16.6 s, 0.28 minutes; the script's search process 12 to 21
s, median 15.2 s). The deck runs at signoff's ordinary priority, where the script's ngspice ran
at nice 19.

`duplicates` on benches/ (22 Dec 02:39): no pair the change adds (it reads the 12 Python files,
not SPICE decks); the four pairs it lists are in vco.py, fit.py's oscillator part, modelbench.py
and noise.py, none of this change. In the deck itself the search's run (tran and three
measures) stands three times, as in the script's deck.


### The bandwidth at fast_hot (attempts 2 and 3)

The row (model.bandwidth_mhz, 2 to 4 MHz at every lock point at all five corners) was missed
at fast_hot only in the CI run of 0f92676 (21 Dec 2026, 23:01): 1.9914 MHz at band 24, vtune
0.5 V, 4.6978 GHz, Kvco 90.5 MHz/V, Icp 420.3 uA on the filter. Attempt 1 was the oscillator's
current held within +-15 % over the corners (above, "Over the whole operating range").

**Where the lock points lie.** The model's AC figures (model/ac.h: Icp and Kvco at each lock
point, the fitted filter, the detector's half-period delay) recomputed by a scratch script from
that run's model_params.txt give back its figures to the last digit (1.9914 / 2.6539 MHz at
fast_hot, 2.4257 / 3.6128 MHz and 52.84 deg at slow_cold) and list every lock point:
- fast_hot: the vtune 0.5 V points are the lowest (Kvco 90.5 to 99.3 MHz/V, bandwidth 1.99 to
  2.16 MHz), then the 1.3 V points (band 28, Kvco 87.5 MHz/V: 2.0623 MHz). The pump gives 7 %
  less current at vctrl 0.5 V than at 1.3 V (420.3 against 452.5 uA on the filter), so at a like
  Kvco the 0.5 V end is the lower one.
- slow_cold: the 0.5 V points are the highest (Kvco 139 to 158 MHz/V, 3.23 to 3.61 MHz, phase
  margin 54.8 to 52.8 deg, the worst of all corners).
- tt, slow and fast: lowest at vtune 1.3 V (2.1098, 2.1315, 2.0186 MHz: the fast corner had
  0.9 % to spare), highest at 0.5 to 0.7 V.
So the lever has to lift the slope at vtune 0.5 V at fast_hot without lifting it at slow_cold,
and the 1.3 V points come next, 3.6 % above fast_hot's floor and 0.9 % above fast's.

**The levers, on scratch decks** (the model's own oscillator fit deck, fit_osc_grid: vco on its
coil with bias, buf50 and cmldiv_a, one transient a point, each corner's header as signoff
writes it; the unchanged cell gives the CI run's frequencies to the hertz; Kvco on 0.1 V steps,
22 Dec 2026, 01:03 to 01:46):

| variant | fast_hot, band 24, 0.45 to 0.55 V | slow_cold, band 4, 0.45 to 0.55 V | 1.25 to 1.35 V (tt b21 / fast b30 / fast_hot b28 / slow_cold b14) |
|---|---|---|---|
| as in the CI run | 90.5 | 158.4 | 91.3 / 90.5 / 87.5 / 95.3 |
| group 1's gate 0.44 vdd (0.47) | 91.0 | 146.6 | - / - / 86.2 / 95.3 |
| group 1's gate 0.41 vdd | 90.9 | 133.5 | - / - / 85.1 / 95.5 |
| group 1 10 % wider (18.7 um) | 94.9 | 164.3 | 91.6 / 91.0 / 87.4 / 94.9 |
| group 1 20 % wider (20.4 um) | 99.3 | 170.9 | 91.3 / 90.1 / 87.8 / 95.1 |
| group 1 20.4 um at 0.44 vdd | 100.5 | 156.7 | 91.1 / 90.3 / 86.2 / 94.9 |
| the same, group 3 8 % wider (56 um) | 100.1 | 156.3 | 95.1 / 94.4 / 88.0 / 99.5 |
| group 1 17 um at 0.44 vdd, its coupling 345 fF (250), group 3 56 um, fixed MIM 345 fF | 96.5 | 152.3 | - / - / 88.1 / 100.8 |

The gate alone lower, as the note of attempt 1 proposed, does not lift fast_hot's 0.5 V slope
(the slope from 0.55 to 1.05 V falls instead), but it lowers slow_cold's: there group 1's step
lies below 0.5 V. Width alone lifts both corners alike. Together they lift fast_hot and hold
slow_cold. Group 3 lifts the 1.3 V end at tt, slow, fast and slow_cold by about 4 %, at fast_hot
by 0.6 %.

Levers of the loop's budget, weighed and not taken: the design pump code 13 (700 uA, against 12)
lifts every corner alike, x1.077: by the same equations on the CI run's parameters fast_hot
2.1241 MHz, but slow_cold 3.8482 MHz and 51.48 deg (an estimate; the pump's share and the
detector's fit not rerun at code 13), and the code is the logic's reset value and every bench's
design code. R1 up lifts every corner alike too and moves the filter's zero, the spur and the
step comparison at every corner. The varactors act where the miss is.

**Attempt 2** (commit 899621b): group 1 20 % wider (17 -> 20.4 um) with its gate at 0.44 vdd
(the ladder's two lowest resistors 23.0 and 84.2 um against 17.2 and 90, so tp stays at 0.56 vdd
and the ladder's current at 10 uA), group 3 8 % wider (52 -> 56 um), the fixed MIM 345 fF
(348), which takes back the 10 MHz the wider groups moved the bands down.
Oscillator bench (`signoff sim signoff/powlo.toml vco --corner X`, 22 Dec 2026, fast_hot 01:21,
slow_cold 01:23, tt 01:26, slow 01:28, fast 01:30): every row met.

| figure | tt | slow | fast | fast_hot | slow_cold | row |
|---|---|---|---|---|---|---|
| fmin_ghz | 4.3871 | 4.1709 | 4.5969 | 4.5601 | 4.1945 | <= 4.68 |
| fmax_ghz | 5.2868 | 5.0939 | 5.4569 | 5.3904 | 5.156 | >= 4.92 |
| overlap_pct | 69.7 | 67.4 | 70.8 | 68 | 67.5 | >= 25 |
| max_device_v (V) | 1.849 | 1.754 | 1.93 | 1.923 | 1.768 | <= 1.95 |
| min_swing_mv | 747 | 532 | 981 | 916 | 594 | >= 400 |
| pushing_mhz_v | 16.1 | 25.4 | 8.6 | 7.4 | 32.8 | <= 40 |
| kvco_min / max (MHz/V) | 100.3 / 135.5 | 100.2 / 142.0 | 100.0 / 129.1 | 93.8 / 122.2 | 108.3 / 140.6 | |
| vtune_cap_ff | 428 | 441 | 418 | 460 | 404 | |

Model bench (`signoff sim signoff/powlo.toml model --corner X`, 22 Dec 2026):

| figure | fast_hot (01:12) | tt (01:39) | slow_cold (01:33) |
|---|---|---|---|
| bandwidth_mhz, lowest / highest | 2.0700 / 2.6763 | 2.1949 / 2.9220 | 1.7486 / 2.5014 (a fit's artefact, below) |
| lowest at | band 28, 1.3 V, Kvco 88.0 MHz/V | band 21, 1.3 V, 95.7 | band 14, 1.3 V, 100.0, Icp 283.1 uA |
| phase_margin_deg | 55.588 | 55.871 | 57.954 |
| jitter_ps | 0.7346 | 0.7198 | 0.9251 |
| lock_us; relock_us | 20.2807; 0.9436 | 21.6335; 1.2055 | 19.8644; 1.4474 |
| pn_1mhz_dbc_hz | -102.44 | -104.74 | -101.32 |

fast_hot's old floor (band 24, 0.5 V) rose to 2.1842 MHz; the floor is now at 1.3 V. At slow_cold
the oscillator's fit was as the scratch decks had it (Kvco 157.7 MHz/V at band 4, 0.5 V), but the
pump's share on the filter came out 0.465 against 0.697 in the CI run (297.8 against 447.1 uA
of zero-charge slope, offset +7.44 against -16.31 ps), so every lock point's Icp fell by a third.
Cause: the model's detector-and-pump deck (fit_pfd_filter: pfd, cp and lpf with the vco cell as
vtune's load, its tank tied to vdd, vctrl, vtune and the filter's inner node set by .ic to
0.897 V) finds no operating point at slow_cold on this cell: gmin stepping fails (it fails on the
CI run's cell too, where source stepping then succeeds), source stepping fails, and ngspice's
fallback transient operating point does not hold the .ic: the deck started from vtune 0.659 V
(and the pump's trim node at 0.812 V against 0.882 V), so it measured the pump at the wrong
vctrl. The CI run's deck rerun by hand gives its charges back to the last digit
(-6.3272, 1.87784, 11.5555 fC a cycle); with this cell, -11.3196, -5.76024, 0.59316 fC. Any group
1 wider than about 17.1 um (17.5, 18 to 21 um, nf 2 to 8) fails alike; the gate lower, group 3
wider and the fixed MIM do not; at tt, slow, fast and fast_hot the deck starts at its .ic value
on both attempt 2's cell and the CI run's. It is a
numerical fault of the deck (vctrl has no DC path while the pump idles, and the matching loop's
integrator is open at DC), not of the circuit; but signoff runs that deck, so attempt 2 cannot
be kept. The model at slow was stopped at 01:47 when attempt 3 was chosen (no figure).

**Attempt 3** (commit 3f41c2e; comments only in 870a89e): group 1 back to 17 um, its coupling
capacitors 345 fF (13 x 13 um, 250 before: a = 0.83 against 0.78, so its share of the tank's
capacitance, Cc^2 / (Cc + Cvar)^2, rises 8 %), its gate still 0.44 vdd; group 3 56 um and the
fixed MIM 345 fF as in attempt 2. The detector-and-pump deck converges at all five corners on
this cell (by hand: vtune starts at its .ic value, 0.897 V at slow_cold, as on the CI run's cell).
Oscillator bench (`signoff sim signoff/powlo.toml vco --corner X`, 22 Dec 2026, fast_hot 01:58,
slow_cold 02:01, tt 02:04, slow 02:06, fast 02:08; CI run of 0f92676 in brackets): every row met.

| figure | tt | slow | fast | fast_hot | slow_cold | row |
|---|---|---|---|---|---|---|
| fmin_ghz | 4.3917 (4.3864) | 4.1754 (4.1702) | 4.6018 (4.5971) | 4.5658 (4.5621) | 4.198 (4.1926) | <= 4.68 |
| fmax_ghz | 5.2931 (5.2868) | 5.0994 (5.0922) | 5.4639 (5.4587) | 5.3969 (5.3924) | 5.1618 (5.153) | >= 4.92 |
| overlap_pct | 69.2 (69.5) | 66.6 (67.0) | 70.4 (70.6) | 67.2 (67.4) | 67.2 (67.1) | >= 25 |
| max_device_v (V) | 1.85 (1.851) | 1.754 (1.755) | 1.931 (1.931) | 1.923 (1.924) | 1.769 (1.771) | <= 1.95 |
| min_swing_mv | 746 (746) | 532 (532) | 979 (979) | 914 (915) | 594 (593) | >= 400 |
| pushing_mhz_v | 16.0 (15.7) | 25.0 (25.1) | 8.8 (8.7) | 7.2 (7.2) | 33.0 (32.8) | <= 40 |
| kvco_min / max (MHz/V, 0.4 V chords) | 100.2 / 132.1 | 99.7 / 135.1 | 98.9 / 126.7 | 92.0 / 118.1 | 108.3 / 139.0 | |
| vtune_cap_ff | 416 (411) | 426 (420) | 408 (405) | 442 (438) | 395 (384) | |
| group 1's largest, gate to channel (V) | 1.566 at vtune vdd | 1.448 | 1.689 | 1.683 | 1.465 | 1.95 |
| largest lvt varactor (group 2 at vtune 0, V) | 1.722 | 1.582 | 1.868 | 1.853 | 1.585 | 1.95 |
| max_varactor_3v3_v (V) | 1.517 | 1.396 | 1.641 | 1.628 | 1.399 | (1.95) |

The largest 1.8 V device is still the on bank switch of band 31 (vtune 1.3 V), as before;
group 1's gate, 0.03 vdd lower and with more swing, keeps 0.26 V at vtune = vdd at fast.
Kvco in the band nearest 4.8 GHz on 0.2 V steps (kvco_fine.csv of the same runs): tt (band 15)
125, 116, 113, 109; slow (8) 127, 121, 113, 107; fast (23) 122, 109, 109, 112; fast_hot (22)
106, 111, 104, 98; slow_cold (9) 128, 124, 123, 115 MHz/V.

Model bench (`signoff sim signoff/powlo.toml model --corner X`, 22 Dec 2026: fast_hot 01:46,
slow_cold 01:52, tt 02:11, slow 02:17, fast 02:23; CI run of 0f92676 in brackets): every row met.

| figure | tt | slow | fast | fast_hot | slow_cold | row |
|---|---|---|---|---|---|---|
| bandwidth_mhz, lowest | 2.2070 (2.1098) | 2.2123 (2.1315) | 2.0703 (2.0186) | **2.0747 (1.9914)** | 2.5434 (2.4257) | >= 2 |
| bandwidth_mhz, highest | 2.8056 (2.9097) | 2.8874 (3.0066) | 2.5889 (2.7113) | 2.5996 (2.6539) | 3.4780 (3.6128) | <= 4 |
| lowest at (band, vtune, Kvco MHz/V, Icp uA) | 21, 1.3, 95.9, 413.6 | 13, 1.3, 94.8, 359.5 | 29, 0.9, 96.3, 444.1 | 28, 1.3, 88.1, 452.6 | 14, 1.3, 100.8, 424.3 | |
| highest at | 9, 0.5, 134.1 | 4, 0.7, 134.3 | 18, 0.7, 126.6 | 16, 0.7, 119.8 | 4, 0.5, 152.3 | |
| phase_margin_deg | 56.469 (56.416) | 54.104 (53.761) | 55.72 (55.788) | 55.851 (55.896) | 53.170 (52.838) | >= 50 |
| jitter_ps | 0.7193 (0.7168) | 0.772 (0.7675) | 0.7978 (0.7842) | 0.7392 (0.7336) | 0.6694 (0.6641) | <= 1.5 |
| pn_1mhz_dbc_hz | -104.77 (-104.93) | -105.91 (-105.95) | -100.67 (-101.06) | -102.29 (-102.45) | -104.99 (-105.01) | <= -100 at tt |
| lock_us | 20.8831 (20.8831) | 20.8831 (20.8831) | 20.2807 (19.8644) | 19.8644 (20.361) | 20.8831 (19.0232) | <= 25 |
| relock_us; band changes | 1.2043; 0 (1.2054) | 1.5566; 0 (1.5563) | 0.8339; 0 (0.8428) | 0.9292; 0 (0.93) | 1.4192; 0 (1.4267) | <= 2.5; 0 |

At fast_hot the old floor (band 24, 0.5 V) is now 2.1061 MHz and the 0.5 V points begin at
band 25 (4.6822 GHz, 2.0804 MHz); the floor is the 1.3 V end (band 28, 2.0747 MHz, 3.7 % to
spare). At fast the floor moved from 1.3 V to the middle (band 29, vtune 0.9 V, Kvco 96.3 MHz/V):
group 1's lower gate flattens the middle at ff, and it keeps 3.5 % where it had 0.9 %. The top of
the row fell at every corner (slow_cold 3.4780 MHz against 3.6128) and the worst phase margin
rose (53.17 deg against 52.84).

Detector and pump bench (`signoff sim signoff/powlo.toml pfdcp --corner tt --samples 0`, 22 Dec
2026, 02:30; CI run in brackets): spur_dbc -67.3243 (-67.1077; row -40), met; nominal static
phase error 7.6495 ps (7.64949), Kvco at vctrl 0.9 / 0.5 / 1.3 V 100.5 / 115.9 / 95.1 MHz/V
(103 / 111.4 / 94.1), A1 on vtune 1357.5 uV (1406.52), the filter's poles 11.78 and 54.57 MHz
(12.04, 55.64: vtune's larger load), offset_recovery_ps 14.152 (14.1247). The mismatch samples
were not run (--samples 0).

Whole loop (`signoff sim signoff/powlo.toml loop --corner tt`, 22 Dec 2026, 02:36 to 03:03; CI
run in brackets): every row met. Locked in band 15 (the model's and the direct search agree),
lock 0.868 us after release (0.895); model_agreement (step_error_pct) 16.959 % (17.5821; row
20); power 25.7912 mW (25.7984; row 40); locked_phase_error 13.4796 ps (18.5837; row 50);
output spur -87.40 dBc at fref and -70.75 dBc at fref/2 (-83.68, -70.08); step peak -50.09 mV
at 43.4 ns. The loop at slow and fast was not run (it could not end before the deadline).

Left open:
- Not run on attempt 3: the divider-chain bench (row divider_chain; the oscillator's range moved
  by at most +0.2 %, fmin and fmax 4 to 9 MHz up at every corner), the loop at slow and fast
  (rows loop_locks, model_agreement, locked_phase_error there; no time before the deadline),
  pfdcp at slow and fast and its mismatch samples (static_phase_error).
- The model's detector-and-pump deck (fit_pfd_filter) holds vctrl only by .ic, with no DC path to
  it while the pump idles: gmin stepping fails at slow_cold and fast on the CI run's cell as well,
  and when source stepping fails too the fit measures the pump at the wrong vctrl and says
  nothing. A held source on vctrl for the operating point, or a check that the transient starts
  at the .ic value, would make the fit safe against a circuit change such as attempt 2's. The
  bench is not this work's to edit.
- Kvco at slow_cold's top lock point is 152.3 MHz/V (158.4 before), still above the budget's 150
  (a budget, not a row; the bandwidth there is 3.478 MHz against 4).

### Integration: the plain decks, the varactors' attempt 3 and cmldiv_b's third drawing together (22 Dec 2026)

Joined on main in this order: cmldiv_b's attempt 3 (ef59951: a second contact column on each
clock-switch source, "Redrawn: cmldiv_b"), the oscillator bench as a plain deck with the fixture
included by the model's and loop's scripts (branch vcodeck), the detector-and-pump bench as a
plain deck (branch pfdeck), and the bandwidth's attempt 3 on the varactors (branch bw). Two
changes came with the joining:
- The oscillator fixture's two diode loads on the bias cell's pump and comparator outputs were
  both w 2 l 1 while its comment called them the synthesizer's own; they now take the receivers'
  input sizes (the pump's XB1, w 10 l 1; the comparators' XDB, w 2 l 2) and the comment says so
  (2bd8dc6). The oscillator bench at tt after it (`signoff sim signoff/powlo.toml vco --corner
  tt`, 02:04 to 02:09) printed every figure as the CI run of 0f92676 did.
- The detector-and-pump deck's measures printed their own "name = value" lines (qx, ib0, upr,
  q0 and some twenty more), which reached the report as figures; they now go to meas.log, as in
  the oscillator deck (48c1045). `signoff sim signoff/powlo.toml pfdcp --corner tt --samples 2`
  (03:22 to 03:31): spur -67.353 dBc, static phase error 7.64 ps nominal, 7.22 and 8.85 ps in
  samples 1 and 2, only the bench's figures printed; the model at tt the same as before it.

The model's detector fit and attempt 2's failure. Attempt 2 (group 1 wider) was dropped because
the model's old pump-on-filter deck found no operating point at slow_cold and measured the pump
from vtune 0.66 V without saying so (the bandwidth section above). That deck is gone: the
model's detector fit now runs the detector-and-pump bench's own deck (fit_vc set), whose
filter-charge runs check that they start at vctrl = vc and print "pfdcp error" otherwise, which
ends the model bench. So the same fault would now stop the bench rather than give a wrong
figure; attempt 2's cell was not run on the new deck.

The model on the joined tree (`signoff sim signoff/powlo.toml model --corner X --out
build/signoff/pre_model_X`, the five at once, 03:08 to 03:21, commit 0660b25): every row met.

| figure | tt | slow | fast | fast_hot | slow_cold | row |
|---|---|---|---|---|---|---|
| bandwidth_mhz, lowest / highest | 2.2115 / 2.8194 | 2.2112 / 2.8939 | 2.0627 / 2.5643 | 2.0556 / 2.5907 | 2.5538 / 3.4923 | 2 to 4 |
| phase_margin_deg | 56.42 | 54.065 | 55.7 | 55.816 | 53.089 | >= 50 |
| jitter_ps | 0.7153 | 0.7722 | 0.7913 | 0.7333 | 0.6681 | <= 1.5 |
| lock_us; relock_us | 20.88; 1.204 | 20.88; 1.556 | 20.88; 0.834 | 19.86; 0.927 | 20.88; 1.419 | <= 25; <= 2.5 |
| pn_1mhz_dbc_hz | -104.93 | (-105.94) | (-100.88) | (-102.09) | (-105.00) | <= -100 at tt |

fast_hot's lowest point is 2.0556 MHz here against 2.0747 MHz in the branch's own run (01:46):
the merge brought the new detector fit (cp.share at tt 0.6153 against 0.6130 from the old
deck, "The detector-and-pump bench as a plain deck"), and the pump's share on the filter enters
every lock point's gain. The detector-and-pump bench at slow and fast on the joined tree
(`signoff sim signoff/powlo.toml pfdcp --corner X --samples 0`, 03:08 to 03:17): spur -67.110 /
-67.771 dBc, static phase error (nominal) 13.54 / 8.94 ps.

The CI run of 48c1045 (`.ci/run` on a clean clone with an empty HOME, 22 Dec 2026, 03:32 to
04:13: SIGNOFF OPEN in 40 min 55 s, exit 0; docs/cost.md) gave the model's figures above to the
last digit at all five corners, and every row of the synthesizer met at its corners but the
flow's three (not built). Against the run of 0f92676 (the same benches as scripts, the old
varactors, cmldiv_b's second drawing):

| figure | 0f92676 (tt / slow / fast, and fast_hot / slow_cold for the rows held at five) | 48c1045 (the same corners) | moved by |
|---|---|---|---|
| model_agreement (%) | 17.58 / 15.89 / 14.65 | 17.93 / 16.06 / 15.48 | the varactors (Kvco's shape) |
| locked_phase_error (ps) | 18.58 / 38.33 / 1.54 | 13.47 / 37.18 / 2.79 | the varactors, and the loop's lock point |
| power (mW, tt) | 25.80 | 25.79 | |
| reference_spur (dBc) | -67.11 / -66.65 / -67.71 | -67.35 / -67.11 / -67.77 | Kvco at the band nearest 4.8 GHz |
| static_phase_error, worst sample (ps) | 20.3 / 28.3 / 18.9 | 20.25 / 28.28 / 18.88 | the deck's search (within 0.3 %) |
| bandwidth, lowest (MHz) | 2.1098 / 2.1315 / 2.0186 / 1.9914 / 2.4257 | 2.2115 / 2.2112 / 2.0627 / 2.0556 / 2.5538 | the varactors |
| bandwidth, highest (MHz) | 2.9097 / 3.0066 / 2.7113 / 2.6539 / 3.6128 | 2.8194 / 2.8939 / 2.5643 / 2.5907 / 3.4923 | the varactors |
| tank_swing (mV) | 746 / 532 / 979 / 915 / 593 | 746 / 532 / 979 / 914 / 594 | |
| supply_pushing (MHz/V) | 15.7 / 25.1 / 8.7 / 7.2 / 32.8 | 16.0 / 25.0 / 8.8 / 7.2 / 33.0 | |
| device_voltage (V) | 1.851 / 1.755 / 1.931 / 1.924 / 1.771 | 1.850 / 1.754 / 1.931 / 1.923 / 1.769 | |
| divider_chain, miscounts | 0 / 0 / 0 | 0 / 0 / 0 | |
| sensitivity of cmldiv_b (mV) | 50 / 65 / 57.5 | 50 / 65 / 57.5 | (wiring 107.4 fF, 108.5 before) |

Review L1 at slow in this run: the cold lock's last two windows -27.17 / -37.06 ps (9.9 ps
apart; 5.0 in the run of 0f92676), the pump's zero-charge offset on its filter -25.03 ps; still
pending.

Mends after that run, from reading the change again (22 Dec 2026):
- The detector-and-pump deck wrote its zero-charge search's run block (alter, transient, the
  charge and bias measures, the bookkeeping) three times, for runs a, b and c; it is now one loop
  over the runs that sets the next offset (56c7ed7). `signoff sim signoff/powlo.toml pfdcp` at tt
  with samples 1 to 4, at slow and at fast (04:23 to 04:32) printed every figure as the CI run of
  48c1045 did.
- Failure: noise.py's coil-less copy of the oscillator fixture and its pump noise deck still gave
  the bias cell's pump and comparator outputs w 2 l 1 diodes (the second called "like their
  blocks' own"). Cause: the fixture's sizes were mended, its copies were not. Fix: the receivers'
  input sizes there too (bc827f7); the model at tt after it printed every row's figure as before.
- The CI run of bc827f7 (04:32 to 05:08, SIGNOFF OPEN in 35 min 41 s, exit 0; docs/cost.md) gave
  every row's figure at every corner the same as the run of 48c1045.
- Seen and left: the oscillator deck (benches/vco.sp) and the chain deck write the band code's
  five bits out twice each (the same five lines of arithmetic and alters); the loop bench's band
  search ties vtune to the fixture's inner node xosc.vmid (the fixture has no vmid port).

## Planted faults: divider feedback, bank bit, lock sum (issue 4/4, 22 Dec 2026)

Three of the specification's planted faults, each a patch under signoff/faults/ whose first lines
say it is a deliberate test bug, listed in signoff/powlo.toml as a [[fault]] with fails =
"spec:ROW", so signoff plants it in a copy and reruns that one row at each of its corners.

| fault | patch | what it breaks | row, bench | caught: the row's figure (clean figure, CI run of bc827f7) |
|---|---|---|---|---|
| tspc-feedback | tspc-feedback-cut.patch | cells/tspcdiv.sp: the gate of the first stage's pull-down (XN1) on vss in place of q | divider_chain, chain (tt, slow, fast) | miscounts 3 / 3 / 3 (0 / 0 / 0) |
| vco-bank-bit | vco-bank-bit-open.patch | cells/vco.sp: the gate of bit 3's switch (XS3) on vss in place of b3 | band_overlap, vco (five corners) | overlap_pct -155.79 / -196.53 / -125.92 / -142.87 / -192.93 % (69.17 / 66.62 / 70.40 / 67.21 / 67.23 %; tt / slow / fast / fast_hot / slow_cold) |
| lock-sum | lock-sum-never-cleared.patch | rtl/pll_ctrl.sv: the lock detector's running sum cleared only by the reset, and adding every count window's error | logic_bench, logic (no corner) | failures 2 (0) |

- **TSPC feedback cut.** The divider's only feedback is q driving the first stage (XP1 and XN1):
  the patch leaves XP1 on q and ties XN1's gate to vss, as a cut wire from q to that gate would
  (a floating gate cannot be simulated; vss is the state of a gate whose charge has leaked to
  the substrate). Node a, once high, is never pulled down, b then evaluates low at every rising
  clock and q stays high: every tspcdiv stops. In the chain bench fb stood at vdd (1.7999 to
  1.8001 V over the last three quarters of each run) at all three settings, so the post script
  counted 0 fb edges (no division) at each: miscounts 3, and the deck ended without an ngspice
  error (its three "n is a scalar" warnings are the clean run's too). Check by hand: `signoff sim
  signoff/powlo.toml chain --corner tt --out build/signoff/f1` in a copy of the worktree with the
  patch (05:53 to 05:55, 1.2 min).
- **Bank bit left open.** A switch whose control line is cut never closes. Which bit: a lost bit k
  changes nothing where bit k is off; where the count carries out of bit k into bit k + 1 (code
  2^(k+1) - 1 to 2^(k+1)) the bank should add one LSB and adds 2^k + 1. With bands about 100 MHz
  wide and an LSB of about 28 MHz (the bench at tt), bit 0 gives a two-LSB step (the bands still
  overlap about 40 %), bit 1 three (about 12 %, under the row's 25 %), bit 2 five and bit 3 nine
  (gaps). Bit 3's step is the widest, and lies between codes 15 and 16, inside the output range;
  bit 4 has no higher bit: its loss folds codes 16 to 31 onto 0 to 15, which the row's formula (the
  lower band's top against the upper band's bottom) does not see as a gap, so it would fail the
  range (range_low) and not band_overlap. These are by reasoning from the band table; only bit 3
  was simulated. With bit 3 open, at tt (`signoff sim signoff/powlo.toml vco --corner tt --out
  build/signoff/f2` in a patched copy, 05:53 to 05:57, 3.2 min): code 15 ran 4.964 to 5.070 GHz
  (code 7 clean: 4.971 to 5.076) and code 16 4.731 to 4.822 GHz, so no band reaches 4.822 to 4.964
  GHz, the top of the output range (4.68 to 4.92 GHz) with it; overlap_pct -155.79; every other
  figure was printed (the deck's own checks passed), range_low 4.560 GHz and range_high 5.293 GHz
  still met, and no ngspice error.
- **Lock sum never cleared.** The architecture and the second review's rule 3 ask that the sum of
  (count - 64) be cleared at each hold release and, while unlocked, whenever it leaves +-2. A first
  patch that only dropped the four clears (keeping the sum where it was at a bad window) was not
  caught: failures 0, because the sum then takes only windows that keep it within +-2 and stays
  bounded by itself. A sum that is never cleared goes on adding every count window's error: that
  is the patch (the reset still clears it). The logic bench then fails rule3_drop5 (five
  reference edges dropped while locked: lock does not come back within 20 us, a full search and 5
  to 7 band changes follow, at each corner) and ref_stop (locked, a 5 us reference stop: lock low
  20 us after); the other 13 cases pass. The bench had a case for this already (rule3_drop5 is the
  test that the logic's document, "pll_ctrl: the logic of the synthesizer", section "Rules added by
  the second review of the plan", names for rule 3), so no case was added. The patch was remade on the RTL
  of commit 74f315f (pump code 0, below) and still gives failures = 2 (`make -s logic-bench` in a
  patched copy, 06:10).

Runs through signoff: `signoff run signoff/powlo.toml --only faults -j 5 --out
build/signoff/faults1` (commit eabd1bb, the RTL before 74f315f; 05:58 to 06:15, the machine shared
with the other helpers' runs). Each fault's own rerun (its folder's run.log) failed its row as
above: tspc-feedback "fail divider_chain: 3 (at most 0) at tt; 3 values from 3 to 3" in 218 s (two
ngspice processes at a time: tt and slow together, then fast); vco-bank-bit "fail band_overlap:
-196.528 % (at least 25) at slow; 5 values from -196.53 to -125.92, 5 outside" in 1031 s (tt and
slow together, 6.3 min; fast and fast_hot, 7.4 min; slow_cold, 3.5 min); lock-sum "fail
logic_bench: 2 (at most 0) at tt" in 9 s. None crashed. The faults check itself ended ERROR: with
`--only faults`, signoff first reruns the whole specification on a clean copy (its command:
`--only =spec --items=`, every row, the loop bench first), which takes as long as a whole run and
is the CI's work, so that clean run was stopped after 3 minutes, and each fault's verdict then
read "signoff exited with 143". In a whole run the faults check compares with the spec check's own
results and needs no clean rerun: on a stub configuration in a scratch folder (two command
benches, two rows, one fault; 06:03) a whole `signoff run` ran the fault's row after the spec
check had ended and printed "pass f: caught by spec:r", while `--only faults` ran the clean
copy's whole spec first.

Cost in a whole run (from the above; the faults start once the spec check has ended, and signoff
shares its cores among them: -j 5 over the four reruns above gave each -j 1, and each still ran
two corners at a time): vco-bank-bit is the long one, five vco corners, 3 to 4 minutes each in
the CI run of bc827f7 (3.0 to 4.2), so about 10 to 17 minutes after the spec check; tspc-feedback
about 2.5 to 3.6 minutes; lock-sum seconds. The CI run of bc827f7 took 35.7 minutes, so with
these three the whole run should end near 50 to 55 minutes, under 70, before the pump's two faults
are counted.

### Pump code 0: the acquisition budget and the unlock timer at code 0 (attempt 1, met)

The open case logic-pump-code-0 (the logic's document, section "Pump code 0"): with the pump's measured share
on the filter in the logic bench (cp.share of the CI run of bc827f7: 0.616 tt, 0.636 slow, 0.569
fast), code 0 on the RTL of 6d408f7 locked at 150 MHz with the detector's pulse at 52 / 39 / 22 ps
when lock rose (the case asks under 20 ps; the model's rule 1, 50 ps), and at 146.25 MHz, fast,
not within 60 us (three searches). Cause: at code 0 (31 uA on the filter) the loop's unity-gain
frequency is about 0.4 MHz, below the filter's zero (0.58 MHz), phase margin near 34 deg by hand,
and its phase settles under 20 ps 9 to 10 us after a release, while lock rises 5.6 to 5.75 us
after it and the full search comes at 8 us. Fix (commit 74f315f): at code 0, read at each hold
release, the acquisition budget and the unlock timer are each 438 cycles (6.0 us) longer (730 and
1023 cycles); every other code keeps its counts. 292 cycles more was tried first: 31 ps at lock at
fast, 146.25 MHz. With 438: codes 0 to 15 at three corners and three references (144 scratch
runs), pulse at lock 4 ps at most, lock by 28.7 us from reset at code 0. The bench's pump now
carries the measured share in every case, and pump_code_0_15 runs 146.25, 150 and 153.75 MHz:
`make -s logic-bench` (06:12): failures = 0 (on the RTL of 6d408f7: 1, pump_code_0_15). The model
at tt on the new RTL (`signoff sim signoff/powlo.toml model --corner tt --out build/signoff/mtt`,
06:01 to 06:07, a scratch copy at 74f315f, 2 processes) printed every figure as the CI run of
bc827f7 did (lock_us 20.8831, relock_us 1.2042, relock_band_changes 0, r6_relock_us_max 8.1947),
but its own minutes: the model runs the default code 12. Yosys: 1564 generic cells, 260
flip-flops (1540 and 259 before): the flow's figures may move by that.

### The datasheet and its generator (issue 4/4)

The datasheet is hand-written but for its figure tables, which `tools/datasheet.py` writes between
two marker comments from one whole sign-off run (`make datasheet RUN=build/signoff/powlo
COMMIT=... DATE=...`; first from the CI run of bc827f7, 22 Dec 2026, 04:32). It reads only the
run: the rows' figures and status (values.csv, report.json), each bench's printed figures at each
corner (command.log of the loop and model scripts, run.log and post.log of the plain decks, the
oscillator's bands.csv), and the drawn blocks' own runs beside it. It prints "not in this run" for
a figure a bench ran without printing (the loop's lock_time_us at slow, where vtune did not
settle within 2 mV before the last window) and "not measured in this run" for the power by block
and the logic's power until the loop bench prints power_BLOCK_mw and logic_mw.

- Marks. signoff's values.csv says schematic for every row (its notes name the schematic blocks
  bench by bench), so the generator marks each figure by the decks that made it: extracted when a
  deck instantiates a drawn block that signoff handed the bench from its extraction (the bench's
  cells.spice says which), schematic otherwise, model for the loop model's output, derived for
  arithmetic on the run's figures. The model bench's bias start-up decks come out schematic (they
  load the bias with the dividers' input networks, not the blocks), its oscillator noise decks
  extracted (cmldiv_a on the tank).
- Phase noise at 100 kHz, 1 MHz and 10 MHz: the model binary of the tree on each corner's
  model_params.txt, the curve read linear in log f. On the run of bc827f7 it gives the run's own
  jitter and L(1 MHz) at all five corners (checked by the generator, within 0.0005 ps).
- The plots: bands_tt and lock_tt remade from the run of bc827f7 are pixel-identical to those of
  docs/img (made from the run of 48c1045), model_lock_tt identical but for its title; pn_tt differs
  by a hair (the fitted impulse sensitivity, 0.6954 against 0.6959). The three layout PNGs remade
  from build/layout (tools/layout_png.py, 22 Dec 2026, 06:00) are pixel-identical to the committed
  ones.
- Found while checking the sources (none changed here): the README says the stated reference
  profile alone gives "about 3.8 ps", the run's model prints 3.49 to 3.94 ps (3.58 at tt); the
  architecture's Kvco budget of 90 to 150 MHz/V at every lock point is missed by the model's local
  slopes at fast_hot (87.4, band 29, 1.3 V) and slow_cold (152.3, band 4, 0.5 V), while the
  oscillator bench's steps and chords read 92.0 to 139.0 over the five corners; the bandwidth and
  phase-margin rows hold there. buf50's header states 7.5 mA measured at tt with an earlier bias
  cell; ib_buf is now 89.2 uA at tt (loop bench), about 6.2 mA by the x70 mirror. No bench of the
  run prints the output's level into 50 Ohm.

### Planted faults: the pump's matching loop and polarity

Two planted faults of the pump, each a patch that signoff applies to a copy of the project (their
first lines say they are deliberate test bugs), in signoff/powlo.toml under their own heading:
`pump-mismatch` (signoff/faults/pump-matching-inverted.patch) and `pump-polarity`
(signoff/faults/pump-polarity-swapped.patch).

#### The zero-charge search's mend

With the matching loop inverted, the detector-and-pump deck ended with "the zero-charge search did
not converge" (the issue's hand run at tt: zero near -143 ps), an error and so no catch: a deck
that cannot measure a 150 ps offset is a weak bench. Cause: the net charge a cycle is not one line
over that span. A scratch sweep of the patched pump at tt (22 Dec 05:58; the CI run's cells with
the sense inputs swapped, vctrl held) gave at vctrl 0.5 V +72.8 fC at offset 0, +21.8 fC at -100
ps, -0.13 fC at -150 ps, -22.6 fC at -200 ps: a slope of 655 uA near 0 and 440 uA near the zero.
Run b (at -qa / 650 uA, -112 ps) and the secant run c (-145 ps) both fell short on the same side,
and the secant of b and c placed the zero 4.7 ps past c (-149.7 ps), outside the test (between
the last two runs, or within 3 ps of the last). The zeros at 0.9 and 1.3 V (-64 and -32 ps) were found in three
runs.

Mend (35e411a): runs a, b and c are as before, and stop where they stopped; only when c does not
meet the test do further secant runs d to j follow, each at the zero of the last two, held within
+-1 ns (the search's reach), until the same test is met; at most ten runs a vctrl. A zero not met
within ten runs or within +-1 ns is an error, as before. A zero met with a negative slope is now
named as such ("the pump polarity is reversed") rather than "did not converge"; it is an error as
before. So the clean design's runs are the same runs, and the model's detector fit (which runs
this deck with fit_vc) cannot move.

Checks:
- Scratch search at tt (22 Dec 06:04, the CI run's run.sp with the deck's new control part, the
  sample's stop): clean, the same probes, offsets and charges as the CI run of bc827f7 to the
  digit; inverted loop, 0.5 V in four runs (a 0, b -112.0, c -145.0, d -149.7 ps), zero
  -149.689 ps; 0.9 V -64.04 ps, 1.3 V -32.07 ps; static_phase_error_ps 149.689.
- `signoff sim signoff/powlo.toml pfdcp --corner tt --samples 0 --out build/signoff/clean_tt`
  (22 Dec 06:08 to 06:16, commit 35e411a): all 29 figures of run.log and post.log equal the CI run
  of bc827f7 at tt (its spec/pfdcp/tt) to every printed digit, but points_per_s (344.326 against
  340.723: a speed, the machine's load): static_phase_error_ps 7.63774, spe_points 4949,
  reset_ps 297.388, icp_slope_ua 685.224, offset_filter_ps -10.0707, icp_share 0.618028,
  offset_after 0.5 / 1 / 2 us -19.7858 / -21.4093 / -25.1019, offset_ref -10.7603 / -10.8693 /
  -11.1398, offset_recovery_ps 13.9621, band_code 22, kvco_mhz_v 100.7 (0.5 V 115.7, 1.3 V 95.2),
  spur_dbc -67.3531, pfdcp_power_mw 2.00536, a1_vtune_uv 1351.54, a1_vctrl_uv 4519.35, icp_r1_v
  7.56631 / 7.5842 / 7.57856, icp_ua 649.438, lpf 0.575972 / 11.7817 / 54.5705 MHz; every search,
  filter, recovery, oscillator, balanced and DC line of run.log is the same text.
- The same command on a copy with the inverted loop (same hour): the nominal run ends cleanly
  with static_phase_error_ps 149.69 (its search 20.5 s against 14.5 s), offset_filter_ps -72.338,
  icp_slope_ua 502.17, spur_dbc -66.803, offset_recovery_ps 6.58; the oscillator's, the DC and
  the filter's figures as the clean run's within 0.1 % (band 22, kvco_mhz_v 100.6, icp_ua 649.44).

#### pump-mismatch: the matching loop inverted, caught by static_phase_error

The patch (written with review L1; its hunks' line numbers brought up to the present cp.sp, its
text unchanged) swaps the held vctrl and the held dump on both sense pairs, so the loop drives the
up current away from the down current until the trim reaches its bound. `fails =
"spec:static_phase_error"`: rerun alone, the row is its 30 mismatch samples at each of tt, slow
and fast (90 runs of the search; the nominal run belongs to reference_spur and is not rerun).

Run: the command that the faults check runs in its patched copy, run by hand in a copy of commit
faed51c with the patch applied (`patch -p1 --batch --forward`): `signoff run signoff/powlo.toml
--only =spec --items=static_phase_error -j 1` (22 Dec 06:17 to 06:47; -j 1 is what the faults
check gives each fault with five faults on eight cores: the run's cores over the number of
faults). Result: static_phase_error fails, 249.765 ps (limit 50) at slow sample 16; 90 values
from 88.522 to 249.76 ps, every one outside: tt 126.66 to 184.64, slow 176.67 to 249.76, fast
88.52 to 139.88 ps. Every sample converged (7 to 12 search runs over its three vctrl; none
reached ten at one vctrl). The clean row passes in the CI run (28.28 ps worst, slow), so the
item goes from pass to fail: a catch. Cost: 30 min 0 s wall, one ngspice process at a time
(29.8 CPU-minutes); a sample's median 21.1 / 22.3 / 16.4 s (tt / slow / fast; ngspice's own
elapsed time), against 13.7 / 13.3 / 15.0 s for the clean samples of the CI run of bc827f7: the
patched search takes 7 to 12 runs over its three vctrl where the clean one takes 6 to 9.

`signoff run --only faults` was not run: without the spec check in the same run, the faults
check first runs the clean spec check whole for its "before" (every bench, a whole CI run's
work), which a helper's run on a shared machine may not take. In the CI run the spec check has
run before the faults (they come last), so the fault's cost there is this rerun alone.

#### pump-polarity: up and dn swapped, caught by the sign bench

Patch: the pump's port list names dn dnb where up upb stand, so every instance of the cell (the
top level's, the benches') drives the sink from the detector's up and the source from its dn. Of
the two realistic forms of the mistake, the swap in the top level's instance line reaches only
the whole-loop bench (25-minute runs at three corners), while the cell's port list against its
instances reaches every deck that holds the pump, the sign bench among them.

Why no row catches it: the zero-charge offsets mirror about zero (scratch search at tt, 22 Dec
06:14: -7.62 / +4.42 / +7.18 ps at 0.5 / 0.9 / 1.3 V against the clean +7.64 / -4.34 / -7.39,
with the charge's slope -626 to -688 uA), so
static_phase_error would read about 7.6 ps, met; the search now ends with "the pump polarity is
reversed", an error and no catch. A [[goal]] on the slope's sign cannot serve either: signoff's
faults check refuses fails = "goals" (not a check that can catch a fault; seen in its faults
check, not tried).

The catch, an own test: benches/sign.sp by `make sign-bench` (one ngspice process at tt on the
kit's models and the cells' schematics, on the detector-and-pump bench's own circuit): pfd + cp
into the real filter from 0.9 V, fb 200 ps behind ref for 10 cycles; then the oscillator alone at
code 16, vtune 0.85 and 0.95 V. loop_sign = 1 when vtune rises and the frequency rises with
vtune. The fault: `command = "make -s sign-bench"`, `says = "the loop sign is reversed"`.

Runs (22 Dec, `make -s sign-bench` in copies of commit faed51c, as the faults check does it):
clean 06:17:20, vtune +171.38 mV, 113 MHz/V, loop_sign = 1, exit 0, 23.4 s wall; patched
06:17:44, vtune -121.876 mV, 112.9 MHz/V, loop_sign = -1, "sign bench: the loop sign is
reversed: ref leading fb lowers the oscillator frequency", exit 2, 23.6 s wall. The faults check
itself on this entry alone (a scratch configuration, not committed: the locked limits and this
[[fault]]; `signoff run ... --only faults -j 2`, 22 Dec 06:48, commit 2a3fc0b): "pass
pump-polarity: the command exited with 2 and printed 'the loop sign is reversed'", 50 s wall for
the clean and the patched copy, one ngspice process at a time.

Failures met while writing the sign bench:
- The pump's vtune figure came out empty. Cause: vectors made while the transient's plot is
  current go with `destroy all` (as in the detector-and-pump deck). Fix: kept as strings first.
- An apostrophe in an `echo` line is dropped ("the oscillators frequency", "the pumps polarity").
  Fix: no apostrophes in printed text, so that `says` matches what is printed.
- A 1 ns lead moved vctrl by 475 mV in 10 cycles (vtune +549 mV): in 67 ns the charge sits on C2
  and the varactors, and the proportional path's mean current (about 100 uA) times R1 heads past
  the pump's range. Fix: 200 ps (vctrl +145 mV, vtune +171 mV on the clean design; -102 / -122 mV
  reversed).

Cost in the CI run (estimate from these runs; both faults run after the spec check, beside the
other planted faults, each with the run's cores over the number of faults): pump-mismatch about
30 minutes on one core, pump-polarity under one minute. After the CI run of bc827f7 (35.7
minutes), the faults would end near 66 minutes plus the copies of the project: within the
70-minute target by little. If a whole run exceeds it, signoff offers `release = true` on the
fault (planted only in release runs), which leaves the row and its samples as they are.

### The logic's power and power by block (issue 4/4)

The row `power` reads "power in lock, transistors, logic included", and the loop bench printed
the transistor deck's supply power alone (25.79 mW at tt in the CI run of bc827f7). Now the loop
bench (benches/loop.py, loop mode) also estimates the logic's power in its own run folder, every
run, and adds it: `power_mw = power_transistors_mw + logic_mw`; and the cold lock's deck reads
each block's supply current through an ammeter.

#### The logic's estimate (benches/logic_power.py; `make logic-power` runs it alone)

Four tool runs in the folder (logic_power/ in the loop bench's run folder), each with its log:
1. Yosys (benches/logic/synth.tcl, `read_slang`) synthesises rtl/pll_ctrl.sv to
   sky130_fd_sc_hd with the tt Liberty (tt_025C_1v80): `synth -flatten -nofsm` (the state
   registers keep the RTL's names and encoding, so the activity file names them), dfflibmap and
   abc with the Liberty, no lpflow or probe cells (left free, abc took 13 lpflow_inputiso1p and
   19 lpflow_isobufsrc cells, isolation cells of a power-gated flow), hilomap, `rename
   -enumerate` (the same names in the Verilog and the JSON netlist). 1361 cells, 13274 um2, of
   which 259 flip-flops (234 dfrtp, 15 dfrtn on fb_half's falling edge, 10 dfstp). One netlist for
   every corner.
2. Verilator builds the logic bench's behavioural loop (benches/logic/loop.h) around the RTL with
   tracing, driven by a small driver (benches/logic/power_tb.cpp) as the logic bench's cold-lock
   case drives it: tt law, fref 150 MHz (clk_logic 75 MHz), seed 77. Reset, bias wait, band
   search, release, lock at clk cycle 1528 (20.37 us); 64 cycles later the dump starts on a clk
   rising edge and holds every clk and fb_half edge of **4096 clk_logic cycles** (54.61 us, 128
   lock-detect windows), in femtoseconds from that edge; lock stays high in every one of them
   (the driver exits 1 otherwise). loop.h has one addition for this: an optional hook called after
   each clk and fb_half edge with its time (the logic bench leaves it empty; its cases and lines
   are as they were: `make logic-bench`, failures = 0, 22 Dec 06:14).
3. OpenSTA's read_vcd and read_saif set activities on pins only (a name in the file must be a
   port or an instance's pin), and a register of the RTL is a net of the netlist. First try: the
   Verilator VCD read as it is with `-scope TOP/pll_ctrl` annotated 38 pins, the ports, and gave
   0.832 mW with 0.03 uW combinational: every register was taken as idle. So the bench turns the
   VCD into a SAIF file in the netlist's names: each net whose name the synthesis kept takes the
   activity (toggle count, time high) of the RTL signal of that name, set on the pin that drives
   it (the flip-flop's Q, a gate's output or the input port). A net that carries two RTL names of
   unequal activity would end the estimate as a disagreement between RTL and netlist (none).
   clk and fb_half are left out: their pins follow the clocks of step 4.
4. OpenSTA (benches/logic/power.tcl) reads the corner's Liberty and the netlist, creates clk and
   fb_half at 13.0 ns (76.9 MHz, the highest clk_logic; fb_half runs at that rate in lock), reads
   the SAIF, propagates activity from it through the unnamed combinational nets, and
   `report_power`; its Total is logic_mw. No wires: no parasitics, pin loads only.

Annotation: 288 of the netlist's 1377 driven nets (20.9 %) take their activity from the file: the
16 input bits other than the two clocks, all 259 flip-flop outputs and 13 named gate outputs; the
other 1089 are unnamed combinational nets whose activity OpenSTA propagates from those (it
assumes their inputs independent). `report_activity_annotation` counts pins: saif 288,
unannotated 4733 (the load pins take their driver's activity through the wire, the clock pins the
clocks'). 186 of the 288 nets do not toggle in lock. The clocks are what sets the flip-flops'
clock power: with both clocks at 13.33 ns in place of 13.0 the sequential internal power fell by
2.4 %, as the period.

At the slow and fast corners the kit ships no sky130_fd_sc_hd library at 1.71 V 125 C nor at
1.89 V -40 C; the estimate takes the nearest shipped ones, **ss_100C_1v60 at slow** (lower
supply than 1.71 V, cooler than 125 C) and **ff_n40C_1v95 at fast** (higher supply than 1.89 V),
and names the library in its comment line. The row judges tt only, with the tt library.

Tried and dropped: simulating the synthesised netlist itself in Verilator with the kit's cell
models, so that every pin would carry its own activity. The models' sequential primitives race in
Verilator: the reset synchroniser's two flip-flops passed reset in one edge (the search started 2
cycles early), and the band search never moved the band. Building it with every signal public
also took over ten minutes (stopped).

Figures (`make logic-power`, 22 Dec 2026 06:13, 11.9 s wall, 10.8 s CPU; the same steps run by
`python3 benches/logic_power.py FOLDER slow|fast` at 06:14):

| corner (Liberty) | logic_mw | internal | switching | leakage |
|---|---|---|---|---|
| tt (tt_025C_1v80) | 1.630 | 1.263 | 0.367 | 5.6 nW |
| slow (ss_100C_1v60) | 1.308 | 1.015 | 0.285 | 8.2 uW |
| fast (ff_n40C_1v95) | 1.876 | 1.440 | 0.437 | 8.8 nW |

At tt the flip-flops take 0.877 mW (mostly their clock pins at 76.9 MHz) and the combinational
cells 0.753 mW. The estimate is the netlist at its pin loads: wires would add to the switching
part (0.37 mW).

The loop bench runs the estimate in a thread beside its two transistor processes, at nice 19
like every run off the loop's critical path (12.1 s there), and prints `logic_mw`,
`logic_nets_annotated_pct`, `logic_seconds`, a plain line saying what the estimate is (synthesised
netlist, the Liberty, the clocks, the Verilator activity of 4096 locked cycles, the share from
the file, no wires), then `power_mw`. A failure of synthesis, the Verilator build or run, the
activity file or STA (or a missing Total line) ends the bench with a non-zero exit and the
reason after its other figures, and no power_mw.

#### Power by block

top/powlo_analog.sp now feeds each block from vdd through its own 0 V source (vam_bias,
vam_pfd for the pfd and both phase checks, vam_cp, vam_hold, vam_vco for the core, its bank and
the coil's centre tap, vam_buf, vam_diva, vam_divb, vam_c2c, vam_tspc for the five tspcdiv,
vam_win), commented as ammeters; its ports are as they were, and only the loop bench's decks
include it (benches/fit.py reads its instance lines for counts and area, which are unchanged).
The cold lock's deck averages each current over the same last 0.3 us in lock as the supply's
power and prints power_BLOCK_mw, their sum and its difference from the supply's total.

Two failures on the way (the first `signoff sim signoff/powlo.toml loop --corner tt`, 06:14,
ended at 06:17 with both transient processes stopped at once):
- KLU: "The needed element doesn't exist in the matrix ... Please specify an existing element
  for .nodeset", then "doAnalyses: out of memory". Cause: the bench sets a .nodeset on every node
  of the operating point, vdd included; with the ammeters vdd touches only voltage sources, which
  give it no diagonal element. Fix: no nodeset on vdd (it is held by Vvdd; no other node is so).
- Then "Timestep too small; time = 4e-14 ... trouble with node xtop.xbias.pg" (scratch decks
  with signoff's header and the hs compatibility mode). Cause: the operating point, reached by
  gmin stepping as before, ended with the pump's smpb at 1.3 mV (0.62 uV in the CI run of
  bc827f7) and smp 20 uV above vdd; transients started from those nodesets stopped at 40 fs (with
  the CI run's nodesets, or only smpb set back to 0.62 uV, they ran). Fix: an operating point
  reached by gmin stepping is taken once more as the start of a plain `op`, which converges from
  there by Newton alone to smpb 0.62 uV (one more op of about 1 s).

Run: `signoff sim signoff/powlo.toml loop --corner tt --out build/signoff/pwtt`, 22 Dec 2026
06:20 to 06:49 (fits 2.51 min; cold and step processes from 06:23:22, 24.2 and 22.8 min; bench
24.5 min; the other helpers' runs shared the machine), exit 0, every row of the bench met at tt:

| block | power in lock, tt (mW) | share |
|---|---|---|
| buf50 (into 50 Ohm) | 11.552 | 44.8 % |
| vco core and bank, with the coil's centre tap | 6.430 | 24.9 % |
| cmldiv_a | 2.926 | 11.3 % |
| cp | 1.690 | 6.6 % |
| cmldiv_b | 1.325 | 5.1 % |
| bias | 1.196 | 4.6 % |
| pfd and the two phase checks | 0.378 | 1.5 % |
| cml2cmos | 0.156 | 0.6 % |
| tspcdiv, five | 0.082 | 0.3 % |
| window_comp | 0.055 | 0.2 % |
| hold_switch | 0.00000002 | 0 |
| sum of the blocks | 25.790 | the supply's 25.790, +0.00001 % |
| the transistors (power_transistors_mw) | 25.790 | |
| the logic, estimated (logic_mw) | 1.630 | |
| **power_mw (row power, at most 40)** | **27.421** | |

Against the CI run of bc827f7 (the same circuits without ammeters, loop bench at tt): the
transistors' power is the same to the last printed digit (25.7902 mW), and the bias, comparator
and hold-switch figures, the band choice, the lock time, phase_error_max_ps, f_osc_ghz, locked_pe_edges and the step's
times are unchanged; the rest moved by numerical noise: final_ppm -1.993 to -1.979,
phase_error_ps -13.692 to -13.696, locked_pe_ps 13.474 to 13.483 (row locked_phase_error),
vtune_final_v 0.872035 to 0.871995, spur_dbc_out -87.50 to -87.44, spur_half_dbc_out -70.78 to
-70.69, step_peak_mv 50.087 to 50.082, step_pre_ppm -33.49 to -33.56, step_vtune_end_mv 0.999
to 0.990, step_error_pct 17.9265 to 17.9284 (row model_agreement). power_mw moved from 25.79 to
27.42 by the logic's 1.63 mW. The transient processes ran at 312 points a second against 344 and
348 in the CI run (24.2 and 22.8 min against 22.0 and 20.6); the machine was shared with other
runs here, so this run does not separate the ammeters' cost from the load.

## The logic's flow (pll_ctrl on sky130_fd_sc_hd)

`make flow` takes rtl/pll_ctrl.sv through the OpenROAD flow under $FLOW_HOME (platform sky130hd)
with the design configuration flow/pll_ctrl/config.mk, the constraints flow/pll_ctrl/constraint.sdc
and the step after the clock tree flow/pll_ctrl/post_cts.tcl, into build/flow (WORK_HOME; nothing
is written under $FLOW_HOME), afresh each time, 2 threads. It leaves the routed GDS, DEF, netlist
and extraction (results/sky130hd/pll_ctrl/base/6_final.*), the abstract (pll_ctrl.lef,
pll_ctrl_slow.lib, pll_ctrl_fast.lib) and the flow's KLayout DRC of the GDS. `make flow-bench`
(bench `flow`, `no_corners`, rows at tt) then prints the figures with flow/pll_ctrl/figures.py:
setup slack at slow and hold slack at fast, each from its own OpenSTA session on the routed design
with that corner's Liberty alone (flow/pll_ctrl/sta_corner.tcl: 6_final.odb, the flow's OpenRCX
extraction 6_final.spef, the project's SDC read with the tree marked built), and the detailed
router's DRC count (5_route_drc.rpt, checked against the router's own final count). Beside them:
the KLayout deck's count and the antenna check's, the other slack at each corner, setup at two
libraries at -40 C (below), cells, area and utilisation from the flow's final metrics, and power.
A report that is missing or does not parse prints no figure for its row and fails the bench.

Choices:
- Clocks. clk at 13.0 ns (153.75 MHz / 2). fb_half at 11.0 ns: band 0 at fast with vtune at 1.3 V
  ran at 5.464 GHz (the oscillator bench's bands.csv, CI run of bc827f7), 11.7 ns at f/64; 11.0 ns
  (5.82 GHz) leaves 6 % for vtune driven toward the rail during acquisition. Uncertainty 0.2 ns
  setup, 0.05 ns hold; derates of 5 %, early and late, on cells and nets.
- The crossing. fb_half to clk (the Gray copies rgray and fgray into rg_s1 and fg_s1): set_max_delay
  5.5 ns, clock latency aside, and no hold check. One bit of a copy changes per fb_half edge, so
  the bits must arrive within less than one fb_half period of each other: half of it bounds the
  skew. No clock groups (they would remove the bound). Yosys merges rgray[7] with rcnt[7] (equal
  registers); the path starts at rcnt[7] then, with the same bound.
- Asynchronous inputs. win_lo, win_hi, pe_wide and rst_n: input delay 0 on clk, a bound of 2.0 ns
  from the port to the first flip-flop (or, for rst_n, to the clear pins of the reset synchroniser
  and of the fb_half counters), clock latency aside, and no hold check.
- Port budgets count from the mean clock arrival at the registers (at_mean_arrival of the sign-off
  tool's SDC library): the host shares clk_logic's tree. The register bus: input delay 4.0 ns max
  (a host register's clock-to-Q at slow, 0.6 to 0.9 ns, and its route), 0.2 ns min (its
  clock-to-Q at fast, 0.19 ns). lock and reg_rdata (a combinational read of reg_addr) to a host
  register on the next edge: output delay 4.0 ns max, 0 min. band, hold, icp and pe_clr to analog
  cells that no clock samples: they must be there within 4.0 ns of clk's edge, before the next
  reference edge at 6.5 ns where the pfd acts on hold (output delay 9.0 ns max, 0 min).
- Drivers and loads. clk, fb_half, win_lo, win_hi, pe_wide: a kit inv_1 each (the tspcdiv's,
  comparator's and phase check's output stages are about that size); the host's bus and rst_n a
  buf_2. Loads from the receiving gates at about 10 fF/um2 plus 20 fF of wire: band[4:0] 0.15,
  0.085, 0.055, 0.04, 0.035 pF (the bank switches of 80 down to 5 um), hold, icp and pe_clr
  0.03 pF, lock and reg_rdata 0.02 pF.
- Corners. CORNERS = slow fast. slow: ss_100C_1v60 (the specification's slow is ss, 1.71 V,
  125 C). fast: ff_n40C_1v95 (fast is ff, 1.89 V, -40 C; 0.06 V above it, so hold is judged a
  little harder). Near 1.6 V the kit's ss cells are slower cold than hot (on the same routed
  design: ss_100C_1v60 +0.54 ns, ss_n40C_1v60 -1.84 ns), so ss_100C_1v60, 0.11 V and 25 C under
  the corner, is slower than it on both counts. HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.2.
- The tree and the port budgets: SKIP_CTS_REPAIR_TIMING = 1, and post_cts.tcl reads the SDC again
  with ::clock_tree_built set (the input and output delays take their reference pin), then repairs
  setup and hold at both corners and legalises (the closing notes of the sign-off tool).
- Synthesis against the slow Liberty (LIB_FILES = SLOW_LIB_FILES: with CORNERS set, LIB_FILES
  serves synthesis alone), no adder map, and the kit's or3, or4, xor3, xnor3 and mux4 cells left
  unused (below). ABC_CLOCK_PERIOD_IN_PS = 13000 (the flow would read the SDC's 13.0 as ps; 10000
  and 9000 gave the same netlist, ABC's speed script does not read it).
- Floorplan from the cell count: CORE_UTILIZATION 45 % of a square core, 5 um margin, placement
  density 0.60. Yosys maps 1761 cells, 15 878 um2 (259 flip-flops); the core is 187.7 x 185.0 um
  (34 713 um2) in a 197.84 um square die. After repair: 2469 cells with 455 tap cells, 20 119 um2,
  58.0 % of the core. One conb_1 (rst_s1's constant D); the KLayout deck (npc.2 among its rules)
  finds nothing beside it, so no padding was needed.

Runs (all on 22 Dec 2026; the flow by hand is `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/pll_ctrl/config.mk` from build/flow):
1. 05:55 to 06:00, stock synthesis (tt Liberty, the kit's full-adder map): setup -8.05 ns at slow.
   Cause: the lock detector's window sum (fg_s2 through gray2bin, the two edge differences, their
   sum, the window count, werr and sum_n to sum and good) ran through eight fa_2 ripple carries
   of 0.77 ns each at slow; ABC mapped against tt, where the same netlist had +1.83 ns unplaced
   (slow is about 2.1 times tt). Synthesis check alone (OpenSTA on 1_2_yosys.v, no wires):
   -11.14 ns at slow.
2. 06:01 to 06:07, synthesis against ss_100C_1v60 and no adder map (unplaced +0.28 ns): routed,
   -0.45 ns at slow (sum[0]); the repair after the tree and after global routing could not close
   it. The path's slowest cells: or4_4 (1.16 to 1.22 ns), or3_4 (0.84 to 0.95), mux4_2 (1.14),
   xor3_2 (0.93).
3. 06:08 to 06:14, those cells left unused (unplaced +1.08 ns): routed, setup +0.54 ns at slow
   (sum[0] again), hold +0.105 ns at fast, no DRC violation. Tried and left: SWAP_ARITH_OPERATORS
   with OPENROAD_HIERARCHICAL (the stock gcd's) gave -3.63 ns unplaced.
4. `signoff sim signoff/powlo.toml flow --out build/signoff/flowsim` (06:16 to 06:22, 6.0 min)
   and `--out build/signoff/flowsim2` (06:38 to 06:45, 6 min 57 s, three or four other helpers'
   ngspice processes running): the same figures to the last digit, the three rows met:

| figure | value | from |
|---|---|---|
| setup_slack_ns (slow, ss_100C_1v60) | 0.5394 | sum[0]: the window sum again |
| hold_slack_ns (fast, ff_n40C_1v95) | 0.1052 | removal of rstn_i at sum[4]; D pins 0.14 (fg_s2) |
| drc_violations (detailed router) | 0 | 5_route_drc.rpt; the KLayout deck 0, antennas 0 |
| setup slack at fast; hold slack at slow | 1.6437; 0.2904 | |
| setup at ss_n40C_1v60; at ss_n40C_1v76 | -1.8389; +1.1545 | the bracket of slow_cold, below |
| cells (of them tap cells); area | 2469 (455); 20 119 um2, 58.0 % of 34 713 um2 | the flow's final metrics |
| power at tt; slow; fast (mW) | 2.06; 1.63; 2.37 | OpenSTA's default activity |

   The ports' own slacks at slow: band, hold, icp and pe_clr 1.20 ns and more (band[4], the
   0.15 pF load, is the least), reg_rdata 1.90 ns, the bounds 1.19 ns (rst_n to fgray's clears)
   and 1.38 ns (win_lo, win_hi, pe_wide to their first flip-flops), the Gray crossing 4.32 ns
   (rcnt[7] to rg_s1[7], 0.87 ns of its 5.5). check_setup is clean at every corner (no unclocked register, no unconstrained
   endpoint, no loop). The flow's own final report (slow and fast in one session) gave the same
   worst setup, 0.54 ns, and hold 0.096 ns against this session's 0.105.
   `--out build/signoff/flowsim3` at commit 00f5ed5 (06:46:37 to 06:53:18, 6 min 41 s) and
   `--out build/signoff/flowsim4` at commit d475d8a, the branch's last flow sources (07:01:54 to
   07:08:23, 6 min 29 s, load average 4.7 to 5.2), printed the same figures to the last digit,
   the three rows met.
5. The fresh clone (`git clone /work/wt/flow /tmp/flowclone`, commit 2d46038; `env -i
   HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME make -s flow-bench`, 06:22
   to 06:29): the same figures, 382.6 s wall with a load average of 3.8 to 4.8 on the 8 cores;
   again at commit f4dbbf1 (07:09:06 to 07:15:36): the same figures, 389.8 s wall, load average
   4.7 to 5.4.
   Nothing was written under $FLOW_HOME (find -newer after each run); in the empty HOME the tools
   left only their own empty settings folders (.klayout, and .local/state/yosys/history).

slow_cold (ss, 1.71 V, -40 C), where the operating range reaches, is no row of the logic's, and
the kit has no ss library there. Its neighbours bracket it: ss_n40C_1v60 (0.11 V under) leaves
-1.84 ns, ss_n40C_1v76 (0.05 V over) +1.15 ns; in between, by the supply alone, about +0.2 ns, an
estimate and no measurement. Attempt (06:29 to 06:37): a third corner, ss_n40C_1v60, repaired
with the others and synthesis against it: -2.02 ns there, and slow fell to -0.19 ns. The path is
the RTL's: the window sum (gray decode, two differences, their sum, the saturating window count,
the error and the running sum, and the compare to lock) in one 13.0 ns cycle. It is reported, not
mended here (the RTL is left as it is): a register after dedge would split it, at one cycle more
of latency in every count, which the logic bench would have to see again. (Mended since: section "The
logic at slow_cold: the window-sum path split", below.)

A second attempt (06:54 to 07:01, FLOW_VARIANT m1 by hand): SETUP_SLACK_MARGIN 1.0 in place of
0.2, so that the repair pushes the slow corner further: slow +0.51 ns, ss_n40C_1v60 -2.15 ns,
ss_n40C_1v76 +1.38 ns, fast hold +0.138 ns, no DRC violation: no gain (the repair can size and
buffer, not shorten the path), so the margin stays 0.2.

The flow's `make lvs` fails as installed: KLayout stops reading the concatenated netlist
(6_final.cdl with the platform's sky130hd.cdl) at "Can't find a value for a R, C or L device"
(run of 06:23, exit status 2). No row asks for the logic's LVS, so nothing stands in for it here;
a check of the routed logic would take Magic's extraction of 6_final.gds against 6_final.v in
netgen.

Power here is not the power row's: the flow's clocks are their fastest (fb_half at 11.0 ns) and
OpenSTA's default activity (0.1 of the clock's rate at the inputs) is no measured activity. Of the
2.06 mW at tt, the clock tree takes 0.92 mW and the flip-flops' own internal power 0.92 mW, both
set by the clocks rather than by the data; the architecture's budget for the logic is 1.0 mW.

## The logic at slow_cold: the window-sum path split

Cause. The flow bench on main (`signoff sim signoff/powlo.toml flow`, 22 Dec 2026 07:15 to 07:22)
met its rows (setup 0.4684 ns at ss_100C_1v60, hold 0.1164 ns at ff_n40C_1v95, 0 DRC) but left
setup_slack_ss_n40c_1v60_ns = -1.9438 (setup_slack_ss_n40c_1v76_ns +1.2358), the kit's two
libraries that bracket the operating range's slow_cold (ss, 1.71 V, -40 C). The worst path ran in
one 13.0 ns cycle from the Gray copies after their synchronisers (fg_s2) through gray2bin, the two
edge differences and their sum (dedge), the search's window count, its error and the |error|
compare to srch_result (the lock detector's window count, werr, sum_n and the compare to lock
were its twin): 13.4 ns of data path after the clock's 1.75 ns.

Fix (attempt 1, met; commit 1f84cae). A register after dedge: `dedge_r` and, beside it, `gap_r`
(dedge >= GAP_EDGES), so that the decode and differences take one cycle and the counts that add
them up the next. Every count reads `dedge_r` and `gap_r`, so each fb edge still lands in exactly
one window and a clk gap still voids the window that counts its edges. The search keeps SETTLE at
8 cycles and 136 cycles a decision (its first counted edges are now those of the fifth cycle
after a band change, the sixth before; the bank settles in a few ns). The lock detector's windows
start one cycle later (ph_start + 1; count windows from acq_wait + 1), so that the first count
window holds the edges it held before and the acquisition budget is kept whole: lock rises 421
cycles after a release instead of 420. The logic's document, "pll_ctrl: the logic of the
synthesizer", gives the accounting in its section "Timing".

Runs (22 Dec 2026):
- `make -s logic-bench` (07:24 on the tree committed as 1f84cae, 07:29 on that of cd2c5a6): failures = 0, every case passing;
  R1 as before (kept code the nearest in 362 of 468, one off in 106, search at most 954 cycles);
  lock_from_cold worst 1529 cycles (1528 before), 421 cycles after the release in every run.
- The planted fault lock-sum, remade on the new RTL (hunks at lines 396 and 421, its header kept):
  in a patched copy `make -s logic-bench` (07:29): failures = 2 (rule3_drop5, ref_stop), as before.
- `make -s logic-power` (07:25): logic_mw = 1.118 (internal 0.997, switching 0.121), 1384 cells;
  the same target at 86c444a, the RTL before the register (07:26): 1.499 (internal 1.189,
  switching 0.311), 1353 cells. The flip-flops' part rose by 0.03 mW (sequential 0.912 against
  0.881 mW, an OpenSTA session on each folder's netlist and activity file); the combinational part
  fell from 0.619 to 0.206 mW. The Verilator activity annotates only the registers (22 % of nets);
  OpenSTA propagates the rest, and without the register the adders after the XOR decode took that
  decode's propagated activity, where now they take the annotated `dedge_r`, which holds steady
  in lock. Read as a change of estimate, not a measured saving.
- `signoff sim signoff/powlo.toml flow --out build/signoff/cold1` (07:24:53 to 07:33:11, 8.3
  minutes, 2 threads, a model run beside it), the three rows met:

| figure | this run | main, 07:15 |
|---|---|---|
| setup_slack_ns (slow, ss_100C_1v60) | 1.2155 | 0.4684 |
| hold_slack_ns (fast, ff_n40C_1v95) | 0.1337 | 0.1164 |
| drc_violations; KLayout; antennas | 0; 0; 0 | 0; 0; 0 |
| setup_slack_fast_ns; hold_slack_slow_ns | 1.6647; 0.3389 | 1.6776; 0.3019 |
| setup_slack_ss_n40c_1v60_ns | +0.3041 | -1.9438 |
| setup_slack_ss_n40c_1v76_ns | +1.2066 | +1.2358 |
| cells (tap cells); area; core; utilisation | 2310 (461); 18 090 um2; 35 569 um2; 50.9 % | 2439 (461); 19 172 um2; 35 396 um2; 54.2 % |
| power at tt; slow; fast (mW, default activity) | 2.3152; 1.83; 2.67 | 2.2323; 1.77; 2.57 |

  The worst paths now (the bench's own timing logs and OpenSTA sessions with the same script's
  settings on the same routed design, 07:33): at ss_n40C_1v60 the register bus, reg_addr with
  its 4.0 ns input budget, through the request decode to srch_result, +0.30 ns; the count's two
  halves +2.80 ns (the decode to `dedge_r`) and +1.77 ns (`dedge_r` to the lock detector's
  good[0]). At ss_100C_1v60, rst_n's 2.0 ns bound to the fb_half counters' clears (rgray, +1.22)
  and band[4] (+1.23); the halves +4.28 and +3.22. At ss_n40C_1v76 the same rst_n bound (+1.21;
  +1.24 before, so that figure moved with the placement only) and band[4] +1.49; the halves +5.60
  and +4.88. Hold at fast: rg_s2[3], a synchroniser's D pin.
- `signoff sim signoff/powlo.toml model --corner tt --out build/signoff/mtt` (07:24:55 to
  07:30:31, 2 processes), against the clean tt run of the model bench of 04:57: lock_us 20.8967
  (20.8831), lock_us_150 20.3743 (20.3610), lock_us_154 18.1083 (18.0953), r6_relock_us_max
  8.2082 (8.1947): each one clk_logic cycle later (13.7, 13.3, 13.0 and 13.5 ns), the register's.
  relock_us 1.2042, relock_us_up 1.1988, relock_band_changes 0 and every r6 count (128 runs, 0
  failed, 1 band change each) unchanged. Every other figure the same but the run's own minutes and
  speeds (fit_minutes 3.60 against 14.34, noise_minutes 1.71 against 9.41, the machine less
  loaded) and four figures the clean run's bench did not print yet (kvco_lock_max_mhz_v 134.51,
  kvco_lock_min_mhz_v 95.90, pn_100khz_dbc_hz -95.14, pn_10mhz_dbc_hz -125.13).

- Again at b413d9c, the branch's last RTL (comments changed since 1f84cae): `signoff sim
  signoff/powlo.toml flow --out build/signoff/cold2` (07:34:14 to 07:38:41): every figure the same to
  the last digit, the three rows met. `make -s logic-bench` there (07:34): failures = 0;
  `verilator --lint-only -Wall rtl/pll_ctrl.sv` clean.

slow_cold itself still has no library; with both neighbours now positive (+0.30 ns at 1.60 V,
+1.21 ns at 1.76 V) the corner between them is bracketed from both sides with margin.

### Integration of issue 4/4 (22 Dec 2026)

- The logic's power estimate stopped with "no lock within 40 us of reset release" once the
  branches were joined (`make logic-power`, 06:50). Cause: the join of faultsa gave the logic
  bench's `Corner` a field for the pump's share on the filter, and the power driver's tt corner,
  written before it, left that field at zero, so its pump gave no current. Fix: the driver's tt
  corner carries the bench's tt share, 0.616 (bbbb5b6); logic_mw 1.4993 at tt then, 1.118 after
  the edge register (CI run of 9d8f4d9).
- The planted faults would have taken the whole run near 70 minutes: the faults check gives each
  fault signoff's cores divided by the number of faults (8 / 5 = 1), and the pump-mismatch fault's
  90 samples took 30 minutes on one core (06:17). Fix: `make test` runs the synthesizer's signoff
  with -j 10 (two cores a fault); in the CI run of 9d8f4d9 the faults took 15.4 minutes and the
  whole run 55 min 40 s.
