# The loop model

An event-driven C++17 model of the whole loop around the Verilated logic `rtl/pll_ctrl.sv`, in
the style the project follows (one small header a block, each reading like its equation). Every
number comes from the parameter file that the fitting bench writes at one corner (the lead's
contract 2); a key the model needs and the file lacks stops the model with a message naming it.

## Build and run

    make model                                   # build/model/powlo_model (Verilator --cc -O2, g++ -O2 -std=c++17)
    build/model/powlo_model PARAMS all [CSV]     # every model figure; CSV: L(f) by source (tools/plots.py pn)
    build/model/powlo_model PARAMS band FREF     # the logic's band search at FREF (Hz): band, search_us
    build/model/powlo_model PARAMS trace FREF CSV  # the cold lock of `all` at FREF, one CSV row a reference cycle
    build/model/powlo_model PARAMS refloss STOP_US [LEVEL CLK CSV]  # the reference-stop runs of `all` (or one of them, with its CSV)
    build/model/powlo_model PARAMS step FREF BAND TREL TSTEP TEND CSV TREF1
    build/model/powlo_model_selftest PARAMS      # the exact parts against brute force

Figures go to standard output as `name = number`; notes (the corner, the worst lock points in
words, each failed check) go to standard error as lines beginning with `#`. Exit status: 0; 1 for a
missing key, an unreadable file or a bad command line; 2 when a case fails (see below).

## Files and their equations

| file | block | what it computes |
|---|---|---|
| `params.h` | parameter file | `key = v1 v2 ...` lines; `get`/`vec` fail naming a missing key; piecewise-linear `interp` |
| `pfd.h` | detector | a ref edge sets up, an fb edge sets dn; both set: both clear `pfd.reset_s` later; inputs delayed `pfd.delay_s`; `hold` clears it. The measured `pfd.offset_s` is reproduced by a skew of one input: skew = e0 − offset, e0 the zero-charge offset of the model's own pump (mismatch, reset pulse, leak) at vmid |
| `cp.h` | pump | I = leak + share·(up·Iup(vc)·k − dn·Idn(vc)·k), k = code_gain[code]/code_gain[code_fit], share = `cp.share`, the part of a pulse's charge that stays on the real filter (the bank drains ride on vctrl during a pulse and take the rest back to dump); past the table the current falls linearly to zero at its rail |
| `lpf.h` | filter, what the pump and hold switch hang on vctrl, hold switch's conductance | (C2 + Co) vc' = I + gh(vmid − vc) − (vc − vz)/R1 − (vc − vt)/R3; C1 vz' = (vc − vz)/R1; C3 vt' = (vc − vt)/R3, C3 = lpf.c3 + lpf.cvar (lpf.cvar: what the oscillator and the window comparator put on vtune while the tank swings); Co = `cp.cout`, the idle pump's and hold switch's capacitance on vctrl. Exact advance in the modes of the symmetric C^−½ G C^−½: z(t) = e^(−μt) z0 + t φ1(−μt) w, ∫z = t φ1 z0 + t² φ2 w |
| `hold.h` | hold switch | gh = 1/hold.ron to hold.vmid while hold = 1 |
| `vco.h` | oscillator, with the varactor gates' bias network | f = F(band, vtune − a (vtune − vs)), τ vs' = vtune − vs (a = `osc.gate_share`, τ = `osc.gate_tau_s`): a vtune step moves f at once by (1 − a) of its static change, the rest follows with τ (the gates relax to their ladder taps through 100 kΩ onto 2 pF). F(band, v) piecewise linear on the fitted grid (`osc.vt`, or a band's own `osc.vt.B`); Kvco at v = (F(v+0.05) − F(v−0.05))/0.1; phase += ∫ f dt on the filter's exact vtune(t), cut into pieces of at most 0.5 mV of vtune, each at the exact mean vtune of its piece with vs relaxing toward it exactly (vs(h) = vm + (vs0 − vm) e^(−h/τ)) and f at the piece's exact mean of vtune − a (vtune − vs) |
| `div.h` | dividers | fb rising edge `div.delay_s` after the phase passes each 32 cycles; fb_half toggles on each fb edge |
| `win.h` | window comparator | win_lo sets below win.lo_fall, clears above win.lo_rise; win_hi sets above win.hi_rise, clears below win.hi_fall; outputs win.delay_s after the decision |
| `pc.h` | phase check latch | pe_wide set when up or dn is still high pc.width_s after it rose; cleared while pe_clr is high |
| `logic.h`, `logic.cpp` | logic | the Verilated pll_ctrl: clk = ref/2 (toggles on each reference edge), fb_half, win_lo, win_hi, pe_wide in; band, hold, icp, lock, pe_clr out |
| `loop.h` | the loop | a priority queue of events: reference edges (which may stop and return: see "Reference stop" below), fb edges, the detector's delayed inputs and reset, phase-check times, comparator outputs, oscillator start. Between events the pump current is constant, or, while a switch is on, linear in vctrl about the interval's start (re-linearised every 5 mV of vctrl), which the exact advance takes as a conductance; an fb crossing inside an interval is found by Newton on the exact phase integral |
| `judge.h` | the figures' checks | phase error e_k = nearest fb edge − reference edge; frequency error over 16 fb periods; settled value = mean of the last 64 cycles |
| `ac.h` | linear loop, noise | G(s) = Icp/(2π)·Z(s)·2πK(s)/(N s)·e^(−s Tref/2), K(s) = Kvco (1 + s (1 − a) τ)/(1 + s τ) (the gates' network of vco.h), Z, H1, H3 from the nodal matrix of lpf.h; closed-loop transfer of each noise source |
| `main.cpp` | command line | the cases below |
| `selftest.cpp` | checks | filter against Runge-Kutta at 10 fs steps; phase integral (with the gates' network at a = 0.3, τ = 20 ns, vs by Runge-Kutta alongside) against a fine trapezoid sum; the gates' network alone after a step on a held vtune against its closed form; Z(s) against the hand formula |

## The oscillator's fit (benches/fit.py)

- **f(band, vtune)** (`osc_curves`): one short transient a point from its operating point, the
  oscillator with its loop loads: vtune through the filter cell's R3 from a held vctrl, and
  cmldiv_b on cmldiv_a (the window comparator's inputs only in the gate deck below: with all
  three the operating point failed at fast). The tank drives a ripple of about 35 mV pp onto
  vtune through the varactors, and the oscillator runs 3.4 MHz lower at the same mean vtune than
  on an ideal source (band 15, tt); each point is read against vtune's mean over its own window
  and carried to the grid point along the band's measured curve.
- **The gates' network and vtune's capacitance** (`gate_lag`): one transient of the same
  oscillator, the filter's input stepped −40 mV from vmid, watched 0.3 µs (80 000 points, about
  80 s at tt). τ from the gate bias nodes vb1..vb3 (their means over windows of 12 tank periods,
  b_k + c_k e^(−t/τ), one τ for the three); then f in the same windows against vtune's mean vm:
  f = c0 + c1 vm + c2 e^(−t/τ) by least squares, K a = c2/(v0 − v1), K = c1 + K a, a = K a / K;
  lpf.cvar = τ_v / R3 − C3 from vtune's settling through R3 (τ_v, 2 to 20 ns). In the step case's
  band (loop mode) or the band nearest 4.8 GHz at vmid (model mode). τ from the frequency alone
  was tried first: at tt it read 946 ns over 0.3 µs and 1.38 µs over 0.6 µs, and at fast_hot the
  frequency's residual hardly changed for τ from 0.3 to 10 µs (13.44 to 13.50 kHz), so τ could
  not be told from a; the gate nodes' own relaxation can. Where even they relax slower than the
  watch resolves (τ at the long end of the range, 3 µs: slow_cold), the block is left out at that
  corner (a = 0) and the fit's log says so.

Accuracy: the filter advance is exact (the self-test's worst difference against a 10 fs
Runge-Kutta run is below 1e-12 V); the phase integral's error is zero where f is linear in vtune
and at most |ΔKvco|·0.5 mV·dt/2 a piece at a grid point; the pump's vctrl dependence is exact
within one segment of its table. The comparator is sampled at every event (at most half a
reference period apart).

## What `all` runs

- **Bandwidth and phase margin**: every band, vtune 0.5, 0.7, 0.9, 1.1, 1.3 V where f lies in
  4.68 to 4.92 GHz; local Kvco from the grid, Icp = (Iup + Idn)/2 at vctrl = vtune at the pump
  code read from the Verilated registers after reset, Tref = 32/f. `bandwidth_mhz` twice (lowest,
  highest), `phase_margin_deg` (lowest), and the worst points (`bw_min_*`, `bw_max_*`, `pm_min_*`).
- **Noise**: band nearest 4.8 GHz at vtune 0.9 V, locked at 4.8 GHz. Output phase PSD of each
  source (oscillator, pump, 4kTR of R1 and R3 at temp_c, divider and detector timing), integrated
  10 kHz to 75 MHz: `jitter_ps` and each share; the reference profile apart (`jitter_ref_ps`, not
  counted); `pn_1mhz_dbc_hz`.
- **Lock** at 146.25, 150 and 153.75 MHz: reset release at t = 0, the filter at 0 V, vmid 0 V until
  bias.ready_s, no oscillator (no fb) before osc.start_s; the run stops 3 us after lock rises, or
  at 60 us (not locked). Every reference cycle with lock high must have |ferr| ≤ 10 ppm and the
  phase error within 10 ps of its settled value. A failed run prints its figure as the run's end
  time, `lock_check_failed = 1`, and the program exits with status 2.
- **Relock**: from a cold lock at the reference that puts vtune at 0.9 V in the band nearest
  4.8 GHz, 1 us in lock, then ±0.5 % steps of the reference; time from the step to the first cycle
  from which every cycle is good (lock high, 10 ppm, 10 ps of the settled value); band changes; the
  same from the lowest-Kvco lockable band with vtune's extremes (`lowkvco_*`).
- **R6**: the same start, then a reference step after which the band in use would need vtune 50 mV
  beyond the window (above win.hi_rise, and in a second set below win.lo_fall), so it is one code
  off the nearest band that holds the lock inside the window. When hold engages for the band step,
  the divider's phase is set to k/64 of its 32 cycles (k = 0 to 63), so the release after the step
  happens at 64 evenly spread detector phases on each side. Expected: exactly one band change and
  a relock in every run. (The band override cannot make this case: with band_override_en set the
  logic takes no band step, and clearing it starts a full search.)
- **Reference stop** (`ref_loss_us`, row `ref_loss_detect`): see below.
- `model_seconds`: the model's own run time.

`trace` runs the cold lock of `all`'s lock case at FREF (the same function and run configuration:
reset release, supply and bias from zero, the Verilated logic from its reset values, band search,
acquisition, lock), but on until 5 us after lock rises (or to the run's end at 60 us), and writes
`time_s,vtune_v,band,hold,lock,phase_error_s` one row a reference cycle: vtune just before the
edge; band, hold and lock as the logic drives them just before the edge (a change the logic makes
on an edge shows in the next row); the phase error (fb edge nearest the reference edge − reference
edge, as the lock check takes it) where it is known, empty before the oscillator's first fb edge
and in the last cycles whose nearest fb edge the run did not reach. It prints `lock_us` (the time
lock rose, or the run's end when not locked) and `band` (the band at the run's end); the lock check
of `all` is applied to this longer run and a failure prints `lock_check_failed = 1` and exits 2.
`tools/plots.py modellock` draws it beside the transistor loop's lock transient.

## Reference stop

The architecture's model.ref_loss_us. The cold lock of `all` at 150 MHz, 1 us in lock, then the
reference stops at a rising edge and returns 20 us after its last edge; the run goes on 25 us after
the return. Four runs: held low (its last edge the falling edge half a period after the last
rising edge; it returns with a rising edge) and held high (its last edge that rising edge; it
returns with a falling edge, the rising edge half a period later), each with clk (ref/2, which
toggles on each reference rising edge) left low and left high, since a watchdog may see either
level. While the reference is stopped there are no reference edges and so no clk edges; the
oscillator, the dividers and fb_half run on, the detector sees only fb edges (dn stays high, the
pump pulls vctrl down) until the logic raises hold. The model never waits for a clk edge to move
the logic: the Verilated logic is evaluated at every fb_half edge (both edges, each fb edge) and at
every change of its asynchronous inputs (win_lo, win_hi, pe_wide), and its outputs are read after
each evaluation, so a lock or hold that changes between clk edges takes effect at that instant
(hold: the detector cleared, the pump off and vctrl pulled to vmid through hold.ron).

Each run prints, with a tag `low_clk0`, `low_clk1`, `high_clk0`, `high_clk1`: `ref_loss_us_TAG`
(last reference edge to lock low; the whole stop when lock stayed high), `ref_loss_hold_us_TAG`
(last edge to hold high, −1 when hold was not raised during the stop), `ref_loss_relock_us_TAG`
(return to lock high), `ref_loss_band_stop_TAG` and `ref_loss_band_relock_TAG`, vtune's extremes
while stopped, and `ref_loss_relock_bad_cycles_TAG`: the reference cycles after the return with lock
high that fail the lock case's check (|ferr| ≤ 10 ppm, phase error within 10 ps of its settled
value), so that a lock left standing or raised at once on the return is not taken for a relock.
Then `ref_loss_us_low` and `ref_loss_us_high` (each the larger of its two clk levels). A run fails
when lock does not fall within 5 us of the last edge, rises again while the reference is stopped,
does not rise within 25 us of the return, or is high after the return in a cycle that fails the
check; each failed run prints `ref_loss_failed_TAG = 1`. `ref_loss_us` (the largest of the four) is
printed only when no run failed; otherwise `ref_loss_failed = 1` is printed, no figure, and the
program exits with 2, so the row cannot pass on a failed run.

`refloss STOP_US` runs these four alone with a stop of STOP_US (20 in `all`); `refloss STOP_US
LEVEL CLK CSV` runs one (LEVEL low or high, CLK 0 or 1) and writes `time_s,vtune_v,band,hold,lock,
phase_error_s` one row a reference cycle, as `trace` does.

`step` forces band BAND and the logic's reset pump code (12), starts the filter at vmid and the
reference (period 1/FREF) with its first edge at TREF1, as the transistor step deck's, the
oscillator at t = 0 in the phase that puts an fb edge on the first reference edge a quarter period
or more after the release, releases hold at TREL, delays every reference edge from TSTEP on by
100 ps and writes `time_s,vtune_v,phase_error_s` one row a reference cycle (vtune at the edge:
the model's vtune has no tank ripple; phase error = fb edge − reference edge).
