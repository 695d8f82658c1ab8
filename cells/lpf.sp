* lpf: third-order passive loop filter of the Powlo synthesizer, MIM capacitors and high-R poly.
* The pump current flows into vctrl: C2 to ground and R1 in series with C1 (the loop's zero);
* R3 then feeds vtune, whose capacitance C3 is the oscillator's varactor load (no capacitor of
* its own here), for the third pole.
* Design point (typical, 4.8 GHz, N = 32, Icp 400 uA, Kvco 120 MHz/V, C3 = 0.3 pF assumed):
*   R1 = 2 pi fc N / (Icp Kvco) = 11.7 kOhm for fc = 2.8 MHz; C1 = 1 / (2 pi R1 fc/5) = 24 pF.
*   C2 and R3 are chosen so that the network's actual poles (which interact: C2, R3 and C3 are
*   coupled) land near 5 fc and 20 fc: C2 = 0.66 pF, R3 = 15 kOhm give poles at 12.7 and 61 MHz,
*   where C2 = 1 pF, R3 C3 = 2.8 ns taken apart gave 10.5 and 76 MHz. Phase margin, detector's
*   half period included: 60 deg at typical; 57 deg at slow (RC x1.32), 60 deg at fast (x0.75);
*   54 deg at slow with the loop gain 25 % high.
* Re-sized for the drawn oscillator (23 Dec 2026). On its extraction vtune carries 530 to 590 fF
*   while the tank oscillates (the model's gate deck, from vtune's settling through R3, at five
*   corners: the varactors' channels and the drawing's vtune line), not 0.3 pF, and the oscillator's
*   lowest Kvco in lock fell to 81 MHz/V (fast_hot, band 22, vtune 1.3 V): the model read phase
*   margin 47.3 deg at slow_cold and bandwidth 1.905 MHz at fast_hot (limits 50 deg, 2 MHz). R3
*   x0.30 puts the third pole back above where 0.3 pF left it, C2 x0.7 moves the second pole up,
*   and R1 x1.21 lifts the loop gain: x1.12 alone read 1.972 MHz at fast_hot (model bench, 23 Dec
*   08:44), since the smaller C2 keeps less of the pump's charge on the filter (cp.share 0.616 ->
*   0.572). Design notes, "Phase margin and bandwidth on the drawn oscillator".
* Total capacitance 24.1 pF (limit 40 pF).
* res_high_po_1p41: R = 230.6 Ohm/um x (l + 0.25 um) + 221 Ohm of heads.
* cap_mim_m3_1: 2 fF/um2 on (w + 0.15 um) x (l + 0.15 um).
* Ports: vctrl (pump node), vtune (to the oscillator and the window comparator), vss.
.subckt lpf vctrl vtune vss
XR1 vctrl vz vss sky130_fd_pr__res_high_po_1p41 l=60.2 mult=1 $ R1 14.2 kOhm: sets fc with Icp 400 uA and the drawn oscillator's Kvco (11.7 kOhm for 120 MHz/V before; x1.21 for the 81 MHz/V lowest lock point at fast_hot and the pump's share on the smaller C2)
XC1 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=13 m=13 $ C1 13 x 1.82 pF = 23.6 pF: zero at fc/5 (0.57 MHz)
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 $ C2 0.46 pF: second pole above 5 fc with the higher crossover (0.66 pF before)
XR3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=18.3 mult=1 $ R3 4.50 kOhm with vtune's 0.55 to 0.6 pF while oscillating: third pole near 20 fc (15 kOhm for 0.3 pF before)
Cw1 vz vss 30f $ wire load: C1 array's bottom plate routing
Cw2 vctrl vss 10f $ wire load: vctrl inside the filter
Cw3 vtune vss 20f $ wire load: vtune run to the oscillator
.ends lpf
