# behav: the loop on behavioural stand-ins

`loop.sp` is the whole loop at typical with ideal blocks: an XSPICE tri-state detector (reset
through 150 ps, every delay set), an ideal 400 uA pump, the filter at its design values (R1 11.7k,
C1 24p, C2 1p, R3 9.33k into the varactors' 0.3 pF), an ideal hold switch (1 kOhm), and an
oscillator with an ideal /32 as one phase integrator: a unit phasor turning at 2 pi f(vtune) / 32,
f = 4.814 GHz + 120 MHz/V x (vtune - 0.9 V), so the loop starts half a band step (14 MHz) off.
Hold is released at 0.1 us; the deck runs 3 us and prints `locked`, `final_ppm` (fb over the last
60 reference cycles), `phase_error_ps` (last fb edge against the last ref edge), `lock_time_us`
(from the release until vtune stays within 2 mV, about 50 ppm, of its final value) and
`vtune_final_v`.

    ngspice -b behav/loop.sp        # from the project root, about 15 s on one thread

The other files are stand-ins with the cells' own names and ports (`pfd.sp`, `cp.sp`, `lpf.sp`,
`hold_switch.sp`, `bias.sp`, `vco.sp`, `coil.sp`, `buf50.sp`, `cmldiv_a.sp`, `cmldiv_b.sp`,
`cml2cmos.sp`, `tspcdiv.sp`, `window_comp.sp`). A mixed deck takes some blocks from `cells/` and the
rest from here, under `top/powlo_analog.sp`, to swap the transistor blocks in one at a time; the
`vco.sp` stand-in drives the tank with sin(32 theta) of the same phase integrator, so the
transistor dividers see an accurate 4.8 GHz phase. They are never part of a sign-off netlist.
