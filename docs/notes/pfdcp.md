# Detector, pump and filter: design notes (pfd, cp, lpf, bench pfdcp)

Figures name the run that made them. `signoff sim signoff/powlo.toml pfdcp --corner X` runs the
bench; the nominal run (SIGNOFF_SEED empty) prints every figure, each mismatch sample only
`static_phase_error_ps` and `points_per_s`.

## pfd (cells/pfd.sp)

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

## cp (cells/cp.sp)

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

## lpf (cells/lpf.sp)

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

## Bench (benches/pfdcp.py)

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

## Results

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

Cost (this machine, shared by five helpers): the zero-charge deck is 3500 to 4100 points in 14 to
20 s, 200 to 310 points a second; a mismatch sample takes about 20 s, a nominal run about 4.5 min
(oscillator runs for Kvco 50 s, balanced runs 90 s, DC and AC 3 s). One corner with its 30 samples
is about 15 CPU-minutes; the three corners took 23 minutes of wall time on 2 cores.

## Open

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


## Design failures and fixes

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
