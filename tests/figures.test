# Spread and supply change from the printed frequencies

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root study figures.tcl]

proc case {name} {
    return [file join $::here cases figures_$name.txt]
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc figure {name bench figure key} {
    dict get [::study::figures::evaluate [case $name] $bench] figures $figure $key
}

proc rounded {value} {
    format %.8f $value
}

# Known frequencies
test figures-run {the bench run's frequencies give its printed spread} -body {
    set result [::study::figures::evaluate [case tempco_run] tempco]
    set check [dict get $result figures spread_pct]
    list [rounded [dict get $check hand]] [dict get $check within] [dict get $result reference]
} -result {1.51301221 1 1.0261311546}

test figures-falling {highest at -20 C and lowest at 80 C} -body {
    rounded [figure tempco_falling tempco spread_pct hand]
} -result 5.88235294

test figures-rising {lowest at -20 C and highest at 80 C} -body {
    rounded [figure tempco_rising tempco spread_pct hand]
} -result 5.88235294

test figures-peaked {a 1.2 V reference that is neither max nor min} -body {
    set result [::study::figures::evaluate [case supply_peaked] supply]
    lmap name {change_pct end_to_end_pct} {
        list [rounded [dict get $result figures $name hand]] [dict get $result figures $name within]
    }
} -result {{7.84313725 1} {5.88235294 1}}

# Band
test figures-outside {a printed spread 0.11 % above the hand one fails} -body {
    figure tempco_outside tempco spread_pct within
} -result 0

test figures-inside {a printed spread 0.09 % above the hand one passes} -body {
    figure tempco_inside tempco spread_pct within
} -result 1

test figures-count {a figure outside the band counts toward the exit status} -body {
    set good [::study::figures::evaluate [case tempco_falling] tempco]
    set bad [::study::figures::evaluate [case tempco_outside] tempco]
    set supply [::study::figures::evaluate [case supply_peaked] supply]
    set folders {tempco {extracted a schematic b} supply {extracted c schematic d}}
    set results [dict create tempco [dict create extracted $bad schematic $good] \
        supply [dict create extracted $supply schematic $supply]]
    lindex [::study::figures::report "test run" $folders $results 0.610] 1
} -result 1

# Mistakes
test figures-mistakes {each mistake's ratio at a peaked supply response} -body {
    set mistakes [dict get [::study::figures::evaluate [case supply_peaked] supply] figures change_pct mistakes]
    dict map {name check} $mistakes {
        list [format %.6f [dict get $check ratio]] [dict get $check caught]
    }
} -result {swapped {-1.000000 1} first {1.073684 1} max {0.990291 1} mean {1.017964 1} twice {2.000000 1}}

test figures-max-reference {a reference that is the max leaves that mistake uncaught} -body {
    set check [figure tempco_run tempco spread_pct mistakes]
    list [dict get $check max ratio] [dict get $check max caught] [dict get $check first caught]
} -result {1.0 0 1}

# Refusals
test figures-mislabelled {a printed level that differs from the bench's own line for it is refused} -body {
    refusal {::study::figures::evaluate [case tempco_mislabelled] tempco}
} -result [list 1 "f_27_ghz in [case tempco_mislabelled] is 1.01 GHz, but its line for 27 C gives 1.02 GHz"]

test figures-stuck-supply {a supply level that the bench did not reach is refused} -body {
    refusal {::study::figures::evaluate [case supply_stuck] supply}
} -result [list 1 "[case supply_stuck] has 0 lines for 1.08 V, not one"]

test figures-missing-level {a level that gave no frequency is refused} -body {
    refusal {::study::figures::evaluate [case tempco_failed_level] tempco}
} -result [list 1 "[case tempco_failed_level] gives no f_40_ghz"]

test figures-garbled {a garbled frequency is refused} -body {
    refusal {::study::figures::evaluate [case tempco_garbled] tempco}
} -result [list 1 "f_20_ghz in [case tempco_garbled] is '1.03x0000000e+00', not a number"]

test figures-nan {a frequency of nan is refused} -body {
    refusal {::study::figures::evaluate [case tempco_nan] tempco}
} -result [list 1 "f_0_ghz in [case tempco_nan] is 'nan', not a number"]

test figures-twice {a level printed twice is refused} -body {
    refusal {::study::figures::evaluate [case tempco_twice] tempco}
} -result [list 1 "[case tempco_twice] gives f_27_ghz 2 times"]

test figures-no-file {a missing run log is refused} -body {
    refusal {::study::figures::evaluate [case tempco_absent] tempco}
} -result [list 1 "no run log [case tempco_absent]"]

test figures-failed-run {a signoff run that fails is refused} -setup {
    set bin [makeDirectory figures_bin]
    set fake [makeFile "#!/bin/sh\necho 'signoff: no such bench' >&2\nexit 1" signoff $bin]
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set out [file join [temporaryDirectory] figures_out]
} -body {
    list [catch {::study::figures::simulate tempco 0 $out} message] [string match "signoff sim tempco failed *" $message]
} -cleanup {
    set ::env(PATH) $path
    removeDirectory figures_bin
    file delete $out.log
} -result {1 1}

cleanupTests
