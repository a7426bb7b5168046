# Self-test controller flow

set started [clock milliseconds]
set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow caudsm_selftest.mk]
set corner_script [file join $root flow corner_slack.tcl]

proc elapsed {} {
  return [expr {([clock milliseconds] - $::started) / 1000}]
}

proc progress {message} {
  puts "ctrl_flow: $message ([elapsed] s)"
  flush stdout
}

proc fail {message} {
  puts stderr "ctrl_flow: FAILED: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} { fail "missing $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc number {value what} {
  if {![string is double -strict $value]} { fail "cannot read $what from '$value'" }
  return $value
}

# Check the tools and the kit
foreach tool {make yosys openroad klayout nproc} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set flow_home [file normalize $env(FLOW_HOME)]
foreach path [list $flow_home/Makefile $config $corner_script $root/rtl/caudsm_selftest.sv] {
  if {![file isfile $path]} { fail "missing $path" }
}

# Choose the work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file normalize $env(SIGNOFF_DIR)]
} else {
  set work [file join $root build ctrl_flow]
}
file mkdir $work
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}
cd $work

# Keep the flow on one or two cores
set cores [expr {min(2, [exec nproc])}]

# Run make in the work folder. Drop the flags of a make that started this script, because its job
# server is not ours.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
set make_args [list -f $flow_home/Makefile FLOW_HOME=$flow_home DESIGN_CONFIG=$config \
  WORK_HOME=$work NUM_CORES=$cores]

proc run_make {log_name args} {
  set log [open [file join $::work $log_name] w]
  set pipe [open |[list make {*}$::make_args {*}$args 2>@1] r]
  set output {}
  while {[gets $pipe line] >= 0} {
    puts $log $line
    lappend output $line
    if {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> script stage]} {
      progress "stage $stage ($script)"
    } elseif {[regexp {scripts/synth\.sh \S+/(\S+)\.tcl} $line -> script]} {
      progress "synthesis ($script)"
    }
  }
  close $log
  if {[catch {close $pipe} message]} {
    puts stderr [join [lrange $output end-25 end] \n]
    fail "make $args stopped: $message (log in [file join $::work $log_name])"
  }
  return $output
}

# Locate the flow's folders
set folders {}
foreach line [run_make flow_dirs.log -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR] {
  if {[regexp {^(RESULTS_DIR|REPORTS_DIR|LOG_DIR): (\S+)$} $line -> name path]} {
    dict set folders $name $path
  }
}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR} {
  if {![dict exists $folders $name]} { fail "make printed no $name" }
}
set results [dict get $folders RESULTS_DIR]
set reports [dict get $folders REPORTS_DIR]
set logs [dict get $folders LOG_DIR]

# Run synthesis to the finished layout
progress "ORFS on sky130hd, NUM_CORES $cores, work folder $work"
run_make flow.log finish
foreach file {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
  if {![file isfile [file join $results $file]]} { fail "the flow wrote no $file" }
}

# Time each corner on the finished design
progress "timing each corner on 6_final.odb"
set timing {}
set corner_lines [run_make corner_slack.log RUN_SCRIPT=$corner_script \
  RUN_LOG_NAME_STEM=7_corner_slack run]
foreach line $corner_lines {
  if {[regexp {^corner_slack clock (\S+) period_ns (\S+)$} $line -> clock period]} {
    dict set timing clocks $clock [number $period "the period of $clock"]
  } elseif {[regexp {^corner_slack corner (\S+) setup_ns (\S+) hold_ns (\S+)$} $line \
      -> corner setup hold]} {
    dict set timing $corner setup [number $setup "the $corner setup slack"]
    dict set timing $corner hold [number $hold "the $corner hold slack"]
  }
}

# Read the clock period
if {![dict exists $timing clocks] || [dict keys [dict get $timing clocks]] ne "clk"} {
  fail "the timing does not have clk as its one clock"
}
set period [dict get $timing clocks clk]

# Read the derate from the final SDC
set early {}
set late {}
foreach line [split [read_text [file join $results 6_final.sdc]] \n] {
  if {![regexp {^\s*set_timing_derate\s+(.*)$} $line -> arguments]} continue
  if {![regexp {^-(early|late)\s+(\S+)$} [string trim $arguments] -> side value]} {
    fail "derate applies to only part of the design: $line"
  }
  lappend $side [number $value "the $side derate"]
}
if {$early eq "" || $late eq ""} { fail "the final SDC has no early and late derate" }
set early_pct [expr {100.0 * (1.0 - [tcl::mathfunc::max {*}$early])}]
set late_pct [expr {100.0 * ([tcl::mathfunc::min {*}$late] - 1.0)}]
set derate [expr {min($early_pct, $late_pct)}]

# Count the routing violations
set drc_text [read_text [file join $reports 5_route_drc.rpt]]
set drc_count [regexp -all -line {^violation type:} $drc_text]
set route_log [read_text [file join $logs 5_2_route.log]]
set drc_lines [regexp -all -inline -line \
  {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $route_log]
if {$drc_lines eq ""} { fail "5_2_route.log gives no violation count" }
set drc_logged [lindex $drc_lines end]
if {$drc_logged != $drc_count} {
  fail "5_route_drc.rpt lists $drc_count violations, 5_2_route.log ends with $drc_logged"
}

# Count the antenna violations of the last check after detailed routing
set antenna_text [read_text [file join $reports drt_antennas.log]]
set net_lines [regexp -all -inline -line \
  {\[INFO ANT-0002\] Found (\d+) net violations\.} $route_log]
set pin_lines [regexp -all -inline -line \
  {\[INFO ANT-0001\] Found (\d+) pin violations\.} $route_log]
if {$net_lines eq "" || $pin_lines eq ""} { fail "5_2_route.log gives no antenna count" }
set antenna_nets [lindex $net_lines end]
set antenna_pins [lindex $pin_lines end]
if {$antenna_nets == 0 && ($antenna_pins != 0 || [string trim $antenna_text] ne "")} {
  fail "5_2_route.log counts no antenna net but $antenna_pins pins, or drt_antennas.log lists some"
}

# Read the slack at each corner
foreach corner {slow fast} {
  foreach check {setup hold} {
    if {![dict exists $timing $corner $check]} { fail "no $check slack for the $corner corner" }
    if {abs([dict get $timing $corner $check]) > 1e3} {
      fail "no constrained $check path at the $corner corner"
    }
  }
}

# Compare with the flow's own worst slack over both corners
set finish [read_text [file join $reports 6_finish.rpt]]
if {![regexp -line {^worst slack max (\S+)$} $finish -> flow_setup]} {
  fail "6_finish.rpt has no worst setup slack"
}
set metrics [read_text [file join $logs 6_report.json]]
if {![regexp {"finish__timing__hold__ws":\s*([^,\s\}]+)} $metrics -> flow_hold]} {
  fail "6_report.json has no worst hold slack"
}
set flow_slack [list setup [number $flow_setup "6_finish.rpt"] hold [number $flow_hold "6_report.json"]]
foreach {check flow_value} $flow_slack {
  set worst [expr {min([dict get $timing slow $check], [dict get $timing fast $check])}]
  if {abs($worst - $flow_value) > 0.01} {
    fail "worst $check slack $worst ns over the corners, the flow reports $flow_value ns"
  }
}
progress "done"

# Print the figures
puts [format "clock_period_ns = %g" $period]
puts [format "derate_pct = %.2f" $derate]
puts "route_drc_violations = $drc_count"
puts "antenna_violations = $antenna_nets"
foreach corner {slow fast} {
  foreach check {setup hold} {
    puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $timing $corner $check]]
  }
}
puts "ctrl_flow: run time [elapsed] s"
