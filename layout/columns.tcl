# Column cell builder

# Build a cell from a list of columns
#
# A column is a dict of nmos (devices from VSS up), pmos (devices from VDD
# down) and middle (the net where they meet). A device is {name width length
# gate ?fingers?} in um, width being the total over its fingers.
# doc/layout.md lists the options.
proc ::columns::build {top columns options} {
    variable rail_height
    variable tap_gap
    variable device_gap
    variable well_gap
    variable landing
    variable lane_pitch
    variable lane_clearance
    variable column_gap
    variable tie_reach
    variable tie_gap
    variable tie_width

    set ports [expr {[dict exists $options ports] ? [dict get $options ports] : {}}]
    set labels [expr {[dict exists $options labels] ? [dict get $options labels] : {}}]
    foreach key [dict keys $options] {
        if {$key ni {ports shared labels order height}} {
            return -code error "unknown option $key"
        }
    }

    # Generate every device
    set generated [dict create]
    foreach column $columns {
        foreach type {nmos pmos} {
            foreach device [dict get $column $type] {
                lassign $device name width length gate fingers
                if {$fingers eq ""} {
                    set fingers 1
                }
                if {![string is integer -strict $fingers] || $fingers < 1} {
                    return -code error "device $name has '$fingers' fingers"
                }
                if {[dict exists $generated $name]} {
                    return -code error "device $name is listed twice"
                }
                dict set generated $name [generate $name $type $width $length $fingers $top]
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

    # Stretch to a given height, so cells of a row share rails and tracks
    if {[dict exists $options height]} {
        set wanted [expr {[dict get $options height] - $rail_height}]
        if {$wanted < $vdd_rail - 1e-6} {
            return -code error "the cell needs [format %.3f [expr {$vdd_rail + $rail_height}]] um, more than its height of [dict get $options height] um"
        }
        set vdd_rail $wanted
    }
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
        set reach [dict create nmos $rail_height pmos $vdd_rail]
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
            if {$stack ne ""} {
                dict set reach $type [expr {$type eq "nmos" ? $y - $device_gap : $y + $device_gap}]
            }
            dict set stacks $type $stack
        }

        # Tie a tall stack to its rail beside it
        set tie_x [expr {$right + $tie_gap}]
        set tied 0
        foreach type {nmos pmos} {
            set rail_y [expr {$type eq "nmos" ? $rail_height : $vdd_rail}]
            if {abs([dict get $reach $type] - $rail_y) > $tie_reach} {
                well_tie $type $tie_x [dict get $reach $type] $vdd_rail
                set tied 1
            }
        }
        if {$tied} {
            set right [expr {$tie_x + $tie_width}]
        }

        # Join each stack from its rail to the middle net
        #
        # Nets along a stack are counted from its rail (0). A device with
        # fingers joins the contacts of each of its two nets on a metal 2
        # bar, at one of two x positions by the net's count, so that
        # neighbouring nets never share a bar. A device with an even finger
        # count has its near net at both ends, and its far net's bar runs
        # on past its end contact to a via on the next device's near contact.
        set ends {}
        set bars [dict create]
        foreach type {nmos pmos} {
            set previous ""
            set hop 0
            set net 0
            foreach entry [dict get $stacks $type] {
                lassign $entry name gate boxes
                set contacts [dict get $boxes contacts]
                if {$type eq "pmos"} {
                    set contacts [lreverse $contacts]
                }
                set near [lindex $contacts 0]
                if {$net == 0} {
                    if {$type eq "nmos"} {
                        set rail_box [list [lindex $near 0] $rail_height [lindex $near 2] [lindex $near 1]]
                    } else {
                        set rail_box [list [lindex $near 0] [lindex $near 3] [lindex $near 2] $vdd_rail]
                    }
                    paint_box metal1 {*}$rail_box
                } elseif {$hop} {
                    dict lappend bars [list $type $net] [list [center_y $near] $near]
                } else {
                    strap $previous $near
                }
                set fingers [expr {[llength $contacts] - 1}]
                if {$fingers > 1} {
                    set index 0
                    foreach contact $contacts {
                        dict lappend bars [list $type [expr {$net + $index % 2}]] [list [center_y $contact] $contact]
                        incr index
                    }
                }
                set hop [expr {$fingers % 2 == 0}]
                set previous [lindex $contacts end]
                incr net
                lappend terminals [list $column_index left $gate [center_y [dict get $boxes pad]] $lane_x $boxes]
            }
            lappend ends $previous $hop $net
        }
        lassign $ends nmos_end nmos_hop nmos_nets pmos_end pmos_hop pmos_nets
        set middle [dict get $column middle]

        # Take each stack of a split column out on its own net, sharing one lane
        if {[llength $middle] == 2} {
            if {$nmos_hop || $pmos_hop || $nmos_end eq "" || $pmos_end eq ""} {
                return -code error "split column {$middle} needs both stacks, each ending on a contact"
            }
            dict for {key points} $bars {
                lassign $key type net
                bar [expr {$contact_x + $landing / 2.0 + ($net % 2) * $lane_pitch}] $points
            }
            set middle_lane [expr {$right + $lane_clearance + $landing / 2.0}]
            foreach end [list $nmos_end $pmos_end] net $middle {
                set end_y [center_y $end]
                paint_box metal1 [lindex $end 0] [expr {$end_y - $landing / 2.0}] $middle_lane [expr {$end_y + $landing / 2.0}]
                lappend terminals [list $column_index right $net $end_y [list $net $middle_lane] {}]
            }
            set x [expr {$middle_lane + $landing / 2.0}]
            incr column_index
            continue
        }
        if {!$nmos_hop && !$pmos_hop} {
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
        } else {

            # Meet in the well gap, where the far bars end on the middle wire
            if {$nmos_end ne "" && $pmos_end ne ""} {
                set middle_y [expr {([lindex $nmos_end 3] + [lindex $pmos_end 1]) / 2.0}]
            } elseif {$nmos_end ne ""} {
                set middle_y [expr {[lindex $nmos_end 3] + $well_gap / 2.0}]
            } else {
                set middle_y [expr {[lindex $pmos_end 1] - $well_gap / 2.0}]
            }
            set middle_box [list $contact_x $middle_y $contact_x $middle_y]
            foreach type {nmos pmos} end [list $nmos_end $pmos_end] hop [list $nmos_hop $pmos_hop] nets [list $nmos_nets $pmos_nets] {
                if {$end eq ""} continue
                if {$hop} {
                    dict lappend bars [list $type $nets] [list $middle_y {}]
                } elseif {$type eq "nmos"} {
                    paint_box metal1 [lindex $end 0] [lindex $end 1] [lindex $end 2] [expr {$middle_y + $landing / 2.0}]
                } else {
                    paint_box metal1 [lindex $end 0] [expr {$middle_y - $landing / 2.0}] [lindex $end 2] [lindex $end 3]
                }
            }
        }

        # Draw the finger bars
        dict for {key points} $bars {
            lassign $key type net
            bar [expr {$contact_x + $landing / 2.0 + ($net % 2) * $lane_pitch}] $points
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

    set tracks [route $terminals $cell_width $vdd_rail $options]
    rails $cell_width $vdd_rail $well_edge
    label_ports $ports $tracks $vdd_rail
    return [dict create width $cell_width height $cell_height tracks $tracks]
}
