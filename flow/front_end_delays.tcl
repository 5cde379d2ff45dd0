# Routed delays from the clk and SW ports into each channel's hit and hit-sampling registers
# and to its CHARGE port, one corner

read_liberty $::env(FRONT_END_LIB)
read_verilog $::env(FRONT_END_RESULTS)/6_final.v
link_design gavrel_pingpong
read_spef $::env(FRONT_END_RESULTS)/6_final.spef

create_clock -name clk -period 10 [get_ports clk]
create_clock -name sw -period 10 [get_ports sw]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [get_ports {clk sw}]
# CHARGE is constrained only so that its paths are timed.
set_output_delay 0 -clock clk [get_ports {charge_a charge_b}]

# Pin properties read before any search crash this OpenSTA, so one search runs first.
find_timing_paths -path_delay min_max

proc register_pin { register pin } {
  set found [get_pins -quiet "${register}\$_DFF*/$pin"]
  if { [llength $found] != 1 } {
    error "expected one $register register with a $pin pin, found [llength $found]"
  }
  return $found
}

# Data arrival of the worst path, in ns from the edge of SW or clk that starts it
proc path_arrival { name start delay args } {
  set path [lindex [find_timing_paths -path_delay $delay {*}$args] 0]
  if { $path == "" } {
    error "no path for $name"
  }
  puts "delay $name [format %.6f [expr {[$path data_arrival_time] * 1e9 - $start}]]"
}

# The falling edge of SW is the hit of channel B, and its clock edge comes half a period in.
# Channel B's hit flip-flop sits behind an inverter, or is a falling-edge one.
foreach {channel edge start} {a rise 0.0 b fall 5.0} {
  set prefix channel_$channel
  puts "delay clk_hit_sampled_clk_$channel [get_property [register_pin $prefix.hit_sampled CLK] arrival_max_rise]"
  puts "delay clk_seen_sampled_clk_$channel [get_property [register_pin $prefix.seen_sampled CLK] arrival_max_rise]"
  set hit_pin CLK
  set pin_edge rise
  if { [llength [get_pins -quiet "$prefix.hit_seen\$_DFF*/CLK_N"]] == 1 } {
    set hit_pin CLK_N
    set pin_edge fall
  }
  set arrival [get_property [register_pin $prefix.hit_seen $hit_pin] arrival_max_$pin_edge]
  puts "delay sw_hit_seen_clk_$channel [format %.6f [expr {$arrival - $start}]]"
  path_arrival sw_hit_sampled_d_$channel $start min -${edge}_from [get_ports sw] \
    -to [register_pin $prefix.hit_sampled D]
  path_arrival sw_seen_sampled_d_$channel $start max -${pin_edge}_from [register_pin $prefix.hit_seen $hit_pin] \
    -rise_to [register_pin $prefix.seen_sampled D]
  path_arrival sw_charge_$channel $start max -${edge}_from [get_clocks sw] -rise_to [get_ports charge_$channel]
  path_arrival clk_charge_$channel 0.0 max -rise_from [get_clocks clk] -fall_to [get_ports charge_$channel]
}
