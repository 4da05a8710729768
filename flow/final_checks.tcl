# SLACK AT EACH CORNER
# The flow's own worst-slack metrics merge the corners, so each corner's paths are reported apart.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $slack_report
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -digits 4 >> $slack_report
}

# UNROUTED NETS
# Each unrouted net is named in a warning (ODB-0232) in this step's log.
log_cmd design_is_routed -verbose
