set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the tree failed: $message"
}
check_placement -verbose
