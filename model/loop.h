// loop.h: the event-driven loop. Events in time order (a priority queue): reference edges, fb
// edges, the detector's delayed inputs and its reset, phase-check times, comparator outputs,
// logic clocks (clk = ref/2 toggles on each reference rising edge) and fb_half (toggles on each fb
// edge). The reference may stop (held low or high) and return (RunConfig.ref_stop_*): while it is
// stopped there are no reference edges and so no clk edges, but fb and fb_half run on, and the
// logic is evaluated at every fb_half edge and every change of its asynchronous inputs, so an
// output that changes between clk edges (lock, hold) takes effect at the time it changes.
// Between two events the pump current is constant, or, while a pump switch is on, linear in
// vctrl about its value at the interval's start (Iup and Idn depend on vctrl; re-linearised whenever
// vctrl may have moved dv_pump); the filter advances exactly (lpf.h) and the oscillator's phase is
// integrated on the filter's vtune(t), with the varactor gates' slow bias (vco.h); an fb crossing
// inside an interval is found by Newton on that integral and becomes an event.
#pragma once
#include <cmath>
#include <functional>
#include <memory>
#include <queue>
#include <vector>
#include "cp.h"
#include "div.h"
#include "hold.h"
#include "logic.h"
#include "lpf.h"
#include "params.h"
#include "pc.h"
#include "pfd.h"
#include "vco.h"
#include "win.h"

struct RunConfig {
  double fref = 150e6;
  double t_first_ref = 1e-9;     // first reference edge after reset release (t = 0)
  double osc_start = -1;         // < 0: osc.start_s of the corner
  double osc_phase0 = 0;         // divider phase at the oscillator's start, cycles (0 to 32)
  bool cold = true;              // filter from 0 V (supply and bias from zero) or from vmid
  bool use_logic = true;
  int force_band = -1, force_code = -1;  // without logic: controls forced (a code must be given)
  double hold_release = 0;       // without logic: hold = 1 until this time
  double tend = 60e-6;
  double stop_after_lock = -1;   // > 0: stop once lock has been high this long
  double freq_step_after_lock = -1;   // > 0: after lock has been high this long, step fref
  double freq_step_ratio = 1;    // new fref / old
  double tend_after_step = 10e-6;  // the run ends this long after the step
  double delay_step_at = -1;     // >= 0: reference edges from this time on are delayed
  double delay_step = 100e-12;
  bool stop_on_release = false;  // stop at the first hold release (band search only)
  double phase_at_hold = -1;     // >= 0: when hold engages after the reference step, the divider's
                                 // phase is set to this (cycles): the R6 runs' release phase
  // The reference stops (the architecture, Figures, model.ref_loss_us): after lock has been high
  // ref_stop_after_lock, at the first reference rising edge that leaves clk at level ref_stop_clk
  // (-1: any), the reference stops. Held high, that rising edge is its last edge; held low, the
  // falling edge half a period later is. Its return's first edge comes ref_stop_for after its last
  // edge (held high: a falling edge, the rising edge half a period after it; held low: a rising
  // edge), and the run ends tend_after_return after the return.
  double ref_stop_after_lock = -1;  // > 0: stop the reference once lock has been high this long
  bool ref_stop_high = false;
  int ref_stop_clk = -1;
  double ref_stop_for = 20e-6;
  double tend_after_return = 25e-6;
};

struct Record {
  std::vector<double> ref_t, ref_vt, ref_period;  // reference edges, vtune just before, period then
  std::vector<char> ref_lock, ref_hold;
  std::vector<int> ref_band;
  std::vector<double> fb_t;
  std::vector<double> lock_rise, lock_fall, hold_fall, hold_rise;
  std::vector<std::pair<double, int>> band_changes;
  double t_step = -1, tend = 0;
  // the reference stop: its last rising edge, its last edge, its return's first edge (-1: none);
  // the band and clk level at the stop; vtune's extremes while it was stopped
  double t_ref_last_rise = -1, t_ref_last = -1, t_ref_return = -1;
  int stop_band = -1;
  bool stop_clk = false;
  double stop_vt_min = 1e9, stop_vt_max = -1e9;
};

struct Loop {
  const Params& p;
  RunConfig cfg;
  HoldSwitch hs;
  LoopFilter lpf;
  ChargePump cp;
  Detector det;
  Oscillator osc;
  Divider div;
  WindowComparator win;
  PhaseCheck pc;
  std::unique_ptr<Logic> logic;
  Record rec;
  // While a pump switch is on, its current (a function of vctrl) is linearised about vctrl at the
  // interval's start (lpf.h) and re-evaluated at least every dv_pump of vctrl's movement (the pump
  // current alone on C2), within min and max steps.
  double dv_pump = 5e-3, min_pump_step = 1e-12, max_pump_step = 0.5e-9;
  double bias_ready;

  enum Kind { REF, FB, PFD_REF, PFD_FB, PFD_RESET, PC_UP, PC_DN, WIN_OUT, OSC_START, HOLD_RELEASE, STOP };
  struct Ev { double t; long seq; Kind k; unsigned id; bool a, b; };
  struct Later { bool operator()(const Ev& x, const Ev& y) const { return x.t > y.t || (x.t == y.t && x.seq > y.seq); } };
  std::priority_queue<Ev, std::vector<Ev>, Later> q;
  long seq = 0;
  double t = 0, tref;
  bool hold = true, clk = false, osc_on = false, lock = false, pe_clr = false;
  bool win_lo_out = false, win_hi_out = false;
  int code = 7, band = 0;
  bool stepped = false, delay_stepped = false, ref_stopped = false;
  double lock_since = -1, stop_time;
  bool done = false;

  Loop(const Params& prm, const RunConfig& c)
      : p(prm), cfg(c), hs(prm), lpf(prm, hs), cp(prm), det(prm), osc(prm), div(prm), win(prm), pc(prm),
        bias_ready(prm.get("bias.ready_s")) {
    tref = 1 / cfg.fref;
    if (cfg.use_logic) {
      logic.reset(new Logic);
      logic->reset(true);
      apply_logic();
    } else {
      band = cfg.force_band;
      code = cfg.force_code;
      if (code < 0 || code > 15) throw std::runtime_error("loop without logic: no pump code forced");
      hold = true;
      osc.band = band;
    }
    det.calibrate(cp, hs.vmid, code, tref);
    if (!cfg.cold) lpf.x = {hs.vmid, hs.vmid, hs.vmid};
    osc.vs = lpf.vt();  // the varactor gates at rest on the filter's starting vtune
    push(cfg.t_first_ref, REF);
    push(cfg.osc_start < 0 ? osc.start_s : cfg.osc_start, OSC_START);
    stop_time = cfg.tend;
    push(cfg.tend, STOP);
    if (!cfg.use_logic) push(cfg.hold_release, HOLD_RELEASE);
  }
  void push(double te, Kind k, unsigned id = 0, bool a = false, bool b = false) { q.push({te, seq++, k, id, a, b}); }

  // vmid before the bias is ready: the model takes it as 0 V (supply and bias from zero), then
  // hold.vmid from bias.ready_s on
  void bias_update() { lpf.vmid = (t >= bias_ready || !cfg.cold) ? hs.vmid : 0.0; }

  void apply_logic() {
    bool h = logic->hold();
    if (h != hold) {
      (h ? rec.hold_rise : rec.hold_fall).push_back(t);
      if (!h && cfg.stop_on_release) done = true;
      if (h && cfg.phase_at_hold >= 0 && rec.t_step >= 0) div.phase = cfg.phase_at_hold;
      hold = h;
      if (hold) det.reset();
    }
    if (logic->band() != band || rec.ref_t.empty()) {
      if (logic->band() != band && t > 0) rec.band_changes.push_back({t, logic->band()});
      band = logic->band();
      osc.band = band;
    }
    code = logic->icp();
    bool l = logic->lock();
    if (l != lock) { (l ? rec.lock_rise : rec.lock_fall).push_back(t); lock = l; lock_since = l ? t : -1; }
    pe_clr = logic->pe_clr();
    if (pe_clr && pc.pe_wide) { pc.clear(true); logic->inputs(win_lo_out, win_hi_out, pc.pe_wide); apply_logic(); }
  }

  // advance the continuous state toward te; returns false if stopped early at an fb crossing
  bool advance_to(double te) {
    while (t < te) {
      bias_update();
      double h = te - t;
      bool pumping = !hold && (det.up || det.dn);
      double i = hold ? cp.leak : cp.current(det.up, det.dn, lpf.vc(), code), di_dv = 0;
      if (pumping) {
        h = std::min(h, std::max(min_pump_step, std::min(max_pump_step, dv_pump * lpf.c2 / std::fabs(i))));
        const double dv = 1e-3;  // the pump table's local slope
        di_dv = (cp.current(det.up, det.dn, lpf.vc() + dv, code) - cp.current(det.up, det.dn, lpf.vc() - dv, code)) / (2 * dv);
      }
      if (t < bias_ready && cfg.cold) h = std::min(h, bias_ready - t);
      auto tr = lpf.traj(i, hold, di_dv);
      if (osc_on) {
        double dphi = osc.phase(tr, h);
        if (div.phase + dphi >= Divider::N) {
          double tau = osc.time_to(tr, Divider::N - div.phase, h);
          osc.advance(tr, tau);
          lpf.advance(tr, tau);
          t += tau;
          div.phase = 0;
          push(t + div.delay_s, FB);
          sense();
          return false;
        }
        div.phase += dphi;
      }
      osc.advance(tr, h);  // the varactor gates follow vtune whether or not the tank runs
      lpf.advance(tr, h);
      t += h;
      sense();
    }
    t = te;
    return true;
  }
  void sense() {
    if (ref_stopped && t < rec.t_ref_return) {
      rec.stop_vt_min = std::min(rec.stop_vt_min, lpf.vt());
      rec.stop_vt_max = std::max(rec.stop_vt_max, lpf.vt());
    }
    if (win.sense(lpf.vt())) push(t + win.delay_s, WIN_OUT, 0, win.lo_state, win.hi_state);
  }
  void to_logic_inputs() { if (logic) { logic->inputs(win_lo_out, win_hi_out, pc.pe_wide); apply_logic(); } }

  void run() {
    if (logic) { logic->reset(false); apply_logic(); }  // reset release at t = 0
    while (!q.empty()) {
      Ev e = q.top();
      if (!advance_to(e.t)) continue;
      q.pop();
      switch (e.k) {
        case STOP: if (t >= stop_time) { rec.tend = t; return; } break;
        case REF: {
          rec.ref_t.push_back(t);
          rec.ref_vt.push_back(lpf.vt());
          rec.ref_period.push_back(tref);
          rec.ref_lock.push_back(lock);
          rec.ref_hold.push_back(hold);
          rec.ref_band.push_back(band);
          clk = !clk;
          if (logic) { logic->clk(clk); apply_logic(); }
          push(t + det.ref_delay(), PFD_REF);
          if (cfg.stop_after_lock > 0 && lock && t - lock_since >= cfg.stop_after_lock) { rec.tend = t; return; }
          if (cfg.freq_step_after_lock > 0 && !stepped && lock && t - lock_since >= cfg.freq_step_after_lock) {
            stepped = true;
            rec.t_step = t;
            tref /= cfg.freq_step_ratio;
            stop_time = t + cfg.tend_after_step;
            push(stop_time, STOP);
          }
          double tn = t + tref;
          if (cfg.ref_stop_after_lock > 0 && !ref_stopped && lock && t - lock_since >= cfg.ref_stop_after_lock &&
              (cfg.ref_stop_clk < 0 || int(clk) == cfg.ref_stop_clk)) {
            ref_stopped = true;
            rec.t_ref_last_rise = t;
            rec.t_ref_last = cfg.ref_stop_high ? t : t + 0.5 * tref;
            rec.t_ref_return = rec.t_ref_last + cfg.ref_stop_for;
            rec.stop_band = band;
            rec.stop_clk = clk;
            tn = cfg.ref_stop_high ? rec.t_ref_return + 0.5 * tref : rec.t_ref_return;
            stop_time = rec.t_ref_return + cfg.tend_after_return;
            push(stop_time, STOP);
          }
          if (cfg.delay_step_at >= 0 && !delay_stepped && tn >= cfg.delay_step_at) { delay_stepped = true; tn += cfg.delay_step; rec.t_step = tn; }
          push(tn, REF);
          break;
        }
        case FB:
          rec.fb_t.push_back(t);
          div.fb_half = !div.fb_half;
          if (logic) { logic->fb_half(div.fb_half); apply_logic(); }
          push(t + det.fb_delay(), PFD_FB);
          break;
        case PFD_REF:
          if (hold) break;
          { bool was = det.up; if (det.ref_edge(hold)) push(t + det.reset_s, PFD_RESET);
            if (!was && det.up) push(t + pc.width_s, PC_UP, det.up_id); }
          break;
        case PFD_FB:
          if (hold) break;
          { bool was = det.dn; if (det.fb_edge(hold)) push(t + det.reset_s, PFD_RESET);
            if (!was && det.dn) push(t + pc.width_s, PC_DN, det.dn_id); }
          break;
        case PFD_RESET: det.reset(); break;
        case PC_UP: pc.check(det.up && det.up_id == e.id, pe_clr); to_logic_inputs(); break;
        case PC_DN: pc.check(det.dn && det.dn_id == e.id, pe_clr); to_logic_inputs(); break;
        case WIN_OUT: win_lo_out = e.a; win_hi_out = e.b; to_logic_inputs(); break;
        case OSC_START: osc_on = true; div.phase = cfg.osc_phase0; break;
        case HOLD_RELEASE: hold = false; rec.hold_fall.push_back(t); break;
      }
      if (done) { rec.tend = t; return; }
    }
  }
};
