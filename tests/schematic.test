# Block schematics and their netlists

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::record
package require illtoc::schematic

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set symbols [list [file join $root xschem] [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]]

proc say {text} {
    puts "schematic: $text"
    flush stdout
}

proc case {name} {
    return [file join $::here cases record_$name.tcl]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the command line and return its exit status and message
proc illtoc {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin illtoc] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# Pin positions of a symbol, from the centres of its pin boxes
proc pins {symbol} {
    foreach folder $::symbols {
        set path [file join $folder $symbol]
        if {[file readable $path]} {
            set result {}
            foreach {-> x1 y1 x2 y2 name} [regexp -all -inline -line \
                {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} [slurp $path]] {
                dict set result $name [list [expr {round(($x1 + $x2) / 2)}] [expr {round(($y1 + $y2) / 2)}]]
            }
            return $result
        }
    }
    return -code error "symbol $symbol not found"
}

# Connect a written schematic by position, as xschem would: every pin of
# every instance must sit under exactly one net label. The result holds the
# ports in order and each instance's symbol, attributes and pin nets.
proc connect {text} {
    set labels {}
    set placed {}
    set ports {}
    foreach line [split $text \n] {
        if {![regexp {^C \{(\S+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> symbol x y rotation flip body]} {
            continue
        }
        set attributes [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set attributes $key $value
        }
        switch -- $symbol {
            lab_pin.sym {
                dict lappend labels "$x $y" [dict get $attributes lab]
            }
            ipin.sym - opin.sym - iopin.sym {
                lappend ports [dict get $attributes lab]
            }
            default {
                if {$rotation != 0 || $flip != 0} {
                    return -code error "[dict get $attributes name] is turned, which the check does not follow"
                }
                lappend placed [list $symbol $x $y $attributes]
            }
        }
    }
    set instances [dict create]
    foreach item $placed {
        lassign $item symbol x y attributes
        set name [dict get $attributes name]
        set nets {}
        dict for {pin offset} [pins $symbol] {
            lassign $offset dx dy
            set point "[expr {$x + $dx}] [expr {$y + $dy}]"
            if {[dict exists $labels $point]} {
                set found [dict get $labels $point]
            } elseif {[dict exists $attributes $pin]} {
                set found [list [dict get $attributes $pin]]
            } else {
                set found {}
            }
            if {[llength $found] != 1} {
                return -code error "$name pin $pin has [llength $found] nets"
            }
            dict set nets $pin [lindex $found 0]
        }
        dict set instances $name [list $symbol $attributes $nets]
    }
    return [list $ports $instances]
}

proc net {instances name pin} {
    return [dict get [lindex [dict get $instances $name] 2] $pin]
}

# Ring of a connected schematic: cell, input and output of each stage
proc ring {instances} {
    set result {}
    for {set index 0} {[dict exists $instances xstage$index]} {incr index} {
        lassign [dict get $instances xstage$index] symbol attributes
        lappend result [list [dict get $attributes cell] \
            [net $instances xstage$index IN] [net $instances xstage$index OUT]]
    }
    return $result
}

# Counter of a connected schematic: clock, data and outputs of each bit
proc counter {instances} {
    set result [list [list xtap1 [net $instances xtap1 A] [net $instances xtap1 Y]] \
        [list xtap2 [net $instances xtap2 A] [net $instances xtap2 Y]] \
        [list xbit0 [net $instances xbit0 CK] [net $instances xbit0 Q] [net $instances xbit0 QB]]]
    for {set bit 1} {$bit <= 4} {incr bit} {
        set name xbit$bit
        lappend result [list $name [net $instances $name CLK] [net $instances $name D] \
            [net $instances $name Q] [net $instances $name Q_N] [net $instances $name RESET_B]]
    }
    return $result
}

proc written {name} {
    set record [::illtoc::record::read [case $name]]
    return [connect [::illtoc::schematic::ring_timebase $record tests/cases/record_$name.tcl]]
}

set block [file join $root sizing ring_timebase.tcl]

# Bias cell
test schematic-bias-vars {the bias variables hold the six devices at the record's sizes} -body {
    say "writing the bias variables of the block record"
    set text [::illtoc::record::bias_xschem_vars [::illtoc::record::read $block] sizing/ring_timebase.tcl]
    unset -nocomplain ::bias
    namespace eval ::scratch [list eval $text]
    set sizes {}
    foreach device {replica_switch replica diode diode_switch decap_vbp decap_vctrl} {
        lappend sizes $device $::bias(${device}_w) $::bias(${device}_l) $::bias(${device}_ng)
    }
    set sizes
} -result {replica_switch 2.625 0.130 1 replica 0.655 0.500 1 diode 1.970 0.500 1 diode_switch 3.940 0.130 1 decap_vbp 4.000 4.000 1 decap_vctrl 4.000 4.000 1}

test schematic-bias-fingers {a bias device past 5 um is passed on with its finger count} -body {
    set text [::illtoc::record::bias_xschem_vars [::illtoc::record::read [case wide]] wide]
    unset -nocomplain ::bias
    namespace eval ::scratch [list eval $text]
    list $::bias(diode_switch_w) $::bias(diode_switch_ng) $::bias(replica_switch_ng)
} -result {6.750 2 1}

test schematic-bias-netlist {the bias netlist holds the six devices, wired and sized from the record} -body {
    say "reading build/netlist/ring_bias.spice"
    set text [slurp [file join $root build netlist ring_bias.spice]]
    list [lindex [regexp -all -inline -line {^\.subckt.*$} $text] 0] \
        [lsort [regexp -all -inline -line {^X.*$} $text]]
} -result {{.subckt ring_bias VCTRL VBP VDD VSS} {{XMcbp VDD VBP VDD VDD sg13_lv_pmos w=4.000u l=4.000u ng=1 m=1} {XMcct VSS VCTRL VSS VSS sg13_lv_nmos w=4.000u l=4.000u ng=1 m=1} {XMdio VBP VBP RP1 VDD sg13_lv_pmos w=1.970u l=0.500u ng=1 m=1} {XMdsw RP1 VSS VDD VDD sg13_lv_pmos w=3.940u l=0.130u ng=1 m=1} {XMrep VBP VCTRL RN1 VSS sg13_lv_nmos w=0.655u l=0.500u ng=1 m=1} {XMrsw RN1 VDD VSS VSS sg13_lv_nmos w=2.625u l=0.130u ng=1 m=1}}}

# Block schematic for three and five stages
test schematic-ports {the block's ports are in netlist order} -body {
    say "writing ring_timebase for N 3"
    lindex [written five_stages] 0
} -result {VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4}

test schematic-ring-three {three stages alternate their parking, R0 parks low and the ring closes} -body {
    set record [::illtoc::record::read $block]
    lassign [connect [::illtoc::schematic::ring_timebase $record sizing/ring_timebase.tcl]] ports instances
    ring $instances
} -result {{ring_stage_low R2 R0} {ring_stage_high R0 R1} {ring_stage_low R1 R2}}

test schematic-ring-five {five stages alternate their parking, R0 parks low and the ring closes} -body {
    say "writing ring_timebase for N 5"
    lassign [written five_stages] ports instances
    ring $instances
} -result {{ring_stage_low R4 R0} {ring_stage_high R0 R1} {ring_stage_low R1 R2} {ring_stage_high R2 R3} {ring_stage_low R3 R4}}

test schematic-stage-nets {every stage shares the control, bias, enable and supply nets} -body {
    lassign [written five_stages] ports instances
    set shared {}
    for {set index 0} {$index < 5} {incr index} {
        set nets {}
        foreach pin {VCTRL VBP GATE GATE_B VDD VSS} {
            lappend nets [net $instances xstage$index $pin]
        }
        lappend shared $nets
    }
    lsort -unique $shared
} -result {{VCTRL VBP EN GATE_B VDDA VSS}}

test schematic-bias-gate {the bias and the gate driver are wired to the ring's nets, the driver from EN} -body {
    lassign [written five_stages] ports instances
    list [net $instances xbias VCTRL] [net $instances xbias VBP] [net $instances xbias VDD] \
        [net $instances xbias VSS] [net $instances xgate A] [net $instances xgate Y] \
        [lindex [dict get $instances xgate] 0]
} -result {VCTRL VBP VDDA VSS EN GATE_B sg13g2_stdcells/sg13g2_inv_2.sym}

test schematic-stop {the hold flop samples GATE on the last stage's falling edge and holds EN high through the stop gate} -body {
    lassign [written five_stages] ports instances
    list [net $instances xclock A] [net $instances xclock Y] [net $instances xhold CLK] [net $instances xhold D] \
        [net $instances xhold RESET_B] [net $instances xhold Q_N] [net $instances xgate_n A] [net $instances xgate_n Y] \
        [net $instances xstop A] [net $instances xstop B] [net $instances xstop Y] [lindex [dict get $instances xstop] 0]
} -result {R4 R4_B R4_B GATE RESET_B HOLD_B GATE GATE_N GATE_N HOLD_B EN sg13g2_stdcells/sg13g2_nand2_2.sym}

test schematic-counter {the tap buffer clocks bit 0 and each bit clocks the next} -body {
    lassign [written five_stages] ports instances
    counter $instances
} -result {{xtap1 R0 TAP_B} {xtap2 TAP_B CK} {xbit0 CK Q0 Q0_B} {xbit1 Q0_B Q1_B Q1 Q1_B RESET_B} {xbit2 Q1_B Q2_B Q2 Q2_B RESET_B} {xbit3 Q2_B Q3_B Q3 Q3_B RESET_B} {xbit4 Q3_B Q4_B Q4 Q4_B RESET_B}}

test schematic-instances {the five-stage block places five stages, the bias, five inverters, the stop gate, the hold flop and five bits} -body {
    lassign [written five_stages] ports instances
    llength [dict keys $instances]
} -result 18

# Committed schematic
test schematic-committed {xschem/ring_timebase.sch is the one written from the block record} -body {
    say "comparing xschem/ring_timebase.sch with a fresh one"
    set fresh [::illtoc::schematic::ring_timebase [::illtoc::record::read $block] sizing/ring_timebase.tcl]
    set committed [slurp [file join $root xschem ring_timebase.sch]]
    if {$fresh ne $committed} {
        puts "schematic: run 'tclsh bin/illtoc top-schematic sizing/ring_timebase.tcl xschem/ring_timebase.sch' to write it afresh"
    }
    expr {$fresh eq $committed}
} -result 1

test schematic-committed-title {the committed schematic says it is generated, and from which record} -body {
    lindex [split [slurp [file join $root xschem ring_timebase.sch]] \n] 0
} -result {* Generated by illtoc top-schematic from sizing/ring_timebase.tcl. Do not edit.}

# Refused records
test schematic-garbled {a garbled record writes no schematic} -body {
    say "refusing broken records"
    set out [makeFile {} garbled.sch]
    file delete $out
    list {*}[illtoc top-schematic [case garbled_number] $out] [file exists $out]
} -match glob -result {1 {illtoc: record *record_garbled_number.tcl: key Wn: '1.0e-6x' is not a number} 0}

test schematic-missing {a missing record writes no schematic} -body {
    set out [makeFile {} missing.sch]
    file delete $out
    list {*}[illtoc top-schematic [case does_not_exist] $out] [file exists $out]
} -match glob -result {1 {illtoc: record *record_does_not_exist.tcl: file not found} 0}

test schematic-bias-garbled {a garbled record writes no bias variables} -body {
    lindex [illtoc bias-vars [case garbled_number] [file join [temporaryDirectory] garbled.tcl]] 0
} -result 1

test schematic-not-dict {a record that is not a dict writes no schematic} -body {
    illtoc top-schematic [case not_a_dict] [file join [temporaryDirectory] not_a_dict.sch]
} -match glob -result {1 {*not a Tcl dict}}

# Testbench parameters
test schematic-bench-params {the testbench parameters hold the record's Vctrl and name the record} -body {
    say "writing the testbench parameters"
    set out [makeFile {} params.spice]
    lassign [illtoc bench-params $block $out] status message
    list $status [split [string trim [slurp $out]] \n]
} -match glob -result {0 {{* Generated by illtoc bench-params from */sizing/ring_timebase.tcl. Do not edit.} {.param vctrl=0.610}}}

test schematic-bench-no-vctrl {a record without Vctrl writes no testbench parameters} -body {
    illtoc bench-params [case draft] [file join [temporaryDirectory] draft.spice]
} -match glob -result {1 {*key Vctrl is missing, and the testbenches need it}}

# Block netlist
test schematic-block-netlist {the block netlist defines its cells ahead of the block, in port order} -body {
    say "reading build/netlist/ring_timebase.spice"
    set text [slurp [file join $root build netlist ring_timebase.spice]]
    list [regexp -all -inline -line {^\.subckt.*$} $text] [regexp -nocase -line {^\.(end|include)\M} $text]
} -result {{{.subckt ring_stage_low IN OUT VCTRL VBP GATE GATE_B VDD VSS} {.subckt ring_stage_high IN OUT VCTRL VBP GATE GATE_B VDD VSS} {.subckt ring_bias VCTRL VBP VDD VSS} {.subckt tspc_toggle CK RESET_B Q QB VDD VSS} {.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4}} 0}

test schematic-block-instances {the block netlist places the written instances} -body {
    set text [slurp [file join $root build netlist ring_timebase.spice]]
    set top [string range $text [string first ".subckt ring_timebase" $text] end]
    regexp -all -inline -line {^x.*$} $top
} -result {{xstage0 R2 R0 VCTRL VBP EN GATE_B VDDA VSS ring_stage_low} {xstage1 R0 R1 VCTRL VBP EN GATE_B VDDA VSS ring_stage_high} {xstage2 R1 R2 VCTRL VBP EN GATE_B VDDA VSS ring_stage_low} {xbias VCTRL VBP VDDA VSS ring_bias} {xgate GATE_B EN VDD VSS sg13g2_inv_2} {xtap1 TAP_B R0 VDD VSS sg13g2_inv_1} {xtap2 CK TAP_B VDD VSS sg13g2_inv_2} {xclock R2_B R2 VDD VSS sg13g2_inv_1} {xgate_n GATE_N GATE VDD VSS sg13g2_inv_1} {xstop EN GATE_N HOLD_B VDD VSS sg13g2_nand2_2} {xhold HOLD HOLD_B R2_B GATE RESET_B VDD VSS sg13g2_dfrbp_1} {xbit0 CK RESET_B Q0 Q0_B VDD VSS tspc_toggle} {xbit1 Q1 Q1_B Q0_B Q1_B RESET_B VDD VSS sg13g2_dfrbp_1} {xbit2 Q2 Q2_B Q1_B Q2_B RESET_B VDD VSS sg13g2_dfrbp_1} {xbit3 Q3 Q3_B Q2_B Q3_B RESET_B VDD VSS sg13g2_dfrbp_1} {xbit4 Q4 Q4_B Q3_B Q4_B RESET_B VDD VSS sg13g2_dfrbp_1}}

cleanupTests
