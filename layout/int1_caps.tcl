# Capacitor array of caudsm_int1

proc int1_caps {} {
    # Set unit and array sizes (um)
    set unit_width 5
    set unit_length 5
    set columns 8
    set rows 6
    set sense_units 4
    set axis_gap 3.6
    set line_gap 7.68
    set block_gap 1.6
    set outer_gap 1.68
    set row_gaps {1.6 1.2 10.8 1.2 1.6}
    set centre_x 41.5
    set ::int1_axis(caudsm_int1_caps) $centre_x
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
    # cbp and cbn, C and D cmfb over y1p and y1n). Every net keeps its centroid
    # at the array centre, and the corridor between the second and third rows
    # carries every cross-axis link. The sense columns hold sense_units of
    # each of C and D and grow outwards, two units of each net a column.
    # C and D alternate down a column, so that both border A and B alike.
    #   C A A P N B B D
    #   D A A S T B B C
    #   C B B T S A A D
    #   D B B Q R A A C
    if {$sense_units < 2 || $sense_units > 8 || $sense_units % 2} {
        error "int1_caps: sense_units must be 2, 4, 6 or 8, not $sense_units"
    }
    set sense_half [expr {$sense_units / 2}]
    set sense_columns [expr {($sense_half + 1) / 2}]
    set left_dummy [expr {-$sense_columns}]
    set right_dummy [expr {$columns - 1 + $sense_columns}]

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
    for {set column 0} {$column >= $left_dummy} {incr column -1} {
        set column_x($column) [expr {$column_x([expr {$column + 1}]) - $unit_pitch - $outer_gap}]
    }
    for {set column $left_dummy} {$column <= $right_dummy} {incr column} {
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
    set left_edge [expr {$column_x($left_dummy) - $plate_half_x}]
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
    set mirror_x {{x} {upvar 1 centre_x centre_x; expr {2 * $centre_x - $x}}}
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
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C0_[expr {-$left_dummy}] \
        w $unit_width l $unit_length nx 1 ny 1
    set unit [instance list celldef C0_[expr {-$left_dummy}]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column $left_dummy} {$column <= $right_dummy} {incr column} {
            if {$row == 0 && $column == 0} continue
            set orientation [expr {$flip($column) > 0 ? 0 : "h"}]
            set name [getcell $unit $orientation child 0 0 \
                parent [format %.3fum $column_x($column)] [format %.3fum $row_y($row)]]
            select cell $name
            identify C${row}_[expr {$column - $left_dummy}]
        }
    }

    # Fill the sense columns from the inside out
    # Slots left over in the outer sense column hold spare units shorted on
    # cmfb, which LVS drops.
    set sense_slots {}
    for {set index 0} {$index < $sense_columns} {incr index} {
        set left [expr {-$index}]
        set right [expr {$columns - 1 + $index}]
        foreach row {1 3 4 2} kind {C C D D} order {0 1 0 1} {
            set used [expr {2 * $index + $order < $sense_half}]
            set twin [dict get {C D D C} $kind]
            lappend sense_slots $row $left [expr {$used ? $kind : "spare"}] \
                $row $right [expr {$used ? $twin : "spare"}]
        }
    }

    # Short every dummy and tie it to the vssa frame
    set last_row [expr {$rows - 1}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column $left_dummy} {$column <= $right_dummy} {incr column} {
            if {$row > 0 && $row < $last_row && $column > $left_dummy && $column < $right_dummy} continue
            apply $rect metal4 [apply $top_x $column] [expr {$row_y($row) - 0.3}] \
                [apply $tab_x $column] [expr {$row_y($row) + 0.3}]
        }
    }
    foreach {row column kind} $sense_slots {
        if {$kind eq "spare"} {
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

    # Join the sense columns
    # A sense unit merges its bottom plate with the unit on its inner side
    # where both are on one net, and the others take a tap into the corridor.
    # A metal4 line in the gap beyond column 0, which both neighbouring top
    # plates face, collects the top plates and runs on to a cmfb pin at each
    # edge of the array.
    set cmfb_x(-1) [expr {($column_x(-1) + $column_x(0)) / 2.0}]
    set cmfb_x(1) [apply $mirror_x $cmfb_x(-1)]
    set sense_taps {}
    foreach {row column kind} $sense_slots {
        set side [expr {$column < $columns / 2 ? -1 : 1}]
        apply $rect metal4 $cmfb_x($side) [expr {$row_y($row) - $strap_width / 2}] \
            [apply $top_x $column] [expr {$row_y($row) + $strap_width / 2}]
        if {$kind eq "spare"} continue
        set inner [expr {$column - $side}]
        set beside [expr {($row <= 2) == ($side < 0) ? "C" : "D"}]
        if {$column in [list 0 [expr {$columns - 1}]] && $kind ne $beside} {
            lappend sense_taps $row $column $kind
            continue
        }
        apply $rect metal3 [expr {$column_x($column) - $side * $plate_half_x}] \
            [expr {$row_y($row) - $plate_half_y}] \
            [expr {$column_x($inner) + $side * $plate_half_x}] [expr {$row_y($row) + $plate_half_y}]
    }

    # Place the corridor levels
    # Each cross-axis pair takes one level above the middle shield and one
    # below it. Left of the axis the p half runs above and the n half below,
    # right of it the other way round, so the corridor mirrors like the units
    # do. Pairs are listed from the outer levels in.
    set corridor_top [expr {$row_y(2) - $plate_half_y}]
    set slot_x {}
    for {set slot 0} {$slot < 5} {incr slot} {
        lappend slot_x [expr {$column_x(2) + $plate_half_x + $line_gap / 2.0 \
            + ($slot - 2) * $pin_pitch}]
    }
    set corridor_pairs {{cs1bp cs1bn} {tpp tpn} {y1p y1n} {vgp vgn}}
    set level_y {{index} {
        upvar 1 corridor_top corridor_top corridor_margin corridor_margin line_width line_width track_pitch track_pitch
        expr {$corridor_top - $corridor_margin - $line_width / 2.0 - $index * $track_pitch}
    }}
    set pair_count [llength $corridor_pairs]
    foreach index [list 0 [expr {$pair_count + 1}] [expr {2 * $pair_count + 2}]] {
        apply $hline metal3 [apply $level_y $index] [expr {$frame_left + 0.2}] [expr {$frame_right - 0.2}]
    }
    set pair_index 0
    foreach pair $corridor_pairs {
        incr pair_index
        set above_y([lindex $pair 0]) [apply $level_y $pair_index]
        set above_y([lindex $pair 1]) $above_y([lindex $pair 0])
        set below_y([lindex $pair 0]) [apply $level_y [expr {2 * $pair_count + 2 - $pair_index}]]
        set below_y([lindex $pair 1]) $below_y([lindex $pair 0])
        set twist([lindex $pair 0]) [expr {$pair_count + 1 - $pair_index}]
        set track_y([lindex $pair 0]) $above_y([lindex $pair 0])
        set track_y([lindex $pair 1]) $above_y([lindex $pair 0])
    }

    # Drop the row 2 taps and raise the row 3 taps onto their levels
    # A tap is a metal4 line from a top plate or a bottom-plate tab. Taps that
    # would meet a tab from the other side use a metal3 tongue off the plate.
    set taps [list \
        vgp 2 2 top [expr {$column_x(2) - 1.6}] \
        y1p 2 2 tab [apply $tab_x 2] \
        cs1bp 2 3 tab [apply $tab_x 3] \
        tpp 2 3 top [expr {$column_x(3) - 0.2}] \
        tpn 2 4 top [expr {$column_x(4) + 0.2}] \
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
    foreach {row column kind} $sense_taps {
        set net [dict get {C y1p D y1n} $kind]
        if {$row == 2} {
            lappend taps $net $row $column tab [apply $tab_x $column]
        } else {
            lappend taps $net $row $column tongue [expr {$column_x($column) + $flip($column) * 1.7}]
        }
    }

    # Each tap lands on the level its half takes on its side of the axis.
    set ends {}
    foreach {net row column kind x} $taps {
        set y $row_y($row)
        set side [expr {$row == 2 ? -1 : 1}]
        set p_net [expr {[lsearch -exact [join $corridor_pairs] $net] % 2 == 0}]
        set place [expr {($x < $centre_x) == $p_net ? "above" : "below"}]
        set level [expr {$place eq "above" ? $above_y($net) : $below_y($net)}]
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
        apply $vline metal4 $x $start $level
        apply $via via3 $x $level
        dict lappend ends $net,$place $x
    }
    foreach {net x} [list tpp [lindex $slot_x 0] tpn [apply $mirror_x [lindex $slot_x 0]]] {
        dict lappend ends $net,above $x
    }

    # Swap the halves of each pair at the axis
    # The p half steps down on a metal4 jog right of the axis and the n half
    # steps up on metal2 left of it, under the p end. Inner pairs swap closest
    # to the axis.
    set step 0.8
    foreach pair $corridor_pairs {
        lassign $pair p n
        set jog [expr {$twist($p) * $step}]
        set up $above_y($p)
        set down $below_y($p)
        set p_right [expr {$centre_x + $jog}]
        set n_left [expr {$centre_x - $jog}]
        set n_right [expr {$p_right + $step}]
        apply $hline metal3 $up [tcl::mathfunc::min {*}[dict get $ends $p,above]] $p_right
        apply $via via3 $p_right $up
        apply $vline metal4 $p_right $up $down
        apply $via via3 $p_right $down
        apply $hline metal3 $down $p_right [tcl::mathfunc::max {*}[dict get $ends $p,below]]
        apply $hline metal3 $down [tcl::mathfunc::min {*}[dict get $ends $n,below]] $n_left
        apply $via via2 $n_left $down
        apply $vline metal2 $n_left $down $up
        apply $hline metal2 $up $n_left $n_right
        apply $via via2 $n_right $up
        apply $hline metal3 $up $n_right [tcl::mathfunc::max {*}[dict get $ends $n,above]]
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
    set bottom_pad_y [expr {$bottom_edge - $frame_width - 0.75}]
    set bottom_pin_y [expr {$bottom_pad_y - 0.75}]
    set pins {}
    foreach sign {-1 1} {
        if {$sign < 0} {
            set names {y1p vgp tpp cbp cap cs1bp cat}
            set slots $slot_x
            set block 1
            set centre_column 3
        } else {
            set names {y1n vgn tpn cbn can cs1bn cat}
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
        lappend pins $y1 $outer_x top $vg $strap_x top

        # Bring tp down to its corridor track
        apply $vline metal4 $tp_x $track_y($tp) $pad_y
        apply $via via3 $tp_x $track_y($tp)
        lappend pins $tp $tp_x top

        # Run cb down to the bottom row
        apply $vline metal4 $cb_x $row_y(4) $pad_y
        apply $hline metal4 $row_y(4) $cb_x $centre_tab
        lappend pins $cb $cb_x top

        # Reach the ca plate with a metal3 tongue under the cs1 line
        set plate_side [expr {$column_x($centre_column) + $sign * $plate_half_x}]
        apply $rect metal3 [expr {$ca_x + $sign * 0.25}] [expr {$row_y(1) - 0.3}] \
            [expr {$plate_side - $sign * 0.05}] [expr {$row_y(1) + 0.3}]
        apply $via via3 $ca_x $row_y(1)
        apply $vline metal4 $ca_x $row_y(1) $pad_y
        lappend pins $ca $ca_x top

        # Join cs1 to its tab in row 2
        apply $vline metal4 $cs1_x $row_y(2) $pad_y
        apply $hline metal4 $row_y(2) $cs1_x $centre_tab
        lappend pins $cs1 $cs1_x top

        # Lead cat out of the P and N plates over row 1
        apply $vline metal4 $centre_top [expr {$row_y(1) + $top_half_y - 0.1}] $jog_y
        apply $hline metal4 $jog_y $ct_x $centre_top
        apply $vline metal4 $ct_x $jog_y $pad_y
        lappend pins $ct $ct_x top

        # Take vg of the lower block out at the bottom edge
        # The line hangs from the row 3 strap, so it stays on the block when a
        # unit of row 4 is cut off.
        apply $vline metal4 $strap_x $row_y(3) $bottom_pad_y
        lappend pins [dict get {vgp vgn vgn vgp} $vg] $strap_x bottom

        # Run cmfb from edge to edge
        apply $vline metal4 $cmfb_x($sign) $pad_y $bottom_pad_y
        lappend pins cmfb $cmfb_x($sign) top cmfb $cmfb_x($sign) bottom
    }
    lappend pins cbt $centre_x top
    foreach sign {-1 1} {
        lappend pins vssa [expr {$centre_x + $sign * 2.0}] top vssa [expr {$centre_x + $sign * 2.5}] bottom
    }

    # Drop the pins to their lines
    # Top pins end on the top edge (y = 0) and bottom pins 1.5 um below the frame.
    set labelled {}
    foreach {net x edge} $pins {
        if {$edge eq "top"} {
            set pad $pad_y
            set frame_low $top_edge
            set frame_far $top_edge
            set end 0.0
        } else {
            set pad $bottom_pad_y
            set frame_low [expr {$bottom_edge - $frame_width}]
            set frame_far $bottom_edge
            set end $bottom_pin_y
        }
        if {$net eq "vssa"} {
            set half [expr {$supply_width / 2.0}]
            apply $rect metal2 [expr {$x - $half}] $frame_far [expr {$x + $half}] $end
            apply $rect via2 [expr {$x - $half + 0.1}] [expr {$frame_low + 0.15}] \
                [expr {$x + $half - 0.1}] [expr {$frame_low + $frame_width - 0.15}]
        } else {
            set half [expr {$pin_width / 2.0}]
            apply $via via2 $x $pad
            apply $via via3 $x $pad
            set inner [expr {$edge eq "top" ? $pad - 0.25 : $pad + 0.25}]
            apply $rect metal2 [expr {$x - $half}] $inner [expr {$x + $half}] $end
        }
        set label_y [expr {$edge eq "top" ? -0.15 : $bottom_pin_y + 0.15}]
        box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$label_y - 0.05}]] \
            [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$label_y + 0.05}]]
        label $net c metal2
        if {$net ni $labelled} {
            port make
            lappend labelled $net
        }
    }

    # Save the unit ahead of the array
    # The unit is saved first so that the array records its final timestamp.
    load $unit
    save $unit
    load caudsm_int1_caps
    save caudsm_int1_caps
}
