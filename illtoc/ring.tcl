# Starved ring decks

package require illtoc::record
package require illtoc::ngspice

namespace eval ::illtoc::ring {
    variable corners {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}

    # Start-up and window of a frequency run (s)
    variable gate_at 0.2e-9

    # VBP settles through its decoupling capacitor for about 10 ns after
    # GATE rises, so the window opens 13 ns after it
    variable settle 13e-9
    variable window 10e-9

    # Drive of VCTRL, as every bench drives it
    variable vctrl_ohms 10e3

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::illtoc::ring::fail {message} {
    return -code error -errorcode {ILLTOC RING} "ring deck: $message"
}

proc ::illtoc::ring::option {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Device line with the fingers the layout draws
proc ::illtoc::ring::mos {name type drain gate source bulk width length} {
    lassign [::illtoc::record::fingers [::illtoc::record::snap $width]] count finger
    set total [expr {$count * $finger}]
    return [format {X%s %s %s %s %s sg13_lv_%s w=%su l=%su ng=%d} $name $drain $gate $source $bulk $type \
        [::illtoc::record::um $total] [::illtoc::record::um $length] $count]
}

# Bias branch on VDDI, with VBP decoupled to VDDI and VCTRL to VSS
proc ::illtoc::ring::bias_lines {sizing} {
    set bias [::illtoc::record::bias_devices $sizing [option $sizing diode 1.0]]
    set lines {}
    foreach {name device type drain gate source bulk} {
        rsw replica_switch nmos RN1 VDDI VSS VSS
        rep replica nmos VBP VCTRL RN1 VSS
        dio diode pmos VBP VBP RP1 VDDI
        dsw diode_switch pmos RP1 VSS VDDI VDDI
        cbp decap_vbp pmos VDDI VBP VDDI VDDI
        cct decap_vctrl nmos VSS VCTRL VSS VSS
    } {
        lassign [dict get $bias $device] width length
        lappend lines [mos $name $type $drain $gate $source $bulk $width $length]
    }
    return $lines
}

# Check a point's corner and numbers, and the sizing's record keys
proc ::illtoc::ring::check {sizing point} {
    variable corners
    foreach key {corner vdd temp vctrl} {
        if {![dict exists $point $key]} {
            fail "the point has no $key"
        }
    }
    foreach key {vdd temp vctrl} {
        if {![string is double -strict [dict get $point $key]]} {
            fail "$key '[dict get $point $key]' is not a number"
        }
    }
    if {![dict exists $corners [dict get $point corner]]} {
        fail "corner '[dict get $point corner]' is not one of [dict keys $corners]"
    }
    ::illtoc::record::check [dict filter $sizing script {key value} {
        expr {$key in $::illtoc::record::size_keys}
    }] sizing
}

# Deck of the bias branch alone, which prints the replica's drain-source
# and saturation voltages and VBP at the operating point. The ring stays
# out, since its operating point at ss and -20 C does not always converge.
proc ::illtoc::ring::replica_deck {sizing point} {
    variable corners
    variable vctrl_ohms
    check $sizing $point
    set lines [list "bias replica, [dict get $point corner] [dict get $point vdd] V [dict get $point temp] C"]
    lappend lines ".lib cornerMOSlv.lib [dict get $corners [dict get $point corner]]"
    lappend lines ".temp [dict get $point temp]"
    lappend lines ".param vdd=[dict get $point vdd] vctrl=[dict get $point vctrl]"
    lappend lines "vbias VDDI 0 {vdd}"
    lappend lines "vss VSS 0 0"
    lappend lines "vctrl VCTRL_IN 0 {vctrl}"
    lappend lines "rctrl VCTRL_IN VCTRL $vctrl_ohms"
    lappend lines {*}[bias_lines $sizing]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    lappend lines "let replica_vds = @n.xrep.nsg13_lv_nmos\[vds\]"
    lappend lines "let replica_vdss = @n.xrep.nsg13_lv_nmos\[vdss\]"
    lappend lines "let vbp_v = v(vbp)"
    lappend lines "print replica_vds replica_vdss vbp_v"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc ::illtoc::ring::replica_names {} {
    return {replica_vds replica_vdss vbp_v}
}

# Stage subcircuit at schematic level, switches at the rails
proc ::illtoc::ring::stage_lines {sizing} {
    set devices [::illtoc::record::devices $sizing]
    set lines [list ".subckt study_stage IN OUT VCTRL VBP GATE GATE_B VDD VSS"]
    foreach {name type drain gate source bulk} {
        psw pmos p1 GATE_B VDD VDD
        psrc pmos p2 VBP p1 VDD
        pinv pmos OUT IN p2 VDD
        ninv nmos OUT IN n2 VSS
        nsrc nmos n2 VCTRL n1 VSS
        nsw nmos n1 GATE VSS VSS
    } {
        lassign [dict get $devices $name] width length
        lappend lines [mos $name $type $drain $gate $source $bulk $width $length]
    }
    lappend lines ".ends study_stage"
    return $lines
}

# VCTRL through its resistor, and GATE and RESET_B through kit inverters on
# the given supply, as every deck drives them
proc ::illtoc::ring::drive_lines {supply} {
    variable gate_at
    variable vctrl_ohms
    return [list \
        "vctrl VCTRL_IN 0 {vctrl}" \
        "rctrl VCTRL_IN VCTRL $vctrl_ohms" \
        "vgate GATE_IN 0 pwl(0 0 [expr {$gate_at - 50e-12}] 0 $gate_at {vdd})" \
        "vreset RESET_IN 0 pwl(0 {vdd} [expr {$gate_at / 4}] {vdd} [expr {$gate_at / 2}] 0)" \
        "xgate1 GATE_N GATE_IN $supply VSS sg13g2_inv_1" \
        "xgate2 GATE GATE_N $supply VSS sg13g2_inv_2" \
        "xreset RESET_B RESET_IN $supply VSS sg13g2_inv_1"]
}

# Deck of the starved ring with its bias, gate drive, tap buffer and bit 0
#
# point holds corner, vdd, temp and vctrl, and may ask for current (ring,
# bias, buffer and counter supplies over whole periods). The tap R0 parks
# low.
proc ::illtoc::ring::deck {sizing point} {
    variable corners
    variable gate_at
    variable settle
    variable window
    variable root

    check $sizing $point
    set corner [dict get $point corner]
    set tspc [option $point tspc [file join $root build netlist tspc_toggle.spice]]
    if {![file readable $tspc]} {
        fail "bit 0 netlist $tspc is missing (make views builds it)"
    }
    set stages [dict get $sizing N]
    set c_node [option $sizing c_node 0]
    set c_return [option $sizing c_return 0]
    set counter [option $point counter 0]
    set window [option $point window $window]
    set step [option $point step $::illtoc::ngspice::max_step]
    set from [expr {$gate_at + $settle}]
    set stop [expr {$from + $window}]

    set lines [list "starved ring, N $stages, [dict get $point corner] [dict get $point vdd] V [dict get $point temp] C"]
    lappend lines ".lib cornerMOSlv.lib [dict get $corners $corner]"
    lappend lines ".include sg13g2_stdcell.spice"
    lappend lines ".include $tspc"
    lappend lines ".temp [dict get $point temp]"
    lappend lines ".param vdd=[dict get $point vdd] vctrl=[dict get $point vctrl]"

    # Stages at schematic level, or extracted cells that hold their parking
    set cells [option $sizing cells {}]
    if {[llength $cells] == 0} {
        lappend lines {*}[stage_lines $sizing]
    } else {
        foreach key {include low high} {
            if {![dict exists $cells $key]} {
                fail "the extracted cells have no $key"
            }
        }
        if {![file readable [dict get $cells include]]} {
            fail "extracted cells [dict get $cells include] are missing"
        }
        lappend lines ".include [dict get $cells include]"
    }

    # Supplies and drive
    lappend lines "vring VDDR 0 {vdd}"
    lappend lines "vbias VDDI 0 {vdd}"
    lappend lines "vbuffer VDDB 0 {vdd}"
    lappend lines "vcount VDDC 0 {vdd}"
    lappend lines "vss VSS 0 0"
    lappend lines {*}[drive_lines VDDC]
    lappend lines "xgate3 GATE_B GATE VDDC VSS sg13g2_inv_2"

    # Bias branch and decoupling
    lappend lines {*}[bias_lines $sizing]

    # Ring, parked alternately with the tap low
    set park_width $::illtoc::record::park_width
    set park_length $::illtoc::record::park_length
    for {set k 0} {$k < $stages} {incr k} {
        set input R[expr {($k + $stages - 1) % $stages}]
        set parking [expr {$k % 2 == 0 ? "low" : "high"}]
        if {[llength $cells] > 0} {
            lappend lines "x$k $input R$k VCTRL VBP GATE GATE_B VDDR VSS [dict get $cells $parking]"
        } elseif {$parking eq "low"} {
            lappend lines "x$k $input R$k VCTRL VBP GATE GATE_B VDDR VSS study_stage"
            lappend lines [mos park$k nmos R$k GATE_B VSS VSS $park_width $park_length]
        } else {
            lappend lines "x$k $input R$k VCTRL VBP GATE GATE_B VDDR VSS study_stage"
            lappend lines [mos park$k pmos R$k GATE VDDR VDDR $park_width $park_length]
        }
        set load $c_node
        if {$k == $stages - 1} {
            set load [expr {$load + $c_return}]
        }
        if {$load > 0} {
            lappend lines "cwire$k R$k VSS $load"
        }
    }

    # Tap buffer and counter
    lappend lines "xtap1 TAP_B R0 VDDB VSS sg13g2_inv_1"
    lappend lines "xtap2 CK TAP_B VDDB VSS sg13g2_inv_2"
    lappend lines "xbit0 CK RESET_B Q0 Q0_B VDDC VSS tspc_toggle"
    if {$counter} {
        set clock Q0_B
        for {set bit 1} {$bit <= 4} {incr bit} {
            lappend lines "xbit$bit Q$bit Q${bit}_B $clock Q${bit}_B RESET_B VDDC VSS sg13g2_dfrbp_1"
            set clock Q${bit}_B
        }
    }

    # Control
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran $step $stop 0 $step"
    lappend lines [::illtoc::ngspice::edge_lines ring R0 "[dict get $point vdd]/2" $from $stop]
    if {[option $point current 0]} {
        lappend lines "meas tran ring_amps avg i(vring) from=\$&ring_first to=\$&ring_last"
        lappend lines "meas tran bias_amps avg i(vbias) from=\$&ring_first to=\$&ring_last"
        lappend lines "meas tran buffer_amps avg i(vbuffer) from=\$&ring_first to=\$&ring_last"
        lappend lines "meas tran count_amps avg i(vcount) from=\$&ring_first to=\$&ring_last"
        lappend lines "let ring_ua = -1e6 * ring_amps"
        lappend lines "let bias_ua = -1e6 * bias_amps"
        lappend lines "let buffer_ua = -1e6 * buffer_amps"
        lappend lines "let count_ua = -1e6 * count_amps"
        lappend lines "print ring_ua bias_ua buffer_ua count_ua"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Deck of a plain CMOS ring for the model comparison
#
# point holds corner, vdd, temp, stages, wn, a and length (m), and the
# run's step, stop and window start (s). Every device is one finger with
# the kit's default diffusions, as the fit's devices are. The ring starts
# from alternate levels, so only stage 0 starts inconsistent.
proc ::illtoc::ring::plain_deck {point} {
    variable corners
    foreach key {corner vdd temp stages wn a length step stop from} {
        if {![dict exists $point $key]} {
            fail "the plain ring point has no $key"
        }
        if {$key ne "corner" && ![string is double -strict [dict get $point $key]]} {
            fail "$key '[dict get $point $key]' of the plain ring is not a number"
        }
    }
    dict with point {}
    if {![dict exists $corners $corner]} {
        fail "corner '$corner' is not one of [dict keys $corners]"
    }
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        fail "'$stages' is not an odd stage count of 3 or more"
    }
    if {$from >= $stop} {
        fail "the window opens at $from s, after the run stops at $stop s"
    }
    set nsize [format {w=%su l=%su ng=1} [::illtoc::record::um $wn] [::illtoc::record::um $length]]
    set psize [format {w=%su l=%su ng=1} [::illtoc::record::um [expr {$a * $wn}]] [::illtoc::record::um $length]]

    set lines [list "plain ring, N $stages, Wn [::illtoc::record::um $wn] um, a $a, $corner $vdd V $temp C"]
    lappend lines ".lib cornerMOSlv.lib [dict get $corners $corner]"
    lappend lines ".temp $temp"
    lappend lines "vdd VDD 0 $vdd"

    # Ring and its start
    set starts {}
    for {set k 0} {$k < $stages} {incr k} {
        set input R[expr {($k + $stages - 1) % $stages}]
        lappend lines "xn$k R$k $input 0 0 sg13_lv_nmos $nsize"
        lappend lines "xp$k R$k $input VDD VDD sg13_lv_pmos $psize"
        lappend starts "v(R$k)=[expr {$k % 2 == 0 ? 0 : $vdd}]"
    }
    lappend lines ".ic [join $starts { }]"

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran $step $stop 0 $step"
    lappend lines [::illtoc::ngspice::edge_lines ring R0 [expr {$vdd / 2.0}] $from $stop]
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Names a deck prints, for the driver's expect list
proc ::illtoc::ring::names {point} {
    set names [::illtoc::ngspice::edge_names ring]
    if {[option $point current 0]} {
        lappend names ring_ua bias_ua buffer_ua count_ua
    }
    return $names
}

package provide illtoc::ring 0.1
