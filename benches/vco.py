"""Oscillator bench (signoff bench `vco`): every band at vtune 0.5, 0.9 and 1.3 V, with its real
loads; every band at vtune 0 and vdd for the device voltage; the supply pushing.

Deck: the oscillator (cells vco) on its coil (top/coil.sp, centre tap to vdd), fed by the bias
cell (ib_vco, ib_buf, vb_div); the 50-Ohm buffer (buf50) into 10 nF and 50 Ohm; the first divider
(cmldiv_a) on the tank. vtune is a DC source (in DC, vtune = vctrl). A short differential current
kick starts each run; the frequency is the average over 16 periods of tankp - tankn (zero crossings,
interpolated by .meas) after 14 periods of start-up, and is checked settled: the two halves of the
window must agree within 0.05 %, and the swing within 2 %.

Two ngspice processes, codes 0-15 and 16-31, each one .control loop (alter on the band sources
and vtune; the models load once) of 32 band runs at vtune 0.5 and 1.3 V (9 ns) and 32 short runs
at vtune 0 and vdd (5.5 ns: 14 periods to settle, 6 read; swing settled within 2 %), which only the
device voltage reads. Then, side by side: one process runs vtune 0.9 V in every band that holds a
lock point (the Kvco chords there), 0.7 and 1.1 V in the band nearest 4.8 GHz (with 0.5, 0.9 and
1.3 V, the fine grid for the Kvco slope), and an AC run for vtune's input capacitance; the other
the supply pushing in that band. The band is first taken from the 0.5 / 1.3 V midpoints; if,
with 0.9 V known, another band is nearest 4.8 GHz at 0.9 V, its fine points and the pushing run
again there. Bands without a lock point are not run at 0.9 V: their centres (for step_ratio_max)
are the 0.5 / 1.3 V midpoints.

Device voltage (row device_voltage, review L3, the third review T4): every 1.8 V MOSFET of vco,
buf50 and cmldiv_a is read from $SIGNOFF_NETLIST (through any subcircuit levels below them), and
the oscillator's 3.3 V native varactors beside them; each band deck saves only the tank, the supply
current and those devices' terminals, and at vtune 0, 0.5, 1.3 V and vdd measures over the settled
window the largest and smallest difference across each node pair that is some device's gate-source,
gate-drain or drain-source. max_device_v is the largest magnitude over the 1.8 V devices (the
row); max_varactor_3v3_v the same over the 3.3 V varactors (held to 1.95 V by design, printed
only); the device(s), band and vtune go to stderr, max_device_band and max_device_vtune are printed
as extras, and $SIGNOFF_DIR/device_v.csv lists each device's largest value.

Supply pushing (row supply_pushing, the third review T2): the band nearest 4.8 GHz at vtune 0.9 V
(held), a 10 mV peak sine at 20 MHz on both supplies of the deck (the oscillator, coil and buffer;
the bias cell and the divider); 3 ns to start, then 3 periods of the tone (153 ns at 4 ps). Each
period of the tank (rising zero crossings, interpolated) gives a frequency; a least-squares fit to
a cubic in time (the slow settling after the start) plus a sine and a cosine at 20 MHz gives the
deviation's peak, divided by 10 mV.

Figures (the architecture, "Figures"): fmin_ghz, fmax_ghz, overlap_pct, max_device_v,
min_swing_mv (every band at vtune 0.5 and 1.3 V), pushing_mhz_v; extras max_varactor_3v3_v,
pushing_band, kvco_min_mhz_v, kvco_max_mhz_v (every 0.2 V step of the fine grid, and the 0.4 V
chords of every band holding a lock point), swing_min_mv (also at 0.9 V), band_width_min_mhz,
band_width_lock_min_mhz (bands holding a lock point), step_ratio_max, margin_low_pct,
margin_high_pct, ivdd_ma (vco and buf50 supply), vtune_cap_ff, points_per_s. Also writes
$SIGNOFF_DIR/bands.csv and kvco_fine.csv.
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

VT = (0.5, 0.9, 1.3)              # tuning points of every band
VT_FINE = (0.5, 0.7, 0.9, 1.1, 1.3)  # the band nearest 4.8 GHz
LOCK_LO, LOCK_HI = 4.68, 4.92     # GHz, the output range (fref 146.25 to 153.75 MHz x 32)
N_SKIP, N_AVG = 14, 16            # start-up periods skipped, periods averaged (band runs)
T_STOP = "9n"                     # 30 periods at 3.4 GHz, below the lowest band at any corner
T_STEP = "4p"                     # about 50 steps a period at 5 GHz
SETTLE_TOL = 5e-4                 # the window's two halves agree within 0.05 %
SWING_TOL = 0.02                  # and the swing within 2 %
# short runs at the rails (device voltage only): 14 periods to settle, 6 read
N_SKIP_S, N_AVG_S, T_STOP_S = 14, 6, "5.5n"
# supply pushing: a 10 mV peak tone at 20 MHz on every supply, the band nearest 4.8 GHz, vtune held
PUSH_VT, PUSH_F, PUSH_A = 0.9, 20e6, 0.01
PUSH_SETTLE = 3e-9                # the oscillator's start and the kick, before the window
PUSH_CYCLES = 3                   # 20 MHz periods read


DEV_CELLS = (("xvco", "vco", {"vdd": "vdd_osc", "vss": "0", "vtune": "vtune", "ib_vco": "ib_vco",
                                "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3", "b4": "b4",
                                "tankp": "tankp", "tankn": "tankn"}),
             ("xbuf", "buf50", {"vdd": "vdd_osc", "vss": "0", "ib_buf": "ib_buf", "tankp": "tankp",
                                "tankn": "tankn", "out": "out"}),
             ("xdiv", "cmldiv_a", {"vdd": "vdd", "vss": "0", "vb_div": "vb_div", "inp": "tankp",
                                   "inn": "tankn", "outp": "divp", "outn": "divn"}))
DEV_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
# the oscillator's 3.3 V native varactors: not in the row (1.8 V devices), but held to the same
# 1.95 V gate to channel by design (the third review, T4) and printed as max_varactor_3v3_v
HV_MODEL = re.compile(r"^sky130_fd_pr__nfet_03v3_nvt$", re.I)
DEV_VT = (0.5, 1.3)               # the device-voltage figure's tuning points in the band runs
# and at the rails (short runs): vtune 0 and vdd


def subckts(text):
    """{name: (ports, [lines])} of every .subckt in TEXT, continuation lines joined."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    for l in lines:
        tok = l.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            out[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif tok[0].lower().startswith(".ends"):
            cur = None
        elif cur:
            out[cur][1].append(l)
    return out


def devices(text):
    """[(device path, (d, g, s) as top-level node names)] of every 1.8 V MOSFET in the cells
    that the device-voltage row covers, through any subcircuit levels below them."""
    subs = subckts(text)
    found = []

    def walk(cell, path, nodemap):
        if cell not in subs:
            raise spice.SimError(f"cell {cell} missing from the netlist")
        ports, body = subs[cell]
        for l in body:
            tok = [t for t in l.split() if "=" not in t]
            if not tok[0].lower().startswith("x"):
                continue
            # X name node ... model (params dropped above): the model is the last token
            name, model, nodes = tok[0].lower(), tok[-1].lower(), [t.lower() for t in tok[1:-1]]
            full = [nodemap.get(n, n if n in ("0", "gnd") else f"{path}.{n}") for n in nodes]
            if model in subs:
                walk(model, f"{path}.{name}", dict(zip(subs[model][0], full)))
            elif DEV_MODEL.match(model) or HV_MODEL.match(model):
                if len(full) < 3:
                    raise spice.SimError(f"{path}.{name}: too few terminals")
                tag = "" if DEV_MODEL.match(model) else " (3.3 V)"
                found.append((f"{path}.{name}{tag}", tuple(full[:3])))

    for inst, cell, ports in DEV_CELLS:
        cports = subs.get(cell, ([], []))[0]
        if set(cports) != set(ports):
            raise spice.SimError(f"{cell}: ports {cports} are not the bench's {sorted(ports)}")
        walk(cell, inst, ports)
    if not found:
        raise spice.SimError("no 1.8 V device found in vco, buf50 and cmldiv_a")
    return found


def vexpr(n):
    return "0" if n in ("0", "gnd") else f"v({n})"


def tagof(code, vt):
    return f"c{code}_v{int(round(vt * 100))}"


def deck(title, runs, pairs=(), devfile=None, short=()):
    """A deck with one .control loop over RUNS = [(code, vtune), ...] (band runs) and SHORT (the
    same, short runs at the rails); at the device-voltage points (band runs at vtune in DEV_VT, and
    every short run) also the extremes of each node pair of PAIRS over the window, written to
    DEVFILE in the run folder (a file, since ngspice's stderr may split a long stdout line)."""
    vdd = spice.VDD
    lines = [f"* {title}", spice.includes().rstrip(), f".include {spice.top('top/coil.sp')}", f"""
* supplies: the oscillator, its coil and the buffer on their own source, to read their current
Vosc vdd_osc 0 {vdd}
Vaux vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
* the pump's and comparators' bias inputs: their diode-connected NMOS
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
Xvco vdd_osc 0 vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
Xcoil tankp tankn vdd_osc coil
Xbuf vdd_osc 0 ib_buf tankp tankn out buf50
Cac out pad 10n
Rload pad 0 50
Xdiv vdd 0 vb_div tankp tankn divp divn cmldiv_a
Vt vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
* start-up kick: 2 mA for 50 ps across the tank (100 fC, about 70 mV)
Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)
.options method=trap reltol=1e-4
.control
set num_threads=1
"""]
    if pairs:
        # save only what is read: the tank, the supply current and every device terminal
        nodes = sorted({n for p in pairs for n in p if n not in ("0", "gnd")} | {"tankp", "tankn"})
        lines.append("save i(vosc) " + " ".join(f"v({n})" for n in nodes))
    for code, vt, is_short in [(c, v, False) for c, v in runs] + [(c, v, True) for c, v in short]:
        tag = tagof(code, vt)
        skip, avg, tstop = (N_SKIP_S, N_AVG_S, T_STOP_S) if is_short else (N_SKIP, N_AVG, T_STOP)
        n1, n2, n3 = skip, skip + avg // 2, skip + avg
        lines.append(f"alter vt dc = {vt}")
        for b in range(5):
            lines.append(f"alter vb{b} dc = {vdd if (code >> b) & 1 else 0}")
        lines.append(f"""tran {T_STEP} {tstop} 0 {T_STEP}
let npl = length(time)
let vd = v(tankp) - v(tankn)
meas tran ta when vd=0 rise={n1}
meas tran tb when vd=0 rise={n2}
meas tran tc when vd=0 rise={n3}
meas tran va1 max vd from=$&ta to=$&tb
meas tran vb1 min vd from=$&ta to=$&tb
meas tran va2 max vd from=$&tb to=$&tc
meas tran vb2 min vd from=$&tb to=$&tc
meas tran iosc avg i(vosc) from=$&ta to=$&tc
echo "{tag}_t1 = $&ta"
echo "{tag}_t2 = $&tb"
echo "{tag}_t3 = $&tc"
echo "{tag}_s1hi = $&va1"
echo "{tag}_s1lo = $&vb1"
echo "{tag}_s2hi = $&va2"
echo "{tag}_s2lo = $&vb2"
echo "{tag}_i = $&iosc"
echo "{tag}_n = $&npl"
""")
        if pairs and (is_short or vt in DEV_VT):
            for k, (a, b) in enumerate(pairs):
                lines.append(f"let dv = {vexpr(a)} - {vexpr(b)}\n"
                             f"meas tran dx max dv from=$&ta to=$&tc\n"
                             f"meas tran dn min dv from=$&ta to=$&tc\n"
                             f"echo \"{tag}_p{k} = $&dx $&dn\" >> {devfile}")
        lines.append("destroy all")
    lines.append('.endc\n.end\n')
    return "\n".join(lines)


def cap_deck():
    """vtune's small-signal input capacitance at the operating point, code 16."""
    vdd = spice.VDD
    return f"""* vco: vtune input capacitance
{spice.includes().rstrip()}
.include {spice.top('top/coil.sp')}
Vosc vdd_osc 0 {vdd}
Vaux vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
Xvco vdd_osc 0 vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
Xcoil tankp tankn vdd_osc coil
Xbuf vdd_osc 0 ib_buf tankp tankn out buf50
Cac out pad 10n
Rload pad 0 50
Xdiv vdd 0 vb_div tankp tankn divp divn cmldiv_a
Vt vtune 0 0.9 ac 1
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
.control
set num_threads=1
foreach vt 0.5 0.9 1.3
alter vt dc = $vt
ac lin 1 1e6 1e6
let cin = -imag(i(vt))/(2*pi*1e6)*1e15
echo "cin_$vt = $&cin"
end
.endc
.end
"""


def parse(figs, runs, avg=None, ftol=SETTLE_TOL):
    """{(code, vt): (f_GHz, swing_V, i_A)} from a deck's printed times, checked: the window's two
    halves agree within FTOL in frequency and SWING_TOL in swing."""
    avg = avg or N_AVG
    out = {}
    for code, vt in runs:
        tag = tagof(code, vt)
        t1, t2, t3 = spice.need(figs, tag + "_t1", tag + "_t2", tag + "_t3")
        hi1, lo1, hi2, lo2 = spice.need(figs, tag + "_s1hi", tag + "_s1lo", tag + "_s2hi", tag + "_s2lo")
        i = spice.need(figs, tag + "_i")
        if not (t1 < t2 < t3):
            raise spice.SimError(f"{tag}: zero crossings out of order")
        fa = (avg // 2) / (t2 - t1)
        fb = (avg - avg // 2) / (t3 - t2)
        f = avg / (t3 - t1)
        sa, sb = (hi1 - lo1) / 2, (hi2 - lo2) / 2
        if abs(fa - fb) / f > ftol:
            raise spice.SimError(f"{tag}: frequency not settled ({fa/1e9:.5f} then {fb/1e9:.5f} GHz)")
        if abs(sa - sb) / max(sa, sb) > SWING_TOL:
            raise spice.SimError(f"{tag}: swing not settled ({sa:.4f} then {sb:.4f} V)")
        out[(code, vt)] = (f / 1e9, min(sa, sb), -i)
    return out


def push_deck(code):
    """The band CODE at vtune PUSH_VT, held, with a PUSH_A peak sine at PUSH_F on both supplies
    (the oscillator, coil and buffer; the bias cell and the divider); writes the tank's
    differential voltage to push.txt for the zero crossings."""
    vdd = spice.VDD
    t_end = PUSH_SETTLE + PUSH_CYCLES / PUSH_F
    bits = "\n".join(f"Vb{b} b{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(5))
    return f"""* vco: supply pushing, band {code}, vtune {PUSH_VT} V, {PUSH_A * 1e3:g} mV at {PUSH_F / 1e6:g} MHz on vdd
{spice.includes().rstrip()}
.include {spice.top('top/coil.sp')}
Vosc vdd_osc 0 SIN({vdd} {PUSH_A} {PUSH_F:g})
Vaux vdd 0 SIN({vdd} {PUSH_A} {PUSH_F:g})
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
Xvco vdd_osc 0 vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
Xcoil tankp tankn vdd_osc coil
Xbuf vdd_osc 0 ib_buf tankp tankn out buf50
Cac out pad 10n
Rload pad 0 50
Xdiv vdd 0 vb_div tankp tankn divp divn cmldiv_a
Vt vtune 0 {PUSH_VT}
{bits}
Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(tankp) v(tankn)
tran {T_STEP} {t_end:.4g} 0 {T_STEP}
let vd = v(tankp) - v(tankn)
let npl = length(time)
echo "push_n = $&npl"
wrdata push.txt vd
.endc
.end
"""


def pushing(path):
    """Peak frequency deviation at PUSH_F per volt of the tone, from the rising zero crossings of
    the tank in push.txt over PUSH_CYCLES whole periods of the tone after PUSH_SETTLE: a least-
    squares fit of each period's frequency to a cubic in t (the slow settling of the varactor bias
    filters after the start) plus c sin + d cos at PUSH_F."""
    import numpy as np
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    t_end = PUSH_SETTLE + PUSH_CYCLES / PUSH_F
    tc = tc[(tc >= PUSH_SETTLE) & (tc <= t_end)]
    if len(tc) < 100 * PUSH_CYCLES:
        raise spice.SimError(f"pushing: only {len(tc)} zero crossings in the window")
    fk = 1.0 / np.diff(tc)
    tm = 0.5 * (tc[1:] + tc[:-1])
    w = 2 * np.pi * PUSH_F
    x = (tm - tm.mean()) / (tm.max() - tm.min())
    A = np.column_stack([np.sin(w * tm), np.cos(w * tm), np.ones_like(x), x, x ** 2, x ** 3])
    coef, *_ = np.linalg.lstsq(A, fk, rcond=None)
    resid = fk - A @ coef
    dev = float(np.hypot(coef[0], coef[1]))
    spice.log(f"pushing: {len(fk)} periods, mean {coef[2] / 1e9:.5f} GHz, deviation at "
              f"{PUSH_F / 1e6:g} MHz {dev / 1e3:.1f} kHz peak, fit residual {resid.std() / 1e3:.1f} kHz rms, "
              f"drift over the window {coef[3] / 1e3:.1f} kHz")
    return dev / PUSH_A / 1e6


def main():
    t0 = time.time()
    with open(spice.NETLIST) as fh:
        devs = devices(fh.read())
    # every node pair across which a device's Vgs, Vgd or Vds is read, with the devices it covers
    pair_devs = {}
    for name, (d, g, s) in devs:
        for kind, (a, b) in (("Vgs", (g, s)), ("Vgd", (g, d)), ("Vds", (d, s))):
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            pair_devs.setdefault(key, []).append(f"{name} {kind}")
    pairs = sorted(pair_devs)
    n_hv = sum("(3.3 V)" in n for n, _ in devs)
    spice.log(f"vco bench: {len(devs) - n_hv} devices of 1.8 V in vco, buf50 and cmldiv_a, {n_hv} varactors "
              f"of 3.3 V, {len(pairs)} node pairs")
    rails = (0.0, spice.VDD)
    edges = (VT[0], VT[-1])                # 0.5 and 1.3 V: every band; 0.9 V only where a lock point is
    halves = [[(c, v) for c in range(0, 16) for v in edges], [(c, v) for c in range(16, 32) for v in edges]]
    shorts = [[(c, v) for c in range(0, 16) for v in rails], [(c, v) for c in range(16, 32) for v in rails]]
    devfiles = [f"device_v{k}.txt" for k in range(2)]
    os.makedirs(spice.RUNDIR, exist_ok=True)
    for name in devfiles + ["push.txt"]:
        if os.path.exists(os.path.join(spice.RUNDIR, name)):
            os.remove(os.path.join(spice.RUNDIR, name))
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs = [ex.submit(spice.run, f"vco_bands{k}",
                          deck(f"vco: bands, part {k}", r, pairs, devfiles[k], sh))
                for k, (r, sh) in enumerate(zip(halves, shorts))]
        results = [j.result() for j in jobs]   # re-raises a SimError
    meas, points, proc_s = {}, 0, 0.0
    worst = (-1.0, None, None, None)       # (volts, pair, code, vtune), 1.8 V devices
    worst_hv = (-1.0, None, None, None)    # the same, 3.3 V varactors
    per_pair = {}                           # pair: (volts, code, vtune), its largest
    lv_pair = {pr: any("(3.3 V)" not in d for d in ds) for pr, ds in pair_devs.items()}
    for (figs, _, stats), runs, sh, devfile in zip(results, halves, shorts, devfiles):
        meas.update(parse(figs, runs))
        parse(figs, sh, N_AVG_S, 5e-3)     # the short runs: swing settled within 2 %, frequency 0.5 %
        with open(os.path.join(spice.RUNDIR, devfile)) as fh:
            log_text = fh.read()
        for c, v in [r for r in runs if r[1] in DEV_VT] + sh:
            tag = tagof(c, v)
            for k, pr in enumerate(pairs):
                m = re.search(rf"^{tag}_p{k}\s*=\s*(\S+)\s+(\S+)\s*$", log_text, re.M)
                if not m:
                    raise spice.SimError(f"{tag}: device voltage of {pr} not printed")
                hi, lo = float(m.group(1)), float(m.group(2))
                if not (hi >= lo):
                    raise spice.SimError(f"{tag}: device voltage of {pr} not measured ({hi}, {lo})")
                vmax = max(abs(hi), abs(lo))
                if vmax > per_pair.get(pr, (-1.0,))[0]:
                    per_pair[pr] = (vmax, c, v)
                if lv_pair[pr] and vmax > worst[0]:
                    worst = (vmax, pr, c, v)
                if not lv_pair[pr] and vmax > worst_hv[0]:
                    worst_hv = (vmax, pr, c, v)
        points += sum(int(spice.need(figs, tagof(c, v) + "_n")) for c, v in runs + sh)
        proc_s += stats["seconds"]

    f = {k: v[0] for k, v in meas.items()}
    lo = {c: min(f[(c, 0.5)], f[(c, 1.3)]) for c in range(32)}
    hi = {c: max(f[(c, 0.5)], f[(c, 1.3)]) for c in range(32)}
    # bands that hold a lock point (some vtune in 0.5 to 1.3 V gives 4.68 to 4.92 GHz)
    lock_bands = [c for c in range(32) if lo[c] <= LOCK_HI and hi[c] >= LOCK_LO]
    if not lock_bands:
        raise spice.SimError("no band reaches 4.68 to 4.92 GHz")
    # Second pass, two processes side by side: vtune 0.9 V in every band that holds a lock point,
    # 0.7 and 1.1 V in the band whose 0.5 / 1.3 V midpoint is nearest 4.8 GHz (the fine grid), and
    # vtune's input capacitance; beside it the supply pushing in that band. If, with 0.9 V known,
    # another band is nearest 4.8 GHz at 0.9 V, its fine points and the pushing run again there.
    near = min(lock_bands, key=lambda c: abs((f[(c, 0.5)] + f[(c, 1.3)]) / 2 - 4.8))

    def second(band, mids):
        runs = [(c, 0.9) for c in mids] + [(band, 0.7), (band, 1.1)]
        out = spice.run(f"vco_mid{band}", deck(f"vco: 0.9 V in the lock bands, fine grid of band {band}", runs))
        return runs, out, (spice.run("vco_cin", cap_deck()) if mids else None)

    def push_run(band):
        return spice.run(f"vco_push{band}", push_deck(band))

    mids = lock_bands
    for attempt in range(2):
        with ThreadPoolExecutor(max_workers=2) as ex:
            js = ex.submit(second, near, mids)
            jp = ex.submit(push_run, near)
            runs2, (figs2, _, st2), cin_out = js.result()
            figs_p, _, st_p = jp.result()
        meas.update(parse(figs2, runs2))
        points += sum(int(spice.need(figs2, tagof(c, v) + "_n")) for c, v in runs2)
        points += int(spice.need(figs_p, "push_n"))
        proc_s += st2["seconds"] + st_p["seconds"]
        if cin_out is not None:
            figs_c = cin_out[0]
        f = {k: v[0] for k, v in meas.items()}
        nearest = min(lock_bands, key=lambda c: abs(f[(c, 0.9)] - 4.8))
        if nearest == near:
            break
        spice.log(f"vco bench: band {nearest}, not {near}, is nearest 4.8 GHz at 0.9 V: its fine "
                  f"points and the pushing again")
        near, mids = nearest, []
    else:
        raise spice.SimError("the band nearest 4.8 GHz at 0.9 V moved twice")
    fine = {(near, v): meas[(near, v)] for v in VT_FINE}
    cin = [spice.need(figs_c, f"cin_{v}") for v in ("0.5", "0.9", "1.3")]
    push = pushing(os.path.join(spice.RUNDIR, f"push.txt"))

    # ---- figures ----
    fmin = min(f[(c, v)] for c in range(32) for v in (0.5, 1.3))
    fmax = max(f[(c, v)] for c in range(32) for v in (0.5, 1.3))
    width = {c: hi[c] - lo[c] for c in range(32)}
    for c in range(32):
        if not f[(c, 0.5)] < f.get((c, 0.9), f[(c, 0.5)] + 1e-9) < f[(c, 1.3)]:
            raise spice.SimError(f"band {c}: frequency does not rise with vtune")
    overlap, step_ratio = [], []
    for c in range(31):
        upper, lower = c, c + 1       # code 0 is the highest band
        narrow = min(width[upper], width[lower])
        overlap.append((hi[lower] - lo[upper]) / narrow * 100)
        # band centres as the 0.5 / 1.3 V midpoints (0.9 V is run only in the lock bands)
        step_ratio.append(abs(f[(upper, 0.5)] + f[(upper, 1.3)] - f[(lower, 0.5)] - f[(lower, 1.3)]) / 2 / narrow)
    # Kvco: every segment of the fine grid in the band nearest 4.8 GHz, and at every lock point
    kv = [(fine[(near, b)][0] - fine[(near, a)][0]) / (b - a) * 1e3
          for a, b in zip(VT_FINE[:-1], VT_FINE[1:])]
    for c in lock_bands:
        for a, b in ((0.5, 0.9), (0.9, 1.3)):
            if LOCK_LO <= f[(c, a)] <= LOCK_HI or LOCK_LO <= f[(c, b)] <= LOCK_HI:
                kv.append((f[(c, b)] - f[(c, a)]) / (b - a) * 1e3)
    swing = min(meas[(c, v)][1] for c in range(32) for v in (0.5, 1.3))
    swing_all = min(v[1] for v in meas.values())
    ivdd = max(v[2] for v in meas.values())

    os.makedirs(spice.RUNDIR, exist_ok=True)
    with open(os.path.join(spice.RUNDIR, "bands.csv"), "w") as fh:
        fh.write("code,f_0v5_ghz,f_0v9_ghz,f_1v3_ghz,swing_min_mv\n")
        for c in range(32):
            sw = min(meas[(c, v)][1] for v in VT if (c, v) in meas) * 1e3
            f09 = f"{f[(c, 0.9)]:.5f}" if (c, 0.9) in f else ""
            fh.write(f"{c},{f[(c, 0.5)]:.5f},{f09},{f[(c, 1.3)]:.5f},{sw:.0f}\n")
    with open(os.path.join(spice.RUNDIR, "kvco_fine.csv"), "w") as fh:
        fh.write("code,vtune_v,f_ghz\n")
        for v in VT_FINE:
            fh.write(f"{near},{v},{fine[(near, v)][0]:.5f}\n")
    spice.log(f"vco bench: band nearest 4.8 GHz at 0.9 V is {near}; {points} points in "
              f"{proc_s:.0f} process-seconds, {time.time() - t0:.0f} s wall")

    with open(os.path.join(spice.RUNDIR, "device_v.csv"), "w") as fh:
        fh.write("device,terminals,max_v,band,vtune_v\n")
        rows = []
        for pr, (v, c, vt) in per_pair.items():
            for dv in pair_devs[pr]:
                rows.append((v, dv, c, vt))
        for v, dv, c, vt in sorted(rows, reverse=True):
            fh.write(f"{dv.rsplit(' ', 1)[0]},{dv.split()[-1]},{v:.4f},{c},{vt}\n")
    vmax, pr, wc, wv = worst
    spice.log(f"largest device voltage {vmax:.3f} V: {', '.join(pair_devs[pr])} "
              f"(nodes {pr[0]}, {pr[1]}), band {wc}, vtune {wv} V")
    if worst_hv[1] is not None:
        spice.log(f"largest 3.3 V varactor voltage {worst_hv[0]:.3f} V: {', '.join(pair_devs[worst_hv[1]])}, "
                  f"band {worst_hv[2]}, vtune {worst_hv[3]} V")
    spice.emit("max_device_v", vmax, "{:.3f}")
    spice.emit("max_device_band", wc, "{:d}")
    spice.emit("max_device_vtune", wv, "{:.2f}")
    if worst_hv[1] is not None:
        spice.emit("max_varactor_3v3_v", worst_hv[0], "{:.3f}")
    spice.emit("min_swing_mv", swing * 1e3, "{:.0f}")
    spice.emit("pushing_mhz_v", push, "{:.1f}")
    spice.emit("pushing_band", near, "{:d}")
    spice.emit("fmin_ghz", fmin, "{:.4f}")
    spice.emit("fmax_ghz", fmax, "{:.4f}")
    spice.emit("overlap_pct", min(overlap), "{:.1f}")
    spice.emit("kvco_min_mhz_v", min(kv), "{:.1f}")
    spice.emit("kvco_max_mhz_v", max(kv), "{:.1f}")
    spice.emit("swing_min_mv", swing_all * 1e3, "{:.0f}")
    spice.emit("band_width_min_mhz", min(width.values()) * 1e3, "{:.1f}")
    spice.emit("band_width_lock_min_mhz", min(width[c] for c in lock_bands) * 1e3, "{:.1f}")
    spice.emit("step_ratio_max", max(step_ratio), "{:.3f}")
    spice.emit("margin_low_pct", (LOCK_LO - fmin) / LOCK_LO * 100, "{:.2f}")
    spice.emit("margin_high_pct", (fmax - LOCK_HI) / LOCK_HI * 100, "{:.2f}")
    spice.emit("ivdd_ma", ivdd * 1e3, "{:.2f}")
    spice.emit("vtune_cap_ff", max(cin), "{:.0f}")
    spice.emit("points_per_s", points / proc_s, "{:.0f}")


if __name__ == "__main__":
    spice.main(main)
