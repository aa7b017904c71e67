* A part netlist with two subcircuits, which the block writer must refuse
.subckt block_part IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_lv_nmos w=1.000u l=0.130u ng=1 m=1
.ends block_part
.subckt block_other IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_lv_nmos w=1.000u l=0.130u ng=1 m=1
.ends block_other
