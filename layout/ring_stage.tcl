# Ring stage from a sizing record

proc ring_stage {cell record park} {
    ::columns::sizes [::illtoc::record::devices $record] size count

    # Main column, rails to the inverter
    set main [dict create middle OUT \
        nmos [list [list nsw {*}$size(nsw) GATE $count(nsw)] [list nsrc {*}$size(nsrc) VCTRL $count(nsrc)] [list ninv {*}$size(ninv) IN $count(ninv)]] \
        pmos [list [list psw {*}$size(psw) GATE_B $count(psw)] [list psrc {*}$size(psrc) VBP $count(psrc)] [list pinv {*}$size(pinv) IN $count(pinv)]]]

    # Parking device on the output
    if {$park eq "low"} {
        set parking [dict create middle OUT nmos [list [list npark {*}$size(npark) GATE_B $count(npark)]] pmos {}]
    } else {
        set parking [dict create middle OUT nmos {} pmos [list [list ppark {*}$size(ppark) GATE $count(ppark)]]]
    }

    load $cell
    return [::columns::build $cell [list $main $parking] [dict create \
        ports {IN left OUT right VCTRL both VBP both GATE both GATE_B both VDD both VSS both} \
        shared {{IN OUT}} order {GATE VCTRL {IN OUT} VBP GATE_B}]]
}
