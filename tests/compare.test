# Model comparison

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::compare

proc say {text} {
    puts "compare: $text"
    flush stdout
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests compare]
file delete -force $scratch
file mkdir $scratch

# Stand-in fit of the delay tests, every other key 1
set values [dict create]
foreach {key infinite} [::illtoc::fit::keys] {
    dict set values $key 1
}
foreach line [split [case delay_fit.tcl] \n] {
    if {[regexp {^(\S+) (\S+)$} $line -> key value]} {
        dict set values $key $value
    }
}
set fit $values
set point [dict create corner tt stages 3 wn 1e-6]

# Values of a stand-in log as the comparison reads a finished run
proc log_values {name} {
    set folder [file join $::scratch [file rootname $name]]
    file mkdir $folder
    ::illtoc::ngspice::finish $folder [case $name] ok [::illtoc::ngspice::edge_names ring] {}
}

# Row of a point with a given simulated frequency and short-channel error
proc made_row {corner stages wn error} {
    set hz 2e9
    set models [dict create square 1e9 minimum 3e9 short [expr {$hz * (1 + $error)}]]
    dict create corner $corner stages $stages wn $wn state oscillating hz $hz models $models
}

test compare-points {36 points with names of their own} -body {
    set names [lmap each [::illtoc::compare::points] {::illtoc::compare::name $each}]
    list [llength $names] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end]
} -result {36 36 tt-n3-w1 ff-n9-w5}

# Hand count of the log: 26 rising edges from 2.021930 to 5.886961 ns,
# 25 periods in 3.865031 ns, 6.46825 GHz
test compare-log-ring {a finished log gives the frequency of its whole periods} -body {
    set row [::illtoc::compare::row $point [log_values compare_log_ring.txt] $fit]
    say [format "log: %s at %.5f GHz, hand 6.46825 GHz" [dict get $row state] [expr {[dict get $row hz] / 1e9}]]
    list [dict get $row state] [expr {abs([dict get $row hz] / 6.46825e9 - 1) < 1e-5}]
} -result {oscillating 1}

test compare-log-stalled {a ring with two edges comes back as a failed point, never as a frequency} -body {
    set row [::illtoc::compare::row $point [log_values compare_log_stalled.txt] $fit]
    set rows [list [made_row tt 5 1e-6 0.02] $row [made_row tt 7 1e-6 -0.09]]
    list [dict get $row state] [lindex [refusal {::illtoc::compare::deviation $row short}] 1] \
        [::illtoc::compare::standing $row] [::illtoc::compare::name [::illtoc::compare::worst $rows tt short]]
} -match glob -result {stalled {*tt-n3-w1 did not oscillate*} {stalled 0} tt-n3-w1}

test compare-log-garbled {a garbled value in the log stops the comparison} -body {
    lindex [refusal {log_values compare_log_garbled.txt}] 1
} -match glob -result {*ring_last*not a number*}

test compare-log-truncated {a log cut before the run ended stops the comparison} -body {
    lindex [refusal {log_values compare_log_truncated.txt}] 1
} -match glob -result {*did not finish*}

test compare-worst-both-orders {the largest error is picked in either order, whatever its sign} -body {
    set small [made_row tt 3 1e-6 -0.08]
    set large [made_row tt 5 1e-6 0.09]
    set negative [made_row tt 7 1e-6 -0.095]
    set other [made_row ss 3 1e-6 0.5]
    list [::illtoc::compare::name [::illtoc::compare::worst [list $small $large $other] tt short]] \
        [::illtoc::compare::name [::illtoc::compare::worst [list $other $large $small] tt short]] \
        [::illtoc::compare::name [::illtoc::compare::worst [list $large $negative] tt short]] \
        [::illtoc::compare::name [::illtoc::compare::worst [list $negative $large] tt short]]
} -result {tt-n5-w1 tt-n5-w1 tt-n7-w1 tt-n7-w1}

test compare-mark-edges {errors just inside and just past the mark and the stretch} -body {
    lmap error {0.0999 -0.0999 0.1001 -0.1001 0.0299 -0.0301} {
        ::illtoc::compare::standing [made_row tt 3 1e-6 $error]
    }
} -result {{within 0} {within 0} {past 0} {past 0} {within 1} {within 0}}

test compare-extremes-both-orders {the slowest and fastest ring are picked in either order} -body {
    set slow [dict merge [made_row ss 9 1e-6 0] {hz 1e9}]
    set fast [dict merge [made_row ff 3 5e-6 0] {hz 8e9}]
    set middle [dict merge [made_row tt 5 3e-6 0] {hz 4e9}]
    set stalled [dict merge [made_row tt 7 3e-6 0] {state stalled hz 0.5e9}]
    lmap rows [list [list $slow $middle $fast $stalled] [list $stalled $fast $middle $slow]] {
        lmap row [::illtoc::compare::extremes $rows] {::illtoc::compare::name $row}
    }
} -result {{ss-n9-w1 ff-n3-w5} {ss-n9-w1 ff-n3-w5}}

test compare-spread-both-orders {the supply change takes the greatest and least frequency in any order} -body {
    list [::illtoc::compare::spread {1.0e9 1.3e9 1.1e9} 1.2e9] [::illtoc::compare::spread {1.3e9 1.0e9 1.1e9} 1.2e9] \
        [::illtoc::compare::spread {1.1e9 1.0e9 1.3e9} 1.2e9]
} -result {0.25 0.25 0.25}

test compare-spread-refusals {a spread of one frequency, or of a garbled or zero one, is refused} -body {
    list [lindex [refusal {::illtoc::compare::spread {1e9} 1e9}] 1] [lindex [refusal {::illtoc::compare::spread {1e9 1x9} 1e9}] 1] \
        [lindex [refusal {::illtoc::compare::spread {1e9 0} 1e9}] 1]
} -match glob -result {{*two frequencies or more*} {*'1x9' is not a positive number*} {*'0' is not a positive number*}}

# Results file round trip and its refusals
set rows [lmap each [::illtoc::compare::points] {
    dict merge $each [dict create state oscillating hz 2e9 models [dict create square 1.9e9 minimum 3.8e9 short 2.1e9]]
}]
set good [write [file join $scratch results.tcl] [::illtoc::compare::results_text $rows "a test run"]]
set lines [split [string trim [::illtoc::compare::results_text $rows "a test run"]] \n]

test compare-results-round-trip {a results file reads back to the same rows} -body {
    set back [::illtoc::compare::read_results $good]
    list [llength $back] [dict get [lindex $back 5] hz] [dict get [lindex $back 5] models short]
} -result {36 2e+09 2.1e+09}

test compare-results-missing {a results file without a point, or with none, is refused} -body {
    set cut [write [file join $scratch cut.tcl] "[join [lrange $lines 0 end-1] \n]\n"]
    set empty [write [file join $scratch empty.tcl] ""]
    list [lindex [refusal {::illtoc::compare::read_results $cut}] 1] [lindex [refusal {::illtoc::compare::read_results $empty}] 1] \
        [lindex [refusal {::illtoc::compare::read_results [file join $scratch absent.tcl]}] 1]
} -match glob -result {{*no point ff-n9-w5*} {*no point tt-n3-w1*} {*no results file*}}

test compare-results-garbled {a garbled, repeated or unknown line is refused} -body {
    set garbled [write [file join $scratch garbled.tcl] "[join [lreplace $lines 3 3 [string map {2e+09 2x+09} [lindex $lines 3]]] \n]\n"]
    set twice [write [file join $scratch twice.tcl] "[join [linsert $lines end [lindex $lines 4]] \n]\n"]
    set model [write [file join $scratch model.tcl] "[join [lreplace $lines 3 3 [string map {short cubic} [lindex $lines 3]]] \n]\n"]
    set stray [write [file join $scratch stray.tcl] "[join [concat $lines {{point tt 11 1e-06 oscillating 2e+09 square 1.9e+09 minimum 3.8e+09 short 2.1e+09}}] \n]\n"]
    lmap path [list $garbled $twice $model $stray] {lindex [refusal {::illtoc::compare::read_results $path}] 1}
} -match glob -result {{*'2x+09' is not a positive number*} {*given twice*} {*'cubic' is not one model*} {*tt-n11-w1 is not a point*}}

# Hand count of the tap load: sg13g2_inv_1 has NMOS 0.74 um and PMOS
# 1.12 um on A, so 0.74 x 1.5 + 1.12 x 1.0 = 2.23 fF on the stand-in fit
test compare-tap-load {the tap buffer's input from the kit's cell and the fit} -body {
    set load [::illtoc::compare::tap_load $fit]
    say [format "tap load %.4f fF, hand 2.23 fF" [expr {$load * 1e15}]]
    expr {abs($load / 2.23e-15 - 1) < 1e-6}
} -result 1

test compare-measured {the study's and the block's figures of the record are found} -body {
    set measured [::illtoc::compare::measured [file join $root sizing ring_timebase.tcl] [file join $root study results block.md]]
    say "measured: $measured"
    list [dict get $measured candidate] [string is double -strict [dict get $measured block_ghz]] [string is double -strict [dict get $measured reach_-20]]
} -result {w35_s075 1 1}

test compare-measured-no-block-row {a block table without the extracted block's row is refused} -body {
    set text [case ../../study/results/block.md]
    set path [write [file join $scratch block.md] [regsub -line {^\| extracted block.*$} $text ""]]
    lindex [refusal {::illtoc::compare::measured [file join $root sizing ring_timebase.tcl] $path}] 1
} -match glob -result {*no row of the extracted block*}

# Second measurement of a simulated frequency: ngspice's own measure of
# twenty periods in the same ring, against the edge count of the deck
test compare-second-measure {the comparison's frequency against ngspice's own period measure} -body {
    set deck [::illtoc::compare::deck $point $::illtoc::compare::step]
    set values [::illtoc::ngspice::run [file join $scratch ring] $deck -expect [::illtoc::ngspice::edge_names ring]]
    set hz [::illtoc::ngspice::hz [::illtoc::ngspice::frequency $values ring]]
    set second [string map [list ".endc" "meas tran rise_a when v(R0)=0.6 rise=10\nmeas tran rise_b when v(R0)=0.6 rise=30\nlet second_hz = 20 / (rise_b - rise_a)\nprint second_hz\n.endc"] $deck]
    set values [::illtoc::ngspice::run [file join $scratch second] $second -expect second_hz]
    set other [dict get $values second_hz]
    say [format "tt, N 3, Wn 1 um: %.5f GHz from the edge count, %.5f GHz from rises 10 to 30" [expr {$hz / 1e9}] [expr {$other / 1e9}]]
    expr {abs($hz / $other - 1) < 0.001}
} -result 1

test compare-plain-deck-refusals {a plain ring deck refuses an even ring and an unknown corner} -body {
    list [lindex [refusal {::illtoc::compare::deck [dict create corner tt stages 4 wn 1e-6] 2e-12}] 1] \
        [lindex [refusal {::illtoc::compare::deck [dict create corner nokit stages 3 wn 1e-6] 2e-12}] 1]
} -match glob -result {{*not an odd stage count*} {*corner 'nokit' is not one of*}}

cleanupTests
