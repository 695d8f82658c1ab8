#!/usr/bin/env python3
"""Small PNG plots for the README and datasheet, from a signoff run folder.

  plots.py bands RUNDIR OUT.png   tuning curves of every band (RUNDIR/bands.csv of the vco bench)
  plots.py lock  RUNDIR OUT.png   the lock transient (RUNDIR/loop_lock.csv of the loop bench)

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


def lock(rundir, out):
    head, rows = read_csv(os.path.join(rundir, "loop_lock.csv"))
    col = {h: i for i, h in enumerate(head)}
    t = [r[col["time_us"]] for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    a1.plot(t, [r[col["vtune_v"]] for r in rows], lw=0.8)
    a1.set_ylabel("vtune (V)")
    a1.grid(True, lw=0.3)
    a2.plot(t, [r[col["phase_error_ps"]] for r in rows], lw=0.8, color="C3")
    a2.set_ylabel("detector phase error (ps)")
    a2.set_ylim(-3500, 3500)
    a2.set_xlabel("time (us)")
    a2.grid(True, lw=0.3)
    a1.set_title(f"Lock transient on transistors ({os.path.basename(rundir)})")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("bands", "lock"):
        sys.exit(__doc__)
    os.makedirs(os.path.dirname(sys.argv[3]) or ".", exist_ok=True)
    {"bands": bands, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
