# Topology study arithmetic

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root illtoc]
source [file join $root study measure.tcl]
source [file join $root study load.tcl]

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Null bracket on the grid
test study-bracket {the first fall of the drift through zero is bracketed} -body {
    ::study::bracket {{0.55 0.03} {0.60 0.01} {0.65 -0.02} {0.70 -0.05}}
} -result {0.60 0.01 0.65 -0.02}

test study-bracket-zero {a drift of exactly zero ends the bracket} -body {
    ::study::bracket {{0.55 0.01} {0.60 0.0}}
} -result {0.55 0.01 0.60 0.0}

test study-bracket-stalled {a stalled point between the signs ends no bracket} -body {
    ::study::bracket {{0.55 0.01} {0.60 {}} {0.65 -0.02} {0.70 -0.03}}
} -result {}

test study-bracket-rising {a drift that rises through zero is no null} -body {
    ::study::bracket {{0.55 -0.01} {0.60 0.02}}
} -result {}

test study-bracket-garbled {a drift that is not a number is refused} -body {
    refusal {::study::bracket {{0.55 0.01} {0.60 -0.0x2}}}
} -result {1 {drift '-0.0x2' at 0.60 V is not a number}}

# Bisection
test study-middle {a 50 mV bracket is split on the 5 mV grid} -body {
    list [::study::middle {0.55 0.01 0.60 -0.02}] [::study::middle {0.55 0.01 0.575 -0.02}]
} -result {0.575 0.565}

test study-middle-done {a bracket one grid step wide is not split} -body {
    ::study::middle {0.610 0.001 0.615 -0.002}
} -result {}

test study-narrow {a positive drift at the middle keeps the upper half, a negative one the lower} -body {
    list [::study::narrow {0.55 0.01 0.60 -0.02} 0.575 0.004] [::study::narrow {0.55 0.01 0.60 -0.02} 0.575 -0.004]
} -result {{0.575 0.004 0.60 -0.02} {0.55 0.01 0.575 -0.004}}

test study-narrow-outside {a middle outside the bracket is refused} -body {
    refusal {::study::narrow {0.55 0.01 0.60 -0.02} 0.60 0.004}
} -result {1 {0.60 V is not inside the bracket 0.55 to 0.60 V}}

# Null of a final bracket
#
# Drifts +0.002 and -0.001 across 0.610 to 0.615 V cross at
# 0.610 + 0.005 * 0.002 / 0.003 = 0.61333 V.
test study-null-upper {the upper end is kept when its drift is smaller} -body {
    ::study::null_of {0.610 0.002 0.615 -0.001}
} -result {0.615 0.6133}

test study-null-lower {the lower end is kept when its drift is smaller} -body {
    ::study::null_of {0.610 0.001 0.615 -0.002}
} -result {0.610 0.6117}

test study-null-not-bracketed {ends of the same sign are refused} -body {
    refusal {::study::null_of {0.610 0.001 0.615 0.002}}
} -result {1 {drifts 0.001 and 0.002 do not bracket a null}}

# Spread
#
# Frequencies 0.95, 1.00 and 1.02 over 1.00 spread by 7 %.
test study-spread {the spread is max minus min over the reference} -body {
    list [::study::spread {0.95e9 1.00e9 1.02e9} 1.00e9] [::study::spread {1.02e9 1.00e9 0.95e9} 1.00e9]
} -result {7.00 7.00}

test study-spread-reference {the reference divides, not the mean or the maximum} -body {
    ::study::spread {0.95e9 1.02e9} 0.95e9
} -result 7.37

test study-spread-garbled {a frequency that is not a number is refused} -body {
    refusal {::study::spread {0.95e9 1.0e9x} 1.0e9}
} -result {1 {frequency '1.0e9x' is not a positive number}}

test study-spread-one {one frequency makes no spread} -body {
    refusal {::study::spread {0.95e9} 1.0e9}
} -result {1 {a spread needs two frequencies or more, not 1}}

# Trim points
test study-nearest {the two trim points nearest 1 GHz come first, in either order} -body {
    set trims {{0.60 0.98e9 a} {0.62 1.05e9 b} {0.61 1.01e9 c}}
    list [::study::nearest $trims 1e9] [::study::nearest [lreverse $trims] 1e9]
} -result {{{0.61 1.01e9 c} {0.60 0.98e9 a}} {{0.61 1.01e9 c} {0.60 0.98e9 a}}}

test study-nearest-one {one trim point gives no interpolation} -body {
    refusal {::study::nearest {{0.60 0.98e9}} 1e9}
} -result {1 {an interpolation needs two trim points, not 1}}

# Wiring of an extracted stage
#
# IN carries 0.1 + 0.2 fF, OUT 0.1 + 0.35 fF and VCTRL 0.4 fF.
test study-wiring {each net sums the capacitors on any of its pieces} -body {
    set wiring [::study::load::wiring [file join $here cases study_wiring.spice]]
    lmap net {IN OUT VCTRL VSS} {format %.3f [expr {[dict get $wiring $net] * 1e15}]}
} -result {0.300 0.450 0.400 0.950}

test study-wiring-garbled {a capacitor value that is not a number is refused} -body {
    set status [catch {::study::load::wiring [file join $here cases study_wiring_garbled.spice]} message]
    list $status [string match "unread capacitor line 'Cw2 OUT__label1xt0 VSS 3.5e-16x'*" $message]
} -result {1 1}

test study-wiring-none {a netlist with no capacitors is refused} -body {
    set status [catch {::study::load::wiring [file join $here cases study_wiring_none.spice]} message]
    list $status [string match "no capacitors in *" $message]
} -result {1 1}

test study-wiring-missing {a missing netlist is refused} -body {
    catch {::study::load::wiring [file join $here cases study_wiring_absent.spice]}
} -result 1

cleanupTests
