# Nictri layout helpers

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
if {[info exists ::env(NICTRI_LAYOUT_DIR)]} {
    set build [file normalize $::env(NICTRI_LAYOUT_DIR)]
}

proc report {text} {
    puts "layout: $text"
}

# Snap to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
