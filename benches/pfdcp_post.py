"""Post script of the detector and pump bench (benches/pfdcp.sp): the arithmetic its control
language lacks.

- points_per_s: the zero-charge searches' time points (spe_points) over the process's elapsed time
  when the searches ended (the first 'rusage all' in run.log, the model load included).
- lpf_zero_mhz, lpf_pole2_mhz, lpf_pole3_mhz (the nominal run): a least-squares fit of the
  filter's AC response with the varactors (lpf_ac.txt), vtune/I = (n0 + n1 s + n2 s^2) /
  (s (1 + a1 s + a2 s^2 + a3 s^3)) up to 300 MHz (above it the resistors' own capacitance adds
  poles). The filter gives the lower zero and two of the poles; the varactors' gate network (the
  coupling capacitors and the 5 kOhm gate resistors onto their filtered bias, third review T2)
  adds a pole-zero doublet near 100 MHz: the upper zero and the pole nearest it. The form of one
  zero and two poles, which served before, was 6.4 % off with that gate network (CI run of
  29d1a66, tt); this form 0.15 % (tt) and 0.29 % (slow) on the same AC data.
The run fails (exit 1) when the deck printed "pfdcp error", when a figure that the run must print
is missing, or when the fit is off by more than 5 % or gives a zero or pole that is not real and
negative.
"""
import os
import re
import sys

import numpy as np

DIR = os.environ["SIGNOFF_DIR"]
LOCK = ["static_phase_error_ps", "offset_lock_0p5_ps", "offset_lock_0p9_ps", "offset_lock_1p3_ps",
        "spe_points"]
SEARCHES = LOCK + ["static_phase_error_held_ps", "reset_ps", "icp_slope_ua", "offset_filter_ps",
                   "icp_share"]
NOMINAL = SEARCHES + ["offset_after_0p5us_ps", "offset_after_1us_ps", "offset_after_2us_ps",
           "offset_ref_0p5us_ps", "offset_ref_1us_ps", "offset_ref_2us_ps", "offset_recovery_ps",
           "band_code", "kvco_mhz_v", "kvco_0p5_mhz_v", "kvco_1p3_mhz_v", "spur_dbc",
           "pfdcp_power_mw", "a1_vtune_uv", "a1_vctrl_uv", "icp_r1_v_m40", "icp_r1_v_27",
           "icp_r1_v_125", "icp_ua"]
SAMPLE = LOCK


def fail(msg):
    print(f"pfdcp_post: {msg}", file=sys.stderr)
    sys.exit(1)


def fit_lpf(f, z):
    """Zeros and poles (Hz) of the filter's response; returns the lower zero and the two poles
    that are not the varactor gates' doublet pole, and the fit's worst relative error."""
    sel = f <= 3e8
    f, z = f[sel], z[sel]
    w0 = 2 * np.pi * 1e7                      # frequency scale for conditioning
    sn = 2j * np.pi * f / w0
    # z sn (1 + a1 sn + a2 sn^2 + a3 sn^3) - (n0 + n1 sn + n2 sn^2) = 0, rows weighted by 1 / |z sn|
    w = 1.0 / np.abs(z * sn)
    A = np.stack([z * sn ** 2, z * sn ** 3, z * sn ** 4,
                  -np.ones_like(sn), -sn, -sn ** 2], axis=1) * w[:, None]
    y = -(z * sn) * w
    x, *_ = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([y.real, y.imag]),
                            rcond=None)
    a1, a2, a3, n0, n1, n2 = x
    zf = (n0 + n1 * sn + n2 * sn ** 2) / (sn * (1 + a1 * sn + a2 * sn ** 2 + a3 * sn ** 3))
    err = float(np.max(np.abs(zf / z - 1)))
    zs, ps = np.roots([n2, n1, n0]), np.roots([a3, a2, a1, 1.0])
    # A zero and a pole within 1 % of each other cancel: the fit's form has one pair more than the
    # response shows. With R3 at 4.5 kOhm (the drawn oscillator's re-sizing) the gate network's
    # doublet lies above the fitted 300 MHz, and at tt (CI run of 2f2856a) the fit put a cancelling
    # pair there on the positive real axis (zero and pole 384.9 and 384.7 MHz, error 0.1 %). Such a
    # pair is dropped (as the doublet's pole is below), and the log says where it was.
    cancel = None
    for zi in zs:
        for pi_ in ps:
            if abs(zi - pi_) < 1e-2 * abs(pi_):
                cancel = (zi, pi_)
    if cancel is not None:
        zs = np.array([q for q in zs if q != cancel[0]])
        ps = np.array([q for q in ps if q != cancel[1]])
    roots = np.concatenate([zs, ps])
    if err > 0.05 or np.any(np.abs(roots.imag) > 1e-3 * np.abs(roots)) or np.any(roots.real >= 0):
        fail(f"lpf fit off by {err:.3f}, or zeros {zs} or poles {ps} not real and negative")
    zs = sorted(abs(zs.real) * w0 / (2 * np.pi))
    ps = sorted(abs(ps.real) * w0 / (2 * np.pi))
    if cancel is not None:
        c = abs(cancel[1].real) * w0 / (2 * np.pi)
        print(f"lpf fit: {err * 100:.2f} % at worst; a zero and a pole within 1 % of each other at "
              f"{c / 1e6:.1f} MHz (the varactor gates' doublet, or a cancelling pair of the fit) "
              f"dropped", file=sys.stderr)
        return zs[0], ps[0], ps[1]
    dp = min(ps, key=lambda q: abs(np.log(q / zs[1])))     # the doublet's pole
    poles = [q for q in ps if q != dp]
    print(f"lpf fit: {err * 100:.2f} % at worst; the varactor gates' doublet: zero "
          f"{zs[1] / 1e6:.1f} MHz, pole {dp / 1e6:.1f} MHz", file=sys.stderr)
    return zs[0], poles[0], poles[1]


def main():
    log = open(os.path.join(DIR, "run.log")).read()
    errors = re.findall(r"^pfdcp error: .*$", log, re.M)
    if errors:
        fail("; ".join(errors))
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.M)}
    if "pfdcp: nominal run - searches only" in log:
        need = SEARCHES
    elif "pfdcp: nominal run" in log:
        need = NOMINAL
    elif "pfdcp: mismatch sample" in log:
        need = SAMPLE
    else:
        fail("the deck did not finish (no run marker in run.log)")
    missing = [n for n in need if n not in figs]
    if missing:
        fail("figures missing: " + ", ".join(missing))
    secs = re.findall(r"Total elapsed time \(seconds\) = (\S+)", log)
    if not secs:
        fail("elapsed time missing from run.log")
    print(f"points_per_s = {figs['spe_points'] / float(secs[0]):.6g}")
    if need is NOMINAL:
        path = os.path.join(DIR, "lpf_ac.txt")
        if not os.path.exists(path):
            fail("lpf_ac.txt was not written by the simulation")
        d = np.loadtxt(path)
        fz, fp2, fp3 = fit_lpf(d[:, 0], d[:, 1] + 1j * d[:, 3])
        print(f"lpf_zero_mhz = {fz / 1e6:.6g}")
        print(f"lpf_pole2_mhz = {fp2 / 1e6:.6g}")
        print(f"lpf_pole3_mhz = {fp3 / 1e6:.6g}")


if __name__ == "__main__":
    main()
