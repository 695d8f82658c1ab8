# Powlo: 4.8 GHz integer-N synthesizer IP on SKY130.
#   make lock    the main job: the typical whole-loop lock transient on transistors, and its plot
#   make test    the tests (what .ci/run calls): the drawn blocks' GDS, each drawn block's sign-off run
#                and the synthesizer's whole one with the own check spe-corners beside it, then the
#                pending list
#   make gds     the drawn blocks' GDS only (make layout adds their plots)
#   make behav   the behavioural loop deck
#   make logic-power  the logic's power estimate from its routed design (build/logic_power; the loop
#                bench runs it too, at tt)
#   make plots   the plots of docs/img from the latest runs (RUN=build/signoff/powlo: a whole run's)
#   make datasheet RUN=... COMMIT=... DATE=...  the datasheet's generated tables from a whole run
# Both lock and test do their own set-up on a fresh machine (make setup).

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: setup setup-plot lock test behav plots datasheet

# Tools the project needs: ngspice 45, the kit under $(PDK_ROOT), signoff, Verilator, g++, Python 3
# with NumPy; for the drawn blocks Magic with the kit's rc file, netgen and KLayout; for the logic Yosys,
# OpenROAD and OpenSTA (the flow scripts under FLOW_HOME: make flow checks them).
setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff not found"; exit 1; }
	@command -v verilator >/dev/null || { echo "setup: verilator not found"; exit 1; }
	@command -v g++ >/dev/null || { echo "setup: g++ not found"; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { echo "setup: no sky130A under $(PDK_ROOT)"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@for t in magic netgen klayout yosys openroad sta; do command -v $$t >/dev/null || { echo "setup: $$t not found"; exit 1; }; done
	@for f in magic/sky130A.magicrc magic/sky130A.tech magic/sky130A.tcl netgen/sky130A_setup.tcl; do \
	  test -f $(PDK_ROOT)/sky130A/libs.tech/$$f || { echo "setup: no $(PDK_ROOT)/sky130A/libs.tech/$$f"; exit 1; }; done
	@test -f $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds || { echo "setup: no sky130_fd_pr GDS library under $(PDK_ROOT)"; exit 1; }

setup-plot: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# The lock job makes its plot and prints its figures from whatever ran, then names the unmet rows;
# its exit status is the simulation's (rows gate in `make test`).
LOOP_TT = build/signoff/powlo.sim.loop/spec/loop/tt
lock: setup-plot gds
	@status=0; signoff sim signoff/powlo.toml loop --corner tt || status=$$?; \
	echo "--- lock plot ---"; \
	$(PYTHON) tools/plots.py lock $(LOOP_TT) docs/img/lock_tt.png && echo "docs/img/lock_tt.png" || status=1; \
	echo "--- figures of the loop bench at tt ($(LOOP_TT)/command.log) ---"; \
	grep -E '^[A-Za-z_][A-Za-z0-9_.]* = [-+0-9.eE]+$$' $(LOOP_TT)/command.log || echo "(the bench printed no figure)"; \
	echo "--- rows of the loop bench at tt ---"; \
	awk -F'|' 'NR > 2 { r = $$2; s = $$9; gsub(/^ +| +$$/, "", r); gsub(/^ +| +$$/, "", s); \
	  print ((s ~ /^met/) ? "met:     " : (s ~ /stretch/) ? "stretch: " : "UNMET:   ") r " (" s ")" }' build/signoff/powlo.sim.loop/spec/table.md \
	  || echo "(no row table: the run did not get that far)"; \
	if [ $$status -ne 0 ]; then echo "make lock: the run ended with status $$status (rows above marked UNMET are not met yet)"; fi; \
	exit $$status

# The tests: the drawn blocks' GDS (make gds), then every configuration: each drawn block's own
# (drc, lvs, pex, its own row: sensitivity, or the oscillator's range_margin) and the synthesizer's, which simulates those blocks'
# extraction. The four block configurations run at once, then the synthesizer's: alone each
# took 1.0 to 1.6 minutes wall and 2.7 to 4.4 CPU-minutes (three ngspice processes, one a
# corner; 21 Dec 2026), against 70 or more for the synthesizer's, whose loop must keep its six
# cores. Every configuration runs; the target fails if any ends SIGNOFF FAIL or ERROR.
# UNDRAWN: the blocks whose own configuration stands before their drawing (`layout = ""`: drc, lvs,
# pex and lef only noted; the row on the schematic, on signoff/pending until the drawing lands):
# none now. The oscillator (signoff/vco.toml, row range_margin at five corners, 64 short transients
# each, 2 to 3 minutes a corner on one core, 22 Dec 2026) is drawn and runs among DRAWN.
UNDRAWN :=
# The synthesizer's run has -j 25 (signoff's default is the machine's 8 cores): once the rows are
# judged, the faults check gives each of its five planted faults -j divided by five, so 5: the
# bank-bit fault's five oscillator corners run side by side (the bench on the drawn oscillator's
# extraction: about 14 minutes at tt, slow and fast with the drift, 7 at fast_hot and slow_cold,
# 23 Dec 2026; about 28 minutes of the faults check on the 2 that -j 10 gave) and the
# pump-mismatch fault's 90 samples on five. While the rows run, every command starts at once: the
# loop bench keeps its priority (benches/spice.py) and the rest share what it leaves.
SIGNOFF_JOBS ?= 25
# The own check that stands in where signoff cannot (signoff/pending, tool-static-phase-error-
# corners): the row static_phase_error asks its mismatch samples at every corner, and signoff runs
# a row's samples at the typical corner when the row names no corners. `signoff sim` runs the
# detector-and-pump bench at the four other corners with 30 samples each (benches/pfdcp_lock.sp:
# its nominal run stops after the searches), beside the synthesizer's run at nice 19, and
# tools/spe_corners.py fails on a missing sample or one over the row's limit; the sim's own status
# is printed, not judged (it ends 1 because its row reference_spur gets no figure under
# pfdcp_lock). Alone on this machine: 5.4 minutes wall, 34.8 CPU-minutes (24 Dec 2026).
SPE_CORNERS = slow,fast,fast_hot,slow_cold
SPE_JOBS ?= 8
.PHONY: spe-corners spe-corners-run
spe-corners: setup gds
	@$(MAKE) -s spe-corners-run
spe-corners-run:
	@rm -rf build/spe_corners; status=0; \
	signoff sim signoff/powlo.toml pfdcp --corner $(SPE_CORNERS) -j $(SPE_JOBS) -D pfdcp_deck=pfdcp_lock --out build/spe_corners || status=$$?; \
	if [ $$status -ne 0 ]; then echo "spe-corners: signoff sim ended with status $$status (its row reference_spur has no figure under pfdcp_lock; tools/spe_corners.py judges)"; fi; \
	$(PYTHON) tools/spe_corners.py build/spe_corners/spec/values.csv $(SPE_CORNERS)

test: setup gds
	@mkdir -p build/test; status=0; pids=""; \
	for c in $(DRAWN) $(UNDRAWN); do signoff run signoff/$$c.toml >build/test/$$c.log 2>&1 & pids="$$pids $$!"; done; \
	set -- $$pids; \
	for c in $(DRAWN) $(UNDRAWN); do \
	  s=0; wait $$1 || s=$$?; shift; \
	  echo "=== signoff run signoff/$$c.toml ==="; cat build/test/$$c.log; \
	  if [ $$s -ne 0 ]; then echo "make test: signoff/$$c.toml ended with status $$s"; status=1; fi; \
	done; \
	nice -n 19 $(MAKE) -s spe-corners-run >build/test/spe_corners.log 2>&1 & spe=$$!; \
	echo "=== signoff run -j $(SIGNOFF_JOBS) signoff/powlo.toml ==="; \
	s=0; signoff run -j $(SIGNOFF_JOBS) signoff/powlo.toml || s=$$?; \
	if [ $$s -ne 0 ]; then echo "make test: signoff/powlo.toml ended with status $$s"; status=1; fi; \
	s=0; wait $$spe || s=$$?; \
	echo "=== make spe-corners (own check: static_phase_error's samples at $(SPE_CORNERS)) ==="; \
	tail -8 build/test/spe_corners.log; \
	if [ $$s -ne 0 ]; then echo "make test: spe-corners ended with status $$s"; status=1; fi; \
	echo "--- signoff/pending (unmet or not built yet) ---"; \
	cat signoff/pending; \
	exit $$status

behav: setup
	cd behav && ngspice -b loop.sp

# RUN names the sign-off run folder the plots are made from: a `signoff run` (build/signoff/powlo)
# or, by default, the latest `signoff sim` of each bench. The model's noise CSV and lock trace are
# remade from that run's fitted parameter file (the model runs in seconds).
RUN ?=
VCO_RUN = $(if $(RUN),$(RUN)/spec/vco/tt,build/signoff/powlo.sim.vco/spec/vco/tt)
LOOP_RUN = $(if $(RUN),$(RUN)/spec/loop/tt,build/signoff/powlo.sim.loop/spec/loop/tt)
MODEL_RUN = $(if $(RUN),$(RUN)/spec/model/tt,build/signoff/powlo.sim.model/spec/model/tt)
plots: setup-plot model
	$(PYTHON) tools/plots.py bands $(VCO_RUN) docs/img/bands_tt.png
	$(PYTHON) tools/plots.py lock $(LOOP_RUN) docs/img/lock_tt.png
	build/model/powlo_model $(MODEL_RUN)/model_params.txt all $(MODEL_RUN)/model_pn.csv > /dev/null || true
	$(PYTHON) tools/plots.py pn $(MODEL_RUN)/model_pn.csv docs/img/pn_tt.png
	build/model/powlo_model $(MODEL_RUN)/model_params.txt trace 150e6 $(MODEL_RUN)/model_trace.csv
	$(PYTHON) tools/plots.py modellock $(MODEL_RUN)/model_trace.csv $(LOOP_RUN)/loop_lock.csv docs/img/model_lock_tt.png

# The datasheet's figure tables (docs/datasheet.md, between its two marker comments) from one whole
# sign-off run: RUN its folder (build/signoff/powlo; the drawn blocks' runs beside it), COMMIT and
# DATE name it. The model binary is run on each corner's fitted parameters for the phase noise
# curve (seconds); the rest of the datasheet is written by hand.
COMMIT ?=
DATE ?=
datasheet: model
	@test -n "$(RUN)" -a -n "$(COMMIT)" -a -n "$(DATE)" || { echo "datasheet: give RUN=folder COMMIT=hash DATE='22 Dec 2026, 04:32'"; exit 1; }
	$(PYTHON) tools/datasheet.py $(RUN) $(COMMIT) "$(DATE)" --into docs/datasheet.md

# ---- The logic (rtl/pll_ctrl.sv) and its bench: targets logic-bench ----
# logic-bench: lint the RTL, build the Verilator bench (benches/logic/) into build/logic/, run it.
# The bench prints one line per case and `failures = N`; a failed lint, build or run exits non-zero.
LOGIC_BUILD := build/logic
.PHONY: logic-bench
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@verilator --lint-only -Wall rtl/pll_ctrl.sv >$(LOGIC_BUILD)/lint.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/lint.log; echo "logic-bench: lint failed"; exit 1; }
	@verilator --cc --exe --build -O2 -Wall -j 2 --Mdir $(LOGIC_BUILD) -o tb_pll_ctrl \
	  -CFLAGS "-O2 -Wall -I$(CURDIR)/benches/logic" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2" \
	  rtl/pll_ctrl.sv benches/logic/tb_pll_ctrl.cpp >$(LOGIC_BUILD)/build.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/build.log; echo "logic-bench: build failed"; exit 1; }
	@$(LOGIC_BUILD)/tb_pll_ctrl

# logic-power: the logic's power estimate alone (benches/logic_power.py), the same steps the loop
# bench runs in its own run folder at tt: the logic's OpenROAD flow (2 threads, about 6 minutes)
# for the routed netlist and its wires' extraction, the Verilator run of the locked state at
# 153.75 MHz (benches/logic/power_tb.cpp), OpenSTA report_power at 76.875 MHz on the routed design.
# Into build/logic_power/ (emptied first); LOGIC_POWER_CORNER = tt (default), slow or fast (the
# Liberty of the power; the routed design is the same).
LOGIC_POWER_CORNER ?= tt
.PHONY: logic-power
logic-power:
	@rm -rf build/logic_power
	@$(PYTHON) benches/logic_power.py build/logic_power $(LOGIC_POWER_CORNER)


# ---- The clock buffer's delay (benches/clkbuf_delay.sp): target clkbuf-delay ----
# clkbuf-delay: tspcdiv -> clkbuf -> 25, 50 and 100 fF at 153.75 MHz, at slow and fast (the
# figures the SDC's clock-source lines state), one ngspice process a corner, seconds each, in
# build/clkbuf/CORNER (its corner.sp: the kit's process section, temperature and supply).
CLKBUF_CORNERS = slow:ss:125:1.71 fast:ff:-40:1.89
.PHONY: clkbuf-delay
clkbuf-delay:
	@for c in $(CLKBUF_CORNERS); do set -- $$(echo $$c | tr : ' '); d=build/clkbuf/$$1; mkdir -p $$d; \
	  printf '* corner %s\n.lib %s %s\n.temp %s\n.param vdd=%s\n' $$1 \
	    $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$2 $$3 $$4 >$$d/corner.sp; \
	  printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >$$d/.spiceinit; \
	  (cd $$d && SPICE_USERINIT_DIR=$(CURDIR)/$$d ngspice -b $(CURDIR)/benches/clkbuf_delay.sp >run.log 2>&1) \
	    || { tail -20 $$d/run.log; echo "clkbuf-delay: ngspice failed at $$1"; exit 1; }; \
	  grep -q '^Error' $$d/run.log && { grep '^Error' $$d/run.log; echo "clkbuf-delay: a measure failed at $$1"; exit 1; }; \
	  echo "--- $$1 ---"; grep -E '^[a-z_]+_(ns|kohm) = [-+0-9.eE]+$$' $$d/run.log; \
	done

# ---- The loop's sign (benches/sign.sp): target sign-bench ----
# sign-bench: the own test of the planted fault pump-polarity (signoff/powlo.toml): at tt, ref
# leading fb must raise vtune and the oscillator's frequency. One ngspice process of about half a
# minute, in build/sign (its start-up file as signoff's: one thread, the kit's hsa behaviour). It
# prints the deck's figures and fails unless the deck printed loop_sign = 1.
SIGN_BUILD := build/sign
.PHONY: sign-bench
sign-bench:
	@mkdir -p $(SIGN_BUILD)
	@printf 'set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n' >$(SIGN_BUILD)/.spiceinit
	@cd $(SIGN_BUILD) && rm -f meas.log && SPICE_USERINIT_DIR=$(CURDIR)/$(SIGN_BUILD) \
	  ngspice -b $(CURDIR)/benches/sign.sp >sign.log 2>&1 \
	  || { tail -20 sign.log; echo "sign-bench: ngspice failed"; exit 1; }
	@grep -E '^(sign bench: |sign_[a-z_]+ = |loop_sign = )' $(SIGN_BUILD)/sign.log || true
	@grep -qx 'loop_sign = 1' $(SIGN_BUILD)/sign.log || { echo "sign-bench: loop_sign = 1 not printed"; exit 1; }

# ---- The logic's OpenROAD flow (flow/pll_ctrl/): targets flow and flow-bench ----
# flow: pll_ctrl through the OpenROAD flow under $(FLOW_HOME) (sky130hd, corners slow and fast,
# 2 threads) into build/flow, afresh each time (no earlier run's result is reused): the routed
# GDS, DEF, netlist and extraction (results/sky130hd/pll_ctrl/base/6_final.*), then its abstract
# (pll_ctrl.lef and pll_ctrl_slow.lib, _fast.lib) and the flow's KLayout DRC of the GDS. Its log
# is build/flow/flow.log.
# flow-bench: flow, then the figures (flow/pll_ctrl/figures.py): setup slack at slow and hold
# slack at fast (one OpenSTA session a corner on the routed design), the detailed router's DRC
# count (and beside it the KLayout deck's and the antenna check's), cells, area, utilisation and
# power; a missing or unparsed report exits non-zero.
# The flow's own `make lvs` fails as installed; no row asks for it (design notes, "The logic's
# flow (pll_ctrl on sky130_fd_sc_hd)").
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/pll_ctrl/config.mk FLOW_HOME=$(FLOW_HOME)
.PHONY: flow flow-bench
flow:
	@for t in yosys openroad klayout; do command -v $$t >/dev/null || { echo "flow: $$t not found"; exit 1; }; done
	@test -f $(FLOW_HOME)/Makefile || { echo "flow: no OpenROAD flow at FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	@rm -rf $(FLOW_WORK); mkdir -p $(FLOW_WORK)
	@cd $(FLOW_WORK) && { $(ORFS) && $(ORFS) generate_abstract drc; } >$(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log; echo "flow: the OpenROAD flow failed (build/flow/flow.log)"; exit 1; }

# The corners' Liberty files as the flow's configuration names them; tt (for power) is the kit's.
flow-bench: flow
	@cd $(FLOW_WORK) && slow=$$($(ORFS) -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p') \
	  && fast=$$($(ORFS) -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p') \
	  && cd $(CURDIR) && python3 flow/pll_ctrl/figures.py $(FLOW_WORK) $(CURDIR)/flow/pll_ctrl/constraint.sdc \
	    "$$slow" "$$fast" $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ---- The loop model (model/): target model ----
# The Verilated logic (rtl/pll_ctrl.sv) inside the C++17 loop model: build/model/powlo_model.
# MODEL_RTL may name another file with the same ports (the model's own stand-in while testing).
MODEL_RTL ?= rtl/pll_ctrl.sv
MODEL_OBJ := build/model/obj
MODEL_SRC := $(wildcard model/*.cpp) $(wildcard model/*.h)
VERILATOR ?= verilator
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

.PHONY: model
model: build/model/powlo_model build/model/powlo_model_selftest

$(MODEL_OBJ)/Vpll_ctrl__ALL.a: $(MODEL_RTL)
	rm -rf $(MODEL_OBJ)
	mkdir -p $(MODEL_OBJ)
	$(VERILATOR) --cc --build --build-jobs 2 -O2 -CFLAGS "-O2 -std=c++17" --top-module pll_ctrl --Mdir $(MODEL_OBJ) $(MODEL_RTL)

build/model/powlo_model: $(MODEL_OBJ)/Vpll_ctrl__ALL.a $(MODEL_SRC)
	g++ -O2 -std=c++17 -Wall -isystem $(MODEL_OBJ) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd \
	  model/main.cpp model/logic.cpp $(MODEL_OBJ)/Vpll_ctrl__ALL.a $(MODEL_OBJ)/libverilated.a -pthread -o $@

build/model/powlo_model_selftest: $(MODEL_SRC)
	mkdir -p build/model
	g++ -O2 -std=c++17 -Wall model/selftest.cpp -o $@

# ---- The drawn blocks: layout/CELL.tcl (Magic, the kit's device generators) ----
# gds: build each drawn block into build/layout (.mag and .gds, and the PEX blocks' own extraction
# .spice, never committed); what every
# configuration that simulates or checks the drawn blocks needs, and all that CI needs.
# layout: gds, then each block's PNG into docs/img (tools/layout_png.py, KLayout from $PYTHON_EXE).
# Each block's own sign-off: signoff run signoff/CELL.toml (drc, lvs, pex and its sensitivity row).
DRAWN := cmldiv_a cmldiv_b cml2cmos vco
# PEX: the drawn blocks whose simulation netlist is the project's own extraction (signoff's
# `extracted`): layout/pex.tcl extracts the GDS as the sign-off does (flat, every capacitance, no
# wire resistance) and tools/pex_merge.py joins identical parallel devices with m, which moves no
# nominal figure. The oscillator's 146 one-finger MOSFETs become 39, and a deck that holds it runs
# about twice as fast (a band's short transients: 23.2 s against 12.0 s of CPU, the same crossing
# times to the last printed digit; 24 Dec 2026). make gds builds it.
PEX := vco
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: gds layout
gds:
	@command -v magic >/dev/null || { echo "gds: magic not found"; exit 1; }
	@test -f $(MAGICRC) || { echo "gds: no $(MAGICRC)"; exit 1; }
	@mkdir -p build
	@for c in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null >build/layout_$$c.log 2>&1 \
	    || { tail -20 build/layout_$$c.log; echo "gds: magic failed on $$c"; exit 1; }; \
	  test -f build/layout/$$c.gds || { tail -20 build/layout_$$c.log; echo "gds: no build/layout/$$c.gds"; exit 1; }; \
	done
	@for c in $(PEX); do \
	  PEX_CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) layout/pex.tcl </dev/null >build/pex_$$c.log 2>&1 \
	    || { tail -20 build/pex_$$c.log; echo "gds: magic's extraction failed on $$c"; exit 1; }; \
	  test -f build/layout/$${c}_flat.spice || { tail -20 build/pex_$$c.log; echo "gds: no build/layout/$${c}_flat.spice"; exit 1; }; \
	  $(PYTHON) tools/pex_merge.py build/layout/$${c}_flat.spice cells/$$c.sp build/layout/$$c.spice >>build/pex_$$c.log \
	    || { tail -5 build/pex_$$c.log; echo "gds: tools/pex_merge.py failed on $$c"; exit 1; }; \
	done

layout: gds
	@for c in $(DRAWN); do \
	  $(PYTHON_EXE) tools/layout_png.py build/layout/$$c.gds docs/img/layout_$$c.png 700 900 || exit 1; \
	done
