# Incoming notes: the detector-and-pump fixture's loads, the oscillator's own configuration, the spur headline

Runs here: `signoff sim` on this branch, 22 Dec 2026, each with `-j 1` on a machine shared with
other helpers (load about 8 on 8 cores). Commits: ee5c8b6 (the fixture), b9f812e (the oscillator's
configuration), 2cb7658 (datasheet, pending).

## pfdcp fixture: the phase checks' loads (the fourth review, lesser point "no phase-check NORs")

Choice. benches/fixtures/detector_pump.sp now loads the detector's outputs as the top level does:
a phase_check on up and dn with pe_clr held low (the logic holds it low in lock but for one clk
cycle in a 32-cycle window; that cycle is left out), so its NOR and its timer's pair switch with
each pulse, and a second on upb and dnb with pe_clr tied high and pe_wide open. The two sit on
vdd, not on vddpc, so that Vpc still reads pfd + cp alone and `pfdcp_power_mw` keeps its
definition (the top level puts them under the pfd's ammeter). phase_check joins the pfdcp bench's
`cell` list in signoff/powlo.toml.

Design failure 1. Cause: with pe_clr held low the phase check's latch is bistable, and its state
at the operating point is left open. Seen: `signoff sim signoff/powlo.toml pfdcp --corner slow`
on the fixture with the checks and no .ic on the latch (22 Dec, 19:13 to about 19:37): slow mismatch
sample 8 stopped "Timestep too small; time = 1.51069e-09 ... trouble with node vb4#branch" in the
three search runs at vctrl 1.3 V (the first pulse). signoff then voided the run ("row
static_phase_error, not measured: 1 of 30 runs gave no value"). The deck itself went on with the
cut transients' charge and printed static_phase_error_ps = 61.2954. That figure is wrong, and only
signoff's voiding of the run kept it out. The deck does not check that a search transient reached
its end. This stays open: it is a check for the bench's owner to add. Reproduced outside signoff
on that sample's deck with signoff's .spiceinit (same zeros at 0.5 and 0.9 V, the same stop at
1.3 V). Fix: the fixture's .ic holds the latch cleared, v(xpc.q) = 0, as the logic leaves it after
a pe_clr pulse. The same deck then ends cleanly: 0.5 / 0.9 / 1.3 V zeros -5.02 / -24.11 / -29.57 ps,
static_phase_error_ps 29.5657. With the checks in place the mismatch draws are not the CI run's:
the netlist has more devices, so sample 8 is not the CI run's sample 8.

Figures with the committed fixture (ee5c8b6), nominal runs (`--samples 0`), against the CI run of
9d8f4d9 (spur) and the clean tt run of 35e411a, which equals the CI run of bc827f7 to every digit
(design notes, for static_phase_error_ps at tt):

| figure | tt | slow | fast |
|---|---|---|---|
| spur_dbc, 9d8f4d9 CI | -67.35 | -67.11 | -67.77 |
| spur_dbc, ee5c8b6 | -67.326 | -67.084 | -67.772 |
| static_phase_error_ps, nominal, before | 7.638 | 13.55 (50e04a4) | 8.93 (50e04a4) |
| static_phase_error_ps, nominal, ee5c8b6 | 7.594 | 13.650 | 8.867 |
| static_phase_error_ps, worst of 30 samples, 9d8f4d9 CI | 20.25 | 28.28 | 18.88 |
| static_phase_error_ps, worst of 30 samples, ee5c8b6 | not run | 29.57 (sample 8; 30 of 30 valid, 9.04 to 29.57) | not run |

Runs: tt 20:16 to 20:33 and fast 20:16 to 20:35 (`signoff sim -j 1 --out build/signoff/pfdcp.X
--samples 0 --corner X signoff/powlo.toml pfdcp`); slow with its 30 samples (the same command
without `--samples`) from 20:16. The slow run ran from 20:16 to 20:47 and met both rows: reference_spur -67.0839 dBc, static_phase_error 29.5657 ps at sample 8 (limit 50). What moved: the spur by at most 0.03 dB (slow -67.08 against -67.11). The worst slow sample rose from 28.28 to 29.57 ps. It is another draw (sample 8 here), and 20.4 ps of headroom is left. The nominal
static error moved by 0.04 to 0.10 ps. In the first run, before the .ic, the slow samples' worst
valid sample was 27.66 ps (sample 22, 29 of 30 valid). Other nominal figures at tt against the
clean run of 35e411a: icp_slope_ua 689.18 (685.22), offset_filter_ps -10.09 (-10.07),
offset_recovery_ps 13.89 (13.96), a1_vtune_uv 1355.8 (1351.5), pfdcp_power_mw 2.0088 (2.0054:
the ammeter still reads pfd + cp; the 3.4 uW is the detector's larger load). The up/dn against
upb/dnb asymmetry of the checks' loads moves the zero-charge offset by about 0.1 ps or less nominal.

Planted faults. pump-matching-inverted.patch and pump-polarity-swapped.patch patch cells/cp.sp,
not the fixture. Both still apply (`git apply --check` on ee5c8b6), so neither was remade. Their
catch was not rerun on the new fixture (pump-mismatch's 90 samples take about 30 minutes on one
core). The next whole CI run shows it.

## vco: the oscillator's own configuration (row range_margin, osc.range_margin_pct)

Choice. signoff/vco.toml includes the locked signoff/vco.limits.toml. It has the cell `vco`
(layout = "", schematic cells/vco.sp, its ports) and one bench, `osc`. That bench is a plain deck,
benches/osc.sp: the oscillator fixture (benches/fixtures/oscillator.sp: the coil's pi model, the
bias cell for ib_vco and ib_buf as in the synthesizer, buf50 into 10 nF and 50 Ohm) and cmldiv_a's
input network on the tank (benches/fixtures/cmldiv_a_input.sp, biased from the bias cell's vb_div;
its latches are left out). The bias cell and buf50 come from their own schematics by .include,
since this configuration lists only vco. The deck runs every band, codes 0 to 31, at vtune 0.5 and
1.3 V, with the oscillator bench's band run (9 ns at 4 ps; 16 periods after 14 of start-up;
settled within 0.05 %). It reads the frequency only, and prints fmin_ghz, fmax_ghz and
range_margin_pct. A run not settled, or a band not rising with vtune, prints no figure.
Cost: 64 transients, 2 to 3 minutes a corner on one core.

Figures on the schematic (bench osc, the deck as committed in b9f812e, cells/vco.sp as on main at
227e4a7; `signoff sim -j 1 --out build/signoff/osc.X --corner X signoff/vco.toml osc`, 22 Dec,
tt and fast 19:33 to 19:49, slow, fast_hot and slow_cold 19:56 to 20:12):

| corner | fmin_ghz | fmax_ghz | range_margin_pct |
|---|---|---|---|
| tt | 4.4071 | 5.3192 | 5.832 |
| slow | 4.1890 | 5.1253 | 4.172 |
| fast | 4.6188 | 5.4913 | 1.308 (missed, limit 3) |
| fast_hot | 4.5827 | 5.4238 | 2.079 (missed) |
| slow_cold | 4.2123 | 5.1892 | 5.472 |

In each case the low end sets the margin. The oscillator bench (benches/vco.sp, the full cmldiv_a
on the tank) read 4.602 GHz at fast, 1.7 %. This deck, with the input network alone as the row's
definition asks, reads 4.6188 GHz, 17 MHz higher. The divider's latches, which that bench
simulates, add load to the tank. The figures will move when the varactor-bias change of the
fourth review's V2 lands in cells/vco.sp.

What signoff printed. `signoff run -j 2 signoff/vco.toml` (22 Dec, from 20:35), with the row on
this branch's signoff/pending (`vco:spec:range_margin`, the figures above): it ended SIGNOFF OPEN, exit 0 (267 s for the spec
check). drc, lvs, pex and lef read "N/A ... no cell has a layout yet, so no row of spec can be
met", rebuilt "no [[rebuilt]] view is listed", lock PASS, and spec OPEN "1 of 3 items passed"
with notes "decks with kit devices that are in no layout: osc (76)" (the fixtures' devices) and
"mismatch was not simulated". Two items fail, and both need a pending row. The first is
`range_margin` ("vco has no layout yet; missed on the schematic"). The second is
`range_margin/schematic` ("1.30812 % (at least 3) at fast; 5 values from 1.3081 to 5.832, 2
outside"). With only the first row, the same run (from 20:35) ended SIGNOFF FAIL, exit 1. Both
rows are on this branch's signoff/pending. signoff serves this configuration, so no 'tool:' row is
needed. `make test` now runs it beside the drawn blocks' configurations (UNDRAWN := vco) and fails
on FAIL or ERROR as they do. `make test` itself was not run here.

## Datasheet: the spur headline

The features list now names the locked loop's fref/2 sideband beside the fref spur: -66.7 dBc at
slow (-70.7 at tt, -71.2 at fast), against -72.0 dBc at fref there. Source: the loop bench,
spur_half_dbc_out and spur_dbc_out, extracted dividers, the CI run of 9d8f4d9 (22 Dec 2026, started
07:42), as in the generated tables. Only that bullet was edited.

## Proposed review-table lines

| item | test | result | run |
|---|---|---|---|
| Fourth review, lesser point: the detector-and-pump fixture had no phase-check NORs on up/dn and upb/dnb | the fixture carries both phase checks as the top level does (up/dn running, upb/dnb cleared); rows static_phase_error and reference_spur rerun | spur -67.33 / -67.084 / -67.77 dBc (tt / slow / fast); static error nominal 7.59 / 13.650 / 8.87 ps; worst of 30 samples at slow 29.57 (sample 8; 30 of 30 valid, 9.04 to 29.57) ps | `signoff sim signoff/powlo.toml pfdcp --corner X`, ee5c8b6, 22 Dec 2026 20:16 |
| Fourth review, lesser point: the spur headline omitted the fref/2 sideband | datasheet, Features: the fref/2 sideband named beside the fref spur | -66.7 dBc at slow named (loop bench, spur_half_dbc_out) | CI run of 9d8f4d9 |
