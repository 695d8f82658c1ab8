"""The logic's power estimate from the routed design (the architecture, Figures: loop.power_mw
and loop.logic_mw).

    python3 benches/logic_power.py FOLDER [CORNER]   the estimate alone into FOLDER (make
                                                     logic-power); CORNER tt (default), slow, fast

The loop bench (benches/loop.py, loop mode) calls estimate() in its own run folder at tt, where
the row power is judged: benches share no results and it writes no cache, so it routes the logic
itself. Four steps, each a tool run whose log stays in the folder:
1. The logic's OpenROAD flow (flow/pll_ctrl/config.mk, 2 threads, as `make flow` runs it) into
   FOLDER/flow: pll_ctrl synthesised, placed, its clock tree built, routed; its results are the
   routed design (6_final.odb) and the extraction of its wires (6_final.spef).
2. Verilator builds the logic bench's behavioural loop around the RTL with tracing
   (benches/logic/power_tb.cpp, benches/logic/loop.h): reset, band search, lock at the highest
   reference, fref 153.75 MHz (clk_logic 76.875 MHz, fb_half as locked), then CYCLES clk_logic
   cycles of the locked state written as a VCD of pll_ctrl's ports, registers and named nets.
3. The VCD's activity goes onto the routed netlist by name (activity.tcl): every net of the
   routed netlist whose name is an RTL signal's (ports, every register's output: the flow keeps
   the RTL's register names) takes that signal's toggle density and duty, set on the pin that
   drives it (a cell's output, or the input port). OpenSTA's read_vcd and read_saif set
   activities on pins only, and the RTL's registers are nets of the netlist, so a VCD in the RTL's
   names annotates the ports alone (38 pins: tried on the synthesised netlist, 22 Dec 2026); this
   step is the name map. clk and fb_half are left to their clocks (step 4), and so is every net
   of the clock tree.
4. OpenSTA, in OpenROAD (benches/logic/power.tcl), reads the routed design (6_final.odb: the
   written Verilog leaves out the antenna diodes that the extraction names), the corner's
   Liberty and the wires' extraction, creates clk and fb_half at 13.008 ns (76.875 MHz, the highest clk_logic;
   fb_half runs at that rate in lock) with the tree's propagated clocks, sets the activities,
   propagates them through the unnamed combinational nets and the repair's buffers, and reports
   the power; its Total is logic_mw.
The Liberty at each corner: the kit ships no 1.71 V 125 C nor 1.89 V -40 C library for
sky130_fd_sc_hd, so slow takes the nearest shipped slow one, ss_100C_1v60, and fast the nearest
fast one, ff_n40C_1v95 (LIBS); the routed design is the flow's (its own slow and fast corners).
Any failure raises EstimateError with the reason: the estimate is never a zero.
"""
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBDIR = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
LIBS = {"tt": "tt_025C_1v80",       # the corner's Liberty for the power (see the docstring)
        "slow": "ss_100C_1v60",
        "fast": "ff_n40C_1v95"}
CYCLES = 4096                       # clk_logic cycles of the locked state in the activity file
                                    # (53.3 us at 76.875 MHz: 128 lock-detect windows of 32 cycles)
FREF = 153.75e6                     # the highest reference
PERIOD_NS = 2e9 / FREF              # 13.008 ns: the highest clk_logic, 76.875 MHz
CLOCKS = ("clk", "fb_half")         # their activity comes from the clocks, not the file
SCOPE = ("TOP", "pll_ctrl")         # the VCD's scope of pll_ctrl (Verilator)
RESULTS = "results/sky130hd/pll_ctrl/base"


class EstimateError(RuntimeError):
    pass


def lib_path(name):
    return os.path.join(LIBDIR, f"sky130_fd_sc_hd__{name}.lib")


def run(cmd, folder, logname, env=None, nice=False):
    """Run CMD in FOLDER with its output in FOLDER/LOGNAME; raise on a non-zero exit."""
    full = (["nice", "-n", "19"] if nice else []) + cmd
    with open(os.path.join(folder, logname), "w") as log:
        p = subprocess.run(full, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=dict(os.environ, **(env or {})))
    if p.returncode != 0:
        tail = open(os.path.join(folder, logname)).read().splitlines()[-8:]
        raise EstimateError(f"{cmd[0]} exit {p.returncode} ({os.path.join(folder, logname)}): "
                            + " | ".join(tail))
    return open(os.path.join(folder, logname)).read()


def route(folder, nice):
    """The logic's OpenROAD flow into FOLDER/flow (afresh); returns its results folder and the
    cell count and area from its final metrics."""
    for tool in ("yosys", "openroad"):
        if subprocess.run(["sh", "-c", f"command -v {tool}"], stdout=subprocess.DEVNULL).returncode:
            raise EstimateError(f"{tool} not found")
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        raise EstimateError(f"no OpenROAD flow at FLOW_HOME={FLOW_HOME}")
    work = os.path.join(folder, "flow")
    if os.path.exists(work):
        subprocess.run(["rm", "-rf", work], check=True)
    os.makedirs(work)
    run(["make", "--no-print-directory", "-f", os.path.join(FLOW_HOME, "Makefile"),
         f"DESIGN_CONFIG={os.path.join(ROOT, 'flow/pll_ctrl/config.mk')}",
         f"FLOW_HOME={FLOW_HOME}", f"WORK_HOME={work}"], work, "flow.log", nice=nice)
    res = os.path.join(work, RESULTS)
    for f in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(res, f)):
            raise EstimateError(f"the flow wrote no {os.path.join(res, f)}")
    metrics = os.path.join(work, "logs/sky130hd/pll_ctrl/base/6_report.json")
    try:
        m = json.load(open(metrics))
        cells = int(m["finish__design__instance__count__stdcell"])
        area = float(m["finish__design__instance__area__stdcell"])
    except (OSError, ValueError, KeyError) as e:
        raise EstimateError(f"the flow's final metrics {metrics} give no cell count or area ({e})")
    return res, cells, area


def activity(folder, nice):
    """Build and run the Verilated RTL in the behavioural loop; returns its printed figures."""
    obj = os.path.join(folder, "obj")
    run(["verilator", "--cc", "--exe", "--build", "-O2", "--trace", "-j", "1", "-Wall",
         "--Mdir", obj, "-o", "power_tb",
         "-CFLAGS", "-O1 -I" + os.path.join(ROOT, "benches/logic"),
         "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0",
         os.path.join(ROOT, "rtl/pll_ctrl.sv"), os.path.join(ROOT, "benches/logic/power_tb.cpp")],
        folder, "verilator_build.log", nice=nice)
    out = run([os.path.join(obj, "power_tb"), "activity.vcd", str(CYCLES), f"{FREF:.6e}"], folder,
              "power_tb.log", nice=nice)
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", out, re.M)}
    for k in ("lock_us", "fref_mhz", "dump_cycles", "dump_ns", "dump_unlocked_cycles", "dump_band"):
        if k not in figs:
            raise EstimateError(f"power_tb printed no {k}")
    if int(figs["dump_cycles"]) != CYCLES or figs["dump_unlocked_cycles"] != 0:
        raise EstimateError("power_tb: the dump is not CYCLES locked cycles")
    if abs(figs["fref_mhz"] - FREF * 1e-6) > 1e-3:
        raise EstimateError(f"power_tb ran at {figs['fref_mhz']} MHz, not {FREF * 1e-6} MHz")
    # the VCD itself is not kept once read (waveforms are never kept)
    return figs


def read_vcd(path):
    """The VCD's variables in SCOPE: {name: (width, lsb, id)}, and each id's bit statistics
    over the file: {id: [(transitions, high time) per bit, LSB first]}, and the end time."""
    head, body = open(path).read().split("$enddefinitions", 1)
    scope, vars_ = [], {}
    for tok in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|\$upscope\s+\$end|"
                           r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s+\$end",
                           head):
        if tok.group(1):
            scope.append(tok.group(1))
        elif tok.group(0).startswith("$upscope"):
            scope.pop()
        elif tuple(scope) == SCOPE:
            width, vid, name = int(tok.group(2)), tok.group(3), tok.group(4)
            lsb = int(tok.group(6) if tok.group(6) is not None else (tok.group(5) or 0))
            if tok.group(5) is not None and tok.group(6) is not None \
                    and int(tok.group(5)) < int(tok.group(6)):
                raise EstimateError(f"VCD variable {name}: ascending range not handled")
            vars_[name] = (width, lsb, vid)
    widths = {}
    for w, _, vid in vars_.values():
        widths[vid] = w
    state = {vid: None for vid in widths}          # present value, LSB first
    since = {vid: 0 for vid in widths}
    stats = {vid: [[0, 0] for _ in range(w)] for vid, w in widths.items()}
    t = 0
    body = body.split("$end", 1)[1] if body.lstrip().startswith("$end") else body

    def change(vid, bits):
        old = state[vid]
        if old is not None:
            st = stats[vid]
            for k in range(len(bits)):
                if old[k] == "1":
                    st[k][1] += t - since[vid]
                if bits[k] != old[k]:
                    st[k][0] += 1
        state[vid] = bits
        since[vid] = t

    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        c = line[0]
        if c == "#":
            t = int(line[1:])
        elif c in "bB":
            val, vid = line[1:].split()
            if vid in widths:
                w = widths[vid]
                change(vid, val.rjust(w, "0" if val[0] in "01" else val[0])[::-1][:w])
        elif c in "01xzXZ":
            vid = line[1:]
            if vid in widths:
                change(vid, c)
    tend = t
    for vid, st in stats.items():
        if state[vid] is not None:
            for k in range(len(st)):
                if state[vid][k] == "1":
                    st[k][1] += tend - since[vid]
    return vars_, stats, tend


def activities(folder, vcd_path):
    """Writes activity.tcl: the Tcl array powlo_act, {net name: {density duty}} (transitions a
    ns, share of time high) for every bit of every RTL signal in the VCD but the clocks, under the
    names the routed netlist gives a net of that signal (name, or name[bit] for a vector); the
    timing session sets each on the pin that drives the net of that name. Returns the counts."""
    vars_, stats, tend = read_vcd(vcd_path)
    if tend <= 0 or not vars_:
        raise EstimateError("the VCD has no time or no variables in the scope of pll_ctrl")
    tend_ns = tend * 1e-6                           # the VCD's unit is 1 fs
    lines = ["# activity.tcl: written by benches/logic_power.py from the Verilator run's VCD",
             f"# {tend_ns:.1f} ns of the locked state; {{density (transitions a ns) duty}}",
             "array set powlo_act {"]
    n = 0
    for name, (width, lsb, vid) in sorted(vars_.items()):
        if name in CLOCKS:
            continue
        for k in range(width):
            tr, hi = stats[vid][k]
            net = name if width == 1 else f"{name}[{k + lsb}]"
            lines.append(f"  {{{net}}} {{{tr / tend_ns:.9g} {hi / tend:.9g}}}")
            n += 1
    lines.append("}")
    with open(os.path.join(folder, "activity.tcl"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return {"signal_bits": n, "duration_ns": tend_ns}


def sta(folder, results, corner, nice):
    out = run(["openroad", "-no_init", "-no_splash", "-exit",
               os.path.join(ROOT, "benches/logic/power.tcl")],
              folder, f"sta_{corner}.log",
              env={"POWLO_LIB": lib_path(LIBS[corner]),
                   "POWLO_DB": os.path.join(results, "6_final.odb"),
                   "POWLO_SPEF": os.path.join(results, "6_final.spef"),
                   "POWLO_ACT": os.path.join(folder, "activity.tcl"),
                   "POWLO_PERIOD_NS": f"{PERIOD_NS:.6f}"}, nice=nice)
    bad = [l for l in out.splitlines() if re.search(r"^(\[ERROR|\[WARNING|Error|Warning)", l)]
    if any(re.match(r"^(\[ERROR|Error)", l) for l in bad):
        raise EstimateError("sta: " + " | ".join(bad[:4]))
    tot = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    if not tot:
        raise EstimateError(f"sta printed no Total line ({os.path.join(folder, f'sta_{corner}.log')})")
    internal, switching, leakage, total = (float(x) for x in tot.groups())
    counts = {}
    for k in ("driver_pins", "driver_pins_annotated", "input_ports", "input_ports_annotated"):
        m = re.search(r"^" + k + r" = (\d+)$", out, re.M)
        if not m:
            raise EstimateError(f"sta printed no {k}")
        counts[k] = int(m.group(1))
    ann = {m.group(1): int(m.group(2))
           for m in re.finditer(r"^(\w+)\s+(\d+)\s*$", out, re.M)}
    return {"total_w": total, "internal_w": internal, "switching_w": switching,
            "leakage_w": leakage, "sta_annotation": ann, "warnings": bad, **counts}


def estimate(folder, corner="tt", nice=False):
    """The whole estimate in FOLDER at CORNER; returns its figures (logic_mw and the rest)."""
    if corner not in LIBS:
        raise EstimateError(f"no Liberty chosen for corner {corner}")
    if not os.path.exists(lib_path(LIBS[corner])):
        raise EstimateError(f"no {lib_path(LIBS[corner])}")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    t0 = time.time()
    results, cells, area = route(folder, nice)
    t_flow = time.time() - t0
    act = activity(folder, nice)
    vcd = os.path.join(folder, "activity.vcd")
    cnt = activities(folder, vcd)
    os.remove(vcd)
    p = sta(folder, results, corner, nice)
    if not p["total_w"] > 0:
        raise EstimateError(f"sta's Total is {p['total_w']} W")
    spef_nets = len(re.findall(r"^\*D_NET ", open(os.path.join(results, "6_final.spef")).read(), re.M))
    if spef_nets < 1:
        raise EstimateError("the flow's extraction holds no net")
    if any("not found" in w for w in p["warnings"]):
        raise EstimateError("the extraction names what the routed design lacks: "
                            + " | ".join(w for w in p["warnings"] if "not found" in w)[:400])
    if p["driver_pins_annotated"] < 1:
        raise EstimateError("no net of the routed netlist took an activity from the VCD")
    nets = p["driver_pins"] + p["input_ports"]
    nann = p["driver_pins_annotated"] + p["input_ports_annotated"]
    return {"logic_mw": p["total_w"] * 1e3,
            "logic_internal_mw": p["internal_w"] * 1e3,
            "logic_switching_mw": p["switching_w"] * 1e3,
            "logic_leakage_uw": p["leakage_w"] * 1e6,
            "logic_cells": cells, "logic_area_um2": area,
            "logic_lock_us": act["lock_us"], "logic_cycles": CYCLES,
            "logic_band": act["dump_band"],
            "logic_nets": nets, "logic_nets_annotated": nann,
            "logic_nets_annotated_pct": 100.0 * nann / nets,
            "logic_spef_nets": spef_nets,
            "logic_sta_annotation": p["sta_annotation"], "logic_sta_warnings": p["warnings"],
            "logic_flow_seconds": t_flow,
            "logic_seconds": time.time() - t0, "liberty": LIBS[corner]}


def comment(fig, corner):
    """The plain line that says what the estimate is (not a figure)."""
    return (f"logic_mw is an estimate: pll_ctrl placed and routed by the OpenROAD flow "
            f"(sky130_fd_sc_hd, its clock tree; {fig['logic_cells']} cells), its wires from the "
            f"flow's extraction ({fig['logic_spef_nets']} nets), OpenSTA report_power with the "
            f"{fig['liberty']} Liberty "
            f"({'the nearest shipped library to corner ' + corner if corner != 'tt' else 'tt'}), "
            f"clocks at {1e3 / PERIOD_NS:.3f} MHz, activity of {fig['logic_cycles']} locked "
            f"clk_logic cycles from Verilator at fref {FREF * 1e-6:.2f} MHz "
            f"({fig['logic_nets_annotated']} of {fig['logic_nets']} driven nets from the file, "
            f"{fig['logic_nets_annotated_pct']:.1f} %; the rest propagated)")


FIGURES = ("logic_internal_mw", "logic_switching_mw", "logic_leakage_uw", "logic_cells",
           "logic_area_um2", "logic_cycles", "logic_nets", "logic_nets_annotated",
           "logic_nets_annotated_pct", "logic_spef_nets", "logic_flow_seconds", "logic_seconds")


def main():
    if len(sys.argv) < 2:
        print("usage: python3 benches/logic_power.py FOLDER [tt|slow|fast]", file=sys.stderr)
        sys.exit(2)
    folder = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    try:
        fig = estimate(folder, corner)
    except EstimateError as e:
        print(f"logic power estimate failed: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"# {comment(fig, corner)}")
    print(f"logic_mw = {fig['logic_mw']:.6g}")
    for k in FIGURES:
        print(f"{k} = {fig[k]:.6g}")
    print("# OpenSTA report_activity_annotation: " +
          ", ".join(f"{k} {v}" for k, v in fig["logic_sta_annotation"].items()))


if __name__ == "__main__":
    main()
