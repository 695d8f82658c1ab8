"""The flow bench's figures of the routed pll_ctrl, each from the routed design's own reports.

Usage: python3 flow/pll_ctrl/figures.py WORK_HOME SDC SLOW_LIB FAST_LIB TT_LIB

Prints `name = number` lines:
  setup_slack_ns    worst setup slack at the slow corner (its own OpenSTA session, sta_corner.tcl)
  hold_slack_ns     worst hold slack at the fast corner (likewise)
  drc_violations    the detailed router's DRC report of the routed design (5_route_drc.rpt)
  and, beside them: the KLayout deck's DRC count and the antenna check's, the other slack at each
  corner, setup at the two ss libraries at -40 C that bracket the operating range's slow_cold,
  the flow's cell count, cell area and core utilisation (its final metrics), and power at tt,
  slow and fast (OpenSTA's default activity).
A report that is missing or does not parse prints no figure for its row and the script exits 1.
"""
import json
import os
import re
import subprocess
import sys

work, sdc, slow_lib, fast_lib, tt_lib = sys.argv[1:6]
results = os.path.join(work, "results/sky130hd/pll_ctrl/base")
reports = os.path.join(work, "reports/sky130hd/pll_ctrl/base")
logs = os.path.join(work, "logs/sky130hd/pll_ctrl/base")
here = os.path.dirname(os.path.abspath(__file__))
failed = []


def fail(what):
    failed.append(what)
    print(f"flow-bench: {what}", file=sys.stderr)


def show(name, value, fmt="{:.4f}"):
    print(f"{name} = " + fmt.format(value))


# ---- One timing session a corner (slow, fast, and tt for power) ----
# Beside them, setup at -40 C: the operating range's slow_cold (ss, 1.71 V, -40 C) has no library
# in the kit; its neighbours at 1.60 V and 1.76 V bracket it (the cells are slower cold there).
kit = os.path.dirname(tt_lib)
cold = [(c.lower(), os.path.join(kit, f"sky130_fd_sc_hd__{c}.lib")) for c in ("ss_n40C_1v60", "ss_n40C_1v76")]
sta = {}
for corner, lib in [("slow", slow_lib), ("fast", fast_lib), ("tt", tt_lib)] + cold:
    log = os.path.join(work, f"sta_{corner}.log")
    env = dict(os.environ, POWLO_RESULTS=results, POWLO_LIB=lib, POWLO_SDC=sdc,
               POWLO_CORNER=corner)
    with open(log, "w") as out:
        rc = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit",
                              os.path.join(here, "sta_corner.tcl")],
                             stdout=out, stderr=subprocess.STDOUT, env=env)
    text = open(log).read()
    if rc != 0:
        fail(f"the {corner} timing session ended with status {rc} ({log})")
    for name, value in re.findall(r"^(\w+_" + corner + r"_\w+) = (\S+)$", text, re.M):
        try:
            sta[name] = float(value)
        except ValueError:
            fail(f"{name} = {value} in {log} is not a number")

for row, key in (("setup_slack_ns", "setup_slack_slow_ns"), ("hold_slack_ns", "hold_slack_fast_ns")):
    if key in sta:
        show(row, sta[key])
    else:
        fail(f"no {key} in the timing session's log: no {row}")

# ---- The detailed router's DRC report: one 'violation type' entry per violation ----
drc = os.path.join(reports, "5_route_drc.rpt")
route_log = os.path.join(logs, "5_2_route.log")
if not os.path.isfile(drc) or not os.path.isfile(route_log):
    fail(f"no {drc} or no {route_log}: no drc_violations")
else:
    count = len(re.findall(r"^\s*violation type:", open(drc).read(), re.M))
    said = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", open(route_log).read())
    if not said:
        fail(f"the router's log {route_log} gives no final count: no drc_violations")
    elif int(said[-1]) != count:
        fail(f"the DRC report lists {count} violations, the router's log {said[-1]}: no drc_violations")
    else:
        show("drc_violations", count, "{:d}")

# ---- Beside the rows ----
# The flow's KLayout deck on the final GDS (front-end rules too, which the router does not see)
# and the antenna check after routing.
try:
    lyrdb = open(os.path.join(reports, "6_drc.lyrdb")).read()
    show("klayout_drc_violations", lyrdb.count("<value>"), "{:d}")
except OSError as e:
    fail(f"no KLayout DRC report ({e})")
try:
    ant = re.findall(r"ANT-0002\] Found (\d+) net violations", open(route_log).read())
    show("antenna_violations", int(ant[-1]), "{:d}")
except (OSError, IndexError) as e:
    fail(f"the router's log gives no antenna count ({e!r})")
for name in ("setup_slack_fast_ns", "hold_slack_slow_ns", "setup_slack_ss_n40c_1v60_ns",
             "setup_slack_ss_n40c_1v76_ns"):
    if name in sta:
        show(name, sta[name])
metrics = os.path.join(logs, "6_report.json")
try:
    m = json.load(open(metrics))
    show("cell_count", int(m["finish__design__instance__count__stdcell"]), "{:d}")
    show("tap_cells", int(m["finish__design__instance__count__class:tap_cell"]), "{:d}")
    show("area_um2", m["finish__design__instance__area__stdcell"], "{:.1f}")
    show("core_area_um2", m["finish__design__core__area"], "{:.1f}")
    show("utilisation_pct", 100 * m["finish__design__instance__utilization__stdcell"], "{:.1f}")
except (OSError, ValueError, KeyError) as e:
    fail(f"the flow's final metrics {metrics} do not give the cell count and area ({e})")
if "power_tt_mw" in sta:
    show("power_mw", sta["power_tt_mw"])
else:
    fail("no power_tt_mw in the tt timing session's log: no power_mw")
# The flow's own final report: report_power at each of its corners.
finish = os.path.join(reports, "6_finish.rpt")
try:
    text = open(finish).read()
    text = text[text.index("finish report_power"):]
    for corner in ("slow", "fast"):
        m = re.search(r"^Corner: " + corner + r"\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
        show(f"power_{corner}_mw", float(m.group(1)) * 1e3)
except (OSError, AttributeError, ValueError) as e:  # no file, section, match or number
    fail(f"the flow's final report {finish} gives no power at each corner ({e})")

sys.exit(1 if failed else 0)
