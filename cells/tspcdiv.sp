* tspcdiv: nine-transistor true-single-phase-clock divide-by-2 (positive-edge TSPC flip-flop whose
* inverted output is its own data input). Five instances: three in the feedback chain (up to
* about 1.55 GHz in), ref/2 (154 MHz) and fb/2 (150 MHz).
* No reset: every node is rewritten within one clock cycle (a while clk is low, b on its rising
* edge, q while it is high), so any power-up state falls into the toggling sequence.
* Ports:
*   vdd, vss      supply
*   clk           CMOS clock in
*   q             CMOS output, f/2 (dynamic node: it floats while clk is low and b is high)
* Supply current of the three chain stages together 42 uA at 1.2 GHz in, typical (five
* instances: budget 0.39 mA). Starts dividing from each of the 8 logic states of a, b and q at
* 150 MHz, 1.6 and 2.4 GHz, at tt, slow and fast.
.subckt tspcdiv vdd vss clk q
* ---- stage 1: P-precharged, transparent while clk is low: a = not q ----
XP1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1   $ two PMOS in series: twice the width of the others to pull a up in half a 1.55 GHz period at slow
XP2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1   $ clock switch of the stack, same as XP1
XN1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1    $ pulls a down while q is high
* ---- stage 2: precharged high while clk is low, evaluates b = not a on the rising edge ----
XP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1  $ precharge of b within half a period
XN2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1     $ evaluate stack, twice minimum: discharges b in under 100 ps
XN3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  $ clock foot of the stack, same as XN2
* ---- stage 3: q = not b while clk is high, held while clk is low ----
XP4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1    $ pulls q up; drives the next stage clock (~6 fF)
XN4 q clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1   $ clock switch of the pull-down stack
XN5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1   $ data device of the pull-down stack, same as XN4
* ---- estimated wire loads ----
Cw_a a vss 1f         $ wire load
Cw_b b vss 1f         $ wire load
Cw_q q vss 2f         $ wire load: output and the feedback to stage 1
Cw_clk clk vss 1f     $ wire load
.ends tspcdiv
