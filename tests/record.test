# Sizing record reader

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] illtoc]
source [file join [file dirname $here] illtoc record.tcl]

proc case {name} {
    return [file join $::here cases record_$name.tcl]
}

proc refusal {name} {
    catch {::illtoc::record::read [case $name]} message
    return $message
}

# Accepted records
test record-draft {draft record loads with its sizes} -body {
    set record [::illtoc::record::read [case draft]]
    list [dict get $record N] [dict get $record Wn] [dict get $record kit]
} -result {5 1.0e-6 ihp-sg13g2}

test record-min {smallest record sits exactly at the kit minima} -body {
    set devices [::illtoc::record::devices [::illtoc::record::read [case min]]]
    list [::illtoc::record::um [lindex [dict get $devices nsrc] 0]] \
        [::illtoc::record::um [lindex [dict get $devices nsrc] 1]]
} -result {0.150 0.130}

test record-max {largest record gives the widest PMOS source, in seven fingers} -body {
    set devices [::illtoc::record::devices [::illtoc::record::read [case max]]]
    lassign [dict get $devices psrc] width length count
    list [::illtoc::record::um $width] [::illtoc::record::um $length] $count
} -result {31.990 2.000 7}

test record-devices {stage widths follow the record's ratios} -body {
    set devices [::illtoc::record::devices [::illtoc::record::read [case draft]]]
    set widths {}
    foreach device {ninv pinv nsrc psrc nsw psw npark ppark} {
        lappend widths $device [::illtoc::record::um [lindex [dict get $devices $device] 0]]
    }
    set widths
} -result {ninv 1.000 pinv 2.000 nsrc 1.500 psrc 4.500 nsw 2.000 psw 4.000 npark 0.150 ppark 0.150}

test record-wide {wide record gives the study's starting stage, with fingers past 5 um} -body {
    set devices [::illtoc::record::devices [::illtoc::record::read [case wide]]]
    set sizes {}
    foreach device {ninv pinv nsrc psrc nsw psw npark ppark} {
        lassign [dict get $devices $device] width length count
        lappend sizes $device [::illtoc::record::um $width] $count
    }
    set sizes
} -result {ninv 3.000 1 pinv 4.500 1 nsrc 2.100 1 psrc 6.300 2 nsw 9.000 2 psw 13.500 3 npark 0.150 1 ppark 0.150 1}

# Fingers
test record-fingers-at-limit {a device of exactly 5 um stays one finger} -body {
    lassign [::illtoc::record::fingers 5.0e-6] count finger
    list $count [::illtoc::record::um $finger]
} -result {1 5.000}

test record-fingers-past-limit {a device one grid step past 5 um gets two fingers} -body {
    lassign [::illtoc::record::fingers 5.005e-6] count finger
    list $count [::illtoc::record::um $finger]
} -result {2 2.505}

test record-fingers-second-limit {a device one grid step past 10 um gets three fingers} -body {
    lassign [::illtoc::record::fingers 10.005e-6] count finger
    list $count [::illtoc::record::um $finger]
} -result {3 3.335}

test record-fingers-grid {every finger and total of the largest record sits on the 5 nm grid} -body {
    set devices [::illtoc::record::devices [::illtoc::record::read [case max]]]
    set off {}
    dict for {device size} $devices {
        lassign $size width length count
        if {![::illtoc::record::on_grid $width] || ![::illtoc::record::on_grid [expr {$width / $count}]]} {
            lappend off $device
        }
    }
    list [dict size $devices] $off
} -result {8 {}}

test record-fingers-total {the total is the finger count times the rounded finger} -body {
    set devices [::illtoc::record::devices [::illtoc::record::read [case max]]]
    lassign [dict get $devices psw] width length count
    lassign [::illtoc::record::fingers 32.0e-6] fingers finger
    list $count $fingers [::illtoc::record::um $finger] [::illtoc::record::um $width]
} -result {7 7 4.570 31.990}

test record-fingers-no-width {a width that is not a positive number is refused} -body {
    list [catch {::illtoc::record::fingers 0} zero] $zero \
        [catch {::illtoc::record::fingers 4.5e-6x} garbled] $garbled
} -result {1 {device width '0' is not a positive number} 1 {device width '4.5e-6x' is not a positive number}}

# Refused records
test record-missing-key {a missing key is named} -body {
    refusal missing_key
} -match glob -result {*key Lsource is missing}

test record-garbled {a garbled number is named} -body {
    refusal garbled_number
} -match glob -result {*key Wn: '1.0e-6x' is not a number}

test record-off-grid {Wn 2 nm off the grid is refused} -body {
    refusal off_grid
} -match glob -result {*key Wn: 1.002e-6 m is off the 5 nm grid}

test record-off-grid-width {a derived width off the grid names the key that set it} -body {
    refusal off_grid_width
} -match glob -result {*key Nsource: the nsrc width 1.502 um is off the 5 nm grid}

test record-nokit {a kit that is not on this machine is refused} -body {
    refusal nokit
} -match glob -result {*key kit: 'nokit' is not a kit this tool sizes for*}

test record-even {an even stage count is refused} -body {
    refusal even_stages
} -match glob -result {*key N: '4' is not an odd stage count*}

test record-short {L 5 nm under the kit minimum is refused} -body {
    refusal short_length
} -match glob -result {*key L: 0.125e-6 m is below the kit minimum length}

test record-narrow {a width under the kit minimum is refused} -body {
    refusal narrow
} -match glob -result {*key Nsource: the nsrc width 0.135 um is below the kit minimum}

test record-unknown {a key that no record holds is refused} -body {
    refusal unknown_key
} -match glob -result {*key Wp is not a record key}

test record-vctrl-high {Vctrl 5 mV above 1.2 V is refused} -body {
    refusal vctrl_high
} -match glob -result {*key Vctrl: 1.205 V is outside the VCTRL range 0.3 to 1.2 V}

test record-vctrl-low {Vctrl 5 mV below 0.3 V is refused} -body {
    refusal vctrl_low
} -match glob -result {*key Vctrl: 0.295 V is outside the VCTRL range 0.3 to 1.2 V}

test record-vctrl-garbled {a garbled Vctrl is named} -body {
    refusal vctrl_garbled
} -match glob -result {*key Vctrl: '0.615V' is not a number}

test record-vctrl-top {Vctrl at the top of the range loads} -body {
    dict get [::illtoc::record::read [case vctrl_top]] Vctrl
} -result 1.2

test record-not-dict {a file that is not a dict is refused} -body {
    refusal not_a_dict
} -match glob -result {*not a Tcl dict}

test record-no-file {a missing file is refused} -body {
    refusal does_not_exist
} -match glob -result {*file not found}

test record-park {a park polarity other than low or high is refused} -body {
    set record [::illtoc::record::read [case draft]]
    catch {::illtoc::record::xschem_vars $record middle draft} message
    set message
} -result {park polarity 'middle' is neither low nor high}

test record-xschem-vars {xschem variables keep exactly one parking device} -body {
    set record [::illtoc::record::read [case draft]]
    set text [::illtoc::record::xschem_vars $record high draft]
    namespace eval ::scratch [list eval $text]
    list $::stage(psrc_w) $::stage(psrc_l) $::stage(omit_npark) $::stage(omit_ppark)
} -result {4.500 0.500 1 0}

test record-xschem-fingers {xschem variables carry every device's finger count} -body {
    set record [::illtoc::record::read [case wide]]
    set text [::illtoc::record::xschem_vars $record low wide]
    unset -nocomplain ::stage
    namespace eval ::scratch [list eval $text]
    list $::stage(psw_w) $::stage(psw_ng) $::stage(psrc_ng) $::stage(nsw_ng) $::stage(pinv_ng) \
        $::stage(ninv_ng) $::stage(nsrc_ng) $::stage(npark_ng) $::stage(ppark_ng)
} -result {13.500 3 2 2 1 1 1 1 1}

cleanupTests
