# Self-test controller bench in Icarus

package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set scratch ""

# Report a run that could not be made, remove a temporary work folder and exit non-zero.
proc stop {message} {
    puts "ctrl_bench: $message"
    if {$::scratch ne ""} { file delete -force $::scratch }
    exit 1
}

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
    if {[catch {close $pipe} message]} { stop "$label failed: $message" }
    if {$strays ne ""} { stop "$label printed [llength $strays] unexpected lines, the first: [lindex $strays 0]" }
    if {$totals eq ""} { stop "$label printed no totals" }
    if {$totals ne [list [expr {$passed + $failed}] $failed]} {
        stop "$label gave totals $totals against $passed passed and $failed failed lines"
    }
    return $totals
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
set sources {benches/ctrl_bench_tb.sv model/caudsm_model.sv rtl/caudsm_selftest.sv}
foreach source $sources {
    if {![file readable $source]} { stop "no $source" }
}

# pick the work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join [fileutil::tempdir] ctrl_bench_[pid]]
    set scratch $work
}
file mkdir $work
set image [file join $work ctrl_bench.vvp]

# compile
puts "compiling ctrl_bench_tb into $work"
if {[catch {exec iverilog -g2012 -s ctrl_bench_tb -o $image {*}$sources 2>@1} message]} {
    puts $message
    stop "iverilog failed"
}
if {$message ne ""} { puts $message }
if {![file exists $image]} { stop "iverilog wrote no $image" }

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

if {$scratch ne ""} { file delete -force $scratch }
puts "failures = $failures"
puts "cases = $cases"
