"""Divider-chain bench (signoff bench `chain`): the oscillator driving the real feedback divider.

1. miscounts (row divider_chain). The oscillator (cells vco on top/coil.sp, centre tap to vdd),
   fed by the bias cell, with the 50-Ohm buffer (buf50) into 10 nF and 50 Ohm, drives the chain
   cmldiv_a -> cmldiv_b -> cml2cmos -> tspcdiv x3 -> fb; fb is loaded by the fb/2 tspcdiv and
   5 fF for the detector's input. Three settings, the ends and the middle of the oscillator's
   range: code 0 at vtune = vdd, code 31 at vtune = 0, code 16 at vtune = vmid (0.9 V). After
   start-up (N_SKIP_FB fb edges) the window runs from one rising fb edge to the N_FB-th next;
   tank cycles (rising zero crossings of tankp - tankn, interpolated at both ends of the window)
   and fb cycles are counted over the same window. A setting is a miscount unless
   tank cycles / fb cycles is 32 within 0.1 % and every single fb period holds 32 tank periods
   within 1 %.
2. Nominal run only (SIGNOFF_SEED empty): the design review's R2 divider bench. An ideal differential
   sine at common mode vdd, 200 mV peak a side, from 3.8 to 6.2 GHz in 0.2 GHz steps, into the
   same chain, each stage on its own supply source; vb_div is held at the bias cell's operating
   point at this corner (a short op run of the bias cell first). Extra figures: sine_fmin_ghz
   and sine_fmax_ghz (the contiguous range around 4.8 GHz that divides by 32; not printed when
   4.8 GHz itself fails), sine_fails (points from 4.0 to 6.0 GHz that fail), idd_div_ma (the
   chain's supply current at 4.8 GHz, over the second half of the run) and each stage's current
   there (idd_cmldiv_a_ma, idd_cmldiv_b_ma, idd_cml2cmos_ma, and idd_tspc3_ma for the three
   chain TSPC stages).

The tail-less latches have a symmetric equilibrium (both outputs equal) that an exactly
symmetric simulation never leaves; noise and mismatch do in silicon. Each CML stage therefore
gets a 1 uA, 20 ps current kick into outp at 20 ps (20 aC, a few mV): small against any signal,
it only picks the side.

Two ngspice processes at once: the three oscillator settings in one .control sequence, the sine
points in another. Waveforms go to $SIGNOFF_DIR as wrdata tables on a uniform grid (50 points a
tank period) and are counted here. Also prints points_per_s (accepted time points per second of
ngspice run time, all decks). About 2.5 minutes a corner on two processes.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

N = 32                       # the chain's ratio
TOL = 1e-3                   # fb = f/32 within 0.1 %
TOL_PERIOD = 1e-2            # each fb period 32 tank periods within 1 % (a lost cycle is 3 %)
N_SKIP_FB = 2                # fb rising edges left to start-up (the first fb period can be short)
N_FB = 4                     # fb periods counted (128 tank periods; one lost cycle is 0.8 %); even, so
                             # the fb/2 divider's alternating load on fb (+-0.03 tank periods) cancels
STEPS = 50                   # time steps a tank period
SINE_F = [round(3.8 + 0.2 * k, 1) for k in range(13)]   # GHz, 3.8 to 6.2
SINE_AMP = 0.2               # V peak a side
SETTINGS = [("code0_vdd", 0, "vdd"), ("code31_0v", 31, "0"), ("code16_vmid", 16, "0.9")]
F_NOM = 4.8                  # GHz, where idd_div_ma is read

CHAIN = """\
* the divider chain, each stage on its own supply source
Xdiva vdd_a 0 vb_div {inp} {inn} d2p d2n cmldiv_a
Xdivb vdd_b 0 vb_div d2p d2n d4p d4n cmldiv_b
Xc2c vdd_c 0 d4p d4n d4 cml2cmos
Xt1 vdd_t 0 d4 d8 tspcdiv
Xt2 vdd_t 0 d8 d16 tspcdiv
Xt3 vdd_t 0 d16 fb tspcdiv
* fb's loads: the fb/2 divider and the detector's input
Xtfb vdd_x 0 fb fb_half tspcdiv
Cpfd fb 0 5f
* start kicks: pick a side of each tail-less latch's symmetric equilibrium (20 aC)
Ika 0 d2p PULSE(0 1u 20p 1p 1p 20p 1)
Ikb 0 d4p PULSE(0 1u 20p 1p 1p 20p 1)
"""

STAGES = """\
Vda vdd_a 0 {vdd}
Vdb vdd_b 0 {vdd}
Vdc vdd_c 0 {vdd}
Vdt vdd_t 0 {vdd}
Vdx vdd_x 0 {vdd}
"""

BIAS = """\
Vaux vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
* the pump's and comparators' bias inputs: their diode-connected NMOS
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
"""


def t_stop(f_ghz):
    """Start-up plus the counted window, with one and a half fb periods to spare, in seconds."""
    return (N_SKIP_FB + N_FB + 1.5) * N / (f_ghz * 1e9)


def osc_deck():
    """The oscillator at its three settings driving the chain, one transient each."""
    vdd = spice.VDD
    f_low = 3.7   # GHz, below the lowest band at any corner: sets the window length
    tstop = t_stop(f_low) + 5e-9         # + the oscillator's own start-up (about 20 periods)
    step = 1 / (6.3e9 * STEPS)           # 50 steps a period at the top of the range
    lines = [f"* chain: the oscillator driving the divider chain",
             spice.includes().rstrip(),
             f".include {spice.top('top/coil.sp')}",
             STAGES.format(vdd=vdd),
             BIAS.format(vdd=vdd),
             f"""Vosc vdd_osc 0 {vdd}
Xvco vdd_osc 0 vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
Xcoil tankp tankn vdd_osc coil
Xbuf vdd_osc 0 ib_buf tankp tankn out buf50
Cac out pad 10n
Rload pad 0 50
Vt vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
* oscillator start-up kick: 2 mA for 50 ps across the tank
Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)""",
             CHAIN.format(inp="tankp", inn="tankn"),
             ".options method=trap reltol=1e-3",
             "* the operating point of tank, latches and TSPC loops needs finer source stepping at",
             "* some settings (code 31 and 16 at fast); optran bounds ngspice's last resort, a",
             "* transient to the operating point, to 1 ns (by default 10 us, endless with the tank)",
             ".options srcsteps=50",
             ".control",
             "set num_threads=1",
             "optran 1 1 1 10p 1n 0",
             "let npts = 0"]
    for name, code, vt in SETTINGS:
        vtv = vdd if vt == "vdd" else float(vt)
        lines.append(f"alter vt dc = {vtv}")
        for b in range(5):
            lines.append(f"alter vb{b} dc = {vdd if (code >> b) & 1 else 0}")
        lines.append(f"""tran {step:.4e} {tstop:.4e} 0 {step:.4e}
let npts = npts + length(time)
linearize
wrdata osc_{name}.txt v(tankp) v(tankn) v(fb)
destroy all""")
    lines += ['echo "npts = $&npts"', ".endc", ".end", ""]
    return "\n".join(lines)


def vb_deck():
    """The bias cell alone: vb_div at its operating point at this corner."""
    vdd = spice.VDD
    return "\n".join(["* chain: vb_div from the bias cell", spice.includes().rstrip(),
                      BIAS.format(vdd=vdd), ".control", "set num_threads=1", "op",
                      "let vb = v(vb_div)", 'echo "vb_div = $&vb"', ".endc", ".end", ""])


def sine_deck(freqs, vb):
    """The ideal sine at each frequency of FREQS (GHz) driving the chain; vb_div held at VB, the
    bias cell's operating point at this corner (the bias cell's own transient cost is twice the
    chain's; the oscillator deck keeps the real cell on the real tank)."""
    vdd = spice.VDD
    lines = [f"* chain: ideal differential sine, {SINE_AMP * 1e3:.0f} mV a side at vdd, into the chain",
             spice.includes().rstrip(),
             STAGES.format(vdd=vdd),
             f"Vvb vb_div 0 {vb:.5f}",
             f"Vsp tankp 0 SIN({vdd} {SINE_AMP} 4.8e9 0 0 0)",
             f"Vsn tankn 0 SIN({vdd} {SINE_AMP} 4.8e9 0 0 180)",
             CHAIN.format(inp="tankp", inn="tankn"),
             ".options method=trap reltol=1e-3 srcsteps=50",
             ".control",
             "set num_threads=1",
             "optran 1 1 1 10p 1n 0",
             "let npts = 0"]
    for f in freqs:
        fhz = f * 1e9
        step = 1 / (fhz * STEPS)
        lines.append(f"""alter @vsp[sin] = [ {vdd} {SINE_AMP} {fhz:.6e} 0 0 0 ]
alter @vsn[sin] = [ {vdd} {SINE_AMP} {fhz:.6e} 0 0 180 ]
tran {step:.4e} {t_stop(f):.4e} 0 {step:.4e}
let npts = npts + length(time)
linearize
wrdata sine_{f:.1f}.txt v(tankp) v(tankn) v(fb) i(vda) i(vdb) i(vdc) i(vdt)
destroy all""")
    lines += ['echo "npts = $&npts"', ".endc", ".end", ""]
    return "\n".join(lines)


def load(name, ncols):
    """A wrdata table: time column then the values (wrdata repeats time before each vector)."""
    path = os.path.join(spice.RUNDIR, name)
    if not os.path.exists(path):
        raise spice.SimError(f"{name} was not written by the simulation")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * ncols or d.shape[0] < 100:
        raise spice.SimError(f"{name}: unexpected table shape {d.shape}")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncols)]


def rising(t, x, level):
    """Interpolated times at which X crosses LEVEL upwards."""
    a, b = x[:-1] - level, x[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])


def count(t, tankp, tankn, fb, vdd):
    """(ratio, worst single-period error, window) or None when fb gives too few edges."""
    tf = rising(t, fb, vdd / 2)
    if len(tf) < N_SKIP_FB + N_FB + 1:
        return None
    w = tf[N_SKIP_FB:N_SKIP_FB + N_FB + 1]
    tt_ = rising(t, tankp - tankn, 0.0)
    # tank cycles up to each fb edge, with the fraction of the cycle the edge falls in
    k = np.searchsorted(tt_, w) - 1
    if np.any(k < 0) or np.any(k + 1 >= len(tt_)):
        return None
    cyc = k + (w - tt_[k]) / (tt_[k + 1] - tt_[k])
    per = np.diff(cyc)
    ratio = (cyc[-1] - cyc[0]) / N_FB
    return ratio, float(np.max(np.abs(per / N - 1))), (w[0], w[-1])


def good(res):
    return res is not None and abs(res[0] / N - 1) <= TOL and res[1] <= TOL_PERIOD


def main():
    vdd = spice.VDD
    nominal = spice.SEED == ""
    results = []
    jobs = [("chain_osc", osc_deck())]
    if nominal:
        figs, text, stats = spice.run("chain_vb", vb_deck())
        results.append((figs, text, stats))
        vb = spice.need(figs, "vb_div")
        if not 0.3 < vb < 1.5:
            raise spice.SimError(f"vb_div = {vb} V from the bias cell is not a gate bias")
        spice.log(f"chain {spice.CORNER}: vb_div = {vb:.4f} V from the bias cell")
        jobs.append(("chain_sine", sine_deck(SINE_F, vb)))
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(spice.run, name, deck) for name, deck in jobs]
        results += [fu.result() for fu in futs]     # re-raises a SimError
    points = sum(int(figs["npts"]) for figs, _, _ in results if "npts" in figs)
    seconds = sum(st["seconds"] for _, _, st in results)

    miscounts = 0
    for name, code, vt in SETTINGS:
        t, (vp, vn, fb) = load(f"osc_{name}.txt", 3)
        res = count(t, vp, vn, fb, vdd)
        f_tank = None
        if res is not None:
            m = (t >= res[2][0]) & (t <= res[2][1])
            f_tank = len(rising(t[m], vp[m] - vn[m], 0.0)) / (res[2][1] - res[2][0]) / 1e9
        ok = good(res)
        miscounts += 0 if ok else 1
        spice.log(f"chain {spice.CORNER} {name}: f {f_tank if f_tank is None else round(f_tank, 4)} GHz, "
                  f"ratio {None if res is None else round(res[0], 5)}, "
                  f"worst period error {None if res is None else round(res[1], 5)}: "
                  f"{'ok' if ok else 'MISCOUNT'}")
    spice.emit("miscounts", miscounts, "{:d}")

    if nominal:
        ok_at = {}
        idd = None
        for f in SINE_F:
            t, (vp, vn, fb, ia, ib, ic, it) = load(f"sine_{f:.1f}.txt", 7)
            res = count(t, vp, vn, fb, vdd)
            ok_at[f] = good(res)
            spice.log(f"chain {spice.CORNER} sine {f:.1f} GHz: ratio "
                      f"{None if res is None else round(res[0], 5)}: {'ok' if ok_at[f] else 'FAIL'}")
            if abs(f - F_NOM) < 1e-6:
                m = t >= t[-1] / 2          # the second half of the run, dividing or not
                idd = [-float(np.mean(i[m])) * 1e3 for i in (ia, ib, ic, it)]
        if ok_at[F_NOM]:
            k0 = SINE_F.index(F_NOM)
            lo = k0
            while lo > 0 and ok_at[SINE_F[lo - 1]]:
                lo -= 1
            hi = k0
            while hi < len(SINE_F) - 1 and ok_at[SINE_F[hi + 1]]:
                hi += 1
            spice.emit("sine_fmin_ghz", SINE_F[lo], "{:.1f}")
            spice.emit("sine_fmax_ghz", SINE_F[hi], "{:.1f}")
        else:
            spice.log("the chain does not divide at 4.8 GHz: no contiguous range, "
                      "sine_fmin_ghz and sine_fmax_ghz not printed")
        spice.emit("sine_fails", sum(1 for f in SINE_F if 4.0 - 1e-6 <= f <= 6.0 + 1e-6 and not ok_at[f]), "{:d}")
        spice.emit("idd_div_ma", sum(idd), "{:.3f}")
        spice.emit("idd_cmldiv_a_ma", idd[0], "{:.3f}")
        spice.emit("idd_cmldiv_b_ma", idd[1], "{:.3f}")
        spice.emit("idd_cml2cmos_ma", idd[2], "{:.3f}")
        spice.emit("idd_tspc3_ma", idd[3], "{:.3f}")
    spice.emit("points_per_s", points / seconds, "{:.0f}")
    spice.log(f"chain {spice.CORNER}: {points} points in {seconds:.0f} process-seconds")


if __name__ == "__main__":
    spice.main(main)
