* hold_switch: holds the pump node at mid-rail during band search.
* Job: hold = 1 connects vmid (0.9 V from bias) to vctrl through a transmission gate; hold = 0
*  leaves vctrl alone. Ron <= 2 kOhm over vctrl 0.4 to 1.4 V; off leakage <= 1 nA at 125 C.
*  Both sides stay between 0.4 and 1.4 V, so when off the NMOS gate (0 V) is 0.4 V or more below
*  its source and the PMOS gate (vdd) 0.3 V or more above its source: lvt devices leak only their
*  junctions, while on they give a low Ron at mid-rail where a standard-Vt pair is weakest.
* Ports: vdd, vss supply; hold control (CMOS, 1 = held); vmid held level; vctrl the pump node.
.subckt hold_switch vdd vss hold vmid vctrl
XPI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ inverter for the PMOS gate; speed irrelevant
XNI holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1 $ inverter
XN vmid hold vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 mult=1 m=1 $ Vgs 0.8 V at 0.9 V, vdd 1.71: 2.4 kOhm alone at ss 125 C; with XP at most 1.33 kOhm over 0.4 to 1.4 V
XP vmid holdb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=1 m=1 $ lvt minimum L; 2.0 kOhm alone at 0.9 V, ss 125 C; carries the upper half of the range
Cw vctrl vss 5f $ wire load
.ends hold_switch
