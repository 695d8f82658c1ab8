"""Block figures of the bias generator, the window comparator and the hold switch at one corner.

measure(run) simulates the three cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run is
benches/spice.py) and returns a dict name -> number:

  bias (operating point, outputs into diode loads sized like the receivers' own diodes:
  oscillator nfet W 4 L 1, buffer W 4 L 0.5, pump W 10 L 1, the real window_comp for ib_cmp):
    ib_vco_ua, ib_cp_ua, ib_buf_ua, ib_cmp_ua, vb_div_v, vmid_v, vth_lo_v, vth_hi_v,
    vmid_rout_kohm  (dV/dI at vmid for a +-10 uA test current),
    icp_r1_v        (8 x ib_cp x R1, R1 a res_high_po_1p41 of l = 60.2 um as in lpf: the pump's
                     code-7 current times the filter resistor with an ideal x8 mirror),
    bias_ma         (bias supply current, its sourced outputs included),
    bias_pd_ua      (bias supply current with pd = 1),
    blocks_mw       (supply power of bias, window_comp and hold_switch together);
  bias_start_ns: vdd ramps 0 to its corner value in 100 ns from t = 0; time from t = 0 until
    ib_vco first reaches 90% of its value at 3 us;
  window_comp (fed by the bias block's ib_cmp, vth_lo and vth_hi; vtune driven through 10 kOhm
  onto 2 pF, ramped at 10 mV/us across each threshold and back):
    win_lo_fall_v, win_lo_rise_v, win_hi_rise_v, win_hi_fall_v  (vtune when the output crosses
    vdd/2), win_kick_mv (largest difference between vtune and an identical unloaded RC copy);
  hold_switch: hold_ron_max_kohm (small-signal, both sides at V, V = 0.4 to 1.4 V in 50 mV
    steps), hold_leak_na (hold = 0, vmid 0.9 V, vctrl at 0.4 and at 1.4 V: the larger).
All at the corner's process, supply and temperature. Any failed simulation or missing measure
raises run.SimError: nothing is printed that was not simulated.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

BIAS_PORTS = "vdd vss pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi"


def _loads():
    """Diode loads like the receiving blocks' own, each behind a 0 V ammeter."""
    return """Vm_vco ib_vco dv 0
Xd_vco dv dv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
Vm_buf ib_buf db 0
Xd_buf db db 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vm_cp ib_cp dc 0
Xd_cp dc dc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vm_cmp ib_cmp dm 0
"""


def _op_deck(run):
    vdd = run.VDD
    return f"""* bias operating point, power-down and vmid source resistance
{run.includes()}
Vddb vddb 0 {vdd}
Vddw vddw 0 {vdd}
Vddh vddh 0 {vdd}
Vpd pd 0 0
XB vddb 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
{_loads()}
XW vddw 0 dm vtune vth_lo vth_hi win_lo win_hi window_comp
Vtune vtune 0 0.9
Vhold hold 0 {vdd}
XH vddh 0 hold vmid vctrl hold_switch
Cctrl vctrl 0 25p
Itest 0 vmid 0
XR1 r1a 0 0 sky130_fd_pr__res_high_po_1p41 l=60.2
Vr1 r1a 0 1
.control
set num_threads=1
op
let ib_vco_ua = i(Vm_vco)*1e6
let ib_buf_ua = i(Vm_buf)*1e6
let ib_cp_ua = i(Vm_cp)*1e6
let ib_cmp_ua = i(Vm_cmp)*1e6
let vb_div_v = v(vb_div)
let vmid_v = v(vmid)
let vth_lo_v = v(vth_lo)
let vth_hi_v = v(vth_hi)
let icp_r1_v = 8*i(Vm_cp)/abs(i(Vr1))
let bias_ma = -i(Vddb)*1e3
let blocks_mw = -(i(Vddb)+i(Vddw)+i(Vddh))*{vdd}*1e3
print ib_vco_ua ib_buf_ua ib_cp_ua ib_cmp_ua vb_div_v vmid_v vth_lo_v vth_hi_v icp_r1_v bias_ma blocks_mw
alter Itest dc = 10u
op
let vmid_p = v(vmid)
print vmid_p
alter Itest dc = -10u
op
let vmid_m = v(vmid)
print vmid_m
alter Itest dc = 0
alter Vpd dc = {vdd}
op
let bias_pd_ua = -i(Vddb)*1e6
print bias_pd_ua
.endc
.end
"""


def _start_deck(run):
    vdd = run.VDD
    return f"""* bias start-up from a 0 V supply ramped in 100 ns
{run.includes()}
Vddb vddb 0 pwl(0 0 100n {vdd})
Vpd pd 0 0
XB vddb 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
{_loads()}
Xd_cmp dm dm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
.options method=trap
.control
set num_threads=1
tran 0.5n 3u 0 2n
rusage all
meas tran ivco_end find i(Vm_vco) at=3u
let ivco_90 = 0.9*ivco_end
meas tran t90 when i(Vm_vco)=ivco_90 rise=1
let bias_start_ns = t90*1e9
print bias_start_ns
.endc
.end
"""


def _window_deck(run):
    vdd = run.VDD
    half = vdd / 2
    return f"""* window comparator thresholds, hysteresis and kick-back
{run.includes()}
Vddb vddb 0 {vdd}
Vddw vddw 0 {vdd}
Vpd pd 0 0
XB vddb 0 pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi bias
Rl_vco ib_vco 0 5k
Rl_buf ib_buf 0 5k
Rl_cp ib_cp 0 10k
XW vddw 0 ib_cmp vt vth_lo vth_hi win_lo win_hi window_comp
Vs src 0 pwl(0 0.40 2u 0.40 12u 0.50 22u 0.40 24u 1.30 34u 1.40 44u 1.30 46u 1.30)
Rs src vt 10k
Cs vt 0 2p
Rs2 src vtref 10k
Cs2 vtref 0 2p
Bk kk 0 v=abs(v(vt)-v(vtref))
.options method=trap
.control
set num_threads=1
tran 2n 46u 0 10n
rusage all
meas tran win_lo_fall_v find v(vt) when v(win_lo)={half} fall=1
meas tran win_lo_rise_v find v(vt) when v(win_lo)={half} rise=1
meas tran win_hi_rise_v find v(vt) when v(win_hi)={half} rise=1
meas tran win_hi_fall_v find v(vt) when v(win_hi)={half} fall=1
meas tran kick_v max v(kk) from=2u to=44u
let win_kick_mv = kick_v*1e3
print win_kick_mv
.endc
.end
"""


def _hold_deck(run):
    vdd = run.VDD
    return f"""* hold switch on-resistance and off leakage
{run.includes()}
Vdd vdd 0 {vdd}
Vh hold 0 {vdd}
Vm vmid 0 0.91
Vc vctrl 0 0.9
XH vdd 0 hold vmid vctrl hold_switch
Vh2 hold2 0 0
Vm2 vmid2 0 0.9
Vc2 vctrl2 0 0.4
XH2 vdd 0 hold2 vmid2 vctrl2 hold_switch
.control
set num_threads=1
let rmax = 0
let nbad = 0
let v = 0.4
while v < 1.4001
  alter Vc dc = v
  alter Vm dc = v + 0.01
  op
  let r = 0.01/abs(i(Vc))
  if r > rmax
    let rmax = r
  end
  let v = v + 0.05
end
let hold_ron_max_kohm = rmax/1e3
print hold_ron_max_kohm
alter Vc2 dc = 0.4
op
let leak_lo_na = abs(i(Vc2))*1e9
print leak_lo_na
alter Vc2 dc = 1.4
op
let leak_hi_na = abs(i(Vc2))*1e9
print leak_hi_na
.endc
.end
"""


def measure(run):
    """Simulate the three blocks at this corner; return {figure: value}."""
    out = {}
    stats = {}

    figs, _, st = run.run("blocks_op", _op_deck(run))
    stats["op"] = st
    names = ["ib_vco_ua", "ib_cp_ua", "ib_buf_ua", "ib_cmp_ua", "vb_div_v", "vmid_v",
             "vth_lo_v", "vth_hi_v", "icp_r1_v", "bias_ma", "blocks_mw", "bias_pd_ua"]
    for n in names:
        out[n] = run.need(figs, n)
    vp, vm = run.need(figs, "vmid_p", "vmid_m")
    # Itest sources current into vmid: +10 uA raises it by Rout x 10 uA
    out["vmid_rout_kohm"] = (vp - vm) / 20e-6 / 1e3

    figs, _, st = run.run("blocks_start", _start_deck(run))
    stats["start"] = st
    out["bias_start_ns"] = run.need(figs, "bias_start_ns")

    figs, _, st = run.run("blocks_window", _window_deck(run))
    stats["window"] = st
    for n in ["win_lo_fall_v", "win_lo_rise_v", "win_hi_rise_v", "win_hi_fall_v", "win_kick_mv"]:
        out[n] = run.need(figs, n)

    figs, _, st = run.run("blocks_hold", _hold_deck(run))
    stats["hold"] = st
    out["hold_ron_max_kohm"] = run.need(figs, "hold_ron_max_kohm")
    out["hold_leak_na"] = max(run.need(figs, "leak_lo_na", "leak_hi_na"))

    for k, st in stats.items():
        run.log(f"blocks {k}: {st['seconds']:.1f} s, {st['points']} time points")
    return out


def _main():
    import spice
    figs = measure(spice)
    for name, value in figs.items():
        spice.emit(name, value)


if __name__ == "__main__":
    import spice
    spice.main(_main)
