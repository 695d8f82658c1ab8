// power_tb.cpp: the locked state's activity of pll_ctrl, for the logic's power estimate
// (benches/logic_power.py; the architecture, Figures: loop.power_mw).
//
// pll_ctrl (Verilated, with tracing) in the logic bench's behavioural loop (loop.h), driven as
// that bench drives it: the tt oscillator law, phase-check width and detector reset pulse (its tt
// corner), fref FREF (default 150 MHz; the estimate runs it at 153.75 MHz, the highest
// reference), seed 77 as its cold-lock case. Reset, bias wait, band search, release, lock; SETTLE clk cycles after lock
// rises, the dump starts at a clk rising edge and holds every clk and fb_half edge (and so every
// register change) of the next CYCLES clk cycles, in femtoseconds from that edge; it ends at the
// clk rising edge CYCLES later, so the file lasts exactly CYCLES clk periods.
//
//   power_tb VCD CYCLES [FREF]  writes VCD; prints `name = number` lines; exits 1 if the loop does
//                            not lock within 40 us or lock falls during the dump
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include "verilated.h"
#include "verilated_vcd_c.h"
#include "loop.h"

static const long SETTLE = 64;   // clk cycles in lock before the dump starts

int main(int argc, char** argv) {
  if (argc < 3) { std::fprintf(stderr, "usage: power_tb VCD CYCLES [FREF]\n"); return 2; }
  const char* vcd = argv[1];
  const long cycles = std::atol(argv[2]);
  const double fref = argc > 3 ? std::atof(argv[3]) : 150e6;
  if (!(fref >= 146e6 && fref <= 154e6)) { std::fprintf(stderr, "power_tb: FREF outside 146.25 to 153.75 MHz\n"); return 2; }
  if (cycles < 1) { std::fprintf(stderr, "power_tb: CYCLES must be 1 or more\n"); return 2; }

  auto ctx = std::make_unique<VerilatedContext>();
  ctx->traceEverOn(true);
  auto dut = std::make_unique<Vpll_ctrl>(ctx.get());
  // the logic bench's tt law, the pump's share on the filter, the phase check's width and the
  // detector's reset pulse at tt (loop.h; tb_pll_ctrl.cpp names their run)
  Corner tt{"tt", 4.369e9, 5.262e9, 128e6, 0.616, 1.0145e-9, 297.4e-12};
  tt.fit();
  Loop L(dut.get(), tt, fref, 77);

  VerilatedVcdC tfp;
  long lock_cyc = -1, start_cyc = -1;
  bool start = false, stop = false, tracing = false, done = false;
  double t0 = 0;
  uint64_t last = 0;
  long unlocked = 0;
  L.on_cycle = [&](Loop& l) {
    if (lock_cyc < 0 && l.dut->lock) { lock_cyc = l.cyc; start_cyc = l.cyc + SETTLE; }
    if (start_cyc >= 0 && l.cyc == start_cyc && !tracing && !done) start = true;
    if (tracing) {
      if (!l.dut->lock) unlocked++;
      if (l.cyc == start_cyc + cycles) stop = true;
    }
  };
  L.on_edge = [&](double te) {
    if (start) {
      dut->trace(&tfp, 99);
      tfp.set_time_unit("1fs");
      tfp.set_time_resolution("1fs");
      tfp.open(vcd);
      if (!tfp.isOpen()) { std::fprintf(stderr, "power_tb: cannot open %s\n", vcd); std::exit(1); }
      t0 = te;
      tfp.dump(0);
      last = 0;
      start = false;
      tracing = true;
      return;
    }
    if (!tracing) return;
    // strictly increasing times: two edges in the same femtosecond would drop a dump
    uint64_t fs = (uint64_t)((te - t0) * 1e15 + 0.5);
    if (fs <= last) fs = last + 1;
    tfp.dump(fs);
    last = fs;
    if (stop) { tfp.close(); tracing = false; stop = false; done = true; }
  };
  while (!done) {
    L.period();
    if (lock_cyc < 0 && L.us() > 40.0) {
      std::fprintf(stderr, "power_tb: no lock within 40 us of reset release\n");
      return 1;
    }
  }
  std::printf("lock_cycle = %ld\n", lock_cyc);
  std::printf("lock_us = %.4f\n", lock_cyc * 2.0 / fref * 1e6);
  std::printf("fref_mhz = %.4f\n", fref * 1e-6);
  std::printf("dump_start_cycle = %ld\n", start_cyc);
  std::printf("dump_cycles = %ld\n", cycles);
  std::printf("dump_ns = %.3f\n", last * 1e-6);
  std::printf("dump_band = %d\n", (int)dut->band);
  std::printf("dump_unlocked_cycles = %ld\n", unlocked);
  if (unlocked) {
    std::fprintf(stderr, "power_tb: lock low in %ld of the dump's cycles\n", unlocked);
    return 1;
  }
  return 0;
}
