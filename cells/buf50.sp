* buf50: the 50-Ohm output buffer of the oscillator. An NMOS source follower on tankp drives the
* pad (AC-coupled off chip into 50 Ohm); its source current is a x70 mirror of ib_buf: 7 mA, 12.6 mW
* budget (7.5 mA measured at tt with the bias cell). A dummy of the same device, drain and source at
* vdd, loads tankn with the follower's gate capacitance (82 fF against 80 fF at 4.8 GHz, AC at tt),
* so the tank stays symmetric.
* Ports: vdd vss ib_buf (100 uA sourced in by bias) tankp tankn out (to the pad)
.subckt buf50 vdd vss ib_buf tankp tankn out
XMf vdd tankp out vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 nf=24 ad=17 as=17 pd=30 ps=30   $ follower: gm 52 mS at 7.5 mA, gain 0.62 into 50 Ohm; lvt keeps its source at 0.9 V, 0.6 V above the tail's Vdsat
XMx vdd tankn vdd vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 nf=24 ad=17 as=17 pd=30 ps=30   $ dummy gate load on tankn, same device as XMf, no current
XMd ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ mirror diode, Vov 0.3 V at 100 uA
XMt out ib_buf vss vss sky130_fd_pr__nfet_01v8 W=280 L=0.5 nf=56 ad=41 as=41 pd=90 ps=90   $ follower's current source, x70: 7 mA; Vdsat 0.3 V under a 0.9 V output
Cwo out vss 30f   $ wire load (to the pad)
Cwp tankp vss 5f   $ wire load
Cwn tankn vss 5f   $ wire load
.ends
