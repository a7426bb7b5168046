# CPU time of each simulation run

set usage "usage: tclsh scripts/run_cost.tcl watch PID OUT.csv
       tclsh scripts/run_cost.tcl table IN.csv"

# Split one /proc stat line into the start time and the user plus system ticks
proc stat_ticks {text} {
    if {![regexp {^\d+ \((.*)\) (.*)$} $text -> name rest]} { return "" }
    set fields [split $rest " "]
    # utime, stime and starttime are fields 14, 15 and 22 of the whole line
    list [lindex $fields 19] [expr {[lindex $fields 11] + [lindex $fields 12]}]
}

# Run folder of a process: signoff's .../spec/BENCH/RUN, from its cwd, SIGNOFF_DIR or arguments
proc run_folder {pid} {
    set places {}
    catch { lappend places [file readlink /proc/$pid/cwd] }
    foreach part {environ cmdline} {
        catch {
            set channel [open /proc/$pid/$part]
            fconfigure $channel -translation binary
            lappend places {*}[split [read $channel] \0]
            close $channel
        }
    }
    foreach place $places {
        if {[regexp {(/[^ ]*/signoff/[^ ]*?/spec/[^/ ]+/[^/ ]+)} $place -> folder]} { return $folder }
    }
    return ""
}

# A process that has ended but not been reaped yet counts as ended
proc alive {pid} {
    if {[catch {open /proc/$pid/stat} channel]} { return 0 }
    set text [read $channel]
    close $channel
    expr {![regexp {^\d+ \(.*\) [ZX] } $text]}
}

# Poll every process once a second until PID ends, keeping each one's last tick count
proc watch {pid out} {
    set hertz 100
    catch { set hertz [exec getconf CLK_TCK] }
    array set ticks {}
    array set folder {}
    while {[alive $pid]} {
        foreach path [glob -nocomplain /proc/\[0-9\]*] {
            set child [file tail $path]
            if {[catch {set channel [open $path/stat]}]} { continue }
            catch { set text [read $channel] }
            close $channel
            set parsed [stat_ticks $text]
            if {$parsed eq ""} { continue }

            # pids come round again in a long run, so a process is its pid and start time
            set process $child:[lindex $parsed 0]
            if {![info exists folder($process)]} {
                set folder($process) [run_folder $child]
            }
            if {$folder($process) eq ""} { continue }
            set ticks($process) [lindex $parsed 1]
        }
        after 1000
    }

    # Sum the processes of each run
    array set seconds {}
    array set count {}
    foreach process [array names ticks] {
        set key $folder($process)
        if {![info exists seconds($key)]} { set seconds($key) 0.0; set count($key) 0 }
        set seconds($key) [expr {$seconds($key) + double($ticks($process)) / $hertz}]
        incr count($key)
    }
    set channel [open $out w]
    puts $channel "run,cpu_s,processes"
    foreach key [lsort [array names seconds]] {
        puts $channel [format "%s,%.1f,%d" $key $seconds($key) $count($key)]
    }
    close $channel
    puts "run_cost: [array size seconds] runs written to $out"
}

# Table of bench, runs, CPU seconds a run and total, by configuration and phase
proc table {in} {
    set channel [open $in]
    gets $channel header
    if {$header ne "run,cpu_s,processes"} { error "$in is not a run_cost file" }
    array set runs {}
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] run seconds
        if {![string is double -strict $seconds]} { error "$in: unreadable line '$line'" }
        if {![regexp {/signoff/([^/]+)/.*?spec/([^/]+)/([^/]+)$} $run -> config bench corner]} {
            error "$in: unreadable run '$run'"
        }
        set phase spec
        regexp {/faults?/([^/]+)/} $run -> phase
        lappend runs($config|$phase|$bench) $seconds
    }
    close $channel
    puts "| configuration | phase | bench | runs | CPU s a run | total CPU min |"
    puts "|---|---|---|---|---|---|"
    set sum 0.0
    foreach key [lsort [array names runs]] {
        lassign [split $key |] config phase bench
        set values [lsort -real $runs($key)]
        set total [::tcl::mathop::+ {*}$values]
        set sum [expr {$sum + $total}]
        set spread [format "%.0f" [lindex $values 0]]
        if {[llength $values] > 1} { append spread [format " to %.0f" [lindex $values end]] }
        puts [format "| %s | %s | %s | %d | %s | %.1f |" $config $phase $bench [llength $values] $spread [expr {$total/60}]]
    }
    puts [format "| all | | | | | %.1f |" [expr {$sum/60}]]
}

switch -- [lindex $argv 0] {
    watch {
        if {[llength $argv] != 3} { puts stderr $usage; exit 2 }
        watch [lindex $argv 1] [lindex $argv 2]
    }
    table {
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        table [lindex $argv 1]
    }
    default { puts stderr $usage; exit 2 }
}
