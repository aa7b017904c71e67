# ngspice job pool

package require illtoc::ngspice

namespace eval ::illtoc::pool {
    variable running 0
    variable outputs
    variable exits
}

# Cores of this machine, or ILLTOC_JOBS where it is set
proc ::illtoc::pool::cores {} {
    if {[info exists ::env(ILLTOC_JOBS)]} {
        set count $::env(ILLTOC_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            return -code error "ILLTOC_JOBS is '$count', not a positive count"
        }
        return $count
    }

    # Ask nproc without OMP_NUM_THREADS, which it would report instead
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc ::illtoc::pool::collect {channel} {
    variable running
    variable outputs
    append outputs($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        variable exits
        set exits($channel) [::illtoc::ngspice::close_run $channel]
        incr running -1
    }
}

# Run jobs side by side, one ngspice on one core each, each in its own
# folder. A job is a dict with name, folder and deck, and may hold expect
# and may_fail. Returns a dict from job name to {ok VALUES} or {error
# MESSAGE}, so one failed job does not hide the others.
proc ::illtoc::pool::run {jobs args} {
    variable running
    variable outputs
    variable exits
    set options [dict merge [dict create -cores [cores]] $args]
    set limit [dict get $options -cores]

    # Check the jobs before any starts
    set names {}
    set folders {}
    foreach job $jobs {
        foreach key {name folder deck} {
            if {![dict exists $job $key]} {
                return -code error "a pool job has no $key"
            }
        }
        set name [dict get $job name]
        set folder [file normalize [dict get $job folder]]
        if {$name in $names} {
            return -code error "two pool jobs are named $name"
        }
        if {$folder in $folders} {
            return -code error "two pool jobs share the folder $folder"
        }
        lappend names $name
        lappend folders $folder
    }

    set results [dict create]
    set waiting $jobs
    set started [dict create]
    while {[llength $waiting] > 0 || [dict size $started] > 0} {

        # Start jobs up to the core count
        while {[llength $waiting] > 0 && $running < $limit} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set name [dict get $job name]
            if {[catch {
                set folder [::illtoc::ngspice::prepare [dict get $job folder] [dict get $job deck]]
                set channel [::illtoc::ngspice::start $folder]
            } message]} {
                dict set results $name [list error $message]
                continue
            }
            set outputs($channel) ""
            incr running
            dict set started $channel [list $job $folder]
            fileevent $channel readable [list ::illtoc::pool::collect $channel]
        }

        # Wait for one to end, then read every ended job
        if {[dict size $started] > 0} {
            vwait ::illtoc::pool::running
        }
        dict for {channel entry} $started {
            if {![info exists exits($channel)]} continue
            lassign $entry job folder
            set expect [expr {[dict exists $job expect] ? [dict get $job expect] : {}}]
            set may_fail [expr {[dict exists $job may_fail] ? [dict get $job may_fail] : {}}]
            if {[catch {::illtoc::ngspice::finish $folder $outputs($channel) $exits($channel) $expect $may_fail} values]} {
                dict set results [dict get $job name] [list error $values]
            } else {
                dict set results [dict get $job name] [list ok $values]
            }
            unset outputs($channel) exits($channel)
            dict unset started $channel
        }
    }
    return $results
}

# Values of one job, or an error naming the job
proc ::illtoc::pool::values {results name} {
    if {![dict exists $results $name]} {
        return -code error "no pool job $name"
    }
    lassign [dict get $results $name] status value
    if {$status ne "ok"} {
        return -code error "job $name: $value"
    }
    return $value
}

package provide illtoc::pool 0.1
