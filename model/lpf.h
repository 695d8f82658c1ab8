// lpf.h: the loop filter (R1-C1 and C2 on vctrl, R3 to vtune with C3 plus the varactors' cvar),
// with what the pump and the hold switch hang on vctrl (their idle capacitance Co = cp.cout: the
// follower's inputs, the sense gates through their sample switches, the switches' junctions) and
// the hold switch's conductance gh to vmid on vctrl. States x = (vc, vz, vt):
//   (C2 + Co) dvc/dt = I + gh vmid - (vc - vz)/R1 - (vc - vt)/R3 - gh vc
//   C1 dvz/dt = (vc - vz)/R1
//   C3 dvt/dt = (vc - vt)/R3,          C3 = lpf.c3 + lpf.cvar
// i.e. C x' = -G x + u with G symmetric. With y = C^(1/2) x the system matrix
// S = C^(-1/2) G C^(-1/2) is symmetric, S = V diag(mu) V^T, mu >= 0, and in modal coordinates
// z = V^T y each mode obeys z' = -mu z + w for a constant input u (constant pump current):
//   z(t) = e^(-mu t) z0 + t phi1(-mu t) w                 (exact, no time step)
//   int_0^t z = t phi1(-mu t) z0 + t^2 phi2(-mu t) w       (exact integral, for the oscillator)
// phi1(a) = (e^a - 1)/a, phi2(a) = (e^a - 1 - a)/a^2.
#pragma once
#include <array>
#include <cmath>
#include "hold.h"
#include "params.h"

using Vec3 = std::array<double, 3>;
using Mat3 = std::array<Vec3, 3>;

inline double phi1(double a) { return std::fabs(a) < 1e-8 ? 1.0 + a / 2 : std::expm1(a) / a; }
inline double phi2(double a) {
  if (std::fabs(a) < 1e-3) return 0.5 + a / 6 + a * a / 24 + a * a * a / 120;
  return (std::expm1(a) - a) / (a * a);
}

// Jacobi rotations: eigenvalues and eigenvectors (columns of V) of a symmetric 3x3 matrix.
inline void eigsym3(Mat3 a, Vec3& mu, Mat3& v) {
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) v[i][j] = i == j;
  for (int sweep = 0; sweep < 60; ++sweep) {
    double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
    double scale = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
    if (off <= 1e-17 * scale) break;
    for (int p = 0; p < 2; ++p)
      for (int q = p + 1; q < 3; ++q) {
        if (a[p][q] == 0) continue;
        double th = (a[q][q] - a[p][p]) / (2 * a[p][q]);
        double t = (th >= 0 ? 1 : -1) / (std::fabs(th) + std::sqrt(th * th + 1));
        double c = 1 / std::sqrt(t * t + 1), s = t * c;
        for (int k = 0; k < 3; ++k) {  // A <- A J
          double akp = a[k][p], akq = a[k][q];
          a[k][p] = c * akp - s * akq;
          a[k][q] = s * akp + c * akq;
        }
        for (int k = 0; k < 3; ++k) {  // A <- J^T A
          double apk = a[p][k], aqk = a[q][k];
          a[p][k] = c * apk - s * aqk;
          a[q][k] = s * apk + c * aqk;
        }
        for (int k = 0; k < 3; ++k) {
          double vkp = v[k][p], vkq = v[k][q];
          v[k][p] = c * vkp - s * vkq;
          v[k][q] = s * vkp + c * vkq;
        }
      }
  }
  for (int i = 0; i < 3; ++i) mu[i] = a[i][i];
}

struct LoopFilter {
  double r1, c1, c2, r3, c3;  // c2 includes the pump's and the hold switch's cp.cout, c3 cvar
  Vec3 x{0, 0, 0};            // vc, vz, vt
  Vec3 csq;                   // C^(1/2) per node: (C2, C1, C3)
  struct Modes { Vec3 mu; Mat3 v; };
  Modes modes[2];             // hold off, hold on
  double vmid;

  LoopFilter(const Params& p, const HoldSwitch& hs)
      : r1(p.get("lpf.r1")), c1(p.get("lpf.c1")), c2(p.get("lpf.c2") + p.get("cp.cout")), r3(p.get("lpf.r3")),
        c3(p.get("lpf.c3") + p.get("lpf.cvar")), vmid(hs.vmid) {
    csq = {std::sqrt(c2), std::sqrt(c1), std::sqrt(c3)};
    for (int h = 0; h < 2; ++h) modes[h] = make_modes(hs.g(h));
    ghold[0] = hs.g(false);
    ghold[1] = hs.g(true);
  }
  double ghold[2];

  // modes with a conductance g0 from vctrl to ground (the hold switch, plus the pump's own)
  Modes make_modes(double g0) const {
    Modes m;
    double g1 = 1 / r1, g3 = 1 / r3;
    Mat3 G = {Vec3{g1 + g3 + g0, -g1, -g3}, Vec3{-g1, g1, 0}, Vec3{-g3, 0, g3}};
    Mat3 S;
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) S[i][j] = G[i][j] / (csq[i] * csq[j]);
    eigsym3(S, m.mu, m.v);
    return m;
  }

  // The trajectory over one event interval, for a constant pump current i and hold state.
  struct Traj {
    Modes m;  // by value: a Traj is returned and copied
    Vec3 z0, w, csq;
    // node k at time t after the interval's start
    double node(int k, double t) const {
      double s = 0;
      for (int j = 0; j < 3; ++j)
        s += m.v[k][j] * (std::exp(-m.mu[j] * t) * z0[j] + t * phi1(-m.mu[j] * t) * w[j]);
      return s / csq[k];
    }
    double vt(double t) const { return node(2, t); }
    // integral of node k from 0 to t
    double integral(int k, double t) const {
      double s = 0;
      for (int j = 0; j < 3; ++j) {
        double a = -m.mu[j] * t;
        s += m.v[k][j] * (t * phi1(a) * z0[j] + t * t * phi2(a) * w[j]);
      }
      return s / csq[k];
    }
  };
  // A pump current that depends on vctrl, linearised over the interval about its start:
  //   I(vc) = i + di_dv (vc - vc0): a conductance -di_dv on vctrl and a current i - di_dv vc0,
  // so the advance stays exact for a pump table that is linear over the interval.
  Traj traj(double i, bool hold, double di_dv = 0) const {
    Traj tr;
    tr.m = di_dv == 0 ? modes[hold] : make_modes(ghold[hold] - di_dv);
    tr.csq = csq;
    Vec3 y = {csq[0] * x[0], csq[1] * x[1], csq[2] * x[2]};
    Vec3 u = {(i - di_dv * x[0] + ghold[hold] * vmid) / csq[0], 0, 0};  // C^(-1/2) u
    for (int j = 0; j < 3; ++j) {
      tr.z0[j] = tr.w[j] = 0;
      for (int k = 0; k < 3; ++k) {
        tr.z0[j] += tr.m.v[k][j] * y[k];
        tr.w[j] += tr.m.v[k][j] * u[k];
      }
    }
    return tr;
  }
  void advance(const Traj& tr, double t) {
    for (int k = 0; k < 3; ++k) x[k] = tr.node(k, t);
  }
  double vc() const { return x[0]; }
  double vt() const { return x[2]; }
};
