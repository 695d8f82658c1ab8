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

Status: third milestone: the two CML dividers and the CML-to-CMOS converter are drawn (Magic Tcl
scripts on the kit's device generators) and every bench of the synthesizer simulates their
extraction; the oscillator holds its rows over the whole operating range (five corners: the
specification's three and fast_hot, slow_cold); the phase check is a transistor cell beside the
detector. The logic's placed-and-routed flow, the datasheet and the planted faults come next
(`signoff/pending`).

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

N = 32 = 2 (cmldiv_a) x 2 (cmldiv_b) x 8 (three TSPC stages). One 1.8 V supply. Beside the
detector, the phase check (`phase_check`) sets the logic's pe_wide when an up or dn pulse stays
high longer than its width (0.8 to 1.25 ns at every corner), and the logic clears it with pe_clr
(review L7): lock needs the phase as well as the count.

## Results

Figures from the CI run of commit 9ad258b (one whole `signoff run signoff/powlo.toml` through
`.ci/run`, clean clone, empty HOME, 21 Dec 2026, started 12:04, 69 min 41 s, SIGNOFF OPEN: only
rows on `signoff/pending` unmet), on
schematic netlists with estimated wire loads, at tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high
R and C) and fast (ff, 1.89 V, -40 C, low R and C). The pump runs at its design code 12 (650 uA,
of which about 0.6 stays on the filter: docs/design-notes.md, "The pump on its filter").

| row (bench) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| lock_typical, loop_locks (loop) | locked = 1 | 1 | 1 | 1 | met |
| model_agreement (loop) | <= 20 % | 11.0 | 8.4 | 11.4 | met (the runs of e14686d and 3a2f282 each lost one corner to a time-step stop, a reference corner met by the 4 ps step grid to within rounding; fixed in 9ad258b, design notes) |
| power, analog deck (loop) | <= 40 mW at tt | 27.41 | (24.98) | (31.26) | met at tt; the logic's power not in it yet (pending) |
| jitter, 10 kHz to 75 MHz (model) | <= 1.5 ps | 0.773 | 0.854 | 0.787 | met |
| bandwidth, every lock point (model) | 2 to 4 MHz | 2.28 to 3.02 | 2.25 to 3.16 | 2.15 to 2.75 | met |
| phase_margin, every lock point (model) | >= 50 deg | 56.54 | 53.67 | 56.37 | met |
| lock_time, worst of 146.25 / 150 / 153.75 MHz (model) | <= 25 us | 19.72 | 21.53 | 21.53 | met |
| relock_time, +-0.5 % (model) | <= 2.5 us | 1.194 | 1.525 | 0.857 | met |
| relock_keeps_band (model) | 0 | 0 | 0 | 0 | met |
| range_low (vco) | <= 4.68 GHz | 4.370 | 4.156 | 4.583 | met |
| range_high (vco) | >= 4.92 GHz | 5.252 | 5.048 | 5.440 | met |
| band_overlap, worst pair (vco) | >= 25 % | 73.3 | 70.0 | 72.6 | met |
| device_voltage (vco) | <= 1.95 V | 1.869 | 1.791 | 1.938 | met |
| divider_chain, miscounts (chain) | 0 | 0 | 0 | 0 | met |
| reference_spur (pfdcp) | <= -40 dBc | -62.32 | -61.91 | -69.07 | met |
| static_phase_error, worst of 30 samples (pfdcp) | <= 50 ps | 21.7 | 32.6 | 18.6 | met |
| jitter_stretch (model, stretch) | <= 1.0 ps at tt | 0.773 | | | met |
| phase_noise_1mhz (model, stretch) | <= -100 dBc/Hz at tt | -103.89 | (-104.36) | (-101.26) | met |
| area (model bench, reported) | | 0.197 mm2 | | | an estimate: device areas x 3 plus a 0.09 mm2 coil, no logic |
| logic_bench (logic) | 0 failures | 0 of 15 cases | | | met |
| logic_setup_slack, logic_hold_slack, logic_drc (flow) | | | | | the flow is not built yet: pending |

Figures in brackets are printed at a corner the row does not judge.

More figures of the same run:

| figure | tt | slow | fast |
|---|---|---|---|
| band picked by the model's search at 150 MHz (loop); by a direct oscillator search | 14; 14 | 7; 6 | 23; 23 |
| transistor loop: lock time after hold release (us; vtune read as its mean over five tank periods) | 0.71 | 1.28 | 0.74 |
| transistor loop: locked detector phase error, two successive windows (ps) | -16.93 / -16.69 | -44.46 / -42.81 | -6.31 / -6.40 |
| transistor loop: step from its lock point, peak vtune deviation (mV) and phase error before / 1.1 us after (ps) | -48.9; -19.4 / -16.7 | -49.4; -39.5 / -27.0 | -48.0; -4.9 / -2.1 |
| the idle pump's and hold switch's capacitance on vctrl, in the model's C2 (fF) | 251 | 249 | 258 |
| transistor loop: output sideband at fref / fref/2 (dBc) | -83.3 / -68.2 | -75.4 / -72.6 | -85.5 / -67.3 |
| pump: share of the charge left on the filter; its zero-charge offset on the filter (ps) | 0.607; -10.1 | 0.630; -25.2 | 0.551; +15.7 |
| pfdcp: offset 0.5 / 1 / 2 us after a 1 us one-sided stretch, against the undisturbed zero (ps) | -19.9 / -21.6 / -25.3 against -10.8 | -9.3 / -7.4 / -5.9 against -25.3 | -21.8 / -31.4 / -31.3 against 12.6 |
| model: jitter by source, oscillator / pump / resistors / dividers (ps) | 0.371 / 0.662 / 0.075 / 0.131 | 0.295 / 0.772 / 0.097 / 0.192 | 0.514 / 0.576 / 0.059 / 0.138 |
| model: the stated reference profile's jitter, shown apart (ps) | 3.80 | 3.93 | 3.67 |
| oscillator alone, L(1 MHz) (dBc/Hz) | -97.0 | -99.6 | -93.9 |
| bias_ready_ns, slowest of 10 ns ramp, 10 us ramp, pd release (ns) | 2007 | 2521 | 1578 |
| model: locked vtune at 146.25 / 153.75 MHz (V), comparator in range | 0.927 / 1.013 | 0.763 / 0.843 | 0.856 / 1.032 |
| model: R6, 64 release phases a side: band changes, slowest relock (us) | 1, 7.99 | 1, 8.20 | 1, 8.21 |
| divider sweep, ideal 200 mV sine (GHz, divides by 32) | 3.8 to 6.2 | 3.8 to 6.2 | 3.8 to 6.2 |

The reference's own noise is not counted in the jitter row (the architecture, Loop); with the
stated profile (-120 dBc/Hz at 150 MHz out to 10 MHz) it alone would give about 3.8 ps, so an
integrator's reference must be some 10 dB quieter than that profile for the total to stay near
the synthesizer's own.

![Tuning curves of the 32 bands at tt](docs/img/bands_tt.png)
![Lock transient on transistors at tt](docs/img/lock_tt.png)
![The model's cold lock beside the transistors' at tt](docs/img/model_lock_tt.png)
![Phase noise by source, model, tt](docs/img/pn_tt.png)

The plots are made by `tools/plots.py` (`make plots RUN=build/signoff/powlo`) from the CI run of
commit e14686d at tt: the tuning curves from its vco bench, the transistor lock and the 100 ps step
from its loop bench (the model's step beside it, as the loop bench compares them: 11.0 %), and
the model's plots from its model bench's fitted parameters. Design notes, the review table, the logic's document
and the costs: `docs/design-notes.md`, `docs/review.md`, `docs/logic.md`, `docs/cost.md`.

### Drawn blocks

`make layout` builds the three drawn blocks (Magic Tcl scripts in layout/, the kit's device
generators, wired by explicit paths and vias) into build/layout and draws their plots; `make gds`
builds the GDS alone, which `make test` and `make lock` do first. Each block has its own
configuration, `signoff/CELL.toml` (drc, lvs, pex and its locked row `sensitivity` on its
extraction, with its neighbour's input as a fixture), and the synthesizer's configuration gives
each its `layout` key, so every bench simulates the extraction. Redrawn after the third review
(T6, T7): via columns under metal2 straps on every current-carrying terminal, rails sized for the
current at 125 C (each terminal's current against its rating: docs/design-notes.md), cmldiv_b's
switch sources on a metal2 vss track, cml2cmos with a dummy buffer and doubled first inverters.

| block (configuration) | drc | lvs | area | wiring (pex) | sensitivity tt / slow / fast | row | verdict |
|---|---|---|---|---|---|---|---|
| cmldiv_a (signoff/cmldiv_a.toml) | 0 | match | 1697.1 um2 | 142.1 fF | 57.5 / 132.5 / 35 mV | <= 200 mV | SIGNOFF PASS |
| cmldiv_b (signoff/cmldiv_b.toml) | 0 | match | 1007.8 um2 | 108.5 fF | 50 / 65 / 57.5 mV | <= 300 mV | SIGNOFF PASS |
| cml2cmos (signoff/cml2cmos.toml) | 0 | match | 501.6 um2 | 31.3 fF | 110 / 140 / 72.5 mV | <= 300 mV | SIGNOFF PASS |

From the CI run of 29d1a66 (below). Schematic against extracted for each block and for the loop:
docs/design-notes.md, "Schematic against extracted, side by side".

![cmldiv_a](docs/img/layout_cmldiv_a.png)
![cmldiv_b](docs/img/layout_cmldiv_b.png)
![cml2cmos](docs/img/layout_cml2cmos.png)

## Commands

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator,
g++, Magic, netgen and KLayout, the SKY130 kit under $PDK_ROOT, and `signoff` on the PATH;
Python's NumPy and matplotlib are installed if missing):

    make lock     # the main job: the typical whole-loop lock on transistors (cold lock and the
                  # 100 ps step, against the model), its plot, its figures and its unmet rows
    make test     # the tests: the drawn blocks' GDS, their three configurations and the
                  # synthesizer's whole sign-off run, then the pending list (what CI runs)

`make lock` makes its plot and prints its figures from whatever ran, then names the rows it left
unmet; its exit status is the simulation's. Other targets: `make logic-bench` (the logic's bench,
about 30 s), `make model` (build/model/powlo_model), `make plots RUN=build/signoff/powlo` (the
plots of docs/img from a whole run), `make behav` (the behavioural loop that the transistor
blocks were swapped into one at a time).

The project needs `signoff`, its sign-off tool (`signoff help`): `make test` runs
`signoff run signoff/CELL.toml` for the three drawn blocks and `signoff run signoff/powlo.toml`,
which judges every row of the specification at every corner.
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
| `benches/` | the sign-off benches: `loop` and `model` (one script: loop.py with looptran.py, modelbench.py, fit.py, noise.py), `vco`, `pfdcp` (scripts that write their decks), the plain decks `chain.sp`, `chain_sine.sp` (with chain_count.py), `pcheck.sp` and the drawn blocks' `sens_CELL.sp`, `fixtures/` (the oscillator, the divider chain and the neighbours' input networks, for the plain decks and the bias-start fits; the vco and model scripts still write the oscillator themselves), and `logic/` (the logic's Verilator bench) |
| `layout/` | one Magic Tcl script a drawn block (cmldiv_a, cmldiv_b, cml2cmos), placing the kit's device generators |
| `signoff/` | the configurations (the synthesizer's and each drawn block's), the locked limits, the pending list, and `faults/` (planted test bugs, as patches) |
| `docs/` | design notes, the design-review table, bench costs, the logic's document, plots |
| `tools/` | the plot generators (loop plots; layout plots with KLayout) |
