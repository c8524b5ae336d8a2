# power of the routed logic: sta flow/power.tcl, with LIBERTY, NETLIST, SPEF and CLOCKS (name and period in ns,
# in pairs) in the environment, and VCD and SCOPE for a replay's activity; the report goes to standard output
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design rutherm_ctrl
read_spef $::env(SPEF)

# clocks at the replay's mean periods, since report_power takes a clock net's activity from its period
foreach {name period} $::env(CLOCKS) {
  create_clock -name $name -period $period [get_ports $name]
}
set_propagated_clock [all_clocks]

if {[info exists ::env(VCD)]} {
  read_vcd -scope $::env(SCOPE) $::env(VCD)
}
report_power -digits 6
