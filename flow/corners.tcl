# Worst setup and hold slack of the routed design at each corner, with its extracted parasitics
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
	set scene [sta::find_scene $corner]
	set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
	set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
	puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report

foreach corner $::env(CORNERS) {
	report_checks -path_delay min_max -corner $corner -format end
}
