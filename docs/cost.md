# Cost of the benches

## The CI run of commit 3131edd (24 Dec 2026, 14:09; one netlist text a drawing)

`.ci/run` on a clean clone with an empty HOME and CI=true, eight cores, nothing else on the
machine: **73 min 33 s** wall (`time`: 553.6 CPU-minutes user), exit status 2: the four block
configurations SIGNOFF PASS; the synthesizer's run SIGNOFF FAIL, because the loop's step case at
fast stopped 19 ns in on "timestep too small" under KLU (the design notes, "One netlist text per
drawing; KLU's stop in the step case at fast"), so three rows had no value at fast; faults 5 of 5
caught (490 s); the own check spe-corners met (40.16 / 24.35 / 26.12 / 41.16 ps). Spec check 62.6
minutes (3754 s). Over the 70-minute target (review-L6, pending again); the submission's CI of
b00fc6a, the same work in another capacitor order, took 83.9 minutes and failed too.

Wall minutes a command, from its folder's first file to its last:

| bench | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|
| loop | 54.5 | 53.7 | 53.6 | | |
| model | 61.5 | 60.8 | 62.5 | 61.4 | 61.2 |
| vco | 21.2 | 20.8 | 22.6 | 12.2 | 11.9 |
| pfdcp, nominal | 21.7 | 21.0 | 21.8 | | |
| chain | 6.1 | 7.0 | 5.7 | | |
| pcheck | 4.5 | 4.2 | 4.7 | 4.1 | 4.3 |
| flow | 10.5 | | | | |

## The CI run of commit f058993 (24 Dec 2026, 07:53; the own extraction, the share's lines)

`.ci/run` on a clean clone with an empty HOME and CI=true, eight cores, nothing else on the
machine: **69 min 35 s** wall (`time`: 519.9 CPU-minutes user), exit status 0: the four block
configurations SIGNOFF PASS, the synthesizer's run SIGNOFF OPEN (only temperature_drift, pending),
faults 5 of 5 caught, the own check spe-corners met. `make gds` and the block configurations took
3.3 minutes, the spec check 58.6 minutes (3516 s), the faults check 7.7 minutes (463 s; the
bank-bit fault's five oscillator corners 08:55:54 to 09:03:24, no drift sweep). Under the
project's 70-minute target (review L6), by 25 s.

Wall minutes a command, from the spec check's start (07:57:07) to its folder's last file:

| bench | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|
| loop | 46.9 | 48.5 | 48.5 | | |
| model | 57.2 | 56.8 | 58.6 | 57.9 | 57.0 |
| vco | 21.5 | 21.5 | 22.7 | 12.7 | 13.5 |
| pfdcp, nominal | 22.4 | 21.1 | 22.8 | | |
| chain | 7.7 | 8.1 | 7.3 | | |
| pcheck | 9.0 | 8.8 | 9.2 | 9.1 | 9.4 |
| flow | 16.8 | | | | |

The loop's fits took 12.9 to 13.5 minutes, its transistor decks about 35. The 25 s margin is thin:
the machine's speed alone moved earlier runs by more (the design notes, "CI time (review L6)").

## The CI run of commit 0ad8a4b (24 Dec 2026, 06:23; the oscillator's own extraction)

`.ci/run` on a clean clone with an empty HOME and CI=true, eight cores (one helper process of this
work's own, an oscillator bench at tt, for its first 23 minutes): **72 min 58 s** wall (`time`:
551.7 CPU-minutes user, 769.8 in the run of e88be9d), exit status 1: SIGNOFF FAIL on the row
bandwidth at fast_hot (1.9993 MHz; mended since, design notes, "The share's held slope") and the
planted fault vco-bank-bit (no value: signoff refused the patched copy's own netlist; mended
since, design notes, "Planted faults: divider feedback, bank bit, lock sum"); temperature_drift
unmet as pending. `make gds` and the four block configurations took 4.0 minutes, the spec check 66.3 minutes
(3979 s), the faults check 2.7 minutes (159 s: the bank-bit fault stopped at once). The own check
spe-corners at nice 19 beside the synthesizer's run: met, ended before the spec check.

Wall minutes a command, from the spec check's start (06:27:43) to its folder's last file:

| bench | tt | slow | fast | fast_hot | slow_cold | notes |
|---|---|---|---|---|---|---|
| loop | 55.7 | 54.3 | 55.1 | | | fits 17.3 to 18.1 minutes beside every plain deck; transistor decks 34.9 to 36.9 |
| model | 65.4 | 65.0 | 66.3 | 65.3 | 65.1 | nice 19: fit_osc0 and fit_osc1 held to what the others left until the loop's decks ended |
| vco | 28.3 | 27.2 | 29.1 | 18.3 | 17.8 | |
| pfdcp, nominal | 29.1 | 27.9 | 29.0 | | | its 30 samples at tt from the start, 1.0 to 1.1 minutes each, six at a time |
| chain | 9.7 | 10.5 | 8.5 | | | |
| pcheck | 11.7 | 11.6 | 12.0 | 12.0 | 12.8 | |
| flow, logic | 20.9, 6.3 | | | | | |

What it showed: the cut took about 218 CPU-minutes off (28 %) and 36 minutes of wall time, with
spe-corners added. The loop's fits (about 7 minutes alone) take 18 beside the plain decks, which
run at signoff's own priority; the loop bench is still the spec check's critical path, and the
model benches wait on it. The faults check would take some 8 more minutes with the bank-bit fault
running (its oscillator bench at five corners, no drift sweep).

## The CI run of commit e88be9d (24 Dec 2026, 01:54; the static phase error in lock)

`.ci/run` on a clean clone with an empty HOME and CI=true, eight cores, nothing else on the
machine: **108 min 57 s** wall (`time`: 769.8 CPU-minutes user), SIGNOFF OPEN (only
temperature_drift, pending; the four block configurations SIGNOFF PASS, faults 5 of 5 caught). The
spec check took 81.2 minutes (4873 s), the faults check 23.1 minutes (1388 s). The project's CI
did not finish it within its 120 minutes: that commit did not land.

Wall minutes a command, from the spec check's start (01:58:37) to its folder's last file:

| bench | tt | slow | fast | fast_hot | slow_cold | notes |
|---|---|---|---|---|---|---|
| loop | 65.5 | 67.4 | 70.8 | | | transistor decks about 46 minutes each (loop_cold's log at tt: 2764 s) |
| model | 80.4 | 80.0 | 81.2 | 80.8 | 79.7 | nice 19: its oscillator decks fit_osc0 and fit_osc1 ran from 01:58 to 02:47 in what the others left |
| vco | 38.2 | 38.3 | 39.2 | 26.1 | 24.7 | |
| pfdcp, nominal | 33.7 | 32.1 | 34.1 | | | searches in lock 3.0 min at tt; the review-L1 recovery deck about 19 |
| pfdcp, 30 samples at tt | 1.0 to 1.4 each | | | | | 01:58 to 02:04, six at a time |
| chain | 12.2 | 12.4 | 10.9 | | | |
| pcheck | 5.5 | 5.1 | 5.6 | 5.2 | 5.3 | |
| flow, logic | 11.9, 0.6 | | | | | |

Faults check (03:19:51 to 03:42:57): lock-sum 0.3 minutes, pump-mismatch 6.9, tspc-feedback 7.0,
vco-bank-bit 23.0 (the oscillator bench at five corners on the patched drawing, with the drift
sweep at tt, slow and fast on a drawing whose bands leave a gap).

What it showed: the work is CPU-bound (769.8 CPU-minutes in 109 minutes, about 7.1 cores busy), and
the decks that hold the oscillator's extraction are most of it. Cut for the next run (design
notes, "The oscillator's own extraction"): the oscillator's own extraction with identical
parallel devices joined (146 MOSFETs to 39; a band deck 23.2 s of CPU against 12.0 s, the same
figures); no drift sweep where the bands leave a gap (the bank-bit fault's tail). Added: the own
check spe-corners beside the synthesizer's run (34.8 CPU-minutes alone).

## The CI run of commit 2f2856a (23 Dec 2026, 09:53; the drawn oscillator, after the cuts)

`.ci/run` on a clean clone with an empty HOME and CI=true, eight cores, nothing else on the
machine: **96 min 16 s** wall (`time`: 699.5 CPU-minutes user), exit status 1: SIGNOFF FAIL on two
errors (below; both since mended or on `signoff/pending`). The four block configurations took 4.7
minutes (vco's rows 273 s), the synthesizer's spec check 70.9 minutes (4251 s), its faults check
20.8 minutes (1245 s). Under the 100 minutes the issue asks, over the project's 70 (review-L6 on
`signoff/pending`).

The cuts made before it (each measured alone in the design notes): the bank switches drawn at
6.8 um fingers (the extraction 279 -> 248 devices, the oscillator deck about 13 % faster); the vco
bench's drift sweep aimed from each band's chord (139 drift transients a corner against 200); the
loop bench's gate deck only in its step band, its logic flow at the loop's priority (264 s against
3052 s at nice 19); `make test` at -j 25, so the faults check runs the bank-bit fault's five corners
side by side.

Wall minutes a command, from the spec check's start (09:58:23), folder file times:

| bench | tt | slow | fast | fast_hot | slow_cold | notes |
|---|---|---|---|---|---|---|
| loop | 59.3 | 58.8 | 59.6 | | | fits 15 min beside every other deck (6.2 to 7.5 alone); transistor decks 37.5 to 38.2 min |
| model | 69.9 | 69.5 | 70.8 | 70.4 | 69.4 | nice 19: its oscillator fits ran only in what the loop left until 10:58; 16 to 20 min a corner alone (fast_hot 08:48 to 09:05) |
| vco | 38.6 | 38.0 | 39.5 | 28.1 | 26.7 | a plain deck at signoff's priority; 19 min at tt alone |
| pfdcp, nominal | 33.2 | 31.7 | 33.7 | | | 14 to 16 min alone; its 90 samples after it |
| chain | 12.4 | 14.1 | 11.6 | | | |
| pcheck | 3.7 | 3.4 | 3.8 | 3.4 | 3.5 | |
| flow, logic | 10.9, 0.4 | | | | | |

What it showed: with -j 25 every command started at once, and the plain decks (vco, chain, pfdcp,
pcheck) run at signoff's own priority beside the loop's, so the loop's fits and transistor decks
took 59 minutes where they take about 45 alone, and the model benches (nice 19) did most of their
work after 10:58, on eight cores, to 11:09. The faults check: the bank-bit fault's five oscillator
corners side by side, about 20 minutes. Next: the plain decks at nice 19 as well (a `nice` of their
own in the deck's command, or the benches as commands), so that the loop ends first, and less work
in the model's oscillator grid.

## The oscillator drawn (23 Dec 2026): what each bench now adds

Measured on this machine while the work was done, each bench beside other helpers' runs (not a
whole run); the CI run of the landing's commit times them together.
- Every bench that holds vco simulates its extraction (about 200 fF a side on the tank in coupling
  capacitors, no new nodes): the loop bench at tt took 35.5 minutes wall (cold process 34.9, step
  32.7 minutes; 216.5 points a second) beside three to five other ngspice processes (23 Dec 02:40 to
  03:16), against 29.9 in the CI run of 9d8f4d9.
- vco configuration (signoff/vco.toml): drc, lvs and pex 12 s, the five corners' osc runs 564 s at
  -j 3 (03:14 to 03:23).
- model: the oscillator's grid decks now drive vtune through R3 (same points, same cost); the new
  gate deck (`fit_gate`, one vtune step watched 0.3 us) adds 77 to 86 s of one process a corner (twice
  in the loop bench where the step band differs from the model's). The model bench alone took 5.3
  minutes of fits, 7.0 to 7.4 with the noise.
- The planted fault vco-bank-bit now builds the patched drawing (`make gds`, about 7 s) before its
  oscillator benches.
- The CI start of b41eb41 (`.ci/run` on a clean clone, empty HOME, from 04:02; the first 15 minutes
  beside two model benches of this work's own checks): the four block configurations took about 7
  minutes (vco's 423 s of rows). The synthesizer's spec check from 04:09 (minutes wall, from the
  bench folders' file times): vco 28 at tt, slow and fast (the drift on the extraction; 7 to 8
  before), 11 at fast_hot and slow_cold; loop 45 / 52 / 64 at slow / fast / tt (transistor decks
  36.1 to 36.7, then the model's step and, at tt, the logic's flow at nice 19); chain 3 to 4 a
  corner; the model benches at nice 19 reached their oscillator grids only at about 05:05, once
  the loop benches had ended, and had not finished at 05:18 (69 minutes). The spec check alone will
  pass 70 minutes and with the faults check (the bank-bit fault reruns the vco bench at five
  corners) the whole run likely 100: the oscillator's extraction in every oscillator deck is the
  cost. Not yet cut: the vco bench's drift runs (every band at two temperatures on the extraction)
  and the model's grid bands; the next landing must cut a bench's work, never a row.

## The fourth review's landing (22 Dec 2026, evening): what each bench now adds

Measured on this machine while the work was done, each bench alone or beside a few others (not a
whole run); the CI run of this landing's commit is the one that times them together.
- vco: the temperature drift (every band at -40 and 125 C, 0.3 V steps toward the other end's
  frequency) runs at tt, slow and fast: 405 to 493 s a corner at slow and fast (218 s at tt
  before); fast_hot and slow_cold about 226 s, unchanged but for the Kvco runs at 1.71 V at
  fast_hot. The planted fault vco-bank-bit reruns this bench at five corners, so it carries the
  drift too. A run whose operating point needs ngspice's transient operating point now ends
  (bounded to 2 ns) where it did not end before.
- loop: the logic's power from its routed design runs the logic's OpenROAD flow (2 threads, about
  5.5 minutes at nice 19) beside the transistor deck, at tt only: about 11 to 12 CPU-minutes more.
- model: the reference-stop runs (four, in the model binary) take under half a second; the model
  bench alone took 5 to 7 minutes a corner (19:47 to 20:08).
- vco configuration (signoff/vco.toml, bench osc): every band at vtune 0.5 and 1.3 V, 2 to 3
  minutes a corner at five corners, run beside the drawn blocks' configurations before the
  synthesizer's.
- A CI start of commit e78d7ec (21:41) was stopped at 22:28: its vco bench at tt had spent 34
  minutes in the transient operating point of one drift run (tt, -40 C, code 17); the bench was
  mended (above) and CI started again.
- The CI start of 916dd8d (22:40, `.ci/run` on a clean clone, empty HOME): the four block
  configurations took about 4 minutes; the synthesizer's spec check took 2896 s (48.3 minutes)
  and ended in ERROR on two pfdcp mismatch samples (reverted fixture, above); its faults check was
  still running when the session ended, so no whole-run time exists for this landing. Wall minutes
  by bench were not read from that run; the 9d8f4d9 table below is the last whole one.
- The landing's own CI (commit 042f654, the issue tracker's record of stop 21, read 23 Dec 00:45):
  passed in 4080 s (68.0 minutes) on CI's eight cores, under the 70-minute target by two minutes.
  Its per-bench minutes are not on record (the tracker keeps output only of a failed run).

## The CI run of commit 9d8f4d9 (22 Dec 2026, 07:42; the flow, the logic's power, five planted faults)

`.ci/run` on a clean clone with an empty HOME, eight cores, nothing else on the machine: the three
drawn blocks' configurations, then `signoff run -j 10 signoff/powlo.toml`: SIGNOFF PASS after
**55 min 40 s** wall (`time`: 365 CPU-minutes user). The rows took 39.1 minutes (spec check 2348 s),
the faults check 15.4 minutes after them (923 s). Wall minutes a command (from the run's start):

| bench | tt | slow | fast | fast_hot | slow_cold | notes |
|---|---|---|---|---|---|---|
| loop | 29.9 | 28.6 | 31.8 | | | with the logic's power estimate beside it (12 s at nice 19) and one more operating point |
| model | 38.1 | 37.9 | 39.1 | 38.2 | 38.4 | all five from 1.2 min, nice 19; ten commands at once (-j 10) where eight started before |
| vco | 3.3 | 3.1 | 4.9 | 3.7 | 4.0 | started at 1.2 to 8.2 min |
| chain | 1.3 | 1.3 | 1.6 | | | |
| pfdcp, nominal | 9.0 | 8.1 | 8.7 | | | its 90 samples beside them, 0.2 to 0.3 min each |
| pcheck | 1.5 | 1.4 | 1.6 | 1.5 | 1.5 | |
| logic | 0.2 | | | | | |
| flow | 4.7 | | | | | 34.9 to 39.6 min, 2 threads |

Planted faults, all started at 40 minutes, each with -j 2 (10 divided by five faults): lock-sum
under a minute; pump-polarity (make sign-bench on a clean and a patched copy) about one minute;
tspc-feedback (chain at three corners) 2 minutes; vco-bank-bit (the oscillator deck at five
corners) 10 minutes; pump-mismatch (static_phase_error's 90 mismatch samples) 15 minutes, which
ended the run. With signoff's default -j 8 each fault would get one core: the pump-mismatch rerun
alone took 30 minutes so (22 Dec, 06:17, a patched copy), which would have put the run near 70.

## The CI run of commit bc827f7 (22 Dec 2026, 04:32)

The same work after two mends (the detector-and-pump deck's zero-charge search as one loop over its
runs; noise.py's diode loads): `.ci/run` on a clean clone with an empty HOME, SIGNOFF OPEN after
**35 min 41 s** wall (274 CPU-minutes user), every row's figure in spec/values.csv the same as in
the run of 48c1045 below. Wall minutes a command: loop 24.9 / 24.2 / 25.9 (tt / slow / fast);
model 23.8 / 21.1 / 25.6 / 23.7 / 24.8 (tt / slow / fast / fast_hot / slow_cold); vco 3.2 / 3.0 / 4.2 /
3.3 / 3.6; chain 1.2 / 1.2 / 1.3; pfdcp nominal 7.7 / 7.1 / 8.3, its 90 samples beside them;
pcheck 1.5 / 1.4 / 1.5 / 1.4 / 1.5; logic 0.2. The pfdcp deck at fast ended the run at 35.7 minutes.

## The CI run of commit 48c1045 (22 Dec 2026, 03:32; the vco and pfdcp benches as plain decks)

One `.ci/run` on a clean clone with an empty HOME, eight cores: `make gds`, the three drawn
blocks' configurations at once (SIGNOFF PASS each), then `signoff run signoff/powlo.toml`:
SIGNOFF OPEN after **40 min 55 s** wall (`time`: 312 CPU-minutes user). Nothing else ran on the
machine. A first start of the same work at 03:22 (commit f6ad7d3) was stopped after three
minutes to send the detector-and-pump deck's measure lines to a file (48c1045); no figure of it
is used.

Wall minutes a command or deck, from the first to the last file of its folder (minutes from the
run's start; the three cell configurations took the first 1.2 minutes):

| bench | tt | slow | fast | fast_hot | slow_cold | notes |
|---|---|---|---|---|---|---|
| loop | 28.4 (1.2 to 29.7) | 28.3 | 30.5 | | | cold / step process 25.5 / 25.2, 25.3 / 24.2, 27.1 / 25.0 min at 278 to 298 points a second; fits 2.67 / 2.67 / 3.02 min |
| model | 27.6 | 23.4 | 29.5 | 27.1 | 28.9 | started at 1.2 min beside the loop |
| vco (deck, one process) | 3.7 | 3.5 | 4.9 | 3.7 | 4.1 | started at 24.7 to 29.5 min (the script's two processes: 3.9 to 5.2 min in the run of 0f92676) |
| chain (deck) | 1.4 | 1.4 | 1.5 | | | started at 29.7 to 30.8 min |
| pfdcp, nominal (deck, one process) | 8.7 | 7.8 | 9.2 | | | started at 31.1 to 31.7 min (the script's two processes: 5.8 to 6.7 min); it ended the run at 40.9 min |
| pfdcp, mismatch samples | 90 in all, 0.27 min each | | | | | (0.22 with the script) |
| pcheck (deck) | 1.6 | 1.4 | 1.6 | 1.5 | 1.6 | started at 37.4 to 37.7 min |
| logic | 0.2 | | | | | started at 38.9 min |

What it showed: the same shape as the run of 0f92676 (37 min 6 s): the loop and the model's five
corners side by side for the first 30 minutes, then the oscillator, chain and detector-and-pump
benches. The detector-and-pump deck, one process where the script had two, is now the last to
end, 3.8 minutes later than before. The loop's processes ran at 278 to 298 points a second (304
to 320 in the run of 0f92676). One measurement; the whole run is under the 70-minute target.

## The CI run of commit 0f92676 (21 Dec 2026, 23:01; five corners, the drawn blocks extracted)

One `.ci/run` on a clean clone with an empty HOME, eight cores: `make gds`, the three drawn
blocks' configurations at once, then `signoff run signoff/powlo.toml`: SIGNOFF OPEN (the drawn
blocks SIGNOFF PASS) after **37 min 6 s** wall (`time`: 291 CPU-minutes user). Nothing else ran on
the machine but reading its folders. The run of 29d1a66 before it (22:20, 39 min 2 s, 306
CPU-minutes) ran the same work but for the detector-and-pump bench, which stopped early there
(design notes, "cp", "The detector-and-pump bench (pfdcp)").

Wall minutes a command, from the first to the last file of its folder (minutes from the run's
start; the three cell configurations took the first 1.3 minutes):

| bench | tt | slow | fast | fast_hot | slow_cold | notes |
|---|---|---|---|---|---|---|
| loop | 27.4 (1.3 to 28.7) | 27.4 | 28.4 | | | fits 2.87 / 2.86 / 3.23 min; cold / step process 24.2 / 22.5, 24.2 / 22.7, 24.8 / 23.6 min at 304 to 320 points a second |
| model | 25.4 | 23.7 | 27.7 | 25.2 | 25.9 | started at 1.3 min beside the loop, nice 19; fits with the noise 23.6 to 27.6 min |
| vco | 5.2 | 4.9 | 5.1 | 4.0 | 3.9 | started at 25.0 to 28.7 min |
| chain (deck) | 1.3 | 1.3 | 1.3 | | | started at 28.7 to 29.7 min; chain_sine, with no row, not run |
| pfdcp, nominal | 6.7 | 5.8 | 6.7 | | | started at 30.0 to 30.3 min |
| pfdcp, mismatch samples | 90 in all, 0.22 min each | | | | | |
| pcheck (deck) | 1.5 | 1.4 | 1.6 | 1.5 | 1.6 | started at 35.3 min |
| logic | 0.2 | | | | | started at 36.0 min |

What it showed: the model's five corners ran beside the loop within its 28 minutes, and the vco
bench's five after them.
The loop's processes ran at 304 to 320 points a second (152 to 174 in the run of 9ad258b, 100 to
111 in that of 495c45b): they took 24 minutes each, so the whole run came to 37 minutes, under
the 70-minute target. The same work's minutes have moved with the machine's speed before by more
than that target's margin (the runs below); this run is one measurement.

## The CI run of commit 9ad258b (21 Dec 2026, 12:04)

One whole `.ci/run` on a clean clone with an empty HOME, eight cores: SIGNOFF OPEN after 69 min
41 s wall (`time`: 509 CPU-minutes user; the spec check 4179 s). The same benches and the same
number of time points as the run of 3a2f282 just before it (09:37, 96 min 9 s, 661 CPU-minutes),
whose loop processes at fast ran at 114 (cold) and 113 (step) points a second; here 152 to 174. Nothing in the project
changed between them but the step deck's reference corners (under 0.05 ps); the first run began
two minutes after the machine had started. Three helpers drawing the divider cells (Magic, short
ngspice runs at nice 19) shared the machine from 52 minutes to the end.

Wall minutes a command, from the first to the last file of its folder (minutes from the run's
start):

| bench | tt | slow | fast | notes |
|---|---|---|---|---|
| loop | 50.4 (0 to 50.4) | 47.3 | 52.4 | cold / step process 46.4 / 42.3 (tt), 43.3 / 40.8 (slow), 48.0 / 44.3 (fast) minutes at 151.7 to 174.3 points a second |
| model | 55.5 | 54.8 | 58.5 | beside the loop |
| vco | 19.9 | 18.9 | 26.1 | started at 0, 0 and 18.9 min |
| chain | 16.2 | 14.0 | 8.9 | started at 20.0, 36.1 and 45.0 min |
| pfdcp, nominal | 20.9 | 18.1 | 19.3 | started at 47.4, 50.1 and 50.4 min |
| pfdcp, mismatch samples | 0.4 to 0.8 a sample | 0.3 to 0.9 | 0.3 to 1.3 | 30 a corner |
| logic | 0.3 | | | started at 66.0 min |

What it showed: the same work took 69.7 minutes here and 96.2 in the run before it; the figure
moves with the machine's speed by more than the 70-minute target's margin, so one run under it
does not meet review L6 (pending, with both runs).

## The CI run of commit e14686d (21 Dec 2026, 05:12; third attempt on L6)

One whole `signoff run signoff/powlo.toml` through `.ci/run` on a clean clone with an empty HOME,
eight cores. It ended SIGNOFF FAIL (the loop bench at fast exited 1: design notes, "The loop bench") after 101 min
23 s wall (`time`: 758 CPU-minutes user). One scratch ngspice process (a copy of the fast step
deck) shared the machine from 87 to 101 minutes. What changed for cost: the step process 1.6 us
(from 1.9 us), KLU in every loop transient, one or two `op` runs before them.

Wall minutes a command, from its folder's start to its last line (minutes from the run's start):

| bench | tt | slow | fast | notes |
|---|---|---|---|---|
| loop | 83.7 (0 to 83.7) | 78.3 | 86.8 | cold / step process 78.6 / 72.5, 73.3 / 69.5, 80.7 / (stopped at 1.035 us after 45 min) at 93.5 to 103 points a second |
| model | 78.5 | 77.6 | 83.3 | 2 processes beside the loop |
| vco | 27.4 | 24.8 | 34.6 | started at 0, 0 and 24.8 min |
| chain | 24.5 | 16.4 | 16.4 | started at 27.4, 52.0 and 59.4 min |
| pfdcp, nominal | 29.9 | 22.2 | 23.8 | started at 68.3, 75.8 and 77.6 min |
| pfdcp, mismatch samples | 8.9 (30 runs) | 5.1 | 4.6 | 0.7 to 0.8 min a sample |
| logic | 0.3 | | | started at 95.2 min |

What it showed: the loop's cold processes (1.8 us, unchanged) are the critical path, and under
the whole run's load KLU did not make them faster (93.5 to 103 points a second against 100 to
111 in the run of 495c45b; on a held run alone at tt it had saved 18 %). The other benches,
about 300 CPU-minutes at nice 19, ran on the cores the loop left and finished 15 minutes after
it. Three attempts on the 70-minute target are now recorded (design notes, "CI time (review L6)"); it stays unmet
(pending review-L6).

## The CI run of commit 495c45b (20 Dec 2026, 22:18; logic, model and corners, pump at code 12)

One whole `signoff run signoff/powlo.toml` through `.ci/run` on a clean clone with an empty HOME,
eight cores (AMD EPYC, one thread a core). It ended SIGNOFF OPEN after 93 min 41 s wall
(`time`: 731 CPU-minutes user). Nothing else ran on the machine during it but reading its
folders (seconds). Every ngspice run but
the loop bench's ran at nice 19.

Wall minutes a command, from its folder's start to its last line (minutes from the run's start):

| bench | tt | slow | fast | processes a command | notes |
|---|---|---|---|---|---|
| loop | 85.4 (0 to 85.4) | 82.1 | 87.8 | 2 for the fits (3.5 to 4.2 min), then 2 (cold lock and step, 1.8 us each) | cold / step process 75.5 / 81.2, 67.8 / 78.0, 74.7 / 82.7 min at 100 to 111 points a second (132 to 139 alone at tt, 21:07) |
| model | 71.1 | 69.8 | 79.6 | 2 | fits 42.5 to 54.9 min, with the noise 69.5 to 79.3, on the cores the loop left |
| vco | 20.9 | 19.6 | 29.3 | 2 | |
| chain | 19.0 | 17.4 | 17.4 | 2 | started at 20.9, 39.8 and 49.0 min |
| pfdcp, nominal | 33.9 | 25.9 | 23.8 | 2 (the recovery deck beside the others) | started at 57.2, 66.4 and 69.8 min |
| pfdcp, mismatch samples | 14.6 (30 runs) | 4.0 | 3.1 | 1 each | 0.5 to 0.8 min a sample |
| logic | 0.3 | | | 1 | no corners; started at 91.6 min |

What it showed: the loop's six transistor processes kept six cores, but under the whole run's
load each ran about 25 % slower than alone (100 to 111 points a second against 132 to 139), so
the loop bench alone took 82 to 88 minutes; the other benches, about 300 CPU-minutes, shared the
two remaining cores for that time and finished within 6 minutes after it. The whole run's
critical path is the loop's longest process: 1.8 us of the whole transistor loop at about
0.0095 s a time point under load. The 70-minute target is unmet (pending review-L6): it needs
either a cheaper whole-loop transient (fewer time points than 50 a tank cycle over 1.8 us, or a
shorter step case started near lock) or fewer CPU-minutes elsewhere so the loop runs alone.

The README's main command, `make lock`, on a fresh clone of the same commit with an empty HOME
(23:56 to 01:06, beside one diagnostic ngspice process for its first 36 minutes): 70 min 9 s,
the loop bench at tt alone (fits 3 min, cold lock 57.8 min at 131 points a second, step 66.2 min
at 127).

## The earlier CI run of commit fcbbfc0 (20 Dec 2026, 17:08; logic, model and corners)

One whole `signoff run signoff/powlo.toml` through `.ci/run` on a clean clone with an empty HOME,
eight cores (AMD EPYC, one thread a core). It ended SIGNOFF FAIL after 100 min 1 s wall
(320 CPU-minutes counted by `time`): the loop bench timed out at its 100-minute limit at all three
corners, with both transistor processes of each corner still running, and the pfdcp bench at tt
stopped on a convergence failure of its balanced deck (fixed since, design notes, "cp", design failure 12). Every other
bench finished. Other work of this session shared the machine for parts of the run (a vco and a
model bench until about 17:25, scratch decks of the pfdcp fix from 18:17, a pfdcp and a vco bench
from 18:32): the figures below are not those of an idle machine.

Wall minutes a command, from its folder's start to its last line (samples: 90 commands):

| bench | tt | slow | fast | processes a command | notes |
|---|---|---|---|---|---|
| loop | over 100 (timed out) | over 100 | over 100 | 1 (fits), then 2 (cold lock and step, 1.8 us each) | fits and band choice 16 to 18 min under load (about 3 alone); the two transients started at 17:15 and had not ended at 18:48 |
| model | 32 | 31 | 38 | 2 | fits 18 to 24 min, noise 12 to 14 min, the model 30 to 38 s |
| vco | 9 | 8 | 13 | 2 | 214 to 329 points a second |
| chain | 8 | 9 | 8 | 2 | 227 to 249 points a second |
| pfdcp, nominal | 14 (error) | 28 | 30 | 2 (the recovery deck beside the others) | the recovery deck (3 us) 10 to 11 min alone |
| pfdcp, mismatch samples | 30 | 30 | 30 | 1 | 50 s each on average, 75 minutes in all |
| logic | under 1 | | | 1 | no corners |

What it showed: signoff started eight commands at once, and the loop's, the model's and the vco's
two processes each made about 16 ngspice processes on 8 cores for the first hour (load average 14
to 16). The loop's transients, about 47 to 51 minutes each on a lightly loaded machine (the loop
bench at tt, 15:52, load 5 to 7: cold 46.5 min at 162 points a second, step 51.0 min), ran at well
under half speed, and only from 18:15 on alone.

## What changed after it

Every ngspice run except the loop bench's own now runs at nice 19 (benches/spice.py), so the
loop's six processes keep six cores and the other benches share the rest; their time-outs are
110 minutes. By count: the loop's critical path is its fits (about 4 min) and its 51-minute step
process, about 58 minutes; the other benches' work is about 205 CPU-minutes (model 3 x 20, pfdcp
3 x 25 with samples, chain 3 x 14, vco 3 x 9), of which about 110 fit on the two free cores beside
the loop, and the rest on eight cores after it (about 12 minutes): about 70 to 75 minutes in all.
This estimate is NOT measured yet: the next CI run is the measurement, and the project's 70-minute
target is unmet until it shows otherwise (pending, review-L6).
The CI run of commit 495c45b above measured it: 93 min 41 s.

## The first CI run (commit 25ebd37, the whole loop on transistors)

| bench | corner | runs | processes a run | points a second | minutes a run (wall) |
|---|---|---|---|---|---|
| vco | tt / slow / fast | 1 | 2 | 330 / 347 / 310 | 8.4 / 7.8 / 8.9 |
| chain | tt / slow / fast | 1 | 2 | 279 / 285 / 276 | 6.9 / 6.7 / 7.0 |
| pfdcp, nominal | tt / slow / fast | 1 | 1 at a time | 92 / 93 / 132 (static-phase-error deck) | 9.0 / 8.8 / 5.5 |
| pfdcp, mismatch samples | tt / slow / fast | 30 each | 1 | about 90 to 130 | 0.2 to 0.4 each |
| loop | tt / slow / fast | 1 | 1 | 143 / 149 / 139 (whole-loop transient) | 59.3 / 56.8 / 61.0 |

Whole run: 72 min 48 s wall, 267 CPU-minutes.
