# Column builder rules and drawing primitives

namespace eval ::columns {
    variable grid 0.005

    # Rails and taps
    variable rail_height 0.5
    variable tap_gap 0.45

    # A stack reaching further than this from its rail's tap gets a tie of
    # its own beside it, to keep the kit's 20 um latch-up limit (LU.a, LU.b)
    # with a margin
    variable tie_reach 18.0
    variable tie_gap 0.3
    variable tie_width 0.3

    # Stacks
    variable device_gap 0.3
    variable well_gap 1.0

    # Lanes, tracks and vias
    variable landing 0.3
    variable lane_pitch 0.54
    variable track_pitch 0.54
    variable lane_clearance 0.25
    variable column_gap 0.3
    variable via 0.2
    variable min_wire 0.6
    variable copies 0
}

proc ::columns::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ::columns::paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc ::columns::square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via with its landing on both metals
proc ::columns::via {cut lower upper x y} {
    variable landing
    variable via
    square $lower $x $y $landing
    square $upper $x $y $landing
    square $cut $x $y $via
}

# Bounding box of one layer in the current edit cell, inside a window
proc ::columns::find {layer x1 y1 x2 y2} {
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] == [lindex $found 2]} {
        return -code error "no $layer in the window $x1 $y1 $x2 $y2"
    }
    return $found
}

proc ::columns::center_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc ::columns::overlap {lower upper} {
    set x1 [expr {max([lindex $lower 0], [lindex $upper 0])}]
    set x2 [expr {min([lindex $lower 2], [lindex $upper 2])}]
    if {$x2 - $x1 < 0.16 - 1e-6} {
        return -code error "contacts $lower and $upper do not overlap enough to strap"
    }
    return [list $x1 [lindex $lower 1] $x2 [lindex $upper 3]]
}

# Join two diffusion contacts stacked one above the other
proc ::columns::strap {lower upper} {
    if {[lindex $lower 1] > [lindex $upper 1]} {
        lassign [list $upper $lower] lower upper
    }
    paint_box metal1 {*}[overlap $lower $upper]
}

# Substrate or well tap under a rail
proc ::columns::tap {diffusion contact margin width y} {
    paint_box $diffusion $margin [expr {$y - 0.15}] [expr {$width - $margin}] [expr {$y + 0.15}]
    paint_box $contact [expr {$margin + 0.07}] [expr {$y - 0.08}] [expr {$width - $margin - 0.07}] [expr {$y + 0.08}]
}
