// pll_ctrl: the control logic of the Powlo synthesizer (sky130_fd_sc_hd).
//
// Start-up sequencer, band search, lock detect with the phase check, loss of lock, relock and the
// registers, as planned in the architecture (section "Logic (pll_ctrl)") with the design review's
// R1, R6, L5 and L7 and the second review's three rules; the document of the logic (Powlo's
// docs/logic.md) gives the register map, the states and the response to each bad input.
//
// Clocked by clk = clk_logic = ref/2. Every time below is a count of clk cycles; the time in the
// comment is at the lowest reference, 146.25 MHz (13.68 ns a cycle), where every wait is longest.
// Synchronous logic throughout, except the two fb_half edge counters and the loss-of-reference
// watchdog (clocked by fb_half itself), the two-flip-flop synchronisers, and the watchdog's
// asynchronous clear of lock (and set of hold). Every wait ends by a count: nothing waits on an
// input alone.
module pll_ctrl (
  input  logic       clk,       // clk_logic = ref/2
  input  logic       rst_n,     // asynchronous assert, released synchronously inside
  input  logic       fb_half,   // fb/2: both edges counted, never sampled as data by clk
  input  logic       win_lo,    // window comparator: vtune below vth_lo (asynchronous)
  input  logic       win_hi,    // window comparator: vtune above vth_hi (asynchronous)
  input  logic       pe_wide,   // phase check latch: a detector pulse wider than PC_WIDTH (asynchronous)
  output logic       pe_clr,    // clears that latch; high for one clk cycle at a time
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,      // code 0 is the highest band: a larger code lowers f
  output logic       hold,      // 1: pump off, vctrl held at vmid
  output logic [3:0] icp,       // pump code: Icp = 50 uA x (1 + icp)
  output logic       lock
);

  // ---------------------------------------------------------------------------------------------
  // Counts (clk cycles; time at 146.25 MHz, 13.68 ns a cycle)
  // ---------------------------------------------------------------------------------------------
  // Bias and oscillator start-up before the first count: 288 cycles, 3.74 us at the highest
  // reference (13.0 ns a cycle), 3.94 us at the lowest. Bias ready from pd release is slowest at
  // slow_cold: 2.99 us (ib_cp 2.91 us, vmid 2.99 us; the oscillator's bias cell, 21 Dec 2026,
  // design notes "bias", "Start-up and bias ready"), where 240 cycles left only 4 %; 288 keeps
  // the 25 % margin of the second review's rule 2 (it was 24 % over slow's 2.52 us). With 110
  // cycles the first search window counted a half-started oscillator and the search kept a code
  // two off at slow.
  localparam logic [9:0] BIAS_WAIT  = 10'd288;
  // After each band change, before a count: 8 cycles = 109 ns (the bank settles in a few ns; the
  // Gray-code synchronisers and the edge register dedge_r lag 3 to 4 cycles: the first edges
  // counted are those of the fifth cycle after the change, the sixth without dedge_r).
  localparam logic [9:0] SETTLE     = 10'd8;
  // Search count window: 128 cycles = 1.75 us, 256 fb edges expected; +-1 edge = +-0.39%, below
  // one band step (about 0.5% near 4.8 GHz: bands about 100 MHz wide with 70 to 75% overlap).
  localparam logic [9:0] SWIN       = 10'd128;
  localparam logic [9:0] STARGET    = 10'd256;
  // Fewer than half the expected edges in a search window means no fb: the lowest band at the
  // slow corner still gives 0.85 of the target at the highest reference.
  localparam logic [9:0] NOFB_MIN   = 10'd128;
  // Walk steps after the binary search: (5 + 2) decisions x 136 cycles = 952, within 1000.
  localparam logic [1:0] WALK_MAX   = 2'd2;
  // Acquisition budget after a hold release, before the count windows: 292 cycles = 4.0 us.
  localparam logic [9:0] ACQ_WAIT   = 10'd292;
  // Lock-detect window: 32 cycles = 438 ns, 64 fb edges expected.
  localparam logic [4:0] LWIN_LAST  = 5'd31;
  localparam logic [9:0] LTARGET    = 10'd64;
  // Lock: LOCK_WINS count windows with the running sum within +-SUM_IN and the comparator in
  // range, and the phase check clean over the last PH_WINS windows. The phase-only windows run
  // during the end of the acquisition budget, so a loop that has acquired within 37 cycles of a
  // release locks at the architecture's 292 + 4 x 32 = 420 cycles (5.75 us) and one more, the
  // edge register's (dedge_r, below): 421 cycles. PH_WINS x 32 cycles must be longer than the
  // longest phase-clean stretch of a loop with a dead pump at the smallest band residual the
  // review L7 names (0.05%): 2 x PC_WIDTH / 0.0005 = 4.0 us at PC_WIDTH 1.0 ns.
  // 12 windows last 5.0 us at 153.75 MHz (25% margin); with the phase checked over the 4 count
  // windows only, the logic bench's pump-dead case raised lock in 12 of 54 runs.
  localparam logic [3:0] LOCK_WINS  = 4'd4;
  localparam logic [3:0] PH_WINS    = 4'd12;
  // First phase-only window: (PH_WINS - LOCK_WINS) windows before the end of the budget (ph_start,
  // from the budget in force, below).
  localparam logic signed [9:0] SUM_IN  = 10'sd2;   // lock needs the sum within +-2 edges
  localparam logic signed [9:0] SUM_OUT = 10'sd4;   // the sum reaching +-4 edges is a loss of lock
  // win_lo and win_hi ignored after each hold release: 219 cycles = 3.0 us (review R6).
  localparam logic [9:0] BLANK      = 10'd219;
  // Comparator out of range this long is a loss of lock and a band step: 73 cycles = 1.0 us.
  localparam logic [9:0] OOR_T      = 10'd73;
  // A band step holds vctrl at mid-rail this long: 73 cycles = 1.0 us (R1 C1 = 0.28 us).
  localparam logic [9:0] STEP_HOLD  = 10'd73;
  // Unlocked this long since the last hold release: a full search. 585 cycles = 8.0 us. Counted
  // from each release (a band step's too), so that a genuine one-code relock (lock 421 cycles
  // after its release) ends in lock, not in a search.
  localparam logic [9:0] UNLOCK_T   = 10'd585;
  // Pump code 0 (50 uA, about 31 uA of it on the filter): the loop's unity-gain frequency falls
  // to about 0.4 MHz, below the filter's zero (0.58 MHz), and its phase margin to about 34 deg (by
  // hand, Kvco 120 MHz/V), so its phase rings down slowly: in the logic bench, with the pump's
  // measured share on the filter, the detector's pulses fell under 20 ps only 9 to 10 us after a
  // release (code 1: 5 us; code 2: 3 us; tt, 150 MHz), and with the counts above lock rose at
  // 52 ps. At code 0 the acquisition budget and the unlock timer are each 438 cycles (6.0 us)
  // longer: 730 cycles (10.0 us) and 1023 cycles (14.0 us), the same 165 cycles from lock to the
  // full search as at every other code. The code is taken at each hold release; every other code
  // keeps the counts above (the default code 12 among them).
  localparam logic [9:0] ACQ_EXTRA  = 10'd438;
  // Band steps in a row without lock; one more out-of-range verdict then starts a full search
  // (bounds the walk when the loop itself is broken, e.g. a pump stuck on).
  localparam logic [1:0] MAX_STEPS  = 2'd2;
  // After a search that found no fb, hold and try again after 585 cycles = 8.0 us.
  localparam logic [9:0] NOFB_RETRY = 10'd585;
  // fb edges read in one clk cycle that can only mean clk stopped: at most 3 in normal running
  // (the highest band at the fast corner over the lowest reference, 1.18 x 2 edges a cycle), one
  // more if a synchroniser resolves late. The counts are differences modulo 256 a counter, so the
  // gap detector sees only stops shorter than 256 fb_half cycles; every stop longer than the
  // watchdog's limit (WD_LIMIT + 3 = 19 fb_half cycles at most, below) is the watchdog's, so the
  // gap detector has only the short ones to see: those leave under 30 edges a counter, far from
  // a wrap (the fourth review's lesser point: a stop of a multiple of 256 fb_half cycles, +-2
  // edges, read as a small count).
  localparam logic [8:0] GAP_EDGES  = 9'd5;
  // Loss-of-reference watchdog (the fourth review, V1). clk's activity reaches the fb_half domain
  // as ctog, a flip-flop that toggles every 4 clk cycles (each level 52.0 to 54.7 ns, longer than
  // any fb_half period, so no change is missed); the watchdog counts fb_half rising edges since
  // the last change it saw and trips at WD_LIMIT. In normal running a change comes every 4 clk
  // cycles: at most 54.7 ns / 11.0 ns + 2 = 6.97, so 6 edges (7 if a synchroniser resolves late;
  // fastest fb_half 11.0 ns, the clock constraint's, against the slowest clk, 13.68 ns), and 7 at
  // most after reset (the first toggle comes in the first cycle after the logic's reset release).
  // WD_LIMIT 16 is over twice that. Trip: at most WD_LIMIT + 3 fb_half periods after the last clk
  // edge (the change's two synchroniser flip-flops and its edge detect): 19 x 14.1 ns = 0.27 us at
  // the slowest fb_half of a lock at 146.25 MHz with vtune run down to 0 V (2.5 % low); within
  // the 1 us of the architecture for any fb_half period up to 52 ns (fb above 1.2 GHz).
  localparam logic [4:0] WD_LIMIT   = 5'd16;

  // ---------------------------------------------------------------------------------------------
  // Reset: asserted asynchronously, released on a clk edge through two flip-flops.
  // ---------------------------------------------------------------------------------------------
  logic rst_s1, rstn_i;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin rst_s1 <= 1'b0; rstn_i <= 1'b0; end
    else        begin rst_s1 <= 1'b1; rstn_i <= rst_s1; end

  // ---------------------------------------------------------------------------------------------
  // fb edge counters: free-running 8-bit counters clocked by each edge of fb_half, each with a
  // registered Gray copy that clk reads through two flip-flops (one bit changes at a time).
  // ---------------------------------------------------------------------------------------------
  function automatic logic [7:0] bin2gray(input logic [7:0] b);
    bin2gray = b ^ (b >> 1);
  endfunction
  function automatic logic [7:0] gray2bin(input logic [7:0] g);
    gray2bin = {g[7], ^g[7:6], ^g[7:5], ^g[7:4], ^g[7:3], ^g[7:2], ^g[7:1], ^g[7:0]};
  endfunction

  logic [7:0] rcnt, rgray, fcnt, fgray;
  always_ff @(posedge fb_half or negedge rst_n)
    if (!rst_n) begin rcnt <= 8'd0; rgray <= 8'd0; end
    else        begin rcnt <= rcnt + 8'd1; rgray <= bin2gray(rcnt + 8'd1); end
  always_ff @(negedge fb_half or negedge rst_n)
    if (!rst_n) begin fcnt <= 8'd0; fgray <= 8'd0; end
    else        begin fcnt <= fcnt + 8'd1; fgray <= bin2gray(fcnt + 8'd1); end

  logic [7:0] rg_s1, rg_s2, fg_s1, fg_s2, rprev, fprev;
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin
      rg_s1 <= 8'd0; rg_s2 <= 8'd0; fg_s1 <= 8'd0; fg_s2 <= 8'd0; rprev <= 8'd0; fprev <= 8'd0;
    end else begin
      rg_s1 <= rgray; rg_s2 <= rg_s1; fg_s1 <= fgray; fg_s2 <= fg_s1;
      rprev <= gray2bin(rg_s2); fprev <= gray2bin(fg_s2);
    end
  // fb edges since the last clk cycle (modulo 256 for each counter), registered: the Gray decode
  // and the two differences take one cycle, the counts that add them up the next (at ss, -40 C,
  // 1.60 V the whole path in one 13.0 ns cycle ran 1.9 ns over; the logic's document, section
  // "Timing"). Every count below reads dedge_r and gap_r, so every edge still lands in exactly
  // one count, one cycle later than it would without the register.
  wire [7:0] dr = gray2bin(rg_s2) - rprev;
  wire [7:0] df = gray2bin(fg_s2) - fprev;
  wire [8:0] dedge = {1'b0, dr} + {1'b0, df};
  logic [8:0] dedge_r;                          // the edges of the cycle before
  logic       gap_r;                            // clk stopped (the reference stopped or dropped edges)
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin dedge_r <= 9'd0; gap_r <= 1'b0; end
    else         begin dedge_r <= dedge; gap_r <= (dedge >= GAP_EDGES); end

  // ---------------------------------------------------------------------------------------------
  // Loss-of-reference watchdog (the fourth review, V1). Every register above runs on clk, which
  // stops with the reference; the watchdog runs on fb_half (the oscillator runs on).
  //   clk domain:     cdiv counts clk cycles; ctog = cdiv[2] toggles every 4 cycles.
  //   fb_half domain: ctog through two flip-flops (tg_s1, tg_s2) and an edge detect (tg_s3); wdc
  //                   counts fb_half rising edges since the last change seen; ref_gone rises when
  //                   it reaches WD_LIMIT and falls at the first change seen once clk runs again.
  //   clk domain:     go_s1 and rg_c are set asynchronously by ref_gone and released on clk edges
  //                   (two, as a reset synchroniser), so rg_c is high from the trip until two clk
  //                   edges after ref_gone falls. rg_c clears lock's flip-flop (and the whole lock
  //                   detector) and sets hold's asynchronously: no clk edge is needed for either.
  //                   rl_s1, rl_s2 take rg_c as an asynchronous input (two flip-flops); rl_ev, its
  //                   rise, tells the sequencer when clk runs again: the reference came back.
  // Reset: rst_n clears the fb_half domain at once (ref_gone low: the reference is taken as
  // present), so a reset with fb_half not yet started blocks nothing: the watchdog counts only
  // fb_half edges, and clk's toggles start at the logic's reset release.
  // ---------------------------------------------------------------------------------------------
  logic [2:0] cdiv;
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) cdiv <= 3'd3;                  // the first toggle in the first cycle after reset
    else         cdiv <= cdiv + 3'd1;
  wire ctog = cdiv[2];

  logic       locked;                   // the lock detector's verdict: the lock output's flip-flop
  logic       tg_s1, tg_s2, tg_s3, gone_lk;
  logic       ref_gone /*verilator public_flat_rd*/;
  logic [4:0] wdc /*verilator public_flat_rd*/;
  wire        tg_chg = tg_s2 ^ tg_s3;
  wire        wd_trip = !tg_chg && (wdc >= WD_LIMIT - 5'd1);
  always_ff @(posedge fb_half or negedge rst_n)
    if (!rst_n) begin
      tg_s1 <= 1'b0; tg_s2 <= 1'b0; tg_s3 <= 1'b0; wdc <= 5'd0; ref_gone <= 1'b0; gone_lk <= 1'b0;
    end else begin
      tg_s1 <= ctog; tg_s2 <= tg_s1; tg_s3 <= tg_s2;
      if (tg_chg)               wdc <= 5'd0;
      else if (wdc != WD_LIMIT) wdc <= wdc + 5'd1;
      ref_gone <= wd_trip;
      // lock as it stood at the trip (clk has stopped, so lock is steady): lost_lock on return
      if (!tg_chg && wdc == WD_LIMIT - 5'd1) gone_lk <= locked;   // the trip's own edge
    end

  logic go_s1, rg_c;
  always_ff @(posedge clk or posedge ref_gone)
    if (ref_gone) begin go_s1 <= 1'b1; rg_c <= 1'b1; end
    else          begin go_s1 <= 1'b0; rg_c <= go_s1; end
  // The lock detector's (lock's) clear and hold's set: the logic's reset, or the watchdog.
  wire rg_rst_n = rstn_i & ~rg_c;

  logic rl_s1, rl_s2, rl_s3;
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin rl_s1 <= 1'b0; rl_s2 <= 1'b0; rl_s3 <= 1'b0; end
    else         begin rl_s1 <= rg_c; rl_s2 <= rl_s1; rl_s3 <= rl_s2; end
  // The reference came back after a trip: high for one cycle, two clk edges after clk restarts.
  // The first fb count after the return (every edge of the stop, modulo 256) reaches dedge_r one
  // cycle after rl_ev: each user of rl_ev below keeps it out of any count.
  wire rl_ev = rl_s2 & ~rl_s3;

  // Comparator and phase check: two flip-flops each.
  logic wl_s1, wl_s, wh_s1, wh_s, pe_s1, pe_s;
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin wl_s1 <= 1'b0; wl_s <= 1'b0; wh_s1 <= 1'b0; wh_s <= 1'b0; pe_s1 <= 1'b0; pe_s <= 1'b0; end
    else begin wl_s1 <= win_lo; wl_s <= wl_s1; wh_s1 <= win_hi; wh_s <= wh_s1; pe_s1 <= pe_wide; pe_s <= pe_s1; end
  wire oor = wl_s | wh_s;

  // ---------------------------------------------------------------------------------------------
  // Registers. 0 ctrl {0 enable, 1 restart (self-clearing), 2 band_override_en}; 1 band override;
  // 2 pump code; 3 status (read only but for the write-1-to-clear bits 4 and 7); 4 band in use;
  // 5 reference status (read only but for the write-1-to-clear bit 0, ref_lost).
  // ---------------------------------------------------------------------------------------------
  logic       en_r, ovr_en_r, lost_r, gapseen_r, nofb_r, cmpf_r, reflost_r;
  logic [4:0] ovr_band_r;
  logic [3:0] icp_r, icp_q;
  wire wr_ctrl = reg_we && (reg_addr == 3'd0);
  wire wr_ovr  = reg_we && (reg_addr == 3'd1);
  wire wr_icp  = reg_we && (reg_addr == 3'd2);
  wire wr_stat = reg_we && (reg_addr == 3'd3);
  wire wr_refs = reg_we && (reg_addr == 3'd5);

  // Requests from register writes, decoded against the current values.
  wire req_off     = wr_ctrl && !reg_wdata[0];                         // disable: hold, idle
  wire req_restart = wr_ctrl && reg_wdata[0] && (reg_wdata[1] || !en_r); // restart, or enable rising
  wire req_ovr_off = wr_ctrl && !reg_wdata[2] && ovr_en_r;             // back to the search's band
  wire req_ovr_new = (wr_ctrl && reg_wdata[2] && !ovr_en_r) ||
                     (wr_ovr && ovr_en_r && (reg_wdata[4:0] != ovr_band_r)); // band in use changes
  wire ovr_en_nx   = wr_ctrl ? reg_wdata[2] : ovr_en_r;                 // as from the next cycle

  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin
      en_r <= 1'b1;            // the loop starts itself at reset release
      ovr_en_r <= 1'b0;
      ovr_band_r <= 5'd16;
      icp_r <= 4'd12;          // 650 uA, the design point: about 400 uA reach the filter
    end else begin
      if (wr_ctrl) begin en_r <= reg_wdata[0]; ovr_en_r <= reg_wdata[2]; end
      if (wr_ovr)  ovr_band_r <= reg_wdata[4:0];
      if (wr_icp)  icp_r <= reg_wdata[3:0];
    end

  // ---------------------------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------------------------
  typedef enum logic [2:0] {S_OFF, S_BIAS, S_SEARCH, S_NOFB, S_STEP, S_RUN} st_t;
  st_t        st /*verilator public_flat_rd*/;
  logic [9:0] tmr;                      // the wait of BIAS, NOFB and STEP
  logic [4:0] band_r;
  logic       hold_r, rel;              // rel: high in the first cycle after a hold release

  // from the band search
  typedef enum logic [1:0] {SR_IDLE, SR_WAIT, SR_COUNT} sr_t;
  sr_t        sr;
  logic       srch_go, srch_done, srch_fin, srch_nofb, srch_cmp;
  logic [4:0] srch_code, srch_result;
  // from the lock detector and the relock timers
  logic       loss, step_req, step_up, full_req, cmp_win_or;

  st_t st_nx;
  always_comb begin
    st_nx = st;
    if (req_off)                                    st_nx = S_OFF;
    else if (req_restart)                           st_nx = S_BIAS;
    else if (st == S_OFF)                           st_nx = S_OFF;
    else if (req_ovr_off && st != S_BIAS && st != S_NOFB) st_nx = S_SEARCH;
    else if (req_ovr_new && (st == S_SEARCH || st == S_STEP || st == S_RUN)) st_nx = S_STEP;
    else case (st)
      S_BIAS:   if (tmr == BIAS_WAIT - 10'd1) st_nx = S_SEARCH;
      S_SEARCH: if (srch_fin) st_nx = S_RUN; else if (srch_nofb) st_nx = S_NOFB;
      S_NOFB:   if (tmr == NOFB_RETRY - 10'd1) st_nx = S_SEARCH;
      S_STEP:   if (tmr == STEP_HOLD - 10'd1) st_nx = S_RUN;
      // the reference came back after a trip: hold STEP_HOLD at vmid in the same band, release
      S_RUN:    if (rl_ev) st_nx = S_STEP; else if (full_req) st_nx = S_SEARCH; else if (step_req) st_nx = S_STEP;
      default:  st_nx = S_BIAS;
    endcase
  end
  // A search starts on every entry into S_SEARCH, and again when the override is switched off
  // during a search.
  assign srch_go = (st_nx == S_SEARCH) && (st != S_SEARCH || req_ovr_off);

  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin
      st <= S_BIAS; tmr <= 10'd0; band_r <= 5'd16; rel <= 1'b0;
    end else begin
      st     <= st_nx;
      // a band-step hold counts afresh from the reference's return
      tmr    <= (st_nx != st || req_ovr_new || rl_ev) ? 10'd0 : tmr + 10'd1;
      rel    <= (st_nx == S_RUN) && (st != S_RUN);
      if (st_nx == S_STEP && req_ovr_new)        band_r <= wr_ovr ? reg_wdata[4:0] : ovr_band_r;
      else if (st == S_RUN && st_nx == S_STEP && !rl_ev) band_r <= step_up ? band_r + 5'd1 : band_r - 5'd1;
      else if (st == S_SEARCH && srch_done)      band_r <= srch_result;  // a cycle before the release
      else if (st == S_SEARCH && sr != SR_IDLE)  band_r <= srch_code;
    end
  // hold: set asynchronously by the watchdog (rg_c) as well as by the reset, so that the pump is
  // off and vctrl goes to vmid while the reference is gone; otherwise it changes on clk edges.
  always_ff @(posedge clk or negedge rg_rst_n)
    if (!rg_rst_n) hold_r <= 1'b1;
    else           hold_r <= (st_nx != S_RUN);          // released on a clk edge
  assign band = band_r;
  assign hold = hold_r;

  // The pump code reaches the pump only while hold is high (pump off): a write in the running loop
  // would switch units' gates onto the pump's bias under current (the fourth review's lesser
  // point: a dip of vbp and a phase hit), so it waits for the next hold (a band step, a search,
  // a reference loss, restart or disable). The register reads back what was written.
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i)     icp_q <= 4'd12;
    else if (hold_r) icp_q <= icp_r;
  assign icp = icp_q;
  wire run = (st == S_RUN);

  // Status flags.
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin
      lost_r <= 1'b0; gapseen_r <= 1'b0; nofb_r <= 1'b0; cmpf_r <= 1'b0; reflost_r <= 1'b0;
    end else begin
      // lost_lock: also when the watchdog cleared a lock (gone_lk: lock at the trip, steady since)
      if (loss || (rl_ev && gone_lk))               lost_r <= 1'b1;
      else if (req_restart || (wr_stat && reg_wdata[4])) lost_r <= 1'b0;
      // ref_gap: clk stopped while counting, short stops (gap_r) and long ones (the watchdog's)
      if ((gap_r || rl_ev) && (st == S_SEARCH || st == S_RUN)) gapseen_r <= 1'b1;
      else if (wr_stat && reg_wdata[7])             gapseen_r <= 1'b0;
      // ref_lost: the watchdog tripped (set when clk runs again; write 1 to clear)
      if (rl_ev)                                    reflost_r <= 1'b1;
      else if (wr_refs && reg_wdata[0])             reflost_r <= 1'b0;
      if (st == S_SEARCH && srch_nofb)              nofb_r <= 1'b1;
      else if (st == S_SEARCH && srch_done)         nofb_r <= 1'b0;
      // The comparator must read in range while vtune is held at vmid: checked over the last
      // window of each search and the last 32 cycles of each band-step hold.
      if (st == S_SEARCH && srch_done)              cmpf_r <= srch_cmp;
      else if (st == S_STEP && st_nx == S_RUN)      cmpf_r <= cmp_win_or;
    end

  // ---------------------------------------------------------------------------------------------
  // Band search: binary search MSB first, then a walk one code at a time while the count error
  // keeps its sign, keeping the nearer code. Each decision: SETTLE cycles, then SWIN cycles of count.
  // ---------------------------------------------------------------------------------------------
  logic [9:0] sc;                       // cycle in the wait or the window
  logic [9:0] scnt;                     // edges counted so far in the window (saturates)
  logic       sgap, scmp;               // a clk gap / comparator out of range in this window
  logic       slong;                    // the first wait of a search begun from the running loop
  logic [2:0] sbit;                     // binary: the bit on trial; 0 during the walk
  logic       walking;
  logic [1:0] wsteps;
  logic [4:0] mcode;                    // walk: the code measured before the present one
  logic signed [10:0] merr;             // and its count error

  wire [9:0] sdelta = {1'b0, dedge_r};
  wire [9:0] scnt_end = (scnt + sdelta > 10'd511) ? 10'd511 : scnt + sdelta;   // this window's count
  wire signed [10:0] serr = $signed({1'b0, scnt_end}) - $signed({1'b0, STARGET});
  wire signed [10:0] sabs = serr[10] ? -serr : serr;
  wire signed [10:0] mabs = merr[10] ? -merr : merr;
  wire s_last = (sr == SR_COUNT) && (sc == SWIN - 10'd1);
  // a clk gap in this window: a short stop (gap_r) or the reference back after a trip (rl_ev)
  wire s_gapw = sgap | gap_r | rl_ev;
  wire s_pos  = !serr[10] && (serr != 11'sd0);     // f above the target: a larger code
  wire s_neg  = serr[10];

  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin
      sr <= SR_IDLE; sc <= 10'd0; scnt <= 10'd0; sgap <= 1'b0; scmp <= 1'b0; sbit <= 3'd4;
      walking <= 1'b0; wsteps <= 2'd0; mcode <= 5'd0; merr <= 11'sd0; srch_code <= 5'd16; slong <= 1'b0;
      srch_done <= 1'b0; srch_fin <= 1'b0; srch_nofb <= 1'b0; srch_result <= 5'd16; srch_cmp <= 1'b0;
    end else begin
      srch_done <= 1'b0;
      srch_fin  <= srch_done;           // the release follows the band's last change by a cycle
      srch_nofb <= 1'b0;
      if (srch_go) begin
        sr <= SR_WAIT; sc <= 10'd0; sbit <= 3'd4; walking <= 1'b0; wsteps <= 2'd0;
        srch_code <= ovr_en_nx ? ovr_band_r : 5'b10000;   // MSB on trial
        // From the running loop, vtune may sit far from vmid: hold STEP_HOLD cycles (1 us,
        // 3.5 x (R1 + Ron) C1) before the first count rather than SETTLE.
        slong <= (st == S_RUN || st == S_STEP);
      end else if (st != S_SEARCH || srch_done || srch_fin || srch_nofb) begin
        sr <= SR_IDLE;
      end else if (sr == SR_WAIT) begin
        sc <= rl_ev ? 10'd0 : sc + 10'd1;     // back from a trip: the wait again, so that the
                                              // stop's edges (dedge_r, next cycle) are not counted
        if (!rl_ev && sc == (slong ? STEP_HOLD : SETTLE) - 10'd1) begin slong <= 1'b0; sr <= SR_COUNT; sc <= 10'd0; scnt <= 10'd0; sgap <= 1'b0; scmp <= 1'b0; end
      end else if (sr == SR_COUNT) begin
        sc <= sc + 10'd1;
        scnt <= scnt_end;
        sgap <= s_gapw;
        scmp <= scmp | oor;
        if (s_last) begin
          sr <= SR_WAIT; sc <= 10'd0;
          srch_cmp <= scmp | oor;
          if (s_gapw) begin
            // clk stopped inside the window: its count means nothing; count this code again
          end else if (scnt_end < NOFB_MIN) begin
            srch_nofb <= 1'b1;
          end else if (ovr_en_r) begin
            srch_result <= ovr_band_r; srch_done <= 1'b1;       // override: one count, fb checked
          end else if (!walking) begin
            // binary step: keep the trial bit if f is still above the target
            if (sbit != 3'd0) begin
              srch_code <= (s_pos ? srch_code : (srch_code & ~(5'd1 << sbit))) | (5'd1 << (sbit - 3'd1));
              sbit <= sbit - 3'd1;
            end else if (serr == 11'sd0 || (s_pos && srch_code == 5'd31)) begin
              srch_result <= srch_code; srch_done <= 1'b1;
            end else begin
              // walk from this measured code toward the target
              walking <= 1'b1; wsteps <= 2'd1; mcode <= srch_code; merr <= serr;
              srch_code <= s_pos ? srch_code + 5'd1 : srch_code - 5'd1;
            end
          end else begin
            if (serr == 11'sd0) begin
              srch_result <= srch_code; srch_done <= 1'b1;
            end else if ((s_pos == !merr[10]) && (s_neg == merr[10])) begin
              // error kept its sign: step again while steps and codes remain
              if (wsteps != WALK_MAX && !(s_pos && srch_code == 5'd31) && !(s_neg && srch_code == 5'd0)) begin
                wsteps <= wsteps + 2'd1; mcode <= srch_code; merr <= serr;
                srch_code <= s_pos ? srch_code + 5'd1 : srch_code - 5'd1;
              end else begin
                srch_result <= srch_code; srch_done <= 1'b1;
              end
            end else begin
              srch_result <= (sabs <= mabs) ? srch_code : mcode; srch_done <= 1'b1;
            end
          end
        end
      end
    end

  // ---------------------------------------------------------------------------------------------
  // Lock detect: windows of 32 cycles from ph_start + 1 after a release; the count windows are
  // those from acq_wait + 1 on, a cycle later than without the edge register dedge_r, so that a
  // count window holds the edges it held without it (the first count window those of the cycles
  // from acq_wait - 2 on: the acquisition budget is kept whole). pe_clr is high in the
  // second-last cycle of each window (cycle 30), and two cycles before the first one starts. The latch read at a window's last cycle (cycle 31) through
  // the two flip-flops is its state at the end of cycle 29: it covers the 31 cycles since the
  // clear (cycle 31 of the window before, then 0 to 29); cycle 30, the clear's, is not seen.
  // ---------------------------------------------------------------------------------------------
  logic [9:0] acq;                      // cycles since the release, up to ACQ_WAIT
  logic       won;                      // windows running
  logic [4:0] wc;                       // cycle in the window
  logic       wcount;                   // this window is a count window
  logic [6:0] wcnt;                     // edges in the window so far (saturates)
  logic       wgap, wcmp;
  logic signed [9:0] sum;
  logic [3:0] good, phc;
  logic       force_loss;               // from the relock timers: comparator out of range 1 us
  logic       cp0;                      // pump code 0 at the last hold release: the longer counts
  wire [9:0] acq_wait = cp0 ? ACQ_WAIT + ACQ_EXTRA : ACQ_WAIT;
  wire [9:0] ph_start = acq_wait - 10'd32 * {6'd0, PH_WINS - LOCK_WINS};
  wire [9:0] unlock_t = cp0 ? UNLOCK_T + ACQ_EXTRA : UNLOCK_T;

  wire [7:0] wcnt_sum = {1'b0, wcnt} + dedge_r[7:0];
  wire [6:0] wcnt_end = (dedge_r > 9'd127 || wcnt_sum > 8'd127) ? 7'd127 : wcnt_sum[6:0];
  wire signed [9:0] werr = $signed({3'b000, wcnt_end}) - $signed(LTARGET);
  wire signed [9:0] sum_n = sum + werr;
  wire w_last   = won && (wc == LWIN_LAST);
  wire w_phbad  = pe_s;
  wire w_gapbad = wgap | gap_r;
  wire w_cmpbad = wcmp | oor;
  wire w_sumin  = (sum_n <= SUM_IN) && (sum_n >= -SUM_IN);
  wire w_sumout = (sum_n >= SUM_OUT) || (sum_n <= -SUM_OUT);
  wire [3:0] phc_n = w_phbad ? 4'd0 : (phc == 4'd15 ? phc : phc + 4'd1);
  wire w_good   = wcount && w_sumin && !w_cmpbad && !w_gapbad && !w_phbad;
  wire w_loss   = w_last && wcount && (w_sumout || w_phbad || w_gapbad);

  // Cleared asynchronously by the reset and by the watchdog (rg_rst_n): lock falls with no clk
  // edge when the reference stops; the detector starts afresh after the return's hold.
  always_ff @(posedge clk or negedge rg_rst_n)
    if (!rg_rst_n) begin
      acq <= 10'd0; won <= 1'b0; wc <= 5'd0; wcount <= 1'b0; wcnt <= 7'd0; wgap <= 1'b0; wcmp <= 1'b0;
      sum <= 10'sd0; good <= 4'd0; phc <= 4'd0; locked <= 1'b0; loss <= 1'b0; pe_clr <= 1'b0; cp0 <= 1'b0;
    end else begin
      loss <= 1'b0;
      pe_clr <= 1'b0;
      if (!run) begin
        acq <= 10'd0; won <= 1'b0; wc <= 5'd0; wcount <= 1'b0; sum <= 10'sd0; good <= 4'd0; phc <= 4'd0;
        locked <= 1'b0;
        cp0 <= (icp_r == 4'd0);
      end else begin
        if (rel) pe_clr <= 1'b1;
        if (acq != acq_wait) acq <= acq + 10'd1;
        if (!won && acq == ph_start - 10'd2) pe_clr <= 1'b1;     // high in cycle ph_start - 1
        if (!won && acq == ph_start) begin                         // window cycle 0 at ph_start + 1
          won <= 1'b1; wc <= 5'd0; wcnt <= 7'd0; wgap <= 1'b0; wcmp <= 1'b0;
          wcount <= (ph_start >= acq_wait);
        end
        if (won) begin
          wc   <= wc + 5'd1;                                 // wraps to 0 after 31
          wcnt <= w_last ? 7'd0 : wcnt_end;
          wgap <= w_last ? 1'b0 : w_gapbad;
          wcmp <= w_last ? 1'b0 : w_cmpbad;
          if (wc == LWIN_LAST - 5'd2) pe_clr <= 1'b1;           // high in cycle 30
          if (w_last) begin
            wcount <= (acq >= acq_wait);                      // the next window from acq_wait + 1 on
            phc <= phc_n;
            if (!locked) begin
              if (w_good) begin
                sum <= sum_n; good <= (good == 4'd15) ? good : good + 4'd1;
                if (good + 4'd1 >= LOCK_WINS && phc_n >= PH_WINS) locked <= 1'b1;
              end else if (wcount) begin
                sum <= 10'sd0; good <= 4'd0;                 // the count restarts
              end
            end else if (w_loss) begin
              locked <= 1'b0; loss <= 1'b1; sum <= 10'sd0; good <= 4'd0; phc <= 4'd0;
            end else begin
              sum <= sum_n;
            end
          end
        end
        if (force_loss && locked) begin
          locked <= 1'b0; loss <= 1'b1; sum <= 10'sd0; good <= 4'd0;
        end
      end
    end
  assign lock = locked;

  // ---------------------------------------------------------------------------------------------
  // Relock: comparator blank after each release, out-of-range timer, band step toward the
  // centre, unlocked timer and full search.
  // ---------------------------------------------------------------------------------------------
  logic [9:0] blank, oorc, ulc;
  logic [1:0] nsteps;                   // band steps since the last lock or search
  logic       cmp_hold_or;
  always_ff @(posedge clk or negedge rstn_i)
    if (!rstn_i) begin
      blank <= 10'd0; oorc <= 10'd0; ulc <= 10'd0; nsteps <= 2'd0; cmp_hold_or <= 1'b0;
    end else begin
      if (locked || st == S_SEARCH) nsteps <= 2'd0;
      else if (step_req) nsteps <= nsteps + 2'd1;
      if (rel) blank <= 10'd0; else if (run && blank != BLANK) blank <= blank + 10'd1;
      if (!run || rel || blank != BLANK || !oor || oorc == OOR_T - 10'd1) oorc <= 10'd0;
      else oorc <= oorc + 10'd1;
      // unlocked time since the last hold release (a search's or a band step's); cleared by lock
      if (locked || rel || !run) ulc <= 10'd0;
      else if (ulc != unlock_t) ulc <= ulc + 10'd1;
      // comparator during the last 32 cycles of a band-step hold
      if (st != S_STEP || tmr < STEP_HOLD - 10'd32) cmp_hold_or <= 1'b0;
      else cmp_hold_or <= cmp_hold_or | oor;
    end
  assign cmp_win_or = cmp_hold_or | oor;
  wire oor_fire = run && (blank == BLANK) && oor && (oorc == OOR_T - 10'd1);
  assign force_loss = oor_fire;
  // win_hi: vtune high, f must rise: a smaller code. Not while the comparator is known faulty or
  // the band is overridden, nor past either end of the bank.
  assign step_up  = wl_s;
  wire   step_ok  = !cmpf_r && !ovr_en_r &&
                    !(wl_s && wh_s) && !(wl_s && band_r == 5'd31) && !(wh_s && band_r == 5'd0);
  assign step_req = oor_fire && step_ok && (nsteps != MAX_STEPS);
  assign full_req = run && ((ulc == unlock_t) || (oor_fire && step_ok && nsteps == MAX_STEPS));

  // reg_wdata[6:5] are written to no register
  /* verilator lint_off UNUSEDSIGNAL */
  wire unused_wdata = &{1'b0, reg_wdata[6:5]};
  /* verilator lint_on UNUSEDSIGNAL */

  // ---------------------------------------------------------------------------------------------
  // Register read (combinational)
  // ---------------------------------------------------------------------------------------------
  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {5'd0, ovr_en_r, 1'b0, en_r};
      3'd1:    reg_rdata = {3'd0, ovr_band_r};
      3'd2:    reg_rdata = {4'd0, icp_r};
      3'd3:    reg_rdata = {gapseen_r, cmpf_r, nofb_r, lost_r, wh_s, wl_s,
                            (st == S_BIAS || st == S_SEARCH || st == S_NOFB || st == S_STEP), locked};
      3'd4:    reg_rdata = {3'd0, band_r};
      3'd5:    reg_rdata = {7'd0, reflost_r};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
