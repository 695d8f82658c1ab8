// main.cpp: the loop model's command line (the lead's contract 3).
//   powlo_model PARAMS all [NOISE_CSV]   every model figure (the architecture, Figures)
//   powlo_model PARAMS band FREF         the logic's band search at FREF from reset release
//   powlo_model PARAMS trace FREF CSV    the cold lock of `all` at FREF, one CSV row a reference cycle
//   powlo_model PARAMS refloss STOP_US [LEVEL CLK CSV]   the reference-stop runs of `all` (or one, with its CSV)
//   powlo_model PARAMS step FREF BAND TREL TSTEP TEND CSV TREF1   the transistor loop bench's step case
// Figures print as `name = number`. A failed case prints its figure as the run's end time with a
// `..._failed = 1` line, and the program then exits with status 2; a missing key stops the part of
// `all` that needs it (the other parts still run) and the program exits with 1.
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>
#include "ac.h"
#include "judge.h"
#include "loop.h"

static double seconds_since(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}
static bool failed = false;
static void fail(const std::string& msg) { std::fprintf(stderr, "powlo_model: FAILED: %s\n", msg.c_str()); failed = true; }

// the pump code the logic sets at reset (register 2 read from the Verilated logic)
static int default_code() {
  Logic l;
  l.reset(true);
  l.reset(false);
  int reg = l.read(2) & 15;
  if (reg != l.icp()) throw std::runtime_error("logic: register 2 and the icp port differ at reset");
  return reg;
}

// noise spectra interpolated in log-log (dB against log f for dBc/Hz)
static double loglog(const std::vector<double>& f, const std::vector<double>& y, double x, bool db) {
  std::vector<double> lf, ly;
  for (size_t i = 0; i < f.size(); ++i) { lf.push_back(std::log10(f[i])); ly.push_back(db ? y[i] : std::log10(y[i])); }
  double v = interp(lf, ly, std::log10(x));
  return db ? v : std::pow(10, v);
}

static void ac_figures(const Params& p, const Oscillator& osc, const ChargePump& cp, int code) {
  double fcmin = 1e99, fcmax = 0, pmmin = 1e99, kmin = 1e99, kmax = 0;
  std::string wmin, wmax, wpm;
  struct Pt { int b; double v, k, icp; } pmin{}, pmax{}, ppm{};
  int npts = 0;
  for (int b = 0; b < 32; ++b)
    for (double v : {0.5, 0.7, 0.9, 1.1, 1.3}) {
      double f = osc.freq(b, v);
      if (f < 4.68e9 || f > 4.92e9) continue;
      ++npts;
      double k = osc.kvco(b, v), icp = cp.Icp(v, code);
      kmin = std::min(kmin, k);
      kmax = std::max(kmax, k);
      LinearLoop L(p, icp, k, Divider::N / f);
      double fc = L.fc(), pm = L.phase_margin_deg();
      char buf[200];
      std::snprintf(buf, sizeof buf, "band %d, vtune %.1f V, f %.4f GHz, Kvco %.1f MHz/V, Icp %.1f uA", b, v, f / 1e9, k / 1e6, icp * 1e6);
      if (fc < fcmin) { fcmin = fc; wmin = buf; pmin = {b, v, k, icp}; }
      if (fc > fcmax) { fcmax = fc; wmax = buf; pmax = {b, v, k, icp}; }
      if (pm < pmmin) { pmmin = pm; wpm = buf; ppm = {b, v, k, icp}; }
    }
  if (!npts) { fail("no lock point of any band lies within 4.68 to 4.92 GHz"); return; }
  std::printf("ac_pump_code = %d\nac_lock_points = %d\n", code, npts);
  std::printf("kvco_lock_min_mhz_v = %.2f\nkvco_lock_max_mhz_v = %.2f\n", kmin / 1e6, kmax / 1e6);
  std::printf("bandwidth_mhz = %.4f\nbandwidth_mhz = %.4f\nphase_margin_deg = %.3f\n", fcmin / 1e6, fcmax / 1e6, pmmin);
  std::fprintf(stderr, "# lowest bandwidth at: %s\n# highest bandwidth at: %s\n# lowest phase margin at: %s\n", wmin.c_str(), wmax.c_str(), wpm.c_str());
  for (auto& w : {std::make_pair("bw_min", pmin), std::make_pair("bw_max", pmax), std::make_pair("pm_min", ppm)})
    std::printf("%s_band = %d\n%s_vtune_v = %.2f\n%s_kvco_mhz_v = %.2f\n%s_icp_ua = %.2f\n", w.first, w.second.b, w.first, w.second.v,
                w.first, w.second.k / 1e6, w.first, w.second.icp * 1e6);
}

// the band nearest 4.8 GHz at vtune 0.9 V
static int band_nearest(const Oscillator& osc, double f0) {
  int best = 0;
  for (int b = 1; b < 32; ++b)
    if (std::fabs(osc.freq(b, 0.9) - f0) < std::fabs(osc.freq(best, 0.9) - f0)) best = b;
  return best;
}
// vtune at which band b gives f0 (bisection over 0 to vdd)
static double vtune_for(const Oscillator& osc, int b, double f0, double vdd) {
  double lo = 0, hi = vdd;
  for (int i = 0; i < 80; ++i) { double m = 0.5 * (lo + hi); (osc.freq(b, m) < f0 ? lo : hi) = m; }
  return 0.5 * (lo + hi);
}

static void noise_figures(const Params& p, const Oscillator& osc, const ChargePump& cp, int code, const char* csv) {
  const double f0 = 4.8e9, fref = f0 / Divider::N, kB = 1.380649e-23;
  int b = band_nearest(osc, f0);
  double v = vtune_for(osc, b, f0, p.get("vdd"));
  double k = osc.kvco(b, v), icp = cp.Icp(v, code), T = p.get("temp_c") + 273.15;
  LinearLoop L(p, icp, k, 1 / fref);
  const auto& nf = p.vec("noise.f");
  const auto &nv = p.vec("noise.vco_dbc"), &nc = p.vec("noise.cp_a2hz"), &nd = p.vec("noise.div_s2hz"), &nr = p.vec("noise.ref_dbc");
  for (auto* y : {&nv, &nc, &nd, &nr})
    if (y->size() != nf.size()) throw std::runtime_error("noise spectra: a list's length differs from noise.f");
  for (auto* y : {&nf, &nc, &nd})
    for (double v : *y)
      if (!(v > 0)) throw std::runtime_error("noise.f, noise.cp_a2hz, noise.div_s2hz: a value not above zero");
  double sr1 = 4 * kB * T * L.r1, sr3 = 4 * kB * T * L.r3;
  std::FILE* out = csv ? std::fopen(csv, "w") : nullptr;
  if (csv && !out) throw std::runtime_error(std::string("cannot write ") + csv);
  if (out) std::fprintf(out, "f_hz,total_dbc_hz,vco_dbc_hz,cp_dbc_hz,r_dbc_hz,div_dbc_hz,ref_dbc_hz\n");
  // integrate 10 kHz to 75 MHz, trapezoids on a grid of 200 points a decade
  double acc[5] = {0, 0, 0, 0, 0}, prev[5] = {0, 0, 0, 0, 0}, fprev = 0, pn1m = 0;
  const double fa = 1e4, fb = 75e6;
  int n = int(std::ceil(200 * std::log10(fb / fa)));
  for (int i = 0; i <= n; ++i) {
    double f = fa * std::pow(fb / fa, double(i) / n);
    auto c = L.out(f, 2 * std::pow(10, loglog(nf, nv, f, true) / 10), loglog(nf, nc, f, false), sr1, sr3,
                   loglog(nf, nd, f, false), 2 * std::pow(10, loglog(nf, nr, f, true) / 10), fref);
    double cur[5] = {c.vco, c.cp, c.r, c.div, c.ref};
    if (i) for (int j = 0; j < 5; ++j) acc[j] += 0.5 * (cur[j] + prev[j]) * (f - fprev);
    for (int j = 0; j < 5; ++j) prev[j] = cur[j];
    fprev = f;
    if (out) {
      double tot = c.vco + c.cp + c.r + c.div;
      std::fprintf(out, "%.6g,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f\n", f, 10 * std::log10(tot / 2), 10 * std::log10(c.vco / 2),
                   10 * std::log10(c.cp / 2), 10 * std::log10(c.r / 2), 10 * std::log10(c.div / 2), 10 * std::log10(c.ref / 2));
    }
  }
  // L(fm) of the synthesizer's own sources (the reference apart, as in the jitter row)
  auto pn_at = [&](double fm) {
    auto c = L.out(fm, 2 * std::pow(10, loglog(nf, nv, fm, true) / 10), loglog(nf, nc, fm, false), sr1, sr3,
                   loglog(nf, nd, fm, false), 0, fref);
    return 10 * std::log10((c.vco + c.cp + c.r + c.div) / 2);
  };
  pn1m = pn_at(1e6);
  double pn100k = pn_at(1e5), pn10m = pn_at(1e7);
  if (out) std::fclose(out);
  auto ps = [&](double s2) { return std::sqrt(s2) / (2 * M_PI * f0) * 1e12; };
  std::printf("noise_band = %d\nnoise_vtune_v = %.4f\nnoise_kvco_mhz_v = %.2f\nnoise_icp_ua = %.2f\n", b, v, k / 1e6, icp * 1e6);
  std::printf("jitter_ps = %.4f\n", ps(acc[0] + acc[1] + acc[2] + acc[3]));
  std::printf("jitter_vco_ps = %.4f\njitter_cp_ps = %.4f\njitter_r_ps = %.4f\njitter_div_ps = %.4f\n", ps(acc[0]), ps(acc[1]), ps(acc[2]), ps(acc[3]));
  std::printf("jitter_ref_ps = %.4f\n", ps(acc[4]));
  std::printf("pn_1mhz_dbc_hz = %.2f\n", pn1m);
  std::printf("pn_100khz_dbc_hz = %.2f\npn_10mhz_dbc_hz = %.2f\n", pn100k, pn10m);
}

// The cold lock (the architecture, Figures, model.lock_us): reset release at t = 0, the filter at
// 0 V, vmid 0 V until bias.ready_s, no oscillator before osc.start_s, the Verilated logic from its
// reset values; the run stops after_lock after lock rises, or at 60 us. `all` and `trace` both run it.
struct LockRun { LockResult L; Record rec; bool win_lo, win_hi; };
static LockRun cold_lock(const Params& p, double fref, double after_lock) {
  RunConfig c;
  c.fref = fref;
  c.stop_after_lock = after_lock;
  c.tend = 60e-6;
  Loop loop(p, c);
  loop.run();
  LockRun r{judge_lock(loop.rec), loop.rec, loop.win_lo_out, loop.win_hi_out};
  return r;
}

// the lock figure of a run: the time lock rose, or the run's end when not locked
static double lock_time(const LockRun& r) { return r.L.locked ? r.L.t_lock : r.rec.tend; }
static int final_band(const LockRun& r) { return r.rec.ref_band.empty() ? -1 : r.rec.ref_band.back(); }
static void lock_note(const char* tag, const LockResult& L) {
  std::fprintf(stderr, "# lock at %s: locked %d, cycles failing the check %d (first at %.4f us, -1: none), worst |ferr| %.3g ppm, worst |e - settled| %.3g ps, settled phase error %.2f ps\n",
               tag, int(L.locked), L.bad_cycles, L.t_bad < 0 ? -1.0 : L.t_bad * 1e6, L.worst_ferr * 1e6, L.worst_de * 1e12, L.e_settled * 1e12);
}

static void lock_figures(const Params& p) {
  double worst = 0;
  bool all_ok = true;
  for (auto fr : {std::make_pair(146.25e6, "146"), std::make_pair(150e6, "150"), std::make_pair(153.75e6, "154")}) {
    LockRun r = cold_lock(p, fr.first, 3e-6);
    const auto& L = r.L;
    double fig = lock_time(r);
    bool ok = L.locked && L.check_ok;
    std::printf("lock_us_%s = %.4f\nband_%s = %d\n", fr.second, fig * 1e6, fr.second, final_band(r));
    lock_note(fr.second, L);
    if (fr.first != 150e6) {
      std::printf("vtune_locked_%s = %.4f\nwin_lo_%s = %d\nwin_hi_%s = %d\n", fr.second, L.vt_end, fr.second, int(r.win_lo), fr.second, int(r.win_hi));
    }
    if (!ok) {
      all_ok = false;
      std::printf("lock_check_failed_%s = 1\n", fr.second);
      fail(std::string("lock at ") + fr.second + (L.locked ? " MHz: lock high while the frequency or phase error was out of its limits" : " MHz: not locked by the run's end"));
    }
    worst = std::max(worst, fig);
  }
  std::printf("lock_us = %.4f\n", worst * 1e6);
  if (!all_ok) std::printf("lock_check_failed = 1\n");
}

struct RelockRun { RelockResult R; bool stepped; double vmin, vmax; };
// Cold lock at fref0, 1 us in lock, then the reference steps by ratio; 10 us more.
static RelockRun relock_run(const Params& p, double fref0, double ratio) {
  RunConfig c;
  c.fref = fref0;
  c.freq_step_after_lock = 1e-6;
  c.freq_step_ratio = ratio;
  c.tend_after_step = 10e-6;
  Loop loop(p, c);
  loop.run();
  RelockRun r{judge_relock(loop.rec), loop.rec.t_step >= 0, 1e9, -1e9};
  if (!r.stepped) r.R.relock = loop.rec.tend;
  for (size_t k = 0; k < loop.rec.ref_t.size(); ++k)
    if (r.stepped && loop.rec.ref_t[k] >= loop.rec.t_step) { r.vmin = std::min(r.vmin, loop.rec.ref_vt[k]); r.vmax = std::max(r.vmax, loop.rec.ref_vt[k]); }
  return r;
}

static void relock_figures(const Params& p, const Oscillator& osc) {
  int b0 = band_nearest(osc, 4.8e9);
  double fref0 = osc.freq(b0, 0.9) / Divider::N;
  std::printf("relock_band = %d\nrelock_fref_mhz = %.4f\n", b0, fref0 / 1e6);
  double worst = 0;
  int changes = 0;
  bool ok = true, stepped = true;
  for (double ratio : {1.005, 0.995}) {
    RelockRun r = relock_run(p, fref0, ratio);
    stepped = stepped && r.stepped;
    const char* tag = ratio > 1 ? "up" : "dn";
    if (!r.stepped) { fail(std::string("relock ") + tag + ": the loop never locked before the step"); ok = false; }
    else if (!r.R.ok) { fail(std::string("relock ") + tag + ": not relocked by the run's end"); ok = false; }
    std::printf("relock_us_%s = %.4f\n", tag, r.R.relock * 1e6);
    if (r.stepped)
      std::printf("relock_band_changes_%s = %d\nrelock_vtune_min_%s = %.4f\nrelock_vtune_max_%s = %.4f\n", tag, r.R.band_changes, tag, r.vmin, tag, r.vmax);
    worst = std::max(worst, r.R.relock);
    changes += r.R.band_changes;
  }
  std::printf("relock_us = %.4f\n", worst * 1e6);
  if (stepped) std::printf("relock_band_changes = %d\n", changes);
  if (!ok) std::printf("relock_failed = 1\n");
  // review R6's last case: +-0.5 % from vtune 0.9 V in the lowest-Kvco lockable band (the lowest
  // band whose f at 0.9 V is at least 4.68 GHz): vtune's extremes against the comparator's thresholds
  int bl = -1;
  for (int b = 0; b < 32; ++b) if (osc.freq(b, 0.9) >= 4.68e9) bl = b;
  if (bl < 0) { fail("no band reaches 4.68 GHz at vtune 0.9 V"); return; }
  double fl = osc.freq(bl, 0.9) / Divider::N;
  std::printf("lowkvco_band = %d\nlowkvco_kvco_mhz_v = %.2f\nlowkvco_fref_mhz = %.4f\n", bl, osc.kvco(bl, 0.9) / 1e6, fl / 1e6);
  for (double ratio : {1.005, 0.995}) {
    RelockRun r = relock_run(p, fl, ratio);
    const char* tag = ratio > 1 ? "up" : "dn";
    if (!r.stepped || !r.R.ok) fail(std::string("low-Kvco relock ") + tag + ": not locked before the step or not relocked");
    std::printf("lowkvco_relock_us_%s = %.4f\n", tag, r.R.relock * 1e6);
    if (r.stepped)
      std::printf("lowkvco_band_changes_%s = %d\nlowkvco_vtune_min_%s = %.4f\nlowkvco_vtune_max_%s = %.4f\n", tag, r.R.band_changes, tag, r.vmin, tag, r.vmax);
  }
}

// R6: locked in band b0 at vtune 0.9 V, the reference steps so that b0 would need vtune 50 mV
// beyond the window (high side: vtune win.hi_rise + 0.05; low side: win.lo_fall - 0.05): the band in
// use is one code off the nearest band that holds the lock inside the window. When hold engages for
// the band step, the divider's phase is set to k/64 of its 32 cycles, so the 64 runs of each side
// release hold at 64 evenly spread detector phases. Expected: exactly one band change, then relock.
static void r6_figures(const Params& p, const Oscillator& osc, int phases) {
  int b0 = band_nearest(osc, 4.8e9);
  double fref0 = osc.freq(b0, 0.9) / Divider::N;
  WindowComparator w(p);
  int chmax = 0, chmin = 1 << 30, nfail = 0;
  double tmax = 0;
  for (int side = 0; side < 2; ++side) {
    double vneed = side == 0 ? w.hi_rise + 0.05 : w.lo_fall - 0.05;
    double fref1 = osc.freq(b0, vneed) / Divider::N;
    for (int k = 0; k < phases; ++k) {
      RunConfig c;
      c.fref = fref0;
      c.freq_step_after_lock = 1e-6;
      c.freq_step_ratio = fref1 / fref0;
      c.tend_after_step = 20e-6;
      c.phase_at_hold = Divider::N * double(k) / phases;
      Loop loop(p, c);
      loop.run();
      auto R = judge_relock(loop.rec);
      if (loop.rec.t_step < 0) R.relock = loop.rec.tend;
      chmax = std::max(chmax, R.band_changes);
      chmin = std::min(chmin, R.band_changes);
      bool ok = loop.rec.t_step >= 0 && R.ok && R.band_changes == 1;
      if (!ok) ++nfail;
      tmax = std::max(tmax, R.relock);
      if (k == 0) std::fprintf(stderr, "# r6 %s side: fref %.4f -> %.4f MHz (step %.3f %%), band %d\n", side ? "low" : "high", fref0 / 1e6, fref1 / 1e6, (fref1 / fref0 - 1) * 100, b0);
      if (!ok) std::fprintf(stderr, "# r6 %s side, phase %d/%d: band changes %d, relocked %d, relock %.3f us\n", side ? "low" : "high", k, phases, R.band_changes, int(R.ok), R.relock * 1e6);
    }
  }
  std::printf("r6_runs = %d\nr6_band_changes_max = %d\nr6_band_changes_min = %d\nr6_relock_us_max = %.4f\nr6_failed_runs = %d\n", 2 * phases, chmax, chmin, tmax * 1e6, nfail);
  if (nfail) fail("R6: " + std::to_string(nfail) + " runs without exactly one band change and a relock");
}

// The reference stops (the architecture, Figures, model.ref_loss_us): a cold lock at 150 MHz (as
// the lock case's), 1 us in lock, then the reference stops, held low and, in separate runs, held
// high, each with clk (ref/2) left low and left high, for ref_stop_for; the run goes on 25 us after
// its return. A run fails when lock does not fall within 5 us of the last reference edge, rises
// again while the reference is stopped, or does not rise within 25 us of the return. The figure is
// the largest time from the last reference edge to lock low, printed only when no run failed.
struct RefLossRun {
  bool stopped = false, fell = false, stayed_low = true, relocked = false;
  double detect = 0, hold_after = -1, relock = 0;
  int band_stop = -1, band_relock = -1, relock_bad_cycles = 0;
  double vt_min = 0, vt_max = 0, after_lock = 0;
  Record rec;
};
static RefLossRun ref_loss_run(const Params& p, double fref, bool high, int clk_level, double stop_for, const char* csv) {
  RunConfig c;
  c.fref = fref;
  c.tend = 60e-6;  // the cold lock's limit; the stop moves the run's end on
  c.ref_stop_after_lock = 1e-6;
  c.ref_stop_high = high;
  c.ref_stop_clk = clk_level;
  c.ref_stop_for = stop_for;
  c.tend_after_return = 25e-6;
  Loop loop(p, c);
  loop.run();
  RefLossRun r;
  r.after_lock = c.ref_stop_after_lock;
  const Record& rec = loop.rec;
  r.rec = rec;
  r.stopped = rec.t_ref_last >= 0;
  if (!r.stopped) return r;
  const double t0 = rec.t_ref_last, tr = rec.t_ref_return;
  r.band_stop = rec.stop_band;
  r.vt_min = rec.stop_vt_min;
  r.vt_max = rec.stop_vt_max;
  for (double tf : rec.lock_fall)
    if (tf >= rec.t_ref_last_rise && tf < tr) { r.fell = true; r.detect = tf - t0; break; }
  if (!r.fell) r.detect = tr - t0;  // lock high throughout the stop
  for (double th : rec.hold_rise)
    if (th >= rec.t_ref_last_rise && th < tr) { r.hold_after = th - t0; break; }
  for (double tl : rec.lock_rise)
    if (tl >= rec.t_ref_last_rise && tl < tr && r.fell) r.stayed_low = false;
  for (double tl : rec.lock_rise)
    if (tl >= tr) {
      r.relocked = true;
      r.relock = tl - tr;
      auto it = std::upper_bound(rec.ref_t.begin(), rec.ref_t.end(), tl);
      r.band_relock = it == rec.ref_t.end() ? loop.band : rec.ref_band[it - rec.ref_t.begin()];
      break;
    }
  if (!r.relocked) r.relock = rec.tend - tr;
  // the lock case's check on every cycle after the return with lock high: |ferr| <= 10 ppm and
  // the phase error within 10 ps of its settled value (the run's last 64 cycles)
  Series s = series(rec);
  for (size_t k = 0; k < s.n; ++k)
    if (rec.ref_t[k] >= tr && !good(rec, s, k) && rec.ref_lock[k]) ++r.relock_bad_cycles;
  if (csv) {
    std::FILE* out = std::fopen(csv, "w");
    if (!out) throw std::runtime_error(std::string("cannot write ") + csv);
    std::fprintf(out, "time_s,vtune_v,band,hold,lock,phase_error_s\n");
    for (size_t k = 0; k < rec.ref_t.size(); ++k) {
      std::fprintf(out, "%.12e,%.9f,%d,%d,%d,", rec.ref_t[k], rec.ref_vt[k], rec.ref_band[k], int(rec.ref_hold[k]), int(rec.ref_lock[k]));
      if (k < s.n) std::fprintf(out, "%.6e", s.e[k]);
      std::fprintf(out, "\n");
    }
    std::fclose(out);
  }
  return r;
}

static bool ref_loss_ok(const RefLossRun& r) {
  return r.stopped && r.fell && r.detect <= 5e-6 && r.stayed_low && r.relocked && r.relock <= 25e-6 && r.relock_bad_cycles == 0;
}

// every stop: held low and high, each with clk left low and high; prints each run and the figure
static void ref_loss_figures(const Params& p, double stop_for) {
  const double fref = 150e6;
  double worst = 0, worst_level[2] = {0, 0};
  bool all_ok = true;
  for (int high = 0; high < 2; ++high)
    for (int ck = 0; ck < 2; ++ck) {
      RefLossRun r = ref_loss_run(p, fref, high, ck, stop_for, nullptr);
      bool ok = ref_loss_ok(r);
      char tag[32];
      std::snprintf(tag, sizeof tag, "%s_clk%d", high ? "high" : "low", ck);
      if (!r.stopped) {
        std::printf("ref_loss_failed_%s = 1\n", tag);
        fail(std::string("reference stop ") + tag + ": not locked before the stop (run's end " + std::to_string(r.rec.tend * 1e6) + " us)");
        all_ok = false;
        continue;
      }
      std::printf("ref_loss_us_%s = %.4f\n", tag, r.detect * 1e6);
      std::printf("ref_loss_hold_us_%s = %.4f\n", tag, r.hold_after < 0 ? -1.0 : r.hold_after * 1e6);
      std::printf("ref_loss_relock_us_%s = %.4f\n", tag, r.relock * 1e6);
      std::printf("ref_loss_band_stop_%s = %d\nref_loss_band_relock_%s = %d\n", tag, r.band_stop, tag, r.band_relock);
      std::printf("ref_loss_vtune_min_%s = %.4f\nref_loss_vtune_max_%s = %.4f\n", tag, r.vt_min, tag, r.vt_max);
      std::printf("ref_loss_relock_bad_cycles_%s = %d\n", tag, r.relock_bad_cycles);
      std::fprintf(stderr, "# reference stopped %s (clk left %s) at %.4f us, %.1f us after lock; returned at %.4f us: lock %s%s; hold %s; "
                   "vtune %.3f to %.3f V while stopped; lock again %s, band %d -> %d\n",
                   high ? "high" : "low", ck ? "high" : "low", r.rec.t_ref_last * 1e6, r.after_lock * 1e6, r.rec.t_ref_return * 1e6,
                   r.fell ? ("fell " + std::to_string(r.detect * 1e6) + " us after the last edge").c_str() : "stayed high through the stop",
                   r.stayed_low ? "" : " and rose again during the stop",
                   r.hold_after < 0 ? "not raised during the stop" : ("raised " + std::to_string(r.hold_after * 1e6) + " us after the last edge").c_str(),
                   r.vt_min, r.vt_max,
                   r.relocked ? (std::to_string(r.relock * 1e6) + " us after the return").c_str() : "never by the run's end",
                   r.band_stop, r.band_relock);
      if (!ok) {
        all_ok = false;
        std::printf("ref_loss_failed_%s = 1\n", tag);
        std::string why = !r.fell ? "lock stayed high while the reference was stopped"
                        : r.detect > 5e-6 ? "lock fell more than 5 us after the last reference edge"
                        : !r.stayed_low ? "lock rose again while the reference was stopped"
                        : !r.relocked || r.relock > 25e-6 ? "lock did not return within 25 us of the reference's return"
                        : "lock high after the return while the frequency or phase error was out of its limits";
        fail(std::string("reference stop ") + tag + ": " + why);
      }
      worst = std::max(worst, r.detect);
      worst_level[high] = std::max(worst_level[high], r.detect);
    }
  std::printf("ref_loss_us_low = %.4f\nref_loss_us_high = %.4f\n", worst_level[0] * 1e6, worst_level[1] * 1e6);
  // the figure only when every run passed: a failed run prints no figure, so the row cannot pass
  if (all_ok) std::printf("ref_loss_us = %.4f\n", worst * 1e6);
  else std::printf("ref_loss_failed = 1\n");
}

static int cmd_all(const Params& p, const char* csv) {
  auto t0 = std::chrono::steady_clock::now();
  Oscillator osc(p);
  ChargePump cp(p);
  int code = default_code();
  std::fprintf(stderr, "# corner %s, parameters %s\n", p.str("corner").c_str(), p.path.c_str());
  // each part runs on its own: a key missing for one part (say a noise spectrum) stops that part
  // with a message naming the key, the others still run, and the program then exits with 1
  bool missing = false;
  auto part = [&](const char* name, const std::function<void()>& f) {
    try { f(); } catch (const std::exception& e) {
      std::fprintf(stderr, "powlo_model: %s: %s\n", name, e.what());
      std::printf("%s_failed = 1\n", name);
      missing = true;
    }
  };
  part("ac", [&] { ac_figures(p, osc, cp, code); });
  part("noise", [&] { noise_figures(p, osc, cp, code, csv); });
  part("lock", [&] { lock_figures(p); });
  part("relock", [&] { relock_figures(p, osc); });
  part("r6", [&] { r6_figures(p, osc, 64); });
  part("ref_loss", [&] { ref_loss_figures(p, 20e-6); });
  std::printf("model_seconds = %.2f\n", seconds_since(t0));
  return missing ? 1 : failed ? 2 : 0;
}

static int cmd_band(const Params& p, double fref) {
  RunConfig c;
  c.fref = fref;
  c.stop_on_release = true;
  c.tend = 60e-6;
  Loop loop(p, c);
  loop.run();
  if (loop.rec.hold_fall.empty()) { fail("band search did not end by 60 us"); std::printf("search_us = %.4f\n", loop.rec.tend * 1e6); return 2; }
  std::printf("band = %d\nsearch_us = %.4f\n", loop.band, loop.rec.hold_fall.front() * 1e6);
  return 0;
}

// The reference's first edge at TREF1 and its period 1/FREF, as the transistor step deck's.
static int cmd_step(const Params& p, double fref, int band, double trel, double tstep, double tend, const char* csv,
                    double tref1) {
  RunConfig c;
  c.fref = fref;
  c.use_logic = false;
  c.force_band = band;
  c.force_code = default_code();  // the logic's reset value, as the transistor deck's
  c.hold_release = trel;
  c.t_first_ref = tref1;
  c.cold = false;
  c.osc_start = 0;
  // the oscillator starts at t = 0 in a phase that puts fb's first edge a quarter period or more
  // after the release on a reference edge (at vmid, its frequency during hold), as the transistor
  // step deck puts its first detector edges together after the release
  {
    Oscillator osc(p);
    const double tref = 1.0 / fref;
    const double tmeet = c.t_first_ref + std::ceil((trel + 0.25 * tref - c.t_first_ref) / tref) * tref;
    double fv = osc.freq(band, p.get("hold.vmid")), dt = tmeet - p.get("div.delay_s");
    c.osc_phase0 = std::fmod(Divider::N - std::fmod(fv * dt, Divider::N) + Divider::N, Divider::N);
  }
  c.delay_step_at = tstep;
  c.tend = tend;
  Loop loop(p, c);
  loop.run();
  Series s = series(loop.rec);
  std::FILE* out = std::fopen(csv, "w");
  if (!out) throw std::runtime_error(std::string("cannot write ") + csv);
  std::fprintf(out, "time_s,vtune_v,phase_error_s\n");
  for (size_t k = 0; k < s.n; ++k)  // cycles whose fb edge is known; phase error = fb edge - ref edge
    std::fprintf(out, "%.12e,%.9f,%.6e\n", loop.rec.ref_t[k], loop.rec.ref_vt[k], s.e[k]);
  std::fclose(out);
  std::printf("step_cycles = %zu\n", s.n);
  return 0;
}

// trace: the cold lock of `all` at FREF, run on until 5 us after lock rises (or the run's end at
// 60 us); one row a reference cycle: vtune just before the edge, the band, hold and lock the logic
// drives then, and the phase error (fb edge nearest the reference edge - reference edge) where it
// is known: empty before the oscillator's first fb edge and in the run's last cycles (judge.h)
static int cmd_trace(const Params& p, double fref, const char* csv) {
  LockRun r = cold_lock(p, fref, 5e-6);
  const Record& rec = r.rec;
  Series s = series(rec);
  std::FILE* out = std::fopen(csv, "w");
  if (!out) throw std::runtime_error(std::string("cannot write ") + csv);
  std::fprintf(out, "time_s,vtune_v,band,hold,lock,phase_error_s\n");
  for (size_t k = 0; k < rec.ref_t.size(); ++k) {
    std::fprintf(out, "%.12e,%.9f,%d,%d,%d,", rec.ref_t[k], rec.ref_vt[k], rec.ref_band[k], int(rec.ref_hold[k]), int(rec.ref_lock[k]));
    if (k < s.n && rec.ref_t[k] + 0.5 * rec.ref_period[k] >= rec.fb_t.front()) std::fprintf(out, "%.6e", s.e[k]);
    std::fprintf(out, "\n");
  }
  std::fclose(out);
  std::printf("lock_us = %.4f\nband = %d\n", lock_time(r) * 1e6, final_band(r));
  char tag[32];
  std::snprintf(tag, sizeof tag, "%.4f MHz", fref / 1e6);
  lock_note(tag, r.L);
  if (!(r.L.locked && r.L.check_ok)) {
    std::printf("lock_check_failed = 1\n");
    fail(std::string("lock at ") + tag + (r.L.locked ? ": lock high while the frequency or phase error was out of its limits" : ": not locked by the run's end"));
    return 2;
  }
  return 0;
}

// refloss: the reference-stop runs of `all` alone (STOP_US: the stop's length, 20 in `all`), or one
// of them (LEVEL low|high, CLK 0|1) with its CSV, one row a reference cycle as `trace` writes
static int cmd_refloss(const Params& p, double stop_for, const char* level, int ck, const char* csv) {
  if (!level) {
    ref_loss_figures(p, stop_for);
    return failed ? 2 : 0;
  }
  std::string lv = level;
  if (lv != "low" && lv != "high") throw std::runtime_error("refloss: LEVEL is low or high");
  RefLossRun r = ref_loss_run(p, 150e6, lv == "high", ck, stop_for, csv);
  if (!r.stopped) { fail("reference stop: not locked before the stop"); return 2; }
  std::printf("ref_loss_us = %.4f\nref_loss_hold_us = %.4f\nref_loss_relock_us = %.4f\nref_loss_band_relock = %d\n", r.detect * 1e6,
              r.hold_after < 0 ? -1.0 : r.hold_after * 1e6, r.relock * 1e6, r.band_relock);
  if (!ref_loss_ok(r)) { fail("reference stop " + lv + ": a check failed"); return 2; }
  return 0;
}

int main(int argc, char** argv) {
  try {
    if (argc < 3) throw std::runtime_error("usage: powlo_model PARAMS all [NOISE_CSV] | band FREF | trace FREF CSV | refloss STOP_US [LEVEL CLK CSV] | step FREF BAND TREL TSTEP TEND CSV TREF1");
    Params p(argv[1]);
    std::string cmd = argv[2];
    if (cmd == "all") return cmd_all(p, argc > 3 ? argv[3] : nullptr);
    if (cmd == "band" && argc == 4) return cmd_band(p, std::atof(argv[3]));
    if (cmd == "refloss" && (argc == 4 || argc == 7))
      return cmd_refloss(p, std::atof(argv[3]) * 1e-6, argc == 7 ? argv[4] : nullptr, argc == 7 ? std::atoi(argv[5]) : 0, argc == 7 ? argv[6] : nullptr);
    if (cmd == "trace" && argc == 5) return cmd_trace(p, std::atof(argv[3]), argv[4]);
    if (cmd == "step" && argc == 10)
      return cmd_step(p, std::atof(argv[3]), std::atoi(argv[4]), std::atof(argv[5]), std::atof(argv[6]), std::atof(argv[7]), argv[8],
                      std::atof(argv[9]));
    throw std::runtime_error("unknown command or wrong number of arguments: " + cmd);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "powlo_model: %s\n", e.what());
    return 1;
  }
}
