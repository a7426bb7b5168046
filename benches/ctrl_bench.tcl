# Self-test controller bench in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches icarus.tcl]

# Run vvp with the given plusargs, echo its lines and return {checks failed}. A run that exits
# non-zero, prints a line of no known form or gives totals that disagree with its lines stops here.
proc run_bench {image plusargs} {
    set passed 0
    set failed 0
    set totals {}
    set strays {}
    set label [string trim "vvp $plusargs"]
    set pipe [open [list | vvp -n $image {*}$plusargs 2>@1]]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^PASS } $line]} {
            incr passed
        } elseif {[regexp {^FAIL } $line]} {
            incr failed
        } elseif {[regexp {^bench finished: (\d+) checks, (\d+) failed$} $line -> checks failures]} {
            set totals [list $checks $failures]
        } elseif {![regexp {^case } $line]} {
            lappend strays $line
        }
    }
    if {[catch {close $pipe} message]} { icarus::stop "$label failed: $message" }
    if {$strays ne ""} { icarus::stop "$label printed [llength $strays] unexpected lines, the first: [lindex $strays 0]" }
    if {$totals eq ""} { icarus::stop "$label printed no totals" }
    if {$totals ne [list [expr {$passed + $failed}] $failed]} {
        icarus::stop "$label gave totals $totals against $passed passed and $failed failed lines"
    }
    return $totals
}

set image [icarus::compile ctrl_bench ctrl_bench_tb {benches/ctrl_bench_tb.sv model/caudsm_model.sv rtl/caudsm_selftest.sv}]

# Run the directed cases and the model at its ideal defaults, then the model alone with an int1
# offset that moves its count.
set cases 0
set failures 0
foreach plusargs {{} {+model_only +offset1=0.03}} {
    puts "running ctrl_bench_tb [expr {$plusargs eq "" ? "with no plusargs" : $plusargs}]"
    lassign [run_bench $image $plusargs] checks failed
    incr cases $checks
    incr failures $failed
}

icarus::finish
puts "failures = $failures"
puts "cases = $cases"
