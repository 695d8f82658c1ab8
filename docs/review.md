# Powlo review table

Each finding of the project's reviews, the test or run that answers it, the result, and the run
that made it. "CI run" below is one whole `signoff run signoff/powlo.toml` (the README's test
command, through `.ci/run`) on a clean clone of commit 25ebd37, on 20 Dec 2026, eight cores;
its figures are in `build/signoff/powlo/spec/BENCH/CORNER/command.log` of that run. Corners:
tt; slow = ss, 1.71 V, 125 C, high R and C; fast = ff, 1.89 V, -40 C, low R and C. Everything
is schematic with estimated wire loads; nothing is drawn yet.

## Design review of the plan, before any circuit (findings R1 to R7)

| finding | test or run | result | run |
|---|---|---|---|
| R1 band search too slow and too coarse | logic bench with a behavioural f(code) per corner, fref swept in 0.1% steps; model.lock_us at 146.25, 150 and 153.75 MHz | to come with the logic and the model: pending (review-R1, powlo:spec:lock_time) | none yet |
| R2 the tail-less divider's clock sits at the tank's DC level | (a) chain bench, nominal run: an ideal differential sine at common mode vdd, 200 mV a side, 3.8 to 6.2 GHz in 0.2 GHz steps, into cmldiv_a, cmldiv_b, cml2cmos and three TSPC stages, counting cycles and reading the supply current; (b) row divider_chain: the oscillator driving the real chain at code 0 / vtune = vdd, code 31 / vtune = 0, code 16 / vmid | (a) divides by 32 over the whole sweep at all three corners: sine_fmin_ghz 3.8, sine_fmax_ghz 6.2, sine_fails 0; chain current 2.18 / 1.85 / 2.57 mA (tt / slow / fast). The oscillator spans 4.16 to 5.45 GHz over the corners (vco bench), inside the sweep. (b) miscounts 0 at tt, slow and fast | CI run, chain bench |
| R3 loop-gain spread (block parts) | (a) Icp x R1 of the bias cell and the pump (code 7) with the filter's own res_high_po, at -40, 27 and 125 C, in the pfdcp bench's nominal run; (b) AC run of lpf with the varactors' load at each corner; (c) Kvco over vtune 0.5 to 1.3 V at every lock point, vco bench | (a) tt 4.667 / 4.679 / 4.674 V; slow 4.674 / 4.694 / 4.696 V; fast 4.649 / 4.661 / 4.661 V: all within 4.649 to 4.696 V, +-0.5% about 4.672 V (budget +-5%). (b) zero / second pole / third pole: tt 0.572 / 12.05 / 68.5 MHz; slow 0.426 / 9.27 / 51.5 MHz; fast 0.777 / 15.3 / 89.1 MHz. (c) Kvco 114.8 to 140.8 MHz/V (tt), 114.7 to 142.9 (slow), 110.6 to 132.6 (fast): within the 90 to 150 MHz/V budget | CI run, pfdcp and vco benches |
| R3 (model part) | bandwidth and phase margin at every lock point with the pump code the logic sets | to come with the model: pending (review-R3-model, powlo:spec:bandwidth, powlo:spec:phase_margin) | none yet |
| R4 band span margin for its own corner shift | vco bench: fmax at slow and fmin at fast with at least 0.5% margin | fmax 5.0585 GHz at slow (2.81% over 4.92); fmin 4.5815 GHz at fast (2.10% under 4.68); tt 6.65% / 6.96% | CI run, vco bench |
| R4 (model part) | model lock at 153.75 MHz on slow and 146.25 MHz on fast, with the locked vtune and the comparator state | to come with the model: pending (review-R4-model) | none yet |
| R5 the spur figure read the pump node | (a) pfdcp prints A1 on both nodes; (b) the typical whole loop's output sideband at +-150 MHz (tank zero-crossing phase over the locked 0.5 us) against pfdcp.spur_dbc | (a) A1 on vtune 1406 / 1491 / 1316 uV, on vctrl 3514 / 4473 / 2945 uV (tt / slow / fast); spur_dbc from vtune -64.3 / -63.4 / -65.7 dBc. (b) the locked loop's sideband at +-150 MHz is -89.5 dBc at tt (-76.3 slow, -95.8 fast), below pfdcp.spur_dbc's -64.3 dBc (tt): the bench figure is the pessimistic one, as intended. The loop's oscillator is in a different band from the pfdcp bench's Kvco run (14 against 21 at tt: the pfdcp bench's oscillator carries no buffer or divider load), which moves Kvco only through f cubed | CI run, pfdcp and loop benches |
| R6 hold release trips the window comparator | model at every corner with the band one code off and 64 release phases; logic bench with win_hi for 5, 20 and 60 cycles after a release | to come with the logic and the model: pending (review-R6). Seen on transistors meanwhile: at fast the release sent vtune to the rail for 0.3 us (design notes, "Whole loop on transistors") | none yet |
| R7 the benches may not fit CI | points a second and minutes for each bench and corner, measured in the CI run: `docs/cost.md` | the whole run took 72 min 48 s on eight cores: over the 70-minute target, within CI's 120; the loop bench is the critical path (57 to 61 min a corner, starting 12 min in, after the vco, chain and pfdcp runs that the row order puts first). Unmet: to be cut before the model is added (design notes, "Whole loop on transistors") | CI run |

## Second review of the plan (three cases, read from the plan; nothing was simulated by it)

Each case held for the plan as written: the lock detector, sequencer and relock logic it names are
not built yet. The rule each adds is written into the logic's plan (`docs/logic.md`) and the case
stands on the pending list until its test exists.

| case | what held | test to come | result |
|---|---|---|---|
| 1 lock detect rises after every band search | four 32-cycle windows resolve only 0.78% (+-2 of 256 fb edges) while the search leaves the oscillator within about 0.3% at vmid, so lock would rise 1.75 us after release whether or not the loop acquired, and model.lock_us would stop at that edge | logic-bench case with the pump dead after release (lock stays low); model.lock_us failing any run with lock high while frequency or phase error exceed the relock figure's limits | not built yet: pending (second-review-1) |
| 2 cold start assumes the bias is ready in 1 us | no bench measured start-up, and the model's fitted list had none | start-up of bias and oscillator at every corner; sequencer wait from the slowest; model gives no valid fb before it | partly: the loop bench now prints bias_start_ns at every corner (192 / 237 / 154 ns to 90% of ib_vco after a 100 ns supply ramp, tt / slow / fast); oscillator start-up from power-down and the model part are not built yet: pending (second-review-2) |
| 3 the running sum cannot return after a loss of lock by count | nothing in the plan clears the running sum, so a clean relock after slipped cycles ends in a full search | logic-bench case dropping five reference edges while locked, comparator in range: lock returns, band kept, no full search | not built yet: pending (second-review-3) |
