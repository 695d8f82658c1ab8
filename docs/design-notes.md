# Powlo design notes

Choices made below the plan of the architecture ("Blocks and ports", "Budgets"), and each design
failure met, with its cause and fix. A figure names the run that made it.

## Interfaces between blocks (first cut)

Supply `vdd` (1.8 V typical, 1.71 V slow, 1.89 V fast) and `vss` (0 V). Digital controls are CMOS
levels, 1 = vdd.

| net | from | to | what it carries |
|---|---|---|---|
| `pd` | port | bias | power-down, active high; tied to vss in every deck |
| `ib_vco` | bias | vco | 100 uA sourced by bias (PMOS mirror output) into the oscillator's diode-connected NMOS; the tail mirrors it x40 (4 mA) |
| `ib_cp` | bias | cp | 50 uA sourced into the pump's diode-connected NMOS; set by a temperature-flat voltage over a res_high_po, so that Icp x R1 (R1 also res_high_po) holds over corners and temperature |
| `ib_buf` | bias | buf50 | 100 uA sourced into the buffer's diode-connected NMOS; the follower's source mirrors it x70 (7 mA) |
| `ib_cmp` | bias | window_comp | 10 uA sourced into the comparators' diode-connected NMOS |
| `vb_div` | bias | cmldiv_a, cmldiv_b | gate bias of the CML clock pairs: Vgs of a diode-connected nfet_01v8_lvt, W = 4 um, L = 0.15 um, carrying 200 uA (50 uA per um of width); decoupled in bias, fed to the clock gates through res_high_po |
| `vmid` | bias | hold_switch | 0.9 V, source resistance at most 5 kOhm |
| `vth_lo`, `vth_hi` | bias | window_comp | 0.45 V and 1.35 V |
| `tankp`, `tankn` | vco, coil | buf50, cmldiv_a | the tank; DC level vdd through the coil's centre tap `ct`; at least 400 mV differential peak in every band |
| `b0`..`b4` | source (logic later) | vco | band code; code 0 is the highest band, each 1 adds capacitance |
| `vtune` | lpf | vco, window_comp | oscillator control, 0.5 to 1.3 V; frequency rises with vtune (Kvco > 0) |
| `vctrl` | cp, hold_switch | lpf | the pump node |
| `up`, `upb`, `dn`, `dnb` | pfd | cp | up = 1 while ref leads fb: the pump sources current into vctrl; dn = 1 sinks it |
| `hold` | source (logic later) | pfd, hold_switch | 1 = pump off and vctrl held at vmid |
| `icp0`..`icp3` | source (logic later) | cp | Icp = 50 uA x (1 + code); code 7 (400 uA) is the design point |
| `win_lo`, `win_hi` | window_comp | logic | 1 while vtune is below vth_lo, above vth_hi |
| `out` | buf50 | pad | into 50 Ohm, AC-coupled off chip |
| divider nets | cmldiv_a to cmldiv_b to cml2cmos to tspcdiv x3 | | CML outputs, each stage AC-coupling its own input; CMOS from cml2cmos on; fb = f/32 |

Loop design point at typical, 4.8 GHz (fc 2.8 MHz, zero at fc/5, poles at 5 fc and 20 fc):
Kvco 120 MHz/V, Icp 400 uA, so R1 = 2 pi fc N / (Icp Kvco) = 11.7 kOhm, C1 = 24 pF, C2 = 1 pF,
R3 C3 = 2.8 ns (C3 counts the varactors' load on vtune).

## Design failures and fixes
