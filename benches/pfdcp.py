"""Detector and pump bench (signoff bench `pfdcp`).

Every run (nominal and each mismatch sample) prints
  static_phase_error_ps  worst |zero-charge input offset| at vctrl 0.5, 0.9 and 1.3 V:
                         pfd + cp (+ hold_switch off, as leakage, once it is a transistor
                         switch) with the real bias cell, vctrl held by a source, ref and fb at
                         150 MHz. One ngspice process: a .control loop runs, at each vctrl, two
                         offsets and then secant steps on the net charge the source takes in one
                         cycle after settling, and reports the zero crossing.
The nominal run (SIGNOFF_SEED empty) also prints
  kvco_mhz_v             oscillator gain at vtune 0.9 V in the band nearest 4.8 GHz (real vco,
                         coil and bias; short transients); kvco_0p5_mhz_v, kvco_1p3_mhz_v too
  spur_dbc               20 log10(Kvco A1 / (2 fref)), A1 the fref line of vtune in the balanced
                         state (pump fed by pfd at the zero-charge offset, into lpf and the
                         oscillator's varactor load), worst over vctrl 0.5, 0.9, 1.3 V
  a1_vtune_uv, a1_vctrl_uv  that line on both nodes (worst)
  icp_ua                 pump current at the design code (mean of up and down at vctrl 0.9 V)
  icp_r1_v_m40, _27, _125  Icp x R1 (R1 the filter's own res_high_po) at -40, 27, 125 C
  lpf_zero_mhz, lpf_pole2_mhz, lpf_pole3_mhz  from an AC run of lpf with the varactor load
  reset_ps               width of the up pulse at the zero-charge offset, vctrl 0.9 V
  points_per_s           transient points a second of the static-phase-error deck
  offset_after_0p5us_ps, offset_after_1us_ps, offset_after_2us_ps  (review L1) pfd + cp on the
                         real filter with the varactors on vtune: after a 1 us stretch with ref
                         1 ns ahead of fb (a long up pulse each cycle; 1 kOhm to 0.9 V on the
                         filter's input takes their charge), fb returns to the filter's own
                         zero (offset_filter_ps); the zero-charge offset 0.5, 1 and 2 us later is that
                         offset less the net charge a cycle (mean of 8 cycles) over the charge
                         slope on the filter. offset_ref_*_ps: the undisturbed zero on the filter
                         (offset_filter_ps) moved as the held zero-charge deck's offset moves from
                         0.9 V to the vctrl of each reading; offset_recovery_ps the largest
                         difference. This deck runs in a second ngspice process beside the
                         oscillator, balanced and DC decks.
  offset_filter_ps, icp_share  the pump on its real filter (with the varactors, from 0.9 V): the
                         zero-charge offset, and the charge slope over the held deck's slope (the
                         share of a pulse's charge that stays on the filter: the bank drains ride
                         on vctrl during a pulse)
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FREF = 150e6
T = 1.0 / FREF
VCS = (0.5, 0.9, 1.3)
CODE = spice.PUMP_CODE        # pump code of the design point
TD = 1e-9                     # first reference edge
SETTLE = 0                    # cycles before the measured one
STEP = "100p"                 # largest step of the detector runs (edges refine it)


def netlist_text():
    with open(spice.NETLIST) as f:
        return f.read()


def has_subckt(text, name):
    return re.search(r"^\s*\.subckt\s+" + name + r"\s", text, re.I | re.M) is not None


def subckt_body(text, name):
    m = re.search(r"^\s*\.subckt\s+" + name + r"\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    return m.group(0) if m else ""


def code_sources(vdd_expr="{vdd}"):
    bits = [(CODE >> k) & 1 for k in range(4)]
    return "\n".join(f"Vicp{k} icp{k} 0 {vdd_expr if b else 0}" for k, b in enumerate(bits))


def detector_pump():
    """Supply, the bias cell with its unused outputs terminated, pfd (hold low, both states
    cleared) and cp at the design code; ref and fb are the caller's."""
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias vdd 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Vtv ib_vco 0 0.7
Vtb ib_buf 0 0.7
Vtc ib_cmp 0 0.7
Vhold hold 0 0
.ic v(xpfd.qu)=0 v(xpfd.qd)=0
{code_sources()}
Vpc vdd vddpc 0
Xpfd vddpc 0 ref fb hold up upb dn dnb pfd
Xcp vddpc 0 up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
"""


def common(text):
    """detector_pump() with ref and fb pulses, fb toff after ref."""
    hold_real = "sky130_fd_pr__" in subckt_body(text, "hold_switch")
    deck = f"""
.param toff=0 vc=0.9 per={T:.6e}
Vref ref 0 pulse(0 {{vdd}} {TD:.4e} 100p 100p {{per/2-100p}} {{per}})
Vfb fb 0 pulse(0 {{vdd}} {{{TD:.4e}+toff}} 100p 100p {{per/2-100p}} {{per}})
{detector_pump()}"""
    if hold_real:
        deck += "Xhold vdd 0 hold vmid vctrl hold_switch\n"
    return deck, hold_real


def spe_deck(text, settle=SETTLE, step=STEP, reltol="1e-4"):
    """Static phase offset: vctrl held; zero-charge offset at each vctrl in three runs."""
    body, hold_real = common(text)
    # the detector's two states start cleared (.ic), so the pump starts idle; one cycle settles
    t0 = settle * T + TD - 0.5e-9
    t1 = t0 + T
    tstop = t1
    iest = 50e-6 * (1 + CODE)
    run = [f"tran 1p {tstop:.5e} 0 {step}",
           f"meas tran qx integ i(vc) from={t0:.5e} to={t1:.5e}",
           # the bias must be steady: ib_cp the same at the window's start and end
           "meas tran ib0 find v(ib_cp) at=1e-10",
           f"meas tran ib1 find v(ib_cp) at={t1 - 1e-11:.5e}",
           "let npt = length(time)",
           "let dib = abs(ib1 - ib0)",
           "echo ibdrift = $&dib"]
    ctl = [".control", "set num_threads=1"]
    for i, vc in enumerate(VCS):
        ctl.append(f"alterparam vc = {vc}")
        # run a at offset 0, run b one pump-current estimate away; when b neither brackets
        # the zero with a nor lands within 3 ps of it, run c at their secant zero. Q is linear
        # in the offset on each side of 0, so the last secant is an interpolation on one side.
        ctl += ["alterparam toff = 0", "reset"] + run + [
                "set qa = \"$&qx\"",
                f"echo probe_{i}_a = 0 $qa $&npt",
                f"let ob = -$qa / {iest:.4e}",
                # at least 5 ps away, so that the secant has a baseline
                "if abs(ob) < 5e-12",
                "  let ob = 5e-12",
                "end",
                "set ob = \"$&ob\"",
                "destroy all",
                "alterparam toff = $ob", "reset"] + run + [
                "set qb = \"$&qx\"",
                f"echo probe_{i}_b = $ob $qb $&npt",
                "let sl = ($qb - $qa) / $ob",
                "let far = abs($qb) - 3e-12 * abs(sl)",
                "let same = $qa * $qb",
                "if (far > 0) & (same > 0)",
                "  let oc = $ob - $qb / sl",
                "  set oc = \"$&oc\"",
                "  destroy all",
                "  alterparam toff = $oc",
                "  reset"] + ["  " + x for x in run] + [
                "  set qc = \"$&qx\"",
                f"  echo probe_{i}_c = $oc $qc $&npt",
                "end",
                # up pulse at the last offset: from up's rise to its fall
                f"meas tran upr when v(up)={spice.VDD / 2} rise=1 from={t0:.5e}",
                f"meas tran upf when v(up)={spice.VDD / 2} fall=1 from={t0:.5e}",
                "let wup = upf - upr",
                f"echo pulse_{i} = $&wup",
                "destroy all"]
    ctl += [".endc"]
    deck = ("* pfdcp: zero-charge offset of pfd + cp, vctrl held\n" + spice.includes() + body +
            "Vc vc 0 {vc}\nVm vctrl vc 0\n" +
            f".options method=trap reltol={reltol} abstol=1e-14 chgtol=1e-17\n" +
            "\n".join(ctl) + "\n.end\n")
    return deck, hold_real


def parse_spe(textlog):
    probes = {}
    npts = 0
    for m in re.finditer(r"^probe_(\d)_(\w)\s*=\s*(\S+)\s+(\S+)\s+(\S+)", textlog, re.M):
        probes.setdefault(int(m.group(1)), []).append((float(m.group(3)), float(m.group(4))))
        npts += int(float(m.group(5)))
    pulses = {int(m.group(1)): float(m.group(2))
              for m in re.finditer(r"^pulse_(\d)\s*=\s*(\S+)", textlog, re.M)}
    drift = [float(x) for x in re.findall(r"^ibdrift\s*=\s*(\S+)", textlog, re.M)]
    if len(drift) < 2 * len(VCS) or max(drift) > 2e-3:
        raise spice.SimError(f"bias not steady in the detector runs (ib_cp moved {max(drift + [0]):.3g} V)")
    out = []
    for i, vc in enumerate(VCS):
        pts = probes.get(i)
        if not pts or len(pts) not in (2, 3) or i not in pulses:
            raise spice.SimError(f"zero-charge probes missing at vctrl {vc}")
        (o1, q1), (o2, q2) = pts[-2], pts[-1]
        slope = (q2 - q1) / (o2 - o1)
        oz = o2 - q2 / slope
        # the answer must lie between the last two offsets, or within 3 ps of the last one
        inside = min(o1, o2) <= oz <= max(o1, o2)
        if not (math.isfinite(slope) and slope > 0) or not (inside or abs(oz - o2) < 3e-12):
            raise spice.SimError(f"zero-charge search did not converge at vctrl {vc}: {pts}")
        out.append((vc, oz, slope, pulses[i]))
    return out, npts


def vco_deck(text, tag, runs):
    """Short oscillator transients: real vco, top/coil.sp, bias. RUNS: list of (code, vtune)."""
    ctl = [".control", "set num_threads=1", "rusage all"]
    for j, (code, vt) in enumerate(runs):
        for k in range(5):
            ctl.append(f"alter vb{k} dc = {spice.VDD if (code >> k) & 1 else 0}")
        ctl += [f"alter vtn dc = {vt}",
                "tran 4p 14n 0 4p",
                "let vd = v(tankp) - v(tankn)",
                "meas tran ta when vd=0 rise=20",
                "meas tran tb when vd=0 rise=50",
                "let f = 30/(tb-ta)",
                f"echo fosc_{j} = $&f",
                "destroy all"]
    ctl += ["rusage all", ".endc"]
    deck = f"""* pfdcp: oscillator gain from short transients
{spice.includes()}.include {spice.top('top/coil.sp')}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias vdd 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Vtb ib_buf 0 0.7
Vtc ib_cmp 0 0.7
Vtp ib_cp 0 0.7
Vtn vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xvco vdd 0 vtune ib_vco b0 b1 b2 b3 b4 tankp tankn vco
Xcoil tankp tankn vdd coil
Ikick tankp 0 pulse(0 200u 10p 10p 10p 50p 1)
.options method=trap reltol=1e-4
""" + "\n".join(ctl) + "\n.end\n"
    figs, log, stats = spice.run(tag, deck)
    f = {int(m.group(1)): float(m.group(2))
         for m in re.finditer(r"^fosc_(\d+)\s*=\s*(\S+)", log, re.M)}
    if len(f) != len(runs) or not all(math.isfinite(v) and v > 1e9 for v in f.values()):
        raise spice.SimError(f"{tag}: oscillator frequency missing or wrong: {f}")
    return [f[j] for j in range(len(runs))], stats


def kvco(text):
    """Band nearest 4.8 GHz at vtune 0.9 V, then its slope at 0.5, 0.9 and 1.3 V (Hz/V)."""
    # code 0 is the highest band; the band's frequency falls as the code rises
    fs, _ = vco_deck(text, "vco_bands", [(c, 0.9) for c in (0, 8, 16, 24, 31)])
    # coarse map, then the codes around the interpolated crossing
    codes = np.array([0, 8, 16, 24, 31], float)
    fa = np.array(fs)
    if fa[0] >= 4.8e9 >= fa[-1]:
        c_est = float(np.interp(4.8e9, fa[::-1], codes[::-1]))
    else:
        # 4.8 GHz past an end of the range at vtune 0.9 V: the band nearest it is at that end.
        # This oscillator carries no buffer or divider, so it sits above the loaded one: at fast
        # on the repaired oscillator code 31 gave 4.817 GHz (CI run of 29d1a66).
        c_est = 31.0 if fa[-1] > 4.8e9 else 0.0
        spice.log(f"pfdcp: 4.8 GHz outside the bands at vtune 0.9 V ({fs}); the nearest band is "
                  f"at code {c_est:.0f}")
    cand = sorted({max(0, min(31, int(math.floor(c_est)) + d)) for d in (-1, 0, 1, 2)})
    dv = 0.05
    runs = [(c, 0.9) for c in cand]
    f2, _ = vco_deck(text, "vco_near", runs)
    band = cand[int(np.argmin([abs(x - 4.8e9) for x in f2]))]
    runs = [(band, v + s * dv) for v in VCS for s in (-1, 1)]
    f3, stats = vco_deck(text, "vco_slope", runs)
    k = {v: (f3[2 * i + 1] - f3[2 * i]) / (2 * dv) for i, v in enumerate(VCS)}
    return band, k, stats


def balanced_deck(text, band, offsets):
    """pfd + cp into lpf and the oscillator's varactor load, fed at the zero-charge offset."""
    body, _ = common(text)
    ncyc = 14
    tstop = TD + ncyc * T
    bits = "\n".join(f"Vb{k} b{k} 0 {spice.VDD if (band >> k) & 1 else 0}" for k in range(5))
    t_end = TD + ncyc * T - 0.5 * T
    ctl = [".control", "set num_threads=1"]
    for i, vc in enumerate(VCS):
        ctl += [f"alterparam vc = {vc}", f"alterparam toff = {offsets[i]:.6e}", "reset",
                f"tran 1p {tstop:.5e} 0 10p",
                f"meas tran ipc avg i(vpc) from={t_end - 6 * T:.5e} to={t_end:.5e}",
                f"echo pfdcp_supply_{i} = $&ipc",
                f"linearize v(vtune) v(vctrl)",
                f"wrdata bal_{i}.txt v(vtune) v(vctrl)",
                f"echo balanced_{i} = 1",
                "destroy all"]
    ctl += [".endc"]
    deck = ("* pfdcp: balanced ripple on vtune and vctrl\n" + spice.includes() +
            f".include {spice.top('top/coil.sp')}\n" + body + bits + "\n" +
            "Xlpf vctrl vtune 0 lpf\n"
            "Xvco vdd 0 vtune 0 b0 b1 b2 b3 b4 tankp tankn vco\n"
            "Xcoil tankp tankn vdd coil\n"
            ".ic v(vctrl)={vc} v(vtune)={vc} v(xlpf.vz)={vc}\n"
            # gear: the idle tank (coil and varactors, no tail current) rings under trap.
            # abstol 1e-13 and chgtol 1e-16: with 1e-14 and 1e-17 the run at vctrl 0.9 V stopped
            # at tt ("timestep too small" at 14.43 ns, the third reference edge) once the
            # oscillator's tail gate got its RC filter; A1 on vtune moved under 0.1 % at slow
            # and fast with the looser pair (1812 against 1813 uV, 744 against 744 uV)
            ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n" +
            "\n".join(ctl) + "\n.end\n")
    figs, log, stats = spice.run("balanced", deck)
    res = []
    for i, vc in enumerate(VCS):
        path = os.path.join(spice.RUNDIR, f"bal_{i}.txt")
        if not re.search(rf"^balanced_{i}\s*=\s*1", log, re.M) or not os.path.exists(path):
            raise spice.SimError(f"balanced run at vctrl {vc} missing")
        d = np.loadtxt(path)
        t, vt, vcr = d[:, 0], d[:, 1], d[:, 3]
        # the last 6 whole reference cycles, linear drift removed, fref line by DFT
        sel = (t >= t_end - 6 * T) & (t < t_end)
        a = []
        for y in (vt, vcr):
            ts, ys = t[sel], y[sel]
            ys = ys - np.polyval(np.polyfit(ts, ys, 1), ts)
            dt = np.gradient(ts)
            c = np.sum(ys * np.exp(-2j * np.pi * FREF * ts) * dt) / (ts[-1] - ts[0] + dt[-1])
            a.append(2 * abs(c))
        m = re.search(rf"^pfdcp_supply_{i}\s*=\s*(\S+)", log, re.M)
        if not m:
            raise spice.SimError(f"balanced run at vctrl {vc}: supply current missing")
        res.append((vc, a[0], a[1], float(np.mean(vt[sel])), abs(float(m.group(1)))))
    return res, stats


STRETCH = 1e-6               # one-sided stretch of the recovery deck
FQ_SPAN = 20e-12             # filter charge deck: offsets 20 ps either side of the held zero
STRETCH_OFF = 1e-9           # ref leads fb by 1 ns in it: a long up pulse every cycle
AFTER = (0.5e-6, 1e-6, 2e-6)  # zero-charge offset read this long after the stretch
AVG = 8                      # reference cycles averaged at each reading
REC_BAND = 16                # the bank's code in it (the tank is tied to vdd there)


def edges_pwl(t_first, t_end, shift):
    """A 150 MHz clock as PWL: rising edges at t_first + k T + shift(t), 100 ps edges, 50 % duty."""
    pts, k = ["0 0"], 0
    while True:
        t = t_first + k * T + shift(t_first + k * T)
        if t + T > t_end:
            break
        pts += [f"{t:.6e} 0", f"{t + 100e-12:.6e} {{vdd}}", f"{t + T / 2:.6e} {{vdd}}",
                f"{t + T / 2 + 100e-12:.6e} 0"]
        k += 1
    return "\n+ ".join(" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8))


def filter_fixture(band, vc0):
    """pfd + cp (the real bias cell) into the real filter through the ammeter Vm (vctrl to vf),
    with the oscillator's varactors on vtune (its tank tied to vdd: the coil is a short at fref),
    everything starting at vc0; the ref and fb sources are the caller's."""
    bits = "\n".join(f"Vb{k} b{k} 0 {spice.VDD if (band >> k) & 1 else 0}" for k in range(5))
    return f"""{spice.includes()}{detector_pump()}Vm vctrl vf 0
Xlpf vf vtune 0 lpf
{bits}
Xvco vdd 0 vtune 0 b0 b1 b2 b3 b4 vdd vdd vco
.ic v(vf)={vc0} v(vctrl)={vc0} v(vtune)={vc0} v(xlpf.vz)={vc0}
.options method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16
"""


FQ_CYCLES = (1, 3)       # the filter charge deck: net charge read over cycles 1 to 3 (from 0)


def filter_charge_deck(offsets, vc0, band=REC_BAND):
    """The pump's charge on its filter: with fb OFFSETS after ref (one run each, the filter
    starting at vc0), the net charge into the filter a cycle, mean over FQ_CYCLES. Against the
    zero-charge deck (vctrl held by a source), a one-sided pulse leaves only part of its charge on
    the filter: the bank drains ride on vctrl during the pulse and take their share back to dump
    after it. Returns the deck; filter_zero() runs it."""
    t0 = TD - 0.5e-9 + FQ_CYCLES[0] * T
    t1 = TD - 0.5e-9 + FQ_CYCLES[1] * T
    n = FQ_CYCLES[1] - FQ_CYCLES[0]
    ctl = [".control", "set num_threads=1"]
    for i, o in enumerate(offsets):
        ctl += [f"alterparam toff = {o:.5e}", "reset", f"tran 1p {t1:.5e} 0 100p",
                f"meas tran q{i} integ i(vm) from={t0:.5e} to={t1:.5e}",
                f"let qc = q{i} / {n}", f"echo fq_{i} = $&qc", "destroy all"]
    ctl += [".endc"]
    deck = f"""* pfdcp: the pump's net charge a cycle on its filter at fb offsets around zero
{filter_fixture(band, vc0)}.param toff=0
Vref ref 0 pulse(0 {{vdd}} {TD:.4e} 100p 100p {T / 2 - 100e-12:.6e} {T:.6e})
Vfb fb 0 pulse(0 {{vdd}} {{{TD:.4e}+toff}} 100p 100p {T / 2 - 100e-12:.6e} {T:.6e})
""" + "\n".join(ctl) + "\n.end\n"
    return deck


def filter_zero(o_held, vc0, name="filter_charge"):
    """The pump on its real filter from vc0: the filter charge deck at O_HELD and FQ_SPAN either
    side, a line through the three charges. Returns (its slope, charge per second of offset; its
    zero-charge offset, s)."""
    offs = [o_held - FQ_SPAN, o_held, o_held + FQ_SPAN]
    figs, _, _ = spice.run(name, filter_charge_deck(offs, vc0))
    slope, q0 = np.polyfit(offs, [spice.need(figs, f"fq_{i}") for i in range(len(offs))], 1)
    if not slope > 0:
        raise spice.SimError(f"{name}: charge slope {slope:.3e} A on the filter is not positive")
    return slope, -q0 / slope


def recovery_deck(text, band, o_bal, vc0=0.9, stretch_off=STRETCH_OFF, name="recovery"):
    """Review L1: pfd + cp on the real filter (lpf) with the oscillator's varactors on vtune, from
    vctrl = vc0. For STRETCH the reference leads fb by STRETCH_OFF (a long up pulse each cycle);
    meanwhile 1 kOhm to vc0 on the filter's input takes the charge those pulses add, so vctrl
    stays near vc0 with some 0.4 V of ripple from the pulses on it (the pump's one-sided charge is
    not linear in the offset: the idle bank's drain slews with dump and shares charge). Then fb
    returns to the balanced offset O_BAL and the net charge into the filter is averaged over AVG
    cycles at each AFTER. The oscillator's tank is tied to vdd (the coil is a short at fref): vtune
    sees the varactors and their coupling network, without an idle 5 GHz tank to step through."""
    t_ret = TD + round(STRETCH / T) * T         # a reference edge: fb returns here
    t_end = t_ret + AFTER[-1] + (AVG + 1) * T
    ref = edges_pwl(TD, t_end, lambda t: 0.0)
    fb = edges_pwl(TD, t_end, lambda t: stretch_off if t < t_ret - T / 2 else o_bal)
    ctl = [".control", "set num_threads=1", "rusage all",
           f"tran 1p {t_end:.5e} 0 200p", "rusage all", "let npt = length(time)",
           "echo rec_points = $&npt"]
    for j, ta in enumerate(AFTER):
        t0 = t_ret + ta - 0.5e-9
        ctl += [f"meas tran q{j} integ i(vm) from={t0:.5e} to={t0 + AVG * T:.5e}",
                f"meas tran vc{j} avg v(vctrl) from={t0:.5e} to={t0 + AVG * T:.5e}",
                f"meas tran vt{j} find v(xcp.vt) at={t0:.5e}",
                f"echo rec_{j} = $&q{j} $&vc{j} $&vt{j}"]
    ctl += [f"meas tran vts find v(xcp.vt) at={t_ret:.5e}",
            f"meas tran vt0 find v(xcp.vt) at={TD:.5e}",
            f"meas tran vcs avg v(vctrl) from={t_ret - 10 * T:.5e} to={t_ret:.5e}",
            "echo rec_stretch = $&vt0 $&vts $&vcs", ".endc"]
    deck = f"""* pfdcp: offset after a one-sided stretch (review L1)
{filter_fixture(band, vc0)}Vref ref 0 PWL({ref})
Vfb fb 0 PWL({fb})
* the stretch's sink: 1 kOhm from the filter's input to vc0 until fb returns (the pulses still
* move vctrl by some 0.4 V), then open
Vhc hc 0 {vc0}
Vsw swc 0 PWL(0 1 {t_ret - 2e-9:.5e} 1 {t_ret - 1e-9:.5e} 0)
Shc vf hc swc 0 swmod
.model swmod sw vt=0.5 vh=0 ron=1k roff=1e12
""" + "\n".join(ctl) + "\n.end\n"
    figs, log, stats = spice.run(name, deck)
    out = []
    for j, ta in enumerate(AFTER):
        m = re.search(rf"^rec_{j}\s*=\s*(\S+)\s+(\S+)\s+(\S+)", log, re.M)
        if not m:
            raise spice.SimError(f"recovery deck: reading {j} missing")
        out.append((ta, float(m.group(1)) / AVG, float(m.group(2)), float(m.group(3))))
    m = re.search(r"^rec_stretch\s*=\s*(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise spice.SimError("recovery deck: stretch readings missing")
    return out, [float(x) for x in m.groups()], stats


def misc_deck(text):
    """DC: Icp up and down at vctrl 0.9 V and R1 at -40, 27, 125 C; AC: lpf with the varactors."""
    body = subckt_body(text, "lpf")
    m = re.search(r"^\s*(XR1\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po\S*)\s+(.*?))\s*(\$.*)?$",
                  body, re.M | re.I)
    if not m:
        raise spice.SimError("lpf: R1 (XR1, a res_high_po) not found in the netlist")
    r1_line = f"XR1t r1a 0 0 {m.group(2)} {m.group(3)}"
    bits = [(CODE >> k) & 1 for k in range(4)]
    deck = f"""* pfdcp: pump current, Icp x R1 over temperature, AC of the filter
{spice.includes()}.include {spice.top('top/coil.sp')}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias vdd 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Vtv ib_vco 0 0.7
Vtb ib_buf 0 0.7
Vtc ib_cmp 0 0.7
{code_sources()}
* the pump with up or dn held on, into a held 0.9 V
Vu1 u1 0 {{vdd}}
Vu1b u1b 0 0
Vd1 d1 0 0
Vd1b d1b 0 {{vdd}}
Xcp vdd 0 u1 u1b d1 d1b ib_cp icp0 icp1 icp2 icp3 vcu cp
Vcu vcu 0 0.9
* R1, the same device as the filter's XR1
{r1_line}
Ir1 0 r1a 100u
* the filter with the oscillator's varactor load, biased at 0.9 V through 1 GOhm
Iac 0 xv dc 0 ac 1
Rbias xv vbia 1g
Vbia vbia 0 0.9
Xlpf xv vtune 0 lpf
Xvco vdd 0 vtune 0 0 0 0 0 0 tankp tankn vco
Xcoil tankp tankn vdd coil
.options reltol=1e-5
.control
set num_threads=1
foreach tc -40 27 125
  option temp = $tc
  alter vu1 dc = {spice.VDD}
  alter vu1b dc = 0
  alter vd1 dc = 0
  alter vd1b dc = {spice.VDD}
  op
  let iu = i(vcu)
  let r1 = v(r1a)/100u
  echo r1_$tc = $&r1
  echo icpup_$tc = $&iu
  destroy all
  alter vu1 dc = 0
  alter vu1b dc = {spice.VDD}
  alter vd1 dc = {spice.VDD}
  alter vd1b dc = 0
  op
  let id = i(vcu)
  echo icpdn_$tc = $&id
  destroy all
end
option temp = {spice.TEMP}
ac dec 200 10k 2g
let z = v(vtune)
wrdata lpf_ac.txt real(z) imag(z)
echo ac_done = 1
.endc
.end
"""
    figs, log, stats = spice.run("misc", deck)
    vals = {}
    for tc in ("-40", "27", "125"):
        for k in ("icpup", "icpdn", "r1"):
            m2 = re.search(rf"^{k}_{re.escape(tc)}\s*=\s*(\S+)", log, re.M)
            if not m2:
                raise spice.SimError(f"misc: {k} at {tc} C missing")
            vals[(k, tc)] = float(m2.group(1))
        iu, idn = vals[("icpup", tc)], vals[("icpdn", tc)]
        # the held source takes the pump's current: up and down must come out opposite
        if not iu * idn < 0:
            raise spice.SimError(f"misc: up and down currents not opposite at {tc} C: {iu} {idn}")
        vals[("icpup", tc)], vals[("icpdn", tc)] = abs(iu), abs(idn)
        # Icp is the sink's current: the up current is trimmed to it by the pump's matching loop
        # in operation, while here, with the sink idle, that loop sits at its limit
        vals[("icpr1", tc)] = abs(idn) * vals[("r1", tc)]
    path = os.path.join(spice.RUNDIR, "lpf_ac.txt")
    if "ac_done = 1" not in log or not os.path.exists(path):
        raise spice.SimError("misc: AC run of lpf missing")
    d = np.loadtxt(path)
    f, z = d[:, 0], d[:, 1] + 1j * d[:, 3]
    return vals, fit_lpf(f, z)


def fit_lpf(f, z):
    """Fit vtune/I = (n0 + n1 s + n2 s^2) / (s (1 + a1 s + a2 s^2 + a3 s^3)) up to 300 MHz (above
    it the resistors' own capacitance adds poles). The filter gives the lower zero and two of the
    poles; the varactors' gate network (the coupling capacitors and the 5 kOhm gate resistors onto
    their filtered bias, third review T2) adds a pole-zero doublet near 100 MHz: the upper zero and
    the pole nearest it. The form of one zero and two poles, which served before, was 6.4 % off
    with that gate network (CI run of 29d1a66, tt); this form 0.15 % (tt) and 0.29 % (slow) on the
    same AC data."""
    sel = f <= 3e8
    f, z = f[sel], z[sel]
    w0 = 2 * np.pi * 1e7                      # frequency scale for conditioning
    sn = 2j * np.pi * f / w0
    # z sn (1 + a1 sn + a2 sn^2 + a3 sn^3) - (n0 + n1 sn + n2 sn^2) = 0, rows weighted by 1 / |z sn|
    w = 1.0 / np.abs(z * sn)
    A = np.stack([z * sn ** 2, z * sn ** 3, z * sn ** 4,
                  -np.ones_like(sn), -sn, -sn ** 2], axis=1) * w[:, None]
    y = -(z * sn) * w
    x, *_ = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([y.real, y.imag]),
                            rcond=None)
    a1, a2, a3, n0, n1, n2 = x
    zf = (n0 + n1 * sn + n2 * sn ** 2) / (sn * (1 + a1 * sn + a2 * sn ** 2 + a3 * sn ** 3))
    err = float(np.max(np.abs(zf / z - 1)))
    zs, ps = np.roots([n2, n1, n0]), np.roots([a3, a2, a1, 1.0])
    roots = np.concatenate([zs, ps])
    if err > 0.05 or np.any(np.abs(roots.imag) > 1e-3 * np.abs(roots)) or np.any(roots.real >= 0):
        raise spice.SimError(f"lpf fit off by {err:.3f}, or zeros {zs} or poles {ps} not real "
                             f"and negative")
    zs = sorted(abs(zs.real) * w0 / (2 * np.pi))
    ps = sorted(abs(ps.real) * w0 / (2 * np.pi))
    dp = min(ps, key=lambda q: abs(np.log(q / zs[1])))     # the doublet's pole
    poles = [q for q in ps if q != dp]
    spice.log(f"lpf fit: {err * 100:.2f} % at worst; the varactor gates' doublet: zero "
              f"{zs[1] / 1e6:.1f} MHz, pole {dp / 1e6:.1f} MHz")
    return zs[0], poles[0], poles[1]


def main():
    text = netlist_text()
    for name in ("pfd", "cp", "bias"):
        if not has_subckt(text, name):
            raise spice.SimError(f"cell {name} missing from the netlist")
    nominal = spice.SEED == ""

    deck, hold_real = spe_deck(text)
    figs, log, stats = spice.run("spe", deck)
    spice.log(f"hold_switch {'included as leakage' if hold_real else 'left out (not a transistor switch yet)'}")
    res, npts = parse_spe(log)
    spe = 0.0
    for vc, o, slope, wup in res:
        spice.log(f"vctrl {vc}: zero-charge offset {o * 1e12:.2f} ps, slope {slope:.3e} A, "
                  f"up pulse {wup * 1e12:.1f} ps")
        spe = max(spe, abs(o) * 1e12)
    spice.emit("static_phase_error_ps", spe)
    spice.emit("points_per_s", npts / stats["seconds"])
    spice.log(f"zero-charge deck: {npts} points in {stats['seconds']:.1f} s")
    if not nominal:
        return
    spice.emit("reset_ps", res[1][3] * 1e12)
    spice.emit("icp_slope_ua", res[1][2] * 1e6)

    for name in ("lpf", "vco"):
        if not has_subckt(text, name):
            raise spice.SimError(f"cell {name} missing from the netlist")
    o_bal, slope = res[1][1], res[1][2]
    # the pump on its real filter from 0.9 V: the charge a cycle that stays on it, and its zero
    slope_f, o_f = filter_zero(o_bal, VCS[1])
    spice.log(f"vctrl 0.9 on the real filter: zero-charge offset {o_f * 1e12:.2f} ps, slope "
              f"{slope_f:.3e} A, {slope_f / slope:.3f} of the held slope")
    spice.emit("offset_filter_ps", o_f * 1e12)
    spice.emit("icp_share", slope_f / slope)
    # the recovery deck (review L1), beside the oscillator, balanced and DC decks: fb returns to
    # the filter's own zero, so that vctrl stays near 0.9 V after the stretch
    pool = ThreadPoolExecutor(max_workers=1)
    rec_job = pool.submit(recovery_deck, text, REC_BAND, o_f)
    band, k, _ = kvco(text)
    spice.log(f"band nearest 4.8 GHz at vtune 0.9 V: code {band}")
    spice.emit("band_code", band)
    spice.emit("kvco_mhz_v", k[0.9] / 1e6)
    spice.emit("kvco_0p5_mhz_v", k[0.5] / 1e6)
    spice.emit("kvco_1p3_mhz_v", k[1.3] / 1e6)

    bal, _ = balanced_deck(text, band, [o for _, o, _, _ in res])
    spur = -1e9
    a1t = a1c = 0.0
    for vc, at, ac, mean, isup in bal:
        sp = 20 * math.log10(abs(k[vc]) * at / (2 * FREF))
        spice.log(f"vctrl {vc}: A1 vtune {at * 1e6:.2f} uV, vctrl {ac * 1e6:.2f} uV, "
                  f"spur {sp:.1f} dBc (Kvco {k[vc] / 1e6:.1f} MHz/V, mean vtune {mean:.3f} V)")
        spur = max(spur, sp)
        a1t, a1c = max(a1t, at), max(a1c, ac)
    spice.emit("spur_dbc", spur)
    spice.emit("pfdcp_power_mw", bal[1][4] * spice.VDD * 1e3)
    spice.emit("a1_vtune_uv", a1t * 1e6)
    spice.emit("a1_vctrl_uv", a1c * 1e6)

    vals, (fz, fp2, fp3) = misc_deck(text)
    tkey = {-40: "-40", 27: "27", 125: "125"}.get(int(round(spice.TEMP)))
    if tkey is None:
        raise spice.SimError(f"corner temperature {spice.TEMP} C is not one of the DC points")
    spice.emit("icp_ua", vals[("icpdn", tkey)] * 1e6)
    for tc, nm in (("-40", "m40"), ("27", "27"), ("125", "125")):
        spice.emit(f"icp_r1_v_{nm}", vals[("icpr1", tc)])
        spice.log(f"{tc} C: Icp {vals[('icpdn', tc)] * 1e6:.1f} uA, "
                  f"R1 {vals[('r1', tc)] / 1e3:.3f} kOhm")
    spice.emit("lpf_zero_mhz", fz / 1e6)
    spice.emit("lpf_pole2_mhz", fp2 / 1e6)
    spice.emit("lpf_pole3_mhz", fp3 / 1e6)

    rec, (vt0, vts, vcs), rstats = rec_job.result()
    pool.shutdown()
    spice.log(f"recovery deck: trim vt {vt0:.3f} V at the start, {vts:.3f} V at the stretch's end "
              f"(vctrl {vcs:.3f} V); {rstats['points']} points in {rstats['seconds']:.0f} s")
    worst = 0.0
    vcs_all, oz_all = [r[0] for r in res], [r[1] for r in res]
    for ta, q, vc, vt in rec:
        oz = o_f - q / slope_f
        # the zero on the filter at 0.9 V, moved as the held zero-charge deck's offset moves
        # between 0.9 V and this vctrl (linear between its three points)
        ref = o_f + float(np.interp(vc, vcs_all, oz_all)) - o_bal
        worst = max(worst, abs(oz - ref))
        spice.log(f"{ta * 1e6:.1f} us after the stretch: net charge {q * 1e15:+.2f} fC a cycle at "
                  f"offset {o_f * 1e12:+.2f} ps, zero-charge offset {oz * 1e12:+.2f} ps against "
                  f"{ref * 1e12:+.2f} ps undisturbed (vctrl {vc:.3f} V, trim vt {vt:.3f} V)")
        spice.emit(f"offset_after_{str(round(ta * 1e6, 3)).rstrip('0').rstrip('.').replace('.', 'p')}us_ps",
                   oz * 1e12)
        spice.emit(f"offset_ref_{str(round(ta * 1e6, 3)).rstrip('0').rstrip('.').replace('.', 'p')}us_ps",
                   ref * 1e12)
    spice.emit("offset_recovery_ps", worst * 1e12)


if __name__ == "__main__":
    spice.main(main)
