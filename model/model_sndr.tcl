# caudsm model SNDR for a -6 dBFS tone, beside the ideal loop

source [file join [file dirname [info script]] blocks.tcl]

# Tone and FFT, fixed for every corner: bin 127 of a 2^15-point Hann FFT at 16 MHz (62.0 kHz),
# 0.45 V differential (-6 dBFS of 0.9 V), noise and distortion from bin 2 to 250 kHz.
set points 32768
set bin 127
set frequency_hz [expr {$bin * 16e6 / $points}]
set amplitude 0.45
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]

# block parameters of this corner
set params [blocks::parameters]
dict for {key value} $params { puts "$key = $value" }
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
dict set params seed $seed

# run the circuit's model and the ideal loop on the same tone
set tone [dict create frequency_hz $frequency_hz amplitude $amplitude points $points]
foreach {name loop} [list circuit $params ideal {}] {
    set bits [file join $folder bits_$name.txt]
    blocks::run_model model/tb_sndr.sv [dict merge $loop $tone [dict create bits $bits]]
    puts "measuring the $name spectrum"
    set output [exec tclsh [file join $blocks::root scripts spectrum.tcl] -bin $bin \
        -spectrum [file join $folder spectrum_$name.txt] $bits]
    if {![regexp {sndr_db = (-?[0-9.]+)} $output -> sndr($name)]
            || ![regexp {tone_dbfs = (-?[0-9.]+)} $output -> level($name)]} {
        error "no SNDR from the $name spectrum: $output"
    }
}

puts "tone_dbfs = $level(circuit)"
puts "ideal_sqnr_db = $sndr(ideal)"
puts "loss_db = [expr {$sndr(ideal) - $sndr(circuit)}]"
puts "sndr_db = $sndr(circuit)"
