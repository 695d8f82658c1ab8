# Powlo: 4.8 GHz integer-N synthesizer IP on SKY130.
#   make lock    the main job: the typical whole-loop lock transient on transistors, and its plot
#   make test    the tests: the whole sign-off run (what .ci/run calls), then the pending list
#   make behav   the behavioural loop deck
#   make plots   the tuning-curve and lock plots from the latest vco and loop runs
# Both lock and test do their own set-up on a fresh machine (make setup).

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: setup setup-plot lock test behav plots

# Tools the project needs: ngspice 45, the kit under $(PDK_ROOT), signoff, Python 3 with NumPy.
setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff not found"; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { echo "setup: no sky130A under $(PDK_ROOT)"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy

setup-plot: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

lock: setup-plot
	signoff sim signoff/powlo.toml loop --corner tt
	$(PYTHON) tools/plots.py lock build/signoff/powlo.sim.loop/spec/loop/tt docs/img/lock_tt.png

test: setup
	signoff run signoff/powlo.toml
	@echo "--- signoff/pending (unmet or not built yet) ---"
	@cat signoff/pending

behav: setup
	cd behav && ngspice -b loop.sp

plots: setup-plot
	$(PYTHON) tools/plots.py bands build/signoff/powlo.sim.vco/spec/vco/tt docs/img/bands_tt.png
	$(PYTHON) tools/plots.py lock build/signoff/powlo.sim.loop/spec/loop/tt docs/img/lock_tt.png

# ---- The logic (rtl/pll_ctrl.sv) and its bench: targets logic-bench ----

# ---- The loop model (model/): target model ----
