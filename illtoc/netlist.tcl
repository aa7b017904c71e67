# Netlists from xschem

namespace eval ::illtoc::netlist {}

# Turn xschem's top-level netlist into a subcircuit named after the cell
#
# xschem writes the top level as comment lines (**.subckt, **.ends) and
# ends with .end, which would stop ngspice in the middle of an include.
proc ::illtoc::netlist::subckt {source target cell} {
    if {![file readable $source]} {
        return -code error "netlist $source not found"
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set result [list "* $cell, written by illtoc::netlist::subckt from $source"]
    set opened 0
    set closed 0
    foreach line $lines {
        if {[regexp {^\*\*\.subckt\s+\S+(.*)$} $line -> ports]} {
            lappend result ".subckt $cell[string trimright $ports]"
            incr opened
        } elseif {[regexp {^\*\*\.ends} $line]} {
            lappend result ".ends $cell"
            incr closed
        } elseif {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        } elseif {[string index $line 0] eq "*"} {
            lappend result $line
        } else {
            if {[regexp {tcleval|\?} $line]} {
                return -code error "netlist $source: an unresolved value in '$line'"
            }
            if {[regexp -nocase {^x\S*\s.*\m([wl])=(\S+)} $line]} {
                foreach {-> key value} [regexp -all -inline -nocase {\m([wl])=(\S+)} $line] {
                    if {![regexp {^[0-9.]+(e-?[0-9]+)?u$} $value]} {
                        return -code error "netlist $source: $key=$value is not a size in um in '$line'"
                    }
                }
            }
            foreach {-> value} [regexp -all -inline -nocase {\mng=(\S+)} $line] {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    return -code error "netlist $source: ng=$value is not a finger count in '$line'"
                }
            }
            lappend result $line
        }
    }
    if {$opened != 1 || $closed != 1} {
        return -code error "netlist $source: expected one top-level subcircuit, found $opened"
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel [join $result \n]
    close $channel
}

package provide illtoc::netlist 0.1
