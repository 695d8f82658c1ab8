# pll_ctrl on sky130_fd_sc_hd: the constraints of Powlo's logic, every port stated.
# Units are the kit Liberty's: ns and pF. Read by the OpenROAD flow (flow/pll_ctrl/config.mk) at
# floorplan and again once the clock tree is built (post_cts.tcl), and by the flow bench's own
# timing sessions (sta_corner.tcl).

current_design pll_ctrl

# ---- Clocks ----
# clk = clk_logic = ref/2 from the transistor tspcdiv and its clkbuf: 13.0 ns at the highest reference, 153.75 MHz.
create_clock -name clk -period 13.0 [get_ports clk]
# fb_half = fb/2 = f/64 from the second tspcdiv and its clkbuf, at its fastest over the whole band plan: band 0 at
# fast with vtune at 1.3 V ran at 5.464 GHz (oscillator bench, CI run of bc827f7), 11.7 ns at f/64;
# 11.0 ns (5.82 GHz) leaves 6 % for vtune driven past 1.3 V toward the rail during acquisition.
# Both of its edges clock a counter (rcnt/rgray on the rising, fcnt/fgray on the falling edge).
create_clock -name fb_half -period 11.0 [get_ports fb_half]
# A divided reference has ps of jitter; 0.2 ns covers it and the supply's push on the tspcdiv's edge.
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation: 5 % early and late on cells and nets, as a block is timed at sign-off.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- Port groups ----
set analog_in  [get_ports {win_lo win_hi pe_wide}]
set host_in    [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set async_in   [get_ports {win_lo win_hi pe_wide rst_n}]
set analog_out [get_ports {band[*] hold icp[*] pe_clr}]
set host_out   [get_ports {lock reg_rdata[*]}]

# ---- Drivers ----
# clk and fb_half: each tspcdiv's q leaves through the static clock buffer clkbuf (two inverters;
# its output stage PMOS 5.04 um, NMOS 3.36 um). Measured on the cell (benches/clkbuf_delay.sp,
# `make clkbuf-delay`: ref at 153.75 MHz with 50 ps edges -> tspcdiv -> clkbuf -> 25, 50 and
# 100 fF, 50 fF the design load; ngspice 45, 22 Dec 2026), at slow (ss, 1.71 V, 125 C) and fast
# (ff, 1.89 V, -40 C):
#   output stage's drive, delay slope over 25 to 100 fF: rise 1.23 / 0.89 kOhm, fall 0.90 /
#     0.56 kOhm (slow / fast); the kit's nearest, clkinv_4, is 2.06 / 1.02 kOhm rise and 2.48 /
#     1.06 kOhm fall (its ss_100C_1v60 and ff_n40C_1v95 tables), a little weaker: the safe side
#   its input edge n (10-90 %): falling 0.090 / 0.051 ns (y rises), rising 0.148 / 0.119 ns
#   ref rising edge to n (the source latency up to the output stage): 0.189 / 0.119 ns for y
#     rising, 0.158 / 0.101 ns for y falling
#   for the record, at 50 fF: ref to y 0.289 / 0.186 ns rising, 0.246 / 0.152 ns falling; y's
#     edges 0.154 / 0.109 ns rising, 0.104 / 0.064 ns falling
# fb_half comes from fb through the same tspcdiv and clkbuf.
set_driving_cell -max -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y \
  -input_transition_fall 0.090 -input_transition_rise 0.148 [get_ports {clk fb_half}]
set_driving_cell -min -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y \
  -input_transition_fall 0.051 -input_transition_rise 0.119 [get_ports {clk fb_half}]
set_clock_latency -source -rise -max 0.189 [get_clocks {clk fb_half}]
set_clock_latency -source -fall -max 0.158 [get_clocks {clk fb_half}]
set_clock_latency -source -rise -min 0.119 [get_clocks {clk fb_half}]
set_clock_latency -source -fall -min 0.101 [get_clocks {clk fb_half}]
# The window comparator's output inverters (PMOS 1 um, NMOS 0.5 um) and the phase check's (PMOS
# 2 um, NMOS 1 um) are each about a kit inv_1 (PMOS 1.0 um, NMOS 0.65 um).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $analog_in
# The host's bus and reset: a kit buf_2 each (a host register's output buffer).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_in

# ---- Loads (pF): the receiving gates at about 10 fF/um2 of gate area, plus 0.02 pF of wire ----
# band: the bank's switch (nfet_01v8_lvt W 5, 10, 20, 40, 80 um at L 0.15 for b0 to b4) and its
# bbar inverter
set_load 0.035 [get_ports {band[0]}]
set_load 0.040 [get_ports {band[1]}]
set_load 0.055 [get_ports {band[2]}]
set_load 0.085 [get_ports {band[3]}]
set_load 0.150 [get_ports {band[4]}]
# hold: the pfd's hold inverter and the hold switch's inverter and NMOS gate (W 4 um)
set_load 0.030 [get_ports hold]
# icp: the pump's code inverter and its four pass gates (W 0.5 um each)
set_load 0.030 [get_ports {icp[*]}]
# pe_clr: the phase check's latch NOR, its enable NOR and its clear NMOS
set_load 0.030 [get_ports pe_clr]
# lock and reg_rdata: a host register's input and its wire
set_load 0.020 $host_out

# ---- Port budgets, counted from the mean clock arrival at the registers ----
# (at_mean_arrival gives '-clock clk' before the tree and adds the register nearest the mean
# arrival as -reference_pin once ::clock_tree_built is set: the host shares clk_logic's tree.)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Register bus, launched by a host register on clk_logic: its clock-to-Q at slow (0.6 to 0.9 ns
# for a dfrtp_1 at ss_100C_1v60) and its route, 4.0 ns at most; at least its clock-to-Q at fast,
# 0.2 ns (0.19 ns at ff_n40C_1v95).
set_input_delay {*}$outside -max 4.0 $host_in
set_input_delay {*}$outside -min 0.2 $host_in

# lock and reg_rdata (reg_rdata is a combinational read of reg_addr) are caught by a host register
# on the next edge of clk_logic: 4.0 ns for its route and setup; its hold is met by its own route.
set_output_delay {*}$outside -max 4.0 $host_out
set_output_delay {*}$outside -min 0.0 $host_out

# band, hold, icp and pe_clr go to analog cells that no clock samples. They must have reached them
# within 4.0 ns of clk's edge: clk_logic rises one TSPC stage's and its clkbuf's delay (0.29 ns at slow, 50 fF) after a
# reference edge, and
# the next reference edge, where the pfd acts on hold, comes 6.5 ns after that edge at 153.75 MHz;
# the rest is for the TSPC stage, the wire to the cells and their input inverters.
# 13.0 - 4.0 = 9.0 ns outside.
set_output_delay {*}$outside -max 9.0 $analog_out
set_output_delay {*}$outside -min 0.0 $analog_out

# ---- Asynchronous inputs and the crossing ----
# win_lo, win_hi (the window comparator), pe_wide (the phase check's latch) and rst_n's release
# come at any time: each enters a two-flip-flop synchroniser (rst_n also clears the fb_half
# counters, whose differences alone are used). Each keeps a bound of 2.0 ns from its port to its
# first flip-flop, clock latency aside, so that the synchronisers' resolution time is not spent
# on the wire; no hold check, since the synchroniser resolves either way.
set_input_delay 0.0 -clock clk $async_in
set_max_delay 2.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# fb_half -> clk: the Gray copies rgray and fgray, read by clk through two flip-flops. One bit
# changes per fb_half edge, so the eight bits of a copy must reach their first flip-flops within
# less than one fb_half period (11.0 ns) of each other: a bound of half of it, 5.5 ns from launch
# to capture, clock latency aside, holds the skew below that; no hold check (the synchroniser
# resolves either way).
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks fb_half] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks clk]

# ---- The loss-of-reference watchdog (the fourth review, V1) ----
# Its counter (wdc, ref_gone) and its synchroniser (tg_s1 to tg_s3) and gone_lk run on fb_half's
# rising edge: fb_half's own clock above times them (11.0 ns).
# clk -> fb_half: ctog (one flip-flop, one bit, changing every 4 clk cycles) into the two-flip-flop
# synchroniser tg_s1, tg_s2; and lock (locked) into gone_lk, loaded only at the watchdog's trip,
# when clk has stood still for 16 fb_half cycles and lock is steady. As for the crossing the other
# way: a bound of half an fb_half period, clock latency aside, so that the wire does not spend the
# synchroniser's resolution time; no hold check (the synchroniser resolves either way).
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb_half]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb_half]
# fb_half -> clk: ref_gone sets go_s1 and rg_c asynchronously; its release (ref_gone falling) is
# timed as a recovery and removal at those two flip-flops under the fb_half -> clk bound above
# (5.5 ns; no removal check), and go_s1 -> rg_c is the release's two-flip-flop synchroniser.
# The asynchronous clear of lock and set of hold: rg_c (through rg_rst_n = rstn_i & ~rg_c) clears
# the lock detector's flip-flops and sets hold's. Its release is rg_c's own clk edge: timed as
# clk's recovery and removal at those flip-flops. Its assertion (ref_gone rising, through the set
# arcs of go_s1 and rg_c, the clears of the lock detector and hold's set to the ports lock and
# hold) comes while clk stands still: no clock samples it then, so it has no clock relation to
# time. OpenSTA does not time through set and clear arcs (sta_preset_clear_arcs_enabled is 0 in the
# flow's OpenSTA); it is declared here as well, so that it stays untimed if that changes.
set_false_path -from [get_clocks fb_half] -to [get_ports {lock hold}]
