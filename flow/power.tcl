# Godwit-clock logic godwit_ctrl: routed power estimate at the typical library corner
# Run through the flow's `make run`, as flow/sta.tcl: the routed design, its extracted parasitics and
# the project's own SDC. Switching from a stated default activity, not from simulation.
set report $::env(REPORTS_DIR)/6_power.rpt
file delete -force $report

# typical: TT, 0.70 V, 25 C
foreach lib $::env(TC_NLDM_LIB_FILES) { read_liberty $lib }

read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(GODWIT_SDC)
# FB at its locked rate, that of REF: the SDC's 800 ps is timing's fastest count
create_clock -name fb -period 4000 [get_ports fb]
set_propagated_clock [all_clocks]

# every data input: a transition in a tenth of the 4 ns cycles, duty 0.5; OpenSTA carries it
# through the flops and gates
set activity 0.1
set_power_activity -input -activity $activity -duty 0.5

report_power -digits 4
lassign [lrange [sta::design_power [sta::cmd_scene]] 0 3] internal switching leakage total

set fh [open $report w]
puts $fh "# godwit_ctrl routed: 6_final.odb, 6_final.spef, $::env(GODWIT_SDC), FB at 4000 ps, TT 0.70 V 25 C"
puts $fh [format "logic_power_uw = %.3f" [expr {1e6 * $total}]]
puts $fh [format "logic_power_internal_uw = %.3f" [expr {1e6 * $internal}]]
puts $fh [format "logic_power_switching_uw = %.3f" [expr {1e6 * $switching}]]
puts $fh [format "logic_power_leakage_uw = %.4f" [expr {1e6 * $leakage}]]
puts $fh [format "logic_power_ref_mhz = %.1f" [expr {1e6 / [get_property [get_clocks ref] period]}]]
puts $fh [format "logic_power_fb_mhz = %.1f" [expr {1e6 / [get_property [get_clocks fb] period]}]]
puts $fh "logic_power_input_activity = $activity"
close $fh
puts "wrote $report"
