// cp.h: the charge pump. Up sources Iup(vctrl) into vctrl, down sinks Idn(vctrl), both from the
// fitted tables (cp.vc, cp.iup, cp.idn at code cp.code_fit) scaled by cp.code_gain[code] /
// cp.code_gain[cp.code_fit]; cp.leak flows into vctrl always (measured at vmid, taken constant).
// Of a pulse's charge only the share cp.share stays on the filter: the bank drains are switched
// onto vctrl with it, ride on its step and take the rest back to dump after the pulse (measured
// as the pump's charge slope on the real filter over the slope with vctrl held).
//   I = leak + share*(up*Iup(vc)*k(code) - dn*Idn(vc)*k(code))
// Outside the table the current falls linearly from its end value to zero at the rail it is
// drawn from (up: vdd, down: 0 V), so the pump cannot drive vctrl past a rail.
#pragma once
#include <stdexcept>
#include "params.h"

struct ChargePump {
  std::vector<double> vc, iup, idn, gain;
  double leak, vdd, share;
  int code_fit;
  explicit ChargePump(const Params& p)
      : vc(p.vec("cp.vc")), iup(p.vec("cp.iup")), idn(p.vec("cp.idn")), gain(p.vec("cp.code_gain")),
        leak(p.get("cp.leak")), vdd(p.get("vdd")), share(p.get("cp.share")),
        code_fit(int(p.get("cp.code_fit"))) {
    if (!(share > 0 && share <= 1.2)) throw std::runtime_error("cp.share out of range");
    if (iup.size() != vc.size() || idn.size() != vc.size() || vc.size() < 2)
      throw std::runtime_error("cp.vc, cp.iup, cp.idn: lengths differ or under 2 points");
    if (gain.size() != 16) throw std::runtime_error("cp.code_gain: 16 values expected");
  }
  double k(int code) const { return gain.at(code) / gain.at(code_fit); }
  double Iup(double v, int code) const {
    double i;
    if (v > vc.back()) i = iup.back() * std::max(0.0, (vdd - v) / (vdd - vc.back()));
    else if (v < vc.front()) i = iup.front();
    else i = interp(vc, iup, v);
    return share * i * k(code);
  }
  double Idn(double v, int code) const {
    double i;
    if (v < vc.front()) i = idn.front() * std::max(0.0, v / vc.front());
    else if (v > vc.back()) i = idn.back();
    else i = interp(vc, idn, v);
    return share * i * k(code);
  }
  double current(bool up, bool dn, double v, int code) const {
    return leak + (up ? Iup(v, code) : 0.0) - (dn ? Idn(v, code) : 0.0);
  }
  // the loop's gain current at a lock point: mean of up and down, as it reaches the filter
  double Icp(double v, int code) const { return 0.5 * (Iup(v, code) + Idn(v, code)); }
};
