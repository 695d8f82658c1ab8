// selftest.cpp: checks of the model's exact parts against brute force (built as powlo_model_selftest).
//   1. the filter's exact advance against a fine-step Runge-Kutta integration (fs steps)
//   2. the oscillator's phase integral against a fine trapezoid sum on the exact vtune(t)
//   3. the open loop's Z(s) from the nodal solve against the hand formula
//      Z = 1 / (s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3))) / (1 + s R3 C3), C2 with cp.cout,
//      and fc, PM from it
#include <cstdio>
#include "ac.h"
#include "loop.h"

static Vec3 deriv(const LoopFilter& f, const Vec3& x, double i, double gh, double vmid) {
  double vc = x[0], vz = x[1], vt = x[2];
  return {(i + gh * (vmid - vc) - (vc - vz) / f.r1 - (vc - vt) / f.r3) / f.c2, (vc - vz) / f.r1 / f.c1, (vc - vt) / f.r3 / f.c3};
}

int main(int argc, char** argv) {
  if (argc != 2) { std::fprintf(stderr, "usage: powlo_model_selftest PARAMS\n"); return 1; }
  try {
    Params p(argv[1]);
    HoldSwitch hs(p);
    LoopFilter f(p, hs);
    Oscillator osc(p);
    osc.band = 15;
    // 1 and 2: a sequence of intervals: pump up 2 ns, idle 4 ns, down 0.5 ns, idle 50 ns with hold
    struct Seg { double i; bool hold; double h; };
    Seg segs[] = {{400e-6, false, 2e-9}, {1e-9, false, 4e-9}, {-400e-6, false, 0.5e-9}, {0.0, true, 50e-9}, {80e-6, false, 20e-9}};
    f.x = {0.9, 0.85, 0.95};
    Vec3 x = f.x;
    double maxerr = 0, phase_exact = 0, phase_fine = 0;
    for (auto& s : segs) {
      auto tr = f.traj(s.i, s.hold);
      phase_exact += osc.phase(tr, s.h);
      const int n = int(s.h / 1e-14);
      double dt = s.h / n, gh = hs.g(s.hold);
      for (int k = 0; k < n; ++k) {
        Vec3 k1 = deriv(f, x, s.i, gh, hs.vmid), y = x;
        for (int j = 0; j < 3; ++j) y[j] = x[j] + 0.5 * dt * k1[j];
        Vec3 k2 = deriv(f, y, s.i, gh, hs.vmid);
        for (int j = 0; j < 3; ++j) y[j] = x[j] + 0.5 * dt * k2[j];
        Vec3 k3 = deriv(f, y, s.i, gh, hs.vmid);
        for (int j = 0; j < 3; ++j) y[j] = x[j] + dt * k3[j];
        Vec3 k4 = deriv(f, y, s.i, gh, hs.vmid);
        double f0 = osc.freq(x[2]);
        for (int j = 0; j < 3; ++j) x[j] += dt / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        phase_fine += 0.5 * (f0 + osc.freq(x[2])) * dt;
      }
      f.advance(tr, s.h);
      for (int j = 0; j < 3; ++j) maxerr = std::max(maxerr, std::fabs(f.x[j] - x[j]));
      std::printf("# interval %.3g s, I %.3g A, hold %d: exact (%.9f %.9f %.9f) V, RK4 1e-14 s (%.9f %.9f %.9f) V\n", s.h, s.i, int(s.hold),
                  f.x[0], f.x[1], f.x[2], x[0], x[1], x[2]);
    }
    std::printf("lpf_exact_vs_rk4_max_err_v = %.3e\n", maxerr);
    std::printf("vco_phase_exact_cycles = %.9f\nvco_phase_fine_cycles = %.9f\nvco_phase_err_cycles = %.3e\n", phase_exact, phase_fine, phase_exact - phase_fine);
    // 3
    double icp = 400e-6, kv = 120e6, tref = 1 / 150e6;
    LinearLoop L(p, icp, kv, tref);
    double maxrel = 0;
    for (double fr = 1e3; fr < 1e9; fr *= 1.1) {
      cplx s(0, 2 * M_PI * fr);
      cplx zin = 1.0 / (s * L.c2 + 1.0 / (L.r1 + 1.0 / (s * L.c1)) + 1.0 / (L.r3 + 1.0 / (s * L.c3)));
      cplx zh = zin / (1.0 + s * L.r3 * L.c3);
      maxrel = std::max(maxrel, std::abs(L.Z(s) / zh - 1.0));
    }
    std::printf("ac_z_vs_hand_max_rel_err = %.3e\n", maxrel);
    std::printf("ac_fc_mhz_icp400u_kvco120 = %.4f\nac_pm_deg_icp400u_kvco120 = %.3f\n", L.fc() / 1e6, L.phase_margin_deg());
  } catch (const std::exception& e) {
    std::fprintf(stderr, "selftest: %s\n", e.what());
    return 1;
  }
  return 0;
}
