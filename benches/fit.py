"""Measurements that fit the loop model at one corner (the architecture, "Model"; the parameter
file's keys are those of the model's parameter file, fixed between the benches and the model).

Every function writes plain ngspice decks through benches/spice.py ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST, one thread a process), checks every printed figure with spice.need, and returns a
dict of parameter-file keys (plus a few keys starting with '_' that are notes for the log, never
written). Nothing is typed in.

  osc_curves(codes)   osc.f.N on the grid osc.vt: the oscillator with its real loads (the
                      oscillator fixture: vco on top/coil.sp, bias, buf50 into 10 nF and 50 Ohm;
                      cmldiv_a on the tank loaded by cmldiv_b, kicked so that it divides; checked
                      dividing at every point; vtune through the filter cell's R3 from a held
                      vctrl, as in the loop). One short
                      transient a point, each from its own operating point, so the varactors' gate
                      bias is at rest. The frequency is the mean over 2 x N_HALF periods after
                      T_SKIP, the two halves agreeing within 0.05 %, read against vtune's mean over
                      the same window and carried to the grid point along the band's curve.
  gate_lag(band, v0)  osc.gate_share, osc.gate_tau_s (the varactor gates' bias network, vco.h) and
                      lpf.cvar (vtune's capacitance while the tank swings) from one vtune step of
                      the same oscillator.
  bias_ready()        bias.ready_s, and the three starts it is the slowest of (10 ns and 10 us
                      supply ramps, pd release), on the bias cell with its real receivers.
  chain_delay(band)   div.delay_s and the time from the oscillator's kick to the first valid fb
                      edge (the whole chain: cmldiv_a, cmldiv_b, cml2cmos, three tspcdiv); an
                      fb period is valid when it lasts 32 tank periods (fb_periods_ok).
  pump()              cp.* (matching loop settled, DC), hold.ron, hold.vmid.
  detector(vmid)      pfd.reset_s, pfd.delay_s (the detector and pump bench's held zero-charge
                      search, at vctrl = vmid only); pfd.offset_s, the offset in lock on the real
                      filter (that bench's search for the row), and cp.share, the charge slope on
                      the filter about it over the held one.
  filter_ac()         lpf.r1, c1, c2, r3, c3 fitted to AC runs of the cell; lpf.cvar; and what the
                      pump (idle, the design code) and the hold switch (off) hang on vctrl: cp.cout,
                      their capacitance there from an AC run.
  window()            win.* thresholds (benches/blocks.py's ramp deck) and win.delay_s.
  phase_check_width() pc.width_s: the phase check bench's own deck (benches/pcheck.sp, row
                      phase_check_width) run again here at this corner: the pfd's own drive
                      into the pump and phase_check, the widest of the smallest up and dn pulses
                      that set pe_wide.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

VT_GRID = [round(0.45 + 0.1 * k, 2) for k in range(10)]   # osc.vt, V
CP_VC = [round(0.3 + 0.1 * k, 2) for k in range(13)]      # cp.vc, V
CODE_FIT = spice.PUMP_CODE     # pump code of the design point
TSTEP = 4e-12                  # oscillator decks: 50 steps a period at 5 GHz, trap
T_SKIP = 3e-9                  # oscillator start from its operating point and a 100 fC kick
N_HALF = 6                     # periods in each half of the measuring window
T_OSC = 6.4e-9                 # covers T_SKIP + 2 N_HALF + 1.5 periods down to 4.0 GHz
SETTLE_TOL = 5e-4              # the two halves agree within 0.05 %
DIV_TOL = 2e-3                 # cmldiv_a's output at f/2 within 0.2 %
VM_TOL = 0.03                  # vtune's mean within 30 mV of the filter's input (11 mV seen at tt)
FREF = 150e6


def _netlist_text():
    with open(spice.NETLIST) as f:
        return f.read()


def _subckt_body(name):
    m = re.search(r"^\s*\.subckt\s+" + name + r"\s.*?^\s*\.ends", _netlist_text(), re.I | re.M | re.S)
    if not m:
        raise spice.SimError(f"cell {name} missing from the netlist")
    return m.group(0)


def _head(title, coil=True):
    s = f"* {title}\n{spice.includes()}"
    if coil:
        s += f".include {spice.top('top/coil.sp')}\n"
    return s


def osc_fixture(vt="0.9", tank_kick=True, loop_loads=False, comparator=False):
    """The oscillator with its real loads: the oscillator fixture (benches/fixtures/oscillator.sp:
    vco on the coil, the bias cell, buf50 into 10 nF and 50 Ohm), its two supplies on one source,
    and cmldiv_a on the tank; band sources vb0..vb4 at 0 (alter them). The deck's head leaves the
    coil to the fixture (_head(..., coil=False)).

    LOOP_LOADS (the oscillator decks of the model's f(band, vtune)): vtune as the loop drives it,
    not from an ideal source: source Vt holds vctrl and vtune reaches the varactors through the
    filter cell's R3 with only C3 on it, as in the loop; and cmldiv_a loaded by cmldiv_b, as in the
    chain. COMPARATOR adds the window comparator's inputs on vtune (the gate deck, which measures
    vtune's capacitance): with it and cmldiv_b the operating point failed at fast (band 24, 1.25 V;
    gmin and source stepping, then ngspice's transient op ran on), with either alone it converged
    at every grid point; at tt it raised f 0.37 MHz. The tank's swing drives a ripple of about 35 mV
    pp onto vtune through the varactors, and the oscillator runs 3.4 MHz lower at the same mean
    vtune than on an ideal source; cmldiv_b moves it 0.8 MHz more, the comparator 0.4 MHz back
    (band 15 at tt, 4.80775 GHz on an ideal 0.9 V, 4.80398 with these loads: scratch decks, 23
    Dec). The deck then reads vtune as its mean over the measuring window."""
    vdd = spice.VDD
    s = f""".include {spice.top('benches/fixtures/oscillator.sp')}
Vvdd vdd 0 {vdd}
Xosc vdd vdd 0 vtune b0 b1 b2 b3 b4 tankp tankn vb_div pad oscillator
Xdiva vdd 0 vb_div tankp tankn d2p d2n cmldiv_a
"""
    if loop_loads:
        s += f"""Vt vctrl 0 {vt}
Xlpf vctrl vtune 0 lpf
Xdivb vdd 0 vb_div d2p d2n d4p d4n cmldiv_b
"""
        if comparator:
            s += """* the window comparator on vtune, on the bias cell's thresholds; its bias node follows the fixture's
* stand-in diode (a copy of the comparator's own), so it draws the bias cell's ib_cmp
Ecmp ib_cmp_w 0 xosc.ib_cmp 0 1
Xwin vdd 0 ib_cmp_w vtune xosc.vth_lo xosc.vth_hi win_lo win_hi window_comp
"""
    else:
        s += f"Vt vtune 0 {vt}\n"
    s += "\n".join(f"Vb{k} b{k} 0 0" for k in range(5)) + "\n"
    if tank_kick:
        s += "* start-up kick: 2 mA for 50 ps across the tank (100 fC)\n"
        s += "Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)\n"
    s += ("* 20 aC picks a side of the tail-less latch's symmetric equilibrium, so that it divides\n"
          "Ika 0 d2p PULSE(0 1u 20p 1p 1p 20p 1)\n")
    return s


def _band_alters(code):
    return [f"alter vb{k} dc = {spice.VDD if (code >> k) & 1 else 0}" for k in range(5)]


def osc_deck(codes, vts, tag):
    lines = [_head(f"fit: oscillator f(band, vtune), bands {codes[0]} to {codes[-1]}", coil=False)
             + osc_fixture(loop_loads=True),
             ".options method=trap reltol=1e-4", ".control", "set num_threads=1"]
    n1, n2, n3 = 1, 1 + N_HALF, 1 + 2 * N_HALF
    for c in codes:
        lines += _band_alters(c)
        for v in vts:
            t = f"c{c}_v{int(round(v * 100))}"
            lines += [f"alter vt dc = {v}",
                      f"tran {TSTEP} {T_OSC} 0 {TSTEP}",
                      "let npl = length(time)",
                      "let vd = v(tankp) - v(tankn)",
                      "let dd = v(d2p) - v(d2n)",
                      f"meas tran ta when vd=0 rise={n1} td={T_SKIP}",
                      f"meas tran tb when vd=0 rise={n2} td={T_SKIP}",
                      f"meas tran tc when vd=0 rise={n3} td={T_SKIP}",
                      f"meas tran da when dd=0 rise=1 td={T_SKIP}",
                      f"meas tran db when dd=0 rise={1 + N_HALF} td={T_SKIP}",
                      f"meas tran sw max vd from={T_SKIP}",
                      "meas tran vm avg v(vtune) from=ta to=tc",
                      f'set r_{t} = "$&ta $&tb $&tc $&da $&db $&sw $&npl $&vm"',
                      "destroy all"]
    # printed after every run, so that no note of an operating point (stderr) splits a line
    for c in codes:
        for v in vts:
            t = f"c{c}_v{int(round(v * 100))}"
            lines.append(f'echo "{t}_t = $r_{t}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def regrid(vm, f, vts):
    """f at the nominal points VTS from the measured (mean vtune VM, f) pairs of one band:
    piecewise linear through the measured points, the end segments extended (the measured means
    lie within about 15 mV of the nominal points)."""
    order = sorted(range(len(vm)), key=lambda i: vm[i])
    x = [vm[i] for i in order]
    y = [f[i] for i in order]
    out = []
    for v in vts:
        k = 0 if v <= x[0] else len(x) - 2 if v >= x[-1] else max(i for i in range(len(x) - 1) if x[i] <= v)
        out.append(y[k] + (y[k + 1] - y[k]) * (v - x[k]) / (x[k + 1] - x[k]))
    return out


def osc_curves(codes, vts=VT_GRID, tag="osc"):
    """{code: [f at each vt]} in Hz, with points and seconds. Each point holds the filter's input
    (vctrl) at vt and measures f and vtune's mean over the same window (vtune settles through R3
    from the start's rectified offset, up to about 11 mV in the window); f is then carried back to
    the nominal points along the band's own measured curve (regrid)."""
    figs, log, st = spice.run(tag, osc_deck(codes, vts, tag))
    out, swing, pts, dvm = {}, [], 0, 0.0
    for c in codes:
        row, vms = [], []
        for v in vts:
            t = f"c{c}_v{int(round(v * 100))}"
            m = re.search(rf"^{t}_t = (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
            if not m:
                raise spice.SimError(f"{tag}: band {c} vtune {v}: crossings missing")
            ta, tb, tc, da, db, sw, npl, vm = (float(x) for x in m.groups())
            pts += int(npl)
            if not ta < tb < tc:
                raise spice.SimError(f"{tag}: band {c} vtune {v}: crossings out of order")
            fa, fb = N_HALF / (tb - ta), N_HALF / (tc - tb)
            f = 2 * N_HALF / (tc - ta)
            if abs(fa - fb) / f > SETTLE_TOL:
                raise spice.SimError(f"{tag}: band {c} vtune {v}: not settled "
                                     f"({fa / 1e9:.5f} then {fb / 1e9:.5f} GHz)")
            fd = 2 * N_HALF / (db - da)
            if abs(fd / f - 1) > DIV_TOL:
                raise spice.SimError(f"{tag}: band {c} vtune {v}: cmldiv_a not dividing "
                                     f"(2 x its output {fd / 1e9:.4f} GHz, tank {f / 1e9:.4f} GHz)")
            if abs(vm - v) > VM_TOL:
                raise spice.SimError(f"{tag}: band {c} vtune {v}: mean vtune {vm:.4f} V, more than "
                                     f"{VM_TOL * 1e3:.0f} mV from the filter's input")
            row.append(f)
            vms.append(vm)
            swing.append(sw)
            dvm = max(dvm, abs(vm - v))
        out[c] = regrid(vms, row, vts) if len(vts) > 1 else row
    return out, {"points": pts, "seconds": st["seconds"], "swing_min": min(swing), "dvm_max": dvm}


# ---------------------------------------------------------------- bias ready (review L4)
def _bias_receivers(vdd_node="vdd", hold=True):
    """The bias cell with its real receivers: cp (idle, the design code), lpf with the hold switch on
    (vctrl held at vmid, as at reset), window_comp on vtune, the oscillator (band 16, its vtune
    from the filter; not kicked, the tank's start is taken from the chain deck), buf50 into
    50 Ohm, and the input networks of cmldiv_a and cmldiv_b on the tank and vb_div (their
    latches left out: benches/fixtures/cmldiv_a_input.sp). Ammeters on ib_cp and the
    oscillator's supply."""
    v = vdd_node
    bits = [(CODE_FIT >> k) & 1 for k in range(4)]
    icp = " ".join(v if b else "0" for b in bits)
    return f"""Xbias {v} 0 pd ib_vco ibcp_b ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Vmcp ibcp_b ib_cp 0
Xcp {v} 0 0 {v} 0 {v} ib_cp {icp} vctrl cp
Xlpf vctrl vtune 0 lpf
Xhold {v} 0 {v if hold else 0} vmid vctrl hold_switch
Xwin {v} 0 ib_cmp vtune vth_lo vth_hi win_lo win_hi window_comp
Vmosc {v} vdd_osc 0
Xvco vdd_osc 0 vtune ib_vco 0 0 0 0 {v} tankp tankn vco
Xcoil tankp tankn vdd_osc coil
Xbuf vdd_osc 0 ib_buf tankp tankn out buf50
Cac out pad 10p
Rload pad 0 50
* the two CML dividers' loads on the tank and on vb_div, without their latches: with no clock
* the drawn latches run on their own (about 2 GHz), and in the 10 us supply ramp they set the time
* step (over 30 minutes at slow_cold and at tt on the extracted blocks); the bias is what is timed
.include {spice.top('benches/fixtures/cmldiv_a_input.sp')}
.include {spice.top('benches/fixtures/cmldiv_b_input.sp')}
Xdiva 0 vb_div tankp tankn cmldiv_a_input
Xdivb 0 vb_div {v} {v} cmldiv_b_input
"""


# The stops: with the filter's R1 at 14.2 kOhm (the drawn oscillator's re-sizing) vmid charges C1
# about 17 % slower, and at slow_cold the pd case's ib_cp still moved 0.2 uA in its last 0.4 us of
# 4.1 (model bench, 23 Dec 09:05: "not settled"; ready about 3.25 us against 3.0 before): 1 us more
BIAS_CASES = {   # name: (supply source, pd source, reference time (s), stop (s), max step (s))
    "ramp10ns": ("pwl(0 0 10n {vdd})", "0", 10e-9, 5e-6, 2e-9),
    "ramp10us": ("pwl(0 0 10u {vdd})", "0", 10e-6, 14e-6, 5e-9),
    "pd": ("{vdd}", "pwl(0 {vdd} 100n {vdd} 100.1n 0)", 100.1e-9, 5.1e-6, 2e-9),
    # a diagnostic only (not in bias.ready_s): pd release with hold = 0, so the filter does not
    # load vmid (review, lesser point on engaging hold)
    "pd_nohold": ("{vdd}", "pwl(0 {vdd} 100n {vdd} 100.1n 0)", 100.1e-9, 5.1e-6, 2e-9),
}
BIAS_SIGNALS = [("ib_cp", "i(vmcp)", "rel", 0.02), ("vmid", "v(vmid)", "abs", 5e-3),
                ("vth_lo", "v(vth_lo)", "abs", 5e-3), ("vth_hi", "v(vth_hi)", "abs", 5e-3),
                ("vb_div", "v(vb_div)", "rel", 0.02), ("i_osc", "i(vmosc)", "rel", 0.10)]


def bias_case(name):
    vdd = spice.VDD
    src, pd, tref, tstop, tmax = BIAS_CASES[name]
    data = os.path.join(spice.RUNDIR, f"fit_bias_{name}.txt")
    deck = (_head(f"fit: bias start, {name}") +
            f"Vvdd vdd 0 {src.format(vdd=vdd)}\nVpd pd 0 {pd.format(vdd=vdd)}\n" +
            _bias_receivers(hold=(name != "pd_nohold")) +
            "* gear: the idle tank (not kicked) rings under trap\n"
            ".options method=gear reltol=1e-4\n.control\nset num_threads=1\n" +
            f"tran {tmax / 4:.3e} {tstop:.4e} 0 {tmax:.3e}\n" +
            "let npts = length(time)\n" +
            f"wrdata {data} " + " ".join(s[1] for s in BIAS_SIGNALS) + "\n" +
            'echo "npts = $&npts"\n.endc\n.end\n')
    figs, _, st = spice.run(f"fit_bias_{name}", deck)
    d = np.loadtxt(data)
    t = d[:, 0]
    os.remove(data)
    out = {}
    for k, (sig, _, kind, tol) in enumerate(BIAS_SIGNALS):
        y = d[:, 2 * k + 1]
        yend = y[-1]
        band = tol * abs(yend) if kind == "rel" else tol
        # settled: the last 10 % of the run stays within a fifth of the band
        late = t >= t[-1] - 0.1 * (t[-1] - tref)
        if np.max(np.abs(y[late] - yend)) > 0.2 * band:
            raise spice.SimError(f"bias {name}: {sig} not settled by the end of the run")
        outside = np.nonzero(np.abs(y - yend) > band)[0]
        tlast = t[min(outside[-1] + 1, len(t) - 1)] if len(outside) else 0.0
        out[sig] = max(0.0, tlast - tref)
    out["_points"] = int(spice.need(figs, "npts"))
    out["_seconds"] = st["seconds"]
    return out


# ---------------------------------------------------------------- divider chain
def chain_deck(band, vt, data, tstop):
    vdd = spice.VDD
    return (_head(f"fit: divider chain delay and first valid fb, band {band}", coil=False) + osc_fixture(vt) +
            "* the rest of the chain, and fb's loads (the fb/2 divider and its clock buffer, the detector's input)\n"
            "Xdivb vdd 0 vb_div d2p d2n d4p d4n cmldiv_b\n"
            "Xc2c vdd 0 d4p d4n d4 cml2cmos\n"
            "Xt1 vdd 0 d4 d8 tspcdiv\nXt2 vdd 0 d8 d16 tspcdiv\nXt3 vdd 0 d16 fb tspcdiv\n"
            "Xtfb vdd 0 fb fbh_q tspcdiv\nXbfb vdd 0 fbh_q fb_half clkbuf\nCpfd fb 0 5f\n"
            "Ikb 0 d4p PULSE(0 1u 20p 1p 1p 20p 1)\n"
            ".options method=trap reltol=1e-4\n.options srcsteps=50\n"
            ".control\nset num_threads=1\n" +
            "\n".join(_band_alters(band)) + "\n" +
            f"tran {TSTEP} {tstop:.4e} 0 {TSTEP}\n"
            "let npts = length(time)\n"
            "let vd = v(tankp) - v(tankn)\nlet v2 = v(d2p) - v(d2n)\nlet v4 = v(d4p) - v(d4n)\n"
            f"wrdata {data} vd v2 v4 v(d4) v(d8) v(d16) v(fb)\n"
            'echo "npts = $&npts"\n.endc\n.end\n')


def _crossings(t, y, level, edge=0):
    a, b = y[:-1] - level, y[1:] - level
    if edge > 0:
        i = np.nonzero((a < 0) & (b >= 0))[0]
    elif edge < 0:
        i = np.nonzero((a >= 0) & (b < 0))[0]
    else:
        i = np.nonzero(((a < 0) & (b >= 0)) | ((a >= 0) & (b < 0)))[0]
    return t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])


DIV_N = 32
DIV_PERIOD_TOL = 0.25   # an fb period is 32 tank periods within a quarter of one


def fb_periods_ok(tfb, tz_r):
    """For each interval between successive rising fb edges TFB: True when it lasts 32 tank
    periods within DIV_PERIOD_TOL, the tank period being the mean of the rising tank crossings
    TZ_R inside it. Counting the crossings inside each interval is not a test of the division:
    fb's period alternates by about 14 ps (the converter's delay follows the first TSPC stage's
    state: 6.482 / 6.496 ns at ss, -40 C, 1.71 V, 4.93 GHz), and where an fb edge falls within a
    few ps of a tank crossing, single intervals count 31 and 33 while the chain divides by 32.
    A missing or extra edge of the chain moves an interval by a whole tank period."""
    ok = []
    for a, b in zip(tfb[:-1], tfb[1:]):
        inside = tz_r[(tz_r >= a) & (tz_r < b)]
        if len(inside) < DIV_N // 2:
            ok.append(False)     # the tank is not running through this interval
            continue
        per = (inside[-1] - inside[0]) / (len(inside) - 1)
        ok.append(bool(abs((b - a) / per - DIV_N) < DIV_PERIOD_TOL))
    return ok


def chain_delay(band, vt):
    """div.delay_s (mean over the settled fb edges) and the first valid fb edge after the kick."""
    vdd = spice.VDD
    tstop = 60.13e-9     # not a round number: band 14 at tt stopped with 'timestep too small' at exactly 60 ns
    data = os.path.join(spice.RUNDIR, "fit_chain.txt")
    figs, _, st = spice.run("fit_chain", chain_deck(band, vt, data, tstop))
    d = np.loadtxt(data)
    os.remove(data)
    t = d[:, 0]
    vd, v2, v4, d4, d8, d16, fb = (d[:, 2 * k + 1] for k in range(7))
    tz_r = _crossings(t, vd, 0.0, +1)
    stages = [("tank", _crossings(t, vd, 0.0)), ("cmldiv_a", _crossings(t, v2, 0.0)),
              ("cmldiv_b", _crossings(t, v4, 0.0)), ("cml2cmos", _crossings(t, d4, vdd / 2)),
              ("tspc1", _crossings(t, d8, vdd / 2)), ("tspc2", _crossings(t, d16, vdd / 2))]
    tfb = _crossings(t, fb, vdd / 2, +1)
    if len(tfb) < 4:
        raise spice.SimError(f"chain: fb gave {len(tfb)} rising edges in {tstop * 1e9:.0f} ns")
    ok = fb_periods_ok(tfb, tz_r)
    bad = [i for i, v in enumerate(ok) if not v]
    first = 0 if not bad else bad[-1] + 1
    if first > len(tfb) - 3:
        raise spice.SimError(f"chain: fb does not divide by 32 (periods ok: {ok})")
    t_valid = tfb[first]
    # stage delays: walk back from each settled fb edge through the chain
    delays, parts = [], []
    for tf in tfb[first + 1:]:
        tcur, part = tf, []
        for name, cr in reversed(stages):
            prev = cr[cr < tcur]
            if not len(prev):
                raise spice.SimError(f"chain: no {name} edge before {tcur * 1e9:.3f} ns")
            part.append(tcur - prev[-1])
            tcur = prev[-1]
        delays.append(tf - tcur)
        parts.append(part[::-1])
    # each stage's delay must be under half its input's period (else the walk-back is ambiguous)
    f = 32 * (len(tfb) - 1 - first) / (tfb[-1] - tfb[first])
    halfper = [0.5 / f * m for m in (1, 1, 2, 4, 4, 8, 16)]
    pmean = np.mean(parts, axis=0)
    for k, (p, h) in enumerate(zip(pmean, halfper[1:])):
        if p >= 0.9 * h:
            raise spice.SimError(f"chain: stage {k} delay {p * 1e12:.0f} ps near its input's half period")
    # the tank's start: the first tank period whose peak reaches 90 % of the settled peak
    tzr = tz_r
    pk = np.array([np.max(vd[(t >= a) & (t < b)]) for a, b in zip(tzr[:-1], tzr[1:])])
    settled = np.mean(pk[tzr[1:] >= t[-1] - 10e-9])
    t_swing90 = float(tzr[1:][np.nonzero(pk >= 0.9 * settled)[0][0]])
    return {"div.delay_s": float(np.mean(delays)), "_t_first_fb": float(t_valid),
            "_t_swing90": t_swing90,
            "_stage_ps": [float(p * 1e12) for p in pmean], "_f_chain": f,
            "_points": int(spice.need(figs, "npts")), "_seconds": st["seconds"]}


# ---------------------------------------------------------------- the varactor gates' network
GATE_T1 = 20e-9        # the vtune step: after the start (3 ns) and the first settling of vtune's mean
GATE_DV = -0.04        # step of the filter's input, V: about the loop step's peak vtune deviation
GATE_SPAN = 0.3e-6     # watched after the step: the part of a step's response the loop sees (the
                       # relaxation is not one exponential: 0.6 us gave a 0.061, tau 1.38 us at tt)
GATE_SKIP = 5e-9       # the fit starts this long after the step (its 1 ns ramp and the gates' 5 kOhm)
GATE_NPER = 12         # tank periods a frequency window
GATE_CV_FIT = (2e-9, 10e-9)   # vtune's settling through R3 (tau about 2.6 ns since R3 is 4.5 kOhm) fitted here
GATE_TAUS = np.geomspace(30e-9, 3e-6, 400)   # tau candidates (the best by least squares; the
                                             # long end taken where the watch cannot fix tau)


def gate_deck(band, v0, data):
    tstop = GATE_T1 + GATE_SPAN
    vt = f"pwl(0 {v0} {GATE_T1:.4e} {v0} {GATE_T1 + 1e-9:.4e} {v0 + GATE_DV})"
    return (_head(f"fit: the varactor gates' bias network, a vtune step in band {band}", coil=False)
            + osc_fixture(vt, loop_loads=True, comparator=True) +
            ".options method=trap reltol=1e-4\n"
            ".control\nset num_threads=1\n" +
            "\n".join(_band_alters(band)) + "\n" +
            f"tran {TSTEP} {tstop:.4e} 0 {TSTEP}\n"
            "let npts = length(time)\nlet vd = v(tankp) - v(tankn)\n"
            f"wrdata {data} vd v(vtune) v(xosc.xvco.vb1) v(xosc.xvco.vb2) v(xosc.xvco.vb3)\n"
            'echo "npts = $&npts"\n.endc\n.end\n')


def gate_lag(band, v0, r3, c3):
    """osc.gate_share and osc.gate_tau_s (vco.h), and lpf.cvar, from one transient of the
    oscillator with its loop loads (osc_fixture) in BAND, the filter's input stepped by GATE_DV
    from V0 at GATE_T1.

    lpf.cvar: what the oscillator and the window comparator put on vtune while the tank swings.
    With the filter's input held by the source, vtune's mean (over each tank period) settles
    through R3 alone: vm - v_1 = e^(-t/tau_v), fitted over GATE_CV_FIT; C = tau_v / R3, less the
    filter's own C3 (R3 and C3 from filter_ac). At tt (loop bench, 23 Dec 01:52, commit 46069b6)
    the not-oscillating AC value at 1 MHz (filter_ac: band 16, no comparator) read 305.2 fF, this
    353.0 fF in band 15.

    The gates: in
    windows of GATE_NPER tank periods: f_w and vtune's mean vm_w (vtune settles through R3 in
    about 30 ns, faster than the gates; the model's vtune does so in its filter). vco.h's equation
    for a step of vtune from v_0 to v_1, the gates relaxing from v_0, gives after the step
      f_w = F(v_1) + K (1 - a) (vm_w - v_1) + K a (v_0 - v_1) e^(-(t - t1)/tau)
    with K the static slope. tau from the gate bias nodes vb1..vb3 (their means over the same
    windows, b_k + c_k e^(-(t-t1)/tau), one tau for the three, the best of GATE_TAUS); then by
    least squares from GATE_SKIP on, f_w = c0 + c1 vm_w + c2 e^(-(t-t1)/tau): K a = c2 / (v_0 -
    v_1), K = c1 + K a, a = K a / K. v_0 is vtune's mean over the 10 ns before the step, v_1 over
    the last 50 ns."""
    data = os.path.join(spice.RUNDIR, "fit_gate.txt")
    figs, _, st = spice.run("fit_gate", gate_deck(band, v0, data))
    d = np.loadtxt(data)
    os.remove(data)
    t, vd, vt = d[:, 0], d[:, 1], d[:, 3]
    vbs = [d[:, 5], d[:, 7], d[:, 9]]
    tz = _crossings(t, vd, 0.0, +1)

    def cumulative(y):
        return np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    cum = cumulative(vt)
    cum_vb = [cumulative(y) for y in vbs]

    def mean_vt(a, b, c=None):
        c = cum if c is None else c
        return (np.interp(b, t, c) - np.interp(a, t, c)) / (b - a)

    def windows(a, b):
        z = tz[(tz >= a) & (tz <= b)]
        k = np.arange(0, len(z) - GATE_NPER, GATE_NPER)
        za, zb = z[k], z[k + GATE_NPER]
        return 0.5 * (za + zb) - GATE_T1, GATE_NPER / (zb - za), mean_vt(za, zb)

    v_1 = mean_vt(t[-1] - 50e-9, t[-1])
    zc = tz[(tz > GATE_T1) & (tz < GATE_T1 + GATE_CV_FIT[1] + 1e-9)]
    tc, vc = 0.5 * (zc[:-1] + zc[1:]) - GATE_T1, mean_vt(zc[:-1], zc[1:]) - v_1
    sel = (tc >= GATE_CV_FIT[0]) & (tc <= GATE_CV_FIT[1])
    if np.count_nonzero(sel) < 20 or np.any(vc[sel] * np.sign(GATE_DV) >= 0):
        raise spice.SimError("gate fit: vtune's settling after the step not seen")
    tau_v = -1.0 / np.polyfit(tc[sel], np.log(np.abs(vc[sel])), 1)[0]
    cvar = tau_v / r3 - c3
    if not 0 < cvar < 2e-12:
        raise spice.SimError(f"gate fit: vtune's capacitance {cvar * 1e15:.0f} fF (tau {tau_v * 1e9:.2f} ns)")
    _, fpre, _ = windows(GATE_T1 - 10e-9, GATE_T1)
    tw, fw, vw = windows(GATE_T1 + GATE_SKIP, t[-1])
    if len(fpre) < 2 or len(tw) < 40:
        raise spice.SimError(f"gate fit: too few frequency windows ({len(fpre)} before the step, "
                             f"{len(tw)} after)")
    v_0 = mean_vt(GATE_T1 - 10e-9, GATE_T1)
    # tau from the gate bias nodes themselves (each vb_k = b_k + c_k e^(-t/tau), one tau for the
    # three, least squares over the same windows): the frequency alone cannot separate tau from a
    # where the slow part is small against its noise (fast_hot: rms 13.44 to 13.50 kHz for tau
    # 0.3 to 10 us)
    za = tz[(tz >= GATE_T1 + GATE_SKIP)]
    za = za[np.arange(0, len(za) - GATE_NPER, GATE_NPER)]
    zb = za + GATE_NPER / fw[:len(za)]
    yb = [mean_vt(za, zb, c) for c in cum_vb]
    best = None
    for tau in GATE_TAUS:
        m = np.c_[np.ones_like(za), np.exp(-(za - GATE_T1) / tau)]
        r = sum(float(np.sum((m @ np.linalg.lstsq(m, y, rcond=None)[0] - y) ** 2)) for y in yb)
        if best is None or r < best[0]:
            best = (r, tau)
    tau = best[1]
    if tau == GATE_TAUS[0]:
        raise spice.SimError(f"gate fit: the gate nodes' tau at the short end of its range ({tau * 1e9:.0f} ns)")
    # Where the gates relax far slower than the watch (slow_cold, band 9: the best tau at the long
    # end, 3 us), the watch fixes only a / tau, and a fitted with tau at the end read 0.315 (an
    # immediate response of 0.685 of the static slope, against the grid's own): the block is then
    # left out at that corner (a = 0, the model's oscillator as before it) and the log says so.
    tau_at_end = tau == GATE_TAUS[-1]
    m = np.c_[np.ones_like(tw), vw, np.exp(-tw / tau)]
    c0, c1, c2 = np.linalg.lstsq(m, fw, rcond=None)[0]
    r = float(np.sum((m @ np.array([c0, c1, c2]) - fw) ** 2))
    ka = c2 / (v_0 - v_1)
    k = c1 + ka
    share = ka / k
    # a share below zero is not the gates following vtune through the varactors (fast, band 24:
    # -0.061, K 97.7 MHz/V): the deck does not see the mechanism above its noise there, and the
    # block is left out at that corner as where tau is unresolved; the log says which
    # A slope K at or below zero, or a share of 0.5 or more, is a regression that cannot tell the
    # slow part from vtune's own settling (fast on the drawn oscillator's extraction, model bench
    # of 23 Dec 03:27: K -7.5 MHz/V, share 13.3, where the loop's Kvco budget is 90 to 150 MHz/V):
    # the block is left out there too, and the log gives the fitted K and share.
    left_out = ("tau" if tau_at_end else "fit" if not (k > 0 and share < 0.5)
                else "sign" if share < 0 else "")
    if left_out:
        share = 0.0
    return {"osc.gate_share": share, "osc.gate_tau_s": tau, "lpf.cvar": cvar, "_tau_v": tau_v,
            "_left_out": left_out, "_share_fitted": ka / k,
            "_k": k, "_f0": float(np.mean(fpre)), "_v0": v_0, "_v1": v_1, "_rms": (r / len(fw)) ** 0.5,
            "_band": band, "_windows": len(fw),
            "_points": int(spice.need(figs, "npts")), "_seconds": st["seconds"]}


# ---------------------------------------------------------------- pump, hold (DC)
TRIM_NODE = "vt"   # the pump's matching-loop integrator node (cells/cp.sp, Ct)


def _icp_sources():
    """The pump code's four sources at the design code CODE_FIT."""
    return "\n".join(f"Vicp{k} icp{k} 0 {spice.VDD if (CODE_FIT >> k) & 1 else 0}" for k in range(4))


def pump():
    vdd = spice.VDD
    body = _subckt_body("cp")
    # the freeze needs the integrator node; a pump without it is not measured (fix TRIM_NODE)
    trim = re.search(r"^\s*X\S+\s[^$\n]*\b" + TRIM_NODE + r"\b", body, re.M | re.I) is not None
    if not trim:
        raise spice.SimError(f"pump: no node {TRIM_NODE} (the matching loop's integrator) in cp")
    icp = _icp_sources()
    lines = [_head("fit: pump currents, code gains, leakage; hold switch", coil=False) + f"""Vvdd vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Rlv ib_vco 0 7k
Rlb ib_buf 0 7k
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
{icp}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
Vc vctrl 0 0.9
* the hold switch, off, on the pump node as in the top level
Vhold hold 0 0
Xhold vdd 0 hold vmid vctrl hold_switch
* the matching loop's integrator: frozen at its idle value while a switch is held on
Rfz xcp.{TRIM_NODE} fz 1e15
Vfz fz 0 0
* the hold switch alone, on, between two sources at vmid and vmid + 10 mV
Vh2 h2 0 {vdd}
Vm2 m2 0 0.9
Vc2 c2 0 0.91
Xhold2 vdd 0 h2 m2 c2 hold_switch
.options reltol=1e-6 abstol=1e-14
.control
set num_threads=1
op
let vm = v(vmid)
set vmv = "$&vm"
let vm2p = vm + 0.01
alter vm2 dc = $vmv
alter vc2 dc = $&vm2p
op
let ih = i(vc2)
set ihv = "$&ih"
"""]

    def point(tag, vc, code):
        out = [f"alter vc dc = {vc}"]
        out += [f"alter vicp{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(4)]
        out += ["alter rfz = 1e15", "alter vup dc = 0", f"alter vupb dc = {vdd}",
                "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op",
                "let il = i(vc)", f"let vtr = v(xcp.{TRIM_NODE})", f'set r_{tag}_l = "$&il $&vtr"',
                "alter vfz dc = $&vtr", "alter rfz = 1",
                f"alter vup dc = {vdd}", "alter vupb dc = 0", "op", "let iu = i(vc)",
                f'set r_{tag}_u = "$&iu"',
                "alter vup dc = 0", f"alter vupb dc = {vdd}",
                f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", "let idn = i(vc)",
                f'set r_{tag}_d = "$&idn"']
        tags.append(tag)
        return out

    tags = []
    for v in CP_VC:
        lines += point(f"vc{int(round(v * 100))}", v, CODE_FIT)
    for c in range(16):
        lines += point(f"code{c}", "$vmv", c)
    # printed after every operating point, so that no note (stderr) splits a line
    lines += ['echo "vmid = $vmv"', 'echo "ihold = $ihv"']
    for tag in tags:
        lines += [f'echo "{tag}_{k} = $r_{tag}_{k}"' for k in "lud"]
    lines += [".endc", ".end", ""]
    figs, log, st = spice.run("fit_pump", "\n".join(lines))
    vmid = spice.need(figs, "vmid")

    def get(tag):
        m = re.search(rf"^{tag}_l = (\S+) (\S+)\s*$", log, re.M)
        if not m:
            raise spice.SimError(f"pump: {tag} idle point missing")
        il, vtr = float(m.group(1)), float(m.group(2))
        iu, idn = spice.need(figs, tag + "_u", tag + "_d")
        # a held source takes the pump's current: up flows into it, down out of it
        if not (iu > 0 and idn < 0):
            raise spice.SimError(f"pump: {tag}: up {iu:.3e} A, down {idn:.3e} A have the wrong sign")
        return il, iu, -idn, vtr

    iup, idn = [], []
    for v in CP_VC:
        _, u, d, _ = get(f"vc{int(round(v * 100))}")
        iup.append(u)
        idn.append(d)
    icp = []
    leak = None
    for c in range(16):
        il, u, d, vtr = get(f"code{c}")
        icp.append(0.5 * (u + d))
        if c == CODE_FIT:
            leak = il
            vtrim = vtr
    ih = -spice.need(figs, "ihold")      # the +10 mV source drives current out into the switch
    if not ih > 0:
        raise spice.SimError("hold switch: no current at +10 mV")
    return {"cp.vc": CP_VC, "cp.iup": iup, "cp.idn": idn, "cp.code_fit": CODE_FIT,
            "cp.code_gain": [x / icp[CODE_FIT] for x in icp], "cp.leak": leak,
            "hold.ron": 0.01 / ih, "hold.vmid": vmid, "_trim_frozen": trim, "_vtrim": vtrim,
            "_seconds": st["seconds"]}


# ---------------------------------------------------------------- detector (pfdcp's deck)
def detector(vmid):
    """The detector and pump bench's deck, benches/pfdcp.sp, as it stands, with fit_vc = vmid:
    its held zero-charge search at vctrl = vmid alone (pfd.reset_s, the up pulse at the zero;
    pfd.delay_s, ref's rising edge to up's there), then its search in lock on the real filter from
    vmid (pfd.offset_s, the offset in lock; cp.share, the charge slope on the filter about it over
    the held slope about the held zero, each a line over 40 ps). The deck prints the fit_*
    figures only when its own checks held (bias steady, the search converged, a positive slope);
    it includes this corner's header and cells through a two-line wrapper, its fixture through its
    own path."""
    deck = ("* fit_pfd: the detector and pump bench's deck at vctrl = vmid\n" + spice.includes() +
            f".include {os.path.join(spice.ROOT, 'benches', 'pfdcp.sp')}\n"
            f".param fit_vc={round(vmid, 4)}\n.end\n")
    figs, log, st = spice.run("fit_pfd", deck)
    err = re.findall(r"^pfdcp error: .*$", log, re.M)
    if err:
        raise spice.SimError("detector: " + "; ".join(err))
    oz, slope, wup, pdl, o_f, slope_f, slope_h, npts = spice.need(
        figs, "fit_offset_held_s", "fit_slope_a", "fit_reset_s", "fit_delay_s",
        "fit_offset_filter_s", "fit_slope_filter_a", "fit_slope_held_a", "spe_points")
    # the share: both slopes as lines over 40 ps (the held search's own secant, a few ps wide near
    # its zero, is kept as a note: it moved 2 % between two netlists of the same devices)
    return {"pfd.reset_s": wup, "pfd.offset_s": o_f, "pfd.delay_s": pdl,
            "cp.share": slope_f / slope_h,
            "_offset_held": oz, "_slope": slope, "_slope_held": slope_h, "_slope_filter": slope_f,
            "_points": int(npts), "_seconds": st["seconds"]}


# ---------------------------------------------------------------- filter (AC)
def _lpf_model(p, s):
    r1, c1, c2, r3, c3 = np.exp(p)
    y1 = 1 / (r1 + 1 / (s * c1)) + s * c2
    za = 1 / (y1 + 1 / r3)
    zb = 1 / (y1 + 1 / (r3 + 1 / (s * c3)))
    zc = 1 / (s * c3 + 1 / r3)
    return za, zb, zc


def _fit_lpf(f, za, zb, zc, p0):
    s = 2j * np.pi * f
    meas = (za, zb, zc)

    def res(p):
        m = _lpf_model(p, s)
        r = np.concatenate([mi / zi - 1 for mi, zi in zip(m, meas)])
        return np.concatenate([r.real, r.imag])

    p = np.log(np.array(p0, float))
    lam = 1e-3
    r = res(p)
    for _ in range(200):
        J = np.empty((len(r), len(p)))
        for k in range(len(p)):
            dp = np.zeros_like(p)
            dp[k] = 1e-6
            J[:, k] = (res(p + dp) - r) / 1e-6
        A = J.T @ J
        g = J.T @ r
        step = np.linalg.solve(A + lam * np.diag(np.diag(A)), -g)
        rn = res(p + step)
        if rn @ rn < r @ r:
            p, r, lam = p + step, rn, lam / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            lam *= 5
    m = _lpf_model(p, s)
    err = max(float(np.max(np.abs(mi / zi - 1))) for mi, zi in zip(m, meas))
    return np.exp(p), err


def filter_ac(vmid=0.9):
    vdd = spice.VDD
    data = os.path.join(spice.RUNDIR, "fit_lpf_{}.txt")
    icp = _icp_sources()
    deck = _head("fit: filter impedances, varactor load") + f"""* three copies of the filter, each with a test current into one port, the other shorted to its
* DC bias or open; DC bias through 1 TOhm
Va va 0 {vmid}
Iaa 0 a1 dc 0 ac 1
Rba a1 va 1e12
Xla a1 a2 0 lpf
Vsa a2 0 {vmid}
Iab 0 b1 dc 0 ac 1
Rbb b1 va 1e12
Xlb b1 b2 0 lpf
Iac 0 c2 dc 0 ac 1
Rbc c2 va 1e12
Xlc c1 c2 0 lpf
Vsc c1 0 {vmid}
* the oscillator's vtune input at vmid, band 16 (not oscillating: its operating point)
Vvdd vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
* the pump, idle at the design code, and the hold switch, off, on a pump node held at vmid
Vz0 z0 0 0
Vo1 o1 0 {vdd}
{icp}
Xcpy vdd 0 z0 o1 z0 o1 ib_cp icp0 icp1 icp2 icp3 vcy cp
Xhy vdd 0 z0 vmid vcy hold_switch
Vcy vcy 0 {vmid} ac 1
Xvco vdd 0 vtv ib_vco 0 0 0 0 vdd tankp tankn vco
Xcoil tankp tankn vdd coil
Vtv vtv 0 {vmid} ac 1
.control
set num_threads=1
ac dec 20 10k 1g
wrdata {data.format('a')} real(v(a1)) imag(v(a1))
wrdata {data.format('b')} real(v(b1)) imag(v(b1))
wrdata {data.format('c')} real(v(c2)) imag(v(c2))
wrdata {data.format('y')} real(i(vcy)) imag(i(vcy))
let cvr = -imag(i(vtv))/(2*pi*frequency)
meas ac cv find cvr at=1meg
echo "cvar = $&cv"
.endc
.end
"""
    figs, _, st = spice.run("fit_lpf", deck)
    z = {}
    for k in "abcy":
        d = np.loadtxt(data.format(k))
        os.remove(data.format(k))
        z[k] = d[:, 1] + 1j * d[:, 3]
        f = d[:, 0]
    # start from the cell's own design values (cells/lpf.sp comments)
    p, err = _fit_lpf(f, z["a"], z["b"], z["c"], [11.7e3, 23.6e-12, 0.66e-12, 15e3, 30e-15])
    r1, c1, c2, r3, c3 = (float(x) for x in p)
    cout, cmin, cmax = _fit_cp_out(f, -z["y"])   # the source's current is out of the node
    return {"lpf.r1": r1, "lpf.c1": c1, "lpf.c2": c2, "lpf.r3": r3, "lpf.c3": c3,
            "lpf.cvar": spice.need(figs, "cvar"), "cp.cout": cout, "_fit_err": err,
            "_cp_cout_span_f": (cmin, cmax), "_seconds": st["seconds"]}


def _fit_cp_out(f, y):
    """The capacitance C = Im(Y) / w that the idle pump and the hold switch put on vctrl (Y their
    admittance), as its mean over 3 to 300 MHz, where the pulses' charge and the filter's ripple
    live (the follower's inputs, partly bootstrapped, and the sense gates through their sample
    switches make it move some 10 % over that span). Returns (the mean, its smallest and largest
    value there)."""
    sel = (f >= 3e6) & (f <= 300e6)
    c = y[sel].imag / (2 * np.pi * f[sel])
    if not (sel.sum() >= 10 and np.all(c > 0) and c.max() < 1.5 * c.min()):
        raise spice.SimError(f"pump output admittance: capacitance {c.min():.3e} to {c.max():.3e} F "
                             "from 3 to 300 MHz, not a capacitance")
    return float(np.mean(c)), float(c.min()), float(c.max())


# ---------------------------------------------------------------- window comparator
def window():
    import blocks
    figs, _, st1 = spice.run("fit_win_thr", blocks._window_deck(spice))
    thr = {k: spice.need(figs, f"win_{k}_v") for k in ("lo_fall", "lo_rise", "hi_rise", "hi_fall")}
    vdd = spice.VDD
    # delay: vtune ramped across each threshold at 10 mV/ns (the pump slewing the filter:
    # 400 uA into 24 pF is 17 mV/ns), from the crossing of the measured threshold to the output
    # at vdd/2; the largest of the four
    deck = _head("fit: window comparator delay", coil=False) + f"""Vvdd vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Rl_vco ib_vco 0 5k
Rl_buf ib_buf 0 5k
Rl_cp ib_cp 0 10k
XW vdd 0 ib_cmp vt vth_lo vth_hi win_lo win_hi window_comp
Vs vt 0 pwl(0 0.9 100n 0.9 150n 1.4 300n 1.4 350n 0.9 500n 0.9 550n 0.4 700n 0.4 750n 0.9 900n 0.9)
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 10p 900n 0 100p
meas tran a1 when v(vt)={thr['hi_rise']} rise=1
meas tran b1 when v(win_hi)={vdd / 2} rise=1
meas tran a2 when v(vt)={thr['hi_fall']} fall=1
meas tran b2 when v(win_hi)={vdd / 2} fall=1
meas tran a3 when v(vt)={thr['lo_rise']} fall=1
meas tran b3 when v(win_lo)={vdd / 2} rise=1
meas tran a4 when v(vt)={thr['lo_fall']} rise=1 td=600n
meas tran b4 when v(win_lo)={vdd / 2} fall=1 td=600n
let d1 = b1 - a1
let d2 = b2 - a2
let d3 = b3 - a3
let d4 = b4 - a4
echo "wdelays = $&d1 $&d2 $&d3 $&d4"
.endc
.end
"""
    figs, log, st2 = spice.run("fit_win_delay", deck)
    m = re.search(r"^wdelays = (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    if not m:
        raise spice.SimError("window: delays missing")
    dl = [float(x) for x in m.groups()]
    if min(dl) <= 0:
        raise spice.SimError(f"window: a negative delay {dl}")
    out = {f"win.{k}": v for k, v in thr.items()}
    out["win.delay_s"] = max(dl)
    out["_delays"] = dl
    out["_seconds"] = st1["seconds"] + st2["seconds"]
    return out


# ---------------------------------------------------------------- phase check
def phase_check_width():
    """pc.width_s from the phase check bench's deck, benches/pcheck.sp, as it stands: its title,
    this corner's header and cells, then its body (benches share no results, so the model bench
    runs the measurement again). The deck prints width_ns only when its own checks held (the latch
    set at the widest try and not at the narrowest, and every clear worked)."""
    with open(os.path.join(spice.ROOT, "benches", "pcheck.sp")) as f:
        title, body = f.read().split("\n", 1)
    figs, _, st = spice.run("fit_pcheck", title + "\n" + spice.includes() + body)
    w, wu, wd = spice.need(figs, "width_ns", "width_up_ns", "width_dn_ns")
    return {"pc.width_s": w * 1e-9, "_width_up_ns": wu, "_width_dn_ns": wd,
            "_seconds": st["seconds"]}


# ---------------------------------------------------------------- area estimate
LAYOUT_FACTOR = 3.0      # drawn area over bare device area (routing, guard rings, spacing)
COIL_MM2 = 0.09          # the 1.5 nH spiral (top/coil.sp: about 250 um across) with its
                         # keep-out: 300 um x 300 um


DRAWN = ("cmldiv_a", "cmldiv_b", "cml2cmos")   # drawn blocks: build/layout/CELL.gds (make gds)


def gds_bbox_um2(path, top):
    """Area of the bounding box of cell TOP in the GDSII file PATH, in um2: every boundary, box
    and path (its width added) of TOP and of the cells it places (SREF, AREF; rotation by
    multiples of 90 degrees and reflection), texts left out."""
    import struct
    data = open(path, "rb").read()
    cells, units, i = {}, 1e-3, 0
    cur = el = None
    while i + 4 <= len(data):
        n, rt = struct.unpack(">HB", data[i:i + 3])
        body = data[i + 4:i + n]
        i += max(n, 4)
        if rt == 0x03:                                   # UNITS: user unit, metre a database unit
            units = struct.unpack(">d", _gds_real(body[8:16]))[0] / 1e-6
        elif rt == 0x06:                                 # STRNAME
            cur = cells.setdefault(body.rstrip(b"\0").decode(), {"shapes": [], "refs": []})
        elif rt in (0x08, 0x09, 0x2D):                   # BOUNDARY, PATH, BOX
            el = {"kind": "shape", "w": 0}
        elif rt in (0x0A, 0x0B):                         # SREF, AREF
            el = {"kind": "ref", "refl": False, "angle": 0.0, "cr": (1, 1)}
        elif rt == 0x0C:                                 # TEXT
            el = {"kind": "text"}
        elif el is not None and rt == 0x0F:              # WIDTH
            el["w"] = abs(struct.unpack(">i", body[:4])[0])
        elif el is not None and rt == 0x12:              # SNAME
            el["sname"] = body.rstrip(b"\0").decode()
        elif el is not None and rt == 0x1A:              # STRANS
            el["refl"] = bool(body[0] & 0x80)
        elif el is not None and rt == 0x1C:              # ANGLE
            el["angle"] = struct.unpack(">d", _gds_real(body[:8]))[0]
        elif el is not None and rt == 0x13:              # COLROW
            el["cr"] = struct.unpack(">hh", body[:4])
        elif el is not None and rt == 0x10:              # XY
            v = struct.unpack(f">{len(body) // 4}i", body)
            el["xy"] = list(zip(v[0::2], v[1::2]))
        elif el is not None and rt == 0x11:              # ENDEL
            if el["kind"] == "shape":
                h = el["w"] / 2
                xs = [x for x, _ in el["xy"]]
                ys = [y for _, y in el["xy"]]
                cur["shapes"].append((min(xs) - h, min(ys) - h, max(xs) + h, max(ys) + h))
            elif el["kind"] == "ref":
                cur["refs"].append(el)
            el = None

    def bbox(name):
        c = cells[name]
        pts = [(x, y) for b in c["shapes"] for x, y in ((b[0], b[1]), (b[2], b[3]))]
        for r in c["refs"]:
            sub = bbox(r["sname"])
            if sub is None:
                continue
            corners = [(x, y) for x in (sub[0], sub[2]) for y in (sub[1], sub[3])]
            a = int(round(r["angle"] / 90)) % 4
            origins = [r["xy"][0]]
            if len(r["xy"]) == 3:                        # AREF: the array's far corners
                (x0, y0), (xc, yc), (xr, yr) = r["xy"]
                nc, nr = r["cr"]
                origins += [(x0 + (xc - x0) * (nc - 1) / nc + (xr - x0) * (nr - 1) / nr,
                             y0 + (yc - y0) * (nc - 1) / nc + (yr - y0) * (nr - 1) / nr)]
            for x, y in corners:
                if r["refl"]:
                    y = -y
                for _ in range(a):
                    x, y = -y, x
                for ox, oy in origins:
                    pts.append((x + ox, y + oy))
        if not pts:
            return None
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        return min(xs), min(ys), max(xs), max(ys)

    if top not in cells:
        raise spice.SimError(f"{path}: no cell {top}")
    b = bbox(top)
    return (b[2] - b[0]) * (b[3] - b[1]) * units ** 2


def _gds_real(b):
    """GDSII's 8-byte excess-64 real as an IEEE double's bytes."""
    import struct
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / 2 ** 56
    return struct.pack(">d", sign * mant * 16.0 ** exp)


def drawn_areas_um2():
    """{cell: bounding-box area in um2} of the drawn blocks, read from the built layout
    (build/layout/CELL.gds, the file signoff extracts; benches share no results, but reading the
    built layout is allowed)."""
    out = {}
    for c in DRAWN:
        path = os.path.join(spice.ROOT, "build", "layout", f"{c}.gds")
        if not os.path.exists(path):
            raise spice.SimError(f"{path} missing: make gds builds it")
        out[c] = gds_bbox_um2(path, c)
    return out


def cell_counts():
    """{cell: instances in top/powlo_analog.sp}."""
    inst = {}
    top = open(spice.top("top/powlo_analog.sp")).read()
    for m in re.finditer(r"^x\S+\s+.*?\s(\w+)\s*$", top, re.M | re.I):
        inst[m.group(1).lower()] = inst.get(m.group(1).lower(), 0) + 1
    return inst


def area_estimate(skip=()):
    """Device area from the netlist (W x L of MOS, MIM w x l, resistor w x l, PNP), in mm2, times
    LAYOUT_FACTOR, plus the coil; the cells in SKIP (the drawn ones) left out."""
    text = _netlist_text()
    inst = {}
    # the cells' instance counts in the top level
    top = open(spice.top("top/powlo_analog.sp")).read()
    for m in re.finditer(r"^x\S+\s+.*?\s(\w+)\s*$", top, re.M | re.I):
        inst[m.group(1).lower()] = inst.get(m.group(1).lower(), 0) + 1
    total = 0.0
    for m in re.finditer(r"^\s*\.subckt\s+(\w+)\s.*?^\s*\.ends", text, re.I | re.M | re.S):
        cell = m.group(1).lower()
        if cell in skip:
            continue
        a = 0.0
        for line in m.group(0).splitlines():
            if not line.lower().startswith("x"):
                continue
            p = dict((k.lower(), float(v)) for k, v in
                     re.findall(r"\b(w|l|mult|m|mf)\s*=\s*([0-9.eE+-]+)", line.split("$")[0], re.I))
            mult = p.get("mult", p.get("m", p.get("mf", 1.0)))
            if "cap_mim" in line:
                a += (p.get("w", 0) + 2) * (p.get("l", 0) + 2) * mult   # with the MIM spacing
            elif "pnp" in line:
                a += 12.0 * 12.0 * mult            # a 3.4 um PNP with its well and ring
            elif "res_high_po" in line:
                w = 1.41 if "1p41" in line else (0.35 if "0p35" in line else p.get("w", 0.35))
                a += (w + 1.0) * (p.get("l", 0) + 4) * mult
            elif "fet" in line:
                a += p.get("w", 0) * (p.get("l", 0) + 0.5) * mult       # with source and drain
        total += a * inst.get(cell, 0)
    return total * LAYOUT_FACTOR / 1e6 + COIL_MM2
