* hold_switch stand-in (behavioural): ideal switch, Ron 1 kOhm, closed while hold > vdd / 2.
.subckt hold_switch vdd vss hold vmid vctrl
Bh hh vss V = v(hold, vss)/v(vdd, vss)
S1 vmid vctrl hh vss hold_sw
.model hold_sw sw(vt=0.5 vh=0.05 ron=1k roff=1e12)
.ends hold_switch
