# Nictri slice control cell

source [file join [file dirname [info script]] common.tcl]

# Cell frame
set cell_width 25.0
set margin 1.0
set rail_width 1.0
set stub_width 0.3
set pad_size 1.0

# Wiring sizes
# A via is drawn as a 0.2 um square, which Magic writes as one 0.19 um cut. Lines and tracks
# are 0.2 um wide and run 0.15 um past their last via for the 0.05 um endcap.
set line_end 0.15
set slot_gap 0.55

# Tiers
# Each tier is a row of NMOS and a row of PMOS with their gate contacts facing a channel of
# metal3 tracks between them. A flipped tier has its NMOS row on top, so that neighbouring
# tiers share a supply rail, tap row and well.
set tiers {
    drivers {flip 0 y_n 2.6 y_p 6.1 rail_n 1.5 rail_p 7.3}
    select {flip 1 y_n 12.45 y_p 8.5 rail_n 13.55 rail_p 7.3}
    latches {flip 0 y_n 14.65 y_p 18.6 rail_n 13.55 rail_p 19.8}
    clocks {flip 1 y_n 24.5 y_p 21.0 rail_n 25.6 rail_p 19.8}
}
set rails {vss 1.5 vddd 7.3 vss 13.55 vddd 19.8 vss 25.6}
set clk_y 26.9
set pad_y 28.3
set wells {{5.1 9.5} {17.6 22.0}}

# Where each net meets its track, rail or pad, tier by tier
set targets {
    drivers {plus t1.plus minus t1.minus dmpb t1.dmpb lp_q t1.lp_q ln_q t1.ln_q dn t1.dn}
    select {plus t1.plus minus t1.minus lp_q t2.lp_q ln_q t2.ln_q dn t2.dn act t2.act ld_q t4.ld_q}
    latches {clkb t3.clkb clkd t3.clkd lp_x t3.lp_x ln_x t3.ln_x lp_q t3.lp_q ln_q t3.ln_q
        pos pos neg neg}
    clocks {clk clk clkb t4.clkb clkd t4.clkd ld_x t4.ld_x ld_q t4.ld_q dmp dmp}
}

# Track heights
# Tracks that overlap in x sit at least 0.7 um apart, and the two clocks take the outer tracks
# of the latch channel with the latch nodes between them, to keep the coupling on the clocks low.
set levels [dict create \
    t1.plus 4.9 t1.minus 4.2 t1.ln_q 4.2 t1.lp_q 4.2 t1.dmpb 4.2 t1.dn 3.5 \
    t2.ln_q 9.7 t2.lp_q 10.5 t2.act 10.5 t2.dn 11.3 \
    t3.clkb 15.5 t3.lp_x 16.2 t3.ln_x 16.2 t3.lp_q 16.9 t3.ln_q 16.9 t3.clkd 17.6 \
    t4.clkd 22.2 t4.ld_x 22.9 t4.clkb 23.6 t4.ld_q 23.6 \
    clk $clk_y pos $pad_y neg $pad_y dmp $pad_y]

# Vertical lines that carry a net from one tier's track to another's
set feedthroughs {
    t1.lp_q t2.lp_q 14.0
    t2.lp_q t3.lp_q 14.0
    t1.ln_q t2.ln_q 7.15
    t2.ln_q t3.ln_q 7.15
    t1.dn t2.dn 19.4
    t3.clkb t4.clkb 9.7
    t3.clkd t4.clkd 11.31
}

# Switch driver outputs and control inputs
set stubs {sgp_p 3.0 sgp_n 6.0 sgp_d 9.0 sgn_p 12.0 sgn_n 15.0 sgn_d 18.0}
set inputs {pos 10.25 neg 3.4 dmp 14.0}

# Nets joined on metal1 between neighbouring diffusions
set bars {o1 a1 lp_f1 lp_f2 ln_f1 ln_f2 ld_f1 ld_f2}

# Columns: tier, left contact x, then {w l left right gate slot} for the NMOS and the PMOS
# Each column's left contacts share an x. A gate reaches its net through a slot line 0.55 um
# outside the left (L) or right (R) contacts, so the slot never crowds the contact lines.
# The drivers keep the schematic's uneven sizes: the slow side is the 0.15 um device.
set columns {
    drivers 3.0 {0.5 0.13 sgp_p vss plus L} {0.15 0.4 sgp_p vddd plus L}
    drivers 6.0 {0.5 0.13 sgp_n vss minus L} {0.15 0.4 sgp_n vddd minus L}
    drivers 9.0 {0.5 0.13 sgp_d vss dn L} {0.15 0.4 sgp_d vddd dn L}
    drivers 12.0 {0.15 0.25 sgn_p vss ln_q L} {1.0 0.13 sgn_p vddd ln_q L}
    drivers 15.0 {0.15 0.25 sgn_n vss lp_q L} {1.0 0.13 sgn_n vddd lp_q L}
    drivers 18.0 {0.15 0.25 sgn_d vss dmpb L} {1.0 0.13 sgn_d vddd dmpb L}
    drivers 19.95 {0.3 0.13 dmpb vss dn L} {0.6 0.13 dmpb vddd dn L}
    select 6.09 {0.3 0.13 vss minus ln_q R} {0.6 0.13 vddd minus ln_q R}
    select 12.94 {0.3 0.13 vss plus lp_q R} {0.6 0.13 vddd plus lp_q R}
    select 15.1 {0.3 0.13 act o1 lp_q L} {0.3 0.13 act vddd lp_q L}
    select 16.2 {0.3 0.13 o1 vss ln_q R} {0.3 0.13 act vddd ln_q R}
    select 18.3 {0.3 0.13 dn a1 ld_q L} {0.3 0.13 dn vddd ld_q L}
    select 19.4 {0.3 0.13 a1 vss act R} {0.3 0.13 dn vddd act R}
    clocks 9.7 {0.5 0.13 clkb vss clk L} {1.0 0.13 clkb vddd clk L}
    clocks 11.31 {0.5 0.13 clkd vss clkb L} {1.0 0.13 clkd vddd clkb L}
}

# Add one latch: transmission gate, clocked keeper, keeper data device and latch inverter
# The transmission gate's PMOS and the keeper's NMOS share the clkd slot between them.
proc latch {tier prefix input x} {
    global columns
    set x4 [expr {$x + 1.61}]
    set x3 [expr {$x + 3.11}]
    set x2 [expr {$x + 4.71}]
    lappend columns \
        $tier $x [list 0.3 0.13 $input ${prefix}_x clkb L] [list 0.6 0.13 $input ${prefix}_x clkd R] \
        $tier $x4 [list 0.15 0.13 ${prefix}_x ${prefix}_f1 clkd L] [list 0.15 0.13 ${prefix}_x ${prefix}_f2 clkb R] \
        $tier $x3 [list 0.15 0.13 ${prefix}_f1 vss ${prefix}_q R] [list 0.15 0.13 ${prefix}_f2 vddd ${prefix}_q R] \
        $tier $x2 [list 0.3 0.13 ${prefix}_q vss ${prefix}_x R] [list 0.6 0.13 ${prefix}_q vddd ${prefix}_x R]
}
latch latches ln neg 3.4
latch latches lp pos 10.25
latch clocks ld dmp 14.0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Draw a vertical metal2 line between two via centres
proc vline {x y1 y2 {width 0.2}} {
    global line_end
    set low [expr {min($y1, $y2) - $line_end}]
    set high [expr {max($y1, $y2) + $line_end}]
    rect m2 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
}

proc labelled {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name c $type
    select area label
    port make
    select clear
}

# Draw and measure one device variant in a cell of its own
# The generator draws at the origin and centres its bounding box there, so the contacts move
# with the size and with the side of the gate contact. Each variant is drawn once and placed as
# an instance; the finished cell is flattened.
set shapes [dict create]
proc shape {kind w l up} {
    global shapes
    set key "$kind $w $l $up"
    if {[dict exists $shapes $key]} {
        return [dict get $shapes $key]
    }
    set name nictri_ctrl_device[dict size $shapes]
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [device_params $kind $w $l $up]
    set contact [expr {$kind eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
    select top cell
    select area $contact
    lassign [select bbox] cx1 cy1 cx2 cy2
    select top cell
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set result [dict create name $name left [expr {$cx1 + 0.08}] right [expr {$cx2 - 0.08}] \
        low $cy1 high $cy2 gate_x [expr {($px1 + $px2) / 2.0}] gate_low $py1 gate_high $py2]
    dict set shapes $key $result
    load nictri_ctrl_draft
    return $result
}

proc device_params {kind w l up} {
    dict merge [sg13g2::${kind}_defaults] [dict create w $w l $l nf 1 guard 0 \
        topc $up botc [expr {1 - $up}] viasrc 0 viadrn 0 viagate 0 doports 0]
}

# Place one device with its left contact at x and its contacts centred on y
# Returns the contact and gate positions in cell coordinates.
proc place {kind w l up x y} {
    set s [shape $kind $w $l $up]
    dict with s {}
    set x0 [snap [expr {$x - $left}]]
    set y0 [snap [expr {$y - ($low + $high) / 2.0}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x0] [um $y0]
    dict create left $x right [expr {$x0 + $right}] low [expr {$y0 + $low}] high [expr {$y0 + $high}] \
        gate_x [expr {$x0 + $gate_x}] gate_low [expr {$y0 + $gate_low}] gate_high [expr {$y0 + $gate_high}]
}

# Record a via2 on a track, rail or pad
proc land {key x} {
    global landings
    dict lappend landings $key $x
}

# Drop a via1 on a contact through a metal1 patch on the side away from the channel
proc contact_via {x low high toward_up} {
    if {$toward_up} {
        set y [expr {$high - 0.15}]
        rect m1 [expr {$x - 0.13}] [expr {$high - 0.36}] [expr {$x + 0.13}] $high
    } else {
        set y [expr {$low + 0.15}]
        rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 0.36}]
    }
    square via1 $x $y 0.1
    return $y
}

# Wire one source or drain contact
proc wire_contact {tier net x low high rail channel_up} {
    global bars bar_pads stubs targets levels stub_width line_end
    if {$net in {vss vddd}} {
        rect m1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {$rail < $low ? $high : $low}]
        return
    }
    if {$net in $bars} {
        dict lappend bar_pads $tier:$net [list $x $low $high]
        return
    }
    set y [contact_via $x $low $high $channel_up]
    if {[dict exists $stubs $net]} {
        if {abs($x - [dict get $stubs $net]) > 1e-6} {
            error "$net contact at x = $x, its stub is at [dict get $stubs $net]"
        }
        vline $x $line_end $y $stub_width
        return
    }
    set key [dict get $targets $tier $net]
    set target [dict get $levels $key]
    vline $x $y $target
    square via2 $x $target 0.1
    land $key $x
}

# Wire one gate through its slot
# The metal1 jog to the slot passes under a contact, so it keeps 0.26 um from the contact edges;
# the long PMOS drivers have their gate contact closer than that and get a short drop first.
proc wire_gate {tier net device slot_x} {
    global targets levels
    dict with device {}
    set y [expr {($gate_low + $gate_high) / 2.0}]
    if {$y < $low} {
        set jog [expr {min($y, $low - 0.26)}]
    } else {
        set jog [expr {max($y, $high + 0.26)}]
    }
    if {$jog != $y} {
        rect m1 [expr {$gate_x - 0.08}] $y [expr {$gate_x + 0.08}] $jog
    }
    rect m1 $gate_x [expr {$jog - 0.08}] $slot_x [expr {$jog + 0.08}]
    rect m1 [expr {$slot_x - 0.15}] [expr {$jog - 0.105}] [expr {$slot_x + 0.15}] [expr {$jog + 0.105}]
    square via1 $slot_x $jog 0.1
    set key [dict get $targets $tier $net]
    set target [dict get $levels $key]
    vline $slot_x $jog $target
    square via2 $slot_x $target 0.1
    land $key $slot_x
}

proc draw_column {tier x nmos pmos} {
    global tiers slot_gap
    set t [dict get $tiers $tier]
    set flip [dict get $t flip]
    set placed {}
    foreach spec [list $nmos $pmos] kind {sg13_lv_nmos sg13_lv_pmos} row {n p} {
        lassign $spec w l left right gate slot
        # The gate contact faces the channel: up for the lower row, down for the upper one
        set lower [expr {($row eq "n") != $flip}]
        dict set placed $row [place $kind $w $l $lower $x [dict get $t y_$row]]
    }
    set right_edge [expr {max([dict get $placed n right], [dict get $placed p right])}]
    foreach spec [list $nmos $pmos] row {n p} {
        lassign $spec w l left right gate slot
        set device [dict get $placed $row]
        set lower [expr {($row eq "n") != $flip}]
        set rail [dict get $t rail_$row]
        foreach net [list $left $right] cx [list [dict get $device left] [dict get $device right]] {
            wire_contact $tier $net $cx [dict get $device low] [dict get $device high] $rail $lower
        }
        set slot_x [expr {$slot eq "L" ? $x - $slot_gap : $right_edge + $slot_gap}]
        wire_gate $tier $gate $device $slot_x
    }
}

proc main {} {
    global build cell_width margin rail_width stub_width pad_size tiers rails clk_y pad_y wells
    global columns feedthroughs levels stubs inputs landings bar_pads

    file mkdir $build
    cd $build
    file delete -force nictri_ctrl.mag
    drc off
    units microns
    load nictri_ctrl_draft
    set landings [dict create]
    set bar_pads [dict create]

    # Place and wire the devices
    set count 0
    foreach {tier x nmos pmos} $columns {
        draw_column $tier $x $nmos $pmos
        incr count 2
    }
    report "placed $count devices in [expr {[llength $columns] / 4}] columns"

    # Join the bar nets on metal1
    dict for {key pads} $bar_pads {
        set xs [lmap pad $pads {lindex $pad 0}]
        set low [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 1}]]
        set high [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 2}]]
        rect m1 [tcl::mathfunc::min {*}$xs] $low [tcl::mathfunc::max {*}$xs] $high
    }

    # Run the feedthroughs
    foreach {from to x} $feedthroughs {
        vline $x [dict get $levels $from] [dict get $levels $to]
        foreach key [list $from $to] {
            square via2 $x [dict get $levels $key] 0.1
            land $key $x
        }
    }

    # Draw the channel tracks
    # A track whose landings sit close together is stretched to 0.8 um to meet the metal3 area rule.
    set tracks 0
    dict for {key xs} $landings {
        if {![string match t* $key]} continue
        set y [dict get $levels $key]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        set short [expr {0.8 - ($high - $low)}]
        if {$short > 0} {
            set low [expr {$low - $short / 2.0}]
            set high [expr {$high + $short / 2.0}]
        }
        rect m3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
        incr tracks
    }
    report "drew $tracks tracks and [expr {[llength $feedthroughs] / 3}] feedthroughs"

    # Lay the supply rails and tap rows
    # Metal1 carries the sources and taps; three via stacks on the east end join it to the
    # metal3 rail that the strips share by abutment.
    set left $margin
    set right [expr {$cell_width - $margin}]
    foreach {net y} $rails {
        rect m3 0 [expr {$y - $rail_width / 2.0}] $cell_width [expr {$y + $rail_width / 2.0}]
        rect m1 [expr {$left + 0.1}] [expr {$y - 0.3}] [expr {$right - 0.1}] [expr {$y + 0.3}]
        set diffusion [expr {$net eq "vss" ? "psd" : "nsd"}]
        set contact [expr {$net eq "vss" ? "psc" : "nsc"}]
        rect $diffusion [expr {$left + 0.3}] [expr {$y - 0.18}] [expr {$right - 0.3}] [expr {$y + 0.18}]
        rect $contact [expr {$left + 0.4}] [expr {$y - 0.08}] [expr {$right - 0.4}] [expr {$y + 0.08}]
        foreach x {21.6 22.6 23.6} {
            square via1 $x $y 0.1
            square via2 $x $y 0.1
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        }
    }
    foreach well $wells {
        rect nwell $left [lindex $well 0] $right [lindex $well 1]
    }
    report "drew [expr {[llength $rails] / 2}] supply rails with tap rows and [llength $wells] wells"

    # Tie the rails of each supply together on the west side
    foreach {net x} {vss 1.25 vddd 1.8} {
        set ys {}
        foreach {name y} $rails {
            if {$name eq $net} {lappend ys $y}
        }
        vline $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        foreach y $ys {
            square via2 $x $y 0.1
        }
    }

    # Draw the clock rail and the input pads
    rect m3 0 [expr {$clk_y - $rail_width / 2.0}] $cell_width [expr {$clk_y + $rail_width / 2.0}]
    foreach {net x} $inputs {
        rect m3 [expr {$x - $pad_size / 2.0}] [expr {$pad_y - $pad_size / 2.0}] \
            [expr {$x + $pad_size / 2.0}] [expr {$pad_y + $pad_size / 2.0}]
    }

    # Flatten the device instances into the cell
    flatten nictri_ctrl
    load nictri_ctrl

    # Label the ports
    # Only the lowest rail of each supply carries the label, since the west straps join the rest.
    select clear
    foreach net {vddd vss} {
        set y [lindex $rails [expr {[lsearch -exact $rails $net] + 1}]]
        labelled $net m3 0 [expr {$y - $rail_width / 2.0}] $cell_width [expr {$y + $rail_width / 2.0}]
    }
    labelled clk m3 0 [expr {$clk_y - $rail_width / 2.0}] $cell_width [expr {$clk_y + $rail_width / 2.0}]
    foreach {net x} $inputs {
        labelled $net m3 [expr {$x - $pad_size / 2.0}] [expr {$pad_y - $pad_size / 2.0}] \
            [expr {$x + $pad_size / 2.0}] [expr {$pad_y + $pad_size / 2.0}]
    }
    foreach {net x} $stubs {
        labelled $net m2 [expr {$x - $stub_width / 2.0}] 0 [expr {$x + $stub_width / 2.0}] 0.5
    }

    # Write the layout
    select top cell
    report "bbox [box values] um"
    gds write nictri_ctrl.gds
    report "wrote [file join $build nictri_ctrl.gds]"
    save nictri_ctrl
    report "wrote [file join $build nictri_ctrl.mag]"
}

if {[catch main message]} {
    puts stderr "nictri_ctrl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
