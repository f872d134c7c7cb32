# ---------------------------------------------------------------------------
# slack.tcl   worst slack of the routed sar_trim at one corner
# ---------------------------------------------------------------------------

# Design at one corner
foreach library $::env(CORNER_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Reports for the log
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 4

# Figures
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {![string is double -strict $slack] || abs($slack) > 1e9} {
    error "no finite $side slack at $::env(CORNER_NAME): $slack"
  }
  puts [format "%s = %.4f" $name $slack]
}
