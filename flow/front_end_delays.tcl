# Routed delays from the clk and hit ports into the hit and hit-sampling registers, one corner

read_liberty $::env(FRONT_END_LIB)
read_verilog $::env(FRONT_END_RESULTS)/6_final.v
link_design gavrel_control
read_spef $::env(FRONT_END_RESULTS)/6_final.spef

create_clock -name clk -period 10 [get_ports clk]
create_clock -name hit -period 10 [get_ports hit]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [get_ports {clk hit}]

# Pin properties read before any search crash this OpenSTA, so one search runs first.
find_timing_paths -path_delay min_max

proc register_pin { register pin } {
  set found [get_pins -quiet "${register}\$_DFF_*/$pin"]
  if { [llength $found] != 1 } {
    error "expected one $register register with a $pin pin, found [llength $found]"
  }
  return $found
}

proc pin_arrival { name register pin } {
  puts "delay $name [get_property [register_pin $register $pin] arrival_max_rise]"
}

proc path_arrival { name delay from to } {
  set path [lindex [find_timing_paths -path_delay $delay -rise_from $from -rise_to $to] 0]
  if { $path == "" } {
    error "no path for $name"
  }
  puts "delay $name [sta::format_time [$path data_arrival_time] 6]"
}

# Clock pins
pin_arrival clk_hit_sampled_clk hit_sampled CLK
pin_arrival clk_seen_sampled_clk seen_sampled CLK
pin_arrival hit_hit_seen_clk hit_seen CLK

# Data pins
path_arrival hit_hit_sampled_d min [get_ports hit] [register_pin hit_sampled D]
path_arrival hit_seen_sampled_d max [register_pin hit_seen CLK] [register_pin seen_sampled D]
