# Bias generator, window comparator and hold switch: design notes

Cells: `cells/bias.sp`, `cells/window_comp.sp`, `cells/hold_switch.sp`. Bench module:
`benches/blocks.py` (`measure(run)`; runs alone as `python3 benches/blocks.py` under signoff).

## What was built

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

### vmid and the thresholds: what was chosen and why

They are taps of a string whose top tap is held at the bandgap voltage, not a divider of vdd. A
divider of vdd moves 45 mV at vmid with the +-5% supply and moves the window with it; the
oscillator's tuning range (0.5 to 1.3 V) and the band plan are absolute voltages, so absolute
thresholds keep the window where the bands are. Over the corners the taps move +-3 mV (vmid
0.8968 to 0.9009 V over -40..125 C at all three processes). The cost is 80 uA through the string
(0.14 mW), needed anyway for vmid's 5 kOhm limit.

## Figures

Command (with the scratch config described in the brief, deleted afterwards):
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

### Icp x R1 flatness (ideal x8 pump mirror, R1 = res_high_po_1p41 l 49.5 um, 11.7 kOhm)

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

### Other checks (scratch decks, not in blocks.py)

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

## Design failures and fixes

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

## Open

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
