// pfd.h: the TSPC phase-frequency detector. A ref rising edge sets up, an fb rising edge sets dn;
// when both are set they clear together pfd.reset_s later (the reset pulse: with coincident edges
// up and dn are each pfd.reset_s wide). The pump switches pfd.delay_s after each input edge: both
// inputs are delayed by it. hold = 1 holds both cleared.
// Static offset: with the pump tables, the reset pulse and the leak, the pump's net charge over a
// reference cycle at vmid is zero at a phase error e0 (fb edge minus ref edge)
//   fb late  (e > 0): Iup (e + tr) - Idn tr + leak T = 0
//   fb early (e < 0): Iup tr - Idn (tr - e) + leak T = 0
// The measured offset pfd.offset_s is reproduced by a skew of one input, skew = e0 - offset_s
// (positive: the fb input is delayed by it; negative: the ref input by its magnitude).
#pragma once
#include "cp.h"
#include "params.h"

struct Detector {
  double reset_s, delay_s, offset_s, skew_fb = 0, skew_ref = 0;
  bool up = false, dn = false;
  bool reset_pending = false;
  unsigned up_id = 0, dn_id = 0;  // pulse counters, for the phase check

  explicit Detector(const Params& p)
      : reset_s(p.get("pfd.reset_s")), delay_s(p.get("pfd.delay_s")), offset_s(p.get("pfd.offset_s")) {}

  static double zero_charge_offset(double iup, double idn, double leak, double tr, double tref) {
    double e = (idn * tr - iup * tr - leak * tref) / iup;  // fb late branch
    if (e >= 0) return e;
    return (idn * tr - iup * tr - leak * tref) / idn;      // fb early branch
  }
  void calibrate(const ChargePump& cp, double vmid, int code, double tref) {
    double e0 = zero_charge_offset(cp.Iup(vmid, code), cp.Idn(vmid, code), cp.leak, reset_s, tref);
    double skew = e0 - offset_s;
    skew_fb = skew > 0 ? skew : 0;
    skew_ref = skew < 0 ? -skew : 0;
  }
  double ref_delay() const { return delay_s + skew_ref; }
  double fb_delay() const { return delay_s + skew_fb; }
  // input edges (already delayed); return true when both are set (schedule the reset)
  bool ref_edge(bool hold) {
    if (hold || reset_pending) return false;
    if (!up) { up = true; ++up_id; }
    return dn && (reset_pending = true);
  }
  bool fb_edge(bool hold) {
    if (hold || reset_pending) return false;
    if (!dn) { dn = true; ++dn_id; }
    return up && (reset_pending = true);
  }
  void reset() { up = dn = false; reset_pending = false; }
};
