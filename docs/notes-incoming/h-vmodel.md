# The model on the oscillator's varactor network (row model_agreement)

Incoming notes for the design notes, "The model" and "Model against transistors on the step (row
model_agreement): attempts". Runs on commit 042f654 (baseline) and 46069b6 (the change), 23 Dec
2026; scratch decks on the corner's netlist (cells.spice and header.spice of the runs named), with
the kit's .spiceinit, in a folder outside the project.

## The cause, measured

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

## The block and its fit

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

## Attempts (loop.step_error_pct, goal 10 %, row limit 20 %)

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

## Other rows of the model bench at tt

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

## Open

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

## Proposed review-table line

| Model on the varactor network (issue "The oscillator drawn", part 2) | loop.step_error_pct at tt, slow, fast, goal 10 % (row model_agreement, limit 20 %) | tt 10.06 % on 46069b6 (18.16 before), 10.70 % recomputed with the final fit rule (091cd24); slow 10.44 % (46069b6's rule), fast 15.53 % (final rule), both estimated | loop bench tt on 46069b6, 23 Dec 01:52 to 02:35; the rest scratch estimates on the same or the CI start's transistor steps; CI to confirm |
