# Powlo

Powlo is a 4.8 GHz integer-N frequency synthesizer IP on SKY130 for the local oscillator of a
wireless transceiver: a fourth-order type-II charge-pump PLL that multiplies a 146.25 to
153.75 MHz reference by 32 (4.68 to 4.92 GHz). An LC oscillator with a 5-bit switched MIM bank
and split MOS varactors, tail-less CML and TSPC dividers, a TSPC phase-frequency detector, a
self-matching charge pump, a third-order passive filter, a beta-multiplier and bandgap bias, a window
comparator on the control voltage and a 50-Ohm output buffer, all hand-written SPICE on the kit's
devices; the control logic `pll_ctrl` in SystemVerilog (start-up sequencer, band search, lock and
loss-of-lock detection with a phase check, relock, registers); and an event-driven C++ loop model
around the Verilated logic, fitted from ngspice at each corner.

Status: second milestone: the logic, the model and every row of the specification at the
typical, slow and fast corners (schematic, estimated wire loads). Nothing is drawn yet; the
logic's placed-and-routed flow, the drawn dividers and the datasheet come next.

## Block diagram

```
 ref 146.25-153.75 MHz (CMOS)
  |---------------------------> tspcdiv (ref/2) --> clk_logic 75 MHz --> pll_ctrl (logic)
  v                                                                       ^  ^      |
 pfd --up/dn--> cp --> vctrl --> lpf (R1 C1, C2 | R3 C3) --> vtune        |  |   band[4:0], hold,
  ^              ^                                            |  |        |  |   icp[3:0], lock
  |        hold_switch <- vmid (bias)           window_comp <-+  +--> vco |  |
  |                                     win_lo, win_hi -------------------+  |
  |                                     coil (pi model) --- tankp/tankn      |
  |                                     buf50 <-- tank --> out (50 ohm)      |
  |                                     MIM AC coupling, vb_div bias         |
  fb 150 MHz <- tspcdiv x3 <- cml2cmos <- cmldiv_b <- cmldiv_a <- tank        |
  |                                                                          |
  +--> tspcdiv (fb/2) --> fb_half 75 MHz ------------------------------------+
```

N = 32 = 2 (cmldiv_a) x 2 (cmldiv_b) x 8 (three TSPC stages). One 1.8 V supply. The logic also
reads a phase check (pe_wide: a latch beside the detector set by an up or dn pulse wider than
1.0 ns, cleared by its pe_clr); the logic and the model have it, its transistor cell is not built
yet (on `signoff/pending`).

## Results

Figures from the CI run of commit fcbbfc0 (one whole `signoff run signoff/powlo.toml` through
`.ci/run`, clean clone, empty HOME, 20 Dec 2026, 17:08), schematic netlists with estimated wire
loads, at tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high R and C) and fast (ff, 1.89 V, -40 C,
low R and C). That run ended SIGNOFF FAIL: the loop bench timed out at 100 minutes at all three
corners (its processes now keep their priority: docs/cost.md), and the pfdcp bench at tt stopped
on a convergence failure of its balanced deck (its tolerances since moved; the tt figures marked
(b) are from `signoff sim ... pfdcp --corner tt` at 18:32 with the fix). The loop's figures marked
(a) are from `signoff sim signoff/powlo.toml loop --corner tt` at 15:52 (cells with the new pump,
before the oscillator's tail filter); the loop at slow and fast has no figure from this issue.

| row (bench) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| lock_typical, loop_locks (loop) | locked = 1 | 1 (a) | not measured | not measured | timed out in the CI run |
| model_agreement (loop) | <= 20 % | about 90 (a, by hand) | | | unmet: pending, attempt 1 of 3 |
| power, analog deck (loop) | <= 40 mW at tt | 26.96 (a) | | | met at tt (a); the logic's power not in it yet |
| jitter, 10 kHz to 75 MHz (model) | <= 1.5 ps | 0.565 | 0.618 | 0.594 | met |
| bandwidth, every lock point (model) | 2 to 4 MHz | 2.36 to 3.13 | 2.24 to 3.16 | 2.31 to 3.01 | met |
| phase_margin, every lock point (model) | >= 50 deg | 58.97 | 56.93 | 58.51 | met |
| lock_time, worst of 146.25 / 150 / 153.75 MHz (model) | <= 25 us | 19.72 | 21.53 | 21.53 | met |
| relock_time, +-0.5 % (model) | <= 2.5 us | 1.194 | 1.529 | 0.884 | met |
| relock_keeps_band (model) | 0 | 0 | 0 | 0 | met |
| range_low (vco) | <= 4.68 GHz | 4.370 | 4.156 | 4.583 | met |
| range_high (vco) | >= 4.92 GHz | 5.252 | 5.048 | 5.440 | met |
| band_overlap, worst pair (vco) | >= 25 % | 73.3 | 70.0 | 72.6 | met |
| device_voltage (vco) | <= 1.95 V | 1.869 | 1.791 | 1.938 | met |
| divider_chain, miscounts (chain) | 0 | 0 | 0 | 0 | met |
| reference_spur (pfdcp) | <= -40 dBc | -62.57 (b) | -61.84 | -70.91 | met |
| static_phase_error, worst of 30 samples (pfdcp) | <= 50 ps | 24.0 | 35.8 | 24.9 | met |
| jitter_stretch (model, stretch) | <= 1.0 ps at tt | 0.565 | | | met |
| phase_noise_1mhz (model, stretch) | <= -100 dBc/Hz at tt | -105.05 | (-105.90) | (-102.54) | met |
| area (model bench, reported) | | 0.197 mm2 | | | an estimate: device areas x 3 plus a 0.09 mm2 coil, no logic |
| logic_bench (logic) | 0 failures | 0 of 15 cases | | | met |
| logic_setup_slack, logic_hold_slack, logic_drc (flow) | | | | | the flow is not built yet: pending |

More figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| band picked by the model's search at 150 MHz (loop); by a direct oscillator search | 14; 14 | 7; 6 | 23; 23 |
| lock time after hold release, transistors (a) (us) | 0.92 | | |
| locked detector phase error, two successive windows (a) (ps) | -16.36 / -16.43 | | |
| output sideband at fref / fref/2 in lock (a) (dBc) | -85.2 / -72.5 | | |
| model: jitter by source, oscillator / pump / resistors / dividers (ps) | 0.358 / 0.410 / 0.073 / 0.131 | 0.298 / 0.499 / 0.096 / 0.189 | 0.465 / 0.336 / 0.056 / 0.142 |
| model: the stated reference profile's jitter, shown apart (ps) | 3.81 | 3.85 | 3.76 |
| oscillator alone, L(1 MHz) (dBc/Hz) | -97.0 | -99.6 | -93.9 |
| bias_ready_ns, slowest of 10 ns ramp, 10 us ramp, pd release (ns) | 2008 | 2521 | 1578 |
| model: locked vtune at 146.25 / 153.75 MHz (V), comparator in range | 0.856 / 1.032 | 0.763 / 0.843 | 0.927 / 1.013 |
| model: R6, 64 release phases a side: band changes, slowest relock (us) | 1, 7.99 | 1, 8.20 | 1, 7.81 |
| Kvco over lock points, vco bench chords (MHz/V) | 114 to 141 | 115 to 142 | 110 to 133 |
| pfdcp: offset 0.5 / 1 / 2 us after a 1 us one-sided stretch (ps) | -11.3 / -12.7 / -15.7 (b) | -19.3 / -12.0 / -16.3 | -0.27 / -0.47 / -0.93 |
| divider sweep, ideal 200 mV sine (GHz, divides by 32) | 3.8 to 6.2 | 3.8 to 6.2 | 3.8 to 6.2 |

The reference's own noise is not counted in the jitter row (the architecture, Loop); with the
stated profile (-120 dBc/Hz at 150 MHz out to 10 MHz) it alone would give about 3.8 ps, so an
integrator's reference must be some 10 dB quieter than that profile for the total to stay near
the synthesizer's own.

![Tuning curves of the 32 bands at tt](docs/img/bands_tt.png)
![Lock transient on transistors at tt](docs/img/lock_tt.png)
![The model's cold lock beside the transistors' at tt](docs/img/model_lock_tt.png)
![Phase noise by source, model, tt](docs/img/pn_tt.png)

The plots are made by `tools/plots.py` (`make plots`): the tuning curves from the vco bench of
the first CI run (commit 25ebd37; the bands moved under 0.5 % since), the transistor lock and
step from the loop bench at tt of 15:52 (a), with the model's step from the model bench's fit at
tt of 16:00 (attempt 1 of the row model_agreement), and the model's plots from the model bench's fitted
parameters of the CI run of fcbbfc0 at tt. Design notes, the review table, the logic's document
and the costs: `docs/design-notes.md`, `docs/review.md`, `docs/logic.md`, `docs/cost.md`.

## Commands

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator,
g++, the SKY130 kit under $PDK_ROOT, and `signoff` on the PATH; Python's NumPy and matplotlib are
installed if missing):

    make lock     # the main job: the typical whole-loop lock on transistors (cold lock and the
                  # 100 ps step, against the model), its plot, its figures and its unmet rows
    make test     # the tests: the whole sign-off run, then the pending list (what CI runs)

`make lock` makes its plot and prints its figures from whatever ran, then names the rows it left
unmet; its exit status is the simulation's. Other targets: `make logic-bench` (the logic's bench,
about 30 s), `make model` (build/model/powlo_model), `make plots RUN=build/signoff/powlo` (the
plots of docs/img from a whole run), `make behav` (the behavioural loop that the transistor
blocks were swapped into one at a time).

The project needs `signoff`, its sign-off tool (`signoff help`): `make test` is
`signoff run signoff/powlo.toml`, which judges every row of the specification at every corner.
Only its last line SIGNOFF PASS is signed off. Until the whole specification is built it ends
SIGNOFF OPEN: every row, cell and fault not met or not built yet is on `signoff/pending`, which
CI prints. While designing, one bench at one corner:
`signoff sim signoff/powlo.toml BENCH --corner tt`.

## Layout of the project

| folder | what it holds |
|---|---|
| `cells/` | one analog block a file, a hand-written SPICE subcircuit with the reason for each size |
| `top/` | the coil's pi model and the analog top level that joins the blocks |
| `rtl/` | `pll_ctrl.sv`, the control logic (synthesisable SystemVerilog for sky130_fd_sc_hd) |
| `model/` | the event-driven C++17 loop model, one header a block, around the Verilated logic |
| `behav/` | the behavioural loop and its stand-ins |
| `benches/` | the sign-off benches: `loop` and `model` (one script: loop.py with looptran.py, modelbench.py, fit.py, noise.py), `vco`, `chain`, `pfdcp`, and `logic/` (the logic's Verilator bench) |
| `signoff/` | the configuration, the locked limits, the pending list, and `faults/` (planted test bugs, as patches) |
| `docs/` | design notes, the design-review table, bench costs, the logic's document, plots |
| `tools/` | the plot generator |
