# analog figures from the decision and loop benches (signoff sim of benches/blocks/blocks.toml, extracted comparator
# and sampler, the other blocks schematics, with the routed logic's pin and wire loads), in ns: RDY high pulse, RDY
# 10-90 edge, DEC settled before RDY rises, RDY to DAC control through the mapped path in the loop bench, the loop
# margin that this path left, and the decision cycle from RDY to RDY. Each Liberty corner stands for every analog
# condition on its side, so slow takes the tighter figure of ss with passives high and low (the low ones give the
# short loop delay and cycle), and fast that of ff with passives low and high
set analog {
  fast {pulse 0.946 edge 0.39 decision_lead 0.69 logic 0.74 loop_margin 0.82 cycle 3.04}
  slow {pulse 2.04 edge 0.71 decision_lead 1.40 logic 1.81 loop_margin 1.26 cycle 5.81}
}
set loop_margin_min 0.5

# corner figures
# a timing run of one corner sets timing_corner to its name. The flow times both corners against this one
# file in one run, so it takes the tighter figure of each pair. The DAC budget is the exception, because the
# fast budget (1.06 ns) is shorter than the slow corner's own simulated path (1.81 ns). The flow repairs against
# the slow budget, and measure.flow holds each corner to its own
if {[info exists ::timing_corner]} {
  set figures [dict get $analog $::timing_corner]
} else {
  set fast [dict get $analog fast]
  set slow [dict get $analog slow]
  set figures [dict create \
    pulse [expr {min([dict get $fast pulse], [dict get $slow pulse])}] \
    edge [expr {max([dict get $fast edge], [dict get $slow edge])}] \
    decision_lead [expr {min([dict get $fast decision_lead], [dict get $slow decision_lead])}] \
    logic [dict get $slow logic] loop_margin [dict get $slow loop_margin] \
    cycle [expr {min([dict get $fast cycle], [dict get $slow cycle])}]]
}
set dac_budget [expr {[dict get $figures logic] + [dict get $figures loop_margin] - $loop_margin_min}]

# clocks
# RDY repeats at the corner's decision cycle (the fast one in the flow), its high time is the corner's measured
# pulse, and OpenSTA holds that pulse at every SAR flip-flop to its Liberty min_pulse_width at its real slew
set clk_period 62.5
set rdy_period [dict get $figures cycle]
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name rdy -period $rdy_period -waveform [list 0 [dict get $figures pulse]] [get_ports rdy]
# START rises once a measurement and clocks the request flip-flop alone, so its period bounds no path
create_clock -name start -period 5000 [get_ports start]

# drivers and loads
# the comparator drives RDY and DEC; Liberty slews are 20 to 80%, three quarters of the 10 to 90% edge
set comparator_slew [expr {0.75 * [dict get $figures edge]}]
set_input_transition $comparator_slew [get_ports {rdy dec}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk start rst_n test ton[*]}]
set dac_pins [get_ports {dac_u[*] dac_b[*] dac_lsb dac_half}]
set controls [get_ports {enda_hi endb_hi mux_test mux_swap samp_top conv}]
set falling_controls [get_ports {samp cmp_en}]
set results [get_ports {d1[*] d2[*] diff[*] done err}]
# 20 fF of wire to the analog blocks, as in the loop bench, and a DAC driver's input
set_load 0.0225 $dac_pins
set_load 0.0225 [concat $controls $falling_controls]
set_load 0.01 $results

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# comparator decision
# DEC is captured on RDY's rising edge, which it leads by the decision bench's margin, and the decision latch
# holds it at least while RDY is high
set_input_delay -max [expr {$rdy_period - [dict get $figures decision_lead]}] -clock rdy [get_ports dec]
set_input_delay -min [dict get $figures pulse] -clock rdy [get_ports dec]

# DAC controls against GO
# every DAC control must settle within the loop bench's RDY-to-DAC delay plus the loop margin that it left above
# the row's 0.5 ns, counted from RDY's rising edge at the pin
set_output_delay -max [expr {$rdy_period - $dac_budget}] -clock rdy $dac_pins
set_output_delay -min 0 -clock rdy $dac_pins

# sequencer ports
# TEST and TON are static from START to DONE, and reset is taken to be released within a quarter period of CLK
set sequencer_inputs [get_ports {rst_n test ton[*]}]
set_input_delay -max [expr {$clk_period / 4}] -clock clk $sequencer_inputs
set_input_delay -min 0 -clock clk $sequencer_inputs
set_output_delay -max [expr {$clk_period - 5}] -clock clk $controls
set_output_delay -min 0 -clock clk $controls
# SAMP and CMP_EN fall from a rising-edge register and rise from a falling-edge one, so they are timed against the
# falling edge: 5 ns from the rising edge, a full period from the falling one
set_output_delay -max [expr {$clk_period / 2 - 5}] -clock clk -clock_fall $falling_controls
set_output_delay -min 0 -clock clk -clock_fall $falling_controls
set_output_delay -max [expr {$clk_period / 2}] -clock clk $results
set_output_delay -min 0 -clock clk $results

# crossings
# each keeps a bound on its data path alone, with no hold check between clocks that have no common edge. The
# exceptions name registers, not clocks, because OpenSTA drops the pulse-width checks of a clock that one starts from
set rdy_registers [all_registers -clock rdy]
set clk_registers [all_registers -clock clk]
set start_registers [all_registers -clock start]
# the code and SAR done reach CLK registers no sooner than one CLK period after their last RDY edge (two
# synchroniser stages, then COPY), or the watchdog edge before COPY; done's first stage is asynchronous
set_max_delay -ignore_clock_latency $clk_period -from $rdy_registers -to [concat $clk_registers [get_ports cmp_en]]
set_false_path -hold -from $rdy_registers -to [concat $clk_registers [get_ports cmp_en]]
# CONV and CMP_EN change while no decision runs, and the first RDY comes about a decision cycle after CMP_EN
set_max_delay -ignore_clock_latency $rdy_period -from $clk_registers -to [concat $rdy_registers $dac_pins]
set_false_path -hold -from $clk_registers -to [concat $rdy_registers $dac_pins]
# the request enters the CLK domain through a synchroniser whose first stage is asynchronous, and clears DONE and
# ERR asynchronously with CLK stopped; BUSY and reset clear the request, and START is ignored while it is set
set_max_delay -ignore_clock_latency $clk_period -from $start_registers -to $clk_registers
set_false_path -hold -from $start_registers -to $clk_registers
set_max_delay -ignore_clock_latency $clk_period -from [concat $clk_registers $sequencer_inputs] -to $start_registers
set_false_path -hold -from [concat $clk_registers $sequencer_inputs] -to $start_registers
