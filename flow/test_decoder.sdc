# CLOCK
create_clock -name CLK -period 31.25 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks CLK]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER INPUTS
# TDI and RST_N change 1 to 5 ns after CLK falls.
set tester_inputs [get_ports {TDI RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK TDI RST_N}]
set_input_delay -clock CLK -clock_fall -max 5.0 $tester_inputs
set_input_delay -clock CLK -clock_fall -min 1.0 $tester_inputs

# MODE OUTPUTS
set mode_outputs [get_ports {REPLICA_EN LNA_OFF}]
set_load 0.05 $mode_outputs  ;# test mux gates and wiring, with margin
set_output_delay -clock CLK -max 10.0 $mode_outputs
set_output_delay -clock CLK -min 0.0 $mode_outputs
