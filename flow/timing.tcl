# final timing of the routed logic at one corner: sta flow/timing.tcl, with TIMING_CORNER, LIBERTY, NETLIST, SPEF,
# SDC and FIGURES (the corner's analog figures) in the environment; the report goes to standard output
set timing_corner $::env(TIMING_CORNER)
source $::env(FIGURES)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design rutherm_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

puts "corner $timing_corner"
puts "analog figures $analog_corner"
puts "setup checks"
check_setup -verbose
puts "end of setup checks"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -min_pulse_width -format slack_only -digits 4

# paths for the record
report_checks -path_delay max -group_path_count 3 -format end -digits 4
report_checks -path_delay min -group_path_count 3 -format end -digits 4
report_checks -path_delay max -path_group rdy -fields {fanout cap slew} -digits 4
report_checks -path_delay max -to [get_ports {dac_u[*] dac_b[*] dac_lsb dac_half}] -format full_clock_expanded \
  -fields {fanout cap slew} -digits 4
report_check_types -min_pulse_width -verbose -max_count 1 -digits 4
