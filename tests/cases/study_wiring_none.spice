* Extracted stage stand-in with no capacitors, which the reader must refuse, for study/load.tcl
.subckt stage IN OUT VCTRL VSS
X0 OUT__label1xt0 IN__label0xt0 VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 OUT OUT__label1xt0 10.0
.ends stage
