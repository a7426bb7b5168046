# Self-test controller reset test in Icarus

package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set scratch ""

# Report a run that could not be made, remove a temporary work folder and exit non-zero.
proc stop {message} {
    puts "ctrl_reset: $message"
    if {$::scratch ne ""} { file delete -force $::scratch }
    exit 1
}

# check the tools: Icarus Verilog 13 or later
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { stop "$tool is not on PATH" }
    catch {exec $tool -V 2>@1} version
    if {![regexp {Icarus Verilog [a-z ]*version (\d+)\.\d+[^\n]*} $version line major] || $major < 13} {
        stop "$tool is not Icarus Verilog 13 or later: [lindex [split $version \n] 0]"
    }
    puts "$tool: $line"
}

# check the sources
set sources {benches/ctrl_reset_tb.sv rtl/caudsm_selftest.sv}
foreach source $sources {
    if {![file readable $source]} { stop "no $source" }
}

# pick the work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join [fileutil::tempdir] ctrl_reset_[pid]]
    set scratch $work
}
file mkdir $work
set image [file join $work ctrl_reset.vvp]

# compile
puts "compiling ctrl_reset_tb into $work"
if {[catch {exec iverilog -g2012 -s ctrl_reset_tb -o $image {*}$sources 2>@1} message]} {
    puts $message
    stop "iverilog failed"
}
if {$message ne ""} { puts $message }
if {![file exists $image]} { stop "iverilog wrote no $image" }

# Run and read every line. The total of wrong outputs must match the FAIL lines' own count,
# and a line of no known form stops the test.
puts "running ctrl_reset_tb"
set checks 0
set wrong 0
set totals {}
set strays {}
set pipe [open [list | vvp -n $image 2>@1]]
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^PASS } $line]} {
        incr checks
    } elseif {[regexp {^FAIL held in reset: } $line]} {
        incr wrong
    } elseif {[regexp {^FAIL } $line]} {
        incr checks
        set seen [regexp -all {st_\w+ ([01xz])/([01])} $line]
        foreach {-> level expected} [regexp -all -inline {st_\w+ ([01xz])/([01])} $line] {
            if {$level ne $expected} { incr wrong }
        }
        if {$seen != 4} { lappend strays $line }
    } elseif {[regexp {^reset test finished: (\d+) checks, (\d+) wrong outputs$} $line -> total_checks total_wrong]} {
        set totals [list $total_checks $total_wrong]
    } else {
        lappend strays $line
    }
}
if {[catch {close $pipe} message]} { stop "vvp failed: $message" }
if {$strays ne ""} { stop "vvp printed [llength $strays] unexpected lines, the first: [lindex $strays 0]" }
if {$totals eq ""} { stop "vvp printed no totals" }
if {$totals ne [list $checks $wrong]} { stop "vvp gave totals $totals against $checks checks and $wrong wrong outputs in its lines" }

if {$scratch ne ""} { file delete -force $scratch }
puts "failures = $wrong"
puts "cases = $checks"
