# worst setup and hold slack of the routed bk_ctrl at one corner, 5% derate
read_db $::env(BK_ODB)
read_liberty $::env(BK_LIB)
set ::clock_tree_built 1
read_sdc $::env(BK_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BK_SPEF)
read_spef $::env(BK_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach {check min_max} {setup max hold min} {
  set value [sta::worst_slack_cmd $min_max]
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no constrained $check path"
  }
  puts [format "%s_slack_ns = %.3f" $check [expr { $value * 1e9 }]]
}
