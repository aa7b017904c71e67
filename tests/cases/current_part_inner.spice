* Extracted block stand-in with a shared inner drain, a default diffusion and a fitted MOS capacitor, for study/current.tcl
.subckt part A B VDD VSS
X0 B__label1xt0 A__label0xt0 VSS__label3xt0 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 B__label1xt1 A__label0xt1 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 VSS B__label1xt0 VSS VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=0.5u pre_layout=0
X3 B VSS VSS VSS sg13_lv_nmos ad=0.68p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0
Rw0 A A__label0xt0 10.0
Rw1 b B__label1xt1 12.0
Cw0 A__label0xt0 VSS 1e-15
Cw1 A__label0xt1 B__label1xt0 0.5e-15
Cw2 b VSS 2e-15
.ends part
