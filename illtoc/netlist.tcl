# Netlists from xschem

namespace eval ::illtoc::netlist {}

proc ::illtoc::netlist::read_lines {path} {
    if {![file readable $path]} {
        return -code error "netlist $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc ::illtoc::netlist::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Lines of xschem's netlist with the top level made a subcircuit named
# after the cell
#
# xschem writes the top level as comment lines (**.subckt, **.ends) and
# ends with .end, which would stop ngspice in the middle of an include.
proc ::illtoc::netlist::convert {source cell} {
    set result {}
    set opened 0
    set closed 0
    foreach line [read_lines $source] {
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
    return $result
}

# Turn xschem's top-level netlist into a subcircuit named after the cell
proc ::illtoc::netlist::subckt {source target cell} {
    set lines [list "* $cell, written by illtoc::netlist::subckt from $source"]
    write_lines $target [concat $lines [convert $source $cell]]
}

# Subcircuit an instance line calls, the last word that is no parameter
proc ::illtoc::netlist::callee {line} {
    set words [regexp -all -inline {\S+} $line]
    for {set index [llength $words]} {[incr index -1] > 0} {} {
        if {[string first = [lindex $words $index]] < 0} {
            return [lindex $words $index]
        }
    }
    return {}
}

# Write a block's netlist for plain ngspice: the subcircuits of its own
# cells, taken from their netlists, ahead of the block's top level
#
# xschem writes the cells it descends into after the top level. Those copies
# are dropped, so that every cell is defined once, by its own netlist.
# Kit cells (sg13g2_*) are left to sg13g2_stdcell.spice, which the
# testbench includes.
proc ::illtoc::netlist::block {source target cell parts} {
    set converted [convert $source $cell]

    # Split the top level from the cells xschem expanded
    set top {}
    set expanded {}
    set inside 0
    foreach line $converted {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name eq $cell} {
                set inside 1
            } else {
                lappend expanded $name
                set inside 2
            }
        }
        if {$inside == 1} {
            lappend top $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }

    # Read the parts
    set defined {}
    set body {}
    foreach part $parts {
        set names {}
        set lines [read_lines $part]
        while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
            set lines [lrange $lines 0 end-1]
        }
        foreach line $lines {
            if {[regexp -nocase {^\.end\s*$} $line]} {
                return -code error "netlist $part: a part must not end the deck with .end"
            }
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                lappend names $name
            }
        }
        if {[llength $names] != 1} {
            return -code error "netlist $part: expected one subcircuit, found [llength $names]"
        }
        set name [lindex $names 0]
        if {$name in $defined || $name eq $cell} {
            return -code error "netlist $part: subcircuit $name is defined twice"
        }
        lappend defined $name
        lappend body {*}$lines ""
    }

    # Check that every cell the top level calls is defined here or in the kit
    foreach name $expanded {
        if {$name ni $defined} {
            return -code error "netlist $source: xschem expanded $name, which no part defines"
        }
    }
    foreach line $top {
        if {[regexp -nocase {^x} $line]} {
            set name [callee $line]
            if {$name ni $defined && ![string match -nocase sg13g2_* $name]} {
                return -code error "netlist $source: $name is called in '$line' and defined nowhere"
            }
        }
    }

    set lines [list "* $cell, written by illtoc::netlist::block from $source" \
        "* Kit cells (sg13g2_*) come from sg13g2_stdcell.spice, which the testbench includes" ""]
    write_lines $target [concat $lines $body $top]
}

package provide illtoc::netlist 0.1
