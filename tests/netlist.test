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

# Block netlists
proc block {name parts} {
    set target [makeFile {} block_$name.spice]
    set paths {}
    foreach part $parts {
        lappend paths [file join $::here cases $part.spice]
    }
    ::illtoc::netlist::block [file join $::here cases xschem_$name.spice] $target block $paths
    set channel [open $target r]
    set text [read $channel]
    close $channel
    return $text
}

proc block_refusal {name parts} {
    catch {block $name $parts} message
    return $message
}

test netlist-block {the part's subcircuit replaces xschem's copy, ahead of the top level} -body {
    set text [block block block_part]
    list [regexp -all -line {^\.subckt block_part } $text] \
        [regexp -line {w=1.000u} $text] [regexp -line {w=9.000u} $text] \
        [expr {[string first ".subckt block_part" $text] < [string first ".subckt block " $text]}] \
        [regexp -line {^\.subckt block A Y VDD VSS$} $text] \
        [regexp -line {^\.ends block$} $text] [regexp -line {^\.end$} $text]
} -result {1 1 0 1 1 1 0}

test netlist-block-kit {kit cells are left to the testbench's include} -body {
    set text [block block block_part]
    list [regexp -line {^xkit Y M VDD VSS sg13g2_inv_1$} $text] [regexp -nocase {\.include} $text]
} -result {1 0}

test netlist-block-undefined {a cell that no part defines is refused} -body {
    block_refusal block_undefined block_part
} -match glob -result {*block_other is called in 'xother M Y VDD VSS block_other' and defined nowhere}

test netlist-block-unsupplied {a cell that xschem expanded and no part supplies is refused} -body {
    block_refusal block {}
} -match glob -result {*xschem expanded block_part, which no part defines}

test netlist-block-two-parts {a part with two subcircuits is refused} -body {
    block_refusal block block_part_two
} -match glob -result {*expected one subcircuit, found 2}

test netlist-block-twice {a part given twice is refused} -body {
    block_refusal block {block_part block_part}
} -match glob -result {*subcircuit block_part is defined twice}

test netlist-block-end {a part that ends the deck is refused} -body {
    block_refusal block block_part_end
} -match glob -result {*a part must not end the deck with .end}

test netlist-block-missing {a missing part is refused} -body {
    block_refusal block block_part_absent
} -match glob -result {*block_part_absent.spice not found}

cleanupTests
