# Incoming notes: the oscillator's range for the drawing (row range_margin) and the band plan

For the oscillator's section of the design notes ("The oscillator, the coil and buf50"). All runs
23 Dec 2026 (UTC), on the schematic of cells/vco.sp with its wire loads (15 fF a side on tankp and
tankn), the dividers extracted where the bench asks (`make gds`). "osc": `signoff sim
signoff/vco.toml osc --corner X` (benches/osc.sp); "vco": `signoff sim signoff/powlo.toml vco
--corner X`; "model": `signoff sim signoff/powlo.toml model --corner X`. "Scratch": the osc bench's
own deck (signoff's corner header, its .spiceinit, its fixtures) cut down to code 0 at vtune 1.3 V
and code 31 at 0.5 V (the range's two ends), with sizes changed in a copy of the cell; under /tmp,
not committed.

## Choices (bank and fixed MIM)

- **The bank sets the range; the corners spread it.** The kit's MIM has 2.0 fF/um2 nominal, 11 %
  less at cap low (fast, fast_hot) and 11 % more at cap high (slow, slow_cold). The bank and the
  fixed MIM are all MIM, so the whole tuning curve slides with the corner: the lowest band must
  reach 4.50 GHz at fast (MIMs small) and the highest 5.11 GHz at slow (MIMs large, ss at 125 C)
  for 3.8 % at each end. The fixed MIM moves both ends together, so only the bank's ratio of
  on to off capacitance serves both: the bank grows and the fixed MIM shrinks to hold the middle.
- **Bank**: binary, LSB 23.9 fF a side to MSB 384 fF (square MIMs, w = l = 3.31, 4.75, 6.78, 9.65,
  13.71 um), 744 fF a side in all against 559 before (x1.33). Switches lvt, W in proportion to the
  bit's C (fingers 3.4 um: 6.8, 13.6, 27.2, 54.4, 108.8 um on nf 2 to 32), Ron 730 Ohm um, so each
  bit's Q = 2/(w C Ron) = 26 at 4.8 GHz (25 before). Binary steps kept: the LSB steps about 34 MHz
  at tt against bands 77 MHz wide or more where a lock point lies (band_width_lock_min_mhz, vco
  at five corners below).
- **Fixed MIM** 12.63 um square, 327 fF differential (343 fF before): balances fast's low end
  against slow's high end and puts 4.8 GHz at vtune 0.9 V at tt (band 12, 4.799 GHz at 0.9 V).
- **No varactor touched**: Kvco at a given frequency depends only on the tank's total capacitance
  there and the varactors' slope, both unchanged, so the loop's Kvco budget stays where it was.
- **No device added or removed, no net changed**: the drawing's device list and nets stand; only
  w/l of the ten bank MIMs and the fixed MIM, and W/ad/as of the five switches changed (pd/ps kept:
  the fingers' ends, not their width).

New sizes (for the layout's size table):

| device | was | now | value |
|---|---|---|---|
| XCp0, XCn0 | w 3.0 l 2.67 | w 3.31 l 3.31 | 23.9 fF each |
| XCp1, XCn1 | w 4.3 l 3.87 | w 4.75 l 4.75 | 48.0 fF |
| XCp2, XCn2 | w 6.0 l 5.7 | w 6.78 l 6.78 | 96.0 fF |
| XCp3, XCn3 | w 8.5 l 8.19 | w 9.65 l 9.65 | 192 fF |
| XCp4, XCn4 | w 12.1 l 11.66 | w 13.71 l 13.71 | 384 fF |
| XS0 | W 5 nf 2 ad/as 0.7 | W 6.8 nf 2 ad/as 0.99 | Ron 107 Ohm |
| XS1 | W 10 nf 4 ad/as 1.4 | W 13.6 nf 4 ad/as 1.97 | 54 Ohm |
| XS2 | W 20 nf 8 ad/as 2.9 | W 27.2 nf 8 ad/as 3.94 | 27 Ohm |
| XS3 | W 40 nf 16 ad/as 5.8 | W 54.4 nf 16 ad/as 7.89 | 13 Ohm |
| XS4 | W 80 nf 32 ad/as 11.6 | W 108.8 nf 32 ad/as 15.78 | 6.7 Ohm |
| XCf | w = l 12.94 | w = l 12.63 | 327 fF differential |

(L 0.15 and pd/ps of every switch unchanged; MIM values at the kit's nominal, 2 fF/um2 on
(w + 0.15)(l + 0.15).)

## The trim law (for the integrator, once the extraction exists)

Wiring added on tankp and tankn is a fixed capacitance to ground; the fixed MIM is differential,
so 10 fF a side of wiring is taken back by 5 fF of XCf at nominal: with Cadd the wiring a side
above the schematic's 15 fF (in fF),

    (w + 0.15)^2 = 163.2 - Cadd / 4     (w = l of XCf in um; about 0.10 um less per 10 fF a side)

Measured (scratch, the osc deck's two ends, cell of 3c5f4a8, 01:35 to 01:37), GHz, fmax / fmin:

| corner | as drawn today (15 fF, w 12.63) | +30 fF a side, w 12.33 | +60 fF a side, w 12.02 |
|---|---|---|---|
| tt | 5.3415 / 4.2202 | 5.3431 / 4.2221 | 5.3450 / 4.2239 |
| slow | 5.1510 / 4.0064 (high end 4.69 %) | 5.1604 / 4.0119 (4.89 %) | 5.1700 / 4.0172 (5.08 %) |
| fast | 5.5110 / 4.4373 (low end 5.19 %) | 5.5040 / 4.4342 (5.25 %) | 5.4974 / 4.4311 (5.32 %) |
| fast_hot | 5.4447 / 4.4054 (5.87 %) | 5.4378 / 4.4020 (5.94 %) | 5.4313 / 4.3987 (6.01 %) |
| slow_cold | 5.2155 / 4.0271 (6.01 %) | 5.2261 / 4.0337 (6.22 %) | 5.2366 / 4.0399 (6.44 %) |

The law holds tt's ends within 0.04 % for 30 fF. Over the corners the ends move by 0.1 to 0.2 %
per 30 fF, each way that helps: the wiring is corner-free metal where the MIM it replaces moves
11 % with the cap corner, so at fast the tank gains a little and at slow it loses a little. The
same law on the first cell (XCf 12.54, cell of 5b8f4e7, 01:02 to 01:04): +30 fF and w 12.24: fast
4.4445 / 5.5224 (4.4479 / 5.5300 before), slow 4.0220 / 5.1806 (4.0168 / 5.1716 before).

What the trim cannot take back: capacitance on the bank's plates (xp0..xp4, xn0..xn4), for example
a MIM's bottom plate on the switch side. It adds to each off bit and not to an on one, so it lowers
the top of the range alone: 2 % of each bank MIM from its plate node to vss (about 15 fF a side in
all) moved slow's fmax 5.1510 -> 5.1285 GHz (high end 4.69 -> 4.24 %) with fast's fmin unchanged
(scratch, 01:37). So the drawing should put each bank MIM's bottom plate on the tank side and keep
the switch-side routes short; what remains there is paid out of the high end's 0.9 % above 3.8 %.

## Band plan

4.8 GHz at vtune 0.9 V at tt: band 12, 4.751 / 4.776 / 4.799 / 4.822 / 4.844 GHz at vtune 0.5 /
0.7 / 0.9 / 1.1 / 1.3 V (vco at tt, cell of 3c5f4a8, 01:28 to 01:38); Kvco 126, 116, 113, 110 MHz/V
on its 0.2 V steps. With the fixed MIM at 12.54 um the same band gave 4.814 GHz at 0.9 V (4.8 GHz
at 0.78 V; vco at tt, cell of 5b8f4e7, 00:57 to 01:08), so the fixed MIM grew 0.09 um.

## The oscillator's other rows and the model (cell of 3c5f4a8)

vco bench (rows of the synthesizer's oscillator bench), before -> now; "before" is the datasheet's
extracted column (CI run of 9d8f4d9):

| figure | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|
| range_low, fmin_ghz (<= 4.68) | 4.2066 | 3.9947 | 4.4219 | 4.3901 | 4.0147 |
| range_high, fmax_ghz (>= 4.92) | 5.3150 | 5.1246 | 5.4833 | 5.4176 | 5.1877 |
| band_overlap, overlap_pct (>= 25) | 69.17 -> 60.54 | 66.62 -> 56.16 | 70.40 -> 62.97 | 67.21 -> 59.43 | 67.23 -> 57.46 |
| device_voltage, max_device_v (<= 1.95) | 1.85 -> 1.841 | 1.754 -> 1.747 | 1.931 -> 1.929 | 1.923 -> 1.920 | 1.769 -> 1.759 |
| tank_swing, min_swing_mv (>= 400) | 746 -> 673 | 532 -> 468 | 979 -> 896 | 914 -> 818 | 594 -> 545 |
| supply_pushing, pushing_mhz_v (<= 40) | 16 -> 18.9 | 25 -> 31.4 | 8.8 -> 8.2 | 7.2 -> 7.3 | 33 -> 38.4 |
| Kvco over the lock points, least / greatest (MHz/V) | 102.5 / 131.0 | 102.4 / 135.5 | 101.1 / 126.2 | 92.8 / 118.6 | 111.5 / 138.8 |
| lowest band's width, band_width_min_mhz | 64.0 | 56.0 | 72.2 | 67.3 | 59.0 |
| band_width_lock_min_mhz (where a lock point lies) | 85.7 | 87.4 | 82.8 | 77.6 | 91.1 |
| temperature_drift, drift_mv (<= 250; on signoff/pending) | no figure (76 runs from the transient operating point, as before) | 456.8 (band 0, from -40 C; 445.9 before) | 428.9 (band 24, from -40 C; 420.6 before) | not run there | not run there |

Runs: vco at tt 01:28 to 01:38, fast 01:39 to 01:50, slow 01:50 to 01:58, fast_hot and
slow_cold 02:14 to 02:17. The first cell (5b8f4e7) at tt / fast: overlap 60.63 / 63.07, swing 676 /
899 mV, device 1.841 / 1.928 V, pushing 19.1 / 8.1 MHz/V, drift at fast 428.4 mV (00:57 to 01:23).

- **Device voltage**: the on switch's 1.931 V at fast is now 1.929 V (band 31, vtune 1.3 V): the
  wider switches have the same Q, so the plates' dip below vss is the same.
- **Swing** falls about 10 %: the larger bank's loss in the lowest band (its on bits' share of the
  tank's C rises from about 0.33 to 0.40 at Q 26) lowers Rp there. Least 468 mV at slow (band 31)
  against 400: 68 mV left, the thinnest oscillator row after device_voltage.
- **Band width**: the lowest band's width (not a row; the budget "lowest bands at slow under
  72 MHz" of the band width budget) falls to 56.0 MHz at slow (63.2 before), as the varactors'
  share of the tank falls in the lowest bands; where a lock point lies (4.68 to 4.92 GHz) every band
  is 77.6 MHz wide or more (fast_hot; 82.8 or more elsewhere), and the LSB step is at most 0.45 of its band
  (step_ratio_max), so band_overlap keeps 56 % or more.
- **Kvco** at the lock points is unchanged within about 1 %: it depends on the tank's total C at
  the lock frequency, not on how the bank and the fixed MIM share it.
- **Pushing** rose at the slow corners: 31.4 MHz/V at slow (25 before) and **38.4 at slow_cold (33
  before)** against 40, 1.6 MHz/V left: the row reads the band nearest 4.8 GHz at vtune 0.9 V
  (band 7 now, 9 before), where the larger bank's off switches (their junctions on vpl, a divided
  vdd) are a larger share of the tank. Not investigated further in this work: the thinnest row
  after this change, for the integrator to watch on the extraction.
- **Kvco in the band nearest 4.8 GHz**, 0.2 V steps from vtune 0.5 to 1.3 V (MHz/V): tt band 12
  126, 116, 113, 110; slow band 6 130, 124, 116, 110; fast band 18 122, 109, 109, 112; fast_hot
  band 17 107, 111, 104, 98; slow_cold band 7 130, 126, 127, 117 (the runs above).

Model (the loop's rows), cell of 3c5f4a8:

| figure | fast_hot | slow_cold |
|---|---|---|
| bandwidth (2 to 4 MHz) | 2.0667 to 2.6359 (least at band 22, 1.30 V, Kvco 87.73 MHz/V) | 2.5746 to 3.4953 (greatest at band 4, 0.50 V, Kvco 151.50) |
| phase_margin (>= 50 deg) | 55.825 | 53.060 (band 4, 0.50 V) |
| jitter, lock_time, relock_time | 0.6724 ps, 20.37 us, 0.927 us | 0.6622 ps, 20.90 us, 1.416 us |
| Kvco at the lock points, least / greatest (local) | 87.73 / 121.61 | 101.03 / 151.50 |
| runs | model at fast_hot, 01:39 to 01:47 | model at slow_cold, 01:47 to 01:58 |

Before (CI run of 9d8f4d9): fast_hot 2.0556 to 2.5907 MHz, 55.82 deg; slow_cold 2.5538 to 3.4923
MHz, 53.09 deg. On the first cell (5b8f4e7): fast_hot 2.0801 to 2.6052 MHz, 55.861 deg (01:08 to
01:17); slow_cold 2.5493 to 3.5342 MHz, 52.852 deg, greatest Kvco 153.43 (01:17 to 01:27). The
architecture's Kvco budget of 90 to 150 MHz/V (a budget, not a row) is passed at both ends as
before (87.4 and 152.3 before; 87.73 and 151.50 now); the rows it sets hold.

## Planted fault remade

signoff/faults/vco-bank-bit-open.patch no longer applied to the new cell (its context held the old
bank sizes): remade on cells/vco.sp of 3c5f4a8, the same bug (XS3's gate on vss), its header's
figures new. Checked on a patched copy of the tree (`patch -p1`), vco bench at tt (02:14 to 02:22): caught, band_overlap -243.77 % (at least 25), no band reaching
4.706 to 4.915 GHz (code 16's top to code 15's bottom); the other rows met. Only tt was run; the
[[fault]] reruns its row at every corner in a whole run.

## Proposed lines for the review table

| finding | test or run | result | run |
|---|---|---|---|
| the oscillator's range margin (row range_margin) missed at fast and fast_hot on the schematic | bank x1.33 (LSB 23.9 fF), switches in proportion (Q 26), fixed MIM 327 fF; osc at five corners | 8.57 / 4.69 / 5.19 / 5.87 / 6.01 % (tt / slow / fast / fast_hot / slow_cold) on the schematic; on the extraction not run (the cell is not drawn on this branch) | osc, cell of 3c5f4a8, 23 Dec 01:28 to 01:37 |
| planted fault: bank bit left open, remade on the new bank | [[fault]] vco-bank-bit on a patched copy, vco bench at tt | caught at tt: band_overlap -243.77 % (no band reaches 4.706 to 4.915 GHz) | vco at tt on a patched copy of 3c5f4a8's tree, 23 Dec 02:14 to 02:22 |

## Open

- The range margin on the extraction: the cell is drawn by another branch; the integrator trims
  XCf by the law above once the extraction's tank capacitance is known, and reruns osc at five
  corners. Bank-plate capacitance (switch side) is not trimmable: about 0.45 % of slow's high end
  per 15 fF a side.
- temperature_drift stays unmet (456.8 mV at slow, 428.9 at fast; no figure at tt), not this work's
  target.
- The thinnest rows this change touches: pushing at slow_cold (38.4 MHz/V, 40 the row), the
  on switch at fast (1.929 V, 1.95), the loop's bandwidth at fast_hot (2.0667 MHz, 2) and the
  lowest band's swing at slow (468 mV, 400).

## Attempts at the missed row range_margin

| attempt | what changed | range_margin_pct tt / slow / fast / fast_hot / slow_cold | run |
|---|---|---|---|
| 0 | the cell as on main (bank LSB 18.2 fF, XCf 12.94 um) | 5.83 / 4.17 / **1.31** / **2.08** / 5.47 | osc, b9f812e, 22 Dec (the brief's figures); osc slow and fast on this branch at 042f654, 23 Dec 00:50: 4.19 / 1.29 |
| scratch | bank LSB 20 / 22 / 24 / 26 fF a side, switches in proportion, XCf 11.0 to 12.94 um | best balance of fast's low end and slow's high end about 3.3 / 4.1 / 5.0 / 5.9 % | scratch, fast / fast_hot / slow, 00:53 to 00:57 |
| 1 | bank LSB 23.9 fF, XCf 12.54 um | 8.97 / 5.11 / 4.96 / 5.65 / 6.44 | osc, 5b8f4e7, 00:57 to 01:08 |
| 2 (kept) | XCf 12.63 um (the band plan) | 8.57 / 4.69 / 5.19 / 5.87 / 6.01 | osc, 3c5f4a8, 01:28 to 01:37 |

Met at 3.8 % or more at every corner on the schematic; the least is slow's high end (4.69 %), then
fast's low end (5.19 %). fmin / fmax (GHz) of attempt 2: tt 4.2202 / 5.3415, slow 4.0064 / 5.1510,
fast 4.4373 / 5.5110, fast_hot 4.4054 / 5.4447, slow_cold 4.0271 / 5.2155.
Not taken: a larger bank (LSB 26 fF, about 5.9 %): the lowest band's swing and Q fall further and
the plates' share grows; 24 fF leaves about 0.9 % over 3.8 at the tighter end for the drawing.

## Design failure

- **The range margin at fast** (1.31 %, fmin 4.6188 GHz) with 4.17 % at slow's high end: cause,
  the kit's MIM corners (+-11 %) slide the whole tuning curve, and the bank's on/off ratio was too
  small to cover both slid ends, so no fixed MIM could serve fast's low end and slow's high end
  together. Fix: bank x1.33 (LSB 23.9 fF), switches in proportion for the same Q, fixed MIM 16 fF
  smaller (attempt 2 above).
- **Bench practice (scratch decks)**: a scratch copy of the osc deck read 0.2 to 0.4 % off the
  bench (fast fmax 5.4733 against 5.4932 GHz) until it ran with signoff's own .spiceinit
  (`ngbehavior=hsa` among its settings); with it the figures agree to 0.02 %.
