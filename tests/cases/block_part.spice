* block_part, the part netlist that replaces xschem's copy
.subckt block_part IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_lv_nmos w=1.000u l=0.130u ng=1 m=1
.ends block_part
