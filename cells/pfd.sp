* pfd: true-single-phase-clock phase-frequency detector of the Powlo synthesizer.
* Two dynamic D flip-flops with D = 1, clocked by ref and by fb, are cleared together through a
* delayed AND of their states (a NAND, two inverters of L 0.25 um and a NAND) so that a
* zero phase error still gives both pumps a full-height pulse: no dead zone. hold = 1 holds both
* flip-flops cleared, so the pump stays off while the logic searches the band.
* Each state drives its pump pair as a true/complement pair: from a = not q, the true path runs
* through an always-on transmission gate and the complement path through an inverter of the same
* delay, each into an equal final inverter, so the pump's complementary switches turn over together.
* Ports: vdd vss supply; ref, fb CMOS inputs (rising edges compared); hold (1 = pump off);
*        up = 1 while ref leads fb (pump sources into vctrl), upb its complement;
*        dn = 1 while fb leads ref (pump sinks from vctrl), dnb its complement.
* Flip-flop (ref side; the fb side is the same with fb, qd):
*   stage 1  n1 = 1 while clock low and rst low (precharge); cleared by rst
*   stage 2  n2 = NAND(n1, clock): falls on the clock's rising edge when n1 = 1
*   stage 3  q  = 1 from n2's fall; held while the clock is low; cleared by rst
.subckt pfd vdd vss ref fb hold up upb dn dnb

* ---------------- ref flip-flop ----------------
XU1 au1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ rst off-switch of the precharge; minimum, node is light
XU2 nu1 ref au1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge n1 while ref is low
XU3 nu1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ clear n1: rst wins over a slow precharge
XU4 nu2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND pull-up, ref low
XU5 nu2 nu1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND pull-up, n1 cleared (makes n2 static)
XU6 nu2 nu1 bu1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 $ NAND series pair, 2x for a fast fall of n2
XU7 bu1 ref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 $ (the fall of n2 sets the up edge)
XU8 qu nu2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ q rises as n2 falls: the up edge, sized for speed
XU9 qu nu2 cu1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ q pull-down while ref high and n2 high
XU10 cu1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ (series with the above; keeps q while ref is low)
XU11 qu rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ clear q by rst whatever ref is doing

* ---------------- fb flip-flop ----------------
XD1 ad1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ as XU1
XD2 nd1 fb ad1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ as XU2
XD3 nd1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as XU3
XD4 nd2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ as XU4
XD5 nd2 nd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ as XU5
XD6 nd2 nd1 bd1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 $ as XU6
XD7 bd1 fb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 $ as XU7
XD8 qd nd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ as XU8
XD9 qd nd2 cd1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as XU9
XD10 cd1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as XU10
XD11 qd rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ as XU11

* ---------------- reset: rst = delayed (qu AND qd) OR hold ----------------
XR1 nr qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND(qu, qd): minimum, loads q lightly
XR2 nr qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND(qu, qd)
XR3 nr qu br1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND series pair
XR4 br1 qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND series pair
XR5 d1 nr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 $ delay inverter: L 0.25 um for about 50 ps a stage
XR6 d1 nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 $ delay inverter
XR7 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 $ delay inverter
XR8 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 $ delay inverter
XR9 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ hold inverter, static input
XR10 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ hold inverter
XR11 rst d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ rst = NAND(d2, holdb): drives six clear gates
XR12 rst holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ hold = 1 forces rst high
XR13 rst d2 br2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ NAND series pair
XR14 br2 holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ NAND series pair

* ---------------- up / upb drivers ----------------
* a = not q; up = INV(TG(a)), upb = INV(INV(a)): both outputs leave equal final inverters, so their
* edges have the same rate, and the TG's delay matches the inverter's, so they cross together
XO1 au qu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ first buffer off the dynamic node, drives 24 um
XO2 au qu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ first buffer
XO3 cu vdd au vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ always-on TG, true path: delay of XO5/XO6
XO4 cu vss au vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ always-on TG, PMOS half
XO5 du au vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 $ complement path inverter, same load as the TG
XO6 du au vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ complement path inverter
XO7 up cu vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ final inverter: about 120 fF of pump gates, 45 ps edges
XO8 up cu vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ final inverter
XO9 upb du vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ final inverter, equal to XO7
XO10 upb du vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ final inverter, equal to XO8

* ---------------- dn / dnb drivers ----------------
XP1 ad qd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ as XO1
XP2 ad qd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ as XO2
XP3 cd vdd ad vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ as XO3
XP4 cd vss ad vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ as XO4
XP5 dd ad vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 $ as XO5
XP6 dd ad vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ as XO6
XP7 dn cd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ as XO7
XP8 dn cd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ as XO8
XP9 dnb dd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 $ as XO9
XP10 dnb dd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ as XO10

* ---------------- wire loads ----------------
Cw1 rst vss 5f $ wire load: rst runs to both flip-flops
Cw2 up vss 10f $ wire load: to the pump
Cw3 upb vss 10f $ wire load: to the pump
Cw4 dn vss 10f $ wire load: to the pump
Cw5 dnb vss 10f $ wire load: to the pump
.ends pfd
