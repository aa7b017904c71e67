# Delay models

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
package require illtoc::delay

proc say {text} {
    puts "delay: $text"
    flush stdout
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

set scratch [file join $root build tests delay]
file delete -force $scratch
file mkdir $scratch

# Write a whole fit file from the stand-in case, every other key 1
proc standin_file {path {drop {}} {change {}}} {
    set values [dict create]
    foreach {key infinite} [::illtoc::fit::keys] {
        dict set values $key 1
    }
    set channel [open [file join $::here cases delay_fit.tcl] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+) (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $channel
    set values [dict merge $values $change]
    set lines {}
    dict for {key value} $values {
        if {$key ni $drop} {
            lappend lines "$key $value"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set fit [::illtoc::fit::read [standin_file [file join $scratch standin.tcl]]]
set stage [::illtoc::delay::stage 1e-6 2.0 0.13e-6]
set record [dict create kit ihp-sg13g2 N 3 Wn 1e-6 L 0.13e-6 a 2.0 Nswitch 2 Nsource 1 Lsource 0.5e-6 ap 3.0 M 4]
set loads [dict create c_load 2e-15 c_return 6e-15]

# Hand calculation of the stand-in stage, Wn 1 um, Wp 2 um, L 0.13 um, VDD 1.2 V
#   Ctot = 1 um (1.5 + 0.25 + 2 x 0.5) fF/um + 2 um (1.0 + 0.5 + 2 x 0.5) fF/um = 7.75 fF
#   Cox = 3.9 eps0 / 2 nm = 17.2657 mF/m2
#   square law: In = 0.5 x 0.02 x Cox x 1/0.13 x 0.8^2 = 850.002 uA
#               Ip = 0.5 x 0.008 x Cox x 2/0.13 x 0.75^2 = 597.658 uA
#   square pair = Ctot x 1.2 x (1/In + 1/Ip) = 26.50190 ps
#   minimum pair = ln2 x Ctot x 0.75 x 1.2 x (1/In + 1/Ip) = 13.77729 ps
#   short channel, Cox' = 3.9 eps0 / 2.5 nm:
#     NMOS Vov = 1.2 - 0.45 + 0.05 = 0.8, a = 0.02 / (2 x 1e5 x 0.13 um) + 0.2 = 0.96923,
#       In = 0.5 x 0.02 x Cox' x 0.9/0.13 x 0.64 / (1 + 0.96923 x 0.8) = 344.715 uA
#     PMOS Vov = 1.2 - 0.5 + 0.06 = 0.76, a = 0.1,
#       Ip = 0.5 x 0.008 x Cox' x 2/0.13 x 0.5776 / 1.076 = 456.284 uA
#   short pair = Ctot x 1.2 x (1/In + 1/Ip) = 47.36088 ps
#   a ring of 3 runs at 1 / (3 x pair)
test delay-capacitance-hand {node capacitance of the stand-in stage against the hand count} -body {
    set ctot [::illtoc::delay::node $fit $stage]
    say [format "Ctot %.4f fF, hand 7.75 fF" [expr {$ctot * 1e15}]]
    near $ctot 7.75e-15
} -result 1

test delay-square-hand {square law at one point against the hand calculation} -body {
    lassign [::illtoc::delay::inverter_currents square $fit $stage 1.2] down up
    set pair [::illtoc::delay::pair square [::illtoc::delay::node $fit $stage] $down $up 1.2]
    set hz [::illtoc::delay::plain square $fit $stage 3 1.2]
    say [format "square law: In %.3f uA, Ip %.3f uA, pair %.5f ps, f %.5f GHz; hand 850.002, 597.658, 26.50190, 12.57772" \
        [expr {$down * 1e6}] [expr {$up * 1e6}] [expr {$pair * 1e12}] [expr {$hz / 1e9}]]
    list [near $down 850.002e-6] [near $up 597.658e-6] [near $pair 26.50190e-12] [near $hz 12.577716e9]
} -result {1 1 1 1}

test delay-minimum-hand {minimum-inverter model at one point against the hand calculation} -body {
    set pair [::illtoc::delay::pair minimum [::illtoc::delay::node $fit $stage] 850.002e-6 597.658e-6 1.2]
    set hz [::illtoc::delay::plain minimum $fit $stage 3 1.2]
    say [format "minimum inverter: pair %.5f ps, f %.5f GHz; hand 13.77729 ps, 24.19441 GHz" [expr {$pair * 1e12}] [expr {$hz / 1e9}]]
    list [near $pair 13.77729e-12] [near $hz 24.194411e9]
} -result {1 1}

test delay-short-hand {short-channel model at one point against the hand calculation} -body {
    lassign [::illtoc::delay::inverter_currents short $fit $stage 1.2] down up
    set hz [::illtoc::delay::plain short $fit $stage 3 1.2]
    say [format "short channel: In %.3f uA, Ip %.3f uA, f %.5f GHz; hand 344.715, 456.284, 7.03816" \
        [expr {$down * 1e6}] [expr {$up * 1e6}] [expr {$hz / 1e9}]]
    list [near $down 344.715e-6] [near $up 456.284e-6] [near $hz 7.038158e9]
} -result {1 1 1}

test delay-widths-not-swapped {a stage with its widths swapped runs at another frequency} -body {
    set swapped [dict create Wn 2e-6 Wp 1e-6 L 0.13e-6]
    set ours [::illtoc::delay::plain short $fit $stage 3 1.2]
    set theirs [::illtoc::delay::plain short $fit $swapped 3 1.2]
    say [format "short channel: %.4f GHz as drawn, %.4f GHz with Wn and Wp swapped" [expr {$ours / 1e9}] [expr {$theirs / 1e9}]]
    expr {abs($theirs / $ours - 1.0) > 0.05}
} -result 1

test delay-ring-loads {a load on one node adds its delay to one stage only} -body {
    set bare [::illtoc::delay::plain short $fit $stage 3 1.2]
    set loaded [::illtoc::delay::plain short $fit $stage 3 1.2 [dict create 2 7.75e-15]]
    # One node of twice the capacitance: period 4 pairs instead of 3
    near [expr {$bare / $loaded}] [expr {4.0 / 3.0}]
} -result 1

# Hand calculation of the stand-in starved ring, N 3, Wn 1 um, a 2, source
# 1 um by 0.5 um at VCTRL 0.7 V with 0.6 V on its drain
#   short channel: Vov = 0.7 - 0.35 + 0.04 x 0.6 / 1.2 = 0.37,
#     Id = 0.5 x 0.03 x Cox' x 1/0.5 x 0.37^2 = 56.7281 uA
#   square law: Id = 0.5 x 0.03 x Cox x 1/0.5 x 0.4^2 = 82.8752 uA
#   nodes: 3 x 7.75 fF, parking 0.15 um x (0.25 + 0.5) fF/um twice (NMOS)
#     and 0.15 um x (0.5 + 0.5) fF/um once (PMOS), 2 fF load, 6 fF return,
#     sum 31.625 fF
#   f = Id / (ln2 x 31.625 fF x 1.2 V): 2.15656 GHz short, 3.15056 GHz square
#   at 80 C: Vth = 0.35 - 1 mV/K x 53 K, mu0 = 0.03 (353.15 / 300.15)^-1.5,
#     Id = 58.0957 uA, f = 2.20855 GHz
test delay-starved-hand {starved ring of a stand-in record against the hand calculation} -body {
    set short [::illtoc::delay::starved short $fit $record 0.7 1.2 $loads]
    set square [::illtoc::delay::starved square $fit $record 0.7 1.2 $loads]
    set minimum [::illtoc::delay::starved minimum $fit $record 0.7 1.2 $loads]
    set hot [::illtoc::delay::starved short $fit $record 0.7 1.2 $loads 80]
    say [format "starved ring: short %.5f, square %.5f, minimum %.5f, short at 80 C %.5f GHz; hand 2.15656, 3.15056, 3.15056, 2.20855" \
        [expr {$short / 1e9}] [expr {$square / 1e9}] [expr {$minimum / 1e9}] [expr {$hot / 1e9}]]
    list [near $short 2.156556e9] [near $square 3.150557e9] [near $minimum 3.150557e9] [near $hot 2.208548e9]
} -result {1 1 1 1}

test delay-square-temperature {the square law refuses a temperature other than the fit's} -body {
    lindex [refusal {::illtoc::delay::starved square $fit $record 0.7 1.2 $loads 80}] 1
} -match glob -result {*square law has no temperature model*}

test delay-missing-parameter {a fit without the PMOS square-law threshold stops the model with the key named} -body {
    set path [standin_file [file join $scratch missing.tcl] sg13_lv_pmos.L0.13.square.vth]
    set broken [dict remove $fit sg13_lv_pmos.L0.13.square.vth]
    list [lindex [refusal {::illtoc::fit::read $path}] 1] [lindex [refusal {::illtoc::delay::plain square $broken $stage 3 1.2}] 1]
} -match glob -result {{*no sg13_lv_pmos.L0.13.square.vth*} {*sg13_lv_pmos.L0.13.square.vth*}}

test delay-garbled-parameter {a garbled capacitance stops the reader with the key named} -body {
    set path [standin_file [file join $scratch garbled.tcl] {} [dict create sg13_lv_nmos.L0.13.c_gate 1.5x-9]]
    lindex [refusal {::illtoc::fit::read $path}] 1
} -match glob -result {*sg13_lv_nmos.L0.13.c_gate is '1.5x-9', not a number*}

test delay-no-current {a stage that the model can't switch is refused, not given a frequency} -body {
    set dead [dict merge $fit [dict create sg13_lv_nmos.L0.13.square.vth 1.3]]
    lindex [refusal {::illtoc::delay::plain square $dead $stage 3 1.2}] 1
} -match glob -result {*gives no current to switch the stage*}

test delay-even-ring {an even stage count is refused} -body {
    lindex [refusal {::illtoc::delay::plain short $fit $stage 4 1.2}] 1
} -match glob -result {*not an odd stage count*}

test delay-unknown-model {a model the tool does not hold is refused} -body {
    lindex [refusal {::illtoc::delay::plain cubic $fit $stage 3 1.2}] 1
} -match glob -result {*no model 'cubic'*}

test delay-length-outside-fit {a length the fit does not hold is refused} -body {
    lindex [refusal {::illtoc::delay::plain short $fit [::illtoc::delay::stage 1e-6 2.0 0.2e-6] 3 1.2}] 1
} -match glob -result {*no length 0.2 um*}

cleanupTests
