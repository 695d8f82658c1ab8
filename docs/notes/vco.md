# Oscillator, coil and 50-Ohm buffer: design notes

Files: `cells/vco.sp`, `top/coil.sp`, `cells/buf50.sp`, `benches/vco.py`. Interfaces as in
`docs/design-notes.md` ("Interfaces between blocks"): ib_vco and ib_buf 100 uA sourced into our
diode-connected NMOS, tank DC level vdd through the coil's centre tap, code 0 the highest band,
frequency rising with vtune.

## Choices

- **Coil** (`top/coil.sp`): 1.5 nH differential (two 0.75 nH halves), series R 2.26 Ohm a half for
  Q = 10 at 4.8 GHz, 100 fF shunt an end. The tail current is fixed (4 mA), so the swing is
  V = (2/pi) I Rp with Rp = Q w L: 1.5 nH gives Rp = 340 Ohm (pair off, AC, tt) in the lowest
  band and 0.85 V there; 1.0 nH gave 0.52 V (see failures). The tank then needs 1.20 to 1.78 pF a
  side, well above the fixed loads (about 0.45 pF a side), so a fixed 360 fF MIM sets code 0.
- **Pair**: nfet_01v8_lvt 60/0.15, gm 21 mS at 2.05 mA (op, tt); gm/2 x Rp = 3.6 in the lowest band.
  lvt keeps the tail node at 0.98 V (tail Vdsat 0.36 V).
- **Tail**: 160/1 against a 4/1 diode, x40: 4.1 mA at tt with the bias cell's ib_vco.
- **Bank**: binary, 18.2 fF a side LSB to 291 fF MSB (515 fF a side in all), each bit two MIMs
  and a differential nfet_01v8_lvt switch sized for Q = 25 (Ron 730 Ohm um measured at Vgs = vdd,
  W = 5 um LSB to 80 um MSB); off, the plates sit at vdd through 20 kOhm res_high_po from a
  per-bit inverter (bbar), so the junctions are reverse biased and the off C is about 1/8 of the
  MIM. Step about 28 MHz against bands 80 to 115 MHz wide: overlap near 70 % everywhere.
- **Varactors**: three pairs of nfet_01v8_lvt inversion-mode varactors (channel on vtune, body
  vss), gates AC-coupled through 250 fF MIMs and biased through 10 kOhm at 0.50, 0.75 and
  1.0 x vdd (res_high_po ladder, 20 uA). Outer groups 17/0.5, middle 14/0.5: the slope in the
  band nearest 4.8 GHz stays within +-5 % over vtune 0.5 to 1.3 V at tt (126, 132, 131,
  121 MHz/V on 0.2 V steps, band 14).
- **Buffer**: nfet_01v8_lvt follower 120/0.15 on tankp, x70 mirror of ib_buf (7.5 mA at tt with
  the bias cell, which gives about 107 uA), pad swing +-0.29 V into 50 Ohm (-0.8 dBm) at code 16.
  The dummy on tankn is the same device with drain and source at vdd: 82 fF against the
  follower's 80 fF (AC at 4.8 GHz); in the transient the two tank halves peak within 4 mV of
  each other (48 mV with no dummy).
- Largest voltage across any device at tt: about 1.3 V (tank 1.23 to 2.25 V a side, tail 0.98 V).

## Measured (signoff sim signoff/powlo.toml vco --corner X; schematic, stub-free bias and divider cells as in the tree)

| figure | tt | slow | fast | wanted |
|---|---|---|---|---|
| fmin_ghz | 4.3687 | 4.1558 | 4.5815 | <= 4.68 (row) |
| fmax_ghz | 5.2624 | 5.0585 | 5.4502 | >= 4.92 (row) |
| overlap_pct | 73 | 69.8 | 72.2 | >= 25 (row) |
| margin_low_pct / margin_high_pct | 6.65 / 6.96 | 11.2 / 2.81 | 2.1 / 10.78 | >= 0.5 (R4) |
| kvco_min / max, MHz/V | 114.8 / 140.8 | 114.7 / 142.9 | 110.6 / 132.6 | 90 to 150 |
| swing_min_mv | 848 | 709 | 1008 | >= 400 |
| band_width_min_mhz (all bands) | 79.5 | 69.1 | 87.9 | >= 72 (budget) |
| band_width_lock_min_mhz (bands holding a lock point) | 93.5 | 94.4 | 89.0 | >= 72 |
| step_ratio_max | 0.276 | 0.31 | 0.282 | <= 0.75 |
| ivdd_ma (vco + buf50) | 11.78 | 11.53 | 12.63 | 11 (budget) |
| vtune_cap_ff (max of 0.5/0.9/1.3 V) | 405 | 409 | 404 | |

vtune's small-signal input capacitance (AC at 1 MHz at the operating point, code 16):
405 / 271 / 149 fF at vtune 0.5 / 0.9 / 1.3 V (tt); 409 / 271 / 151 (slow); 404 / 277 / 161
(fast). The filter's C3 counts it (at most 0.41 pF).

Bench cost: one corner is 2 x 48 transients of 12.5 ns at 4 ps (about 3100 points each) on two
ngspice processes, then 5 more and an AC run: about 300 k points. Measured on this shared
machine (load 6 to 7): tt 691 points a second a process, 4.3 min wall; slow 663, 4.3 min;
fast 568, 5.0 min.

## Design failures and fixes

1. **Inline comments.** `R1 a 0 1k * reason` is an error in ngspice (a `*` only starts a comment at
   the line's start). Fix: device reasons follow `$ ` (ngspice's end-of-line comment).
2. **First cut at 9.4 GHz.** Sized the bank for 1 nH but forgot that the fixed loads (pair, coil,
   divider, buffer, varactors' minimum, bank off) were only 0.57 pF a side against the 1.8 pF the
   tank needed. Fix: a fixed MIM across the tank; then L raised to 1.5 nH (below), which leaves
   only 0.18 pF differential of fixed MIM.
3. **Swing 0.52 V in the lowest band (1 nH).** A wider pair (2x, 5x, lvt) changed nothing: the
   pair already switched its whole 4 mA (fundamental 4.8 mA differential measured), and
   V = (2/pi) I Rp with Rp = 220 Ohm at 4.4 GHz. Fix: L = 1.5 nH (Rp 340 Ohm): 0.85 V at tt,
   0.71 V at slow.
4. **Bank switch Ron.** The first cut took NMOS Ron from a hand value 2x too low; measured
   730 Ohm um (lvt, Vgs = vdd) and resized every switch for Q = 25.
5. **Kvco slope.** Three equal varactor groups at 0.56/0.78/1.0 x vdd gave 110, 131, 131,
   117 MHz/V on 0.2 V steps (ends 15 % under the middle). Making the outer groups larger
   (16/10/16) barely moved the ends; widening the stagger to 0.5/0.75/1.0 x vdd with 17/14/17
   gave 123, 130, 128, 118 MHz/V (+-5 %).
6. **Bench time.** 22 + 40 periods in 16 ns took 5.7 minutes a corner; 14 + 32 periods in
   12.5 ns (settling checks still 10x inside their 0.05 % and 2 % limits) takes 4.3.

## Open

- **Band width at slow (budget, not a row): unmet in the lowest bands.** At slow the lowest band
  (4.16 GHz) is 69.1 MHz wide against 72. Kvco goes as f^3, so across the 4.16 to 5.06 GHz range
  the widths differ 1.8x; the bands that hold a lock point are all wider than 90 MHz. Attempts:
  (1) three equal 14/0.5 groups on 0.56/0.78/1.0 x vdd: 66.8 MHz at slow (Kvco 113 to 133);
  (2) 17/14/17 on 0.5/0.75/1.0 x vdd: 69.1 MHz at slow (Kvco 115 to 143);
  (3) not taken: 4.5 % more varactor would reach 72 MHz but put Kvco at 149 MHz/V at slow's top
  lock band, against the 150 MHz/V limit. The lead may want the budget to read "each band that
  holds a lock point".
- **Supply current** 11.8 mA at tt against 11 mA budgeted (vco 7.2 + buf50 12.6 mW): the bias
  cell delivers about 105 to 107 uA rather than 100 uA, and the x70 buffer mirror follows it.
- The divider load is the current `cells/cmldiv_a.sp` (200 fF MIM into its clock gates); a change
  there moves the band edges a little (fixed MIM XCf can absorb it).
- The coil's parasitic shunt (100 fF an end) and Q are estimates; the kit's MIM model has no
  bottom-plate parasitic, so the drawn bank will add some fixed C (margin 2.8 % at slow's top).
