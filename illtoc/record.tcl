# Sizing record

namespace eval ::illtoc::record {
    variable kit ihp-sg13g2
    variable grid 5e-9

    # Keys every record holds, and keys a sizing run adds
    variable size_keys {kit N Wn L a Nswitch Nsource Lsource ap M}
    variable run_keys {inputs corner Vctrl predicted noise fit}

    # Kit minimum sizes of sg13_lv_nmos and sg13_lv_pmos
    variable min_width 0.15e-6
    variable min_length 0.13e-6

    # The parking device is always the kit minimum
    variable park_width 0.15e-6
    variable park_length 0.13e-6

    # Range of the control voltage (V)
    variable vctrl_range {0.3 1.2}

    # Widest finger a device is drawn with
    variable finger_limit 5e-6

    # Side of the MOS capacitors on VBP and VCTRL
    variable decap_side 4e-6
}

proc ::illtoc::record::fail {source message} {
    return -code error -errorcode {ILLTOC RECORD} "record $source: $message"
}

proc ::illtoc::record::number {source record key} {
    set value [dict get $record $key]
    if {![string is double -strict $value]} {
        fail $source "key $key: '$value' is not a number"
    }
    return $value
}

proc ::illtoc::record::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6 * max(1.0, abs($steps))}]
}

proc ::illtoc::record::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::illtoc::record::read {path} {
    if {![file readable $path]} {
        fail $path "file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Drop comment lines before the dict is parsed
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        fail $path "not a Tcl dict"
    }
    return [check $body $path]
}

proc ::illtoc::record::check {record {source record}} {
    variable kit
    variable size_keys
    variable run_keys
    variable min_width
    variable min_length

    # Check keys
    foreach key $size_keys {
        if {![dict exists $record $key]} {
            fail $source "key $key is missing"
        }
    }
    foreach key [dict keys $record] {
        if {$key ni $size_keys && $key ni $run_keys} {
            fail $source "key $key is not a record key"
        }
    }
    if {[dict get $record kit] ne $kit} {
        fail $source "key kit: '[dict get $record kit]' is not a kit this tool sizes for (only $kit)"
    }

    # Check the control voltage against its range
    if {[dict exists $record Vctrl]} {
        variable vctrl_range
        lassign $vctrl_range lowest highest
        set volts [number $source $record Vctrl]
        if {$volts < $lowest - 1e-9 || $volts > $highest + 1e-9} {
            fail $source "key Vctrl: $volts V is outside the VCTRL range $lowest to $highest V"
        }
    }

    # Check numbers
    foreach key [lrange $size_keys 1 end] {
        set value [number $source $record $key]
        if {$value <= 0} {
            fail $source "key $key: $value is not positive"
        }
    }
    set stages [dict get $record N]
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        fail $source "key N: '$stages' is not an odd stage count of 3 or more"
    }

    # Check drawn sizes
    foreach key {Wn L Lsource} {
        if {![on_grid [dict get $record $key]]} {
            fail $source "key $key: [dict get $record $key] m is off the 5 nm grid"
        }
    }
    foreach key {L Lsource} {
        if {[dict get $record $key] < $min_length * (1 - 1e-9)} {
            fail $source "key $key: [dict get $record $key] m is below the kit minimum length"
        }
    }
    dict for {device size} [raw_devices $record] {
        lassign $size width length key
        if {![on_grid $width]} {
            fail $source "key $key: the $device width [format %.6g [expr {$width * 1e6}]] um is off the 5 nm grid"
        }
        if {$width < $min_width * (1 - 1e-9)} {
            fail $source "key $key: the $device width [format %.6g [expr {$width * 1e6}]] um is below the kit minimum"
        }
    }
    return $record
}

# Widths and lengths of one stage, with the key that sets each width
proc ::illtoc::record::raw_devices {record} {
    dict with record {
        return [dict create \
            ninv  [list $Wn $L Wn] \
            pinv  [list [expr {$a * $Wn}] $L a] \
            nsrc  [list [expr {$Nsource * $Wn}] $Lsource Nsource] \
            psrc  [list [expr {$ap * $Nsource * $Wn}] $Lsource ap] \
            nsw   [list [expr {$Nswitch * $Wn}] $L Nswitch] \
            psw   [list [expr {$Nswitch * $a * $Wn}] $L Nswitch]]
    }
}

# Finger count and finger width (m) of a device of the given width
#
# The count is the fewest fingers of at most 5 um. The finger width is the
# width over the count rounded to the nearest 5 nm step, halves up, so the
# total of a device with fingers can move from the record's width by up to
# half a step per finger.
proc ::illtoc::record::fingers {width} {
    variable grid
    variable finger_limit
    if {![string is double -strict $width] || $width <= 0} {
        return -code error "device width '$width' is not a positive number"
    }
    set steps [expr {round($width / $grid)}]
    set limit [expr {round($finger_limit / $grid)}]
    set count [expr {($steps + $limit - 1) / $limit}]
    set finger [expr {(2 * $steps + $count) / (2 * $count)}]
    return [list $count [expr {$finger * $grid}]]
}

# Total widths, lengths (m) and finger counts of one stage, snapped for
# schematic and layout alike
proc ::illtoc::record::devices {record} {
    variable park_width
    variable park_length
    set result [dict create]
    dict for {device size} [raw_devices $record] {
        lassign $size width length
        lassign [fingers [snap $width]] count finger
        dict set result $device [list [snap [expr {$count * $finger}]] [snap $length] $count]
    }
    dict set result npark [list $park_width $park_length 1]
    dict set result ppark [list $park_width $park_length 1]
    return $result
}

# Lines that set an array's width, length and finger count of each device
proc ::illtoc::record::size_lines {array devices} {
    set lines {}
    dict for {device size} $devices {
        lassign $size width length count
        lappend lines [format {set ::%s(%s_w) %s} $array $device [um $width]]
        lappend lines [format {set ::%s(%s_l) %s} $array $device [um $length]]
        lappend lines [format {set ::%s(%s_ng) %d} $array $device $count]
    }
    return $lines
}

# Variables file that the xschem schematics read through tcleval()
proc ::illtoc::record::xschem_vars {record park source} {
    if {$park ni {low high}} {
        return -code error "park polarity '$park' is neither low nor high"
    }
    set lines [list "# Generated by illtoc::record::xschem_vars from $source, park $park" ""]
    lappend lines {*}[size_lines stage [devices $record]]
    lappend lines "set ::stage(omit_npark) [expr {$park ne {low}}]"
    lappend lines "set ::stage(omit_ppark) [expr {$park ne {high}}]"
    return "[join $lines \n]\n"
}

# Bias branch of one record: the replica of the NMOS source and the diode
# PMOS, each scaled down by M and each over a replica of its switch, and the
# MOS capacitors on VBP and VCTRL. Widths, lengths (m) and finger counts,
# snapped as the stage's are. diode scales the diode PMOS against the PMOS
# source, for the study's candidates; a record holds no diode key, so its
# diode is 1.
proc ::illtoc::record::bias_devices {record {diode 1.0}} {
    variable min_width
    variable decap_side
    dict with record {
        set raw [dict create \
            replica        [list [expr {$Nsource * $Wn / $M}] $Lsource] \
            replica_switch [list [expr {$Nswitch * $Wn / $M}] $L] \
            diode          [list [expr {$diode * $ap * $Nsource * $Wn / $M}] $Lsource] \
            diode_switch   [list [expr {$diode * $Nswitch * $a * $Wn / $M}] $L] \
            decap_vbp      [list $decap_side $decap_side] \
            decap_vctrl    [list $decap_side $decap_side]]
    }
    set result [dict create]
    dict for {device size} $raw {
        lassign $size width length
        lassign [fingers [snap [expr {max($width, $min_width)}]]] count finger
        dict set result $device [list [snap [expr {$count * $finger}]] [snap $length] $count]
    }
    return $result
}

# Variables file that xschem/ring_bias.sch reads through tcleval()
proc ::illtoc::record::bias_xschem_vars {record source} {
    set lines [list "# Generated by illtoc::record::bias_xschem_vars from $source" ""]
    lappend lines {*}[size_lines bias [bias_devices $record]]
    return "[join $lines \n]\n"
}

# Parameters that the block's testbenches include
proc ::illtoc::record::bench_params {record source} {
    if {![dict exists $record Vctrl]} {
        fail $source "key Vctrl is missing, and the testbenches need it"
    }
    set lines [list "* Generated by illtoc bench-params from $source. Do not edit."]
    lappend lines ".param vctrl=[dict get $record Vctrl]"
    return "[join $lines \n]\n"
}

proc ::illtoc::record::um {metres} {
    return [format %.3f [expr {$metres * 1e6}]]
}

package provide illtoc::record 0.1
