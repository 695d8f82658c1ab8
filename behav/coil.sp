* coil stand-in (behavioural): 1 nH differential with Q 10 at 4.8 GHz, centre tap at ct.
.subckt coil tankp tankn ct
L1 tankp m1 0.5n
R1 m1 ct 1.5
L2 tankn m2 0.5n
R2 m2 ct 1.5
.ends coil
