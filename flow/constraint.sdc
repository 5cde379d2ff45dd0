# Gavrel control on the 100 MHz controller clock
current_design gavrel_control

set period 10.0

# Clocks
create_clock -name clk -period $period [get_ports clk]
create_clock -name hit -period $period [get_ports hit]
create_clock -name trip -period $period [get_ports trip]
# hit_sampled takes the hit on purpose, and a transistor-level bench judges its aperture.
# trip_seen is clocked by the comparator at any time in the discharge, and the control only
# reads trip through its synchroniser, so neither edge has a timing relation to clk.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit] \
  -group [get_clocks trip]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# CHARGE, DISCHARGE and the auto-zero lines drive gates in the core and comparator across some 100 um
# of wire. The code and flags go to a kit buffer in front of the controller.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports {charge discharge az_pre az_inv}]
set_load 0.01 [get_ports {code[*] valid ready overflow}]

# Port reference
# The controller's registers hang on a tree like ours, so once our tree is built the port
# delays count from the clock pin of the hit-sampling register instead of from the clk port.
set reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  set reference [list -reference_pin [get_pins {hit_sampled$_DFF_*/CLK}]]
}

# Synchronous ports
# refresh and the code side are the controller's own logic on the same clock. The 2 ns output
# delay leaves the controller its wire and setup time.
set_input_delay -clock clk -max 3.0 {*}$reference [get_ports refresh]
set_input_delay -clock clk -min 0.3 {*}$reference [get_ports refresh]
set_output_delay -clock clk -max 2.0 {*}$reference [get_ports {code[*] valid ready overflow}]
set_output_delay -clock clk -min 0.0 {*}$reference [get_ports {code[*] valid ready overflow}]

# The analog blocks act on these as they arrive, so they only have to settle within the cycle.
set_output_delay -clock clk 0.0 {*}$reference [get_ports {charge discharge az_pre az_inv}]

# Asynchronous inputs
set_input_delay -clock clk 0.0 [get_ports {trip rst_n}]
# trip enters a two-flop synchroniser and rst_n acts at any time, so only their wire and buffers are bounded.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {trip rst_n}]
# Neither has a hold relation to clk.
set_false_path -hold -from [get_ports {trip rst_n}]
