"""Post script of the oscillator bench (benches/vco.sp): the arithmetic its control language lacks.

Device voltage (row device_voltage). The device list: every 1.8 V MOSFET of vco, buf50 and
cmldiv_a, through any subcircuit levels below them, and the oscillator's 3.3 V native varactors
beside them, read from the deck as signoff ran it ($SIGNOFF_DIR/run.sp, its instances) and the
cells it supplied (cells.spice: the schematics, and the drawn blocks' extractions). Each device's
gate-source, gate-drain and drain-source node pairs are taken over the settled window that the
deck wrote at vtune 0, 0.5, 1.3 V and vdd in every band (dv_cCODE_vVT.raw, the run's own time
points, every node voltage): the largest and smallest difference across each pair. max_device_v
is the largest magnitude over the 1.8 V devices (the row); max_varactor_3v3_v the same over the
3.3 V varactors (held to 1.95 V by design, printed only); max_device_band and max_device_vtune
where it occurs; device_v.csv lists each device's largest value. The window files are removed
once read (about 70 MB a corner).

Supply pushing (row supply_pushing, the third review T2): from push.txt (the tank's difference,
band nearest 4.8 GHz at vtune 0.9 V, 10 mV peak at 20 MHz on both supplies), each period of the
tank (rising zero crossings, interpolated) over the 3 tone periods after 3 ns gives a frequency; a
least-squares fit to a cubic in time (the slow settling of the varactor bias filters after the
start) plus a sine and a cosine at 20 MHz gives the deviation's peak, divided by 10 mV:
pushing_mhz_v.

Temperature drift (row temperature_drift, the fourth review V2): from drift.csv (every band at
-40 and at 125 C: vtune 0.9 V, then at each temperature one step aimed past the other
temperature's frequency at 0.9 V and 0.3 V steps on from it where it fell short, the sweep "aim";
the band nearest 4.8 GHz also in 0.1 V steps from 0.9 V, the sweep "fine"), for each band and
each direction, the other temperature's frequency at 0.9 V is found on this temperature's points
by linear interpolation between the two adjacent points that bracket it; the vtune change from
0.9 V, the largest over bands and both directions, is drift_mv, with drift_band and drift_from_c
(the temperature at which the lock was made). The band nearest 4.8 GHz counts with its 0.1 V
grid's figure (drift_near_band_mv); drift_interp_err_mv is there the difference between the aimed
sweep's figure and the 0.1 V grid's (the interpolation's error over the aimed bracket, both
directions). The deck writes drift.csv only at tt, slow and fast (process and supply from vdd, the
temperature found by its check); there it must exist.

points_per_s: the deck's npts (every transient's time points) over the process's elapsed time
('rusage all' in run.log).

A missing file, a device node the deck did not write, or a deck that printed no figures (a run not
settled, a failed check) ends the script with a non-zero exit.
"""
import glob
import os
import re
import sys

import numpy as np

DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CELLS = ("vco", "buf50", "cmldiv_a")     # the cells whose devices the row covers
DEV_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
# the oscillator's 3.3 V native varactors: not in the row (1.8 V devices), but held to the same
# 1.95 V gate to channel by design (the third review, T4) and printed as max_varactor_3v3_v
HV_MODEL = re.compile(r"^sky130_fd_pr__nfet_03v3_nvt$", re.I)
# supply pushing, as benches/vco.sp runs it
PUSH_F, PUSH_A = 20e6, 0.01             # the tone on both supplies: 20 MHz, 10 mV peak
PUSH_SETTLE, PUSH_CYCLES = 3e-9, 3      # the oscillator's start, then 3 periods of the tone


def fail(msg):
    print(f"vco_post: {msg}", file=sys.stderr)
    sys.exit(1)


def log(msg):
    print(msg, file=sys.stderr)


def netlist_lines(path):
    """The netlist lines of PATH and the files it includes, continuation lines joined, comments,
    the title and .control blocks dropped."""
    lines, ctl = [], False
    with open(path) as fh:
        raw_lines = fh.read().splitlines()[1:]
    for raw in raw_lines:
        raw = raw.split("$")[0].rstrip() if not raw.lstrip().startswith(".include") else raw.strip()
        low = raw.strip().lower()
        if low.startswith(".control"):
            ctl = True
        if ctl:
            ctl = not low.startswith(".endc")
            continue
        if low.startswith(".include"):
            inc = raw.split(None, 1)[1].strip().strip("'\"")
            inc = inc if os.path.isabs(inc) else os.path.join(os.path.dirname(path), inc)
            if os.path.dirname(os.path.abspath(inc)) == os.path.abspath(DIR):
                # the cells signoff supplied; the kit's model files are not read
                with open(inc) as fh:
                    lines += [l.split("$")[0].rstrip() for l in fh.read().splitlines()]
            continue
        lines.append(raw)
    out = []
    for l in lines:
        if l.startswith("+") and out:
            out[-1] += " " + l[1:]
        elif l.strip() and not l.lstrip().startswith("*"):
            out.append(l.strip())
    return out


def devices():
    """[(device path, (d, g, s) as the deck's node names)] of every 1.8 V MOSFET and 3.3 V
    varactor in the instances of CELLS, through any subcircuit levels below them."""
    subs, top, cur = {}, [], None
    for l in netlist_lines(os.path.join(DIR, "run.sp")):
        tok = l.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif tok[0].lower().startswith(".ends"):
            cur = None
        elif cur:
            subs[cur][1].append(l)
        elif tok[0].lower().startswith("x"):
            top.append(l)
    found, seen = [], set()

    def walk(lines, path, nodemap, inside):
        for l in lines:
            tok = [t for t in l.split() if "=" not in t]
            if not tok[0].lower().startswith("x"):
                continue
            # X name node ... model (parameters dropped above): the model is the last token
            name, model, nodes = tok[0].lower(), tok[-1].lower(), [t.lower() for t in tok[1:-1]]
            full = [nodemap.get(n, n if n in ("0", "gnd") or not path else f"{path}.{n}")
                    for n in nodes]
            here = f"{path}.{name}" if path else name
            if model in subs:
                seen.add(model)
                walk(subs[model][1], here, dict(zip(subs[model][0], full)), inside or model in CELLS)
            elif inside and (DEV_MODEL.match(model) or HV_MODEL.match(model)):
                if len(full) < 3:
                    fail(f"{here}: too few terminals")
                tag = "" if DEV_MODEL.match(model) else " (3.3 V)"
                found.append((here + tag, tuple(full[:3])))

    walk(top, "", {}, False)
    missing = [c for c in CELLS if c not in seen]
    if missing:
        fail(f"cells {missing} are not instantiated in the deck")
    if not found:
        fail("no 1.8 V device found in vco, buf50 and cmldiv_a")
    return found


def read_raw(path):
    """{node name: samples} of an ngspice binary raw file (one real plot)."""
    with open(path, "rb") as fh:
        data = fh.read()
    k = data.find(b"Binary:\n")
    if k < 0:
        fail(f"{os.path.basename(path)}: not a binary raw file")
    head = data[:k].decode(errors="replace")
    nvar = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    npts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("\nVariables:\n", 1)[1], re.M)
    if len(names) != nvar or len(data) - k - 8 < 8 * nvar * npts or npts < 10:
        fail(f"{os.path.basename(path)}: {len(names)} names, {nvar} variables, {npts} points")
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    out = {}
    for i, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n.lower())
        out[m.group(1) if m else n.lower()] = arr[:, i]
    return out


def device_voltage():
    devs = devices()
    # every node pair across which a device's Vgs, Vgd or Vds is read, with the devices it covers
    pair_devs = {}
    for name, (d, g, s) in devs:
        for kind, (a, b) in (("Vgs", (g, s)), ("Vgd", (g, d)), ("Vds", (d, s))):
            if a == b:
                continue
            pair_devs.setdefault(tuple(sorted((a, b))), []).append(f"{name} {kind}")
    pairs = sorted(pair_devs)
    n_hv = sum("(3.3 V)" in n for n, _ in devs)
    log(f"vco bench: {len(devs) - n_hv} devices of 1.8 V in vco, buf50 and cmldiv_a, {n_hv} varactors "
        f"of 3.3 V, {len(pairs)} node pairs")
    lv_pair = {pr: any("(3.3 V)" not in d for d in ds) for pr, ds in pair_devs.items()}
    # ties (a pair across the rails, exactly vdd at several points) go to the first point in the
    # order of the script bench this deck replaced: codes 0 to 15, then 16 to 31, each half its
    # runs at 0.5 and 1.3 V first, then at 0 and vdd
    rails = (0, int(round(VDD * 100)))
    files = [(c, t, os.path.join(DIR, f"dv_c{c}_v{t}.raw"))
             for half in (range(0, 16), range(16, 32))
             for c, t in [(c, t) for c in half for t in (50, 130)] + [(c, t) for c in half for t in rails]]
    absent = [os.path.basename(f) for _, _, f in files if not os.path.exists(f)]
    if absent:
        fail(f"{len(absent)} device-voltage windows not written, e.g. {absent[:3]}")
    worst = (-1.0, None, None, None)       # (volts, pair, code, vtune), 1.8 V devices
    worst_hv = (-1.0, None, None, None)    # the same, 3.3 V varactors
    per_pair = {}                           # pair: (volts, code, vtune), its largest
    for c, t, path in files:
        v = read_raw(path)
        n = len(next(iter(v.values())))
        for pr in pairs:
            for node in pr:
                if node not in ("0", "gnd") and node not in v:
                    fail(f"node {node} ({', '.join(pair_devs[pr])}) not in {os.path.basename(path)}")
            a, b = (v[x] if x not in ("0", "gnd") else np.zeros(n) for x in pr)
            hi, lo = float(np.max(a - b)), float(np.min(a - b))
            if not (hi >= lo):
                fail(f"{os.path.basename(path)}: device voltage of {pr} not measured ({hi}, {lo})")
            vmax = max(abs(hi), abs(lo))
            vt = t / 100
            if vmax > per_pair.get(pr, (-1.0,))[0]:
                per_pair[pr] = (vmax, c, vt)
            if lv_pair[pr] and vmax > worst[0]:
                worst = (vmax, pr, c, vt)
            if not lv_pair[pr] and vmax > worst_hv[0]:
                worst_hv = (vmax, pr, c, vt)
    with open(os.path.join(DIR, "device_v.csv"), "w") as fh:
        fh.write("device,terminals,max_v,band,vtune_v\n")
        rows = [(v, dv, c, vt) for pr, (v, c, vt) in per_pair.items() for dv in pair_devs[pr]]
        for v, dv, c, vt in sorted(rows, reverse=True):
            fh.write(f"{dv.rsplit(' ', 1)[0]},{dv.split()[-1]},{v:.4f},{c},{vt}\n")
    for _, _, path in files:
        os.remove(path)
    vmax, pr, wc, wv = worst
    log(f"largest device voltage {vmax:.3f} V: {', '.join(pair_devs[pr])} "
        f"(nodes {pr[0]}, {pr[1]}), band {wc}, vtune {wv} V")
    print(f"max_device_v = {vmax:.3f}")
    print(f"max_device_band = {wc:d}")
    print(f"max_device_vtune = {wv:.2f}")
    if worst_hv[1] is not None:
        log(f"largest 3.3 V varactor voltage {worst_hv[0]:.3f} V: {', '.join(pair_devs[worst_hv[1]])}, "
            f"band {worst_hv[2]}, vtune {worst_hv[3]} V")
        print(f"max_varactor_3v3_v = {worst_hv[0]:.3f}")


def pushing():
    """Peak frequency deviation at PUSH_F per volt of the tone (module docstring)."""
    path = os.path.join(DIR, "push.txt")
    if not os.path.exists(path):
        fail("push.txt was not written by the simulation")
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    t_end = PUSH_SETTLE + PUSH_CYCLES / PUSH_F
    tc = tc[(tc >= PUSH_SETTLE) & (tc <= t_end)]
    if len(tc) < 100 * PUSH_CYCLES:
        fail(f"pushing: only {len(tc)} zero crossings in the window")
    fk = 1.0 / np.diff(tc)
    tm = 0.5 * (tc[1:] + tc[:-1])
    w = 2 * np.pi * PUSH_F
    x = (tm - tm.mean()) / (tm.max() - tm.min())
    A = np.column_stack([np.sin(w * tm), np.cos(w * tm), np.ones_like(x), x, x ** 2, x ** 3])
    coef, *_ = np.linalg.lstsq(A, fk, rcond=None)
    resid = fk - A @ coef
    dev = float(np.hypot(coef[0], coef[1]))
    log(f"pushing: {len(fk)} periods, mean {coef[2] / 1e9:.5f} GHz, deviation at "
        f"{PUSH_F / 1e6:g} MHz {dev / 1e3:.1f} kHz peak, fit residual {resid.std() / 1e3:.1f} kHz rms, "
        f"drift over the window {coef[3] / 1e3:.1f} kHz")
    print(f"pushing_mhz_v = {dev / PUSH_A / 1e6:.1f}")


def drift(text):
    """The temperature drift figures (module docstring) from run.log's TEXT and drift.csv; None
    where the deck does not run them."""
    t = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    runs = (abs(VDD - 1.8) < 0.01 or (abs(VDD - 1.71) < 0.01 and t == 125)
            or (abs(VDD - 1.89) < 0.01 and t == -40))
    path = os.path.join(DIR, "drift.csv")
    if not runs:
        return
    gap = re.search(r"^vco: the bands leave a gap \(worst overlap (\S+) %\)", text, re.M)
    if gap:
        # the deck ran no drift sweep (its header): no drift figure; band_overlap fails on its own
        log(f"drift: the bands leave a gap (worst overlap {gap.group(1)} %): no drift sweep, no figure")
        return
    lost = re.findall(r"^vco: (\d+) drift runs lost", text, re.M)
    if not lost:
        fail("run.log does not say how many drift runs were lost")
    # a run whose operating point only ngspice's (bounded) transient operating point found starts
    # with its RC-filtered biases (0.2 to 0.4 us) unsettled: its frequency is not the DC one
    # (tt, -40 C, codes 17 on: about one band step high, 22 Dec), so any such run voids the figure
    topn = len(re.findall(r"^Note: Transient op started", text, re.M))
    if topn:
        log(f"drift: {topn} runs started from ngspice's transient operating point (their filtered "
            f"biases not settled): no drift figure")
        return
    if int(lost[-1]) > 0:
        # a lost run (not settled; run.log names it) voids the drift figure alone: no drift_mv is
        # printed, so the row reads no figure at this corner, and the other figures stand
        log(f"drift: {lost[-1]} drift runs lost (not settled, named in run.log): no drift figure")
        return
    if not os.path.exists(path):
        fail("drift.csv was not written by the simulation")
    # (band, temperature): {sweep: [(vtune, f)]}; the 0.9 V run (sweep "start") opens both sweeps
    pts = {}
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines or lines[0] != "temp_c,code,vtune_v,f_ghz,sweep":
        fail("drift.csv: not the header temp_c,code,vtune_v,f_ghz,sweep")
    for line in lines[1:]:
        tc, c, vt, f, sw = line.split(",")
        if sw not in ("start", "aim", "fine"):
            fail(f"drift.csv: unknown sweep {sw!r}")
        key = (int(round(float(c))), int(round(float(tc))))
        pts.setdefault(key, {}).setdefault(sw, []).append((float(vt), float(f)))
    codes = sorted({c for c, _ in pts})
    if len(codes) != 32 or any((c, tc) not in pts for c in codes for tc in (-40, 125)):
        fail(f"drift.csv: {len(codes)} bands, not every band at both temperatures")
    f09 = {}
    for key, p in pts.items():
        at = [f for v, f in p.get("start", []) if abs(v - 0.9) < 1e-6]
        if len(at) != 1 or len(p.get("start", [])) != 1:
            fail(f"drift.csv: band {key[0]} at {key[1]} C has not one run at 0.9 V")
        f09[key] = at[0]
    fine = sorted({c for (c, _), p in pts.items() if "fine" in p})
    if len(fine) != 1 or any("fine" not in pts[(fine[0], tc)] for tc in (-40, 125)):
        fail(f"drift.csv: the 0.1 V sweep is in bands {fine}, not in one band at both temperatures")
    near = fine[0]

    def held(p, target):
        p = sorted(set(p))
        for (v0, f0), (v1, f1) in zip(p, p[1:]):
            if f1 <= f0:
                fail(f"drift: frequency does not rise with vtune ({v0} to {v1} V)")
            if f0 <= target <= f1:
                return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
        return None

    worst, err, near_mv = (-1.0, None, None), 0.0, 0.0
    for c in codes:
        for t_from, t_to in ((-40, 125), (125, -40)):
            p = pts[(c, t_to)]
            target = f09[(c, t_from)]
            va = held(p["start"] + p.get("aim", []), target)
            if va is None:
                fail(f"drift: band {c}, its {t_from} C frequency at 0.9 V not reached at {t_to} C")
            v = va
            if c == near:
                v = held(p["start"] + p["fine"], target)
                if v is None:
                    fail(f"drift: band {c}, the 0.1 V grid does not reach its {t_from} C frequency")
                err = max(err, abs(va - v) * 1e3)
                near_mv = max(near_mv, abs(v - 0.9) * 1e3)
            mv = abs(v - 0.9) * 1e3
            if mv > worst[0]:
                worst = (mv, c, t_from)
    log(f"drift: {len(codes)} bands; largest {worst[0]:.1f} mV in band {worst[1]} from a lock at "
        f"{worst[2]} C; band {near} (0.1 V grid) {near_mv:.1f} mV, the aimed sweep differs by {err:.1f} mV")
    print(f"drift_mv = {worst[0]:.1f}")
    print(f"drift_band = {worst[1]:d}")
    print(f"drift_from_c = {worst[2]:d}")
    print(f"drift_near_band_mv = {near_mv:.1f}")
    print(f"drift_interp_err_mv = {err:.1f}")


def points_per_s(text):
    npts = re.findall(r"^npts = (\S+)", text, re.M)
    secs = re.findall(r"Total elapsed time \(seconds\) = (\S+)", text)
    if not npts or not secs:
        fail("npts or the elapsed time missing from run.log")
    print(f"points_per_s = {float(npts[-1]) / float(secs[-1]):.0f}")


def main():
    with open(os.path.join(DIR, "run.log")) as fh:
        text = fh.read()
    if not re.search(r"^fmin_ghz = ", text, re.M):
        fail("the deck printed no figures (a run not settled or a check failed: run.log)")
    device_voltage()
    pushing()
    drift(text)
    points_per_s(text)


if __name__ == "__main__":
    main()
