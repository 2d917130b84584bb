# Nictri cascode bias cell

source [file join [file dirname [info script]] common.tcl]

set cell nictri_casbias
set finger_limit 15.0

# Devices
# The sink replica's 24 fingers are split into two rows of 12, since one row would be 177 um long.
# The cascode replica's 53 um over 6 fingers is drawn as 8.83 um fingers (52.98 um), the nearest
# size on the 10 nm grid.
set devices {
    mbna {kind sg13_lv_nmos w 11.0 l 7.0 nf 12 copies 2 total 264.0}
    mbn {kind sg13_lv_nmos w 8.83 l 1.0 nf 6 copies 1 total 53.0}
    mbp {kind sg13_lv_pmos w 11.0 l 2.0 nf 4 copies 1 total 44.0}
}
set resistor {w 2.0 l 1.0}
set capacitor {w 50.0 l 50.0}

# Outline and device centres, in um from the lower left corner
# The resistors' y follows from the drain bar they sit on.
set width 106.0
set height 56.0
set edge_in 1.0
set edge_out [expr {$width - 1.0}]
set place {
    mbna_low {47.5 8.6}
    mbna_high {47.5 22.7}
    mbp {8.0 36.8}
    mbn {86.0 36.8}
    rbp 18.0
    rbn 76.0
    cbp {27.0 27.0}
    cbn {79.2 27.0}
}

# Metal3 tracks and trunks: low and high edge
set track_ibnc {29.0 30.0}
set track_vbpc {47.0 48.0}
set track_vbnc {49.5 50.5}
set trunk_width 1.2
set nb_trunk {93.5 95.0}
set drawn {}

proc at {name} {
    return [dict get $::place $name]
}

# Stack vias between two metals at one point
# Each metal gets a 1 um pad, so every cut has the end enclosure on all sides.
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $metals [expr {$level - 1}]] $x $y 0.5
        square via$level $x $y 0.3
    }
    square [lindex $metals [expr {$to - 1}]] $x $y 0.5
}

# Draw a device in a scratch cell and flatten it into the top cell at (x, y)
proc place_device {scratch kind params x y} {
    global cell drawn
    if {$scratch ni $drawn} {
        load $scratch
        box values 0 0 0 0
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
        lappend drawn $scratch
    }
    load $cell
    box values 0 0 0 0
    set use [getcell $scratch child 0 0 parent [um $x] [um $y]]
    flatten -doinplace $use
}

# MOS geometry from the kit generator's rules
# Stripe i of n fingers sits at (i - n/2) pitch, the drain on even stripes. Via1 and its metal2
# cover 90 % of the contact column and the metal2 runs 45 nm past it; the gate contact rows
# lie 0.22 um beyond the channel and the guard ring 0.51 um beyond the last stripe.
proc mos_geometry {spec} {
    set w [dict get $spec w]
    set l [dict get $spec l]
    set nf [dict get $spec nf]
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {($i - $nf / 2.0) * $pitch}]
    }
    set reach [expr {0.9 * ($w - 0.15) / 2.0 + 0.045}]
    set gate_y [expr {$w / 2.0 + 0.22}]
    dict create stripes $stripes reach $reach gate_y $gate_y ring_y [expr {$gate_y + 0.37}] \
        ring [expr {$nf * $pitch / 2.0 + 0.51}]
}

# Wire one MOS: diode strap, source and drain bars on metal3
# The drain stripes run on in metal2 to the gate contact row on the drain bar's side, which makes
# the diode. The source bar also takes the guard ring when the ring is on the source net.
proc wire_mos {spec x y drain_side source_span drain_span ring_to_source} {
    set g [mos_geometry $spec]
    dict with g {}
    set sign [expr {$drain_side eq "high" ? 1 : -1}]

    # Strap the drains to the gate row
    # Each strap covers the full row height and reaches the gate via pads on either side, so no
    # metal2 notch is left between them.
    set row_left [expr {$x + [lindex $stripes 0]}]
    set row_right [expr {$x + [lindex $stripes end]}]
    set index 0
    foreach offset $stripes {
        if {$index % 2 == 0} {
            set x0 [expr {$x + $offset}]
            set y1 [expr {$y + $sign * ($reach - 0.05)}]
            set y2 [expr {$y + $sign * ($gate_y + 0.145)}]
            set y3 [expr {$y + $sign * ($gate_y - 0.145)}]
            rect m2 [expr {$x0 - 0.1}] [expr {min($y1, $y2)}] [expr {$x0 + 0.1}] [expr {max($y1, $y2)}]
            rect m2 [expr {max($x0 - 0.35, $row_left)}] [expr {min($y2, $y3)}] \
                [expr {min($x0 + 0.35, $row_right)}] [expr {max($y2, $y3)}]
        }
        incr index
    }

    # Lay the bars and drop vias onto the stripes
    set low [list [expr {$y - $reach + 0.1}] [expr {$y - $reach + 2.1}]]
    set high [list [expr {$y + $reach - 2.1}] [expr {$y + $reach - 0.1}]]
    if {$drain_side eq "high"} {
        set drain_bar $high
        set source_bar $low
    } else {
        set drain_bar $low
        set source_bar $high
    }
    lassign $source_bar s1 s2
    lassign $drain_bar d1 d2
    rect m3 [lindex $source_span 0] $s1 [lindex $source_span 1] $s2
    rect m3 [lindex $drain_span 0] $d1 [lindex $drain_span 1] $d2
    set index 0
    foreach offset $stripes {
        set x0 [expr {$x + $offset}]
        if {$index % 2 == 0} {
            rect via2 [expr {$x0 - 0.1}] [expr {$d1 + 0.1}] [expr {$x0 + 0.1}] [expr {$d2 - 0.1}]
        } else {
            rect via2 [expr {$x0 - 0.1}] [expr {$s1 + 0.1}] [expr {$x0 + 0.1}] [expr {$s2 - 0.1}]
        }
        incr index
    }
    if {$ring_to_source} {
        foreach side {-1 1} {
            set x0 [expr {$x + $side * $ring}]
            rect via2 [expr {$x0 - 0.1}] [expr {$s1 + 0.1}] [expr {$x0 + 0.1}] [expr {$s2 - 0.1}]
        }
    }
    dict create source $source_bar drain $drain_bar
}

# Drop a row of via2 cuts onto a resistor terminal
# The kit's rppd has its terminals on metal2, 0.74 um either side of the body centre.
set terminal_offset 0.74

proc resistor_via {x y} {
    foreach dx {-0.6 0.0 0.6} {
        square via2 [expr {$x + $dx}] $y 0.1
    }
}

# Bring a MIM top plate out on TopMetal1 to a via stack beside the bottom plate
# The tab leaves the plate upwards; the metal5 island keeps 1 um from the bottom plate.
proc top_plate_tab {x plate_top island_y} {
    rect m6 [expr {$x - 1.0}] [expr {$plate_top - 0.1}] [expr {$x + 1.0}] [expr {$island_y + 0.75}]
    square m5 $x $island_y 0.5
    square via5 $x $island_y 0.31
    stack $x $island_y 3 5
}

# Label a metal3 port
proc pin {name x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    label $name c m3
    select area label
    port make
    select clear
    report "pin $name: metal3 [lmap value [box values] {string map {um {}} $value}] um"
}

# Write the EXTBlock hints into the saved .mag
# Magic 8.3 keeps mask hints as a plane and saves the property empty, so the .mag would lose the
# EXTBlock that its GDS has. The values go in the file's own units, read off FIXED_BBOX.
proc save_hints {path key hints width} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set scale {}
    foreach line $lines {
        if {[string match "string FIXED_BBOX *" $line]} {
            set scale [expr {[lindex $line 4] / $width}]
        }
    }
    if {$scale eq ""} {
        error "$path has no FIXED_BBOX"
    }
    set values [lmap value $hints {expr {round($value * $scale)}}]
    set index [lsearch -exact $lines "string $key"]
    if {$index < 0} {
        error "$path has no $key property"
    }
    lset lines $index "string $key $values"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc main {} {
    global build cell devices resistor capacitor finger_limit width height edge_in edge_out place
    global track_ibnc track_vbpc track_vbnc trunk_width nb_trunk terminal_offset

    # Check the finger split against the schematic sizes
    dict for {name spec} $devices {
        set drawn_width [expr {[dict get $spec copies] * [dict get $spec nf] * [dict get $spec w]}]
        set total [dict get $spec total]
        if {[dict get $spec w] > $finger_limit} {
            error "$name finger [dict get $spec w] um is wider than $finger_limit um"
        }
        if {abs($drawn_width - $total) > 0.01 * $total} {
            error "$name draws $drawn_width um against $total um"
        }
        report [format "%s: %d x %d fingers of %.2f / %.2f um = %.2f um (schematic %.2f um)" $name \
            [dict get $spec copies] [dict get $spec nf] [dict get $spec w] [dict get $spec l] \
            $drawn_width $total]
    }

    # Set the resistor centres on the diode bars
    foreach {name transistor} {rbp mbp rbn mbn} {
        set reach [dict get [mos_geometry [dict get $devices $transistor]] reach]
        set bar_middle [expr {[lindex [at $transistor] 1] - $reach + 1.1}]
        dict set place $name [list [dict get $place $name] [expr {$bar_middle + $terminal_offset}]]
    }

    file mkdir $build
    cd $build
    drc off
    units microns
    file delete -force $cell.mag
    load $cell

    # Place the transistors
    dict for {name spec} $devices {
        set params [dict create w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] \
            guard 1 conn_gates 1 topc 1 botc 1 viasrc 90 viadrn 90 viagl 100 viagr 100 doports 0]
        set instances [expr {$name eq "mbna" ? {mbna_low mbna_high} : [list $name]}]
        foreach instance $instances {
            lassign [at $instance] x y
            place_device ${cell}_$name [dict get $spec kind] $params $x $y
        }
    }

    # Place the resistors and capacitors
    foreach name {rbp rbn} {
        lassign [at $name] x y
        place_device ${cell}_rppd rppd [dict merge $resistor {bar 0 guard 0 doports 0}] $x $y
    }
    foreach name {cbp cbn} {
        lassign [at $name] x y
        place_device ${cell}_cmim cap_cmim [dict merge $capacitor {doports 0}] $x $y
    }
    load $cell
    report "devices placed"

    set mbna [dict get $devices mbna]
    set mbn [dict get $devices mbn]
    set mbp [dict get $devices mbp]
    set mbna_ring [dict get [mos_geometry $mbna] ring]
    set mbn_ring [dict get [mos_geometry $mbn] ring]
    set mbp_ring [dict get [mos_geometry $mbp] ring]

    # Wire the sink replica rows: vss bars west, nb bars east
    set vss_bars {}
    set nb_bars {}
    foreach instance {mbna_low mbna_high} {
        lassign [at $instance] x y
        set bars [wire_mos $mbna $x $y high [list $edge_in [expr {$x + $mbna_ring + 0.3}]] \
            [list [expr {$x - $mbna_ring}] [lindex $nb_trunk 1]] 1]
        lappend vss_bars [dict get $bars source]
        lappend nb_bars [dict get $bars drain]
    }

    # Wire the NMOS cascode replica: ibnc bar west to the resistor, nb bar east to the trunk
    lassign [at mbn] mbn_x mbn_y
    lassign [at rbn] rbn_x rbn_y
    set bars [wire_mos $mbn $mbn_x $mbn_y low [list [expr {$mbn_x - $mbn_ring}] [lindex $nb_trunk 1]] \
        [list [expr {$rbn_x - 1.0}] [expr {$mbn_x + $mbn_ring}]] 0]
    lappend nb_bars [dict get $bars source]
    set ibnc_bar [dict get $bars drain]

    # Wire the PMOS replica: vdda bar and ibpc bar both run west to the edge
    lassign [at mbp] mbp_x mbp_y
    lassign [at rbp] rbp_x rbp_y
    set bars [wire_mos $mbp $mbp_x $mbp_y low [list $edge_in [expr {$mbp_x + $mbp_ring + 0.3}]] \
        [list $edge_in [expr {$rbp_x + 1.0}]] 1]
    set vdda_bar [dict get $bars source]
    set ibpc_bar [dict get $bars drain]
    report "transistor bars drawn"

    # Join the vss bars on the west trunk
    set vss_low [lindex $vss_bars 0 0]
    set vss_high [lindex $vss_bars end 1]
    rect m3 $edge_in $vss_low [expr {$edge_in + $trunk_width}] $vss_high

    # Join the nb bars on the east trunk
    set nb_low [lindex $nb_bars 0 0]
    set nb_high [lindex $nb_bars end 1]
    rect m3 [lindex $nb_trunk 0] $nb_low [lindex $nb_trunk 1] $nb_high

    # Tie the cascode replica's guard ring to the sink replica's ring on metal1
    # Both rings are vss; the straps keep the ring off the nb source net.
    set ring_gap_low [expr {[lindex [at mbna_high] 1] + [dict get [mos_geometry $mbna] ring_y] - 0.05}]
    set ring_gap_high [expr {$mbn_y - [dict get [mos_geometry $mbn] ring_y] + 0.05}]
    foreach dx {-2.5 2.5} {
        rect m1 [expr {$mbn_x + $dx - 0.5}] $ring_gap_low [expr {$mbn_x + $dx + 0.5}] $ring_gap_high
    }

    # Run ibnc from the cascode replica to the west edge
    lassign $track_ibnc t1 t2
    rect m3 $edge_in $t1 [expr {$rbn_x + 3.5}] $t2
    rect m3 [expr {$rbn_x + 2.5}] $t1 [expr {$rbn_x + 3.5}] [expr {[lindex $ibnc_bar 0] + 0.5}]

    # Connect the resistors: diode side on the bar, output side up a metal2 riser
    set riser_half 0.4
    resistor_via $rbn_x [expr {$rbn_y - $terminal_offset}]
    resistor_via $rbp_x [expr {$rbp_y - $terminal_offset}]
    lassign $track_vbnc n1 n2
    lassign $track_vbpc p1 p2
    rect m2 [expr {$rbn_x - $riser_half}] [expr {$rbn_y + 0.6}] [expr {$rbn_x + $riser_half}] $n2
    square via2 $rbn_x [expr {($n1 + $n2) / 2.0}] 0.1
    rect m2 [expr {$rbp_x - $riser_half}] [expr {$rbp_y + 0.6}] [expr {$rbp_x + $riser_half}] $p2
    square via2 $rbp_x [expr {($p1 + $p2) / 2.0}] 0.1

    # Run the vbpc and vbnc tracks east
    rect m3 [expr {$rbp_x - $riser_half}] $p1 $edge_out $p2
    rect m3 [expr {$rbn_x - $riser_half}] $n1 $edge_out $n2

    # Bring the MIM top plates out: vdda west, vbnc east
    # The kit draws TopMetal1 0.2 um inside the MIM and Metal5 0.6 um outside it.
    lassign [at cbp] cbp_x cbp_y
    set half [expr {[dict get $capacitor l] / 2.0}]
    set plate_top [expr {$cbp_y + $half - 0.2}]
    set island_y [expr {$cbp_y + $half + 0.6 + 1.0 + 0.5}]
    set vdda_x 4.0
    set vbnc_x 102.0
    top_plate_tab $vdda_x $plate_top $island_y
    top_plate_tab $vbnc_x $plate_top $island_y
    rect m3 $edge_in [expr {$island_y - 0.5}] [expr {$vdda_x + 0.5}] [expr {$island_y + 0.5}]
    rect m3 $edge_in [lindex $vdda_bar 0] [expr {$edge_in + $trunk_width}] [expr {$island_y + 0.5}]
    rect m3 [expr {$vbnc_x - 0.5}] $n1 [expr {$vbnc_x + 0.5}] [expr {$island_y + 0.5}]

    # Stack the bottom plates down: vss under Cbn, vbpc under Cbp
    foreach x {60.0 68.0 76.0 84.0} {
        foreach bar $vss_bars {
            stack $x [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}] 3 5
        }
    }
    foreach x {24.0 32.0 40.0 48.0} {
        stack $x [expr {($p1 + $p2) / 2.0}] 3 5
    }
    report "nets wired"

    # Block the tip implant over the resistors
    # Magic writes rppd without EXTBlock. The hint covers the poly, heads included, with at least
    # the 0.18 um enclosure, rounded out to the 10 nm grid.
    set hints {}
    set half_x [expr {[dict get $resistor w] / 2.0 + 0.18}]
    set half_y [expr {[dict get $resistor l] / 2.0 + 0.43 + 0.18}]
    foreach name {rbp rbn} {
        lassign [at $name] x y
        lappend hints [expr {floor(($x - $half_x) * 100.0) / 100.0}] \
            [expr {floor(($y - $half_y) * 100.0) / 100.0}] \
            [expr {ceil(($x + $half_x) * 100.0) / 100.0}] [expr {ceil(($y + $half_y) * 100.0) / 100.0}]
    }
    property MASKHINTS_EXTBLOCK [join $hints]

    # Label the ports in schematic order
    set pin_x2 [expr {$edge_in + $trunk_width}]
    set pin_x1 [expr {$edge_out - $trunk_width}]
    pin vdda $edge_in 50.0 $pin_x2 52.0
    pin vss $edge_in 10.0 $pin_x2 12.0
    pin ibnc $edge_in $t1 $pin_x2 $t2
    pin ibpc $edge_in 32.2 $pin_x2 33.8
    pin vbnc $pin_x1 $n1 $edge_out $n2
    pin vbpc $pin_x1 $p1 $edge_out $p2

    # Write the layout
    property FIXED_BBOX "0 0 $width $height"
    select top cell
    report "bbox [box values] um, outline 0 0 $width $height um"
    gds write $cell.gds
    report "wrote [file join $build $cell.gds]"
    save $cell
    save_hints $cell.mag MASKHINTS_EXTBLOCK $hints $width
    report "wrote [file join $build $cell.mag]"
}

if {[catch main message]} {
    puts stderr "$cell: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
