# ============================================================================
# sta.tcl: routed encoder timing at one corner
# ============================================================================
set corner $::env(ENCODER_CORNER)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
read_liberty $::env(ENCODER_LIB)
read_db      $::env(ENCODER_ODB)
read_spef    $::env(ENCODER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)

# The SDC's set_load is timed wrongly until the parasitics are read again
read_spef $::env(ENCODER_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Constraint coverage
# ----------------------------------------------------------------------------
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
foreach {check side} {setup max hold min} {
  puts "== worst $check path"
  report_checks -path_delay $side -format full_clock_expanded -fields {slew cap fanout} -digits 3
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach {check side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {$slack > 1e20} { error "no $check path is timed at $corner" }
  puts [format "corner_%s_%s_slack_ns %.4f" $corner $check [sta::time_sta_ui $slack]]
}
