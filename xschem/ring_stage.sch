v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes and finger counts come from the sizing record through tcleval(). Exactly one parking device is netlisted.} -60 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mpsw
l="tcleval($::stage(psw_l)u)"
w="tcleval($::stage(psw_w)u)"
ng="tcleval($::stage(psw_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=Mpsrc
l="tcleval($::stage(psrc_l)u)"
w="tcleval($::stage(psrc_w)u)"
ng="tcleval($::stage(psrc_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mpinv
l="tcleval($::stage(pinv_l)u)"
w="tcleval($::stage(pinv_w)u)"
ng="tcleval($::stage(pinv_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mninv
l="tcleval($::stage(ninv_l)u)"
w="tcleval($::stage(ninv_w)u)"
ng="tcleval($::stage(ninv_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mnsrc
l="tcleval($::stage(nsrc_l)u)"
w="tcleval($::stage(nsrc_w)u)"
ng="tcleval($::stage(nsrc_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mnsw
l="tcleval($::stage(nsw_l)u)"
w="tcleval($::stage(nsw_w)u)"
ng="tcleval($::stage(nsw_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Mnpark
l="tcleval($::stage(npark_l)u)"
w="tcleval($::stage(npark_w)u)"
ng="tcleval($::stage(npark_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
spice_ignore="tcleval($::stage(omit_npark))"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mppark
l="tcleval($::stage(ppark_l)u)"
w="tcleval($::stage(ppark_w)u)"
ng="tcleval($::stage(ppark_ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
spice_ignore="tcleval($::stage(omit_ppark))"
}
C {ipin.sym} -40 -460 0 0 {name=p1 lab=IN}
C {opin.sym} 700 -460 0 0 {name=p2 lab=OUT}
C {ipin.sym} -40 -420 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -40 -380 0 0 {name=p4 lab=VBP}
C {ipin.sym} -40 -340 0 0 {name=p5 lab=GATE}
C {ipin.sym} -40 -300 0 0 {name=p6 lab=GATE_B}
C {iopin.sym} 700 -420 0 0 {name=p7 lab=VDD}
C {iopin.sym} 700 -380 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=GATE_B}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=p1}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=p2}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=p2}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 220 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 220 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l16 lab=n2}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=VCTRL}
C {lab_pin.sym} 220 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l20 lab=n1}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=GATE}
C {lab_pin.sym} 220 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 480 -100 0 0 {name=l26 lab=GATE_B}
C {lab_pin.sym} 520 -100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 -70 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 520 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l30 lab=GATE}
C {lab_pin.sym} 520 -300 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l32 lab=OUT}
