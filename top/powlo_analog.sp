* powlo_analog: the whole analog loop of Powlo, blocks and coil joined per the architecture ("Loop").
*
* Only instances: the cells come from $SIGNOFF_NETLIST (cells/*.sp as signoff hands them over)
* and the coil's pi model from top/coil.sp, which the deck includes before this file.
*
* Ports, in order:
*   vdd vss              supply 1.8 V and ground
*   pd                   power-down of bias, active high (tied to vss in every deck)
*   ref                  reference, 146.25 to 153.75 MHz, rail-to-rail CMOS
*   hold                 1 = pump off and vctrl held at vmid (band search)
*   b0 b1 b2 b3 b4       band code, b0 the LSB; code 0 is the highest band
*   icp0 icp1 icp2 icp3  pump code, icp0 the LSB; Icp = 50 uA x (1 + code)
*   out                  buffered oscillator into 50 Ohm (AC-coupled off chip)
*   fb                   feedback, f / 32, CMOS
*   clk_logic            ref / 2, the logic's clock
*   fb_half              fb / 2, counted by the logic during band search and lock detect
*   win_lo win_hi        window comparator: vtune below vth_lo, above vth_hi
*   vtune vctrl          filter output (varactors) and pump node, brought out for benches
*   tankp tankn          the tank, brought out for benches
*   pe_clr               in: clears the phase check's latch while high (pll_ctrl, CMOS)
*   pe_wide              out: the phase check's latch, 1 = a detector pulse wider than its width
*                        since the last clear (to pll_ctrl, CMOS)
*
* Loop: ref, fb -> pfd -> cp -> vctrl -> lpf -> vtune -> vco (tank with coil) -> cmldiv_a ->
* cmldiv_b -> cml2cmos -> tspcdiv x3 -> fb.

.subckt powlo_analog vdd vss pd ref hold b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 out fb clk_logic
+ fb_half win_lo win_hi vtune vctrl tankp tankn pe_clr pe_wide

* bias: every reference current and voltage of the loop
xbias vdd vss pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias

* detector, pump, filter and the hold switch on the pump node
xpfd vdd vss ref fb hold up upb dn dnb pfd
xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
xlpf vctrl vtune vss lpf
xhold vdd vss hold vmid vctrl hold_switch

* phase check beside the detector on up and dn (review L7); its NOR loads up and dn equally. A
* second one on upb and dnb, cleared for good and its output open, gives the complements the same
* load, as the pump's dummy NAND does, so each true/complement pair still turns over together
xpc vdd vss up dn pe_clr pe_wide phase_check
xpcd vdd vss upb dnb vdd pe_dummy phase_check

* oscillator: core, bank and varactors; the coil's centre tap at vdd
xvco vdd vss vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
xcoil tankp tankn vdd coil

* output buffer into 50 Ohm
xbuf vdd vss ib_buf tankp tankn out buf50

* divider chain: 2 x 2 (CML) x 8 (TSPC) = 32
xdiva vdd vss vb_div tankp tankn d2p d2n cmldiv_a
xdivb vdd vss vb_div d2p d2n d4p d4n cmldiv_b
xc2c vdd vss d4p d4n d4 cml2cmos
xt1 vdd vss d4 d8 tspcdiv
xt2 vdd vss d8 d16 tspcdiv
xt3 vdd vss d16 fb tspcdiv

* the logic's clock and the counted feedback
xtref vdd vss ref clk_logic tspcdiv
xtfb vdd vss fb fb_half tspcdiv

* window comparator on vtune (after R3-C3)
xwin vdd vss ib_cmp vtune vth_lo vth_hi win_lo win_hi window_comp

.ends powlo_analog
