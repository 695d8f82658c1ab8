"""Post script of the chain benches: counts the tank and fb cycles that the deck wrote.

python3 benches/chain_count.py osc   (after benches/chain.sp): miscounts, points_per_s
python3 benches/chain_count.py sine  (after benches/chain_sine.sp): sine_fmin_ghz, sine_fmax_ghz,
                                     sine_fails, points_per_s

The counting (the decks' headers give the windows and limits): interpolated rising crossings of
fb at vdd/2 and of tankp - tankn at 0; after N_SKIP_FB fb edges, the tank's cycle count (with the
fraction of the cycle) at each of the next N_FB + 1 fb edges. A table missing, or a run whose
table is too short, fails the bench; a setting or point without enough fb edges counts as not
dividing. points_per_s: the deck's npts over the process's elapsed time ('rusage all' in run.log).
"""
import os
import re
import sys

import numpy as np

N = 32                  # the chain's ratio
TOL = 1e-3              # fb = f/32 within 0.1 %
TOL_PERIOD = 1e-2       # each fb period 32 tank periods within 1 % (a lost cycle is 3 %)
N_SKIP_FB = 2           # fb rising edges left to start-up
N_FB = 4                # fb periods counted (even: the fb/2 divider's alternating load cancels)
SETTINGS = ["code0_vdd", "code31_0v", "code16_vmid"]
SINE_F = [round(3.8 + 0.2 * k, 1) for k in range(13)]   # GHz, as in benches/chain_sine.sp
F_NOM = 4.8
DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])


def fail(msg):
    print(f"chain_count: {msg}", file=sys.stderr)
    sys.exit(1)


def rising(t, x, level):
    """Interpolated times at which X crosses LEVEL upwards."""
    a, b = x[:-1] - level, x[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])


def divides(name):
    """True when the table NAME shows fb = tank/32 over the window, each period too."""
    path = os.path.join(DIR, name)
    if not os.path.exists(path):
        fail(f"{name} was not written by the simulation")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 6 or d.shape[0] < 100:
        fail(f"{name}: unexpected table shape {d.shape}")
    t, vp, vn, fb = d[:, 0], d[:, 1], d[:, 3], d[:, 5]   # wrdata repeats time before each vector
    tf = rising(t, fb, VDD / 2)
    if len(tf) < N_SKIP_FB + N_FB + 1:
        print(f"{name}: {len(tf)} fb edges: does not divide", file=sys.stderr)
        return False
    w = tf[N_SKIP_FB:N_SKIP_FB + N_FB + 1]
    tt = rising(t, vp - vn, 0.0)
    k = np.searchsorted(tt, w) - 1          # the last tank crossing before each fb edge
    if np.any(k < 0) or np.any(k + 1 >= len(tt)):
        return False
    cyc = k + (w - tt[k]) / (tt[k + 1] - tt[k])
    ratio = (cyc[-1] - cyc[0]) / N_FB
    worst = float(np.max(np.abs(np.diff(cyc) / N - 1)))
    ok = abs(ratio / N - 1) <= TOL and worst <= TOL_PERIOD
    print(f"{name}: ratio {ratio:.5f}, worst period error {worst:.5f}: {'ok' if ok else 'FAIL'}",
          file=sys.stderr)
    return ok


def points_per_s():
    log = open(os.path.join(DIR, "run.log")).read()
    npts = re.findall(r"^npts = (\S+)", log, re.M)
    secs = re.findall(r"Total elapsed time \(seconds\) = (\S+)", log)
    if not npts or not secs:
        fail("npts or the elapsed time missing from run.log")
    return float(npts[-1]) / float(secs[-1])


def main():
    if sys.argv[1:] == ["osc"]:
        print("miscounts = %d" % sum(not divides(f"osc_{s}.txt") for s in SETTINGS))
    elif sys.argv[1:] == ["sine"]:
        ok = {f: divides(f"sine_{f:.1f}.txt") for f in SINE_F}
        if ok[F_NOM]:
            lo = hi = SINE_F.index(F_NOM)
            while lo > 0 and ok[SINE_F[lo - 1]]:
                lo -= 1
            while hi < len(SINE_F) - 1 and ok[SINE_F[hi + 1]]:
                hi += 1
            print(f"sine_fmin_ghz = {SINE_F[lo]:.1f}")
            print(f"sine_fmax_ghz = {SINE_F[hi]:.1f}")
        else:
            print("no division at 4.8 GHz: sine_fmin_ghz and sine_fmax_ghz not printed",
                  file=sys.stderr)
        print("sine_fails = %d" % sum(not ok[f] for f in SINE_F if 4.0 - 1e-6 <= f <= 6.0 + 1e-6))
    else:
        fail("usage: chain_count.py osc|sine")
    print(f"points_per_s = {points_per_s():.0f}")


if __name__ == "__main__":
    main()
