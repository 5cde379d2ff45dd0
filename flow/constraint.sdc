# Gavrel two-channel control on the 100 MHz controller clock
current_design gavrel_pingpong

set period 10.0

# Clocks
# SW clocks channel A's hit flip-flop on its rising edge and channel B's on its falling edge.
create_clock -name clk -period $period [get_ports clk]
create_clock -name sw -period $period [get_ports sw]
create_clock -name trip_a -period $period [get_ports trip_a]
create_clock -name trip_b -period $period [get_ports trip_b]
# Both hit_sampled registers take SW on purpose, and a transistor-level bench judges their
# aperture. Each trip_seen is clocked by its comparator at any time in the discharge, and the
# control only reads TRIP through its synchroniser, so none of these edges has a timing
# relation to clk.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks sw] \
  -group [get_clocks trip_a] -group [get_clocks trip_b]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# CHARGE, DISCHARGE and the auto-zero lines drive gates in the cores and comparators across
# some 100 um of wire. The codes and flags go to a kit buffer in front of the controller.
set analog_ports [get_ports {charge_* discharge_* az_pre_* az_inv_*}]
set digital_ports [get_ports {code_a[*] code_b[*] valid_* ready_* overflow_*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 $analog_ports
set_load 0.01 $digital_ports

# Port reference
# The controller's registers hang on a tree like ours, so once our tree is built the port
# delays count from the clock pin of channel A's hit-sampling register instead of from the
# clk port.
set reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  set reference [list -reference_pin [get_pins {channel_a.hit_sampled$_DFF_*/CLK}]]
}

# Synchronous ports
# refresh and the code side are the controller's own logic on the same clock. The 2 ns output
# delay leaves the controller its wire and setup time.
set_input_delay -clock clk -max 3.0 {*}$reference [get_ports refresh]
set_input_delay -clock clk -min 0.3 {*}$reference [get_ports refresh]
set_output_delay -clock clk -max 2.0 {*}$reference $digital_ports
set_output_delay -clock clk -min 0.0 {*}$reference $digital_ports

# The analog blocks act on these as they arrive, so they only have to settle within the cycle.
set_output_delay -clock clk 0.0 {*}$reference $analog_ports

# Asynchronous inputs
set_input_delay -clock clk 0.0 [get_ports {trip_a trip_b rst_n}]
# TRIP enters a two-flop synchroniser and rst_n acts at any time, so only their wire and buffers are bounded.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {trip_a trip_b rst_n}]
# Neither has a hold relation to clk.
set_false_path -hold -from [get_ports {trip_a trip_b rst_n}]
