# The loop model: the reference stop (the fourth review, V1; row ref_loss_detect)

## What the model runs

The architecture's model.ref_loss_us. From the model's cold lock at 150 MHz (the lock case's own
run: reset release, supply and bias from zero, the Verilated logic from its reset values), 1 us
in lock, the reference stops at a rising edge and returns 20 us after its last edge; the run goes
on 25 us after the return. Four runs: held low and held high, each with clk (ref/2) left low and
left high. The figure is the largest time from the last reference edge to lock low; it is printed
only when all four runs pass. The model's README, "Reference stop", gives every print.

Choices and their reasons:
- **Held low against held high.** The detector and clk both act on the reference's rising edges
  only, so the two differ in the time of the last edge (held high: the last rising edge; held
  low: the falling edge half a period later, so the same lock fall reads half a period shorter)
  and in the return (held low: a rising edge; held high: a falling edge, the rising edge half a
  period later). The relock time runs from the return's first edge.
- **clk left low and left high.** clk's level through the stop depends on the number of rising
  edges before it. A watchdog may see either level (it sees clk's activity), so each stop runs
  with both. On the merged logic the clk level moves the figure by 7 ns (0.2311 against
  0.2379 us, tt, held high).
- **No clk edge needed.** Nothing in the event loop waits for a clk edge: the Verilated logic is
  evaluated at every fb_half edge (each fb edge) and at every change of win_lo, win_hi and pe_wide,
  and its outputs are read after each evaluation, so a lock or hold that changes between clk
  edges takes effect at that instant (hold: the detector cleared, the pump off, vctrl pulled to
  vmid through hold.ron). While the reference is gone the detector sees only fb edges: dn stays
  high and the pump pulls vctrl down until the logic raises hold.
- **Stricter than the figure's definition, on purpose.** A run also fails when lock rises again
  while the reference is still stopped, or when any reference cycle after the return with lock
  high fails the lock case's check (|ferr| ≤ 10 ppm, phase error within 10 ps of its settled
  value). The reason is below (the stand-in watchdog): without that check a lock left standing
  on the return reads as a relock in 0 us.
- **A failed run prints no figure.** `ref_loss_failed = 1` and no `ref_loss_us`; the model exits
  with 2 and the bench passes the other figures on, so signoff reads the row as not measured and
  it cannot pass. Each run still prints what it saw (time to lock low, to hold high, the relock
  time after the return, the band at the stop and after the relock, vtune's extremes while the
  reference was stopped, the failing cycles after the return).
- `powlo_model PARAMS refloss STOP_US [LEVEL CLK CSV]` runs the four alone, in under half a second,
  on any corner's fitted parameters (or one run with its CSV, one row a reference cycle).

## The harness on the logic without a watchdog (the review's failing case)

Commit 6b075a5 (the harness) on the logic of 227e4a7. Every run of every corner fails: lock stayed
high through the whole 20 us stop, hold was not raised, vtune ran down to 0.000 V; lock fell only
after the return (the logic's gap detector, a clk-domain count) and rose again 5.81 to 5.82 us
after the return, with 40 to 42 reference cycles after the return in which lock was high while
the frequency or phase error was out of its limits. No `ref_loss_us` was printed and signoff read
the row as not measured ("no line 'ref_loss_us = number' was printed").

| corner | run | result |
|---|---|---|
| tt | `signoff sim signoff/powlo.toml model --corner tt`, commit 6b075a5, 22 Dec 2026 19:21 | failed, all four runs; row not measured |
| fast | the same, --corner fast, 19:21 | failed, all four runs; row not measured |
| fast_hot | the same, --corner fast_hot, 19:27 | failed, all four runs; row not measured |
| slow_cold | the same, --corner slow_cold, 19:27 | failed, all four runs; row not measured |
| slow | model binary of b6ef58d (`refloss 20`) on the parameters of the model bench at slow of 19:06 (commit 227e4a7, before the harness) | failed, all four runs (exit 2) |

## The harness against a watchdog that leaves the lock detector standing (design failure, caught)

A stand-in for the watchdog (two counters on fb_half, each cleared by one level of clk, lock
masked and hold forced while either reaches 16), Verilated outside the project (never committed),
on the slow parameters above. Lock fell 0.208 to 0.218 us after the last edge, but the lock
detector's own flip-flop was never cleared, so lock rose again on the return's first clk edge
(0.000 us held low, 0.003 us held high) with 40 to 41 cycles after the return failing the lock
check. Cause: a watchdog that only masks lock lets the stale verdict out again. Fix (in the logic,
as merged): the watchdog clears the lock detector itself and holds the loop at vmid until clk
runs, then a 1 us hold in the same band and a normal acquisition. The check on the cycles after
the return is what made the harness see this; it stays.

## The merged watchdog (h-logic's 0e1905c, merged in 3b2b94e)

Each corner: `signoff sim signoff/powlo.toml model --corner X --out build/signoff/model_X` at
commit 3b2b94e, 22 Dec 2026 (every other row of the model bench met in the same runs; lock_us,
relock_us, R6 and the AC and noise figures at tt unchanged from the harness run on the old logic).

| corner | run started | ref_loss_us (held low / high) | lock low at (us after the last edge, four runs) | hold high | relock after the return | band at stop → after relock | vtune low point while stopped | failing cycles after return |
|---|---|---|---|---|---|---|---|---|
| tt | 19:49 | **0.2379** (0.2346 / 0.2379) | 0.2278, 0.2346, 0.2311, 0.2379 | with lock | 6.613 to 6.623 us | 15 → 15 | 0.025 V | 0 |
| slow | 19:47 (see below) | **0.2385** (0.2352 / 0.2385) | 0.2284, 0.2352, 0.2317, 0.2385 | with lock | 6.613 to 6.623 us | 8 → 8 | 0.034 V | 0 |
| fast | 19:57 | **0.2375** (0.2342 / 0.2375) | 0.2274, 0.2342, 0.2307, 0.2375 | with lock | 6.613 to 6.623 us | 23 → 23 | 0.020 V | 0 |
| fast_hot | 19:57 | **0.2438** (0.2404 / 0.2438) | 0.2337, 0.2404, 0.2370, 0.2438 | with lock | 6.613 to 6.623 us | 21 → 21 | 0.020 V | 0 |
| slow_cold | 20:08 | **0.2453** (0.2419 / 0.2453) | 0.2351, 0.2419, 0.2384, 0.2453 | with lock | 6.613 to 6.623 us | 9 → 9 | 0.026 V | 0 |

(The slow run was started as the merge was made: its fits ran on the same netlists, which the
merge does not touch, and its model binary was built from the merged logic, as its ref_loss_us
shows. The four runs in the order held low with clk low, held low with clk high, held high with clk
low, held high with clk high. Hold rises at the same event as lock falls in every run.)

The relock time is the logic's own: two clk edges to see the return, the 1 us hold at vmid, the
acquisition budget (292 cycles) and the lock windows; it does not depend on the corner. vtune
falls from its lock point to 0.02 to 0.03 V in the 0.23 us before hold is raised (dn high the
whole time), then goes back to vmid through the hold switch.

Other stop lengths, model binary of 3b2b94e on the tt parameters of the 19:48 run (not part of
the figure): 0.3, 1, 5 and 50 us stops all pass, ref_loss_us 0.2379 us each; relock 6.61 to
6.62 us (a 0.3 us stop with clk left low: 7.04 us).

## Cost
The model bench's fits with the noise measurement took 5.76 / 5.13 / 7.11 / 6.18 / 5.60 wall minutes
(tt / slow / fast / fast_hot / slow_cold, fit_noise_minutes of the runs above, two corners at once
on the shared machine); the four reference-stop runs add under half a second to the model's `all`
(model_seconds 5.4 at tt).

## Open
- The model takes clk as toggling at each reference rising edge and fb_half at each fb edge with
  no delay of their own; the static buffers on clk_logic and fb_half (the integration's change)
  are not in the model. A buffer delay of a few hundred ps moves the figure by that much.
- No plot of the stop's transient was made (the `refloss ... CSV` command writes its trace).
- The logic bench's own case (lock read during the stop) is the logic's, not run here.

## Proposed review-table line

| finding | test or run | result | run |
|---|---|---|---|
| V1 lock stays high while the reference is gone | model (row ref_loss_detect) at every corner: the model's cold lock at 150 MHz, 1 us in lock, the reference stopped 20 us held low and held high, each with clk left low and high (four runs), then 25 us after its return; lock must fall within 5 us of the last edge and stay low, rise within 25 us of the return, and every cycle after the return with lock high must pass the lock check (10 ppm, 10 ps) | without the watchdog (227e4a7's logic): every run fails at every corner (lock high through the stop, vtune at 0 V; 40 to 42 bad locked cycles after the return); with it: ref_loss_us 0.2379 / 0.2385 / 0.2375 / 0.2438 / 0.2453 us (tt / slow / fast / fast_hot / slow_cold), hold with lock, relock 6.61 to 6.62 us after the return in the same band, no bad cycle | model bench, `signoff sim ... model --corner X`, commit 3b2b94e, 22 Dec 2026 19:47 to 20:14 (the old logic: commit 6b075a5, 19:21 to 19:27) |
