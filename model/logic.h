// logic.h: the Verilated pll_ctrl (the architecture, Logic), behind a plain interface so that the
// rest of the model does not see Verilator. Inputs are set, then eval() runs the logic; the
// register port writes on the next rising clk edge.
#pragma once
#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

class Logic {
 public:
  Logic();
  ~Logic();
  void reset(bool asserted);                  // rst_n = !asserted, then eval
  void clk(bool level);                       // clk = level, then eval (a queued write goes with a rising edge)
  void fb_half(bool level);                   // fb_half = level, then eval
  void inputs(bool win_lo, bool win_hi, bool pe_wide);  // async inputs, then eval
  void write(int addr, int data) { writes.push_back({addr, data}); }
  int read(int addr);                         // combinational read of reg_addr
  int band() const;
  bool hold() const;
  int icp() const;
  bool lock() const;
  bool pe_clr() const;
 private:
  struct Impl;
  std::unique_ptr<Impl> d;
  std::deque<std::pair<int, int>> writes;
};
