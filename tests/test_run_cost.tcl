# Run-cost tests

source [file join [file dirname [info script]] helpers.tcl]
start_suite cost

set script [file join $root scripts run_cost.tcl]

proc table {text} {
    global script
    exec tclsh $script table [scratch costs.csv $text] 2>@1
}

test cost-1 {runs of a bench add up, whatever their order} -body {
    set rows {/w/build/signoff/caudsm/spec/dc_density/tt,300.0,1 /w/build/signoff/caudsm/spec/dc_density/ff_cold,420.0,1}
    list [table "run,cpu_s,processes\n[join $rows \n]\n"] \
         [table "run,cpu_s,processes\n[join [lreverse $rows] \n]\n"]
} -match glob -result [list "*| caudsm | spec | dc_density | 2 | 300 to 420 | 12.0 |*| all | | | | | 12.0 |" \
                            "*| caudsm | spec | dc_density | 2 | 300 to 420 | 12.0 |*| all | | | | | 12.0 |"]

test cost-2 {a fault's runs are kept apart from the spec check's} -body {
    table "run,cpu_s,processes
/w/build/signoff/caudsm/spec/model_count/tt,60.0,5
/w/build/signoff/caudsm/faults/input_fingers/build/signoff/caudsm/spec/model_count/tt,120.0,5
"
} -match glob -result "*| caudsm | input_fingers | model_count | 1 | 120 | 2.0 |\n| caudsm | spec | model_count | 1 | 60 | 1.0 |\n| all | | | | | 3.0 |"

test cost-3 {a garbled line, a foreign file or a missing file fails} -body {
    list [catch {table "run,cpu_s,processes\n/w/build/signoff/caudsm/spec/power/tt,lots,1\n"} one] \
         [catch {table "name,value\n"} two] \
         [catch {exec tclsh $script table [file join [::tcltest::temporaryDirectory] none.csv] 2>@1}] \
         [catch {table "run,cpu_s,processes\n/w/elsewhere/power/tt,3.0,1\n"} four] \
         [string match "*unreadable line*" $one] [string match "*not a run_cost file*" $two] \
         [string match "*unreadable run*" $four]
} -result {1 1 1 1 1 1 1}

test cost-4 {a busy process in a run folder is charged to that run} -body {
    set folder [file join [::tcltest::temporaryDirectory] signoff cfg spec busy tt]
    file mkdir $folder
    set busy [scratch busy.tcl "set end \[expr {\[clock milliseconds\] + 2500}\]\nwhile {\[clock milliseconds\] < \$end} {}\n"]
    set here [pwd]
    cd $folder
    set child [exec tclsh $busy &]
    cd $here
    set out [file join [::tcltest::temporaryDirectory] watch.csv]
    exec tclsh $script watch $child $out
    set lines [split [string trim [slurp $out]] \n]
    lassign [split [lindex $lines 1] ,] run seconds processes
    list [llength $lines] [string equal $run $folder] [expr {$seconds > 1.0 && $seconds < 3.0}] $processes
} -result {2 1 1 1}

file delete -force [::tcltest::temporaryDirectory]
cleanupTests
