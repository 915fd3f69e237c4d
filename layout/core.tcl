# Nittank core: pair, bank and varactor pair on one mirror axis, from the kit's device generators
# make build: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

proc paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc draw_pair {} {
    set width 46.0
    set height 20.6

    # Unit: one two-finger nfet, source, drain and source, 5 um fingers.
    # Units abut on their shared source stripe, 0.96 um apart. The gap on
    # the axis leaves room for the bus jogs and their spine landings.
    set pitch 0.96
    set unit_width 1.25
    set axis_gap 8.0
    set dummy_gap 0.40
    set array_y 7.0
    set pattern {A B B A A B B A A B B A}

    # Each drain or gate of a side's own net rises straight into the spine
    # above it. Those of the other net join one metal2 bus per side, which
    # jogs on metal3 near the axis to the far spine: tn down, tp up, so the
    # two never cross.
    set bus_bottom 14.3
    set bus_height 1.5
    set bus_end 0.6
    set jog_width 1.2
    set jog_low 12.0
    set jog_space 0.6
    set landing [expr {$axis_gap / 2.0 - 0.2}]

    # Substrate tap ring
    set ring_band 0.5
    set ring_bottom 6.0
    set ring_top 19.1

    set tail_bottom 1.5
    set tail_top 5.5

    # Paint in unit coordinates of the right half, mirrored for the left
    set side_rect {{side layer x1 y1 x2 y2} {
        if {$side > 0} {
            paint_box $layer $x1 $y1 $x2 $y2
        } else {
            paint_box $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
        }
    }}

    drc off
    load pair
    set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 5 l 0.15 nf 2 guard 0]
    load pair
    select top cell
    edit

    # Common-centroid array
    set units {}
    for {set k 0} {$k < [llength $pattern]} {incr k} {
        set x [expr {$axis_gap / 2.0 + $k * $pitch}]
        set role [lindex $pattern $k]
        lappend units [list 1 $x $role]
        lappend units [list -1 $x [expr {$role eq "A" ? "B" : "A"}]]
    }
    foreach unit $units {
        lassign $unit side x role
        if {$side > 0} {
            box [format %.3fum $x] ${array_y}um [format %.3fum $x] ${array_y}um
            getcell $device
        } else {
            set left [expr {-$x - $unit_width}]
            box [format %.3fum $left] ${array_y}um [format %.3fum $left] ${array_y}um
            getcell $device h
        }
    }

    # Unit wiring
    set bus_top [expr {$bus_bottom + $bus_height}]
    foreach unit $units {
        lassign $unit side x role
        set own [expr {$side > 0 ? "tn" : "tp"}]
        set drain [expr {$role eq "A" ? "tp" : "tn"}]
        set y $array_y

        # Gate fingers joined at the top; the generator alternates pads.
        # The bottom pad's metal1 alone is under the minimum area (met1.6).
        apply $side_rect $side poly [expr {$x + 0.31}] [expr {$y + 5.55}] \
            [expr {$x + 0.70}] [expr {$y + 5.88}]
        apply $side_rect $side metal1 [expr {$x + 0.24}] [expr {$y - 0.10}] \
            [expr {$x + 0.53}] [expr {$y + 0.28}]

        # Drain stripe
        apply $side_rect $side metal1 [expr {$x + 0.495}] [expr {$y + 0.44}] \
            [expr {$x + 0.755}] [expr {$y + 5.44}]
        apply $side_rect $side via1 [expr {$x + 0.495}] [expr {$y + 0.50}] \
            [expr {$x + 0.755}] [expr {$y + 5.38}]

        # Gate strap
        apply $side_rect $side metal1 [expr {$x + 0.72}] [expr {$y + 5.60}] \
            [expr {$x + 1.28}] [expr {$y + 5.83}]

        if {$drain eq $own} {
            # Drain into the spine over the fingers. Magic cannot stack via3
            # on via2, so each takes half the stripe.
            apply $side_rect $side metal2 [expr {$x + 0.465}] [expr {$y + 0.44}] \
                [expr {$x + 0.785}] [expr {$y + 5.44}]
            apply $side_rect $side metal3 [expr {$x + 0.445}] [expr {$y + 0.44}] \
                [expr {$x + 0.805}] [expr {$y + 5.44}]
            apply $side_rect $side via2 [expr {$x + 0.465}] [expr {$y + 0.50}] \
                [expr {$x + 0.785}] [expr {$y + 2.60}]
            apply $side_rect $side via3 [expr {$x + 0.465}] [expr {$y + 2.90}] \
                [expr {$x + 0.785}] [expr {$y + 5.38}]

            # Gate to the bus
            apply $side_rect $side metal1 [expr {$x + 0.94}] [expr {$y + 5.60}] \
                [expr {$x + 1.28}] [expr {$bus_top - 0.05}]
            apply $side_rect $side via1 [expr {$x + 0.94}] [expr {$bus_bottom + 0.1}] \
                [expr {$x + 1.28}] [expr {$bus_top - 0.1}]
        } else {
            # Drain to the bus
            apply $side_rect $side metal2 [expr {$x + 0.465}] [expr {$y + 0.44}] \
                [expr {$x + 0.785}] $bus_top

            # Gate into the spine above the strap
            apply $side_rect $side metal1 [expr {$x + 0.94}] [expr {$y + 5.60}] \
                [expr {$x + 1.28}] [expr {$y + 6.25}]
            apply $side_rect $side via1 [expr {$x + 0.94}] [expr {$y + 5.88}] \
                [expr {$x + 1.28}] [expr {$y + 6.20}]
            apply $side_rect $side metal2 [expr {$x + 0.94}] [expr {$y + 5.85}] \
                [expr {$x + 1.28}] [expr {$y + 6.66}]
            apply $side_rect $side metal3 [expr {$x + 0.94}] [expr {$y + 6.26}] \
                [expr {$x + 1.28}] [expr {$y + 7.13}]
            apply $side_rect $side via2 [expr {$x + 0.94}] [expr {$y + 6.30}] \
                [expr {$x + 1.28}] [expr {$y + 6.62}]
            apply $side_rect $side via3 [expr {$x + 0.94}] [expr {$y + 6.75}] \
                [expr {$x + 1.28}] [expr {$y + 7.07}]
        }
    }

    # Tail columns, one per source stripe
    set last [expr {$axis_gap / 2.0 + ([llength $pattern] - 1) * $pitch}]
    set stripes {}
    for {set k 0} {$k < [llength $pattern]} {incr k} {
        lappend stripes [expr {$axis_gap / 2.0 + $k * $pitch + 0.145}]
    }
    lappend stripes [expr {$last + 1.105}]
    foreach side {1 -1} {
        foreach center $stripes {
            apply $side_rect $side metal1 [expr {$center - 0.13}] [expr {$array_y + 0.44}] \
                [expr {$center + 0.13}] [expr {$array_y + 1.66}]
            apply $side_rect $side via1 [expr {$center - 0.13}] [expr {$array_y + 0.50}] \
                [expr {$center + 0.13}] [expr {$array_y + 1.60}]
            apply $side_rect $side metal2 [expr {$center - 0.16}] [expr {$tail_top - 0.5}] \
                [expr {$center + 0.16}] [expr {$array_y + 1.65}]
        }
    }

    # Tail strap
    set edge [expr {$width / 2.0}]
    paint_box metal1 -$edge $tail_bottom $edge $tail_top
    paint_box metal2 -$edge $tail_bottom $edge $tail_top
    paint_box via1 [expr {0.2 - $edge}] [expr {$tail_bottom + 0.2}] \
        [expr {$edge - 0.2}] [expr {$tail_top - 0.2}]

    # Dummies, every terminal on the tap ring
    set dummy_x [expr {$last + $unit_width + $dummy_gap}]
    set ring_inner [expr {$dummy_x + $unit_width + 0.45}]
    set ring_x [expr {$ring_inner + $ring_band}]
    foreach side {1 -1} {
        if {$side > 0} {
            box [format %.3fum $dummy_x] ${array_y}um [format %.3fum $dummy_x] ${array_y}um
            getcell $device
        } else {
            set left [expr {-$dummy_x - $unit_width}]
            box [format %.3fum $left] ${array_y}um [format %.3fum $left] ${array_y}um
            getcell $device h
        }
        apply $side_rect $side metal1 [expr {$dummy_x - 0.06}] [expr {$array_y - 0.10}] \
            $ring_x [expr {$array_y + 5.95}]
    }

    # Far-net buses and spine
    set bus_x [expr {$last + 0.785}]
    foreach side {1 -1} {
        apply $side_rect $side metal2 $bus_end $bus_bottom $bus_x $bus_top
        apply $side_rect $side metal4 2.0 0 22.0 $height
    }

    # Jogs to the spine, point-symmetric about the bus centre
    set jog_high [expr {2 * $bus_bottom + $bus_height - $jog_low}]
    set jog_x [expr {$bus_end + $jog_width}]
    set jogs [list \
        -1 $jog_low [expr {$bus_bottom - $jog_space}] \
        1 [expr {$bus_top + $jog_space}] $jog_high]
    foreach {side landing_bottom landing_top} $jogs {
        set jog_bottom [expr {min($landing_bottom, $bus_bottom)}]
        set jog_top [expr {max($landing_top, $bus_top)}]
        apply $side_rect $side metal2 $bus_end $jog_bottom $jog_x $jog_top
        apply $side_rect $side metal3 $bus_end $jog_bottom $jog_x $jog_top
        apply $side_rect $side via2 [expr {$bus_end + 0.05}] [expr {$jog_bottom + 0.05}] \
            [expr {$jog_x - 0.05}] [expr {$jog_top - 0.05}]
        apply $side_rect $side metal3 [expr {-$landing}] $landing_bottom $jog_x $landing_top
        apply $side_rect $side via3 [expr {-$landing + 0.05}] [expr {$landing_bottom + 0.05}] \
            -2.05 [expr {$landing_top - 0.05}]
    }

    # Substrate tap ring
    set half [expr {$ring_band / 2.0}]
    set bands [list \
        [list -$ring_x $ring_bottom $ring_x [expr {$ring_bottom + $ring_band}]] \
        [list -$ring_x [expr {$ring_top - $ring_band}] $ring_x $ring_top] \
        [list -$ring_x $ring_bottom -$ring_inner $ring_top] \
        [list $ring_inner $ring_bottom $ring_x $ring_top]]
    foreach band $bands {
        lassign $band x1 y1 x2 y2
        paint_box psd $x1 $y1 $x2 $y2
        foreach {layer inset} {li 0.08 metal1 0.05} {
            paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
        foreach layer {psc mcon} {
            paint_box $layer [expr {$x1 + $half - 0.085}] [expr {$y1 + $half - 0.085}] \
                [expr {$x2 - $half + 0.085}] [expr {$y2 - $half + 0.085}]
        }
    }

    # Ports
    set ports [list \
        tp metal4 -22.0 [expr {$height - 1.0}] -2.0 $height \
        tn metal4 2.0 [expr {$height - 1.0}] 22.0 $height \
        tail metal2 -$edge $tail_bottom [expr {0.5 - $edge}] $tail_top \
        vss metal1 [expr {0.05 - $ring_x}] 10.0 [expr {-0.05 - $ring_inner}] 12.0]
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make $index
        incr index
    }

    select top cell
    drc on
    return pair
}

proc draw_bank {} {
    drc off
    # The kit's search path holds an SRAM cell named bank; make ours in memory first
    if {[lsearch [cellname list allcells] bank] < 0} {
        cellname create bank
    }
    load bank
    select top cell
    edit

    # Floorplan, um
    set height 140.0
    set half_width 120.0
    set row_pitch 16.0
    set row_base 15.0
    set column_center {18.48 34.68}
    set fingers 12
    set half_center 3.715
    set bar_end 7.74
    set bar_inner 1.3
    set bar_outer 2.35
    set pull_d 53.5
    set hold_d 56.2
    set floor_d 59.0
    set mid_d 60.5
    set resistor_d {69.5 84.6}
    set divider_d 96.2
    set big_cap_d 106.0

    # Bits by row, inner and outer column; -1 is the empty place
    set placement {
        {3 3} {3 3} {2 2} {1 -1} {0 1} {2 2} {3 3} {3 3}
    }

    # Via with its metal enclosures; x and y are the centre
    set via {{kind x y {w 0} {h 0}} {
        set cut [dict get {viali 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
        set below [dict get {viali locali via1 metal1 via2 metal2 via3 metal3} $kind]
        set above [dict get {viali metal1 via1 metal2 via2 metal3 via3 metal4} $kind]
        set w [expr {max($w, $cut)}]
        set h [expr {max($h, $cut)}]
        foreach {layer grow} [list $below 0.07 $above 0.07 $kind 0] {
            box [format %.3fum [expr {$x - $w / 2 - $grow}]] [format %.3fum [expr {$y - $h / 2 - $grow}]] \
                [format %.3fum [expr {$x + $w / 2 + $grow}]] [format %.3fum [expr {$y + $h / 2 + $grow}]]
            paint $layer
        }
    }}
    # Place a generator cell centred at x y, then turn it
    set place {{cell x y {turn {}}} {
        box 0 0 0 0
        getcell $cell
        foreach step $turn { eval $step }
        set b [box values]
        set cx [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
        set cy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
        move e [format %.3fum [expr {$x - $cx}]]
        move n [format %.3fum [expr {$y - $cy}]]
    }}

    set unit_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 13.1 l 13.1]
    set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $fingers]
    set pull [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1]
    set hold [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1]
    # Extracted from GDS, a snake reads 2.2 um (16 segments), 3.25 um (8) or 4.0 um (2) short
    # of nx l, so each segment gets its share back
    set hold_segment 12.64
    set divider_segment 12.91
    set end_segment 11.66
    set floor_segment 7.02
    set hold_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $hold_segment nx 16 snake 1]
    set divider_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $divider_segment nx 8 snake 1]
    set divider_end [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $end_segment nx 8 snake 1]
    set floor_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $floor_segment nx 2 snake 1]
    set big_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
    load bank
    select top cell
    edit

    # Spine
    paint_box metal4 -22 0 -2 $height
    paint_box metal4 2 0 22 $height

    set bus_low 1.8
    set bus_high [expr {$height - 1.5}]

    for {set row 0} {$row < 8} {incr row} {
        set yc [expr {$row_base + $row * $row_pitch}]

        # Tank straps between rows
        foreach s {-1 1} {
            paint_box metal4 [expr {$s * 22}] [expr {$yc - 9}] [expr {$s * 40.305}] [expr {$yc - 7}]
            if {$row == 7} {
                paint_box metal4 [expr {$s * 22}] [expr {$yc + 7}] [expr {$s * 40.305}] [expr {$yc + 9}]
            }
        }

        for {set column 0} {$column < 2} {incr column} {
            set bit [lindex $placement $row $column]
            if {$bit < 0} continue
            set d [lindex $column_center $column]
            # unit A (inner column) uses the upper switch pair, unit B the lower
            set yp [expr {$column == 0 ? $yc + 4 : $yc - 4}]

            # Plate capacitors, bottom-plate contact outboard
            apply $place $unit_cap [expr {-$d}] $yc sideways
            apply $place $unit_cap $d $yc
            foreach s {-1 1} {
                paint_box metal4 [expr {$s * ($d - 7.085)}] [expr {$yc - 7}] [expr {$s * ($d + 5.625)}] [expr {$yc + 7}]
            }

            # Switch pair across the axis
            # The right half is turned over, so both halves bring plate_p's metal up
            apply $place $switch [expr {-$half_center}] $yp
            apply $place $switch $half_center $yp upsidedown
            set upper_low [expr {$yp + $bar_inner}]
            set upper_high [expr {$yp + $bar_outer}]
            set lower_low [expr {$yp - $bar_outer}]
            set lower_high [expr {$yp - $bar_inner}]
            set via_height [expr {$bar_outer - $bar_inner - 0.3}]
            foreach h [list [expr {-$half_center}] $half_center] {
                for {set k 0} {$k <= $fingers} {incr k} {
                    set x [expr {$h + 0.48 * ($k - $fingers / 2.0)}]
                    # left half: odd strips on plate_p; right half: even strips
                    set on_upper [expr {($k % 2 == 1) == ($h < 0)}]
                    set y [expr {$on_upper ? ($upper_low + $upper_high) / 2 : ($lower_low + $lower_high) / 2}]
                    paint_box via1 [expr {$x - 0.13}] [expr {$y - $via_height / 2}] [expr {$x + 0.13}] [expr {$y + $via_height / 2}]
                }
            }

            # Plate bars: met2 across both halves, met3 only on the half toward the bar's exit
            foreach {s low high} [list -1 $upper_low $upper_high 1 $lower_low $lower_high] {
                paint_box metal2 [expr {-$bar_end}] $low $bar_end $high
                apply $via via2 [expr {$s * $bar_end / 2}] [expr {($low + $high) / 2}] \
                    [expr {$bar_end - 0.3}] $via_height
                paint_box metal3 [expr {$s * $bar_end}] [expr {$low - 0.07}] 0 [expr {$high + 0.07}]
            }

            # Gate bars and the gate line out to both sides
            set strap [expr {$bar_end + 0.16}]
            foreach y [list [expr {$yp + 2.66}] [expr {$yp - 2.89}]] {
                paint_box metal1 [expr {-($strap + 0.24)}] $y [expr {$strap + 0.24}] [expr {$y + 0.23}]
            }
            foreach s {-1 1} {
                paint_box metal1 [expr {$s * $strap}] [expr {$yp - 2.89}] [expr {$s * ($strap + 0.3)}] [expr {$yp + 2.89}]
                paint_box metal1 [expr {$s * $strap}] [expr {$yp - 0.2}] [expr {$s * ($pull_d - 0.5)}] [expr {$yp + 0.2}]
            }

            # Plates to the switch bars
            if {$column == 0} {
                paint_box metal3 -11.1 $upper_low [expr {-$bar_end}] $upper_high
                paint_box metal3 $bar_end $lower_low 11.1 $lower_high
            } else {
                # Outer plates reach their switch in met2 under the inner capacitor;
                # met3 there would sit within capm.11 of the inner top plate.
                foreach {s low high} [list -1 $upper_low $upper_high 1 $lower_low $lower_high] {
                    paint_box metal2 [expr {$s * $bar_end}] $low [expr {$s * ($bar_end + 0.4)}] $high
                    paint_box metal2 [expr {$s * ($bar_end + 0.3)}] [expr {$yc - 7.5}] [expr {$s * 27.3}] [expr {$yc - 0.95}]
                    paint_box metal3 [expr {$s * 26.36}] [expr {$yc - 7.0}] [expr {$s * 27.3}] [expr {$yc - 1.0}]
                    apply $via via2 [expr {$s * 26.83}] [expr {$yc - 4.0}] 0.5 5.6
                }
            }

            set tap_y [expr {$yp - 1.35}]
            set hold_y [expr {$column == 0 ? $yc + 8 : $yc - 0.45}]
            set rd [lindex $resistor_d $column]
            foreach s {-1 1} {
                # Plate tap out to the pull-down and hold resistor
                set tap_d [expr {$column == 0 ? 24.85 : 41.05}]
                apply $via via2 [expr {$s * $tap_d}] $tap_y 0.6 0.28
                paint_box metal2 [expr {$s * ($tap_d - 0.3)}] [expr {$tap_y - 0.2}] [expr {$s * ($rd - 6.0)}] [expr {$tap_y + 0.2}]

                # Pull-down: gate on the gate line, drain on the tap, source to floor
                apply $place $pull [expr {$s * $pull_d}] $yp {{clockwise 90}}
                paint_box metal1 [expr {$s * ($pull_d + 0.41)}] [expr {$yp - 0.145}] [expr {$s * ($pull_d + 0.75)}] [expr {$yp + 0.145}]
                paint_box metal1 [expr {$s * ($pull_d - 0.25)}] [expr {$yp - 0.3}] [expr {$s * ($pull_d + 0.25)}] [expr {$tap_y}]
                apply $via via1 [expr {$s * $pull_d}] $tap_y
                paint_box metal1 [expr {$s * ($pull_d - 0.25)}] [expr {$yp + 0.3}] [expr {$s * ($pull_d + 0.25)}] [expr {$yp + 1.3}]
                apply $via via1 [expr {$s * $pull_d}] [expr {$yp + 1.3}]
                paint_box metal2 [expr {$s * ($pull_d - 0.2)}] [expr {$yp + 1.1}] [expr {$s * ($floor_d + 0.2)}] [expr {$yp + 1.5}]
                apply $via via2 [expr {$s * $floor_d}] [expr {$yp + 1.3}]

                # Hold resistor, terminals toward this unit's lanes
                set flip [expr {$column == 0 ? {upsidedown} : {}}]
                apply $place $hold_res [expr {$s * $rd}] $yc $flip
                set end_low [expr {$column == 0 ? $yc + $hold_segment / 2 - 2.16 : $yc - $hold_segment / 2}]
                set end_high [expr {$end_low + 2.16}]
                foreach end {-1 1} {
                    set x [expr {$s * ($rd + $end * 6.225)}]
                    apply $via viali $x [expr {($end_low + $end_high) / 2}] 0.17 1.8
                }
                set inner [expr {$s * ($rd - 6.225)}]
                set outer [expr {$s * ($rd + 6.225)}]
                paint_box metal1 [expr {$inner - 0.175}] [expr {min($end_low, $tap_y - 0.2)}] [expr {$inner + 0.175}] [expr {max($end_high, $tap_y + 0.2)}]
                apply $via via1 $inner $tap_y
                paint_box metal1 [expr {$outer - 0.175}] [expr {min($end_low, $hold_y - 0.2)}] [expr {$outer + 0.175}] [expr {max($end_high, $hold_y + 0.2)}]
                apply $via via1 $outer $hold_y
            }

            # Hold node across both sides
            set reach [expr {$rd + 6.225 + 0.3}]
            paint_box metal2 [expr {-$reach}] [expr {$hold_y - 0.2}] $reach [expr {$hold_y + 0.2}]

            # Hold switch from mid, left side only
            set hy [expr {$yp + 2.4}]
            apply $place $hold [expr {-$hold_d}] $hy {{clockwise 90}}
            paint_box metal1 [expr {-($hold_d + 0.41)}] [expr {$hy - 0.145}] [expr {-($hold_d + 0.75)}] [expr {$hy + 0.145}]
            paint_box metal1 [expr {-($hold_d - 0.25)}] [expr {$hy + 0.3}] [expr {-($hold_d + 0.25)}] $hold_y
            apply $via via1 [expr {-$hold_d}] $hold_y
            paint_box metal1 [expr {-($hold_d - 0.25)}] [expr {$hy - 0.3}] [expr {-($hold_d + 0.25)}] [expr {$yp + 0.7}]
            apply $via via1 [expr {-$hold_d}] [expr {$yp + 0.7}]
            paint_box metal2 [expr {-($hold_d - 0.2)}] [expr {$yp + 0.5}] [expr {-($mid_d + 0.2)}] [expr {$yp + 0.9}]
            apply $via via2 [expr {-$mid_d}] [expr {$yp + 0.7}]

            # Drive lines to their buses
            set sw_d [expr {44.0 + $bit}]
            paint_box metal2 [expr {-($sw_d - 0.9)}] [expr {$yp - 0.2}] [expr {-($sw_d + 0.2)}] [expr {$yp + 0.2}]
            apply $via via1 [expr {-($sw_d - 0.7)}] $yp
            apply $via via2 [expr {-$sw_d}] $yp
            set swb_d [expr {48.0 + $bit}]
            paint_box metal1 [expr {-($swb_d - 0.9)}] [expr {$hy - 0.2}] [expr {-($hold_d - 0.45)}] [expr {$hy + 0.2}]
            paint_box metal2 [expr {-($swb_d - 0.9)}] [expr {$hy - 0.2}] [expr {-($swb_d + 0.2)}] [expr {$hy + 0.2}]
            apply $via via1 [expr {-($swb_d - 0.7)}] $hy
            apply $via via2 [expr {-$swb_d}] $hy
        }
    }

    # Vertical buses
    for {set bit 0} {$bit < 4} {incr bit} {
        paint_box metal3 [expr {-(44.0 + $bit) - 0.25}] $bus_low [expr {-(44.0 + $bit) + 0.25}] $bus_high
        paint_box metal3 [expr {-(48.0 + $bit) - 0.25}] $bus_low [expr {-(48.0 + $bit) + 0.25}] $bus_high
    }
    foreach s {-1 1} {
        paint_box metal3 [expr {$s * ($floor_d - 0.3)}] $bus_low [expr {$s * ($floor_d + 0.3)}] $bus_high
    }
    paint_box metal3 [expr {-($mid_d - 0.3)}] $bus_low [expr {-($mid_d + 0.3)}] $bus_high

    set port_label {{name layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make
    }}

    # Drive ports: sw along the bottom edge band, swb along the top one
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach {name d y} [list sw 44.0 [expr {1.65 + 0.7 * $bit}] swb 48.0 [expr {135.95 + 0.7 * $bit}]] {
            set d [expr {$d + $bit}]
            paint_box metal2 [expr {-$half_width}] $y [expr {-$d + 0.25}] [expr {$y + 0.4}]
            apply $via via2 [expr {-$d}] [expr {$y + 0.2}]
            apply $port_label $name$bit metal2 [expr {-$half_width}] $y [expr {-$half_width + 0.4}] [expr {$y + 0.4}]
        }
    }

    # Floor across the axis
    paint_box metal2 [expr {-$floor_d - 0.2}] 4.4 [expr {$floor_d + 0.2}] 4.8
    foreach s {-1 1} {
        apply $via via2 [expr {$s * $floor_d}] 4.6
    }

    # Supply and reference lanes under the array
    set mid_y 5.2
    set vdd_y 6.1
    set vss_y 7.0
    set mid_riser 93.5
    set vdd_riser 100.0
    set vss_riser 117.9
    paint_box metal2 [expr {-$half_width}] [expr {$vdd_y - 0.2}] [expr {$vdd_riser + 0.2}] [expr {$vdd_y + 0.2}]
    paint_box metal2 [expr {-$mid_d - 0.2}] [expr {$mid_y - 0.2}] [expr {$mid_riser + 0.2}] [expr {$mid_y + 0.2}]
    apply $via via2 [expr {-$mid_d}] $mid_y

    # Divider, turned with its terminals toward the array
    set strap_x [expr {-$divider_d}]
    set divider [list \
        $divider_res $divider_segment 2.905 10.85 \
        $divider_res $divider_segment 2.905 19.55 \
        $divider_res $divider_segment 2.905 28.25 \
        $divider_res $divider_segment 2.905 36.95 \
        $divider_res $divider_segment 2.905 45.65 \
        $divider_end $end_segment 2.905 54.35 \
        $floor_res $floor_segment 0.415 60.56]
    set ends {}
    foreach {cell segment spread y} $divider {
        apply $place $cell [expr {$strap_x - $segment / 2 + 1.08}] $y {{clockwise 270}}
        foreach end {-1 1} {
            apply $via viali $strap_x [expr {$y + $end * $spread}] 1.8 0.17
        }
        lappend ends [expr {$y - $spread}] [expr {$y + $spread}]
    }
    for {set i 1} {$i < 12} {incr i 2} {
        paint_box metal1 [expr {$strap_x - 0.15}] [lindex $ends $i] [expr {$strap_x + 0.15}] [lindex $ends [expr {$i + 1}]]
    }
    paint_box metal1 [expr {$strap_x - 0.15}] [expr {$vdd_y - 0.2}] [expr {$strap_x + 0.15}] [lindex $ends 0]
    apply $via via1 $strap_x $vdd_y

    # Divider taps to the mid and floor buses
    foreach {bus y} [list $mid_d 32.6 $floor_d 58.7] {
        apply $via via1 $strap_x $y
        paint_box metal2 [expr {$strap_x - 0.2}] [expr {$y - 0.2}] [expr {-$bus - 0.2}] [expr {$y + 0.2}]
        apply $via via2 [expr {-$bus}] $y
    }

    # vss: divider guard rings and the floor leg's end
    set ring_x [expr {$strap_x - $divider_segment + 0.515}]
    paint_box metal1 [expr {$ring_x - 0.15}] [expr {$vss_y - 0.2}] [expr {$ring_x + 0.15}] [expr {[lindex $ends end] + 0.155}]
    foreach {cell segment spread y} [lrange $divider 0 19] {
        apply $via viali $ring_x $y 0.17 2.0
    }
    paint_box metal1 $ring_x [expr {[lindex $ends end] - 0.155}] $strap_x [expr {[lindex $ends end] + 0.155}]
    apply $via via1 $ring_x $vss_y
    paint_box metal2 [expr {$ring_x - 0.2}] [expr {$vss_y - 0.2}] $half_width [expr {$vss_y + 0.2}]

    # Reference capacitors, right of the array
    set bottom_y 19.0
    set middle_y 41.4
    set top_y 63.5
    apply $place $big_cap $big_cap_d $bottom_y sideways
    apply $place $big_cap $big_cap_d $middle_y
    apply $place $big_cap $big_cap_d $top_y

    # vdd onto the vdd-mid capacitor from below
    apply $via via2 $vdd_riser $vdd_y
    apply $via via3 $vdd_riser $vdd_y 0.32 0.6
    paint_box metal4 [expr {$vdd_riser - 0.5}] [expr {$vdd_y - 0.23}] [expr {$vdd_riser + 0.5}] [expr {$bottom_y - 8.5}]

    # mid riser: lowest bottom plate, middle top plate
    apply $via via2 $mid_riser $mid_y
    apply $via via3 $mid_riser $mid_y 0.32 0.6
    paint_box metal4 [expr {$mid_riser - 0.5}] [expr {$mid_y - 0.23}] [expr {$mid_riser + 0.5}] [expr {$middle_y + 1.0}]
    paint_box metal4 $mid_riser [expr {$bottom_y - 2.0}] [expr {$big_cap_d - 10.43}] [expr {$bottom_y + 2.0}]
    paint_box metal4 $mid_riser [expr {$middle_y - 1.0}] [expr {$big_cap_d - 9.5}] [expr {$middle_y + 1.0}]

    # floor from its right bus
    apply $via via3 $floor_d $top_y
    paint_box metal4 [expr {$floor_d - 0.23}] [expr {$top_y - 0.5}] [expr {$big_cap_d - 9.5}] [expr {$top_y + 0.5}]

    # vss riser on the upper two bottom-plate strips
    apply $via via2 $vss_riser $vss_y
    apply $via via3 $vss_riser $vss_y 0.32 0.6
    paint_box metal4 [expr {$vss_riser - 0.6}] [expr {$vss_y - 0.23}] [expr {$vss_riser + 0.6}] [expr {$top_y + 10.14}]
    paint_box metal4 [expr {$big_cap_d + 10.43}] [expr {$middle_y - 10.14}] [expr {$vss_riser - 0.6}] [expr {$top_y + 10.14}]

    # Supply ports
    apply $port_label vdd metal2 [expr {-$half_width}] [expr {$vdd_y - 0.2}] [expr {-$half_width + 0.4}] [expr {$vdd_y + 0.2}]
    apply $port_label vss metal2 [expr {$half_width - 0.4}] [expr {$vss_y - 0.2}] $half_width [expr {$vss_y + 0.2}]

    # Tank ports on the spine's top edge
    apply $port_label tp metal4 -22 [expr {$height - 1}] -2 $height
    apply $port_label tn metal4 2 [expr {$height - 1}] 22 $height

}

proc draw_varactor {} {
    set width 228.88
    set height 166.8
    set half [expr {$width / 2}]

    # Device cells, one set for each bias group
    # Nineteen bars of 133.33 um make the upper group's 2.53 mm and thirty-six the lower
    # group's 4.8 mm: the odd count brings the upper string from its gate at the top down to
    # vvar. LVS merges series resistors; the extra heads add about 0.4 % and 0.6 %.
    set upper_bars 19
    set lower_bars 36
    set mim_upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 30 l 30 nx 1 ny 3]
    set mim_lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 30 l 30 nx 1 ny 2]
    set varactor_upper [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 5 l 0.5 nf 6 m 9 viagr 100]
    set varactor_lower [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 5 l 0.5 nf 6 m 3 viagr 100]
    set resistor_upper [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l 133.33 nx $upper_bars guard 0]
    set resistor_lower [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l 133.33 nx $lower_bars guard 0]

    # Placement, as distance from the axis on the tn side
    # The MIM column starts 0.7 um above the vvar_low bus, which keeps the capm at least
    # 1.34 um clear of it (capm.11). The generator runs each cell's bottom-plate strap to
    # its edge, so the two cells stand 1 um apart.
    set mim_d 38.93
    set mim_pitch 31.6
    set mim_bottom 6.0
    set mim_gap 1.0
    set var_d 60.5
    set row_pitch 6.18
    set bar_pitch 0.83
    # res_end runs from the strings' centre line to the centres of their heads.
    set res_y 75.0
    set res_end 67.665
    set upper_first_bar 65.375
    set lower_first_bar [expr {$upper_first_bar + $bar_pitch * $upper_bars}]

    # Groups: MIM cell and centre; pfet cell, centre and rows; resistor cell, first bar and
    # bar count; the gate's end of the string; the bottom-plate strap; the bias bus
    set mim_lower_y [expr {$mim_bottom + $mim_pitch}]
    set mim_upper_y [expr {$mim_lower_y + 2.5 * $mim_pitch + $mim_gap}]
    set groups [list \
        [list $mim_upper $mim_upper_y $varactor_upper 113.51 9 \
            $resistor_upper $upper_first_bar $upper_bars top 86.0 149.2 3.6 4.2] \
        [list $mim_lower $mim_lower_y $varactor_lower 21.0 3 \
            $resistor_lower $lower_first_bar $lower_bars bottom 7.1 53.4 4.7 5.3]]

    set cells {}
    # Each shape is {layer d1 y1 d2 y2} on the tn side; the tp side mirrors it.
    set shapes {}

    # Spine and MIM top plates
    lappend shapes [list metal4 2.0 0.0 22.0 $height]
    for {set unit 0} {$unit < 5} {incr unit} {
        set y [expr {$mim_bottom + $mim_pitch * ($unit + 0.5) + ($unit > 1 ? $mim_gap : 0)}]
        lappend shapes [list metal4 22.0 [expr {$y - 14.8}] \
            [expr {$mim_d - 15.0}] [expr {$y + 14.8}]]
    }

    # Substrate ring
    set ring_in [expr {$half - 2.0}]
    set ring_out [expr {$half - 1.5}]
    foreach {d1 y1 d2 y2} [list 0.0 1.5 $ring_out 2.0 \
            0.0 [expr {$height - 2.0}] $ring_out [expr {$height - 1.5}] \
            $ring_in 1.5 $ring_out [expr {$height - 1.5}]] {
        foreach layer {psubdiff locali metal1} {
            lappend shapes [list $layer $d1 $y1 $d2 $y2]
        }
        if {$d1 == $ring_in} {
            set d1 [expr {$ring_in + 0.165}]
            set d2 [expr {$ring_out - 0.165}]
        } else {
            set y1 [expr {$y1 + 0.165}]
            set y2 [expr {$y2 - 0.165}]
        }
        lappend shapes [list psubdiffcont $d1 $y1 $d2 $y2] \
            [list viali $d1 $y1 $d2 $y2]
    }

    # vtune, vvar and vvar_low buses across the block
    lappend shapes [list metal2 0.0 2.5 $half 3.1] [list metal3 0.0 3.6 $half 4.2] \
        [list metal3 0.0 4.7 $half 5.3]

    set rail_in [expr {$var_d + 3.3}]
    set rail_out [expr {$var_d + 4.1}]
    set ring_side [expr {$var_d + 2.94}]
    set gate_end [expr {$var_d + 2.205}]
    set bus_in [expr {$var_d - 3.9}]
    set bus_out [expr {$var_d - 3.3}]
    set res_bottom [expr {$res_y - $res_end}]
    set res_top [expr {$res_y + $res_end}]
    set well_top 0.0
    set rail_bottom $height
    set gates {}
    foreach group $groups {
        lassign $group mim mim_y varactor var_y rows resistor first_bar bar_count \
            gate_side strap_bottom strap_top bias_bottom bias_top
        lappend cells [list $mim $mim_d $mim_y] [list $varactor $var_d $var_y] \
            [list $resistor [expr {$first_bar + $bar_pitch * ($bar_count - 1) / 2.0}] $res_y]
        set var_half [expr {$rows * $row_pitch / 2}]
        set gate_bottom [expr {$var_y - $var_half + 0.155}]
        set gate_top [expr {$var_y + $var_half - 0.155}]
        set well_top [expr {max($well_top, $var_y + $var_half - 0.17)}]
        set rail_bottom [expr {min($rail_bottom, $var_y - $var_half + $row_pitch / 2 - 0.5)}]

        # Sources and drains to the vss rail
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$var_y - $var_half + $row_pitch * ($row + 0.5)}]
            lappend shapes [list metal2 [expr {$var_d - 2.52}] [expr {$y - 0.5}] \
                $rail_out [expr {$y + 0.5}]]
            for {set k -3} {$k <= 3} {incr k} {
                set d [expr {$var_d + 0.79 * $k}]
                lappend shapes [list via1 [expr {$d - 0.13}] [expr {$y - 0.4}] \
                    [expr {$d + 0.13}] [expr {$y + 0.4}]]
            }
        }

        # Gate strips
        lappend shapes [list metal1 $bus_in $gate_bottom $gate_end \
            [expr {$gate_bottom + 0.23}]]
        lappend shapes [list metal1 $bus_in [expr {$gate_top - 0.23}] $gate_end $gate_top]
        for {set row 1} {$row < $rows} {incr row} {
            set y [expr {$var_y - $var_half + $row_pitch * $row}]
            lappend shapes [list metal1 $bus_in [expr {$y - 0.385}] $gate_end \
                [expr {$y + 0.385}]]
        }

        # Bias resistor in series from the innermost bar, its free end at the bottom
        set bars {}
        for {set k 0} {$k < $bar_count} {incr k} {
            lappend bars [expr {$first_bar + $bar_pitch * $k}]
        }
        set top_parity [expr {$gate_side eq "top" ? 1 : 0}]
        for {set k 0} {$k + 1 < $bar_count} {incr k} {
            set y [expr {$k % 2 == $top_parity ? $res_top : $res_bottom}]
            lappend shapes [list metal1 [expr {[lindex $bars $k] - 0.125}] \
                [expr {$y - 0.7}] [expr {[lindex $bars $k+1] + 0.125}] [expr {$y + 0.7}]]
        }
        set first [lindex $bars 0]
        set last [lindex $bars end]
        lappend shapes [list metal1 [expr {$last - 0.2}] $bias_bottom \
            [expr {$last + 0.2}] [expr {$res_bottom - 0.7}]]
        lappend shapes [list metal2 [expr {$last - 0.2}] $bias_bottom \
            [expr {$last + 1.0}] $bias_top]
        lappend shapes [list via1 [expr {$last - 0.2}] [expr {$bias_bottom + 0.1}] \
            [expr {$last + 0.2}] [expr {$bias_top - 0.1}]]
        lappend shapes [list via2 [expr {$last + 0.5}] [expr {$bias_bottom + 0.1}] \
            [expr {$last + 0.9}] [expr {$bias_top - 0.1}]]

        # Gate bus, and the line to the string on metal1 over the array or on metal2 under it
        # The lower line runs on metal2 because the vtune line crosses it.
        if {$gate_side eq "top"} {
            set metal1_top [expr {$res_top + 0.3}]
            set metal2_bottom $gate_bottom
            lappend shapes [list metal1 $bus_in [expr {$res_top - 0.3}] \
                [expr {$first + 0.125}] $metal1_top]
        } else {
            set metal1_top $gate_top
            set metal2_bottom [expr {$res_bottom - 0.3}]
            lappend shapes [list metal2 [expr {$var_d - 5.0}] $metal2_bottom \
                [expr {$first + 0.2}] [expr {$res_bottom + 0.3}]]
            lappend shapes [list metal1 [expr {$first - 0.2}] $metal2_bottom \
                [expr {$first + 0.2}] [expr {$res_bottom + 0.3}]]
            lappend shapes [list via1 [expr {$first - 0.13}] [expr {$res_bottom - 0.2}] \
                [expr {$first + 0.13}] [expr {$res_bottom + 0.2}]]
        }
        lappend shapes [list metal1 $bus_in $gate_bottom $bus_out $metal1_top]
        lappend shapes [list metal2 [expr {$var_d - 5.0}] $metal2_bottom $bus_out $gate_top]
        lappend shapes [list via1 [expr {$bus_in + 0.1}] [expr {$gate_bottom + 0.1}] \
            [expr {$bus_out - 0.1}] [expr {$gate_top - 0.1}]]

        # Gate bus to the MIM bottom plates
        # The met3 strap ends mid-unit: ending in the gap between two bottom plates
        # leaves a notch that fails met3.2 and capm.11.
        lappend shapes [list metal3 [expr {$mim_d + 15.5}] $strap_bottom \
            [expr {$var_d - 4.4}] $strap_top]
        lappend shapes [list via2 [expr {$var_d - 4.9}] \
            [expr {max($strap_bottom, $metal2_bottom) + 0.2}] [expr {$var_d - 4.5}] \
            [expr {min($strap_top, $gate_top) - 0.2}]]

        lappend gates [list [expr {$var_d - 5.0}] [expr {$var_y - 0.5}] \
            $bus_out [expr {$var_y + 0.5}]]
    }

    # Well rings to the vtune bus and the sources and drains to vss at the top
    # The vtune line on metal1 joins both rings' outboard sides; the source and drain straps
    # cross it on metal2.
    lappend shapes [list metal1 [expr {$ring_side - 0.2}] 2.5 [expr {$ring_side + 0.2}] \
        $well_top]
    lappend shapes [list via1 [expr {$ring_side - 0.13}] 2.6 [expr {$ring_side + 0.13}] 3.0]
    lappend shapes [list metal2 $rail_in $rail_bottom $rail_out [expr {$height - 1.5}]]
    lappend shapes [list via1 [expr {$rail_in + 0.1}] [expr {$height - 1.9}] \
        [expr {$rail_out - 0.1}] [expr {$height - 1.6}]]

    # Paint both halves, contacts after the layers they join
    # The MIM generator puts its bottom-plate via3 strap on the cell's +x edge, so the
    # tp side places every cell mirrored to keep that strap outboard.
    load varactor
    select top cell
    edit
    foreach side {-1 1} {
        foreach pass {layers contacts} {
            foreach shape $shapes {
                lassign $shape layer d1 y1 d2 y2
                set contact [expr {$layer in {via1 via2 viali psubdiffcont}}]
                if {($pass eq "contacts") != $contact} continue
                set x1 [expr {$side > 0 ? $d1 : -$d2}]
                set x2 [expr {$side > 0 ? $d2 : -$d1}]
                paint_box $layer $x1 $y1 $x2 $y2
            }
        }
        foreach placement $cells {
            lassign $placement cell d y
            set x [format %.3fum [expr {$side * $d}]]
            if {$side > 0} {
                getcell $cell child 0 0 parent $x [format %.3fum $y]
            } else {
                getcell $cell h child 0 0 parent $x [format %.3fum $y]
            }
        }
    }

    # Ports
    set ports [list \
        tp metal4 -22.0 [expr {$height - 1.0}] -2.0 $height \
        tn metal4 2.0 [expr {$height - 1.0}] 22.0 $height \
        vtune metal2 -$half 2.5 [expr {1.0 - $half}] 3.1 \
        vvar metal3 -$half 3.6 [expr {1.0 - $half}] 4.2 \
        vvar_low metal3 -$half 4.7 [expr {1.0 - $half}] 5.3 \
        vss metal1 -$ring_out 20.0 -$ring_in 21.0]
    foreach {name layer x1 y1 x2 y2} $ports {
        box [format %.3fum $x1] [format %.3fum $y1] \
            [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make
    }
    select clear

    # Gate bus pieces on metal2 for the core's net labels: upper tp, upper tn, lower tp, lower tn
    set labels {}
    foreach gate $gates {
        lassign $gate d1 y1 d2 y2
        lappend labels [list [expr {-$d2}] $y1 [expr {-$d1}] $y2] [list $d1 $y1 $d2 $y2]
    }
    return $labels
}

proc draw_core {} {
    # Block heights, bottom to top; each block's spine segment spans its whole height
    set varactor_height 166.8
    set bank_height 140.0
    set pair_height 20.6
    set bank_y $varactor_height
    set pair_y [expr {$bank_y + $bank_height}]
    set top [expr {$pair_y + $pair_height}]

    # The bank sets the core's width; the varactor's bias strings must stay inside it
    set edge 120.0
    set varactor_width 228.88
    if {$varactor_width / 2 > $edge} {
        error "varactor block $varactor_width um wide is wider than the core"
    }
    set varactor_port [expr {0.5 - $varactor_width / 2}]

    set gates [draw_varactor]
    draw_bank
    draw_pair
    cellname create core
    load core
    select top cell
    edit
    drc off

    getcell varactor child 0 0 parent 0 0
    getcell bank child 0 0 parent 0 [format %.3fum $bank_y]
    getcell pair child 0 0 parent 0 [format %.3fum $pair_y]

    # Spine: metal5 over each block's metal4 segment, stitched by via4 along its length
    foreach {x1 x2} {-22.0 -2.0 2.0 22.0} {
        paint_box metal5 $x1 0 $x2 $top
        paint_box via4 [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] [expr {$top - 0.5}]
    }

    # Pair tail out to the left edge
    paint_box metal2 -$edge [expr {$pair_y + 1.5}] -22.5 [expr {$pair_y + 5.5}]

    # Varactor tune and gate biases out to the left edge
    paint_box metal2 -$edge 2.5 $varactor_port 3.1
    paint_box metal3 -$edge 3.6 $varactor_port 4.2
    paint_box metal3 -$edge 4.7 $varactor_port 5.3

    # Varactor ring to the bank's vss lane
    # The varactor's sources and drains sit on vss, and LVS refuses a device that reaches
    # its net only through the substrate, so the ring joins the lane on metal1.
    set vss_x 110.0
    paint_box metal1 [expr {$vss_x - 0.3}] [expr {$bank_y - 2.0}] [expr {$vss_x + 0.3}] [expr {$bank_y + 7.2}]
    paint_box via1 [expr {$vss_x - 0.13}] [expr {$bank_y + 6.87}] [expr {$vss_x + 0.13}] [expr {$bank_y + 7.13}]

    # Varactor gate nets, named in the top cell so the extraction carries these names
    foreach name {gate_p gate_n gate_low_p gate_low_n} box $gates {
        lassign $box x1 y1 x2 y2
        paint_box metal2 $x1 $y1 $x2 $y2
        label $name c metal2
    }

    # Bank drives and supplies, already at the edge
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend ports sw$bit metal2 -$edge [expr {$bank_y + 1.70 + 0.7 * $bit}] [expr {0.4 - $edge}] [expr {$bank_y + 2.00 + 0.7 * $bit}]
        lappend ports swb$bit metal2 -$edge [expr {$bank_y + 136.00 + 0.7 * $bit}] [expr {0.4 - $edge}] [expr {$bank_y + 136.30 + 0.7 * $bit}]
    }
    lappend ports vdd metal2 -$edge [expr {$bank_y + 5.95}] [expr {0.4 - $edge}] [expr {$bank_y + 6.25}]
    lappend ports vss metal2 [expr {$edge - 0.4}] [expr {$bank_y + 6.85}] $edge [expr {$bank_y + 7.15}]

    # Ports, tp and tn on the edge that faces the spiral
    lappend ports \
        tp metal5 -22.0 [expr {$top - 1.0}] -2.0 $top \
        tn metal5 2.0 [expr {$top - 1.0}] 22.0 $top \
        tail metal2 -$edge [expr {$pair_y + 1.5}] [expr {0.5 - $edge}] [expr {$pair_y + 5.5}] \
        vtune metal2 -$edge 2.5 [expr {0.5 - $edge}] 3.1 \
        vvar metal3 -$edge 3.6 [expr {0.5 - $edge}] 4.2 \
        vvar_low metal3 -$edge 4.7 [expr {0.5 - $edge}] 5.3
    foreach {name layer x1 y1 x2 y2} $ports {
        paint_box $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    select top cell
    drc on
}

draw_core
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
