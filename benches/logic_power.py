"""The logic's power estimate (the architecture, Figures: loop.power_mw and loop.logic_mw).

    python3 benches/logic_power.py FOLDER [CORNER]   the estimate alone into FOLDER (make
                                                     logic-power); CORNER tt (default), slow, fast

The loop bench (benches/loop.py, loop mode) calls estimate() in its own run folder at every run:
benches share no results and it writes no cache. Four steps, each a tool run whose log stays in
the folder:
1. Yosys (benches/logic/synth.tcl) synthesises rtl/pll_ctrl.sv to sky130_fd_sc_hd with the tt
   Liberty (tt_025C_1v80): one netlist for every corner.
2. Verilator builds the logic bench's behavioural loop around the RTL with tracing
   (benches/logic/power_tb.cpp, benches/logic/loop.h): reset, band search, lock at fref 150 MHz
   (clk_logic 75 MHz, fb_half as locked), then CYCLES clk_logic cycles of the locked state
   written as a VCD of pll_ctrl's ports, registers and named nets.
3. The VCD goes into the netlist's names as a SAIF file: every net whose name the synthesis kept
   (ports, every register, most named RTL signals) takes the activity of the RTL signal of that
   name, set on the pin that drives it (a cell's output, or the input port). OpenSTA's read_vcd
   and read_saif set activities on pins only, and the RTL's registers are nets of the netlist,
   so a VCD in the RTL's names annotates the ports alone (38 pins: tried, 22 Dec 2026); this
   step is the name map. clk and fb_half are left to their clocks (step 4).
4. OpenSTA (benches/logic/power.tcl) reads the corner's Liberty and the netlist, creates clk and
   fb_half at 13.0 ns (76.9 MHz, the highest clk_logic; fb_half runs at that rate in lock), reads
   the SAIF, propagates the activity through the unnamed combinational nets and reports the
   power; its Total is logic_mw.
The Liberty at each corner: the kit ships no 1.71 V 125 C nor 1.89 V -40 C library for
sky130_fd_sc_hd, so slow takes the nearest shipped slow one, ss_100C_1v60, and fast the nearest
fast one, ff_n40C_1v95 (LIBS). Any failure raises EstimateError with the reason: the estimate is
never a zero.
"""
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBDIR = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
SYNTH_LIB = "tt_025C_1v80"          # the netlist's library (the architecture: synthesised at tt)
LIBS = {"tt": "tt_025C_1v80",       # the corner's Liberty for the power (see the docstring)
        "slow": "ss_100C_1v60",
        "fast": "ff_n40C_1v95"}
CYCLES = 4096                       # clk_logic cycles of the locked state in the activity file
                                    # (54.6 us at 75 MHz: 128 lock-detect windows of 32 cycles)
PERIOD_NS = 13.0                    # 76.9 MHz: the highest clk_logic (153.75 MHz / 2)
CLOCKS = ("clk", "fb_half")         # their activity comes from the clocks, not the file
SCOPE = ("TOP", "pll_ctrl")         # the VCD's scope of pll_ctrl (Verilator)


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


def synthesise(folder, nice):
    run(["yosys", "-q", "-l", "synth.log", "-c", os.path.join(ROOT, "benches/logic/synth.tcl")],
        folder, "synth.out",
        env={"POWLO_RTL": os.path.join(ROOT, "rtl/pll_ctrl.sv"), "POWLO_LIB": lib_path(SYNTH_LIB),
             "POWLO_OUT": folder}, nice=nice)
    for f in ("pll_ctrl_syn.v", "pll_ctrl_syn.json", "synth_stat.txt"):
        if not os.path.exists(os.path.join(folder, f)):
            raise EstimateError(f"synthesis wrote no {f}")
    stat = open(os.path.join(folder, "synth_stat.txt")).read()
    m = re.search(r"(\d+)\s+\S+\s+cells", stat)
    a = re.search(r"Chip area for module '\\?pll_ctrl':\s*([0-9.]+)", stat)
    if not m or not a:
        raise EstimateError("synthesis statistics without a cell count or an area")
    return int(m.group(1)), float(a.group(1))


def activity(folder, nice):
    """Build and run the Verilated RTL in the behavioural loop; returns its printed figures."""
    obj = os.path.join(folder, "obj")
    run(["verilator", "--cc", "--exe", "--build", "-O2", "--trace", "-j", "1", "-Wall",
         "--Mdir", obj, "-o", "power_tb",
         "-CFLAGS", "-O1 -I" + os.path.join(ROOT, "benches/logic"),
         "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0",
         os.path.join(ROOT, "rtl/pll_ctrl.sv"), os.path.join(ROOT, "benches/logic/power_tb.cpp")],
        folder, "verilator_build.log", nice=nice)
    out = run([os.path.join(obj, "power_tb"), "activity.vcd", str(CYCLES)], folder,
              "power_tb.log", nice=nice)
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", out, re.M)}
    for k in ("lock_us", "dump_cycles", "dump_ns", "dump_unlocked_cycles", "dump_band"):
        if k not in figs:
            raise EstimateError(f"power_tb printed no {k}")
    if int(figs["dump_cycles"]) != CYCLES or figs["dump_unlocked_cycles"] != 0:
        raise EstimateError("power_tb: the dump is not CYCLES locked cycles")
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


def saif(folder, vcd_path):
    """Writes activity.saif: the VCD's activity on the netlist's pins. Returns the counts."""
    vars_, stats, tend = read_vcd(vcd_path)
    if tend <= 0 or not vars_:
        raise EstimateError("the VCD has no time or no variables in the scope of pll_ctrl")
    net = json.load(open(os.path.join(folder, "pll_ctrl_syn.json")))["modules"]["pll_ctrl"]
    driver = {}                                    # bit -> (instance or None for a port, pin)
    for pname, p in net["ports"].items():
        if p["direction"] == "input":
            for k, b in enumerate(p["bits"]):
                driver[b] = (None, pname if len(p["bits"]) == 1 else f"{pname}[{k}]")
    for cname, c in net["cells"].items():
        for pin, d in c["port_directions"].items():
            if d == "output":
                for b in c["connections"][pin]:
                    driver[b] = (cname, pin)
    clock_bits = {net["ports"][c]["bits"][0] for c in CLOCKS}
    nets = {b for b in driver if isinstance(b, int)} - clock_bits
    ann = {}                                       # bit -> (transitions, high time, source)
    clash = 0
    for name, nn in net["netnames"].items():
        if nn.get("hide_name") or name not in vars_:
            continue
        width, lsb, vid = vars_[name]
        off = nn.get("offset", 0)
        if nn.get("upto"):
            raise EstimateError(f"net {name}: ascending range not handled")
        for k, b in enumerate(nn["bits"]):
            i = k + off - lsb                      # the bit's index in the VCD variable
            if not isinstance(b, int) or b not in nets or not 0 <= i < width:
                continue
            tr, hi = stats[vid][i]
            if b in ann:
                if ann[b][0] != tr:
                    clash += 1                     # two RTL names on one net, unequal activity
                continue
            ann[b] = (tr, hi, f"{name}[{i + lsb}]" if width > 1 else name)
    if clash:
        raise EstimateError(f"{clash} netlist nets carry two RTL names of unequal activity: the "
                            "netlist and the RTL disagree")
    esc = lambda s: re.sub(r"([\[\]])", r"\\\1", s)   # noqa: E731
    top, inst = [], {}
    for b, (tr, hi, _) in sorted(ann.items()):
        cell, pin = driver[b]
        entry = f"({esc(pin)} (T0 {tend - hi}) (T1 {hi}) (TX 0) (TC {tr}) (IG 0))"
        if cell is None:
            top.append(entry)
        else:
            inst.setdefault(cell, []).append(entry)
    lines = ["(SAIFILE", '(SAIFVERSION "2.0")', '(DIRECTION "backward")', '(DESIGN "pll_ctrl")',
             '(PROGRAM_NAME "benches/logic_power.py, from the Verilator VCD")',
             "(DIVIDER / )", "(TIMESCALE 1 fs)", f"(DURATION {tend})",
             "(INSTANCE TOP", "(INSTANCE pll_ctrl"]
    if top:
        lines += ["(NET"] + top + [")"]
    for cell, entries in sorted(inst.items()):
        lines += [f"(INSTANCE {cell}", "(NET"] + entries + ["))"]
    lines += ["))", ")"]
    with open(os.path.join(folder, "activity.saif"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return {"nets": len(nets), "nets_annotated": len(ann), "duration_ns": tend * 1e-6,
            "toggles": sum(v[0] for v in ann.values())}


def sta(folder, corner, nice):
    out = run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "benches/logic/power.tcl")],
              folder, f"sta_{corner}.log",
              env={"POWLO_LIB": lib_path(LIBS[corner]),
                   "POWLO_NETLIST": os.path.join(folder, "pll_ctrl_syn.v"),
                   "POWLO_SAIF": os.path.join(folder, "activity.saif"),
                   "POWLO_PERIOD_NS": f"{PERIOD_NS}"}, nice=nice)
    bad = [l for l in out.splitlines() if re.search(r"^(Error|Warning)", l)]
    if any(l.startswith("Error") for l in bad):
        raise EstimateError("sta: " + " | ".join(bad[:4]))
    tot = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    if not tot:
        raise EstimateError(f"sta printed no Total line ({os.path.join(folder, f'sta_{corner}.log')})")
    internal, switching, leakage, total = (float(x) for x in tot.groups())
    ann = {m.group(1): int(m.group(2))
           for m in re.finditer(r"^(\w+)\s+(\d+)\s*$", out, re.M)}
    return {"total_w": total, "internal_w": internal, "switching_w": switching,
            "leakage_w": leakage, "sta_annotation": ann, "warnings": bad}


def estimate(folder, corner="tt", nice=False):
    """The whole estimate in FOLDER at CORNER; returns its figures (logic_mw and the rest)."""
    if corner not in LIBS:
        raise EstimateError(f"no Liberty chosen for corner {corner}")
    for lib in {SYNTH_LIB, LIBS[corner]}:
        if not os.path.exists(lib_path(lib)):
            raise EstimateError(f"no {lib_path(lib)}")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    t0 = time.time()
    cells, area = synthesise(folder, nice)
    act = activity(folder, nice)
    vcd = os.path.join(folder, "activity.vcd")
    cnt = saif(folder, vcd)
    os.remove(vcd)
    p = sta(folder, corner, nice)
    if not p["total_w"] > 0:
        raise EstimateError(f"sta's Total is {p['total_w']} W")
    return {"logic_mw": p["total_w"] * 1e3,
            "logic_internal_mw": p["internal_w"] * 1e3,
            "logic_switching_mw": p["switching_w"] * 1e3,
            "logic_leakage_uw": p["leakage_w"] * 1e6,
            "logic_cells": cells, "logic_area_um2": area,
            "logic_lock_us": act["lock_us"], "logic_cycles": CYCLES,
            "logic_band": act["dump_band"],
            "logic_nets": cnt["nets"], "logic_nets_annotated": cnt["nets_annotated"],
            "logic_nets_annotated_pct": 100.0 * cnt["nets_annotated"] / cnt["nets"],
            "logic_sta_annotation": p["sta_annotation"], "logic_sta_warnings": p["warnings"],
            "logic_seconds": time.time() - t0, "liberty": LIBS[corner]}


def comment(fig, corner):
    """The plain line that says what the estimate is (not a figure)."""
    return (f"logic_mw is an estimate: pll_ctrl synthesised by Yosys to sky130_fd_sc_hd "
            f"({SYNTH_LIB}), OpenSTA report_power with the {fig['liberty']} Liberty "
            f"({'the nearest shipped library to corner ' + corner if corner != 'tt' else 'tt'}), "
            f"clocks at {1e3 / PERIOD_NS:.1f} MHz, activity of {fig['logic_cycles']} locked "
            f"clk_logic cycles from Verilator at fref 150 MHz "
            f"({fig['logic_nets_annotated']} of {fig['logic_nets']} nets from the file, "
            f"{fig['logic_nets_annotated_pct']:.1f} %; the rest propagated), no wires")


FIGURES = ("logic_internal_mw", "logic_switching_mw", "logic_leakage_uw", "logic_cells",
           "logic_area_um2", "logic_cycles", "logic_nets", "logic_nets_annotated",
           "logic_nets_annotated_pct", "logic_seconds")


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
