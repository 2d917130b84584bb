# Nictri current-source array

source [file join [file dirname [info script]] common.tcl]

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
# Magic writes no cut where a via area only just holds one: the PMOS units' 0.2 um Via3 and Via4
# and 0.62 um TopVia1 came out with none. The areas here hold a cut wherever the unit lands.
proc supply_stack {x y} {
    square via3 $x $y 0.35
    square m4 $x $y 0.45
    square via4 $x $y 0.35
    square m5 $x $y 0.9
    square via5 $x $y 0.8
    square m6 $x $y 1.0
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

# Band and channel layout
# The sixteen strips (control cell over switch cell) abut at the strip pitch between the NMOS grid
# below and the PMOS grid above, with one channel of source tracks on each side. The clock buffers
# sit in a row over the control cells at the band centre.
set strip_pitch 25.0
set channel_pitch 1.0
set channel_margin 2.0
set track_wire 0.4
set bias_gap 4.0

# Find a label's centre in a leaf cell
proc label_centre {cell name} {
    # Start from a box far outside the cell, since findlabel leaves the box alone when it fails
    load $cell
    select clear
    box values -9999um -9999um -9999um -9999um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 eq "" || $x1 <= -9999} {
        error "$cell has no label $name"
    }
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc cell_box {cell} {
    load $cell
    select top cell
    box values
}

# Land a metal4 wire on metal3 with via3, and on metal5 with via4
proc via3_at {x y} {
    square via3 $x $y 0.35
    square m3 $x $y 0.45
    square m4 $x $y 0.45
}

proc via4_at {x y} {
    square via4 $x $y 0.35
    square m4 $x $y 0.45
    square m5 $x $y 0.45
}

# Stack a via from a standard cell's metal1 up to metal4
# The via area stays inside the cell's own metal1, which is too narrow for a full 0.7 um square,
# so it is stretched along the pin instead.
proc metal1_via {x y width height} {
    rect via1 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    rect m2 [expr {$x - $width / 2.0 - 0.1}] [expr {$y - 0.35}] [expr {$x + $width / 2.0 + 0.1}] [expr {$y + 0.35}]
}

proc metal1_stack {x y width height} {
    metal1_via $x $y $width $height
    square via2 $x $y 0.35
    square m3 $x $y 0.45
    via3_at $x $y
}

# Stack a via from metal3 up to TopMetal2
# TopVia2 is a 0.9 um cut with a 0.5 um border at a 1.06 um spacing, so its area is 4 um square.
proc top_stack {x y} {
    supply_stack $x $y
    square m6 $x $y 2.2
    square via6 $x $y 2.0
    square m7 $x $y 2.2
}

proc vertical {type x y1 y2 width} {
    rect $type [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc horizontal {type y x1 x2 width} {
    rect $type [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc port_label {text type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $type
    select area label
    port make
    select clear
}

# Route each slice's source from its grid pin to its strip through one channel
# Pins and pads are joined by a metal4 drop from the pin to the slice's track, a metal5 track, and
# a metal4 drop to the pad. A drop may not pass beside another slice's drop where their spans meet.
proc route_channel {pins pads base direction} {
    global channel_pitch channel_margin track_wire
    set drops {}
    for {set slice 0} {$slice < 16} {incr slice} {
        lassign [lindex $pins $slice] pin_x pin_y
        lassign [lindex $pads $slice] pad_x pad_y
        set track [expr {$base + $direction * ($channel_margin + $slice * $channel_pitch)}]
        vertical m4 $pin_x $pin_y $track $track_wire
        via4_at $pin_x $track
        horizontal m5 $track $pin_x $pad_x $track_wire
        via4_at $pad_x $track
        if {abs($pin_x - $pad_x) < 1.2} {
            # Fill between a slice's own two via pads where they nearly touch
            foreach type {m4 m5} {
                rect $type [expr {min($pin_x, $pad_x) - 0.45}] [expr {$track - 0.45}] \
                    [expr {max($pin_x, $pad_x) + 0.45}] [expr {$track + 0.45}]
            }
        }
        vertical m4 $pad_x $track $pad_y $track_wire
        via3_at $pad_x $pad_y
        lappend drops [list $pin_x $pin_y $track] [list $pad_x $track $pad_y]
    }
    for {set i 0} {$i < [llength $drops]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $drops]} {incr j} {
            if {$i / 2 == $j / 2} {
                continue
            }
            lassign [lindex $drops $i] xa a1 a2
            lassign [lindex $drops $j] xb b1 b2
            # Each drop ends in a 0.9 um via pad, so spans and widths both count the pads
            set overlap [expr {min(max($a1, $a2), max($b1, $b2)) - max(min($a1, $a2), min($b1, $b2))}]
            if {abs($xa - $xb) < 1.2 && $overlap > -1.2} {
                error "channel drops at x $xa ($a1 to $a2) and $xb ($b1 to $b2) collide"
            }
        }
    }
    return [expr {$base + $direction * (2 * $channel_margin + 15 * $channel_pitch)}]
}

proc main {} {
    global build pmos_unit nmos_unit finger_limit root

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
    locking disable

    set pgrid [draw_grid $pmos_unit]
    set ngrid [draw_grid $nmos_unit]

    # Read the leaf cells and the kit's buffers
    global root strip_pitch bias_gap
    # Load each leaf by its full path, since a search path would also find stale grid cells there
    foreach cell {nictri_ctrl nictri_switch nictri_casbias} {
        set path [file join $root build layout $cell.mag]
        if {![file exists $path]} {
            error "no $path: draw the leaf cells first"
        }
        load [file rootname $path]
    }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    gds readonly true
    gds rescale false
    gds read [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set switch_low [lindex [cell_box nictri_switch] 1]
    set ctrl_high [lindex [cell_box nictri_ctrl] 3]
    set bus {}
    foreach name {vss vbpc vdda outp vdump outn vbnc ps ns} {
        dict set bus $name [label_centre nictri_switch $name]
    }
    foreach name {vddd vss clk pos neg dmp} {
        dict set ctrl $name [label_centre nictri_ctrl $name]
    }
    foreach name {vdda vss ibnc ibpc vbnc vbpc} {
        dict set bias $name [label_centre nictri_casbias $name]
    }
    set bias_width [lindex [cell_box nictri_casbias] 2]
    set bias_width [expr {ceil($bias_width)}]

    # Stack the NMOS grid, its channel, the band, the buffer row, the PMOS channel and the PMOS grid
    load nictri_array
    set nx [expr {-[dict get $ngrid centre_x]}]
    set top_n [expr {-[dict get $ngrid edge]}]
    set band_y [expr {$top_n + 2 * 2.0 + 15 + 1.0 - $switch_low}]
    set band_x [expr {-8 * $strip_pitch}]
    set buffer_y [expr {$band_y + $ctrl_high + 1.5}]
    set channel_p [expr {$buffer_y + 3.78 + 1.0}]
    set py [expr {$channel_p + 2 * 2.0 + 15 - [dict get $pgrid edge]}]
    set px [expr {-[dict get $pgrid centre_x]}]
    box values 0 0 0 0
    getcell nictri_pgrid child 0 0 parent [um $px] [um $py]
    box values 0 0 0 0
    getcell nictri_ngrid v child 0 0 parent [um $nx] 0um
    # Label the supply and gate ports only, since each source pin now runs to its strip
    place_ports [lsearch -all -inline -not -regexp [dict get $pgrid ports] {^ps\d}] $px $py 0
    place_ports [lsearch -all -inline -not -regexp [dict get $ngrid ports] {^ns\d}] $nx 0.0 1

    # Place the strips
    for {set slice 0} {$slice < 16} {incr slice} {
        set x [expr {$band_x + $slice * $strip_pitch}]
        box values 0 0 0 0
        getcell nictri_switch child 0 0 parent [um $x] [um $band_y]
        box values 0 0 0 0
        getcell nictri_ctrl child 0 0 parent [um $x] [um $band_y]
        foreach name {pos neg dmp} {
            lassign [dict get $ctrl $name] lx ly
            set cx [expr {$x + $lx}]
            set cy [expr {$band_y + $ly}]
            port_label $name$slice m3 [expr {$cx - 0.4}] [expr {$cy - 0.4}] [expr {$cx + 0.4}] [expr {$cy + 0.4}]
        }
    }
    report [format "band: 16 strips of %.1f um from x %.1f, switch row from y %.2f, control row to y %.2f" \
        $strip_pitch $band_x [expr {$band_y + $switch_low}] [expr {$band_y + $ctrl_high}]]

    # Route the sources through the two channels
    # The drops land 0.4 um off the pad centre, which keeps them clear of the grid pins' drops
    # (strip 7's ns drop beside the NMOS grid's pin 6, strip 9's ps drop beside a PMOS pin).
    set pins {}
    set pads {}
    foreach port [dict get $ngrid ports] {
        if {[regexp {^ns(\d+)$} [lindex $port 0] -> slice]} {
            lassign $port text type x1 y1 x2 y2
            dict set pin_at $slice [list [expr {$nx + ($x1 + $x2) / 2.0}] [expr {-$y1 - 0.2}]]
        }
    }
    lassign [dict get $bus ns] lx ly
    set lx [expr {$lx - 0.4}]
    for {set slice 0} {$slice < 16} {incr slice} {
        lappend pins [dict get $pin_at $slice]
        lappend pads [list [expr {$band_x + $slice * $strip_pitch + $lx}] [expr {$band_y + $ly}]]
    }
    route_channel $pins $pads $top_n 1
    set pins {}
    set pads {}
    foreach port [dict get $pgrid ports] {
        if {[regexp {^ps(\d+)$} [lindex $port 0] -> slice]} {
            lassign $port text type x1 y1 x2 y2
            dict set pin_at $slice [list [expr {$px + ($x1 + $x2) / 2.0}] [expr {$py + $y1 + 0.2}]]
        }
    }
    lassign [dict get $bus ps] lx ly
    set lx [expr {$lx + 0.4}]
    for {set slice 0} {$slice < 16} {incr slice} {
        lappend pins [dict get $pin_at $slice]
        lappend pads [list [expr {$band_x + $slice * $strip_pitch + $lx}] [expr {$band_y + $ly}]]
    }
    route_channel $pins $pads $channel_p 1

    # Label the band's outputs and supplies at its west end
    foreach name {outp outn vdump} {
        set y [expr {$band_y + [lindex [dict get $bus $name] 1]}]
        port_label $name m3 [expr {$band_x + 0.5}] [expr {$y - 0.5}] [expr {$band_x + 1.5}] [expr {$y + 0.5}]
    }
    set y [expr {$band_y + [lindex [dict get $ctrl vddd] 1]}]
    port_label vddd m3 [expr {$band_x + 0.5}] [expr {$y - 0.4}] [expr {$band_x + 1.5}] [expr {$y + 0.4}]

    # Join the control and switch rows' vss to the NMOS grid's centre trunk
    set trunk [dict get $ngrid trunk]
    set low [expr {$band_y + [lindex [dict get $bus vss] 1]}]
    set high [expr {$band_y + [lindex [dict get $ctrl vss] 1]}]
    top_stack 0.0 $low
    top_stack 0.0 $high
    rect m4 -0.3 $low 0.3 $high
    rect m5 -0.4 $low 0.4 $high
    rect m6 -2.2 [expr {$low - 2.2}] 2.2 [expr {$high + 2.2}]
    rect m7 [expr {-$trunk / 2.0}] [expr {$top_n - 2.0}] [expr {$trunk / 2.0}] [expr {$high + 1.0}]

    # Join the switch row's vdda bus to the PMOS grid's outer trunks
    # The centre trunk stays on the grid, because the vss trunk rises under it.
    set trunk [dict get $pgrid trunk]
    set y [expr {$band_y + [lindex [dict get $bus vdda] 1]}]
    foreach x [list [lindex [dict get $pgrid trunk_x] 0] [lindex [dict get $pgrid trunk_x] 2]] {
        set x [expr {$px + $x}]
        top_stack $x $y
        rect m7 [expr {$x - $trunk / 2.0}] [expr {$y - 1.0}] [expr {$x + $trunk / 2.0}] [expr {$py + [dict get $pgrid edge] + 2.0}]
    }

    # Drive the clock rail from the two buffers over the band centre
    set buffer_x 5.0
    box values 0 0 0 0
    getcell sg13g2_buf_16 child 0 0 parent [um $buffer_x] [um $buffer_y]
    box values 0 0 0 0
    getcell sg13g2_buf_4 child 0 0 parent [um [expr {$buffer_x + 12.0}]] [um $buffer_y]
    load nictri_array
    set y [expr {$buffer_y + 1.685}]
    metal1_via [expr {$buffer_x + 10.85}] $y 0.8 0.3
    metal1_via [expr {$buffer_x + 12.66}] $y 0.6 0.3
    horizontal m2 $y [expr {$buffer_x + 10.85}] [expr {$buffer_x + 12.66}] 0.3
    metal1_via [expr {$buffer_x + 14.925}] $y 0.4 0.4
    port_label clk m2 [expr {$buffer_x + 14.8}] [expr {$y - 0.15}] [expr {$buffer_x + 16.84}] [expr {$y + 0.15}]
    set rail [expr {$band_y + [lindex [dict get $ctrl clk] 1]}]
    metal1_stack [expr {$buffer_x + 6.0}] [expr {$buffer_y + 1.9}] 0.24 0.8
    vertical m4 [expr {$buffer_x + 6.0}] [expr {$buffer_y + 1.9}] $rail 0.4
    via3_at [expr {$buffer_x + 6.0}] $rail
    set rail [expr {$band_y + [lindex [dict get $ctrl vddd] 1]}]
    metal1_stack [expr {$buffer_x + 9.0}] [expr {$buffer_y + 3.78}] 0.8 0.3
    vertical m4 [expr {$buffer_x + 9.0}] [expr {$buffer_y + 3.78}] $rail 0.4
    via3_at [expr {$buffer_x + 9.0}] $rail
    set rail [expr {$band_y + [lindex [dict get $ctrl vss] 1]}]
    metal1_stack [expr {$buffer_x + 3.5}] $buffer_y 0.8 0.3
    vertical m4 [expr {$buffer_x + 3.5}] $buffer_y $rail 0.4
    via3_at [expr {$buffer_x + 3.5}] $rail

    # Give every other strip the same three drops over its control cell, each a stub on its own rail
    # The buffers' drops cross the tracks of the control cell under them, which otherwise gives that
    # one slice its own wiring capacitance and its own delay.
    for {set slice 0} {$slice < 16} {incr slice} {
        if {$slice == 8} {
            continue
        }
        set shift [expr {($slice - 8) * $strip_pitch}]
        foreach offset {6.0 9.0 3.5} name {clk vddd vss} {
            set x [expr {$buffer_x + $offset + $shift}]
            set rail [expr {$band_y + [lindex [dict get $ctrl $name] 1]}]
            vertical m4 $x $buffer_y $rail 0.4
            via3_at $x $rail
        }
    }

    # Place the cascode bias slices at both ends, the east one mirrored
    set bias_y [expr {$band_y + [lindex [dict get $bus vbpc] 1] - [lindex [dict get $bias vbpc] 1]}]
    foreach side {west east} sign {1 -1} {
        if {$side eq "west"} {
            set bias_x [expr {$band_x - $bias_gap - $bias_width}]
            box values 0 0 0 0
            getcell nictri_casbias child 0 0 parent [um $bias_x] [um $bias_y]
            set edge $band_x
        } else {
            set bias_x [expr {-$band_x + $bias_gap + $bias_width}]
            box values 0 0 0 0
            getcell nictri_casbias h child 0 0 parent [um $bias_x] [um $bias_y]
            set edge [expr {-$band_x}]
        }
        load nictri_array
        set at {}
        foreach name {vdda vss ibnc ibpc vbnc vbpc} {
            lassign [dict get $bias $name] lx ly
            dict set at $name [list [expr {$bias_x + $sign * $lx}] [expr {$bias_y + $ly}]]
        }

        # vbpc straight across, vbnc down a metal4 jog, vdda over the cell on metal4
        lassign [dict get $at vbpc] x y
        horizontal m3 $y $x $edge 1.0
        lassign [dict get $at vbnc] x y
        set jog [expr {$edge - $sign * 1.2}]
        set bus_y [expr {$band_y + [lindex [dict get $bus vbnc] 1]}]
        horizontal m3 $y $x $jog 1.0
        via3_at $jog $y
        vertical m4 $jog $y $bus_y 0.4
        via3_at $jog $bus_y
        horizontal m3 $bus_y $jog $edge 1.0
        lassign [dict get $at vdda] x y
        set jog [expr {$edge - $sign * 2.8}]
        set bus_y [expr {$band_y + [lindex [dict get $bus vdda] 1]}]
        via3_at $x $y
        horizontal m4 $y $x $jog 0.6
        vertical m4 $jog $y $bus_y 0.4
        via3_at $jog $bus_y
        horizontal m3 $bus_y $jog $edge 1.0

        # vss around the cell's outer side to the NMOS grid's outer trunk
        lassign [dict get $at vss] x y
        set outer [expr {$bias_x - $sign * 0.6}]
        set low [expr {$top_n + 1.0}]
        # The stack sits on the trunk's outer half, clear of the source channel's first track.
        set trunk_x [expr {$nx + [lindex [dict get $ngrid trunk_x] [expr {$side eq "west" ? 0 : 2}]]}]
        set stack_x [expr {$trunk_x - $sign * 4.0}]
        horizontal m3 $y $x $outer 1.0
        vertical m3 $outer $y $low 1.0
        horizontal m3 $low $outer $stack_x 1.0
        top_stack $stack_x $low
        set trunk [dict get $ngrid trunk]
        rect m7 [expr {$trunk_x - $trunk / 2.0}] [expr {$top_n - 2.0}] [expr {$trunk_x + $trunk / 2.0}] [expr {$low + 1.0}]

        # ibnc and ibpc under the NMOS grid to the other end
        set bottom [expr {$top_n - [dict get $ngrid height]}]
        foreach name {ibnc ibpc} offset {2.0 3.5} {
            lassign [dict get $at $name] x y
            set drop [expr {$bias_x - $sign * $offset}]
            set under [expr {$bottom - $offset}]
            via3_at $x $y
            horizontal m4 $y $x $drop 0.6
            vertical m4 $drop $y $under 0.4
            via4_at $drop $under
            horizontal m5 $under $drop 0.0 0.4
            if {$side eq "west"} {
                port_label $name m4 [expr {$drop - 0.3}] [expr {$y - 0.3}] [expr {$drop + 0.3}] [expr {$y + 0.3}]
            }
        }
    }
    report [format "bias slices: %.1f um wide, from y %.2f" $bias_width $bias_y]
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
