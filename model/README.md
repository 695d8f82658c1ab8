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
| `lpf.h` | filter, what the pump and hold switch hang on vctrl, hold switch's conductance | (C2 + Co) vc' = I + gh(vmid − vc) − (vc − vz)/R1 − (vc − vt)/R3; C1 vz' = (vc − vz)/R1; C3 vt' = (vc − vt)/R3, C3 = lpf.c3 + lpf.cvar; Co = `cp.cout`, the idle pump's and hold switch's capacitance on vctrl. Exact advance in the modes of the symmetric C^−½ G C^−½: z(t) = e^(−μt) z0 + t φ1(−μt) w, ∫z = t φ1 z0 + t² φ2 w |
| `hold.h` | hold switch | gh = 1/hold.ron to hold.vmid while hold = 1 |
| `vco.h` | oscillator | f(band, vtune) piecewise linear on the fitted grid (`osc.vt`, or a band's own `osc.vt.B`); Kvco at v = (f(v+0.05) − f(v−0.05))/0.1; phase += ∫ f(vtune(t)) dt on the filter's exact vtune(t), cut into pieces of at most 0.5 mV of vtune, each at the exact mean vtune of its piece |
| `div.h` | dividers | fb rising edge `div.delay_s` after the phase passes each 32 cycles; fb_half toggles on each fb edge |
| `win.h` | window comparator | win_lo sets below win.lo_fall, clears above win.lo_rise; win_hi sets above win.hi_rise, clears below win.hi_fall; outputs win.delay_s after the decision |
| `pc.h` | phase check latch | pe_wide set when up or dn is still high pc.width_s after it rose; cleared while pe_clr is high |
| `logic.h`, `logic.cpp` | logic | the Verilated pll_ctrl: clk = ref/2 (toggles on each reference edge), fb_half, win_lo, win_hi, pe_wide in; band, hold, icp, lock, pe_clr out |
| `loop.h` | the loop | a priority queue of events: reference edges, fb edges, the detector's delayed inputs and reset, phase-check times, comparator outputs, oscillator start. Between events the pump current is constant, or, while a switch is on, linear in vctrl about the interval's start (re-linearised every 5 mV of vctrl), which the exact advance takes as a conductance; an fb crossing inside an interval is found by Newton on the exact phase integral |
| `judge.h` | the figures' checks | phase error e_k = nearest fb edge − reference edge; frequency error over 16 fb periods; settled value = mean of the last 64 cycles |
| `ac.h` | linear loop, noise | G(s) = Icp/(2π)·Z(s)·2πKvco/(N s)·e^(−s Tref/2), Z, H1, H3 from the nodal matrix of lpf.h; closed-loop transfer of each noise source |
| `main.cpp` | command line | the cases below |
| `selftest.cpp` | checks | filter against Runge-Kutta at 10 fs steps; phase integral against a fine trapezoid sum; Z(s) against the hand formula |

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

`step` forces band BAND and the logic's reset pump code (12), starts the filter at vmid and the
reference (period 1/FREF) with its first edge at TREF1, as the transistor step deck's, the
oscillator at t = 0 in the phase that puts an fb edge on the first reference edge a quarter period
or more after the release, releases hold at TREL, delays every reference edge from TSTEP on by
100 ps and writes `time_s,vtune_v,phase_error_s` one row a reference cycle (vtune at the edge:
the model's vtune has no tank ripple; phase error = fb edge − reference edge).
