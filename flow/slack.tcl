# Worst setup and hold slack at each corner, on the final extraction

set ::clock_tree_built 1
source $::env(CABER_SDC)

# A load set after the parasitics are read is timed wrongly until they are read again.
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/caber_slack.txt w]
foreach corner $::env(CORNERS) {
    puts $report "setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $report "hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
