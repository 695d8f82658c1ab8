* cmldiv_b: second divide-by-2 of the feedback chain, 2.4 GHz in (1.95 to 3.0 GHz over bands and
* corners), 1.2 GHz out. The same tail-less static CML master-slave flip-flop as cmldiv_a at half
* its widths: its clock (cmldiv_a's output, about 0.6 V peak a side at a common mode near 1.4 V)
* is large and slow, so half the current holds the same swing and the same margin.
* Clock through MIM coupling capacitors, gates biased at vb_div through res_high_po.
* Ports:
*   vdd, vss      supply
*   vb_div        clock-gate bias from bias (about 0.8 V)
*   inp, inn      clock from cmldiv_a (outp, outn)
*   outp, outn    CML output, f/4, about 0.75 V peak a side, to cml2cmos
* At tt, 2.4 GHz in at 0.6 V peak a side, cml2cmos's input as load: supply current 0.63 mA on this
* schematic, 0.75 mA drawn (extracted, budget 2 mA); input load a side 10.6 fF and 45 uS here,
* 17.3 fF and 43 uS drawn (design notes, "Schematic against extracted, side by side").
.subckt cmldiv_b vdd vss vb_div inp inn outp outn
* ---- clock coupling and bias ----
XCp cp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1          $ 100 fF against ~12 fF of gates: 89 % of the swing reaches cp
XCn cn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1          $ same as XCp, keeps both outputs of cmldiv_a loaded alike
XRp vb_div cp vss sky130_fd_pr__res_high_po_0p35 l=20 mult=1  $ ~19 kOhm: with 100 fF the bias corner is 84 MHz, over a decade under the clock
XRn vb_div cn vss sky130_fd_pr__res_high_po_0p35 l=20 mult=1  $ same as XRp
* ---- master latch: tracks on cp, holds on cn; its input is the slave's output, inverted ----
XM5 sme cp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1     $ clock switch: ~0.16 mA average at vb_div, half of cmldiv_a; w 5, tried for a lower source resistance, took slow sensitivity from 65 to 95 mV
XM6 smh cn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1     $ hold switch, same as XM5
XM1 mn outn sme vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1    $ tracking pair: gm twice the cross pair, the latch follows its input
XM2 mp outp sme vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1    $ tracking pair, same as XM1
XM3 mn mp smh vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1    $ cross pair: half the tracking pair
XM4 mp mn smh vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1    $ cross pair, same as XM3
XL1 mp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1       $ triode load, gate at vss: ~2 kOhm, twice cmldiv_a for half the current
XL2 mn vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1       $ triode load, same as XL1
* ---- slave latch: tracks on cn, holds on cp ----
XS5 sse cn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1     $ clock switch, same as XM5
XS6 ssh cp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1     $ hold switch, same as XM5
XS1 outn mp sse vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1    $ tracking pair, same as XM1
XS2 outp mn sse vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1    $ tracking pair, same as XM1
XS3 outn outp ssh vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1  $ cross pair, same as XM3
XS4 outp outn ssh vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1  $ cross pair, same as XM3
XL3 outp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1     $ triode load, same as XL1
XL4 outn vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1     $ triode load, same as XL1
.ends cmldiv_b
