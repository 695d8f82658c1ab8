# Incoming notes (h-vcolay): the oscillator drawn

For the section "The oscillator, the coil and buf50" and "Drawn blocks: layout practice". Every
figure names its run; "scratch" runs are decks of this branch's build folder, not committed.

## The drawing (layout/vco.tcl)

Every device of cells/vco.sp from the kit's generators through `magic::gencell`, wired with
explicit rectangles and vias (the script's header gives the floor plan; its size table mirrors
cells/vco.sp, one line a device group). 112 x 341 um (vco.area_um2 38153).

### Choices

- **Floor plan**: the tank buses at x = +-53 um (metal4 under metal5, 6 um, via4 along their whole
  length) from the top edge, the coil's two ports, down to the pair; between each bus and the
  devices a channel of vertical metal2 lines (vss, vtune, vb1, vb2, vb3, vpl, and the band lines b0
  to b2 left, b3 and b4 right); rows from the top: the fixed MIM on the axis, the bank MSB first (the
  largest capacitors nearest the coil's ports), the three varactor groups, the pair, the tail; the
  bias block (ladder, filters, XRt, their MIMs) under the buses.
- **Symmetry**: every tank device left of the axis is on tankp and its mirror image right of it on
  tankn (MIMs placed mirrored, so the bottom plate's via3 strip faces the axis on both sides). Not
  mirrored: the bank switch (xp on its upper comb, xn on its lower: one device with alternate
  fingers), the bbar inverter (one a bit), the order of the pair's two tank tracks above and below
  it (full-width tracks of two nets cannot be mirror images; each is one track of each net).
- **Pair**: a cross-quad of half devices (W 30, nf 6 each): XM1_1 top left, XM2_1 top right, XM2_2
  bottom left, XM1_2 bottom right, so the left half is the right half's mirror image with tankp and
  tankn exchanged; sources to a middle bar (tail), drains outward to bars reaching two metal3 tracks
  each side (tankp, tankn) that run to the buses; gates on the outer sides, to the other net's track.
  lvs merges the halves (W 60, nf 12).
- **Tail**: two halves (W 80, nf 20) either side of the diode XMd at the axis; drains (even columns,
  the outermost included, so the gate drops on the outer sides run clear) up to a bar, via2 and
  via3 to a 5 um metal4 strap up the axis to the pair's middle bar; sources down to the vss line.
- **Bank row**: XCpk (top plate metal4 to the bus, bottom plate xpk), the plate resistors as three
  7 um segments in series each side (lvs merges series segments), the switch on the axis, the bbar
  inverter under it (its NMOS gate on the switch's gate drop, its PMOS in its own n-well at vpl, left
  of the switch ring's drop). Each row's lines (bb, b, vss, vpl) run under it, 1.5 um or more from
  any MIM. Room: each row is sized from the table for its MIM with 40 % more area and its switch
  with 40 % wider fingers; the fixed MIM's row for 50 % more area.
- **Varactor row**: the coupling MIM, its gate resistor, the varactor (gate spine toward the MIM,
  every source and drain on one bar, vtune); group 3 is nfet_03v3_nvt (the generator's hvi and nvt
  layers; drc clean with the 3.3 V rules).
- **Resistors**: straight res_high_po_0p35 segments, one generator cell each, joined by metal2: the
  ladder as 2 x 26.8, 17.2, 13.4, 23.0, 4 x 21.05 um (exact lengths, so the taps keep their
  fractions), filters 4 x 25, XRt 4 x 17.5, gate resistors 5. Their rings tie to vss through the
  substrate only.
- **MIMs over 30 um a side** (the generator's limit): XCt as four 22.35 um units, each filter as four
  15.5 um units (cells/vco.sp: m=4, same area; the perimeter term adds about 1 % to the filters).
  The bias MIMs' bottom plates are one metal3 slab on vss; each row's top plates rise in metal4 to a
  line over the row and a strap to band B (via4 on a top plate is refused over its via3 array).
- **Wire loads** (Cwp, Cwn, Cwt, Cwv) left cells/vco.sp: the extraction carries the wiring.

### Sign-off of the drawing

`signoff run -j 2 signoff/vco.toml`, commit 5961dcc, 23 Dec 2026 01:50 to 02:05: drc PASS (0, the
kit's deck and Magic's rules), lvs PASS (match), pex PASS, spec FAIL (range_margin, below). The
later commit 01cd33e widened the vss line under the tail only: `signoff run signoff/vco.toml --only
drc,lvs,pex` on it (02:19): drc, lvs, pex PASS; its row not rerun.

| corner | fmin GHz | fmax GHz | range_margin_pct (limit 3) | schematic (b9f812e) |
|---|---|---|---|---|
| tt | 4.1853 | 4.8316 | -1.80 | 5.83 |
| slow | 3.9900 | 4.6701 | -5.08 | 4.17 |
| fast | 4.3726 | 4.9673 | 0.96 | 1.31 |
| fast_hot | 4.3357 | 4.9127 | -0.15 | 2.08 |
| slow_cold | 4.0178 | 4.7247 | -3.97 | 5.47 |

The range moved down 8.7 % at tt (fmax 5.293 -> 4.832 GHz in the vco bench's earlier figure
against this osc run): the high end now binds at every corner. fmax/fmin is 1.155 at tt, against
1.116 needed for 3 % at both ends, so a recentring by the bank's and the fixed MIM's sizes can meet
the row (the brief's h-range; not done here).

### Capacitance the drawing adds (pex netlist of 5961dcc, build/signoff/vco/netlists/vco.spice)

| net | total | largest parts (fF) |
|---|---|---|
| tankp | 200.3 fF | vss 73.0, tankn 25.2, tail 24.2, gp1 16.2, xp4 13.7, gp3 12.9, gp2 11.9 |
| tankn | 201.8 fF | vss 77.9, tankp 25.2, tail 22.9, gn1 16.2, xn4 13.7, gn3 12.9, gn2 11.9 |
| gp1 / gn1 | 28.6 / 28.4 | tank 16.2, vss 8.0 / 8.5, vtune 3.5 |
| gp2 / gn2 | 22.7 / 22.7 | tank 11.9, vss 7.1, vtune 3.1 |
| gp3 / gn3 | 30.7 / 30.7 | tank 12.9, vss 9.1, vtune 8.0 |
| xp4 / xn4 (MSB switch nodes) | 52.0 / 51.4 | each other 23.4, tank 13.7, vss 10.1 / 8.8 |
| tail | 103.6 | vss 37.6, tankp 24.2, tankn 22.9, gt 18.7 |
| vtune | 156.3 | vss 107.0, vb1 12.6, gp3 / gn3 8.0 each |

Against the schematic's 15 fF a side: about 200 fF a side on the tank, of which about 75 fF to vss
(buses, the MIMs' metal4 bands over the channels, the tracks), 25 fF across the tank (counts twice
to the tank's virtual ground) and 24 fF to the tail (the pair's interleaved source and drain straps:
metal1 and metal2 0.16 um apart along every finger). On the switch nodes the same straps put 23 fF
between xp4 and xn4, which raises the off bank's capacitance. Where to cut next (not tried): the
straps inside the switches on metal1 only (a via at each finger's end), narrower top-plate bands,
buses without metal5 over the channels.

### Currents against ratings (own check (a); signoff does not judge it)

Scratch deck build/scratch_cur/run.sp (23 Dec 01:51 to 01:53): the osc bench's fixtures on the
extraction of 5961dcc at ff, 1.89 V, 125 C (low R and C), 0 V sources at the coil's two ports, in the
fixed MIM's, the MSB's left MIM's and group 1's left coupling MIM's top plates; code 31 at vtune
0.5 V (4.339 GHz, the MSB on) and code 0 at 1.3 V (4.917 GHz, the largest swing: tankp 1.315 to
2.432 V); averages, RMS and peaks over 6 to 12 ns. Tail 4.07 mA (the ports' averages, 2.02 + 2.05
at code 31). Ratings at 125 C as in "Drawn blocks: layout practice" (the LEF's averages x0.282: via1
0.082, via2 0.136, via3 0.135, via4 0.70 mA a cut; metal1/2 0.79, metal3/4 1.92, metal5 2.87
mA/um); RMS: the LEF's ACCURRENTDENSITY RMS (metal1/2 6.1, metal3/4 14.9, metal5 22.34 mA/um at 90 C,
a heating limit, not derated).

Which rating: the bus, the pair's tracks and straps and the tail carry the tail's DC under the AC,
so the average binds them (electromigration) and the RMS is checked for heating; the capacitor
branches (fixed MIM, bank, varactor couplings) pass no DC, so their average is zero and only the RMS
applies: the LEF rates metal by RMS, vias only by average, so their cuts are listed, not rated.

| terminal / path | avg | peak | RMS | rating | use |
|---|---|---|---|---|---|
| coil port to tank bus (m4 + m5, 6 um) | 2.02 mA (code 31) | 24.6 mA (code 0) | 16.0 mA (code 0) | 28.7 mA avg; 223 mA RMS | 7.0 %; 7.2 % |
| pair track to bus (m3 1.0 um), one half device | 1.02 mA | | | 1.92 mA | 53 % |
| its via3 at the bus (28 cuts) | 1.02 mA | | | 3.78 mA | 27 % |
| its via2 on the drain bar (12 cuts) | 1.02 mA | | | 1.63 mA | 63 % |
| pair drain column (m1 0.29 + m2 0.32 in the device) | 0.34 mA | | | 0.48 mA | 71 % |
| pair drain strap beyond the device (m2 0.7 um) | 0.34 mA | | | 0.55 mA | 62 % |
| tail strap via3 arrays (36 cuts each end) | 4.07 mA | | | 4.86 mA | **84 %** (worst) |
| tail strap (m4 5 um) | 4.07 mA | | | 9.6 mA | 42 % |
| pair middle bar via2 (78 cuts) | 4.07 mA | | | 10.6 mA | 38 % |
| tail drain or source column (m1 + m2, 12 via1) | 0.20 mA | | | 0.48 mA; 0.98 mA | 42 %; 21 % |
| vss line to the port (m3 3.0 um, 01cd33e) | 4.07 mA | | | 5.76 mA | 71 % (1.4 um: 151 %, failure 8) |
| MSB MIM and switch track (m3 1.6 um), code 31 | 0 | 2.90 mA | 2.07 mA | 23.8 mA RMS | 9 % |
| fixed MIM's bands (m4 12.3 um), code 0 | 0 | 10.75 mA | 7.44 mA | 184 mA RMS | 4 % |
| group 1 coupling MIM, code 31 | 0 | | 0.35 mA | | small |

### The tank wiring's series resistance and the swing it costs (hand estimate)

From the drawing's squares and the LEF's sheet resistances (metal4 0.047, metal5 0.0285 Ohm/sq;
via3 3.41 Ohm a cut): the bus, metal4 under metal5 6 um wide, 3.0 mOhm/um; from the coil's port to
the fixed MIM 0.03 Ohm plus its band 0.17 (top plate) / 0.16 (bottom plate with its via3); to the
MSB 0.08 + band 0.05; to bit 0 0.29 + 0.29; to the varactor couplings 0.34 to 0.45 + 0.05; each bank
bit's switch-node tracks 0.49 (MSB) to 0.97 Ohm (LSB) a side, in series with its switch (9 to 146
Ohm); to the pair 0.48 Ohm of bus and 2.2 to 2.5 Ohm of its 1 um metal3 tracks (they carry the pair's
few mA, not the tank's circulating current). Weighting each branch by its share of the tank's
current (shares by capacitance, all bits on; the fixed MIM counts twice, it lies across the tank),
the wiring is 0.13 Ohm a side in series with the tank's capacitance (0.15 Ohm at code 0), 0.26 to
0.30 Ohm differential against the coil's 4.52 Ohm (wL/Q at Q 10): 6 to 7 % of the coil's loss. As a
parallel loss, (wL)^2/R = 7.9 kOhm against the coil's Rp of 452 Ohm: Rp falls to 428 Ohm, and the
swing, set by Rp at the tail's fixed current, by about 5 %. Checked by a scratch run
(build/scratch_swing/run.sp, 23 Dec 02:30): the osc bench's fixtures on the extraction of 5961dcc at
tt, code 0, vtune 1.3 V, with 0.149 Ohm added in series at each of the coil's ports: tankp's swing
1.0044 -> 0.9600 V peak to peak, 4.4 % less.

### Design failures met (cause, fix)

1. **The left side's MIM bands across the whole cell** (drc: 88 errors): a sign flip on an already
   negative x (`$sg * ($CL + 0.3)`). Fix: `-$sg`. The gate track of the varactors had the same slip.
2. **via2 pads 0.48 um wide on 0.48 um-pitch drops** (met2.2): via2's metal2 pad 0.32 x 0.48 (the
   0.085 um end enclosure along the drop).
3. **via4 on a MIM's top plate** refused over the generator's via3 array ("can't overlap"): each
   unit's top plate rises in metal4 to a line over its row instead.
4. **Lines within 1.34 um of a MIM** (capm.11) and a 0.12 um notch between a switch-node track and
   its plate (met3.2): rows 1 um clear of the MIMs; the track's jog covers the plate's whole margin.
5. **lvs: b2 shorted to vss**: the bbar PMOS's gate drop fell on the switch ring's vss drop (bit 2).
   Fix: the PMOS left of the ring's drop (`min($xnm - 3.4, $x0 - 2.07)`).
6. **lvs: the tank on the substrate**: the local-interconnect bridge between the pair's upper and
   lower rings reached a gate contact, because the tail block had reset `hw`. Fix: the pair's own
   half width (`$mhw(...)`).
7. **MIMs over 30 um a side** (the generator's wmax): XCt and the four filters in four units each,
   `m=4` in cells/vco.sp (lvs needs it; same area).
8. **The tail's vss line at 151 % of its rating** (4.07 mA in 1.4 um of metal3 to the port): 3.0 um.
9. **The switch-node tracks 0.6 um tall**: 1.32 Ohm on the MSB against its switch's 9 Ohm: 1.6 um
   (0.49 Ohm).
10. **The range moved down 8.7 %** on the extraction (the capacitance table above): open; the
    high end misses at four corners.

### The planted fault vco-bank-bit

Drawn, every bench simulates the extraction, so the patch on cells/vco.sp would no longer reach a
simulation. Remade on layout/vco.tcl (bit 3's switch gate, and its inverter's NMOS gate on the same
drop, on the row's vss line) with `build = "make gds"` in its [[fault]]: the patched drawing is drc
clean in Magic and its extraction has all 16 fingers of bit 3's switch on vss (scratch, 02:12). On a
patched copy of commit 01cd33e (`make gds`, then `signoff sim signoff/powlo.toml vco --corner tt`, 23
Dec 02:15 to 02:42): band_overlap -154.25 % at tt (limit 25): caught there. The other four corners
and signoff's own faults check (which builds with `make gds` in its copy) not run.

### Proposed review-table line

| the oscillator drawn | signoff run signoff/vco.toml (drc, lvs, pex, range_margin at five corners) | drc 0, lvs match; range_margin -5.08 to 0.96 %: missed (high end) | commit 5961dcc, 23 Dec 01:50 to 02:05 |

### Open

- range_margin on the extraction (above): the bank and fixed MIM to re-size on the extraction.
- The synthesizer's rows now see the extraction too (its vco bench and the model's fits): the
  range_high row at slow will miss (fmax 4.670 GHz at slow in osc, limit 4.92) until the recentring.
- Wiring capacitance: the cuts listed under the capacitance table, not tried.
- The resistor rings tie to vss through the substrate only.

### The synthesizer's oscillator bench on the drawing (clean)

`signoff sim signoff/powlo.toml vco --corner tt` on commit e5706ad (vco extracted, cmldiv_a
extracted; 23 Dec 02:43 to 03:10): range_low 4.1719 GHz (met), range_high **4.8122 GHz (missed, at
least 4.92)**, band_overlap 52.04 % (met; 154 % below in the patched copy), tank_swing 698.6 mV,
device_voltage 1.832 V, supply_pushing 18 MHz/V, Kvco 94.6 to 116 MHz/V, vtune's load 621.2 fF (416
on the schematic), temperature_drift 572.9 mV (445.9 to 420.6 before, limit 250). Other corners and
the model and loop benches on the drawing not run.
