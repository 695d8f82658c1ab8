# Incoming notes (h-refinger): fewer, wider fingers where the gate is DC

For the section "The oscillator drawn (layout/vco.tcl)". Every run below is on 23 Dec 2026 (UTC).
"Scratch" means a deck under build/ that is not committed. The speed decks are
/work/scratch/speed/d_ext.sp with the extraction's vco subcircuit swapped in (build/speed/), run
with `ngspice -b` on a machine shared with two other helpers, whose load average was 4 to 10.

## The change and its reason

Magic's extraction splits every finger into its own device. The drawn oscillator's cell had 279
device instances, 177 of them MOSFETs, against 73 in cells/vco.sp. Every synthesizer bench holds
this cell, and CI's spec check ran past its time. Where a device's gate carries no RF, fewer and
wider fingers were meant to cost nothing in the circuit.

- **Bank switches XS0 to XS4** (gates b0 to b4, DC). Fingers went from 3.4 um to 6.8 um, so nf is
  now 1 / 2 / 4 / 8 / 16 (was 2 / 4 / 8 / 16 / 32). Each bit keeps its W. ad and as are unchanged
  (0.145 W). pd and ps follow the old rule, 2.0 + 0.6 nf, except for XS0: one finger whose two
  columns are whole, so ad 1.97 and pd 14.2, which are also the extraction's values. This removes
  31 of the extraction's devices. Kept.
- **Tail XMt** (gate on the filtered DC node gt). It was tried at nf 8 (20 um fingers, commits
  299bbae to 12771ea) and then **put back** to nf 40 (4 um fingers) in d9eb91a. See design
  failure 1.
- **Others of the same kind**: none. The mirror diode XMd has one finger and the five bbar
  inverters one each. The pair XM1/XM2 and the varactors have RF gates and were left as they were.
- **Fixed MIM XCf** trimmed by the law in its comment: 10.0 -> 9.94 um with the nf-8 tail, then
  9.97 um with the tail back at nf 40. The bank rows are taller (below), so the tank's wiring
  grew by a few fF a side.

Layout (layout/vco.tcl):
- The size table now holds the switches' new nf.
- Bit 0's single finger puts its odd column (xn0) on the outer side, next to the gate drop. That
  bit gets narrow straps and its lower via2 pad moved 0.2 um away from the drop.
- The upper and lower via2 pads now span the last even and the last odd column, so an odd nf
  works.
- The plate resistors' chain now sits below the switch's lower track:
  `yb = min(ys - rplate/6 - 1, yl - 0.6)`. See design failure 2.
- The row heights come from the existing room rules. The longer fingers (hw 3.4 um) make bits 0
  to 2 about 2 um taller each.

**Cell size**: 112 x 349 um, vco.area_um2 39106 (signoff run of 02ea73b). It was 112 x 341 um,
38252. With the 20 um tail fingers it was 112 x 365 um, 40902.

## Device counts and simulation time

| extraction | instances | MOSFETs | capacitors | speed deck: "Total analysis time" | f |
|---|---|---|---|---|---|
| before (2f6ce89; equal to /work/scratch/speed/ext_cells.spice) | 279 | 177 | 437 | 2.21 s (the session's figure); 2.28 to 2.51 s here in 9 of 10 runs (07:57 to 09:00), one 3.96 s | 5.0186 GHz |
| tail nf 8, switches 6.8 um (12771ea's layout with XCf 10.0, i.e. 299bbae) | 216 | 114 | 408 | 1.64 to 1.67 s, 4 runs 07:57 and 08:47 | 5.0087 GHz |
| **kept: tail nf 40, switches 6.8 um (02ea73b)** | **248** | **146** | **415** | **2.01, 2.05, 2.60, 2.08, 2.03, 2.14 s** (6 runs at 08:48 and 09:00, each after an old-deck run: 2.37, 2.42, 2.37, 3.96, 2.92, 2.28 s) | 5.0191 GHz |

Old and kept decks were run alternately at 08:48 and 09:00. The medians are 2.07 s against 2.40 s
and the fastest runs 2.01 s against 2.28 s, so the kept cell takes about 12 to 14 % less time than
the old one. The nf-8 tail would have taken about 30 %
less. The cost goes roughly with the MOSFET count, about 9 ms a device on this deck. What remains
is mostly the RF devices: 24 pair fingers and 40 varactor fingers, about 0.55 s. Merging parallel
fingers in the netlist (/work/scratch/speed, d_ext_m) reached 0.89 s; drawing cannot reach that
without changing the RF devices.

## Switch straps' resistance against Ron (the bit's Q)

Each source or drain column carries metal1 0.29 um wide (0.431 Ohm/um at the LEF's 0.125 Ohm/sq)
in parallel with metal2 0.32 um (0.391 Ohm/um), so 0.205 Ohm/um. li1 is 75 Ohm/um and can be
ignored. Over a 6.8 um finger a column is R = 1.39 Ohm (1.55 Ohm for bit 0's 0.26 um metal2).

The channel feeds each column evenly along its length. An inner column carries two fingers, an
outer column one. The straps therefore add (4 nf - 2) R / (3 nf^2) in series with the switch.

| bit | Ron (730 Ohm um / W) | straps, 6.8 um fingers | share of Ron | share at 3.4 um (before) |
|---|---|---|---|---|
| 0 (nf 1) | 107 Ohm | 1.03 Ohm | 0.96 % | 0.32 % |
| 1 (nf 2) | 53.7 | 0.70 | 1.29 % | 0.38 % |
| 2 (nf 4) | 26.8 | 0.41 | 1.51 % | 0.41 % |
| 3 (nf 8) | 13.4 | 0.22 | 1.62 % | 0.42 % |
| 4 (nf 16) | 6.71 | 0.112 | 1.67 % | 0.42 % |

The straps alone lower the bit's Q by at most 1.3 %. No metal2 strap is needed beyond the one each
column already carries.

The kit's model also gives a 6.8 um lvt finger a different Ron a um than a 3.4 um one. Scratch
operating points (build/scratch_ratio/s_*.sp, 08:20 to 08:50; Vgs = vdd, Vds 10 mV, W 6.8 as 2 x
3.4 and 1 x 6.8) give Ron x W:

| corner | 3.4 um fingers | 6.8 um fingers |
|---|---|---|
| tt | 736 Ohm um | 724 |
| slow | 1125 | 1122 |
| fast | 531 | 513 |
| fast_hot | 827 | 851 (+2.9 %) |
| slow_cold | 672 | 648 |

With the straps, the MSB's Q changes by +0.4 / -1.0 / +2.2 / **-4.0** / +2.4 % (tt / slow / fast /
fast_hot / slow_cold), so Q at fast_hot is about 25. That is just within "a few per cent". The
oscillator bench at fast_hot (below) shows the swing unchanged.

## Currents (the currents table's rows for the tail and the bank switches)

Scratch deck build/scratch_cur2/run_fin.sp (08:49): the osc bench's fixtures on the extraction of
02ea73b at fast_hot (ff, 1.89 V, 125 C, low R and C). It has 0 V sources at the coil's two ports
and in the MSB's left MIM's top plate. Code 31 was run at vtune 0.5 V (4.444 GHz) and code 0 at
1.3 V (5.303 GHz), each read over 6 to 12 ns. The same deck on the old extraction (run_old.sp)
gives the column "before".

| terminal / path | before (2f6ce89) | kept (02ea73b) | rating | use |
|---|---|---|---|---|
| tail (both ports' averages), code 31 / code 0 | 4.07 / 4.06 mA | 4.07 / 4.06 mA | | the tail is unchanged: its rows stand as they are (strap via3 arrays 84 %, columns 0.20 mA, 42 %) |
| MSB MIM, code 31, RMS / peak | 2.85 / 4.02 mA | 2.85 / 4.01 mA | | |
| MSB switch inner column (m1 0.29 + m2 0.32 um), RMS | 0.18 mA (nf 32) | 0.36 mA (nf 16) | 3.72 mA RMS | 4.8 % -> 9.6 % |
| MSB switch strap beyond the device (m2 0.6 um), RMS | 0.18 mA | 0.36 mA | 3.66 mA | 9.7 % |
| MSB switch bar (m2 + m3, 0.6 um each), at its track end | 2.85 mA | 2.85 mA | 12.6 mA | 23 % |
| MSB MIM and switch track (m3 1.6 um), RMS | 2.85 mA | 2.85 mA | 23.8 mA | 12 % |
| bit 0's one finger, either column (m1 0.29 + m2 0.26 um), RMS | 0.09 mA (nf 2, outer) | 0.18 mA | 3.36 mA | 5 % |

The switches carry no DC (average 0), so only the RMS applies. Their via1 and via2 cuts are listed,
not rated, as the table's rule says.

The design notes' row "MSB MIM and switch track" reads 2.07 mA RMS and 2.90 mA peak. This deck
reads 2.85 and 4.02 mA on the old extraction too, so the difference is in the decks, not in this
change. The row should take 2.85 mA, which is 12 % of 23.8 mA.

With the 20 um tail (not kept), an inner tail column would carry 1.02 mA, against 0.48 mA for the
old straps. The tried layout widened each inner column's metal1 and metal2 to 0.9 um and its
strap to 2.0 um from 0.35 um inside the device, for 72 % and 65 %. It had 120 via1 cuts a column
and 24 via2 cuts on each half's vss bar (63 %). All of that left with the tail.

## range_margin (signoff run signoff/vco.toml, -j 2 or 3; drc 0, lvs match)

| commit (layout) | time | tt | slow | fast | fast_hot | slow_cold |
|---|---|---|---|---|---|---|
| 2f6ce89 (before; the brief's figures) | | 6.92 | 4.26 | 4.26 | 5.08 | 5.67 |
| 299bbae (tail nf 8, switches 6.8 um, XCf 10.0) | 07:45 to 07:52 | 6.62 | 3.99 | 4.36 | 5.16 | 5.35 |
| 12771ea (XCf 9.94) | 07:58 to 08:05 | 6.83 | 4.21 | 4.23 | 5.04 | 5.58 |
| d9eb91a (tail back to nf 40, XCf 9.94) | 08:24 to 08:34 | 7.04 | 4.39 | 4.18 | 4.99 | 5.81 |
| **02ea73b (XCf 9.97, kept)** | 08:35 to 08:47 | **6.93** | **4.27** | **4.25** | **5.06** | **5.69** |

All runs ended SIGNOFF PASS. On 02ea73b, fmin / fmax are 4.2965 / 5.2611 GHz at tt, 4.0976 /
5.1303 at slow, 4.4812 / 5.3631 at fast, 4.4433 / 5.3035 at fast_hot and 4.1297 / 5.2001 at
slow_cold.

XCf's law ("w = l shrinks about 0.10 um for each 10 fF a side") held here: 0.03 um, about 3 fF a
side, moved slow by 0.12 points and fast by 0.07.

## Kvco at fast_hot (signoff sim signoff/powlo.toml vco --corner fast_hot)

| figure | CI start of b41eb41 | tail nf 8 (12771ea), 08:05 to 08:14 | **kept (02ea73b)**, 08:47 to 08:56 |
|---|---|---|---|
| kvco_min_mhz_v / kvco_max_mhz_v | 86.87 / 111.85 | 86.90 / 111.02 | **86.88 / 112.02** |
| kvco_1v89_min_mhz_v | 90.96 | 91.08 | **90.99** |
| kvco_1v71_min / max (band 16) | 88.53 / 109.32 | 88.80 / 108.28 | **88.55 / 109.35** |
| kvco_fine, band 16, vtune 0.5 to 1.3 V (GHz) | 4.74434, 4.76452, 4.78555, 4.80508, 4.82327 (slopes 100.9, 105.2, 97.7, 91.0 MHz/V) | 4.7431, 4.76308, 4.78402, 4.80351, 4.82172 | **4.74386, 4.76406, 4.78510, 4.80462, 4.82282 (slopes 101.0, 105.2, 97.6, 91.0 MHz/V)** |
| min_swing_mv | 848.9 | 882.3 (+3.9 %) | 846.6 |
| ivdd_ma | 11.661 | 11.864 | 11.666 |
| max_device_v (band 1, vtune 1.89 V) | 1.919 | 1.921 | 1.919 |
| pushing_mhz_v | 8.3 | 9.6 | 8.7 |
| fmin / fmax (GHz) | 4.4265 / 5.2781 | 4.4289 / 5.2753 | 4.4278 / 5.2789 |
| points_per_s (the bench's own speed figure) | 462 | 617 | 574 (the machine's load differs between these runs) |

The kept cell's figures at fast_hot equal CI's within 0.3 % (Kvco), 0.3 % (swing) and 0.04 %
(supply current). The lowest Kvco at a lock point, which sets the loop's lowest bandwidth there,
is unchanged. The bench's rows range_low, range_high, band_overlap, device_voltage, tank_swing and
supply_pushing were met in both of this branch's runs. temperature_drift printed no value at
fast_hot, the same as CI, where the row is pending.

## Design failures

1. **A tail of 20 um fingers raised the mirror's ratio by 4 to 7 %.** The brief's premise does
   not hold for a mirror.
   - Symptom: the scratch currents deck (08:06, extraction of 12771ea, fast_hot) read a tail of
     4.23 mA against 4.07 mA on the old extraction.
   - Cause: the kit's nfet_01v8 model changes bin at 7 um of width (`nshort_model.1`, wmin 7e-6),
     and its delvto has a 7/w term. A 20 um finger therefore has a different current per um than
     the diode's 4 um finger at the same bias.
   - Measured ratio (scratch operating points build/scratch_ratio/r_*.sp, 08:10; diode W 4 L 1 at
     89 uA, Vds 1.0 V; 40 x 4 um against 8 x 20 um):
     | corner | 40 x 4 um | 8 x 20 um |
     |---|---|---|
     | tt | 39.97 | 42.00 |
     | slow | 39.86 | 42.59 |
     | fast | 40.05 | 41.68 |
     | fast_hot | 39.96 | 41.64 |
     | slow_cold | 39.96 | 42.69 |
   - Other finger widths (w_*.sp, tt / fast_hot / slow_cold): 5 um gives 39.69 / 40.23 / 39.49;
     8, 10 and 16 um are all over 41.6. So only the diode's own 4 um holds the ratio at every
     corner.
   - At fast_hot the oscillator bench read 3.9 % more swing and 0.2 mA more supply current on the
     nf-8 tail (table above).
   - Fix: the tail is back to 40 fingers of 4 um (d9eb91a). The ratio to the diode is exact by
     construction again. The speed it would have saved (about 0.3 s of the deck's 2.3 s) is not
     taken. Trimming the tail's W would leave a corner spread of -1 to +1.6 % and break "keep
     every W and L", so it was not done.
2. **lvs: XRnk 14 um in place of 21 um** (signoff extract after the first build). The fingers are
   6.8 um, so the switch's lower track fell 0.2 um below the plate resistors' bottom contacts. The
   right side's metal2 drop from that track up to XRnk_3's top then crossed the chain's bottom
   joint and shorted one segment. Fix: the chain's bottom contacts sit at least 0.6 um below the
   track (`min(..., yl - 0.6)`).
3. **drc met2.2 at bit 0** (4 errors in the first build). With one finger, the odd column's strap
   and its via2 pad lay 0.02 um from the gate drop. Fix: narrow straps for that bit and its lower
   pad moved 0.2 um away from the drop.

## The planted fault vco-bank-bit

The patch still applied, with an offset. Its hunk now names the drawing's new line 339 (b892b7b).
The patch is otherwise unchanged: bit 3's switch gate and its bbar NMOS gate land on vss.

Check: the patch on a copy of b892b7b (/tmp/hr_fault), `make gds` (drc 0), then `signoff sim
signoff/powlo.toml vco --corner tt` there, 08:35 to 08:56 (20 min 21 s). Result: **caught**.
band_overlap read -230.8 % (limit at least 25; the CI run of 9d8f4d9 read -125.9 to -196.5 % at
the five corners). The other rows of that run were met, except temperature_drift, which is
pending anyway (556.4 mV at tt on the faulty copy).

## Open

- The remaining extraction cost is in the RF devices (pair and varactors), which the brief leaves
  as they are.
- docs/design-notes.md, "The oscillator drawn", needs these updates:
  - the cell's size (112 x 349 um, 39106 um2);
  - XCf 9.97 um;
  - the switch rows of the currents table (above);
  - the MSB track's RMS (2.85 mA).
- cells/vco.sp's XCf comment now gives 4.27 % and 4.25 %, from the run of 02ea73b. Its "4.8 GHz at
  vtune 0.83 V at typical (band 12)" is the older bench's figure and was not rechecked here.

## Proposed line for docs/review.md (the integrator's)

| lesser: the drawn oscillator's extraction too slow for CI | bank switches at 6.8 um fingers (gate DC); the tail kept at the diode's 4 um fingers (20 um fingers moved the mirror's ratio 4 to 7 %); device count and the speed deck | 279 -> 248 instances (177 -> 146 MOSFETs); speed deck 2.40 -> 2.07 s (medians of six alternate runs each); range_margin 6.93 / 4.27 / 4.25 / 5.06 / 5.69 %; bank-bit fault still caught at tt (band_overlap -230.8 %) | signoff run signoff/vco.toml of 02ea73b, 23 Dec 08:35; speed decks 08:48; vco bench at fast_hot 08:47 |
