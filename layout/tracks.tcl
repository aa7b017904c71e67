# Lanes, tracks, rails and ports of a column cell

# Route every lane terminal to its net's metal 3 track
#
# terminals are {column side net y lane_x boxes} as the column builder
# lists them. Returns the tracks as net -> {left y right}.
proc ::columns::route {terminals cell_width vdd_rail options} {
    variable rail_height
    variable landing
    variable track_pitch
    variable min_wire

    set ports [expr {[dict exists $options ports] ? [dict get $options ports] : {}}]
    set shared [expr {[dict exists $options shared] ? [dict get $options shared] : {}}]
    set order [expr {[dict exists $options order] ? [dict get $options order] : {}}]

    # Gates reach their lanes on metal 1
    set lanes [dict create]
    foreach terminal $terminals {
        lassign $terminal column side net y lane_x boxes
        set lane [dict get $lane_x $net]
        if {$side eq "left"} {
            set pad [dict get $boxes pad]
            paint_box metal1 [expr {$lane - $landing / 2.0}] [expr {$y - $landing / 2.0}] [lindex $pad 2] [expr {$y + $landing / 2.0}]
        }
        dict lappend lanes $net [list $lane $y]
    }

    # Take a lane of a rail net down or up to its rail on metal 2
    foreach net {VSS VDD} {
        if {![dict exists $lanes $net]} continue
        set rail_y [expr {$net eq "VSS" ? $rail_height / 2.0 : $vdd_rail + $rail_height / 2.0}]
        set by_lane [dict create]
        foreach point [dict get $lanes $net] {
            dict lappend by_lane [lindex $point 0] [lindex $point 1]
        }
        dict for {lane ys} $by_lane {
            set low [tcl::mathfunc::min $rail_y {*}$ys]
            set high [tcl::mathfunc::max $rail_y {*}$ys]
            paint_box metal2 [expr {$lane - $landing / 2.0}] [expr {$low - $landing / 2.0}] [expr {$lane + $landing / 2.0}] [expr {$high + $landing / 2.0}]
            foreach y [concat $ys [list $rail_y]] {
                via via1 metal1 metal2 $lane $y
            }
        }
        dict unset lanes $net
    }

    # Give every net a track height
    set track_low [expr {$rail_height + 0.3 + $landing / 2.0}]
    set track_high [expr {$vdd_rail - 0.3 - $landing / 2.0}]
    set slots [expr {int(floor(($track_high - $track_low) / $track_pitch)) + 1}]
    set wanted {}
    dict for {net points} $lanes {
        set sum 0.0
        foreach point $points {
            set sum [expr {$sum + [lindex $point 1]}]
        }
        lappend wanted [list $net [expr {$sum / [llength $points]}]]
    }
    set taken [dict create]
    set heights [dict create]

    # Spread fixed-order tracks evenly, so variants of a cell line up
    set count [llength $order]
    if {$count > $slots} {
        return -code error "$count ordered tracks do not fit in $slots slots"
    }
    foreach group $order {
        set slot [expr {$count > 1 ? round([lsearch -exact $order $group] * ($slots - 1.0) / ($count - 1)) : 0}]
        dict set taken $slot 1
        foreach member $group {
            dict set heights $member [expr {$track_low + $slot * $track_pitch}]
        }
    }

    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net mean
        if {[dict exists $heights $net]} continue
        set group [list $net]
        foreach pair $shared {
            if {$net in $pair} {
                set group $pair
            }
        }
        set best -1
        for {set slot 0} {$slot < $slots} {incr slot} {
            if {[dict exists $taken $slot]} continue
            set distance [expr {abs($track_low + $slot * $track_pitch - $mean)}]
            if {$best < 0 || $distance < $best_distance} {
                set best $slot
                set best_distance $distance
            }
        }
        if {$best < 0} {
            return -code error "no track left for net $net: the cell is too short for its nets"
        }
        dict set taken $best 1
        foreach member $group {
            dict set heights $member [expr {$track_low + $best * $track_pitch}]
        }
    }

    # Draw lanes, vias and tracks
    set tracks [dict create]
    dict for {net points} $lanes {
        set track [dict get $heights $net]
        set by_lane [dict create]
        foreach point $points {
            dict lappend by_lane [lindex $point 0] [lindex $point 1]
        }
        set track_left {}
        set track_right {}
        dict for {lane ys} $by_lane {
            set low [tcl::mathfunc::min $track {*}$ys]
            set high [tcl::mathfunc::max $track {*}$ys]
            if {$high - $low < $min_wire} {
                set high [expr {$low + $min_wire}]
            }
            paint_box metal2 [expr {$lane - $landing / 2.0}] [expr {$low - $landing / 2.0 + 0.05}] [expr {$lane + $landing / 2.0}] [expr {$high + $landing / 2.0 - 0.05}]
            foreach y $ys {
                via via1 metal1 metal2 $lane $y
            }
            via via2 metal2 metal3 $lane $track
            if {$track_left eq "" || $lane < $track_left} {
                set track_left $lane
            }
            if {$track_right eq "" || $lane > $track_right} {
                set track_right $lane
            }
        }
        set track_left [expr {$track_left - $landing / 2.0}]
        set track_right [expr {$track_right + $landing / 2.0}]
        if {[dict exists $ports $net]} {
            set edge [dict get $ports $net]
            if {$edge in {left both}} {
                set track_left 0.0
            }
            if {$edge in {right both}} {
                set track_right $cell_width
            }
        }
        if {$track_right - $track_left < $min_wire} {
            set track_right [expr {$track_left + $min_wire}]
        }
        paint_box metal3 $track_left [expr {$track - $landing / 2.0}] $track_right [expr {$track + $landing / 2.0}]
        dict set tracks $net [list $track_left $track $track_right]
    }
    return $tracks
}

# Draw the rails with their taps and the N-well
proc ::columns::rails {cell_width vdd_rail well_edge} {
    variable rail_height
    set cell_height [expr {$vdd_rail + $rail_height}]
    paint_box metal1 0 0 $cell_width $rail_height
    paint_box metal1 0 $vdd_rail $cell_width $cell_height
    tap psd psc 0.3 $cell_width [expr {$rail_height / 2.0}]
    tap nsd nsc 0.3 $cell_width [expr {$vdd_rail + $rail_height / 2.0}]
    paint_box nwell 0 $well_edge $cell_width [expr {$cell_height + 0.3}]
}

# Draw a tie from a rail's tap along a stack, to the far end of its diffusion
proc ::columns::well_tie {type x far vdd_rail} {
    variable rail_height
    variable tie_width
    set x2 [expr {$x + $tie_width}]
    if {$type eq "nmos"} {
        paint_box psd $x 0.1 $x2 $far
        paint_box psc [expr {$x + 0.07}] [expr {$rail_height + 0.1}] [expr {$x2 - 0.07}] [expr {$far - 0.07}]
        paint_box metal1 $x $rail_height $x2 [expr {$far - 0.02}]
    } else {
        paint_box nsd $x $far $x2 [expr {$vdd_rail + $rail_height - 0.1}]
        paint_box nsc [expr {$x + 0.07}] [expr {$far + 0.07}] [expr {$x2 - 0.07}] [expr {$vdd_rail - 0.1}]
        paint_box metal1 $x [expr {$far + 0.02}] $x2 $vdd_rail
    }
}

# Label the ports, the rails on metal 1 and the rest on their tracks
proc ::columns::label_ports {ports tracks vdd_rail} {
    variable rail_height
    dict for {net edge} $ports {
        if {$net in {VDD VSS}} {
            set y [expr {$net eq "VSS" ? $rail_height / 2.0 : $vdd_rail + $rail_height / 2.0}]
            set layer metal1
            set x1 0.1
        } else {
            if {![dict exists $tracks $net]} {
                return -code error "port $net has no terminal in the cell"
            }
            lassign [dict get $tracks $net] x1 y x2
            set layer metal3
            if {$edge eq "right"} {
                set x1 [expr {$x2 - 0.3}]
            }
        }
        box values [snap $x1]um [snap [expr {$y - 0.1}]]um [snap [expr {$x1 + 0.2}]]um [snap [expr {$y + 0.1}]]um
        label $net c $layer
        port make
    }
}
