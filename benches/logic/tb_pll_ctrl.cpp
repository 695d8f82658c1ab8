// tb_pll_ctrl.cpp: the logic bench. pll_ctrl (Verilated) against the behavioural loop of loop.h.
// Prints one line per case, `case NAME: pass|MISS detail`, then `failures = N`. Fixed seeds.
// Cases: the design review's R1 and R6, the review L7 with the second review's rule 1 (pump dead),
// rule 3 (five reference edges dropped), lock from cold and relock, and each bad input.
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>
#include <algorithm>
#include <memory>
#include "verilated.h"
#include "loop.h"

static VerilatedContext* ctx;
static int failures = 0;
// The phase check's set width (row phase_check_width, bench pcheck: pcheck.width_ns) and the
// detector's reset pulse (bench pfdcp: reset_ps, the loop model's pfd.reset_s) at each corner,
// both from the CI run of commit 9d8f4d9 (the datasheet's tables): the latch sets at a phase
// error of width - reset, 0.717 ns (tt), 0.800 ns (slow), 0.625 ns (fast), as in the loop model.
static Corner corners[3] = {
  {"tt", 4.369e9, 5.262e9, 128e6, 0.616, 1.0145e-9, 297.4e-12},
  {"slow", 4.156e9, 5.059e9, 129e6, 0.636, 1.1809e-9, 380.7e-12},
  {"fast", 4.582e9, 5.450e9, 122e6, 0.569, 0.85489e-9, 229.7e-12},
};
static const double CLK_146 = 2.0 / 146.25e6;     // clk period at the lowest reference, 13.68 ns
static const long BUDGET_CYC = 1827;              // 25 us in those cycles (the architecture, Budgets)

static void report(const char* name, bool pass, const std::string& detail) {
  std::printf("case %s: %s %s\n", name, pass ? "pass" : "MISS", detail.c_str());
  std::fflush(stdout);
  if (!pass) failures++;
}

// what a run saw, cycle by cycle
struct Trace {
  long search_cyc = 0, first_search_cyc = 0;  // cycles in S_SEARCH (all; the first search)
  int searches = 0, steps = 0, releases = 0;
  int prev_st = -1;
  long release_cyc = -1;       // first cycle of the first S_RUN
  int band_at_release = -1;
  long lock_rise = -1;         // first cycle with lock high
  double lock_rise_us = -1;
  long lock_cycles = 0;        // cycles with lock high
  int lock_falls = 0;
  bool prev_lock = false;
  std::vector<int> bands;      // band in use at each cycle
  std::vector<char> locks;
  std::vector<char> sts;
  double pulse_at_lock = 0;    // detector pulse (s) when lock first rose
  bool icp_ok = true; int icp_want = -1;
  void on(Loop& L) {
    int st = L.st();
    if (st == S_SEARCH) { search_cyc++; if (searches <= 1) first_search_cyc++; }
    if (st != prev_st) {
      if (st == S_SEARCH) searches++;
      if (st == S_STEP) steps++;
      if (st == S_RUN) { releases++; if (release_cyc < 0) { release_cyc = L.cyc; band_at_release = L.dut->band; } }
    }
    prev_st = st;
    bool lk = L.dut->lock;
    if (lk && lock_rise < 0) { lock_rise = L.cyc; lock_rise_us = L.us(); pulse_at_lock = std::fabs(L.last_pulse); }
    if (lk) lock_cycles++;
    if (prev_lock && !lk) lock_falls++;
    prev_lock = lk;
    bands.push_back(L.dut->band); locks.push_back(lk); sts.push_back((char)st);
    if (icp_want >= 0 && L.dut->icp != icp_want) icp_ok = false;
  }
  int band_changes_from(long c0) const {
    int n = 0;
    for (long c = std::max(1L, c0); c < (long)bands.size(); c++) if (bands[c] != bands[c - 1]) n++;
    return n;
  }
  int count_st_from(long c0, int s) const {  // entries into state s from cycle c0
    int n = 0;
    for (long c = std::max(1L, c0); c < (long)sts.size(); c++) if (sts[c] == s && sts[c - 1] != s) n++;
    return n;
  }
};

struct Bench {
  std::unique_ptr<Vpll_ctrl> dut;
  std::unique_ptr<Loop> L;
  Trace tr;
  Bench(const Corner& c, double fref, uint64_t seed) {
    dut.reset(new Vpll_ctrl{ctx});
    L.reset(new Loop(dut.get(), c, fref, seed));
    L->on_cycle = [this](Loop& l) { tr.on(l); };
  }
  // run until lock rises or the time limit (us after reset release)
  bool run_to_lock(double limit_us) {
    while (L->us() < limit_us || !L->rst_n) { L->period(); if (tr.lock_rise >= 0) return true; }
    return false;
  }
  void run_until(double us_after_reset) { while (L->us() < us_after_reset || !L->rst_n) L->period(); }
  void run_us(double u) { L->run_us(u); }
  int read(int a) { return L->read(a); }
};

static char buf[512];

// ---------------------------------------------------------------------------------------------
// R1: band search over the reference range at each corner, random counter phases
static void case_r1() {
  int runs = 0, off1 = 0, bad = 0; long maxc = 0; std::string worst;
  for (auto& c : corners) {
    std::vector<double> fr;
    for (int k = 0; k <= 50; k++) fr.push_back(146.25e6 * std::pow(1.001, k));
    fr.push_back(153.75e6);
    int seed = 0;
    for (double f : fr) for (int s = 0; s < 3; s++) {
      Bench b(c, f, 1000 + seed++);
      while (b.tr.release_cyc < 0 && b.L->cyc < 4000) b.L->period();
      runs++;
      int nb = c.nearest(f), kb = b.tr.band_at_release;
      long cy = b.tr.first_search_cyc;
      maxc = std::max(maxc, cy);
      if (kb != nb) off1++;
      if (kb < 0 || std::abs(kb - nb) > 1 || cy > 1000) {
        bad++;
        if (worst.empty()) { std::snprintf(buf, sizeof buf, "; first miss %s %.4f MHz kept %d nearest %d in %ld cycles", c.name, f / 1e6, kb, nb, cy); worst = buf; }
      }
    }
  }
  std::snprintf(buf, sizeof buf, "%d searches (3 corners, 52 references 146.25 to 153.75 MHz, 3 phases each): "
                "kept code the nearest in %d, one off in %d, further or over 1000 cycles in %d; search cycles max %ld (limit 1000)%s",
                runs, runs - off1, off1 - bad, bad, maxc, worst.c_str());
  report("R1", bad == 0 && maxc <= 1000, buf);
}

// ---------------------------------------------------------------------------------------------
// lock from cold, within 25 us in cycles at 146.25 MHz; genuine (detector pulse small at lock)
static void case_cold() {
  bool ok = true; std::string d; double worst_us = 0; long worst_c = 0;
  for (auto& c : corners) for (double f : {146.25e6, 150e6, 153.75e6}) {
    Bench b(c, f, 77);
    b.run_to_lock(40);
    long lc = b.tr.lock_rise;
    bool good = lc >= 0 && lc <= BUDGET_CYC && b.tr.pulse_at_lock < 20e-12 &&
                b.tr.band_at_release >= 0 && std::abs(b.tr.band_at_release - c.nearest(f)) <= 1;
    if (!good) ok = false;
    if (lc > worst_c) { worst_c = lc; worst_us = b.tr.lock_rise_us; }
    std::snprintf(buf, sizeof buf, " %s@%.2f:%ld(%ld after release)", c.name, f / 1e6, lc, lc - b.tr.release_cyc); d += buf;
    if (!good) { std::snprintf(buf, sizeof buf, "(pulse %.0f ps)", b.tr.pulse_at_lock * 1e12); d += buf; }
  }
  std::snprintf(buf, sizeof buf, "lock cycles from reset release (limit %ld, 25 us at 146.25 MHz), detector pulse under 20 ps at lock;"
                " worst %ld cycles (%.1f us):", BUDGET_CYC, worst_c, worst_us);
  report("lock_from_cold", ok, std::string(buf) + d);
}

// relock after a +-0.5% reference step: band kept, no search, lock stays high
static void case_relock() {
  bool ok = true; std::string d; double maxpulse = 0;
  for (auto& c : corners) for (double sgn : {+1.0, -1.0}) {
    Bench b(c, 150e6, 78);
    if (!b.run_to_lock(40)) { ok = false; d += " no lock before the step;"; continue; }
    b.run_us(2);
    long c0 = b.L->cyc;
    b.L->max_pulse_since = 0;
    b.L->fref *= 1.0 + sgn * 0.005;
    b.run_us(15);
    int bc = b.tr.band_changes_from(c0), ns = b.tr.count_st_from(c0, S_SEARCH) + b.tr.count_st_from(c0, S_STEP);
    bool lock_end = b.dut->lock;
    int falls = 0; for (long k = c0; k < (long)b.tr.locks.size(); k++) if (k > 0 && b.tr.locks[k - 1] && !b.tr.locks[k]) falls++;
    maxpulse = std::max(maxpulse, b.L->max_pulse_since);
    bool good = bc == 0 && ns == 0 && lock_end && falls == 0;
    if (!good) ok = false;
    std::snprintf(buf, sizeof buf, " %s%+.1f%%: band changes %d, lock falls %d, peak pulse %.2f ns;", c.name, sgn * 0.5, bc, falls,
                  b.L->max_pulse_since * 1e9);
    d += buf;
  }
  report("relock_0.5pct", ok, "150 MHz, +-0.5% step 2 us into lock, 15 us watched:" + d);
}

// ---------------------------------------------------------------------------------------------
// R6: win_hi for 5, 20 and 60 cycles after a release (and after the 3 us blank): no band step;
// 80 cycles after the blank (past 1 us): one step, as designed
static void case_r6() {
  bool ok = true; std::string d;
  for (int when = 0; when < 2; when++) for (int n : {5, 20, 60, 80}) {
    if (when == 0 && n == 80) continue;
    Bench b(corners[0], 150e6, 90 + n);
    long rel = -1, start = -1;
    b.L->on_cycle = [&](Loop& l) {
      b.tr.on(l);
      if (rel < 0 && b.tr.release_cyc >= 0) { rel = b.tr.release_cyc; start = rel + (when ? 225 : 0); }
      if (start >= 0) l.force_whi = (l.cyc >= start && l.cyc < start + n) ? 1 : -1;
    };
    b.run_until(40);
    int steps = b.tr.count_st_from(0, S_STEP), searches = b.tr.searches;
    bool want_step = (n == 80);
    bool good = (steps == (want_step ? 1 : 0)) && searches == 1 && b.dut->lock;
    if (!good) ok = false;
    std::snprintf(buf, sizeof buf, " %ld cycles %s: steps %d, searches %d, lock %d;", (long)n,
                  when ? "at 3.1 us" : "at release", steps, searches, (int)b.dut->lock);
    d += buf;
  }
  report("R6", ok, "tt 150 MHz, win_hi forced (no step wanted under 73 cycles, one step at 80):" + d);
}

// ---------------------------------------------------------------------------------------------
// L7 / second review rule 1: pump dead after release, band residual 0.05, 0.15, 0.29%: lock low.
// Run at the narrowest and the widest set width that the phase_check cell measured over the five
// corners (row phase_check_width, benches/pcheck.sp): PC_NARROW_RUN and PC_WIDE_RUN name the runs;
// each with the detector's reset pulse at its own corner (fast 229.7 ps, slow 380.7 ps, bench
// pfdcp in the CI run of commit 9d8f4d9), so the latch sets at 0.625 and 0.800 ns of phase error.
static const double PC_NARROW = 0.85489e-9, PC_NARROW_RESET = 229.7e-12;
static const char* PC_NARROW_RUN = "fast, signoff sim signoff/powlo.toml pcheck --corner fast, 21 Dec 2026 20:40";
static const double PC_WIDE = 1.1809e-9, PC_WIDE_RESET = 380.7e-12;
static const char* PC_WIDE_RUN = "slow, signoff sim signoff/powlo.toml pcheck --corner slow, 21 Dec 2026 20:39";
static void case_pumpdead() {
  bool ok = true; int runs = 0, bad = 0; std::string d;
  for (double w : {PC_NARROW, PC_WIDE})
  for (auto& c : corners) for (double r : {0.0005, 0.0015, 0.0029}) for (double sgn : {+1.0, -1.0}) for (int s = 0; s < 3; s++) {
    int b0 = c.nearest(150e6);
    double f = c.f(b0, 0.9) * (1.0 + sgn * r) / 32.0;
    Bench b(c, f, 300 + s + runs % 54);
    b.L->pc_width = w;
    b.L->pfd_reset = (w == PC_NARROW) ? PC_NARROW_RESET : PC_WIDE_RESET;
    b.L->pump_dead = true;
    b.L->write(1, b0);
    b.L->write(0, 0x05);        // enable, band override: the band and its residual are fixed
    b.run_until(45);             // about 40 us after the first release
    runs++;
    if (b.tr.lock_cycles > 0 || b.tr.band_at_release != b0 || b.tr.releases < 2) {
      bad++;
      std::snprintf(buf, sizeof buf, " width %.3f ns %s %+.2f%% seed %d: lock high %ld cycles, band %d (set %d), releases %d;", w * 1e9, c.name, sgn * r * 100, s, b.tr.lock_cycles,
                    b.tr.band_at_release, b0, b.tr.releases);
      d += buf;
    }
  }
  ok = bad == 0;
  std::snprintf(buf, sizeof buf, "%d runs (phase check width %.3f ns, %s, reset pulse %.1f ps, and %.3f ns, %s, reset pulse %.1f ps; 3 corners, residual +-0.05/0.15/0.29%%, 3 phases), 45 us each: lock high in %d",
                runs, PC_NARROW * 1e9, PC_NARROW_RUN, PC_NARROW_RESET * 1e12, PC_WIDE * 1e9, PC_WIDE_RUN, PC_WIDE_RESET * 1e12, bad);
  report("L7_pump_dead", ok, buf + d);
}

// second review rule 3: five reference edges dropped while locked, comparator in range
static void case_drop5() {
  bool ok = true; std::string d;
  for (auto& c : corners) {
    Bench b(c, 150e6, 400);
    if (!b.run_to_lock(40)) { ok = false; d += " no lock;"; continue; }
    b.run_us(2);
    long c0 = b.L->cyc;
    double T = 1.0 / b.L->fref;
    b.L->ref_gaps.push_back({b.L->t + 0.5 * T, b.L->t + 5.5 * T});   // the next five edges
    double vmin = 9, vmax = 0; bool oor = false;
    long back = -1; double t0 = b.L->t;
    while (b.L->t - t0 < 20e-6) {
      b.L->period();
      vmin = std::min(vmin, b.L->v3); vmax = std::max(vmax, b.L->v3);
      if (b.L->wlo || b.L->whi) oor = true;
      if (b.L->cyc > c0 + 4 && back < 0 && b.dut->lock && b.tr.lock_falls > 0) back = b.L->cyc;
    }
    int bc = b.tr.band_changes_from(c0), ns = b.tr.count_st_from(c0, S_SEARCH), nst = b.tr.count_st_from(c0, S_STEP);
    bool good = b.dut->lock && bc == 0 && ns == 0 && nst == 0;
    if (!good) ok = false;
    std::snprintf(buf, sizeof buf, " %s: lock fell %d, back after %.2f us, band changes %d, searches %d, vtune %.2f to %.2f V%s;",
                  c.name, b.tr.lock_falls, back >= 0 ? (back - c0) * 2 * T * 1e6 : -1.0, bc, ns, vmin, vmax,
                  oor ? " (comparator tripped)" : "");
    d += buf;
  }
  report("rule3_drop5", ok, "150 MHz:" + d);
}

// ---------------------------------------------------------------------------------------------
// bad inputs
static void case_restart() {
  Bench b(corners[0], 150e6, 500);
  bool done = false;
  b.L->on_cycle = [&](Loop& l) {
    b.tr.on(l);
    if (!done && b.tr.first_search_cyc == 300) { l.write(0, 0x03); done = true; }
  };
  b.run_until(50);
  int nb = corners[0].nearest(150e6);
  bool good = done && b.tr.searches == 2 && b.dut->lock && std::abs(b.dut->band - nb) <= 1 && (b.read(3) & 0x10) == 0;
  std::snprintf(buf, sizeof buf, "tt 150 MHz, restart written 300 cycles into the search: searches %d, lock %d at %.1f us, band %d (nearest %d), lost_lock %d",
                b.tr.searches, (int)b.dut->lock, b.tr.lock_rise_us, (int)b.dut->band, nb, (b.read(3) >> 4) & 1);
  report("restart_in_search", good, buf);
}

static void case_regwrites() {
  Bench ref(corners[1], 151e6, 510);
  ref.run_to_lock(40);
  Bench b(corners[1], 151e6, 510);
  b.tr.icp_want = -1;
  long wcyc = -1;
  b.L->on_cycle = [&](Loop& l) {
    b.tr.on(l);
    long k = b.tr.first_search_cyc;
    if (b.tr.searches == 1 && l.st() == S_SEARCH) {
      if (k == 100) l.write(2, 9);
      if (k == 200) l.write(1, 3);
      if (k == 300) l.write(3, 0xff);
      if (k == 400) l.write(4, 0x1f);
      if (k == 500) l.write(0, 0x01);
    }
    if (k == 102 && wcyc < 0) { wcyc = l.cyc; b.tr.icp_want = 9; }
  };
  b.run_to_lock(40);
  b.run_us(2);
  bool good = b.tr.band_at_release == ref.tr.band_at_release && b.tr.lock_rise >= 0 && b.tr.icp_ok && b.dut->icp == 9 &&
              b.tr.searches == 1 && b.read(1) == 3;
  std::snprintf(buf, sizeof buf, "slow 151 MHz, writes to pump code, override value, status, band (read only) and ctrl during the search: "
                "band %d (undisturbed run %d), icp %d from the write on, lock at %.1f us, searches %d",
                b.tr.band_at_release, ref.tr.band_at_release, (int)b.dut->icp, b.tr.lock_rise_us, b.tr.searches);
  report("writes_in_search", good, buf);
}

static void case_override() {
  Bench b(corners[2], 150e6, 520);
  bool good = b.run_to_lock(40);
  b.run_us(2);
  int b0 = b.dut->band;
  long c0 = b.L->cyc;
  b.L->write(1, b0 + 1);
  b.L->write(0, 0x05);
  b.run_us(0.2);
  bool band_now = b.dut->band == b0 + 1, hold_now = b.dut->hold;
  bool changed = band_now && !b.dut->lock && hold_now;
  b.run_us(12);
  bool relocked = b.dut->lock && b.dut->band == b0 + 1 && b.tr.count_st_from(c0, S_SEARCH) == 0 && (b.read(3) & 0x10) == 0;
  long c1 = b.L->cyc;
  b.L->write(0, 0x01);
  b.run_us(25);
  bool back = b.dut->lock && b.dut->band == b0 && b.tr.count_st_from(c1, S_SEARCH) == 1;
  good = good && changed && relocked && back;
  std::snprintf(buf, sizeof buf, "fast 150 MHz, locked in band %d: override on to %d -> band changed at once %d, hold %d, lock again %d with no search and lost_lock clear;"
                " override off -> one search, band %d, lock %d",
                b0, b0 + 1, (int)band_now, (int)hold_now, (int)relocked, (int)b.dut->band, (int)b.dut->lock);
  report("override_locked", good, buf);
}

// pump codes 0 and 15 at the lowest, middle and highest reference, with the pump's measured share
// on the filter (loop.h): at code 0 (about 31 uA on the filter) the loop is slowest
static void case_pumpcode() {
  bool ok = true; std::string d;
  for (int code : {0, 15}) for (auto& c : corners) for (double f : {146.25e6, 150e6, 153.75e6}) {
    Bench b(c, f, 530 + code);
    b.L->write(2, code);
    bool lk = b.run_to_lock(60);
    b.tr.icp_want = code;
    b.run_us(3);
    bool good = lk && b.tr.icp_ok && b.dut->icp == code && b.tr.pulse_at_lock < 20e-12 && b.tr.searches == 1 &&
                b.tr.count_st_from(0, S_STEP) == 0 && b.dut->lock;
    if (!good) ok = false;
    std::snprintf(buf, sizeof buf, " code %d %s %.2f MHz: lock at %.1f us, pulse %.0f ps, steps %d, searches %d;", code, c.name,
                  f / 1e6, b.tr.lock_rise_us, b.tr.pulse_at_lock * 1e12, b.tr.count_st_from(0, S_STEP), b.tr.searches);
    d += buf;
  }
  report("pump_code_0_15", ok, "146.25, 150 and 153.75 MHz, icp output follows, the loop locks in the searched band, detector pulse under 20 ps at lock:" + d);
}

// a pump-code write in the running loop: read back at once, the icp output unchanged (no switch
// of the pump's units under current) and lock kept until the next hold, which takes it
static void case_pumpwrite() {
  Bench b(corners[0], 150e6, 580);
  bool lk = b.run_to_lock(40);
  b.run_us(1);
  int code0 = b.dut->icp;
  b.L->write(2, 5);
  bool icp_kept = true, lock_kept = true;
  double t1 = b.L->t + 5e-6;
  while (b.L->t < t1) { b.L->period(); if (b.dut->icp != code0) icp_kept = false; if (!b.dut->lock) lock_kept = false; }
  int rd = b.read(2);
  b.L->write(0, 0x03);                       // restart: a hold
  int icp_hold = -1; bool hold_seen = false;
  double t2 = b.L->t + 1e-6;
  while (b.L->t < t2) { b.L->period(); if (b.dut->hold) { hold_seen = true; icp_hold = b.dut->icp; } }
  bool good = lk && icp_kept && lock_kept && rd == 5 && hold_seen && icp_hold == 5;
  std::snprintf(buf, sizeof buf, "tt 150 MHz, locked, code 5 written: reads back %d, icp kept at %d for 5 us %d, lock kept %d; at the next hold (restart) icp %d",
                rd, code0, (int)icp_kept, (int)lock_kept, icp_hold);
  report("pump_code_write_running", good, buf);
}

static void case_refstop() {
  bool ok = true; std::string d;
  {  // locked, the reference stops 5 us
    Bench b(corners[0], 150e6, 540);
    b.run_to_lock(40);
    b.run_us(2);
    long c0 = b.L->cyc;
    b.L->ref_gaps.push_back({b.L->t + 1e-9, b.L->t + 5e-6});
    b.run_us(5);
    double v_after = b.L->v3;
    b.run_us(20);
    int st3 = b.read(3);
    bool good = b.dut->lock && (st3 & 0x80) && (st3 & 0x10) && b.tr.count_st_from(c0, S_SEARCH) == 0;
    if (!good) ok = false;
    std::snprintf(buf, sizeof buf, " locked, 5 us stop: vtune %.2f V on return, lock %d after 20 us, ref_gap %d, lost_lock %d, band changes %d, searches %d;",
                  v_after, (int)b.dut->lock, (st3 >> 7) & 1, (st3 >> 4) & 1, b.tr.band_changes_from(c0), b.tr.count_st_from(c0, S_SEARCH));
    d += buf;
  }
  {  // in the search, the reference stops 3 us
    Bench r(corners[1], 148e6, 541);
    r.run_to_lock(45);
    Bench b(corners[1], 148e6, 541);
    bool done = false;
    b.L->on_cycle = [&](Loop& l) {
      b.tr.on(l);
      if (!done && b.tr.first_search_cyc == 300) { l.ref_gaps.push_back({l.t + 1e-9, l.t + 3e-6}); done = true; }
    };
    b.run_to_lock(45);
    int nb = corners[1].nearest(148e6);
    bool good = b.tr.lock_rise >= 0 && std::abs(b.tr.band_at_release - nb) <= 1 && b.tr.searches == 1;
    if (!good) ok = false;
    int st3 = b.read(3);
    // the decision whose window held the stop (the third, search cycles 273 to 408) is counted
    // again at the same code; undisturbed, the fourth decision's code differs from the third's
    auto code_at = [](const Trace& t, int k) {
      long s0 = std::find(t.sts.begin(), t.sts.end(), (char)S_SEARCH) - t.sts.begin();
      return t.bands[s0 + 136 * k + 70];
    };
    bool redo = code_at(b.tr, 2) == code_at(b.tr, 3) && code_at(r.tr, 2) != code_at(r.tr, 3);
    good = good && (st3 & 0x80) && redo;
    if (!good) ok = false;
    std::snprintf(buf, sizeof buf, " 3 us stop 300 cycles into the search: ref_gap %d, third decision counted again %d, search %ld cycles (undisturbed %ld), band %d (nearest %d), lock at %.1f us;",
                  (st3 >> 7) & 1, (int)redo, b.tr.first_search_cyc, r.tr.first_search_cyc, b.tr.band_at_release, nb, b.tr.lock_rise_us);
    d += buf;
  }
  report("ref_stop", ok, d.substr(1));
}

// ---------------------------------------------------------------------------------------------
// Loss of reference (the fourth review, V1): locked, the reference stops with clk_logic left low
// and left high, for a short stop (40 fb_half cycles, about 0.5 us), 128 fb_half cycles (256 fb
// edges), 255, 256 and 257 fb_half cycles (a multiple of 256 edges of each counter, +-2 edges) and
// 50 us; lock, hold and the watchdog are read at every clk and fb_half edge DURING the stop.
// Wanted: lock low within 1 us of the last reference edge (the last rising edge: the reference's
// own level during a stop does not reach the logic, only clk_logic's does), hold high from then to
// the return, ref_lost set (address 5) and lost_lock, lock again within 25 us of the return, the
// band kept and no search. At 146.25 and 153.75 MHz, three corners.
static void case_refloss() {
  bool ok = true; std::string d; int runs = 0, bad = 0;
  double worst_fall = 0, worst_relock = 0; std::string worst_fall_at, worst_relock_at;
  for (auto& c : corners) for (double f : {146.25e6, 153.75e6}) for (int lvl = 0; lvl < 2; lvl++)
  for (long n : {40L, 128L, 255L, 256L, 257L, -50L}) {   // fb_half cycles; -50: 50 us
    Bench b(c, f, 600 + runs);
    runs++;
    bool lk = b.run_to_lock(40);
    b.run_us(2);
    // stop once clk_logic has just been left at the level wanted
    while (b.L->clk != (lvl == 1)) b.L->period();
    double t_last = b.L->t - 1.0 / b.L->fref;    // the last reference edge
    int band0 = b.dut->band;
    long c0 = b.L->cyc;
    b.L->ref_stop = true;
    long r0 = b.L->fbh_rises;
    double t_fall = -1, t_hold = -1; bool hold_dropped = false, lock_again_in_stop = false;
    b.L->on_edge = [&](double te) {
      if (!b.L->ref_stop) return;
      if (t_fall < 0 && !b.dut->lock) t_fall = te;
      if (t_fall >= 0 && b.dut->lock) lock_again_in_stop = true;
      if (t_hold < 0 && b.dut->hold) t_hold = te;
      if (t_hold >= 0 && !b.dut->hold) hold_dropped = true;
    };
    if (n > 0) { while (b.L->fbh_rises - r0 < n) b.L->period(); }
    else       { b.run_us(-n); }
    long stop_fbh = b.L->fbh_rises - r0;
    double stop_us = (b.L->t - t_last) * 1e6;
    bool hold_end = b.dut->hold;
    b.L->ref_stop = false;
    b.L->on_edge = nullptr;
    double t_ret = b.L->t;
    long lock_back = -1;
    while (b.L->t - t_ret < 30e-6) {
      b.L->period();
      if (lock_back < 0 && b.dut->lock) lock_back = b.L->cyc;
    }
    double relock_us = -1;
    if (lock_back >= 0) {
      // time of that cycle: cycles since the return at 2 reference periods each
      relock_us = (lock_back - c0) * 2.0 / b.L->fref * 1e6;
    }
    int st3 = b.read(3), st5 = b.read(5);
    double fall_us = t_fall >= 0 ? (t_fall - t_last) * 1e6 : -1;
    bool good = lk && t_fall >= 0 && fall_us <= 1.0 && !lock_again_in_stop && t_hold >= 0 && t_hold <= t_fall + 1e-12 &&
                !hold_dropped && hold_end && (st5 & 1) && (st3 & 0x10) && lock_back >= 0 && relock_us <= 25.0 &&
                b.tr.band_changes_from(c0) == 0 && b.tr.count_st_from(c0, S_SEARCH) == 0;
    char at[96];
    std::snprintf(at, sizeof at, "%s %.2f MHz clk %s %ld fb_half cycles (%.2f us)", c.name, f / 1e6, lvl ? "high" : "low", stop_fbh, stop_us);
    if (fall_us > worst_fall) { worst_fall = fall_us; worst_fall_at = at; }
    if (relock_us > worst_relock) { worst_relock = relock_us; worst_relock_at = at; }
    if (!good) {
      ok = false; bad++;
      std::snprintf(buf, sizeof buf, " MISS %s: lock before %d, lock low %.3f us after the last edge%s, hold high %d (from %.3f us, dropped %d), ref_lost %d, lost_lock %d, lock back %.2f us after the return, band changes %d, searches %d;",
                    at, (int)lk, fall_us, lock_again_in_stop ? " (rose again in the stop)" : "", (int)hold_end,
                    t_hold >= 0 ? (t_hold - t_last) * 1e6 : -1.0, (int)hold_dropped, st5 & 1, (st3 >> 4) & 1, relock_us,
                    b.tr.band_changes_from(c0), b.tr.count_st_from(c0, S_SEARCH));
      d += buf;
    }
  }
  std::snprintf(buf, sizeof buf, "%d runs (3 corners, 146.25 and 153.75 MHz, clk left low and high, stops of 40, 128, 255, 256, 257 fb_half cycles and 50 us), missed %d;"
                " lock low at most %.3f us after the last reference edge (limit 1; %s), lock back at most %.2f us after the return (limit 25; %s)",
                runs, bad, worst_fall, worst_fall_at.c_str(), worst_relock, worst_relock_at.c_str());
  report("ref_loss", ok, buf + d);
}

// No false trip of the watchdog: the fastest fb_half against the slowest clk (the highest band,
// code 0, with the pump's up current stuck on so vtune runs to the rail, at fast, 146.25 MHz) and
// the slowest (code 31 with the down current stuck on, at slow, 153.75 MHz), 20 us each after the
// hold release; and every lock from cold (three corners, 146.25, 150 and 153.75 MHz) with the
// oscillator starting 5 us after reset release instead of 1 us (the watchdog must not block a
// start-up with fb_half not yet running). The watchdog's count is read at every fb_half edge.
static void case_nofalsetrip() {
  bool ok = true; std::string d; int maxw_all = 0;
  auto watch = [](Bench& b, int& maxw, bool& trip) {
    b.L->on_edge = [&b, &maxw, &trip](double) {
      int w = b.dut->rootp->pll_ctrl__DOT__wdc;
      if (b.L->rst_n && w > maxw) maxw = w;
      if (b.dut->rootp->pll_ctrl__DOT__ref_gone) trip = true;
    };
  };
  struct X { int corner; double f; int code; int stuck; };
  for (X x : {X{2, 146.25e6, 0, +1}, X{1, 153.75e6, 31, -1}}) {
    Bench b(corners[x.corner], x.f, 700 + x.code);
    int maxw = 0; bool trip = false;
    watch(b, maxw, trip);
    b.L->write(1, x.code);
    b.L->write(0, 0x05);
    while (b.tr.release_cyc < 0 && b.L->us() < 40) b.L->period();
    b.L->pump_stuck = x.stuck;
    double t1 = b.L->t + 20e-6, fb_lo = 1e99, fb_hi = 0;
    while (b.L->t < t1) {
      b.L->period();
      double fb = b.L->cor.f(b.dut->band, std::min(std::max(b.L->v3, 0.0), Loop::VDD)) / 64;
      fb_lo = std::min(fb_lo, fb); fb_hi = std::max(fb_hi, fb);
    }
    double fbh_mhz = (x.stuck > 0 ? fb_hi : fb_lo) / 1e6;
    int st5 = b.read(5);
    bool good = !trip && !(st5 & 1) && b.tr.release_cyc >= 0;
    if (!good) ok = false;
    maxw_all = std::max(maxw_all, maxw);
    std::snprintf(buf, sizeof buf, " %s %.2f MHz code %d pump %s stuck: fb_half %s %.1f MHz against clk %.2f MHz, watchdog count max %d, tripped %d, ref_lost %d;",
                  corners[x.corner].name, x.f / 1e6, x.code, x.stuck > 0 ? "up" : "down", x.stuck > 0 ? "up to" : "down to", fbh_mhz, x.f / 2e6, maxw, (int)trip, st5 & 1);
    d += buf;
  }
  int cold_max = 0; bool cold_ok = true;
  for (auto& c : corners) for (double f : {146.25e6, 150e6, 153.75e6}) {
    Bench b(c, f, 77);
    b.L->t_osc = 5e-6;
    int maxw = 0; bool trip = false;
    watch(b, maxw, trip);
    bool lk = b.run_to_lock(45);
    cold_max = std::max(cold_max, maxw);
    if (!lk || trip || (b.read(5) & 1)) cold_ok = false;
  }
  ok = ok && cold_ok;
  std::snprintf(buf, sizeof buf, " lock from cold with fb from 5 us after reset (9 runs): all locked with no trip %d, watchdog count max %d (limit 16)", (int)cold_ok, cold_max);
  d += buf;
  report("ref_loss_no_false_trip", ok, "the watchdog's count (trips at 16):" + d);
}

static void case_nofb() {
  Bench b(corners[0], 150e6, 550);
  b.L->fb_dead = true;
  b.run_until(40);
  int st3 = b.read(3);
  bool good = b.tr.lock_cycles == 0 && (st3 & 0x20) && b.tr.searches >= 3 && b.dut->hold;
  std::snprintf(buf, sizeof buf, "tt 150 MHz, no fb edge, 40 us: lock high %ld cycles, no_fb %d, searches %d (retried every 8 us), hold %d",
                b.tr.lock_cycles, (st3 >> 5) & 1, b.tr.searches, (int)b.dut->hold);
  report("no_fb", good, buf);
}

static void case_cmpstuck(const char* name, bool hi) {
  Bench b(corners[0], 150e6, hi ? 560 : 561);
  if (hi) b.L->force_whi = 1; else b.L->force_wlo = 1;
  b.run_until(40);
  int st3 = b.read(3);
  bool good = b.tr.lock_cycles == 0 && (st3 & 0x40) && b.tr.steps == 0 && b.tr.searches >= 2;
  std::snprintf(buf, sizeof buf, "tt 150 MHz, %s stuck high, 40 us: lock high %ld cycles, cmp_fault %d, band steps %d, searches %d",
                hi ? "win_hi" : "win_lo", b.tr.lock_cycles, (st3 >> 6) & 1, b.tr.steps, b.tr.searches);
  report(name, good, buf);
}

// a pump stuck on after lock (the loop itself broken): at most MAX_STEPS (2) band steps between
// searches, searches repeat, lock stays low, nothing hangs
static void case_pumpstuck() {
  Bench b(corners[0], 150e6, 570);
  bool lk = b.run_to_lock(40);
  b.run_us(1);
  long c0 = b.L->cyc;
  b.L->pump_stuck = 1;
  b.run_us(80);
  int maxsteps = 0, cur = 0, searches = 0; long lock_after = 0;
  for (long k = c0 + 1; k < (long)b.tr.sts.size(); k++) {
    if (b.tr.sts[k] == S_STEP && b.tr.sts[k - 1] != S_STEP) { cur++; maxsteps = std::max(maxsteps, cur); }
    if (b.tr.sts[k] == S_SEARCH && b.tr.sts[k - 1] != S_SEARCH) { cur = 0; searches++; }
    if (k > c0 + 150 && b.tr.locks[k]) lock_after++;
  }
  bool good = lk && maxsteps <= 2 && searches >= 2 && lock_after == 0;
  std::snprintf(buf, sizeof buf, "tt 150 MHz, up current stuck on 1 us into lock, 80 us: band steps between searches at most %d (limit 2), searches %d, lock high %ld cycles after the first 2 us",
                maxsteps, searches, lock_after);
  report("pump_stuck_on", good, buf);
}

int main(int argc, char** argv) {
  ctx = new VerilatedContext;
  ctx->commandArgs(argc, argv);
  for (auto& c : corners) c.fit();
  for (auto& c : corners) {
    double wmin = 1e12, ov = 1;
    for (int k = 0; k < 31; k++) {
      double w = 0.8 * c.kv(c.F(k));
      wmin = std::min(wmin, w);
      ov = std::min(ov, 1 - (c.F(k) - c.F(k + 1)) / w);
    }
    std::printf("law %s: F0 %.4f GHz, a %.5f, band nearest 4.8 GHz at vmid %d (%.3f GHz), narrowest band %.0f MHz, worst overlap %.1f%%\n",
                c.name, c.F0 / 1e9, c.a, c.nearest(150e6), c.F(c.nearest(150e6)) / 1e9, wmin / 1e6, ov * 100);
  }
  case_r1();
  case_cold();
  case_relock();
  case_r6();
  case_pumpdead();
  case_drop5();
  case_restart();
  case_regwrites();
  case_override();
  case_pumpcode();
  case_pumpwrite();
  case_refstop();
  case_refloss();
  case_nofalsetrip();
  case_nofb();
  case_pumpstuck();
  case_cmpstuck("cmp_stuck_high", true);
  case_cmpstuck("cmp_stuck_low", false);
  std::printf("failures = %d\n", failures);
  delete ctx;
  return 0;
}
