# Repair after the tree, with the port delays counted from it

set ::clock_tree_built 1
read_sdc $::env(GAVREL_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after repair failed: $message"
}
check_placement -verbose
estimate_parasitics -placement
