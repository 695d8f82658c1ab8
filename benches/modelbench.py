"""The `model` bench (benches/loop.py model): fit the loop model at this corner from this corner's
own ngspice runs (benches/fit.py), write $SIGNOFF_DIR/model_params.txt, build and run the model
(build/model/powlo_model PARAMS all) and print its figures.

Figures printed here besides the model's own (passed through as the model printed them, a leading
"model." dropped, since signoff names a figure BENCH.NAME):
  bias_ready_ns            the architecture's bias_ready_ns: the slowest of the three starts below
  bias_ready_ramp10ns_ns   from the end of a 10 ns supply ramp
  bias_ready_ramp10us_ns   from the end of a 10 us supply ramp
  bias_ready_pd_ns         from pd release (supply up)
  fit_minutes              wall minutes of the fits (two ngspice processes at most at once)
  fit_noise_minutes        the same with benches/noise.py's measurement, run after the fits
  fit_points_per_s         accepted time points a second of one process, oscillator decks
  lpf_fit_err_pct          worst error of the fitted filter network against the cell's AC runs
  pc_width_ns              the phase check width the model used (pc.width_s, measured here by
                           the phase check bench's deck)
  area_mm2                 the drawn blocks' layout bounding boxes (area_drawn_CELL_um2,
                           area_drawn_mm2; build/layout/CELL.gds) plus an estimate of the rest
                           (area_estimated_mm2, see fit.area_estimate): device area from the
                           netlist times a layout factor, plus the coil
  fit_osc_process_minutes  process minutes of the oscillator decks
  fit_grid_bands           bands on the whole vtune grid (grid_bands)
A failed simulation, a missing model binary or a failed model run exits non-zero.

ref_loss_us (row ref_loss_detect) and what its runs saw (ref_loss_us_low, ref_loss_us_high, each
run's time to lock low, time to hold, relock time after the return and band: ref_loss_*_TAG) come
from the model's `all` like its other figures (the model's README, "Reference stop"). A failed
reference-stop run prints ref_loss_failed = 1 and no ref_loss_us, so the row reads no figure.

fit_band_choice() is the loop mode's share: only what the model's band search and the step
comparison need (the oscillator at vtune 0.85 and 0.95 V in every band, pump, detector, filter,
hold, comparator, divider delay and start-up).
"""
import fcntl
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import fit  # noqa: E402

PARAMS = "model_params.txt"
MODEL = os.path.join(spice.ROOT, "build", "model", "powlo_model")
LOCK = os.path.join(spice.ROOT, "build", "model_make.lock")
BAND_CHOICE_VT = [0.85, 0.95]        # the grid points either side of vmid: every band, first
LOCK_WINDOW = (4.68e9, 4.92e9)       # a lock point lies within this (model.bandwidth_mhz)
GRID_MARGIN = 40e6                   # a band takes the whole grid when its chord through the two
                                     # points, carried to the grid's ends (0.45 and 1.35 V), comes
                                     # within this of the window, and so do its two neighbours: the
                                     # chord's error at the ends is about 0.45 V x a quarter of the
                                     # slope's change over the band (review L2: 96.5 MHz/V local at
                                     # 0.5 V against a 114.7 chord at slow), under 20 MHz; each run
                                     # prints the largest it met on the whole-grid bands
                                     # (fit_chord_err_mhz)


def _noise(reset_s):
    """noise.* keys from benches/noise.py when it is there, else {} (said on stderr). RESET_S, the
    fit's pfd.reset_s, stands for the detector's reset pulse in the pump's noise (no deck of its
    own)."""
    try:
        import noise  # noqa: F401
    except ImportError as e:
        spice.log(f"model bench: benches/noise.py not importable ({e}): noise.* keys left out")
        return {}
    if not hasattr(noise, "measure"):
        spice.log("model bench: benches/noise.py has no measure(): noise.* keys left out")
        return {}
    return noise.measure(spice, reset_s)


def grid_bands(f2):
    """The bands that hold a lock point, or may (GRID_MARGIN), and their neighbours, from the first
    pass F2 ({code: [f at 0.85 V, f at 0.95 V]}): these take the whole vtune grid. The rest keep
    their two points, all the model asks of them (the band search reads f at vmid)."""
    (va, vb), (lo, hi) = BAND_CHOICE_VT, LOCK_WINDOW
    near = set()
    for c, (fa, fb) in f2.items():
        k = (fb - fa) / (vb - va)
        ends = [fa + k * (v - va) for v in (fit.VT_GRID[0], fit.VT_GRID[-1])]
        if max(ends) >= lo - GRID_MARGIN and min(ends) <= hi + GRID_MARGIN:
            near |= {c - 1, c, c + 1}
    return sorted(c for c in near if c in f2)


def run_fits(band_choice=False):
    """Every fit, two processes at a time. Returns (params, notes).

    The oscillator: first every band at BAND_CHOICE_VT (two decks of 16 bands); the loop mode
    stops there, the model mode then runs the rest of the grid in the bands that grid_bands()
    names (two decks)."""
    t0 = time.time()
    vts = BAND_CHOICE_VT
    chunks = 2
    per = 32 // chunks
    with ThreadPoolExecutor(max_workers=2) as ex:
        osc = [ex.submit(fit.osc_curves, list(range(k * per, (k + 1) * per)), vts, f"fit_osc{k}")
               for k in range(chunks)]
        bias = {c: ex.submit(fit.bias_case, c) for c in fit.BIAS_CASES}
        pump = ex.submit(fit.pump)
        pfd = ex.submit(lambda: fit.detector(pump.result()["hold.vmid"]))
        lpf = ex.submit(lambda: fit.filter_ac(pump.result()["hold.vmid"]))
        win = ex.submit(fit.window)
        pcw = ex.submit(fit.phase_check_width)

        def vmid_band():
            f = {}
            for j in osc:
                f.update(j.result()[0])
            # the band nearest 4.8 GHz at vmid (mean of the grid points 0.85 and 0.95 V)
            i85, i95 = vts.index(0.85), vts.index(0.95)
            return min(f, key=lambda c: abs(0.5 * (f[c][i85] + f[c][i95]) - 4.8e9))

        def chain():
            band = vmid_band()
            return band, fit.chain_delay(band, pump.result()["hold.vmid"])
        chn = ex.submit(chain)
        # the varactor gates' network and vtune's capacitance while the tank swings, in that band;
        # the loop mode fits them only in the step case's band (fit_step_band): its band choice
        # needs neither, and one gate deck is about 80000 points on the oscillator's extraction
        gate = None if band_choice else ex.submit(
            lambda: fit.gate_lag(vmid_band(), pump.result()["hold.vmid"],
                                 lpf.result()["lpf.r3"], lpf.result()["lpf.c3"]))

        p = {"corner": spice.CORNER, "vdd": spice.VDD, "temp_c": spice.TEMP,
             "osc.vt": vts if band_choice else fit.VT_GRID}
        notes = {}
        pts = secs = 0
        swing = []
        f2 = {}
        for j in osc:
            f, st = j.result()
            f2.update(f)
            pts += st["points"]
            secs += st["seconds"]
            swing.append(st["swing_min"])
        if band_choice:
            for c, row in f2.items():
                p[f"osc.f.{c}"] = row
        else:
            full = grid_bands(f2)
            rest = [v for v in fit.VT_GRID if v not in vts]
            h = (len(full) + 1) // 2
            osc2 = [ex.submit(fit.osc_curves, cs, rest, f"fit_osc_grid{k}")
                    for k, cs in enumerate([full[:h], full[h:]]) if cs]
            fg = {}
            for j in osc2:
                f, st = j.result()
                fg.update(f)
                pts += st["points"]
                secs += st["seconds"]
                swing.append(st["swing_min"])
            for c, row in f2.items():
                if c in fg:
                    at = dict(zip(rest, fg[c]))
                    at.update(zip(vts, row))
                    p[f"osc.f.{c}"] = [at[v] for v in fit.VT_GRID]
                else:
                    p[f"osc.vt.{c}"] = vts
                    p[f"osc.f.{c}"] = row
            notes["grid_bands"] = full
            # the chord's error at the grid's ends where it could be measured
            (va, vb), err = vts, 0.0
            for c in fg:
                fa, fb = f2[c]
                row = p[f"osc.f.{c}"]
                for i in (0, -1):
                    v = fit.VT_GRID[i]
                    err = max(err, abs(fa + (fb - fa) / (vb - va) * (v - va) - row[i]))
            notes["chord_err"] = err
        notes["osc_points"], notes["osc_seconds"] = pts, secs
        notes["swing_min"] = min(swing)
        for k, j in [("pump", pump), ("pfd", pfd), ("lpf", lpf), ("win", win), ("pc", pcw), ("gate", gate)]:
            if j is None:
                continue
            r = j.result()
            notes[k] = {a: b for a, b in r.items() if a.startswith("_")}
            if k == "lpf":   # the not-oscillating AC value, a note: the gate fit's lpf.cvar is kept
                notes[k]["_cvar_ac"] = r["lpf.cvar"]
                r = {a: b for a, b in r.items() if a != "lpf.cvar"}
            p.update({a: b for a, b in r.items() if not a.startswith("_")})
        ready = {}
        for c, j in bias.items():
            r = j.result()
            notes["bias_" + c] = r
            if c == "pd_nohold":
                continue
            t_tank = r["i_osc"]
            ready[c] = max(r["ib_cp"], r["vmid"], r["vth_lo"], r["vth_hi"], r["vb_div"], t_tank)
        band, ch = chn.result()
        notes["chain"], notes["chain_band"] = ch, band
        if gate is not None:
            notes["gate_full"] = gate.result()
            p["_gate_band"] = notes["gate_full"]["_band"]   # a note, never written (write_params)
        else:
            # the band choice's parameter file: the gates' block out and vtune's capacitance not
            # oscillating (the filter's AC fit); fit_step_band replaces all three before the step
            notes["gate_full"] = None
            p["_gate_band"] = None
            p.update({"osc.gate_share": 0.0, "osc.gate_tau_s": float(fit.GATE_TAUS[0]),
                      "lpf.cvar": notes["lpf"]["_cvar_ac"]})
        # the tank at 90 % of its swing: the oscillator's supply current (its tail) within 10 %
        # of its settled value, plus the tank's own start from a kick (chain deck)
        for c in ready:
            r = notes["bias_" + c]
            ready[c] = max(ready[c], r["i_osc"] + ch["_t_swing90"])
        notes["ready"] = ready
        p["bias.ready_s"] = max(ready.values())
        # no valid fb before the slowest bias start plus the chain's first valid fb edge after
        # the oscillator's kick (the two added: a bound, not a joint simulation)
        p["osc.start_s"] = p["bias.ready_s"] + ch["_t_first_fb"]
        p["div.delay_s"] = ch["div.delay_s"]
    notes["fit_minutes"] = (time.time() - t0) / 60
    # the noise measurement after the pool: it may run two processes of its own
    if not band_choice:
        nz = _noise(p["pfd.reset_s"])
        extra = {k: v for k, v in nz.items() if not k.startswith("noise.")}
        p.update({k: v for k, v in nz.items() if k.startswith("noise.")})
        notes["noise_extra"] = extra
    notes["minutes"] = (time.time() - t0) / 60      # with the noise measurement
    return p, notes


COMMENTS = {
    "osc.vt": "vtune grid, V",
    "osc.f.0": "oscillator frequency, Hz, band code N at each osc.vt: the oscillator fixture (vco "
               "on its coil, bias, buf50 into 10 nF and 50 Ohm), cmldiv_a on the tank loaded by "
               "cmldiv_b, kicked and checked dividing; vtune through the filter's R3 from a held "
               "vctrl; one transient a point from its own "
               "operating point, f against vtune's mean over the same window, carried to osc.vt "
               "along the band's measured curve",
    "osc.start_s": "bias.ready_s plus the chain's first valid fb edge after the oscillator's kick",
    "div.delay_s": "tank zero crossing to fb rising edge through the whole chain (mean)",
    "cp.vc": "vctrl grid, V",
    "cp.iup": "up current into vctrl at code cp.code_fit, A; DC, with the matching loop's "
              "integrator frozen at its idle value at that vctrl",
    "cp.idn": "down current out of vctrl, A (same conditions)",
    "cp.code_gain": "Icp(code)/Icp(code_fit) at vctrl = vmid, Icp the mean of up and down",
    "cp.leak": "net current into vctrl, both switches idle, hold switch off, at vmid, A",
    "pfd.reset_s": "up pulse width at the zero-charge offset, vctrl = vmid",
    "pfd.offset_s": "zero-charge input offset (fb minus ref) of the pump on its real filter from vmid, "
                    "a line through three offsets 20 ps apart",
    "cp.share": "charge a cycle that stays on the real filter over the charge with vctrl held, "
                "per unit offset (the bank drains ride on vctrl during a pulse): each slope a line "
                "over 40 ps about its own zero",
    "pfd.delay_s": "ref rising edge to up rising edge (vdd/2), at that offset",
    "lpf.r1": "R1, C1, C2, R3, C3 fitted to AC impedances of the cell (ports shorted and open)",
    "lpf.cvar": "what the oscillator and the window comparator put on vtune while the tank swings: "
                "vtune's settling through R3 (tau / lpf.r3 - lpf.c3) after a step of the filter's "
                "input, the gate fit's deck (fit.gate_lag)",
    "osc.gate_share": "the varactor gates' network (vco.h): the part of a vtune step's static change "
                      "in f that follows with osc.gate_tau_s; one transient of the oscillator with "
                      "its loop loads, the filter's input stepped -40 mV from vmid, in the step "
                      "case's band (loop mode) or the band nearest 4.8 GHz at vmid",
    "osc.gate_tau_s": "its time constant, s (the same fit)",
    "cp.cout": "the idle pump's (design code) and the off hold switch's capacitance on vctrl at vmid, "
               "mean over 3 to 300 MHz of an AC run; the model adds it to lpf.c2",
    "hold.ron": "hold switch alone, on, between vmid and vmid + 10 mV (DC)",
    "hold.vmid": "bias output vmid with its receivers, V",
    "win.lo_fall": "vtune at which the comparator outputs change (ramped at 10 mV/us)",
    "win.delay_s": "largest of the four: threshold crossing to output at vdd/2, vtune at 10 mV/ns",
    "bias.ready_s": "slowest of the 10 ns ramp, 10 us ramp and pd release starts (the architecture's "
                    "bias_ready_ns), s",
    "pc.width_s": "phase check set width: the larger of the smallest up and dn pulses (pfd's own "
                  "drive) that set pe_wide, the phase check bench's deck run at this corner, s",
}


def _fmt(v):
    if isinstance(v, str):
        return v
    if isinstance(v, (list, tuple)):
        return " ".join(_fmt(x) for x in v)
    if isinstance(v, int) and not isinstance(v, bool):
        return str(v)
    return f"{float(v):.10g}"


def write_params(path, p, extra_comment=""):
    order = ["corner", "vdd", "temp_c", "osc.vt"] + [f"osc.f.{c}" for c in range(32)] + [
        "osc.start_s", "div.delay_s", "cp.vc", "cp.iup", "cp.idn", "cp.code_fit", "cp.code_gain",
        "cp.leak", "cp.share", "pfd.reset_s", "pfd.offset_s", "pfd.delay_s", "lpf.r1", "lpf.c1", "lpf.c2",
        "lpf.r3", "lpf.c3", "lpf.cvar", "osc.gate_share", "osc.gate_tau_s", "cp.cout", "hold.ron", "hold.vmid", "win.lo_fall", "win.lo_rise",
        "win.hi_rise", "win.hi_fall", "win.delay_s", "bias.ready_s", "pc.width_s"]
    keys = [k for k in order if k in p] + sorted(k for k in p if k not in order and not k.startswith("_"))
    with open(path, "w") as f:
        f.write(f"# generated by benches/modelbench.py at corner {spice.CORNER}; every value "
                f"simulated at this corner\n")
        if extra_comment:
            f.write(f"# {extra_comment}\n")
        for k in keys:
            if k in COMMENTS:
                f.write(f"# {COMMENTS[k]}\n")
            f.write(f"{k} = {_fmt(p[k])}\n")


def fit_band_choice():
    """The loop mode's fits. Returns (params, writer); writer(path) writes the parameter file."""
    p, notes = run_fits(band_choice=True)
    _log_notes(p, notes)
    return p, lambda path: write_params(
        path, p, "loop mode: the oscillator at vtune 0.85 and 0.95 V only (band choice), but a band "
                 "with a grid of its own, osc.vt.B (the step case's band, on the whole grid)")


def fit_step_band(p, band):
    """The step case's band on the whole vtune grid (its own osc.vt.BAND), so that the model's
    step runs on measured points about the lock point, not on the band choice's chord; and the
    varactor gates' network and vtune's capacitance in that band (the band choice fits neither;
    two processes at once)."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        osc = ex.submit(fit.osc_curves, [band], fit.VT_GRID, "fit_osc_step")
        gate = None
        if p["_gate_band"] != band:
            gate = ex.submit(fit.gate_lag, band, p["hold.vmid"], p["lpf.r3"], p["lpf.c3"])
        f, st = osc.result()
        p[f"osc.vt.{band}"] = fit.VT_GRID
        p[f"osc.f.{band}"] = f[band]
        spice.log(f"fit: band {band} on the whole grid, {st['points']} points in {st['seconds']:.0f} s")
        if gate:
            g = gate.result()
            p.update({a: b for a, b in g.items() if not a.startswith("_")})
            p["_gate_band"] = band
            _log_gate(g)


def _log_gate(g):
    spice.log(f"fit: varactor gates in band {g['_band']} from vtune {g['_v0']:.4f} V (40 mV step): "
              f"share {g['osc.gate_share']:.4f}, tau {g['osc.gate_tau_s'] * 1e9:.0f} ns, static slope "
              f"{g['_k'] / 1e6:.1f} MHz/V, fit rms {g['_rms'] / 1e3:.1f} kHz over {g['_windows']} "
              f"windows; vtune's capacitance while oscillating {g['lpf.cvar'] * 1e15:.1f} fF (R3 "
              f"settling {g['_tau_v'] * 1e9:.3f} ns); {g['_points']} points in {g['_seconds']:.0f} s")
    if g["_left_out"]:
        why = ("the gate nodes relax slower than the 0.3 us watch can resolve (tau at the long end "
               "of the fit's range)" if g["_left_out"] == "tau" else
               f"the regression did not resolve the slow part (fitted slope {g['_k'] / 1e6:.1f} MHz/V, "
               f"share {g['_share_fitted']:.4f})" if g["_left_out"] == "fit" else
               f"the fitted share is below zero ({g['_share_fitted']:.4f})")
        spice.log(f"fit: {why}: the gates' block is left out here, osc.gate_share = 0")


def _log_notes(p, n):
    if "grid_bands" in n:
        spice.log(f"fit: the whole vtune grid in bands {n['grid_bands']} (they hold a lock point or "
                  f"come within {GRID_MARGIN / 1e6:.0f} MHz of one, and their neighbours); "
                  f"{BAND_CHOICE_VT} V in the others")
    spice.log(f"fit: oscillator {n['osc_points']} points in {n['osc_seconds']:.0f} process-s "
              f"({n['osc_points'] / n['osc_seconds']:.0f} points/s), tank swing min "
              f"{n['swing_min']:.3f} V differential peak")
    ch = n["chain"]
    spice.log(f"fit: chain in band {n['chain_band']} ({ch['_f_chain'] / 1e9:.4f} GHz): stage delays "
              f"(cmldiv_a, cmldiv_b, cml2cmos, tspc x3) "
              + ", ".join(f"{x:.0f}" for x in ch["_stage_ps"]) +
              f" ps; first valid fb {ch['_t_first_fb'] * 1e9:.2f} ns and tank at 90 % swing "
              f"{ch['_t_swing90'] * 1e9:.2f} ns after the kick")
    for c in fit.BIAS_CASES:
        r = n["bias_" + c]
        spice.log(f"fit: bias {c}: " + ", ".join(
            f"{k} {r[k] * 1e9:.0f}" for k in ("ib_cp", "vmid", "vth_lo", "vth_hi", "vb_div", "i_osc"))
            + " ns after the reference time (supply at its value, or pd release)")
    spice.log(f"fit: pump trim node {'frozen' if n['pump']['_trim_frozen'] else 'NOT FOUND, not frozen'}"
              f" (idle value {n['pump']['_vtrim']:.3f} V at code {fit.CODE_FIT}, vmid)")
    d = n["pfd"]
    spice.log(f"fit: detector zero-charge slope {d['_slope_held'] * 1e6:.1f} uA (charge/time; the "
              f"search's own secant {d['_slope'] * 1e6:.1f}) and offset "
              f"{d['_offset_held'] * 1e12:.2f} ps with vctrl held; on the real filter "
              f"{d['_slope_filter'] * 1e6:.1f} uA and {p['pfd.offset_s'] * 1e12:.2f} ps (cp.share {p['cp.share']:.3f})")
    spice.log(f"fit: filter network error {n['lpf']['_fit_err'] * 100:.2e} % over 10 kHz to 1 GHz")
    spice.log(f"fit: the oscillator's vtune input not oscillating (AC, 1 MHz, band 16, no comparator) "
              f"{n['lpf']['_cvar_ac'] * 1e15:.1f} fF; the model takes the oscillating value below")
    if n["gate_full"] is not None:
        _log_gate(n["gate_full"])
    else:
        spice.log("fit: the band choice runs without the gates' deck (the gates' block out, vtune's "
                  f"capacitance {p['lpf.cvar'] * 1e15:.1f} fF not oscillating); the step band's fit replaces both")
    cmin, cmax = n["lpf"]["_cp_cout_span_f"]
    spice.log(f"fit: the idle pump and hold switch on vctrl: {p['cp.cout'] * 1e15:.1f} fF (from "
              f"{cmin * 1e15:.1f} to {cmax * 1e15:.1f} fF over 3 to 300 MHz), added to C2 "
              f"{p['lpf.c2'] * 1e15:.1f} fF")
    spice.log("fit: comparator delays (hi rise, hi fall, lo rise, lo fall) " +
              ", ".join(f"{x * 1e9:.2f}" for x in n["win"]["_delays"]) + " ns")
    spice.log(f"fit: phase check width {p['pc.width_s'] * 1e9:.4f} ns (up {n['pc']['_width_up_ns']:.4f}, "
              f"dn {n['pc']['_width_dn_ns']:.4f} ns; {n['pc']['_seconds']:.0f} s)")
    spice.log(f"fit: {n['fit_minutes']:.1f} minutes for the fits, {n['minutes']:.1f} with the noise")


def build_model():
    """make -s model under a lock (three corners run at once)."""
    os.makedirs(os.path.dirname(LOCK), exist_ok=True)
    with open(LOCK, "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            p = subprocess.run(["make", "-s", "model"], cwd=spice.ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)
    if p.returncode != 0:
        raise spice.SimError("make -s model failed:\n" + p.stdout[-2000:])
    if not os.access(MODEL, os.X_OK):
        raise spice.SimError(f"model binary {MODEL} missing after make")


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def model(params_path, *args, failed_case_ok=False):
    """Run build/model/powlo_model on PARAMS_PATH with ARGS in the parameter file's folder; its
    `name = number` lines as a list of (name, text), in order, `model.` taken off each name; every
    other line of its output goes to the log. Exit 2 (a case ran and failed: the model printed its
    figure as the run's end time with a `..._failed = 1` line, so the figure misses its row) is
    passed on when FAILED_CASE_OK; any other non-zero exit (1: a missing key; a crash) is an
    error, and no figure is passed on."""
    p = subprocess.run([MODEL, os.path.basename(params_path)] + [str(a) for a in args],
                       cwd=os.path.dirname(params_path), stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True)
    with open(os.path.join(spice.RUNDIR, f"model_{args[0]}.log"), "w") as f:
        f.write(p.stdout + "\n--- stderr ---\n" + p.stderr)
    figs = []
    for l in p.stdout.splitlines():
        m = _FIGURE.match(l)
        if m:
            name = m.group(1)
            figs.append((name[len("model."):] if name.startswith("model.") else name, m.group(2)))
        else:
            spice.log("model: " + l)
    for l in p.stderr.splitlines():
        spice.log("model: " + l)
    if p.returncode == 2 and failed_case_ok:
        spice.log("model: a case failed (exit 2); its figure is the run's end time and misses its row")
    elif p.returncode != 0:
        raise spice.SimError(f"powlo_model {' '.join(str(a) for a in args)} exited "
                             f"{p.returncode}: {p.stderr.strip()[-500:]}")
    return figs


def main():
    p, n = run_fits()
    _log_notes(p, n)
    os.makedirs(spice.RUNDIR, exist_ok=True)
    path = os.path.join(spice.RUNDIR, PARAMS)
    write_params(path, p, f"the whole osc.vt grid in bands {n['grid_bands']}; the others on their "
                          f"own two-point grids osc.vt.B")
    spice.log(f"model bench: parameters in {path}")
    missing = [k for k in ("noise.f", "noise.vco_dbc", "noise.cp_a2hz", "noise.div_s2hz",
                           "noise.ref_dbc") if k not in p]
    if missing:
        spice.log("model bench: not measured here: " + ", ".join(missing))

    r = n["ready"]
    spice.emit("bias_ready_ns", p["bias.ready_s"] * 1e9, "{:.0f}")
    spice.emit("bias_ready_ramp10ns_ns", r["ramp10ns"] * 1e9, "{:.0f}")
    spice.emit("bias_ready_ramp10us_ns", r["ramp10us"] * 1e9, "{:.0f}")
    spice.emit("bias_ready_pd_ns", r["pd"] * 1e9, "{:.0f}")
    spice.emit("fit_minutes", n["fit_minutes"], "{:.2f}")
    spice.emit("fit_noise_minutes", n["minutes"], "{:.2f}")
    spice.emit("fit_points_per_s", n["osc_points"] / n["osc_seconds"], "{:.0f}")
    spice.emit("fit_osc_process_minutes", n["osc_seconds"] / 60, "{:.2f}")
    spice.emit("fit_grid_bands", len(n["grid_bands"]), "{:d}")
    spice.emit("fit_chord_err_mhz", n["chord_err"] / 1e6, "{:.2f}")
    spice.emit("lpf_fit_err_pct", n["lpf"]["_fit_err"] * 100, "{:.3g}")
    spice.emit("cp_cout_ff", p["cp.cout"] * 1e15)
    spice.emit("pc_width_ns", p["pc.width_s"] * 1e9, "{:.4f}")
    for k, v in n.get("noise_extra", {}).items():
        if isinstance(v, (int, float)):
            spice.emit(k, v)
        else:
            spice.log(f"noise: {k} = {v}")
    # area: the drawn blocks' bounding boxes from their built layouts, the rest estimated
    drawn, count = fit.drawn_areas_um2(), fit.cell_counts()
    drawn_mm2 = sum(a * count.get(c, 0) for c, a in drawn.items()) / 1e6
    est = fit.area_estimate(skip=tuple(drawn))
    est_drawn = fit.area_estimate() - est
    for c, a in drawn.items():
        spice.emit(f"area_drawn_{c}_um2", a, "{:.1f}")
    spice.emit("area_drawn_mm2", drawn_mm2, "{:.5f}")
    spice.emit("area_estimated_mm2", est, "{:.3f}")
    spice.log(f"model bench: area_mm2 = the drawn blocks' layout bounding boxes ("
              + ", ".join(f"{c} {a:.1f} um2" for c, a in drawn.items())
              + f", {drawn_mm2:.5f} mm2; the estimate below gave them {est_drawn:.5f} mm2) plus an "
              f"ESTIMATE for every other block ({est:.3f} mm2, area_estimated_mm2): device area "
              f"from the netlist's W x L, MIM, resistor and PNP sizes (each with a spacing "
              f"allowance) times a layout factor {fit.LAYOUT_FACTOR}, plus the coil {fit.COIL_MM2} "
              f"mm2 (300 x 300 um); the logic's standard cells are not counted")
    spice.emit("area_mm2", drawn_mm2 + est, "{:.3f}")

    build_model()
    for name, value in model(path, "all", failed_case_ok=True):
        print(f"{name} = {value}")
        sys.stdout.flush()
