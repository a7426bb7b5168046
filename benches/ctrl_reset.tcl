# Self-test controller reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches icarus.tcl]

set image [icarus::compile ctrl_reset ctrl_reset_tb {benches/ctrl_reset_tb.sv rtl/caudsm_selftest.sv}]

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
    } elseif {[regexp {^FAIL frame after the resets: start bit ([01xz])/1, count (\S+)/(\d+) \(seen/expected\)$} $line]} {
        incr checks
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
if {[catch {close $pipe} message]} { icarus::stop "vvp failed: $message" }
if {$strays ne ""} { icarus::stop "vvp printed [llength $strays] unexpected lines, the first: [lindex $strays 0]" }
if {$totals eq ""} { icarus::stop "vvp printed no totals" }
if {$totals ne [list $checks $wrong]} { icarus::stop "vvp gave totals $totals against $checks checks and $wrong wrong outputs in its lines" }

icarus::finish
puts "failures = $wrong"
puts "cases = $checks"
