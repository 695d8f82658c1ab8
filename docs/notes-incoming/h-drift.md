# The oscillator bench's drift sweep: one aimed step a band and direction (row temperature_drift)

Incoming notes for the design notes, the oscillator, "Temperature after lock (the fourth review,
V2)", and for the cost of the benches. Runs of `signoff sim signoff/powlo.toml vco --corner X` on
this machine, 23 Dec 2026, beside other helpers' runs (three to eight other ngspice processes on
the eight cores): bc9e38f (the sweep before this change) and 85db9a5 (the change). Wall times are
from the command's start to its end; "elapsed" is ngspice's own (`rusage all`).

## The change (benches/vco.sp step 6, benches/vco_post.py)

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

## Runs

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

## Checks made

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

## Open

- fast_hot and slow_cold do not run the drift (unchanged); they were not rerun here.
- The fault check's time with the new sweep (the bank-bit fault reruns this bench at five corners)
  was not measured as a whole: its tt run (above) had 139 drift transients; its slow and fast runs
  were not made under the fault.
- The drift figure itself stays unmet (534.3 / 570.5 / 541.2 mV at tt / slow / fast, limit 250):
  the row's pending line is the integrator's to update with the new figures.

## Proposed lines

For docs/review.md (the project's review table):

| the vco bench's drift sweep (the CI run past its limit, 23 Dec) | the vco bench at tt, slow and fast on 85db9a5 (one aimed step a band and direction, 0.3 V steps only where it falls short) | 139 drift transients a corner against 200, none fell short; drift 534.3 / 570.5 / 541.2 mV (535.3 / 565.4 / 540.9 on the 0.3 V steps), interpolation error 2.4 / 8.7 / 5.2 mV (6.1 / 7.0 / 10.0); bench 1156 s at tt against 1515 on the same machine; the bank-bit fault still caught at tt (band_overlap -225.39 %) | vco bench, 23 Dec 08:13 to 09:05 |

For docs/cost.md: vco: the drift's 0.3 V steps replaced by one step aimed from each band's chord
Kvco: 139 drift transients a corner at tt, slow and fast against 200 (18 % fewer time points in
the bench); the bench at tt 1156 s against 1515 s on the same machine beside other runs (23 Dec
07:46 to 08:32); ngspice's elapsed 1149.6 / 1121.7 / 1259.3 s at tt / slow / fast against
1650.7 / 1655.3 / 1604.4 s in the CI start of b41eb41.
