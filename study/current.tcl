#!/usr/bin/env tclsh
# Supply current against a hand count

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root illtoc]
package require illtoc::record
package require illtoc::ngspice
package require illtoc::fit
source [file join $root study measure.tcl]
source [file join $root study load.tcl]

namespace eval ::study::current {
    variable folder build/study/current
    variable kit_liberty libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

    # Fit of the hand count's corner, from 'illtoc fit build/fit REPORT'
    variable fit_file build/fit/tt.tcl
    variable corner tt

    # The fit's devices have the kit's default end diffusion, this long (m)
    variable fit_diffusion 0.34e-6

    # Nodes of bit 0 counted at f/2
    variable bit0_nodes {xbit0_x xbit0_y xbit0_s xbit0_x_stack xbit0_y_stack xbit0_s_stack1 q0 q0_b}

    # Bands of bench over hand that count as agreement
    variable bands {
        running {0.75 1.25}
        switched {0.75 1.25}
        bias {0.98 1.02}
        leakage {0.333 3.0}
    }
}

proc ::study::current::say {text} {
    puts "current: $text"
    flush stdout
}

# SPICE number with an optional scale suffix
proc ::study::current::number {text {what value}} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $text -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    return -code error "$what is '$text', not a number"
}

# Net of a piece of an extracted net (r0__label10xt4 is r0)
proc ::study::current::net {piece} {
    regsub {__.*$} $piece {} piece
    return [string tolower $piece]
}

# MOS devices of an extracted netlist, one dict each
proc ::study::current::devices {netlist} {
    if {![file readable $netlist]} {
        return -code error "no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> instance d g s b model rest]} continue
        set device [dict create instance [string tolower $instance] model [string tolower $model] \
            d [net $d] g [net $g] s [net $s] b [net $b]]
        foreach key {w l ad as pd ps} {
            if {![regexp -nocase "(?:^|\\s)$key=(\\S+)" $rest -> value]} {
                return -code error "device line '$line' in $netlist has no $key"
            }
            dict set device $key [number $value "$key of [lindex $line 0] in $netlist"]
        }

        # Take the kit's default of 1 when a device does not set pre_layout
        set pre_layout 1
        if {[regexp -nocase {(?:^|\s)pre_layout=(\S+)} $rest -> value]} {
            set pre_layout $value
        }
        if {$pre_layout ni {0 1}} {
            return -code error "pre_layout of [lindex $line 0] in $netlist is '$pre_layout', not 0 or 1"
        }
        dict set device pre_layout $pre_layout
        lappend result $device
    }
    if {[llength $result] == 0} {
        return -code error "no MOS devices in $netlist"
    }
    return $result
}

# Wiring of every net, with the pieces of a net and its case joined (F)
proc ::study::current::wiring {netlist} {
    set joined [dict create]
    dict for {piece value} [::study::load::wiring $netlist] {
        set key [net $piece]
        if {![dict exists $joined $key]} {
            dict set joined $key 0.0
        }
        dict set joined $key [expr {[dict get $joined $key] + $value}]
    }
    return $joined
}

# Read the fit of the hand count's corner, and check it was run at the
# record's supply
proc ::study::current::read_fit {path volts} {
    variable corner
    if {![file exists $path]} {
        return -code error "no fit file $path; build it with 'tclsh bin/illtoc fit [file dirname $path] [file dirname $path]/report.md'"
    }
    set fit [::illtoc::fit::read $path]
    if {[dict get $fit corner] ne $corner} {
        return -code error "fit file $path is at mos_[dict get $fit corner], the hand count is at mos_$corner"
    }
    if {abs([dict get $fit vdd] - $volts) > 1e-6} {
        return -code error "fit file $path takes VDD [dict get $fit vdd] V, the record $volts V"
    }
    return $fit
}

# Run that wrote a fit file, from its header
proc ::study::current::fit_origin {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^# Written by (.*?)\.? Do not edit\.$} $text -> origin]} {
        return $origin
    }
    return "an unnamed run"
}

# Suffix of the fit's capacitance set for a device's pre_layout: _layout
# for an extracted device (0), none for a schematic one (1)
proc ::study::current::capacitance_set {pre_layout} {
    foreach {suffix value} $::illtoc::fit::layouts {
        if {$value == $pre_layout} {
            return $suffix
        }
    }
    return -code error "the fit holds no capacitances at pre_layout=$pre_layout"
}

# Capacitance per width of a device at its length in the fit (F/m), from
# the set of its pre_layout (c_gate of an extracted device is read as
# c_gate_layout). A length the fit does not hold stops the count.
proc ::study::current::per_width {fit device kind} {
    set name $kind[capacitance_set [dict get $device pre_layout]]
    set model [dict get $device model]
    set length [dict get $device l]
    set held {}
    foreach key [dict keys $fit $model.L*.$name] {
        set text [string range $key [string length $model.L] end-[string length .$name]]
        lappend held $text
        if {[string is double -strict $text] && abs($text * 1e-6 - $length) <= 1e-6 * $length} {
            return [::illtoc::fit::value $fit $model $text $name]
        }
    }
    if {[llength $held] == 0} {
        return -code error "the fit holds no $name of $model"
    }
    return -code error "device [dict get $device instance] ($model, [format %.4g [expr {[dict get $device w] * 1e6}]] by [format %.4g [expr {$length * 1e6}]] um) has a length the fit does not hold (L [join [lsort -real $held] {, }] um)"
}

# Capacitances that one device puts on a net, as {part value}, where part
# is {gate MODEL W L PRE_LAYOUT} or {diffusion MODEL W L AREA PERIMETER SIDE
# SCALE PRE_LAYOUT}. A gate on the net brings the fit's whole gate
# capacitance. A diffusion on the net brings the fit's drain junction
# scaled by its area against the fit device's end diffusion, and when the
# gate is on another net, the fit's gate to drain share. With receivers
# set, the diffusions are left out, for a net whose driver's own share is
# in its Liberty energy.
proc ::study::current::contributions {device name fit receivers} {
    variable fit_diffusion
    dict with device {}
    set result {}
    if {$g eq $name} {
        lappend result [list gate $model $w $l $pre_layout] [expr {[per_width $fit $device c_gate] * $w}]
    }
    if {!$receivers} {
        foreach side [list $d $s] area [list $ad $as] perimeter [list $pd $ps] {
            if {$side ne $name} continue

            # The kit draws its own default diffusion when AS is zero
            set scale [expr {$as > 0 ? $area / ($w * $fit_diffusion) : 1.0}]
            set with_side [expr {$g ne $name}]
            set value [expr {[per_width $fit $device c_drain] * $w * $scale}]
            if {$with_side} {
                set value [expr {$value + [per_width $fit $device c_side] * $w}]
            }
            lappend result [list diffusion $model $w $l $area $perimeter $with_side $scale $pre_layout] $value
        }
    }
    return $result
}

# Device capacitance on one net (F), as gates and diffusions
proc ::study::current::device_load {devices name fit {receivers 0}} {
    set name [string tolower $name]
    set gates 0.0
    set diffusions 0.0
    set count 0
    foreach device $devices {
        set found [contributions $device $name $fit $receivers]
        foreach {part value} $found {
            if {[lindex $part 0] eq "gate"} {
                set gates [expr {$gates + $value}]
            } else {
                set diffusions [expr {$diffusions + $value}]
            }
        }
        incr count [expr {[llength $found] > 0}]
    }
    return [dict create gates $gates diffusions $diffusions devices $count]
}

# Order of parts: gates before diffusions, NMOS before PMOS, wide first
proc ::study::current::part_order {a b} {
    set order [string compare [lindex $b 0] [lindex $a 0]]
    if {$order == 0} {
        set order [string compare [lindex $a 1] [lindex $b 1]]
    }
    if {$order != 0} {
        return $order
    }
    set wa [lindex $a 2]
    set wb [lindex $b 2]
    return [expr {$wa > $wb ? -1 : ($wa < $wb ? 1 : 0)}]
}

# Device capacitance on one net, with like parts joined: a dict from part
# to {count value of one}
proc ::study::current::parts {devices name fit {receivers 0}} {
    set name [string tolower $name]
    set joined [dict create]
    foreach device $devices {
        foreach {part value} [contributions $device $name $fit $receivers] {
            set count 0
            if {[dict exists $joined $part]} {
                set count [lindex [dict get $joined $part] 0]
            }
            dict set joined $part [list [incr count] $value]
        }
    }
    return $joined
}

# Wiring and devices of one net (F)
proc ::study::current::node {wiring devices name fit {receivers 0}} {
    set key [string tolower $name]
    if {![dict exists $wiring $key]} {
        return -code error "no net $name in the extracted netlist"
    }
    set load [device_load $devices $key $fit $receivers]
    dict set load wiring [dict get $wiring $key]
    dict set load total [expr {[dict get $load wiring] + [dict get $load gates] + [dict get $load diffusions]}]
    return $load
}

# Nets of the count, each with its receivers flag
proc ::study::current::counted_nets {stages} {
    variable bit0_nodes
    set nets {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend nets r$k 0
    }
    lappend nets tap_b 1 ck 1 r[expr {$stages - 1}]_b 1
    foreach name $bit0_nodes {
        lappend nets $name 0
    }
    for {set bit 1} {$bit <= 4} {incr bit} {
        lappend nets q$bit 1 q${bit}_b 1
    }
    return $nets
}

# Check that the fit holds every device the count takes, and name each
# one it does not
proc ::study::current::check_lengths {devices fit nets} {
    set missing {}
    foreach {name receivers} $nets {
        foreach device $devices {
            if {[catch {contributions $device $name $fit $receivers} message]} {
                set line "$message, on net $name"
                if {$line ni $missing} {
                    lappend missing $line
                }
            }
        }
    }
    if {[llength $missing] > 0} {
        return -code error "the count stops, because the fit cannot give every device on a counted net:\n  [join $missing "\n  "]"
    }
}

# Width of the devices of a type gated by one net with a diffusion on
# another, which picks out a stage's inverter (m)
proc ::study::current::gated_width {devices model gate drain} {
    set total 0.0
    foreach device $devices {
        if {[dict get $device model] eq $model && [dict get $device g] eq $gate
                && $drain in [list [dict get $device d] [dict get $device s]]} {
            set total [expr {$total + [dict get $device w]}]
        }
    }
    return $total
}

# Liberty

# Text of a Liberty file, read once
proc ::study::current::liberty_read {path} {
    variable liberty_text
    if {![info exists liberty_text($path)]} {
        if {![file readable $path]} {
            return -code error "no Liberty file $path"
        }
        set channel [open $path r]
        set liberty_text($path) [read $channel]
        close $channel
    }
    return $liberty_text($path)
}

# One cell group of a Liberty file, parsed
proc ::study::current::liberty_cell {path cell} {
    set text [liberty_read $path]
    set pattern "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\x7b"
    if {![regexp -indices $pattern $text found]} {
        return -code error "no cell $cell in $path"
    }

    # Walk the braces to the end of the group
    set depth 0
    set start [lindex $found 0]
    set at [expr {[lindex $found 1]}]
    set length [string length $text]
    while {$at < $length} {
        set open [string first "\{" $text $at]
        set close [string first "\}" $text $at]
        if {$close < 0} break
        if {$open >= 0 && $open < $close} {
            incr depth
            set at [expr {$open + 1}]
        } else {
            incr depth -1
            set at [expr {$close + 1}]
            if {$depth == 0} {
                return [lindex [parse [string range $text $start [expr {$at - 1}]]] 0]
            }
        }
    }
    return -code error "cell $cell in $path is not closed"
}

# Liberty statements as a list of {kind name arguments body}: kind is
# group (body is a list of statements), complex or simple (body is the
# value)
proc ::study::current::parse {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    set statements [parse_body $tokens position]
    if {$position < [llength $tokens]} {
        return -code error "Liberty text has an unmatched '[lindex $tokens $position]'"
    }
    return $statements
}

proc ::study::current::parse_body {tokens positionName} {
    upvar 1 $positionName position
    set statements {}
    set count [llength $tokens]
    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            return $statements
        }
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < $count && [lindex $tokens $position] ni {; \} \{}} {
                lappend value [string trim [lindex $tokens $position] \"]
                incr position
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            lappend statements [list simple $name {} [join $value " "]]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {$position < $count && [lindex $tokens $position] ne ")"} {
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr position
            }
            incr position
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set body [parse_body $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    return -code error "Liberty group $name ([join $arguments ,]) is not closed"
                }
                incr position
                lappend statements [list group $name $arguments $body]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend statements [list complex $name $arguments {}]
            }
        } else {
            return -code error "Liberty text has '$name' followed by '$next'"
        }
    }
    return $statements
}

# Statements of a group body with a kind and name, and first argument if given
proc ::study::current::children {body kind name {argument *}} {
    set result {}
    foreach statement $body {
        lassign $statement statement_kind statement_name arguments
        if {$statement_kind eq $kind && $statement_name eq $name && [string match $argument [lindex $arguments 0]]} {
            lappend result $statement
        }
    }
    return $result
}

proc ::study::current::simple {body name} {
    set found [children $body simple $name]
    if {[llength $found] == 0} {
        return ""
    }
    return [lindex $found 0 3]
}

proc ::study::current::pin {cell name} {
    lassign $cell - - arguments body
    set found [children $body group pin $name]
    if {[llength $found] == 0} {
        return -code error "cell [lindex $arguments 0] has no pin $name"
    }
    return [lindex $found 0]
}

proc ::study::current::pin_capacitance {cell name} {
    set body [lindex [pin $cell $name] 3]
    set value [simple $body capacitance]
    return [expr {[number $value "capacitance of pin $name"] * 1e-12}]
}

# Whether a Liberty when condition holds for pin values (1 or 0); an
# empty condition always holds
proc ::study::current::holds {condition values} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $condition] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    return -code error "no value for pin $token in the condition '$condition'"
                }
                append expression [expr {[dict get $values $token] ? 1 : 0}]
            }
            {^[&*]$} {append expression " && "}
            {^[|+]$} {append expression " || "}
            {^[!()]$} {append expression $token}
            default {
                return -code error "condition '$condition' has an unread '$token'"
            }
        }
    }
    if {$expression eq ""} {
        return 1
    }
    return [expr $expression]
}

# Table {index1 index2 values} of one internal power arc of a pin. An arc
# whose when condition holds for the pin values comes before one with no
# condition.
proc ::study::current::arc {cell pin_name kind {related ""} {values {}}} {
    set cell_name [lindex $cell 2 0]
    set fallback {}
    foreach statement [children [lindex [pin $cell $pin_name] 3] group internal_power] {
        set body [lindex $statement 3]
        if {$related ne "" && [simple $body related_pin] ne $related} continue
        set condition [simple $body when]
        set tables [concat [children $body group $kind] [children $body complex $kind]]
        if {[llength $tables] == 0} continue
        if {$condition eq ""} {
            set fallback [lindex $tables 0]
            continue
        }
        if {[holds $condition $values]} {
            return [table [lindex $tables 0]]
        }
    }
    if {$fallback ne ""} {
        return [table $fallback]
    }
    return -code error "cell $cell_name pin $pin_name has no $kind arc[expr {$related eq "" ? "" : " from $related"}]"
}

# Timing table {index1 index2 values} of a pin's arc from a related pin
proc ::study::current::timing {cell pin_name kind related} {
    foreach statement [children [lindex [pin $cell $pin_name] 3] group timing] {
        set body [lindex $statement 3]
        if {[simple $body related_pin] ne $related} continue
        set tables [children $body group $kind]
        if {[llength $tables] > 0} {
            return [table [lindex $tables 0]]
        }
    }
    return -code error "cell [lindex $cell 2 0] pin $pin_name has no $kind from $related"
}

# Numbers of a table statement; a scalar table has one value and no index
proc ::study::current::table {statement} {
    lassign $statement kind name arguments body
    set lists {}
    foreach key {index_1 index_2 values} {
        set found [children $body complex $key]
        set numbers {}
        foreach row [lindex $found 0 2] {
            set parsed {}
            foreach item [split $row ,] {
                lappend parsed [number [string trim $item] "$name $key entry"]
            }
            lappend numbers $parsed
        }
        lappend lists $numbers
    }
    lassign $lists index1 index2 rows
    return [list [lindex $index1 0] [lindex $index2 0] $rows]
}

# Bracket of x in a rising index: the lower position and the fraction
proc ::study::current::bracket {index x what} {
    set count [llength $index]
    if {$count == 1} {
        return {0 0.0}
    }
    set low [lindex $index 0]
    set high [lindex $index end]
    if {$x < $low * (1 - 1e-9) || $x > $high * (1 + 1e-9)} {
        return -code error "$what [format %.4g $x] is outside the table's $low to $high"
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$x <= [lindex $index [expr {$k + 1}]]} break
    }
    set a [lindex $index $k]
    set b [lindex $index [expr {$k + 1}]]
    return [list $k [expr {($x - $a) / ($b - $a)}]]
}

# Table value at an input slew (ns) and a load (pF), straight between
# the entries around them
proc ::study::current::lookup {table slew load} {
    lassign $table index1 index2 rows
    if {[llength $index1] == 0} {
        return [lindex $rows 0 0]
    }
    lassign [bracket $index1 $slew slew] i u

    # A table with one index holds its values in one row
    if {[llength $index2] == 0} {
        set row [lindex $rows 0]
        return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row [expr {$i + 1}]]}]
    }
    lassign [bracket $index2 $load load] j v
    set rows [lrange $rows $i [expr {$i + 1}]]
    set value 0.0
    foreach row_offset {0 1} row_weight [list [expr {1 - $u}] $u] {
        foreach column_offset {0 1} column_weight [list [expr {1 - $v}] $v] {
            set entry [lindex $rows $row_offset [expr {$j + $column_offset}]]
            set value [expr {$value + $row_weight * $column_weight * $entry}]
        }
    }
    return $value
}

# Check that a Liberty file gives loads in pF, times in ns and leakage in
# pW, so that its energies are in pJ
proc ::study::current::liberty_units {path} {
    set text [liberty_read $path]
    foreach {pattern what} {
        {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} "loads in pF"
        {time_unit\s*:\s*"1ns"} "times in ns"
        {voltage_unit\s*:\s*"1V"} "voltages in V"
        {leakage_power_unit\s*:\s*"1pW"} "leakage in pW"
    } {
        if {![regexp -nocase $pattern $text]} {
            return -code error "$path does not give $what"
        }
    }
}

# Share of the load's half C V^2 that an arc's energy grows by per pF
# over its whole load index: 1 when the arc holds its own load's energy,
# near 0 when it holds only what is inside the cell
proc ::study::current::load_share {table slew volts} {
    lassign $table index1 index2
    if {[llength $index2] < 2} {
        return 0.0
    }
    set low [lindex $index2 0]
    set high [lindex $index2 end]
    set rise [expr {[lookup $table $slew $high] - [lookup $table $slew $low]}]
    return [expr {$rise / ($high - $low) / (0.5 * $volts * $volts)}]
}

proc ::study::current::leakage {cell values} {
    lassign $cell - - arguments body
    foreach statement [children $body group leakage_power] {
        set group_body [lindex $statement 3]
        if {[holds [simple $group_body when] $values]} {
            return [expr {[number [simple $group_body value] "leakage of [lindex $arguments 0]"] * 1e-12}]
        }
    }
    return -code error "cell [lindex $arguments 0] has no leakage for [dict keys $values] = [dict values $values]"
}

# Hand currents

# Current of a capacitance swinging rail to rail at a rate (A)
proc ::study::current::switched {capacitance volts rate} {
    foreach {what value} [list capacitance $capacitance supply $volts rate $rate] {
        if {![string is double -strict $value] || $value < 0} {
            return -code error "$what '$value' is not a number of zero or more"
        }
    }
    return [expr {$capacitance * $volts * $rate}]
}

# VDDA: the bias branch plus the ring nodes charged once a period (A)
proc ::study::current::ring {bias hz volts capacitance} {
    if {![string is double -strict $bias] || $bias < 0} {
        return -code error "bias current '$bias' is not a number of zero or more"
    }
    return [expr {$bias + [switched $capacitance $volts $hz]}]
}

# Slew (20 to 80 %) of a ring node whose edge takes one stage's share of
# the period, T / N (s)
proc ::study::current::ring_slew {stages hz} {
    return [expr {0.6 / ($stages * $hz)}]
}

# Bench over hand, and whether it lies in a band {low high}
proc ::study::current::compare {bench hand band} {
    foreach {what value} [list bench $bench hand $hand] {
        if {![string is double -strict $value]} {
            return -code error "$what current '$value' is not a number"
        }
    }
    if {$hand <= 0} {
        return -code error "hand current $hand is not positive"
    }
    lassign $band low high
    set ratio [expr {double($bench) / $hand}]
    return [dict create ratio $ratio within [expr {$ratio >= $low && $ratio <= $high}]]
}

# Name of the comparison furthest from 1, either way, of a dict from name
# to ratio
proc ::study::current::worst {ratios} {
    set found ""
    set distance -1
    dict for {name ratio} $ratios {
        if {![string is double -strict $ratio] || $ratio <= 0} {
            return -code error "ratio '$ratio' of $name is not a positive number"
        }
        set far [expr {abs(log($ratio))}]
        if {$far > $distance} {
            set found $name
            set distance $far
        }
    }
    if {$found eq ""} {
        return -code error "no ratios to compare"
    }
    return $found
}

# Figures of the power bench's run.log
proc ::study::current::run_log {path} {
    if {![file readable $path]} {
        return -code error "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name {f_ghz ring_bias_ua rest_ua idd_ua parked_ring_bias_ua parked_rest_ua} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            return -code error "$path gives no $name"
        }
        dict set figures $name [number $value "$name in $path"]
    }
    if {![regexp -line {^power: trimmed at VCTRL (\S+) V} $text -> volts]} {
        return -code error "$path gives no trimmed VCTRL"
    }
    dict set figures v_trim [number $volts "trimmed VCTRL in $path"]
    return $figures
}

# Decks

# Instance of the bias cell's replica: the NMOS gated by VCTRL into VBP
proc ::study::current::replica {netlist} {
    foreach device [devices $netlist] {
        if {[dict get $device model] eq "sg13_lv_nmos" && [dict get $device g] eq "vctrl"
                && "vbp" in [list [dict get $device d] [dict get $device s]]} {
            return [dict get $device instance]
        }
    }
    return -code error "no replica device (NMOS from VCTRL into VBP) in $netlist"
}

# Operating point of the extracted bias cell alone, with its replica's
proc ::study::current::bias_deck {netlist vctrl} {
    set device "@n.xbias.[replica $netlist].nsg13_lv_nmos"
    set lines [list "ring_bias alone at VCTRL $vctrl V, tt, 1.2 V, 27 C"]
    lappend lines ".lib cornerMOSlv.lib mos_tt"
    lappend lines ".include $netlist"
    lappend lines ".temp 27"
    lappend lines "vdda VDDA 0 1.2"
    lappend lines "vss VSS 0 0"
    lappend lines "vcontrol VCTRL 0 $vctrl"
    lappend lines "xbias VCTRL VBP VDDA VSS ring_bias"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    lappend lines "let bias_ua = -1e6 * i(vdda)"
    lappend lines "let vbp = v(vbp)"
    foreach name {vgs vth vds vdss} {
        lappend lines "let replica_$name = $device\[$name\]"
    }
    lappend lines "print bias_ua vbp replica_vgs replica_vth replica_vds replica_vdss"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# One sg13g2_dfrbp_1 toggling on its own at the Liberty's corner, its clock
# driven through two kit inverters from a supply of their own, with 1 fF on
# Q and Q_N. It gives the VDD energy of a rising clock edge of either
# direction of Q, and of a falling one after each.
proc ::study::current::flop_deck {} {
    set lines [list "sg13g2_dfrbp_1 toggling alone, tt, 1.2 V, 25 C"]
    lappend lines ".lib cornerMOSlv.lib mos_tt"
    lappend lines ".include sg13g2_stdcell.spice"
    lappend lines ".temp 25"
    lappend lines "vsupply VDD 0 1.2"
    lappend lines "vdrive VDRIVE 0 1.2"
    lappend lines "vreset RESET_B 0 1.2"
    lappend lines "vclock CLOCK_IN 0 pulse(0 1.2 1n 100p 100p 0.9n 2n)"
    lappend lines "xdrive1 CLOCK_N CLOCK_IN VDRIVE 0 sg13g2_inv_1"
    lappend lines "xdrive2 CLK CLOCK_N VDRIVE 0 sg13g2_inv_1"
    lappend lines "xflop Q Q_N CLK Q_N RESET_B VDD 0 sg13g2_dfrbp_1"
    lappend lines "cq Q 0 1f"
    lappend lines "cqn Q_N 0 1f"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 2p 26n 0 2p"
    set edges {}
    foreach {name from} {rise_a 20.8 fall_a 21.8 rise_b 22.8 fall_b 23.8} {
        lappend lines "meas tran ${name}_charge integ i(vsupply) from=${from}n to=[expr {$from + 1.0}]n"
        lappend lines "let ${name}_fj = -1.2e15 * ${name}_charge"
        lappend edges ${name}_fj
    }
    lappend lines "meas tran clock_slew trig v(clk) val=0.24 rise=10 targ v(clk) val=0.96 rise=10"
    lappend lines "let clock_slew_ns = 1e9 * clock_slew"
    lappend lines "print [join $edges] clock_slew_ns"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc ::study::current::flop_names {} {
    return {rise_a_fj fall_a_fj rise_b_fj fall_b_fj clock_slew_ns}
}

# Main

proc ::study::current::femtofarads {value} {
    return [format %.2f [expr {$value * 1e15}]]
}

proc ::study::current::microamps {value} {
    return [format %.2f [expr {$value * 1e6}]]
}

proc ::study::current::main {{fit_path ""}} {
    variable folder
    variable fit_file
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {$fit_path eq ""} {
        set fit_path $fit_file
    }
    set record [::illtoc::record::read sizing/ring_timebase.tcl]
    set fit [read_fit $fit_path [dict get $record inputs vdd]]
    say "device capacitances from $fit_path, written by [fit_origin $fit_path]"
    file delete -force $folder
    file mkdir $folder
    set run [::study::run_name study/current.tcl sizing benches signoff]
    say "run $run"

    # Extract the block and its bias cell
    say "extracting ring_timebase and ring_bias"
    if {[catch {exec signoff extract signoff/ring_timebase.toml ring_timebase ring_bias --to $folder/extracted >& $folder/extract.log} message]} {
        return -code error "signoff extract failed ($message), see $folder/extract.log"
    }
    set netlist $folder/extracted/ring_timebase.spice

    # Check the fit covers the counted devices before the long runs
    check_lengths [devices $netlist] $fit [counted_nets [dict get $record N]]
    say "the fit holds every device on a counted net"

    # Run the power bench
    say "running the power bench at tt, about 3 minutes"
    if {[catch {exec signoff sim signoff/ring_timebase.toml power --out $folder/power >& $folder/power.log} message]} {
        return -code error "signoff sim failed ($message), see $folder/power.log"
    }
    set bench_log $folder/power/spec/power/tt/run.log
    set bench [run_log $bench_log]
    say "power bench: f [dict get $bench f_ghz] GHz at VCTRL [dict get $bench v_trim] V, ring_bias_ua [dict get $bench ring_bias_ua], rest_ua [dict get $bench rest_ua]"

    # Run the bias cell alone and one toggling flop
    say "running the bias cell alone at VCTRL [dict get $bench v_trim] V"
    set bias_netlist [file normalize $folder/extracted/ring_bias.spice]
    set op [::illtoc::ngspice::run $folder/bias_op [bias_deck $bias_netlist [dict get $bench v_trim]] \
        -expect {bias_ua vbp replica_vgs replica_vth replica_vds replica_vdss}]
    say "bias branch: [dict get $op bias_ua] uA, VBP [dict get $op vbp] V"
    say "running one sg13g2_dfrbp_1 toggling alone"
    set flop_run [::illtoc::ngspice::run $folder/flop [flop_deck] -expect [flop_names]]
    return [report $run $record $fit $fit_path $netlist $bench_log $bench $op $flop_run]
}

# Hand count from the runs, written to study/results/current.md. Returns
# the count of comparisons outside their band.
proc ::study::current::report {run record fit fit_path netlist bench_log bench op flop_run} {
    variable folder
    variable kit_liberty
    variable bands
    variable bit0_nodes
    set capacitance_set [capacitance_set 0]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set stages [dict get $record N]
    set volts [dict get $record inputs vdd]
    set devices [devices $netlist]
    set wiring [wiring $netlist]
    say "[llength $devices] devices and [dict size $wiring] nets with wiring in $netlist"
    set hz [expr {[dict get $bench f_ghz] * 1e9}]
    set bias [expr {[dict get $op bias_ua] * 1e-6}]

    # Check the stage inverters against the record
    set sizes [::illtoc::record::devices $record]
    for {set k 0} {$k < $stages} {incr k} {
        set next [expr {($k + 1) % $stages}]
        foreach {type key} {sg13_lv_nmos ninv sg13_lv_pmos pinv} {
            set drawn [gated_width $devices $type r$k r$next]
            set sized [lindex [dict get $sizes $key] 0]
            if {abs($drawn / $sized - 1) > 0.01} {
                return -code error "stage $next $key is [format %.3f [expr {$drawn * 1e6}]] um wide in $netlist, the record gives [format %.3f [expr {$sized * 1e6}]] um"
            }
        }
    }
    set replica [lindex [dict get [::illtoc::record::bias_devices $record] replica] 0]

    # Sum the ring nodes
    set ring_nodes [dict create]
    set switched_capacitance 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set load [node $wiring $devices r$k $fit]
        dict set ring_nodes R$k $load
        set switched_capacitance [expr {$switched_capacitance + [dict get $load total]}]
    }
    set ring_hand [ring $bias $hz $volts $switched_capacitance]

    # Sum the coupling of each stage's input to its output
    set miller 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set next r[expr {($k + 1) % $stages}]
        foreach device $devices {
            if {[dict get $device g] eq "r$k" && $next in [list [dict get $device d] [dict get $device s]]} {
                set miller [expr {$miller + [per_width $fit $device c_side] * [dict get $device w]}]
            }
        }
    }
    say "ring: [femtofarads $switched_capacitance] fF switched, hand [microamps $ring_hand] uA"

    # Read the kit cells
    set liberty [file join $kit $kit_liberty]
    liberty_units $liberty
    set inv1 [liberty_cell $liberty sg13g2_inv_1]
    set inv2 [liberty_cell $liberty sg13g2_inv_2]
    set flop [liberty_cell $liberty sg13g2_dfrbp_1]
    set nand2 [liberty_cell $liberty sg13g2_nand2_2]
    set bench_pin [pin_capacitance $inv1 A]

    # Count the tap buffer, inv_1 from R0 to TAP_B and inv_2 to CK, and
    # the hold flop's clock inverter from the last ring node
    set rest_items {}
    set slew_r0 [expr {[ring_slew $stages $hz] * 1e9}]
    set last R[expr {$stages - 1}]
    set tap_b [node $wiring $devices tap_b $fit 1]
    set ck [node $wiring $devices ck $fit 1]
    set clock [node $wiring $devices ${last}_B $fit 1]
    set net_rows [list [list TAP_B $hz $tap_b 0.0] [list CK $hz $ck 0.0] [list ${last}_B $hz $clock 0.0]]
    set load_tap_b [expr {[dict get $tap_b total] * 1e12}]
    set load_ck [expr {[dict get $ck total] * 1e12}]
    set load_clock [expr {[dict get $clock total] * 1e12}]
    set slew_tap_b [expr {([lookup [timing $inv1 Y rise_transition A] $slew_r0 $load_tap_b]
        + [lookup [timing $inv1 Y fall_transition A] $slew_r0 $load_tap_b]) / 2}]
    foreach {label cell slew load} [list "tap inv_1, R0 to TAP_B" $inv1 $slew_r0 $load_tap_b "tap inv_2, TAP_B to CK" $inv2 $slew_tap_b $load_ck \
            "clock inv_1, $last to ${last}_B" $inv1 $slew_r0 $load_clock] {
        set energy 0.0
        set shares {}
        foreach kind {rise_power fall_power} {
            set table [arc $cell Y $kind A]
            set energy [expr {$energy + [lookup $table $slew $load] * 1e-12}]
            lappend shares [load_share $table $slew $volts]
        }
        set share [expr {max([lindex $shares 0], [lindex $shares 1])}]
        if {abs($share) < 0.005} {
            set share 0.0
        }
        set wire_part [expr {$share > 0.5 ? 0.0 : [switched [expr {$load * 1e-12}] $volts $hz]}]
        lappend rest_items [dict create label $label rate $hz slew $slew load $load energy $energy share $share \
            current [expr {$energy * $hz / $volts + $wire_part}]]
    }

    # Count the hold flop's clock, with D and Q high while the ring runs
    set hold_state {D 1 RESET_B 1 Q 1 Q_N 0}
    set slew_clock [expr {([lookup [timing $inv1 Y rise_transition A] $slew_r0 $load_clock]
        + [lookup [timing $inv1 Y fall_transition A] $slew_r0 $load_clock]) / 2}]
    set hold_energy [expr {([lookup [arc $flop CLK rise_power "" $hold_state] $slew_clock 0]
        + [lookup [arc $flop CLK fall_power "" $hold_state] $slew_clock 0]) * 1e-12}]
    lappend rest_items [dict create label "hold flop (sg13g2_dfrbp_1), CLK from ${last}_B, D and Q high" rate $hz \
        slew $slew_clock energy $hold_energy current [expr {$hold_energy * $hz / $volts}]]

    # Count the nodes of bit 0 at f/2
    set bit0_total 0.0
    foreach name $bit0_nodes {
        set load [node $wiring $devices $name $fit]
        set pins [expr {$name eq "q0" ? $bench_pin : 0.0}]
        dict set load total [expr {[dict get $load total] + $pins}]
        lappend net_rows [list [string toupper [regsub {^xbit0_} $name {}]] [expr {$hz / 2}] $load $pins]
        set bit0_total [expr {$bit0_total + [dict get $load total]}]
    }
    lappend rest_items [dict create label "bit 0 (tspc_toggle), its nodes" rate [expr {$hz / 2}] \
        load [expr {$bit0_total * 1e12}] current [switched $bit0_total $volts [expr {$hz / 2}]]]

    # Read the Liberty energy of bits 1 to 4
    set state_high {D 0 Q 1 Q_N 0 RESET_B 1}
    set state_low {D 1 Q 0 Q_N 1 RESET_B 1}
    set inverter_slew [list {cell load} {
        expr {([::study::current::lookup [::study::current::timing $cell Y rise_transition A] 0.1 $load]
            + [::study::current::lookup [::study::current::timing $cell Y fall_transition A] 0.1 $load]) / 2}
    }]
    set clock_slew [apply $inverter_slew $inv1 [expr {[dict get [node $wiring $devices q0_b $fit] total] * 1e12}]]
    set flop_items {}
    for {set bit 1} {$bit <= 4} {incr bit} {
        set clock_rate [expr {$hz / (2 ** $bit)}]
        set output_rate [expr {$clock_rate / 2}]
        set q [node $wiring $devices Q$bit $fit 1]
        set qn [node $wiring $devices q${bit}_b $fit 1]
        set load_q [expr {([dict get $q total] + $bench_pin) * 1e12}]
        set load_qn [expr {[dict get $qn total] * 1e12}]
        dict set q total [expr {[dict get $q total] + $bench_pin}]
        lappend net_rows [list Q$bit $output_rate $q $bench_pin] [list Q${bit}_B $output_rate $qn 0.0]
        set q_energy [expr {([lookup [arc $flop Q rise_power CLK] $clock_slew $load_q]
            + [lookup [arc $flop Q fall_power CLK] $clock_slew $load_q]) * 1e-12}]
        set qn_energy [expr {([lookup [arc $flop Q_N rise_power CLK] $clock_slew $load_qn]
            + [lookup [arc $flop Q_N fall_power CLK] $clock_slew $load_qn]) * 1e-12}]
        set clock_energy [expr {([lookup [arc $flop CLK fall_power "" [dict merge $state_high {CLK 0}]] $clock_slew 0]
            + [lookup [arc $flop CLK fall_power "" [dict merge $state_low {CLK 0}]] $clock_slew 0]) * 1e-12}]
        set d_energy [expr {([lookup [arc $flop D rise_power "" {CLK 1 RESET_B 1}] $clock_slew 0]
            + [lookup [arc $flop D fall_power "" {CLK 1 RESET_B 1}] $clock_slew 0]) * 1e-12}]
        set q_share [expr {min([load_share [arc $flop Q rise_power CLK] $clock_slew $volts],
            [load_share [arc $flop Q fall_power CLK] $clock_slew $volts])}]
        set qn_share [expr {min([load_share [arc $flop Q_N rise_power CLK] $clock_slew $volts],
            [load_share [arc $flop Q_N fall_power CLK] $clock_slew $volts])}]
        lappend flop_items [dict create bit $bit clock_rate $clock_rate output_rate $output_rate slew $clock_slew \
            load_q $load_q load_qn $load_qn q_energy $q_energy qn_energy $qn_energy \
            clock_energy $clock_energy d_energy $d_energy q_share $q_share qn_share $qn_share]
        set clock_slew [expr {([lookup [timing $flop Q_N rise_transition CLK] $clock_slew $load_qn]
            + [lookup [timing $flop Q_N fall_transition CLK] $clock_slew $load_qn]) / 2}]
    }

    # Match the lone flop to a reading of the arcs
    set flop_slew [dict get $flop_run clock_slew_ns]
    set toggle_run [expr {([dict get $flop_run rise_a_fj] + [dict get $flop_run rise_b_fj]) / 2}]
    set fall_run [expr {([dict get $flop_run fall_a_fj] + [dict get $flop_run fall_b_fj]) / 2}]
    set toggle_q [expr {1e3 * ([lookup [arc $flop Q rise_power CLK] $flop_slew 0.001] + [lookup [arc $flop Q fall_power CLK] $flop_slew 0.001]) / 2
        + 1e15 * 0.5 * 1e-15 * $volts * $volts}]
    set toggle_both [expr {1e3 * ([lookup [arc $flop Q rise_power CLK] $flop_slew 0.001] + [lookup [arc $flop Q fall_power CLK] $flop_slew 0.001]
        + [lookup [arc $flop Q_N rise_power CLK] $flop_slew 0.001] + [lookup [arc $flop Q_N fall_power CLK] $flop_slew 0.001]) / 2}]
    set fall_liberty [expr {1e3 * ([lookup [arc $flop CLK fall_power "" [dict merge $state_high {CLK 0}]] $flop_slew 0]
        + [lookup [arc $flop CLK fall_power "" [dict merge $state_low {CLK 0}]] $flop_slew 0]) / 2}]
    set one_arc [expr {abs($toggle_q - $toggle_run) <= abs($toggle_both - $toggle_run)}]
    say "lone flop: [format %.1f $toggle_run] fJ a toggle, Q arc [format %.1f $toggle_q] fJ, both arcs [format %.1f $toggle_both] fJ"

    # Add up the flops in that reading
    set flops_total 0.0
    set flops_other 0.0
    set counted {}
    foreach item $flop_items {
        dict with item {}

        # Add a load only where no counted arc holds it
        set q_wire [expr {$q_share > 0.5 ? 0.0 : [switched [expr {$load_q * 1e-12}] $volts $output_rate]}]
        set qn_held [expr {$qn_share > 0.5 ? 0.0 : [switched [expr {$load_qn * 1e-12}] $volts $output_rate]}]
        set qn_wire [switched [expr {$load_qn * 1e-12}] $volts $output_rate]
        set one_energy [expr {$q_energy + $clock_energy + $d_energy}]
        set one [expr {$one_energy * $output_rate / $volts + $q_wire + $qn_wire}]
        set both [expr {($one_energy + $qn_energy) * $output_rate / $volts + $q_wire + $qn_held}]
        dict set item energy [expr {$one_arc ? $one_energy : $one_energy + $qn_energy}]
        dict set item current [expr {$one_arc ? $one : $both}]
        lappend counted $item
        set flops_total [expr {$flops_total + ($one_arc ? $one : $both)}]
        set flops_other [expr {$flops_other + ($one_arc ? $both : $one)}]
    }
    set flop_items $counted
    set rest_hand $flops_total
    foreach item $rest_items {
        set rest_hand [expr {$rest_hand + [dict get $item current]}]
    }
    say "rest: hand [microamps $rest_hand] uA"

    # Sum the leakage at the operating point
    set leak_items [list \
        "gate inv_2, GATE low" [leakage $inv2 {A 0 Y 1}] \
        "tap inv_1, R0 parked low" [leakage $inv1 {A 0 Y 1}] \
        "tap inv_2" [leakage $inv2 {A 1 Y 0}] \
        "clock inv_1, $last parked low" [leakage $inv1 {A 0 Y 1}] \
        "gate_n inv_1, GATE low" [leakage $inv1 {A 0 Y 1}] \
        "stop nand2_2, GATE_N and HOLD_B high" [leakage $nand2 {A 1 B 1 Y 0}] \
        "hold flop in reset, D low, clock high" [leakage $flop {CLK 1 D 0 RESET_B 0 Q 0 Q_N 1}] \
        "bits 1 to 4 in reset, clocks high (4 times)" [expr {4 * [leakage $flop {CLK 1 D 1 RESET_B 0 Q 0 Q_N 1}]}]]
    set leak_power 0.0
    foreach {label power} $leak_items {
        set leak_power [expr {$leak_power + $power}]
    }
    set leak_hand [expr {$leak_power / $volts}]

    # Estimate the bench supply
    set vbench_hand 0.0
    set q_slews [list [apply $inverter_slew $inv1 [expr {([dict get [node $wiring $devices q0 $fit] total] + $bench_pin) * 1e12}]]]
    foreach item $flop_items {
        lappend q_slews [expr {([lookup [timing $flop Q rise_transition CLK] [dict get $item slew] [dict get $item load_q]]
            + [lookup [timing $flop Q fall_transition CLK] [dict get $item slew] [dict get $item load_q]]) / 2}]
    }
    for {set bit 0} {$bit <= 4} {incr bit} {
        set rate [expr {$hz / (2 ** ($bit + 1))}]
        set energy [expr {([lookup [arc $inv1 Y rise_power A] [lindex $q_slews $bit] 0.001]
            + [lookup [arc $inv1 Y fall_power A] [lindex $q_slews $bit] 0.001]) * 1e-12}]
        set vbench_hand [expr {$vbench_hand + $energy * $rate / $volts}]
    }
    set vbench_leak [expr {([leakage $inv1 {A 1 Y 0}] + [leakage $inv1 {A 0 Y 1}] + [leakage $inv2 {A 1 Y 0}]
        + 5 * [leakage $inv1 {A 0 Y 1}]) / $volts}]

    # Compare bench and hand
    set ring_bench [expr {[dict get $bench ring_bias_ua] * 1e-6}]
    set rest_bench [expr {[dict get $bench rest_ua] * 1e-6}]
    set parked_ring [expr {[dict get $bench parked_ring_bias_ua] * 1e-6}]
    set parked_rest [expr {[dict get $bench parked_rest_ua] * 1e-6}]
    set ring_switched_hand [switched $switched_capacitance $volts $hz]
    set rows [list \
        running_ring [dict create short "VDDA running" label "VDDA running (ring_bias_ua)" bench $ring_bench hand $ring_hand band running \
            swapped $rest_bench vbench $vbench_hand] \
        switched_ring [dict create short "VDDA switched" label "VDDA switched part (ring_bias_ua less parked_ring_bias_ua)" \
            bench [expr {$ring_bench - $parked_ring}] hand $ring_switched_hand band switched \
            swapped [expr {$rest_bench - $parked_rest}] vbench $vbench_hand] \
        running_rest [dict create short "VDD running" label "VDD running (rest_ua)" bench $rest_bench hand $rest_hand band running \
            swapped $ring_bench vbench $vbench_hand] \
        parked_ring [dict create short "VDDA parked" label "VDDA parked (parked_ring_bias_ua) against the bias branch" \
            bench $parked_ring hand $bias band bias swapped $parked_rest vbench $vbench_leak] \
        parked_rest [dict create short "VDD parked" label "VDD parked (parked_rest_ua) against leakage" \
            bench $parked_rest hand $leak_hand band leakage swapped $parked_ring vbench $vbench_leak]]
    set ratios [dict create]
    set failed {}
    dict for {key row} $rows {
        set band [dict get $bands [dict get $row band]]
        set result [compare [dict get $row bench] [dict get $row hand] $band]
        dict set rows $key result $result
        dict set ratios $key [dict get $result ratio]
        if {![dict get $result within]} {
            lappend failed $key
        }
        say [format "%s: bench %.4g uA, hand %.4g uA, ratio %.3f" [dict get $row label] \
            [expr {[dict get $row bench] * 1e6}] [expr {[dict get $row hand] * 1e6}] [dict get $result ratio]]
    }
    set worst_row [worst $ratios]

    # Tabulate the comparisons
    set lines [list "<!-- Generated by $run. Do not edit. -->" ""]
    lappend lines "The power bench ran on the extracted block at tt, 1.2 V, 27 C ([file dirname $bench_log]), trimmed to VCTRL [format %.6f [dict get $bench v_trim]] V and [format %.5f [dict get $bench f_ghz]] GHz. Each row gives its figure against a hand count, and the ratio the row would show if the bench had swapped VDD and VDDA, had read the bench's own supply VBENCH, or had counted its current twice, and whether the row's band catches it. You can redo every hand figure from the numbers in the sections below."
    lappend lines ""
    lappend lines "| Comparison | bench (uA) | hand (uA) | bench / hand | band | swapped | VBENCH | twice |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set catchers [dict create swapped {} VBENCH {} twice {}]
    dict for {key row} $rows {
        set measured [dict get $row bench]
        set hand [dict get $row hand]
        set ratio [dict get $row result ratio]
        lassign [dict get $bands [dict get $row band]] low high
        set marks {}
        foreach fault {swapped VBENCH twice} value [list [expr {[dict get $row swapped] / $hand}] [expr {[dict get $row vbench] / $hand}] [expr {2 * $ratio}]] {
            set caught [expr {$value < $low || $value > $high}]
            lappend marks "[format %.3g $value], [expr {$caught ? "caught" : "not caught"}]"
            if {$caught} {
                dict lappend catchers $fault [dict get $row short]
            }
        }
        lappend lines [format "| %s | %s | %s | %.3f%s | %s to %s | %s | %s | %s |" [dict get $row label] \
            [format %.4g [expr {$measured * 1e6}]] [format %.4g [expr {$hand * 1e6}]] $ratio \
            [expr {[dict get $row result within] ? "" : ", outside"}] $low $high {*}$marks]
    }
    lappend lines ""
    lappend lines "The comparison furthest from 1 is [dict get $rows $worst_row label] ([format %.3f [dict get $ratios $worst_row]])."
    foreach {fault text} {swapped "a swap of VDD and VDDA" VBENCH "a reading of VBENCH" twice "a current counted twice"} {
        set names [dict get $catchers $fault]
        if {[llength $names] == 0} {
            lappend lines "No row catches $text."
        } elseif {[llength $names] == 1} {
            lappend lines "[string toupper $text 0 0] is caught by the row [lindex $names 0]."
        } else {
            lappend lines "[string toupper $text 0 0] is caught by the rows [join [lrange $names 0 end-1] {, }] and [lindex $names end]."
        }
    }
    if {[llength $failed] > 0} {
        lappend lines "Outside its band: [join [lmap key $failed {dict get $rows $key label}] {, }]."
    }

    # Tabulate the device capacitances
    set extracted_count 0
    foreach device $devices {
        incr extracted_count [expr {[dict get $device pre_layout] == 0}]
    }
    set layout_keys "c_gate$capacitance_set, c_side$capacitance_set and c_drain$capacitance_set"
    if {$extracted_count == [llength $devices]} {
        set layout_text "Every one of the [llength $devices] devices of the extracted netlist carries pre_layout=0, so the count takes the fit's set simulated the same way ($layout_keys), and the layout's share is counted once, in the extracted wiring."
    } else {
        set layout_text "Of the [llength $devices] devices of the extracted netlist, $extracted_count carry pre_layout=0 and take the fit's set simulated the same way ($layout_keys). The other [expr {[llength $devices] - $extracted_count}] take the schematic set (c_gate, c_side and c_drain)."
    }
    lappend lines "" "## Device capacitances" ""
    lappend lines "The device capacitances are the fit's per width, from $fit_path. It was written by [fit_origin $fit_path], from ngspice AC runs of the kit's devices at mos_[dict get $fit corner] and [dict get $fit reference_temp] C. $layout_text Each extracted device is one finger, and its sizes are the netlist's."
    lappend lines ""
    lappend lines "- Gate: c_gate W, the whole gate capacitance at |Vgs| = |Vds| = VDD/2."
    lappend lines "- Diffusion: c_drain AD / 0.34 um, the drain junction of an off device reverse biased by VDD/2, scaled by the extracted area against the fit device's end diffusion (W by 0.34 um). A shared inner diffusion is shorter than an end one, and the bottom junction is most of the junction, so the area sets the scale. A device with AS of zero takes the kit's default diffusion and a scale of 1."
    lappend lines "- Side: c_side W, the gate to drain part of the gate capacitance at the same point, added to a diffusion whose gate is on another net."
    lappend lines ""
    lappend lines "The last column gives the schematic device's gate (pre_layout=1) for comparison. It is not used."
    lappend lines ""
    lappend lines "| Device | L (um) | c_gate (fF/um) | c_side (fF/um) | c_drain (fF/um) | c_gate, schematic (fF/um) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        set held {}
        foreach key [dict keys $fit $model.L*.c_gate$capacitance_set] {
            lappend held [string range $key [string length $model.L] end-[string length .c_gate$capacitance_set]]
        }
        foreach length [lsort -real $held] {
            set cells {}
            foreach name [list c_gate$capacitance_set c_side$capacitance_set c_drain$capacitance_set c_gate] {
                lappend cells [format %.4f [expr {[::illtoc::fit::value $fit $model $length $name] * 1e9}]]
            }
            lappend lines "| $model | $length | [join $cells { | }] |"
        }
    }
    set inv1_layout 0.0
    set inv1_schematic 0.0
    foreach {model width} {sg13_lv_nmos 0.74e-6 sg13_lv_pmos 1.12e-6} {
        set inv1_layout [expr {$inv1_layout + [::illtoc::fit::value $fit $model 0.13 c_gate$capacitance_set] * $width}]
        set inv1_schematic [expr {$inv1_schematic + [::illtoc::fit::value $fit $model 0.13 c_gate] * $width}]
    }
    lappend lines "" [format "As a check of the gate values, the fit gives the input of sg13g2_inv_1 (0.74 and 1.12 um by 0.13 um) %s fF as extracted devices and %s fF as schematic ones, against the Liberty pin capacitance of %s fF. The kit's cell netlist (sg13g2_stdcell.spice) sets no pre_layout, so its devices take the schematic value of 1. The Liberty figure holds some of the input's coupling to its falling or rising output twice, which the hand counts once on each node." [femtofarads $inv1_layout] [femtofarads $inv1_schematic] [femtofarads $bench_pin]]

    # Tabulate the ring
    lappend lines "" "## VDDA: ring and bias" ""
    lappend lines [format "I = I_bias + f VDD C_switched = %s uA + %.5f GHz x %.2f V x %s fF = %s uA." \
        [microamps $bias] [dict get $bench f_ghz] $volts [femtofarads $switched_capacitance] [microamps $ring_hand]]
    lappend lines ""
    lappend lines [format "I_bias is the supply current of the extracted ring_bias alone in an ngspice operating point at VCTRL %s V, tt, 1.2 V, 27 C (%s), with VBP at %.4f V. The replica is %s um by %s um in the record (Nsource Wn / M by Lsource) and drawn %s um wide. It runs at VGS %.3f V against the model's threshold of %.3f V there, with VDS %.3f V above its saturation voltage of %.3f V. A square law would need a mobility and threshold for this device, which the kit states nowhere as single numbers, and at %.2f V of overdrive the device is in moderate inversion, where such a law misses by more than the 2 %% band of the parked comparison. The operating point therefore stands in for a hand figure." \
        [format %.6f [dict get $bench v_trim]] $folder/bias_op [dict get $op vbp] \
        [format %.3f [expr {$replica * 1e6}]] [format %.3f [expr {[dict get $record Lsource] * 1e6}]] \
        [format %.3f [expr {[gated_width $devices sg13_lv_nmos vctrl vbp] * 1e6}]] \
        [dict get $op replica_vgs] [dict get $op replica_vth] [dict get $op replica_vds] [dict get $op replica_vdss] \
        [expr {[dict get $op replica_vgs] - [dict get $op replica_vth]}]]
    lappend lines ""
    lappend lines "| Ring node | wiring (fF) | gates (fF) | diffusions (fF) | total (fF) |"
    lappend lines "|---|---|---|---|---|"
    dict for {name load} $ring_nodes {
        lappend lines "| $name | [femtofarads [dict get $load wiring]] | [femtofarads [dict get $load gates]] | [femtofarads [dict get $load diffusions]] | [femtofarads [dict get $load total]] |"
    }
    lappend lines "| sum, C_switched | | | | [femtofarads $switched_capacitance] |"
    lappend lines ""
    lappend lines "| Ring node | part | model | W by L (um) | AD (um2), PD (um) | area scale | count | each (fF) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    for {set k 0} {$k < $stages} {incr k} {
        set found [parts $devices r$k $fit]
        foreach part [lsort -command [namespace current]::part_order [dict keys $found]] {
            lassign [dict get $found $part] count value
            set kind [lindex $part 0]
            lassign [lrange $part 1 3] model width length
            set size [format "%.2f by %.2f" [expr {$width * 1e6}] [expr {$length * 1e6}]]
            if {$kind eq "gate"} {
                set text gate
                set junction ""
                set scale ""
            } else {
                lassign [lrange $part 4 7] area perimeter with_side scale
                set text [expr {$with_side ? "diffusion and its side" : "diffusion"}]
                set junction [format "%.4f, %.2f" [expr {$area * 1e12}] [expr {$perimeter * 1e6}]]
                set scale [format %.3f $scale]
            }
            lappend lines "| R$k | $text | $model | $size | $junction | $scale | $count | [format %.3f [expr {$value * 1e15}]] |"
        }
    }
    lappend lines ""
    lappend lines "The wiring is every capacitor of the extracted netlist on a piece of the node (r0, r0__*), to any net. The gates are the next stage's inverter (and on R0 the tap's sg13g2_inv_1, on R2 the sg13g2_inv_1 that clocks the hold flop). The diffusions are the drains of the stage's inverter and parking device, each with its side. A capacitor between two ring nodes is counted on each, because each node charges it once a period. The inner nodes of a stage (between the source devices and the inverter) are not counted. When the inverter PMOS turns on, the charge its source node loses goes to the output and is counted there, and the source node refills from VDDA by the same charge, so it adds nothing per period."

    # Tabulate the rest
    lappend lines "" "## VDD: tap buffer, hold flop and counter" ""
    lappend lines [format "The input slew of the tap buffer and of the clock inverter is the hand figure 0.6 T / N = %.3f ns (20 to 80 %% of an edge that takes one stage's share of the period). Liberty figures are from \$PDK_ROOT/ihp-sg13g2/%s, read straight between table entries at the slew and load given." $slew_r0 $kit_liberty]
    lappend lines ""
    lappend lines "| Part | rate (GHz) | slew (ns) | load (fF) | Liberty energy a cycle (fJ) | load share in the arcs | current (uA) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach item $rest_items {
        dict with item {}
        if {[dict exists $item slew] && ![dict exists $item load]} {
            lappend lines [format "| %s | %.4f | %.3f | | %.2f | | %.2f |" $label [expr {$rate / 1e9}] $slew \
                [expr {$energy * 1e15}] [expr {$current * 1e6}]]
        } elseif {[dict exists $item slew]} {
            lappend lines [format "| %s | %.4f | %.3f | %.2f | %.2f | %.2f | %.2f |" $label [expr {$rate / 1e9}] $slew \
                [expr {$load * 1e3}] [expr {$energy * 1e15}] $share [expr {$current * 1e6}]]
        } else {
            lappend lines [format "| %s | %.4f | | %.2f | | | %.2f |" $label [expr {$rate / 1e9}] \
                [expr {$load * 1e3}] [expr {$current * 1e6}]]
        }
    }
    foreach item $flop_items {
        dict with item {}
        lappend lines [format "| bit %d (sg13g2_dfrbp_1), clock and Q at %.4f and %.4f | %.4f | %.3f | Q %.2f, Q_N %.2f | %.2f | %.2f | %.2f |" \
            $bit [expr {$clock_rate / 1e9}] [expr {$output_rate / 1e9}] [expr {$output_rate / 1e9}] $slew \
            [expr {$load_q * 1e3}] [expr {$load_qn * 1e3}] [expr {$energy * 1e15}] $q_share [expr {$current * 1e6}]]
    }
    lappend lines "| sum | | | | | | [microamps $rest_hand] |"
    lappend lines ""
    lappend lines "| Net | rate (GHz) | wiring (fF) | gates (fF) | diffusions (fF) | Liberty pins (fF) | total (fF) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row $net_rows {
        lassign $row name rate load pins
        lappend lines [format "| %s | %.4f | %s | %s | %s | %s | %s |" $name [expr {$rate / 1e9}] \
            [femtofarads [dict get $load wiring]] [femtofarads [dict get $load gates]] \
            [femtofarads [dict get $load diffusions]] [femtofarads $pins] [femtofarads [dict get $load total]]]
    }
    lappend lines ""
    lappend lines "A cell's current is its Liberty energy a cycle times the rate over VDD, plus its load times VDD times the rate where the arc leaves the load out. The load share says which: it is how much the arc's energy grows with its load, over half of C VDD^2, across the whole load index. The inverters' arcs leave the load out, and those of sg13g2_dfrbp_1 hold it, so a flop's Q load is not added again. A load is the extracted wiring of the net, the gates on it by the fit, and the Liberty pin capacitance of each bench load inverter on Q0 to Q4 ([femtofarads $bench_pin] fF). The driver's own drains on the net are left out, because its Liberty energy holds them."
    lappend lines ""
    lappend lines "The hold flop samples GATE on every rising edge of ${last}_B, so while the ring runs its clock toggles at f with D and Q high and Q holding still. Its energy a cycle is the Liberty's CLK rising and falling energy in that state, and the load of ${last}_B is counted with the clock inverter that drives it. GATE_N and the stop NAND hold still while the ring runs and add only leakage."
    lappend lines ""
    lappend lines [format "Bit 0 has no Liberty. Its nodes X, Y, S, Q0 and Q0_B and the stack nodes X_STACK, Y_STACK and S_STACK1 each rise and fall once in two periods, so they are counted at f/2, wiring and devices as on the ring, %s fF in all. The stack nodes swing a threshold short of a rail, so a full swing makes their share an upper bound. S_STACK2 sits on VSS through the reset device, which is on while the counter runs, and is left out. CK is counted with the tap buffer, at f. Currents through two devices at once (short circuit and the keeper giving way) are not counted." \
        [femtofarads $bit0_total]]
    lappend lines ""
    lappend lines [format "A flop's energy a cycle of Q is its Q arc for the rising and the falling toggle, its CLK falling passive energy in the two states it passes through (Q at 1 and at 0, D at the other), and its D pin's energy for a change while CLK is high, plus its Q_N load times VDD^2. The clock of bit 1 is Q0_B, whose slew is taken from sg13g2_inv_1 at the same load and an input slew of 0.1 ns, and those of bits 2 to 4 are the previous Q_N, whose slew is the Liberty's. Counting the Q_N arc as well would give the flops %s uA in place of %s uA." \
        [microamps $flops_other] [microamps $flops_total]]
    lappend lines ""
    lappend lines "| Bit | CLK slew (ns) | Q load (fF) | Q arc, rising and falling toggle (fJ) | Q_N arc, the same (fJ) | CLK falling, both states (fJ) | D while CLK high (fJ) | Q_N load (fF) | rate of Q (GHz) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach item $flop_items {
        dict with item {}
        lappend lines [format "| %d | %.3f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.4f |" $bit $slew [expr {$load_q * 1e3}] \
            [expr {$q_energy * 1e15}] [expr {$qn_energy * 1e15}] [expr {$clock_energy * 1e15}] [expr {$d_energy * 1e15}] \
            [expr {$load_qn * 1e3}] [expr {$output_rate / 1e9}]]
    }
    lappend lines ""
    lappend lines "| One sg13g2_dfrbp_1 toggling alone ($folder/flop), 1 fF on Q and Q_N, CLK slew [format %.3f $flop_slew] ns | fJ |"
    lappend lines "|---|---|"
    lappend lines "| ngspice, VDD energy of a rising CLK edge that toggles Q (mean of both ways) | [format %.1f $toggle_run] |"
    lappend lines "| Liberty, Q arc and half C VDD^2 of the rising output's 1 fF | [format %.1f $toggle_q] |"
    lappend lines "| Liberty, Q and Q_N arcs together | [format %.1f $toggle_both] |"
    lappend lines "| ngspice, VDD energy of a falling CLK edge (mean of both states) | [format %.1f $fall_run] |"
    lappend lines "| Liberty, CLK falling passive energy (mean of both states) | [format %.1f $fall_liberty] |"
    lappend lines ""
    set q_off [expr {100 * ($toggle_q / $toggle_run - 1)}]
    set both_off [expr {100 * ($toggle_both / $toggle_run - 1)}]
    if {$one_arc} {
        lappend lines [format "The Q arc alone differs from the lone flop's toggle by %+.0f %% and both arcs together by %+.0f %%, so each arc holds about the whole toggle and the hand takes the Q arc alone." $q_off $both_off]
    } else {
        lappend lines [format "Both arcs together differ from the lone flop's toggle by %+.0f %% and the Q arc alone by %+.0f %%, so the arcs share the toggle and the hand takes both." $both_off $q_off]
    }
    set output_rates 0.0
    foreach item $flop_items {
        set output_rates [expr {$output_rates + [dict get $item output_rate]}]
    }
    lappend lines [format "The Liberty's falling CLK energy is %.1f fJ above the lone flop's. The hand keeps the Liberty's, which puts the flops about %.1f uA high (two falling edges a cycle of Q, at %.4f GHz of Q summed over bits 1 to 4)." \
        [expr {$fall_liberty - $fall_run}] [expr {2 * ($fall_liberty - $fall_run) * 1e-15 * $output_rates / $volts * 1e6}] [expr {$output_rates / 1e9}]]

    # Tabulate the parked currents
    lappend lines "" "## Parked" ""
    lappend lines "With the ring parked at the operating point, VDDA carries the bias branch and the off stages' leakage, which the comparison with the bias cell alone bounds. VDD carries leakage, here in the states of the bench's operating point (GATE low, RESET_B low, R0 and $last low), from the Liberty's leakage_power at 25 C. The leakage of bit 0 has no Liberty and is not counted."
    lappend lines ""
    lappend lines "| Leaking cell | nW |"
    lappend lines "|---|---|"
    foreach {label power} $leak_items {
        lappend lines [format "| %s | %.4f |" $label [expr {$power * 1e9}]]
    }
    lappend lines [format "| sum, over 1.2 V gives %.4f uA | %.4f |" [expr {$leak_hand * 1e6}] [expr {$leak_power * 1e9}]]
    lappend lines ""
    lappend lines [format "The VBENCH column takes that supply as the five load inverters toggling with Q0 to Q4 (%s uA by their Liberty energy) and, when parked, the leakage of the bench's eight kit cells in their states at the operating point (%.4f uA)." [microamps $vbench_hand] [expr {$vbench_leak * 1e6}]]

    # Tabulate the limits
    lappend lines "" "## Limits" ""
    lappend lines "These parts of the current are not in the hand count, or are in it only as a bound:"
    lappend lines ""
    lappend lines "- Current through both halves of a stage at once, in the ring and in bit 0, and the keeper of bit 0 giving way. It would make the bench read above the hand."
    lappend lines "- The device capacitances at one bias point (|Vgs| = |Vds| = VDD/2, and the junction at VDD/2 reverse), where a node swings from rail to rail. The gate holds less charge below threshold, and a junction holds more near zero bias than at VDD/2."
    lappend lines "- The side is the drain's share of the gate's charge in saturation, which holds part of the channel charge besides the overlap. A source diffusion whose gate is on another net takes the same value."
    lappend lines "- The diffusion's area scale is applied to the whole junction, perimeter included, so a narrow device with a wide diffusion, such as the 0.15 um parking device, is read roughly."
    lappend lines [format "- Edges of neighbouring ring nodes that overlap in time. Each stage's inverter couples its input to its output by its side (%s fF over the ring), which the hand counts once on each node. If the edges overlapped fully, that capacitance would draw up to %s uA more." \
        [femtofarads $miller] [microamps [switched $miller $volts $hz]]]
    lappend lines "- The stack nodes of bit 0 at a full swing, an upper bound."
    lappend lines "- The hold flop's clock energy, the Liberty's with D and Q high. The lone flop's run checks the falling clock only in the states of a toggling flop, where the Liberty reads high."
    lappend lines "- Kit cell wiring. The extraction flattens the kit cells, so a net's wiring holds the cell's own share of it, which the Liberty energy holds too."
    lappend lines "- Temperature. The Liberty is at 25 C and the bench and the fit at 27 C, which moves the leakage most."
    lappend lines "- The input slew of the tap buffer and of the clock inverter, a hand figure."

    file mkdir study/results
    set channel [open study/results/current.md w]
    puts $channel [join $lines \n]
    close $channel
    say "wrote study/results/current.md"
    puts [join $lines \n]
    return [llength $failed]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc > 1} {
        puts stderr "usage: tclsh study/current.tcl ?FIT_FILE?   (default build/fit/tt.tcl)"
        exit 2
    }
    set fit_path [expr {$argc == 1 ? [file normalize [lindex $argv 0]] : ""}]
    cd $root
    if {[catch {::study::current::main $fit_path} outcome]} {
        puts stderr "current: $outcome"
        exit 1
    }
    exit [expr {$outcome > 0}]
}
