# Nictri slice switch cell

source [file join [file dirname [info script]] common.tcl]

# Cell frame
# The strip pitch is 25 um with the top edge at y = 0. Only the buses and the gate stubs reach the
# edges. Everything else keeps 1 um inside the left, right and top edges.
set pitch 25.0
set finger_limit 15.0

# Path columns
# The outp column and the outn column are mirror images about x = 12.5, and the vdump column sits
# on the centre line. Neighbouring NMOS cascode guard rings overlap exactly, because rings that
# only touch would leave their contacts too close.
set columns {p 5.96 1 d 12.5 1 n 19.04 -1}

# Kit devices
# Fingers never exceed 15 um. The PMOS cascode is split into two halves of four 12 um fingers,
# stacked in its column, so that the three columns fit the strip.
set devices {
    psw   {kind sg13_lv_pmos w 4  l 0.13 nf 2 parts 1 total 8}
    pcas  {kind sg13_lv_pmos w 12 l 0.5  nf 4 parts 2 total 96}
    ncas  {kind sg13_lv_nmos w 10 l 1    nf 4 parts 1 total 40}
    nsw   {kind sg13_lv_nmos w 2  l 0.13 nf 2 parts 1 total 4}
    nsmall {kind sg13_lv_nmos w 0.5 l 0.13 nf 1 parts 1 total 0.5}
    psmall {kind sg13_lv_pmos w 0.5 l 0.13 nf 1 parts 1 total 0.5}
}

# Row heights
# From the top edge down: the vss bus and the gate hops, the kill switches and their rails, the
# PMOS path clamps, the PMOS switches, the two PMOS cascode halves, the bus region, the NMOS
# cascodes, the NMOS switches, the NMOS path clamps and the bottom gate hops.
set y_vss -1.5
set y_hop {-2.45 -3.05 -3.65 -4.25}
set y_kill -5.95
set y_rail_out -7.7
set y_rail_cap -8.3
set y_clamp -10.1
set y_dump_top -11.85
set y_psw -14.7
set y_pa -24.98
set y_pb [expr {$y_pa - 13.18}]
set y_bus {vbpc -44.66 1.0 vdda -46.16 1.0 outp -48.16 2.0 vdump -50.66 2.0 outn -53.16 2.0 vbnc -55.16 1.0}
set y_ncas -62.12
set y_nsw -70.4
set y_pclamp -73.9
set y_dump_bottom [expr {$y_pclamp + 1.75}]
set y_hop_bottom {-75.5 -76.1 -76.7}

# Long vertical tracks
# Long lines run on Metal3 inside the transistor stacks, where the gate straps are Metal2, and on
# Metal2 in the bus region and at the ends, where the buses and rails are Metal3.
set x_vdda 1.35
set x_vss 1.9
set x_outp 2.45
set x_vbnc 2.45
set x_vbpc 1.35
set x_gate_p 3.0
set x_dump_top 8.74
set x_sgn_p 9.23
set x_gate_d_top 10.3
set x_sgn_n 15.77
set x_gate_d_bottom 14.7
set x_gate_n 22.0
set x_outn 22.55
set x_sgn_d 23.1
set x_dump_bottom 23.7

# Kill switches and their capacitors
set x_kill_n 5.2
set x_kill_p 8.0
set x_cap 5.2
set y_cap -2.6
set y_island -7.95

# Horizontal and vertical wires of a given width
proc hwire {type x1 x2 y width} {
    rect $type $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {type x y1 y2 width} {
    rect $type [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A single via2 cut with its landing metal
# Each landing runs 0.05 um past the cut along one axis, as the endcap rules ask.
proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    square via2 $x $y 0.1
}

# A via2 onto an existing Metal2 gate strap, which already encloses the cut
proc via2_gate {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    square via2 $x $y 0.1
}

# A via2 on a long line, no wider than the line
proc via2_line {x y} {
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    square via2 $x $y 0.1
}

# A via2 column over a diffusion stripe
proc stripe_via2 {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Draw one kit device into its own cell
proc make_device {name spec} {
    load $name
    box values 0 0 0 0
    set kind [dict get $spec kind]
    set params [dict create w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] \
        guard 1 topc 1 botc 1 doports 0]
    if {[dict get $spec nf] > 1} {
        dict set params conn_gates 1
        dict set params viasrc 90
        dict set params viadrn 90
        dict set params viagate 100
    } else {
        dict set params viasrc 0
        dict set params viadrn 0
        dict set params viagate 0
    }
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    select top cell
    return [box values]
}

proc make_capacitor {name} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2 l 2 doports 0}]
}

# Place a device cell in the top cell and flatten it there
set instance 0
proc place {cell x y {orient ""}} {
    global instance
    load nictri_switch
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    incr instance
    identify device$instance
    select cell device$instance
    flatten -doinplace
    select clear
}

# Wire a small single-finger device
# Source and drain leave on Metal2 away from the gate, which gets its own via stack. The poly
# contact pads are widened because the kit leaves them under the Metal1 minimum area. A positive
# side puts the gate on top.
proc small_pins {x y side} {
    set gate_y [expr {$y + $side * 0.47}]
    foreach sign {1 -1} {
        rect m1 [expr {$x - 0.4}] [expr {$y + $sign * 0.365}] [expr {$x + 0.4}] [expr {$y + $sign * 0.575}]
    }
    rect m2 [expr {$x - 0.3}] [expr {$gate_y - 0.145}] [expr {$x + 0.3}] [expr {$gate_y + 0.145}]
    square via1 $x $gate_y 0.1
    foreach dx {-0.255 0.255} {
        set cut [expr {$y - $side * 0.035}]
        square via1 [expr {$x + $dx}] $cut 0.1
    }
    return $gate_y
}

# Run a small device's terminal line from its pad to a given y
proc small_line {x y side dx to} {
    set cut [expr {$y - $side * 0.035}]
    vwire m2 [expr {$x + $dx}] [expr {$cut + $side * 0.145}] $to 0.2
}

proc bus_y {name} {
    global y_bus
    foreach {bus y width} $y_bus {
        if {$bus eq $name} {
            return $y
        }
    }
    error "no bus $name"
}

# Gate stubs, the top vss bus and the gate hops
# Gate inputs come down on Metal2 from the control cell and turn onto Metal3 hops, from which
# Metal2 lines drop to the gates below.
proc draw_top {} {
    global pitch y_vss y_hop y_kill y_clamp y_psw
    global x_gate_p x_gate_d_top x_gate_n x_sgn_p x_sgn_n x_sgn_d x_kill_n x_kill_p
    lassign $y_hop h1 h2 h3 h4
    set gate_kill [expr {$y_kill + 0.47}]
    set gate_switch [expr {$y_psw + 2.22}]

    # Draw the stubs down to their hops
    vwire m2 $x_gate_p 0 $gate_switch 0.3
    vwire m2 6 0 [expr {$h1 - 0.15}] 0.3
    vwire m2 9 0 [expr {$h2 - 0.15}] 0.3
    vwire m2 12 0 [expr {$h4 - 0.15}] 0.3
    vwire m2 18 0 [expr {$h3 - 0.15}] 0.3
    vwire m2 15 0 -4.85 0.3
    hwire m2 14.85 [expr {$x_sgn_n + 0.15}] -4.7 0.3
    via2 6 $h1
    via2 9 $h2
    via2 12 $h4
    via2 18 $h3

    # Run the hops
    hwire m3 [expr {6 - 0.15}] [expr {$x_gate_n + 0.15}] $h1 0.3
    hwire m3 [expr {$x_kill_p - 0.15}] [expr {$pitch - $x_kill_p + 0.15}] $h2 0.3
    hwire m3 [expr {$x_kill_n - 0.15}] [expr {$x_sgn_d + 0.15}] $h3 0.3
    hwire m3 [expr {$x_sgn_p - 0.15}] [expr {12 + 0.15}] $h4 0.3

    # Drop the gate lines from the hops
    via2 $x_gate_n $h1
    vwire m2 $x_gate_n [expr {$h1 + 0.15}] $gate_switch 0.3
    foreach x [list $x_kill_p $x_gate_d_top [expr {$pitch - $x_kill_p}]] {
        via2 $x $h2
    }
    vwire m2 $x_gate_d_top [expr {$h2 + 0.15}] $gate_switch 0.3
    foreach x [list $x_kill_n [expr {$pitch - $x_kill_n}] $x_sgn_d] {
        via2 $x $h3
    }
    via2 $x_sgn_p $h4
    foreach {x hop} [list $x_kill_n $h3 $x_kill_p $h2 [expr {$pitch - $x_kill_p}] $h2 \
            [expr {$pitch - $x_kill_n}] $h3] {
        vwire m2 $x [expr {$hop + 0.15}] $gate_kill 0.3
    }

    # Lay the top vss bus
    hwire m3 0 $pitch $y_vss 1.0
}

# Kill switches, their rails and the dump capacitors
# Each side has an output rail and a capacitor rail on Metal3 under the kill switches. The
# capacitor's top plate comes down from TopMetal1 through an island stack onto its rail, and the
# bottom plate drops onto the vss bus.
proc draw_kills {} {
    global pitch y_kill y_rail_out y_rail_cap x_kill_n x_kill_p x_cap y_cap y_island
    global x_outp x_outn
    foreach side {1 -1} {
        if {$side > 0} {
            set xn $x_kill_n
            set xp $x_kill_p
            set xc $x_cap
            set xo $x_outp
        } else {
            set xn [expr {$pitch - $x_kill_n}]
            set xp [expr {$pitch - $x_kill_p}]
            set xc [expr {$pitch - $x_cap}]
            set xo $x_outn
        }

        # Wire the kill switches to the rails
        foreach x [list $xn $xp] {
            small_pins $x $y_kill 1
            set out [expr {$x - $side * 0.255}]
            set cap [expr {$x + $side * 0.255}]
            small_line $x $y_kill 1 [expr {-$side * 0.255}] [expr {$y_rail_out - 0.15}]
            small_line $x $y_kill 1 [expr {$side * 0.255}] [expr {$y_rail_cap - 0.15}]
            via2 $out $y_rail_out
            via2 $cap $y_rail_cap
        }
        set far_out [expr {$xp - $side * 0.255}]
        set far_cap [expr {$xp + $side * 0.255}]
        hwire m3 [expr {$xo - $side * 0.15}] [expr {$far_out + $side * 0.15}] $y_rail_out 0.3
        hwire m3 [expr {$xc - $side * 0.15}] [expr {$far_cap + $side * 0.15}] $y_rail_cap 0.3
        via2 $xo $y_rail_out

        # Bring the top plate down to the capacitor rail
        rect m6 [expr {$xc - 0.82}] $y_cap [expr {$xc + 0.82}] [expr {$y_island - 0.82}]
        square via5 $xc $y_island 0.31
        square m5 $xc $y_island 0.45
        square via4 $xc $y_island 0.1
        rect m4 [expr {$xc - 0.15}] [expr {$y_rail_cap - 0.15}] [expr {$xc + 0.15}] [expr {$y_island + 0.15}]
        square via3 $xc $y_rail_cap 0.1

        # Drop the bottom plate onto the vss bus
        foreach dx {-1.1 -0.5 0.5 1.1} {
            set x [expr {$xc + $dx}]
            square via4 $x -1.35 0.1
            square via3 $x -1.35 0.1
            rect m4 [expr {$x - 0.15}] -1.6 [expr {$x + 0.15}] -1.1
        }
    }
}

# Switches, clamps and cascodes of the three path columns
proc draw_columns {} {
    global columns y_clamp y_dump_top y_psw y_pa y_pb y_ncas y_nsw y_pclamp y_dump_bottom
    global x_gate_p x_gate_d_top x_gate_n x_gate_d_bottom x_dump_top x_dump_bottom pitch

    foreach {path x side} $columns {
        set gate_top [dict get [list p $x_gate_p d $x_gate_d_top n $x_gate_n] $path]
        set gate_bottom [dict get [list p $x_gate_p d $x_gate_d_bottom n $x_gate_n] $path]
        set jog [expr {$x - 1.4 * $side}]

        # Wire the PMOS path clamp
        set gate_y [small_pins $x $y_clamp 1]
        hwire m3 $gate_top $x $gate_y 0.3
        via2 $gate_top $gate_y
        via2_gate $x $gate_y
        set dump [expr {$x + 0.255 * $side}]
        set node [expr {$x - 0.255 * $side}]
        small_line $x $y_clamp 1 [expr {0.255 * $side}] [expr {$y_dump_top - 0.15}]
        via2 $dump $y_dump_top
        small_line $x $y_clamp 1 [expr {-0.255 * $side}] [expr {$y_clamp - 1.5}]
        hwire m2 [expr {$node + 0.1 * $side}] [expr {$jog - 0.1 * $side}] [expr {$y_clamp - 1.4}] 0.2
        vwire m2 $jog [expr {$y_clamp - 1.3}] [expr {$y_psw - 0.95}] 0.2
        via2 $jog [expr {$y_psw - 0.95}]

        # Wire the PMOS switch
        set gate_y [expr {$y_psw + 2.22}]
        hwire m3 $gate_top $x $gate_y 0.3
        via2 $gate_top $gate_y
        via2_gate $x $gate_y
        stripe_via2 $x [expr {$y_psw + 0.4}] [expr {$y_psw + 1.5}]
        rect m3 [expr {$x - 2.41 * $side}] [expr {$y_psw - 1.6}] [expr {$x + 0.615 * $side}] [expr {$y_psw - 0.3}]
        foreach dx {-0.51 0.51} {
            stripe_via2 [expr {$x + $dx}] [expr {$y_psw - 1.5}] [expr {$y_psw - 0.4}]
        }

        # Wire both PMOS cascode halves
        foreach y [list $y_pa $y_pb] {
            rect m3 [expr {$x - 2.41 * $side}] [expr {$y + 1.0}] [expr {$x + 0.985 * $side}] [expr {$y + 4.6}]
            rect m3 [expr {$x - 1.865 * $side}] [expr {$y - 4.6}] [expr {$x + 2.41 * $side}] [expr {$y - 1.0}]
            foreach dx {-0.88 0.88} {
                stripe_via2 [expr {$x + $dx}] [expr {$y + 1.1}] [expr {$y + 4.5}]
            }
            foreach dx {-1.76 0 1.76} {
                stripe_via2 [expr {$x + $dx}] [expr {$y - 4.5}] [expr {$y - 1.1}]
            }
        }
        vwire m3 [expr {$x - 2.26 * $side}] [expr {$y_pb + 1.0}] [expr {$y_psw - 1.6}] 0.3
        vwire m3 [expr {$x + 2.26 * $side}] [expr {$y_pb - 5.0}] [expr {$y_pa - 1.0}] 0.3
        via2 [expr {$x + 2.26 * $side}] [expr {$y_pb - 5.0}]

        # Wire the NMOS cascode
        rect m3 [expr {$x - 2.865}] [expr {$y_ncas + 1.0}] [expr {$x + 2.865}] [expr {$y_ncas + 4.3}]
        rect m3 [expr {$x - 1.485}] [expr {$y_ncas - 4.3}] [expr {$x + 1.485}] [expr {$y_ncas - 1.0}]
        foreach dx {-2.76 0 2.76} {
            stripe_via2 [expr {$x + $dx}] [expr {$y_ncas + 1.1}] [expr {$y_ncas + 4.2}]
        }
        foreach dx {-1.38 1.38} {
            stripe_via2 [expr {$x + $dx}] [expr {$y_ncas - 4.2}] [expr {$y_ncas - 1.1}]
        }
        vwire m3 $x [expr {$y_ncas + 4.3}] [expr {$y_ncas + 6.1}] 0.3
        via2 $x [expr {$y_ncas + 6.1}]
        vwire m3 $x [expr {$y_nsw + 0.7}] [expr {$y_ncas - 4.3}] 0.3

        # Wire the NMOS switch
        rect m3 [expr {$x - 1.55 * $side}] [expr {$y_nsw + 0.12}] [expr {$x + 0.615 * $side}] [expr {$y_nsw + 0.7}]
        foreach dx {-0.51 0.51} {
            stripe_via2 [expr {$x + $dx}] [expr {$y_nsw + 0.2}] [expr {$y_nsw + 0.6}]
        }
        stripe_via2 $x [expr {$y_nsw - 0.6}] [expr {$y_nsw - 0.2}]
        set gate_y [expr {$y_nsw - 1.22}]
        hwire m3 $gate_bottom $x $gate_y 0.3
        via2 $gate_bottom $gate_y
        via2_gate $x $gate_y
        via2 $jog [expr {$y_nsw + 0.41}]
        vwire m2 $jog [expr {$y_pclamp + 1.3}] [expr {$y_nsw + 0.41}] 0.2

        # Wire the NMOS path clamp
        set gate_y [small_pins $x $y_pclamp -1]
        hwire m3 $gate_bottom $x $gate_y 0.3
        via2 $gate_bottom $gate_y
        via2_gate $x $gate_y
        small_line $x $y_pclamp -1 [expr {0.255 * $side}] [expr {$y_dump_bottom + 0.15}]
        via2 $dump $y_dump_bottom
        small_line $x $y_pclamp -1 [expr {-0.255 * $side}] [expr {$y_pclamp + 1.5}]
        hwire m2 [expr {$node + 0.1 * $side}] [expr {$jog - 0.1 * $side}] [expr {$y_pclamp + 1.4}] 0.2
    }

    # Join the clamp sources on the dump rails
    set first [expr {[lindex $columns 1] + 0.255 - 0.15}]
    set last [expr {[lindex $columns 7] - 0.255 + 0.15}]
    hwire m3 $first $last $y_dump_top 0.3
    hwire m3 $first [expr {$x_dump_bottom + 0.15}] $y_dump_bottom 0.3
    via2 $x_dump_top $y_dump_top
    via2 $x_dump_bottom $y_dump_bottom
}

# Source lines, gate straps and supply ties
proc draw_long_lines {} {
    global columns pitch y_psw y_pa y_pb y_ncas y_nsw y_pclamp y_dump_top y_dump_bottom
    global y_vss y_hop y_rail_out y_hop_bottom
    global x_vdda x_vss x_outp x_vbnc x_vbpc x_gate_p x_dump_top x_sgn_p x_gate_d_bottom x_sgn_n
    global x_gate_n x_outn x_sgn_d x_dump_bottom
    lassign $y_hop h1 h2 h3 h4
    lassign $y_hop_bottom b1 b2 b3

    # Join the switch sources on the ps and ns bars and pads
    set p_right [expr {[lindex $columns 7] + 0.7}]
    rect m3 1.0 [expr {$y_psw + 0.3}] $p_right [expr {$y_psw + 1.6}]
    rect m3 1.0 [expr {$y_psw - 0.4}] 3.0 [expr {$y_psw + 1.6}]
    rect m3 1.0 [expr {$y_nsw - 0.7}] $p_right [expr {$y_nsw - 0.12}]
    rect m3 1.0 [expr {$y_nsw - 0.7}] 3.0 [expr {$y_nsw + 1.3}]

    # Strap the cascode gates
    foreach y [list [expr {$y_pa + 6.22}] [expr {$y_pb + 6.22}]] {
        hwire m2 [expr {$x_vbpc - 0.15}] [expr {[lindex $columns 7] + 1.76}] $y 0.29
    }
    vwire m2 $x_vbpc [expr {$y_pa + 6.365}] [expr {[bus_y vbpc] - 0.15}] 0.3
    via2 $x_vbpc [bus_y vbpc]
    set y [expr {$y_ncas + 5.22}]
    hwire m2 [expr {$x_vbnc - 0.15}] [expr {[lindex $columns 7] + 2.76}] $y 0.29
    vwire m2 $x_vbnc $y [expr {[bus_y vbnc] + 0.15}] 0.3
    via2 $x_vbnc [bus_y vbnc]

    # Tie the PMOS guard rings to vdda
    foreach {path x side} $columns {
        set tie [expr {$x - 2.1 * $side}]
        set ring [expr {$y_pb - 6.615}]
        rect m1 [expr {$tie - 0.15}] [expr {$y_pb - 6.84}] [expr {$tie + 0.15}] [expr {$y_pb - 6.5}]
        square via1 $tie $ring 0.1
        vwire m2 $tie [expr {$ring + 0.145}] [expr {[bus_y vdda] - 0.15}] 0.2
        via2 $tie [bus_y vdda]
    }

    # Send each path's outputs to its bus
    foreach {path x side} $columns bus {outp vdump outn} {
        set drop [expr {$x + 2.26 * $side}]
        vwire m2 $drop [expr {$y_pb - 5.0}] [bus_y $bus] 0.3
        via2 $drop [bus_y $bus]
        vwire m2 $x [expr {$y_ncas + 6.1}] [bus_y $bus] 0.3
        via2 $x [bus_y $bus]
    }

    # Change layers at the ends of the transistor stacks
    set stack_top [expr {$y_psw - 3.1}]
    set stack_bottom [expr {$y_pb - 5.45}]
    set nstack_top [expr {$y_ncas + 6.1}]
    set nstack_bottom [expr {$y_ncas - 6.14}]

    # Run the long lines
    # Each entry gives the line's x, where it starts and ends, and the stacks it crosses on Metal3.
    set lines [list \
        $x_vss $y_vss $y_ncas {p} \
        $x_outp $y_rail_out [bus_y outp] {p} \
        $x_dump_top $y_dump_top [bus_y vdump] {p} \
        $x_sgn_p $h4 $b1 {p n} \
        $x_sgn_n -4.7 $b2 {p n} \
        $x_sgn_d $h3 $b3 {p n} \
        $x_outn $y_rail_out [bus_y outn] {p} \
        $x_vdda [bus_y vdda] [expr {$y_pclamp + 0.5}] {n} \
        $x_dump_bottom [bus_y vdump] $y_dump_bottom {n}]
    foreach {x start end stacks} $lines {
        set breaks [list $start]
        if {"p" in $stacks} {lappend breaks $stack_top $stack_bottom}
        if {"n" in $stacks} {lappend breaks $nstack_top $nstack_bottom}
        lappend breaks $end
        set layer m2
        for {set i 0} {$i < [llength $breaks] - 1} {incr i} {
            set y1 [lindex $breaks $i]
            set y2 [lindex $breaks [expr {$i + 1}]]
            if {$layer eq "m2"} {
                vwire m2 $x $y1 $y2 0.26
                set layer m3
            } else {
                vwire m3 $x $y1 $y2 0.26
                set layer m2
            }
            if {$i < [llength $breaks] - 2} {
                via2_line $x $y2
            }
        }
    }
    foreach {x y} [list $x_vss $y_vss $x_outp $y_rail_out $x_dump_top $y_dump_top \
            $x_outn $y_rail_out $x_vdda [bus_y vdda] $x_dump_bottom [bus_y vdump] \
            $x_outp [bus_y outp] $x_dump_top [bus_y vdump] $x_outn [bus_y outn] \
            $x_dump_bottom $y_dump_bottom $x_vdda [expr {$y_pclamp + 0.5}]] {
        via2 $x $y
    }

    # Tie the NMOS cascode rings to vss
    set ring [expr {[lindex $columns 1] - 3.51}]
    hwire m2 [expr {$x_vss - 0.13}] [expr {$ring + 0.15}] $y_ncas 0.3
    rect m1 [expr {$ring - 0.15}] [expr {$y_ncas - 0.15}] [expr {$ring + 0.25}] [expr {$y_ncas + 0.15}]
    square via1 $ring $y_ncas 0.1
}

proc draw_buses {} {
    global y_bus pitch
    foreach {name y width} $y_bus {
        hwire m3 0 $pitch $y $width
    }
}

# Bottom gate hops and the NMOS path clamp well tie
proc draw_bottom {} {
    global columns y_hop_bottom y_pclamp y_nsw x_gate_p x_gate_d_bottom x_gate_n
    global x_sgn_p x_sgn_n x_sgn_d x_vdda
    lassign $y_hop_bottom b1 b2 b3
    set gate_y [expr {$y_nsw - 1.22}]
    foreach {from to y} [list $x_sgn_p $x_gate_p $b1 $x_sgn_n $x_gate_n $b2 $x_sgn_d $x_gate_d_bottom $b3] {
        hwire m3 [expr {min($from, $to) - 0.15}] [expr {max($from, $to) + 0.15}] $y 0.3
        via2 $from $y
        via2 $to $y
        vwire m2 $to [expr {$y - 0.15}] $gate_y 0.3
    }

    # Tie the clamp well to vdda
    set ring [expr {[lindex $columns 1] - 0.94}]
    set y [expr {$y_pclamp + 0.5}]
    rect m1 [expr {$ring - 0.17}] [expr {$y - 0.15}] [expr {[lindex $columns 1] - 0.685}] [expr {$y + 0.15}]
    rect m2 [expr {$ring - 0.25}] [expr {$y - 0.15}] [expr {$ring + 0.25}] [expr {$y + 0.15}]
    square via1 $ring $y 0.1
    square via2 $ring $y 0.1
    hwire m3 [expr {$x_vdda - 0.15}] [expr {$ring + 0.15}] $y 0.2
}

# Wells
# The PMOS stack shares one well with the switches. The kill switch wells reach it through strips
# beside the clamps, so they need no tie of their own.
proc draw_wells {} {
    global columns pitch y_psw y_pb y_kill x_kill_p y_pclamp
    rect nwell 1.0 [expr {$y_psw + 3.05}] 24.0 [expr {$y_pb - 7.05}]
    foreach x [list $x_kill_p [expr {$pitch - $x_kill_p}]] side {1 -1} {
        rect nwell [expr {$x - 0.8 * $side}] [expr {$y_kill - 1.3}] [expr {$x + 1.0 * $side}] [expr {$y_psw + 3.05}]
    }
    rect nwell [expr {[lindex $columns 1] - 1.225}] [expr {$y_pclamp - 1.3}] \
        [expr {[lindex $columns 7] + 1.225}] [expr {$y_pclamp + 1.3}]
}

# Label a port on a rectangle of metal
proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name c $type
    select area label
    port make
    select clear
}

proc draw_pins {} {
    global y_bus y_vss pitch y_psw y_nsw
    pin vss m3 0 [expr {$y_vss - 0.5}] $pitch [expr {$y_vss + 0.5}]
    foreach {name y width} $y_bus {
        pin $name m3 0 [expr {$y - $width / 2.0}] $pitch [expr {$y + $width / 2.0}]
    }
    foreach {name x} {sgp_p 3 sgp_n 6 sgp_d 9 sgn_p 12 sgn_n 15 sgn_d 18} {
        pin $name m2 [expr {$x - 0.15}] -0.6 [expr {$x + 0.15}] 0
    }
    pin ps m3 1.0 [expr {$y_psw - 0.4}] 3.0 [expr {$y_psw + 1.6}]
    pin ns m3 1.0 [expr {$y_nsw - 0.7}] 3.0 [expr {$y_nsw + 1.3}]
}

proc main {} {
    global build columns devices finger_limit pitch
    global y_kill y_clamp y_psw y_pa y_pb y_ncas y_nsw y_pclamp
    global x_kill_n x_kill_p x_cap y_cap y_island

    # Check the device split against the schematic sizes
    dict for {name spec} $devices {
        if {[dict get $spec w] > $finger_limit} {
            error "$name finger [dict get $spec w] um is wider than $finger_limit um"
        }
        set total [expr {[dict get $spec w] * [dict get $spec nf] * [dict get $spec parts]}]
        if {abs($total - [dict get $spec total]) > 1e-6} {
            error "$name adds up to $total um, not [dict get $spec total] um"
        }
    }

    # Start from an empty cell, since load would read back the previous run's file
    file mkdir $build
    cd $build
    file delete -force nictri_switch.mag
    drc off

    # Draw the device cells
    dict for {name spec} $devices {
        report "$name: [dict get $spec nf] x [dict get $spec w] / [dict get $spec l] um, bbox [make_device nictri_switch_$name $spec]"
    }
    make_capacitor nictri_switch_cmim
    load nictri_switch

    # Place the path devices
    foreach {path x side} $columns {
        place nictri_switch_nsmall $x $y_clamp
        place nictri_switch_psw $x $y_psw
        place nictri_switch_pcas $x $y_pa
        place nictri_switch_pcas $x $y_pb
        place nictri_switch_ncas $x $y_ncas
        place nictri_switch_nsw $x $y_nsw
        place nictri_switch_psmall $x $y_pclamp v
    }

    # Place the kill switches and their capacitors
    foreach {xn xp xc} [list $x_kill_n $x_kill_p $x_cap [expr {$pitch - $x_kill_n}] \
            [expr {$pitch - $x_kill_p}] [expr {$pitch - $x_cap}]] {
        place nictri_switch_nsmall $xn $y_kill
        place nictri_switch_psmall $xp $y_kill
        place nictri_switch_cmim $xc $y_cap
    }

    report "devices placed"

    draw_top
    draw_kills
    draw_columns
    draw_long_lines
    draw_buses
    draw_bottom
    draw_wells
    draw_pins
    report "wiring drawn"

    # Report what the array must keep clear
    report [format "capacitor block (Metal4 and above): x %.2f to %.2f, y %.2f to %.2f um" \
        [expr {$x_cap - 1.6}] [expr {$pitch - $x_cap + 1.6}] [expr {$y_island - 0.82}] [expr {$y_cap + 1.6}]]
    report [format "ps pad: x 1.00 to 3.00, y %.2f to %.2f um; ns pad: x 1.00 to 3.00, y %.2f to %.2f um" \
        [expr {$y_psw - 0.4}] [expr {$y_psw + 1.6}] [expr {$y_nsw - 0.7}] [expr {$y_nsw + 1.3}]]

    # Write the layout
    load nictri_switch
    select top cell
    report "bbox [box values]"
    gds write nictri_switch.gds
    report "wrote [file join $build nictri_switch.gds]"
    save nictri_switch
    report "wrote [file join $build nictri_switch.mag]"
}

if {[catch main message]} {
    puts stderr "nictri_switch: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
