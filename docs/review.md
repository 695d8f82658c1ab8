# Powlo review table

Each finding of the project's reviews, the test or run that answers it, the result, and the run
that made it. Two whole runs are named below, each one `signoff run signoff/powlo.toml` (the
README's test command, through `.ci/run`) on a clean clone with an empty HOME, eight cores:
- **first CI run**: commit 25ebd37, 20 Dec 2026 (the whole loop on transistors);
- **earlier CI run**: commit fcbbfc0, 20 Dec 2026, started 17:08 (this issue, pump at code 7;
  SIGNOFF FAIL: the loop bench timed out);
- **CI run**: commit 495c45b, 20 Dec 2026, started 22:18, 93 min 41 s, SIGNOFF OPEN (this issue,
  pump at its design code 12); its figures are in `build/signoff/powlo/spec/BENCH/CORNER/command.log`
  of that clone.
Other runs are `signoff sim signoff/powlo.toml BENCH --corner X` of the same day, named with
their hour: the loop bench at tt of 15:52 (cells with the new pump, before the oscillator's tail
filter) and the pfdcp bench at tt of 18:32 (with the balanced deck's fix) are named where used. Corners: tt; slow = ss, 1.71 V, 125 C, high R and C; fast = ff, 1.89 V, -40 C, low R
and C. Up to the third review's section, everything is schematic with estimated wire loads; from
it on, the three drawn blocks are their extractions (that section's header).

## Design review of the plan, before any circuit (findings R1 to R7)

| finding | test or run | result | run |
|---|---|---|---|
| R1 band search too slow and too coarse | (a) logic bench, case R1: the three corners' tuning laws, fref 146.25 to 153.75 MHz in 0.1% steps, three random counter phases each (fixed seeds); (b) model.lock_us at 146.25, 150 and 153.75 MHz at every corner, with the real logic | (a) 468 searches: kept code the nearest in 366, one off in 102, further in 0; at most 954 cycles (limit 1000). (b) lock_us 19.72 / 21.53 / 21.53 us (tt / slow / fast; worst of the three references; row 25); every run passes the lock check (frequency within 10 ppm, phase within 10 ps of settled, while lock is high) | (a) logic bench in the CI run; (b) CI run, model bench |
| R2 the tail-less divider's clock sits at the tank's DC level | (a) chain bench, nominal run: an ideal differential sine at common mode vdd, 200 mV a side, 3.8 to 6.2 GHz in 0.2 GHz steps, into cmldiv_a, cmldiv_b, cml2cmos and three TSPC stages, counting cycles and reading the supply current; (b) row divider_chain: the oscillator driving the real chain at code 0 / vtune = vdd, code 31 / vtune = 0, code 16 / vmid | (a) divides by 32 over the whole sweep at all three corners: sine_fmin_ghz 3.8, sine_fmax_ghz 6.2, sine_fails 0; chain current 2.18 / 1.85 / 2.57 mA (tt / slow / fast). The oscillator spans 4.16 to 5.45 GHz over the corners (vco bench), inside the sweep. (b) miscounts 0 at tt, slow and fast | first CI run, chain bench |
| R3 loop-gain spread (block parts) | (a) Icp x R1 of the bias cell and the pump (code 7) with the filter's own res_high_po, at -40, 27 and 125 C, in the pfdcp bench's nominal run; (b) AC run of lpf with the varactors' load at each corner; (c) Kvco over vtune 0.5 to 1.3 V at every lock point, vco bench | (a) tt 4.667 / 4.679 / 4.674 V; slow 4.674 / 4.694 / 4.696 V; fast 4.649 / 4.661 / 4.661 V: all within 4.649 to 4.696 V, +-0.5% about 4.672 V (budget +-5%). (b) zero / second pole / third pole: tt 0.572 / 12.05 / 68.5 MHz; slow 0.426 / 9.27 / 51.5 MHz; fast 0.777 / 15.3 / 89.1 MHz. (c) Kvco 114.8 to 140.8 MHz/V (tt), 114.7 to 142.9 (slow), 110.6 to 132.6 (fast): within the 90 to 150 MHz/V budget | first CI run, pfdcp and vco benches |
| R3 (model part) | model: bandwidth and phase margin at every lock point (each band at vtune 0.5, 0.7, 0.9, 1.1, 1.3 V within 4.68 to 4.92 GHz; local Kvco over +-0.05 V; Icp from the fitted tables at the pump code the logic's register holds at reset, 12, times the share of its charge that stays on the real filter, cp.share; the detector's half-period delay included) | 45 / 40 / 54 lock points (tt / slow / fast): bandwidth 2.32 to 3.08 / 2.29 to 3.23 / 2.17 to 2.80 MHz (row 2 to 4); phase margin at least 59.12 / 56.54 / 58.18 deg (row 50); cp.share 0.608 / 0.635 / 0.572. Lowest bandwidth at fast: band 25, vtune 0.5 V, 4.700 GHz, Kvco 104.0 MHz/V, Icp 427.1 uA on the filter | CI run, model bench |
| R4 band span margin for its own corner shift | vco bench: fmax at slow and fmin at fast with at least 0.5% margin | fmax 5.0585 GHz at slow (2.81% over 4.92); fmin 4.5815 GHz at fast (2.10% under 4.68); tt 6.65% / 6.96% | first CI run, vco bench |
| R4 (model part) | model lock at 153.75 MHz on slow and 146.25 MHz on fast (all three references at every corner), printing the locked vtune and the comparator state | slow at 153.75 MHz: band 2, vtune 0.843 V, win_lo 0, win_hi 0; fast at 146.25 MHz: band 28, vtune 0.856 V, win_lo 0, win_hi 0; every corner and reference locks with the comparator in range (vtune 0.76 to 1.03 V) | CI run, model bench |
| R5 the spur figure read the pump node | (a) pfdcp prints A1 on both nodes; (b) the typical whole loop's output sideband at +-150 MHz (tank zero-crossing phase over the locked 0.5 us) against pfdcp.spur_dbc | (a) A1 on vtune 1406 / 1491 / 1316 uV, on vctrl 3514 / 4473 / 2945 uV (tt / slow / fast); spur_dbc from vtune -64.3 / -63.4 / -65.7 dBc. (b) the locked loop's sideband at +-150 MHz is -89.5 dBc at tt (-76.3 slow, -95.8 fast), below pfdcp.spur_dbc's -64.3 dBc (tt): the bench figure is the pessimistic one, as intended. The loop's oscillator is in a different band from the pfdcp bench's Kvco run (14 against 21 at tt: the pfdcp bench's oscillator carries no buffer or divider load), which moves Kvco only through f cubed | first CI run, pfdcp and loop benches |
| R6 hold release trips the window comparator | (a) logic bench, case R6: win_hi for 5, 20 and 60 cycles at a release and 3.1 us after it, and 80 cycles (a genuine trip); (b) model at every corner: locked, the reference stepped so the band in use needs vtune 50 mV past the window on each side, the divider's phase set to k/64 at the hold (64 release phases a side) | (a) no band step for 5, 20, 60 cycles; one step and lock for 80. (b) 128 runs a corner, exactly one band change in every run; slowest relock 7.99 / 8.20 / 8.24 us (tt / slow / fast). The band override cannot set this case (with override on, the logic takes no band step), hence the reference step | (a) logic bench in the CI run; (b) CI run, model bench |
| R7 the benches may not fit CI | points a second and minutes for each bench and corner, measured in each CI run: `docs/cost.md` | the first CI run took 72 min 48 s (over the 70-minute target); the earlier CI run timed out the loop bench at 100 min; the CI run took 93 min 41 s (L6 below) | first CI run; earlier CI run; CI run |

## Second review of the plan (three cases, read from the plan)

Each case held for the plan as written; its rule is in the logic's document (docs/logic.md,
"Rules added by the second review of the plan"), with how the RTL meets it.

| case | what held | test or run | result | run |
|---|---|---|---|---|
| 1 lock detect rises after every band search | four 32-cycle windows resolve only 0.78% while the search leaves the oscillator within about 0.3% at vmid, so lock would rise whether or not the loop acquired | (a) logic bench, case L7_pump_dead: pump dead after release, band residuals +-0.05, 0.15, 0.29%, three phases, three corners' laws, 45 us each; (b) the model's lock check on every lock_us run (lock high while the frequency error is over 10 ppm or the phase error more than 10 ps from settled fails the figure) | (a) lock high in 0 of 54 runs (with the phase checked over 4 windows only, 12 of 54: hence 12 phase-clean windows, design notes, "The logic (pll_ctrl)", design failures); (b) no run failed the check at any corner | (a) logic bench in the CI run; (b) CI run, model bench |
| 2 cold start assumes the bias is ready in 1 us | no bench measured start-up | bias_ready_ns (the architecture, Figures) from 10 ns and 10 us supply ramps and pd release, printed by the model bench; the sequencer's wait set from the slowest; the model gives no fb before the measured start | bias_ready_ns 2007 / 2521 / 1578 ns (tt / slow / fast; pd release the slowest start at each); the logic waits 240 cycles, 3.12 us at the highest reference, 24% over slow; with the first 110-cycle wait the model's search at slow kept a code two off and locked in 28.3 us, now 21.53 us | CI run, model bench; the 28.3 us from the model bench at slow, 16:00 |
| 3 the running sum cannot return after a loss of lock by count | nothing in the plan cleared the running sum | logic bench, case rule3_drop5: five reference edges dropped while locked, comparator in range, at each corner's law | lock falls and returns after 5.68 us, no band change, no search, at all three | logic bench in the CI run |

## Review of the first landing (L1 to L8 and the lesser points)

| finding | test or run | result | run |
|---|---|---|---|
| L1 the pump's matching loop integrates the PLL's own phase error | (a) pfdcp: a recovery deck on the real filter, 1 us with ref 1 ns ahead, then fb at the filter's own zero-charge offset: the zero-charge offset 0.5, 1 and 2 us later against the undisturbed zero on the filter (moved with vctrl as the held deck's zero moves); (b) the locked transistor loop's phase error in two successive windows (loop bench, cold lock, last 0.3 us in two halves) against the detector and pump bench's zero at vctrl 0.9 V; (c) the inverted matching loop as a patch (signoff/faults/pump-matching-inverted.patch) applied by hand to a copy at tt | (a) -19.9 / -21.6 / -25.3 ps against -10.8 (tt), -9.3 / -7.4 / -5.9 against -25.3 (slow), -21.8 / -31.4 / -31.3 against +12.6 (fast): 14.2 / 18.8 / 42.6 ps off at worst, not recovering within 2 us. (b) windows -16.93 / -16.69 ps (tt), -44.46 / -42.81 (slow), +6.35 / +2.74 (fast): within 5 ps of each other at every corner, but against the zero on the filter (-10.1 / -25.2 / +15.7 ps) 6.8 / 19.3 / 9.4 ps off, and at slow the step process sat at -16.4 ps before its step and -35.6 ps 1.1 us after it: the locked offset follows the acquisition's history by up to 28 ps, unmet at slow. The share of a pulse's charge that stays on the filter (0.55 to 0.64, design notes, "cp", Choices) also sets the filter's zero apart from the held one (-4.4 against -10.1 ps at tt). (c) with the patch the zero-charge search cannot bracket the offset at vctrl 0.5 V (zero near -143 ps): the pfdcp bench ends with an error, which is no catch; not in the configuration (pending fault-pump-mismatch) Attempt 3 (the follower and the sense on vctrl's 52 ns mean): the recovery came to 7.5 ps off at slow but the pump's share on the filter fell from 0.63 to 0.48 (a quarter of the loop's gain); reverted. The CI run of e14686d, step process from its lock point: at slow -39.7 ps before the step and -27.1 ps 1.1 us after it; windows unchanged; unmet at slow (pending review-L1). The CI run of 48c1045 (plain decks, the varactors' attempt 3): (a) -19.8 / -21.4 / -25.1 ps against -10.8 (tt), -9.5 / -8.0 / -6.9 against -25.2 (slow), -10.4 / -14.1 / -23.6 against -0.1 to -2.0 (fast): offset_recovery 14.0 / 17.8 / 21.6 ps; (b) windows -13.78 / -13.61 (tt), -27.17 / -37.06 (slow, 9.9 apart), +2.83 / +2.66 ps (fast) against the zero on the filter -10.07 / -25.03 / +2.09 ps: unmet at slow | (a), (b) CI run, pfdcp and loop benches; (c) pfdcp deck by hand at tt, 16:40 (code 7); attempt 3: pfdcp at slow in a scratch worktree, 21 Dec 2026 03:22; CI runs of e14686d and 48c1045 |
| L2 bandwidth near 2.0 MHz at the lowest-gain lock points; chords hide it | the model fitted from local slopes (+-0.05 V about each lock point) on the oscillator with buf50 and a dividing cmldiv_a (each band at vtune 0.45 to 1.35 V in 0.1 V steps, one transient a point), with the share of the pump's charge that stays on its real filter (cp.share) | with the share measured, code 7 gave 1.52 to 1.99 MHz at tt (model at tt on the tt fit, 21:00): the default pump code moved to 12 (one register value, no band table). With it: lowest local Kvco at a lock point 100.2 / 96.4 / 104.0 MHz/V (tt / slow / fast); bandwidth at least 2.32 / 2.29 / 2.17 MHz, phase margin at least 59.12 / 56.54 / 58.18 deg: every lock point within 2 to 4 MHz and over 50 deg | CI run, model bench |
| L3 1.8 V devices past their rated voltage | row device_voltage: vco.max_device_v over every band at vtune 0.5 and 1.3 V, 45 devices of vco, buf50 and cmldiv_a | 1.869 / 1.791 / 1.938 V (tt / slow / fast; row 1.95; the old cell 2.237 V tt, 2.498 V fast); the worst is an on bank switch (band 31, vtune 1.3 V), 12 mV under the limit at fast. chain and pfdcp re-run for the moved bands: below | CI run, vco bench |
| L4 bias ready measured on the wrong output | bias_ready_ns, the last of ib_cp (2%), vmid, vth_lo, vth_hi (5 mV), vb_div (2%) and the tank's swing, from 10 ns and 10 us ramps and pd release | 2007 / 2521 / 1578 ns (tt / slow / fast), pd release the slowest (the filter's C1 charging through the hold switch pulls vmid); the logic waits 240 cycles (3.12 us at the highest reference). The tank's part reads the oscillator's whole supply current, buf50's included: a centre-tap ammeter is the right measure (design notes, "The model", Open) | CI run, model bench |
| L5 lock and relock judged against an absolute 50 ps | model: lock and relock end when the frequency error stays under 10 ppm and the phase error within 10 ps of its settled value, lock high | relock_us 1.194 / 1.525 / 0.864 us (tt / slow / fast; row 2.5), no band change; settled offsets in the model -21.4 to +3.1 ps across corners and references | CI run, model bench |
| L6 the benches do not fit CI | the loop's and the model's rows first; no transistor-loop process over 1.8 us (cold lock and step side by side); every other ngspice run at nice 19; every bench's minutes in docs/cost.md | the CI run took 93 min 41 s (target 70): the loop's six processes kept six cores but ran 68 to 83 minutes each under the whole run's load (57 and 61 alone at tt), and the other benches, sharing two cores for those 80 minutes, ended 2 to 12 minutes after the loop. Unmet (pending review-L6) Attempt 3 (the step process 1.6 us from its lock point; KLU in the loop's transients; design notes, "CI time (review L6)"): the CI run of e14686d took 101 min 23 s; KLU gave no speed under the whole run's load and the 1.8 us cold processes (73 to 81 min) stayed the critical path. Three attempts recorded, unmet. The CI run of 3a2f282 took 96 min 9 s and that of 9ad258b, the same work, 69 min 41 s (its loop at 152 to 174 points a second, against 113 to 114 for the fast processes of the run before): the machine's speed alone moves it across the target, so it stays pending. The CI run of 0f92676 (five corners, the drawn blocks extracted): 37 min 6 s, the loop's processes 24 minutes each at 304 to 320 points a second: under 70, off the pending list, as one measurement | CI run; CI runs of e14686d, 3a2f282, 9ad258b and 0f92676 |
| L7 a count cannot tell a dead pump from a lock | the phase check (pe_wide from a latch beside the detector, set by a pulse over 1.0 ns) over 12 windows; logic bench pump-dead case at residuals 0.05, 0.15, 0.29%; lock_us within 25 us | lock high in 0 of 54 pump-dead runs; lock_us 19.72 / 21.53 / 21.53 us; a 0.5% relock keeps lock (peak detector pulse 0.25 ns in the logic bench). The transistor latch is not built yet (pending phase_check) | logic bench and model bench in the CI run |
| L8 the README's main command fails for a new user | `make lock` plots and prints its figures from whatever ran, then names the unmet rows; both README commands on a fresh clone with an empty HOME | `make test` through `.ci/run` on a clean clone of 495c45b with an empty HOME: SIGNOFF OPEN in 93 min 41 s (the CI run). `make lock` on another fresh clone of 495c45b with an empty HOME (20 Dec 2026, 23:56 to 01:06, 70 min 9 s, nothing else running but a one-process diagnostic deck for its first 36 minutes): it ran the loop bench at tt, made docs/img/lock_tt.png, printed the bench's figures (the same as the CI run's at tt: locked, 27.41 mW, step_error_pct 27.51) and its four rows with model against transistors marked UNMET, and exited 1 as its status is the simulation's | CI run; make lock on a fresh clone, 23:56 |
| lesser: hold engaging from a window edge pulls vmid | the loop bench's hold deck: the pump node at 1.35 V and at 0.45 V, then hold | vmid +312 / -376 mV for a few ns, ib_cp -26.7 / +30.6%, back within 1% after 1.2 us (tt); the logic's band step holds 1 us before release; a buffered vmid would remove it (design notes, "hold_switch"; settled in the fourth review, below) | loop bench at tt, 15:52 |
| lesser: comments that said what the circuit does not | cp.sp and cml2cmos.sp comments | vbp in the pump measured 0.57 to 0.59 V at tt (Vsg 1.21 to 1.23 V: the review's "1.0 to 1.2 V" is Vsg), now stated; the converter's input high-pass corner stated near 300 MHz | read |
| lesser: the tuning curves need the divider dividing | the model's oscillator fit runs cmldiv_a dividing (checked within 0.2% at every point) | every point of every band at every corner | CI run, model bench |
| lesser: the pfdcp spur is an upper bound of the output sideband | both printed | pfdcp.spur_dbc -62.32 / -61.91 / -69.07 dBc (tt / slow / fast); the locked loop's output sideband at fref -83.3 / -75.4 / -73.7 dBc, and at fref/2 -68.2 / -72.6 / -67.7 dBc (a cycle-to-cycle alternation of the detector phase, design notes, "tspcdiv", Open) | CI run, pfdcp and loop benches |

## Review of the logic-and-model landing (T1 to T7 and the lesser points)

Runs named here besides the CI runs above: `signoff sim signoff/powlo.toml BENCH --corner X` and
`signoff run signoff/CELL.toml` of 21 Dec 2026 with their hour, and scratch decks on signoff's
corner headers (the design notes give each). Corners fast_hot = ff, 1.89 V, 125 C, low R and C;
slow_cold = ss, 1.71 V, -40 C, high R and C. **CI run of 0f92676**: `.ci/run` on a clean clone with
an empty HOME, 21 Dec 2026, started 23:01 (the three drawn blocks' configurations, then the
synthesizer's on their extractions); the run of 29d1a66 before it (22:20) gave the same figures
but for the detector-and-pump bench, which it ended with an error (design notes, "cp", "The detector-and-pump bench (pfdcp)").

| finding | test or run | result | run |
|---|---|---|---|
| T1 the oscillator's current follows the beta-multiplier; the three corners hide it | ib_vco and ib_buf from core P (8 units of the string current, vref over res_high_po, plus 2 of its PTAT branch); bias operating points at the five corners; rows device_voltage and tank_swing (vco bench) and bandwidth, phase_margin, jitter at all five (model bench) | ib_vco 88.6 / 76.4 / 103.8 / 103.0 / 76.5 uA (tt / slow / fast / fast_hot / slow_cold): +-15.2 % about its centre (before 61 to 177 uA), just past the +-15 % aimed at (the resistor's own corner spread is +-14.3 %); tank swing 746 / 532 / 979 / 915 / 593 mV (row 400); model rows at the five corners: jitter 0.664 to 0.784 ps, phase margin at least 52.84 deg, lock 19.02 to 20.88 us, relock 0.843 to 1.556 us with no band change; bandwidth 2.02 to 3.61 MHz at four corners; bandwidth at fast_hot 1.9914 MHz, unmet. Attempt 2 (varactor group 1 wider) dropped: the model's old pump-on-filter deck found no operating point at slow_cold. Attempt 3: group 1's gate 0.44 vdd (0.47) and its coupling 345 fF (250), group 3 56 um (52), the fixed MIM 345 fF: bandwidth 2.2115 / 2.2112 / 2.0627 / 2.0556 / 2.5538 MHz lowest, 3.4923 highest (slow_cold), phase margin at least 53.09 deg, every oscillator row met at five corners: met | scratch operating points 20:41; CI run of 0f92676 (vco and model benches); model at fast_hot 21:30; CI run of 48c1045 (22 Dec 2026) |
| T2 supply pushing as large as Kvco | every varactor group's gate bias and the off plates' vpl from one 10 uA ladder, each tap through 100 kOhm onto 2 pF (0.8 MHz); gate resistors 5 kOhm; row supply_pushing (10 mV at 20 MHz on every supply, band nearest 4.8 GHz, vtune 0.9 V held) | 15.7 / 25.1 / 8.7 / 7.2 / 32.8 MHz/V (tt / slow / fast / fast_hot / slow_cold; row 40; the review's rerun of the old circuit: -113 MHz/V at DC) | CI run of 0f92676, vco bench |
| T3 the static phase error is met on a bench the locked loop does not reproduce | row locked_phase_error: the cold lock's mean detector phase error over its last 0.15 us (22 reference edges), on the extracted dividers | 18.58 / 38.33 / 1.54 ps (tt / slow / fast; row 50); 13.47 / 37.18 / 2.79 ps after the varactors' change (met). Review L1 stays as recorded (pending review-L1): mismatch is not simulated in the locked loop | CI runs of 0f92676 and 48c1045, loop bench |
| T4 acquisition drives the varactors past their rating | group 3 is a native 3.3 V device (nfet_03v3_nvt) at 0.63 vdd, groups 1 and 2 lvt at 0.47 and 0.72 vdd; row device_voltage over every band at vtune 0, 0.5, 1.3 V and vdd, 1.8 V devices of vco, buf50 and cmldiv_a (extracted) | 1.851 / 1.755 / 1.931 / 1.924 / 1.771 V (tt / slow / fast / fast_hot / slow_cold; row 1.95; before 2.41 V at vtune 0, fast); group 3's gate to channel 1.526 / 1.402 / 1.655 / 1.640 / 1.405 V (a 3.3 V device, printed, not a row) | CI run of 0f92676, vco bench |
| T5 the phase check exists only in the logic and the model | cells/phase_check.sp (RC timer onto an lvt gate, a ratio trip, a latch) beside the pfd on top/powlo_analog.sp, a matched one on upb/dnb; row phase_check_width (deck pcheck: the pfd's own drive, a bisection on the pulse width, the clear checked on every try); the model bench measures the width at its corner; the logic bench's pump-dead case at the narrowest and widest measured widths | width 1.015 / 1.181 / 0.855 / 0.859 / 1.130 ns (tt / slow / fast / fast_hot / slow_cold; row 0.8 to 1.25); pump-dead case 108 runs, lock high in 0, logic bench failures = 0; the model at tt took 1.0145 ns, lock_us 19.721 (before, with the stated 1.0 ns: 19.72) | CI run of 0f92676 (pcheck, logic and model benches); logic bench 20:47 and model at tt 20:47 to 20:53 on the phase check's branch |
| T6 cmldiv_b's clock switches return to vss through the guard ring | redraw: a 1.2 um metal2 vss track over the switch row carrying the port, each source up to it on a strap, tied to both spines; attempt 3: a second contact column on each switch source (the switch rings moved out 0.36 um a side, the switch still w 4, one finger, the schematic unchanged); each switch source's resistance to vss by Magic's extraction with resistance; the block's sensitivity row | 16.04 to 16.24 Ohm, under 20: met (127 to 138 at first, 23.31 to 23.45 after the redraw; the drawn metal and cuts 1.28 to 1.48 Ohm of it); attempt 2 (w 5) read 91 Ohm by the same extraction and cost 30 mV at slow, reverted; sensitivity 50 / 65 / 57.5 mV (row 300), as before; divider chain at tt 0 miscounts; cmldiv_a's switches 11.8 to 11.9 Ohm | Magic 22 Dec 2026 01:11 (cmldiv_b, drawing of ef59951), 21 Dec 19:46 (cmldiv_a); signoff run signoff/cmldiv_b.toml -j 1, 22 Dec 01:05 and 01:14; signoff sim chain --corner tt, 01:11; CI run of 48c1045 (cmldiv_b SIGNOFF PASS, the chain 0 miscounts at tt / slow / fast) |
| T7 one via cut on every current-carrying terminal | redraw of all three: a via1 column along each source and drain under a metal2 strap, via2 arrays to metal3 rows, rails widened; each terminal's and rail's current at ff, 1.89 V, 125 C on the extracted block against the kit's technology LEF ratings (given at 90 C) taken to 125 C by Black's law with an assumed 0.9 eV (x 0.28; the kit gives no derating) | worst use of a rating 83 % (cmldiv_a: a shared strap of XS5/XS6, 0.58 mA), 88 % (cmldiv_b: a switch drain's four via1 cuts, 0.292 of 0.33 mA), 35 % (cml2cmos); rails 67 / 81 / 32 %; the three blocks SIGNOFF PASS: sensitivity cmldiv_a 57.5 / 132.5 / 35 mV (row 200), cmldiv_b 50 / 65 / 57.5, cml2cmos 110 / 140 / 72.5 (row 300) | scratch decks 19:51 (cmldiv_a), 19:57 (cmldiv_b), 19:29 to 19:35 (cml2cmos); the three configurations in the CI run of 0f92676 |
| lesser: cml2cmos's dummy side has no buffer | the dummy buffer drawn on bd, matched to the real one; inputs' admittance at 1.2 GHz | large signal inp / inn 78.8 / 78.5 uS (59.8 / 68.0 before); small signal 7.27 / 7.15 fF but 57.7 / 34.8 uS (outd unloaded); with the first inverters doubled the slow miss went from 327.5 to 140 mV (the dummy buffer alone: 327.5 mV) | scratch 19:33; signoff run signoff/cml2cmos.toml 19:38 |
| lesser: cmldiv_a's gates contacted at one end | the clock switches' top contacts wired against not, with a lumped gate resistance in the sens deck at slow | wiring the top contacts cost 5.5 fF on each clock node: 192.5 against 177.5 mV at slow, so they stay unwired; the gate resistance is outside the capacitance-only extraction (up to 45 mV at slow by the lumped estimate) | scratch 19:44 to 19:46 |
| lesser: the MIM cells' own wiring capacitance | not rerun: the extraction counts the top-plate exits (9.65 fF across each of cmldiv_a's 200 fF coupling capacitors) | as recorded by the review (about 0.5 % optimistic on the clock swing) | read |

## The last milestone: flow, power, faults, datasheet (issue 4/4)

Run named: **CI run of 9d8f4d9**, 22 Dec 2026, started 07:42, 55 min 40 s, SIGNOFF PASS.

| finding | test or run | result | run |
|---|---|---|---|
| the logic's place and route (rows logic_setup_slack, logic_hold_slack, logic_drc) | bench flow: the OpenROAD flow on sky130hd (slow = ss_100C_1v60, fast = ff_n40C_1v95), OpenSTA on the routed design one corner at a time, the router's DRC count | setup 1.2155 ns, hold 0.1337 ns, 0 DRC (KLayout deck 0, antennas 0); 2310 cells; the flow's `make lvs` fails as installed, no LVS of the logic | CI run of 9d8f4d9 |
| the logic at slow_cold (no row, no kit library) | the same bench at ss_n40C_1v60 and ss_n40C_1v76; the fb edge count registered (dedge_r) to split the window-sum path | +0.3041 / +1.2066 ns (before the register: -1.9438 / +1.2358) | CI run of 9d8f4d9; flow bench on main 22 Dec 07:15 |
| power row "logic included" | the loop bench's own estimate: Yosys to sky130_fd_sc_hd tt, 4096 locked Verilator cycles, OpenSTA report_power at 76.9 MHz; ammeters per block | 26.91 mW = 25.79 + 1.12 at tt; blocks sum to the supply's total | CI run of 9d8f4d9 |
| planted fault: TSPC feedback cut | [[fault]] tspc-feedback, fails spec:divider_chain | caught: 3 miscounts at each corner | CI run of 9d8f4d9 |
| planted fault: bank bit left open | [[fault]] vco-bank-bit, fails spec:band_overlap | caught: -125.9 to -196.5 % at the five corners | CI run of 9d8f4d9 |
| planted fault: matching loop inverted (L1 (c)) | [[fault]] pump-mismatch, fails spec:static_phase_error (the pfdcp search now reaches up to 1 ns where its three runs do not converge; unchanged figures otherwise) | caught: 90 of 90 samples over 50 ps, 88.5 to 249.8 ps | CI run of 9d8f4d9 |
| planted fault: lock sum never cleared | [[fault]] lock-sum, fails spec:logic_bench | caught: 2 failures (rule3_drop5, ref_stop) | CI run of 9d8f4d9 |
| planted fault: lock sum never cleared, remade on the watchdog's RTL | [[fault]] lock-sum (exact lines), fails spec:logic_bench | caught: 1 failure (rule3_drop5); ref_stop no longer catches it, because the watchdog's clear also clears the sum | make -s logic-bench on a patched copy, 22 Dec 20:33 (on 0878597; 20:00 on 0e1905c) |
| planted fault: up and dn swapped at the pump | [[fault]] pump-polarity, own test make sign-bench (benches/sign.sp at tt) | caught: "the loop sign is reversed" (clean: loop_sign 1, +171 mV, 113 MHz/V) | CI run of 9d8f4d9 |
| pump code 0 did not lock cleanly (logic-pump-code-0) | longer acquisition budget and unlock timer at code 0; the logic bench's pump with the measured share | code 0 locks in 23.8 to 28.7 us with a pulse of 3 ps or less; logic bench failures 0 | make logic-bench 22 Dec 07:34; CI run of 9d8f4d9 (logic_bench 0) |
| datasheet with each figure marked model, schematic or extracted | tools/datasheet.py on the whole run's folder | docs/datasheet.md, tables from that run | CI run of 9d8f4d9 |


## Review of the whole-specification landing (V1, V2 and the lesser points)

Runs named here are of 22 Dec 2026, each with its commit and hour: `signoff sim signoff/powlo.toml
BENCH --corner X` (or signoff/vco.toml), `make` targets, and the benches' own functions run at one
corner on signoff's corner headers ("local runs"). The whole CI run's figures are added after it.

| finding | test or run | result | run |
|---|---|---|---|
| V1 lock stays high while the reference is gone | (a) a watchdog clocked by fb_half, cleared by clk's toggle (every 4 cycles, two flip-flops), trips at 16 fb_half edges, clears the lock detector and sets hold asynchronously; ref_lost sticky (address 5); on the return a 1 us hold at vmid in the same band, then release. Logic bench case ref_loss: clk left low and high; stops of 40, 128, 255, 256, 257 fb_half cycles and 50 us; three corners, 146.25 and 153.75 MHz; case ref_loss_no_false_trip; the same with the asynchronous clear removed. (b) row ref_loss_detect at every corner: the model's cold lock at 150 MHz, 1 us in lock, the reference stopped 20 us held low and held high, each with clk left low and high, then 25 us after its return; lock must fall within 5 us and stay low, rise within 25 us of the return, and every cycle after the return with lock high must pass the lock check (10 ppm, 10 ps) | (a) 72 of 72 runs: lock low at most 0.253 us after the last reference edge (limit 1), hold high to the return, ref_lost and lost_lock set, lock back at most 7.23 us after the return (limit 25), no band change or search; watchdog count at most 6 in normal running and start-up (limit 16); with the asynchronous clear removed, 72 of 72 missed. (b) without the watchdog (the logic of 227e4a7) every run fails at every corner (lock high through the stop, vtune at 0 V, 40 to 42 bad locked cycles after the return); with it ref_loss_us 0.2379 / 0.2385 / 0.2375 / 0.2438 / 0.2453 us (tt / slow / fast / fast_hot / slow_cold), hold with lock, relock 6.61 to 6.62 us after the return in the same band, no bad cycle. The flow with the watchdog: setup 0.7791 ns (slow), hold 0.1410 ns (fast), 0 DRC | (a) make -s logic-bench 19:58 and 20:13 (RTL of 0e1905c); scratch copy 20:01; make -s flow-bench at 0878597, 20:26 to 20:33. (b) model bench, `signoff sim ... model --corner X`, commit 3b2b94e, 19:47 to 20:14 (the old logic: commit 6b075a5, 19:21 to 19:27) |
| V2 a lock cannot hold over the die's temperature swing | row temperature_drift: the oscillator bench at -40 and 125 C at tt, slow and fast (every band; design notes, the oscillator, "Temperature after lock (the fourth review, V2): four attempts, row unmet") | unmet, on signoff/pending after four attempts: the kept oscillator drifts 445.9 mV (slow) and 420.6 mV (fast), limit 250; at tt no figure (48 drift runs reach their operating point only by the transient operating point, 22:32). Attempt 3 (varactor biases on an lvt Vgs multiplier) met it, 198.3 / 201.0 / 172.5 mV, but took the model's bandwidth at fast_hot to 1.9002 MHz (limit 2), so it was not kept; attempt 4, 313.4 / 310.1 / 290.0 mV | vco bench on the kept cell, 22 Dec 21:28 to 21:40; attempts: vco and model benches 19:56 to 21:20 |
| lesser: hold engaging on a railed vctrl moved the oscillator's and the buffer's currents | ib_vco and ib_buf off a replica of the string held by its own OTA (vmid stays the string's tap); the loop bench's hold deck from vctrl 0 V and vdd (hold_{hi,lo}_ibvco_pct, ibbuf_pct), five corners | ib_vco and ib_buf at most 0.28 % (fast), under 0.01 % at 1 us (before: -38.0 / +39.4 % at tt); vmid 0.8968 to 0.9008 V; bias_ready_ns 2013 / 2529 / 1585 / 1396 / 2981 (within the logic's 3.74 us); ib_cp, which serves a pump off in hold, back within 1 % in 1.08 to 1.96 us; through signoff at tt hold_hi_ibvco_pct 0.199, hold_lo_ibvco_pct -0.141 | local runs of the hold deck and blocks.measure, commit 7a5458b, 20:05 to 20:15; loop bench at tt, `signoff sim`, 7a5458b, 20:21 |
| lesser: clk_logic and fb_half are dynamic TSPC nodes on the clock tree | cells/clkbuf.sp (two static inverters) after xtref and xtfb; make clkbuf-delay at slow and fast (tt by hand); the SDC's clock-source lines (clkinv_4, measured edge and latency); model bench at tt; flow bench | ref -> clk_logic 0.289 / 0.186 ns (slow / fast, 50 fF), edges 0.15 / 0.11 ns; model rows at tt met (jitter 0.7152 ps, bandwidth 2.2115 MHz, phase margin 56.42 deg); flow setup 0.7773 ns, hold 0.1397 ns, 0 DRC; ss_n40C_1v60 (not a row) -0.3353 ns, open | make clkbuf-delay 19:46; model bench at tt, commit 1bfbc3b, 20:04 to 20:21; make -s flow-bench at the merge of 848828a, 20:40 to 20:49 |
| lesser: the logic's power taken before place and route at 150 MHz | benches/logic_power.py on the routed design (the OpenROAD flow, its extraction, Verilator activity at 153.75 MHz set on the routed nets by name), run by the loop bench at tt | 2.451 mW at tt (was 1.12 mW before place and route); the loop bench with it not yet run | make logic-power on the merge of 848828a, 20:51 to 20:57 |
| lesser: the logic bench compares the bare phase error with the measured width, which includes the reset pulse | the bench's phase check as the loop model's: each pulse is the phase error plus the detector's reset pulse, each corner's width and reset pulse from the CI run of 9d8f4d9 (trip at 0.717 / 0.800 / 0.625 ns, tt / slow / fast); pump-dead case at the fast and slow widths with their own reset pulses | every case passes (L7_pump_dead 108 runs, lock high in 0; relock_0.5pct peak pulse 0.27 ns, lock kept) | make -s logic-bench 19:58 (RTL of 0e1905c) |
| lesser: the gap detector's mod-256 differences miss a stop of a multiple of 256 fb_half cycles and skew a search count | every stop longer than 19 fb_half cycles trips the watchdog, whose return voids the search window (or restarts its wait) or ends the run in a hold; the gap detector keeps the short stops (under 30 edges a counter); case ref_loss at 128, 255, 256 and 257 fb_half cycles | caught in every run (lock low, ref_lost set); ref_stop's stop in a search: that decision counted again at the same code | make -s logic-bench 19:58 (RTL of 0e1905c) |
| lesser: a pump-code write while running switches pump units under current | icp takes the register only while hold is high (the register reads back what was written); the logic's document and the datasheet's register table say so; case pump_code_write_running | code 5 written in lock: reads back 5, icp stays 12 and lock high for 5 us, icp 5 at the next hold; pump_code_0_15 and writes_in_search pass. The hit itself was not measured | make -s logic-bench 19:58 (RTL of 0e1905c) |
| lesser: the detector-and-pump fixture had no phase-check NORs on up/dn and upb/dnb | the fixture with both phase checks as on the top level (the latch cleared by .ic): spur -67.33 / -67.08 / -67.77 dBc, worst of 30 samples at slow 29.57 ps (signoff sim, 22 Dec 20:16 to 20:47); in the CI start of 916dd8d (22:40) 2 of its 90 mismatch samples stopped on "timestep too small" (tt sample 2, vb4's branch), so the row static_phase_error could not be judged | open: the fixture change reverted to the one without the loads, which ran all 90 samples in the CI run of 9d8f4d9; the loads' asymmetry stays unseen by the static-error and spur rows | CI start of 916dd8d, 22 Dec 22:40 |
| lesser: the datasheet's spur headline omitted the fref/2 sideband | datasheet, Features: the fref/2 sideband named beside the fref spur | -66.7 dBc at slow named (loop bench, spur_half_dbc_out) | CI run of 9d8f4d9 |
| lesser: Kvco at 1.71 V at fast_hot | the oscillator bench at fast_hot also runs the band nearest 4.8 GHz at vdd 1.71 V, vtune 0.5 to 1.3 V in 0.2 V steps (printed, no row) | band 22: 95.8 to 115.8 MHz/V at 1.71 V, least 98.3 at 1.89 V: 2.5 % lower at the low supply | the vco bench at fast_hot of a CI start of commit e78d7ec, 22 Dec 21:41, stopped at 22:28 after that bench had ended (the drift runs at tt hung) |
| lesser (outside the signed-off cases): the chain fit counted 31 / 33 where fb's alternating period put an edge near a tank crossing; the alternation sets the fref/2 sideband | fit.fb_periods_ok: each fb period 32 tank periods within 0.25; the fref/2 sideband estimated from the period alternation (7 to 14 ps) and read on the locked loop at tt | synthetic check passes the alternating case and fails a miscount; the reviewer's case (ss, -40 C, 1.71 V, 4.93 GHz) not rerun. Estimate -70 to -64 dBc; the loop at tt: detector phase alternation 6.0 ps, spur_half_dbc_out -70.8 dBc (a buffer on fb before the fb/2 divider would remove it: open) | synthetic edges, no simulation; loop bench at tt, `signoff sim`, commit 7a5458b, 20:21 to 20:56 |
| lesser: the whole-loop deck stops on "timestep too small" after a 1 ns supply edge and at the hold release at slow_cold | the loop bench's cold deck (looptran.py's functions, signoff's header and cells) with a +50 mV, 1 ns supply step, 0.155 us; the cold deck at slow_cold to 110 ns; a near-lock run from the step case's start | current design: both run; near lock the phase error's peak deviation 33.5 ps, vtune's 17.7 mV, lock not judged (0.3 us after release). With the reviewed commit's bias the tt step stops at 151.0 ns under KLU (trap or gear) and runs with the sparse solver from the same state: a KLU Newton failure at a breakpoint 0.7 fs from the reference's edge. slow_cold not reproduced: open (design notes, "The loop on transistors", Open) | local decks, commit 6363251, 22 Dec 2026 21:27 to 22:14 |

## The oscillator drawn (its range margin on the extraction, the model on its varactor network)

Runs of 23 Dec 2026, each with its commit and hour. The whole CI run's figures are added after it.

| finding | test or run | result | run |
|---|---|---|---|
| the oscillator undrawn: the tank's wiring estimated at 15 fF a side | layout/vco.tcl (the kit's generators, explicit paths and vias; tank halves mirrored on metal4 and metal5 buses to the coil's ports); `signoff run signoff/vco.toml` (drc, lvs, pex) | drc 0, lvs match; the extraction adds about 200 fF on tankp and on tankn (73 fF to vss, 25 fF between them, 24 fF to the tail) | signoff run, 5961dcc, 01:50 to 02:05; again on the kept drawing, 03:14 to 03:23 |
| range_margin missed at fast and fast_hot on the schematic (1.31 / 2.08 %), and on the first extraction at four corners (high end) | bank x1.33 (LSB 23.9 fF, switches in proportion, Q 26); the fixed MIM trimmed by a measured law to 10.0 um for the drawing's wiring; row range_margin at five corners on the extraction | 6.92 / 4.26 / 4.26 / 5.08 / 5.67 % (tt / slow / fast / fast_hot / slow_cold): met | `signoff run signoff/vco.toml`, 03:14 to 03:23 |
| the band plan re-centred: the band nearest 4.8 GHz at tt near vtune 0.9 V | the oscillator bench at tt on the extraction | band 12: 4.8080 GHz at 0.9 V (4.8 GHz at 0.83 V) | vco bench at tt, 02:31 to 03:00 |
| currents at 125 C against ratings in the drawn oscillator (as T7 for the dividers) | scratch deck on the extraction at ff, 1.89 V, 125 C, codes 31 and 0, 0 V sources in each terminal; ratings from the kit's LEF at 90 C taken to 125 C (x0.282); average for DC paths, RMS for the capacitor branches | worst 84 % (the tail strap's via3 arrays, 4.07 mA); the tail's vss line widened 1.4 to 3.0 um (151 to 71 %); tank bus 7.2 % of its RMS rating | scratch, 01:51 (design notes, "The oscillator drawn") |
| the tank wiring's series resistance (capacitance-only extraction) | hand estimate from the drawn squares and the kit's sheet and via resistances; a scratch run with that resistance at the coil's ports | 0.13 Ohm a side (0.15 at code 0) against the coil's 4.52 Ohm; swing 4.4 % lower at tt, code 0 | scratch, 02:30 |
| the planted fault vco-bank-bit no longer reaches a simulation once the oscillator is drawn | the patch remade on layout/vco.tcl (bit 3's switch gate on vss) with the fault's build `make gds`; a patched copy's oscillator bench at tt | band_overlap -154.25 % at tt: caught there; the whole run's faults check judges it at every corner | vco bench on a patched copy of 01cd33e, 02:15 to 02:42 |
| model_agreement 15.5 to 17.9 % since the filtered varactor bias; the cause not checked | three causes measured: the oscillator's f(vtune) from an ideal source (the model locked 43 mV low at tt), vtune's capacitance while the tank swings (353 against 305 fF), the varactor gates' bias network (about 4 % of a step's change arriving over 0.5 to 2 us); the model's grid through R3, lpf.cvar from vtune's settling, and the block f = F(vtune - a (vtune - vs)), tau vs' = vtune - vs, fitted at each corner | step error at tt 10.06 % (18.16 before) on the first fit rule; with the kept rule 10.70 % recomputed on the same transistor step: goal 10 % missed by 0.7, the row (20 %) met; the block is left out where its share fits below zero (fast) or its tau is unresolved (slow_cold) | loop bench at tt, 46069b6, 01:52 to 02:35; the CI run judges tt, slow and fast |
| model_agreement on the drawn oscillator's extraction | the loop bench's step at tt, slow and fast in the CI start of b41eb41 | 14.79 / 12.07 / 19.62 % (row 20 %: met; goal 10 %: missed); the gates' block left out at all three (tau unresolved within the 0.3 us watch at tt and slow; the regression unresolved at fast) | CI start of b41eb41, 23 Dec from 04:02 (read at 05:17) |
| the oscillator's rows on the extraction | the vco bench at five corners | range, overlap, device voltage, swing, pushing met (pushing 38.6 MHz/V at slow_cold, 40 the row); drift 535.3 / 565.4 / 540.9 mV unmet (pending) | same CI start |
| phase_margin 47.289 deg at slow_cold and bandwidth 1.9052 MHz at fast_hot on the drawn oscillator (the project's CI run of the landing) | the loop filter re-sized for vtune's 0.53 to 0.60 pF while oscillating and the 81 MHz/V lowest lock point (R1 x1.21, C2 x0.7, R3 x0.30), sized on the model with the run's fitted parameters; the model bench at fast_hot and slow_cold; the loop bench at tt and slow | fast_hot 2.0944 to 2.6958 MHz, 57.223 deg; slow_cold 2.1812 to 3.2166 MHz, 54.261 deg (attempt 1, R1 x1.12, read 1.9719 MHz at fast_hot: the pump's share fell with C2); loop: locked at tt and slow, step error 14.71 / 12.32 %, locked_pe 8.85 / 28.06 ps | model benches 07:58 to 09:31, loop benches 09:10 to 09:53 (design notes, "Phase margin and bandwidth on the drawn oscillator") |
| the pfdcp bench ended with no value at tt on the drawn oscillator's extraction (CI start of b41eb41) | signoff sim pfdcp at tt, slow and fast after the fix (the search's first step 0.1 ps; a run that stops before its end is an error) | ended at all three: static_phase_error nominal 7.656 / 13.553 / 8.924 ps, reference_spur -72.145 / -72.348 / -72.297 dBc (tt / slow / fast), slow and fast within 0.011 ps and 0.013 dB of the CI start; static_phase_error worst of 30 samples 28.245 / 33.479 / 25.469 ps (CI start 28.2475 / 33.4556 / 25.4672), every sample ended | signoff sim at fcb0e54 (nominal) and 6617b68 (30 samples), 23 Dec 2026 |
| lesser: the drawn oscillator's extraction too slow for CI | bank switches at 6.8 um fingers (gate DC); the tail kept at the diode's 4 um fingers (20 um fingers moved the mirror's ratio 4 to 7 %); device count and the speed deck | 279 -> 248 instances (177 -> 146 MOSFETs); speed deck 2.40 -> 2.07 s (medians of six alternate runs each); range_margin 6.93 / 4.27 / 4.25 / 5.06 / 5.69 %; bank-bit fault still caught at tt (band_overlap -230.8 %) | signoff run signoff/vco.toml of 02ea73b, 23 Dec 08:35; speed decks 08:48; vco bench at fast_hot 08:47 |
| the vco bench's drift sweep (the CI run past its limit, 23 Dec) | the vco bench at tt, slow and fast on 85db9a5 (one aimed step a band and direction, 0.3 V steps only where it falls short) | 139 drift transients a corner against 200, none fell short; drift 534.3 / 570.5 / 541.2 mV (535.3 / 565.4 / 540.9 on the 0.3 V steps), interpolation error 2.4 / 8.7 / 5.2 mV (6.1 / 7.0 / 10.0); bench 1156 s at tt against 1515 on the same machine; the bank-bit fault still caught at tt (band_overlap -225.39 %) | vco bench, 23 Dec 08:13 to 09:05 |
| the whole CI run on the drawn oscillator (the landing's own CI ran past its 120 minutes) | `.ci/run` on a clean clone of 2f2856a with an empty HOME, eight cores, after the cuts above and -j 25 | 96 min 16 s (spec check 70.9, faults 20.8 minutes): under the issue's 100, over the project's 70 (review-L6 on `signoff/pending`); SIGNOFF FAIL on two bench errors (next lines); every other row met but temperature_drift (530.8 / 571.2 / 531.2 mV, pending) | CI run of 2f2856a, 23 Dec 09:53 to 11:30 (docs/cost.md) |
| model_agreement on the drawn oscillator with the re-sized filter | the loop bench's step at tt, slow and fast in that run | 14.71 / 12.32 / 17.57 % (row 20 %: met; goal 10 %: missed; the gates' block left out at every corner: tau at the long end or the share below zero) | CI run of 2f2856a |
| the pfdcp post script stopped at tt on the re-sized filter (a cancelling zero-pole pair at 384.7 MHz in its AC fit) | a zero and a pole within 1 % of each other dropped as a pair; the post rerun on that run's tt, slow and fast data | exit 0 at all three; filter zero 0.476 / 0.353 / 0.644 MHz; reference_spur at tt -61.19 dBc in that run's log (not rerun through signoff) | scratch rerun of the post, 23 Dec 11:50 |
| one of 90 mismatch samples stopped on "timestep too small" (fast, sample 18, 1.1 ns, vb4#branch); the pump-mismatch fault then not judged | the fixture's band bits through 1 kOhm (the drivers' output resistance); `signoff sim` pfdcp at tt, slow and fast; make sign-bench | every run and all 90 samples ended: static_phase_error 28.24 / 33.46 / 25.46 ps, reference_spur -61.33 / -61.00 / -62.36 dBc (the post's mend included); loop_sign 1 | signoff sim, 23 Dec 11:55 to 12:12 (not yet a whole CI run) |


## The static phase error in lock (24 Dec 2026)

| finding | test or run | result | run |
|---|---|---|---|
| offset over 50 ps at 1.3 V, pump on its filter | row in lock, five corners, 30 samples; switch dummies, wider trim, Ct 3.9 pF | -75.3 ps nominal before (slow); now 41.1 ps worst | pfdcp, 24 Dec 01:11 |
| signoff judges the row's mismatch samples at tt only (the row names no corners) | the own check `make spe-corners`: 30 samples at slow, fast, fast_hot and slow_cold, judged by tools/spe_corners.py; in `make test` (pending row tool-static-phase-error-corners) | 40.18 / 24.36 / 26.12 / 41.15 ps worst (limit 50): met | CI run of f058993 |
| the CI run of e88be9d took 108 min 57 s here and did not finish in CI's 120 minutes (review L6) | the oscillator's own extraction, identical parallel devices joined with m (146 MOSFETs to 39, the same figures); no drift sweep where the bands leave a gap | 69 min 35 s, SIGNOFF OPEN (only temperature_drift) | CI run of f058993 |
| bandwidth 1.9993 MHz at fast_hot (CI run of 0ad8a4b): cp.share's held slope, a secant a few ps wide, moved 2 % between equivalent netlists | both slopes of the share as lines over 40 ps (the held one within 0.2 % on both netlists) | bandwidth 2.0632 MHz at fast_hot, 2.06 to 3.25 MHz over five corners; the share rose 3 to 4 %, which is the margin | CI run of f058993 |
| the planted bank-bit fault reached no simulation with the own extraction (signoff refuses a netlist that does not match the schematic) | the patch on the schematic and the drawing alike | band_overlap fails by value: caught (faults 5 of 5) | CI run of f058993 |
| CI failed on b00fc6a (exit 2, 83.9 min); each extraction ordered the oscillator's capacitors anew | capacitors sorted (one text a drawing); KLU's 'timestep too small' reruns the deck with the sparse solver | the rerun starts at the same stop (loop at fast); review-L6 pending again | CI runs of 3131edd and a6fd5c7 (the latter unfinished here) |
