# Bench decks on stand-in cells

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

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
}

proc say {text} {
    puts "benches: $text"
    flush stdout
}

# Run a bench deck on a stand-in cell and collect what ngspice printed.
# The result is a dict with the exit status, the problem lines, the
# name = value figures, the speed bench's run lines and the lines that
# begin with the deck's name and a colon.
proc bench {deck standin} {
    set folder [file join $::root build tests benches [file rootname $deck] $standin]
    file delete -force $folder
    file mkdir $folder
    lassign [dict get $::cells $deck] subcircuit prefix

    # Swap the cell netlist for the stand-in
    set channel [open [file join $::root benches $deck] r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -exact $lines ".include ../build/netlist/$subcircuit.spice"]
    if {$index < 0} {
        error "$deck has no line '.include ../build/netlist/$subcircuit.spice'"
    }
    set cell ${prefix}_$standin.spice
    set lines [lreplace $lines $index $index ".include $cell"]

    # Swap the record's bench parameters for the fixed ones of the tests
    set index [lsearch -exact $lines ".include ../build/sizing/$subcircuit.spice"]
    if {$index >= 0} {
        set params [file rootname $deck]_params.spice
        set lines [lreplace $lines $index $index ".include $params"]
        file copy [file join $::here cases $params] $folder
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
        if {[string match "[file rootname $deck]: *" $line]} {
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

# Compare a measured figure with a known value to a relative tolerance
proc near {run name expected tolerance} {
    set value [dict get [measured $run [list $name %.9g]] $name]
    set error [expr {abs($value / $expected - 1)}]
    if {$error <= $tolerance} {
        return "within [expr {100 * $tolerance}] %"
    }
    return "off by [format %.3f [expr {100 * $error}]] %"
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

say "$runs ngspice runs in [expr {([clock milliseconds] - $started) / 1000}] s"
cleanupTests
