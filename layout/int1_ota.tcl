# OTA1 layout for caudsm_int1

proc int1_ota {} {
    # Set device sizes (total width, length, fingers)
    set pair_w 48;    set pair_l 0.3;  set pair_nf 2
    set tail_w 80;    set tail_l 1;    set tail_nf 40
    set source_w 200; set source_l 1;  set source_nf 40
    set pcas_w 40;    set pcas_l 0.5;  set pcas_nf 20
    set ncas_w 80;    set ncas_l 0.5;  set ncas_nf 40
    set sink_w 80;    set sink_l 1;    set sink_nf 40
    set pair_dummies 1

    # Set floorplan constants (um)
    set center 18.0
    set ::int1_axis(caudsm_int1_ota) $center
    set twin_gap 1.0
    set ring_width 0.45
    set ring_clear 0.5
    set row_gap 0.6
    set dummy_gap 0.4
    set well_gap 1.0
    set well_margin 0.25

    # Set pin and trunk positions relative to the centre line
    # Shared nets get a trunk on each side, so the two halves of the OTA stay mirror images.
    set pins {oap -17 0.4 cmfb -14 0.4 vbp -12 0.4 vbnc -9 0.4 vbpc -7.5 0.4 vbn -6.5 0.4
              vdda -4 1.0 vssa -2.5 1.0 vgp -1 0.4 vgn 1 0.4 vssa 2.5 1.0 vdda 4 1.0
              vbn 6.5 0.4 vbpc 7.5 0.4 vbnc 9 0.4 vbp 12 0.4 cmfb 14 0.4 oan 17 0.4}
    set links {fa -5.5 fb 5.5 tail 0 na -6.5 nb 6.5}
    foreach {net offset width} [concat $pins {*}[lmap {net offset} $links {list $net $offset 0.4}]] {
        lappend trunk_x($net) [expr {$center + $offset}]
        set trunk_w($net) $width
    }

    # Define drawing helpers
    set rect {{layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        paint $layer
    }}
    set via1 {{rect x y dir} {
        if {$dir eq "h"} {set mx 0.16; set my 0.13} else {set mx 0.13; set my 0.16}
        apply $rect metal1 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
        apply $rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        apply $rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    }}
    set via2 {{rect x y width} {
        set half [expr {max(0.14, $width/2.0 - 0.06)}]
        apply $rect metal2 [expr {$x-$half-0.045}] [expr {$y-0.16}] [expr {$x+$half+0.045}] [expr {$y+0.16}]
        apply $rect metal3 [expr {$x-$half-0.06}] [expr {$y-0.2}] [expr {$x+$half+0.06}] [expr {$y+0.2}]
        apply $rect via2 [expr {$x-$half}] [expr {$y-0.14}] [expr {$x+$half}] [expr {$y+0.14}]
    }}
    set ring {{rect tap contact x0 y0 x1 y1 width} {
        set half [expr {$width/2.0}]
        foreach layer [list $tap locali metal1] {
            apply $rect $layer $x0 [expr {$y1-$width}] $x1 $y1
            apply $rect $layer $x0 $y0 $x1 [expr {$y0+$width}]
            apply $rect $layer $x0 $y0 [expr {$x0+$width}] $y1
            apply $rect $layer [expr {$x1-$width}] $y0 $x1 $y1
        }
        foreach layer [list $contact mcon] {
            set top [expr {$y1-$half}]
            set bottom [expr {$y0+$half}]
            set left [expr {$x0+$half}]
            set right [expr {$x1-$half}]
            apply $rect $layer [expr {$x0+$width+0.1}] [expr {$top-0.085}] [expr {$x1-$width-0.1}] [expr {$top+0.085}]
            apply $rect $layer [expr {$x0+$width+0.1}] [expr {$bottom-0.085}] [expr {$x1-$width-0.1}] [expr {$bottom+0.085}]
            apply $rect $layer [expr {$left-0.085}] [expr {$y0+$width+0.1}] [expr {$left+0.085}] [expr {$y1-$width-0.1}]
            apply $rect $layer [expr {$right-0.085}] [expr {$y0+$width+0.1}] [expr {$right+0.085}] [expr {$y1-$width-0.1}]
        }
    }}

    # Place a device by its diffusion centre and return its strip and pad geometry
    set device {{name type w l nf x y} {
        set finger [expr {double($w)/$nf}]
        set pitch [expr {$l + 0.29}]
        set half [expr {($nf*$pitch + 0.29)/2.0}]
        if {[string match pfet* $type]} {
            set side 0.18; set below 0.31; set above 0.5; set pad 0.32
        } else {
            set side 0; set below 0.13; set above 0.44; set pad 0.275
        }
        set llx [expr {$x - $half - $side}]
        set lly [expr {$y - $finger/2.0 - $below}]
        box values [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
        magic::gencell sky130::sky130_fd_pr__$type $name w $finger l $l nf $nf guard 0 topc 1 botc 0
        set expect [list [expr {round($llx*200)}] [expr {round($lly*200)}] \
            [expr {round(($x + $half + $side)*200)}] [expr {round(($y + $finger/2.0 + $above)*200)}]]
        if {[box values] ne $expect} {
            error "$name: bounding box [box values] differs from expected $expect"
        }
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$x + ($k - $nf/2.0)*$pitch}]
        }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$x + ($k - $nf/2.0 + 0.5)*$pitch}]
        }
        return [dict create strips $strips gates $gates pad [expr {$y + $finger/2.0 + $pad}] \
            bottom [expr {$y - $finger/2.0 - 0.13}] rail [expr {$finger/4.0}] \
            railh [expr {min(0.8, $finger/2.0 - 0.3)}] half $half]
    }}

    # Draw a horizontal metal2 rail over the chosen strips with one via1 per strip
    set rail {{rect via1 strips y height xs} {
        set xmin [tcl::mathfunc::min {*}$strips {*}$xs]
        set xmax [tcl::mathfunc::max {*}$strips {*}$xs]
        apply $rect metal2 [expr {$xmin-0.16}] [expr {$y-$height/2.0}] [expr {$xmax+0.16}] [expr {$y+$height/2.0}]
        foreach x $strips {apply $via1 $rect $x $y v}
    }}

    # Draw a metal1 gate bar over the pads with a via stack to each trunk
    set gatebar {{rect via1 via2 gates y xs} {
        set xmin [tcl::mathfunc::min {*}$gates {*}$xs]
        set xmax [tcl::mathfunc::max {*}$gates {*}$xs]
        apply $rect metal1 [expr {$xmin-0.16}] [expr {$y-0.115}] [expr {$xmax+0.16}] [expr {$y+0.115}]
        foreach x $xs {
            apply $via1 $rect $x $y h
            apply $via2 $rect $x $y 0.4
        }
    }}

    # Split strips into even and odd indices
    set split {{strips} {
        set even {}; set odd {}
        set k 0
        foreach x $strips {
            if {$k % 2 == 0} {lappend even $x} else {lappend odd $x}
            incr k
        }
        return [list $even $odd]
    }}

    # Open the cell
    cellname create caudsm_int1_ota
    load caudsm_int1_ota
    units internal
    snap internal

    # Place the input pair as A B B A fingers with a dummy on each side
    set ring_top -1.5
    set pair_fw [expr {double($pair_w)/$pair_nf}]
    set pair_fingers [expr {2*$pair_nf}]
    set pair_pad [expr {$ring_top - $ring_width - 0.75}]
    set pair_y [expr {$pair_pad - 0.275 - $pair_fw/2.0}]
    set pair [apply $device pair nfet_01v8_lvt [expr {$pair_fw*$pair_fingers}] $pair_l $pair_fingers $center $pair_y]

    # Keep the dummies on their own diffusion with gate, source and drain on one net, because only
    # such a device is dropped by netgen (ignore shorted), and a dummy sharing the pair diffusion cannot be.
    set dummy_half [expr {($pair_l + 0.58)/2.0}]
    set dummy_dx [expr {[dict get $pair half] + $dummy_gap + $dummy_half}]
    set pair_extent [dict get $pair half]
    set dummies {}
    if {$pair_dummies} {
        set pair_extent [expr {$dummy_dx + $dummy_half}]
        foreach side {-1 1} name {dummy_left dummy_right} {
            lappend dummies [apply $device $name nfet_01v8_lvt $pair_fw $pair_l 1 \
                [expr {$center + $side*$dummy_dx}] $pair_y]
        }
    }

    # Place the tail source below the pair
    set tail_fw [expr {double($tail_w)/$tail_nf}]
    set tail_y [expr {[dict get $pair bottom] - $row_gap - 0.44 - $tail_fw/2.0}]
    set tail [apply $device m0 nfet_01v8 $tail_w $tail_l $tail_nf $center $tail_y]

    # Draw the guard ring of the input group
    set top_half [expr {max($pair_extent, [dict get $tail half]) + $ring_clear + 0.1}]
    foreach x $trunk_x(vbn) {
        set top_half [expr {max($top_half, abs($x - $center) + 0.5)}]
    }
    set ring1_bottom [expr {[dict get $tail bottom] - $ring_clear - $ring_width}]
    apply $ring $rect psd psc [expr {$center-$top_half-$ring_width}] $ring1_bottom \
        [expr {$center+$top_half+$ring_width}] $ring_top $ring_width

    # Place the PMOS twins in one well
    set well_top [expr {$ring1_bottom - $well_gap}]
    set nring_top [expr {$well_top - $well_margin}]
    set source_fw [expr {double($source_w)/$source_nf}]
    set source_half [expr {($source_nf*($source_l + 0.29) + 0.29)/2.0}]
    set source_y [expr {$nring_top - $ring_width - $ring_clear - 0.485 - $source_fw/2.0}]
    set source_dx [expr {$twin_gap/2.0 + $source_half}]
    set m3 [apply $device m3 pfet_01v8 $source_w $source_l $source_nf [expr {$center-$source_dx}] $source_y]
    set m4 [apply $device m4 pfet_01v8 $source_w $source_l $source_nf [expr {$center+$source_dx}] $source_y]

    set pcas_fw [expr {double($pcas_w)/$pcas_nf}]
    set pcas_half [expr {($pcas_nf*($pcas_l + 0.29) + 0.29)/2.0}]
    set pcas_y [expr {[dict get $m3 bottom] - $row_gap - 0.485 - $pcas_fw/2.0}]
    set pcas_dx [expr {$twin_gap/2.0 + $pcas_half}]
    set m5 [apply $device m5 pfet_01v8 $pcas_w $pcas_l $pcas_nf [expr {$center-$pcas_dx}] $pcas_y]
    set m6 [apply $device m6 pfet_01v8 $pcas_w $pcas_l $pcas_nf [expr {$center+$pcas_dx}] $pcas_y]

    # Draw the n-well and its guard ring
    set gate_reach 0
    foreach net {vbp vbpc vbnc cmfb} {
        foreach x $trunk_x($net) {
            set gate_reach [expr {max($gate_reach, abs($x - $center) + 0.5)}]
        }
    }
    set well_half [expr {max($twin_gap/2.0 + 2*max($source_half, $pcas_half) + 0.18 + $ring_clear, \
        $gate_reach) + $ring_width}]
    set nring_bottom [expr {[dict get $m5 bottom] - $ring_clear - $ring_width}]
    apply $rect nwell [expr {$center-$well_half-$well_margin}] [expr {$nring_bottom-$well_margin}] \
        [expr {$center+$well_half+$well_margin}] $well_top
    apply $ring $rect nsd nsc [expr {$center-$well_half}] $nring_bottom \
        [expr {$center+$well_half}] $nring_top $ring_width

    # Place the NMOS cascodes and sinks
    set ring2_top [expr {$nring_bottom - $well_margin - $well_gap}]
    set ncas_fw [expr {double($ncas_w)/$ncas_nf}]
    set ncas_half [expr {($ncas_nf*($ncas_l + 0.29) + 0.29)/2.0}]
    set ncas_y [expr {$ring2_top - $ring_width - $ring_clear - 0.44 - $ncas_fw/2.0}]
    set ncas_dx [expr {$twin_gap/2.0 + $ncas_half}]
    set m7 [apply $device m7 nfet_01v8 $ncas_w $ncas_l $ncas_nf [expr {$center-$ncas_dx}] $ncas_y]
    set m8 [apply $device m8 nfet_01v8 $ncas_w $ncas_l $ncas_nf [expr {$center+$ncas_dx}] $ncas_y]

    set sink_fw [expr {double($sink_w)/$sink_nf}]
    set sink_half [expr {($sink_nf*($sink_l + 0.29) + 0.29)/2.0}]
    set sink_y [expr {[dict get $m7 bottom] - $row_gap - 0.44 - $sink_fw/2.0}]
    set sink_dx [expr {$twin_gap/2.0 + $sink_half}]
    set m9 [apply $device m9 nfet_01v8 $sink_w $sink_l $sink_nf [expr {$center-$sink_dx}] $sink_y]
    set m10 [apply $device m10 nfet_01v8 $sink_w $sink_l $sink_nf [expr {$center+$sink_dx}] $sink_y]

    # Draw the guard ring of the output group
    set ring2_half [expr {max($twin_gap/2.0 + 2*max($ncas_half, $sink_half) + $ring_clear, \
        $gate_reach) + $ring_width}]
    set ring2_bottom [expr {[dict get $m9 bottom] - $ring_clear - $ring_width}]
    apply $ring $rect psd psc [expr {$center-$ring2_half}] $ring2_bottom \
        [expr {$center+$ring2_half}] $ring2_top $ring_width

    # Wire the pair diffusions
    set fa_strips {}; set fb_strips {}; set tail_strips {}
    set k 0
    foreach x [dict get $pair strips] {
        switch [expr {$k % 4}] {
            0 {lappend fa_strips $x}
            1 - 3 {lappend tail_strips $x}
            2 {lappend fb_strips $x}
        }
        incr k
    }
    set rail_h 0.6
    apply $rail $rect $via1 $fa_strips [expr {$pair_y + 0.3125*$pair_fw}] $rail_h $trunk_x(fa)
    apply $rail $rect $via1 $fb_strips [expr {$pair_y + 0.125*$pair_fw}] $rail_h $trunk_x(fb)
    apply $rail $rect $via1 $tail_strips [expr {$pair_y - 0.1875*$pair_fw}] $rail_h $trunk_x(tail)

    # Wire the pair gates
    set bar_y [expr {$pair_pad + 0.7}]
    set a_gates {}; set b_centres {}
    set gates [dict get $pair gates]
    set k 0
    foreach x $gates {
        switch [expr {$k % 4}] {
            0 - 3 {
                lappend a_gates $x
                apply $via1 $rect $x $pair_pad h
                apply $rect metal2 [expr {$x-0.16}] $pair_pad [expr {$x+0.16}] $bar_y
            }
            1 {
                set next [lindex $gates [expr {$k+1}]]
                apply $rect metal1 [expr {$x-0.145}] [expr {$pair_pad-0.115}] [expr {$next+0.145}] [expr {$pair_pad+0.115}]
                set middle [expr {($x + $next)/2.0}]
                lappend b_centres $middle
                apply $via1 $rect $middle $pair_pad h
                apply $via2 $rect $middle $pair_pad 0.4
            }
        }
        incr k
    }
    set xmin [tcl::mathfunc::min {*}$a_gates $trunk_x(vgp)]
    set xmax [tcl::mathfunc::max {*}$a_gates $trunk_x(vgp)]
    apply $rect metal2 [expr {$xmin-0.2}] [expr {$bar_y-0.16}] [expr {$xmax+0.16}] [expr {$bar_y+0.16}]
    apply $via2 $rect $trunk_x(vgp) $bar_y 0.4
    set xmin [tcl::mathfunc::min {*}$b_centres $trunk_x(vgn)]
    set xmax [tcl::mathfunc::max {*}$b_centres $trunk_x(vgn)]
    apply $rect metal3 [expr {$xmin-0.2}] [expr {$pair_pad-0.2}] [expr {$xmax+0.2}] [expr {$pair_pad+0.2}]

    # Tie each dummy to the tail
    # The dummies face only the outer fa strips. On vssa they gave fa some
    # 3 fF more capacitance to vssa than fb, on the tail fa sees the tail on
    # both sides as fb does.
    set dummy_strips {}
    foreach dummy $dummies {
        lassign [dict get $dummy strips] left right
        apply $rect metal1 [expr {$left-0.115}] [expr {$pair_pad-0.3}] [expr {$right+0.115}] \
            [expr {$pair_pad+0.2}]
        lappend dummy_strips $left $right
    }
    if {$dummy_strips ne ""} {
        apply $rail $rect $via1 $dummy_strips [expr {$pair_y - 0.1875*$pair_fw}] $rail_h $trunk_x(tail)
    }

    # Wire the tail source
    lassign [apply $split [dict get $tail strips]] even odd
    set y [dict get $tail rail]
    set h [dict get $tail railh]
    apply $rail $rect $via1 $odd [expr {$tail_y + $y}] $h $trunk_x(tail)
    apply $rail $rect $via1 $even [expr {$tail_y - $y}] $h $trunk_x(vssa)
    apply $gatebar $rect $via1 $via2 [dict get $tail gates] [dict get $tail pad] $trunk_x(vbn)

    # Wire the PMOS sources and cascodes
    lassign [apply $split [dict get $m3 strips]] left_even left_odd
    lassign [apply $split [dict get $m4 strips]] right_even right_odd
    set y [dict get $m3 rail]
    set h [dict get $m3 railh]
    apply $rail $rect $via1 [concat $left_even $right_even] [expr {$source_y + $y}] $h $trunk_x(vdda)
    apply $rail $rect $via1 $left_odd [expr {$source_y - $y}] $h $trunk_x(fa)
    apply $rail $rect $via1 $right_odd [expr {$source_y - $y}] $h $trunk_x(fb)
    apply $gatebar $rect $via1 $via2 [concat [dict get $m3 gates] [dict get $m4 gates]] \
        [dict get $m3 pad] $trunk_x(vbp)

    lassign [apply $split [dict get $m5 strips]] left_even left_odd
    lassign [apply $split [dict get $m6 strips]] right_even right_odd
    set y [dict get $m5 rail]
    set h [dict get $m5 railh]
    apply $rail $rect $via1 $left_even [expr {$pcas_y + $y}] $h $trunk_x(fa)
    apply $rail $rect $via1 $right_even [expr {$pcas_y + $y}] $h $trunk_x(fb)
    apply $rail $rect $via1 $left_odd [expr {$pcas_y - $y}] $h $trunk_x(oap)
    apply $rail $rect $via1 $right_odd [expr {$pcas_y - $y}] $h $trunk_x(oan)
    apply $gatebar $rect $via1 $via2 [concat [dict get $m5 gates] [dict get $m6 gates]] \
        [dict get $m5 pad] $trunk_x(vbpc)

    # Wire the NMOS cascodes and sinks
    lassign [apply $split [dict get $m7 strips]] left_even left_odd
    lassign [apply $split [dict get $m8 strips]] right_even right_odd
    set y [dict get $m7 rail]
    set h [dict get $m7 railh]
    apply $rail $rect $via1 $left_odd [expr {$ncas_y + $y}] $h $trunk_x(oap)
    apply $rail $rect $via1 $right_odd [expr {$ncas_y + $y}] $h $trunk_x(oan)
    apply $rail $rect $via1 $left_even [expr {$ncas_y - $y}] $h $trunk_x(na)
    apply $rail $rect $via1 $right_even [expr {$ncas_y - $y}] $h $trunk_x(nb)
    apply $gatebar $rect $via1 $via2 [concat [dict get $m7 gates] [dict get $m8 gates]] \
        [dict get $m7 pad] $trunk_x(vbnc)

    lassign [apply $split [dict get $m9 strips]] left_even left_odd
    lassign [apply $split [dict get $m10 strips]] right_even right_odd
    set y [dict get $m9 rail]
    set h [dict get $m9 railh]
    apply $rail $rect $via1 $left_odd [expr {$sink_y + $y}] $h $trunk_x(na)
    apply $rail $rect $via1 $right_odd [expr {$sink_y + $y}] $h $trunk_x(nb)
    apply $rail $rect $via1 [concat $left_even $right_even] [expr {$sink_y - $y}] $h $trunk_x(vssa)
    apply $gatebar $rect $via1 $via2 [concat [dict get $m9 gates] [dict get $m10 gates]] \
        [dict get $m9 pad] $trunk_x(cmfb)

    # Collect the via2 landings of every trunk and link
    set ring1_y [expr {$ring_top - $ring_width/2.0}]
    set nring_y [expr {$nring_top - $ring_width/2.0}]
    set ring2_y [expr {$ring2_top - $ring_width/2.0}]
    set landings [dict create \
        vgp [list $bar_y] \
        vgn [list $pair_pad] \
        vssa [list $ring1_y [expr {$tail_y - [dict get $tail rail]}] $ring2_y \
            [expr {$sink_y - [dict get $m9 rail]}]] \
        vdda [list $nring_y [expr {$source_y + [dict get $m3 rail]}]] \
        vbn [list [dict get $tail pad]] \
        vbp [list [dict get $m3 pad]] \
        vbpc [list [dict get $m5 pad]] \
        vbnc [list [dict get $m7 pad]] \
        cmfb [list [dict get $m9 pad]] \
        oap [list [expr {$pcas_y - [dict get $m5 rail]}] [expr {$ncas_y + [dict get $m7 rail]}]] \
        oan [list [expr {$pcas_y - [dict get $m6 rail]}] [expr {$ncas_y + [dict get $m8 rail]}]] \
        fa [list [expr {$pair_y + 0.3125*$pair_fw}] [expr {$source_y - [dict get $m3 rail]}] \
            [expr {$pcas_y + [dict get $m5 rail]}]] \
        fb [list [expr {$pair_y + 0.125*$pair_fw}] [expr {$source_y - [dict get $m4 rail]}] \
            [expr {$pcas_y + [dict get $m6 rail]}]] \
        tail [list [expr {$pair_y - 0.1875*$pair_fw}] [expr {$tail_y + [dict get $tail rail]}]] \
        na [list [expr {$ncas_y - [dict get $m7 rail]}] [expr {$sink_y + [dict get $m9 rail]}]] \
        nb [list [expr {$ncas_y - [dict get $m8 rail]}] [expr {$sink_y + [dict get $m10 rail]}]]]

    # Draw the ring via stacks for the supplies
    foreach x $trunk_x(vssa) {
        apply $via1 $rect $x $ring1_y h
        apply $via1 $rect $x $ring2_y h
    }
    foreach x $trunk_x(vdda) {
        apply $via1 $rect $x $nring_y h
    }

    # Draw the trunks, the links and the pins
    # The vgn via2 sits on the B gate bars already, so its landing gets no second one.
    dict for {net ys} $landings {
        set half [expr {$trunk_w($net)/2.0}]
        if {[lsearch -exact $pins $net] >= 0} {
            set top -0.6
        } else {
            set top [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        foreach x $trunk_x($net) {
            foreach y $ys {
                if {$net ne "vgn"} {apply $via2 $rect $x $y $trunk_w($net)}
            }
            apply $rect metal3 [expr {$x-$half}] $bottom [expr {$x+$half}] $top
        }
    }
    foreach {net offset width} $pins {
        set x [expr {$center + $offset}]
        set half [expr {$width/2.0}]
        apply $rect metal2 [expr {$x-$half}] -1.0 [expr {$x+$half}] 0
        apply $rect metal3 [expr {$x-$half}] -1.0 [expr {$x+$half}] -0.6
        apply $rect via2 [expr {$x-$half+0.06}] -0.94 [expr {$x+$half-0.06}] -0.66
        box values [format %.3fum [expr {$x-$half}]] -1.0um [format %.3fum [expr {$x+$half}]] 0um
        label $net c metal2
        port make
    }

    # Save the cell and its devices
    select top cell
    set bounds {}
    foreach value [box values] {lappend bounds [format %.3f [expr {$value*0.005}]]}
    puts "int1_ota: drew caudsm_int1_ota, bounding box $bounds um"
    select clear
    writeall force caudsm_int1_ota {*}[cellname list children caudsm_int1_ota]
}
