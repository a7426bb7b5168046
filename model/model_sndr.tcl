# caudsm model SNDR for a -6 dBFS tone over 16 noise seeds, beside the ideal loop

source [file join [file dirname [info script]] blocks.tcl]
source [file join $blocks::root scripts spectrum.tcl]

# Tone and FFT, fixed for every corner: bin 127 of a 2^15-point Hann FFT at 16 MHz (62.0 kHz),
# 0.45 V differential (-6 dBFS of 0.9 V), noise and distortion from bin 2 to 250 kHz.
set points 32768
set bin 127
set frequency_hz [expr {$bin * 16e6 / $points}]
set amplitude 0.45
set seeds 16
set dither 1e-7
set folder [blocks::folder]

# block parameters of this corner
set params [blocks::parameters]
dict for {key value} $params { puts "$key = $value" }
dict for {key value} $blocks::details { puts "$key = $value" }

# Seeds 16 s + 1 to 16 s + 16 of the run's seed s, the same for the circuit and the ideal loop
set run_seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
if {![string is entier -strict $run_seed] || $run_seed < 0} { error "SIGNOFF_SEED '$run_seed' is not a count" }
puts "run_seed = $run_seed"
for {set lane 0} {$lane < $seeds} {incr lane} {
    dict set params seed$lane [expr {$seeds * $run_seed + $lane + 1}]
}

# Run every seed of the circuit's model and of the ideal loop with its dither in one simulation
dict set params frequency_hz $frequency_hz
dict set params amplitude $amplitude
dict set params points $points
dict set params dither $dither
dict set params bits [file join $folder bits]
set output [blocks::run_model model/tb_sndr.sv $params]
if {![regexp {lanes_written = ([0-9]+)} $output -> lanes] || $lanes != 2 * $seeds} {
    error "model wrote no bits for every seed: $output"
}

# measure each lane
foreach name {circuit ideal} first [list 0 $seeds] {
    puts "measuring the $name spectra"
    flush stdout
    set results($name) {}
    for {set lane $first} {$lane < $first + $seeds} {incr lane} {
        set samples [spectrum::read_bits [file join $folder bits_$lane.txt] 0 $points]
        set powers [spectrum::powers $samples]
        set result [spectrum::measure_powers $powers $points $bin]
        lappend results($name) [list [dict get $result sndr_db] [dict get $result tone_dbfs] $lane]
        set power($lane) $powers
    }
    set sndr($name) [spectrum::median [lmap entry $results($name) {lindex $entry 0}]]

    # keep the spectrum of the seed nearest the median for the plots
    set nearest [lindex [lsort -real -index 0 [lmap entry $results($name) {
        list [expr {abs([lindex $entry 0] - $sndr($name))}] {*}$entry}]] 0]
    lassign $nearest -> -> level($name) lane
    spectrum::write_levels [file join $folder spectrum_$name.txt] $power($lane) $points
    set values [lsort -real [lmap entry $results($name) {lindex $entry 0}]]
    set low($name) [lindex $values 0]
    set high($name) [lindex $values end]
}

puts "tone_dbfs = $level(circuit)"
puts [format "sndr_min_db = %.2f" $low(circuit)]
puts [format "sndr_max_db = %.2f" $high(circuit)]
puts [format "ideal_min_db = %.2f" $low(ideal)]
puts [format "ideal_max_db = %.2f" $high(ideal)]
puts [format "ideal_sqnr_db = %.2f" $sndr(ideal)]
puts [format "loss_db = %.2f" [expr {$sndr(ideal) - $sndr(circuit)}]]
puts [format "sndr_db = %.2f" $sndr(circuit)]
