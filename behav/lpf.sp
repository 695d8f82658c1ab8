* lpf stand-in (behavioural): the filter at the design values with ideal R and C.
* Zero at fc/5 (R1 C1), pole at 5 fc (C2), pole at 20 fc (R3 with the varactors' 0.3 pF, which
* the vco stand-in carries, as the oscillator does: R3 x 0.3 pF = 2.8 ns).
.subckt lpf vctrl vtune vss
C2 vctrl vss 1p
R1 vctrl nz 11.7k
C1 nz vss 24p
R3 vctrl vtune 9.33k
.ends lpf
