# Ring stage from a sizing record

proc ring_stage {cell record park} {
    set devices [::illtoc::record::devices $record]
    foreach device [dict keys $devices] {
        lassign [dict get $devices $device] width length
        set size($device) [list [::illtoc::record::um $width] [::illtoc::record::um $length]]
    }

    # Main column, rails to the inverter
    set main [dict create middle OUT \
        nmos [list [list nsw {*}$size(nsw) GATE] [list nsrc {*}$size(nsrc) VCTRL] [list ninv {*}$size(ninv) IN]] \
        pmos [list [list psw {*}$size(psw) GATE_B] [list psrc {*}$size(psrc) VBP] [list pinv {*}$size(pinv) IN]]]

    # Parking device on the output
    if {$park eq "low"} {
        set parking [dict create middle OUT nmos [list [list npark {*}$size(npark) GATE_B]] pmos {}]
    } else {
        set parking [dict create middle OUT nmos {} pmos [list [list ppark {*}$size(ppark) GATE]]]
    }

    load $cell
    return [::columns::build $cell [list $main $parking] [dict create \
        ports {IN left OUT right VCTRL both VBP both GATE both GATE_B both VDD both VSS both} \
        shared {{IN OUT}} order {GATE VCTRL {IN OUT} VBP GATE_B}]]
}
