# Godwit-clock logic godwit_ctrl: routed timing at one library corner (STA_CORNER slow or fast)
# Run through the flow's `make run`, so that its variables are set. One corner a session: the routed
# design, its extracted parasitics and the project's own SDC, whatever the flow repaired against.
set corner $::env(STA_CORNER)
set report $::env(REPORTS_DIR)/6_sta_$corner.rpt
file delete -force $report

# slow: SS, 0.63 V, 100 C; fast: FF, 0.77 V, 25 C
if { $corner == "slow" } {
  set libs $::env(WC_NLDM_LIB_FILES)
} elseif { $corner == "fast" } {
  set libs $::env(BC_NLDM_LIB_FILES)
} else {
  error "STA_CORNER is $corner, not slow or fast"
}
foreach lib $libs { read_liberty $lib }

read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(GODWIT_SDC)
set_propagated_clock [all_clocks]

# unconstrained endpoints, unclocked registers, loops: each is a failure, not a pass
set clean [check_setup -verbose]
set slew [sta::max_slew_violation_count]
set cap [sta::max_capacitance_violation_count]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}

set fh [open $report w]
puts $fh "# godwit_ctrl routed: 6_final.odb, 6_final.spef, $::env(GODWIT_SDC), corner $corner"
puts $fh [format "setup_slack_ps = %.2f" [worst_slack -max]]
puts $fh [format "hold_slack_ps = %.2f" [worst_slack -min]]
puts $fh "check_setup_clean = $clean"
puts $fh "max_slew_violations = $slew"
puts $fh "max_cap_violations = $cap"
close $fh
puts "wrote $report"
