// pc.h: the phase check latch (review L7). pe_wide is set when up or dn stays high longer than
// pc.width_s (each pulse is checked pc.width_s after it starts), and cleared while the logic's
// pe_clr is high (the clear wins).
#pragma once
#include "params.h"

struct PhaseCheck {
  double width_s;
  bool pe_wide = false;
  explicit PhaseCheck(const Params& p) : width_s(p.get("pc.width_s")) {}
  void check(bool still_high, bool pe_clr) { if (still_high && !pe_clr) pe_wide = true; }
  void clear(bool pe_clr) { if (pe_clr) pe_wide = false; }
};
