# Model comparison

package require illtoc::delay
package require illtoc::fit
package require illtoc::ngspice
package require illtoc::pool
package require illtoc::record
package require illtoc::ring

namespace eval ::illtoc::compare {
    variable corners {tt ss ff}
    variable stages {3 5 7 9}
    variable widths {1e-6 3e-6 5e-6}
    variable ratio 2.0
    variable length 0.13e-6
    variable vdd 1.2
    variable temp 27

    # Transient of each ring, and the window its frequency is taken over (s)
    variable step 2e-12
    variable stop 6e-9
    variable from 2e-9

    # Change of a frequency that halving the step may cause
    variable step_limit 0.001

    # The specification's mark on the short-channel model, its stretch,
    # and the corner it binds at
    variable mark 0.10
    variable stretch 0.03
    variable bound tt

    # Supplies of the starved ring's change, and its reach point at ss
    variable supplies {1.08 1.14 1.2 1.26 1.32}
    variable reach_vdd 1.08
    variable reach_vctrl 1.2
}

proc ::illtoc::compare::fail {message} {
    return -code error -errorcode {ILLTOC COMPARE} "compare: $message"
}

# Points of the comparison, each a dict of corner, stages and wn (m)
proc ::illtoc::compare::points {} {
    variable corners
    variable stages
    variable widths
    set result {}
    foreach corner $corners {
        foreach count $stages {
            foreach wn $widths {
                lappend result [dict create corner $corner stages $count wn $wn]
            }
        }
    }
    return $result
}

# Name of a point, such as tt-n3-w1
proc ::illtoc::compare::name {point} {
    return [format %s-n%d-w%s [dict get $point corner] [dict get $point stages] \
        [string trimright [string trimright [format %.3f [expr {[dict get $point wn] * 1e6}]] 0] .]]
}

# Deck of one point at a maximum step (s)
proc ::illtoc::compare::deck {point step} {
    variable ratio
    variable length
    variable vdd
    variable temp
    variable stop
    variable from
    return [::illtoc::ring::plain_deck [dict merge $point [dict create vdd $vdd temp $temp a $ratio \
        length $length step $step stop $stop from $from]]]
}

# Predictions of every model at a point (Hz)
proc ::illtoc::compare::predict {fit point} {
    variable ratio
    variable length
    variable vdd
    set stage [::illtoc::delay::stage [dict get $point wn] $ratio $length]
    set result [dict create]
    foreach model $::illtoc::delay::models {
        dict set result $model [::illtoc::delay::plain $model $fit $stage [dict get $point stages] $vdd]
    }
    return $result
}

# Row of a point from the values of its run: the simulated frequency as a
# typed result, and each model's prediction
proc ::illtoc::compare::row {point values fit} {
    set result [::illtoc::ngspice::frequency $values ring]
    set row [dict merge $point [dict create state [dict get $result state]]]
    if {[dict get $result state] eq "oscillating"} {
        dict set row hz [dict get $result hz]
    } else {
        dict set row hz [dict get $result below]
    }
    dict set row models [predict $fit $point]
    return $row
}

# Error of a model at a row, predicted over simulated less 1. A ring that
# did not oscillate has no error.
proc ::illtoc::compare::deviation {row model} {
    if {[dict get $row state] ne "oscillating"} {
        fail "[name $row] did not oscillate, so it has no error"
    }
    return [expr {[dict get $row models $model] / [dict get $row hz] - 1.0}]
}

# Standing of a row against the mark on the short-channel model: within,
# past or stalled, and whether it meets the stretch
proc ::illtoc::compare::standing {row} {
    variable mark
    variable stretch
    if {[dict get $row state] ne "oscillating"} {
        return {stalled 0}
    }
    set size [expr {abs([deviation $row short])}]
    return [list [expr {$size <= $mark ? "within" : "past"}] [expr {$size <= $stretch}]]
}

# Row of a corner with the largest error of a model. A ring that did not
# oscillate counts before any error.
proc ::illtoc::compare::worst {rows corner model} {
    set best {}
    set size -1.0
    foreach row $rows {
        if {[dict get $row corner] ne $corner} continue
        if {[dict get $row state] ne "oscillating"} {
            return $row
        }
        set here [expr {abs([deviation $row $model])}]
        if {$here > $size} {
            set size $here
            set best $row
        }
    }
    if {$best eq ""} {
        fail "no point at $corner"
    }
    return $best
}

# Slowest and fastest rings that oscillated
proc ::illtoc::compare::extremes {rows} {
    set slowest {}
    set fastest {}
    foreach row $rows {
        if {[dict get $row state] ne "oscillating"} continue
        if {$slowest eq "" || [dict get $row hz] < [dict get $slowest hz]} {
            set slowest $row
        }
        if {$fastest eq "" || [dict get $row hz] > [dict get $fastest hz]} {
            set fastest $row
        }
    }
    if {$slowest eq ""} {
        fail "no ring oscillated"
    }
    return [list $slowest $fastest]
}

# Job of one point at a step
proc ::illtoc::compare::job {folder point step} {
    return [dict create name [name $point] folder [file join $folder [name $point]] \
        deck [deck $point $step] expect [::illtoc::ngspice::edge_names ring]]
}

# Run every point on the job pool, then the slowest and fastest again at
# half and twice the step. Returns the rows and the step check, a list of
# {name hz half double}. fits is a dict from corner to a read fit. A run
# that ngspice did not finish, or a half step that moves a frequency past
# its limit, stops the comparison.
proc ::illtoc::compare::run {folder fits} {
    variable step
    variable step_limit
    set jobs {}
    foreach point [points] {
        if {![dict exists $fits [dict get $point corner]]} {
            fail "no fit of [dict get $point corner]"
        }
        lappend jobs [job [file join $folder runs] $point $step]
    }
    puts "compare: [llength $jobs] plain rings on the job pool"
    flush stdout
    set results [::illtoc::pool::run $jobs]
    set rows {}
    foreach point [points] {
        set values [::illtoc::pool::values $results [name $point]]
        lappend rows [row $point $values [dict get $fits [dict get $point corner]]]
    }

    # Check the step at the slowest and fastest ring, at half and twice it
    set jobs {}
    foreach row [extremes $rows] {
        foreach {label size} [list half [expr {$step / 2.0}] double [expr {$step * 2.0}]] {
            set point [dict filter $row key corner stages wn]
            set entry [job [file join $folder $label] $point $size]
            dict set entry name [list $label [name $point]]
            lappend jobs $entry
        }
    }
    puts "compare: the slowest and fastest rings again at half and twice the step"
    flush stdout
    set results [::illtoc::pool::run $jobs]
    set checks {}
    foreach row [extremes $rows] {
        set check [list [name $row] [dict get $row hz]]
        foreach label {half double} {
            set values [::illtoc::pool::values $results [list $label [name $row]]]
            lappend check [::illtoc::ngspice::hz [::illtoc::ngspice::frequency $values ring]]
        }
        set change [expr {[lindex $check 2] / [dict get $row hz] - 1.0}]
        if {abs($change) >= $step_limit} {
            fail [format "halving the %g ps step moves %s by %+.3f %%, past %g %%" [expr {$step * 1e12}] [name $row] \
                [expr {100 * $change}] [expr {100 * $step_limit}]]
        }
        lappend checks $check
    }
    return [list $rows $checks]
}

# Text of the results file that the mark's test reads
proc ::illtoc::compare::results_text {rows run} {
    set lines [list "# Model comparison, written by illtoc/compare.tcl, $run. Do not edit." \
        "# point CORNER N WN_M STATE HZ (an upper bound where stalled) then each model's Hz"]
    foreach row $rows {
        set line [format "point %s %d %.6g %s %.8g" [dict get $row corner] [dict get $row stages] \
            [dict get $row wn] [dict get $row state] [dict get $row hz]]
        foreach model $::illtoc::delay::models {
            append line [format " %s %.8g" $model [dict get $row models $model]]
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# Read a results file back into rows. Every point must be there once,
# and a line that does not read stops the reader.
proc ::illtoc::compare::read_results {path} {
    if {![file readable $path]} {
        fail "no results file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set number 0
    set found [dict create]
    set pattern {^point (\S+) (\S+) (\S+) (oscillating|stalled) (\S+)((?: \S+ \S+)*)$}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp $pattern $line -> corner stages wn state hz tail]} {
            fail "$path line $number: '$line' does not read as a point"
        }
        foreach value [list $stages $wn $hz] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path line $number: '$value' is not a positive number"
            }
        }
        set models [dict create]
        foreach {model value} [string trim $tail] {
            if {$model ni $::illtoc::delay::models || [dict exists $models $model]} {
                fail "$path line $number: '$model' is not one model of $::illtoc::delay::models"
            }
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path line $number: $model gives '$value', not a positive number"
            }
            dict set models $model $value
        }
        if {[dict size $models] != [llength $::illtoc::delay::models]} {
            fail "$path line $number: not every model is given"
        }
        set row [dict create corner $corner stages $stages wn $wn state $state hz $hz models $models]
        set key [name $row]
        if {[dict exists $found $key]} {
            fail "$path line $number: $key is given twice"
        }
        dict set found $key $row
    }
    set rows {}
    foreach point [points] {
        set key [name $point]
        if {![dict exists $found $key]} {
            fail "$path: no point $key"
        }
        lappend rows [dict get $found $key]
        dict unset found $key
    }
    if {[dict size $found] > 0} {
        fail "$path: [lindex [dict keys $found] 0] is not a point of the comparison"
    }
    return $rows
}

proc ::illtoc::compare::percent {value} {
    return [format %+.2f [expr {100.0 * $value}]]
}

# Spread of frequencies over a reference, (max - min) / reference
proc ::illtoc::compare::spread {values reference} {
    if {[llength $values] < 2} {
        fail "a spread needs two frequencies or more, not [llength $values]"
    }
    foreach value [concat $values [list $reference]] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "frequency '$value' is not a positive number"
        }
    }
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $reference}]
}

# Input capacitance (F) of the tap buffer's sg13g2_inv_1, from the kit's
# cell netlist and the fit's gate capacitances
proc ::illtoc::compare::tap_load {fit} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set path [file join $::env(PDK_ROOT) $::illtoc::record::kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {
        fail "the kit's cell netlist $path is not there"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set start [string first ".subckt sg13g2_inv_1 " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        fail "no sg13g2_inv_1 in $path"
    }
    set body [string range $text $start $end]
    set total 0.0
    set count 0
    foreach line [split $body \n] {
        if {![regexp {^X\S+ \S+ A \S+ \S+ (sg13_lv_[np]mos) w=(\S+) l=(\S+)} $line -> model width length]} continue
        set width [expr {[string map {u e-6 n e-9} $width]}]
        set length [string map {u e-6 n e-9} $length]
        set total [expr {$total + $width * [::illtoc::delay::parameter $fit $model [::illtoc::delay::microns $length] c_gate]}]
        incr count
    }
    if {$count != 2} {
        fail "sg13g2_inv_1 in $path has $count gates on A, not 2"
    }
    return $total
}

# The block's record at its Vctrl in every model, beside the figures that
# the topology study measured on its extracted stage cells and that the
# extracted block gave. measured holds f_null_ghz, supply_pct,
# supply_signed_pct, reach_80, reach_-20 and block_ghz.
proc ::illtoc::compare::starved {fits record measured} {
    variable supplies
    variable vdd
    variable reach_vdd
    variable reach_vctrl
    foreach corner {tt ss} {
        if {![dict exists $fits $corner]} {
            fail "no fit of $corner for the starved ring"
        }
    }
    set inputs [dict get $record inputs]
    set loads [dict create c_load [tap_load [dict get $fits tt]] c_return [dict get $inputs c_return]]
    set vctrl [dict get $record Vctrl]
    set result [dict create loads $loads vctrl $vctrl measured $measured]
    foreach model $::illtoc::delay::models {
        set f27 [::illtoc::delay::starved $model [dict get $fits tt] $record $vctrl $vdd $loads]
        set values {}
        foreach volts $supplies {
            lappend values [::illtoc::delay::starved $model [dict get $fits tt] $record $vctrl $volts $loads]
        }
        set change [spread $values $f27]
        set signed [expr {([lindex $values end] - [lindex $values 0]) / $f27}]
        set entry [dict create f $f27 change $change signed $signed]
        if {$model eq "short"} {
            foreach hot {80 -20} {
                set high [::illtoc::delay::starved $model [dict get $fits ss] $record $reach_vctrl $reach_vdd $loads $hot]
                dict set entry reach_$hot [expr {$high / $f27}]
            }
        }
        dict set result $model $entry
    }
    return $result
}

# Figures of the block's record that the topology study and the block
# run measured, from the study's results file that the record's header
# names and from the block run's table
proc ::illtoc::compare::measured {record_path block_path} {
    foreach path [list $record_path $block_path] {
        if {![file readable $path]} {
            fail "no file $path"
        }
    }
    set channel [open $record_path r]
    set header [::read $channel]
    close $channel
    if {![regexp {from candidate (\S+) of (\S+), made by} $header -> candidate results]} {
        fail "$record_path does not name the study's candidate and results file"
    }
    set results [file join [file dirname [file dirname [file normalize $record_path]]] $results]
    if {![file readable $results]} {
        fail "no study results $results"
    }
    set channel [open $results r]
    set text [::read $channel]
    close $channel
    set body [join [lmap line [split $text \n] {expr {[string match "#*" $line] ? "" : $line}}] \n]
    if {[catch {dict get $body candidates $candidate figures} figures]} {
        fail "$results holds no figures of $candidate"
    }
    set result [dict create candidate $candidate results $results]
    foreach key {f_null_ghz supply_pct supply_signed_pct reach_80 reach_-20} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            fail "$results gives no number $key for $candidate"
        }
        dict set result $key [dict get $figures $key]
    }

    set channel [open $block_path r]
    set text [::read $channel]
    close $channel
    if {![regexp -line {^<!-- Generated by (\S+) on (\S+),} $text -> generator commit]} {
        fail "$block_path does not name its run"
    }
    if {![regexp -line {^\| extracted block \([^)]*\) \| ([0-9.]+) \|} $text -> ghz]} {
        fail "$block_path has no row of the extracted block"
    }
    dict set result block_ghz $ghz
    dict set result block_run "$generator on $commit"
    return $result
}

# Generated page of the comparison
proc ::illtoc::compare::report {rows checks starved run} {
    variable corners
    variable mark
    variable stretch
    variable bound
    variable ratio
    variable step
    variable from
    variable stop
    variable step_limit
    set models $::illtoc::delay::models
    set titles {square "square law" minimum "minimum inverter" short "short channel"}
    set lines {}
    lappend lines "# Delay models against ngspice" ""
    lappend lines "This page is generated by \`illtoc compare\` (\`illtoc/compare.tcl\`), $run. Don't edit it by hand. CI runs the same comparison into \`build/compare/\`." ""
    lappend lines "Each point is a plain ring of N CMOS inverters at 1.2 V and 27 C, NMOS Wn and PMOS $ratio Wn at L 0.13 um, schematic devices of one finger with no wiring and no load. ngspice runs each ring from alternate start levels for [format %g [expr {$stop * 1e9}]] ns at a [format %g [expr {$step * 1e12}]] ps maximum step, and the frequency is taken over the whole periods between the first and last rising crossing of R0 through VDD/2 after [format %g [expr {$from * 1e9}]] ns. Each model predicts f = 1 / (N (tPHL + tPLH)) from the fit of its corner (\`doc/fit.md\`). The error is the prediction over the simulation, less 1."
    lappend lines ""
    lappend lines "| Model | tPHL + tPLH |"
    lappend lines "|---|---|"
    lappend lines "| square law | Ctot VDD (1 / In + 1 / Ip), the saturated currents of the square law at Vgs = Vds = VDD |"
    lappend lines "| minimum inverter | ln2 Ctot (Rn + Rp), with R = 3/4 VDD / Idsat of the square law |"
    lappend lines "| short channel | Ctot VDD (1 / In + 1 / Ip), the currents of equation 3.40 with dVth at Vgs = Vds = VDD |"
    lappend lines ""
    lappend lines "Ctot is the next inverter's gate capacitance at the switching point, plus the driving inverter's drain junctions and twice its gate-drain capacitance, all from the fit of the corner. The full swing at the saturated current is the form of the single-ended slides of the reference thesis, f = mu / (10 N VDD L^2 (a + 1)) (Vgs - Vth)^2 / (1 + (mu / (2 vsat L) + theta)(Vgs - Vth)), read with the Ctot of equation 4.40."
    lappend lines ""
    lappend lines [format "The step follows the project's rule, the largest at which halving it moves the frequency by less than %g %% at the slowest and the fastest ring. A ring of several GHz needs a finer step than the block's testbenches. This run ran both rings again at half and at twice the step:" [expr {100 * $step_limit}]]
    lappend lines ""
    lappend lines [format "| Ring | at %g ps (GHz) | at %g ps (GHz) | change | at %g ps (GHz) | change |" \
        [expr {$step * 1e12}] [expr {$step * 0.5e12}] [expr {$step * 2e12}]]
    lappend lines "|---|---|---|---|---|---|"
    foreach check $checks {
        lassign $check label hz half double
        lappend lines [format "| %s | %.5f | %.5f | %+.3f %% | %.5f | %+.3f %% |" $label [expr {$hz / 1e9}] \
            [expr {$half / 1e9}] [expr {100 * ($half / $hz - 1)}] [expr {$double / 1e9}] [expr {100 * ($double / $hz - 1)}]]
    }
    lappend lines ""
    lappend lines [format "The specification's mark is the short-channel model within %g %% of ngspice at every %s point, with %g %% as stretch. The %s points are printed with the same mark and bind nothing." \
        [expr {100 * $mark}] $bound [expr {100 * $stretch}] [join [lsearch -all -inline -not $corners $bound] " and "]]

    # Worst errors
    lappend lines "" "## Worst errors" ""
    set header "| Corner"
    set rule "|---"
    foreach model $models {
        append header " | [dict get $titles $model]"
        append rule "|---"
    }
    lappend lines "$header | short channel within [format %g [expr {100 * $mark}]] % | within [format %g [expr {100 * $stretch}]] % |" "$rule|---|---|"
    foreach corner $corners {
        set line "| $corner"
        foreach model $models {
            set row [worst $rows $corner $model]
            if {[dict get $row state] ne "oscillating"} {
                append line " | [name $row] did not oscillate"
            } else {
                append line " | [percent [deviation $row $model]] % at N [dict get $row stages], Wn [format %g [expr {[dict get $row wn] * 1e6}]] um"
            }
        }
        set inside 0
        set close 0
        set count 0
        foreach row $rows {
            if {[dict get $row corner] ne $corner} continue
            incr count
            if {[dict get $row state] ne "oscillating"} continue
            set size [expr {abs([deviation $row short])}]
            incr inside [expr {$size <= $mark}]
            incr close [expr {$size <= $stretch}]
        }
        lappend lines "$line | $inside of $count | $close of $count |"
    }

    # Attempts
    lappend lines "" "## Attempts" ""
    set missed 0
    foreach row $rows {
        if {[dict get $row corner] eq $bound && [lindex [standing $row] 0] ne "within"} {
            incr missed
        }
    }
    set why [expr {$missed == 0 ? "because every $bound point of this run lies within the mark" : "and $missed $bound points of this run lie past the mark"}]
    lappend lines "The forms above are the first attempt. They were set before the 36 points were first run, when a single scratch run of the tt ring of 3 stages at Wn 1 um had been seen (6.47 GHz). No mend has been tried, $why. A point past the mark is listed in \`signoff/pending\` with its figure. The section \"Stage delay against N\" below shows what a miss at N 3 is made of."

    # Every point
    foreach corner $corners {
        lappend lines "" "## $corner" ""
        set header "| N | Wn (um) | ngspice (GHz)"
        set rule "|---|---|---"
        foreach model $models {
            append header " | [dict get $titles $model] (GHz) | error (%)"
            append rule "|---|---"
        }
        lappend lines "$header |" "$rule|"
        foreach row $rows {
            if {[dict get $row corner] ne $corner} continue
            set line [format "| %d | %g" [dict get $row stages] [expr {[dict get $row wn] * 1e6}]]
            if {[dict get $row state] eq "oscillating"} {
                append line [format " | %.4f" [expr {[dict get $row hz] / 1e9}]]
            } else {
                append line [format " | stalled, below %.4f" [expr {[dict get $row hz] / 1e9}]]
            }
            foreach model $models {
                append line [format " | %.4f" [expr {[dict get $row models $model] / 1e9}]]
                if {[dict get $row state] eq "oscillating"} {
                    append line " | [percent [deviation $row $model]]"
                } else {
                    append line " | none"
                }
            }
            lappend lines "$line |"
        }
    }

    # Per-stage speed of the shortest ring against the longest
    set shortest [tcl::mathfunc::min {*}$::illtoc::compare::stages]
    set longest [tcl::mathfunc::max {*}$::illtoc::compare::stages]
    lappend lines "" "## Stage delay against N" ""
    lappend lines "Every model gives a stage delay that does not depend on N, so it predicts N f equal for every ring of a corner and width. The table gives how much faster per stage ngspice runs the $shortest-stage ring than the $longest-stage one, as $shortest f($shortest) / ($longest f($longest)) - 1. A model error at N $shortest is about the error at N $longest less this figure."
    lappend lines ""
    set header "| Corner"
    set rule "|---"
    foreach wn $::illtoc::compare::widths {
        append header [format " | Wn %g um" [expr {$wn * 1e6}]]
        append rule "|---"
    }
    lappend lines "$header |" "$rule|"
    foreach corner $corners {
        set line "| $corner"
        foreach wn $::illtoc::compare::widths {
            set speeds [dict create]
            foreach row $rows {
                if {[dict get $row corner] eq $corner && abs([dict get $row wn] - $wn) < 1e-12
                        && [dict get $row stages] in [list $shortest $longest] && [dict get $row state] eq "oscillating"} {
                    dict set speeds [dict get $row stages] [expr {[dict get $row stages] * [dict get $row hz]}]
                }
            }
            if {[dict size $speeds] == 2} {
                append line [format " | %+.2f %%" [expr {100 * ([dict get $speeds $shortest] / [dict get $speeds $longest] - 1)}]]
            } else {
                append line " | not oscillating"
            }
        }
        lappend lines "$line |"
    }

    # Starved ring of the block's record
    set measured [dict get $starved measured]
    set loads [dict get $starved loads]
    lappend lines "" "## Starved ring of the block's record" ""
    lappend lines [format "The block's record (\`sizing/ring_timebase.tcl\`) at its Vctrl of %.3f V, tt, 1.2 V, 27 C, with the tap buffer's input on R0 (%.2f fF, the gate capacitances of sg13g2_inv_1 from the fit) and c_return on the return node (%.2f fF). Each model gives f = Id / (N ln2 Ctot VDD), the form of the reference thesis's chapter 4, with Id the NMOS source's current at VCTRL and half VDD on its drain, and Ctot the mean node: the next inverter's gates, the driving inverter's drains with twice its gate-drain capacitance, and the parking device's drain. The minimum-inverter model reaches the same form through Rn = Rp = VDD / (2 Id), so with the square law's current it gives the square law's figure. The measured figures are those of candidate %s in \`%s\`, on its extracted stage cells, and of the extracted block in \`study/results/block.md\` (%s)." \
        [dict get $starved vctrl] [expr {[dict get $loads c_load] * 1e15}] [expr {[dict get $loads c_return] * 1e15}] \
        [dict get $measured candidate] [file tail [file dirname [dict get $measured results]]]/[file tail [dict get $measured results]] [dict get $measured block_run]]
    lappend lines ""
    lappend lines "| Figure | square law | minimum inverter | short channel | topology study, extracted stages | extracted block |"
    lappend lines "|---|---|---|---|---|---|"
    set line "| f at Vctrl (GHz)"
    foreach model $models {
        append line [format " | %.4f" [expr {[dict get $starved $model f] / 1e9}]]
    }
    append line [format " | %.4f | %.4f |" [dict get $measured f_null_ghz] [dict get $measured block_ghz]]
    lappend lines $line
    set line "| change over 1.08 to 1.32 V, (max - min) / f(1.2 V) (%)"
    foreach model $models {
        append line [format " | %.2f" [expr {100 * [dict get $starved $model change]}]]
    }
    append line [format " | %.2f | not run here |" [dict get $measured supply_pct]]
    lappend lines $line
    set line "| f(1.32 V) - f(1.08 V) over f(1.2 V) (%)"
    foreach model $models {
        append line [format " | %+.2f" [expr {100 * [dict get $starved $model signed]}]]
    }
    append line [format " | %+.2f | not run here |" [dict get $measured supply_signed_pct]]
    lappend lines $line
    foreach hot {80 -20} {
        lappend lines [format "| f(VCTRL 1.2 V, ss, 1.08 V, %d C) / f(Vctrl, tt) | no temperature model | no temperature model | %.3f | %.3f | not run here |" \
            $hot [dict get $starved short reach_$hot] [dict get $measured reach_$hot]]
    }
    lappend lines ""
    lappend lines "The square law has no temperature model, so only the short-channel model gives the reach ratios, from the ss fit moved to the temperature by its slopes of Vth and mu0. The capacitances are those of 27 C and 1.2 V at every point."
    return "[join $lines \n]\n"
}

package provide illtoc::compare 0.1
