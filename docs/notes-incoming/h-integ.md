# Static clock buffers, their delay in the constraints, and the logic's power from the routed design

The fourth review's lesser points on clk_logic and fb_half and on the logic's power. All runs
22 Dec 2026 in the worktree of branch h-integ.

## clkbuf (cells/clkbuf.sp): choices, with their reasons
clk_logic and fb_half were the tspcdiv's q, a dynamic node that floats while the TSPC's clock is
low, driving the logic's clock tree. Each now leaves through clkbuf, two static inverters, in
top/powlo_analog.sp (xbref after xtref, xbfb after xtfb; the tspcdiv outputs are the inner nodes
clk_q and fbh_q; the ports and their order unchanged). Its current runs through the TSPC ammeter
vam_tspc (the loop bench's `tspc` share now holds the two buffers).
- First inverter PMOS 1.26 um, NMOS 0.84 um (the tspcdiv's own output devices): about 3 fF on q,
  less than the kit clkbuf_16 (7.4 fF) that q drove before as the tree's root.
- Second inverter PMOS 5.04 um, NMOS 3.36 um: fan-out 4 from the first; the design load is 50 fF
  (the tree's root buffer and the wire from the analog edge).
- Measured (benches/clkbuf_delay.sp, `make clkbuf-delay`: ref at 153.75 MHz, 50 ps edges ->
  tspcdiv -> clkbuf -> 25, 50, 100 fF; ngspice 45, kit schematics, 19:46):

| figure (50 fF) | slow (ss, 1.71 V, 125 C) | tt | fast (ff, 1.89 V, -40 C) |
|---|---|---|---|
| ref -> q (tspcdiv), rise / fall, ns | 0.113 / 0.063 | 0.090 / 0.045 | 0.076 / 0.034 |
| q -> y (clkbuf), rise / fall, ns | 0.176 / 0.183 | 0.139 / 0.144 | 0.110 / 0.118 |
| ref -> y, rise / fall, ns | 0.289 / 0.246 | 0.229 / 0.189 | 0.186 / 0.152 |
| y 10-90 %, rise / fall, ns | 0.154 / 0.104 | 0.130 / 0.078 | 0.109 / 0.064 |
| output stage's drive (delay slope 25 to 100 fF), rise / fall, kOhm | 1.23 / 0.90 | 1.07 / 0.69 | 0.89 / 0.56 |

  The rise is about 1.5 times slower than the fall (PMOS/NMOS 1.5); the duty-cycle shift,
  about 40 ps, is nothing against the 11 ns fb_half period whose both edges count.
- The SDC (flow/pll_ctrl/constraint.sdc, clock-source lines only) now states this: driving cell
  sky130_fd_sc_hd__clkinv_4 on clk and fb_half (the kit's nearest drive, a little weaker at both
  corners: 2.06 / 2.48 kOhm at ss_100C_1v60 and 1.02 / 1.06 kOhm at ff_n40C_1v95, rise / fall),
  with the measured input edge of the output stage (-max slow, -min fast), and the source latency
  from ref's edge to that stage's input (0.189 / 0.158 ns max, 0.119 / 0.101 ns min, y rising /
  falling). It was an inv_1 with no latency.
- Benches: fit.py's chain deck (model and loop benches) and noise.py's chain list put the clock
  buffer after the fb/2 tspcdiv (its nodes enter the chain's noise deck; fb is not changed: the
  buffer loads fb_half, not fb). The model fits no delay from ref to clk_logic or from fb to
  fb_half (the model toggles clk and fb_half on the edges themselves), so no fit changed. The chain
  fixtures (benches/fixtures/divider_chain.sp, chain and chain_sine benches) build fb_half only
  as fb's load and never read it: left unchanged (the chain benches have no cell list naming
  clkbuf). No other deck rebuilds clk_logic (sign.sp and the detector-and-pump fixture have no
  dividers; looptran.py takes powlo_analog whole).

## The logic's power from the routed design (benches/logic_power.py)
Before: Yosys's own netlist before place and route, no tree or wires, at 76.9 MHz with activity
at 150 MHz: 1.12 mW at tt (CI run of 9d8f4d9). Now, in the bench's own folder:
1. the logic's OpenROAD flow (flow/pll_ctrl/config.mk, 2 threads, WORK_HOME in the folder);
2. power_tb (Verilator) at fref 153.75 MHz (a new optional FREF argument), 4096 locked cycles;
3. the VCD's bits as a Tcl array by RTL name; OpenSTA in OpenROAD reads 6_final.odb (the
   written Verilog leaves out the antenna diodes that 6_final.spef names), the tt Liberty and
   6_final.spef, creates both clocks at 13.008 ns (76.875 MHz) with propagated trees, and sets
   each activity on the pin that drives the routed net of that name (the flow keeps the RTL's
   register names), the rest propagated; report_power's Total is logic_mw.
The loop bench runs it beside its transistor deck at tt only (POWER_CORNERS in benches/loop.py):
row power is judged at tt, and a flow at each of three corners would add 2 threads for about
6 minutes at each. At slow and fast it prints no logic_mw and no power_mw and says so in its log;
power_transistors_mw is printed at every corner as before. `make logic-power` runs the same steps
into build/logic_power (LOGIC_POWER_CORNER picks the Liberty).

Figure, developed on the routed design of the first full `make logic-power` attempt (tt, RTL of
h-logic's dc47512 merged; its steps 2 to 4 run by hand on that flow's result, 20:36): **2.360 mW** (internal 1.736, switching 0.624, leakage 7.8 nW; sequential 1.006, combinational 0.369, clock tree 0.985 mW); 316 of 1847 driven nets
and 16 of 16 input ports from the Verilator run. The routed flow's own default activity gave
2.19 mW (flow bench below). **`make logic-power` end to end on the final merge (h-logic's 848828a,
tt, 20:51 to 20:57): logic_mw 2.451 mW** (internal 1.737, switching 0.714 mW, leakage 8.0 nW);
2487 cells, 1957 nets in the extraction, 332 of 1957 driven nets from the Verilator run (17.0 %);
the flow 326 s, the whole estimate 343 s.

Cost for docs/cost.md: the flow 5.5 to 6 minutes wall on 2 threads (about 11 to 12 CPU-minutes)
once a loop-bench run, at tt, at nice 19 beside the transistor deck's two ngspice processes; the
Verilator build and run and OpenSTA about half a minute more on one core.

## Design failures, with cause and fix
- power.tcl, first version read 6_final.v with sta: read_spef warned that ANTENNA_* instances and
  nets were not found (the written Verilog has no antenna diodes). Fix: read 6_final.odb in
  OpenROAD; the bench now fails on any 'not found' from the extraction.
- `get_nets -of_objects` on an unconnected output pin returns NULL, not an empty list: get_full_name
  then stopped the session (STA-2204). Fix: skip NULL.
- power_tb after the logic bench's Corner gained the phase check's width and reset pulse: left at
  zero the phase check was always set and no lock came (found here and by h-logic the same day;
  fixed the same way on both branches, merged).

## Runs
- `make clkbuf-delay` (slow, fast; tt by hand with the same deck), 19:46: the table above.
- `signoff sim signoff/powlo.toml model --corner tt` at 1bfbc3b, 20:04 to 20:21 (17 minutes): the
  chain fit with the buffer ran (div.delay_s 0.686 ns); rows jitter 0.7152 ps, bandwidth 2.2115
  MHz, phase_margin 56.42 deg, lock_time 20.8967 us, relock_time 1.2042 us, relock_keeps_band 0,
  jitter_stretch 0.7152 ps, phase_noise_1mhz -104.93 dBc/Hz: met on the schematic;
  ref_loss_detect not measured (no ref_loss_us printed: the model's case is h-model's, not on
  this branch).
- `make -s flow-bench` at the merge of h-logic's 848828a with these SDC lines, 20:40 to 20:49:
  setup 0.7773 ns (slow), hold 0.1397 ns (fast), drc 0, KLayout 0, antenna 0; setup at fast
  1.3977, hold at slow 0.3613; ss_n40C_1v60 -0.3353 ns, ss_n40C_1v76 +0.8309 ns (beside the rows;
  h-logic reported -0.1296 at ss_n40C_1v60 on 0878597 with the old inv_1 lines); 2487 cells
  (518 tap), 19 365 um2, 50.5 %; power at default activity 2.19 mW tt.
- Not run: the loop bench (its 30-minute transistor deck with the flow beside it) at any corner;
  the chain benches; any whole sign-off run.

## Open
- ss_n40C_1v60 setup (slow_cold's lower bracket) went from -0.13 to -0.34 ns with the clock
  source lines: the clkinv_4 driver and the source latency move the register-read path against
  its port budget; not a row, but worth a look by the logic's owner.
- The loop bench with the routed estimate has not run: its power_mw at tt is unverified.

## Proposed review-table lines
| clk_logic and fb_half dynamic TSPC nodes on the clock tree (fourth review, lesser) | cells/clkbuf.sp after xtref and xtfb; make clkbuf-delay at slow and fast; the SDC's clock-source lines; model bench at tt | ref -> clk_logic 0.289 / 0.186 ns (slow / fast, 50 fF), edges 0.15 / 0.11 ns; model rows at tt met; flow bench setup 0.7773 ns, hold 0.1397 ns, 0 DRC | h-integ, 22 Dec 2026 |
| logic power before place and route at 150 MHz (fourth review, lesser) | benches/logic_power.py on the routed design (flow, extraction, Verilator activity at 153.75 MHz), in the loop bench at tt | 2.451 mW at tt (make logic-power, 20:57; was 1.12 mW before place and route) | h-integ, 22 Dec 2026 |
