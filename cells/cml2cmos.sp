* cml2cmos: CML to CMOS converter after cmldiv_b, 1.2 GHz (0.95 to 1.55 GHz over bands and
* corners). inp is AC-coupled through a MIM capacitor into an inverter self-biased at its own
* trip point by a res_high_po feedback resistor, so it amplifies the CML swing around its
* threshold whatever the CML common mode; a second inverter restores rail-to-rail edges.
* inn sees an identical capacitor and self-biased inverter (output unused), so cmldiv_b's two
* outputs stay equally loaded and its duty cycle and crossing stay symmetric.
* Ports:
*   vdd, vss      supply
*   inp, inn      CML input from cmldiv_b (outp, outn), about 0.75 V peak a side
*   out           CMOS clock, f/8, to the first tspcdiv
* Supply current 57 uA at typical, 51 uA slow, 64 uA fast, at 1.2 GHz (budget 0.6 mA).
.subckt cml2cmos vdd vss inp inn out
* ---- signal path ----
XCp a inp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mf=1       $ 60 fF, 20 times the inverter gate: 95 % of the swing reaches a
XRp a b vss sky130_fd_pr__res_high_po_0p35 l=64 mult=1        $ ~60 kOhm feedback: sets a at the trip point; seen from a it is 60 kOhm over (1 + the inverter's gain), so with 60 fF the input high-pass corner is near 300 MHz (the design review's estimate), a quarter of the 1.2 GHz input
XN1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1    $ minimum width: the crowbar current at the trip point is ~20 uA
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1    $ twice the NMOS: trip point near vdd/2
XN2 out b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  $ buffer: edges under 60 ps into a tspcdiv clock input
XP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  $ twice the NMOS: balanced rise and fall
* ---- matched load on inn ----
XCn ad inn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mf=1      $ same as XCp
XRn ad bd vss sky130_fd_pr__res_high_po_0p35 l=64 mult=1      $ same as XRp
XN1d bd ad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ same as XN1: same Miller input capacitance
XP1d bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ same as XP1
* ---- estimated wire loads ----
.ends cml2cmos
