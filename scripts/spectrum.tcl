# Output spectrum and SNDR

package require math::fourier
package require cmdline

namespace eval spectrum {}

proc spectrum::is_count {text} {
    expr {[string is entier -strict $text] && $text >= 0}
}

# Read one bit a line and map it to -1/+1, keeping n bits after the first skip
proc spectrum::read_bits {path {skip 0} {n 32768}} {
    if {![is_count $skip]} { error "spectrum: skip '$skip' is not a count" }
    if {![is_count $n] || $n == 0} { error "spectrum: sample count '$n' is not a positive count" }
    if {[catch {open $path} channel]} { error "spectrum: cannot read $path: $channel" }
    set text [read $channel]
    close $channel
    if {$text eq ""} { error "spectrum: $path is empty" }

    # Check every line, not only the ones used, since a broken line anywhere means a broken dump
    if {[string index $text end] eq "\n"} { set text [string range $text 0 end-1] }
    set lines [split $text \n]
    set lineno 0
    foreach line $lines {
        incr lineno
        if {$line ne "0" && $line ne "1"} {
            error "spectrum: $path:$lineno: expected 0 or 1, got '[string range $line 0 39]'"
        }
    }
    if {[llength $lines] < $skip + $n} {
        error "spectrum: $path has [llength $lines] bits, needs $skip skipped and $n used"
    }

    set samples {}
    foreach bit [lrange $lines $skip [expr {$skip + $n - 1}]] {
        lappend samples [expr {$bit ? 1.0 : -1.0}]
    }
    return $samples
}

# Periodic Hann window, which spreads a coherent tone over exactly three bins
proc spectrum::hann {n} {
    set step [expr {8.0*atan(1.0)/$n}]
    set window {}
    for {set i 0} {$i < $n} {incr i} {
        lappend window [expr {0.5 - 0.5*cos($step*$i)}]
    }
    return $window
}

# Bin powers from DC to fs/2, scaled so that a full-scale coherent sine reads 1 in its bin
proc spectrum::powers {samples} {
    set n [llength $samples]
    if {$n < 8 || ($n & ($n - 1)) != 0} { error "spectrum: $n samples, not a power of two of 8 or more" }

    set windowed {}
    foreach sample $samples weight [hann $n] {
        lappend windowed [expr {$sample*$weight}]
    }
    set bins [math::fourier::dft $windowed]

    # A sine of amplitude A gives A*n/4 in its bin, because the window's sum is n/2
    set scale [expr {16.0/double($n)/$n}]
    set powers {}
    foreach bin [lrange $bins 0 [expr {$n/2}]] {
        lassign $bin re im
        lappend powers [expr {($re*$re + $im*$im)*$scale}]
    }
    return $powers
}

# Last bin of the band, after checking that the tone's five bins fit in it above bin 1
proc spectrum::band_edge {n {bin 127} {fs 16e6} {band 250e3}} {
    set edge [expr {int(floor($band*$n/$fs + 1e-9))}]
    if {$edge > $n/2} { error "spectrum: band $band Hz is beyond fs/2" }
    if {![string is entier -strict $bin] || $bin < 4 || $bin > $edge - 2} {
        error "spectrum: tone bin '$bin' must lie from 4 to [expr {$edge - 2}], so that its five bins miss DC and stay in the band"
    }
    return $edge
}

# SNDR and tone level from the bin powers
proc spectrum::measure_powers {powers n {bin 127} {fs 16e6} {band 250e3}} {
    if {[llength $powers] != $n/2 + 1} { error "spectrum: [llength $powers] bin powers for $n samples" }
    set edge [band_edge $n $bin $fs $band]

    # Refuse a tone that is not where the caller put it
    set peak [lindex $powers $bin]
    foreach neighbour [list [expr {$bin - 1}] [expr {$bin + 1}]] {
        if {[lindex $powers $neighbour] >= $peak} {
            error "spectrum: no tone at bin $bin, bin $neighbour is at least as strong"
        }
    }

    # Sum the tone's five bins and the rest of the band from bin 2
    set signal 0.0
    set noise 0.0
    for {set k 2} {$k <= $edge} {incr k} {
        if {abs($k - $bin) <= 2} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$noise <= 0.0} { error "spectrum: no noise in the band, the SNDR is unbounded" }

    # The window's noise bandwidth is 1.5 bins, so a full-scale tone sums to 1.5
    return [dict create \
        sndr_db [expr {10.0*log10($signal/$noise)}] \
        tone_dbfs [expr {10.0*log10($signal/1.5)}] \
        edge_bin $edge \
        signal_power [expr {$signal/1.5}] \
        noise_power [expr {$noise/1.5}]]
}

proc spectrum::measure {samples {bin 127} {fs 16e6} {band 250e3}} {
    measure_powers [powers $samples] [llength $samples] $bin $fs $band
}

# Median of a list of numbers, the mean of the middle two for an even count
proc spectrum::median {values} {
    if {[llength $values] == 0} { error "spectrum: no values for a median" }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]
                || [catch {expr {abs(double($value)) <= 1.7976931348623157e308}} finite] || !$finite} {
            error "spectrum: '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} { return [lindex $sorted $middle] }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

# Write frequency and level of every bin for a plot
proc spectrum::write_levels {path powers n {fs 16e6}} {
    set channel [open $path w]
    puts $channel "# frequency_hz level_dbfs"
    set k 0
    foreach power $powers {
        puts $channel [format "%.2f %.2f" [expr {$k*$fs/$n}] [expr {10.0*log10(max($power, 1e-30))}]]
        incr k
    }
    close $channel
}

# Measure a bit file and print the figures
proc spectrum::main {arguments} {
    set options {
        {skip.arg 0 "settling bits to drop"}
        {bin.arg 127 "tone bin"}
        {spectrum.arg "" "file for the level of every bin"}
    }
    set usage "?options? BITS_FILE"
    array set option [cmdline::getoptions arguments $options $usage]
    if {[llength $arguments] != 1} { error "spectrum: expected one bit file\n[cmdline::usage $options $usage]" }
    set path [lindex $arguments 0]

    set n 32768
    band_edge $n $option(bin)
    puts "spectrum: reading $path"
    set samples [read_bits $path $option(skip) $n]
    puts "spectrum: FFT of $n points"
    set powers [powers $samples]
    set result [measure_powers $powers $n $option(bin)]
    if {$option(spectrum) ne ""} {
        write_levels $option(spectrum) $powers $n
        puts "spectrum: wrote $option(spectrum)"
    }
    puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
    puts [format "tone_dbfs = %.2f" [dict get $result tone_dbfs]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
