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

# Start every configuration at once, the one with the most planted faults with -j of the cores and
# each other one with a quarter of them, so that the smaller ones run beside the first one's spec
# check and not after it. More jobs than cores costs CPU time (design notes, "CI time").
proc fault_count {config} {
    set channel [open $config]
    set count [regexp -all -line {^\[\[fault\]\]} [read $channel]]
    close $channel
    return $count
}

proc start {config share} {
    global last running
    puts "== signoff run -j $share $config"
    flush stdout
    set last($config) ""
    if {[catch {open [list | signoff run -j $share $config 2>@1]} pipe]} {
        set last($config) "could not run: $pipe"
        return
    }
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list take_line $config $pipe]
    incr running
}

# Print each line behind its configuration's name
proc take_line {config pipe} {
    global last running
    if {[gets $pipe line] >= 0} {
        puts "\[[file rootname [file tail $config]]\] $line"
        flush stdout
        if {[string trim $line] ne ""} { set last($config) [string trim $line] }
        return
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        incr running -1
    }
}

set cores [exec nproc]
set queue {}
foreach config $configs { lappend queue [list [fault_count $config] $config] }
set queue [lmap entry [lsort -integer -decreasing -index 0 $queue] {lindex $entry 1}]
set running 0
set share $cores
foreach config $queue {
    start $config $share
    set share [expr {max(1, $cores/4)}]
}
while {$running > 0} { vwait running }

# the verdict line goes on after its first two words, with the design's name
foreach config $configs {
    puts "== $config: $last($config)"
    if {[regexp {^SIGNOFF (PASS|OPEN)( |$)} $last($config)]} {
        incr passed
    } else {
        incr failed
        lappend misses "$config: $last($config)"
    }
}

foreach miss $misses { puts "miss: $miss" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
