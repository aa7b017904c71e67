# Netlist converter

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] illtoc netlist.tcl]

proc convert {name} {
    set target [makeFile {} converted_$name.spice]
    ::illtoc::netlist::subckt [file join $::here cases xschem_$name.spice] $target renamed
    set channel [open $target r]
    set text [read $channel]
    close $channel
    return $text
}

proc refusal {name} {
    catch {convert $name} message
    return $message
}

# Accepted netlist
test netlist-subckt {the top level becomes a subcircuit named after the cell} -body {
    set text [convert good]
    list [regexp -line {^\.subckt renamed IN OUT VDD VSS$} $text] \
        [regexp -line {^\.ends renamed$} $text] \
        [regexp -line {^\.end$} $text] \
        [regexp -line {^XMn OUT IN VSS VSS sg13_lv_nmos w=1.000u} $text]
} -result {1 1 0 1}

# Refused netlists
test netlist-unresolved {a value that tcleval left unresolved is refused} -body {
    refusal unresolved
} -match glob -result {*an unresolved value in 'XMp*}

test netlist-no-unit {a size with no unit is refused} -body {
    refusal no_unit
} -match glob -result {*w=1.000 is not a size in um*}

test netlist-garbled-fingers {a finger count that is not a whole number is refused} -body {
    refusal garbled_ng
} -match glob -result {*ng=1.5 is not a finger count*}

test netlist-no-fingers {a finger count of zero is refused} -body {
    refusal zero_ng
} -match glob -result {*ng=0 is not a finger count*}

test netlist-no-subckt {a netlist with no top level is refused} -body {
    refusal no_subckt
} -match glob -result {*expected one top-level subcircuit, found 0}

test netlist-two-subckts {a netlist with two top levels is refused} -body {
    refusal two_subckts
} -match glob -result {*expected one top-level subcircuit, found 2}

test netlist-missing {a missing netlist is refused} -body {
    refusal does_not_exist
} -match glob -result {*not found}

cleanupTests
