# Capacitor array of caudsm_int1

proc int1_caps {} {
    # Set unit and array sizes (um)
    set unit_width 5
    set unit_length 5
    set columns 8
    set rows 6
    set axis_gap 3.6
    set line_gap 7.68
    set block_gap 1.6
    set outer_gap 1.68
    set row_gaps {1.6 1.2 10.8 1.2 1.6}
    set centre_x 41.5
    set top_edge -2.3
    set frame_width 0.8
    set line_width 0.4
    set track_pitch 0.8
    set corridor_margin 1.2
    set strap_width 1.0
    set pin_width 0.4
    set pin_pitch 1.5
    set supply_width 1.0
    set via_half 0.16
    set pad_y -0.75

    # Units inside the dummy ring, rows top down (A vgp/y1p, B vgn/y1n,
    # S tpp/cs1bp, T tpn/cs1bn, P and N cat over cap and can, Q and R cbt over
    # cbp and cbn). Every net keeps its centroid at the array centre, and the
    # corridor between the second and third rows carries every cross-axis link.
    #   A A P N B B
    #   A A S T B B
    #   B B T S A A
    #   B B Q R A A

    # Derive the unit outline
    # The generator centres its cell on the bottom plate. The capm top plate sits
    # 0.73 um off centre and the bottom-plate via3 tab runs along the far edge.
    set plate_half_x [expr {$unit_width / 2.0 + 0.93}]
    set plate_half_y [expr {$unit_length / 2.0 + 0.2}]
    set top_half_x [expr {$unit_width / 2.0 - 0.195}]
    set top_half_y [expr {$unit_length / 2.0 - 0.195}]
    set top_offset 0.73
    set tab_offset [expr {$unit_width / 2.0 + 0.67}]
    set tab_half_y [expr {$unit_length / 2.0 + 0.14}]
    set unit_pitch [expr {2 * $plate_half_x}]

    # Place the columns and rows
    # Odd columns are mirrored, so the two columns of a block face each other
    # with their top plates and the centre columns face the axis.
    set column_x(3) [expr {$centre_x - $axis_gap / 2.0 - $plate_half_x}]
    set column_x(2) [expr {$column_x(3) - $unit_pitch - $line_gap}]
    set column_x(1) [expr {$column_x(2) - $unit_pitch - $block_gap}]
    set column_x(0) [expr {$column_x(1) - $unit_pitch - $outer_gap}]
    for {set column 0} {$column < $columns} {incr column} {
        set mirror [expr {$columns - 1 - $column}]
        if {$column >= $columns / 2} {
            set column_x($column) [expr {2 * $centre_x - $column_x($mirror)}]
        }
        set flip($column) [expr {$column % 2 ? -1 : 1}]
    }
    set row_y(0) [expr {$top_edge - $plate_half_y}]
    for {set row 1} {$row < $rows} {incr row} {
        set gap [lindex $row_gaps [expr {$row - 1}]]
        set row_y($row) [expr {$row_y([expr {$row - 1}]) - 2 * $plate_half_y - $gap}]
    }
    set left_edge [expr {$column_x(0) - $plate_half_x}]
    set right_edge [expr {2 * $centre_x - $left_edge}]
    set bottom_edge [expr {$row_y([expr {$rows - 1}]) - $plate_half_y}]

    # Paint rectangles on the 5 nm grid
    set rect {{layer x1 y1 x2 y2} {
        set corners {}
        foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
            lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
        }
        box {*}$corners
        paint $layer
    }}
    set via {{layer x y} {
        upvar 1 rect rect via_half via_half
        set metals [dict get {via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
        foreach metal $metals {
            set half_x [expr {$metal eq "metal2" ? 0.2 : 0.25}]
            apply $rect $metal [expr {$x - $half_x}] [expr {$y - 0.25}] \
                [expr {$x + $half_x}] [expr {$y + 0.25}]
        }
        apply $rect $layer [expr {$x - $via_half}] [expr {$y - $via_half}] \
            [expr {$x + $via_half}] [expr {$y + $via_half}]
    }}
    set vline {{layer x y1 y2} {
        upvar 1 rect rect line_width line_width
        set half [expr {$line_width / 2.0}]
        apply $rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    }}
    set hline {{layer y x1 x2} {
        upvar 1 rect rect line_width line_width
        set half [expr {$line_width / 2.0}]
        apply $rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
    }}

    # Locate the plates of a unit
    set top_x {{column} {
        upvar 1 column_x column_x flip flip top_offset top_offset
        expr {$column_x($column) - $flip($column) * $top_offset}
    }}
    set tab_x {{column} {
        upvar 1 column_x column_x flip flip tab_offset tab_offset
        expr {$column_x($column) + $flip($column) * $tab_offset}
    }}

    # Start a fresh cell
    cellname create caudsm_int1_caps
    load caudsm_int1_caps

    # Draw the units
    set first_x [expr {$column_x(0) - $plate_half_x}]
    set first_y [expr {$row_y(0) - $plate_half_y}]
    box ${first_x}um ${first_y}um ${first_x}um ${first_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C0_0 \
        w $unit_width l $unit_length nx 1 ny 1
    set unit [instance list celldef C0_0]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row == 0 && $column == 0} continue
            set orientation [expr {$flip($column) > 0 ? 0 : "h"}]
            set name [getcell $unit $orientation child 0 0 \
                parent [format %.3fum $column_x($column)] [format %.3fum $row_y($row)]]
            select cell $name
            identify C${row}_$column
        }
    }

    # Short every dummy and tie it to the vssa frame
    set last_row [expr {$rows - 1}]
    set last_column [expr {$columns - 1}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row > 0 && $row < $last_row && $column > 0 && $column < $last_column} continue
            apply $rect metal4 [apply $top_x $column] [expr {$row_y($row) - 0.3}] \
                [apply $tab_x $column] [expr {$row_y($row) + 0.3}]
        }
    }
    set frame_left [expr {$left_edge - $frame_width}]
    set frame_right [expr {$right_edge + $frame_width}]
    apply $rect metal3 $frame_left $top_edge $frame_right [expr {$top_edge + $frame_width}]
    apply $rect metal3 $frame_left $bottom_edge $frame_right [expr {$bottom_edge - $frame_width}]
    apply $rect metal3 $frame_left [expr {$bottom_edge - $frame_width}] $left_edge \
        [expr {$top_edge + $frame_width}]
    apply $rect metal3 $right_edge [expr {$bottom_edge - $frame_width}] $frame_right \
        [expr {$top_edge + $frame_width}]

    # Join each Cint1 block
    # Top plates meet across the block gap on metal4 and the bottom plates
    # merge into one metal3 sheet under them.
    foreach {first_row first_column} {1 1 3 1 1 5 3 5} {
        set rows_pair [list $first_row [expr {$first_row + 1}]]
        set columns_pair [list $first_column [expr {$first_column + 1}]]
        set inner_left [expr {$column_x($first_column) + $plate_half_x}]
        set inner_right [expr {$column_x([expr {$first_column + 1}]) - $plate_half_x}]
        set outer_left [expr {$column_x($first_column) - $plate_half_x}]
        set outer_right [expr {$column_x([expr {$first_column + 1}]) + $plate_half_x}]
        set upper_y $row_y($first_row)
        set lower_y $row_y([expr {$first_row + 1}])
        apply $rect metal3 $inner_left [expr {$lower_y - $plate_half_y}] \
            $inner_right [expr {$upper_y + $plate_half_y}]
        apply $rect metal3 $outer_left [expr {$lower_y + $plate_half_y}] \
            $outer_right [expr {$upper_y - $plate_half_y}]
        foreach row $rows_pair {
            apply $rect metal4 [expr {$inner_left - 0.5}] [expr {$row_y($row) - $strap_width / 2}] \
                [expr {$inner_right + 0.5}] [expr {$row_y($row) + $strap_width / 2}]
        }
        foreach column $columns_pair {
            set x [apply $top_x $column]
            apply $rect metal4 [expr {$x - $strap_width / 2}] \
                [expr {$lower_y + $top_half_y - 0.1}] \
                [expr {$x + $strap_width / 2}] [expr {$upper_y - $top_half_y + 0.1}]
        }
    }

    # Place the corridor tracks
    # Tracks of the p half lie above the middle shield and those of the n half
    # below it. The outer shields cover the span where a track passes units of
    # the other half or of the Cs1 pair.
    set corridor_top [expr {$row_y(2) - $plate_half_y}]
    set slot_x {}
    for {set slot 0} {$slot < 5} {incr slot} {
        lappend slot_x [expr {$column_x(2) + $plate_half_x + $line_gap / 2.0 \
            + ($slot - 2) * $pin_pitch}]
    }
    set mirror_x {{x} {upvar 1 centre_x centre_x; expr {2 * $centre_x - $x}}}
    set shield_start [expr {$column_x(3) - $plate_half_x - 0.2}]
    set shield_end [expr {$frame_right - 0.4}]
    set tracks [list \
        [list vssa $shield_start $shield_end] \
        [list vgp [expr {$column_x(2) - 1.6}] [expr {$column_x(5) - 0.4}]] \
        [list y1p [apply $tab_x 2] [expr {$column_x(5) - 1.7}]] \
        [list cs1bp [apply $tab_x 3] [expr {$column_x(4) + 1.7}]] \
        [list tpp [lindex $slot_x 0] [expr {$column_x(4) + 0.4}]] \
        [list vssa [expr {$frame_left + 0.4}] $shield_end] \
        [list tpn [expr {$column_x(3) - 0.4}] [apply $mirror_x [lindex $slot_x 0]]] \
        [list cs1bn [expr {$column_x(3) - 1.7}] [apply $tab_x 4]] \
        [list y1n [expr {$column_x(2) + 1.7}] [apply $tab_x 5]] \
        [list vgn [expr {$column_x(2) + 0.4}] [expr {$column_x(5) + 1.6}]] \
        [list vssa $shield_start $shield_end]]
    set index 0
    foreach track $tracks {
        lassign $track net from to
        set y [expr {$corridor_top - $corridor_margin - $line_width / 2.0 - $index * $track_pitch}]
        apply $hline metal3 $y [expr {$from - 0.2}] [expr {$to + 0.2}]
        if {$net ne "vssa"} {
            set track_y($net) $y
        }
        incr index
    }

    # Drop the row 2 taps and raise the row 3 taps onto their tracks
    # A tap is a metal4 line from a top plate or a bottom-plate tab. Taps that
    # would meet a tab from the other side use a metal3 tongue off the plate.
    set taps [list \
        vgp 2 2 top [expr {$column_x(2) - 1.6}] \
        y1p 2 2 tab [apply $tab_x 2] \
        cs1bp 2 3 tab [apply $tab_x 3] \
        tpp 2 3 top [expr {$column_x(3) + 1.6}] \
        tpn 2 4 top [expr {$column_x(4) - 1.6}] \
        cs1bn 2 4 tab [apply $tab_x 4] \
        y1n 2 5 tab [apply $tab_x 5] \
        vgn 2 5 top [expr {$column_x(5) + 1.6}] \
        vgn 3 2 top [expr {$column_x(2) + 0.4}] \
        y1n 3 2 tongue [expr {$column_x(2) + 1.7}] \
        cs1bn 3 3 tongue [expr {$column_x(3) - 1.7}] \
        tpn 3 3 top [expr {$column_x(3) - 0.4}] \
        tpp 3 4 top [expr {$column_x(4) + 0.4}] \
        cs1bp 3 4 tongue [expr {$column_x(4) + 1.7}] \
        y1p 3 5 tongue [expr {$column_x(5) - 1.7}] \
        vgp 3 5 top [expr {$column_x(5) - 0.4}]]
    foreach {net row column kind x} $taps {
        set y $row_y($row)
        set side [expr {$row == 2 ? -1 : 1}]
        switch $kind {
            top {set start [expr {$y + $side * ($top_half_y - 0.1)}]}
            tab {set start [expr {$y + $side * ($tab_half_y - 0.1)}]}
            tongue {
                set edge [expr {$y + $side * $plate_half_y}]
                set start [expr {$edge + $side * 0.35}]
                apply $rect metal3 [expr {$x - 0.25}] [expr {$edge - $side * 0.05}] \
                    [expr {$x + 0.25}] [expr {$edge + $side * 0.65}]
                apply $via via3 $x $start
            }
        }
        apply $vline metal4 $x $start $track_y($net)
        apply $via via3 $x $track_y($net)
    }

    # Join the cbt plates in the bottom row
    # The cbt line then climbs the axis to its pin and screens tpp from tpn.
    set q_x [apply $top_x 3]
    set r_x [apply $top_x 4]
    apply $rect metal4 [expr {$q_x + $top_half_x - 0.1}] [expr {$row_y(4) - $strap_width / 2}] \
        [expr {$r_x - $top_half_x + 0.1}] [expr {$row_y(4) + $strap_width / 2}]

    # Join the cat plates and pass cbt under them on metal3
    # A metal3 bridge for cat would sit closer than 1.34 um to the P and N
    # capm, so the axis line takes the dip instead.
    set p_x [apply $top_x 3]
    set n_x [apply $top_x 4]
    apply $rect metal4 [expr {$p_x + $top_half_x - 0.1}] [expr {$row_y(1) - 0.25}] \
        [expr {$n_x - $top_half_x + 0.1}] [expr {$row_y(1) + 0.25}]
    set dip_low [expr {$row_y(1) - 0.9}]
    set dip_high [expr {$row_y(1) + 0.9}]
    apply $vline metal4 $centre_x $row_y(4) $dip_low
    apply $via via3 $centre_x $dip_low
    apply $vline metal3 $centre_x $dip_low $dip_high
    apply $via via3 $centre_x $dip_high
    apply $vline metal4 $centre_x $dip_high $pad_y

    # Run the pin lines down the gaps
    # Every line sits under its own pin, so the pin order along the top edge
    # follows the slot order in the gaps.
    set jog_y [expr {$row_y(0) - $plate_half_y - [lindex $row_gaps 0] / 2.0}]
    set pin_x {}
    foreach sign {-1 1} {
        if {$sign < 0} {
            set names {y1p vgp tpp cbp cap cs1bp cat}
            set slots $slot_x
            set block 1
            set centre_column 3
        } else {
            set names {y1n vgn tpn cbn can cs1bn}
            set slots [lmap x $slot_x {apply $mirror_x $x}]
            set block 6
            set centre_column 4
        }
        set outer_x [expr {$column_x($block) + $sign * ($plate_half_x + $outer_gap / 2.0)}]
        set inner_block [expr {$block - $sign}]
        set strap_x [expr {($column_x($block) + $column_x($inner_block)) / 2.0}]
        set outer_tab [apply $tab_x $block]
        set centre_tab [apply $tab_x $centre_column]
        set centre_top [apply $top_x $centre_column]
        lassign $names y1 vg tp cb ca cs1 ct
        lassign $slots tp_x cb_x ca_x cs1_x ct_x

        # Take y1 from the outer tab and vg from the block straps
        apply $vline metal4 $outer_tab [expr {$row_y(1) + $tab_half_y - 0.1}] $jog_y
        apply $hline metal4 $jog_y $outer_tab $outer_x
        apply $vline metal4 $outer_x $jog_y $pad_y
        apply $vline metal4 $strap_x $row_y(1) $pad_y
        dict set pin_x $y1 $outer_x
        dict set pin_x $vg $strap_x

        # Bring tp down to its corridor track
        apply $vline metal4 $tp_x $track_y($tp) $pad_y
        apply $via via3 $tp_x $track_y($tp)
        dict set pin_x $tp $tp_x

        # Run cb down to the bottom row
        apply $vline metal4 $cb_x $row_y(4) $pad_y
        apply $hline metal4 $row_y(4) $cb_x $centre_tab
        dict set pin_x $cb $cb_x

        # Reach the ca plate with a metal3 tongue under the cs1 line
        set plate_side [expr {$column_x($centre_column) + $sign * $plate_half_x}]
        apply $rect metal3 [expr {$ca_x + $sign * 0.25}] [expr {$row_y(1) - 0.3}] \
            [expr {$plate_side - $sign * 0.05}] [expr {$row_y(1) + 0.3}]
        apply $via via3 $ca_x $row_y(1)
        apply $vline metal4 $ca_x $row_y(1) $pad_y
        dict set pin_x $ca $ca_x

        # Join cs1 to its tab in row 2
        apply $vline metal4 $cs1_x $row_y(2) $pad_y
        apply $hline metal4 $row_y(2) $cs1_x $centre_tab
        dict set pin_x $cs1 $cs1_x

        # Lead cat out of the P plate over row 1
        if {$ct ne ""} {
            apply $vline metal4 $centre_top [expr {$row_y(1) + $top_half_y - 0.1}] $jog_y
            apply $hline metal4 $jog_y $ct_x $centre_top
            apply $vline metal4 $ct_x $jog_y $pad_y
            dict set pin_x $ct $ct_x
        }
    }
    dict set pin_x cbt $centre_x
    dict set pin_x vssa [expr {$centre_x - 2.0}]

    # Drop the pins to their lines
    set port_order {tpp tpn cs1bp cs1bn vgp vgn y1p y1n cat cbt cap can cbp cbn vssa}
    foreach net $port_order {
        set x [dict get $pin_x $net]
        if {$net eq "vssa"} {
            set half [expr {$supply_width / 2.0}]
            apply $rect metal2 [expr {$x - $half}] $top_edge [expr {$x + $half}] 0
            apply $rect via2 [expr {$x - $half + 0.1}] [expr {$top_edge + 0.15}] \
                [expr {$x + $half - 0.1}] [expr {$top_edge + $frame_width - 0.15}]
        } else {
            set half [expr {$pin_width / 2.0}]
            apply $via via2 $x $pad_y
            apply $via via3 $x $pad_y
            apply $rect metal2 [expr {$x - $half}] [expr {$pad_y - 0.25}] [expr {$x + $half}] 0
        }
        box [format %.3fum [expr {$x - 0.1}]] -0.2um [format %.3fum [expr {$x + 0.1}]] -0.1um
        label $net c metal2
        port make
    }

    # Save the unit ahead of the array
    # The unit is saved first so that the array records its final timestamp.
    load $unit
    save $unit
    load caudsm_int1_caps
    save caudsm_int1_caps
}
