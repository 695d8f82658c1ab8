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

Status: the whole specification is built. In the CI run of commit f058993 (`.ci/run` on a clean
clone with an empty HOME, 24 Dec 2026, 69 min 35 s) the four drawn blocks' configurations ended
SIGNOFF PASS each and the synthesizer's `signoff run signoff/powlo.toml` SIGNOFF OPEN: every row met
but temperature_drift (on `signoff/pending`: the kept oscillator drifts 0.53 to 0.57 V of vtune over
-40 to 125 C against 0.25 V; four attempts in the design notes), five planted faults caught, and the
project's own check spe-corners met. Only a last line SIGNOFF PASS is signed off; this run's is
SIGNOFF OPEN. Since that run, the CI of the submission b00fc6a failed (exit 2 after 83.9 minutes;
the part of its output on record does not say on what), and the CI run here of 3131edd (the
oscillator's extraction now one netlist text a drawing) failed on the loop at fast, whose step case
stopped on "timestep too small" under KLU. Such a deck now runs once more with the default sparse
solver (design notes, "One netlist text per drawing; KLU's stop in the step case at fast"):
in the CI run of a6fd5c7 (15:25) the step case at fast stopped at the
same point under KLU and went on with the sparse solver; that run had not ended when these lines
were written, and no whole CI run of this code has ended here.

This landing (the static phase error in lock): the row static_phase_error is measured with the pump
driving its real filter, vctrl free, at vctrl 0.5, 0.9 and 1.3 V. There the switches' channel charge
no longer cancels as vctrl moves during a pulse, and the nominal part read -75.3 ps at slow before
the mend: half-size dummy switches on vctrl and on the dump, the matching loop's trim tail doubled
and its integrator 3.9 pF. Worst of 30 mismatch samples now 30.38 / 40.18 / 24.36 / 26.12 / 41.15 ps
(tt / slow / fast / fast_hot / slow_cold; limit 50). signoff draws the row's samples at tt only (the
row names no corners), so `make test` runs the other four corners' samples itself (`make
spe-corners`; pending row tool-static-phase-error-corners). To fit CI's time the oscillator is now
simulated from the project's own extraction with identical parallel devices joined (the same
figures, its decks about twice as fast), and the pump's share on the filter is taken from two 40 ps
lines (the held search's few-ps secant moved 2 % between equivalent netlists, which had put the
bandwidth at fast_hot at 1.9993 MHz). Still open on `signoff/pending`: temperature_drift, review L1
(the locked loop's phase error at slow sits 11.2 ps from the bench's zero in lock, 10 asked) and the
fourth review's fixture loads. The integrator's datasheet: `docs/datasheet.md`.

## Block diagram

```
 ref 146.25-153.75 MHz (CMOS)
  |-------------------> tspcdiv (ref/2) -> clkbuf --> clk_logic 75 MHz --> pll_ctrl (logic)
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
  +--> tspcdiv (fb/2) -> clkbuf --> fb_half 75 MHz --------------------------+
```

N = 32 = 2 (cmldiv_a) x 2 (cmldiv_b) x 8 (three TSPC stages). One 1.8 V supply. Beside the
detector, the phase check (`phase_check`) sets the logic's pe_wide when an up or dn pulse stays
high longer than its width (0.8 to 1.25 ns at every corner), and the logic clears it with pe_clr
(review L7): lock needs the phase as well as the count.

## Results

Figures from the CI run of commit f058993 (`.ci/run` on a clean clone with an empty HOME, 24 Dec
2026, started 07:53, 69 min 35 s: the four drawn blocks' configurations, then one whole `signoff
run -j 25 signoff/powlo.toml` with the own check spe-corners beside it; SIGNOFF OPEN), at tt (1.8 V,
27 C), slow (ss, 1.71 V, 125 C, high R and C), fast (ff, 1.89 V, -40 C, low R and C), fast_hot (ff,
1.89 V, 125 C, low R and C) and slow_cold (ss, 1.71 V, -40 C, high R and C). The rows of the
oscillator and the model hold at all five corners; the others at the specification's three.
**Extracted**: vco, cmldiv_a, cmldiv_b and cml2cmos are their Magic extractions (capacitance only)
in every bench that holds them (the oscillator's is the project's own: `make gds` extracts it as the
sign-off does and joins identical parallel devices with m, and signoff matches it against the
schematic); every other block is its schematic. The pump runs at its design code 12 (650 uA, of
which about 0.58 stays on the filter).

| row (bench; netlist) | limit | tt | slow | fast | fast_hot | slow_cold | status |
|---|---|---|---|---|---|---|---|
| lock_typical, loop_locks (loop; extracted vco and dividers) | locked = 1 | 1 | 1 | 1 | | | met |
| model_agreement (loop; extracted vco and dividers) | <= 20 % | 12.77 | 6.60 | 16.46 | | | met (goal 10 % missed at tt and fast) |
| locked_phase_error (loop; extracted vco and dividers) | <= 50 ps | 8.71 | 27.14 | 13.90 | | | met |
| power, transistors plus the logic's estimate (loop; extracted vco and dividers) | <= 40 mW at tt | 28.18 | | | | | met |
| jitter, 10 kHz to 75 MHz (model; extracted vco and dividers) | <= 1.5 ps | 0.701 | 0.778 | 0.767 | 0.687 | 0.734 | met |
| bandwidth, every lock point (model) | 2 to 4 MHz | 2.36 to 2.93 | 2.35 to 2.96 | 2.15 to 2.69 | 2.06 to 2.66 | 2.22 to 3.25 | met (fast_hot 3 % above the limit) |
| phase_margin, every lock point (model) | >= 50 deg | 55.65 | 52.71 | 57.16 | 56.35 | 53.24 | met |
| lock_time, worst of 146.25 / 150 / 153.75 MHz (model) | <= 25 us | 20.90 | 20.37 | 20.90 | 20.90 | 22.76 | met |
| relock_time, +-0.5 % (model) | <= 2.5 us | 1.424 | 1.812 | 1.081 | 1.163 | 1.531 | met |
| relock_keeps_band (model) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| ref_loss_detect (model) | <= 1 us | 0.245 | 0.244 | 0.245 | 0.238 | 0.245 | met |
| range_low (vco; extracted vco and cmldiv_a) | <= 4.68 GHz | 4.282 | 4.084 | 4.466 | 4.428 | 4.116 | met |
| range_high (vco) | >= 4.92 GHz | 5.236 | 5.105 | 5.338 | 5.279 | 5.174 | met |
| band_overlap, worst pair (vco) | >= 25 % | 42.0 | 41.4 | 43.8 | 38.4 | 44.2 | met |
| device_voltage, vtune 0 to vdd (vco) | <= 1.95 V | 1.826 | 1.743 | 1.914 | 1.919 | 1.741 | met |
| tank_swing (vco) | >= 400 mV | 716 | 491 | 944 | 847 | 583 | met |
| supply_pushing, 20 MHz (vco) | <= 40 MHz/V | 20.8 | 33.4 | 7.8 | 8.7 | 38.9 | met |
| temperature_drift (vco) | <= 250 mV | 530.8 | 571.2 | 531.2 | | | **unmet** (pending) |
| divider_chain, miscounts (chain; extracted vco and dividers) | 0 | 0 | 0 | 0 | | | met |
| reference_spur (pfdcp; extracted vco) | <= -40 dBc | -83.55 | -88.89 | -79.51 | | | met |
| static_phase_error in lock, worst of 30 samples (pfdcp; extracted vco) | <= 50 ps | 30.38 | 40.18 | 24.36 | 26.12 | 41.15 | met (tt judged by signoff; the other four by the own check spe-corners) |
| phase_check_width (pcheck; schematic) | 0.8 to 1.25 ns | 1.016 | 1.182 | 0.856 | 0.858 | 1.131 | met |
| jitter_stretch (model, stretch) | <= 1.0 ps at tt | 0.701 | | | | | met |
| phase_noise_1mhz (model, stretch) | <= -100 dBc/Hz at tt | -105.24 | | | | | met |
| area (model bench, reported) | | 0.232 mm2 | | | | | the drawn blocks' layouts plus an estimate of the rest; the routed logic's core is not in it |
| logic_bench (logic) | 0 failures | 0 | | | | | met |
| sensitivity of each drawn block (its own configuration; extracted) | cmldiv_a <= 200, the others <= 300 mV | see "Drawn blocks" | | | | | met |
| range_margin (vco's own configuration; extracted) | >= 3 % | 6.93 | 4.27 | 4.25 | 5.06 | 5.69 | met |
| logic_setup_slack, slow Liberty (flow; routed) | >= 0 ns | 0.7773 | | | | | met |
| logic_hold_slack, fast Liberty (flow; routed) | >= 0 ns | 0.1397 | | | | | met |
| logic_drc (flow; routed) | 0 | 0 | | | | | met (the flow's KLayout deck and antennas 0 too) |

More figures of the same run (the pump's share, the oscillator's bias, the model's jitter by
source, locked vtune at the range's ends and more) are in the datasheet's generated tables,
`docs/datasheet.md`, "Electrical characteristics" (`make datasheet`, tools/datasheet.py).

The reference's own noise is not counted in the jitter row (the architecture, Loop); with the
stated profile (-120 dBc/Hz at 150 MHz out to 10 MHz) it alone would give 3.5 to 3.9 ps, so an
integrator's reference must be some 10 dB quieter than that profile for the total to stay near
the synthesizer's own.

![Tuning curves of the 32 bands at tt](docs/img/bands_tt.png)
![Lock transient on transistors at tt](docs/img/lock_tt.png)
![The model's cold lock beside the transistors' at tt](docs/img/model_lock_tt.png)
![Phase noise by source, model, tt](docs/img/pn_tt.png)

The plots are made by `tools/plots.py` (`make plots RUN=build/signoff/powlo`) from the CI run of
commit f058993 at tt: the tuning curves from its vco bench, the transistor lock and the 100 ps step from its loop bench (the model's step
beside it, as the loop bench compares them: 12.8 %), and the model's plots from its model bench's
fitted parameters. Design notes, the review table, the logic's document
and the costs: `docs/design-notes.md`, `docs/review.md`, `docs/logic.md`, `docs/cost.md`.

### The fourth review (V1, V2 and its lesser points)

Figures from the runs named in each line (22 Dec 2026); the CI run of this landing's commit judges
every row again (its figures go into the table above once read).

| item | test | figure | run |
|---|---|---|---|
| ref_loss_detect, <= 1 us (V1) | the model (Verilated logic) stops the reference low and high from lock at 150 MHz, each with clk left low and high | 0.2379 / 0.2385 / 0.2375 / 0.2438 / 0.2453 us (tt / slow / fast / fast_hot / slow_cold); lock back 6.61 to 6.62 us after the return, same band | model bench at each corner, 19:47 to 20:08 |
| the logic's reference stops | logic bench case ref_loss: lock and hold read at every edge of the stop; stops of 40, 128, 255, 256, 257 fb_half cycles and 50 us, 72 runs | lock low at most 0.253 us after the last edge; back at most 7.23 us after the return; no false trip (watchdog count at most 6 of 16) | make logic-bench, 20:25 |
| temperature_drift, <= 250 mV (V2) | the oscillator bench at -40 and 125 C at its corner's process and supply | **unmet**: 445.9 mV at slow, 420.6 mV at fast on the kept oscillator, not measured at tt (its drift runs at -40 C need the transient operating point, which the bench does not trust); the attempt that met it (198.3 / 201.0 / 172.5 mV) took the bandwidth at fast_hot to 1.90 MHz and was not kept | vco bench, 21:28 to 21:40 |
| hold engaging moves the oscillator's current, < 2 % | the loop bench's hold deck from vctrl at 0 V and at vdd | largest move of ib_vco / ib_buf 0.28 % (fast), under 0.01 % 1 us later (was +17 %) | the bench's deck functions at five corners, 20:05 to 20:15 |
| the logic's power from the routed design | OpenROAD flow, OpenSTA on the routed netlist and its extraction, the locked Verilator activity at 153.75 MHz | 2.451 mW at tt (was 1.12 mW before place and route at 76.9 MHz) | make logic-power, 20:51 |
| Kvco at 1.71 V at fast_hot | the oscillator bench, band nearest 4.8 GHz | 95.8 to 115.8 MHz/V at 1.71 V; least 98.3 at 1.89 V | vco bench at fast_hot of a CI start of commit e78d7ec (21:41), stopped at 22:28 after that bench had ended |

### The oscillator drawn (23 Dec)

Figures from the CI start of commit b41eb41 (`.ci/run` on a clean clone with an empty HOME, 23 Dec
2026 from 04:02), read from its run folder while it ran; the rows of the table above are still
those of the CI run of 9d8f4d9. That run had not ended when this was written: its model benches and
faults check were still running after 75 minutes, so this landing's whole run is over the 70-minute
target (docs/cost.md); the drawn oscillator's extraction in every oscillator deck is the cost, and
a bench's work is to be cut next.

| item | test | figure | run |
|---|---|---|---|
| range_margin, >= 3 % (the oscillator's own configuration) | `signoff run signoff/vco.toml` on the extraction: drc, lvs, pex, every band at vtune 0.5 and 1.3 V | 6.92 / 4.26 / 4.26 / 5.08 / 5.67 % (tt / slow / fast / fast_hot / slow_cold); drc 0, lvs match; SIGNOFF PASS | that CI start, and alone at 03:14 |
| the oscillator's rows on the extraction (vco bench) | range, overlap, device voltage, swing, pushing, drift | fmin 4.281 / 4.083 / 4.465 / 4.426 / 4.114 GHz, fmax 5.236 / 5.104 / 5.337 / 5.278 / 5.173 GHz, overlap 42.9 % at least, device voltage 1.919 V at most (fast_hot), swing 490.7 mV at least (slow), pushing 38.6 MHz/V at most (slow_cold): met; drift 535.3 / 565.4 / 540.9 mV (tt / slow / fast): **unmet** (250) | that CI start |

### Drawn blocks

`make layout` builds the four drawn blocks (Magic Tcl scripts in layout/, the kit's device
generators, wired by explicit paths and vias) into build/layout and draws their plots; `make gds`
builds the GDS alone, which `make test` and `make lock` do first. Each block has its own
configuration, `signoff/CELL.toml` (drc, lvs, pex and its locked row `sensitivity` on its
extraction, with its neighbour's input as a fixture), and the synthesizer's configuration gives
each its `layout` key, so every bench simulates the extraction; the oscillator also its
`extracted` key, the project's own extraction (layout/pex.tcl, then tools/pex_merge.py joins
identical parallel devices with m: 146 MOSFETs become 39, the same figures, decks about twice as
fast; the design notes, "The oscillator's own extraction"). Redrawn after the third review
(T6, T7): via columns under metal2 straps on every current-carrying terminal, rails sized for the
current at 125 C (each terminal's current against its rating: the design notes, "Drawn blocks: layout practice"), cmldiv_b's
switch sources on a metal2 vss track (two contact columns each, 16 Ohm to vss), cml2cmos with a dummy buffer and doubled first inverters.

| block (configuration) | drc | lvs | area | wiring (pex) | sensitivity tt / slow / fast | row | verdict |
|---|---|---|---|---|---|---|---|
| cmldiv_a (signoff/cmldiv_a.toml) | 0 | match | 1697.1 um2 | 142.1 fF | 57.5 / 132.5 / 35 mV | <= 200 mV | SIGNOFF PASS |
| cmldiv_b (signoff/cmldiv_b.toml) | 0 | match | 1007.8 um2 | 107.4 fF | 50 / 65 / 57.5 mV | <= 300 mV | SIGNOFF PASS |
| cml2cmos (signoff/cml2cmos.toml) | 0 | match | 501.6 um2 | 31.3 fF | 110 / 140 / 72.5 mV | <= 300 mV | SIGNOFF PASS |
| vco (signoff/vco.toml) | 0 | match | 38 252 um2 | about 200 fF a side on the tank | range_margin 6.92 / 4.26 / 4.26 / 5.08 / 5.67 % (tt / slow / fast / fast_hot / slow_cold) | >= 3 % | spec met (`signoff run signoff/vco.toml`, 23 Dec 03:14 to 03:23) |

The dividers' lines from the CI run of 9d8f4d9 (above). The oscillator (drawn for this landing): its
tank buses, bank, varactors, pair, tail and bias block, the currents of each terminal against its
rating at 125 C and the tank wiring's resistance (0.13 Ohm a side against the coil's 4.5 Ohm, about 5 %
of the swing) are in the design notes, "The oscillator drawn". Schematic against extracted for each block and for the loop:
docs/design-notes.md, "Schematic against extracted, side by side".

![cmldiv_a](docs/img/layout_cmldiv_a.png)
![cmldiv_b](docs/img/layout_cmldiv_b.png)
![cml2cmos](docs/img/layout_cml2cmos.png)
![vco](docs/img/layout_vco.png)

### Logic, power and planted faults

- **Flow** (bench `flow`, `make flow-bench`): pll_ctrl through the OpenROAD flow on sky130hd
  (`flow/pll_ctrl/`: clk 13.0 ns, fb_half 11.0 ns, the analog neighbours' delays in the SDC;
  corners slow = ss_100C_1v60, fast = ff_n40C_1v95), then OpenSTA on the routed design one
  corner at a time: setup 1.2155 ns at slow, hold 0.1337 ns at fast, 0 DRC violations; 2310 cells
  (461 tap), 35 569 um2 of core at 50.9 %; setup +0.30 ns at ss_n40C_1v60 (slow_cold has no kit
  library). The flow's `make lvs` fails as installed, so the logic has no LVS; no row asks for one.
- **Power** (loop bench): 26.91 mW at tt = 25.79 mW of transistors (by block: buf50 11.55, vco
  6.43, cmldiv_a 2.93, cp 1.69, cmldiv_b 1.33, bias 1.20, pfd and phase checks 0.38, cml2cmos 0.16,
  tspcdiv 0.08, window_comp 0.05) + 1.12 mW of logic, an estimate (in that run: Yosys to
  sky130_fd_sc_hd tt, 4096 locked cycles of Verilator activity, OpenSTA report_power at 76.9 MHz;
  the loop bench now takes it at tt from the routed logic and its wires at 153.75 MHz).
- **Planted faults** (`signoff/faults/`, each a patch signoff applies to a copy; all five caught in
  that run): the TSPC divider's feedback cut (divider_chain: 3 miscounts), bank bit 3 left open
  (band_overlap: -196.5 %), the pump's matching loop inverted (static_phase_error: 88.5 to 249.8
  ps over its 90 samples), the lock detector's running sum never cleared (logic_bench: 2
  failures), up and dn swapped at the pump (the own test `make sign-bench`: "the loop sign is
  reversed").

## Commands

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator,
g++, Magic, netgen and KLayout, the SKY130 kit under $PDK_ROOT, and `signoff` on the PATH;
Python's NumPy and matplotlib are installed if missing):

    make lock     # the main job: the typical whole-loop lock on transistors (cold lock and the
                  # 100 ps step, against the model), its plot, its figures and its unmet rows
    make test     # the tests: the four drawn blocks' GDS, their own configurations (the
                  # dividers', the converter's and the oscillator's) and the synthesizer's whole
                  # sign-off run, then the pending list (what CI runs)

`make lock` makes its plot and prints its figures from whatever ran, then names the rows it left
unmet; its exit status is the simulation's. Other targets: `make logic-bench` (the logic's bench,
about 30 s), `make model` (build/model/powlo_model), `make plots RUN=build/signoff/powlo` (the
plots of docs/img from a whole run), `make behav` (the behavioural loop that the transistor
blocks were swapped into one at a time).

The project needs `signoff`, its sign-off tool (`signoff help`): `make test` runs
`signoff run signoff/CELL.toml` for the four drawn blocks (the oscillator among them), and `signoff run signoff/powlo.toml`,
which judges every row of the specification at every corner.
Only its last line SIGNOFF PASS is signed off. Anything not met or not built stands on
`signoff/pending`, which CI prints (now the temperature_drift and phase_margin rows and two review cases). While designing, one bench at one corner:
`signoff sim signoff/powlo.toml BENCH --corner tt`.

## Layout of the project

| folder | what it holds |
|---|---|
| `cells/` | one analog block a file, a hand-written SPICE subcircuit with the reason for each size |
| `top/` | the coil's pi model and the analog top level that joins the blocks |
| `rtl/` | `pll_ctrl.sv`, the control logic (synthesisable SystemVerilog for sky130_fd_sc_hd) |
| `model/` | the event-driven C++17 loop model, one header a block, around the Verilated logic |
| `behav/` | the behavioural loop and its stand-ins |
| `benches/` | the sign-off benches: `loop` and `model` (one script: loop.py with looptran.py, modelbench.py, fit.py, noise.py), the plain decks `vco.sp` (with vco_post.py), `chain.sp`, `chain_sine.sp` (with chain_count.py), `pfdcp.sp` (with pfdcp_post.py), `pcheck.sp` and the drawn blocks' `sens_CELL.sp`, `fixtures/` (the oscillator, the divider chain, the detector and pump, and the neighbours' input networks, written once and included by the decks and the model's and loop's scripts), and `logic/` (the logic's Verilator bench) |
| `layout/` | one Magic Tcl script a drawn block (cmldiv_a, cmldiv_b, cml2cmos, vco), placing the kit's device generators |
| `signoff/` | the configurations (the synthesizer's and each drawn block's), the locked limits, the pending list, and `faults/` (planted test bugs, as patches) |
| `docs/` | design notes, the design-review table, bench costs, the logic's document, plots |
| `tools/` | the plot generators (loop plots; layout plots with KLayout) |
