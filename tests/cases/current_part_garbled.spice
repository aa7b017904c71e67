* Extracted block stand-in with a garbled junction area, which the reader must refuse, for study/current.tcl
.subckt part A B VDD VSS
X0 B__label1xt0 A__label0xt0 VSS VSS sg13_lv_nmos ad=0.34px pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 A__label0xt0 VSS 1e-15
.ends part
