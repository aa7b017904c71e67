# Topology study measurements

package require illtoc::ring
package require illtoc::pool

namespace eval ::study {
    variable folder build/study/runs

    # Coarse VCTRL grid of the null search (V), and its resolution
    variable grid {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00}
    variable resolution 0.005

    # Temperatures and supplies of the spread and supply figures
    variable cold -20
    variable hot 80
    variable temps {-20 0 20 27 40 60 80}
    variable supplies {1.08 1.14 1.2 1.26 1.32}

    # Trim target and tolerance
    variable target 1e9
    variable trim_tolerance 0.002
    variable trim_runs 4
}

proc ::study::say {text} {
    puts "study: $text"
    flush stdout
}

# Tcl dict of a study file, without its comment lines
proc ::study::read_dict {path} {
    if {![file readable $path]} {
        return -code error "no file $path"
    }
    set channel [open $path r]
    set body {}
    foreach line [split [read $channel] \n] {
        if {![string match "#*" [string trimleft $line]]} {
            append body $line \n
        }
    }
    close $channel
    if {[catch {dict size $body}]} {
        return -code error "$path is not a Tcl dict"
    }
    return $body
}

# Name of a run, with the commit it ran on and whether the sources
# that make its figures differed from that commit
proc ::study::run_name {command args} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set sources [list illtoc layout xschem study/attempts {*}[glob study/*.tcl] {*}$args]
    if {[string trim [exec git status --porcelain -- {*}$sources]] ne ""} {
        append commit " with uncommitted changes"
    }
    return "$command on $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
}

proc ::study::volts {value} {
    return [format %.3f $value]
}

# Run one batch of points for every candidate. points is a list of
# {candidate key point}, the result a dict from candidate and key to the
# typed frequency merged with the deck's other values, or to {state error}.
proc ::study::batch {candidates points label} {
    variable folder
    set jobs {}
    foreach entry $points {
        lassign $entry name key point
        set sizing [dict get $candidates $name sizing]
        lappend jobs [dict create name [list $name $key] \
            folder [file join $folder $name [string map {" " _} $key]] \
            deck [::illtoc::ring::deck $sizing $point] \
            expect [::illtoc::ring::names $point]]
    }
    set started [clock milliseconds]
    set results [::illtoc::pool::run $jobs]
    say "$label: [llength $jobs] runs in [expr {([clock milliseconds] - $started) / 1000}] s"
    set outcome [dict create]
    dict for {job result} $results {
        lassign $job name key
        lassign $result status values
        if {$status ne "ok"} {
            say "$name $key failed: $values"
            dict set outcome $name $key [dict create state error message $values]
            continue
        }
        if {[catch {::illtoc::ngspice::frequency $values ring} typed]} {
            say "$name $key failed: $typed"
            dict set outcome $name $key [dict create state error message $typed]
            continue
        }
        dict set outcome $name $key [dict merge $values $typed]
    }
    return $outcome
}

proc ::study::running {result} {
    return [expr {[dict get $result state] eq "oscillating"}]
}

# Temperature drift of one VCTRL point: f(hot) / f(cold) - 1
proc ::study::drift {results name volts} {
    set cold [dict get $results $name [list cold $volts]]
    set hot [dict get $results $name [list hot $volts]]
    if {![running $cold] || ![running $hot]} {
        return ""
    }
    return [expr {[dict get $hot hz] / [dict get $cold hz] - 1}]
}

proc ::study::null_points {names volts_of} {
    variable cold
    variable hot
    set points {}
    foreach name $names {
        foreach volts [dict get $volts_of $name] {
            foreach {label temp} [list cold $cold hot $hot] {
                lappend points [list $name [list $label $volts] \
                    [dict create corner tt vdd 1.2 temp $temp vctrl $volts]]
            }
        }
    }
    return $points
}

# First step of a VCTRL grid where the drift falls through zero, as
# {low drift high drift}, or an empty list. points are {volts drift} in
# rising VCTRL, and a point where a temperature stalled has an empty
# drift, so it ends no bracket.
proc ::study::bracket {points} {
    set previous {}
    foreach point $points {
        lassign $point volts value
        if {$value ne "" && ![string is double -strict $value]} {
            return -code error "drift '$value' at $volts V is not a number"
        }
        if {$value ne "" && [llength $previous] == 2 && [lindex $previous 1] > 0 && $value <= 0} {
            return [list {*}$previous $volts $value]
        }
        set previous [expr {$value eq "" ? {} : $point}]
    }
    return {}
}

# Middle of a bracket on the resolution grid, or an empty string once
# the bracket is one grid step wide
proc ::study::middle {bracket} {
    variable resolution
    lassign $bracket low - high -
    if {$high - $low <= $resolution * 1.5} {
        return ""
    }
    return [volts [expr {round(($low + $high) / 2 / $resolution) * $resolution}]]
}

# Bracket kept on the side where the drift still changes sign
proc ::study::narrow {bracket middle value} {
    lassign $bracket low low_value high high_value
    if {![string is double -strict $value]} {
        return -code error "drift '$value' at $middle V is not a number"
    }
    if {$middle <= $low || $middle >= $high} {
        return -code error "$middle V is not inside the bracket $low to $high V"
    }
    if {$value > 0} {
        return [list $middle $value $high $high_value]
    }
    return [list $low $low_value $middle $value]
}

# Null of a final bracket, the end with the smaller drift, and the
# crossing interpolated between the ends
proc ::study::null_of {bracket} {
    lassign $bracket low low_value high high_value
    if {!($low_value > 0 && $high_value <= 0)} {
        return -code error "drifts $low_value and $high_value do not bracket a null"
    }
    set null [expr {abs($low_value) <= abs($high_value) ? $low : $high}]
    set crossing [expr {$low + ($high - $low) * $low_value / ($low_value - $high_value)}]
    return [list [volts $null] [format %.4f $crossing]]
}

# Spread of frequencies over a reference, (max - min) / reference in %
proc ::study::spread {values reference} {
    if {[llength $values] < 2} {
        return -code error "a spread needs two frequencies or more, not [llength $values]"
    }
    foreach value [concat $values [list $reference]] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "frequency '$value' is not a positive number"
        }
    }
    return [format %.2f [expr {100 * ([max $values] - [min $values]) / $reference}]]
}

# The two trim points nearest the target frequency, nearest first. A trim
# point is {vctrl f ...}.
proc ::study::nearest {trims target} {
    if {[llength $trims] < 2} {
        return -code error "an interpolation needs two trim points, not [llength $trims]"
    }
    set ranked [lsort -real -index 0 [lmap trim $trims {list [expr {abs([lindex $trim 1] / $target - 1)}] $trim}]]
    return [list [lindex $ranked 0 1] [lindex $ranked 1 1]]
}

# Temperature null of every candidate, to the resolution. The drift falls
# through zero as VCTRL rises past the null, and only a bracket where both
# temperatures oscillate at both ends is used.
proc ::study::nulls {candidates} {
    variable grid
    variable resolution
    set names [dict keys $candidates]

    # Run the coarse grid
    set volts_of [dict create]
    foreach name $names {
        dict set volts_of $name $grid
    }
    set results [batch $candidates [null_points $names $volts_of] "null grid"]
    set brackets [dict create]
    foreach name $names {
        set points [lmap volts $grid {list $volts [drift $results $name $volts]}]
        set bracket [bracket $points]
        if {[llength $bracket] == 0} {
            say "$name: no temperature null between [lindex $grid 0] and [lindex $grid end] V"
        } else {
            dict set brackets $name $bracket
        }
    }

    # Bisect each bracket on the resolution grid
    while 1 {
        set volts_of [dict create]
        dict for {name bracket} $brackets {
            set middle [middle $bracket]
            if {$middle ne ""} {
                dict set volts_of $name [list $middle]
            }
        }
        if {[dict size $volts_of] == 0} break
        set step [batch $candidates [null_points [dict keys $volts_of] $volts_of] "null bisection"]
        dict for {name list} $volts_of {
            set middle [lindex $list 0]
            set value [drift $step $name $middle]
            if {$value eq ""} {
                say "$name: a temperature stalls at $middle V inside the bracket"
                dict unset brackets $name
            } else {
                dict set brackets $name [narrow [dict get $brackets $name] $middle $value]
            }
        }
    }

    # Keep the end nearer the crossing and the interpolated crossing
    set nulls [dict create]
    dict for {name bracket} $brackets {
        lassign $bracket low low_value high high_value
        lassign [null_of $bracket] null crossing
        dict set nulls $name [dict create vctrl $null crossing $crossing  bracket [list [volts $low] [volts $high]] drift [list $low_value $high_value]]
        say "$name: null at $null V (crossing $crossing V)"
    }
    return $nulls
}

# Replica margin of every candidate at tt, 1.08 V, 27 C and its null, as
# drain-source minus saturation voltage (V), or a reason it has none
proc ::study::replicas {candidates nulls} {
    variable folder
    set jobs {}
    dict for {name null} $nulls {
        set point [dict create corner tt vdd 1.08 temp 27 vctrl [dict get $null vctrl]]
        lappend jobs [dict create name $name folder [file join $folder $name replica] \
            deck [::illtoc::ring::replica_deck [dict get $candidates $name sizing] $point] \
            expect [::illtoc::ring::replica_names]]
    }
    set results [::illtoc::pool::run $jobs]
    set margins [dict create]
    dict for {name result} $results {
        lassign $result status values
        if {$status ne "ok"} {
            say "$name replica failed: $values"
            dict set margins $name "failed"
            continue
        }
        dict set margins $name [format %.3f [expr {[dict get $values replica_vds] - [dict get $values replica_vdss]}]]
    }
    return $margins
}

# Figures of every candidate at its null
proc ::study::figures {candidates nulls} {
    variable temps
    variable supplies
    variable cold
    variable hot
    variable target

    # Points at the null, the reach and the low end
    set points {}
    dict for {name null} $nulls {
        set volts [dict get $null vctrl]
        foreach temp $temps {
            set point [dict create corner tt vdd 1.2 temp $temp vctrl $volts]
            if {$temp == 27} {
                dict set point current 1
                dict set point counter 1
            }
            lappend points [list $name [list temp $temp] $point]
        }
        foreach vdd $supplies {
            if {$vdd == 1.2} continue
            set point [dict create corner tt vdd $vdd temp 27 vctrl $volts]
            lappend points [list $name [list vdd $vdd] $point]
        }
        foreach temp [list $hot $cold] {
            lappend points [list $name [list reach $temp] [dict create corner ss vdd 1.08 temp $temp vctrl 1.2]]
        }
        lappend points [list $name low [dict create corner ff vdd 1.32 temp $cold vctrl 0.3]]
        lappend points [list $name [list trim 0] \
            [dict create corner tt vdd 1.2 temp 27 vctrl [volts [expr {$volts + 0.02}]] current 1 counter 1]]
    }
    set results [batch $candidates $points "figures at the null"]
    set margins [replicas $candidates $nulls]

    set figures [dict create]
    dict for {name null} $nulls {
        set run [dict get $results $name]
        set entry [dict create null $null]
        set broken 0
        foreach key [dict keys $run] {
            if {[dict get $run $key state] eq "error"} {
                dict set entry error "$key: [dict get $run $key message]"
                set broken 1
            }
        }
        if {$broken} {
            dict set figures $name $entry
            continue
        }

        # Spread over temperature
        set reference [dict get $run {temp 27}]
        set values {}
        foreach temp $temps {
            lappend values [::illtoc::ngspice::hz [dict get $run [list temp $temp]]]
        }
        set f27 [::illtoc::ngspice::hz $reference]
        dict set entry f_null_ghz [format %.4f [expr {$f27 / 1e9}]]
        dict set entry spread_pct [spread $values $f27]
        dict set entry temps $values

        # Change over the supply
        set values {}
        foreach vdd $supplies {
            set key [expr {$vdd == 1.2 ? {temp 27} : [list vdd $vdd]}]
            lappend values [::illtoc::ngspice::hz [dict get $run $key]]
        }
        dict set entry supply_pct [spread $values $f27]
        dict set entry supply_signed_pct [format %+.2f [expr {100 * ([lindex $values end] - [lindex $values 0]) / $f27}]]
        dict set entry supplies $values
        dict set entry replica_margin_v [dict get $margins $name]

        # Reach and the low end
        foreach temp [list $hot $cold] {
            set reach [dict get $run [list reach $temp]]
            if {[running $reach]} {
                dict set entry reach_$temp [format %.3f [expr {[dict get $reach hz] / $f27}]]
            } else {
                dict set entry reach_$temp "stalled"
            }
        }
        set low [dict get $run low]
        if {[running $low]} {
            dict set entry f_low_ghz [format %.4f [expr {[dict get $low hz] / 1e9}]]
        } else {
            dict set entry f_low_ghz [format "below %.3f" [expr {[dict get $low below] / 1e9}]]
        }

        # Trim points so far
        set above [volts [expr {[dict get $null vctrl] + 0.02}]]
        dict set entry trims [list [trim_point [dict get $null vctrl] $reference] [trim_point $above [dict get $run {trim 0}]]]
        dict set figures $name $entry
    }
    return [trim $candidates $figures]
}

# Trim point {vctrl f ring bias buffer count} of one run
proc ::study::trim_point {volts result} {
    return [list $volts [::illtoc::ngspice::hz $result] \
        [dict get $result ring_ua] [dict get $result bias_ua] [dict get $result buffer_ua] [dict get $result count_ua]]
}

proc ::study::max {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc ::study::min {values} {
    return [tcl::mathfunc::min {*}$values]
}

# Trim each candidate to the target at tt, 1.2 V, 27 C by secant steps,
# then give the currents interpolated to the target between the two
# trim points nearest to it
proc ::study::trim {candidates figures} {
    variable target
    variable trim_runs
    for {set round 1} {$round <= $trim_runs} {incr round} {
        set points {}
        dict for {name entry} $figures {
            if {![dict exists $entry trims]} continue
            set trims [dict get $entry trims]
            if {[trimmed $trims]} continue
            lassign [nearest $trims $target] nearest second
            lassign $nearest v1 f1
            lassign $second v2 f2
            if {$f1 == $f2} {
                say "$name: two trim points at the same frequency leave no slope"
                dict set figures $name trim_error "trim points at [format %.4f $v1] and [format %.4f $v2] V give the same frequency"
                dict unset figures $name trims
                continue
            }
            set volts [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
            if {$volts < 0.3 || $volts > 1.2} {
                say "$name: 1 GHz needs VCTRL [format %.3f $volts] V, outside 0.3 to 1.2 V"
                dict set figures $name trim_error "1 GHz needs VCTRL [format %.3f $volts] V"
                dict unset figures $name trims
                continue
            }
            lappend points [list $name [list trim $round] \
                [dict create corner tt vdd 1.2 temp 27 vctrl [format %.4f $volts] current 1 counter 1]]
        }
        if {[llength $points] == 0} break
        set results [batch $candidates $points "trim round $round"]
        dict for {name runs} $results {
            set result [dict get $runs [list trim $round]]
            if {[dict get $result state] ne "oscillating"} {
                dict set figures $name trim_error "trim round $round: [dict get $result state]"
                dict unset figures $name trims
                continue
            }
            set point [lindex [lsearch -index 0 -inline $points $name] 2]
            set trims [dict get $figures $name trims]
            lappend trims [trim_point [dict get $point vctrl] $result]
            dict set figures $name trims $trims
        }
    }

    # Interpolate the currents to the target
    dict for {name entry} $figures {
        if {![dict exists $entry trims]} continue
        set trims [dict get $entry trims]
        lassign [nearest $trims $target] nearest second
        lassign $nearest v1 f1 ring1 bias1 buffer1 count1
        lassign $second v2 f2 ring2 bias2 buffer2 count2
        set share [expr {$f1 == $f2 ? 0 : ($target - $f1) / ($f2 - $f1)}]
        foreach key {ring bias buffer count} {
            set value [expr {[set ${key}1] + $share * ([set ${key}2] - [set ${key}1])}]
            dict set figures $name ${key}_ua [format %.1f $value]
        }
        dict set figures $name vctrl_1ghz [format %.4f [expr {$v1 + $share * ($v2 - $v1)}]]
        dict set figures $name trim_closest_pct [format %.3f [expr {100 * ($f1 / $target - 1)}]]
    }
    return $figures
}

proc ::study::trimmed {trims} {
    variable target
    variable trim_tolerance
    foreach trim $trims {
        set ratio [expr {[lindex $trim 1] / $target}]
        if {abs($ratio - 1) <= $trim_tolerance} {
            return 1
        }
    }
    return 0
}

# Figures of every candidate at a given VCTRL, for a comparison with
# figures found elsewhere at that voltage
proc ::study::at_vctrl {candidates volts_of} {
    variable cold
    variable hot
    variable supplies
    set points {}
    dict for {name volts} $volts_of {
        lappend points [list $name given_temp_27 [dict create corner tt vdd 1.2 temp 27 vctrl $volts current 1]]
        foreach temp [list $cold $hot] {
            lappend points [list $name given_temp_$temp [dict create corner tt vdd 1.2 temp $temp vctrl $volts]]
        }
        foreach vdd $supplies {
            if {$vdd == 1.2} continue
            lappend points [list $name given_vdd_$vdd [dict create corner tt vdd $vdd temp 27 vctrl $volts]]
        }
        lappend points [list $name given_reach_$hot [dict create corner ss vdd 1.08 temp $hot vctrl 1.2]]
    }
    set results [batch $candidates $points "figures at given VCTRL"]
    set figures [dict create]
    dict for {name runs} $results {
        set broken [dict filter $runs script {key run} {expr {[dict get $run state] ne "oscillating"}}]
        if {[dict size $broken] > 0} {
            dict set figures $name error "[dict keys $broken] did not oscillate or failed"
            continue
        }
        set f27 [dict get $runs given_temp_27 hz]
        set values {}
        foreach vdd $supplies {
            set key [expr {$vdd == 1.2 ? "given_temp_27" : "given_vdd_$vdd"}]
            lappend values [dict get $runs $key hz]
        }
        dict set figures $name [dict create vctrl [dict get $volts_of $name] \
            f_ghz [format %.4f [expr {$f27 / 1e9}]] \
            drift_pct [format %+.2f [expr {100 * ([dict get $runs given_temp_$hot hz] / [dict get $runs given_temp_$cold hz] - 1)}]] \
            supply_signed_pct [format %+.2f [expr {100 * ([lindex $values end] - [lindex $values 0]) / $f27}]] \
            supply_pct [spread $values $f27] \
            current_ua [format %.1f [expr {[dict get $runs given_temp_27 ring_ua] + [dict get $runs given_temp_27 bias_ua] + [dict get $runs given_temp_27 buffer_ua]}]] \
            reach_$hot [format %.3f [expr {[dict get $runs given_reach_$hot hz] / $f27}]]]
    }
    return $figures
}

# Null and figures of every candidate
proc ::study::measure {candidates} {
    set nulls [nulls $candidates]
    set found [dict filter $candidates script {name candidate} {dict exists $nulls $name}]
    set figures [figures $found $nulls]
    dict for {name candidate} $candidates {
        if {![dict exists $figures $name]} {
            dict set figures $name error "no temperature null found"
        }
    }
    return $figures
}

package provide study::measure 0.1
