# Test runner: script tests, then sign-off of every configuration

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0
set misses {}

# Run the tcltest files, each in its own interpreter, and read their totals
set suites [lsort [glob -nocomplain tests/test_*.tcl]]
if {$suites eq ""} { incr failed; lappend misses "no test files" }
foreach suite $suites {
    puts "== $suite"
    set code [catch {exec tclsh $suite 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} { incr failed $skip; lappend misses "$suite: $skip skipped" }
    } else {
        incr failed
        lappend misses "$suite: no totals (exit $code)"
    }
}

# Sign off each configuration; OPEN (all failures pending) or PASS is a pass
puts "== pending list (signoff/pending)"
if {[file readable signoff/pending]} {
    set channel [open signoff/pending]
    puts [read $channel]
    close $channel
} else {
    puts "no signoff/pending"
}
set configs {}
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $config]} { lappend configs $config }
}
if {$configs eq ""} { incr failed; lappend misses "no sign-off configuration" }
foreach config $configs {
    puts "== signoff run $config"
    set last ""
    if {[catch {
        set pipe [open [list | signoff run $config 2>@1]]
        while {[gets $pipe line] >= 0} {
            puts $line
            flush stdout
            if {[string trim $line] ne ""} { set last [string trim $line] }
        }
        catch {close $pipe}
    } message]} {
        set last "could not run: $message"
    }
    # the verdict line goes on after its first two words, with the design's name
    if {[regexp {^SIGNOFF (PASS|OPEN)( |$)} $last]} {
        incr passed
    } else {
        incr failed
        lappend misses "$config: $last"
    }
}

foreach miss $misses { puts "miss: $miss" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
