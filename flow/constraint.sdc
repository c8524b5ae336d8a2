# analog figures, in ns: RDY's high pulse and 20 to 80 % edge, DEC's edge, DEC settled before RDY rises (both at
# the logic's pins), RDY to a DAC control through the mapped path of the loop deck, the loop margin that this path
# left, and the decision cycle from RDY to the next GO
# the timing check (measure.flow) sets analog_figures for the Liberty corner that it times, from the decision and
# loop decks run at the analog condition of that corner with the passives high and low. The routing build runs no
# deck, so it repairs against the limits of the rows that bound a figure (rdy_width, decision_before_ready,
# loop_margin), and for the rest against edges slower and a cycle and DAC budget shorter than the decks give at
# the corners where each binds (any corner for the edges and the cycle, the slow ones for the DAC budget)
set loop_margin_min 0.5
if {[info exists ::analog_figures]} {
  set figures $::analog_figures
} else {
  set figures [dict create pulse 0.7 edge 0.85 dec_edge 0.3 decision_lead 0 logic 2.4 \
    loop_margin $loop_margin_min cycle 3.0]
}
set dac_budget [expr {[dict get $figures logic] + [dict get $figures loop_margin] - $loop_margin_min}]

# clocks
# RDY repeats at the decision cycle and is high for the pulse, which OpenSTA holds at every SAR flip-flop to its
# Liberty min_pulse_width at its real slew
set clk_period 62.5
set rdy_period [dict get $figures cycle]
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name rdy -period $rdy_period -waveform [list 0 [dict get $figures pulse]] [get_ports rdy]
# START rises once a measurement and clocks the request flip-flop alone, so its period bounds no path
create_clock -name start -period 5000 [get_ports start]

# drivers and loads
# the comparator drives RDY and DEC; Liberty slews are 20 to 80 %, as the decks measure them
set_input_transition [dict get $figures edge] [get_ports rdy]
set_input_transition [dict get $figures dec_edge] [get_ports dec]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk start rst_n test ton[*]}]
set dac_pins [get_ports {dac_u[*] dac_b[*] dac_lsb dac_half}]
set controls [get_ports {enda_hi endb_hi mux_test mux_swap samp_top conv}]
set falling_controls [get_ports {samp cmp_en}]
set results [get_ports {d1[*] d2[*] diff[*] done err}]
# 20 fF of wire to the analog blocks, as in the loop bench, and a block's input: a DAC control crosses the array's
# axis, up to 54 fF of wire in the extracted DAC and about 10 fF of gates; the other controls' inputs are 2.5 fF
set_load 0.085 $dac_pins
set_load 0.0225 [concat $controls $falling_controls]
set_load 0.01 $results

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# comparator decision
# DEC is captured on RDY's rising edge, which it leads by the decision deck's margin, and the decision latch
# holds it at least while RDY is high
set_input_delay -max [expr {$rdy_period - [dict get $figures decision_lead]}] -clock rdy [get_ports dec]
set_input_delay -min [dict get $figures pulse] -clock rdy [get_ports dec]

# DAC controls against GO
# every DAC control must settle within the loop deck's RDY-to-DAC delay plus the loop margin that it left above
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
