# TSPC toggle flop, bit 0 of the counter

proc tspc_toggle {cell} {

    # Device sizes in um, as in xschem/tspc_toggle.sch
    set stage1 [dict create middle X \
        pmos {{p1_d 0.9 0.13 S} {p1_ck 0.9 0.13 CK}} \
        nmos {{n1_d 0.35 0.13 S}}]
    set stage2 [dict create middle Y \
        pmos {{p2_ck 0.7 0.13 CK}} \
        nmos {{n2_ck 0.9 0.13 CK} {n2_x 0.9 0.13 X}}]
    set stage3 [dict create middle S \
        pmos {{p3_y 1.2 0.13 Y}} \
        nmos {{n3_rst 0.9 0.13 RESET_B} {n3_y 0.9 0.13 Y} {n3_ck 0.9 0.13 CK}}]
    set reset [dict create middle S \
        pmos {{p_rst 0.4 0.13 RESET_B}} \
        nmos {}]

    # Weak keeper, overpowered by stage 3 at every corner
    set keeper [dict create middle S \
        pmos {{p_keep 0.15 1.0 Q}} \
        nmos {{n_keep 0.15 1.0 Q}}]

    set output_q [dict create middle Q \
        pmos {{p_q 1.0 0.13 S}} \
        nmos {{n_q 0.6 0.13 S}}]
    set output_qb [dict create middle QB \
        pmos {{p_qb 0.84 0.13 Q}} \
        nmos {{n_qb 0.56 0.13 Q}}]

    load $cell
    return [::columns::build $cell [list $stage1 $stage2 $stage3 $reset $keeper $output_q $output_qb] [dict create \
        ports {CK left RESET_B left Q right QB right VDD both VSS both} \
        labels {S S X X Y Y}]]
}
