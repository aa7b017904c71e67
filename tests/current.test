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

# NMOS 1 by 0.13 um: oxide 3.9 x 8.8541878e-12 / 2.2404e-9 = 15.4130 fF/um2
# over WEcv 1.01 um by LEcv 0.13 - 2 x 0.029423 - 0.033721 = 0.037433 um is
# 0.58273 fF. A side is 15.4130 x 1.01 x 0.020423 = 0.31793 fF of overlap
# and 0.2 x 0.99 = 0.198 fF of fringe, 0.51593 fF.
test current-gate-nmos {the gate area and one side of a short NMOS} -body {
    list [femto [::study::current::gate_area sg13_lv_nmos 1e-6 0.13e-6]] \
        [femto [::study::current::gate_side sg13_lv_nmos 1e-6 0.13e-6]]
} -result {0.5827 0.5159}

# PMOS 2 by 0.13 um: oxide 17.5250 fF/um2, WEcv 1.985 um, LEcv 0.13 +
# 0.09695 (1 - 0.03438 / 0.13) - 2 x 0.025254 - 0.125922 = 0.024880 um,
# 0.86552 fF. A side is 17.525 x 1.985 x 0.016404 + 0.1 x 2.015 = 0.77215 fF.
test current-gate-pmos {the gate area and one side of a short PMOS} -body {
    list [femto [::study::current::gate_area sg13_lv_pmos 2e-6 0.13e-6]] \
        [femto [::study::current::gate_side sg13_lv_pmos 2e-6 0.13e-6]]
} -result {0.8655 0.7721}

# With grading 0.5 and a built-in voltage of 1 V, a swing of 3 V averages
# 1 / (0.5 x 3) x (4^0.5 - 1) = 0.6667 of the zero-bias capacitance.
test current-swing {the junction's mean over a swing} -body {
    list [format %.4f [::study::current::swing_factor 1.0 0.5 3.0]] \
        [format %.4f [::study::current::swing_factor 0.7 0.3 1e-9]]
} -result {0.6667 1.0000}

# Node A is the wiring and the gates of both devices (0.58273 + 2 x
# 0.51593 + 0.86552 + 2 x 0.77215 = 4.02440 fF). Node B adds the NMOS
# drain, 0.34 pm2 and 2.68 um by the swing, 0.34139 fF, with its side, and
# the PMOS drain, 0.60854 fF, with its side, 2.23800 fF in all, and the gate
# of the 4 by 4 um capacitor.
test current-node {a node sums wiring, gates and diffusions} -body {
    set path [file join $here cases current_part.spice]
    set devices [::study::current::devices $path]
    set wiring [::study::current::wiring $path]
    set a [::study::current::node $wiring $devices A 1.2]
    set b [::study::current::node $wiring $devices B 1.2]
    list [femto [dict get $a gates]] [femto [dict get $a diffusions]] [femto [dict get $a total]] \
        [femto [dict get $b diffusions]] [dict get $b devices]
} -result {4.0244 0.0000 5.5244 2.2380 3}

test current-node-receivers {a driven net leaves its diffusions out} -body {
    set path [file join $here cases current_part.spice]
    set devices [::study::current::devices $path]
    set wiring [::study::current::wiring $path]
    set full [::study::current::node $wiring $devices B 1.2]
    set load [::study::current::node $wiring $devices B 1.2 1]
    list [femto [dict get $load diffusions]] [dict get $load devices] \
        [femto [expr {[dict get $full total] - [dict get $load total]}]]
} -result {0.0000 1 2.2380}

test current-node-missing {a net the netlist does not hold is refused} -body {
    set path [file join $here cases current_part.spice]
    refusal {::study::current::node [::study::current::wiring $path] [::study::current::devices $path] R0 1.2}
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

# Kit model constants
set models_off [makeFile {
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.5e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
} current_models_off.lib]
set models_none [makeFile {
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
} current_models_none.lib]

test current-models-off {a constant that differs from the model file is refused} -body {
    refusal {::study::current::check_models $models_off}
} -result [list 1 "model sg13g2_lv_nmos_psp in $models_off gives toxo 2.5e-9, the hand count takes 2.2404e-9"]

test current-models-none {a model file without the device is refused} -body {
    refusal {::study::current::check_models $models_none}
} -result [list 1 "no model sg13g2_lv_nmos_psp in $models_none"]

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
