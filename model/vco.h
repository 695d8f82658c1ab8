// vco.h: the oscillator. f(band, v) interpolated piecewise-linearly on the fitted grid
// (osc.vt, osc.f.B; a band may have a grid of its own, osc.vt.B), its end segments extended past
// the grid (vtune swings wider during acquisition); the local slope at a lock point v is the
// difference of the grid points 0.05 V either side, (f(v + 0.05) - f(v - 0.05)) / 0.1, which is
// also the slope of the interpolation on that grid segment.
//
// The varactor gates' bias network. Each varactor gate is AC-coupled to the tank and biased from a
// vdd ladder tap through 100 kOhm onto 2 pF; its channel is on vtune. A fast change of vtune
// reaches the gates through the varactors' own capacitance, so the varactors first see only part
// of it; the gates then relax to their taps through the filters. With vs, vtune as the gates'
// filters follow it, and a = osc.gate_share, tau = osc.gate_tau_s (both fitted from a vtune step
// of the oscillator on the corner's netlist):
//   tau dvs/dt = vtune - vs
//   f = f_static(band, vtune - a (vtune - vs))
// Static (vs = vtune) this is the fitted grid; a step dv moves f at once by (1 - a) of its static
// change and the rest follows with tau: a pole at 1/(2 pi tau) and a zero at 1/(2 pi (1 - a) tau)
// in the oscillator's response to vtune.
//
// Its phase, in cycles, is
//   phase += integral of f(t) dt
// over each event interval, on the filter's exact vtune(t): the interval is cut into pieces over
// which vtune moves at most dv_max (0.5 mV); each piece takes vtune at its exact mean vm, vs
// relaxing toward vm exactly (vs(h) = vm + (vs0 - vm) e^(-h/tau)), and f at the piece's exact mean
// of vtune - a (vtune - vs). The error is zero where f is linear and vtune constant over a piece;
// at a grid kink at most |dKvco| dv_max dt / 2 per piece: for dKvco 20 MHz/V, 5e-6 of a cycle per
// ns (about 1 fs a ns at 4.8 GHz); vs's own error from vtune's movement inside a piece is at most
// a dv_max h / (2 tau).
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
  double gate_share, gate_tau;          // a and tau of the gates' bias network
  double vs = 0;                        // vtune as the gates' filters follow it, V
  int band = 0;
  static constexpr double dv_max = 0.5e-3;

  explicit Oscillator(const Params& p)
      : start_s(p.get("osc.start_s")), gate_share(p.get("osc.gate_share")), gate_tau(p.get("osc.gate_tau_s")) {
    if (gate_share < 0 || gate_share >= 1 || gate_tau <= 0)
      throw std::runtime_error("osc.gate_share must lie in [0, 1) and osc.gate_tau_s be positive");
    for (int b = 0; b < 32; ++b) {
      const std::string own = "osc.vt." + std::to_string(b);
      vt.push_back(p.has(own) ? p.vec(own) : p.vec("osc.vt"));
      f.push_back(p.vec("osc.f." + std::to_string(b)));
      if (f.back().size() != vt.back().size() || vt.back().size() < 2)
        throw std::runtime_error("osc.f." + std::to_string(b) + ": length differs from its vtune grid");
    }
  }
  // the static curve: f with the gates at rest (vs = vtune)
  double freq(int b, double v) const { return interp(vt[b], f[b], v); }
  double freq(double v) const { return freq(band, v); }
  // f now, with the gates' filters at vs
  double freq_now(double v) const { return freq(band, v - gate_share * (v - vs)); }
  double kvco(int b, double v) const { return (freq(b, v + 0.05) - freq(b, v - 0.05)) / 0.1; }

  // cycles advanced over [0, t] of an interval whose vtune follows tr, from the gates' state vs0;
  // vs at t in *vs_end
  double walk(const LoopFilter::Traj& tr, double t, double vs0, double* vs_end) const {
    if (t <= 0) { if (vs_end) *vs_end = vs0; return 0; }
    double v0 = tr.vt(0), lo = v0, hi = v0;
    for (int q = 1; q <= 4; ++q) { double v = tr.vt(t * q / 4); lo = std::min(lo, v); hi = std::max(hi, v); }
    int n = std::min(10000, std::max(1, int(std::ceil((hi - lo) / dv_max))));
    double acc = 0, ia = 0, s = vs0;
    for (int k = 1; k <= n; ++k) {
      double h = t / n, ib = tr.integral(2, t * k / n);
      double vm = (ib - ia) / h;                       // vtune's exact mean over the piece
      double sm = vm + (s - vm) * phi1(-h / gate_tau);  // vs's exact mean over the piece
      acc += freq(vm - gate_share * (vm - sm)) * h;
      s = vm + (s - vm) * std::exp(-h / gate_tau);
      ia = ib;
    }
    if (vs_end) *vs_end = s;
    return acc;
  }
  double phase(const LoopFilter::Traj& tr, double t) const { return walk(tr, t, vs, nullptr); }
  // move the gates' state over [0, t] of the interval (after its phase was taken)
  void advance(const LoopFilter::Traj& tr, double t) { double s; walk(tr, t, vs, &s); vs = s; }
  // time within [0, tmax] at which the phase has advanced by dphi (known to be reached)
  double time_to(const LoopFilter::Traj& tr, double dphi, double tmax) const {
    double lo = 0, hi = tmax, t = std::min(tmax, dphi / std::max(1.0, freq_now(tr.vt(0))));
    for (int it = 0; it < 60; ++it) {
      double g = phase(tr, t) - dphi;
      if (g > 0) hi = t; else lo = t;
      if (std::fabs(g) < 1e-9) break;  // 1e-9 cycle: 0.2 as at 4.8 GHz
      double tn = t - g / std::max(1.0, freq_now(tr.vt(t)));
      t = (tn > lo && tn < hi) ? tn : 0.5 * (lo + hi);
    }
    return t;
  }
};
