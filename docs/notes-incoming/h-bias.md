# Notes from h-bias: the bias cell and the loop bench (the fourth review's lesser points)

Three lesser points of the fourth review: hold engaging on a railed vctrl moved the oscillator's
and the buffer's currents; the chain fit's count of tank crossings; the whole-loop deck's
"timestep too small" after a fast edge. Figures below name their runs. "Local runs" are the
benches' own functions (benches/looptran.py `hold_disturbance`, benches/fit.py `bias_case`,
benches/blocks.py `measure`) run at one corner outside signoff, with corner headers written as
signoff writes them (the kit's combined models, the corner's process, resistor and capacitor
corner, temperature and supply) and the schematic cells; 22 Dec 2026, commit 7a5458b.

## Bias: ib_vco and ib_buf off the string that holds vmid

### Choice
ib_vco and ib_buf (8 units of vref / R each, plus 2 PTAT units from core P) were mirrored from
pf, the gate of the string's PMOS, through a second mirror. The hold switch may engage on a
railed vctrl (the architecture, Budgets, "Hold engaging"): it empties C2 into vmid, then C1 drains
through R1 (tau about 0.38 us); vmid is pulled 0.6 to 0.8 V for a few ns and about 0.2 V at
50 ns; OTA2 keeps vfb at vref by moving pf, and every current taken from pf follows.

Now ib_vco and ib_buf come from a replica of the string's lower part (XS2 + XS3 + XS4 copied as
XV2 to XV4, no tap brought out) fed by a copy of XMF (XMV, gate pv), held at vref by its own OTA3
(a copy of OTA2: pair, loads, 10 uA tail from core A, 2 pF Miller cap). pv is a node that nothing
outside the cell touches; XOV and XOB mirror pv. The second mirror (XVR1, XVN1, XVN2, XVP2) is
gone: about the same supply current (OTA3's 10 uA tail and the replica's 80 uA against the
second mirror's 10 and 80 uA), one loop more.
vmid stays the string's tap held by OTA2 (source resistance 3.0 kOhm at tt), so the hold pulls
vctrl to vmid as before. ib_cp still follows pf during hold (the pump is off in hold; it is back
within 1 % 1.05 to 1.96 us after hold engages, the table below).

OTA3 takes vref through an RC (XRI about 200 kOhm, XCI about 0.5 pF: vbg2). Cause: when vfb falls
0.2 V in a few ns, OTA2's own pair pulls vbg: t2 follows vfb through XN22's gate-source
capacitance and vbg follows t2 through XN21's (vbg fell 55 mV for about 20 ns at tt, from vctrl
0 V); without the RC that moved ib_vco 1.68 % and ib_buf 1.98 %.

### Design failures on the way (local runs at tt and slow_cold, 22 Dec 2026)
- **Attempt 1: replica and OTA3 alone.** ib_vco and ib_buf moved at most 1.68 % (from 1.8 V) and
  1.98 % (from 0 V) at tt: the kick on vbg above. Fix: an RC in a reference input.
- **Attempt 2: the RC (50 kOhm, 1.9 pF) on OTA2's input** (so vbg itself is not kicked): the
  currents moved 0.28 % at tt, but the string's start at slow_cold (pd release) was not settled by
  the end of the start bench's 4.1 us ("bias pd: ib_cp not settled"): OTA2's reference lagged, and
  1.9 pF more on vbg, charged by XPT's 10 uA, delayed core P's rise by about 0.15 us. With 1 pF the
  same (vmid not settled).
- **Attempt 3: the same RC on OTA3's input**: slow_cold pd still not settled (vmid), the 1.9 pF
  still on vbg through 50 kOhm.
- **Attempt 4 (kept): 200 kOhm and 0.5 pF on OTA3's input** (about the same 100 ns): 0.18 %
  at tt, slow_cold bias ready 2981 ns.
- **The hold deck from vctrl = vdd at fast_hot** stopped with "ib_cp not back within 1 % by
  4 us": before hold, with vctrl at vdd, the off switch's PMOS (lvt, Vgs = 0 at ff 125 C) leaks
  into vmid, +6.4 mV (and vctrl falls from 1.89 V to 1.874 V in 10 ns), so ib_cp's value before
  hold was 2 % off its settled value. Fix in the bench: ib_cp's recovery and vctrl's distance at
  the band step's end are taken against the run's settled end (vmid with the filter at vmid);
  the offset is printed (hold_hi_vmid_pre_mv). The leak itself is open (below).

### Figures at the five corners (local runs, commit 7a5458b, 22 Dec 2026 20:05 to 20:15)
| corner | ib_vco uA | ib_buf uA | ib_cp uA | vmid V | vth_lo V | vth_hi V | bias mA | bias ready ns (pd / ramp 10 ns / 10 us) |
|---|---|---|---|---|---|---|---|---|
| tt | 88.2 | 88.7 | 49.93 | 0.9006 | 0.4503 | 1.3510 | 0.666 | 2013 / 1566 / 7 |
| slow | 75.7 | 76.3 | 41.83 | 0.8978 | 0.4489 | 1.3457 | 0.609 | 2529 / 2074 / 87 |
| fast | 102.9 | 103.5 | 59.35 | 0.8974 | 0.4487 | 1.3471 | 0.751 | 1585 / 1163 / 0 |
| fast_hot | 100.5 | 101.3 | 54.48 | 0.9008 | 0.4504 | 1.3507 | 0.927 | 1396 / 1145 / 1 |
| slow_cold | 77.7 | 78.1 | 45.67 | 0.8968 | 0.4484 | 1.3457 | 0.520 | 2981 / 2217 / 197 |

vmid 0.8968 to 0.9008 V (within 0.9 V +-30 mV). ib_vco +-15.2 % about 89.3 uA (before: 88.6 /
76.4 / 103.8 / 103.0 / 76.5 uA, +-15.2 %): unchanged, still 0.2 % over the architecture's +-15 %
(open, as before). bias_ready_ns (the slowest start) 2013 / 2529 / 1585 / 1396 / 2981 ns against
1994 / 2499 / 1570 / 1384 / 2977 before, within the logic's wait of 3.74 us (288 cycles at
153.75 MHz); the model bench's own fit at tt on the extracted cells (the signoff sim of the loop
below, 20:21) read pd 2005 ns (vmid), ramp 10 ns 1561 ns.

Hold deck (benches/looptran.py hold_disturbance: bias, hold switch, filter and the varactors'
0.3 pF; vctrl and the filter left at vdd (_hi) or 0 V (_lo), hold engaging at 20 ns; same runs):

| corner | ib_vco max % (hi / lo) | ib_buf max % (hi / lo) | ib_vco at 1 us % | vmid max mV (hi / lo) | vctrl - vmid at 1 us mV (hi / lo) | ib_cp max % (hi / lo), back within 1 % us |
|---|---|---|---|---|---|---|
| tt | +0.18 / -0.13 | +0.18 / -0.13 | under 0.01 | +661 / -772 | +12.4 / -11.9 | -52 / +64, 1.45 |
| slow | +0.12 / -0.10 | +0.12 / -0.10 | under 0.01 | +588 / -760 | +26.0 / -26.9 | -48 / +65, 1.96 |
| fast | -0.28 / +0.16 | -0.28 / +0.16 | under 0.01 | +733 / -768 | +4.5 / -4.0 | -56 / +60, 1.08 |
| fast_hot | -0.22 / +0.15 | -0.22 / +0.15 | under 0.01 | +673 / -751 | +6.2 / -5.5 | -49 / +52, 1.18 |
| slow_cold | +0.17 / -0.11 | +0.17 / -0.11 | under 0.01 | +616 / -784 | +28.9 / -27.4 | -57 / +77, 1.83 |

Before (the same deck on the bias of commit 227e4a7, tt): ib_vco -38.0 / +39.4 %, ib_buf -38.1 /
+39.5 %, ib_vco -3.2 / +3.1 % at 1 us. The loop bench through signoff at tt (signoff sim, 20:21,
extracted cells) printed hold_hi_ibvco_pct 0.199, hold_lo_ibvco_pct -0.141.

The figures are ib_vco's and ib_buf's currents into their receivers' diodes, before the
oscillator's tail RC: the tail moves less.

### Open
- With vctrl at vdd and hold off, the hold switch's PMOS (lvt, Vgs = 0) leaks into vmid: +6.4 mV
  at fast_hot (vctrl 1.89 V), which moves ib_cp and the thresholds; the hold switch's own rule
  (both sides 0.4 to 1.4 V when off) does not hold with a railed vctrl. Not changed here.
- ib_cp still follows the hold (it comes from the string, which must hold vmid); it is back within
  1 % in 1.05 to 1.96 us, around the band step's 1 us hold.

## The chain fit: fb's alternating period (fit.chain_delay)

fit.chain_delay judged each fb interval by the rising tank crossings inside it (32). fb's period
alternates by about 14 ps (6.482 / 6.496 ns at ss, -40 C, 1.71 V, 4.93 GHz: the converter's delay
follows the first TSPC stage's state), so where an fb edge falls within a few ps of a tank
crossing, single intervals count 33 and 31 and the bench stopped with "fb does not divide by 32"
although the chain divides. Fix: fb_periods_ok: an interval is valid when it lasts 32 tank
periods within a quarter of one, the tank period being the mean of the crossings inside it; a
missing or extra edge moves an interval by a whole period. Checked on synthetic edges (no
simulation): an fb at 4.93 GHz / 32 alternating +-7 ps, starting 3 ps before a tank crossing,
counts 33, 31, 33, ... by the old rule and passes every interval by the new; the same with one
extra tank period in one interval fails that interval only. Not rerun on the reviewer's case
(ss -40 C 1.71 V at 4.93 GHz): no ngspice process was free (below).

### The sideband at fref/2
The alternation is what sets the locked loop's fref/2 sideband, by this reading (an estimate,
not a separate simulation): fb's period alternation of about 7 to 14 ps peak to peak is a
phase alternation of fb's edges of half that, which the detector sees as its cycle-to-cycle
alternation (6 ps at tt in the design notes, -19.3 / -13.3 ps); the loop deck's supply and
reference are ideal and the logic is not in it, so fb/2's state is the one fref/2 source in the
deck. The pump's alternating charge (about 400 uA x 7 ps, +-1.4 fC a cycle) on C2 (0.66 pF plus the
pump's 0.25 pF; at 75 MHz the R1 branch is open beside it) is a square wave of 1.5 mV peak to peak
on vctrl, about 0.4 mV at 75 MHz on vtune after R3 and the varactors (pole near 33 MHz), so about
50 kHz of frequency deviation at 120 MHz/V, a phase deviation of about 0.6 to 1.2 mrad at 75 MHz
(the larger with the 14 ps alternation of slow_cold): a sideband of about -70 to -64 dBc, the size
of the -66.7 dBc printed at slow. The loop bench at tt on the new bias (signoff sim, 20:21 to
20:56) agrees: the locked detector phase alternates 6.0 ps (even and odd cycles -10.3 / -16.3 ps
over the last 0.3 us, from its loop_lock.csv) and spur_half_dbc_out is -70.8 dBc, the low end of
the estimate. A buffer between fb and the fb/2 divider (the design notes' open item) would remove it.

## The whole-loop deck's "timestep too small" after a fast supply edge

Not done: no cause found and no step run. The two ngspice processes allowed were taken by the
loop bench at tt (item below) from 20:21, and the deadline came first. What is known (the review):
a +50 mV supply step with a 1 ns ramp stops the whole-loop deck at the ramp's end, naming bias's
pdb; a 10 ns ramp or no step runs; the bias cell alone with its receivers' diodes takes the 1 ns
step; at slow_cold the hold release's 0.1 ns edge stops it 1.5 ns later, with gear too. A reading
of the netlist only: pdb is the power-down inverter's output (XMpi, w 1, on with pd = 0), and it
drives eight PMOS gates whose sources are on vdd, so pdb follows vdd through about 3 kOhm and a
few tens of fF; it is a symptom node, not yet a cause. Open.

## Runs
- Local runs (above), tt and the four other corners, commit 7a5458b (bias) with the hold deck of
  the same commit: blocks, hold deck, bias starts (pd, 10 ns and 10 us ramps); 22 Dec 2026
  20:05 to 20:15, about 4 s each.
- `signoff sim signoff/powlo.toml loop --corner tt`, commit 7a5458b (fit.chain_delay of the same
  commit; its change came at 20:25, after the fits had run), started 20:21: fits, blocks and hold
  figures above.
  Ended 20:56: every row met at tt (lock_typical, loop_locks, model_agreement 18.14 % (at most
  20), power 26.818 mW, locked_phase_error 13.13 ps); locked 1, lock_time_us 0.868, final_ppm
  -1.92, phase_error_ps -13.34 (max 16.62), f_osc 4.79999 GHz, vtune_final 0.869 V, spur_dbc_out
  -88.0 dBc, spur_half_dbc_out -70.8 dBc, step_locked_before 1, step_peak_mv 50.1, power of the
  bias 1.199 mW, 27.8 minutes in ngspice.
- The oscillator bench at tt: started after the loop bench (20:56); its figures are not in these
  notes (it ended after the deadline, or did not: see the report).

## Proposed review-table lines
| item | test | result | run |
|---|---|---|---|
| lesser: hold engaging on a railed vctrl moved the oscillator's and buffer's currents | loop bench's hold deck from vctrl 0 V and vdd (hold_{hi,lo}_ibvco_pct, ibbuf_pct; under 2 %), five corners | ib_vco and ib_buf at most 0.28 % (fast), under 0.01 % at 1 us; vmid 0.8968 to 0.9008 V; bias_ready_ns 2013 / 2529 / 1585 / 1396 / 2981 | local runs of the bench's functions, commit 7a5458b, 22 Dec 2026; loop bench tt through signoff sim 20:21 |
| lesser (outside the signed-off cases): chain fit counted 31 / 33 where fb's alternating period put an edge near a tank crossing | fit.fb_periods_ok: each fb period 32 tank periods within 0.25 | synthetic check passes the alternating case and fails a miscount; the reviewer's case not rerun | no simulation |
| lesser: whole-loop deck "timestep too small" after a 1 ns supply edge and at the hold release at slow_cold | - | open: not done | - |
