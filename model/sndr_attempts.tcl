# SNDR attempts on the model

source [file join [file dirname [info script]] blocks.tcl]
source [file join $blocks::root scripts spectrum.tcl]

set usage "usage: tclsh model/sndr_attempts.tcl tones FOLDER
       tclsh model/sndr_attempts.tcl noise RUN_LOG POWER_SCALE FOLDER"

# The model's plusargs, as model_sndr prints them in its log
set model_keys {vref cs1_cint1 c2a_cint2 c2b_cint2 cp1_cint1 cp2_cint2 beta1 beta2 gain1 gain2
    tau1_ph2 tau1_ph1 tau2_ph2 slew1 slew2 t_integrate t_sample tau_in swing1 swing2
    offset1 offset_cmp noise1 noise2 dout_delay}

# The bench's tone and FFT
set points 32768
set bench_bin 127
set amplitude 0.45
set dither 1e-7

# Run tb_sndr with the given lanes and return each lane's SNDR
proc lane_sndr {params bin seeds run_seed} {
    global points amplitude dither
    set folder [blocks::folder]
    for {set lane 0} {$lane < $seeds} {incr lane} {
        dict set params seed$lane [expr {$seeds * $run_seed + $lane + 1}]
    }
    dict set params frequency_hz [expr {$bin * 16e6 / $points}]
    dict set params amplitude $amplitude
    dict set params points $points
    dict set params dither $dither
    dict set params bits [file join $folder bits]
    set output [blocks::run_model model/tb_sndr.sv $params {} [list -Ptb_sndr.SEEDS=$seeds]]
    if {![regexp {lanes_written = ([0-9]+)} $output -> lanes] || $lanes != 2 * $seeds} {
        error "model wrote no bits for every lane: $output"
    }
    set result {}
    for {set lane 0} {$lane < 2 * $seeds} {incr lane} {
        set samples [spectrum::read_bits [file join $folder bits_$lane.txt] 0 $points]
        lappend result [dict get [spectrum::measure $samples $bin] sndr_db]
    }
    return $result
}

# Read the model's parameters from a model_sndr log, every one of them required
proc read_params {path} {
    global model_keys
    if {[catch {open $path} channel]} { error "cannot read $path: $channel" }
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach key $model_keys {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path has no number for $key"
        }
        dict set params $key $value
    }
    if {![regexp -line {^sndr_db = (\S+)$} $text -> logged]} { error "$path has no sndr_db" }
    if {![regexp -line {^run_seed = ([0-9]+)$} $text -> run_seed]} { error "$path has no run_seed" }
    return [list $params $logged $run_seed]
}

lassign $argv mode
switch -- $mode {
    tones {
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        set ::env(SIGNOFF_DIR) [file normalize [lindex $argv 1]]
        file mkdir $::env(SIGNOFF_DIR)

        # Odd bins from 31 to 319 (15 to 156 kHz), one dither seed each; lane 1 is the ideal loop
        set figures {}
        for {set bin 31} {$bin <= 319} {incr bin 4} {
            set ideal [lindex [lane_sndr {} $bin 1 1] 1]
            puts [format "tone_bin_%d_khz_%.1f = %.2f" $bin [expr {$bin * 16e3 / $points}] $ideal]
            flush stdout
            lappend figures $ideal
        }
        set reached [llength [lsearch -all -exact [lmap value $figures {expr {$value >= 56.0}}] 1]]
        set sorted [lsort -real $figures]
        puts "tones = [llength $figures]"
        puts [format "ideal_tones_median_db = %.2f" [spectrum::median $figures]]
        puts [format "ideal_tones_min_db = %.2f" [lindex $sorted 0]]
        puts [format "ideal_tones_max_db = %.2f" [lindex $sorted end]]
        puts "tones_at_56_db = $reached"
    }
    noise {
        if {[llength $argv] != 4} { puts stderr $usage; exit 2 }
        lassign $argv -> log scale folder
        if {![string is double -strict $scale] || $scale < 0} { error "power scale '$scale' is not a number of 0 or more" }
        set ::env(SIGNOFF_DIR) [file normalize $folder]
        file mkdir $::env(SIGNOFF_DIR)
        lassign [read_params $log] params logged run_seed

        # Scale both integrators' noise power; with none left, the dither keeps the seeds apart
        foreach key {noise1 noise2} {
            dict set params $key [expr {[dict get $params $key] * sqrt($scale)}]
        }
        if {$scale == 0} { dict set params noise1 $dither }

        set values [lane_sndr $params $bench_bin 16 $run_seed]
        set circuit [lrange $values 0 15]
        set ideal [lrange $values 16 end]
        set sorted [lsort -real $circuit]
        puts "logged_sndr_db = $logged"
        puts "power_scale = $scale"
        puts [format "noise1_uv = %.1f" [expr {[dict get $params noise1] * 1e6}]]
        puts [format "noise2_uv = %.1f" [expr {[dict get $params noise2] * 1e6}]]
        puts [format "sndr_min_db = %.2f" [lindex $sorted 0]]
        puts [format "sndr_max_db = %.2f" [lindex $sorted end]]
        puts [format "ideal_sqnr_db = %.2f" [spectrum::median $ideal]]
        puts [format "sndr_db = %.2f" [spectrum::median $circuit]]
    }
    default { puts stderr $usage; exit 2 }
}
