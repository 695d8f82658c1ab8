#!/usr/bin/env python3
"""Small PNG plots for the README and datasheet, from a signoff run folder.

  plots.py bands RUNDIR OUT.png   tuning curves of every band (RUNDIR/bands.csv of the vco bench)
  plots.py lock  RUNDIR OUT.png   the lock transient (RUNDIR/loop_lock.csv of the loop bench) and,
                                  when the bench wrote it, the reference phase step's response
                                  (RUNDIR/loop_step.csv; RUNDIR/model_step.csv, the model's same
                                  case, is drawn over it when present)
  plots.py pn CSV OUT.png         phase noise by source, from the CSV that
                                  `powlo_model PARAMS all CSV` writes; the corner from the
                                  model_params.txt beside the CSV (else the CSV's name)
  plots.py modellock TRACE_CSV LOOP_LOCK_CSV OUT.png
                                  the model's cold lock (`powlo_model PARAMS trace FREF CSV`;
                                  corner as for pn) beside the transistor loop's lock transient
                                  (loop_lock.csv of the loop bench)

Reads only what the benches wrote; writes one PNG.
"""
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_csv(path):
    with open(path) as f:
        rows = [r for r in csv.reader(f) if r and not r[0].startswith("#")]
    head, body = rows[0], rows[1:]
    # an empty cell is a point the bench did not run (the vco bench runs vtune 0.9 V only in the
    # bands that hold a lock point): NaN, which the plots leave out
    return head, [[float(x) if x != "" else float("nan") for x in r] for r in body]


def bands(rundir, out):
    head, rows = read_csv(os.path.join(rundir, "bands.csv"))
    cols = [i for i, h in enumerate(head) if h.startswith("f_") and h.endswith("_ghz")]
    volts = [float(head[i][2:-4].replace("v", ".")) for i in cols]
    fig, ax = plt.subplots(figsize=(5, 4), dpi=100)
    for r in rows:
        pts = [(v, r[i]) for v, i in zip(volts, cols) if r[i] == r[i]]   # NaN: not run
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8, marker=".", ms=3,
                color="C0" if int(r[0]) % 2 else "C1")
    ax.axhspan(4.68, 4.92, color="0.85", zorder=0, label="4.68 to 4.92 GHz")
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"Tuning curves, 32 bands ({os.path.basename(rundir)})")
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


def step_deviation(path, tstep):
    """vtune deviation (mV) against time after the step (us), one sample a reference cycle, the
    deviation against the mean over the 0.1 us before the step (as the loop bench takes it)."""
    head, rows = read_csv(path)
    col = {h: i for i, h in enumerate(head)}
    t = [r[col["time_s"]] for r in rows]
    v = [r[col["vtune_v"]] for r in rows]
    pre = [vi for ti, vi in zip(t, v) if tstep - 0.1e-6 <= ti < tstep]
    if not pre:
        raise SystemExit(f"{path}: no samples in the 0.1 us before the step")
    v0 = sum(pre) / len(pre)
    pts = [((ti - tstep) * 1e6, (vi - v0) * 1e3) for ti, vi in zip(t, v)
           if tstep - 0.1e-6 <= ti <= tstep + 1.2e-6]
    return [p[0] for p in pts], [p[1] for p in pts]


def lock(rundir, out):
    """The lock transient and the step's response, from whichever of the two the bench wrote."""
    lock_csv = os.path.join(rundir, "loop_lock.csv")
    step_csv = os.path.join(rundir, "loop_step.csv")
    model_csv = os.path.join(rundir, "model_step.csv")
    has_lock, has_step = os.path.exists(lock_csv), os.path.exists(step_csv)
    if not has_lock and not has_step:
        sys.exit(f"plots.py lock: neither loop_lock.csv nor loop_step.csv in {rundir}")
    n = 2 * has_lock + has_step
    fig, axes = plt.subplots(n, 1, figsize=(5, 2.2 * n + 0.1), dpi=100, squeeze=False)
    axes = list(axes[:, 0])
    if has_lock:
        head, rows = read_csv(lock_csv)
        col = {h: i for i, h in enumerate(head)}
        t = [r[col["time_us"]] for r in rows]
        a1, a2 = axes[0], axes[1]
        a1.plot(t, [r[col["vtune_v"]] for r in rows], lw=0.8)
        a1.set_ylabel("vtune (V)")
        a1.grid(True, lw=0.3)
        a2.sharex(a1)
        a2.plot(t, [r[col["phase_error_ps"]] for r in rows], lw=0.8, color="C3")
        a2.set_ylabel("phase error (ps)")
        a2.set_ylim(-3500, 3500)
        a2.set_xlabel("time (us)")
        a2.grid(True, lw=0.3)
        a1.set_title(f"Lock transient on transistors ({os.path.basename(rundir)})")
    else:
        axes[0].set_title(f"Reference phase step on transistors ({os.path.basename(rundir)}; "
                          "no lock transient)", fontsize=9)
    if has_step:
        # the step's time and size, as the loop bench sets them (benches/looptran.py)
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..",
                                        "benches"))
        from looptran import TSTEP, STEP_DELAY
        with open(step_csv) as f:   # each run's own step time, on a comment line (else nominal)
            m = re.search(r"^# tstep_s = (\S+)", f.read(), re.M)
        tstep = float(m.group(1)) if m else TSTEP
        a3 = axes[-1]
        x, y = step_deviation(step_csv, tstep)
        a3.plot(x, y, lw=0.9, label="transistors")
        if os.path.exists(model_csv):
            xm, ym = step_deviation(model_csv, tstep)
            a3.plot(xm, ym, lw=0.9, ls="--", color="C2", label="model")
        a3.axvline(0, color="0.5", lw=0.5)
        a3.set_ylabel("vtune deviation (mV)")
        a3.set_xlabel(f"time after a {STEP_DELAY * 1e12:.0f} ps reference delay (us)")
        a3.legend(loc="best", fontsize=8)
        a3.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


def model_run_name(csv_path):
    """The corner of the model run that wrote CSV_PATH: the `corner` key of the model_params.txt
    beside it; else the CSV's own name (the figure then names its file, not a corner)."""
    params = os.path.join(os.path.dirname(os.path.abspath(csv_path)), "model_params.txt")
    if os.path.exists(params):
        with open(params) as f:
            for line in f:
                key, _, val = line.partition("=")
                if key.strip() == "corner" and val.strip():
                    return f"corner {val.split()[0]}"
    return os.path.basename(csv_path)


def pn(csv_path, out):
    """Phase noise L(f) of each source and their total (the model's noise case, band nearest
    4.8 GHz); the reference's profile apart, dashed, not in the total (as the model counts it)."""
    head, rows = read_csv(csv_path)
    col = {h: i for i, h in enumerate(head)}
    need = ["f_hz", "total_dbc_hz", "vco_dbc_hz", "cp_dbc_hz", "r_dbc_hz", "div_dbc_hz",
            "ref_dbc_hz"]
    miss = [h for h in need if h not in col]
    if miss or not rows:
        sys.exit(f"plots.py pn: {csv_path}: no rows or missing columns {miss}")
    f = [r[col["f_hz"]] for r in rows]
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for key, label, style in (("vco_dbc_hz", "oscillator", dict(color="C0")),
                              ("cp_dbc_hz", "charge pump", dict(color="C1")),
                              ("r_dbc_hz", "filter resistors (4kTR)", dict(color="C2")),
                              ("div_dbc_hz", "divider and detector timing", dict(color="C4")),
                              ("total_dbc_hz", "total (the four above)", dict(color="k", lw=1.8)),
                              ("ref_dbc_hz", "reference (apart, not in the total)",
                               dict(color="C3", ls="--"))):
        ax.semilogx(f, [r[col[key]] for r in rows], label=label, **{"lw": 1.0, **style})
    ax.axvline(75e6, color="0.4", lw=0.8, ls=":")
    ax.annotate("75 MHz: the jitter's\nupper limit", (75e6, 1), xycoords=("data", "axes fraction"),
                xytext=(-3, -3), textcoords="offset points", ha="right", va="top", fontsize=8,
                color="0.3")
    ax.set_xlim(1e4, 1e8)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Output phase noise by source at 4.8 GHz, loop model ({model_run_name(csv_path)})")
    ax.grid(True, which="major", lw=0.4)
    ax.grid(True, which="minor", lw=0.2, color="0.9")
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def modellock(trace_csv, loop_csv, out):
    """Left: the model's cold lock from reset release (vtune; band code and lock below, hold
    shaded). Right: the transistor loop's lock transient, its own run and time axis (it starts at
    vmid in its band, after the logic's search, which it does not simulate)."""
    head, rows = read_csv_blank(trace_csv)
    col = {h: i for i, h in enumerate(head)}
    t = [r[col["time_s"]] * 1e6 for r in rows]
    vt = [r[col["vtune_v"]] for r in rows]
    band = [r[col["band"]] for r in rows]
    hold = [r[col["hold"]] for r in rows]
    lk = [r[col["lock"]] for r in rows]
    # a row holds what the logic drove just before its edge: a change made on an edge shows in
    # the next row, so the edge at which it happened is the previous row's (steps drawn "pre")
    rises = [t[k - 1] for k in range(1, len(t)) if lk[k] and not lk[k - 1]]
    falls = [t[k - 1] for k in range(1, len(t)) if hold[k - 1] and not hold[k]]
    lhead, lrows = read_csv(loop_csv)
    lcol = {h: i for i, h in enumerate(lhead)}
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
    from looptran import TREL

    fig = plt.figure(figsize=(8, 5), dpi=100)
    gs = fig.add_gridspec(2, 2, width_ratios=[3, 2], height_ratios=[3, 2])
    a1 = fig.add_subplot(gs[0, 0])
    a2 = fig.add_subplot(gs[1, 0], sharex=a1)
    b1 = fig.add_subplot(gs[0, 1])
    b2 = fig.add_subplot(gs[1, 1], sharex=b1)
    # hold high: shaded on both model panels
    spans, k = [], 0
    while k < len(t):
        if hold[k]:
            j = k
            while j + 1 < len(t) and hold[j + 1]:
                j += 1
            spans.append((t[k - 1] if k else t[k], t[j]))
            k = j + 1
        else:
            k += 1
    for ax in (a1, a2):
        for i, (x0, x1) in enumerate(spans):
            ax.axvspan(x0, x1, color="0.9", zorder=0, label="hold" if i == 0 and ax is a1 else None)
        for x in rises:
            ax.axvline(x, color="C2", lw=0.8, ls=":")
    a1.plot(t, vt, lw=0.9, color="C0", label="vtune")
    for x in rises:
        a1.annotate(f"lock rises\n{x:.2f} us", (x, max(vt)), xytext=(-4, 0),
                    textcoords="offset points", ha="right", va="top", fontsize=8, color="C2")
    for x in falls:
        a1.annotate(f"hold released\n{x:.2f} us", (x, 0.05), xytext=(-4, 0),
                    textcoords="offset points", ha="right", va="bottom", fontsize=8, color="0.3")
    a1.set_ylabel("vtune (V)")
    a1.set_title(f"Model, cold lock from reset release ({model_run_name(trace_csv)})", fontsize=9)
    a1.legend(loc="center left", fontsize=8)
    a1.grid(True, lw=0.3)
    plt.setp(a1.get_xticklabels(), visible=False)
    a2.step(t, band, where="pre", lw=0.9, color="C1")
    a2.set_ylabel("band code", color="C1")
    a2.set_ylim(-1, 32)
    a2.set_yticks([0, 8, 16, 24, 31])
    a2.set_xlabel("time from reset release (us)")
    a2.grid(True, lw=0.3)
    a3 = a2.twinx()
    a3.step(t, lk, where="pre", lw=0.9, color="C2")
    a3.set_ylim(-0.1, 1.6)
    a3.set_yticks([0, 1])
    a3.set_ylabel("lock", color="C2")
    a2.annotate(f"band {int(band[-1])}", (t[-1], band[-1]), xytext=(-2, 4),
                textcoords="offset points", ha="right", va="bottom", fontsize=8, color="C1")

    lt = [r[lcol["time_us"]] for r in lrows]
    b1.plot(lt, [r[lcol["vtune_v"]] for r in lrows], lw=0.9, color="C0")
    b2.plot(lt, [r[lcol["phase_error_ps"]] for r in lrows], lw=0.9, color="C3")
    for ax in (b1, b2):
        ax.axvline(TREL * 1e6, color="0.5", lw=0.8, ls="--")
        ax.grid(True, lw=0.3)
    b1.annotate("hold released", (TREL * 1e6, 0.6), xycoords=("data", "axes fraction"),
                xytext=(-2, 0), textcoords="offset points", ha="right", va="center", fontsize=8,
                rotation=90, color="0.3")
    b1.set_ylabel("vtune (V)")
    b1.set_title("Transistors, from vmid in its band\n"
                 f"(loop bench, {os.path.basename(os.path.dirname(os.path.abspath(loop_csv)))})",
                 fontsize=9)
    plt.setp(b1.get_xticklabels(), visible=False)
    b2.set_ylabel("phase error (ps)")
    b2.set_xlabel("time in the transistor run (us)")
    fig.tight_layout()
    fig.savefig(out)


def read_csv_blank(path):
    """read_csv for a CSV whose empty fields (values not known) read as NaN."""
    with open(path) as f:
        rows = [r for r in csv.reader(f) if r and not r[0].startswith("#")]
    return rows[0], [[float(x) if x else float("nan") for x in r] for r in rows[1:]]


MODES = {"bands": (bands, 2), "lock": (lock, 2), "pn": (pn, 2), "modellock": (modellock, 3)}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in MODES or len(sys.argv) != MODES[sys.argv[1]][1] + 2:
        sys.exit(__doc__)
    os.makedirs(os.path.dirname(sys.argv[-1]) or ".", exist_ok=True)
    MODES[sys.argv[1]][0](*sys.argv[2:])
