# The logic sees the reference stop (the fourth review, V1, and its logic points)

Block: `pll_ctrl` (rtl/pll_ctrl.sv), its bench (benches/logic/, `make -s logic-bench`), its
constraints (flow/pll_ctrl/constraint.sdc) and the planted fault lock-sum. Every figure below names
its run; all runs 22 Dec 2026 in the worktree of branch h-logic.

## Choices, with their reasons

**The watchdog (V1).** Every register of the sequencer runs on clk = ref/2, so nothing clocked by
clk can see the reference stop. The watchdog runs on fb_half, which the oscillator keeps running.
- clk's activity: `ctog`, the top bit of a 3-bit counter on clk, toggles every 4 clk cycles. Each
  level lasts 52.0 to 54.7 ns, longer than any fb_half period (11.0 ns, the clock constraint's, to
  about 16 ns), so the fb_half domain sees every change; toggling every cycle (13 ns levels) would
  let a slow fb_half (15 to 16 ns at band 31, slow) miss changes.
- Synchroniser: `ctog` through two flip-flops on fb_half's rising edge (tg_s1, tg_s2) and an
  edge detect (tg_s3).
- Limit: `wdc` counts fb_half rising edges since the last change seen; `ref_gone` rises when it
  reaches WD_LIMIT = 16 and falls at the first change seen once clk runs again. Normal running
  gives at most 54.7 / 11.0 + 2 = 6.97, so 6 edges between seen changes (7 if a synchroniser
  resolves late), and 7 at most after reset: 16 is over twice that. The trip comes at most 16 + 3
  fb_half periods after the last clk edge: 19 x 14.1 ns = 0.27 us at the slowest fb_half of a lock
  at 146.25 MHz with vtune run down to 0 V (2.5 % low); the 1 us holds for any fb_half period up to
  52 ns.
- Asynchronous clear: `ref_gone` sets two clk-domain flip-flops asynchronously (go_s1, rg_c),
  released on two clk edges like a reset synchroniser; `rg_c`, through `rg_rst_n = rstn_i &
  ~rg_c`, clears the whole lock detector (lock's flip-flop among them) and sets hold's. Lock falls
  and the pump turns off with no clk edge; vctrl goes to vmid through the hold switch.
- Return: `rg_c` through two more flip-flops (rl_s1, rl_s2); their rise `rl_ev` (two clk edges
  after clk restarts) tells the sequencer. `rg_c` stays high until two clk edges after `ref_gone`
  falls, at least 4 clk edges after the return, so the sequencer has left RUN before the lock
  detector's clear is released.
- Reset: `rst_n` clears the fb_half domain at once with `ref_gone` low (the reference taken as
  present); the watchdog counts only fb_half edges, so a reset with fb_half not yet running blocks
  nothing. clk's toggles start in the first cycle after the logic's reset release.
- Relock: keep the band and release. In RUN, `rl_ev` starts a band-step hold in the same band
  (1 us at vmid, counted from the return), then the release and lock detect: lock 421 cycles after
  the release, about 7 us after the return. The band belongs to the oscillator and the reference,
  which the stop did not change; a search would add up to 954 cycles (13 us) first. A reference
  that comes back at another frequency meets the ordinary relock (band step after 1 us out of
  range, full search after 8 us unlocked). In a search, the decision whose window held the stop
  is counted again at the same code.
- Status: ref_lost (address 5, bit 0, sticky, write 1 to clear; set when clk runs again), ref_gap
  (status bit 7) and lost_lock (bit 4, when lock was high at the trip: `gone_lk`, loaded at the
  trip's fb_half edge, when lock is steady).
- Not covered: with fb_half stopped too (the oscillator dead) the watchdog cannot count.

**No false trip.** Changes of `ctog` come every 4 clk cycles; the count between seen changes is
bounded by the fastest fb_half against the slowest clk (6, or 7 with a late synchroniser) and the
limit is 16. Bench (case ref_loss_no_false_trip): code 0 at fast with the pump's up current stuck
on (fb_half up to 86.5 MHz against clk 73.12 MHz): count max 4; code 31 at slow with the down
current stuck on (fb_half down to 64.3 MHz against 76.88 MHz): max 3; nine locks from cold with the
oscillator starting 5 us after reset: max 6 (at the first toggle after reset), no trip anywhere.

**The gap detector's wrap.** The fb counts are differences modulo 256 a counter, so a stop of a
multiple of 256 fb_half cycles (+-2 edges) read as a small count, unseen, and in a search skewed a
decision by up to 4 edges. Every stop longer than 19 fb_half cycles now trips the watchdog, whose
return voids the search window (or, in its wait, starts the wait again, so that the stop's edges,
which reach the counts a cycle after `rl_ev`, land in no window) or ends the run in a hold; the
gap detector only has the shorter stops, under 30 edges a counter, far from a wrap. Comments at
GAP_EDGES and WD_LIMIT say so.

**The pump code.** A pump-code write in the running loop switched units' gates onto the pump's
bias under current (the review's estimate: a 0.4 V dip of vbp and a phase hit). The `icp` output
is now a flip-flop that takes the register on each clk edge while hold is high: at once during
start-up, a search, a band-step hold or with enable 0; at the next hold when written in the
running loop. The register reads back what was written. Chosen over stating the hit: the hit was
never measured, and the rule costs nothing (every change of code the logic itself makes is at a
hold already).

**The bench's phase check, like with like.** The loop model's detector holds up and dn until the
later edge plus its reset pulse (pfd.reset_s), and its phase check looks at the pulse pc.width_s
after it starts: it trips at a phase error of width minus the reset pulse. The bench compared the
bare phase error with the width. It now adds the reset pulse to every pulse, with each corner's
width and reset pulse from the CI run of 9d8f4d9 (pcheck.width_ns 1.0145 / 1.1809 / 0.85489 ns,
pfdcp reset_ps 297.4 / 380.7 / 229.7 ps at tt / slow / fast): it trips at 0.717 / 0.800 / 0.625 ns
of phase error, where the review read 0.62 (fast) to 0.80 ns (slow) for the cell. The pump-dead
case runs at the fast width with the fast reset pulse and at the slow width with the slow reset
pulse. A narrower effective width makes the dead-pump case easier to catch and a false phase
fault likelier; the relock case's largest pulse is 0.27 ns against 0.625, and every case passes.

## Design failures, with cause and fix

1. The bench's pump ran on while hold was raised between clk edges (first run of the new RTL,
   19:36): the 5 us ref_stop case returned with vtune 0.10 V. Cause: the bench idled its detector
   only at clk edges, where hold used to change; the watchdog raises hold asynchronously. Fix: the
   bench turns the detector idle and the pump off whenever hold is high (loop.h, filt): vtune 0.90
   V on the return.
2. Lint (Verilator -Wall, SYNCASYNCNET): `ref_gone` was both the asynchronous set of go_s1 and
   rg_c and data to gone_lk's load (the trip's rise, `wd_trip && !ref_gone`). Fix: gone_lk loads at
   the edge where wdc goes from 15 to 16 (`!tg_chg && wdc == WD_LIMIT - 1`), the same edge.
3. The planted fault lock-sum (the running sum cleared only by the reset) was caught by two cases,
   rule3_drop5 and ref_stop. Cause: the watchdog's asynchronous clear is the lock detector's clear,
   so a stop long enough to trip it (ref_stop's 5 us) clears the sum and the case passes under the
   fault. Fix: none to the design (the clear is the watchdog's purpose); the patch is remade on
   the new file (the same deliberate bug, exact line numbers) and its header says that only
   rule3_drop5 tests it; signoff/powlo.toml's comment says so too. Caught: failures = 1
   (rule3_drop5, lock not back within 20 us, 5 to 7 band changes), 20:00, patched copy of the
   worktree at bdbb18c's sources.
4. The logic's power estimate (`make -s logic-power`, 20:15) failed on the RTL of 0e1905c:
   Yosys's slang front end refused `hold_r` used (by the pump code's flip-flop) before its
   declaration; Verilator and the flow's synthesis had taken it. Fix: that flip-flop moved after
   the sequencer (0878597, no change of function). Then power_tb found no lock: the logic bench's
   Corner had gained the phase check's width and reset pulse, left at zero in power_tb, so the
   latch was always set. Fix: power_tb's tt corner carries them (adc7388). logic_mw 1.20132
   (tt, estimate before place and route, 20:20; 1.12 before the watchdog).
5. The flow's ss_n40C_1v60 figure (not a row: one of the two kit libraries that bracket
   slow_cold) fell from +0.3041 ns (the flow bench of 07:24) to -0.0535 ns with the watchdog (flow
   bench at 0e1905c, 19:49 to 19:57). The worst path is the register bus (reg_wdata, its 4.0 ns
   input budget) through the override's decode and the sequencer's next state to band[4]; the
   rows, judged at ss_100C_1v60 and ff_n40C_1v95, are met.
   - Attempt 1 (0e1905c): -0.0535 ns, reg_wdata[0] to band[4].
   - Attempt 2: band's override update written from the register decode alone (not through the
     next state; the same function): flow bench 20:03 to 20:11, -0.2214 ns on another
     register-bus path (reg_addr[0] to the search's scnt[0]), setup at slow 1.0831, hold at fast
     0.1180, 0 DRC. Not kept (RTL back to 0e1905c). The register bus's paths at that library move
     by tenths of a ns between placements; the input buffer on the bus is a hold-repair delay cell
     (clkdlybuf4s15_1, 0.9 ns).
   - At 0878597 (the RTL as it stands): -0.1296 ns, reg_addr[0] to reg_rdata[2], the combinational
     read (4.0 ns in, 4.0 ns out) one mux wider for address 5; the same path is the worst at slow
     too (+0.7791 ns, the row's figure). Open, for whoever owns the flow: the register bus at
     ss_n40C_1v60.

## Runs (22 Dec 2026, worktree of h-logic)

- `make -s logic-bench` at 0e1905c's RTL with the new cases (19:40, 19:58 and 20:13): failures = 0;
  ref_loss 72 runs, lock low at most 0.253 us after the last reference edge (slow, 146.25 MHz, clk
  left low, a 40 fb_half-cycle stop), hold high from the fall to the return in every run, ref_lost
  and lost_lock set, lock back at most 7.23 us after the return (fast, 146.25 MHz, 255 cycles), no
  band change, no search; ref_stop: the 5 us stop returns with vtune 0.90 V and lock after 20 us,
  the search's stop counted again; pump_code_write_running: code 5 written in lock reads back 5,
  icp stays 12 for 5 us with lock kept, 5 at the next hold.
- The watchdog's asynchronous clear removed in a scratch copy (rg_rst_n = rstn_i), 20:01: ref_loss
  missed all 72 runs (lock never fell during the stop, hold never rose): the case sees V1.
- The planted fault lock-sum, remade, in a patched copy, 20:00: failures = 1 (rule3_drop5).
- `make -s flow-bench` at 0e1905c with this SDC (19:49:30 to 19:57): setup_slack_ns 1.2685 (slow,
  ss_100C_1v60), hold_slack_ns 0.1222 (fast, ff_n40C_1v95), drc_violations 0 (KLayout 0,
  antenna 0); setup at fast 1.6376, hold at slow 0.3268; ss_n40C_1v60 -0.0535, ss_n40C_1v76
  1.2699; 2343 cells (468 tap), 18 783 um2, utilisation 51.1 %. In its slow session the watchdog's
  paths: the fb_half group's worst setup endpoint gone_lk (+7.32 ns at ss_n40C_1v60); the
  asynchronous group (recovery) +9.41 ns; removal of rg_c's release at the lock detector's
  flip-flops +0.19 ns (ss_n40C_1v60).
- `make -s flow-bench` with attempt 2's RTL (20:03 to 20:11): above, not kept.
- `make -s flow-bench` at 0878597 (the RTL as it stands; 20:26 to 20:33): setup_slack_ns 0.7791
  (slow), hold_slack_ns 0.1410 (fast), drc_violations 0 (KLayout 0, antenna 0); setup at fast
  1.5867, hold at slow 0.3645; ss_n40C_1v60 -0.1296, ss_n40C_1v76 1.0199; 2487 cells (518 tap),
  19 367 um2.
- `make -s logic-bench` at 0878597 (20:25): failures = 0. The planted fault lock-sum remade on it
  (exact lines), patched copy (20:33): failures = 1 (rule3_drop5).
- Not run: the loop model with this RTL (h-model's row ref_loss_detect), the logic's routed power
  (h-integ), any signoff run.

## Proposed lines for the review table (section of the fourth review)

| finding | test or run | result | run |
|---|---|---|---|
| V1 lock stays high while the reference is gone | a watchdog clocked by fb_half, cleared by clk's toggle (every 4 cycles, two flip-flops), trips at 16 fb_half edges and clears lock and sets hold asynchronously; ref_lost sticky (address 5); on the return a 1 us hold at vmid in the same band, then release. Logic bench case ref_loss: clk left low and high; stops of 40, 128, 255, 256, 257 fb_half cycles and 50 us; three corners, 146.25 and 153.75 MHz; lock and hold read during the stop. Case ref_loss_no_false_trip. The loop model's row ref_loss_detect (h-model) | 72 of 72 runs: lock low at most 0.253 us after the last reference edge (limit 1), hold high to the return, ref_lost and lost_lock set, lock back at most 7.23 us after the return (limit 25), no band change or search; watchdog count at most 6 in normal running and start-up (limit 16); with the asynchronous clear removed, 72 of 72 missed. Row ref_loss_detect: the model's | make -s logic-bench 22 Dec 19:58 and 20:13 (RTL of 0e1905c); scratch copy 20:01 |
| the gap detector's mod-256 differences miss a stop of a multiple of 256 fb_half cycles and skew a search count | every stop longer than 19 fb_half cycles trips the watchdog, whose return voids the search window (or restarts its wait) or ends the run in a hold; the gap detector keeps the short stops (under 30 edges a counter); case ref_loss at 255, 256 and 257 fb_half cycles (and 128) | caught in every run (lock low, ref_lost set); ref_stop's stop in a search: that decision counted again at the same code | make -s logic-bench 22 Dec 19:58 (RTL of 0e1905c) |
| a pump-code write while running switches pump units under current | icp takes the register only while hold is high (the register reads back what was written); logic document and datasheet register table say so; case pump_code_write_running | code 5 written in lock: reads back 5, icp stays 12 and lock high for 5 us, icp 5 at the next hold; pump_code_0_15 and writes_in_search pass. The hit itself was not measured | make -s logic-bench 22 Dec 19:58 (RTL of 0e1905c) |
| the logic bench compares the bare phase error with the measured width, which includes the reset pulse | the bench's phase check as the loop model's: each pulse is the phase error plus the detector's reset pulse, each corner's width and reset pulse from the CI run of 9d8f4d9 (trip at 0.717 / 0.800 / 0.625 ns, tt / slow / fast); pump-dead case at the fast and slow widths with their own reset pulses | every case passes (L7_pump_dead 108 runs, lock high in 0; relock_0.5pct peak pulse 0.27 ns, lock kept) | make -s logic-bench 22 Dec 19:58 (RTL of 0e1905c) |
| planted fault lock-sum on the new RTL | remade (exact lines); [[fault]] lock-sum fails spec:logic_bench | caught: failures = 1 (rule3_drop5; ref_stop no longer, the watchdog's clear clears the sum) | patched copy, make -s logic-bench 22 Dec 20:00 (on 0e1905c) and 20:33 (on 0878597) |
| the watchdog's paths in the flow | SDC: clk -> fb_half bounded 5.5 ns (no hold); the asynchronous assertion of lock's clear and hold's set declared (no clock relation), its release timed as clk's recovery and removal | rows met: setup 0.7791 ns (slow), hold 0.1410 ns (fast), 0 DRC; ss_n40C_1v60 (not a row) -0.1296 ns on the register read (open) | make -s flow-bench at 0878597, 22 Dec 20:26 to 20:33 (at 0e1905c, 19:49 to 19:57: 1.2685, 0.1222, 0; -0.0535) |
