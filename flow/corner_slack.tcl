# Run by the flow at the end of its final report (POST_FINAL_REPORT_TCL), on the routed design with the
# extracted parasitics and the constraints' derates: the worst setup and hold slack at each corner, in ns,
# one line each ("setup slow -0.1234"), for scripts/flow_figures.py.
set rpt [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set f [open $rpt w]
foreach corner $::env(CORNERS) {
  puts $f [format "setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $f [format "hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $f
