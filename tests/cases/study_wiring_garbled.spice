* Extracted stage stand-in with a garbled capacitor value, which the reader must refuse, for study/load.tcl
.subckt stage IN OUT VCTRL VSS
X0 OUT__label1xt0 IN__label0xt0 VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 OUT OUT__label1xt0 10.0
Cw0 IN__label0xt0 OUT__label1xt0 1e-16
Cw1 IN__label0xt0 VSS 2e-16
Cw2 OUT__label1xt0 VSS 3.5e-16x
Cw3 VCTRL__label2xt0 VSS 4e-16
.ends stage
