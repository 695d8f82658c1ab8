# pll_ctrl on sky130_fd_sc_hd: the OpenROAD flow's design configuration for Powlo's logic.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (the project's `make flow`); every output lands
# under the project's build/flow (WORK_HOME), nothing under $(FLOW_HOME).

POWLO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
POWLO_ROOT := $(abspath $(POWLO_FLOW)/../..)

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd
export WORK_HOME       = $(POWLO_ROOT)/build/flow

# The flow's threads: 2, since in CI it runs beside the loop's ngspice processes.
export NUM_CORES = 2

# SystemVerilog (typedef enum, always_ff): the slang front end of Yosys.
export VERILOG_FILES      = $(POWLO_ROOT)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(POWLO_FLOW)/constraint.sdc
# ABC takes its target in ps; the flow would read the SDC's 13.0 (ns) as 13 ps.
export ABC_CLOCK_PERIOD_IN_PS = 13000
# No adder map: the kit's full-adder cells chain as ripple carries (0.77 ns a bit at slow, and the
# lock detector's window sum runs through a chain of adders in one cycle); ABC's own is shorter.
export ADDER_MAP_FILE :=
# The kit's wide OR and three-input XOR cells and its mux4 are slow at ss (or4_4 1.2 ns, or3_4
# 0.9 ns, mux4_2 1.1 ns, xor3_2 0.9 ns on the window sum's path at 1.6 V, 100 C): left unused,
# ABC builds those functions of NOR, NAND and AOI cells, about 1 ns shorter on that path (routed,
# -0.45 ns became +0.54 ns at slow). The platform appends its own list to this one.
export DONT_USE_CELLS = sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* sky130_fd_sc_hd__mux4_*

# Timing corners: the flow repairs both at once. The specification's slow corner is ss, 1.71 V,
# 125 C and its fast corner ff, 1.89 V, -40 C; the kit's nearest libraries:
#  slow: ss_100C_1v60, 0.11 V under the corner's supply and 25 C under its temperature. Near
#        1.6 V the kit's ss cells are slower cold than hot (on one routed design ss_n40C_1v60 left
#        -1.84 ns where ss_100C_1v60 left +0.54), so both differences make it slower than the
#        corner: the nearest library, and on the safe side.
#  fast: ff_n40C_1v95. The corner's temperature, 0.06 V above its supply: faster than the corner,
#        so hold is judged a little harder than the specification asks.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Synthesis maps against the slow corner, where setup binds (the cells are about 2.1 times slower
# there than at tt, and ABC mapped against tt, with the adder map, left the window sum 8 ns too
# long at slow once routed). With
# CORNERS set, LIB_FILES serves synthesis alone; `override` keeps the platform's later
# assignment (tt_025C_1v80) from replacing it.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Repair hold to 0.1 ns beyond zero (the extraction after routing moves a slack by tens of ps) and
# setup to 0.2 ns beyond zero.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Port budgets follow the tree: the flow's own repair after the tree is skipped, and post_cts.tcl
# sources the SDC again once the tree is built, then repairs (SDC_FILE is unset by then).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(POWLO_FLOW)/post_cts.tcl
export POWLO_SDC              = $(POWLO_FLOW)/constraint.sdc

# Floorplan from the cell count: Yosys maps the RTL to 1761 cells, 15 900 um2 (259 flip-flops);
# 45 % of a square core (187 um a side) leaves room for the repair's buffers and the tap cells
# (20 100 um2 in all once routed, 58 % of the core) and to route on met1 to met5 with no violation.
# 5 um of margin keeps the pins off the core rows.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 5
export PLACE_DENSITY     = 0.60
