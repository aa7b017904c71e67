# Node load from extracted stages

package require illtoc::record

namespace eval ::study::load {
    variable folder build/study/load

    # Nets that run on one metal 3 track from edge to edge of the stage,
    # whose capacitance per um stands in for the return wire's
    variable track_nets {VCTRL VBP GATE}
}

proc ::study::load::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        return -code error "[lindex $command 0] failed ($message), see $log"
    }
}

# Draw, netlist and check one stage of a record at one parking polarity
proc ::study::load::draw {cell record park} {
    variable folder
    set root [pwd]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]

    # Draw the layout as the Makefile does
    set magic [file join $root $folder magic $cell]
    file mkdir $magic [file join $root $folder gds]
    set ::env(ILLTOC_CELL) $cell
    set ::env(ILLTOC_GENERATOR) ring_stage
    set ::env(ILLTOC_GDS) [file join $root $folder gds $cell.gds]
    set ::env(ILLTOC_RECORD) $record
    set ::env(ILLTOC_PARK) $park
    cd $magic
    set status [catch {
        run [list magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] \
            [file join $root layout build.tcl] < /dev/null] magic.log
    } message]
    cd $root
    if {$status} {
        return -code error "$cell: $message"
    }
    set channel [open [file join $magic magic.log] r]
    set log [read $channel]
    close $channel
    if {![regexp {layout: \S+ is ([0-9.]+) um by ([0-9.]+) um} $log -> width height]} {
        return -code error "$cell: Magic gave no cell size, see $magic/magic.log"
    }
    if {![regexp {Magic DRC finds 0 errors} $log]} {
        return -code error "$cell: Magic DRC errors in the stage, see $magic/magic.log"
    }

    # Netlist the schematic as the Makefile does
    set xschem [file join $root $folder xschem $cell]
    file mkdir $xschem
    set variables [file join $xschem $cell.xschem.tcl]
    run [list tclsh [file join $root bin illtoc] xschem-vars $record $park $variables] [file join $xschem vars.log]
    file mkdir [file join $::env(HOME) .xschem]
    run [list xschem -n -s -q -x -r --rcfile [file join $kit libs.tech xschem xschemrc] \
        --tcl "set undo_type memory; source $variables" -o $xschem [file join $root xschem ring_stage.sch]] \
        [file join $xschem xschem.log]
    run [list tclsh [file join $root bin illtoc] subckt [file join $xschem ring_stage.spice] \
        [file join $root $folder gds $cell.spice] $cell] [file join $xschem subckt.log]
    return [list $width $height]
}

# Wiring of every net of an extracted netlist (F)
proc ::study::load::wiring {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set wiring [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
        if {![string is double -strict $value]} {
            return -code error "unread capacitor line '$line' in $netlist"
        }
        foreach net [list $first $second] {
            regsub {__.*$} $net {} net
            if {![dict exists $wiring $net]} {
                dict set wiring $net 0.0
            }
            dict set wiring $net [expr {[dict get $wiring $net] + $value}]
        }
        incr count
    }
    if {$count == 0} {
        return -code error "no capacitors in $netlist"
    }
    return $wiring
}

# Draw the candidate's stage parked low and parked high, extract both with
# a scratch configuration and join them in one file for the ring deck.
# Returns the include file and cell names, the wiring of a ring node in
# the low cell (its IN and OUT nets, which meet when stages abut), the
# capacitance per um of its edge-to-edge tracks, the stage width and the
# return wire of an N-stage row at that rate.
proc ::study::load::extract {name sizing} {
    variable folder
    variable track_nets
    file mkdir $folder

    # Write the record
    set record [file join [pwd] $folder study_$name.record.tcl]
    set channel [open $record w]
    puts $channel "# Stage sizes of study candidate $name, written by study/load.tcl"
    foreach key $::illtoc::record::size_keys {
        puts $channel [list $key [dict get $sizing $key]]
    }
    close $channel

    # Draw both polarities
    set cells [dict create low study_${name}_low high study_${name}_high]
    dict for {park cell} $cells {
        lassign [draw $cell $record $park] width($park) height($park)
    }

    # Extract them
    set config [file join $folder study_$name.toml]
    set channel [open $config w]
    puts $channel "# Scratch configuration of the topology study, written by study/load.tcl"
    puts $channel "kind = \"analog\""
    puts $channel "kit = \"ihp-sg13g2\""
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27"
    puts $channel "\[library\]"
    puts $channel "layout = \"$folder/gds/{cell}.gds\""
    puts $channel "schematic = \"$folder/gds/{cell}.spice\""
    puts $channel "parasitics = \"rc\""
    puts $channel "cells = \[\"[join [dict values $cells] {", "}]\"\]"
    close $channel
    set extracted [file join $folder extracted]
    run [list signoff extract $config {*}[dict values $cells] --to $extracted] [file join $folder study_$name.extract.log]
    set include [file normalize [file join $folder extracted study_$name.spice]]
    set channel [open $include w]
    dict for {park cell} $cells {
        set source [open [file join $extracted $cell.spice] r]
        puts $channel [read $source]
        close $source
    }
    close $channel

    # Measure the low cell's wiring
    set netlist [file join $extracted [dict get $cells low].spice]
    set wiring [wiring $netlist]
    foreach net [concat IN OUT $track_nets] {
        if {![dict exists $wiring $net]} {
            return -code error "$name: no wiring on net $net in $netlist"
        }
    }
    set node [expr {[dict get $wiring IN] + [dict get $wiring OUT]}]
    set rates {}
    foreach net $track_nets {
        lappend rates [expr {[dict get $wiring $net] / $width(low)}]
    }
    set rate [expr {[tcl::mathop::+ {*}$rates] / [llength $rates]}]
    set stages [dict get $sizing N]
    return [dict create wiring_node $node c_per_um $rate width_um $width(low) height_um $height(low) \
        c_return [expr {$stages * $width(low) * $rate}] \
        cells [dict create include $include low [dict get $cells low] high [dict get $cells high]]]
}

package provide study::load 0.1
