"""Noise sources of the loop model, measured in ngspice at one corner (the architecture, "Model").

measure(spice) returns the model parameter file's noise keys (noise.f, noise.vco_dbc,
noise.cp_a2hz, noise.div_s2hz, noise.ref_dbc: lists on the offset grid, 1 kHz to 100 MHz, ten
points a decade) and extra figures (keys without the `noise.` prefix) that the caller prints.
Run alone (`python3 benches/noise.py` with the SIGNOFF_* variables of a signoff run folder) it
prints the extra figures and each source at 1 MHz, and writes noise.csv into $SIGNOFF_DIR.

1. Oscillator (Hajimiri and Lee's impulse sensitivity function, ISF). The oscillator with its
   real loads (the oscillator fixture: vco on its coil, the bias cell, buf50 into 10 nF and 50 Ohm; cmldiv_a dividing) in the band nearest 4.8 GHz at vtune 0.9 V (found here: two probe bands, a fit of
   1/f^2 against the code, then the predicted band and its neighbour).
   - ISF: one transient, 200 steps a cycle, of two identical copies of the fixture in one circuit
     (so both share one time grid): copy A runs free, copy B takes N_KICK small differential
     charge kicks (Q_KICK, a 2-step triangle of current from tankn into tankp) at phases spread
     over the cycle, one every M_KICK cycles after SETTLE cycles of start-up. Each kick's phase
     step is the change of B's zero-crossing lag behind A (both edges of tankp - tankn), read
     over the cycles READ_FROM to READ_TO after the kick against the same read after the kick
     before: dphi = Gamma(theta) * dq / q_max. A second process does the same with twice the
     charge: the two must agree (linearity); the ISF is the small kick's.
     q_max = C_d * V_d, with C_d = 1 / ((2 pi f0)^2 L_d) the differential tank capacitance
     (L_d the coil's differential inductance, from the coil model) and V_d the differential
     peak swing of copy A.
   - Noise currents: the fixture without its coil, tankp and tankn held by DC sources at N_BIAS
     instantaneous voltages of copy A's settled cycle; the differential current noise into the
     tank, i_d = (i_p - i_n)/2 (read through noiseless current-controlled sources), by .noise
     (ngspice's default Sparse solver, checked in the log: KLU breaks .noise) from 1 kHz to
     10 GHz. The nodes coupled through capacitors (varactor gates, bank plates, the divider's
     clock gates) stay at their DC bias there: a stated simplification. The white level of each
     bias point is read at f0 (where the ISF's main harmonic converts it, and where the losses
     coupled through the MIMs show). The coil's own loss is added by hand: 4kT/Rp with
     Rp = R_s (1 + Q^2), R_s the coil's series resistance and Q = 2 pi f0 L_d / R_s, stationary.
     Slow noise (at the offset f itself, flicker and the tail's filtered bias noise) reaches the
     phase through the ISF's dc term, with its sign over the cycle: the tail current's noise
     (bias cell, mirror, tail) through its transfer ht(theta) to i_d, measured at each bias point
     by an AC test current on ib_vco, and the pair's own (M1 always pulls i_d one way, M2 the
     other): Gamma_eff,dc = mean_theta(Gamma a), a the signed modulation.
   - L(f) = 10 log10( S_phi / 2 ), S_phi = [ mean_theta(Gamma^2 S_w) + Gamma_rms^2 4kT/Rp
     + sum_slow Gamma_eff,dc^2 S(f) ] / (q_max^2 (2 pi f)^2): the 1/f^2 part from the white
     sources with the ISF at each bias point, the 1/f^3 part from the slow sources.
   - Checks: Leeson's L = 2 F k T / P_s (f0 / (2 Q_t f))^2 with F = 2, the tank's effective
     parallel resistance Rp_t = pi V_d / (2 I_tail) (from the tail current read at the coil's
     centre tap), P_s = V_d^2 / (2 Rp_t), Q_t = Rp_t / (2 pi f0 L_d): it has no up-conversion
     term, so it compares with the white (1/f^2) part. The slow path's gain is checked by the
     oscillator's pushing: two probes with +-PUSH_I on ib_vco give df/di, against the ISF's
     Gamma_eff,dc,tail / (2 pi q_max).
2. Pump. .noise of cp fed by the bias cell (its noise on ib_cp included), the design code, vctrl held at
   vmid (0.9 V) by a source whose current is the output: idle, up on, down on, both on. In lock
   both switches are on for the detector's reset pulse t_r once a reference period T = 1/fref
   (in the model bench, the fit's pfd.reset_s: the up pulse at the pump's zero-charge offset,
   vctrl = vmid, where the locked loop sits; run alone, measured here on the pfd with coincident
   ref and fb edges): the pump's charge per period
   is the pulse's integral of the both-on noise current, so its in-lock PSD is
   d^2 sum_k S_on(|f + k fref|) sinc^2(pi (f + k fref) t_r) + S_idle(f), d = t_r / T (noise slower
   than the pulse counts d^2 times, white noise about d times). The plain rule d * S_on + S_idle
   is printed beside it (cp_in_1mhz_plain_pa_rthz).
   The pump's matching loop is an integrator open at DC: in the on states its output vt is held
   at its idle operating point (through 1 MH, open at every analysed frequency), as in lock,
   where it senses only between pulses; vt and the currents are printed.
3. Dividers, converter and detector: timing noise from each switching node's noise current at
   its crossing (the estimate is stated above chain_jitter).
4. Reference: a stated profile, not measured (ref_profile); never counted in the jitter row.
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice as _spice_module  # noqa: E402  (the design code only; the runs take spice as passed)

K_B = 1.380649e-23

F_TARGET = 4.8e9          # Hz: the band nearest this at vtune 0.9 V
VT = 0.9                  # V
STEPS = 200               # time steps a cycle (jitter runs)
SETTLE = 40               # cycles of start-up before the first kick
N_KICK = 24               # kicks (20 to 50)
M_KICK = 10               # cycles between kicks
READ_FROM, READ_TO = 6, 9.5   # cycles after a kick over which its phase step is read
Q_KICK = 5e-15            # C, the small kick; the second process uses twice it
N_BIAS = 16               # bias points over the cycle for .noise
CP_CODE = _spice_module.PUMP_CODE   # the design code
VMID = 0.9
GRID = [10 ** (3 + k / 10) for k in range(51)]   # 1 kHz to 100 MHz, 10 points a decade

def ref_profile(f):
    """The reference's phase noise: an ASSUMED profile, not a measurement, for the output of a
    150 MHz on-chip fractional-N reference synthesizer: -120 dBc/Hz flat up to 10 MHz, then
    falling 20 dB a decade to a -150 dBc/Hz floor (reached at 316 MHz, so -140 at 100 MHz).
    Shown apart only; never counted in the jitter row."""
    if f <= 10e6:
        return -120.0
    return max(-120.0 - 20 * math.log10(f / 10e6), -150.0)


# ---------------------------------------------------------------- oscillator fixture
def fixture(spice, kick=True):
    """The oscillator fixture (benches/fixtures/oscillator.sp: vco on the coil, the bias cell,
    buf50 into 10 nF and 50 Ohm) with cmldiv_a on the tank, as a local subcircuit, so that one
    circuit can hold copies. Ports: vdd, the tank, the coil's centre tap (the oscillator's supply,
    through a 0-V source from vdd), the band bits and vtune. KICK: the start-up kick of the
    oscillator bench (2 mA for 50 ps). The tail current is read as the coil's current (its two
    inductors, tank to centre tap)."""
    return f"""{spice.includes().rstrip()}
.include {spice.top('benches/fixtures/oscillator.sp')}
.subckt oscfix vdd tankp tankn ct b0 b1 b2 b3 b4 vtune
Xosc vdd ct 0 vtune b0 b1 b2 b3 b4 tankp tankn vb_div pad oscillator
Vct vdd ct 0
Xdiv vdd 0 vb_div tankp tankn divp divn cmldiv_a
{"Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)" if kick else "* no start-up kick"}
.ends
"""


def bits(spice, code):
    return "\n".join(f"Vb{b} b{b} 0 {spice.VDD if (code >> b) & 1 else 0}" for b in range(5))


def probe_deck(spice, code):
    """One band at vtune 0.9 V, 50 steps a cycle: frequency over 32 cycles after 14, swing,
    tail current; writes the last cycles of tankp and tankn (for the bias points)."""
    return f"""* noise: oscillator band {code} at vtune {VT} V
{fixture(spice)}
Vdd vdd 0 {spice.VDD}
Vt vtune 0 {VT}
{bits(spice, code)}
XA vdd tp tn ct b0 b1 b2 b3 b4 vtune oscfix
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 4p 12.5n 0 4p
let vd = v(tp) - v(tn)
meas tran ta when vd=0 rise=14
meas tran tb when vd=0 rise=46
meas tran vhi max vd from=$&ta to=$&tb
meas tran vlo min vd from=$&ta to=$&tb
let icoil = i(l.xa.xosc.xcoil.l_p) + i(l.xa.xosc.xcoil.l_n)
meas tran itail avg icoil from=$&ta to=$&tb
let np = length(time)
echo "ta = $&ta"
echo "tb = $&tb"
echo "vhi = $&vhi"
echo "vlo = $&vlo"
echo "itail = $&itail"
echo "npts = $&np"
rusage all
.endc
.end
"""


def probe(spice, code):
    """(f0 Hz, V_d peak V, tail current A, points, seconds) of one band."""
    figs, text, st = spice.run(f"noise_band{code}", probe_deck(spice, code))
    ta, tb, vhi, vlo, it, n = spice.need(figs, "ta", "tb", "vhi", "vlo", "itail", "npts")
    if not 0 < ta < tb:
        raise spice.SimError(f"band {code}: zero crossings out of order")
    return 32 / (tb - ta), (vhi - vlo) / 2, abs(it), n, st["seconds"]


PUSH_I = 2e-6            # A: the pushing check's step on the tail's bias line, each way


def push_deck(spice, code, di):
    """The probe with DI more current into the tail's bias line (ib_vco, 100 uA)."""
    return probe_deck(spice, code).replace(
        "XA vdd tp tn ct", f"* pushing check: {di * 1e6:+.1f} uA into ib_vco\nIpush 0 xa.xosc.ib_vco DC {di:.4e}\n"
        "XA vdd tp tn ct", 1)


def find_band(spice, pool, cost):
    """The band nearest F_TARGET at vtune 0.9 V: probes at codes 8 and 24, a fit of 1/f^2 linear
    in the code (the bank is binary-weighted, f = 1/(2 pi sqrt(L C))), then the predicted code and
    its neighbour on the far side of F_TARGET; repeated until F_TARGET is bracketed."""
    seen = {}

    def run(codes):
        codes = [c for c in codes if 0 <= c <= 31 and c not in seen]
        for c, r in zip(codes, pool.map(lambda c: probe(spice, c), codes)):
            seen[c] = r
            cost["points"] += r[3]
            cost["seconds"] += r[4]

    run([8, 24])
    for _ in range(4):
        cs = sorted(seen)
        x = np.array(cs, float)
        y = np.array([1 / seen[c][0] ** 2 for c in cs])
        b, a = np.polyfit(x, y, 1)
        c = int(round((1 / F_TARGET ** 2 - a) / b))
        c = min(max(c, 0), 31)
        run([c])
        nb = c + 1 if seen[c][0] > F_TARGET else c - 1   # code 0 is the highest band
        run([nb])
        lo = [k for k in seen if seen[k][0] >= F_TARGET]
        hi = [k for k in seen if seen[k][0] < F_TARGET]
        # bracketed by adjacent codes, or at an end of the bank
        if (lo and hi and min(hi) - max(lo) == 1) or (not hi and 31 in seen) or (not lo and 0 in seen):
            break
    else:
        raise spice.SimError("band search did not bracket 4.8 GHz")
    best = min(seen, key=lambda k: abs(seen[k][0] - F_TARGET))
    return best, seen[best]


def kick_times(f0):
    """(nominal kick start times, tstop): kick k lands SETTLE + k*M_KICK + k/N_KICK cycles in."""
    t0 = 1 / f0
    tk = [(SETTLE + k * M_KICK + k / N_KICK) * t0 for k in range(N_KICK)]
    return tk, tk[-1] + (M_KICK + 1) * t0


def isf_deck(spice, code, f0, q, tag):
    """Copies A (free) and B (kicked with charge Q) of the fixture in one circuit, 200 steps a
    cycle; writes time, tankp - tankn of A and of B, and tankp, tankn of A."""
    t0 = 1 / f0
    h = t0 / STEPS
    tk, tstop = kick_times(f0)
    ipk = q / h                          # triangle 2h wide: charge ipk * h
    pwl = ["0 0"] + [f"{t:.6e} 0 {t + h:.6e} {ipk:.6e} {t + 2 * h:.6e} 0" for t in tk]
    return f"""* noise: ISF of the oscillator, band {code}, vtune {VT} V, kicks of {q * 1e15:.1f} fC
{fixture(spice)}
Vdd vdd 0 {spice.VDD}
Vt vtune 0 {VT}
{bits(spice, code)}
XA vdd ap an act b0 b1 b2 b3 b4 vtune oscfix
XB vdd bp bn bct b0 b1 b2 b3 b4 vtune oscfix
* the kicks: a current from tankn into tankp of copy B, {N_KICK} triangles of {q * 1e15:.1f} fC
Ikick bn bp PWL({' '.join(pwl)})
.options method=trap reltol=1e-4
.save v(ap) v(an) v(bp) v(bn)
.control
set num_threads=1
tran {h:.5e} {tstop:.5e} 0 {h:.5e}
let da = v(ap) - v(an)
let db = v(bp) - v(bn)
let vap = v(ap)
let van = v(an)
let np = length(time)
set wr_singlescale
set wr_vecnames
wrdata isf_{tag}.txt da db vap van
echo "npts = $&np"
rusage all
.endc
.end
"""


def crossings(t, x):
    """Interpolated times of every zero crossing of X (both directions), and their directions."""
    a, b = x[:-1], x[1:]
    k = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    tc = t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])
    return tc, np.sign(b[k] - a[k])


def isf_read(spice, tag, f_deck, f0):
    """From the ISF table: kick phases (rad, 0 at A's rising zero crossing), phase steps (rad),
    the lag's drift inside each read window (rad, a settling check), V_d of A, A's settled cycle
    (phase, tankp, tankn) just before the first kick."""
    path = os.path.join(spice.RUNDIR, f"isf_{tag}.txt")
    if not os.path.exists(path):
        raise spice.SimError(f"isf_{tag}.txt was not written by the simulation")
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != 5:
        raise spice.SimError(f"isf_{tag}.txt: unexpected table shape {d.shape}")
    t, da, db, vap, van = d.T
    t0 = 1 / f0
    t0d = 1 / f_deck
    ta, sa = crossings(t, da)
    tb, sb = crossings(t, db)
    # start-up: skip the first 10 cycles (the operating point sits on a zero of tankp - tankn)
    ka, kb = ta > 10 * t0d, tb > 10 * t0d
    ta, sa, tb, sb = ta[ka], sa[ka], tb[kb], sb[kb]
    n = min(len(ta), len(tb))
    if n < 2 * (SETTLE - 10 + N_KICK * M_KICK) or np.any(sa[:n] != sb[:n]):
        raise spice.SimError(f"isf_{tag}: the copies' zero crossings do not pair up")
    ta, tb, sa = ta[:n], tb[:n], sa[:n]
    lag = tb - ta                        # B behind A, s
    tk, _ = kick_times(f_deck)
    rise = ta[sa > 0]

    def window(t_from, t_to):
        m = (ta >= t_from) & (ta <= t_to)
        if m.sum() < 4:
            raise spice.SimError(f"isf_{tag}: too few crossings in a read window")
        tt, ll = ta[m], lag[m]
        slope = np.polyfit(tt - tt.mean(), ll, 1)[0]
        return ll.mean(), slope * (t_to - t_from)

    phases, dphi, drift = [], [], []
    base, _ = window(tk[0] - 4 * t0, tk[0] - 0.5 * t0)
    for k, tkick in enumerate(tk):
        tcen = tkick + t0d / STEPS       # the triangle's centre
        r = rise[rise <= tcen][-1]
        phases.append(2 * math.pi * (tcen - r) / t0)
        after, dr = window(tkick + READ_FROM * t0, tkick + READ_TO * t0)
        dphi.append(-2 * math.pi * (after - base) / t0)
        drift.append(2 * math.pi * dr / t0)
        base = after
    # A's settled cycle before the first kick, and its swing over the whole run after SETTLE
    r1 = rise[rise < tk[0] - t0][-1]
    m = (t >= r1) & (t <= r1 + t0)
    cyc = (2 * math.pi * (t[m] - r1) / t0, vap[m], van[m])
    late = t > (SETTLE - 10) * t0
    vd = (da[late].max() - da[late].min()) / 2
    return np.array(phases), np.array(dphi), np.array(drift), vd, cyc


# The cross-coupled pair's devices in the .noise summaries. On the schematic they are XM1 (gate
# tankn) and XM2 (gate tankp); on the drawing's extraction each is many one-finger devices with
# Magic's names (X34, ...), so the pair is found in the netlist's vco cell by its connections: an
# nfet_01v8_lvt with its gate on one tank node and its drain and source on the other and the tail.
# M1 is every device gated by tankn, M2 every device gated by tankp; each share is the root sum of
# squares of its devices' output noise densities (uncorrelated devices).
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def pair_devices(spice):
    """(names gated by tankn, names gated by tankp) of the vco cell in the corner's netlist."""
    with open(spice.NETLIST) as f:
        text = f.read()
    m = re.search(r"^\s*\.subckt\s+vco\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        raise spice.SimError("noise: cell vco missing from the netlist")
    lines, cur = [], ""
    for ln in m.group(0).splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    lines.append(cur)
    g_n, g_p = [], []
    for ln in lines:
        w = ln.split()
        if len(w) < 6 or not w[0].lower().startswith("x") or w[5].lower() != PAIR_MODEL:
            continue
        d, g, src = (x.lower() for x in w[1:4])
        if g == "tankn" and {d, src} == {"tankp", "tail"}:
            g_n.append(w[0].lower())
        elif g == "tankp" and {d, src} == {"tankn", "tail"}:
            g_p.append(w[0].lower())
    if not g_n or not g_p:
        raise spice.SimError(f"noise: the pair not found in the vco cell ({len(g_n)} devices gated by "
                             f"tankn, {len(g_p)} by tankp)")
    return g_n, g_p


def pair_expr(names):
    """ngspice expression: the root sum of squares of the devices' onoise densities."""
    terms = [f"onoise.m.xvco.{n}.m{PAIR_MODEL}" for n in names]
    if len(terms) == 1:
        return terms[0]
    return "sqrt(" + " + ".join(f"{t}^2" for t in terms) + ")"


def osc_noise_deck(spice, code, points, tag):
    """The fixture without its coil (written out here: the oscillator fixture holds the coil), the
    tank held by Vp and Vn at each of POINTS = [(vp, vn)];
    i_d = (i(Vp) - i(Vn))/2 as v(hd) (1 V per A). At each point: .noise 1 kHz to 10 GHz with each
    device's share, and an AC run from a 1 A test current into ib_vco (the tail's bias line): the
    signed transfer of the tail current's slow noise to i_d at that phase."""
    m1, m2 = (pair_expr(n) for n in pair_devices(spice))
    lines = [f"""* noise: oscillator noise currents into the held tank, band {code}, vtune {VT} V
{spice.includes().rstrip()}
Vdd vdd 0 {spice.VDD}
Vt vtune 0 {VT}
{bits(spice, code)}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Xvco vdd 0 vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
Xbuf vdd 0 ib_buf tankp tankn out buf50
Cac out pad 10n
Rload pad 0 50
Xdiv vdd 0 vb_div tankp tankn divp divn cmldiv_a
* the tank held at one instant of the cycle; the differential current read noiselessly
Vp tankp 0 {spice.VDD}
Vn tankn 0 {spice.VDD}
Hp hx 0 Vp 0.5
Hn hd hx Vn -0.5
* test input on the tail's bias line (no DC)
Iib 0 ib_vco DC 0 AC 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""]
    for k, (vp, vn) in enumerate(points):
        lines.append(f"""alter vp dc = {vp:.5f}
alter vn dc = {vn:.5f}
noise v(hd) iib dec 10 1k 10g 1
setplot noise1
let st = onoise_spectrum
let s1 = {m1}
let s2 = {m2}
wrdata osn_{tag}_{k}.txt st s1 s2
destroy all
ac lin 1 1k 1k
let ht = real(v(hd))
echo "ht{k} = $&ht"
destroy all""")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def coil_values(spice):
    """(differential inductance H, series resistance Ohm) of the coil model, read from its file."""
    lh = rh = None
    with open(spice.top("top/coil.sp")) as fh:
        for line in fh:
            tok = line.split("$")[0].split()
            if len(tok) >= 4 and tok[0].upper() == "L_P":
                lh = spice_number(tok[3])
            if len(tok) >= 4 and tok[0].upper() == "R_P":
                rh = spice_number(tok[3])
    if lh is None or rh is None:
        raise spice.SimError("coil model: L_p or R_p not found in top/coil.sp")
    return 2 * lh, 2 * rh


def spice_number(s):
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    s = s.lower()
    for suf in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if s.endswith(suf):
            return float(s[: -len(suf)]) * mult[suf]
    return float(s)


def fourier_fit(theta, y, nh=6):
    """Least-squares Fourier series of Y(THETA) up to harmonic NH; returns a callable."""
    cols = [np.ones_like(theta)]
    for h in range(1, nh + 1):
        cols += [np.cos(h * theta), np.sin(h * theta)]
    coef = np.linalg.lstsq(np.array(cols).T, y, rcond=None)[0]

    def f(th):
        th = np.asarray(th, float)
        out = coef[0] * np.ones_like(th)
        for h in range(1, nh + 1):
            out = out + coef[2 * h - 1] * np.cos(h * th) + coef[2 * h] * np.sin(h * th)
        return out
    return f


def loginterp(f, x, y):
    """Y at F on a log-log interpolation of (X, Y), Y > 0."""
    return float(np.exp(np.interp(math.log(f), np.log(x), np.log(np.maximum(y, 1e-300)))))


def read_osn(spice, tag, k):
    path = os.path.join(spice.RUNDIR, f"osn_{tag}_{k}.txt")
    if not os.path.exists(path):
        raise spice.SimError(f"osn_{tag}_{k}.txt was not written by the simulation")
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != 4 or d.shape[0] != 71:
        raise spice.SimError(f"osn_{tag}_{k}.txt: unexpected table shape {d.shape}")
    return d[:, 0], d[:, 1] ** 2, d[:, 2] ** 2, d[:, 3] ** 2     # f, total, M1, M2 (A^2/Hz)


def oscillator_pn(spice, f0, vd, itail, isf, osn, ht, temp_k):
    """L(f) on GRID from the ISF and the noise currents; returns (list dBc/Hz, extra figures)."""
    ph, gam = isf
    ld, rs = coil_values(spice)
    w0 = 2 * math.pi * f0
    cd = 1 / (w0 ** 2 * ld)
    qmax = cd * vd
    g = fourier_fit(ph, gam)
    th = 2 * math.pi * np.arange(N_BIAS) / N_BIAS
    gk = g(th)
    g_rms = float(np.sqrt(np.mean(gam ** 2)))
    g_dc = float(np.mean(gam))
    fr = osn[0][0]
    # white: each bias point's level at f0, weighted by the ISF there; the coil's loss by hand
    sw = np.array([loginterp(f0, fr, o[1]) for o in osn])
    q_coil = w0 * ld / rs
    rp = rs * (1 + q_coil ** 2)
    s_coil = 4 * K_B * temp_k / rp
    num_w_dev = float(np.mean(gk ** 2 * sw))
    num_w_coil = g_rms ** 2 * s_coil
    # slow noise (at the offset frequency itself, through the ISF's dc term): the pair's own
    # (signed: M1's channel noise always pulls i_d negative, M2's positive) and the tail current's
    # (its signed transfer ht to i_d at each phase, from the test current on the tail's bias line)
    ht = np.asarray(ht)
    tail = np.array([np.maximum(o[1] - o[2] - o[3], 0) for o in osn])      # [k, f]
    s_ib = tail.sum(axis=0) / max(float(np.sum(ht ** 2)), 1e-30)          # referred to ib_vco
    g_tail = float(np.mean(gk * ht))                                      # Gamma_eff,dc per A/A
    a1 = -np.sqrt(np.array([o[2] for o in osn]))
    a2 = np.sqrt(np.array([o[3] for o in osn]))
    num_fl_pair = np.mean(gk[:, None] * a1, axis=0) ** 2 + np.mean(gk[:, None] * a2, axis=0) ** 2
    num_fl_tail = g_tail ** 2 * s_ib
    out, parts = [], []
    for f in GRID:
        j = lambda v: loginterp(f, fr, np.maximum(v, 1e-300))     # noqa: E731
        fl = j(num_fl_pair) + j(num_fl_tail)
        den = qmax ** 2 * (2 * math.pi * f) ** 2
        s_phi = (num_w_dev + num_w_coil + fl) / den
        out.append(10 * math.log10(s_phi / 2))
        parts.append(((num_w_dev + num_w_coil) / den / 2, fl / den / 2))
    # 1/f^3 corner: the highest grid offset at which the slow part is at least the white part
    corner = None
    for f, (pw, pf) in zip(GRID, parts):
        if pf >= pw:
            corner = f
    # Leeson, F = 2
    rpt = math.pi * vd / (2 * itail)
    ps = vd ** 2 / (2 * rpt)
    qt = rpt / (w0 * ld)
    lee = 10 * math.log10(2 * 2 * K_B * temp_k / ps * (f0 / (2 * qt * 1e6)) ** 2)
    i1m = GRID.index(min(GRID, key=lambda x: abs(x - 1e6)))
    extra = {
        "vco_f0_ghz": f0 / 1e9, "vco_swing_mv": vd * 1e3, "vco_itail_ma": itail * 1e3,
        "isf_gamma_rms": g_rms, "isf_gamma_dc": g_dc, "isf_qmax_pc": qmax * 1e12,
        "isf_ctank_ff": cd * 1e15, "vco_tail_gamma_dc": g_tail,
        "vco_in_white_pa_rthz": math.sqrt(num_w_dev / g_rms ** 2) * 1e12,
        "vco_coil_rp_ohm": rp,
        "vco_ib_noise_1mhz_pa_rthz": math.sqrt(loginterp(1e6, fr, s_ib)) * 1e12, "vco_coil_in_pa_rthz": math.sqrt(s_coil) * 1e12,
        "vco_pn_1mhz_dbc_hz": out[i1m],
        "vco_pn_1mhz_white_dbc_hz": 10 * math.log10(parts[i1m][0]),
        "vco_pn_1mhz_slow_dbc_hz": 10 * math.log10(max(parts[i1m][1], 1e-300)),
        "vco_pn_1mhz_tail_slow_dbc_hz": 10 * math.log10(max(loginterp(1e6, fr, num_fl_tail), 1e-300)
                                                        / (qmax ** 2 * (2 * math.pi * 1e6) ** 2) / 2),
        "vco_pn_1mhz_devices_dbc_hz": 10 * math.log10(num_w_dev / (qmax ** 2 * (2 * math.pi * 1e6) ** 2) / 2),
        "vco_pn_1mhz_coil_dbc_hz": 10 * math.log10(num_w_coil / (qmax ** 2 * (2 * math.pi * 1e6) ** 2) / 2),
        "vco_pn_100khz_dbc_hz": out[GRID.index(min(GRID, key=lambda x: abs(x - 1e5)))],
        "vco_pn_10mhz_dbc_hz": out[GRID.index(min(GRID, key=lambda x: abs(x - 1e7)))],
        "vco_slow_corner_khz": (corner or 0) / 1e3,
        "leeson_1mhz_dbc_hz": lee, "leeson_q": qt, "leeson_ps_mw": ps * 1e3,
    }
    return out, extra


# ---------------------------------------------------------------- pump and detector
BIAS_LOADS = """Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
* the bias cell's other current outputs into diode-connected NMOS like their blocks' own
XLvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
"""
CP_STATES = (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1), ("both", 1, 1))


def cp_deck(spice):
    """cp at the design code fed by the bias cell, vctrl held at vmid; .noise of the current in the holding
    source (1 V per A through a noiseless CCVS) in each switch state."""
    v = spice.VDD
    code = "\n".join(f"Vi{b} icp{b} 0 {v if (CP_CODE >> b) & 1 else 0}" for b in range(4))
    lines = [f"""* noise: pump output current noise at vctrl = vmid, code {CP_CODE}
{spice.includes().rstrip()}
Vdd vdd 0 {v}
{BIAS_LOADS}
Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
{code}
Vup up 0 0
Vupb upb 0 {v}
Vdn dn 0 0
Vdnb dnb 0 {v}
Vc vctrl 0 {VMID}
Hc hc 0 Vc 1
* the matching loop's integrator (vt, inside cp) held at its idle value in the on states: through
* 1 Ohm and 1 MH (open at every analysed frequency); 1e15 Ohm (open) in the idle state
Vvt vtf 0 1
Rvt vtf vtm 1e15
Lvt vtm xcp.vt 1e6
* the analysis's nominal input: an isolated source (no path to hc)
Vin nin 0 DC 0 AC 1
Rin nin 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""]
    for name, u, d in CP_STATES:
        if name != "idle":
            lines.append("alter rvt = 1")
        lines.append(f"""alter vup dc = {v * u}
alter vupb dc = {v * (1 - u)}
alter vdn dc = {v * d}
alter vdnb dc = {v * (1 - d)}
op
let ic = i(vc)
let vt = v(xcp.vt)
echo "cp_{name}_i = $&ic"
echo "cp_{name}_vt = $&vt"
{"alter vvt dc = $&vt" if name == "idle" else ""}
destroy all
noise v(hc) vin dec 10 1k 10g
setplot noise1
let sn = onoise_spectrum
wrdata cpn_{name}.txt sn
destroy all""")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def pfd_deck(spice):
    """The detector's reset pulse: pfd driving the pump (the design code, vctrl held at vmid), ref and fb
    from one 150 MHz source with 100 ps edges (coincident edges); up and dn widths at vdd/2 on
    the second cycle. 2 ps steps."""
    v = spice.VDD
    code = "\n".join(f"Vi{b} icp{b} 0 {v if (CP_CODE >> b) & 1 else 0}" for b in range(4))
    per = 1 / 150e6
    return f"""* noise: detector reset pulse with coincident edges
{spice.includes().rstrip()}
Vdd vdd 0 {v}
{BIAS_LOADS}
Xpfd vdd 0 ref ref hold up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
{code}
Vh hold 0 0
Vc vctrl 0 {VMID}
Vr ref 0 PULSE(0 {v} 1n 100p 100p {per / 2 - 100e-12:.5e} {per:.5e})
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 2p {1e-9 + 2.3 * per:.5e} 0 2p
meas tran tu when v(up)={v / 2} rise=2
meas tran tuf when v(up)={v / 2} fall=1 td=$&tu
meas tran td when v(dn)={v / 2} rise=2
meas tran tdf when v(dn)={v / 2} fall=1 td=$&td
let wu = tuf - tu
let wd = tdf - td
let np = length(time)
echo "pfd_up_w = $&wu"
echo "pfd_dn_w = $&wd"
echo "npts = $&np"
.endc
.end
"""


def read_cpn(spice, name):
    path = os.path.join(spice.RUNDIR, f"cpn_{name}.txt")
    if not os.path.exists(path):
        raise spice.SimError(f"cpn_{name}.txt was not written by the simulation")
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != 2 or d.shape[0] != 71:
        raise spice.SimError(f"cpn_{name}.txt: unexpected table shape {d.shape}")
    return d[:, 0], d[:, 1] ** 2


def pump_psd(spice, figs_cp, figs_pfd, reset_s=None):
    """In-lock pump current PSD on GRID (A^2/Hz) and extra figures. The reset pulse: the mean of
    up's and dn's widths in FIGS_PFD (pfd_deck), or RESET_S when that deck did not run."""
    if figs_pfd is None:
        wu = wd = reset_s
    else:
        wu, wd = spice.need(figs_pfd, "pfd_up_w", "pfd_dn_w")
    if not (0 < wu < 2e-9 and 0 < wd < 2e-9):
        raise spice.SimError(f"pfd reset pulse out of range: up {wu}, dn {wd} s")
    tr = (wu + wd) / 2
    fref = 150e6
    d = tr * fref
    sp = {n: read_cpn(spice, n) for n, _, _ in CP_STATES}
    fr, sb = sp["both"]
    si = sp["idle"][1]
    fmax = fr[-1]
    out, plain = [], []
    for f in GRID:
        # the both-on current, sampled by the pulse of width tr once a reference period: its
        # charge per period is the pulse's average of the noise, so the spectrum folds around
        # multiples of fref weighted by the pulse's sinc^2 (beyond the .noise range, the level
        # at its top, 10 GHz, is held)
        acc = 0.0
        for k in range(-400, 401):
            fk = abs(f + k * fref)
            x = math.pi * fk * tr
            w = 1.0 if x == 0 else (math.sin(x) / x) ** 2
            acc += w * loginterp(min(max(fk, fr[0]), fmax), fr, sb)
        out.append(d * d * acc + loginterp(f, fr, si))
        plain.append(d * loginterp(f, fr, sb) + loginterp(f, fr, si))
    i1m = GRID.index(min(GRID, key=lambda x: abs(x - 1e6)))
    extra = {"pfd_reset_ps": tr * 1e12, "cp_duty": d,
             "cp_in_1mhz_pa_rthz": math.sqrt(out[i1m]) * 1e12,
             "cp_in_1mhz_plain_pa_rthz": math.sqrt(plain[i1m]) * 1e12}
    for n, _, _ in CP_STATES:
        extra[f"cp_{n}_1mhz_pa_rthz"] = math.sqrt(loginterp(1e6, fr, sp[n][1])) * 1e12
        extra[f"cp_{n}_vt_v"] = spice.need(figs_cp, f"cp_{n}_vt")
        extra[f"cp_{n}_i_ua"] = spice.need(figs_cp, f"cp_{n}_i") * 1e6
    extra["cp_both_10ghz_pa_rthz"] = math.sqrt(sb[-1]) * 1e12
    return out, extra


# ---------------------------------------------------------------- dividers, converter, detector
# Estimate (stated): each node X on the path of an fb rising edge through the chain, and each
# node of both flip-flop paths of the detector (fed ref = fb, coincident edges, as in lock), is
# frozen at the instant t_X it crosses (its level: vdd/2, or 0 for a CML pair's difference):
# every node of the chain and the detector is forced by a DC source to its value at t_X from a
# transient (ideal sine at f0 with the tank's swing into cmldiv_a, STEPS_CHAIN steps a cycle), X
# itself held at its crossing level by a source whose current is read. .noise of that current
# is the noise current S_X the devices on X inject at that instant; the DC current I_X is X's
# charging current (C_X times its slew). Charge noise gathered from the start of the transition to
# the crossing, dt_X = (swing_X / 2) / slew_X, gives sigma_X^2 = S_X,white dt_X / (2 I_X^2)
# (white level at F_WHITE_DIV); the slow (flicker) excess shifts the edge by i dt_X / I_X. Edges are independent
# from one fb cycle to the next: the white part is flat at 2 sigma^2 / fb; the flicker part
# follows S_X,fl(f) (dt_X / I_X)^2. Nodes coupled through capacitors (the converter's input a)
# carry no DC charging current and are left out. The transient runs 100 steps a tank cycle (edges
# of 20 ps and more get ten steps or more): it gives bias points and slews, not the jitter itself.
F_WHITE_DIV = 1e9
STEPS_CHAIN = 100     # steps a tank cycle: this transient gives bias points and slews, not jitter
CHAIN_PATH = [                       # (node, direction of its crossing on an fb rising edge's path)
    ("d2", 0), ("d4", 1), ("xc2c.b", -1), ("d4c", 1), ("xt1.b", -1), ("d8", 1),
    ("xt2.b", -1), ("d16", 1), ("xt3.b", -1), ("fb", 1)]
PFD_PATH = [("xpfd.nu2", -1), ("xpfd.qu", 1), ("xpfd.au", -1), ("xpfd.cu", -1), ("up", 1),
            ("xpfd.nd2", -1), ("xpfd.qd", 1), ("xpfd.ad", -1), ("xpfd.cd", -1), ("dn", 1)]
DIFF = {"d2": ("d2p", "d2n"), "d4": ("d4p", "d4n")}


def cell_nodes(spice):
    """{cell: (ports, internal nodes)} from the netlist signoff hands over."""
    cells, cur, body = {}, None, []
    lines = []
    with open(spice.NETLIST) as fh:
        for raw in fh:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur, ports, body = tok[1].lower(), [t.lower() for t in tok[2:]], set()
            continue
        if tok[0].lower().startswith(".ends"):
            cells[cur] = (ports, sorted(body - set(ports)))
            cur = None
            continue
        if cur is None:
            continue
        kind = tok[0][0].lower()
        if kind == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            nodes = pos[:-1]
        elif kind == "m":
            nodes = tok[1:5]
        elif kind in "rclvi":
            nodes = tok[1:3]
        else:
            nodes = []
        body.update(t.lower() for t in nodes)
    return cells


CHAIN_INST = [("xdiva", "vdd 0 vb_div tp tn d2p d2n", "cmldiv_a"),
              ("xdivb", "vdd 0 vb_div d2p d2n d4p d4n", "cmldiv_b"),
              ("xc2c", "vdd 0 d4p d4n d4c", "cml2cmos"),
              ("xt1", "vdd 0 d4c d8", "tspcdiv"),
              ("xt2", "vdd 0 d8 d16", "tspcdiv"),
              ("xt3", "vdd 0 d16 fb", "tspcdiv"),
              ("xtfb", "vdd 0 fb fbh", "tspcdiv"),
              ("xbfb", "vdd 0 fbh fbhy", "clkbuf"),
              ("xpfd", "vdd 0 fb fb hold up upb dn dnb", "pfd")]


def chain_nodes(spice):
    cells = cell_nodes(spice)
    nodes = set()
    for inst, conn, cell in CHAIN_INST:
        if cell not in cells:
            raise spice.SimError(f"cell {cell} not in the netlist")
        ports, internal = cells[cell]
        nodes.update(c for c in conn.split() if c not in ("vdd", "0", "hold"))
        nodes.update(f"{inst}.{n}" for n in internal)
    return sorted(nodes)


def chain_tran_deck(spice, f0, vd, nodes):
    v = spice.VDD
    code = "\n".join(f"Vi{b} icp{b} 0 {v if (CP_CODE >> b) & 1 else 0}" for b in range(4))
    h = 1 / (f0 * STEPS_CHAIN)
    tstop = 2.7 * 32 / f0
    inst = "\n".join(f"{i} {c} {cell}" for i, c, cell in CHAIN_INST)
    return f"""* noise: the divider chain and the detector on an ideal sine, for the edges' bias points
{spice.includes().rstrip()}
Vdd vdd 0 {v}
{BIAS_LOADS}
Vsp tp 0 SIN({v} {vd / 2:.5f} {f0:.6e} 0 0 0)
Vsn tn 0 SIN({v} {vd / 2:.5f} {f0:.6e} 0 0 180)
{inst}
Cpfd fb 0 1f
* the detector's load: the pump at the design code, vctrl held at vmid
Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
{code}
Vh hold 0 0
Vc vctrl 0 {VMID}
* start kicks: pick a side of each tail-less latch's symmetric equilibrium (as the chain bench)
Ika 0 d2p PULSE(0 1u 20p 1p 1p 20p 1)
Ikb 0 d4p PULSE(0 1u 20p 1p 1p 20p 1)
.options method=trap reltol=1e-4
.save {' '.join(f'v({n})' for n in nodes)}
.control
set num_threads=1
tran {h:.5e} {tstop:.5e} 0 {h:.5e}
set wr_singlescale
set wr_vecnames
wrdata chain_tran.txt {' '.join(f'v({n})' for n in nodes)}
let np = length(time)
echo "npts = $&np"
.endc
.end
"""


def held(x):
    return list(DIFF[x]) if x in DIFF else [x]


def chain_noise_deck(spice, nodes, snaps):
    """All chain and detector nodes forced; for each snapshot (X, {node: V}) the sources take
    that instant's values and .noise reads the current into X's source(s)."""
    v = spice.VDD
    name = {n: "vf_" + n.replace(".", "_") for n in nodes}
    inst = "\n".join(f"{i} {c} {cell}" for i, c, cell in CHAIN_INST)
    lines = [f"""* noise: chain and detector frozen at each edge's crossing
{spice.includes().rstrip()}
Vdd vdd 0 {v}
Vh hold 0 0
{inst}
"""]
    lines += [f"{name[n]} {n} 0 0" for n in nodes]
    hs = []
    for x, _ in snaps:
        hx = "h_" + x.replace(".", "_")
        if hx in hs:
            continue
        hs.append(hx)
        if x in DIFF:
            p, m = DIFF[x]
            lines.append(f"{hx}a {hx}x 0 {name[p]} 0.5")
            lines.append(f"{hx}b {hx} {hx}x {name[m]} -0.5")
        else:
            lines.append(f"{hx} {hx} 0 {name[x]} 1")
    lines += ["Vin nin 0 DC 0 AC 1", "Rin nin 0 1k", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for k, (x, vals) in enumerate(snaps):
        hx = "h_" + x.replace(".", "_")
        for n in nodes:
            lines.append(f"alter {name[n]} dc = {vals[n]:.5f}")
        lines.append(f"""op
let ix = v({hx})
echo "ix{k} = $&ix"
destroy all
noise v({hx}) vin dec 10 1k 10g
setplot noise1
let sn = onoise_spectrum
wrdata chn_{k}.txt sn
destroy all""")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def chain_jitter(spice, pool, f0, vd, counted):
    """Timing-noise PSD at the detector (s^2/Hz on GRID) and extra figures."""
    nodes = chain_nodes(spice)
    counted(pool.submit(spice.run, "noise_chain_tran", chain_tran_deck(spice, f0, vd, nodes)).result())
    path = os.path.join(spice.RUNDIR, "chain_tran.txt")
    if not os.path.exists(path):
        raise spice.SimError("chain_tran.txt was not written by the simulation")
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(nodes) + 1:
        raise spice.SimError(f"chain_tran.txt: unexpected table shape {d.shape}")
    t = d[:, 0]
    wave = {n: d[:, i + 1] for i, n in enumerate(nodes)}
    for x, (p, m) in DIFF.items():
        wave[x] = wave[p] - wave[m]
    v = spice.VDD

    def cross(x, direction, after=None, before=None):
        lvl = 0.0 if x in DIFF else v / 2
        y = wave[x] - lvl
        a, b = y[:-1], y[1:]
        up = (a < 0) & (b >= 0)
        dn = (a > 0) & (b <= 0)
        k = np.nonzero(up if direction > 0 else dn if direction < 0 else (up | dn))[0]
        tc = t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])
        if after is not None:
            k, tc = k[tc > after], tc[tc > after]
            return (k[0], tc[0]) if len(k) else (None, None)
        k, tc = k[tc < before], tc[tc < before]
        return (k[-1], tc[-1]) if len(k) else (None, None)

    # the fb rising edge: the last one with a whole detector cycle after it
    tfb = [tc for tc in [cross("fb", 1, before=tt)[1] for tt in (t[-1] - 0.55 * 32 / f0,)] if tc]
    if not tfb or tfb[0] < 1.2 * 32 / f0:
        raise spice.SimError("chain: no settled fb rising edge")
    events = []
    tn = tfb[0] + 1e-15
    for x, dr in reversed(CHAIN_PATH):
        k, tc = cross(x, dr, before=tn)
        if k is None or tn - tc > 32 / f0:
            raise spice.SimError(f"chain: no {x} edge before {tn:.4e} s")
        events.append((x, k, tc))
        tn = tc
    tn = tfb[0]
    for x, dr in PFD_PATH:
        base = tfb[0] if x in ("xpfd.nd2", "xpfd.nu2") else tn
        k, tc = cross(x, dr, after=base)
        if k is None or tc - tfb[0] > 2e-9:
            raise spice.SimError(f"chain: no {x} edge after the fb edge")
        events.append((x, k, tc))
        tn = tc
    snaps, info = [], []
    for x, k, tc in events:
        vals = {n: float(np.interp(tc, t, wave[n])) for n in nodes}
        for n in held(x):
            vals[n] = float(np.interp(tc, t, wave[n]))
        sl = abs((wave[x][k + 1] - wave[x][k]) / (t[k + 1] - t[k]))
        w = t > 1.2 * 32 / f0
        swing = float(wave[x][w].max() - wave[x][w].min())
        snaps.append((x, vals))
        info.append((x, tc, sl, swing))
    figs = counted(pool.submit(spice.run, "noise_chain", chain_noise_deck(spice, nodes, snaps)).result())
    fb = f0 / 32
    white, fl_terms, extra = 0.0, [], {}
    tot_chain = tot_pfd = 0.0
    for k, (x, tc, sl, swing) in enumerate(info):
        ix = abs(spice.need(figs, f"ix{k}"))
        pth = os.path.join(spice.RUNDIR, f"chn_{k}.txt")
        if not os.path.exists(pth):
            raise spice.SimError(f"chn_{k}.txt was not written by the simulation")
        dd = np.loadtxt(pth, skiprows=1)
        if dd.ndim != 2 or dd.shape[0] != 71:
            raise spice.SimError(f"chn_{k}.txt: unexpected table shape {dd.shape}")
        fr, sx = dd[:, 0], dd[:, 1] ** 2
        if ix <= 0:
            raise spice.SimError(f"chain: node {x} has no charging current at its crossing")
        dt = swing / 2 / sl
        sw = loginterp(F_WHITE_DIV, fr, sx)
        sig2 = sw * dt / (2 * ix ** 2)
        white += 2 * sig2 / fb
        fl_terms.append((fr, np.maximum(sx - sw, 0) * (dt / ix) ** 2))
        if x.startswith("xpfd") or x in ("up", "dn"):
            tot_pfd += sig2
        else:
            tot_chain += sig2
        tag = x.replace(".", "_")
        extra[f"div_sigma_{tag}_fs"] = math.sqrt(sig2) * 1e15
        spice.log(f"chain node {x}: t {tc * 1e9:.4f} ns, slew {sl * 1e-9:.2f} V/ns, swing {swing:.3f} V, "
                  f"I {ix * 1e6:.1f} uA, S_w {sw:.3e} A2/Hz, sigma {math.sqrt(sig2) * 1e15:.1f} fs")
    out = []
    for f in GRID:
        out.append(white + sum(loginterp(f, fr, np.maximum(y, 1e-300)) for fr, y in fl_terms))
    extra["div_sigma_chain_fs"] = math.sqrt(tot_chain) * 1e15
    extra["div_sigma_pfd_fs"] = math.sqrt(tot_pfd) * 1e15
    extra["div_white_fs2_hz"] = white * 1e30
    corner = [f for f, y in zip(GRID, out) if y >= 2 * white]
    extra["div_flicker_corner_khz"] = (max(corner) if corner else 0) / 1e3
    return out, extra


# ---------------------------------------------------------------- the measurement
def measure(spice, reset_s=None):
    """Every noise key of the model's parameter file at this corner, plus extra figures.
    RESET_S: the detector's reset pulse width from the caller's own fit at this corner (the model
    bench's pfd.reset_s); None measures it here (pfd_deck)."""
    t_start = time.time()
    cost = {"points": 0, "seconds": 0.0}
    temp_k = spice.TEMP + 273.15

    def counted(res):
        figs, text, st = res
        # .noise needs ngspice's default Sparse solver (the tool notes: KLU breaks .noise)
        if "Using SPARSE" not in text or "Using KLU" in text:
            raise spice.SimError("an ngspice run did not report the Sparse solver")
        cost["seconds"] += st["seconds"]
        if "npts" in figs:
            cost["points"] += figs["npts"]
        return figs

    with ThreadPoolExecutor(max_workers=2) as pool:
        # 1. the band nearest 4.8 GHz at vtune 0.9 V
        code, (f0, vd50, itail, _, _) = find_band(spice, pool, cost)
        spice.log(f"noise: band {code}, {f0 / 1e9:.4f} GHz at 50 steps a cycle")
        # 2. the ISF, two kick sizes in two processes
        jobs = [pool.submit(spice.run, f"noise_isf_{tag}", isf_deck(spice, code, f0, q, tag))
                for tag, q in (("s", Q_KICK), ("l", 2 * Q_KICK))]
        for j in jobs:
            counted(j.result())
        # A's own period at 200 steps a cycle (the small-kick run, before the first kick)
        f_deck = f0
        f0 = isf_f0(spice, "s", f_deck)
        ph, dphi, drift, vd, cyc = isf_read(spice, "s", f_deck, f0)
        ph2, dphi2, drift2, vd2, _ = isf_read(spice, "l", f_deck, f0)
        ld, _ = coil_values(spice)
        qmax = vd / ((2 * math.pi * f0) ** 2 * ld)
        gam = dphi * qmax / Q_KICK
        gam2 = dphi2 * qmax / (2 * Q_KICK)
        lin = float(np.sqrt(np.mean((gam2 - gam) ** 2)) / np.sqrt(np.mean(gam ** 2)))
        settle = float(np.max(np.abs(drift)) * qmax / Q_KICK)
        # bias points: A's settled cycle at N_BIAS phases
        th = 2 * math.pi * np.arange(N_BIAS) / N_BIAS
        pts = [(float(np.interp(t, cyc[0], cyc[1])), float(np.interp(t, cyc[0], cyc[2]))) for t in th]
        # 3. noise currents of the oscillator, the pump, the detector's reset, the chain
        j_osc = pool.submit(spice.run, "noise_osc", osc_noise_deck(spice, code, pts, "o"))
        j_cp = pool.submit(spice.run, "noise_cp", cp_deck(spice))
        j_pfd = None if reset_s else pool.submit(spice.run, "noise_pfd", pfd_deck(spice))
        j_push = [pool.submit(spice.run, f"noise_push{k}", push_deck(spice, code, k * PUSH_I))
                  for k in (-1, 1)]
        figs_osc = counted(j_osc.result())
        fpush = []
        for j in j_push:
            fg = counted(j.result())
            ta, tb = spice.need(fg, "ta", "tb")
            fpush.append(32 / (tb - ta))
        figs_cp = counted(j_cp.result())
        figs_pfd = counted(j_pfd.result()) if j_pfd else None
        div, div_extra = chain_jitter(spice, pool, f0, vd, counted)

    osn = [read_osn(spice, "o", k) for k in range(N_BIAS)]
    ht = [spice.need(figs_osc, f"ht{k}") for k in range(N_BIAS)]
    vco, vco_extra = oscillator_pn(spice, f0, vd, itail, (ph, gam), osn, ht, temp_k)
    cp, cp_extra = pump_psd(spice, figs_cp, figs_pfd, reset_s)
    ref = [ref_profile(f) for f in GRID]

    extra = {"noise_band": code}
    extra.update(vco_extra)
    # pushing check: the frequency's slope against the tail's bias current, measured by two
    # probes, against the ISF's prediction dω = Gamma_eff,dc,tail di / q_max
    extra["vco_push_mhz_ua"] = (fpush[1] - fpush[0]) / (2 * PUSH_I) * 1e-6 * 1e-6
    extra["vco_push_isf_mhz_ua"] = vco_extra["vco_tail_gamma_dc"] / (2 * math.pi * qmax) * 1e-6 * 1e-6
    extra.update({"isf_linearity_pct": lin * 100, "isf_settle_residual": settle,
                  "isf_kicks": N_KICK, "isf_kick_fc": Q_KICK * 1e15,
                  "isf_gamma_rms_large_kick": float(np.sqrt(np.mean(gam2 ** 2)))})
    extra.update(cp_extra)
    extra.update(div_extra)
    i1m = GRID.index(min(GRID, key=lambda x: abs(x - 1e6)))
    extra["div_1mhz_fs2_hz"] = div[i1m] * 1e30
    extra["ref_1mhz_dbc_hz"] = ref[i1m]
    extra["noise_points_per_s"] = cost["points"] / max(cost["seconds"], 1e-9)
    extra["noise_process_minutes"] = cost["seconds"] / 60
    extra["noise_minutes"] = (time.time() - t_start) / 60
    if lin > 0.1:
        raise spice.SimError(f"ISF not linear: the two kick sizes differ by {lin * 100:.0f} %")
    keys = {"noise.f": list(GRID), "noise.vco_dbc": vco, "noise.cp_a2hz": cp,
            "noise.div_s2hz": div, "noise.ref_dbc": ref}
    keys.update(extra)
    return keys


def isf_f0(spice, tag, f_guess):
    """Copy A's frequency at 200 steps a cycle: rising zero crossings over the cycles before the
    first kick (from SETTLE - 20 to SETTLE - 1)."""
    d = np.loadtxt(os.path.join(spice.RUNDIR, f"isf_{tag}.txt"), skiprows=1)
    t, da = d[:, 0], d[:, 1]
    tc, sc = crossings(t, da)
    t0 = 1 / f_guess
    r = tc[(sc > 0) & (tc > (SETTLE - 20) * t0) & (tc < (SETTLE - 1) * t0)]
    if len(r) < 10:
        raise spice.SimError(f"isf_{tag}: too few cycles before the first kick")
    return (len(r) - 1) / (r[-1] - r[0])


def main():
    import spice
    res = measure(spice)
    with open(os.path.join(spice.RUNDIR, "noise.csv"), "w") as fh:
        fh.write("# generated by benches/noise.py at corner %s\n" % spice.CORNER)
        fh.write("f_hz,vco_dbc_hz,cp_a2_hz,div_s2_hz,ref_dbc_hz\n")
        for row in zip(res["noise.f"], res["noise.vco_dbc"], res["noise.cp_a2hz"],
                       res["noise.div_s2hz"], res["noise.ref_dbc"]):
            fh.write(",".join(f"{x:.6g}" for x in row) + "\n")
    for k, v in res.items():
        if not k.startswith("noise."):
            spice.emit(k, v)


if __name__ == "__main__":
    import spice as _spice
    _spice.main(main)
