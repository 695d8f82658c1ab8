* clkbuf: static clock buffer, two inverters, after each TSPC output that clocks the logic
* (ref/2 -> clk_logic and fb/2 -> fb_half; the fourth review's lesser points). The tspcdiv's q is
* a dynamic node, floating while its clock is low and its b node high: here it drives one small
* static gate only, and the logic's clock-tree input (the tree's root buffer, a kit clkbuf_16 of
* 7.4 fF, and the wire from the analog edge to it: 50 fF in all, the design load) is driven by a
* static inverter that holds its level through either clock phase.
* Ports:
*   vdd, vss      supply
*   a             CMOS in: the tspcdiv's q
*   y             CMOS out, the same polarity: to the logic's clock pin
* Delay a -> y and edges on 50 fF at slow and fast: the SDC's clock-source lines
* (flow/pll_ctrl/constraint.sdc), measured by benches/clkbuf_delay.sp.
.subckt clkbuf vdd vss a y
* ---- first inverter: the only load on the dynamic q ----
XP1 n a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1  $ as the tspcdiv's XP4: about 3 fF on q with XN1, less than the kit clkbuf_16 q drove before
XN1 n a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  $ as the tspcdiv's XN4: PMOS/NMOS 1.5, near equal edges on n
* ---- second inverter: the clock-tree input, fan-out 4 from the first ----
XP2 y n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1  $ 4 x XP1: 50 fF rises in 0.13 ns (10-90) at tt, 0.15 ns at slow
XN2 y n vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1  $ 4 x XN1: same fan-out; falls in 0.08 ns at tt (a wider PMOS would load n more)
* ---- estimated wire loads ----
Cw_n n vss 1f         $ wire load between the inverters
Cw_y y vss 2f         $ wire load: the output to the cell's edge
.ends clkbuf
