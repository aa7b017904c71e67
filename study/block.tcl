#!/usr/bin/env tclsh
# Extracted block against the study

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root illtoc]
package require illtoc::record
package require illtoc::ring
package require illtoc::pool
source [file join $root study load.tcl]
source [file join $root study measure.tcl]

set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set record [::illtoc::record::read sizing/ring_timebase.tcl]
set inputs [dict get $record inputs]
set volts [dict get $record Vctrl]
set stages [dict get $record N]
set folder build/study/block
file delete -force $folder
file mkdir $folder

# Extract the block and its stage cells from the views just built
set cells {ring_timebase ring_stage_low ring_stage_high}
if {[catch {exec signoff extract signoff/ring_timebase.toml {*}$cells --to $folder/extracted >& $folder/extract.log} message]} {
    puts stderr "block: signoff extract failed ($message), see $folder/extract.log"
    exit 1
}
set stage_include [file normalize $folder/stages.spice]
set channel [open $stage_include w]
foreach cell {ring_stage_low ring_stage_high} {
    set source [open $folder/extracted/$cell.spice r]
    puts $channel [read $source]
    close $source
}
close $channel

set run [::study::run_name study/block.tcl sizing layout]
puts "block: run $run"

# Block deck: the drawn block driven as the study deck drives its ring
proc block_deck {netlist point} {
    set gate_at $::illtoc::ring::gate_at
    set from [expr {$gate_at + $::illtoc::ring::settle}]
    set stop [expr {$from + $::illtoc::ring::window}]
    set step $::illtoc::ngspice::max_step
    set lines [list "ring_timebase block, [dict get $point corner] [dict get $point vdd] V [dict get $point temp] C"]
    lappend lines ".lib cornerMOSlv.lib [dict get $::illtoc::ring::corners [dict get $point corner]]"
    lappend lines ".include sg13g2_stdcell.spice"
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $point temp]"
    lappend lines ".param vdd=[dict get $point vdd] vctrl=[dict get $point vctrl]"
    lappend lines ".option klu"
    lappend lines "vsupply VDD 0 {vdd}"
    lappend lines "vdrive VDDD 0 {vdd}"
    lappend lines "vss VSS 0 0"
    lappend lines "vctrl VCTRL_IN 0 {vctrl}"
    lappend lines "rctrl VCTRL_IN VCTRL $::illtoc::ring::vctrl_ohms"
    lappend lines "vgate GATE_IN 0 pwl(0 0 [expr {$gate_at - 50e-12}] 0 $gate_at {vdd})"
    lappend lines "vreset RESET_IN 0 pwl(0 {vdd} [expr {$gate_at / 4}] {vdd} [expr {$gate_at / 2}] 0)"
    lappend lines "xgate1 GATE_N GATE_IN VDDD VSS sg13g2_inv_1"
    lappend lines "xgate2 GATE GATE_N VDDD VSS sg13g2_inv_2"
    lappend lines "xreset RESET_B RESET_IN VDDD VSS sg13g2_inv_1"
    lappend lines "xdut VDD VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4 ring_timebase"
    for {set bit 0} {$bit <= 4} {incr bit} {
        lappend lines "xload$bit LOAD$bit Q$bit VDDD VSS sg13g2_inv_1"
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran $step $stop 0 $step"
    lappend lines [::illtoc::ngspice::edge_lines ring xdut.r0 "[dict get $point vdd]/2" $from $stop]
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Run the extracted block, the schematic block and the study's ring at the
# record's Vctrl, tt, 1.2 V, 27 C
set point [dict create corner tt vdd 1.2 temp 27 vctrl $volts]
set study [dict merge $record [dict create c_node 0 c_return [dict get $inputs c_return] \
    cells [dict create include $stage_include low ring_stage_low high ring_stage_high]]]
set jobs [list \
    [dict create name extracted folder $folder/extracted_block \
        deck [block_deck [file normalize $folder/extracted/ring_timebase.spice] $point] expect [::illtoc::ngspice::edge_names ring]] \
    [dict create name schematic folder $folder/schematic_block \
        deck [block_deck [file normalize build/netlist/ring_timebase.spice] $point] expect [::illtoc::ngspice::edge_names ring]] \
    [dict create name study folder $folder/study_ring \
        deck [::illtoc::ring::deck $study $point] expect [::illtoc::ring::names $point]]]
set results [::illtoc::pool::run $jobs]
set ghz [dict create]
foreach name {extracted schematic study} {
    set typed [::illtoc::ngspice::frequency [::illtoc::pool::values $results $name] ring]
    dict set ghz $name [expr {[::illtoc::ngspice::hz $typed] / 1e9}]
    puts "block: $name [format %.4f [dict get $ghz $name]] GHz"
}

# Read the wiring of every ring node and of a stage's IN and OUT
set block_wiring [::study::load::wiring $folder/extracted/ring_timebase.spice]
set stage_wiring [::study::load::wiring $folder/extracted/ring_stage_low.spice]
set stage_node [expr {[dict get $stage_wiring IN] + [dict get $stage_wiring OUT]}]
set nodes {}
for {set k 0} {$k < $stages} {incr k} {
    set net [expr {[dict exists $block_wiring R$k] ? "R$k" : "r$k"}]
    if {![dict exists $block_wiring $net]} {
        puts stderr "block: no wiring on ring node R$k in the extracted block"
        exit 1
    }
    dict set nodes R$k [dict get $block_wiring $net]
}

# Tabulate
set fF {value {format %.2f [expr {$value * 1e15}]}}
set lines [list "<!-- Generated by $run. Do not edit. -->" ""]
lappend lines "| Ring at VCTRL [format %.3f $volts] V, tt, 1.2 V, 27 C | f (GHz) | against the study |"
lappend lines "|---|---|---|"
lappend lines [format "| study deck: extracted stage cells, %.2f fF of estimated return wire on R%d | %.4f | 1 |" \
    [apply $fF [dict get $inputs c_return]] [expr {$stages - 1}] [dict get $ghz study]]
lappend lines [format "| block schematic (build/netlist/ring_timebase.spice) | %.4f | %.4f |" \
    [dict get $ghz schematic] [expr {[dict get $ghz schematic] / [dict get $ghz study]}]]
lappend lines [format "| extracted block (signoff extract, R and C) | %.4f | %.4f |" \
    [dict get $ghz extracted] [expr {[dict get $ghz extracted] / [dict get $ghz study]}]]
lappend lines ""
lappend lines "| Ring node | wiring in the extracted block (fF) | the study's load (fF) |"
lappend lines "|---|---|---|"
for {set k 0} {$k < $stages} {incr k} {
    set study_load $stage_node
    set note ""
    if {$k == $stages - 1} {
        set study_load [expr {$study_load + [dict get $inputs c_return]}]
        set note ", the return node"
    }
    lappend lines [format "| R%d%s | %.2f | %.2f |" $k $note [apply $fF [dict get $nodes R$k]] [apply $fF $study_load]]
}
lappend lines ""
lappend lines [format "The study's load of a node is the IN and OUT wiring of the extracted ring_stage_low (%.2f fF), which its extracted cells hold, plus the estimated return wire on the return node." \
    [apply $fF $stage_node]]
file mkdir study/results
set channel [open study/results/block.md w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
