# caudsm_int1 switch array

proc int1_switches {} {
    # Set device sizes (total width in um, finger count)
    set size {
        XSINPN {32 4}    XSINPP {64 8}    XSINNN {32 4}    XSINNP {64 8}
        XSSTPN {16 2}    XSSTPP {32 4}    XSSTNN {16 2}    XSSTNP {32 4}
        XSTCPN {2 1}     XSTCPP {1 1}     XSTCNN {2 1}     XSTCNP {1 1}
        XSTVPN {2 1}     XSTVPP {2 1}     XSTVNN {2 1}     XSTVNP {2 1}
        XRVPN  {1 1}     XRVPP  {0.42 1}  XRVNN  {1 1}     XRVNP  {0.42 1}
        XRYPN  {2 1}     XRYPP  {4 1}     XRYNN  {2 1}     XRYNP  {4 1}
        XRCMN  {1 1}     XRCMP  {0.42 1}
        XA1N   {0.5 1}   XA1P   {0.42 1}  XB1N   {0.5 1}   XB1P   {0.42 1}
        XA2N   {12 2}    XA2P   {24 4}    XA3N   {12 2}    XA3P   {24 4}
        XB2N   {12 2}    XB2P   {24 4}    XB3N   {12 2}    XB3P   {24 4}
        XA4N   {0.5 1}   XA4P   {0.42 1}  XB4N   {0.5 1}   XB4P   {0.42 1}
        XA5N   {2 1}     XA5P   {1 1}     XA6N   {2 1}     XA6P   {1 1}
        XB5N   {2 1}     XB5P   {1 1}     XB6N   {2 1}     XB6P   {1 1}
    }
    set length 0.15

    # List side columns from the outer edge inwards
    # Each entry holds the p-side nfet, pfet, outer and inner net, then the
    # n-side twins and their nets, then the nfet and pfet clocks.
    set sideColumns {
        {XSINPN XSINPP vinp  cs1bp  XSINNN XSINNP vinn  cs1bn  p1v p1vb}
        {XSSTPN XSSTPP cs1bp vcm    XSSTNN XSSTNP cs1bn vcm    p1s p1sb}
        {XSTCPN XSTCPP vcmi  tpp    XSTCNN XSTCNP vcmi  tpn    p1e p1eb}
        {XSTVPN XSTVPP tpp   vgp    XSTVNN XSTVNP tpn   vgn    p2e p2eb}
        {XRVPN  XRVPP  vgp   vcmi   XRVNN  XRVNP  vgn   vcmi   rst rstb}
        {XRYPN  XRYPP  vcmi  y1p    XRYNN  XRYNP  vcmi  y1n    rst rstb}
        {XA2N   XA2P   y1p   cap    XA3N   XA3P   y1n   can    p2  p2b}
        {XA5N   XA5P   cap   vcmi   XA6N   XA6P   can   vcmi   p1  p1b}
        {XB5N   XB5P   vcmi  cbp    XB6N   XB6P   vcmi  cbn    p2  p2b}
        {XB2N   XB2P   cbp   y1p    XB3N   XB3P   cbn   y1n    p1  p1b}
    }

    # List center columns from left to right
    set centerColumns {
        {XA1N  XA1P  cmfb cat  p2  p2b}
        {XA4N  XA4P  cat  vbcm p1  p1b}
        {XRCMN XRCMP vbcm cmfb rst rstb}
        {XB4N  XB4P  vbcm cbt  p2  p2b}
        {XB1N  XB1P  cbt  cmfb p1  p1b}
    }

    # Assign signal pins to lanes
    # Side lane 0 is outside the outer column and lane 10 borders the center
    # block, and the right half mirrors the left. Center lanes 1 to 4 lie
    # between the center columns.
    set sidePins {
        0 {vinp vinn}  1 {cs1bp cs1bn}  2 {vcm vcm}   3 {tpp tpn}  4 {vgp vgn}
        6 {y1p y1n}    7 {cap can}      9 {cbp cbn}   10 {vcmi vcmi}
    }
    set centerPins {1 cat 2 vbcm 3 cmfb 4 cbt}

    # Widen the lanes of the virtual-ground and test-point pins
    # Their risers cross the pfet row beside the gate stubs, so the stubs are
    # kept 2 um away to cut clock coupling into the summing nodes.
    set sideClear {3 2.0 4 2.0}

    # Order routing rows from top to bottom
    set pClockRows {p1sb p1vb p2eb p1eb rstb p2b p1b}
    set channelRows {
        {vinp vinn} {cs1bp cs1bn} vcm {tpp tpn} {vgp vgn} vcmi
        {y1p y1n} {cap can} {cbp cbn} cmfb vbcm {cat cbt}
    }
    set nClockRows {p1 p2 rst p1e p2e p1v p1s}

    # Set pitches and clearances
    set slotPitch 1.25
    set laneClear 1.0
    set pinPitch 1.5
    set trackPitch 0.8
    set trackWidth 0.4
    set ringMargin 0.6
    set stripe [expr {$length/2.0 + 0.145}]
    set pGateOffset 0.32
    set nGateOffset 0.275

    # Define drawing helpers
    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set halfGrid {{x direction} {
        if {$direction < 0} {
            return [expr {floor($x*2.0 + 1e-6)/2.0}]
        }
        return [expr {ceil($x*2.0 - 1e-6)/2.0}]
    }}
    set snapDown {{y} {expr {floor($y*20.0 + 1e-6)/20.0}}}

    # Open a clean cell
    # A rerun in a folder that already holds the saved cell would otherwise
    # stack a second copy of every device on the first.
    load caudsm_int1_switches
    box values -10um -100um 200um 10um
    select area
    delete
    erase *

    # Count finger slots per column
    set sideSlots {}
    foreach column $sideColumns {
        set count 1
        foreach device [list {*}[lrange $column 0 1] {*}[lrange $column 4 5]] {
            set count [expr {max($count, [lindex [dict get $size $device] 1])}]
        }
        lappend sideSlots $count
    }
    set centerSlots {}
    foreach column $centerColumns {
        set count 1
        foreach device [lrange $column 0 1] {
            set count [expr {max($count, [lindex [dict get $size $device] 1])}]
        }
        lappend centerSlots $count
    }

    # Walk the center block from its left lane
    set x 0.0
    set centerLanes [list $x]
    set centerSlotX {}
    foreach count $centerSlots {
        set slotX {}
        for {set i 0} {$i < $count} {incr i} {
            lappend slotX [expr {$x + $laneClear + $i*$slotPitch}]
        }
        lappend centerSlotX $slotX
        set x [apply $halfGrid [expr {[lindex $slotX end] + $laneClear}] 1]
        lappend centerLanes $x
    }
    set centerSpan [expr {ceil($x - 1e-6)}]
    lset centerLanes end $centerSpan

    # Walk the left half outwards from the center block
    set x 0.0
    set sideLanes [lrepeat 11 0.0]
    set sideSlotX [lrepeat 10 {}]
    for {set column 9} {$column >= 0} {incr column -1} {
        set inner [expr {[dict exists $sideClear [expr {$column + 1}]] ? [dict get $sideClear [expr {$column + 1}]] : $laneClear}]
        set outer [expr {[dict exists $sideClear $column] ? [dict get $sideClear $column] : $laneClear}]
        set slotX {}
        for {set i 0} {$i < [lindex $sideSlots $column]} {incr i} {
            lappend slotX [expr {$x - $inner - $i*$slotPitch}]
        }
        lset sideSlotX $column $slotX
        set x [apply $halfGrid [expr {[lindex $slotX end] - $outer}] -1]
        lset sideLanes $column $x
    }

    # Fix the cell width from the edge pins
    # Every clock has a pin outside each ring, so each clock row spans the
    # whole cell and crosses both halves alike. The supply pins sit between
    # the clock pins and the ring.
    set edgeClocks [concat $nClockRows [lreverse $pClockRows]]
    set clockCount [llength $edgeClocks]
    set clockStart 2.5
    set ringOffset [expr {[lindex $sideLanes 0] - $pinPitch}]
    set shift [expr {1.0 + $pinPitch*($clockCount - 1) + $clockStart - $ringOffset}]
    set center [expr {$shift + $centerSpan/2.0}]
    set width [expr {2.0*$center}]
    set ::int1_axis(caudsm_int1_switches) $center
    set ringLeft [expr {$ringOffset + $shift}]
    set ringRight [expr {$width - $ringLeft}]

    # Find the tallest fingers
    set pMax 0.0
    set nMax 0.0
    dict for {device entry} $size {
        set finger [expr {double([lindex $entry 0])/[lindex $entry 1]}]
        if {[string index $device end] eq "P"} {
            set pMax [expr {max($pMax, $finger)}]
        } else {
            set nMax [expr {max($nMax, $finger)}]
        }
    }

    # Stack the rows from the top edge down
    set rowY [dict create]
    set y -1.2
    foreach net $pClockRows {
        dict set rowY $net $y
        set y [expr {$y - $trackPitch}]
    }
    set pRingTop [expr {$y + $trackPitch - 1.0}]
    set pBottom [apply $snapDown [expr {$pRingTop - 0.085 - $ringMargin - $pMax - $pGateOffset - 0.165}]]
    set pRingBottom [apply $snapDown [expr {$pBottom - 0.13 - $ringMargin - 0.085}]]
    set y [expr {$pRingBottom - 1.0}]
    foreach row $channelRows {
        foreach net $row {
            dict set rowY $net $y
        }
        set y [expr {$y - $trackPitch}]
    }
    set nRingTop [expr {$y + $trackPitch - 1.0}]
    set nTop [apply $snapDown [expr {$nRingTop - 0.085 - $ringMargin - 0.13}]]
    set nRingBottom [apply $snapDown [expr {$nTop - $nMax - $nGateOffset - 0.165 - $ringMargin - 0.085}]]
    set y [expr {$nRingBottom - 1.0}]
    foreach net $nClockRows {
        dict set rowY $net $y
        set y [expr {$y - $trackPitch}]
    }

    # Build the slot list
    # Each slot holds x, nfet and pfet finger widths, left and right stripe
    # nets, and the two clocks. The smaller half of a gate is centered in
    # its column.
    set slots {}
    foreach column $sideColumns count $sideSlots slotX $sideSlotX {
        lassign $column nLeft pLeft outerLeft innerLeft nRight pRight outerRight innerRight nClock pClock
        foreach {nDevice pDevice outer inner mirror} [list \
                $nLeft $pLeft $outerLeft $innerLeft 0 $nRight $pRight $outerRight $innerRight 1] {
            lassign [dict get $size $nDevice] nWidth nFingers
            lassign [dict get $size $pDevice] pWidth pFingers
            set nFirst [expr {($count - $nFingers)/2}]
            set pFirst [expr {($count - $pFingers)/2}]
            for {set i 0} {$i < $count} {incr i} {
                set x [expr {[lindex $slotX $i] + $shift}]
                set nFinger [expr {$i >= $nFirst && $i < $nFirst + $nFingers ? double($nWidth)/$nFingers : 0}]
                set pFinger [expr {$i >= $pFirst && $i < $pFirst + $pFingers ? double($pWidth)/$pFingers : 0}]
                if {$mirror} {
                    lappend slots [list [expr {$width - $x}] $nFinger $pFinger $inner $outer $nClock $pClock $nDevice $pDevice]
                } else {
                    lappend slots [list $x $nFinger $pFinger $outer $inner $nClock $pClock $nDevice $pDevice]
                }
            }
        }
    }
    foreach column $centerColumns count $centerSlots slotX $centerSlotX {
        lassign $column nDevice pDevice left right nClock pClock
        lassign [dict get $size $nDevice] nWidth nFingers
        lassign [dict get $size $pDevice] pWidth pFingers
        set nFirst [expr {($count - $nFingers)/2}]
        set pFirst [expr {($count - $pFingers)/2}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {[lindex $slotX $i] + $center - $centerSpan/2.0}]
            set nFinger [expr {$i >= $nFirst && $i < $nFirst + $nFingers ? double($nWidth)/$nFingers : 0}]
            set pFinger [expr {$i >= $pFirst && $i < $pFirst + $pFingers ? double($pWidth)/$pFingers : 0}]
            lappend slots [list $x $nFinger $pFinger $left $right $nClock $pClock $nDevice $pDevice]
        }
    }

    # Place fingers and route their terminals
    set trackPoints [dict create]
    set fingerIndex [dict create]
    foreach slot $slots {
        lassign $slot x nFinger pFinger left right nClock pClock nDevice pDevice

        if {$pFinger > 0} {
            dict incr fingerIndex $pDevice
            box values [format %.3fum [expr {$x - 0.545}]] [format %.3fum [expr {$pBottom - 0.31}]] \
                [format %.3fum [expr {$x - 0.545}]] [format %.3fum [expr {$pBottom - 0.31}]]
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${pDevice}_[dict get $fingerIndex $pDevice] \
                w [format %.3f $pFinger] l $length nf 1 guard 0 topc 1 botc 0
        }
        if {$nFinger > 0} {
            dict incr fingerIndex $nDevice
            box values [format %.3fum [expr {$x - 0.365}]] [format %.3fum [expr {$nTop - $nFinger - 0.44}]] \
                [format %.3fum [expr {$x - 0.365}]] [format %.3fum [expr {$nTop - $nFinger - 0.44}]]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt ${nDevice}_[dict get $fingerIndex $nDevice] \
                w [format %.3f $nFinger] l $length nf 1 guard 0 topc 0 botc 1
        }

        # Run each stripe to its channel row
        foreach offset [list -$stripe $stripe] net [list $left $right] {
            set xs [expr {$x + $offset}]
            set track [dict get $rowY $net]
            set top [expr {$pFinger > 0 ? $pBottom + $pFinger - 0.03 : $track + 0.19}]
            set bottom [expr {$nFinger > 0 ? $nTop - $nFinger + 0.08 : $track - 0.19}]
            apply $rect metal2 [expr {$xs - 0.14}] $bottom [expr {$xs + 0.14}] $top
            if {$pFinger > 0} {
                apply $rect metal1 [expr {$xs - 0.13}] [expr {$pBottom + 0.03}] [expr {$xs + 0.13}] [expr {$pBottom + $pFinger - 0.03}]
                apply $rect via1 [expr {$xs - 0.13}] [expr {$pBottom + 0.08}] [expr {$xs + 0.13}] [expr {$pBottom + $pFinger - 0.08}]
            }
            if {$nFinger > 0} {
                apply $rect metal1 [expr {$xs - 0.13}] [expr {$nTop - $nFinger + 0.08}] [expr {$xs + 0.13}] [expr {$nTop - 0.03}]
                apply $rect via1 [expr {$xs - 0.13}] [expr {$nTop - $nFinger + 0.13}] [expr {$xs + 0.13}] [expr {$nTop - 0.08}]
            }
            apply $rect via2 [expr {$xs - 0.14}] [expr {$track - 0.14}] [expr {$xs + 0.14}] [expr {$track + 0.14}]
            dict lappend trackPoints $net $xs
        }

        # Tap each gate onto its clock row
        foreach finger [list $pFinger $nFinger] clock [list $pClock $nClock] gate [list \
                [expr {$pBottom + $pFinger + $pGateOffset}] [expr {$nTop - $nFinger - $nGateOffset}]] {
            if {$finger <= 0} continue
            set track [dict get $rowY $clock]
            apply $rect metal1 [expr {$x - 0.18}] [expr {$gate - 0.13}] [expr {$x + 0.18}] [expr {$gate + 0.13}]
            apply $rect via1 [expr {$x - 0.13}] [expr {$gate - 0.13}] [expr {$x + 0.13}] [expr {$gate + 0.13}]
            apply $rect metal2 [expr {$x - 0.14}] [expr {min($gate, $track) - 0.19}] [expr {$x + 0.14}] [expr {max($gate, $track) + 0.19}]
            apply $rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
            dict lappend trackPoints $clock $x
        }
    }

    # Collect the pin positions
    set pins {}
    foreach {lane nets} $sidePins {
        lassign $nets leftNet rightNet
        set x [expr {[lindex $sideLanes $lane] + $shift}]
        lappend pins $leftNet $x 0.4
        if {$rightNet ne ""} {
            lappend pins $rightNet [expr {$width - $x}] 0.4
        }
    }
    foreach {lane net} $centerPins {
        lappend pins $net [expr {[lindex $centerLanes $lane] + $center - $centerSpan/2.0}] 0.4
    }
    set index 0
    foreach net $edgeClocks {
        set offset [expr {$clockStart + $pinPitch*$index}]
        lappend pins $net [expr {$ringLeft - $offset}] 0.4 $net [expr {$ringRight + $offset}] 0.4
        incr index
    }

    # Drop signal and clock pins onto their rows
    foreach {net x pinWidth} $pins {
        set track [dict get $rowY $net]
        apply $rect metal2 [expr {$x - $pinWidth/2.0}] [expr {$track - 0.19}] [expr {$x + $pinWidth/2.0}] 0
        apply $rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
        dict lappend trackPoints $net $x
    }

    # Draw the routing rows
    dict for {net points} $trackPoints {
        set track [dict get $rowY $net]
        set points [lsort -real $points]
        apply $rect metal3 [expr {[lindex $points 0] - 0.25}] [expr {$track - $trackWidth/2.0}] \
            [expr {[lindex $points end] + 0.25}] [expr {$track + $trackWidth/2.0}]
    }

    # Draw both guard rings
    # Tap contacts stop short of the corners, as in the kit's own guard rings.
    foreach {diffusion contact bottom top} [list psd psc $nRingBottom $nRingTop nsd nsc $pRingBottom $pRingTop] {
        set strips [list \
            $ringLeft $top $ringRight $top \
            $ringLeft $bottom $ringRight $bottom \
            $ringLeft $bottom $ringLeft $top \
            $ringRight $bottom $ringRight $top]
        foreach {x1 y1 x2 y2} $strips {
            set horizontal [expr {$y1 == $y2}]
            apply $rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
            apply $rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
            apply $rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
            if {$horizontal} {
                set cut [list [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]]
            } else {
                set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]]
            }
            apply $rect $contact {*}$cut
            apply $rect mcon {*}$cut
        }
    }
    apply $rect nwell [expr {$ringLeft - 0.5}] [expr {$pRingBottom - 0.5}] [expr {$ringRight + 0.5}] [expr {$pRingTop + 0.5}]

    # Tie the rings to the supply pins on both sides
    # The vssa riser climbs over the ring corner, and the vdda tie leaves
    # the n-well ring outwards to clear it.
    foreach x [list $ringLeft $ringRight] side {-1 1} {
        apply $rect metal1 [expr {$x - 0.4}] [expr {$nRingTop - 1.1}] [expr {$x + 0.4}] [expr {$nRingTop + 0.115}]
        apply $rect via1 [expr {$x - 0.25}] [expr {$nRingTop - 0.95}] [expr {$x + 0.25}] [expr {$nRingTop - 0.15}]
        apply $rect metal2 [expr {$x - 0.5}] [expr {$nRingTop - 1.1}] [expr {$x + 0.5}] 0
        lappend pins vssa $x 1.0
        set tie [expr {$x + $side*1.3}]
        apply $rect metal1 [expr {min($x, $tie - $side*0.5)}] [expr {$pRingTop - 0.9}] \
            [expr {max($x, $tie - $side*0.5)}] [expr {$pRingTop + 0.115}]
        apply $rect metal1 [expr {$tie - 0.5}] [expr {$pRingTop - 0.9}] [expr {$tie + 0.5}] [expr {$pRingTop + 0.115}]
        apply $rect via1 [expr {$tie - 0.25}] [expr {$pRingTop - 0.75}] [expr {$tie + 0.25}] [expr {$pRingTop - 0.05}]
        apply $rect metal2 [expr {$tie - 0.5}] [expr {$pRingTop - 0.9}] [expr {$tie + 0.5}] 0
        lappend pins vdda $tie 1.0
    }

    # Label the pins
    set labelled {}
    foreach {net x pinWidth} $pins {
        apply $rect metal2 [expr {$x - $pinWidth/2.0}] -0.5 [expr {$x + $pinWidth/2.0}] 0
        label $net c metal2
        if {$net ni $labelled} {
            port make
            lappend labelled $net
        }
    }

    # Save the cell and its devices
    set devices [cellname list children caudsm_int1_switches]
    foreach device $devices {
        load $device
        save $device
    }
    load caudsm_int1_switches
    save caudsm_int1_switches
}
