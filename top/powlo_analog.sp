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
* cmldiv_b -> cml2cmos -> tspcdiv x3 -> fb; ref -> tspcdiv -> clkbuf -> clk_logic and
* fb -> tspcdiv -> clkbuf -> fb_half.
*
* Ammeters: each block's supply comes from vdd through its own 0 V source, vam_BLOCK, so that a
* deck reads each block's current as i(v.XTOP.vam_BLOCK) (the loop bench's power by block). They
* carry no voltage: every block sees vdd. Every connection to vdd inside this subcircuit passes
* through one of them, so their currents sum to the supply's.

.subckt powlo_analog vdd vss pd ref hold b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 out fb clk_logic
+ fb_half win_lo win_hi vtune vctrl tankp tankn pe_clr pe_wide

* bias: every reference current and voltage of the loop
vam_bias vdd vdd_bias 0            $ ammeter: bias
xbias vdd_bias vss pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias

* detector, pump, filter and the hold switch on the pump node
vam_pfd vdd vdd_pfd 0              $ ammeter: pfd and the two phase checks
vam_cp vdd vdd_cp 0                $ ammeter: cp
vam_hold vdd vdd_hold 0            $ ammeter: hold_switch
xpfd vdd_pfd vss ref fb hold up upb dn dnb pfd
xcp vdd_cp vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
xlpf vctrl vtune vss lpf
xhold vdd_hold vss hold vmid vctrl hold_switch

* phase check beside the detector on up and dn (review L7); its NOR loads up and dn equally. A
* second one on upb and dnb, cleared for good and its output open, gives the complements the same
* load, as the pump's dummy NAND does, so each true/complement pair still turns over together
xpc vdd_pfd vss up dn pe_clr pe_wide phase_check
xpcd vdd_pfd vss upb dnb vdd_pfd pe_dummy phase_check

* oscillator: core, bank and varactors; the coil's centre tap at vdd
vam_vco vdd vdd_vco 0              $ ammeter: vco core and bank, and the coil's centre tap (the
*                                    tail's current reaches the tank through it)
xvco vdd_vco vss vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
xcoil tankp tankn vdd_vco coil

* output buffer into 50 Ohm
vam_buf vdd vdd_buf 0              $ ammeter: buf50
xbuf vdd_buf vss ib_buf tankp tankn out buf50

* divider chain: 2 x 2 (CML) x 8 (TSPC) = 32
vam_diva vdd vdd_diva 0            $ ammeter: cmldiv_a
vam_divb vdd vdd_divb 0            $ ammeter: cmldiv_b
vam_c2c vdd vdd_c2c 0              $ ammeter: cml2cmos
vam_tspc vdd vdd_tspc 0            $ ammeter: the five tspcdiv (three here, ref/2 and fb/2 below)
*                                    and the two clock buffers after ref/2 and fb/2
xdiva vdd_diva vss vb_div tankp tankn d2p d2n cmldiv_a
xdivb vdd_divb vss vb_div d2p d2n d4p d4n cmldiv_b
xc2c vdd_c2c vss d4p d4n d4 cml2cmos
xt1 vdd_tspc vss d4 d8 tspcdiv
xt2 vdd_tspc vss d8 d16 tspcdiv
xt3 vdd_tspc vss d16 fb tspcdiv

* the logic's clock and the counted feedback: each TSPC output (dynamic while its clock is low)
* leaves through a static clock buffer before it clocks the logic (the fourth review)
xtref vdd_tspc vss ref clk_q tspcdiv
xtfb vdd_tspc vss fb fbh_q tspcdiv
xbref vdd_tspc vss clk_q clk_logic clkbuf
xbfb vdd_tspc vss fbh_q fb_half clkbuf

* window comparator on vtune (after R3-C3)
vam_win vdd vdd_win 0              $ ammeter: window_comp
xwin vdd_win vss ib_cmp vtune vth_lo vth_hi win_lo win_hi window_comp

.ends powlo_analog
