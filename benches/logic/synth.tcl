# synth.tcl: pll_ctrl synthesised to sky130_fd_sc_hd for the logic's power estimate
# (benches/logic_power.py; the architecture, Figures: loop.power_mw). Yosys in Tcl mode:
#   POWLO_RTL=rtl/pll_ctrl.sv POWLO_LIB=<Liberty> POWLO_OUT=<folder> yosys -c synth.tcl
# writes POWLO_OUT/pll_ctrl_syn.v (the netlist), pll_ctrl_syn.json (the same netlist with each
# cell's port directions, from which the bench finds each named net's driver) and synth_stat.txt.
set rtl $::env(POWLO_RTL)
set lib $::env(POWLO_LIB)
set out $::env(POWLO_OUT)

yosys read_slang $rtl
# the cells as black boxes with their pins' directions (for the JSON netlist)
yosys read_liberty -lib $lib
# -nofsm: the state registers keep the RTL's names and encoding, so the activity file names them
yosys synth -top pll_ctrl -flatten -nofsm
# no low-power-flow cells (isolation, keep-alive buffers) and no probe cells in a plain block
yosys dfflibmap -liberty $lib -dont_use *lpflow*
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# the same plain names in the Verilog and the JSON netlist
yosys rename -enumerate
yosys tee -q -o $out/synth_stat.txt stat -liberty $lib
yosys write_verilog -noattr $out/pll_ctrl_syn.v
yosys write_json $out/pll_ctrl_syn.json
