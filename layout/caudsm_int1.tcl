# caudsm_int1 layout

set here [file dirname [file normalize [info script]]]
source [file join $here int1_ota.tcl]
source [file join $here int1_caps.tcl]
source [file join $here int1_switches.tcl]

# Draw the three parts
int1_ota
int1_caps
int1_switches

# Place the parts side by side, 4 um apart, their top edges on y = 0
set places {}
set offset 0.0
foreach part {caudsm_int1_ota caudsm_int1_caps caudsm_int1_switches} {
    load $part
    select top cell
    lassign [box values] llx lly urx ury
    set offset [expr {$offset - $llx * 0.005}]
    lappend places $part $offset
    set offset [expr {$offset + $urx * 0.005 + 4.0}]
}
puts "caudsm_int1: parts at $places"
cellname create caudsm_int1
load caudsm_int1
foreach {part offset} $places {
    box 0 0 0 0
    getcell $part child 0 0 parent [format %.3fum $offset] 0
}

# Read each part's pins from its saved labels (metal2, at the top edge)
# A .mag unit is 10 nm, divided by the file's magscale when it has one.
set pins {}
foreach {part offset} $places {
    set channel [open $part.mag]
    set unit 0.01
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 net]
                && $y2 * $unit > -0.5} {
            lappend pins $net [expr {$offset + ($x1 + $x2) * $unit / 2.0}] [expr {max(0.4, ($x2 - $x1) * $unit)}]
        }
    }
    close $channel
}
puts "caudsm_int1: [expr {[llength $pins] / 3}] part pins"

# Order the tracks from the parts upwards
# The virtual grounds sit lowest and the clocks highest. A grounded shield
# track (-) separates the two halves of every differential pair, because a
# capacitance between them counts twice in the OTA loop, and empty tracks (.)
# keep the shields further from the summing nodes.
set tracks {
    vssa . vgp . - . vgn . - . tpp . - . tpn . - y1p - y1n - oap - oan - cs1bp - cs1bn -
    cap - can - cbp - cbn - cat cbt cmfb vbcm vcmi vcm - vinp - vinn -
    vbp vbpc vbnc vbn vdda -
    p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb
}
set trackPitch 1.2
set trackWidth 0.5
set supplyWidth 1.0
set firstTrack 1.5
set left -2.0
set shieldLeft -4.0

proc int1_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Drop every pin onto its net's track with a metal2 stub and a via2
set ends {}
foreach {net x width} $pins {
    set index [lsearch -exact $tracks $net]
    if {$index < 0 || $net in {- .}} { error "caudsm_int1: pin $net has no track" }
    set y [expr {$firstTrack + $index * $trackPitch}]
    int1_rect metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] [expr {$y + 0.2}]
    int1_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    dict lappend ends $net $x
}

# Draw each track from its first pin to its last and label the port on it
set right [tcl::mathfunc::max {*}[dict get $ends vssa] {*}[lmap {net x width} $pins {set x}]]
set index 0
set shieldYs {}
foreach net $tracks {
    set y [expr {$firstTrack + $index * $trackPitch}]
    incr index
    if {$net eq "."} continue
    if {$net in {- vssa}} {
        set half [expr {$net eq "vssa" ? $supplyWidth / 2.0 : $trackWidth / 2.0}]
        int1_rect metal3 $shieldLeft [expr {$y - $half}] [expr {$right + 0.5}] [expr {$y + $half}]
        lappend shieldYs $y
        if {$net eq "-"} continue
    }
    if {![dict exists $ends $net]} { error "caudsm_int1: no pin on net $net" }
    set half [expr {$net in {vdda vssa} ? $supplyWidth / 2.0 : $trackWidth / 2.0}]
    set xs [lsort -real [dict get $ends $net]]
    set from [expr {$net eq "vssa" ? $left : [lindex $xs 0] - 0.3}]
    int1_rect metal3 $from [expr {$y - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
    box values [format %.3fum $from] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$from + 0.6}]] [format %.3fum [expr {$y + $half}]]
    label $net c metal3
    port make
}

# Tie the shields to vssa with a metal2 strap at their left ends
set strap [expr {$shieldLeft + 0.5}]
int1_rect metal2 [expr {$strap - 0.2}] [expr {[lindex $shieldYs 0] - 0.2}] \
    [expr {$strap + 0.2}] [expr {[lindex $shieldYs end] + 0.2}]
foreach y $shieldYs {
    int1_rect via2 [expr {$strap - 0.14}] [expr {$y - 0.14}] [expr {$strap + 0.14}] [expr {$y + 0.14}]
}

# Save the cell and write the GDS
select top cell
puts "caudsm_int1: bounding box [box values]"
writeall force
gds write caudsm_int1.gds
puts "caudsm_int1: wrote caudsm_int1.gds"
quit -noprompt
