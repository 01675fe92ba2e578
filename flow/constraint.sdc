current_design jestr_seq

# sequencer clock, 10 MHz
create_clock -name clk -period 100 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# The outputs drive the switches' gate drivers, which no clock captures. Each must settle within 10 ns of the
# clock edge, a twentieth of the 200 ns reset window.
set outputs [get_ports {RESET RESETBAR PULSE RANGE_Q}]
set_max_delay 10 -from [get_clocks clk] -to $outputs
set_min_delay 0 -from [get_clocks clk] -to $outputs

# The asynchronous inputs take an arrival at the clock edge only so that their paths can be timed; the exceptions
# below replace every clocked check on them.
set_input_delay 0 -clock clk [get_ports {TRIP RST_N RANGE}]

# TRIP sets the trip latch asynchronously, and RESETBAR falls through the latch's set arc with no clock edge. Of
# the 20 ns from the threshold crossing to ISO's opening, the comparator takes up to 16 ns and ISO's driver
# follows, so this combinational path gets 3 ns. OpenSTA searches set and clear arcs only when they are enabled,
# and would leave the path untimed otherwise.
sta::set_preset_clr_arcs_enabled 1
set_max_delay 3 -from [get_ports TRIP] -to [get_ports RESETBAR]

# TRIP's other paths (into the latch's set and the trip synchroniser) are asynchronous. They are bounded well
# inside a period, and their hold checks are dropped because the synchroniser resolves any edge.
set_max_delay 10 -ignore_clock_latency -from [get_ports TRIP]
set_false_path -hold -from [get_ports TRIP]

# RST_N clears the reset synchroniser asynchronously and is released through its two stages, so it is bounded in
# the same way and has no hold check
set_max_delay 10 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# RANGE is asynchronous into its two-stage synchroniser
set_max_delay 10 -ignore_clock_latency -from [get_ports RANGE]
set_false_path -hold -from [get_ports RANGE]
