// win.h: the window comparator on vtune, with hysteresis. Thresholds are named by the direction
// vtune moves when the output changes:
//   win_lo: 0 -> 1 when vtune falls below win.lo_fall, 1 -> 0 when it rises above win.lo_rise
//   win_hi: 0 -> 1 when vtune rises above win.hi_rise, 1 -> 0 when it falls below win.hi_fall
// Each output follows win.delay_s after the crossing. The model compares vtune at every event
// (reference, fb and pump edges: at most a half reference period apart), so a crossing is seen
// at most one event interval late.
#pragma once
#include "params.h"

struct WindowComparator {
  double lo_fall, lo_rise, hi_rise, hi_fall, delay_s;
  bool lo_state = false, hi_state = false;  // comparator decisions (before the delay)
  explicit WindowComparator(const Params& p)
      : lo_fall(p.get("win.lo_fall")), lo_rise(p.get("win.lo_rise")), hi_rise(p.get("win.hi_rise")),
        hi_fall(p.get("win.hi_fall")), delay_s(p.get("win.delay_s")) {}
  // returns true if a decision changed
  bool sense(double vt) {
    bool lo = lo_state ? !(vt > lo_rise) : (vt < lo_fall);
    bool hi = hi_state ? !(vt < hi_fall) : (vt > hi_rise);
    bool changed = lo != lo_state || hi != hi_state;
    lo_state = lo;
    hi_state = hi;
    return changed;
  }
};
