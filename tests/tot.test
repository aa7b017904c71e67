# ToT figures from bench logs

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::tot

proc say {text} {
    puts "tot: $text"
    flush stdout
}

# Edge times of an ideal ring, 1 ns apart, first edge at 600 ps
proc ideal {{count 31}} {
    set edges {}
    for {set rank 1} {$rank <= $count} {incr rank} {
        lappend edges [expr {1000.0 * $rank - 400}]
    }
    return $edges
}

# Move the edges of a list by a dict of rank and shift (ps)
proc shifted {edges shifts} {
    set moved {}
    set rank 0
    foreach at $edges {
        incr rank
        if {[dict exists $shifts $rank]} {
            set at [expr {$at + [dict get $shifts $rank]}]
        }
        lappend moved $at
    }
    return $moved
}

# Transitions of a list of edges, code k from edge k
proc transitions {edges latency} {
    lmap at $edges {expr {$at + $latency}}
}

# Code that a gate leaves, counted from the transitions
proc code_of {edges latency width} {
    ::illtoc::tot::expected [transitions $edges $latency] $width
}

# Write a bench log as the deck prints it. Both parities share one stop
# latency. The sweep has eleven coarse gates a quarter period apart from a
# period before edge 4, then gates half the bracket either side of the
# changes to codes 4 and 5, and the checks sit 300 ps either side of the
# last transition below 30 ns and the first past 2 ns.
proc synthetic {edges {latency -300.0} {bracket 0.8}} {
    set lines [list "tot: trimmed at VCTRL 0.60433 V" \
        "tot: long gate rises at 356.1 ps and runs to 31400 ps, [llength $edges] rising crossings of CK"]
    set rank 0
    foreach at $edges {
        incr rank
        lappend lines [format "tot: edge %d at %.8g ps" $rank $at]
    }
    foreach bit {0 1 2 3 4} windows {32 16 8 4 2} {
        lappend lines "tot: long gate bit $bit toggles wrongly in 0 of $windows windows"
    }
    set index 0
    set start [expr {[lindex $edges 3] - 1000}]
    for {set step 0} {$step < 11} {incr step} {
        set width [expr {$start + 250 * $step}]
        lappend lines [format "tot: sweep gate %d coarse width %.6g ps code %d changed 0" \
            $index $width [code_of $edges $latency $width]]
        incr index
    }
    foreach target {4 5} {
        set change [expr {[lindex $edges $target-1] + $latency}]
        set above [expr {int(ceil(($change - $start) / 250.0))}]
        lappend lines "tot: the change to code $target lies between coarse gates [expr {$above - 1}] and $above"
        foreach width [list [expr {$change - $bracket / 2}] [expr {$change + $bracket / 2}]] {
            lappend lines [format "tot: sweep gate %d bisect to code %d width %.6g ps code %d changed 0" \
                $index $target $width [code_of $edges $latency $width]]
            incr index
        }
    }
    set high 0
    set low 0
    set rank 0
    foreach at [transitions $edges $latency] {
        incr rank
        if {$at <= 30000} {
            set high $rank
        }
        if {$at >= 2000 && $low == 0} {
            set low $rank
        }
    }
    lappend lines "tot: checks either side of the transitions to codes $high and $low"
    set index 0
    foreach rank [list $high $high $low $low] side {-300 300 -300 300} {
        set width [expr {[lindex $edges $rank-1] + $latency + $side}]
        lappend lines [format "tot: check gate %d width %.6g ps code %d changed 0" \
            $index $width [code_of $edges $latency $width]]
        incr index
    }
    lappend lines "tot: done"
    return [join $lines \n]\n
}

# Figures of a log, rounded to the digits a test compares
proc figures {text} {
    set result {}
    dict for {name value} [::illtoc::tot::figures [::illtoc::tot::read_log $text]] {
        dict set result $name [format %.4f $value]
    }
    return $result
}

proc figure {text name} {
    dict get [figures $text] $name
}

# Replace the first line of a log that matches a pattern
proc edited {text pattern replacement} {
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern '$pattern' matched $count lines"
    }
    return $text
}

proc refusal {text} {
    if {[catch {::illtoc::tot::figures [::illtoc::tot::read_log $text]} message]} {
        return $message
    }
    return "no refusal"
}

say "running the figure tests"

# Ideal ring
test tot-ideal {an ideal ring has no INL, DNL or code errors} -body {
    figures [synthetic [ideal]]
} -result {inl_lsb 0.0000 dnl_lsb 0.0000 first_edge_periods 0.6000 stop_errors 0.0000 check_misses 0.0000 count_misses 0.0000 lsb_ps 1000.0000 transitions 28.0000 latency_even_ps -300.0000 latency_odd_ps -300.0000 bracket_ps 0.8000}

# Known INL. The shift falls by (d + m) / 7 a code from d at codes 16 and 17
# to -m at codes 9 and 24, then rises back to zero at codes 3 and 30, with
# m = 4 d / 6.5. It is symmetric about the middle of the window (codes 3 to
# 30) and sums to zero, so the fitted line stays where it was, the largest
# INL is d and the largest DNL is (d + m) / 7.
proc triangle {d} {
    set m [expr {4 * $d / 6.5}]
    set shifts {}
    for {set rank 3} {$rank <= 30} {incr rank} {
        set j [expr {abs($rank - 16.5)}]
        if {$j <= 7.5} {
            dict set shifts $rank [expr {$d - ($d + $m) / 7 * ($j - 0.5)}]
        } else {
            dict set shifts $rank [expr {-$m * (13.5 - $j) / 6}]
        }
    }
    return [shifted [ideal] $shifts]
}

test tot-inl-inside {INL just inside 1 LSB} -body {
    set found [figures [synthetic [triangle 995]]]
    list [dict get $found inl_lsb] [dict get $found dnl_lsb] [dict get $found lsb_ps] [expr {[dict get $found inl_lsb] <= 1.0}]
} -result {0.9950 0.2296 1000.0000 1}

test tot-inl-past {INL just past 1 LSB} -body {
    set found [figures [synthetic [triangle 1005]]]
    list [dict get $found inl_lsb] [expr {[dict get $found inl_lsb] > 1.0}]
} -result {1.0050 1}

# Unequal errors. Each pattern is symmetric about the middle of the window
# and sums to zero, so the fitted line stays put and each INL is its shift.
test tot-inl-positive-last {the largest INL is positive and comes after smaller negative ones} -body {
    figure [synthetic [shifted [ideal] {6 -300 10 -300 16 600 17 600 23 -300 27 -300}]] inl_lsb
} -result 0.6000

test tot-inl-negative-first {the largest INL is negative and comes before smaller positive ones} -body {
    figure [synthetic [shifted [ideal] {5 -600 15 300 16 300 17 300 18 300 28 -600}]] inl_lsb
} -result 0.6000

test tot-largest-orders {the largest magnitude is picked whichever its sign and place} -body {
    list [::illtoc::tot::largest {0.3 -0.7 0.2}] [::illtoc::tot::largest {-0.2 0.5 -0.4}] \
        [::illtoc::tot::largest {0.7 -0.3}] [::illtoc::tot::largest {-0.7 0.3}]
} -result {0.7 0.5 0.7 0.7}

# A missing transition. Without edge 16 the transitions of codes 3 to 29
# step by 2 ns once, so the fitted LSB is 1000 (1 + 91 / 1638) ps and the
# DNL at the step is 2000 / LSB - 1.
test tot-missing-transition {an edge that never reaches the counter shows as DNL} -body {
    set edges [ideal 32]
    set edges [lreplace $edges 15 15]
    set found [figures [synthetic $edges]]
    list [dict get $found dnl_lsb] [dict get $found lsb_ps] [dict get $found transitions]
} -result {0.8947 1055.5556 27.0000}

# Codes that skip, and codes that change after the stop
test tot-skip-coarse {a coarse gate two codes away from its neighbours counts as a stop error} -body {
    figure [edited [synthetic [ideal]] {^(tot: sweep gate 0 coarse width \S+ ps code )3} {\15}] stop_errors
} -result 1.0000

test tot-skip-bisect {a bisected gate one code past its neighbours counts as a stop error} -body {
    figure [edited [synthetic [ideal]] {^(tot: sweep gate 12 bisect to code 4 width \S+ ps code )4} {\15}] stop_errors
} -result 1.0000

test tot-changed-sweep {a sweep gate whose code changes after the stop counts as a stop error} -body {
    figure [edited [synthetic [ideal]] {^(tot: sweep gate 5 coarse width .*changed )0} {\11}] stop_errors
} -result 1.0000

# The neighbours are those of the nearest transition. Coarse gate 4 ends
# 300 ps past the change to code 4 and 700 ps before the change to code 5,
# and gate 5 ends 550 ps past the one and 450 ps before the other.
test tot-nearest-lower {a gate nearer the lower transition may not read the code above it} -body {
    figure [edited [synthetic [ideal]] {^(tot: sweep gate 4 coarse width \S+ ps code )4} {\15}] stop_errors
} -result 1.0000

test tot-nearest-upper {a gate nearer the upper transition may read the code above it} -body {
    list [figure [edited [synthetic [ideal]] {^(tot: sweep gate 5 coarse width \S+ ps code )4} {\15}] stop_errors] \
        [figure [edited [synthetic [ideal]] {^(tot: sweep gate 5 coarse width \S+ ps code )4} {\13}] stop_errors]
} -result {0.0000 1.0000}

test tot-check-skip {a check gate one code off counts as a check miss} -body {
    figure [edited [synthetic [ideal]] {^(tot: check gate 2 width \S+ ps code )2} {\13}] check_misses
} -result 1.0000

test tot-check-changed {a check gate whose code changes after the stop counts as a check miss} -body {
    figure [edited [synthetic [ideal]] {^(tot: check gate 0 width .*changed )0} {\11}] check_misses
} -result 1.0000

test tot-count-miss {windows in which bits toggle other than once add up to the count misses} -body {
    set text [edited [synthetic [ideal]] {^(tot: long gate bit 1 toggles wrongly in )0} {\12}]
    figure [edited $text {^(tot: long gate bit 3 toggles wrongly in )0} {\11}] count_misses
} -result 3.0000

test tot-wrap {a gate past 32 transitions leaves the code modulo 32} -body {
    set transitions [transitions [ideal 34] -300]
    list [::illtoc::tot::expected $transitions 30500] [::illtoc::tot::expected $transitions 31500] \
        [::illtoc::tot::expected $transitions 32500]
} -result {31 0 1}

# Brackets either side of the 2 ps limit
test tot-bracket-inside {a bisection bracket just inside 2 ps places the change} -body {
    figure [synthetic [ideal] -300 1.98] bracket_ps
} -result 1.9800

test tot-bracket-past {a bisection bracket of 2 ps fails} -body {
    refusal [synthetic [ideal] -300 2.0]
} -match glob -result {tot: the change to code 4 lies between * ps, not within 2.0 ps}

# Logs that must fail
test tot-truncated {a log that stops before 'tot: done' fails} -body {
    set text [synthetic [ideal]]
    refusal [string range $text 0 [string first "tot: check gate 2" $text]-1]
} -result {tot: the log has no line 'tot: done', so the bench did not finish}

test tot-empty {an empty log fails} -body {
    refusal ""
} -result {tot: the log has no line 'tot: done', so the bench did not finish}

test tot-garbled-number {a garbled width fails} -body {
    refusal [edited [synthetic [ideal]] {^(tot: sweep gate 2 coarse width )\S+} {\13.1.5}]
} -result {tot: '3.1.5' is not a number in line 'tot: sweep gate 2 coarse width 3.1.5 ps code 3 changed 0'}

test tot-nan {a width of nan fails} -body {
    refusal [edited [synthetic [ideal]] {^(tot: check gate 1 width )\S+} {\1nan}]
} -match glob -result {tot: 'nan' is not a number in line *}

test tot-fractional-code {a code that is not a whole number fails} -body {
    refusal [edited [synthetic [ideal]] {^(tot: check gate 1 width \S+ ps code )\S+} {\128.5}]
} -match glob -result {tot: '28.5' is not a whole number in line *}

test tot-edge-gap {a gap in the edge numbers fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: edge 7 at} {tot: edge 8 at}]
} -result {tot: edge 8 follows edge 6}

test tot-edge-order {an edge earlier than the one before it fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: edge 7 at \S+} {tot: edge 7 at 5500}]
} -result {tot: edge 7 at 5500.0 ps is not later than the edge before it}

test tot-edge-count {a long gate that lists fewer edges than it declares fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: edge 31 at \S+ ps\n} {}]
} -result {tot: the long gate declares 31 edges and lists 30}

test tot-count-missing {a long gate that checks four bits fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: long gate bit 4 toggles wrongly in \S+ of \S+ windows\n} {}]
} -result {tot: the long gate checks the toggles of 4 bits, not 5}

test tot-count-order {a bit out of order fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: long gate bit 3 } {tot: long gate bit 4 }]
} -result {tot: the long gate's bit 4 follows 3 bits}

test tot-count-garbled {more wrong windows than windows fails} -body {
    refusal [edited [synthetic [ideal]] {^(tot: long gate bit 2 toggles wrongly in )0} {\19}]
} -result {tot: more wrong windows than windows in line 'tot: long gate bit 2 toggles wrongly in 9 of 8 windows'}

test tot-unknown-line {a bench message that is not a data line fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: the change to code 5 lies.*$} {tot: the coarse gates do not bracket the change to code 5}]
} -result {tot: the bench reports 'tot: the coarse gates do not bracket the change to code 5'}

test tot-flag-garbled {a changed flag other than 0 or 1 fails} -body {
    refusal [edited [synthetic [ideal]] {^(tot: sweep gate 4 coarse width .*changed )0} {\12}]
} -match glob -result {tot: '2' is not a flag in line *}

test tot-sweep-order {a sweep gate out of order fails} -body {
    refusal [edited [synthetic [ideal]] {^tot: sweep gate 4 } {tot: sweep gate 5 }]
} -result {tot: sweep gate 5 follows 4 sweep gates}

test tot-after-done {a line after 'tot: done' fails} -body {
    refusal "[synthetic [ideal]]tot: check gate 4 width 2000 ps code 1 changed 0\n"
} -result {tot: line 'tot: check gate 4 width 2000 ps code 1 changed 0' follows 'tot: done'}

test tot-short-long-gate {a long gate whose transitions end before 30 ns fails} -body {
    refusal [synthetic [ideal 30]]
} -result {tot: the last transition lies at 29300.0 ps, so the long gate does not reach 30000.0 ps}

test tot-one-parity {a sweep that bisects one parity only fails} -body {
    set text [synthetic [ideal]]
    set text [edited $text {^(tot: sweep gate 13 bisect to code )5} {\16}]
    refusal [edited $text {^(tot: sweep gate 14 bisect to code )5} {\16}]
} -match glob -result {tot: the sweep bisects the changes to codes *, not one even and one odd code}

test tot-check-undecided {a check gate within 0.1 LSB of a transition fails} -body {
    refusal [edited [synthetic [ideal]] {^(tot: check gate 1 width )\S+} {\129320}]
} -result {tot: a check gate of 29320.0 ps ends within 0.1 LSB of a transition}

# The post script on a run folder
proc post {log} {
    set folder [file join $::root build tests tot [incr ::posts]]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches tot.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output]
}
set posts 0

test tot-post-figures {the post script prints the figures of a log} -body {
    lassign [post "ngspice lines\n[synthetic [triangle 995]]"] status output
    regexp -line {^inl_lsb = (\S+)$} $output -> inl
    list $status [format %.4f $inl] [regexp -line {^stop_errors = 0$} $output]
} -result {0 0.9950 1}

test tot-post-garbled {the post script fails on a garbled log} -body {
    post [edited [synthetic [ideal]] {^(tot: edge 3 at )\S+} {\1x}]
} -result {1 {tot: 'x' is not a number in line 'tot: edge 3 at x ps'
child process exited abnormally}}

test tot-post-missing {the post script fails without a run log} -body {
    post ""
} -match glob -result {1 {tot: * is missing*}}

cleanupTests
