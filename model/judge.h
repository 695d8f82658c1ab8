// judge.h: what the lock and relock figures read from a run's record (the architecture, Figures).
//   phase error of reference cycle k: e_k = (fb edge nearest the reference edge) - (reference edge)
//   frequency error: (fb_j - fb_(j-16)) / (16 Tref) - 1, over the 16 fb periods ending at that fb
//     edge (a 16-cycle average: 10 ppm is 1.07 ps of phase over the 16 cycles)
//   settled phase error: mean of e_k over the run's last 64 reference cycles
// A cycle is good when lock is high, |ferr| <= 10 ppm and |e_k - settled| <= 10 ps.
#pragma once
#include <cmath>
#include <limits>
#include "loop.h"

struct Series {
  std::vector<double> e, ferr;
  double e_settled = 0;
  size_t n = 0;  // reference cycles whose nearest fb edge is known (the run's last edges may not be)
};

inline Series series(const Record& r) {
  Series s;
  size_t n = r.ref_t.size(), j = 0;
  s.e.assign(n, std::numeric_limits<double>::quiet_NaN());
  s.ferr = s.e;
  if (r.fb_t.empty()) return s;
  while (n > 0 && r.ref_t[n - 1] + 0.5 * r.ref_period[n - 1] > r.fb_t.back()) --n;
  s.n = n;
  for (size_t k = 0; k < n; ++k) {
    while (j + 1 < r.fb_t.size() && std::fabs(r.fb_t[j + 1] - r.ref_t[k]) <= std::fabs(r.fb_t[j] - r.ref_t[k])) ++j;
    s.e[k] = r.fb_t[j] - r.ref_t[k];
    if (j >= 16) s.ferr[k] = (r.fb_t[j] - r.fb_t[j - 16]) / (16 * r.ref_period[k]) - 1;
  }
  double sum = 0;
  int m = 0;
  for (size_t k = n > 64 ? n - 64 : 0; k < n; ++k) { sum += s.e[k]; ++m; }
  s.e_settled = m ? sum / m : 0;
  return s;
}

inline bool good(const Record& r, const Series& s, size_t k) {
  return r.ref_lock[k] && std::fabs(s.ferr[k]) <= 10e-6 && std::fabs(s.e[k] - s.e_settled) <= 10e-12;
}

struct LockResult {
  bool locked = false, check_ok = true;
  double t_lock = 0, worst_ferr = 0, worst_de = 0, t_bad = -1;
  int bad_cycles = 0, band = -1;
  double vt_end = 0, e_settled = 0;
};

// Cold lock: lock must be high at the end; every cycle with lock high must be good.
inline LockResult judge_lock(const Record& r) {
  LockResult L;
  Series s = series(r);
  size_t n = s.n;
  L.e_settled = s.e_settled;
  if (n < 128 || r.lock_rise.empty() || !r.ref_lock[n - 1]) return L;
  L.locked = true;
  L.t_lock = r.lock_rise.back();
  L.band = r.ref_band[n - 1];
  L.vt_end = r.ref_vt[n - 1];
  for (size_t k = 0; k < n; ++k) {
    if (!r.ref_lock[k]) continue;
    double fe = std::fabs(s.ferr[k]), de = std::fabs(s.e[k] - s.e_settled);
    if (!(fe <= 10e-6 && de <= 10e-12)) {
      if (L.t_bad < 0) L.t_bad = r.ref_t[k];
      ++L.bad_cycles;
    }
    if (fe > L.worst_ferr || std::isnan(fe)) L.worst_ferr = fe;
    if (de > L.worst_de || std::isnan(de)) L.worst_de = de;
  }
  L.check_ok = L.bad_cycles == 0;
  return L;
}

struct RelockResult {
  bool ok = false;
  double relock = 0;
  int band_changes = 0;
};

// Relock after the reference step at r.t_step: time from the step to the first reference edge
// from which every cycle is good; the run's last 64 cycles must all be good.
inline RelockResult judge_relock(const Record& r) {
  RelockResult R;
  Series s = series(r);
  size_t n = s.n;
  for (auto& b : r.band_changes) if (b.first >= r.t_step) ++R.band_changes;
  if (r.t_step < 0 || n < 128) return R;
  long last_bad = -1;
  size_t k0 = 0;
  while (k0 < n && r.ref_t[k0] < r.t_step) ++k0;
  for (size_t k = k0; k < n; ++k) if (!good(r, s, k)) last_bad = long(k);
  if (last_bad >= long(n) - 64) { R.relock = r.ref_t[n - 1] - r.t_step; return R; }
  R.ok = true;
  R.relock = (last_bad < 0 ? r.ref_t[k0] : r.ref_t[last_bad + 1]) - r.t_step;
  return R;
}
