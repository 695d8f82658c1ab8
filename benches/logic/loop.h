// loop.h: the behavioural loop around pll_ctrl in the logic bench.
//
// Time-stepped in the time domain: every reference period is cut into NSUB steps; reference
// edges fall on step boundaries, fb edges are placed inside a step at the time the oscillator's
// phase crosses a whole fb period, and the logic is evaluated at each edge in time order:
// clk = ref/2 toggles at every reference edge, fb_half toggles at every fb edge.
//
// Oscillator law (per corner): f(code, vtune) = F(code) + Kvco(F(code)) x (vtune - 0.9 V),
//   F(code) = F0 / sqrt(1 + a x code)            (a switched bank of equal capacitors),
//   Kvco(F) = K48 x (F / 4.8 GHz)^3              (the architecture, Budgets: Kvco ~ f^3 at a band),
// F0 and a fitted so that f(0, 1.3 V) and f(31, 0.5 V) are the oscillator bench's highest and
// lowest frequencies (range_high, range_low), and K48 the middle of the Kvco over lock points, all
// from the README's results tables (the CI run of commit 25ebd37, 20 Dec 2026):
//   tt   4.369 to 5.262 GHz, Kvco 115 to 141 MHz/V -> K48 128 MHz/V
//   slow 4.156 to 5.059 GHz, Kvco 115 to 143 MHz/V -> K48 129 MHz/V
//   fast 4.582 to 5.450 GHz, Kvco 111 to 133 MHz/V -> K48 122 MHz/V
// The fit gives bands about 100 MHz wide near 4.8 GHz over vtune 0.5 to 1.3 V (narrowest, at the
// lowest code: 80, 70 and 88 MHz), worst overlaps of 75.0, 70.9 and 77.8% (run: 73.0, 69.8,
// 72.2%), and the band nearest 4.8 GHz at vmid 14 (tt), 6 (slow) and 23 (fast) against the
// run's 14, 7 and 23 (the bench prints these at its start).
//
// Pump and filter: the share of Icp = 50 uA x (1 + icp) that the transistor pump leaves on the
// filter, into vctrl: the model bench's cp.share at the corner (the pump's zero-charge slope on
// the real filter over its slope with vctrl held; CI run of commit bc827f7, 22 Dec 2026: 0.616 at
// tt, 0.636 at slow, 0.569 at fast); the filter of the lpf cell (R1 11.7 kOhm,
// C1 23.6 pF, C2 0.67 pF, R3 15 kOhm, C3 0.33 pF with the varactors and wire loads); the hold
// switch is 2 kOhm to vmid 0.9 V. vctrl is clipped to the rails (0 to 1.8 V).
// Detector: an ideal three-state PFD (no dead zone, no offset); hold forces it idle.
// Window comparator on vtune: win_lo rises below 0.44 V and falls above 0.46 V; win_hi rises
// above 1.36 V and falls below 1.34 V (0.45 and 1.35 V with 20 mV hysteresis).
// Phase check: a latch set when up or dn has been high for pc_width since the last pe_clr;
// cleared while pe_clr is high. As in the loop model (its detector and phase check): a pulse of
// the detector lasts the phase error plus the detector's reset pulse (pfd_reset; up and dn clear
// together that long after the later edge), so the latch sets at a phase error of
// pc_width - pfd_reset. pc_width and pfd_reset are the corner's measured values (tb_pll_ctrl.cpp
// names the run); the pump-dead case runs at the narrowest and the widest width that the
// phase_check cell measured over the five corners, each with its own corner's reset pulse. The
// pump's charge during the reset pulse (both currents on) is left out: it nets near zero.
// Hold (which the logic may raise at any time, the watchdog's asynchronous set) turns the
// detector idle and the pump off at once.
#pragma once
#include <cmath>
#include <cstdint>
#include <vector>
#include <functional>
#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"

struct Corner {
  const char* name;
  double fmin, fmax, k48;   // Hz, Hz, Hz/V
  double share;             // the pump's share of its current on the filter (cp.share)
  double pc_w, pfd_reset;   // the phase check's set width and the detector's reset pulse, s
  double F0 = 0, a = 0;
  double kv(double F) const { return k48 * std::pow(F / 4.8e9, 3); }
  double F(int c) const { return F0 / std::sqrt(1.0 + a * c); }
  double f(int c, double v) const { return F(c) + kv(F(c)) * (v - 0.9); }
  void fit() {
    double lo = 3e9, hi = 7e9;
    for (int i = 0; i < 100; i++) { double m = 0.5 * (lo + hi); if (m + 0.4 * kv(m) > fmax) hi = m; else lo = m; }
    F0 = lo;
    double lo2 = 3e9, hi2 = 7e9;
    for (int i = 0; i < 100; i++) { double m = 0.5 * (lo2 + hi2); if (m - 0.4 * kv(m) > fmin) hi2 = m; else lo2 = m; }
    a = ((F0 / lo2) * (F0 / lo2) - 1.0) / 31.0;
  }
  int nearest(double fref) const {   // the code whose f at vmid is nearest 32 x fref
    int b = 0;
    for (int c = 1; c < 32; c++) if (std::fabs(F(c) - 32 * fref) < std::fabs(F(b) - 32 * fref)) b = c;
    return b;
  }
};

// The logic's states, as the RTL's enum numbers them (read through verilator public_flat_rd).
enum { S_OFF = 0, S_BIAS = 1, S_SEARCH = 2, S_NOFB = 3, S_STEP = 4, S_RUN = 5 };

// a small deterministic generator (fixed seeds)
struct Rng {
  uint64_t s;
  explicit Rng(uint64_t seed) : s(seed * 0x9E3779B97F4A7C15ull + 1) {}
  uint64_t next() { s ^= s << 13; s ^= s >> 7; s ^= s << 17; return s; }
  double uni() { return (next() >> 11) * (1.0 / 9007199254740992.0); }
};

struct Loop {
  static constexpr int NSUB = 16;
  static constexpr double VDD = 1.8, VMID = 0.9;
  static constexpr double R1 = 11.7e3, C1 = 23.6e-12, C2 = 0.67e-12, R3 = 15e3, C3 = 0.33e-12, RON = 2e3;
  double pc_width;              // the phase check's set width, s
  double pfd_reset;             // the detector's reset pulse, s (added to every pulse's width)

  Vpll_ctrl* dut;
  Corner cor;
  double fref;
  // reference
  double t = 0;                 // time of the present reference period's start
  long nref = 0;                // reference periods run
  bool clk = false;
  std::vector<std::pair<double, double>> ref_gaps;   // [t0, t1): no reference edges
  bool ref_stop = false;        // no reference edges while set (a stop measured in fb_half cycles)
  long fbh_rises = 0;           // fb_half rising edges since reset
  // oscillator
  double phi;                   // oscillator cycles since the last fb edge, 0 to 32
  bool fbh;                     // fb_half
  bool fb_dead = false;
  double t_osc = 1.0e-6;        // no fb before this time after reset release
  // detector and pump
  int pfd = 0;                  // 0 idle, 1 up, -1 dn
  double pfd_t0 = 0;
  bool pump_dead = false;
  int pump_stuck = 0;           // +1: the pump's up current stuck on, -1: its down current (outside hold)
  double last_pulse = 0, max_pulse_since = 0;   // signed width of the last finished pulse
  // filter
  double v1 = VMID, v2 = VMID, v3 = VMID;
  // comparator
  bool wlo = false, whi = false;
  int force_wlo = -1, force_whi = -1;
  // phase check latch
  bool pe = false, pe_clr_on = false;
  // logic
  bool rst_n = false;
  long cyc = 0;                 // clk rising edges since reset release
  double t_rst = 0;             // time of reset release
  // a register write or read to do at the next clk rising edge
  struct Op { bool we; int addr; int data; };
  std::vector<Op> ops;
  int last_rdata = 0;
  std::function<void(Loop&)> on_cycle;   // after each clk rising edge
  std::function<void(double)> on_edge;   // after each clk or fb_half edge, with its time (s); the
                                         // activity dump of the logic's power estimate

  Loop(Vpll_ctrl* d, const Corner& c, double f, uint64_t seed)
      : pc_width(c.pc_w), pfd_reset(c.pfd_reset), dut(d), cor(c), fref(f) {
    Rng r(seed);
    phi = 32.0 * r.uni();
    fbh = r.uni() < 0.5;
    clk = r.uni() < 0.5;
    dut->clk = clk; dut->rst_n = 0; dut->fb_half = fbh; dut->win_lo = 0; dut->win_hi = 0;
    dut->pe_wide = 0; dut->reg_we = 0; dut->reg_addr = 0; dut->reg_wdata = 0;
    dut->eval();
  }
  int st() const { return dut->rootp->pll_ctrl__DOT__st; }
  double vtune() const { return v3; }
  bool ref_on(double tt) const {
    if (ref_stop) return false;
    for (auto& g : ref_gaps) if (tt >= g.first && tt < g.second) return false;
    return true;
  }
  int icp_code() const { return dut->icp; }
  double icp_a() const { return pump_dead ? 0.0 : cor.share * 50e-6 * (1 + dut->icp); }

  void pulse_end(double te) {
    double w = te - pfd_t0;
    last_pulse = pfd > 0 ? w : -w;
    if (w > max_pulse_since) max_pulse_since = w;
    if (w + pfd_reset >= pc_width && !pe_clr_on) pe = true;
  }
  void ref_edge(double te) {
    if (!dut->hold) {
      if (pfd == -1) { pulse_end(te); pfd = 0; }
      else if (pfd == 0) { pfd = 1; pfd_t0 = te; }
    }
    clk = !clk;
    if (clk) {
      // inputs seen at this edge
      dut->win_lo = force_wlo >= 0 ? force_wlo : wlo;
      dut->win_hi = force_whi >= 0 ? force_whi : whi;
      dut->pe_wide = pe;
      dut->rst_n = rst_n;
      dut->reg_we = 0;
      // register accesses from the third clk cycle after reset release (the logic's reset
      // synchroniser holds it two cycles longer)
      if (!ops.empty() && rst_n && cyc >= 3) {
        Op o = ops.front(); ops.erase(ops.begin());
        dut->reg_we = o.we; dut->reg_addr = o.addr; dut->reg_wdata = o.data;
        dut->eval();
        last_rdata = dut->reg_rdata;
      }
      dut->clk = 1; dut->eval();
      dut->reg_we = 0; dut->eval();
      pe_clr_on = dut->pe_clr;
      if (pe_clr_on) pe = false;
      if (dut->hold) pfd = 0;
      if (rst_n) { cyc++; if (on_cycle) on_cycle(*this); }
    } else {
      dut->clk = 0; dut->eval();
    }
    if (on_edge) on_edge(te);
  }
  void fb_edge(double te) {
    if (!dut->hold) {
      if (pfd == 1) { pulse_end(te); pfd = 0; }
      else if (pfd == 0) { pfd = -1; pfd_t0 = te; }
    }
    fbh = !fbh;
    if (fbh) fbh_rises++;
    dut->fb_half = fbh; dut->eval();
    if (on_edge) on_edge(te);
  }
  // filter over h seconds with the detector state held
  void filt(double h, double tend) {
    if (dut->hold) pfd = 0;
    double i = (pump_stuck && !dut->hold ? pump_stuck : pfd) * icp_a();
    int n = h > 0.15e-9 ? int(h / 0.15e-9) + 1 : 1;
    double dt = h / n;
    for (int k = 0; k < n; k++) {
      double i12 = (v2 - v1) / R1, i23 = (v2 - v3) / R3;
      double ih = dut->hold ? (v2 - VMID) / RON : 0.0;
      v2 += dt * (i - i12 - i23 - ih) / C2;
      v1 += dt * i12 / C1;
      v3 += dt * i23 / C3;
      if (v2 < 0) v2 = 0;
      if (v2 > VDD) v2 = VDD;
    }
    if (pfd != 0 && tend - pfd_t0 + pfd_reset >= pc_width && !pe_clr_on) pe = true;
  }
  // one reference period
  void period() {
    double T = 1.0 / fref, dt = T / NSUB;
    if (nref == 8) { rst_n = true; t_rst = t; }
    if (ref_on(t)) ref_edge(t);
    for (int s = 0; s < NSUB; s++) {
      double ts = t + s * dt, te = ts + dt;
      bool osc = rst_n && !fb_dead && (ts - t_rst) >= t_osc;
      double f = cor.f(dut->band, std::min(std::max(v3, 0.0), VDD));
      double ph1 = phi + (osc ? f * dt : 0.0);
      if (ph1 >= 32.0) {
        double tc = ts + (32.0 - phi) / f;
        filt(tc - ts, tc);
        fb_edge(tc);
        filt(te - tc, te);
        phi = ph1 - 32.0;
      } else {
        filt(dt, te);
        phi = ph1;
      }
      // comparator with hysteresis
      if (v3 < 0.44) wlo = true; else if (v3 > 0.46) wlo = false;
      if (v3 > 1.36) whi = true; else if (v3 < 1.34) whi = false;
    }
    t += T;
    nref++;
  }
  double us() const { return (t - t_rst) * 1e6; }
  // run until the cycle count reaches c (clk rising edges since reset release)
  void run_to_cycle(long c) { while (cyc < c || !rst_n) period(); }
  void run_us(double u) { double t1 = t + u * 1e-6; while (t < t1) period(); }
  void write(int addr, int data) { ops.push_back({true, addr, data}); }
  int read(int addr) { dut->reg_addr = addr; dut->eval(); return dut->reg_rdata; }
};
