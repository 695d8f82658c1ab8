# Loop notes: behavioural loop, top level, whole-loop bench, transistor swaps

## Behavioural loop (behav/loop.sp)

`ngspice -b behav/loop.sp` from the project root (about 15 s, 0.6 M points, one thread). Ideal
XSPICE detector (reset through 150 ps), ideal 400 uA pump, filter at the design values (R1 11.7k,
C1 24p, C2 1p, R3 9.33k into 0.3 pF), ideal hold switch, phase-integrating oscillator with an ideal
/32 at 4.814 GHz + 120 MHz/V (vtune - 0.9), i.e. 14 MHz (half a band step) above 4.8 GHz at vmid.
Hold released at 0.1 us. Result: locked = 1, final_ppm = 0 (fb over the last 60 cycles),
phase_error_ps = -2, lock_time_us = 1.46 (vtune within 2 mV of its final value, continuous
waveform), vtune_final_v = 0.7834 (expected 0.9 - 14/120 = 0.7833).

## Mixed decks: swapping the transistor blocks in one at a time

Method: benches/loop.py run in a scratch folder with SIGNOFF_NETLIST made of the chosen cells/*.sp
and the stand-ins of behav/ for the rest (same names and ports), tt header, top/coil.sp real.
The behavioural vco drives the tank from the same phase integrator (sin 32 theta), 4.814 GHz at
code 16, 28 MHz a code, Kvco 120 MHz/V, 0.3 pF on vtune; its band search picks code 16 (17 with the real bias: vmid 0.9006 V puts codes 16 and 17
14.1 and 13.9 MHz either side of 4.8 GHz).

| transistors | locked | final ppm | phase error mean / max (ps) | lock time (us) | vtune (V) | spur out (dBc) | points, pts/s |
|---|---|---|---|---|---|---|---|
| none (all stand-ins) | 1 | -0.05 | 3.5 / 3.5 | 0.54 | 0.7833 | -130 | 0.90 M, 3900 |
| pfd | 1 | -0.05 | 8.1 / 11.5 | 0.60 | 0.7834 | -99.8 | 0.90 M, 1020 |
| cp | 1 | -0.05 | 24.6 / 27.2 | 0.96 | 0.7833 | -95.4 | 0.91 M, 1010 |
| pfd, cp, lpf, hold_switch, bias, window_comp | 1 | -8.2 | -31.9 / 34.5 | 0.77 | 1.017 | -78.1 | 0.89 M, 374 (machine loaded) |

(The lock time of the bench samples vtune once a reference cycle, just before the reference edge,
so it is not the same number as behav/loop.sp's, which reads the continuous waveform; the two
runs also release hold at different detector phases.)

## Design failures met and fixed

- Behavioural detector never pumped: in XSPICE port lists `~` inverts a port, it is not a null
  connection, so `d_dff ... ~ drst` held the set input active. Fix: `NULL` for the unused set.
- ngspice B-sources have no atan2: the behavioural tank phase (32 x the divided phasor's angle)
  is made by five angle doublings, cos 2a = (c^2 - s^2)/r^2, sin 2a = 2cs/r^2, continuous.
- The band search in one ngspice run lost its vectors: `let` writes into the current plot, and
  each `tran` makes a new one. Fix: keep the search's vectors in the const plot (`setplot const`,
  copy from tran1, `destroy tran1` before the next run).
- The behavioural deck first printed 17000 ppm in lock: the window's start edge was one period
  late (td = tfl - 59.5 T finds the 59th edge back). Fix: td = tfl - 60.5 T.
- blocks.measure takes the spice module (it calls run.run, run.need), not spice.run.

## Whole transistor loop (benches/loop.py, all twelve cells)

`cd /work/main && signoff sim signoff/powlo.toml loop --corner tt` at 08:12 (all cells real, none
marked STUB): blocks.measure printed its figures (ib_vco 99.6 uA, ib_cp 49.9 uA, vmid 0.9006 V,
icp_r1 4.66 V, hold Ron 0.96 kOhm, ...), the band search chose band 15 (4.7909 GHz at vmid, tank
1.04 V peak differential; band 14 is 4.8166 GHz), then the whole-loop transient ran past the
bench's 60-minute limit and signoff stopped it: no loop figures. Cause: about 215 points a second
for the whole transistor deck on the shared machine (six other ngspice runs at the time), against
about 0.9 M points for 2.8 us at a 4 ps step: about 70 minutes. KLU (`.options klu`) measured only
4 % faster on the same deck. Open: shorten the transient (HOLD_CYCLES 45 to 15: the bias is at its
operating point from t = 0 and the oscillator starts within 5 ns; LOCK_CYCLES 300 to 200 once the
transistor lock time is known), or raise the bench's minutes.

Shortened diagnostic of the same deck (scratch, not the bench): hold released at 0.1 us, stop at
1.15 us, final window 0.95 to 1.15 us (30 cycles), analysed by benches/loop.py's own analyse():
the whole transistor loop acquires. Detector phase error 2.0 ns at the release, vtune driven to
1.55 V and back, then -410 ps at 0.47 us, -157 ps at 0.80 us, -56 ps at 1.13 us, still settling;
vtune 1.02 V. In that window: final_ppm -188, phase error mean -70 ps, max 91 ps (the bench's
locked test would read 1, but vtune had not settled within 2 mV, so no lock time), power 27.7 mW
(analog top at tt, logic not included), output spur -76.8 dBc, 0.29 M points.
Open: the full 2.8 us run, to see the settled static phase error and lock time.
