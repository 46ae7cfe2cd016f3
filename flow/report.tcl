# ============================================================================
# report.tcl  Worst slack of the routed control at each corner
# ============================================================================
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SOKVAR_SDC)
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# unconstrained endpoints, listed in the log
check_setup -verbose -unconstrained_endpoints

foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "slack setup $corner [sta::worst_slack_scene $scene max]"
  puts "slack hold $corner [sta::worst_slack_scene $scene min]"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
}
