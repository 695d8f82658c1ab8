"""Whole-loop bench `loop`: the transistor loop of Powlo at one corner.

1. Band choice from this corner's own oscillator: short transients of vco + coil + bias + buf50
   (into its 50 Ohm load) + cmldiv_a (as the tank's load) with vtune tied to vmid, one band code
   at a time in one ngspice run: a binary search MSB first (code 0 is the highest band, each set
   bit lowers f; a bit stays set while f stays at or above 4.8 GHz), then the code and its two
   neighbours, keeping the one nearest 4.8 GHz.
2. One transient of top/powlo_analog.sp in that band: ref 150 MHz CMOS with 100 ps edges, pump code
   7, pd = 0, hold = 1 for the first HOLD_CYCLES reference cycles (bias and oscillator start,
   vctrl at vmid), then released mid-way through a low half-cycle of ref, a quarter period
   before a rising edge; LOCK_CYCLES cycles to lock and
   POWER_CYCLES (0.5 us) in lock for power and the spur.
3. Figures (the architecture, "Figures"): locked, power_mw, and lock_time_us, final_ppm,
   phase_error_ps, phase_error_max_ps, vtune_final_v, band, spur_dbc_out, points_per_s,
   sim_minutes. The lock plot's samples (one a reference cycle: time, vtune, detector phase
   error) go to $SIGNOFF_DIR/loop_lock.csv.

Every figure comes from a simulation run here at this corner; a missing measure ends the bench
with a non-zero exit.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import blocks  # noqa: E402

FREF = 150e6                # reference, Hz
TREF = 1.0 / FREF
NDIV = 32
FTARGET = NDIV * FREF       # 4.8 GHz
TSTEP = 4e-12               # max step: about 50 a tank cycle at 4.8 GHz
HOLD_CYCLES = 15            # 0.1 us held at vmid: the transient starts from the bias's operating
                            # point, so only the oscillator and dividers start (about 20 ns)
LOCK_CYCLES = 210           # 1.4 us to lock: the transistor loop settled vtune within 2 mV
                            # 0.84 us after release at tt, 1.14 us at slow and 1.31 us at fast
                            # (this bench, 20 Dec 2026; at fast the release phase sent vtune to
                            # the rail for 0.3 us of cycle slips first); the transient costs about
                            # 26 minutes a simulated microsecond on one loaded core
POWER_CYCLES = 75           # 0.5 us in lock: power, final error, spur
PUMP_CODE = 7               # 400 uA, the design point
BAND_TSTOP = 8e-9           # one oscillator run: start-up, then 10 cycles measured after 5 ns
LOCK_PPM = 500.0            # 0.05 %
LOCK_PS = 200.0
SETTLE_V = 2e-3             # lock time: vtune within 2 mV (about 50 ppm) of its final value


def osc_deck():
    """The band search: one ngspice run, the search itself in .control."""
    vdd = spice.VDD
    lines = [
        "* loop bench, band choice: oscillator at vtune = vmid, binary search over band codes",
        spice.includes().rstrip("\n"),
        f".include {spice.top('top/coil.sp')}",
        ".options method=trap reltol=1e-3",
        f"Vvdd vdd 0 {vdd}",
        "Vpd pd 0 0",
    ]
    for k in range(5):
        lines.append(f"Vb{k} b{k} 0 0")
    lines += [
        "xbias vdd 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias",
        "xvco vdd 0 vmid ib_vco b0 b1 b2 b3 b4 tankp tankn vco",
        "xcoil tankp tankn vdd coil",
        "xbuf vdd 0 ib_buf tankp tankn out buf50",
        "Cout out outc 10p",
        "Rload outc 0 50",
        "xdiva vdd 0 vb_div tankp tankn d2p d2n cmldiv_a",
        "* the pumps' and comparator's bias outputs into their own diode loads' level",
        "Rcp ib_cp 0 10k",
        "Rcmp ib_cmp 0 50k",
        "* a 50 fC kick starts the oscillator off its balanced operating point",
        "Ikick 0 tankp pulse(0 1m 0 10p 10p 30p 1)",
        "Bd vd 0 V = v(tankp) - v(tankn)",
        ".options srcsteps=50",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10p 1n 0",
        "let code = 0",
        "let bit = 16",
    ]
    run = [
        f"tran {TSTEP} {BAND_TSTOP} 0 {TSTEP}",
        "meas tran ta when v(vd)=0 rise=1 td=5n",
        "meas tran tb when v(vd)=0 rise=11 td=5n",
        "meas tran vpk max v(vd) from=5n",
        "let fosc = 10/(tb - ta)",
        "let vpkosc = vpk",
        "* keep the results in the const plot and drop the waveforms before the next run",
        "setplot const",
        "let fosc = tran1.fosc",
        "let vpkosc = tran1.vpkosc",
        "destroy tran1",
    ]

    def setcode(var):
        out = [f"let rest = {var}"]
        for k in (4, 3, 2, 1, 0):
            out += [f"let bk = floor(rest/{2**k})", f"let rest = rest - {2**k}*bk",
                    f"let vbk = bk*{vdd}", f"alter vb{k} dc = $&vbk"]
        return out

    # binary search, MSB first
    lines += ["while bit >= 1", "let trial = code + bit"] + setcode("trial") + run + [
        "print trial fosc vpkosc",
        f"if fosc >= {FTARGET}", "let code = trial", "end",
        "let bit = bit/2", "end"]
    # the code and its neighbours
    lines += ["let best = -1", "let ferr = 1e12", "let nb = code - 1"]
    lines += ["while nb <= code + 1",
              "if nb >= 0", "if nb <= 31"] + setcode("nb") + run + [
        "print nb fosc vpkosc",
        f"if abs(fosc - {FTARGET}) < ferr",
        f"let ferr = abs(fosc - {FTARGET})", "let best = nb", "let fbest = fosc",
        "let vpkbest = vpkosc",
        "end", "end", "end",
        "let nb = nb + 1", "end"]
    lines += [
        "let band = best",
        "let band_f_ghz = fbest/1e9",
        "let band_vpk_v = vpkbest",
        "print band band_f_ghz band_vpk_v",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(band, rawfile):
    vdd = spice.VDD
    trel = HOLD_CYCLES * TREF
    tstop = (HOLD_CYCLES + LOCK_CYCLES + POWER_CYCLES) * TREF
    tpow = tstop - POWER_CYCLES * TREF
    bits = [(band >> k) & 1 for k in range(5)]
    icp = [(PUMP_CODE >> k) & 1 for k in range(4)]
    # the first reference edge at 1 ns; the hold falls in the middle of a low half-cycle, well
    # clear of a reference edge
    t0 = 1e-9
    trel_edge = t0 + trel - TREF / 4
    lines = [
        "* loop bench, whole loop: top/powlo_analog.sp in the chosen band, from vmid to lock",
        spice.includes().rstrip("\n"),
        f".include {spice.top('top/coil.sp')}",
        f".include {spice.top('top/powlo_analog.sp')}",
        ".options method=trap reltol=1e-3",
        f"Vvdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        f"Vref ref 0 pulse(0 {vdd} {t0} 100p 100p {TREF/2 - 100e-12:.6e} {TREF:.6e})",
        f"Vhold hold 0 pwl(0 {vdd} {trel_edge:.6e} {vdd} {trel_edge + 100e-12:.6e} 0)",
    ]
    lines += [f"Vb{k} b{k} 0 {vdd * b}" for k, b in enumerate(bits)]
    lines += [f"Vicp{k} icp{k} 0 {vdd * b}" for k, b in enumerate(icp)]
    lines += [
        "xtop vdd 0 pd ref hold b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 out fb clk_logic fb_half",
        "+ win_lo win_hi vtune vctrl tankp tankn powlo_analog",
        "* off-chip AC coupling into 50 Ohm",
        "Cout out outc 10p",
        "Rload outc 0 50",
        "* a 50 fC kick starts the oscillator off its balanced operating point",
        "Ikick 0 tankp pulse(0 1m 0 10p 10p 30p 1)",
        "* 20 aC kicks pick a side of each tail-less latch's symmetric equilibrium (as the chain",
        "* bench does); noise does this in silicon",
        "Ika 0 xtop.d2p pulse(0 1u 20p 1p 1p 20p 1)",
        "Ikb 0 xtop.d4p pulse(0 1u 20p 1p 1p 20p 1)",
        ".save v(vtune) v(vctrl) v(ref) v(fb) v(tankp) v(tankn) v(win_lo) v(win_hi) i(vvdd)",
        "* the operating point of tank, latches and TSPC loops needs finer source stepping at",
        "* some settings; optran bounds ngspice's last resort, a transient to the operating",
        "* point, to 1 ns (by default 10 us, endless with the tank)",
        ".options srcsteps=50",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10p 1n 0",
        f"tran {TSTEP} {tstop:.6e} 0 {TSTEP}",
        "rusage all",
        f"meas tran iavg avg i(vvdd) from={tpow:.6e} to={tstop:.6e}",
        f"let power_mw_sim = -iavg*{vdd}*1e3",
        "print power_mw_sim",
        "set filetype=binary",
        f"write {rawfile} v(vtune) v(vctrl) v(ref) v(fb) v(tankp) v(tankn) v(win_lo) v(win_hi)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", trel_edge, tpow, tstop


def read_raw(path):
    """A binary ngspice raw file (one real transient plot) as {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    pos = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:pos].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if "complex" in "".join(head).lower():
        raise spice.SimError("raw file is complex, expected a real transient")
    arr = np.frombuffer(data[pos:pos + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def rising(t, v, level):
    """Times where V crosses LEVEL upward, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def main():
    sims = []

    # bias, comparator and hold-switch figures (benches/blocks.py)
    for name, value in blocks.measure(spice).items():
        spice.emit(name, value)

    # 1. band choice
    figs, text, st = spice.run("loop_band", osc_deck())
    sims.append(st)
    band, fband, vpk = spice.need(figs, "band", "band_f_ghz", "band_vpk_v")
    if band < 0:
        raise spice.SimError("band search found no oscillating code")
    band = int(round(band))
    spice.log(f"band {band}: {fband:.4f} GHz at vtune = vmid, tank {vpk:.3f} V peak differential")

    # 2. whole loop
    rawfile = os.path.join(spice.RUNDIR, "loop_tran.raw")
    deck, trel, tpow, tstop = loop_deck(band, rawfile)
    figs, text, st = spice.run("loop_tran", deck)
    sims.append(st)
    power_mw = spice.need(figs, "power_mw_sim")
    if not os.path.exists(rawfile):
        raise spice.SimError("the loop transient wrote no waveforms")
    w = read_raw(rawfile)
    os.remove(rawfile)  # waveforms are never kept
    r = analyse(w, trel, tpow, tstop, os.path.join(spice.RUNDIR, "loop_lock.csv"))

    pts = sum(s["points"] or 0 for s in sims)
    secs = sum(s["seconds"] for s in sims)
    tran_pts = st["points"] or 0

    spice.emit("locked", r["locked"], "{:d}")
    spice.emit("power_mw", power_mw)
    if r["lock_time_us"] is not None:
        spice.emit("lock_time_us", r["lock_time_us"])
    else:
        spice.log("vtune had not settled within 2 mV before the final window: no lock time")
    for name in ("final_ppm", "phase_error_ps", "phase_error_max_ps", "vtune_final_v"):
        spice.emit(name, r[name])
    spice.emit("band", band, "{:d}")
    spice.emit("band_f_ghz", fband)
    spice.emit("f_osc_ghz", r["f_osc_ghz"])
    spice.emit("spur_dbc_out", r["spur_dbc_out"])
    spice.emit("points_per_s", tran_pts / st["seconds"] if st["seconds"] > 0 else 0)
    spice.emit("sim_minutes", secs / 60)
    spice.log(f"{pts} time points in {secs:.0f} s over {len(sims)} runs")


def analyse(w, trel, tpow, tstop, csvfile):
    """Figures of one whole-loop transient W (from read_raw): hold released at TREL, the final
    window TPOW to TSTOP. Writes the lock plot's samples to CSVFILE."""
    vdd = spice.VDD
    t = w["time"]
    tr = rising(t, w["v(ref)"], vdd / 2)
    tf = rising(t, w["v(fb)"], vdd / 2)
    if len(tf) < POWER_CYCLES:
        raise spice.SimError(f"fb has only {len(tf)} rising edges: the divider chain did not run")

    # detector phase error per reference cycle: the fb edge nearest each ref edge, fb - ref
    j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j] - tr) < np.abs(tf[j - 1] - tr), tf[j], tf[j - 1])
    pe = near - tr
    # vtune one sample a reference cycle, just before the reference edge
    vt = np.interp(tr - 0.05 * TREF, t, w["v(vtune)"])

    # the final window: power, frequency, phase, spur
    win = tr >= tpow
    fwin = tf[(tf >= tpow) & (tf <= tstop)]
    if win.sum() < POWER_CYCLES - 2 or len(fwin) < 10:
        raise spice.SimError("too few edges in the final window")
    ffb = (len(fwin) - 1) / (fwin[-1] - fwin[0])
    final_ppm = (ffb / FREF - 1) * 1e6
    pe_win = pe[win]
    phase_error_ps = float(np.mean(pe_win)) * 1e12
    phase_error_max_ps = float(np.max(np.abs(pe_win))) * 1e12
    vtune_final = float(np.mean(vt[win]))
    locked = 1 if (abs(final_ppm) < LOCK_PPM and phase_error_max_ps < LOCK_PS) else 0

    # lock time: from the hold release until vtune stays within SETTLE_V of its final value
    after = tr > trel
    off = np.nonzero(after & (np.abs(vt - vtune_final) > SETTLE_V))[0]
    lock_time_us = None
    if len(off) == 0:
        lock_time_us = 0.0
    elif tr[off[-1]] < tpow:
        lock_time_us = (tr[off[-1]] + TREF - trel) * 1e6

    # output spur (R5): the tank's zero-crossing phase over the locked window, its fref component
    vd = w["v(tankp)"] - w["v(tankn)"]
    tz = rising(t, vd, 0.0)
    tz = tz[(tz >= tpow) & (tz < tpow + POWER_CYCLES * TREF)]
    if len(tz) < 100:
        raise spice.SimError("too few tank crossings in the locked window")
    k = np.arange(len(tz))
    fit = np.polyfit(k, tz, 1)
    f_osc = 1.0 / fit[0]
    phi = 2 * math.pi * f_osc * (tz - np.polyval(fit, k))
    a1 = 2 * abs(np.mean(phi * np.exp(-2j * math.pi * FREF * tz)))
    spur_dbc = 20 * math.log10(max(a1, 1e-30) / 2)

    # the lock plot's samples
    with open(csvfile, "w") as f:
        f.write("time_us,vtune_v,phase_error_ps\n")
        for ti, vi, pi in zip(tr, vt, pe):
            f.write(f"{ti * 1e6:.5f},{vi:.5f},{pi * 1e12:.2f}\n")

    return {"locked": locked, "lock_time_us": lock_time_us, "final_ppm": final_ppm,
            "phase_error_ps": phase_error_ps, "phase_error_max_ps": phase_error_max_ps,
            "vtune_final_v": vtune_final, "f_osc_ghz": f_osc / 1e9, "spur_dbc_out": spur_dbc}


if __name__ == "__main__":
    spice.main(main)
