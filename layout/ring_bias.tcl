# Bias branch of the ring

# The cell takes the stage's height and track order, so its VCTRL and VBP
# tracks meet the first stage's when the two abut.
proc ring_bias {cell record height} {
    ::columns::sizes [::illtoc::record::bias_devices $record] size count

    # Capacitors on VCTRL to VSS and on VBP to VDD, in one split column
    set capacitors [dict create middle {VSS VDD} \
        nmos [list [list cct {*}$size(decap_vctrl) VCTRL $count(decap_vctrl)]] \
        pmos [list [list cbp {*}$size(decap_vbp) VBP $count(decap_vbp)]]]

    # Replica and diode, each under a replica of its switch
    set branch [dict create middle VBP \
        nmos [list [list rsw {*}$size(replica_switch) VDD $count(replica_switch)] [list rep {*}$size(replica) VCTRL $count(replica)]] \
        pmos [list [list dsw {*}$size(diode_switch) VSS $count(diode_switch)] [list dio {*}$size(diode) VBP $count(diode)]]]

    load $cell
    return [::columns::build $cell [list $capacitors $branch] [dict create \
        ports {VCTRL both VBP both VDD both VSS both} \
        order {GATE VCTRL {IN OUT} VBP GATE_B} height $height]]
}
