// div.h: the divider chain, N = 32, and fb/2. An fb rising edge leaves div.delay_s after the
// oscillator's phase passes each multiple of 32 cycles; fb_half toggles on each fb rising edge,
// so its two edges are the fb edges the logic counts.
#pragma once
#include "params.h"

struct Divider {
  static constexpr int N = 32;
  double delay_s;
  double phase = 0;  // oscillator cycles since the last fb crossing, 0 to N
  bool fb_half = false;
  explicit Divider(const Params& p) : delay_s(p.get("div.delay_s")) {}
};
