# Delay models

package require illtoc::fit
package require illtoc::record

namespace eval ::illtoc::delay {
    variable models {square minimum short}
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # The driver's gate-drain capacitance sees its input swing against its
    # output, so it counts twice
    variable miller 2.0

    # Equivalent resistance of a device discharging a node from VDD to
    # VDD/2 at its saturated current, as a fraction of VDD / Idsat
    variable resistance_factor 0.75
}

proc ::illtoc::delay::fail {message} {
    return -code error -errorcode {ILLTOC DELAY} "delay: $message"
}

# One number of a read fit, with the key named when it is missing
proc ::illtoc::delay::parameter {fit model length name} {
    if {[catch {::illtoc::fit::value $fit $model $length $name} value]} {
        fail $value
    }
    if {![string is double -strict $value]} {
        fail "the fit gives $model $name as '$value', not a number"
    }
    return $value
}

# Length in um as the fit writes it, from metres
proc ::illtoc::delay::microns {metres} {
    return [expr {round($metres * 1e8) / 100.0}]
}

# Drain current (A) of one device in a model's law. Width and length in m,
# voltages as magnitudes. A temperature other than the fit's reference
# takes the short-channel fit's slopes of Vth and mu0, and the square law
# has none.
proc ::illtoc::delay::current {law fit model width length vgs vds {temp {}}} {
    set microns [microns $length]
    if {![dict exists $fit reference_temp]} {
        fail "the fit holds no reference_temp"
    }
    set reference [dict get $fit reference_temp]
    set moved [expr {$temp ne "" && abs($temp - $reference) > 1e-9}]
    if {$moved && $law ne "short"} {
        fail "the $law law has no temperature model, so it gives no current at $temp C"
    }
    switch -- $law {
        square {
            set vth [parameter $fit $model $microns square.vth]
            set mu [parameter $fit $model $microns square.mu]
            set oxide [expr {[parameter $fit $model "" epsrox] * $::illtoc::fit::vacuum / [parameter $fit $model "" tox]}]
            set overdrive [expr {$vgs - $vth}]
            if {$overdrive <= 0} {
                return 0.0
            }
            return [expr {0.5 * $mu * $oxide * $width / $length * $overdrive * $overdrive}]
        }
        short {
            set parameters [dict create tox [parameter $fit $model "" tox] epsrox [parameter $fit $model "" epsrox]]
            foreach name {vth dvth dw mu0 vsat theta dt_dep} {
                dict set parameters $name [parameter $fit $model $microns short.$name]
            }
            if {$moved} {
                set slopes [dict create vth_slope [parameter $fit $model $microns temperature.vth_slope] \
                    mu_exponent [parameter $fit $model $microns temperature.mu_exponent]]
                set parameters [::illtoc::fit::temperature_parameters $parameters $slopes $temp]
            }
            return [::illtoc::fit::thesis_current $parameters $microns [expr {$width * 1e6}] $vgs $vds]
        }
        default {
            fail "no current law '$law'"
        }
    }
}

# Law of a model's currents
proc ::illtoc::delay::law {model} {
    variable models
    if {$model ni $models} {
        fail "no model '$model' (models: $models)"
    }
    return [expr {$model eq "short" ? "short" : "square"}]
}

# Capacitance (F) of one node: the next stage's inverter gates, the
# driving inverter's drains with its gate-drain capacitance twice, any
# other devices on the node ({model width length} each, their drain
# junction and gate-drain capacitance), and
# a load. Widths and lengths in m.
proc ::illtoc::delay::node {fit stage {others {}} {load 0.0}} {
    variable nmos
    variable pmos
    variable miller
    set length [microns [dict get $stage L]]
    set total $load
    foreach {model width} [list $nmos [dict get $stage Wn] $pmos [dict get $stage Wp]] {
        set gate [parameter $fit $model $length c_gate]
        set side [parameter $fit $model $length c_side]
        set drain [parameter $fit $model $length c_drain]
        set total [expr {$total + $width * ($gate + $drain + $miller * $side)}]
    }
    foreach other $others {
        lassign $other model width size
        set size [microns $size]
        set total [expr {$total + $width * ([parameter $fit $model $size c_drain] + [parameter $fit $model $size c_side])}]
    }
    return $total
}

# tPHL + tPLH (s) of one stage with its pull-down and pull-up currents (A)
# and its node capacitance (F). The square law and the short-channel model
# take the full swing at the saturated current, the form of the reference
# thesis's single-ended slides. The minimum-inverter model takes its
# digital form, ln2 Ctot (Rn + Rp), with R = 3/4 VDD / Idsat.
proc ::illtoc::delay::pair {model capacitance down up vdd} {
    variable resistance_factor
    law $model
    if {$down <= 0 || $up <= 0} {
        fail "the $model model gives no current to switch the stage ($down A down, $up A up)"
    }
    if {$capacitance <= 0} {
        fail "node capacitance $capacitance F is not positive"
    }
    switch -- $model {
        minimum {
            return [minimum_pair $capacitance [expr {$resistance_factor * $vdd / $down}] [expr {$resistance_factor * $vdd / $up}]]
        }
        default {
            return [expr {$capacitance * $vdd * (1.0 / $down + 1.0 / $up)}]
        }
    }
}

# Digital model of the minimum inverter: tPHL + tPLH = ln2 Ctot (Rn + Rp)
proc ::illtoc::delay::minimum_pair {capacitance down up} {
    return [expr {log(2.0) * $capacitance * ($down + $up)}]
}

# Saturated currents of a stage's inverter at VDD
proc ::illtoc::delay::inverter_currents {model fit stage vdd} {
    variable nmos
    variable pmos
    set law [law $model]
    set length [dict get $stage L]
    set down [current $law $fit $nmos [dict get $stage Wn] $length $vdd $vdd]
    set up [current $law $fit $pmos [dict get $stage Wp] $length $vdd $vdd]
    return [list $down $up]
}

# Inverter stage of widths Wn and a Wn (m) at length L (m)
proc ::illtoc::delay::stage {wn a length} {
    foreach {name value} [list Wn $wn a $a L $length] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name '$value' is not a positive number"
        }
    }
    return [dict create Wn $wn Wp [expr {$a * $wn}] L $length]
}

# Frequency (Hz) of a plain ring of N equal inverters. loads is a dict
# from node index to an added capacitance (F).
proc ::illtoc::delay::plain {model fit stage stages vdd {loads {}}} {
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        fail "'$stages' is not an odd stage count of 3 or more"
    }
    lassign [inverter_currents $model $fit $stage $vdd] down up
    set period 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set load [expr {[dict exists $loads $k] ? [dict get $loads $k] : 0.0}]
        set period [expr {$period + [pair $model [node $fit $stage {} $load] $down $up $vdd]}]
    }
    return [expr {1.0 / $period}]
}

# Current (A) of the starved stage's NMOS source at VCTRL, with its drain
# at VDD/2, where the output crosses
proc ::illtoc::delay::source_current {model fit record vctrl vdd {temp {}}} {
    variable nmos
    set devices [::illtoc::record::devices $record]
    lassign [dict get $devices nsrc] width length
    return [current [law $model] $fit $nmos $width $length $vctrl [expr {$vdd / 2.0}] $temp]
}

# Frequency (Hz) of the starved ring of a record at VCTRL. Every edge runs
# at the source current, which the bias mirrors into the PMOS sources, so
# the ring follows f = Id / (N ln2 Ctot VDD) with Ctot the mean node.
# The minimum-inverter model reaches the same form through Rn = Rp =
# VDD / (2 Id). loads holds c_load on the tap node R0 and c_return on the
# return node.
proc ::illtoc::delay::starved {model fit record vctrl vdd {loads {}} {temp {}}} {
    variable nmos
    variable pmos
    set devices [::illtoc::record::devices $record]
    lassign [dict get $devices ninv] wn length
    lassign [dict get $devices pinv] wp
    set stage [dict create Wn $wn Wp $wp L $length]
    set stages [dict get $record N]
    set amps [source_current $model $fit $record $vctrl $vdd $temp]
    if {$amps <= 0} {
        fail "the $model model gives no source current at VCTRL $vctrl V"
    }
    set c_load [expr {[dict exists $loads c_load] ? [dict get $loads c_load] : 0.0}]
    set c_return [expr {[dict exists $loads c_return] ? [dict get $loads c_return] : 0.0}]

    # Sum the nodes, each with its parking device
    set sum 0.0
    for {set k 0} {$k < $stages} {incr k} {
        lassign [dict get $devices [expr {$k % 2 == 0 ? "npark" : "ppark"}]] width size
        set parking [list [expr {$k % 2 == 0 ? $nmos : $pmos}] $width $size]
        set load [expr {($k == 0 ? $c_load : 0.0) + ($k == $stages - 1 ? $c_return : 0.0)}]
        set sum [expr {$sum + [node $fit $stage [list $parking] $load]}]
    }
    if {$model eq "minimum"} {
        set resistance [expr {$vdd / (2.0 * $amps)}]
        return [expr {1.0 / [minimum_pair $sum $resistance $resistance]}]
    }
    return [expr {$amps / (log(2.0) * $sum * $vdd)}]
}

package provide illtoc::delay 0.1
