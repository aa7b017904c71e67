# Device fit

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::fit

proc say {text} {
    puts "fit: $text"
    flush stdout
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

set scratch [file join $root build tests fit]
file delete -force $scratch
file mkdir $scratch

# Known short-channel parameters of a stand-in device
set known [dict create vth 0.42 dvth 0.06 dw 0.12 b 6.5e-4 a 0.55]

# Stand-in points on the sweep grid, from a current command, each moved
# by a ripple of the given depth so that the fit has a floor to settle on
proc standin {current fitted {ripple 0.0} {widths {1 3 5}}} {
    set index 0
    set vdd $::illtoc::fit::vdd
    set step $::illtoc::fit::sweep_step
    set count [::illtoc::fit::sweep_points]
    set points {}
    foreach width $widths {
        foreach vds [list [expr {$vdd / 2.0}] $vdd] {
            for {set k 0} {$k < $count} {incr k} {
                set vgs [expr {$k * $step}]
                lappend points [list $width $vgs $vds [expr {max([{*}$current $fitted $width $vgs $vds], 1e-15) * (1 + $ripple * sin([incr index]))}]]
            }
        }
        foreach vgs [::illtoc::fit::gate_levels] {
            for {set k 0} {$k < $count} {incr k} {
                set vds [expr {$k * $step}]
                lappend points [list $width $vgs $vds [expr {max([{*}$current $fitted $width $vgs $vds], 1e-15) * (1 + $ripple * sin([incr index]))}]]
            }
        }
    }
    return $points
}

# Fit dict of one corner whose every error is small, with one entry set
proc error_fit {model length width rms} {
    set fit [dict create corner tt]
    foreach each $::illtoc::fit::models {
        foreach size $::illtoc::fit::lengths {
            foreach across [::illtoc::fit::all_widths] {
                foreach kind {square short} {
                    dict set fit $each lengths $size errors $across $kind [dict create rms 0.01 max 0.02 points 10]
                }
            }
        }
    }
    dict set fit $model lengths $length errors $width short rms $rms
    return $fit
}

# Sweep file of the deck's shape, every current 1 uA
proc sweep_text {{rows {}}} {
    if {$rows eq ""} {
        set rows [::illtoc::fit::sweep_points]
    }
    set columns [::illtoc::fit::columns]
    set lines [list " v-sweep [join $columns { }]"]
    for {set k 0} {$k < $rows} {incr k} {
        set line [format " %.7e" [expr {$k * 0.01}]]
        foreach column $columns {
            append line " 1.0000000e-06"
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A whole fit of one corner, from stand-in values, for the file tests
proc whole_fit {} {
    set fit [dict create corner tt]
    foreach model $::illtoc::fit::models {
        dict set fit $model card [dict create tox 2.2e-9 epsrox 3.9 toxov 2.2e-9 lov 2.9e-8]
        dict set fit $model oxide 0.0126
        dict set fit $model dt_dep 5e-10
        dict set fit $model theta 0.01
        dict set fit $model vsat_shared Inf
        foreach length [::illtoc::fit::all_lengths] {
            dict set fit $model capacitance $length [dict create c_gate 1.6e-9 c_side 7.7e-10 c_drain 3.3e-10 \
                c_gate_layout 1.2e-9 c_side_layout 5.8e-10 c_drain_layout 3.3e-10]
        }
        foreach length $::illtoc::fit::lengths {
            set entry [dict create \
                square [dict create vth 0.4 mu 0.012] \
                short [dict create vth 0.44 dvth 0.06 dw 0.2 mu0 0.015 vsat 9e5 theta 0.01 dt_dep 5e-10] \
                temperature [dict create vth_slope -8e-4 mu_exponent 1.2]]
            foreach width [::illtoc::fit::all_widths] {
                foreach kind {square short} {
                    dict set entry errors $width $kind [dict create rms 0.02 max -0.1 points 100]
                }
            }
            foreach temp {-20 80} {
                dict set entry temperature_errors $temp [dict create rms 0.03 max 0.1 points 100]
            }
            dict set fit $model lengths $length $entry
        }
    }
    return $fit
}

# Stand-in recovery

test fit-recovers-short {the short-channel fit recovers the parameters that made its data} -body {
    set points [standin ::illtoc::fit::short_current $known 0.002]
    set fitted [::illtoc::fit::fit_length $points]
    set short [dict get $fitted short]
    set found {}
    foreach key {vth dvth dw b a} {
        set error [expr {abs([dict get $short $key] / [dict get $known $key] - 1)}]
        say [format "%s: made %.6g, fitted %.6g" $key [dict get $known $key] [dict get $short $key]]
        lappend found [expr {$error < 0.01}]
    }
    list [dict get $fitted converged] {*}$found
} -result {1 1 1 1 1 1}

test fit-recovers-square {the square law recovers Vth and its factor from square-law data} -body {
    set made [dict create vth 0.35 k 4e-4]
    set points [standin ::illtoc::fit::square_current $made]
    set fitted [::illtoc::fit::square $points]
    list [expr {abs([dict get $fitted vth] - 0.35) < 1e-4}] [expr {abs([dict get $fitted k] / 4e-4 - 1) < 1e-4}]
} -result {1 1}

test fit-split {theta and vsat come back from a over four lengths} -body {
    set theta 0.2
    set vsat 8e4
    set pairs {}
    foreach length {0.13 0.4 0.5 0.6} mu0 {0.015 0.023 0.023 0.024} {
        set x [expr {$mu0 / (2.0 * $length * 1e-6)}]
        lappend pairs [list $x [expr {$theta + $x / $vsat}]]
    }
    lassign [::illtoc::fit::degradation_split $pairs] found slowness
    list [format %.6f $found] [format %.1f [expr {1.0 / $slowness}]]
} -result {0.200000 80000.0}

test fit-split-none {a that falls with 1/L gives no velocity saturation, never a negative vsat} -body {
    set pairs {{1e5 0.1} {4e4 0.3} {3e4 0.35} {2e4 0.4}}
    lassign [::illtoc::fit::degradation_split $pairs] theta slowness
    list [expr {$theta >= 0}] [expr {$slowness == 0}]
} -result {1 1}

test fit-thesis-form {the thesis's parameters give the fitted current back} -body {
    set fitted [dict merge $known [dict create status ok]]
    set oxide 0.0126
    set parameters [::illtoc::fit::thesis_form $fitted 0.13 $oxide 5e-10 0.2]
    set parameters [dict merge $parameters [dict create epsrox 3.9 tox [expr {3.9 * $::illtoc::fit::vacuum / $oxide - 5e-10}]]]
    set direct [::illtoc::fit::short_current $known 3 1.1 1.2]
    set thesis [::illtoc::fit::thesis_current $parameters 0.13 3 1.1 1.2]
    expr {abs($thesis / $direct - 1) < 1e-9}
} -result 1

test fit-no-convergence {a simplex cut short does not count as converged} -body {
    set points [standin ::illtoc::fit::short_current $known]
    set saved $::illtoc::fit::iterations
    set ::illtoc::fit::iterations 3
    set fitted [catch {::illtoc::fit::fit_length $points} result]
    set ::illtoc::fit::iterations $saved
    dict get $result converged
} -result 0

# Limit and worst

test fit-rms-past {an rms error just past 10 % at a fitted width stops the tool} -body {
    refusal {::illtoc::fit::check_corner [error_fit sg13_lv_pmos 0.5 3 0.1001]}
} -match glob -result {1 {*sg13_lv_pmos at L 0.5 um, W 3 um, mos_tt leaves an rms error of 10.01 %*}}

test fit-rms-inside {an rms error just inside 10 % passes} -body {
    ::illtoc::fit::check_corner [error_fit sg13_lv_pmos 0.5 3 0.0999]
} -result {}

# Stand-in data with an alternating ripple, which no fit can take out
proc rippled {depth} {
    set points {}
    set index 0
    foreach point [standin ::illtoc::fit::short_current $::known] {
        lassign $point width vgs vds id
        set sign [expr {[incr index] % 2 ? 1 : -1}]
        lappend points [list $width $vgs $vds [expr {$id * (1 + $sign * $depth)}]]
    }
    set fitted [::illtoc::fit::fit_length $points]
    set error [::illtoc::fit::errors [dict get $fitted region] ::illtoc::fit::short_current [dict get $fitted short]]
    say [format "ripple %.4f: rms %.4f %%" $depth [expr {100 * [dict get $error rms]}]]
    return [dict get $error rms]
}

test fit-data-past {a data set whose fit leaves an rms error just past 10 % stops the tool} -body {
    set rms [rippled 0.0986]
    list [expr {$rms > 0.1 && $rms < 0.101}] [lindex [refusal {::illtoc::fit::check_corner [error_fit sg13_lv_nmos 0.13 1 $rms]}] 0]
} -result {1 1}

test fit-data-inside {a data set whose fit leaves an rms error just inside 10 % passes} -body {
    set rms [rippled 0.0976]
    list [expr {$rms > 0.099 && $rms < 0.1}] [::illtoc::fit::check_corner [error_fit sg13_lv_nmos 0.13 1 $rms]]
} -result {1 {}}

test fit-rms-printed {an rms error past 10 % at the printed width does not stop the tool} -body {
    ::illtoc::fit::check_corner [error_fit sg13_lv_nmos 0.13 0.5 0.3]
} -result {}

test fit-errors-order {the largest error is picked whichever comes first} -body {
    set ids {1.0 1.0}
    proc fixed {fitted width vgs vds} {
        return [dict get $fitted $vgs]
    }
    set forward [::illtoc::fit::errors {{1 0 0 1.0} {1 1 0 1.0}} fixed {0 1.05 1 0.92}]
    set backward [::illtoc::fit::errors {{1 1 0 1.0} {1 0 0 1.0}} fixed {0 1.05 1 0.92}]
    list [format %.4f [dict get $forward max]] [format %.4f [dict get $backward max]] \
        [format %.5f [dict get $forward rms]]
} -result {-0.0800 -0.0800 0.06671}

test fit-worst-order {the worst rms of a corner is found whichever device holds it} -body {
    set first [error_fit sg13_lv_nmos 0.13 1 0.06]
    dict set first sg13_lv_pmos lengths 0.6 errors 5 short rms 0.05
    set second [error_fit sg13_lv_pmos 0.6 5 0.06]
    dict set second sg13_lv_nmos lengths 0.13 errors 1 short rms 0.05
    list [lrange [::illtoc::fit::worst $first short] 2 4] [lrange [::illtoc::fit::worst $second short] 2 4]
} -result {{sg13_lv_nmos 0.13 1} {sg13_lv_pmos 0.6 5}}

# Sweep logs

test fit-sweep-reads {a whole sweep file reads} -body {
    lassign [::illtoc::fit::read_sweep [write [file join $scratch whole.dat] [sweep_text]]] sweep data
    list [llength $sweep] [expr {[lindex [dict get $data i(vn_0_0)] 5] == 1e-6}]
} -result {121 1}

test fit-sweep-missing {a missing sweep file fails} -body {
    refusal {::illtoc::fit::read_sweep [file join $scratch none.dat]}
} -match glob -result {1 {fit: no sweep file *none.dat}}

test fit-sweep-truncated {a sweep file cut short fails} -body {
    refusal {::illtoc::fit::read_sweep [write [file join $scratch short.dat] [sweep_text 80]]}
} -match glob -result {1 {*80 rows, the sweep has 121}}

test fit-sweep-cut-line {a sweep file whose last line is cut fails} -body {
    set text [string range [sweep_text] 0 end-200]
    refusal {::illtoc::fit::read_sweep [write [file join $scratch cut.dat] $text]}
} -match glob -result {1 {*fields, not 33}}

test fit-sweep-garbled {a garbled number in a sweep file fails} -body {
    set text [sweep_text]
    set at [string last "1.0000000e-06" $text]
    set text [string replace $text $at [expr {$at + 12}] "1.00000O0e-06"]
    refusal {::illtoc::fit::read_sweep [write [file join $scratch garbled.dat] $text]}
} -match glob -result {1 {*'1.00000O0e-06' is not a number}}

test fit-sweep-header {a sweep file of other columns fails} -body {
    set text [string map {i(vp_3_3) i(vp_3_2)} [sweep_text]]
    refusal {::illtoc::fit::read_sweep [write [file join $scratch header.dat] $text]}
} -match glob -result {1 {*is not the sweep's columns}}

# Fit files

test fit-file-round {a written fit file reads back} -body {
    set path [write [file join $scratch tt.tcl] [::illtoc::fit::file_text [whole_fit] "a test run"]]
    set fit [::illtoc::fit::read $path]
    list [::illtoc::fit::value $fit sg13_lv_pmos 0.5 c_gate] [::illtoc::fit::value $fit sg13_lv_nmos "" vsat_shared] \
        [::illtoc::fit::value $fit sg13_lv_nmos 0.13 short.vsat] [::illtoc::fit::value $fit sg13_lv_nmos 1.0 c_side_layout]
} -result {1.6e-09 Inf 900000 5.8e-10}

test fit-file-length {a length the fit does not hold is refused} -body {
    set fit [::illtoc::fit::read [file join $scratch tt.tcl]]
    refusal {::illtoc::fit::value $fit sg13_lv_nmos 4 c_gate}
} -result {1 {fit: the fit holds no length 4 um of sg13_lv_nmos}}

test fit-file-negative {a capacitance at zero or below fails} -body {
    set text [::illtoc::fit::file_text [whole_fit] "a test run"]
    regsub -line {^(sg13_lv_pmos\.L1\.c_drain_layout) .*$} $text {\1 -3.3e-10} text
    refusal {::illtoc::fit::read [write [file join $scratch negative.tcl] $text]}
} -match glob -result {1 {*sg13_lv_pmos.L1.c_drain_layout is -3.3e-10, not positive}}

test fit-file-missing-key {a fit file without one parameter fails} -body {
    set text [::illtoc::fit::file_text [whole_fit] "a test run"]
    regsub -line {^sg13_lv_pmos\.L0\.4\.short\.theta .*\n} $text "" text
    refusal {::illtoc::fit::read [write [file join $scratch missing.tcl] $text]}
} -match glob -result {1 {*no sg13_lv_pmos.L0.4.short.theta}}

test fit-file-garbled {a garbled number in a fit file fails} -body {
    set text [::illtoc::fit::file_text [whole_fit] "a test run"]
    regsub -line {^(sg13_lv_nmos\.L0\.13\.c_gate) .*$} $text {\1 1.6e-O9} text
    refusal {::illtoc::fit::read [write [file join $scratch garbled.tcl] $text]}
} -match glob -result {1 {*sg13_lv_nmos.L0.13.c_gate is '1.6e-O9', not a number}}

test fit-file-nan {NaN in a fit file fails} -body {
    set text [::illtoc::fit::file_text [whole_fit] "a test run"]
    regsub -line {^(sg13_lv_nmos\.L0\.13\.short\.mu0) .*$} $text {\1 NaN} text
    refusal {::illtoc::fit::read [write [file join $scratch nan.tcl] $text]}
} -match glob -result {1 {*short.mu0 is 'NaN', not a number}}

test fit-file-inf {Inf is refused where a parameter must be finite} -body {
    set text [::illtoc::fit::file_text [whole_fit] "a test run"]
    regsub -line {^(sg13_lv_nmos\.L0\.13\.short\.vth) .*$} $text {\1 Inf} text
    refusal {::illtoc::fit::read [write [file join $scratch inf.tcl] $text]}
} -match glob -result {1 {*short.vth is 'Inf', not a finite number}}

test fit-file-twice {a key given twice fails} -body {
    set text [::illtoc::fit::file_text [whole_fit] "a test run"]
    append text "sg13_lv_nmos.theta 0.5\n"
    refusal {::illtoc::fit::read [write [file join $scratch twice.tcl] $text]}
} -match glob -result {1 {*sg13_lv_nmos.theta given twice}}

test fit-file-none {a missing fit file fails} -body {
    refusal {::illtoc::fit::read [file join $scratch none.tcl]}
} -match glob -result {1 {fit: no fit file *none.tcl}}

# Kit

test fit-nokit {the fit refuses a kit other than ihp-sg13g2} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set result [refusal {::illtoc::fit::run [file join $scratch nokit] {tt} "a test run"}]
    set ::env(PDK) $saved
    set result
} -match glob -result {1 {fit: the fit runs on ihp-sg13g2, and PDK is nokit}}

test fit-no-corner {a corner that cornerMOSlv does not hold is refused} -body {
    refusal {::illtoc::fit::run [file join $scratch corner] {tf} "a test run"}
} -match glob -result {1 {fit: no corner tf in cornerMOSlv}}

test fit-card {tox and epsrox come from the kit's card with the corner's factor} -body {
    set typical [::illtoc::fit::card sg13_lv_nmos tt]
    set slow [::illtoc::fit::card sg13_lv_nmos ss]
    list [expr {[dict get $typical tox] > 1e-9 && [dict get $typical tox] < 5e-9}] \
        [format %.4f [expr {[dict get $slow tox] / [dict get $typical tox]}]] [dict get $typical epsrox]
} -result {1 1.0400 3.9}

# Second computation on the kit: one deck at tt, 27 C

set deck_folder [file join $scratch tt27]
set values [::illtoc::ngspice::run $deck_folder [::illtoc::fit::deck tt 27] -expect [::illtoc::fit::capacitance_names]]
set sweeps [::illtoc::fit::read_run $deck_folder]

foreach model {sg13_lv_nmos sg13_lv_pmos} {
    test fit-hand-current-$model "the fitted current of $model at L 0.13 um matches a hand calculation and ngspice" -body {
        set card [::illtoc::fit::card $model tt]
        set capacitance [::illtoc::fit::capacitances $values $model $card]
        set fitted [::illtoc::fit::fit_length [::illtoc::fit::length_points $sweeps $model 0.13]]
        set parameters [::illtoc::fit::thesis_form [dict get $fitted short] 0.13 \
            [dict get $capacitance oxide] [dict get $capacitance dt_dep] 0.0]
        dict with parameters {}

        # Hand: W 3 um, |Vgs| = |Vds| = 1.2 V, with the parameters as printed
        set vov [expr {1.2 - [format %.4f $vth] + [format %.4f $dvth]}]
        set cox [expr {3.9 * 8.854e-12 / ([dict get $card tox] + [format %.4g $dt_dep])}]
        set degradation [expr {$vsat == Inf ? [format %.4f $theta] : [format %.4g $mu0] / (2 * [format %.4g $vsat] * 0.13e-6) + [format %.4f $theta]}]
        set hand [expr {0.5 * [format %.4g $mu0] * $cox * (3 - [format %.4f $dw]) / 0.13 * $vov * $vov / (1 + $degradation * $vov)}]
        set model_current [::illtoc::fit::thesis_current [dict merge $parameters [dict create tox [dict get $card tox] epsrox 3.9]] 0.13 3 1.2 1.2]
        set simulated [lindex [::illtoc::fit::device_points $sweeps $model 0.13 3] [expr {2 * [::illtoc::fit::sweep_points] - 1}] 2]
        say [format "%s: hand %.1f uA, fit %.1f uA, ngspice %.1f uA" $model [expr {$hand * 1e6}] [expr {$model_current * 1e6}] [expr {$simulated * 1e6}]]
        list [expr {abs($hand / $model_current - 1) < 0.01}] [expr {abs($model_current / $simulated - 1) < 0.1}]
    } -result {1 1}

    test fit-hand-gate-$model "the gate capacitance of $model at L 0.13 um matches the oxide and overlap" -body {
        set card [::illtoc::fit::card $model tt]
        set capacitance [::illtoc::fit::capacitances $values $model $card]
        set fitted [dict get $capacitance 0.13 c_gate]

        # Hand: two thirds of the channel under the oxide in saturation, and both overlaps
        set oxide [expr {[dict get $card epsrox] * 8.854e-12 / [dict get $card tox]}]
        set overlap [expr {[dict get $card epsrox] * 8.854e-12 / [dict get $card toxov] * [dict get $card lov]}]
        set hand [expr {2.0 / 3.0 * $oxide * (0.13e-6 - 2 * [dict get $card lov]) + 2 * $overlap}]
        set ratio [expr {$fitted / $hand}]
        say [format "%s: fitted %.3f fF/um, hand %.3f fF/um, ratio %.3f" $model [expr {$fitted * 1e9}] [expr {$hand * 1e9}] $ratio]
        expr {$ratio > 0.7 && $ratio < 1.3}
    } -result 1
}

file delete -force $scratch
cleanupTests
