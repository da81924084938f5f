# After the final report (parasitics from OpenRCX loaded): the worst setup and
# hold slack at each corner and the number of signal nets that have two pins
# or more and no routed wire, written to 6_flow_figures.rpt beside the flow's
# own reports.
set out [open $::env(REPORTS_DIR)/6_flow_figures.rpt w]
foreach corner $::env(CORNERS) {
  puts $out [format "corner %s setup_ws %.4f hold_ws %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
set nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr nets
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $out "signal_nets $nets unrouted $unrouted"
close $out
