# Short-channel model against ngspice

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::compare

proc say {text} {
    puts "model: $text"
    flush stdout
}

# Read the comparison that make compare ran
set path [file join $root build compare results.tcl]
set rows {}
if {[catch {::illtoc::compare::read_results $path} problem]} {
    say "the comparison does not read: $problem"
} else {
    set rows $problem
    set problem ""
}

# Points past the mark that the comparison's row in signoff/pending names
set listed {}
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^illtoc:model:comparison\s+(.*)$} $line -> reason]} {
        lappend listed {*}[regexp -all -inline {\m(?:tt|ss|ff)-n\d+-w[0-9.]+} $reason]
    }
}
close $channel

proc row_of {name} {
    if {$::problem ne ""} {
        error $::problem
    }
    foreach row $::rows {
        if {[::illtoc::compare::name $row] eq $name} {
            return $row
        }
    }
    error "no point $name in the comparison"
}

proc describe {row} {
    lassign [::illtoc::compare::standing $row] standing close
    if {$standing eq "stalled"} {
        return "[::illtoc::compare::name $row]: the ring did not oscillate"
    }
    set mark [expr {100 * $::illtoc::compare::mark}]
    set stretch [expr {100 * $::illtoc::compare::stretch}]
    format "%s: short channel %+.2f %% against ngspice, %s the %g %% mark, %s the %g %% stretch" \
        [::illtoc::compare::name $row] [expr {100 * [::illtoc::compare::deviation $row short]}] \
        [expr {$standing eq "within" ? "within" : "past"}] $mark [expr {$close ? "within" : "outside"}] $stretch
}

foreach point [::illtoc::compare::points] {
    set name [::illtoc::compare::name $point]
    if {[dict get $point corner] eq $::illtoc::compare::bound} {
        test model-mark-$name "short-channel model within the mark at $name" -body {
            set row [row_of $name]
            say [describe $row]
            lindex [::illtoc::compare::standing $row] 0
        } -result within
    } else {
        test model-printed-$name "$name oscillated, and is listed in signoff/pending when past the mark" -body {
            set row [row_of $name]
            say [describe $row]
            set standing [lindex [::illtoc::compare::standing $row] 0]
            list $standing [expr {$name in $listed}]
        } -match regexp -result [expr {$name in $listed ? {^past 1$} : {^within 0$}}]
    }
}

cleanupTests
