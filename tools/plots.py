#!/usr/bin/env python3
"""Small PNG plots for the README and datasheet, from a signoff run folder.

  plots.py bands RUNDIR OUT.png   tuning curves of every band (RUNDIR/bands.csv of the vco bench)
  plots.py lock  RUNDIR OUT.png   the lock transient (RUNDIR/loop_lock.csv of the loop bench) and,
                                  when the bench wrote it, the reference phase step's response
                                  (RUNDIR/loop_step.csv; RUNDIR/model_step.csv, the model's same
                                  case, is drawn over it when present)

Reads only what the benches wrote; writes one PNG.
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_csv(path):
    with open(path) as f:
        rows = [r for r in csv.reader(f) if r and not r[0].startswith("#")]
    head, body = rows[0], rows[1:]
    return head, [[float(x) for x in r] for r in body]


def bands(rundir, out):
    head, rows = read_csv(os.path.join(rundir, "bands.csv"))
    cols = [i for i, h in enumerate(head) if h.startswith("f_") and h.endswith("_ghz")]
    volts = [float(head[i][2:-4].replace("v", ".")) for i in cols]
    fig, ax = plt.subplots(figsize=(5, 4), dpi=100)
    for r in rows:
        ax.plot(volts, [r[i] for i in cols], lw=0.8, color="C0" if int(r[0]) % 2 else "C1")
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
        a3 = axes[-1]
        x, y = step_deviation(step_csv, TSTEP)
        a3.plot(x, y, lw=0.9, label="transistors")
        if os.path.exists(model_csv):
            xm, ym = step_deviation(model_csv, TSTEP)
            a3.plot(xm, ym, lw=0.9, ls="--", color="C2", label="model")
        a3.axvline(0, color="0.5", lw=0.5)
        a3.set_ylabel("vtune deviation (mV)")
        a3.set_xlabel(f"time after a {STEP_DELAY * 1e12:.0f} ps reference delay (us)")
        a3.legend(loc="best", fontsize=8)
        a3.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("bands", "lock"):
        sys.exit(__doc__)
    os.makedirs(os.path.dirname(sys.argv[3]) or ".", exist_ok=True)
    {"bands": bands, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
