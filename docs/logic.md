# pll_ctrl: the logic of the synthesizer

`rtl/pll_ctrl.sv` is the synthesizer's control logic: start-up sequencer, band search, lock detect
with the phase check, loss of lock, loss of reference, relock and registers, in synthesisable SystemVerilog for
sky130_fd_sc_hd. It follows the architecture (section "Logic (pll_ctrl)"), the design review's R1
and R6, the review of the first landing's L5 and L7, and the second review's three rules (the last
section here). Its bench is `make -s logic-bench` (bench `logic`): the RTL in Verilator against a
behavioural loop in C++ (`benches/logic/`).

Status (22 Dec 2026, 20:35): with the loss-of-reference watchdog (the fourth review, V1; section
"Loss of reference"), the bench's 18 cases pass (`make -s logic-bench`, `failures = 0`, 19:58 and
20:13 on the RTL of 0e1905c, 20:25 on 0878597, which moves one flip-flop's code and no function),
and the flow bench meets the three rows (at 0878597: setup 0.7791 ns at slow, hold 0.1410 ns at
fast, 0 DRC; 20:26 to 20:33; section "Timing"). Before it: the
bench's 15 cases passed (`make -s logic-bench`, `failures = 0`, 07:34 on
the RTL with the edge count registered); `verilator --lint-only -Wall` is clean. The OpenROAD flow
(bench `flow`, section "Timing") places and routes it on sky130_fd_sc_hd and meets the rows
logic_setup_slack, logic_hold_slack and logic_drc (`signoff sim signoff/powlo.toml flow`, 07:24 and
07:34: setup 1.2155 ns at slow, hold 0.1337 ns at fast, 0 DRC violations; 2310 cells with 461 tap
cells, 18 090 um2). The flow's own `make lvs` fails as installed (KLayout cannot read the
platform's CDL), so the routed logic has no LVS; no row asks for one and no check stands in. The
loop bench estimates its power (logic_mw, in the power row).

## Ports

| port | dir | what it is |
|---|---|---|
| `clk` | in | clk_logic = ref/2, 73.1 to 76.9 MHz, from the transistor tspcdiv through its static clock buffer (clkbuf) |
| `rst_n` | in | reset, active low; asserted asynchronously, released on a clk edge through two flip-flops |
| `fb_half` | in | fb/2 from the transistor tspcdiv through its static clock buffer (clkbuf). Both edges counted by two free-running 8-bit counters clocked by fb_half itself (rising and falling edge), each with a registered Gray copy; clk reads the Gray copies through two flip-flops. Never sampled as data by clk. Those counters are reset by `rst_n` directly: only their differences are used. Its rising edge also clocks the loss-of-reference watchdog (section "Loss of reference"), also reset by `rst_n` directly |
| `win_lo`, `win_hi` | in | window comparator on vtune (below vth_lo, above vth_hi); asynchronous, two flip-flops each |
| `pe_wide` | in | phase check (the transistor cell phase_check beside the pfd, a port of powlo_analog): a latch set when up or dn stays high longer than its set width since the last `pe_clr`; the width is measured, 0.8 to 1.25 ns at every corner (row phase_check_width, bench pcheck); asynchronous, two flip-flops |
| `pe_clr` | out | clears that latch; high for one clk cycle: in the second cycle after each hold release and two cycles before each lock-detect window starts |
| `reg_we`, `reg_addr[2:0]`, `reg_wdata[7:0]` | in | register write, synchronous to clk |
| `reg_rdata[7:0]` | out | combinational read of `reg_addr` |
| `band[4:0]` | out | band code to the oscillator; code 0 is the highest band (a larger code lowers f) |
| `hold` | out | 1: pump off, vctrl held at vmid. Changes on a clk edge, but for its asynchronous set by the watchdog when the reference stops |
| `icp[3:0]` | out | pump code, Icp = 50 uA x (1 + icp); takes the register's value on every clk edge while hold is high, so a write in the running loop reaches the pump at the next hold |
| `lock` | out | lock detect; cleared asynchronously by the watchdog when the reference stops (no clk edge needed) |

Every output but `reg_rdata` comes straight from a flip-flop.

## Registers

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | 0 enable; 1 restart (self-clearing, reads 0); 2 band_override_en | 0x01 | read/write |
| 1 | band override | [4:0] the band used while band_override_en is set | 16 | read/write |
| 2 | pump code | [3:0] reads back what was written; `icp` takes it on each clk edge while hold is high: at once during the bias wait, a search, a band-step hold or with enable 0, and at the next hold when written in the running loop (a band step, a full search, a reference loss, restart or disable). A switch of the pump's units under current would dip its bias (the fourth review's lesser point) | 12 (650 uA, the design point: about 400 uA of it stays on the filter, the bank drains taking the rest, the design notes, "cp", Choices) | read/write |
| 3 | status | 0 lock; 1 busy (bias wait, search, no-fb wait or band-step hold); 2 win_lo; 3 win_hi (both after their synchronisers); 4 lost_lock (sticky: lock fell without being asked, the watchdog's clear of a lock included); 5 no_fb (the last search saw no fb); 6 cmp_fault (the comparator read out of range while vtune was held at vmid); 7 ref_gap (sticky: clk stopped while counting, a short stop or the watchdog's) | 0 | read; writing 1 to bit 4 or 7 clears it (restart also clears bit 4) |
| 4 | band in use | [4:0] the `band` output | 16 | read only |
| 5 | reference status | 0 ref_lost (sticky: the loss-of-reference watchdog tripped; set when clk runs again) | 0 | read; writing 1 to bit 0 clears it |
| 6, 7 | | reserved | | read 0, writes ignored |

Register accesses take effect from the third clk cycle after `rst_n` rises (the reset
synchroniser holds the logic two cycles longer).

## Counts

Every wait is a count of clk cycles, chosen at the lowest reference, 146.25 MHz (13.68 ns a cycle),
where it is longest in time.

| name | cycles | time | why |
|---|---|---|---|
| BIAS_WAIT | 288 | 3.74 to 3.94 us | bias and oscillator start before the first count: bias ready from pd release, slowest at slow_cold (2.99 us with the oscillator's bias cell of the third review's repairs; 2.52 us at slow, 2.01 us at tt), with 25% margin at the highest reference (rule 2 below); 240 cycles left 4% at slow_cold |
| SETTLE | 8 | 109 ns | after each band change, before a count: the bank settles in ns; the synchronisers and the edge register lag 3 to 4 cycles, so a count's first edges are those of the fifth cycle after the change (section "Timing") |
| SWIN | 128 | 1.75 us | a search count: 256 fb edges expected, +-1 edge = +-0.39%, below one band step |
| NOFB_MIN | 128 edges | | a search count under half the target means no fb (the lowest band at slow still gives 0.85 of the target at 153.75 MHz) |
| WALK_MAX | 2 steps | | 5 binary + 2 walk decisions x 136 cycles = 952, within 1000 |
| ACQ_WAIT | 292 | 4.0 us | acquisition budget after a hold release, before the count windows |
| ACQ_EXTRA | 438 | 6.0 us | added to ACQ_WAIT and to UNLOCK_T when the pump code was 0 at the hold release (730 and 1023 cycles, 10.0 and 14.0 us): at code 0 the loop's phase settles 9 to 10 us after a release (below, "Pump code 0") |
| LWIN | 32 | 438 ns | lock-detect window: 64 fb edges expected |
| LOCK_WINS | 4 | 1.75 us | count windows with the running sum within +-2 for lock |
| PH_WINS | 12 | 5.25 us | windows in a row with the phase check clean for lock (the first 8 run at the end of the acquisition budget) |
| SUM_IN, SUM_OUT | 2, 4 edges | | lock needs the sum within +-2; +-4 is a loss of lock |
| BLANK | 219 | 3.0 us | win_lo and win_hi ignored after each hold release (review R6) |
| OOR_T | 73 | 1.0 us | comparator out of range this long: loss of lock and a band step |
| STEP_HOLD | 73 | 1.0 us | a band step holds vctrl at vmid (R1 C1 = 0.28 us); also the first wait of a search begun from the running loop |
| UNLOCK_T | 585 | 8.0 us | unlocked this long since the last hold release: a full search (1023 cycles, 14.0 us, at pump code 0) |
| MAX_STEPS | 2 | | band steps in a row without lock; the next out-of-range verdict starts a full search |
| NOFB_RETRY | 585 | 8.0 us | after a search that found no fb, hold, then search again |
| GAP_EDGES | 5 edges | | fb edges read in one clk cycle that mean clk stopped (normal running gives at most 3: the highest band at fast over the lowest reference is 1.18 x 2 edges a cycle; one more if a synchroniser resolves late). Sees only stops shorter than the watchdog's reach (section "Loss of reference") |
| WD_LIMIT | 16 fb_half edges | 0.2 to 0.3 us | the watchdog trips after 16 fb_half rising edges with no change of clk's toggle (normal running: at most 6, 7 if a synchroniser resolves late); lock falls at most 19 fb_half periods after the last clk edge |

## Sequencer

States: OFF, BIAS, SEARCH, NOFB, STEP, RUN; `hold` = 1 in every state but RUN.

- Reset (and enable written 0 then 1, and restart) -> BIAS: wait BIAS_WAIT -> SEARCH.
- SEARCH: the band search below. Its result is set on `band` one cycle before the hold release;
  the release (-> RUN) is on a clk edge, with `pe_clr` in the next cycle. No fb -> NOFB: hold,
  no_fb set, wait NOFB_RETRY -> SEARCH again.
- RUN: the lock detector and the relock timers run. A band step -> STEP: hold STEP_HOLD at the new
  band -> RUN. The reference back after a watchdog trip -> STEP at the same band (section "Loss
  of reference"). Unlocked for UNLOCK_T in a row (the count starts afresh at each hold release), or a
  third band step due -> SEARCH.
- enable written 0 -> OFF from any state: hold, lock low, band kept, busy low.

## Band search

Hold = 1 throughout. Every decision: SETTLE cycles at the trial code, then a count of both fb_half
edges (every fb edge) over SWIN cycles, compared with 256.

1. Binary search, MSB first: trial bit set (a larger code: lower f); kept if the count is above 256
   (f still above the target). Five decisions.
2. Walk: from the last measured code, one code toward the target (up if its count was above 256)
   while the count error keeps its sign, at most WALK_MAX steps; when the sign changes, the code of
   the two last measured with the smaller |error| is kept (a zero error ends the search at once).
3. At most 952 cycles plus two of hand-over (954 in the bench, R1). With band_override_en set,
   the search is one count at the override band (fb checked), then release at that band.

A count under NOFB_MIN ends the search with no_fb. A clk gap inside a count window (the reference
stopped) voids that count and the same code is counted again. The comparator's reading during
the search's last window sets or clears cmp_fault (vtune is held at vmid then, so it must read in
range). A search begun from the running loop (a full search) holds STEP_HOLD cycles before its
first count, so that C1 has come back to vmid.

## Lock detect (with the phase check)

After a hold release, windows of 32 cycles run back to back from cycle 37 (ph_start + 1, ph_start
= the budget - 8 x 32); the windows from cycle 293 (ACQ_WAIT + 1) on are count windows. The one
cycle past the budget is the edge register's (section "Timing"): the first count window holds the
edges of the cycles from 290 on, as it did without that register. At pump code 0 (the code at the
release) the budget is 730 cycles, so the windows run from cycle 475 and count from 731. At each
window's last cycle:

- phase: the synchronised `pe_wide`. `pe_clr` is high in each window's second-last cycle (30) and
  two cycles before the first window starts; the latch read through the two flip-flops at a
  window's last cycle (31) is its state at the end of cycle 29, so it covers the 31 cycles since
  the clear (the window's cycles -1 to 29), while the count holds the edges of its cycles -3 to 28
  (the synchronisers' two cycles and the edge register's one); only the clear's own cycle is not
  seen (a drifting phase stays past the set width for many
  cycles, so one blind cycle in 32 does not matter).
- count windows: the fb edges in the window minus 64 are added to the running sum. While unlocked,
  a window with the sum within +-2, the comparator in range in every cycle of it, no clk gap and
  the phase clean adds one to the good-window count; any other count window clears the sum and
  the good-window count (the four-window count restarts).
- lock rises when the good-window count reaches 4 and the phase check has been clean for the last
  12 windows. With a loop that has acquired by cycle 37 after the release, that is at cycle 421
  (5.76 us): the architecture's budget of 420 and the edge register's cycle (bench: 421 cycles
  after release at every corner and reference).

The sum is cleared at each hold release, at each loss of lock, and, while unlocked, whenever it
leaves +-2.

## Loss of lock

While locked: the sum reaching +-4 at a window's end, the phase check set in a window, a clk gap
in a window, or the comparator out of range for OOR_T (1 us) in a row. lock falls, lost_lock is
set, the sum and counts are cleared; the windows keep running (no hold release), so lock returns
after four good count windows and twelve clean phase windows once the loop has pulled back.

## Relock

- After each hold release win_lo and win_hi are ignored for BLANK (3 us).
- Comparator in range: the band is kept; the loop is left to relock.
- Out of range for OOR_T (1 us) in a row: loss of lock and one band step toward the centre (win_hi:
  code - 1, a higher band; win_lo: code + 1), hold STEP_HOLD (1 us) at vmid, release. No step past
  either end of the bank, none while band_override_en is set, none while cmp_fault is set.
- Unlocked for UNLOCK_T (8 us; 14 us at pump code 0) in a row, the count starting afresh at each hold release, or an
  out-of-range verdict after MAX_STEPS (2) band steps without lock: a full search.

## Loss of reference

Every register of the sequencer runs on clk = ref/2, so when the reference stops nothing clocked by
clk can see it (the fourth review, V1: lock stayed high through a 50 us stop while vtune sat at
0 V). The watchdog runs on fb_half, which the oscillator keeps running:

- **clk's activity.** `cdiv`, a 3-bit counter on clk; its top bit `ctog` toggles every 4 clk
  cycles, so each level lasts 52.0 to 54.7 ns, longer than any fb_half period (11.0 to about
  16 ns over the bands, corners and vtune): the fb_half domain sees every change. At reset
  release the first toggle comes in the first cycle.
- **Synchroniser and counter (fb_half's rising edge).** `ctog` through two flip-flops (tg_s1,
  tg_s2) and an edge detect (tg_s3). `wdc` counts fb_half rising edges since the last change seen
  and saturates at WD_LIMIT = 16; `ref_gone` rises at the edge where it reaches 16 and falls at the
  first change seen once clk runs again. In normal running a change comes every 4 clk cycles, at
  most 54.7 ns / 11.0 ns + 2 = 6.97 fb_half edges apart (the fastest fb_half against the slowest
  clk), so the count never passes 6 (7 if a synchroniser resolves late): 16 is over twice that.
  `gone_lk` keeps lock as it stood at the trip (lock is steady: clk has stopped).
- **The trip's time.** At most 16 + 3 fb_half periods after the last clk edge (the change's two
  flip-flops and its edge detect): 19 x 14.1 ns = 0.27 us at the slowest fb_half of a lock at
  146.25 MHz with vtune run down to 0 V (2.5 % low); the 1 us of the architecture holds for any
  fb_half period up to 52 ns (an oscillator above 1.2 GHz).
- **Asynchronous clear and set.** `ref_gone` sets `go_s1` and `rg_c` asynchronously; they are
  released on two clk edges (a reset synchroniser), so `rg_c` is high from the trip to two clk
  edges after `ref_gone` falls. `rg_c` (through `rg_rst_n = rstn_i & ~rg_c`) clears the lock
  detector's flip-flops, lock's among them, and sets hold's: lock falls and the pump turns off
  with no clk edge, and vctrl goes to vmid through the hold switch while the reference is gone.
- **The return.** `rg_c` passes two more flip-flops (rl_s1, rl_s2) into the clk domain; their rise
  (`rl_ev`, two clk edges after clk restarts) tells the sequencer. In RUN: a band-step hold in the
  same band (STEP_HOLD, 1 us at vmid, counted from the return), then release and lock detect:
  lock 421 cycles after the release. In a search: the decision in progress is counted again at
  the same code (its window is voided; in its wait, the wait starts again), as for a short gap.
  In the bias wait, the no-fb wait and a band-step hold nothing else changes (hold is high). The
  first fb count after the return holds every edge of the stop (modulo 256) and reaches the counts
  a cycle after `rl_ev`: it lands in a voided window or a hold. ref_lost (address 5), ref_gap and,
  if lock was high at the trip (`gone_lk`), lost_lock are set.
- **Reset.** `rst_n` clears the fb_half domain at once, with `ref_gone` low (the reference taken as
  present): a reset with fb_half not yet running blocks nothing, since the watchdog counts only
  fb_half edges; clk's toggles start at the logic's reset release, before the oscillator's.
- **Relock choice: keep the band and release.** The band is the oscillator's and the reference's,
  and neither changed in the stop; the loop was held at vmid, so the return is the case after a
  search's release: lock 421 cycles (5.76 us) after a 1 us hold, about 7 us after the return,
  where a fresh search would add up to 954 cycles (13 us) first. A reference that comes back at
  another frequency is handled by the ordinary relock: a band step when the comparator stays out
  of range 1 us, a full search after 8 us unlocked.
- **Not covered.** With fb_half stopped as well (the oscillator dead) the watchdog cannot count:
  lock stays as it was until clk runs. If fb_half stops after a trip, `ref_gone` stays high and
  hold with it; the sequencer still runs on clk (it sees the return once, as `rl_ev`), and with no
  fb its searches end in no_fb.
- **The gap detector's wrap.** The fb counts are differences modulo 256 a counter, so a stop of a
  multiple of 256 fb_half cycles (+-2 edges) read as a small count and, in a search, skewed a
  decision by up to 4 edges (the fourth review's lesser point). Every stop longer than 19
  fb_half cycles now trips the watchdog, whose return voids the window; the gap detector only has
  the shorter stops to see, which leave under 30 edges a counter, far from a wrap.

## Responses to bad inputs

| input | response | bench case |
|---|---|---|
| restart written during a search | back to BIAS at once (lost_lock cleared, registers kept), then a fresh search | restart_in_search |
| other register writes during a search | pump code reaches `icp` at the next clk edge (hold is high); override value stored; status write-1-to-clear works; writes to band in use and reserved addresses ignored; the search is undisturbed | writes_in_search |
| band_override_en set, or the override value changed while set, in SEARCH, STEP or RUN | the band changes at once to the override, lock falls (lost_lock not set: the change was asked for), hold STEP_HOLD at vmid, release, lock detect; no search. In BIAS or NOFB the write is kept for the search, which then makes one count at that band | override_locked |
| band_override_en cleared in SEARCH, STEP or RUN | a full search (the searched band may be stale) | override_locked |
| pump code 0 or 15 | `icp` follows; the loop locks in the searched band. At code 0 (taken at each hold release) the acquisition budget and the unlock timer are 438 cycles longer, so lock comes 6 us later (the bench, with the pump's measured share on the filter: 23.8 to 28.7 us from reset at code 0, 18.1 to 22.7 us at code 15, at 146.25, 150 and 153.75 MHz; detector pulse at lock 3 ps or less) | pump_code_0_15 |
| the reference stops for less than the watchdog's reach (a few edges) and returns | the logic stands still while clk stops; on return the fb counts of the first cycle are a gap (ref_gap set). In a search: that count is voided and done again at the same code. Locked: the window with the gap is a loss of lock; no hold, the loop relocks in its band (a band step only if the comparator stays out of range 1 us, a search only after 8 us) | rule3_drop5 |
| the reference stops longer (any length from about 0.3 us) | the watchdog: lock cleared and hold set asynchronously within 0.3 us of the last edge; on return ref_lost, ref_gap (and lost_lock if locked) set; locked: a 1 us hold at vmid in the same band, release, lock again about 7 us after the return; in a search: that decision counted again (section "Loss of reference") | ref_loss, ref_loss_no_false_trip, ref_stop |
| pump code written while running | read back at once; reaches `icp` at the next hold (no switch of the pump's units under current) | pump_code_0_15 (written before the start), writes_in_search |
| no fb at all | every search ends at its first count with no_fb set; hold stays, lock never rises, another search every NOFB_RETRY (8 us) | no_fb |
| comparator stuck high or stuck low (either output stuck at 1) | read out of range at vmid at the end of the search: cmp_fault set; lock never rises (it needs the comparator in range), no band steps; a full search every 8 us, which clears cmp_fault if the comparator reads in range again | cmp_stuck_high, cmp_stuck_low |
| comparator outputs stuck at 0 | cannot be seen; the loop locks on count and phase; a relock that needs another band falls to the 8 us full search | (none) |
| pump stuck on (the loop itself broken) | loss of lock, at most two band steps, then full searches; lock stays low | pump_stuck_on |
| both win_lo and win_hi at once | no band step (no direction) | (none) |

Nothing hangs: every state but RUN and OFF leaves by a count (a reference loss restarts a band-step hold's count once, at the return); RUN leaves by a count (UNLOCK_T)
whenever lock is low; OFF is left only by a register write, as asked.

## Timing

One clock, clk at 13.0 ns (153.75 MHz / 2), with the fb_half counters and the crossing as the
design notes' section "The logic's flow (pll_ctrl on sky130_fd_sc_hd)" sets them. The fb edge
counts take two cycles:

1. the Gray copies after their two flip-flops are decoded, each counter's difference from the
   cycle before is taken, and the two are added: `dedge`, registered as `dedge_r` with
   `gap_r = (dedge >= GAP_EDGES)` beside it;
2. the counts that add `dedge_r` up: the search's window count and its error against 256, the
   lock window's saturating count, its error against 64, the running sum and its bounds.

In one cycle the whole path (decode, differences, window count, error, sum, the compare to lock
or the search's choice) left -1.94 ns of setup at the kit's ss_n40C_1v60 library, one of the two
that bracket the operating range's slow_cold (ss, 1.71 V, -40 C); split, the worst path there is
+0.30 ns and no longer the count's (below). The register adds one cycle to every count, accounted
for as follows:

- Window boundaries: every count reads `dedge_r` and every window is a run of whole cycles back to
  back, so each fb edge lands in exactly one window, as before; only which cycles a window's
  edges come from moves, one cycle earlier.
- The search's windows: 128 cycles of `dedge_r` each, still 256 edges expected; the wait before
  them stays SETTLE (8 cycles) and each decision 136 cycles (search at most 954 cycles), and the
  first edges counted are those of the fifth cycle after the band change (the sixth before),
  some 65 ns after it, where the bank settles in a few ns.
- The gap detector: `gap_r` comes from the same `dedge` as `dedge_r` and is registered with it, so
  a clk gap voids the search window or fails the lock window that counts its edges, as before.
- The acquisition budget: the lock windows start one cycle later (cycle ph_start + 1 after a
  release; the count windows from ACQ_WAIT + 1), so the first count window holds the edges of the
  cycles from ACQ_WAIT - 2 on, as without the register: the budget of 292 cycles is kept whole,
  and lock rises 421 cycles after a release (420 before). At pump code 0 the same holds at 730.

Runs (22 Dec 2026, commit 1f84cae; its successors change comments only): `signoff sim
signoff/powlo.toml flow --out build/signoff/cold1` (07:24:53 to 07:33): setup_slack_ns (slow,
ss_100C_1v60) 1.2155, hold_slack_ns (fast, ff_n40C_1v95) 0.1337, drc_violations 0;
setup_slack_ss_n40c_1v60_ns +0.3041 (-1.9438 before, main's flow bench of 07:15),
setup_slack_ss_n40c_1v76_ns +1.2066 (+1.2358 before; there the worst path is rst_n's bound to
the fb_half counters' clears, not the count). At ss_n40C_1v60 the worst path is now the register
bus (reg_addr, its 4.0 ns input budget) through the request decode to the search's registers; the
count's two halves leave +2.80 ns (to `dedge_r`) and +1.77 ns (from `dedge_r` to the lock
detector's good-window count), from OpenSTA sessions on the same routed design at 07:33 (design
notes, section "The logic at slow_cold: the window-sum path split"). The logic bench (`make -s
logic-bench`, 07:29, commit cd2c5a6): failures = 0.

### The watchdog's paths (22 Dec 2026, RTL of 0e1905c)

The watchdog adds a domain on fb_half's rising edge (tg_s1 to tg_s3, wdc, ref_gone, gone_lk),
timed by fb_half's own clock (11.0 ns), and three crossings:
- clk -> fb_half: ctog into tg_s1 (a two-flip-flop synchroniser) and lock into gone_lk (loaded
  only at the trip, when clk has stood still for 16 fb_half cycles): bounded at 5.5 ns, half an
  fb_half period, clock latency aside, no hold check, as the crossing the other way.
- fb_half -> clk: ref_gone's release at go_s1 and rg_c (their asynchronous set) is a recovery
  check under the fb_half -> clk bound; go_s1 -> rg_c synchronises it.
- The asynchronous clear of lock (and set of hold) through rg_rst_n: its release is rg_c's own
  clk edge, timed as clk's recovery and removal at the lock detector's and hold's flip-flops; its
  assertion comes while clk stands still and has no clock relation: OpenSTA does not time through
  set and clear arcs (sta_preset_clear_arcs_enabled is 0), and the constraints declare the paths
  from fb_half to the ports lock and hold false as well.

Flow bench at 0e1905c (`make -s flow-bench`, 19:49:30 to 19:57): setup_slack_ns 1.2685 (slow,
ss_100C_1v60), hold_slack_ns 0.1222 (fast, ff_n40C_1v95), drc_violations 0 (KLayout 0, antenna
0); 2343 cells (468 tap cells), 18 783 um2. At ss_n40C_1v60 (not a row; one of the two libraries
that bracket slow_cold) setup is -0.0535 ns (+0.3041 at 07:24), on the register bus (reg_wdata,
its 4.0 ns input budget) through the override's decode and the next state to band[4]; the
watchdog's own paths there: fb_half group +7.32 ns (gone_lk), recovery +9.41 ns, removal of
rg_c's release +0.19 ns. A rewrite of band's override condition without the next state (flow
bench 20:03 to 20:11, not kept) gave -0.2214 ns on another register-bus path (reg_addr to the
search's scnt), with setup 1.0831 and hold 0.1180: the register bus's paths at that library move
by tenths of a ns from one placement to the next.

Flow bench at 0878597 (the RTL as it stands, 20:26 to 20:33): setup_slack_ns 0.7791 (slow),
hold_slack_ns 0.1410 (fast), drc_violations 0 (KLayout 0, antenna 0); setup at fast 1.5867, hold
at slow 0.3645; 2487 cells (518 tap cells), 19 367 um2, utilisation 50.5 %. The worst path at slow
and at ss_n40C_1v60 (-0.1296 ns there; +1.0199 at ss_n40C_1v76) is the register read, reg_addr to
reg_rdata[2] (its 4.0 ns input and 4.0 ns output budgets, the read one mux wider for address 5).
Open: the register bus at ss_n40C_1v60 (not a row).

## The logic bench (bench `logic`)

`make -s logic-bench`: lints the RTL, builds `benches/logic/tb_pll_ctrl.cpp` with Verilator
(`--cc --exe --build -O2`, g++ -O2) into build/logic/, runs it, prints one line per case and
`failures = N`; a failed lint, build or run exits non-zero. About 25 s on one core.

The behavioural loop (`benches/logic/loop.h`, which states its sources): time steps of 1/16 of a
reference period; clk = ref/2 and fb_half = fb/2 evaluated at their edges in time order, with random
initial divider and oscillator phases from fixed seeds; an oscillator law per corner fitted to the
README's results (the CI run of commit 25ebd37, 20 Dec 2026: range_low, range_high, Kvco over lock
points): f(code, vtune) = F0 / sqrt(1 + a code) + Kvco (vtune - 0.9 V), Kvco = K48 (f / 4.8 GHz)^3;
no fb for 1 us after reset release; an ideal three-state detector; the pump's share on the filter
of 50 uA x (1 + icp) (the model bench's cp.share at the corner, the CI run of commit bc827f7: 0.616
at tt, 0.636 at slow, 0.569 at fast; until 22 Dec 2026 the bench's pump kept the code's whole
current) into the lpf cell's R1 C1, C2, R3 C3; the hold switch as 2 kOhm to vmid; the window comparator
at 0.45 and 1.35 V with 20 mV hysteresis; hold turns the detector idle and the pump off at once
(the watchdog raises it between clk edges). The phase check as the loop model has it: every
detector pulse lasts the phase error plus the detector's reset pulse (up and dn clear together
that long after the later edge), and the latch sets when a pulse reaches the set width, so it
trips at a phase error of width minus reset pulse; each corner takes its own width (pcheck.width_ns)
and reset pulse (pfdcp reset_ps) from the CI run of 9d8f4d9: 1.0145 ns and 297.4 ps at tt, 1.1809
ns and 380.7 ps at slow, 0.85489 ns and 229.7 ps at fast (trips at 0.717, 0.800 and 0.625 ns).
Until 22 Dec 2026, 20:00 the bench compared the bare phase error with a width of 1.0 ns (the
fourth review's lesser point: the cell trips at 0.62 to 0.80 ns). The pump-dead case
(L7_pump_dead) runs at the narrowest and at the widest width that the transistor cell phase_check
measured over the five corners, each with its own corner's reset pulse (the runs are named in the
bench's source and printed in its line). The loop model takes the width and the reset pulse
measured at its own corner (pc.width_s, pfd.reset_s).

Cases (`make -s logic-bench`, 22 Dec 2026 07:29, commit cd2c5a6, the edge register: failures =
0): R1 (468 searches over three corners, 52 references from 146.25 to 153.75 MHz in 0.1% steps
and 3 phases: kept code the nearest in 362, one off in 106, never further; search cycles max 954);
lock_from_cold (worst 1529 cycles, 20.9 us, against 1827; 421 cycles after the release in every
run; 1528 and 420 before the edge register, run of 06:12 at commit 74f315f); relock_0.5pct
(band kept, lock never falls, detector pulse peak 0.23 to 0.27 ns); R6; L7_pump_dead;
rule3_drop5 (lock back 5.68 us after five dropped reference edges, no band change, no search);
restart_in_search; writes_in_search; override_locked; pump_code_0_15 (codes 0 and 15 at 146.25,
150 and 153.75 MHz at each corner: lock in the searched band with one search and no band step,
detector pulse under 20 ps when lock rises); ref_stop; no_fb; pump_stuck_on; cmp_stuck_high;
cmp_stuck_low.

Cases added for the fourth review (`make -s logic-bench`, 22 Dec 2026 19:58, the RTL of 0e1905c,
failures = 0; every case above passed in the same run with the phase check as the loop model has
it):
- ref_loss (V1): locked, the reference stopped with clk_logic left low and left high, for 40
  fb_half cycles (about 0.5 us), 128 (256 fb edges), 255, 256 and 257 (a multiple of 256 edges a
  counter, +-2) and 50 us, at three corners, 146.25 and 153.75 MHz: 72 runs. Lock, hold and the
  watchdog read at every clk and fb_half edge during the stop. Lock low at most 0.253 us after the
  last reference edge (limit 1 us), hold high from then to the return, ref_lost and lost_lock set,
  lock back at most 7.23 us after the return (limit 25 us), band kept, no search, in every run.
  The reference's own level during a stop does not reach the logic (only clk_logic's does); the
  time is counted from its last rising edge.
- ref_loss_no_false_trip: the watchdog's count at the fastest fb_half against the slowest clk
  (code 0, fast, pump up current stuck on, 146.25 MHz: fb_half up to 86.5 MHz, count max 4) and the
  slowest (code 31, slow, down current stuck on, 153.75 MHz: 64.3 MHz, max 3), and nine locks from
  cold with the oscillator starting 5 us after reset (max 6): no trip (limit 16).
- pump_code_write_running: code 5 written in lock reads back 5; icp stays 12 and lock high for
  5 us; icp is 5 at the next hold (restart).
- ref_stop (kept, read after the stop): the 5 us stop now trips the watchdog (vtune 0.90 V on the
  return, lock back, ref_gap and lost_lock set, no search); the 3 us stop in a search still counts
  that decision again.

The watchdog's asynchronous clear removed in a scratch copy (`rg_rst_n = rstn_i`, 22 Dec 2026
20:01): ref_loss missed all 72 runs (lock high and hold low through every stop).

The planted fault lock-sum (signoff/faults/lock-sum-never-cleared.patch, row logic_bench: the
running sum cleared only by the lock detector's asynchronous clear, and adding every count
window's error) fails rule3_drop5 (lock does not come back within the 20 us watched; a full search
and 5 to 7 band changes follow): failures = 1 (22 Dec 2026 20:00 on the RTL of 0e1905c; remade on 0878597, 20:33: failures = 1).
Before the watchdog it failed ref_stop too; the watchdog's clear is the lock detector's clear, so
a stop long enough to trip it clears the sum as well.

### Pump code 0 (open 20 Dec 2026, closed 22 Dec 2026)

Seen (20 Dec 2026, evening): with the pump's measured share in the bench's pump (0.6 of the
code's current on the filter, the detector and pump bench at tt) the case pump_code_0_15 missed
at code 0, tt: 30 uA in effect gives a slow loop whose phase was not clean within the 8 us
full-search timer, so a second search ran and lock came at 37.9 us.

Seen again on the RTL of 6d408f7 (22 Dec 2026, scratch runs of the bench with the share of the CI
run of bc827f7 at each corner): code 0 now locked in its first search at 150 MHz, but with the
detector's pulse at 52 ps (tt), 39 ps (slow) and 22 ps (fast) when lock rose, against the case's
20 ps (and the model's 50 ps, the second review's rule 1); at 146.25 MHz, fast, it did not lock
within 60 us (three searches). The largest pulse in each us after the release at code 0, tt, 150
MHz: 4819, 2471, 944, 600, 361, 138, 70, 52, 20, 8 ps: under 20 ps only 9 to 10 us after the
release (code 1: 5 us; code 2: 3 us; code 3 and up: 2 to 3 us). Lock rises 420 cycles (5.6 to
5.75 us) after a release. Why: at code 0 the loop's unity-gain frequency is about 0.4 MHz, below
the filter's zero (0.58 MHz), with a phase margin near 34 deg (by hand, 31 uA, Kvco 120 MHz/V),
so its phase rings down over several us; the phase check (set width about 1 ns) cannot see 50 ps.

Fix: at code 0 the acquisition budget and the unlock timer are both ACQ_EXTRA = 438 cycles
(6.0 us) longer, 730 and 1023 cycles; the code is read at each hold release, and every other code
keeps the counts it had (so the model's rows at the default code 12 stay as they were). Tried
first: 292 cycles more (584 and 877): at fast, 146.25 MHz, the pulse at lock was 31 ps (share
0.569); with 438, the largest pulse at lock over codes 0 to 15, three corners and three references
(144 scratch runs) was 4 ps, and lock came by 28.7 us from reset at code 0 (18 to 23 us at the
other codes). With a share of 0.5 at every corner (below any measured), one run still locked at
26 ps (code 0, fast, 146.25 MHz). The bench's pump now carries the measured share at every case
(all cases passed with it before the fix, but pump_code_0_15), and pump_code_0_15 runs the three
references.

Runs: `make -s logic-bench` (22 Dec 2026 06:12, commit 74f315f): failures = 0, pump_code_0_15 as
above; the same bench on the RTL of 6d408f7: failures = 1 (pump_code_0_15). The model at tt on
this RTL (`signoff sim signoff/powlo.toml model --corner tt --out build/signoff/mtt`, 06:01 to
06:07, a scratch copy of the worktree at 74f315f): every figure printed the same as in the CI run
of bc827f7 (lock_us 20.8831, relock_us 1.2042, relock_band_changes 0, r6_relock_us_max 8.1947,
jitter 0.7153 ps, bandwidth 2.2115 to 2.8194 MHz), but the run's own minutes. Yosys (`synth -top
pll_ctrl; stat`): 1564 generic cells, 260 flip-flops (1540 and 259 on the RTL of 6d408f7).

## Departures from the architecture's plan, with reasons

- Phase check over 12 windows, 8 of them inside the acquisition budget. With the phase check over
  the 4 count windows only (the plan) the bench's pump-dead case raised lock in 12 of 54 runs, all
  at a residual of 0.05%: the phase drifts 0.5 ns/us, so it stays under PC_WIDTH (1.0 ns) for up to
  2 x 1.0 ns / 0.0005 = 4.0 us, longer than four windows (1.75 us). Twelve windows last 5.0 us at
  153.75 MHz (25% margin). Lock still comes 421 cycles after a release (420 and the edge
  register's cycle); a relock after a loss of lock takes 12 windows (5.1 to 5.5 us) instead of 4, and a 0.5% relock must not drop lock (its
  detector pulse peaks at 0.25 ns in the bench against 1.0 ns). By hand, a dead pump at a band
  residual under 2 x 1.0 ns / 5.0 us = 0.04% can still stay under PC_WIDTH for twelve windows and
  show lock until its phase drifts past 1 ns; the bench runs 0.05% and above, as review L7 asks.
  With the width the transistor cell measured (0.855 ns at fast to 1.181 ns at slow, bench pcheck,
  21 Dec 2026) the phase stays under the widest for up to 2 x 1.181 ns / 0.0005 = 4.7 us, still
  inside the twelve windows' 5.0 us (6% margin, where 1.0 ns had 25%); the hand bound on the
  residual becomes 2 x 1.181 ns / 5.0 us = 0.047%. The pump-dead case passes at both widths
  (108 runs, lock high in 0; `make -s logic-bench`, 21 Dec 2026 20:47).
- UNLOCK_T counted from each hold release, a band step's included, with at most 2 steps before a
  search: otherwise a genuine one-code relock (1 us out of range + 1 us hold + 421 cycles) ends
  past 8 us counted from the loss of lock, in a full search.
- BIAS_WAIT 240 cycles (3.1 to 3.3 us) instead of the first guess 73: the measured start-up is 2.0 us at tt and 2.5 us at slow, as the filter's C1 charges through the hold switch and pulls vmid.
- A full search begun from the running loop holds 1 us before its first count.
- At pump code 0 the acquisition budget is 10.0 us and the full search comes after 14 us unlocked
  (the plan: 4.0 and 8 us for every code): the loop at that code settles its phase 9 to 10 us after
  a release (section "Pump code 0").
- cmp_fault, ref_gap and no_fb are this design's status bits 6, 7 and 5; ref_lost is address 5,
  bit 0 (the status register had no free bit).
- After a loss of reference, the loop is held STEP_HOLD (1 us) at vmid in the same band from the
  return before its release (the plan: held at vmid until the reference returns, then relocks):
  a short stop (0.3 us) leaves too little time in hold for C1 to reach vmid.
- The pump code reaches `icp` only while hold is high (the plan: a register that drives the pump);
  the fourth review's lesser point on a write under current.
- The fb edge count is registered (`dedge_r`) before the counts add it up, for timing over the
  whole operating range (section "Timing"): every count is one cycle later, and the lock windows
  start one cycle later so that the acquisition budget is kept; lock comes 421 cycles after a
  release, not the plan's 420.

## Rules added by the second review of the plan

1. **Lock means acquired.** A count of 4 windows of 32 clk_logic cycles resolves only 0.78% (+-2
   counts of 256 fb edges), while the band search leaves the oscillator within about 0.3% of the
   target at vmid: the count alone would raise lock 1.75 us after hold release whether or not the
   loop has acquired, even with the pump dead. The lock windows start only after the acquisition
   budget (292 clk_logic cycles after hold release), and the model's lock time fails any run in
   which lock is high while the frequency error or the detector's phase error exceeds the relock
   figure's limits (10 ppm, 50 ps).
   *How the RTL meets it:* count windows start at ACQ_WAIT (292) after each release; lock also
   needs the phase check clean over the last 12 windows (PH_WINS), longer than the longest clean
   stretch of a dead pump at a 0.05% residual (review L7). *Tested by:* L7_pump_dead (pump dead
   after release, band residuals +-0.05, 0.15 and 0.29% at each corner, 3 phases each, 45 us: lock
   never high) and lock_from_cold (detector pulse under 20 ps when lock rises). The model's half
   of the rule (model.lock_us with that check) is the model's.
2. **The sequencer's bias wait is measured, not assumed.** The wait before the first band-search
   count is set from the slowest corner's measured start-up of the bias and the oscillator (from
   power-down and from a supply ramp, in ngspice), with margin; the model gives no valid fb before
   the start-up time measured at its corner.
   *How the RTL meets it:* BIAS_WAIT is 288 cycles (3.74 us at the highest reference), 25% over
   the slowest measured start, 2.99 us at slow_cold from pd release (the oscillator's bias cell of
   the third review's repairs, 21 Dec 2026). The 240 cycles before were 24% over slow (2523 ns,
   the model bench, 20 Dec 2026) but only 4% over slow_cold once that corner was measured. With the first placeholder (110 cycles) the model's search at slow counted a half-started
   oscillator, kept a code two off, and lock_us was 28.3 us. *Tested by:* the model's case (model.lock_us at 146.25 MHz, fast, -40 C); the logic
   bench gives no fb for 1 us after reset release and every lock_from_cold run locks.
3. **The running sum restarts.** The lock detector's running sum of (count - 64) is cleared at each
   hold release and, while unlocked, whenever it leaves +-2, restarting the four-window count; so a
   relock after slipped reference cycles, with the comparator in range, ends in lock and keeps the
   band instead of a full search after 8 us.
   *How the RTL meets it:* the sum is cleared at each release, at each loss of lock and, while
   unlocked, at every count window that leaves +-2 (or sees the comparator out of range, a clk gap
   or the phase check); the windows keep running after a loss of lock without a hold release.
   *Tested by:* rule3_drop5 (five reference edges dropped while locked at each corner: lock falls,
   returns after 5.68 us, no band change, no search).
