v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes and finger counts come from the sizing record through tcleval().} -60 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=Mdsw
l="tcleval($::bias(diode_switch_l)u)"
w="tcleval($::bias(diode_switch_w)u)"
ng="tcleval($::bias(diode_switch_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mdio
l="tcleval($::bias(diode_l)u)"
w="tcleval($::bias(diode_w)u)"
ng="tcleval($::bias(diode_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mrep
l="tcleval($::bias(replica_l)u)"
w="tcleval($::bias(replica_w)u)"
ng="tcleval($::bias(replica_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mrsw
l="tcleval($::bias(replica_switch_l)u)"
w="tcleval($::bias(replica_switch_w)u)"
ng="tcleval($::bias(replica_switch_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=Mcbp
l="tcleval($::bias(decap_vbp_l)u)"
w="tcleval($::bias(decap_vbp_w)u)"
ng="tcleval($::bias(decap_vbp_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=Mcct
l="tcleval($::bias(decap_vctrl_l)u)"
w="tcleval($::bias(decap_vctrl_w)u)"
ng="tcleval($::bias(decap_vctrl_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -40 -400 0 0 {name=p1 lab=VCTRL}
C {opin.sym} 700 -400 0 0 {name=p2 lab=VBP}
C {iopin.sym} 700 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} 700 -320 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l4 lab=RP1}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=RP1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l8 lab=VBP}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=VCTRL}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=RN1}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=RN1}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -250 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 520 -250 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 520 -220 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 520 -80 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 480 -50 0 0 {name=l22 lab=VCTRL}
C {lab_pin.sym} 520 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -20 0 1 {name=l24 lab=VSS}
