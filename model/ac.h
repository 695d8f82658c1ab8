// ac.h: the linear continuous-time loop at a lock point, and its noise (the architecture, Model).
// Filter transfers from the nodal equations (sC + G) x = b (C2 with the pump's and the hold
// switch's cp.cout, as lpf.h), hold off:
//   pump current into vctrl:            b = (1, 0, 0)          -> Z(s)  = vtune / I
//   R1's noise voltage e1 in its branch: b = (g1, -g1, 0) e1   -> H1(s) = vtune / e1
//   R3's noise voltage e3 in its branch: b = (g3, 0, -g3) e3   -> H3(s) = vtune / e3
// The oscillator's gain with the varactor gates' bias network (vco.h: a = osc.gate_share,
// tau = osc.gate_tau_s), Kvco the static slope at the lock point:
//   K(s) = Kvco (1 + s (1 - a) tau) / (1 + s tau)
// Open loop, with the detector's sampling delay of half a reference period:
//   G(s) = Icp/(2 pi) * Z(s) * 2 pi K(s) / (N s) * exp(-s Tref/2)
// Output phase (rad) by source, each through the closed loop:
//   oscillator:      phi_vco / (1 + G)
//   pump noise i_n:  Z 2 pi K / s / (1 + G) * i_n
//   resistors:       H1,3 2 pi K / s / (1 + G) * e1,3              (4 k T R each, one-sided)
//   divider/detector and reference: N G / (1 + G) * phi_in, phi_in = 2 pi fref t_n for timing noise
#pragma once
#include <complex>
#include "params.h"

using cplx = std::complex<double>;

struct LinearLoop {
  double r1, c1, c2, r3, c3, icp, kvco, tref, gate_share, gate_tau;
  static constexpr int N = 32;
  LinearLoop(const Params& p, double icp_a, double kvco_hz_v, double tref_s)
      : r1(p.get("lpf.r1")), c1(p.get("lpf.c1")), c2(p.get("lpf.c2") + p.get("cp.cout")), r3(p.get("lpf.r3")),
        c3(p.get("lpf.c3") + p.get("lpf.cvar")), icp(icp_a), kvco(kvco_hz_v), tref(tref_s),
        gate_share(p.get("osc.gate_share")), gate_tau(p.get("osc.gate_tau_s")) {}

  cplx K(cplx s) const { return kvco * (1.0 + s * (1 - gate_share) * gate_tau) / (1.0 + s * gate_tau); }

  // vtune for the input vector b at s (Cramer's rule on the 3x3 nodal matrix)
  cplx vtune(cplx s, cplx b0, cplx b1, cplx b2) const {
    double g1 = 1 / r1, g3 = 1 / r3;
    cplx a[3][3] = {{s * c2 + g1 + g3, -g1, -g3}, {-g1, s * c1 + g1, 0.0}, {-g3, 0.0, s * c3 + g3}};
    auto det3 = [](cplx m[3][3]) {
      return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) +
             m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    };
    cplx d = det3(a);
    a[0][2] = b0; a[1][2] = b1; a[2][2] = b2;
    return det3(a) / d;
  }
  cplx Z(cplx s) const { return vtune(s, 1.0, 0.0, 0.0); }
  cplx H1(cplx s) const { return vtune(s, 1 / r1, -1 / r1, 0.0); }
  cplx H3(cplx s) const { return vtune(s, 1 / r3, 0.0, -1 / r3); }
  cplx G(double f) const {
    cplx s(0, 2 * M_PI * f);
    return icp / (2 * M_PI) * Z(s) * (2 * M_PI * K(s)) / (double(N) * s) * std::exp(-s * tref / 2.0);
  }
  // unity-gain frequency by bisection on log f (|G| falls through 1 once in 1 kHz to 1 GHz)
  double fc() const {
    double lo = 1e3, hi = 1e9;
    for (int i = 0; i < 200; ++i) {
      double m = std::sqrt(lo * hi);
      (std::abs(G(m)) > 1 ? lo : hi) = m;
    }
    return std::sqrt(lo * hi);
  }
  double phase_margin_deg() const { return 180 + std::arg(G(fc())) * 180 / M_PI; }

  // output phase PSD (rad^2/Hz, one-sided) from each source at offset f
  struct Contrib { double vco, cp, r, div, ref; };
  Contrib out(double f, double s_vco, double s_cp, double s_r1, double s_r3, double s_div_t, double s_ref, double fref) const {
    cplx s(0, 2 * M_PI * f), g = G(f), cl = 1.0 / (1.0 + g);
    cplx k = 2 * M_PI * K(s) / s;
    Contrib c;
    c.vco = std::norm(cl) * s_vco;
    c.cp = std::norm(Z(s) * k * cl) * s_cp;
    c.r = std::norm(H1(s) * k * cl) * s_r1 + std::norm(H3(s) * k * cl) * s_r3;
    cplx t = double(N) * g * cl;
    c.div = std::norm(t) * std::pow(2 * M_PI * fref, 2) * s_div_t;
    c.ref = std::norm(t) * s_ref;
    return c;
  }
};
