* coil: the oscillator's centre-tapped differential spiral, as a pi model (never drawn).
* Ports: tankp, tankn (the two ends, on the oscillator's tank), ct (centre tap, to vdd).
* L = 1.5 nH differential (0.75 nH a half). The tail's 4 mA is fixed, so the swing is set by the
*   tank's parallel resistance, Rp = Q*w*L: V = (2/pi)*I*Rp differential peak. With 1.0 nH the
*   lowest band (4.4 GHz, Rp 220 Ohm with its bank) gave only 0.52 V; 1.5 nH gives Rp 340 Ohm
*   and 0.85 V there, 1.2 V in the top band (tt). The tank then needs 1.20 to 1.78 pF a side
*   for 5.30 to 4.36 GHz, well above the fixed device, coil and wire loads (0.45 pF a side).
* Q = 10 at 4.8 GHz from a series R (w*L/Q a half), so Q grows with f as a real spiral's does
*   in this range; the shunt C is the winding's capacitance to the substrate, about 100 fF an end
*   for a 1.5 nH spiral of about 250 um on the top metals.
.subckt coil tankp tankn ct
L_p tankp mp 0.75n   $ half of the 1.5 nH differential inductance
R_p mp ct 2.262      $ 2*pi*4.8G*0.75n/10: Q = 10 at 4.8 GHz
L_n tankn mn 0.75n   $ the other half
R_n mn ct 2.262      $ Q = 10 at 4.8 GHz
C_p tankp 0 100f     $ winding to substrate, tankp end
C_n tankn 0 100f     $ winding to substrate, tankn end
.ends
