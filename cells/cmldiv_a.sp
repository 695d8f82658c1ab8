* cmldiv_a: first divide-by-2 of the feedback chain, 4.8 GHz in (3.9 to 6.0 GHz over bands and
* corners), 2.4 GHz out. Tail-less static CML master-slave flip-flop with its inverted output fed
* back to its input; PMOS triode loads, nfet_01v8_lvt pairs.
* The tank sits at vdd (its coil's centre tap), so the clock reaches the clock transistors through
* MIM coupling capacitors, and their gates are biased at vb_div (a diode-connected nfet_01v8_lvt
* replica in bias, 50 uA per um of width) through res_high_po: the clock transistors are
* class-AB current switches whose quiescent current tracks the replica over corners.
* Ports:
*   vdd, vss      supply
*   vb_div        clock-gate bias from bias (about 0.8 V)
*   inp, inn      clock from the tank (tankp, tankn), DC level vdd, >= 200 mV peak a side
*   outp, outn    CML output, f/2, about 0.6 V peak a side, to cmldiv_b's coupling capacitors
* Supply current 1.43 mA at typical, 1.22 mA slow, 1.71 mA fast (budget 3 mA). Input load
* 26 to 28 fF a side over 4 to 6 GHz and corners, wire loads included, with 7.5 to 9.4 kOhm
* of loss (budget 40 fF). Divides 3.8 to 6.2 GHz with 200 mV a side at tt, slow and fast
* (benches/chain.py), and with vb_div from 0.7 to 0.9 V at tt.
.subckt cmldiv_a vdd vss vb_div inp inn outp outn
* ---- clock coupling and bias ----
XCp cp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1  $ 200 fF against ~25 fF of gates: 89 % of the tank swing reaches cp; bottom plate (c1) on the tank side
XCn cn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1  $ same as XCp, keeps tankn loaded as tankp
XRp vb_div cp vss sky130_fd_pr__res_high_po_0p35 l=20 mult=1  $ ~19 kOhm: with 200 fF the bias corner is 42 MHz, two decades under the clock
XRn vb_div cn vss sky130_fd_pr__res_high_po_0p35 l=20 mult=1  $ same as XRp
* ---- master latch: tracks on cp, holds on cn; its input is the slave's output, inverted ----
XM5 sme cp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1  $ clock switch: ~0.35 mA average at vb_div; L minimum for speed
XM6 smh cn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1  $ hold switch, same as XM5
XM1 mn outn sme vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1  $ tracking pair: gm twice the cross pair, the latch follows its input
XM2 mp outp sme vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1  $ tracking pair, same as XM1
XM3 mn mp smh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1  $ cross pair: half the tracking pair, sets self-oscillation near 3 GHz (6 GHz in)
XM4 mp mn smh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1  $ cross pair, same as XM3
XL1 mp vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1  $ triode load, gate at vss: ~1 kOhm, loop gain > 1 at 0.7 mA a latch
XL2 mn vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1  $ triode load, same as XL1
* ---- slave latch: tracks on cn, holds on cp ----
XS5 sse cn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1  $ clock switch, same as XM5
XS6 ssh cp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1  $ hold switch, same as XM5
XS1 outn mp sse vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1  $ tracking pair, same as XM1
XS2 outp mn sse vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1  $ tracking pair, same as XM1
XS3 outn outp ssh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1  $ cross pair, same as XM3
XS4 outp outn ssh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1  $ cross pair, same as XM3
XL3 outp vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1  $ triode load, same as XL1
XL4 outn vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1  $ triode load, same as XL1
* ---- estimated wire loads ----
.ends cmldiv_a
