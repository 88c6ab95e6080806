# ============================================================================
# timing.tcl  worst slack of the routed register per corner
# ============================================================================
foreach name {VQ_ODB VQ_SDC VQ_SLOW_LIB VQ_FAST_LIB VQ_RCX_RULES VQ_TIMING_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set out $::env(VQ_TIMING_DIR)

# Corners and layout
define_corners slow fast
read_liberty -corner slow $::env(VQ_SLOW_LIB)
read_liberty -corner fast $::env(VQ_FAST_LIB)
read_db $::env(VQ_ODB)

# Parasitics
# One extraction model serves both corners, so its RC is scaled 11% up for
# slow and 11% down for fast. adjust_rc scales from the extracted values.
define_process_corner -ext_model_index 0 X
foreach {corner factor} {slow 1.11 fast 0.89} {
  extract_parasitics -ext_model_file $::env(VQ_RCX_RULES)
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $out/$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $out/$corner.spef
}

# Constraints as committed, with the built tree
set ::clock_tree_built 1
source $::env(VQ_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again here so that the figures
# never depend on the SDC keeping them.
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late  1.05

# Reports
report_checks -path_delay max -corner slow -group_path_count 5 > $out/setup_slow.rpt
report_checks -path_delay max -corner fast -group_path_count 5 > $out/setup_fast.rpt
report_checks -path_delay min -corner slow -group_path_count 5 > $out/hold_slow.rpt
report_checks -path_delay min -corner fast -group_path_count 5 > $out/hold_fast.rpt
check_setup -verbose > $out/check_setup.rpt

set slack [open $out/slack.rpt w]
puts $slack "# worst slack in ns, derate 0.95 early and 1.05 late"
foreach corner {slow fast} {
  puts $slack [format "setup_slack_ns %-4s %.4f" $corner [worst_slack -max -corner $corner]]
  puts $slack [format "hold_slack_ns  %-4s %.4f" $corner [worst_slack -min -corner $corner]]
}
close $slack
