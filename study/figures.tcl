#!/usr/bin/env tclsh
# Spread and supply change from the printed frequencies

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root illtoc]
source [file join $root study measure.tcl]

namespace eval ::study::figures {
    variable folder build/study/figures

    # Printed over hand may differ from 1 by this much either way
    variable band 0.001

    # Levels of each bench in order, with their labels as the bench's own
    # line for each level gives them, the reference level, and each
    # printed figure with its numerator (span is max - min, ends is last -
    # first)
    variable benches {
        tempco {
            levels {f_m20_ghz f_0_ghz f_20_ghz f_27_ghz f_40_ghz f_60_ghz f_80_ghz}
            labels {{-20 C} {0 C} {20 C} {27 C} {40 C} {60 C} {80 C}}
            echo {tempco: }
            reference f_27_ghz
            figures {spread_pct span}
        }
        supply {
            levels {f_090_ghz f_095_ghz f_100_ghz f_105_ghz f_110_ghz}
            labels {{1.08 V} {1.14 V} {1.2 V} {1.26 V} {1.32 V}}
            echo {supply: VDD }
            reference f_100_ghz
            figures {change_pct span end_to_end_pct ends}
        }
    }

    # Chosen stage in the study's ring (doc/topology_study.md, w35_s075)
    variable study {vctrl 0.610 f_ghz 1.0029 spread_pct 0.73 change_pct 7.23 end_to_end_pct 6.71}
}

proc ::study::figures::say {text} {
    puts "figures: $text"
    flush stdout
}

proc ::study::figures::slurp {path what} {
    if {![file readable $path]} {
        return -code error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Named figures of a run.log, each on exactly one line
proc ::study::figures::read_log {path names} {
    set text [slurp $path "run log"]
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $text]
        if {[llength $found] == 0} {
            return -code error "$path gives no $name"
        } elseif {[llength $found] > 2} {
            return -code error "$path gives $name [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$} $value]} {
            return -code error "$name in $path is '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Terms of a figure's numerator as {high low}
proc ::study::figures::terms {values kind} {
    switch -- $kind {
        span {return [list [tcl::mathfunc::max {*}$values] [tcl::mathfunc::min {*}$values]]}
        ends {return [list [lindex $values end] [lindex $values 0]]}
    }
    return -code error "no figure kind $kind"
}

# Figure in percent of the reference, from frequencies in level order
proc ::study::figures::hand {values reference kind} {
    if {$reference <= 0} {
        return -code error "reference frequency $reference is not positive"
    }
    lassign [terms $values $kind] high low
    return [expr {100.0 * ($high - $low) / $reference}]
}

# Printed over hand, and whether it lies in the band
proc ::study::figures::verdict {printed hand} {
    variable band
    if {$hand == 0} {
        return -code error "hand figure is zero, so printed over hand has no meaning"
    }
    set ratio [expr {$printed / $hand}]
    return [dict create ratio $ratio within [expr {abs($ratio - 1) <= $band}]]
}

# Mistaken figure over hand for each mistake, and whether the band
# catches it
proc ::study::figures::mistakes {values reference kind} {
    set right [hand $values $reference $kind]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    lassign [terms $values $kind] high low
    set figures [dict create \
        swapped [expr {100.0 * ($low - $high) / $reference}] \
        first [hand $values [lindex $values 0] $kind] \
        max [hand $values [tcl::mathfunc::max {*}$values] $kind] \
        mean [hand $values $mean $kind] \
        twice [expr {2 * $right}]]
    set result [dict create]
    dict for {name figure} $figures {
        set check [verdict $figure $right]
        dict set result $name [dict create ratio [dict get $check ratio] caught [expr {![dict get $check within]}]]
    }
    return $result
}

# Levels and checked figures of one bench's run.log
proc ::study::figures::evaluate {path bench} {
    variable benches
    set spec [dict get $benches $bench]
    set levels [dict get $spec levels]
    set names [dict keys [dict get $spec figures]]
    set found [read_log $path [concat $levels $names]]
    set values [lmap level $levels {dict get $found $level}]
    set text [slurp $path "run log"]
    foreach level $levels label [dict get $spec labels] value $values {
        if {$value <= 0} {
            return -code error "$level in $path is $value GHz, not a frequency"
        }

        # Match the level to the bench's own line for it, which has 6 digits
        set pattern "^[dict get $spec echo][string map {. \\.} $label], .*, f (\\S+) GHz$"
        set echoed [regexp -all -inline -line $pattern $text]
        if {[llength $echoed] != 2} {
            return -code error "$path has [expr {[llength $echoed] / 2}] lines for $label, not one"
        }
        set short [lindex $echoed 1]
        if {![string is double -strict $short] || abs($short / $value - 1) > 1e-5} {
            return -code error "$level in $path is $value GHz, but its line for $label gives $short GHz"
        }
    }
    set reference [dict get $found [dict get $spec reference]]
    set result [dict create values $values reference $reference figures {}]
    dict for {name kind} [dict get $spec figures] {
        set printed [dict get $found $name]
        set by_hand [hand $values $reference $kind]
        set check [verdict $printed $by_hand]
        dict set result figures $name [dict merge $check \
            [dict create printed $printed hand $by_hand mistakes [mistakes $values $reference $kind]]]
    }
    return $result
}

# One signoff run at tt, failing on a failed run
proc ::study::figures::simulate {bench schematic out} {
    set command [list signoff sim signoff/ring_timebase.toml $bench --corner tt --out $out]
    if {$schematic} {
        lappend command --schematic
    }
    if {[catch {exec {*}$command >& $out.log} message]} {
        return -code error "signoff sim $bench failed ($message), see $out.log"
    }
    return [file join $out spec $bench tt run.log]
}

# Labels of the highest and lowest level
proc ::study::figures::extremes {labels values} {
    set high [lindex $labels [lsearch -exact $values [tcl::mathfunc::max {*}$values]]]
    set low [lindex $labels [lsearch -exact $values [tcl::mathfunc::min {*}$values]]]
    return "highest at $high and lowest at $low"
}

# Report of every run, the count of printed figures outside the band last
proc ::study::figures::report {run folders results vctrl} {
    variable benches
    variable band
    variable study
    set failed 0
    set lines [list "<!-- Generated by $run. Do not edit. -->" ""]
    lappend lines "The temperature spread and the supply change of ring_timebase are printed by benches/tempco.sp and benches/supply.sp, at tt and the record's Vctrl. Each printed figure below is computed again, as a hand calculation would be, from the frequencies that the same run.log prints, and printed over hand must lie within [expr {$band * 100}] % of 1. Every printed frequency also agrees, to the 6 digits given there, with the bench's own line for its level, which names the temperature or the VDD that the transient ran at. The mistake columns give the ratio that a bench would show had it swapped max and min (for end_to_end_pct, the two ends), taken the figure against the first level (-20 C or 1.08 V), the max or the mean of the levels instead of 27 C or 1.2 V, or doubled it. A mistake marked NOT caught gives a figure inside the band at this point, so this check does not catch it here."
    lappend lines "" "| Figure | netlist | run | printed (%) | hand (%) | printed / hand | in band | swapped | against -20 C or 1.08 V | against max | against mean | twice |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set phrases {swapped "with max and min swapped" first "against the first level" max "against the max"
        mean "against the mean" twice doubled}
    set missed {}
    foreach view {extracted schematic} {
        foreach bench {tempco supply} {
            dict for {name check} [dict get $results $bench $view figures] {
                set within [dict get $check within]
                incr failed [expr {!$within}]
                set row [list $name $view [dict get $folders $bench $view] \
                    [format %.4f [dict get $check printed]] [format %.4f [dict get $check hand]] \
                    [format %.9f [dict get $check ratio]] [expr {$within ? "yes" : "NO"}]]
                dict for {mistake verdict} [dict get $check mistakes] {
                    set ratio [format %.5f [dict get $verdict ratio]]
                    if {[dict get $verdict caught]} {
                        lappend row "$ratio, caught"
                    } else {
                        lappend row "$ratio, NOT caught"
                        lappend missed "$name [dict get $phrases $mistake] on the $view block (ratio $ratio)"
                    }
                }
                lappend lines "| [join $row { | }] |"
            }
        }
    }
    if {[llength $missed] > 0} {
        lappend lines "" "The band does not catch these mistakes here, so a bench that made one of them would pass this check: [join $missed {, }]. A ratio of exactly 1 means that the reference level is itself the level that the mistake takes."
    }

    # Compare with the study and the schematic block
    lappend lines "" "## Against the study and the schematic block" ""
    lappend lines [format "The study measured the chosen stage (w35_s075 of attempt 5) in its own ring deck on extracted stages, at its null of %.3f V (doc/topology_study.md). The benches run at the record's Vctrl of %.3f V. The block columns are the printed figures of the runs above." \
        [dict get $study vctrl] $vctrl]
    lappend lines "" "| Figure | study | schematic block | extracted block |" "|---|---|---|---|"
    foreach {bench name} {tempco spread_pct supply change_pct supply end_to_end_pct} {
        lappend lines [format "| %s (%%) | %.2f | %.2f | %.2f |" $name [dict get $study $name] \
            [dict get $results $bench schematic figures $name printed] [dict get $results $bench extracted figures $name printed]]
    }
    set nominal [lmap view {schematic extracted} {dict get $results tempco $view reference}]
    lappend lines [format "| f at 27 C, 1.2 V (GHz) | %.4f | %.4f | %.4f |" [dict get $study f_ghz] {*}$nominal]
    foreach bench {tempco supply} what {temperature supply} {
        set schematic [dict get $results $bench schematic values]
        set extracted [dict get $results $bench extracted values]
        set labels [dict get $benches $bench labels]
        set ratios [lmap low $schematic high $extracted {expr {$high / $low}}]
        set low [tcl::mathfunc::min {*}$ratios]
        set high [tcl::mathfunc::max {*}$ratios]
        lappend lines "" "| Level | schematic block (GHz) | extracted block (GHz) | extracted / schematic |" "|---|---|---|---|"
        foreach label $labels left $schematic right $extracted ratio $ratios {
            lappend lines [format "| %s | %.6f | %.6f | %.5f |" $label $left $right $ratio]
        }
        lappend lines ""
        lappend lines [format "Across %s, the extracted block runs at %.2f to %.2f %% of the schematic block's frequency, a share that moves by %.2f points from level to level. The schematic block is %s, the extracted block %s." \
            $what [expr {100 * $low}] [expr {100 * $high}] [expr {100 * ($high - $low)}] \
            [extremes $labels $schematic] [extremes $labels $extracted]]
    }
    set drifts [lmap view {extracted schematic} {
        set values [dict get $results tempco $view values]
        format %+.2f [expr {100 * ([lindex $values end] / [lindex $values 0] - 1)}]
    }]
    lappend lines "" [format "The study puts its null where f(80 C) / f(-20 C) - 1 falls through zero, on a 5 mV grid. At the record's Vctrl it is %s %% on the extracted block and %s %% on the schematic block, and the extracted block runs %.1f %% faster at 27 C than the study's ring. The study's ring sits at its null there. These runs do not show where the extracted block's own null lies." \
        {*}$drifts [expr {100 * ([lindex $nominal 1] / [dict get $study f_ghz] - 1)}]]
    set shared [list [dict get $results tempco extracted reference] [dict get $results supply extracted reference]]
    lappend lines "" [format "The tempco and supply runs of the extracted block share tt, 27 C and 1.2 V, and give %.7f and %.7f GHz there, %.1f ppm apart." \
        {*}$shared [expr {1e6 * abs([lindex $shared 1] / [lindex $shared 0] - 1)}]]
    lappend lines "" "Note that doc/ring_timebase.md, from a scratch run on a48b1b9, finds the schematic block still settling for about 10 ns after GATE, close to the 12 ns after GATE at which the benches open their window, so the schematic column can hold a little of that settling."
    lappend lines "" "Scaling every level by one factor would leave each figure unchanged, so only the movement of that share from level to level separates the extracted block's figures from the schematic block's. These runs do not show which part of the extracted netlist makes it move."
    return [list $lines $failed]
}

proc ::study::figures::main {} {
    variable folder
    file delete -force $folder
    file mkdir $folder
    set run [::study::run_name study/figures.tcl benches signoff]
    say "run $run"

    # Run each bench on both netlists
    set folders [dict create]
    set results [dict create]
    foreach view {extracted schematic} {
        foreach bench {tempco supply} {
            set out [file join $folder [expr {$view eq "extracted" ? $bench : "${bench}_schematic"}]]
            say "running $bench on the $view block at tt, about 90 s"
            set log [simulate $bench [expr {$view eq "schematic"}] $out]
            dict set folders $bench $view $out
            dict set results $bench $view [evaluate $log $bench]
            dict for {name check} [dict get $results $bench $view figures] {
                say [format "%s %s: printed %.6f %%, hand %.6f %%, ratio %.7f" $view $name \
                    [dict get $check printed] [dict get $check hand] [dict get $check ratio]]
            }
        }
    }

    # Write the report
    if {![regexp -line {^\.param vctrl=(\S+)$} [slurp build/sizing/ring_timebase.spice "bench parameters"] -> vctrl]} {
        return -code error "build/sizing/ring_timebase.spice sets no vctrl"
    }
    lassign [report $run $folders $results $vctrl] lines failed
    file mkdir study/results
    set channel [open study/results/figures.md w]
    puts $channel [join $lines \n]
    close $channel
    say "wrote study/results/figures.md"
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {::study::figures::main} outcome]} {
        puts stderr "figures: $outcome"
        exit 1
    }
    if {$outcome > 0} {
        puts stderr "figures: $outcome printed figures lie outside the band"
    }
    exit [expr {$outcome > 0}]
}
