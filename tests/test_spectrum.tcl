# Spectrum and SNDR tests

source [file join [file dirname [info script]] helpers.tcl]
start_suite spectrum

set script [file join $root scripts spectrum.tcl]
source $script

set n 32768
set twopi [expr {8.0*atan(1.0)}]

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }

# Sum of coherent tones, each {bin amplitude phase}, on a DC offset
proc tones {tones {offset 0.0}} {
    global n twopi
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set value $offset
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude*cos($twopi*$bin*$i/$n + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Add Gaussian noise by Box-Muller on the seeded rand()
proc add_noise {samples sigma seed} {
    global twopi
    expr {srand($seed)}
    set noisy {}
    foreach sample $samples {
        set radius [expr {sqrt(-2.0*log(1.0 - rand()))}]
        lappend noisy [expr {$sample + $sigma*$radius*cos($twopi*rand())}]
    }
    return $noisy
}

# Ideal second-order modulator in the design's own loop form (delayed integrators, gains 1/4,
# 1/2 and 1/4 for the DAC into the second), bits as 0 and 1 including the settling cycles
proc modulator_bits {amplitude bin settle count} {
    global n twopi
    set y1 0.0
    set y2 0.0
    set bits {}
    for {set i 0} {$i < $settle + $count} {incr i} {
        set u [expr {$amplitude*sin($twopi*$bin*($i - $settle)/$n)}]
        set v [expr {$y2 >= 0.0 ? 1.0 : -1.0}]
        set y2 [expr {$y2 + 0.5*$y1 - 0.25*$v}]
        set y1 [expr {$y1 + 0.25*($u - $v)}]
        lappend bits [expr {$v > 0.0}]
    }
    return $bits
}

proc bit_file {name bits} { scratch $name "[join $bits \n]\n" }

proc run_script {args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    list $code $output
}

# Window
test hann-values {periodic Hann: zero at the start, one at the middle, sum n/2} {
    set window [spectrum::hann 8]
    list [near [lindex $window 0] 0.0 1e-12] [near [lindex $window 2] 0.5 1e-12] \
        [near [lindex $window 4] 1.0 1e-12] [near [lindex $window 6] 0.5 1e-12] \
        [near [tcl::mathop::+ {*}$window] 4.0 1e-12]
} {1 1 1 1 1}

# Known answers from coherent tones, exact but for rounding. Every tone spreads over its own bin
# and the two beside it (powers 1/4, 1, 1/4 of the centre), and DC over bins 0 and 1 only.
# Harmonics: tone 0.5 at bin 127, HD2 0.002 at 254, HD3 0.001 at 381, a spur of 0.002 at 511
# (side bin 512 on the band edge), one of 0.01 at 514 (side bin 513 just beyond), an out-of-band
# HD5 0.01 at 635 and a DC offset of 0.1. SNDR = 10 log10(0.5^2/(0.002^2 + 0.001^2 + 0.002^2))
# = 10 log10(27778) = 44.437 dB. A band ending at bin 511 gives 44.77 dB and one at 513 gives
# 39.89 dB. Twice the band takes in HD5, half of it leaves HD3 out, a noise sum from bin 0 or 1
# takes in the DC, and a factor of 2 in either power moves the answer 3 dB.
test known-harmonics {harmonics and spurs count as distortion up to bin 512, DC and HD5 stay out} {
    set samples [tones {{127 0.5 0.3} {254 0.002 1.1} {381 0.001 2.0} {511 0.002 0.2} {514 0.01 1.4} {635 0.01 0.4}} 0.1]
    puts "  FFT of $n points: [lindex [time {set result [spectrum::measure $samples]}] 0] us"
    list [near [dict get $result sndr_db] 44.437 0.01] [dict get $result edge_bin]
} {1 512}

# Neighbours: tone 0.5 at bin 127 and spurs of 0.005 at bins 124 and 130, whose inner side bins
# 125 and 129 are the outer bins of the tone's five. In bin powers (a full-scale tone gives 1 in its
# bin) the signal is 1.5*0.5^2 + 2*0.005^2/4 = 0.3750125 and the noise 2*1.25*0.005^2 = 6.25e-5, so
# SNDR = 10 log10(6000.2) = 37.782 dB. Signal bins shifted by one give 39.33 dB, three bins
# (126 to 128) give 36.99 dB.
test known-neighbours {the tone's five bins are its own and two either side} {
    set result [spectrum::measure [tones {{127 0.5 0.0} {124 0.005 0.5} {130 0.005 2.5}}]]
    near [dict get $result sndr_db] 37.782 0.01
} 1

# White noise: tone 0.5 (power 0.125) and noise of sigma 0.01. The noise spreads evenly over the
# 16384 bins up to fs/2, and 506 of them are counted (bins 2 to 512 less the tone's five), so the
# band holds 1e-4*506/16384 = 3.088e-6 and SNDR = 10 log10(0.125/3.088e-6) = 46.07 dB. Correlated
# Hann bins make this estimate scatter by about 0.3 dB, so 0.8 dB is allowed against the 3 dB of a
# factor of 2 in power or of a band twice or half as wide.
test known-white-noise {sine plus white noise of known power} {
    set result [spectrum::measure [add_noise [tones {{127 0.5 0.9}}] 0.01 20261]]
    puts [format "  white noise: %.2f dB" [dict get $result sndr_db]]
    near [dict get $result sndr_db] 46.07 0.8
} 1

# Leakage: the same with sigma 0.001 (66.07 dB) and a second tone of 0.5 at bin 3000.5, out of
# band and between bins. Unwindowed, its leakage pulls the answer down to 56.1 dB, while the Hann
# sidelobes 2500 bins out are below -200 dBc.
test window-leakage {an off-bin tone out of band leaks nothing into the band} {
    set result [spectrum::measure [add_noise [tones {{127 0.5 0.0} {3000.5 0.5 0.0}}] 0.001 20262]]
    puts [format "  leakage: %.2f dB" [dict get $result sndr_db]]
    near [dict get $result sndr_db] 66.07 0.8
} 1

# Tone level: amplitude 0.5 is 20 log10(0.5) = -6.02 dBFS. Unwindowed it would read +4.26 dB high.
# The bin levels put the tone at -6.02 dBFS and its neighbours a quarter of it in power, 6.02 dB lower.
test tone-level {a tone of amplitude 0.5 reads -6.02 dBFS, in total and in its bins} {
    set powers [spectrum::powers [tones {{127 0.5 0.7}}]]
    set result [spectrum::measure_powers $powers $n]
    set levels {}
    foreach bin {126 127 128} { lappend levels [near [expr {10*log10([lindex $powers $bin])}] [expr {$bin == 127 ? -6.021 : -12.041}] 0.01] }
    list [near [dict get $result tone_dbfs] -6.021 0.01] [near [dict get $result signal_power] 0.25 1e-6] {*}$levels
} {1 1 1 1 1}

test tone-wrong-bin {a tone in the next bin is refused} -body {
    spectrum::measure [add_noise [tones {{128 0.5 0.0}}] 0.001 20263]
} -returnCodes error -match glob -result {*no tone at bin 127, bin 128*}

test tone-missing {noise alone is refused} -body {
    spectrum::measure [add_noise [lrepeat $n 0.0] 0.01 20264]
} -returnCodes error -match glob -result {*no tone at bin 127*}

test tone-bin-range {a tone bin whose five bins touch bin 1 or leave the band is refused} -body {
    set powers [lrepeat [expr {$n/2 + 1}] 1.0]
    list [catch {spectrum::measure_powers $powers $n 3} message] [string match {*must lie from 4 to 510*} $message] \
        [catch {spectrum::measure_powers $powers $n 511}]
} -result {1 1 1}

# Ideal second-order modulator at -6.02 dBFS. The linear model, with a quantisation error of
# power 2^2/12 = 1/3 shaped by |1 - exp(-jw)|^4 and summed over the counted bins, gives
# SQNR = 58.1 dB at OSR 32. A binary quantiser this close to overload has more error power than
# that, so 53 to 59 dB is accepted. The measurement without its window gives 44.7 dB.
test modulator-sqnr {second-order modulator bitstream meets the textbook SQNR} {
    set bits [lrange [modulator_bits 0.5 127 1000 $n] 1000 end]
    set samples {}
    foreach bit $bits { lappend samples [expr {$bit ? 1.0 : -1.0}] }
    set result [spectrum::measure $samples]
    puts [format "  modulator: SQNR %.2f dB, tone %.2f dBFS" [dict get $result sndr_db] [dict get $result tone_dbfs]]
    list [expr {[dict get $result sndr_db] >= 53.0 && [dict get $result sndr_db] <= 59.0}] \
        [near [dict get $result tone_dbfs] -6.02 0.05]
} {1 1}

# Bit files
test bits-skip {bits map to -1/+1, from the first after the skip, extra lines ignored} {
    set path [bit_file skip.txt {1 1 1 0 1 1 0 0 1 0 1 1}]
    spectrum::read_bits $path 3 8
} {-1.0 1.0 1.0 -1.0 -1.0 1.0 -1.0 1.0}

test bits-missing {a missing file is an error} -body {
    spectrum::read_bits [file join [::tcltest::temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test bits-empty {an empty file is an error} -body {
    spectrum::read_bits [scratch empty.txt ""]
} -returnCodes error -match glob -result {*is empty*}

test bits-short {one bit too few is an error, counting the skip} -body {
    set path [bit_file short.txt [lrepeat $n 1]]
    list [catch {spectrum::read_bits $path 0 [expr {$n + 1}]} first] [catch {spectrum::read_bits $path 1} second] $second
} -match glob -result {1 1 {*has 32768 bits, needs 1 skipped and 32768 used*}}

test bits-garbled {a line other than 0 or 1 is an error with its line number} {
    set results {}
    foreach {name bad} {digit 2 space "1 " blank "" pair 01 word x} {
        set path [scratch garbled_$name.txt "1\n0\n1\n0\n$bad\n1\n"]
        lappend results [expr {[catch {spectrum::read_bits $path 0 4} message] && [string match {*:5: expected 0 or 1*} $message]}]
    }
    set results
} {1 1 1 1 1}

# Command line
test command-line {the script measures a bit file after its settling bits and writes the spectrum} {
    set path [bit_file modulator.txt [modulator_bits 0.5 127 1000 [expr {$n + 100}]]]
    set plot [file join [::tcltest::temporaryDirectory] levels.txt]
    lassign [run_script -skip 1000 -spectrum $plot $path] code output
    puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
    set sndr [regexp -inline {sndr_db = (\S+)} $output]
    set tone [regexp -inline {tone_dbfs = (\S+)} $output]
    set lines [split [string trim [slurp $plot]] \n]
    list $code [expr {[lindex $sndr 1] >= 53.0 && [lindex $sndr 1] <= 59.0}] [near [lindex $tone 1] -6.02 0.05] \
        [llength $lines] [lindex $lines 128 0] [near [lindex $lines 128 1] -6.02 0.05]
} {0 1 1 16386 62011.72 1}

test command-line-fails {a broken input or call exits non-zero and prints no result} {
    set bad [scratch bad.txt "1\n0\nz\n"]
    set short [bit_file few.txt {1 0 1 0}]
    set results {}
    foreach call [list [list $bad] [list $short] [list [file join [::tcltest::temporaryDirectory] absent.txt]] \
            {} [list -bin 2 $short] [list -width 3 $short] [list $short $short]] {
        lassign [run_script {*}$call] code output
        lappend results [expr {$code != 0 && ![string match *sndr_db* $output]}]
    }
    set results
} {1 1 1 1 1 1 1}

# Median
test median-known {odd and even counts, the even one the mean of the middle two} {
    list [spectrum::median {54.1 53.3 55.6}] [spectrum::median {54.1 53.3 55.6 54.5}] [spectrum::median {7}] \
        [spectrum::median {2 1}]
} {54.1 54.3 7 1.5}

test median-order {unequal values give the same median in either order} {
    set values {53.56 54.91 55.02 53.98 54.40 55.37}
    list [spectrum::median $values] [spectrum::median [lreverse $values]] [spectrum::median [lsort -real $values]]
} {54.655 54.655 54.655}

test median-bad {an empty list or a value that is not a number is refused} {
    set results {}
    foreach values {{} {54.1 x 55.0} {54.1 {} 55.0} {NaN} {54.1 Inf} {1e400}} {
        lappend results [expr {[catch {spectrum::median $values} message] && [string match {spectrum: *} $message]}]
    }
    set results
} {1 1 1 1 1 1}

file delete -force [::tcltest::temporaryDirectory]
cleanupTests
