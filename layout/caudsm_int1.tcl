# caudsm_int1 layout

set here [file dirname [file normalize [info script]]]
source [file join $here int1_ota.tcl]
source [file join $here int1_caps.tcl]
source [file join $here int1_switches.tcl]

# Draw the three parts
int1_ota
int1_caps
int1_switches

# Set the channel geometry (um)
set trackPitch 1.2
set trackWidth 0.5
set supplyWidth 1.0
set channelMargin 1.0
set riserClear 1.5

# List the channel tracks from the bottom up
# A pair shares one level, its p track on one side of the axis and its n
# track on the other. A shared net spans the axis evenly, even where its
# pins do not, as for the CMFB switches, whose cat, vbcm, cmfb and cbt pins
# sit off the axis.
set upperTracks {
    vssa {tpp tpn} {cs1bp cs1bn} {vgp vgn} {y1p y1n} {cap can} {cbp cbn} cat cbt cmfb vdda
}
set lowerTracks {vdda cmfb vssa {vgp vgn}}

proc int1_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Read a part's bounding box and pin labels in its own um
proc int1_part {part} {
    load $part
    select top cell
    set bounds [lmap value [box values] {expr {$value * 0.005}}]
    set channel [open $part.mag]
    set unit 0.01
    set labels {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 net]} {
            lappend labels $net [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]
        }
    }
    close $channel
    return [list $bounds $labels]
}

lassign [int1_part caudsm_int1_switches] switchBounds switchLabels
lassign [int1_part caudsm_int1_caps] capBounds capLabels
lassign [int1_part caudsm_int1_ota] otaBounds otaLabels

# Stack the parts
# Every part is centred on x = 0, the mirror axis of the cell. The switches
# sit on top, turned upside down so that their pins face the capacitor array
# across the upper channel. The OTA sits under the array across the lower
# channel, mirrored so that its vgp side lies under the lower vgp block of
# Cint1. Each pin is kept as net, x, width, the y of its end on the part's
# edge and the direction its stub leaves in (1 up, -1 down).
set capAxis $::int1_axis(caudsm_int1_caps)
set capBottom [lindex $capBounds 1]
set upperCount [llength $upperTracks]
set lowerCount [llength $lowerTracks]
set switchEdge [expr {2 * $channelMargin + ($upperCount - 1) * $trackPitch}]
set otaEdge [expr {$capBottom - 2 * $channelMargin - ($lowerCount - 1) * $trackPitch}]
set upperBase $channelMargin
set lowerBase [expr {$otaEdge + $channelMargin}]

set pinWidth {{net} {expr {$net in {vdda vssa} ? 1.0 : 0.4}}}
set upperPins {}
set lowerPins {}
set switchX [expr {-$::int1_axis(caudsm_int1_switches)}]
foreach {net x y} $switchLabels {
    lappend upperPins $net [expr {$switchX + $x}] [apply $pinWidth $net] $switchEdge -1
}
set capX [expr {-$capAxis}]
foreach {net x y} $capLabels {
    if {$y > -0.5} {
        lappend upperPins $net [expr {$capX + $x}] [apply $pinWidth $net] 0.0 1
    } else {
        lappend lowerPins $net [expr {$capX + $x}] [apply $pinWidth $net] $capBottom -1
    }
}
set otaX $::int1_axis(caudsm_int1_ota)
foreach {net x y} $otaLabels {
    lappend lowerPins $net [expr {$otaX - $x}] [apply $pinWidth $net] $otaEdge 1
}

cellname create caudsm_int1
load caudsm_int1
box 0 0 0 0
getcell caudsm_int1_switches v child 0 0 parent [format %.3fum $switchX] [format %.3fum $switchEdge]
box 0 0 0 0
getcell caudsm_int1_caps child 0 0 parent [format %.3fum $capX] 0
box 0 0 0 0
getcell caudsm_int1_ota h child 0 0 parent [format %.3fum $otaX] [format %.3fum $otaEdge]
puts "caudsm_int1: switches at y = $switchEdge, OTA at y = $otaEdge"

# Add the vdda risers beside the array
# Each riser is the stub of a pin in both channels, in line with the vdda
# pins of the switches unless the array reaches that far.
set capHalf [expr {max($capAxis - [lindex $capBounds 0], [lindex $capBounds 2] - $capAxis)}]
set riserX [tcl::mathfunc::max [expr {$capHalf + $riserClear}] {*}[lmap {net x width edge direction} $upperPins {
    expr {$net eq "vdda" ? abs($x) : 0}}]]
foreach x [list -$riserX $riserX] {
    lappend upperPins vdda $x 1.0 $capBottom 1
    lappend lowerPins vdda $x 1.0 0.0 -1
}

# Route one channel
# Stubs run on metal2 from each pin to its track, tracks run on metal3.
# Returns, for each net with a track, the track's left end and y.
proc int1_channel {name base tracks pins} {
    global trackPitch trackWidth supplyWidth
    set level 0
    set ends [dict create]
    set stubs {}
    foreach entry $tracks {
        set y [expr {$base + $level * $trackPitch}]
        incr level
        set spans {}
        foreach net $entry {
            set xs {}
            foreach {pinNet x width edge direction} $pins {
                if {$pinNet ne $net} continue
                int1_rect metal2 [expr {$x - $width / 2.0}] $edge [expr {$x + $width / 2.0}] \
                    [expr {$y + $direction * 0.2}]
                int1_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                lappend stubs $net [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] \
                    [expr {min($edge, $y - 0.2)}] [expr {max($edge, $y + 0.2)}]
                lappend xs $x
            }
            if {$xs eq ""} { error "caudsm_int1: no pin of $net in the $name channel" }
            set half [expr {$net in {vdda vssa} ? $supplyWidth / 2.0 : $trackWidth / 2.0}]
            set from [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set to [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {[llength $entry] == 1} {
                set to [expr {max(-$from, $to)}]
                set from [expr {-$to}]
            }
            int1_rect metal3 $from [expr {$y - $half}] $to [expr {$y + $half}]
            foreach {other left right} $spans {
                if {$from < $right + 0.3 && $to > $left - 0.3} {
                    error "caudsm_int1: tracks $other and $net overlap in the $name channel"
                }
            }
            lappend spans $net $from $to
            if {![dict exists $ends $net]} { dict set ends $net [list $from $y $half] }
        }
    }

    # Check that no two stubs of different nets meet
    foreach {net left right low high} $stubs {
        foreach {other otherLeft otherRight otherLow otherHigh} $stubs {
            if {$net eq $other} continue
            if {$left < $otherRight + 0.14 && $right > $otherLeft - 0.14
                    && $low < $otherHigh + 0.14 && $high > $otherLow - 0.14} {
                error "caudsm_int1: stubs of $net and $other meet in the $name channel"
            }
        }
    }
    return $ends
}

set upperEnds [int1_channel upper $upperBase $upperTracks $upperPins]
set lowerEnds [int1_channel lower $lowerBase $lowerTracks $lowerPins]

# Label every port
# A net with a track is labelled at the track's left end, any other on its
# leftmost pin.
set ports {vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn oap oan y1p y1n cmfb cap can cbp cbn
    vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa}
foreach net $ports {
    if {[dict exists $upperEnds $net]} {
        lassign [dict get $upperEnds $net] from y half
        box values [format %.3fum $from] [format %.3fum [expr {$y - $half}]] \
            [format %.3fum [expr {$from + 0.6}]] [format %.3fum [expr {$y + $half}]]
        label $net c metal3
        port make
        continue
    }
    set best ""
    foreach {pinNet x width edge direction} [concat $upperPins $lowerPins] {
        if {$pinNet eq $net && ($best eq "" || $x < [lindex $best 0])} {
            set best [list $x $width $edge $direction]
        }
    }
    if {$best eq ""} { error "caudsm_int1: no pin for port $net" }
    lassign $best x width edge direction
    int1_rect metal2 [expr {$x - $width / 2.0}] $edge [expr {$x + $width / 2.0}] [expr {$edge - $direction * 0.5}]
    label $net c metal2
    port make
}

# Save the cell and write the GDS
select top cell
puts "caudsm_int1: bounding box [lmap value [box values] {format %.3f [expr {$value * 0.005}]}] um"
writeall force
gds write caudsm_int1.gds
puts "caudsm_int1: wrote caudsm_int1.gds"
quit -noprompt
