* vco stand-in (behavioural): a phasor turning at 2 pi f / 32 (an accurate phase integrator at
* trap's step) whose phase times 32 drives the tank: tankp, tankn = vdd +- 0.3 sin(32 theta).
* f = 4.814 GHz at code 16 and vtune 0.9 V, 28 MHz a code (code 0 highest), Kvco 120 MHz/V.
.subckt vco vdd vss vtune ib_vco b0 b1 b2 b3 b4 tankp tankn
Rib ib_vco vss 1k
* the varactors' load on vtune, as the filter assumes (C3 = 0.3 pF)
Cvar vtune vss 0.3p
Bcode code vss V = (v(b0,vss) + 2*v(b1,vss) + 4*v(b2,vss) + 8*v(b3,vss) + 16*v(b4,vss))/v(vdd,vss)
Bf fvco vss V = 4.814e9 - 28e6*(v(code,vss) - 16) + 120e6*(v(vtune,vss) - 0.9)
Cx px vss 1p
* a 1 pC kick at start sets the phasor turning; the radial term then holds its length at 1
Ik vss px pulse(0 1m 0 10p 10p 1n 1)
Cy py vss 1p
Bx vss px I = 1p*(-2*pi*v(fvco,vss)/32*v(py,vss) + 1e8*(1 - v(px,vss)^2 - v(py,vss)^2)*v(px,vss))
By vss py I = 1p*( 2*pi*v(fvco,vss)/32*v(px,vss) + 1e8*(1 - v(px,vss)^2 - v(py,vss)^2)*v(py,vss))
* the angle times 32 by five doublings: cos 2a = (c^2 - s^2)/(c^2 + s^2), sin 2a = 2 c s/(c^2 + s^2)
Bc1 c1 vss V = (v(px,vss)^2 - v(py,vss)^2)/(v(px,vss)^2 + v(py,vss)^2 + 1e-12)
Bs1 s1 vss V = 2*v(px,vss)*v(py,vss)/(v(px,vss)^2 + v(py,vss)^2 + 1e-12)
Bc2 c2 vss V = (v(c1,vss)^2 - v(s1,vss)^2)/(v(c1,vss)^2 + v(s1,vss)^2 + 1e-12)
Bs2 s2 vss V = 2*v(c1,vss)*v(s1,vss)/(v(c1,vss)^2 + v(s1,vss)^2 + 1e-12)
Bc3 c3 vss V = (v(c2,vss)^2 - v(s2,vss)^2)/(v(c2,vss)^2 + v(s2,vss)^2 + 1e-12)
Bs3 s3 vss V = 2*v(c2,vss)*v(s2,vss)/(v(c2,vss)^2 + v(s2,vss)^2 + 1e-12)
Bc4 c4 vss V = (v(c3,vss)^2 - v(s3,vss)^2)/(v(c3,vss)^2 + v(s3,vss)^2 + 1e-12)
Bs4 s4 vss V = 2*v(c3,vss)*v(s3,vss)/(v(c3,vss)^2 + v(s3,vss)^2 + 1e-12)
Bc5 c5 vss V = (v(c4,vss)^2 - v(s4,vss)^2)/(v(c4,vss)^2 + v(s4,vss)^2 + 1e-12)
Bs5 s5 vss V = 2*v(c4,vss)*v(s4,vss)/(v(c4,vss)^2 + v(s4,vss)^2 + 1e-12)
Btp tankp vss V = v(vdd,vss) + 0.3*v(s5,vss)
Btn tankn vss V = v(vdd,vss) - 0.3*v(s5,vss)
.ends vco

