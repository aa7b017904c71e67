# ngspice driver

namespace eval ::illtoc::ngspice {
    variable kit ihp-sg13g2

    # Largest transient step of the tool and the benches, from the step study
    # in doc/topology_study.md (halving it moves a 1 GHz ring by under 0.1 %)
    variable max_step 5e-12

    # Ring edges needed before a frequency is given
    variable min_edges 3
}

proc ::illtoc::ngspice::fail {code message} {
    return -code error -errorcode [list ILLTOC NGSPICE $code] $message
}

# Path of the kit's .spiceinit
proc ::illtoc::ngspice::spiceinit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        fail setup "the kit's .spiceinit is not at $path"
    }
    return $path
}

# Write a deck and the kit's .spiceinit into an empty run folder
proc ::illtoc::ngspice::prepare {folder deck} {
    variable kit
    set init [spiceinit]

    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # Copy the kit's file, then hold ngspice to one thread
    set channel [open $init r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [string trimright $text]
    puts $channel "set num_threads=1"
    close $channel
    return [file normalize $folder]
}

# Find ngspice on PATH as it is now. Tcl's auto_execok caches its answer,
# so it would miss a PATH changed since the first call.
proc ::illtoc::ngspice::program {} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        if {$folder eq ""} continue
        set path [file join $folder ngspice]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    return ""
}

# Start ngspice in a prepared folder and return its output channel
proc ::illtoc::ngspice::start {folder} {
    set program [program]
    if {$program eq ""} {
        fail missing "ngspice is not on PATH, so nothing ran in $folder"
    }

    # The child takes the working folder at fork, so the caller's is restored
    set here [pwd]
    cd $folder
    variable kit
    set status [catch {
        open |[list env PDK=$kit PDK_ROOT=$::env(PDK_ROOT) OMP_NUM_THREADS=1 $program -b deck.sp 2>@1] r
    } channel]
    cd $here
    if {$status} {
        fail start "ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    return $channel
}

# Close a finished run's channel and return its exit as ok or a reason
proc ::illtoc::ngspice::close_run {channel} {
    fconfigure $channel -blocking 1
    if {![catch {close $channel} message options]} {
        return ok
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {return "exit status [lindex $code 2]"}
        CHILDKILLED {return "killed by [lindex $code 2]"}
        NONE {return ok}
        default {return "failed: $message"}
    }
}

# Lines that void a run, except those of measures allowed to fail.
# Warnings count, because ngspice drops an instance line it cannot read
# with only a warning and simulates the rest.
proc ::illtoc::ngspice::problems {output may_fail} {
    set result {}

    # A failed gmin step is no problem once source stepping found the
    # operating point, and a failed source step none once the transient
    # operating point did, as ngspice notes
    set sourced [regexp -line {^Note: Source stepping completed} $output]
    set ramped [regexp -line {^Note: Transient op finished successfully} $output]
    foreach line [split $output \n] {
        if {($sourced || $ramped) && [regexp {^Warning: (Dynamic|True) gmin stepping failed\s*$} $line]} {
            continue
        }
        if {$ramped && [regexp {^Warning: source stepping failed\s*$} $line]} {
            continue
        }
        if {[regexp {^\s*[A-Za-z_][\w.]*\s*=\s*\S+(\s+from=.*)?\s*$} $line]} {
            continue
        }
        if {![regexp -nocase {error|warning|fatal|failed!|abort|interrupt|too small|singular} $line]} {
            continue
        }
        set allowed 0
        foreach name $may_fail {
            if {[regexp -nocase "^\\s*Error: measure\\s+$name\\s" $line]
                || [regexp -nocase "^\\s*\\.?meas\\S*\\s+\\S+\\s+$name\\s.*failed!\\s*\$" $line]} {
                set allowed 1
            }
        }
        if {!$allowed} {
            lappend result [string trim $line]
        }
    }
    return $result
}

# Read the name = value lines of a finished run. Raises an error that
# names the log for a bad exit, a problem line or a value that is missing
# or not a number, unless the name may fail.
proc ::illtoc::ngspice::finish {folder output exit expect may_fail} {
    set log [file join $folder ngspice.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel

    if {$exit ne "ok"} {
        fail exit "ngspice ended with $exit, see $log"
    }
    if {[string first "Simulation executed" $output] < 0 && [string first "Total elapsed time" $output] < 0} {
        fail incomplete "ngspice did not finish the deck, see $log"
    }
    set lines [problems $output $may_fail]
    if {[llength $lines] > 0} {
        fail problem "ngspice printed '[lindex $lines 0]', see $log"
    }

    # Collect values, the last one printed under a name
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach name $expect {
        set key [string tolower $name]
        if {$key in [string tolower $may_fail]} {
            if {[dict exists $values $key] && ![string is double -strict [dict get $values $key]]} {
                dict unset values $key
            }
            continue
        }
        if {![dict exists $values $key]} {
            fail missing "ngspice printed no value for $name, see $log"
        }
        if {![string is double -strict [dict get $values $key]]} {
            fail value "ngspice printed '[dict get $values $key]' for $name, not a number, see $log"
        }
    }
    return $values
}

# Run one deck in its own folder and return its values
proc ::illtoc::ngspice::run {folder deck args} {
    set options [dict merge {-expect {} -may_fail {}} $args]
    prepare $folder $deck
    set folder [file normalize $folder]
    set channel [start $folder]
    fconfigure $channel -blocking 1
    set output [read $channel]
    set exit [close_run $channel]
    return [finish $folder $output $exit [dict get $options -expect] [dict get $options -may_fail]]
}

# Control lines that count the rising crossings of a node through a
# threshold inside a window and print the first and last crossing times
proc ::illtoc::ngspice::edge_lines {name node threshold from to} {
    set lines {}
    lappend lines "let ${name}_v = v($node) - $threshold"
    lappend lines "let ${name}_n = length(${name}_v)"
    lappend lines "let ${name}_a = ${name}_v\[0,${name}_n-2\]"
    lappend lines "let ${name}_b = ${name}_v\[1,${name}_n-1\]"
    lappend lines "let ${name}_t0 = time\[0,${name}_n-2\]"
    lappend lines "let ${name}_t1 = time\[1,${name}_n-1\]"
    lappend lines "let ${name}_d = ${name}_b - ${name}_a + (${name}_b eq ${name}_a)"
    lappend lines "let ${name}_tc = ${name}_t0 + (${name}_t1 - ${name}_t0) * (0 - ${name}_a) / ${name}_d"
    lappend lines "let ${name}_up = (${name}_a lt 0) * (${name}_b ge 0) * (${name}_tc ge $from) * (${name}_tc le $to)"
    lappend lines "let ${name}_edges = mean(${name}_up) * length(${name}_up)"
    lappend lines "let ${name}_first = vecmin(${name}_up * ${name}_tc + (1 - ${name}_up))"
    lappend lines "let ${name}_last = vecmax(${name}_up * ${name}_tc - (1 - ${name}_up))"
    lappend lines "let ${name}_from = $from"
    lappend lines "let ${name}_to = $to"
    lappend lines "print ${name}_edges ${name}_first ${name}_last ${name}_from ${name}_to"
    return [join $lines \n]
}

# Names that edge_lines prints
proc ::illtoc::ngspice::edge_names {name} {
    return [list ${name}_edges ${name}_first ${name}_last ${name}_from ${name}_to]
}

# Frequency from the values of edge_lines, as a typed result. With fewer
# than three edges the ring is stalled, and the result holds only an upper
# bound: k rising edges in a window W mean f < (k + 1) / W.
proc ::illtoc::ngspice::frequency {values name} {
    variable min_edges
    foreach key [edge_names $name] {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            fail missing "no $key for the ring measure $name"
        }
    }
    set edges [expr {round([dict get $values ${name}_edges])}]
    set from [dict get $values ${name}_from]
    set to [dict get $values ${name}_to]
    if {$to <= $from} {
        fail value "the window of $name ends at $to s, before it starts at $from s"
    }
    if {$edges < $min_edges} {
        return [dict create state stalled edges $edges below [expr {($edges + 1) / ($to - $from)}]]
    }
    set first [dict get $values ${name}_first]
    set last [dict get $values ${name}_last]
    if {$first < $from || $last > $to || $last <= $first} {
        fail value "edges of $name at $first and $last s lie outside its window $from to $to s"
    }
    return [dict create state oscillating edges $edges hz [expr {($edges - 1) / ($last - $first)}]]
}

# Frequency in Hz of an oscillating result, or an error for a stalled one
proc ::illtoc::ngspice::hz {result} {
    if {[dict get $result state] ne "oscillating"} {
        fail stalled "the ring is stalled ([dict get $result edges] edges, below [format %.4g [dict get $result below]] Hz)"
    }
    return [dict get $result hz]
}

package provide illtoc::ngspice 0.1
