v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_toggle, counter bit 0} -300 -640 0 0 0.4 0.4 {}
C {ipin.sym} -300 -540 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=RESET_B}
C {opin.sym} -300 -420 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -360 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1_D
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l100 sig_type=std_logic lab=X_STACK}
C {lab_pin.sym} -20 -400 0 0 {name=l101 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -430 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP1_CK
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l104 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -260 0 0 {name=l105 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -290 0 1 {name=l106 sig_type=std_logic lab=X_STACK}
C {lab_pin.sym} 20 -260 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1_D
l=0.13u
w=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l108 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -120 0 0 {name=l109 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -90 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=MP2_CK
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -370 0 1 {name=l112 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -400 0 0 {name=l113 sig_type=std_logic lab=CK}
C {lab_pin.sym} 260 -430 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -400 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=MN2_X
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -290 0 1 {name=l116 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -260 0 0 {name=l117 sig_type=std_logic lab=X}
C {lab_pin.sym} 260 -230 0 1 {name=l118 sig_type=std_logic lab=Y_STACK}
C {lab_pin.sym} 260 -260 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -120 0 0 {name=MN2_CK
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -150 0 1 {name=l120 sig_type=std_logic lab=Y_STACK}
C {lab_pin.sym} 220 -120 0 0 {name=l121 sig_type=std_logic lab=CK}
C {lab_pin.sym} 260 -90 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -120 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -540 0 0 {name=MP3_Y
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -510 0 1 {name=l124 sig_type=std_logic lab=S}
C {lab_pin.sym} 460 -540 0 0 {name=l125 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -570 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -540 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -400 0 0 {name=MN3_CK
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -430 0 1 {name=l128 sig_type=std_logic lab=S}
C {lab_pin.sym} 460 -400 0 0 {name=l129 sig_type=std_logic lab=CK}
C {lab_pin.sym} 500 -370 0 1 {name=l130 sig_type=std_logic lab=S_STACK1}
C {lab_pin.sym} 500 -400 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -260 0 0 {name=MN3_Y
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -290 0 1 {name=l132 sig_type=std_logic lab=S_STACK1}
C {lab_pin.sym} 460 -260 0 0 {name=l133 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -230 0 1 {name=l134 sig_type=std_logic lab=S_STACK2}
C {lab_pin.sym} 500 -260 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -120 0 0 {name=MN3_RST
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 1 {name=l136 sig_type=std_logic lab=S_STACK2}
C {lab_pin.sym} 460 -120 0 0 {name=l137 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 500 -90 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -120 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -540 0 0 {name=MP_RST
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -510 0 1 {name=l140 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 -540 0 0 {name=l141 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 740 -570 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -540 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=MP_KEEP
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -370 0 1 {name=l144 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 -400 0 0 {name=l145 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 -430 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -400 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -260 0 0 {name=MN_KEEP
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -290 0 1 {name=l148 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 -260 0 0 {name=l149 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 -230 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -260 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MP_Q
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -370 0 1 {name=l152 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 -400 0 0 {name=l153 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 -430 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -400 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -260 0 0 {name=MN_Q
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -290 0 1 {name=l156 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 -260 0 0 {name=l157 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 -230 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -260 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP_QB
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -370 0 1 {name=l160 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 -400 0 0 {name=l161 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 -430 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=MN_QB
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -290 0 1 {name=l164 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 -260 0 0 {name=l165 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 -230 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -260 0 1 {name=l167 sig_type=std_logic lab=VSS}
