# Cost of the benches

Measured in one whole `signoff run signoff/powlo.toml` (through `.ci/run`) on a clean clone of
commit 25ebd37, 20 Dec 2026, on eight cores, every bench and corner sharing the machine as
signoff scheduled them. Wall time is from a run folder's header to its log; points a second are
accepted transient time points a second of one ngspice process, as the bench printed them.

| bench | corner | runs | processes a run | points a second | minutes a run (wall) |
|---|---|---|---|---|---|
| vco | tt / slow / fast | 1 | 2 | 330 / 347 / 310 | 8.4 / 7.8 / 8.9 |
| chain | tt / slow / fast | 1 | 2 | 279 / 285 / 276 | 6.9 / 6.7 / 7.0 |
| pfdcp, nominal | tt / slow / fast | 1 | 1 at a time | 92 / 93 / 132 (static-phase-error deck) | 9.0 / 8.8 / 5.5 |
| pfdcp, mismatch samples | tt / slow / fast | 30 each | 1 | about 90 to 130 | 0.2 to 0.4 each |
| loop | tt / slow / fast | 1 | 1 | 143 / 149 / 139 (whole-loop transient) | 59.3 / 56.8 / 61.0 |

Whole run: 72 min 48 s wall, 267 CPU-minutes. The loop bench is the critical path: the row order
of the specification puts the oscillator, chain and detector benches first, so the three loop
runs start about 12 minutes in and then run alone, each a 2.0 us transient of about 0.5 M points
at 4 ps (the whole deck costs about 7 ms a point). The run is over the 70-minute target (CI's
limit is 120); the next step is to cut the loop's transient (a shorter window once the model
takes over the step comparison, or a start from a settled hold) before the model bench is added.
