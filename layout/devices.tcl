# Transistors from the kit generators

# Generate one device and read its contacts and gate contacts
#
# width is the total over all fingers. Returns the device's geometry in its
# own frame before it is turned: bbox, the diffusion contacts from west to
# east, the first (west, a drain) and last (east) of them, and the span of
# the poly contacts at the top of the gates.
proc ::columns::generate {name type width length fingers top} {
    set finger [snap [expr {double($width) / $fingers}]]
    if {abs($finger * $fingers - $width) > 1e-6} {
        return -code error "$name: $width um does not split into $fingers fingers on the grid"
    }
    set parameters [sg13g2::sg13_lv_${type}_defaults]
    dict set parameters w $finger
    dict set parameters l $length
    dict set parameters nf $fingers
    dict set parameters m 1
    dict set parameters topc 1
    dict set parameters botc 0
    dict set parameters guard 0
    dict set parameters doports 0

    # Join the gates of the fingers on metal 1 over their poly contacts
    dict set parameters conn_gates [expr {$fingers > 1}]

    # Drop the via stacks, which break the metal 2 rules on their own
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters viagate 0

    # Reuse a definition drawn before, since the generator makes no second
    # instance of a cell it has already drawn
    variable drawn
    set key [list $type $finger $length $fingers]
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
    set contacts [contacts $contact $bbox $fingers]
    set pad [find polycont $xl 0 $xh $yh]
    load $top
    set geometry [dict create bbox $bbox contacts $contacts \
        west [lindex $contacts 0] east [lindex $contacts end] pad $pad]
    set drawn($key) [list $definition $geometry]
    return $geometry
}

# Diffusion contacts of a generated device, west to east
#
# The generator spaces them evenly, one more than the fingers.
proc ::columns::contacts {layer bbox fingers} {
    lassign $bbox xl yl xh yh
    lassign [find $layer $xl $yl $xh $yh] low bottom high top
    set first [find $layer $low $yl [expr {$low + 0.25}] $yh]
    set size [expr {[lindex $first 2] - [lindex $first 0]}]
    set pitch [expr {($high - $low - $size) / $fingers}]
    set result {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set x [expr {$low + $index * $pitch}]
        set found [find $layer [expr {$x - 0.05}] $yl [expr {$x + $size + 0.05}] $yh]
        if {abs(([lindex $found 2] - [lindex $found 0]) - $size) > 0.001} {
            return -code error "contact $index of $fingers fingers is not where the pitch puts it"
        }
        lappend result $found
    }
    return $result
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
    set contacts {}
    foreach contact [dict get $geometry contacts] {
        lappend contacts [turn $geometry $contact $x $y]
    }
    dict set placed contacts $contacts
    return $placed
}

# Extent of the diffusion along the gate length, in the device frame
proc ::columns::body {geometry} {
    set diffusion_surround 0.07
    return [list [expr {[lindex [dict get $geometry west] 0] - $diffusion_surround}] \
                 [expr {[lindex [dict get $geometry east] 2] + $diffusion_surround}]]
}

# Join the contacts of one net on a metal 2 bar over the column
#
# points are {y contact} pairs. contact is the diffusion contact under the
# via, or empty where the via lands on a metal 1 wire of the column.
proc ::columns::bar {x points} {
    variable landing
    set ys {}
    foreach point [lsort -real -unique -index 0 $points] {
        lassign $point y contact

        # Reach a via past the end of a short contact
        if {$contact ne "" && [lindex $contact 2] < $x + $landing / 2.0} {
            paint_box metal1 [lindex $contact 0] [expr {[lindex $contact 1] - 0.05}] $x [expr {[lindex $contact 3] + 0.05}]
        }
        via via1 metal1 metal2 $x $y
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    paint_box metal2 [expr {$x - $landing / 2.0}] [expr {$low - $landing / 2.0}] \
        [expr {$x + $landing / 2.0}] [expr {$high + $landing / 2.0}]
}

# Fill arrays of sizes {width length} in um and finger counts from a
# record's devices
proc ::columns::sizes {devices size_array count_array} {
    upvar $size_array size $count_array count
    dict for {device entry} $devices {
        lassign $entry width length fingers
        set size($device) [list [::illtoc::record::um $width] [::illtoc::record::um $length]]
        set count($device) $fingers
    }
}
