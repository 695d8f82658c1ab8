# Divider chain: notes (cmldiv_a, cmldiv_b, cml2cmos, tspcdiv, benches/chain.py)

Chain: tank -> cmldiv_a (/2) -> cmldiv_b (/2) -> cml2cmos -> tspcdiv x3 -> fb (f/32).

## Design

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

## Measured (signoff sim signoff/powlo.toml chain --corner X)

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

## Design failures and fixes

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

## Open

- The fb/2 tspcdiv's state-dependent load makes fb's period alternate by about +-5 ps (+-0.03
  tank periods at 5.5 GHz): phase modulation at fref/2 at the detector. Estimate, not simulated:
  4.7 mrad at the detector, x32 at the output, through the closed loop at 75 MHz (fc 2.8 MHz,
  poles 14 and 56 MHz: about x0.005) is under 1 mrad, a spur near -68 dBc at +-75 MHz. A buffer
  on fb before the fb/2 divider would remove it if the loop bench shows otherwise.
- Divider phase noise has not been measured (.noise on the chain); its jitter budget is 0.35 ps
  together with converter and detector. The chain uses 3.9 mW of its 10.5 mW: current can be
  added to cmldiv_a if its noise needs it.
