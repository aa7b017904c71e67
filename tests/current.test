# Supply current hand count

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root study current.tcl]

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc femto {value} {
    format %.4f [expr {$value * 1e15}]
}

# Liberty stand-in: an inverter with a 2 by 2 energy table, a scalar and
# state-dependent leakage, and a flop pin with one-index tables by state
set liberty [makeFile {
library (standin) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  cell (stand_inv) {
    leakage_power () {
      value : 10;
      when : "A&!Y";
    }
    leakage_power () {
      value : 20;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        rise_power (two) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
        fall_power (scalar) {
          values ("0.5");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (stand_flop) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
      internal_power () {
        when : "(D * !Q)";
        fall_power (one) {
          index_1 ("0.1, 0.3");
          values ("0.02, 0.04");
        }
      }
      internal_power () {
        fall_power (one) {
          index_1 ("0.1, 0.3");
          values ("0.01, 0.03");
        }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (two) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "0.03, 0.0372", \
            "0.03, 0.0372" \
          );
        }
      }
    }
  }
}
} current_standin.lib]

# Numbers
test current-number {SPICE scale suffixes are read} -body {
    lmap text {0.4997p 63f 2.63u 1meg 2e-16 5} {format %.6g [::study::current::number $text]}
} -result {4.997e-13 6.3e-14 2.63e-06 1e+06 2e-16 5}

test current-number-garbled {a number with a stray letter is refused} -body {
    refusal {::study::current::number 0.34px "ad"}
} -result {1 {ad is '0.34px', not a number}}

# Wiring and devices of a stand-in block
#
# A carries 1.0 + 0.5 fF, and B 0.5 + 2.0 fF, the last on the lower-case
# piece b, which joins B.
test current-wiring {each net sums its pieces in either case} -body {
    set wiring [::study::current::wiring [file join $here cases current_part.spice]]
    lmap net {a b vss} {femto [dict get $wiring $net]}
} -result {1.5000 2.5000 3.0000}

# Fit stand-in
#
# Every key the fit reader wants is written, 1 unless given, because the
# reader refuses a capacitance or oxide of zero. The 0.13 um devices and
# the 0.5 um NMOS have capacitances in F/m, so 1e-9 is 1 fF per um of
# width. The stand-in netlists carry pre_layout=0 and take the _layout
# set. The schematic set is 1.5 times it, so a wrong pick shows.
set fitted {
    sg13_lv_nmos.L0.13.c_gate_layout 1.0e-9 sg13_lv_nmos.L0.13.c_side_layout 0.5e-9 sg13_lv_nmos.L0.13.c_drain_layout 0.3e-9
    sg13_lv_pmos.L0.13.c_gate_layout 0.8e-9 sg13_lv_pmos.L0.13.c_side_layout 0.4e-9 sg13_lv_pmos.L0.13.c_drain_layout 0.25e-9
    sg13_lv_nmos.L0.5.c_gate_layout 2.0e-9 sg13_lv_nmos.L0.5.c_side_layout 0.9e-9 sg13_lv_nmos.L0.5.c_drain_layout 0.3e-9
    sg13_lv_nmos.L0.13.c_gate 1.5e-9 sg13_lv_nmos.L0.13.c_side 0.75e-9 sg13_lv_nmos.L0.13.c_drain 0.45e-9
    sg13_lv_pmos.L0.13.c_gate 1.2e-9 sg13_lv_pmos.L0.13.c_side 0.6e-9 sg13_lv_pmos.L0.13.c_drain 0.375e-9
    sg13_lv_nmos.L0.5.c_gate 3.0e-9 sg13_lv_nmos.L0.5.c_side 1.35e-9 sg13_lv_nmos.L0.5.c_drain 0.45e-9
}

proc fit_text {values {left_out {}}} {
    set lines [list "# Device fit at mos_tt" "# Written by tests/current.test. Do not edit."]
    foreach {key infinite} [::illtoc::fit::keys] {
        if {$key in $left_out} continue
        set value 1
        if {[dict exists $values $key]} {
            set value [dict get $values $key]
        }
        lappend lines "$key $value"
    }
    return [join $lines \n]
}

set fit_known [makeFile [fit_text [dict merge {corner tt vdd 1.2 reference_temp 27} $fitted]] current_fit.tcl]
set fit_garbled [makeFile [fit_text [dict merge {corner tt vdd 1.2 reference_temp 27} $fitted {sg13_lv_nmos.L0.13.c_gate_layout 1.0e-9x}]] current_fit_garbled.tcl]
set fit_short [makeFile [fit_text [dict merge {corner tt vdd 1.2 reference_temp 27} $fitted] sg13_lv_pmos.L0.13.c_drain_layout] current_fit_short.tcl]
set fit_corner [makeFile [fit_text [dict merge {corner ss vdd 1.2 reference_temp 27} $fitted]] current_fit_ss.tcl]
set fit_zero [makeFile [fit_text [dict merge {corner tt vdd 1.2 reference_temp 27} $fitted {sg13_lv_pmos.L0.13.c_side_layout 0}]] current_fit_zero.tcl]
set fit_absent [file join [temporaryDirectory] current_fit_absent.tcl]

test current-fit-read {the fit gives a device's capacitance per width at its length} -body {
    set fit [::study::current::read_fit $fit_known 1.2]
    list [::study::current::fit_origin $fit_known] \
        [lmap name {c_gate c_side c_drain} {format %.2e [::study::current::per_width $fit {instance x0 model sg13_lv_pmos w 2e-6 l 0.13e-6 pre_layout 0} $name]}]
} -result {tests/current.test {8.00e-10 4.00e-10 2.50e-10}}

test current-fit-missing {a missing fit file is refused with a way to build it} -body {
    refusal {::study::current::read_fit $fit_absent 1.2}
} -result [list 1 "no fit file $fit_absent; build it with 'tclsh bin/illtoc fit [file dirname $fit_absent] [file dirname $fit_absent]/report.md'"]

test current-fit-garbled {a garbled fit value is refused} -body {
    refusal {::study::current::read_fit $fit_garbled 1.2}
} -match glob -result [list 1 "fit: $fit_garbled line *: sg13_lv_nmos.L0.13.c_gate_layout is '1.0e-9x', not a number"]

test current-fit-short {a fit file without a key is refused} -body {
    refusal {::study::current::read_fit $fit_short 1.2}
} -result [list 1 "fit: $fit_short: no sg13_lv_pmos.L0.13.c_drain_layout"]

test current-fit-corner {a fit at another corner is refused} -body {
    refusal {::study::current::read_fit $fit_corner 1.2}
} -result [list 1 "fit file $fit_corner is at mos_ss, the hand count is at mos_tt"]

test current-fit-supply {a fit at another supply is refused} -body {
    refusal {::study::current::read_fit $fit_known 1.8}
} -result [list 1 "fit file $fit_known takes VDD 1.2 V, the record 1.8 V"]

test current-fit-zero {a capacitance of zero in the fit is refused} -body {
    refusal {::study::current::read_fit $fit_zero 1.2}
} -match glob -result [list 1 "fit: $fit_zero line *: sg13_lv_pmos.L0.13.c_side_layout is 0, not positive"]

test current-fit-layout {an extracted device takes the _layout keys, a schematic one the others} -body {
    set fit [::study::current::read_fit $fit_known 1.2]
    lmap pre_layout {0 1} {
        lmap name {c_gate c_side c_drain} {
            format %.3e [::study::current::per_width $fit [list instance x0 model sg13_lv_nmos w 1e-6 l 0.5e-6 pre_layout $pre_layout] $name]
        }
    }
} -result {{2.000e-09 9.000e-10 3.000e-10} {3.000e-09 1.350e-09 4.500e-10}}

# Node A of current-node with pre_layout taken off its devices, so the kit
# takes 1: 1 um x 1.5 and 2 um x 1.2 fF/um, 3.9 fF of gates
test current-node-schematic {a device without pre_layout takes the schematic set} -body {
    set path [makeFile [string map {" pre_layout=0" ""} [viewFile [file join $here cases current_part.spice]]] current_part_schematic.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    set devices [::study::current::devices $path]
    list [lsort -unique [lmap device $devices {dict get $device pre_layout}]] \
        [femto [dict get [::study::current::node [::study::current::wiring $path] $devices A $fit] gates]]
} -result {1 3.9000}

test current-devices-pre-layout {a pre_layout other than 0 or 1 is refused} -body {
    set path [makeFile [string map {pre_layout=0 pre_layout=2} [viewFile [file join $here cases current_part_inner.spice]]] current_part_layout.spice]
    refusal {::study::current::devices $path}
} -result [list 1 "pre_layout of X0 in [file join [temporaryDirectory] current_part_layout.spice] is '2', not 0 or 1"]

# Node A is the wiring and the gates of both devices, 1 um x 1.0 and
# 2 um x 0.8 fF/um, 2.6 fF.
test current-node {a node sums wiring and gates by the fit} -body {
    set path [file join $here cases current_part.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    set a [::study::current::node [::study::current::wiring $path] [::study::current::devices $path] A $fit]
    list [femto [dict get $a gates]] [femto [dict get $a diffusions]] [femto [dict get $a total]] [dict get $a devices]
} -result {2.6000 0.0000 4.1000 2}

# Node B holds the gate of a 4 by 4 um MOS capacitor, a length the fit
# does not hold
test current-node-length {a device length the fit does not hold stops the count} -body {
    set path [file join $here cases current_part.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    refusal {::study::current::node [::study::current::wiring $path] [::study::current::devices $path] B $fit}
} -result {1 {device x2 (sg13_lv_nmos, 4 by 4 um) has a length the fit does not hold (L 0.13, 0.4, 0.5, 0.6, 1 um)}}

test current-check-lengths {every device the fit cannot give is named with its net} -body {
    set path [file join $here cases current_part.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    set devices [::study::current::devices $path]
    list [refusal {::study::current::check_lengths $devices $fit {a 0 b 1}}] \
        [::study::current::check_lengths $devices $fit {a 0 vdd 0}]
} -result [list [list 1 "the count stops, because the fit cannot give every device on a counted net:\n  device x2 (sg13_lv_nmos, 4 by 4 um) has a length the fit does not hold (L 0.13, 0.4, 0.5, 0.6, 1 um), on net b"] {}]

# Node B: the NMOS end drain, 0.34 pm2, is 1 um x 0.3 plus its side
# 0.5, 0.8 fF. The PMOS shared drain, 0.38 pm2 against 2 um x 0.34 um, is
# 2 x 0.25 x 0.5588 = 0.2794 plus its side 0.8, 1.0794 fF. X3 has AS of
# zero, so the kit draws its default diffusion and it is 0.8 fF whatever
# its AD. The 4 by 0.5 um capacitor's gate is 4 x 2.0 = 8 fF.
test current-node-diffusions {diffusions scale by area, and a default one by 1} -body {
    set path [file join $here cases current_part_inner.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    set b [::study::current::node [::study::current::wiring $path] [::study::current::devices $path] B $fit]
    list [femto [dict get $b gates]] [femto [dict get $b diffusions]] [femto [dict get $b total]] [dict get $b devices]
} -result {8.0000 2.6794 13.1794 4}

test current-node-receivers {a driven net leaves its diffusions out} -body {
    set path [file join $here cases current_part_inner.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    set devices [::study::current::devices $path]
    set wiring [::study::current::wiring $path]
    set full [::study::current::node $wiring $devices B $fit]
    set load [::study::current::node $wiring $devices B $fit 1]
    list [femto [dict get $load diffusions]] [dict get $load devices] \
        [femto [expr {[dict get $full total] - [dict get $load total]}]]
} -result {0.0000 1 2.6794}

test current-parts {like parts are joined, each with its area scale} -body {
    set path [file join $here cases current_part_inner.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    set found [::study::current::parts [::study::current::devices $path] B $fit]
    lmap part [lsort -command ::study::current::part_order [dict keys $found]] {
        set scale -
        if {[lindex $part 0] eq "diffusion"} {
            set scale [format %.3f [lindex $part 7]]
        }
        list [lindex $part 0] [lindex $part 1] $scale [femto [lindex [dict get $found $part] 1]]
    }
} -result {{gate sg13_lv_nmos - 8.0000} {diffusion sg13_lv_nmos 1.000 0.8000} {diffusion sg13_lv_nmos 1.000 0.8000} {diffusion sg13_lv_pmos 0.559 1.0794}}

test current-node-missing {a net the netlist does not hold is refused} -body {
    set path [file join $here cases current_part.spice]
    set fit [::study::current::read_fit $fit_known 1.2]
    refusal {::study::current::node [::study::current::wiring $path] [::study::current::devices $path] R0 $fit}
} -result {1 {no net R0 in the extracted netlist}}

test current-devices-garbled {a garbled device size is refused} -body {
    set path [file join $here cases current_part_garbled.spice]
    refusal {::study::current::devices $path}
} -result [list 1 "ad of X0 in [file join $here cases current_part_garbled.spice] is '0.34px', not a number"]

test current-devices-missing {a missing netlist is refused} -body {
    refusal {::study::current::devices [file join $here cases current_absent.spice]}
} -result [list 1 "no netlist [file join $here cases current_absent.spice]"]

test current-gated-width {a stage's inverter is picked by its gate and drain} -body {
    set devices [::study::current::devices [file join $here cases current_part.spice]]
    list [format %.2f [expr {[::study::current::gated_width $devices sg13_lv_pmos a b] * 1e6}]] \
        [format %.2f [expr {[::study::current::gated_width $devices sg13_lv_nmos a vdd] * 1e6}]]
} -result {2.00 0.00}

# Hand currents
#
# 18.85 uA of bias and 76.36 fF at 1 GHz and 1.2 V, 91.632 uA, make
# 110.482 uA.
test current-ring {the ring is the bias plus its nodes charged once a period} -body {
    format %.3f [expr {1e6 * [::study::current::ring 18.85e-6 1e9 1.2 76.36e-15]}]
} -result 110.482

test current-ring-garbled {a garbled bias current is refused} -body {
    refusal {::study::current::ring 18.8x 1e9 1.2 76e-15}
} -result {1 {bias current '18.8x' is not a number of zero or more}}

test current-switched-negative {a negative capacitance is refused} -body {
    refusal {::study::current::switched -1e-15 1.2 1e9}
} -result {1 {capacitance '-1e-15' is not a number of zero or more}}

test current-slew {a ring edge takes 0.6 of a stage's share of the period} -body {
    format %.4f [expr {1e9 * [::study::current::ring_slew 3 1e9]}]
} -result 0.2000

# Comparison in a band of 0.75 to 1.25
test current-compare-inside {ratios just inside the band agree} -body {
    list [dict get [::study::current::compare 1.2499 1.0 {0.75 1.25}] within] \
        [dict get [::study::current::compare 0.7501 1.0 {0.75 1.25}] within]
} -result {1 1}

test current-compare-outside {ratios just past the band on each side disagree} -body {
    list [dict get [::study::current::compare 1.2501 1.0 {0.75 1.25}] within] \
        [dict get [::study::current::compare 0.7499 1.0 {0.75 1.25}] within]
} -result {0 0}

test current-compare-ratio {the ratio is bench over hand} -body {
    format %.4f [dict get [::study::current::compare 106.21e-6 110.47e-6 {0.75 1.25}] ratio]
} -result 0.9614

test current-compare-garbled {a garbled bench current is refused} -body {
    refusal {::study::current::compare 1.2x 1.0 {0.75 1.25}}
} -result {1 {bench current '1.2x' is not a number}}

test current-compare-zero {a hand current of zero is refused} -body {
    refusal {::study::current::compare 1.0 0 {0.75 1.25}}
} -result {1 {hand current 0 is not positive}}

# Worst comparison: 0.85 lies further from 1 than 1.15 (|ln| 0.163
# against 0.140)
test current-worst {the ratio furthest from 1 is picked in either order} -body {
    list [::study::current::worst {high 1.15 low 0.85}] [::study::current::worst {low 0.85 high 1.15}]
} -result {low low}

test current-worst-above {a ratio above 1 is picked when it lies further} -body {
    list [::study::current::worst {high 1.20 low 0.85}] [::study::current::worst {low 0.85 high 1.20}]
} -result {high high}

test current-worst-garbled {a garbled ratio is refused} -body {
    refusal {::study::current::worst {high 1.1 low 0.9x}}
} -result {1 {ratio '0.9x' of low is not a positive number}}

test current-worst-none {no ratios give no worst} -body {
    refusal {::study::current::worst {}}
} -result {1 {no ratios to compare}}

# Liberty
#
# At slew 0.2 and load 0.006, halfway along both indices, the table gives
# the mean of 1, 2, 3 and 4.
test current-lookup {a table is read straight between entries} -body {
    set table [::study::current::arc [::study::current::liberty_cell $liberty stand_inv] Y rise_power A]
    lmap point {{0.1 0.001} {0.3 0.011} {0.2 0.006} {0.15 0.011}} {
        format %.3f [::study::current::lookup $table {*}$point]
    }
} -result {1.000 4.000 2.500 2.500}

test current-lookup-outside {a slew or load just past the table is refused} -body {
    set table [::study::current::arc [::study::current::liberty_cell $liberty stand_inv] Y rise_power A]
    list [refusal {::study::current::lookup $table 0.301 0.005}] [refusal {::study::current::lookup $table 0.2 0.0009}]
} -result {{1 {slew 0.301 is outside the table's 0.1 to 0.3}} {1 {load 0.0009 is outside the table's 0.001 to 0.011}}}

test current-lookup-scalar {a scalar table gives its one value} -body {
    set table [::study::current::arc [::study::current::liberty_cell $liberty stand_inv] Y fall_power A]
    ::study::current::lookup $table 5 5
} -result 0.5

test current-arc-state {an arc whose condition holds comes before the default} -body {
    set cell [::study::current::liberty_cell $liberty stand_flop]
    list [format %.3f [::study::current::lookup [::study::current::arc $cell CLK fall_power "" {D 1 Q 0}] 0.2 0]] \
        [format %.3f [::study::current::lookup [::study::current::arc $cell CLK fall_power "" {D 1 Q 1}] 0.2 0]]
} -result {0.030 0.020}

test current-arc-missing-pin {a condition on a pin with no value is refused} -body {
    set cell [::study::current::liberty_cell $liberty stand_flop]
    refusal {::study::current::arc $cell CLK fall_power "" {D 1}}
} -result {1 {no value for pin Q in the condition '(D * !Q)'}}

# The Q arc grows by 0.0072 pJ over 0.01 pF, half of 1.2^2 per pF
test current-load-share {an arc that holds its load's energy has a share of 1} -body {
    set cell [::study::current::liberty_cell $liberty stand_flop]
    list [format %.3f [::study::current::load_share [::study::current::arc $cell Q rise_power CLK] 0.2 1.2]] \
        [format %.3f [::study::current::load_share [::study::current::arc [::study::current::liberty_cell $liberty stand_inv] Y fall_power A] 0.2 1.2]]
} -result {1.000 0.000}

test current-pin-leakage {pin capacitance and leakage by state} -body {
    set cell [::study::current::liberty_cell $liberty stand_inv]
    list [femto [::study::current::pin_capacitance $cell A]] \
        [format %.0f [expr {1e12 * [::study::current::leakage $cell {A 0 Y 1}]}]] \
        [format %.0f [expr {1e12 * [::study::current::leakage $cell {A 1 Y 0}]}]]
} -result {2.0000 20 10}

test current-liberty-units {the stand-in gives pF, ns, V and pW} -body {
    ::study::current::liberty_units $liberty
} -result {}

test current-cell-missing {a cell the Liberty does not hold is refused} -body {
    refusal {::study::current::liberty_cell $liberty sg13g2_dfrbp_1}
} -result [list 1 "no cell sg13g2_dfrbp_1 in $liberty"]

test current-pin-missing {a pin the cell does not have is refused} -body {
    refusal {::study::current::pin_capacitance [::study::current::liberty_cell $liberty stand_inv] B}
} -result {1 {cell stand_inv has no pin B}}

# Power bench log
set log_known [makeFile {
trim: trimmed at VCTRL 0.604336 V by search transient 3 of 3
power: trimmed at VCTRL 0.604336 V, 32 periods from 1.28837E-08 s to 4.4891E-08 s
f_ghz = 9.9977098996e-01
ring_bias_ua = 1.0620517238e+02
rest_ua = 1.2163682506e+02
idd_ua = 2.2784199744e+02
parked_ring_bias_ua = 1.8842742179e+01
parked_rest_ua = 1.9839679733e-03
} current_known.log]
set log_short [makeFile {
power: trimmed at VCTRL 0.604336 V, 32 periods from 1.28837E-08 s to 4.4891E-08 s
f_ghz = 9.9977098996e-01
ring_bias_ua = 1.0620517238e+02
rest_ua = 1.2163682506e+02
idd_ua = 2.2784199744e+02
parked_ring_bias_ua = 1.8842742179e+01
} current_short.log]
set log_garbled [makeFile {
power: trimmed at VCTRL 0.604336 V, 32 periods from 1.28837E-08 s to 4.4891E-08 s
f_ghz = 9.9977098996e-01
ring_bias_ua = 1.06205x
rest_ua = 1.2163682506e+02
idd_ua = 2.2784199744e+02
parked_ring_bias_ua = 1.8842742179e+01
parked_rest_ua = 1.9839679733e-03
} current_garbled.log]

test current-log {the bench's figures and trimmed VCTRL are read} -body {
    set figures [::study::current::run_log $log_known]
    lmap key {f_ghz ring_bias_ua parked_rest_ua v_trim} {format %.6g [dict get $figures $key]}
} -result {0.999771 106.205 0.00198397 0.604336}

test current-log-missing {a log without the parked VDD current is refused} -body {
    refusal {::study::current::run_log $log_short}
} -result [list 1 "$log_short gives no parked_rest_ua"]

test current-log-garbled {a garbled figure is refused} -body {
    refusal {::study::current::run_log $log_garbled}
} -result [list 1 "ring_bias_ua in $log_garbled is '1.06205x', not a number"]

cleanupTests
