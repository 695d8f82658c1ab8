// logic.cpp: the Verilated pll_ctrl behind logic.h.
#include "logic.h"
#include "Vpll_ctrl.h"
#include "verilated.h"

struct Logic::Impl {
  VerilatedContext ctx;
  Vpll_ctrl top{&ctx};
};

Logic::Logic() : d(new Impl) {
  d->top.clk = 0;
  d->top.rst_n = 1;
  d->top.fb_half = 0;
  d->top.win_lo = 0;
  d->top.win_hi = 0;
  d->top.pe_wide = 0;
  d->top.reg_we = 0;
  d->top.reg_addr = 0;
  d->top.reg_wdata = 0;
  d->top.eval();
}
Logic::~Logic() { d->top.final(); }
// Asserting reset: a falling edge of rst_n (the asynchronous reset of the flip-flops on it), then
// two clk cycles with rst_n low, so that flip-flops reset through an internal reset (rst_n through
// two flip-flops) are reset too: a two-state simulator powers that internal reset up at 0 and
// would otherwise see no edge of it.
void Logic::reset(bool asserted) {
  if (asserted) {
    d->top.rst_n = 1; d->top.eval();
    d->top.rst_n = 0; d->top.eval();
    for (int i = 0; i < 2; ++i) { d->top.clk = 1; d->top.eval(); d->top.clk = 0; d->top.eval(); }
  } else {
    d->top.rst_n = 1;
    d->top.eval();
  }
}
void Logic::clk(bool level) {
  bool wrote = false;
  if (level && !d->top.clk && !writes.empty()) {
    d->top.reg_we = 1;
    d->top.reg_addr = writes.front().first;
    d->top.reg_wdata = writes.front().second;
    writes.pop_front();
    wrote = true;
  }
  d->top.clk = level;
  d->top.eval();
  if (wrote) { d->top.reg_we = 0; d->top.eval(); }
}
void Logic::fb_half(bool level) { d->top.fb_half = level; d->top.eval(); }
void Logic::inputs(bool lo, bool hi, bool pe) {
  d->top.win_lo = lo; d->top.win_hi = hi; d->top.pe_wide = pe; d->top.eval();
}
int Logic::read(int addr) { d->top.reg_addr = addr; d->top.eval(); return d->top.reg_rdata; }
int Logic::band() const { return d->top.band; }
bool Logic::hold() const { return d->top.hold; }
int Logic::icp() const { return d->top.icp; }
bool Logic::lock() const { return d->top.lock; }
bool Logic::pe_clr() const { return d->top.pe_clr; }
