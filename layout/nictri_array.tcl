# Nictri current-source array

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
if {[info exists ::env(NICTRI_LAYOUT_DIR)]} {
    set build [file normalize $::env(NICTRI_LAYOUT_DIR)]
}

# Slice devices
# The PMOS source keeps the schematic's 14 fingers of 15 um as two units of 7, since 14 fingers do
# not split into four; the NMOS sink's 20 fingers of 10 um make four units of 5. No finger may exceed
# 15 um: the kit's PSP model misbehaves on wider ones.
set slice_current 75e-6
set pmos_unit {kind sg13_lv_pmos w 15 l 1.05 nf 7 units 2 rows 4 slice_w 210 grid pgrid net vdda gate vbp pin ps}
set nmos_unit {kind sg13_lv_nmos w 10 l 7 nf 5 units 4 rows 8 slice_w 200 grid ngrid net vss gate vbn pin ns}
set finger_limit 15.0

# Routing pitches
set track_width 0.3
set track_pitch 0.6
set channel_gap 0.6
set row_gap 0.4
set bus_width 0.4
set bus_pitch 0.8
set bus_margin 1.5

# Supply strap widths
# Both rails and trunks count: the PMOS centre trunk carries 600 uA over 145 um, the NMOS rails
# span 395 um. The widths hold the modelled drop near a quarter of the limit, since the vias and
# the unit bars are left out of the model. A rail can be at most its row pitch less the 1.64 um
# TopMetal1 spacing (TM1.b).
set rail_width {pgrid 4.0 ngrid 8.0}
set trunk_width {pgrid 8.0 ngrid 16.0}

# Sheet resistance of the strap metals
# SG13G2 Process Specification Rev. 1.2, section 2.13 (Resistances, Line Width Deltas, Temperature
# Coefficients): RSTM1 max 21 mOhm/sq, TC1RSTM1 3700 ppm/K; RSTM2 max 14.5 mOhm/sq, TC1RSTM2
# 3800 ppm/K. The maximum is scaled to the 85 C corner, taking the table values as 25 C figures.
set hot_rise [expr {85.0 - 25.0}]
set rs_rail [expr {0.021 * (1.0 + 3700e-6 * $hot_rise)}]
set rs_trunk [expr {0.0145 * (1.0 + 3800e-6 * $hot_rise)}]

proc report {text} {
    puts "layout: $text"
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Unit geometry from the kit generator's rules
# Positions follow mos_draw and mos_device: fingers share diffusion with the drain west of finger 0,
# via1 covers 90 % of each stripe less 10 nm and its metal2 runs 45 nm past it, and the guard ring
# centre lies one diffusion spacing plus two contact surrounds outside the last contact.
proc unit_geometry {spec} {
    set rules $sg13g2::ruleset
    set surround [dict get $rules diff_surround]
    set contact [dict get $rules contact_size]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set nf [dict get $spec nf]
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set reach [expr {0.9 * ($w - 2 * $surround - 0.01) / 2.0 + 0.045}]
    set ring [expr {$nf * $pitch / 2.0 + 2 * $surround + $contact + [dict get $rules diff_spacing]}]
    dict create stripes $stripes gates $gates reach $reach ring $ring ring_outer [expr {$ring + 0.145}] \
        gate_y [expr {$w / 2.0 + [dict get $rules gate_to_polycont]}] \
        source_low [expr {-$reach + 0.1}] source_high [expr {-$reach + 2.1}] \
        drain_low [expr {$reach - 1.1}] drain_high [expr {$reach - 0.1}] \
        tap_y [expr {-$reach + 1.1}] half_l [expr {$l / 2.0}]
}

proc device_params {spec} {
    set kind [dict get $spec kind]
    dict merge [sg13g2::${kind}_defaults] [dict create w [dict get $spec w] l [dict get $spec l] \
        nf [dict get $spec nf] guard 1 conn_gates 1 topc 1 botc 1 viasrc 90 viadrn 90 \
        viagl 100 viagr 100]
}

# Stack a via from metal3 up to TopMetal1
proc supply_stack {x y} {
    square via3 $x $y 0.1
    square m4 $x $y 0.3
    square via4 $x $y 0.1
    square m5 $x $y 0.4
    square via5 $x $y 0.31
    square m6 $x $y 0.85
}

# Draw one unit: the kit device plus its metal3 bars
# An active unit gets a source bar, a drain bar and a gate bar; a dummy gets one plate that ties
# gate, drain, source and guard ring to the supply.
proc draw_unit {cell spec role} {
    load $cell
    box values 0 0 0 0
    set kind [dict get $spec kind]
    sg13g2::${kind}_draw [device_params $spec]
    select top cell
    set bbox [box values]
    set g [unit_geometry $spec]
    dict with g {}
    set left [expr {-$ring_outer}]
    set right [expr {$ring_outer}]

    # Join the gate contacts on metal3
    rect m3 [expr {[lindex $gates 0] - $half_l}] [expr {$gate_y - 0.15}] \
        [expr {[lindex $gates end] + $half_l}] [expr {$gate_y + 0.15}]
    foreach x $gates {
        rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
    }

    if {$role eq "dummy"} {
        rect m3 $left $source_low $right [expr {$gate_y + 0.15}]
        foreach x $stripes {
            rect via2 [expr {$x - 0.1}] [expr {$source_low + 0.1}] [expr {$x + 0.1}] [expr {$drain_high - 0.1}]
        }
    } else {
        rect m3 $left $source_low $right $source_high
        rect m3 [expr {[lindex $stripes 0] - 0.1}] $drain_low [expr {$ring_outer + 0.3}] $drain_high
        set index 0
        foreach x $stripes {
            if {$index % 2 == 0} {
                rect via2 [expr {$x - 0.1}] [expr {$drain_low + 0.1}] [expr {$x + 0.1}] [expr {$drain_high - 0.1}]
            } else {
                rect via2 [expr {$x - 0.1}] [expr {$source_low + 0.1}] [expr {$x + 0.1}] [expr {$source_high - 0.1}]
            }
            incr index
        }
    }

    # Tie the guard ring to the source bar
    foreach x [list -$ring $ring] {
        rect via2 [expr {$x - 0.1}] [expr {$source_low + 0.1}] [expr {$x + 0.1}] [expr {$source_high - 0.1}]
    }

    supply_stack 0 $tap_y
    report "unit $cell: [dict get $spec nf] x [dict get $spec w] / [dict get $spec l] um, bbox $bbox"
    return $bbox
}

# Common-centroid slice map
# In an 8 x 8 grid, quadrant position (a, b) of the lower-left 4 x 4 holds slice 4b + a and the other
# three units are its mirror images about the grid centre. In an 8 x 4 grid the lower two rows hold
# the slices in order and the upper two their images through the centre. Either way every slice's
# centroid is the centre itself.
proc slice_at {column row rows} {
    if {$rows == 8} {
        set a [expr {$column < 4 ? $column : 7 - $column}]
        set b [expr {$row < 4 ? $row : 7 - $row}]
        return [expr {4 * $b + $a}]
    }
    if {$row >= $rows / 2} {
        set column [expr {7 - $column}]
        set row [expr {$rows - 1 - $row}]
    }
    return [expr {8 * $row + $column}]
}

# Check that every slice has its units with their centroid at the grid centre
proc check_centroids {spec} {
    set rows [dict get $spec rows]
    set count [dict get $spec units]
    set places {}
    for {set column 0} {$column < 8} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            dict lappend places [slice_at $column $row $rows] [list $column $row]
        }
    }
    set centre_y [expr {($rows - 1) / 2.0}]
    foreach slice [lsort -integer [dict keys $places]] {
        set units [dict get $places $slice]
        set x 0.0
        set y 0.0
        foreach unit $units {
            set x [expr {$x + double([lindex $unit 0]) / $count}]
            set y [expr {$y + double([lindex $unit 1]) / $count}]
        }
        if {[dict size $places] != 16 || [llength $units] != $count || $x != 3.5 || $y != $centre_y} {
            error "slice $slice has units $units, centroid ($x, $y)"
        }
    }
    report "[dict get $spec grid]: 16 slices of $count units, every centroid at the grid centre (3.5, $centre_y) in unit pitches"
}

# Draw one grid: 8 columns of units inside a ring of dummies, drain tracks, bus, gate spine and straps
# Grid coordinates put the centre of the corner dummy at the origin; the bus and pins lie south.
proc draw_grid {spec} {
    global track_width track_pitch channel_gap row_gap bus_width bus_pitch bus_margin
    global rail_width trunk_width
    set name [dict get $spec grid]
    set active_cell nictri_[string index $name 0]unit
    set dummy_cell nictri_[string index $name 0]dummy
    set bbox [draw_unit $active_cell $spec active]
    draw_unit $dummy_cell $spec dummy
    set g [unit_geometry $spec]
    dict with g {}

    # Set the pitches
    set half_width [lindex $bbox 2]
    set half_height [lindex $bbox 3]
    set channel [expr {2 * $channel_gap + 7 * $track_pitch + $track_width}]
    set column_pitch [expr {round((2 * $ring_outer + $channel) * 100) / 100.0}]
    set row_pitch [expr {round((2 * $half_height + $row_gap) * 100) / 100.0}]
    set rows [dict get $spec rows]
    set top [expr {($rows + 1) * $row_pitch + $half_height}]
    set bottom [expr {-$half_height}]
    set right_edge [expr {9 * $column_pitch + $half_width}]
    set edge [expr {$bottom - 2 * $bus_margin - 15 * $bus_pitch}]
    set centre_x [expr {4.5 * $column_pitch}]

    load nictri_$name
    report "grid $name: column pitch $column_pitch um, row pitch $row_pitch um"

    # Place the units
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            set role [expr {$row in [list 0 [expr {$rows + 1}]] || $column in {0 9} ? "dummy" : "active"}]
            set cell [expr {$role eq "dummy" ? $dummy_cell : $active_cell}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um [expr {$column * $column_pitch}]] [um [expr {$row * $row_pitch}]]
        }
    }

    # Cover the PMOS units with one well
    if {[string match *pmos [dict get $spec kind]]} {
        rect nwell -$half_width $bottom $right_edge $top
    }

    # Route each active drain down its column channel to the bus line of its slice
    for {set column 0} {$column < 8} {incr column} {
        set x0 [expr {($column + 1) * $column_pitch + $ring_outer + $channel_gap + $track_width / 2.0}]
        for {set row 0} {$row < $rows} {incr row} {
            set slice [slice_at $column $row $rows]
            set y0 [expr {($row + 1) * $row_pitch}]
            set x [expr {$x0 + $row * $track_pitch}]
            set bus_y [expr {$bottom - $bus_margin - $slice * $bus_pitch}]
            rect m3 [expr {($column + 1) * $column_pitch + $ring_outer}] [expr {$y0 + $drain_low}] \
                [expr {$x + 0.2}] [expr {$y0 + $drain_high}]
            rect via2 [expr {$x - 0.1}] [expr {$y0 + $drain_low + 0.1}] [expr {$x + 0.1}] [expr {$y0 + $drain_high - 0.1}]
            rect m2 [expr {$x - $track_width / 2.0}] [expr {$bus_y - 0.2}] \
                [expr {$x + $track_width / 2.0}] [expr {$y0 + $drain_high}]
            rect via2 [expr {$x - 0.1}] [expr {$bus_y - 0.1}] [expr {$x + 0.1}] [expr {$bus_y + 0.1}]
        }
    }

    # Draw the slice bus and one pin stub per slice
    set bus_left [expr {$column_pitch - 0.5}]
    set bus_right [expr {8 * $column_pitch + $ring_outer + $channel_gap + $channel}]
    set ports {}
    for {set slice 0} {$slice < 16} {incr slice} {
        set bus_y [expr {$bottom - $bus_margin - $slice * $bus_pitch}]
        set x [expr {$column_pitch * (1 + $slice / 2.0)}]
        rect m3 $bus_left [expr {$bus_y - $bus_width / 2.0}] $bus_right [expr {$bus_y + $bus_width / 2.0}]
        rect via3 [expr {$x - 0.1}] [expr {$bus_y - 0.1}] [expr {$x + 0.1}] [expr {$bus_y + 0.1}]
        rect m4 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {$bus_y + 0.2}]
        lappend ports [list [dict get $spec pin]$slice m4 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {$edge + 0.4}]]
    }

    # Run the gate spine in the empty channel beside the west dummies
    set spine [expr {$ring_outer + $channel / 2.0}]
    set spine_top [expr {$rows * $row_pitch + $gate_y + 0.15}]
    rect m2 [expr {$spine - 0.2}] $edge [expr {$spine + 0.2}] $spine_top
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$row * $row_pitch + $gate_y}]
        rect m3 [expr {$spine - 0.2}] [expr {$y - 0.15}] \
            [expr {8 * $column_pitch + [lindex $gates end] + $half_l}] [expr {$y + 0.15}]
        rect via2 [expr {$spine - 0.1}] [expr {$y - 0.1}] [expr {$spine + 0.1}] [expr {$y + 0.1}]
    }
    lappend ports [list [dict get $spec gate] m2 [expr {$spine - 0.2}] $edge [expr {$spine + 0.2}] [expr {$edge + 0.4}]]

    # Lay the supply straps
    set rail [dict get $rail_width $name]
    set trunk [dict get $trunk_width $name]
    set trunk_x [list 0.0 $centre_x [expr {9 * $column_pitch}]]
    set rail_y {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        lappend rail_y [expr {$row * $row_pitch + $tap_y}]
    }
    lappend ports {*}[draw_straps [dict get $spec net] -$half_width $right_edge $rail_y $rail \
        $trunk_x $edge $top $trunk]

    set tap_x {}
    for {set column 1} {$column <= 8} {incr column} {
        lappend tap_x [expr {$column * $column_pitch}]
    }
    dict create ports $ports centre_x $centre_x edge $edge top $top bottom $bottom \
        width [expr {$right_edge + $half_width}] height [expr {$top - $edge}] \
        rail $rail trunk $trunk trunk_x $trunk_x rail_y $rail_y tap_x $tap_x \
        rows $rows units [dict get $spec units]
}

# Draw TopMetal1 rails across the rows and TopMetal2 trunks over them
# Trunks on the west dummies, the grid centre and the east dummies feed every rail from both ends
# and the centre; each trunk reaches both grid edges for its own feeds, where its ports sit.
proc draw_straps {net left right rail_y rail trunk_x bottom top trunk} {
    set ports {}
    foreach y $rail_y {
        rect m6 $left [expr {$y - $rail / 2.0}] $right [expr {$y + $rail / 2.0}]
    }
    foreach x $trunk_x {
        rect m7 [expr {$x - $trunk / 2.0}] $bottom [expr {$x + $trunk / 2.0}] $top
        foreach y $rail_y {
            rect via6 [expr {$x - $trunk / 2.0}] [expr {$y - $rail / 2.0}] [expr {$x + $trunk / 2.0}] [expr {$y + $rail / 2.0}]
        }
        foreach y [list $bottom [expr {$top - 2.0}]] {
            lappend ports [list $net m7 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + 2.0}]]
        }
    }
    return $ports
}

# Write one grid's strap network for scripts/rail_drop.py
# Each rail is cut into segments between taps and trunk crossings; the trunks run from edge to
# edge with both ends on the feed. Vias and the unit bars are left out. The first and last rows
# hold dummies.
proc write_straps {channel name layout} {
    global rs_rail rs_trunk slice_current
    dict with layout {}
    set unit_current [expr {$slice_current / $units}]
    puts $channel "rail $name"
    puts $channel "feed feed"

    # Trunks from the bottom feed to the top feed
    foreach x $trunk_x {
        set previous feed
        set previous_y $edge
        foreach y $rail_y {
            set node [format "t%.2f_%.2f" $x $y]
            puts $channel [format "wire %s %s %.4f %.3f %.6f" $previous $node [expr {$y - $previous_y}] $trunk $rs_trunk]
            set previous $node
            set previous_y $y
        }
        puts $channel [format "wire %s feed %.4f %.3f %.6f" $previous [expr {$top - $previous_y}] $trunk $rs_trunk]
    }

    # Rails between trunk crossings and unit taps
    set row 0
    foreach y $rail_y {
        set points {}
        foreach x $trunk_x {lappend points [list $x [format "t%.2f_%.2f" $x $y]]}
        if {$row > 0 && $row <= $rows} {
            set column 1
            foreach x $tap_x {
                set node "u${row}_$column"
                lappend points [list $x $node]
                puts $channel [format "tap %s %s %.6g" $node $node $unit_current]
                incr column
            }
        }
        set points [lsort -real -index 0 $points]
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points [expr {$i - 1}]] x1 n1
            lassign [lindex $points $i] x2 n2
            puts $channel [format "wire %s %s %.4f %.3f %.6f" $n1 $n2 [expr {$x2 - $x1}] $rail $rs_rail]
        }
        incr row
    }

    report [format "%s rails: TopMetal1 %.2f um wide, %.1f um long, fed at %s um; %.1f mOhm/sq" \
        $name $rail $width [join [lmap x $trunk_x {format %.1f $x}] ", "] [expr {$rs_rail * 1e3}]]
    report [format "%s trunks: TopMetal2 %.2f um wide, %.1f um long, fed at both ends; %.1f mOhm/sq" \
        $name $trunk $height [expr {$rs_trunk * 1e3}]]
}

# Copy the grid ports into the top cell as labelled metal
proc place_ports {ports x0 y0 flip} {
    foreach port $ports {
        lassign $port text type x1 y1 x2 y2
        if {$flip} {
            set low [expr {$y0 - $y2}]
            set high [expr {$y0 - $y1}]
        } else {
            set low [expr {$y0 + $y1}]
            set high [expr {$y0 + $y2}]
        }
        rect $type [expr {$x0 + $x1}] $low [expr {$x0 + $x2}] $high
        label $text c $type
        select area label
        port make
    }
}

proc main {} {
    global build pmos_unit nmos_unit finger_limit

    # Check the unit split against the slice devices
    foreach spec [list $pmos_unit $nmos_unit] {
        set count [dict get $spec units]
        set total [expr {$count * [dict get $spec nf] * [dict get $spec w]}]
        if {[dict get $spec w] > $finger_limit} {
            error "[dict get $spec kind] finger [dict get $spec w] um is wider than $finger_limit um"
        }
        if {abs($total - [dict get $spec slice_w]) > 1e-6} {
            error "[dict get $spec kind] units add up to $total um, not [dict get $spec slice_w] um"
        }
        report "[dict get $spec kind]: $count units of [dict get $spec nf] x [dict get $spec w] um = $total um a slice"
        check_centroids $spec
    }

    file mkdir $build
    cd $build
    drc off

    set pgrid [draw_grid $pmos_unit]
    set ngrid [draw_grid $nmos_unit]

    # Place the grids with their pin edges facing across a 20 um gap
    load nictri_array
    set gap 20.0
    set px [expr {-[dict get $pgrid centre_x]}]
    set nx [expr {-[dict get $ngrid centre_x]}]
    set ny 0.0
    set py [expr {$gap - [dict get $ngrid edge] - [dict get $pgrid edge]}]
    box values 0 0 0 0
    getcell nictri_pgrid child 0 0 parent [um $px] [um $py]
    box values 0 0 0 0
    getcell nictri_ngrid v child 0 0 parent [um $nx] [um $ny]
    place_ports [dict get $pgrid ports] $px $py 0
    place_ports [dict get $ngrid ports] $nx $ny 1
    report [format "grid size: pgrid %.2f x %.2f um, ngrid %.2f x %.2f um" \
        [dict get $pgrid width] [dict get $pgrid height] [dict get $ngrid width] [dict get $ngrid height]]

    # Write the layout
    select top cell
    report "array bbox: [box values]"
    gds write nictri_array.gds
    report "wrote [file join $build nictri_array.gds]"
    foreach cell {nictri_punit nictri_pdummy nictri_nunit nictri_ndummy nictri_pgrid nictri_ngrid nictri_array} {
        load $cell
        save $cell
    }
    report "wrote [file join $build nictri_array.mag] and its cells"

    # Write the strap networks
    set channel [open [file join $build straps.txt] w]
    puts $channel "# strap network drawn by layout/nictri_array.tcl"
    write_straps $channel vdda $pgrid
    write_straps $channel vss $ngrid
    close $channel
    report "wrote [file join $build straps.txt]"
}

if {[catch main message]} {
    puts stderr "nictri_array: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
