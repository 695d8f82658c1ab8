# power.tcl: OpenSTA's power of the routed pll_ctrl for the logic's power estimate
# (benches/logic_power.py; the architecture, Figures: loop.power_mw).
#   POWLO_LIB=<Liberty> POWLO_DB=<6_final.odb> POWLO_SPEF=<6_final.spef> \
#     POWLO_ACT=<activity.tcl> POWLO_PERIOD_NS=13.008 openroad -no_init -no_splash -exit power.tcl
# The flow's routed design (its clock tree, the repair's buffers and the antenna diodes, which
# the written Verilog leaves out) with its wires' extraction.
# Both clocks at the highest clk_logic, 76.875 MHz (13.008 ns at a 153.75 MHz reference): clk,
# and fb_half, which runs at the same rate in lock; every net of their trees takes its clock's
# activity. Every other net named as an RTL signal takes that signal's activity from the
# Verilator run of the locked state (activity.tcl, the array powlo_act), set on its driving pin;
# the rest is propagated from them. Prints the counts the bench checks, then the power.
read_db $env(POWLO_DB)
read_liberty $env(POWLO_LIB)
read_spef $env(POWLO_SPEF)
create_clock -name clk -period $env(POWLO_PERIOD_NS) [get_ports clk]
create_clock -name fb_half -period $env(POWLO_PERIOD_NS) [get_ports fb_half]
set_propagated_clock [all_clocks]

source $env(POWLO_ACT)
# a net's name as the routed netlist gives it, its escapes removed: acq[0], lock, band[3]
proc plain {obj} { return [string map {\\ {}} [get_full_name $obj]] }
set per_s [expr {1.0 / [sta::time_ui_sta 1.0]}]
set drivers 0
set annotated 0
foreach inst [get_cells *] {
  foreach pin [get_pins -of_objects $inst] {
    if {[get_property $pin direction] ne "output"} { continue }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} { continue }
    incr drivers
    set name [plain $net]
    if {[info exists powlo_act($name)]} {
      lassign $powlo_act($name) density duty
      sta::set_power_pin_activity $pin [expr {$density * $per_s}] $duty
      incr annotated
    }
  }
}
set inputs 0
set inputs_annotated 0
foreach port [all_inputs] {
  set name [plain $port]
  if {$name eq "clk" || $name eq "fb_half"} { continue }
  incr inputs
  if {[info exists powlo_act($name)]} {
    lassign $powlo_act($name) density duty
    sta::set_power_input_port_activity $port [expr {$density * $per_s}] $duty
    incr inputs_annotated
  }
}
puts "driver_pins = $drivers"
puts "driver_pins_annotated = $annotated"
puts "input_ports = $inputs"
puts "input_ports_annotated = $inputs_annotated"
report_activity_annotation
report_power -digits 6
