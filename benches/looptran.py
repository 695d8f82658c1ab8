"""Whole-loop bench `loop`: the transistor loop of Powlo at one corner.

1. Block figures of bias, window comparator and hold switch (benches/blocks.py), and the hold's
   disturbance of vmid (hold_disturbance): bias + hold_switch + lpf with the pump node left at a
   window edge (1.35 V and 0.45 V, held by the filter's capacitors), then hold engaging.
2. Band choice from this corner's own oscillator (band_direct): short transients of the
   oscillator fixture (vco + coil + bias + buf50 into its 50 Ohm load) + cmldiv_a (as the tank's
   load) with vtune tied to vmid,
   one band code at a time in one ngspice run: a binary search MSB first (code 0 is the highest
   band, each set bit lowers f; a bit stays set while f stays at or above 4.8 GHz), then the code
   and its two neighbours, keeping the one nearest 4.8 GHz. main(band) may be given another band
   (the model's band search); band_direct is then printed as the check.
3. Two transients of top/powlo_analog.sp in that band, side by side (two ngspice processes, each
   at most about 1.8 us of transient: the architecture, "Benches and cost"), ref 150 MHz CMOS
   with 100 ps edges, the design pump code, pd = 0, hold = 1 for the first HOLD_CYCLES reference cycles
   (bias and oscillator start, vctrl at vmid):
   cold  hold released mid-way through a low half-cycle of ref, a quarter period before a rising
         edge; LOCK_CYCLES cycles to lock and POWER_CYCLES (0.3 us) in lock for power, the final
         error and the spur. Figures: locked, power_transistors_mw (the deck's supply power
         over that 0.3 us; loop.power_mw adds the logic's estimate, benches/loop.py), the power
         of each block over the same window from the ammeters in top/powlo_analog.sp
         (power_BLOCK_mw, BLOCK as in POWER_BLOCKS) and their sum's difference from the deck's
         total (power_blocks_diff_pct), lock_time_us, final_ppm, phase_error_ps,
         phase_error_max_ps, phase_error_win1_ps and phase_error_win2_ps (the mean detector phase
         error over the first and the second half of the locked window, the design review's L1),
         locked_pe_ps (the magnitude of the mean detector phase error over the last 0.15 us: row
         locked_phase_error, the third review's T3; locked_pe_edges, the edges it averages),
         vtune_final_v, f_osc_ghz, spur_dbc_out (the tank's sideband at fref) and
         spur_half_dbc_out (at fref/2: the locked detector phase error alternates from one
         reference cycle to the next). Samples (one a reference cycle: time, vtune,
         detector phase error) go to $SIGNOFF_DIR/loop_lock.csv.
   step  a short held run first finds fb's edges and period in the hold; the step's reference
         runs at that period (within the reference's range) and one of its rising edges falls
         on fb's first predicted edge at least a quarter period after the release, so the loop
         starts at its lock point with the first detector edges together; hold is released at
         TREL (as in the cold case), the loop runs STEP_LOCK_CYCLES (0.3 us), then every
         reference edge from TSTEP on is delayed by STEP_DELAY (100 ps) and the loop is watched
         until TEND = TSTEP + 1.2 us (step_times). Samples (time_s, vtune_v just before each
         reference edge, phase_error_s) go to $SIGNOFF_DIR/loop_step.csv, the same form as the
         model's step case, run with the same reference (`powlo_model PARAMS step FREF BAND TREL
         TSTEP TEND CSV TREF1`). Figures: step_locked_before
         (fb within 0.05%, phase error under 200 ps and vtune within 2 mV of its mean over the
         last 0.1 us before the step), step_peak_mv (peak vtune deviation after the step against
         that mean), and checks of the step itself.
   step_error_pct(trans_csv, model_csv, tstep) gives loop.step_error_pct from the two CSVs.
4. Cost: points_per_s_cold, points_per_s_step (accepted time points a second of each whole-loop
   process), sim_minutes_cold, sim_minutes_step (each process's wall minutes, the step's held
   pre-run included), sim_minutes (the bench's whole wall time in ngspice) and points_per_s (the
   cold process's, as before).

Every figure comes from a simulation run here at this corner; a missing measure ends the bench
with a non-zero exit, after the figures of what did run are printed.
"""
import concurrent.futures
import csv
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import blocks  # noqa: E402

FREF = 150e6                # reference, Hz
TREF = 1.0 / FREF
NDIV = 32
FTARGET = NDIV * FREF       # 4.8 GHz
DT_MAX = 4e-12              # max time step: about 50 a tank cycle at 4.8 GHz
T0 = 1e-9                   # the first reference edge (cold case; the model's step case too)
HOLD_CYCLES = 15            # 0.1 us held at vmid: the transient starts from the bias's operating
                            # point, so only the oscillator and dividers start (about 20 ns)
LOCK_CYCLES = 210           # 1.4 us to lock: the transistor loop settled vtune within 2 mV
                            # 0.84 us after release at tt, 1.14 us at slow and 1.31 us at fast
                            # (this bench, 20 Dec 2026; at fast the release phase sent vtune to
                            # the rail for 0.3 us of cycle slips first); the transient costs about
                            # 26 minutes a simulated microsecond on one loaded core
POWER_CYCLES = 45           # 0.3 us in lock: power, final error, spur; cold total 270 cycles,
                            # 1.8 us
# Power by block: the ammeters of top/powlo_analog.sp (0 V sources vam_NAME on each block's
# supply), as (figure name, ammeter). The vco's includes the coil's centre tap; pfd includes the
# two phase checks; tspc the five tspcdiv (three in the chain, ref/2 and fb/2) and the two
# clock buffers after ref/2 and fb/2.
POWER_BLOCKS = [("bias", "vam_bias"), ("pfd", "vam_pfd"), ("cp", "vam_cp"),
                ("hold", "vam_hold"), ("vco", "vam_vco"), ("buf50", "vam_buf"),
                ("cmldiv_a", "vam_diva"), ("cmldiv_b", "vam_divb"), ("cml2cmos", "vam_c2c"),
                ("tspc", "vam_tspc"), ("window_comp", "vam_win")]
POWER_SUM_TOL_PCT = 0.1     # the blocks' sum against the deck's total
PUMP_CODE = spice.PUMP_CODE # the design point
BAND_TSTOP = 8e-9           # one oscillator run: start-up, then 10 cycles measured after 5 ns
LOCK_PPM = 500.0            # 0.05 %
LOCK_PS = 200.0
LOCKED_PE_WINDOW = 0.15e-6  # loop.locked_pe_ps: the cold lock's last 0.15 us (the architecture)
SETTLE_V = 2e-3             # lock time: vtune within 2 mV (about 50 ppm) of its final value

# The step case (its times are passed as they are to the model's step case)
TREL = T0 + HOLD_CYCLES * TREF - TREF / 4       # hold release, s (the cold case's too)
STEP_LOCK_CYCLES = 45       # 0.3 us from release to the step: the step's reference runs at fb's
                            # own rate in the hold, edges together at release, so the loop
                            # starts locked (at 150 MHz vtune had to move up to 0.15 V from vmid,
                            # and at fast it had not settled 0.6 us after release)
STEP_WATCH = 1.2e-6         # the step is watched 1.2 us (the architecture, loop.step_error_pct)
TSTEP = T0 + (HOLD_CYCLES + STEP_LOCK_CYCLES) * TREF - TREF / 2   # nominal (at 150 MHz, first
TEND = TSTEP + STEP_WATCH   # edge at T0): 1.598 us; each run places its own (step_times)
STEP_DELAY = 100e-12        # the reference's phase step
VT_BEFORE = 0.05 * TREF     # vtune is read a twentieth of a reference cycle before each edge,
VT_WINDOW = 5 / FTARGET     # as its mean over five tank periods (1.04 ns): no tank ripple
STEP_PRE = 0.1e-6           # the pre-step window: the deviation's reference and the lock check
FB_FIT_FROM = 0.04e-6       # fb edges in the hold used to predict the first edge after release

# hold engaging from a window edge (the design review, lesser points)
HOLD_T_ON = 20e-9           # hold rises at this time
HOLD_TSTOP = 4e-6           # about ten times the filter's time constant through the hold
HOLD_RECOVER = 0.01         # ib_cp back within 1 % of its value before hold
HOLD_T_LATE = 50e-9         # after the hold switch has emptied C2 (a few ns), C1 still pulls
VARACTOR_C = 0.3e-12        # the varactors' load on vtune as the filter's design assumes
HOLD_T_BAND = 1e-6          # a band step's hold at mid-rail (the logic), then released
HOLD_IB_MAX = 0.02          # ib_vco and ib_buf move under 2 % (the architecture, "Hold engaging")


def osc_deck():
    """The band search: one ngspice run, the search itself in .control."""
    vdd = spice.VDD
    lines = [
        "* loop bench, band choice: oscillator at vtune = vmid, binary search over band codes",
        spice.includes().rstrip("\n"),
        f".include {spice.top('benches/fixtures/oscillator.sp')}",
        ".options method=trap reltol=1e-3",
        f"Vvdd vdd 0 {vdd}",
    ]
    for k in range(5):
        lines.append(f"Vb{k} b{k} 0 0")
    lines += [
        "* the oscillator fixture (vco on the coil, the bias cell with pd low and its receivers'",
        "* diodes, buf50 into 10 nF and 50 Ohm), vtune on the bias cell's own vmid (xosc.vmid)",
        "xosc vdd vdd 0 xosc.vmid b0 b1 b2 b3 b4 tankp tankn vb_div pad oscillator",
        "xdiva vdd 0 vb_div tankp tankn d2p d2n cmldiv_a",
        "* a 50 fC kick starts the oscillator off its balanced operating point",
        "Ikick 0 tankp pulse(0 1m 0 10p 10p 30p 1)",
        "Bd vd 0 V = v(tankp) - v(tankn)",
        ".options srcsteps=50",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10p 1n 0",
        "let code = 0",
        "let bit = 16",
    ]
    run = [
        f"tran {DT_MAX} {BAND_TSTOP} 0 {DT_MAX}",
        "meas tran ta when v(vd)=0 rise=1 td=5n",
        "meas tran tb when v(vd)=0 rise=11 td=5n",
        "meas tran vpk max v(vd) from=5n",
        "let fosc = 10/(tb - ta)",
        "let vpkosc = vpk",
        "* keep the results in the const plot and drop the waveforms before the next run",
        "setplot const",
        "let fosc = tran1.fosc",
        "let vpkosc = tran1.vpkosc",
        "destroy tran1",
    ]

    def setcode(var):
        out = [f"let rest = {var}"]
        for k in (4, 3, 2, 1, 0):
            out += [f"let bk = floor(rest/{2**k})", f"let rest = rest - {2**k}*bk",
                    f"let vbk = bk*{vdd}", f"alter vb{k} dc = $&vbk"]
        return out

    # binary search, MSB first
    lines += ["while bit >= 1", "let trial = code + bit"] + setcode("trial") + run + [
        "print trial fosc vpkosc",
        f"if fosc >= {FTARGET}", "let code = trial", "end",
        "let bit = bit/2", "end"]
    # the code and its neighbours
    lines += ["let best = -1", "let ferr = 1e12", "let nb = code - 1"]
    lines += ["while nb <= code + 1",
              "if nb >= 0", "if nb <= 31"] + setcode("nb") + run + [
        "print nb fosc vpkosc",
        f"if abs(fosc - {FTARGET}) < ferr",
        f"let ferr = abs(fosc - {FTARGET})", "let best = nb", "let fbest = fosc",
        "let vpkbest = vpkosc",
        "end", "end", "end",
        "let nb = nb + 1", "end"]
    lines += [
        "let band = best",
        "let band_f_ghz = fbest/1e9",
        "let band_vpk_v = vpkbest",
        "print band band_f_ghz band_vpk_v",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ref_pwl(delay, tstop, tstep=None, dstep=0.0, period=TREF, high=0.5):
    """The reference as a PWL source: 100 ps edges, high for HIGH of PERIOD, its first rising
    edge starting at DELAY; every edge that starts at or after TSTEP is delayed by DSTEP."""
    vdd = spice.VDD
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        s = delay + k * period
        if s > tstop:
            break
        for start, v0, v1 in ((s, 0.0, vdd), (s + high * period, vdd, 0.0)):
            if tstep is not None and start >= tstep:
                start += dstep
            pts += [(start, v0), (start + 100e-12, v1)]
        k += 1
    # Corners at full precision. Rounded to 8 digits (0.1 ps near 1 us), a falling edge at
    # slow lay 2.578 ns = 6 ps + 643 steps of 4 ps after the rising edge before it: the steps
    # ngspice takes after a corner (0.4, 0.8, 1.6, 3.2 ps, then its 4 ps maximum) met that
    # corner to within rounding, and the deck stopped there on "timestep too small" (the design
    # notes, "The loop bench"); at full precision none of the step decks' intervals
    # at tt, slow or fast is such a sum to within 1e-18 s (checked on the three decks' parameters)
    body = [f"{t:.15e} {v:g}" for t, v in pts]
    rows = ["+ " + " ".join(body[i:i + 4]) for i in range(0, len(body), 4)]
    return ["Vref ref 0 pwl("] + rows + ["+ )"]


def top_deck(title, band, ref_lines, hold_line, tstop, rawfile, vectors, control=(), nodesets=(),
             op_only=False, saves=()):
    """A deck of the whole analog loop (top/powlo_analog.sp) in band BAND, the design pump code; writes
    VECTORS to RAWFILE (binary) after the transient. NODESETS (op_nodesets) start its operating
    point; OP_ONLY: the operating point alone, every node printed. SAVES: further vectors kept
    for the .control lines (not written to RAWFILE)."""
    vdd = spice.VDD
    bits = [(band >> k) & 1 for k in range(5)]
    icp = [(PUMP_CODE >> k) & 1 for k in range(4)]
    lines = [
        f"* loop bench, whole loop: {title}",
        spice.includes().rstrip("\n"),
        f".include {spice.top('top/coil.sp')}",
        f".include {spice.top('top/powlo_analog.sp')}",
        ".options method=trap reltol=1e-3",
        f"Vvdd vdd 0 {vdd}",
        "Vpd pd 0 0",
    ]
    lines += list(ref_lines)
    lines.append(hold_line)
    lines += [f"Vb{k} b{k} 0 {vdd * b}" for k, b in enumerate(bits)]
    lines += [f"Vicp{k} icp{k} 0 {vdd * b}" for k, b in enumerate(icp)]
    lines += [
        "xtop vdd 0 pd ref hold b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 out fb clk_logic fb_half",
        "+ win_lo win_hi vtune vctrl tankp tankn pe_clr pe_wide powlo_analog",
        "* the phase check's clear held low (the logic is not in this deck); pe_wide is an output",
        "Vpeclr pe_clr 0 0",
        "* off-chip AC coupling into 50 Ohm",
        "Cout out outc 10p",
        "Rload outc 0 50",
        "* a 50 fC kick starts the oscillator off its balanced operating point",
        "Ikick 0 tankp pulse(0 1m 0 10p 10p 30p 1)",
        "* 20 aC kicks pick a side of each tail-less latch's symmetric equilibrium (as the chain",
        "* bench does); noise does this in silicon",
        "Ika 0 xtop.d2p pulse(0 1u 20p 1p 1p 20p 1)",
        "Ikb 0 xtop.d4p pulse(0 1u 20p 1p 1p 20p 1)",
    ]
    if not op_only:
        lines.append(".save " + " ".join(list(vectors) + list(saves)) + " i(vvdd)")
    lines += [
        "* the operating point of tank, latches and TSPC loops needs finer source stepping at",
        "* some settings; optran bounds ngspice's last resort, a transient to the operating",
        "* point, to 1 ns (by default 10 us, endless with the tank)",
        ".options srcsteps=50",
        "* KLU: the same figures as the default solver; a held run alone at tt 18 % faster, the",
        "* whole CI run's loop processes no faster (21 Dec 2026); no .noise here, which KLU breaks",
        ".options klu",
    ]
    lines += list(nodesets)
    lines += [
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10p 1n 0",
    ]
    if op_only:
        return "\n".join(lines + ["op", "print all", ".endc", ".end"]) + "\n"
    lines += [
        f"tran {DT_MAX} {tstop:.7e} 0 {DT_MAX}",
        "rusage all",
    ]
    lines += list(control)
    lines += [
        "set filetype=binary",
        f"write {rawfile} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def op_nodesets(band, tries=3):
    """The whole loop's DC operating point in BAND with hold = 1 and ref low, as every loop
    transient starts, as .nodeset lines for every node (device internals, named with '#', are not read as figures).
    ngspice's own operating point can fail gmin and source stepping (it did for the transient
    decks at fast) and fall back to a 1 ns transient, which leaves the filter's C1, vmid and the
    oscillator's tail gate far from DC: vmid rose from 0.59 V to 0.89 V and the oscillator drifted
    11 MHz over the first 1.5 us of the cold lock at fast (design notes, "The loop bench"). So
    `op` is run again from
    the last answer's nodes until one ends without that fallback: from the fallback's state, with
    the latches resolved, gmin stepping converges. An answer reached by gmin stepping is taken
    once more as the start of a plain `op`: gmin stepping can end a few mV off the point that
    Newton then finds from there (with the ammeters in top/powlo_analog.sp it left the pump's
    smpb at 1.3 mV against 0.6 uV and smp 20 uV above vdd at tt, and the transients started
    from those nodesets stopped on "timestep too small" at 40 fs; design notes, "The loop
    bench")."""
    nodesets = []
    refined = False
    for k in range(tries + 1):
        deck = top_deck("the operating point, hold = 1", band, ref_pulse(T0),
                        f"Vhold hold 0 {spice.VDD}", 0, None, [], nodesets=nodesets, op_only=True)
        # `print all` lists every node as "name = value", which spice.run reads as figures
        d, log, _ = spice.run(f"loop_op{k}", deck)
        for need in ("vtune", "vctrl", "xtop.vmid", "xtop.xlpf.vz", "xtop.xvco.gt"):
            if need not in d:
                raise spice.SimError(f"operating point: node {need} not printed")
        # vdd itself takes no nodeset: it is held by Vvdd, and with the ammeters of
        # top/powlo_analog.sp it touches only voltage sources, so it has no diagonal element,
        # which KLU needs for a .nodeset ("the needed element doesn't exist in the matrix")
        items = [f"v({n})={v:.7g}" for n, v in d.items() if n != "vdd"]
        nodesets = [".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
        if not fell_back(log) and "gmin stepping" in log and not refined:
            refined = True
            spice.log(f"operating point, op {k + 1}: reached by gmin stepping; op again from "
                      "its nodes")
            continue
        if not fell_back(log):
            spice.log(f"operating point (op {k + 1}): vmid {d['xtop.vmid']:.4f} V, C1 "
                      f"{d['xtop.xlpf.vz']:.4f} V, tail gate {d['xtop.xvco.gt']:.4f} V")
            return nodesets
        spice.log(f"operating point, op {k + 1}: gmin and source stepping failed, a 1 ns "
                  "transient stood in; op again from its nodes")
    raise spice.SimError(f"no DC operating point of the whole loop in {tries} tries")


def fell_back(log):
    """True when ngspice's operating point fell back to its 1 ns transient (the LOG of a run)."""
    return "Transient op started" in log


def fallback_note(name, log):
    """Says in the bench's log when a transient's own operating point fell back to ngspice's
    1 ns transient despite the nodesets."""
    if fell_back(log):
        spice.log(f"{name}: the transient's operating point fell back to a 1 ns transient")


def hold_pwl(trel):
    vdd = spice.VDD
    return f"Vhold hold 0 pwl(0 {vdd} {trel:.7e} {vdd} {trel + 100e-12:.7e} 0)"


def ref_pulse(delay):
    vdd = spice.VDD
    return [f"Vref ref 0 pulse(0 {vdd} {delay:.7e} 100p 100p {TREF/2 - 100e-12:.7e} {TREF:.7e})"]


def cold_deck(band, rawfile, nodesets=()):
    tstop = (HOLD_CYCLES + LOCK_CYCLES + POWER_CYCLES) * TREF
    tpow = tstop - POWER_CYCLES * TREF
    vdd = spice.VDD
    control = [
        f"meas tran iavg avg i(vvdd) from={tpow:.7e} to={tstop:.7e}",
        f"let power_mw_sim = -iavg*{vdd}*1e3",
        "print power_mw_sim",
    ]
    # each block's supply current through its ammeter (positive into the block)
    for name, am in POWER_BLOCKS:
        control += [
            f"meas tran i_{name} avg i(v.xtop.{am}) from={tpow:.7e} to={tstop:.7e}",
            f"let pblk_{name}_mw = i_{name}*{vdd}*1e3",
            f"print pblk_{name}_mw",
        ]
    saves = [f"i(v.xtop.{am})" for _, am in POWER_BLOCKS]
    vec = ["v(vtune)", "v(vctrl)", "v(ref)", "v(fb)", "v(tankp)", "v(tankn)", "v(win_lo)",
           "v(win_hi)"]
    deck = top_deck("the cold lock, from vmid in the chosen band", band, ref_pulse(T0),
                    hold_pwl(TREL), tstop, rawfile, vec, control, nodesets, saves=saves)
    return deck, tpow, tstop


def read_raw(path):
    """A binary ngspice raw file (one real transient plot) as {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    pos = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:pos].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if "complex" in "".join(head).lower():
        raise spice.SimError("raw file is complex, expected a real transient")
    arr = np.frombuffer(data[pos:pos + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def take_raw(rawfile, what):
    if not os.path.exists(rawfile):
        raise spice.SimError(f"the {what} transient wrote no waveforms")
    w = read_raw(rawfile)
    os.remove(rawfile)  # waveforms are never kept
    return w


def rising(t, v, level):
    """Times where V crosses LEVEL upward, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def cycle_samples(w):
    """Reference edges TR, fb edges TF, and per reference edge the detector phase error (the fb
    edge nearest, fb - ref) and vtune just before the edge: its mean over VT_WINDOW (five tank
    periods) centred VT_BEFORE before the edge. vtune carries the tank's ripple through the
    varactors (about +-7 mV at tt); a point sample takes it at a phase that moves with the loop's
    phase and reads it as a vtune deviation (design notes, "Model against transistors on the step
    (row model_agreement): attempts", attempt 3)."""
    vdd = spice.VDD
    t = w["time"]
    tr = rising(t, w["v(ref)"], vdd / 2)
    tf = rising(t, w["v(fb)"], vdd / 2)
    if len(tf) < 20 or len(tr) < 20:
        raise spice.SimError(f"ref has {len(tr)} and fb {len(tf)} rising edges: "
                             "the divider chain did not run")
    j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j] - tr) < np.abs(tf[j - 1] - tr), tf[j], tf[j - 1])
    pe = near - tr
    v = w["v(vtune)"]
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    tc = tr - VT_BEFORE
    vt = (np.interp(tc + VT_WINDOW / 2, t, cum) - np.interp(tc - VT_WINDOW / 2, t, cum)) / VT_WINDOW
    return tr, tf, pe, vt


def fb_ppm(tf, t1, t2, fref=FREF):
    f = tf[(tf >= t1) & (tf <= t2)]
    if len(f) < 10:
        raise spice.SimError(f"only {len(f)} fb edges between {t1:.3e} and {t2:.3e} s")
    return ((len(f) - 1) / (f[-1] - f[0]) / fref - 1) * 1e6


def analyse(w, trel, tpow, tstop, csvfile):
    """Figures of the cold whole-loop transient W (from read_raw): hold released at TREL, the
    final window TPOW to TSTOP. Writes the lock plot's samples to CSVFILE."""
    t = w["time"]
    tr, tf, pe, vt = cycle_samples(w)

    # the final window: frequency, phase, spur
    win = tr >= tpow
    if win.sum() < POWER_CYCLES - 2:
        raise spice.SimError("too few edges in the final window")
    final_ppm = fb_ppm(tf, tpow, tstop)
    pe_win = pe[win]
    half = len(pe_win) // 2
    phase_error_ps = float(np.mean(pe_win)) * 1e12
    phase_error_max_ps = float(np.max(np.abs(pe_win))) * 1e12
    win1_ps = float(np.mean(pe_win[:half])) * 1e12
    win2_ps = float(np.mean(pe_win[half:])) * 1e12
    vtune_final = float(np.mean(vt[win]))
    # the locked loop's own offset (the third review, T3; row locked_phase_error): the magnitude
    # of the mean detector phase error over the cold lock's last LOCKED_PE_WINDOW
    last = tr >= tstop - LOCKED_PE_WINDOW
    if last.sum() < 10:
        raise spice.SimError(f"only {last.sum()} reference edges in the last "
                             f"{LOCKED_PE_WINDOW * 1e6:.2f} us")
    locked_pe_ps = abs(float(np.mean(pe[last]))) * 1e12
    locked = 1 if (abs(final_ppm) < LOCK_PPM and phase_error_max_ps < LOCK_PS) else 0

    # lock time: from the hold release until vtune stays within SETTLE_V of its final value
    after = tr > trel
    off = np.nonzero(after & (np.abs(vt - vtune_final) > SETTLE_V))[0]
    lock_time_us = None
    if len(off) == 0:
        lock_time_us = 0.0
    elif tr[off[-1]] < tpow:
        lock_time_us = (tr[off[-1]] + TREF - trel) * 1e6

    # output spur (R5): the tank's zero-crossing phase over the locked window, its fref component;
    # and its fref/2 component over the window's first whole number of fref/2 periods
    vd = w["v(tankp)"] - w["v(tankn)"]
    tz_all = rising(t, vd, 0.0)
    tz = tz_all[(tz_all >= tpow) & (tz_all < tpow + POWER_CYCLES * TREF)]
    if len(tz) < 100:
        raise spice.SimError("too few tank crossings in the locked window")
    f_osc, spur_dbc = sideband_dbc(tz, FREF)
    tzh = tz_all[(tz_all >= tpow) & (tz_all < tpow + 2 * (POWER_CYCLES // 2) * TREF)]
    _, spur_half_dbc = sideband_dbc(tzh, FREF / 2)

    # the lock plot's samples
    with open(csvfile, "w") as f:
        f.write("time_us,vtune_v,phase_error_ps\n")
        for ti, vi, pi in zip(tr, vt, pe):
            f.write(f"{ti * 1e6:.5f},{vi:.5f},{pi * 1e12:.2f}\n")

    return {"locked": locked, "lock_time_us": lock_time_us, "final_ppm": final_ppm,
            "phase_error_ps": phase_error_ps, "phase_error_max_ps": phase_error_max_ps,
            "phase_error_win1_ps": win1_ps, "phase_error_win2_ps": win2_ps,
            "locked_pe_ps": locked_pe_ps, "locked_pe_edges": int(last.sum()),
            "vtune_final_v": vtune_final, "f_osc_ghz": f_osc / 1e9, "spur_dbc_out": spur_dbc,
            "spur_half_dbc_out": spur_half_dbc}


def sideband_dbc(tz, f):
    """From the tank's rising zero crossings TZ: the oscillator frequency (a line fitted to the
    crossings) and the sideband at offset F, 20 log10(A/2) with A the amplitude of the phase
    deviation's component at F (narrow-band phase modulation), in dBc."""
    k = np.arange(len(tz))
    fit = np.polyfit(k, tz, 1)
    f_osc = 1.0 / fit[0]
    phi = 2 * math.pi * f_osc * (tz - np.polyval(fit, k))
    a1 = 2 * abs(np.mean(phi * np.exp(-2j * math.pi * f * tz)))
    return f_osc, 20 * math.log10(max(a1, 1e-30) / 2)


def run_cold(band, nodesets):
    """The cold-lock process: returns its figures and its run statistics."""
    rawfile = os.path.join(spice.RUNDIR, "loop_cold.raw")
    deck, tpow, tstop = cold_deck(band, rawfile, nodesets)
    figs, log, st = spice.run("loop_cold", deck)
    fallback_note("cold lock", log)
    power_mw = spice.need(figs, "power_mw_sim")
    blocks_mw = {name: spice.need(figs, f"pblk_{name}_mw") for name, _ in POWER_BLOCKS}
    w = take_raw(rawfile, "cold-lock")
    r = analyse(w, TREL, tpow, tstop, os.path.join(spice.RUNDIR, "loop_lock.csv"))
    r["power_mw"] = power_mw
    r["blocks_mw"] = blocks_mw
    r["stats"] = st
    return r


def predict_fb(w):
    """From a held run: fb's rising edges after FB_FIT_FROM fitted to a line; returns the first
    predicted edge at least a quarter period after TREL, and fb's period."""
    vdd = spice.VDD
    tf = rising(w["time"], w["v(fb)"], vdd / 2)
    tf = tf[tf >= FB_FIT_FROM]
    if len(tf) < 4:
        raise spice.SimError(f"the held run gave {len(tf)} fb edges after "
                             f"{FB_FIT_FROM * 1e9:.0f} ns: the divider chain did not run")
    k = np.arange(len(tf))
    per, t0 = np.polyfit(k, tf, 1)
    resid = float(np.max(np.abs(tf - (t0 + per * k))))
    n = math.ceil((TREL + TREF / 4 - t0) / per)
    return t0 + n * per, per, resid


def step_times(tfb, per):
    """The step case's reference from a held run's fb prediction (predict_fb): period PER (fb's
    own in the hold), its first rising edge's 50 % crossing TREF1 at or after T0 on fb's
    predicted edge TFB; the step TSTEP mid-way between two of its edges STEP_LOCK_CYCLES after
    the release; the run's end TEND."""
    tref1 = tfb - per * math.floor((tfb - T0) / per)
    k = math.ceil((TREL - tref1) / per) + STEP_LOCK_CYCLES
    tstep = tref1 + (k - 0.5) * per
    return {"period": per, "tref1": tref1, "tstep": tstep, "tend": tstep + STEP_WATCH}


def step_deck(band, rawfile, st, nodesets):
    vec = ["v(vtune)", "v(vctrl)", "v(ref)", "v(fb)"]
    title = (f"the step case: reference at fb's rate in the hold, edges together at release, a "
             f"{STEP_DELAY * 1e12:.0f} ps reference delay at {st['tstep'] * 1e6:.4f} us")
    # the reference's 50 % crossing is 50 ps into its 100 ps edge. It is high for 40 % of its
    # period: the detector and the ref/2 divider take its rising edges only, and with 50 % its
    # falling edges met fb's in lock, where the fast corner's step transient stopped on
    # "timestep too small" at one such coincidence (1.035 us, CI run of e14686d; design notes,
    # "The loop bench")
    ref = ref_pwl(st["tref1"] - 50e-12, st["tend"], st["tstep"], STEP_DELAY, st["period"], 0.4)
    return top_deck(title, band, ref, hold_pwl(TREL), st["tend"], rawfile, vec, (), nodesets)


def held_deck(band, rawfile, nodesets):
    tstop = T0 + HOLD_CYCLES * TREF
    vdd = spice.VDD
    return top_deck("held at vmid (the step case's fb phase)", band, ref_pulse(T0),
                    f"Vhold hold 0 {vdd}", tstop, rawfile, ["v(fb)", "v(vtune)"], (), nodesets)


def analyse_step(w, csvfile, st):
    """Figures of the step transient W (times and reference ST, step_times); writes its samples
    (time_s, vtune_v, phase_error_s)."""
    tstep = st["tstep"]
    tr, tf, pe, vt = cycle_samples(w)
    with open(csvfile, "w") as f:
        f.write("time_s,vtune_v,phase_error_s\n")
        f.write(f"# tstep_s = {tstep:.9e}\n")
        for ti, vi, pi in zip(tr, vt, pe):
            f.write(f"{ti:.6e},{vi:.6f},{pi:.4e}\n")
    pre = (tr >= tstep - STEP_PRE) & (tr < tstep)
    post = (tr > tstep) & (tr <= tstep + STEP_WATCH)
    if pre.sum() < 10 or post.sum() < 170:
        raise spice.SimError(f"step case: {pre.sum()} samples before and {post.sum()} after "
                             "the step")
    v0 = float(np.mean(vt[pre]))
    span = float(np.max(np.abs(vt[pre] - v0)))
    ppm = fb_ppm(tf, tstep - STEP_PRE, tstep, 1.0 / st["period"])
    pe_pre_max = float(np.max(np.abs(pe[pre])))
    locked = 1 if (abs(ppm) < LOCK_PPM and pe_pre_max * 1e12 < LOCK_PS
                   and span < SETTLE_V) else 0
    dev = vt[post] - v0
    ipk = int(np.argmax(np.abs(dev)))
    pe_post = pe[post]
    end = tr[post] > tstep + STEP_WATCH - STEP_PRE
    # the release: the first detector edges
    first = np.nonzero(tr > TREL)[0][0]
    return {"step_locked_before": locked,
            "step_peak_mv": float(abs(dev[ipk])) * 1e3,
            "step_peak_sign": 1 if dev[ipk] > 0 else -1,
            "step_peak_at_ns": float(tr[post][ipk] - tstep) * 1e9,
            "step_pre_ppm": ppm,
            "step_pre_span_mv": span * 1e3,
            "step_vtune_pre_v": v0,
            "step_pe_pre_ps": float(np.mean(pe[pre])) * 1e12,
            "step_pe_first_ps": float(pe_post[0]) * 1e12,
            "step_pe_end_ps": float(np.mean(pe_post[end])) * 1e12,
            "step_vtune_end_mv": float(np.mean(dev[end])) * 1e3,
            "step_release_pe_ps": float(pe[first]) * 1e12,
            "step_at_us": tstep * 1e6}


def run_step(band, nodesets):
    """The step process: a held run for fb's phase, then the step transient."""
    t_start = time.time()
    raw0 = os.path.join(spice.RUNDIR, "loop_step_held.raw")
    _, log0, st0 = spice.run("loop_step_held", held_deck(band, raw0, nodesets))
    fallback_note("step case, held run", log0)
    w0 = take_raw(raw0, "held")
    tfb, per, resid = predict_fb(w0)
    if abs(1.0 / (per * FREF) - 1) > 0.025:
        raise spice.SimError(f"step case: fb at {1e-6 / per:.3f} MHz in the hold, outside the "
                             "reference's range (146.25 to 153.75 MHz)")
    times = step_times(tfb, per)
    spice.log(f"step case: fb period {per * 1e9:.4f} ns in the hold (fit residual "
              f"{resid * 1e12:.1f} ps), first aligned edge {tfb * 1e9:.3f} ns; the reference at "
              f"{1e-6 / per:.4f} MHz from {times['tref1'] * 1e9:.4f} ns, step at "
              f"{times['tstep'] * 1e6:.4f} us, end {times['tend'] * 1e6:.4f} us")
    rawfile = os.path.join(spice.RUNDIR, "loop_step.raw")
    _, log, st = spice.run("loop_step", step_deck(band, rawfile, times, nodesets))
    fallback_note("step case", log)
    w = take_raw(rawfile, "step")
    r = analyse_step(w, os.path.join(spice.RUNDIR, "loop_step.csv"), times)
    r["times"] = times
    r["step_ref_delay_ns"] = times["tref1"] * 1e9
    r["step_fb_period_ns"] = per * 1e9
    r["stats"] = st
    r["stats_held"] = st0
    r["wall"] = time.time() - t_start
    return r


def read_step_csv(path):
    with open(path) as f:
        rows = list(csv.reader(f))
    head = [h.strip() for h in rows[0]]
    need = ("time_s", "vtune_v")
    if any(h not in head for h in need):
        raise spice.SimError(f"{path}: header {head}, expected time_s,vtune_v,phase_error_s")
    it, iv = head.index("time_s"), head.index("vtune_v")
    t, v = [], []
    for r in rows[1:]:
        if not r or r[0].startswith("#"):
            continue
        t.append(float(r[it]))
        v.append(float(r[iv]))
    return np.array(t), np.array(v)


def step_deviation(t, v, tstep, what):
    """vtune deviation one sample a reference cycle over the STEP_WATCH after TSTEP, against the
    mean over the STEP_PRE before it."""
    pre = (t >= tstep - STEP_PRE) & (t < tstep)
    post = (t > tstep) & (t <= tstep + STEP_WATCH)
    if pre.sum() < 10:
        raise spice.SimError(f"{what}: {pre.sum()} samples in the {STEP_PRE * 1e6:.1f} us "
                             "before the step")
    n_need = int(STEP_WATCH / np.median(np.diff(t))) - 2   # the step's own reference period
    if post.sum() < n_need:
        raise spice.SimError(f"{what}: {post.sum()} samples after the step, expected "
                             f"{n_need} or more")
    return v[post] - np.mean(v[pre])


def step_error_pct(trans_csv, model_csv, tstep):
    """loop.step_error_pct (the architecture, Figures): the largest difference of the vtune
    deviations after the step, model against transistors, samples aligned by reference cycle
    index (the first sample after TSTEP is index 0 in each), over the STEP_WATCH after the step,
    as a share of the transistors' peak deviation, in %. Each deviation is against its own mean
    over the STEP_PRE before the step."""
    tt, vt = read_step_csv(trans_csv)
    tm, vm = read_step_csv(model_csv)
    dt = step_deviation(tt, vt, tstep, "transistor step")
    dm = step_deviation(tm, vm, tstep, "model step")
    n = min(len(dt), len(dm))
    peak = float(np.max(np.abs(dt)))
    if peak <= 0:
        raise spice.SimError("the transistor step shows no vtune deviation")
    return float(np.max(np.abs(dm[:n] - dt[:n]))) / peak * 100.0


def hold_deck(rawfile):
    """bias + hold_switch + lpf (with the varactors' load) twice: the pump node and filter left
    railed, at vdd and at 0 V (a band step's hold starts from a comparator trip, and the pump may
    have driven vctrl to a rail: the architecture, Budgets, "Hold engaging"), then hold engaging
    at HOLD_T_ON."""
    vdd = spice.VDD
    lines = [
        "* loop bench: vmid, ib_cp, ib_vco and ib_buf as hold engages with the pump node railed",
        spice.includes().rstrip("\n"),
        ".options method=trap reltol=1e-4",
        f"Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        f"Vhold hold 0 pwl(0 0 {HOLD_T_ON:.4e} 0 {HOLD_T_ON + 100e-12:.4e} {vdd})",
    ]
    for c, v in (("h", vdd), ("l", 0.0)):
        lines += [
            f"XB{c} vdd 0 pd ib_vco_{c} ib_cp_{c} ib_buf_{c} ib_cmp_{c} vb_div_{c} vmid_{c} "
            f"vth_lo_{c} vth_hi_{c} bias",
            "* diode loads like the receivers' own (benches/blocks.py)",
            f"Vm_vco_{c} ib_vco_{c} dv_{c} 0",
            f"Xd_vco_{c} dv_{c} dv_{c} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
            f"Vm_buf_{c} ib_buf_{c} db_{c} 0",
            f"Xd_buf_{c} db_{c} db_{c} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
            f"Vm_cp_{c} ib_cp_{c} dc_{c} 0",
            f"Xd_cp_{c} dc_{c} dc_{c} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1",
            f"Xd_cmp_{c} ib_cmp_{c} ib_cmp_{c} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2",
            f"XH{c} vdd 0 hold vmid_{c} vctrl_{c} hold_switch",
            f"XL{c} vctrl_{c} vtune_{c} 0 lpf",
            f"Cvar_{c} vtune_{c} 0 {VARACTOR_C:g}",
            f".ic v(vctrl_{c})={v} v(vtune_{c})={v} v(xl{c}.vz)={v}",
        ]
    vec = ["v(vmid_h)", "v(vmid_l)", "v(vctrl_h)", "v(vctrl_l)", "i(vm_cp_h)", "i(vm_cp_l)",
           "i(vm_vco_h)", "i(vm_vco_l)", "i(vm_buf_h)", "i(vm_buf_l)"]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.2n {HOLD_TSTOP:.4e} 0 2n",
        "rusage all",
        "set filetype=binary",
        f"write {rawfile} " + " ".join(vec),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_disturbance():
    """The hold engaging on a railed vctrl (the design review, lesser points; the architecture,
    Budgets, "Hold engaging"), with the pump node and filter left at vdd (_hi) and at 0 V (_lo):
    vmid's largest excursion (mV, in the first few ns, while the hold switch empties C2 and the
    wire loads) and at HOLD_T_LATE after engaging (C1's share through R1, decaying with the
    filter's time constant); vctrl's distance from vmid's own value before hold when a band
    step's hold ends, HOLD_T_BAND after engaging (mV); ib_cp's largest change and its change at
    HOLD_T_LATE (%); the time until ib_cp is back within HOLD_RECOVER of its settled value
    (us); ib_vco's and ib_buf's largest change (%, the currents that set the oscillator's tail
    and the buffer's: under HOLD_IB_MAX) and ib_vco's change at HOLD_T_BAND (%)."""
    rawfile = os.path.join(spice.RUNDIR, "loop_hold.raw")
    _, _, st = spice.run("loop_hold", hold_deck(rawfile))
    w = take_raw(rawfile, "hold")
    t = w["time"]

    def vec(name):
        for k in w:
            if k == name or k.replace("#branch", "") in (name, f"i({name})"):
                return w[k]
        raise spice.SimError(f"hold deck: no vector {name} in {sorted(w)}")

    out = {}
    before = t < HOLD_T_ON - 1e-9
    after = t >= HOLD_T_ON
    if before.sum() < 3 or after.sum() < 100:
        raise spice.SimError("hold deck: too few time points")
    ta = t[after] - HOLD_T_ON
    for c, tag in (("h", "hi"), ("l", "lo")):
        vm = vec(f"v(vmid_{c})")
        ib = np.abs(vec(f"vm_cp_{c}"))
        iv = np.abs(vec(f"vm_vco_{c}"))
        ibf = np.abs(vec(f"vm_buf_{c}"))
        vc = vec(f"v(vctrl_{c})")
        ibf0 = float(np.mean(ibf[before]))
        dbuf = (ibf[after] - ibf0) / ibf0
        vm0 = float(np.mean(vm[before]))
        # ib_cp's and vctrl's reference is the run's end (the cell's own value, the filter settled
        # at vmid), not the value before hold: with vctrl at a rail the off hold switch leaks into
        # vmid (its PMOS at Vgs = 0 with vctrl at vdd: +4.8 mV at fast_hot) and moves ib_cp 2 %
        end = t >= t[-1] - 0.1e-6
        ib0 = float(np.mean(ib[end]))
        vmend = float(np.mean(vm[end]))
        iv0 = float(np.mean(iv[before]))
        dv = vm[after] - vm0
        di = (ib[after] - ib0) / ib0
        dvco = (iv[after] - iv0) / iv0
        kv, ki, kc = (int(np.argmax(np.abs(x))) for x in (dv, di, dvco))
        bad = np.nonzero(np.abs(di) > HOLD_RECOVER)[0]
        if len(bad) and bad[-1] == len(di) - 1:
            raise spice.SimError(f"hold deck ({tag}): ib_cp not back within "
                                 f"{HOLD_RECOVER * 100:.0f}% by {HOLD_TSTOP * 1e6:.0f} us")
        rec = ta[bad[-1] + 1] if len(bad) else 0.0
        out[f"hold_{tag}_vmid_mv"] = float(dv[kv]) * 1e3
        out[f"hold_{tag}_vmid_late_mv"] = float(np.interp(HOLD_T_LATE, ta, dv)) * 1e3
        out[f"hold_{tag}_ibcp_pct"] = float(di[ki]) * 100
        out[f"hold_{tag}_ibcp_late_pct"] = float(np.interp(HOLD_T_LATE, ta, di)) * 100
        out[f"hold_{tag}_recover_us"] = rec * 1e6
        out[f"hold_{tag}_ibvco_pct"] = float(dvco[kc]) * 100
        out[f"hold_{tag}_ibvco_band_pct"] = float(np.interp(HOLD_T_BAND, ta, dvco)) * 100
        out[f"hold_{tag}_ibbuf_pct"] = float(dbuf[int(np.argmax(np.abs(dbuf)))]) * 100
        out[f"hold_{tag}_vctrl_band_mv"] = float(np.interp(HOLD_T_BAND, ta, vc[after]) - vmend) * 1e3
        out[f"hold_{tag}_vmid_pre_mv"] = (vm0 - vmend) * 1e3
    for tag in ("hi", "lo"):
        worst = max(abs(out[f"hold_{tag}_ibvco_pct"]), abs(out[f"hold_{tag}_ibbuf_pct"]))
        spice.log(f"hold from vctrl {tag}: ib_vco and ib_buf move at most {worst:.2f} % "
                  + ("(within" if worst < HOLD_IB_MAX * 100 else "(OVER")
                  + f" the architecture's {HOLD_IB_MAX * 100:.0f} %)")
    spice.log(f"hold deck: {st['seconds']:.1f} s, {st['points']} time points")
    return out, st


POWER = {}   # main() leaves the cold lock's supply power here for benches/loop.py


def main(band=None):
    """The loop bench. BAND: the band to lock in (the model's band search); None takes the
    direct oscillator search's. Returns the step case's reference and times (step_times)."""
    t_all = time.time()
    secs = 0.0

    # bias, comparator and hold-switch figures (benches/blocks.py)
    t1 = time.time()
    for name, value in blocks.measure(spice).items():
        spice.emit(name, value)
    hold_figs, _ = hold_disturbance()
    for name, value in hold_figs.items():
        spice.emit(name, value)

    # 1. band choice
    figs, text, st = spice.run("loop_band", osc_deck())
    bd, fband, vpk = spice.need(figs, "band", "band_f_ghz", "band_vpk_v")
    if bd < 0:
        raise spice.SimError("band search found no oscillating code")
    bd = int(round(bd))
    spice.log(f"band_direct {bd}: {fband:.4f} GHz at vtune = vmid, tank {vpk:.3f} V peak "
              "differential")
    spice.emit("band_direct", bd, "{:d}")
    spice.emit("band_f_ghz", fband)
    if band is None:
        band = bd
    band = int(band)
    spice.emit("band", band, "{:d}")
    secs += time.time() - t1

    # 2. the two whole-loop processes side by side, from the loop's operating point
    t2 = time.time()
    nodesets = op_nodesets(band)
    spice.log(f"cold and step processes start at {time.strftime('%H:%M:%S')}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        fc = ex.submit(run_cold, band, nodesets)
        fs = ex.submit(run_step, band, nodesets)
        concurrent.futures.wait([fc, fs])
    secs += time.time() - t2
    errors = [f.exception() for f in (fc, fs) if f.exception() is not None]
    for e in errors:
        if not isinstance(e, spice.SimError):
            raise e

    if fc.exception() is None:
        r = fc.result()
        st = r["stats"]
        spice.emit("locked", r["locked"], "{:d}")
        # the transistors' power; benches/loop.py adds the logic's estimate into power_mw
        spice.emit("power_transistors_mw", r["power_mw"])
        for name, _ in POWER_BLOCKS:
            spice.emit(f"power_{name}_mw", r["blocks_mw"][name])
        total = sum(r["blocks_mw"].values())
        diff = (total - r["power_mw"]) / r["power_mw"] * 100
        spice.emit("power_blocks_sum_mw", total)
        spice.emit("power_blocks_diff_pct", diff)
        spice.log(f"power by block: the ammeters' sum {total:.4f} mW against the supply's "
                  f"{r['power_mw']:.4f} mW, {diff:+.4f} % "
                  + ("(within" if abs(diff) <= POWER_SUM_TOL_PCT else "(OUTSIDE")
                  + f" {POWER_SUM_TOL_PCT} %)")
        POWER["transistors_mw"] = r["power_mw"]
        if r["lock_time_us"] is not None:
            spice.emit("lock_time_us", r["lock_time_us"])
        else:
            spice.log("vtune had not settled within 2 mV before the final window: no lock time")
        for name in ("final_ppm", "phase_error_ps", "phase_error_max_ps", "phase_error_win1_ps",
                     "phase_error_win2_ps", "vtune_final_v", "f_osc_ghz", "spur_dbc_out",
                     "spur_half_dbc_out", "locked_pe_ps"):
            spice.emit(name, r[name])
        spice.emit("locked_pe_edges", r["locked_pe_edges"], "{:d}")
        pps = (st["points"] or 0) / st["seconds"] if st["seconds"] > 0 else 0
        spice.emit("points_per_s", pps)
        spice.emit("points_per_s_cold", pps)
        spice.emit("sim_minutes_cold", st["seconds"] / 60)
        spice.log(f"cold: {st['points']} time points in {st['seconds']:.0f} s")
    if fs.exception() is None:
        r = fs.result()
        st = r["stats"]
        spice.emit("step_locked_before", r["step_locked_before"], "{:d}")
        for name in ("step_peak_mv", "step_peak_sign", "step_peak_at_ns", "step_pre_ppm",
                     "step_pre_span_mv", "step_vtune_pre_v", "step_pe_pre_ps",
                     "step_pe_first_ps", "step_pe_end_ps", "step_vtune_end_mv",
                     "step_release_pe_ps", "step_ref_delay_ns", "step_fb_period_ns",
                     "step_at_us"):
            spice.emit(name, r[name])
        pps = (st["points"] or 0) / st["seconds"] if st["seconds"] > 0 else 0
        spice.emit("points_per_s_step", pps)
        spice.emit("sim_minutes_step", r["wall"] / 60)
        spice.log(f"step: {st['points']} time points in {st['seconds']:.0f} s, held pre-run "
                  f"{r['stats_held']['seconds']:.0f} s")
    spice.emit("sim_minutes", secs / 60)
    spice.log(f"bench wall time {(time.time() - t_all) / 60:.1f} min")
    if errors:
        raise spice.SimError("; ".join(str(e) for e in errors))
    return fs.result()["times"]


def step_error_selftest(folder):
    """step_error_pct on synthetic step responses (no simulation): a model 20 % larger must give
    20 %, the same response sampled 0.3 ns later about 1 %, a model that ends its samples early
    must fail. Prints each case; exits non-zero on a miss."""
    os.makedirs(folder, exist_ok=True)

    def write(name, phase, amp, n=285):
        path = os.path.join(folder, name)
        with open(path, "w") as f:
            f.write("time_s,vtune_v,phase_error_s\n")
            for k in range(n):
                t = T0 + phase + k * TREF
                t += STEP_DELAY if t >= TSTEP else 0.0
                x = max(t - TSTEP, 0.0)
                v = 0.93 + amp * (math.exp(-x / 0.3e-6) - math.exp(-x / 0.06e-6))
                f.write(f"{t:.6e},{v:.6f},0\n")
        return path

    tr = write("trans.csv", 0.3e-9, -0.01)
    cases = [("same response, 0.3 ns later", write("same.csv", 0.0, -0.01), 0.0, 1.5),
             ("model 20 % larger", write("big.csv", 0.0, -0.012), 19.5, 20.5)]
    bad = 0
    for what, path, lo, hi in cases:
        e = step_error_pct(tr, path, TSTEP)
        ok = lo <= e <= hi
        bad += not ok
        print(f"{what}: step_error_pct {e:.2f} (expected {lo} to {hi}): {'ok' if ok else 'MISS'}")
    try:
        step_error_pct(tr, write("short.csv", 0.0, -0.01, n=200), TSTEP)
        print("model samples ending early: no error: MISS")
        bad += 1
    except spice.SimError as e:
        print(f"model samples ending early: fails ({e}): ok")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    if sys.argv[1:2] == ["step-error-test"]:
        step_error_selftest(sys.argv[2] if len(sys.argv) > 2 else
                            os.path.join("build", "step_error_test"))
    else:
        spice.main(main)
