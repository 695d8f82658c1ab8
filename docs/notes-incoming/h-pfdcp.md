# Incoming notes: the pfdcp bench at tt on the drawn oscillator's extraction

For the design notes' section "cp", "The detector-and-pump bench (pfdcp)": one design failure
(proposed number 16, after failure 15), one closed item of "Open", the runs with their figures,
the bench's time by part, and a line for the review table. "Scratch": a deck under /tmp, made of
the CI start's tt folder (run.sp, cells.spice) with signoff's own .spiceinit, uncommitted.

## Design failure 16: the pfdcp bench stopped at tt on the extraction

**Seen.** In the CI start of b41eb41 (23 Dec, run folder spec/pfdcp/tt) every transient of the
zero-charge search at vctrl 1.3 V stopped at t = 1.125e-14 s ("Timestep too small ... trouble
with node vb4#branch"). The search found no zero at that point, so static_phase_error and
reference_spur had no figure at tt. slow and fast ended. The schematic ran clean before the
oscillator was drawn.

**Reproduced** (scratch, 23 Dec 07:45 to 08:47). Run alone from the CI start's deck, probe a at
1.3 V stops the same way in 3 s. It does so only with signoff's `set ngbehavior=hsa`: without it
the same deck runs to its end. The stop happens at one point only. With tstep 1 ps it happened at
1 of 46 vctrl values from 0.50 to 1.40 V (0.02 V apart, toff 0, tt), and that one was 1.30 V.
Six changes each let the 1.30 V run through: abstol 1e-13, gmin 1e-15, 1 Ohm in place of Vb4, no
.ic on vtune and vz, vtune tied to vc, or the filter joined to vf. The last two then stopped at
other points, so they are not fixes: 1.21 V and 1.22 V with vtune tied (2 of 21 from 1.20 to
1.40 V), and 1.29 V with the filter on vf.

**Cause.** The stop comes from the Newton test on the current of bank bit 4's source, at the first
steps of the transient. On the extraction that current is the sum of many small currents:
- The gate currents of 32 one-finger switches. The schematic has one switch with nf = 32.
- The wiring's coupling from b4 to its neighbours: vtune by 0.35 fF, and others. b0 to b3 couple
  to vtune by 0.3 to 1.4 fF.
- vtune's slide. In the operating point the .ic holds vtune at 1.3 V and supplies the current that
  vtune draws: 0.107 nA, which is ngspice's gmin across the 80 junctions of the 40 one-finger
  varactors. With gmin 1e-13 it is 0.0093 nA, so gmin sets it. At t = 0 the .ic lets go, and vtune
  slides at about 500 V/s.

At t = 0+ the bit sources' currents therefore step from exactly 0 (the operating point, capacitors
open) to 1e-13 to 1e-12 A. Even with vtune tied they ring by about ±1e-13 A over the first steps
(runs at abstol 1e-13, which pass). The test asks that a current move by less than reltol |i| +
abstol between iterations, about 1e-14 A here. A node's round-off is multiplied by C / h, so at
the first step of 0.01 ps (ngspice takes tstep / 100, with tstep 1 ps) the noise in those currents
reaches that bound. A failed step is cut by 8, which makes C / h larger still, and the step falls
to 1.25e-22 s. Whether the first step passes depends on the digits, which is why only 1.30 V at tt
was hit. Failures 12 and 15 stopped on the same branch (vb4#branch) at later steps.

The same circuit with the schematic vco in place of the extraction (scratch, 08:46) ends the
1.30 V run with tstep 1 ps. Its vtune draws 0.016 nA (6 varactors, 12 junctions: the same gmin law) against 0.107 nA. Over the
first 11 steps of a 5 ps run at abstol 1e-13 (steps from 0.5 fs), b4's current is 7e-15 A rms,
against 2.4e-13 A on the extraction: below abstol there, and 24 times above it on the
extraction.

**Fix** (fcb0e54). The search's transients use tstep 10 ps, so the first step is 0.1 ps and C / h
is ten times smaller. No measure reads the print points, tmax still holds every step at 100 ps or
less, and reltol, abstol and chgtol are unchanged. The check: 0 stops in 138 scratch runs (46
vctrl values 0.50 to 1.40 V at each of tt, slow and fast, on each corner's deck from the CI start),
against the 1 in 46 at tt with 1 ps. The other parts of the deck keep their steps: they run at
abstol 1e-13 or looser.

Fixes not taken, and why:
- A retry after a stop. signoff voids a run whose log holds "Timestep too small" (any ngspice
  error voids a run), so a retry cannot save the run: the stop must not happen at all.
- abstol 1e-13 in the search. It is a looser tolerance.
- A DC path on vtune (tied to vc, or the filter on vf). It is what the real circuit has at DC, but
  it only moved the stop to other vctrl values (above).

**Also** (6617b68): a search run that stops before its end (7.17 ns) is now an error ("pfdcp error:
search run ... stopped at ... s before its end"). Before this, the deck went on with a cut
transient's numbers, and only signoff's voiding kept a wrong figure out. That was the last item of
"cp", "Open" ("the deck does not check that a search transient reached its end"), so that item can
be closed. Checked on a scratch copy with tstep 1 ps at tt: both runs at 1.3 V print the error.

## Runs (signoff sim signoff/powlo.toml pfdcp --corner C, 23 Dec 2026)

Nominal decks at fcb0e54, `--samples 0`, tt, slow and fast side by side from 07:58 to 08:14. 6617b68
adds only the end-of-run check, and the runs with samples below are at 6617b68. The commit after
it changes one comment of the deck.

| figure | tt | slow | fast |
|---|---|---|---|
| static_phase_error_ps, nominal (CI start of b41eb41) | 7.656 (none) | 13.553 (13.5423) | 8.924 (8.92521) |
| spur_dbc (CI start of b41eb41) | -72.145 (none) | -72.348 (-72.3547) | -72.297 (-72.3093) |
| zero-charge offsets at 0.5 / 0.9 / 1.3 V, ps | 7.656 / -4.316 / -7.284 | | |
| band_code, kvco_mhz_v | 19, 106.7 | 13, 113.8 | 25, 97.9 |
| offset_recovery_ps | 13.751 | 17.545 | 21.271 |
| pfdcp_power_mw | 2.0053 | 1.6418 | 2.4557 |

At tt the CI start's search ended its runs at 0.5 and 0.9 V, and this run's zeros at those points
are 0.0003 and 0.016 ps from the CI start's (7.65599 and -4.33201 ps). At slow and fast the
figures moved by at most 0.011 ps and 0.013 dB. The balanced runs start from the search's zeros,
so the spur moves with them. The search repeats to 0.1 to 0.25 ps (the design notes, "cp"), so
these moves are inside its noise.

With samples (at 6617b68, `signoff sim signoff/powlo.toml pfdcp --corner C -j 1`, tt, slow and
fast side by side from 08:15 to 08:44): every run ended, none with an error. The nominal figures
are the same to the digit as at fcb0e54.

| static_phase_error, 30 samples | tt | slow | fast |
|---|---|---|---|
| worst of 30 (this run) | 28.245 ps (sample 22) | 33.479 ps (sample 22) | 25.469 ps (sample 22) |
| worst of 30 (CI start of b41eb41) | 28.2475 ps | 33.4556 ps | 25.4672 ps |
| largest move of one sample against the CI start | 0.181 ps | 0.040 ps | 0.116 ps |
| signoff's row | met, limit 50 ps | met | met |

The CI start's tt samples ended, since a sample runs the search only, with its mismatch. Only the
nominal deck stopped.

The planted fault pump-matching-inverted (row static_phase_error) still applies, since cells/cp.sp
is untouched. On a scratch copy at tt (the final deck, the CI start's tt header, 08:45) the
nominal search with the patch gives static_phase_error_ps = 149.679: the zero at 0.5 V lies at
-149.68 ps, found by run d. It is still over 50 ps, for its reason. The fault's samples and its
other corners were not run.

## The bench's time by part (the nominal decks above; the three ran side by side on the shared cores)

From the run logs' elapsed times, and from when each part's lines appeared in them:

| part | tt | slow | fast |
|---|---|---|---|
| zero-charge search (model load included) | 30 s | 24 s | 29 s |
| the filter's charge (3 runs) and the recovery deck (3.06 us) | 519 s | 489 s | 559 s |
| the oscillator's gain: 15 transients of 14 ns on the extraction | 169 s (19.5 %) | 175 s (20.9 %) | 193 s (20.6 %) |
| balanced state (3 runs of 94 ns) | 145 s | 145 s | 151 s |
| AC and DC | 6 s | 5 s | 7 s |
| whole nominal deck | 869 s | 838 s | 939 s |

The oscillator part takes about a fifth of the nominal deck: 11 to 13 s a transient. The recovery
deck takes more than half. Nothing that a row reads was cut.

## Open

- The model bench's detector fit runs this same search (fit_vc = vmid), so its fit_* figures move
  by the search's noise too. It was not run here.
- Failure 15's stop, mid-run at 1.11 ns (the reference edge, where ngspice cuts its steps at a
  breakpoint), is the same branch test met at a later step. This fix does not reach it, and the
  phase checks' loads were not tried again here.

## Proposed line for the review table

| the pfdcp bench ended with no value at tt on the drawn oscillator's extraction (CI start of b41eb41) | signoff sim pfdcp at tt, slow and fast after the fix (the search's first step 0.1 ps; a run that stops before its end is an error) | ended at all three: static_phase_error nominal 7.656 / 13.553 / 8.924 ps, reference_spur -72.145 / -72.348 / -72.297 dBc (tt / slow / fast), slow and fast within 0.011 ps and 0.013 dB of the CI start; static_phase_error worst of 30 samples 28.245 / 33.479 / 25.469 ps (CI start 28.2475 / 33.4556 / 25.4672), every sample ended | signoff sim at fcb0e54 (nominal) and 6617b68 (30 samples), 23 Dec 2026 |
