# power.tcl: OpenSTA's power of the synthesised pll_ctrl for the logic's power estimate
# (benches/logic_power.py; the architecture, Figures: loop.power_mw).
#   POWLO_LIB=<Liberty> POWLO_NETLIST=<netlist> POWLO_SAIF=<activity> POWLO_PERIOD_NS=13.0 \
#     sta -no_init -no_splash -exit power.tcl
# Both clocks at the highest clk_logic, 76.9 MHz (13.0 ns at a 153.75 MHz reference): clk, and
# fb_half, which runs at the same rate in lock. Every other net's activity comes from the SAIF
# file (the Verilator run of the locked state) or is propagated from it; no wires (no parasitics).
read_liberty $env(POWLO_LIB)
read_verilog $env(POWLO_NETLIST)
link_design pll_ctrl
create_clock -name clk -period $env(POWLO_PERIOD_NS) [get_ports clk]
create_clock -name fb_half -period $env(POWLO_PERIOD_NS) [get_ports fb_half]
read_saif -scope TOP/pll_ctrl $env(POWLO_SAIF)
report_activity_annotation
report_power -digits 6
