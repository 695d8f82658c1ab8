# Powlo: 4.8 GHz integer-N frequency synthesizer IP on SKY130

Datasheet. The figure tables in "Electrical characteristics" are generated from one whole sign-off
run (named there); the rest is written by hand, and every figure quoted in it names its source.
Where the two differ, the generated tables hold.

## What it is

Powlo is the local-oscillator synthesizer of a highly integrated wireless transceiver: a
fourth-order type-II charge-pump PLL that multiplies a 146.25 to 153.75 MHz on-chip reference by
32, for an output of 4.68 to 4.92 GHz. It is delivered as hand-written SPICE subcircuits on the
SKY130 kit's devices (`cells/`, joined by `top/powlo_analog.sp`), four of them drawn in Magic
(`layout/`: the oscillator's core vco, cmldiv_a, cmldiv_b and cml2cmos), and the control logic `pll_ctrl` in synthesisable SystemVerilog for sky130_fd_sc_hd
(`rtl/pll_ctrl.sv`). Every figure is judged by the project's sign-off run on transistor benches in
ngspice and on an event-driven C++ loop model around the Verilated logic, fitted from ngspice at
each corner.

## Features

Figures from the CI run of commit f058993 (24 Dec 2026, started 07:53; SIGNOFF OPEN, every row met
but temperature_drift), as in the tables below.

- 4.68 to 4.92 GHz out, 146.25 to 153.75 MHz in, N = 32 (2 x 2 CML, 8 TSPC).
- LC oscillator, 1.5 nH coil (kept off the drawn blocks as a pi model), 32 bands of a 5-bit MIM bank
  and three split MOS varactor groups; adjacent bands overlap by 38.4 % or more of the narrower band.
- Loop bandwidth 2.06 to 3.25 MHz and phase margin 52.7 deg or more at every lock point of every
  band over five corners (model).
- Jitter 0.69 to 0.78 ps rms, 10 kHz to 75 MHz, the synthesizer's own sources (model); L(1 MHz)
  -105.2 dBc/Hz at tt.
- Reference spur at fref -79.5 dBc or better (detector-and-pump bench, row reference_spur); the
  locked transistor loop's output sidebands are in "Spurs and phase error" below.
- Static phase error in lock, the pump on its own filter, 41.2 ps at most over 30 mismatch samples
  at each of five corners (limit 50; tt judged by signoff, the other corners by the project's own
  check spe-corners).
- Cold start to lock, band search included, 22.8 us at most; relock after a 0.5 % reference step
  1.81 us at most, in the same band (model).
- 28.2 mW in lock at tt: the transistors (loop bench) and the routed logic's estimate.
- Start-up sequencer, binary band search, lock detection by count and phase, loss-of-lock and relock
  with a window comparator on the control voltage, eight-register interface.

## Block diagram

```
 ref 146.25-153.75 MHz (CMOS)
  |---------------------------> tspcdiv (ref/2) --> clk_logic 75 MHz --> pll_ctrl (logic)
  v                                                                       ^  ^      |
 pfd --up/dn--> cp --> vctrl --> lpf (R1 C1, C2 | R3 C3) --> vtune        |  |   band[4:0], hold,
  ^   |          ^                                            |  |        |  |   icp[3:0], lock
  |   +-> phase_check (pe_wide, pe_clr) ----------------------|--|--------+  |
  |        hold_switch <- vmid (bias)           window_comp <-+  +--> vco |  |
  |                                     win_lo, win_hi -------------------+  |
  |                                     coil (pi model) --- tankp/tankn      |
  |                                     buf50 <-- tank --> out (50 ohm)      |
  |                                     MIM AC coupling, vb_div bias         |
  fb 150 MHz <- tspcdiv x3 <- cml2cmos <- cmldiv_b <- cmldiv_a <- tank        |
  |                                                                          |
  +--> tspcdiv (fb/2) --> fb_half 75 MHz ------------------------------------+
```

| block | what it is | view |
|---|---|---|
| bias | beta-multiplier (gm currents) and a bandgap core over res_high_po (the oscillator's and buffer's currents, the pump's temperature-flat ib_cp), vmid 0.9 V, vth_lo 0.45 V, vth_hi 1.35 V, vb_div | schematic |
| pfd | TSPC phase-frequency detector, reset through a delay (about 300 ps pulse at tt) against dead zone; hold forces up and dn off | schematic |
| cp | switched pump over L = 1 um sources, Icp = 50 uA x (1 + code), each switch with a half-size dummy; a bounded matching loop trims up to down while both switches are idle | schematic |
| lpf | third-order passive filter, cap_mim_m3_1 and res_high_po, 24.3 pF in all | schematic |
| hold_switch | transmission gate holding vctrl at vmid during the band search | schematic |
| vco | cross-coupled NMOS pair, NMOS tail, three AC-coupled varactor groups, 5-bit MIM bank | drawn, extracted (layout/vco.tcl; the coil is its pi model, never drawn) |
| coil | 1.5 nH differential pi model, Q = 10 at 4.8 GHz, centre tap to vdd | model, never drawn |
| buf50 | NMOS source follower on tankp into 50 Ohm, matched dummy gate on tankn | schematic |
| cmldiv_a, cmldiv_b | tail-less static CML dividers by 2, PMOS loads, lvt pairs, clock AC-coupled and biased at vb_div | drawn, extracted |
| cml2cmos | AC-coupled self-biased inverter and buffer, with a matched dummy side | drawn, extracted |
| tspcdiv | nine-transistor TSPC divider by 2; five instances (three in the chain, ref/2, fb/2) | schematic |
| window_comp | two comparators with 20 mV hysteresis on vtune (win_lo below 0.45 V, win_hi above 1.35 V) | schematic |
| phase_check | RC timer and latch beside the pfd: pe_wide when up or dn stays high longer than 0.85 to 1.18 ns | schematic |
| pll_ctrl | control logic: sequencer, band search, lock and loss-of-lock, relock, registers | RTL, placed and routed by the OpenROAD flow on sky130_fd_sc_hd (bench flow: 2310 cells, 18 090 um2) |

## Pins

The IP is two parts that the integrator joins: the analog top `powlo_analog` (ports in the order
of `top/powlo_analog.sp`) and the logic `pll_ctrl`. Every digital level is CMOS, 0 to vdd.

### The integrator's pins

| pin | part | dir | level | driven by / loads |
|---|---|---|---|---|
| vdd | powlo_analog (and pll_ctrl's cells) | supply | 1.8 V +-5 % | every block; the coil's centre tap. One supply for the oscillator, dividers, buffer, loop and logic |
| vss | both | ground | 0 V | |
| ref | powlo_analog | in | rail-to-rail CMOS, 146.25 to 153.75 MHz | drives the pfd's ref input and the ref/2 tspcdiv's clock (both TSPC gates); the benches drive it from an ideal source, 0 to vdd, 100 ps edges, 50 % duty |
| out | powlo_analog | out | about 0.9 V DC (the follower's source, by buf50's design) plus the oscillator's signal | buf50's source follower (nfet_01v8_lvt 120/0.15) over a x70 mirror of ib_buf (about 6.2 mA at tt by the mirror ratio); AC-couple it off chip (the benches: 10 nF into 50 Ohm to vss) |
| pd | powlo_analog | in | CMOS, 1 = bias off | the bias cell's power-down: every bias current off. Tied to vss in every bench; the start-up from its release is measured (bias-ready time) |
| rst_n | pll_ctrl | in | CMOS, active low | asynchronous assert, released through two flip-flops on clk; registers take writes from the third clk cycle after release |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | pll_ctrl | in | CMOS | register write, sampled on clk's rising edge: the writing master must be synchronous to clk_logic (ref/2) |
| reg_rdata[7:0] | pll_ctrl | out | CMOS | combinational read of reg_addr |
| lock | pll_ctrl | out | CMOS, 1 = locked | a flip-flop of the logic (lock detection by count and phase, below) |
| tankp, tankn | powlo_analog | analog | DC vdd; 0.53 to 1.29 V differential peak over bands and corners (the oscillator bench's smallest swing of each band, bands.csv) | the coil's two ends (in `top/powlo_analog.sp` the pi model `coil` sits here, centre tap to vdd); also loaded by buf50 and cmldiv_a. Bring out nothing else onto them |

### Between the two parts (wired by the integrator)

| powlo_analog | pll_ctrl | dir (from the analog side) | what it is |
|---|---|---|---|
| clk_logic | clk | out | ref/2 from a tspcdiv through a static clock buffer (clkbuf), 73.1 to 76.9 MHz |
| fb_half | fb_half | out | fb/2 from a tspcdiv through a static clock buffer (clkbuf); both edges counted by the logic, never sampled as data |
| win_lo, win_hi | win_lo, win_hi | out | window comparator: vtune below 0.45 V, above 1.35 V (asynchronous; two flip-flops in the logic) |
| pe_wide | pe_wide | out | the phase check's latch (asynchronous; two flip-flops) |
| pe_clr | pe_clr | in | clears the phase check's latch, one clk cycle high |
| b0 to b4 | band[0] to band[4] | in | band code, b0 the LSB; code 0 is the highest band |
| hold | hold | in | 1: pump off and vctrl held at vmid |
| icp0 to icp3 | icp[0] to icp[3] | in | pump code, Icp = 50 uA x (1 + code) |

Benches' own nodes, to be left unloaded: `fb` (f/32, drives the pfd and the fb/2 divider), `vtune`
(the varactors and the comparator: any load adds to the filter's C3 and any leakage to the static
phase error) and `vctrl` (the pump node).

## Register map

Writes are synchronous to clk_logic; reads are combinational. From the logic's document
("Registers").

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | 0 enable; 1 restart (self-clearing, reads 0); 2 band_override_en | 0x01 | read/write |
| 1 | band override | [4:0] the band used while band_override_en is set | 16 | read/write |
| 2 | pump code | [3:0] Icp = 50 uA x (1 + code). Reads back what was written; icp takes it only while hold is high (pump off): at once during start-up, a search, a band-step hold or with enable 0, and at the next hold when written in the running loop (band step, full search, reference loss, restart or disable), so no pump unit is switched under current | 12 (650 uA; about 0.6 of it stays on the filter) | read/write |
| 3 | status | 0 lock; 1 busy; 2 win_lo; 3 win_hi; 4 lost_lock (sticky); 5 no_fb; 6 cmp_fault; 7 ref_gap (sticky) | 0 | read; writing 1 to bit 4 or 7 clears it |
| 4 | band in use | [4:0] the band output | 16 | read only |
| 5 | reference status | 0 ref_lost (sticky: the loss-of-reference watchdog tripped, below) | 0 | read; writing 1 to bit 0 clears it |
| 6, 7 | reserved | | | read 0, writes ignored |

Every row is judged at the reset values (pump code 12, no band override). Writing enable 0 holds
the loop (hold 1, lock low, band kept); restart begins a fresh start-up and band search.

Loss of reference: a watchdog clocked by fb_half (the oscillator runs on when the reference stops)
trips after 16 fb_half edges with no sign of clk_logic, clearing lock and raising hold (pump off,
vctrl to vmid) asynchronously: lock falls within 0.3 us of the last reference edge (the logic
bench, case ref_loss). lock may therefore fall between clk_logic edges; a host clocked by
clk_logic sees it low at its first edge once the reference is back. When the reference returns:
ref_lost, ref_gap and lost_lock (if it was locked) are set, the loop holds 1 us at vmid in the
same band, releases and locks again about 7 us after the return (the logic bench; the loop
model's row ref_loss_detect times it at every corner).

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.71 to 1.89 V (1.8 V +-5 %) |
| temperature | -40 to 125 C |
| reference | 146.25 to 153.75 MHz, rail-to-rail CMOS (see "The reference") |
| output | 4.68 to 4.92 GHz (32 x the reference) into 50 Ohm, AC-coupled off chip |
| coil | as the pi model of "The coil" |

The five corners at which the figures are judged:

| corner | process | vdd | temperature | resistors and capacitors | what it covers |
|---|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical | the typical part |
| slow | ss | 1.71 V | 125 C | high | slow devices, low supply, hot (the specification's slow corner) |
| fast | ff | 1.89 V | -40 C | low | fast devices, high supply, cold (the specification's fast corner) |
| fast_hot | ff | 1.89 V | 125 C | low | where a constant-gm current is highest: the oscillator's and the model's rows |
| slow_cold | ss | 1.71 V | -40 C | high | where a constant-gm current is lowest: the oscillator's and the model's rows |

The transistor loop, the divider chain and the reference spur are judged at tt, slow and fast;
the oscillator's, the phase check's, the model's and the static phase error at all five.
Mismatch: 30 samples a corner on the detector-and-pump bench (row static_phase_error, the offset
in lock with the pump driving its real filter). signoff judges the row's samples at tt only (the
row names no corners); the project's own check `make spe-corners`, run by `make test`, judges the
30 samples at each of the other four corners (signoff/pending, tool-static-phase-error-corners).

## How each figure is marked

- **model**: computed by the C++ loop model with the Verilated logic, fitted at that corner from that
  corner's own ngspice runs. Its fits' oscillator and noise decks carry the drawn oscillator and
  cmldiv_a on the tank, and its divider-chain decks all four drawn blocks, from their extraction.
- **extracted**: a transistor figure from a deck that instantiates one of the drawn blocks (vco,
  cmldiv_a, cmldiv_b, cml2cmos) from its extraction (capacitance only): the dividers' is signoff's
  own Magic extraction; the oscillator's is the project's (`make gds`: layout/pex.tcl extracts the
  GDS as the sign-off does and tools/pex_merge.py joins identical parallel devices with m), which
  signoff matches against the schematic and against its own extraction's capacitance. These are
  the loop bench's transistor decks (the whole analog top), the divider chain, the oscillator
  bench, the detector-and-pump bench (the oscillator's varactors on vtune), the model bench's
  oscillator decks, and each drawn block's own configuration. Every other block is its schematic
  in them.
- **schematic**: a transistor figure from a deck that holds no drawn block: the phase-check bench,
  the bias start-up and the bias operating-point decks.
- **RTL** (the logic bench in Verilator), **layout** (the drawn blocks' bounding boxes),
  **estimate** (stated by its bench), **derived** (arithmetic on the run's figures, its formula given).

The generator reads which drawn blocks each bench received from that bench's `cells.spice` in the
run and marks a figure by the decks that made it (`tools/datasheet.py`). signoff's own row table
says "met on the schematic" for every row of the synthesizer (the netlist column of its values
reads schematic throughout), while its report's notes list, bench by bench, the blocks it simulated
from their schematics; the marks here follow the decks.

## Electrical characteristics

<!-- BEGIN generated tables: written by tools/datasheet.py from the run of commit f058993 (24 Dec 2026, 07:53); `make datasheet RUN=... COMMIT=... DATE=...` rewrites them, do not edit by hand -->

Generated by tools/datasheet.py from the whole sign-off run of commit f058993 (24 Dec 2026, 07:53): `signoff run signoff/powlo.toml`, verdict SIGNOFF OPEN; folder spec/ of that run. Corners: tt (tt, 1.8 V, 27 C); slow (ss, 1.71 V, 125 C, high R and C); fast (ff, 1.89 V, -40 C, low R and C); fast_hot (ff, 1.89 V, 125 C, low R and C); slow_cold (ss, 1.71 V, -40 C, high R and C).

A blank cell: the row is not judged, or the bench does not run, at that corner. "not in this run": the bench ran there but the run holds no such figure.

Which benches simulated the drawn blocks from their extraction (their cells.spice in this run):

- loop (ran at tt, slow, fast): drawn blocks from their extraction: vco, cmldiv_a, cmldiv_b, cml2cmos
- model (ran at tt, slow, fast, fast_hot, slow_cold): drawn blocks from their extraction: vco, cmldiv_a, cmldiv_b, cml2cmos
- vco (ran at tt, slow, fast, fast_hot, slow_cold): drawn blocks from their extraction: vco, cmldiv_a
- chain (ran at tt, slow, fast): drawn blocks from their extraction: vco, cmldiv_a, cmldiv_b, cml2cmos
- pfdcp (ran at tt, slow, fast): drawn blocks from their extraction: vco
- pcheck (ran at tt, slow, fast, fast_hot, slow_cold): drawn blocks from their extraction: none

### The specification's rows

| row | figure | limit | mark | tt | slow | fast | fast_hot | slow_cold | status |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical | loop.locked | >= 1 | extracted | 1 |  |  |  |  | met |
| loop_locks | loop.locked | >= 1 | extracted | 1 | 1 | 1 |  |  | met |
| model_agreement | loop.step_error_pct | <= 20 % | extracted against model | 12.767 | 6.5952 | 16.458 |  |  | met |
| power | loop.power_mw | <= 40 mW | extracted | 28.182 |  |  |  |  | met |
| jitter | model.jitter_ps | <= 1.5 ps | model | 0.7011 | 0.7782 | 0.7665 | 0.6865 | 0.7341 | met |
| bandwidth | model.bandwidth_mhz | 2 to 4 MHz | model | 2.359 to 2.9303 | 2.3515 to 2.9641 | 2.1499 to 2.689 | 2.0632 to 2.6633 | 2.2169 to 3.2546 | met |
| phase_margin | model.phase_margin_deg | >= 50 deg | model | 55.654 | 52.711 | 57.155 | 56.349 | 53.243 | met |
| lock_time | model.lock_us | <= 25 us | model | 20.897 | 20.374 | 20.897 | 20.897 | 22.757 | met |
| relock_time | model.relock_us | <= 2.5 us | model | 1.4244 | 1.8116 | 1.0814 | 1.1626 | 1.5305 | met |
| relock_keeps_band | model.relock_band_changes | <= 0 | model | 0 | 0 | 0 | 0 | 0 | met |
| ref_loss_detect | model.ref_loss_us | <= 1 us | model | 0.2445 | 0.2444 | 0.2451 | 0.238 | 0.245 | met |
| range_low | vco.fmin_ghz | <= 4.68 GHz | extracted | 4.2818 | 4.0845 | 4.4657 | 4.4277 | 4.1156 | met |
| range_high | vco.fmax_ghz | >= 4.92 GHz | extracted | 5.2364 | 5.1048 | 5.3383 | 5.2789 | 5.1737 | met |
| band_overlap | vco.overlap_pct | >= 25 % | extracted | 41.953 | 41.401 | 43.776 | 38.405 | 44.226 | met |
| device_voltage | vco.max_device_v | <= 1.95 V | extracted | 1.826 | 1.743 | 1.914 | 1.919 | 1.741 | met |
| tank_swing | vco.min_swing_mv | >= 400 mV | extracted | 715.87 | 491.26 | 944.08 | 846.63 | 582.86 | met |
| supply_pushing | vco.pushing_mhz_v | <= 40 MHz/V | extracted | 20.8 | 33.4 | 7.8 | 8.7 | 38.9 | met |
| temperature_drift | vco.drift_mv | <= 250 mV | extracted | 530.8 | 571.2 | 531.2 |  |  | pending: unmet after four recorded attempts (design notes, "Temperature after lock (the fourth review, V2): four attempts, row unmet"): the kept oscillator (varactor gate biases fixed fractions of vdd) drifts 534.3 / 570.5 / 541.2 mV at tt / slow / fast on the drawing's extraction (vco bench with the aimed drift sweep, 23 Dec 08:13 to 09:01; 535.3 / 565.4 / 540.9 mV on the 0.3 V steps in the CI start of b41eb41); limit 250. Attempt 3 (biases on an lvt Vgs multiplier ladder) met it on the old bank's schematic (198.3 / 201.0 / 172.5 mV) but dropped the model's bandwidth at fast_hot to 1.9002 MHz (limit 2 MHz), so it was not kept; attempt 4 (group 3 off the multiplier) drifted 313.4 / 310.1 / 290.0 mV and widened the Kvco spread. Next: a CTAT bias with less process share (a PNP's Vbe blended with a fixed share) |
| divider_chain | chain.miscounts | <= 0 | extracted | 0 | 0 | 0 |  |  | met |
| reference_spur | pfdcp.spur_dbc | <= -40 dBc | extracted | -83.547 | -88.889 | -79.505 |  |  | met |
| static_phase_error | pfdcp.static_phase_error_ps | <= 50 ps | extracted | 30.379 (worst of 30 samples) | not in this run | not in this run | not in this run | not in this run | met |
| locked_phase_error | loop.locked_pe_ps | <= 50 ps | extracted | 8.7137 | 27.142 | 13.896 |  |  | met |
| phase_check_width | pcheck.width_ns | 0.8 to 1.25 ns | schematic | 1.0159 | 1.1816 | 0.85599 | 0.85828 | 1.1312 | met |
| jitter_stretch | model.jitter_ps | <= 1 ps | model | 0.7011 |  |  |  |  | stretch: met |
| phase_noise_1mhz | model.pn_1mhz_dbc_hz | <= -100 dBc/Hz | model | -105.24 |  |  |  |  | stretch: met |
| area | model.area_mm2 | reported | layout and estimate | 0.232 |  |  |  |  | stretch: reported |
| logic_bench | logic.failures | <= 0 | RTL | 0 |  |  |  |  | met |
| logic_setup_slack | flow.setup_slack_ns | >= 0 ns | routed logic | 0.7773 |  |  |  |  | met |
| logic_hold_slack | flow.hold_slack_ns | >= 0 ns | routed logic | 0.1397 |  |  |  |  | met |
| logic_drc | flow.drc_violations | <= 0 | routed logic | 0 |  |  |  |  | met |

Bandwidth: lowest to highest over every lock point; both must lie within the limit. Static phase error: the worst magnitude of the mismatch samples (the nominal part below).

### The model-judged rows' margins

The rows marked model are judged on the C++ loop model, fitted at each corner. The model's measured disagreement with the transistor loop on the 100 ps reference step (loop.step_error_pct, row model_agreement): tt 12.77 %, slow 6.60 %, fast 16.46 %. Beside it, each model-judged row's worst figure over its corners and its margin to the limit (and as a share of the limit, but for a figure in dB); a margin smaller than the disagreement is a row the transistors could miss where the model meets it (the disagreement is a step response's, not each figure's: a guide, not a bound).

| row | limit | worst figure | margin |
|---|---|---|---|
| jitter | max 1.5 ps | 0.7782 | 0.7218 ps (48.1 % of the limit) |
| bandwidth | min 2 MHz | 2.0632 | 0.0632 MHz (3.2 % of the limit) |
| bandwidth | max 4 MHz | 3.2546 | 0.7454 MHz (18.6 % of the limit) |
| phase_margin | min 50 deg | 52.711 | 2.711 deg (5.4 % of the limit) |
| lock_time | max 25 us | 22.757 | 2.243 us (9.0 % of the limit) |
| relock_time | max 2.5 us | 1.8116 | 0.6884 us (27.5 % of the limit) |
| relock_keeps_band | max 0 | 0 | a count: met or not |
| ref_loss_detect | max 1 us | 0.2451 | 0.7549 us (75.5 % of the limit) |
| jitter_stretch | max 1 ps | 0.7011 | 0.2989 ps (29.9 % of the limit) |
| phase_noise_1mhz | max -100 dBc/Hz | -105.24 | 5.24 dBc/Hz |

### The designer's figures

Phase noise curves: build/model/powlo_model of this tree run on each corner's model_params.txt of the run (`powlo_model PARAMS all CSV`, as `make plots` does) and read at the offset, linear in log f between the curve's points (200 a decade). "Own sources": oscillator, pump, filter resistors, dividers and detector; the reference apart. The binary's jitter agrees with the run's at every corner (within 0.0005 ps).

#### Oscillator and tuning

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| lowest band (code 31) at vtune 0.5 / 1.3 V (GHz) | extracted | 4.282 / 4.348 | 4.084 / 4.143 | 4.466 / 4.536 | 4.428 / 4.493 | 4.116 / 4.179 | vco: bands.csv |
| highest band (code 0) at vtune 0.5 / 1.3 V (GHz) | extracted | 5.129 / 5.236 | 5.002 / 5.105 | 5.229 / 5.338 | 5.179 / 5.279 | 5.064 / 5.174 | vco: bands.csv |
| margin past 4.68 GHz below / 4.92 GHz above (%) | extracted | 8.51 / 6.43 | 12.73 / 3.76 | 4.58 / 8.50 | 5.39 / 7.30 | 12.06 / 5.16 | vco: margin_low_pct, margin_high_pct |
| narrowest band: of those holding a lock point / of all (MHz) | extracted | 81.4 / 65.7 | 85.1 / 58.9 | 78.4 / 70.4 | 73.2 / 65.3 | 88.1 / 63.7 | vco: band_width_lock_min_mhz, band_width_min_mhz |
| Kvco over the lock points, least / greatest (MHz/V; 0.2 V steps in the band nearest 4.8 GHz and 0.4 V chords of every band holding a lock point) | extracted | 96.4 / 122.9 | 99.0 / 130.0 | 94.5 / 118.0 | 86.9 / 112.0 | 107.2 / 133.9 | vco: kvco_min_mhz_v, kvco_max_mhz_v |
| Kvco, local slope (+-0.05 V), least / greatest over every lock point the model judges (MHz/V) | model | 93.2 / 125.9 | 94.3 / 131.3 | 91.1 / 119.5 | 81.2 / 114.1 | 89.6 / 147.9 | model: kvco_lock_min_mhz_v, kvco_lock_max_mhz_v |
| Kvco, local slope (+-0.05 V) at the lowest-bandwidth lock point (MHz/V) | model | 93.16 (band 17, 1.30 V) | 94.32 (band 11, 1.30 V) | 91.06 (band 22, 0.90 V) | 81.22 (band 22, 1.30 V) | 89.60 (band 13, 1.30 V) | model: bw_min_kvco_mhz_v |
| Kvco, local slope at the highest-bandwidth lock point (MHz/V) | model | 125.1 (band 8, 0.70 V) | 129.8 (band 4, 0.70 V) | 119.5 (band 13, 0.70 V) | 114.1 (band 11, 0.70 V) | 147.9 (band 4, 0.50 V) | model: bw_max_kvco_mhz_v |
| Kvco at the noise point, the band nearest 4.8 GHz (MHz/V) | model | 110.4 (band 12, 0.82 V) | 121.0 (band 7, 0.77 V) | 100.5 (band 18, 1.02 V) | 95.35 (band 16, 1.05 V) | 123.6 (band 9, 0.97 V) | model: noise_kvco_mhz_v |
| Kvco of the oscillator alone (no buffer, no divider) at vtune 0.5 / 0.9 / 1.3 V (MHz/V) | extracted | 118.5 / 105.6 / 97.0 (band 19) | 123.0 / 113.1 / 99.7 (band 13) | 110.1 / 96.9 / 95.3 (band 25) |  |  | pfdcp: kvco_*_mhz_v, band_code |
| vtune's input capacitance, largest of 0.5 / 0.9 / 1.3 V (fF) | extracted | 621 | 641 | 603 | 639 | 607 | vco: vtune_cap_ff |
| output on 50 Ohm after the 10 nF coupling, band nearest 4.8 GHz at vtune 0.9 V: peak (mV); power (dBm) | extracted | 266.1 / -1.5 | 215.0 / -3.3 | 320.6 / 0.1 | 280.3 / -1.0 | 241.2 / -2.4 | vco: out_pk_mv, out_dbm |
| oscillator and buffer supply, largest over the band runs | extracted | 10.45 mA, 18.82 mW | 8.840 mA, 15.12 mW | 12.35 mA, 23.35 mW | 11.67 mA, 22.05 mW | 9.362 mA, 16.01 mW | vco: ivdd_ma (times the corner's vdd) |
| largest 3.3 V varactor voltage (V; not a row) | extracted | 1.532 | 1.422 | 1.641 | 1.614 | 1.442 | vco: max_varactor_3v3_v |

#### Loop dynamics

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| pump code; lock points judged | model | 12; 40 | 12; 34 | 12; 44 | 12; 47 | 12; 34 | model: ac_pump_code, ac_lock_points |
| bandwidth, lowest (MHz) | model | 2.359 (band 17, 1.30 V) | 2.352 (band 11, 1.30 V) | 2.150 (band 22, 0.90 V) | 2.063 (band 22, 1.30 V) | 2.217 (band 13, 1.30 V) | model: bandwidth_mhz, bw_min_band, bw_min_vtune_v |
| bandwidth, highest (MHz) | model | 2.930 (band 8, 0.70 V) | 2.964 (band 4, 0.70 V) | 2.689 (band 13, 0.70 V) | 2.663 (band 11, 0.70 V) | 3.255 (band 4, 0.50 V) | model: bandwidth_mhz, bw_max_band, bw_max_vtune_v |
| phase margin, lowest (deg) | model | 55.65 (band 8, 0.70 V) | 52.71 (band 4, 0.70 V) | 57.16 (band 13, 0.70 V) | 56.35 (band 11, 0.70 V) | 53.24 (band 4, 0.50 V) | model: phase_margin_deg, pm_min_band, pm_min_vtune_v |
| pump current at the design code, held vctrl (uA); share left on the filter | extracted | 649.4; 0.581 | 544.0; 0.580 | 772.9; 0.539 |  |  | pfdcp: icp_ua, icp_share |
| Icp x R1 at -40 / 27 / 125 C (V) | extracted | 9.162 / 9.185 / 9.180 | 9.169 / 9.210 / 9.216 | 9.130 / 9.154 / 9.156 |  |  | pfdcp: icp_r1_v_m40, _27, _125 |
| filter zero / second pole / third pole, with the varactors (MHz) | extracted | 0.476 / 10.45 / 166.6 | 0.353 / 6.54 / 112.6 | 0.644 / 13.22 / 219.3 |  |  | pfdcp: lpf_zero_mhz, lpf_pole2_mhz, lpf_pole3_mhz |
| detector reset pulse (ps) | extracted | 298.1 | 380.2 | 230.6 |  |  | pfdcp: reset_ps |

#### Phase noise and jitter (band nearest 4.8 GHz)

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| closed loop L(100 kHz), own sources (dBc/Hz) | model | -97.2 | -96.7 | -97.1 | -98.3 | -97.1 | model binary on model_params.txt: total_dbc_hz |
| closed loop L(1 MHz), own sources (dBc/Hz) | model | -105.2 | -105.7 | -101.0 | -102.7 | -104.9 | the same curve |
| closed loop L(10 MHz), own sources (dBc/Hz) | model | -125.2 | -123.1 | -126.5 | -125.8 | -124.4 | the same curve |
| closed loop L(100 kHz / 1 MHz / 10 MHz) with the stated reference (dBc/Hz) | model | -89.1 / -88.5 / -103.7 | -89.0 / -88.7 / -104.2 | -89.1 / -87.9 / -104.1 | -89.3 / -88.0 / -104.7 | -89.1 / -88.7 / -103.1 | the same curve, total_dbc_hz and ref_dbc_hz summed |
| L(1 MHz) as the model bench printed it (row phase_noise_1mhz) | model | -105.24 | -105.74 | -101.00 | -102.74 | -104.91 | model: pn_1mhz_dbc_hz |
| L(100 kHz) / L(10 MHz) as the model bench printed them (dBc/Hz) | model | -97.18 / -125.21 | -96.69 / -123.11 | -97.11 / -126.52 | -98.31 / -125.78 | -97.10 / -124.40 | model: pn_100khz_dbc_hz, pn_10mhz_dbc_hz |
| jitter 10 kHz to 75 MHz, own sources (ps rms; row jitter) | model | 0.701 | 0.778 | 0.766 | 0.686 | 0.734 | model: jitter_ps |
| jitter by source: oscillator / pump / filter resistors / dividers and detector (ps) | model | 0.277 / 0.629 / 0.051 / 0.129 | 0.125 / 0.744 / 0.068 / 0.180 | 0.498 / 0.566 / 0.040 / 0.134 | 0.391 / 0.538 / 0.052 / 0.163 | 0.078 / 0.714 / 0.043 / 0.148 | model: jitter_vco_ps, jitter_cp_ps, jitter_r_ps, jitter_div_ps |
| the stated reference profile alone (ps); its L at 1 MHz offset from 150 MHz (dBc/Hz) | model | 3.63; -120 | 3.75; -120 | 3.48; -120 | 3.45; -120 | 3.79; -120 | model: jitter_ref_ps, ref_1mhz_dbc_hz |
| jitter with the stated reference, root-sum-square (ps) | derived | 3.695 | 3.834 | 3.559 | 3.519 | 3.857 | sqrt(jitter_ps^2 + jitter_ref_ps^2) |
| how much quieter than the stated profile a reference must be for the total to stay at the jitter row's limit (dB) | derived | 8.7 | 9.3 | 8.6 | 8.3 | 9.2 | 20 log10(jitter_ref_ps / sqrt(limit^2 - jitter_ps^2)) |
| free-running oscillator L(100 kHz / 1 MHz / 10 MHz) (dBc/Hz) | extracted | -68.3 / -99.8 / -134.1 | -76.8 / -109.1 / -133.5 | -64.9 / -94.6 / -133.2 | -67.4 / -97.0 / -133.3 | -84.0 / -113.9 / -135.7 | model bench's oscillator noise decks: vco_pn_*_dbc_hz |
| temperature drift: the vtune change holding a lock's frequency from -40 to 125 C and back, worst band (mV; row temperature_drift; tt, slow, fast) | extracted | 530.8 | 571.2 | 531.2 |  |  | vco: drift_mv |
| temperature drift in the band nearest 4.8 GHz (mV); worst band (code) | extracted | 520.5; 16 | 522.9; 0 | 494.5; 31 |  |  | vco: drift_near_band_mv, drift_band |
| Kvco in the band nearest 4.8 GHz at vdd 1.71 V, least / greatest of 0.2 V steps (MHz/V); least at 1.89 V | extracted |  |  |  | 88.6 / 109.4; 91.0 |  | vco: kvco_1v71_min_mhz_v, kvco_1v71_max_mhz_v, kvco_1v89_min_mhz_v |
| white supply noise that alone would take the jitter to the row's limit (uV/rtHz, above the loop's lowest bandwidth) | derived | 3.00 | 1.80 | 7.42 | 6.73 | 1.53 | 2 pi 4.8 GHz sqrt(limit^2 - jitter_ps^2) / (pushing sqrt(1/bandwidth_min - 1/75 MHz)) |

#### Spurs and phase error

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| reference spur, balanced ripple on vtune (dBc; row reference_spur) | extracted | -83.55 | -88.89 | -79.51 |  |  | pfdcp: spur_dbc |
| locked transistor loop, output sideband at fref / fref/2 (dBc) | extracted | -81.8 / -67.6 | -73.3 / -69.7 | -81.7 / -67.0 |  |  | loop: spur_dbc_out, spur_half_dbc_out |
| static phase error in lock on the real filter, nominal part (ps; worst of vctrl 0.5, 0.9, 1.3 V) | extracted | 10.01 | 15.95 | 10.98 |  |  | pfdcp (nominal run): static_phase_error_ps |
| offset in lock at vctrl 0.5 / 0.9 / 1.3 V, nominal (ps; fb later than ref positive) | extracted | 6.63 / -5.81 / -10.01 | 8.45 / -15.95 / -13.02 | 5.96 / 0.85 / -10.98 |  |  | pfdcp: offset_lock_0p5_ps, _0p9_ps, _1p3_ps |
| static phase error in lock, worst mismatch sample (ps) | extracted | 30.38 (30 samples) | not in this run | not in this run |  |  | values.csv: static_phase_error samples |
| the pump's own offset with vctrl held, nominal (ps; worst of the three) | extracted | 8.69 | 13.78 | 8.04 |  |  | pfdcp: static_phase_error_held_ps |
| locked transistor loop, mean detector phase error, last two windows (ps) | extracted | -9.86 / -8.87 | -31.41 / -27.38 | -14.08 / -14.03 |  |  | loop: phase_error_win1_ps, phase_error_win2_ps |

#### Timing

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| cold start to lock at 146.25 / 150 / 153.75 MHz (us) | model | 20.90 / 20.37 / 19.88 (bands 16 / 12 / 8) | 19.04 / 20.37 / 19.88 (bands 11 / 7 / 4) | 20.90 / 20.37 / 19.88 (bands 22 / 18 / 14) | 20.90 / 20.37 / 19.88 (bands 20 / 16 / 12) | 22.76 / 18.56 / 19.88 (bands 12 / 9 / 6) | model: lock_us_146, lock_us_150, lock_us_154, band_* |
| reference stopped from lock at 150 MHz, held low / held high: last edge to lock low (us; row ref_loss_detect) | model | 0.2412 / 0.2445 | 0.2410 / 0.2444 | 0.2418 / 0.2451 | 0.2347 / 0.2380 | 0.2417 / 0.2450 | model: ref_loss_us_low, ref_loss_us_high |
| relock after +0.5 % / -0.5 % (us) | model | 1.423 / 1.424 | 1.812 / 1.796 | 1.077 / 1.081 | 1.138 / 1.163 | 1.529 / 1.530 | model: relock_us_up, relock_us_dn |
| relock in the lowest-Kvco band, +0.5 % / -0.5 % (us) | model | 1.434 / 1.435 | 1.827 / 1.818 | 1.064 / 1.075 | 1.133 / 1.158 | 1.543 / 1.545 | model: lowkvco_relock_us_* |
| bias ready: 10 ns ramp / 10 us ramp / pd release (ns) | extracted | 1699 / 7 / 2154 | 2262 / 77 / 2732 | 1262 / 2 / 1690 | 1260 / 2 / 1516 | 2370 / 362 / 3209 | model: bias_ready_*_ns |
| bias ready, slowest (ns) | extracted | 2154 | 2732 | 1690 | 1516 | 3209 | model: bias_ready_ns |
| transistor loop, hold release to lock from vmid (us) | extracted | 0.948 | 1.068 | 0.882 |  |  | loop: lock_time_us |
| phase check width, up / dn (ns; row phase_check_width is the larger) | schematic | 1.016 / 1.011 | 1.182 / 1.170 | 0.856 / 0.851 | 0.858 / 0.849 | 1.131 / 1.128 | pcheck: width_up_ns, width_dn_ns |

#### Power

Total: the transistor deck's average supply power over its last 0.3 us in lock (the loop bench; row power at tt). By block and the logic: only if the run's loop bench printed them. The block benches' own supply figures below are not in lock and do not add up to the total.

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| total in lock (mW) | extracted | 28.18 | not in this run | not in this run |  |  | loop: power_mw |
| by block (mW) | extracted | transistors 25.73, bias 1.199, pfd 0.4167, cp 1.687, hold 1.352e-08, vco 6.399, buf50 11.49, cmldiv_a 2.909, cmldiv_b 1.325, cml2cmos 0.1558, tspc 0.09239, window_comp 0.05458, blocks_sum 25.73 | transistors 20.74, bias 1.041, pfd 0.3819, cp 1.332, hold 2.922e-08, vco 5.189, buf50 9.290, cmldiv_a 2.183, cmldiv_b 1.048, cml2cmos 0.14, tspc 0.08496, window_comp 0.05223, blocks_sum 20.74 | transistors 31.83, bias 1.420, pfd 0.4664, cp 2.149, hold 1.567e-08, vco 7.890, buf50 14.22, cmldiv_a 3.723, cmldiv_b 1.625, cml2cmos 0.1763, tspc 0.1011, window_comp 0.06033, blocks_sum 31.83 |  |  | loop: power_BLOCK_mw |
| logic, pll_ctrl (mW) | estimate | 2.451 | not measured in this run | not measured in this run |  |  | loop: logic_mw |
| bias, window comparator, hold switch, operating point (mW) | schematic | 1.254 | 1.093 | 1.480 |  |  | loop: blocks_mw |
| pfd and pump, balanced at vctrl 0.9 V (mW) | extracted | 2.05 | 1.68 | 2.51 |  |  | pfdcp: pfdcp_power_mw |

#### Area

Printed by the model bench at every corner; shown at tt, the row's corner.

| figure | mark | tt | slow | fast | fast_hot | slow_cold | source in the run |
|---|---|---|---|---|---|---|---|
| drawn blocks, layout bounding boxes | layout | cmldiv_a 1697.1 um2, cmldiv_b 1007.8 um2, cml2cmos 501.6 um2 |  |  |  |  | model: area_drawn_*_um2 |
| every other block, estimate (mm2): device areas x 3 and a 0.09 mm2 coil; no logic | estimate | 0.229 |  |  |  |  | model: area_estimated_mm2 |
| total (mm2; row area) | layout and estimate | 0.232 |  |  |  |  | model: area_mm2 |

### The drawn blocks, each in its own configuration

`signoff run signoff/CELL.toml` of the same CI run (its folder CELL beside the run's folder), on the block's extraction with its neighbour's input as a fixture (mark: extracted). Sensitivity: the largest, over the block's input range, of the smallest input sine (peak, a side) that it divides or converts.

| block | sensitivity tt / slow / fast (mV) | limit | drc | lvs | wiring (pex) | area | verdict |
|---|---|---|---|---|---|---|---|
| vco | 6.9 / 4.3 / 4.2 | >= 3 % | pass | pass | 2073.7 fF | 39105.9 um2 | PASS |
| cmldiv_a | 57.5 / 132.5 / 35.0 | <= 200 mV | pass | pass | 142.1 fF | 1697.1 um2 | PASS |
| cmldiv_b | 50.0 / 65.0 / 57.5 | <= 300 mV | pass | pass | 107.4 fF | 1007.8 um2 | PASS |
| cml2cmos | 110.0 / 140.0 / 72.5 | <= 300 mV | pass | pass | 31.3 fF | 501.6 um2 | PASS |

<!-- END generated tables -->

## Plots

All at tt. Made by `tools/plots.py` (`make plots RUN=build/signoff/powlo`) from the CI run of commit
9d8f4d9 (22 Dec 2026, started 07:42); the drawn blocks' layouts by `tools/layout_png.py`
(`make layout`), the logic's from that run's flow GDS. The captions' figures are that run's.

![Tuning curves of the 32 bands at tt](img/bands_tt.png)

Tuning curves of the 32 bands at tt (extracted: the oscillator bench with cmldiv_a on the tank):
every band at vtune 0.5 and 1.3 V, and 0.9 V in the bands that hold a lock point; the shaded strip
is the output range, 4.68 to 4.92 GHz. 

![Lock transient on transistors at tt](img/lock_tt.png)

The transistor loop at tt (extracted): vtune and the detector's phase error from the hold release
at vmid in band 15 (lock after 0.868 us), then, in a second process, the response of vtune to a
100 ps reference delay with the model's beside it (they differ by 17.9 % of the transistors'
peak at the worst sample, row model_agreement).

![The model's cold lock beside the transistors' at tt](img/model_lock_tt.png)

Left: the model's cold start at 150 MHz, tt, from reset release: bias wait, the band search
(codes visited; band 15 kept), the hold released, then lock at 20.37 us. Right: the
transistor loop's lock from vmid, as above.

![Phase noise by source, model, tt](img/pn_tt.png)

Closed-loop phase noise at 4.8 GHz by source (model, tt): oscillator, pump, filter resistors,
dividers and detector, their total, and the stated reference profile apart (not in the total).
Made from the fitted parameters of the run of 9d8f4d9, whose curve the tables read.

![Layout of cmldiv_a](img/layout_cmldiv_a.png)
![Layout of cmldiv_b](img/layout_cmldiv_b.png)
![Layout of cml2cmos](img/layout_cml2cmos.png)

The three drawn blocks as their Magic scripts build them at this commit (the PNGs remade from
build/layout/*.gds on 22 Dec 2026, 06:00, are pixel-identical to these): cmldiv_a (1697.1 um2),
cmldiv_b (1007.8 um2), cml2cmos (501.6 um2); the MIM coupling capacitors at the input end.

![Layout of pll_ctrl](img/layout_pll_ctrl.png)

pll_ctrl as the OpenROAD flow placed and routed it in the CI run of 9d8f4d9 (bench flow:
2310 cells of which 461 tap cells, 35 569 um2 of core at 50.9 %; setup 1.2155 ns at slow, hold
0.1337 ns at fast, no DRC violation).

## Integration notes

### The coil

`top/coil.sp`: a centre-tapped differential spiral as a pi model, never drawn in the IP.

| element | value | why |
|---|---|---|
| L_p, L_n | 0.75 nH each, 1.5 nH differential | the tank's swing is the tail current times Rp = Q w L; 1.5 nH gives the lowest band its swing |
| R_p, R_n (series, to the centre tap) | 2.262 Ohm each | Q = w L / R = 10 at 4.8 GHz, rising with f as a spiral's does here |
| C_p, C_n (each end to vss) | 100 fF | the winding's capacitance to the substrate, for a 1.5 nH spiral of about 250 um on the top metals |
| ct | to vdd | the tank's DC level is vdd |

What the integrator's coil must give, against the margins of the run of 9d8f4d9 (first-order,
the coil changed alone, f going as 1/sqrt(L C)): the band plan covers 4.68 GHz with 1.67 % to
spare at fast and 4.92 GHz with 3.65 % at slow (margin_low_pct, margin_high_pct), so the inductance
may lie from about 3 % under to about 7 % over 1.5 nH, and added capacitance at the tank costs the
top band's margin at slow at the same rate (a relative increase of the tank's whole capacitance,
1.2 pF a side in the top band by the oscillator's design). The smallest swing, 532 mV at slow
against the tank_swing row's 400 mV, lets the coil's Q fall to about 7.5 if the swing is taken as
proportional to the tank's parallel resistance and all of that to the coil. These are estimates
from the run's margins, not simulated coils; the benches simulate only this model.

### The reference

- Levels: rail-to-rail CMOS, 0 to vdd, about 100 ps edges (the benches' source), into two TSPC
  gates: the pfd's ref input and the ref/2 divider's clock. Only rising edges are compared.
- Frequency: 146.25 to 153.75 MHz; lock time is judged at 146.25, 150 and 153.75 MHz.
- Phase noise: the model takes a stated reference profile, not a measured one: -120 dBc/Hz at
  150 MHz, flat to 10 MHz, then falling 20 dB a decade to a -150 dBc/Hz floor (`benches/noise.py`;
  ref_1mhz_dbc_hz in the model's output). Multiplied by 32 (30 dB) inside the loop's bandwidth it
  dominates: alone it gives 3.49 to 3.94 ps over the five corners, the synthesizer's own sources
  0.67 to 0.79 ps (the tables). The jitter row does not count the reference. For the total to stay
  within the row's 1.5 ps, the reference must be some 9 dB quieter than that profile (8.6 to 9.3 dB
  by corner, the tables: about -129 dBc/Hz flat at 150 MHz).

### Supply and decoupling

- Every bench drives vdd from an ideal source at the corner's value: no package, bond wire, supply
  resistance or added decoupling is simulated. The IP draws 25.8 mW in lock at tt (about 14.3 mA at
  1.8 V; 20.9 mW at slow, 31.9 mW at fast), the logic not counted; the oscillator and buffer draw
  up to 10.5 mA at tt (the oscillator bench's ivdd_ma, the largest over its band runs).
- The oscillator's sensitivity to its supply above the loop's bandwidth is the row supply_pushing:
  7.2 to 33 MHz/V at 20 MHz (slow_cold the largest). The varactors' and the bank's biases are
  filtered at 0.8 MHz; below the loop's bandwidth the loop corrects.
- The jitter row assumes a noiseless supply: the model has no supply source. A white supply noise
  from the loop's bandwidth to 75 MHz, turned into phase by the pushing figure, would alone take
  the jitter to the row's 1.5 ps at 2.0 uV/rtHz at slow_cold (3.75 at tt; the tables, "derived").
  That reckoning takes the pushing measured at 20 MHz as flat over the span and the loop as
  removing all of it below its lowest bandwidth; neither is simulated.
  A supply tone of amplitude A at fm above the bandwidth gives sidebands of 20 log10(K A / (2 fm))
  dBc: 1 mV at 20 MHz with K = 33 MHz/V is -62 dBc. The jitter from supply noise goes with its
  density: 1 uV/rtHz would add about 0.67 ps at slow_cold (half of 1.34 ps), 0.95 ps in all with the
  synthesizer's own 0.67 ps. Decouple vdd on chip for a density of that order or less from about
  1 to 75 MHz; how much capacitance that takes depends on the integrator's supply network, which no
  bench here holds.

### The 50 Ohm output

buf50 is an NMOS source follower on tankp (tankn carries a matched dummy gate, so the tank stays
symmetric), its source current a x70 mirror of ib_buf (89.2 uA at tt by the loop bench: about
6.2 mA by the ratio). Its output sits near 0.9 V DC, so it must be AC-coupled off chip into 50 Ohm
(the benches: 10 nF). Its level on 50 Ohm after the coupling, in the band nearest 4.8 GHz at
vtune 0.9 V (vco bench, CI run of 9d8f4d9): 254 mV peak, -1.9 dBm at tt; 201 mV, -3.9 dBm at
slow; 310 mV, -0.2 dBm at fast.

### Start-up and lock

After rst_n rises, the logic waits 288 clk_logic cycles (3.74 to 3.94 us) for the bias and the
oscillator, 25 % over the slowest measured start (2977 ns from pd release at slow_cold, the tables),
searches the band with hold high (at most 954 cycles), releases hold and raises lock once four
count windows agree within +-2 fb edges and the phase check has been clean for twelve windows.
The wait counts from rst_n's release: when pd is used, release pd no later than rst_n.

## Known limits

The pending list holds the temperature_drift row (unmet), the oscillator's range_margin (not
drawn yet) and review L1; every other row of the specification was met in the CI run of 9d8f4d9
(SIGNOFF PASS, 55 min 40 s), where each of the five planted faults is caught.

- **A lock does not hold over the whole temperature range (the fourth review, V2; row
  temperature_drift, unmet).** At a fixed band the oscillator's frequency at a fixed vtune falls
  as the die warms: holding a lock's frequency from -40 to 125 C takes 445.9 mV of vtune at slow
  and 420.6 mV at fast (the oscillator bench at its corner's process and supply, worst band; 22 Dec
  2026, 21:28 to 21:40; the limit is 250 mV). The drift a lock holds inside the window comparator
  (0.45 / 1.35 V less its 10 mV hysteresis) is therefore that of the lock point: a lock left near
  vmid (0.9 V) by the search reaches vth_hi or vth_lo over a swing of about 0.45 V of vtune, roughly
  the whole -40 to 125 C range, and a lock left nearer a threshold sooner. The relock rule then
  steps the band: a 1 us hold at vmid, an output jump of about one band step, lock low for at
  least 421 clk_logic cycles (5.8 us). An integrator whose die swings widely during a burst should
  restart the search (register 0, restart) between bursts at the new temperature. Four attempts
  are recorded in the design notes ("Temperature after lock"); the one that met the row took the
  loop's bandwidth at fast_hot below 2 MHz.
- **Loss of reference.** Lock falls 0.24 to 0.25 us after the reference's last edge (the model at
  five corners, held low and held high) and the loop holds at vmid until it returns; it relocks
  in the same band 6.6 us after the return (register 5 above).

- **Static phase error of the locked loop at slow (review-L1).** The row static_phase_error is
  measured in lock, the pump driving its real filter, with mismatch at five corners, and holds;
  the row locked_phase_error holds for the nominal part. But at slow the locked transistor loop
  sits 11.2 ps from the detector-and-pump bench's zero in lock at 0.9 V (the review asks within
  10): the matching loop still follows vctrl's relaxation after one-sided pulses, so the locked
  offset follows the acquisition's history. Mismatch is not simulated in the locked loop. The
  figures and attempts are in the design notes, "Pump matching (review L1)".
- **The logic has no LVS.** The OpenROAD flow's own `make lvs` fails as installed (KLayout cannot
  read the platform's CDL); no row asks for the logic's LVS and no check stands in. Its DRC (the
  router's, the flow's KLayout deck, antennas) is clean.
- **The logic's power is an estimate**, made at tt only (the row power's corner): OpenSTA on the
  routed design (its clock tree, the repair's buffers and the extraction of its wires) at the
  highest reference, 153.75 MHz (clk_logic 76.875 MHz), its registers' and ports' activity from a
  Verilator run of the locked state and the rest propagated by OpenSTA. The 1.12 mW above is the
  earlier estimate on the synthesised netlist before place and route (CI run of 9d8f4d9).
- **The logic at slow_cold** has no kit library (ss, 1.71 V, -40 C): setup is +0.30 ns at
  ss_n40C_1v60 and +1.21 ns at ss_n40C_1v76, the two libraries that bracket it (bench flow).
- **Pump polarity** is caught by the project's own sign test (`make sign-bench`, tt), not by a
  row of the specification.

Thinnest margins among the met rows (the tables): bandwidth 2.063 MHz at fast_hot against 2 MHz (CI run of f058993; the margin comes from the pump share's measurement on two 40 ps lines, design notes, "The share's held slope");
device voltage 1.919 V at fast_hot against 1.95 V; the output range's low end 4.6 % past 4.68 GHz
at fast (4.466 GHz). (The Kvco and lock-time figures in the rest of this paragraph are of the CI run
of 9d8f4d9, before the oscillator was drawn, and were not rechecked here.) The architecture's Kvco budget of 90 to 150 MHz/V at every lock point (a budget, not a row)
is missed by the model's local slopes at two points: 87.4 MHz/V at fast_hot (band 29, 1.3 V) and
152.3 MHz/V at slow_cold (band 4, 0.5 V), while the oscillator bench's 0.2 V steps and 0.4 V chords
read 92.0 to 139.0; the bandwidth and phase-margin rows, which those points set, hold. The
transistor loop's lock time after the hold release at slow is not printed by its bench (vtune did
not settle within 2 mV before its last window), though the loop locks there (row loop_locks).
