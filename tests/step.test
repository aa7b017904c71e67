# Transient step of the tool and the benches

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::record
package require illtoc::ring
package require illtoc::pool

proc say {text} {
    puts "step: $text"
    flush stdout
}

# Block record's ring at its Vctrl, schematic stages with the return wire
set record [::illtoc::record::read [file join $root sizing ring_timebase.tcl]]
set sizing [dict merge $record [dict create c_node 0 c_return [dict get $record inputs c_return]]]

test step-halved {halving the project's step moves the block's 1 GHz ring by less than 0.1 %} -body {
    set step $::illtoc::ngspice::max_step
    set jobs {}
    foreach size [list $step [expr {$step / 2}]] {
        set point [dict create corner tt vdd 1.2 temp 27 vctrl [dict get $record Vctrl] step $size]
        lappend jobs [dict create name $size folder [file join $root build tests step $size] \
            deck [::illtoc::ring::deck $sizing $point] expect [::illtoc::ring::names $point]]
    }
    set results [::illtoc::pool::run $jobs -cores 2]
    set full [::illtoc::ngspice::hz [::illtoc::ngspice::frequency [::illtoc::pool::values $results $step] ring]]
    set half [::illtoc::ngspice::hz [::illtoc::ngspice::frequency [::illtoc::pool::values $results [expr {$step / 2}]] ring]]
    set change [expr {100 * ($full / $half - 1)}]
    say [format "%.2f ps: %.6f GHz, %.2f ps: %.6f GHz, change %+.4f %%" \
        [expr {$step * 1e12}] [expr {$full / 1e9}] [expr {$step * 0.5e12}] [expr {$half / 1e9}] $change]
    list [expr {$step <= 5e-12}] [expr {abs($full / 1e9 - 1) < 0.1}] [expr {abs($change) < 0.1}]
} -result {1 1 1}

cleanupTests
