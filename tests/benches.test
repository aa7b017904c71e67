# Bench decks on stand-in cells

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::tot

# Set the kit
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set runs 0
set started [clock milliseconds]

# Cell of each deck and the prefix of its stand-ins
set cells {
    tspc.sp {tspc_toggle tspc_standin}
    tspc_hold.sp {tspc_toggle tspc_standin}
    freq.sp {ring_timebase freq_standin}
    tune.sp {ring_timebase tune_standin}
    power.sp {ring_timebase power_standin}
    tempco.sp {ring_timebase tempco_standin}
    supply.sp {ring_timebase supply_standin}
    hold.sp {ring_timebase hold_standin}
    tot.sp {ring_timebase tot_standin}
}

proc say {text} {
    puts "benches: $text"
    flush stdout
}

# Tell whether the kit's ngspice search path holds a file
proc in_kit {name} {
    set kit [file join $::env(PDK_ROOT) $::env(PDK)]
    set found [glob -nocomplain -- [file join $kit libs.tech ngspice models $name] [file join $kit libs.ref * spice $name]]
    expr {[llength $found] > 0}
}

# Run a bench deck on a stand-in cell and collect what ngspice printed.
# The result is a dict with the exit status, the problem lines, the
# name = value figures, the speed bench's run lines and the lines that
# begin with the name of the deck, or of a file it includes, and a colon.
# The deck is read from benches/ unless another folder is given.
proc bench {deck standin {decks {}}} {
    if {$decks eq ""} {
        set decks [file join $::root benches]
    }
    set folder [file join $::root build tests benches [file rootname $deck] $standin]
    file delete -force $folder
    file mkdir $folder
    lassign [dict get $::cells $deck] subcircuit prefix

    # Swap the cell netlist for the stand-in
    set channel [open [file join $decks $deck] r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -exact $lines ".include ../build/netlist/$subcircuit.spice"]
    if {$index < 0} {
        error "$deck has no line '.include ../build/netlist/$subcircuit.spice'"
    }
    set cell ${prefix}_$standin.spice
    set lines [lreplace $lines $index $index ".include $cell"]

    # Swap the record's bench parameters for the fixed ones of the tests
    set swapped [list $cell]
    set index [lsearch -exact $lines ".include ../build/sizing/$subcircuit.spice"]
    if {$index >= 0} {
        set params [file rootname $deck]_params.spice
        set lines [lreplace $lines $index $index ".include $params"]
        file copy [file join $::here cases $params] $folder
        lappend swapped $params
    }

    # Copy what the deck includes from its own folder (the control script
    # of tune.sp), and what those files include. A name found neither
    # there nor in the kit stops the test before ngspice runs.
    set prefixes [list [file rootname $deck]]
    set copied {}
    set queue [list $lines]
    while {[llength $queue] > 0} {
        set queue [lassign $queue text]
        foreach line $text {
            if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)\s*$} $line -> name]} {
                continue
            }
            if {$name in $swapped || $name in $copied} {
                continue
            }
            set source [file join $decks $name]
            if {[file isfile $source]} {
                file mkdir [file dirname [file join $folder $name]]
                file copy $source [file join $folder $name]
                lappend copied $name
                lappend prefixes [file rootname [file tail $name]]
                set channel [open $source r]
                lappend queue [split [read $channel] \n]
                close $channel
            } elseif {![in_kit $name]} {
                error "$deck includes $name, found neither beside the deck in $decks nor in the kit"
            }
        }
    }
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    if {[file exists [file join $::here cases $cell]]} {
        file copy [file join $::here cases $cell] $folder
    }
    file copy $::spiceinit $folder

    # Run ngspice in the run folder
    say "running $deck on $cell"
    set start [clock milliseconds]
    set directory [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output options]
    cd $directory
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    incr ::runs
    set channel [open [file join $folder ngspice.log] w]
    puts $channel $output
    close $channel

    # Read the exit status
    set exit 0
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit [lindex $code 2]}
            CHILDKILLED {set exit "killed by [lindex $code 2]"}
            default {set exit "not run: $output"}
        }
    }

    # Collect problems, figures, runs and notes. Warnings count as problems,
    # because ngspice drops an instance line it cannot read with only a
    # warning and simulates the rest.
    set problems {}
    set figures {}
    set speed {}
    set notes {}
    foreach line [split $output \n] {
        if {[regexp -nocase {error|warning|fatal|failed!|aborted|interrupted} $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp {^tspc: run \d+ at (\S+) GHz and \S+ V (divides by two|fails)$} $line -> ghz verdict]} {
            lappend speed $ghz [expr {$verdict eq "fails" ? "fail" : "pass"}]
        }
        if {[regexp {^(\w+): } $line -> name] && $name in $prefixes} {
            lappend notes $line
        }
    }
    say "$deck on $cell: exit $exit, [llength $problems] problem lines, [dict size $figures] figures, $seconds s"
    return [dict create exit $exit problems $problems figures $figures speed $speed notes $notes folder $folder]
}

# Return the named figures in the given formats, or fail the test unless
# ngspice ran cleanly and printed every one of them as a number
proc measured {run formats} {
    set log [file join [dict get $run folder] ngspice.log]
    if {[dict get $run exit] ne "0"} {
        error "ngspice exit [dict get $run exit], see $log"
    }
    if {[llength [dict get $run problems]] > 0} {
        error "ngspice printed '[lindex [dict get $run problems] 0]', see $log"
    }
    set result {}
    foreach {name format} $formats {
        if {![dict exists $run figures $name]} {
            error "no figure $name, see $log"
        }
        set value [dict get $run figures $name]
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number, see $log"
        }
        lappend result $name [format $format $value]
    }
    say "measured $result"
    return $result
}

# Tell whether ngspice failed and which named figures it printed anyway
proc outcome {run names} {
    if {[dict get $run exit] ne "0" || [llength [dict get $run problems]] > 0} {
        set result failed
    } else {
        set result clean
    }
    foreach name $names {
        if {[dict exists $run figures $name]} {
            lappend result $name [dict get $run figures $name]
        } else {
            lappend result $name absent
        }
    }
    say "outcome $result"
    return $result
}

# Tell whether the frequency bench typed the ring as running or stalled,
# with its rising crossings in the window
proc typed {run} {
    set result untyped
    foreach line [dict get $run notes] {
        if {[regexp {^freq: no oscillation, (\d+) rising crossings} $line -> edges]} {
            set result [list stalled $edges]
        } elseif {[regexp {^freq: (\d+) rising crossings of R0 cover only} $line -> edges]} {
            set result [list short $edges]
        } elseif {[regexp {^freq: (\d+) rising crossings of R0 span} $line -> edges]} {
            set result [list running $edges]
        }
    }
    say "typed $result"
    return $result
}

# List the tune bench's search levels as VCTRL and frequency pairs, from
# its trim lines
proc levels {run} {
    set result {}
    foreach line [dict get $run notes] {
        if {[regexp {^trim: level (\d+) at VCTRL (\S+) V, \d+ rising crossings .* about (\S+) GHz$} $line -> k vctrl ghz] && $k >= 2} {
            lappend result $vctrl $ghz
        }
    }
    say "levels $result"
    return $result
}

# Compare the search levels with expected VCTRL and frequency pairs, to
# 0.1 mV and 0.2 MHz, and give the levels found when they differ
proc follows {run expected} {
    set found [levels $run]
    if {[llength $found] != [llength $expected]} {
        return $found
    }
    foreach {vctrl ghz} $found {expected_vctrl expected_ghz} $expected {
        if {abs($vctrl - $expected_vctrl) > 1e-4 || abs($ghz - $expected_ghz) > 2e-4} {
            return $found
        }
    }
    return "as expected"
}

# Count the rising crossings that the tune bench found at one level
proc crossings {run level} {
    foreach line [dict get $run notes] {
        if {[regexp {^trim: level (\d+) at VCTRL \S+ V, (\d+) rising crossings} $line -> k edges] && $k == $level} {
            say "level $level has $edges crossings"
            return $edges
        }
    }
    error "no trim line for level $level, see [file join [dict get $run folder] ngspice.log]"
}

# Name what the tune bench's other trim and tune lines tell, in order
proc told {run} {
    set result {}
    foreach line [dict get $run notes] {
        switch -regexp -matchvar match -- $line {
            {^trim: level \d+ at VCTRL } {}
            {^trim: level (\d+) stopped early} {lappend result "level [lindex $match 1] stopped"}
            {^trim: 1 GHz is not inside} {lappend result unbracketed}
            {^trim: trimmed at VCTRL \S+ V by search transient (\d+) of (\d+)$} {
                lappend result "trimmed [lindex $match 1] of [lindex $match 2]"
            }
            {^trim: no search level gave} {lappend result "no search level ran"}
            {^tune: no whole periods spanning 3 ns at VCTRL 1.2 V} {lappend result "no f_high"}
            {^tune: .* so f_low_ghz is an upper bound$} {lappend result "f_low bound"}
            {^tune: the search found no level near 1 GHz} {lappend result "no f_trim"}
            default {lappend result "unread: $line"}
        }
    }
    say "told $result"
    return $result
}

# Compare a measured figure with a known value to a relative tolerance
proc near {run name expected tolerance} {
    set value [dict get [measured $run [list $name %.9g]] $name]
    set error [expr {abs($value / $expected - 1)}]
    if {$error <= $tolerance} {
        return "within [expr {100 * $tolerance}] %"
    }
    return "off by [format %.3f [expr {100 * $error}]] %"
}

# Compare the power bench's figures with hand values to a relative
# tolerance, and name each figure that differs
proc agrees {run expected tolerance} {
    set result {}
    foreach {name value} $expected {
        set verdict [near $run $name $value $tolerance]
        if {![string match within* $verdict]} {
            lappend result "$name $verdict"
        }
    }
    if {[llength $result] == 0} {
        set result "as expected"
    }
    say "agrees $result"
    return $result
}

# Name what the power bench's trim and power lines tell, in order
proc reported {run} {
    set result {}
    foreach line [dict get $run notes] {
        switch -regexp -matchvar match -- $line {
            {^trim: level \d+ at VCTRL } {}
            {^trim: 1 GHz is not inside} {lappend result unbracketed}
            {^trim: trimmed at VCTRL } {lappend result trimmed}
            {^power: trimmed at VCTRL \S+ V, 32 periods from } {lappend result measured}
            {^power: (\d+) rising crossings of R0 after the settling time, fewer than 33} {
                lappend result "[lindex $match 1] crossings"
            }
            {^power: the trim search found no level near 1 GHz} {lappend result "no trim"}
            default {lappend result "unread: $line"}
        }
    }
    say "reported $result"
    return $result
}

# Name what the tempco, supply and hold lines tell, in order
proc logged {run} {
    set result {}
    foreach line [dict get $run notes] {
        switch -regexp -matchvar match -- $line {
            {^tempco: \S+ C, \d+ rising crossings of R0 } {}
            {^supply: VDD \S+ V, \d+ rising crossings of R0 } {}
            {^(?:tempco|supply): fewer than three crossings .* at (.+), so it gives no frequency$} {
                lappend result "no frequency at [lindex $match 1]"
            }
            {^(?:tempco|supply): the transient at (.+) stopped early} {lappend result "stopped at [lindex $match 1]"}
            {^tempco: a temperature gave no frequency, so no spread_pct} {lappend result "no spread"}
            {^supply: a supply gave no frequency, so no change_pct} {lappend result "no change"}
            {^hold: transient to \S+ s, ring parked} {}
            {^hold: code \d+ after reset and \d+ after the gate$} {}
            {^hold: the transient stopped early} {lappend result stopped}
            default {lappend result "unread: $line"}
        }
    }
    say "logged $result"
    return $result
}

# Speed bench, cells that divide
test tspc-speed-swing-95 {a divider swinging to 95 % of VDD passes every run up to the top of the search} -body {
    set run [bench tspc.sp swing_95]
    list {*}[measured $run {f_max_ghz %.4f}] runs [dict get $run speed]
} -result {f_max_ghz 12.3438 runs {1 pass 2 pass 3 pass 4 pass 5 pass 6 pass 8 pass 10 pass 11.25 pass 11.875 pass 12.1875 pass 12.3438 pass}}

test tspc-speed-slow-q {a Q that loses its swing between 7.19 and 7.2 GHz bisects to the last step below} -body {
    set run [bench tspc.sp slow_q]
    list {*}[measured $run {f_max_ghz %.4f}] runs [dict get $run speed]
} -result {f_max_ghz 7.1250 runs {1 pass 2 pass 3 pass 4 pass 5 pass 6 pass 8 fail 10 fail 7 pass 7.5 fail 7.25 fail 7.125 pass}}

# Speed bench, cells that do not divide
test tspc-speed-qb-swing-85 {a QB that stops at 85 % of VDD fails every run} -body {
    set run [bench tspc.sp qb_swing_85]
    list {*}[measured $run {f_max_ghz %.4f}] runs [dict get $run speed]
} -result {f_max_ghz 0.0000 runs {1 fail 2 fail 3 fail 4 fail 5 fail 6 fail 8 fail 10 fail}}

test tspc-speed-divide-by-one {a Q that follows CK fails every run} -body {
    set run [bench tspc.sp divide_by_one]
    list {*}[measured $run {f_max_ghz %.4f}] runs [dict get $run speed]
} -result {f_max_ghz 0.0000 runs {1 fail 2 fail 3 fail 4 fail 5 fail 6 fail 8 fail 10 fail}}

test tspc-speed-stuck {a cell held in reset, whose outputs never cross, fails every run} -body {
    set run [bench tspc.sp stuck]
    list {*}[measured $run {f_max_ghz %.4f}] runs [dict get $run speed]
} -result {f_max_ghz 0.0000 runs {1 fail 2 fail 3 fail 4 fail 5 fail 6 fail 8 fail 10 fail}}

# Speed bench, broken inputs
test tspc-speed-missing-include {a missing cell netlist ends in an error with no figure} -body {
    outcome [bench tspc.sp absent] f_max_ghz
} -result {failed f_max_ghz absent}

test tspc-speed-garbled {a garbled cell netlist line ends in an error with no figure} -body {
    outcome [bench tspc.sp garbled] f_max_ghz
} -result {failed f_max_ghz absent}

test tspc-speed-failed-run {a cell with no operating point ends in an error with no figure} -body {
    outcome [bench tspc.sp misspelled_node] f_max_ghz
} -result {failed f_max_ghz absent}

# Hold bench, worst node and window
test tspc-hold-reset-worst {Q at 0.31 V after reset outweighs QB at 0.1 V after the pulse} -body {
    set run [bench tspc_hold.sp hold_reset_worst]
    measured $run {droop_v %.3f q_max_reset %.3f qb_max_pulse %.3f toggled %.0f}
} -result {droop_v 0.310 q_max_reset 0.310 qb_max_pulse 0.100 toggled 1}

test tspc-hold-pulse-worst {QB at 0.31 V after the pulse outweighs Q at 0.1 V after reset} -body {
    set run [bench tspc_hold.sp hold_pulse_worst]
    measured $run {droop_v %.3f q_max_reset %.3f qb_max_pulse %.3f toggled %.0f}
} -result {droop_v 0.310 q_max_reset 0.100 qb_max_pulse 0.310 toggled 1}

test tspc-hold-stored-worst {S falling 0.34 V outweighs Q and QB, and S left at 0.13 V is not toggled} -body {
    set run [bench tspc_hold.sp hold_stored_worst]
    measured $run {droop_v %.3f s_min_reset %.3f q_max_reset %.3f qb_max_pulse %.3f s_after %.3f toggled %.0f}
} -result {droop_v 0.340 s_min_reset 0.860 q_max_reset 0.200 qb_max_pulse 0.150 s_after 0.130 toggled 0}

test tspc-hold-inside {Q falling 0.29 V reads 0.29 V, and S left at 0.11 V is toggled} -body {
    set run [bench tspc_hold.sp hold_inside]
    measured $run {droop_v %.3f q_min_pulse %.3f s_after %.3f toggled %.0f}
} -result {droop_v 0.290 q_min_pulse 0.910 s_after 0.110 toggled 1}

# Hold bench, broken inputs
test tspc-hold-missing-include {a missing cell netlist ends in an error with no figure} -body {
    outcome [bench tspc_hold.sp absent] {droop_v toggled}
} -result {failed droop_v absent toggled absent}

test tspc-hold-garbled {a garbled cell netlist line ends in an error with no figure} -body {
    outcome [bench tspc_hold.sp garbled] {droop_v toggled}
} -result {failed droop_v absent toggled absent}

test tspc-hold-failed-run {a cell with no operating point ends in an error with no figure} -body {
    outcome [bench tspc_hold.sp misspelled_node] {droop_v toggled}
} -result {failed droop_v absent toggled absent}

# Frequency bench, rings that run
test freq-known {a ring whose period drops from 1.25 to 0.95 ns before the window reads 1/0.95 ns} -body {
    set run [bench freq.sp known]
    list [typed $run] [near $run f_ghz [expr {1 / 0.95}] 0.001]
} -result {{running 6} {within 0.1 %}}

test freq-span-long {four crossings 1.02 ns apart cover 3.06 ns, just over 3 ns, and read 1/1.02 ns} -body {
    set run [bench freq.sp span_long]
    list [typed $run] [near $run f_ghz [expr {1 / 1.02}] 0.001]
} -result {{running 4} {within 0.1 %}}

test freq-span-short {four crossings 0.98 ns apart cover 2.94 ns, just under 3 ns, so no figure is printed} -body {
    set run [bench freq.sp span_short]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {clean f_ghz absent short 4}

test freq-three-crossings {three crossings 2.2 ns apart, the last 50 ps before the window closes, read 1/2.2 ns} -body {
    set run [bench freq.sp three]
    list [typed $run] [near $run f_ghz [expr {1 / 2.2}] 0.001]
} -result {{running 3} {within 0.1 %}}

# Frequency bench, rings that stall
test freq-two-early {a crossing 50 ps before the window opens leaves two, so the ring is stalled and no figure is printed} -body {
    set run [bench freq.sp two_early]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {clean f_ghz absent stalled 2}

test freq-two-late {a crossing 50 ps after the window closes leaves two, so the ring is stalled and no figure is printed} -body {
    set run [bench freq.sp two_late]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {clean f_ghz absent stalled 2}

test freq-stops {a ring that stops after two crossings in the window is stalled and no figure is printed} -body {
    set run [bench freq.sp stops]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {clean f_ghz absent stalled 2}

test freq-parked {a ring parked low is stalled and no figure is printed} -body {
    set run [bench freq.sp parked]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {clean f_ghz absent stalled 0}

# Frequency bench, broken inputs
test freq-missing-include {a missing block netlist ends in an error with no figure} -body {
    set run [bench freq.sp absent]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {failed f_ghz absent untyped}

test freq-garbled {a garbled block netlist line ends in an error with no figure} -body {
    set run [bench freq.sp garbled]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {failed f_ghz absent untyped}

test freq-no-tap {a block without the net R0 ends in an error with no figure} -body {
    set run [bench freq.sp no_tap]
    list {*}[outcome $run f_ghz] {*}[typed $run]
} -result {failed f_ghz absent untyped}

# Tune bench, the deck's own files
test tune-control-script-missing {a deck whose control script is not beside it stops before ngspice, naming the script} -setup {
    set decks [file join $root build tests benches tune lone]
    file delete -force $decks
    file mkdir $decks
    file copy [file join $root benches tune.sp] $decks
} -body {
    bench tune.sp known $decks
} -returnCodes error -match glob -result {tune.sp includes trim.inc, found neither beside the deck in * nor in the kit}

# Tune bench, a known law
test tune-known {2.5 GHz per volt above 0.3 V reads 2.25 GHz at 1.2 V, the 0.2 GHz bound at 0.3 V, and trims to 1 GHz at 0.7 V} -body {
    set run [bench tune.sp known]
    list [near $run f_high_ghz 2.25 0.001] {*}[measured $run {f_low_ghz %.4f}] \
        [near $run f_trim_ghz 1 0.002] [near $run v_trim 0.7 0.001] \
        [follows $run {0.6100 0.7750 0.7000 1.0000}] [told $run]
} -result {{within 0.1 %} f_low_ghz 0.2000 {within 0.2 %} {within 0.1 %} {as expected} {{trimmed 2 of 2} {f_low bound}}}

# Tune bench, just past each end of the range
test tune-high-below {0.999 GHz at 1.2 V is printed and leaves 1 GHz out of reach, so the search does not run} -body {
    set run [bench tune.sp high_below]
    list [near $run f_high_ghz 0.999 0.0005] {*}[outcome $run f_trim_ghz] [levels $run] [told $run]
} -result {{within 0.05 %} clean f_trim_ghz absent {} {unbracketed {f_low bound} {no f_trim}}}

test tune-high-above {1.003 GHz at 1.2 V puts 1 GHz at 1.1973 V, which the line from 0.3 V finds} -body {
    set run [bench tune.sp high_above]
    list [near $run f_high_ghz 1.003 0.0005] [near $run f_trim_ghz 1 0.002] [near $run v_trim 1.197308 0.0005] \
        [follows $run {0.6100 0.3455 1.1973 1.0000}] [told $run]
} -result {{within 0.05 %} {within 0.2 %} {within 0.05 %} {as expected} {{trimmed 2 of 2} {f_low bound}}}

test tune-low-above {1.002 GHz at 0.3 V is measured, not bounded, and leaves 1 GHz out of reach, so the search does not run} -body {
    set run [bench tune.sp low_above]
    list [near $run f_low_ghz 1.002 0.0005] {*}[outcome $run f_trim_ghz] [levels $run] [told $run]
} -result {{within 0.05 %} clean f_trim_ghz absent {} {unbracketed {no f_trim}}}

test tune-low-below {0.998 GHz at 0.3 V is measured and puts 1 GHz at 0.3018 V, which the line from 0.3 V finds} -body {
    set run [bench tune.sp low_below]
    list [near $run f_low_ghz 0.998 0.0005] [near $run f_trim_ghz 1 0.002] [near $run v_trim 0.301818 0.0005] \
        [follows $run {0.6100 1.3390 0.3018 1.0000}] [told $run]
} -result {{within 0.05 %} {within 0.2 %} {within 0.05 %} {as expected} {{trimmed 2 of 2}}}

# Tune bench, 1 GHz just outside what the search windows see
test tune-settles-slower {a ring that reads above 1 GHz at 1.2 V early but 0.997 GHz in the search windows gets no f_trim_ghz near 1.2 V} -body {
    set run [bench tune.sp settles_slower]
    set high [dict get [measured $run {f_high_ghz %.6f}] f_high_ghz]
    list [expr {$high >= 1}] {*}[outcome $run f_trim_ghz] [lmap {vctrl ghz} [levels $run] {expr {$ghz < 1 ? "below" : "above"}}]
} -result {1 clean f_trim_ghz absent {below below below below below}}

test tune-settles-faster {a ring that reads below 1 GHz at 0.3 V early but 1.004 GHz in the search windows gets no f_trim_ghz near 0.3 V} -body {
    set run [bench tune.sp settles_faster]
    set low [dict get [measured $run {f_low_ghz %.6f}] f_low_ghz]
    list [expr {$low < 1}] {*}[outcome $run f_trim_ghz] [lmap {vctrl ghz} [levels $run] {expr {$ghz < 1 ? "below" : "above"}}]
} -result {1 clean f_trim_ghz absent {above above above above above}}

# Tune bench, the nearest level in either order
test tune-earlier-nearer {with no level within 0.2 %, the first search level at 1.003 GHz is kept over four later ones farther off} -body {
    set run [bench tune.sp earlier_nearer]
    list [near $run f_trim_ghz 1.003 0.0005] [near $run v_trim 0.61 0.0005] \
        [follows $run {0.6100 1.0030 0.6091 1.0058 0.4545 0.5100 0.5338 0.7714 0.6072 1.0115}] [told $run]
} -result {{within 0.05 %} {within 0.05 %} {as expected} {{trimmed 1 of 5} {f_low bound}}}

test tune-later-nearer {with no level within 0.2 %, the fourth search level at 1.0056 GHz replaces three earlier ones and outlasts the fifth} -body {
    set run [bench tune.sp later_nearer]
    list [near $run f_trim_ghz 1.005582 0.0005] [near $run v_trim 0.700633 0.0005] \
        [follows $run {0.6100 0.7690 0.7031 1.0118 0.6986 0.9904 0.7006 1.0056 0.6997 0.9933}] [told $run]
} -result {{within 0.05 %} {within 0.05 %} {as expected} {{trimmed 4 of 5} {f_low bound}}}

test tune-low-two-crossings {two crossings at 0.3 V give the bound 3 over 5 ns, 0.6 GHz} -body {
    set run [bench tune.sp low_two_crossings]
    list {*}[measured $run {f_low_ghz %.4f f_high_ghz %.4f}] [crossings $run 1] [told $run]
} -result {f_low_ghz 0.6000 f_high_ghz 0.8500 2 {unbracketed {f_low bound} {no f_trim}}}

test tune-low-four-crossings {four crossings spanning 3.75 ns at 0.3 V give the measured 0.8 GHz, not a bound} -body {
    set run [bench tune.sp low_four_crossings]
    list [near $run f_low_ghz 0.8 0.001] [crossings $run 1] [told $run]
} -result {{within 0.1 %} 4 {unbracketed {no f_trim}}}

# Tune bench, rings that stall
test tune-parked {a ring that never runs gives no f_high_ghz and no f_trim_ghz, and the search does not run} -body {
    set run [bench tune.sp parked]
    list {*}[outcome $run {f_high_ghz f_low_ghz f_trim_ghz}] [levels $run] [told $run]
} -result {clean f_high_ghz absent f_low_ghz 2.000000e-01 f_trim_ghz absent {} {unbracketed {no f_high} {f_low bound} {no f_trim}}}

test tune-stall-band {a ring stalled at the record's 0.61 V is searched past and trimmed to 1 GHz at 0.7 V} -body {
    set run [bench tune.sp stall_band]
    list [near $run f_trim_ghz 1 0.002] [near $run v_trim 0.7 0.001] \
        [follows $run {0.6100 0.0000 0.9050 1.5125 0.7869 1.2172 0.7427 1.1067 0.7000 1.0000}] [told $run]
} -result {{within 0.2 %} {within 0.1 %} {as expected} {{trimmed 5 of 5} {f_low bound}}}

# Tune bench, broken inputs
test tune-missing-netlist {a missing block netlist ends in an error with no figure} -body {
    set run [bench tune.sp absent]
    list {*}[outcome $run {f_high_ghz f_low_ghz f_trim_ghz v_trim}] [catch {measured $run {f_high_ghz %.4f}}]
} -result {failed f_high_ghz absent f_low_ghz absent f_trim_ghz absent v_trim absent 1}

test tune-garbled {a garbled block netlist line ends in an error with no figure} -body {
    set run [bench tune.sp garbled]
    list {*}[outcome $run {f_high_ghz f_low_ghz f_trim_ghz v_trim}] [catch {measured $run {f_high_ghz %.4f}}]
} -result {failed f_high_ghz absent f_low_ghz absent f_trim_ghz absent v_trim absent 1}

# Tune bench, crossings at the search window's ends
test tune-edge-before-window {a crossing 46 ps before the search window opens is not counted} -body {
    set run [bench tune.sp edge_before_window]
    list [crossings $run 2] [follows $run {0.6100 0.6913 0.7484 1.0000}] [near $run f_trim_ghz 1 0.002]
} -result {3 {as expected} {within 0.2 %}}

test tune-edge-after-window {a crossing 53 ps after the search window closes is not counted} -body {
    set run [bench tune.sp edge_after_window]
    list [crossings $run 2] [follows $run {0.6100 0.7192 0.7310 1.0000}] [near $run f_trim_ghz 1 0.002]
} -result {3 {as expected} {within 0.2 %}}

# Figures of the power bench, and the known stand-in's hand values
set currents {f_ghz ring_bias_ua rest_ua idd_ua parked_ring_bias_ua parked_rest_ua}
set known {ring_bias_ua 100 rest_ua 120 idd_ua 220 parked_ring_bias_ua 40 parked_rest_ua 60}

# Power bench, known currents
test power-known {VDDA at 100 uA and VDD at 120 uA with GATE high, and 40 and 60 uA parked, read to 0.1 % at 1 GHz} -body {
    set run [bench power.sp known]
    list [near $run f_ghz 1 0.002] [agrees $run $known 0.001] [reported $run]
} -result {{within 0.2 %} {as expected} {trimmed measured}}

# Power bench, either side of the sign-off limit
test power-past-limit {300.3 uA in all, 0.1 % over the 300 uA limit, is printed to 0.01 %} -body {
    set run [bench power.sp past_limit]
    set idd [dict get [measured $run {idd_ua %.9g}] idd_ua]
    list [agrees $run {ring_bias_ua 180.3 rest_ua 120 idd_ua 300.3} 0.0001] [expr {$idd > 300 ? "over" : "under"}]
} -result {{as expected} over}

test power-inside-limit {299.7 uA in all, 0.1 % under the 300 uA limit, is printed to 0.01 %} -body {
    set run [bench power.sp inside_limit]
    set idd [dict get [measured $run {idd_ua %.9g}] idd_ua]
    list [agrees $run {ring_bias_ua 179.7 rest_ua 120 idd_ua 299.7} 0.0001] [expr {$idd > 300 ? "over" : "under"}]
} -result {{as expected} under}

# Power bench, each supply read on its own
test power-ring-heavy {VDDA at 250 uA over VDD at 40 uA, and 150 over 30 uA parked, each land on their own figure} -body {
    set run [bench power.sp ring_heavy]
    agrees $run {ring_bias_ua 250 rest_ua 40 idd_ua 290 parked_ring_bias_ua 150 parked_rest_ua 30} 0.001
} -result {as expected}

test power-rest-heavy {VDD at 250 uA over VDDA at 40 uA, and 150 over 30 uA parked, each land on their own figure} -body {
    set run [bench power.sp rest_heavy]
    agrees $run {ring_bias_ua 40 rest_ua 250 idd_ua 290 parked_ring_bias_ua 30 parked_rest_ua 150} 0.001
} -result {as expected}

test power-bench-loads {Q outputs held at mid-rail make the bench's loads draw about 68 uA from VBENCH, none of it in a block figure} -body {
    set run [bench power.sp bench_loads]
    agrees $run $known 0.001
} -result {as expected}

# Power bench, current that is not constant over a period. A window from
# 12.2 ns, or half a period long or short, would read 0.7 to 1.3 % off.
test power-edge-pulses {pulses of 120 and 60 fC just after every rising edge of R0 read 140 and 90 uA over 32 whole periods} -body {
    set run [bench power.sp edge_pulses]
    list [near $run f_ghz 1 0.002] \
        [agrees $run {ring_bias_ua 140 rest_ua 90 idd_ua 230 parked_ring_bias_ua 20 parked_rest_ua 30} 0.001]
} -result {{within 0.2 %} {as expected}}

# Power bench, the first crossing counted
test power-crossing-before {a crossing 2 ps before the settling time ends is not counted, so the periods run from 13.198 ns} -body {
    set run [bench power.sp crossing_before]
    list [near $run t_start 13.198e-9 0.0001] [near $run t_stop 45.198e-9 0.0001] [agrees $run $known 0.001]
} -result {{within 0.01 %} {within 0.01 %} {as expected}}

test power-crossing-after {a crossing 0.5 ps after the settling time ends is the first counted, so the periods run from 12.2005 ns} -body {
    set run [bench power.sp crossing_after]
    list [near $run t_start 12.2005e-9 0.0001] [near $run t_stop 44.2005e-9 0.0001] [agrees $run $known 0.001]
} -result {{within 0.01 %} {within 0.01 %} {as expected}}

# Power bench, rings that stall or stop
test power-parked {a ring that never runs is not trimmed, so no current is printed and the log says why} -body {
    set run [bench power.sp parked]
    list {*}[outcome $run $currents] [reported $run]
} -result {clean f_ghz absent ring_bias_ua absent rest_ua absent idd_ua absent parked_ring_bias_ua absent parked_rest_ua absent {unbracketed {no trim}}}

test power-stops-after-32 {a trimmed ring that stops after 32 crossings past the settling time prints no current} -body {
    set run [bench power.sp stops_after_32]
    list {*}[outcome $run $currents] [reported $run]
} -result {clean f_ghz absent ring_bias_ua absent rest_ua absent idd_ua absent parked_ring_bias_ua absent parked_rest_ua absent {trimmed {32 crossings}}}

test power-stops-after-33 {a trimmed ring that stops after its 33rd crossing past the settling time prints every figure} -body {
    set run [bench power.sp stops_after_33]
    list [near $run f_ghz 1 0.002] [agrees $run $known 0.001] [reported $run]
} -result {{within 0.2 %} {as expected} {trimmed measured}}

test power-stops-after-33-first-after {a ring with 33 crossings, the first 0.5 ps after the settling time ends, prints every figure} -body {
    set run [bench power.sp stops_after_33_first_after]
    list [near $run f_ghz 1 0.002] [agrees $run $known 0.001] [reported $run]
} -result {{within 0.2 %} {as expected} {trimmed measured}}

# Power bench, broken inputs
test power-missing-netlist {a missing block netlist ends in an error with no figure} -body {
    set run [bench power.sp absent]
    list {*}[outcome $run $currents] [catch {measured $run {idd_ua %.4f}}]
} -result {failed f_ghz absent ring_bias_ua absent rest_ua absent idd_ua absent parked_ring_bias_ua absent parked_rest_ua absent 1}

test power-garbled {a garbled block netlist line ends in an error with no figure} -body {
    set run [bench power.sp garbled]
    list {*}[outcome $run $currents] [catch {measured $run {idd_ua %.4f}}]
} -result {failed f_ghz absent ring_bias_ua absent rest_ua absent idd_ua absent parked_ring_bias_ua absent parked_rest_ua absent 1}

# Figures of the tempco bench
set temperatures {f_m20_ghz f_0_ghz f_20_ghz f_27_ghz f_40_ghz f_60_ghz f_80_ghz}
set spread [concat {*}[lmap name $temperatures {list $name %.4f}] {spread_pct %.2f}]

# Tempco bench, either side of the sign-off limit
test tempco-past-limit {a ring 0.0601 % of its 27 C frequency slower per kelvin, fastest at -20 C and slowest at 80 C, spreads 6.01 %, over the 6 % limit} -body {
    set run [bench tempco.sp past_limit]
    set value [dict get [measured $run {spread_pct %.9g}] spread_pct]
    list {*}[measured $run $spread] [expr {$value > 6 ? "over" : "under"}] [logged $run]
} -result {f_m20_ghz 1.0282 f_0_ghz 1.0162 f_20_ghz 1.0042 f_27_ghz 1.0000 f_40_ghz 0.9922 f_60_ghz 0.9802 f_80_ghz 0.9681 spread_pct 6.01 over {}}

test tempco-inside-limit {a ring 0.0599 % of its 27 C frequency faster per kelvin, slowest at -20 C and fastest at 80 C, spreads 5.99 %, inside the 6 % limit} -body {
    set run [bench tempco.sp inside_limit]
    set value [dict get [measured $run {spread_pct %.9g}] spread_pct]
    list {*}[measured $run $spread] [expr {$value > 6 ? "over" : "under"}] [logged $run]
} -result {f_m20_ghz 0.9718 f_0_ghz 0.9838 f_20_ghz 0.9958 f_27_ghz 1.0000 f_40_ghz 1.0078 f_60_ghz 1.0198 f_80_ghz 1.0317 spread_pct 5.99 under {}}

# Tempco bench, extremes inside the range. Over the fastest or slowest
# level, or over 20 or 40 C, the spread would read 8.65, 9.47, 8.91 or
# 9.09 %, and between the ends only 1 %.
test tempco-middle-extremes {a ring fastest at 0 C and slowest at 60 C spreads (1.04 - 0.95) / 1 GHz at 27 C, 9 %} -body {
    set run [bench tempco.sp middle_extremes]
    list {*}[measured $run $spread] [logged $run]
} -result {f_m20_ghz 0.9800 f_0_ghz 1.0400 f_20_ghz 1.0100 f_27_ghz 1.0000 f_40_ghz 0.9900 f_60_ghz 0.9500 f_80_ghz 0.9700 spread_pct 9.00 {}}

# Tempco bench, a ring that stalls
test tempco-stalls-at-60 {a ring parked at 60 C prints the other six frequencies and no spread, and the log says why} -body {
    set run [bench tempco.sp stalls_at_60]
    list {*}[measured $run {f_m20_ghz %.4f f_0_ghz %.4f f_20_ghz %.4f f_27_ghz %.4f f_40_ghz %.4f f_80_ghz %.4f}] \
        {*}[outcome $run {f_60_ghz spread_pct}] [logged $run]
} -result {f_m20_ghz 1.0000 f_0_ghz 1.0000 f_20_ghz 1.0000 f_27_ghz 1.0000 f_40_ghz 1.0000 f_80_ghz 1.0000 clean f_60_ghz absent spread_pct absent {{no frequency at 60 C} {no spread}}}

# Tempco bench, broken inputs
test tempco-missing-netlist {a missing block netlist ends in an error with no figure} -body {
    set run [bench tempco.sp absent]
    list {*}[outcome $run [concat $temperatures spread_pct]] [catch {measured $run {spread_pct %.2f}}]
} -result {failed f_m20_ghz absent f_0_ghz absent f_20_ghz absent f_27_ghz absent f_40_ghz absent f_60_ghz absent f_80_ghz absent spread_pct absent 1}

test tempco-garbled {a garbled block netlist line ends in an error with no figure} -body {
    set run [bench tempco.sp garbled]
    list {*}[outcome $run [concat $temperatures spread_pct]] [catch {measured $run {spread_pct %.2f}}]
} -result {failed f_m20_ghz absent f_0_ghz absent f_20_ghz absent f_27_ghz absent f_40_ghz absent f_60_ghz absent f_80_ghz absent spread_pct absent 1}

# Figures of the supply bench
set supplies {f_090_ghz f_095_ghz f_100_ghz f_105_ghz f_110_ghz}
set change [concat {*}[lmap name $supplies {list $name %.4f}] {change_pct %.2f end_to_end_pct %.2f}]

# Supply bench, either side of the sign-off limit
test supply-past-limit {a ring 0.7505 % faster per percent of VDD, slowest at 1.08 V and fastest at 1.32 V, changes 15.01 %, over the 15 % limit} -body {
    set run [bench supply.sp past_limit]
    set value [dict get [measured $run {change_pct %.9g}] change_pct]
    list [agrees $run {f_090_ghz 0.92495 f_095_ghz 0.962475 f_100_ghz 1 f_105_ghz 1.037525 f_110_ghz 1.07505} 0.0001] \
        {*}[measured $run {change_pct %.2f end_to_end_pct %.2f}] [expr {$value > 15 ? "over" : "under"}] [logged $run]
} -result {{as expected} change_pct 15.01 end_to_end_pct 15.01 over {}}

test supply-inside-limit {a ring 0.7495 % slower per percent of VDD, fastest at 1.08 V and slowest at 1.32 V, changes 14.99 %, inside the 15 % limit} -body {
    set run [bench supply.sp inside_limit]
    set value [dict get [measured $run {change_pct %.9g}] change_pct]
    list [agrees $run {f_090_ghz 1.07495 f_095_ghz 1.037475 f_100_ghz 1 f_105_ghz 0.962525 f_110_ghz 0.92505} 0.0001] \
        {*}[measured $run {change_pct %.2f end_to_end_pct %.2f}] [expr {$value > 15 ? "over" : "under"}] [logged $run]
} -result {{as expected} change_pct 14.99 end_to_end_pct -14.99 under {}}

# Supply bench, extremes inside the range. Over the fastest or slowest
# level the change would read 11.32 or 12.77 %, over 0.9 or 1.1 times VDD
# 12.24 or 11.76 %, and between the ends only 4 %.
test supply-middle-extremes {a ring fastest at 1.14 V and slowest at 1.26 V changes (1.06 - 0.94) / 1 GHz at 1.2 V, 12 %, and 4 % end to end} -body {
    set run [bench supply.sp middle_extremes]
    list {*}[measured $run $change] [logged $run]
} -result {f_090_ghz 0.9800 f_095_ghz 1.0600 f_100_ghz 1.0000 f_105_ghz 0.9400 f_110_ghz 1.0200 change_pct 12.00 end_to_end_pct 4.00 {}}

# Supply bench, a ring that stalls
test supply-stalls-at-090 {a ring parked at 1.08 V prints the other four frequencies and no change, and the log says why} -body {
    set run [bench supply.sp stalls_at_090]
    list {*}[measured $run {f_095_ghz %.4f f_100_ghz %.4f f_105_ghz %.4f f_110_ghz %.4f}] \
        {*}[outcome $run {f_090_ghz change_pct end_to_end_pct}] [logged $run]
} -result {f_095_ghz 1.0000 f_100_ghz 1.0000 f_105_ghz 1.0000 f_110_ghz 1.0000 clean f_090_ghz absent change_pct absent end_to_end_pct absent {{no frequency at VDD 1.08 V} {no change}}}

# Supply bench, broken inputs
test supply-missing-netlist {a missing block netlist ends in an error with no figure} -body {
    set run [bench supply.sp absent]
    list {*}[outcome $run [concat $supplies change_pct end_to_end_pct]] [catch {measured $run {change_pct %.2f}}]
} -result {failed f_090_ghz absent f_095_ghz absent f_100_ghz absent f_105_ghz absent f_110_ghz absent change_pct absent end_to_end_pct absent 1}

test supply-garbled {a garbled block netlist line ends in an error with no figure} -body {
    set run [bench supply.sp garbled]
    list {*}[outcome $run [concat $supplies change_pct end_to_end_pct]] [catch {measured $run {change_pct %.2f}}]
} -result {failed f_090_ghz absent f_095_ghz absent f_100_ghz absent f_105_ghz absent f_110_ghz absent change_pct absent end_to_end_pct absent 1}

# Figures of the hold bench
set stored {code_changes %.0f code_after_reset %.0f code_after_gate %.0f stored_changes %.0f bit_droop_v %.3f stored_droop_v %.3f}

# Hold bench, either side of the sign-off limit
test hold-no-change {a code cleared at 1 ns and stepped from 0 to 11 during the gate, its last bit 0.5 ns before the second window opens, holds in both windows, so no change is counted} -body {
    set run [bench hold.sp no_change]
    list {*}[measured $run $stored] [logged $run]
} -result {code_changes 0 code_after_reset 0 code_after_gate 11 stored_changes 0 bit_droop_v 0.000 stored_droop_v 0.000 {}}

test hold-change-first {Q4 rising at 50 us, in the first window, is one change, and the code after the gate reads 27} -body {
    measured [bench hold.sp change_first] $stored
} -result {code_changes 1 code_after_reset 0 code_after_gate 27 stored_changes 0 bit_droop_v 1.200 stored_droop_v 0.000}

test hold-change-second {Q4 rising at 150 us, in the second window, is one change, and the code after the gate still reads 11} -body {
    measured [bench hold.sp change_second] $stored
} -result {code_changes 1 code_after_reset 0 code_after_gate 11 stored_changes 0 bit_droop_v 1.200 stored_droop_v 0.000}

test hold-glitch {bit 0's S flipping at 150 us and back at 151 us counts twice on Q0 and twice on S} -body {
    measured [bench hold.sp glitch] $stored
} -result {code_changes 2 code_after_reset 0 code_after_gate 11 stored_changes 2 bit_droop_v 1.200 stored_droop_v 1.200}

# Hold bench, worst node and window
test hold-bit-worst {Q1 at 0.3 V in the first window outweighs Q3 0.2 V down in the second, and S 0.15 V up in the second outweighs 0.1 V down in the first} -body {
    measured [bench hold.sp bit_worst] $stored
} -result {code_changes 0 code_after_reset 0 code_after_gate 11 stored_changes 0 bit_droop_v 0.300 stored_droop_v 0.150}

test hold-stored-worst {Q3 0.3 V down in the second window outweighs Q1 at 0.2 V in the first, and S 0.35 V down in the first outweighs 0.1 V up in the second} -body {
    measured [bench hold.sp stored_worst] $stored
} -result {code_changes 0 code_after_reset 0 code_after_gate 11 stored_changes 0 bit_droop_v 0.300 stored_droop_v 0.350}

# Hold bench, a counter that does not count
test hold-never-counts {a counter that stays at 0 through the gate reads 0 after it} -body {
    set run [bench hold.sp never_counts]
    list {*}[measured $run $stored] [logged $run]
} -result {code_changes 0 code_after_reset 0 code_after_gate 0 stored_changes 0 bit_droop_v 0.000 stored_droop_v 0.000 {}}

# Hold bench, broken inputs
test hold-missing-netlist {a missing block netlist ends in an error with no figure} -body {
    set run [bench hold.sp absent]
    list {*}[outcome $run {code_changes code_after_gate stored_changes bit_droop_v}] [catch {measured $run {code_changes %.0f}}]
} -result {failed code_changes absent code_after_gate absent stored_changes absent bit_droop_v absent 1}

test hold-garbled {a garbled block netlist line ends in an error with no figure} -body {
    set run [bench hold.sp garbled]
    list {*}[outcome $run {code_changes code_after_gate stored_changes bit_droop_v}] [catch {measured $run {code_changes %.0f}}]
} -result {failed code_changes absent code_after_gate absent stored_changes absent bit_droop_v absent 1}

# Figures of the tot bench, from the tot lines of its log, or the
# message that refuses the log
proc tot_figures {run} {
    set log [join [dict get $run notes] \n]
    if {[catch {::illtoc::tot::figures [::illtoc::tot::read_log $log]} found]} {
        say "refused: $found"
        return [list refused $found]
    }
    set result {}
    foreach {name format} {inl_lsb %.4f dnl_lsb %.4f first_edge_periods %.3f stop_errors %d check_misses %d count_misses %d lsb_ps %.1f latency_even_ps %.0f latency_odd_ps %.0f} {
        lappend result $name [format $format [dict get $found $name]]
    }
    say "tot figures $result"
    return $result
}

# tot bench on rings whose codes are known
test tot-known {a ring trimmed to 1 GHz at 0.7 V, whose code steps 0.3 of a period after each rising CK edge, shows no INL, DNL or code errors and both latencies within 2 ps of +300 ps} -body {
    set run [bench tot.sp known]
    list [dict get $run exit] [dict get $run problems] {*}[tot_figures $run]
} -result {0 {} inl_lsb 0.0000 dnl_lsb 0.0000 first_edge_periods 0.248 stop_errors 0 check_misses 0 count_misses 0 lsb_ps 1000.0 latency_even_ps 299 latency_odd_ps 299}

test tot-skips {a counter that steps from 4 to 6 shows as stop errors past the change to code 5, as check misses at codes 29 and 30 and as a wrong toggle of bits 0 and 1 in the long gate, though its CK edges are ideal} -body {
    set run [bench tot.sp skips]
    list [dict get $run exit] [dict get $run problems] {*}[tot_figures $run]
} -result {0 {} inl_lsb 0.0000 dnl_lsb 0.0000 first_edge_periods 0.248 stop_errors 5 check_misses 2 count_misses 2 lsb_ps 1000.0 latency_even_ps 299 latency_odd_ps 299}

test tot-late {a Q4 that flips 4 ns after every fall of GATE marks every sweep and check gate as changed} -body {
    set run [bench tot.sp late]
    list [dict get $run exit] [dict get $run problems] {*}[tot_figures $run]
} -result {0 {} inl_lsb 0.0000 dnl_lsb 0.0000 first_edge_periods 0.248 stop_errors 28 check_misses 4 count_misses 0 lsb_ps 1000.0 latency_even_ps 299 latency_odd_ps 299}

# tot bench, broken inputs
test tot-garbled {a garbled block netlist line ends in an error, and the log is refused} -body {
    set run [bench tot.sp garbled]
    list {*}[outcome $run {}] {*}[tot_figures $run]
} -result {failed refused {tot: the log has no line 'tot: done', so the bench did not finish}}

test tot-missing-netlist {a missing block netlist ends in an error, and the log is refused} -body {
    set run [bench tot.sp absent]
    list {*}[outcome $run {}] {*}[tot_figures $run]
} -result {failed refused {tot: the log has no line 'tot: done', so the bench did not finish}}

say "$runs ngspice runs in [expr {([clock milliseconds] - $started) / 1000}] s"
cleanupTests
