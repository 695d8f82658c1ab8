// vco.h: the oscillator. f(band, vtune) interpolated piecewise-linearly on the fitted grid
// (osc.vt, osc.f.B; a band may have a grid of its own, osc.vt.B), its end segments extended past
// the grid (vtune swings wider during
// acquisition); the local slope at a lock point v is the difference of the grid points
// 0.05 V either side, (f(v + 0.05) - f(v - 0.05)) / 0.1, which is also the slope of the
// interpolation on that grid segment. Its phase, in cycles, is
//   phase += integral of f(band, vtune(t)) dt
// over each event interval, on the filter's exact vtune(t): the interval is cut into pieces over
// which vtune moves at most dv_max (0.5 mV), and each piece takes f at the exact mean of vtune over
// it. The error is zero where f is linear in vtune and at most |dKvco| dv_max dt / 2 per piece at a
// grid kink: for dKvco 20 MHz/V, 5e-6 of a cycle per ns (about 1 fs a ns at 4.8 GHz).
#pragma once
#include <algorithm>
#include <cmath>
#include <string>
#include "lpf.h"
#include "params.h"

struct Oscillator {
  std::vector<std::vector<double>> vt;  // vt[band][i]
  std::vector<std::vector<double>> f;   // f[band][i]
  double start_s;
  int band = 0;
  static constexpr double dv_max = 0.5e-3;

  explicit Oscillator(const Params& p) : start_s(p.get("osc.start_s")) {
    for (int b = 0; b < 32; ++b) {
      const std::string own = "osc.vt." + std::to_string(b);
      vt.push_back(p.has(own) ? p.vec(own) : p.vec("osc.vt"));
      f.push_back(p.vec("osc.f." + std::to_string(b)));
      if (f.back().size() != vt.back().size() || vt.back().size() < 2)
        throw std::runtime_error("osc.f." + std::to_string(b) + ": length differs from its vtune grid");
    }
  }
  double freq(int b, double v) const { return interp(vt[b], f[b], v); }
  double freq(double v) const { return freq(band, v); }
  double kvco(int b, double v) const { return (freq(b, v + 0.05) - freq(b, v - 0.05)) / 0.1; }

  // cycles advanced over [0, t] of an interval whose vtune follows tr
  double phase(const LoopFilter::Traj& tr, double t) const {
    if (t <= 0) return 0;
    double v0 = tr.vt(0), lo = v0, hi = v0;
    for (int q = 1; q <= 4; ++q) { double v = tr.vt(t * q / 4); lo = std::min(lo, v); hi = std::max(hi, v); }
    int n = std::min(10000, std::max(1, int(std::ceil((hi - lo) / dv_max))));
    double acc = 0, ia = 0;
    for (int k = 1; k <= n; ++k) {
      double tb = t * k / n, ib = tr.integral(2, tb);
      acc += freq((ib - ia) / (tb - t * (k - 1) / n)) * (tb - t * (k - 1) / n);
      ia = ib;
    }
    return acc;
  }
  // time within [0, tmax] at which the phase has advanced by dphi (known to be reached)
  double time_to(const LoopFilter::Traj& tr, double dphi, double tmax) const {
    double lo = 0, hi = tmax, t = std::min(tmax, dphi / std::max(1.0, freq(tr.vt(0))));
    for (int it = 0; it < 60; ++it) {
      double g = phase(tr, t) - dphi;
      if (g > 0) hi = t; else lo = t;
      if (std::fabs(g) < 1e-9) break;  // 1e-9 cycle: 0.2 as at 4.8 GHz
      double tn = t - g / std::max(1.0, freq(tr.vt(t)));
      t = (tn > lo && tn < hi) ? tn : 0.5 * (lo + hi);
    }
    return t;
  }
};
