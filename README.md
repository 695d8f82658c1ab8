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
extraction; the oscillator's rows hold over the whole operating range (five corners: the
specification's three and fast_hot, slow_cold), and the model's too but for the bandwidth at
fast_hot (1.99 MHz against 2); the phase check is a transistor cell beside the detector. The
logic's placed-and-routed flow, the datasheet and the planted faults come next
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

Figures from the CI run of commit 0f92676 (`.ci/run` on a clean clone with an empty HOME, 21 Dec
2026, started 23:01: the three drawn blocks' configurations, then one whole `signoff run
signoff/powlo.toml`), at tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high R and C), fast (ff,
1.89 V, -40 C, low R and C), fast_hot (ff, 1.89 V, 125 C, low R and C) and slow_cold (ss, 1.71 V,
-40 C, high R and C). The rows of the oscillator and the model hold at all five corners; the
others at the specification's three. **Extracted**: cmldiv_a, cmldiv_b and cml2cmos are their
Magic extractions (capacitance only) in every bench that holds them (loop, model, chain; the vco
bench's cmldiv_a load); every other block is its schematic. The pump runs at its design code 12
(650 uA, of which about 0.6 stays on the filter).

| row (bench; netlist) | limit | tt | slow | fast | fast_hot | slow_cold | status |
|---|---|---|---|---|---|---|---|
| lock_typical, loop_locks (loop; extracted dividers) | locked = 1 | 1 | 1 | 1 | | | met |
| model_agreement (loop; extracted dividers) | <= 20 % | 17.58 | 15.89 | 14.65 | | | met |
| locked_phase_error (loop; extracted dividers) | <= 50 ps | 18.58 | 38.33 | 1.54 | | | met |
| power, analog deck (loop; extracted dividers) | <= 40 mW at tt | 25.80 | (20.89) | (31.88) | | | met at tt; the logic's power not in it yet (pending) |
| jitter, 10 kHz to 75 MHz (model; extracted dividers) | <= 1.5 ps | 0.717 | 0.768 | 0.784 | 0.734 | 0.664 | met |
| bandwidth, every lock point (model) | 2 to 4 MHz | 2.11 to 2.91 | 2.13 to 3.01 | 2.02 to 2.71 | **1.99** to 2.65 | 2.43 to 3.61 | **unmet at fast_hot** (pending) |
| phase_margin, every lock point (model) | >= 50 deg | 56.42 | 53.76 | 55.79 | 55.90 | 52.84 | met |
| lock_time, worst of 146.25 / 150 / 153.75 MHz (model) | <= 25 us | 20.88 | 20.88 | 19.86 | 20.36 | 19.02 | met |
| relock_time, +-0.5 % (model) | <= 2.5 us | 1.205 | 1.556 | 0.843 | 0.930 | 1.427 | met |
| relock_keeps_band (model) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| range_low (vco; extracted cmldiv_a) | <= 4.68 GHz | 4.386 | 4.170 | 4.597 | 4.562 | 4.193 | met |
| range_high (vco) | >= 4.92 GHz | 5.287 | 5.092 | 5.459 | 5.392 | 5.153 | met |
| band_overlap, worst pair (vco) | >= 25 % | 69.5 | 67.0 | 70.6 | 67.4 | 67.1 | met |
| device_voltage, vtune 0 to vdd (vco) | <= 1.95 V | 1.851 | 1.755 | 1.931 | 1.924 | 1.771 | met |
| tank_swing (vco) | >= 400 mV | 746 | 532 | 979 | 915 | 593 | met |
| supply_pushing, 20 MHz (vco) | <= 40 MHz/V | 15.7 | 25.1 | 8.7 | 7.2 | 32.8 | met |
| divider_chain, miscounts (chain; extracted dividers) | 0 | 0 | 0 | 0 | | | met |
| reference_spur (pfdcp; schematic) | <= -40 dBc | -67.11 | -66.65 | -67.71 | | | met |
| static_phase_error, worst of 30 samples (pfdcp; schematic) | <= 50 ps | 20.3 | 28.3 | 18.9 | | | met |
| phase_check_width (pcheck; schematic) | 0.8 to 1.25 ns | 1.015 | 1.181 | 0.855 | 0.859 | 1.130 | met |
| jitter_stretch (model, stretch) | <= 1.0 ps at tt | 0.717 | | | | | met |
| phase_noise_1mhz (model, stretch) | <= -100 dBc/Hz at tt | -104.93 | (-105.95) | (-101.06) | (-102.45) | (-105.01) | met |
| area (model bench, reported) | | 0.217 mm2 | | | | | the three drawn blocks' layouts (0.0032 mm2) plus an estimate of the rest (device areas x 3 and a 0.09 mm2 coil); no logic |
| logic_bench (logic) | 0 failures | 0 of 15 cases | | | | | met |
| sensitivity of each drawn block (its own configuration; extracted) | cmldiv_a <= 200, the others <= 300 mV | see "Drawn blocks" | | | | | met |
| logic_setup_slack, logic_hold_slack, logic_drc (flow) | | | | | | | the flow is not built yet: pending |

Figures in brackets are printed at a corner the row does not judge.

More figures of the same run:

| figure | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|
| band picked by the model's search at 150 MHz (loop); by a direct oscillator search | 15; 15 | 8; 7 | 23; 23 | | |
| transistor loop: lock time after hold release (us) | 0.895 | vtune not settled within 2 mV before the last window | 0.735 | | |
| transistor loop: locked detector phase error, two successive windows (ps) | -18.95 / -18.72 | -33.32 / -38.30 | +1.58 / +1.41 | | |
| transistor loop: step from its lock point, peak vtune deviation (mV); phase error before / 1.1 us after (ps) | 49.96; -20.4 / -16.9 | 50.30; -42.2 / -26.8 | 49.26; -5.4 / -2.2 | | |
| transistor loop: output sideband at fref / fref/2 (dBc) | -83.7 / -70.1 | -70.3 / -65.9 | -97.8 / -70.1 | | |
| pump: share of the charge left on the filter; its zero-charge offset on the filter (ps) | 0.613; -10.1 | 0.636; -24.8 | 0.572; +2.4 | | |
| oscillator's bias current ib_vco (uA; now from the bandgap core) | 88.6 | 76.4 | 103.8 | 103.0 (scratch op, 20:41) | 76.5 (scratch op, 20:41) |
| model: jitter by source, oscillator / pump / resistors / dividers (ps) | 0.269 / 0.648 / 0.070 / 0.128 | 0.114 / 0.734 / 0.085 / 0.174 | 0.494 / 0.591 / 0.057 / 0.137 | 0.414 / 0.576 / 0.076 / 0.172 | 0.082 / 0.638 / 0.063 / 0.151 |
| model: the stated reference profile's jitter, shown apart (ps) | 3.61 | 3.58 | 3.55 | 3.65 | 3.89 |
| oscillator alone, L(1 MHz) (dBc/Hz) | -100.0 | -111.0 | -94.6 | -95.9 | -113.4 |
| bias_ready_ns, slowest of 10 ns ramp, 10 us ramp, pd release (ns) | 1993 | 2500 | 1570 | 1383 | 2968 |
| model: locked vtune at 146.25 / 153.75 MHz (V), comparator in range | 0.954 / 0.784 | 0.991 / 0.977 | 0.909 / 0.907 | 0.902 / 0.920 | 0.918 / 0.857 |
| model: R6, 64 release phases a side: band changes, slowest relock (us) | 1, 8.21 | 1, 8.04 | 1, 8.19 | 1, 8.20 | 1, 8.01 |
| phase check width, the model's and the logic's (ns) | 1.015 | 1.181 | 0.855 | 0.859 | 1.130 |

The reference's own noise is not counted in the jitter row (the architecture, Loop); with the
stated profile (-120 dBc/Hz at 150 MHz out to 10 MHz) it alone would give about 3.8 ps, so an
integrator's reference must be some 10 dB quieter than that profile for the total to stay near
the synthesizer's own.

![Tuning curves of the 32 bands at tt](docs/img/bands_tt.png)
![Lock transient on transistors at tt](docs/img/lock_tt.png)
![The model's cold lock beside the transistors' at tt](docs/img/model_lock_tt.png)
![Phase noise by source, model, tt](docs/img/pn_tt.png)

The plots are made by `tools/plots.py` (`make plots RUN=build/signoff/powlo`) from the CI run of
commit 0f92676 at tt: the tuning curves from its vco bench (vtune 0.9 V is run only in the bands
that hold a lock point), the transistor lock and the 100 ps step from its loop bench (the model's
step beside it, as the loop bench compares them: 17.6 %), and the model's plots from its model
bench's fitted parameters. Design notes, the review table, the logic's document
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
