# ----------------------------------------------------------------------------
# report.tcl  slack and violations of the routed code register
# ----------------------------------------------------------------------------
set root    $::env(CODE_REG_ROOT)
set results $::env(CODE_REG_RESULTS)
set reports $::env(CODE_REG_REPORTS)
set libs    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc figure {name value} {
  puts "FIGURE $name = $value"
}

proc count_lines {path pattern} {
  if {![file exists $path]} {
    error "$path is missing"
  }
  set handle [open $path]
  set count 0
  while {[gets $handle line] >= 0} {
    if {[regexp -- $pattern $line]} {
      incr count
    }
  }
  close $handle
  return $count
}

proc metric {path name} {
  if {![file exists $path]} {
    error "$path is missing"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  if {![regexp -- "\"$name\":\\s*(\\d+)" $text -> value]} {
    error "$path holds no $name"
  }
  return $value
}

# ============================================================================
# Design and corners
# ============================================================================
read_db $results/6_final.odb
# The flow repairs against slow and fast. The cold slow view is timed here as
# well, because at 1.60 V the cells can be slower cold than hot.
define_corners slow slow_cold fast
read_liberty -corner slow      $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner slow_cold $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast      $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $root/rtl/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# ============================================================================
# Slack
# ============================================================================
set setup_worst ""
set hold_worst ""
foreach corner {slow slow_cold fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  figure setup_slack_${corner}_ns [format %.4f $setup]
  figure hold_slack_${corner}_ns  [format %.4f $hold]
  if {$setup_worst eq "" || $setup < $setup_worst} { set setup_worst $setup }
  if {$hold_worst eq ""  || $hold < $hold_worst}   { set hold_worst $hold }
}
figure setup_slack_ns [format %.4f $setup_worst]
figure hold_slack_ns  [format %.4f $hold_worst]

# ============================================================================
# Violations
# ============================================================================
# The router's last count, or its marker report where that holds more, and
# one <value> per item of the KLayout DRC.
set route [metric $::env(CODE_REG_LOGS)/5_2_route.json detailedroute__route__drc_errors]
set markers [count_lines $reports/5_route_drc.rpt {violation type}]
if {$markers > $route} {
  set route $markers
}
set drc   [count_lines $reports/6_drc.lyrdb {<value>}]
set antenna [check_antennas -verbose]
figure route_violations   $route
figure drc_violations     $drc
figure antenna_violations $antenna
figure violations [expr {$route + $drc + $antenna}]

# Slew, capacitance and fanout limits from the flow's own final report,
# printed apart from the layout's count. The same counts taken in this
# session crashed openroad.
set electrical 0
foreach kind {slew fanout cap} {
  set found [count_lines $reports/6_finish.rpt "^max $kind violation count \\d+$"]
  if {$found != 1} {
    error "6_finish.rpt holds $found max $kind counts"
  }
  set handle [open $reports/6_finish.rpt]
  regexp -line -- "^max $kind violation count (\\d+)$" [read $handle] -> count
  close $handle
  incr electrical $count
}
figure electrical_violations $electrical
