# ToT code figures

namespace eval ::illtoc::tot {
    # Gate widths at the GATE pin over which INL and DNL are taken (ps)
    variable shortest 2000.0
    variable longest 30000.0

    # Widest bisection bracket that still places a code change (ps)
    variable bracket_limit 2.0

    # Nearest that a check gate may end to a transition, in LSB, before
    # its expected code is undecided
    variable check_margin 0.1

    # Codes wrap at the counter's length
    variable codes 32
}

proc ::illtoc::tot::fail {message} {
    return -code error -errorcode {ILLTOC TOT} "tot: $message"
}

# Read a number that ngspice printed
proc ::illtoc::tot::number {text line} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        fail "'$text' is not a number in line '$line'"
    }
    return [expr {double($text)}]
}

# Read a code or flag, which must be a whole number
proc ::illtoc::tot::whole {text line} {
    set value [number $text $line]
    if {$value != round($value) || $value < 0} {
        fail "'$text' is not a whole number in line '$line'"
    }
    return [expr {int(round($value))}]
}

# Read a flag, 0 or 1
proc ::illtoc::tot::flag {text line} {
    set value [whole $text $line]
    if {$value > 1} {
        fail "'$text' is not a flag in line '$line'"
    }
    return $value
}

# Read the index of a gate, which must follow the gates before it
proc ::illtoc::tot::gate_index {text kind count line} {
    set index [whole $text $line]
    if {$index != $count} {
        fail "$kind gate $index follows $count $kind gates"
    }
    return $index
}

# Read the tot lines of a bench log into a dict
#
# Every line that begins with "tot:" must be one of the bench's data lines,
# and the log must end its gates with "tot: done".
proc ::illtoc::tot::read_log {text} {
    set edges {}
    set sweep {}
    set checks {}
    set declared -1
    set coarse {}
    set counted {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match tot:* $line]} {
            continue
        }
        if {$done} {
            fail "line '$line' follows 'tot: done'"
        }
        if {[regexp {^tot: trimmed at VCTRL (\S+) V$} $line -> vctrl]} {
            dict set found vctrl [number $vctrl $line]
        } elseif {[regexp {^tot: long gate rises at (\S+) ps and runs to (\S+) ps, (\S+) rising crossings of CK$} $line -> rise to count]} {
            dict set found rise_ps [number $rise $line]
            dict set found long_ps [number $to $line]
            set declared [whole $count $line]
        } elseif {[regexp {^tot: edge (\S+) at (\S+) ps$} $line -> rank at]} {
            set rank [whole $rank $line]
            if {$rank != [llength $edges] + 1} {
                fail "edge $rank follows edge [llength $edges]"
            }
            set at [number $at $line]
            if {[llength $edges] > 0 && $at <= [lindex $edges end]} {
                fail "edge $rank at $at ps is not later than the edge before it"
            }
            lappend edges $at
        } elseif {[regexp {^tot: long gate bit (\S+) toggles wrongly in (\S+) of (\S+) windows$} $line -> bit wrong windows]} {
            set bit [whole $bit $line]
            if {$bit != [llength $counted]} {
                fail "the long gate's bit $bit follows [llength $counted] bits"
            }
            set wrong [whole $wrong $line]
            if {$wrong > [whole $windows $line]} {
                fail "more wrong windows than windows in line '$line'"
            }
            lappend counted $wrong
        } elseif {[regexp {^tot: sweep gate (\S+) (coarse|bisect to code (\S+)) width (\S+) ps code (\S+) changed (\S+)$} $line -> index kind target width code changed]} {
            if {$target eq ""} {
                set target 0
            }
            gate_index $index sweep [llength $sweep] $line
            lappend sweep [dict create kind [lindex $kind 0] target [whole $target $line] \
                width [number $width $line] code [whole $code $line] changed [flag $changed $line]]
        } elseif {[regexp {^tot: the change to code (\S+) lies between coarse gates (\S+) and (\S+)$} $line -> target low high]} {
            dict set coarse [whole $target $line] [list [whole $low $line] [whole $high $line]]
        } elseif {[regexp {^tot: checks either side of the transitions to codes (\S+) and (\S+)$} $line -> high low]} {
            dict set found check_codes [list [whole $high $line] [whole $low $line]]
        } elseif {[regexp {^tot: check gate (\S+) width (\S+) ps code (\S+) changed (\S+)$} $line -> index width code changed]} {
            gate_index $index check [llength $checks] $line
            lappend checks [dict create width [number $width $line] code [whole $code $line] changed [flag $changed $line]]
        } elseif {$line eq "tot: done"} {
            set done 1
        } else {
            fail "the bench reports '$line'"
        }
    }
    if {!$done} {
        fail "the log has no line 'tot: done', so the bench did not finish"
    }
    if {$declared < 0} {
        fail "the log has no long gate"
    }
    if {$declared != [llength $edges]} {
        fail "the long gate declares $declared edges and lists [llength $edges]"
    }
    if {[llength $counted] != 5} {
        fail "the long gate checks the toggles of [llength $counted] bits, not 5"
    }
    if {[llength $sweep] == 0} {
        fail "the log has no sweep gates"
    }
    if {[llength $checks] == 0} {
        fail "the log has no check gates"
    }
    dict set found edges $edges
    dict set found sweep $sweep
    dict set found checks $checks
    dict set found coarse $coarse
    dict set found counted $counted
    return $found
}

# Place a code change between the widest gate below it and the narrowest
# gate at or above it, among the two coarse gates that the deck found
# around it and the gates that bisect it
proc ::illtoc::tot::change {sweep target coarse} {
    set low {}
    set high {}
    set index 0
    foreach gate $sweep {
        set counted [expr {$index in $coarse || ([dict get $gate kind] eq "bisect" && [dict get $gate target] == $target)}]
        incr index
        if {!$counted} {
            continue
        }
        set width [dict get $gate width]
        if {[dict get $gate code] < $target} {
            if {$low eq "" || $width > $low} {
                set low $width
            }
        } elseif {$high eq "" || $width < $high} {
            set high $width
        }
    }
    if {$low eq "" || $high eq ""} {
        fail "the sweep does not cross the change to code $target"
    }
    return [list $low $high]
}

# Fit y = a + b x by least squares and return {a b}
proc ::illtoc::tot::line {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        fail "a line needs three points or more, and has $count"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Largest magnitude of a list
proc ::illtoc::tot::largest {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# Code that a gate of a pin width leaves, from the transitions
proc ::illtoc::tot::expected {transitions width} {
    set code 0
    foreach at $transitions {
        if {$at < $width} {
            incr code
        }
    }
    return [expr {$code % $::illtoc::tot::codes}]
}

# Figures of a read log, as an ordered dict of name and value
proc ::illtoc::tot::figures {found} {
    variable shortest
    variable longest
    variable bracket_limit
    variable check_margin
    variable codes
    set edges [dict get $found edges]
    set sweep [dict get $found sweep]

    # Stop latency of each parity from its bisected code change
    set targets {}
    foreach gate $sweep {
        if {[dict get $gate kind] eq "bisect" && [dict get $gate target] ni $targets} {
            lappend targets [dict get $gate target]
        }
    }
    set parities [lsort [lmap target $targets {expr {$target % 2}}]]
    if {$parities ne {0 1}} {
        fail "the sweep bisects the changes to codes [join $targets {, }], not one even and one odd code"
    }
    set widest 0.0
    foreach target $targets {
        if {$target < 1 || $target > [llength $edges]} {
            fail "the sweep bisects the change to code $target, and the long gate has no edge $target"
        }
        if {![dict exists $found coarse $target]} {
            fail "the log does not say which coarse gates bracket the change to code $target"
        }
        lassign [change $sweep $target [dict get $found coarse $target]] low high
        set bracket [expr {$high - $low}]
        if {abs($bracket) >= $bracket_limit} {
            fail "the change to code $target lies between [format %.2f $low] and [format %.2f $high] ps, not within $bracket_limit ps"
        }
        if {abs($bracket) > $widest} {
            set widest [expr {abs($bracket)}]
        }
        set latency([expr {$target % 2}]) [expr {($low + $high) / 2 - [lindex $edges $target-1]}]
    }

    # Transitions against the pin width, code k from edge k
    set transitions {}
    set rank 0
    foreach at $edges {
        incr rank
        lappend transitions [expr {$at + $latency([expr {$rank % 2}])}]
    }
    if {[lindex $transitions end] <= $longest} {
        fail "the last transition lies at [format %.1f [lindex $transitions end]] ps, so the long gate does not reach $longest ps"
    }
    set ranks {}
    set widths {}
    set rank 0
    foreach at $transitions {
        incr rank
        if {$at >= $shortest && $at <= $longest} {
            lappend ranks $rank
            lappend widths $at
        }
    }
    lassign [line $ranks $widths] offset lsb
    if {$lsb <= 0} {
        fail "the fitted LSB is $lsb ps"
    }

    # INL against the best-fit line and DNL between neighbours, in LSB
    set inl {}
    foreach rank $ranks at $widths {
        lappend inl [expr {($at - $offset - $lsb * $rank) / $lsb}]
    }
    set dnl {}
    foreach before [lrange $widths 0 end-1] after [lrange $widths 1 end] {
        lappend dnl [expr {($after - $before) / $lsb - 1}]
    }

    # Sweep gates whose code is not a neighbour of the nearest transition
    set stop_errors 0
    foreach gate $sweep {
        set width [dict get $gate width]
        set nearest 1
        set rank 0
        foreach at $transitions {
            incr rank
            if {abs($at - $width) < abs([lindex $transitions $nearest-1] - $width)} {
                set nearest $rank
            }
        }
        set code [dict get $gate code]
        set neighbours [list [expr {($nearest - 1) % $codes}] [expr {$nearest % $codes}]]
        if {$code ni $neighbours || [dict get $gate changed]} {
            incr stop_errors
        }
    }

    # Check gates whose code is not the one the transitions predict
    set check_misses 0
    foreach gate [dict get $found checks] {
        set width [dict get $gate width]
        foreach at $transitions {
            if {abs($at - $width) < $check_margin * $lsb} {
                fail "a check gate of [format %.1f $width] ps ends within $check_margin LSB of a transition"
            }
        }
        if {[dict get $gate code] != [expected $transitions $width] || [dict get $gate changed]} {
            incr check_misses
        }
    }

    # Windows of the long gate in which a bit toggles other than once
    set count_misses 0
    foreach wrong [dict get $found counted] {
        incr count_misses $wrong
    }

    return [dict create \
        inl_lsb [largest $inl] \
        dnl_lsb [largest $dnl] \
        first_edge_periods [expr {[lindex $edges 0] / $lsb}] \
        stop_errors $stop_errors \
        check_misses $check_misses \
        count_misses $count_misses \
        lsb_ps $lsb \
        transitions [llength $ranks] \
        latency_even_ps $latency(0) \
        latency_odd_ps $latency(1) \
        bracket_ps $widest]
}

# Figures of a bench log, as lines "name = value"
proc ::illtoc::tot::report {text} {
    set lines {}
    dict for {name value} [figures [read_log $text]] {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    return [join $lines \n]
}

package provide illtoc::tot 0.1
