# Powlo

Powlo is a 4.8 GHz integer-N frequency synthesizer IP on SKY130 for the local oscillator of a
wireless transceiver: a fourth-order type-II charge-pump PLL that multiplies a 146.25 to
153.75 MHz reference by 32 (4.68 to 4.92 GHz). An LC oscillator with a 5-bit switched MIM bank
and split MOS varactors, tail-less CML and TSPC dividers, a TSPC phase-frequency detector, a
self-matching charge pump, a third-order passive filter, a beta-multiplier and bandgap bias, a window
comparator on the control voltage and a 50-Ohm output buffer, all hand-written SPICE on the kit's
devices. The band search, lock detection and registers (SystemVerilog) and the C++ loop model
fitted from ngspice come next.

Status: first milestone, the whole loop on transistors (schematic, estimated wire loads), judged
at the typical, slow and fast corners. Nothing is drawn yet.

## Block diagram

```
 ref 146.25-153.75 MHz (CMOS)
  |---------------------------> tspcdiv (ref/2) --> clk_logic 75 MHz --> pll_ctrl (logic, to come)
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

N = 32 = 2 (cmldiv_a) x 2 (cmldiv_b) x 8 (three TSPC stages). One 1.8 V supply.

## Results

Every figure below is from one whole `signoff run signoff/powlo.toml` (`make test`, through
`.ci/run`) on a clean clone of commit 25ebd37, 20 Dec 2026: schematic netlists with estimated
wire loads, at tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high R and C) and fast (ff, 1.89 V,
-40 C, low R and C). Its verdict was SIGNOFF OPEN: every row built so far is met, and what is not
built yet is on `signoff/pending`.

| row (bench) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| range_low, lowest frequency (vco) | <= 4.68 GHz | 4.369 | 4.156 | 4.582 | met |
| range_high, highest frequency (vco) | >= 4.92 GHz | 5.262 | 5.059 | 5.450 | met |
| band_overlap, worst adjacent pair (vco) | >= 25 % | 73.0 | 69.8 | 72.2 | met |
| divider_chain, miscounts (chain) | 0 | 0 | 0 | 0 | met |
| reference_spur (pfdcp) | <= -40 dBc | -64.3 | -63.4 | -65.7 | met |
| static_phase_error, 30 mismatch samples (pfdcp) | <= 50 ps | 31.7 | 36.6 | 29.7 | met |
| lock_typical and loop_locks (loop) | locked = 1 | 1 | 1 | 1 | met |
| power in lock, analog deck (loop) | <= 40 mW at tt | 26.9 | (24.6) | (30.7) | met; the logic's power is not in it yet |
| jitter, bandwidth, phase margin, lock and relock times | see the specification | | | | the model is not built yet: pending |
| model_agreement (loop) | <= 20 % | | | | the model is not built yet: pending |
| logic bench and flow rows | | | | | the logic is not written yet: pending |

More figures of the same run (extra lines the benches print):

| figure | tt | slow | fast |
|---|---|---|---|
| band chosen at vmid; its frequency (GHz) | 14; 4.804 | 7; 4.787 | 23; 4.795 |
| lock time after hold release, vtune within 2 mV (us) | 0.84 | 1.14 | 1.31 |
| locked: fb error (ppm); detector phase error, mean (ps) | 0.2; -10.1 | -5.7; -47.4 | -3.9; -5.5 |
| output sideband at +-150 MHz in lock (dBc) | -89.5 | -76.3 | -95.8 |
| Kvco over lock points (MHz/V) | 115 to 141 | 115 to 143 | 111 to 133 |
| smallest tank swing over all bands (mV, differential peak) | 848 | 709 | 1008 |
| Icp x R1 at -40 / 27 / 125 C (V) | 4.667 / 4.679 / 4.674 | 4.674 / 4.694 / 4.696 | 4.649 / 4.661 / 4.661 |
| divider sweep, ideal 200 mV sine (GHz, divides by 32) | 3.8 to 6.2 | 3.8 to 6.2 | 3.8 to 6.2 |
| vmid; vth_lo; vth_hi (V) | 0.901; 0.450; 1.351 | 0.898; 0.449; 1.346 | 0.897; 0.449; 1.347 |

![Tuning curves of the 32 bands at tt](docs/img/bands_tt.png)
![Lock transient on transistors at tt](docs/img/lock_tt.png)

Both plots are made by `tools/plots.py` from that run's bench output (`make plots` remakes them
from the latest `signoff sim` runs). The whole sign-off run took 72 min 48 s on eight cores,
over the 70-minute target (bench costs: `docs/cost.md`). Design notes, the review table and the
logic's plan: `docs/design-notes.md`, `docs/review.md`, `docs/logic.md`.

## Commands

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, the SKY130
kit under $PDK_ROOT, and `signoff` on the PATH; Python's NumPy and matplotlib are installed if
missing):

    make lock     # the main job: the typical whole-loop lock transient on transistors, and its plot
    make test     # the tests: the whole sign-off run, then the pending list (what CI runs)

`make behav` runs the behavioural loop (ideal detector and pump, phase-integrating oscillator,
ideal /32) that the transistor blocks were swapped into one at a time.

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
| `behav/` | the behavioural loop and its stand-ins |
| `benches/` | the sign-off benches (`vco`, `chain`, `pfdcp`, `loop`) and their plumbing |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | design notes, the design-review table, bench costs, the logic's plan, plots |
| `tools/` | the plot generator |
