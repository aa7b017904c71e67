# ngspice driver and pool

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::ngspice
package require illtoc::pool
package require illtoc::ring

set folders [file join $root build tests ngspice]
file delete -force $folders

proc say {text} {
    puts "ngspice: $text"
    flush stdout
}

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a case deck and return its values, or the error code and message
proc outcome {name args} {
    say "running $name $args"
    set folder [file join $::folders [file rootname $name]]
    if {[catch {::illtoc::ngspice::run $folder [case $name] {*}$args} result options]} {
        return [list error [lindex [dict get $options -errorcode] 2] $result]
    }
    return [list ok $result]
}

# Plan's widest scratch stage with 2 fF on every node
set sizing {kit ihp-sg13g2 N 3 Wn 3.0e-6 L 0.13e-6 a 1.5 Nswitch 3 Nsource 0.7 Lsource 0.5e-6 ap 3.0 M 2 c_node 2e-15}

# Errors
test ngspice-unknown-model {a deck with an unknown subcircuit raises an error that names the log} -body {
    lassign [outcome ngspice_unknown_model.sp -expect {v(a)}] status code message
    list $status $code [string match "*ngspice_unknown_model/ngspice.log" $message]
} -result {error exit 1}

test ngspice-measure-not-allowed {a measure that fails and is not allowed to fail raises an error} -body {
    lassign [outcome ngspice_measures.sp -expect {reached never}] status code message
    list $status $code [string match "*measure*never*" $message]
} -result {error problem 1}

test ngspice-measure-allowed {a measure allowed to fail is left out and the others are read} -body {
    lassign [outcome ngspice_measures.sp -expect {reached never} -may_fail never] status values
    list $status [format %.4g [dict get $values reached]] [dict exists $values never]
} -result {ok 1.05e-09 0}

test ngspice-failed-measure-used {a measure allowed to fail still voids the run when a later line uses it} -body {
    lassign [outcome ngspice_failed_measure_used.sp -expect {later never} -may_fail never] status code
    list $status $code
} -result {error problem}

test ngspice-missing-value {a value the caller expects and ngspice did not print raises an error} -body {
    lassign [outcome ngspice_measures.sp -expect {reached elsewhere} -may_fail never] status code message
    list $status $code [string match "*no value for elsewhere*" $message]
} -result {error missing 1}

test ngspice-garbled-value {a value that is not a number raises an error} -body {
    lassign [outcome ngspice_garbled_value.sp -expect ratio] status code message
    list $status $code [string match "*'garbled' for ratio*" $message]
} -result {error value 1}

test ngspice-gmin-then-source {failed gmin stepping is no problem when source stepping completed} -body {
    ::illtoc::ngspice::problems "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n" {}
} -result {}

test ngspice-gmin-alone {failed gmin stepping without a completed source stepping is a problem} -body {
    ::illtoc::ngspice::problems "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n" {}
} -result {{Warning: Dynamic gmin stepping failed} {Warning: source stepping failed}}

test ngspice-steps-then-transient-op {failed gmin and source stepping are no problem when the transient operating point was found} -body {
    ::illtoc::ngspice::problems "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" {}
} -result {}

# Missing and broken programs
test ngspice-no-binary {with PATH emptied, the driver raises an error and runs nothing} -setup {
    set path $::env(PATH)
    set ::env(PATH) ""
} -body {
    lassign [outcome ngspice_measures.sp -expect reached] status code message
    list $status $code [string match "*not on PATH*" $message]
} -cleanup {
    set ::env(PATH) $path
} -result {error missing 1}

test ngspice-crash {a killed ngspice raises an error that names the signal} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $here cases fake_ngspice]:$path
} -body {
    set folder [file join $folders crash]
    catch {::illtoc::ngspice::run $folder "deck that makes the stand-in crash\n.end\n" -expect x} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*killed by SIGKILL*" $message]
} -cleanup {
    set ::env(PATH) $path
} -result {exit 1}

test ngspice-exit-status {a non-zero exit raises an error that names the status} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $here cases fake_ngspice]:$path
} -body {
    set folder [file join $folders exit]
    catch {::illtoc::ngspice::run $folder "deck that ends badly\n.end\n" -expect x} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*exit status 3*" $message]
} -cleanup {
    set ::env(PATH) $path
} -result {exit 1}

# Edge counter against a pulse of known edges
#
# Rising crossings of 0.6 V fall at 0.31 ns + k 0.8 ns. From 1 to 20 ns
# those are k = 1 to 24, so 24 edges from 1.11 to 19.51 ns and 1.25 GHz.
test ngspice-edges-pulse {the edge counter finds the rising crossings of a known pulse} -body {
    set deck [string map [list EDGES [::illtoc::ngspice::edge_lines tap a 0.6 1e-9 20e-9]] [case ngspice_pulse.sp]]
    set values [::illtoc::ngspice::run [file join $folders pulse] $deck -expect [::illtoc::ngspice::edge_names tap]]
    set result [::illtoc::ngspice::frequency $values tap]
    list [dict get $result state] [dict get $result edges] \
        [format %.4f [expr {[dict get $values tap_first] * 1e9}]] \
        [format %.4f [expr {[dict get $values tap_last] * 1e9}]] \
        [format %.6f [expr {[dict get $result hz] / 1e9}]]
} -result {oscillating 24 1.1100 19.5100 1.250000}

test ngspice-edges-window-start {a crossing 1 ps before the window is left out although its next sample is inside} -body {
    set deck [string map [list EDGES [::illtoc::ngspice::edge_lines tap a 0.6 1.111e-9 20e-9]] [case ngspice_pulse.sp]]
    set values [::illtoc::ngspice::run [file join $folders pulse_start] $deck -expect [::illtoc::ngspice::edge_names tap]]
    list [expr {round([dict get $values tap_edges])}] [format %.4f [expr {[dict get $values tap_first] * 1e9}]]
} -result {23 1.9100}

# Typed frequency
test ngspice-frequency-three-edges {three edges give a frequency} -body {
    set result [::illtoc::ngspice::frequency {ring_edges 3 ring_first 1e-9 ring_last 3e-9 ring_from 0 ring_to 10e-9} ring]
    list [dict get $result state] [format %.6g [::illtoc::ngspice::hz $result]]
} -result {oscillating 1e+09}

test ngspice-frequency-two-edges {two edges give a stalled ring with a bound of 3 over the window} -body {
    set result [::illtoc::ngspice::frequency {ring_edges 2 ring_first 1e-9 ring_last 3e-9 ring_from 0 ring_to 10e-9} ring]
    list [dict get $result state] [format %.4g [dict get $result below]]
} -result {stalled 3e+08}

test ngspice-frequency-stalled-no-number {a stalled ring gives no frequency} -body {
    set result [::illtoc::ngspice::frequency {ring_edges 0 ring_first 1 ring_last -1 ring_from 0 ring_to 10e-9} ring]
    list [catch {::illtoc::ngspice::hz $result} message] [string match "*stalled*" $message]
} -result {1 1}

test ngspice-frequency-missing {a missing edge value is an error} -body {
    list [catch {::illtoc::ngspice::frequency {ring_edges 3 ring_first 1e-9 ring_from 0 ring_to 10e-9} ring} message] $message
} -result {1 {no ring_last for the ring measure ring}}

test ngspice-frequency-outside {edges outside the window are an error} -body {
    catch {::illtoc::ngspice::frequency {ring_edges 3 ring_first 1e-9 ring_last 12e-9 ring_from 0 ring_to 10e-9} ring} message
    string match "*outside its window*" $message
} -result 1

# Starved ring, stalled and running
test ngspice-ring-stalled {the ring at VCTRL 0.3 V and -20 C comes back stalled with a bound, not a number} -body {
    set point {corner tt vdd 1.2 temp -20 vctrl 0.3}
    set values [::illtoc::ngspice::run [file join $folders ring_stalled] [::illtoc::ring::deck $sizing $point] \
        -expect [::illtoc::ring::names $point]]
    set result [::illtoc::ngspice::frequency $values ring]
    say "VCTRL 0.3 V, -20 C: $result"
    list [dict get $result state] [expr {[dict get $result below] <= 4.0 / 10e-9}] [dict exists $result hz]
} -result {stalled 1 0}

test ngspice-ring-running {the same ring at VCTRL 0.65 V and 27 C runs near 1 GHz} -body {
    set point {corner tt vdd 1.2 temp 27 vctrl 0.65}
    set values [::illtoc::ngspice::run [file join $folders ring_running] [::illtoc::ring::deck $sizing $point] \
        -expect [::illtoc::ring::names $point]]
    set result [::illtoc::ngspice::frequency $values ring]
    say "VCTRL 0.65 V, 27 C: $result"
    list [dict get $result state] [expr {abs([dict get $result hz] / 1e9 - 1) < 0.2}]
} -result {oscillating 1}

# Bias replica of the block record
#
# The replica's drain is VBP and its source sits on the replica switch,
# so its drain-source voltage must be VBP less the switch's small drop.
set record [::illtoc::record::read [file join $root sizing ring_timebase.tcl]]

test ngspice-replica-drop {the replica's drain-source voltage is VBP less under 30 mV of switch drop} -body {
    set point [dict create corner tt vdd 1.08 temp 27 vctrl [dict get $record Vctrl]]
    set values [::illtoc::ngspice::run [file join $folders replica_tt] [::illtoc::ring::replica_deck $record $point] \
        -expect [::illtoc::ring::replica_names]]
    say "replica at tt, 1.08 V, 27 C: $values"
    set drop [expr {[dict get $values vbp_v] - [dict get $values replica_vds]}]
    list [expr {$drop > 0 && $drop < 0.03}] [expr {[dict get $values replica_vds] > [dict get $values replica_vdss]}]
} -result {1 1}

test ngspice-replica-ss-cold {the replica's operating point at ss, 1.08 V, -20 C comes back with numbers} -body {
    set point [dict create corner ss vdd 1.08 temp -20 vctrl [dict get $record Vctrl]]
    set values [::illtoc::ngspice::run [file join $folders replica_ss] [::illtoc::ring::replica_deck $record $point] \
        -expect [::illtoc::ring::replica_names]]
    say "replica at ss, 1.08 V, -20 C: $values"
    string is double -strict [dict get $values replica_vds]
} -result 1

# Ring deck's stage against the stage schematic
#
# The deck writes the stage itself so the study can size any candidate
# without xschem, so it must stay device for device the schematic's.
proc stage_devices {lines} {
    set devices {}
    foreach line $lines {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {
            lappend devices [list ports {*}$ports]
        }
        if {[regexp {^XM?(\S+) (.*)$} $line -> name rest] && $name ni {npark ppark}} {
            regsub { m=1$} $rest {} rest
            lappend devices [list $name {*}$rest]
        }
    }
    return [lsort $devices]
}

test ring-stage-schematic {the deck's stage of the block record is the schematic's ring_stage_low, parking aside} -body {
    set channel [open [file join $root build netlist ring_stage_low.spice] r]
    set schematic [stage_devices [split [read $channel] \n]]
    close $channel
    set deck [stage_devices [::illtoc::ring::stage_lines $record]]
    list [llength $deck] [expr {$deck eq $schematic}]
} -result {7 1}

# Pool
test pool-side-by-side {three jobs on two cores each come back under their own name} -body {
    set jobs {}
    lappend jobs [dict create name good folder [file join $folders pool good] deck [case ngspice_measures.sp] \
        expect reached may_fail never]
    lappend jobs [dict create name broken folder [file join $folders pool broken] deck [case ngspice_unknown_model.sp] \
        expect v(a)]
    lappend jobs [dict create name strict folder [file join $folders pool strict] deck [case ngspice_measures.sp] \
        expect {reached never}]
    set results [::illtoc::pool::run $jobs -cores 2]
    list [format %.4g [dict get [::illtoc::pool::values $results good] reached]] \
        [lindex [dict get $results broken] 0] [lindex [dict get $results strict] 0] \
        [catch {::illtoc::pool::values $results strict}]
} -result {1.05e-09 error error 1}

test pool-cores-kept {a pool run leaves the core count as it found it} -body {
    set before [::illtoc::pool::cores]
    ::illtoc::pool::run [list [dict create name one folder [file join $folders pool kept] deck [case ngspice_measures.sp] \
        expect reached may_fail never]]
    expr {[::illtoc::pool::cores] == $before}
} -result 1

test pool-shared-folder {two jobs in one folder are refused before any runs} -body {
    set folder [file join $folders pool shared]
    set jobs [list [dict create name one folder $folder deck x] [dict create name two folder $folder deck x]]
    list [catch {::illtoc::pool::run $jobs} message] [string match "*share the folder*" $message]
} -result {1 1}

test pool-garbled-cores {a core count that is not a number is refused} -setup {
    set ::env(ILLTOC_JOBS) two
} -body {
    list [catch {::illtoc::pool::cores} message] $message
} -cleanup {
    unset ::env(ILLTOC_JOBS)
} -result {1 {ILLTOC_JOBS is 'two', not a positive count}}

cleanupTests
