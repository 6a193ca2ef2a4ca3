# Route and slack figures of the routed tha_control, one part a session
proc fail { message } {
  puts stderr "report: $message"
  exit 1
}

proc must_exist { path } {
  if { ![file readable $path] } {
    fail "missing $path"
  }
}

proc setting { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    fail "$name is not set"
  }
  return $::env($name)
}

proc captured { command } {
  sta::redirect_string_begin
  set code [catch { uplevel 1 $command } message]
  set text [sta::redirect_string_end]
  if { $code } {
    fail "$command: $message"
  }
  return $text
}

# The router's report holds one "violation type" line per violation of its last
# pass, and we check that count against the last count in its log.
proc route_violations { reports logs } {
  set report $reports/5_route_drc.rpt
  set log $logs/5_2_route.log
  must_exist $report
  must_exist $log

  set handle [open $report]
  set listed [regexp -all -line {^\s*violation type:} [read $handle]]
  close $handle

  set handle [open $log]
  set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $handle]]
  close $handle
  if { [llength $counts] == 0 } {
    fail "no violation count in $log"
  }
  set logged [lindex $counts end]
  if { $logged != $listed } {
    fail "$log ends with $logged violations, $report lists $listed"
  }
  return $listed
}

proc finite { value } {
  return [expr { [string is double -strict $value] && abs($value) < 1e6 }]
}

set part [setting REPORT_PART]
if { $part ni {drc route slow fast} } {
  fail "unknown part $part"
}

# detailed-route count alone, from the files (plain Tcl)
if { $part eq "drc" } {
  set drc [route_violations [setting REPORT_REPORTS] [setting REPORT_LOGS]]
  puts "route_drc_violations = $drc"
  exit 0
}

set results [setting REPORT_RESULTS]
must_exist $results/6_final.odb

# detailed-route and antenna violations of the final route
if { $part eq "route" } {
  set drc [route_violations [setting REPORT_REPORTS] [setting REPORT_LOGS]]
  read_db $results/6_final.odb
  if { ![design_is_routed] } {
    fail "the design has unrouted nets"
  }
  set antennas [check_antennas]
  puts "detailed-route violations $drc, antenna violations $antennas"
  puts "route_violations = [expr { $drc + $antennas }]"
  exit 0
}

# one Liberty corner loaded at a time, as the platform names them
set platform [setting FLOW_HOME]/platforms/ihp-sg13g2/lib
switch -- $part {
  slow { set liberty $platform/sg13g2_stdcell_slow_1p08V_125C.lib }
  fast { set liberty $platform/sg13g2_stdcell_fast_1p32V_m40C.lib }
}
foreach path [list $liberty $results/6_final.spef flow/tha_control.sdc] {
  must_exist $path
}

read_liberty $liberty
read_db $results/6_final.odb
read_sdc flow/tha_control.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

# parasitics on every driver
set annotation [captured { report_parasitic_annotation }]
puts $annotation
if { ![regexp {Found 0 unannotated drivers} $annotation]
     || ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  fail "parasitics are missing on some nets"
}

# clocks, loops and endpoints
set problems [captured { check_setup -verbose -no_clock -loops -generated_clocks \
  -multiple_clock }]
if { [string trim $problems] ne "" } {
  puts $problems
  fail "check_setup found unclocked pins, loops or clock problems"
}

# check_setup also lists a setup-check pin that only a max delay from an unclocked
# input reaches (the clock gate's enable), so we let such a pin pass when it carries
# a finite max slack and flag every other.
set unconstrained [captured { check_setup -verbose -unconstrained_endpoints }]
foreach line [split $unconstrained "\n"] {
  if { [regexp {^Warning: There (is|are) (\d+) unconstrained} $line]
       || [string trim $line] eq "" } {
    continue
  }
  if { ![regexp {^\s+(\S+)$} $line -> name] } {
    fail "unread line from check_setup: $line"
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" || ![finite [get_property $pin slack_max]] } {
    fail "unconstrained endpoint $name"
  }
  puts "$name is timed by a max delay alone: slack\
    [format %.3f [get_property $pin slack_max]] ns"
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# worst of setup and hold
set worst {}
foreach delay {max min} {
  set slack [sta::worst_slack -$delay]
  if { ![finite $slack] } {
    fail "no constrained $delay path at $part"
  }
  puts "worst $delay slack at $part: [format %.3f $slack] ns"
  lappend worst $slack
}
puts "slack_${part}_ns = [format %.4f [tcl::mathfunc::min {*}$worst]]"
