// selftest.cpp: checks of the model's exact parts against brute force (built as powlo_model_selftest).
//   1. the filter's exact advance against a fine-step Runge-Kutta integration (fs steps)
//   2. the oscillator's phase integral against a fine trapezoid sum on the exact vtune(t), with the
//      varactor gates' network (vco.h) at a = 0.3, tau = 20 ns, far stronger than any fit, so that
//      its part shows: vs integrated alongside (RK4 on tau vs' = vtune - vs)
//   4. the gates' network alone on a held vtune after a step from v0 to v1: vs(t) against
//      v1 + (v0 - v1) e^(-t/tau), and the phase against its closed form where f is linear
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
    osc.gate_share = 0.3;
    osc.gate_tau = 20e-9;
    // 1 and 2: a sequence of intervals: pump up 2 ns, idle 4 ns, down 0.5 ns, idle 50 ns with hold
    struct Seg { double i; bool hold; double h; };
    Seg segs[] = {{400e-6, false, 2e-9}, {1e-9, false, 4e-9}, {-400e-6, false, 0.5e-9}, {0.0, true, 50e-9}, {80e-6, false, 20e-9}};
    f.x = {0.9, 0.85, 0.95};
    Vec3 x = f.x;
    osc.vs = 0.92;  // the gates away from rest
    double vs = osc.vs;
    double maxerr = 0, phase_exact = 0, phase_fine = 0;
    auto fnow = [&](double v, double s) { return osc.freq(v - osc.gate_share * (v - s)); };
    for (auto& s : segs) {
      auto tr = f.traj(s.i, s.hold);
      phase_exact += osc.phase(tr, s.h);
      osc.advance(tr, s.h);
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
        double f0 = fnow(x[2], vs), vt0 = x[2];
        for (int j = 0; j < 3; ++j) x[j] += dt / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        // vs: RK4 on tau vs' = vtune - vs, vtune linear over the step
        auto g = [&](double v, double s) { return (v - s) / osc.gate_tau; };
        double vmid_ = 0.5 * (vt0 + x[2]);
        double q1 = g(vt0, vs), q2 = g(vmid_, vs + 0.5 * dt * q1), q3 = g(vmid_, vs + 0.5 * dt * q2), q4 = g(x[2], vs + dt * q3);
        vs += dt / 6 * (q1 + 2 * q2 + 2 * q3 + q4);
        phase_fine += 0.5 * (f0 + fnow(x[2], vs)) * dt;
      }
      f.advance(tr, s.h);
      for (int j = 0; j < 3; ++j) maxerr = std::max(maxerr, std::fabs(f.x[j] - x[j]));
      std::printf("# interval %.3g s, I %.3g A, hold %d: exact (%.9f %.9f %.9f) V, RK4 1e-14 s (%.9f %.9f %.9f) V\n", s.h, s.i, int(s.hold),
                  f.x[0], f.x[1], f.x[2], x[0], x[1], x[2]);
    }
    std::printf("lpf_exact_vs_rk4_max_err_v = %.3e\n", maxerr);
    std::printf("vco_phase_exact_cycles = %.9f\nvco_phase_fine_cycles = %.9f\nvco_phase_err_cycles = %.3e\n", phase_exact, phase_fine, phase_exact - phase_fine);
    std::printf("vco_gate_vs_err_v = %.3e\n", osc.vs - vs);
    // 4: vtune held at v1 (hold on, vmid v1, every node at v1), the gates from v0; after T:
    //   vs = v1 + (v0 - v1) e^(-T/tau)
    //   phase = F(v1) T + K a (v0 - v1) tau (1 - e^(-T/tau)), K the grid's slope about v1
    {
      const double v1 = 0.90, v0 = 0.94, T = 60e-9;
      HoldSwitch h1(p);
      h1.vmid = v1;
      LoopFilter g(p, h1);
      g.x = {v1, v1, v1};
      osc.vs = v0;
      auto tr = g.traj(0.0, true);
      double ph = osc.phase(tr, T);
      osc.advance(tr, T);
      double K = (osc.freq(v1 + 1e-3) - osc.freq(v1 - 1e-3)) / 2e-3, a = osc.gate_share, tau = osc.gate_tau;
      double ph_form = osc.freq(v1) * T + K * a * (v0 - v1) * tau * (1 - std::exp(-T / tau));
      std::printf("vco_gate_step_vs_err_v = %.3e\nvco_gate_step_phase_err_cycles = %.3e\n",
                  osc.vs - (v1 + (v0 - v1) * std::exp(-T / tau)), ph - ph_form);
    }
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
