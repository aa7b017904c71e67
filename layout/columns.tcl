# Column cell builder

namespace eval ::columns {
    variable grid 0.005

    # Rails and taps
    variable rail_height 0.5
    variable tap_gap 0.45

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

# Generate one device and read its contacts and gate contact
#
# Returns the device's geometry in its own frame before it is turned:
# bbox, the diffusion contact on the west (drain) and east (source) side,
# and the poly contact at the top of the gate.
proc ::columns::generate {name type width length top} {
    set parameters [sg13g2::sg13_lv_${type}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf 1
    dict set parameters m 1
    dict set parameters topc 1
    dict set parameters botc 0
    dict set parameters guard 0
    dict set parameters doports 0

    # Drop the via stacks, which break the metal 2 rules on their own
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters viagate 0

    # Reuse a definition drawn before, since the generator makes no second
    # instance of a cell it has already drawn
    variable drawn
    set key [list $type $width $length]
    box values 0 0 0 0
    if {[info exists drawn($key)]} {
        variable copies
        incr copies
        box values [expr {-100 * $copies}]um -100um [expr {-100 * $copies}]um -100um
        getcell [lindex $drawn($key) 0]
        identify $name
        select clear
        if {[instance list celldef $name] eq ""} {
            return -code error "no second instance of $type for $name"
        }
        return [lindex $drawn($key) 1]
    }
    magic::gencell sg13g2::sg13_lv_${type} $name {*}$parameters
    set definition [instance list celldef $name]
    if {$definition eq ""} {
        return -code error "the kit generator drew no $type for $name"
    }

    # Read the generated layout in its own frame
    load $definition
    select top cell
    set bbox [box values]
    lassign $bbox xl yl xh yh
    set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set west [find $contact $xl $yl 0 $yh]
    set east [find $contact 0 $yl $xh $yh]
    set pad [find polycont $xl 0 $xh $yh]
    load $top
    set geometry [dict create bbox $bbox west $west east $east pad $pad]
    set drawn($key) [list $definition $geometry]
    return $geometry
}

# Map a box of the device frame into the cell, once turned 270 degrees
# clockwise with its bounding box's lower left at (x, y)
proc ::columns::turn {geometry frame_box x y} {
    lassign [dict get $geometry bbox] xl yl xh yh
    set dx [expr {$x + $yh}]
    set dy [expr {$y - $xl}]
    lassign $frame_box bx1 by1 bx2 by2
    return [list [expr {-$by2 + $dx}] [expr {$bx1 + $dy}] [expr {-$by1 + $dx}] [expr {$bx2 + $dy}]]
}

proc ::columns::place {name geometry x y} {
    select cell $name
    clockwise 270
    move to [snap $x]um [snap $y]um
    select clear
    set placed [dict create]
    foreach key {bbox west east pad} {
        dict set placed $key [turn $geometry [dict get $geometry $key] $x $y]
    }
    return $placed
}

# Build a cell from a list of columns
#
# A column is a dict of nmos (devices from VSS up), pmos (devices from VDD
# down) and middle (the net where they meet). A device is {name width length
# gate} in um. doc/layout.md lists the options.
proc ::columns::build {top columns options} {
    variable rail_height
    variable tap_gap
    variable device_gap
    variable well_gap
    variable landing
    variable lane_pitch
    variable track_pitch
    variable lane_clearance
    variable column_gap
    variable min_wire

    set ports [expr {[dict exists $options ports] ? [dict get $options ports] : {}}]
    set shared [expr {[dict exists $options shared] ? [dict get $options shared] : {}}]
    set labels [expr {[dict exists $options labels] ? [dict get $options labels] : {}}]
    foreach key [dict keys $options] {
        if {$key ni {ports shared labels order}} {
            return -code error "unknown option $key"
        }
    }

    # Generate every device
    set generated [dict create]
    foreach column $columns {
        foreach type {nmos pmos} {
            foreach device [dict get $column $type] {
                lassign $device name width length gate
                if {[dict exists $generated $name]} {
                    return -code error "device $name is listed twice"
                }
                dict set generated $name [generate $name $type $width $length $top]
            }
        }
    }

    # Stack heights, so rails and the well edge line up across columns
    set nmos_height 0.0
    set pmos_height 0.0
    foreach column $columns {
        foreach type {nmos pmos} {
            set height 0.0
            foreach device [dict get $column $type] {
                lassign [body [dict get $generated [lindex $device 0]]] low high
                set height [expr {$height + ($high - $low) + $device_gap}]
            }
            if {$height > [set ${type}_height]} {
                set ${type}_height $height
            }
        }
    }
    set nmos_base [expr {$rail_height + $tap_gap}]
    set middle_low [expr {$nmos_base + $nmos_height - $device_gap}]
    set well_edge [expr {$middle_low + $well_gap / 2.0}]
    set pmos_base [expr {$middle_low + $well_gap}]
    set vdd_rail [expr {$pmos_base + $pmos_height - $device_gap + $tap_gap}]
    set cell_height [expr {$vdd_rail + $rail_height}]

    # Place columns left to right
    set x 0.0
    set terminals {}
    set column_index 0
    foreach column $columns {
        set left_nets {}
        foreach type {nmos pmos} {
            foreach device [dict get $column $type] {
                set gate [lindex $device 3]
                if {$gate ni $left_nets} {
                    lappend left_nets $gate
                }
            }
        }
        set lane_x {}
        set lane_right [expr {$x + $column_gap}]
        foreach net $left_nets {
            set center [expr {$x + $column_gap + $landing / 2.0 + [llength $lane_x] * $lane_pitch}]
            lappend lane_x $net $center
            set lane_right [expr {$center + $landing / 2.0}]
        }

        # Line up the west edges of every diffusion contact in the column
        set contact_x [expr {$lane_right + $lane_clearance}]
        foreach type {nmos pmos} {
            foreach device [dict get $column $type] {
                set geometry [dict get $generated [lindex $device 0]]
                set turned [turn $geometry [dict get $geometry pad] 0 0]
                set pad_left [lindex $turned 0]
                set west [turn $geometry [dict get $geometry west] 0 0]
                set shift [expr {$lane_right + $lane_clearance - $pad_left}]
                if {[lindex $west 0] + $shift > $contact_x} {
                    set contact_x [expr {[lindex $west 0] + $shift}]
                }
            }
        }

        # Stack the devices
        set right 0.0
        set stacks [dict create]
        foreach type {nmos pmos} {
            set y [expr {$type eq "nmos" ? $nmos_base : $vdd_rail - $tap_gap}]
            set stack {}
            foreach device [dict get $column $type] {
                lassign $device name width length gate
                set geometry [dict get $generated $name]
                lassign [dict get $geometry bbox] xl yl xh yh
                lassign [body $geometry] low high
                set height [expr {$high - $low}]
                if {$type eq "pmos"} {
                    set y [expr {$y - $height}]
                }
                set west [turn $geometry [dict get $geometry west] 0 0]
                set device_x [expr {$contact_x - [lindex $west 0]}]
                set boxes [place $name $geometry $device_x [expr {$y - ($low - $xl)}]]
                lappend stack [list $name $gate $boxes]
                set right [expr {max($right, [lindex [dict get $boxes bbox] 2])}]
                if {$type eq "nmos"} {
                    set y [expr {$y + $height + $device_gap}]
                } else {
                    set y [expr {$y - $device_gap}]
                }
            }
            dict set stacks $type $stack
        }

        # Join each stack from its rail to the middle net
        set ends {}
        foreach type {nmos pmos} {
            set previous ""
            foreach entry [dict get $stacks $type] {
                lassign $entry name gate boxes
                set west [dict get $boxes west]
                set east [dict get $boxes east]
                if {$type eq "nmos"} {
                    set near $west
                    set far $east
                    set rail_box [list [lindex $near 0] $rail_height [lindex $near 2] [lindex $near 1]]
                } else {
                    set near $east
                    set far $west
                    set rail_box [list [lindex $near 0] [lindex $near 3] [lindex $near 2] $vdd_rail]
                }
                if {$previous eq ""} {
                    paint_box metal1 {*}$rail_box
                } else {
                    strap $previous $near
                }
                set previous $far
                lappend terminals [list $column_index left $gate [center_y [dict get $boxes pad]] $lane_x $boxes]
            }
            lappend ends $previous
        }
        lassign $ends nmos_end pmos_end
        set middle [dict get $column middle]
        if {$nmos_end ne "" && $pmos_end ne ""} {
            strap $nmos_end $pmos_end
            set middle_y [expr {([lindex $nmos_end 3] + [lindex $pmos_end 1]) / 2.0}]
            set middle_box [overlap $nmos_end $pmos_end]
        } elseif {$nmos_end ne ""} {
            set middle_y [center_y $nmos_end]
            set middle_box $nmos_end
        } else {
            set middle_y [center_y $pmos_end]
            set middle_box $pmos_end
        }

        # Take the middle net out to a lane on the right
        set middle_lane [expr {$right + $lane_clearance + $landing / 2.0}]
        paint_box metal1 [lindex $middle_box 0] [expr {$middle_y - $landing / 2.0}] $middle_lane [expr {$middle_y + $landing / 2.0}]
        lappend terminals [list $column_index right $middle $middle_y [list $middle $middle_lane] {}]
        foreach {net name} $labels {
            if {$net eq $middle} {
                box values [snap [lindex $middle_box 0]]um [snap [expr {$middle_y - 0.1}]]um [snap [expr {[lindex $middle_box 0] + 0.2}]]um [snap [expr {$middle_y + 0.1}]]um
                label $name c metal1
            }
        }

        set x [expr {$middle_lane + $landing / 2.0}]
        incr column_index
    }
    set cell_width [expr {$x + $column_gap}]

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
    set order [expr {[dict exists $options order] ? [dict get $options order] : {}}]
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

    # Rails with their taps
    paint_box metal1 0 0 $cell_width $rail_height
    paint_box metal1 0 $vdd_rail $cell_width $cell_height
    tap psd psc 0.3 $cell_width [expr {$rail_height / 2.0}]
    tap nsd nsc 0.3 $cell_width [expr {$vdd_rail + $rail_height / 2.0}]
    paint_box nwell 0 $well_edge $cell_width [expr {$cell_height + 0.3}]

    # Label the ports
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

    return [dict create width $cell_width height $cell_height tracks $tracks]
}

proc ::columns::center_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc ::columns::overlap {lower upper} {
    set x1 [expr {max([lindex $lower 0], [lindex $upper 0])}]
    set x2 [expr {min([lindex $lower 2], [lindex $upper 2])}]
    if {$x2 - $x1 < 0.16} {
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

# Extent of the diffusion along the gate length, in the device frame
proc ::columns::body {geometry} {
    set diffusion_surround 0.07
    return [list [expr {[lindex [dict get $geometry west] 0] - $diffusion_surround}] \
                 [expr {[lindex [dict get $geometry east] 2] + $diffusion_surround}]]
}
